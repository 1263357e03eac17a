* segments with their drawn junctions
.subckt top D G S VDD VSS
XM1 D G S VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1 AD=1.71 AS=1.71 PD=12.57 PS=12.57
XM2 D G VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
.ends
