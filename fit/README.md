# SKY130 square-law fit

The excess-bias sizing of the op amp ("Two-stage externally compensated op amp", Design Strategy) works from the square law, ID = (u_cox / 2)(W / L)(VGS - VT)^2, with gds = lambda ID and a per-device mismatch coefficient AVT. For SKY130 we fit these numbers per device and length from ngspice runs of the kit's own models. The sizing module reads `fit/sky130.toml`, and `fit/sky130.md` shows the same numbers as a table. Both are written by `fit/fit.py` and are not edited by hand.

Two decks produce the data:
- `sweep.sp` loads the `tt` section of the kit's ngspice library at 27 C and sweeps sky130_fd_pr__nfet_01v8_lvt and sky130_fd_pr__pfet_01v8_lvt (W = 4 um, one finger, source and body on their rails) at L = 0.35, 0.5, 1, 2 and 3 um. |VGS| runs from 0 to 1.2 V in 5 mV steps at |VDS| = 0.45, 0.5 and 0.55 V.
- `mismatch.sp` loads the `tt_mm` section, which turns the kit's mismatch on, and places 200 diode-connected devices per type and length (W = 4 um, each fed 2 uA by its own source, repeated instances). One operating point gives a sample of 200 gate voltages.

## Running

Both decks write their tables into the folder named by the environment variable `FIT_RUN`, which must exist. A deck stops with exit status 1 when the variable is unset. `fit.py` also reads the two logs, so the output of each deck is kept as `sweep.log` and `mismatch.log` in the same folder.

```
export PDK_ROOT=/opt/pdk FIT_RUN=/work/runs/fit
mkdir -p $FIT_RUN
ngspice -b fit/sweep.sp > $FIT_RUN/sweep.log 2>&1
ngspice -b fit/mismatch.sp > $FIT_RUN/mismatch.log 2>&1
python3 fit/fit.py $FIT_RUN
python3 fit/test_fit.py        # or make test-fit
```

The decks set `num_threads=1` and are not run in CI. ngspice does not stop when it cannot write a table, so a folder that does not exist shows up later as missing tables. `fit.py` writes nothing and exits with status 1, naming the file and line or the device and the reason, when a table or log is missing, a line is garbled, a value is not finite, a current or gate voltage is not positive, a log holds an error line or lacks the deck's closing line, or any fit step below fails. `--toml` and `--markdown` send the outputs elsewhere.

| file in `$FIT_RUN` | columns |
|---|---|
| `nfet_vds0.45.txt`, `nfet_vds0.5.txt`, `nfet_vds0.55.txt` | `vgs`, then ID in A as `id_l350` to `id_l3000` (L in nm) |
| `pfet_vds0.45.txt`, `pfet_vds0.5.txt`, `pfet_vds0.55.txt` | `vsg`, then \|ID\| in A, named as above |
| `nfet_mismatch.txt`, `pfet_mismatch.txt` | `sample` (0 to 199), then VGS or VSG in V as `vgs_l350` or `vsg_l350` and on |

## Fit

Per type and length, sqrt(ID) at |VDS| = 0.5 V is fitted by least squares to a straight line over |VEB| = |VGS| - |VT| from 0.10 to 0.30 V. The slope gives u_cox and the axis crossing gives VT. VT is not known before the fit, so we start from the tangent to sqrt(ID) where its slope is largest, then refit 20 times over the window of the last VT. The fit fails if the last pass moved VT by more than 0.1 mV or if the window holds fewer than 10 points. On this run every fit stopped moving within six passes.

lambda is gds/ID at |VDS| = 0.5 V and |VEB| = 0.15 V, with gds taken as the central difference of the 0.45 V and 0.55 V sweeps and interpolated linearly between gate steps. This is the form that the reference's gain equation assumes (gds = lambda ID). A lambda that is not positive fails the fit.

The window and the 0.15 V point are the operating range of a 1.2 V design under the reference's floor of 100 mV on every |VEB| (Design Strategy). Its simple design puts every |VEB| at 150 mV. With |VT| of 0.4 to 0.5 V, a |VEB| of 0.3 V already takes about 0.8 V of the 1.2 V supply for one gate.

AVT is sigma(VGS) times sqrt(W L) in V um for one device, with the sample standard deviation of 200 gates. The reference's offset equation takes it per device and carries the factor 2 for a pair itself. Note that sigma(VGS) at constant current includes the current-factor mismatch as well as that of VT.

## Seed of the mismatch draws

The kit's model cards carry `MC_MM_SWITCH*AGAUSS(0,1.0,1)` terms on vth0, toxe, voff and nfactor, scaled by 1/sqrt(l w mult). ngspice evaluates them while it reads the netlist, once per instance, so every instance draws its own values. We found:
- With no seed, two runs of a three-device probe gave different gate voltages.
- `.options seed=1` in the netlist fixes the draws. Two runs of `mismatch.sp` gave byte-identical tables, and a copy with `.options seed=2` gave different ones.
- `set rndseed=1` in the `.control` block had no effect, because the draws are made before the block runs (two runs differed). `set rndseed=1` in a `.spiceinit` also gave different numbers in two runs.

