# mimcol design review table

Each finding of the plan's review (DR1-DR9) and of its second review (R2-1, R2-2), the test or run
that answers it in this project, and its result. "Not yet run" says why. A figure names the run
that made it and whether it is schematic (transistors, estimated wire loads) or model.

| finding | test or run | result |
|---|---|---|
| DR1 feedforward sign: y = x2 + (kf/a1) x1 | sc1's Cf is a switched branch on the shared bottom plate dumping into vg2 in P2 (cells/sc1.sp); whole-column runs print the largest \|x1 - VCM\| and \|y - VCM\| while converting (colfs at 0.85 of full scale, both signs: x1_dev_mv, y_dev_mv at the P1D falls; dcms64 prints the same). A planted fault with Cf's top-plate phases swapped was tried: colfs caught it at tt with trapezoidal integration (x1 325 mV, y 877 mV), but with gear, with which colfs gives values at every corner (with trapezoidal integration its loop ran away at ff), ngspice stopped at 'timestep too small' on the patched copy, which is no catch; the circuit fault in the configuration is now `top_plate_phase` (bench int1tr) | colfs (`signoff run` at commit 33d40ce, schematic): largest settled \|x1 - VCM\| 113 / 114 / 127 mV and \|y - VCM\| 136 / 127 / 180 mV at tt / ss / ff against 150 mV: y is missed at ff (signoff/pending: dr1_y_swing); dcms64 keeps x1 within 96 mV at tt. The model's loop against the same equations waits for the model |
| DR2 capture edge and count | decimator bench (benches/dec/tb_decimator.sv): a single 1 on the first decision gives M (64 and 255), a single 1 on the last gives 1, all ones give M(M+1)/2; `done` after exactly M captures; planted fault `dec_old_count` (the accumulator adds the old count) | decimator bench, `signoff run signoff/mimcol.toml` (Icarus): 57 checks, failures = 0, unknown_after_reset = 0; the fault `dec_old_count` makes the bench fail (53 of 57 checks; `benches/dec/run.sh` on a patched copy) and the faults check catches it. VIN at VREFN on transistors (colfs, conversion 3, same run) is 59-63 LSB above the identity's signal term at M = 64, where 0 was asked: the column's input-referred offset (10-36 LSB in every colfs conversion, which DCMS cancels) and the overload at the edge of the range; no row judges it |
| DR3 phase-margin bench breaks the loop at the OTA output port | ota1pm, ota2pm: Tian injections between the OTA's out and the sc cell's vo, 1 Gohm across Ci, P1, P2 and reset held; meas/tian.py tested on synthetic loops of known margin (tests/test_tian.py) | ota1pm (schematic, `signoff run`): worst phase 62.4 / 66.2 / 64.7 deg at tt / ss / ff (P1 the worse), reset 59.0 / 63.0 / 60.5 deg; ota2pm: 68.6 / 69.9 / 66.9 deg, reset 67.6 / 68.9 / 65.8 deg; tests/test_tian.py passes (17 cases, synthetic two-pole loops and the deck's own Tian lines on an ideal loop) |
| DR4 ideal-code identity with 1/a2 | the post of the whole-column benches (meas/dcms.py) judges codes against sum (M+1-n)(uR_n - uS_n)/S, which is the identity's signal term; tested in tests/test_dcms.py; the model's known-answer test waits for the model | tests/test_dcms.py passes (known answers, weights M+1-n, the P1D sampling edge); the model's identity test waits for the model (signoff/pending: model) |
| DR5 PD node holds its charge for 66 ms | pixel cell: reset through sg13_hv_pmos, SF drain on VRST; pixleak bench (PD current unselected and selected at 0.99 and 0.85 V, 66 ms drop) at every corner; col255 injects the full-delay leakage charge | pixel: reset through sg13_hv_pmos 0.15/2 um, SF 1/0.13 um with its drain on VRST; pixleak (`signoff run`): PD-node current besides dark, 66 ms average at 0.99 V, 0.38 fA at tt and 0.24 fA at ss (0.5 fA budget); dark-level drift over 66 ms 6.8 % of the swing at ff/85 C/1.32 V, and 212 % at ff/85 C/1.08 V (row pix_leak_hot_lowv, unmet, in signoff/pending: the reset gate is only 80 mV above VRST there); col255 injects the full-delay leakage charge (0.6 fA x 66 ms, scaled) |
| DR6 mid-rail switches at ss/-20 C/1.08 V | sw bench: NMOS switch and VREFP transmission gate on-resistance against node voltage at ss/-20 C, 30 mismatch samples | sw (`signoff run`, ss/-20 C/1.08 V, 30 samples): VREFP transmission gate 7.35 kohm at mean + 3 sigma (15 kohm asked); NMOS switch 5.01 kohm over 0.05-0.45 V (10 kohm asked, from settling) |
| DR7 overload, recovery, black sun | decimator bench: a signal conversion whose preload is below dr_min gives sat and +full scale; all-ones and all-zeros conversions give sat. The transistor overload bench (column at 0.02 V, then a clean reset conversion) and the model's photocurrent sweep are not built yet (signoff/pending) | decimator bench: black sun gives +32640 (M = 255) and +2080 (M = 64) with sat; all ones and all zeros give sat; dr_min is ignored on a reset conversion. Transistor overload bench not built (signoff/pending: overload) |
| DR8 mode changes across the pipeline | decimator bench: M = 64 then 255, osr_255 toggled at capture 30 of 64 and 100 of 255 (no effect until the next start), D_S > D_R (negative code), preload 32640 with D_S = 0 | decimator bench: all cases pass (failures = 0), the toggles change nothing until the next start, the negative code reads as two's complement |
| DR9 spread measured at M = 255 | the spread bench runs the model, which is not built yet (signoff/pending) | not yet run: no model |
| R2-1 the first integrator's layout is specified work | listed in signoff/pending as a part not built (layout of ota1 and sc1, its configuration of kind analog with DRC, LVS and the extracted ota1pm) | not built yet; listed |
| R2-2 sign of `code` and full scale | rtl/decimator.sv: `code` is 17-bit two's complement, full scale the positive M(M+1)/2; decimator bench cases: a dark D_R - D_S of -10 reads 1FFF6 hex (-10), a black-sun conversion reads +32640 (M = 255) with sat | fixed: the decimator bench's cases pass (failures = 0) |
