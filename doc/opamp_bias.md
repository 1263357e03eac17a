# Bias generator of the op amp

The generator feeds IBIAS into the M8 diode of the op amp's bias mirror (4 x 4/3). It sums a PTAT current from a weak-inversion beta multiplier and a CTAT current from a
VSG/R loop, both set by res_high_po strips of one width and one length, and it has a start-up
branch that acts at DC. The schematic is `schematic/opamp_bias.spice` (subcircuit `opamp_bias`,
ports VDD, VSS and NBIAS, the M8 gate), written by `schematic/opamp_bias.py` with one instance
line per drawn segment (XMB2_1 to XMB2_8 for MB2) and each segment's drawn AD, AS, PD and PS from
`lattice junctions`. At tt it gives 3.022 uA and draws 4.48 uA in all. The
first cut's M8 of 2 x 4/3 took 3.024 uA, the value on which the bias_current band was set.

## Circuit

The beta multiplier is the 1:8 pair MB1 and MB2 with RB1 in MB2's source, under the p-channel
mirror MB3 and MB4. Its current is the pair's VGS difference over RB1, 66.4 mV over 286 kohm at
tt, which is nUT ln 8 with n = 1.24. MB5 copies it into node H as the bias of the sensor MB6.

The CTAT loop holds MB6's VSG across RB2, which runs from VDD to node R. MB6 drives H, MB7 turns
H into a current, and the diode MB8 with its 1:2 copy MB9 sinks RB2's current from R. The
current through RB2 is VSG6/R2, 0.491 uA at tt. H is the loop's high-impedance node and carries
its dominant pole, the MOS capacitor MB10 of 1,200 um2 of gate (finding 20 of "Design review of the
plan").

The output adds ten copies of MB4's current (MB11, 2.33 uA at tt) and three of MB7's (MB12,
0.69 uA) on NBIAS.

The start-up branch is MB13 to MB16. With the loop off, VN is low, the long p-channel pair
MB13 and MB14 pulls X up and MB16 pulls VP down, which turns on the p-channel mirror. Once the
loop runs, MB15 (a copy of MB1) sinks far more than the 27 nA that MB13 and MB14 can source, X
falls to 4 mV and MB16 is off. Nothing in the branch depends on an edge of VDD.

| device | type | segments x (W/L in um) | role | ID at tt (uA) |
|---|---|---|---|---|
| MB1 | nfet_01v8_lvt | 1 x (8 / 4) | beta multiplier, diode | 0.233 |
| MB2 | nfet_01v8_lvt | 8 x (8 / 4) | beta multiplier, RB1 in its source | 0.232 |
| MB3, MB4 | pfet_01v8_lvt | 2 x (2 / 8) each | beta multiplier mirror, MB4 diode | 0.233, 0.232 |
| MB5 | nfet_01v8_lvt | 1 x (8 / 4) | sensor bias | 0.240 |
| MB6 | pfet_01v8_lvt | 2 x (2 / 4) | VSG sensor | 0.240 |
| MB7 | pfet_01v8_lvt | 2 x (2 / 8) | CTAT loop | 0.231 |
| MB8, MB9 | nfet_01v8_lvt | 2 and 4 x (1 / 2) | CTAT loop mirror, MB8 diode | 0.231, 0.491 |
| MB10 | nfet_01v8_lvt | 12 x (10 / 10) | MOS capacitor on H, 8.4 pF at tt | |
| MB11 | pfet_01v8_lvt | 20 x (2 / 8) | PTAT output | 2.329 |
| MB12 | pfet_01v8_lvt | 6 x (2 / 8) | CTAT output | 0.693 |
| MB13, MB14 | pfet_01v8_lvt | 1 x (0.42 / 20) each, in series | start-up pull-up | 0.027 |
| MB15 | nfet_01v8_lvt | 1 x (8 / 4) | start-up sink | 0.027 |
| MB16 | nfet_01v8_lvt | 1 x (0.42 / 1) | start-up switch | 0 |
| RB1 | res_high_po_0p35 | 6 x 47 um in series | PTAT resistor, 286.4 kohm at tt | 0.232 |
| RB2 | res_high_po_0p35 | 22 x 47 um in series | CTAT resistor, 1050 kohm at tt | 0.491 |

Every transistor is an LVT device with L of 0.35 um or more. A device of several segments is
written as repeated instances and never with m, because the kit's mismatch terms scale with the
subcircuit's `mult` parameter and not with m. In a one-off run (60 diodes of nfet_01v8_lvt 8/4
at 1 uA, tt, seed 3, 2026-12-25 16:06) m=8 gave a VGS sigma of 0.88 mV, the same as one segment,
and eight repeated instances gave 0.37 mV. The resistors are subcircuits of
segments in series (`res_hpo_w350_l47000_s6` and `res_hpo_w350_l47000_s22`), in the form that
the poly_res primitive draws. The mirrors are written in the segments that their gallery cells draw
(2/8 for MB3, MB4, MB7, MB11 and MB12, 1/2 for MB8 and MB9), two segments at least for each device,
because a device of one segment can't share its centroid with another. The p-channel mirrors are 8 um long because at L = 1 um the drain
voltage of the diode and of its copies differ by up to 0.7 V at 1.32 V, and DIBL then moved the
PTAT current by 11 % between ff_hot and fs_hot.

