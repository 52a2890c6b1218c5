ovl: the whole column on transistors at ratio 64, recovering from an overloaded conversion (DR7)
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
vov colsrc 0 pwl(0 0.352 18u 0.352 18.1u 0.022 35u 0.022 35.1u 0.352)
rov colsrc col 200

* Simulator settings, one for the whole-column decks (dcms64, col255, colfs, ovl): see dcms64.sp.
.options reltol=1e-3 chgtol=1e-16 abstol=1e-15 method=trap
.control
set xtrtol=7
save v(col) v(xcol.p1) v(rst) v(xcol.x1)
tran 1n 70u 0 10n uic
meas tran x1max max v(xcol.x1) from=20.8u to=33.6u
meas tran x1min min v(xcol.x1) from=20.8u to=33.6u
let x1ovl = 1000 * max(abs(x1max - 0.3), abs(x1min - 0.3))
echo "x1_ovl_mv = $&x1ovl"
wrdata col.dat v(col) v(xcol.p1) v(rst)
.endc
.end
