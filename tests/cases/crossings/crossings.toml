include = "base.toml"

[[corner]]
name = "hot"
process = "ff"
vdd = 1.08
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "cold"
process = "ss"
vdd = 1.32
temp = -40
