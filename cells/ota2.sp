.subckt ota2 inp inn out vbp vdd vss
* tail: two bias units, 2 uA
XMT1 tl vbp vdd vdd sg13_lv_pmos w=2u l=2u
XMT2 tl vbp vdd vdd sg13_lv_pmos w=2u l=2u
* input pair, gm/ID 22; L = 0.5 um: small summing-node gate; bulk on tl (headroom)
XM1 a1 inp tl tl sg13_lv_pmos w=8u l=0.5u
XM2 a2 inn tl tl sg13_lv_pmos w=8u l=0.5u
* inp-side diode: 2 self-cascode units (1 uA); small gates: a1 pole ~40 MHz
* self-cascode 8/0.5 over 1/2 (32x): bottom VDS n UT ln 33, PTAT, no bias branch
XM3AC a1 a1 s3 vss sg13_lv_nmos w=8u l=0.5u
XM3A s3 a1 vss vss sg13_lv_nmos w=1u l=2u
XM3BC a1 a1 s3 vss sg13_lv_nmos w=8u l=0.5u
XM3B s3 a1 vss vss sg13_lv_nmos w=1u l=2u
* output sink, 1 unit (B = 1/2); cascode 8/1 um: less DIBL, more of the 0.18 V low edge
XM5C out a1 s5 vss sg13_lv_nmos w=8u l=1u
XM5 s5 a1 vss vss sg13_lv_nmos w=1u l=2u
* inn-side diode (2 units) and its copy into the PMOS mirror
XM4AC a2 a2 s4 vss sg13_lv_nmos w=8u l=0.5u
XM4A s4 a2 vss vss sg13_lv_nmos w=1u l=2u
XM4BC a2 a2 s4 vss sg13_lv_nmos w=8u l=0.5u
XM4B s4 a2 vss vss sg13_lv_nmos w=1u l=2u
XM6C d7 a2 s6 vss sg13_lv_nmos w=8u l=0.5u
XM6 s6 a2 vss vss sg13_lv_nmos w=1u l=2u
* PMOS mirror 1:1, self-cascodes 0.5/1 under 2/0.25 um: small, d7 near 26-33 MHz
XM7 s7 d7 vdd vdd sg13_lv_pmos w=0.5u l=1u
XM7C d7 d7 s7 vdd sg13_lv_pmos w=2u l=0.25u
XM8 s8 d7 vdd vdd sg13_lv_pmos w=0.5u l=1u
XM8C out d7 s8 vdd sg13_lv_pmos w=2u l=0.25u
* compensation, 150 fF: crossing 9 MHz in P1, 5 MHz in P2
XCC out vss cap_cmim w=10u l=10u
* estimated wire loads (until extraction)
XW1 tl vss cparasitic c=1f
XW2 a1 vss cparasitic c=1f
XW3 a2 vss cparasitic c=1f
XW6 d7 vss cparasitic c=2f
XW7 out vss cparasitic c=2f
.ends ota2