## Why the sensor is a p-channel device

Both parts of IBIAS go as 1/R, and the corner table puts high R with ss and sf and low R with
ff and fs. R alone moves IBIAS from 0.87 to 1.19 times tt. What is left of the 0.8 to 1.3 band
must hold process and temperature. In these models the n-channel device is slow at ss and fast
at sf, and the p-channel device is slow at both ss and sf. A p-channel VSG is therefore high
wherever R is high and low wherever R is low, so the CTAT part leans against R at all seven
corners. An n-channel sensor (a first version of this design) leans the wrong way at sf_cold
and fs_hot and gave 0.833 to 1.259 over the corners and crossings, against 0.885 to 1.251 here.

The weights were then chosen so that the worst corner or crossing sits as far inside the band
as it can. The CTAT part is about a quarter of IBIAS at tt. A larger share flattens the seven
corners further (0.93 to 1.12 with about 40 %) but pushes the crossings out of the band, because
there the process leans with R.

## Corners and crossings

From `python3 study/opamp_bias/run.py` (run given under Runs). The crossings are built from the
kit's own parameter and resistor files in the same way as signoff's corners.

| corner | process | VDD (V) | temp (C) | R and C | IBIAS (uA) | over tt | supply (uA) |
|---|---|---|---|---|---|---|---|
| tt | tt | 1.20 | 27 | nominal | 3.022 | 1.000 | 4.477 |
| ss_cold | ss | 1.08 | -40 | high | 2.758 | 0.913 | 4.235 |
| ss_hot | ss | 1.08 | 125 | high | 2.974 | 0.984 | 4.267 |
| ff_cold | ff | 1.32 | -40 | low | 3.260 | 1.079 | 4.941 |
| ff_hot | ff | 1.32 | 125 | low | 3.639 | 1.204 | 5.194 |
| sf_cold | sf | 1.08 | -40 | high | 2.730 | 0.904 | 4.224 |
| fs_hot | fs | 1.32 | 125 | low | 3.735 | 1.236 | 5.263 |
| crossing: ss, -40 C, low R | ss | 1.08 | -40 | low | 3.780 | 1.251 | 5.803 |
| crossing: ff, 125 C, 1.08 V | ff | 1.08 | 125 | low | 3.590 | 1.188 | 5.054 |
| crossing: ff, 125 C, high R | ff | 1.32 | 125 | high | 2.676 | 0.885 | 3.841 |

Every corner and all three crossings lie inside 0.8 to 1.3. The closest is the crossing at ss,
-40 C and low R, 3.8 % under the upper bound. The supply current, IBIAS included, is at most
5.26 uA at the corners (fs_hot) and 5.80 uA at the crossings, under the 6 uA budget. The row
bias_current of `signoff/opamp.toml` holds IBIAS between 2.42 and 3.93 uA, which is 0.8 and 1.3
times the 3.024 uA of tt rounded inwards.

## Start-up

