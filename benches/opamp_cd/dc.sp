* opamp_cd dc bench: supply current in the unity-gain loop, bias generator included
* written by benches/opamp_cd/write.py from benches/opamp/dc.sp

* AMPLIFIER AND LOAD
X1 vdd 0 inp inn out opamp_cd
Cload out 0 {cload}

* WIRING
* The extracted cells' and the block route's, until opamp_cd is laid out
.include $ROOT/benches/opamp_cd/wiring.sp

* LOOP
Lloop out inn 1G
Cloop inn 0 1

* SOURCES
Vdd vdd 0 {vdd}
Vinp inp 0 {vcm}

.control
set num_threads=1
op
let idd_ua = -1e6 * i(vdd)
let out_v = v(out)
print idd_ua
print out_v
.endc

.end
