kit = "sky130A"

[[cell]]
primitive = "mim"
w = 1.995
l = 2.0
rows = 1
columns = 1
