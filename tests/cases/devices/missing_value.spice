* a length sign with nothing after it
.subckt top D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8_lvt W=1 L= nf=1
.ends
