#!/bin/bash
# The off pixels of benches/offpix.inc against 599 instances of the pixel on COL (R3-5): pixcol
# at one corner (default tt; more arguments go to signoff sim) as signoff runs it, then the same deck with the 599 instances of
# tools/offpix599.py; meas/pixcol.py on both. Fails unless the reset level agrees within 1 mV
# and each settling time within 2 %.
set -euo pipefail
corner=${1:-tt}
out=build/offpix_check/$corner
mkdir -p build/offpix_check
signoff sim signoff/mimcol.toml pixcol --corner "$corner" -j 1 --out "$out/signoff" "${@:2}" > "$out.sim.log" 2>&1 \
  || { cat "$out.sim.log"; exit 1; }
run=$(dirname "$(ls "$out"/signoff/spec/pixcol/*/run.sp | head -1)")
# Both forms run outside signoff from the same deck, at ngspice's default abstol: the 599
# floating source nodes of the long form stall its time step at the deck's 1e-15 A.
short="$out/short"
long="$out/long"
rm -rf "$short" "$long"; cp -r "$run" "$short"; cp -r "$run" "$long"
sed -i 's/^\.option abstol=1e-15$/* abstol: default here/' "$short/run.sp" "$long/run.sp"
python3 tools/offpix599.py "$long/offpix599.inc"
grep -q '^xoff pdoff vrst selo c2 vss offpix$' "$long/run.sp" || { echo "offpix_check: xoff line not found"; exit 1; }
sed -i 's/^xoff pdoff vrst selo c2 vss offpix$/xoff pdoff vrst rstno selo c2 vdd vss offpix599\nvrsto rstnd0 0 {vrow}\nrrsto rstnd0 rstno 200\n.include offpix599.inc/' "$long/run.sp"
for d in "$short" "$long"; do
  rm -f "$d/pixcol.dat"
  { cat "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit"; echo "set num_threads=1"; } > "$d/.spiceinit"
  (cd "$d" && PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1) || { tail -20 "$d/run.log"; exit 1; }
  python3 meas/pixcol.py "$d" > "$d/post.log"
done
python3 - "$short/post.log" "$long/post.log" <<'P'
import re, sys
def read(p):
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", open(p).read(), re.M)}
a, b = read(sys.argv[1]), read(sys.argv[2])
ok = True
for name in ("col_reset_v", "settle_sel_ns", "settle_pd_ns", "sf_gain"):
    if name not in a or name not in b:
        sys.exit(f"offpix_check: {name} missing")
    print(f"{name}: offpix.inc {a[name]:.6g}, 599 instances {b[name]:.6g}")
d = 1e3 * abs(a["col_reset_v"] - b["col_reset_v"])
print(f"reset level difference = {d:.4g} mV (at most 1)")
ok &= d <= 1.0
for name in ("settle_sel_ns", "settle_pd_ns"):
    r = 100 * abs(a[name] - b[name]) / b[name]
    print(f"{name} difference = {r:.3g} % (at most 2)")
    ok &= r <= 2.0
print("offpix_check:", "EQUAL" if ok else "DIFFERENT")
sys.exit(0 if ok else 1)
P
