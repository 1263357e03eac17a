use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::thread;
use std::time::{Duration, Instant};

mod common;

use common::{build_file, refuses, root, scratch};
use dactyl_lattice::description;
use dactyl_lattice::device::RES_HEAD_LENGTH;
use dactyl_lattice::tech::*;
use gds21::{GdsElement, GdsLibrary};

const MIM_CELL: &str = "mim_m3_w12100_l12100_2x2";
const RES_CELL: &str = "res_hpo_w350_l3050_s2";
const SMALL_MIM_CELL: &str = "mim_m3_w8000_l6000_1x2";
const SMALL_RES_CELL: &str = "res_hpo_w690_l5000_s4";

/// The case must build and write every named cell.
fn builds(name: &str, cells: &[&str]) {
    let (ok, stderr, out) = common::build(name);
    assert!(ok, "{}: {}", name, stderr);
    for cell in cells {
        assert!(out.join(format!("gds/{}.gds", cell)).exists(), "{}: no {}", name, cell);
    }
}

// GALLERY CELLS
/// Text labels of a written GDS as (string, layer, texttype), and its first off-grid point.
fn read_gds(path: &Path) -> (BTreeSet<(String, i16, i16)>, Option<(i32, i32)>) {
    let library = GdsLibrary::load(path).unwrap_or_else(|err| panic!("{}: {:?}", path.display(), err));
    let mut labels = BTreeSet::new();
    let mut off_grid = None;
    for structure in &library.structs {
        for element in &structure.elems {
            match element {
                GdsElement::GdsBoundary(boundary) => {
                    for point in &boundary.xy {
                        if off_grid.is_none() && (point.x % GRID as i32 != 0 || point.y % GRID as i32 != 0) {
                            off_grid = Some((point.x, point.y));
                        }
                    }
                }
                GdsElement::GdsTextElem(label) => {
                    labels.insert((label.string.clone(), label.layer, label.texttype));
                }
                _ => {}
            }
        }
    }
    (labels, off_grid)
}

#[test]
fn gallery_passives_are_on_grid_with_their_ports() {
    let (ok, stderr, out) = build_file(&root().join("cells/gallery.toml"), "gallery");
    assert!(ok, "{}", stderr);
    let expected = [
        (MIM_CELL, vec![("TOP", MET4_TEXT), ("BOT", MET3_TEXT)]),
        (RES_CELL, vec![("A", MET1_TEXT), ("B", MET1_TEXT), ("VSS", MET1_TEXT)]),
    ];
    for (cell, ports) in &expected {
        let (labels, off_grid) = read_gds(&out.join(format!("gds/{}.gds", cell)));
        assert_eq!(off_grid, None, "{} has a point off the grid", cell);
        for (port, layer) in ports {
            assert!(labels.contains(&(port.to_string(), layer.layer, layer.datatype)), "{}: no {} on {}", cell, port, layer);
        }
        let names: Vec<&str> = ports.iter().map(|(port, _)| *port).collect();
        let netlist = std::fs::read_to_string(out.join(format!("spice/{}.spice", cell))).unwrap();
        assert!(netlist.contains(&format!(".subckt {} {}\n", cell, names.join(" "))), "{}", netlist);
        let schematic = std::fs::read_to_string(root().join(format!("schematic/{}.spice", cell))).unwrap();
        assert!(schematic.contains(&format!(".subckt {} {}\n", cell, names.join(" "))), "{}", schematic);
    }

    // The same cells in memory: every port has a pin on its own metal in the LEF
    let built = description::build(&root().join("cells/gallery.toml")).expect("gallery builds");
    for (cell, ports) in &expected {
        let item = built.iter().find(|item| item.cell.name == *cell).expect("cell is in the gallery");
        assert!(item.cell.off_grid().is_empty());
        let lef = item.cell.to_lef();
        let pins = &lef.macros[0].pins;
        assert_eq!(pins.iter().map(|pin| pin.name.as_str()).collect::<Vec<_>>(), ports.iter().map(|(port, _)| *port).collect::<Vec<_>>());
        for (pin, (_, text)) in pins.iter().zip(ports) {
            let metal = [Metal::Met1, Metal::Met3, Metal::Met4].into_iter().find(|metal| metal.text() == Some(*text)).unwrap();
            for port in &pin.ports {
                assert!(port.layers.iter().all(|layers| layers.layer_name == metal.lef_name()), "{} {}", cell, pin.name);
            }
        }
    }
}

