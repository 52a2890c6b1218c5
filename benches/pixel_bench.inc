* The pixel side of the whole-column benches dcms64 and col255: the pixel, the column's 599 other
* pixels (offpix.inc: kit devices with the kit's multiplier; their photodiodes held at 0.99 V, just
* reset, where their select devices leak most), and the photodiode model: 10 fF junction,
* photocurrent {iph}, dark current {idark}.
.include offpix.inc
xpix pd vrst rst_n sel colfar vdd 0 pixel
xoff pdoff vrst 0 colfar 0 offpix
vpdoff pdoff 0 0.99
cpd pd 0 10f
iph pd 0 {iph}
idark pd 0 {idark}
