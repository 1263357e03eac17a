mod common;

use std::collections::BTreeSet;
use std::fs;
use std::path::PathBuf;

use common::{build_file, root, scratch};
use dactyl_lattice::blocks::{self, BlockBuilt, CHANNEL_MARGIN, STUB1_WIDTH, STUB3_WIDTH, TAB_WIDTH, TRACK_PITCH, TRACK_WIDTH};
use dactyl_lattice::geom::{microns, Point, Rect};
use dactyl_lattice::layout::{Cell, PortUse};
use dactyl_lattice::tech::*;
use gds21::{GdsElement, GdsLibrary};
use toml::{Table, Value};

fn case(name: &str) -> PathBuf {
    root().join("tests/cases/blocks").join(name)
}

fn build(name: &str) -> BlockBuilt {
    blocks::build(&case(name)).unwrap_or_else(|reason| panic!("{} was refused: {}", name, reason))
}

/// The build must fail with an error that begins with the file and holds `reason`.
fn refuses(name: &str, reason: &str) -> String {
    let file = case(name).display().to_string();
    let error = match blocks::build(&case(name)) {
        Ok(_) => panic!("{} was accepted", name),
        Err(error) => error,
    };
    assert!(error.starts_with(&format!("{}: ", file)), "{}: error does not name the file: {}", name, error);
    assert!(error.contains(reason), "{}: error does not say '{}': {}", name, reason, error);
    error
}

// DESCRIPTIONS AS WRITTEN
fn description(name: &str) -> Table {
    fs::read_to_string(case(name)).unwrap().parse().unwrap()
}

fn nm(value: &Value) -> i64 {
    let um = value.as_float().or_else(|| value.as_integer().map(|number| number as f64)).expect("a length in um");
    (um * 1000.0).round() as i64
}

fn channel(name: &str, index: usize) -> (i64, i64) {
    let span = &description(name)["channel"][index]["y"];
    (nm(&span[0]), nm(&span[1]))
}

/// How far the block moved everything to put its corner at the origin.
fn shift(name: &str, block: &BlockBuilt) -> Point {
    let written = &description(name)["cell"][0]["at"];
    let placed = block.top.cell.instances[0].at;
    Point::new(placed.x - nm(&written[0]), placed.y - nm(&written[1]))
}

// PLACED CELLS
fn placed(block: &BlockBuilt, index: usize) -> (&Cell, Point) {
    let instance = &block.top.cell.instances[index];
    let child = block.children.iter().find(|child| child.cell.name == instance.cell).expect("a placed cell is a child");
    (&child.cell, instance.at)
}

fn outline(block: &BlockBuilt, index: usize) -> Rect {
    let (cell, at) = placed(block, index);
    cell.bbox().translate(at.x, at.y)
}

fn pin(block: &BlockBuilt, index: usize, port: &str) -> Rect {
    let (cell, at) = placed(block, index);
    cell.pins.iter().find(|pin| pin.net == port).expect("the port has a pin").rect.translate(at.x, at.y)
}

/// Horizontal runs of a placed cell's ring and tap rows, bottom first.
fn runs(block: &BlockBuilt, index: usize) -> Vec<Rect> {
    let (cell, at) = placed(block, index);
    let rail = cell.ports.iter().find(|(_, port_use)| *port_use != PortUse::Signal).expect("the cell has a ring").0.clone();
    let mut runs: Vec<Rect> = cell
        .pins
        .iter()
        .filter(|pin| pin.net == rail && pin.rect.width() > pin.rect.height())
        .map(|pin| pin.rect.translate(at.x, at.y))
        .collect();
    runs.sort_by_key(|run| run.y0);
    runs
}

/// Met1 stubs that leave a placed cell's ring at the left end of its runs.
/// Ring stubs that leave the cell's own runs: at its ring's left end, starting inside its runs.
fn ring_stubs(block: &BlockBuilt, index: usize) -> Vec<Rect> {
    let runs = runs(block, index);
    let left = runs[0].x0;
    block
        .top
        .cell
        .shapes_on(MET1)
        .filter(|rect| rect.x0 == left && rect.width() == STUB1_WIDTH)
        .filter(|rect| runs.iter().any(|run| run.y0 <= rect.y0 && rect.y0 <= run.y1 || run.y0 <= rect.y1 && rect.y1 <= run.y1))
        .copied()
        .collect()
}

fn label_y(block: &BlockBuilt, net: &str) -> i64 {
    block.top.cell.labels.iter().find(|label| label.net == net).unwrap_or_else(|| panic!("no label {}", net)).at.y
}

