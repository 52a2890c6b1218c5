* comparator: PMOS-input StrongARM latch and a NAND SR latch, behind two sampling switches.
* q = 1 when inp > inn.
* Kickback: the StrongARM's pair gates take a burst of charge when the tail turns on (the tail
* node t and the channels charge through Cgs) and when it turns off (drains reset through Cgd).
* On the loop's y (ota2's output, a high-impedance node in P1) that moved y by +130 / -150 mV
* while the decision was being taken. So the pair's gates gp, gn sit behind NMOS switches, each
* with an equal capacitor to vss: the switches track inp and inn while clk is low and open before
* the tail turns on; the kick then lands on the two equal isolated nodes as common mode, and
* since every node coupled to them is back in its reset state when the switches close again,
* charge conservation returns gp and gn to the sampled levels: y sees only the switches' own
* channel charge and overlap (about 1 mV).
* Timing (clk is the only timing input):
*   trk (switch gates, high = tracking) = not clk, falling fast on clk's rise and rising slowly
*         (about 2 ns) after clk's fall;
*   ckd = not trk: clk delayed on its rise by two gates;
*   enb = nand(clk, ckd): tail on (and resets off) while clk and ckd are high: on only after ckd
*         has risen, off one gate after clk falls.
* So the switches open about 0.5 ns before the tail turns on, and close about 2 ns after the tail
* is off and the reset switches have cleared the latch: the two never overlap, on either edge.
* Evaluation (enb low): tail on, the latch resolves; reset (enb high): tail off, five NMOS pull
* the tail t, the pair's drains x1/x2 and the latch outputs o1/o2 to vss. No path from vdd to vss
* is ever on with clk low: no static current. The inputs sit at 0.18-0.42 V, so the pair is PMOS
* (|VGS| of 0.5 V or more in evaluation, after gp and gn have risen with t) and the switches are
* NMOS.
* Polarity: inp > inn gives less current on the inp side (M1), so o2 (inn side) rises first and
* wins; so2 = not o2 falls and sets q through the NAND latch. The SR latch holds q and qb from one
* strobe to the next (both o1/o2 low in reset give so1 = so2 = 1: hold).
* Nets: trk switch gates (track while high); ckd clock delayed on its rise; enb tail and reset gates;
* gp/gn pair gates (sampled inputs); t tail; x1/x2 pair drains; o1/o2 latch outputs; so1/so2
* set/reset (active low).
.subckt comparator inp inn clk q qb vdd vss
* Leakage (idle current, ff/85 C/1.32 V): this kit's lv NMOS leaks more off at longer L (reverse
* short-channel effect: 1.9 nA/um at L = 0.13 um, 13 nA/um at 0.5 um, VDS = 1.32 V), its lv PMOS
* less (4.3 nA/um at 0.13 um, 0.33 nA/um at 0.5 um). So every NMOS that stands off against the
* full supply in reset is narrow at L = 0.13 um and every such PMOS is at L = 0.5 um or longer.
* ---- clock: track (trk) and evaluate (enb) ----
* trk (switch gates): falls within a gate delay of clk's rise but rises about 2 ns after clk's
* fall. trk = not clk through a fast NMOS 0.3/0.13 and a weak PMOS 0.5/2 um (long: slow, and
* leaks least) into a 5 fF cap_cmim. ckd = not trk (PMOS 1/0.5, NMOS 0.3/0.13) rises one gate
* after trk falls. So the tail turns on about 0.5 ns after the switches open, and the switches
* close about 2 ns after the tail turns off, once the reset switches have cleared x1, x2, o1, o2
* and t
XDAP trk clk vdd vdd sg13_lv_pmos w=0.5u l=2u
XDAN trk clk vss vss sg13_lv_nmos w=0.3u l=0.13u
XCD trk vss cap_cmim w=1.8u l=1.8u
XDBP ckd trk vdd vdd sg13_lv_pmos w=1u l=0.5u
XDBN ckd trk vss vss sg13_lv_nmos w=0.3u l=0.13u
* enb = nand(clk, ckd): drives the tail gate and the five reset gates (about 25 fF, 1 ns, as the
* single clock inverter did before); series NMOS 0.6/0.13 (two in series: fast enough to turn
* the tail on, and they leak least off), parallel PMOS 1/0.5 (leakage)
XEN1 enb ckd en vss sg13_lv_nmos w=0.6u l=0.13u
XEN2 en clk vss vss sg13_lv_nmos w=0.6u l=0.13u
XEP1 enb clk vdd vdd sg13_lv_pmos w=1u l=0.5u
XEP2 enb ckd vdd vdd sg13_lv_pmos w=1u l=0.5u
* ---- sampling switches and capacitors ----
* NMOS 0.3/0.13: about 50 kohm at 0.42 V at ss/-20 C/1.08 V (7 kohm for 2/0.13, DR6), so the
* gate node (about 35 fF) tracks with tau = 1.7 ns against a 95 ns P2 and 10 ns of P1 before the
* strobe; small, because its gate overlap and half its channel charge go to y when it opens:
* 0.5/0.13 moved y by 2.9 mV at ff/85 C/1.32 V, 0.3/0.13 by 1.7 mV; L = 0.13 um leaks least
* (see above) while it holds
XSP gp trk inp vss sg13_lv_nmos w=0.3u l=0.13u
XSN gn trk inn vss sg13_lv_nmos w=0.3u l=0.13u
* hold capacitors: 20 fF cap_cmim each (3.6 x 3.6 um, top plate on the gate node), beside the
* pair's gate capacitance; the common-mode kick (gp and gn rise by about 0.2 V while t rises)
* divides between them, so the two halves must be equal: 1 %um / 3.6 um = 0.3 % mismatch per
* capacitor, 0.6 mV of 0.2 V. More capacitance would lower that rise (and speed the decision:
* 6.9 ns at ss/-20 C/1.08 V) but loads ota2's output in P2
XCP gp vss cap_cmim w=3.6u l=3.6u
XCN gn vss cap_cmim w=3.6u l=3.6u
* ---- StrongARM ----
* tail switch: on while enb is low; 2/1 um: a few uA is plenty for a 20 ns decision, keeps the
* pair in moderate inversion (more gain before the latch: less latch offset) and leaks 0.3 nA off
* at ff/85 C
XMT t enb vdd vdd sg13_lv_pmos w=2u l=1u
* input pair: W*L = 4 um2 each, sigma(dVT) = 2.2 mV um / sqrt(4 um2) = 1.1 mV; bulk on vdd, not
* on t: with the gates floating, a well on t (which rises from 0 to about vdd - 0.1 V) pulled gp
* and gn up through the gate-to-well capacitance by 0.4 V, and at ss/-20 C/1.08 V the pair was left
* with 0.35 V of |VGS| (40 ns decision); on vdd the well is a fixed plate (6.7 ns). Body effect is
* small: t sits 0.05-0.1 V below vdd while the pair conducts
XM1 x1 gp t vdd sg13_lv_pmos w=8u l=0.5u
XM2 x2 gn t vdd sg13_lv_pmos w=8u l=0.5u
* cross-coupled PMOS on the pair's drains: regeneration from the top; L = 0.25 um (mismatch)
XM3 o1 o2 x1 vdd sg13_lv_pmos w=2u l=0.25u
XM4 o2 o1 x2 vdd sg13_lv_pmos w=2u l=0.25u
* cross-coupled NMOS: 2/0.5 um, 3.9 mV um / 1 um = 3.9 mV, divided by the pair's gain before
* regeneration at the input
XM5 o1 o2 vss vss sg13_lv_nmos w=2u l=0.5u
XM6 o2 o1 vss vss sg13_lv_nmos w=2u l=0.5u
* reset switches (enb high): minimum devices, about 1 ns to clear a few fF
XR1 x1 enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XR2 x2 enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XR3 o1 enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XR4 o2 enb vss vss sg13_lv_nmos w=0.5u l=0.13u
* tail reset: t (the pair's sources) to vss with the others, so that every
* node coupled to gp and gn is in the same state when the switches close as when they opened
* (left floating, t sat at 0.23 V after a long reset but at 0.6-0.8 V 1 ns after the strobe,
* and gp came back 22 mV high); it forms an inverter with the tail switch, both on enb
XR5 t enb vss vss sg13_lv_nmos w=0.5u l=0.13u
* buffers o -> so (inverters, equal loads on o1 and o2; PMOS 1/0.5, NMOS 0.3/0.13: leakage)
XB1P so1 o1 vdd vdd sg13_lv_pmos w=1u l=0.5u
XB1N so1 o1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XB2P so2 o2 vdd vdd sg13_lv_pmos w=1u l=0.5u
XB2N so2 o2 vss vss sg13_lv_nmos w=0.3u l=0.13u
* NAND SR latch: q = nand(so2, qb), qb = nand(so1, q); drives clkgen's q input and the
* decimator's input bridge (about 10 fF) in under 1 ns; PMOS 1/0.5, NMOS 0.5/0.13 (leakage)
XQP1 q so2 vdd vdd sg13_lv_pmos w=1u l=0.5u
XQP2 q qb vdd vdd sg13_lv_pmos w=1u l=0.5u
XQN1 q so2 nq vss sg13_lv_nmos w=0.5u l=0.13u
XQN2 nq qb vss vss sg13_lv_nmos w=0.5u l=0.13u
XBP1 qb so1 vdd vdd sg13_lv_pmos w=1u l=0.5u
XBP2 qb q vdd vdd sg13_lv_pmos w=1u l=0.5u
XBN1 qb so1 nqb vss sg13_lv_nmos w=0.5u l=0.13u
XBN2 nqb q vss vss sg13_lv_nmos w=0.5u l=0.13u
* estimated wire loads (schematic estimate, 1-2 fF a short net; gp and gn equal)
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
