* integ2: the second integrator, ota2 with its switched capacitors sc2 (cells supplied by the
* includer). x1 is ota1's output, y the integrator's output (to the comparator), vg2 ota2's
* summing node (exported: sc1's feedforward Cf dumps into it in P2).
.subckt integ2 x1 vcm y vg2 vbp p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b rst vdd vss
XOTA vcm vg2 y vbp vdd vss ota2
XSC x1 vcm vg2 y p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b rst vdd vss sc2
.ends integ2
