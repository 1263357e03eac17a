* the bias generator's RB1, six 47 um strips
.subckt res_hpo_w350_l47000_s6 A B VSS
XR1 A J1 VSS sky130_fd_pr__res_high_po_0p35 L=47
XR2 J1 J2 VSS sky130_fd_pr__res_high_po_0p35 L=47
XR3 J2 J3 VSS sky130_fd_pr__res_high_po_0p35 L=47
XR4 J3 J4 VSS sky130_fd_pr__res_high_po_0p35 L=47
XR5 J4 J5 VSS sky130_fd_pr__res_high_po_0p35 L=47
XR6 J5 B VSS sky130_fd_pr__res_high_po_0p35 L=47
.ends
