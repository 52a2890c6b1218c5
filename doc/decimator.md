# Decimator: routed block and gate-level run

`rtl/decimator.sv` through the kit's stock OpenROAD flow (platform ihp-sg13g2, `flow/config.mk`),
then sign-off timing, the routed outline and a gate-level run of the routed netlist, all from one
command:

    FLOW_CORES=2 signoff sim signoff/mimcol.toml flow --corner tt -j 2 --out build/w_pitch/flow

(the `flow` bench is `flow/run.sh`; `make flow` runs the same script into build/flow.) The figures
below are from that run on 2026-12-22, with the column-strip floorplan of `flow/config.mk`. The
flow's slow and fast corners are inside the one run; there is no analog corner.

## Routed outline

Read from the final database `6_final.odb` by `flow/area.tcl`, not from config.mk.

| figure | value |
|---|---|
| die width x height (`width_um`, `height_um`) | 31.68 x 272.16 um |
| die area (`area_um2`) | 8622 um2 |
| core (rows) width x height | 29.76 x 264.60 um (62 sites x 70 rows) |
| cell area, fill excluded (`cell_area_um2`) | 7100 um2 (90.2 % of the core) |
| routing violations | 0 |
| setup / hold slack, slow and fast, 5 % derate | 156.2 ns / 0.221 ns |

![routed decimator](img/decimator.png)

Top level of `6_final.gds` (`FLOW_CORES=2 make decimator-png`, a second run of the same
config into build/flow with the same figures): routing and power grid, each cell as its outline.

## Against the 32 um column pitch

The block is one column's strip: 31.68 um wide (66 Metal2 tracks of 0.48 um), so strips placed at
the 32 um pitch leave 0.32 um between dies. Rows, cells and Metal1 rails keep 0.96 um from each
side; in the routed GDS the wires come no nearer than 0.335 um to the die's sides (Metal3,
measured on build/flow's `6_final.gds` with KLayout), so two neighbouring strips' wires are at least
0.99 um apart (Metal2 to Metal5 space 0.21 um). The strip is 272.16 um tall: 70 rows of 3.78 um
and one spare row at the top and the bottom.

| item | floorplan |
|---|---|
| die | 0 0 31.68 272.16 (`DIE_AREA`) |
| core | 0.96 3.78 30.72 268.38 (`CORE_AREA`), `PLACE_DENSITY` 0.96 |
| power | `flow/pdn_strip.tcl`: Metal1 rails, one VSS and one VDD TopMetal1 strap (2.2 um wide, from x = 6.82 and 22.82 um) from the bottom edge to the top, which are the supply pins; no ring |
| inputs (40) | top edge, Metal2 and Metal4, 2 tracks apart (`flow/pins.tcl`) |
| outputs (19) | bottom edge, Metal2 |
| clock tree | as before (`CTS_CLUSTER_SIZE` 8, `CTS_BUF_DISTANCE` 100); three buffers deep |

Without the ring, the platform's 100 um core is not needed; the height is set by routing. The rows
hold the cells at 90 % (94 % in global placement with the pins' area); global routing used 80 % of
Metal2, 45 % of Metal3, 50 % of Metal4 and 0.3 % of Metal5: the tall strip runs its nets upright, so
vertical tracks run out first. 67 rows failed global routing (doc/failures.md); 68 and 69 were not
tried. Runs with 95, 84 and 76 rows also closed (`flow/run.sh build/w_pitch/tryN` by hand: setup
156.0 to 156.1 ns, hold 0.222 to 0.225 ns); 76 rows (294.84 um) would leave room for a later change
of the RTL at 22 um more per column.

## Gate-level run

`flow/gl_sim.sh` compiles `6_final.v` with the kit's `sg13g2_stdcell.v` and `sg13g2_udp.v`
(`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/`) and the RTL's own bench
`benches/dec/tb_decimator.sv` in Icarus 13. The netlist's top is `decimator` with the RTL's ports,
so the bench takes it unchanged; no wrapper.

- Zero delay: Icarus drops the models' specify blocks without `-gspecify`, and their delays are
  0.0 anyway. The bench drives and reads on the falling edge. All 37 flops sit three clock buffers
  from `clk` (`flow/clock_depth.py`, `gl_clock_depth = 3`); the script stops on unequal depths,
  where a zero-delay run could race.
- Power pins: the flow writes `6_final.v` without them (no `-include_pwr_gnd`, physical-only cells
  removed) and the models have none; the script stops on a netlist that connects VDD or VSS.
- A netlist that does not compile, or a bench that prints no `checks`, `failures` or
  `unknown_after_reset` line, exits non-zero.

| figure | value |
|---|---|
| `gl_checks` | 57 |
| `gl_failures` (row `decimator_gl`, max 0) | 0 |
| `gl_unknown_after_reset` | 0 |

By hand (build/w_flow, not in CI) we checked that the run sees faults in the netlist: one
`nand2` made a `nor2` gave 26 failures; the 17 `acc` flops without reset gave 17 unknown outputs
after reset; one flop clocked a buffer deeper stopped the script.

## Function

`rtl/decimator.sv` is the decimation of the second-order incremental sigma-delta loop, with the
DCMS preload.

- A conversion is `start` followed by exactly M captures of `bit_in` on the rising edge of `clk`
  (DCLK = CLK inverted, the edge that starts P2), so capture n registers the decision b[n] of the
  same cycle (DR2).
- Two cascaded integrators: `cnt <- cnt + b[n]` (8 bits: at most 255) and `acc <- acc +/- cnt`,
  with the updated count (17 bits, two's complement). After M captures
  `acc = preload +/- sum_{n=1..M} (M+1-n) b[n]`.
- `osr_255` and `sub` are latched at `start` (DR8): a toggle during a conversion changes nothing
  until the next start, so `done` comes after exactly the M that the conversion began with.
- `code` is 17-bit two's complement: a dark pixel whose noise takes D_S above D_R reads as a small
  negative number, never as a large positive one. Full scale is +M(M+1)/2 (2080 at M = 64, 32640
  at M = 255). Before `done`, `sat` is 0 and `code` shows the running accumulator.

| conversion | `preload` | `sub` | `code` |
|---|---|---|---|
| reset | 0 | 0 | D_R, to the chip's frame memory |
| signal | D_R | 1 | D_R - D_S |

`sat`, once `done`, flags:

| case | cause | `code` |
|---|---|---|
| a signal conversion whose preload (D_R) is below `dr_min` | the pixel discharged during its reset conversion (black sun) | forced to full scale, the brightest reading |
| a conversion whose ones count is 0 or M | the modulator was overloaded (DR7); its first decision is taken on the reset state (y at VCM), the same whatever the input, so the count reaches only one of 0 and M: at nominal that decision is 0, so an input below VREFN is flagged and one above VREFP is not | as accumulated |
