ota2pm: loop gain of the second integrator (ota2 + sc2) held in P1, in P2 and in reset, by Tian
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vrefp=0.55 vrefn=0.05
.include ../cells/ota2.sp
.include ../cells/sc2.sp
.include ../cells/sc1.sp
.include ../cells/comparator.sp
.include ../cells/colsink.sp
.include iref.inc

* one held integrator with its loads; oo = ota2's output, y = sc2.vo (the two sides of the break)
.subckt held oo y p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b rst vcms vrps vrns vbp vdd vss
rvcm vcms vcm 1k
* x1 and VX at VX (0.5 V) through 1 kohm each
vxh vxh 0 0.5
rx1 vxh x1 1k
rvx vxh vx 1k
rvg1 vcms vg1 1k
rcol vcms col 1k
rrp vrps vrefp 1k
rrn vrns vrefn 1k
XOTA vcm vg2 oo vbp vdd vss ota2
XSC x1 vcm vx vg2 y p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b rst vdd vss sc2
rdc vg2 y 1g
* sc1's CX1 plate floats in P2 (its P1 switch open): 1 Gohm to VCM gives the operating point a
* DC path (R3-8; without it ss reached its OP only by the transient fallback)
rcx xsc1.cx vxh 1g
XCMP y vcm vss q qb vdd vss comparator
* sc1 with q = 0: P2P low, P2N = P2D; rst low (sc1's reset shorts ota1's Ci1, not ota2's)
XSC1 col vrefp vrefn vcm vx vg1 x1 vg2 p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b vss vdd p2d p2d_b
+ vss vdd vss sc1
.ends held

vdd vdd 0 {vdd}
vcms vcms 0 0.3
vrps vrps 0 {vrefp}
vrns vrns 0 {vrefn}
* bias: column sink with its 1 uA reference
xiref iref vdd irefsrc
vcol col 0 0.3
XBIAS col iref vbn vbp 0 vdd colsink

* P1 held
XA ooa ya vdd 0 vdd 0 0 vdd 0 vdd 0 vcms vrps vrns vbp vdd 0 held
vxa ya ooa dc 0 ac 1
ixa 0 ya dc 0 ac 0
* P2 held
XB oob yb 0 vdd 0 vdd vdd 0 vdd 0 0 vcms vrps vrns vbp vdd 0 held
vxb yb oob dc 0 ac 1
ixb 0 yb dc 0 ac 0
* reset (in P1)
XC ooc yc vdd 0 vdd 0 0 vdd 0 vdd vdd vcms vrps vrns vbp vdd 0 held
vxc yc ooc dc 0 ac 1
ixc 0 yc dc 0 ac 0

* known start (R3-8): each held comparator's SR latch at q = 0
.nodeset v(xa.q)=0 v(xa.qb)={vdd} v(xb.q)=0 v(xb.qb)={vdd} v(xc.q)=0 v(xc.qb)={vdd}

.control
save v(ooa) v(ya) i(vxa) v(oob) v(yb) i(vxb) v(ooc) v(yc) i(vxc)
op
* run 1: voltage injection
ac dec 40 1e3 1e10
* run 2: current injection
alter @vxa[acmag]=0
alter @vxb[acmag]=0
alter @vxc[acmag]=0
alter @ixa[acmag]=1
alter @ixb[acmag]=1
alter @ixc[acmag]=1
ac dec 40 1e3 1e10
let tva = -ac1.v(ooa)/ac1.v(ya)
let tia = i(vxa)/(1 - i(vxa))
let ta = (tva*tia - 1)/(tva + tia + 2)
let tvb = -ac1.v(oob)/ac1.v(yb)
let tib = i(vxb)/(1 - i(vxb))
let tb = (tvb*tib - 1)/(tvb + tib + 2)
let tvc = -ac1.v(ooc)/ac1.v(yc)
let tic = i(vxc)/(1 - i(vxc))
let tc = (tvc*tic - 1)/(tvc + tic + 2)
let T = ta
wrdata tian_p1.dat T
let T = tb
wrdata tian_p2.dat T
let T = tc
wrdata tian_rst.dat T
* the deck's own check of the margins (meas/tian.py gives the figures)
let ma = mag(ta)
let mb = mag(tb)
let mc = mag(tc)
let pa = 180 + 180/pi*cph(ta)
let pb = 180 + 180/pi*cph(tb)
let pc = 180 + 180/pi*cph(tc)
meas ac chk_ugf_p1 when ma=1 fall=1
meas ac chk_ugf_p2 when mb=1 fall=1
meas ac chk_ugf_rst when mc=1 fall=1
meas ac chk_pm_p1 find pa when ma=1 fall=1
meas ac chk_pm_p2 find pb when mb=1 fall=1
meas ac chk_pm_rst find pc when mc=1 fall=1
meas ac chk_a0_p1 find ma at=1e4
.endc
.end
