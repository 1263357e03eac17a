# Two-stage Miller op amp

The op amp is the circuit of Fig. 1 of "Two-stage externally compensated op amp", with its own
bias generator. The n-channel pair M1 and M2 works into the p-channel mirror M3 and M4 and the
tail M7. The p-channel common source M5 drives OUT against the current source M6. M8 is the
diode of the bias mirror, fed by the generator of `doc/opamp_bias.md`. Rz and Cc run in series
from the first-stage output (N2) to OUT, with Rz on the N2 side so that Cc's bottom plate sits
on OUT.

The schematic is `schematic/opamp.spice` (subcircuit `opamp`, ports VDD, VSS, INP, INN and OUT),
written by `schematic/opamp.py` from its device table, one instance line per drawn segment, each
with the drawn AD, AS, PD and PS that `lattice junctions` prints for its segment. The generator
is the instance XB of `opamp_bias`. The block `cells/opamp.toml` draws every device of it
(section Layout), and signoff runs every bench of `benches/opamp/` on the RC-extracted block. The
schematic study and the hand calculation load the schematic's inner nodes with the wiring
estimate of `benches/opamp/wiring.sp` instead (section Drawn junctions and wiring). There is no
m= on any transistor of the op amp,
because the kit's mismatch terms scale with the subcircuit's `mult` parameter and not with m, so
m copies would draw one mismatch for all of them. `schematic/opamp.match` lists the input pair,
the load mirror, the M8:M7:M6 mirror and the generator's four matched groups.

| net | meaning |
|---|---|
| N1 | drains of M1 and M3, gate of the mirror |
| N2 | drains of M2 and M4, the first-stage output and M5's gate |
| TAIL | sources of M1 and M2, drain of M7 |
| NBIAS | the generator's output and the M8 diode |
| Z | between Rz and Cc |

## Device table

The design file `schematic/opamp.size.toml` holds the specification's case for `lattice size`:
1.2 V, IT and I2 at 2 and 10 times the generator's 3.024 uA, the excess-bias choices of design 2
of `doc/sizing.md` (VEB1 and VEB6 under 100 mV so that the input range reaches 0.54 V) and the
gate areas that its offset equation needs for a 3 sigma offset of 3.2 mV. Its table is the
output of `lattice size schematic/opamp.size.toml` at commit 5114165. The drawn column is the
schematic.

| device | `lattice size`: W/L, W x L (um) | drawn: segments x (W/L in um) | drawn W/L | drawn over table | current at tt (uA) |
|---|---|---|---|---|---|
| M1, M2 | 11.29, 32.92 x 2.92 | 16 x (5 / 1.2) each | 66.7 | 5.9 | 2.85, 2.90 |
| M3, M4 | 5.02, 14.17 x 2.82 | 16 x (4 / 2) each | 32.0 | 6.38 | 2.85, 2.90 |
| M5 | 81.76, 114.46 x 1.4 | 8 x (8 / 1) | 64.0 | 0.78 | 30.7 |
| M6 | 77.85, 108.99 x 1.4 | 40 x (4 / 3) | 53.3 | 0.69 | 30.7 |
| M7 | 15.57, 21.80 x 1.4 | 8 x (4 / 3) | 10.7 | 0.69 | 5.74 |
| M8 | 7.78, 10.90 x 1.4 | 4 x (4 / 3) | 5.33 | 0.69 | 3.02 |
| Cc | | 4 cap_mim_m3_1 plates of 12.1 x 12.1 um | | | 1.203 pF at tt |
| Rz | | 2 res_high_po_0p35 strips of 9 um | | | 19.84 kohm at tt |

The table sets where to start, and simulation moved every size:
- M1 and M2 are 5.9 times the table's W/L at its gate area (96 um2). At 50 mV of excess bias
  the pair reaches gm/ID of 22 /V in ngspice, not the square law's 40 /V (`doc/sizing.md`), and
  its VGS sets the tail's headroom at ss_cold (below), so the W/L is well over the table's. The
  pair was first drawn at 16 x (6 / 2), twice this area. Its gate capacitance on the tail node
  then cost the follower's loop 8 deg at fs_hot (section Phase margin of the follower's loop).
- M3 and M4 have 128 um2 of gate each, 3.2 times the table's 40 um2. ngspice gives gm3/gm1 of
  about 0.47 where the square law gives VEB1/VEB3 = 0.25, so the load carries far more of the
  offset than the table expects. The segment is the gallery's 4/2.
- M6, M7 and M8 are 3 um long, not the 1.4 um of LSF times Lmin. The three drains sit at 0.6 V,
  about 0.15 V and 0.5 V, and the longer devices keep the mirror's ratio over that spread and give
  M6 the output resistance that the second stage's gain needs. Their W/L is 0.69 times the
  table's, and their segment counts keep the 1:2:10 ratio of IBIAS, IT and I2.
- M5 is the first cut's 8 x (8 / 1), 0.78 times the table's W/L. Its gate loads N2, and at this
  size the phase margin and the gain meet their budgets together (below).
- Rz is two 9 um strips. It grew from 8 um with the smaller pair, which moved its best value up.

## First sizing, on the 1 GH loop

We started from the first cut of the plan (M1 and M2 at 8 segments of 6/2, M7 at 4, M8 at 2, M6
at 20, Rz two 3.05 um strips, about 7.9 kohm) with the real generator, and changed one thing at a
time. These were one-off sweeps outside the repository (2026-12-25, 15:36 to 15:41, the seven
corners, ngspice 45), all with 40 fF from N2 to VSS but the first row, which has none. The ac
bench then drove INP with INN at AC ground through the 1 GH loop, so these are that loop's
figures. The section after this one reads the follower's own loop and gives the sizes that
followed from it.

| step | gain, worst (dB) | UGF, worst (MHz) | PM, worst (deg) | M7 at ss_cold, VDS / VDSAT (mV) |
|---|---|---|---|---|
| first cut, no load | 65.67 (fs_hot) | 5.52 (ss_hot) | 54.30 (fs_hot) | 51 / 73 |
| Rz two 5 um strips | 65.67 | 5.97 | 61.47 | 51 / 73 |
| and M1, M2 at 16 segments | 65.42 | 6.35 | 55.47 | 67 / 73 |
| M1, M2 at 8, and the mirror doubled (4, 8, 40 segments) | 64.92 | 5.96 | 61.61 | 49 / 57 |
| both | 64.66 | 6.31 | 55.69 | 66 / 57 |
| both, Rz two 6 um strips | 64.66 | 6.77 | 59.09 | 66 / 57 |
| both, Rz two 7 um strips (the design before layout) | 64.66 | 7.42 | 61.89 | 66 / 57 |
| both, Rz two 7.5 um strips | 64.66 | 7.83 | 63.03, but 68.07 at sf_cold | 66 / 57 |
| both, Rz two 9 um strips | 64.66 | 9.76 | 34.31 (sf_cold) | 66 / 57 |

The first cut missed the phase margin at fs_hot and left M7 in triode at ss_cold, as the plan's
risk list expected. Rz's zero moves below the UGF as Rz grows, and past about 16 kohm it lands so
low at the cold corners, where R is high, that the gain crosses unity far out and sf_cold loses
its margin. Two 7 um strips sat between the two. The first extraction of the block read 56.99 deg
at fs_hot on this loop, so Rz grew to two 8 um strips, and the block was signed off so at main
2111f73.

M7 could not be brought into saturation by one change alone. At ss_cold the inputs sit at
0.54 V and M7 gets what VGS1 leaves. A wider pair lowers VGS1, and a wider mirror at the same
current lowers M7's VDSAT, by 16 mV. A pair of 12 segments of 6/2 left only 2 mV, so we took 16.
The mirror's 4, 8 and 40 segments cost 0.7 dB of gain at sf_cold in the sweep. IT at ss_cold
is still 4.53 uA where twice IBIAS is 5.52 uA, because M7's drain sits 0.47 V below M8's. In
triode it was 3.98 uA.

## Phase margin of the follower's loop

