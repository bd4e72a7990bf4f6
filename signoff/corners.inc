# the corners of signoff/autreg.limits.toml, for the configurations of the drawn cells
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vddl = 1.8}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.0
temp = 85
res = "high"
cap = "high"
params = {vddl = 1.71}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.0
temp = -40
res = "high"
cap = "high"
params = {vddl = 1.71}

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 3.6
temp = -40
res = "low"
cap = "low"
params = {vddl = 1.89}

