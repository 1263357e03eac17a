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
| M1, M2 | 11.29, 32.92 x 2.92 | 16 x (6 / 2) each | 48.0 | 4.25 | 2.85, 2.90 |
| M3, M4 | 5.02, 14.17 x 2.82 | 16 x (4 / 2) each | 32.0 | 6.38 | 2.85, 2.90 |
| M5 | 81.76, 114.46 x 1.4 | 8 x (8 / 1) | 64.0 | 0.78 | 30.8 |
| M6 | 77.85, 108.99 x 1.4 | 40 x (4 / 3) | 53.3 | 0.69 | 30.8 |
| M7 | 15.57, 21.80 x 1.4 | 8 x (4 / 3) | 10.7 | 0.69 | 5.76 |
| M8 | 7.78, 10.90 x 1.4 | 4 x (4 / 3) | 5.33 | 0.69 | 3.03 |
| Cc | | 4 cap_mim_m3_1 plates of 12.1 x 12.1 um | | | 1.203 pF at tt |
| Rz | | 2 res_high_po_0p35 strips of 8 um | | | 17.85 kohm at tt |

The table sets where to start, and simulation moved every size:
- M1 and M2 are 4.25 times the table's W/L and twice its gate area (192 um2 against 96 um2). At
  50 mV of excess bias the pair reaches gm/ID of 22 /V in ngspice, not the square law's 40 /V
  (`doc/sizing.md`), and its VGS sets the tail's headroom at ss_cold (below). The larger pair
  lowers VGS1 by about 15 mV there and halves the pair's share of the offset.
- M3 and M4 have 128 um2 of gate each, 3.2 times the table's 40 um2. ngspice gives gm3/gm1 of
  about 0.47 where the square law gives VEB1/VEB3 = 0.25, so the load carries far more of the
  offset than the table expects. The segment is the gallery's 4/2.
- M6, M7 and M8 are 3 um long, not the 1.4 um of LSF times Lmin. The three drains sit at 0.6 V,
  about 0.15 V and 0.5 V, and the longer devices keep the mirror's ratio over that spread and give
  M6 the output resistance that the second stage's gain needs. Their W/L is 0.69 times the
  table's, and their segment counts keep the 1:2:10 ratio of IBIAS, IT and I2.
- M5 is the first cut's 8 x (8 / 1), 0.78 times the table's W/L. Its gate loads N2, and at this
  size the phase margin and the gain meet their budgets together (below).

## Sizing runs

We started from the first cut of the plan (M1 and M2 at 8 segments, M7 at 4, M8 at 2, M6 at 20,
Rz two 3.05 um strips, about 7.9 kohm) with the real generator, and changed one thing at a time.
These were one-off sweeps outside the repository (2026-12-25, 15:36 to 15:41, the seven corners,
ngspice 45), all with 40 fF from N2 to VSS but the first row, which has none.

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
risk list expected. Rz is the phase margin's lever. Its zero moves below the UGF as Rz grows, and
past about 16 kohm it lands so low at the cold corners, where R is high, that the gain crosses
unity far out and sf_cold loses its margin. Two 7 um strips sat between the two.

The extracted block then read 56.99 deg at fs_hot, 1.99 deg over the limit where the budget keeps
3 deg after extraction, so Rz grew to two 8 um strips (17.85 kohm at tt). We first changed only
Rz's two strips in the extracted netlist of that sign-off run and ran its ac decks again (one-off
ngspice runs at 19:17): fs_hot rose to 59.04 deg, and sf_cold, the corner that the 9 um strips
lose, fell from 71.92 to 65.45 deg, with ss_cold at 75.24 and ff_cold at 60.29 deg. Every
schematic table below is with the 8 um strips.

M7 could not be brought into saturation by one change alone. At ss_cold the inputs sit at
0.54 V and M7 gets what VGS1 leaves. A wider pair lowers VGS1, and a wider mirror at the same
current lowers M7's VDSAT, by 16 mV. Together they give 66 mV across M7 against a VDSAT of
57 mV. A pair of 12 segments left only 2 mV, so we took 16. The costs:
- 384 um2 more gate in the pair and 288 um2 more in the mirror, which the layout will have to
  place (M6 is now 40 segments).
- 1.0 dB of gain at the worst corner (64.66 dB at sf_cold, where the first cut had 65.67 dB
  at fs_hot). The wider mirror alone cost 0.7 dB at sf_cold in the sweep.
