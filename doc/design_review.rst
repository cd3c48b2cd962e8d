Design review
=============

Each row below is one finding of the design review of the architecture, held before any design work and worked as a concrete case. The last column names the test or run that covers it, or says that the covering part is not yet built.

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
     - The sizing tool's corner table (every cell inside its spread target but step2db, 0.19 dB against 0.14 dB; state 31 at least 15.67 dB, spread 0.35 dB). The ac bench on the extracted att5 at three corners and 40 samples: range met (15.51 dB worst), RMS error missed (0.64 dB worst).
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
     - Extracted att5 holds 451 devices; one ac bench run takes 12.6 s, so the 43 runs of a sign-off fit in CI. Device counts, bench times and the CI time on 2 cores are in each closing note.
   * - 5
     - A prediction biased 0.1 dB passes a 0.1 dB acceptance and costs 0.27 dB RMS.
     - moderate
     - Stated tolerance 0.05 dB and 0.5 deg per cell, state and corner, and a last pass that re-centres on ngspice.
     - tests/test_acceptance.py holds the prediction of every cell of the sized design to ngspice on its schematic netlist at three corners, both states, 1 to 3 GHz, within 0.05 dB and 0.5 deg; tests/test_verify.py fails a 0.06 dB or 0.6 deg error and passes 0.04 dB or 0.4 deg.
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
