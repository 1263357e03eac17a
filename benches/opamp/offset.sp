* op amp offset bench: OUT minus INP in the unity-gain loop, one offset per mismatch sample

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
let vos_mv = 1e3 * (v(out) - v(inp))
print vos_mv
.endc

.end
