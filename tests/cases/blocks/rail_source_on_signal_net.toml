kit = "sky130A"
block = "rail_source_on_signal_net"
ports = ["VSS"]

[[channel]]
y = [20.0, 23.0]

# the mirror's sources are drawn on its ring, so they can't be on TAIL
[[cell]]
name = "mirror"
primitive = "mirror"
device = "nfet_01v8_lvt"
w = 1.0
l = 2.0
pattern = ["DDDDD", "DBABD", "DBABD", "DDDDD"]
devices = { A = "XM8", B = "XM9" }
at = [0.0, 0.0]
exit = "up"

[[strap]]
net = "VSS"
box = [0.0, 0.0, 12.0, 0.8]

[nets]
NA = ["XM8.D", "XM8.G", "XM9.G"]
NB = ["XM9.D"]
TAIL = ["XM8.S", "XM9.S"]
