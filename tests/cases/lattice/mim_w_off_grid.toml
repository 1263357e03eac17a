kit = "sky130A"

[[cell]]
primitive = "mim"
w = 12.1025
l = 12.1
rows = 2
columns = 2
