kit = "sky130A"
block = "passive_with_devices"
ports = ["VSS"]

[[channel]]
y = [10.0, 13.0]

[[cell]]
name = "m1"
primitive = "array"
device = "nfet_01v8_lvt"
w = 0.42
l = 1.0
pattern = ["DDD", "DAD", "DDD"]
devices = { A = "XM1" }
at = [0.0, 0.0]
exit = "up"

[[cell]]
name = "rz"
primitive = "poly_res"
w = 0.35
l = 3.05
segments = 2
devices = { A = "XR1" }
at = [10.0, 0.0]
exit = "up"

[[strap]]
net = "VSS"
box = [0.0, 0.0, 14.63, 0.8]

[nets]
D = ["XM1.D"]
G = ["XM1.G"]
S = ["XM1.S"]
A = ["XR1.A"]
B = ["XR1.B"]
