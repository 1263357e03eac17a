# Native follower study

In opamp_cd the native follower M9 (4 x (4/0.5) nfet_03v3_nvt, body on VSS) holds OUT at VDD/2 on the current I9 of M10, which is 24 x (4/3) nfet_01v8_lvt in the bias mirror. Its gate is N3, the drain node of M5 and M6, so the gate voltage sets what is left across M5 (VDD minus the gate) and across M6 (OUT + VGS9). We simulate each follower candidate with its drain on VDD, its own copy of M10 as the sink, and a high-gain servo on its gate that holds its source at vcm. NBIAS comes from the bias generator through M8, as in opamp_cd. M5 and M6 at opamp_cd's sizes are placed with M6 on NBIAS, so that both carry I2, and a second servo on M5's gate holds their common drain at the gate voltage of the nvt3 candidate. No ideal current source sets the current of any device.

The questions are how much each candidate leaves M5 and M6 at the 1.08 V corners, and how far VGS of M9 goes below zero.

## Devices

| label | device | body | segments x (W/L in um) | role |
|---|---|---|---|---|
| lvt_vss | nfet_01v8_lvt | VSS | 4 x (4 / 0.5) | candidate |
| lvt_out | nfet_01v8_lvt | OUT | 4 x (4 / 0.5) | candidate |
| lvt_wide | nfet_01v8_lvt | OUT | 4 x (16 / 0.35) | candidate |
| nvt3 | nfet_03v3_nvt | VSS | 4 x (4 / 0.5) | candidate, M9 as drawn |
| nvt3_long | nfet_03v3_nvt | VSS | 4 x (4 / 0.9) | candidate |
| nvt5 | nfet_05v0_nvt | VSS | 4 x (4 / 0.9) | candidate |
| M10 copy | nfet_01v8_lvt | VSS | 24 x (4 / 3) | sink of each candidate, gate on NBIAS |
| M8 | nfet_01v8_lvt | VSS | 4 x (4 / 3) | diode fed by the generator |
| M5 | pfet_01v8_lvt | VDD | 2 x (8 / 1) | second stage |
| M6 | nfet_01v8_lvt | VSS | 12 x (4 / 3) | second stage, gate on NBIAS |
| XB | opamp_bias | | | the generator, included from schematic/opamp_bias.spice |

The sizes were chosen as follows:
- Every candidate has the 4 segments and 16 um of total width of M9, so that all of them run at the same current density (1.03 to 1.43 uA/um over the corners). lvt_vss and lvt_out use M9's 4/0.5 segment. lvt_wide is four times wider at the project's 0.35 um minimum length and shows how much width alone can buy.
- The combined models evaluate nfet_03v3_nvt for L from 0.5 to 0.908 um and nfet_05v0_nvt from 0.9 um up. 4/0.9 is not one of the fixed nfet_03v3_nvt bins that M9 may take (`lattice junctions` refuses it), so nvt3_long shows the effect of length and is no option for M9.
- AD, AS, PD and PS are those that `lattice junctions` prints for the nfet_01v8_lvt, pfet_01v8_lvt and 4/0.5 nfet_03v3_nvt segments. nvt3_long and nvt5, which it does not cover, take the same 0.285 um diffusion extension.
- The nfet_01v8_lvt model is a four-terminal subcircuit, so the body can be tied to OUT in simulation. The p-well to deep n-well junction of the drawn device is not in the model and is left out.
- A 0 V source in the drain of each M10 copy reads I9. All six copies share the gate voltage and have VDS = vcm, so they carry the same I9.

## Running

```
study/native_follower/run.sh /tmp/runs/native_follower_cd4
```

The script runs ngspice once per corner with one thread (`set num_threads=1`, OMP_NUM_THREADS=1, `set rndseed=1`), in its own directory under the given one (build/native_follower by default). It writes figures.txt, table.txt and warnings.txt there, and run.log in each corner's directory. The sweep takes about 11 s.

