"""Tests of benches/integ1pm.py: the split of x1, the flattening, the deck. No ngspice."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import integ1pm as pm  # noqa: E402

SCRIPT = os.path.join(ROOT, "benches", "integ1pm.py")

# a flat integ1 as Magic writes it: M5C and M8C (x1 to xota_s5, xota_s8), a switch on x1,
# a Ci1 unit, wiring capacitors
FLAT = """* integ1, extracted by Magic
.subckt integ1 vin x1 vcm vdd vss
X0 x1 xota_vcn xota_s5 vss sg13_lv_nmos w=2u l=0.5u
X1 xota_s8 xota_vcp x1 vdd sg13_lv_pmos w=2u l=0.5u
X2 x1 rst vx vss sg13_lv_nmos w=2u l=0.13u
X3 xota_s5 xota_d1 vss vss sg13_lv_nmos w=0.2u l=0.7u
X4 vg x1 cap_cmim l=5.72u w=5.72u
X5 xsc_cx p1 x1 vss sg13_lv_nmos w=2u l=0.13u
Cw0 x1 vss 2.5f
Cw1 vg x1 1.5f
Cw2 vg vss 3e-15
.ends integ1
"""


def lines_of(text):
    return pm.subckts(text)["integ1"][1]


def test_split_moves_the_two_cascodes_only():
    out, moved = pm.split(lines_of(FLAT))
    assert moved == ["X0", "X1"]
    assert out[0].split()[:5] == ["X0", "xo", "xota_vcn", "xota_s5", "vss"]
    assert out[1].split()[:5] == ["X1", "xota_s8", "xota_vcp", "xo", "vdd"]     # x1 on the source
    assert out[2:] == lines_of(FLAT)[2:]                                          # the rest stays


@pytest.mark.parametrize("drop, add, says", [
    ("X1 ", None, "found 1 output cascode"),
    ("X0 ", None, "found 1 output cascode"),
    (None, "X9 x1 xota_vcn xota_s5 vss sg13_lv_nmos w=2u l=0.5u", "two devices between x1 and xota_s5"),
    (None, "X9 xota_s8 x1 x1 vdd sg13_lv_pmos w=2u l=0.5u", "gate or bulk on x1"),
])
def test_split_refuses_other_than_two(drop, add, says):
    lines = [ln for ln in lines_of(FLAT) if not (drop and ln.startswith(drop))]
    if add:
        lines.insert(0, add)
    with pytest.raises(pm.BenchError, match=says):
        pm.split(lines)


def test_split_refuses_a_netlist_without_ota_names():
    with pytest.raises(pm.BenchError, match="found 0 output cascode"):
        pm.split([ln.replace("xota_", "xa_") for ln in lines_of(FLAT)])


def test_integ1_xo_ports_probes_and_wiring():
    text, moved, wiring = pm.integ1_xo([FLAT])
    head = [ln for ln in text.splitlines() if ln.startswith(".subckt")][0].split()
    assert head[1] == "integ1_xo"
    assert head[2:] == ["vin", "x1", "vcm", "vdd", "vss", "xo", "vg", "xsc_cx"]
    assert moved == ["X0", "X1"]
    assert wiring["x1"] == pytest.approx(4.0)
    assert wiring["vg"] == pytest.approx(4.5)


def test_integ1_xo_needs_the_probed_nets():
    with pytest.raises(pm.BenchError, match="xsc_cx"):
        pm.integ1_xo([FLAT.replace("xsc_cx", "xsc_cy")])


def test_flatten_names_nets_as_the_extraction():
    hier = """.subckt integ1 a x1 vdd vss
