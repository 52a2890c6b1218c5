.subckt clkgen clk q p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b p2p p2p_b p2n p2n_b cmp cmp_b dclk dclk_b vdd vss
*** input: ckb = not CLK, ck = CLK (unit inverters; CLK comes through 200 ohm)
XI0P ckb clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XI0N ckb clk vss vss sg13_lv_nmos w=0.5u l=0.13u
XI1P ck ckb vdd vdd sg13_lv_pmos w=1u l=0.13u
XI1N ck ckb vss vss sg13_lv_nmos w=0.5u l=0.13u
* ckd = not CLK and ckd2 = CLK, two gates later: the NORs take these, so P1 falls four gates
* after CLK falls while CMP (on ckb) falls after two: the strobe ends inside P1 at every corner
XI2P ckd ck vdd vdd sg13_lv_pmos w=1u l=0.13u
XI2N ckd ck vss vss sg13_lv_nmos w=0.5u l=0.13u
XI3P ckd2 ckd vdd vdd sg13_lv_pmos w=1u l=0.13u
XI3N ckd2 ckd vss vss sg13_lv_nmos w=0.5u l=0.13u
*** branch 1 (P1): n1 = NOR(ckd, f2), f2 = internal copy of P2D
* NOR2: series PMOS 2/0.13 (two in series), parallel NMOS 0.5/0.13
XG1P1 g1m ckd vdd vdd sg13_lv_pmos w=2u l=0.13u
XG1P2 n1 f2 g1m vdd sg13_lv_pmos w=2u l=0.13u
XG1N1 n1 ckd vss vss sg13_lv_nmos w=0.5u l=0.13u
XG1N2 n1 f2 vss vss sg13_lv_nmos w=0.5u l=0.13u
* a1 = not n1 (unit)
XA1P a1 n1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XA1N a1 n1 vss vss sg13_lv_nmos w=0.5u l=0.13u
* P1 output (phase driver) and p1i (internal copy, drives the delay line and the CMP RC)
* phase drivers 2/0.13 and 1/0.13: 20-40 fF of switch gates
XP1P p1 a1 vdd vdd sg13_lv_pmos w=2u l=0.13u
XP1N p1 a1 vss vss sg13_lv_nmos w=1u l=0.13u
XB1P p1_b p1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XB1N p1_b p1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XQ1P p1i a1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XQ1N p1i a1 vss vss sg13_lv_nmos w=0.5u l=0.13u
* delay line, L = 3u: ~1 ns a stage at ff/-20 C, gap >= 2 ns
XD1AP d1a p1i vdd vdd sg13_lv_pmos w=1u l=3u
XD1AN d1a p1i vss vss sg13_lv_nmos w=0.5u l=3u
XD1BP d1b d1a vdd vdd sg13_lv_pmos w=1u l=3u
XD1BN d1b d1a vss vss sg13_lv_nmos w=0.5u l=3u
* e1 = not d1b (unit, squares the slow edge); P1D output and f1 (feedback copy to branch 2)
XE1P e1 d1b vdd vdd sg13_lv_pmos w=1u l=0.13u
XE1N e1 d1b vss vss sg13_lv_nmos w=0.5u l=0.13u
XPD1P p1d e1 vdd vdd sg13_lv_pmos w=2u l=0.13u
XPD1N p1d e1 vss vss sg13_lv_nmos w=1u l=0.13u
XBD1P p1d_b p1d vdd vdd sg13_lv_pmos w=1u l=0.13u
XBD1N p1d_b p1d vss vss sg13_lv_nmos w=0.5u l=0.13u
XF1P f1 e1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XF1N f1 e1 vss vss sg13_lv_nmos w=0.5u l=0.13u
*** branch 2 (P2): n2 = NOR(ckd2, f1), the mirror image of branch 1
XG2P1 g2m ckd2 vdd vdd sg13_lv_pmos w=2u l=0.13u
XG2P2 n2 f1 g2m vdd sg13_lv_pmos w=2u l=0.13u
XG2N1 n2 ckd2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XG2N2 n2 f1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XA2P a2 n2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XA2N a2 n2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XP2P p2 a2 vdd vdd sg13_lv_pmos w=2u l=0.13u
XP2N p2 a2 vss vss sg13_lv_nmos w=1u l=0.13u
XB2P p2_b p2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XB2N p2_b p2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XQ2P p2i a2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XQ2N p2i a2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XD2AP d2a p2i vdd vdd sg13_lv_pmos w=1u l=3u
XD2AN d2a p2i vss vss sg13_lv_nmos w=0.5u l=3u
XD2BP d2b d2a vdd vdd sg13_lv_pmos w=1u l=3u
XD2BN d2b d2a vss vss sg13_lv_nmos w=0.5u l=3u
XE2P e2 d2b vdd vdd sg13_lv_pmos w=1u l=0.13u
XE2N e2 d2b vss vss sg13_lv_nmos w=0.5u l=0.13u
XPD2P p2d e2 vdd vdd sg13_lv_pmos w=2u l=0.13u
XPD2N p2d e2 vss vss sg13_lv_nmos w=1u l=0.13u
XBD2P p2d_b p2d vdd vdd sg13_lv_pmos w=1u l=0.13u
XBD2N p2d_b p2d vss vss sg13_lv_nmos w=0.5u l=0.13u
XF2P f2 e2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XF2N f2 e2 vss vss sg13_lv_nmos w=0.5u l=0.13u
*** P2P = P2D and q, P2N = P2D and not q (NAND2: series NMOS 1/0.13, parallel PMOS 1/0.13)
XQBP qb q vdd vdd sg13_lv_pmos w=1u l=0.13u
XQBN qb q vss vss sg13_lv_nmos w=0.5u l=0.13u
XH1P1 y5 f2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XH1P2 y5 q vdd vdd sg13_lv_pmos w=1u l=0.13u
XH1N1 y5 f2 h1m vss sg13_lv_nmos w=1u l=0.13u
XH1N2 h1m q vss vss sg13_lv_nmos w=1u l=0.13u
XPPP p2p y5 vdd vdd sg13_lv_pmos w=2u l=0.13u
XPPN p2p y5 vss vss sg13_lv_nmos w=1u l=0.13u
XBPP p2p_b p2p vdd vdd sg13_lv_pmos w=1u l=0.13u
XBPN p2p_b p2p vss vss sg13_lv_nmos w=0.5u l=0.13u
XH2P1 y6 f2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XH2P2 y6 qb vdd vdd sg13_lv_pmos w=1u l=0.13u
XH2N1 y6 f2 h2m vss sg13_lv_nmos w=1u l=0.13u
XH2N2 h2m qb vss vss sg13_lv_nmos w=1u l=0.13u
XPNP p2n y6 vdd vdd sg13_lv_pmos w=2u l=0.13u
XPNN p2n y6 vss vss sg13_lv_nmos w=1u l=0.13u
XBNP p2n_b p2n vdd vdd sg13_lv_pmos w=1u l=0.13u
XBNN p2n_b p2n vss vss sg13_lv_nmos w=0.5u l=0.13u
*** CMP: p1i -> driver -> R (rppd) -> C (cap_cmim) -> threshold inverter s (P1 delayed ~7 ns)
* RC: rppd 0.5 um wide (about 95 kohm) into 8.1 x 8.1 um cap_cmim (about 100 fF): 0.69 RC + gates
* an RC, not gates: it tracks over corners better
XRD0P rdrv p1i vdd vdd sg13_lv_pmos w=1u l=0.13u
XRD0N rdrv p1i vss vss sg13_lv_nmos w=0.5u l=0.13u
XRC rdrv rc vss rppd w=0.5u l=158u
XCC rc vss cap_cmim w=8.1u l=8.1u
XS1P s rc vdd vdd sg13_lv_pmos w=1u l=0.13u
XS1N s rc vss vss sg13_lv_nmos w=0.5u l=0.13u
XS2P sb s vdd vdd sg13_lv_pmos w=1u l=0.13u
XS2N sb s vss vss sg13_lv_nmos w=0.5u l=0.13u
* CMP = NOR(ckb, sb): high while CLK is high and the delayed P1 is high; drives the strobe
* directly (series PMOS 4/0.13, NMOS 1/0.13), so it falls one gate after CLK, before P1 falls
XG3P1 g3m ckb vdd vdd sg13_lv_pmos w=4u l=0.13u
XG3P2 cmp sb g3m vdd sg13_lv_pmos w=4u l=0.13u
XG3N1 cmp ckb vss vss sg13_lv_nmos w=1u l=0.13u
XG3N2 cmp sb vss vss sg13_lv_nmos w=1u l=0.13u
XBCP cmp_b cmp vdd vdd sg13_lv_pmos w=1u l=0.13u
XBCN cmp_b cmp vss vss sg13_lv_nmos w=0.5u l=0.13u
*** DCLK = not CLK: ckb -> two unit-ish inverters (drives the decimator's clock pin)
XK1P k1 ckb vdd vdd sg13_lv_pmos w=1u l=0.13u
XK1N k1 ckb vss vss sg13_lv_nmos w=0.5u l=0.13u
XK2P dclk k1 vdd vdd sg13_lv_pmos w=2u l=0.13u
XK2N dclk k1 vss vss sg13_lv_nmos w=1u l=0.13u
XBKP dclk_b dclk vdd vdd sg13_lv_pmos w=1u l=0.13u
XBKN dclk_b dclk vss vss sg13_lv_nmos w=0.5u l=0.13u
*** wire-load estimates: 1 fF on each short internal net, 3 fF on each output (to the cell edge)
XW01 ckb vss cparasitic c=2f
XW02 ck vss cparasitic c=2f
XW03 n1 vss cparasitic c=1f
XW04 a1 vss cparasitic c=1f
XW05 p1i vss cparasitic c=1f
XW06 d1a vss cparasitic c=1f
XW07 d1b vss cparasitic c=1f
XW08 e1 vss cparasitic c=1f
XW09 f1 vss cparasitic c=2f
XW10 n2 vss cparasitic c=1f
XW11 a2 vss cparasitic c=1f
XW12 p2i vss cparasitic c=1f
XW13 d2a vss cparasitic c=1f
XW14 d2b vss cparasitic c=1f
XW15 e2 vss cparasitic c=1f
XW16 f2 vss cparasitic c=2f
XW17 y5 vss cparasitic c=1f
XW18 y6 vss cparasitic c=1f
XW19 qb vss cparasitic c=1f
XW20 rdrv vss cparasitic c=1f
XW21 s vss cparasitic c=1f
XW22 sb vss cparasitic c=1f
XW23 k1 vss cparasitic c=1f
XW24 ckd vss cparasitic c=1f
XW25 ckd2 vss cparasitic c=1f
XW31 p1 vss cparasitic c=3f
XW32 p1_b vss cparasitic c=3f
XW33 p1d vss cparasitic c=3f
XW34 p1d_b vss cparasitic c=3f
XW35 p2 vss cparasitic c=3f
XW36 p2_b vss cparasitic c=3f
XW37 p2d vss cparasitic c=3f
XW38 p2d_b vss cparasitic c=3f
XW39 p2p vss cparasitic c=3f
XW40 p2p_b vss cparasitic c=3f
XW41 p2n vss cparasitic c=3f
XW42 p2n_b vss cparasitic c=3f
XW43 cmp vss cparasitic c=3f
XW44 cmp_b vss cparasitic c=3f
XW45 dclk vss cparasitic c=3f
XW46 dclk_b vss cparasitic c=3f
.ends clkgen