- The wider pair raises gm1 and the UGF, which Rz then had to pay for in phase margin.
- IT at ss_cold is still 4.64 uA where twice IBIAS is 5.52 uA, because M7's drain sits 0.47 V
  below M8's. In triode it was 3.98 uA.

## Corners

From `python3 study/opamp/run.py` (run given under Runs), which runs the benches of
`signoff/opamp.toml` on the schematic, once with the wiring estimate after the load and once
without it (the drawn junctions stay). The extracted block's figures are under Layout.

| corner | gain (dB) | UGF (MHz) | PM (deg) | supply (uA) | OUT - vcm (mV) | start-up (mV) | slow ramp (mV) | brown-out (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 67.44 | 9.78 | 69.98 | 40.93 | -2.03 | 2.03 | 2.03 | 2.03 |
| tt, no wiring | 67.44 | 11.35 | 72.85 | 40.93 | -2.03 | 2.03 | 2.03 | 2.03 |
| ss_cold | 66.16 | 11.03 | 77.20 | 36.45 | -2.04 | 2.04 | 2.04 | 2.03 |
| ss_cold, no wiring | 66.16 | 13.20 | 78.80 | 36.45 | -2.04 | 2.04 | 2.04 | 2.03 |
| ss_hot | 66.96 | 7.06 | 76.25 | 40.02 | -2.56 | 2.56 | 2.56 | 2.56 |
| ss_hot, no wiring | 66.96 | 8.01 | 79.68 | 40.02 | -2.56 | 2.56 | 2.56 | 2.56 |
| ff_cold | 67.42 | 13.73 | 63.01 | 44.51 | -1.75 | 1.75 | 1.75 | 1.75 |
| ff_cold, no wiring | 67.42 | 16.30 | 64.66 | 44.51 | -1.75 | 1.75 | 1.75 | 1.75 |
| ff_hot | 66.49 | 9.23 | 62.43 | 49.69 | -3.68 | 3.68 | 3.68 | 3.68 |
| ff_hot, no wiring | 66.49 | 10.57 | 65.03 | 49.69 | -3.68 | 3.68 | 3.68 | 3.68 |
| sf_cold | 64.66 | 14.22 | 66.37 | 36.72 | -2.16 | 2.16 | 2.16 | 2.16 |
| sf_cold, no wiring | 64.66 | 18.24 | 62.30 | 36.72 | -2.16 | 2.16 | 2.16 | 2.16 |
| fs_hot | 64.98 | 8.85 | 61.60 | 50.63 | -5.87 | 5.87 | 5.87 | 5.87 |
| fs_hot, no wiring | 64.98 | 10.06 | 64.13 | 50.63 | -5.87 | 5.87 | 5.87 | 5.87 |

## Margins

| row | limit | schematic with the wiring estimate, worst | extracted block, worst (signed off) | margin after extraction | budget after extraction |
|---|---|---|---|---|---|
| dc_gain | at least 60 dB | 64.66 (sf_cold) | 64.52 (sf_cold) | 4.52 dB | 2 dB |
| unity_gain_freq | at least 5 MHz | 7.06 (ss_hot) | 6.88 (ss_hot) | 1.88 MHz | 1 MHz |
| phase_margin | at least 55 deg | 61.60 (fs_hot) | 59.09 (fs_hot) | 4.09 deg | 3 deg |
| supply_current | at most 60 uA | 50.63 (fs_hot) | 50.66 (fs_hot) | 9.34 uA | 55 uA at 1.3 times the bias |
| startup | at most 10 mV | 5.87 (fs_hot) | 5.90 (fs_hot) | 4.10 mV | |
| startup_slow_ramp | at most 10 mV | 5.87 (fs_hot) | 5.90 (fs_hot) | 4.10 mV | |
| startup_brownout | at most 10 mV | 5.87 (fs_hot) | 5.90 (fs_hot) | 4.10 mV | |
| offset_sigma | at most 2 mV | 0.897 (40 samples) | 0.859 (40 samples) | 1.14 mV | 1.3 mV designed |
| width | at most 200 um | | 199.91 um | 0.09 um | |
| height | at most 150 um | | 144.88 um | 5.12 um | |

Every row keeps its budget after extraction. The UGF at ss_hot and the phase margin at fs_hot
have the least room. The extraction took 0.18 MHz and 2.5 deg there against the estimate, and
they hold 0.88 MHz and 1.09 deg over their budgets. fs_hot is the phase margin's corner with the
kit's low MIM and resistor models, which its corner selects.

The supply row with the bias at 1.3 times its tt value: the study replaces the generator by a
source of 1.3 x 3.022 uA into NBIAS and adds the generator's own current beside IBIAS at the
same corner (1.29 to 1.68 uA). The largest sum is 53.47 uA at ff_hot, against the budget's
55 uA. The real generator stays within 1.236 times at the corners, so the signed-off worst is
50.66 uA.

The three start-up rows end at the same figure at every corner, so each is the op amp's
systematic offset, not a start-up residue. At fs_hot N2 must sit at VDD less VSG5 for 30 uA
while N1 sits at VDD less VSG3 for 3 uA. M5 runs at five times M4's current density, and the
first stage's gain is least there. Matching the densities would need M5 at about 160 segments
of 4/2. Halving M3 and M4 to 8 segments gave -3.06 mV at fs_hot in a sweep, but cost 0.7 dB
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
  calls it for each segment size, so no figure is typed. A 6/2 segment reads AD 1.71 um2 and PD
  12.57 um, which is 0.285 x 6 and 2 x (0.285 + 6). `tests/junctions/test_magic.py` (in
  `make test`) sets the printed figures beside Magic's extraction of the gallery cells that draw
  the same segments (the input and load pairs at 16 + 16, the M5 array and a three-finger pair).
- **Wiring.** `study/opamp/wiring.py` reads Magic's extraction (`signoff extract`) of the gallery
  cells at the op amp's sizes (the pairs at 16 + 16, the M8:M7:M6 mirror at 4:8:40, the M5 array
  and Cc's MIM cell) and writes `benches/opamp/wiring.sp`, which the study includes after the
  load of every bench. A wiring
  capacitor between two inner nodes stays between them (N1 to N2 is 33.1 fF), one to a port
  goes to the bench's net for it (Z to OUT is 55.2 fF across Cc's plates), and one to a rail or
  the substrate goes to ground or VDD. Wire resistance is left out.
