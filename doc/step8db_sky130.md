# step8db on sky130A

step8db is the 8 dB cell of att5. It is a switched pi: the bypass switch Sb carries the signal in the reference state, and the pad switch Sa in series with the series array carries it in the attenuation state, when the two shunt arms (array in series with Ssh1 or Ssh2) conduct. Each switch is an nfet_01v8 in its own deep n-well pocket with its gate, body and well fed through 20 kΩ res_xhigh_po resistors. A correction pair of two nfet gate capacitors in inversion sits across each shunt array, in a pocket of its own.

## Values

| item | value |
|---|---|
| unit segment | res_high_po_5p73, 5.6 um body, 390 Ω at tt (heads 19 %) |
| series array | 7 segments in parallel, 55.7 Ω at tt |
| each shunt array | 4 segments in parallel, 97.5 Ω at tt |
| Sb, Sa | 200 um, 20 fingers of 10 um, L = 0.15 um |
| Ssh1, Ssh2 | 280 um, 28 fingers (2.7 Ω at tt, 2.8 % of the shunt array) |
| correction pair | two 55 um by 1 um gate capacitors, 11 fingers each |
| bias resistors | res_xhigh_po_0p35, 2.75 um, 20.1 kΩ at tt |

The closed-form 8 dB pi with the switches' on-resistance gives a series to shunt ratio of about 1 to 2. After extraction the bypass switch's off capacitance lowers the step at 3 GHz, so the ratio, segment length and correction pair were set on the extracted cell's bench at tt. The values are in designs/att5_sky130.toml.

## Figures after extraction

From `signoff run signoff/att5_sky130.toml` on commit dae7a6c, extracted with `parasitics = "rc"`. The phase step is the attenuation-state phase less the reference-state phase, the sign of the specification's phase row.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| step at 1 / 2 / 3 GHz (dB) | 8.02 / 7.98 / 8.01 | 8.06 / 8.01 / 8.07 | 8.05 / 8.01 / 8.01 |
| reference loss at 1 / 2 / 3 GHz (dB) | 0.73 / 0.96 / 1.19 | 0.87 / 1.13 / 1.35 | 0.57 / 0.77 / 1.00 |
| phase step at 1 / 2 / 3 GHz (deg) | 0.59 / 0.60 / 0.40 | 0.78 / 0.83 / 0.74 | 0.51 / 0.58 / 0.41 |
| phase step at 3 GHz without the correction pair (deg) | 10.79 | 11.94 | 9.74 |
| S11, worse state, at 1 / 2 / 3 GHz (dB) | -21.7 / -17.5 / -14.9 | -17.7 / -16.2 / -14.6 | -22.4 / -17.6 / -14.8 |

The step spreads 0.09 dB over the corners and the band, inside the per-cell target of 0.1 dB plus 2 % of the step. The reference loss misses our own target of 0.5 dB per cell at every corner and frequency, so if the four smaller cells lost as much, the block would lose about 6.8 dB at 3 GHz, ss_hot, against the 4 dB limit. The loss comes from the drawn switches: Magic extracts the 200 um switch at 5.8 Ω instead of the 3.8 Ω of its schematic line, because of the diffusion contact resistance, and each off switch carries about 34 fF between its source and drain straps on top of its junctions.

## Layout and run time

| item | value |
|---|---|
| step8db | 5937 um², 173 devices after extraction (96 switch fingers, 44 capacitor fingers, 15 RF segments, 18 bias resistors), 2654 parasitic resistors and 570 capacitors |
| step8db_nocorr | 3800 um², 123 devices |
| cell bench, one corner, both cells | 2.0 s (tt), 2.1 s (ss_hot), 2.1 s (ff_cold), median of 5 runs on one core |
| whole sign-off run | 11 s on 8 cores |
