# CI times

From one run of `.ci/run` (`bash .ci/run` with an empty HOME, CI=true) on a clean clone of commit
caea68d, on this 8-core machine, 2026-12-22: 23 min 27 s in all (`signoff run
signoff/mimcol.toml`: spec 1288 s, faults 108 s; pytest 7 s). Each bench's time at tt, from its run
folder's first and last files (bench start to last write), in seconds. The benches run side by side,
so the whole-column col255 (one row at ratio 255, 800 clock cycles on transistors) sets the length
of the run.

| bench at tt | s |
|---|---|
| col255 | 1260 |
| colfs | 522 |
| dcms64 | 292 (ff: 345; ss: 54, where ngspice stops at 10.4 us) |
| flow (OpenROAD, decimator) | 151 |
| int1tr | 100 |
| cmp (nominal; its 30 mismatch samples run beside it) | 66 |
| pixcol | 45 |
| clk | 30 |
| ota1pm, ota2pm, ota1dc, sw, pixleak, dec | 3 or less each |
