.subckt column col vdd vss vrefp vrefn vcm vcmc vx iref clk rst q dclk
* pixel bias and the OTAs' bias
xsink col iref vbn vbp vss vdd colsink
xi1 col vrefp vrefn vcm vx x1 vg2 vbp p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b p2p p2p_b p2n p2n_b rst
+ vdd vss integ1
xi2 x1 vcm vx y vg2 vbp p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b rst vdd vss integ2
* comparator reference on its own unswitched line: P1D's bottom-plate jump kicks the switched VCM
* line 1-3 ns before the strobe (R3-2)
xcmp y vcmc cmp q qb vdd vss comparator
xclk clk q p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b p2p p2p_b p2n p2n_b cmp cmp_b dclk dclk_b vdd vss clkgen
.ends column
