# simstep

simstep sizes switched step attenuators and compiles them into layouts that pass sign-off. The product is a 5-bit attenuator (0.5, 1, 2, 4 and 8 dB cells, 15.5 dB range, 1 to 3 GHz, 50 Ω) with the same topology on sky130A and ihp-sg13g2. Every cell is a matched pad with a bypass switch, a pad switch in series with the series arm and two shunt arms, each switch an nfet in its own isolated p-well, every RF resistor an array of one unit poly segment.

On sky130A the five cells and att5 are sized by `simstep size`, drawn by the tiler and pass DRC, LVS and extraction through `signoff`. After extraction att5 meets the range and S11 rows and misses the monotonic-states, RMS error, RMS phase and reference-loss rows. The figures are in doc/att5_sky130.md, and everything still open, the second kit among it, is listed in signoff/pending.

## Set-up

On a fresh machine:

```
make        # creates the Python 3.11 environment in .venv and builds the cells of every kit under build/
make test   # creates the environment and runs the tests
```

Other targets: `make build KIT=sky130`, `make views KIT=sky130` (copies the built schematics into views/ for a commit), `make signoff` and `make clean`.

## Tools

The project needs these tools of the machine, which `.ci/run` looks for and does not install:

- `signoff`, the sign-off command. It runs DRC, LVS, extraction and the benches on the extracted netlists at the locked corners. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.
- ngspice 45, Magic, netgen and KLayout, and the PDKs under `$PDK_ROOT`.

LVS on both kits is the lvs check of `signoff`, which extracts with Magic and compares with netgen. We do not run ihp-sg13g2's KLayout LVS deck as a second LVS, because the project writes no runner for a check that the sign-off command makes.

Every package that the specification names is installed from PyPI as named (numpy, scipy, scikit-rf, lcapy, jinja2, klayout, pytest). None is substituted.

## Sizing

`simstep size --step 8 --band 1e9 3e9 --kit sky130` sizes one cell and prints the chosen form, the drawn arrays, the switch widths, the bias resistors and the predicted step, reference loss, phase step and S11 at each corner and band edge. `simstep size --all --kit sky130` sizes the five cells of att5 and writes designs/att5_sky130.toml, which the netlister and the tiler read. `--no-spice` leaves out the last pass on ngspice.

For each step the tool sizes five forms (pi, pi whose pad switch is the series arm, T, bridged T and switched path) with a bounded, seeded differential-evolution optimiser over the three corners, and keeps the form with the least worst-corner step error. Each cell is predicted as a cascade of ABCD two-ports of the drawn arrays and of the switches and correction pairs, whose small-signal admittances are measured in ngspice per finger count. The last pass runs ngspice on the cell's schematic netlist at the three corners and re-centres the segment length on it. With `--extracted` the tool then draws each cell, extracts it with `signoff extract` and re-centres it on its extracted netlist at tt, recording every trial in the design. The committed design was written without that pass (doc/att5_sky130.md gives both attempts).

The tool states its accuracy as 0.05 dB in |S21| and 0.5 deg in phase against ngspice on the schematic netlist, per cell and state, at each corner, from 1 to 3 GHz. tests/test_acceptance.py holds every cell of the sized design to it. The schematic netlist carries the drawn junction areas but none of the layout's wiring, so the extracted cell differs from the prediction by more than this (see doc/step8db_sky130.md).

## Kit characterisation

`simstep characterise --kit sky130` runs ngspice on the kit's models at the three locked corners and writes simstep/kits/sky130_characterisation.toml: the switch's R_ON·W, a deep-triode fit (µnCox and Vth), C_OFF and C_G per um, the C–V of the gate capacitor and straight-line fits of the unit RF segment and the bias resistor. The file is generated and says so. The tests hold R_ON to the fitted triode formula, the inverted gate capacitance to Cox by hand, C_OFF to a transient charge run and every drawn array to ngspice at the three corners.

## Layout of the repository

| folder | contents |
|---|---|
| simstep/ | the package: kit loader and kit descriptions, closed-form pads, netlister, tiler, characterisation |
| designs/ | sized designs, one per kit |
| views/ | committed schematic views, held to the rebuilt ones by sign-off |
| benches/ | ngspice decks |
| signoff/ | sign-off configurations, the locked limits (copied, never edited) and the pending list |
| tests/ | pytest tests, with cases/ for inputs we write and fixtures/ for files from elsewhere |
| doc/ | design review table |

## Sign-off

`make signoff` builds the cells and runs `signoff run signoff/att5_sky130.toml`. The configuration includes the locked limits and lists the five cells, step4db_nocorr (step4db without its correction pair) and att5, all drawn and extracted with `parasitics = "rc"`. The ac bench benches/ac.sp runs att5's 32 states in one ngspice process, and its post script benches/ac_post.py prints the figures of the ac rows, at tt, ss_hot and ff_cold and in 40 mismatch samples. The cell bench benches/cell_ac.sp prints step8db alone and the phase step of step4db with and without its pair, as stretch rows of our own that gate nothing. The open items are in signoff/pending, which CI prints.
