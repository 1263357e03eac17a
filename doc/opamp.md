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
is the instance XB of `opamp_bias`. Every bench of `benches/opamp/` loads the inner nodes with
the wiring of `benches/opamp/wiring.sp` (section Drawn junctions and wiring). There is no m= on any transistor of the op amp,
because the kit's mismatch terms scale with the subcircuit's `mult` parameter and not with m, so
m copies would draw one mismatch for all of them. `schematic/opamp.match` lists the input pair,
the load mirror and the M8:M7:M6 mirror.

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
| Rz | | 2 res_high_po_0p35 strips of 7 um | | | 15.86 kohm at tt |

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
| both, Rz two 7 um strips (the design) | 64.66 | 7.42 | 61.89 | 66 / 57 |
| both, Rz two 7.5 um strips | 64.66 | 7.83 | 63.03, but 68.07 at sf_cold | 66 / 57 |
| both, Rz two 9 um strips | 64.66 | 9.76 | 34.31 (sf_cold) | 66 / 57 |

The first cut missed the phase margin at fs_hot and left M7 in triode at ss_cold, as the plan's
risk list expected. Rz is the phase margin's lever. Its zero moves below the UGF as Rz grows, and
past about 16 kohm it lands so low at the cold corners, where R is high, that the gain crosses
unity far out and sf_cold loses its margin. Two 7 um strips sit between the two.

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

From `python3 study/opamp/run.py` (run given under Runs), which runs the same benches as
`signoff/opamp.toml` on the schematic, once as signoff runs them and once without the benches'
wiring (the drawn junctions stay). The signed-off figures are the first line of each corner,
and they equal those of the sign-off run to the digits shown.

