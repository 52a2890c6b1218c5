* ota2dc: DC gain of ota2 with its sc2 load over the settled swing of y, VCM +/- 0.12 V
.include ../cells/ota2.sp
.include ../cells/sc2.sp
.include ../cells/comparator.sp
.include ../cells/colsink.sp
.include iref.inc

Vdd vdd 0 dc {vdd}
* bias: column sink fed by IREF, column held at 0.3 V
XCS colh iref vbn vbp 0 vdd colsink
Xiref iref vdd irefsrc
Vcol colh 0 dc 0.3
* references through 1 kohm; the AC test signal rides on ota2's inp reference
Vcmi vcmis 0 dc 0.3 ac 1
Rcmi vcmis inp 1k
Vcm vcms 0 dc 0.3
Rcm vcms vcm 1k
* x1 (sc2's input) and VX from VX through 1 kohm each, x1 standing for ota1's output
Vx1 vx1s 0 dc 0.5
Rx1 vx1s x1 1k
Rx vx1s vx 1k
* the integrator held in P1: ota2 (inn = vg2, out = y) and sc2
XOTA inp vg2 y vbp vdda 0 ota2
* ota2's own supply, for its current
Vdda vdda 0 dc {vdd}
XSC x1 vcm vx vg2 y vdd 0 vdd 0 0 vdd 0 vdd 0 vdd 0 sc2
* comparator input on y, strobe low (reset)
XCMP y vcm 0 q qb vdd 0 comparator
* DC servo (bench instrument): vg2 = y + (VCM - point), low-passed
Ebuf ob 0 y 0 1
Vsh sx ob dc 0
Rsv sx vg2 1meg
Csv vg2 0 1
* comparator's SR latch from a known state (R3-8)
.nodeset v(q)=0 v(qb)={vdd}

.control
set glist = ( )
set olist = ( )
foreach pt 0.18 0.21 0.24 0.27 0.30 0.33 0.36 0.39 0.42
  let dv = 0.3 - $pt
  alter vsh dc = $&dv
  op
  let vo = v(y)
  set olist = ( $olist $&vo )
  if $pt eq 0.30
    let ia = -i(vdda)*1e6
    set iav = $&ia
  end
  ac lin 1 10 10
  let g = db(mag(v(y)))
  set glist = ( $glist $&g )
end
compose gains values $glist
compose outs values $olist
let mg = vecmin(gains)
let gv = gains[4]
let omin = vecmin(outs)
let omax = vecmax(outs)
echo gain_vcm_db = $&gv
echo min_gain_db = $&mg
echo idd_ua = $iav
echo y_min_v = $&omin
echo y_max_v = $&omax
print gains outs
.endc
.end
