# Noise through DCMS

The noise row is an estimate: ngspice `.noise` of the transistor blocks (ngspice has no periodic
noise analysis) carried through the DCMS transfer by `model/noise.py`. The bench is
`benches/noise.py`; `make budget` runs it at tt with the cells as schematics.

## The transfer

A pixel is converted twice, T_d = 66 ms apart, with the decimator's weights
w_n = 2(M+1-n)/(M(M+1)), n = 1..M (sum 1), at T_s = 200 ns. The output is
y = sum w_n [v(t_n) - v(t_n - T_d)]. For a stationary noise with structure function
D(tau) = E[(v(t+tau) - v(t))^2] we write

    var(y) = sum_k r_k [D(T_d + k T_s) - D(|k| T_s)],   r_k = sum_n w_n w_(n+k),  |k| < M.

This is exact for the samples and takes any weights, so the model tests feed it the RTL's.

- **White** (variance s2, autocorrelation s2 exp(-|tau|/tau_c)): D = 2 s2 (1 - exp(-tau/tau_c)),
  and var(y) = 2 sum_k r_k s2 exp(-|k| T_s/tau_c) -> 2 H_dec s2 for tau_c << T_s, with
  H_dec = sum w^2 = 2(2M+1)/(3M(M+1)) = 5.22e-3 at M = 255 (the reference's eq. 33 gives 4/(3M)).
- **1/f**, S(f) = N_f/f one-sided up to f_hi: D(tau) = 2 N_f (gamma + ln(2 pi f_hi tau)) for
  2 pi f_hi tau >> 1. Since sum c = 0, the constant cancels but for 2 H_dec (gamma + ln 2 pi f_hi T_s),
  the aliased part: 0.1 % of G. We call G = var(y)/N_f.

## Closed forms for G (M large)

In units of the window M T_s, a window g(t) on [0, 1] with autocorrelation R(u) gives
G = 2 [A(N_r) - A(0)], A(x) = integral R(u) ln|u + x| du, N_r = T_d/(M T_s) = 1289.

**Equal weights**, R(u) = 1 - |u|: with F2'' = ln|x|, A(x) = F2(x+1) - 2 F2(x) + F2(x-1), which
gives the reference's eq. 41 ("A Low-Noise CMOS Image Sensor With Digital Correlated Multiple
Sampling", Section IV-E):

    G_eq = (N-1)^2 ln(N-1) - 2 N^2 ln N + (N+1)^2 ln(N+1)  =  2 ln N + 3 + O(1/N^2)   (17.32)

**The decimator's weights**, g(t) = 2(1 - t): R(u) = (2/3)(1 - |u|)^2 (2 + |u|) on |u| <= 1. R and
R' vanish at +/-1; R' jumps by -4 at 0, R'' by +/-4 at -/+1. Its fourth derivative is
-4 d(u+1) + 8 d(u) - 4 d(u-1) + 4 d'(u+1) - 4 d'(u-1) - 4 d''(u), so with F_k the k-th antiderivative
of ln|x| (F_k = x^k ln|x|/k! - H_k x^k/k!, H_k harmonic):

    A(x) = -4 F4(x-1) + 8 F4(x) - 4 F4(x+1) + 4 F3(x+1) - 4 F3(x-1) - 4 F2(x),   A(0) = -7/4,

    G_dec = (1/3) [2 N^2 (N^2 - 6) ln N - (N+1)^3 (N-3) ln(N+1) - (N-1)^3 (N+3) ln(N-1)] - N^2/3
          = 2 ln N + 7/2 + O(1/N^2)                                                   (17.82)

The constant is -2 integral integral g g ln|s-t|: 3 for the box, 7/2 for the ramp. The ramp puts
its weight on the early samples, so each conversion averages over a shorter effective time and
takes out less of the 1/f: G rises by 1/2 whatever N_r (N_r >> 1).

| N_r = 1289, M = 255 | sum over samples | closed form |
|---|---|---|
| equal weights | 17.328 | 17.323 |
| decimator weights | 17.825 | 17.823 |

`tests/test_noise.py` holds both within 2 %, the limit forms to 1e-3, N_r = 1 (4 ln 2) and the
noise gain at M = 64 and 255.

## The other terms

- **Held charge at PD.** Charge that PD gathers between a reset sample and its signal sample is
  read at COL by conv = dV_COL/dQ_PD (`.ac`, 8.64 uV/e- at tt). A moment between reset samples
  n and n+1 counts with C_n = w_1 + ... + w_n, one between signal samples with 1 - C_n, so the
  selected time weighs t_sel = t_head + t_tail + T_s sum [C_n^2 + (1 - C_n)^2] = 41.4 us (0.4 us
  before the first sample, 3.8 us after the last, as `benches/pixleak.sp` counts them); the rest
  of the 66 ms, t_unsel, is unselected.
- **Each path on PD as 2qI coth(qV/2kT) (R4-1).** ngspice's `.noise` gives every gate path and
  junction the shot noise 2q|I|, which vanishes at zero bias; a path of forward and reverse
  tunnelling has 2qI coth(qV/2kT), which is 2q|I| for |V| >> kT/q and the Johnson noise
  4kT I/V of its conductance at zero bias. The unselected SF has its gate (PD, 0.99 V) 10 mV
  below its drain (VRST) and 10-30 mV above its floating source: both overlaps sit there. The
  bench reads each path's current and bias at the operating point, the kit's PSP figures:
  the overlaps igs - igcs at vgs and igd - igcd at vgd, the gate-to-channel current igcs + igcd at
  vgs (the channel is off, or pinched towards the drain when selected), igb at vgb, the
  junctions of a drain or source on PD at their own bias, and puts 2qI coth(qV/2kT) in place of
  each path's 2q|I| in S_i, PD's current noise from `.noise` below 1/T_d. The tunnelling (gate)
  paths form the term pd_tunnel; the rest, at least the DC current's shot noise, pd_leak. At ff
  the unselected PD node's S_i was the shot noise of 0.87 fA; its paths hold that of 5.1 fA.
- **PD relaxes.** A DC sweep of the unselected PD node (+/- 5 mV about 0.99 V) gives its
  conductance G (17.5 fA/V at tt, 86 at ff, 4.2 at ss); with PD's capacitance C (`.ac`, 12.3 fF),
  tau = C/G is 0.71 s at tt and 0.14 s at ff, comparable with 66 ms. We use the relaxed form: a
  current noise S held over t on a node relaxing with tau keeps (S/2) t (1 - exp(-2x))/2x of
  charge variance, x = t/tau, and the reset level's kT/C decays by exp(-x), so kT C (1 - exp(-x))^2
  of it is no longer common to both conversions. For S = 4kTG the sum is 2kTC (1 - exp(-x)), the
  structure function of a node in thermal equilibrium, as it must be; the random walk (S/2) t is
  its small-x limit and overstates ff by 18 % (42.3 against 37.9 e- at G = 84 fA/V, C = 12 fF:
  `tests/test_noise.py`). The selected time (41 us, under a thousandth of tau) is a random walk.
- **Dark shot**: 0.1 fA held the same way, 41 e-, 6.1 e- rms after the relaxation at tt.
- **kT/C**: 2kT/Cs1 per sample (P1 and P2), Cs1 by `.ac` of sc1's ts-bp capacitors at the corner.
  `.noise` across Cs1 in P1 and P2 gives less (2.35e-8 against 4.09e-8 V^2 at tt); we keep 2kT/Cs1.
- **ota1**: 1/f through G; thermal (both phases' variance across Cs1 from ota1 and its bias)
  sampled with the autocorrelation of its noise bandwidth.
- **Quantisation**: the ideal loop's residue, -(x1/a1 + x2/(a1 a2))/S in codes, rms over inputs
  within 25 mV of the corner's reset level (0.35 LSB at tt), for each conversion; the two
  conversions' inputs lie tens of LSB apart (dark signal, noise), so their errors add in power.
  Comparator offset and the real loop's errors are not in it.

Not counted: ota2 and the comparator (behind the first integrator's gain), the references beyond
their 1 kohm, the SF's 1/f under switched bias (taken as stationary).

## What the bench had to get right

- In `.noise` the pixel stays selected, and below about 100 Hz (300 Hz at ff) PD follows the SF's
  source through the gate current's conductance: f S(f) of the buffer's flicker reads 5.8x (tt)
  and 18x (ff) its plateau at 15 Hz. A 55 us selection never lets that loop form, so N_f is the
  plateau, fitted over 1-20 kHz, and the PD-node currents' noise (which this loop also feeds at
  COL) is taken out of the buffer's spectrum by source name and carried as held charge.
- Above 1/T_d the column's noise reaches PD through the SF's capacitances: the unselected PD's
  current noise read 0.66 fA averaged to 150 Hz, 0.31 fA below 15 Hz. S_i is read below 1/T_d.

## noise.txt

`$SIGNOFF_DIR/noise.txt`, one "name value" a line, SI units (`model.noise.PARAMS`):

| name | unit | what |
|---|---|---|
| buf_nf | V^2 | N_f of the buffer at the ADC input (SF, select, sink, bias and IREF's mirror), 1-20 kHz |
| buf_white | V^2/Hz | white level there, 1-20 kHz, PD-node sources out |
| buf_enbw | Hz | its noise bandwidth: integrated white / buf_white |
| buf_fhi | Hz | where f S of the buffer's 1/f falls to half |
| wire_v2 | V^2 | the wire resistors' share of the integrated white |
| ota1_nf, ota1_white | V^2, V^2/Hz | ota1 input-referred (P2, divided by the loop's transfer) |
| ota1_v2, ota1_enbw, ota1_fhi | V^2, Hz, Hz | ota1's thermal across Cs1 per sample (P1 + P2), its bandwidth, its 1/f's cut-off |
| ktc_v2 | V^2 | 2kT/Cs1, per sample, referred to VIN |
| white_sample_v2 | V^2 | per-sample white at VIN: buf_white x buf_enbw + ota1_v2 + ktc_v2 |
| pd_c, pd_g | F, S | the unselected PD node's capacitance (`.ac`) and conductance (DC sweep) |
| pd_s_unsel, pd_s_sel | A^2/Hz | PD's current noise besides its tunnelling paths, unselected and selected |
| pd_t_unsel, pd_t_sel | A^2/Hz | its tunnelling paths, each 2qI coth(qV/2kT) |
| i_dark, t_unsel, t_sel, temp_c | A, s, s, C | dark current, the two spans, the temperature |
| sf_gain, conv_v_per_c | -, V/C | PD to COL, at 1 kHz |
| quant_v2 | V^2 | quantisation of one conversion |

`noise_detail.txt` beside it has the currents, times, Cs1 and the `.noise`-sampled kT/C.

## Results

The noise bench of `signoff run signoff/mimcol.toml` in the clean-clone CI run of commit bbe7c9d
(27 C at tt, ss and ff; ota1 and sc1 extracted (capacitance), pixel and colsink schematic; `signoff
sim signoff/mimcol.toml noise --corner C` gives the same); `make budget` prints the same terms at
tt with every cell schematic, with electrons beside them. uV rms at COL (model: a `.noise` estimate).

IREF reaches colsink from a PMOS mirror of 8/8 um devices (`irefmir` in benches/iref.inc: 1 uA,
noiseless, into the diode), so the mirror's 1/f and thermal noise are in buf_1f and buf_thermal:
the datasheet asks IREF to be no noisier. The block benches keep `irefsrc` (1 uA with 10 Mohm).

| term | tt | ss | ff |
|---|---|---|---|
| dark_shot | 53.4 | 45.5 | 49.5 |
| pd_leak | 19.6 | 23.7 | 26.8 |
| pd_tunnel | 185.6 | 78.8 | 400.4 |
| buf_1f | 96.9 | 94.9 | 98.0 |
| ota1 | 67.9 | 69.0 | 66.9 |
| ktc | 20.6 | 19.7 | 21.7 |
| buf_thermal (wire) | 23.8 (8.0) | 23.6 (8.0) | 23.9 (8.0) |
| quant | 7.5 | 7.3 | 11.6 |
| **total** (limit 250, stretch 150) | **229.6** | **153.6** | **422.8** |
| conversion gain (uV/e-) | 8.71 | 7.16 | 9.53 |
| G (fA/V), 2kTG/q (fA) | 17.3, 0.90 | 4.1, 0.21 | 86.0, 4.45 |

The model's seeded time-domain run (400 rows at tt, the same noise.txt and that corner's block
runs; PD as a node relaxing through G from its reset kT/C) gave 236.4 uV, 3.0 % from the
estimate (row noise_model_check, 10 % asked).

The row misses at ff, where pd_tunnel alone is 400 uV: doc/sf-width.md has the analysis that
puts the row out of reach at ff with an sg13_lv follower, and doc/failures.md ("pixel") the three
attempts.
