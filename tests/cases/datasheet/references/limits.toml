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

[[spec]]
name = "iip3"
figure = "twotone.iip3_dbm"
min = 0
unit = "dBm"
about = "input third-order intercept in 100 ohm"

[[spec]]
name = "p1db"
figure = "compression.p1db_dbm"
min = -10
unit = "dBm"
about = "input 1 dB compression point in 100 ohm"

[[spec]]
name = "nf_ssb"
figure = "noise.nf_ssb_db"
max = 12
unit = "dB"
stretch = true
corners = ["mos_tt"]
about = "SSB noise figure"
