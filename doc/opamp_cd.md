# Op amp with the common-drain output

opamp_cd is the two-stage op amp of Fig. 6 of "Two-stage externally compensated op amp": the
op amp's first stage and p-channel second stage, followed by the n-channel common-drain output
stage M9 with its current source M10. M9 is the kit's native nfet_03v3_nvt with its body on the
substrate, the one device of the design outside nfet_01v8_lvt and pfet_01v8_lvt, because an lvt
follower leaves M5 no headroom at 1.08 V (section Follower study). M10 is the fourth device of the
bias mirror M8:M7:M6:M10, so the follower's current tracks IT and I2. Rz and Cc run in series
from the first-stage output N2 to M9's gate N3, which keeps the follower outside the Miller loop
(section Compensation).

The schematic is `schematic/opamp_cd.spice` (subckt `opamp_cd`, ports VDD, VSS, INP, INN and
OUT), written by `schematic/opamp_cd.py` with the op amp's segment writer, one instance line per
drawn segment with the drawn AD, AS, PD and PS that `lattice junctions` prints, the native
segment included. The bias generator is the instance XB of `opamp_bias`, as in the op amp.
`schematic/opamp_cd.match` lists the input pair, the load mirror, the four-device bias mirror and
the generator's groups. `make check-devices` holds every transistor to nfet_01v8_lvt or
pfet_01v8_lvt at L of 0.35 um or more, except the segments of M9 in opamp_cd, which must be
nfet_03v3_nvt at L of 0.5 um or more. opamp_cd is not laid out yet.

| net | meaning |
|---|---|
| N1 | drains of M1 and M3, gate of the load mirror |
| N2 | drains of M2 and M4, the first-stage output and M5's gate |
| N3 | drains of M5 and M6, M9's gate and Cc's bottom plate |
| TAIL | sources of M1 and M2, drain of M7 |
| NBIAS | the generator's output, the gates of M6, M7, M8 and M10 |
| Z | between Rz and Cc |

## Device table

`schematic/opamp_cd.size.toml` holds opamp_cd's case for `lattice size`: 1.2 V, IT and I2 at 3
times the generator's 3.024 uA, the op amp's excess-bias choices and the drawn gate areas of M1
and M3. The method sizes the two gain stages only, so M9 and M10 have no table column. The
table is the output of `lattice size schematic/opamp_cd.size.toml` at commit 7519e3c, and the
currents are from the operating point at tt in the schematic study (section Runs).

| device | `lattice size`: W/L, W x L (um) | drawn: segments x (W/L in um) | drawn W/L | drawn over table | current at tt (uA) |
|---|---|---|---|---|---|
| M1, M2 | 16.93, 49.37 x 2.92 | 12 x (6 / 2) each, nfet_01v8_lvt | 36.0 | 2.13 | 4.25, 4.31 |
| M3, M4 | 7.55, 31.08 x 4.12 | 16 x (4 / 2) each, pfet_01v8_lvt | 32.0 | 4.24 | 4.25, 4.31 |
| M5 | 24.53, 34.34 x 1.4 | 2 x (8 / 1), pfet_01v8_lvt | 16.0 | 0.65 | 9.05 |
| M6 | 23.35, 32.70 x 1.4 | 12 x (4 / 3), nfet_01v8_lvt | 16.0 | 0.69 | 9.05 |
| M7 | 23.35, 32.70 x 1.4 | 12 x (4 / 3), nfet_01v8_lvt | 16.0 | 0.69 | 8.56 |
| M8 | 7.78, 10.90 x 1.4 | 4 x (4 / 3), nfet_01v8_lvt | 5.33 | 0.69 | 3.02 |
| M9 | | 4 x (4 / 0.5), nfet_03v3_nvt | 32.0 | | 18.43 |
| M10 | | 24 x (4 / 3), nfet_01v8_lvt | 32.0 | | 18.43 |
| Cc | | 4 cap_mim_m3_1 plates of 13.5 x 13.5 um | | | 1.494 pF at tt |
| Rz | | 2 res_high_po_0p35 strips of 10 um | | | 21.83 kohm at tt |

Simulation moved every size from the plan's first table (M1 and M2 at 12 x 6/2, M5 at 4 x 8/3,
M6 at 4, M7 at 5, M8 at 2, M9 at 10 and M10 at 12 segments, 1.2 pF and 8 kohm):
- M1 and M2 keep the plan's 12 x (6/2), 2.1 times the table's W/L for the same reason as in the
  op amp: at 50 mV of excess bias the pair reaches gm/ID of about 24 /V in ngspice, not the
  square law's 40 /V. M3 and M4 are the op amp's load, 128 um2 each, for the offset.
