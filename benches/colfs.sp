colfs: the whole column on transistors at ratio 64 with its input at the edges of the range (DR1, DR2)
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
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
.model dut d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/col64.vvp"]

* defaults for a run by hand; signoff's corner parameters come later and win
.param vdd=1.2 vrst=1.0 vrefp=0.55 vrefn=0.05 vrow=1.5
* conversions start (RST falls) at 3.61, 20.81, 37.81, 54.81 us and end 12.8 us later
vfs colsrc 0 pwl(0 0.302 18u 0.302 18.1u 0.0895 35u 0.0895 35.1u 0.5145 52u 0.5145 52.1u {vrefn+2m})
rfs colsrc col 200

* Simulator settings, one for the three whole-column decks (dcms64, col255, colfs): trapezoidal
* integration, reltol 1e-3, chgtol 1e-16 C, abstol 1e-15 A. ngspice's truncation-error control counts charge
* against chgtol; the clock generator's 1-3 fF logic nets swing only 1-4 fC, below the default
* 1e-14 C, which let the steps jump over clock edges (R3-1). xtrtol keeps the default 7 (XSPICE's
* bridges would cut trtol to 1). abstol: PD's currents are 0.1-8 pA, below the default 1 pA
* (R3-14). Halved tolerances move the resolved D_R - D_S of dcms64 by 0.24 LSB at most (doc/convergence.md).
.options reltol=1e-3 chgtol=1e-16 abstol=1e-15 method=trap
.control
set xtrtol=7
save v(col) v(xcol.p1) v(rst) v(xcol.x1) v(xcol.y) v(q) v(xcol.cmp)
tran 1n 70u 0 10n uic
meas tran x1max max v(xcol.x1) from=20.8u to=50.6u
meas tran x1min min v(xcol.x1) from=20.8u to=50.6u
meas tran ymax max v(xcol.y) from=20.8u to=50.6u
meas tran ymin min v(xcol.y) from=20.8u to=50.6u
let x1dev = 1000 * max(abs(x1max - 0.3), abs(x1min - 0.3))
let ydev = 1000 * max(abs(ymax - 0.3), abs(ymin - 0.3))
echo "x1_peak_mv = $&x1dev"
echo "y_peak_mv = $&ydev"
wrdata col.dat v(col) v(xcol.p1) v(rst) v(xcol.x1) v(xcol.y) v(q) v(xcol.cmp)
.endc
.end
