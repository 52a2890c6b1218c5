* ota1dc: DC gain of ota1 with its sc1 load over the integrator's output window VX +/- 0.15 V
.include ../cells/ota1.sp
.include ../cells/sc1.sp
.include ../cells/colsink.sp
.include iref.inc

Vdd vdd 0 dc {vdd}
* bias: column sink fed by IREF from iref.inc, column held at 0.3 V
XCS colh iref vbn vbp 0 vdd colsink
Xiref iref vdd irefsrc
Vcol colh 0 dc 0.3
* references and input through 1 kohm; the AC test signal rides on ota1's inp reference
Vcmi vcmis 0 dc 0.3 ac 1
Rcmi vcmis inp 1k
Vcm vcms 0 dc 0.3
Rcm vcms vcm 1k
Vx vxs 0 dc 0.5
Rx vxs vx 1k
Vrp vrps 0 dc {vrefp}
Rrp vrps vrefp 1k
Vrn vrns 0 dc {vrefn}
Rrn vrns vrefn 1k
Vin vins 0 dc 0.3
Rin vins vin 1k
Vcm2 vcm2 0 dc 0.3
Rg2 vg2 vcm2 1k
* the integrator held in P1: ota1 (inn = vg, out) and sc1
XOTA inp vg out vbp vdda 0 ota1
* ota1's own supply, for its current
Vdda vdda 0 dc {vdd}
XSC vin vrefp vrefn vcm vx vg out vg2 vdd 0 vdd 0 0 vdd 0 vdd 0 vdd 0 vdd vss_rst vdd 0 sc1
Vrst vss_rst 0 dc 0
* DC servo (bench instrument): vg = out + (VCM - point), low-passed
Ebuf ob 0 out 0 1
Vsh sx ob dc 0
* crossing A0 x 0.16 uHz, far below 10 Hz; the buffer keeps the servo off the output
* 1 Mohm, not 1 Gohm: else the pair's gate leakage (tens of pA at 85 C) moves the point
Rsv sx vg 1meg
Csv vg 0 1

.control
set glist = ( )
set olist = ( )
foreach pt 0.35 0.40 0.45 0.50 0.55 0.60 0.65
  let dv = 0.3 - $pt
  alter vsh dc = $&dv
  op
  let vo = v(out)
  let ia = -i(vdda)*1e6
  set iav = $&ia
  set olist = ( $olist $&vo )
  ac lin 1 10 10
  let g = db(mag(v(out)))
  set glist = ( $glist $&g )
end
compose gains values $glist
compose outs values $olist
let mg = vecmin(gains)
let gv = gains[3]
let ok = mg ge 40
let omin = vecmin(outs)
let omax = vecmax(outs)
echo min_gain_db = $&mg
echo gain_vx_db = $&gv
echo ok = $&ok
echo seed = $rndseed
echo idd_ua = $iav
echo out_min_v = $&omin
echo out_max_v = $&omax
print gains outs
.endc
.end
