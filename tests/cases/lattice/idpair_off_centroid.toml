kit = "sky130A"

[[cell]]
primitive = "idpair"
device = "pfet_01v8_lvt"
w = 1.0
l = 0.5
pattern = ["DDDDDD", "DABABD", "DDDDDD"]
