"""Tests of tools/crossings.py: the crossings configurations written from the sign-off files."""
import os
import subprocess
import sys
import tomllib

ROOT = os.path.join(os.path.dirname(__file__), "..")
TOOL = os.path.join(ROOT, "tools", "crossings.py")


def written(tmp_path):
    done = subprocess.run([sys.executable, TOOL, str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    out = {}
    for group in ("pixel", "blocks", "mismatch"):
        with open(tmp_path / f"{group}.toml", "rb") as fh:
            out[group] = tomllib.load(fh)
    return out


def test_eleven_crossings_with_vrow_by_supply(tmp_path):
    for cfg in written(tmp_path).values():
        names = [c["name"] for c in cfg["corner"]]
        assert len(names) == 11 and len(set(names)) == 11
        for c in cfg["corner"]:
            assert c["params"]["vrow"] == {1.08: 1.35, 1.2: 1.5, 1.32: 1.65}[c["vdd"]]


def test_rows_have_their_bench_and_no_at(tmp_path):
    for group, cfg in written(tmp_path).items():
        benches = {b["name"] for b in cfg["bench"]}
        corners = {c["name"] for c in cfg["corner"]}
        assert cfg["spec"], group
        for row in cfg["spec"]:
            assert "at" not in row
            assert row["figure"].split(".")[0] in benches
            assert set(row.get("corners", corners)) <= corners


def test_groups(tmp_path):
    cfg = written(tmp_path)
    assert {b["name"] for b in cfg["pixel"]["bench"]} == {"pixleak", "pixcol", "pixdc"}
    assert all("samples" in r for r in cfg["mismatch"]["spec"])
    assert not any("samples" in r for r in cfg["blocks"]["spec"] + cfg["pixel"]["spec"])
    leak = [r for r in cfg["pixel"]["spec"] if r["name"] == "pix_leak_dark"]
    assert leak and leak[0]["corners"] == ["tt_wcs", "tt_bcs"]

