kit = "sky130A"

[[cell]]
primitive = "ccpair"
device = "nfet_01v8_lvt"
w = 6.0
l = 2.0
pattern = ["DDDDDD", "DABBAD", "DBAABD", "DDDD
