* mismatch sample: VGS of 200 diode-connected nfet_01v8_lvt and pfet_01v8_lvt per length, W = 4 um

.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt_mm
.temp 27

* Every instance of the kit's devices draws its own mismatch while the netlist is read, so
* the seed is a netlist option. A seed set in the control block comes too late.
.options seed=1

* DIODES, 2 uA each
.subckt ndiode l=1
X1 g g 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l={l} nf=1
I1 0 g 2u
.ends

.subckt pdiode vdd l=1
X1 g g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l={l} nf=1
I1 g 0 2u
.ends

* BANKS OF 10 AND 200
.subckt nbank10 l=1
X0 ndiode l={l}
X1 ndiode l={l}
X2 ndiode l={l}
X3 ndiode l={l}
X4 ndiode l={l}
X5 ndiode l={l}
X6 ndiode l={l}
X7 ndiode l={l}
X8 ndiode l={l}
X9 ndiode l={l}
.ends

.subckt pbank10 vdd l=1
X0 vdd pdiode l={l}
X1 vdd pdiode l={l}
X2 vdd pdiode l={l}
X3 vdd pdiode l={l}
X4 vdd pdiode l={l}
X5 vdd pdiode l={l}
X6 vdd pdiode l={l}
X7 vdd pdiode l={l}
X8 vdd pdiode l={l}
X9 vdd pdiode l={l}
.ends

.subckt nbank200 l=1
X0 nbank10 l={l}
X1 nbank10 l={l}
X2 nbank10 l={l}
X3 nbank10 l={l}
X4 nbank10 l={l}
X5 nbank10 l={l}
X6 nbank10 l={l}
X7 nbank10 l={l}
X8 nbank10 l={l}
X9 nbank10 l={l}
X10 nbank10 l={l}
X11 nbank10 l={l}
X12 nbank10 l={l}
X13 nbank10 l={l}
X14 nbank10 l={l}
X15 nbank10 l={l}
X16 nbank10 l={l}
X17 nbank10 l={l}
X18 nbank10 l={l}
X19 nbank10 l={l}
.ends

.subckt pbank200 vdd l=1
X0 vdd pbank10 l={l}
X1 vdd pbank10 l={l}
X2 vdd pbank10 l={l}
X3 vdd pbank10 l={l}
X4 vdd pbank10 l={l}
X5 vdd pbank10 l={l}
X6 vdd pbank10 l={l}
X7 vdd pbank10 l={l}
X8 vdd pbank10 l={l}
X9 vdd pbank10 l={l}
X10 vdd pbank10 l={l}
X11 vdd pbank10 l={l}
X12 vdd pbank10 l={l}
X13 vdd pbank10 l={l}
X14 vdd pbank10 l={l}
X15 vdd pbank10 l={l}
X16 vdd pbank10 l={l}
X17 vdd pbank10 l={l}
X18 vdd pbank10 l={l}
X19 vdd pbank10 l={l}
.ends

* ONE BANK PER LENGTH
Vdd vdd 0 1.2
Xn350 nbank200 l=0.35
Xn500 nbank200 l=0.5
Xn1000 nbank200 l=1
Xn2000 nbank200 l=2
Xn3000 nbank200 l=3
Xp350 vdd pbank200 l=0.35
Xp500 vdd pbank200 l=0.5
Xp1000 vdd pbank200 l=1
Xp2000 vdd pbank200 l=2
Xp3000 vdd pbank200 l=3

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

op

* GATE VOLTAGES
* Every entry starts at -1, so a gate that was not read leaves a negative value.
foreach bank n350 n500 n1000 n2000 n3000
  let vgs = vector(200) * 0 - 1
  let k = 0
  foreach tens 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
    foreach ones 0 1 2 3 4 5 6 7 8 9
      let vgs[k] = v(x{$bank}.x{$tens}.x{$ones}.g)
      let k = k + 1
    end
  end
  let vgs_$bank = vgs
end

foreach bank p350 p500 p1000 p2000 p3000
  let vgs = vector(200) * 0 - 1
  let k = 0
  foreach tens 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
    foreach ones 0 1 2 3 4 5 6 7 8 9
      let vgs[k] = v(vdd) - v(x{$bank}.x{$tens}.x{$ones}.g)
      let k = k + 1
    end
  end
  let vgs_$bank = vgs
end

* TABLES
setplot new
let sample = vector(200)
let vgs_l350 = op1.vgs_n350
let vgs_l500 = op1.vgs_n500
let vgs_l1000 = op1.vgs_n1000
let vgs_l2000 = op1.vgs_n2000
let vgs_l3000 = op1.vgs_n3000
wrdata $run/nfet_mismatch.txt vgs_l350 vgs_l500 vgs_l1000 vgs_l2000 vgs_l3000
let vsg_l350 = op1.vgs_p350
let vsg_l500 = op1.vgs_p500
let vsg_l1000 = op1.vgs_p1000
let vsg_l2000 = op1.vgs_p2000
let vsg_l3000 = op1.vgs_p3000
wrdata $run/pfet_mismatch.txt vsg_l350 vsg_l500 vsg_l1000 vsg_l2000 vsg_l3000

echo mismatch done
quit 0
.endc

.end
