# att5 on sky130A

att5 is a cascade of five cells between rfin and rfout, in the order step8db, step0p5db, step4db, step2db, step1db. The sizing tool chose each cell's form and size over tt, ss_hot and ff_cold, and the order over the 120 cascades of its predicted cells. Every switch is an nfet_01v8 in its own isolated p-well with its gate, body and well fed through res_xhigh_po resistors. Every RF resistor is an array of one unit res_high_po_5p73 segment per cell.

## Cells

| cell | form | arrays (unit segment) | switches (um) | correction pair |
|---|---|---|---|---|
| step0p5db | pi, pad switch as series arm | shunt 1 x 1 (18.52 um) | Sb 400, Sa 190, Ssh 30 | none |
| step1db | pi, pad switch as series arm | shunt 1 x 1 (8.735 um) | Sb 340, Sa 130, Ssh 50 | none |
| step2db | pi, pad switch as series arm | shunt 1 x 1 (3.88 um) | Sb 170, Sa 60, Ssh 90 | none |
| step4db | bridged T | bridge 1 x 11, arms 1 x 6, shunt 1 x 4 (4.93 um) | Sb 400, Sa 400, Ssh 390 | 60 um |
| step8db | switched path | series 1 x 11, shunts 1 x 4 (5.12 um) | Sb 120, Sa1 and Sa2 120 | none |

R_gate is 47.0 kOhm (6.395 um of res_xhigh_po_0p35), sized for a predicted settling of 49.9 ns at tt on the largest gate. R_body, R_well and the pair's gate resistor are 20.0 kOhm. The values are in designs/att5_sky130.toml, which `simstep size --all --kit sky130` wrote at commit aad5164. At commit 8382449 the characterisation measures R_ON as a small-signal figure at VDS = 0, 0.3 % below the earlier 10 mV figure, and the optimiser then lands on another design (order step2db, step1db, step0p5db, step8db, step4db, R_gate 6.38 um). That design is the schematic pass of attempt 2 below. The committed design stays as it was, because it is the one the sign-off run measures.

This design is attempt 1. Attempts 2 and 3 are kept in designs/attempts/, and the README says how any of them is built and measured.

## Schematic block

From `simstep predict --kit sky130 --spice tt ss_hot ff_cold` at commit 8382449: the tool's cascade of its cell models and ngspice on the schematic netlist of att5, over the 32 states at 21 points from 1 to 3 GHz.

| row | limit | cascade tt | cascade ss_hot | cascade ff_cold | ngspice tt | ngspice ss_hot | ngspice ff_cold |
|---|---|---|---|---|---|---|---|
| range (dB) | at least 15.5 | 15.559 | 15.613 | 15.284 | 15.558 | 15.610 | 15.282 |
| monotonic states | 32 | 32 | 32 | 32 | 32 | 32 | 32 |
| RMS attenuation error (dB) | at most 0.3 | 0.230 | 0.305 | 0.117 | 0.230 | 0.304 | 0.118 |
| RMS phase (deg) | at most 3 | 3.90 | 4.07 | 3.69 | 3.91 | 4.07 | 3.70 |
| reference loss (dB) | at most 4 | 2.16 | 2.84 | 1.41 | 2.16 | 2.85 | 1.41 |
| S11 (dB) | at most -10 | -14.70 | -13.36 | -14.76 | -14.67 | -13.34 | -14.76 |
| S22 (dB, stretch) | at most -10 | -14.25 | -13.33 | -12.65 | -14.21 | -13.30 | -12.65 |

The schematic block already misses three rows at its worst corner: the range at ff_cold (15.28 dB), the RMS error at ss_hot (0.305 dB) and the RMS phase at every corner (4.07 deg at worst). The sum of the isolated cell steps, at least 15.67 dB in the corner table of the `simstep size --all` run that wrote the design, is no measure of the range, because the cells load one another. The cascade agrees with ngspice per state within 0.005 dB and 0.1 deg in S21 and 0.07 dB in S11 and S22 at all three corners, well inside the tool's stated tolerance (README, Sizing).

## Block figures after extraction (attempt 1)

