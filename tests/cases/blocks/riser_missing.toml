kit = "sky130A"
block = "riser_missing"
ports = ["VSS"]

[[channel]]
y = [10.0, 13.0]

[[channel]]
y = [23.0, 26.0]

[[cell]]
name = "low"
primitive = "array"
device = "nfet_01v8_lvt"
w = 0.42
l = 1.0
pattern = ["DDD", "DAD", "DDD"]
devices = { A = "XM1" }
at = [0.0, 0.0]
exit = "up"

[[cell]]
name = "high"
primitive = "array"
device = "nfet_01v8_lvt"
w = 0.42
l = 1.0
pattern = ["DDD", "DAD", "DDD"]
devices = { A = "XM2" }
at = [10.0, 13.0]
exit = "up"

[[strap]]
net = "VSS"
box = [0.0, 0.0, 7.885, 0.8]

[[strap]]
net = "VSS"
box = [10.0, 13.0, 17.885, 13.8]

[nets]
R = ["XM1.D", "XM2.D"]
G1 = ["XM1.G"]
S1 = ["XM1.S"]
G2 = ["XM2.G"]
S2 = ["XM2.S"]
