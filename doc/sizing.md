# Excess-bias sizing

The op amp is sized by the method of "Two-stage externally compensated op amp" (Design Strategy, Spreadsheet-Aided Design Approach). We choose |VEB| of M1, M3, M5 and M6, the currents IT, I2 and IBIAS and the gate areas of M1 and M3, and `lattice size FILE` turns each choice into one row of the reference's spreadsheet (Fig. 2): the Performance Region and the Device Geometries. The code is `src/sizing.rs`.

## Design file

A design file holds one `[process]` table and one or more `[[design]]` rows. The process is either given in place, as the spreadsheet's Model Region does, or named. The only name known is `sky130`, which takes the fitted parameters of `fit/sky130.toml` by length.

| field | unit | meaning |
|---|---|---|
| `process.un_cox`, `process.up_cox` | A/V^2 | uCox of the n- and p-channel devices (not with a name) |
| `process.vtn`, `process.vtp` | V | thresholds, VTp negative (not with a name) |
| `process.lambda` | 1/V | one lambda for both types (not with a name) |
| `process.avtn0`, `process.avtp0` | V um | Pelgrom coefficient of one device (not with a name) |
| `process.name` | | `sky130` |
| `process.lmin`, `process.lsf` | um, none | Lmin and the length scale factor |
| `design.name` | | the row's name (default: its number) |
| `design.vdd`, `design.vss` | V | supplies |
| `design.veb1`, `veb3`, `veb5`, `veb6` | V | \|VEB\| of M1, M3, M5 and M6 (M7 and M8 share VEB6) |
| `design.it`, `i2`, `ibias` | A | tail, second-stage and bias currents |
| `design.a1`, `a3` | um^2 | gate areas of M1 (and M2) and M3 (and M4) |

A missing, unknown, non-numeric, zero or negative field stops the command with an error that names the file and the field, and so does an unknown process name. A |VEB| under the reference's 100 mV floor is not refused, because a 1.2 V design needs it (below). The row's `notes` column marks it, as it marks a length outside the fitted range or under Lmin.

## Equations

The reference's equations are images in our copy, so we give the forms that the module uses. Device currents are IT/2 for M1 to M4, I2 for M5 and M6, IT for M7 and IBIAS for M8.

- W/L = 2 ID / (uCox VEB^2) for every device (step 5).
- Gain: AV = [2 / (VEB1 (lambda2 + lambda4))] [2 / (VEB5 (lambda5 + lambda6))], which is 1 / (lambda^2 VEB1 VEB5) with one lambda. With the fit, each device's lambda is taken at its own length.
- Input common mode: from VSS + VEB7 + VEB1 + VTn to VDD - |VTp| - |VEB3| + VTn, with VTn at L1 and VTp at L3. Body effect is not in it.
- Output swing: from VSS + VEB6 to VDD - |VEB5|.
- Power: (VDD - VSS)(IT + I2 + IBIAS).
- Offset: sigma = sqrt(2 (AVTn^2 / A1 + AVTp^2 / A3 (VEB1 / VEB3)^2)), printed as 3 sigma as the sheet does. The load's weight is (gm3/gm1)^2, which the square law gives as (VEB1/VEB3)^2.
- M1 to M4 are area-critical: L = sqrt(A/r) and W = sqrt(A r). The others take L = LSF Lmin and W = r L (steps 8 and 9).

With fitted parameters, uCox, VT, lambda and AVT move with L, linearly in ln(L) between the fitted lengths and held at the end values outside them. The area-critical lengths are therefore found by iteration, at most 50 steps to 1e-9 um, and a length that does not settle stops the command.

## The reference's two designs

