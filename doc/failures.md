# Design failures

Each design failure met while building mimcol: what failed, its cause, its fix. Figures are from
schematic runs (ngspice, kit models) unless a line says otherwise.

## ota2 (second integrator's OTA)
- **A plain NMOS output stage gave 33-36 dB DC gain.** Cause: an sg13_lv NMOS at 1 uA and VDS = 0.3 V
  has gds/ID of 0.4-0.6 /V even at L = 4-8 um. Fix: every leg became a self-cascode (a bottom device
  under a wide cascode, both gates on the diode node).
- **A resistor-biased NMOS cascode (rhigh) gave 32-33 dB at y = 0.18 V.** Cause: the bottom device's
  VDS = I R followed rhigh's -2300 ppm/K and its +/-25 % corners (0.16 V at ss/-20 C starved the
  cascode). Fix: the self-cascode, whose bottom VDS rises with temperature as its saturation needs.
- **Phase margin 8 deg in P1.** Cause: large self-cascodes (8/1 over 2/2 um) put the diode-node pole
  near 26 MHz while the light P1 load gave a 40 MHz unity gain. Fix: small units, mirror ratio
  B = 1/2 and a 150 fF compensation capacitor at the output.
- **The PMOS mirror node sat at 17 MHz (-30 deg of Gm phase at 10 MHz).** Cause: 1/2 um bottom
  devices. Fix: 0.5/1 um bottoms with 2/0.25 um cascodes.
- **Open: DC gain 34 dB at y = 0.18 V at 85 C (ff and ss), against the 40 dB asked over the swing.**
  Cause: the two stacked output NMOS share 0.18 V while the bottom one alone needs about 4 UT =
  0.12 V at 85 C; cascode ratio, L and a wider pair moved it by less than 1 dB. Listed in
  signoff/pending.

## comparator
- **Offset sigma 7.7 mV at tt and 11.9 mV at ff (limit 10 mV).** Cause: latch mismatch (NMOS
  1/0.25 um) dominated, with little pair gain before regeneration from a strong 4/0.13 um tail.
  Fix: latch NMOS 2/0.5, PMOS 2/0.25, pair 8/0.5, tail 2/1 um: 3.35 / 2.52 / 4.42 mV (tt, ss, ff).
- **Idle current 24 nA at ff/85 C (limit 10 nA); longer logic (L = 0.5 um) made it 48 nA.** Cause: this
  kit's lv NMOS leaks more when off at longer L (1.9 nA/um at 0.13 um, 13 nA/um at 0.5 um) while the
  lv PMOS leaks less (4.3 to 0.33 nA/um). Fix: NMOS that stand off against the supply are narrow at
  L = 0.13 um, such PMOS at L >= 0.5 um: 5.2 nA.

- **The latch's kickback moved y (ota2's output, high-impedance in P1) by +130 / -150 mV while the
  decision was taken.** Cause: the pair's gates take charge when the tail turns on and off. Fix:
  the pair's gates sit behind NMOS sampling switches with equal 20 fF hold capacitors, opened
  before the tail turns on: the kick lands on them as common mode.
- **With the pair's bulk on the tail node, the floating gates rose 0.4 V with t and the decision took
  40 ns at ss/-20 C/1.08 V.** Cause: the gate-to-well capacitance. Fix: bulk on vdd (6.7 ns).
- **gp came back 22 mV high after a decision.** Cause: the tail node t floated in reset (0.23 V after
  a long reset, 0.6-0.8 V just after a strobe). Fix: a reset switch on t.
- **A 0.5/0.13 um sampling switch put 2.9 mV of charge on y at ff/85 C/1.32 V.** Fix: 0.3/0.13 um
  (1.7 mV), still tau 1.7 ns at ss/-20 C.

## ota1 (first integrator's OTA)
- **A plain cascoded current-mirror OTA gave 24-36 dB at 0.15 V output and 47 dB at VCM.** Cause: this
  kit's NMOS gm/gds is at most about 40 even at L = 4 um and under 10 below 0.1 V (DIBL). Fix: the
  mirrors are starved by a 3.0 uA bleed per side, and the NMOS output pair runs at about 0.07 V each.
- **Cross-coupled loads gave the same gain at a negative phase margin (-30 deg).** Cause: the positive
  feedback and the cascoded diodes put poles near the crossing. Fix: the bleed instead, with plain
  diodes.
- **Cascoded input-side diodes cost about 20 deg.** Cause: a pole inside the diode's own loop. Fix:
  plain diodes; their higher drain voltage moves both output mirrors alike.
- **The OTA was dead (0.3 MHz crossing at tt, 25 dB at ss).** Cause: the bleed drawn as one 7.7 um
  device carried more current per um than the 0.55 um bias fingers (narrow-width effect) and took all
  of the input device's current. Fix: the bleed is drawn with the same finger as its bias device.
- **The gain bench read 44 dB instead of 59 dB.** Cause: a 10 Mohm servo path loaded the output, and a
  1 Gohm one let the input pair's gate leakage move the output point by 13-80 mV. Fix: a buffered
  servo through 1 Mohm and 1 F.
- **A settling error of 40-90 mV on vg at the end of P2 for a 0.4 V bottom-plate step (tt, ss/-20 C).**
  Cause: x1 has only about 20 fF to ground in P2, so the charge step kicks vg and x1 together by about
  0.2 V, and the starved mirrors deliver only 1-2 uA. Fix: a slew booster that senses the difference
  of the two sides' currents, off at rest; the PMOS mirror's source degeneration was removed (its IR
  drop hurt slewing), which raised the 1/f noise from 258 to about 377 nV/rtHz at 1 kHz.
- **Phase margin 8-25 deg in some mismatch samples with the booster's 1.5x dead zone.** Cause:
  mismatch moves the ratio of the two sides' rest currents by 15-20 % and switched the booster on.
  Fix: a 2x dead zone and 1x output drive (margin sigma about 3 deg).
- **Phase margin fell to about 60 deg at tt after widening the d6-side cascode to 6 um.** Cause: drain
  capacitance at d6. Fix: a 3 um cascode and a tail of 7 units instead of 8.
