.subckt sc2 vin vcm vx vg vo p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b rst vdd vss
* Cs2: 3 units of 20 fF, a2 = 3/20 (unit mismatch 0.28 %: a2 within 0.2 %)
XCS1 ts bs cap_cmim w=3.6u l=3.6u
XCS2 ts bs cap_cmim w=3.6u l=3.6u
XCS3 ts bs cap_cmim w=3.6u l=3.6u
* Ci2: 20 units of 20 fF
XCI1 vg vo cap_cmim w=3.6u l=3.6u
XCI2 vg vo cap_cmim w=3.6u l=3.6u
XCI3 vg vo cap_cmim w=3.6u l=3.6u
XCI4 vg vo cap_cmim w=3.6u l=3.6u
XCI5 vg vo cap_cmim w=3.6u l=3.6u
XCI6 vg vo cap_cmim w=3.6u l=3.6u
XCI7 vg vo cap_cmim w=3.6u l=3.6u
XCI8 vg vo cap_cmim w=3.6u l=3.6u
XCI9 vg vo cap_cmim w=3.6u l=3.6u
XCI10 vg vo cap_cmim w=3.6u l=3.6u
XCI11 vg vo cap_cmim w=3.6u l=3.6u
XCI12 vg vo cap_cmim w=3.6u l=3.6u
XCI13 vg vo cap_cmim w=3.6u l=3.6u
XCI14 vg vo cap_cmim w=3.6u l=3.6u
XCI15 vg vo cap_cmim w=3.6u l=3.6u
XCI16 vg vo cap_cmim w=3.6u l=3.6u
XCI17 vg vo cap_cmim w=3.6u l=3.6u
XCI18 vg vo cap_cmim w=3.6u l=3.6u
XCI19 vg vo cap_cmim w=3.6u l=3.6u
XCI20 vg vo cap_cmim w=3.6u l=3.6u
* bottom plate: x1 in P1D, VX in P2D; gates, x1 and VX sit at 0.35-0.65 V
* 2/0.13 each side: tau under 4 ns with Cs2 at ss/-20 C
XS1n bs p1d vin vss sg13_lv_nmos w=2u l=0.13u
XS1p bs p1d_b vin vdd sg13_lv_pmos w=2u l=0.13u
XS2n bs p2d vx vss sg13_lv_nmos w=2u l=0.13u
XS2p bs p2d_b vx vdd sg13_lv_pmos w=2u l=0.13u
* top plate: VCM in P1, vg in P2 (NMOS at 0.3 V)
XS3 ts p1 vcm vss sg13_lv_nmos w=1u l=0.13u
XS4 ts p2 vg vss sg13_lv_nmos w=1u l=0.13u
* reset: a few kohm, far below ota2's output resistance
XS5 vg rst vo vss sg13_lv_nmos w=1u l=0.13u
* estimated wire loads: plates to substrate (0.02 fF/um2) and wires
XW1 bs vss cparasitic c=2f
XW2 ts vss cparasitic c=1f
XW3 vo vss cparasitic c=6f
XW4 vg vss cparasitic c=2f
.ends sc2