`tests/fixtures/sizing/` holds the spreadsheet's Model Region and its two design rows, cut from the reference's tab-separated copy of Fig. 2 by `cut_sheet.py` (run once, not by CI). `tests/sizing_sheet.rs` sizes both rows and compares all 64 cells of the Performance Region and Device Geometries with the printed values, each within half a unit of its last printed digit. In the CI run of 2026-12-25 13:32 (README, Runs) 42 cells matched. The other 22 are listed misses, one row each in `signoff/pending` under `tests:sizing:`, and the test fails if a miss is not listed or a listed cell starts to match.

| cells | sheet | method | why |
|---|---|---|---|
| design 1 r5; design 2 r3, r4, r5, w5 | 60.0; 120.0, 120.0, 240.0, 576 | 60.06; 120.12, 120.12, 240.24, 576.58 | The sheet prints uCox of the p-channel device as 3.33E-05. 1/30000, which prints the same, reproduces all five (`tests/cases/sizing/sheet_upcox_exact.toml`). |
| r8, w8 of both designs | 10.0, 24; 40.0, 96 | 20.0, 48; 80.0, 192 | The sheet's M8 ratio is half of 2 IBIAS / (unCox VEB6^2) in both designs, as if M8 carried IBIAS/2. |
| design 1 area | 1433.6 um2 | 1491.5 um2 | M8 at the sheet's half ratio accounts for 57.6 um2, M5's uCox for 0.3 um2. |
| design 2 gain | 80 dB | 92.04 dB | The row's own VEB1 = VEB5 = 0.5 V with lambda 0.01 give 40000. 80 dB is the figure at 1 V, design 1's entries. |
| design 2 vcm_min | -0.25 V | -0.75 V | -0.25 V needs 1.5 V of excess bias in the tail and the pair. Design 1's VEB6 with design 2's VEB1 would give it. |
| design 2 W1 to W4, L1 to L4 | 126.5, 219.1; 3.2, 1.8 | 63.25, 109.60; 1.58, 0.91 | The row enters 100 um2 for A1 and A3, but the sheet's W and L multiply to 400 um2, the A1 and A3 printed in its parameters region. |
| design 2 offset | 7.5 mV | 15.0 mV | 7.5 mV is the figure at 400 um2. |
| design 2 area | 800 um2 | 3166.2 um2 | We found no sum of the row's devices that gives 800 um2. M1 to M4 alone are 400 um2 at the row's areas and 1600 um2 at 400 um2. |

We kept the method as the reference writes it and did not bend it toward these cells, because each one contradicts the sheet's own entries. Two things the sheet cannot test, because its rows use equal excess bias everywhere: which VEB goes into each common-mode limit and the swing, and the sense of the load's weight in the offset. `tests/sizing_cli.rs` tests those on cases of our own with unequal values in both orders, and checks a full row against a hand calculation.

## SKY130 parameters

`fit/` fits the square law to ngspice sweeps of nfet_01v8_lvt and pfet_01v8_lvt at tt, 27 C, W = 4 um and |VDS| = 0.5 V, over |VEB| of 0.1 to 0.3 V. lambda is gds/ID at |VEB| = 0.15 V, and AVT comes from 200 mismatch draws of each size in the kit's `tt_mm` models (`.options seed=1`). `fit/README.md` has the method. The table is from its run of 2026-12-25 with ngspice-45.

| device | L (um) | uCox (uA/V^2) | VT (V) | lambda (1/V) | AVT (mV um) |
|---|---|---|---|---|---|
| nfet_01v8_lvt | 0.35 | 220.5 | 0.506 | 0.247 | 5.67 |
| nfet_01v8_lvt | 0.5 | 221.4 | 0.490 | 0.191 | 5.71 |
| nfet_01v8_lvt | 1 | 217.8 | 0.454 | 0.165 | 5.72 |
| nfet_01v8_lvt | 2 | 213.7 | 0.432 | 0.105 | 5.74 |
| nfet_01v8_lvt | 3 | 214.4 | 0.421 | 0.088 | 6.02 |
| pfet_01v8_lvt | 0.35 | 27.8 | -0.228 | 1.003 | 13.56 |
| pfet_01v8_lvt | 0.5 | 32.6 | -0.335 | 0.573 | 16.24 |
| pfet_01v8_lvt | 1 | 35.2 | -0.397 | 0.227 | 17.41 |
| pfet_01v8_lvt | 2 | 30.4 | -0.396 | 0.105 | 11.49 |
| pfet_01v8_lvt | 3 | 30.1 | -0.401 | 0.070 | 11.10 |

