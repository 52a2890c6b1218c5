* IREF into colsink: 1 uA from a PMOS mirror, 10 Mohm its output resistance to vdd. Every bench
* uses this one fixture, so the blocks are measured at the column's own bias (R3-11).
.subckt irefsrc out vdd i=1u
iout vdd out {i}
rout vdd out 10meg
.ends irefsrc