The specification holds the op amp as a unity-gain follower. The ac bench reads that loop: OUT
joins INN through Vprobe, INP sits at vcm, and two ac runs of the one deck inject a voltage
through Vprobe and then a current into INN. Tian's formula gives the loop gain T from INN's
voltage and Vprobe's current in both runs, and gain_db, ugf_mhz and pm_deg are read from T. The
same deck first runs the 1 GH loop (INP driven, INN held at AC ground by 1 F) and prints its
figures as lc_gain_db, lc_ugf_mhz and lc_pm_deg, which no row judges. The 1 GH loop leaves out
the load that INN puts on OUT and the path from INN, and on the block signed off at main 2111f73
it read 6.8 to 7.7 deg more than the follower has at every corner but sf_cold (2.1 deg), and
7.7 deg more at fs_hot (finding 31 of "Design review of the plan").

`tests/opamp/test_ac_bench.py` (in `make test`) runs the deck unchanged on a loop of ideal
elements whose transfer is known by hand (a gain of 1000 with one RC pole, an output resistance
and 1 pF on INN), and on the schematic broken at OUT as well as at INN. The extracted block was
broken both ways once at tt and fs_hot (one-off runs, the netlist of the sign-off run under Runs).

| case | by hand or broken at INN | deck, or broken at OUT |
|---|---|---|
| ideal loop, follower | 4.1707 MHz, 51.900 deg | 4.1751 MHz, 51.905 deg |
| ideal loop, 1 GH | 4.5944 MHz, 60.066 deg | 4.5984 MHz, 60.061 deg |
| schematic at tt (`make test`) | 66.0097 dB, 10.8345 MHz, 70.439 deg | the same to every printed digit |
| extracted block at tt | 65.9331 dB, 10.2687 MHz, 68.415 deg | 65.9331 dB, 10.2687 MHz, 68.415 deg |
| extracted block at fs_hot | 63.9476 dB, 9.0373 MHz, 60.832 deg | 63.9476 dB, 9.0373 MHz, 60.832 deg |

### Before and after

The extracted op amp of main 2111f73 (input pair 16 x 6/2, Rz two 8 um strips) and the block as
now drawn, on the sign-off run's RC netlists (runs under Runs):

| corner | before: gain (dB) | UGF (MHz) | PM (deg) | 1 GH UGF | 1 GH PM | after: gain (dB) | UGF (MHz) | PM (deg) | 1 GH UGF | 1 GH PM |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 67.37 | 8.96 | 60.17 | 9.45 | 67.34 | 65.93 | 10.27 | 68.41 | 10.38 | 74.07 |
| ss_cold | 66.01 | 8.83 | 68.16 | 10.35 | 75.32 | 64.59 | 10.11 | 75.77 | 11.36 | 83.70 |
| ss_hot | 66.89 | 6.68 | 66.78 | 6.88 | 73.80 | 65.33 | 7.57 | 75.17 | 7.49 | 80.75 |
| ff_cold | 67.33 | 12.07 | 53.50 | 13.12 | 60.37 | 66.10 | 14.01 | 61.69 | 14.52 | 66.96 |
| ff_hot | 66.45 | 8.54 | 53.13 | 8.95 | 59.93 | 65.22 | 9.37 | 62.52 | 9.54 | 67.13 |
| sf_cold | 64.54 | 10.96 | 63.55 | 13.06 | 65.65 | 63.23 | 13.54 | 67.49 | 14.46 | 73.00 |
| fs_hot | 64.96 | 8.28 | 51.40 | 8.61 | 59.09 | 63.95 | 9.04 | 60.83 | 9.11 | 66.27 |

Before, the follower's loop missed the 55 deg row at ff_cold, ff_hot and fs_hot. After, its
least phase margin is 60.83 deg at fs_hot, 2.83 deg over the budget's 3 deg.

### The levers

Each change alone, against the block as signed off at 2111f73, on the schematic with the wiring
estimate of the old pair's cell at the seven corners (one-off runs of the bench above,
2026-12-25 22:10 to 22:50, ngspice 45). The worst corner is given where it is not the row's usual
one (sf_cold for gain, ss_hot for UGF, fs_hot for PM).

| change | gain (dB) | UGF (MHz) | PM (deg) | supply (uA) | M7 at ss_cold, VDS less VDSAT (mV) |
|---|---|---|---|---|---|
| none | 64.68 | 6.96 | 53.75 | 50.63 | 9 |
| Cc of four 13 um plates (15 % more) | 64.68 | 6.57 | 60.05 | 50.63 | |
| Rz two 7 um strips | 64.68 | 6.34 | 52.18 | 50.63 | |
| Rz two 9 um strips | 64.68 | 7.77 | 53.20 (ff_cold) | 50.63 | |
| M3, M4 16 x (4 / 1) | 61.03 (fs_hot) | 8.61 | 50.26 (ff_cold) | 50.59 | |
| M3, M4 8 x (4 / 2) | 64.31 (fs_hot) | 7.79 | 53.25 (ff_cold) | 50.64 | |
| M5 at 6 segments | 63.72 | 6.74 | 52.82 | 50.62 | |
| M5 at 12 segments | 63.51 (fs_hot) | 7.24 | 54.25 | 50.63 | |
| M6 at 48 segments (I2 20 % more) | 64.13 | 7.25 | 56.84 | 58.24 | |
| M1, M2 8 x (6 / 2) | 64.94 (fs_hot) | 6.67 | 62.94 | 50.59 | -8 |
| M1, M2 16 x (3 / 1) | 62.75 | 6.74 | 67.45 | 50.60 | -12 |
| M1, M2 16 x (4.8 / 1.2) | 63.38 | 7.03 | 62.45 | 50.62 | 2 |
| M1, M2 16 x (5 / 1.2) | 63.37 | 7.04 | 62.03 | 50.63 | 3 |
| and Rz two 9 um strips (the design) | 63.37 | 7.90 | 63.06 | 50.63 | 3 |

Cc buys phase margin with UGF. 15 % more plate area gave 60.05 deg and 6.57 MHz here, which
the extraction (2.35 deg at fs_hot and 0.28 MHz at ss_hot on the block as it was) would take to
about 57.7 deg and 6.3 MHz, short of 58 deg with the UGF budget nearly spent. Rz, M3 and M4, M5
and M6 alone don't reach 58 deg on the schematic, and M6's 20 % costs 7.6 uA. The input pair is
the lever. In the follower the loop enters at INN, and INP sits at AC ground. The pair's
gate-source capacitance and its junctions hold the tail node, so as the frequency rises more of
M1's current takes the path through the mirror pole at N1 (8 MHz at tt) and less reaches N2
through M2. Driven from INP, the 1 GH loop sends the same capacitance's current straight into N2
through M2, which with INN's load left off OUT is why it read high. Halving the pair's gate area
moves that tail pole up. A sweep of L from 1.2 to 1.6 um at W/L of 3 to 4.5 a segment gave 54.1
to 65.1 deg at fs_hot, falling as the area grows, and -6 to 16 mV across M7 at ss_cold, rising
with the W/L. 16 x (5 / 1.2) keeps M7 in saturation at ss_cold and the pair's gate area at the
sizing table's 96 um2. The smaller pair moved Rz's best value up, and
two 9 um strips gained 0.9 MHz and 1 deg together. With the pair at 4.8/1.2, 9.5 um strips moved
the worst corner to ff_cold (62.10 deg) and 10 um to sf_cold (57.54 deg).

### What the change cost

| figure | before, extracted (2111f73) | after, extracted |
|---|---|---|
| gain, worst | 64.52 dB (sf_cold) | 63.23 dB (sf_cold) |
| follower's UGF, worst | 6.68 MHz (ss_hot) | 7.57 MHz (ss_hot) |
| follower's phase margin, worst | 51.40 deg (fs_hot) | 60.83 deg (fs_hot) |
| offset sigma, 40 samples at tt and 1.08 V | 0.859 mV | 1.169 mV |
| offset mean, same samples | -2.236 mV | -2.680 mV |
| start-up rows, worst (the systematic offset at fs_hot) | 5.90 mV | 6.29 mV |
| M7 at ss_cold, VDS less VDSAT (schematic) | 9 mV | 3 mV |
| input pair's cell | 1791.3 um2 | 1195.9 um2 |
| supply, worst | 50.66 uA (fs_hot) | 50.66 uA (fs_hot) |

