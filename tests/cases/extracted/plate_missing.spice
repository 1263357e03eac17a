* opamp test case, in the form of Magic's flat extraction
.subckt opamp VDD VSS INP INN OUT
X0 net_3_5_1_0__a_10_20t0 z__label1xt0 VSS sky130_fd_pr__res_high_po_0p35 l=7
X1 net_3_5_1_0 n2__label2xt1 VSS sky130_fd_pr__res_high_po_0p35 l=7
X2 z__label1xt1 OUT__label3xt0 sky130_fd_pr__cap_mim_m3_1 l=12.1 w=12.1
X3 z__label1xt2 OUT__label3xt0 sky130_fd_pr__cap_mim_m3_1 l=12.1 w=12.1
X4 z__label1xt3 OUT__label3xt1 sky130_fd_pr__cap_mim_m3_1 l=12.1 w=12.1
X6 n1__label4xt0 INN__label5xt0 tail__label6xt0 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.71 pd=12.57 as=1.71 ps=12.57 w=6 l=2
X7 n1__label4xt1 INN__label5xt1 tail__label6xt1 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.71 pd=12.57 as=1.71 ps=12.57 w=6 l=2
X8 n2__label2xt2 INP tail__label6xt2 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.71 pd=12.57 as=1.71 ps=12.57 w=6 l=2
X9 n2__label2xt3 n1__label4xt2 VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1.14 pd=8.57 as=1.14 ps=8.57 w=4 l=2
X10 OUT n2__label2xt4 VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=2.28 pd=16.57
+ as=2.28 ps=16.57 w=8 l=1
X11 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.71 pd=12.57 as=0 ps=0 w=6 l=2
Rw0 z z__label1xt1 0.5
Rw1 n2 n2__label2xt2 12.5
Cw0 OUT__label3xt0 z__label1xt1 10e-15
Cw1 OUT__label3xt1 z__label1xt3 1e-14
Cw2 n2__label2xt2 VSS 5f
Cw3 n1__label4xt0 n2__label2xt3 3e-15
Cw4 n2__label2xt2 n2__label2xt3 7e-15
Cw5 INN__label5xt0 INP 2e-15
Cw6 VSS z__label1xt2 4e-15
.ends opamp
