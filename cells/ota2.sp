* ota2: the second integrator's OTA. Current-mirror OTA (symmetrical OTA): PMOS input pair,
* NMOS diode loads mirrored 1:2 (B = 1/2) to the output, the inn side through a 1:1 PMOS mirror.
* 2 uA tail + 2 x 0.5 uA output legs = 3 uA (budget 5 uA).
* Gain: an NMOS at 1 uA and VDS = 0.3 V has gds/ID = 0.4-0.6 /V even at L = 4-8 um (ngspice
* sweep, tt 27 C), so a plain output gives at most 33 dB. Every leg is a self-cascode: a bottom
* device (1/2 um) under a wide cascode (8/0.5 um) with both gates on the diode node. In weak
* inversion the aspect ratio (32 x the bottom's) holds the bottom device at VDS = n UT ln(1 + 32)
* less the cascode's body effect: 0.08 V at -20 C, 0.1 V at 27 C, 0.115 V at 85 C (PTAT, as its
* saturation needs), with no bias branch and no resistor, and the output reaches down to 0.18 V.
* Measured (dc servo, out at VCM - 0.12 / - 0.10 / 0 / + 0.12 V): tt 40.9/44.6/48.9/50.1 dB,
* ss/-20 C/1.08 V 46.8/48.8/50.0/50.9, ff/85 C/1.32 V 34.0/38.0/47.4/48.9, ss/85 C/1.08 V
* 34.3/38.2/47.3/48.7: at 85 C the gain falls at the bottom of the swing, where the two stacked
* NMOS share 0.18 V and the bottom one needs 4 UT = 0.12 V to saturate.
* Stability: the non-dominant poles are the diode nodes (a1 41 MHz, a2 37 MHz, d7 26 MHz: a
* pole-zero pair, half the signal); a 150 fF compensation capacitor on the output puts the loop's
* unity gain near 9 MHz in P1 and reset and 5 MHz in P2 (margins 63-77 deg over the corners, bench ota2pm).
* Nets: tl pair sources; a1 inp-side diode node, a2 inn-side diode node; s3..s6 NMOS cascode
* sources; d7 PMOS diode node; s7, s8 PMOS cascode sources.
.subckt ota2 inp inn out vbp vdd vss
* tail: two 2/2 um bias units in parallel (2 uA), drawn as two instances beside the unit
XMT1 tl vbp vdd vdd sg13_lv_pmos w=2u l=2u
XMT2 tl vbp vdd vdd sg13_lv_pmos w=2u l=2u
* input pair: 1 uA each at 0.125 uA/um, gm/ID = 22 /V (weak inversion, lv_pmos L = 0.5 um table);
* L = 0.5 um keeps the gate (part of the summing node) small; bulk on tl (own n-well) so that
* |VGS| carries no body effect and the tail keeps its VDS at 1.08 V
XM1 a1 inp tl tl sg13_lv_pmos w=8u l=0.5u
XM2 a2 inn tl tl sg13_lv_pmos w=8u l=0.5u
* NMOS self-cascode unit U (used 2x as each diode, 1x in each output leg): bottom 1/2 um (long:
* gds and matching), cascode 8/0.5 um (aspect ratio 32 x the bottom's: sets the bottom VDS, see
* above). Gate area kept small: the diode node (a1, a2) carries the non-dominant pole of the path
* through it (about 40 MHz).
* inp-side diode: 2 units in parallel (1 uA)
XM3AC a1 a1 s3 vss sg13_lv_nmos w=8u l=0.5u
XM3A s3 a1 vss vss sg13_lv_nmos w=1u l=2u
XM3BC a1 a1 s3 vss sg13_lv_nmos w=8u l=0.5u
XM3B s3 a1 vss vss sg13_lv_nmos w=1u l=2u
* output sink: 1 unit (B = 1/2: 0.5 uA). B sets Gm = B gm1 and the output current together, so the
* DC gain (gm1/ID over gds/ID) does not change, while the unity-gain frequency halves against the
* diode-node pole, and the legs cost 1 uA instead of 2 uA
* (its cascode 8/1 um: ratio 16, so its bottom device takes less of the 0.18 V at the bottom of
* the swing, and L = 1 um for less DIBL: +2-3 dB over 8/0.5 um, the copy ratio moves 3 %)
XM5C out a1 s5 vss sg13_lv_nmos w=8u l=1u
XM5 s5 a1 vss vss sg13_lv_nmos w=1u l=2u
* inn-side diode (2 units) and its 1-unit copy into the PMOS mirror
XM4AC a2 a2 s4 vss sg13_lv_nmos w=8u l=0.5u
XM4A s4 a2 vss vss sg13_lv_nmos w=1u l=2u
XM4BC a2 a2 s4 vss sg13_lv_nmos w=8u l=0.5u
XM4B s4 a2 vss vss sg13_lv_nmos w=1u l=2u
XM6C d7 a2 s6 vss sg13_lv_nmos w=8u l=0.5u
XM6 s6 a2 vss vss sg13_lv_nmos w=1u l=2u
* PMOS mirror 1:1 at 0.5 uA, self-cascodes as well (no resistor, no bias branch): bottom 0.5/1 um,
* cascode 2/0.25 um (ratio 16); small so that d7 (half the signal path: a pole-zero pair) sits
* near 26-33 MHz; with 1/2 um bottoms it sat at 17 MHz and cost 7 deg of margin
XM7 s7 d7 vdd vdd sg13_lv_pmos w=0.5u l=1u
XM7C d7 d7 s7 vdd sg13_lv_pmos w=2u l=0.25u
XM8 s8 d7 vdd vdd sg13_lv_pmos w=0.5u l=1u
XM8C out d7 s8 vdd sg13_lv_pmos w=2u l=0.25u
* compensation: 150 fF cap_cmim (10 x 10 um) from the output to vss (dominant pole; see above)
XCC out vss cap_cmim w=10u l=10u
* estimated wire loads (schematic estimate, 1-2 fF a short net)
XW1 tl vss cparasitic c=1f
XW2 a1 vss cparasitic c=1f
XW3 a2 vss cparasitic c=1f
XW6 d7 vss cparasitic c=2f
XW7 out vss cparasitic c=2f
.ends ota2
