# Native follower study

In opamp_cd the n-channel follower M9 carries I2 (about 30 uA) and holds OUT at VDD/2. Its gate is the drain node of M5 and M6, so the gate voltage that M9 needs sets the source-drain voltage left for the p-channel M5. We simulate M9 alone with its drain on VDD, an ideal 30 uA sink on its source, and a high-gain servo on its gate that holds the source at vcm. M5 (8 x (8/1), pfet_01v8_lvt) and M6 (20 x (4/3), nfet_01v8_lvt) from the first cut are placed diode-connected at the same current, so that the saturation voltage (BSIM4 vdsat) that each needs on the gate node can be read next to it.

The question is whether an nfet_01v8_lvt follower leaves M5 any headroom at the 1.08 V corners, and what a native n-channel device gives instead.

## Devices

| label | device | body | segments x (W/L in um) | gate oxide |
|---|---|---|---|---|
| lvt_vss | nfet_01v8_lvt | VSS | 8 x (5 / 0.5) | thin, 1.8 V |
| lvt_out | nfet_01v8_lvt | OUT | 8 x (5 / 0.5) | thin, 1.8 V |
| lvt_wide | nfet_01v8_lvt | OUT | 8 x (20 / 0.35) | thin, 1.8 V |
| nvt3 | nfet_03v3_nvt | VSS | 8 x (5 / 0.5) | thick, 3.3 V |
| nvt3_long | nfet_03v3_nvt | VSS | 8 x (5 / 0.9) | thick, 3.3 V |
| nvt5 | nfet_05v0_nvt | VSS | 8 x (5 / 0.9) | thick, 5 V |

The sizes were chosen as follows:
- The lvt segments are 5 um wide, in the range of the first cut's segments, and 8 of them give 0.75 uA/um at 30 uA. L = 0.5 um lies above the plan's 0.35 um minimum and equals the shortest nfet_03v3_nvt, so the two compare at the same size. lvt_wide is four times wider at the plan's shortest length (0.35 um) and shows how much width alone can buy.
- The kit's combined models bin nfet_03v3_nvt for L from 0.5 to 0.908 um and nfet_05v0_nvt for L from 0.9 um up, both for W from 0.42 um. We found no native length rule in the Magic tech file beyond the transistor width (diff/tap.2, 0.42 um) and MV diffusion width (diff/tap.14, 0.29 um) rules, and the kit's schematic symbols default to the same two lengths. We therefore run nfet_03v3_nvt at both ends of its bins and nfet_05v0_nvt at its shortest length.
- The nfet_01v8_lvt model is a four-terminal subcircuit, so the body can be tied to OUT in simulation. The p-well to deep n-well junction of the drawn device is not in the model and is left out.

Both native devices are thick-oxide devices (toxe 11.6 nm in the models, against 4.15 nm for nfet_01v8_lvt). In Magic they are recognised on MV diffusion under HVI and LVTN, and nfet_03v3_nvt also carries the LVID marker (81/60). The tech module, the MOS segment, both DRC decks and LVS must handle these layers and the MV spacing rules before a native M9 can be drawn. Netgen's setup for sky130A lists both devices.

## Running

```
study/native_follower/run.sh /tmp/runs/review/native_follower
```

The script runs ngspice once per corner, with one thread, in its own directory under the given one (build/native_follower by default), and writes figures.txt and table.txt there. Each corner loads the plain process section of the combined library (tt, ss, ff, sf, fs) at the corner's VDD and temperature. The follower has no resistor or capacitor, so the R and C column of the corner table does not apply. The sweep takes about 40 s.

## Results

Every figure below comes from `study/native_follower/run.sh /tmp/runs/review/native_follower`, run on Fri Dec 25 10:00:14 UTC 2026 with ngspice-45 and the sky130A combined models. No log reported an error or warning.

Gate voltage of M9 with OUT at VDD/2 and 30 uA (V):

