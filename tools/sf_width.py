#!/usr/bin/env python3
"""The pixel's source follower against the noise row: benches on copies of the tree with the SF resized."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
COPY = ("cells", "benches", "model", "meas", "netlist", "rtl", "signoff", "tools")
TERMS = ("dark_shot", "pd_leak", "pd_tunnel", "buf_1f", "ota1", "ktc", "buf_thermal", "quant")
SF = re.compile(r"^(XMSF vrst pd ns vss sg13_lv_nmos) w=\S+ l=\S+", re.M)
SEL = re.compile(r"^(XMSEL ns sel col vss sg13_lv_nmos) w=\S+ l=\S+", re.M)
SINK = re.compile(r"^(XMS col vbn vss vss sg13_lv_nmos) w=\S+ l=(\S+) ng=\d+", re.M)


def resize(text, pattern, new, what, path):
    out, n = pattern.subn(new, text)
    if n != 1:
        sys.exit(f"sf_width: {path}: {n} lines for the {what}, 1 expected")
    return out


def prepare(folder, w, l, sel, sink):
    """A copy of the tree in folder with the SF at w/l um (pixel and off pixels), the select
    device at sel = (w, l) and the sink at `sink` 10 um fingers, where given."""
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    for d in COPY:
        shutil.copytree(os.path.join(ROOT, d), os.path.join(folder, d))
    gds = os.path.join(ROOT, "build", "gds")
    if not os.path.isdir(gds):
        sys.exit("sf_width: no build/gds: run `make layout` first")
    shutil.copytree(gds, os.path.join(folder, "build", "gds"))
    for name in ("cells/pixel.sp", "benches/offpix.inc"):
        path = os.path.join(folder, name)
        text = open(path).read()
        text = resize(text, SF, rf"\1 w={w}u l={l}u", "SF", name)
        if sel:
            text = resize(text, SEL, rf"\1 w={sel[0]}u l={sel[1]}u", "select", name)
        open(path, "w").write(text)
    if sink:
        path = os.path.join(folder, "cells", "colsink.sp")
        text = resize(open(path).read(), SINK, rf"\1 w={10 * sink}u l=\2 ng={sink}", "sink", path)
        open(path, "w").write(text)


def figures(log, benches):
    """The figures of signoff sim's lines 'BENCH CORNER[ settings]: name=value, ...'."""
    out = {}
    for m in re.finditer(r"^(\w+) (\S+)(?: [^:]*)?: ((?:\w+=[^,\s]+, )*\w+=[^,\s]+)$", log, re.M):
        if m.group(1) not in benches:
            continue
        for pair in m.group(3).split(", "):
            k, v = pair.split("=", 1)
            out[f"{m.group(1)}.{k}"] = float(v)
    return out


def run_one(folder, corner, benches):
    cmd = ["signoff", "sim", "signoff/mimcol.toml", *benches, "--corner", corner,
           "--out", os.path.join(folder, "out")]
    res = subprocess.run(cmd, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "sim.log"), "w") as fh:
        fh.write(res.stdout + res.stderr)
    return figures(res.stdout, benches)


def plot(rows, path, note):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker  # noqa: F401
    w = [r["w"] for r in rows]
    fig, ax = plt.subplots(figsize=(7, 4.2))
    ax.plot(w, [r["noise.total_uv"] for r in rows], "k-o", lw=2, label="total")
    for t in ("pd_tunnel", "buf_1f", "ota1", "dark_shot", "pd_leak"):
        ax.plot(w, [r[f"noise.{t}_uv"] for r in rows], "-.", marker=".", label=t)
    ax.axhline(250, color="r", lw=1, label="noise row 250 uV")
    ax.axhline(100, color="gray", lw=1, ls=":", label="1/f line 100 uV")
    ax.set_xscale("log")
    ax.set_xticks(w)
    ax.xaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    ax.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    ax.set_xlabel("SF width (um)")
    ax.set_ylabel("uV rms at COL")
    ax.set_title("Noise at ff, 27 C, against the SF's width (model: .noise estimate)", fontsize=10)
    ax.legend(fontsize=7, ncol=2)
    ax.grid(True, which="both", alpha=0.3)
    fig.text(0.01, 0.01, note, fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path, dpi=90)


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--w", default="0.15,0.2,0.3,0.4,0.6,0.8,1.0,1.2,1.6,2.0",
                    help="SF widths, um")
    ap.add_argument("--l", default="0.13", help="SF length, um")
    ap.add_argument("--sel", help="select device W,L in um (default: the cell's)")
    ap.add_argument("--sink", type=int, help="sink fingers of 10 um (default: the cell's)")
    ap.add_argument("--corner", default="ff")
    ap.add_argument("--benches", default="noise")
    ap.add_argument("--out", default="build/sf_width")
    ap.add_argument("-j", type=int, default=4)
    ap.add_argument("--png", help="draw the total and its terms against W")
    args = ap.parse_args()
    widths = [float(x) for x in args.w.split(",")]
    sel = tuple(float(x) for x in args.sel.split(",")) if args.sel else None
    benches = args.benches.split(",")
    out = os.path.abspath(args.out)
    folders = []
    for w in widths:
        folder = os.path.join(out, f"w{w:g}")
        prepare(folder, f"{w:g}", args.l, sel, args.sink)
        folders.append(folder)
    with ThreadPoolExecutor(args.j) as pool:
        got = list(pool.map(lambda f: run_one(f, args.corner, benches), folders))
    rows = []
    for w, folder, fig in zip(widths, folders, got):
        if "noise" in benches and "noise.total_uv" not in fig:
            sys.exit(f"sf_width: no noise figures at W = {w:g} um: see {folder}/sim.log")
        rows.append(dict(fig, w=w))
    keys = sorted({k for r in rows for k in r if k != "w"})
    print(f"SF L = {args.l} um, select {args.sel or 'as the cell'}, sink fingers "
          f"{args.sink or 'as the cell'}, corner {args.corner}")
    print("| W (um) | " + " | ".join(keys) + " |")
    print("|---|" + "---|" * len(keys))
    for r in rows:
        print(f"| {r['w']:g} | " + " | ".join(f"{r.get(k, float('nan')):.4g}" for k in keys) + " |")
    if args.png:
        note = ("generated by tools/sf_width.py: signoff sim signoff/mimcol.toml noise --corner "
                f"{args.corner} on copies with the SF at W/{args.l} um (ota1, sc1 extracted)")
        plot(rows, args.png, note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
