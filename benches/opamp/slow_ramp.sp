* op amp slow-ramp bench: VDD from 0 over 10 ms, OUT tied straight to INN, error read 1 ms after

* AMPLIFIER AND LOAD
X1 vdd 0 inp out out opamp
Cload out 0 {cload}

* SOURCES
Vdd vdd 0 pwl(0 0 10m {vdd})
Einp inp 0 vdd 0 {vcm / vdd}

.control
set num_threads=1

* Every node starts at 0 V.
save out inp
tran 1u 11m 0 50u uic
meas tran out_end find v(out) at=11m
meas tran inp_end find v(inp) at=11m
let out_error_mv = 1e3 * abs(out_end - inp_end)
print out_error_mv
.endc

.end
