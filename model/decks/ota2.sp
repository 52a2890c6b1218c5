blocks ota2: DC gain against y with the sc2 and comparator load, held in P1
.include header.spice
.include cells.spice
.include ../../benches/iref.inc

vsup vdd 0 dc {vdd}
* bias: column sink on IREF, its column held at VCM
xcs colh iref vbn vbp 0 vdd colsink
xiref iref vdd irefsrc
vcol colh 0 dc 0.3
* references through 1 kohm; the AC test rides on inp
vcmi vcmis 0 dc 0.3 ac 1
rcmi vcmis inp 1k
vcm vcms 0 dc 0.3
rcm vcms vcm 1k
* x1 and VX at 0.5 V through 1 kohm each, x1 for ota1's output
vx1 vx1s 0 dc 0.5
rx1 vx1s x1 1k
rvx vx1s vx 1k
* integrator held in P1, comparator in reset on y
xota inp vg2 y vbp vdd 0 ota2
xsc x1 vcm vx vg2 y vdd 0 vdd 0 0 vdd 0 vdd 0 vdd 0 sc2
xcmp y vcm 0 q qb vdd 0 comparator
* DC servo (bench): vg2 = y + (VCM - point), 1 Mohm and 1 F
ebuf ob 0 y 0 1
vsh sx ob dc 0
rsv sx vg2 1meg
csv vg2 0 1
* latch from a known state
.nodeset v(q)=0 v(qb)={vdd}

.control
set num_threads=1
* output points VCM - 0.15 V to VCM + 0.15 V: a DC sweep of the servo's shift
dc vsh 0.15 -0.15 -0.0375
let n = length(v(y))
let k = 0
while k < n
  let x = v(y)[k] - 0.3
  echo ota2_x_$&k = $&x
  let k = k + 1
end
echo ota2_n = $&n
* gain at each point: AC at 10 Hz, above the servo's crossing, below the output pole
foreach k 0 1 2 3 4 5 6 7 8
  let dv = 0.15 - 0.0375*$k
  alter vsh dc = $&dv
  ac lin 1 10 10
  let a = mag(v(y))
  echo ota2_a_$k = $&a
end
.endc
.end
