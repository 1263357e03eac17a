* the top of a hierarchy whose cell is in split_cell.spice
.subckt top D G S B
XA D G S B cell
XM1 D G S B sky130_fd_pr__nfet_01v8_lvt W=1 L=3 nf=1
.ends
