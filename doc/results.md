# mimcol: the specification table of one sign-off run

Copied unchanged from build/signoff/mimcol/spec/table.md, which `signoff run signoff/mimcol.toml`
wrote in the clean-clone CI run (`bash .ci/run`, empty HOME) of commit bbe7c9d on 2026-12-23 (35
minutes on 8 cores for the whole of CI). ota1 and sc1 are simulated extracted from their layout
(capacitance), as leaf cells joined by netlist; the other cells are schematics (kit transistors
with computed junction areas and estimated wire loads); the table's "on the schematic" marks a
bench in which any cell is a schematic. The rows gain_spread, model_agree and noise (and
noise_model_check, noise_buf_1f, conv_gain) come from the model's benches: the real-number model
fed by transistor block runs at the row's corner and seed, and the `.noise` estimate through the
DCMS transfer. Rows "missed" are in signoff/pending with their reasons and attempts.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DCMS INL, column line to code, two-point fit at three levels, ratio 64, photocurrent off, one shared reset conversion (transistors) | at most 2 | 0.58452 | LSB | tt | 0.18684 | 0.58452 | met on the schematic |
| Column gain spread of D_R - D_S at 75 mV column-line differential, sigma/mean of 30 samples, untrimmed (model fed by transistor block mismatch) | at most 0.003 | 0.0018993 |  | ss temp=85, sigma/mean of 30 samples | 0.0018209 | 0.0018993 | met on the schematic |
| First OTA keeps 40 dB DC gain across the integrator swing at 0.85 of full scale: share of 30 samples (transistors) | at least 0.933 | 1 |  | ss temp=-20, mean of 30 samples | 1 | 1 | met on the schematic |
| First OTA phase margin in integrator feedback with its real load, worst phase (extracted once drawn) | at least 60 | 65.034 | deg | ff | 65.034 | 69.268 | met on the schematic |
| Column-line noise with DCMS, ratio 255, 66 ms delay, 0.1 fA dark current: estimate from .noise through the DCMS transfer (model) | at most 250 | 422.8 | uV | ff temp=27 | 153.6 | 422.8 | missed on the schematic |
| Column power: pixel bias, both OTAs, comparator, clock generator and references, 5 MHz, ratio 255 (transistors) | at most 80 | 35.942 | uW | tt | 35.942 | 35.942 | met on the schematic |
| Model against transistors: largest difference of D_R - D_S over the three levels, ratio 64 | at most 2 | 1 | LSB | ss | 0 | 1 | met on the schematic |
| Whole column, ratio 255, photocurrent on: D_R - D_S against the decimator-weighted column-line samples (transistors) | at most 2 | 0.1808 | % | tt | 0.1808 | 0.1808 | met on the schematic |
| Whole column, ratio 64: D_R - D_S at the 75 mV level against the measured column-line difference (transistors) | at most 2 | 0.50228 | % | tt | 0.34793 | 0.50228 | met on the schematic |
| Second OTA phase margin in integrator feedback with its real load, worst phase | at least 60 | 66.593 | deg | ff | 66.593 | 69.572 | met on the schematic |
| Decimator RTL against its reference model, both ratios, preload and subtract: failed checks (Icarus) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Decimator outputs that are unknown after reset (Icarus) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Decimator through the kit's OpenROAD flow: routing violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Decimator worst setup slack over the slow and fast corners, 5% derate | at least 0 | 156.24 | ns | tt | 156.24 | 156.24 | met |
| Decimator worst hold slack over the slow and fast corners, 5% derate | at least 0 | 0.2207 | ns | tt | 0.2207 | 0.2207 | met |
| Column-line noise with DCMS, stretch goal | at most 150 | 422.8 | uV | ff temp=27 | 153.6 | 422.8 | missed on the schematic (stretch) |
| First OTA yield, stretch goal of 30 of 30 | at least 1 | 1 |  | ss temp=-20, mean of 30 samples | 1 | 1 | met on the schematic (stretch) |
| DR7: a reset conversion right after a conversion with the column at 0.02 V (below VREFN), against the same conversion after a clean start, ratio 64: largest code difference (transistors) | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| R3-2: decisions against sign(y - VCM) where \|y - VCM\| > 5 mV, over every decision of the dcms64 sequence (transistors) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| R3-2: decisions against sign(y - VCM) where \|y - VCM\| > 5 mV, over every decision of the colfs sequence, inputs to 0.85 of full scale (transistors) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| DR1: largest \|x1 - VX\| with the input at 0.85 of full scale, both signs (transistors) | at most 150 | 114.48 | mV | tt | 112.85 | 114.48 | met on the schematic |
| DR1: largest \|y - VCM\| with the input at 0.85 of full scale, both signs (transistors) | at most 150 | 133.82 | mV | ff | 120.35 | 133.82 | met on the schematic |
| First OTA phase margin in integrator feedback, worst phase, ota1 and sc1 extracted, at each supply 1.08, 1.2, 1.32 V and each temperature -20, 27, 85 C of every corner | at least 60 | 65.034 | deg | ff temp=85 vdd=1.32 | 65.034 | 69.268 | met on the schematic |
| First OTA's loop in reset, where sc1's switches hold vg at VCM and x1 at VX (Ci1 charged to VX - VCM, R4-2): largest \|T\| by Tian at the output port. Below unity it can't ring, and 6 dB below it the loop may double and still not reach unity (the architecture's 45 deg reset margin was for Ci1 shorted, a loop that crosses) | at most -6 | -23.023 | dB | ss | -41.389 | -23.023 | met on the schematic |
| First OTA phase margin in integrator feedback, worst phase, at the fastest crossing: ff, -20 C, 1.32 V (R3-6) | at least 60 | 65.301 | deg | ff temp=-20 | 65.301 | 65.301 | met on the schematic |
| First OTA DC gain with its sc1 load, output at the window's centre VX = 0.5 V, inputs at VCM | at least 50 | 64.945 | dB | ff | 64.945 | 68.984 | met on the schematic |
| First OTA DC gain at VX on slow silicon, 1.08 V, 85 C | at least 50 | 65.112 | dB | ss temp=85 | 65.112 | 65.112 | met on the schematic |
| First OTA least DC gain over the output window VX +/- 0.15 V, nominal devices | at least 40 | 62.407 | dB | ff | 62.407 | 67.858 | met on the schematic |
| First OTA least DC gain over the output window VX +/- 0.15 V on fast silicon, 85 C, 1.08 V: the crossing ff_hot_lowv (doc/crossings.md), nominal devices | at least 40 | 62.586 | dB | ff vdd=1.08 | 62.586 | 62.586 | met on the schematic |
| First OTA least DC gain over the output window VX +/- 0.15 V on slow silicon, 1.08 V, both temperature ends, nominal devices | at least 40 | 61.347 | dB | ss temp=85 | 61.347 | 67.858 | met on the schematic |
| sc1 VREFP transmission gate on-resistance at 0.55 V, mean + 3 sigma of 30 mismatch samples (DR6) | at most 15 | 14.446 | kohm | ss temp=-20, 3sigma of 30 samples | 8.7337 | 14.446 | met |
| sc1 NMOS switch (VIN, 3/0.13 um) largest on-resistance over 0.05-0.45 V, mean + 3 sigma of 30 samples: sampling Cs1 + Cf (245 fF) to 1e-5 in 90 ns allows 32 kohm in the loop; 10 kohm per switch leaves the source and the VCM switch their share with 1.8x margin | at most 10 | 4.871 | kohm | ss temp=-20, 3sigma of 30 samples | 2.602 | 4.871 | met |
| First OTA supply current (its own vdd), output at 0.65 V, the window's top | at most 12 | 11.016 | uA | ff | 9.1817 | 11.016 | met on the schematic |
| Second OTA phase margin in reset (unity feedback, Cs2 off the summing node), with its real load | at least 45 | 65.391 | deg | ff | 65.391 | 68.5 | met on the schematic |
| Second OTA DC gain with its sc2 and comparator load, y at VCM = 0.3 V, inputs at VCM (the architecture's budget, B2-5) | at least 40 | 47.503 | dB | ff | 47.503 | 50.146 | met on the schematic |
| Second OTA least DC gain over the settled swing of y, VCM +/- 0.12 V: printed, the architecture budgets A0 at VCM only | at least 40 | 33.843 | dB | ff | 33.843 | 46.771 | missed on the schematic (stretch) |
| Comparator decision time at 1 mV overdrive about its offset, strobe 50% to q at vdd/2, worse of both signs, 1 kohm sources, 10 fF load | at most 20 | 7.0161 | ns | ss | 3.3794 | 7.0161 | met on the schematic |
| Comparator input offset, bisection by count, one sigma over 30 mismatch samples, at every corner | at most 10 | 3.018 | mV | ff, sigma of 30 samples | 1.8914 | 3.018 | met on the schematic |
| Comparator input offset on slow silicon at 1.08 V and 85 C, one sigma over 30 mismatch samples | at most 10 | 2.0556 | mV | ss temp=85, sigma of 30 samples | 2.0556 | 2.0556 | met on the schematic |
| Comparator supply current with the strobe low and inputs still, averaged over 0.6 us of a transient | at most 0.01 | 0.0065223 | uA | ff | 9.3995e-05 | 0.0065223 | met on the schematic |
| PD-node current besides dark, 66 ms average (unselected, and selected for the row's 55 us weighted time), PD at the dark level 0.99 V (transistors) | at least -0.5, at most 0.5 | 0.23012 | fA | ss | 0.21337 | 0.23012 | met on the schematic |
| As pix_leak_dark on fast silicon at 27 C, where the noise row is judged (R3-4) (transistors) | at least -0.5, at most 0.5 | 0.29944 | fA | ff temp=27 | 0.29944 | 0.29944 | met on the schematic |
| 66 ms drift of the dark level (PD 0.99 V) from PD-node currents besides dark, share of the 0.15 V swing, at 85 C (transistors) | at most 10 | 6.2268 | % | ff | 6.2268 | 6.2268 | met on the schematic |
| As pix_leak_hot, at 1.08 V with the row driver at its low end: rst_n's off level vrow = 1.35 V is 0.35 V above VRST (transistors) | at most 10 | 8.1455 | % | ff vdd=1.08 vrow=1.35 | 8.1455 | 8.1455 | met on the schematic |
| As pix_leak_hot, on slow silicon at 85 C (1.08 V, vrow 1.35 V) (transistors) | at most 10 | 2.0573 | % | ss temp=85 | 2.0573 | 2.0573 | met on the schematic |
| PD-node current besides dark, 66 ms average, at the worse of 0.99 V and 0.85 V (full swing): the SF's gate-drain overlap charges PD at 0.85 V | at least -0.5, at most 0.5 | -4.3566 | fA | tt | -4.3566 | -4.3566 | missed on the schematic (stretch) |
| The unselected PD node's conductance at the dark level (0.99 V), swept +/- 5 mV, as the current whose shot noise equals its Johnson noise 4kTG: 2kTG/q (R4-1) (transistors) | at most 0.5 | 13.62 | fA | ff temp=85 | 0.21537 | 13.62 | missed on the schematic (stretch) |
| The pixel's response to photocurrent integrated over 66 ms at the dark level, against an ideal PD: (1 - exp(-x))/x, x = G 66 ms / C_PD, G and C_PD of the unselected PD node (R4-4) (transistors) | at least 0.9 | 0.591 |  | ff temp=85 | 0.591 | 0.9891 | missed on the schematic (stretch) |
| Column line at the ADC after pixel reset, 10 uA sink, 2 kohm / 2 pF wire, 599 off pixels (transistors) | at least 0.25, at most 0.45 | 0.25507 | V | ss | 0.25507 | 0.39772 | met on the schematic |
| Column sink saturated at COL = 0.10 V with 20 mV to spare: gds/ID at 0.10 V less gds/ID at 0.20 V (R3-12). Limit: a weak-inversion sink at 95 % of its saturated current at 0.08 V (3 Ut) has (ln 20/0.08)/(20^1.25 - 1) = 0.907 /V at 0.10 V; one in strong inversion saturated at 0.08 V has none (transistors) | at most 0.9 | 0.83979 | 1/V | tt | 0.30546 | 0.83979 | met on the schematic |
| Column sink saturated at the lowest COL of the corner (COL at PD = 0.99 V, less 0.15 V): gds/ID there less gds/ID 0.10 V higher, limit as sink_sat (transistors) | at most 0.9 | 0.1792 | 1/V | ss | 0.086555 | 0.1792 | met on the schematic |
| Column line settled to 0.1 mV at the ADC's sampling instants after SEL rises and after a 75 mV PD step, with the 250 fF switched sampling load (transistors) | at most 400 | 358.96 | ns | ss | 357.52 | 358.96 | met on the schematic |
| Least non-overlap gap between P1 and P2 and between P1D and P2D (transistors) | at least 2 | 4.1324 | ns | tt | 4.1324 | 4.6339 | met on the schematic |
| Non-overlap gap at the fastest crossing: ff, -20 C, 1.32 V (transistors) | at least 2 | 2.9528 | ns | ff temp=-20 | 2.9528 | 2.9528 | met on the schematic |
| Least delay from P1's fall to P1D's and from P2's to P2D's (transistors) | at least 1 | 5.6866 | ns | ff | 5.6866 | 6.6398 | met on the schematic |
| P2P and P2N ever both above vdd/2 (1) or never (0), q toggling every cycle (transistors) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| CMP rise after P1 rise (transistors) | at least 5, at most 10 | 5.4494 | ns | ff | 5.4494 | 9.3782 | met on the schematic |
| CMP rise after P1 rise at the fastest crossing: ff, -20 C, 1.32 V (transistors) | at least 5, at most 10 | 5.3795 | ns | ff temp=-20 | 5.3795 | 5.3795 | met on the schematic |
| CMP's fall ahead of P1's fall: positive when the strobe ends inside P1 (transistors) | at least 0 | 0.12955 | ns | ff | 0.12955 | 0.3296 | met on the schematic |
| Clock generator's average supply current at 5 MHz with its switch-gate loads (transistors) | at most 6 | 4.7542 | uA | tt | 4.7542 | 4.7542 | met on the schematic |
| Comparator kickback on its real source (ota2 + sc2 held in P1): largest \|y - y before the strobe\| within 20 ns after the strobe's rise or fall, decisions both ways | at most 5 | 1.7213 | mV | ff | 0.95385 | 1.7213 | met on the schematic |
| Comparator threshold on its real source (ota2 + sc2 held in P1), y - vcm, bisection by count, magnitude | at most 5 | 0.91255 | mV | ff | 0.1937 | 0.91255 | met on the schematic |
| First integrator in its column setting (integ1 loaded by integ2, clkgen, 43 cycles): least-squares gain of its per-cycle increments against a1 (u - VREF), in percent; the loop's own gain error must stay a tenth of function_corners' 2 % (quantisation takes 0.15 % sigma at M = 64) | at least -0.2, at most 0.2 | 0.094223 | % | ss | 0.063284 | 0.094223 | met on the schematic |
| As int1_gain, at ff, 85 C, 1.08 V: the OTA's DC gain is least when hot, and the low supply slows the switches (R3-6) | at least -0.2, at most 0.2 | 0.077893 | % | ff vdd=1.08 | 0.077893 | 0.077893 | met on the schematic |
| First integrator: slope against VIN of the mean per-cycle charge error referred to VIN, i.e. the code gain error it gives the ADC (DCMS removes only the common offset); a tenth of function_corners' 2 % | at least -0.2, at most 0.2 | -0.05435 | % | tt | -0.05435 | -0.02027 | met on the schematic |
| First integrator: rms per-cycle charge error referred to VIN that neither the gain nor the common offset explains (settling that depends on step size and direction); a code moves by the weighted mean of these, so half an LSB at M = 64 (120 uV) leaves quantisation and the column their share of the 2 LSB INL | at most 120 | 94.041 | uV | tt | 69.447 | 94.041 | met on the schematic |
| Pixel SF and sink 1/f through the DCMS transfer (17.8 N_f, 66 ms, M = 255): the architecture's noise budget line of 100 uV, which the pixel's SF width and length hold (model) | at most 100 | 98.03 | uV | ff temp=27 | 94.94 | 98.03 | met on the schematic |
| Conversion gain at COL, PD charge to the column line at the ADC end (selected pixel, small signal), at the dark level: held at no less than the 8.6 uV/e- it had before the PD node's tunnelling noise entered the estimate, so that the noise row is not bought with gain (R4-1) (model) | at least 8.6 | 8.711 | uV/e- | tt temp=27 | 8.711 | 8.711 | met on the schematic |
| The model's seeded time-domain noise run (400 rows, M = 255, DCMS, 66 ms) against the .noise estimate through the DCMS transfer, at 27 C: difference of the totals (model) | at most 10 | 2.965 | % | tt temp=27 | 2.965 | 2.965 | met on the schematic |
| Routed decimator netlist (6_final.v, sg13g2_stdcell Verilog models, zero delay) against the RTL's own bench: failed checks (Icarus) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routed decimator netlist (zero delay): checks made by the RTL's own bench; a run that checks nothing fails (R4-5) | at least 57 | 57 |  | tt | 57 | 57 | met |
| Routed decimator netlist (zero delay): outputs unknown after reset (Icarus, the RTL's own bench) | at most 0 | 0 |  | tt | 0 | 0 | met |
