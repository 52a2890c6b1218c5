* The column's 599 other pixels as the column line sees them: SF and select as kit devices with the
* kit's own multiplier (never m= on the project's pixel); tools/offpix_check.sh shows it equal to
* 599 instances. Their 599 source nodes are one node, since they sit at one level.
.subckt offpix pd vrst sel col vss
XMSF vrst pd ns vss sg13_lv_nmos w=1.2u l=0.13u m=599
XMSEL ns sel col vss sg13_lv_nmos w=0.4u l=0.3u m=599
XW2 ns vss cparasitic c=599f
.ends offpix