The n-channel law fits within 1.1 to 1.7 % rms over the window. The p-channel law fits within 3.4 to 4.0 % and moves with the window (|VT| rises by 23 to 28 mV when the window moves up by 50 mV), so its figures are the weaker half of every prediction below. The p-channel AVT at 1 um and below is 1.5 times that at 2 and 3 um, because the kit's short p-channel bins carry a larger oxide-thickness mismatch.

## The 1.2 V design table

`study/sizing/opamp.toml` holds three rows for our specification: VDD 1.2 V, a 2 pF load, at least 60 dB, 5 MHz and 55 degrees, a sigma of offset of at most 2 mV at 1.08 V, and at most 60 uA with the bias generator. Every row keeps the first cut's currents (IT 6 uA, I2 30 uA, IBIAS 3 uA, 46.8 uW), Lmin of 0.35 um (our least length) and LSF 4, so M5 to M8 are 1.4 um long.

The input common mode sets the first choice. The inputs sit at VDD/2, 0.54 V at the low supply, and the method's lower limit is VEB7 + VEB1 + VTn. With the fitted VTn of 0.42 to 0.45 V, VEB7 + VEB1 must stay under about 0.11 V, so M1 and M7 cannot both keep the reference's 100 mV floor. Design 1 keeps the floor and is in the table to show the cost. The table is the output of `lattice size study/sizing/opamp.toml` at commit 2492879 (2026-12-25).

| design | VEB1, VEB3, VEB5, VEB6 (V) | A1, A3 (um2) | gain (dB) | vcm range (V) | swing (V) | 3 sigma offset (mV) | area (um2) | notes |
|---|---|---|---|---|---|---|---|---|
| 1 | 0.1, 0.1, 0.1, 0.1 | 96, 96 | 77.06 | 0.621 to 1.124 | 0.100 to 1.100 | 5.58 | 812.5 | L1, L2 of 5.86 um, outside the fit |
| 2 | 0.05, 0.2, 0.15, 0.06 | 96, 40 | 80.61 | 0.532 to 1.022 | 0.060 to 1.050 | 3.20 | 627.8 | VEB1 and VEB6 under 100 mV |
| 3 | 0.05, 0.2, 0.15, 0.06 | 96, 80 | 80.88 | 0.532 to 1.021 | 0.060 to 1.050 | 2.91 | 707.8 | as 2; L3, L4 of 4.0 um, outside the fit |

Design 2 is the first design table for the op amp:

| device | W/L | W (um) | L (um) |
|---|---|---|---|
| M1, M2 | 11.20 | 32.783 | 2.928 |
| M3, M4 | 4.98 | 14.117 | 2.834 |
| M5 | 81.11 | 113.555 | 1.400 |
| M6 | 77.23 | 108.123 | 1.400 |
| M7 | 15.45 | 21.625 | 1.400 |
| M8 | 7.72 | 10.812 | 1.400 |

A large VEB3 against a small VEB1 keeps the load's share of the offset small in the square law, so A3 can be less than half of A1.

## Square law against ngspice

`study/sizing/run.py` sizes a row with `lattice size`, builds it from kit devices (`study/sizing/opamp.sp`, each device as equal segments of at most 5 um), biases M8 with an ideal 3 uA source and closes Cc = 1.2 pF and Rz = 8 kohm as ideal elements. It runs the ac bench (`study/sizing/ac.sp`) at tt and 1.2 V in the specification's unity-gain loop with the 2 pF load, and an operating point of 200 copies of the op amp at tt, 1.08 V, with the kit's mismatch (`tt_mm`, `.options seed=1`), one offset per copy. The predicted UGF is gm1/(2 pi Cc) with gm1 = IT/VEB1. The table is from its runs of 2026-12-25 with ngspice-45.

