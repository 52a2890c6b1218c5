"""Tests of meas/dcms.py on synthetic records with known answers."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from meas import dcms  # noqa: E402

VDD = 1.2
PERIOD = 200e-9


def record(levels, m, gap=3):
    """A wrdata text of vin, p1, rst for len(levels) conversions of m cycles.

    levels[j] is a function n -> VIN of sample n (1-based) of conversion j. VIN takes sample n's
    value at P1's rise and keeps it until P1's next rise, so sampling at the rising edge would
    read the previous sample: a swapped edge is seen. RST falls 5 ns into the first cycle.
    """
    rows = []
    t = 0.0
    cycle = 0

    def add(time, vin, p1, rst):
        rows.append(f"{time:.12e} {vin:.9f} {time:.12e} {p1:.3f} {time:.12e} {rst:.3f}")

    vin_now = levels[0](1)
    add(0.0, vin_now, 0.0, VDD)
    for level in levels:
        for n in range(0, m + gap):
            start = cycle * PERIOD
            running = 1 <= n + 1 <= m
            rst = 0.0 if running else VDD
            sample = level(n + 1) if running else level(1)
            # P1 rises at 2 ns, VIN moves to this sample at 3 ns, RST edge at 5 ns, P1 falls at 95 ns
            add(start + 2e-9, vin_now, 0.0, VDD if n == 0 else rst)
            add(start + 2.5e-9, vin_now, VDD, VDD if n == 0 else rst)
            add(start + 3e-9, sample, VDD, VDD if n == 0 else rst)
            vin_now = sample
            add(start + 5e-9, vin_now, VDD, VDD if n == 0 else rst)
            add(start + 5.5e-9, vin_now, VDD, rst)
            add(start + 95e-9, vin_now, VDD, rst)
            add(start + 95.5e-9, vin_now, 0.0, rst)
            add(start + 199e-9, vin_now, 0.0, rst)
            cycle += 1
    return "\n".join(rows) + "\n"


def write(tmp_path, levels, m, codes, d_r=1000):
    data = tmp_path / "col.dat"
    data.write_text(record(levels, m))
    log = tmp_path / "run.log"
    log.write_text("ngspice\n" + f"d_r = {d_r}\n" + "".join(f"code{k} = {c}\n" for k, c in enumerate(codes, 1)))
    return str(data), str(log)


def run(data, log, m):
    return subprocess.run([sys.executable, os.path.join(ROOT, "meas", "dcms.py"), "--m", str(m), "--data", data,
                           "--log", log, "--vdd", str(VDD), "--s", "0.5"], capture_output=True, text=True)


def parse(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_constant_levels_known_answer(tmp_path):
    m = 64
    reset = lambda n: 0.35
    diffs = [0.010, 0.075, 0.140]
    levels = [reset] + [lambda n, d=d: 0.35 - d for d in diffs]
    lsb = 0.5 / (m * (m + 1) / 2)
    codes = [round(d / lsb) for d in diffs]
    data, log = write(tmp_path, levels, m, codes)
    done = run(data, log, m)
    assert done.returncode == 0, done.stderr
    out = parse(done.stdout)
    for j, d in enumerate(diffs, 1):
        assert out[f"dcol{j}_mv"] == pytest.approx(1e3 * d, abs=1e-6)
        assert out[f"exp{j}"] == pytest.approx(d / lsb, rel=1e-9)
    assert abs(out["err_pct"]) < 0.2
    assert out["inl_lsb"] < 1.0


def test_weights_are_m_plus_1_minus_n(tmp_path):
    """A ramp inside the conversion: the weighted mean differs from the plain mean and from reversed weights."""
    m = 64
    levels = [lambda n: 0.35, lambda n: 0.35 - 0.001 * n]
    w = [m + 1 - n for n in range(1, m + 1)]
    expected = sum(wn * 0.001 * n for wn, n in zip(w, range(1, m + 1))) / 0.5
    plain = sum(0.001 * n for n in range(1, m + 1)) * (m + 1) / 2 / 0.5
    reversed_w = sum(n * 0.001 * n for n in range(1, m + 1)) / 0.5
    data, log = write(tmp_path, levels, m, [round(expected)])
    out = parse(run(data, log, m).stdout)
    assert out["exp1"] == pytest.approx(expected, rel=1e-6)
    assert abs(out["exp1"] - plain) > 10 and abs(out["exp1"] - reversed_w) > 10
    assert out["err1_pct"] == pytest.approx(100 * (round(expected) - expected) / expected, abs=1e-3)


def test_sampling_edge_is_p1_fall(tmp_path):
    """VIN steps at P1's rise: sampling at the rise would read the previous sample (the reset level)."""
    m = 64
    levels = [lambda n: 0.35, lambda n: 0.25]
    lsb = 0.5 / (m * (m + 1) / 2)
    data, log = write(tmp_path, levels, m, [round(0.1 / lsb)])
    out = parse(run(data, log, m).stdout)
    assert out["dcol1_mv"] == pytest.approx(100.0, abs=1e-6)