The slow-ramp bench ramps VDD from 0 over 10 ms with every node at 0 V and reads IBIAS at
11 ms. The brown-out bench starts in the running state, takes VDD to 0.2 V from 100 to 210 us
and back over 1 ms, and reads IBIAS at 2.21 ms. Both print how far IBIAS ends from the DC value
of the same corner. Without the branch, the schematic is the one that
`tests/faults/startup_removed.patch` gives.

| corner | ramp end error (%), with / without the branch | ramp reaches 99 % at (ms), with / without | brown-out end error (%), with / without | IBIAS at the bottom of the dip (nA) |
|---|---|---|---|---|
| tt | 0.0006 / 0.0009 | 7.89 / 7.87 | 0.0086 / 0.0073 | 0.94 |
| ss_cold | 0.0002 / 84.8 | 8.18 / never | 0.0010 / 0.0008 | 0.03 |
| ss_hot | 0.0003 / 0.0004 | 8.27 / 8.27 | 0.0040 / 0.0040 | 12.3 |
| ff_cold | 0.0005 / 92.0 | 7.58 / never | 0.0071 / 0.0069 | 0.069 |
| ff_hot | 0.0005 / 0.0004 | 8.62 / 8.61 | 0.0032 / 0.0029 | 42.5 |
| sf_cold | 0.0004 / 82.9 | 8.59 / never | 0.0022 / 0.0089 | 0.03 |
| fs_hot | 0.0004 / 0.0003 | 8.71 / 8.71 | 0.0025 / 0.0023 | 15.1 |
| crossing: ss, -40 C, low R | 0.0001 / 85.0 | 8.44 / never | 0.0002 / 0.0005 | -0.13 |
| crossing: ff, 125 C, 1.08 V | 0.0003 / 0.0003 | 8.56 / 8.56 | 0.0023 / 0.0022 | 42.5 |
| crossing: ff, 125 C, high R | 0.0003 / 0.0002 | 8.69 / 8.67 | 0.0027 / 0.0024 | 42.3 |

With the branch the generator reaches 99 % of IBIAS before the ramp ends at every corner, with
VDD between 0.88 V (ss_cold) and 1.15 V (fs_hot), and ends within 0.0086 % of its DC value in
both benches. The benches save only IBIAS and take at most a 50 us step. With every vector saved
and a 10 us step the same ends read within 0.0003 %, and the times to 99 % were the same.

Without the branch the loop still starts during the ramp at 27 C and 125 C. The mirror's
subthreshold current lifts VN as VDD rises, and once it is large enough the positive feedback of
the beta multiplier takes over. At tt, 5 ms into the ramp, VN is at 54 mV and IBIAS at 0.24 uA;
at ss_cold it is 17 mV and 1.6 nA, and the loop is still off 1 ms after the ramp. The same
happens at ff_cold, sf_cold and the cold crossing, so the fault startup_removed_ramp fails
bias_slow_ramp at every -40 C corner. Those two probes ran before the segments carried their
drawn junctions and the p-channel mirrors were split into 2 um segments. With both, the loop
without its branch reaches 99 % at tt at 7.87 ms of the ramp, against 8.31 ms before, and at
-40 C it still stays off.

The brown-out does not catch the same fault at any corner. At ss_cold, 95 us into the dip, VDD
is 0.2 V but VN still holds 0.28 V and NBIAS 0.21 V: the gate charge of MB1, MB2, MB5 and MB15
has no path to discharge at that supply but subthreshold current. The loop never reaches its
zero state, and it follows VDD back up without help.

### Longer and deeper dips

Three more dips were tried on the schematic at the seven corners, with the branch and without
it (`python3 study/opamp_bias/run.py --dips`, run given under Runs). Each starts at 100 us,
falls in 10 us and returns over 1 ms, as in the brown-out bench, and IBIAS is read 1 ms after
VDD settles. VN is read without the branch at the end of the dip.