From `signoff run signoff/att5_sky130.toml` on commit 8382449, extracted with `parasitics = "rc"`, 40 mismatch samples at tt. The same figures came out on commits 4dcf9ab and d106bd0, where the design was first drawn.

| row | limit | tt | ss_hot | ff_cold | 40 samples, worst | status |
|---|---|---|---|---|---|---|
| range (dB) | at least 15.5 | 15.583 | 15.572 | 15.514 | 15.554 | met |
| monotonic states | 32 | 30 | 30 | 31 | 30 | missed |
| RMS attenuation error (dB) | at most 0.3 | 0.628 | 0.612 | 0.602 | 0.644 | missed |
| RMS phase (deg) | at most 3 | 6.23 | 5.77 | 6.85 | 6.25 | missed |
| reference loss (dB) | at most 4 | 4.18 | 4.86 | 3.40 | 4.19 | missed |
| S11 (dB) | at most -10 | -11.50 | -11.28 | -11.08 | -11.49 | met |
| S22 (dB, stretch) | at most -10 | -10.59 | -10.86 | -10.23 | | met |
| area (um2, stretch) | at most 50000 | 27255 | | | | met |

The steps of the single bits below are read from the ac bench's forward.txt at tt in that run (states 1, 2, 4, 8 and 16 against state 0).

| cell | step at 1 GHz (dB) | step at 3 GHz (dB) | phase step at 3 GHz (deg) |
|---|---|---|---|
| step0p5db | 0.641 | 0.471 | +1.0 |
| step1db | 1.195 | 1.005 | +2.0 |
| step2db | 2.390 | 2.056 | +3.4 |
| step4db | 4.008 | 3.786 | +1.0 |
| step8db | 8.468 | 8.252 | +3.8 |

At 1 GHz the three smaller cells together (4.23 dB) exceed step4db, so states 8 and 24 are not monotonic. Every cell leads in phase, and only step4db has a correction pair. The reference loss rises from 2.69 dB at 1 GHz to 4.18 dB at 3 GHz at tt, and reaches 4.86 dB at ss_hot.

The cell bench of the same run prints step8db alone and the correction pair of step4db. At 3 GHz and tt, step4db's phase step is +1.54 deg with its pair and +5.86 deg without it. step8db alone steps 8.36, 8.34 and 8.31 dB at 1, 2 and 3 GHz at tt.

## Pocket junctions and cross corners (attempt 1)

Magic writes each pocket's p-well to deep n-well and deep n-well to substrate junctions as plain capacitors of 120 aF/um2 by area. Over the 19 pockets of att5 that is 280 fF and 443 fF of junction, where the kit's diodes (sky130_fd_pr__model__parasitic__diode_pw2dn and diode_ps2dn) at the drawn area and perimeter hold 778 fF and 784 fF at 1.8 V. The drawn figures come from the pocket table that `simstep build` writes beside the GDS (views/att5.pockets.csv), which the bench holds to the GDS before use.

| pocket figure, all 19 | drawn | Magic's capacitors |
|---|---|---|
| p-well to deep n-well | 2331 um2, 844 um | 314 fF (280 fF of it the drawn area at 120 aF/um2) |
| n-well and deep n-well to substrate | 3694 um2, 1061 um | 471 fF (443 fF) |

The junction bench replaces the junction part of those capacitors with the kit's diodes, leaves the rest as wiring coupling, and runs the ac bench's deck. The cross-corner bench runs the same deck on Magic's netlist at two corners of our own, where the MOS and poly spreads do not cancel: ss_lowres (ss, resistors and capacitors low, 85 C, 1.62 V) and ff_highres (ff, resistors and capacitors high, -40 C, 1.98 V). The figures below come from the second of two runs of `signoff run signoff/att5_sky130.toml` on commit 7e39b15. Between the two runs the figures moved by up to 0.001 dB and 0.002 deg, on the ac rows too, so the extracted netlist is not quite the same from run to run.

