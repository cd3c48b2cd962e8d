Design review
=============

Each row below is one finding of the design review of the architecture, worked as a concrete case. Findings 1 to 9 were made before any design work, findings 10 to 17 on the first drawn att5 (attempt 1), finding 18 by extracting the cells' ground and findings 19 to 23 by reading its fix. The failing cases are given as the review worked them. The last column names the test or run of this project that covers each one, or says that the covering part is not yet built. Figures after extraction in that column come from `signoff run signoff/att5_sky130.toml` on commit 8382449, and schematic figures of the block from `simstep predict` on the same design.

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
     - `simstep characterise --drawn` extracts every switch and pair size and every array shape with the kit's pocket diodes and measures them at five corners (simstep/kits/sky130_drawn.csv); the model, the form study and the optimiser size on it, with each cell's loss at ss_hot and 3 GHz in the cost. tests/test_drawn_cell.py holds the model to ngspice on cells built from the extracted primitives (within 0.01 dB and 0.1 deg) and shows a bypass switch one finger narrower told apart; tests/test_primitives.py and tests/test_drawn.py cover the table, its interpolation and a held-out array. Attempt 4, sized on it, lost 4.86 dB at tt and 5.33 dB at ss_hot on the drawing before finding 18's spine (commit cd7bace): the model held the small cells to 0.06 dB and 0.3 deg of their extraction, but missed the others by up to 0.78 dB and 7.5 deg. On that drawing, joining the extracted step8db's vss pieces into one node brought it within 0.18 dB and 1.0 deg of the model, which led to finding 18 (doc/att5_sky130.md). The ref_il rows still miss on the new drawing.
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

   * - 18
     - The only vertical ground of a cell was a 0.4 um met2 rail of about 300 squares in the left column, so the top shunt arm of every pi cell returned through 33 to 55 ohm to the vss pin against 2 to 7 ohm for the bottom arm (40.4 ohm by hand, 39.9 ohm extracted, attempt 4's step8db). That rail alone accounted for the 0.78 dB and 7.5 deg by which the model missed that cell.
     - serious
     - Each cell draws its vss as a 6 um spine of met1, met2 and met3 up its left edge, with met4 beside them, joined to both tap bars, which run on met1, met3 and met4 across the cell, and every shunt foot is stacked down onto its bar. The metals are cut to one another only at joints (case 1 of the cases found while building). A ground bench of our own prints every foot's return from Magic's netlists.
     - The ground bench (benches/ground.py, simstep/ground.py) and its rows ground_CELL_foot (at most 1 ohm) and ground_CELL_vss (at most 0.5 ohm), in every sign-off run. In the runs on the tree committed as 6b20840 every foot of the committed design lies between -0.15 and 0.40 ohm but for step8db's shunt arrays (0.85 and 1.23 ohm, case 2 of the cases found while building), and on attempt 4 between -0.16 and 0.67 ohm (make attempt). With the new ground the model holds attempt 4's step8db within 0.154 dB and 2.45 deg where it missed by 0.782 dB and 7.53 deg (`simstep predict --extracted`). doc/att5_sky130.md gives the figures.
   * - 19
     - A shunt arm's foot was not defined against the drawn switch. The committed bottom-arm figures fit 1.45 ohm + 157 ohm um/W, so part of each lies inside the switch, which the drawn R_ON already holds, and every resistor body and bias resistor end also sits on vss.
     - serious
     - A foot is the metal of a shunt switch's source port with all fingers joined, or an array's grounded strap. The bench joins the foot's device terminals and takes off what the drawn primitive itself holds from those terminals to its port, the same primitive extracted alone as the drawn table has it. Resistor bodies, bias resistor ends and the correction pair are never feet.
     - tests/test_ground.py: a stand-in worked by hand, a switch split into fingers, bodies and bias resistor ends on vss that leave the figure unchanged, feet just inside and just past 1 ohm, unequal feet in both orders, a missing vss net, a garbled line and a netlist without shunt arms, which fail. Because the primitive's own way to its met5 pad is taken off, a foot that the cell reaches more directly than the primitive reaches its pad measures below zero (step0p5db's Ssh2, -0.15 ohm).
   * - 20
     - The block's ground reference was not defined: the ac bench grounds att5's vss port, and a 4 um band cut at 15 stubs puts about 0.8 ohm (estimate) between the label and the far cells.
     - serious
     - One vss pin, on met4 in a cut joint at the middle of an 8 um band of met1, met3 and met4 under the row, which rises into every cell's bottom bar; the band leaves met2 to the stubs. The bench measures every foot to att5's vss port, the node the ac bench grounds, and prints each cell's share of it (att5's figure less the cell's).
     - The ground_CELL_vss rows. Every cell's share is between -0.51 and +0.13 ohm on both designs: the band joins each cell along its whole bottom bar, so it mostly shortens the return that the cell alone has to its own pin. A negative share is printed as it is (the bench's ``as_printed``).
   * - 21
     - A cell's edge is shared with its neighbour: a met4 spine on the edge or a met2 bar across the pin columns shorts att5 while each cell passes alone.
     - serious
     - The spine's met4 and the bars' met4 stay 2 um from either edge, clear of the met4 and met5 joint that the block draws over both ports, and the spine's met4 stops a wide spacing above and below rfin where it crosses. The bottom bar carries no met2 outside the spine, so the stubs rise through it. The band's risers run across each cell's whole width on met1 and met3, so that neighbouring bars meet without a notch.
     - att5 passes DRC and LVS in the sign-off run on the committed design and in `make attempt` on attempt 4. A first drawing shorted rfin of att5 to vss through a bar's met4 under the block's port joint, and a second left notches between neighbouring bottom bars; both were caught by LVS and DRC on att5 while every cell passed alone.
   * - 22
     - RC extraction cannot see the return's inductance: a 120 um spine is about 0.1 nH, 2 ohm at 3 GHz (estimate).
     - serious
     - The return's partial self inductance is estimated by hand for each foot (Rosa's formula for a straight bar of the stack's thickness, down from the foot to its bar, along the bar and down the spine, mutual terms left out), printed by the ground bench, and carried by the model in series with each arm. vss is ideal at the block's pin; bond-wire inductance is outside the specification.
     - benches/cell_study.py puts the estimates in series with each foot of the extracted cell: on attempt 4's step8db (95 pH on its top arm) they move the cell by up to 0.051 dB and 0.31 deg, on the committed step8db (4 and 27 pH) by 0.118 deg (runs on commit 8d9d0bd), so the model carries them (model.CARRY_INDUCTANCE), and the model's own move with them agrees (0.050 dB and 0.32 deg at ff_cold and 3 GHz). tests/test_returns.py holds the estimate of one bar to the formula by hand.
   * - 23
     - A return that passes 1 ohm still spends the signed-mean tolerance, because a resistive return lowers every cell's step in the same sense.
     - serious
     - The sizing model draws each cell and carries each arm's return, computed from the drawn metal: the squares and cuts of the kit's sheet and cut resistances (its Magic technology file, extract section) over the vss metal, sampled on 0.25 um squares, from the foot to the pin, less the same from the foot to the drawn primitive's own pad. The optimiser searches on an ideal ground, because drawing each candidate would take seconds; every prediction of a sized design carries the drawn return.
     - tests/test_returns.py holds the sampled resistance to hand figures on strips and a cut stack and one cell's top arm by hand; tests/test_drawn.py holds the carried return against the same arm cascaded with it. The ground_CELL_model rows hold the model to the bench within 10 % and miss: on every switch foot of both designs the model lies 0.055 to 0.094 ohm above Magic's figure, 13 to 239 % of feet of -0.16 to 0.67 ohm, and on step8db's turned arrays 0.53 ohm below (case 2 of the cases found while building). They are listed in signoff/pending.

