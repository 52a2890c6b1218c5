# Crossings

The lock's three corners judge the rows. Each block's shortest bench runs once more at the
architecture's crossings, outside CI, with the command

    make crossings                      # CROSS="pixel blocks mismatch" by default

which writes `crossings/pixel.toml`, `crossings/blocks.toml` and `crossings/mismatch.toml` with
`tools/crossings.py` from `signoff/mimcol.toml` and `signoff/mimcol.limits.toml` (the rows of
these benches, their corner restrictions and `at` dropped; rows judged at typical alone left
out), then runs `signoff run crossings/GROUP.toml -j 3`. Reports land in
`build/crossings/GROUP/` (`spec/table.md`, `spec/values.csv`). The pixel section's figures
are schematic (kit transistors, computed junction areas, estimated wire loads); the other blocks'
runs take ota1 and sc1 extracted from their layout, as signoff/mimcol.toml does.

| crossing | process | vdd (V) | temp (C) | res/cap/hbt | vrow (V) |
|---|---|---|---|---|---|
| ss_hot | ss | 1.08 | 85 | wcs | 1.35 |
| ff_hot_lowv | ff | 1.08 | 85 | bcs | 1.35 |
| ff_cold | ff | 1.32 | -20 | bcs | 1.65 |
| tt_wcs, tt_bcs | tt | 1.2 | 27 | wcs, bcs | 1.5 |
| ss_bcs | ss | 1.08 | -20 | bcs | 1.35 |
| ff_wcs | ff | 1.32 | 85 | wcs | 1.65 |
| sf_cold, sf_hot, fs_cold, fs_hot | sf, fs | 1.08 | -20, 85 | typical | 1.35 |

## Pixel and column sink (`make crossings CROSS=pixel`)

Tree: commit 69287e7 with uncommitted changes (this issue's pixel, colsink, pixleak, pixcol,
pixdc, offpix.inc). Verdict: `SIGNOFF PASS pixel`, every row met at every crossing where it
applies (pix_leak_dark at 27 C only, sink_sat at the slow and cold crossings only, as their
reasons say).

| crossing | col_reset_v (V) | settle_ns | pd_drift_fa | i_avg_099_fa | drop_dark_pct | sf_gain_top | sink_swing_pct | sink_gds_excess_swing (1/V) |
|---|---|---|---|---|---|---|---|---|
| ss_hot | 0.284 | 361 | 107 | -0.46 | 2.04 | 0.55 | 14.0 | 0.37 |
| ff_hot_lowv | 0.378 | 359 | 628 | -1.80 | 7.90 | 0.56 | 11.1 | 0.09 |
| ff_cold | 0.383 | 356 | 561 | 1.85 | 8.14 | 0.74 | 12.8 | 0.10 |
| tt_wcs | 0.339 | 358 | 237 | 0.26 | 1.12 | 0.68 | 13.1 | 0.09 |
| tt_bcs | 0.341 | 358 | 231 | 0.26 | 1.13 | 0.68 | 13.1 | 0.09 |
| ss_bcs | 0.270 | 359 | 104 | 0.24 | 1.06 | 0.61 | 15.6 | 0.09 |
| ff_wcs | 0.407 | 358 | 667 | -1.36 | 5.98 | 0.70 | 10.7 | 0.09 |
| sf_cold | 0.293 | 358 | 159 | 0.39 | 1.72 | 0.61 | 15.0 | 0.07 |
| sf_hot | 0.311 | 360 | 137 | -0.73 | 3.23 | 0.55 | 12.9 | 0.15 |
| fs_cold | 0.334 | 358 | 325 | 1.07 | 4.70 | 0.61 | 13.8 | 0.09 |
| fs_hot | 0.353 | 360 | 394 | -0.87 | 3.85 | 0.55 | 11.7 | 0.09 |

Limits: col_reset_v 0.25-0.45 V, settle_ns 400, drop_dark_pct 10 %, sink excess 0.9 /V; the
0.5 fA line of i_avg_099_fa is judged at 27 C (tt_wcs, tt_bcs: met). Seen besides the rows: cold
on fast NMOS the PD-node current is 1.85 fA (ff_cold) and 1.07 fA (fs_cold), since the
unselected follower's source floats lower when cold; no row asks for the noise there, and the
66 ms drift it gives (8.1 %, 4.7 %) is within pix_leak_hot's 10 %. The follower's gain at the dark
level falls to 0.55 hot at 1.08 V, where the select device nears saturation.

