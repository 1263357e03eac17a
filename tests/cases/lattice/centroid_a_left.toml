kit = "sky130A"

[[cell]]
primitive = "ccpair"
device = "nfet_01v8_lvt"
w = 3.0
l = 1.0
pattern = ["DDDDDD", "DABABD", "DBAABD", "DDDDDD"]
