.subckt integ2 x1 vcm vx y vg2 vbp p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b rst vdd vss
* y += a2 (x1 - VX) in P2; vg2 exported for sc1's feedforward Cf
XOTA vcm vg2 y vbp vdd vss ota2
XSC x1 vcm vx vg2 y p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b rst vdd vss sc2
.ends integ2
