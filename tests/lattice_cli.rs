mod common;

use common::{build, refuses};

// LIMITS
#[test]
fn width_at_minimum_builds() {
    let (ok, stderr, out) = build("w_at_minimum.toml");
    assert!(ok, "{}", stderr);
    assert!(out.join("gds/ccpair_nlvt_w420_l150_nf1_2x4.gds").exists());
}

#[test]
fn width_5nm_below_minimum_fails() {
    refuses("w_below_minimum.toml", "cell[0].w", "below the minimum transistor width of 420 nm (difftap.2)");
}

#[test]
fn nfet_length_below_minimum_fails() {
    refuses("l_below_minimum_nfet.toml", "cell[0].l", "below the minimum gate length for nfet_01v8_lvt of 150 nm (poly.1a)");
}

#[test]
fn pfet_length_at_minimum_builds() {
    let (ok, stderr, _) = build("l_at_minimum_pfet.toml");
    assert!(ok, "{}", stderr);
}

#[test]
fn pfet_length_5nm_below_minimum_fails() {
    refuses("l_below_minimum_pfet.toml", "cell[0].l", "below the minimum gate length for pfet_01v8_lvt of 350 nm (poly.1b)");
}

#[test]
fn off_grid_sizes_fail() {
    refuses("w_off_grid.toml", "cell[0].w", "6.002 um is off the 5 nm grid");
    refuses("l_off_grid.toml", "cell[0].l", "2.0025 um is off the 5 nm grid");
}

// NAMES AND FORM
#[test]
fn unknown_device_fails() {
    refuses("unknown_device.toml", "cell[0].device", "unknown device 'jfet_01v8'");
}

#[test]
fn unknown_kit_fails() {
    refuses("unknown_kit.toml", "kit", "unknown kit 'nokit'");
}

#[test]
fn incomplete_description_fails() {
    refuses("missing_length.toml", "cell[0].l", "missing");
}

#[test]
fn garbled_description_fails() {
    refuses("garbled.toml", "garbled.toml", "not a readable cell description");
}

#[test]
fn missing_description_fails() {
    refuses("no_such_file.toml", "no_such_file.toml", "cannot read");
}

#[test]
fn open_dummy_ring_fails() {
    refuses("open_dummy_ring.toml", "cell[0].pattern", "the dummy ring needs 'D'");
}

// CENTROID GUARD
#[test]
fn centroid_guard_accepts_balanced_pattern() {
    let (ok, stderr, _) = build("centroid_balanced.toml");
    assert!(ok, "{}", stderr);
}

#[test]
fn centroid_guard_refuses_a_moved_left() {
    let stderr = refuses("centroid_a_left.toml", "cell[0].pattern", "centroids differ");
    assert!(stderr.contains("device A") && stderr.contains("device B"), "{}", stderr);
}

#[test]
fn centroid_guard_refuses_a_moved_right() {
    let stderr = refuses("centroid_a_right.toml", "cell[0].pattern", "centroids differ");
    assert!(stderr.contains("device A") && stderr.contains("device B"), "{}", stderr);
}

#[test]
fn fingers_are_drawn_and_listed() {
    let (ok, stderr, out) = build("two_fingers.toml");
    assert!(ok, "{}", stderr);
    let netlist = std::fs::read_to_string(out.join("spice/ccpair_nlvt_w3000_l1000_nf2_2x4.spice")).unwrap();
    assert_eq!(netlist.lines().filter(|line| line.starts_with("XA")).count(), 8);
}

// MIRROR
#[test]
fn one_row_mirror_in_its_ring_builds() {
    let (ok, stderr, out) = build("mirror_one_row.toml");
    assert!(ok, "{}", stderr);
    let name = "mirror_nlvt_w1000_l500_nf1_r1_2_2_1x5";
    let netlist = std::fs::read_to_string(out.join(format!("spice/{}.spice", name))).unwrap();
    assert!(netlist.contains(&format!(".subckt {} DA DB DC G VSS\n", name)), "{}", netlist);
    let count = |prefix: &str| netlist.lines().filter(|line| line.starts_with(prefix)).count();
    assert_eq!((count("XA"), count("XB"), count("XC"), count("XD")), (1, 2, 2, 16));
    assert!(netlist.contains("XA1 DA G VSS VSS "), "{}", netlist);
}

