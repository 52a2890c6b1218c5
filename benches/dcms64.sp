dcms64: the whole column on transistors at ratio 64, one shared reset conversion and three levels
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
.model dut d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/col64.vvp"]

* defaults for a run by hand; signoff's corner parameters come later and win
.param vdd=1.2 vrst=1.0 vrefp=0.55 vrefn=0.05 vrow=1.5
* photocurrent off; dark current 0.1 fA; the charge steps: inj is high for 9 cycles (1.8 us: the
* controller's INJ = 10 gap cycles less the first, in which the conversion still counts as
* running), and gstep (A/V of the inj node) sets the step: vdd x 1.8 us x gstep x gstepJ into PD
.param iph=0 idark=0.1f gstep='0.0125*10f/(1.2*2u)'
.param gstep1=1.5 gstep2=9.7 gstep3=9.7
* time of the run: 17 + 4 x 66 + 3 x 20 cycles of 200 ns and a little more
.param tstop=70u

* the charge steps: three gates of the inj pulse train, one per gap (the first at 17.0 us)
bstep pd 0 i='gstep * v(inj) * (time < 20.5u ? gstep1 : (time < 37.5u ? gstep2 : gstep3))'

* Simulator settings, one for the three whole-column decks (dcms64, col255, colfs): trapezoidal
* integration, reltol 1e-3, chgtol 1e-16 C, abstol 1e-15 A. ngspice's truncation-error control counts charge
* against chgtol; the clock generator's 1-3 fF logic nets swing only 1-4 fC, below the default
* 1e-14 C, which let the steps jump over clock edges (R3-1). xtrtol keeps the default 7 (XSPICE's
* bridges would cut trtol to 1). abstol: PD's currents are 0.1-8 pA, below the default 1 pA
* (R3-14). Halved tolerances move the resolved D_R - D_S of dcms64 by 0.24 LSB at most (doc/convergence.md).
.options reltol=1e-3 chgtol=1e-16 abstol=1e-15 method=trap
.control
set xtrtol=7
save v(col) v(xcol.p1) v(rst) v(xcol.x1) v(xcol.y) v(q) v(xcol.cmp) v(inj) v(pd)
tran 1n 70u 0 10n uic
let vcm = 0.3
meas tran x1max max v(xcol.x1) from=3.6u to=70u
meas tran x1min min v(xcol.x1) from=3.6u to=70u
meas tran ymax max v(xcol.y) from=3.6u to=70u
meas tran ymin min v(xcol.y) from=3.6u to=70u
let x1dev = 1000 * max(abs(x1max - 0.3), abs(x1min - 0.3))
let ydev = 1000 * max(abs(ymax - 0.3), abs(ymin - 0.3))
echo "x1_peak_mv = $&x1dev"
echo "y_peak_mv = $&ydev"
wrdata col.dat v(col) v(xcol.p1) v(rst) v(xcol.x1) v(xcol.y) v(q) v(xcol.cmp)
.endc
.end
