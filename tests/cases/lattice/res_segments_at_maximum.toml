kit = "sky130A"

[[cell]]
primitive = "poly_res"
w = 0.35
l = 0.51
segments = 64
