#!/usr/bin/env bash
# The whole-column decks' simulator settings against the same with every tolerance halved (R3-1),
# outside CI: dcms64 at each corner in both, and each run's codes side by side.
# Usage: tools/convergence.sh [OUT]          (default build/convergence; about 20 minutes on 6 cores)
#        tools/convergence.sh --table [OUT]  the table again from the runs already in OUT
set -euo pipefail
cd "$(dirname "$0")/.."
table_only=0
if [ "${1:-}" = "--table" ]; then table_only=1; shift; fi
out=${1:-build/convergence}
if [ "$table_only" = 0 ]; then
rm -rf "$out"
mkdir -p "$out/half"
# a copy of the tree as it stands (tracked and new files), the deck's tolerances halved
git ls-files --cached --others --exclude-standard | tar -cf - -T - | tar -xf - -C "$out/half"
setting='^\.options reltol=1e-3 chgtol=1e-16 abstol=1e-15 method=trap$'
grep -q "$setting" "$out/half/benches/dcms64.sp" || { echo "convergence: dcms64.sp has another setting" >&2; exit 1; }
sed -i "s/$setting/.options reltol=5e-4 chgtol=5e-17 abstol=5e-16 vntol=5e-7 method=trap/" "$out/half/benches/dcms64.sp"
make -s cosim layout
(cd "$out/half" && make -s cosim layout)
signoff sim signoff/mimcol.toml dcms64 --corner tt,ss,ff -j 3 --out "$out/base" > "$out/base.log" 2>&1 &
base=$!
(cd "$out/half" && signoff sim signoff/mimcol.toml dcms64 --corner tt,ss,ff -j 3 --out runs > ../half.log 2>&1) &
half=$!
status=0
wait "$base" || status=$?
wait "$half" || status=$?
[ "$status" = 0 ] || echo "convergence: a run ended with status $status (the table below says which codes are missing)" >&2
fi
python3 - "$out" <<'PY'
import re, sys, pathlib
sys.path.insert(0, "meas")
import dcms
out = pathlib.Path(sys.argv[1])
NAMES = ["d_r", "code1", "code2", "code3"]
def runs(folder):
    found = {}
    for log in sorted(folder.glob("spec/dcms64/*/run.log")):
        deck = (log.parent / "run.sp").read_text(errors="replace")
        vdd = float(re.search(r"(?m)^\.param vdd=(\S+)", deck)[1])
        s = float(re.search(r"(?m)^\.param vrefp=(\S+)", deck)[1]) - float(re.search(r"(?m)^\.param vrefn=(\S+)", deck)[1])
        d_r, signal = dcms.read_codes(log)
        times, cols = dcms.read_wrdata(log.parent / "col.dat", 7)
        ends = dcms.end_states(times, cols[3], cols[4], cols[2], vdd, 0.3)
        fine = dcms.fine_codes((d_r, signal), ends, s)
        found[log.parent.name] = ([d_r, *signal], [fine["fine_d_r"]] + [fine[f"fine{j}"] for j in (1, 2, 3)])
    return found
try:
    base, half = runs(out / "base"), runs(out / "half" / "runs")
except (dcms.MeasureError, OSError, TypeError) as error:
    sys.exit(f"convergence: {error}")
if not base or set(base) != set(half):
    sys.exit(f"convergence: runs missing: base {sorted(base)}, halved {sorted(half)}")
print("| corner | setting | d_r | code1 | code2 | code3 | codes' largest difference | resolved D_R - D_S, largest difference (LSB) |")
print("|---|---|---|---|---|---|---|---|")
worst = 0
for corner in sorted(base):
    (bc, bf), (hc, hf) = base[corner], half[corner]
    diff = max(abs(b - h) for b, h in zip(bc, hc))
    fine = max(abs(b - h) for b, h in zip(bf[1:], hf[1:]))
    worst = max(worst, fine)
    print(f"| {corner} | chosen | " + " | ".join(f"{c} ({f:.2f})" for c, f in zip(bc, bf)) + " | | |")
    print(f"| {corner} | halved | " + " | ".join(f"{c} ({f:.2f})" for c, f in zip(hc, hf)) + f" | {diff} | {fine:.2f} |")
print(f"largest difference of the resolved D_R - D_S: {worst:.2f} LSB")
if worst > 0.5:
    sys.exit("convergence: the resolved codes do not agree within 0.5 LSB")
PY
