pixleak: PD-node current of the pixel, unselected and selected, PD held at 0.99 V and 0.85 V
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/pixel.sp
.include ../cells/colsink.sp
.include iref.inc
.include offpix.inc
* Sign: positive = current drawn out of PD (as photocurrent and dark current); negative = into PD.

vsup vdd 0 {vdd}
vvss vss 0 0
vvrst vrst 0 {vrst}
* row lines: reset off (rst_n at vrow), select on or off
vrstn rstn 0 {vrow}
vselon selon 0 {vdd}
vseloff seloff 0 0

* column A: PD levels 0.99 V; column B: 0.85 V
* photodiodes (bench model): 10 fF junction, photocurrent and dark current off
cpda pdas 0 10f
ipha pdas 0 0
cpdb pdbs 0 10f
iphb pdbs 0 0
cpdc pdau 0 10f
iphc pdau 0 0
cpdd pdbu 0 10f
iphd pdbu 0 0
* PD held by sources: the current through each is the PD-node current
vhas pdas 0 0.99
vhau pdau 0 dc 0.99 ac 1
vhbs pdbs 0 0.85
vhbu pdbu 0 dc 0.85 ac 1
* the run's temperature, for 4kTG
btemp tempc 0 v=temper

xpas pdas vrst rstn selon cola vdd vss pixel
xpau pdau vrst rstn seloff cola vdd vss pixel
xpbs pdbs vrst rstn selon colb vdd vss pixel
xpbu pdbu vrst rstn seloff colb vdd vss pixel
* the 599 other pixels of each column
voffpd pdoff 0 {vrst - 0.01}
xoffa pdoff vrst seloff cola vss offpix
xoffb pdoff vrst seloff colb vss offpix
* column sinks with their bias currents (iref.inc)
xira irefa vdd irefsrc
xska cola irefa vbna vbpa vss vdd colsink
xirb irefb vdd irefsrc
xskb colb irefb vbnb vbpb vss vdd colsink

.control
op
* i(v) flows from the source's + node through it: positive when the PD node's devices push current
* into PD, so the current drawn out of PD (the sign of dark current) is -i(v)
let ius99 = -1e15 * i(vhau)
let is99 = -1e15 * i(vhas)
let ius85 = -1e15 * i(vhbu)
let is85 = -1e15 * i(vhbs)
* selected for T_sel = 55.2 us of the row (RST, the signal samples' weighted mean after SEL,
* the reset samples' weighted mean before the row ends, and the rest of the 110 us row)
let tsel = 0.4e-6 + 0.2e-6 * (255 + 2) / 3 + 0.2e-6 * (2 * 255 - 2) / 3 + 3.8e-6
let fsel = tsel / 66e-3
let iav99 = ius99 * (1 - fsel) + is99 * fsel
let iav85 = ius85 * (1 - fsel) + is85 * fsel
let iav = iav99
if abs(iav85) gt abs(iav99)
  let iav = iav85
end
let drop = abs(iav) * 1e-15 * 66e-3 / 10e-15 / 0.15 * 100
let dropd = abs(iav99) * 1e-15 * 66e-3 / 10e-15 / 0.15 * 100
print v(cola) v(colb) v(xpau.ns) v(xpbu.ns)
echo "i_unsel_099_fa = $&ius99"
echo "i_sel_099_fa = $&is99"
echo "i_unsel_085_fa = $&ius85"
echo "i_sel_085_fa = $&is85"
echo "i_avg_099_fa = $&iav99"
echo "i_avg_085_fa = $&iav85"
echo "i_avg_fa = $&iav"
echo "drop_pct = $&drop"
echo "drop_dark_pct = $&dropd"
* 4kTG: the shot noise of 2kTG/q
let kt2q = 2 * 1.380649e-23 * (v(tempc) + 273.15) / 1.602176634e-19
* unselected PD's conductance (fA/V): swept +/- 5 mV about its level
dc vhau 0.985 0.995 0.005
let g99 = -1e15 * (i(vhau)[2] - i(vhau)[0]) / 0.01
dc vhbu 0.845 0.855 0.005
let g85 = -1e15 * (i(vhbu)[2] - i(vhbu)[0]) / 0.01
* unselected PD's capacitance: 1 V at 1 kHz on its holding source
ac lin 1 1k 1k
let c99 = -imag(i(vhau)) / (2 * pi * 1e3)
let c85 = -imag(i(vhbu)) / (2 * pi * 1e3)
* photocurrent integrated over 66 ms on a node relaxing through G: (1 - exp(-x)) / x, x = G T / C
let x99 = dc1.g99 * 1e-15 * 66e-3 / c99
let x85 = dc2.g85 * 1e-15 * 66e-3 / c85
let gain99 = (1 - exp(-x99)) / x99
let gain85 = (1 - exp(-x85)) / x85
let ij99 = op1.kt2q * dc1.g99
let ij85 = op1.kt2q * dc2.g85
let cf99 = 1e15 * c99
let cf85 = 1e15 * c85
echo "g_unsel_099_fa_v = $&dc1.g99"
echo "g_unsel_085_fa_v = $&dc2.g85"
echo "i_johnson_099_fa = $&ij99"
echo "i_johnson_085_fa = $&ij85"
echo "c_pd_099_ff = $&cf99"
echo "c_pd_085_ff = $&cf85"
echo "int_gain_099 = $&gain99"
echo "int_gain_085 = $&gain85"
.endc
.end
