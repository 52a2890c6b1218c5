#!/usr/bin/env bash
# The decimator through the kit's stock OpenROAD flow, then sign-off timing of the routed result.
# Usage: flow/run.sh [WORKDIR]   (default build/flow). Prints, as "name = number":
#   route_violations  detailed-route DRC violations left in the final layout (from the flow's report)
#   setup_slack_ns    worst setup slack over the slow and fast corners, 5% derate, routed parasitics
#   hold_slack_ns     worst hold slack over the same
#   width_um, height_um, area_um2   the routed die (core_*, cell_area_um2 beside them; flow/area.tcl)
#   gl_failures, gl_unknown_after_reset   benches/dec/tb_decimator.sv on 6_final.v (flow/gl_sim.sh)
# Exits non-zero when the flow, the timing or the gate-level run fails, or a figure can't be read.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
export MIMCOL_ROOT=$root
export TMPDIR=/tmp            # yosys-abc hangs on a long TMPDIR
cores=${FLOW_CORES:-$(nproc)}   # FLOW_CORES limits it on a shared machine
log=$work/flow.log
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
      WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES="$cores" > "$log" 2>&1; then
  tail -n 40 "$log" >&2
  echo "flow: the OpenROAD flow failed; see $log" >&2
  exit 1
fi
results=$work/results/ihp-sg13g2/mimcol_decimator/base
reports=$work/reports/ihp-sg13g2/mimcol_decimator/base
odb=$results/6_final.odb
[ -f "$odb" ] || { echo "flow: no $odb" >&2; exit 1; }
drc=$reports/5_route_drc.rpt
[ -f "$drc" ] || { echo "flow: no detailed-route report $drc" >&2; exit 1; }
# The report lists one "violation type:" line per violation; an empty report means none.
violations=$(grep -c "violation type" "$drc" || true)
echo "route_violations = $violations"
plat=$FLOW_HOME/platforms/ihp-sg13g2
setup=""; hold=""
for corner in slow:sg13g2_stdcell_slow_1p08V_125C fast:sg13g2_stdcell_fast_1p32V_m40C; do
  name=${corner%%:*}
  ROOT=$root LIB=$plat/lib/${corner#*:}.lib ODB=$odb SPEF=$results/6_final.spef \
    openroad -exit -no_init "$root/flow/sta.tcl" > "$work/sta_$name.log" 2>&1 \
    || { tail -n 20 "$work/sta_$name.log" >&2; echo "flow: timing run at $name failed" >&2; exit 1; }
  s=$(sed -n 's/^corner_setup_slack_ns = //p' "$work/sta_$name.log")
  h=$(sed -n 's/^corner_hold_slack_ns = //p' "$work/sta_$name.log")
  [ -n "$s" ] && [ -n "$h" ] || { echo "flow: no slack in $work/sta_$name.log" >&2; exit 1; }
  echo "$name: setup $s ns, hold $h ns"
  setup=$(printf '%s\n' $setup $s | sort -g | head -n 1)
  hold=$(printf '%s\n' $hold $h | sort -g | head -n 1)
done
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
ODB=$odb openroad -exit -no_init "$root/flow/area.tcl" > "$work/area.log" 2>&1 \
  || { tail -n 20 "$work/area.log" >&2; echo "flow: the area run failed" >&2; exit 1; }
for name in width_um height_um area_um2 core_width_um core_height_um cell_area_um2; do
  grep -E "^$name = [0-9.]+$" "$work/area.log" || { echo "flow: no $name in $work/area.log" >&2; exit 1; }
done
"$root/flow/gl_sim.sh" "$results/6_final.v" "$work/gl"
