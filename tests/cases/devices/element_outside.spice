* an instance outside every subckt
XM0 D G S B sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1
.subckt top D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1
.ends
