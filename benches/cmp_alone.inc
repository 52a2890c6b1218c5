* The comparator alone, part A of cmp and cmpofs (the including deck sets vdd).
* its own supply, for its current
vddc vddc 0 {vdd}
* strobe: 80 ns high every 200 ns from 100 ns, six strobes, then low (1 ns edges)
vck ck0 0 pwl(0 0 100n 0 101n {vdd} 180n {vdd} 181n 0 300n 0 301n {vdd} 380n {vdd} 381n 0
+ 500n 0 501n {vdd} 580n {vdd} 581n 0 700n 0 701n {vdd} 780n {vdd} 781n 0
+ 900n 0 901n {vdd} 980n {vdd} 981n 0 1100n 0 1101n {vdd} 1180n {vdd} 1181n 0)
* two kit inverters, as clkgen's output stage
XD1P ck1 ck0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XD1N ck1 ck0 0 0 sg13_lv_nmos w=0.5u l=0.13u
XD2P clk ck1 vdd vdd sg13_lv_pmos w=2u l=0.13u
XD2N clk ck1 0 0 sg13_lv_nmos w=1u l=0.13u
* inputs: inp = 0.3 + vos/2 + h(t), inn = 0.3 - vos/2 - h(t), each through 1 kohm; h changes
* while the strobe is low (120 ns before each strobe), 1 ns edges
vcmp sp0 0 0.3
voffp sp1 sp0 dc 0
vpatp sp2 sp1 pwl(0 0 220n 0 221n -10m 420n -10m 421n 0.5m 620n 0.5m 621n -0.5m
+ 820n -0.5m 821n 10m 1020n 10m 1021n -10m)
rp sp2 inp 1k
vcmn sn0 0 0.3
voffn sn1 sn0 dc 0
vpatn sn2 sn1 pwl(0 0 220n 0 221n 10m 420n 10m 421n -0.5m 620n -0.5m 621n 0.5m
+ 820n 0.5m 821n -10m 1020n -10m 1021n 10m)
rn sn2 inn 1k
XDUT inp inn clk q qb vddc 0 comparator
* load on q: 10 fF kit capacitor (2.53 x 2.53 um cap_cmim)
XCQ q 0 cap_cmim w=2.53u l=2.53u
* start state (R3-8): the latch's operating point with q low (the NAND latch holds either)
.nodeset v(q)=0 v(qb)={vdd}

