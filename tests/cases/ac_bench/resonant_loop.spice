* toy op amp of ideal elements whose loop gain crosses 0 dB near 5 MHz with a wide margin and rises
* above 0 dB again at a 50 MHz resonance (Q of 20), as a follower inside a Miller loop can

.subckt opamp VDD VSS INP INN OUT
Egain a VSS INP INN 1000
Rpole a b 1e6
Cpole b VSS 30e-12
Ebuffer c VSS b VSS 1
Rres c d 159
Lres d e 10.13e-6
Cres e VSS 1e-12
Eout f VSS e VSS 1
Rout f OUT 1
.ends opamp
