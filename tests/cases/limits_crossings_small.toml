[[corner]]
name = "ss_1v98_cold_high"
process = "ss"
vdd = 1.98
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_1v62_hot_low"
process = "ff"
vdd = 1.62
temp = 105
res = "low"
cap = "low"

[[corner]]
name = "tt_high"
process = "tt"
vdd = 1.8
temp = 27
res = "high"
cap = "high"

[[spec]]
name = "gain_crossings"
figure = "gain.gain"
min = -2.02
max = -1.98
unit = "V/V"
samples = 3
corners = ["ss_1v98_cold_high", "ff_1v62_hot_low", "tt_high"]