XOTA a vg x1 vdd vss ota
XSC vg x1 vss sc
.ends integ1
.subckt ota inp inn out vdd vss
XM5C out vcn s5 vss sg13_lv_nmos w=2u l=0.5u
XM8C out vcp s8 vdd sg13_lv_pmos w=2u l=0.5u
C1 inn s5 1f
.ends ota
.subckt sc vg vo vss
XCI vg vo cap_cmim w=5u l=5u
XCX cx vss cap_cmim w=8u l=8u
.ends sc
"""
    cells = pm.subckts(hier)
    ports, lines = pm.flatten(cells, "integ1")
    assert ports == ["a", "x1", "vdd", "vss"]
    assert "Xxota_M5C x1 xota_vcn xota_s5 vss sg13_lv_nmos w=2u l=0.5u" in lines
    assert "Cxota_1 vg xota_s5 1f" in lines
    assert "Xxsc_CX xsc_cx vss cap_cmim w=8u l=8u" in lines
    assert pm.split(lines)[1] == ["Xxota_M5C", "Xxota_M8C"]


def test_project_schematics_flatten_and_split():
    texts = [open(os.path.join(ROOT, f)).read() for f in ("netlist/integ1.sp", "cells/ota1.sp", "cells/sc1.sp")]
    text, moved, _ = pm.integ1_xo(texts)
    assert moved == ["Xxota_M5C", "Xxota_M8C"]
    head = [ln for ln in text.splitlines() if ln.startswith(".subckt")][0].split()
    ports = open(os.path.join(ROOT, "netlist", "integ1.sp")).read().replace("\n+", " ").split("\n")[0].split()[2:]
    assert head[2:] == ports + ["xo", "vg", "xsc_cx"]


def test_element_kinds_and_values():
    assert pm.split_element("Rw0 a b 1m") == ("Rw0", ["a", "b"], ["1m"])
    assert pm.split_element("X1 a b c d sg13_lv_nmos w=1u l=1u")[1] == ["a", "b", "c", "d"]
    assert pm.number("2.5f") == pytest.approx(2.5e-15)
    assert pm.number("1e-15") == pytest.approx(1e-15)
    with pytest.raises(pm.BenchError):
        pm.split_element("Bx a b v=1")


def test_deck_is_ota1pm_but_for_the_integrator():
    """benches/integ1pm.sp keeps ota1pm.sp's sources, loads and probe; only the integrator's
    instance, its comment, the title and the hold on CX1's plate differ."""
    def body(name):
        with open(os.path.join(ROOT, "benches", name)) as fh:
            return fh.read().splitlines()
    a, b = body("ota1pm.sp"), body("integ1pm.sp")
    gone = [ln for ln in a if ln not in b]
    new = [ln for ln in b if ln not in a]
    assert all(ln.startswith(("* ", ".include ../cells/ota1.sp", ".include ../cells/sc1.sp", "XOTA ",
                              "XSC vin", "Rcx2 xp2.xsc.cx")) for ln in gone), gone
    assert all(ln.startswith(("* ", "XINT ", "+ xo vg cx integ1_xo", "Rcx2 xp2.cx ")) for ln in new), new
    assert "XSC2 x1 vcm vx vg2 vo2 p1 p1b p1d p1db p2 p2b p2d p2db rst vdd 0 sc2" in b


def test_deck_composes_header_and_absolute_includes(tmp_path):
    text = pm.deck("/h/header.spice", "/r/integ1_xo.spice")
    lines = text.splitlines()
    assert lines[0].startswith("* integ1pm")
    assert lines[1:3] == [".include /h/header.spice", ".include /r/integ1_xo.spice"]
    incs = [ln.split()[1] for ln in lines[3:] if ln.lower().startswith(".include")]
    assert incs and all(os.path.isabs(p) and os.path.isfile(p) for p in incs)
    assert lines[-1] == ".end"


def test_no_inputs_is_an_error(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    r = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=env)
    assert r.returncode == 2
    assert "SIGNOFF_NETLIST" in r.stderr


def test_bad_netlist_stops_before_ngspice(tmp_path):
    net = tmp_path / "n.spice"
    net.write_text(FLAT.replace("X1 xota_s8", "X1 xota_s9"))
    r = subprocess.run([sys.executable, SCRIPT, "--netlist", str(net), "--header", str(net),
                        "--dir", str(tmp_path / "run")], capture_output=True, text=True)
    assert r.returncode == 1
    assert "expected exactly one on each" in r.stderr
    assert not (tmp_path / "run" / "run.sp").exists()
