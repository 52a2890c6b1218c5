* IREF into colsink: one include for every bench (R3-11).
* irefsrc: 1 uA as from a PMOS mirror, 10 Mohm its output resistance (every bench but noise)
.subckt irefsrc out vdd i=1u
iout vdd out {i}
rout vdd out 10meg
.ends irefsrc

* IREF as the noise bench takes it, the source the datasheet asks for: 1 uA through a PMOS
* mirror whose 1/f and thermal noise reach colsink
.subckt irefmir out vdd
* mirror input, noiseless
iin din 0 1u
* 8/8 um both: buffer 1/f within its 100 uV line
xmd din din vdd vdd sg13_lv_pmos w=8u l=8u
xmo out din vdd vdd sg13_lv_pmos w=8u l=8u
.ends irefmir
