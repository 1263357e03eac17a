kit = "sky130A"
block = "track_order_pq"
ports = ["VSS"]

[[channel]]
y = [10.0, 13.0]

[[cell]]
name = "left"
primitive = "array"
device = "nfet_01v8_lvt"
w = 0.42
l = 1.0
pattern = ["DDD", "DAD", "DDD"]
devices = { A = "XM1" }
at = [0.0, 0.0]
exit = "up"

[[cell]]
name = "right"
primitive = "array"
device = "nfet_01v8_lvt"
w = 0.42
l = 1.0
pattern = ["DDD", "DAD", "DDD"]
devices = { A = "XM2" }
at = [10.0, 0.0]
exit = "up"

[[strap]]
net = "VSS"
box = [0.0, 0.0, 17.885, 0.8]

# spines at 0.16 um (S), 0.56 um (G) and 0.96 um (D) in each cell
[nets]
T = ["XM1.S", "XM2.S"]
P = ["XM1.D", "XM2.D"]
Q = ["XM1.G", "XM2.G"]