// LIMITS
#[test]
fn mim_plates_at_their_limits_build() {
    builds("mim_at_minimum.toml", &["mim_m3_w2000_l2000_1x1"]);
    builds("mim_at_maximum.toml", &["mim_m3_w30000_l30000_1x2"]);
    builds("mim_units_at_maximum.toml", &["mim_m3_w2000_l2000_16x16"]);
}

#[test]
fn mim_plate_5nm_below_minimum_fails() {
    let reason = "1995 nm is below the minimum MIM plate side of 2000 nm (wmin and lmin of the kit's MIM generator)";
    refuses("mim_w_below_minimum.toml", "cell[0].w", reason);
    refuses("mim_l_below_minimum.toml", "cell[0].l", reason);
}

#[test]
fn mim_plate_5nm_above_maximum_fails() {
    let reason = "30005 nm is above the maximum MIM plate side of 30000 nm (wmax and lmax of the kit's MIM generator)";
    refuses("mim_w_above_maximum.toml", "cell[0].w", reason);
    refuses("mim_l_above_maximum.toml", "cell[0].l", reason);
}

#[test]
fn mim_counts_fail_outside_1_to_16() {
    refuses("mim_rows_zero.toml", "cell[0].rows", "must be a whole number from 1 to 16, found 0");
    refuses("mim_rows_above_maximum.toml", "cell[0].rows", "must be a whole number from 1 to 16, found 17");
    refuses("mim_rows_fraction.toml", "cell[0].rows", "must be a whole number from 1 to 16, found 1.5");
    refuses("mim_columns_missing.toml", "cell[0].columns", "missing");
}

#[test]
fn mim_plate_off_grid_fails() {
    refuses("mim_w_off_grid.toml", "cell[0].w", "12.1025 um is off the 5 nm grid");
}

#[test]
fn every_fixed_resistor_width_builds() {
    builds(
        "res_widths.toml",
        &[
            "res_hpo_w350_l3050_s2",
            "res_hpo_w690_l3050_s2",
            "res_hpo_w1410_l3050_s2",
            "res_hpo_w2850_l3050_s2",
            "res_hpo_w5730_l3050_s2",
        ],
    );
}

#[test]
fn resistor_width_off_the_fixed_widths_fails() {
    let reason = "is not one of the kit's fixed widths for res_high_po (0.35, 0.69, 1.41, 2.85, 5.73 um)";
    refuses("res_w_past_fixed.toml", "cell[0].w", &format!("355 nm {}", reason));
    refuses("res_w_below_fixed.toml", "cell[0].w", &format!("345 nm {}", reason));
    refuses("res_w_between_fixed.toml", "cell[0].w", &format!("1000 nm {}", reason));
}

#[test]
fn resistor_length_at_minimum_builds() {
    builds("res_l_at_minimum.toml", &["res_hpo_w350_l510_s1"]);
}

#[test]
fn resistor_length_5nm_below_minimum_fails() {
    refuses(
        "res_l_below_minimum.toml",
        "cell[0].l",
        "505 nm is below the minimum resistor length of 510 nm (P+ poly.1a between the contacts as Magic reads them)",
    );
}

#[test]
fn resistor_segments_at_maximum_build() {
    builds("res_segments_at_maximum.toml", &["res_hpo_w350_l510_s64"]);
}

#[test]
fn resistor_segments_fail_outside_1_to_64() {
    refuses("res_segments_zero.toml", "cell[0].segments", "must be a whole number from 1 to 64, found 0");
    refuses("res_segments_above_maximum.toml", "cell[0].segments", "must be a whole number from 1 to 64, found 65");
    refuses("res_segments_missing.toml", "cell[0].segments", "missing");
}

#[test]
fn unknown_fields_of_passives_fail() {
    refuses("mim_unknown_field.toml", "cell[0].pattern", "unknown field for mim (known: primitive, w, l, rows, columns)");
    refuses("res_unknown_field.toml", "cell[0].fingers", "unknown field for poly_res (known: primitive, w, l, segments)");
}

