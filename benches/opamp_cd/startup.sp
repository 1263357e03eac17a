* opamp_cd start-up bench: VDD from 0 in 1 us, OUT tied straight to INN, error read from 15 to 20 us
* written by benches/opamp_cd/write.py from benches/opamp/startup.sp

* AMPLIFIER AND LOAD
X1 vdd 0 inp out out opamp_cd
Cload out 0 {cload}

* WIRING
* The extracted cells' and the block route's, until opamp_cd is laid out
.include $ROOT/benches/opamp_cd/wiring.sp

* SOURCES
* INP follows the supply at vcm over vdd, so it sits at vcm once VDD has settled, and the error is read against it.
Vdd vdd 0 pwl(0 0 1u {vdd})
Einp inp 0 vdd 0 {vcm / vdd}

.control
set num_threads=1
* A 50 ns step holds the figure to 0.1 uV of a 10 ns step and takes a sixth of the time.
save out inp
tran 10n 20u 0 50n uic
let error_mv = 1e3 * abs(v(out) - v(inp))
meas tran settle_error_mv max error_mv from=15u to=20u
.endc

.end
