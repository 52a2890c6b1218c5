# Simulator setting of the whole-column decks (R3-1)

dcms64, col255, colfs and ovl share one setting: trapezoidal integration, reltol 1e-3, chgtol
1e-16 C, abstol 1e-15 A (`xtrtol` 7). ngspice's truncation-error control counts charge against
chgtol; the clock generator's 1-3 fF logic nets swing 1-4 fC, under the default 1e-14 C, so with
the default the steps jumped over clock edges: dcms64 stopped at ss and gave 2.17 LSB of INL at ff.
abstol is set for PD's currents of 0.1-8 pA (R3-14).

## Against halved tolerances

`make convergence` (tools/convergence.sh) runs dcms64 at tt, ss and ff twice on one tree: with the
setting above, and on a copy whose dcms64 deck has reltol 5e-4, chgtol 5e-17 C, abstol 5e-16 A and
vntol 5e-7 V. Tree: commit af751f9 with uncommitted changes to docs and scripts only (ota1 and sc1
extracted, the other cells schematic), run on
2026-12-22; `tools/convergence.sh --table` printed the table below from those runs (its resolved codes were added later, read from the same records).

Each code is printed with its resolved value in brackets: the code plus the loop's residue
(x1/a1 + x2/(a1 a2))/S at the end of its conversion (meas/dcms.py --fine; the identity of the
architecture's "Loop", DR4), which moves smoothly where the code moves by a whole count when one
decision near the comparator's threshold flips.

| corner | setting | d_r | code1 | code2 | code3 | codes' largest difference | resolved D_R - D_S, largest difference (LSB) |
|---|---|---|---|---|---|---|---|
| ff | chosen | 1557 (1558.19) | 47 (47.18) | 343 (344.05) | 648 (649.53) | | |
| ff | halved | 1559 (1559.77) | 47 (47.13) | 344 (344.10) | 649 (649.42) | 2 | 0.11 |
| ss | chosen | 975 (975.29) | 31 (30.89) | 245 (245.74) | 480 (480.84) | | |
| ss | halved | 975 (975.17) | 31 (31.03) | 245 (245.77) | 480 (480.80) | 0 | 0.14 |
| tt | chosen | 1277 (1277.98) | 39 (39.19) | 298 (299.35) | 570 (571.59) | | |
| tt | halved | 1277 (1277.47) | 39 (39.36) | 299 (299.59) | 571 (571.72) | 1 | 0.24 |

codeJ is D_R - D_S of level J; d_r is the reset conversion's own code.

The resolved D_R - D_S of the two settings agree within 0.24 LSB at every corner and level, inside
the 0.5 LSB asked: the chosen setting has converged for what the column outputs. The integer codes
move by one count at two levels at tt and ff, where one decision near the threshold flipped; no
tolerance removes such a flip, and INL from integer codes moves with it (0.65 against 0.12 LSB at
tt, 0.10 against 0.40 LSB at ff, 0.62 against 0.63 at ss, every one within the 2 LSB row).

One absolute figure moves more: the reset level at ff. The decimator-weighted column samples of
the reset conversion differ by 1.18 LSB (0.28 mV) between the settings at ff (0.37 LSB at tt), and
the resolved D_R by 1.58 LSB; the ADC's own conversion of those samples (resolved D_R minus the
weighted samples) differs by 0.40 LSB. So the halved abstol moves the pixel's reset level on COL
by 0.28 mV at ff; D_R - D_S cancels it (the column differences move by 0.01-0.38 LSB), and no row
judges the absolute level to that precision.

## Cost

One dcms64 run with ota1 and sc1 extracted took 11 (tt) to 16 (ss) minutes on one core with the
chosen setting and about half as long again with the halved one; col255 at tt took 24 minutes
(`signoff sim signoff/mimcol.toml col255 --corner tt`, a loaded machine).
