# mimcol design review table

Each finding of the plan's review (DR1-DR9) and of its second review (R2-1, R2-2), the test or run
that answers it in this project, and its result. "Not yet run" says why. A figure names the run
that made it and whether it is schematic (transistors, estimated wire loads) or model.

| finding | test or run | result |
|---|---|---|
| DR1 feedforward sign: y = x2 + (kf/a1) x1 | sc1's Cf is a switched branch on the shared bottom plate dumping into vg2 in P2 (cells/sc1.sp); whole-column runs print the largest \|x1 - VCM\| and \|y - VCM\| while converting (dcms64 x1_dev_mv, y_dev_mv); planted fault `cf_phases_swapped` | RESULT_DR1 |
| DR2 capture edge and count | decimator bench (benches/dec/tb_decimator.sv): a single 1 on the first decision gives M (64 and 255), a single 1 on the last gives 1, all ones give M(M+1)/2; `done` after exactly M captures; planted fault `dec_old_count` (the accumulator adds the old count) | RESULT_DR2 |
| DR3 phase-margin bench breaks the loop at the OTA output port | ota1pm, ota2pm: Tian injections between the OTA's out and the sc cell's vo, 1 Gohm across Ci, P1, P2 and reset held; meas/tian.py tested on synthetic loops of known margin (tests/test_tian.py) | RESULT_DR3 |
| DR4 ideal-code identity with 1/a2 | the post of the whole-column benches (meas/dcms.py) judges codes against sum (M+1-n)(uR_n - uS_n)/S, which is the identity's signal term; tested in tests/test_dcms.py; the model's known-answer test waits for the model | RESULT_DR4 |
| DR5 PD node holds its charge for 66 ms | pixel cell: reset through sg13_hv_pmos, SF drain on VRST; pixleak bench (PD current unselected and selected at 0.99 and 0.85 V, 66 ms drop) at every corner; col255 injects the full-delay leakage charge | RESULT_DR5 |
| DR6 mid-rail switches at ss/-20 C/1.08 V | sw bench: NMOS switch and VREFP transmission gate on-resistance against node voltage at ss/-20 C, 30 mismatch samples | RESULT_DR6 |
| DR7 overload, recovery, black sun | decimator bench: a signal conversion whose preload is below dr_min gives sat and +full scale; all-ones and all-zeros conversions give sat. The transistor overload bench (column at 0.02 V, then a clean reset conversion) and the model's photocurrent sweep are not built yet (signoff/pending) | RESULT_DR7 |
| DR8 mode changes across the pipeline | decimator bench: M = 64 then 255, osr_255 toggled at capture 30 of 64 and 100 of 255 (no effect until the next start), D_S > D_R (negative code), preload 32640 with D_S = 0 | RESULT_DR8 |
| DR9 spread measured at M = 255 | the spread bench runs the model, which is not built yet (signoff/pending) | not yet run: no model |
| R2-1 the first integrator's layout is specified work | listed in signoff/pending as a part not built (layout of ota1 and sc1, its configuration of kind analog with DRC, LVS and the extracted ota1pm) | not built yet; listed |
| R2-2 sign of `code` and full scale | rtl/decimator.sv: `code` is 17-bit two's complement, full scale the positive M(M+1)/2; decimator bench cases: a dark D_R - D_S of -10 reads 1FFF6 hex (-10), a black-sun conversion reads +32640 (M = 255) with sat | RESULT_R22 |