- **Route.** The block route is an estimate: met2 of the trunk width (0.26 um) at Magic's 17.5
  aF/um2 of area and 37.76 aF/um of each edge to the substrate, 80 aF/um, over lengths read off
  the 200 x 150 um floorplan (N1 150 um, N2 250 um, TAIL 100 um, NBIAS 150 um, Z 50 um).

| node | wiring with the route (fF) |
|---|---|
| N1 | 148.1 |
| N2 | 142.6 |
| TAIL | 139.8 |
| NBIAS | 144.8 |
| Z | 62.8 |

N2 carries 142.6 fF of wiring beside the drawn junctions of M2 and M4, in line with the 120 to
130 fF of the finding. The block's extraction puts 152.9 fF of wiring on N2 (section Layout).
The first-stage margins before and after, all with Rz at two 7 um strips:

| row | no junctions, 40 fF on N2 (issue 10's schematic) | junctions, no wiring | junctions and wiring (signed off on the schematic then) |
|---|---|---|---|
| dc_gain, least | 64.66 dB (sf_cold) | 64.66 dB (sf_cold) | 64.66 dB (sf_cold) |
| unity_gain_freq, least | 7.42 MHz (ss_hot) | 7.18 MHz (ss_hot) | 6.42 MHz (ss_hot) |
| phase_margin, least | 61.89 deg (fs_hot) | 61.92 deg (fs_hot) | 59.37 deg (fs_hot) |

The wiring costs 2.6 deg at fs_hot and 0.76 MHz at ss_hot. Most of the UGF goes to N1, whose
148 fF lower the mirror pole next to the crossover, and to the 55 fF across Cc. The budget's
margins (2 dB, 1 MHz and 3 deg) all held on the schematic then, so Rz, Cc and M3/M4 kept their
sizes until the block's extraction took 2.4 deg more at fs_hot (section Sizing runs).

## Cells for the block

Every device of the op amp and of its generator has a gallery cell at its drawn size, signed off
in CI by `signoff/primitives.toml` (drc, lvs, pex, lef and the ratio bench), and the block places
those same cells. To be drawn, the generator's mirrors changed from one segment per device to
the segments below, because a device of one segment can't share its centroid with another. The
electrical sizes are the same (IBIAS 3.022 uA at tt against 3.027 uA before).

| group | cell | area (um2) |
|---|---|---|
| M1, M2 | `ccpair_nlvt_w6000_l2000_nf1_4x8` | 1791.3 |
| M3, M4 | `ccpair_plvt_w4000_l2000_nf1_4x8` | 1418.5 |
| M8, M7, M6 | `mirror_nlvt_w4000_l3000_nf1_r4_8_40_4x13` | 2631.9 |
| M5 | `array_plvt_w8000_l1000_nf1_2x4` | 583.4 |
| Cc | `mim_m3_w12100_l12100_2x2` | 659.5 |
| Rz | `res_hpo_w350_l8000_s2` | 64.6 |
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

The cells add up to 21,448 um2, 71 % of the 200 x 150 um that the area rows allow. MB10 was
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
| input_pair | M1, M2 | `ccpair_nlvt_w6000_l2000_nf1_4x8` | 69.205, 0 | 31.565 x 56.75 | 1791.3 | up |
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
| rz | Rz | `res_hpo_w350_l8000_s2` | 144, 73 | 4.63 x 13.95 | 64.6 | down |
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
the generator (dummies dropped). The RC extraction holds 2,291.8 fF and 28,815 resistors of
wiring in the op amp and 1,410.5 fF in the generator. The open items are the two faults that are
not caught (below). `make check-matching` passes the matching check on both blocks, all seven
groups of the op amp, the generator's four among them, with their centroids coincident (largest
distance 0.000 nm).