- **The first integrator's increments had a 2.0 % gain error and gave the ADC a -0.93 % code gain
  error at ss/-20 C (bench int1tr); the whole column's codes at tt were 1.5-3.4 % low.** Cause: the
  P2 crossing was 5.7-7.8 MHz and the sinking side (M5C) was current-limited; vg still held 1-9 mV at
  the end of P2, differently for rising and falling steps. Fix: output mirror ratio 0.475 to 0.71 for
  a 10-15 MHz P2 crossing, M5C 4 to 6 um, M6C 3 to 4.5 um: gain error within +/-0.2 % at every corner.
- **Phase margin in P1 fell to 54 deg at tt with the higher mirror ratio.** Cause: P1 has a higher
  feedback factor and less load, so it crossed about 1.4x higher than P2. Fix: a P1-only 100 fF load
  on x1 in sc1 (CX1), which brings P1's crossing down to P2's.
- **Tried and dropped:** the booster's drive at 2x or 3x (it overshot and the cycle error tripled);
  M5C at 8 um (window gain 39.2 dB in the worst of 30 samples at ss/85 C); M6C at 6 um (58.9 deg at
  ff/-20 C); a mirror ratio of 1.75 (no better at tt).
- **The int1tr bench's first pattern made P2P and P2N both pulse.** Cause: q changed at the CLK
  rise, while P2D was still high. Fix: q changes 20 ns into P1. Reading x1 at the P1D fall caught
  switch kicks of up to 30 mV; it reads 1 ns before P1 falls.
- **Open: per-cycle charge error 173-360 uV rms referred to VIN (120 uV asked).** Cause: large
  falling steps kick x1 to 0.58 V, vg undershoots about 16 mV and about 0.5 mV is left at the end of
  P2; CX1 and Cs2 kick x1 at the start of P1. Listed in signoff/pending.
- **Open: window gain 39.5 dB at ff/85 C (40 dB asked); end-of-P2 settling error 1-9 mV when x1
  falls; input noise about 50 uV through the DCMS transfer against the 30 uV budget line; closed-loop
  crossing in P2 5.7-7.8 MHz (tau 20-28 ns against the plan's 8-12 ns).** Listed in signoff/pending
  where a row judges them.

- **The comparator's kickback moved y by +142 / -163 mV during a decision (threshold -38 mV on its
  real source; y ran 0.08-0.42 V in the whole column, 15 of 37 decisions against the sign of
  y - VCM).** Cause: the StrongARM pair's gate charge on ota2's high-impedance output in P1; the
  first bench fed the inputs from 1 kohm, so the kick never showed. Fix: an NMOS switch from each
  input into the pair's gates, each gate with an equal 20 fF hold capacitor, opened just before the
  tail turns on and closed after the latch is reset; the bench now drives the comparator from the
  real second integrator held in P1 (kick 1.3 mV, threshold -0.24 mV at tt).
- **A 28 mV kick on y when the switches reconnected.** Cause: the tail node sat at 0.23 V when the
  switches opened but 0.6-0.8 V when they closed, so one gate came back 22 mV high. Fix: the tail is
  reset to vss with the other reset devices, and the switches close about 2 ns after the tail is off.
- **Decision 40 ns at ss/-20 C/1.08 V with the input switches.** Cause: the pair's bulk on the tail
  node lifted the floating gates by 0.4-0.5 V with the well. Fix: bulk on vdd: 6.9 ns.
- **Idle current 9.0 nA at ff/85 C (10 nA limit) with the new clocking.** Cause: more NMOS standing
  off against the supply. Fix: the switch gate is the slow delay inverter itself, the NOR gate is
  gone: 6.5 nA.
- **A 0.5/0.13 um input switch moved y by 2.9 mV at ff.** Cause: its gate overlap and half its
  channel charge go to y when it opens. Fix: 0.3/0.13 um: 1.7 mV.

## ota1 at the column's bias (R3-6, R3-7, R3-11)
Hand runs (build/w_ota/hand, the bench decks with one ota1 variant, schematic) unless a line
names a `signoff sim` run; "now" figures are `signoff sim signoff/mimcol.toml BENCH --samples 0`.
- **Moved from the cell (R3-9):** input noise 377 nV/rtHz at 1 kHz and 39 nV/rtHz at 1 MHz (tt,
  .noise) is from before the mirror ratio went 0.475 to 0.71 and was not rerun; the ss/-20 C
  charge-transfer gains (1.97 to 0.20 % gain error, -0.93 to -0.17 % level gain, 1.9 to 0.36 mV
  rms) came with M5C 4 to 6 um and M6C 3 to 4.5 um and sc1's CX1.
- **12.38 uA at ff/85 C/1.32 V at the column's bias (12 asked).** Cause: every branch follows the
  14 % higher bias unit; at ff/85 C the tail takes 8.65 uA, the cascode bias 1.24, the four
  rectifier copies 1.37 (0.41 of the diode current, not 1/8) and the output legs 1.13. Fix: the
  cascode bias branch at half a unit (MB1 2/2 to 2/4.2 um, MB1D 2/0.5 to 2/1, MB2 4 to 2 fingers,
  bleed ratio 6): 11.59 uA (ota1dc, ff). MB1 at 2/4 um carried 0.514 of a unit: the bleed rose
  3 %, the diode current I3 fell 14 % and the margin at ff/-20 C fell to 58.2 deg. I3 is a small
  difference of large currents; L = 4.2 um leaves it about where it was.
- **Rectifier copies halved (0.5/1 um, the PMOS rectifier mirrors halved): 0.6 uA less at ff, but
  int1tr at ss/-20 C gave +0.71 % gain error and 1634 uV residue.** Cause: a 0.5 um copy carries
  0.15 of I3 when cold against 0.39 for 1/1 um (narrow-width effect), so the booster weakens.
  Dropped.
