* The pixel side of the whole-column benches dcms64 and col255: the pixel, the 599 off pixels (one
* instance, m = 599; their photodiodes held at 0.99 V, just reset, where their select devices leak
* most), and the photodiode model: 10 fF junction, photocurrent {iph}, dark current {idark}.
xpix pd vrst rst_n sel colfar vdd 0 pixel
xoff pdoff vrst vdd 0 colfar vdd 0 pixel m=599
vpdoff pdoff 0 0.99
cpd pd 0 10f
iph pd 0 {iph}
idark pd 0 {idark}