| corner | process | VDD (V) | temp (C) | R and C |
|---|---|---|---|---|
| tt | tt | 1.20 | 27 | nominal |
| ss_cold | ss | 1.08 | -40 | high |
| ss_hot | ss | 1.08 | 125 | high |
| ff_cold | ff | 1.32 | -40 | low |
| ff_hot | ff | 1.32 | 125 | low |
| sf_cold | sf | 1.08 | -40 | high |
| fs_hot | fs | 1.32 | 125 | low |

The generator's resistors (res_high_po_0p35) set IBIAS and must follow the R column. The plain process sections of the combined library hold resistors and capacitors at nominal, so they are not enough. run.sh therefore includes the kit's parameter, model, corner and rescap files one by one, in the same order as the generator study (Bias generator of the op amp, Corners and crossings).

A corner fails, and run.sh exits 1 once every corner has been tried, when any of these occurs:
- a kit file is missing, or ngspice exits non-zero
- the log has a line with error, abort, singular, iteration limit, failed source stepping, transient op or too small
- a figure line is missing, repeated or not a number
- a servo is off its target by more than 1 mV
- IBIAS is below 1 uA, so the generator has not started
- the six M10 copies differ by more than 0.1 %

A failed gmin stepping is written to warnings.txt and does not fail the corner, because ngspice then goes on to source stepping. The transient operating point that ngspice falls back on after that fails the corner, because it stops after a fixed 10 us whether or not the circuit has settled.

## Results

Every figure below comes from `taskset -c 0,1 study/native_follower/run.sh /tmp/runs/native_follower_cd4`, run on Sat Dec 26 02:42 UTC 2026 with ngspice-45 and the sky130A combined models. It exited 0. No log reported an error. Dynamic and true gmin stepping failed at ss_cold, where ngspice found the operating point by source stepping. The other corners converged directly.

Currents from the generator. IBIAS agrees at every corner with the table in Bias generator of the op amp, Corners and crossings.

| corner | IBIAS (uA) | I2 (uA) | I9 (uA) | vdsat of M6 and M10 (V) |
|---|---|---|---|---|
| tt | 3.02 | 9.06 | 18.43 | 0.074 |
| ss_cold | 2.76 | 8.26 | 16.55 | 0.057 |
| ss_hot | 2.97 | 8.82 | 18.03 | 0.097 |
| ff_cold | 3.26 | 9.88 | 20.06 | 0.060 |
| ff_hot | 3.64 | 10.85 | 22.40 | 0.103 |
| sf_cold | 2.73 | 8.09 | 16.52 | 0.057 |
| fs_hot | 3.74 | 11.24 | 22.86 | 0.104 |

Gate voltage of each candidate with its source at VDD/2 (V):

| corner | VDD | lvt_vss | lvt_out | lvt_wide | nvt3 | nvt3_long | nvt5 |
|---|---|---|---|---|---|---|---|
| tt | 1.20 | 1.240 | 1.149 | 1.077 | 0.474 | 0.755 | 0.885 |
| ss_cold | 1.08 | 1.233 | 1.150 | 1.092 | 0.532 | 0.768 | 0.896 |
| ss_hot | 1.08 | 1.148 | 1.063 | 0.972 | 0.351 | 0.643 | 0.765 |
| ff_cold | 1.32 | 1.323 | 1.226 | 1.164 | 0.568 | 0.847 | 0.980 |
| ff_hot | 1.32 | 1.244 | 1.143 | 1.048 | 0.366 | 0.726 | 0.853 |
| sf_cold | 1.08 | 1.171 | 1.089 | 1.027 | 0.424 | 0.675 | 0.812 |
| fs_hot | 1.32 | 1.308 | 1.207 | 1.114 | 0.496 | 0.825 | 0.941 |

Headroom for M5 (VDD minus the gate voltage, V), next to the vdsat that M5 and M6 need at I2:

| corner | M5 vdsat | M6 vdsat | lvt_vss | lvt_out | lvt_wide | nvt3 | nvt3_long | nvt5 |
|---|---|---|---|---|---|---|---|---|
| tt | 0.143 | 0.074 | -0.040 | 0.051 | 0.123 | 0.726 | 0.445 | 0.315 |
| ss_cold | 0.110 | 0.057 | -0.153 | -0.070 | -0.012 | 0.548 | 0.312 | 0.184 |
| ss_hot | 0.167 | 0.097 | -0.068 | 0.017 | 0.108 | 0.729 | 0.437 | 0.315 |
| ff_cold | 0.130 | 0.060 | -0.003 | 0.094 | 0.156 | 0.752 | 0.473 | 0.340 |
| ff_hot | 0.195 | 0.103 | 0.076 | 0.177 | 0.272 | 0.954 | 0.594 | 0.467 |
| sf_cold | 0.103 | 0.057 | -0.091 | -0.009 | 0.053 | 0.656 | 0.405 | 0.268 |
| fs_hot | 0.208 | 0.104 | 0.012 | 0.113 | 0.206 | 0.824 | 0.495 | 0.379 |

M9 as drawn (nvt3), with M6's drain on its gate (V):

| corner | VGS9 | M6 VDS (OUT + VGS9) | M6 vdsat | M6 VDS minus vdsat |
|---|---|---|---|---|
| tt | -0.126 | 0.474 | 0.074 | 0.400 |
| ss_cold | -0.008 | 0.532 | 0.057 | 0.475 |
| ss_hot | -0.189 | 0.351 | 0.097 | 0.254 |
| ff_cold | -0.092 | 0.568 | 0.060 | 0.508 |
| ff_hot | -0.294 | 0.366 | 0.103 | 0.263 |
| sf_cold | -0.116 | 0.424 | 0.057 | 0.367 |
| fs_hot | -0.164 | 0.496 | 0.104 | 0.392 |

Follower gain gm / (gm + gmbs + gds + gds of the M10 copy) over the seven corners, with gmbs left out where the body is on OUT:

| label | gain | in dB |
|---|---|---|
| lvt_vss | 0.862 to 0.874 | -1.29 to -1.17 |
| lvt_out | 0.980 to 0.982 | -0.18 to -0.16 |
| lvt_wide | 0.976 to 0.978 | -0.21 to -0.19 |
| nvt3 | 0.819 to 0.881 | -1.73 to -1.10 |
| nvt3_long | 0.815 to 0.833 | -1.78 to -1.59 |
| nvt5 | 0.839 to 0.845 | -1.52 to -1.46 |

## Conclusions

- An nfet_01v8_lvt follower still can't hold OUT at VDD/2 at 1.08 V on the lower currents. At ss_cold the body-on-OUT device leaves M5 -70 mV at M9's size and -12 mV at four times the width, where M5 needs 110 mV. ss_hot and sf_cold are short as well, and at tt only the wide device clears M5's vdsat.
- M9 as drawn keeps at least 0.548 V across M5 (ss_cold, vdsat 0.110 V) and at least 0.351 V across M6 (ss_hot, vdsat 0.097 V) at every corner.
- VGS9 is negative at all seven corners, from -0.008 V at ss_cold to -0.294 V at ff_hot. M6's margin is smallest at ss_hot (0.254 V above vdsat) and ff_hot (0.263 V). With I9 held by M10, that margin is about how far OUT can fall below vcm before M6 leaves saturation at those corners. Four segments in place of the first table's ten raise VGS9 by 32 to 58 mV, which opamp_cd takes for M6's drain at ff_hot and 1.08 V.
- The native follower passes 0.82 to 0.88 of the signal, so 1.1 to 1.7 dB comes off the op amp's DC gain, against about 0.2 dB for the body-on-OUT device. At M9's short length gds is as large as gmbs (32.8 and 28.1 uS against a gm of 370 uS at tt), so half of that loss comes from the drain.
- nvt3_long and nvt5 leave M5 less than M9 does (at least 0.312 V and 0.184 V, both at ss_cold), and their gain (0.815 to 0.845) lies inside or below M9's range, so neither is better.

## Not covered

The first stage is replaced by the servo on M5's gate, so N2, the Miller loop and the op amp's own DC operating point were not simulated. Mismatch, extraction, the follower's pole with the 2 pF load, supply rejection and the output swing were not simulated either. The six M10 copies, M6 and M8 share one generator, which carries their gates at DC only.
