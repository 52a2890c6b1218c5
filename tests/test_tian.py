"""Tests of meas/tian.py on synthetic loops of known margin."""
import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from meas import tian  # noqa: E402

SCRIPT = os.path.join(ROOT, "meas", "tian.py")


def two_pole(a0, f1, f2, f):
    s = 1j * f
    return a0 / ((1 + s / f1) * (1 + s / f2))


def exact_two_pole(a0, f1, f2):
    """Unity crossing and PM of a0/((1+jf/f1)(1+jf/f2)), closed form."""
    a = 1 / (f1 * f2) ** 2
    b = 1 / f1 ** 2 + 1 / f2 ** 2
    c = 1 - a0 ** 2
    x = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    fu = math.sqrt(x)
    pm = 180 - math.degrees(math.atan(fu / f1)) - math.degrees(math.atan(fu / f2))
    return pm, fu


def grid(n_per_dec=20, lo=1e2, hi=1e10):
    n = int(round(math.log10(hi / lo) * n_per_dec))
    return [lo * 10 ** (k / n_per_dec) for k in range(n + 1)]


def write(path, fn, freqs):
    with open(path, "w") as fh:
        for f in freqs:
            t = fn(f)
            fh.write(f" {f:.8e}  {t.real:.8e} {t.imag:.8e} \n")


def run(folder, *flags):
    return subprocess.run([sys.executable, SCRIPT, str(folder), *flags], capture_output=True,
                          text=True)


def figures(out):
    d = {}
    for line in out.splitlines():
        k, v = line.split("=")
        d[k.strip()] = float(v)
    return d


# A0 = 1000, first pole 10 kHz, second pole 8 MHz: crossing near 6.2 MHz, PM near 52 deg.
A0, F1, F2 = 1000.0, 1e4, 8e6


def test_two_pole_exact():
    pm_ref, fu_ref = exact_two_pole(A0, F1, F2)
    assert 40 < pm_ref < 70
    f = grid()
    t = [two_pole(A0, F1, F2, x) for x in f]
    pm, fu = tian.margin(f, [z.real for z in t], [z.imag for z in t])
    assert pm == pytest.approx(pm_ref, abs=0.3)
    assert fu == pytest.approx(fu_ref, rel=0.01)


def test_factor_two_in_frequency_is_caught():
    # the same loop with its second pole at half the frequency must read clearly lower
    pm_ref, _ = exact_two_pole(A0, F1, F2)
    f = grid()
    t = [two_pole(A0, F1, F2 / 2, x) for x in f]
    pm, _ = tian.margin(f, [z.real for z in t], [z.imag for z in t])
    assert abs(pm - pm_ref) > 5
    assert pm == pytest.approx(exact_two_pole(A0, F1, F2 / 2)[0], abs=0.3)


def test_sign_flip_is_caught():
    # positive feedback (T -> -T) must not read as the same margin
    pm_ref, _ = exact_two_pole(A0, F1, F2)
    f = grid()
    t = [-two_pole(A0, F1, F2, x) for x in f]
    pm, _ = tian.margin(f, [z.real for z in t], [z.imag for z in t])
    assert abs(pm - pm_ref) > 90


def test_three_pole_unwrap():
    # phase passes -180 before the crossing: PM is negative, not wrapped to a positive value
    f = grid(40)
    fn = lambda x: two_pole(A0, F1, F2, x) / (1 + 1j * x / 5e5)
    t = [fn(x) for x in f]
    pm, fu = tian.margin(f, [z.real for z in t], [z.imag for z in t])
    ph = 180 + math.degrees(-math.atan(fu / F1) - math.atan(fu / F2) - math.atan(fu / 5e5))
    assert pm < 0
    assert pm == pytest.approx(ph, abs=0.5)


