pixcol: pixel on its column line with the sink, the off pixels, the wire and the ADC's sampling load
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/pixel.sp
.include ../cells/colsink.sp
.include iref.inc
.include offpix.inc
.include ../cells/clkgen.sp
* abstol: PD's currents are fA to pA (R3-14)
.option abstol=1e-15

.param tsel=1.55u tstep=3.95u qstep=0.9f
vsup vdd 0 {vdd}
vvss vss 0 0
vvrst vrst 0 {vrst}
* references through 1 kohm
vcm0 vcm0 0 0.3
rcm vcm0 vcm 1k
vrn0 vrn0 0 {vrefn}
rrn vrn0 vrefn 1k

* row driver: the selected row (RST_N to vrow, SEL to vdd), and the other rows (reset and select off)
vrstn rstnd 0 pwl(0 {vrow} 0.2u {vrow} 0.201u 0 1.2u 0 1.201u {vrow})
rrstn rstnd rstn 200
vsel seld 0 pwl(0 0 {tsel} 0 {tsel+1n} {vdd})
rsel seld sel 200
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
xoff pdoff vrst selo c2 vss offpix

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

* start state: CLK low, so P2 and P2D high, P1 and P1D low, q low (node list as benches/clk.sp)
* .ic holds the loop through the operating point (R3-8)
.ic v(xclk.ckb)={vdd} v(xclk.ck)=0 v(xclk.ckd)={vdd} v(xclk.ckd2)=0
.ic v(xclk.n1)=0 v(xclk.a1)={vdd} v(p1)=0 v(p1_b)={vdd} v(xclk.p1i)=0 v(xclk.d1a)={vdd}
.ic v(xclk.d1b)=0 v(xclk.e1)={vdd} v(p1d)=0 v(p1d_b)={vdd} v(xclk.f1)=0
.ic v(xclk.n2)={vdd} v(xclk.a2)=0 v(p2)={vdd} v(p2_b)=0 v(xclk.p2i)={vdd} v(xclk.d2a)=0
.ic v(xclk.d2b)={vdd} v(xclk.e2)=0 v(p2d)={vdd} v(p2d_b)=0 v(xclk.f2)={vdd}
.ic v(xclk.qb)={vdd} v(xclk.y5)={vdd} v(p2p)=0 v(p2p_b)={vdd} v(xclk.y6)=0 v(p2n)={vdd} v(p2n_b)=0
.ic v(xclk.rdrv)={vdd} v(xclk.rc)={vdd} v(xclk.s)=0 v(xclk.sb)={vdd} v(cmp)=0 v(cmp_b)={vdd}
.ic v(xclk.k1)=0 v(dclk)={vdd} v(dclk_b)=0

.control
set wr_singlescale
set wr_vecnames
save v(col) v(p1d) v(sel) v(pd) v(mark) i(vmsk)
tran 0.1n 6.4u 0 20n
meas tran isk find i(vmsk) at=3.9u
let iskua = 1e6 * isk
echo "sink_ua = $&iskua"
let qfc = 1e15 * 0.9e-15
echo "pd_qstep_fc = $&qfc"
wrdata pixcol.dat v(col) v(p1d) v(sel) v(pd) v(mark)
.endc
.end