| corner | DC IBIAS (uA) | 1 ms at 0.2 V, with / without (uA) | VN (mV) | 100 us at 0 V, with / without (uA) | VN (mV) | 10 ms at 0 V, with / without (uA) | VN (mV) |
|---|---|---|---|---|---|---|---|
| tt | 3.022 | 3.022 / 3.022 | 152 | 3.022 / 3.022 | 144 | 3.022 / 0.172 | 10 |
| ss_cold | 2.758 | 2.760 / 2.758 | 217 | 2.759 / 2.761 | 274 | 2.759 / 0.425 | 154 |
| ss_hot | 2.974 | 2.974 / 2.974 | 138 | 2.974 / 2.974 | 38 | 2.974 / 2.974 | 0 |
| ff_cold | 3.260 | 3.260 / 3.258 | 182 | 3.258 / 3.260 | 204 | 3.259 / 0.265 | 81 |
| ff_hot | 3.639 | 3.639 / 3.638 | 174 | 3.639 / 3.638 | 0 | 3.639 / 3.638 | 0 |
| sf_cold | 2.730 | 2.728 / 2.657 | 170 | 2.730 / 2.733 | 230 | 2.735 / 0.473 | 110 |
| fs_hot | 3.735 | 3.735 / 3.735 | 190 | 3.735 / 3.735 | 0 | 3.735 / 3.735 | 0 |

With the branch every dip ends within 0.164 % of the DC value (sf_cold, 10 ms at 0 V). Without
it the outcome depends on the temperature and on the charge that the dip leaves on the gates.

- At 125 C the generator restarts after every dip, as it does during the slow ramp, because
  the mirror's subthreshold current lifts VN once VDD returns. VN falls to 38 mV or less in
  both dips to 0 V there.
- 1 ms at 0.2 V leaves VN at 138 to 217 mV, and the loop restarts at every corner. At sf_cold
  it is still 2.7 % short of its DC value 1 ms after VDD settles.
- 100 us at 0 V leaves VN at 144 mV (tt) to 274 mV (ss_cold), and the loop restarts at every
  corner.
- 10 ms at 0 V leaves VN at 10 mV at tt and 81 to 154 mV at -40 C. 1 ms after VDD settles
  IBIAS is 0.17 to 0.47 uA at tt, ss_cold, ff_cold and sf_cold, a sixth of its DC value or
  less.

The third dip is now the bench `benches/opamp_bias/long_brownout.sp` and the row
bias_long_brownout, and the fault startup_removed_brownout plants the patch against that row.
The bench takes the DC value of IBIAS from the first point of its run, which is the operating
point with VDD at its dc value, so it needs no second operating point.

The branch moves the running IBIAS by at most 0.053 % (ff, 125 C, high R), against the 2 %
budget. At tt MB16 passes 0.18 pA while X sits at 4 mV.

## Saturation at ss_cold and 1.08 V

| device | VDS (V) | VDSAT (V) | margin (V) | smallest margin over corners and crossings |
|---|---|---|---|---|
| MB1 | 0.460 | 0.036 | 0.424 | 0.245 (ff, 125 C, high R) |
| MB2 | 0.266 | 0.030 | 0.236 | 0.186 (sf_cold) |
| MB3 | 0.620 | 0.097 | 0.524 | 0.499 (ss, -40 C, low R) |
| MB4 | 0.759 | 0.097 | 0.663 | 0.118 (fs_hot) |
| MB5 | 0.275 | 0.036 | 0.239 | 0.185 (sf_cold) |
| MB6 | 0.805 | 0.074 | 0.731 | 0.044 (fs_hot) |
| MB7 | 0.531 | 0.124 | 0.407 | 0.375 (ss, -40 C, low R) |
| MB8 | 0.549 | 0.050 | 0.498 | 0.254 (ff, 125 C, high R) |
| MB9 | 0.383 | 0.050 | 0.332 | 0.281 (sf_cold) |
| MB11 | 0.539 | 0.097 | 0.442 | 0.415 (ss, -40 C, low R) |
| MB12 | 0.539 | 0.124 | 0.415 | 0.382 (ss, -40 C, low R) |
| MB14 | 1.058 | 0.038 | 1.020 | 0.548 (ff, 125 C, 1.08 V) |
| MB10 | 0 | 0.028 | -0.028 | capacitor |
| MB13 | 0.022 | 0.044 | -0.022 | -0.500 (ff, 125 C, high R) |
| MB15 | 0.000 | 0.036 | -0.036 | -0.060 (ss_hot) |
| MB16 | 0.321 | 0.030 | 0.291 | off |

