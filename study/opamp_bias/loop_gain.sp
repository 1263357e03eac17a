* bias generator loop gain: Middlebrook's voltage and current injection where RB2 meets the gate of MB6
.include corner.spice
.include generator.spice

X1 vdd 0 nbias opamp_bias
XM8 nbias nbias 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 m=4
Vdd vdd 0 {vdd}

.control
set num_threads=1
op

* VOLTAGE INJECTION
alter v.x1.vinject acmag=1
alter i.x1.iinject acmag=0
ac dec 20 1 1g
let tv = -v(x1.r) / v(x1.g)

* CURRENT INJECTION
alter v.x1.vinject acmag=0
alter i.x1.iinject acmag=1
ac dec 20 1 1g
let ti = i(v.x1.vinject) / (1 - i(v.x1.vinject))

* LOOP GAIN
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let t_db = db(t)
let t_deg = 180 / pi * cph(t)
meas ac t0_db find t_db at=1
meas ac ugf_hz when t_db=0 fall=1
meas ac phase_deg find t_deg when t_db=0 fall=1
let pm_deg = 180 + phase_deg
print pm_deg
.endc

.end
