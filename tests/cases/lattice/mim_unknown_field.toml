kit = "sky130A"

[[cell]]
primitive = "mim"
w = 12.1
l = 12.1
rows = 2
columns = 2
pattern = ["DDD", "DAD", "DDD"]
