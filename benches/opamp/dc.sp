* op amp dc bench: supply current in the unity-gain loop, bias generator included

* AMPLIFIER AND LOAD
X1 vdd 0 inp inn out opamp
Cload out 0 {cload}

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
