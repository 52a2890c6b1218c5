cmp: the comparator (StrongARM + SR latch): offset, decision time at 1 mV overdrive, idle and average current, and its kickback on the real second integrator
* What it simulates: transistors, transients only. Two circuits are solved together in every run:
* A. the comparator (cell comparator) alone, its inputs at a 0.3 V common mode through 1 kohm
*    each, strobe from two kit inverters (clkgen's output stage) driven by a 1 ns edge, q loaded
*    by 10 fF (cap_cmim, standing for clkgen's q input and the decimator's input bridge). It has
*    its own supply (vddc) so that its current is measured alone.
* B. the comparator on its real source: inp = y, the output of the second integrator (netlist
*    integ2: cells ota2 and sc2) held in P1 (p1, p1d high; p2, p2d, rst low) and biased by the
*    column sink (cell colsink, IREF from iref.inc); inn = vcmc, the comparator's own reference
*    line from 0.3 V through 1 kohm, beside vcm (ota2's input and sc2), as in netlist/column.sp. sc2's
*    input x1 (ota1's output) comes from 0.3 V through 1 kohm. y's level is set by a slow DC
*    path: 1 Gohm across Ci2 (vg2 to y) and 1 Gohm from a bench source vset into vg2, so that
*    y = 2 vcm - vset at DC (a time constant of 0.4 ms: within a transient the integrator holds
*    y as in P1, and only its own OTA drives it). Strobe at 5 MHz as clkgen makes it: high for
*    85 ns from 10 ns after P1 starts (P1 taken to start at 90 ns, 290 ns, ...), from the same
*    two-inverter stage; q loaded by 10 fF.
* 1. offset_mv (A; the mismatch rows take it from the short bench cmpofs): bisection by count (12 strobes, each in its own short transient from the
*    operating point): the input difference d = inp - inn halves its interval at each decision;
*    offset = the input difference at which q flips (q = 1 when d > offset_mv).
*    offset_loaded_mv (B), in the same 12 transients: bisection over vset (y from 60 mV below
*    vcm to 60 mV above), the strobe at 100 ns from the operating point (y still). Then one
*    transient at the threshold +/- 10 mV in y gives d = v(y) - v(vcmc) 1 ns before the strobe in
*    each (offset_loaded_mv is their mean, so ota2's own offset does not enter) and checks that
*    the two decisions differ (loaded_check = 1).
* 2. kick_mv (B), from those two transients (q = 1 and q = 0): the largest |v(y) - v(y) 1 ns
*    before the strobe| within 20 ns after the strobe's rise (kick_rise_mv) and within 20 ns
*    after its fall (kick_fall_mv), both taken from the strobe's 50% crossing; kick_mv is the
*    worst of the four. kick_inn_mv: the same on vcmc (inn).
* 3. decision_ns (A): strobe 50% rise to q crossing vdd/2, at d = offset + 1 mV (q rises, strobe
*    at 500 ns) and d = offset - 1 mV (q falls, strobe at 700 ns): the worse. Strobe at 300 ns
*    sets q = 0 first (d = offset - 20 mV); strobes at 900 and 1100 ns give +/- 20 mV.
* 4. avg_ua (A): comparator supply current over four whole 5 MHz periods (400-1200 ns), each
*    strobe flipping q. idle_ua: the same supply averaged over 1.4-2.0 us, clk low and inputs
*    still (from the transient, not an operating point).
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
* vcm (ota2's input, sc2) and x1 (ota1's output) through 1 kohm each; the comparator's inn on
* its own line vcmc through 1 kohm, as in netlist/column.sp
vcms vcms 0 0.3
rvcm vcms vcm 1k
rvcmc vcms vcmc 1k
vx1 vx1s 0 0.3
rx1 vx1s x1 1k
* y's level: 1 Gohm across Ci2 and 1 Gohm from vset into the summing node vg2
vset vsets 0 0.3
rset vsets vg2 1g
rdc vg2 y 1g
* phases held: P1 and P1D high, P2, P2D and RST low (complements opposite)
XI2 x1 vcm y vg2 vbp vdd 0 vdd 0 0 vdd 0 vdd 0 vdd 0 integ2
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
* A: 2., 3. strobe sequence about the offset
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
