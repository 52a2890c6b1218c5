# mimcol datasheet (first cut)

Column readout IP for a low-light image sensor on IHP SG13G2: a 3T pixel, its column sink, a
second-order incremental sigma-delta ADC with digital correlated multiple sampling, and the
decimator. Every figure here is from the schematic (kit transistors with computed junction areas
and estimated wire loads) unless it says otherwise; none is from an extracted layout, and none from
the model, which is not built yet. Each figure names its run. The runs are
`signoff run signoff/mimcol.toml` (all rows, all corners; the whole table is in the README) and
`signoff sim signoff/mimcol.toml BENCH --corner C` where a single run is quoted.

## Operating conditions

| quantity | value |
|---|---|
| supply | 1.08 to 1.32 V (corners: tt 1.2 V 27 C; ss 1.08 V -20 C; ff 1.32 V 85 C) |
| temperature | -20 to 85 C |
| clock | 5 MHz, from a CMOS driver (1 ns edges, 200 ohm) |
| references (bench) | VREFP 0.55 V, VREFN 0.05 V, VCM 0.3 V on two lines (switched `vcm`, the comparator's `vcmc`), each through 1 kohm; VRST 1.0 V through 1 kohm; RST_N high at the row driver's VROW (1.35-1.65 V) |
| bias | IREF 1 uA with 10 Mohm to VDD (a PMOS mirror's output) |
| ratio | M = 64 or 255 (`osr_255`, latched at `start`) |
| LSB | S / (M(M+1)/2) with S = VREFP - VREFN: 240.4 uV at M = 64, 15.32 uV at M = 255 |
| output | `code`: 17-bit two's complement D_R - D_S; full scale +M(M+1)/2 |

The first frame after power-up or a change of ratio has no valid D_R: its codes are not valid.

## Interface of the decimator

`rtl/decimator.sv`: clk (DCLK, the clock generator's CLK inverted), rst_n (asynchronous, active
low), osr_255, start, sub, bit_in (the comparator's q; `bit` is a SystemVerilog keyword), preload,
dr_min, code, done, sat. A reset conversion: start with preload 0, sub 0; code = D_R to the frame
memory. A signal conversion: start with preload D_R, sub 1; code = D_R - D_S after exactly M
captures, with done. sat: a signal conversion whose preload is below dr_min (black sun; code is then
+full scale), or a ones count of 0 or M (overload).

## Main figures

From `signoff run signoff/mimcol.toml` in the clean-clone CI run of commit 9157a4c (2026-12-22):
ota1 and sc1 extracted from their layout (capacitance), the other cells schematic; `doc/results.md`
has every row.

| figure | tt (1.2 V, 27 C) | ss (1.08 V, -20 C) | ff (1.32 V, 85 C) | bench |
|---|---|---|---|---|
| column power (pixel bias, OTAs, comparator, clock generator, references) | 37.3 uW | - | - | col255 |
| D_R - D_S error against weighted column samples, ratio 255 | 0.459 % | - | - | col255 |
| DCMS INL, ratio 64, three levels | 0.647 LSB | 0.615 LSB | 0.0977 LSB | dcms64 |
| D_R - D_S error at the 75 mV level, ratio 64 | 0.936 % | 0.57 % | 0.365 % | dcms64 |
| decisions against sign(y - VCM) beyond 5 mV, dcms64 / colfs | 0 / 0 | 0 / 0 | 0 / 0 | dcms64, colfs |
| largest settled abs(x1 - VCM) / abs(y - VCM) at 0.85 of full scale | 122.7 / 131.9 mV | 119.4 / 123.3 mV | 117.4 / 142.6 mV | colfs |
| reset conversion after an overload, against a clean start | 0 LSB | 0 LSB | 0 LSB | ovl |
| column line after pixel reset | 0.34 V | 0.268 V | 0.41 V | pixcol |
| column settled to 0.1 mV after SEL or a 75 mV step | 357.9 ns | 359.0 ns | 357.5 ns | pixcol |
| PD-node current besides dark, 66 ms average at 0.99 V | 0.256 fA | 0.241 fA | 0.446 fA (27 C) | pixleak |
| 66 ms dark-level drift at 85 C | - | 2.04 % (85 C) | 5.97 %; 7.9 % at 1.08 V, vrow 1.35 V | pixleak |
| ota1 phase margin, worse of P1 and P2 / in reset (extracted) | 60.7 / 56.5 deg | 63.4 / 59.4 deg | 70.2 / 66.7 deg; 57.4 deg at -20 C | ota1pm |
| ota1 DC gain at VCM / least over VCM +/- 0.15 V (extracted) | 59.9 / 49.1 dB | 62.4 / 57.0 dB | 52.2 / 37.5 dB | ota1dc |
| ota1 supply current | 10.4 uA | 9.54 uA | 11.9 uA | ota1dc |
| ota1 yield, 40 dB over the swing, 30 samples | - | 1 (-20 C), 1 (85 C) | - | ota1dc |
| first integrator gain error / code gain error / charge residue (extracted) | -0.129 / -0.095 % / 544.7 uV | -0.00654 / 0.0438 % / 550.8 uV | -0.0501 / 0.0463 % / 423.5 uV | int1tr |
| ota2 phase margin, worst phase / reset | 68.3 / 67.2 deg | 69.6 / 68.5 deg | 66.6 / 65.4 deg | ota2pm |
| ota2 DC gain at VCM / least over y's swing | 49.0 / 40.8 dB | 50.1 / 46.8 dB | 47.5 / 33.8 dB | ota2dc |
| comparator decision at 1 mV / kick on y / loaded threshold | 4.32 ns / 1.27 mV / 0.532 mV | 7.02 ns / 0.954 mV / 0.194 mV | 3.38 ns / 1.72 mV / 0.913 mV | cmp |
| comparator offset sigma, 30 samples (CI run of 432a70b) | 2.28 mV | 1.89 mV; 2.06 mV at 85 C | 3.02 mV | cmpofs |
| non-overlap gap / CMP delay after P1 / clock generator current | 4.13 ns / 6.85 ns / 4.69 uA | 4.63 ns / 9.38 ns | 4.21 ns / 5.45 ns; gap 2.95 ns at -20 C | clk |
| VREFP transmission gate / VIN switch, mean + 3 sigma | - | 13.8 / 4.99 kohm (sc1 extracted) | - | sw, 30 samples |
| decimator setup / hold slack (slow and fast, 5 % derate), routing violations | 156.1 ns / 0.213 ns, 0 | | | flow |

A "-" is a figure that the run did not take at that corner (a row judged at one corner).

## Curves

Generated by `doc/plots.py` from an earlier signoff run (schematic, commit 33d40ce); not redrawn
from the run above. The first integrator's layout: `make layout` (doc/img/integ1.png).

![first integrator](img/integ1.png)

![clock phases](img/clock_phases.png)

![ota1 loop gain](img/ota1_loop.png)

![column states](img/column_states.png)

![DCMS codes](img/dcms_codes.png)

## Not yet there

The real-number model (the noise, gain-spread and model-agreement rows). Unmet, with their best
figures and attempts in `signoff/pending`, which CI prints: ota1's window gain at ff (37.5 dB
extracted, 40 asked) and at ff/1.08 V (39.3 dB), ota1's margin at ff/-20 C (57.4 deg extracted, 60
asked), the first integrator's charge residue (424-551 uV, 120 asked), and ota1 at the crossings
ff with wcs passives and fs/85 C (doc/crossings.md).