#[test]
fn mirror_off_centroid_fails() {
    let stderr = refuses("mirror_off_centroid.toml", "cell[0].pattern", "centroids differ");
    assert!(stderr.contains("device B"), "{}", stderr);
}

#[test]
fn mirror_letters_without_gap() {
    refuses("mirror_letter_gap.toml", "cell[0].pattern", "mirror devices are lettered ABC for 3 devices, found ABE");
}

#[test]
fn mirror_of_one_device_fails() {
    refuses("mirror_one_device.toml", "cell[0].pattern", "a mirror needs at least two devices");
}

#[test]
fn mirror_open_ring_fails() {
    refuses("mirror_open_ring.toml", "cell[0].pattern", "row 2 column 6 is 'C', but the dummy ring needs 'D'");
}

// INTERDIGITATED
#[test]
fn interdigitated_rows_build() {
    for (case, name) in [
        ("idpair_one_row.toml", "idpair_plvt_w1000_l500_nf1_1x5"),
        ("idpair_two_rows.toml", "idpair_plvt_w1000_l500_nf1_2x4"),
    ] {
        let (ok, stderr, out) = build(case);
        assert!(ok, "{}: {}", case, stderr);
        let netlist = std::fs::read_to_string(out.join(format!("spice/{}.spice", name))).unwrap();
        assert!(netlist.contains(&format!(".subckt {} DA GA DB GB S VDD\n", name)), "{}", netlist);
    }
}

#[test]
fn interdigitated_rows_must_alternate() {
    refuses(
        "idpair_not_alternating.toml",
        "cell[0].pattern",
        "row 1 columns 2 and 3 are both 'B', but interdigitated rows alternate A and B",
    );
}

#[test]
fn interdigitated_off_centroid_fails() {
    refuses("idpair_off_centroid.toml", "cell[0].pattern", "centroids differ");
}

// TAP ROWS
#[test]
fn tall_group_builds_with_tap_rows() {
    let (ok, stderr, out) = build("tap_rows_two.toml");
    assert!(ok, "{}", stderr);
    let netlist = std::fs::read_to_string(out.join("spice/ccpair_nlvt_w8000_l2000_nf3_4x4.spice")).unwrap();
    let count = |prefix: &str| netlist.lines().filter(|line| line.starts_with(prefix)).count();
    assert_eq!((count("XA"), count("XB"), count("XD")), (24, 24, 60));
}

#[test]
fn segment_out_of_tap_reach_fails() {
    let stderr = refuses("tap_rows_out_of_reach.toml", "cell[0].pattern", "no tap rows bring every diffusion within 15 um");
    assert!(stderr.contains("ccpair_nlvt_w27000_l2000_nf3_2x4") && stderr.contains("(LU.2)"), "{}", stderr);
}

#[test]
fn tap_rows_that_move_a_centroid_fail() {
    let stderr = refuses("tap_rows_uneven_pitch.toml", "cell[0].pattern", "centroids differ");
    assert!(stderr.contains("ccpair_nlvt_w8000_l2000_nf3_4x4") && stderr.contains("the tap rows over rows [2, 4] from the bottom move them apart"), "{}", stderr);
}

// ARRAY
#[test]
fn one_row_array_builds() {
    let (ok, stderr, out) = build("array_one_row.toml");
    assert!(ok, "{}", stderr);
    let name = "array_nlvt_w1000_l500_nf1_1x3";
    let netlist = std::fs::read_to_string(out.join(format!("spice/{}.spice", name))).unwrap();
    assert!(netlist.contains(&format!(".subckt {} DA GA S VSS\n", name)), "{}", netlist);
    let count = |prefix: &str| netlist.lines().filter(|line| line.starts_with(prefix)).count();
    assert_eq!((count("XA"), count("XB"), count("XD")), (3, 0, 12));
    assert!(netlist.contains("XA1 DA GA S VSS "), "{}", netlist);
}

