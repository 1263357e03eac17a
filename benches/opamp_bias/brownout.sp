* bias generator brown-out bench: VDD dips to 0.2 V for 100 us and returns over 1 ms, IBIAS read 1 ms later

* GENERATOR AND LOAD
X1 vdd 0 nbias opamp_bias
Vibias nbias d8 0
XM8 d8 nbias 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 m=4

* SUPPLY
* Running at t = 0, down from 100 us to 110 us, held at 0.2 V to 210 us, back at 1.21 ms
Vdd vdd 0 dc {vdd} pwl(0 {vdd} 100u {vdd} 110u 0.2 210u 0.2 1.21m {vdd})

.control
set num_threads=1
op
let ibias_dc = i(vibias)
set ibias_dc = "$&ibias_dc"

save vibias#branch
tran 1u 2.21m 0 50u
meas tran ibias_dip find i(vibias) at=210u
meas tran ibias_end find i(vibias) at=2.21m
let ibias_error_pct = 100 * abs(ibias_end - $ibias_dc) / $ibias_dc
let ibias_dip_ua = 1e6 * ibias_dip
let ibias_end_ua = 1e6 * ibias_end
print ibias_dip_ua
print ibias_end_ua
print ibias_error_pct
.endc

.end