| row | limit | junction tt | junction ss_hot | junction ff_cold | cross ss_lowres | cross ff_highres |
|---|---|---|---|---|---|---|
| range (dB) | at least 15.5 | 15.471 | 15.457 | 15.442 | 16.581 | 14.687 |
| monotonic states | 32 | 30 | 30 | 31 | 30 | 32 |
| RMS attenuation error (dB) | at most 0.3 | 0.611 | 0.590 | 0.593 | 1.344 | 0.458 |
| RMS phase (deg) | at most 3 | 5.90 | 5.02 | 6.80 | 8.46 | 4.47 |
| reference loss (dB) | at most 4 | 4.41 | 5.20 | 3.52 | 4.83 | 3.45 |
| S11 (dB) | at most -10 | -10.93 | -10.84 | -10.68 | -11.31 | -11.44 |
| S22 (dB, stretch) | at most -10 | -9.88 | -9.98 | -9.80 | -10.40 | -10.62 |

With the kit's junctions the range falls by 0.07 to 0.12 dB and misses at every corner, the reference loss rises by 0.12 to 0.34 dB, and S11 keeps only 0.7 to 0.9 dB of margin. At the cross corners the small cells, whose series arm is the pad switch against a poly shunt, step high with slow switches and low resistors and low with fast switches and high resistors. The RMS error then reaches 1.34 dB, and the range falls to 14.69 dB.

## Attempts 2 and 3

Both attempts were sized at commit 8382449, built and measured there with `make attempt DESIGN=...`, which runs `signoff sim signoff/att5_sky130.toml ac` on the extracted block at the three corners and in 40 mismatch samples. `make attempt` exits non-zero when a row misses, after printing every figure.

Attempt 2 (designs/attempts/att5_sky130_attempt2.toml, `simstep size --all --kit sky130 --extracted` at commit 8382449, when that pass ran at tt alone) re-centres each cell's segment length and correction pair on its extracted layout at tt and 2 GHz after the schematic pass. Its 4 dB and 8 dB cells came out as pi pads with correction pairs of 25 and 55 um. The extracted pass could not reach step8db's target phase step in 10 trials and kept the nearest trial.

Attempt 3 (designs/attempts/att5_sky130_attempt3.toml, the same command with `--correction-from 0.5`) studies every form with a correction pair, so every cell carries one (5 to 55 um).

| row | limit | attempt 2: tt | ss_hot | ff_cold | 40 samples | attempt 3: tt | ss_hot | ff_cold | 40 samples |
|---|---|---|---|---|---|---|---|---|---|
| range (dB) | at least 15.5 | 15.266 | 15.533 | 14.910 | 15.250 | 15.300 | 15.526 | 14.999 | 15.270 |
| monotonic states | 32 | 32 | 32 | 32 | 32 | 32 | 32 | 32 | 32 |
| RMS attenuation error (dB) | at most 0.3 | 0.170 | 0.268 | 0.346 | 0.174 | 0.143 | 0.406 | 0.271 | 0.154 |
| RMS phase (deg) | at most 3 | 2.15 | 1.90 | 2.54 | 2.16 | 2.25 | 2.28 | 1.89 | 2.27 |
| reference loss (dB) | at most 4 | 3.82 | 4.29 | 3.27 | 3.82 | 4.28 | 4.79 | 3.70 | 4.29 |
| S11 (dB) | at most -10 | -9.17 | -9.18 | -9.07 | -9.16 | -8.63 | -8.25 | -8.31 | -8.63 |
| S22 (dB, stretch) | at most -10 | -8.58 | -8.10 | -8.32 | -8.57 | -9.48 | -9.16 | -9.37 | -9.47 |

Both attempts meet the states and RMS phase rows and come close to the RMS error, but lose the range and S11 rows, which attempt 1 meets. Attempt 1 therefore stays committed. The large correction pairs that flatten the extracted cells load the line, so S11 falls below -10 dB, and at ff_cold the range falls under 15.5 dB. Their cells, re-centred on extraction, no longer hold on the schematic: `simstep predict` gives an RMS phase of 7.8 deg (attempt 2) and 10.3 deg (attempt 3) at worst there.

The reference loss is the common limit of all three attempts. The drawn switches extract with more resistance and capacitance than their schematic lines, and the tool sizes on the schematic lines. The loss must come down before the correction pairs can be afforded.

