* integ1: the first integrator, ota1 with its switched-capacitor network sc1.
* x1 (ota1 output) += a1 (VIN - VREF) in P2, a1 = 0.25; Cf's charge goes to vg2 (ota2's summing
* node) in P2. The cells ota1 and sc1 are supplied by the including deck (signoff or a bench).
.subckt integ1 vin vrefp vrefn vcm x1 vg2 vbp p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b p2p p2p_b p2n
+ p2n_b rst vdd vss
XOTA vcm vg x1 vbp vdd vss ota1
XSC vin vrefp vrefn vcm vg x1 vg2 p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b p2p p2p_b p2n p2n_b rst vdd
+ vss sc1
.ends integ1
