kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -40
res = "low"
cap = "low"

[library]
schematic = "tests/cases/cell_bench/past_high.spice"
layout = ""

[[cell]]
name = "step8db"

[[cell]]
name = "step4db"

[[cell]]
name = "step4db_nocorr"

[[bench]]
name = "cell"
deck = "benches/cell_ac.sp"