#[test]
fn unknown_primitive_lists_the_passives() {
    refuses("unknown_primitive.toml", "cell[0].primitive", "unknown primitive 'varactor' (known: ccpair, mirror, idpair, array, sourcepair, mim, poly_res)");
}

// KIT FILES
fn kit_file(relative: &str) -> String {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the kits");
    let path = PathBuf::from(root).join("sky130A/libs.tech").join(relative);
    std::fs::read_to_string(&path).unwrap_or_else(|err| panic!("{}: {}", path.display(), err))
}

/// The lines of a file, with continuation lines joined and runs of blanks made one space.
fn joined_lines(text: &str) -> Vec<String> {
    let mut lines = Vec::new();
    let mut current = String::new();
    for line in text.lines() {
        let (body, more) = match line.trim_end().strip_suffix('\\') {
            Some(body) => (body, true),
            None => (line, false),
        };
        current.push(' ');
        current.push_str(body);
        if !more {
            lines.push(current.split_whitespace().collect::<Vec<_>>().join(" "));
            current.clear();
        }
    }
    lines
}

fn has_line(lines: &[String], wanted: &str) -> bool {
    lines.iter().any(|line| line.contains(wanted))
}

/// Rules that the KLayout deck does not state, read from Magic's tech file.
#[test]
fn resistor_rules_match_magic_tech_file() {
    let tech = joined_lines(&kit_file("magic/sky130A.tech"));
    let checks = [
        format!("width xpc/li {} ", RES_LICON_WIDTH + 2 * LI_LICON_ENCLOSURE_ONE),
        format!(
            "area xpc/li {} {} ",
            RES_LICON_LENGTH * (RES_LICON_WIDTH + 2 * LI_LICON_ENCLOSURE_ONE),
            RES_LICON_WIDTH + 2 * LI_LICON_ENCLOSURE_ONE
        ),
        format!("extend xpc/a xhrpoly,uhrpoly {} ", RES_HEAD_LENGTH + RES_CONTACT_REACH),
        format!("width xhrpoly {} ", RES_MIN_WIDTH),
        format!("spacing xhrpoly,uhrpoly,xpc alldiff {} ", RES_DIFF_SPACE),
        format!("slots {} {} {} ", LI_LICON_ENCLOSURE_ONE, RES_LICON_WIDTH, RES_LICON_SPACE),
    ];
    for check in &checks {
        assert!(has_line(&tech, check), "sky130A.tech has no line with '{}'", check);
    }

    // Magic's contact input reaches into the body; its RPM and NPC outputs grow the resistor
    let text = kit_file("magic/sky130A.tech");
    let terminal = text.split("templayer xpolyterm RPM,URPM").nth(1).expect("resistor contact input");
    assert!(terminal.contains(&format!("grow {}\n", RES_CONTACT_REACH)) && terminal.find("grow").unwrap() < terminal.find("layer xpc").unwrap());
    let rpm = text.split("layer RPM").nth(1).expect("RPM output");
    assert!(rpm.trim_start().starts_with(&format!("bloat-all xhrpoly xpc\n\tgrow {}\n", RPM_POLY_ENCLOSURE)), "{}", &rpm[..80]);
    let npc = text.split("layer NPC xpc,xhrpoly,uhrpoly").nth(1).expect("NPC output");
    assert!(npc.contains(&format!("grow {}\n", RES_NPC_ENCLOSURE)) && npc.find("grow").unwrap() < npc.find("calma").unwrap());

    // Each fixed width selects its own subcircuit in Magic's extraction
    for (width, model) in RES_HIGH_PO_WIDTHS {
        let line = tech
            .iter()
            .find(|line| line.starts_with(&format!("device rsubcircuit {} xhrpoly", model)))
            .unwrap_or_else(|| panic!("no extraction line for {}", model));
        let bound = |prefix: &str| -> f64 {
            let word = line.split(' ').find(|word| word.starts_with(prefix)).expect("width bound");
            word[prefix.len()..].parse().unwrap()
        };
        let um = width as f64 / 1000.0;
        assert!(bound("w>") < um && um < bound("w<"), "{} at {} um", model, um);
    }
}

