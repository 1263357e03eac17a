kit = "sky130A"

# The gallery's two smaller pairs, for the generator copies that break a dummy or the ring.
[[cell]]
primitive = "ccpair"
device = "nfet_01v8_lvt"
w = 3.0
l = 1.0
pattern = ["DDDDDD", "DABBAD", "DBAABD", "DDDDDD"]

[[cell]]
primitive = "ccpair"
device = "pfet_01v8_lvt"
w = 2.0
l = 1.0
pattern = ["DDDDDD", "DABBAD", "DBAABD", "DDDDDD"]
