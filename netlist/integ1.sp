.subckt integ1 vin vrefp vrefn vcm vx x1 vg2 vbp p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b p2p p2p_b
+ p2n p2n_b rst vdd vss
* x1 += a1 (VIN - VREF) in P2 about VX; Cf's charge to vg2 (ota2's summing node)
XOTA vcm vg x1 vbp vdd vss ota1
XSC vin vrefp vrefn vcm vx vg x1 vg2 p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b p2p p2p_b p2n p2n_b rst
+ vdd vss sc1
.ends integ1
