# simstep

simstep sizes switched step attenuators and compiles them into layouts that pass sign-off. The product is att5, a 5-bit attenuator (0.5, 1, 2, 4 and 8 dB cells, 15.5 dB range, 1 to 3 GHz, 50 Ω), to be signed off with the same topology on sky130A and ihp-sg13g2. Each cell has a bypass switch that conducts in the reference state and an attenuation path that conducts in the attenuation state. On sky130A the 0.5, 1 and 2 dB cells are pi pads whose series arm is the pad switch itself, the 4 dB cell is a bridged T with a correction pair across its shunt arm, and the 8 dB cell is a switched path through a fixed pi pad. Every switch is an nfet in its own isolated p-well, and every RF resistor is an array of one unit poly segment.

On sky130A the five cells and att5 are sized by `simstep size`, drawn by the tiler and pass DRC, LVS and extraction through `signoff`. Each cell draws its ground as a spine of stacked metal, so that the sizing model's vss is close to what is drawn (Ground, below). After extraction att5 meets the range and S11 rows, also at the kit's pocket junctions, and misses the monotonic-states, RMS error, RMS phase and reference-loss rows; the switching row has no bench yet. At the two cross corners of our own it misses range, RMS error, RMS phase and reference loss. The figures are in doc/att5_sky130.md, and everything still open, the second kit among it, is listed in signoff/pending.

## att5 ports

| port | direction | function |
|---|---|---|
| rfin, rfout | RF | 50 Ω input and output |
| c0 to c4 | input | bit k selects the 0.5·2^k dB cell (c0 is the 0.5 dB cell, c4 the 8 dB cell); high attenuates |
| c0b to c4b | input | complement of each bit, which drives the bypass switch |
| vdd | supply | 1.8 V, for the well bias and the correction pair's gates |
| vss | ground | substrate and RF ground; one pin, on met4 at the middle of the ground band under the row |

The code of a state is the sum of 2^k over the high bits, and its nominal attenuation is 0.5 dB times the code, relative to state 0.

The benches tie the vss pin to ideal ground, so vss is ideal at the block's pin. Bond-wire and package inductance in the ground lie outside the specification and are not modelled.

## Ground

The sizing model joins the drawn primitives at an ideal vss, so each cell draws its ground to come close to one. A spine runs up the cell's left edge, 6 um of met1, met2 and met3 the whole height and met4 beside them except where rfin crosses. It joins the two tap bars, which run on met1, met3 and met4 across the cell (and met2 on the top bar), and every shunt arm's foot (a shunt switch's source bus, or the strap at a shunt array's grounded end) is stacked down onto its bar. The cell's vss pin is a 1 um label in the cut joint at the spine's foot. Under the row, att5 carries an 8 um ground band of met1, met3 and met4 that rises into every cell's bottom bar, and the block's one vss pin sits in a cut joint at the band's middle.

The metals are cut to one another only at joints: the spine's foot, the ends of each met4 piece and where a foot lands on its bar. Magic reads a field of cuts as contact tiles that lateral current must cross, so a strip of met1 to met4 cut all along its length extracts at up to twice the resistance of its squares, while the same strip cut only at its ends extracts as its squares (`.venv/bin/python benches/cut_fields.py FOLDER` prints both).

## Set-up

On a fresh machine:

```
make        # creates the Python 3.11 environment in .venv and builds the cells of every kit under build/
make test   # creates the environment and runs the tests
```

Other targets: `make build KIT=sky130`, `make views KIT=sky130` (copies the built schematics into views/ for a commit), `make signoff`, `make attempt DESIGN=FILE` and `make clean`.

On a clean clone at commit 3af7dc3 with an empty HOME, pinned to two cores (`taskset -c 0,1`), `.ci/run` took 1,485 s: 796 s for `make test` (1,800 tests and one listed strict xfail) and 689 s for `make signoff`, whose ground bench extracts every cell and foot primitive once more. At commit ea9ba6c `make` took 82 s on the same two cores.

## Tools

The project needs these tools of the machine:

- `signoff`, the sign-off command. It runs DRC, LVS, extraction and the benches on the extracted netlists at the locked corners. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.
- ngspice 45, Magic, netgen and KLayout, and the PDKs under `$PDK_ROOT`.

`.ci/run` installs make and coreutils from Debian when they are missing and creates the Python environment with `make test`. The EDA tools, `signoff`, Python 3.11 and the PDKs come with the machine, so `.ci/run` stops with one line when one of them is missing.