The gain gave up 1.3 dB at sf_cold, where M2 at L = 1.2 um has more output conductance, and keeps
3.23 dB over its row, above the budget's 2 dB. The offset's sigma rose with the pair's halved
area, as the pair's 8 mV um share predicts (0.58 to 0.82 mV), and stays under the 1.3 mV that
the plan designs for. Every budget margin holds (section Margins).

### The follower's step

`benches/opamp/step.sp` steps INP by 1 mV with OUT tied straight to INN and reads the overshoot
against the final OUT. `study/opamp/step.py` runs it at tt and fs_hot beside two ac responses at
200 points a decade: the follower's own closed loop driven from INP, whose step it computes by
the inverse transform of Re H(w), and the loop gain T of the ac bench. It fails when the
transient and the closed loop's overshoots lie more than 0.2 points apart, or when the phase
margin of a two-pole loop with the transient's overshoot lies more than 10 deg from pm_deg, so a
phase margin read at half or twice its value, or a step of the wrong sense, fails.
`tests/opamp/test_step.py` (in `make test`) runs it on the schematic and on the loop of ideal
elements. T/(1+T) is printed beside it, unjudged. It is what the follower would do if INP's path
equalled INN's. It overshoots more than the follower because INP's path leads INN's, the same
reason that the 1 GH loop reads more phase margin than the follower has.

| netlist | corner | PM (deg) | overshoot (%) | closed loop (%) | T/(1+T) (%) | two-pole PM (deg) |
|---|---|---|---|---|---|---|
| extracted, before (2111f73) | tt | 60.18 | 4.742 | 4.849 | 8.258 | 64.97 |
| extracted, before (2111f73) | fs_hot | 51.44 | 13.109 | 13.168 | 16.590 | 55.17 |
| extracted, after | tt | 68.46 | 0.080 | 0.088 | 1.239 | 73.99 |
| extracted, after | fs_hot | 60.85 | 4.580 | 4.608 | 7.487 | 65.18 |
| schematic with the wiring estimate | tt | 70.89 | 0.060 | 0.065 | 0.029 | 74.16 |
| schematic with the wiring estimate | fs_hot | 63.48 | 1.690 | 1.719 | 5.113 | 69.54 |

fs_hot is the worst phase-margin corner before and after. The follower's overshoot fell from
13.1 % to 4.6 % there and from 4.7 % to 0.08 % at tt. The phase margins here are read at 200
points a decade and lie within 0.07 deg of the bench's. A 10 mV step overshoots less than the
1 mV step (1.30 against 1.69 % on the schematic at fs_hot), because the pair compresses at
10 mV, so the small step is the one that the ac responses predict.

## Corners

From `python3 study/opamp/run.py` (run given under Runs), which runs the benches of
`signoff/opamp.toml` on the schematic, once with the wiring estimate after the load and once
without it (the drawn junctions stay). The extracted block's figures are under Layout.

| corner | gain (dB) | UGF (MHz) | PM (deg) | 1 GH UGF (MHz) | 1 GH PM (deg) | supply (uA) | OUT - vcm (mV) | start-up (mV) | slow ramp (mV) | brown-out (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 66.01 | 10.90 | 70.82 | 10.83 | 76.94 | 40.93 | -2.38 | 2.38 | 2.38 | 2.38 |
| tt, no wiring | 66.01 | 12.46 | 74.78 | 12.68 | 80.16 | 40.93 | -2.38 | 2.38 | 2.38 | 2.38 |
| ss_cold | 64.73 | 11.20 | 77.07 | 12.32 | 85.35 | 36.33 | -2.40 | 2.41 | 2.40 | 2.40 |
| ss_cold, no wiring | 64.73 | 13.17 | 80.16 | 14.74 | 87.78 | 36.33 | -2.40 | 2.41 | 2.40 | 2.40 |
| ss_hot | 65.40 | 7.94 | 77.77 | 7.73 | 83.47 | 40.02 | -3.02 | 3.02 | 3.02 | 3.02 |
| ss_hot, no wiring | 65.40 | 8.94 | 81.78 | 8.84 | 87.25 | 40.02 | -3.02 | 3.02 | 3.02 | 3.02 |
| ff_cold | 66.19 | 15.05 | 63.76 | 15.35 | 69.73 | 44.51 | -2.00 | 2.00 | 2.00 | 2.00 |
| ff_cold, no wiring | 66.19 | 17.45 | 67.39 | 18.38 | 71.75 | 44.51 | -2.00 | 2.00 | 2.00 | 2.00 |
| ff_hot | 65.27 | 9.83 | 65.23 | 9.86 | 70.00 | 49.69 | -4.07 | 4.07 | 4.07 | 4.07 |
| ff_hot, no wiring | 65.27 | 11.07 | 68.87 | 11.34 | 73.11 | 49.69 | -4.07 | 4.07 | 4.07 | 4.07 |
| sf_cold | 63.37 | 14.95 | 67.50 | 15.79 | 73.92 | 36.70 | -2.54 | 2.54 | 2.54 | 2.54 |
| sf_cold, no wiring | 63.37 | 17.85 | 69.75 | 19.66 | 73.04 | 36.70 | -2.54 | 2.54 | 2.54 | 2.54 |
| fs_hot | 63.97 | 9.47 | 63.42 | 9.41 | 69.02 | 50.63 | -6.24 | 6.24 | 6.24 | 6.24 |
| fs_hot, no wiring | 63.97 | 10.64 | 66.79 | 10.74 | 72.05 | 50.63 | -6.24 | 6.24 | 6.24 | 6.24 |

The gain, UGF and PM are the follower's loop. The 1 GH columns are the loop that the bench
used to read, printed beside it.

## Margins

| row | limit | schematic with the wiring estimate, worst | extracted block, worst (signed off) | margin after extraction | budget after extraction |
|---|---|---|---|---|---|
| dc_gain | at least 60 dB | 63.37 (sf_cold) | 63.23 (sf_cold) | 3.23 dB | 2 dB |
| unity_gain_freq | at least 5 MHz | 7.94 (ss_hot) | 7.57 (ss_hot) | 2.57 MHz | 1 MHz |
| phase_margin | at least 55 deg | 63.42 (fs_hot) | 60.83 (fs_hot) | 5.83 deg | 3 deg |
| supply_current | at most 60 uA | 50.63 (fs_hot) | 50.66 (fs_hot) | 9.34 uA | 55 uA at 1.3 times the bias |
| startup | at most 10 mV | 6.24 (fs_hot) | 6.29 (fs_hot) | 3.71 mV | |
| startup_slow_ramp | at most 10 mV | 6.24 (fs_hot) | 6.29 (fs_hot) | 3.71 mV | |
| startup_brownout | at most 10 mV | 6.24 (fs_hot) | 6.28 (fs_hot) | 3.72 mV | |
| startup_slow_ramp_supply | at most 5 % | 0.0007 (ff_cold) | 0.0008 (ss_hot) | 5.00 % | |
| startup_brownout_supply | at most 5 % | 0.015 (ff_cold) | 0.013 (tt) | 4.99 % | |
| offset_sigma | at most 2 mV | 1.124 (200 samples) | 1.169 (40 samples) | 0.83 mV | 1.3 mV designed |
| width | at most 200 um | | 199.91 um | 0.09 um | |
| height | at most 150 um | | 144.88 um | 5.12 um | |

Every row is held with INP driven from an ideal source, as the benches drive it. A resistance in
series with INP lowers the follower's UGF and phase margin, and 20 kohm fails the phase-margin row
at fs_hot.

Every row keeps its budget after extraction. The phase margin at fs_hot has the least room over
its budget, 2.83 deg, and the gain 1.23 dB. The extraction took 2.6 deg at fs_hot and 0.37 MHz at
ss_hot against the estimate. fs_hot is the phase margin's corner with the kit's low MIM and
resistor models, which its corner selects.

The supply row with the bias at 1.3 times its tt value: the study replaces the generator by a
source of 1.3 x 3.022 uA into NBIAS and adds the generator's own current beside IBIAS at the
same corner (1.29 to 1.68 uA). The largest sum is 53.48 uA at ff_hot, against the budget's
55 uA. The real generator stays within 1.236 times at the corners, so the signed-off worst is
50.66 uA.

The three start-up rows end at the same figure at every corner, so each is the op amp's
systematic offset, not a start-up residue. At fs_hot N2 must sit at VDD less VSG5 for 30 uA
while N1 sits at VDD less VSG3 for 3 uA. M5 runs at five times M4's current density, and the
first stage's gain is least there. Matching the densities would need M5 at about 160 segments
of 4/2. With the pair at 6/2, halving M3 and M4 to 8 segments gave -3.06 mV at fs_hot in a sweep, but cost 0.7 dB
there and would raise the load's share of the offset sigma, and with M5 at 12 segments as well
(-1.91 mV) the phase margin at sf_cold fell to 51.8 deg. We kept the offset.

## Drawn junctions and wiring

The schematic was first held with no junctions and 40 fF on N2, the load that the budget assumed
before layout. The extracted gallery cells put far more there (finding 26 of "Design review of
the plan"), so the schematic carries what the layout draws. Until the block was drawn the
benches included the estimate below. Now signoff runs them on the extracted block, and only the
study and the hand calculation include it.

- **Junctions.** The op amp's and the generator's segments carry them alike.
  `lattice junctions DEVICE W L [FINGERS]` prints AD, AS, PD and PS from the same
  segment geometry that `lattice build` draws: each diffusion column's width (0.285 um at an end,
  0.28 um between two fingers) times W, and the column's full perimeter. `schematic/opamp.py`
  calls it for each segment size, so no figure is typed. A 5/1.2 segment reads AD 1.425 um2 and
  PD 10.57 um, which is 0.285 x 5 and 2 x (0.285 + 5). `tests/junctions/test_magic.py` (in
  `make test`) sets the printed figures beside Magic's extraction of the gallery cells that draw
  the same segments (the input and load pairs at 16 + 16, the M5 array and a three-finger pair).
- **Wiring.** `study/opamp/wiring.py` reads Magic's extraction (`signoff extract`) of the gallery
  cells at the op amp's sizes (the pairs at 16 + 16, the M8:M7:M6 mirror at 4:8:40, the M5 array
  and Cc's MIM cell) and writes `benches/opamp/wiring.sp`, which the study includes after the
  load of every bench. A wiring
  capacitor between two inner nodes stays between them (N1 to N2 is 30.1 fF), one to a port
  goes to the bench's net for it (Z to OUT is 55.2 fF across Cc's plates), and one to a rail or
  the substrate goes to ground or VDD. Wire resistance is left out.
