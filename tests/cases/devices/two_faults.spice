* two faults, both of which must be listed
.subckt top D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1
XM2 D G S B sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1
R1 D S 1k
.ends
