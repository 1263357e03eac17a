* the bias generator's RB2, twenty-two 47 um strips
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
