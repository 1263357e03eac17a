* op amp ac bench: open-loop gain, unity-gain frequency and phase margin in the unity-gain loop

* AMPLIFIER AND LOAD
X1 vdd 0 inp inn out opamp
Cload out 0 {cload}

* LOOP
* The 1 GH inductor closes the loop at DC and opens it at every frequency read here.
Lloop out inn 1G
Cloop inn 0 1

* SOURCES
Vdd vdd 0 {vdd}
Vinp inp 0 dc {vcm} ac 1

.control
set num_threads=1
ac dec 20 0.1 1g
let gain = v(out) / (v(inp) - v(inn))
let phase_deg = 180 / pi * cph(gain)
meas ac gain_db find vdb(out) at=1
meas ac ugf when vdb(out)=0 fall=1
meas ac phase_ugf find phase_deg at=ugf
let ugf_mhz = ugf / 1e6
let pm_deg = 180 + phase_ugf
print ugf_mhz
print pm_deg
.endc

.end