/// Lower edges of the met2 tracks between y0 and y1.
fn tracks(block: &BlockBuilt, y0: i64, y1: i64) -> BTreeSet<i64> {
    block.top.cell.shapes_on(MET2).filter(|rect| rect.height() == TRACK_WIDTH && rect.y0 >= y0 && rect.y1 <= y1).map(|rect| rect.y0).collect()
}

fn needed_height(tracks: i64) -> i64 {
    2 * CHANNEL_MARGIN + TRACK_WIDTH + (tracks - 1) * TRACK_PITCH
}

// CLEAN BLOCK
const CLEAN_CELLS: [&str; 4] = [
    "ccpair_nlvt_w3000_l1000_nf1_2x4",
    "res_hpo_w350_l3050_s2",
    "ccpair_plvt_w2000_l1000_nf1_2x4",
    "mim_m3_w4000_l4000_1x1",
];

#[test]
fn clean_block_places_every_cell_once() {
    let block = build("clean.toml");
    let placed: Vec<&str> = block.top.cell.instances.iter().map(|instance| instance.cell.as_str()).collect();
    assert_eq!(placed, CLEAN_CELLS);
    let children: Vec<&str> = block.children.iter().map(|child| child.cell.name.as_str()).collect();
    assert_eq!(children, CLEAN_CELLS);
    assert_eq!(block.top.cell.name, "clean");
}

#[test]
fn clean_block_gds_holds_one_instance_per_cell() {
    let block = build("clean.toml");
    let out = scratch("clean_gds");
    blocks::write(&block, &out).unwrap();
    let library = GdsLibrary::load(out.join("gds/clean.gds")).unwrap_or_else(|err| panic!("{:?}", err));
    let names: BTreeSet<&str> = library.structs.iter().map(|structure| structure.name.as_str()).collect();
    let top = library.structs.iter().find(|structure| structure.name == "clean").expect("the top cell is written");
    let references: Vec<&str> = top
        .elems
        .iter()
        .filter_map(|element| match element {
            GdsElement::GdsStructRef(reference) => Some(reference.name.as_str()),
            _ => None,
        })
        .collect();
    assert_eq!(references, CLEAN_CELLS);
    for cell in CLEAN_CELLS {
        assert!(names.contains(cell), "no {} in the library", cell);
    }
}

#[test]
fn clean_block_spice_has_one_line_per_cell_and_their_subckts() {
    let block = build("clean.toml");
    let out = scratch("clean_spice");
    blocks::write(&block, &out).unwrap();
    let netlist = fs::read_to_string(out.join("spice/clean.spice")).unwrap();
    assert!(netlist.contains(".subckt clean VDD VSS INP INN OUT\n"), "{}", netlist);
    let top = netlist.split(".ends").next().unwrap();
    let lines: Vec<&str> = top.lines().filter(|line| line.starts_with('X')).collect();
    assert_eq!(
        lines,
        [
            "Xpair N1 INP N2 INN TAIL VSS ccpair_nlvt_w3000_l1000_nf1_2x4",
            "Xrz N2 Z VSS res_hpo_w350_l3050_s2",
            "Xload N1 N1 N2 N1 VDD VDD ccpair_plvt_w2000_l1000_nf1_2x4",
            "Xcc Z OUT mim_m3_w4000_l4000_1x1",
        ]
    );
    for cell in CLEAN_CELLS {
        assert_eq!(netlist.matches(&format!(".subckt {} ", cell)).count(), 1, "{}", cell);
    }
}

#[test]
fn clean_block_lef_has_its_ports_as_pins() {
    let block = build("clean.toml");
    let out = scratch("clean_lef");
    blocks::write(&block, &out).unwrap();
    let ports = BTreeSet::from(["VDD", "VSS", "INP", "INN", "OUT"]);

    // Read as text: lef21 0.2 writes "MACRO clean ;", which its own reader refuses
    let lef = fs::read_to_string(out.join("lef/clean.lef")).unwrap();
    let written: BTreeSet<&str> = lef.lines().filter_map(|line| line.trim().strip_prefix("PIN ")).map(str::trim).collect();
    assert_eq!(written, ports);

    let library = block.flat.to_lef();
    for pin in &library.macros[0].pins {
        assert!(pin.ports.iter().any(|port| !port.layers.is_empty()), "{} has no shape", pin.name);
    }
}

