* bias generator dc bench: IBIAS into the M8 diode and the generator's own supply current

* GENERATOR AND LOAD
* M8 of the op amp (4 x 4/3), diode-connected; Vibias reads the current into it
X1 vdd 0 nbias opamp_bias
Vibias nbias d8 0
XM8 d8 nbias 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 m=4

* SUPPLY
Vdd vdd 0 {vdd}

.control
set num_threads=1
op
let ibias_ua = 1e6 * i(vibias)
let idd_ua = -1e6 * i(vdd)
print ibias_ua
print idd_ua
.endc

.end
