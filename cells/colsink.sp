* colsink: column current sink (pixel source-follower bias) and the column's bias voltages.
* IREF (1 uA, from the bench) flows through R1 into the diode M1: vbn is M1's gate and drain, and
* iref sits one cascode VGS above it, which biases the vbp branch's cascode M2C so that M2's drain
* stays at about vbn, as M1's does: the 1 uA copy holds although vbp is 0.5 V higher. Without the
* cascode the kit's DIBL at L = 1 um put 1.55 uA instead of 1 uA into the vbp branch.
* Sizes from gmid/tables/sg13_lv_nmos.csv plus ngspice sweeps of the mirror (narrow-width effect:
* equal 10 um fingers everywhere, since 1 um and 20 um fingers differ by 2x in ID/W at equal VGS).
* Budget at tt/1.2 V/27 C: sink 10.5 uA + diode 1 uA + vbp branch 1 uA (vbp branch 0.97 uA at tt,
* 0.92 uA at ss, 1.08 uA at ff, with 10 Mohm beside IREF).
.subckt colsink col iref vbn vbp vss vdd
* R1: rhigh (1360 ohm/sq), 0.5 um x 66 um ~ 180 kohm: 0.18 V at 1 uA, about M2C's VGS
XR1 iref vbn vss rhigh w=0.5u l=66u
* M1: bias diode, 1 uA; one 10 um finger at L = 1 um: gm/ID ~ 28 (ID/W 0.1 uA/um), vbn ~ 0.18 V at tt
XM1 vbn vbn vss vss sg13_lv_nmos w=10u l=1u
* MS: column sink, nine 10 um fingers of M1 at L = 1 um: 10.5 uA at the tt reset level (COL
* 0.36 V; nine, not ten, since the sink's VDS sits above M1's and DIBL adds ~10%); gm/ID 28 at
* tt, so VDSAT = 2 ID/gm = 70 mV: saturated with 30 mV to spare at COL = 0.10 V (41 mV at ss;
* 15 mV at ff/85 C, where 2 n kT/q alone is 76 mV and COL stays above 0.28 V). L = 1 um keeps W
* at 90-100 um; L = 2 um needed twice the width for the same gm/ID.
XMS col vbn vss vss sg13_lv_nmos w=90u l=1u ng=9
* M2 + M2C: 1 uA copy of M1 (same 10 um finger) with its cascode, into the PMOS bias unit
XM2 n2 vbn vss vss sg13_lv_nmos w=10u l=1u
XM2C vbp iref n2 vss sg13_lv_nmos w=10u l=0.5u
* MPB: the PMOS bias unit (interface, fixed): W = 2 um, L = 2 um, source on vdd, 1 uA
XMPB vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u
* wire-load estimates (short internal nets; vbn and vbp run to the OTAs: 10 fF estimate)
XW2 n2 vss cparasitic c=1f
XW3 vbn vss cparasitic c=5f
XW4 vbp vss cparasitic c=10f
XW5 iref vss cparasitic c=5f
.ends colsink
