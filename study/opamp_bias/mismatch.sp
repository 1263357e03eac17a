* bias generator mismatch sample: IBIAS of 100 generators, each into its own M8 diode, at tt with mismatch
.include corner.spice
.include generator.spice

* Every instance of the kit's devices draws its own mismatch while the netlist is read, so
* the seed is a netlist option that corner.spice sets.

* ONE SAMPLE, BANKS OF 10
.subckt sample vdd
X1 vdd 0 nbias opamp_bias
Vibias nbias d8 0
XM8 d8 nbias 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 m=4
.ends

.subckt bank vdd
X0 vdd sample
X1 vdd sample
X2 vdd sample
X3 vdd sample
X4 vdd sample
X5 vdd sample
X6 vdd sample
X7 vdd sample
X8 vdd sample
X9 vdd sample
.ends

XB0 vdd bank
XB1 vdd bank
XB2 vdd bank
XB3 vdd bank
XB4 vdd bank
XB5 vdd bank
XB6 vdd bank
XB7 vdd bank
XB8 vdd bank
XB9 vdd bank
Vdd vdd 0 {vdd}

.control
set num_threads=1
op
foreach bank 0 1 2 3 4 5 6 7 8 9
  foreach sample 0 1 2 3 4 5 6 7 8 9
    let ibias_ua = 1e6 * i(v.xb{$bank}.x{$sample}.vibias)
    echo "sample $bank$sample $&ibias_ua"
  end
end
.endc

.end
