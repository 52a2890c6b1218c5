"""Tests of layout/integ1.py: unit counts, common centroid, port labels, width, kit errors."""
import os
import re
import subprocess
import sys

import pytest

gdstk = pytest.importorskip("gdstk", reason="gdstk is installed by .ci/run")

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "integ1.py")
sys.path.insert(0, os.path.join(ROOT, "layout"))
import integ1  # noqa: E402


def ports(cell, folder="cells"):
    text = open(os.path.join(ROOT, folder, f"{cell}.sp")).read().replace("\n+", " ")
    return re.search(rf"^\.subckt {cell} (.*)$", text, re.M | re.I).group(1).split()


def devices(cell):
    """{name: {w, l, ng}} of the MOS and MIM lines of a cell, in um."""
    text = open(os.path.join(ROOT, "cells", f"{cell}.sp")).read().replace("\n+", " ")
    out = {}
    for line in text.splitlines():
        if re.match(r"X\w+ .*(sg13_lv_\wmos|cap_cmim)", line):
            words = line.split()
            par = dict(w.split("=") for w in words if "=" in w)
            out[words[0][1:]] = {k: float(v.rstrip("u")) for k, v in par.items()}
    return out


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    run = subprocess.run([sys.executable, SCRIPT, "--out", str(out)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return {name: gdstk.read_gds(str(out / f"{name}.gds")) for name in ("ota1", "sc1", "integ1")}


def flat(lib, name):
    cell = [c for c in lib.cells if c.name == name][0]
    return cell, cell.copy(name + "_flat").flatten()


def mims(lib):
    _, cell = flat(lib, "sc1")
    boxes = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == (36, 0)]
    return sorted((round(x1 - x0, 3), round(y1 - y0, 3), round(x0, 3), round(y0, 3)) for (x0, y0), (x1, y1) in boxes)


def test_unit_counts(built):
    sizes = [(w, h) for w, h, _, _ in mims(built["sc1"])]
    assert sizes.count((integ1.UNIT, integ1.UNIT)) == 20      # Cs1 4 + Ci1 16
    assert sizes.count((integ1.CF, integ1.CF)) == 1
    assert sizes.count((integ1.CX, integ1.CX)) == 1
    plan = integ1.array_plan()
    assert sum(name.startswith("CS1") for name in plan) == 4
    assert sum(name.startswith("CI") for name in plan) == 16


def test_centroids_coincide(built):
    plan = integ1.array_plan()

    def centroid(prefix):
        units = [u for name, u in plan.items() if name.startswith(prefix)]
        return (sum(u[0] + u[2] / 2 for u in units) / len(units), sum(u[1] + u[2] / 2 for u in units) / len(units))
    (xs, ys), (xi, yi) = centroid("CS1"), centroid("CI")
    assert abs(xs - xi) <= integ1.GRID and abs(ys - yi) <= integ1.GRID
    # the plan is what was drawn: each unit's MIM at its slot, the array shifted as a whole
    units = {(w, x, y) for w, h, x, y in mims(built["sc1"]) if w == h and w in (integ1.UNIT, integ1.CF)}
    sy = min(y for w, x, y in units) - min(u[1] for u in plan.values())
    for name, u in plan.items():
        assert (u[2], round(u[0], 3), round(u[1] + sy, 3)) in units, name


def test_cs1_in_corners_and_ci1_tree():
    plan = integ1.array_plan()
    last = len(integ1.ARRAY) - 1
    assert {(u[5], u[6]) for n, u in plan.items() if n.startswith("CS1")} == {(0, 0), (2, 0), (0, last), (2, last)}
    ci = {(u[5], u[6]) for n, u in plan.items() if n.startswith("CI")}
    edges = integ1.tree(plan)
    assert len(edges) == len(ci) - 1
    assert all(a in ci and b in ci and abs(a[0] - b[0]) + abs(a[1] - b[1]) == 1 for a, b in edges)
    reached, todo = set(), [min(ci)]
    while todo:
        s = todo.pop()
        reached.add(s)
        todo += [b if a == s else a for a, b in edges if s in (a, b) and (b if a == s else a) not in reached]
    assert reached == ci


def test_top_plates_clear_of_other_m5(built):
    """In the array, TopMetal1 lies over Metal5 only on a unit's own plate or at a drop's via."""
    _, cell = flat(built["sc1"], "sc1")

    def layer(ly):
        return [p for p in cell.polygons if (p.layer, p.datatype) == ly]
    mims = [b for b in (p.bounding_box() for p in layer((36, 0)))
            if {round(b[1][0] - b[0][0], 3), round(b[1][1] - b[0][1], 3)} in ({integ1.UNIT}, {integ1.CF})]
    inside = gdstk.rectangle((min(b[0][0] for b in mims), min(b[0][1] for b in mims)),
                             (max(b[1][0] for b in mims), max(b[1][1] for b in mims)))
    over = gdstk.boolean(gdstk.boolean(layer((126, 0)), layer((67, 0)), "and"), inside, "and")
    own = [gdstk.rectangle((a - 0.6, b - 0.6), (c + 0.6, d + 0.6)) for (a, b), (c, d) in mims]
    vias = [gdstk.rectangle((a - 0.5, b - 0.5), (c + 0.5, d + 0.5)) for (a, b), (c, d) in
            (p.bounding_box() for p in layer((125, 0)))]
    left = gdstk.boolean(over, own + vias, "not")
    assert sum(p.area() for p in left) < 1e-6, [p.bounding_box() for p in left][:3]


def test_cell_sizes_match_netlists():
    sc1 = devices("sc1")
    assert sum(1 for d in sc1.values() if d.get("w") == integ1.UNIT) == 20
    assert sc1["CF"]["w"] == integ1.CF and sc1["CX1"]["w"] == integ1.CX
    for table, cell in ((integ1.OTA1, "ota1"), (integ1.SC1, "sc1")):
        sch = devices(cell)
        for name, (kind, w, l, nf, *_nets) in table.items():
            d = sch[name]
            assert (d["w"], d["l"]) == (w, l), name
            ng = d.get("ng", 1)
            if ng > 1:       # the schematic's finger width is kept
                assert abs(w / nf - d["w"] / ng) < 1e-9, name


@pytest.mark.parametrize("cell", ["ota1", "sc1"])
def test_ports_labelled_and_width(built, cell):
    top, whole = flat(built[cell], cell)
    labels = {label.text for label in top.labels}
    assert set(ports(cell)) <= labels
    (x0, _), (x1, _) = whole.bounding_box()
    assert x1 - x0 <= integ1.WIDTH


def test_integ1_ports_are_the_netlists():
    assert integ1.INTEG1_PORTS == ports("integ1", "netlist")


def test_integ1_ports_labelled_on_top_metal(built):
    """Each port of netlist/integ1.sp once, on a shape of its metal drawn in the top cell itself."""
    top = [c for c in built["integ1"].cells if c.name == "integ1"][0]
    labels = top.get_labels(depth=0)
    names = [label.text for label in labels]
    assert sorted(names) == sorted(ports("integ1", "netlist"))
    for label in labels:
        own = [p for p in top.get_polygons(depth=0) if (p.layer, p.datatype) == (label.layer, 0)]
        assert label.texttype == 25, label.text
        assert any(p.contain(label.origin) for p in own), (label.text, label.origin)


def test_integ1_holds_the_leaf_cells_and_width(built):
    top = [c for c in built["integ1"].cells if c.name == "integ1"][0]
    refs = {r.cell.name: r.origin for r in top.references}
    assert set(refs) == {"ota1", "sc1"}
    assert refs["sc1"][1] > refs["ota1"][1]                  # sc1 above ota1
    (x0, _), (x1, _) = top.bounding_box()
    assert x1 - x0 <= integ1.WIDTH
    # the leaf cells inside integ1 are the ones written alone
    for name in ("ota1", "sc1"):
        inner = [c for c in built["integ1"].cells if c.name == name][0]
        alone = [c for c in built[name].cells if c.name == name][0]
        assert sorted(p.bounding_box() for p in inner.polygons) == sorted(p.bounding_box() for p in alone.polygons)


def test_missing_kit_fails_clearly(tmp_path):
    run = subprocess.run([sys.executable, SCRIPT, "--out", str(tmp_path), "--pdk", str(tmp_path / "nokit")],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "no IHP SG13G2 kit" in run.stderr
    assert not list(tmp_path.glob("*.gds"))


def test_missing_pcell_fails_clearly(tmp_path, monkeypatch):
    kit = integ1.Kit(os.environ.get("PDK_ROOT", "/nokit")) if os.path.isdir(os.environ.get("PDK_ROOT", "")) else None
    if kit is None:
        pytest.fail("PDK_ROOT is not set to the IHP kit")
    with pytest.raises(SystemExit) as stop:
        kit.cell("nokit_mos", w=1, l=1)
    assert stop.value.code != 0
