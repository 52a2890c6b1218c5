pixdc: column sink saturation and the pixel's PD-to-COL transfer over the swing, DC
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/pixel.sp
.include ../cells/colsink.sp
.include iref.inc
.include offpix.inc
.option abstol=1e-15

vsup vdd 0 {vdd}
vvss vss 0 0
vvrst vrst 0 {vrst}
vrstn rstn 0 {vrow}
vsel sel 0 {vdd}
vselo selo 0 0

* 1. sink with its column held
vch colh 0 0.1
xirh irefh vdd irefsrc
xskh colh irefh vbnh vbph vss vdd colsink

* 2. pixel, wire, off pixels, sink
vpd pd 0 0.99 ac 1
xpix pd vrst rstn sel c0 vdd vss pixel
xr1 c0 c1 vss rppd w=1u l=1.65u
xr2 c1 c2 vss rppd w=1u l=1.65u
xr3 c2 c3 vss rppd w=1u l=1.65u
xr4 c3 col vss rppd w=1u l=1.65u
voffpd pdoff 0 {vrst - 0.01}
xoff pdoff vrst selo c2 vss offpix
vmsk col colsk 0
xiref iref vdd irefsrc
xsink colsk iref vbn vbp vss vdd colsink

* 3. the pixel alone on an ideal sink
vpdn pdn 0 0.99 ac 1
xpixn pdn vrst rstn sel coln vdd vss pixel
isn coln 0 10u

.control
* pixel transfer first: it sets the swing
dc vpd 0.60 1.00 0.0025
let g = deriv(v(col))
let isk = 1e6 * i(vmsk)
meas dc coltop find v(col) at=0.99
meas dc gtop find g at=0.99
meas dc itop find isk at=0.99
let colbot = coltop - 0.15
meas dc pdbot when v(col)=$&colbot
meas dc gbot find g at=$&pdbot
meas dc ibot find isk at=$&pdbot
let inside = (v(col) ge colbot) * (v(col) le coltop)
let gin = g * inside + 10 * (1 - inside)
let gmin = vecmin(gin)
let iswing = 100 * (itop - ibot) / ibot
echo "col_top_v = $&coltop"
echo "col_bot_v = $&colbot"
echo "pd_bot_v = $&pdbot"
echo "sf_gain_top = $&gtop"
echo "sf_gain_bot = $&gbot"
echo "sf_gain_min = $&gmin"
echo "sink_ua_top = $&itop"
echo "sink_ua_bot = $&ibot"
echo "sink_swing_pct = $&iswing"
let cbhi = colbot + 0.10
set cbot = "$&colbot"
set cbhi = "$&cbhi"
* sink with its column held
dc vch 0.05 0.5 0.0025
let id = -i(vch)
let r = deriv(id) / id
meas dc r10 find r at=0.10
meas dc r20 find r at=0.20
let excess = r10 - r20
meas dc rbot find r at=$cbot
meas dc rbhi find r at=$cbhi
let exswing = rbot - rbhi
meas dc i10 find id at=0.10
let i10ua = 1e6 * i10
echo "sink_gds_id_010 = $&r10"
echo "sink_gds_id_020 = $&r20"
echo "sink_gds_excess = $&excess"
echo "sink_ua_010 = $&i10ua"
echo "sink_gds_excess_swing = $&exswing"
* 1/f at COL through the DCMS transfer
noise v(col) vpd dec 10 1 1k
setplot previous
let nf10 = onoise_spectrum[10] * onoise_spectrum[10] * 10
let nf100 = onoise_spectrum[20] * onoise_spectrum[20] * 100
let uv = 1e6 * sqrt(17.8 * nf10)
let fr = nf100 / nf10
echo "pix_1f_nf = $&nf10"
echo "pix_1f_dcms_uv = $&uv"
echo "pix_1f_f_ratio = $&fr"
noise v(coln) vpdn dec 10 1 1k
setplot previous
let nf10 = onoise_spectrum[10] * onoise_spectrum[10] * 10
let nf100 = onoise_spectrum[20] * onoise_spectrum[20] * 100
let uv = 1e6 * sqrt(17.8 * nf10)
let fr = nf100 / nf10
echo "sf_1f_nf = $&nf10"
echo "sf_1f_dcms_uv = $&uv"
echo "sf_1f_f_ratio = $&fr"
.endc
.end
