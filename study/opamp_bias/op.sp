* bias generator operating point: drain-source voltage, saturation voltage and small-signal figures of every device
.include corner.spice
.include generator.spice

X1 vdd 0 nbias opamp_bias
Vibias nbias d8 0
XM8 d8 nbias 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 m=4
Vdd vdd 0 {vdd}

.control
set num_threads=1
op
foreach device xmb1.msky130_fd_pr__nfet_01v8_lvt xmb2_1.msky130_fd_pr__nfet_01v8_lvt xmb3_1.msky130_fd_pr__pfet_01v8_lvt xmb4_1.msky130_fd_pr__pfet_01v8_lvt xmb5.msky130_fd_pr__nfet_01v8_lvt xmb6_1.msky130_fd_pr__pfet_01v8_lvt xmb7_1.msky130_fd_pr__pfet_01v8_lvt xmb8_1.msky130_fd_pr__nfet_01v8_lvt xmb9_1.msky130_fd_pr__nfet_01v8_lvt xmb10_1.msky130_fd_pr__nfet_01v8_lvt xmb11_1.msky130_fd_pr__pfet_01v8_lvt xmb12_1.msky130_fd_pr__pfet_01v8_lvt xmb13.msky130_fd_pr__pfet_01v8_lvt xmb14.msky130_fd_pr__pfet_01v8_lvt xmb15.msky130_fd_pr__nfet_01v8_lvt xmb16.msky130_fd_pr__nfet_01v8_lvt
  let vds = abs(@m.x1.{$device}[vds])
  let vdsat = abs(@m.x1.{$device}[vdsat])
  let id = abs(@m.x1.{$device}[id])
  let gm = @m.x1.{$device}[gm]
  let gds = @m.x1.{$device}[gds]
  let cgg = @m.x1.{$device}[cgg]
  echo "device $device $&vds $&vdsat $&id $&gm $&gds $&cgg"
end
let ibias_ua = 1e6 * i(vibias)
* MB9 is four segments
let r2_ohm = (v(vdd) - v(x1.r)) / (4 * @m.x1.xmb9_1.msky130_fd_pr__nfet_01v8_lvt[id])
print ibias_ua
print r2_ohm
.endc

.end
