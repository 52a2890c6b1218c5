# mimcol datasheet

mimcol is column readout IP for a low-light image sensor on IHP SG13G2 (sg13_lv devices): a 3T
pixel, its column sink, a second-order incremental sigma-delta ADC on two switched-capacitor
integrators with current-mirror OTAs, a StrongARM comparator, a non-overlapping clock generator
and a decimator in sg13g2_stdcell that does digital correlated multiple sampling (DCMS): the reset
conversion's code D_R goes to the chip's frame memory, and 66 ms later the signal conversion runs
preloaded with D_R and subtracting, so the column outputs D_R - D_S. One column fits a 32 um pitch:
the first integrator's core is drawn 31.96 um wide, the routed decimator 31.68 um.

Each figure names the run that made it and says where it comes from: **extracted** (ota1 and sc1
from their drawn layout, capacitance only, as leaf cells joined by netlist without integ1's
interconnect, the other cells schematic; the one figure on the whole drawn integ1, interconnect
included, is integ1pm's phase margin in `signoff/integ1.toml`), **schematic** (kit
transistors with computed junction areas and estimated wire loads), or **model** (the
real-number model fed by transistor block runs at the same corner, or the `.noise` estimate
carried through the DCMS transfer; ngspice has no periodic noise analysis).

## Ports

The column below the column line is `netlist/column.sp`; the pixel is `cells/pixel.sp`; the
decimator is `rtl/decimator.sv`.

