kit = "sky130A"
block = "port_on_two_nets"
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
devices = { A = "XM1", B = "XM2" }
at = [0.0, 0.0]
exit = "up"

[[strap]]
net = "VSS"
box = [0.0, 0.0, 14.205, 0.8]

# both sources are the pair's one S port
[nets]
DA = ["XM1.D"]
GA = ["XM1.G"]
DB = ["XM2.D"]
GB = ["XM2.G"]
T1 = ["XM1.S"]
T2 = ["XM2.S"]
