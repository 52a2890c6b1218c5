* sw: on-resistance of sc1's switches against node voltage (DR6)
.include ../cells/sc1.sp

Vdd vdd 0 dc {vdd}
* NMOS switch (P1 and P1D on): sc1 pins vin vrefp vrefn vcm vx vg vo vg2, phases, rst, vdd, vss
XN nvin nrp nrn ncm nvx nvg nvo nvg2 vdd 0 vdd 0 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 sc1
Vnv nvin 0 dc 0.3
Vnb xn.bp 0 dc 0.3 ac 1
* the other pins of XN at quiet levels through 1 kohm
Rn1 nrp ncms 1k
Rn2 nrn ncms 1k
Rn3 ncm ncms 1k
Rn4 nvg ncms 1k
Rn5 nvo ncms 1k
Rn6 nvg2 ncms 1k
Rn7 nvx ncms 1k
Vncm ncms 0 dc 0.3
* transmission gate (P2P on, and P1)
* P1 on in both holds the top plates and CX1 at VCM and vo: with those switches open the plates
* float and the operating point was found only by the transient fallback (R3-8). At 10 Hz the
* capacitors pass no current, so the switch's conductance is unchanged.
XT tvin tvrp tvrn tcm tvx tvg tvo tvg2 vdd 0 0 vdd 0 vdd 0 vdd vdd 0 0 vdd 0 vdd 0 sc1
Vtr tvrp 0 dc {vrefp}
Vtb xt.bp 0 dc {vrefp} ac 1
Rt1 tvin tcms 1k
Rt2 tvrn tcms 1k
Rt3 tcm tcms 1k
Rt4 tvg tcms 1k
Rt5 tvo tcms 1k
Rt6 tvg2 tcms 1k
Rt7 tvx tcms 1k
Vtcm tcms 0 dc 0.3

.control
set rlist = ( )
foreach v 0.05 0.10 0.15 0.20 0.25 0.30 0.35 0.40 0.45
  alter vnv dc = $v
  alter vnb dc = $v
  op
  ac lin 1 10 10
  let rn = 1/mag(i(vnb))/1k
  set rlist = ( $rlist $&rn )
end
compose rn values $rlist
let rmax = vecmax(rn)
let rvcm = rn[5]
let rt = 1/mag(i(vtb))/1k
echo r_nmos_max_kohm = $&rmax
echo r_nmos_vcm_kohm = $&rvcm
echo r_tg_vrefp_kohm = $&rt
print rn
.endc
.end
