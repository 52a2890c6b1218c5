"""Tests of model/blocks.py: the reader of blocks.txt, the parsing of a deck's log, the step
errors of the inj deck, and the round trip through blocks.txt. No ngspice needed."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import blocks  # noqa: E402
from blocks import BlocksError  # noqa: E402

OK = os.path.join(ROOT, "tests", "cases", "blocks_ok.txt")


def slipped(tmp_path, edit):
    """blocks_ok.txt with one slip, written to tmp_path."""
    lines = open(OK).read().splitlines()
    path = tmp_path / "blocks.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return str(path)


# ---- the reader ----

def test_read_known_file():
    v = blocks.read(OK)
    assert v["a1"] == 0.25 and v["kf"] == 0.1125
    assert v["cmp_offset"] == -0.0012
    assert v["pd_cap"] == pytest.approx(12e-15, rel=1e-12)
    assert v["ota1_n"] == 3 and isinstance(v["ota1_n"], int)
    assert v["sf_n"] == 4 and v["sf_col_3"] == 0.344
    assert v["inj_e1_0"] == 0.0056 and v["inj_u_2"] == 0.55


def test_missing_file(tmp_path):
    with pytest.raises(BlocksError, match="none.txt: can't read"):
        blocks.read(str(tmp_path / "none.txt"))


def test_missing_name(tmp_path):
    path = slipped(tmp_path, lambda ls: [x for x in ls if not x.startswith("kf ")])
    with pytest.raises(BlocksError, match=r"blocks.txt: no kf$"):
        blocks.read(path)


def test_missing_table_count(tmp_path):
    path = slipped(tmp_path, lambda ls: [x for x in ls if not x.startswith("inj_n ")])
    with pytest.raises(BlocksError, match="no inj_n"):
        blocks.read(path)


def test_table_with_a_gap(tmp_path):
    path = slipped(tmp_path, lambda ls: [x for x in ls if not x.startswith("ota2_a_1 ")])
    with pytest.raises(BlocksError, match=r"table ota2 has a gap: no ota2_a_1 \(ota2_n = 3\)"):
        blocks.read(path)


def test_table_row_beyond_its_count(tmp_path):
    path = slipped(tmp_path, lambda ls: ls + ["sf_pd_4 1.05", "sf_col_4 0.36"])
    with pytest.raises(BlocksError, match="sf_pd_4 beyond sf_n = 4"):
        blocks.read(path)


def test_garbled_number(tmp_path):
    path = slipped(tmp_path, lambda ls: [x.replace("0.15", "0.1S") if x.startswith("a2 ")
                                         else x for x in ls])
    with pytest.raises(BlocksError, match=r"blocks.txt:2: not a number: '0.1S'"):
        blocks.read(path)


@pytest.mark.parametrize("bad", ["nan", "inf", "-inf"])
def test_value_not_finite(tmp_path, bad):
    path = slipped(tmp_path, lambda ls: [f"sink_rout {bad}" if x.startswith("sink_rout ")
                                         else x for x in ls])
    with pytest.raises(BlocksError, match=r"blocks.txt:6: not a finite number"):
        blocks.read(path)


def test_line_not_a_pair(tmp_path):
    path = slipped(tmp_path, lambda ls: ["a1 = 0.25" if x.startswith("a1 ") else x for x in ls])
    with pytest.raises(BlocksError, match=r"blocks.txt:1: not a 'name value' line"):
        blocks.read(path)


def test_name_twice(tmp_path):
    path = slipped(tmp_path, lambda ls: ls + ["a1 0.26"])
    with pytest.raises(BlocksError, match="a1 given twice"):
        blocks.read(path)


def test_table_not_rising(tmp_path):
    # swap two rows of x: the second is below the first
    def swap(ls):
        return [{"ota1_x_1 0": "ota1_x_1 -0.2"}.get(x, x) for x in ls]
    with pytest.raises(BlocksError, match=r"ota1_x_1 = -0.2 does not rise from -0.15"):
        blocks.read(slipped(tmp_path, swap))


# ---- a deck's log ----

LOG = """
Circuit: blocks caps: a1, a2 and kf as charge per volt through each switched path
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
OSDI(debug) n.xcs.xr1.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
x0                  =  3.016400e-01
kra                 =  1.255929e-03 at=  2.140691e-08
cs1_f = 2.02839E-13
a1 = 0.250182
a2 = 0.149782
ota1_x_0 = -0.149596
ota1_n = 9
Note: Simulation executed from .control section
"""


def test_log_known_answer():
    v = blocks.parse_log(LOG, "caps.log")
    assert v == {"cs1_f": 2.02839e-13, "a1": 0.250182, "a2": 0.149782,
                 "ota1_x_0": -0.149596, "ota1_n": 9.0}


@pytest.mark.parametrize("line, message", [
    ("Error: measure  tf  when(WHEN) : out of interval", "caps.log:4: ngspice: Error: measure"),
    (" meas tran tf when v(p1)=0.6 fall=3 failed!", "failed!"),
    ("Error: &k: no such variable.", "no such variable"),
    ("Note: Transient op started", "Transient op"),
    ("Error: incomplete or empty netlist", "empty netlist"),
    ("a1 =", "caps.log:4: no value: a1 ="),
    ("a1 = 0.25O", "caps.log:4: not a number: '0.25O'"),
    ("a1 = nan", "caps.log:4: not a finite number"),
])
def test_log_faults(line, message):
    text = "title\nNote: fine\na2 = 0.15\n" + line + "\n"
    with pytest.raises(BlocksError, match=message.replace("(", r"\(").replace(")", r"\)")):
        blocks.parse_log(text, "caps.log")


def test_log_name_twice_with_two_values():
    with pytest.raises(BlocksError, match=r"log:2: a1 printed twice \(0.25 and 0.26\)"):
        blocks.parse_log("a1 = 0.25\na1 = 0.26\n", "log")
    assert blocks.parse_log("a1 = 0.25\na1 = 0.25\n", "log") == {"a1": 0.25}


# ---- the inj deck's steps ----

A1 = 0.2502
VREFP, VREFN = 0.5497, 0.0502


def inj_values(errors, p2p_high=None):
    """The inj log's values for steps with known errors e (V, referred to VIN), from reset
    levels that differ, VIN 0.2 mV off each level, references off their nominal values."""
    v = {"inj_steps": len(blocks.INJ_STEPS), "inj_vhigh": 1.2}
    for k, ((level, b), e) in enumerate(zip(blocks.INJ_STEPS, errors), 1):
        u = level + 0.0002 * (-1) ** k
        vref = VREFP if b else VREFN
        x0 = 0.301 + 0.0003 * k
        v.update({f"inj_x0_{k}": x0, f"inj_x1_{k}": x0 + A1 * (u - vref) + A1 * e,
                  f"inj_vin_{k}": u, f"inj_vrefp_{k}": VREFP, f"inj_vrefn_{k}": VREFN,
                  f"inj_rst_{k}": 0.0004})
        high = b if p2p_high is None else p2p_high[k - 1]
        v[f"inj_p2p_{k}"] = 1.21 if high else 0.001
        v[f"inj_p2n_{k}"] = 0.001 if high else 1.24
    return v


def test_inj_known_errors():
    # unequal errors, so a swapped b, level or sign shows
    errors = [0.0037, 0.0041, 0.0033, 0.0045, 0.0031, 0.0056]
    rows = blocks.inj_table(inj_values(errors), A1, "inj.log")
    want = {}
    for (level, b), e in zip(blocks.INJ_STEPS, errors):
        want.setdefault(level, [None, None])[b] = e
    assert [r[0] for r in rows] == [0.05, 0.3, 0.55]
    for row in rows:
        assert row[1] == pytest.approx(want[row[0]][0], abs=1e-12)
        assert row[2] == pytest.approx(want[row[0]][1], abs=1e-12)


def test_inj_sign_measured_minus_ideal():
    rows = blocks.inj_table(inj_values([-0.001] * 6), A1, "inj.log")
    assert all(r[1] == pytest.approx(-0.001) and r[2] == pytest.approx(-0.001) for r in rows)


def test_inj_wrong_reference_fails():
    high = [b for _, b in blocks.INJ_STEPS]
    high[2] = 1 - high[2]
    with pytest.raises(BlocksError, match="step 3: P2P pulsed and P2N low, b = 0 expected"):
        blocks.inj_table(inj_values([0.0] * 6, high), A1, "inj.log")


def test_inj_both_references_fail():
    v = inj_values([0.0] * 6)
    v["inj_p2n_2"] = 1.2
    with pytest.raises(BlocksError, match="step 2: P2P pulsed and P2N pulsed"):
        blocks.inj_table(v, A1, "inj.log")


def test_inj_wrong_level_fails():
    v = inj_values([0.0] * 6)
    v["inj_vin_4"] = 0.35
    with pytest.raises(BlocksError, match=r"step 4: VIN 0.35 V, 0.3 V expected"):
        blocks.inj_table(v, A1, "inj.log")


def test_inj_reset_at_the_read_fails():
    v = inj_values([0.0] * 6)
    v["inj_rst_3"] = 0.3
    with pytest.raises(BlocksError, match="step 3: RST already rising where x1 is read"):
        blocks.inj_table(v, A1, "inj.log")


def test_inj_missing_value_fails():
    v = inj_values([0.0] * 6)
    del v["inj_x1_5"]
    with pytest.raises(BlocksError, match="inj.log: no inj_x1_5"):
        blocks.inj_table(v, A1, "inj.log")


# ---- from logs to blocks.txt and back ----

def logs_of_a_run():
    caps = {"a1": A1, "a2": 0.1498, "kf": 0.1141}
    cmp_ = {"cmp_check": 1, "cmp_offset": -0.0012, "cmp_kick": 0.0013}
    sf = {"sink_rout": 120842.0, "pd_cap": 1.2085e-14, "sf_n": 3,
          "sf_pd_0": 0.55, "sf_col_0": 0.037, "sf_pd_1": 0.775, "sf_col_1": 0.183,
          "sf_pd_2": 1.0, "sf_col_2": 0.3436, "pdc_n": 2,
          "pdc_pd_0": 0.55, "pdc_c_0": 1.232e-14, "pdc_i_0": 1.7e-14,
          "pdc_pd_1": 1.05, "pdc_c_1": 1.209e-14, "pdc_i_1": 2.0e-13}
    ota = lambda name: {f"{name}_n": 2, f"{name}_x_0": -0.1496, f"{name}_a_0": 284.3,  # noqa
                        f"{name}_x_1": 0.15, f"{name}_a_1": 1280.7}
    return {"caps": (caps, "caps.log"), "cmp": (cmp_, "cmp.log"), "sf": (sf, "sf.log"),
            "ota1": (ota("ota1"), "ota1.log"), "ota2": (ota("ota2"), "ota2.log"),
            "inj": (inj_values([0.0037, 0.0041, 0.0033, 0.0045, 0.0031, 0.0056]), "inj.log"),
            "rst": ({"pd_reset": 1.0144, "col_reset": 0.3419}, "rst.log")}


def test_round_trip(tmp_path):
    flat = blocks.collect(logs_of_a_run())
    path = tmp_path / "blocks.txt"
    blocks.write(str(path), flat)
    text = path.read_text()
    assert "e-" not in text and "E" not in text
    assert "pd_cap 0.000000000000012085\n" in text and "sink_rout 120842\n" in text
    back = blocks.read(str(path))
    assert back["inj_n"] == 3 and back["inj_e1_0"] == pytest.approx(0.0056, abs=1e-11)
    assert back["a1"] == A1 and back["ota2_a_1"] == 1280.7 and back["sf_col_2"] == 0.3436
    assert back["pd_reset"] == 1.0144 and back["pdc_n"] == 2 and back["pdc_i_1"] == 2.0e-13


def test_comparator_check_fails():
    logs = logs_of_a_run()
    logs["cmp"][0]["cmp_check"] = 0
    with pytest.raises(BlocksError, match="cmp.log: the decisions 10 mV either side"):
        blocks.collect(logs)


def test_deck_includes_rewritten():
    text = blocks.deck_text("inj", "/run/header.spice", "/run/cells.spice")
    lines = [x for x in text.splitlines() if x.lower().startswith(".include")]
    assert lines[0] == ".include /run/header.spice"
    assert lines[1] == ".include /run/cells.spice"
    assert f".include {os.path.join(ROOT, 'netlist', 'integ1.sp')}" in lines
    assert all(os.path.isabs(x.split()[1]) for x in lines)
