# CI times

From one run of `.ci/run` (`bash .ci/run` under `env -i` with an empty HOME, no standard input)
on a clean clone of commit bbe7c9d in /tmp, on this 8-core machine, 2026-12-23: 34 min 50 s wall
in all (2090 s, from the run's start and end times); user CPU time was not measured in this run.
The clone had no ../shared beside it, so both configurations' lock checks read N/A there;
`signoff lock` in the working tree passed (the limits file equal to the locked one). It passed:
integ1 SIGNOFF PASS; mimcol SIGNOFF OPEN (65 of 66 specification items, the miss pending; faults
3 of 3 caught); exit 0. The helper's and the crossings' runs had ended before it began.

| part | time |
|---|---|
| pytest (185 cases) | 11 s |
| layout and `signoff run signoff/integ1.toml` | under 1 min |
| `signoff run signoff/mimcol.toml`: spec | 30.5 min (1832 s) |
| `signoff run signoff/mimcol.toml`: faults (3 patched copies) | 3.8 min (230 s) |

Run time of each bench, summed over its corners and samples (from the run folders' file times,
first to last file of each folder; deck and post script together), 238 minutes in all:

| bench | runs | minutes |
|---|---|---|
| agree (block runs, model, the dcms64 sequence on transistors) | 3 | 39.2 |
| dcms64 | 3 | 36.6 |
| ovl | 3 | 34.6 |
| colfs | 3 | 30.5 |
| spread (block runs of each sample, model) | 60 | 25.1 |
| col255 | 1 | 24.2 |
| cmpofs | 120 | 22.3 |
| int1tr | 4 | 7.9 |
| flow | 1 | 3.8 |
| cmp, ota1dc, pixcol, clk | 76 | 10.3 |
| noise (and the model's noise run at tt) | 3 | 1.8 |
| the rest (ota1pm with its 27 supply and temperature combinations a corner, sw, ota2pm, ota2dc, pixleak, pixdc, dec) | 81 | 1.5 |

On a two-core machine the benches alone would take about 119 minutes, at the edge of its 120:
the four whole-column decks and agree (the dcms64 sequence again) are 175 of the 238.
