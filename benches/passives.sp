* passives bench: capacitance of the MIM capacitor and resistance of the poly resistor

* MIM CAPACITOR
* The bottom plate's 0 V source carries only the current through the plates, not that of the
* top plate's wiring to the substrate.
X1 top1 bot1 mim_m3_w12100_l12100_2x2
Vtop top1 0 dc 0 ac 1
Vbot bot1 0 0

* POLY RESISTOR
X2 a2 b2 0 res_hpo_w350_l3050_s2
Va a2 0 {vdd}
Vb b2 0 0

* SECOND SIZES
X3 top3 bot3 mim_m3_w8000_l6000_1x2
Vtop3 top3 0 dc 0 ac 1
Vbot3 bot3 0 0
X4 a4 b4 0 res_hpo_w690_l5000_s4
Va4 a4 0 {vdd}
Vb4 b4 0 0

.control
set num_threads=1
op
let resistance_kohm = 1e-3 * v(a2) / i(vb)
let small_resistance_kohm = 1e-3 * v(a4) / i(vb4)
print resistance_kohm
print small_resistance_kohm

ac lin 1 1e6 1e6
let capacitance_pf = 1e12 * imag(i(vbot)) / (2 * pi * 1e6)
let small_capacitance_pf = 1e12 * imag(i(vbot3)) / (2 * pi * 1e6)
print capacitance_pf
print small_capacitance_pf
.endc

.end
