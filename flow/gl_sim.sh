#!/usr/bin/env bash
# Gate-level run of the routed decimator: the flow's final netlist with the kit's sg13g2_stdcell
# Verilog models in Icarus, under the RTL's own bench benches/dec/tb_decimator.sv (the netlist's top
# is `decimator` with the RTL's ports, so the bench takes it unchanged).
# Usage: flow/gl_sim.sh NETLIST WORKDIR
# Zero delay: without -gspecify Icarus drops the models' specify blocks, whose delays are 0.0 anyway.
# The bench drives and reads on the falling edge; flow/clock_depth.py rules out clock races.
# Exits non-zero when the netlist can't be compiled or the bench prints no verdict.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
netlist=$1
work=$2
mkdir -p "$work"
models=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
[ -f "$netlist" ] || { echo "gl: no netlist $netlist" >&2; exit 1; }
for f in sg13g2_stdcell.v sg13g2_udp.v; do
  [ -f "$models/$f" ] || { echo "gl: no cell model $models/$f" >&2; exit 1; }
done
# The models have no power pins; the flow writes 6_final.v without them (no -include_pwr_gnd).
if grep -Eq '\.(VDD|VSS|VPWR|VGND)\s*\(' "$netlist"; then
  echo "gl: $netlist connects power pins, which the cell models lack" >&2
  exit 1
fi
python3 "$root/flow/clock_depth.py" "$netlist" clk
# Icarus says "sorry" for the models' ifnone edge paths inside specify blocks, which it drops.
if ! iverilog -g2012 -o "$work/gl.vvp" "$models/sg13g2_stdcell.v" "$models/sg13g2_udp.v" \
      "$netlist" "$root/benches/dec/tb_decimator.sv" > "$work/compile.log" 2>&1; then
  grep -v "sorry: ifnone" "$work/compile.log" | tail -n 20 >&2
  echo "gl: the netlist did not compile; see $work/compile.log" >&2
  exit 1
fi
vvp -n "$work/gl.vvp" > "$work/tb.log" 2>&1 || { echo "gl: vvp failed; see $work/tb.log" >&2; exit 1; }
grep -E "^FAIL" "$work/tb.log" | head -n 20 >&2 || true
for name in checks failures unknown_after_reset; do
  line=$(grep -E "^$name = [0-9]+$" "$work/tb.log") \
    || { echo "gl: the bench printed no '$name' line; see $work/tb.log" >&2; exit 1; }
  echo "gl_$line"
done
