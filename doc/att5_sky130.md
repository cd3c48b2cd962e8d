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

R_gate is 47.0 kOhm (6.395 um of res_xhigh_po_0p35), sized for a predicted settling of 49.9 ns at tt on the largest gate. R_body, R_well and the pair's gate resistor are 20.0 kOhm. The values are in designs/att5_sky130.toml, written by `simstep size --all --kit sky130`.

On the schematic netlist the tool predicts every cell within 0.005 dB and 0.03 deg of ngspice at the three corners. The schematic carries the drawn junction areas but no wiring, and after extraction every cell steps more than predicted at 1 GHz and less at 3 GHz.

## Block figures after extraction (attempt 1)

From `signoff run signoff/att5_sky130.toml` on commit d106bd0, extracted with `parasitics = "rc"`, 40 mismatch samples at tt.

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

At tt the steps of the single bits in the block are 0.641, 1.195, 2.390, 4.008 and 8.468 dB at 1 GHz and 0.471, 1.005, 2.056, 3.786 and 8.252 dB at 3 GHz, and their phase steps at 3 GHz are +1.0, +2.0, +3.4, +1.0 and +3.8 deg. At 1 GHz the three smaller cells together (4.23 dB) exceed step4db, so states 8 and 24 are not monotonic. All cells lead in phase, and only step4db has a correction pair. The reference loss rises from 2.7 dB at 1 GHz to 4.2 dB at 3 GHz at tt.

The cell bench prints step8db alone and the correction pair of step4db. At 3 GHz and tt, step4db's phase step is +1.54 deg with its pair and +5.86 deg without it. step8db alone steps 8.36, 8.34 and 8.31 dB at 1, 2 and 3 GHz at tt and loses 0.87 to 0.95 dB in its reference state.

## Attempt 2: cells re-centred on their extracted layouts

`simstep size --all --kit sky130 --extracted` moves each cell's segment length (and step4db's pair) until its extracted step at tt and 2 GHz is the nominal step plus its share of the 0.1 dB range spare. The extracted cells then step 0.548/0.507/0.474, 1.063/1.008/0.943, 2.088/2.013/1.913, 4.089/4.025/4.007 and 8.075/8.056/8.027 dB at 1/2/3 GHz. The block built from them (`signoff sim signoff/att5_sky130.toml ac` in a scratch copy) gave:

| row | tt | ss_hot | ff_cold | 40 samples, worst |
|---|---|---|---|---|
| range (dB) | 14.80 | 14.91 | 14.65 | 14.79 |
| monotonic states | 32 | 32 | 32 | 32 |
| RMS attenuation error (dB) | 0.371 | 0.297 | 0.469 | 0.381 |
| RMS phase (deg) | 4.44 | 3.81 | 5.26 | 4.47 |
| reference loss (dB) | 4.24 | 4.90 | 3.46 | 4.24 |
| S11 (dB) | -11.75 | -11.03 | -11.27 | -11.74 |

It trades the range row, which attempt 1 meets, for the states row, so it is not committed. Every cell's step falls from 1 to 3 GHz, by up to 0.18 dB, and state 31 falls by about 0.5 dB, so no single centring holds both the range at 3 GHz and the RMS error at 1 GHz. The next attempt has to flatten the cells over the band (correction pairs in every cell, smaller switches) before it re-centres them.

## Attempt 3: a correction pair in every cell

With the study giving every cell a correction pair where its form has one (every cell but the switched-path step8db), then the extracted pass, the small cells came out with 5 to 10 um pairs and step2db with narrower switches (bypass 70 um). The block built from them (scratch copy, `signoff sim signoff/att5_sky130.toml ac`) gave:

| row | tt | ss_hot | ff_cold | 40 samples, worst |
|---|---|---|---|---|
| range (dB) | 15.10 | 15.22 | 14.94 | 15.09 |
| monotonic states | 32 | 32 | 32 | 32 |
| RMS attenuation error (dB) | 0.242 | 0.205 | 0.321 | 0.250 |
| RMS phase (deg) | 2.62 | 2.03 | 3.55 | 2.65 |
| reference loss (dB) | 5.11 | 5.94 | 4.15 | 5.11 |
| S11 (dB) | -10.44 | -9.62 | -10.28 | -10.43 |

The pairs bring the phase and the RMS error close to their limits, but they load the line: the range falls below 15.5 dB, S11 passes -10 dB at ss_hot and the loss rises by about 1 dB. Attempt 3 loses two rows that attempt 1 meets, so attempt 1 stays committed. The reference loss is the common limit of all three attempts: the drawn switches extract at about 1.5 times their schematic on-resistance, and the loss must come down (smaller drawn contact resistance, fewer and smaller switches per cell) before the correction pairs can be afforded.

## Extraction and run time

| item | value |
|---|---|
| att5 after extraction | 451 devices (342 nfet fingers of the switches and the correction pair, 52 RF segments, 57 bias resistors), 5,788 parasitic resistors and 2,026 capacitors |
| ac bench, one run (32 states, both directions) | 12.6 s on one core (median of 3) |
| cell bench, one run | about 2 s on one core |
| checks of one `signoff run` on 6 cores | drc 31 s, pex 18 s, spec 199 s |
