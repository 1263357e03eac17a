use std::collections::BTreeMap;
use std::fs;
use std::path::Path;

use crate::device::{group_implants, mos_segment, MosParams, Segment, Terminal, STRAP_WIDTH, TAP_WIDTH, TRUNK_WIDTH};
use crate::geom::{microns, Rect};
use crate::layout::{Cell, PortUse};
use crate::primitive::{guard_ring, DUMMY};
use crate::tech::*;

/// The nets of one device of a matched group, named as in the schematic.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct DeviceNets {
    pub letter: char,
    pub drain: String,
    pub gate: String,
    pub source: String,
}

impl DeviceNets {
    pub fn new(letter: char, drain: &str, gate: &str, source: &str) -> DeviceNets {
        DeviceNets {
            letter,
            drain: drain.to_string(),
            gate: gate.to_string(),
            source: source.to_string(),
        }
    }
}

/// A matched group ready to tile: segment size, letter grid (top row first), the nets of
/// every letter and the rail that dummies, body and guard ring sit on.
#[derive(Clone, Debug)]
pub struct Group {
    pub name: String,
    pub params: MosParams,
    pub pattern: Vec<Vec<char>>,
    pub devices: Vec<DeviceNets>,
    /// Ports in netlist order, the rail last.
    pub ports: Vec<String>,
    pub rail: String,
}

/// A segment as placed, for the centroid guard and the netlist.
#[derive(Clone, Debug)]
pub struct Placed {
    pub letter: char,
    pub row: usize,
    pub column: usize,
    pub gates: Vec<Rect>,
}

#[derive(Clone, Debug)]
pub struct Built {
    pub cell: Cell,
    pub netlist: String,
    pub placed: Vec<Placed>,
}

// ROUTING GRID
/// One met2 trunk and a met2 space.
pub const TRACK_PITCH: i64 = TRUNK_WIDTH + MET2_SPACE;
/// From the lowest edge of the diffusion down to the first source and drain trunk.
pub const DIFF_TRACK_GAP: i64 = 300;
/// From the top of the poly bar up to the first gate trunk.
pub const BAR_TRACK_GAP: i64 = 20;
/// Between the last trunk of a row and the first of the next. Straps and stubs end 30 nm
/// past their trunk, so this leaves a met1 space between rows too.
pub const ROW_GAP: i64 = 200;
/// From the outermost segment, strap or stub to the inner edge of the guard ring. It keeps
/// the group's implant and LVT marker clear of the ring's implant.
pub const RING_CLEARANCE: i64 = 350;
/// Overhang of a strap, stub or trunk past the via at its end (via.5a, m2.5).
const VIA_END: i64 = MET1_VIA1_ENCLOSURE_ONE;

fn via_at(x: i64, y: i64) -> Rect {
    Rect::new(x - VIA1_SIZE / 2, y - VIA1_SIZE / 2, x - VIA1_SIZE / 2 + VIA1_SIZE, y - VIA1_SIZE / 2 + VIA1_SIZE)
}

impl Group {
    fn device(&self, letter: char) -> Option<&DeviceNets> {
        self.devices.iter().find(|device| device.letter == letter)
    }

    /// Net of a terminal of the segment with this letter; dummies are tied to the rail.
    fn net(&self, letter: char, terminal: Option<Terminal>) -> String {
        match self.device(letter) {
            None => self.rail.clone(),
            Some(device) => match terminal {
                None => device.gate.clone(),
                Some(Terminal::Drain) => device.drain.clone(),
                Some(Terminal::Source) => device.source.clone(),
            },
        }
    }
}

/// Gate-area centroid of each device, as (sum of area times twice the centre, sum of area).
fn centroid_sums(placed: &[Placed]) -> BTreeMap<char, (i128, i128, i128)> {
    let mut sums: BTreeMap<char, (i128, i128, i128)> = BTreeMap::new();
    for segment in placed.iter().filter(|segment| segment.letter != DUMMY) {
        let entry = sums.entry(segment.letter).or_insert((0, 0, 0));
        for gate in &segment.gates {
            let area = gate.area() as i128;
            entry.0 += area * (gate.x0 + gate.x1) as i128;
            entry.1 += area * (gate.y0 + gate.y1) as i128;
            entry.2 += area;
        }
    }
    sums
}

