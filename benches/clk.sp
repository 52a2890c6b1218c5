clk: clock generator timing and supply current at 5 MHz with its switch-gate loads
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../cells/clkgen.sp
.include ../cells/sc1.sp
.include ../cells/sc2.sp
.include ../cells/comparator.sp

vsup vdd 0 {vdd}
vvss vss 0 0
* CLK driver: 5 MHz, 1 ns edges, 200 ohm; q source the same, toggling 20 ns into each P1
vck ckdrv 0 pulse(0 {vdd} 1n 1n 1n 99n 200n)
rck ckdrv clk 200
vq qdrv 0 pulse(0 {vdd} 21n 1n 1n 199n 400n)
rq qdrv q 200
* VCM node for the load switches' channels (bench reference through 1 kohm)
vcm vcm0 0 0.3
rcm vcm0 vcm 1k

xdut clk q p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b p2p p2p_b p2n p2n_b cmp cmp_b dclk dclk_b vdd vss clkgen

* the real loads: sc1 (first integrator's switches and capacitors), sc2, the comparator's strobe
vvin vin0 0 0.3
rvin vin0 vin 1k
vrp vrp0 0 {vrefp}
rrp vrp0 vrefp 1k
vrn vrn0 0 {vrefn}
rrn vrn0 vrefn 1k
* no OTAs: their nodes at 0.3 V through 1 kohm
rg1 vg1 vcm 1k
ro1 vo1 vcm 1k
rg2 vg2 vcm 1k
rgb vgb vcm 1k
rob vob vcm 1k
rx1 x1 vcm 1k
rvx vx vcm 1k
vrst rst 0 0
xsc1 vin vrefp vrefn vcm vx vg1 vo1 vg2 p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b p2p p2p_b p2n p2n_b rst vddl vss sc1
xsc2 x1 vcm vx vgb vob p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b rst vddl vss sc2
vcp cp0 0 0.31
rcp cp0 cinp 1k
* the comparator and the cells' bulk ties run from their own supply source, so avg_ua counts
* clkgen alone (with the gate charge it puts into the loads)
vsupl vddl 0 {vdd}
xcmp cinp vcm cmp qcmp qbcmp vddl vss comparator
* stand-ins (kit NMOS gates 2/0.13 um) on the phases that no present cell takes
xl10 vcm dclk vcm vss sg13_lv_nmos w=2u l=0.13u
xl11 vcm p1_b vcm vss sg13_lv_nmos w=2u l=0.13u
xl12 vcm p1d_b vcm vss sg13_lv_nmos w=2u l=0.13u
xl13 vcm p2_b vcm vss sg13_lv_nmos w=2u l=0.13u
xl14 vcm p2d_b vcm vss sg13_lv_nmos w=2u l=0.13u
xl15 vcm p2n_b vcm vss sg13_lv_nmos w=2u l=0.13u
xl16 vcm dclk_b vcm vss sg13_lv_nmos w=2u l=0.13u
xl17 vcm cmp_b vcm vss sg13_lv_nmos w=2u l=0.13u
* the decimator's clock wire (estimate)
xwd dclk vss cparasitic c=10f

* start state (R3-8): CLK low at t = 0, so P2 and P2D high, P1 and P1D low, q low, the strobe
* low and the comparator in reset; each loop's nodes and the strobe's RC start there (uic)
.ic v(xdut.ckb)={vdd} v(xdut.ck)=0 v(xdut.ckd)={vdd} v(xdut.ckd2)=0
.ic v(xdut.n1)=0 v(xdut.a1)={vdd} v(p1)=0 v(p1_b)={vdd} v(xdut.p1i)=0 v(xdut.d1a)={vdd}
.ic v(xdut.d1b)=0 v(xdut.e1)={vdd} v(p1d)=0 v(p1d_b)={vdd} v(xdut.f1)=0
.ic v(xdut.n2)={vdd} v(xdut.a2)=0 v(p2)={vdd} v(p2_b)=0 v(xdut.p2i)={vdd} v(xdut.d2a)=0
.ic v(xdut.d2b)={vdd} v(xdut.e2)=0 v(p2d)={vdd} v(p2d_b)=0 v(xdut.f2)={vdd}
.ic v(xdut.qb)={vdd} v(xdut.y5)={vdd} v(p2p)=0 v(p2p_b)={vdd} v(xdut.y6)=0 v(p2n)={vdd} v(p2n_b)=0
.ic v(xdut.rdrv)={vdd} v(xdut.rc)={vdd} v(xdut.s)=0 v(xdut.sb)={vdd} v(cmp)=0 v(cmp_b)={vdd}
.ic v(xdut.k1)=0 v(dclk)={vdd} v(dclk_b)=0
.ic v(xcmp.trk)={vdd} v(xcmp.ckd)=0 v(xcmp.enb)={vdd} v(xcmp.so1)={vdd} v(xcmp.so2)={vdd}
.ic v(qcmp)=0 v(qbcmp)={vdd}

.control
save v(vdd) v(clk) v(q) v(p1) v(p1d) v(p2) v(p2d) v(p2p) v(p2n) v(cmp) v(dclk) i(vsup)
tran 0.05n 1.2u 0 0.1n uic
* crossings at vdd/2, on cycles 3 and 4 of 6 (the first two let the loop settle)
let vh = 0.5 * vecmax(v(vdd))
* non-overlap: P1 fall -> P2 rise, P2 fall -> P1 rise, and the same for P1D/P2D
meas tran g1 trig v(p1) val=$&vh td=450n fall=1 targ v(p2) val=$&vh td=450n rise=1
meas tran g2 trig v(p2) val=$&vh td=550n fall=1 targ v(p1) val=$&vh td=550n rise=1
meas tran g3 trig v(p1d) val=$&vh td=450n fall=1 targ v(p2d) val=$&vh td=450n rise=1
meas tran g4 trig v(p2d) val=$&vh td=550n fall=1 targ v(p1d) val=$&vh td=550n rise=1
meas tran g5 trig v(p1) val=$&vh td=650n fall=1 targ v(p2) val=$&vh td=650n rise=1
meas tran g6 trig v(p2) val=$&vh td=750n fall=1 targ v(p1) val=$&vh td=750n rise=1
meas tran g7 trig v(p1d) val=$&vh td=650n fall=1 targ v(p2d) val=$&vh td=650n rise=1
meas tran g8 trig v(p2d) val=$&vh td=750n fall=1 targ v(p1d) val=$&vh td=750n rise=1
* delayed phases: P1 fall -> P1D fall, P2 fall -> P2D fall
meas tran f1 trig v(p1) val=$&vh td=450n fall=1 targ v(p1d) val=$&vh td=450n fall=1
meas tran f2 trig v(p2) val=$&vh td=550n fall=1 targ v(p2d) val=$&vh td=550n fall=1
meas tran f3 trig v(p1) val=$&vh td=650n fall=1 targ v(p1d) val=$&vh td=650n fall=1
meas tran f4 trig v(p2) val=$&vh td=750n fall=1 targ v(p2d) val=$&vh td=750n fall=1
* strobe: P1 rise -> CMP rise; CMP fall ahead of P1 fall
meas tran c1 trig v(p1) val=$&vh td=550n rise=1 targ v(cmp) val=$&vh td=550n rise=1
meas tran c2 trig v(p1) val=$&vh td=750n rise=1 targ v(cmp) val=$&vh td=750n rise=1
* strobe clear of the sampling edges before it: P1D rise -> CMP rise
meas tran s1 trig v(p1d) val=$&vh td=550n rise=1 targ v(cmp) val=$&vh td=550n rise=1
meas tran s2 trig v(p1d) val=$&vh td=750n rise=1 targ v(cmp) val=$&vh td=750n rise=1
meas tran l1 trig v(cmp) val=$&vh td=650n fall=1 targ v(p1) val=$&vh td=650n fall=1
meas tran l2 trig v(cmp) val=$&vh td=850n fall=1 targ v(p1) val=$&vh td=850n fall=1
* DCLK rise after CLK fall (CLK at the cell's pin)
meas tran k1 trig v(clk) val=$&vh td=450n fall=1 targ v(dclk) val=$&vh td=450n rise=1
meas tran k2 trig v(clk) val=$&vh td=650n fall=1 targ v(dclk) val=$&vh td=650n rise=1
* supply current over four whole cycles (400 ns to 1200 ns)
meas tran isup avg i(vsup) from=400n to=1200n
* P2P and P2N both high: the larger of min(P2P, P2N) over the run
let pmin = v(p2p) * (v(p2p) le v(p2n)) + v(p2n) * (v(p2p) gt v(p2n))
let both = vecmax(pmin) gt vh
let gapv = 1e9 * g1
if g2 * 1e9 lt gapv
  let gapv = 1e9 * g2
end
if g3 * 1e9 lt gapv
  let gapv = 1e9 * g3
end
if g4 * 1e9 lt gapv
  let gapv = 1e9 * g4
end
if g5 * 1e9 lt gapv
  let gapv = 1e9 * g5
end
if g6 * 1e9 lt gapv
  let gapv = 1e9 * g6
end
if g7 * 1e9 lt gapv
  let gapv = 1e9 * g7
end
if g8 * 1e9 lt gapv
  let gapv = 1e9 * g8
end
let dfv = 1e9 * f1
if f2 * 1e9 lt dfv
  let dfv = 1e9 * f2
end
if f3 * 1e9 lt dfv
  let dfv = 1e9 * f3
end
if f4 * 1e9 lt dfv
  let dfv = 1e9 * f4
end
let cmpd = 1e9 * c1
if c2 gt c1
  let cmpd = 1e9 * c2
end
let cmpl = 1e9 * l1
if l2 lt l1
  let cmpl = 1e9 * l2
end
let clear = 1e9 * s1
if s2 lt s1
  let clear = 1e9 * s2
end
let skew = 1e9 * k1
if k2 gt k1
  let skew = 1e9 * k2
end
let avgua = -1e6 * isup
echo "gap_ns = $&gapv"
echo "d_fall_ns = $&dfv"
echo "both_p2pn = $&both"
echo "cmp_delay_ns = $&cmpd"
echo "cmp_clear_ns = $&clear"
echo "cmp_lead_ns = $&cmpl"
echo "dclk_skew_ns = $&skew"
echo "avg_ua = $&avgua"
set wr_singlescale
set wr_vecnames
wrdata clk.dat v(clk) v(q) v(p1) v(p1d) v(p2) v(p2d) v(p2p) v(p2n) v(cmp) v(dclk)
.endc
.end