LVS on both kits is the lvs check of `signoff`, which extracts with Magic and compares with netgen. We do not run ihp-sg13g2's KLayout LVS deck as a second LVS, because the project writes no runner for a check that the sign-off command makes.

Every package that the specification names is installed from PyPI as named (numpy, scipy, scikit-rf, lcapy, jinja2, klayout, pytest). None is substituted.

## Sizing

`simstep size --step 8 --band 1e9 3e9 --kit sky130` sizes one cell and prints the chosen form, the drawn arrays, the switch widths, the bias resistors and the predicted step, reference loss, phase step and S11 at each corner and band edge. `simstep size --all --kit sky130` sizes the five cells of att5 and the cell order and writes designs/att5_sky130.toml, which the netlister and the tiler read. With `--extracted` the tool then draws each cell, extracts it with `signoff extract`, puts the kit's pocket diodes in place of Magic's junction capacitors and re-centres the cell on ngspice at the five corners and both band edges (below). `--correction-from DB` sets the least step whose forms are studied with a correction pair (4 dB by default).

For each step the tool sizes five forms (pi, pi whose pad switch is the series arm, T, bridged T and switched path) with a bounded, seeded differential-evolution optimiser at five corners, the three locked ones and the cross corners ss_lowres and ff_highres, and keeps the form with the least worst-corner step error. A form with no array shape inside the segment bounds for a step is skipped, and the report says why. The cost carries each cell's reference loss at ss_hot and the upper band edge, the cell's part of the block's loss there, besides the worst-corner loss. Each cell is predicted as a network of its drawn primitives, joined at the cell's nodes: every switch, correction pair and array as the tiler draws it, extracted and measured at each corner (Drawn primitives, below). The gate bias resistor is sized for settling on the schematic switch, whose channel the model can turn part-way on.

The last pass, with `--extracted`, moves the segment length and then the correction pair by secant steps. Each trial is the cell drawn, extracted and simulated at the five corners, and is judged on the mid-range of its step over the five corners at both band edges, against the nominal step with its share of the range spare, and on the mid-range of its phase step, against 0. Every trial is recorded in the design. The model is then held to the kept trial of each cell (the second tolerance below), and the error is written in the design as `[cell.NAME.extracted_error]` and `[extracted_error_mean]`.

Each run keeps its working files in its own folder, build/size/KIT/run-DATE-TIME-XXXX, which it prints first. `--folder` names another. Its exit status is:

| status | meaning |
|---|---|
| 0 | every figure of the tool's own meets the locked ac rows and the tool's targets |
| 1 | an error, such as an unknown kit, a bad band or an unreadable limits file; nothing is written |
| 2 | the command line was refused |
| 3 | the design was written, but some figure misses a locked row or a target of the tool; the misses are listed at the end under MISSED |

The targets are the per-cell step spread over the corners, the spread and sum of state 31, the -12 dB reflection target of the cell order and, with `--extracted`, the extracted step and phase targets and the second tolerance.

`simstep predict --kit sky130 [--design FILE] [--spice tt ss_hot ff_cold]` prints the schematic model's block figures of a design at the locked corners and, with `--spice`, the same figures from ngspice on the block's schematic at the given corners, with the largest difference per state. It exits 3 when the block misses a locked ac row at its worst corner or the comparison misses its tolerance.

`simstep predict --kit sky130 [--design FILE] --extracted` holds the model on the drawn primitives to a design that is already sized, without sizing it again. It draws each cell alone, extracts it with `signoff extract`, puts the kit's pocket diodes in place of Magic's junction capacitors, runs ngspice at tt, ss_hot and ff_cold at five points from 1 to 3 GHz, and prints the model's worst difference per cell and state and the signed mean over the cells against the second tolerance below. It takes about 1 minute for the committed design and 2.5 minutes for attempt 4 on five cores, and writes its working files under build/predict/KIT/extracted.

| status | meaning |
|---|---|
| 0 | every cell and the mean lie within the second tolerance |
| 1 | an error, such as a missing or garbled design file or a failed extraction or simulation; one line |
| 3 | a cell or the mean misses; each miss is listed under MISSED |

The tool states two tolerances. The first holds its schematic model against ngspice on the schematic netlist, from 1 to 3 GHz at each locked corner:

| what | tolerance |
|---|---|
| each cell, each state: \|S21\| and phase | 0.05 dB and 0.5 deg |
| att5, each of the 32 states: \|S21\| and phase | 0.05 dB and 0.5 deg |
| att5, each state: \|S11\| and \|S22\|, each clamped at -30 dB | 0.5 dB |
| att5: range, RMS error and reference loss | 0.05 dB |
| att5: RMS phase | 0.5 deg |
| att5: S11 and S22 maxima | 0.5 dB |
| att5: monotonic states | equal |

