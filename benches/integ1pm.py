#!/usr/bin/env python3
"""integ1pm: ota1's phase margin in the drawn integ1, on its extracted netlist (Tian, DR3)."""
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)
from meas import tian  # noqa: E402

DECK = os.path.join(ROOT, "benches", "integ1pm.sp")
TOP = "integ1"
NET = "x1"                       # split at ota1's output
NEW = "xo"                       # the cascodes' side
OTA = "xota"                     # ota1's instance in netlist/integ1.sp
INNER = ("s5", "s8")             # M5C's and M8C's sources (cells/ota1.sp)
PROBES = ("vg", "xsc_cx")        # inner nets the deck reaches: Rdc, Rcx2
MOS = re.compile(r"sg13_(lv|hv)_[np]mos$", re.I)
NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "m": 4, "e": 4, "g": 4}


class BenchError(Exception):
    pass


# ---- netlists ----

def cards(text):
    """Lines with continuations joined, comments and blank lines dropped."""
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        s = re.sub(r"\s+(\$|;).*$", "", s)
        if s.startswith("+"):
            if not out:
                raise BenchError(f"continuation with nothing before it: {raw!r}")
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def subckts(text):
    """{name: (ports, element lines)}, names in lower case."""
    found, cur = {}, None
    for line in cards(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if cur is not None:
                raise BenchError(f".subckt {words[1]} inside .subckt {cur}")
            cur = words[1].lower()
            found[cur] = ([w for w in words[2:] if "=" not in w], [])
        elif key == ".ends":
            cur = None
        elif cur is not None:
            if key.startswith("."):
                raise BenchError(f"{key} inside .subckt {cur}: not flattened by this script")
            found[cur][1].append(line)
    return found


def split_element(line):
    """(name, nodes, rest) of an element line; an X line's model is the first word of rest."""
    words = line.split()
    name, kind = words[0], words[0][0].lower()
    if kind == "x":
        plain = [k for k, w in enumerate(words) if "=" not in w]
        last = plain[-1]
        return name, words[1:last], words[last:]
    if kind not in NODES:
        raise BenchError(f"element {name}: kind {kind!r} not known to this script")
    n = NODES[kind]
    return name, words[1:1 + n], words[1 + n:]


def flatten(cells, top):
    """Ports and flat element lines of top; instances of cells in the files are expanded, nets
    inside an instance named instance_net (x1/n as x1_n)."""
    if top not in cells:
        raise BenchError(f"no .subckt {top} in the netlist")

    def expand(name, nets, prefix, depth):
        if depth > 20:
            raise BenchError(f"{name}: too deep")
        ports, body = cells[name]
        if len(nets) != len(ports):
            raise BenchError(f"{name}: {len(nets)} nodes for {len(ports)} ports")
        where = dict(zip(ports, nets))

        def net(n):
            if n in where:
                return where[n]
            if n in ("0", "gnd"):
                return n
            return prefix + n
        out = []
        for line in body:
            ename, nodes, rest = split_element(line)
            model = rest[0].lower() if ename[0] in "xX" else ""
            if model in cells:
                inst = (prefix + ename).lower()
                out += expand(model, [net(n) for n in nodes], inst + "_", depth + 1)
            else:
                new = ename if not prefix else ename[0] + prefix + ename[1:]
                out.append(" ".join([new, *map(net, nodes), *rest]))
        return out
    ports = cells[top][0]
    return ports, expand(top, ports, "", 0)


def split(lines, net=NET, new=NEW, ota=OTA, inner=INNER):
    """Move the output cascodes' drains from net to new. Returns (lines, names of the two)."""
    sides = {f"{ota}_{s}": s for s in inner}
    out, moved = [], {}
    for line in lines:
        name, nodes, rest = split_element(line)
        if name[0] in "xX" and MOS.match(rest[0]) and len(nodes) == 4:
            d, g, s, b = nodes
            pair = {d, s}
            if net in pair and len(pair & set(sides)) == 1:
                if g == net or b == net:
                    raise BenchError(f"{name}: gate or bulk on {net}")
                inner_net = (pair & set(sides)).pop()
                if sides[inner_net] in moved:
                    raise BenchError(f"two devices between {net} and {inner_net}: "
                                     f"{moved[sides[inner_net]]} and {name}")
                moved[sides[inner_net]] = name
                nodes = [new if k in (0, 2) and n == net else n for k, n in enumerate(nodes)]
                line = " ".join([name, *nodes, *rest])
        out.append(line)
    if sorted(moved) != sorted(inner):
        raise BenchError(f"found {len(moved)} output cascode(s) between {net} and "
                         f"{', '.join(sides)} ({', '.join(f'{k}: {v}' for k, v in moved.items()) or 'none'}); "
                         f"expected exactly one on each")
    return out, [moved[s] for s in inner]


def nets_of(lines):
    found = set()
    for line in lines:
        found.update(split_element(line)[1])
    return found


def wire_ff(lines, net):
    """Sum of the ideal capacitors (wiring) on net, fF."""
    total = 0.0
    for line in lines:
        name, nodes, rest = split_element(line)
        if name[0] in "cC" and net in nodes and nodes[0] != nodes[1]:
            total += number(rest[0]) * 1e15
    return total


def number(word):
    m = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?\w*", word.lower())
    if not m:
        raise BenchError(f"not a value: {word!r}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15, "a": 1e-18, None: 1}
    return float(m.group(1)) * scale[m.group(2)]


def integ1_xo(texts, top=TOP):
    """The split subcircuit's text, the two devices moved, and the wiring on vg and x1 (fF)."""
    cells = {}
    for text in texts:
        for name, cell in subckts(text).items():
            if name in cells:
                raise BenchError(f".subckt {name} defined twice")
            cells[name] = cell
    ports, lines = flatten(cells, top.lower())
    if NET not in ports or NEW in ports:
        raise BenchError(f"{top}'s ports must hold {NET} and not {NEW}")
    wiring = {n: wire_ff(lines, n) for n in ("vg", NET)}
    lines, moved = split(lines)
    there = nets_of(lines)
    if lost := [p for p in PROBES if p not in there]:
        raise BenchError(f"no net {', '.join(lost)} in {top}: the deck's probes can't reach it")
    text = "\n".join([f"* {top} with {NET} split at ota1's output: {', '.join(moved)} on {NEW}",
                      f".subckt {top}_xo {' '.join(ports)} {NEW} {' '.join(PROBES)}", *lines,
                      f".ends {top}_xo", ""])
    return text, moved, wiring


# ---- the run ----

def deck(header, sub, path=DECK):
    """The bench deck under the header, with the split integ1, its includes made absolute."""
    with open(path) as fh:
        text = fh.read().splitlines()
    here = os.path.dirname(os.path.abspath(path))
    body = []
    for line in text[1:]:
        m = re.match(r"(?i)\.include\s+['\"]?([^'\"\s]+)", line)
        if m and not os.path.isabs(m.group(1)):
            line = f".include {os.path.normpath(os.path.join(here, m.group(1)))}"
        body.append(line)
    return "\n".join([text[0], f".include {header}", f".include {sub}", *body, ""])


def run_ngspice(path, folder):
    log = os.path.splitext(path)[0] + ".log"
    with open(log, "w") as fh:
        rc = subprocess.call(["ngspice", "-b", path], cwd=folder, stdout=fh, stderr=subprocess.STDOUT)
    with open(log) as fh:
        text = fh.read()
    bad = [ln for ln in text.splitlines()
           if re.search(r"\berror\b|simulation interrupted|singular matrix|no convergence|"
                        r"timestep too small|Transient op", ln, re.I)]
    if rc != 0 or bad:
        raise BenchError(f"{log}: ngspice rc {rc}; " + "; ".join(bad[:3]))
    return text


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--netlist", action="append", help="netlist file(s) holding integ1 "
                    "(default $SIGNOFF_NETLIST)")
    ap.add_argument("--header", help="models, corner and params (default $SIGNOFF_HEADER)")
    ap.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    args = ap.parse_args(argv)
    netlists = args.netlist or [os.environ.get("SIGNOFF_NETLIST", "")]
    header = args.header or os.environ.get("SIGNOFF_HEADER", "")
    folder = args.dir or os.environ.get("SIGNOFF_DIR", "")
    if not all(netlists) or not header or not folder:
        print("integ1pm: give --netlist, --header and --dir, or run under signoff "
              "(SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        texts = []
        for path in netlists:
            with open(path) as fh:
                texts.append(fh.read())
        sub, moved, wiring = integ1_xo(texts)
        os.makedirs(folder, exist_ok=True)
        sub_path = os.path.join(folder, "integ1_xo.spice")
        with open(sub_path, "w") as fh:
            fh.write(sub)
        run = os.path.join(folder, "run.sp")
        with open(run, "w") as fh:
            fh.write(deck(os.path.abspath(header), sub_path))
        run_ngspice(run, folder)
    except (BenchError, OSError) as err:
        print(f"integ1pm: {err}", file=sys.stderr)
        return 1
    rc = tian.main(["tian.py", "--reset-peak", folder])
    if rc:
        return rc
    print(f"vg_wire_ff = {wiring['vg']:.3f}")
    print(f"x1_wire_ff = {wiring[NET]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
