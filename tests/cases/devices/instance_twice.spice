* one instance name on two lines
.subckt top D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1
xm1 D G S B sky130_fd_pr__nfet_01v8_lvt W=1 L=2 nf=1
.ends
