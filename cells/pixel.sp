* pixel: 3T pixel (the photodiode, its photocurrent, dark current and 10 fF junction are the bench's).
* The PD node must hold its charge for 66 ms (DR5), so every size here is set by leakage first:
* sweeps of the kit's models at tt/27 C, ff/85 C and ss/-20 C, PD held at 0.99 V and 0.85 V.
.subckt pixel pd vrst rst_n sel col vdd vss
* MR: reset, thick-oxide sg13_hv_pmos (0.03 fA-class off current against ~20 fA for sg13_lv),
* vrst -> pd, gate rst_n (reset while low). Sized by leakage against charge injection: its channel
* charge lands on PD when rst_n rises, and at W/L = 0.3/4 um it lifted PD by 0.1 V at ff and put
* COL at 0.48 V (above the 0.45 V limit). W = 0.15 um, the active minimum (off current, drain
* junction and channel charge all scale with W); L = 2 um (off current at ff/85 C/1.32 V 1.4 fA
* at L = 2 um against 6.9 fA at 0.45 um; at 1.08 V rst_n's off level is only 80 mV above VRST and
* the off current is tens of fA whatever the length: see the pixleak rows). Bulk on vrst: bulk
* on vdd added junction leakage (16 fA at ff/85 C/1.32 V). A stack of two devices gained nothing.
* Reset still takes PD to VRST well inside the 1 us RST_N pulse at ss/-20 C.
XMR pd rst_n vrst vrst sg13_hv_pmos w=0.15u l=2u
* MSF: source follower, sg13_lv_nmos, drain on VRST (unselected gate leakage 0.24 fA against 1.9 fA
* with the drain on VDD), L = 0.13 um (selected gate current grows with L: 160 fA at 1/0.13 against
* 560 fA at 0.5/0.26 of equal area); W = 1 um for 1/f (99 uV through the DCMS transfer at 1/0.13,
* the budget's 100 uV line; 0.5 um would give about 140 uV). At 10 uA: VGS ~ 0.6 V with body
* effect, COL 0.36 V after reset at tt (0.29 V at ss, 0.43 V at ff; pixcol).
XMSF vrst pd ns vss sg13_lv_nmos w=1u l=0.13u
* MSEL: select, sg13_lv_nmos, gate sel; W = 1 um, L = 0.13 um: ~20 mV drop at 10 uA, and off
* (VGS = -COL) its leakage onto COL from the 599 other pixels of the column is negligible
XMSEL ns sel col vss sg13_lv_nmos w=1u l=0.13u
* wire-load estimates: PD's metal inside the pixel, and the short SF-select node
XW1 pd vss cparasitic c=1f
XW2 ns vss cparasitic c=1f
.ends pixel
