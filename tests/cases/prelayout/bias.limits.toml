kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "mos_tt"
process = "tt"
vdd = 1.08
temp = 27

[[corner]]
name = "mos_ss"
process = "ss"
vdd = 1.08
temp = 27

[[corner]]
name = "mos_ff"
process = "ff"
vdd = 1.08
temp = 27
