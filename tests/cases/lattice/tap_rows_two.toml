kit = "sky130A"

[[cell]]
primitive = "ccpair"
device = "nfet_01v8_lvt"
w = 8.0
l = 2.0
fingers = 3
pattern = ["DDDDDD", "DABBAD", "DBAABD", "DBAABD", "DABBAD", "DDDDDD"]