VDSAT is BSIM4's. Every device that carries signal is in saturation at ss_cold with 0.23 V or
more to spare. Four devices are not meant to be. MB10 is a capacitor with no drain-source
voltage. MB13 is the upper half of the series pull-up and sits 22 mV short of its VDSAT. MB15
sinks the pull-up's current (0.27 nA at ss_cold, 27 nA at tt) with 38 uV across it, 36 mV
short, because the branch is designed to hold X at the rail. MB16 is off. MB6 has the least room elsewhere, 44 mV at fs_hot, where H sits
high because MB7 needs little VSG. That costs loop gain (28.0 dB at fs_hot against 50.6 dB at
tt) but not IBIAS.

## Loop gain of the CTAT loop

`study/opamp_bias/loop_gain.sp` breaks the loop where RB2 meets MB6's gate in a copy of the
schematic and combines a voltage and a current injection there (Middlebrook's method), so the
loading of both sides is kept.

| corner | DC loop gain (dB) | unity-gain frequency (kHz) | phase margin (deg) |
|---|---|---|---|
| tt | 50.6 | 275 | 81.1 |
| ss_cold | 53.0 | 701 | 70.9 |
| ss_hot | 48.9 | 218 | 80.6 |
| ff_cold | 51.3 | 348 | 81.0 |
| ff_hot | 38.2 | 169 | 83.6 |
| sf_cold | 53.2 | 767 | 69.9 |
| fs_hot | 28.0 | 139 | 86.1 |
| crossing: ss, -40 C, low R | 52.1 | 899 | 71.1 |
| crossing: ff, 125 C, 1.08 V | 38.5 | 166 | 83.8 |
| crossing: ff, 125 C, high R | 36.8 | 139 | 83.1 |

The margin is least at the cold corners, where H sits low and MB10 is only weakly inverted.
The second pole is at the VNC diode, so MB8 and MB9 are kept at 2/2: at 8/4 the margin at
sf_cold fell to 40 deg with two capacitor units. By hand at tt from the operating point,
T0 = gm6 / (gds5 + gds6) x gm7 x (gm9/gm8) x (R2 || 1/gds9) gives 50.7 dB, and T0 over
2 pi R_H C_H, with C_H the gate capacitance of MB10, MB7 and MB12, gives 283 kHz, against
50.6 dB and 275 kHz simulated.

The ramps in CI show an oscillating loop only through its end value. The loop gain is run in
the study, not in CI.

## Second simulation at tt

`tests/opamp_bias/hand_calc.py` (run by `make test`) computes R1 and R2 from the kit's
res_high_po model by hand, takes the pair's VGS difference and MB6's VSG from the operating
point, and compares with ngspice:

| quantity | hand | simulated | error (%) |
|---|---|---|---|
| R1 (kohm) | 286.354 | 286.354 | 0.000 |
| R2 (kohm) | 1049.963 | 1049.963 | 0.000 |
| PTAT current, dVGS/R1 (uA) | 0.2321 | 0.2321 | 0.000 |
| RB2 current, VSG6/R2 (uA) | 0.4912 | 0.4912 | 0.000 |
| PTAT part of IBIAS, 10 x dVGS/R1 (uA) | 2.3210 | 2.3288 | -0.33 |
| CTAT part of IBIAS, 3/2 x VSG6/R2 (uA) | 0.7368 | 0.6932 | 6.29 |
| IBIAS (uA) | 3.0579 | 3.0220 | 1.19 |

The test fails beyond 20 %, three times the largest error, which comes from MB8 and MB9 at
different drain voltages (VNC at the diode against R at the copy). A factor of 2 in
any part is caught, and each part is compared on its own because the CTAT part is only a
quarter of IBIAS.

## Mismatch at tt

100 generators, each into its own M8 diode, with the kit's mismatch models (seed 1): IBIAS mean
3.032 uA and sigma 0.108 uA (3.6 %), from 2.758 to 3.291 uA, with every segment drawing its own
mismatch. The sigma was 3.8 % while the devices of several segments were written with m, and
3.1 to 3.6 % in three runs since with the segments repeated, which changed the draws each time;
100 samples carry about 7 % of sampling error on a sigma. With the p-channel mirrors at
2/4 the sigma was 5.6 %. The 1:8 pair (finding 27) and the 1:10 output mirror carry most of
what is left. No row holds IBIAS under mismatch, and the op amp's offset row runs mismatch at tt
only.

## Sign-off

`signoff/opamp.toml` includes the locked op amp limits, runs the four benches of
`benches/opamp_bias/` on the generator's own block (cell `opamp_bias`, `cells/opamp_bias.toml`,
196.625 by 117.88 um) after its RC extraction, and adds four rows of our own:

