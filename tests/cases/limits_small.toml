kind = "models"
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
temp = 105

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -40

[[spec]]
name = "gain"
figure = "gain.gain"
min = -2.02
max = -1.98
unit = "V/V"
samples = 3

[[spec]]
name = "bandwidth"
figure = "ac.bw_mhz"
min = 8
unit = "MHz"

[[spec]]
name = "settling"
figure = "settle.settling_ns"
max = 300
unit = "ns"

[[spec]]
name = "output_low"
figure = "swing.low_v"
max = -1.7
unit = "V"

[[spec]]
name = "common_mode"
figure = "swing.mid_v"
min = 0.85
max = 0.95
unit = "V"

[[spec]]
name = "offset"
figure = "offset.offset_mv"
max = 4
unit = "mV"
samples = 30
statistic = "sigma"

[[spec]]
name = "supply_current"
figure = "supply.idd_ua"
max = 300
unit = "uA"

[[spec]]
name = "noise"
figure = "noise.noise_uvrms"
max = 350
unit = "uVrms"
stretch = true

[[spec]]
name = "model_agreement"
figure = "model.bw_error_pct"
max = 10
unit = "%"
