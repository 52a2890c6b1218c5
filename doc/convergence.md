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
2026-12-22; `tools/convergence.sh --table` printed the table from those runs.

| corner | setting | d_r | code1 | code2 | code3 | largest difference (counts) |
|---|---|---|---|---|---|---|
| tt | chosen | 1277 | 39 | 298 | 570 | |
| tt | halved | 1277 | 39 | 299 | 571 | 1 |
| ss | chosen | 975 | 31 | 245 | 480 | |
| ss | halved | 975 | 31 | 245 | 480 | 0 |
| ff | chosen | 1557 | 47 | 343 | 648 | |
| ff | halved | 1559 | 47 | 344 | 649 | 2 |

codeJ is D_R - D_S of level J; d_r is the reset conversion's own code.

The codes do **not** agree within the asked 0.5 LSB at tt and ff: D_R - D_S moves by one count at
two of the three levels, and D_R by two counts at ff. The column-line samples that the codes are
judged against move far less: the expected codes (decimator-weighted column difference over the
LSB, from the same runs' post scripts) differ by 0.04-0.12 LSB at tt, 0.01-0.03 at ss and
0.03-0.38 at ff. A code moves by whole counts when one decision near the comparator's threshold
flips, so INL from integer codes moves with it: 0.65 against 0.12 LSB at tt, 0.10 against 0.40 LSB
at ff, 0.62 against 0.63 at ss, every one within the 2 LSB row. We have not run a further halving
to tell a flipped decision (which no tolerance removes) from an unconverged setting; the finding
stays open in doc/design_review.rst (R3-1).

## Cost

One dcms64 run with ota1 and sc1 extracted took 11 (tt) to 16 (ss) minutes on one core with the
chosen setting and about half as long again with the halved one; col255 at tt took 24 minutes
(`signoff sim signoff/mimcol.toml col255 --corner tt`, a loaded machine).
