# The source follower against the noise row at ff

The noise row (250 uV at COL, DCMS, M = 255, 66 ms, 27 C) misses at ff once the PD node's
tunnelling paths are counted as 2qI coth(qV/2kT) (review finding R4-1; doc/dcms-noise.md). This
note is the analysis behind its pending row. Every figure is from the model's estimate (the noise
bench: `.noise` of the transistor blocks through the DCMS transfer), on copies of the tree with
the pixel's source follower resized (`cells/pixel.sp` and `benches/offpix.inc`), ota1 and sc1
extracted, the other cells schematic.

Run: `python3 tools/sf_width.py --png doc/img/sf_width.png` (`signoff sim signoff/mimcol.toml
noise --corner ff` at each width, SF L = 0.13 um, select 0.4/0.3 um, sink 9 fingers), on the
tree of the commit that adds this note. The plot is doc/img/sf_width.png.

| W (um) | total | pd_tunnel | buf_1f | dark_shot | pd_leak | ota1 | G (fA/V) | uV/e- | int. gain |
|---|---|---|---|---|---|---|---|---|---|
| 0.15 | 305.2 | 182.9 | 226.3 | 62.33 | 18.08 | 58.18 | 11.59 | 10.05 | 0.9665 |
| 0.2 | 301.5 | 210.9 | 194.8 | 61.86 | 18.66 | 58.18 | 14.78 | 10.06 | 0.9577 |
| 0.3 | 314.8 | 251.7 | 165.3 | 61.09 | 20.77 | 58.18 | 21.4 | 10.12 | 0.94 |
| 0.4 | 331.4 | 282.2 | 147.8 | 59.95 | 22.87 | 58.18 | 28.18 | 10.11 | 0.9227 |
| 0.6 | 361 | 326 | 126.1 | 57.17 | 25.63 | 58.18 | 42.06 | 9.99 | 0.8895 |
| 0.8 | 384.5 | 356.8 | 112.4 | 54.28 | 26.91 | 58.18 | 56.54 | 9.818 | 0.8578 |
| 1 | 403.2 | 379.9 | 102.7 | 51.52 | 27.33 | 58.18 | 71.59 | 9.637 | 0.8275 |
| 1.2 | 418.3 | 398.1 | 95.37 | 49.02 | 27.28 | 58.18 | 86.47 | 9.458 | 0.8002 |
| 1.6 | 441.1 | 424.7 | 84.86 | 44.56 | 26.41 | 58.18 | 117.8 | 9.124 | 0.7494 |
| 2 | 457.1 | 443 | 77.74 | 40.79 | 25.13 | 58.18 | 150.7 | 8.821 | 0.7042 |

Terms in uV rms at COL; G is the unselected PD node's conductance (DC sweep), uV/e- the
conversion gain at ff, int. gain the PD's response to photocurrent over 66 ms (R4-4).

## Why the row is out of reach at ff

- The unselected SF's gate overlaps conduct 72-77 fA/V per um of width at ff (27 C), whatever
  its length. Held 66 ms on PD, their Johnson noise is about sqrt(2kTGT)/q electrons (less by PD's
  relaxation; path by path a little more): pd_tunnel is 18 e- at the 0.15 um minimum width and
  42 e- at 1.2 um. At about 10 uV/e- the narrowest follower still carries 183 uV of it.
- The follower's 1/f goes with 1/(WL): 226 uV at 0.15/0.13 um. A longer channel lowers it only
  to 180 uV at 0.15/1 um, because the follower then needs more VGS at the sink's current and its
  selected gate-to-channel current grows with WL and VGS (26 pA at 0.15/1 um: pd_leak 590 uV).
- So the ff total has a floor near 295 uV. Over W 0.15-2 um, L 0.13-1 um and sink currents of 2,
  4 and 9 fingers (`tools/sf_width.py --l L --sink N`), the least was 296 uV, at 0.15/0.2 um with
  9 fingers. That point misses the 1/f line (210 uV against 100), the column's reset level at ss
  (0.174 V against 0.25) and its settling (558 ns against 400), and the noise row at tt (251 uV).
- Holding the 1/f line (100 uV) needs W >= 1.1 um at L = 0.13 um, where pd_tunnel alone is about
  390 uV. The design keeps 1.2/0.13 um: ff 418 uV, tt 223, ss 144, with every other row met.
- Adding capacitance to PD lowers the volts of every PD term but not their electrons; the
  conversion-gain row holds 8.6 uV/e- at tt, so there is no room (8.64 today).

The three attempts are in doc/failures.md (pixel). The row stands in signoff/pending as
`mimcol:spec:noise`, met at tt and ss, missed at ff. A thick-oxide follower has no tunnelling
path, but the specification asks for an sg13_lv follower.
