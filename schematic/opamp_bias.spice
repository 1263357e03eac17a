* bias generator of the op amp: PTAT beta multiplier plus CTAT VSG/R loop, with a start-up that works at DC, written by schematic/opamp_bias.py
.subckt opamp_bias VDD VSS NBIAS

* PTAT BETA MULTIPLIER
* MB1 and MB2 are the 1:8 pair, with RB1 in MB2's source
XMB1 VN VN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=4 nf=1 AD=2.28 AS=2.28 PD=16.57 PS=16.57
XMB2_1 VP VN SR VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=4 nf=1 AD=2.28 AS=2.28 PD=16.57 PS=16.57
XMB2_2 VP VN SR VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=4 nf=1 AD=2.28 AS=2.28 PD=16.57 PS=16.57
XMB2_3 VP VN SR VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=4 nf=1 AD=2.28 AS=2.28 PD=16.57 PS=16.57
XMB2_4 VP VN SR VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=4 nf=1 AD=2.28 AS=2.28 PD=16.57 PS=16.57
XMB2_5 VP VN SR VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=4 nf=1 AD=2.28 AS=2.28 PD=16.57 PS=16.57
XMB2_6 VP VN SR VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=4 nf=1 AD=2.28 AS=2.28 PD=16.57 PS=16.57
XMB2_7 VP VN SR VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=4 nf=1 AD=2.28 AS=2.28 PD=16.57 PS=16.57
XMB2_8 VP VN SR VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=4 nf=1 AD=2.28 AS=2.28 PD=16.57 PS=16.57
XRB1 SR VSS VSS res_hpo_w350_l47000_s6
XMB3_1 VN VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 AD=0.57 AS=0.57 PD=4.57 PS=4.57
XMB3_2 VN VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 AD=0.57 AS=0.57 PD=4.57 PS=4.57
XMB4_1 VP VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 AD=0.57 AS=0.57 PD=4.57 PS=4.57
XMB4_2 VP VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 AD=0.57 AS=0.57 PD=4.57 PS=4.57

* CTAT LOOP
* MB6 holds its VSG across RB2. H is the loop's dominant pole, set by the MOS capacitor MB10.
XMB5 H VN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=4 nf=1 AD=2.28 AS=2.28 PD=16.57 PS=16.57
XMB6_1 H R VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 AD=0.57 AS=0.57 PD=4.57 PS=4.57
XMB6_2 H R VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 AD=0.57 AS=0.57 PD=4.57 PS=4.57
XMB7_1 VNC H VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 AD=0.57 AS=0.57 PD=4.57 PS=4.57
XMB7_2 VNC H VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 AD=0.57 AS=0.57 PD=4.57 PS=4.57
XMB8_1 VNC VNC VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=2 nf=1 AD=0.285 AS=0.285 PD=2.57 PS=2.57
XMB8_2 VNC VNC VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=2 nf=1 AD=0.285 AS=0.285 PD=2.57 PS=2.57
XMB9_1 R VNC VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=2 nf=1 AD=0.285 AS=0.285 PD=2.57 PS=2.57
XMB9_2 R VNC VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=2 nf=1 AD=0.285 AS=0.285 PD=2.57 PS=2.57
XMB9_3 R VNC VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=2 nf=1 AD=0.285 AS=0.285 PD=2.57 PS=2.57
XMB9_4 R VNC VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=2 nf=1 AD=0.285 AS=0.285 PD=2.57 PS=2.57
XRB2 VDD R VSS res_hpo_w350_l47000_s22
XMB10_1 VSS H VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=10 nf=1 AD=2.85 AS=2.85 PD=20.57 PS=20.57
XMB10_2 VSS H VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=10 nf=1 AD=2.85 AS=2.85 PD=20.57 PS=20.57
XMB10_3 VSS H VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=10 nf=1 AD=2.85 AS=2.85 PD=20.57 PS=20.57
XMB10_4 VSS H VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=10 nf=1 AD=2.85 AS=2.85 PD=20.57 PS=20.57
XMB10_5 VSS H VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=10 nf=1 AD=2.85 AS=2.85 PD=20.57 PS=20.57
XMB10_6 VSS H VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=10 nf=1 AD=2.85 AS=2.85 PD=20.57 PS=20.57
XMB10_7 VSS H VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=10 nf=1 AD=2.85 AS=2.85 PD=20.57 PS=20.57
XMB10_8 VSS H VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=10 nf=1 AD=2.85 AS=2.85 PD=20.57 PS=20.57
XMB10_9 VSS H VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=10 nf=1 AD=2.85 AS=2.85 PD=20.57 PS=20.57
XMB10_10 VSS H VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=10 nf=1 AD=2.85 AS=2.85 PD=20.57 PS=20.57
XMB10_11 VSS H VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=10 nf=1 AD=2.85 AS=2.85 PD=20.57 PS=20.57
XMB10_12 VSS H VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=10 nf=1 AD=2.85 AS=2.85 PD=20.57 PS=20.57

