[[corner]]
name = "slow"
process = "ss"
vdd = 1.62
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "fast"
process = "ff"
vdd = 1.98
temp = -40
res = "low"
cap = "low"
