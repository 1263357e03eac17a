Follower M9 gate voltage with OUT at VDD/2 and 30 uA
* The run script writes corner.spice (models, temperature, vdd) into each run directory.
.include corner.spice

.param vcm={vdd/2} isink=30u

* SUPPLIES
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}

* M9 CANDIDATES
* Each gate is servoed until its source sits at vcm with isink drawn from it.
Xlvt_vss vdd g_lvt_vss s_lvt_vss 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 nf=1 m=8
Ilvt_vss s_lvt_vss 0 {isink}
Elvt_vss g_lvt_vss 0 vcm s_lvt_vss 1e5

Xlvt_out vdd g_lvt_out s_lvt_out s_lvt_out sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 nf=1 m=8
Ilvt_out s_lvt_out 0 {isink}
Elvt_out g_lvt_out 0 vcm s_lvt_out 1e5

Xlvt_wide vdd g_lvt_wide s_lvt_wide s_lvt_wide sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 nf=1 m=8
Ilvt_wide s_lvt_wide 0 {isink}
Elvt_wide g_lvt_wide 0 vcm s_lvt_wide 1e5

Xnvt3 vdd g_nvt3 s_nvt3 0 sky130_fd_pr__nfet_03v3_nvt W=5 L=0.5 nf=1 m=8
Invt3 s_nvt3 0 {isink}
Envt3 g_nvt3 0 vcm s_nvt3 1e5

Xnvt3_long vdd g_nvt3_long s_nvt3_long 0 sky130_fd_pr__nfet_03v3_nvt W=5 L=0.9 nf=1 m=8
Invt3_long s_nvt3_long 0 {isink}
Envt3_long g_nvt3_long 0 vcm s_nvt3_long 1e5

Xnvt5 vdd g_nvt5 s_nvt5 0 sky130_fd_pr__nfet_05v0_nvt W=5 L=0.9 nf=1 m=8
Invt5 s_nvt5 0 {isink}
Envt5 g_nvt5 0 vcm s_nvt5 1e5

* M5 AND M6 REFERENCES
* Both are diode-connected at the same current to read the saturation voltage
* that each needs on the M9 gate node.
Xm5 d_m5 d_m5 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 m=8
Im5 d_m5 0 {isink}

Xm6 d_m6 d_m6 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 m=20
Im6 vdd d_m6 {isink}

.control
set num_threads=1
op

echo "vdd $&v(vdd)"
echo "vdsat $&@m.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat] $&@m.xm6.msky130_fd_pr__nfet_01v8_lvt[vdsat]"

foreach device lvt_vss lvt_out lvt_wide nvt3 nvt3_long nvt5
  let gate = v(g_$device)
  let vgs = gate - v(s_$device)
  echo "gate $device $&gate $&vgs"
end

* FOLLOWER GAIN
* gmbs is left out where the body rides on the source.
foreach path xlvt_vss.msky130_fd_pr__nfet_01v8_lvt xnvt3.msky130_fd_pr__nfet_03v3_nvt xnvt3_long.msky130_fd_pr__nfet_03v3_nvt xnvt5.msky130_fd_pr__nfet_05v0_nvt
  let gm = @m.{$path}[gm]
  let gain = gm / (gm + @m.{$path}[gmbs] + @m.{$path}[gds])
  echo "gain $path $&gain"
end
foreach path xlvt_out.msky130_fd_pr__nfet_01v8_lvt xlvt_wide.msky130_fd_pr__nfet_01v8_lvt
  let gm = @m.{$path}[gm]
  let gain = gm / (gm + @m.{$path}[gds])
  echo "gain $path $&gain"
end
.endc

.end
