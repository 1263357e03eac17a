* the cell that split_top.spice calls
.subckt cell D G S B
XM2 D G S B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.4 nf=1 m=2
.ends
