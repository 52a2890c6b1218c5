# mimcol

mimcol is column readout IP for a low-light image sensor on IHP SG13G2 (sg13_lv devices, 1.08 to
1.32 V, -20 to 85 C). It reads a 3T pixel with a second-order incremental sigma-delta ADC and
digital correlated multiple sampling (DCMS): the reset level of a pixel is converted and its code
D_R kept in the chip's frame memory; 66 ms later the signal level is converted by a decimator
preloaded with D_R that subtracts, so the column outputs D_R - D_S and pixel and column offsets
cancel. Target: 250 uV rms temporal noise at the column line at an oversampling ratio of 255, on
1.2 V and 80 uW per column.

```
 VRST RST_N SEL
  |    |     |
 [pixel]--COL--[ column wire, 2 kohm, 2 pF ]--+-- 599 off pixels
   PD                                          |
 (bench photodiode)            IREF -->[colsink] 10 uA sink; vbp to the OTAs
                                               |
   VIN(=COL) --[sc1 + ota1]--x1--[sc2 + ota2]--y--[comparator]--q
                 ^ VREFP/VREFN by q    ^ Cf feedforward   ^ VCM  |
                 | VX: x1's centre     ^ VX                      v
               [clkgen] <-- CLK 5 MHz: P1 P1D P2 P2D P2P P2N CMP DCLK     [decimator RTL]
                                                 preload D_R, sub --> code = D_R - D_S
```

Blocks, one hand-written SPICE subcircuit a file under `cells/` (sizes from the gm/ID tables in
`gmid/tables/`, made by `make gmid`): `pixel`, `colsink`, `ota1`, `sc1`, `ota2`, `sc2`,
`comparator`, `clkgen`; levels above in `netlist/` (`integ1`, `integ2`, `column`). The decimator
is `rtl/decimator.sv` (synthesisable SystemVerilog, sg13g2_stdcell through the kit's OpenROAD
flow). Its `code` is 17-bit two's complement; full scale is the positive value M(M+1)/2.

## Results

From `signoff run signoff/mimcol.toml` in the clean-clone CI run (`bash .ci/run`, empty HOME) of
commit bbe7c9d (2026-12-23): ota1 and sc1 extracted from their layout (capacitance) as leaf cells
joined by netlist, without the top cell integ1's interconnect; the other cells schematic; noise,
gain spread and model agreement from the model's benches (the real-number model fed by
transistor block runs at the same corner and seed, and `.noise` through the DCMS transfer, with
IREF from the PMOS mirror the datasheet asks for). The worst corner is named; the whole table,
every project row included, is in `doc/results.md`, the datasheet is `doc/datasheet.md`. Rows not
met are in `signoff/pending` with their reasons. In the same run `signoff run
signoff/integ1.toml` (the drawn first integrator: ota1, sc1 and integ1 with its interconnect,
each extracted) ended SIGNOFF PASS, and mimcol SIGNOFF OPEN: 65 of 66 specification items met,
the one miss (noise at ff) pending; faults 3 of 3 caught.

| row (specification) | limit | figure (worst) | where | status |
|---|---|---|---|---|
| DCMS INL, ratio 64, three levels, one shared reset conversion | <= 2 LSB | 0.58 LSB (tt); 0.58 ss, 0.19 ff | dcms64 | met |
| D_R - D_S error at the 75 mV level, ratio 64 (function, every corner) | <= 2 % | 0.50 % (tt); 0.35 ss, 0.39 ff | dcms64 | met |
| D_R - D_S against decimator-weighted column samples, ratio 255 (function at tt) | <= 2 % | 0.18 % | col255, tt | met |
| column power at tt, 1.2 V, 27 C, 5 MHz | <= 80 uW | 35.9 uW | col255, tt | met |
| first OTA yield, 40 dB over the swing, ss at -20 and 85 C | >= 28 of 30 | 30 of 30 at both | ota1dc, 30 samples | met |
| first OTA phase margin in integrator feedback, ota1 and sc1 extracted | >= 60 deg | 65.0 deg (ff); 65.9 tt, 69.3 ss; 65.0 least over every supply and temperature of each corner | ota1pm | met |
| second OTA phase margin | >= 60 deg | 66.6 deg (ff) | ota2pm | met |
| noise with DCMS at ratio 255, 66 ms, 27 C (model) | <= 250 uV | 422.8 uV (ff); 229.6 tt, 153.6 ss | noise | not met at ff (pending) |
| column gain spread, 30 samples, ss at -20 and 85 C (model) | <= 0.3 % | 0.190 % (85 C) | spread | met |
| model against transistors, D_R - D_S, three levels, ratio 64 | <= 2 LSB | 1 LSB (ss, ff); 0 tt | agree | met |
| decimator bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | dec, Icarus | met |
| decimator routing violations / setup / hold slack (slow and fast, 5 % derate) | 0 / >= 0 / >= 0 | 0 / 156.2 ns / 0.22 ns | flow, OpenROAD | met |
| stretch: noise | <= 150 uV | 422.8 uV (ff); missed at every corner | noise | printed |
| stretch: first OTA yield | 30 of 30 | 30 of 30 | ota1dc | met |