| corner | VDD | lvt_vss | lvt_out | lvt_wide | nvt3 | nvt3_long | nvt5 |
|---|---|---|---|---|---|---|---|
| tt | 1.20 | 1.216 | 1.125 | 1.058 | 0.451 | 0.729 | 0.864 |
| ss_cold | 1.08 | 1.217 | 1.134 | 1.080 | 0.521 | 0.752 | 0.884 |
| ss_hot | 1.08 | 1.121 | 1.034 | 0.949 | 0.318 | 0.613 | 0.739 |
| ff_cold | 1.32 | 1.300 | 1.203 | 1.146 | 0.551 | 0.822 | 0.960 |
| ff_hot | 1.32 | 1.204 | 1.101 | 1.014 | 0.320 | 0.682 | 0.814 |
| sf_cold | 1.08 | 1.156 | 1.074 | 1.016 | 0.414 | 0.659 | 0.800 |
| fs_hot | 1.32 | 1.266 | 1.162 | 1.079 | 0.447 | 0.777 | 0.899 |

Headroom for M5 (VDD minus the gate voltage, V), next to the vdsat that M5 and M6 need at 30 uA:

| corner | M5 vdsat | M6 vdsat | lvt_vss | lvt_out | lvt_wide | nvt3 | nvt3_long | nvt5 |
|---|---|---|---|---|---|---|---|---|
| tt | 0.134 | 0.095 | -0.016 | 0.075 | 0.142 | 0.749 | 0.471 | 0.336 |
| ss_cold | 0.103 | 0.076 | -0.137 | -0.054 | 0.000 | 0.559 | 0.328 | 0.196 |
| ss_hot | 0.159 | 0.125 | -0.041 | 0.046 | 0.131 | 0.762 | 0.467 | 0.341 |
| ff_cold | 0.117 | 0.075 | 0.020 | 0.117 | 0.174 | 0.769 | 0.498 | 0.360 |
| ff_hot | 0.174 | 0.123 | 0.116 | 0.219 | 0.306 | 1.000 | 0.638 | 0.506 |
| sf_cold | 0.098 | 0.075 | -0.076 | 0.006 | 0.064 | 0.666 | 0.421 | 0.280 |
| fs_hot | 0.184 | 0.124 | 0.054 | 0.158 | 0.241 | 0.873 | 0.543 | 0.421 |

Follower gain gm/(gm+gmbs+gds) over the seven corners, with gmbs left out where the body is on OUT:

| label | gain | in dB |
|---|---|---|
| lvt_vss | 0.864 to 0.880 | -1.27 to -1.11 |
| lvt_out | 0.987 to 0.988 | -0.11 to -0.10 |
| lvt_wide | 0.981 to 0.984 | -0.17 to -0.14 |
| nvt3 | 0.831 to 0.886 | -1.61 to -1.05 |
| nvt3_long | 0.822 to 0.840 | -1.70 to -1.51 |
| nvt5 | 0.844 to 0.850 | -1.47 to -1.41 |

## Conclusions

- The case holds. At ss_cold the nfet_01v8_lvt follower with its body on OUT needs 1.134 V on its gate at 8 x (5/0.5) and 1.080 V at 8 x (20/0.35), so M5 gets -54 mV to 0 mV where it needs 103 mV. ss_hot and sf_cold are short as well. With M5 out of saturation the dc_gain row can't be met at 1.08 V.
- The body-on-OUT fix is also short at tt for the 8 x (5/0.5) size (75 mV against 134 mV), and only the four-times-wider device clears it there, by 8 mV.
- nfet_03v3_nvt puts the gate at 0.32 to 0.55 V at L = 0.5 um and at 0.61 to 0.82 V at L = 0.9 um. Either way M5 keeps at least 0.33 V and M6 at least 0.32 V at every corner, several times what each needs. nfet_05v0_nvt leaves M5 0.196 V at ss_cold, which is enough but well below the 0.33 V or more of nfet_03v3_nvt.
- A native follower costs gain because its body is on the substrate. It passes 0.82 to 0.89 of the signal, so 1.0 to 1.7 dB comes off the op amp's DC gain, against about 0.1 dB for the body-on-OUT device. The first two stages must make that up within the 2 dB gain margin of the budget.

## Not covered

The sink is ideal, and M10, mismatch, extraction and the follower's pole with the 2 pF load were not simulated. Supply rejection was not measured. The gate voltage of nfet_03v3_nvt moves by 0.23 to 0.36 V between L = 0.5 um and 0.9 um, which suggests a strong drain dependence at the short length, so it should be checked before L is chosen.