@pytest.mark.parametrize("worse", ["p1", "p2"])
def test_worst_phase_picked(tmp_path, worse):
    f = grid()
    good = lambda x: two_pole(A0, F1, 40e6, x)     # about 81 deg
    bad = lambda x: two_pole(A0, F1, 8e6, x)       # about 52 deg
    write(tmp_path / "tian_p1.dat", bad if worse == "p1" else good, f)
    write(tmp_path / "tian_p2.dat", good if worse == "p1" else bad, f)
    write(tmp_path / "tian_rst.dat", lambda x: two_pole(A0, F1, 20e6, x), f)
    r = run(tmp_path)
    assert r.returncode == 0, r.stderr
    d = figures(r.stdout)
    pm_bad, fu_bad = exact_two_pole(A0, F1, 8e6)
    pm_good, _ = exact_two_pole(A0, F1, 40e6)
    assert d["pm_deg"] == pytest.approx(pm_bad, abs=0.3)
    assert d["ugf_mhz"] == pytest.approx(fu_bad / 1e6, rel=0.01)
    assert d[f"pm_{worse}_deg"] == pytest.approx(pm_bad, abs=0.3)
    other = "p2" if worse == "p1" else "p1"
    assert d[f"pm_{other}_deg"] == pytest.approx(pm_good, abs=0.3)
    assert d["pm_reset_deg"] == pytest.approx(exact_two_pole(A0, F1, 20e6)[0], abs=0.3)


def test_reset_peak_in_place_of_its_margin(tmp_path):
    # a reset whose loop stays below unity: its peak |T| is printed, not a margin
    f = grid()
    write(tmp_path / "tian_p1.dat", lambda x: two_pole(A0, F1, 8e6, x), f)
    write(tmp_path / "tian_p2.dat", lambda x: two_pole(A0, F1, 40e6, x), f)
    low = 0.05
    write(tmp_path / "tian_rst.dat", lambda x: low * two_pole(1.0, 1e6, 1e9, x), f)
    r = run(tmp_path, "--reset-peak")
    assert r.returncode == 0, r.stderr
    d = figures(r.stdout)
    assert d["pm_deg"] == pytest.approx(exact_two_pole(A0, F1, 8e6)[0], abs=0.3)
    assert "pm_reset_deg" not in d
    assert d["peak_reset_db"] == pytest.approx(20 * math.log10(low), abs=0.1)
    # without the flag the same reset file fails: it never crosses unity
    assert run(tmp_path).returncode != 0
    # and the flag still needs the reset file
    os.remove(tmp_path / "tian_rst.dat")
    assert run(tmp_path, "--reset-peak").returncode != 0


def test_never_crosses_unity(tmp_path):
    f = grid()
    for ph in ("p1", "p2", "rst"):
        write(tmp_path / f"tian_{ph}.dat", lambda x: two_pole(0.5, F1, F2, x), f)
    r = run(tmp_path)
    assert r.returncode != 0
    assert "never crosses unity" in r.stderr
    assert "pm_deg" not in r.stdout


def test_stays_above_unity(tmp_path):
    f = grid(20, 1e2, 1e5)
    for ph in ("p1", "p2", "rst"):
        write(tmp_path / f"tian_{ph}.dat", lambda x: two_pole(A0, F1, F2, x), f)
    r = run(tmp_path)
    assert r.returncode != 0
    assert "no unity crossing" in r.stderr


def test_missing_file(tmp_path):
    f = grid()
    write(tmp_path / "tian_p1.dat", lambda x: two_pole(A0, F1, F2, x), f)
    write(tmp_path / "tian_rst.dat", lambda x: two_pole(A0, F1, F2, x), f)
    r = run(tmp_path)
    assert r.returncode != 0
    assert "tian_p2.dat" in r.stderr and "no such file" in r.stderr
    assert "pm_deg" not in r.stdout


@pytest.mark.parametrize("text", ["", "1e3 0.5\n2e3 0.4\n", "1e3 abc 0.1\n2e3 0.2 0.1\n",
                                  "1e3 nan 0.1\n2e3 0.2 0.1\n", "2e3 5 0\n1e3 5 0\n"])
