.subckt ota1 inp inn out vbp vdd vss
* tail, 7 bias units as 7 fingers
XMT tail vbp vdd vdd sg13_lv_pmos w=14u l=2u ng=7
* input pair: W*L 50 um2 (1/f), gm/ID ~ 21; bulk on tail (headroom)
XM1 c1 inp tail tail sg13_lv_pmos w=50u l=1u
XM2 c2 inn tail tail sg13_lv_pmos w=50u l=1u
* input cascodes, gate on vss: hide M1/M2 drains from d1/d2
XM1C d1 vss c1 vdd sg13_lv_pmos w=3u l=0.25u
XM2C d2 vss c2 vdd sg13_lv_pmos w=3u l=0.25u
* bleed: 12 fingers of MB2's finger (6x MB2): 3.0 uA of 3.5
* starved mirrors: A0 ~ gm1/(I3 g'), gm1 keeps the whole branch
XMK1 d1 vcn vss vss sg13_lv_nmos w=6.6u l=4u ng=12
XMK2 d2 vcn vss vss sg13_lv_nmos w=6.6u l=4u ng=12
* input-side diodes, 0.5 uA: d1 pole near 150 MHz
XM3 d1 d1 vss vss sg13_lv_nmos w=4u l=0.5u
XM4 d2 d2 vss vss sg13_lv_nmos w=4u l=0.5u
* output mirrors, B = 0.71: P2 crossing 10-15 MHz
XM5 s5 d1 vss vss sg13_lv_nmos w=2.85u l=0.5u
XM6 s6 d2 vss vss sg13_lv_nmos w=2.85u l=0.5u
* NMOS cascodes at vcn; M5C 6 um: sinking current for large falls
XM5C out vcn s5 vss sg13_lv_nmos w=6u l=0.5u
* M6C 4.5 um: wider lowers the d6 pole
XM6C d6 vcn s6 vss sg13_lv_nmos w=4.5u l=0.5u
* PMOS mirror 1:1, small gates: d6 pole ~150 MHz
XM7 d6 d6 vdd vdd sg13_lv_pmos w=1u l=0.5u
XM8 s8 d6 vdd vdd sg13_lv_pmos w=1u l=0.5u
* PMOS output cascode, gate at vcn
XM8C out vcn s8 vdd sg13_lv_pmos w=2u l=0.5u
* cascode and bleed bias, half a unit: L = 4.2 um sets the bleed
XMB1 nb1 vbp vdd vdd sg13_lv_pmos w=2u l=4.2u
* drops MB1's VSD to the tail's (ratio over supply)
XMB1D vcn vcn nb1 nb1 sg13_lv_pmos w=2u l=1u
* vcn diode: 2 fingers of the bleed finger
XMB2 vcn vcn vss vss sg13_lv_nmos w=1.1u l=4u ng=2
* rectifier A: PT1 carries (I3 - 2 I4)/8 when positive
XNA1 ra d1 vss vss sg13_lv_nmos w=1u l=1u
XNB2 pm1 d2 vss vss sg13_lv_nmos w=1u l=1u
XPM1 pm1 pm1 vdd vdd sg13_lv_pmos w=2u l=1u
* 2x: the dead zone (1.5x switched on with mismatch)
* booster off at rest: gain, phase and noise untouched
XPM2 ra pm1 vdd vdd sg13_lv_pmos w=4u l=1u
XPT1 ra ra vdd vdd sg13_lv_pmos w=2u l=1u
* rectifier B: PT2 carries (I4 - 2 I3)/8 when positive
XNA2 rb d2 vss vss sg13_lv_nmos w=1u l=1u
XNB1 pm2 d1 vss vss sg13_lv_nmos w=1u l=1u
XPM3 pm2 pm2 vdd vdd sg13_lv_pmos w=2u l=1u
XPM4 rb pm2 vdd vdd sg13_lv_pmos w=4u l=1u
XPT2 rb rb vdd vdd sg13_lv_pmos w=2u l=1u
* tail boost, 3.5x: 5.6x overshot at ss with bcs passives
XMTA1 tail ra vdd vdd sg13_lv_pmos w=3.5u l=0.5u
XMTA2 tail rb vdd vdd sg13_lv_pmos w=3.5u l=0.5u
* direct output drive, 1x: 2x and 3x overshot
XPX1 nd1 ra vdd vdd sg13_lv_pmos w=2u l=1u
XND1 nd1 nd1 vss vss sg13_lv_nmos w=1u l=0.5u
XNO1 out nd1 vss vss sg13_lv_nmos w=1u l=0.5u
XPO2 out rb vdd vdd sg13_lv_pmos w=1u l=0.5u
.ends ota1