def test_code_error_sign_and_size(tmp_path):
    m = 64
    levels = [lambda n: 0.35, lambda n: 0.30]
    lsb = 0.5 / (m * (m + 1) / 2)
    ideal = 0.05 / lsb
    data, log = write(tmp_path, levels, m, [round(ideal * 1.02)])
    out = parse(run(data, log, m).stdout)
    assert out["err1_pct"] == pytest.approx(2.0, abs=0.3)
    assert out["err_pct"] == pytest.approx(2.0, abs=0.3)
    data, log = write(tmp_path, levels, m, [round(ideal * 0.5)])
    out = parse(run(data, log, m).stdout)
    assert out["err1_pct"] == pytest.approx(-50.0, abs=0.3)
    assert out["err_pct"] == pytest.approx(50.0, abs=0.3)


@pytest.mark.parametrize("bump", [+3, -3])
def test_inl_middle_level_off_line(tmp_path, bump):
    m = 64
    diffs = [0.010, 0.075, 0.140]
    levels = [lambda n: 0.35] + [lambda n, d=d: 0.35 - d for d in diffs]
    lsb = 0.5 / (m * (m + 1) / 2)
    codes = [d / lsb for d in diffs]
    codes = [round(codes[0]), round(codes[1]) + bump, round(codes[2])]
    data, log = write(tmp_path, levels, m, codes)
    out = parse(run(data, log, m).stdout)
    assert out["inl_lsb"] == pytest.approx(3.0, abs=1.0)


def test_missing_file_fails(tmp_path):
    done = run(str(tmp_path / "none.dat"), str(tmp_path / "none.log"), 64)
    assert done.returncode != 0 and "can't read" in done.stderr


def test_garbled_line_fails(tmp_path):
    m = 64
    data, log = write(tmp_path, [lambda n: 0.35, lambda n: 0.3], m, [200])
    with open(data, "a") as f:
        f.write("1.0 nan-ish 2 3 4 5\n")
    done = run(data, log, m)
    assert done.returncode != 0 and "not a number" in done.stderr


def test_missing_code_fails(tmp_path):
    m = 64
    data, log = write(tmp_path, [lambda n: 0.35, lambda n: 0.3], m, [200])
    open(log, "w").write("code1 = 200\n")
    done = run(data, log, m)
    assert done.returncode != 0 and "no d_r" in done.stderr


def test_short_conversion_fails(tmp_path):
    m = 64
    data, log = write(tmp_path, [lambda n: 0.35, lambda n: 0.3], m, [200])
    done = run(data, log, 255)
    assert done.returncode != 0 and "samples, not 255" in done.stderr


def run_absolute(data, log, m, judged="0,1"):
    return subprocess.run([sys.executable, os.path.join(ROOT, "meas", "dcms.py"), "--m", str(m), "--data", data,
                           "--log", log, "--vdd", str(VDD), "--s", "0.5", "--vrefn", "0.05", "--absolute", judged],
                          capture_output=True, text=True)


