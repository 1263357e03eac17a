kit = "sky130A"
block = "ring_nearest_east"
ports = ["VDD", "VSS"]

[[channel]]
y = [10.0, 13.0]

[[cell]]
name = "west"
primitive = "array"
device = "pfet_01v8_lvt"
w = 0.42
l = 1.0
pattern = ["DDD", "DAD", "DDD"]
devices = { A = "XM1" }
at = [0.0, 0.0]
exit = "up"

[[cell]]
name = "east"
primitive = "array"
device = "pfet_01v8_lvt"
w = 0.42
l = 1.0
pattern = ["DDD", "DAD", "DDD"]
devices = { A = "XM2" }
at = [20.0, 0.0]
exit = "up"

# A at 12.9 um: 11.67 um from the west ring's run, 8.33 um from the east one's
[[cell]]
name = "rz"
primitive = "poly_res"
w = 0.35
l = 3.05
segments = 2
instance = "XR1"
at = [11.0, 0.0]
exit = "up"

[[strap]]
net = "VDD"
box = [0.0, 0.0, 7.94, 0.8]

[[strap]]
net = "VDD"
box = [20.0, 0.0, 27.94, 0.8]

[[strap]]
net = "VSS"
box = [11.0, 0.0, 15.63, 0.8]

[nets]
VDD = ["XR1.A"]
B = ["XR1.B"]
D1 = ["XM1.D"]
G1 = ["XM1.G"]
S1 = ["XM1.S"]
D2 = ["XM2.D"]
G2 = ["XM2.G"]
S2 = ["XM2.S"]
