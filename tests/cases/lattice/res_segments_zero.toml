kit = "sky130A"

[[cell]]
primitive = "poly_res"
w = 0.35
l = 3.05
segments = 0
