kit = "sky130A"
block = "facing_up"
ports = ["VSS"]

[[channel]]
y = [71.0, 74.0]

# ring runs at the bottom, the top and two tap rows between
[[cell]]
name = "tall"
primitive = "ccpair"
device = "nfet_01v8_lvt"
w = 8.0
l = 2.0
fingers = 3
pattern = ["DDDDDD", "DABBAD", "DBAABD", "DBAABD", "DABBAD", "DDDDDD"]
devices = { A = "XM1", B = "XM2" }
at = [0.0, 0.0]
exit = "up"

[[strap]]
net = "VSS"
box = [0.0, 0.0, 47.565, 0.8]

[nets]
VSS = ["XM1.S", "XM2.S"]
ND1 = ["XM1.D"]
NG1 = ["XM1.G"]
ND2 = ["XM2.D"]
NG2 = ["XM2.G"]
