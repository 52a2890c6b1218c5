cmp: comparator offset, decision time, current and kickback on the second integrator
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include ../cells/comparator.sp
.include ../cells/ota2.sp
.include ../cells/sc2.sp
.include ../cells/colsink.sp
.include iref.inc
.include ../netlist/integ2.sp

vdd vdd 0 {vdd}

**** A: the comparator alone (cmp_alone.inc)
.include cmp_alone.inc

**** B: the comparator on the second integrator held in P1
* bias: column sink with its 1 uA reference, COL held at 0.3 V
xiref iref vdd irefsrc
vcol col 0 0.3
XBIAS col iref vbn vbp 0 vdd colsink
* vcm (ota2's input, sc2), x1 (ota1's output) and VX through 1 kohm each; the comparator's inn on
* its own line vcmc through 1 kohm, as in netlist/column.sp
vcms vcms 0 0.3
rvcm vcms vcm 1k
rvcmc vcms vcmc 1k
vx1 vx1s 0 0.5
rx1 vx1s x1 1k
rvx vx1s vx 1k
* y's level: 1 Gohm across Ci2 and 1 Gohm from vset into the summing node vg2
* y = 2 vcm - vset at DC; 0.4 ms, so within a transient y holds as in P1
vset vsets 0 0.3
rset vsets vg2 1g
rdc vg2 y 1g
* phases held: P1 and P1D high, P2, P2D and RST low (complements opposite)
XI2 x1 vcm vx y vg2 vbp vdd 0 vdd 0 0 vdd 0 vdd 0 vdd 0 integ2
* strobe: 85 ns high every 200 ns from 100 ns (1 ns edges), through the same inverter stage
vckl cl0 0 pulse(0 {vdd} 100n 1n 1n 84n 200n)
XL1P cl1 cl0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XL1N cl1 cl0 0 0 sg13_lv_nmos w=0.5u l=0.13u
XL2P clkl cl1 vdd vdd sg13_lv_pmos w=2u l=0.13u
XL2N clkl cl1 0 0 sg13_lv_nmos w=1u l=0.13u
XDUTL y vcmc clkl ql qbl vdd 0 comparator
XCQL ql 0 cap_cmim w=2.53u l=2.53u
* start state (R3-8): the loaded comparator's latch with q low
.nodeset v(ql)=0 v(qbl)={vdd}

.control
save v(clk) v(q) v(qb) i(vddc) v(vdd) v(clkl) v(ql) v(y) v(vcmc)
op
let vh = v(vdd)/2
set vh = "$&vh"
* 1. offset by bisection: 12 decisions over +/- 40 mV (A) and over vset +/- 60 mV (B)
set lo = -0.04
set hi = 0.04
set llo = 0.24
set lhi = 0.36
repeat 12
  let mid = ($lo + $hi)/2
  let midh = mid/2
  let midn = -mid/2
  set midv = "$&mid"
  alter voffp dc = $&midh
  alter voffn dc = $&midn
  let lmid = ($llo + $lhi)/2
  set lmidv = "$&lmid"
  alter vset dc = $&lmid
  tran 0.1n 190n
  let qv = v(q)[length(v(q)) - 1]
  if qv > $vh
    set hi = "$midv"
  else
    set lo = "$midv"
  end
* B: q = 1 means y above the threshold: y = 2 vcm - vset, so vset was below its threshold
  let qlv = v(ql)[length(v(ql)) - 1]
  if qlv > $vh
    set llo = "$lmidv"
  else
    set lhi = "$lmidv"
  end
  destroy
end
let vos = ($lo + $hi)/2
let vosh = vos/2
let vosn = -vos/2
let offset = 1000*vos
echo "offset_mv = $&offset"
* B: one strobe at the threshold +10 mV in y (vset - 10 mV), then -10 mV; kicks from each
let vsth = ($llo + $lhi)/2
let vsp = vsth - 0.01
let vsn = vsth + 0.01
alter vset dc = $&vsp
tran 0.1n 190n
meas tran y0p find v(y) at=99n
meas tran n0p find v(vcmc) at=99n
meas tran trp when v(clkl)=$vh rise=1
meas tran tfp when v(clkl)=$vh fall=1
let qp = v(ql)[length(v(ql)) - 1]
let kyp = abs(v(y) - y0p)
let knp = abs(v(vcmc) - n0p)
let trpe = trp + 20n
let tfpe = tfp + 20n
meas tran kyrp max kyp from=$&trp to=$&trpe
meas tran kyfp max kyp from=$&tfp to=$&tfpe
meas tran knrp max knp from=$&trp to=$&trpe
meas tran knfp max knp from=$&tfp to=$&tfpe
* carried to the next transient's plot as variables
let dpos = y0p - n0p
set kyr1 = "$&kyrp"
set kyf1 = "$&kyfp"
set knr1 = "$&knrp"
set knf1 = "$&knfp"
set dpos = "$&dpos"
set qpos = "$&qp"
destroy
alter vset dc = $&vsn
tran 0.1n 190n
meas tran y0n find v(y) at=99n
meas tran n0n find v(vcmc) at=99n
meas tran trn when v(clkl)=$vh rise=1
meas tran tfn when v(clkl)=$vh fall=1
let qn = v(ql)[length(v(ql)) - 1]
let kyn = abs(v(y) - y0n)
let knn = abs(v(vcmc) - n0n)
let trne = trn + 20n
let tfne = tfn + 20n
meas tran kyrn max kyn from=$&trn to=$&trne
meas tran kyfn max kyn from=$&tfn to=$&tfne
meas tran knrn max knn from=$&trn to=$&trne
meas tran knfn max knn from=$&tfn to=$&tfne
let offl = 1000*($dpos + y0n - n0n)/2
let offla = abs(offl)
let chk = ($qpos gt $vh) and (qn lt $vh)
* (the larger of a and b is (a + b + |a - b|)/2)
let kr = 500*($kyr1 + kyrn + abs($kyr1 - kyrn))
let kf = 500*($kyf1 + kyfn + abs($kyf1 - kyfn))
let kk = (kr + kf + abs(kr - kf))/2
let knr = $knr1 + knrn + abs($knr1 - knrn)
let knf = $knf1 + knfn + abs($knf1 - knfn)
let kinn = 250*(knr + knf + abs(knr - knf))
echo "offset_loaded_mv = $&offl"
echo "offset_loaded_abs_mv = $&offla"
echo "loaded_check = $&chk"
echo "kick_rise_mv = $&kr"
echo "kick_fall_mv = $&kf"
echo "kick_mv = $&kk"
echo "kick_inn_mv = $&kinn"
destroy
* A: decision time and current, strobes about the offset
alter voffp dc = $&vosh
alter voffn dc = $&vosn
tran 0.1n 2u
meas tran dt_rise trig v(clk) val=$vh rise=1 td=450n targ v(q) val=$vh rise=1 td=450n
meas tran dt_fall trig v(clk) val=$vh rise=1 td=650n targ v(q) val=$vh fall=1 td=650n
meas tran iavg avg i(vddc) from=400n to=1200n
meas tran iidle avg i(vddc) from=1.4u to=2.0u
let decision = 1e9*max(dt_rise, dt_fall)
let dec_rise = 1e9*dt_rise
let dec_fall = 1e9*dt_fall
let avg = -1e6*iavg
let idle = 1e6*abs(iidle)
echo "decision_ns = $&decision"
echo "decision_rise_ns = $&dec_rise"
echo "decision_fall_ns = $&dec_fall"
echo "avg_ua = $&avg"
echo "idle_ua = $&idle"
.endc
.end
