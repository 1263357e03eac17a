* bias generator at tt: operating point for the hand calculation of IBIAS

.include corner.spice
.include generator.spice

* GENERATOR AND LOAD
X1 vdd 0 nbias opamp_bias
Vibias nbias d8 0
XM8 d8 nbias 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 m=4

* SUPPLY
Vdd vdd 0 {vdd}

.control
set num_threads=1
op

* CURRENTS
let ibias = i(vibias)
let id_mb2 = 8 * @m.x1.xmb2_1.msky130_fd_pr__nfet_01v8_lvt[id]
let id_mb7 = 2 * @m.x1.xmb7_1.msky130_fd_pr__pfet_01v8_lvt[id]
let id_mb11 = 20 * @m.x1.xmb11_1.msky130_fd_pr__pfet_01v8_lvt[id]
let id_mb12 = 6 * @m.x1.xmb12_1.msky130_fd_pr__pfet_01v8_lvt[id]
let i_rb1 = @r.x1.xrb1.xr1.x0.rbody[i]
let i_rb2 = @r.x1.xrb2.xr1.x0.rbody[i]

* VOLTAGES
let vgs_mb1 = v(x1.vn)
let vgs_mb2 = v(x1.vn) - v(x1.sr)
let vsg_mb6 = v(vdd) - v(x1.r)

set numdgt=10
print ibias
print id_mb2
print id_mb7
print id_mb11
print id_mb12
print i_rb1
print i_rb2
print vgs_mb1
print vgs_mb2
print vsg_mb6
.endc

.end
