* two-stage op amp with the native common-drain output M9 and its bias generator, written by schematic/opamp_cd.py
.subckt opamp_cd VDD VSS INP INN OUT

* INPUT PAIR
XM1_1 N1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1 AD=1.71 AS=1.71 PD=12.57 PS=12.57
XM1_2 N1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1 AD=1.71 AS=1.71 PD=12.57 PS=12.57
XM1_3 N1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1 AD=1.71 AS=1.71 PD=12.57 PS=12.57
XM1_4 N1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1 AD=1.71 AS=1.71 PD=12.57 PS=12.57
XM1_5 N1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1 AD=1.71 AS=1.71 PD=12.57 PS=12.57
XM1_6 N1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1 AD=1.71 AS=1.71 PD=12.57 PS=12.57
XM1_7 N1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1 AD=1.71 AS=1.71 PD=12.57 PS=12.57
XM1_8 N1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1 AD=1.71 AS=1.71 PD=12.57 PS=12.57
XM1_9 N1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1 AD=1.71 AS=1.71 PD=12.57 PS=12.57
XM1_10 N1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1 AD=1.71 AS=1.71 PD=12.57 PS=12.57
XM1_11 N1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1 AD=1.71 AS=1.71 PD=12.57 PS=12.57
XM1_12 N1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1 AD=1.71 AS=1.71 PD=12.57 PS=12.57
XM2_1 N2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1 AD=1.71 AS=1.71 PD=12.57 PS=12.57
XM2_2 N2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1 AD=1.71 AS=1.71 PD=12.57 PS=12.57
XM2_3 N2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1 AD=1.71 AS=1.71 PD=12.57 PS=12.57
XM2_4 N2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1 AD=1.71 AS=1.71 PD=12.57 PS=12.57
XM2_5 N2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1 AD=1.71 AS=1.71 PD=12.57 PS=12.57
XM2_6 N2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1 AD=1.71 AS=1.71 PD=12.57 PS=12.57
XM2_7 N2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1 AD=1.71 AS=1.71 PD=12.57 PS=12.57
XM2_8 N2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1 AD=1.71 AS=1.71 PD=12.57 PS=12.57
XM2_9 N2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1 AD=1.71 AS=1.71 PD=12.57 PS=12.57
XM2_10 N2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1 AD=1.71 AS=1.71 PD=12.57 PS=12.57
XM2_11 N2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1 AD=1.71 AS=1.71 PD=12.57 PS=12.57
XM2_12 N2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1 AD=1.71 AS=1.71 PD=12.57 PS=12.57

* LOAD MIRROR
XM3_1 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM3_2 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM3_3 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM3_4 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM3_5 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM3_6 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM3_7 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM3_8 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM3_9 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM3_10 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM3_11 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM3_12 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM3_13 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM3_14 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM3_15 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM3_16 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM4_1 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM4_2 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM4_3 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM4_4 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM4_5 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM4_6 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM4_7 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM4_8 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM4_9 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM4_10 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM4_11 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM4_12 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM4_13 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM4_14 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM4_15 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM4_16 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57

* SECOND STAGE
XM5_1 N3 N2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 AD=2.28 AS=2.28 PD=16.57 PS=16.57
XM5_2 N3 N2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 AD=2.28 AS=2.28 PD=16.57 PS=16.57
XM6_1 N3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM6_2 N3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM6_3 N3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM6_4 N3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM6_5 N3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM6_6 N3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM6_7 N3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM6_8 N3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM6_9 N3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM6_10 N3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM6_11 N3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM6_12 N3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57

* FOLLOWER
XM9_1 VDD N3 OUT VSS sky130_fd_pr__nfet_03v3_nvt W=4 L=0.5 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM9_2 VDD N3 OUT VSS sky130_fd_pr__nfet_03v3_nvt W=4 L=0.5 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM9_3 VDD N3 OUT VSS sky130_fd_pr__nfet_03v3_nvt W=4 L=0.5 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM9_4 VDD N3 OUT VSS sky130_fd_pr__nfet_03v3_nvt W=4 L=0.5 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM10_1 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM10_2 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM10_3 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM10_4 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM10_5 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM10_6 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM10_7 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM10_8 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM10_9 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM10_10 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM10_11 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM10_12 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM10_13 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM10_14 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM10_15 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM10_16 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM10_17 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM10_18 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM10_19 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM10_20 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM10_21 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM10_22 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM10_23 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM10_24 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57

* TAIL AND BIAS MIRROR
XM7_1 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM7_2 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM7_3 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM7_4 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM7_5 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM7_6 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM7_7 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM7_8 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM7_9 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM7_10 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM7_11 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM7_12 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM8_1 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM8_2 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM8_3 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57
XM8_4 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 AD=1.14 AS=1.14 PD=8.57 PS=8.57

* COMPENSATION
XRz_1 N2 RZ1 VSS sky130_fd_pr__res_high_po_0p35 L=10
XRz_2 RZ1 Z VSS sky130_fd_pr__res_high_po_0p35 L=10
XCc_1 Z N3 sky130_fd_pr__cap_mim_m3_1 W=13.5 L=13.5
XCc_2 Z N3 sky130_fd_pr__cap_mim_m3_1 W=13.5 L=13.5
XCc_3 Z N3 sky130_fd_pr__cap_mim_m3_1 W=13.5 L=13.5
XCc_4 Z N3 sky130_fd_pr__cap_mim_m3_1 W=13.5 L=13.5

* BIAS GENERATOR
XB VDD VSS NBIAS opamp_bias
.ends
