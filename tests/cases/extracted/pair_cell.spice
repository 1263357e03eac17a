* ccpair_nlvt_w6000_l2000_nf1_4x8 test case, in the form of Magic's extraction
.subckt ccpair_nlvt_w6000_l2000_nf1_4x8 DA GA DB GB S VSS
X0 DA__label4xt0 GA__label5xt0 S__label6xt0 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.71 pd=12.57 as=1.71 ps=12.57 w=6 l=2
X1 DB__label7xt0 GB__label8xt0 S__label6xt1 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.71 pd=12.57 as=1.71 ps=12.57 w=6 l=2
Cw0 DA__label4xn1 DB__label7xn2 3e-15
Cw1 DB__label7xn2 S__label6xn1 4e-15
Cw2 DB__label7xn2 DB__label7xt0 9e-15
Cw3 GB__label8xn1 VSS 2e-15
Cw4 VSS DB__label7xt0 1.5e-15
.ends ccpair_nlvt_w6000_l2000_nf1_4x8
