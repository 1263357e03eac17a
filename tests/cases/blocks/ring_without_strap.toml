kit = "sky130A"
block = "ring_without_strap"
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

[nets]
D = ["XM1.D"]
G = ["XM1.G"]
S = ["XM1.S"]
