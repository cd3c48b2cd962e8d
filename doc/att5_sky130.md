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

This design is attempt 1. Attempts 2, 3 and 4 are kept in designs/attempts/, and the README says how any of them is built and measured. Since the cells' ground was redrawn (finding 18 of the design review), attempts 1 and 4 have been measured on the new drawing; the sections after the next one give the figures of the earlier drawing, each with the commit it was measured on.

## The cells' ground

Each cell draws its vss as a spine at its left edge (6 um of met1, met2 and met3 the whole height, and met4 beside them but where rfin crosses), joined to both tap bars, which run on met1, met3 and met4 (and met2 on the top bar). Every shunt foot is stacked onto its bar. The metals are cut to one another only at joints, because Magic extracts a strip of met1 to met4 cut all along its length at 2.04 times the resistance of its squares and the same strip cut only at its ends at 1.03 times (`benches/cut_fields.py`). Under the row att5 carries an 8 um band of met1, met3 and met4 that rises into every cell's bottom bar, with the block's one vss pin on met4 in a cut joint at its middle. att5 is 5.5 um wider per cell than before, 32,344 um2 for attempt 1 and 42,099 um2 for attempt 4, and both pass DRC and LVS.

The ground bench gives each foot's return on Magic's netlists, less what the drawn primitive holds from the same foot to its own pad, and the block's share of it (att5 less the cell). The model's figure is the same difference worked on the drawn metal with the kit's sheet and cut resistances. The inductance column comes from `returns.of_cell` after its tap bars were taken from the drawing (commit 8d9d0bd); the run's own bench printed 0 to 1 pH more, where the estimate had taken the pin's height for the bar's. Attempt 1's figures come from `signoff run signoff/att5_sky130.toml` and attempt 4's from `make attempt DESIGN=designs/attempts/att5_sky130_attempt4.toml`, both run on the tree committed as 6b20840.

| design | cell | foot | return (ohm) | model (ohm) | inductance by hand (pH) | block's share (ohm) |
|---|---|---|---|---|---|---|
| attempt 1 | step0p5db | Ssh1, Ssh2 | 0.300, -0.154 | 0.376, -0.073 | 107, 4 | -0.276, -0.166 |
| attempt 1 | step1db | Ssh1, Ssh2 | 0.404, 0.036 | 0.485, 0.122 | 83, 4 | -0.110, -0.132 |
| attempt 1 | step2db | Ssh1, Ssh2 | 0.141, -0.148 | 0.198, -0.087 | 65, 4 | -0.149, -0.133 |
| attempt 1 | step4db | Ssh1 | 0.214 | 0.268 | 4 | -0.267 |
| attempt 1 | step8db | Rp1, Rp2 | 0.850, 1.226 | 0.311, 0.696 | 4, 27 | -0.068, -0.505 |
| attempt 4 | step0p5db | Ssh1, Ssh2 | 0.285, -0.157 | 0.357, -0.082 | 104, 4 | -0.052, -0.040 |
| attempt 4 | step1db | Ssh1, Ssh2 | 0.275, -0.157 | 0.369, -0.082 | 102, 4 | -0.216, -0.131 |
| attempt 4 | step2db | Ssh1 | 0.177 | 0.244 | 4 | -0.223 |
| attempt 4 | step4db | Ssh1, Ssh2 | 0.667, 0.140 | 0.756, 0.210 | 134, 4 | 0.127, -0.095 |
| attempt 4 | step8db | Ssh1, Ssh2 | 0.608, 0.216 | 0.686, 0.272 | 95, 5 | -0.193, -0.215 |

