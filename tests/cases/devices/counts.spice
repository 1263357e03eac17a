* a cell called twice, with m on its segments
.subckt top D G S VDD VSS
XA D G S VDD VSS cell
XB D G S VDD VSS cell
XM1 D G S VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=2 m=3
.ends

.subckt cell D G S VDD VSS
XM2 D G S VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 m=4
XM3 D G VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1
XM4 D G VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 m=2
XR1 D S VSS sky130_fd_pr__res_high_po_0p35 L=7
.ends
