mimcol design review table
==========================

One short row per finding: the plan's review (DR1-DR9), its second review (R2-1, R2-2), the review
of the whole column at typical (R3-1 to R3-14), the finds made while closing that review (P-),
those made while building the model, its rows and the decimator's floorplan (M-), and the review
of the column over corners (R4-).
Each row gives the failing case, its severity, the fix or the reason for none, and the test or run
that covers it with its figure. Figures name their run and say whether they come from the
schematic (kit transistors, computed junction areas, estimated wire loads), the extracted layout
(ota1 and sc1, capacitance only) or the model. Unless a row says otherwise, figures are from
`signoff run signoff/mimcol.toml` in the clean-clone CI run (`bash .ci/run`, empty HOME) of commit 9157a4c on 2026-12-22, with ota1 and sc1 extracted
and the other cells schematic; doc/results.md holds that run's whole table.

.. list-table::
   :header-rows: 1
   :widths: 7 28 8 27 30

   * - id
     - failing case
     - severity
     - fix, or why none
     - test or run (figure)
   * - DR1
     - The proportional path had the wrong sign and the loop was unstable: x1 ran to the rails.
     - serious
     - Cf is a switched branch on sc1's shared bottom plate that dumps into ota2's summing node in P2: y = x2 + (kf/a1) x1.
     - colfs at 0.85 of full scale: largest settled abs(x1 - VCM) 122.7 / 119.4 / 117.4 mV and abs(y - VCM) 131.9 / 123.3 / 142.6 mV at tt / ss / ff (150 mV asked); the model's loop waits for the model (issue of the model).
   * - DR2
     - Which clock edge captures which decision was not fixed: the first bit was stale, the last lost.
     - serious
     - DCLK = CLK inverted registers b[n] at the start of P2; RST released inside the first P1; exactly M captures; the accumulator adds the updated count.
     - Decimator bench (Icarus): failures 0, unknown outputs after reset 0; planted fault dec_old_count caught; colfs conversion 3 (VIN at VREFN).
   * - DR3
     - Breaking the loop at the OTA's output moved part of the load to the probe: a true 72 deg read 56 deg.
     - serious
     - Tian's two injections at the OTA output port, 1 Gohm across Ci, P1, P2 and reset held.
     - ota1pm with ota1 and sc1 extracted: 60.7 / 63.4 / 70.2 deg, reset 56.5 / 59.4 / 66.7 deg; ota2pm 68.3 / 69.6 / 66.6 deg; tests/test_tian.py.
   * - DR4
     - The ideal-code identity lacked 1/a2: off by up to 3 LSB.
     - serious
     - D = M(M+1)/2 (u - VREFN)/S - (x1/a1 + x2/(a1 a2))/S.
     - meas/dcms.py judges codes against the identity's signal term (tests/test_dcms.py); the model's identity test to 1e-9 waits for the model.
   * - DR5
     - The photodiode node must hold its charge for 66 ms, and thin-oxide devices leak.
     - serious
     - Reset through sg13_hv_pmos, SF drain on VRST, SF 1.2/0.13 um with select 0.5/0.3 um (R3-4); shortened benches inject the full-delay leakage charge.
     - pixleak: PD-node current at 0.99 V 0.256 / 0.241 fA (tt / ss), 0.446 fA at ff/27 C (0.5 fA asked); 66 ms drift at 85 C 5.97 % (ff), 7.9 % (ff, 1.08 V, vrow 1.35 V), 2.04 % (ss) (10 % asked).
   * - DR6
     - Mid-rail switches are weak at ss/-20 C/1.08 V.
     - serious
     - VCM = 0.3 V, PMOS-input OTAs and comparator, NMOS switches but the VREFP transmission gate.
     - sw, 30 samples at ss/-20 C with sc1 extracted: VREFP gate 13.8 kohm (15 asked), VIN switch 4.99 kohm (10 asked), mean + 3 sigma (7.35 and 5.01 on the schematic).
   * - DR7
     - Overload, recovery and black sun had no bench.
     - serious
     - RST clears a railed integrator; the decimator's sat and dr_min.
     - ovl (new): a reset conversion right after a conversion at 0.02 V, against the same after a clean start: 0 / 0 / 0 LSB at tt / ss / ff (1 asked), x1 railed in the overload; decimator bench for black sun and sat. The model's photocurrent sweep waits for the model.
   * - DR8
     - Mode changes across the 66 ms pipeline mixed ratios.
     - serious
     - osr_255 latched at start; the datasheet says the first frame after power-up or a ratio change is not valid.
     - Decimator bench: ratio 64 then 255, toggles mid-conversion, negative codes, preload 32640 (failures 0).
   * - DR9
     - At M = 64 the spread row measures the quantiser.
     - serious
     - The spread bench runs the model at M = 255 and prints the unquantised gain too.
     - Not run: the spread bench needs the model (signoff/pending: mimcol:spec:gain_spread).
   * - R2-1
     - The first integrator's layout was specified work with no part.
     - serious
     - layout/integ1.py draws ota1 and sc1 (IHP PCells, common-centroid capacitor array with a dummy ring, 31.96 um wide); signoff/integ1.toml of kind analog; mimcol simulates both extracted.
     - signoff run signoff/integ1.toml: SIGNOFF PASS (DRC, LVS, extraction of both cells; ota1pm worst phase 60.7 / 63.4 / 70.2 deg at tt / ss / ff extracted); planted fault ci1_top_plate_on_ts caught by LVS; tests/test_layout.py.
   * - R2-2
     - The sign of code and its full scale were unstated.
     - lesser
     - code is 17-bit two's complement; full scale +M(M+1)/2.
     - Decimator bench cases (dark -10 reads 1FFF6 hex; black sun +32640 with sat).
   * - R3-1
     - The whole-column decks stepped over 1-3 fF logic edges (default chgtol): ss stopped, ff gave 2.17 LSB.
     - serious
     - One setting for dcms64, col255, colfs and ovl: trap, reltol 1e-3, chgtol 1e-16 C, abstol 1e-15 A; failure notes corrected.
     - dcms64 runs at every corner: INL 0.647 / 0.615 / 0.0977 LSB at tt / ss / ff; halved tolerances (make convergence, doc/convergence.md): the resolved D_R - D_S (code plus the loop's end residue, meas/dcms.py --fine) within 0.24 / 0.14 / 0.11 LSB at tt / ss / ff (0.5 asked); the integer codes move by one count where a near-threshold decision flips; the reset level on COL moves 0.28 mV at ff (cancelled in D_R - D_S).
   * - R3-2
     - At ff P1D's edge kicked VCM 1.3 ns before the strobe: 16 % of decisions went against sign(y - VCM).
     - serious
     - The comparator's reference is its own unswitched line (column port vcmc); clk prints the strobe's clearance (cmp_clear_ns).
     - dcms64 and colfs count decisions against sign(y - VCM) beyond 5 mV at the strobe, tt / ss / ff: 0 / 0 / 0 and 0 / 0 / 0 (rows cmp_ref_dcms64, cmp_ref_colfs, 0 asked); dr1_y_swing at ff 142.6 mV (was 180).
   * - R3-3
     - RST_N's high level at vdd left the reset PMOS 80 mV above its source: 212 % drift at ff/85 C/1.08 V.
     - serious
     - RST_N swings to the row driver's supply vrow in every bench.
     - pixleak: 7.9 % at ff/85 C/1.08 V/vrow 1.35 V, 2.04 % at ss/85 C (10 % asked); with the select device 0.4 um wide (M-1), 8.15 % and 2.06 % in the CI run of 6160cb3.
   * - R3-4
     - The SF's gate leaked 1.08 fA at ff/27 C against the 0.5 fA budget.
     - serious
     - SF 1.2/0.13 um, select 0.5/0.3 um: the unselected SF's source no longer sags; row pix_leak_dark_ff.
     - pixleak at ff/27 C: 0.446 fA, and 0.299 fA with the select device 0.4 um wide (M-1, CI run of 6160cb3); SF 1/f through the DCMS transfer 85.7 / 83.0 / 86.2 uV at tt / ss / ff, 27 C (pixdc; 100 uV budget).
   * - R3-5
     - Off pixels as pixel m=599: m on a project subcircuit can be dropped and shares one draw.
     - lesser
     - benches/offpix.inc: the off pixels' SF and select as kit devices with the kit's m=599.
     - tools/offpix_check.sh tt: against 599 generated instances, reset level within 0.016 mV, settling within 0.004 % (doc/crossings.md).
   * - R3-6
     - ota1 missed 40 dB over its window at ff/85 C (39.1 dB) and its margin at ff/-20 C was 60.5 deg, a crossing no row judged.
     - serious
     - ota1 re-biased (bias branch L, tail boost); rows ota1_pm_cold and ota1_gain_window_lowv added.
     - ota1dc window 49.1 / 57.0 / 37.5 dB at tt / ss / ff extracted: ff unmet, pending after six attempts; ota1pm at ff/-20 C 57.4 deg extracted: unmet, pending after three attempts; int1_gain at ff/85 C/1.08 V -0.175 %.
   * - R3-7
     - The first integrator's charge residue was 173-494 uV against 120 uV.
     - serious
     - Slew booster retuned over both passive corners (tail boost 5.6x to 3.5x); layout coupling cut.
     - int1tr extracted: 544.7 / 550.8 / 423.5 uV at tt / ss / ff: still open, pending with its attempts (doc/failures.md).
   * - R3-8
     - Operating points failed at crossings (clk at sf/-20 C, pixcol at ss with bcs): NaN.
     - lesser
     - clk, cmp, cmpofs, sw, ota1pm, ota2pm, int1tr, pixcol and the whole-column decks start from a defined state (.ic with uic, or .nodeset).
     - clk at sf/-20 C gives figures (gap 4.22 ns); pixcol at ss_bcs gives figures (doc/crossings.md). ota2pm (ss) and sw (sc1 extracted) reached their operating points only by the transient fallback: sw now holds P1 on (the plates at VCM; 3.744 / 11.61 kohm at ss without mismatch, as before the change), ota2pm gives the plate CX1 1 Gohm to VCM (pm 68.3 / 69.6 / 66.6 deg at tt / ss / ff); no stepping fails in either (signoff sim, each corner).
   * - R3-9
     - Cells carried their design history (ota1.sp 68 comment lines).
     - lesser
     - Cells keep labels and size reasons; history in doc/failures.md.
     - Read: ota1, ota2, comparator, clkgen, sc2, pixel, colsink rewritten; sc1's header kept (how it works).
   * - R3-10
     - The review table was not where the brief asks.
     - lesser
     - This table, doc/design_review.rst.
     - This file.
   * - R3-11
     - Blocks were measured at another bias than the column runs at (+14 %).
     - serious
     - One IREF fixture, benches/iref.inc (1 uA, 10 Mohm to vdd), in every bench.
     - ota1 current 10.4 / 9.54 / 11.9 uA (tt / ss / ff) at the column's bias (12 asked).
   * - R3-12
     - sink_margin could not fail in weak inversion; the sink's current moved 35 % over the swing.
     - serious
     - Sink L = 2 um; row sink_sat (gds/ID at 0.10 V minus at 0.20 V, at most 0.9 /V, from the plan's 20 mV to spare); PD-to-COL gain printed.
     - pixdc: sink_sat 0.84 / 0.305 /V at tt / ss (0.9 asked); sink current moves 10.6-15.6 % over the swing.
   * - R3-13
     - VIN was sampled at P1D's fall, the charge is fixed at P1's fall.
     - lesser
     - meas/dcms.py samples at P1's fall, as int1tr.py does.
     - tests/test_dcms.py (edge test on P1); every whole-column run.
   * - R3-14
     - PD's currents sat below ngspice's current tolerance; pixcol's PD drifted 2 pA.
     - lesser
     - abstol 1e-15 A in the whole-column decks and pixcol.
     - pixcol: the 2 pA came from its failed operating point, not abstol: with the .ic start PD drifts by the SF's gate current (227 fA at tt), the same at abstol 1e-12, 1e-15 and 1e-16 (233, 227, 227 fA).
   * - P-1
     - Extracted, ota1's margin at ff/-20 C is 57.4 deg.
     - serious
     - Not fixed: a lower mirror ratio trades it for int1_gain at ss.
     - Pending (ota1_pm_cold), three attempts in doc/failures.md.
   * - P-2
     - y still moves after the strobe (ota2 settling into P1): up to 17 mV at ff (y_late_mv of colfs and dcms64, CI run of 432a70b).
     - lesser
     - None needed: decisions against y at the strobe are 0, and a late y acts as comparator noise that the loop shapes.
     - dcms64 and colfs print y_late_mv.
   * - P-3
     - The drawn sc1's coupling moved a1 by 1-3 %.
     - serious
     - Cs1 in the array's corners, ts on M2 under the ring, vg on narrow top-metal bridges away from vo.
     - int1tr extracted: int1_gain -0.129 / -0.00654 / -0.0501 % at tt / ss / ff (0.2 asked).
   * - M-1
     - The noise estimate missed at ff/27 C: 264 uV (250 asked), 229 uV of it PD-node current noise: the SF gate's tunnelling to its floating source and from its drain (1.02 fA of shot noise while the DC currents cancel to 0.006 fA).
     - serious
     - Select device 0.5 to 0.4 um wide (it sets where the unselected SF source floats); three trials in doc/failures.md (SF narrower, select 0.3 um, select 0.3/0.2 um).
     - noise bench in the CI run of 6160cb3: 166.4 / 135.4 / 248.4 uV at tt / ss / ff, 27 C (model; 250 asked), pd_leak 109.8 / 64.8 / 211.3 uV.
   * - M-2
     - The PD current read from the DC operating point understated its shot noise 3-160 times.
     - serious
     - The noise bench takes the larger of the DC current and the .noise current noise at PD, below 1/T_d.
     - tests/test_noise.py (both orders); noise bench at every corner.
   * - M-3
     - The model's first dcms64 codes were 9-14 % above the transistors'.
     - serious
     - Two causes, both mended in the model's inputs, not by a fit: the bench controller holds inj high for 9 clocks of its 10 (the model now applies the bench's charge, and dcms64.sp says so), and PD starts above VRST by the reset switch's edge (block run rst.sp, 10-20 mV) where the SF's slope is lower; PD's capacitance and the pixel's current are tables against PD's level.
     - agree bench in the CI run of 6160cb3: agree_lsb 1 / 0 / 1 at tt / ss / ff (2 asked); D_R within 3 / 1 / 6 counts.
   * - M-4
     - The routed decimator was 220 um square (the power ring), 6.9 column pitches.
     - lesser
     - A 31.68 x 272.16 um strip: the platform's rails and two top-metal straps, no ring, pins on the top and bottom edges.
     - flow bench: 0 routing violations, setup 156.2 ns, hold 0.22 ns, gate-level run 0 failures (doc/decimator.md).
   * - M-5
     - ota1's 1/f through the DCMS transfer is about 51 uV, above the architecture's 30 uV line for ota1.
     - lesser
     - None then: the total was within 250 uV at every corner with it (CI run of 6160cb3, before R4-1); ota1 is drawn, and a wider input pair would move its layout and margins.
     - noise bench, term ota1_uv.
   * - M-6
     - The conversion gain is 8.6 / 7.1 / 9.5 uV/e- at tt / ss / ff (CI run of 6160cb3; PD about 12.1 fF with the SF gate), not the architecture's 11.8.
     - lesser
     - None needed: the noise bench takes the measured capacitance and SF gain at each corner.
     - noise bench (noise_detail.txt: uv_per_e); block run sf.sp (pdc table).
   * - M-7
     - The gain spread is above the architecture's 0.1 % budget line (0.22 % sigma/mean in a first spread run at ss); the block runs' charge-error tables move most over mismatch (e at 0.3 V from -0.8 to 6.2 mV over three ss samples, ota1's offset included), which we take to be the cause; not separated term by term.
     - lesser
     - None needed: within the 0.3 % row.
     - spread bench in the CI run of 6160cb3: 0.227 % (-20 C) and 0.198 % (85 C), 30 samples each (0.3 % asked).

   * - R4-1
     - The noise estimate carried the PD node's tunnelling paths as shot noise, 2q|I|; near zero bias their noise is the Johnson noise of their conductance (86 fA/V unselected at ff, the shot noise of 5.1 fA path by path, against the 0.87 fA counted). With it the ff total is 418 uV (the estimate had 248.4).
     - serious
     - The noise bench counts each gate and junction path on PD as 2qI coth(qV/2kT) (currents and biases from the kit's PSP at the operating point), sweeps PD for its conductance G and holds the charge with PD's relaxation (C/G) and the reset level's kT/C that relaxes away; the model's noise run carries PD as a relaxing node. The pixel was redesigned three times for the row (doc/failures.md, pixel): the row is out of reach at ff with an sg13_lv follower (least total 296 uV at any width, with the 1/f line and the column's level and settling broken; doc/sf-width.md); 1.2/0.13 um kept. Rows conv_gain (8.6 uV/e- at tt) and noise_buf_1f (the 100 uV 1/f line) hold the redesign's limits.
     - `signoff sim signoff/mimcol.toml noise --corner C` (model, ota1 and sc1 extracted): 223.1 / 144.1 / 418.3 uV at tt / ss / ff (250 asked; pending at ff), pd_tunnel 184.5 / 78.3 / 398.1 uV, G 17.5 / 4.2 / 86.5 fA/V, conversion gain 8.64 uV/e- at tt; model 228.4 uV at tt (2.3 %); `tools/sf_width.py` for the width sweep; tests/test_noise.py (both held forms, coth's two limits, a factor of 2, a garbled sweep).
   * - R4-2
     - ota1's margin fell under 60 deg at low supply and cold, extracted (55.7 deg at ff/-20 C/1.08 V, issue 19); unjudged.
     - serious
     - Output branch fed (x1 about VX); row ota1_pm_crossings.
     - ota1pm, CI of bbe7c9d: least 65.0 deg.
   * - R4-4
     - PD relaxes toward VRST through the same conductance, so it integrates a photocurrent over 66 ms to (1 - exp(-x))/x of the ideal, x = G 66 ms / C_PD: 0.80 at ff/27 C at the dark level, 0.59 at ff/85 C, 0.53 at ff/27 C at the bottom of the swing (0.85 V), where the gate-drain overlap conducts 268 fA/V.
     - serious
     - Printed at every corner at 27 and 85 C (stretch row pix_int_gain, with G and 2kTG/q in pix_johnson_dark) and stated in the datasheet beside the conversion gain. A narrower follower raises it (0.97 at 0.15 um) but breaks the 1/f line (R4-1).
     - `signoff sim signoff/mimcol.toml pixleak --corner C --at temp=27,85` (schematic): int_gain_099 0.956 / 0.989 / 0.801 at tt / ss / ff, 27 C; 0.822 / 0.873 / 0.591 at 85 C.
   * - R4-5
     - The gate-level run of the routed decimator had a row on its failures but none on its count of checks, so a run that checked nothing would pass.
     - lesser
     - Row decimator_gl_checks: flow.gl_checks at least 57, the RTL bench's count.
     - flow bench: gl_checks 57.
   * - R4-6
     - The noise figures took IREF as noiseless; no document named the IREF they need.
     - serious
     - Datasheet asks an 8/8 um PMOS mirror; the noise bench feeds colsink from it.
     - noise, CI of bbe7c9d: 229.6 / 153.6 / 422.8 uV (model).
   * - R4-7
     - The drawn integ1 held ota1 and sc1 unwired and unlabelled; no check saw its interconnect.
     - serious
     - Joins and port labels drawn; integ1 judged as a cell.
     - integ1.toml, CI of bbe7c9d: PASS; integ1pm 66.8 / 69.9 / 66.0 deg.
