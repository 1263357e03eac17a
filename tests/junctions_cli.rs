use std::process::Command;

fn junctions(arguments: &[&str]) -> (bool, String, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_lattice")).arg("junctions").args(arguments).output().unwrap();
    (output.status.success(), String::from_utf8_lossy(&output.stdout).into_owned(), String::from_utf8_lossy(&output.stderr).into_owned())
}

// DRAWN SEGMENTS OF THE OP AMP
#[test]
fn input_pair_segment() {
    assert_eq!(junctions(&["nfet_01v8_lvt", "6", "2"]).1, "AD=1.71 AS=1.71 PD=12.57 PS=12.57\n");
}

#[test]
fn load_pair_segment() {
    assert_eq!(junctions(&["pfet_01v8_lvt", "4", "2"]).1, "AD=1.14 AS=1.14 PD=8.57 PS=8.57\n");
}

#[test]
fn fingers_default_to_one() {
    assert_eq!(junctions(&["nfet_01v8_lvt", "6", "2", "1"]).1, junctions(&["nfet_01v8_lvt", "6", "2"]).1);
}

// LIMITS AND BAD ARGUMENTS
#[test]
fn width_at_minimum_prints() {
    let (ok, stdout, stderr) = junctions(&["nfet_01v8_lvt", "0.42", "0.15"]);
    assert!(ok, "{}", stderr);
    assert!(stdout.starts_with("AD=0.1197 "), "{}", stdout);
}

#[test]
fn width_5nm_below_minimum_fails() {
    let (ok, stdout, stderr) = junctions(&["nfet_01v8_lvt", "0.415", "0.15"]);
    assert!(!ok && stdout.is_empty());
    assert!(stderr.contains("w: 415 nm is below the minimum transistor width of 420 nm (difftap.2)"), "{}", stderr);
}

#[test]
fn pfet_length_5nm_below_minimum_fails() {
    let (ok, _, stderr) = junctions(&["pfet_01v8_lvt", "1", "0.345"]);
    assert!(!ok);
    assert!(stderr.contains("l: 345 nm is below the minimum gate length for pfet_01v8_lvt of 350 nm (poly.1b)"), "{}", stderr);
}

#[test]
fn unknown_device_fails() {
    let (ok, _, stderr) = junctions(&["nokit_fet", "1", "1"]);
    assert!(!ok);
    assert!(stderr.contains("device: unknown device 'nokit_fet'"), "{}", stderr);
}

#[test]
fn garbled_arguments_fail() {
    for (arguments, message) in [
        (vec!["nfet_01v8_lvt", "6u", "2"], "w: must be a length in um, found '6u'"),
        (vec!["nfet_01v8_lvt", "6.002", "2"], "w: 6.002 um is off the 5 nm grid"),
        (vec!["nfet_01v8_lvt", "6", "2", "0"], "fingers: must be a whole number from 1 to 64"),
        (vec!["nfet_01v8_lvt", "6"], "junctions takes a device, W and L"),
    ] {
        let (ok, stdout, stderr) = junctions(&arguments);
        assert!(!ok && stdout.is_empty(), "{:?}", arguments);
        assert!(stderr.contains(message), "{:?}: {}", arguments, stderr);
    }
}
