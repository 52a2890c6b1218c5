.subckt pixel pd vrst rst_n sel col vdd vss
* reset: thick oxide against leakage, bulk on vrst
* W = 0.15u (active minimum): least channel charge on PD when rst_n rises
* L = 2u: off current; rst_n's high level is vrow, at least 0.35 V above vrst
XMR pd rst_n vrst vrst sg13_hv_pmos w=0.15u l=2u
* source follower, drain on vrst (unselected gate current)
* L = 0.13u: selected gate current grows with L and VGS
* W = 1.2u: 1/f 95 uV in DCMS (the 100 uV line); its gate overlaps
* conduct 86 fA/V at ff/27 C: 398 uV at COL (Johnson, held 66 ms)
XMSF vrst pd ns vss sg13_lv_nmos w=1.2u l=0.13u
* select: W = 0.4u: its leakage sets where the unselected SF source floats
* L = 0.3u: lower Vt than 0.13u, stays in triode at ss/-20 C (SF gain 0.60 at the dark level)
XMSEL ns sel col vss sg13_lv_nmos w=0.4u l=0.3u
* wire-load estimates
XW1 pd vss cparasitic c=1f
XW2 ns vss cparasitic c=1f
.ends pixel
