# Decimator: routed block and gate-level run

`rtl/decimator.sv` through the kit's stock OpenROAD flow (platform ihp-sg13g2, `flow/config.mk`),
then sign-off timing, the routed outline and a gate-level run of the routed netlist, all from one
command:

    FLOW_CORES=2 signoff sim signoff/mimcol.toml flow --corner tt -j 2 --out build/w_flow/flow

(the `flow` bench is `flow/run.sh`; `make flow` runs the same script into build/flow.) The figures
below are from that run on 2026-12-22. The flow's slow and fast corners are inside the one run;
there is no analog corner.

## Routed outline

Read from the final database `6_final.odb` by `flow/area.tcl`, not from config.mk.

| figure | value |
|---|---|
| die width x height (`width_um`, `height_um`) | 220.00 x 220.00 um |
| die area (`area_um2`) | 48400 um2 |
| core (rows) width x height | 179.52 x 173.88 um |
| cell area, fill excluded (`cell_area_um2`) | 7016 um2 (22.5 % of the core) |
| routing violations | 0 |
| setup / hold slack, slow and fast, 5 % derate | 156.1 ns / 0.213 ns |

![routed decimator](img/decimator.png)

Top level of `6_final.gds` (`make decimator-png`): routing and power grid, each cell as its outline.

## Against the 32 um column pitch

The die is 220 um wide, 6.9 column pitches, so it does not fit one column. As routed, we place the
decimators of 7 columns (224 um) in a stack of 7 blocks under them: 7 x 220 = 1540 um of height,
a strip of 32 x 1540 um per column. The size is set by the platform's power ring, which wants
a core of 100 um or more, not by the logic: the cells fill 22.5 % of the core. A strip 32 um wide
holding the same 7016 um2 of cells at 60 % density would be about 365 um tall plus its rails; that
is an estimate from the figures above, not a routed run, and it needs a floorplan without the ring.

## Gate-level run

`flow/gl_sim.sh` compiles `6_final.v` with the kit's `sg13g2_stdcell.v` and `sg13g2_udp.v`
(`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/`) and the RTL's own bench
`benches/dec/tb_decimator.sv` in Icarus 13. The netlist's top is `decimator` with the RTL's ports,
so the bench takes it unchanged; no wrapper.

- Zero delay: Icarus drops the models' specify blocks without `-gspecify`, and their delays are
  0.0 anyway. The bench drives and reads on the falling edge. All 37 flops sit two clock buffers
  from `clk` (`flow/clock_depth.py`, `gl_clock_depth = 2`); the script stops on unequal depths,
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
