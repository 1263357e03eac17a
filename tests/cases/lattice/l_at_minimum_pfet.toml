kit = "sky130A"

[[cell]]
primitive = "ccpair"
device = "pfet_01v8_lvt"
w = 1.0
l = 0.35
pattern = ["DDDDDD", "DABBAD", "DBAABD", "DDDDDD"]
