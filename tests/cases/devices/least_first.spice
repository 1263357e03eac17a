* the shorter segment first
.subckt top D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1
XM2 D G S B sky130_fd_pr__nfet_01v8_lvt W=1 L=2 nf=1
.ends
