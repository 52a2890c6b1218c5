"""Tests of meas/pixcol.py on synthetic column waveforms with known answers."""
import math
import os
import re
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from meas import pixcol  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
T_SEL = 1.551e-6     # mid of SEL's 2 ns edge
T_STEP = 3.9505e-6   # mid of the marker's 1 ns edge
V0 = 0.36            # settled reset level


def p1d_at(t):
    """P1D: high from 10 ns to 105 ns of each 200 ns cycle, 1 ns edges: falls through 0.6 V at
    k * 200 ns + 105.5 ns."""
    x = (t * 1e9) % 200.0
    if 10.0 <= x < 11.0:
        return 1.2 * (x - 10.0)
    if 11.0 <= x < 105.0:
        return 1.2
    if 105.0 <= x < 106.0:
        return 1.2 * (106.0 - x)
    return 0.0


def write_case(folder, a_sel=0.05, tau_sel=100e-9, a_pd=0.06, tau_pd=50e-9, gain=0.8,
               drift=0.0, pd_slope=0.0, qstep_fc=0.9, tstop=6.4e-6):
    """COL: 0 before SEL, then V0 + a_sel exp(-(t - T_SEL)/tau_sel); after the step it falls by
    gain x 75 mV with a_pd = the size of the fall (tau_pd). PD falls 75 mV at the step. A linear
    drift (V/s) rides on COL from SEL on; PD falls at pd_slope (V/s) from SEL on."""
    path = os.path.join(folder, "pixcol.dat")
    n = int(round(tstop / 0.5e-9))
    with open(path, "w") as fh:
        fh.write(" time v(col) v(p1d) v(sel) v(pd) v(mark)\n")
        for k in range(n + 1):
            t = k * 0.5e-9
            sel = 0.0 if t < 1.55e-6 else (1.2 if t >= 1.552e-6 else 1.2 * (t - 1.55e-6) / 2e-9)
            mark = 0.0 if t < 3.95e-6 else (1.0 if t < 3.952e-6 else 0.0)
            if 3.95e-6 <= t < 3.951e-6:
                mark = (t - 3.95e-6) / 1e-9
            if t < T_SEL:
                col = 0.0
            else:
                col = V0 + a_sel * math.exp(-(t - T_SEL) / tau_sel) + drift * (t - T_SEL)
            pd = 1.0 - pd_slope * max(0.0, t - T_SEL)
            if t >= T_STEP:
                col -= a_pd * (1.0 - math.exp(-(t - T_STEP) / tau_pd))
                pd -= a_pd / gain
            fh.write(f"{t:.6e} {col:.9e} {p1d_at(t):.6e} {sel:.6e} {pd:.9e} {mark:.6e}\n")
    with open(os.path.join(folder, "run.log"), "w") as fh:
        fh.write(f"sink_ua = 10.5\npd_qstep_fc = {qstep_fc}\n")
    return folder


def run(folder):
    cols = pixcol.read_waves(os.path.join(folder, "pixcol.dat"))
    return pixcol.figures(cols, pixcol.read_logged(os.path.join(folder, "run.log"), "pd_qstep_fc"))


def test_known_answer(tmp_path):
    f = run(write_case(str(tmp_path)))
    # samples at k x 200 ns + 105.5 ns: 154.5, 354.5, 554.5, 754.5 ns after SEL
    # SEL: 50 mV, tau 100 ns: 0.195 mV off at 554.5 ns, 0.026 mV at 754.5 ns
    assert f["settle_sel_ns"] == pytest.approx(754.5, abs=1.0)
    # PD step (155, 355 ns after it): 60 mV, tau 50 ns: 2.7 mV off at 155 ns, 0.050 mV at 355 ns
    assert f["settle_pd_ns"] == pytest.approx(355.0, abs=1.0)
    assert f["settle_ns"] == pytest.approx(754.5, abs=1.0)
    assert f["col_reset_v"] == pytest.approx(V0, abs=1e-6)
    assert f["sf_gain"] == pytest.approx(0.8, rel=1e-4)
    assert f["pd_step_mv"] == pytest.approx(75.0, rel=1e-4)
    assert f["pd_drift_fa"] == pytest.approx(0.0, abs=1e-6)


def test_time_constant_doubled_is_seen(tmp_path):
    f = run(write_case(str(tmp_path), tau_sel=200e-9))
    # 50 mV x exp(-t / 200 ns) < 0.1 mV needs t > 1243 ns: the sample at 1354.5 ns
    assert f["settle_sel_ns"] == pytest.approx(1354.5, abs=1.0)


