* bias generator start-up waveforms: the slow ramp from 0 V and the brown-out, as the benches drive them
.include corner.spice
.include generator.spice

X1 vdd 0 nbias opamp_bias
Vibias nbias d8 0
XM8 d8 nbias 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 m=4
Vramp vdd 0 dc {vdd} pwl(0 0 10m {vdd})

X2 vdd2 0 nbias2 opamp_bias
Vibias2 nbias2 d82 0
XM82 d82 nbias2 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 m=4
Vdip vdd2 0 dc {vdd} pwl(0 {vdd} 100u {vdd} 110u 0.2 210u 0.2 1.21m {vdd})

.control
set num_threads=1
op
let ibias_dc_ua = 1e6 * i(vibias)
print ibias_dc_ua

tran 1u 11m 0 10u uic
let ramp_ua = 1e6 * i(vibias)
wrdata ramp.txt ramp_ua

tran 1u 2.21m 0 10u
let dip_ua = 1e6 * i(vibias2)
wrdata dip.txt dip_ua
.endc

.end
