blocks inj: first integrator's step per cycle against VIN, both references, in its column setting
.include header.spice
.include cells.spice
.include ../../benches/iref.inc
.include ../../netlist/integ1.sp
.include ../../netlist/integ2.sp

vsup vdd 0 dc {vdd}
* bias: column sink on IREF, its column held at VCM
xcs colh iref vbn vbp 0 vdd colsink
xiref iref vdd irefsrc
vcol colh 0 dc 0.3
* references through 1 kohm
vcm vcms 0 dc 0.3
rcm vcms vcm 1k
vx vxs 0 dc 0.5
rx vxs vx 1k
vrp vrps 0 dc {vrefp}
rrp vrps vrefp 1k
vrn vrns 0 dc {vrefn}
rrn vrns vrefn 1k
* CLK: CMOS driver, 1 ns edges, 200 ohm; high from the start, rises at 10 ns + 370 ns k;
* P1 270 ns, P2 100 ns. P1 is long: x1 read at its 98th ns, as at the end of a 5 MHz P1,
* then RST, then the sample
vclk clks 0 pulse({vdd} 0 280n 1n 1n 99n 370n)
rclk clks clk 200
* RST: from the start to 205 ns, then 120-195 ns after each CLK rise (75 ns: reset rings)
vrst rsts 0 pulse({vdd} 0 205n 1n 1n 294n 370n)
rrst rsts rst 200
* VIN through 1 kohm, 125 ns after the CLK rise before step k (k = 1..6):
* 0.05 0.55 0.3 0.3 0.55 0.05
vin vins 0 pwl(0 0.05 505n 0.05 506n 0.55 875n 0.55 876n 0.3 1615n 0.3 1616n 0.55
+ 1985n 0.55 1986n 0.05)
rin vins vin 1k
* q, 20 ns into the P1 before step k: 0 1 0 1 0 1
vq qs 0 pwl(0 0 400n 0 401n {vdd} 770n {vdd} 771n 0 1140n 0 1141n {vdd} 1510n {vdd} 1511n 0
+ 1880n 0 1881n {vdd})
rq qs q 200
cq q 0 10f
* clock generator, first integrator, its load the second, as column.sp
xclk clk q p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b p2p p2p_b p2n p2n_b cmp cmp_b dclk dclk_b vdd 0
+ clkgen
xi1 vin vrefp vrefn vcm vx x1 vg2 vbp p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b p2p p2p_b p2n p2n_b rst
+ vdd 0 integ1
xi2 x1 vcm vx y vg2 vbp p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b rst vdd 0 integ2
* comparator's input pin on y
cy y 0 5f
* the whole-column decks' setting (R3-1): steps within 0.1 mV of reltol 1e-5
.options reltol=1e-3 chgtol=1e-16 abstol=1e-15 method=trap
* start in P1, CLK high, q low: every plate driven, so the operating point has a DC path
* (in P2 CX1's plate floats, and at ss with mismatch it failed)
.ic v(xclk.ckb)=0 v(xclk.ck)=1.0 v(xclk.ckd)=0 v(xclk.ckd2)=1.0 v(xclk.n1)=1.0 v(xclk.a1)=0
+ v(p1)=1.0 v(xclk.p1i)=1.0 v(xclk.d1a)=0 v(xclk.d1b)=1.0 v(xclk.e1)=0 v(p1d)=1.0
+ v(xclk.f1)=1.0 v(xclk.n2)=0 v(xclk.a2)=1.0 v(p2)=0 v(xclk.p2i)=0 v(xclk.d2a)=1.0
+ v(xclk.d2b)=0 v(xclk.e2)=1.0 v(p2d)=0 v(xclk.f2)=0

.control
set num_threads=1
save v(x1) v(vin) v(vrefp) v(vrefn) v(p1) v(p2) v(p2p) v(p2n) v(rst)
tran 0.5n 2350n 0 10n
meas tran vtop max v(p1)
let vh = vtop/2
set vh = "$&vh"
* step k: x1 and VIN 1 ns before P1 falls (charges fixed), the reference 1 ns before P2
* falls (P2P/P2N still on), x1 again at the next P1's 98th ns; P2P and P2N at their highest
let k = 1
while k < 7
  set kk = "$&k"
  meas tran tf when v(p1)=$vh fall=$kk
  let tr = tf - 1n
  meas tran x0 find v(x1) at=$&tr
  meas tran ur find v(vin) at=$&tr
  meas tran t2 when v(p2)=$vh fall=1 td=$&tf
  let tr = t2 - 1n
  meas tran rp find v(vrefp) at=$&tr
  meas tran rn find v(vrefn) at=$&tr
  meas tran pp max v(p2p) from=$&tf to=$&t2
  meas tran pn max v(p2n) from=$&tf to=$&t2
  meas tran t1 when v(p1)=$vh rise=1 td=$&t2
  let tr = t1 + 98n
  meas tran x1r find v(x1) at=$&tr
  meas tran rr find v(rst) at=$&tr
  echo inj_x0_$&k = $&x0
  echo inj_x1_$&k = $&x1r
  echo inj_vin_$&k = $&ur
  echo inj_vrefp_$&k = $&rp
  echo inj_vrefn_$&k = $&rn
  echo inj_p2p_$&k = $&pp
  echo inj_p2n_$&k = $&pn
  echo inj_rst_$&k = $&rr
  let k = k + 1
end
echo inj_vhigh = $&vtop
echo inj_steps = 6
.endc
.end
