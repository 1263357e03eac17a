* deliberate test case: m of XM7 scaled by 1.01 (4 to 4.04), XM8 and XM6 as drawn
.subckt mirror_nlvt_w4000_l3000_nf1_r2_4_20_2x13 DA DB DC G VSS
XM8 DA G VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 m=2
XM7 DB G VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 m=4.04
XM6 DC G VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 m=20
.ends