## Attempt 4: sized on the drawn primitives

Attempt 4 (designs/attempts/att5_sky130_attempt4.toml) was sized with `simstep size --all --kit sky130 --extracted`, with the model on the drawn table (simstep/kits/sky130_drawn.csv) at the five corners and the block's reference loss at ss_hot in the cost. The run (folder build/size/attempt4) took 1,231 s on five cores: about 8 minutes of form study and 13 of re-centring on the extracted cells. The form space is the same as for attempt 1. The switched path could not be sized for 0.5 dB, because the drawn bypass loss leaves no pad with an array inside the segment bounds.

| cell | form | arrays | switches (um) | pair (um) |
|---|---|---|---|---|
| step0p5db | pi, pad switch as series arm | shunt 1 x 1 of 15.81 um | bypass 390, pad 250, shunt 60 | |
| step1db | pi, pad switch as series arm | shunt 1 x 1 of 18.725 um | bypass 360, pad 90, shunt 60 | |
| step2db | bridged T | bridge 1 x 16, arm 1 x 6, shunt 1 x 2 of 4.27 um | bypass 330, pad 330, shunt 260 | |
| step4db | pi | series 1 x 16, shunt 1 x 2 of 6.65 um | bypass 390, pad 390, shunt 200 | 30 |
| step8db | pi | series 1 x 9, shunt 1 x 5 of 8.175 um | bypass 350, pad 350, shunt 400 | 80 |

The figures below come from `signoff sim signoff/att5_sky130.toml ac junction cross -D build=build/attempt/att5_sky130_attempt4` on the extracted block (5 min 23 s on six cores). Attempt 1's figures are those of the sections above.

| row | limit | attempt 4: tt | ss_hot | ff_cold | 40 samples | attempt 1, worst |
|---|---|---|---|---|---|---|
| range (dB) | at least 15.5 | 15.536 | 15.786 | 15.240 | 15.519 | 15.514 |
| monotonic states | 32 | 29 | 29 | 29 | 29 | 30 |
| RMS attenuation error (dB) | at most 0.3 | 0.435 | 0.470 | 0.436 | 0.443 | 0.644 |
| RMS phase (deg) | at most 3 | 1.85 | 1.48 | 2.46 | 1.86 | 6.85 |
| reference loss (dB) | at most 4 | 4.86 | 5.33 | 4.29 | 4.86 | 4.86 |
| S11 (dB) | at most -10 | -7.76 | -8.00 | -7.17 | -7.75 | -11.08 |
| S22 (dB, stretch) | at most -10 | -7.42 | -7.65 | -7.07 | | -10.23 |

| row | limit | attempt 4: junction tt | ss_hot | ff_cold | cross ss_lowres | ff_highres |
|---|---|---|---|---|---|---|
| range (dB) | at least 15.5 | 15.432 | 15.682 | 15.164 | 15.281 | 15.750 |
| monotonic states | 32 | 29 | 29 | 29 | 29 | 32 |
| RMS attenuation error (dB) | at most 0.3 | 0.414 | 0.440 | 0.423 | 0.524 | 0.444 |
| RMS phase (deg) | at most 3 | 1.85 | 2.08 | 2.53 | 3.39 | 2.54 |
| reference loss (dB) | at most 4 | 5.18 | 5.81 | 4.46 | 5.44 | 4.24 |
| S11 (dB) | at most -10 | -7.16 | -7.25 | -6.84 | -7.91 | -7.47 |
| S22 (dB, stretch) | at most -10 | -6.91 | -6.94 | -6.76 | -7.72 | -7.05 |

Attempt 4 meets seven binding rows (RMS phase at the three corners, over the samples and at the kit's junctions, the range over the samples, and range, states and RMS phase at ff_highres) and no stretch row. Attempt 1 meets ten binding rows (range and S11 at the three corners, over the samples and at the kit's junctions, and six of the cross rows) and three stretch rows, so attempt 1 stays committed. With the drawn switches the optimiser no longer reaches the steps: every cell of attempt 4 spreads 0.22 to 0.67 dB over the five corners on the model, the small cells because their series arm is the pad switch, and the cells and the block are badly matched (S11 of -5.9 dB on the model, -7.2 dB extracted).

