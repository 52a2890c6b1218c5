blocks ota1: DC gain against x1 with the sc1 load, held in P1
.include header.spice
.include cells.spice
.include ../../benches/iref.inc

vsup vdd 0 dc {vdd}
* bias: column sink on IREF, its column held at VCM
xcs colh iref vbn vbp 0 vdd colsink
xiref iref vdd irefsrc
vcol colh 0 dc 0.3
* references and VIN through 1 kohm; the AC test rides on inp
vcmi vcmis 0 dc 0.3 ac 1
rcmi vcmis inp 1k
vcm vcms 0 dc 0.3
rcm vcms vcm 1k
vx vxs 0 dc 0.5
rx vxs vx 1k
vrp vrps 0 dc {vrefp}
rrp vrps vrefp 1k
vrn vrns 0 dc {vrefn}
rrn vrns vrefn 1k
vin vins 0 dc 0.3
rin vins vin 1k
vcm2 vcm2s 0 dc 0.3
rg2 vg2 vcm2s 1k
* integrator held in P1
xota inp vg x1 vbp vdd 0 ota1
xsc vin vrefp vrefn vcm vx vg x1 vg2 vdd 0 vdd 0 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 sc1
* DC servo (bench): vg = x1 + (VCM - point), 1 Mohm and 1 F; at the point vg = VCM
ebuf ob 0 x1 0 1
vsh sx ob dc 0
rsv sx vg 1meg
csv vg 0 1

.control
set num_threads=1
* output points VX - 0.15 V to VX + 0.15 V (VX = 0.5 V): a DC sweep of the servo's shift
dc vsh -0.05 -0.35 -0.0375
let n = length(v(x1))
let k = 0
while k < n
  let x = v(x1)[k] - 0.5
  echo ota1_x_$&k = $&x
  let k = k + 1
end
echo ota1_n = $&n
* gain at each point: AC at 10 Hz, above the servo's crossing, below the output pole
foreach k 0 1 2 3 4 5 6 7 8
  let dv = -0.05 - 0.0375*$k
  alter vsh dc = $&dv
  ac lin 1 10 10
  let a = mag(v(x1))
  echo ota1_a_$k = $&a
end
.endc
.end