Before the spine, the same cells' top arms returned through 33 to 55 ohm (design review, finding 18). Every foot now meets 1 ohm but attempt 1's step8db arrays. There the arrays stand turned a quarter turn, and Magic reads about 0.6 ohm more between their heads and their strap than in the unturned primitive of the drawn table, even with the pin put on the strap itself (0.78 ohm against the primitive's 0.16 ohm). A foot below zero is reached more directly in the cell than the primitive reaches its own pad. The model lies 0.055 to 0.094 ohm above Magic on every switch foot, so it misses the 10 % target on all of them (signoff/pending).

The inductance is a hand estimate, which RC extraction cannot see. In series with the feet of the extracted cell (`benches/cell_study.py`), it moves attempt 4's step8db by up to 0.051 dB and 0.31 deg and attempt 1's step8db by 0.118 deg (runs on commit 8d9d0bd), past 0.01 dB and 0.1 deg, so the model carries it as well as the resistance.

## Both designs on the new ground

From the two runs above, extracted with `parasitics = "rc"`, 40 mismatch samples at tt. The figures of the earlier drawing are in the sections below.

| row | limit | attempt 1: tt | ss_hot | ff_cold | 40 samples | attempt 4: tt | ss_hot | ff_cold | 40 samples |
|---|---|---|---|---|---|---|---|---|---|
| range (dB) | at least 15.5 | 15.910 | 15.872 | 15.885 | 15.871 | 16.704 | 16.780 | 16.607 | 16.682 |
| monotonic states | 32 | 30 | 30 | 30 | 30 | 30 | 30 | 32 | 30 |
| RMS attenuation error (dB) | at most 0.3 | 0.768 | 0.732 | 0.768 | 0.779 | 0.882 | 1.061 | 0.958 | 0.895 |
| RMS phase (deg) | at most 3 | 6.15 | 5.60 | 6.90 | 6.18 | 4.17 | 4.76 | 3.04 | 4.19 |
| reference loss (dB) | at most 4 | 4.30 | 4.99 | 3.51 | 4.31 | 5.05 | 5.53 | 4.47 | 5.05 |
| S11 (dB) | at most -10 | -11.04 | -11.03 | -10.56 | -11.04 | -7.02 | -7.13 | -6.64 | -7.01 |
| S22 (dB, stretch) | at most -10 | -10.16 | -10.48 | -9.76 | | -6.98 | -7.22 | -6.60 | |

| row | limit | attempt 1: junction tt | ss_hot | ff_cold | cross ss_lowres | ff_highres | attempt 4: junction tt | ss_hot | ff_cold | cross ss_lowres | ff_highres |
|---|---|---|---|---|---|---|---|---|---|---|---|
| range (dB) | at least 15.5 | 15.796 | 15.756 | 15.810 | 16.999 | 14.949 | 16.597 | 16.676 | 16.528 | 16.657 | 16.739 |
| monotonic states | 32 | 30 | 30 | 30 | 29 | 32 | 31 | 30 | 32 | 29 | 32 |
| RMS attenuation error (dB) | at most 0.3 | 0.750 | 0.709 | 0.757 | 1.523 | 0.362 | 0.850 | 1.026 | 0.940 | 1.012 | 1.085 |
| RMS phase (deg) | at most 3 | 5.80 | 4.81 | 6.84 | 8.43 | 4.38 | 4.46 | 5.46 | 3.05 | 2.16 | 6.38 |
| reference loss (dB) | at most 4 | 4.54 | 5.34 | 3.64 | 4.95 | 3.57 | 5.38 | 6.02 | 4.64 | 5.61 | 4.44 |
| S11 (dB) | at most -10 | -10.52 | -10.60 | -10.20 | -10.92 | -10.92 | -6.61 | -6.58 | -6.36 | -7.35 | -6.47 |
| S22 (dB, stretch) | at most -10 | -9.51 | -9.66 | -9.36 | -10.03 | -10.14 | -6.53 | -6.60 | -6.33 | -7.28 | -6.59 |

The ground alone lengthens every bit, as the arms' return no longer takes part of their conductance. On attempt 1 the range rises from 15.51 to 15.87 dB at worst and now also holds at the kit's junctions (15.756 dB), while the RMS error grows from 0.628 to 0.768 dB, because the 0.5, 1 and 2 dB bits were already long. Attempt 4's cells were re-centred on extractions that had the 40 ohm rail, so its RMS error more than doubles (1.061 dB at ss_hot) and its range reaches 16.78 dB. Neither design was sized again here; the rows they miss are listed in signoff/pending.

### The model against the extracted cells

`simstep predict --kit sky130 --extracted` on the same tree, for each design, with the model carrying the drawn return: the worst difference over tt, ss_hot and ff_cold at 1 to 3 GHz (59 s for attempt 1 and 137 s for attempt 4 on five cores). The figures before the spine are from the same command laid over commit cd7bace, the drawing and model before the spine (62 s and 198 s).

| cell | attempt 1, before: ref / att (dB, deg) | attempt 1, now | attempt 4, before | attempt 4, now |
|---|---|---|---|---|
| step0p5db | 0.011, 0.14 / 0.045, 0.27 | 0.014, 0.33 / 0.049, 0.60 | 0.011, 0.08 / 0.055, 0.28 | 0.011, 0.33 / 0.059, 0.60 |
| step1db | 0.010, 0.24 / 0.020, 0.35 | 0.013, 0.54 / 0.023, 0.63 | 0.011, 0.08 / 0.022, 0.28 | 0.004, 0.33 / 0.017, 0.58 |
| step2db | 0.014, 0.24 / 0.104, 0.40 | 0.012, 0.42 / 0.016, 0.57 | 0.102, 2.30 / 0.353, 2.35 | 0.113, 1.93 / 0.368, 1.95 |
| step4db | 0.127, 3.15 / 0.162, 3.38 | 0.112, 2.81 / 0.189, 2.93 | 0.051, 2.91 / 0.221, 4.55 | 0.045, 2.49 / 0.105, 2.85 |
| step8db | 0.019, 0.54 / 0.135, 0.61 | 0.020, 0.71 / 0.049, 0.35 | 0.090, 2.55 / 0.782, 7.53 | 0.085, 1.99 / 0.154, 2.45 |
| signed mean | -0.022 dB, -0.61 deg | +0.052 dB, -0.30 deg | -0.141 dB, -2.79 deg | +0.118 dB, -1.23 deg |

The tolerance is 0.1 dB and 1 deg per cell and state, and 0.03 dB and 0.3 deg on the mean. Attempt 1 now misses on step4db alone and on both means, and attempt 4 on its three larger cells and both means. The small cells' phase differences grew from about 0.3 to 0.6 deg, inside the tolerance.

`benches/cell_study.py DESIGN CELL FOLDER` splits what is left. It simulates the extracted cell as drawn, with its vss metal pieces joined into the port, with the substrate pieces (those that carry only poly resistor bodies) joined, with every piece joined, and with the return inductance in series, each against the model.

| cell | as drawn | vss metal joined | substrate joined | every piece joined |
|---|---|---|---|---|
| attempt 1 step4db | 0.189 dB, 2.93 deg | 0.195, 0.48 | 0.124, 0.32 | 0.144, 0.32 |
| attempt 1 step8db | 0.049, 0.71 | 0.104, 0.72 | 0.025, 0.71 | 0.087, 0.72 |
| attempt 4 step2db | 0.368, 1.95 | 0.309, 1.39 | 0.175, 0.58 | 0.185, 0.58 |
| attempt 4 step4db | 0.105, 2.85 | 0.125, 2.70 | 0.088, 0.49 | 0.098, 0.61 |
| attempt 4 step8db | 0.154, 2.45 | 0.211, 1.18 | 0.060, 0.60 | 0.116, 0.91 |

Joining the metal pieces now moves the larger cells little, and joining the substrate pieces removes most of what is left. The drawn primitives were extracted with the substrate under their poly tied to vss, while in a cell Magic puts each resistor body on a piece of vss reached through the substrate's own resistance. That is what the model still leaves out; it stands under simstep:size:prediction in signoff/pending. Attempt 4's step2db keeps 0.175 dB beyond it.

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

## Block figures after extraction (attempt 1, earlier drawing)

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

## Pocket junctions and cross corners (attempt 1, earlier drawing)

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

## Attempt 4: sized on the drawn primitives (earlier drawing)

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
