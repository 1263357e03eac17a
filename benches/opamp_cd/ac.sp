* opamp_cd ac bench: loop gain of the unity-gain follower by Tian's double injection, and the 1 GH loop beside it
* written by benches/opamp_cd/write.py from benches/opamp/ac.sp

* AMPLIFIER AND LOAD
X1 vdd 0 inp inn out opamp_cd
Cload out 0 {cload}

* WIRING
* The extracted cells' and the block route's, until opamp_cd is laid out
.include $ROOT/benches/opamp_cd/wiring.sp

* LOOP
* The first run is the 1 GH loop, whose inductor opens the loop at every frequency read here while
* the 1 F capacitor holds INN at AC ground. The control block then sets both to zero, so that Vprobe
* alone joins OUT to INN, and injects a voltage through Vprobe and a current into INN in turn.
Lloop out mid 1G
Vprobe inn mid dc 0 ac 0
Iprobe 0 inn dc 0 ac 0
Cloop inn 0 1

* SOURCES
Vdd vdd 0 {vdd}
Vinp inp 0 dc {vcm} ac 1

.control
set num_threads=1

* 1 GH LOOP
* Printed for comparison, not judged
ac dec 20 0.1 1g
let lc = v(out) / (v(inp) - v(inn))
let lc_deg = 180 / pi * cph(lc)
meas ac lc_gain_db find vdb(out) at=1
meas ac lc_ugf when vdb(out)=0 fall=1
meas ac lc_phase_ugf find lc_deg at=lc_ugf
let lc_ugf_mhz = lc_ugf / 1e6
let lc_pm_deg = 180 + lc_phase_ugf
print lc_ugf_mhz
print lc_pm_deg

* FOLLOWER
alter lloop = 0
alter cloop = 0
alter @vinp[acmag] = 0
alter @vprobe[acmag] = 1
ac dec 20 0.1 1g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 0.1 1g

* Tian's formula, with INN and the current through Vprobe from INN to OUT in both runs
let vx1 = ac2.v(inn)
let ip1 = ac2.i(vprobe)
let vx2 = ac3.v(inn)
let ip2 = ac3.i(vprobe)
let follower = -1 / (1 - 1 / (2 * (ip1 * vx2 - vx1 * ip2) + vx1 + ip2))
let follower_db = db(follower)
let follower_deg = 180 / pi * cph(follower)
meas ac gain_db find follower_db at=1
meas ac ugf when follower_db=0 fall=1
meas ac phase_ugf find follower_deg at=ugf
let ugf_mhz = ugf / 1e6
let pm_deg = 180 + phase_ugf
print ugf_mhz
print pm_deg
.endc

.end
