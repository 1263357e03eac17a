* one segment a step under the least length
.subckt top D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1
XM2 D G S B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.34 nf=1
.ends
