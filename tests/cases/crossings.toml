include = "signoff/lucai.toml"

# CROSSINGS
[[corner]]
name = "ss_195_cold"
process = "ss"
vdd = 1.95
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_16_hot"
process = "ff"
vdd = 1.6
temp = 105
res = "low"
cap = "low"

[[corner]]
name = "tt_16"
process = "tt"
vdd = 1.6
temp = 27

[[corner]]
name = "tt_195"
process = "tt"
vdd = 1.95
temp = 27

[[corner]]
name = "ss_lowrc"
process = "ss"
vdd = 1.6
temp = 105
res = "low"
cap = "low"

[[corner]]
name = "ff_highrc"
process = "ff"
vdd = 1.95
temp = -40
res = "high"
cap = "high"
