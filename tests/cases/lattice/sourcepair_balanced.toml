kit = "sky130A"

[[cell]]
primitive = "sourcepair"
device = "nfet_01v8_lvt"
w = 8.0
l = 4.0
pattern = ["DDDDD", "DBBBD", "DBABD", "DBBBD", "DDDDD"]
