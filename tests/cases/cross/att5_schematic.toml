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
schematic = "views/sky130/att5.spice"
layout = ""

[[cell]]
name = "att5"
ports = "rfin rfout c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b vdd vss"

[[bench]]
name = "ac"
deck = "benches/ac.sp"
post = "python3 benches/ac_post.py"
