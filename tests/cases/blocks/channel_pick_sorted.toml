kit = "sky130A"
block = "channel_pick_sorted"
ports = ["VSS"]

[[channel]]
y = [10.0, 13.0]

[[channel]]
y = [14.0, 17.0]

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
at = [0.0, 17.0]
exit = "down"

[[strap]]
net = "VSS"
box = [0.0, 0.0, 7.885, 0.8]

[[strap]]
net = "VSS"
box = [0.0, 26.2, 7.885, 26.73]

[nets]
D1 = ["XM1.D"]
G1 = ["XM1.G"]
S1 = ["XM1.S"]
D2 = ["XM2.D"]
G2 = ["XM2.G"]
S2 = ["XM2.S"]
