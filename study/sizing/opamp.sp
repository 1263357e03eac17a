* Two-stage op amp at the sizes of a sizing table, kit devices with an ideal bias current
* Each device is m equal segments of width w*s; mult gives the kit's mismatch the whole area.
.subckt opamp vdd vss inp inn out
XM1 n1 inn tail vss sky130_fd_pr__nfet_01v8_lvt w={w1s} l={l1} m={m1} mult={m1}
XM2 x inp tail vss sky130_fd_pr__nfet_01v8_lvt w={w2s} l={l2} m={m2} mult={m2}
XM3 n1 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={w3s} l={l3} m={m3} mult={m3}
XM4 x n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={w4s} l={l4} m={m4} mult={m4}
XM5 out x vdd vdd sky130_fd_pr__pfet_01v8_lvt w={w5s} l={l5} m={m5} mult={m5}
XM6 out nbias vss vss sky130_fd_pr__nfet_01v8_lvt w={w6s} l={l6} m={m6} mult={m6}
XM7 tail nbias vss vss sky130_fd_pr__nfet_01v8_lvt w={w7s} l={l7} m={m7} mult={m7}
XM8 nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w={w8s} l={l8} m={m8} mult={m8}
IBIAS vdd nbias {ibias}
RZ x z {rz}
CC z out {cc}
.ends
