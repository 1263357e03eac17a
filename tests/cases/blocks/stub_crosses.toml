kit = "sky130A"
block = "stub_crosses"
ports = ["VSS"]

[[channel]]
y = [26.0, 31.0]

# PAIR AND THE RESISTOR BESIDE ITS S SPINE
[[cell]]
name = "pair"
primitive = "ccpair"
device = "nfet_01v8_lvt"
w = 3.0
l = 1.0
pattern = ["DDDDDD", "DABBAD", "DBAABD", "DDDDDD"]
devices = { A = "XM1", B = "XM2" }
at = [5.0, 0.0]
exit = "up"

# right edge 5 nm closer than m1.2 to the S stub's left edge at 5.03 um
[[cell]]
name = "rz"
primitive = "poly_res"
w = 0.35
l = 3.05
segments = 2
instance = "XR1"
at = [0.265, 14.0]
exit = "up"

[[strap]]
net = "VSS"
box = [5.0, 0.0, 19.205, 0.8]

[[strap]]
net = "VSS"
box = [0.265, 14.0, 4.895, 14.8]

[nets]
A = ["XM1.D", "XR1.A"]
B = ["XM2.D", "XR1.B"]
GA = ["XM1.G"]
GB = ["XM2.G"]
T = ["XM1.S", "XM2.S"]
