# crossings of the specification's ranges, run once outside CI by make crossings
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vddl = 1.8}

# slow and cold with low passives
[[corner]]
name = "ss_cold_rc_low"
process = "ss"
vdd = 3.0
temp = -40
res = "low"
cap = "low"
params = {vddl = 1.71}

# fast and hot at low supplies
[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 3.0
temp = 85
params = {vddl = 1.71}

# fast and cold with high passives
[[corner]]
name = "ff_cold_rc_high"
process = "ff"
vdd = 3.6
temp = -40
res = "high"
cap = "high"
params = {vddl = 1.89}