- The mirror keeps the op amp's 4/3 segment with M8 at 4 segments, and its ratio became
  4:12:12:24, so IT and I2 are 3 IBIAS and I9 is 6 IBIAS. IT went from the plan's 7.1 uA to 9 uA
  for the UGF at ss_hot, and I2 from 6 to 9 uA so that M5's pole at N3 stays clear of the UGF.
  The pattern is a full 4 x 13 core (the gallery's mirror_nlvt_w4000_l3000_nf1_r4_12_12_24_4x13).
- M5 went from 4 x (8/3) to 2 x (8/1). The plan's M5 put 96 um2 of gate on N2, which with Cc on
  M9's gate moves the second pole down to about 12 MHz. At W/L 16 and 9 uA M5 holds N2 low
  enough that M4 keeps its VDS at fs_hot (63.75 dB). At 4 x (8/1) the gain fell to 57.3 dB there.
- M9 keeps the kit's 4/0.5 bin, one of the few that its model holds (finding 19), at 4 segments
  instead of 10. The higher current density lifts VGS9 by 32 to 58 mV, and with it M6's VDS
  (OUT + VGS9). At ff_hot and 1.08 V the gain went from 60.02 dB with 10 segments to 63.09 dB.
- Cc of 1.49 pF and Rz of 21.8 kohm put the Rz zero in the left half plane at about 8.5 MHz
  (1/gm5 is 9.8 kohm at tt), where its lead makes up for the follower's output pole (25 MHz by
  hand at tt) and the Miller-split pole at N3 (40 MHz).

## Compensation

