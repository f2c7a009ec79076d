include = "limits.toml"

[[corner]]
name = "cold"
process = "ss"
vdd = 1.08
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "hot"
process = "sf"
vdd = 1.08
temp = 85
