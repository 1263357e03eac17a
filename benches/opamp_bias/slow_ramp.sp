* bias generator slow-ramp bench: VDD from 0 over 10 ms, IBIAS read 1 ms after it settles

* GENERATOR AND LOAD
X1 vdd 0 nbias opamp_bias
Vibias nbias d8 0
XM8 d8 nbias 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 m=4

* SUPPLY
* The dc value gives the operating point that the ramp must reach.
Vdd vdd 0 dc {vdd} pwl(0 0 10m {vdd})

.control
set num_threads=1
op
let ibias_dc = i(vibias)
set ibias_dc = "$&ibias_dc"

* Every node starts at 0 V.
save vibias#branch
tran 1u 11m 0 50u uic
meas tran ibias_end find i(vibias) at=11m
let ibias_error_pct = 100 * abs(ibias_end - $ibias_dc) / $ibias_dc
let ibias_end_ua = 1e6 * ibias_end
print ibias_end_ua
print ibias_error_pct
.endc

.end
