* toy op amp of ideal elements for the slow-ramp and brown-out benches, whose supply current is worked out by hand

.subckt opamp VDD VSS INP INN OUT
* DC LOAD
Rbase VDD VSS {base_ohm}

* CURRENTS THAT LAG VDD
* Glag follows VDD through one RC pole, Glead follows the pole's shortfall
Ecopy copy VSS VDD VSS 1
Rlag copy lag 1e6
Clag lag VSS {lag_tau / 1e6}
Glag VDD VSS lag VSS {lag_siemens}
Glead VDD VSS copy lag {lead_siemens}

* FOLLOWER
Eout OUT VSS INP VSS 1
.ends opamp
