kit = "sky130A"

# 27 um segments: the middle of each diffusion lies over 15 um from the taps on either side
[[cell]]
primitive = "ccpair"
device = "nfet_01v8_lvt"
w = 27.0
l = 2.0
fingers = 3
pattern = ["DDDDDD", "DABBAD", "DBAABD", "DDDDDD"]
