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

// THE NATIVE DEVICE
// M9's 4/0.5 segment: the columns are drawn as for the lvt devices, 0.285 x 4 = 1.14 um2 and
// 2 x (0.285 + 4) = 8.57 um on each terminal.
#[test]
fn native_follower_segment() {
    assert_eq!(junctions(&["nfet_03v3_nvt", "4", "0.5"]), (true, "AD=1.14 AS=1.14 PD=8.57 PS=8.57\n".to_string(), String::new()));
}

#[test]
fn native_segment_at_its_longest_bin() {
    assert_eq!(junctions(&["nfet_03v3_nvt", "0.42", "0.8"]).1, "AD=0.1197 AS=0.1197 PD=1.41 PS=1.41\n");
}

#[test]
fn native_sizes_outside_the_bins_fail() {
    for (arguments, message) in [
        (["nfet_03v3_nvt", "4.005", "0.5"], "lattice junctions: w: W 4.005 um and L 0.5 um is no bin of the kit's model for nfet_03v3_nvt, which holds W/L in um of 0.42/0.5, 0.7/0.5, 1/0.5, 4/0.5, 10/0.5, 0.42/0.6, 0.7/0.6, 1/0.6, 0.42/0.8 only"),
        (["nfet_03v3_nvt", "4", "0.505"], "lattice junctions: l: W 4 um and L 0.505 um is no bin"),
        (["nfet_03v3_nvt", "1.005", "0.6"], "lattice junctions: w: W 1.005 um and L 0.6 um is no bin"),
        (["nfet_03v3_nvt", "0.42", "0.45"], "lattice junctions: l: 450 nm is below the minimum gate length for nfet_03v3_nvt of 500 nm (hvpoly.13)"),
    ] {
        let (ok, stdout, stderr) = junctions(&arguments);
        assert!(!ok && stdout.is_empty(), "{:?}", arguments);
        assert!(stderr.contains(message), "{:?}: {}", arguments, stderr);
    }
}

#[test]
fn unmodelled_device_name_fails() {
    let (ok, stdout, stderr) = junctions(&["nfet_02v5_nvt", "4", "0.5"]);
    assert!(!ok && stdout.is_empty());
    assert!(stderr.contains("device: unknown device 'nfet_02v5_nvt' (known: nfet_01v8_lvt, pfet_01v8_lvt, nfet_03v3_nvt)"), "{}", stderr);
}