| case | gain, law / sim (dB) | UGF, law / sim (MHz) | gm1, law / sim (uS) | offset sigma, law / sim (mV) | PM (deg) | VDS of M7 (mV) |
|---|---|---|---|---|---|---|
| design 1 | 77.06 / 70.78 | 7.96 / 5.23 | 60.0 / 43.1 | 1.86 / 1.72 | 64.5 | 86 |
| design 2 | 80.61 / 70.42 | 15.92 / 7.21 | 120.0 / 62.0 | 1.07 / 1.48 | 61.4 | 134 |
| design 3 | 80.88 / 71.11 | 15.92 / 6.48 | 120.0 / 62.0 | 0.97 / 1.14 | 56.8 | 134 |
| strong inversion, vcm 0.85 V | 64.92 / 64.63 | 5.31 / 4.96 | 40.0 / 39.9 | | 81.3 | 229 |

The strong-inversion case (`tests/cases/sizing/strong_inversion.toml`) keeps every |VEB| inside the fit's window, and its inputs sit at 0.85 V so that M7 stays in saturation. There the method lands within 0.3 dB of the gain and 7 % of the UGF. `tests/sizing/test_run.py` repeats this run in `make test` and requires the gain within 3 dB and gm1 and the UGF within a factor of 1.3, so a factor of 2 in any of them fails. This is the second simulation of the sizing gain.

The 1.2 V designs land far from the square law, and the same test lists design 2 as a miss (`tests:sizing:opamp_design2.square_law`). Taking design 2 stage by stage:
- M1 and M2 run at 50 mV of excess bias, below the window, where ngspice gives gm/ID of 22 /V against the square law's 40 /V. That halves gm1 and the UGF and costs 5.8 dB of gain.
- gds2 + gds4 is 0.65 uS in ngspice against 0.49 uS from the fitted lambda, because lambda was taken at 150 mV. That costs 2.4 dB.
- The second stage loses 2.0 dB, 0.5 dB in gm5 and 1.5 dB in gds5 + gds6.
- The ac gain agrees within 0.03 dB with gm2/(gds2 + gds4) times gm5/(gds5 + gds6) from the same run's operating point, so the gap lies in the law and not in the bench.

The offset follows the same cause. ngspice gives gm3/gm1 = 0.47 where the square law's VEB1/VEB3 gives 0.25. With 0.47 in the offset equation, the fitted AVT gives 1.45 mV for design 2 and 1.19 mV for design 3, against 1.48 and 1.14 mV from 200 samples, whose sigma carries about 5 % of sampling error.

Design 1 shows why the floor cannot hold at 1.2 V. Its tail has 86 mV across it at tt, M7's gds is a quarter of its gm, and IT falls to 5.0 uA.

What follows for the op amp:
- Gain, UGF and phase margin meet the specification at tt in design 2 with room (70.4 dB, 7.2 MHz, 61.4 degrees), but the square law overstates the first two. The op amp's sizes are therefore set from simulation, with the table as the start.
- The offset sigma of design 2 is 1.48 mV at 1.08 V. Doubling A3 (design 3) brings it to 1.14 mV, but it costs 4.6 degrees of phase margin from M3/M4's larger gate capacitance.
- These runs are at tt only, with an ideal bias current, Cc and Rz. The corners, the bias generator and M7's headroom at ss_cold belong to the op amp's own work.

## What was not run

- The cut script runs only against the reference's copy, outside CI. Its output is committed.
- The fit decks and `study/sizing/run.py`'s offset runs are not in CI. `make test` runs the two ac comparisons above and the fit's and the module's tests.
- Nothing here was run at a corner other than tt, or with the kit's MIM and resistor models.
