col255: the whole column on transistors at ratio 255, one row with the photocurrent on
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../cells/pixel.sp
.include ../cells/colsink.sp
.include ../cells/ota1.sp
.include ../cells/sc1.sp
.include ../cells/ota2.sp
.include ../cells/sc2.sp
.include ../cells/comparator.sp
.include ../cells/clkgen.sp
.include ../netlist/integ1.sp
.include ../netlist/integ2.sp
.include ../netlist/column.sp
.include iref.inc
.include column_bench.inc
.include pixel_bench.inc
.model dut d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/col255.vvp"]

* defaults for a run by hand; signoff's corner parameters come later and win
.param vdd=1.2 vrst=1.0 vrefp=0.55 vrefn=0.05 vrow=1.5
.param tscale='66m/102.6u'
* 8 pA takes PD about 80 mV down between the conversions (full scale, 22.7 fA x tscale, is 14.6 pA)
.param iph=8p idark='0.1f*tscale' ileak='0.5f*tscale'
ileak pd 0 {ileak}
* 17 + 257 + 258 + 257 cycles of 200 ns, and a little more
.param tstop=159u t1=107.2u t2=158.6u

* Simulator settings, one for the three whole-column decks (dcms64, col255, colfs): trapezoidal
* integration, reltol 1e-3, chgtol 1e-16 C, abstol 1e-15 A. ngspice's truncation-error control counts charge
* against chgtol; the clock generator's 1-3 fF logic nets swing only 1-4 fC, below the default
* 1e-14 C, which let the steps jump over clock edges (R3-1). xtrtol keeps the default 7 (XSPICE's
* bridges would cut trtol to 1). abstol: PD's currents are 0.1-8 pA, below the default 1 pA
* (R3-14). Halved tolerances move the resolved D_R - D_S of dcms64 by 0.24 LSB at most (doc/convergence.md).
.options reltol=1e-3 chgtol=1e-16 abstol=1e-15 method=trap
.control
set xtrtol=7
save v(col) v(xcol.p1) v(rst) v(xcol.x1) v(xcol.y) v(pd) v(vdd) i(vdd) v(vrst_s) i(vrst_s)
+ v(vrefp_s) i(vrefp_s) v(vrefn_s) i(vrefn_s) v(vcm_s) i(vcm_s) v(clk_s) i(vclk)
tran 1n 159u 0 10n uic
let ptot = -(v(vdd)*i(vdd) + v(vrst_s)*i(vrst_s) + v(vrefp_s)*i(vrefp_s) + v(vrefn_s)*i(vrefn_s) + v(vcm_s)*i(vcm_s) + v(clk_s)*i(vclk))
meas tran pavg avg ptot from=107.2u to=158.6u
let power_uw = pavg * 1e6
echo "power_uw = $&power_uw"
wrdata col.dat v(col) v(xcol.p1) v(rst)
.endc
.end
