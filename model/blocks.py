#!/usr/bin/env python3
"""Block runs for the column model: the decks in model/decks into blocks.txt for model/column.sv."""
import argparse
import math
import os
import re
import subprocess
import sys
import time
from decimal import Decimal

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "model", "decks")
ORDER = ("caps", "ota1", "ota2", "sf", "rst", "cmp", "inj")
CELLS = ("pixel", "colsink", "ota1", "sc1", "ota2", "sc2", "comparator", "clkgen")
SCALARS = ("a1", "a2", "kf", "cmp_offset", "cmp_kick", "sink_rout", "pd_cap", "pd_reset")
TABLES = {"ota1": ("x", "a"), "ota2": ("x", "a"), "inj": ("u", "e0", "e1"), "sf": ("pd", "col"),
          "pdc": ("pd", "c", "i")}
# the inj deck's steps: (VIN level, reference bit) of each, in its order
INJ_STEPS = ((0.05, 0), (0.55, 1), (0.3, 0), (0.3, 1), (0.55, 0), (0.05, 1))

LINE = re.compile(r"^([A-Za-z][A-Za-z0-9_]*) = (\S+)$")
EMPTY = re.compile(r"^([A-Za-z][A-Za-z0-9_]*) =\s*$")
FATAL = (re.compile(r"^\s*error", re.I), re.compile(r"failed!"), re.compile(r"transient op", re.I),
         re.compile(r"timestep too small", re.I), re.compile(r"singular matrix", re.I),
         re.compile(r"no such variable"), re.compile(r"simulation interrupted", re.I))


class BlocksError(Exception):
    pass


def number(text, where):
    try:
        v = float(text)
    except ValueError:
        raise BlocksError(f"{where}: not a number: {text!r}")
    if not math.isfinite(v):
        raise BlocksError(f"{where}: not a finite number: {text!r}")
    return v


# ---- reading a deck's log ----

def parse_log(text, path):
    """The "name = number" lines of an ngspice log; any error line, an empty value or a name
    printed twice with two values is an exception naming the file and line."""
    out = {}
    for no, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{no}"
        for pat in FATAL:
            if pat.search(line):
                raise BlocksError(f"{where}: ngspice: {line.strip()[:100]}")
        if EMPTY.match(line):
            raise BlocksError(f"{where}: no value: {line.strip()}")
        m = LINE.match(line)
        if not m:
            continue
        name, value = m.group(1), number(m.group(2), where)
        if name in out and out[name] != value:
            raise BlocksError(f"{where}: {name} printed twice ({out[name]} and {value})")
        out[name] = value
    return out


def need(values, name, path):
    if name not in values:
        raise BlocksError(f"{path}: no {name}")
    return values[name]


def table(values, name, cols, path):
    """Rows NAME_c_I, I < NAME_n, of a deck's log."""
    n = need(values, f"{name}_n", path)
    if n != int(n) or n < 2:
        raise BlocksError(f"{path}: {name}_n = {n}: a table needs two rows or more")
    return [[need(values, f"{name}_{c}_{i}", path) for c in cols] for i in range(int(n))]


def inj_table(values, a1, path):
    """The first integrator's step error per cycle referred to VIN: for each step from the
    reset level, e = (x1 step - a1 (u - VREF)) / a1, u and VREF at sc1's pins when the charge
    is fixed; rows by VIN level, e0 for VREF = VREFN (b = 0), e1 for VREFP (b = 1)."""
    if need(values, "inj_steps", path) != len(INJ_STEPS):
        raise BlocksError(f"{path}: inj_steps = {values['inj_steps']}, {len(INJ_STEPS)} expected")
    high = need(values, "inj_vhigh", path) / 2
    rows = {}
    for k, (level, b) in enumerate(INJ_STEPS, 1):
        get = lambda what: need(values, f"inj_{what}_{k}", path)  # noqa: E731
        pp, pn = get("p2p") > high, get("p2n") > high
        if pp == pn or pp != bool(b):
            raise BlocksError(f"{path}: step {k}: P2P {'pulsed' if pp else 'low'} and P2N "
                              f"{'pulsed' if pn else 'low'}, b = {b} expected")
        if get("rst") > 0.1 * high:
            raise BlocksError(f"{path}: step {k}: RST already rising where x1 is read")
        u = get("vin")
        if abs(u - level) > 1e-3:
            raise BlocksError(f"{path}: step {k}: VIN {u} V, {level} V expected")
        vref = get("vrefp") if b else get("vrefn")
        e = (get("x1") - get("x0") - a1 * (u - vref)) / a1
        rows.setdefault(level, [None, None])[b] = e
    out = []
    for level in sorted(rows):
        e0, e1 = rows[level]
        if e0 is None or e1 is None:
            raise BlocksError(f"{path}: VIN {level} V has no step with b = {0 if e0 is None else 1}")
        out.append([level, e0, e1])
    return out


