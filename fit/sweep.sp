* square-law sweep: ID against VGS of nfet_01v8_lvt and pfet_01v8_lvt, W = 4 um, five lengths

.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.temp 27

* SOURCES
* Vsweep sets VGS of the n-channel devices and, through Egate, VSG of the p-channel ones.
Vdd vdd 0 1.2
Vsweep gn 0 0
Egate vdd gp gn 0 1
Vdsn dn 0 0.5
Vdsp vdd dp 0.5

* N-CHANNEL
* Each 0 V source is turned so that its device's drain current reads positive.
Vn350 dn dn350 0
Vn500 dn dn500 0
Vn1000 dn dn1000 0
Vn2000 dn dn2000 0
Vn3000 dn dn3000 0
Xn350 dn350 gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1
Xn500 dn500 gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
Xn1000 dn1000 gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1
Xn2000 dn2000 gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1
Xn3000 dn3000 gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=3 nf=1

* P-CHANNEL
Vp350 dp350 dp 0
Vp500 dp500 dp 0
Vp1000 dp1000 dp 0
Vp2000 dp2000 dp 0
Vp3000 dp3000 dp 0
Xp350 dp350 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1
Xp500 dp500 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1
Xp1000 dp1000 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
Xp2000 dp2000 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1
Xp3000 dp3000 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=3 nf=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* RUN FOLDER
* The tables go to $FIT_RUN. A missing variable would send them to the root folder, so the
* run stops there.
setcs run = "$FIT_RUN"
strcmp blank "$run" ""
if $blank eq 0
  echo error: FIT_RUN is not set
  quit 1
end

* SWEEPS, one per |VDS|
foreach vds 0.45 0.5 0.55
  alter vdsn dc = $vds
  alter vdsp dc = $vds
  dc vsweep 0 1.2 0.005
  let vgs = v(gn)
  let id_l350 = i(vn350)
  let id_l500 = i(vn500)
  let id_l1000 = i(vn1000)
  let id_l2000 = i(vn2000)
  let id_l3000 = i(vn3000)
  setscale vgs
  wrdata $run/nfet_vds{$vds}.txt id_l350 id_l500 id_l1000 id_l2000 id_l3000
  unlet id_l350 id_l500 id_l1000 id_l2000 id_l3000
  let vsg = v(vdd) - v(gp)
  let id_l350 = i(vp350)
  let id_l500 = i(vp500)
  let id_l1000 = i(vp1000)
  let id_l2000 = i(vp2000)
  let id_l3000 = i(vp3000)
  setscale vsg
  wrdata $run/pfet_vds{$vds}.txt id_l350 id_l500 id_l1000 id_l2000 id_l3000
end

echo sweep done
quit 0
.endc

.end
