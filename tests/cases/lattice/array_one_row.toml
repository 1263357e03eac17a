kit = "sky130A"

[[cell]]
primitive = "array"
device = "nfet_01v8_lvt"
w = 1.0
l = 0.5
pattern = ["DDDDD", "DAAAD", "DDDDD"]
