kit = "sky130A"

# A native cell at one of the kit's bins, then one at W 4.0 and L 0.495 um
[[cell]]
primitive = "array"
device = "nfet_03v3_nvt"
w = 4.0
l = 0.5
pattern = ["DDDD", "DAAD", "DDDD"]

[[cell]]
primitive = "array"
device = "nfet_03v3_nvt"
w = 4.0
l = 0.495
pattern = ["DDD", "DAD", "DDD"]