| corner | gain (dB) | UGF (MHz) | PM (deg) | supply (uA) | OUT - vcm (mV) | start-up (mV) | slow ramp (mV) | brown-out (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 67.44 | 8.84 | 68.86 | 40.93 | -2.03 | 2.03 | 2.03 | 2.03 |
| tt, no wiring | 67.44 | 10.08 | 72.18 | 40.93 | -2.03 | 2.03 | 2.03 | 2.03 |
| ss_cold | 66.16 | 9.23 | 78.63 | 36.45 | -2.04 | 2.04 | 2.04 | 2.04 |
| ss_cold, no wiring | 66.16 | 10.60 | 81.93 | 36.45 | -2.04 | 2.04 | 2.04 | 2.04 |
| ss_hot | 66.96 | 6.42 | 74.28 | 40.02 | -2.56 | 2.56 | 2.56 | 2.56 |
| ss_hot, no wiring | 66.96 | 7.18 | 77.89 | 40.02 | -2.56 | 2.56 | 2.56 | 2.56 |
| ff_cold | 67.42 | 12.30 | 63.16 | 44.51 | -1.75 | 1.75 | 1.75 | 1.75 |
| ff_cold, no wiring | 67.42 | 14.29 | 65.76 | 44.51 | -1.75 | 1.75 | 1.75 | 1.75 |
| ff_hot | 66.49 | 8.64 | 60.48 | 49.69 | -3.68 | 3.68 | 3.68 | 3.68 |
| ff_hot, no wiring | 66.49 | 9.79 | 63.19 | 49.69 | -3.68 | 3.68 | 3.68 | 3.68 |
| sf_cold | 64.66 | 11.06 | 74.55 | 36.72 | -2.16 | 2.16 | 2.16 | 2.16 |
| sf_cold, no wiring | 64.66 | 13.25 | 76.15 | 36.72 | -2.16 | 2.16 | 2.16 | 2.16 |
| fs_hot | 64.98 | 8.37 | 59.37 | 50.63 | -5.87 | 5.87 | 5.87 | 5.86 |
| fs_hot, no wiring | 64.98 | 9.44 | 61.92 | 50.63 | -5.87 | 5.87 | 5.87 | 5.87 |
| tt | 528 | 399 | 377 | 506 | 467 | 524 | 101 | 407 |
| ss_cold | 329 | 213 | 599 | 715 | 440 | 481 | 9 | 484 |
| ss_hot | 492 | 343 | 269 | 417 | 383 | 440 | 74 | 349 |
| ff_cold | 588 | 478 | 435 | 545 | 540 | 598 | 137 | 448 |
| ff_hot | 748 | 598 | 105 | 254 | 478 | 554 | 197 | 314 |
| sf_cold | 233 | 120 | 657 | 770 | 444 | 481 | 47 | 436 |
| fs_hot | 847 | 696 | 44 | 194 | 470 | 550 | 152 | 363 |

## Margins

| row | limit | worst, as signed off | margin | budget after extraction |
|---|---|---|---|---|
| dc_gain | at least 60 dB | 64.66 (sf_cold) | 4.66 dB | 2 dB |
| unity_gain_freq | at least 5 MHz | 6.42 (ss_hot) | 1.42 MHz | 1 MHz |
| phase_margin | at least 55 deg | 59.37 (fs_hot) | 4.37 deg | 3 deg |
| supply_current | at most 60 uA | 50.63 (fs_hot) | 9.37 uA | 55 uA at 1.3 times the bias |
| startup | at most 10 mV | 5.87 (fs_hot) | 4.13 mV | |
| startup_slow_ramp | at most 10 mV | 5.87 (fs_hot) | 4.13 mV | |
| startup_brownout | at most 10 mV | 5.86 (fs_hot) | 4.14 mV | |
| offset_sigma | at most 2 mV | 0.897 (40 samples) | 1.10 mV | 1.3 mV designed |

Every row keeps its budget with the drawn junctions and the wiring. The UGF at ss_hot has the
least room, 0.42 MHz over its budget, so the block's own extraction must not cost it more than
that. fs_hot is the phase margin's corner with the kit's low MIM and resistor models, which its
corner selects.

The supply row with the bias at 1.3 times its tt value: the study replaces the generator by a
source of 1.3 x 3.022 uA into NBIAS and adds the generator's own current beside IBIAS at the
same corner (1.29 to 1.68 uA). The largest sum is 53.47 uA at ff_hot, against the budget's
55 uA. The real generator stays within 1.236 times at the corners, so the signed-off worst is
50.63 uA.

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
the plan"), so the schematic and the benches now carry what the layout will draw.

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
  and Cc's MIM cell) and writes `benches/opamp/wiring.sp`, which every bench includes. A wiring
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
130 fF of the finding. The first-stage margins before and after:

| row | no junctions, 40 fF on N2 (issue 10's schematic) | junctions, no wiring | junctions and wiring (signed off) |
|---|---|---|---|
| dc_gain, least | 64.66 dB (sf_cold) | 64.66 dB (sf_cold) | 64.66 dB (sf_cold) |
| unity_gain_freq, least | 7.42 MHz (ss_hot) | 7.18 MHz (ss_hot) | 6.42 MHz (ss_hot) |
| phase_margin, least | 61.89 deg (fs_hot) | 61.92 deg (fs_hot) | 59.37 deg (fs_hot) |

The wiring costs 2.6 deg at fs_hot and 0.76 MHz at ss_hot. Most of the UGF goes to N1, whose
148 fF lower the mirror pole next to the crossover, and to the 55 fF across Cc. The budget's
margins (2 dB, 1 MHz and 3 deg) all hold, so Rz, Cc and M3/M4 keep their sizes.

## Cells for the block

Every device of the op amp and of its generator now has a gallery cell at its drawn size, signed
off in CI by `signoff/primitives.toml` (drc, lvs, pex, lef and the ratio bench). The block that
places and routes them is not built yet. To be drawn, the generator's mirrors changed from one
segment per device to the segments below, because a device of one segment can't share its
centroid with another. The electrical sizes are the same (IBIAS 3.022 uA at tt against 3.027 uA
before), and every schematic figure above comes from the changed schematic.

| group | cell | area (um2) |
|---|---|---|
| M1, M2 | `ccpair_nlvt_w6000_l2000_nf1_4x8` | 1791.3 |
| M3, M4 | `ccpair_plvt_w4000_l2000_nf1_4x8` | 1418.5 |
| M8, M7, M6 | `mirror_nlvt_w4000_l3000_nf1_r4_8_40_4x13` | 2631.9 |
| M5 | `array_plvt_w8000_l1000_nf1_2x4` | 583.4 |
| Cc | `mim_m3_w12100_l12100_2x2` | 659.5 |
| Rz | `res_hpo_w350_l7000_s2` | 60.0 |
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

The cells add up to 21,443 um2 (areas from the primitives' sign-off runs under Runs), 71 % of
the 200 x 150 um that the area rows allow, before any channel is routed. MB10 was first drawn
as three 20/20 segments, whose ring of twelve 20/20 dummies took 7,478 um2 around 1,200 um2 of
capacitor and brought the sum to 82 %. Twelve 10/10 segments give the same gate area in
4,428 um2, and the generator's rows and loop gain hold with them (`doc/opamp_bias.md`). The block
still has to place 21,443 um2 of cells with their channels in 30,000 um2, so its floorplan is
tight. `signoff/opamp.toml` holds the area as two rows of our own, width at most 200 um and
height at most 150 um, which are listed in `signoff/pending` until the block is drawn.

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
| ss, -40 C, 1.08 V, low R and C | 66.32 | 13.05 | 66.23 | 49.55 |
| ff, 125 C, 1.08 V, low R and C | 65.54 | 8.27 | 60.21 | 48.39 |
| ff, 125 C, 1.32 V, high R and C | 65.83 | 5.92 | 73.54 | 36.70 |

Every row holds at the three crossings. The UGF at ff with high R and C, where Cc is high and
IBIAS is 0.885 times tt, is 5.92 MHz, 0.92 MHz over its limit and under the 1 MHz that the
budget keeps at the corners. A crossing is not a corner of the specification, so no row fails,
but the block's extraction will be run there too.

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

Each bin is 0.5 mV wide and centred on its value. The 40 samples give a mean of -1.949 mV and a
sigma of 0.897 mV, the 200 give -2.120 mV and 0.973 mV. The mean is the systematic offset of
tt at 1.08 V (-2.03 mV in the dc bench). The sigma is under half the limit and well under the
1.3 mV that the plan designed for, because the pair and the load both grew for other reasons.
The 200 samples gave 0.866 mV while the generator's devices of several segments were written
with m, and 0.929 to 0.973 mV in three runs since, as each change of the generator's segments
changed the draws every op amp takes. The spread lies within the sampling error of 200 samples
(about 5 %) and the generator's own mismatch, which now counts in full.

## Faults

`signoff/opamp.toml` plants each fault in a copy of the project and runs the one row it must
fail, at the seven corners.

| fault | patch | row | result in the sign-off run |
|---|---|---|---|
| cc_halved | `tests/faults/cc_halved.patch`, Cc keeps two of its four plates | phase_margin | caught: 32.57 deg at fs_hot, all seven corners under 55 deg |
| input_pair_lmin | `tests/faults/input_pair_lmin.patch`, M1 and M2 at L = 0.15 um | dc_gain | caught: 51.52 dB at ff_hot, all seven corners under 60 dB |
| startup_removed | `tests/faults/startup_removed.patch`, the generator without MB13 to MB16 | startup_slow_ramp | not caught, listed |
| startup_removed_ramp | the same patch | bias_slow_ramp | caught: 91.68 % at ff_cold |
| startup_removed_brownout | the same patch | bias_brownout | not caught, listed (`doc/opamp_bias.md`) |

startup_removed is not caught, and no bench of the op amp's can catch it as written. Without its
branch the generator ends the 10 ms ramp at 0.42, 0.27 and 0.47 uA at ss_cold, ff_cold and
sf_cold (one-off runs of the slow-ramp bench on a patched copy, 2026-12-25 15:43, and again at 17:30
with the drawn junctions and the wiring, to the same figures), about a tenth
of its running current. The op amp in unity gain still settles on that, within 1.8, 1.5 and
1.9 mV of vcm, because a follower reaches its input at DC with any tail current that leaves
gain. The same patch fails the generator's own row, so the dead branch is still seen in CI. The
fault stays listed in `signoff/pending`. We did not change the bench or weaken the op amp to
catch it.

## Second simulation at tt

`tests/opamp/hand_calc.py` (run by `make test`) takes gm, gds and the node capacitances from the
operating point, Cc and Rz from the kit's MIM and res_high_po models by hand, adds the benches'
wiring on N1 and N2 (to ground) and across Cc, and compares with the ac bench:

| figure | hand | simulated | tolerance |
|---|---|---|---|
| gain (dB), gm2/(gds2 + gds4) x gm5/(gds5 + gds6) | 67.49 | 67.44 | 2 dB |
| UGF (MHz), gm1/(2 pi Cc) | 9.21 | 8.85 | 25 % |
| PM (deg) | 63.5 | 68.9 | 10 deg |
| zero, from 1/gm5 against Rz | left half plane | left half plane | the same |

The phase margin by hand takes the second pole gm5 Cc / (C1 CL + Cc (C1 + CL)) at 17.2 MHz, the
pole of Rz with N2's capacitance at 21.9 MHz, the mirror pole at N1 (7.9 MHz) with its zero at
twice that, and the compensation zero at -9.65 MHz (Rz 15.86 kohm against 1/gm5 of 2.75 kohm,
Cc 1.258 pF with the 55 fF across its plates). The hand figure lands 5.4 deg low, because it
takes the 33 fF between N1 and N2 to ground on both. Before the wiring it landed 2.4 deg high
(76.0 against 73.5 deg). The two-pole and zero estimate alone gives about 108 deg, because the
mirror pole sits at the UGF with M3 and M4 at 128 um2 each. The simulated zero's half plane is read from the current
into a short at OUT at 1 GHz (gm5 less 1/Rz). A factor of 2 in the gain (6 dB) or the UGF, or
a zero in the wrong half plane (about 90 deg at this Rz), fails the test.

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

- Nothing here is extracted. The op amp has no layout, so every row is met on the schematic only
  and its layout items stay in `signoff/pending`.
- The wiring comes from the cells drawn alone and a route estimate, not from the block. Wire
  resistance is left out, and the generator's inner nodes carry no wiring.
- The crossings ran the ac and dc benches only, not the transient benches or mismatch.
- Mismatch ran at tt and 1.08 V only, as the row asks.
- The systematic offset (up to 5.87 mV at fs_hot) sets the start-up rows' figures and was not
  designed out.