Every row on the extracted block, with the schematic's figure (wiring estimate) in brackets:

| corner | gain (dB) | UGF (MHz) | PM (deg) | supply (uA) | start-up (mV) | slow ramp (mV) | brown-out (mV) | IBIAS, generator block (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 67.37 (67.44) | 9.45 (9.78) | 67.34 (69.98) | 40.95 (40.93) | 2.05 (2.03) | 2.05 (2.03) | 2.05 (2.03) | 3.019 |
| ss_cold | 66.03 (66.16) | 10.35 (11.03) | 75.32 (77.20) | 36.41 (36.45) | 2.07 (2.04) | 2.07 (2.04) | 2.07 (2.03) | 2.756 |
| ss_hot | 66.90 (66.96) | 6.88 (7.06) | 73.80 (76.25) | 40.03 (40.02) | 2.58 (2.56) | 2.58 (2.56) | 2.58 (2.56) | 2.972 |
| ff_cold | 67.33 (67.42) | 13.12 (13.73) | 60.37 (63.01) | 44.54 (44.51) | 1.77 (1.75) | 1.77 (1.75) | 1.77 (1.75) | 3.256 |
| ff_hot | 66.45 (66.49) | 8.95 (9.23) | 59.93 (62.43) | 49.72 (49.69) | 3.71 (3.68) | 3.71 (3.68) | 3.71 (3.68) | 3.635 |
| sf_cold | 64.52 (64.66) | 13.06 (14.22) | 65.65 (66.37) | 36.73 (36.72) | 2.19 (2.16) | 2.19 (2.16) | 2.19 (2.16) | 2.728 |
| fs_hot | 64.96 (64.98) | 8.61 (8.85) | 59.09 (61.60) | 50.66 (50.63) | 5.90 (5.87) | 5.90 (5.87) | 5.90 (5.87) | 3.732 |

The generator block's IBIAS stays within 2.728 and 3.732 uA (rows 2.42 to 3.93 uA) and ends the
slow ramp and the brown-out within 0.0008 % (tt) and 0.0104 % (ff_cold) of its DC value. The
extraction costs the phase margin 0.7 to 2.6 deg and the UGF 0.2 to 1.2 MHz against the
estimate, and moves the gain and the supply by under 0.15 dB and 0.05 uA. The start-up rows
are the systematic offset, 0.03 mV larger than on the schematic. The margins are in the
section Margins.

### Offset over mismatch, extracted

signoff's 40 samples on the extracted block at tt and 1.08 V have a mean of -2.236 mV and a
sigma of 0.859 mV, from -3.56 to +0.25 mV. The same 40 samples on the schematic had a mean of
-1.949 mV and a sigma of 0.897 mV. The layout adds about -0.29 mV to the mean, which is what the
wiring and the different routes of N1 and N2 give, and leaves the sigma within sampling error
(about 11 % for 40 samples).

| offset (mV) | -3.5 | -3.0 | -2.5 | -2.0 | -1.5 | -1.0 | -0.5 | 0.0 | +0.5 |
|---|---|---|---|---|---|---|---|---|---|
| samples, extracted | 3 | 8 | 11 | 9 | 4 | 3 | 1 | 0 | 1 |

### What each bench costs

The RC-extracted op amp has 28,815 resistors. Run alone on the machine (one thread), the
start-up bench took 89 s at fs_hot with a 10 ns step and every node saved, and the slow ramp
53 s at ss_cold. Each transient bench now saves only its probes, and its largest step is 50 ns
(start-up) or 50 us (slow ramp, brown-out, and the generator's slow ramp and brown-out). That
moved no figure by more than 5 uV (start-up 5.9008 against 5.9009 mV at fs_hot, slow ramp
2.0708 against 2.0758 mV at ss_cold) and took the same runs to 21 s and 21 s. In the sign-off
run, with eight runs at a time on the eight cores, each run took:

| bench | runs | seconds a run |
|---|---|---|
| ac | 7 | 13.8 |
| dc | 7 | 9.7 |
| offset | 40 | 16.1 |
| startup | 7 | 36.3 |
| slow_ramp | 7 | 18.8 |
| brownout | 7 | 13.4 |
| bias_dc | 7 | 4.8 |
| bias_slow_ramp | 7 | 14.2 |
| bias_brownout | 7 | 10.4 |
| the six faults' rows | 42 | 12.1 to 27.2 |

In all the runs took 2,156 s. On CI's two cores (`.ci/run` at commit c81fb37, README) the spec
check took 543 s and the faults 234 s, and the whole of `.ci/run` 19 min 18 s of its 40.

## Saturation

VDS less VDSAT (BSIM4's) of each device, in mV, from the same study run.

| corner | M1 | M2 | M3 | M4 | M5 | M6 | M7 | M8 |
|---|---|---|---|---|---|---|---|---|
| tt | 528 | 399 | 377 | 506 | 467 | 524 | 101 | 407 |
| ss_cold | 329 | 213 | 599 | 715 | 440 | 481 | 9 | 484 |
| ss_hot | 492 | 343 | 269 | 417 | 383 | 440 | 74 | 349 |
| ff_cold | 588 | 478 | 435 | 545 | 540 | 598 | 137 | 448 |
| ff_hot | 748 | 598 | 105 | 254 | 478 | 554 | 197 | 314 |
| sf_cold | 233 | 120 | 657 | 770 | 444 | 481 | 47 | 436 |
| fs_hot | 847 | 696 | 44 | 194 | 470 | 550 | 152 | 363 |

M7 has 9 mV to spare at ss_cold and is the tightest device anywhere. M3 is a diode, so its small
figure at fs_hot only says that VSG3 is low there.

## Crossings

The shortest benches (ac and dc) at the crossings that the corner ranges allow, on the schematic
with the benches' wiring, with the generator's crossings of `doc/opamp_bias.md`:

| crossing | gain (dB) | UGF (MHz) | PM (deg) | supply (uA) |
|---|---|---|---|---|
| ss, -40 C, 1.08 V, low R and C | 66.32 | 14.87 | 65.51 | 49.55 |
| ff, 125 C, 1.08 V, low R and C | 65.54 | 8.78 | 62.35 | 48.39 |
| ff, 125 C, 1.32 V, high R and C | 65.83 | 6.48 | 75.61 | 36.70 |

These are the schematic's with the wiring estimate. The same two benches on the extracted block
(`python3 study/opamp/run.py --extracted build/signoff/opamp/netlists/opamp.spice`, the netlist
of the sign-off run under Runs):

| crossing | gain (dB) | UGF (MHz) | PM (deg) | supply (uA) |
|---|---|---|---|---|
| ss, -40 C, 1.08 V, low R and C | 66.10 | 13.70 | 64.00 | 49.40 |
| ff, 125 C, 1.08 V, low R and C | 65.48 | 8.54 | 59.86 | 48.41 |
| ff, 125 C, 1.32 V, high R and C | 65.80 | 6.31 | 73.27 | 36.72 |

Every row holds at the three crossings, on the schematic and on the extracted block. The UGF at
ff with high R and C, where Cc is high and IBIAS is 0.885 times tt, is the least, 6.31 MHz after
extraction, 1.31 MHz over its limit. The transient benches and mismatch were not run at the
crossings.

## Offset over mismatch

signoff's offset_sigma row runs 40 samples at tt and 1.08 V, one op amp each. The study runs 200
more, 20 op amps to an ngspice run (each holds about 55 MB) with seeds 1 to 10.

| offset (mV) | signoff, 40 samples | study, 200 samples |
|---|---|---|
| -4.5 | 0 | 2 |
| -4.0 | 0 | 7 |
| -3.5 | 3 | 18 |
| -3.0 | 3 | 27 |
| -2.5 | 13 | 39 |
| -2.0 | 5 | 33 |
| -1.5 | 8 | 37 |
| -1.0 | 5 | 20 |
| -0.5 | 2 | 13 |
| 0.0 | 0 | 3 |
| +0.5 | 0 | 1 |
| +1.0 | 1 | 0 |

Each bin is 0.5 mV wide and centred on its value. The 40 samples (the schematic's sign-off run
at 17:46, before the layout) give a mean of -1.949 mV and a sigma of 0.897 mV, the 200 give
-2.120 mV and 0.973 mV. The extracted block's 40 are under Layout. The mean is the systematic offset of
tt at 1.08 V (-2.03 mV in the dc bench). The sigma is under half the limit and well under the
1.3 mV that the plan designed for, because the pair and the load both grew for other reasons.
The 200 samples gave 0.866 mV while the generator's devices of several segments were written
with m, and 0.929 to 0.973 mV in three runs since, as each change of the generator's segments
changed the draws every op amp takes. The spread lies within the sampling error of 200 samples
(about 5 %) and the generator's own mismatch, which now counts in full.

## Faults

`signoff/opamp.toml` plants each fault in a copy of the project, builds the blocks again
(`make blocks`, which rebuilds `lattice` where a patch touches its source) and runs the one row
it must fail at the seven corners on the extracted block, or the matching check.
`tests/faults/write_patches.py` writes every patch from the sources as they stand, and
`make test` fails when a committed patch differs from what it writes.

| fault | patch | must fail | result on the layout |
|---|---|---|---|
| segment_off_centroid | one M1 segment of `input_pair` changes places with the M2 segment beside it (DABBAABBAD to DBABAABBAD in one row), and the compiler ignores its centroid guard | the matching check on the op amp block | caught: exit 1, "input_pair centroid FAIL" |
| cc_halved | Cc keeps two of its four plates, in the schematic and in `cells/opamp.toml` | phase_margin | caught: 29.95 deg at fs_hot, all seven corners under 55 deg (29.95 to 44.65) |
| input_pair_lmin | M1 and M2 at L = 0.15 um, in both | dc_gain | caught: 51.45 dB at ff_hot, all seven corners under 60 dB (51.45 to 54.98) |
| startup_removed | the generator without MB13 to MB16, in the schematic and in both blocks | startup_slow_ramp | not caught, listed |
| startup_removed_ramp | the same patch | bias_slow_ramp | caught: 84.73 % at ss_cold, three corners over 1 % |
| startup_removed_brownout | the same patch | bias_brownout | not caught, listed (`doc/opamp_bias.md`) |

startup_removed is not caught, and no bench of the op amp's can catch it as written. Without its
branch the generator ends the 10 ms ramp at 0.42, 0.27 and 0.47 uA at ss_cold, ff_cold and
sf_cold (one-off runs of the slow-ramp bench on a patched copy of the schematic, 2026-12-25
15:43 and 17:30), about a tenth of its running current. The extracted op amp in unity gain
still settles on that within 1.76, 1.75 and 1.88 mV of vcm there (the fault's run in the
sign-off run under Runs), because a follower reaches its input at DC with any tail current that
leaves gain. The same patch fails the generator's own row, so the dead branch is still seen in
CI. The fault stays listed in `signoff/pending`. We did not change the bench or weaken the op
amp to catch it.

## Second simulation at tt

`tests/opamp/hand_calc.py` (run by `make test`) takes gm, gds and the node capacitances from the
schematic's operating point, Cc and Rz from the kit's MIM and res_high_po models by hand, adds
the wiring estimate on N1 and N2 (to ground) and across Cc, and compares with the ac bench on the
schematic with the same estimate:

| figure | hand | simulated | tolerance |
|---|---|---|---|
| gain (dB), gm2/(gds2 + gds4) x gm5/(gds5 + gds6) | 67.49 | 67.44 | 2 dB |
| UGF (MHz), gm1/(2 pi Cc) | 9.19 | 9.78 | 25 % |
| PM (deg) | 65.0 | 70.0 | 10 deg |
| zero, from 1/gm5 against Rz | left half plane | left half plane | the same |

The phase margin by hand takes the second pole gm5 Cc / (C1 CL + Cc (C1 + CL)) at 17.2 MHz, the
pole of Rz with N2's capacitance at 19.5 MHz, the mirror pole at N1 (7.9 MHz) with its zero at
twice that, and the compensation zero at -8.38 MHz (Rz 17.85 kohm against 1/gm5 of 2.75 kohm,
Cc 1.258 pF with the 55 fF across its plates). The hand figure lands 5 deg low, because it takes
the 33 fF between N1 and N2 to ground on both. The two-pole and zero estimate alone gives about
108 deg, because the mirror pole sits at the UGF with M3 and M4 at 128 um2 each. The simulated
zero's half plane is read from the current into a short at OUT at 1 GHz (gm5 less 1/Rz). A
factor of 2 in the gain (6 dB) or the UGF, or a zero in the wrong half plane (about 90 deg at
this Rz), fails the test.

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
| first-stage output N2 (fF) | 452.7 | 469.0 | -16.3 fF | 25 fF |
| UGF (MHz), gm1/(2 pi Cc) against the ac bench | 9.207 | 9.452 | -2.6 % | 15 % |

One plate is a quarter of Cc, so a missing or a doubled plate fails by far. On N2 the
extraction holds 152.9 fF of wiring and 316.1 fF of devices (M5's eight gates 220.6 fF, M2's
drains 65.7 fF, M4's 29.6 fF). The hand sum reads 16.3 fF low, because it leaves out the
coupling between N2's tracks and the tracks beside them. The tolerance catches a missing or a
doubled drain pair (57.5 and 50.6 fF of cell wiring), but not M5's 14.5 fF of gate wiring
counted twice by hand. That case is in the tests and listed in `signoff/pending` as a miss.
gm1 is 72.65 uS. The ac bench's UGF lands 2.6 % above gm1/(2 pi Cc), where the zero below the
crossing lifts the gain a little more than the second pole takes. A factor of 2 either way fails.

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
| `signoff run signoff/opamp.toml -v` on the block with Rz at two 8 um strips and the cheaper transient benches (commits 832089a to 2205694) | 2026-12-25 19:21 to 19:27 | SIGNOFF OPEN; drc, lvs, pex, lef and lock passed on both blocks; every spec row met (the tables under Layout and Margins); segment_off_centroid, cc_halved (29.95 deg at fs_hot), input_pair_lmin (51.45 dB at ff_hot) and startup_removed_ramp (84.73 % at ss_cold) caught, startup_removed and startup_removed_brownout not caught and listed; the run times of What each bench costs |
| `python3 study/opamp/run.py --workers 3`, Rz at two 8 um strips | 2026-12-25 19:22 to 19:25 | the corner, margin, supply, saturation, crossing and offset tables of the schematic |
| `python3 tests/opamp/hand_calc.py`, Rz at two 8 um strips | 2026-12-25 19:26 | the schematic table of the second simulation |
| `python3 study/opamp/extracted.py --extract` | 2026-12-25 19:27 | the extracted table of the second simulation |
| `python3 study/opamp/run.py --extracted` on a copy of that sign-off run's extracted netlist (3 workers) | 2026-12-25 19:35 | the extracted crossing table |
| `make check-matching` with both blocks | 2026-12-25 19:42 | 102 PASS lines, every rule of the 23 gallery match files and of both blocks' 7 and 4 groups |
| `signoff run signoff/primitives.toml` with Rz's 8 um cell | 2026-12-25 19:27 to 19:28 | SIGNOFF PASS, 37 cells, `res_hpo_w350_l8000_s2` 64.6 um2 |
| one-off ngspice runs of that sign-off run's start-up (fs_hot) and slow-ramp (ss_cold) decks with fewer saved vectors and larger steps | 2026-12-25 19:17 to 19:21 | the bench costs under Layout |
| one-off ngspice runs of the first sign-off run's ac decks with Rz's two strips at 8 and 9 um in the extracted netlist | 2026-12-25 19:14 to 19:23 | 59.04 and 60.30 deg at fs_hot, 65.45 deg at sf_cold with 8 um |
| `signoff run signoff/opamp.toml -v`, first run on the block (commit f43d2cc and the uncommitted generator block), Rz at two 7 um strips | 2026-12-25 19:03 to 19:14 | every spec row met after extraction, but 56.99 deg at fs_hot, 1.99 deg over the limit where the budget keeps 3 deg; spec took 308 s and the faults 363 s on eight cores |
| `signoff extract signoff/primitives.toml` on the five cells, then `python3 study/opamp/wiring.py` | 2026-12-25 17:05 to 17:10 | `benches/opamp/wiring.sp` and the table of wiring per node |
| `signoff run signoff/opamp.toml` with the junctions and the wiring, the generator's segments as its gallery cells draw them (MB10 as 12 x 10/10) | 2026-12-25 17:46 | SIGNOFF OPEN; every ROW/schematic item met; cc_halved (32.57 deg at fs_hot), input_pair_lmin (51.52 dB at ff_hot) and startup_removed_ramp (92.0 % at ff_cold) caught, startup_removed and startup_removed_brownout not caught and listed; the 40 offset samples above |
| `python3 study/opamp/run.py --run /tmp/oa/study6 --signoff build/signoff/opamp` (ngspice 45, 4 workers) | 2026-12-25 17:47 | the corner, margin, supply, saturation, crossing and offset tables, and the two right-hand columns of the table before and after the wiring |
| the same two runs before the generator's segments changed (`/tmp/oa/study3` at 17:12, `/tmp/oa/study4` at 17:29, `/tmp/oa/study5` at 17:35) | 2026-12-25 17:12 to 17:35 | within 0.05 MHz, 0.05 deg and 0.3 uA of these, study5 to the digit but for the 200 offset samples; offset sigma 0.866, 0.929 and 0.961 mV over them |
| `python3 tests/opamp/hand_calc.py` with the wiring | 2026-12-25 17:12 | the table of the second simulation |
| `python3 tests/junctions/test_magic.py` | 2026-12-25 17:12 | 7 tests passed; the printed junctions of the four cells' segments agree with Magic's to its two printed decimals |
| `signoff run signoff/opamp.toml` on the tree of commit f9cbcd5, before the junctions and the wiring | 2026-12-25 16:01 | SIGNOFF OPEN; cc_halved caught at 31.98 deg at fs_hot |
| `python3 study/opamp/run.py --run /tmp/oa/study2 --signoff build/signoff/opamp`, before the junctions and the wiring, with 40 fF on N2 | 2026-12-25 16:02 | the left-hand column of the table before and after the wiring |
| `python3 tests/opamp/hand_calc.py`, before the wiring | 2026-12-25 16:01 | 76.0 deg by hand against 73.5 deg |
| `signoff run signoff/primitives.toml` with the generator's cells, and again with MB10's 10/10 cell | 2026-12-25 17:33 and 17:45 | SIGNOFF PASS, 36 cells; the areas of the table of cells for the block; ratio errors of the generator's mirrors at most 0.024 % |
| `lattice size schematic/opamp.size.toml` (commit 5114165) | 2026-12-25 16:04 | the table column of the device table |
| one-off sizing sweeps and fault probes outside the repository | 2026-12-25 15:36 to 15:59 | the sizing-run table and the start-up fault's currents |

## Not covered

- The crossings ran the ac and dc benches only, on the schematic and on the extracted block, not
  the transient benches or mismatch. The generator's own block ran its dc and start-up benches
  at the crossings after extraction (`doc/opamp_bias.md`).
- The study's corners, crossings and 200 mismatch samples are the schematic's with the wiring
  estimate. Only signoff's 40 samples ran on the extracted block.
- Mismatch ran at tt and 1.08 V only, as the row asks.
- N1 and N2 are routed alike from the two pairs but are not mirror images, and the extracted
  offset's mean moved by -0.29 mV.
- The op amp's own copy of the generator is judged only through the op amp's rows. The
  generator's rows judge its own block, whose floorplan differs.
- The systematic offset (up to 5.90 mV at fs_hot) sets the start-up rows' figures and was not
  designed out.