def test_absolute_codes_against_identity(tmp_path):
    """Conversion 0 at VREFN gives 0; conversion 1 at 0.3 V gives M(M+1)/2 x 0.25/0.5 = 1040 at M = 64."""
    m = 64
    data = tmp_path / "col.dat"
    data.write_text(record([lambda n: 0.05, lambda n: 0.30], m))
    log = tmp_path / "run.log"
    log.write_text("d_r = 0\ncode1 = -1043\nd_s1 = 1043\n")
    out = parse(run_absolute(str(data), str(log), m).stdout)
    assert out["abs0_err_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert out["abs1_err_lsb"] == pytest.approx(3.0, abs=1e-6)
    assert out["abs_err_lsb"] == pytest.approx(3.0, abs=1e-6)
    # judged alone, conversion 0 is exact; a wrong VREFN sign or a factor of 2 in S would not be
    out = parse(run_absolute(str(data), str(log), m, "0").stdout)
    assert out["abs_err_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_absolute_worst_in_both_orders(tmp_path):
    m = 64
    data = tmp_path / "col.dat"
    data.write_text(record([lambda n: 0.30, lambda n: 0.30], m))
    log = tmp_path / "run.log"
    for first, second, worst in ((1045, 1038, 5.0), (1038, 1045, 5.0)):
        log.write_text(f"d_r = {first}\ncode1 = {first - second}\nd_s1 = {second}\n")
        out = parse(run_absolute(str(data), str(log), m).stdout)
        assert out["abs_err_lsb"] == pytest.approx(worst, abs=1e-6)


def test_absolute_bad_judged_list_fails(tmp_path):
    m = 64
    data = tmp_path / "col.dat"
    data.write_text(record([lambda n: 0.30, lambda n: 0.30], m))
    log = tmp_path / "run.log"
    log.write_text("d_r = 1040\ncode1 = 0\nd_s1 = 1040\n")
    done = run_absolute(str(data), str(log), m, "0,5")
    assert done.returncode != 0 and "conversions judged" in done.stderr


def test_settled_swing_reads_p1_falls(tmp_path):
    """x1 and y columns: their values at P1's falls inside the conversions, not their peaks."""
    m = 64
    text = record([lambda n: 0.35, lambda n: 0.30], m)
    rows = []
    for line in text.splitlines():
        words = line.split()
        t = float(words[0])
        # x1 spikes to 0.9 V late in each cycle (a transient of P2), and holds 0.3 + 0.1 around
        # P1's fall; y likewise 0.0 and 0.25
        late = (t % 200e-9) > 150e-9
        x1 = 0.9 if late else 0.4
        y = 0.0 if late else 0.25
        rows.append(line + f" {t:.12e} {x1:.6f} {t:.12e} {y:.6f}")
    data = tmp_path / "col.dat"
    data.write_text("\n".join(rows) + "\n")
    log = tmp_path / "run.log"
    log.write_text("d_r = 1000\ncode1 = 208\n")
    done = subprocess.run([sys.executable, os.path.join(ROOT, "meas", "dcms.py"), "--m", str(m), "--data", str(data),
                           "--log", str(log), "--vdd", str(VDD), "--s", "0.5", "--vcm", "0.3"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    out = parse(done.stdout)
    assert out["x1_dev_mv"] == pytest.approx(100.0, abs=0.5)
    assert out["y_dev_mv"] == pytest.approx(50.0, abs=0.5)
    # x1 about its own centre VX: 0.4 V is 50 mV below 0.45, y still from VCM
    done = subprocess.run([sys.executable, os.path.join(ROOT, "meas", "dcms.py"), "--m", str(m), "--data", str(data),
                           "--log", str(log), "--vdd", str(VDD), "--s", "0.5", "--vcm", "0.3", "--vx", "0.45"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    out = parse(done.stdout)
    assert out["x1_dev_mv"] == pytest.approx(50.0, abs=0.5)
    assert out["y_dev_mv"] == pytest.approx(50.0, abs=0.5)
    done = subprocess.run([sys.executable, os.path.join(ROOT, "meas", "dcms.py"), "--m", str(m), "--data", str(data),
                           "--log", str(log), "--vdd", str(VDD), "--s", "0.5", "--vcm", "0.3", "--swing", "3"],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "conversions 0 to 1" in done.stderr


def decision_record(cases):
    """times, y, q, cmp and the sample instants of one conversion: each case (y at the strobe,
    y at P1's fall, q) is one 200 ns cycle with P1 from 0 to 95 ns and the strobe at 10 ns."""
    times, y, q, cmp, instants = [], [], [], [], []
    y_prev, q_prev = 0.3, 0.0
    for k, (y_strobe, y_end, decided) in enumerate(cases):
        t0 = k * PERIOD
        for dt, yv, qv, cv in [(0.0, y_prev, q_prev, 0.0), (9e-9, y_strobe, q_prev, 0.0),
                               (11e-9, y_strobe, q_prev, VDD), (30e-9, y_strobe, VDD * decided, VDD),
                               (80e-9, y_end, VDD * decided, VDD), (95e-9, y_end, VDD * decided, 0.0),
                               (199e-9, y_end, VDD * decided, 0.0)]:
            times.append(t0 + dt)
            y.append(yv)
            q.append(qv)
            cmp.append(cv)
        instants.append(t0 + 95e-9)
        y_prev, q_prev = y_end, VDD * decided
    return times, y, q, cmp, [instants]


def test_decisions_judged_at_the_strobe():
    """y moves after the strobe: judging it at P1's fall would count the first two as wrong."""
    cases = [(0.308, 0.292, 1), (0.292, 0.308, 0), (0.308, 0.308, 0), (0.280, 0.280, 1), (0.303, 0.297, 0)]
    times, y, q, cmp, instants = decision_record(cases)
    wrong, judged, late = dcms.wrong_decisions(times, y, q, cmp, instants, 0.3, VDD)
    assert (wrong, judged) == (2, 4)
    assert late == pytest.approx(0.016, abs=1e-9)


def test_decisions_sign_both_ways():
    """A decision of 1 on y below VCM and of 0 on y above are both wrong; the margin is 5 mV."""
    times, y, q, cmp, instants = decision_record([(0.290, 0.290, 1)])
    assert dcms.wrong_decisions(times, y, q, cmp, instants, 0.3, VDD)[:2] == (1, 1)
    times, y, q, cmp, instants = decision_record([(0.310, 0.310, 0)])
    assert dcms.wrong_decisions(times, y, q, cmp, instants, 0.3, VDD)[:2] == (1, 1)
    times, y, q, cmp, instants = decision_record([(0.296, 0.296, 1)])
    assert dcms.wrong_decisions(times, y, q, cmp, instants, 0.3, VDD)[:2] == (0, 0)


def test_decisions_without_strobe_fail():
    times, y, q, cmp, instants = decision_record([(0.31, 0.31, 1), (0.31, 0.31, 1)])
    cmp = [0.0] * len(cmp)
    with pytest.raises(dcms.MeasureError):
        dcms.wrong_decisions(times, y, q, cmp, instants, 0.3, VDD)


def test_recovery_largest_difference_both_orders():
    assert dcms.recovery([100, 7, 101, 98], [0, 2, 3], 4) == {"recover_lsb": 2}
    assert dcms.recovery([100, 7, 98, 101], [0, 2, 3], 4) == {"recover_lsb": 2}
    assert dcms.recovery([100, 7, 100, 100], [0, 2, 3], 4) == {"recover_lsb": 0}


def test_recovery_garbled_input_fails():
    with pytest.raises(dcms.MeasureError):
        dcms.recovery([100, 7, 101], [0, 2, 3], 3)
    with pytest.raises(dcms.MeasureError):
        dcms.recovery([100, 7, 101, 98], [0], 4)
    with pytest.raises(dcms.MeasureError):
        dcms.recovery([100, 7, 101], [0, 2], 4)


def test_residue_counts_known_answer():
    # x1 = 0.05 V, y = 0.0675 V: x2 = y - 0.45 x1 = 0.045 V; (0.05/0.25 + 0.045/0.0375)/0.5 = 2.8
    assert dcms.residue_counts(0.05, 0.0675, 0.5) == pytest.approx(2.8)
    # a factor of 2 in S or a swapped x1/y is seen
    assert dcms.residue_counts(0.0675, 0.05, 0.5) != pytest.approx(2.8, abs=0.1)


def test_fine_codes_use_reset_and_own_residue():
    ends = [(0.0, 0.0375 * 0.5), (0.0, 0.0)]        # reset conversion: residue 1.0 count
    assert dcms.fine_codes((100, [40]), ends, 0.5) == pytest.approx({"fine_d_r": 101.0, "fine1": 41.0})
    ends = [(0.0, 0.0), (0.0, 0.0375 * 0.5)]        # signal conversion's residue subtracts
    assert dcms.fine_codes((100, [40]), ends, 0.5)["fine1"] == pytest.approx(39.0)
    with pytest.raises(dcms.MeasureError):
        dcms.fine_codes((100, [40, 50]), ends, 0.5)


def test_end_states_before_rst_rises():
    times = [0, 10e-9, 11e-9, 100e-9, 101e-9, 200e-9]
    rst = [VDD, VDD, 0, 0, VDD, VDD]
    x1 = [0.3, 0.3, 0.3, 0.35, 0.30, 0.30]          # reset to VCM as RST rises
    y = [0.3, 0.3, 0.3, 0.28, 0.30, 0.30]
    (dx, dy), = dcms.end_states(times, x1, y, rst, VDD, 0.3)
    assert dx == pytest.approx(0.05, abs=2e-3) and dy == pytest.approx(-0.02, abs=2e-3)
    with pytest.raises(dcms.MeasureError):
        dcms.end_states(times[:4], x1[:4], y[:4], rst[:4], VDD, 0.3)
