.subckt colsink col iref vbn vbp vss vdd
* R1: rhigh, ~180 kohm: 0.18 V at 1 uA, about M2C's VGS
XR1 iref vbn vss rhigh w=0.5u l=66u
* equal 10 um fingers (narrow-width effect), ratio by count; mirror L = 2u (gm/ID tables, sweeps)
* bias diode, 1 uA: gm/ID ~ 28, as the sink's
XM1 vbn vbn vss vss sg13_lv_nmos w=10u l=2u
* sink, 9 fingers: 11 uA at the tt reset level
* L = 2u: DIBL, 13 % current change over the tt swing
* gate area: vbn settles after SEL's kick within 2 samples
* weak inversion: saturated at COL = 0.10 V (pixdc)
XMS col vbn vss vss sg13_lv_nmos w=90u l=2u ng=9
* 1 uA copy of M1, and its cascode
* M2C's gate at iref: M2's drain near vbn, as M1's
XM2 n2 vbn vss vss sg13_lv_nmos w=10u l=2u
XM2C vbp iref n2 vss sg13_lv_nmos w=10u l=0.5u
* PMOS bias unit (interface, fixed): 2/2 um, 1 uA
XMPB vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u
* wire-load estimates; vbn and vbp run to the OTAs
XW2 n2 vss cparasitic c=1f
XW3 vbn vss cparasitic c=5f
XW4 vbp vss cparasitic c=10f
XW5 iref vss cparasitic c=5f
.ends colsink
