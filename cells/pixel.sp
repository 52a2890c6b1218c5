* pixel: 3T pixel; the photodiode (junction, photocurrent, dark current) is the bench's.
* PD holds its charge for 66 ms (DR5): each size is set by PD-node leakage first.
.subckt pixel pd vrst rst_n sel col vdd vss
* reset: thick oxide against leakage, bulk on vrst
* W = 0.15u (active minimum): least channel charge on PD when rst_n rises
* L = 2u: off current; rst_n's high level is vrow, at least 0.35 V above vrst
XMR pd rst_n vrst vrst sg13_hv_pmos w=0.15u l=2u
* source follower, drain on vrst (unselected gate current)
* L = 0.13u: selected gate current grows with L; W = 1.2u: 1/f 86 uV in DCMS,
* PD-node current 0.30 fA at ff/27 C, COL 0.25-0.45 V at every corner
XMSF vrst pd ns vss sg13_lv_nmos w=1.2u l=0.13u
* select: W = 0.4u: its overlap sets where the unselected SF source floats,
* and so the SF gate's tunnelling noise on PD (noise 248 uV at ff; COL 0.255 V at ss)
* L = 0.3u: lower Vt than 0.13u, stays in triode at ss/-20 C (SF gain 0.60 at the dark level)
XMSEL ns sel col vss sg13_lv_nmos w=0.4u l=0.3u
* wire-load estimates
XW1 pd vss cparasitic c=1f
XW2 ns vss cparasitic c=1f
.ends pixel
