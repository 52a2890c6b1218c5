.subckt comparator inp inn clk q qb vdd vss
* off in reset: NMOS at L = 0.13u, PMOS at L >= 0.5u (kit lv leakage against L, idle current)
* ---- strobe: trk (switches), ckd, enb (tail and resets) ----
* trk: fast fall (NMOS 0.3/0.13), slow rise (PMOS 0.5/2 into 5 fF): switches close ~2 ns after
* the latch is reset
XDAP trk clk vdd vdd sg13_lv_pmos w=0.5u l=2u
XDAN trk clk vss vss sg13_lv_nmos w=0.3u l=0.13u
XCD trk vss cap_cmim w=1.8u l=1.8u
* ckd = not trk: tail on one gate after the switches open
XDBP ckd trk vdd vdd sg13_lv_pmos w=1u l=0.5u
XDBN ckd trk vss vss sg13_lv_nmos w=0.3u l=0.13u
* enb = nand(clk, ckd): ~25 fF of gates in 1 ns; series NMOS leak least
XEN1 enb ckd en vss sg13_lv_nmos w=0.6u l=0.13u
XEN2 en clk vss vss sg13_lv_nmos w=0.6u l=0.13u
XEP1 enb clk vdd vdd sg13_lv_pmos w=1u l=0.5u
XEP2 enb ckd vdd vdd sg13_lv_pmos w=1u l=0.5u
* ---- sampling switches and hold capacitors ----
* 0.3/0.13: tau 1.7 ns at ss/-20 C; small, for 1.7 mV of charge on y at ff
XSP gp trk inp vss sg13_lv_nmos w=0.3u l=0.13u
XSN gn trk inn vss sg13_lv_nmos w=0.3u l=0.13u
* 20 fF each, equal: 0.3 % mismatch, 0.6 mV of the 0.2 V common-mode kick
XCP gp vss cap_cmim w=3.6u l=3.6u
XCN gn vss cap_cmim w=3.6u l=3.6u
* ---- StrongARM ----
* tail, 2/1: a few uA for a 20 ns decision, 0.3 nA off at ff/85 C
XMT t enb vdd vdd sg13_lv_pmos w=2u l=1u
* input pair, W*L = 4 um2: sigma(dVT) 1.1 mV; bulk on vdd, a fixed plate under floating gates
XM1 x1 gp t vdd sg13_lv_pmos w=8u l=0.5u
XM2 x2 gn t vdd sg13_lv_pmos w=8u l=0.5u
* cross-coupled PMOS, L = 0.25 um (mismatch)
XM3 o1 o2 x1 vdd sg13_lv_pmos w=2u l=0.25u
XM4 o2 o1 x2 vdd sg13_lv_pmos w=2u l=0.25u
* cross-coupled NMOS 2/0.5: 3.9 mV sigma before the pair's gain
XM5 o1 o2 vss vss sg13_lv_nmos w=2u l=0.5u
XM6 o2 o1 vss vss sg13_lv_nmos w=2u l=0.5u
* reset switches: ~1 ns to clear a few fF
XR1 x1 enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XR2 x2 enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XR3 o1 enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XR4 o2 enb vss vss sg13_lv_nmos w=0.5u l=0.13u
* tail reset: t back to its state at the switches' opening, so gp/gn return to their samples
XR5 t enb vss vss sg13_lv_nmos w=0.5u l=0.13u
* buffers o -> so, equal loads on o1 and o2
XB1P so1 o1 vdd vdd sg13_lv_pmos w=1u l=0.5u
XB1N so1 o1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XB2P so2 o2 vdd vdd sg13_lv_pmos w=1u l=0.5u
XB2N so2 o2 vss vss sg13_lv_nmos w=0.3u l=0.13u
* NAND SR latch: holds q strobe to strobe; ~10 fF load in under 1 ns
XQP1 q so2 vdd vdd sg13_lv_pmos w=1u l=0.5u
XQP2 q qb vdd vdd sg13_lv_pmos w=1u l=0.5u
XQN1 q so2 nq vss sg13_lv_nmos w=0.5u l=0.13u
XQN2 nq qb vss vss sg13_lv_nmos w=0.5u l=0.13u
XBP1 qb so1 vdd vdd sg13_lv_pmos w=1u l=0.5u
XBP2 qb q vdd vdd sg13_lv_pmos w=1u l=0.5u
XBN1 qb so1 nqb vss sg13_lv_nmos w=0.5u l=0.13u
XBN2 nqb q vss vss sg13_lv_nmos w=0.5u l=0.13u
* ---- estimated wire loads ----
XW1 t vss cparasitic c=1f
XW2 x1 vss cparasitic c=1f
XW3 x2 vss cparasitic c=1f
XW4 o1 vss cparasitic c=1f
XW5 o2 vss cparasitic c=1f
XW6 enb vss cparasitic c=1f
XW7 q vss cparasitic c=2f
XW8 qb vss cparasitic c=2f
XW10 ckd vss cparasitic c=1f
XW11 trk vss cparasitic c=1f
XW12 gp vss cparasitic c=1f
XW13 gn vss cparasitic c=1f
.ends comparator
