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
     - Topology of step8db (pad switch Sa as wide as Sb, shunt R_ON at 2.8 % of its array at tt); its step spreads 0.09 dB over three corners and 1 to 3 GHz after extraction. Sizing tool's corner table and the ac bench on the extracted block: not yet built.
   * - 2
     - The row measures phi(n) - phi(0); for the 8 dB cell at 3 GHz both the series C_OFF and the shunt C_OFF add (+1.60 deg), and wider shunt switches make it worse. A gate capacitor at 0 V gives a third of its inverted value.
     - serious
     - A capacitance across each Rp array, made of two back-to-back nfets held in inversion from vdd through a high-value resistor, in the 4 dB and 8 dB cells.
     - Gate capacitor C-V in the kit characterisation, with its inverted value held to Cox by hand; the cell bench prints the 3 GHz phase step after extraction, 0.40 deg with the pair and 10.8 deg without at tt. rms_phase rows: not yet built.
   * - 3
     - A 0.5 um res_high_po_5p73 segment moves +-33 % over the resistor corners while a 5.5 um one moves +20/-16 %, so arms of different lengths do not track.
     - serious
     - Every RF resistor of a cell is an integer series and parallel array of one unit segment whose heads are at most a quarter of its value.
     - tests/test_arrays.py holds each drawn array of step8db to ngspice at three corners and refuses an array of mixed lengths.
   * - 4
     - 900 single-finger devices take 58 s per 32-state AC sweep and 290 s per 300 ns tran; the benches alone pass 60 minutes.
     - serious
     - One ngspice process per bench, switches with nf fingers, a 25 ps tran step, CI time counted from measured runs.
     - Extracted device count and bench times in each closing note, CI time on 2 cores.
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
     - The cell bench prints S11 of step8db at three corners. s11 and s22 rows of the ac bench: not yet built.
   * - 8
     - The compiler wrote committed views in place, so a stale view could not be caught.
     - moderate
     - The compiler writes only build/KIT/views/, ``make views`` copies them, ``[[rebuilt]]`` compares.
     - ``[[rebuilt]]`` on views/sky130/*.spice in every sign-off run. The stale-view test: not yet built.
   * - 9
     - ``parasitics`` defaults to "c", which leaves out the via stacks (about 11.7 ohm from met1 to met5).
     - moderate
     - ``parasitics = "rc"`` for every drawn cell. A second LVS with the KLayout deck on ihp-sg13g2 was also asked for and is not run, because LVS is a check that the sign-off command makes (Magic and netgen on both kits); the README says so.
     - signoff/att5_sky130.toml sets ``parasitics = "rc"`` in its library defaults.
