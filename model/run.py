#!/usr/bin/env python3
"""The column model's benches: model/run.py agree | spread | noise NOISE_TXT BLOCKS_TXT."""
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "meas"))
sys.path.insert(0, os.path.join(ROOT, "model"))

SOURCES = ["rtl/decimator.sv", "model/column.sv", "model/bench.sv"]


class ModelError(Exception):
    pass


def folder():
    path = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "model")
    os.makedirs(path, exist_ok=True)
    return path


def corner():
    """References and supply of the corner (the typical corner's when run by hand)."""
    env = os.environ
    return {"vrefp": float(env.get("SIGNOFF_VREFP", 0.55)), "vrefn": float(env.get("SIGNOFF_VREFN", 0.05)),
            "vrst": float(env.get("SIGNOFF_VRST", 1.0)), "vdd": float(env.get("SIGNOFF_VDD", 1.2))}


def compile_model(where):
    image = os.path.join(where, "model.vvp")
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", image, *(os.path.join(ROOT, s) for s in SOURCES)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"iverilog failed:\n{done.stderr.strip()}")
    return image


def parse(text, where):
    """'name = number' lines of a run, as {name: float}."""
    values = {}
    for name, word in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", text):
        try:
            values[name] = float(word)
        except ValueError:
            raise ModelError(f"{where}: {name} = {word} is not a number")
    return values


def run_model(image, seq, needs, **plus):
    """One run of the model's bench; the values that it prints, which must hold every name in needs."""
    args = ["vvp", "-n", image, f"+seq={seq}", *(f"+{k}={v}" for k, v in plus.items())]
    done = subprocess.run(args, capture_output=True, text=True)
    log = os.path.join(os.path.dirname(image), f"model_{seq}.log")
    with open(log, "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise ModelError(f"the model's {seq} run failed (see {log}): {(done.stdout + done.stderr).strip()[-400:]}")
    values = parse(done.stdout, log)
    missing = [name for name in needs if name not in values]
    if missing:
        raise ModelError(f"the model's {seq} run printed no {', '.join(missing)} (see {log})")
    return values


def block_runs(where):
    """The block runs at this corner and seed (model/blocks.py): the path of blocks.txt."""
    done = subprocess.run([sys.executable, os.path.join(ROOT, "model", "blocks.py"), "--out", where],
                          capture_output=True, text=True, cwd=ROOT)
    with open(os.path.join(where, "blocks.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ModelError(f"block runs failed: {(done.stdout + done.stderr).strip()[-600:]}")
    path = os.path.join(where, "blocks.txt")
    import blocks
    blocks.read(path)          # fails with its own message on a missing or garbled file
    return path


KIT = re.compile(r"(?i)^\s*\.lib\b")


def flatten(path, out, cells_dir):
    """The deck's lines with its project includes read in; the kit's .lib lines and the leaf
    cells (which the sign-off netlist supplies) left out."""
    base = os.path.dirname(os.path.abspath(path))
    with open(path) as handle:
        for line in handle:
            if KIT.match(line):
                continue
            match = re.match(r"(?i)^\s*\.inc\w*\s+['\"]?([^'\"\s]+)", line)
            if match:
                target = os.path.normpath(os.path.join(base, match[1]))
                if os.path.dirname(target) == cells_dir:
                    continue
                flatten(target, out, cells_dir)
                continue
            out.append(line.rstrip("\n").replace("$ROOT", ROOT))


def transistor_dcms64(where):
    """The dcms64 deck on transistors with this corner's header and netlist: (d_r, [codes])."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ModelError("the transistor run needs $SIGNOFF_HEADER and $SIGNOFF_NETLIST (run it under signoff)")
    source = os.path.join(ROOT, "benches", "dcms64.sp")
    if not os.path.exists(os.path.join(ROOT, "build", "cosim", "col64.vvp")):
        raise ModelError("build/cosim/col64.vvp is missing: run `make cosim`")
    with open(source) as handle:
        title = handle.readline().rstrip("\n")
    lines = []
    flatten(source, lines, os.path.join(ROOT, "cells"))
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    # the deck's own .param defaults come before the corner's, which win as they do under signoff
    with open(header) as handle:
        corner_params = [line.rstrip("\n") for line in handle if re.match(r"(?i)^\s*\.(param|temp)\b", line)]
    deck = [title + " (the agree bench's copy)", f".include {header}", f".include {netlist}", *body,
            *corner_params, ".end"]
    path = os.path.join(where, "dcms64.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(deck) + "\n")
    log = os.path.join(where, "dcms64.log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path], stdout=handle, stderr=subprocess.STDOUT, cwd=where)
    text = open(log, errors="replace").read()
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", text):
        raise ModelError(f"the transistor dcms64 run failed (see {log})")
    import dcms
    try:
        return dcms.read_codes(log)
    except dcms.MeasureError as error:
        raise ModelError(str(error))


def agree():
    where = folder()
    image = compile_model(where)
    blocks_txt = block_runs(where)
    c = corner()
    model = run_model(image, "dcms64", ["d_r", "code1", "code2", "code3"], blocks=blocks_txt, **c)
    d_r, codes = transistor_dcms64(where)
    out = {"model_d_r": model["d_r"], "tr_d_r": d_r}
    worst = 0.0
    for j, code in enumerate(codes, 1):
        out[f"model_code{j}"] = model[f"code{j}"]
        out[f"tr_code{j}"] = code
        worst = max(worst, abs(model[f"code{j}"] - code))
    if len(codes) != 3:
        raise ModelError(f"the transistor run gave {len(codes)} signal codes, not 3")
    out["agree_lsb"] = worst
    return out


def spread():
    where = folder()
    image = compile_model(where)
    blocks_txt = block_runs(where)
    seed = os.environ.get("SIGNOFF_SEED") or "1"
    model = run_model(image, "spread", ["gain", "code", "d_r"], blocks=blocks_txt, seed=seed, **corner())
    return {"gain": model["gain"], "code": model["code"], "d_r": model["d_r"]}


def model_noise(noise_txt, blocks_txt, rows=400):
    """The model's time-domain noise run: white terms, the held PD charge and the buffer's 1/f from
    the noise bench, through the loop and the decimator RTL, many rows of D_R - D_S at M = 255."""
    where = folder()
    image = compile_model(where)
    model = run_model(image, "noise", ["model_total_uv"], blocks=blocks_txt, noise=noise_txt, rows=rows,
                      seed=os.environ.get("SIGNOFF_SEED") or "1", **corner())
    return {"model_total_uv": model["model_total_uv"], "model_rows": model["model_rows"]}


def main(argv):
    if not argv or argv[0] not in ("agree", "spread", "noise"):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        if argv[0] == "agree":
            out = agree()
        elif argv[0] == "spread":
            out = spread()
        else:
            if len(argv) < 3:
                raise ModelError("noise needs NOISE_TXT BLOCKS_TXT")
            out = model_noise(argv[1], argv[2])
    except (ModelError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    for name, value in out.items():
        if not math.isfinite(value):
            print(f"model: error: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
