* stand-in for the bench's tests: a netlist cut short
.subckt res_hpo_w350_l3050_s2 A B VSS
XR1 A J1 VSS sky130_fd_pr__res_high_po_0p35 L=