/// Sizes that only the kit's device generator states.
#[test]
fn generator_limits_match_magic_device_generator() {
    let generator = joined_lines(&kit_file("magic/sky130A.tcl"));
    let defaults = |device: &str| -> String {
        let start = generator
            .iter()
            .position(|line| line.starts_with(&format!("proc sky130::{}_defaults", device)))
            .unwrap_or_else(|| panic!("no defaults for {}", device));
        generator[start + 1].clone()
    };
    let mim = defaults("sky130_fd_pr__cap_mim_m3_1");
    let min = format!("{:.2}", MIM_MIN_SIDE as f64 / 1000.0);
    let max = format!("{:.1}", MIM_MAX_SIDE as f64 / 1000.0);
    for wanted in [format!("lmin {}", min), format!("wmin {}", min), format!("lmax {}", max), format!("wmax {}", max)] {
        assert!(mim.contains(&wanted), "{} not in {}", wanted, mim);
    }
    assert!(
        has_line(&generator, &format!("res_spacing {}", RES_SPACE as f64 / 1000.0)),
        "the generator's res_spacing is not {} nm",
        RES_SPACE
    );
}

#[test]
fn passive_models_are_in_the_kit() {
    let capacitors = kit_file("combined/continuous/models_capacitors.spice");
    assert!(capacitors.contains(&format!(".subckt  {} c0 c1", MIM_MODEL)));
    let resistors = kit_file("combined/rescap/sky130_fd_pr__model__res.model.spice");
    for (width, model) in RES_HIGH_PO_WIDTHS {
        let wanted = format!("x0 r0 r1 sub sky130_fd_pr__res_high_po l=l w={}", width as f64 / 1000.0);
        let body = resistors.split(&format!(".subckt {} ", model)).nth(1).unwrap_or_else(|| panic!("no {}", model));
        assert!(body.lines().nth(1).unwrap_or("").starts_with(&wanted), "{}", model);
    }
}

// HAND CALCULATIONS
/// The figures that benches/passives.sp prints.
const FIGURES: [&str; 4] = ["resistance_kohm", "small_resistance_kohm", "capacitance_pf", "small_capacitance_pf"];
const NGSPICE_DEADLINE: Duration = Duration::from_secs(60);
/// Hand value against ngspice: the hand calculation follows the model exactly, so anything
/// beyond this is a wrong formula or a wrong netlist, far short of a factor of 2.
const HAND_TOLERANCE: f64 = 0.005;

fn near(measured: f64, hand: f64) -> bool {
    (measured - hand).abs() <= HAND_TOLERANCE * hand.abs()
}

/// Figures from ngspice's output; any error line, unparsed figure line or missing figure fails.
fn parse_figures(output: &str) -> Result<BTreeMap<String, f64>, String> {
    let mut figures = BTreeMap::new();
    let mut problems = Vec::new();
    for line in output.lines().map(str::trim) {
        if let Some(name) = FIGURES.iter().find(|name| line.starts_with(*name)) {
            let value = line[name.len()..].trim().strip_prefix('=').map(str::trim).and_then(|text| text.parse::<f64>().ok());
            match value {
                Some(number) if number.is_finite() => {
                    if figures.insert(name.to_string(), number).is_some() {
                        problems.push(format!("figure printed twice: {}", name));
                    }
                }
                _ => problems.push(format!("unparsed figure line: {}", line)),
            }
        } else if line
            .split(|c: char| !c.is_ascii_alphanumeric())
            .any(|word| ["error", "fatal", "aborted", "interrupted"].contains(&word.to_ascii_lowercase().as_str()))
        {
            problems.push(line.to_string());
        }
    }
    problems.extend(FIGURES.iter().filter(|name| !figures.contains_key(**name)).map(|name| format!("no figure {}", name)));
    if problems.is_empty() {
        Ok(figures)
    } else {
        Err(problems.join("; "))
    }
}

/// The cell netlists of the bench: the schematics, with a case's stand-ins in their place.
fn cell_files(case: Option<&str>, drop: &[&str]) -> Vec<PathBuf> {
    let mut files: BTreeMap<String, PathBuf> = [MIM_CELL, RES_CELL, SMALL_MIM_CELL, SMALL_RES_CELL]
        .iter()
        .map(|cell| (cell.to_string(), root().join(format!("schematic/{}.spice", cell))))
        .collect();
    if let Some(case) = case {
        let folder = root().join("tests/cases/passives").join(case);
        for entry in std::fs::read_dir(&folder).unwrap_or_else(|err| panic!("{}: {}", folder.display(), err)) {
            let path = entry.unwrap().path();
            let cell = path.file_stem().unwrap().to_string_lossy().to_string();
            assert!(files.contains_key(&cell), "stand-in {} names no cell of the bench", path.display());
            files.insert(cell, path);
        }
    }
    for cell in drop {
        files.remove(*cell);
    }
    files.into_values().collect()
}

