kit = "sky130A"

[[cell]]
primitive = "mim"
w = 2.0
l = 1.995
rows = 1
columns = 1