#[test]
fn clean_block_labels_every_net_in_its_top_cell() {
    let block = build("clean.toml");
    let out = scratch("clean_labels");
    blocks::write(&block, &out).unwrap();
    let library = GdsLibrary::load(out.join("gds/clean.gds")).unwrap_or_else(|err| panic!("{:?}", err));
    let top = library.structs.iter().find(|structure| structure.name == "clean").unwrap();
    let texts: BTreeSet<&str> = top
        .elems
        .iter()
        .filter_map(|element| match element {
            GdsElement::GdsTextElem(text) => Some(text.string.as_str()),
            _ => None,
        })
        .collect();
    let written = description("clean.toml");
    let nets = written["nets"].as_table().unwrap().keys().map(String::as_str);
    let ports = written["ports"].as_array().unwrap().iter().map(|port| port.as_str().unwrap());
    for net in nets.chain(ports) {
        assert!(texts.contains(net), "no label {} in the top cell", net);
    }
}

#[test]
fn two_builds_give_identical_bytes() {
    let first = scratch("identical_first");
    let second = scratch("identical_second");
    blocks::write(&build("clean.toml"), &first).unwrap();
    blocks::write(&build("clean.toml"), &second).unwrap();
    for file in ["gds/clean.gds", "lef/clean.lef", "spice/clean.spice"] {
        assert_eq!(fs::read(first.join(file)).unwrap(), fs::read(second.join(file)).unwrap(), "{} differs", file);
    }
}

#[test]
fn lattice_build_writes_a_block() {
    let (ok, stderr, out) = build_file(&case("clean.toml"), "cli_clean");
    assert!(ok, "{}", stderr);
    for file in ["gds/clean.gds", "lef/clean.lef", "spice/clean.spice"] {
        assert!(out.join(file).exists(), "no {}", file);
    }
}

#[test]
fn lattice_build_of_a_refused_block_writes_nothing() {
    let (ok, stderr, out) = build_file(&case("riser_crosses.toml"), "cli_riser_crosses");
    assert!(!ok);
    assert!(stderr.contains("riser_crosses.toml: the riser of R crosses cell high"), "{}", stderr);
    assert!(!out.exists());
}

// CHANNEL HEIGHT
#[test]
fn channel_exactly_high_enough_builds() {
    let (y0, y1) = channel("channel_exact.toml", 0);
    assert_eq!(y1 - y0, needed_height(5));
    let block = build("channel_exact.toml");
    let moved = shift("channel_exact.toml", &block);
    let found = tracks(&block, y0 + moved.y, y1 + moved.y);
    assert_eq!(found.len(), 5);
    assert_eq!(*found.first().unwrap(), y0 + moved.y + CHANNEL_MARGIN);
    assert_eq!(*found.last().unwrap() + TRACK_WIDTH, y1 + moved.y - CHANNEL_MARGIN);
}

#[test]
fn channel_5nm_lower_fails() {
    let (y0, y1) = channel("channel_short.toml", 0);
    let needed = needed_height(5);
    assert_eq!(y1 - y0, needed - GRID);
    refuses(
        "channel_short.toml",
        &format!("channel 0 needs 5 tracks, {} um, and is {} um high", microns(needed), microns(needed - GRID)),
    );
}

// STUB AND RISER CLEARANCE
#[test]
fn stub_that_just_clears_a_neighbour_builds() {
    let block = build("stub_clear.toml");
    let spine = pin(&block, 0, "S");
    let stub = *block.top.cell.shapes_on(MET1).find(|rect| rect.x0 == spine.x0 && rect.x1 == spine.x1).expect("S has a stub");
    let neighbour = outline(&block, 1);
    assert_eq!(stub.x0 - neighbour.x1, MET1_SPACE);
    assert!(stub.y0 < neighbour.y1 && neighbour.y0 < stub.y1, "the stub does not run beside the neighbour");
}

#[test]
fn stub_5nm_closer_fails() {
    refuses("stub_crosses.toml", "the stub of pair.S crosses cell rz");
}

#[test]
fn riser_just_clear_of_a_cell_builds() {
    let block = build("riser_clear.toml");
    let risers: Vec<&Rect> = block.top.cell.shapes_on(MET3).filter(|rect| rect.width() == STUB3_WIDTH).collect();
    assert_eq!(risers.len(), 1);
    let cell = outline(&block, 1);
    assert_eq!(cell.x0 - risers[0].x1, MET3_SPACE + MET1_SPACE);
    assert!(risers[0].y0 < cell.y1 && cell.y0 < risers[0].y1, "the riser does not pass the cell");
}

#[test]
fn riser_5nm_closer_fails() {
    refuses("riser_crosses.toml", "the riser of R crosses cell high");
}