`mismatch.sp` therefore carries `.options seed=1`.

## Results

Run on Fri Dec 25 2026 with ngspice-45 and the sky130A ngspice library under `/opt/pdk`. `sweep.sp` took 12.3 s and `mismatch.sp` 66.4 s (run side by side, one thread each), and `fit.py` 0.2 s. Neither log holds an error or warning line.

| device | L (um) | u_cox (uA/V^2) | VT (V) | lambda (1/V) | AVT (mV um) | rms error (%) |
|---|---|---|---|---|---|---|
| nfet_01v8_lvt | 0.35 | 220.5 | 0.5056 | 0.2473 | 5.67 | 1.10 |
| nfet_01v8_lvt | 0.5 | 221.4 | 0.4901 | 0.1910 | 5.71 | 1.21 |
| nfet_01v8_lvt | 1 | 217.8 | 0.4540 | 0.1648 | 5.72 | 1.65 |
| nfet_01v8_lvt | 2 | 213.7 | 0.4317 | 0.1052 | 5.74 | 1.54 |
| nfet_01v8_lvt | 3 | 214.4 | 0.4212 | 0.0880 | 6.02 | 1.66 |
| pfet_01v8_lvt | 0.35 | 27.8 | -0.2276 | 1.0027 | 13.56 | 4.03 |
| pfet_01v8_lvt | 0.5 | 32.6 | -0.3352 | 0.5725 | 16.24 | 3.64 |
| pfet_01v8_lvt | 1 | 35.2 | -0.3970 | 0.2266 | 17.41 | 3.60 |
| pfet_01v8_lvt | 2 | 30.4 | -0.3961 | 0.1053 | 11.49 | 3.47 |
| pfet_01v8_lvt | 3 | 30.1 | -0.4006 | 0.0697 | 11.10 | 3.43 |

The architecture's design notes (Op amp circuit) expect a per-device AVT near 5.7 mV um for nfet_01v8_lvt and 10.6 mV um for pfet_01v8_lvt. The n-channel figures agree at every length. The p-channel ones are near it at L = 2 and 3 um (11.5 and 11.1) but reach 13.6 to 17.4 mV um at the shorter lengths. At this width the kit's p-channel bins up to L = 1 um use a toxe mismatch coefficient of 1.7 to 2.4 % um (toxe_slope2 and toxe_slope3) against 0.37 % um above, and at a bin edge ngspice takes the shorter bin (`showmod` gives lmax = L at L = 0.5, 1 and 2 um). At L = 2 and 3 um the p-channel AVT is below the kit's vth0 coefficient of 13.9 mV um. With 200 samples the standard error of a sigma is about 5 %, and a run with seed 2 gave 5.35 to 5.84 mV um (n) and 11.3 to 16.2 mV um (p).

## Cross-check

At L = 2 um, |VEB| = 0.15 V and |VDS| = 0.5 V we compare the square law, with u_cox and VT read back from the written TOML, against ngspice's ID and gm at the same gate voltage. The simulated gm is the central difference of the 0.5 V sweep. `fit.py` fails when ID differs by more than 10 % or gm by more than 20 %, so a factor of 2 in either is caught.

| type | \|VGS\| (V) | ID fit (uA) | ID sim (uA) | fit/sim | gm fit (uS) | gm sim (uS) | fit/sim |
|---|---|---|---|---|---|---|---|
| n | 0.5817 | 4.808 | 4.766 | 1.009 | 64.11 | 61.52 | 1.042 |
| p | 0.5461 | 0.685 | 0.676 | 1.013 | 9.13 | 8.18 | 1.116 |

A separate operating point of the same two devices at these gate voltages gave ID of 4.764 uA and 0.6755 uA, and the model's own gm of 61.52 uS and 8.176 uS, which matches the sweep.

## Caveats

- The p-channel square law holds less well. Its rms error is 3.4 to 4.0 % against 1.1 to 1.7 % for the n-channel device, and its fit depends on the window. With the window moved to 0.15 to 0.35 V, |VT| rises by 23 to 28 mV and u_cox by 23 to 28 % at every length (0.4211 V and 37.9 uA/V^2 at L = 2 um), while the n-channel VT moves by 0.4 to 6.7 mV and u_cox by at most 6 %. sqrt(ID) of the p-channel device still bends upward across the window, and at the cross-check point the square law's gm is 1.12 times the simulated one.
- pfet_01v8_lvt at L = 0.35 um has lambda of 1.0 1/V and |VT| of only 0.23 V, so it is of little use where gain matters.
- The n-channel VT falls as L grows (0.506 V at 0.35 um to 0.421 V at 3 um), and the p-channel |VT| rises up to L = 1 um and is flat beyond.
- L = 0.5, 1 and 2 um sit on bin edges of the kit's models, and each is fitted with the bin below it.
