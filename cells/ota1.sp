.subckt ota1 inp inn out vbp vdd vss
* tail, 7 bias units as 7 fingers
XMT tail vbp vdd vdd sg13_lv_pmos w=14u l=2u ng=7
* input pair: W*L 50 um2, 8 fingers of 6.25u as drawn; gm/ID ~ 25
* bulk on vdd: the body effect lifts the tail, M1's VSD >= 0.17 V at every corner
XM1 c1 inp tail vdd sg13_lv_pmos w=50u l=1u ng=8
XM2 c2 inn tail vdd sg13_lv_pmos w=50u l=1u ng=8
* input cascodes, gate on vss: hide M1/M2 drains from d1/d2
* 4 um: lower VSG, c1 0.18 V under the tail
XM1C d1 vss c1 vdd sg13_lv_pmos w=4u l=0.25u
XM2C d2 vss c2 vdd sg13_lv_pmos w=4u l=0.25u
* bleeds: 9 fingers of MB2's finger, 2.6 uA of 3.8
* A0 ~ gm1/I3 x the output stack's gm/gds; slew B (tail - bleed)
* bleeds, no booster or class-AB loop: no node that carries a step into the next cycle
* L = 2u: small gate on vbk, settled again before P2 ends
XMK1 d1 vbk vss vss sg13_lv_nmos w=2.7u l=2u ng=9
XMK2 d2 vbk vss vss sg13_lv_nmos w=2.7u l=2u ng=9
* input-side diodes, 1.2 uA: d1 pole near 230 MHz
* L = 0.7u: 1.5 deg of PM over 1u with the wiring on d1; 1/f
XM3 d1 d1 vss vss sg13_lv_nmos w=0.6u l=0.7u ng=3
XM4 d2 d2 vss vss sg13_lv_nmos w=0.6u l=0.7u ng=3
* output mirrors, 2 of M3's 3 fingers: B = 0.67, 3.4 uA of slew
XM5 s5 d1 vss vss sg13_lv_nmos w=0.4u l=0.7u ng=2
XM6 s6 d2 vss vss sg13_lv_nmos w=0.4u l=0.7u ng=2
* NMOS cascodes at vcn: s5 near 0.2 V at every corner
* L = 0.5u: 1.5 deg of PM over 1u, for 2 dB of gain at ff
* M6C as M5C, so that a kick on vcn is common to both sides
XM5C out vcn s5 vss sg13_lv_nmos w=2u l=0.5u
XM6C d6 vcn s6 vss sg13_lv_nmos w=2u l=0.5u
* PMOS mirror 1:1, 2 fingers of 1u; d6 pole near 170 MHz
XM7 d6 d6 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2
XM8 s8 d6 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2
* PMOS output cascode at vcp, sized as M5C
XM8C out vcp s8 vdd sg13_lv_pmos w=2u l=0.5u
* bleed bias, a quarter unit: vbk drives the bleeds alone
XMB1 vbk vbp vdd vdd sg13_lv_pmos w=2u l=8u
XMB2 vbk vbk vss vss sg13_lv_nmos w=0.3u l=2u
* vcp: VDD less a long PMOS diode, half MB2's current; M8's VSD near 0.2 V
XMB3 vcp vbk vss vss sg13_lv_nmos w=0.3u l=6u
XMB4 vcp vcp vdd vdd sg13_lv_pmos w=0.3u l=10u
* vcn on its own leg, a fifth of a unit
* the cascodes' kicks stay off vbk (int1_charge_residue)
XMB5 vcn vbp vdd vdd sg13_lv_pmos w=1.5u l=8u
XMB6 vcn vcn vss vss sg13_lv_nmos w=0.15u l=10u
.ends ota1
