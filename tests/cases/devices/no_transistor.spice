* passives only
.subckt top A B VSS
XR1 A B VSS sky130_fd_pr__res_high_po_0p35 L=7
.ends
