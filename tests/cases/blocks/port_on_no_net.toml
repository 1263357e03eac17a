kit = "sky130A"
block = "port_on_no_net"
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

[[strap]]
net = "VSS"
box = [0.0, 0.0, 7.885, 0.8]

[nets]
D = ["XM1.D"]
S = ["XM1.S"]
