blocks cmp: comparator threshold and kickback on its real source, y from the second integrator
.include header.spice
.include cells.spice
.include ../../benches/iref.inc
.include ../../netlist/integ2.sp

vsup vdd 0 dc {vdd}
* bias: column sink on IREF, its column held at VCM
xiref iref vdd irefsrc
vcol col 0 dc 0.3
xbias col iref vbn vbp 0 vdd colsink
* vcm and x1 through 1 kohm; inn on its own line vcmc, as in column.sp
vcms vcms 0 dc 0.3
rvcm vcms vcm 1k
rvcmc vcms vcmc 1k
* x1 and VX at 0.5 V through 1 kohm each
vx1 vx1s 0 dc 0.5
rx1 vx1s x1 1k
rvx vx1s vx 1k
* y's level: 1 Gohm across Ci2, 1 Gohm from vset; y = 2 VCM - vset at DC, 0.4 ms
vset vsets 0 dc 0.3
rset vsets vg2 1g
rdc vg2 y 1g
* second integrator held in P1
xi2 x1 vcm vx y vg2 vbp vdd 0 vdd 0 0 vdd 0 vdd 0 vdd 0 integ2
* strobe at 10 ns, 40 ns high, through clkgen's last two inverter sizes
vck ck0 0 pulse(0 {vdd} 10n 1n 1n 39n 200n)
xl1p ck1 ck0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xl1n ck1 ck0 0 0 sg13_lv_nmos w=0.5u l=0.13u
xl2p ck ck1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xl2n ck ck1 0 0 sg13_lv_nmos w=1u l=0.13u
xcmp y vcmc ck q qb vdd 0 comparator
* q's load: 10 fF
xcq q 0 cap_cmim w=2.53u l=2.53u
* latch from a known state, q low
.nodeset v(q)=0 v(qb)={vdd}

.control
set num_threads=1
op
let vh = v(vdd)/2
set vh = "$&vh"
* threshold: bisection over vset, y within VCM +/- 40 mV; 8 strobes, 0.3 mV
set lo = 0.26
set hi = 0.34
repeat 8
  let mid = ($lo + $hi)/2
  set midv = "$&mid"
  alter vset dc = $&mid
  tran 0.1n 45n 0 1n
  let qv = v(q)[length(v(q)) - 1]
* q = 1: y above the threshold, so vset below its own
  if qv > $vh
    set lo = "$midv"
  else
    set hi = "$midv"
  end
end
* y 10 mV above the threshold (q = 1), then 10 mV below (q = 0)
let th = ($lo + $hi)/2
let vsa = th - 0.01
let vsb = th + 0.01
set vsb = "$&vsb"
alter vset dc = $&vsa
tran 0.1n 71n 0 1n
meas tran ya find v(y) at=9n
meas tran na find v(vcmc) at=9n
let qa = v(q)[length(v(q)) - 1]
let ky = abs(v(y) - ya)
meas tran kra max ky from=10.5n to=30.5n
meas tran kfa max ky from=50.5n to=70.5n
let da = ya - na
set da = "$&da"
set qa = "$&qa"
set kra = "$&kra"
set kfa = "$&kfa"
alter vset dc = $vsb
tran 0.1n 71n 0 1n
meas tran yb find v(y) at=9n
meas tran nb find v(vcmc) at=9n
let qb = v(q)[length(v(q)) - 1]
let ky = abs(v(y) - yb)
meas tran krb max ky from=10.5n to=30.5n
meas tran kfb max ky from=50.5n to=70.5n
* offset: the mean of y - vcmc in the two; both decisions must differ
let ofs = ($da + yb - nb)/2
let chk = ($qa gt $vh) and (qb lt $vh)
let k1 = max($kra, $kfa)
let k2 = max(krb, kfb)
let kick = max(k1, k2)
echo cmp_check = $&chk
echo cmp_offset = $&ofs
echo cmp_kick = $&kick
.endc
.end
