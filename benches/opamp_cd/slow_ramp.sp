* opamp_cd slow-ramp bench: VDD from 0 over 10 ms, OUT tied straight to INN, error and supply current read 1 ms after
* written by benches/opamp_cd/write.py from benches/opamp/slow_ramp.sp

* AMPLIFIER AND LOAD
X1 vdd 0 inp out out opamp_cd
Cload out 0 {cload}

* WIRING
* The extracted cells' and the block route's, until opamp_cd is laid out
.include $ROOT/benches/opamp_cd/wiring.sp

* SOURCES
* The dc value gives the operating point that the ramp must reach.
Vdd vdd 0 dc {vdd} pwl(0 0 10m {vdd})
Einp inp 0 vdd 0 {vcm / vdd}

.control
set num_threads=1
op
let idd_dc = -i(vdd)
set idd_dc = "$&idd_dc"

* Every node starts at 0 V.
save out inp vdd#branch
tran 1u 11m 0 50u uic
meas tran out_end find v(out) at=11m
meas tran inp_end find v(inp) at=11m
meas tran idd_end find i(vdd) at=11m
let out_error_mv = 1e3 * abs(out_end - inp_end)
let idd_dc_ua = 1e6 * $idd_dc
let idd_end_ua = -1e6 * idd_end
let idd_error_pct = 100 * abs(-idd_end - $idd_dc) / $idd_dc
print out_error_mv
print idd_dc_ua
print idd_end_ua
print idd_error_pct
.endc

.end
