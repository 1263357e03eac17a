kit = "sky130A"

[[cell]]
primitive = "mim"
w = 2.0
l = 2.0
rows = 16
columns = 16