- **Open: window gain 38.71 dB at ff/85 C (40 asked; low edge, out = 0.15 V).** Cause: at
  ff/85 C M5 takes 0.11-0.13 V and leaves M5C 0.04 V (triode, gm/gds 1.5); and the bleed MK sits
  in moderate inversion with only d1 = VGS(M3) = 0.14 V across it (gm/gds 5): it falls 7 % short
  (I3 0.88 uA against 0.53-0.64 uA at the other corners) and its gds takes a third of the signal
  at d1. Attempts:
  1. narrower output cascodes (M5C/M6C 3/2.25, 2.4/1.8, 4/3 um): 39.7-40.1 dB at the low edge,
     but 51.7-54.2 dB at VCM (M5 loses VDS), and int1_gain at ff/85 C/1.08 V -0.27 %: the gain
     at VCM sets int1_gain (-1.3/A);
  2. an ideal shift of M5C/M6C's gate, vcn - 20 to - 60 mV: at best 40.7 dB at the low edge with
     51-53 dB at VCM: the two-device stack at 0.15 V and 85 C tops out near 41 dB at this current;
  3. MK in weak inversion (MB2 3 or 4 fingers, MK 18 or 24, M5C 9 or 12 um to keep s5): 39.5-39.9
     dB and +0.8 dB at VCM, but int1_gain at ss/-20 C 0.27-0.43 % (M5C's lower gate limits
     sinking);
  4. narrower diodes (M3/M4 2/0.5 um, M5/M6 1.43/0.5): d1 rises, MK leaves triode: 40.7-43.0 dB,
     57.3-58.0 dB at VCM, but 54.6-59.9 deg at ff/-20 C and int1_gain at ss/-20 C -0.94 to
     +0.47 % (the copies see a higher VGS: a stronger booster);
  5. more bleed (MK 13 fingers): +0.2 dB at ff/85 C, 53.0 deg at ff/-20 C;
  6. lower B (M5/M6 2.5 um) to buy margin for 3 or 4: int1_gain at ss/-20 C +1.42 %.
  Next: a bleed whose bias diode sees d1's voltage, or a third output device class (a topology
  change for the layout).
- **Open: int1_gain -0.212 % at ff/85 C/1.08 V (0.2 asked; row int1_gain_hot_lowv).** Cause: the
  gain at VCM, 55.0 dB at ff/85 C (-1.3/A = -0.23 %); at 1.32 V it is -0.178 %. MB1 at 2/4.1 um
  (more bleed): -0.204 % and 59.5 deg at ff/-20 C. Tied to the window gain above.
- **ota1pm's operating point failed at tt and ss** (ngspice fell back to a transient one). Cause:
  in the P2 copy sc1's CX1 top plate floats (SX1 off). Fix: 1 Gohm from it to VCM in the bench
  and node sets near VCM.
- **Open: int1_charge_residue 174-273 uV rms at tt, ff, ss (int1tr), 259 uV at ss with bcs
  passives (120 asked; 324 / 464 uV before).** The booster retuned at ss/-20 C over both passive
  corners (wcs / bcs): tail boost 1.25x (MTA 7 um) 443 / 514 uV; direct drive 1.5x (NO1, PO2
  1.5 um) 624 / 772; direct drive 0.75x 363 (bcs); tail boost 0.8x (MTA 4.5 um) 236 / 344; 0.8x
  with 0.75x drive 267 (bcs); a 100 fF capacitor on vcn (old sizes, wcs) 327 against 360. Kept:
  tail boost 0.62x (MTA 3.5 um), 259 uV at ss with bcs. Cause of what is left: large falls kick
  x1 to 0.58 V and leave charge on vg at the end of P2. Stays in signoff/pending.

- **Extracted, ota1's phase margin at ff/-20 C/1.32 V fell to 57.4 deg (P1; P2 59.4 deg), against
  61.0 deg on the schematic and the 60 deg of the project row ota1_pm_cold.** Cause: the drawn
  wiring on d1/d2 and d6/s8 (220 fF in all in ota1). Tried: the d1/d2 buses 3 um apart (+0.6 deg
  at tt); the output mirror ratio B from 0.71 to 0.65 (59.4 deg) and to 0.60 (60.9 deg, but the
  first integrator's gain error at ss went to +0.58 % and its charge residue at ff to 1065 uV,
  bench int1tr, extracted). Kept at 0.71; listed in signoff/pending.