/// Runs benches/passives.sp at tt (1.2 V, 27 C) on the given netlists, as signoff does on the
/// extracted ones: the kit's models, the corner and the cells go under the deck's title.
fn run_bench(name: &str, files: &[PathBuf], ngspice: &str) -> Result<BTreeMap<String, f64>, String> {
    let pdk = std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set".to_string())?;
    let models = PathBuf::from(pdk).join("sky130A/libs.tech/combined/sky130.lib.spice");
    if !models.is_file() {
        return Err(format!("no models at {}", models.display()));
    }
    let bench = std::fs::read_to_string(root().join("benches/passives.sp")).map_err(|err| err.to_string())?;
    let (title, body) = bench.split_once('\n').ok_or("the bench has no title line")?;
    let mut deck = format!("{}\n.lib {} tt\n.param vdd=1.2\n.temp 27\n", title, models.display());
    for file in files {
        deck.push_str(&format!(".include {}\n", file.display()));
    }
    deck.push_str(body);

    let folder = scratch(&format!("bench_{}", name));
    std::fs::create_dir_all(&folder).map_err(|err| err.to_string())?;
    std::fs::write(folder.join(".spiceinit"), "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n").map_err(|err| err.to_string())?;
    std::fs::write(folder.join("deck.sp"), deck).map_err(|err| err.to_string())?;
    let mut child = Command::new(ngspice)
        .args(["-b", "deck.sp"])
        .current_dir(&folder)
        .stdin(Stdio::null())
        .stdout(std::fs::File::create(folder.join("run.log")).map_err(|err| err.to_string())?)
        .stderr(Stdio::piped())
        .spawn()
        .map_err(|err| format!("ngspice did not start: {}", err))?;
    let started = Instant::now();
    let status = loop {
        if let Some(status) = child.try_wait().map_err(|err| err.to_string())? {
            break status;
        }
        if started.elapsed() > NGSPICE_DEADLINE {
            let _ = child.kill();
            let _ = child.wait();
            return Err(format!("ngspice ran past {} s", NGSPICE_DEADLINE.as_secs()));
        }
        thread::sleep(Duration::from_millis(20));
    };
    let mut errors = String::new();
    if let Some(mut stderr) = child.stderr.take() {
        std::io::Read::read_to_string(&mut stderr, &mut errors).map_err(|err| err.to_string())?;
    }
    let output = std::fs::read_to_string(folder.join("run.log")).map_err(|err| err.to_string())? + &errors;
    let figures = parse_figures(&output);
    match (status.success(), figures) {
        (true, figures) => figures,
        (false, Ok(_)) => Err(format!("ngspice exit {}", status)),
        (false, Err(problems)) => Err(format!("ngspice exit {}; {}", status, problems)),
    }
}

fn bench(name: &str, case: Option<&str>, drop: &[&str]) -> Result<BTreeMap<String, f64>, String> {
    run_bench(name, &cell_files(case, drop), "ngspice")
}

/// The capacitor by hand, from the kit's tt parameters: sw_cap_mim_ca = 2 fF/um2 over the
/// plate grown by sw_cap_mim_dw = 0.15 um, so 2 * (w + 0.15) * (l + 0.15) fF for each plate.
/// For 12.1 um by 12.1 um that is
///   area       2 * 12.1 * 12.1            = 292.82 fF
///   perimeter  2 * 0.15 / 2 * 48.4 um     =   7.26 fF  (0.15 fF per um of edge)
///   corners    2 * 0.15 * 0.15            =   0.045 fF
/// or 300.125 fF a plate, and four plates in parallel make 1200.5 fF.
const HAND_CAPACITANCE_PF: f64 = 4.0 * (292.82 + 7.26 + 0.045) / 1000.0;

/// The small capacitor the same way: two plates of 2 * (8 + 0.15) * (6 + 0.15) = 100.245 fF.
const HAND_SMALL_CAPACITANCE_PF: f64 = 2.0 * 100.245 / 1000.0;