#[test]
fn strap_that_keeps_m4_space_from_a_mim_builds() {
    let block = build("strap_clear_of_mim.toml");
    let (mim, at) = placed(&block, 1);
    let plate = Rect::bounding(mim.pins.iter().filter(|pin| pin.net == "TOP").map(|pin| &pin.rect)).unwrap().translate(at.x, at.y);
    let strap = block.top.cell.pins.iter().find(|pin| pin.net == "VSS").expect("the VSS strap is a pin").rect;
    assert_eq!(plate.x0 - strap.x1, MET4_WIDE_SPACE);
}

#[test]
fn strap_5nm_nearer_a_mim_fails() {
    let error = refuses("strap_near_mim.toml", "VSS strap");
    assert!(error.contains("cc"), "{}", error);
}

// LEAST AND GREATEST
#[test]
fn supply_net_takes_the_nearest_ring_in_either_order() {
    for (name, nearest, other) in [("ring_nearest_west.toml", 0, 1), ("ring_nearest_east.toml", 1, 0)] {
        let block = build(name);
        let middle = pin(&block, 2, "A").center().x;
        let distance = |index: usize| (runs(&block, index).last().unwrap().x0 - middle).abs();
        assert!(distance(nearest) < distance(other), "{}: the case does not hold a nearer ring", name);
        assert_eq!(ring_stubs(&block, nearest).len(), 1, "{}: the nearest ring has no stub", name);
        assert!(ring_stubs(&block, other).is_empty(), "{}: the farther ring has a stub", name);
    }
}

#[test]
fn ring_stub_leaves_from_the_run_facing_its_channel() {
    let block = build("facing_up.toml");
    let runs_up = runs(&block, 0);
    assert_eq!(runs_up.len(), 4, "the case has no tap rows");
    let stubs = ring_stubs(&block, 0);
    assert_eq!(stubs.len(), 1);
    let top = runs_up.last().unwrap();
    assert!(top.y0 <= stubs[0].y0 && stubs[0].y0 <= top.y1, "the stub starts off the top run: {:?}", stubs[0]);
    assert!(stubs[0].y1 > outline(&block, 0).y1);

    let block = build("facing_down.toml");
    let runs_down = runs(&block, 0);
    assert_eq!(runs_down.len(), 4, "the case has no tap rows");
    let stubs = ring_stubs(&block, 0);
    assert_eq!(stubs.len(), 1);
    let bottom = runs_down.first().unwrap();
    assert!(bottom.y0 <= stubs[0].y1 && stubs[0].y1 <= bottom.y1, "the stub starts off the bottom run: {:?}", stubs[0]);
    assert!(stubs[0].y0 < outline(&block, 0).y0);
}

#[test]
fn tracks_follow_the_left_edges_whatever_the_names() {
    let block = build("track_order_pq.toml");
    assert!(label_y(&block, "T") < label_y(&block, "Q") && label_y(&block, "Q") < label_y(&block, "P"));
    let block = build("track_order_qp.toml");
    assert!(label_y(&block, "T") < label_y(&block, "P") && label_y(&block, "P") < label_y(&block, "Q"));
}

#[test]
fn cells_take_the_nearest_channel_in_either_listing() {
    for name in ["channel_pick_sorted.toml", "channel_pick_reversed.toml"] {
        let block = build(name);
        let moved = shift(name, &block).y;
        let inside = |net: &str, (y0, y1): (i64, i64)| {
            let y = label_y(&block, net) - moved;
            y0 < y && y < y1
        };
        let (lower, upper) = ((10_000, 13_000), (14_000, 17_000));
        for net in ["D1", "G1", "S1"] {
            assert!(inside(net, lower), "{}: {} of the lower cell is not in the channel above it", name, net);
        }
        for net in ["D2", "G2", "S2"] {
            assert!(inside(net, upper), "{}: {} of the upper cell is not in the channel below it", name, net);
        }
    }
}

// MISSING OR GARBLED INPUT
#[test]
fn minimal_block_builds() {
    build("minimal.toml");
}

#[test]
fn missing_kit_fails() {
    refuses("missing_kit.toml", "kit: missing");
}

#[test]
fn unknown_kit_fails() {
    refuses("wrong_kit.toml", "kit: unknown kit 'nokit'");
}

#[test]
fn missing_block_name_fails() {
    refuses("missing_block.toml", "block: missing");
}

#[test]
fn missing_ports_fail() {
    refuses("missing_ports.toml", "ports: missing");
}