def test_garbled_file(tmp_path, text):
    f = grid()
    for ph in ("p1", "p2"):
        write(tmp_path / f"tian_{ph}.dat", lambda x: two_pole(A0, F1, F2, x), f)
    (tmp_path / "tian_rst.dat").write_text(text)
    r = run(tmp_path)
    assert r.returncode != 0
    assert "tian_rst.dat" in r.stderr
    assert "pm_deg" not in r.stdout


def test_no_folder():
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    r = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=env)
    assert r.returncode != 0
    assert "SIGNOFF_DIR" in r.stderr


# ---- the probe itself: Tian's two injections in ngspice on an ideal loop of known gain ----
# The loop: a transconductor (gm, inverting) drives node o, loaded by Ro || Co; the break is
# between o and f (the bench's ota1.out and sc1.vo); f feeds an RC network (R2, C2) whose node g
# is the transconductor's input. The network loads the break (bilateral), as Ci1 does in the bench.
# Return ratio: T = gm Z(s) / (1 + s R2 C2), Z = Ro || 1/(s Co) || (R2 + 1/(s C2)).
GM, RO, CO, R2, C2 = 100e-6, 10e6, 1e-12, 100e3, 1e-12

LOOP_DECK = """* Tian probe on an ideal loop
Gm o 0 g 0 {gm}
Ro o 0 {ro}
Co o 0 {co}
R2 f g {r2}
C2 g 0 {c2}
Vinj f o dc 0 ac 1
Iinj 0 o dc 0 ac 0
.control
ac dec 40 1k 1g
let tv1 = -v(o)/v(f)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1k 1g
let ti1 = -(1 + i(vinj))/i(vinj)
let t = (ac1.tv1*ti1 - 1)/(ac1.tv1 + ti1 + 2)
wrdata {out} t
.endc
.end
"""


def exact_loop(f):
    s = 2j * math.pi * f
    z = 1 / (1 / RO + s * CO + 1 / (R2 + 1 / (s * C2)))
    return GM * z / (1 + s * R2 * C2)


def exact_loop_margin():
    lo, hi = 1e3, 1e9
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if abs(exact_loop(mid)) > 1:
            lo = mid
        else:
            hi = mid
    t = exact_loop(lo)
    return 180 + math.degrees(math.atan2(t.imag, t.real)), lo


def test_bench_formula_is_the_tested_one():
    # the deck below uses the bench's own lines; fail if the bench drifts from them
    text = open(os.path.join(ROOT, "benches", "ota1pm.sp")).read()
    for line in ("let tv1 = -v(xp1.xo)/v(xp1.x1)",
                 "let ti1 = -(1 + i(v.xp1.vinj))/i(v.xp1.vinj)",
                 "let t = (ac1.tv1*ti1 - 1)/(ac1.tv1 + ti1 + 2)",
                 "Vinj x1 xo dc 0 ac 1", "Iinj 0 xo dc 0 ac 0"):
        assert line in text, line


def test_tian_probe_on_ideal_loop(tmp_path):
    pm_ref, fu_ref = exact_loop_margin()
    assert 30 < pm_ref < 80
    out = tmp_path / "tian_loop.dat"
    deck = tmp_path / "loop.sp"
    deck.write_text(LOOP_DECK.format(gm=GM, ro=RO, co=CO, r2=R2, c2=C2, out=out))
    r = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                       cwd=tmp_path)
    assert r.returncode == 0, r.stderr[-2000:]
    f, re_, im = tian.read_loop(str(out))
    pm, fu = tian.margin(f, re_, im)
    assert pm == pytest.approx(pm_ref, abs=0.5)
    assert fu == pytest.approx(fu_ref, rel=0.01)
    # every point of the probed T matches the exact return ratio within 0.1 %
    t = [exact_loop(x) for x in f]
    assert all(abs(a - complex(b, c)) <= 1e-3 * abs(a) for a, b, c in zip(t, re_, im))
