* The bench around the column in dcms64, col255, colfs and ovl.
vdd vdd 0 {vdd}
* VRST, VREFP, VREFN through 1 kohm each, no column-local decoupling
vrst_s vrst_s 0 {vrst}
rrst_s vrst_s vrst 1k
vrefp_s vrefp_s 0 {vrefp}
rrefp_s vrefp_s vrefp 1k
vrefn_s vrefn_s 0 {vrefn}
rrefn_s vrefn_s vrefn 1k
* VCM twice: the switched line vcm and the comparator's own vcmc
vcm_s vcm_s 0 0.3
rcm_s vcm_s vcm 1k
rcmc_s vcm_s vcmc 1k
* VX: x1's centre
vx_s vx_s 0 0.5
rx_s vx_s vx 1k
xiref iref vdd irefsrc
* CLK: 5 MHz CMOS driver, 1 ns edges, 200 ohm
vclk clk_s 0 pulse(0 {vdd} 10n 1n 1n 99n 200n)
rclk clk_s clk 200

xcol col vdd 0 vrefp vrefn vcm vcmc vx iref clk rst q dclk column

* column wire, colfar (pixel end) to col: 4 x (500 ohm, 0.5 pF), metal, so plain R and C
rw1 colfar cw1 500
cw1 cw1 0 0.5p
rw2 cw1 cw2 500
cw2 cw2 0 0.5p
rw3 cw2 cw3 500
cw3 cw3 0 0.5p
rw4 cw3 col 500
cw4 col 0 0.5p

* d_cosim: controller and decimator (colctl.sv, rtl/decimator.sv)
aad [dclk q] [dclk_d q_d] adcb
.model adcb adc_bridge in_low={vdd/2} in_high={vdd/2}
adut [dclk_d q_d] [sel_d rstn_d rst_d inj_d] dut
ada [sel_d rst_d inj_d] [sel_a rst_a inj] dacb
.model dacb dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
adr [rstn_d] [rstn_a] dacr
.model dacr dac_bridge out_low=0 out_high={vrow} t_rise=1n t_fall=1n
* row lines and RST through 200 ohm; q's decimator pin, 10 fF
rsel sel_a sel 200
rrstn rstn_a rst_n 200
rrst rst_a rst 200
cq q 0 10f
rinj inj 0 1meg
* start state (R3-8): CLK low at t = 0, so P2 and P2D high, P1 and P1D low, q low, the strobe
* low and the comparator in reset; each loop's nodes and the strobe's RC start there (tran uic)
.ic v(xcol.xclk.ckb)={vdd} v(xcol.xclk.ck)=0 v(xcol.xclk.ckd)={vdd} v(xcol.xclk.ckd2)=0
.ic v(xcol.xclk.n1)=0 v(xcol.xclk.a1)={vdd} v(xcol.p1)=0 v(xcol.p1_b)={vdd} v(xcol.xclk.p1i)=0
.ic v(xcol.xclk.d1a)={vdd} v(xcol.xclk.d1b)=0 v(xcol.xclk.e1)={vdd} v(xcol.p1d)=0
.ic v(xcol.p1d_b)={vdd} v(xcol.xclk.f1)=0
.ic v(xcol.xclk.n2)={vdd} v(xcol.xclk.a2)=0 v(xcol.p2)={vdd} v(xcol.p2_b)=0 v(xcol.xclk.p2i)={vdd}
.ic v(xcol.xclk.d2a)=0 v(xcol.xclk.d2b)={vdd} v(xcol.xclk.e2)=0 v(xcol.p2d)={vdd} v(xcol.p2d_b)=0
.ic v(xcol.xclk.f2)={vdd} v(xcol.xclk.qb)={vdd} v(xcol.xclk.y5)={vdd} v(xcol.p2p)=0
.ic v(xcol.p2p_b)={vdd} v(xcol.xclk.y6)=0 v(xcol.p2n)={vdd} v(xcol.p2n_b)=0
.ic v(xcol.xclk.rdrv)={vdd} v(xcol.xclk.rc)={vdd} v(xcol.xclk.s)=0 v(xcol.xclk.sb)={vdd}
.ic v(xcol.cmp)=0 v(xcol.cmp_b)={vdd} v(xcol.xclk.k1)=0 v(dclk)={vdd} v(xcol.dclk_b)=0
.ic v(xcol.xcmp.trk)={vdd} v(xcol.xcmp.ckd)=0 v(xcol.xcmp.enb)={vdd} v(xcol.xcmp.so1)={vdd}
.ic v(xcol.xcmp.so2)={vdd} v(q)=0 v(xcol.qb)={vdd}