- **Route.** The block route is an estimate: met2 of the trunk width (0.26 um) at Magic's 17.5
  aF/um2 of area and 37.76 aF/um of each edge to the substrate, 80 aF/um, over lengths read off
  the 200 x 150 um floorplan (N1 150 um, N2 250 um, TAIL 100 um, NBIAS 150 um, Z 50 um).

| node | wiring with the route (fF) |
|---|---|
| N1 | 139.6 |
| N2 | 132.3 |
| TAIL | 126.1 |
| NBIAS | 144.8 |
| Z | 62.8 |

N2 carries 132.3 fF of wiring beside the drawn junctions of M2 and M4, in line with the 120 to
130 fF of the finding. The block's extraction puts 143.5 fF of wiring on N2 (section Second
simulation at tt). When the junctions and the wiring first went in, the pair was 16 x (6 / 2)
and Rz two 7 um strips, and the bench read the 1 GH loop. The first-stage margins then:

| row | no junctions, 40 fF on N2 | junctions, no wiring | junctions and wiring (signed off on the schematic then) |
|---|---|---|---|
| dc_gain, least | 64.66 dB (sf_cold) | 64.66 dB (sf_cold) | 64.66 dB (sf_cold) |
| unity_gain_freq, least | 7.42 MHz (ss_hot) | 7.18 MHz (ss_hot) | 6.42 MHz (ss_hot) |
| phase_margin, least | 61.89 deg (fs_hot) | 61.92 deg (fs_hot) | 59.37 deg (fs_hot) |

The wiring costs 2.6 deg at fs_hot and 0.76 MHz at ss_hot. Most of the UGF goes to N1, whose
148 fF lower the mirror pole next to the crossover, and to the 55 fF across Cc. The budget's
margins (2 dB, 1 MHz and 3 deg) all held on the schematic then, so Rz, Cc and M3/M4 kept their
sizes until the block's extraction took 2.4 deg more at fs_hot (section First sizing, on the 1 GH
loop).

## Cells for the block

Every device of the op amp and of its generator has a gallery cell at its drawn size, signed off
in CI by `signoff/primitives.toml` (drc, lvs, pex, lef and the ratio bench), and the block places
those same cells. To be drawn, the generator's mirrors changed from one segment per device to
the segments below, because a device of one segment can't share its centroid with another. The
electrical sizes are the same (IBIAS 3.022 uA at tt against 3.027 uA before).

| group | cell | area (um2) |
|---|---|---|
| M1, M2 | `ccpair_nlvt_w5000_l1200_nf1_4x8` | 1195.9 |
| M3, M4 | `ccpair_plvt_w4000_l2000_nf1_4x8` | 1418.5 |
| M8, M7, M6 | `mirror_nlvt_w4000_l3000_nf1_r4_8_40_4x13` | 2631.9 |
| M5 | `array_plvt_w8000_l1000_nf1_2x4` | 583.4 |
| Cc | `mim_m3_w12100_l12100_2x2` | 659.5 |
| Rz | `res_hpo_w350_l9000_s2` | 69.2 |
| MB1, MB2 | `sourcepair_nlvt_w8000_l4000_nf1_r1_8_3x3` | 1632.3 |
| MB4, MB3, MB11 (2:2:20 of 2/8) | `mirror_plvt_w2000_l8000_nf1_r2_2_20_2x12` | 2600.0 |
| MB7, MB12 (2:6 of 2/8) | `mirror_plvt_w2000_l8000_nf1_r2_6_2x4` | 1072.6 |
| MB8, MB9 (2:4 of 1/2) | `mirror_nlvt_w1000_l2000_nf1_r2_4_2x3` | 252.3 |
| MB5, MB15 | `array_nlvt_w8000_l4000_nf1_1x1`, twice | 2 x 548.3 |
| MB6 | `array_plvt_w2000_l4000_nf1_1x2` | 317.6 |
| MB13, MB14 | `array_plvt_w420_l20000_nf1_1x1`, twice | 2 x 639.0 |
| MB16 | `array_nlvt_w420_l1000_nf1_1x1` | 76.7 |
| MB10 (12 x 10/10) | `array_nlvt_w10000_l10000_nf1_3x4` | 4427.8 |
| RB1, RB2 | `res_hpo_w350_l47000_s6`, `res_hpo_w350_l47000_s22` | 420.9, 1124.1 |

The cells add up to 20,857 um2, 70 % of the 200 x 150 um that the area rows allow. MB10 was
first drawn as three 20/20 segments, whose ring of twelve 20/20 dummies took 7,478 um2 around
1,200 um2 of capacitor and brought the sum to 82 %. Twelve 10/10 segments give the same gate area
in 4,428 um2, and the generator's rows and loop gain hold with them (`doc/opamp_bias.md`).

## Layout

![The op amp block](opamp_layout.png)

The block is `cells/opamp.toml`, which `make blocks` builds with `lattice build` into
`build/gds/opamp.gds`, `build/lef/opamp.lef` and `build/spice/opamp.spice`. It is 199.91 by
144.88 um and holds the generator. Each cell is a GDS instance of its gallery cell (19
instances of 17 cells), and the block's own shapes are the routing, the supply straps, the
pins and the net labels. The picture is drawn from the GDS by `make picture`
(`doc/picture.py`, KLayout).

The floorplan has three rows with a met2 channel between each two. The bottom row holds the
n-channel groups and the generator's resistors over the VSS strap, and the top row the
generator's long p-channel groups under the VDD strap. The middle row holds the bias mirror, the
load pair and M5 over the lower channel, Cc with MB6 above it, and Rz, MB16 and the CTAT loop's
mirror under the generator's MB7:MB12 mirror.

