# mimcol: the specification table of one sign-off run

Copied unchanged from build/signoff/mimcol/spec/table.md, which `signoff run signoff/mimcol.toml` wrote at commit 33d40ce on 2026-12-22 (all corners and mismatch samples; 22 minutes on 8 cores). "On the schematic" means kit transistors with computed junction areas and estimated wire loads; no block is extracted from a layout, and no figure comes from the model, which is not built. Rows "not measured" or "missed" are in signoff/pending with their reasons; the clean-clone CI run of the next commit (which changed only signoff/pending and docs) repeats these figures.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DCMS INL, column line to code, two-point fit at three levels, ratio 64, photocurrent off, one shared reset conversion (transistors) | at most 2 |  | LSB |  |  |  | not measured |
| Column gain spread of D_R - D_S at 75 mV column-line differential, sigma/mean of 30 samples, untrimmed (model fed by transistor block mismatch) | at most 0.003 |  |  |  |  |  | not measured |
| First OTA keeps 40 dB DC gain across the integrator swing at 0.85 of full scale: share of 30 samples (transistors) | at least 0.933 | 1 |  | ss temp=-20, mean of 30 samples | 1 | 1 | met on the schematic |
| First OTA phase margin in integrator feedback with its real load, worst phase (extracted once drawn) | at least 60 | 62.421 | deg | tt | 62.421 | 66.249 | met on the schematic |
| Column-line noise with DCMS, ratio 255, 66 ms delay, 0.1 fA dark current: estimate from .noise through the DCMS transfer (model) | at most 250 |  | uV |  |  |  | not measured |
| Column power: pixel bias, both OTAs, comparator, clock generator and references, 5 MHz, ratio 255 (transistors) | at most 80 | 38.01 | uW | tt | 38.01 | 38.01 | met on the schematic |
| Model against transistors: largest difference of D_R - D_S over the three levels, ratio 64 | at most 2 |  | LSB |  |  |  | not measured |
| Whole column, ratio 255, photocurrent on: D_R - D_S against the decimator-weighted column-line samples (transistors) | at most 2 | 0.49496 | % | tt | 0.49496 | 0.49496 | met on the schematic |
| Whole column, ratio 64: D_R - D_S at the 75 mV level against the measured column-line difference (transistors) | at most 2 |  | % |  |  |  | not measured |
| Second OTA phase margin in integrator feedback with its real load, worst phase | at least 60 | 66.866 | deg | ff | 66.866 | 69.868 | met on the schematic |
| Decimator RTL against its reference model, both ratios, preload and subtract: failed checks (Icarus) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Decimator outputs that are unknown after reset (Icarus) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Decimator through the kit's OpenROAD flow: routing violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Decimator worst setup slack over the slow and fast corners, 5% derate | at least 0 | 156.15 | ns | tt | 156.15 | 156.15 | met |
| Decimator worst hold slack over the slow and fast corners, 5% derate | at least 0 | 0.2128 | ns | tt | 0.2128 | 0.2128 | met |
| Column-line noise with DCMS, stretch goal | at most 150 |  | uV |  |  |  | not measured (stretch) |
| First OTA yield, stretch goal of 30 of 30 | at least 1 | 1 |  | ss temp=-20, mean of 30 samples | 1 | 1 | met on the schematic (stretch) |
| DR1: largest \|x1 - VCM\| with the input at 0.85 of full scale, both signs (transistors) | at most 150 | 127.06 | mV | ff | 113.01 | 127.06 | met on the schematic |
| DR1: largest \|y - VCM\| with the input at 0.85 of full scale, both signs (transistors) | at most 150 | 180.21 | mV | ff | 127.46 | 180.21 | missed on the schematic |
| First OTA phase margin in reset (Ci1 shorted, feedback factor 1, P1 load), Tian at the output port | at least 45 | 58.95 | deg | tt | 58.95 | 62.991 | met on the schematic |
| First OTA DC gain with its sc1 load, output at VCM = 0.3 V, inputs at VCM | at least 50 | 55.299 | dB | ff | 55.299 | 65.046 | met on the schematic |
| First OTA DC gain at VCM on slow silicon, 1.08 V, 85 C | at least 50 | 59.382 | dB | ss temp=85 | 59.382 | 59.382 | met on the schematic |
| First OTA least DC gain over the output window VCM +/- 0.15 V, nominal devices | at least 40 | 39.117 | dB | ff | 39.117 | 57.322 | missed on the schematic |
| First OTA least DC gain over the output window VCM +/- 0.15 V on slow silicon, 1.08 V, both temperature ends, nominal devices | at least 40 | 42.045 | dB | ss temp=85 | 42.045 | 57.322 | met on the schematic |
| sc1 VREFP transmission gate on-resistance at 0.55 V, mean + 3 sigma of 30 mismatch samples (DR6) | at most 15 | 7.3463 | kohm | ss temp=-20, 3sigma of 30 samples | 4.5978 | 7.3463 | met on the schematic |
| sc1 NMOS switch (VIN, 3/0.13 um) largest on-resistance over 0.05-0.45 V, mean + 3 sigma of 30 samples: sampling Cs1 + Cf (245 fF) to 1e-5 in 90 ns allows 32 kohm in the loop; 10 kohm per switch leaves the source and the VCM switch their share with 1.8x margin | at most 10 | 5.0141 | kohm | ss temp=-20, 3sigma of 30 samples | 2.5859 | 5.0141 | met on the schematic |
| First OTA supply current (its own vdd), output at 0.45 V | at most 12 | 10.921 | uA | ff | 8.1493 | 10.921 | met on the schematic |
| Second OTA phase margin in reset (unity feedback, Cs2 off the summing node), with its real load | at least 45 | 65.756 | deg | ff | 65.756 | 68.901 | met on the schematic |
| Comparator decision time at 1 mV overdrive about its offset, strobe 50% to q at vdd/2, worse of both signs, 1 kohm sources, 10 fF load | at most 20 | 7.0161 | ns | ss | 3.3794 | 7.0161 | met on the schematic |
| Comparator input offset, bisection by count, one sigma over 30 mismatch samples | at most 10 | 2.2806 | mV | tt, sigma of 30 samples | 2.2806 | 2.2806 | met on the schematic |
| Comparator supply current with the strobe low and inputs still, averaged over 0.6 us of a transient | at most 0.01 | 0.0065223 | uA | ff | 9.3994e-05 | 0.0065223 | met on the schematic |
| PD-node current besides dark, 66 ms average (unselected, and selected for the row's 55 us weighted time), PD at the dark level 0.99 V (transistors) | at least -0.5, at most 0.5 | 0.37709 | fA | tt | 0.24194 | 0.37709 | met on the schematic |
| 66 ms drift of the dark level (PD 0.99 V) from PD-node currents besides dark, share of the 0.15 V swing, at 85 C (transistors) | at most 10 | 6.778 | % | ff | 6.778 | 6.778 | met on the schematic |
| As pix_leak_hot, at 1.08 V: rst_n's off level (vdd) is then only 80 mV above VRST (transistors) | at most 10 | 212.16 | % | ff vdd=1.08 | 212.16 | 212.16 | missed on the schematic |
| PD-node current besides dark, 66 ms average, at the worse of 0.99 V and 0.85 V (full swing): the SF's gate-drain overlap charges PD at 0.85 V | at least -0.5, at most 0.5 | -3.4723 | fA | tt | -3.4723 | -3.4723 | missed on the schematic (stretch) |
| Column line at the ADC after pixel reset, 10 uA sink, 2 kohm / 2 pF wire, 599 off pixels (transistors) | at least 0.25, at most 0.45 | 0.43095 | V | ff | 0.28532 | 0.43095 | met on the schematic |
| Column sink VDS above its VDSAT = 2 ID/gm at COL = 0.10 V (transistors) | at least 20 | 29.776 | mV | tt | 29.776 | 41.196 | met on the schematic |
| Column sink VDS above VDSAT at the lowest COL of the corner (reset level - 0.15 V) (transistors) | at least 20 | 76.515 | mV | ss | 76.515 | 196.01 | met on the schematic |
| Column line settled to 0.1 mV at the ADC's sampling instants after SEL rises and after a 75 mV PD step, with the 250 fF switched sampling load (transistors) | at most 400 | 358.96 | ns | ss | 357.52 | 358.96 | met on the schematic |
| Least non-overlap gap between P1 and P2 and between P1D and P2D (transistors) | at least 2 | 4.1312 | ns | tt | 4.1312 | 4.6324 | met on the schematic |
| Non-overlap gap at the fastest crossing: ff, -20 C, 1.32 V (transistors) | at least 2 | 2.9517 | ns | ff temp=-20 | 2.9517 | 2.9517 | met on the schematic |
| Least delay from P1's fall to P1D's and from P2's to P2D's (transistors) | at least 1 | 5.6842 | ns | ff | 5.6842 | 6.6369 | met on the schematic |
| P2P and P2N ever both above vdd/2 (1) or never (0), q toggling every cycle (transistors) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| CMP rise after P1 rise (transistors) | at least 5, at most 10 | 5.4548 | ns | ff | 5.4548 | 9.3877 | met on the schematic |
| CMP rise after P1 rise at the fastest crossing: ff, -20 C, 1.32 V (transistors) | at least 5, at most 10 | 5.3839 | ns | ff temp=-20 | 5.3839 | 5.3839 | met on the schematic |
| CMP's fall ahead of P1's fall: positive when the strobe ends inside P1 (transistors) | at least 0 | 0.12436 | ns | ff | 0.12436 | 0.31879 | met on the schematic |
| Clock generator's average supply current at 5 MHz with its switch-gate loads (transistors) | at most 6 | 4.6575 | uA | tt | 4.6575 | 4.6575 | met on the schematic |
| Comparator kickback on its real source (ota2 + sc2 held in P1): largest \|y - y before the strobe\| within 20 ns after the strobe's rise or fall, decisions both ways | at most 5 | 1.724 | mV | ff | 0.95663 | 1.724 | met on the schematic |
| Comparator threshold on its real source (ota2 + sc2 held in P1), y - vcm, bisection by count, magnitude | at most 5 | 0.43585 | mV | ff | 0.0773 | 0.43585 | met on the schematic |
| First integrator in its column setting (integ1 loaded by integ2, clkgen, 43 cycles): least-squares gain of its per-cycle increments against a1 (u - VREF), in percent; the loop's own gain error must stay a tenth of function_corners' 2 % (quantisation takes 0.15 % sigma at M = 64) | at least -0.2, at most 0.2 | 0.19594 | % | ss | -0.17845 | 0.19594 | met on the schematic |
| First integrator: slope against VIN of the mean per-cycle charge error referred to VIN, i.e. the code gain error it gives the ADC (DCMS removes only the common offset); a tenth of function_corners' 2 % | at least -0.2, at most 0.2 | -0.17426 | % | ss | -0.17426 | -0.064878 | met on the schematic |
| First integrator: rms per-cycle charge error referred to VIN that neither the gain nor the common offset explains (settling that depends on step size and direction); a code moves by the weighted mean of these, so half an LSB at M = 64 (120 uV) leaves quantisation and the column their share of the 2 LSB INL | at most 120 | 359.69 | uV | ss | 173.16 | 359.69 | missed on the schematic |
