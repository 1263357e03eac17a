kit = "sky130A"

# The first device row has one A swapped with the B to its right.
[[cell]]
primitive = "ccpair"
device = "nfet_01v8_lvt"
w = 3.0
l = 1.0
pattern = ["DDDDDD", "DBABAD", "DBAABD", "DDDDDD"]

[[cell]]
primitive = "ccpair"
device = "pfet_01v8_lvt"
w = 2.0
l = 1.0
pattern = ["DDDDDD", "DBABAD", "DBAABD", "DDDDDD"]

# Mirror at 1:2, the upper row's A swapped with the B to its right
[[cell]]
primitive = "mirror"
device = "pfet_01v8_lvt"
w = 2.0
l = 1.0
pattern = ["DDDDD", "DBBAD", "DBABD", "DDDDD"]

# Bias mirror at 2:4:20, the upper row's C at column 5 swapped with the B to its right
[[cell]]
primitive = "mirror"
device = "nfet_01v8_lvt"
w = 4.0
l = 3.0
pattern = [
  "DDDDDDDDDDDDDDD",
  "DCCCCBCABCCCCCD",
  "DCCCCCBABCCCCCD",
  "DDDDDDDDDDDDDDD",
]

# The bias generator's 1:8 pair, its A swapped with the B to its right
[[cell]]
primitive = "sourcepair"
device = "nfet_01v8_lvt"
w = 8.0
l = 4.0
pattern = ["DDDDD", "DBBBD", "DBBAD", "DBBBD", "DDDDD"]