tests/test_acceptance.py holds every cell of the committed design to it at three corners, and tests/test_block_prediction.py holds the att5 cascade at tt.

The second holds the sizing model, on the drawn primitives, against ngspice on each extracted cell with the kit's pocket diodes, at tt, ss_hot and ff_cold from 1 to 3 GHz:

| what | tolerance | goal |
|---|---|---|
| each cell, each state: worst \|S21\| and phase difference | 0.1 dB and 1 deg | 0.05 dB and 0.5 deg |
| the five cells: signed mean of the difference, worst corner, frequency and state | 0.03 dB and 0.3 deg | |

A miss of the second tolerance is listed under MISSED. The model joins the primitives as drawn and carries each shunt arm's return to the vss pin (Ground, above): the model draws the cell, takes the resistance of its vss metal from the foot to the pin from the kit's sheet and cut resistances, takes off the drawn primitive's own way from the same foot to its pad, which the primitive already holds, and puts the rest in series with the arm with a hand estimate of the path's inductance. What it still leaves out is the RF trunks and the substrate under the poly (doc/att5_sky130.md gives the figures). The optimiser searches on an ideal ground, because drawing every candidate would take seconds; the design's figures that a run prints and writes carry the drawn return. tests/test_drawn_cell.py holds the model, on an ideal ground, to ngspice on a cell built from the extracted primitives themselves.

## Drawn primitives

`simstep characterise --drawn --kit sky130` draws every primitive the optimiser may choose as the tiler draws it in a cell, each beside a substrate tap: the switch at every finger count (1 to 40 fingers of 10 um), the correction pair at every finger count (1 to 20 fingers of 5 um), 13 bare RF segments from the shortest allowed to 20 um, and every array shape (1 to 4 segments in series, 1 to 16 in parallel) at segment lengths of 6 and 16 um. It extracts each with `signoff extract` (parasitics rc, LVS included), puts the kit's pocket diodes in place of Magic's junction capacitors as the junction bench does, and ties the substrate under the poly to vss. ngspice then measures the terminal admittances at the five corners from 1 to 3 GHz, with the body, the well and the pair's gate on the kit's bias resistor of the fixed feed length (2.74 um) and the switch gate left for the design's R_gate. The table, simstep/kits/sky130_drawn.csv, is generated and says so; it keeps 1, 2 and 3 GHz.

The measured accuracy chose the cover. In a trial run of an earlier, uncommitted state of the command, with switches every two to four fingers, switches of 18 and 30 fingers that were measured but not stored missed the table by up to 0.65 deg in S21 with linear interpolation in finger count, and by more with cubic or PCHIP interpolation of the same data. The admittances are not smooth in finger count (the cause was not found), so every finger count is measured. Segments are interpolated in length, and an array of any length is its strings of bare segments plus the rest of the drawn array of that shape, interpolated between the two lengths. The command measures, and does not store, two segment lengths, five arrays of other lengths and every primitive at 1.5 and 2.5 GHz, and fails if the table misses any of them by more than 0.035 dB or 0.25 deg in S21 between 50 ohm ports.

## Kit characterisation

`simstep characterise --kit sky130` runs ngspice on the kit's models at the three locked corners and writes simstep/kits/sky130_characterisation.toml: the switch's small-signal R_ON·W at VDS = 0, a deep-triode fit (µnCox and Vth), C_OFF and C_G per um, the C–V of the gate capacitor and straight-line fits of the unit RF segment and the bias resistor. The file is generated and says so. µnCox and Vth are fitted on gate voltages below vdd at VDS = 10 mV, and the characterisation refuses a fit whose R_ON misses ngspice by more than 10 % at VGS = vdd and VDS = 50 mV, a point that the fit does not use. The sizing model takes R_ON at vdd as measured, and takes only the fitted Vth, for a gate part-way through a transition. The tests hold the inverted gate capacitance to Cox by hand, C_OFF to a transient charge run and every drawn array to ngspice at the three corners.

## Design attempts

The committed design, designs/att5_sky130.toml, is attempt 1, which meets the most rows. Attempts 2, 3 and 4 are kept as design files under designs/attempts/, each headed by the command that sized it; attempt 4 is the first sized on the drawn primitives. Any of them is built into build/attempt/NAME, checked in DRC and LVS and measured with the ac, cell, junction, cross and ground benches after extraction by

```
make attempt DESIGN=designs/attempts/att5_sky130_attempt2.toml
```

