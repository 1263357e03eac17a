* bias generator of the op amp: PTAT beta multiplier plus CTAT VSG/R loop, with a start-up that works at DC
.subckt opamp_bias VDD VSS NBIAS

* PTAT BETA MULTIPLIER
* MB1 and MB2 are the 1:8 pair, with RB1 in MB2's source
XMB1 VN VN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=4 nf=1 m=1
XMB2 VP VN SR VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=4 nf=1 m=8
XRB1 SR VSS VSS res_hpo_w350_l47000_s6
XMB3 VN VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 m=1
XMB4 VP VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 m=1

* CTAT LOOP
* MB6 holds its VSG across RB2. H is the loop's dominant pole, set by the MOS capacitor MB10.
XMB5 H VN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=4 nf=1 m=1
XMB6 H R VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 m=2
XMB7 VNC H VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 m=1
XMB8 VNC VNC VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 m=1
XMB9 R VNC VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 m=2
XRB2 VDD R VSS res_hpo_w350_l47000_s22
XMB10 VSS H VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=20 nf=1 m=3

* OUTPUT INTO THE M8 DIODE
XMB11 NBIAS VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 m=10
XMB12 NBIAS H VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 m=3

* START-UP
* With the loop off VN is low, X rises and MB16 pulls VP down. Once the loop runs, MB15
* sinks more than the long MB13 and MB14 can source, and X falls to a few mV.
XMB13 XS VN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 m=1
XMB14 X VN XS VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 m=1
XMB15 X VN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=4 nf=1 m=1
XMB16 VP X VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 m=1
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
