pixleak: PD-node current of the pixel, unselected and selected, PD held at 0.99 V and 0.85 V
* What it simulates: cells/pixel.sp and cells/colsink.sp as transistors, DC operating point. Two
* columns, one for each PD level; on each, one pixel selected (sel = vdd, its column sunk by the real
* colsink with IREF from iref.inc), one unselected (sel = 0) and the column's 599 other pixels
* (offpix.inc, PD at VRST - 10 mV) on the same column line. rst_n = vrow (reset off: the row
* driver's high level, a corner parameter) for all. The bench photodiode (10 fF junction,
* photocurrent and dark current sources) is there with both current sources off: a leakage bench
* measures the devices. Each PD node is held by a voltage source, and its current is the PD-node
* current.
* Sign: positive = current drawn out of PD (it discharges PD, as photocurrent and dark current do);
* negative = current into PD (the reset switch and the SF's gate-drain overlap charge it toward VRST).
* Prints (fA): i_unsel_099_fa, i_sel_099_fa, i_unsel_085_fa, i_sel_085_fa; i_avg_099_fa and
* i_avg_085_fa, the 66 ms averages: the charge between the reset and the signal samples counts the
* selected current for T_sel = 55.2 us (row timing at M = 255 and 5 MHz: 0.4 us RST, then the signal
* samples' decimator-weighted mean 0.2 us x (M+2)/3 after SEL rises, plus the reset samples'
* weighted mean 0.2 us x (2M-2)/3 before the row ends and the 3.8 us left of the 110 us row), and the
* unselected current for the rest of 66 ms;
* i_avg_fa, the one of larger magnitude; drop_pct = |i_avg_fa| x 66 ms / 10 fF / 0.15 V x 100, the
* 66 ms drift as a share of the 0.15 V swing at the worse level; drop_dark_pct the same at 0.99 V.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/pixel.sp
.include ../cells/colsink.sp
.include iref.inc
.include offpix.inc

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
vhau pdau 0 0.99
vhbs pdbs 0 0.85
vhbu pdbu 0 0.85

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
.endc
.end
