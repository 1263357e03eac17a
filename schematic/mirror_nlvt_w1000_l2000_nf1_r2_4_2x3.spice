* the bias generator's CTAT loop mirror, MB8:MB9 = 2:4, common centroid with dummy ring
.subckt mirror_nlvt_w1000_l2000_nf1_r2_4_2x3 DA DB G VSS
XMB8 DA G VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=2 nf=1 m=2
XMB9 DB G VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=2 nf=1 m=4
.ends
