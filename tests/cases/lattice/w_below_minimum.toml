kit = "sky130A"

[[cell]]
primitive = "ccpair"
device = "nfet_01v8_lvt"
w = 0.415
l = 0.15
pattern = ["DDDDDD", "DABBAD", "DBAABD", "DDDDDD"]
