kit = "sky130A"

# The first device row has one B swapped with the A to its right.
[[cell]]
primitive = "ccpair"
device = "nfet_01v8_lvt"
w = 3.0
l = 1.0
pattern = ["DDDDDD", "DABABD", "DBAABD", "DDDDDD"]

[[cell]]
primitive = "ccpair"
device = "pfet_01v8_lvt"
w = 2.0
l = 1.0
pattern = ["DDDDDD", "DABABD", "DBAABD", "DDDDDD"]

# Mirror at 1:2, the upper row's A swapped with the B to its left
[[cell]]
primitive = "mirror"
device = "pfet_01v8_lvt"
w = 2.0
l = 1.0
pattern = ["DDDDD", "DABBD", "DBABD", "DDDDD"]

# The bias generator's 1:8 pair, its A swapped with the B to its left
[[cell]]
primitive = "sourcepair"
device = "nfet_01v8_lvt"
w = 8.0
l = 4.0
pattern = ["DDDDD", "DBBBD", "DABBD", "DBBBD", "DDDDD"]