| row | figure | limit |
|---|---|---|
| bias_current | bias_dc.ibias_ua | 2.42 to 3.93 uA |
| bias_slow_ramp | bias_slow_ramp.ibias_error_pct | at most 1 % |
| bias_brownout | bias_brownout.ibias_error_pct | at most 1 % |
| bias_long_brownout | bias_long_brownout.ibias_error_pct | at most 1 % |

The block places the same gallery cells as the op amp's floorplan does, in three rows with two
channels (the routing is described in `doc/opamp.md`). It passed drc and lef, LVS matched 94
devices and 3 ports, and its extraction holds 1,410.5 fF of wiring. On it IBIAS is 2.728 to
3.732 uA over the corners (3.019 uA at tt), and IBIAS ends the slow ramp and the brown-out within
0.0008 % (tt) and 0.0104 % (ff_cold) of its DC value (sign-off run of `doc/opamp.md`, 19:21 to
19:27). The slow-ramp and brown-out benches save only IBIAS and take at most a 50 us step, which
moved IBIAS at the end of the ramp at ss_cold from 2.7558 to 2.7543 uA and took the run from
26 s to 10 s. In the sign-off run of 2026-12-26 02:06 to 02:20 the long brown-out ended
within 0.146 % (sf_cold) of the DC value, and within 0.024 % at tt. The faults
startup_removed_ramp and startup_removed_brownout both plant `tests/faults/startup_removed.patch`,
which also takes MB13 to MB16 out of both blocks. The first is caught by bias_slow_ramp
(84.73 % at ss_cold, three corners over 1 %), the second by bias_long_brownout (84.31 % at
ss_cold, four corners over 1 %). On the extracted block without the branch IBIAS is 0.432 and
0.480 uA at ss_cold and sf_cold 1 ms after the long brown-out. At tt and ff_cold the loop
restarts late and is still 1.49 % and 2.64 % over its DC value then, where the schematic stays
at 0.17 and 0.26 uA. The op amp's own rows and faults are in `doc/opamp.md`.

