[[corner]]
name = "slow"
process = "ss"
vdd = 1.62
temp = 125
res = "high"
cap = "low"
