* int1tr: charge transfer of the first integrator, cycle by cycle, in a transient with its real load
.include ../cells/ota1.sp
.include ../cells/sc1.sp
.include ../cells/ota2.sp
.include ../cells/sc2.sp
.include ../cells/colsink.sp
.include iref.inc
.include ../cells/clkgen.sp
.include ../netlist/integ1.sp
.include ../netlist/integ2.sp

* defaults for a run by hand; signoff's corner parameters come later and win
.param vdd=1.2 vrefp=0.55 vrefn=0.05

Vdd vdd 0 dc {vdd}
* bias: column sink fed by IREF from iref.inc, its column line held at 0.3 V
XCS colh iref vbn vbp 0 vdd colsink
Xiref iref vdd irefsrc
Vcol colh 0 dc 0.3
* references through 1 kohm
Vcm vcm_s 0 dc 0.3
Rcm vcm_s vcm 1k
Vx vx_s 0 dc 0.5
Rx vx_s vx 1k
Vrp vrp_s 0 dc {vrefp}
Rrp vrp_s vrefp 1k
Vrn vrn_s 0 dc {vrefn}
Rrn vrn_s vrefn 1k
* VIN through 1 kohm: 0.15 V, then 0.45 V from the P2 of the last cycle of part A (CLK fell at 4710 ns)
Vin vin_s 0 pwl(0 0.15 4740n 0.15 4750n 0.45)
Rin vin_s vin 1k
* CLK: CMOS driver, 5 MHz, 1 ns edges, 200 ohm; P1 while high (first rise at 10 ns)
Vclk clk_s 0 pulse(0 {vdd} 10n 1n 1n 99n 200n)
Rclk clk_s clk 200
* RST: high for the first 3 cycles, falls 1 ns after the 4th CLK rise (610 ns), 1 ns edge, 200 ohm
Vrst rst_s 0 pwl(0 {vdd} 611n {vdd} 612n 0)
Rrst rst_s rst 200
* q: 3 reset cycles of 0, part A 000011000010000000010, part B 1111100111101111111101, then 0;
* each bit from 20 ns after a CLK rise (30 + 200 c ns) to the next, where the comparator's decision
* comes in the column (CMP 5-10 ns into P1, decision within 20 ns), after P2D has fallen: a q edge
* while P2D is still high would pulse P2P and P2N both. 1 ns edges, 200 ohm, 10 fF of wire
Vq q_s 0 pwl(0 0 1430n 0 1431n {vdd} 1830n {vdd} 1831n 0 2630n 0 2631n {vdd} 2830n {vdd} 2831n
+ 0 4430n 0 4431n {vdd} 4630n {vdd} 4631n 0 4830n 0 4831n {vdd} 5830n {vdd} 5831n 0 6230n 0 6231n
+ {vdd} 7030n {vdd} 7031n 0 7230n 0 7231n {vdd} 8830n {vdd} 8831n 0 9030n 0 9031n {vdd} 9230n
+ {vdd} 9231n 0)
Rq q_s q 200
Cq q 0 10f

* the clock generator, the first integrator and its load, the second integrator, as in column.sp
XCLK clk q p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b p2p p2p_b p2n p2n_b cmp cmp_b dclk dclk_b vdd 0
+ clkgen
XI1 vin vrefp vrefn vcm vx x1 vg2 vbp p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b p2p p2p_b p2n p2n_b rst
+ vdd 0 integ1
XI2 x1 vcm vx y vg2 vbp p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b rst vdd 0 integ2
* the comparator's input pin on y (its strobe is not simulated here: q is the bench's pattern)
Cy y 0 5f

* known start (R3-8): the clock generator's two branches as in P2 (CLK low, q low), the state
* CLK gives them before its first rise; highs at 1.0 V, a logic high at every supply (.ic takes
* no expression); every other node starts at zero
.ic v(xclk.ckb)=1.0 v(xclk.ck)=0 v(xclk.ckd)=1.0 v(xclk.ckd2)=0 v(xclk.n1)=0 v(xclk.a1)=1.0 v(p1)=0 v(xclk.p1i)=0 v(xclk.d1a)=1.0 v(xclk.d1b)=0
+ v(xclk.e1)=1.0 v(p1d)=0 v(xclk.f1)=0 v(xclk.n2)=1.0 v(xclk.a2)=0 v(p2)=1.0
+ v(xclk.p2i)=1.0 v(xclk.d2a)=0 v(xclk.d2b)=1.0 v(xclk.e2)=0 v(p2d)=1.0 v(xclk.f2)=1.0

* uic: the operating point failed at ss/-20 C (timestep too small); from zero, RST takes vg to VCM
* and x1 to VX before it falls at 611 ns.
* 10 ns maximum step; the block benches' reltol = 1e-4 and gear come from the configuration.
.control
save v(x1) v(vin) v(vrefp) v(vrefn) v(p1) v(p2p) v(p2n) v(xi1.vg) v(p1d)
tran 0.5n 9400n 0 10n uic
wrdata int1tr.dat v(x1) v(vin) v(vrefp) v(vrefn) v(p1) v(p2p) v(p2n) v(xi1.vg) v(p1d)
.endc
.end
