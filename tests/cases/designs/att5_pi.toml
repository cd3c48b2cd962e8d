# Frozen copy of an earlier pi design of step8db, sized by re-centring on the extracted cell bench at tt, kept as a test input for the pi netlist and its arrays.
kit = "sky130"
z0 = 50.0

[bias]
r_gate_l = 2.75             # res_xhigh_po_0p35 body, 20.1 kohm at tt
r_body_l = 2.75
r_well_l = 2.75
r_cap_l = 2.75

[cell.step8db]
form = "pi"
step_db = 8.0
chosen = "pi pad; series arm 7 unit segments in parallel and each shunt arm 4, so Rs : Rp is 4 : 7 (the closed-form 8 dB pad with the switches' R_ON is about 1 : 2, moved by the extracted C_OFF of the bypass switch); segment length and correction pair set on the extracted cell so that the step is 8.0 dB and the phase step under 1 deg at tt from 1 to 3 GHz"
segment_l = 5.6             # um of res_high_po_5p73 body, 390 ohm at tt, heads 19 %
series = { series = 1, parallel = 7 }
shunt = { series = 1, parallel = 4 }
w_bypass = 200.0
w_pad = 200.0
w_shunt = 280.0             # R_ON 2.7 ohm at tt, 2.8 % of the shunt array
correction = true
correction_w = 55.0         # um of each gate capacitor of the pair, L = 1 um
