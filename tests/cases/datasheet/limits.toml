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
name = "gain"
figure = "conversion.gain_db"
min = -6
unit = "dB"
about = "conversion gain"

[[spec]]
name = "offset"
figure = "lo_only.if_offset_mv"
min = -10
max = 10
unit = "mV"
samples = 3
statistic = "3sigma"
about = "IF offset, three sigma"

[[spec]]
name = "area"
figure = "mixer_core.area_um2"
max = 20000
unit = "um2"
about = "core area"

[[spec]]
name = "noise_figure"
figure = "noise.nf_ssb_db"
max = 12
unit = "dB"
stretch = true
corners = ["mos_tt"]
about = "noise figure"