/// Centroid of a device's gates in um, for messages.
fn centroid_um(sum: &(i128, i128, i128)) -> (f64, f64) {
    let area = sum.2 as f64;
    (sum.0 as f64 / area / 2000.0, sum.1 as f64 / area / 2000.0)
}

/// The generator's centroid guard: every device's gate-area centroid must be the same point.
pub fn check_centroids(name: &str, placed: &[Placed]) -> Result<(), String> {
    let sums = centroid_sums(placed);
    let mut devices = sums.iter();
    let Some((first_letter, first)) = devices.next() else {
        return Err(format!("{}: no device segments to place", name));
    };
    for (letter, sum) in devices {
        let same_x = first.0 * sum.2 == sum.0 * first.2;
        let same_y = first.1 * sum.2 == sum.1 * first.2;
        if !(same_x && same_y) {
            let (ax, ay) = centroid_um(first);
            let (bx, by) = centroid_um(sum);
            return Err(format!(
                "{}: centroids differ: device {} at ({:.4}, {:.4}) um, device {} at ({:.4}, {:.4}) um",
                name, first_letter, ax, ay, letter, bx, by
            ));
        }
    }
    Ok(())
}

struct Row {
    bottom: Vec<String>,
    top: Vec<String>,
}

/// Tiles the group's pattern, routes every terminal to its net and rings it.
pub fn compile(group: &Group, source: &str) -> Result<Built, String> {
    let params = group.params;
    let segment: Segment = mos_segment(params);
    let rows = group.pattern.len();

    // Trunks of each row: sources and drains below, gates above, in port order
    let order: Vec<String> = group.ports.clone();
    let mut row_nets = Vec::new();
    for line in &group.pattern {
        let mut bottom = Vec::new();
        let mut top = Vec::new();
        for letter in line {
            for strap in &segment.straps {
                let net = group.net(*letter, Some(strap.terminal));
                if !bottom.contains(&net) {
                    bottom.push(net);
                }
            }
            let gate = group.net(*letter, None);
            if !top.contains(&gate) {
                top.push(gate);
            }
        }
        let rank = |net: &String| order.iter().position(|port| port == net).unwrap_or(usize::MAX);
        bottom.sort_by_key(rank);
        top.sort_by_key(rank);
        row_nets.push(Row { bottom, top });
    }
    let bottom_tracks = row_nets.iter().map(|row| row.bottom.len()).max().unwrap_or(0) as i64;
    let top_tracks = row_nets.iter().map(|row| row.top.len()).max().unwrap_or(0) as i64;

    // Row geometry, measured from the row's lowest trunk
    let bottom_zone = bottom_tracks * TRACK_PITCH - MET2_SPACE;
    let diff_y = bottom_zone + DIFF_TRACK_GAP;
    let top_zone_y = diff_y + segment.params.top_extent() + BAR_TRACK_GAP;
    let row_height = top_zone_y + top_tracks * TRACK_PITCH - MET2_SPACE;
    let row_pitch = row_height + ROW_GAP;
    let column_pitch = params.diff_width() + DIFF_SPACE;

    let mut cell = Cell::new(group.name.clone());
    let mut placed = Vec::new();
    let mut netlist_lines = Vec::new();
    let mut count: BTreeMap<char, usize> = BTreeMap::new();
    // trunk key: (row, above, net) -> via x centres
    let mut trunk_vias: BTreeMap<(usize, bool, String), Vec<i64>> = BTreeMap::new();
    let mut trunk_y: BTreeMap<(usize, bool, String), i64> = BTreeMap::new();

    for (line_index, line) in group.pattern.iter().enumerate() {
        let row = rows - 1 - line_index;
        let base = row as i64 * row_pitch;
        let nets = &row_nets[line_index];
        for (column, letter) in line.iter().enumerate() {
            let dx = column as i64 * column_pitch;
            let dy = base + diff_y;
            for shape in &segment.shapes {
                cell.add(shape.layer, shape.rect.translate(dx, dy));
            }

            // Sources and drains down to their trunks
            for strap in &segment.straps {
                let net = group.net(*letter, Some(strap.terminal));
                let track = nets.bottom.iter().position(|name| *name == net).expect("net has a trunk") as i64;
                let track_top = base + bottom_zone - track * TRACK_PITCH;
                let center_y = track_top - TRUNK_WIDTH / 2;
                let rect = strap.rect.translate(dx, dy);
                let center_x = rect.center().x;
                let via = via_at(center_x, center_y);
                cell.add(MET1, Rect::new(rect.x0, via.y0 - VIA_END, rect.x1, rect.y1));
                cell.add(VIA1, via);
                let key = (row, false, net);
                trunk_vias.entry(key.clone()).or_default().push(center_x);
                trunk_y.insert(key, center_y);
            }

            // Gate up to its trunk
            let gate_net = group.net(*letter, None);
            let track = nets.top.iter().position(|name| *name == gate_net).expect("gate has a trunk") as i64;
            let track_bottom = base + top_zone_y + track * TRACK_PITCH;
            let center_y = track_bottom + TRUNK_WIDTH / 2;
            let stub = segment.gate_stub.translate(dx, dy);
            let center_x = stub.center().x;
            let via = via_at(center_x, center_y);
            cell.add(MET1, Rect::new(stub.x0, stub.y0, stub.x1, via.y1 + VIA_END));
            cell.add(VIA1, via);
            let key = (row, true, gate_net.clone());
            trunk_vias.entry(key.clone()).or_default().push(center_x);
            trunk_y.insert(key, center_y);

            placed.push(Placed {
                letter: *letter,
                row,
                column,
                gates: segment.gates.iter().map(|gate| gate.translate(dx, dy)).collect(),
            });

            // Netlist: one instance per finger
            let number = count.entry(*letter).or_insert(0);
            for _ in 0..params.fingers {
                *number += 1;
                netlist_lines.push(format!(
                    "X{}{} {} {} {} {} {} W={} L={} nf=1",
                    letter,
                    number,
                    group.net(*letter, Some(Terminal::Drain)),
                    gate_net,
                    group.net(*letter, Some(Terminal::Source)),
                    group.rail,
                    params.kind.model(),
                    microns(params.w),
                    microns(params.l)
                ));
            }
        }
    }

    check_centroids(&group.name, &placed)?;

    // Implants and marker over the whole group, then the guard ring around everything so far
    let diffs = Rect::bounding(cell.shapes_on(DIFF)).expect("group has segments");
    let implants = group_implants(params.kind, diffs);
    let content = cell.bbox();
    cell.add_all(implants);
    let inner = content.grow(RING_CLEARANCE);
    let (ring, ring_met1) = guard_ring(params.kind, inner);
    cell.add_all(ring);
    for rect in &ring_met1 {
        cell.add_pin(&group.rail, Metal::Met1, *rect);
    }
    let ring_left_x = inner.x0 - TAP_WIDTH / 2;
    let ring_right_x = inner.x1 + TAP_WIDTH / 2;

    // Spines for the signal nets, left of the ring, nearest first in port order
    let signals: Vec<String> = order.iter().filter(|net| **net != group.rail).cloned().collect();
    let spine_x = |index: usize| inner.x0 - TAP_WIDTH - MET1_SPACE - STRAP_WIDTH / 2 - index as i64 * (STRAP_WIDTH + MET1_SPACE);
    let mut spine_span: BTreeMap<String, (i64, i64)> = BTreeMap::new();

    // Trunks
    for ((row, above, net), xs) in &trunk_vias {
        let center_y = trunk_y[&(*row, *above, net.clone())];
        let low = center_y - TRUNK_WIDTH / 2;
        let high = low + TRUNK_WIDTH;
        let right_via = xs.iter().max().copied().unwrap_or(0);
        let left_via = xs.iter().min().copied().unwrap_or(0);
        let (x0, x1) = if *net == group.rail {
            cell.add(VIA1, via_at(ring_left_x, center_y));
            cell.add(VIA1, via_at(ring_right_x, center_y));
            (ring_left_x - VIA1_SIZE / 2 - VIA_END, ring_right_x + VIA1_SIZE / 2 + VIA_END)
        } else {
            let index = signals.iter().position(|name| name == net).expect("signal has a spine");
            let x = spine_x(index);
            cell.add(VIA1, via_at(x, center_y));
            let span = spine_span.entry(net.clone()).or_insert((center_y, center_y));
            span.0 = span.0.min(center_y);
            span.1 = span.1.max(center_y);
            (x.min(left_via) - VIA1_SIZE / 2 - VIA_END, right_via + VIA1_SIZE / 2 + VIA_END)
        };
        cell.add(MET2, Rect::new(x0, low, x1, high));
    }
    for (index, net) in signals.iter().enumerate() {
        let Some((low, high)) = spine_span.get(net) else {
            return Err(format!("{}: net {} reaches no segment", group.name, net));
        };
        let x = spine_x(index);
        let spine = Rect::new(
            x - STRAP_WIDTH / 2,
            low - VIA1_SIZE / 2 - VIA_END,
            x - STRAP_WIDTH / 2 + STRAP_WIDTH,
            high + VIA1_SIZE / 2 + VIA_END,
        );
        cell.add(MET1, spine);
        cell.add_pin(net, Metal::Met1, spine);
    }

    cell.ports = order
        .iter()
        .map(|net| {
            let port_use = if *net != group.rail {
                PortUse::Signal
            } else if params.kind.is_pmos() {
                PortUse::Power
            } else {
                PortUse::Ground
            };
            (net.clone(), port_use)
        })
        .collect();
    let netlist = finish(&mut cell, &netlist_lines, "drawn finger, dummies included", source)?;

    Ok(Built { cell, netlist, placed })
}

