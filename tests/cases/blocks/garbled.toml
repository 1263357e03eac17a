kit = "sky130A"
block = "garbled"
ports = ["VSS"

[[channel]]
y = [10.0, 13.0]
