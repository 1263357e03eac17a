* opamp_cd brown-out bench: VDD dips to 0.2 V for 100 us and returns over 1 ms, error and supply current read 1 ms later
* written by benches/opamp_cd/write.py from benches/opamp/brownout.sp

* AMPLIFIER AND LOAD
X1 vdd 0 inp out out opamp_cd
Cload out 0 {cload}

* WIRING
* The extracted cells' and the block route's, until opamp_cd is laid out
.include $ROOT/benches/opamp_cd/wiring.sp

* SOURCES
* Running at t = 0, down from 100 us to 110 us, held at 0.2 V to 210 us, back at 1.21 ms
Vdd vdd 0 dc {vdd} pwl(0 {vdd} 100u {vdd} 110u 0.2 210u 0.2 1.21m {vdd})
Einp inp 0 vdd 0 {vcm / vdd}

.control
set num_threads=1
save out inp vdd#branch
tran 1u 2.21m 0 50u

* The first point is the operating point that the run starts from, VDD at its dc value.
let idd_dc = -vdd#branch[0]
set idd_dc = "$&idd_dc"

meas tran out_dip find v(out) at=210u
meas tran out_end find v(out) at=2.21m
meas tran inp_end find v(inp) at=2.21m
meas tran idd_end find i(vdd) at=2.21m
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