def collect(logs):
    """blocks.txt's values from the decks' logs: {deck: (values, path)}."""
    caps, cp = logs["caps"]
    a1 = need(caps, "a1", cp)
    flat = {"a1": a1, "a2": need(caps, "a2", cp), "kf": need(caps, "kf", cp)}
    cmp_, mp = logs["cmp"]
    if need(cmp_, "cmp_check", mp) != 1:
        raise BlocksError(f"{mp}: the decisions 10 mV either side of the threshold did not differ")
    flat["cmp_offset"] = need(cmp_, "cmp_offset", mp)
    flat["cmp_kick"] = need(cmp_, "cmp_kick", mp)
    sf, sp = logs["sf"]
    flat["sink_rout"] = need(sf, "sink_rout", sp)
    flat["pd_cap"] = need(sf, "pd_cap", sp)
    flat["pd_reset"] = need(logs["rst"][0], "pd_reset", logs["rst"][1])
    tables = {
        "ota1": table(logs["ota1"][0], "ota1", TABLES["ota1"], logs["ota1"][1]),
        "ota2": table(logs["ota2"][0], "ota2", TABLES["ota2"], logs["ota2"][1]),
        "sf": table(sf, "sf", TABLES["sf"], sp),
        "pdc": table(sf, "pdc", TABLES["pdc"], sp),
        "inj": inj_table(logs["inj"][0], a1, logs["inj"][1]),
    }
    for name, rows in tables.items():
        flat[f"{name}_n"] = len(rows)
        for i, row in enumerate(rows):
            for c, v in zip(TABLES[name], row):
                flat[f"{name}_{c}_{i}"] = v
    return flat


# ---- blocks.txt ----

def plain(v):
    """A plain decimal number, nine significant digits, no exponent."""
    if isinstance(v, int):
        return str(v)
    text = format(Decimal(f"{float(v):.9g}"), "f")
    return text.rstrip("0").rstrip(".") if "." in text else text


def write(path, values):
    with open(path, "w") as f:
        for name, v in values.items():
            f.write(f"{name} {plain(v)}\n")


def read(path):
    """blocks.txt as {name: value}; NAME_n as int. Raises BlocksError naming the file and the
    line or the name: a missing file, a garbled line, a value that is not a finite number, a
    missing name, a table with a gap or with rows not rising."""
    try:
        text = open(path).read()
    except OSError as e:
        raise BlocksError(f"{path}: can't read: {e.strerror}")
    values = {}
    for no, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{path}:{no}"
        if len(words) != 2:
            raise BlocksError(f"{where}: not a 'name value' line: {line.strip()[:60]}")
        name, v = words[0], number(words[1], where)
        if name in values:
            raise BlocksError(f"{where}: {name} given twice")
        values[name] = v
    for name in SCALARS:
        if name not in values:
            raise BlocksError(f"{path}: no {name}")
    for name, cols in TABLES.items():
        key = f"{name}_n"
        if key not in values:
            raise BlocksError(f"{path}: no {key}")
        n = values[key]
        if n != int(n) or n < 2:
            raise BlocksError(f"{path}: {key} = {n}: a table needs two rows or more")
        values[key] = n = int(n)
        for c in cols:
            for i in range(n):
                if f"{name}_{c}_{i}" not in values:
                    raise BlocksError(f"{path}: table {name} has a gap: no {name}_{c}_{i} "
                                      f"({key} = {n})")
            if f"{name}_{c}_{n}" in values:
                raise BlocksError(f"{path}: table {name}: {name}_{c}_{n} beyond {key} = {n}")
        x = [values[f"{name}_{cols[0]}_{i}"] for i in range(n)]
        for i in range(1, n):
            if x[i] <= x[i - 1]:
                raise BlocksError(f"{path}: table {name}: {name}_{cols[0]}_{i} = {x[i]} does "
                                  f"not rise from {x[i - 1]}")
    return values


