kit = "sky130A"

# The 1:8 pair with its A moved from the centre to the right end of the middle row
[[cell]]
primitive = "sourcepair"
device = "nfet_01v8_lvt"
w = 8.0
l = 4.0
pattern = ["DDDDD", "DBBBD", "DBBAD", "DBBBD", "DDDDD"]