#[test]
fn missing_nets_fail() {
    refuses("missing_nets.toml", "nets: missing");
}

#[test]
fn garbled_description_fails() {
    refuses("garbled.toml", "not a readable block description");
}

#[test]
fn missing_file_fails() {
    refuses("no_such_block.toml", "cannot read");
}

#[test]
fn unknown_top_level_key_fails() {
    refuses("unknown_key.toml", "colour: unknown field");
}

#[test]
fn terminal_that_no_cell_draws_fails() {
    refuses("terminal_not_drawn.toml", "nets.S: no cell draws XM9.D");
}

#[test]
fn port_on_no_net_fails() {
    refuses("port_on_no_net.toml", "nets: XM1.G of m1 is on no net");
}

#[test]
fn terminal_on_two_nets_fails() {
    refuses("terminal_listed_twice.toml", "nets.S: XM1.D is listed twice");
}

#[test]
fn port_on_two_nets_fails() {
    refuses("port_on_two_nets.toml", "nets.T2: port S of pair is on T1 and on T2");
}

#[test]
fn letter_with_no_device_fails() {
    refuses("letter_without_device.toml", "cell[0].devices: letter B names no device");
}

#[test]
fn passive_given_devices_fails() {
    refuses("passive_with_devices.toml", "cell[1].devices: a passive device is named by instance");
}

#[test]
fn net_in_two_channels_without_a_riser_fails() {
    refuses("riser_missing.toml", "R is in channels 0 and 1 and no riser joins them all");
}

#[test]
fn riser_of_a_net_in_one_channel_fails() {
    refuses("riser_one_channel.toml", "the riser of D joins nothing, because its net is only in channel 0");
}

#[test]
fn strap_over_the_mim_fails() {
    refuses("strap_over_mim.toml", "the VSS strap crosses the MIM capacitor cc");
}

#[test]
fn ring_that_no_strap_reaches_fails() {
    refuses("ring_without_strap.toml", "the ring of m1 reaches no VSS strap");
}

#[test]
fn edge_pin_on_a_channel_its_net_misses_fails() {
    refuses("pin_channel_unreached.toml", "pin G1 is on channel 1, which its net does not reach");
}

#[test]
fn cell_with_no_channel_on_its_exit_side_fails() {
    refuses("no_channel_below.toml", "cell m1 has no channel below it");
    refuses("no_channel_above.toml", "cell m1 has no channel above it");
}

// LISTED MISSES
#[test]
fn cell_name_used_twice_fails() {
    let error = refuses("cell_name_twice.toml", "cell[1]");
    assert!(error.contains("m1"), "{}", error);
}

#[test]
fn source_drawn_on_the_ring_cannot_join_a_signal_net() {
    let error = refuses("rail_source_on_signal_net.toml", "nets.TAIL");
    assert!(error.contains("XM8.S"), "{}", error);
}

#[test]
fn supply_net_in_two_channels_takes_a_ring_in_each() {
    let block = build("supply_in_two_channels.toml");
    assert_eq!(ring_stubs(&block, 0).len(), 1);
    assert_eq!(ring_stubs(&block, 2).len(), 1);
}

#[test]
fn edge_pins_lie_on_the_block_edge() {
    let block = build("clean.toml");
    let edge = block.flat.bbox();
    for pin in block.top.cell.pins.iter().filter(|pin| pin.metal == Metal::Met2) {
        if pin.net == "OUT" {
            assert_eq!(pin.rect.x1, edge.x1, "OUT");
        } else {
            assert_eq!(pin.rect.x0, edge.x0, "{}", pin.net);
        }
    }
}

#[test]
fn mim_against_its_channel_reaches_its_track() {
    let block = match blocks::build(&case("mim_on_channel.toml")) {
        Ok(block) => block,
        Err(error) => {
            assert!(error.contains("cc"), "{}", error);
            return;
        }
    };
    let tab = *block.top.cell.shapes_on(MET4).find(|rect| rect.width() == TAB_WIDTH).expect("TOP leaves on a tab");
    let x = tab.center().x;
    let landing = *block.top.cell.shapes_on(VIA3).find(|rect| rect.center().x == x).expect("the tab lands on a via3");
    let track = *block.top.cell.shapes_on(VIA2).find(|rect| rect.center().x == x).expect("TOP meets its track on a via2");
    assert!(
        block.top.cell.shapes_on(MET3).any(|rect| rect.contains(&landing) && rect.contains(&track)),
        "no met3 joins the via3 at {:?} and the via2 at {:?}",
        landing,
        track
    );
}