def test_worst_picked_in_both_orders(tmp_path):
    a = tmp_path / "a"
    b = tmp_path / "b"
    a.mkdir()
    b.mkdir()
    fa = run(write_case(str(a), tau_sel=100e-9, tau_pd=50e-9))
    fb = run(write_case(str(b), tau_sel=50e-9, tau_pd=100e-9))
    assert fa["settle_sel_ns"] > fa["settle_pd_ns"]
    assert fb["settle_pd_ns"] > fb["settle_sel_ns"]
    assert fa["settle_ns"] == pytest.approx(754.5, abs=1.0)
    # b: SEL 50 mV, tau 50 ns: 0.043 mV at 354.5 ns; PD 60 mV, tau 100 ns: 0.032 mV at 755 ns
    assert fb["settle_sel_ns"] == pytest.approx(354.5, abs=1.0)
    assert fb["settle_ns"] == pytest.approx(755.0, abs=1.0)


def test_gain_sign(tmp_path):
    # COL rising while PD falls: a gain of the wrong sign must show as negative
    f = run(write_case(str(tmp_path), a_pd=-0.06, gain=-0.8))
    assert f["sf_gain"] == pytest.approx(-0.8, rel=1e-4)


def test_drift_is_not_settling(tmp_path):
    # 0.2 mV/us of drift (selected SF's gate current) moves the line, not the settling time
    f = run(write_case(str(tmp_path), drift=200.0))
    assert f["settle_sel_ns"] == pytest.approx(754.5, abs=1.0)
    assert f["settle_pd_ns"] == pytest.approx(355.0, abs=1.0)


def test_unsettled_window_fails(tmp_path):
    with pytest.raises(pixcol.PixcolError, match="not settled"):
        run(write_case(str(tmp_path), tau_pd=1e-6))


def test_missing_file_fails(tmp_path):
    with pytest.raises(pixcol.PixcolError, match="no such file"):
        pixcol.read_waves(str(tmp_path / "pixcol.dat"))


def test_garbled_file_fails(tmp_path):
    folder = write_case(str(tmp_path))
    path = os.path.join(folder, "pixcol.dat")
    lines = open(path).read().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    open(path, "w").write("\n".join(lines) + "\n")
    with pytest.raises(pixcol.PixcolError, match="not a number"):
        run(folder)


def test_missing_vector_fails(tmp_path):
    folder = write_case(str(tmp_path))
    path = os.path.join(folder, "pixcol.dat")
    text = open(path).read().replace("v(mark)", "v(other)", 1)
    open(path, "w").write(text)
    with pytest.raises(pixcol.PixcolError, match="missing"):
        run(folder)


def test_pd_drift_known_answer(tmp_path):
    # 20 V/s on PD: with C = 0.9 fC / 75 mV = 12 fF that is 0.24 pA drawn out of PD
    f = run(write_case(str(tmp_path), pd_slope=20.0))
    c = 0.9e-15 / (f["pd_step_mv"] * 1e-3)
    assert f["pd_drift_fa"] == pytest.approx(1e15 * c * 20.0, rel=1e-3)
    assert f["pd_drift_fa"] == pytest.approx(240.0, rel=0.01)


def test_pd_drift_sign(tmp_path):
    # PD rising: current into PD, negative
    f = run(write_case(str(tmp_path), pd_slope=-20.0))
    assert f["pd_drift_fa"] < 0


def test_log_without_qstep_fails(tmp_path):
    folder = write_case(str(tmp_path))
    open(os.path.join(folder, "run.log"), "w").write("nothing here\n")
    with pytest.raises(pixcol.PixcolError, match="pd_qstep_fc"):
        run(folder)


def test_deck_echoes_its_injected_charge():
    # the deck prints pd_qstep_fc by hand: it must equal its .param qstep
    deck = open(os.path.join(ROOT, "benches", "pixcol.sp")).read()
    param = re.search(r"^\.param .*\bqstep=([0-9.]+)f\b", deck, re.M)
    echoed = re.search(r"^let qfc = 1e15 \* ([0-9.eE+-]+)$", deck, re.M)
    assert param and echoed
    assert float(param.group(1)) * 1e-15 == pytest.approx(float(echoed.group(1)))


def test_off_pixels_match_the_pixel():
    # benches/offpix.inc repeats the pixel's SF and select: same devices, same sizes
    def devices(path, names):
        text = open(os.path.join(ROOT, path)).read()
        out = {}
        for name in names:
            m = re.search(r"^" + name + r" \S+ \S+ \S+ \S+ (\S+) (w=\S+) (l=\S+)", text, re.M)
            assert m, f"{name} not found in {path}"
            out[name] = m.groups()
        return out
    assert devices("cells/pixel.sp", ["XMSF", "XMSEL"]) == devices("benches/offpix.inc",
                                                                    ["XMSF", "XMSEL"])


def test_script_exits_nonzero_with_message(tmp_path):
    done = subprocess.run([sys.executable, os.path.join(ROOT, "meas", "pixcol.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "pixcol:" in done.stderr and "no such file" in done.stderr


def test_script_prints_figures(tmp_path):
    folder = write_case(str(tmp_path))
    done = subprocess.run([sys.executable, os.path.join(ROOT, "meas", "pixcol.py"), folder],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    assert names == ["settle_sel_ns", "settle_pd_ns", "settle_ns", "col_reset_v", "sf_gain",
                     "pd_step_mv", "pd_drift_fa"]