/// Moves a drawn cell to the origin, refuses it if anything lies off the grid, and writes its
/// netlist from the cell's ports and the given instance lines.
pub fn finish(cell: &mut Cell, instances: &[String], what: &str, source: &str) -> Result<String, String> {
    cell.to_origin();
    let off_grid = cell.off_grid();
    if !off_grid.is_empty() {
        return Err(format!("{}: {} shapes off the 5 nm grid, first {}", cell.name, off_grid.len(), off_grid[0]));
    }
    let ports: Vec<&str> = cell.ports.iter().map(|(net, _)| net.as_str()).collect();
    let mut netlist = format!(
        "* {}: written by lattice from {}, one instance per {}\n.subckt {} {}\n",
        cell.name,
        source,
        what,
        cell.name,
        ports.join(" ")
    );
    for line in instances {
        netlist.push_str(line);
        netlist.push('\n');
    }
    netlist.push_str(".ends\n");
    Ok(netlist)
}

/// Writes GDS, LEF and SPICE of every built cell under `out`.
pub fn write_all(built: &[Built], out: &Path) -> Result<(), String> {
    for folder in ["gds", "lef", "spice"] {
        fs::create_dir_all(out.join(folder)).map_err(|err| format!("{}: {}", out.join(folder).display(), err))?;
    }
    for item in built {
        let name = &item.cell.name;
        item.cell.write_gds(&out.join("gds").join(format!("{}.gds", name)))?;
        item.cell.write_lef(&out.join("lef").join(format!("{}.lef", name)))?;
        let path = out.join("spice").join(format!("{}.spice", name));
        fs::write(&path, &item.netlist).map_err(|err| format!("{}: {}", path.display(), err))?;
    }
    Ok(())
}