Cases found while building
--------------------------

These came from runs made while building the parts above, not from a reviewer.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - #
     - Case
     - Covered by
   * - 1
     - Magic reads a field of via cuts as contact tiles that lateral current must cross. A strip of met1 to met4 cut all along its length extracts at 2.04 times the resistance of its squares, the same strip cut only at its ends at 1.03 times, and met4 alone at 1.00 (benches/cut_fields.py). A spine cut all along gave up to twice its return in the sign-off extraction.
     - The spine, the bars and the band are cut only at joints. benches/cut_fields.py prints the three strips. The RF trunks still run on met4 and met5 cut all along by via4, so their extracted resistance is likely high by the same mechanism; not measured yet.
   * - 2
     - In the switched path the shunt arrays stand turned a quarter turn, and Magic extracts about 0.6 ohm more between their heads and their strap than in the unturned array primitive of the drawn table: with the pin placed on the strap itself, the joined heads of step8db's Rp1 still read 0.78 ohm against the primitive's 0.16 ohm.
     - The ground bench prints it in step8db's feet (0.85 and 1.23 ohm), and the ground_step8db_foot row misses on the committed design; listed in signoff/pending. Attempt 4 has no switched path.
   * - 3
     - With the metal return drawn low, what is left of the model's miss on the larger cells is the substrate under the poly. The drawn primitives were extracted with the substrate under their poly tied to vss, while in a cell Magic puts each resistor body on a piece of vss reached through the substrate's own resistance.
     - benches/cell_study.py joins the extracted cell's vss metal and its substrate pieces in turn. Joining the substrate pieces brings the committed step4db from 0.189 dB and 2.93 deg to 0.124 dB and 0.32 deg of the model, attempt 4's step2db from 0.368 dB and 1.95 deg to 0.175 dB and 0.58 deg, and attempt 4's step8db from 0.154 dB and 2.45 deg to 0.060 dB and 0.60 deg; joining the metal pieces moves none of them as far. Listed under simstep:size:prediction in signoff/pending.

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
