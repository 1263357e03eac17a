* both types, the p-channel one at the least length exactly
.subckt top D G S VDD VSS
XM1 D G S VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=2 nf=1
XM2 D G VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1
.ends