`make attempt DESIGN=designs/att5_sky130.toml` measures attempt 1 the same way. doc/att5_sky130.md gives the figures of all four, and for attempt 4 those of the junction and cross-corner benches as well.

## Layout of the repository

| folder | contents |
|---|---|
| simstep/ | the package: kit loader and kit descriptions, characterisation, closed-form pads, netlister, tiler, sizing tool |
| designs/ | the committed design of each kit, and recorded attempts under designs/attempts/ |
| views/ | committed schematic views, generated by `simstep build` and held to the rebuilt ones by sign-off |
| benches/ | ngspice decks, their post scripts, our own command benches, and two study scripts: cell_study.py splits an extracted cell's difference from the model, cut_fields.py shows how Magic extracts stacked metal |
| signoff/ | sign-off configurations, the locked limits (copied, never edited) and the pending list |
| tests/ | pytest tests, with cases/ for the inputs we write (no file from elsewhere is used yet, so there is no fixtures/ folder) |
| doc/ | the design review table and the notes on att5 |

## Sign-off

`make signoff` builds the cells and runs `signoff run signoff/att5_sky130.toml`. The configuration includes the locked limits and lists the five cells, step4db_nocorr (step4db without its correction pair) and att5, all drawn and extracted with `parasitics = "rc"`. The ac bench benches/ac.sp runs att5's 32 states in one ngspice process, and its post script benches/ac_post.py prints the figures of the ac rows, at tt, ss_hot and ff_cold and in 40 mismatch samples. The cell bench benches/cell_ac.sp prints step8db alone and the phase step of step4db with and without its pair, as stretch rows of our own that gate nothing. The open items are in signoff/pending, which CI prints.

Two command benches of our own run the same deck and post script on the extracted att5, and their rows have the limits of the locked ac rows:

| bench | what it changes | rows |
|---|---|---|
| junction (benches/junction.py) | Magic writes each pocket's p-well to deep n-well and deep n-well to substrate junctions as capacitors of 120 aF/um2 by area. The bench replaces the drawn part of those capacitors with the kit's diodes pw2dn and ps2dn at the drawn area and perimeter, shared over Magic's RC pieces, and keeps the rest as wiring coupling. It reads the pocket table views/att5.pockets.csv that `simstep build` writes, holds it to the GDS, and fails unless it finds exactly one well per drawn pocket whose capacitance covers the drawn junction. Runs at tt, ss_hot and ff_cold. | junction_* |
| cross (benches/cross.py) | Runs at ss_lowres (ss, resistors and capacitors low, 85 C, 1.62 V) and ff_highres (ff, resistors and capacitors high, -40 C, 1.98 V), the cross corners of the kit file, where the MOS and poly spreads do not cancel. These are not `[[corner]]` entries, which would put every bench there. | cross_ss_lowres_*, cross_ff_highres_* |

A third command bench of our own, ground (benches/ground.py), prints each shunt arm's return from Magic's netlists. It extracts each cell of the design alone with `signoff extract`, joins the device terminals of each foot (a shunt switch's source fingers, or the ends of a shunt array on vss), and takes the DC resistance from them to the cell's vss port, less the same figure on the drawn primitive alone (the switch or array extracted with its port on a met5 pad, as the drawn table has it), which the model already holds. From att5's netlist it takes each foot's resistance to the block's vss port and prints the block's share, att5's figure less the cell's. It also prints the model's figure for each foot and the hand estimate of its inductance. It runs once, since no corner moves a DC resistance.

| row | limit | figure |
|---|---|---|
| ground_CELL_foot | at most 1 ohm | the greatest return over the cell's feet |
| ground_CELL_vss | at most 0.5 ohm | the greatest share of the block over the cell's feet; it is negative where the ground band shortens the cell's own return |
| ground_CELL_model | at most 10 % | the model's greatest error over the cell's feet, in percent of the foot's figure |

`make attempt DESIGN=FILE` runs DRC, LVS and the ac, cell, junction, cross and ground benches on a recorded attempt, writing under build/attempt/NAME/signoff.

Magic's pocket capacitors are a fault of the extraction that the sign-off command uses, so the locked ac rows are judged without most of that load. This stands in signoff/pending as a row that starts with 'tool:', and the junction rows stand in for it.

`make test` and `make signoff` write under build/: the tests' own sign-off runs of stand-in cells go to build/signoff/CASE, the sign-off run to build/signoff/att5_sky130, `simstep size` to a folder of each run under build/size/KIT, `simstep predict` to build/predict/KIT and `simstep characterise --drawn` to build/drawn/KIT.
