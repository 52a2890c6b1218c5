* sc1: switched-capacitor network of the first integrator (Cs1, Ci1, Cf and their switches).
* x1 += a1 (VIN - VREF) in P2 with a1 = Cs1/Ci1 = 0.25; Cf = kf Ci2 (45 fF) shares Cs1's bottom
* plate and dumps into ota2's summing node vg2 in P2, so y = x2 + (kf/a1) x1 (DR1).
*
* Capacitors: cap_cmim unit of 50 fF (5.72 x 5.72 um: 1.5 fF/um2 area + 0.04 fF/um edge).
* Cs1 = 4 units and Ci1 = 16 units form one 4 x 5 common-centroid array, so a1 rests on a ratio
* of equal units (edges and etch cancel); 50 fF keeps the array 4 units wide inside the 32 um
* pitch, and a unit's mismatch (1 %um / sqrt(32.7 um2) = 0.17 %) gives 0.09 % on Cs1, far below
* what the loop notices. Cf = 45 fF is one cap of 5.42 x 5.42 um placed in the array's dummy ring.
* Orientation: PLUS (top plate) on the summing-node side of each capacitor, MINUS (bottom plate,
* the larger parasitic) on the driven node: the shared bottom plate (bp) or the OTA output (vo).
*
* Switches (NMOS unless said; their levels stay 0.05-0.45 V, DR6). Sized for settling: in P1 the
* sampled pair Cs1 + Cf = 245 fF settles through the VIN and VCM switches plus the source; 11.5
* time constants (1e-5) in about 90 ns ask for tau <= 7.8 ns, i.e. <= 32 kohm in all, so each
* NMOS switch is held to 10 kohm over 0.05-0.45 V at ss/-20 C/1.08 V (bench sw). Charge
* injection: the bottom-plate switches (P1D, P2P, P2N) open after the top-plate ones (P1, P2),
* when the top plate floats, so their charge does not reach the capacitors; the top-plate switches
* open at VCM or at the virtual ground (always near 0.3 V), so their charge is the same every
* cycle, an input offset that the DCMS difference removes. So no dummies: they would not help.
* Unused complements (p1_b, p1d_b, p2_b, p2d_b, p2n_b) are ports for the clock bus only.
.subckt sc1 vin vrefp vrefn vcm vg vo vg2 p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b p2p p2p_b p2n p2n_b
+ rst vdd vss
* ---- capacitors (units drawn as separate instances for the common-centroid array) ----
XCS1a ts bp cap_cmim w=5.72u l=5.72u
XCS1b ts bp cap_cmim w=5.72u l=5.72u
XCS1c ts bp cap_cmim w=5.72u l=5.72u
XCS1d ts bp cap_cmim w=5.72u l=5.72u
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
XCF tf bp cap_cmim w=5.42u l=5.42u
* CX1: P1-only load on the OTA output (100 fF: 8.1 x 8.1 um, 98 fF area + 1.3 fF edge), on x1
* through SX1 in P1 and left floating in P2 (bottom plate on vss). In P1 the feedback factor is
* higher (Cs1 is away from vg) and x1 has less load, so the loop crosses about 1.4x higher than in
* P2; CX1 brings the P1 crossing down to the P2 one, so the OTA can have the Gm that P2's charge
* transfer needs at P1's phase margin. Its charge share at P1's start only moves x1 while vg is
* isolated (no charge leaves the integrator) and settles within P1, as Cs2's does.
XCX1 cx vss cap_cmim w=8.1u l=8.1u
* ---- shared bottom plate bp: VIN in P1D, VREFP in P2P, VREFN in P2N ----
* VIN switch: VIN reaches 0.45 V, where an NMOS is weakest; 3/0.13 measures 3.7 kohm there at
* ss/-20 C/1.08 V (5.0 kohm at mean + 3 sigma, bench sw), within the 10 kohm limit
XSVIN vin p1d bp vss sg13_lv_nmos w=3u l=0.13u
* VREFP switch: transmission gate at 0.55 V, where neither device is well on at ss/-20 C/1.08 V
* (2/0.13 each measured 47 kohm); 8/0.13 each measures 6.0 kohm there, 7.5 kohm at mean + 3 sigma
* (bench sw): the margin covers the weak-inversion spread of both devices
XSRPn vrefp p2p bp vss sg13_lv_nmos w=8u l=0.13u
XSRPp vrefp p2p_b bp vdd sg13_lv_pmos w=8u l=0.13u
* VREFN switch at 0.05 V: NMOS strongly on; 2/0.13 is well under 1 kohm
XSRN vrefn p2n bp vss sg13_lv_nmos w=2u l=0.13u
* ---- Cs1 top plate ts: VCM in P1, vg in P2 ----
* P1 to VCM: 2/0.13 (1.4 kohm at 0.3 V, ss/-20 C) keeps the sampling time constant short
XSTV ts p1 vcm vss sg13_lv_nmos w=2u l=0.13u
* P2 to vg: 1/0.13 (about 3 kohm; 0.7 ns with 245 fF, far above the loop's bandwidth); small, so
* its channel charge into the summing node at the end of P2 stays near 1 fC, a fixed offset
XSTG ts p2 vg vss sg13_lv_nmos w=1u l=0.13u
* ---- Cf top plate tf: VCM in P1, vg2 in P2 ----
* Cf is 45 fF: 0.5/0.13 (about 6 kohm) gives 0.3 ns
XSFV tf p1 vcm vss sg13_lv_nmos w=0.5u l=0.13u
XSFG tf p2 vg2 vss sg13_lv_nmos w=0.5u l=0.13u
* ---- CX1 to x1 in P1: 1/0.13 (about 14 kohm at 0.45 V, ss/-20 C): 1.4 ns with 100 fF ----
XSX1 cx p1 vo vss sg13_lv_nmos w=1u l=0.13u
* ---- reset: short Ci1 (vg to vo), the OTA then in unity feedback at VCM ----
* 1/0.13: about 3 kohm at 0.3 V, a zero far above the reset loop's crossing
XSRST vg rst vo vss sg13_lv_nmos w=1u l=0.13u
.ends sc1
