# CI times

From one run of `.ci/run` (`bash .ci/run` with an empty HOME, CI=true, no standard input) on a
clean clone of commit 6160cb3 with ../shared beside it, on this 8-core machine, 2026-12-22: 32 min
24 s wall in all, 221 min 18 s of user CPU time (bash `time` around `.ci/run`). It passed:
integ1 SIGNOFF PASS; mimcol SIGNOFF OPEN (58 of 62 specification items, every miss pending; faults
3 of 3 caught); exit 0. No other job shared the machine. A second clean-clone run of commit
e9ed6a5 (the model's table lookups merged into one, documents), the same way: 30 min 39 s wall,
214 min 6 s of user CPU, every figure of spec/values.csv the same as the first run's, exit 0.

| part | time |
|---|---|
| pytest (159 cases) | 8 s |
| layout and `signoff run signoff/integ1.toml` | under 1 min |
| `signoff run signoff/mimcol.toml`: spec | 27.8 min (1667 s) |
| `signoff run signoff/mimcol.toml`: faults (3 patched copies) | 4.3 min (256 s) |

Run time of each bench, summed over its corners and samples (from the run folders' file times;
deck and post script together), 215 minutes in all:

| bench | runs | minutes |
|---|---|---|
| dcms64 | 3 | 32.1 |
| agree (block runs, model, the dcms64 sequence on transistors) | 3 | 31.2 |
| ovl | 3 | 29.4 |
| colfs | 3 | 29.2 |
| cmpofs | 120 | 22.8 |
| col255 | 1 | 22.7 |
| spread (block runs of each sample, model) | 60 | 21.8 |
| int1tr | 4 | 8.5 |
| ota1dc | 66 | 3.5 |
| flow | 1 | 3.3 |
| cmp, pixcol, clk | 10 | 8.0 |
| noise (and the model's noise run at tt) | 3 | 1.4 |
| the rest (ota1pm, ota2pm, sw, ota2dc, pixleak, pixdc, dec) | 50 | 0.4 |

On a two-core machine the benches alone would take about 108 minutes, inside its 120.