| cell | devices | primitive cell | lower left (um) | size (um) | area (um2) | leaves |
|---|---|---|---|---|---|---|
| mb10 | MB10 | `array_nlvt_w10000_l10000_nf1_3x4` | 0.1, 0 | 67.405 x 65.69 | 4427.8 | up |
| input_pair | M1, M2 | `ccpair_nlvt_w5000_l1200_nf1_4x8` | 69.205, 0 | 23.565 x 50.75 | 1195.9 | up |
| mb5 | MB5 | `array_nlvt_w8000_l4000_nf1_1x1` | 102.47, 0 | 16.885 x 32.47 | 548.3 | up |
| mb15 | MB15 | `array_nlvt_w8000_l4000_nf1_1x1` | 121.055, 0 | 16.885 x 32.47 | 548.3 | up |
| ptat_pair | MB1, MB2 | `sourcepair_nlvt_w8000_l4000_nf1_r1_8_3x3` | 139.64, 0 | 27.765 x 58.79 | 1632.3 | up |
| rb1 | RB1 | `res_hpo_w350_l47000_s6` | 169.105, 0 | 7.95 x 52.95 | 421.0 | up |
| rb2 | RB2 | `res_hpo_w350_l47000_s22` | 178.755, 0 | 21.23 x 52.95 | 1124.1 | up |
| bias_mirror | M8, M7, M6 | `mirror_nlvt_w4000_l3000_nf1_r4_8_40_4x13` | 0.5, 73 | 60.365 x 43.6 | 2631.9 | down |
| load_pair | M3, M4 | `ccpair_plvt_w4000_l2000_nf1_4x8` | 63.9, 73 | 31.62 x 44.86 | 1418.5 | down |
| m5 | M5 | `array_plvt_w8000_l1000_nf1_2x4` | 98.5, 74.52 | 13.46 x 43.34 | 583.4 | down |
| cc | Cc | `mim_m3_w12100_l12100_2x2` | 115, 73 | 25.68 x 25.68 | 659.5 | down |
| mb6 | MB6 | `array_plvt_w2000_l4000_nf1_1x2` | 117, 103.28 | 21.78 x 14.58 | 317.6 | up |
| rz | Rz | `res_hpo_w350_l9000_s2` | 144, 73 | 4.63 x 14.95 | 69.2 | down |
| mb16 | MB16 | `array_nlvt_w420_l1000_nf1_1x1` | 150.4, 73 | 7.885 x 9.73 | 76.7 | down |
| vnc_mirror | MB8, MB9 | `mirror_nlvt_w1000_l2000_nf1_r2_4_2x3` | 160, 73 | 16.565 x 15.23 | 252.3 | down |
| h_mirror | MB7, MB12 | `mirror_plvt_w2000_l8000_nf1_r2_6_2x4` | 144, 98.52 | 55.46 x 19.34 | 1072.6 | up |
| ptat_mirror | MB4, MB3, MB11 | `mirror_plvt_w2000_l8000_nf1_r2_2_20_2x12` | 0.5, 124.34 | 126.58 x 20.54 | 2600.0 | down |
| mb13 | MB13 | `array_plvt_w420_l20000_nf1_1x1` | 129.5, 135.04 | 64.94 x 9.84 | 639.0 | down |
| mb14 | MB14 | `array_plvt_w420_l20000_nf1_1x1` | 131.5, 123.5 | 64.94 x 9.84 | 639.0 | down |

A cell's ports leave it on the side that the last column gives, into the nearest channel.
- **Stubs.** A transistor group's ports are the met1 spines left of its ring, and each runs on
  in met1 straight into the channel. A resistor's pads and the MIM's plates leave in met3, the
  top plate on a met4 tab that lands its met3 1.5 um clear of the bottom plate (capm.2b_a asks
  1.2 um).
- **Tracks.** Every net takes one met2 track in each channel that it meets. The tracks are
  assigned from the left edge, with a track below another wherever a stub from below and a
  stub from above meet at one place. The lower channel (y 66.0 to 73.0 um) uses 10 tracks and
  the upper one (y 118.2 to 123.5 um) 5.
- **Risers.** Seven met3 risers in the middle row's gaps join the nets that meet both channels
  (NBIAS, and the generator's VN, VP, R, H, VNC and X).
- **Supplies.** VSS runs on met4 along the bottom edge and VDD along the top edge, over the
  rings of those rows. A VDD strap along the middle row's top reaches the load pair, M5, MB6
  and the MB7:MB12 mirror, and two VSS strips along its bottom reach the bias mirror and the
  small n-channel cells. Columns of met4 in the gaps join them to the edge straps. `lattice`
  puts via stacks (via1 to via3) wherever a strap covers a run of a ring, and refuses a block
  in which any ring gets none. A source on the rail (S of the load pair and of the arrays)
  goes to its own ring through the channel.
- **Names.** Every net carries its schematic name as a met2 label on its track, the
  generator's by path (`XB/VN`), and VDD and VSS are labelled on their straps. INP and INN
  leave on the left edge and OUT on the right, as met2 pins at the ends of their tracks.

N1 and N2 leave the input pair and the load pair from spines in the same order, one spine pitch
apart, so their stubs and vias are alike. They are not mirror images, because every cell's
spines sit on its left side. N2 also runs on to M5's gate and Rz, and N1 to the load's two gate
spines. The extraction gives each node its own wiring, and the offset's mean shows what the
difference adds (below).

The generator is also a block of its own, `cells/opamp_bias.toml` (196.625 by 117.88 um, the
same cells in a floorplan of their own), which the generator's rows (bias_current,
bias_slow_ramp, bias_brownout) judge after its own extraction. The op amp places the generator's
cells in its own floorplan, so the op amp's rows judge the generator as the op amp draws it.

### Sign-off of the block

