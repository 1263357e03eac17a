//! `lattice size`: the method on cases of our own, hand calculations and bad input.

mod common;

use std::path::{Path, PathBuf};
use std::process::Command;

use dactyl_lattice::sizing::{parse, size, Sized};

fn case(name: &str) -> PathBuf {
    common::root().join("tests/cases/sizing").join(name)
}

/// Runs `lattice size` on a design file; returns (success, stdout, stderr).
fn size_file(file: &Path) -> (bool, String, String) {
    let result = Command::new(env!("CARGO_BIN_EXE_lattice")).arg("size").arg(file).output().expect("lattice runs");
    let text = |bytes: &[u8]| String::from_utf8_lossy(bytes).to_string();
    (result.status.success(), text(&result.stdout), text(&result.stderr))
}

fn run(name: &str) -> (bool, String, String) {
    size_file(&case(name))
}

fn refuses(name: &str, field: &str, reason: &str) {
    let (ok, stdout, stderr) = run(name);
    assert!(!ok, "{} was accepted:\n{}", name, stdout);
    assert!(stdout.is_empty(), "{}: printed a table", name);
    for part in [name, field, reason] {
        assert!(stderr.contains(part), "{}: error does not say '{}': {}", name, part, stderr);
    }
}

/// The good case with some lines replaced.
fn good_with(replacements: &[(&str, &str)]) -> Sized {
    let mut text = std::fs::read_to_string(case("good.toml")).unwrap();
    for (from, to) in replacements {
        assert!(text.contains(from), "good.toml has no '{}'", from);
        text = text.replace(from, to);
    }
    let (process, designs) = parse(&text, "good.toml").unwrap();
    size(&process, &designs[0]).unwrap()
}

fn close(value: f64, expected: f64, relative: f64) -> bool {
    (value - expected).abs() <= relative * expected.abs()
}

// TABLE

#[test]
fn table_has_one_row_per_design() {
    let (ok, stdout, stderr) = size_file(&common::root().join("tests/fixtures/sizing/sheet.toml"));
    assert!(ok, "{}", stderr);
    let lines: Vec<&str> = stdout.lines().collect();
    assert_eq!(lines.len(), 3, "{}", stdout);
    let header: Vec<&str> = lines[0].split_whitespace().collect();
    assert_eq!(header.first(), Some(&"design"));
    assert_eq!(header.last(), Some(&"notes"));
    for (line, name) in lines[1..].iter().zip(["1", "2"]) {
        let cells: Vec<&str> = line.split_whitespace().collect();
        assert_eq!(cells.len(), header.len(), "{}", line);
        assert_eq!(cells[0], name);
    }
    let column = header.iter().position(|name| *name == "av_db").unwrap();
    assert_eq!(lines[1].split_whitespace().nth(column), Some("80.00"));
}

// HAND CALCULATION

#[test]
fn good_case_matches_hand_calculation() {
    // un_cox 1e-4, up_cox 3e-5, VTn 0.7, VTp -0.8, lambda 0.02, L = LSF Lmin = 2 um
    let row = good_with(&[]);
    assert!(close(row.av_db, 20.0 * (1.0f64 / (0.02 * 0.02 * 0.15 * 0.15)).log10(), 1e-9), "{}", row.av_db);
    assert!(close(row.vcm_max, 1.2 - 0.8 - 0.2 + 0.7, 1e-9), "{}", row.vcm_max);
    assert!(close(row.vcm_min, 0.15 + 0.15 + 0.7, 1e-9), "{}", row.vcm_min);
    assert!(close(row.vout_max, 1.05, 1e-9) && close(row.vout_min, 0.15, 1e-9));
    assert!(close(row.power, 1.2 * 39e-6, 1e-9), "{}", row.power);
    // 3 sqrt(2 (0.01^2/100 + 0.02^2/100 (0.15/0.2)^2)) V
    assert!(close(row.vos_3sigma, 7.6485e-3, 1e-4), "{}", row.vos_3sigma);
    let ratios = [2.6667, 2.6667, 5.0, 5.0, 88.889, 26.667, 5.3333, 2.6667];
    for (device, expected) in ratios.iter().enumerate() {
        assert!(close(row.ratio[device], *expected, 1e-4), "r{} {}", device + 1, row.ratio[device]);
    }
    assert!(close(row.w[0], 16.330, 1e-4) && close(row.l[0], 6.1237, 1e-4), "M1 {} / {}", row.w[0], row.l[0]);
    assert!(close(row.w[2], 22.361, 1e-4) && close(row.l[2], 4.4721, 1e-4), "M3 {} / {}", row.w[2], row.l[2]);
    assert!(close(row.w[4], 177.78, 1e-4) && close(row.l[4], 2.0, 1e-9), "M5 {} / {}", row.w[4], row.l[4]);
    assert!(close(row.w[7], 5.3333, 1e-4), "M8 {}", row.w[7]);
    assert!(close(row.area, 4.0 * 100.0 + 2.0 * (177.78 + 53.333 + 10.667 + 5.3333), 1e-4), "{}", row.area);
    assert!(row.notes.is_empty(), "{:?}", row.notes);
}

// LIMITS FROM UNEQUAL EXCESS BIAS, BOTH ORDERS

#[test]
fn swing_takes_veb5_above_and_veb6_below() {
    let wide_top = good_with(&[("veb5 = 0.15", "veb5 = 0.1"), ("veb6 = 0.15", "veb6 = 0.2")]);
    assert!(close(wide_top.vout_max, 1.1, 1e-9) && close(wide_top.vout_min, 0.2, 1e-9));
    let wide_bottom = good_with(&[("veb5 = 0.15", "veb5 = 0.2"), ("veb6 = 0.15", "veb6 = 0.1")]);
    assert!(close(wide_bottom.vout_max, 1.0, 1e-9) && close(wide_bottom.vout_min, 0.1, 1e-9));
}

