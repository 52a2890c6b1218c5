"""Clock buffer depth of every flip-flop in a gate-level netlist, from the clock port.

A zero-delay run is free of clock races only when every flop sits at the same depth: prints
"gl_clock_depth = N" then, and exits non-zero otherwise.
"""
import re
import sys
from collections import Counter

INST = re.compile(r"\b(sg13g2_\w+)\s+(\S+)\s*\((.*?)\);", re.S)
PIN = re.compile(r"\.(\w+)\(([^()]*)\)")


def main(netlist, port="clk"):
    drv, clocks = {}, []
    for cell, _, pins in INST.findall(open(netlist).read()):
        p = {k: v.strip() for k, v in PIN.findall(pins)}
        if re.match(r"sg13g2_(buf|inv)_", cell):
            drv[p.get("X", p.get("Y"))] = p["A"]
        elif "CLK" in p:
            clocks.append(p["CLK"])
    if not clocks:
        sys.exit(f"clock_depth: no clocked cell in {netlist}")
    depths = Counter()
    for net in clocks:
        d = 0
        while net in drv and d < 100:
            net, d = drv[net], d + 1
        if net != port:
            sys.exit(f"clock_depth: a flop's clock comes from {net}, not the port {port}")
        depths[d] += 1
    if len(depths) != 1:
        sys.exit(f"clock_depth: flops at unequal clock depths {dict(depths)}: zero delay would race")
    print(f"gl_clock_depth = {next(iter(depths))}")


if __name__ == "__main__":
    main(*sys.argv[1:])
