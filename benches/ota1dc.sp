* ota1dc: DC gain of ota1 with its sc1 load over the integrator's output window VCM +/- 0.15 V
* Simulates one ota1 (one mismatch sample per run) with sc1 attached as in the integrator
* (inn = vg, out = x1 = sc1.vo), held in P1; both inputs at VCM (0.3 V through 1 kohm) and the
* output held at each point 0.15, 0.20, ... 0.45 V by a DC servo: a unity buffer of the output,
* shifted by (VCM - point), fed back to vg through 1 Mohm with 1 F to ground. The servo loop's
* crossing (A0 x 0.16 uHz) lies far below the test frequency; the buffer keeps the servo from
* loading the output, and 1 Mohm (not 1 Gohm) keeps the input pair's gate leakage (tens of pA at
* 85 C) from moving the output point by tens of mV. The gain at each point is |v(out)/v(inp)| of
* an AC run at 10 Hz: far above the servo, far below the output pole (kHz). Prints min_gain_db
* (least over the window), gain_vcm_db (at 0.30 V), ok (1 if min_gain_db >= 40), the seed of
* the run's mismatch sample (signoff sets it with .option seed), ota1's supply current idd_ua
* (its own vdd source, output at 0.45 V) and the output window reached (out_min_v, out_max_v).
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
XSC vin vrefp vrefn vcm vg out vg2 vdd 0 vdd 0 0 vdd 0 vdd 0 vdd 0 vdd vss_rst vdd 0 sc1
Vrst vss_rst 0 dc 0
* DC servo (bench instrument): vg = out + (VCM - point), low-passed
Ebuf ob 0 out 0 1
Vsh sx ob dc 0
Rsv sx vg 1meg
Csv vg 0 1

.control
set glist = ( )
set olist = ( )
foreach pt 0.15 0.20 0.25 0.30 0.35 0.40 0.45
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
echo gain_vcm_db = $&gv
echo ok = $&ok
echo seed = $rndseed
echo idd_ua = $iav
echo out_min_v = $&omin
echo out_max_v = $&omax
print gains outs
.endc
.end
