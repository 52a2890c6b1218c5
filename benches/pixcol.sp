pixcol: pixel on its column line with the sink, the off pixels, the wire and the ADC's sampling load
* What it simulates (transistors): cells/pixel.sp (the selected pixel, and the column's other 599
* pixels as one instance with m = 599: ngspice 45 honours m on a subcircuit instance, checked by
* hand against a single instance, R and MOS both scale by 599), cells/colsink.sp (sink, IREF = 1 uA
* beside 10 Mohm), the column wire as four RC sections (rppd ~500 ohm and cap_cmim ~500 fF each:
* 2 kohm, 2 pF), and the first integrator's input load as it appears on the column: the shared
* bottom plate of Cs1 + Cf (about 250 fF; one kit cap_cmim of 12.9 x 12.9 um stands for it, its
* top plate at VCM) switched onto the column on P1D and to VREFN on P2N (NMOS 3/0.13 and 2/0.13 as in
* sc1), clocked by the real cells/clkgen.sp from the bench's CLK driver (5 MHz, 1 ns edges, 200 ohm)
* with q held low. The selected pixel sits at the far end of the wire, the off pixels at its middle
* (PD held at VRST - 10 mV: their SF sources float highest), colsink and the load at the ADC end.
* Photodiode (bench model): 10 fF junction, dark current 0.1 fA, photocurrent off; the 75 mV PD
* step is a charge of 0.9 fC drawn from PD in 2 ns (10 fF plus the pixel's own ~2 fF on PD).
* Row lines (rst_n, sel) come from sources with 2 ns edges through 1 kohm.
* Sequence: rst_n low 0.2-1.2 us (reset); SEL rises at 1.55 us (in a P2); the PD step at 3.95 us
* (in a P2); end at 6.4 us. COL is read at the ADC end, at each P1D fall (the sampling instant).
* Deck prints sink_margin_mv (COL held at 0.10 V by a source on a second colsink: VDSAT = 2 ID/gm,
* gm/ID from IREF = 1.00 and 1.05 uA on two copies) and sink_vdsat_mv, sink_ua (the column's sink
* current after reset). Post meas/pixcol.py prints col_reset_v, sf_gain, settle_ns (the worse of
* settle_sel_ns and settle_pd_ns), pd_step_mv and sink_margin_swing_mv (margin at the lowest COL
* this corner reaches, col_reset_v - 0.15 V).
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/pixel.sp
.include ../cells/colsink.sp
.include iref.inc
.include ../cells/clkgen.sp

* Note: while the sampling load kicks the column, the floating PD drifts down by about 0.2 mV/us
* in this transient (about 2 pA; the DC gate current of the selected SF is 0.17 pA). The drift
* moves with the time step and the integration method and is taken as a simulator artefact; the
* post script fits it out of the settling, and pixleak (DC) gives the PD-node currents.
.param tsel=1.55u tstep=3.95u qstep=0.9f
vsup vdd 0 {vdd}
vvss vss 0 0
vvrst vrst 0 {vrst}
* references through 1 kohm
vcm0 vcm0 0 0.3
rcm vcm0 vcm 1k
vrn0 vrn0 0 {vrefn}
rrn vrn0 vrefn 1k

* row drivers (2 ns edges, 1 kohm): the selected row, and the other rows (reset off, select off)
vrstn rstnd 0 pwl(0 {vdd} 0.2u {vdd} 0.202u 0 1.2u 0 1.202u {vdd})
rrstn rstnd rstn 1k
vsel seld 0 pwl(0 0 {tsel} 0 {tsel+2n} {vdd})
rsel seld sel 1k
vrsto rstno 0 {vdd}
vselo selo 0 0
* marker for the post script: high while the PD step is drawn
vmark mark 0 pwl(0 0 {tstep} 0 {tstep+0.1n} 1 {tstep+2n} 1 {tstep+2.1n} 0)

* photodiode of the selected pixel: junction, dark current 0.1 fA, photocurrent off, the step
cpd pd 0 10f
idark pd 0 0.1f
iph pd 0 0
iinj pd 0 pwl(0 0 {tstep} 0 {tstep+0.1n} {qstep/2n} {tstep+2n} {qstep/2n} {tstep+2.1n} 0)

* the selected pixel at the far end of the wire (c0), the 599 off pixels at its middle (c2)
xpix pd vrst rstn sel c0 vdd vss pixel
voffpd pdoff 0 {vrst - 0.01}
xoff pdoff vrst rstno selo c2 vdd vss pixel m=599

* column wire: 4 sections of rppd (1 um wide, ~500 ohm with its heads) and cap_cmim (18.2 um square, ~500 fF)
xr1 c0 c1 vss rppd w=1u l=1.65u
xc1 c1 vss cap_cmim w=18.2u l=18.2u
xr2 c1 c2 vss rppd w=1u l=1.65u
xc2 c2 vss cap_cmim w=18.2u l=18.2u
xr3 c2 c3 vss rppd w=1u l=1.65u
xc3 c3 vss cap_cmim w=18.2u l=18.2u
xr4 c3 col vss rppd w=1u l=1.65u
xc4 col vss cap_cmim w=18.2u l=18.2u

* column sink at the ADC end (0 V source to read its current)
vmsk col colsk 0
xiref iref vdd irefsrc
xsink colsk iref vbn vbp vss vdd colsink

* the ADC's sampling load: bottom plate bp onto COL on P1D, to VREFN on P2N; top plate at VCM
xcs ts bp cap_cmim w=12.9u l=12.9u
rts ts vcm 1k
xsw1 col p1d bp vss sg13_lv_nmos w=3u l=0.13u
xsw2 vrefn p2n bp vss sg13_lv_nmos w=2u l=0.13u
* clock generator from the bench's CLK driver; q held low (P2N every cycle)
vck ckdrv 0 pulse(0 {vdd} 1n 1n 1n 99n 200n)
rck ckdrv clk 200
vq q 0 0
xclk clk q p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b p2p p2p_b p2n p2n_b cmp cmp_b dclk dclk_b vdd vss clkgen

* sink margin: two more colsinks with COL held at 0.10 V, IREF 1.00 and 1.05 uA
vca cola 0 0.1
xira irefa vdd irefsrc
xska cola irefa vbna vbpa vss vdd colsink
vcb colb 0 0.1
xirb irefb vdd irefsrc i=1.05u
xskb colb irefb vbnb vbpb vss vdd colsink

.control
set wr_singlescale
set wr_vecnames
save v(col) v(p1d) v(sel) v(pd) v(mark) i(vmsk) v(vbna) v(vbnb) i(vca) i(vcb)
tran 0.1n 6.4u 0 20n
* sink margin at COL = 0.10 V, from the operating point (the first point of the transient)
let ia = i(vca)[0]
let ib = i(vcb)[0]
let gmid = ln(ib / ia) / (v(vbnb)[0] - v(vbna)[0])
let vdsat = 2 / gmid
let margin = 1000 * (0.1 - vdsat)
let vdsatmv = 1000 * vdsat
let iska = -1e6 * ia
meas tran isk find i(vmsk) at=3.9u
let iskua = 1e6 * isk
echo "sink_margin_mv = $&margin"
echo "sink_vdsat_mv = $&vdsatmv"
echo "sink_gmid = $&gmid"
echo "sink_ua_010 = $&iska"
echo "sink_ua = $&iskua"
wrdata pixcol.dat v(col) v(p1d) v(sel) v(pd) v(mark)
.endc
.end
