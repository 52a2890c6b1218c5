* integ1pm: phase margin of ota1 in the drawn integ1, extracted, with its real load (Tian, DR3)
.include ../cells/sc2.sp
.include ../cells/colsink.sp
.include iref.inc

.subckt pmcopy vdd p1 p1b p1d p1db p2 p2b p2d p2db p2p p2pb p2n p2nb rst
* bias: column sink fed by IREF from iref.inc, column line held at 0.3 V
XCS colh iref vbn vbp 0 vdd colsink
Xiref iref vdd irefsrc
Vcol colh 0 dc 0.3
* references and input through 1 kohm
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
* ota2 stand-ins: its virtual ground (vg2, sc2's vg) and its output, each 1 kohm to VCM
Vcm2 vcm2 0 dc 0.3
Rg2 vg2 vcm2 1k
Vcm3 vcm3 0 dc 0.3
Ro2 vo2 vcm3 1k
* the integrator: extracted integ1 with x1 split at ota1's output cascodes (xo), and its
* summing node vg and CX1's top plate cx brought out (integ1_xo, from benches/integ1pm.py)
XINT vin vrefp vrefn vcm vx x1 vg2 vbp p1 p1b p1d p1db p2 p2b p2d p2db p2p p2pb p2n p2nb rst vdd 0
+ xo vg cx integ1_xo
* next stage: sc2 samples x1 in P1
XSC2 x1 vcm vx vg2 vo2 p1 p1b p1d p1db p2 p2b p2d p2db rst vdd 0 sc2
* DC path across Ci1 for the held integrator's operating point, x1 at VX: vg sees
* VCM + (x1 - VX) through 1 Gohm (bench instrument)
Edc xd vcm x1 vx 1
Rdc vg xd 1G
* Tian's probe at ota1's output, between the cascodes' drains and the rest of x1
Vinj x1 xo dc 0 ac 1
Iinj 0 xo dc 0 ac 0
.ends

Vdd vdd 0 dc {vdd}
* pins:      vdd p1  p1b p1d p1db p2  p2b p2d p2db p2p p2pb p2n p2nb rst
XP1 vdd       vdd 0   vdd 0    0   vdd 0   vdd  0   vdd  0   vdd  0   pmcopy
XP2 vdd       0   vdd 0   vdd  vdd 0   vdd 0    0   vdd  vdd 0    0   pmcopy
* reset: sc1's switches hold vg at VCM and x1 at VX, so its loop stays below unity
XPR vdd       vdd 0   vdd 0    0   vdd 0   vdd  0   vdd  0   vdd  vdd pmcopy

* known start (R3-8): each copy's vg near VCM, x1 and xo near VX, and in the P2 copy sc1's CX1
* top plate (floating in P2) held at VX through 1 Gohm, the level it keeps from P1. Without them
* the operating point failed at tt and ss and ngspice fell back to a transient one
Rcx2 xp2.cx xp2.vx 1g
.nodeset v(xp1.vg)=0.3 v(xp1.x1)=0.5 v(xp1.xo)=0.5 v(xp2.vg)=0.3 v(xp2.x1)=0.5 v(xp2.xo)=0.5
+ v(xpr.vg)=0.3 v(xpr.x1)=0.5 v(xpr.xo)=0.5

.control
op
ac dec 20 1k 1g
let tv1 = -v(xp1.xo)/v(xp1.x1)
let tv2 = -v(xp2.xo)/v(xp2.x1)
let tvr = -v(xpr.xo)/v(xpr.x1)
alter @v.xp1.vinj[acmag] = 0
alter @v.xp2.vinj[acmag] = 0
alter @v.xpr.vinj[acmag] = 0
alter @i.xp1.iinj[acmag] = 1
alter @i.xp2.iinj[acmag] = 1
alter @i.xpr.iinj[acmag] = 1
ac dec 20 1k 1g
let ti1 = -(1 + i(v.xp1.vinj))/i(v.xp1.vinj)
let ti2 = -(1 + i(v.xp2.vinj))/i(v.xp2.vinj)
let tir = -(1 + i(v.xpr.vinj))/i(v.xpr.vinj)
let t = (ac1.tv1*ti1 - 1)/(ac1.tv1 + ti1 + 2)
wrdata tian_p1.dat t
let t = (ac1.tv2*ti2 - 1)/(ac1.tv2 + ti2 + 2)
wrdata tian_p2.dat t
let t = (ac1.tvr*tir - 1)/(ac1.tvr + tir + 2)
wrdata tian_rst.dat t
.endc
.end
