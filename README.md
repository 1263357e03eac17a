# dactyl-lattice

Matched-device layout primitives for SKY130 (sky130A), written in Rust on gds21 and lef21. The
`lattice` command turns a cell description into GDS, LEF and SPICE. The machine's `signoff`
command judges every cell: KLayout and Magic DRC on the kit's full decks, Magic extraction with
netgen LVS, RC extraction, the LEF abstract, and the project's ngspice benches on the extracted
netlists at every corner. Only a run whose last line is `SIGNOFF PASS` is signed off. The
project's own layout check, `check/matching.py`, reads each matched group back from its GDS and
holds it to the matching rules below. `lattice size` sizes the two-stage op amp by the
excess-bias method of the reference, with square-law parameters fitted to the kit's models. The
op amp and its bias generator are blocks (`cells/opamp.toml`, `cells/opamp_bias.toml`), which
`lattice` places and routes from the gallery's cells, and `signoff/opamp.toml` signs them off on
their RC-extracted netlists. The op amp with the native common-drain output, opamp_cd, is built
on the schematic, and `signoff/opamp_cd.toml` holds its schematic to the same rows until it is
laid out.

## Setting up and running

On a fresh machine with the tools listed below, from the top of a clone:

```
make                 # builds lattice, every cell of the gallery and both blocks into build/
make check-matching  # the matching check on every gallery cell that has a match file and on both blocks
make test            # Rust tests, the generator's bad-input cases, the bench and check tests,
                     # the fit's and the sizing tests, two ngspice runs of sized op amps, the
                     # hand calculations of the bias generator and the op amp, the second
                     # simulation of the extracted op amp, the ac bench on a loop known by hand,
                     # the follower's step against its phase margin, the blocks' and the fault
                     # patches' tests, and both op amps' device-list checks
```

`.ci/run` installs what it uses, runs these three, then `signoff run signoff/primitives.toml` on
the cells just built, `signoff run signoff/opamp.toml` on the two blocks just built and `signoff
run signoff/opamp_cd.toml` on opamp_cd's schematic and the generator's block, prints
`signoff/pending` and fails when any step fails.

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off |
| Rust (cargo, with `RUSTUP_HOME=/root/.rustup`) | the `dactyl-lattice` package and `lattice` |
| ngspice 45 | the ratio, passives, bias generator and both op amps' benches, the sizing comparison, the fit decks, the studies and hand calculations of the bias generator and the op amp, and their tests |
| Magic, netgen, KLayout | run by `signoff` for DRC, LVS and extraction |
| KLayout's Python module (`klayout.db` and `klayout.lay` in `python3`) | the matching check, the block's picture (`doc/picture.py`) and the second simulation's route lengths |
| sky130A under `$PDK_ROOT` | layers, rules, models and decks |
| make, python3, rsync, patch (Debian) | the build, the Python tests, the patched copies of the generator in the check's tests, and the bias generator's study without its start-up branch |

The crates come from the Rust package registry as served: gds21 0.2.0 and lef21 0.2.0, which
are the versions that the architecture document names, plus toml 1 and chrono 0.4. `Cargo.lock`
is committed and every build is `--locked`.

## Layout

| folder | holds |
|---|---|
| `src/` | the library (tech, geom, layout, device, primitive, compiler, description, blocks, sizing) and `lattice` |
| `cells/` | the gallery's cell descriptions (`gallery.toml`) and the block descriptions (`opamp.toml`, `opamp_bias.toml`) |
| `schematic/` | the netlists that LVS compares against, the match files, the op amp (`opamp.spice`, written by `opamp.py`, with `opamp.match` and the sizing design `opamp.size.toml`), opamp_cd (`opamp_cd.spice`, written by `opamp_cd.py`, with `opamp_cd.match` and `opamp_cd.size.toml`) and the bias generator (`opamp_bias.spice`) |
| `check/` | `matching.py`, the matching check, and `devices.py`, the op amps' device-list check |
| `benches/` | ngspice benches (ratio, passives, `opamp/` with ac, dc, offset, startup, slow_ramp and brownout, `opamp_cd/` with the same six written by its `write.py` and the wiring estimate, and `opamp_bias/` with dc, slow_ramp, brownout and long_brownout) |
| `signoff/` | sign-off configurations (`primitives.toml`, `opamp.toml`, `opamp_cd.toml`), the locked limits and the pending list |
| `tests/` | Rust tests, `tests/ratio/`, `tests/matching/`, `tests/sizing/`, `tests/opamp_bias/`, `tests/opamp/`, `tests/devices/`, the cases they read in `tests/cases/`, the spreadsheet cut from the reference in `tests/fixtures/`, and the planted faults in `tests/faults/` |
| `fit/` | the SKY130 square-law fit: its ngspice decks, `fit.py` and the table it writes |
| `doc/` | the review table and notes (`doc/sizing.md` for the sizing, `doc/opamp.md` for the op amp and its layout, `doc/opamp_bias.md` for the bias generator, `doc/opamp_cd.md` for opamp_cd), and `picture.py`, which draws `opamp_layout.png` from the block's GDS |
| `study/` | studies and the benchmark, run outside CI (`study/sizing/` simulates sized op amps, `study/opamp/` and `study/opamp_bias/` run the op amp and its generator at the corners and crossings) |

A cell description names the kit and lists cells. A matched group gives the primitive
(`ccpair`, `mirror`, `idpair`, `array` or `sourcepair`), the device (`nfet_01v8_lvt`,
`pfet_01v8_lvt` or `nfet_03v3_nvt`), W and L in um on the 5 nm grid, the fingers per segment and the pattern, one
letter per segment with `D` for a dummy, top row first. A pattern must be ringed by dummies, and the compiler refuses one
whose devices' gate-area centroids differ.