* OUTPUT INTO THE M8 DIODE
XMB11_1 NBIAS VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 AD=0.57 AS=0.57 PD=4.57 PS=4.57
XMB11_2 NBIAS VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 AD=0.57 AS=0.57 PD=4.57 PS=4.57
XMB11_3 NBIAS VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 AD=0.57 AS=0.57 PD=4.57 PS=4.57
XMB11_4 NBIAS VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 AD=0.57 AS=0.57 PD=4.57 PS=4.57
XMB11_5 NBIAS VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 AD=0.57 AS=0.57 PD=4.57 PS=4.57
XMB11_6 NBIAS VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 AD=0.57 AS=0.57 PD=4.57 PS=4.57
XMB11_7 NBIAS VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 AD=0.57 AS=0.57 PD=4.57 PS=4.57
XMB11_8 NBIAS VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 AD=0.57 AS=0.57 PD=4.57 PS=4.57
XMB11_9 NBIAS VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 AD=0.57 AS=0.57 PD=4.57 PS=4.57
XMB11_10 NBIAS VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 AD=0.57 AS=0.57 PD=4.57 PS=4.57
XMB11_11 NBIAS VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 AD=0.57 AS=0.57 PD=4.57 PS=4.57
XMB11_12 NBIAS VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 AD=0.57 AS=0.57 PD=4.57 PS=4.57
XMB11_13 NBIAS VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 AD=0.57 AS=0.57 PD=4.57 PS=4.57
XMB11_14 NBIAS VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 AD=0.57 AS=0.57 PD=4.57 PS=4.57
XMB11_15 NBIAS VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 AD=0.57 AS=0.57 PD=4.57 PS=4.57
XMB11_16 NBIAS VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 AD=0.57 AS=0.57 PD=4.57 PS=4.57
XMB11_17 NBIAS VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 AD=0.57 AS=0.57 PD=4.57 PS=4.57
XMB11_18 NBIAS VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 AD=0.57 AS=0.57 PD=4.57 PS=4.57
XMB11_19 NBIAS VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 AD=0.57 AS=0.57 PD=4.57 PS=4.57
XMB11_20 NBIAS VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 AD=0.57 AS=0.57 PD=4.57 PS=4.57
XMB12_1 NBIAS H VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 AD=0.57 AS=0.57 PD=4.57 PS=4.57
XMB12_2 NBIAS H VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 AD=0.57 AS=0.57 PD=4.57 PS=4.57
XMB12_3 NBIAS H VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 AD=0.57 AS=0.57 PD=4.57 PS=4.57
XMB12_4 NBIAS H VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 AD=0.57 AS=0.57 PD=4.57 PS=4.57
XMB12_5 NBIAS H VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 AD=0.57 AS=0.57 PD=4.57 PS=4.57
XMB12_6 NBIAS H VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 AD=0.57 AS=0.57 PD=4.57 PS=4.57

* START-UP
* With the loop off VN is low, X rises and MB16 pulls VP down. Once the loop runs, MB15
* sinks more than the long MB13 and MB14 can source, and X falls to a few mV.
XMB13 XS VN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 AD=0.1197 AS=0.1197 PD=1.41 PS=1.41
XMB14 X VN XS VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 AD=0.1197 AS=0.1197 PD=1.41 PS=1.41
XMB15 X VN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=4 nf=1 AD=2.28 AS=2.28 PD=16.57 PS=16.57
XMB16 VP X VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 AD=0.1197 AS=0.1197 PD=1.41 PS=1.41
.ends

* 47 um res_high_po_0p35 strips in series, as the poly_res primitive draws them
.subckt res_hpo_w350_l47000_s6 A B VSS
XR1 A J1 VSS sky130_fd_pr__res_high_po_0p35 L=47
XR2 J1 J2 VSS sky130_fd_pr__res_high_po_0p35 L=47
XR3 J2 J3 VSS sky130_fd_pr__res_high_po_0p35 L=47
XR4 J3 J4 VSS sky130_fd_pr__res_high_po_0p35 L=47
XR5 J4 J5 VSS sky130_fd_pr__res_high_po_0p35 L=47
XR6 J5 B VSS sky130_fd_pr__res_high_po_0p35 L=47
.ends

.subckt res_hpo_w350_l47000_s22 A B VSS
XR1 A J1 VSS sky130_fd_pr__res_high_po_0p35 L=47
XR2 J1 J2 VSS sky130_fd_pr__res_high_po_0p35 L=47
XR3 J2 J3 VSS sky130_fd_pr__res_high_po_0p35 L=47
XR4 J3 J4 VSS sky130_fd_pr__res_high_po_0p35 L=47
XR5 J4 J5 VSS sky130_fd_pr__res_high_po_0p35 L=47
XR6 J5 J6 VSS sky130_fd_pr__res_high_po_0p35 L=47
XR7 J6 J7 VSS sky130_fd_pr__res_high_po_0p35 L=47
XR8 J7 J8 VSS sky130_fd_pr__res_high_po_0p35 L=47
XR9 J8 J9 VSS sky130_fd_pr__res_high_po_0p35 L=47
XR10 J9 J10 VSS sky130_fd_pr__res_high_po_0p35 L=47
XR11 J10 J11 VSS sky130_fd_pr__res_high_po_0p35 L=47
XR12 J11 J12 VSS sky130_fd_pr__res_high_po_0p35 L=47
XR13 J12 J13 VSS sky130_fd_pr__res_high_po_0p35 L=47
XR14 J13 J14 VSS sky130_fd_pr__res_high_po_0p35 L=47
XR15 J14 J15 VSS sky130_fd_pr__res_high_po_0p35 L=47
XR16 J15 J16 VSS sky130_fd_pr__res_high_po_0p35 L=47
XR17 J16 J17 VSS sky130_fd_pr__res_high_po_0p35 L=47
XR18 J17 J18 VSS sky130_fd_pr__res_high_po_0p35 L=47
XR19 J18 J19 VSS sky130_fd_pr__res_high_po_0p35 L=47
XR20 J19 J20 VSS sky130_fd_pr__res_high_po_0p35 L=47
XR21 J20 J21 VSS sky130_fd_pr__res_high_po_0p35 L=47
XR22 J21 B VSS sky130_fd_pr__res_high_po_0p35 L=47
.ends