`signoff run signoff/opamp.toml` (run given under Runs) gave SIGNOFF OPEN, with drc, lvs, pex,
lef and lock passing on both blocks and every spec row met. Magic and KLayout found no violation
on either block. LVS matched 224 devices and 5 ports of the op amp and 94 devices and 3 ports of
the generator (dummies dropped). The RC extraction holds 2,257 fF and 30,012 resistors of wiring
in the op amp and 1,410.5 fF in the generator. The open items of that run were the faults
startup_removed and startup_removed_brownout. Both are caught since the supply rows and the
generator's long brown-out were added (section Faults), and `.ci/run` at 09acab6 ends `SIGNOFF
PASS opamp`. `make check-matching` passes the
matching check on both blocks, all seven groups of the op amp, the generator's four among them, with their centroids coincident (largest
distance 0.000 nm).

Every row on the extracted block, with the schematic's figure (wiring estimate) in brackets. The
gain, UGF and PM are the follower's loop.

| corner | gain (dB) | UGF (MHz) | PM (deg) | supply (uA) | start-up (mV) | slow ramp (mV) | brown-out (mV) | IBIAS, generator block (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 65.93 (66.01) | 10.27 (10.90) | 68.41 (70.82) | 40.95 (40.93) | 2.40 (2.38) | 2.40 (2.38) | 2.40 (2.38) | 3.019 |
| ss_cold | 64.59 (64.73) | 10.11 (11.20) | 75.77 (77.07) | 36.27 (36.33) | 2.45 (2.41) | 2.45 (2.40) | 2.45 (2.40) | 2.756 |
| ss_hot | 65.33 (65.40) | 7.57 (7.94) | 75.17 (77.77) | 40.03 (40.02) | 3.05 (3.02) | 3.05 (3.02) | 3.05 (3.02) | 2.972 |
| ff_cold | 66.10 (66.19) | 14.01 (15.05) | 61.69 (63.76) | 44.53 (44.51) | 2.03 (2.00) | 2.03 (2.00) | 2.03 (2.00) | 3.256 |
| ff_hot | 65.22 (65.27) | 9.37 (9.83) | 62.52 (65.23) | 49.72 (49.69) | 4.11 (4.07) | 4.11 (4.07) | 4.11 (4.07) | 3.635 |
| sf_cold | 63.23 (63.37) | 13.54 (14.95) | 67.49 (67.50) | 36.70 (36.70) | 2.58 (2.54) | 2.58 (2.54) | 2.58 (2.54) | 2.728 |
| fs_hot | 63.95 (63.97) | 9.04 (9.47) | 60.83 (63.42) | 50.66 (50.63) | 6.29 (6.24) | 6.29 (6.24) | 6.28 (6.24) | 3.732 |

The generator block's IBIAS stays within 2.728 and 3.732 uA (rows 2.42 to 3.93 uA) and ends the
slow ramp and the brown-out within 0.0008 % (tt) and 0.0104 % (ff_cold) of its DC value. The
extraction costs the phase margin 0.01 to 2.71 deg and the UGF 0.37 to 1.41 MHz against the
estimate, and moves the gain and the supply by under 0.15 dB and 0.06 uA. The start-up rows
are the systematic offset, 0.02 to 0.05 mV larger than on the schematic. The margins are in the
section Margins.

### Offset over mismatch, extracted

signoff's 40 samples on the extracted block at tt and 1.08 V have a mean of -2.680 mV and a
sigma of 1.169 mV, from -5.15 to -0.78 mV. The study's 200 samples on the schematic (section
Offset over mismatch) have a mean of -2.508 mV and a sigma of 1.124 mV. The extracted mean lies
0.17 mV lower, inside the sampling error of a 40-sample mean (0.18 mV), and the sigmas agree
within the 11 % sampling error of 40 samples.

| offset (mV) | -5.0 | -4.5 | -4.0 | -3.5 | -3.0 | -2.5 | -2.0 | -1.5 | -1.0 |
|---|---|---|---|---|---|---|---|---|---|
| samples, extracted | 1 | 4 | 3 | 5 | 4 | 8 | 5 | 5 | 5 |

### What each bench costs

Run alone at tt on the sign-off run's netlist (one thread, one-off runs at 23:18 and 23:19), the
ac bench took 20.7 s, where the single run of the 1 GH loop that it read before took 9.7 s. Its
three ac sweeps take about 4 s each, and reading the netlist's 30,012 resistors and the
operating point the rest. The transient benches save only their probes, and their largest step
is 50 ns (start-up) or 50 us (slow ramp, brown-out, and the generator's slow ramp and
brown-out). On the block of 2111f73 that moved no figure by more than 5 uV against a 10 ns step
with every node saved, and cut the start-up bench at fs_hot from 89 to 21 s.

| `.ci/run` on 2 cores | spec of `signoff/opamp.toml` | its faults | whole run |
|---|---|---|---|
| main 2111f73, the 1 GH loop | 596 s | 238 s | 20 min 8 s |
| commit c6f084f, the follower's loop | 685 s | 392 s | 25 min 43 s |
| commit 09acab6, the start-up supply rows, the long brown-out, and opamp_cd on the schematic | 703 s | 413 s | 28 min 45 s |

The faults grew most with the follower's loop, because cc_halved and input_pair_lmin both run
the ac bench at the seven corners. In the run of 09acab6, `signoff/opamp_cd.toml` took 143 s of
spec and 15 s of faults on the schematic, so the whole run keeps 11 of its 40 minutes for
opamp_cd's layout and the mux.

The start-up supply rows and the generator's long brown-out add to this. In one-off runs of
signoff's decks at ss_cold on one core (2026-12-26 01:58 to 02:06, on a loaded machine, so to
within a few seconds), the slow-ramp bench's operating point took about 11 s of its 27 s, and the
long brown-out took 12 to 13 s, against 5 s for the 100 us brown-out. The fault startup_removed
runs the slow ramp with its operating point, and startup_removed_brownout the long brown-out in
place of the 100 us one. Together that is about 5 minutes of one core over the seven corners, or
some 2.5 minutes of a run on 2 cores. The sign-off run on 3 cores took 13 min 56 s (spec 518 s,
faults 316 s), and `.ci/run` on 2 cores at 09acab6 took 703 s and 413 s for them.

## Saturation

VDS less VDSAT (BSIM4's) of each device, in mV, from the same study run.

| corner | M1 | M2 | M3 | M4 | M5 | M6 | M7 | M8 |
|---|---|---|---|---|---|---|---|---|
| tt | 530 | 402 | 377 | 506 | 467 | 523 | 100 | 407 |
| ss_cold | 336 | 219 | 598 | 715 | 440 | 481 | 3 | 484 |
| ss_hot | 491 | 342 | 269 | 417 | 384 | 440 | 75 | 349 |
| ff_cold | 591 | 481 | 435 | 545 | 540 | 598 | 133 | 448 |
| ff_hot | 744 | 594 | 105 | 254 | 478 | 553 | 202 | 314 |
| sf_cold | 237 | 124 | 657 | 770 | 445 | 481 | 43 | 436 |
| fs_hot | 846 | 694 | 44 | 194 | 470 | 549 | 155 | 363 |

M7 has 3 mV to spare at ss_cold (VDS 60 mV, VDSAT 57 mV) and is the tightest device anywhere.
The pair of 6/2 left it 9 mV. M3 is a diode, so its small
figure at fs_hot only says that VSG3 is low there.

## Crossings

The shortest benches (ac and dc) at the crossings that the corner ranges allow, on the schematic
with the benches' wiring, with the generator's crossings of `doc/opamp_bias.md`. The gain, UGF
and PM are the follower's loop, with the 1 GH loop beside them:

| crossing | gain (dB) | UGF (MHz) | PM (deg) | 1 GH UGF (MHz) | 1 GH PM (deg) | supply (uA) |
|---|---|---|---|---|---|---|
| ss, -40 C, 1.08 V, low R and C | 64.80 | 13.18 | 68.15 | 15.50 | 76.99 | 49.32 |
| ff, 125 C, 1.08 V, low R and C | 64.23 | 9.29 | 65.32 | 9.31 | 70.13 | 48.39 |
| ff, 125 C, 1.32 V, high R and C | 64.72 | 7.19 | 78.10 | 7.13 | 82.49 | 36.70 |

The same two benches on the extracted block (`python3 study/opamp/run.py --extracted` on the
netlist of the sign-off run under Runs):

| crossing | gain (dB) | UGF (MHz) | PM (deg) | 1 GH UGF (MHz) | 1 GH PM (deg) | supply (uA) |
|---|---|---|---|---|---|---|
| ss, -40 C, 1.08 V, low R and C | 64.56 | 11.77 | 66.08 | 14.06 | 75.55 | 49.15 |
| ff, 125 C, 1.08 V, low R and C | 64.17 | 8.87 | 62.68 | 9.00 | 67.39 | 48.42 |
| ff, 125 C, 1.32 V, high R and C | 64.68 | 6.87 | 75.48 | 6.92 | 79.78 | 36.72 |

Every row holds at the three crossings, on the schematic and on the extracted block, each with
the budget's margin. The UGF at ff with high R and C, where Cc is high and IBIAS is 0.885 times
tt, is the least, 6.87 MHz after extraction. The least phase margin is 62.68 deg, at ff and
1.08 V with low R and C. The transient benches and mismatch were not run at the crossings.

## Offset over mismatch

signoff's offset_sigma row runs 40 samples at tt and 1.08 V, one op amp each. The study runs 200
more, 20 op amps to an ngspice run (each holds about 55 MB) with seeds 1 to 10.

| offset (mV) | signoff, 40 samples, extracted | study, 200 samples, schematic |
|---|---|---|
| -5.5 | 0 | 1 |
| -5.0 | 1 | 3 |
| -4.5 | 4 | 7 |
| -4.0 | 3 | 19 |
| -3.5 | 5 | 26 |
| -3.0 | 4 | 29 |
| -2.5 | 8 | 33 |
| -2.0 | 5 | 27 |
| -1.5 | 5 | 29 |
| -1.0 | 5 | 15 |
| -0.5 | 0 | 8 |
| 0.0 | 0 | 2 |
| +0.5 | 0 | 1 |

Each bin is 0.5 mV wide and centred on its value. The 40 samples of the sign-off run under Runs,
on the extracted block, give a mean of -2.680 mV and a sigma of 1.169 mV, and the study's 200 on
the schematic -2.508 mV and 1.124 mV. The mean is the systematic offset of tt at 1.08 V. The
sigma is under the 1.3 mV that the plan designed for. With the pair at 16 x (6 / 2) the same
runs gave 0.859 and 0.97 mV, and halving the pair's gate area raised the pair's share from 0.58
to 0.82 mV (8 mV um over the root of the area). The sampling error is about 11 % for 40 samples
and 5 % for 200.

## Faults

`signoff/opamp.toml` plants each fault in a copy of the project, builds the blocks again
(`make blocks`, which rebuilds `lattice` where a patch touches its source) and runs the one row
it must fail at the seven corners on the extracted block, or the matching check.
`tests/faults/write_patches.py` writes every patch from the sources as they stand, and
`make test` fails when a committed patch differs from what it writes.

| fault | patch | must fail | result on the layout |
|---|---|---|---|
| segment_off_centroid | one M1 segment of `input_pair` changes places with the M2 segment beside it (DABBAABBAD to DBABAABBAD in one row), and the compiler ignores its centroid guard | the matching check on the op amp block | caught: exit 1, "input_pair centroid FAIL" |
| cc_halved | Cc keeps two of its four plates, in the schematic and in `cells/opamp.toml` | phase_margin | caught: 31.21 deg at fs_hot, all seven corners under 55 deg (31.21 to 47.74) |
| input_pair_lmin | M1 and M2 at L = 0.15 um, in both | dc_gain | caught: 53.33 dB at sf_cold, all seven corners under 60 dB (53.33 to 55.11) |
| startup_removed | the generator without MB13 to MB16, in the schematic and in both blocks | startup_slow_ramp_supply | caught: 83.73 % at ss_cold, two corners over 5 % |
| startup_removed_ramp | the same patch | bias_slow_ramp | caught: 84.73 % at ss_cold, three corners over 1 % |
| startup_removed_brownout | the same patch | bias_long_brownout | caught: 84.31 % at ss_cold, four corners over 1 % |

### Start-up supply rows

A follower reaches its input at DC with any tail current that leaves it gain, so OUT alone does
not show a generator that failed to start. Without its branch the generator ends the 10 ms ramp
at a tenth of its running current at the -40 C corners, and the extracted op amp still settles
within 2.01 to 2.16 mV of vcm there. The slow-ramp and brown-out benches therefore also read the
supply current 1 ms after VDD settles (11 ms and 2.21 ms) and print how far it lies from the
block's DC operating point at the same corner (idd_error_pct). The rows
startup_slow_ramp_supply and startup_brownout_supply hold it within 5 %.

Both benches find the DC current in the same deck. The ramp bench runs an operating point with
VDD at its dc value before its transient, which still starts every node at 0 V (uic). The
brown-out bench starts its transient from that operating point, so it takes the DC current from
the first point of its run. A second operating point there would cost about 15 s at ss_cold on
the extracted block.

| corner | slow ramp: supply at 11 ms / DC (uA) | error (%) | brown-out: supply at 2.21 ms (uA) | error (%) | slow ramp without the start-up branch (uA) | error (%) |
|---|---|---|---|---|---|---|
| tt | 40.950 / 40.950 | 0.0008 | 40.955 | 0.013 | 40.923 | 0.0002 |
| ss_cold | 36.275 / 36.275 | 0.0008 | 36.276 | 0.004 | 5.903 | 83.73 |
| ss_hot | 40.032 / 40.032 | 0.0008 | 40.030 | 0.005 | 40.009 | 0.0006 |
| ff_cold | 44.535 / 44.535 | 0.0007 | 44.538 | 0.008 | 44.555 | 0.16 |
| ff_hot | 49.722 / 49.722 | 0.0005 | 49.724 | 0.004 | 49.584 | 0.0006 |
| sf_cold | 36.704 / 36.704 | 0.0001 | 36.706 | 0.003 | 6.667 | 81.84 |
| fs_hot | 50.657 / 50.657 | 0.0005 | 50.659 | 0.005 | 50.547 | 0.0005 |

These are the extracted block's figures in the sign-off run of 2026-12-26 02:06 to 02:20, the
last two columns from its fault startup_removed, whose DC current differs from the running
block's by the start-up branch that the patch takes out. Without the branch the op amp draws a
sixth of its DC current at ss_cold and sf_cold, while OUT is 2.01 and 2.16 mV from vcm, inside
the 10 mV of startup_slow_ramp. At ff_cold the extracted op amp's generator restarts late in the
ramp, where on the schematic it stays at 3.86 of 44.46 uA (91.3 %, one-off runs under Runs).

`tests/opamp/test_startup_supply.py` (in `make test`) runs both benches on a toy cell of ideal
elements whose supply current follows VDD through one RC pole and is worked out by hand
(`tests/cases/startup_supply/`). The decks agree with the hand figure within 0.002 points. In
both benches a current 4.95 % above or below its DC value meets the row and 5.05 % above or
below fails it. A deck that no longer prints the figure, loses its DC value or reads the supply
with the wrong sign fails.

startup_removed_brownout is caught by the generator's row bias_long_brownout, a dip to 0 V for
10 ms (section Longer and deeper dips of "Bias generator of the op amp"). After the 100 us dip
to 0.2 V of the op amp's brown-out rows the generator restarts without its branch at every
corner, and on the schematic startup_brownout_supply reads at most 0.010 % without it (one-off
runs under Runs).

## Second simulation at tt

`tests/opamp/hand_calc.py` (run by `make test`) takes gm, gds and the node capacitances from the
schematic's operating point, Cc and Rz from the kit's MIM and res_high_po models by hand, adds
the wiring estimate on N1 and N2 (to ground) and across Cc, and compares with the ac bench (the
follower's loop) on the schematic with the same estimate:

| figure | hand | simulated | tolerance |
|---|---|---|---|
| gain (dB), gm2/(gds2 + gds4) x gm5/(gds5 + gds6) | 66.05 | 66.01 | 2 dB |
| UGF (MHz), gm1/(2 pi Cc) | 9.27 | 10.90 | 25 % |
| PM (deg) | 67.6 | 70.8 | 10 deg |
| zero, from 1/gm5 against Rz | left half plane | left half plane | the same |

The phase margin by hand takes the second pole gm5 Cc / (C1 CL + Cc (C1 + CL)) at 17.5 MHz, the
pole of Rz with N2's capacitance at 18.4 MHz, the mirror pole at N1 (8.1 MHz) with its zero at
twice that, and the compensation zero at -7.40 MHz (Rz 19.84 kohm against 1/gm5 of 2.75 kohm,
Cc 1.258 pF with the 55 fF across its plates). It models the path from INP. It leaves out the
tail node and M1's gate on OUT, which the follower's loop sees, and takes the 30 fF between N1
and N2 to ground on both. It lands 3.3 deg under the loop and 9.3 deg under the 1 GH loop's
76.9 deg. The zero lies below the crossing, which lifts the simulated UGF 18 % above
gm1/(2 pi Cc). The simulated zero's half plane is read from the current into a short at OUT at
1 GHz (gm5 less 1/Rz). A factor of 2 in the gain (6 dB) or the UGF, or a zero in the wrong half
plane (about 90 deg at this Rz), fails the test.

`study/opamp/extracted.py` (its tests in `make test`, one of them end to end) does the same for
the extracted block at tt. It sums the extracted netlist's capacitance between Z and OUT (the
four MIM devices at the kit's model value and the wiring between the two nets) against four
12.1 um plates at the kit's camimc and cpmimc by hand plus the MIM gallery cell's extracted
wiring between TOP and BOT. It sums everything on N2 (the extracted wiring of every piece of N2,
and the drains, gates and resistor end on it from the operating point) against the gallery cells'
extracted wiring on the ports that land on N2, the block's N2 tracks read from its GDS at
Magic's capacitance per area and edge, and the same devices. It sets gm1/(2 pi Cc), from M1's
16 segments found by their nets in the extracted operating point, beside the ac bench's UGF on
the extracted netlist.

| figure | hand | extracted | difference | tolerance |
|---|---|---|---|---|
| Cc (pF) | 1.2584 | 1.2559 | +0.20 % | 2 % |
| first-stage output N2 (fF) | 431.3 | 448.2 | -16.9 fF | 25 fF |
| UGF (MHz), gm1/(2 pi Cc) against the ac bench | 9.281 | 10.269 | -9.6 % | 15 % |

One plate is a quarter of Cc, so a missing or a doubled plate fails by far. On N2 the
extraction holds 143.5 fF of wiring and 304.7 fF of devices (M5's eight gates 220.6 fF, M2's
drains 54.3 fF, M4's 29.6 fF). The hand sum reads 16.9 fF low, because it leaves out the
coupling between N2's tracks and the tracks beside them. The tolerance catches a missing or a
doubled drain pair (47.1 and 50.6 fF of cell wiring), but not M5's 14.5 fF of gate wiring
counted twice by hand. That case is in the tests and listed in `signoff/pending` as a miss.
gm1 is 73.24 uS. The loop's UGF lands 10.6 % above gm1/(2 pi Cc) (the table's -9.6 % is taken
against the extracted figure), where the zero below the crossing lifts the gain more than the
second pole takes. A factor of 2 either way fails.

## Device list

`check/devices.py` walks `schematic/opamp.spice` from `opamp` through `opamp_bias` and refuses
any transistor that is not nfet_01v8_lvt or pfet_01v8_lvt with L of at least 0.35 um, any other
kit device but cap_mim_m3_1 and res_high_po_0p35, any ideal element, and any line that it can't
read. `make test` runs it on the schematic (102 n-channel and 60 p-channel segments, least
L 1 um) and its 45 tests, among them a transistor at L = 0.34 um, one at exactly 0.35 um, an
nfet_01v8, a missing file and a garbled line. `make test` also writes the netlist again from
`schematic/opamp.py` and fails if it differs from the committed one.

## Runs

| run | when (UTC) | what it gave |
|---|---|---|
| one-off runs of the ac bench on `signoff extract`'s netlist of main 20bfa2f at fs_hot, with 1 milliohm, 2 kohm and 20 kohm in series with INP | 2026-12-26 14:15 to 14:16 | the sentence on INP's source under Margins; with 1 milliohm the figures of the sign-off run to every printed digit |
| `signoff run signoff/opamp.toml -v` with the start-up supply rows and bias_long_brownout, pinned to 3 cores | 2026-12-26 02:06 to 02:20 | SIGNOFF FAIL only because the pending rows of startup_removed and startup_removed_brownout stand over faults that are now caught; every row met, every other row as in the run of 22:45 to 22:54; the table of Start-up supply rows |
| `python3 study/opamp/run.py --workers 3 --run /tmp/su23/opamp_study` | 2026-12-26 02:21 to 02:23 | the schematic column of the supply rows under Margins; every other figure as in the run of 22:52 to 22:54 |
| one-off runs of the slow-ramp and brown-out benches on the schematic, without the wiring estimate, and on a copy with `tests/faults/startup_removed.patch` applied | 2026-12-26 01:30 to 01:31 | without the branch 83.80, 91.31 and 81.90 % after the ramp at ss_cold, ff_cold and sf_cold, at most 0.010 % after the brown-out; with it at most 0.0114 % |
| one-off timings of signoff's slow-ramp, brown-out and generator brown-out decks at ss_cold, one core | 2026-12-26 01:58 to 02:06 | the costs under What each bench costs |
| `.ci/run` on a clean clone with an empty HOME, pinned to 2 cores (commit 09acab6) | 2026-12-26 02:43 to 03:12 | passed in 28 min 45 s; `SIGNOFF PASS opamp` with every fault caught, spec 703 s and faults 413 s |
| `.ci/run` on a clean clone with an empty HOME, pinned to 2 cores (commit c6f084f) | 2026-12-25 23:24 to 23:50 | passed in 25 min 43 s; `SIGNOFF PASS primitives` (37 cells) and `SIGNOFF OPEN opamp`, spec 685 s and faults 392 s, the two open faults listed |
| `signoff run signoff/opamp.toml -v`, M1 and M2 at 16 x 5/1.2, Rz at two 9 um strips, the ac bench on the follower's loop | 2026-12-25 22:45 to 22:54 | SIGNOFF OPEN; drc, lvs, pex, lef and lock passed on both blocks; every spec row met (the tables under Phase margin of the follower's loop, Layout and Margins); segment_off_centroid, cc_halved (31.21 deg at fs_hot), input_pair_lmin (53.33 dB at sf_cold) and startup_removed_ramp (84.73 % at ss_cold) caught, startup_removed and startup_removed_brownout not caught and listed |
| `python3 study/opamp/run.py --workers 3` | 2026-12-25 22:52 to 22:54 | the corner, margin, supply, saturation, crossing and offset tables of the schematic |
| `python3 study/opamp/run.py --extracted` on a copy of that sign-off run's netlist (5 workers) | 2026-12-25 22:55 to 22:58 | the after columns of Before and after, the extracted crossing table |
| one-off runs of the ac bench on `signoff extract`'s netlist of main 2111f73 | 2026-12-25 22:09 to 22:10 | the before columns of Before and after |
| one-off runs of the ac bench broken at OUT on the sign-off run's netlist, tt and fs_hot | 2026-12-25 22:59 to 23:00 | the extracted rows of the table of the ideal loop and the breaks |
| one-off runs of the ac and dc benches and the operating point on schematic variants, with the wiring estimate of the old pair's cell | 2026-12-25 22:10 to 22:50 | the table of levers and the sweep of the pair's L and W/L |
| `python3 study/opamp/step.py` on the schematic, and with `--extracted` on both netlists above | 2026-12-25 23:02 to 23:14 | the step table |
| `python3 tests/opamp/hand_calc.py` and `python3 study/opamp/extracted.py --extract` | 2026-12-25 22:55 to 22:56 | the two tables of the second simulation |
| `signoff extract signoff/primitives.toml` on the five cells, then `python3 study/opamp/wiring.py` | 2026-12-25 22:50 | `benches/opamp/wiring.sp` and the table of wiring per node |
| `signoff run signoff/primitives.toml` with the new pair and Rz cells | 2026-12-25 22:56 to 22:57 | SIGNOFF PASS, 37 cells; the areas of the table of cells for the block; ratio error of the new pair at most 2.6e-5 % |
| `make check-matching` and `make test` | 2026-12-25 23:16 to 23:21 | 102 PASS lines of the matching check; every test passed, the figures of `tests/opamp/test_ac_bench.py` in the table of the ideal loop and the breaks |
| `signoff run signoff/opamp.toml -v` on the block with Rz at two 8 um strips (main 2111f73) | 2026-12-25 19:21 to 19:27 | the before column of What the change cost (gain, offset, start-up rows) |
| `signoff run signoff/opamp.toml -v`, first run on the block (commit f43d2cc), Rz at two 7 um strips | 2026-12-25 19:03 to 19:14 | 56.99 deg at fs_hot on the 1 GH loop |
| `python3 study/opamp/run.py --run /tmp/oa/study6` and `--run /tmp/oa/study2` (before the junctions and the wiring, with 40 fF on N2) | 2026-12-25 17:47 and 16:02 | the table of the junctions and the wiring, Rz at two 7 um strips |
| `lattice size schematic/opamp.size.toml` (commit 5114165) | 2026-12-25 16:04 | the table column of the device table |
| one-off sizing sweeps and fault probes outside the repository | 2026-12-25 15:36 to 15:59 | the table of the first sizing and the start-up fault's currents |

## Not covered

- The crossings ran the ac and dc benches only, on the schematic and on the extracted block, not
  the transient benches or mismatch. The generator's own block ran its dc and start-up benches
  at the crossings after extraction (`doc/opamp_bias.md`).
- The study's corners, crossings and 200 mismatch samples are the schematic's with the wiring
  estimate. Only signoff's 40 samples ran on the extracted block.
- Mismatch ran at tt and 1.08 V only, as the row asks, and the loop gain was not run under
  mismatch.
- The step study runs at tt and fs_hot only, outside signoff (on the schematic in `make test`).
- N1 and N2 are routed alike from the two pairs but are not mirror images. The extracted
  offset's mean lies 0.17 mV below the schematic study's, within its sampling error.
- The op amp's own copy of the generator is judged only through the op amp's rows. The
  generator's rows judge its own block, whose floorplan differs.
- The systematic offset (up to 6.29 mV at fs_hot) sets the start-up rows' figures and was not
  designed out.
