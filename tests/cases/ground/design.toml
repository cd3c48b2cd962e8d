kit = "sky130"

[cell.stepa]
form = "pi"
step_db = 1.0
segment_l = 5.0
series = { series = 0, parallel = 0 }
shunt = { series = 1, parallel = 1 }
w_bypass = 10.0
w_pad = 10.0
w_shunt = 20.0
correction = false
correction_w = 0.0

[cell.stepb]
form = "switched_path"
step_db = 8.0
segment_l = 5.0
series = { series = 1, parallel = 2 }
shunt = { series = 2, parallel = 2 }
w_bypass = 10.0
w_pad = 10.0
