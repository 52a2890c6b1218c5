* IREF into colsink, every bench's one fixture (R3-11).
* 1 uA from a PMOS mirror, 10 Mohm its output resistance
.subckt irefsrc out vdd i=1u
iout vdd out {i}
rout vdd out 10meg
.ends irefsrc