#[test]
fn common_mode_takes_veb3_above_and_veb6_veb1_below() {
    let first = good_with(&[("veb3 = 0.2", "veb3 = 0.15"), ("veb6 = 0.15", "veb6 = 0.25")]);
    assert!(close(first.vcm_max, 1.2 - 0.8 - 0.15 + 0.7, 1e-9), "{}", first.vcm_max);
    assert!(close(first.vcm_min, 0.25 + 0.15 + 0.7, 1e-9), "{}", first.vcm_min);
    let second = good_with(&[("veb3 = 0.2", "veb3 = 0.25"), ("veb6 = 0.15", "veb6 = 0.1")]);
    assert!(close(second.vcm_max, 1.2 - 0.8 - 0.25 + 0.7, 1e-9), "{}", second.vcm_max);
    assert!(close(second.vcm_min, 0.1 + 0.15 + 0.7, 1e-9), "{}", second.vcm_min);
    let third = good_with(&[("veb1 = 0.15", "veb1 = 0.3")]);
    assert!(close(third.vcm_min, 0.15 + 0.3 + 0.7, 1e-9) && close(third.vcm_max, 0.9, 1e-9));
}

#[test]
fn offset_weights_the_load_by_veb1_over_veb3() {
    let heavy = good_with(&[("veb3 = 0.2", "veb3 = 0.1")]);
    let light = good_with(&[("veb1 = 0.15", "veb1 = 0.1"), ("veb3 = 0.2", "veb3 = 0.15")]);
    // 2 (1e-6 + 4e-6 (0.15/0.1)^2) and 2 (1e-6 + 4e-6 (0.1/0.15)^2)
    assert!(close(heavy.vos_3sigma, 3.0 * (2.0f64 * (1e-6 + 4e-6 * 2.25)).sqrt(), 1e-9), "{}", heavy.vos_3sigma);
    assert!(close(light.vos_3sigma, 3.0 * (2.0f64 * (1e-6 + 4e-6 / 2.25)).sqrt(), 1e-9), "{}", light.vos_3sigma);
}

// FLOOR OF 100 MV

#[test]
fn veb_under_the_floor_is_marked_not_refused() {
    let (ok, stdout, stderr) = run("veb1_under_floor.toml");
    assert!(ok, "{}", stderr);
    assert!(stdout.lines().nth(1).unwrap().ends_with("veb1<100mV"), "{}", stdout);
    let (ok, stdout, stderr) = run("veb1_at_floor.toml");
    assert!(ok, "{}", stderr);
    assert!(stdout.lines().nth(1).unwrap().ends_with(" -"), "{}", stdout);
}

// FITTED SKY130 PARAMETERS

#[test]
fn sky130_lengths_settle_and_stay_marked_outside_the_fit() {
    let (ok, stdout, stderr) = run("sky130.toml");
    assert!(ok, "{}", stderr);
    let notes = stdout.lines().nth(1).unwrap().split_whitespace().last().unwrap().to_string();
    assert_eq!(notes, "-", "{}", stdout);

    let (ok, stdout, _) = run("sky130_long_input_pair.toml");
    assert!(ok && stdout.contains("l1_outside_fit,l2_outside_fit"), "{}", stdout);
    let (ok, stdout, _) = run("sky130_short_load.toml");
    assert!(ok && stdout.contains("l3_outside_fit,l3<lmin"), "{}", stdout);
}

#[test]
fn sky130_area_critical_devices_keep_their_area() {
    let text = std::fs::read_to_string(case("sky130.toml")).unwrap();
    let (process, designs) = parse(&text, "sky130.toml").unwrap();
    let row = size(&process, &designs[0]).unwrap();
    for device in 0..4 {
        assert!(close(row.w[device] * row.l[device], 10.0, 1e-9), "M{}", device + 1);
        assert!(close(row.w[device] / row.l[device], row.ratio[device], 1e-9), "M{}", device + 1);
    }
    for device in 4..8 {
        assert!(close(row.l[device], 4.0 * 0.35, 1e-12), "M{}", device + 1);
    }
}

// BAD INPUT

#[test]
fn bad_input_names_the_field() {
    refuses("missing_veb5.toml", "design[0].veb5", "missing");
    refuses("zero_ibias.toml", "design[0].ibias", "must be positive");
    refuses("negative_it.toml", "design[0].it", "must be positive");
    refuses("negative_veb3.toml", "design[0].veb3", "must be positive");
    refuses("zero_veb1.toml", "design[0].veb1", "must be positive");
    refuses("text_vdd.toml", "design[0].vdd", "must be a number");
    refuses("unknown_field.toml", "design[0].vbe7", "unknown field");
    refuses("positive_vtp.toml", "process.vtp", "must be negative");
    refuses("no_design.toml", "design", "missing");
    refuses("nokit.toml", "process.name", "unknown process nokit");
    refuses("named_with_parameters.toml", "process.un_cox", "given together with a named process");
    refuses("garbled.toml", "garbled.toml", "not TOML");
    refuses("absent.toml", "absent.toml", "No such file");
}

#[test]
fn size_takes_exactly_one_file() {
    let result = Command::new(env!("CARGO_BIN_EXE_lattice")).arg("size").output().unwrap();
    assert!(!result.status.success());
    assert!(String::from_utf8_lossy(&result.stderr).contains("one design file"));
}
