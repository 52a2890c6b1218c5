#!/usr/bin/env bash
# `make column`: the whole column at tt on transistors, one DCMS row at ratio 255 (bench col255),
# with a line as each conversion ends. One ngspice run of about 25 minutes on one core.
set -euo pipefail
cd "$(dirname "$0")/.."
out=build/column
log=$out/spec/col255/tt/run.log
rm -rf "$out"
echo "column: col255 at tt (ota1 and sc1 extracted, the rest schematic), the reset conversion then the signal conversion, about 25 minutes"
signoff sim signoff/mimcol.toml col255 --corner tt -j 1 --out "$out" > "$out.log" 2>&1 &
sim=$!
while [ ! -f "$log" ] && kill -0 "$sim" 2>/dev/null; do sleep 2; done
if [ -f "$log" ]; then
  tail -n +1 -F --pid="$sim" "$log" 2>/dev/null | while read -r line; do
    case $line in
      "d_r = "*) echo "column: reset conversion done, $line (D_R, to the frame memory)";;
      "code1 = "*) echo "column: signal conversion done, $line (D_R - D_S)";;
    esac
  done
fi
status=0
wait "$sim" || status=$?
cat "$out.log"
exit "$status"
