.subckt sc1 vin vrefp vrefn vcm vx vg vo vg2 p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b p2p p2p_b p2n p2n_b
+ rst vdd vss
* ---- capacitors: 50 fF cap_cmim units, one 3 x 7 common-centroid array with Cf at its centre
* and a dummy ring (layout/integ1.py); unit mismatch 0.17 %, 0.09 % on Cs1 ----
* Cs1, 4 units: a1 = Cs1/Ci1 = 0.25
XCS1a ts bp cap_cmim w=5.72u l=5.72u
XCS1b ts bp cap_cmim w=5.72u l=5.72u
XCS1c ts bp cap_cmim w=5.72u l=5.72u
XCS1d ts bp cap_cmim w=5.72u l=5.72u
* Ci1, 16 units
XCI01 vg vo cap_cmim w=5.72u l=5.72u
XCI02 vg vo cap_cmim w=5.72u l=5.72u
XCI03 vg vo cap_cmim w=5.72u l=5.72u
XCI04 vg vo cap_cmim w=5.72u l=5.72u
XCI05 vg vo cap_cmim w=5.72u l=5.72u
XCI06 vg vo cap_cmim w=5.72u l=5.72u
XCI07 vg vo cap_cmim w=5.72u l=5.72u
XCI08 vg vo cap_cmim w=5.72u l=5.72u
XCI09 vg vo cap_cmim w=5.72u l=5.72u
XCI10 vg vo cap_cmim w=5.72u l=5.72u
XCI11 vg vo cap_cmim w=5.72u l=5.72u
XCI12 vg vo cap_cmim w=5.72u l=5.72u
XCI13 vg vo cap_cmim w=5.72u l=5.72u
XCI14 vg vo cap_cmim w=5.72u l=5.72u
XCI15 vg vo cap_cmim w=5.72u l=5.72u
XCI16 vg vo cap_cmim w=5.72u l=5.72u
* Cf, 45 fF: kf Ci2, on Cs1's bottom plate bp (DR1)
XCF tf bp cap_cmim w=5.42u l=5.42u
* CX1, 100 fF on x1 in P1 only: brings P1's crossing down to P2's (phase margin)
XCX1 cx vss cap_cmim w=8.1u l=8.1u
* ---- bp: VIN in P1D, VREFP in P2P, VREFN in P2N ----
* one node for VIN and VREF: the gain rests on VREFP - VREFN alone
* VIN, 3/0.13: 3.7 kohm at 0.45 V, ss/-20 C (10 asked, bench sw)
XSVIN vin p1d bp vss sg13_lv_nmos w=3u l=0.13u
* VREFP gate, 8/0.13 each: 6.0 kohm at 0.55 V, ss/-20 C (15 asked)
XSRPn vrefp p2p bp vss sg13_lv_nmos w=8u l=0.13u ng=4
XSRPp vrefp p2p_b bp vdd sg13_lv_pmos w=8u l=0.13u ng=4
* VREFN, 2/0.13: strongly on at 0.05 V
XSRN vrefn p2n bp vss sg13_lv_nmos w=2u l=0.13u
* ---- Cs1 top plate ts: VCM in P1, vg in P2 ----
* 2/0.13: 1.4 kohm, short sampling tau
XSTV ts p1 vcm vss sg13_lv_nmos w=2u l=0.13u
* 1/0.13: small channel charge into vg, a fixed offset
XSTG ts p2 vg vss sg13_lv_nmos w=1u l=0.13u
* ---- Cf top plate tf: VCM in P1, vg2 in P2; 0.5/0.13, 0.3 ns with 45 fF ----
XSFV tf p1 vcm vss sg13_lv_nmos w=0.5u l=0.13u
XSFG tf p2 vg2 vss sg13_lv_nmos w=0.5u l=0.13u
* CX1 to x1 in P1, 1/0.13: 1.4 ns with 100 fF
* a gate: x1 sits at VX +/- 0.15 V; 2/0.13 each side: under 5 ns with 100 fF at ss
XSX1n cx p1 vo vss sg13_lv_nmos w=2u l=0.13u
XSX1p cx p1_b vo vdd sg13_lv_pmos w=2u l=0.13u
* ---- reset: Ci1 charged to VX - VCM, vg to VCM and x1 to VX ----
XSRG vg rst vcm vss sg13_lv_nmos w=1u l=0.13u
* x1 to VX, a gate: overdrives ota1's output while vg is held
* 6/0.13 each side, 3 fingers: x1 back at VX within a cycle after each P2 of the reset at ss
XSRXn vo rst vx vss sg13_lv_nmos w=6u l=0.13u ng=3
XSRXp vo rst_b vx vdd sg13_lv_pmos w=6u l=0.13u ng=3
* rst's complement for the gate
XIRP rst_b rst vdd vdd sg13_lv_pmos w=1u l=0.13u
XIRN rst_b rst vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends sc1
