# CI times

From one run of `.ci/run` (`bash .ci/run` with an empty HOME, CI=true, no standard input) on a
clean clone of commit 9157a4c with ../shared beside it, on this 8-core machine, 2026-12-22: 26 min
11 s wall in all, 162 min 22 s of user CPU time (bash `time` around `.ci/run`), which bounds the
sum of every bench's run time. Two single-core convergence runs (tools/convergence.sh) shared the
machine for the first few minutes. The benches run side by side; col255 with ota1 and sc1 extracted
(24 minutes alone on one core, `signoff sim signoff/mimcol.toml col255 --corner tt`) sets the length
of the run.

That run ended SIGNOFF FAIL on the faults check alone: the top_plate_phase patch no longer applied
to cells/sc1.sp. The patch was remade (and now changes the drawing too, so that the extracted sc1
carries the slip); `signoff run signoff/mimcol.toml --only faults` then gave int1_gain errors of
-92 to -94 % on the patched copy. cmp_offset was judged at tt alone in that run; it now runs its 30
samples at tt, ss and ff (about 60 more samples of 8-10 s each, about 9 CPU minutes more). A second clean-clone run of commit 432a70b (same way, 2026-12-22) passed: 26 min 13 s wall, 166 min
28 s of user CPU; integ1 SIGNOFF PASS; mimcol SIGNOFF OPEN (spec 52 of 59, every miss pending;
faults 2 of 2); exit 0.

| part | time |
|---|---|
| pytest (79 cases) | 9 s |
| layout and `signoff run signoff/integ1.toml` | under 1 min |
| `signoff run signoff/mimcol.toml` | about 25 min |
