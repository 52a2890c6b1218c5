blocks rst: PD's level after the reset switch opens, with the row driver's edge
.include header.spice
.include cells.spice
.include ../../benches/iref.inc
.include ../../benches/offpix.inc
.option abstol=1e-15 reltol=1e-4 chgtol=1e-16

vsup vdd 0 dc {vdd}
* VRST through 1 kohm, as the column benches
vvrst vrsts 0 dc {vrst}
rvrst vrsts vrst 1k
* RST_N: low 0.2-1.2 us, to vrow, 1 ns edges behind 200 ohm (the row driver)
vrstn rstns 0 pulse({vrow} 0 0.2u 1n 1n 1u 10u)
rrstn rstns rstn 200
vsel sel 0 dc {vdd}
vselo selo 0 dc 0
* the bench photodiode: 10 fF junction, dark current
cpd pd 0 10f
idark pd 0 0.1f
xpix pd vrst rstn sel colfar vdd 0 pixel
vpdoff pdoff 0 dc 0.99
xoff pdoff vrst selo colfar 0 offpix
* column wire, 2 kohm in four sections
rw1 colfar cw1 500
cw1 cw1 0 0.5p
rw2 cw1 cw2 500
cw2 cw2 0 0.5p
rw3 cw2 cw3 500
cw3 cw3 0 0.5p
rw4 cw3 col 500
cw4 col 0 0.5p
* sink at the ADC end
xiref iref vdd irefsrc
xsink col iref vbn vbp 0 vdd colsink
.ic v(pd)={vrst}

.control
set num_threads=1
tran 1n 2.4u 0 2n uic
* PD 1 us after the reset switch opened (RST_N's rise at 1.2 us)
meas tran pdr find v(pd) at=2.2u
meas tran colr find v(col) at=2.2u
echo pd_reset = $&pdr
echo col_reset = $&colr
.endc
.end
