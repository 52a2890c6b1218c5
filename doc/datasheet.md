# mimcol datasheet

mimcol is column readout IP for a low-light image sensor on IHP SG13G2 (sg13_lv devices): a 3T
pixel, its column sink, a second-order incremental sigma-delta ADC on two switched-capacitor
integrators with current-mirror OTAs, a StrongARM comparator, a non-overlapping clock generator
and a decimator in sg13g2_stdcell that does digital correlated multiple sampling (DCMS): the reset
conversion's code D_R goes to the chip's frame memory, and 66 ms later the signal conversion runs
preloaded with D_R and subtracting, so the column outputs D_R - D_S. One column fits a 32 um pitch:
the first integrator's core is drawn 31.96 um wide, the routed decimator 31.68 um.

Each figure names the run that made it and says where it comes from: **extracted** (ota1 and sc1
from their drawn layout, capacitance only, the other cells schematic), **schematic** (kit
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
| `iref` | column | bias in | 1 uA (a PMOS mirror's output) |
| `clk` | column | in | 5 MHz clock |
| `rst` | column | in | integrator reset, high between conversions |
| `q` | column | out | comparator decision, one a clock |
| `dclk` | column | out | decimator clock (CLK inverted: its rise starts P2) |
| `pd`, `vrst`, `rst_n`, `sel` | pixel | analog, in | photodiode node, reset level 1.0 V, reset (low active, high at the row driver's VROW), row select |
| `clk`, `rst_n`, `osr_255`, `start`, `sub`, `bit_in` | decimator | in | DCLK, asynchronous reset, ratio 255 (else 64), start of a conversion, subtract (signal conversion), the comparator's q |
| `preload[16:0]`, `dr_min[16:0]` | decimator | in | D_R from the frame memory; the black-sun threshold |
| `code[16:0]`, `done`, `sat` | decimator | out | 17-bit two's complement D_R - D_S after exactly M captures; overload or black sun |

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
conversion windows at M = 255. RST is released inside a P1, before that P1's strobe.

## Results

From `signoff run signoff/mimcol.toml` in the clean-clone CI run (`bash .ci/run`, empty HOME) of
commit 6160cb3 on 2026-12-22; `doc/results.md` has every row of that run. "ext." marks a bench in
which ota1 and sc1 are extracted (the other cells schematic), "sch." a bench of schematics only,
"model" the model's benches (block runs on the extracted and schematic cells of that corner).

| figure | tt (1.2 V, 27 C) | ss (1.08 V, -20 C) | ff (1.32 V, 85 C) | bench, source |
|---|---|---|---|---|
| DCMS INL, ratio 64, three levels, one shared reset (2 LSB asked) | 0.599 LSB | 0.563 LSB | 0.116 LSB | dcms64, ext. |
| D_R - D_S error at the 75 mV level, ratio 64 (2 % asked) | 0.545 % | 0.398 % | 0.115 % | dcms64, ext. |
| D_R - D_S against weighted column samples, ratio 255 (2 %) | 0.446 % | - | - | col255, ext. |
| column power, 5 MHz, ratio 255 (80 uW) | 37.3 uW | - | - | col255, ext. |
| noise at COL, DCMS, ratio 255, 66 ms, 27 C (250 uV) | 166.4 uV | 135.4 uV | 248.4 uV | noise, model (.noise) |
| the model's time-domain noise run, 400 rows (against the estimate) | 160.4 uV (3.6 %) | - | - | noise, model |
| model against transistors, D_R - D_S, three levels, ratio 64 (2 LSB) | 1 LSB | 0 LSB | 1 LSB | agree, model and ext. |
| column gain spread, 75 mV, ratio 255, 30 samples (0.3 %) | - | 0.227 % (-20 C), 0.198 % (85 C) | - | spread, model |
| ota1 yield, 40 dB over the swing, 30 samples (28 of 30) | - | 30 of 30 at -20 and 85 C | - | ota1dc, ext. |
| ota1 phase margin, worse of P1 and P2 / in reset (60 deg) | 60.7 / 56.5 deg | 63.4 / 59.4 deg | 70.2 / 66.7 deg; **57.4 deg at -20 C** | ota1pm, ext. |
| ota1 DC gain at VCM / least over VCM +/- 0.15 V (40 dB) | 59.9 / 49.1 dB | 62.4 / 57.0 dB | 52.2 / **37.5 dB**; **39.3 dB** at 1.08 V | ota1dc, ext. |
| ota1 supply current (12 uA) | 10.4 uA | 9.54 uA | 11.9 uA | ota1dc, ext. |
| first integrator gain error / charge residue (0.2 %, 120 uV) | -0.129 % / **545 uV** | -0.0065 % / **551 uV** | -0.050 % / **424 uV** | int1tr, ext. |
| ota2 phase margin, worst phase / reset | 68.3 / 67.2 deg | 69.6 / 68.5 deg | 66.6 / 65.4 deg | ota2pm, sch. |
| ota2 DC gain at VCM / least over y's swing (stretch 40 dB) | 49.0 / 40.8 dB | 50.1 / 46.8 dB | 47.5 / 33.8 dB | ota2dc, sch. |
| comparator decision at 1 mV / kick / offset sigma (30 samples) | 4.32 ns / 1.27 mV / 2.28 mV | 7.02 ns / 0.95 mV / 1.89 mV (2.06 at 85 C) | 3.38 ns / 1.72 mV / 3.02 mV | cmp, cmpofs, sch. |
| decisions against sign(y - VCM) beyond 5 mV, dcms64 / colfs | 0 / 0 | 0 / 0 | 0 / 0 | dcms64, colfs, ext. |
| largest settled abs(x1 - VCM) / abs(y - VCM), 0.85 of full scale | 122.7 / 131.9 mV | 119.4 / 123.3 mV | 117.4 / 142.6 mV | colfs, ext. |
| reset conversion after an overload, against a clean start (1 LSB) | 0 LSB | 0 LSB | 0 LSB | ovl, ext. |
| column line after pixel reset (0.25-0.45 V) / settled to 0.1 mV (400 ns) | 0.328 V / 358 ns | 0.255 V / 359 ns | 0.398 V / 358 ns | pixcol, sch. |
| PD-node current besides dark, 66 ms average (0.5 fA) | 0.213 fA | 0.230 fA | 0.299 fA (27 C) | pixleak, sch. |
| dark-level drift over 66 ms at 85 C (10 %) | - | 2.06 % | 6.23 %; 8.15 % at 1.08 V | pixleak, sch. |
| non-overlap gap / CMP delay after P1 / clock generator current | 4.13 ns / 6.85 ns / 4.69 uA | 4.63 ns / 9.38 ns | 4.21 ns / 5.45 ns; gap 2.95 ns at -20 C | clk, sch. |
| VREFP gate / VIN switch, mean + 3 sigma, ss -20 C (15 / 10 kohm) | - | 13.8 / 4.99 kohm | - | sw, ext. |
| decimator: routing violations, setup / hold slack (slow and fast, 5 % derate), gate-level failures | 0, 156.2 ns / 0.221 ns, 0 | | | flow, routed |

A "-" is a figure that the run did not take at that corner; bold marks a figure that misses its
row (each is in `signoff/pending` with its attempts). The noise terms at tt / ss / ff (uV):
dark shot 55.4 / 45.6 / 60.7, PD-node currents 109.8 / 64.8 / 211.3, buffer 1/f 93.9 / 91.6 /
95.4, ota1 54.3 / 53.9 / 58.2, kT/C 20.7 / 19.7 / 21.7, buffer thermal 17.7 / 17.5 / 17.8 (the
column wire's resistors 7.8 of it), quantisation 7.1 / 7.6 / 10.6. `make budget` prints the same
terms at tt with the cells as schematics (doc/dcms-noise.md).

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
| ota1_gain_window (ff, 85 C, 1.32 V) | 37.47 dB, extracted | 40 dB |
| ota1_gain_window_lowv (ff, 85 C, 1.08 V) | 39.33 dB, extracted | 40 dB |
| ota1_pm_cold (ff, -20 C, 1.32 V) | 57.4 deg, extracted | 60 deg |
| int1_charge_residue (every corner) | 424-551 uV, extracted | 120 uV |
| ota2_gain_swing (stretch, ff) | 33.8 dB | 40 dB |
| crossings ff with wcs passives, fs at 85 C (ota1 window gain) | 38.46 dB, 39.81 dB, schematic (doc/crossings.md) | 40 dB |

The noise row is met at ff by 0.6 % and the column reset level at ss by 5 mV (M-1 in
doc/design_review.rst).
