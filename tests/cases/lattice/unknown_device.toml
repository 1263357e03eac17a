kit = "sky130A"

[[cell]]
primitive = "ccpair"
device = "jfet_01v8"
w = 6.0
l = 2.0
pattern = ["DDDDDD", "DABBAD", "DBAABD", "DDDDDD"]
