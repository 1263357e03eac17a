# dactyl-lattice

Matched-device layout primitives for SKY130 (sky130A), written in Rust on gds21 and lef21. The
`lattice` command turns a cell description into GDS, LEF and SPICE, and the machine's `signoff`
command judges every cell: KLayout and Magic DRC on the kit's full decks, Magic extraction with
netgen LVS, RC extraction, the LEF abstract, and the project's ngspice benches on the extracted
netlists at every corner. Only a run whose last line is `SIGNOFF PASS` is signed off.

## Setting up and running

On a fresh machine with the tools listed below, from the top of a clone:

```
make          # builds lattice and every cell of the gallery into build/
make test     # Rust tests, the layout generator's bad-input cases and the ratio bench's tests
```

`.ci/run` installs what it uses, runs both commands, then `signoff run signoff/primitives.toml`
on the cells just built, prints `signoff/pending` and fails when any step fails.

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off |
| Rust (cargo, with `RUSTUP_HOME=/root/.rustup`) | the `dactyl-lattice` package and `lattice` |
| ngspice 45 | the ratio bench and its tests |
| Magic, netgen, KLayout | run by `signoff` for DRC, LVS and extraction |
| sky130A under `$PDK_ROOT` | layers, rules, models and decks |
| make, python3, rsync (Debian) | the build and the Python tests |

The crates come from crates.io as served: gds21 0.2.0 and lef21 0.2.0, which are the versions
the plan names, plus toml 1 and chrono 0.4. `Cargo.lock` is committed and every build is
`--locked`.

## Layout

| folder | holds |
|---|---|
| `src/` | the library (tech, geom, layout, device, primitive, compiler, description) and `lattice` |
| `cells/gallery.toml` | the gallery's cell descriptions |
| `schematic/` | the hand-written netlists that LVS compares against |
| `benches/` | ngspice benches |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | Rust tests, `tests/ratio/`, and the cases they read in `tests/cases/` |
| `doc/` | the review table and notes |
| `study/` | device studies run outside CI |

A cell description names the kit and lists cells. Each cell gives the primitive, the device
(`nfet_01v8_lvt` or `pfet_01v8_lvt`), W and L in um on the 5 nm grid, the fingers per segment
and the pattern, one letter per segment with `D` for a dummy, top row first. A pattern must be
ringed by dummies. The cell's name follows from its parameters, so
`ccpair_nlvt_w6000_l2000_nf1_2x8` is an n-channel common-centroid pair of 6/2 segments in two
rows of eight inside its dummy ring. A bad description stops `lattice` with an error that names
the file, the field and the reason, and nothing is written.

## Gallery

| cell | device | segments per device | ports |
|---|---|---|---|
| `ccpair_nlvt_w6000_l2000_nf1_2x8` | nfet_01v8_lvt 6/2 (input pair M1, M2) | 8 | DA GA DB GB S VSS |
| `ccpair_plvt_w4000_l2000_nf1_2x8` | pfet_01v8_lvt 4/2 (load pair M3, M4) | 8 | DA GA DB GB S VDD |
| `ccpair_nlvt_w3000_l1000_nf1_2x4` | nfet_01v8_lvt 3/1 | 4 | DA GA DB GB S VSS |
| `ccpair_plvt_w2000_l1000_nf1_2x4` | pfet_01v8_lvt 2/1 | 4 | DA GA DB GB S VDD |

Each pair is drawn ABBA over BAAB inside a full ring of dummies of the same W and L, whose
terminals all sit on the rail. A closed p+ tap ring (n-channel) or n+ tap ring in the n-well
(p-channel) encloses the group and carries the rail. Sources and drains are strapped in met1 down
to met2 trunks below each row and gates up to trunks above it, one trunk per net and row. The
signal nets run on met1 spines left of the ring, which are the cell's pins and carry the net
names. The compiler refuses a pattern whose devices' gate-area centroids differ.

## Runs

| run | when (UTC) | verdict or figure |
|---|---|---|
| `lattice build` of the four gallery cells (release binary, 2 cores) | 2026-12-25 10:06 | 0.01 s |
| `signoff run signoff/primitives.toml` (2 cores, lock compared) | 2026-12-25 10:07 | 9.6 s, `SIGNOFF PASS primitives: 6 passed; not applicable: rebuilt, goals, faults` |
| ratio_error in that run (RC-extracted, tt, ss_cold, ff_hot) | 2026-12-25 10:07 | worst 2.67e-05 % at ff_hot, limit 0.5 % |
| `.ci/run` on a clean clone with an empty HOME (2 cores) | 2026-12-25 10:12 | passed in 1 min 18 s, last sign-off line `SIGNOFF PASS` |
| `python3 tests/ratio/test_ratio.py` (in `.ci/run`) | 2026-12-25 10:12 | 11 tests passed in 22 s |
| `signoff run --only drc,lvs,pex` outside CI on three extra sizes (nfet 0.42/0.15, pfet 1/0.35, nfet 3/1 with two fingers) | 2026-12-25 10:04 | all items passed; these cells are not in CI |
| `study/native_follower/run.sh` | 2026-12-25 10:00 | see its notes |

## Open items

`signoff/pending` lists what is not built or not met, and CI prints it. The primitives of the
next part (the ratioed mirror array, interdigitated segments, the MIM capacitor and the poly
resistor) are not listed there, because `signoff` refuses a pending row under which nothing
fails and they are not yet cells of `signoff/primitives.toml`.
