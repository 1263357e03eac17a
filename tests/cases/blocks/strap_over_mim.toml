kit = "sky130A"
block = "strap_over_mim"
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
name = "cc"
primitive = "mim"
w = 4.0
l = 4.0
rows = 1
columns = 1
instance = "XC1"
at = [10.0, 0.0]
exit = "up"

[[strap]]
net = "VSS"
box = [0.0, 0.0, 12.0, 0.8]

[nets]
D = ["XM1.D"]
G = ["XM1.G"]
S = ["XM1.S"]
TOP = ["XC1.TOP"]
BOT = ["XC1.BOT"]
