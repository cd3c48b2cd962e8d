Design review
=============

Each row below is one finding of the design review of the architecture, worked as a concrete case. Findings 1 to 9 were made before any design work, findings 10 to 17 on the first drawn att5 (attempt 1). The failing cases are given as the review worked them. The last column names the test or run of this project that covers each one, or says that the covering part is not yet built. Figures after extraction in that column come from `signoff run signoff/att5_sky130.toml` on commit 8382449, and schematic figures of the block from `simstep predict` on the same design.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Plain switched pi on sky130A (Ws = 200 um, shunt R_ON at 10 % of Rp): state 31 runs from 14.81 dB (ss_hot) to 16.39 dB (ff_cold) at 2 GHz, so range and 0.3 dB RMS error cannot both hold.
     - serious
     - Every cell is a matched pad with a pad switch in series with its series arm, shunt R_ON at most 3 % of Rp, optimiser over the three corners with range as a constraint, per-cell spread table.
     - The sizing tool's corner table (every cell of the committed design inside its spread target but step2db, 0.19 dB against 0.14 dB). The tool's cascade of the whole block already misses three rows on the schematic at its worst corner (range 15.28 dB, RMS error 0.305 dB, RMS phase 4.07 deg, `simstep predict --kit sky130 --spice tt ss_hot ff_cold`, which ngspice confirms within 0.01 dB and 0.01 deg). The ac bench on the extracted att5 at three corners and 40 samples: range met (15.51 dB worst), RMS error missed (0.64 dB worst).
   * - 2
     - The row measures phi(n) - phi(0); for the 8 dB cell at 3 GHz both the series C_OFF and the shunt C_OFF add (+1.60 deg), and wider shunt switches make it worse. A gate capacitor at 0 V gives a third of its inverted value.
     - serious
     - A capacitance across each Rp array, made of two back-to-back nfets held in inversion from vdd through a high-value resistor, in the 4 dB and 8 dB cells.
     - Gate capacitor C-V in the kit characterisation, with its inverted value held to Cox by hand. The cell bench prints step4db's 3 GHz phase step after extraction, +1.54 deg with its pair and +5.86 deg without at tt. The rms_phase rows are measured and missed (6.85 deg worst), because only step4db has a pair.
   * - 3
     - A 0.5 um res_high_po_5p73 segment moves +-33 % over the resistor corners while a 5.5 um one moves +20/-16 %, so arms of different lengths do not track.
     - serious
     - Every RF resistor of a cell is an integer series and parallel array of one unit segment whose heads are at most a quarter of its value.
     - tests/test_arrays.py holds every array of every cell of the sized design (and of the frozen pi step8db) to ngspice at three corners within 1 % and refuses an array of mixed lengths.
   * - 4
     - 900 single-finger devices take 58 s per 32-state AC sweep and 290 s per 300 ns tran; the benches alone pass 60 minutes.
     - serious
     - One ngspice process per bench, switches with nf fingers, a 25 ps tran step, CI time counted from measured runs.
     - Extracted att5 holds 451 devices; one ac bench run took 12.6 s on one core (median of 3, commit d106bd0), so the 43 runs of a sign-off fit in CI. Device counts, bench times and the CI time on 2 cores are in each closing note.
   * - 5
     - A prediction biased 0.1 dB passes a 0.1 dB acceptance and costs 0.27 dB RMS.
     - moderate
     - Stated tolerance 0.05 dB and 0.5 deg per cell, state and corner, and a last pass that re-centres on ngspice.
     - tests/test_acceptance.py holds the prediction of every cell of the sized design to ngspice on its schematic netlist at three corners, both states, 1 to 3 GHz, within 0.05 dB and 0.5 deg; tests/test_verify.py fails a 0.06 dB or 0.6 deg error and passes 0.04 dB or 0.4 deg. tests/test_block_prediction.py holds the tool's cascade of att5 to ngspice on its schematic at tt in all 32 states within the same S21 tolerance.
   * - 6
     - A 300 ns switching run with R_gate x10 prints 237 ns for a true 378 ns; a slow tail can print a passing figure.
     - moderate
     - 1 us runs, final value as the mean of the last 50 ns, no figure and a non-zero exit on more than 0.01 dB of drift.
     - Switching bench post script and its tests: not yet built.
   * - 7
     - At ff_cold every cell's reflection adds in phase in states 23 and 31; the best order reaches -12 dB and S22 is unchecked.
     - moderate
     - Cell order chosen over three corners, target -12 dB on both ports, S22 a stretch row.
     - The order is chosen over the 120 cascades at three corners. After extraction S11 is -11.08 dB and S22 -10.23 dB at worst (ff_cold): both rows met, both short of the -12 dB target.
   * - 8
     - The compiler wrote committed views in place, so a stale view could not be caught.
     - moderate
     - The compiler writes only build/KIT/views/, ``make views`` copies them, ``[[rebuilt]]`` compares.
     - ``[[rebuilt]]`` on views/sky130/*.spice in every sign-off run. No own test of a stale view, because that check is the sign-off command's.
   * - 9
     - ``parasitics`` defaults to "c", which leaves out the via stacks (about 11.7 ohm from met1 to met5).
     - moderate
     - ``parasitics = "rc"`` for every drawn cell. A second LVS with the KLayout deck on ihp-sg13g2 was also asked for and is not run, because LVS is a check that the sign-off command makes (Magic and netgen on both kits); the README says so.
     - signoff/att5_sky130.toml sets ``parasitics = "rc"`` in its library defaults.
   * - 10
     - Magic writes the p-well to deep n-well and deep n-well to substrate junctions of every pocket as area-only capacitors of 120 aF/um2, 314 fF and 471 fF over att5's 19 pockets, where the kit's pw2dn and ps2dn diodes at the drawn area and perimeter give 778 fF and 784 fF at 1.8 V. The schematic netlist has no pocket junction at all: each well node is fed by its bias resistor and touches nothing else. With the kit's diodes in the extracted att5 the range fell from 15.58 to 15.48 dB at tt and the reference loss rose by 0.2 to 0.6 dB.
     - serious
     - The kit's diodes in the sizing model's drawn primitives, and a junction bench that replaces Magic's pocket capacitors with the kit's diodes in the extracted att5 and holds the ac rows there.
     - The junction bench (benches/junction.py) takes the extracted att5, replaces each pocket's junction capacitors with the kit's diodes at the drawn area and perimeter from the tiler's pocket table, which is held to the GDS, and prints the ac figures under the junction rows at tt, ss_hot and ff_cold. tests/test_pocket_diodes.py holds both diodes to a hand calculation at 0 and 1.8 V within 1 %. In the sign-off run on commit 7e39b15 the range fell to 15.442 dB (ff_cold) and the reference loss rose to 5.20 dB (ss_hot); five of the six junction rows miss and are listed in signoff/pending. The sizing model has no pocket junction yet.
   * - 11
     - MOS and poly spread independently, and the sign-off corners pair slow MOS with high resistors, which partly cancel in the cells whose series arm is the pad switch. At slow MOS with low resistors (85 C, supply -10 %) the block's RMS error was 1.34 dB, and at fast MOS with high resistors (-40 C, supply +10 %) its range was 14.69 dB.
     - serious
     - The form study, the optimiser and an ac bench of our own at five corners, the three sign-off corners and the two cross corners, held to the same limits.
     - The cross-corner bench (benches/cross.py) runs the ac deck on the extracted att5 at ss_lowres and ff_highres, two corners of the kit file, and tests/test_cross_bench.py shows that each deck loads the intended model sections and that on the schematic att5 its decks reproduce the ac bench at ss_hot within 2e-6. In the sign-off run on commit 7e39b15 the RMS error was 1.344 dB at ss_lowres and the range 14.687 dB at ff_highres; seven of the twelve cross rows miss and are listed. The form study and the optimiser now size at the five corners on the drawn primitives (`simstep size`); attempt 4, sized so, spreads its cells 0.22 to 0.67 dB over the five corners on the model, and at ss_lowres its RMS error is 0.524 dB and its RMS phase 3.39 deg (doc/att5_sky130.md).
   * - 12
     - The tool sizes on schematic switches. It predicted a reference loss of 2.16 dB (tt) and 2.85 dB (ss_hot) at 3 GHz, and the extracted block lost 4.18 and 4.86 dB, because the drawn switch has about 1,220 ohm um and 0.52 fF/um against 756 ohm um and 0.35 fF/um on its schematic line.
     - serious
     - Drawn primitives (extracted, with the kit's junctions) in the sizing model, a second stated tolerance against the extracted cells, and the block's reference loss in the optimiser's cost.
     - `simstep characterise --drawn` extracts every switch and pair size and every array shape with the kit's pocket diodes and measures them at five corners (simstep/kits/sky130_drawn.csv); the model, the form study and the optimiser size on it, with each cell's loss at ss_hot and 3 GHz in the cost. tests/test_drawn_cell.py holds the model to ngspice on cells built from the extracted primitives (within 0.01 dB and 0.1 deg) and shows a bypass switch one finger narrower told apart; tests/test_primitives.py and tests/test_drawn.py cover the table, its interpolation and a held-out array. Attempt 4, sized on it, still loses 4.86 dB at tt and 5.33 dB at ss_hot: the model holds the small cells to 0.06 dB and 0.3 deg of their extraction, but misses the others by up to 0.78 dB and 7.5 deg. On step8db, joining the extracted cell's vss pieces into one node brings it within 0.18 dB and 1.0 deg of the model, so there the cell's vss network is what the model leaves out (doc/att5_sky130.md). The ref_il rows still miss.
   * - 13
     - The switched shunt in the 0.5 and 1 dB cells moves with the poly at ss_hot and ff_cold, and the 1 dB cell spreads 0.43 to 0.61 dB on drawn figures (estimate from a lumped two-port).
     - serious
     - The switched shunt is not used. The loss levers are wide bypass switches in the small cells, a series-shunt-series bypass for the 8 dB cell, the inner-node capacitance and the block's loss in the optimiser's cost.
     - The form study has no switched shunt, and each cell's reference loss at ss_hot and 3 GHz is in the optimiser's cost (tests/test_optimise.py holds the term to its weight). The series-shunt-series bypass is not built yet.
   * - 14
     - Five cells each 0.1 dB and 1 deg high in the same sense pass a per-cell tolerance of 0.1 dB and 1 deg and give 0.27 dB and 2.7 deg RMS. Every extracted cell of attempt 1 stepped high at 1 GHz and led at 3 GHz.
     - serious
     - The signed mean of the prediction error over the five cells is held to 0.03 dB and 0.3 deg, and the last pass re-centres on the extracted cells at five corners and both band edges.
     - `simstep size --all --extracted` re-centres each cell on its extracted layout with the kit's pocket diodes at the five corners and both band edges, then holds the model to the kept trials per cell and state (0.1 dB and 1 deg) and by the signed mean over the five cells (0.03 dB and 0.3 deg), and writes both into the design. tests/test_extracted_agreement.py has a case just inside and just past each limit, worst points in both orders and a mean of each sign. On attempt 4 the means are -0.141 dB and -2.79 deg, past both limits, and three cells miss the per-cell limit; the misses are listed in signoff/pending.
   * - 15
     - 20 ns of .tran at 25 ps on the extracted att5 took 24 s at tt on one core, so 1 us runs of four transitions at three corners cannot finish in CI.
     - serious
     - Runs of at least 300 ns with a drift guard and a fitted-tail guard, the bench's cost per simulated nanosecond measured before it lands, and a merged-finger extracted netlist only where its ac rows agree with Magic's within 0.02 dB and 0.2 deg.
     - Not built yet (the switching bench).
   * - 16
     - Magic names the deep n-well nets itself and splits each into RC pieces, so a junction rewrite keyed on the schematic's well names changes nothing and prints Magic's figures under the junction rows.
     - serious
     - The rewrite replaces only body-piece to well-piece and well-piece to vss capacitors, pairs wells to pockets through their bodies, and fails unless it finds exactly one well per drawn pocket and Magic's total on each pair covers the drawn junction at 120 aF/um2 (and is at most 1.5 times it).
     - tests/test_wells.py: a two-pocket stand-in worked by hand, the same case with every node renamed, a pocket missing from the table, Magic's totals just outside the drawn junction on either side, and garbled netlists, each failing as it must. On the real att5 Magic writes 6 to 36 % more between body and well than the drawn p-well at 120 aF/um2, so the rewrite takes out exactly the drawn junction at that rule and leaves the rest as a capacitor. The rest is taken to be wiring coupling, which Magic's sky130A extraction rules add between the two nets by sidewall overlap (read in its tech file, not separated in the netlist).
   * - 17
     - The T with bypassed arms has its two bypass switches in series in the reference path, so it is only about 1.2 times better in R_ON times C_OFF than one bypass across a pi (estimate, 1.37 dB at tt and 2.22 dB at ss_hot at 3 GHz for the cell alone).
     - minor
     - No credit in the budget. The form study judges it like any other form.
     - The form study sizes the T at three corners and records its figures in the design.

Cases from a second reading of the plan
---------------------------------------

Two cases were raised by reading the plan and the specification after the first review. Both held, and both are the same faults as findings 10 and 11 above.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - #
     - Case
     - Covered by
   * - 1
     - No simulated netlist holds the isolation-well junctions, so S11, phase and settling can pass falsely. The schematic well node touches only its bias resistor, and Magic writes about 40 % of the kit's junction capacitance.
     - The junction bench and its rows, as in finding 10. Settling is not measured yet, because the switching bench is not built.
   * - 2
     - Sizing and sign-off see only correlated switch and resistor corners, so the small cells, whose series arm is the pad switch against a poly shunt, can pass by cancellation.
     - The cross-corner bench and its rows, as in finding 11.
