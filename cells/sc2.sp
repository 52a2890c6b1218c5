* sc2: switches and capacitors of the second integrator (y += a2 x1 in P2, a2 = Cs2/Ci2 = 0.15).
* P1: Cs2's bottom plate (bs) takes vin = x1 (on P1D) while its top plate (ts) sits at vcm (P1);
* ota1 holds x1 in P1, so Cs2 samples a still x1. P2: bs goes to vcm (P2D), ts to the summing
* node vg (P2): Cs2 dumps -Cs2 (x1 - vcm) into vg, and y rises by a2 (x1 - vcm): non-inverting.
* sc1's feedforward Cf (45 fF) dumps into vg in P2 as well (kf = Cf/Ci2 = 0.1125).
* RST shorts Ci2 (vg to vo): ota2 in unity feedback at vcm.
* Capacitors: cap_cmim units of 20 fF (3.6 x 3.6 um: 19.4 fF area + 0.6 fF edge, 1.5 fF/um2 and
* 0.04 fF/um): Cs2 = 3 units, Ci2 = 20 units, meant for one common-centroid array of 24 sites
* (4 x 6, Cs2's 3 units at the centre with one dummy, Ci2 around them). Cs2:Ci2 = 3:20 exactly,
* and the unit's mismatch (1 %um / 3.6 um = 0.28 %) leaves a2 within 0.2 % (1 sigma).
* Plates: the PLUS (top) plate of every unit faces the summing node side (ts, vg); the bottom
* plate, with the larger parasitic to substrate, is on the driven nets (bs, vo).
* Switches: NMOS only (every level is 0.18-0.42 V). At ss/-20 C/1.08 V an NMOS of W/L = 2/0.13
* is 1.4 kohm at 0.3 V, 7 kohm at 0.45 V (architecture, DR6); 1/0.13 (about 14 kohm at 0.45 V)
* settles Cs2 (60 fF, two switches in series) with tau < 2 ns against 95 ns phases, and keeps the
* channel charge small (about 0.2 fC a switch). Top-plate switches open first (P1, P2) so the
* bottom-plate switches (P1D, P2D) inject no signal-dependent charge.
* The complements (_b) and vdd are in the port list for the common phase bus; NMOS-only
* switches do not use them.
.subckt sc2 vin vcm vg vo p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b rst vdd vss
* Cs2: 3 units of 20 fF in parallel, top plate ts, bottom plate bs
XCS1 ts bs cap_cmim w=3.6u l=3.6u
XCS2 ts bs cap_cmim w=3.6u l=3.6u
XCS3 ts bs cap_cmim w=3.6u l=3.6u
* Ci2: 20 units of 20 fF, top plate on vg, bottom plate on vo
XCI1 vg vo cap_cmim w=3.6u l=3.6u
XCI2 vg vo cap_cmim w=3.6u l=3.6u
XCI3 vg vo cap_cmim w=3.6u l=3.6u
XCI4 vg vo cap_cmim w=3.6u l=3.6u
XCI5 vg vo cap_cmim w=3.6u l=3.6u
XCI6 vg vo cap_cmim w=3.6u l=3.6u
XCI7 vg vo cap_cmim w=3.6u l=3.6u
XCI8 vg vo cap_cmim w=3.6u l=3.6u
XCI9 vg vo cap_cmim w=3.6u l=3.6u
XCI10 vg vo cap_cmim w=3.6u l=3.6u
XCI11 vg vo cap_cmim w=3.6u l=3.6u
XCI12 vg vo cap_cmim w=3.6u l=3.6u
XCI13 vg vo cap_cmim w=3.6u l=3.6u
XCI14 vg vo cap_cmim w=3.6u l=3.6u
XCI15 vg vo cap_cmim w=3.6u l=3.6u
XCI16 vg vo cap_cmim w=3.6u l=3.6u
XCI17 vg vo cap_cmim w=3.6u l=3.6u
XCI18 vg vo cap_cmim w=3.6u l=3.6u
XCI19 vg vo cap_cmim w=3.6u l=3.6u
XCI20 vg vo cap_cmim w=3.6u l=3.6u
* bottom-plate switches (delayed phases): x1 in P1D, vcm in P2D
XS1 bs p1d vin vss sg13_lv_nmos w=1u l=0.13u
XS2 bs p2d vcm vss sg13_lv_nmos w=1u l=0.13u
* top-plate switches: vcm in P1, summing node in P2
XS3 ts p1 vcm vss sg13_lv_nmos w=1u l=0.13u
XS4 ts p2 vg vss sg13_lv_nmos w=1u l=0.13u
* reset: shorts Ci2 (vg to vo); 1/0.13 um gives a few kohm at 0.3 V, far below ota2's output
* resistance, so the OTA sits in unity feedback at vcm
XS5 vg rst vo vss sg13_lv_nmos w=1u l=0.13u
* estimated wire loads (schematic estimate): bottom plates of Cs2 (3 units) and Ci2 (20 units)
* to substrate, about 0.02 fF/um2 of plate plus the wires; short nets 1-2 fF
XW1 bs vss cparasitic c=2f
XW2 ts vss cparasitic c=1f
XW3 vo vss cparasitic c=6f
XW4 vg vss cparasitic c=2f
.ends sc2
