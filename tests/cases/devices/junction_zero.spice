* a segment whose drain area is zero
.subckt top D G S VDD VSS
XM1 D G S VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1 AD=0 AS=1.71 PD=12.57 PS=12.57
.ends
