kit = "sky130A"

[[cell]]
primitive = "mim"
w = 12.1
l = 12.1
rows = 1.5
columns = 2
