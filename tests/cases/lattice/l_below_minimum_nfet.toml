kit = "sky130A"

[[cell]]
primitive = "ccpair"
device = "nfet_01v8_lvt"
w = 1.0
l = 0.145
pattern = ["DDDDDD", "DABBAD", "DBAABD", "DDDDDD"]
