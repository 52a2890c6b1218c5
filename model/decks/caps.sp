blocks caps: a1, a2 and kf as charge per volt through each switched path
.include header.spice
.include cells.spice

* vg, vg2 held at VCM: their currents are the charge moved
* (bench fixture; no OTA, so the ratio is the capacitors' alone)
vvg vg 0 dc 0.3 ac 0
vvg2 vg2 0 dc 0.3 ac 0
* x1 (about VX) and y driven
vx1 x1 0 dc 0.5 ac 0
vy y 0 dc 0.3 ac 0
* inputs and references at their levels
vin vin 0 dc 0.3 ac 0
vrp vrefp 0 dc {vrefp} ac 0
vrn vrefn 0 dc {vrefn} ac 0
vcm vcm 0 dc 0.3 ac 0
* VX on its own source: it drives Cs2's bottom plate in P2; sc1's reset switch to it is off
vvx vx 0 dc 0.5 ac 0
vsup vdd 0 dc {vdd}
* phases: P1 when ph = vdd, P2 with P2N when ph = 0
vph ph 0 dc {vdd}
vphb phb 0 dc 0
vrst rst 0 dc 0
xsc1 vin vrefp vrefn vcm vx vg x1 vg2 ph phb ph phb phb ph phb ph 0 vdd phb ph rst vdd 0 sc1
xsc2 x1 vcm vx vg2 y ph phb ph phb phb ph phb ph rst vdd 0 sc2
* CX1's plate floats in P2: 1 Gohm to VX gives the operating point a DC path
* (16 Mohm is its 100 fF at 100 kHz)
rcx xsc1.cx vx 1g

.control
set num_threads=1
* 100 kHz: switch tau far below the period, so imag(i)/w is the capacitance
set w = 628318.53
* ---- P1: bp to vg and bs to vg2 (they telescope over a cycle) ----
op
let vd = v(vdd)
set vd = "$&vd"
alter @vin[acmag] = 1
ac lin 1 1e5 1e5
let c = imag(i(vvg))/$w
set cbp1 = "$&c"
let c = imag(i(vvg2))/$w
set cf1 = "$&c"
alter @vin[acmag] = 0
alter @vx1[acmag] = 1
ac lin 1 1e5 1e5
let c = imag(i(vvg2))/$w
set cs21 = "$&c"
alter @vx1[acmag] = 0
* ---- P2 with P2N: bp from vrefn, bs from VX ----
alter vph dc = 0
alter vphb dc = $vd
op
alter @vrn[acmag] = 1
ac lin 1 1e5 1e5
let c = imag(i(vvg))/$w
set cbp2 = "$&c"
let c = imag(i(vvg2))/$w
set cf2 = "$&c"
alter @vrn[acmag] = 0
alter @vvx[acmag] = 1
ac lin 1 1e5 1e5
let c = imag(i(vvg2))/$w
set cs22 = "$&c"
alter @vvx[acmag] = 0
* integrating capacitors in P2: x1 to vg, y to vg2
alter @vx1[acmag] = 1
ac lin 1 1e5 1e5
let c = imag(i(vvg))/$w
set ci1 = "$&c"
alter @vx1[acmag] = 0
alter @vy[acmag] = 1
ac lin 1 1e5 1e5
let c = imag(i(vvg2))/$w
set ci2 = "$&c"
* ---- ratios ----
let cs1 = $cbp2 - $cbp1
let cf = $cf2 - $cf1
let cs2 = $cs22 - $cs21
let a1 = cs1/$ci1
let a2 = cs2/$ci2
let kf = cf/$ci2
echo cs1_f = $&cs1
echo cf_f = $&cf
echo cs2_f = $&cs2
echo ci1_f = $ci1
echo ci2_f = $ci2
echo cbp_vg_p1_f = $cbp1
echo a1 = $&a1
echo a2 = $&a2
echo kf = $&kf
.endc
.end