/// The resistor by hand, from the kit's continuous res_high_po model at tt and 27 C:
///   weff = 0.35 - 0.001 - 0.0672 * (0.69 - 0.35)       = 0.326152 um
///   head = 345.8312 / (weff + 0.1558)                   = 717.564 ohm, no temperature term
///   body = 325 * (3.05 + 0.247) / weff                  = 3285.355 ohm at tnom = 30 C
///   at 27 C times 1 + 0.514e-3 * (-3) + 0.122e-5 * 9    = 0.998469, so 3280.325 ohm
/// A segment is 3997.888 ohm and two in series 7995.777 ohm.
const HAND_RESISTANCE_KOHM: f64 = 2.0 * (717.564 + 3280.325) / 1000.0;

#[test]
fn hand_values_agree_with_ngspice() {
    let figures = bench("plain", None, &[]).unwrap();
    let capacitance = figures["capacitance_pf"];
    let resistance = figures["resistance_kohm"];
    assert!(near(capacitance, HAND_CAPACITANCE_PF), "{} pF against {} pF by hand", capacitance, HAND_CAPACITANCE_PF);
    assert!(near(resistance, HAND_RESISTANCE_KOHM), "{} kohm against {} kohm by hand", resistance, HAND_RESISTANCE_KOHM);
    let small = figures["small_capacitance_pf"];
    assert!(near(small, HAND_SMALL_CAPACITANCE_PF), "{} pF against {} pF by hand", small, HAND_SMALL_CAPACITANCE_PF);
}

#[test]
fn hand_comparison_catches_a_factor_of_2() {
    for hand in [HAND_CAPACITANCE_PF, HAND_RESISTANCE_KOHM] {
        assert!(near(hand * 1.004, hand) && near(hand * 0.996, hand));
        assert!(!near(hand * 1.006, hand) && !near(hand * 0.994, hand));
        assert!(!near(2.0 * hand, hand) && !near(hand / 2.0, hand));
    }
}

#[test]
fn bench_follows_a_doubled_capacitor() {
    let figures = bench("doubled", Some("doubled"), &[]).unwrap();
    assert!(near(figures["capacitance_pf"], 2.0 * HAND_CAPACITANCE_PF), "{:?}", figures);
    assert!(near(figures["resistance_kohm"], HAND_RESISTANCE_KOHM), "{:?}", figures);
}

#[test]
fn bench_follows_one_segment() {
    let figures = bench("one_segment", Some("one_segment"), &[]).unwrap();
    assert!(near(figures["resistance_kohm"], HAND_RESISTANCE_KOHM / 2.0), "{:?}", figures);
    assert!(near(figures["capacitance_pf"], HAND_CAPACITANCE_PF), "{:?}", figures);
}

#[test]
fn bench_fails_without_a_cell() {
    let failure = bench("missing", None, &[RES_CELL]).unwrap_err();
    assert!(failure.contains("no figure resistance_kohm"), "{}", failure);
}

#[test]
fn bench_fails_on_a_garbled_cell() {
    let failure = bench("garbled", Some("garbled"), &[]).unwrap_err();
    assert!(failure.contains("no figure resistance_kohm"), "{}", failure);
}

#[test]
fn bench_fails_without_ngspice() {
    let result = run_bench("no_ngspice", &cell_files(None, &[]), "/nonexistent/ngspice");
    assert!(result.unwrap_err().contains("ngspice did not start"));
}

#[test]
fn bench_output_must_be_complete_and_clean() {
    let good = "resistance_kohm = 7.995777e+00\nsmall_resistance_kohm = 5.1e+00\n\
                capacitance_pf = 1.200500e+00\nsmall_capacitance_pf = 2.0049e-01\n";
    assert_eq!(parse_figures(good).unwrap().len(), 4);
    for output in [
        good.replace("1.200500e+00", "nan"),
        good.replace("1.200500e+00", "1.2 pF"),
        good.replace("capacitance_pf = 1.200500e+00", ""),
        format!("{}capacitance_pf = 1.2\n", good),
        format!("{}Error: unknown subckt: x2 a2 b2 0 res\n", good),
        String::new(),
    ] {
        assert!(parse_figures(&output).is_err(), "{}", output);
    }
}
