* the shorter segment in the subckt called first
.subckt top D G S B
XA D G S B short
XM1 D G S B sky130_fd_pr__nfet_01v8_lvt W=1 L=2 nf=1
.ends

.subckt short D G S B
XM2 D G S B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1
.ends