| port | block | direction | what |
|---|---|---|---|
| `col` | column | analog in | column line: pixel output, sink, ADC input (VIN) |
| `vdd`, `vss` | all | supply | 1.08-1.32 V |
| `vrefp`, `vrefn` | column | reference | 0.55 V, 0.05 V (S = 0.5 V), each through 1 kohm on the bench |
| `vcm`, `vcmc` | column | reference | 0.3 V: the switched line, and the comparator's own unswitched line |
| `vx` | column | reference | 0.5 V, the centre of the first integrator's output x1 (through 1 kohm on the bench); its error is an offset that DCMS removes |
| `iref` | column | bias in | 1 uA from a PMOS mirror of 8/8 um devices (input and output), or a source no noisier at any frequency: the noise figures count that mirror's 1/f and thermal noise (the noise bench's `irefmir`, benches/iref.inc) |
| `clk` | column | in | 5 MHz clock |
| `rst` | column | in | integrator reset, high between conversions: Ci1 charged to VX - VCM, Ci2 shorted |
| `q` | column | out | comparator decision, one a clock |
| `dclk` | column | out | decimator clock (CLK inverted: its rise starts P2) |
| `pd`, `vrst`, `rst_n`, `sel` | pixel | analog, in | photodiode node, reset level 1.0 V, reset (low active, high at the row driver's VROW), row select |
| `clk`, `rst_n`, `osr_255`, `start`, `sub`, `bit_in` | decimator | in | DCLK, asynchronous reset, ratio 255 (else 64), start of a conversion, subtract (signal conversion), the comparator's q |
| `preload[16:0]`, `dr_min[16:0]` | decimator | in | D_R from the frame memory; the black-sun threshold |
| `code[16:0]`, `done`, `sat` | decimator | out | 17-bit two's complement D_R - D_S after exactly M captures; overload below VREFN, or black sun |

## Cells

The leaf cells are SPICE subcircuits in `cells/`, each device's sizing reason beside it; ota1 and
sc1 are also drawn (`layout/integ1.py`), and joined in its top cell integ1 (sc1 above ota1, 32 um
wide) as `netlist/integ1.sp` joins them; `signoff/integ1.toml` judges all three.
`netlist/` joins the cells into the integrators and the column.

| cell | what it is | design choices |
|---|---|---|
| `pixel` | 3T pixel: reset switch, source follower, select; the photodiode (junction, photocurrent, dark current) is the bench's | PD holds its charge for 66 ms (DR5): each size is set by PD-node leakage first; the follower is 1.2/0.13 um, the narrowest at L = 0.13 um that holds its 1/f to the 100 uV line, and its gate overlaps set the noise at ff (doc/sf-width.md) |
| `colsink` | column current sink (the pixel's source-follower bias) and the column's bias voltages vbn, vbp | IREF (1 uA) flows through R1 into the diode M1; iref, one cascode VGS above vbn, biases the vbp branch's cascode M2C, so M2's drain sits near vbn as M1's does and the 1 uA copy holds with vbp 0.5 V higher. Equal 10 um fingers everywhere (narrow-width effect), ratio by finger count; L = 2 um on the mirror (gm/ID tables in `gmid/tables`, ngspice sweeps of the mirror) |
| `ota1` | first-integrator OTA: current-mirror OTA with bleeds; out = -A (inn - inp), inn the summing node vg, inp at VCM, x1 about VX | A0 ~ gm1/I3 times the output stack's gm/gds: MK1/MK2 bleed 2.6 of each side's 3.8 uA, so the diodes carry 1.2 uA and the output branch 0.8 uA (B = 2/3, 3.4 uA of slew) while gm1 keeps the whole branch; with x1 about VX = 0.5 V the NMOS output stack keeps 0.35 V at the window's low edge (R4-2). The bleeds, the NMOS cascodes and the PMOS cascode are biased each from its own leg, and there is no booster: no node carries one cycle's step into the next. Input pair 50/1 um in 8 fingers, bulk on vdd |
| `sc1` | first integrator's capacitors and switches: x1 += a1 (VIN - VREF) in P2, a1 = Cs1/Ci1 = 0.25; Cf = kf Ci2 (45 fF) shares Cs1's bottom plate bp and dumps into ota2's summing node vg2 in P2 (DR1); in reset vg goes to VCM and x1 to VX, so Ci1 starts at VX - VCM and x1 swings about VX (R4-2) | the one node bp takes VIN and VREF, so the ADC's gain rests on VREFP - VREFN alone; top plates on the summing-node side; the bottom-plate switches (P1D, P2P, P2N) open after the top-plate ones (P1, P2): no signal charge; switches on x1 (reset to VX, CX1) are transmission gates, rst's complement made in the cell |
| `ota2` | second-integrator OTA: current-mirror OTA, PMOS input pair, B = 1/2 | every NMOS leg is a self-cascode, bottom 1/2 um under an 8/0.5 um cascode, gates on the diode node: in weak inversion the aspect ratio (32x) holds the bottom VDS at n UT ln 33, PTAT as its saturation needs, with no bias branch |
| `sc2` | second integrator's capacitors and switches: y += a2 (x1 - VX) in P2, a2 = Cs2/Ci2 = 3/20 (non-inverting, DR1); sc1's Cf also dumps into vg in P2 | cap_cmim units of 20 fF, top plates on the summing-node side; the bottom plate takes x1 in P1D and VX in P2D through transmission gates (0.35-0.65 V), the top plate and reset NMOS at VCM; the top-plate switches open before the bottom-plate ones |
| `comparator` | PMOS-input StrongARM behind two sampling switches, NAND SR latch; q = 1 when inp > inn | the switches track while clk is low and open ~0.5 ns before the tail turns on, so the latch's kick lands on the isolated gp/gn as common mode, not on y; every NMOS that stands off against the supply in reset is at L = 0.13 um and every such PMOS at L >= 0.5 um: this kit's lv NMOS leaks more off at longer L, its lv PMOS less (idle current) |
| `clkgen` | two-phase non-overlapping clock, static CMOS: P1, P2, the delayed P1D, P2D, P2P and P2N (P2D steered by q), the strobe CMP and DCLK, each with its complement | each branch is NOR -> INV -> P1 (or P2) and a delay line -> P1D (P2D); each NOR waits for the other branch's delayed phase to fall. CMP = CLK and P1 delayed through an rppd/cap_cmim RC, which tracks over corners better than gates. Unit inverter N 0.5/0.13, P 1/0.13 um; phase drivers N 1/0.13, P 2/0.13 um for 20-40 fF of switch gates |

## Operating conditions

| quantity | value |
|---|---|
| supply | 1.08 to 1.32 V (corners: tt 1.2 V 27 C; ss 1.08 V -20 C; ff 1.32 V 85 C) |
| temperature | -20 to 85 C |
| clock | 5 MHz |
| ratio | M = 64 or 255 (`osr_255`, latched at `start`) |
| LSB | S / (M(M+1)/2): 240.4 uV at M = 64, 15.32 uV at M = 255 |
| output | `code`: 17-bit two's complement D_R - D_S; full scale +M(M+1)/2 (2080, 32640) |
| input window | VREFN to VREFP; the column line sits at 0.25-0.45 V after reset, guaranteed swing 0.15 V |

**The first frame after power-up or after a change of ratio has no valid D_R: its codes are not
valid.**

## A row (M = 255, 110 us)

```
SEL    ____/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\____
RST    ~~~~~~~~~\_______________________________/~~~~~~~~~~~~~~~~~~\___________________/~~~~~
RST_N  ~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\_____/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
          0.4us |<-- signal conversion ---->|  1 us  2 us |<-- reset conversion --->|
                  M clocks, 51.2 us,         pixel  settle   M clocks, 51.2 us,
                  preload D_R, sub = 1       reset            preload 0, sub = 0
                  code = D_R(old) - D_S                       code = D_R (to memory)
CLK    _/~\_/~\_/~\ ... 5 MHz: P1 (sample, strobe a few ns in) and P2 (integrate, DCLK rises)
```

The reset conversion of a row and its signal conversion are 66 ms apart (600 rows), N_r = 1289
conversion windows at M = 255. **RST must fall after P2 falls and before P1D rises** (the gap
before a P1 and its first few ns): reset holds vg on the VCM line and x1 on VX, and once P1D has
risen the bottom plate's jump to VIN has kicked the VCM line, so Ci1 would keep a VIN- and
decision-dependent charge (about 10 mV at tt, 12 mV at ff/-20 C when released after P1D; under
0.1 mV before it). The bench's controller changes RST on DCLK's fall, which is CLK's rise: inside
that window at every corner.

## Results

From `signoff run signoff/mimcol.toml` in the clean-clone CI run (`bash .ci/run`, empty HOME) of
commit bbe7c9d on 2026-12-23; `doc/results.md` has every row of that run. "ext." marks a bench in
which ota1 and sc1 are extracted as leaf cells (the other cells schematic), "sch." a bench of
schematics only, "model" the model's benches (block runs on the extracted and schematic cells of
that corner), "integ1 ext." `signoff run signoff/integ1.toml` in the same run, on the whole drawn
integ1 with its interconnect.

| figure | tt (1.2 V, 27 C) | ss (1.08 V, -20 C) | ff (1.32 V, 85 C) | bench, source |
|---|---|---|---|---|
| DCMS INL, ratio 64, three levels, one shared reset (2 LSB asked) | 0.585 LSB | 0.575 LSB | 0.187 LSB | dcms64, ext. |
| D_R - D_S error at the 75 mV level, ratio 64 (2 % asked) | 0.502 % | 0.348 % | 0.392 % | dcms64, ext. |
| D_R - D_S against weighted column samples, ratio 255 (2 %) | 0.181 % | - | - | col255, ext. |
| column power, 5 MHz, ratio 255 (80 uW) | 35.9 uW | - | - | col255, ext. |
| noise at COL, DCMS, ratio 255, 66 ms, 27 C (250 uV)* | 229.6 uV | 153.6 uV | **422.8 uV** | noise, model (.noise) |
| the model's time-domain noise run, 400 rows (against the estimate)* | 236.4 uV (3.0 %) | - | - | noise, model |
| model against transistors, D_R - D_S, three levels, ratio 64 (2 LSB) | 0 LSB | 1 LSB | 1 LSB | agree, model and ext. |
| column gain spread, 75 mV, ratio 255, 30 samples (0.3 %) | - | 0.182 % (-20 C), 0.190 % (85 C) | - | spread, model |
| ota1 yield, 40 dB over the swing, 30 samples (28 of 30) | - | 30 of 30 at -20 and 85 C | - | ota1dc, ext. |
| ota1 phase margin, worse of P1 and P2 (60 deg) | 65.9 deg | 69.3 deg | 65.0 deg | ota1pm, ext. |
| ota1 phase margin, least over 1.08 / 1.2 / 1.32 V and -20 / 27 / 85 C (60 deg) | 65.6 deg (85 C, 1.32 V) | 66.2 deg (85 C, 1.32 V) | 65.0 deg (85 C, 1.32 V) | ota1pm, ext. |
| ota1 phase margin, whole drawn integ1, interconnect included (60 deg) | 66.8 deg | 69.9 deg | 66.0 deg | integ1pm, integ1 ext. |
| ota1 loop in reset, largest abs(T) (-6 dB): both ends of Ci1 held, no crossing | -36.7 dB | -23.0 dB | -41.4 dB | ota1pm, ext. |
| ota1 DC gain at VX / least over VX +/- 0.15 V (50 / 40 dB) | 67.0 / 65.6 dB | 69.0 / 67.9 dB | 64.9 / 62.4 dB; 62.6 dB at 1.08 V | ota1dc, ext. |
| ota1 supply current, output at 0.65 V (12 uA) | 9.92 uA | 9.18 uA | 11.0 uA | ota1dc, ext. |
| first integrator gain error / charge residue (0.2 %, 120 uV) | 0.063 % / 94.0 uV | 0.094 % / 69.4 uV | 0.093 % / 75.3 uV | int1tr, ext. |
| ota2 phase margin, worst phase / reset | 68.3 / 67.2 deg | 69.6 / 68.5 deg | 66.6 / 65.4 deg | ota2pm, ext. (sc1) |
| ota2 DC gain at VCM / least over y's swing (stretch 40 dB) | 49.0 / 40.8 dB | 50.1 / 46.8 dB | 47.5 / 33.8 dB | ota2dc, sch. |
| comparator decision at 1 mV / kick / offset sigma (30 samples) | 4.32 ns / 1.27 mV / 2.28 mV | 7.02 ns / 0.95 mV / 1.89 mV (2.06 at 85 C) | 3.38 ns / 1.72 mV / 3.02 mV | cmp, cmpofs, sch. |
| decisions against sign(y - VCM) beyond 5 mV, dcms64 / colfs | 0 / 0 | 0 / 0 | 0 / 0 | dcms64, colfs, ext. |
| largest settled abs(x1 - VX) / abs(y - VCM), 0.85 of full scale | 114.5 / 126.4 mV | 113.9 / 120.3 mV | 112.9 / 133.8 mV | colfs, ext. |
| reset conversion after an overload, against a clean start (1 LSB) | 0 LSB | 0 LSB | 0 LSB | ovl, ext. |
| column line after pixel reset (0.25-0.45 V) / settled to 0.1 mV (400 ns) | 0.328 V / 358 ns | 0.255 V / 359 ns | 0.398 V / 358 ns | pixcol, sch. |
| PD-node current besides dark, 66 ms average (0.5 fA) | 0.213 fA | 0.230 fA | 0.299 fA (27 C) | pixleak, sch. |
| dark-level drift over 66 ms at 85 C (10 %) | - | 2.06 % | 6.23 %; 8.15 % at 1.08 V | pixleak, sch. |
| non-overlap gap / CMP delay after P1 / clock generator current | 4.13 ns / 6.85 ns / 4.75 uA | 4.63 ns / 9.38 ns | 4.21 ns / 5.45 ns; gap 2.95 ns at -20 C | clk, ext. (sc1) |
| VREFP gate / VIN switch, mean + 3 sigma, ss -20 C (15 / 10 kohm) | - | 14.4 / 4.87 kohm | - | sw, ext. |
| decimator: routing violations, setup / hold slack (slow and fast, 5 % derate), gate-level failures | 0, 156.2 ns / 0.221 ns, 0 | | | flow, routed |

A "-" is a figure that the run did not take at that corner; bold marks a figure that misses its
row (each is in `signoff/pending` with its attempts). Rows marked * are from the noise bench of
that run (`signoff sim signoff/mimcol.toml noise --corner C` gives the same; 27 C, ota1 and sc1
extracted) with the PD node's tunnelling
paths counted as 2qI coth(qV/2kT) (R4-1) and IREF fed from the 8/8 um PMOS mirror of the ports
table, whose noise they count; their terms at tt / ss / ff (uV): dark shot 53.4 / 45.5 / 49.5,
PD-node shot 19.6 / 23.7 / 26.8, PD-node tunnelling 185.6 / 78.8 / 400.4, buffer 1/f (SF, sink
and IREF) 96.9 / 94.9 / 98.0, ota1 67.9 / 69.0 / 66.9, kT/C 20.6 / 19.7 / 21.7, buffer thermal
23.8 / 23.6 / 23.9 (the column wire's resistors 8.0 of it), quantisation 7.5 / 7.3 / 11.6. `make
budget` prints the same terms at tt with the cells as schematics, in uV and electrons
(doc/dcms-noise.md).

**The headline noise, 250 uV rms, is met at tt and ss and not at ff.** At ff the unselected
source follower's gate overlaps conduct 86 fA/V, and their Johnson noise held on PD for 66 ms is
400 uV at COL; no width of an sg13_lv follower brings the ff total under 295 uV (doc/sf-width.md).

## Pixel

From `signoff sim signoff/mimcol.toml noise --corner C` and `signoff sim signoff/mimcol.toml
pixleak --corner C --at temp=27,85` (schematic pixel). The PD node is the bench photodiode's
10 fF and the pixel's devices; unselected it relaxes toward VRST through the follower's gate
overlaps (conductance G), so it integrates a photocurrent over 66 ms to (1 - exp(-x))/x of the
ideal, x = G 66 ms / C_PD.

| figure | tt | ss | ff |
|---|---|---|---|
| conversion gain at COL, dark level, 27 C (at least 8.6 uV/e- at tt) | 8.71 uV/e- | 7.16 uV/e- | 9.53 uV/e- |
| PD capacitance, unselected | 12.38 fF | 12.51 fF | 12.31 fF |
| G at the dark level (0.99 V), 27 C / 85 C | 17.2 / 77.4 fA/V | 4.2 / 52.4 fA/V | 86.2 / 221 fA/V |
| G at the swing's bottom (0.85 V), 27 C / 85 C | 56.4 / 124 fA/V | 12.8 / 41.1 fA/V | 268 / 540 fA/V |
| integration gain at 66 ms, dark level, 27 C / 85 C | 0.956 / 0.822 | 0.989 / 0.873 | 0.801 / 0.591 |
| integration gain at 66 ms, 0.85 V, 27 C / 85 C | 0.864 / 0.730 | 0.967 / 0.898 | 0.526 / 0.322 |

The integration gain falls with the signal (G grows as PD leaves VRST), so a bright pixel's code
is compressed at ff and when hot; it is a property of the pixel, not of the ADC.

The decimator is routed in a strip 31.68 um wide and 272.16 um tall (8622 um2) under the column
(doc/decimator.md).

## Curves

Drawn by `doc/plots.py` from the run folders of the CI run above (`python3 doc/plots.py RUNS
doc/img`); ota1's margins at the crossings come from `make crossings` (schematic, outside CI).
The layouts: `make layout` (doc/img/integ1.png) and `make decimator-png`.

![DCMS codes](img/dcms_codes.png)

![noise terms](img/noise_terms.png)

![gain spread](img/gain_spread.png)

![ota1 phase margin](img/ota1_margin.png)

![power by block](img/power_blocks.png)

![first integrator](img/integ1.png)

![clock phases](img/clock_phases.png)

![ota1 loop gain](img/ota1_loop.png)

![column states](img/column_states.png)

## Not met

Each stays in `signoff/pending` (CI prints it) with its attempts in `doc/failures.md`:

| row | best figure | asked |
|---|---|---|
| noise (ff, 27 C) | 422.8 uV as built (model); 296 uV at the follower's noise optimum, which breaks other rows (model, doc/sf-width.md, with the ota1 and IREF of its day) | 250 uV |
| ota2_gain_swing (stretch, ff) | 33.8 dB | 40 dB |

Every phase-margin row of ota1 is met at every corner and at each supply and temperature of each
corner (least 65.0 deg, extracted). The column reset level at ss is met by 5 mV (M-1 in
doc/design_review.rst).