A primitive only describes its group: the pattern, the nets of each letter and the ports. The
compiler takes it in steps, each a function of its own: the row frame (trunks and row height),
the tap-row plan, placement of the segments with the centroid guard, the implants with the
guard ring and tap rows, the met2 routing, and the netlist. The guard ring and the tap row are
drawn by the device module, so the compiler never calls back into a primitive.

| primitive | letters | ports | pattern rule |
|---|---|---|---|
| `ccpair` | A, B | DA GA DB GB S, rail | at least two device rows |
| `mirror` | A, B, C, E and on (D is the dummy) | DA DB ..., G, rail | gates joined on G, sources on the rail; the ratio is the ratio of segment counts |
| `idpair` | A, B | DA GA DB GB S, rail | every device row alternates A and B |
| `array` | A | DA GA S, rail | one device, every segment inside the ring is A |
| `sourcepair` | A, B | DA GA SA DB GB SB, rail | a source for each device, and the segment counts may differ |

The passives give `primitive = "mim"` with the unit plate's `w` and `l` (2 to 30 um) and `rows`
and `columns` of plates, or `primitive = "poly_res"` with a strip width `w` of the kit's
res_high_po widths (0.35, 0.69, 1.41, 2.85 or 5.73 um), the body length `l` (at least 0.51 um)
and the `segments` in series. The cell's name follows from its parameters, so
`mirror_nlvt_w4000_l3000_nf1_r2_4_20_2x13` is an n-channel mirror of 4/3 segments at 2:4:20 in
two rows of thirteen inside its dummy ring. A source pair's name carries its ratio in the same way
(`sourcepair_nlvt_w8000_l4000_nf1_r1_8_3x3`). A bad description stops `lattice` with an error that
names the file, the field and the reason, and nothing is written.