# ---- running the decks ----

def corner_files(out):
    """Header, cells and the directory of a .spiceinit: signoff's, or our own at tt."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    init = os.environ.get("SPICE_USERINIT_DIR")
    if header:
        if not netlist:
            raise BlocksError("SIGNOFF_HEADER is set but SIGNOFF_NETLIST is not")
        for p in (header, netlist):
            if not os.path.isfile(p):
                raise BlocksError(f"{p}: no such file")
    else:
        print("blocks.py: no SIGNOFF_HEADER: own header at tt, 1.2 V, 27 C, no mismatch, "
              "schematic cells (not signoff's netlist)", file=sys.stderr)
        header, netlist = own_header(out)
        init = None
    if not init:
        init = out
        own_init(out)
    return header, netlist, init


def own_header(out):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BlocksError("no SIGNOFF_HEADER and no PDK_ROOT: no models to run")
    lib = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    header = os.path.join(out, "header.spice")
    with open(header, "w") as f:
        f.write(f"* tt, own header of model/blocks.py\n"
                f".lib {lib}/cornerMOSlv.lib mos_tt\n.lib {lib}/cornerMOShv.lib mos_tt\n"
                f".lib {lib}/cornerRES.lib res_typ\n.lib {lib}/cornerCAP.lib cap_typ\n"
                f".option seed=1 method=gear reltol=1e-4\n.temp 27\n"
                f".param vdd=1.2 vrst=1.0 vrefp=0.55 vrefn=0.05 vrow=1.5\n")
    netlist = os.path.join(out, "cells.spice")
    with open(netlist, "w") as f:
        for cell in CELLS:
            f.write(open(os.path.join(ROOT, "cells", f"{cell}.sp")).read() + "\n")
    return header, netlist


def own_init(out):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BlocksError("no SPICE_USERINIT_DIR and no PDK_ROOT: can't load the kit's OSDI models")
    osdi = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    with open(os.path.join(out, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n")
        for m in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
            f.write(f"osdi {os.path.join(osdi, m)}\n")


def deck_text(name, header, netlist):
    """The deck with its two corner includes pointed at the run's files and every other
    relative path made absolute."""
    src = os.path.join(DECKS, f"{name}.sp")
    lines = []
    for line in open(src).read().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() in (".include", ".inc", ".lib"):
            target = words[1]
            if target == "header.spice":
                target = header
            elif target == "cells.spice":
                target = netlist
            elif not os.path.isabs(target):
                target = os.path.normpath(os.path.join(DECKS, target))
            line = " ".join([words[0], target] + words[2:])
        lines.append(line)
    return "\n".join(lines) + "\n"


def run_deck(name, out, header, netlist, init):
    deck = os.path.join(out, f"{name}.sp")
    log = os.path.join(out, f"{name}.log")
    with open(deck, "w") as f:
        f.write(deck_text(name, header, netlist))
    env = dict(os.environ, SPICE_USERINIT_DIR=init, OMP_NUM_THREADS="1")
    start = time.time()
    with open(log, "w") as f:
        rc = subprocess.run(["ngspice", "-b", deck], cwd=out, env=env, stdout=f,
                            stderr=subprocess.STDOUT).returncode
    took = time.time() - start
    text = open(log, errors="replace").read()
    if rc != 0:
        raise BlocksError(f"{log}: ngspice exited with {rc}")
    return parse_log(text, log), took


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", required=True, help="folder for the decks, logs and blocks.txt")
    args = ap.parse_args(argv)
    out = os.path.abspath(args.out)
    try:
        os.makedirs(out, exist_ok=True)
        header, netlist, init = corner_files(out)
        logs = {}
        for name in ORDER:
            values, took = run_deck(name, out, header, netlist, init)
            logs[name] = (values, os.path.join(out, f"{name}.log"))
            print(f"blocks.py: {name} {took:.1f} s", file=sys.stderr)
        flat = collect(logs)
        path = os.path.join(out, "blocks.txt")
        write(path, flat)
        read(path)
    except BlocksError as e:
        print(f"blocks.py: {e}", file=sys.stderr)
        return 1
    for name, v in flat.items():
        print(f"{name} = {plain(v)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
