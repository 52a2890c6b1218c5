* mimcol column: everything below the column line, as one level above the leaf cells.
* colsink (pixel bias and the OTAs' bias), the first integrator (ota1 + sc1), the second (ota2 +
* sc2), the comparator and the clock generator. The bench adds the pixel, the off pixels, the
* column wire, the photodiode, the sources and the decimator.
* Ports: col    column line (pixel output, sink, ADC input)
*        vrefp vrefn vcm  bench references;  vcmc  VCM on its own line, the comparator's reference
*        iref   1 uA bias current in
*        clk    5 MHz clock in;  rst  integrator reset (active high)
*        q      comparator decision (to the decimator);  dclk  decimator clock (CLK inverted)
* The leaf cells are not included here: signoff supplies them, and benches include them.
.subckt column col vdd vss vrefp vrefn vcm vcmc iref clk rst q dclk
xsink col iref vbn vbp vss vdd colsink
xi1 col vrefp vrefn vcm x1 vg2 vbp p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b p2p p2p_b p2n p2n_b rst vdd vss integ1
xi2 x1 vcm y vg2 vbp p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b rst vdd vss integ2
* comparator reference on its own unswitched line: P1D's bottom-plate jump kicks the switched VCM
* line 1-3 ns before the strobe (R3-2)
xcmp y vcmc cmp q qb vdd vss comparator
xclk clk q p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b p2p p2p_b p2n p2n_b cmp cmp_b dclk dclk_b vdd vss clkgen
.ends column