## ota1 for x1 about VX (R4-2)
Schematic figures from `signoff sim signoff/mimcol.toml ota1dc|ota1pm|int1tr --schematic` at tt,
ss and ff, with x1 centred at VX = 0.5 V (sc1's reset charges Ci1 to VX - VCM).
- **The old ota1 at VX met every gain and margin row but not the residue: 198 / 323 / 168 uV**
  (tt / ss / ff; 120 asked); window gain 62 / 65 / 54 dB, margin 62.4 deg at ff/-20 C. Cause: the
  booster's rectifiers and the node shared by the bleeds and the cascodes carry one cycle's
  step into the next. Fix below: no booster, each bias on its own node.
- **The plan's split on the old bias node (bleed 2.0, diodes 1.5 uA, B = 0.67, no booster):** gain
  58.5 / 60.2 / 56.9 dB at VX. Cause: the bleed gate less the cascodes' gate left the output
  mirror 0.11 V of VDS (triode). Dropped.
- **Cascode gate from a diode stacked on the bleed replica:** s5 at 0.33 V, the window's bottom
  38.4 dB at ss. Dropped.
- **One bias node for bleeds and cascodes, 8 um bleeds in strong inversion:** gain 65.5 / 66.8 /
  63.7 dB, margin 67.4 / 71.0 / 65.1 deg, residue 84 / 88 / 103 uV, but 12.08 uA at ff. Dropped.
- **Bleed 2.5, diodes 1.0 uA on that shared node:** 70 dB, but residue 223 / 325 / 156 uV: the
  800 fF of bleed gates took about 170 ns to recover from a large step while MK2 sat in deep
  triode (an ideal bleed-gate source: 92 -> 54 uV at tt). Fix: the bleeds on their own node, L 2 um.
- **B = 0.5:** 1.5 deg more margin, but slew 2.25 uA and residue 127 / 612 / 149 uV (at ss the step
  does not finish within P2). Dropped.
- **M6C narrower than M5C (+2.4 deg):** residue 897 / 1362 / 613 uV: a kick on the shared cascode
  gate becomes an output error, and the narrow device limits the sourcing slew. Fix: M6C = M5C.
- **A quarter-unit bleed-bias leg with 4-8 um bleeds:** residue 80-105 uV at ss (the node too
  slow). Works with 2 um bleeds.
- **Bleed 2.9, diodes 0.9 uA:** +2 dB, 1/f -11 %, but margin 63.9 / 63.6 deg at ff and ff/-20 C.
  Dropped.
- **Quieter mirrors (PMOS L 1-2 um, NMOS L 1.3-2 um):** 1/f -10 to -25 %, margin -2 to -9 deg.
  Kept 2/0.7 um PMOS as the compromise.
- **Half- and quarter-unit bias legs:** every row met at the three corners, but 12.23 uA at the
  crossing ff with wcs passives. Fix: legs of 0.29 / 0.14 / 0.22 uA: 11.60 uA there.
- That cell (bleed 2.6 of 3.8 uA a side, diodes 1.2 uA, B = 2/3, no booster, bleed bias, NMOS
  cascode bias and PMOS cascode bias each on its own leg) met every row on the schematic, but the
  schematic's input pair was one 50 um finger (next note).
- **Part of the residue is sc1's, not ota1's:** with a 100 dB transconductor in ota1's place
  int1tr gives 43 / 3 / 76 uV; sc1's charge error moves with VIN.
- **ota1's redesign, tuned on the schematic, broke on its extracted layout at ff: unity gain at
  6 MHz (18 on the schematic), int1tr's residue 5.0 mV, int1_gain -2.8 %.** Cause: the schematic
  wrote the input pair as one 50 um finger, the layout as 8 fingers of 6.25 um, and the kit's PSP
  does not scale to a single PMOS finger that wide: Vth 0.54 V against 0.35 V in fingers (tt; the
  current of a 50 um single finger at a fixed VGS is 0.7-4 % of the fingered one's; single PMOS
  fingers above about 12 um fall off, and an NMOS finger's current per um grows with its width,
  1.2-2.5x from 2 to 50 um). With the true pair the tail sits at 0.575 V at ff/85 C and the input
  cascode (gate on vss) leaves the pair 48 mV of VSD: triode. LVS merges parallel fingers, so it
  cannot see this. Fix: every schematic device carries the drawing's finger count (ota1's pair
  ng=8, its PMOS mirror ng=2, sc1's VREFP gate ng=4); ota1 redesigned on it (below).
- **The pair written as drawn (8 fingers), bulk and input cascodes' bulk on tail, 2 um cascodes:**
  out of triode (20 MHz at ff), but pair and cascode at the edge of saturation at ss/85 C and
  64.5 deg at ff/-20 C. With 4 um cascodes every schematic row was met, but 63.5 deg at ff and
  ff/-20 C and 177 uV of residue at ff with the old layout's wiring. Dropped for the pair's bulk
  on vdd: its body effect lifts the tail 0.05-0.1 V, the pair keeps 0.175-0.19 V of VSD.
- **Pair 72/0.7 um (8 fingers of 9 um):** unity gain +10 %, margin -2 deg (the pair's drain current
  lags 9 deg at 20 MHz, cdg/gm at a fixed W*L). Dropped.
- **B = 0.5 (M3 of 4 fingers):** margin 73-77 deg and 81 uV at ff on the schematic, but slew 2.55 uA:
  with the layout's wiring the large steps ran out of P2 (365 uV at tt). Dropped.
- **B = 1, or a 6-unit tail with 6 bleed fingers:** residue no lower (87-92 uV, sc1's floor),
  margin -6 deg, gain -3.6 dB. Dropped.
- **100 fF on vcp, vcn or vbk:** no margin gained, and the slow bias nodes carry each cycle's kick
  into the next: 0.7-15 mV of residue at ss. Dropped.
- **M3-M6 at L = 0.5 um:** 1 deg more margin than at 0.7 um, but 1/f +12 % and gain -1.5 dB.
  Dropped.
- Kept: the pair 50/1 um in 8 fingers with its bulk on vdd, input cascodes 4/0.25 um (gate on vss,
  bulk on vdd), M3-M6 at L = 0.7 um, cascodes M5C/M6C at 0.5 um, PMOS mirror 2/0.5 um in 2 fingers;
  the rest as above. Schematic: window gain 65.6 / 67.9 / 62.5 dB (62.6 at ff/1.08 V), margin
  72.4 / 75.5 / 71.0 deg (71.0 at ff/-20 C), residue 60 / 49 / 88 uV, 9.9 / 9.2 / 11.0 uA; yield
  30 of 30 at ss, -20 and 85 C and at the ff_wcs and fs_hot crossings. Over 30 mismatch samples
  at ff_wcs the current is 11.65 uA mean, 0.43 uA sigma, 6 samples over 12 uA (the old cell
  alike: the bias mirror), not a row.
- **The old ota1's margin was under 60 deg on fast and typical silicon at low supply and cold,
  extracted: 55.7 deg at ff/-20 C/1.08 V, 59.4 deg at tt/-20 C/1.2 V** (issue 19's double-injection
  run at ota1's output pin, which gave 57.1 deg where ota1pm gave 57.4), cases that no row ran
  (ota1pm at the three corners only, `make crossings` on schematics and at ff cold at 1.32 V only).
  Cause: the starved output branch (R4-2), its d1 pole near 50-60 MHz (the review's estimate). Fix: the cell above
  (diodes 1.2 uA, output branch 0.8 uA) and the row ota1_pm_crossings at each supply 1.08, 1.2,
  1.32 V and temperature -20, 27, 85 C of every corner: least 65.0 deg (ff/85 C/1.32 V), extracted.
- **The reset-phase margin (45 deg asked) can't be measured on this cell: its loop never reaches
  unity.** Cause: reset holds vg at VCM and x1 at VX from switches, so Ci1 closes no loop with gain.
  Fix: the row ota1_reset_loop holds the loop's largest |T| at -6 dB or less (-23.0 dB at ss).
- **The layout's narrow fingers (0.2 um: the diodes and mirrors, ratio by finger count) failed
  DRC (Gat.b, M1.b, M1.d).** Cause: the PCell's gate poly starts 0.05 um above the row's poly bar
  and its M1 strips stop 0.02 um short of the active at that width. Fix: layout/integ1.py meets
  the PCell's own poly and M1 extents.

## colsink
- **The vbp branch carried 1.55 uA instead of 1 uA.** Cause: DIBL at L = 1 um, with the branch at
  VDS 0.7 V against the diode's 0.18 V. Fix: an rhigh resistor (about 180 kohm) from iref to the diode
  biases a cascode on the vbp branch: 0.97 / 0.92 / 1.08 uA (tt, ss, ff).
- **The first cascode did nothing.** Cause: a wide-swing cascode on the diode branch (drain on vbn)
  ran in triode and left the diode's VDS at vbn. Fix: only the output branch is cascoded, its gate
  from the resistor-shifted iref.
- **Mirror ratio off by about 2x.** Cause: narrow-width effect; at equal VGS, 1 um fingers give
  0.2 uA/um and 20 um fingers 0.49 uA/um. Fix: equal 10 um fingers everywhere, ratio by finger count.
- **The model's saturation voltage can't serve as VDSAT.** Cause: it floors at 107 mV in weak
  inversion. Fix: VDSAT = 2 ID/gm, measured on a copy of the sink held at COL = 0.10 V.
- **Sink margin at ff/85 C is 15 mV at COL = 0.10 V.** Cause: 2 ID/gm can't fall below 2 n kT/q = 76 mV
  at 85 C. Fix: the 0.10 V row is judged at tt and ss, where COL reaches 0.10 V; a second row judges
  each corner at its own lowest COL (reset level - 0.15 V).
- **The VDSAT row could not fail (R3-12).** Cause: in weak inversion 2 ID/gm stays near 2 n kT/q
  whatever VDS is. Fix: gds/ID at COL = 0.10 V less gds/ID at 0.20 V (pixdc), limit 0.9 /V from
  the 20 mV to spare.
- **The L = 1 um sink's current moved 18 % over the tt swing (35 % from 0.10 to 0.36 V).** Cause:
  DIBL; gds/ID 1.15 /V at 0.20 V. Fix: L = 2 um: 13 % over the swing, 0.88 /V. L = 3 um with 17
  fingers (12 %) left the column unsettled 557 ns after SEL rose (400 ns asked): SEL's step
  kicks vbn through the sink's gate-drain overlap, and vbn's 4 pF of gate settles through the
  diode's 28 uS in about 150 ns.

## clkgen
- **The P1D/P2D gap was 1.6 ns at ff/-20 C/1.32 V with a delay line of L = 2 um inverters.** Fix:
  L = 3 um (about 1 ns a stage there), 2.95 ns (bench clk).
- **Non-overlap gap too short: 1.59 ns at ff/-20 C.** Cause: a two-inverter delay line at L = 2 um.
  Fix: L = 3 um, 2.95 ns (four stages overshot: 6 ns at tt, 5.3 uA).
- **CMP delay 10.4 ns at ss.** Cause: the RC plus slow gates. Fix: a shorter rppd (158 um):
  5.39-9.39 ns.
- **CMP fell only 0.07 ns before P1 at ff/-20 C.** Cause: CMP's NOR and P1's path both started at the
  first clock inverter. Fix: the phase NORs take a clock delayed by two gates: 0.12-0.33 ns.

## pixel
- **COL at 0.48 V at ff, above the 0.45 V limit.** Cause: the reset switch (then 0.3/4 um) dumped its
  channel charge on PD when rst_n rose, lifting PD by 0.1 V. Fix: 0.15/2 um (the active-width
  minimum): COL 0.43 V at ff and 0.29 V at ss.
- **Leakage at ff/85 C/1.08 V was 48 fA (212 % of the swing over 66 ms), 35 % at ss/85 C.** Cause:
  rst_n's off level of vdd was only 80 mV above VRST; length, a stack of two devices and the bulk
  on vdd gave little. Fix (R3-3): rst_n high at the row driver's vrow (1.35 V at 1.08 V): 7.9 % at
  ff/85 C/1.08 V, 2.0 % at ss/85 C (pixleak, schematic).
- **PD-node current 1.12 fA at ff/27 C (0.5 fA asked, R3-4).** Cause: unselected, the SF's source
  floats 30 mV below PD, pulled down by the select device's gate-overlap tunnelling (which scales
  with the select's W), and the SF's gate leaks 0.71 fA into it; selected, 424 fA for 55 us of
  66 ms adds 0.36 fA. Tried (device sweeps, SF at 10 uA): SF 0.4/0.13 um: unselected current
  unchanged (0.75 fA), 1/f 156 uV; thick-oxide SF sg13_hv_nmos 2/0.45 um: no gate current, 1/f
  76 uV, gain 0.79, but COL 0.17 V at tt and 0.11 V at ss (0.25 V asked); select 0.5/0.13 um:
  0.52 fA, SF gain 0.50 at ss. Fix: SF 1.2/0.13 um, select 0.5/0.3 um (L = 0.3 um has the lower
  Vt and stays in triode at ss/-20 C): 0.45 fA at ff/27 C, SF 1/f 86 uV through DCMS (was 99).
- **pixcol's floating PD drifted 2.2 pA while selected (R3-14).** Cause: not abstol (2.22 pA at the
  default abstol, and the old deck at 1e-15 A left P1D stuck low), but the start: the operating
  point failed gmin stepping and came through source stepping with the clock generator free.
  Fix: `.ic` on the clock generator's loop nodes, held through the operating point, and abstol
  1e-15 A: 227 fA at tt, the selected SF's gate current (pixleak: 186 fA at PD = 0.99 V); 233 and
  227 fA at abstol 1e-12 and 1e-16.
- **Open: at the full-swing level (PD 0.85 V) about 4.3 fA flows into PD at tt (19 % drift over
  66 ms).** Cause: tunnelling through the source follower's gate-drain overlap; a narrower follower
  would break the 1/f line. Printed by the stretch row pix_leak_full.
- **The noise row misses at ff/27 C with the PD node's tunnelling noise counted (R4-1): 418 uV
  (250 asked; tt 223, ss 144).** Cause: the unselected SF's gate overlaps sit 10-20 mV from zero
  bias, where their noise is the Johnson noise of their conductance, 86 fA/V at ff (the shot
  noise of 5.1 fA, path by path), held 66 ms: pd_tunnel 398 uV. G goes with the SF's width, its
  1/f with 1/(WL), and the selected gate current with WL and VGS. Three attempts, each with
  `tools/sf_width.py` (copies of the tree with the sizes changed; `signoff sim
  signoff/mimcol.toml noise,pixcol,pixdc,pixleak` at tt, ss and ff, ota1 and sc1 extracted):
  (1) SF at the noise optimum, 0.15/0.2 um: ff 296 uV (the least over W 0.15-2 um, L 0.13-1 um
  and 2-9 sink fingers), but tt 251 uV, the buffer's 1/f 210-215 uV (the 100 uV line), COL
  0.174 V at ss (0.25 asked) and the column settled in 558 ns (400 asked): dropped. (2) as (1),
  the sink at 4 fingers (4.3 uA) and the select device 1.0/0.13 um for the column level: COL
  0.286 V at ss, but ff 317, tt 268, ss 253 uV (conversion gain 10.7 uV/e- at tt), 1/f 228 uV,
  settled in 558 ns: dropped. (3) SF 0.6/0.13 um, the widest step down that settles: ff 361 uV,
  tt 216, ss 163, settled in 358 ns, but 1/f 125 uV and COL 0.221 V at ss: dropped. Kept: 1.2/0.13
  um, which meets every other row. Analysis (doc/sf-width.md, doc/img/sf_width.png): with the 1/f
  line held the SF is at least 1.1 um wide and pd_tunnel alone is 390 uV at ff; at any width the
  ff total stays above 295 uV. The row is out of reach at ff with an sg13_lv follower; pending.
- **The leakage bench's first PD current had the wrong sign.** Cause: ngspice's source-current
  convention misread. Fix: the negated source current.

## noise (benches/noise.py, model/noise.py)
- **The noise row missed at ff/27 C: 264 uV (250 asked; tt 174, ss 139).** Cause: PD-node current
  noise, 229 uV of it: the unselected SF's gate tunnels to its floating source and from its drain
  (ngspice's igs and igd noise, 1.2e-8 V^2/Hz each at PD at 1 Hz: 1.02 fA of shot noise although the
  DC currents cancel to 0.006 fA), and the selected gate draws 0.52 pA for an effective 41 us.
  Tried, each with `signoff sim signoff/mimcol.toml noise --corner ff` (ota1, sc1 extracted):
  (1) SF W 1.2 -> 0.8 um: pd_leak 227 uV, the buffer's 1/f 113 uV, total 270 uV, and COL 0.248 V
  at ss (0.25 asked): dropped. (2) select W 0.5 -> 0.3 um: total 230 uV, but pixcol stopped at
  ss (timestep too small); W 0.3, L 0.2 um: 230 uV, COL 0.233 V at ss: dropped; W 1.0 um: 318 uV.
  (3) select W 0.4 um, L 0.3 um: total 248.4 uV at ff, COL 0.255 V at ss, pixleak rows met (dark
  0.30 fA at ff/27 C, hot 6.2 %, hot at 1.08 V 8.1 %). Kept: both margins are thin (0.6 % and 2 %).
- **The estimate carried the PD node's tunnelling paths as shot noise, 2q|I| (R4-1).** Cause:
  ngspice's PSP gives each gate path 2q|I|, which vanishes at zero bias; a tunnelling path's noise
  is 2qI coth(qV/2kT), at zero bias 4kT dI/dV. At ff the unselected PD node showed 0.87 fA of
  shot noise where its paths hold 5.1 fA. Fix: the bench reads each path's current and bias at the
  operating point (igs, igd less their channel shares igcs, igcd, at vgs and vgd; the channel
  share at vgs; igb; junctions) and counts it as 2qI coth(qV/2kT) in place of .noise's 2q|I|; a
  DC sweep of PD gives its conductance G, and the held charge relaxes with C/G. A first cut took
  each of PSP's igs and igd at vgs and vgd: the selected SF's gate-to-channel current (0.5 pA at
  ff), partitioned to the drain at vgd = -10 mV, read 2.5 times its shot noise; the channel share
  is now at vgs.
- **The PD current read from the DC operating point understated its shot noise 3-160 times.**
  Cause: currents of both signs cancel in DC, not in noise. Fix: the bench takes the larger of the
  DC current and the .noise current noise at PD, read below 1/T_d (up to 150 Hz the column's own
  noise reached PD through the selected SF: 0.66 fA against 0.31 fA).
- **The buffer's 1/f read 6-18 times high at 15 Hz.** Cause: .noise keeps the pixel selected for
  ever, so PD follows the SF's source below 100-300 Hz, which a 55 us selection never allows. Fix:
  N_f is fitted between 1 and 20 kHz.

## whole column (benches)
- **The whole-column operating point failed to converge (gmin and source stepping, then the
  transient fallback).** Cause: the XSPICE dac bridges that carry the bench controller's outputs;
  the same circuit without them converged. Fix: the whole-column benches start from `uic`, a
  power-up from zero with 3.6 us of reset and settling before the first conversion.
- **Whole-column runs stopped at 'timestep too small' a few ns after a comparator strobe (dcms64 at
  ss with trapezoidal integration, colfs and dcms64 with gear at tt), and dcms64 gave 2.17 LSB INL
  at ff.** Cause: the simulator settings, not the circuit or ngspice (R3-1). The truncation-error
  control counts charge against chgtol, 1e-14 C by default, while the clock generator's 1-3 fF
  logic nets swing only 1-4 fC: with reltol 1e-3 the steps jumped over clock edges (P2 rang by
  90 mV, delay-line nodes went to -0.31 V). The earlier note put it down to the comparator or
  ngspice without this check. Fix: one setting for every whole-column deck, trapezoidal, reltol
  1e-3, chgtol 1e-16 C, abstol 1e-15 A; checked against halved tolerances (doc/convergence.md).
- **At ff, 16 % of decisions went against sign(y - VCM) and x1 reached 132 mV (R3-2).** Cause:
  P1D's rise, 1.3 ns before the strobe at ff/85 C (bench clk, cmp_clear_ns), moves the 245 fF
  shared bottom plate, and its charge kicks the switched VCM line (1 kohm, no decoupling), which
  was also the comparator's reference. Fix: the comparator's reference is its own unswitched line
  (port vcmc); dcms64 and colfs count decisions against sign(y - VCM) at the strobe (dec_wrong).
  y itself still moves up to 17 mV after the strobe at ff (y_late_mv, CI run of 432a70b): ota2
  settling into P1; decisions judged at the strobe are right.
- **ota2pm at ss and sw (sc1 extracted) found their operating points only by the transient
  fallback (R3-8).** Cause: plates held by open switches alone (sc1's top plates and CX1 in sw,
  CX1 of the loading sc1 in ota2pm's P2 copy) have no DC path but the switches' leakage, and
  gmin and source stepping failed on them; the .nodesets on those plates did not help. Fix: sw
  holds P1 on as well (the plates at VCM; at 10 Hz they pass no current: same resistances);
  ota2pm gives that one plate 1 Gohm to VCM. Both now converge without stepping failures at tt,
  ss and ff.
- **Halved tolerances moved integer codes by one or two counts (R3-1).** Cause: a decision near the
  comparator's threshold flips with any small change; it is not a sign of an unconverged setting.
  Fix of the check, not the circuit: the convergence table compares the resolved code (code plus
  the loop's end residue, meas/dcms.py --fine), which agrees within 0.24 LSB.
- **The planted Cf-phase fault could not be caught.** Cause: on the patched copy colfs stopped at
  'timestep too small' with gear, and a crash is no catch. Fix: the circuit fault is a top-plate
  switch on the wrong phase, which int1tr catches (gain error -99.97 %).
- **A 3 us trial of the whole column took 65 s.** Cause: ngspice cuts trtol to 1 whenever a deck has
  XSPICE devices, and the project's reltol of 1e-4. Fix: `set xtrtol=7` and reltol = 1e-3 in the
  whole-column decks (4199 against 10966 time points over 5 us).

## integ1 layout (layout/integ1.py)
- **A 2.4 um dummy strip failed TM1.b next to the vg drop.** Cause: IHP's cmim PCell rounds its
  TopMetal1 to the Vmim pitch, so a 2.4 um MIM gets a 2.52 um plate that sticks 0.06 um out of the
  MIM (2.32 um gets 1.26 um, under TM1.a). Fix: 3.2 um dummies, whose plate sits 0.34 um inside
  as on the 5.72 um units.
- **Extracted ota1pm read 54.9 deg at tt (62.997 deg on the schematic; 60 asked).** Cause: 290 fF of
  wiring in the first ota1 drawing; removing the caps of one net group at a time in the extracted
  deck (tt) gave d1/d2 +6 deg, d6/s8 +5, s5/s6 +2.6, the booster nets +2.3. d1 and d2 ran 60 um
  of M4 through six MK rows and beside each other (15 fF between them). Tried: d2's pieces turned
  so its bar lies below the row (55.7 deg); rows reordered so that d1/d2, s5/s6 and d6/s8 sit in
  neighbouring rows (58.5); bar pitch 0.8 to 1.1 um (58.8, dropped); MK1/MK2 as four rows of one
  6-finger piece (60.02). Extracted, signoff run signoff/integ1.toml: tt 60.02, ss 63.56,
  ff 70.38 deg: met with no margin at tt. Later, with ota1.sp's new bias sizes (MB1, MB1D, MB2,
  MTA1/2) and the d1 and d2 buses kept 3 um apart (d1-d2 5.0 -> 2.8 fF): tt 60.67, ss 63.43,
  ff 70.20 deg (`signoff run` of a copy of integ1.toml whose ota1 schematic leaves out ota1.sp's
  XW wire estimates, which LVS refuses in a drawn cell).
- **sc1's extracted wiring moved a1 by -0.5 %** (bench int1tr, sc1 extracted, tt: gain error
  -0.556 % against -0.044 % on the schematic; +/-0.2 % asked). Cause: Ci1's vo plates were joined
  on M5 right under the vg TopMetal1 bridges (vg-vo 14.4 fF beside Ci1's 800 fF), and the ts M4
  lines ran under three Ci1 units (ts-vo 7.4 fF, in parallel with Ci1 in P2) and past the Cs1
  plates (ts-bp 4.6 fF, in parallel with Cs1). What a1 sees is E = (vg-vo + ts-vo) - 4 ts-bp:
  Magic gives each unit 0.33 fF between its own plates and each TM1 bridge or drop 0.22-0.27 fF,
  which cancel in E only if both capacitors get them in proportion. Fix: Cs1 in the corners, ts
  dropped into the ring's gaps and joined on M2 under the ring; vg on one 1.8 um TM1 bridge per
  pair of a 15-bridge tree, vo on M5 at the gap's other end; GAPX 1.5 -> 1.8 um (vo-vss 26 ->
  20 fF, bp-vo 18 -> 15 fF); the ts pads' M4 reaches TRIM = -0.29 um from the Cs1 MIM edge, under
  its bp plate, which sets E. Extracted now: vg-vo 10.4, ts-vo 0.5, ts-bp 2.87 fF, E = -0.59 fF
  (a1 +0.07 %, which offsets the loads' own -0.03 to -0.08 % at tt and ff).
- **Magic couples an M4 line to M5 plate edges 2-4 um away, through the ring's own M5.** ts on M4 in
  the middle of the side strips (2.35 um from the corner plates) gave ts-bp +0.87 fF; at the
  strip's outer edge +0.1 fF. A bp line down the ring beside the ts line (tried to take bp from
  under the Ci1 columns: bp-vo 15 -> 7.5 fF) added 0.6-0.8 fF of ts-bp, beyond what TRIM can take
  back: dropped.
- **The extracted residue came from bp-vg** (int1tr tt: qerr_rms 397 uV against 226 on the
  schematic). The extracted deck rerun by hand without one group of sc1's caps at a time: no bp-vg
  (1.6 fF) 236 uV, no bp-vo 391, no ts-vss 388. bp-vg came from vg's TM1 bridges over the bp M4
  lines and vg's bus beside bp's. Fix: row-to-row bridges on the side away from the column's bp
  line, M5 (vo) over the bp line in every gap between two Ci1 units, the bp join on M2 under vg's
  bus: 0.82 fF, tt residue 224 uV (schematic 218).
- **int1_gain at ss with sc1 extracted: +0.686 % (schematic +0.050 %; +/-0.2 % asked): unmet.**
  Runs: `signoff sim build/w_lay2/mimcol_lay2.toml int1tr --corner ss` (sc1 extracted) against
  `signoff sim signoff/mimcol.toml int1tr --corner ss --schematic`, same cells. The extracted ss
  deck rerun by hand: only the three ratio caps kept +0.163 %, without vo's other loads +0.333,
  without bp-vo alone (15 fF) +0.533, without vg's and ts's loads +0.524: sc1's loads on vo and
  vg slow ota1's P2 transfer at ss/-20 C, where tt and ff hardly move (-0.015 and -0.189 %).
  Tried: (1) GAPX 1.5 -> 1.8 um (vo-vss 26 -> 20 fF, bp-vo 18 -> 15 fF), (2) ts on M2 and
  shortened (ts-vss 30 -> 18 fF), (3) bp down the ring (bp-vo 7.5 fF, dropped: ts-bp). Each is
  worth a few hundredths of a percent at ss; about 0.5 % would need ota1 faster at ss/-20 C.

- **integ1 as a drawn cell failed LVS and extraction** (`signoff run signoff/integ1.toml` with
  integ1 listed: "integ1 can't be extracted: the port vin has no label on a drawn shape of the top
  cell; ... vrefp ...; ... vrefn ..."). Cause: the top cell held the references to ota1 and sc1
  only: nothing joined inn to vg, out to vo, vcm, vdd, vss, and no port had a label, so the
  block's interconnect was checked by nothing and its wiring on vg and x1 was in no figure. Fix:
  five joins, M5 tracks down through sc1 right of CX1's plate and M4 levels in the gap, ota1's
  buses lengthened up on M4, every port labelled on the top cell's own M4. vg's track runs right
  of vss, away from the phase stubs under sc1 (vg-p2d_b 0.009 fF, vg-bp +0.09 fF). Extracted:
  vg 55.4 fF of wiring (46.2 in the leaf cells), x1 60.2 (50.9); integ1pm 66.78 / 69.92 / 65.98
  deg at tt / ss / ff (ota1pm on the leaf cells 65.91 / 69.27 / 65.03): the extra load on vg
  lowers the crossing (14.7 against 15.3 MHz at tt).

## block runs of the model (model/decks, model/blocks.py)
- **inj's steps moved by up to 0.22 mV of x1 with the block benches' setting (gear, reltol 1e-4)**
  against gear at reltol 1e-5 (hand runs of inj's first form, 9 steps, tt, ota1 and sc1
  extracted). Cause: the default chgtol (1e-14 C) against 1-3 fF nodes, as R3-1. Fix: the
  whole-column setting (trap, reltol 1e-3, chgtol 1e-16, abstol 1e-15): within 0.12 mV of the
  1e-5 run and 2.5x faster (11.7 s against 30 s for 1.9 us). The cmp deck keeps reltol 1e-4:
  at 1e-3 its threshold moved by 1.2 mV.
- **Steps read back to back varied with the step before (0.5 mV of x1, 2 mV at VIN).** Cause:
  ota1 leaves charge on vg at the end of P2 (R3-7), so each step carries the last one's residue;
  the table's slope against VIN came out of the history. Fix: every step starts from a reset
  inside a long P1 (read at its 98th ns, reset, sample), so P2 and the read are as at 5 MHz.
- **A 40 ns reset left x1 ringing and still moving 0.7 mV in the last 10 ns before P1 fell.**
  Fix: 75 ns of reset and 75 ns of settling: start levels within 0.1 mV.
- **At ss x1 was read after RST had begun** (step errors of 20-50 mV at VIN). Cause: clkgen's
  delay at ss puts P1's 98th ns past CLK + 105 ns. Fix: RST from CLK + 120 ns, and the deck
  prints RST at each read, which blocks.py checks.
- **Operating points failed at ss: caps fell back to a transient op, and inj (mismatch
  samples) failed outright.** Cause: CX1's plate floats in P2. Fix: caps puts 1 Gohm from it to
  VCM (16 Mohm at its 100 kHz); inj starts in P1, where every plate is driven.

## decimator floorplan

- **Core's lower edge moved by the floorplan.** `CORE_AREA` from y = 2.52 um gave IFP-0028 (snapped
  to 3.78): rows start on multiples of the 3.78 um row height from the die's origin. Fix: the core
  from y = 3.78, one spare row at the bottom and one at the top.
- **67 rows did not route.** `flow/run.sh build/w_pitch/try5` (die 31.68 x 260.82 um,
  `PLACE_DENSITY` 0.99, 98 % in global placement) stopped at global routing with GRT-0116:
  overflow 23 on Metal2 and 32 on Metal4 (Metal2 at 89 %), Metal5 at 2 %. The strip's nets run
  upright and its vertical tracks run out first. Fix: 70 rows (die 272.16 um tall), which route
  with Metal2 at 80 % and no violations.

## model (model/column.sv, model/run.py)
- **The model's first dcms64 codes were 9-14 % above the transistors' (agree_lsb 63-70).** Cause:
  the bench controller holds inj high for 9 clocks of its INJ = 10 (in the first gap clock the
  conversion still counts as running), so the transistor bench injects 10 % less charge than its
  comment said. Fix: the model applies the charge of 9 clocks, and dcms64.sp's comment says so
  (agree_lsb 2-6 by hand from the same block runs).
- **Left 1 % of the largest step (up to 6 LSB at ss).** Cause: PD starts 10-20 mV above VRST, lifted
  by the reset switch's edge, where the SF's slope is lower; the model started at VRST. Fix: a
  block run of the reset edge (rst.sp, pd_reset), the SF table to 1.05 V, and PD's capacitance and
  the pixel's current as tables against PD's level: agree_lsb 1 / 0 / 1 (CI run of 6160cb3).
- **The model's noise run took 24 s for 100 rows.** Cause: each 1/f process drew exp and sqrt per
  sample. Fix: the step constants kept for the clock period, both Box-Muller values used, 24
  processes (3 a decade from 0.1 Hz): 400 rows in 48 s.
