* ota1: first-integrator OTA. Current-mirror (symmetrical) OTA, PMOS input pair, single-ended,
* with current-starved mirrors for gain at low output voltage and a slew booster for the charge
* step of P2. out = -A (inn - inp); inn is the integrator's summing node vg, inp sits at VCM.
*
* Headroom at 1.08 V decides where cascodes go:
* - PMOS output side (M8 + M8C): out <= 0.45 V leaves >= 0.63 V, room for a cascode, so the PMOS
*   side's output resistance (~1-2 Gohm) never limits the gain.
* - NMOS output side (M5 + M5C): out >= 0.15 V must hold two devices. Both run in weak inversion
*   with about 0.07 V each (M5's VDS is set by vcn); a lone device would need the whole 0.15 V and
*   still give gm/gds < 25 (kit DIBL), the stack gives gm/gds ~ 30-90 over the window.
* - Input-side diodes (M3, M4, M7) are not cascoded: a cascoded diode adds a pole inside its own
*   loop and cost 20 deg of phase here. Their higher VDS moves M5 and M6 alike, so it cancels.
* - Input cascodes M1C/M2C (gate on vss): they hide the 50 um drains of M1/M2 from the mirror
*   nodes d1/d2; their sources sit one |VGS| above ground, which tracks M1's |VGS| so that M1
*   keeps about 0.3 V across corners.
* Gain: MK1/MK2 bleed 3.0 of each side's 3.5 uA, so the mirrors and the output carry little current
*   while gm1 keeps its 3.5 uA: A0 ~ gm1/(I3 g'), g' the output stack's gds per ampere.
* Slewing: the P2 charge step (Cs1 x up to 0.5 V) kicks vg and x1 together by ~0.2 V, far outside
*   the pair's linear range; the starved mirrors alone deliver ~1 uA and left 40-90 mV on vg at
*   the end of P2 for a 0.4 V step. Two rectifiers (NA/NB/PM/PT) compare 1/8 copies of the diode
*   currents with a 2x dead zone (off at rest, so gain, phase and noise are untouched; 1.5x was
*   not enough against mismatch: PM fell to 8 deg in some samples) and, in a large step, add to
*   the tail (MTA1/2, loop gain ~0.7 < 1) and drive the output directly (NO1 sinks, PO2 sources),
*   past the cascodes whose bias (vcn) limits large currents at ss/-20 C. Its direct drive is
*   right at 1x: 2x and 3x NO1 (or a pull-up on d6 from ra) overshot and tripled the cycle error,
*   0.5x or none left the large falls unsettled (bench int1tr, ss/-20 C).
* Charge transfer (bench int1tr: integ1 loaded by integ2, clkgen, 43 cycles, errors referred to
*   VIN): at ss/-20 C the increments' gain error went from 1.97 % to 0.20 %, the level-dependent
*   offset (the ADC's gain error) from -0.93 % to -0.17 %, and the rms residue from 1.9 mV to
*   0.36 mV (B 0.475 -> 0.71, M5C 4 -> 6 um, M6C 3 -> 4.5 um, sc1's CX1). What is left is mostly
*   large falls (x1 kicked to 0.58 V): +0.5 mV still on vg at the end of P2.
*   Noise was not rerun after these changes (the output mirrors' share referred to the input goes
*   as gm3/gm1, which B does not change).
*
* Budget (tt, 1.2 V): tail 7 uA + output 2 x 0.36 uA + cascode bias 1 uA + rectifier copies ~0.4 uA
* = 9.1 uA (10.9 uA at ff, 85 C, 1.32 V; bench ota1dc). Input noise at tt: 377 nV/rtHz at 1 kHz,
* 39 nV/rtHz at 1 MHz (.noise; the starved mirrors and the bleed add to the pair's own noise).
* Sizes from gmid/tables (tt, 27 C) and ngspice sweeps of the output stack at low VDS (build/A).
.subckt ota1 inp inn out vbp vdd vss
* tail: 7 bias units (2/2 um each, 1 uA from vbp), drawn as 7 fingers of the unit: 7 uA
XMT tail vbp vdd vdd sg13_lv_pmos w=14u l=2u ng=7
* input pair: W*L = 50 um2 each (1/f); 3.5 uA at 0.07 uA/um, weak inversion, gm/ID ~ 21;
* bulk on the tail node (no body effect, 0.3 V more headroom for the tail)
XM1 c1 inp tail tail sg13_lv_pmos w=50u l=1u
XM2 c2 inn tail tail sg13_lv_pmos w=50u l=1u
* input cascodes, gate on vss: 3/0.25 um at 3.5 uA (gm/ID ~ 16), source ~ 0.45 V
XM1C d1 vss c1 vdd sg13_lv_pmos w=3u l=0.25u
XM2C d2 vss c2 vdd sg13_lv_pmos w=3u l=0.25u
* bleed: 3.0 uA each, 12 fingers of MB2's 0.55/4 um finger (MB2 has 4 at 1 uA), leaves 0.5 uA;
* same finger as MB2: a lone 7.7 um device took all of M1's current (narrow-width effect)
XMK1 d1 vcn vss vss sg13_lv_nmos w=6.6u l=4u ng=12
XMK2 d2 vcn vss vss sg13_lv_nmos w=6.6u l=4u ng=12
* input-side diodes: 0.5 uA, 4/0.5 um (0.125 uA/um, gm/ID ~ 25); the d1 pole sits near 150 MHz
XM3 d1 d1 vss vss sg13_lv_nmos w=4u l=0.5u
XM4 d2 d2 vss vss sg13_lv_nmos w=4u l=0.5u
* output mirrors B = 0.71 (2.85/0.5 um, 0.36 uA each): Gm = B gm1 puts the P2 crossing at 10.4-14.7
* MHz over the corners (tau 11-15 ns; B = 0.475 gave 5.7-7.8 MHz and left 1-9 mV of charge on the
* summing node at the end of P2). P1 would cross 1.4x higher; sc1's P1-only load CX1 brings it to
* the P2 crossing (PM >= 60 deg both). A0 ~ gm1/(I3 g') does not depend on B. M5/M6 at VDS ~ 0.07 V
XM5 s5 d1 vss vss sg13_lv_nmos w=2.85u l=0.5u
XM6 s6 d2 vss vss sg13_lv_nmos w=2.85u l=0.5u
* NMOS cascodes, gate at vcn, L = 0.5 um (short L is best at VDS < 0.1 V in this kit). M5C 6 um:
* it limits the sinking current when x1 must fall after a large kick at ss/-20 C (4 um left a
* 1-2 mV larger charge error on falling steps, bench int1tr); 8 um cost the low-edge gain at
* ss/85 C (window gain 39.2 dB in the worst of 30 samples, 40.7 dB at 6 um). M6C 4.5 um: more
* current for the rising direction; 6 um cost 3.7 deg at ff/-20 C (d6 pole)
XM5C out vcn s5 vss sg13_lv_nmos w=6u l=0.5u
XM6C d6 vcn s6 vss sg13_lv_nmos w=4.5u l=0.5u
* PMOS mirror 1:1, 1/0.5 um: small gates keep the d6 pole high (~150 MHz at 0.3 uA)
XM7 d6 d6 vdd vdd sg13_lv_pmos w=1u l=0.5u
XM8 s8 d6 vdd vdd sg13_lv_pmos w=1u l=0.5u
* PMOS output cascode, gate at vcn (~0.35 V): s8 = vcn + |VGS| ~ 0.8 V, so M8 keeps >= 0.25 V at
* 1.08 V and M8C >= 0.35 V at out = 0.45 V; no separate bias branch
XM8C out vcn s8 vdd sg13_lv_pmos w=2u l=0.5u
* cascode and bleed bias. MB1: one bias unit (1 uA); MB1D drops its VSD to the tail's (~0.4 V)
* so that the bleed keeps its ratio to the tail at every supply
XMB1 nb1 vbp vdd vdd sg13_lv_pmos w=2u l=2u
XMB1D vcn vcn nb1 nb1 sg13_lv_pmos w=2u l=0.5u
* MB2: vcn diode, 4 fingers of 0.55/4 um at 1 uA (moderate inversion): vcn = VGS(M5C) + ~0.07 V,
* a difference that grows with temperature as the weak-inversion saturation voltage does
XMB2 vcn vcn vss vss sg13_lv_nmos w=2.2u l=4u ng=4
* ---- slew booster: two rectifiers, 1/8 copies of the diode currents (1/1 um: sigma(Vt) 3.9 mV,
* ~12 % of the copy current) ----
* rectifier A: PT1 carries (I3 - 2 I4)/8 when positive (vg kicked up, x1 must fall)
XNA1 ra d1 vss vss sg13_lv_nmos w=1u l=1u
XNB2 pm1 d2 vss vss sg13_lv_nmos w=1u l=1u
XPM1 pm1 pm1 vdd vdd sg13_lv_pmos w=2u l=1u
XPM2 ra pm1 vdd vdd sg13_lv_pmos w=4u l=1u
XPT1 ra ra vdd vdd sg13_lv_pmos w=2u l=1u
* rectifier B: PT2 carries (I4 - 2 I3)/8 when positive (vg kicked down, x1 must rise)
XNA2 rb d2 vss vss sg13_lv_nmos w=1u l=1u
XNB1 pm2 d1 vss vss sg13_lv_nmos w=1u l=1u
XPM3 pm2 pm2 vdd vdd sg13_lv_pmos w=2u l=1u
XPM4 rb pm2 vdd vdd sg13_lv_pmos w=4u l=1u
XPT2 rb rb vdd vdd sg13_lv_pmos w=2u l=1u
* tail boost: 5.6x the rectified current (loop gain ~0.7 < 1: no runaway)
XMTA1 tail ra vdd vdd sg13_lv_pmos w=5.6u l=0.5u
XMTA2 tail rb vdd vdd sg13_lv_pmos w=5.6u l=0.5u
* direct output drive, 1x the rectified current: NO1 sinks (through PX1, ND1), PO2 sources
XPX1 nd1 ra vdd vdd sg13_lv_pmos w=2u l=1u
XND1 nd1 nd1 vss vss sg13_lv_nmos w=1u l=0.5u
XNO1 out nd1 vss vss sg13_lv_nmos w=1u l=0.5u
XPO2 out rb vdd vdd sg13_lv_pmos w=1u l=0.5u
.ends ota1