### The model against the extracted cells

The last pass of the run holds the model to each kept trial, which is the cell drawn, extracted with the kit's pocket diodes and simulated at tt, ss_hot and ff_cold from 1 to 3 GHz. The worst differences per cell and state follow.

| cell | ref state (dB, deg) | att state (dB, deg) |
|---|---|---|
| step0p5db | 0.011, 0.08 | 0.055, 0.28 |
| step1db | 0.011, 0.08 | 0.022, 0.28 |
| step2db | 0.102, 2.30 | 0.353, 2.35 |
| step4db | 0.051, 2.91 | 0.221, 4.55 |
| step8db | 0.090, 2.55 | 0.782, 7.53 |

The signed mean over the five cells is -0.141 dB (ff_cold, 3 GHz, att state) and -2.79 deg (ss_hot, 3 GHz, att state). The two small cells meet the 0.1 dB and 1 deg tolerance, and the other three miss it. Both means miss.

The model joins the primitives correctly. On a cell built in SPICE from the extracted primitives themselves (drawn.cell_of_primitives), ngspice agrees with the model within 0.015 dB and 0.22 deg for attempt 4's step8db and within 0.005 dB and 0.03 deg for attempt 1's step4db, at all three corners. What the model leaves out is the cell's vss network. With every vss piece of attempt 4's extracted step8db joined into one node (metal and substrate alike), ngspice moves from -9.355 to -10.088 dB in the att state at tt and 3 GHz, against the model's -9.986 dB, and the phase difference falls from 6.7 deg to 0.1 deg. Joined like this, the cell lies within 0.18 dB and 1.0 deg of the model at every corner, state and frequency, where before it missed by up to 0.78 dB and 7.5 deg. Joined so, the cell attenuates up to 0.9 dB more in the att state (ff_cold, 3 GHz). We read this as the shunt arms' return to the vss port in the left column, through the met1 tap bars and the substrate; the joining takes metal and substrate together, so which of the two carries the ohms was not separated. For attempt 1's step4db without its pair the same joining removes 2.3 of the model's 3.1 deg at tt and 3 GHz.

## Extraction and run time

| item | value |
|---|---|
| att5 after extraction (commit d106bd0) | 451 devices (342 nfet fingers of the switches and the correction pair, 52 RF segments, 57 bias resistors), 5,788 parasitic resistors and 2,026 capacitors |
| ac bench, one run (32 states, both directions) | 12.6 s on one core (median of 3, commit d106bd0) |
| checks of one `signoff run` on 8 cores (commit 8382449) | drc 50 s, pex 24 s, lvs 12 s, spec 151 s |
| `make attempt` (build, extraction, 43 ac runs) on 4 cores (commit 8382449) | 5 to 6 minutes |
| junction bench, one corner on one core (commit 7e39b15) | 39 s at tt, 156 s at ff_cold, where ngspice steps gmin in 16 of the 32 states |
| cross-corner bench, both corners on one core (commit 7e39b15) | 13 s at ss_lowres, 31 s at ff_highres; `signoff run` runs it once, since its rows are judged at tt alone |
| checks of one `signoff run` on 6 cores (commit 1cf3587, with both benches) | drc 42 s, pex 22 s, lvs 11 s, spec 322 s; 5 min 24 s in all |
| `simstep characterise --drawn --kit sky130` (208 primitives extracted, 1,045 ngspice runs) | 210 s on six workers |
| `simstep size --step 8` before this revision (schematic model, three corners, ngspice pass, commit 0b65159) | 189 s on one core |
| `simstep size --step 8` on the drawn table at five corners | 458 s on one core, 142 s on five cores |
| `simstep size --all` before this revision (commit 0b65159) | 704 s on one core |
| `simstep size --all --extracted` on the drawn table, attempt 4 | 1,231 s on five cores (form study about 8 minutes, extracted pass 13) |
| one trial of the extracted pass (draw, extract, five corners in parallel), attempt 4 | 8 s for the small cells to 85 s for step8db, whose slowest corner runs for about a minute in ngspice |
