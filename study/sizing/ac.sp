* Open-loop gain of the sized op amp in the unity-gain loop
.include models.inc
.include sizes.inc
.include opamp.sp

VDD vdd 0 {vdd}
VIN inp 0 dc {vcm} ac 1
XA vdd 0 inp inn out opamp
LFB out inn 1G
CFB inn 0 1
CL out 0 2p

.control
set num_threads=1
op
echo "vds7_v = $&v(xa.tail)"
echo "vout_v = $&v(out)"
let gm1 = @m.xa.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]*1e6
let gds1 = @m.xa.xm1.msky130_fd_pr__nfet_01v8_lvt[gds]*1e6
let id1 = abs(@m.xa.xm1.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
echo "m1_gm_us = $&gm1"
echo "m1_gds_us = $&gds1"
echo "m1_id_ua = $&id1"
let gm2 = @m.xa.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]*1e6
let gds2 = @m.xa.xm2.msky130_fd_pr__nfet_01v8_lvt[gds]*1e6
let id2 = abs(@m.xa.xm2.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
echo "m2_gm_us = $&gm2"
echo "m2_gds_us = $&gds2"
echo "m2_id_ua = $&id2"
let gm3 = @m.xa.xm3.msky130_fd_pr__pfet_01v8_lvt[gm]*1e6
let gds3 = @m.xa.xm3.msky130_fd_pr__pfet_01v8_lvt[gds]*1e6
let id3 = abs(@m.xa.xm3.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
echo "m3_gm_us = $&gm3"
echo "m3_gds_us = $&gds3"
echo "m3_id_ua = $&id3"
let gm4 = @m.xa.xm4.msky130_fd_pr__pfet_01v8_lvt[gm]*1e6
let gds4 = @m.xa.xm4.msky130_fd_pr__pfet_01v8_lvt[gds]*1e6
let id4 = abs(@m.xa.xm4.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
echo "m4_gm_us = $&gm4"
echo "m4_gds_us = $&gds4"
echo "m4_id_ua = $&id4"
let gm5 = @m.xa.xm5.msky130_fd_pr__pfet_01v8_lvt[gm]*1e6
let gds5 = @m.xa.xm5.msky130_fd_pr__pfet_01v8_lvt[gds]*1e6
let id5 = abs(@m.xa.xm5.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
echo "m5_gm_us = $&gm5"
echo "m5_gds_us = $&gds5"
echo "m5_id_ua = $&id5"
let gm6 = @m.xa.xm6.msky130_fd_pr__nfet_01v8_lvt[gm]*1e6
let gds6 = @m.xa.xm6.msky130_fd_pr__nfet_01v8_lvt[gds]*1e6
let id6 = abs(@m.xa.xm6.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
echo "m6_gm_us = $&gm6"
echo "m6_gds_us = $&gds6"
echo "m6_id_ua = $&id6"
let gm7 = @m.xa.xm7.msky130_fd_pr__nfet_01v8_lvt[gm]*1e6
let gds7 = @m.xa.xm7.msky130_fd_pr__nfet_01v8_lvt[gds]*1e6
let id7 = abs(@m.xa.xm7.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
echo "m7_gm_us = $&gm7"
echo "m7_gds_us = $&gds7"
echo "m7_id_ua = $&id7"
let gm8 = @m.xa.xm8.msky130_fd_pr__nfet_01v8_lvt[gm]*1e6
let gds8 = @m.xa.xm8.msky130_fd_pr__nfet_01v8_lvt[gds]*1e6
let id8 = abs(@m.xa.xm8.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
echo "m8_gm_us = $&gm8"
echo "m8_gds_us = $&gds8"
echo "m8_id_ua = $&id8"
ac dec 40 1 1e9
let phase = 180/pi*cph(v(out))
meas ac gain_1hz find vdb(out) at=1
meas ac ugf_hz when vdb(out)=0
meas ac phase_ugf find phase when vdb(out)=0
let ugf_mhz = ugf_hz/1e6
let pm_deg = 180+phase_ugf
echo "gain_db = $&gain_1hz"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
