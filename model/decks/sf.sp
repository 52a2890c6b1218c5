blocks sf: pixel source follower to COL on the column sink, and the sink's output resistance
.include header.spice
.include cells.spice
.include ../../benches/iref.inc
.include ../../benches/offpix.inc
.option abstol=1e-15

vsup vdd 0 dc {vdd}
* VRST through 1 kohm, as the column benches
vvrst vrsts 0 dc {vrst}
rvrst vrsts vrst 1k
* reset off at the row driver's level, row selected
vrstn rstn 0 dc {vrow}
vsel sel 0 dc {vdd}
vselo selo 0 dc 0
* pixel and the 599 others at the far end
vpd pd 0 dc 0.99 ac 0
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
* sink at the ADC end, its current through vmsk
xiref iref vdd irefsrc
vmsk col colsk dc 0
xsink colsk iref vbn vbp 0 vdd colsink

.control
set num_threads=1
* PD 0.55 to 1.05 V (above VRST: the reset switch's edge lifts PD)
dc vpd 0.55 1.05 0.025
let n = length(v(col))
let k = 0
while k < n
  let p = v(pd)[k]
  let c = v(col)[k]
  echo sf_pd_$&k = $&p
  echo sf_col_$&k = $&c
  let k = k + 1
end
echo sf_n = $&n
* reset level: PD at 0.99 V
alter vpd dc = 0.99
op
let cr = v(col)
set cr = "$&cr"
echo col_reset = $cr
* capacitance at PD, selected: AC at 100 kHz, plus the bench photodiode's 10 fF junction
alter @vpd[acmag] = 1
ac lin 1 1e5 1e5
let cp = imag(-i(vpd))/(2*pi*1e5) + 10f
echo pd_cap = $&cp
* PD's capacitance (100 kHz, with the 10 fF junction) and the current that the selected pixel's
* devices draw from it (the SF gate's tunnelling), against PD's level
* (each analysis makes a new plot, so the loop counts by its own words)
foreach idx 0 1 2 3 4 5 6 7 8 9 10
  let lv = 0.55 + 0.05 * $idx
  echo pdc_pd_$idx = $&lv
  alter vpd dc = $&lv
  op
  let ip = -i(vpd)
  echo pdc_i_$idx = $&ip
  ac lin 1 1e5 1e5
  let cq = imag(-i(vpd))/(2*pi*1e5) + 10f
  echo pdc_c_$idx = $&cq
end
echo pdc_n = 11
alter vpd dc = 0.99
op
* the sink's output resistance there: COL over its current, AC at 10 Hz
ac lin 1 10 10
let r = real(v(col)/i(vmsk))
echo sink_rout = $&r
.endc
.end
