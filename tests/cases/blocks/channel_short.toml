kit = "sky130A"
block = "channel_short"
ports = ["VDD", "VSS", "INP", "INN", "OUT"]

# CHANNELS
# 5 nm short of the 2.72 um that five tracks need
[[channel]]
y = [26.0, 28.715]

# BOTTOM ROW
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

[[cell]]
name = "rz"
primitive = "poly_res"
w = 0.35
l = 3.05
segments = 2
instance = "XR1"
at = [16.0, 0.0]
exit = "up"

# TOP ROW
[[cell]]
name = "load"
primitive = "ccpair"
device = "pfet_01v8_lvt"
w = 2.0
l = 1.0
pattern = ["DDDDDD", "DABBAD", "DBAABD", "DDDDDD"]
devices = { A = "XM3", B = "XM4" }
at = [0.0, 31.0]
exit = "down"

[[cell]]
name = "cc"
primitive = "mim"
w = 4.0
l = 4.0
rows = 1
columns = 1
instance = "XC1"
at = [16.0, 33.0]
exit = "down"

# SUPPLY STRAPS
[[strap]]
net = "VSS"
box = [0.0, 0.0, 21.0, 0.8]

[[strap]]
net = "VDD"
box = [0.0, 52.0, 15.0, 52.8]

# PINS
[[pin]]
net = "INP"
channel = 0
side = "left"

[[pin]]
net = "INN"
channel = 0
side = "left"

[[pin]]
net = "OUT"
channel = 0
side = "right"

# NETS
[nets]
VDD = ["XM3.S", "XM4.S"]
INP = ["XM1.G"]
INN = ["XM2.G"]
OUT = ["XC1.BOT"]
TAIL = ["XM1.S", "XM2.S"]
N1 = ["XM1.D", "XM3.D", "XM3.G", "XM4.G"]
N2 = ["XM2.D", "XM4.D", "XR1.A"]
Z = ["XR1.B", "XC1.TOP"]