In the plan, Cc and Rz ran from N2 to OUT, past the follower (finding 18 of "Design review of the
plan", where Cc on M9's gate with the plan's 8 kohm gave -4.4 to 29.9 deg). With the gallery
cells' wiring on N3 that loop is not stable. The follower and the 2 pF load then sit inside the
Miller loop, whose inner loop (M5, N3, M9, OUT and back through Cc) crosses 0 dB near the
follower's own pole, and the loop gain rises above 0 dB again at 25 to 35 MHz. The phase margin
that the ac bench reads at the first crossing does not show that. It showed in the sign-off run
as -115.96 deg at ff_cold and a start-up error of 125 to 365 mV at every corner. Without any
wiring on N3 the loop gain still came back to +2.4 dB at 35 MHz at fs_hot.

We tried three times to keep Cc on OUT, in one-off sweeps outside the repository (2026-12-26,
01:50 to 02:06, the seven corners, the gallery wiring estimate). Each variant was judged on the
rows and on the largest loop gain beyond twice the UGF.

| attempt | what changed | best result |
|---|---|---|
| 1 | the plan's sizes with Cc on OUT | -115.96 deg at ff_cold, loop gain back to +15.96 dB at ss_cold |
| 2 | 108 variants: Cc 1.2 to 2.4 pF, M10 at 24 or 32, I2 of 3 or 6 uA, 0 to 200 fF more on N3, Rz of none, one or two 3.05 um strips | one variant reached 55 deg with 5 MHz and no second crossing: 55.13 deg and 6.18 MHz, with an ideal 100 fF on N3, its loop gain back within 1.24 dB of 0 dB at ff_cold and 54.1 uA |
| 3 | 60 variants with M5 at 8/1, 4/1, 8/2 or 8/0.5 (less gate on N2), I2 of 3 to 12 uA, Rz of 3 to 16 um | 56.8 deg and 9.93 MHz, its loop gain back within 0.43 dB of 0 dB at ff_cold and 61.5 uA |

Returned to M9's gate instead, the follower is outside the Miller loop and adds one pole, whose
lag Rz's zero makes up for once Rz is above 1/gm5 and the zero lies in the left half plane. The finding 18 probe had Rz at 8 kohm, under 1/gm5,
which put the zero in the right half plane. 300 variants of M5, I2, Cc and Rz were swept that
way (same date, 02:10 to 02:17) and the table above is the one with the most margin on every row
together. Its loop gain falls steadily past the UGF at every corner and crossing, at most
-4.59 dB (ss_cold) anywhere beyond twice the UGF in a one-off run of the ac bench with that
measure added (2026-12-26 03:20). The bench itself reads the phase margin at the first crossing
only, which a loop with a later one passes (a listed miss, tests:ac_bench.second_crossing). The fault cc_to_out of `signoff/opamp_cd.toml` returns Cc to OUT, and the phase margin
row must catch it.

## Rows on the schematic

From `python3 study/opamp/run.py --block opamp_cd` (section Runs). The benches of
`benches/opamp_cd/` carry the wiring estimate of `benches/opamp_cd/wiring.sp`, from the extracted
gallery cells at opamp_cd's sizes and a block route estimate, written by `study/opamp/wiring.py
--block opamp_cd`. It puts 133 fF on N1, 114 fF on N2, 178 fF on N3 and 76 fF on Z. signoff
holds the schematic to every row with the same benches (items ROW/schematic) until the block
is laid out.
Every row is held with INP driven from an ideal source, as the benches drive it.

| row | limit | worst on the schematic (corner) | margin | budget | without the wiring |
|---|---|---|---|---|---|
| dc_gain | at least 60 dB | 63.75 (fs_hot) | 3.75 | 2 | 63.75 |
| unity_gain_freq | at least 5 MHz | 6.83 (ss_hot) | 1.83 | 1 | 7.47 |
| phase_margin | at least 55 deg | 64.24 (fs_hot) | 9.24 | 3 | 71.40 |
| supply_current | at most 60 uA | 50.22 (fs_hot) | 9.78 | | 50.22 |
| startup | at most 10 mV | 4.58 (fs_hot) | 5.42 | | 4.58 |
| startup_slow_ramp | at most 10 mV | 4.58 (fs_hot) | 5.42 | | 4.58 |
| startup_brownout | at most 10 mV | 4.58 (fs_hot) | 5.42 | | 4.58 |
| startup_slow_ramp_supply | at most 5 % | 0.0008 (ff_cold) | 5.00 | | |
| startup_brownout_supply | at most 5 % | 0.011 (ff_cold) | 4.99 | | |
| offset_sigma | at most 2 mV | 0.947 (40 samples, sign-off) | 1.05 | | |

| corner | gain (dB) | UGF (MHz) | PM (deg) | 1 GH UGF (MHz) | 1 GH PM (deg) | supply (uA) | OUT - vcm (mV) |
|---|---|---|---|---|---|---|---|
| tt | 66.46 | 10.07 | 76.67 | 9.88 | 79.98 | 40.52 | -1.74 |
| ss_cold | 64.95 | 9.70 | 87.19 | 10.45 | 92.91 | 35.36 | -1.92 |
| ss_hot | 65.78 | 6.83 | 81.38 | 6.72 | 83.16 | 39.56 | -2.16 |
| ff_cold | 66.52 | 14.93 | 72.54 | 14.72 | 77.22 | 44.05 | -1.52 |
| ff_hot | 65.06 | 9.05 | 66.54 | 9.01 | 69.64 | 49.16 | -2.96 |
| sf_cold | 63.85 | 14.63 | 78.85 | 14.66 | 84.06 | 36.12 | -1.89 |
| fs_hot | 63.75 | 8.73 | 64.24 | 8.68 | 67.39 | 50.22 | -4.58 |

The start-up, slow-ramp and brown-out errors equal |OUT - vcm| at every corner, so all three end
on the DC operating point, and the supply current 1 ms after VDD settles is within 0.011 % of its
DC value. With the generator replaced by 1.3 times its tt current (3.929 uA) and the generator's
own current added, the supply is at most 52.92 uA (ff_hot), inside the budget's 55 uA.

## Headroom

M6's VDS is OUT plus VGS9, and VGS9 is negative at every corner, most at ff_hot.

| corner | OUT (V) | VGS9 (mV) | M5 VDS / VDSAT (mV) | M6 VDS / VDSAT (mV) | M10 VDS / VDSAT (mV) | I2 (uA) | I9 (uA) |
|---|---|---|---|---|---|---|---|
| tt | 0.598 | -126 | 728 / 143 | 472 / 74 | 598 / 74 | 9.05 | 18.43 |
| ss_cold | 0.538 | -8 | 550 / 110 | 530 / 57 | 538 / 57 | 8.26 | 16.54 |
| ss_hot | 0.538 | -190 | 732 / 167 | 348 / 97 | 538 / 97 | 8.82 | 18.02 |
| ff_cold | 0.658 | -92 | 753 / 130 | 566 / 60 | 658 / 60 | 9.88 | 20.05 |
| ff_hot | 0.657 | -294 | 957 / 195 | 363 / 103 | 657 / 103 | 10.85 | 22.39 |
| sf_cold | 0.538 | -116 | 658 / 103 | 422 / 57 | 538 / 57 | 8.09 | 16.52 |
| fs_hot | 0.655 | -165 | 829 / 208 | 491 / 104 | 655 / 104 | 11.23 | 22.85 |

Every other device keeps VDS above VDSAT but M7 at ss_cold (VDS 49 mV against 57 mV, IT
6.33 uA), the same risk as in the op amp, which costs no row there. M3 keeps 58 mV at fs_hot.

## Crossings

The ac and dc benches with the wiring estimate at the three crossings, run once outside CI in the
same study.

| crossing | gain (dB) | UGF (MHz) | PM (deg) | 1 GH PM (deg) | supply (uA) |
|---|---|---|---|---|---|
| ss_cold_low_r (ss, 1.08 V, -40 C, low R and C) | 64.97 | 11.25 | 76.83 | 84.12 | 47.58 |
| ff_hot_1v08 (ff, 1.08 V, 125 C, low R and C) | 63.09 | 8.22 | 65.63 | 67.66 | 47.78 |
| ff_hot_high_r (ff, 1.32 V, 125 C, high R and C) | 64.30 | 6.32 | 79.80 | 82.42 | 36.26 |

ff_hot_1v08 is where M6 has least VDS (OUT at 0.54 V with VGS9 near -0.35 V), and it set M9's
segment count.

## Offset

200 opamp_cd at tt and 1.08 V with the kit's mismatch (seeds 1 to 10, 20 a run) gave a sigma of
0.998 mV and a mean of -1.916 mV, from -4.95 to 1.36 mV. The mean is the systematic offset that
OUT - vcm shows at tt. signoff's own 40 samples gave a sigma of 0.947 mV.

## Hand calculation

`python3 tests/opamp/hand_calc.py opamp_cd` sets the ac bench at tt beside a calculation from one
segment's small-signal values, the kit's MIM and resistor models and the wiring estimate: the
follower's gain A9 = gm9 / (gm9 + gmb9 + gds9 + gds10) in the gain and the UGF (A9 gm1 / 2 pi Cc),
the follower's output pole, the Miller-split pole at N3 and the Rz zero in the phase margin. It
fails past 2 dB, 25 % or 10 deg, or on a zero in the other half plane, and its tests show that a
halved Cc or gm1 and an Rz under 1/gm5 fail.

| figure | by hand | ac bench | error |
|---|---|---|---|
| gain (dB) | 66.51 | 66.46 | +0.05 |
| UGF (MHz) | 8.93 | 10.07 | -11.2 % |
| PM (deg) | 70.3 | 76.7 | -6.3 |

## Sign-off

`signoff/opamp_cd.toml` includes the locked opamp_cd limits and runs the six benches of
`benches/opamp_cd/` (written by `benches/opamp_cd/write.py` from the op amp's, with opamp_cd in
the instance line and the wiring estimate after the load, which `make check-devices` compares),
the generator's four benches on its extracted block, the generator's rows and the start-up
supply rows, as `signoff/opamp.toml` does. opamp_cd has `layout = ""`, so every row is held on
the schematic (ROW/schematic) and the layout items stand in `signoff/pending` one by one, as do
the block's width and height. CI runs it whole.

| fault | patch | row it must fail | caught |
|---|---|---|---|
| cc_halved | two of Cc's four plates | phase_margin | yes, 36.42 deg at fs_hot |
| input_pair_lmin | M1 and M2 at L = 0.15 um | dc_gain | yes, 49.77 dB at ff_hot |
| cc_to_out | Cc returned to OUT | phase_margin | yes, -100.71 deg at ss_cold |
| startup_removed | the generator without its start-up branch | startup_slow_ramp_supply | yes, 91.38 % at ff_cold, over 5 % at three corners |

The generator's own faults startup_removed_ramp and startup_removed_brownout run in
`signoff/opamp.toml` on the same block and are not repeated here.

## Follower study

`study/native_follower/run.sh` holds each follower candidate's source at vcm on its own copy of
M10, fed from the real generator through M8, with M5 and M6 at I2 and their drain held at the
native candidate's gate ("Native follower study", section Results). At opamp_cd's currents an
nfet_01v8_lvt follower with its body on OUT still leaves M5 -70 mV at ss_cold where M5 needs
110 mV, while the native M9 at 4 x (4/0.5) leaves M5 at least 548 mV (ss_cold) and M6 at least
351 mV of VDS (ss_hot), and passes 0.82 to 0.88 of the signal. Its figures agree with the
headroom table above within 3 mV.

## Runs

| run | when (UTC) | figures |
|---|---|---|
| `python3 study/opamp/run.py --block opamp_cd --run /tmp/cd/runs/study_cd3 --workers 5` | 2026-12-26 02:31 | the tables of sections Rows on the schematic, Headroom, Crossings and Offset |
| `study/native_follower/run.sh /tmp/runs/native_follower_cd4` | 2026-12-26 02:42 | section Follower study |
| `lattice size schematic/opamp_cd.size.toml` (commit 7519e3c) | 2026-12-26 02:21 | the table column of the device table |
| `signoff run signoff/opamp_cd.toml -v` (M9 at four segments) | 2026-12-26 02:33 to 02:35 | SIGNOFF OPEN, every row met on the schematic, the four faults caught, offset sigma 0.947 mV |
| `python3 tests/opamp/hand_calc.py opamp_cd` | 2026-12-26 02:37 | the table of section Hand calculation |

## Not covered

The block is not laid out, so nothing here is extracted, and the route estimate stands in for
the block's wiring. Supply rejection, noise, slew and the output swing were not simulated. The
follower's resonance was found on the loop gain only, not on a large step.
