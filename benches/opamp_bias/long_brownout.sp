* bias generator long brown-out bench: VDD falls to 0 V for 10 ms and returns over 1 ms, IBIAS read 1 ms later

* GENERATOR AND LOAD
X1 vdd 0 nbias opamp_bias
Vibias nbias d8 0
XM8 d8 nbias 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 m=4

* SUPPLY
* Running at t = 0, down from 100 us to 110 us, held at 0 V to 10.11 ms, back at 11.11 ms.
* Without its start-up branch the generator restarts after the brown-out bench's 100 us at
* 0.2 V at every corner, but is not back within 1 % 1 ms after this dip at the -40 C corners.
Vdd vdd 0 dc {vdd} pwl(0 {vdd} 100u {vdd} 110u 0 10.11m 0 11.11m {vdd})

.control
set num_threads=1
save vibias#branch
tran 1u 12.11m 0 50u

* The first point is the operating point that the run starts from, VDD at its dc value.
let ibias_dc = vibias#branch[0]
set ibias_dc = "$&ibias_dc"

meas tran ibias_end find i(vibias) at=12.11m
let ibias_error_pct = 100 * abs(ibias_end - $ibias_dc) / $ibias_dc
let ibias_end_ua = 1e6 * ibias_end
print ibias_end_ua
print ibias_error_pct
.endc

.end