The block's extracted netlist at the crossings (`python3 study/opamp_bias/run.py --extracted
build/signoff/opamp/netlists/opamp_bias.spice`, on that sign-off run's netlist):

| condition | IBIAS (uA) | over tt | supply (uA) | ramp end error (%) | brown-out end error (%) |
|---|---|---|---|---|---|
| tt | 3.019 | 1.000 | 4.473 | 0.0008 | 0.0098 |
| ss, -40 C, 1.08 V, low R and C | 3.776 | 1.251 | 5.796 | 0.0004 | 0.0012 |
| ff, 125 C, 1.08 V, low R and C | 3.586 | 1.188 | 5.049 | 0.0005 | 0.0031 |
| ff, 125 C, 1.32 V, high R and C | 2.674 | 0.886 | 3.838 | 0.0005 | 0.0038 |

IBIAS stays within 0.886 and 1.251 times its tt value, as on the schematic (0.885 and 1.251),
and the generator draws at most 5.80 uA against its 6 uA budget.

## Runs

| run | when (UTC) | what it gave |
|---|---|---|
| `python3 study/opamp_bias/run.py --dips --run /tmp/su23/dipstudy3`, the dip decks taking the DC value from the first point of their run | 2026-12-26 01:57 | the table of Longer and deeper dips, the same to every printed digit as a run at 01:37 whose decks ran an operating point first |
| `signoff run signoff/opamp.toml -v` with the row bias_long_brownout | 2026-12-26 02:06 to 02:20 | bias_long_brownout at most 0.146 % (sf_cold); startup_removed_brownout caught by it (84.31 % at ss_cold, four corners over 1 %) |
| `python3 study/opamp_bias/run.py --run /tmp/oa22/bias_study`, and with `--extracted` on the generator block's netlist of the op amp's sign-off run of 22:45 to 22:54, after the study's netlist reader became the one the op amp's study uses | 2026-12-25 23:55 to 23:57 | the same IBIAS table (3.022 uA at tt, 0.885 to 1.251 times over the corners and crossings), mismatch sigma 3.57 %, and the same extracted crossing table |
| `python3 study/opamp_bias/run.py --extracted` on a copy of the generator block's extracted netlist from the sign-off run of 19:21 to 19:27 | 2026-12-25 20:11 to 20:12 | the extracted crossing table |
| `python3 study/opamp_bias/run.py --run /tmp/oa/bias_study_final`, with the slow-ramp and brown-out benches saving IBIAS only at a 50 us step | 2026-12-25 19:36 to 19:38 | the start-up table; every other table as in the run of 17:45 to its printed digits |
| `python3 study/opamp_bias/run.py --run /tmp/oa/bias_study4` (ngspice 45, 10 conditions, 100 mismatch samples), every device in the segments that its gallery cell draws, MB10 as 12 x 10/10 | 2026-12-25 17:45 | every table above but the second simulation |
| `python3 study/opamp_bias/run.py --run /tmp/oa/bias_study3`, MB10 as 3 x 20/20 | 2026-12-25 17:33 | the same tables within 0.1 deg of loop phase margin and 0.1 nA of dip floor; mismatch sigma 3.1 % |
| `python3 study/opamp_bias/run.py --run /tmp/oa/bias_study2`, segments repeated with their drawn junctions, mirrors of 4 um segments | 2026-12-25 17:27 | IBIAS 0.884 to 1.242 times tt, mismatch sigma 3.6 % |
| `python3 study/opamp_bias/run.py --run /tmp/oa/bias_study` (41 s), M8 at 4 x 4/3, devices of several segments written with m and no junctions | 2026-12-25 16:00 | the earlier tables: IBIAS 0.5 % lower at the hot corners, mismatch sigma 3.8 % |
| `python3 tests/opamp_bias/hand_calc.py` with the segments the block draws | 2026-12-25 17:31 | the table of the second simulation |
| `python3 tests/opamp_bias/hand_calc.py`, M8 at 4 x 4/3, mirrors of 4 um segments | 2026-12-25 16:00 and 17:26 | IBIAS 3.0266 uA simulated against 3.0553 uA by hand |
| `python3 study/opamp_bias/run.py --run /tmp/bias/study3`, M8 at 2 x 4/3 | 2026-12-25 15:14 | the earlier tables, within 0.1 % of IBIAS of these but for the dip floor, which a larger M8 raises |
| `python3 tests/opamp_bias/hand_calc.py`, M8 at 2 x 4/3 | 2026-12-25 15:15 | IBIAS 3.0241 uA simulated against 3.0553 uA by hand |
| `signoff run signoff/opamp.toml -v` | 2026-12-25 15:15 | SIGNOFF OPEN; bias_current 2.716 to 3.709 uA, bias_slow_ramp at most 0.00018 %, bias_brownout at most 0.00029 % on the schematic; startup_removed_ramp caught at ss_cold, ff_cold and sf_cold (91.7 % at ff_cold), startup_removed_brownout not caught |

Two one-off probes were run beside the study and are not committed: VN and NBIAS at the bottom
of the brown-out at ss_cold, and VN and IBIAS during the first 5 ms of the ramp at tt and
ss_cold, both on the schematic without the branch and with the first cut's M8 of 2 x 4/3.

## Not covered

- The study's tables are the schematic's. On the extracted block only the three rows above ran
  at the corners, and the dc, slow-ramp and brown-out benches at the crossings (below). Loop
  gain and mismatch were not run after extraction.
- Loop gain and mismatch run in the study only. CI sees the loop only through the ramp rows.
- The start-up has not been run with VDD ramps faster than 1 ms. Dips were tried at the three
  depths and lengths of Longer and deeper dips only, on the schematic, and on the extracted
  block only the 100 us dip to 0.2 V and the 10 ms dip to 0 V run.
