kit = "sky130A"
block = "supply_in_two_channels"
ports = ["VDD", "VSS"]

[[channel]]
y = [10.0, 13.0]

[[channel]]
y = [23.0, 26.0]

# VDD reaches the ring of low in channel 0 and the ring of high in channel 1
[[cell]]
name = "low"
primitive = "array"
device = "pfet_01v8_lvt"
w = 0.42
l = 1.0
pattern = ["DDD", "DAD", "DDD"]
devices = { A = "XM1" }
at = [0.0, 0.0]
exit = "up"

[[cell]]
name = "rlow"
primitive = "poly_res"
w = 0.35
l = 3.05
segments = 2
instance = "XR1"
at = [9.0, 0.0]
exit = "up"

[[cell]]
name = "high"
primitive = "array"
device = "pfet_01v8_lvt"
w = 0.42
l = 1.0
pattern = ["DDD", "DAD", "DDD"]
devices = { A = "XM2" }
at = [0.0, 13.0]
exit = "up"

[[cell]]
name = "rhigh"
primitive = "poly_res"
w = 0.35
l = 3.05
segments = 2
instance = "XR2"
at = [9.0, 13.0]
exit = "up"

[[strap]]
net = "VDD"
box = [0.0, 0.0, 7.94, 0.8]

[[strap]]
net = "VDD"
box = [0.0, 13.0, 7.94, 13.8]

[[strap]]
net = "VSS"
box = [9.0, 0.0, 13.63, 0.8]

[[strap]]
net = "VSS"
box = [9.0, 13.0, 13.63, 13.8]

[nets]
VDD = ["XR1.A", "XR2.A"]
B1 = ["XR1.B"]
B2 = ["XR2.B"]
D1 = ["XM1.D"]
G1 = ["XM1.G"]
S1 = ["XM1.S"]
D2 = ["XM2.D"]
G2 = ["XM2.G"]
S2 = ["XM2.S"]