## Two commands on a fresh machine

The main job, the whole column on transistors at tt (one DCMS row at ratio 255: pixel reset, the
reset conversion whose code goes to the memory, the signal conversion preloaded with it). It runs
for about 25 minutes on one core and prints a line as each conversion ends, then D_R as `d_r`, D_S
as `d_s1`, D_R - D_S as `code1`, and the decimator-weighted column-line difference `dcol1_mv` with
the code `exp1` that it is judged against:

    make column

The tests (what CI runs, `.ci/run`):

    make test

`make test` runs the Python tests (`tests/`), draws the first integrator (`make layout`) and then
runs `signoff run` on every configuration in `signoff/`: `mimcol.toml` (every row, the whole column
with ota1 and sc1 extracted as leaf cells, joined by netlist) and `integ1.toml` (the drawn first
integrator: DRC, LVS and extraction of ota1, sc1 and the top cell integ1 that wires them, and
ota1's phase margin on the leaf cells and on the whole extracted integ1, interconnect included). The project needs the sign-off command `signoff` on the PATH (`signoff help`
describes it), ngspice 45 with XSPICE's d_cosim, Icarus Verilog, KLayout's Python module and gdstk,
OpenROAD-flow-scripts with the ihp-sg13g2 platform, Magic, Netgen and the IHP SG13G2 kit under
$PDK_ROOT. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN`
means that every miss is on the pending list, `signoff/pending`, which CI prints.

Other targets: `make cosim` (compiles the decimator and the bench controller for d_cosim),
`make layout` (ota1, sc1 and integ1 into build/gds, and doc/img/integ1.png), `make dec` (the
decimator's Icarus bench), `make flow` (the decimator through the stock OpenROAD flow, its routed
outline and a gate-level run), `make decimator-png`, `make model` (the real-number model in Icarus
and its tests), `make budget` (the noise terms at tt against 250 uV and 150 uV), `make gmid`
(the gm/ID tables), `make crossings` (each block's shortest bench at the architecture's crossings,
outside CI; doc/crossings.md), `make convergence` (the whole-column decks' simulator setting
against halved tolerances, outside CI; doc/convergence.md), `make pytest`, `make signoff`.

## Where things are

| path | what |
|---|---|
| `cells/`, `netlist/` | the circuits (the comparator's reference is the column's own line `vcmc`) |
| `layout/integ1.py` | the first integrator drawn: ota1, sc1 and the top cell integ1 that wires them (gdstk with IHP's PCells) |
| `rtl/decimator.sv` | the decimator |
| `benches/` | ngspice decks of each bench, `iref.inc` (the one bias fixture), `colctl.sv` (the bench's timing controller and one-word frame memory around the decimator, run through d_cosim), `dec/` (the decimator's self-checking bench) |
| `model/` | the real-number model (`column.sv`, with the decimator RTL; `bench.sv`, its sequences), the block runs that feed it (`decks/`, `blocks.py`), the DCMS noise transfer (`noise.py`) and the model's benches (`run.py`: agree, spread) |
| `meas/` | measurement code of the benches' post scripts (DCMS codes against weighted column samples, decisions against sign(y - VCM), Tian phase margin, pixel and column figures), tested in `tests/` |
| `flow/` | the decimator's flow configuration (a 31.68 um strip), SDC, sign-off timing, routed outline, gate-level run and picture |
| `signoff/` | `mimcol.toml` (the configuration), `mimcol.limits.toml` (the locked limits, an equal copy), `integ1.toml` (the drawn block), `pending` (what is not met or not built) |
| `crossings/`, `tools/` | the crossings' configurations (generated by `tools/crossings.py`), the off-pixel generator and check, `make column` and `make convergence` scripts |
| `doc/` | `datasheet.md`, `design_review.rst` (each review finding, its fix and run), `failures.md` (design failures, cause, fix), `crossings.md`, `convergence.md`, `ci-times.md`, `results.md`, `dcms-noise.md` (the noise transfer), `decimator.md` |
| `gmid/` | gm/ID table generator and its generated tables |
| `tests/` | Python tests; `faults/` holds the planted faults (patches, each a deliberate test bug) |

The first frame after power-up or a change of ratio has no valid D_R: its codes are not valid.
