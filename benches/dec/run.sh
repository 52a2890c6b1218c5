#!/usr/bin/env bash
# The decimator's own bench: compiles rtl/decimator.sv with its self-checking bench in Icarus and
# runs it. Prints "failures = N", "unknown_after_reset = N" and "checks = N" (from the bench).
# Usage: benches/dec/run.sh [WORKDIR]   (default $SIGNOFF_DIR, else build/dec)
# Exits non-zero when it can't compile or run, or the bench printed no verdict.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/dec}}
mkdir -p "$work"
iverilog -g2012 -Wall -o "$work/tb_decimator.vvp" "$root/rtl/decimator.sv" "$root/benches/dec/tb_decimator.sv"
vvp -n "$work/tb_decimator.vvp" > "$work/tb.log"
grep -E "^FAIL" "$work/tb.log" || true
for name in checks failures unknown_after_reset; do
  grep -E "^$name = [0-9]+$" "$work/tb.log" || { echo "dec: the bench printed no '$name' line; see $work/tb.log" >&2; exit 1; }
done
