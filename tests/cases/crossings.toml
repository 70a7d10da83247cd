include = "signoff/lucai.toml"

# CROSSINGS
# The sixteen pairings of ss and ff, 1.6 and 1.95 V, -40 and 105 C, low and high R and C, less the four
# that the lock already holds as ss_hot, ss_cold, ff_cold and ff_hot, and tt with low and high R and C.

[[corner]]
name = "ss_16_cold_high"
process = "ss"
vdd = 1.6
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ss_16_hot_high"
process = "ss"
vdd = 1.6
temp = 105
res = "high"
cap = "high"

[[corner]]
name = "ss_195_cold_low"
process = "ss"
vdd = 1.95
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ss_195_cold_high"
process = "ss"
vdd = 1.95
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ss_195_hot_low"
process = "ss"
vdd = 1.95
temp = 105
res = "low"
cap = "low"

[[corner]]
name = "ss_195_hot_high"
process = "ss"
vdd = 1.95
temp = 105
res = "high"
cap = "high"

[[corner]]
name = "ff_16_cold_low"
process = "ff"
vdd = 1.6
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ff_16_cold_high"
process = "ff"
vdd = 1.6
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_16_hot_low"
process = "ff"
vdd = 1.6
temp = 105
res = "low"
cap = "low"

[[corner]]
name = "ff_16_hot_high"
process = "ff"
vdd = 1.6
temp = 105
res = "high"
cap = "high"

[[corner]]
name = "ff_195_cold_high"
process = "ff"
vdd = 1.95
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_195_hot_low"
process = "ff"
vdd = 1.95
temp = 105
res = "low"
cap = "low"

[[corner]]
name = "tt_low"
process = "tt"
vdd = 1.8
temp = 27
res = "low"
cap = "low"

[[corner]]
name = "tt_high"
process = "tt"
vdd = 1.8
temp = 27
res = "high"
cap = "high"
