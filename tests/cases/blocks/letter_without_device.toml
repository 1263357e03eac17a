kit = "sky130A"
block = "letter_without_device"
ports = ["VSS"]

[[channel]]
y = [26.0, 31.0]

[[cell]]
name = "pair"
primitive = "ccpair"
device = "nfet_01v8_lvt"
w = 3.0
l = 1.0
pattern = ["DDDDDD", "DABBAD", "DBAABD", "DDDDDD"]
devices = { A = "XM1" }
at = [0.0, 0.0]
exit = "up"

[[strap]]
net = "VSS"
box = [0.0, 0.0, 14.205, 0.8]

[nets]
DA = ["XM1.D"]
GA = ["XM1.G"]
S = ["XM1.S"]