The follower's 1/f through the DCMS transfer, sqrt(17.8 N_f) with N_f from `.noise` at COL
(pixdc, PD at 0.99 V, schematic): 73-92 uV over the crossings (sf_1f_dcms_uv), 76-95 uV with the
sink's own 1/f (pix_1f_dcms_uv). At the lock's corners at 27 C, where the noise row is judged
(`signoff sim signoff/mimcol.toml pixdc --corner tt`, and ss and ff with `--at temp=27`): 85.7,
83.0 and 86.2 uV, and 88.6, 86.2 and 89.3 uV with the sink (the budget's line is 100 uV).

Off pixels (R3-5): `tools/offpix_check.sh tt` ran pixcol at tt with `benches/offpix.inc` and with
599 pixel instances written by `tools/offpix599.py`, both at ngspice's default abstol: reset level
0.339826 V against 0.339842 V (0.016 mV), settling after SEL 357.454 ns against 357.467 ns
(0.004 %), after the PD step 357.905 ns both.

## Other blocks (`make crossings CROSS="blocks mismatch"`)

Tree: the cells and benches of commit d646b21, which redesigned ota1 for x1 about VX (R4-2; the
runs began from its uncommitted tree, whose cells, benches and configurations it commits
unchanged).
ota1 and sc1 are extracted from their drawn layout (capacitance), the other cells schematic.
Verdicts: `SIGNOFF PASS blocks` (20 of 20 rows), `SIGNOFF PASS mismatch` (5 of 5). ota2dc is in;
sw has only mismatch rows and runs in the mismatch group; clk_current (typical only) is left out.

| row | limit | worst (crossing) | crossings outside the limit |
|---|---|---|---|
| ota1_pm | >= 60 deg | 65.3 (ff_cold) | none |
| ota1_reset_loop | <= -6 dB | -24.1 (ss_bcs) | none |
| ota1_gain_vx | >= 50 dB | 64.8 (ff_hot_lowv) | none |
| ota1_gain_window | >= 40 dB | 61.3 (ss_hot) | none |
| ota1_current | <= 12 uA | 11.67 (ff_wcs) | none |
| ota2_pm, ota2_pm_reset | >= 60, >= 45 deg | 66.2, 64.9 (ff_cold) | none |
| ota2_gain | >= 40 dB | 47.2 (ff_hot_lowv) | none |
| ota2_gain_swing (stretch) | >= 40 dB | 33.46 (ff_wcs) | ss_hot, ff_hot_lowv, ff_wcs, sf_hot, fs_hot (33.5-33.9) |
| cmp_decision | <= 20 ns | 7.55 (ss_bcs) | none |
| cmp_idle | <= 0.01 uA | 0.0065 (ff_wcs) | none |
| cmp_kick, cmp_offset_loaded | <= 5 mV | 1.69, 1.0 (ff_cold) | none |
| clk_gap | >= 2 ns | 2.95 (ff_cold) | none |
| clk_delayed_fall | >= 1 ns | 4.35 (ff_cold) | none |
| clk_p2pn_exclusive | 0 | 0 | none |
| clk_strobe_delay | 5-10 ns | 5.38 (ff_cold) | none |
| clk_strobe_end | >= 0 ns | 0.123 (ff_cold) | none |
| int1_gain | +/-0.2 % | 0.127 (ff_cold) | none |
| int1_level_gain | +/-0.2 % | -0.060 (tt_bcs) | none |
| int1_charge_residue | <= 120 uV | 101.5 (tt_bcs) | none |
| ota1_yield (30 samples) | >= 0.933 | 30 of 30 at every crossing | none |
| sc1_sw_vrefp (30, 3 sigma) | <= 15 kohm | 14.45 (ss_bcs) | none |
| sc1_sw_nmos (30, 3 sigma) | <= 10 kohm | 4.87 (ss_bcs) | none |
| cmp_offset (30, sigma; sf and fs only) | <= 10 mV | 2.26 (sf_hot) | none |

Every row but the stretch row ota2_gain_swing holds at every crossing, ota1's window gain, current
and yield at ff_wcs and fs_hot among them. ota1's phase margin at each supply and temperature of
the lock's corners, which the crossings reach only in part, is the row ota1_pm_crossings of
signoff/mimcol.toml (CI).
