kit = "sky130A"

[[cell]]
primitive = "array"
device = "pfet_01v8_lvt"
w = 8.0
l = 1.0
pattern = ["DDDDDD", "DAAAAD", "DAAAAD", "DDDDDD"]

# A B in the lower device row, which an array does not take
[[cell]]
primitive = "array"
device = "pfet_01v8_lvt"
w = 8.0
l = 1.0
pattern = ["DDDDDD", "DAAAAD", "DAABAD", "DDDDDD"]
