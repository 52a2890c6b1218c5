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
out = pathlib.Path(sys.argv[1])
def codes(folder):
    found = {}
    for log in sorted(folder.glob("spec/dcms64/*/run.log")):
        text = log.read_text(errors="replace")
        found[log.parent.name] = {k: int(v) for k, v in re.findall(r"(?m)^\s*(d_r|code\d)\s*=\s*(-?\d+)\s*$", text)}
    return found
base, half = codes(out / "base"), codes(out / "half" / "runs")
if not base or set(base) != set(half):
    sys.exit(f"convergence: runs missing: base {sorted(base)}, halved {sorted(half)}")
print("| corner | setting | d_r | code1 | code2 | code3 | largest difference (LSB) |")
print("|---|---|---|---|---|---|---|")
worst = 0
for corner in sorted(base):
    b, h = base[corner], half[corner]
    names = ["d_r", "code1", "code2", "code3"]
    if any(n not in b or n not in h for n in names):
        sys.exit(f"convergence: {corner}: codes missing ({sorted(b)} / {sorted(h)})")
    diff = max(abs(b[n] - h[n]) for n in names)
    worst = max(worst, diff)
    print(f"| {corner} | chosen | " + " | ".join(str(b[n]) for n in names) + " | |")
    print(f"| {corner} | halved | " + " | ".join(str(h[n]) for n in names) + f" | {diff} |")
print(f"largest difference: {worst} LSB")
if worst > 0.5:
    sys.exit("convergence: the codes do not agree within 0.5 LSB")
PY
