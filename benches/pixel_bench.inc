* The pixel side of the whole-column benches: the pixel, the 599 other pixels and the photodiode.
.include offpix.inc
* off pixels' photodiodes just reset, where their select devices leak most
xpix pd vrst rst_n sel colfar vdd 0 pixel
xoff pdoff vrst 0 colfar 0 offpix
vpdoff pdoff 0 0.99
cpd pd 0 10f
iph pd 0 {iph}
idark pd 0 {idark}
