kit = "sky130A"

# A made-up device name that looks like the kit's native device
[[cell]]
primitive = "array"
device = "nfet_02v5_nvt"
w = 4.0
l = 0.5
pattern = ["DDD", "DAD", "DDD"]