nfet_03v3_nvt, the native device of opamp_cd's follower, is modelled by the kit only at the W
and L of its bins (L of 0.5 um with W of 0.42, 0.7, 1, 4 or 10 um, L of 0.6 um with W of 0.42,
0.7 or 1 um, L of 0.8 um with W of 0.42 um), and a description at any other size is refused with
the bins listed. Its group is drawn on thick oxide (HVI) with the native FET's ID mark (LVID),
the MV tip implant (HVNTM), LVTN and NSDM, with the thick-oxide rules of the kit's files. `lattice
junctions nfet_03v3_nvt 4 0.5` prints its AD, AS, PD and PS as for the lvt devices.

## Gallery

| cell | device | segments per device | ports |
|---|---|---|---|
| `ccpair_nlvt_w6000_l2000_nf1_2x8` | nfet_01v8_lvt 6/2 (the first cut's input pair) | 8, 8 | DA GA DB GB S VSS |
| `ccpair_plvt_w4000_l2000_nf1_2x8` | pfet_01v8_lvt 4/2 (load pair M3, M4) | 8, 8 | DA GA DB GB S VDD |
| `ccpair_nlvt_w3000_l1000_nf1_2x4` | nfet_01v8_lvt 3/1 | 4, 4 | DA GA DB GB S VSS |
| `ccpair_plvt_w2000_l1000_nf1_2x4` | pfet_01v8_lvt 2/1 | 4, 4 | DA GA DB GB S VDD |
| `mirror_nlvt_w4000_l3000_nf1_r2_4_20_2x13` | nfet_01v8_lvt 4/3 (bias mirror M8, M7, M6 of the first cut) | 2, 4, 20 | DA DB DC G VSS |
| `mirror_plvt_w2000_l1000_nf1_r2_4_2x3` | pfet_01v8_lvt 2/1 | 2, 4 | DA DB G VDD |
| `idpair_plvt_w4000_l2000_nf1_2x8` | pfet_01v8_lvt 4/2 | 8, 8 | DA GA DB GB S VDD |
| `idpair_nlvt_w3000_l1000_nf1_2x4` | nfet_01v8_lvt 3/1 | 4, 4 | DA GA DB GB S VSS |
| `mim_m3_w12100_l12100_2x2` | cap_mim_m3_1, four 12.1 x 12.1 um plates (Cc, 1.2 pF) | | TOP BOT |
| `mim_m3_w8000_l6000_1x2` | cap_mim_m3_1, two 8 x 6 um plates | | TOP BOT |
| `res_hpo_w350_l3050_s2` | res_high_po_0p35, two 3.05 um strips (Rz, 8 kohm) | | A B VSS |
| `res_hpo_w690_l5000_s4` | res_high_po_0p69, four 5 um strips | | A B VSS |
| `ccpair_plvt_w5240_l3550_nf3_2x6` | pfet_01v8_lvt 5.24/3.55, three fingers a segment, one tap row | 6, 6 | DA GA DB GB S VDD |
| `ccpair_plvt_w6420_l3400_nf1_2x6` | pfet_01v8_lvt 6.42/3.4, one tap row | 6, 6 | DA GA DB GB S VDD |
| `ccpair_nlvt_w8000_l2000_nf3_4x4` | nfet_01v8_lvt 8/2, three fingers a segment, four device rows, two tap rows | 8, 8 | DA GA DB GB S VSS |
| `ccpair_nlvt_w6050_l3660_nf2_2x8` | nfet_01v8_lvt 6.05/3.66, two fingers a segment, one tap row | 8, 8 | DA GA DB GB S VSS |
| `ccpair_plvt_w2450_l1960_nf2_2x8` | pfet_01v8_lvt 2.45/1.96, two fingers a segment | 8, 8 | DA GA DB GB S VDD |
| `ccpair_plvt_w3040_l1910_nf2_2x8` | pfet_01v8_lvt 3.04/1.91, two fingers a segment | 8, 8 | DA GA DB GB S VDD |
| `idpair_plvt_w7130_l1500_nf1_4x4` | pfet_01v8_lvt 7.13/1.5, four device rows | 8, 8 | DA GA DB GB S VDD |
| `ccpair_nlvt_w5000_l1200_nf1_4x8` | nfet_01v8_lvt 5/1.2 (input pair M1, M2 at the drawn size), four device rows | 16, 16 | DA GA DB GB S VSS |
| `ccpair_plvt_w4000_l2000_nf1_4x8` | pfet_01v8_lvt 4/2 (load pair M3, M4 at the drawn size), four device rows | 16, 16 | DA GA DB GB S VDD |
| `mirror_nlvt_w4000_l3000_nf1_r4_8_40_4x13` | nfet_01v8_lvt 4/3 (bias mirror M8, M7, M6 at the drawn size), four device rows | 4, 8, 40 | DA DB DC G VSS |
| `array_plvt_w8000_l1000_nf1_2x4` | pfet_01v8_lvt 8/1 (second stage M5) | 8 | DA GA S VDD |
| `array_nlvt_w20000_l20000_nf1_1x3` | nfet_01v8_lvt 20/20, two tap rows | 3 | DA GA S VSS |
| `array_nlvt_w10000_l10000_nf1_3x4` | nfet_01v8_lvt 10/10 (MOS capacitor MB10 of the bias generator) | 12 | DA GA S VSS |
| `sourcepair_nlvt_w8000_l4000_nf1_r1_8_3x3` | nfet_01v8_lvt 8/4 (1:8 pair MB1, MB2 of the bias generator) | 1, 8 | DA GA SA DB GB SB VSS |
| `sourcepair_plvt_w2000_l1000_nf1_r4_4_2x4` | pfet_01v8_lvt 2/1 | 4, 4 | DA GA SA DB GB SB VDD |
| `mirror_plvt_w2000_l8000_nf1_r2_2_20_2x12` | pfet_01v8_lvt 2/8 (the generator's MB4, MB3, MB11) | 2, 2, 20 | DA DB DC G VDD |
| `mirror_plvt_w2000_l8000_nf1_r2_6_2x4` | pfet_01v8_lvt 2/8 (the generator's MB7, MB12) | 2, 6 | DA DB G VDD |
| `mirror_nlvt_w1000_l2000_nf1_r2_4_2x3` | nfet_01v8_lvt 1/2 (the generator's MB8, MB9) | 2, 4 | DA DB G VSS |
| `array_nlvt_w8000_l4000_nf1_1x1` | nfet_01v8_lvt 8/4 (the generator's MB5 and MB15) | 1 | DA GA S VSS |
| `array_plvt_w2000_l4000_nf1_1x2` | pfet_01v8_lvt 2/4 (the generator's MB6) | 2 | DA GA S VDD |
| `array_plvt_w420_l20000_nf1_1x1` | pfet_01v8_lvt 0.42/20 (the generator's MB13 and MB14) | 1 | DA GA S VDD |
| `array_nlvt_w420_l1000_nf1_1x1` | nfet_01v8_lvt 0.42/1 (the generator's MB16) | 1 | DA GA S VSS |
| `res_hpo_w350_l47000_s6`, `res_hpo_w350_l47000_s22` | res_high_po_0p35, six and twenty-two 47 um strips (the generator's RB1 and RB2) | | A B VSS |
| `res_hpo_w350_l9000_s2` | res_high_po_0p35, two 9 um strips (Rz of the op amp, 19.8 kohm) | | A B VSS |
| `ccpair_nlvt_w6000_l2000_nf1_2x12` | nfet_01v8_lvt 6/2 (opamp_cd's input pair) | 12, 12 | DA GA DB GB S VSS |
| `mirror_nlvt_w4000_l3000_nf1_r4_12_12_24_4x13` | nfet_01v8_lvt 4/3 (opamp_cd's mirror M8, M7, M6, M10), four device rows | 4, 12, 12, 24 | DA DB DC DE G VSS |
| `array_plvt_w8000_l1000_nf1_1x2` | pfet_01v8_lvt 8/1 (opamp_cd's M5) | 2 | DA GA S VDD |
| `array_nvt_w4000_l500_nf1_2x2` | nfet_03v3_nvt 4/0.5 (opamp_cd's follower M9) | 4 | DA GA S VSS |
| `array_nvt_w420_l800_nf1_1x1` | nfet_03v3_nvt 0.42/0.8, a second bin of the kit's model | 1 | DA GA S VSS |
| `mim_m3_w13500_l13500_2x2` | cap_mim_m3_1, four 13.5 x 13.5 um plates (opamp_cd's Cc, 1.49 pF) | | TOP BOT |
| `res_hpo_w350_l10000_s2` | res_high_po_0p35, two 10 um strips (opamp_cd's Rz, 21.8 kohm) | | A B VSS |

Each matched group is drawn inside a full ring of dummies of the same W and L, whose terminals
all sit on the rail, and a closed p+ tap ring (n-channel) or n+ tap ring in the n-well
(p-channel) encloses it and carries the rail. Sources and drains are strapped in met1 down to
met2 trunks below each row and gates up to trunks above it, one trunk per net and row. The signal
nets run on met1 spines left of the ring, which are the cell's pins and carry the net names. The
pairs are drawn ABBA over BAAB, the interdigitated pairs ABAB over BABA, and the bias mirror
keeps M8 in the centre column with M7 beside it, so that every device is symmetric about the
group's centre. The 1:8 pair has MB1 in the centre of MB2's eight segments. An array holds one
device, so it has no centroid to match, and its ring of dummies gives every segment the same
surroundings. A schematic line for segments of several fingers gives the W of all the
fingers and nf, as the kit's model takes them (`W=15.72 nf=3 m=6` for six segments of three
5.24 um fingers).

The kit's latch-up rules ask that every n-diffusion lie under 15 um from a p-tap contact (LU.2)
and every p-diffusion under 15 um from an n-tap contact (LU.3). Magic measures that along x and
y alike from the contact. Where the ring's left and right contacts leave part of a group out of
that reach, the compiler adds tap rows between segment rows, in pairs of gaps mirrored about the
group's centre. Of those plans it takes the one with the fewest tap rows, then the smallest
worst distance. It walks the lower half's gaps from the ring upwards and keeps the best plan
that ends in a tap row at each gap. A pair's cost is the worst reach of the rows between it and
the pair below it, on both halves, and the reach only grows as the next pair moves up. Each gap
therefore looks only as far up as the latch-up reach allows, so the time grows linearly with
the rows for a given segment height, and there is no cap on the rows. Its tests compare it with
every mirrored plan on groups of up to 20 rows, and the gallery's GDS did not change when it
replaced the planner that tried every plan (at most 33 rows). A tap row is a contacted strip of the ring's tap type across the inside of the
ring, a diffusion space clear of its sides, with its implant run into the ring's and its met1
onto the ring's met1. It widens the gap between two rows from 0.2 to 1.05 um, so the rows stay
mirrored about the centre and a pattern that is symmetric about its centre keeps its
centroids. A pattern whose centroids coincide only at an even row pitch is refused, as is a
segment too tall for the tap rows on both sides of it to reach, and nothing is written. The two
large p-channel pairs are the two sizes of a random draw that broke LU.3 with the ring alone.
They get one tap row each, and `ccpair_nlvt_w8000_l2000_nf3_4x4` gets two. Without tap rows,
Magic finds 44 and 4 LU.3 markers on the p-channel pairs and 40 LU.2 markers on the n-channel
group, and the fault `tap_rows_removed` of `signoff/primitives.toml` plants exactly that.

The ring's li and met1 are as wide as its contacts. li.5 asks for 0.08 um of li past a licon on
one of any two adjacent sides, so along a run the li must reach 0.08 um past the run's first
and last licons. The horizontal runs therefore start their licons at 0.14 um from the ring's
outer edge, the li's 0.06 um inset plus li.5, where licon.7's 0.12 um alone had left 0.06 um at
some ring lengths. The cuts are centred in their span, so a ring that already had the room keeps
its contacts where they were. Four sizes of a random draw that broke li.5 at the corners are
gallery cells. Of the earlier cells none changed in GDS.

The MIM capacitor shares one met3 bottom plate under all units. Each unit has its own capm,
via3 array and met4 top plate, and met4 straps join the top plates. The plates are 1.2 um
apart, because at capm.2a's 0.84 um the strap ends break Magic's met4.5a. The resistor uses
res_high_po, whose temperature coefficient flattens the bias generator's PTAT plus CTAT sum.
Its strips are joined in series in met1, with a dummy strip on each side tied to VSS, inside a
p+ ring that is the body. Magic reports a 0.50 um body drawn by the kit's own generator as
too narrow (P+ poly.1a), so our shortest body is 0.51 um.

## Blocks

A block description (`cells/opamp.toml`, `cells/opamp_bias.toml`) has a `block` name and its
`ports`, and `lattice build --cells FILE --out build` writes `build/gds/BLOCK.gds` (the placed
cells as GDS instances under the block's own routing), `build/lef/BLOCK.lef` and
`build/spice/BLOCK.spice` (one X line per placed cell, with the cells' subckts). `make blocks`
builds both.

| table | gives |
|---|---|
| `[[cell]]` | a cell as in a cell description, with its `name`, its lower left corner `at = [x, y]` in um, the side it leaves on (`exit = "up"` or `"down"`), and the schematic devices it draws: `devices = { A = "XM1", B = "XM2" }` for a transistor group, `instance = "XCc"` for a MIM or a resistor |
| `[[channel]]` | a horizontal routing channel, `y = [bottom, top]` in um |
| `[[riser]]` | a vertical met3 riser of a `net` at `x`, which joins the channels that the net meets |
| `[[strap]]` | a met4 supply strap, its `net` and `box = [x0, y0, x1, y1]` in um |
| `[[pin]]` | an edge pin of a `net`, at the `left` or `right` end of its track in a `channel` |
| `[nets]` | each net as a list of schematic terminals, `"XM1.D"`, `"XB/XMB2.S"`, `"XCc.TOP"` |

A transistor's terminals D, G and S land on the cell's ports (DA, GA and S for device A of a
pair, G for a mirror's gates, the ring for a source on the rail), a passive's on its own ports.
Every port leaves its cell on a vertical stub into the nearest channel on its exit side: met1
from a transistor group's spines, met3 from a resistor's pads and from a MIM's plates, the top
plate on a met4 tab. Each net takes one met2 track in each channel it meets, assigned from the
left edge, with a track below another wherever a stub from below and one from above meet. A
supply net in a channel takes a cell's ring as a port. `lattice` puts a via stack on every ring
run that a strap of its net covers and labels every net on its track with its schematic name.
It refuses, naming the file and the reason: a terminal that no cell draws or that two draw, a
port on no net or on two, a channel that its tracks don't fit in, a stub or riser that crosses
another cell, a net in two channels with no riser, a ring that no strap reaches, a strap over a
MIM, and any two routed shapes of different nets closer than their layer's spacing.
`tests/blocks.rs` holds 46 cases of these, each just past its limit where it has one.

## Matching check

`python3 check/matching.py GDS MATCH [--schematic FILE]...` extracts the MOS devices of the GDS
with KLayout's netlist extractor through met1 to met4 (a via3 joins met3 to met4 only off capm,
and a poly resistor's body is not a wire), names nets from the met1 to met4 labels, and groups segments
into devices by their gate, drain and source nets. The match file (`schematic/CELL.match`, TOML)
lists each matched group by instance name, and the check reads those instances' nets, model, W,
L and m from `schematic/CELL.spice`. For every group it prints one line per rule:

| rule | requires |
|---|---|
| centroid | the area-weighted centroids of the devices' gate regions coincide within 5 nm, and each device has as many segments of its size as its m |
| dummies | every row end and column end of the group holds a dummy of a listed size with gate, source, drain and body on the rail |
| ring | a closed tap ring of the right type (p+ tap, or n+ tap in the n-well) encloses the group and is on the rail |

It exits 1 when a rule fails and 2 on a missing or garbled GDS, match file or schematic line, a
listed device that the schematic or the layout lacks, a net of a listed device that is not
labelled, or a crash. Rows and columns are the segments inside the group's ring, clustered by
their diffusion's position, so the check assumes that each group has a ring of its own.

A block is read as LVS reads it. The top cell is flattened before extraction, and only its own
labels name nets, so the port labels of the placed cells (DA, GA, S) are ignored. The match
file's name gives the cell, which must be both the GDS top cell and the top `.subckt`. Each
`--schematic FILE` adds a file of subckts to `CELL.spice` (for the op amp,
`schematic/opamp_bias.spice`). The reader descends into every instance of a subckt defined in
those files and takes an X instance of an undefined `sky130_fd_pr__` subckt as a kit device.
It evaluates `.param` lines and subckt parameters, and values given as plain numbers or as
`{...}` or `'...'` expressions of numbers, parameters, + - * / and brackets. A subckt sees the
global parameters and its own parameters only. Any other line, an inline comment, a function, a
scale suffix or an instance of a missing subckt stops the check with exit 2 and the file and
line.

We name a device inside a subckt instance by its path (`XB/XMB1`), and a net inside it the same
way (`XB/VN`), which is then the label the layout needs. A listed name that is not an instance
stands for its segment instances, as in `schematic/opamp.match`, where XM1 is XM1_1 to XM1_16.
The segments must be numbered from 1 without a gap and share nets, model, W, L and nf, and m
counts over all of them.

`tests/matching/` builds the gallery and, from patched copies of the generator
(`tests/matching/patches/`, each a deliberate test bug), cells with a swapped segment (both
orders, on the pairs, both mirrors and the 1:8 source pair), a missing end dummy, a gap in the
guard ring and a ring of the wrong tap type. Each must fail its rule and pass the others, but for the ring of the
wrong tap type, which fails the dummy rule too because the bodies lose their tap. The input
pair's printed centroid, (16.7350, 18.6950) um, equals the one computed by hand from the pattern
and the pitch.

For blocks the tests place the small n-channel pair (turned by 90 degrees) and the input pair in
a top cell with block labels (N1, N2, INN, INP, TAIL, VSS) on the cells' port labels. Both pass,
the input pair's centroid moves by the placement, (40, 25) um, and the swapped cells placed the same
way fail the centroid rule. A block label left off fails as unlabelled although the cell's own
label lies beneath it. The reader takes the hierarchical schematic with parameters in
`tests/cases/matching/block_params/`, refuses each construct it does not read with its file and
line, and finds every device of `schematic/opamp.match` with its segment count. Routed cases join
a label to its device only through via2, a met3 riser and via2, and a ring to its supply label
through a via stack and a met4 strap, and fail without the via; a via3 on capm between a
labelled met4 and a labelled met3 must not join them; a resistor's two ends stay two nets.
`make check-matching` runs the check on the op amp block (`schematic/opamp.match`, seven groups,
the generator's four among them) and on the generator's block (`schematic/opamp_bias.match`).

## Sizing

`lattice size FILE` reads a design file (a `[process]` table and one or more `[[design]]`
rows) and prints one line per design with the columns of the reference's spreadsheet (Fig. 2):
gain, input common-mode range, output swing, power, 3 sigma offset, active area, and W/L, W and
L of M1 to M8. The process is given in place or named `sky130`, which takes the parameters that
`fit/fit.py` fitted to the kit's nfet_01v8_lvt and pfet_01v8_lvt at five lengths. A |VEB| under
100 mV is marked in the `notes` column, not refused. The fields, the equations, the reference's
two designs cell by cell, the 1.2 V design table and its comparison with ngspice are in
`doc/sizing.md`.

The method reproduces 42 of the spreadsheet's 64 cells. The other 22 contradict the sheet's own
entries or its printed uCox, and each stays in `tests/sizing_sheet.rs` as a listed miss with its
reason in `signoff/pending`. The square law predicts the gain within 0.3 dB where every device
has at least 0.1 V of excess bias, but it overstates the gain of the 1.2 V design by 10 dB and
its UGF by 2.2 times, because M1 and M7 must run below 100 mV there. That case is listed too.

## Bias generator

`schematic/opamp_bias.spice` feeds IBIAS into the op amp's M8 diode (port NBIAS). It sums ten
copies of a PTAT current from a weak-inversion 1:8 beta multiplier and three halves of a CTAT
current from a loop that holds a p-channel VSG across a res_high_po chain, and its start-up
branch acts at DC. Every transistor is nfet_01v8_lvt or pfet_01v8_lvt with L of 0.35 um or more,
each device is written as repeated segment instances of the size that the layout will draw with
their drawn junctions (by `schematic/opamp_bias.py`), and the resistors are
chains of 47 um res_high_po_0p35 strips. At tt IBIAS is 3.022 uA and the generator draws
4.48 uA in all; over the seven corners IBIAS stays within 0.904 and 1.236 times that and the
generator draws at most 5.26 uA. The circuit, its sizes and every figure are in
`doc/opamp_bias.md`.

`signoff/opamp.toml` includes the locked op amp limits and adds four rows of our own on the
generator: bias_current (2.42 to 3.93 uA, 0.8 and 1.3 times the designed tt value), and
bias_slow_ramp, bias_brownout and bias_long_brownout (IBIAS within 1 % of its DC value 1 ms
after a 10 ms ramp from 0 V, after a 100 us dip to 0.2 V and after a 10 ms dip to 0 V). The rows
judge the generator's own block (`cells/opamp_bias.toml`) after its extraction: IBIAS 2.728 to
3.732 uA over the corners, and within 0.146 % of its DC value after the ramp and both dips. Both
faults remove the start-up branch (`tests/faults/startup_removed.patch`, in the schematic and in
both blocks): startup_removed_ramp is caught by bias_slow_ramp at three corners, and
startup_removed_brownout by bias_long_brownout at four. After the 100 us dip the loop restarts
without its branch, because its gates keep their charge; three longer or deeper dips were tried,
and `doc/opamp_bias.md` records them.

`make test` runs `tests/opamp_bias/hand_calc.py`, which sets IBIAS and its PTAT and CTAT parts
at tt beside a hand calculation from the kit's resistor model and the operating point, and fails
past 20 %, together with the tests of that script and of the study's runner.
`python3 study/opamp_bias/run.py` runs the corners, the three crossings, the start-up with and
without the branch, the saturation margins, the loop gain of the CTAT loop and 100 mismatch
samples in about 45 s, outside CI.

## Op amp

`schematic/opamp.spice` is the two-stage Miller op amp (ports VDD, VSS, INP, INN and OUT): the
n-channel pair M1 and M2 (16 x 5/1.2 each) on the p-channel mirror M3 and M4 (16 x 4/2 each) and
the tail M7, the p-channel second stage M5 (8 x 8/1) on M6, the mirror M8:M7:M6 at 4:8:40
segments of 4/3, Cc of four 12.1 um cap_mim_m3_1 plates (1.20 pF) and Rz of two 9 um
res_high_po_0p35 strips (19.8 kohm) from the first-stage output to OUT, and the bias generator as
an instance. `schematic/opamp.py` writes it, one instance line per drawn segment, because the
kit's mismatch does not scale with m, and gives each segment the drawn AD, AS, PD and PS that
`lattice junctions DEVICE W L [FINGERS]` prints from the segment's geometry. `lattice size
schematic/opamp.size.toml` gives the starting table, and `doc/opamp.md` sets the drawn sizes
beside it with the reason for each change. Every transistor is nfet_01v8_lvt or pfet_01v8_lvt
with L of at least 0.35 um, which `make check-devices` holds (`check/devices.py`, with its tests
in `tests/devices/`).

The block `cells/opamp.toml` places every device of it, the generator's included, in 199.91 by
144.88 um (picture and floorplan in `doc/opamp.md`). `signoff/opamp.toml` signs it off whole:
drc, lvs, pex (RC) and lef, and the six benches of `benches/opamp/` on the extracted netlist at
the seven corners. The ac bench reads gain, UGF and phase margin from the loop gain of the
unity-gain follower (OUT joined to INN through a probe, a voltage and then a current injected at
the break, Tian's formula), and prints the 1 GH loop's figures beside them unjudged. dc and
offset run in the 1 GH and 1 F unity-gain loop, startup ties OUT to INN after a 1 us ramp, and
slow_ramp and brownout keep the same tie; offset runs 40 mismatch samples at tt and 1.08 V.
After extraction every row is met at every corner, with INP driven from an ideal source
(`doc/opamp.md`, section Margins), at least 63.23 dB, 7.57 MHz and 60.83 deg, at
most 50.66 uA and 6.29 mV of start-up error, offset sigma 1.169 mV, each within the budget's
margins after extraction, and the block's width and height (at most 200 and 150 um) are rows
of our own. Read on the follower's loop, the block signed off before had 51.40 deg at fs_hot,
where the 1 GH loop read 59.09 deg. The pair went from 16 x 6/2 to 16 x 5/1.2, which halves its
gate area on the tail node, and Rz from two 8 um to two 9 um strips, and together they gave back
9.4 deg there (`doc/opamp.md`, section Phase margin of the follower's loop). The faults
segment_off_centroid (against the matching check), cc_halved and input_pair_lmin are caught on
the layout. The slow-ramp and brown-out benches also read the supply current 1 ms after VDD
settles against the block's DC operating point, which the rows startup_slow_ramp_supply and
startup_brownout_supply hold within 5 %, because the follower settles on a starved bias too;
startup_removed is caught by the first (83.73 % at ss_cold).

`make test` runs `tests/opamp/hand_calc.py`, which sets the ac bench's gain, UGF and phase margin
on the schematic at tt beside a hand calculation from the operating point and the kit's MIM and
resistor models, and fails past 2 dB, 25 % or 10 deg or on a zero in the wrong half plane.
`python3 tests/opamp/hand_calc.py opamp_cd` does the same for opamp_cd at tt, with the follower's
gain loss A9 in the gain and the UGF, and the follower's output pole and the Miller-split pole at
N3 in the phase margin, against the same limits.
`tests/opamp/test_ac_bench.py` runs the ac bench on a loop of ideal elements whose UGF and phase
margin are worked out by hand, and on the schematic at tt broken at OUT as well as at INN.
`tests/opamp/test_step.py` runs `study/opamp/step.py`, which sets the follower's 1 mV step
(`benches/opamp/step.sp`) beside the step of its closed-loop ac response and the phase margin
that its overshoot implies, at tt and fs_hot. It runs `study/opamp/extracted.py` through its tests, which sets the extracted block's Cc, its
first-stage output's capacitance and its UGF beside sums from the gallery cells' sign-off
figures and gm1/Cc. `python3 study/opamp/run.py` runs every bench on the schematic at the corners
with and without the wiring estimate of `benches/opamp/wiring.sp` (written by
`study/opamp/wiring.py` from the extracted gallery cells and a route estimate), the supply with
the bias at 1.3 times its tt value, the saturation margins, the ac and dc benches at the three
crossings and 200 mismatch samples, in under 3 minutes on three workers, outside CI. With
`--block opamp_cd` it does the same for opamp_cd, whose benches carry their wiring estimate, and
adds the headroom of M5, M6 and M10 with M9's VGS.

## Common-drain op amp

`schematic/opamp_cd.spice` (written by `schematic/opamp_cd.py`) is the op amp's first stage
(M1 and M2 at 12 x 6/2, M3 and M4 at 16 x 4/2) and second stage (M5 at 2 x 8/1 on M6) followed
by the native follower M9 (4 x nfet_03v3_nvt 4/0.5, body on the substrate) with its current
source M10, the fourth device of the mirror M8:M7:M6:M10 at 4:12:12:24 segments of 4/3. Cc (four
13.5 um plates, 1.49 pF) and Rz (two 10 um strips, 21.8 kohm) run from the first-stage output to
M9's gate, because on OUT, as first planned, the follower and the 2 pF load made the loop gain
rise above 0 dB again at 25 to 35 MHz (`doc/opamp_cd.md`, section Compensation).
`check/devices.py` allows nfet_03v3_nvt as opamp_cd's M9 alone. The benches of
`benches/opamp_cd/` are written from the op amp's by `benches/opamp_cd/write.py` and carry the
wiring estimate of the gallery cells at opamp_cd's sizes. opamp_cd is not laid out yet, so
`signoff/opamp_cd.toml` holds its schematic to every row at the seven corners and the 40-sample
Monte Carlo: at least 63.75 dB, 6.83 MHz and 64.24 deg, at most 50.22 uA and 4.58 mV, offset
sigma 0.947 mV. Its faults cc_halved, input_pair_lmin, cc_to_out and startup_removed are
caught, and its layout rows stand in `signoff/pending`.

## Runs

| run | when (UTC) | verdict or figure |
|---|---|---|
| `signoff run signoff/opamp_cd.toml -v` | 2026-12-26 02:33 to 02:35 | SIGNOFF OPEN; every row held on the schematic, the layout rows listed; cc_halved, input_pair_lmin, cc_to_out and startup_removed caught; the figures of `doc/opamp_cd.md` |
| `python3 study/opamp/run.py --block opamp_cd` and `python3 tests/opamp/hand_calc.py opamp_cd` | 2026-12-26 02:31 to 02:37 | the tables of `doc/opamp_cd.md` |
| `python3 study/opamp/run.py --workers 3`, after it took `--block` | 2026-12-26 03:17 | the schematic tables of `doc/opamp.md` to every printed digit (63.37 dB, 7.94 MHz, 63.42 deg, 50.63 uA, offset sigma 1.124 mV) |
| `signoff run signoff/primitives.toml` with opamp_cd's cells and the two native cells | 2026-12-26 02:33 to 02:34 | SIGNOFF PASS, 44 cells |
| `signoff run signoff/opamp.toml -v` with the start-up supply rows and bias_long_brownout | 2026-12-26 02:06 to 02:20 | SIGNOFF FAIL only because the two start-up faults' pending rows then covered nothing (those rows are gone); every row met on the extracted blocks; startup_removed caught by startup_slow_ramp_supply (83.73 % at ss_cold) and startup_removed_brownout by bias_long_brownout (84.31 % at ss_cold) |
| `study/native_follower/run.sh /tmp/runs/native_follower_cd4` | 2026-12-26 02:42 | see its notes |
| `python3 study/opamp_bias/run.py --dips` | 2026-12-26 01:57 | the three dips of `doc/opamp_bias.md` |
| `.ci/run` on a clean clone with an empty HOME, pinned to 2 cores (commit 09acab6) | 2026-12-26 02:43 to 03:12 | passed in 28 min 45 s; `SIGNOFF PASS primitives: 6 passed; not applicable: lock, rebuilt, goals` (44 cells), `SIGNOFF PASS opamp: 6 passed; not applicable: lock, rebuilt, goals` (spec 703 s, faults 413 s) and `SIGNOFF OPEN opamp_cd (not signed off): 5 passed; open: spec; not applicable: lock, rebuilt, goals` (spec 143 s, faults 15 s), open only on the layout rows listed in `signoff/pending`; cargo test, make check-matching and make test all passed |
| `signoff run signoff/opamp.toml -v`, M1 and M2 at 16 x 5/1.2, Rz at two 9 um strips, the ac bench on the follower's loop | 2026-12-25 22:45 to 22:54 | SIGNOFF OPEN; every row met on the extracted blocks, at least 63.23 dB, 7.57 MHz and 60.83 deg; segment_off_centroid, cc_halved, input_pair_lmin and startup_removed_ramp caught; the figures of `doc/opamp.md` |
| `python3 study/opamp/run.py`, with `--extracted` on that run's netlist, and `python3 study/opamp/step.py` | 2026-12-25 22:52 to 23:14 | the schematic's and the extracted block's tables of `doc/opamp.md`, and its step table |
| `python3 study/ring_lengths/run.py --name ring_lengths_s23`, with the native device in the compiler | 2026-12-26 03:15 | 21 of 21 ring lengths clean |
| `study/benchmark/run.py`, pinned to 2 cores | 2026-12-26 03:17 | the table under Benchmark |
| `python3 study/opamp_bias/run.py --run /tmp/cd/runs/bias_study`, after the dips were added to it | 2026-12-26 03:16 | the same tables as `doc/opamp_bias.md` gives: IBIAS 0.885 to 1.251 times tt over the corners and crossings, phase margin of the CTAT loop 69.9 deg or more, mismatch sigma 3.57 % at tt |
| `python3 study/ring_lengths/run.py --lattice /tmp/oa/lattice_before --name ring_lengths_before`, with `lattice` built at commit 9cfdde9 and copied aside | 2026-12-25 16:21 | 19 of 21 ring lengths clean (table under Ring lengths) |
| `python3 study/ring_lengths/run.py --name ring_lengths_after`, with the mended compiler | 2026-12-25 16:27 | 21 of 21 ring lengths clean |
| `python3 tests/opamp_bias/hand_calc.py` | 2026-12-25 15:15 | IBIAS 3.055 uA by hand against 3.024 uA simulated at tt; worst part 5.1 % (CTAT) |
| Magic's full rules by hand on the three large pairs, built with and without tap rows (a patched copy of the compiler) | 2026-12-25 13:57 to 13:59 | with tap rows no error; without, 44 and 4 LU.3 markers on the p-channel pairs and 40 LU.2 markers on the n-channel group |
| `signoff run --only drc,lvs` outside CI on a mirror (2:2:12, two tap rows), an interdigitated pair (one tap row) and a three-row pair (two tap rows side by side), against their generated netlists | 2026-12-25 14:07 | all items passed; these cells are not in CI |
| ratio_error, Cc and Rz of the gallery in the run at 67690f5 | 2026-12-25 13:01 | ratio_error: every pair and interdigitated pair under 1e-4 %, the small mirror under 6e-4 %; Cc 1.256 pF at tt and 1.107 to 1.415 pF over the corners; Rz 7.996 kohm at tt and 7.428 to 8.598 kohm |
| `lattice build` of the twelve gallery cells (release binary, 2 cores) | 2026-12-25 12:55 | 0.02 s |
| `signoff run --only drc,lvs,pex,lef` outside CI on nine more passive sizes (all five resistor widths, 1 and 3 segments, a 0.51 um body, plates of 2 and 30 um, 3 x 2 plates) | 2026-12-25 | all items passed; these cells are not in CI |
| `signoff run --only drc,lvs,pex` outside CI on three extra pair sizes (nfet 0.42/0.15, pfet 1/0.35, nfet 3/1 with two fingers) | 2026-12-25 10:04 | all items passed; these cells are not in CI |
| `fit/sweep.sp`, `fit/mismatch.sp` and `fit/fit.py` | 2026-12-25 | the table of `fit/sky130.toml`; see `fit/README.md` |
| `study/sizing/run.py` on designs 1 to 3 of `study/sizing/opamp.toml` (200 offset samples, seed 1) and on the strong-inversion case | 2026-12-25 13:26 | the tables of `doc/sizing.md` |

The extracted Cc reads about 55 fF above its schematic at every corner (1.256 pF against the
1.2005 pF of the schematic and of the hand calculation from the kit's model at tt, 4.6 %). The
extracted netlist holds 13.8 fF of wiring capacitance between TOP and BOT for each plate, about
what Magic's met4 to met3 overlap (84 aF/um2 in its tech file) gives across a 12.1 um plate with
its edges. There the capm plate lies between the two metals, and the MIM model already counts
the plates. We have not changed the design or the extraction for it, and the op amp's phase-
margin runs will see the larger value.

The resistor is extracted with `parasitics = "c"`. With "rc", Magic adds about 16 ohm of li1,
contact and mcon at each head that the kit's model already counts (8.062 kohm against 7.996 kohm
at tt).

### Ring lengths

`study/ring_lengths/run.py` builds 21 sizes of one pair (pfet_01v8_lvt, W 2.45 um, a 2 x 2 core in
its dummy ring) with L from 1.960 to 2.060 um in 5 nm steps and runs `signoff run --only drc`
on them. The pair is four gates across, so each step lengthens the ring's horizontal runs by
20 nm, and the 21 lengths span 400 nm, more than the 340 nm pitch of the licons. It is not part of
CI.

| lattice | clean ring lengths | failing |
|---|---|---|
| before the mend (the compiler of commit 9cfdde9) | 19 of 21 | L = 1.985 and 1.990 um, li.5 at the ring's corners in KLayout (4 markers each) and Magic (12 and 8) |
| after the mend | 21 of 21 | |

### Benchmark

`study/benchmark/run.py` builds and checks square checkerboard arrays of nfet_01v8_lvt 1/0.5
segments (an `idpair` core inside its dummy ring), best of three runs each. It is not part of CI.

| segments | `lattice build` (s) | ratio to the size before | matching check (s) | ratio to the size before |
|---|---|---|---|---|
| 16 | 0.003 | | 0.21 | |
| 64 | 0.004 | 1.43 | 0.22 | 1.05 |
| 256 | 0.008 | 1.93 | 0.31 | 1.37 |
| 576 | 0.020 | 2.48 | 0.49 | 1.59 |
| 1024 | 0.022 | 1.13 | 0.66 | 1.36 |
| 2304 | 0.046 | 2.07 | 1.35 | 2.05 |
| 4096 | 0.077 | 1.70 | 2.22 | 1.65 |

That run was made on 2026-12-26 at 03:17 (`taskset -c 4,5 python3 study/benchmark/run.py
/tmp/cd/bench`), pinned to 2 of the machine's 8 cores while other runs used the rest, and each
command is single-threaded. From 576 segments up the groups need tap rows (3 at 576, 10 at
4096). The segment count grows 2.25, 1.78, 2.25 and 1.78 times between the sizes, and the build
2.48, 1.13, 2.07 and 1.70 times, so it grows about linearly with the segments. The check grows
between 1.4 and 2.1 times. Below 256 segments the fixed start of each command dominates. The
absolute times vary by about 1.6 times between runs on this machine. The arrays were not run
through DRC or sign-off.

## Open items

`signoff/pending` lists what is not built or not met, and CI prints it. The primitives and the
sizing are built, so their rows are gone from it, and the sizing's 23 listed misses stand there
as `tests:sizing:` rows. Not run: mismatch for ratio_error (the row has no samples), the
crossings of the passives, and the ratio bench on a mirror or an interdigitated pair with tap
rows. The gallery's groups with tap rows are all common-centroid pairs; a mirror and an
interdigitated pair with tap rows passed DRC and LVS once outside CI (see Runs).

For the op amp, every row of `signoff/opamp.toml` is met on the extracted blocks and every
fault is caught, so only a `tests:` row stands in `signoff/pending`, for a case of the second
simulation that its tolerance misses. opamp_cd's layout rows stand there one by one with the
schematic's worst figure, until its block is laid out. The crossings of the bias generator and of the op amp (ac and dc, Rz included)
are done on the schematic and on the extracted blocks (`doc/opamp_bias.md`, `doc/opamp.md`), so
`crossings:*` stays for the mux alone.
