* two subckts that call each other
.subckt top D G S B
XA D G S B first
.ends

.subckt first D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1
XB D G S B second
.ends

.subckt second D G S B
XC D G S B first
.ends
