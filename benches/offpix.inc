* offpix: the column's 599 other pixels, unselected, as the column line sees them (R3-5): the
* source follower and select of cells/pixel.sp (same devices and sizes) as kit devices with the
* kit's own multiplier, never m= on the project's pixel. Their reset switches and photodiodes touch
* no net of the column and are left out; the 599 source nodes are one node, since they sit at one
* level. tools/offpix599.py writes the same column as 599 pixel instances, and
* tools/offpix_check.sh shows both equal on COL (doc/crossings.md).
.subckt offpix pd vrst sel col vss
XMSF vrst pd ns vss sg13_lv_nmos w=1.2u l=0.13u m=599
XMSEL ns sel col vss sg13_lv_nmos w=0.4u l=0.3u m=599
XW2 ns vss cparasitic c=599f
.ends offpix
