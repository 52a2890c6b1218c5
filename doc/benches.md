# Benches

Every bench of `signoff/mimcol.toml`, as `signoff sim signoff/mimcol.toml BENCH --corner C` runs
it: signoff supplies the corner's header and the cells' netlist (in the sign-off run ota1 and sc1
extracted, the other cells schematic); a deck's own `.param` lines are defaults for a run by hand. Decks print figures
as `name = number`; a post script in `meas/` adds its own. Every deck biases colsink from
`benches/iref.inc`: 1 uA from a PMOS mirror with 10 Mohm output resistance to vdd, so each block
sees the column's own bias (R3-11). "Through 1 kohm" is a bench source behind 1 kohm; a "CMOS
driver" is a 0-to-vdd source with 1 ns edges behind 200 ohm.

| bench | what it simulates | the figures it prints |
|---|---|---|
| `dcms64` | The whole column on transistors at M = 64: the pixel, the 599 off pixels (`offpix.inc`, PD at 0.99 V), the column wire, colsink, both integrators, the comparator and clkgen; the decimator RTL, the row's timing controller and a one-word frame memory (`benches/colctl.sv`) in Icarus through d_cosim (`build/cosim/col64.vvp`, `make cosim`). The fixture `column_bench.inc`: VRST, VREFP, VREFN and VCM through 1 kohm each (no column-local decoupling), VCM twice (the switched line vcm, the comparator's own vcmc); CLK 5 MHz from a CMOS driver; the wire as 4 x (500 ohm, 0.5 pF) from the pixel's end to the column's input; bridges from DCLK and q, and to SEL, RST_N (to vrow) and RST with 1 ns edges and 200 ohm; 10 fF on q for the decimator's pin. Sequence: pixel reset; the reset conversion (preload 0, add) gives D_R; then three times a charge step on PD (photocurrent off) and a signal conversion preloaded with D_R, subtracting: code = D_R - D_S. The steps take the column line about 10, 75 and 140 mV below its reset level. Trapezoidal, reltol 1e-3, chgtol 1e-16 C, abstol 1e-15 A (doc/convergence.md). | `meas/dcms.py`, from the column-line samples at each P1 fall weighted by M+1-n: per level `dcolJ_mv`, `expJ` (expected code), `errJ_pct`; `inl_lsb` (two-point fit through the outer levels, the middle level's distance); `err_pct` (the 75 mV level); `x1_dev_mv`, `y_dev_mv` (largest settled abs(x1 - VX), abs(y - VCM) at the P1 falls); `dec_wrong`, `dec_judged`, `y_late_mv` (decisions against sign(y - VCM) beyond 5 mV). Deck: `x1_peak_mv`, `y_peak_mv` (every instant from the first conversion on, P2's transients included). Log, from the decimator: `d_r`, `codeJ`, `d_sJ`, `satJ`. |
| `col255` | The whole column as in dcms64 at M = 255 (`build/cosim/col255.vvp`), one row with the photocurrent on. Pixel reset; the reset conversion (preload 0, add) gives D_R, kept in the memory; 258 cycles (51.6 us, at least one conversion) stand for the product's 66 ms; the signal conversion (preload D_R, subtract) gives D_R - D_S. The photocurrent (8 pA, about 80 mV on PD between the conversions) integrates throughout, scaled by the shortened delay (tscale = 66 ms over 102.6 us, the planned spacing of the conversions' starts; at tt they start 102.8 us apart), and so do the PD-node currents of the full 66 ms: dark 0.1 fA and 0.5 fA besides (the budget's), both times tscale. | Log: `d_r`, `code1` = D_R - D_S, `d_s1`, `sat1`. `meas/dcms.py --m 255`: `dcol1_mv` (decimator-weighted column-line difference), `exp1` (its code), `err_pct` (the code against it). Deck: `power_uw`, every bench supply (VDD, VRST, the references, VCM, the clock driver) as the time average of v*i from 107.2 to 158.6 us (at tt 50 us of the signal conversion, 106.2-157.2 us, and 1.4 us of the reset after it). |
| `colfs` | colsink, both integrators, the comparator and clkgen on transistors, the wire and the fixture of dcms64, the decimator and controller through d_cosim (col64.vvp). No pixel: a bench source drives the column line through 200 ohm to the ends of the input range, which a pixel never reaches, 2 mV above the levels for the sink's 10 uA. Four conversions, each preloaded as the controller does (the first adds from 0, the others subtract from its code): 0, VIN at VCM (0.3 V); 1, 0.85 of full scale below VCM (0.0875 V); 2, 0.85 of full scale above (0.5125 V, DR1); 3, VIN at VREFN (DR2: code 0 but for the column's offset and the first decision, taken on the reset level). | `meas/dcms.py --absolute 0,1,2,3 --vcm 0.3 --swing 1,2`, on the column line itself: `x1_dev_mv`, `y_dev_mv` (largest settled abs(x1 - VX), abs(y - VCM) in conversions 1 and 2 at the P1 falls; DR1 bounds them at 150 mV at 0.85 of full scale); `absJ_err_lsb`, `abs_err_lsb` (each code against the identity's signal term sum (M+1-n)(u_n - VREFN)/S; the column's offset is in each); `dec_wrong`, `dec_judged`, `y_late_mv`. Deck: `x1_peak_mv`, `y_peak_mv` over conversions 1 and 2, P2's transients included. Log: `d_r`, `d_sJ`, each conversion's own code. |
| `ovl` | As colfs (no pixel, the column line from a source through 200 ohm), as a saturated pixel would take it below VREFN (DR7). Four conversions: 0, the column at 0.35 V after a clean start (power-up, RST), the reference code; 1, at 0.02 V, below VREFN, for the whole conversion (x1 and y rail); 2, back at 0.35 V, a reset conversion right after the overload, RST between as always; 3, 0.35 V again. | `meas/dcms.py --recover 0,2,3`: `recover_lsb`, the largest abs(code J - code 0) over J = 2, 3 (counts). Deck: `x1_ovl_mv`, the largest abs(x1 - VCM) in conversion 1. Log: `d_r`, `d_sJ`. |
| `ota1pm` | Three copies of the first integrator (ota1 + sc1) held statically and solved together: in P1; in P2 (bottom plate on VREFN, q = 0; with VREFP, q = 1, it reads 0-2 deg more); in reset (P1 with rst high: sc1's switches hold vg at VCM and x1 at VX, through 1 kohm each). Tian's two injections at ota1's output port, between ota1.out (xo) and sc1.vo (x1): a voltage source in series and a current source into xo; 1 Gohm from vg to VCM + (x1 - VX) for the operating point (x1 at VX). x1 carries its real next stage sc2 (Cs2 = 60 fF samples x1 in P1); sc2's summing node and ota2's virtual ground vg2 go to VCM through 1 kohm, standing for ota2. vbp from colsink (column at 0.3 V); VCM, VREFP, VREFN and VIN (at VCM) through 1 kohm; each copy has its own sources, so the injections do not couple. Two AC runs: Tv = -v(xo)/v(x1), Ti = -(1 + i(vinj))/i(vinj); T = (Tv Ti - 1)/(Tv + Ti + 2), the return ratio, whose -1 point is instability. | `tian_p1.dat`, `tian_p2.dat`, `tian_rst.dat` (frequency, re, im); `meas/tian.py --reset-peak`: `pm_deg`, `ugf_mhz` (the worse of P1 and P2), per phase `pm_p1_deg`, `ugf_p1_mhz`, `pm_p2_deg`, `ugf_p2_mhz`, and `peak_reset_db`, `peak_reset_mhz` (the reset loop's largest abs(T), which stays below unity: no margin to measure). |
| `ota1dc` | One ota1 (one mismatch sample a run, signoff's `.option seed`) with sc1 attached as in the integrator (inn = vg, out = x1 = sc1.vo), held in P1; both inputs at VCM (0.3 V through 1 kohm). The output is held at 0.35, 0.40, ... 0.65 V (VX +/- 0.15 V) by a DC servo: a unity buffer of the output, shifted by (VCM - point), fed back to vg through 1 Mohm with 1 F to ground (crossing A0 x 0.16 uHz; 1 Mohm, not 1 Gohm, so that the pair's gate leakage, tens of pA at 85 C, does not move the point by tens of mV). The gain is abs(v(out)/v(inp)) of an AC run at 10 Hz: far above the servo, far below the output pole (kHz). | `min_gain_db` (least over VX +/- 0.15 V), `gain_vx_db` (at 0.50 V), `ok` (1 if min_gain_db >= 40), `seed`, `idd_ua` (ota1's own supply, output at 0.65 V), `out_min_v`, `out_max_v` (the window reached). |
| `sw` | Two sc1 instances with static phases, one mismatch draw each a run (DR6). XN: P1 and P1D high, so the VIN switch (NMOS 3/0.13 um, the NMOS switch with the widest range of levels, 0.05-0.45 V) joins vin to the shared bottom plate bp. XT: P2P and P1 high, so the VREFP transmission gate joins vrefp to bp. Both ends of the switch sit at the node voltage V (vin or vrefp from a source, bp from a source on the inner net); an AC run at 10 Hz, where the capacitors are open, gives the switch's conductance, R = 1/abs(i). V from 0.05 to 0.45 V by 0.05 for the NMOS, 0.55 V (VREFP) for the gate. | `r_nmos_max_kohm` (largest over 0.05-0.45 V), `r_nmos_vcm_kohm` (at 0.30 V), `r_tg_vrefp_kohm` (at 0.55 V). |
| `ota2pm` | Small-signal AC about the held second integrator's operating point: three copies of ota2 + sc2 solved together, held in P1 (p1, p1d high), in P2 (p2, p2d high) and in reset (P1 with rst high: Cs2 off the summing node, the lightest load and highest unity-gain frequency of the two reset cases). Each is broken at ota2's output port (between ota2.out and sc2.vo) by a voltage source in series and a current source into the load side; run 1 drives the voltage sources, run 2 the current sources: T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(out)/v(y), Ti = -i(drive)/i(load) (Middlebrook's combination of the two injections at one point, exact; checked on a one-pole loop of known gain); T > 0 at low frequency, -1 unstable. 1 Gohm across Ci2 for the operating point. Real loads: the comparator's input on y (clk low, its reset state); sc1, whose Cf dumps into vg2 in P2 (its bottom plate on VREFN: q = 0, P2N = P2D); sc2's vin and sc1's vo (x1) from VCM through 1 kohm, standing for ota1's output, sc1's vg likewise, sc1's vin (COL) from 0.3 V through 1 kohm. vbp from colsink (COL at 0.3 V); VCM, VREFP, VREFN through 1 kohm. | `tian_p1.dat`, `tian_p2.dat`, `tian_rst.dat` (frequency, real, imaginary); `meas/tian.py` as for ota1pm. Deck, for hand runs: `chk_pm_p1`, `chk_pm_p2`, `chk_pm_rst`, `chk_ugf_*`, `chk_a0_p1`. |
| `ota2dc` | One ota2 with sc2 as in the second integrator (inn = vg2, out = y = sc2.vo), held in P1, the comparator's input on y (clk low), vbp from colsink. Both inputs at VCM (0.3 V through 1 kohm); y held at 0.18, 0.21, ... 0.42 V by a DC servo as in ota1dc (a unity buffer of y into vg2 through 1 Mohm, 1 F to ground). The gain is abs(v(y)/v(inp)) of an AC run at 10 Hz, far above the servo's crossing and far below the output pole. | `gain_vcm_db` (y at 0.30 V), `min_gain_db` (least over the loop's settled y range, VCM +/- 0.12 V), `idd_ua` (ota2's own supply, y at VCM), `y_min_v`, `y_max_v` (the range reached). |
| `cmp` | Transients only; two circuits solved together in every run. A, the comparator alone (`cmp_alone.inc`): inputs at a 0.3 V common mode through 1 kohm each, with offset sources and a bench pattern; the strobe from two kit inverters (clkgen's output stage) driven by a 1 ns edge; q loaded by 10 fF (cap_cmim, for clkgen's q input and the decimator's input bridge); its own supply, so its current is measured alone. B, the comparator on its real source: inp = y, the output of the second integrator (`netlist/integ2.sp`: ota2, sc2) held in P1 and biased by colsink; inn = vcmc, its own line from 0.3 V through 1 kohm beside vcm (ota2's input and sc2), as in `netlist/column.sp`; sc2's input x1 from 0.3 V through 1 kohm. y's level is set by 1 Gohm across Ci2 and 1 Gohm from a source vset into vg2: y = 2 vcm - vset at DC (0.4 ms, so within a transient the integrator holds y as in P1 and only its own OTA drives it). Strobe at 5 MHz as clkgen makes it: high for 85 ns from 10 ns after P1 starts, from the same two-inverter stage. | `offset_mv` (A): bisection by count, 12 strobes, each in its own short transient from the operating point; d = inp - inn halves its interval at each decision; q = 1 when d > offset_mv (the mismatch rows take it from cmpofs). `offset_loaded_mv`, `offset_loaded_abs_mv` (B): in the same 12 transients a bisection over vset (y from 60 mV below VCM to 60 mV above, strobe at 100 ns); then one transient at the threshold +/- 10 mV in y gives d = v(y) - v(vcmc) 1 ns before the strobe in each, and their mean is the offset (ota2's own offset does not enter); `loaded_check` = 1 when the two decisions differ. From those two transients: `kick_rise_mv`, `kick_fall_mv`, the largest change of y from its value 1 ns before the strobe within 20 ns after the strobe's rise and fall (from its 50 % crossing); `kick_mv`, the worst of the four; `kick_inn_mv`, the same on vcmc. `decision_ns` (A): strobe 50 % rise to q at vdd/2, at d = offset + 1 mV (q rises, strobe at 500 ns) and offset - 1 mV (q falls, 700 ns), the worse, with `decision_rise_ns`, `decision_fall_ns` (the strobe at 300 ns sets q = 0 first at offset - 20 mV; 900 and 1100 ns give +/- 20 mV). `avg_ua` (A): supply over four whole 5 MHz periods, 400-1200 ns, each strobe flipping q; `idle_ua`: 1.4-2.0 us, clk low, inputs still (from the transient). |
| `cmpofs` | The comparator alone, part A of cmp (`cmp_alone.inc`), transients only: the short bench of the mismatch rows. | `offset_mv`: bisection by count as in cmp, 12 strobes over +/- 40 mV, each in its own short transient from the operating point; q = 1 when d > offset_mv. |
| `clk` | `cells/clkgen.sp` on transistors from a CMOS CLK driver at 5 MHz; q from a driver of the same kind that toggles every cycle 20 ns after P1 rises (as the comparator's latch does once CMP has strobed it). The phase loads: the real sc1 and sc2 (switch gates and capacitors; their OTA nodes vg, vo, vg2 at 0.3 V through 1 kohm) and the real comparator on CMP. The phases that no present cell takes (P1_B, P1D_B, P2_B, P2D_B, P2N_B, CMP_B, DCLK_B, and DCLK, the decimator's clock pin) get one kit NMOS gate of the switch size (2/0.13 um, channel on 0.3 V), DCLK 10 fF more for its wire. Crossings at vdd/2, on cycles 3 and 4 of 6 (the first two let the loop settle). | `gap_ns` (least non-overlap, P1/P2 and P1D/P2D, both edges), `d_fall_ns` (least delay from P1's fall to P1D's and from P2's to P2D's), `both_p2pn` (1 if P2P and P2N are ever both above vdd/2), `cmp_delay_ns` (P1 rise to CMP rise), `cmp_clear_ns` (P1D rise to CMP rise), `cmp_lead_ns` (CMP's fall ahead of P1's fall, > 0 when CMP ends inside P1), `dclk_skew_ns` (DCLK rise after CLK fall), `avg_ua` (clkgen's supply over 4 whole cycles, with the gate charge it puts into its loads; the loads' own supply pins have their own source). Writes `clk.dat`, the phases, for the datasheet's timing plot. |
| `pixleak` | `cells/pixel.sp` and `cells/colsink.sp` on transistors, DC operating point. Two columns, one for each PD level (0.99 V, 0.85 V); on each, one pixel selected (sel = vdd, its column sunk by colsink), one unselected (sel = 0) and the column's 599 other pixels (`offpix.inc`, PD at VRST - 10 mV) on the same line; rst_n = vrow (reset off, the row driver's high level) for all. The bench photodiode (10 fF junction, photocurrent and dark current sources) is there with both sources off: a leakage bench measures the devices. Each PD is held by a voltage source, whose current is the PD-node current: positive is drawn out of PD (it discharges PD, as photocurrent does), negative flows in (the reset switch and the SF's gate-drain overlap charge it toward VRST). | In fA: `i_unsel_099_fa`, `i_sel_099_fa`, `i_unsel_085_fa`, `i_sel_085_fa`; `i_avg_099_fa`, `i_avg_085_fa`, the 66 ms averages, which count the selected current for T_sel = 55.2 us (row timing at M = 255 and 5 MHz: 0.4 us RST, the signal samples' weighted mean 0.2 us x (M+2)/3 after SEL rises, the reset samples' weighted mean 0.2 us x (2M-2)/3 before the row ends, and the 3.8 us left of the 110 us row) and the unselected current for the rest; `i_avg_fa`, the one of larger magnitude; `drop_pct` = abs(i_avg_fa) x 66 ms / 10 fF / 0.15 V x 100, the 66 ms drift as a share of the 0.15 V swing at the worse level; `drop_dark_pct`, the same at 0.99 V. Then the unselected PD nodes, each swept +/- 5 mV about its level (DC), and 1 V at 1 kHz on each holding source (AC): `g_unsel_099_fa_v`, `g_unsel_085_fa_v`, the conductance G in fA/V; `i_johnson_099_fa`, `i_johnson_085_fa`, 2kTG/q, the current whose shot noise equals 4kTG; `c_pd_099_ff`, `c_pd_085_ff`; `int_gain_099`, `int_gain_085`, (1 - exp(-x))/x with x = G 66 ms / C, the share of a photocurrent that PD integrates over 66 ms while it relaxes toward VRST (R4-4). |
| `pixcol` | `cells/pixel.sp`, selected, at the far end of its column wire (4 sections of rppd ~500 ohm and cap_cmim ~500 fF: 2 kohm, 2 pF); the 599 other pixels (`offpix.inc`: the pixel's SF and select as kit devices with the kit's multiplier; PD at VRST - 10 mV, where their SF sources float highest) at the middle; colsink and the first integrator's input load at the ADC end: the shared bottom plate of Cs1 + Cf (about 250 fF: one cap_cmim 12.9 x 12.9 um, top plate at VCM) switched onto the column on P1D and to VREFN on P2N (NMOS 3/0.13 and 2/0.13 as in sc1), clocked by the real clkgen from a CMOS CLK driver, q low. Row lines from the row driver model (1 ns edges, 200 ohm): RST_N 0 to vrow, SEL 0 to vdd. Photodiode: 10 fF, dark current 0.1 fA, photocurrent off; the 75 mV PD step is 0.9 fC drawn from PD in 2 ns. RST_N low 0.2-1.2 us; SEL rises at 1.55 us and the PD step comes at 3.95 us (each in a P2); end at 6.4 us. COL is read at the ADC end at each P1D fall. abstol 1e-15 A, PD's currents being fA to pA (R3-14); clkgen starts from CLK low (`.ic`, R3-8). | Deck: `sink_ua`, `pd_qstep_fc`. `meas/pixcol.py`: `col_reset_v`, `sf_gain`, `pd_step_mv`, `settle_sel_ns`, `settle_pd_ns`, `settle_ns` (the worse), `pd_drift_fa` (PD's drift while selected, as a current). |
| `pixdc` | DC sweeps and `.noise` on transistors: colsink, and `cells/pixel.sp` selected on its column: the wire's four rppd sections (2 kohm), the 599 other pixels (PD at VRST - 10 mV) at its middle, the sink at the ADC end; reset off (rst_n at vrow), PD held by a source. 1, a second sink, its column held by a source swept 0.05-0.5 V: gds/ID = (dID/dCOL)/ID. 2, PD swept 0.60-1.00 V, COL at the ADC end; the swing runs from COL at PD = 0.99 V down 0.15 V. 3, `.noise` at COL with PD at 0.99 V, the pixel on the real sink and the pixel alone on an ideal 10 uA sink. | `col_top_v`, `col_bot_v`, `pd_bot_v`; `sf_gain_top`, `sf_gain_bot`, `sf_gain_min` (dCOL/dPD at both ends and least over the swing); `sink_ua_top`, `sink_ua_bot`, `sink_swing_pct`; `sink_gds_id_010`, `sink_gds_id_020`, `sink_ua_010`; `sink_gds_excess`, gds/ID at 0.10 V less gds/ID at 0.20 V: the part that saturation (DIBL and channel-length modulation, in the 0.20 V value) does not explain, which grows as the sink leaves saturation (row limit 0.9 /V: in weak inversion ID ~ 1 - exp(-VDS/Ut), whose excess is 1/(Ut (exp(VDS/Ut) - 1)); a sink at 95 % of its saturated current at 0.08 V has (ln 20/0.08)/(20^1.25 - 1) = 0.907 /V at 0.10 V, a strong-inversion sink saturated at 0.08 V none); `sink_gds_excess_swing`, gds/ID at col_bot_v less gds/ID 0.10 V higher; `pix_1f_nf`, `sf_1f_nf`, the 1/f coefficient N_f = S(f) f at 10 Hz (V^2), and `pix_1f_dcms_uv`, `sf_1f_dcms_uv`, sqrt(17.8 N_f) through the DCMS transfer (decimator weights, 66 ms, M = 255); `pix_1f_f_ratio`, `sf_1f_f_ratio`, N_f at 100 Hz over N_f at 10 Hz (1 for 1/f). |
| `int1tr` | The first integrator's charge transfer, cycle by cycle, in a transient: integ1 (ota1 + sc1) loaded by the second integrator as in the column (integ2: Cs2 samples x1 in P1 and sc1's Cf dumps into vg2 in P2), clocked by clkgen from a CMOS CLK driver, biased by colsink (column at 0.3 V). VIN, VREFP, VREFN and VCM through 1 kohm. q, which selects VREFP (1) or VREFN (0) in P2, is a fixed pattern from a CMOS driver that changes early in each P1, as the comparator's decision does. RST high for 3 cycles, released 1 ns after the 4th CLK rise (inside that P1); then 43 cycles: VIN = 0.15 V for 21 (x1 falls 0.1 V on a one, rises 25 mV on a zero), VIN = 0.45 V for 22 (x1 rises 0.1 V on a zero, falls 25 mV on a one), VIN stepped in the P2 between. The pattern mixes single and repeated ones and zeros and keeps the ideal x1 within 0.20-0.40 V; the bottom-plate steps are -0.1 and +0.4 V (part A), -0.4 and +0.1 V (part B), large and small in both directions. | `int1tr.dat` (time, x1, vin, vrefp, vrefn, p1, p2p, p2n, vg, p1d). `meas/int1tr.py` reads x1 and VIN 1 ns before each P1 fall (where Cs1's and Cs2's charges are fixed) and the applied reference 1 ns before each P2P/P2N fall, and compares x1 with the ideal x1[n] = x1[0] + a1 sum (u_k - V_k): `cycles`, `gain_err_pct`, `offset_uv`, `qerr_max_uv`, `qerr_rms_uv`, `qerr_up_uv`, `qerr_dn_uv`, `level_slope_pct`, `err_max_mv`, `x1_min_v`, `x1_max_v`. |
| `noise` | `benches/noise.py`: column-line noise with DCMS at M = 255 over the 66 ms delay, estimated from ngspice `.noise` of the transistor blocks and carried through the DCMS transfer (`model/noise.py`, doc/dcms-noise.md); at the corner signoff sets, or at tt on its own header (`make budget`). `noise_pix.sp`: column A, the selected pixel at the far end of the column wire (4 x 500 ohm, 0.5 pF, noisy), the 599 off pixels and colsink at the ADC end; PD at the dark level 0.99 V through 1e15 H (a DC path only: PD floats on its capacitance from 1 Hz up) beside the bench photodiode's 10 fF; `.noise` at COL and at PD, `.ac` for the SF gain and the conversion gain. Column B: the same column, its selected pixel held at 0.99 V and the pixel under test unselected: `.noise` at its PD, its PD swept +/- 5 mV (DC) for the relaxation conductance G. At the operating point, the current and bias of each gate-oxide and junction path on PD (the kit's PSP figures igs, igd, igcs, igcd, igb, ijs, ijd), each counted as 2qI coth(qV/2kT) in place of `.noise`'s 2q|I| (R4-1). `noise_int.sp`: ota1 and sc1 held as in ota1pm, one copy in P1 (noise across Cs1, VIN through a noiseless 1 kohm) and one in P2 (bottom plate on VREFN, a source in series with ota1's inp for input referral); ota2's virtual ground through 1 kohm to VCM, a noiseless 1 Gohm across Ci1; sc2 left out (in P2 it does not touch x1, and ota1's noise in P1 does not reach Cs1). Cs1 itself by `.ac`. At tt (`--model-at tt`) also the block runs and the model's seeded time-domain run: 400 rows of D_R - D_S at M = 255 through the loop and the decimator RTL. | `dark_shot_uv`, `pd_leak_uv`, `pd_tunnel_uv`, `buf_1f_uv`, `ota1_uv`, `ktc_uv`, `buf_thermal_uv`, `quant_uv`, `wire_uv` (a share of buf_thermal) and `total_uv`; the pixel's figures `conv_gain_uv_e`, `pd_g_fa_v`, `i_johnson_fa` (2kTG/q), `i_unsel_noise_fa` (.noise's S_i/2q unselected), `pd_c_ff`, `pd_tau_s` and `int_gain`; at tt also `model_total_uv`, `model_rows` and `model_vs_estimate_pct`. Writes `noise.txt` (the model's parameters) and `noise_detail.txt`. |
| `agree` | `model/run.py agree`: the block runs (`model/blocks.py`: the decks in `model/decks` at the corner and seed, their figures written as `blocks.txt` for `model/column.sv`; without signoff at tt, 1.2 V, 27 C on its own header and the schematic cells), the real-number model's dcms64 sequence (`model/column.sv`, `model/bench.sv`, the decimator RTL, in Icarus), and the dcms64 deck on transistors with the corner's header and netlist. | `model_d_r`, `tr_d_r`, `model_codeJ`, `tr_codeJ`; `agree_lsb`, the largest abs(model - transistors) of D_R - D_S over the three levels. |
| `spread` | `model/run.py spread`: the block runs of this mismatch sample and the model at M = 255, a reset conversion at the column's reset level and a signal conversion 75 mV below; signoff takes 30 samples. | `gain`, `code`, `d_r`. |
| `dec` | `benches/dec/run.sh`: `rtl/decimator.sv` with its self-checking bench `benches/dec/tb_decimator.sv` in Icarus. The bench's reference is written apart from the RTL: it takes a conversion's whole bit record and evaluates code = preload +/- sum_{n=1..M} (M+1-n) b[n] in 32-bit integers, with the saturation rules (sat on a ones count of 0 or M; on a signal conversion whose preload is below dr_min, sat and code = +M(M+1)/2), and compares code (17-bit two's complement), done and sat. Logic: no analog corner. | `checks`, `failures`, `unknown_after_reset` (outputs not known two clock edges into reset). |
| `flow` | `flow/run.sh`: the decimator through the kit's stock OpenROAD flow (`flow/config.mk`), sign-off timing of the routed result over the slow and fast corners (5 % derate, routed parasitics), the routed outline (`flow/area.tcl`) and a zero-delay gate-level run of `6_final.v` against the RTL's own bench (`flow/gl_sim.sh`); doc/decimator.md. | `route_violations`, `setup_slack_ns`, `hold_slack_ns`, `width_um`, `height_um`, `area_um2`, `core_width_um`, `core_height_um`, `cell_area_um2`, `gl_clock_depth` (every flop's clock-buffer depth, equal or the script stops), `gl_checks`, `gl_failures`, `gl_unknown_after_reset`. |

## signoff/integ1.toml

The drawn first integrator: `ota1pm` as above on ota1 and sc1 extracted, and `integ1pm` on the
extracted top cell integ1.

| bench | what it simulates | the figures it prints |
|---|---|---|
| `integ1pm` | `benches/integ1pm.py`: in integ1's flat extracted netlist x1 is one net, so the script splits it: the drains of ota1's two output cascodes (M5C, M8C, found by their other terminal on xota_s5 and xota_s8; exactly those two, or it stops) go to xo, all else (wiring, Ci1, switches) stays on x1. vg and CX1's top plate are brought out as ports. `benches/integ1pm.sp` is ota1pm.sp with this `integ1_xo` in place of ota1 and sc1 (tests/test_integ1pm.py holds the rest equal): the same copies, loads, sources and Tian probe. On the leaf cells' extracted netlists joined as in netlist/integ1.sp it gives 65.886 deg at tt against ota1pm's 65.908 (schematic: 72.563 both). | `meas/tian.py --reset-peak` as for ota1pm; `vg_wire_ff`, `x1_wire_ff`: the wiring capacitance on the two nets. |

## The model's sequences

`model/bench.sv` runs these on the real-number model (`model/column.sv`, with the decimator RTL
instantiated), chosen by `+seq=NAME`. Block figures come from `+blocks=FILE` (the block runs'
`blocks.txt`, of the same corner and mismatch seed), except for weights and ideal; references and
supply from `+vrefp= +vrefn= +vrst= +vdd=` (default: the typical corner); `+seed=S`.

| sequence | what it runs | prints |
|---|---|---|
| dcms64 | the dcms64 bench's sequence: pixel reset, reset conversion, three charge steps on PD, each followed by a signal conversion preloaded with D_R | `d_r`, `code1..code3`, `dcolJ_mv` |
| spread | M = 255: reset conversion at the column's reset level, signal conversion 75 mV below it | `code`, `gain` = code x LSB / 75 mV |
| noise | M = 255, `+rows=N` rows of reset and signal conversions 66 ms apart, dark pixel, with the terms of `+noise=FILE` (`noise.txt`): white terms per sample, the buffer's and ota1's 1/f as 24 first-order processes, and PD's charge as the reset level's kT/C relaxing through G over the delay with its paths' current noise (the same form as the estimate's `pd_terms`) | `model_total_uv`, the rms of D_R - D_S at COL, `model_mean_uv`, `model_rows` |
| weights | the decimator driven with one decision at a time (`+m=M`) | `w_n`, n = 1..M |
| ideal | ideal blocks, `+m=M`, `+levels=N` column levels across 0.85 of full scale | each conversion's code and end states x1, y |
