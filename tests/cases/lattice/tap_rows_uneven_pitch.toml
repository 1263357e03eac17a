kit = "sky130A"

# Rows of 3, 0, 3 and 2 A segments from the bottom balance at an even row pitch only
[[cell]]
primitive = "ccpair"
device = "nfet_01v8_lvt"
w = 8.0
l = 2.0
fingers = 3
pattern = ["DDDDDD", "DABBAD", "DAABAD", "DBBBBD", "DABAAD", "DDDDDD"]