#[test]
fn array_refuses_a_second_device() {
    refuses("array_second_device.toml", "cell[1].pattern", "row 2 column 3 is 'B', inside the ring only 'A' may stand");
}

// SOURCE PAIR
#[test]
fn source_pair_at_one_to_eight_builds() {
    let (ok, stderr, out) = build("sourcepair_balanced.toml");
    assert!(ok, "{}", stderr);
    let name = "sourcepair_nlvt_w8000_l4000_nf1_r1_8_3x3";
    let netlist = std::fs::read_to_string(out.join(format!("spice/{}.spice", name))).unwrap();
    assert!(netlist.contains(&format!(".subckt {} DA GA SA DB GB SB VSS\n", name)), "{}", netlist);
    let count = |prefix: &str| netlist.lines().filter(|line| line.starts_with(prefix)).count();
    assert_eq!((count("XA"), count("XB"), count("XD")), (1, 8, 16));
    assert!(netlist.contains("XA1 DA GA SA VSS ") && netlist.contains("XB8 DB GB SB VSS "), "{}", netlist);
}

#[test]
fn source_pair_off_centroid_fails() {
    let stderr = refuses("sourcepair_off_centroid.toml", "cell[0].pattern", "centroids differ");
    assert!(
        stderr.contains("sourcepair_nlvt_w8000_l4000_nf1_r1_8_3x3") && stderr.contains("device A") && stderr.contains("device B"),
        "{}",
        stderr
    );
}

// THE NATIVE DEVICE
const NVT_BINS: &str = "0.42/0.5, 0.7/0.5, 1/0.5, 4/0.5, 10/0.5, 0.42/0.6, 0.7/0.6, 1/0.6, 0.42/0.8";

#[test]
fn native_cells_at_the_kits_bins_build() {
    let (ok, stderr, out) = build("nvt_bins.toml");
    assert!(ok, "{}", stderr);
    for (name, instance) in [
        ("array_nvt_w4000_l500_nf1_1x2", "XA2 DA GA S VSS sky130_fd_pr__nfet_03v3_nvt W=4 L=0.5 nf=1"),
        ("array_nvt_w700_l600_nf1_1x1", "XA1 DA GA S VSS sky130_fd_pr__nfet_03v3_nvt W=0.7 L=0.6 nf=1"),
    ] {
        let netlist = std::fs::read_to_string(out.join(format!("spice/{}.spice", name))).unwrap();
        assert!(netlist.contains(instance), "{}", netlist);
        assert!(out.join(format!("gds/{}.gds", name)).exists());
    }
}

#[test]
fn native_width_just_past_a_bin_fails() {
    refuses("nvt_w_past_bin.toml", "cell[1].w", &format!("W 4.005 um and L 0.5 um is no bin of the kit's model for nfet_03v3_nvt, which holds W/L in um of {} only", NVT_BINS));
}

#[test]
fn native_length_just_past_a_bin_fails() {
    refuses("nvt_l_past_bin.toml", "cell[1].l", &format!("W 4 um and L 0.505 um is no bin of the kit's model for nfet_03v3_nvt, which holds W/L in um of {} only", NVT_BINS));
}

#[test]
fn native_width_just_past_the_widest_bin_at_600_nm_fails() {
    refuses("nvt_w_past_l600_bins.toml", "cell[1].w", "W 1.005 um and L 0.6 um is no bin of the kit's model for nfet_03v3_nvt");
}

#[test]
fn native_length_below_minimum_fails() {
    refuses("nvt_l_below_minimum.toml", "cell[1].l", "495 nm is below the minimum gate length for nfet_03v3_nvt of 500 nm (hvpoly.13)");
}

#[test]
fn unmodelled_device_fails() {
    refuses("unknown_native_device.toml", "cell[0].device", "unknown device 'nfet_02v5_nvt' (known: nfet_01v8_lvt, pfet_01v8_lvt, nfet_03v3_nvt)");
}
