"""Tests of the column model (model/column.sv, model/bench.sv) in Icarus, and of model/run.py."""
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import run as model_run  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
A1, A2, KF, S, VREFN = 0.25, 0.15, 0.1125, 0.5, 0.05


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return model_run.compile_model(str(tmp_path_factory.mktemp("model")))


def vvp(image, *plus):
    return subprocess.run(["vvp", "-n", image, *plus], capture_output=True, text=True)


def rtl_weights(image, m):
    """w_n = code / (M(M+1)/2) with the decimator RTL driven by one decision at capture n."""
    done = vvp(image, "+seq=weights", f"+m={m}")
    assert done.returncode == 0, done.stdout + done.stderr
    raw = {int(n): int(c) for n, c in re.findall(r"(?m)^w_(\d+) = (-?\d+)$", done.stdout)}
    assert sorted(raw) == list(range(1, m + 1))
    return [raw[n] / (m * (m + 1) / 2) for n in range(1, m + 1)]


@pytest.mark.parametrize("m", [64, 255])
def test_noise_gain_from_rtl_weights(image, m):
    w = rtl_weights(image, m)
    assert sum(w) == pytest.approx(1.0, abs=1e-12)
    assert sum(x * x for x in w) == pytest.approx(2 * (2 * m + 1) / (3 * m * (m + 1)), rel=1e-12)
    # equal weights would give 1/M: far from it
    assert abs(sum(x * x for x in w) - 1 / m) > 0.3 / m


def ideal_run(image, m=64, levels=101):
    done = vvp(image, "+seq=ideal", f"+m={m}", f"+levels={levels}")
    assert done.returncode == 0, done.stdout + done.stderr
    rows = [tuple(map(float, r)) for r in re.findall(r"(?m)^level (\S+) code (\S+) x1 (\S+) y (\S+)$", done.stdout)]
    assert len(rows) == levels
    return rows


def test_identity_on_model_states(image):
    """DR4: D = M(M+1)/2 (u - VREFN)/S - (x1/a1 + x2/(a1 a2))/S, x2 = y - (kf/a1) x1, to 1e-9."""
    m = 64
    worst = 0.0
    for u, code, x1, y in ideal_run(image, m):
        x2 = y - KF / A1 * x1
        identity = m * (m + 1) / 2 * (u - VREFN) / S - (x1 / A1 + x2 / (A1 * A2)) / S
        worst = max(worst, abs(code - identity))
    assert worst < 1e-9


def test_ideal_blocks_on_the_ideal_line(image):
    """Ideal blocks at M = 64: the codes resolved by the end residue lie on the ideal line within
    0.5 LSB (here to 1e-9); the integer codes' mean error is within 0.5 LSB, and each lies within
    the loop's quantisation bound of 3.5 LSB (the architecture's behavioural sweep)."""
    m = 64
    errors, resolved = [], []
    for u, code, x1, y in ideal_run(image, m):
        line = m * (m + 1) / 2 * (u - VREFN) / S
        errors.append(code - line)
        resolved.append(code + (x1 / A1 + (y - KF / A1 * x1) / (A1 * A2)) / S - line)
    assert max(map(abs, resolved)) < 0.5
    assert abs(sum(errors) / len(errors)) < 0.5
    assert max(map(abs, errors)) <= 3.5
    # the codes do move: not a constant answer
    assert len({round(e, 6) for e in errors}) > 10


def test_dcms64_sequence_on_written_blocks(image):
    done = vvp(image, "+seq=dcms64", f"+blocks={CASES}/model_blocks.txt")
    assert done.returncode == 0, done.stdout + done.stderr
    v = model_run.parse(done.stdout, "dcms64")
    # SF gain 0.55 (the written table), 10 fF x 0.0125 x 0.9 x (1.5, 11.2, 20.9) / 11.5 fF on PD
    for j, total in ((1, 1.5), (2, 11.2), (3, 20.9)):
        dcol = 0.55 * 0.0125 * 0.9 * total * 10 / 11.5
        assert v[f"dcol{j}_mv"] == pytest.approx(1e3 * dcol, rel=1e-4)
        assert v[f"code{j}"] == pytest.approx(dcol / (S / 2080), abs=4)


def test_spread_gain_near_one(image):
    done = vvp(image, "+seq=spread", f"+blocks={CASES}/model_blocks.txt")
    v = model_run.parse(done.stdout, "spread")
    # finite gain (400 at VCM) and the written ratio errors move the gain by well under 1 %
    assert 0.99 < v["gain"] < 1.01
    assert v["code"] == pytest.approx(0.075 / (S / 32640), abs=40)


def test_missing_blocks_file_fails(image, tmp_path):
    done = vvp(image, "+seq=dcms64", f"+blocks={tmp_path}/none.txt")
    assert done.returncode != 0 and "can't open" in done.stdout + done.stderr


@pytest.mark.parametrize("slip, message", [
    ("a1 0.25 0.3", "not a 'name value' pair"),
    ("a1 quarter", "not a 'name value' pair"),
    ("drop pd_cap", "has no pd_cap"),
    ("drop ota1_x_4", "has no ota1_x_4"),
    ("ota2_n 70", "not a table length"),
])
def test_garbled_blocks_file_fails(image, tmp_path, slip, message):
    lines = open(f"{CASES}/model_blocks.txt").read().splitlines()
    if slip.startswith("drop "):
        lines = [line for line in lines if not line.startswith(slip[5:] + " ")]
    else:
        name = slip.split()[0]
        lines = [slip if line.startswith(name + " ") else line for line in lines]
    path = tmp_path / "blocks.txt"
    path.write_text("\n".join(lines) + "\n")
    done = vvp(image, "+seq=dcms64", f"+blocks={path}")
    assert done.returncode != 0 and message in done.stdout + done.stderr


def test_runner_reports_model_failure(image, tmp_path):
    with pytest.raises(model_run.ModelError):
        model_run.run_model(image, "dcms64", ["d_r"], blocks=tmp_path / "none.txt")


def test_flatten_leaves_out_kit_and_cells(tmp_path):
    lines = []
    model_run.flatten(os.path.join(ROOT, "benches", "dcms64.sp"), lines, os.path.join(ROOT, "cells"))
    text = "\n".join(lines)
    assert not re.search(r"(?im)^\s*\.lib\b", text)
    assert "cells/ota1.sp" not in text and ".subckt column" in text and ".subckt irefsrc" in text
    assert "$ROOT" not in text and f"{ROOT}/build/cosim/col64.vvp" in text


def test_flicker_transfer_with_rtl_weights(image):
    """The buffer's 1/f through DCMS at the 66 ms delay (N_r = 1289, M = 255), with the weights
    that the RTL applies (driven by the model): within 2 % of the derived closed form (17.8 N_f);
    equal weights within 2 % of the reference's form (17.3 N_f)."""
    import noise as nm
    m, t_s, n_r = 255, 200e-9, 1289
    g = nm.flicker_gain(rtl_weights(image, m), t_s, n_r * m * t_s, f_hi=5e6)
    assert g == pytest.approx(nm.flicker_gain_decimator(n_r), rel=0.02)
    assert g == pytest.approx(17.8, abs=0.1)
    g_eq = nm.flicker_gain([1 / m] * m, t_s, n_r * m * t_s, f_hi=5e6)
    assert g_eq == pytest.approx(nm.flicker_gain_equal(n_r), rel=0.02)
    assert abs(g - g_eq) > 0.02 * g
