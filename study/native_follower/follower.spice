Follower M9 gate voltage with OUT at VDD/2, each candidate sunk by its own copy of M10 on the bias generator
* The run script writes corner.spice (kit sections, temperature, vdd) into each run directory.
.include corner.spice
.include ../../schematic/opamp_bias.spice

.param vcm={vdd/2}

* SUPPLIES
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}

* BIAS GENERATOR AND M8
XB vdd 0 nbias opamp_bias
Vibias nbias d8 0
XM8 d8 nbias 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 m=4 AD=1.14 AS=1.14 PD=8.57 PS=8.57

* M9 CANDIDATES
* Each gate is servoed until its source sits at vcm. The sink is a copy of M10 on NBIAS,
* with a 0 V source in its drain to read I9.
Xlvt_vss vdd g_lvt_vss s_lvt_vss 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 m=4 AD=1.14 AS=1.14 PD=8.57 PS=8.57
Vsink_lvt_vss s_lvt_vss k_lvt_vss 0
Xsink_lvt_vss k_lvt_vss nbias 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 m=24 AD=1.14 AS=1.14 PD=8.57 PS=8.57
Elvt_vss g_lvt_vss 0 vcm s_lvt_vss 1e5

Xlvt_out vdd g_lvt_out s_lvt_out s_lvt_out sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 m=4 AD=1.14 AS=1.14 PD=8.57 PS=8.57
Vsink_lvt_out s_lvt_out k_lvt_out 0
Xsink_lvt_out k_lvt_out nbias 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 m=24 AD=1.14 AS=1.14 PD=8.57 PS=8.57
Elvt_out g_lvt_out 0 vcm s_lvt_out 1e5

Xlvt_wide vdd g_lvt_wide s_lvt_wide s_lvt_wide sky130_fd_pr__nfet_01v8_lvt W=16 L=0.35 nf=1 m=4 AD=4.56 AS=4.56 PD=32.57 PS=32.57
Vsink_lvt_wide s_lvt_wide k_lvt_wide 0
Xsink_lvt_wide k_lvt_wide nbias 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 m=24 AD=1.14 AS=1.14 PD=8.57 PS=8.57
Elvt_wide g_lvt_wide 0 vcm s_lvt_wide 1e5

Xnvt3 vdd g_nvt3 s_nvt3 0 sky130_fd_pr__nfet_03v3_nvt W=4 L=0.5 nf=1 m=4 AD=1.14 AS=1.14 PD=8.57 PS=8.57
Vsink_nvt3 s_nvt3 k_nvt3 0
Xsink_nvt3 k_nvt3 nbias 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 m=24 AD=1.14 AS=1.14 PD=8.57 PS=8.57
Envt3 g_nvt3 0 vcm s_nvt3 1e5

Xnvt3_long vdd g_nvt3_long s_nvt3_long 0 sky130_fd_pr__nfet_03v3_nvt W=4 L=0.9 nf=1 m=4 AD=1.14 AS=1.14 PD=8.57 PS=8.57
Vsink_nvt3_long s_nvt3_long k_nvt3_long 0
Xsink_nvt3_long k_nvt3_long nbias 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 m=24 AD=1.14 AS=1.14 PD=8.57 PS=8.57
Envt3_long g_nvt3_long 0 vcm s_nvt3_long 1e5

Xnvt5 vdd g_nvt5 s_nvt5 0 sky130_fd_pr__nfet_05v0_nvt W=4 L=0.9 nf=1 m=4 AD=1.14 AS=1.14 PD=8.57 PS=8.57
Vsink_nvt5 s_nvt5 k_nvt5 0
Xsink_nvt5 k_nvt5 nbias 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 m=24 AD=1.14 AS=1.14 PD=8.57 PS=8.57
Envt5 g_nvt5 0 vcm s_nvt5 1e5

* SECOND STAGE
* M6 on NBIAS sets I2. A servo on M5's gate holds their drains at the gate of the nvt3
* candidate, so both run where they would in opamp_cd and vdsat is read at that point.
Xm5 n3 g5 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 m=2 AD=2.28 AS=2.28 PD=16.57 PS=16.57
Vm6 n3 d6 0
Xm6 d6 nbias 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 m=12 AD=1.14 AS=1.14 PD=8.57 PS=8.57
* The servo is held between the rails. Unbounded, source stepping settled at sf_cold with M5's
* gate hundreds of volts below VSS, where the model's gate current loads N3.
Bm5 g5 0 v = max(0, min({vdd}, 1e5 * (v(n3) - v(g_nvt3))))

.control
set num_threads=1
op

echo "vdd $&v(vdd)"
let ibias = i(vibias)
let i2 = i(vm6)
let stage = v(n3) - v(g_nvt3)
echo "bias $&ibias $&i2 $&stage"
echo "vdsat $&@m.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat] $&@m.xm6.msky130_fd_pr__nfet_01v8_lvt[vdsat]"

* GATE, SINK AND SERVO ERROR
foreach device lvt_vss lvt_out lvt_wide nvt3 nvt3_long nvt5
  let gate = v(g_$device)
  let vgs = gate - v(s_$device)
  let servo = v(s_$device) - v(vcm)
  let sink = i(vsink_$device)
  let sink_vdsat = @m.xsink_{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let sink_gds = @m.xsink_{$device}.msky130_fd_pr__nfet_01v8_lvt[gds]
  echo "gate $device $&gate $&vgs $&servo $&sink $&sink_vdsat $&sink_gds"
end

* FOLLOWER SMALL SIGNAL
* gmbs is printed as 0 where the body rides on the source.
foreach path xlvt_vss.msky130_fd_pr__nfet_01v8_lvt xnvt3.msky130_fd_pr__nfet_03v3_nvt xnvt3_long.msky130_fd_pr__nfet_03v3_nvt xnvt5.msky130_fd_pr__nfet_05v0_nvt
  let gm = @m.{$path}[gm]
  let gmbs = @m.{$path}[gmbs]
  let gds = @m.{$path}[gds]
  echo "small $path $&gm $&gmbs $&gds"
end
foreach path xlvt_out.msky130_fd_pr__nfet_01v8_lvt xlvt_wide.msky130_fd_pr__nfet_01v8_lvt
  let gm = @m.{$path}[gm]
  let gds = @m.{$path}[gds]
  echo "small $path $&gm 0 $&gds"
end
.endc

.end
