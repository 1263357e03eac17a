* the op amp's input pair placed in a block, written as one-segment instances as in schematic/opamp.spice
.subckt block_input INP INN N1 N2 TAIL VSS
XM1_1 N1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1 AD=1.71 AS=1.71 PD=12.57 PS=12.57
XM1_2 N1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1 AD=1.71 AS=1.71 PD=12.57 PS=12.57
XM1_3 N1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1 AD=1.71 AS=1.71 PD=12.57 PS=12.57
XM1_4 N1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1 AD=1.71 AS=1.71 PD=12.57 PS=12.57
XM1_5 N1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1 AD=1.71 AS=1.71 PD=12.57 PS=12.57
XM1_6 N1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1 AD=1.71 AS=1.71 PD=12.57 PS=12.57
XM1_7 N1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1 AD=1.71 AS=1.71 PD=12.57 PS=12.57
XM1_8 N1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1 AD=1.71 AS=1.71 PD=12.57 PS=12.57
XM2_1 N2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1 AD=1.71 AS=1.71 PD=12.57 PS=12.57
XM2_2 N2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1 AD=1.71 AS=1.71 PD=12.57 PS=12.57
XM2_3 N2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1 AD=1.71 AS=1.71 PD=12.57 PS=12.57
XM2_4 N2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1 AD=1.71 AS=1.71 PD=12.57 PS=12.57
XM2_5 N2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1 AD=1.71 AS=1.71 PD=12.57 PS=12.57
XM2_6 N2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1 AD=1.71 AS=1.71 PD=12.57 PS=12.57
XM2_7 N2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1 AD=1.71 AS=1.71 PD=12.57 PS=12.57
XM2_8 N2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1 AD=1.71 AS=1.71 PD=12.57 PS=12.57
.ends
