"""Tests of meas/int1tr.py on synthetic integrator transients of known charge error."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "meas", "int1tr.py")

A1 = 0.25
VDD = 1.2
NCYC = 30
# cycle c (200 ns): P1 high 10-105 ns; P2P or P2N high 115-205 ns; x1 steps at 150 ns (in P2);
# VIN takes u_c at 50 ns (inside P1: read at P1's rise it would still be u_(c-1)); VREFP and
# VREFN take this cycle's values at 160 ns (inside P2: read at the rise they would be the last's)
T = 200e-9


def pattern():
    """Bits, inputs and references of each cycle: unequal values, both directions."""
    bits = [(c * 7 + c // 3) % 3 == 0 for c in range(NCYC)]
    u = [0.15 + 0.3 * ((c * 5) % 11) / 10 for c in range(NCYC)]
    vp = [0.55 + 0.002 * ((c * 3) % 5 - 2) for c in range(NCYC)]
    vn = [0.05 + 0.002 * ((c * 2) % 5 - 2) for c in range(NCYC)]
    return bits, u, vp, vn


def x1_states(gain=1.0, offset=0.0, resid=None, a1=A1, sign=1):
    bits, u, vp, vn = pattern()
    x = [0.3]
    for c in range(NCYC):
        v = vp[c] if bits[c] else vn[c]
        r = resid.get(c, 0.0) if resid else 0.0
        x.append(x[-1] + gain * a1 * sign * (u[c] - v) + offset + r)
    return x


def edge(t, t_on, t_off):
    """0..1 pulse with 1 ns linear edges."""
    e = 1e-9
    if t <= t_on or t >= t_off + e:
        return 0.0
    if t < t_on + e:
        return (t - t_on) / e
    if t <= t_off:
        return 1.0
    return 1.0 - (t - t_off) / e


def step_value(values, t, at, first):
    """A waveform that takes values[c] at c*T + at (1 ns ramp), first before that."""
    c = int((t - at) // T)
    if c < 0:
        return first
    c = min(c, len(values) - 1)
    prev = values[c - 1] if c > 0 else first
    dt = t - (c * T + at)
    return prev + (values[c] - prev) * min(dt / 1e-9, 1.0)


def write(path, x, swap_refs=False, both=None, columns=None):
    bits, u, vp, vn = pattern()
    lines = []
    n = NCYC * 200 + 150
    for k in range(n + 1):
        t = k * 1e-9
        c = int(t // T)
        tc = t - c * T
        p1 = VDD * edge(tc, 10e-9, 105e-9)
        b = bits[c] if c < NCYC else False
        p2 = VDD * edge(tc, 115e-9, 205e-9) if c < NCYC else 0.0
        p2p = p2 if (b != swap_refs) or (both == c) else 0.0
        p2n = p2 if (not b) != swap_refs or (both == c) else 0.0
        xv = step_value(x[1:], t, 150e-9, x[0])
        row = [xv, step_value(u, t, 50e-9, u[0]), step_value(vp, t, 160e-9, vp[0]),
               step_value(vn, t, 160e-9, vn[0]), p1, p2p, p2n, 0.3]
        if columns:
            row = row[:columns]
        lines.append(" ".join(f"{t:.9e} {v:.9e}" for v in row))
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")


def run(path, *extra):
    return subprocess.run([sys.executable, SCRIPT, "--data", str(path), "--t0", "0", *extra],
                          capture_output=True, text=True)


def figures(out):
    d = {}
    for line in out.splitlines():
        k, v = line.split("=")
        d[k.strip()] = float(v)
    return d


def fit(x, a1=A1):
    """Independent least squares of the increments against the ideal ones."""
    bits, u, vp, vn = pattern()
    ideal = [a1 * (u[c] - (vp[c] if bits[c] else vn[c])) for c in range(NCYC)]
    d = [x[c + 1] - x[c] for c in range(NCYC)]
    n = NCYC
    sx, sy = sum(ideal), sum(d)
    sxx = sum(i * i for i in ideal)
    sxy = sum(i * y for i, y in zip(ideal, d))
    slope = (n * sxy - sx * sy) / (n * sxx - sx * sx)
    c0 = (sy - slope * sx) / n
    res = [(y - slope * i - c0) / a1 for i, y in zip(ideal, d)]
    return slope, c0, res


def test_known_gain_and_offset(tmp_path):
    p = tmp_path / "a.dat"
    write(p, x1_states(gain=1.005, offset=100e-6))
    r = run(p)
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["cycles"] == NCYC
    assert f["gain_err_pct"] == pytest.approx(0.5, abs=2e-3)
    assert f["offset_uv"] == pytest.approx(400.0, abs=2.0)
    assert f["qerr_max_uv"] < 2.0


def test_factor_two_is_caught(tmp_path):
    # an integrator whose a1 is half: the gain error reads -50 %, not about 0
    p = tmp_path / "half.dat"
    write(p, x1_states(a1=A1 / 2))
    f = figures(run(p).stdout)
    assert f["gain_err_pct"] == pytest.approx(-50.0, abs=0.01)


def test_sign_is_caught(tmp_path):
    p = tmp_path / "sign.dat"
    write(p, x1_states(sign=-1))
    f = figures(run(p).stdout)
    assert f["gain_err_pct"] == pytest.approx(-200.0, abs=0.01)


def test_edges_read_where_the_charge_is_fixed(tmp_path):
    # VIN changes inside P1 and the references inside P2, with unequal values each cycle: read at
    # the rising edges they would give the last cycle's values and a residue of mV; read before the
    # falling edges the result is exact
    p = tmp_path / "edge.dat"
    write(p, x1_states(gain=1.002))
    f = figures(run(p).stdout)
    assert f["gain_err_pct"] == pytest.approx(0.2, abs=2e-3)
    assert f["qerr_max_uv"] < 2.0
    # the same transient with P2P and P2N swapped must not pass as exact
    q = tmp_path / "swap.dat"
    write(q, x1_states(gain=1.002), swap_refs=True)
    g = figures(run(q).stdout)
    assert abs(g["gain_err_pct"] - 0.2) > 10 or g["qerr_max_uv"] > 1000


@pytest.mark.parametrize("a,b", [(300e-6, -75e-6), (-75e-6, 300e-6)])
def test_worst_residue_in_both_orders(tmp_path, a, b):
    # two unequal extra charge errors (at x1) in cycles 7 and 19, in both orders
    x = x1_states(gain=1.001, offset=50e-6, resid={7: a, 19: b})
    p = tmp_path / "w.dat"
    write(p, x)
    f = figures(run(p).stdout)
    slope, c0, res = fit(x)
    worst = max(abs(r) for r in res)
    assert f["qerr_max_uv"] == pytest.approx(1e6 * worst, rel=1e-3)
    assert f["gain_err_pct"] == pytest.approx(100 * (slope - 1), abs=1e-3)
    # the worst is the larger spike: about 300 uV at x1 is 1200 uV referred to VIN
    assert 1000 < f["qerr_max_uv"] < 1300


def test_accumulated_error(tmp_path):
    # a constant 100 uV per cycle at x1 accumulates to 30 x 100 uV = 3 mV, 12 mV referred to VIN
    p = tmp_path / "acc.dat"
    write(p, x1_states(offset=100e-6))
    f = figures(run(p).stdout)
    assert f["err_max_mv"] == pytest.approx(12.0, rel=1e-3)


@pytest.mark.parametrize("k", [0.004, -0.004])
def test_level_slope(tmp_path, k):
    # an offset proportional to VIN (k u referred to VIN, a1 k u at x1) is a gain error of 100 k %
    _, u, _, _ = pattern()
    x = x1_states(gain=1.0, offset=0.0, resid={c: A1 * k * u[c] for c in range(NCYC)})
    p = tmp_path / "lv.dat"
    write(p, x)
    f = figures(run(p).stdout)
    assert f["level_slope_pct"] == pytest.approx(100 * k, abs=1e-3)


def test_missing_file(tmp_path):
    r = run(tmp_path / "none.dat")
    assert r.returncode != 0
    assert "can't read" in r.stderr


def test_garbled_file(tmp_path):
    p = tmp_path / "g.dat"
    write(p, x1_states())
    text = p.read_text().splitlines()
    text[500] = text[500].replace("e", "x", 3)
    p.write_text("\n".join(text) + "\n")
    r = run(p)
    assert r.returncode != 0
    assert "not a number" in r.stderr


def test_too_few_columns(tmp_path):
    p = tmp_path / "c.dat"
    write(p, x1_states(), columns=5)
    r = run(p)
    assert r.returncode != 0
    assert "columns" in r.stderr


def test_both_reference_phases(tmp_path):
    p = tmp_path / "b.dat"
    write(p, x1_states(), both=12)
    r = run(p)
    assert r.returncode != 0
    assert "exactly one reference phase" in r.stderr


def test_too_few_cycles(tmp_path):
    p = tmp_path / "few.dat"
    write(p, x1_states())
    r = run(p, "--min-cycles", "40")
    assert r.returncode != 0
    assert "cycles" in r.stderr


def test_no_clock(tmp_path):
    p = tmp_path / "nc.dat"
    write(p, x1_states())
    rows = [line.split() for line in p.read_text().splitlines()]
    for row in rows:
        row[9] = "0.0"
    p.write_text("\n".join(" ".join(r) for r in rows) + "\n")
    r = run(p)
    assert r.returncode != 0
    assert "P1 never rises" in r.stderr
