use std::collections::BTreeMap;
use std::fs;
use std::path::Path;

use crate::device::{
    group_implants, guard_ring, mos_segment, tap_row, Segment, Terminal, STRAP_WIDTH, TAP_WIDTH, TRUNK_WIDTH,
};
use crate::geom::{microns, Rect};
use crate::layout::{finish, Built, Cell, PortUse};
use crate::primitive::{Group, DUMMY};
use crate::tech::*;

/// A segment as placed, for the centroid guard.
#[derive(Clone, Debug)]
pub struct Placed {
    pub letter: char,
    pub row: usize,
    pub column: usize,
    pub gates: Vec<Rect>,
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
/// From the outermost segment, strap or stub to the inner edge of the guard ring or of a tap
/// row. It keeps the group's implant and LVT marker clear of the tap's implant.
pub const RING_CLEARANCE: i64 = 350;
/// Overhang of a strap, stub or trunk past the via at its end (via.5a, m2.5).
const VIA_END: i64 = MET1_VIA1_ENCLOSURE_ONE;
/// How far a strap or stub ends past the outer edge of its trunk.
pub const TRUNK_OVERHANG: i64 = VIA1_SIZE / 2 + VIA_END - TRUNK_WIDTH / 2;
/// From the outermost drawing of a group to the centre line of its guard ring's contacts.
pub const RING_CONTACT_OFFSET: i64 = RING_CLEARANCE + TAP_WIDTH / 2;
/// From the outer edge of a row's trunks to the centre line of a tap row.
pub const TAP_OFFSET: i64 = TRUNK_OVERHANG + RING_CONTACT_OFFSET;
/// Between two rows that hold a tap row, in place of ROW_GAP.
pub const TAP_ROW_GAP: i64 = 2 * TAP_OFFSET;

fn via_at(x: i64, y: i64) -> Rect {
    Rect::new(x - VIA1_SIZE / 2, y - VIA1_SIZE / 2, x - VIA1_SIZE / 2 + VIA1_SIZE, y - VIA1_SIZE / 2 + VIA1_SIZE)
}

// CENTROID GUARD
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

// ROW FRAME
/// Trunks of one row: sources and drains below its segments, gates above, in port order.
struct RowNets {
    bottom: Vec<String>,
    top: Vec<String>,
}

/// What every row of a group shares, in nm from the row's base (the lower edge of its lowest
/// trunk), and the trunks of each row in pattern order (top row first).
struct Frame {
    segment: Segment,
    nets: Vec<RowNets>,
    bottom_zone: i64,
    diff_y: i64,
    top_zone_y: i64,
    height: i64,
    column_pitch: i64,
}

fn frame(group: &Group) -> Frame {
    let segment = mos_segment(group.params);
    let rank = |net: &String| group.ports.iter().position(|port| port == net).unwrap_or(usize::MAX);
    let mut nets = Vec::new();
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
        bottom.sort_by_key(rank);
        top.sort_by_key(rank);
        nets.push(RowNets { bottom, top });
    }
    let bottom_tracks = nets.iter().map(|row| row.bottom.len()).max().unwrap_or(0) as i64;
    let top_tracks = nets.iter().map(|row| row.top.len()).max().unwrap_or(0) as i64;

    let bottom_zone = bottom_tracks * TRACK_PITCH - MET2_SPACE;
    let diff_y = bottom_zone + DIFF_TRACK_GAP;
    let top_zone_y = diff_y + group.params.top_extent() + BAR_TRACK_GAP;
    Frame {
        nets,
        bottom_zone,
        diff_y,
        top_zone_y,
        height: top_zone_y + top_tracks * TRACK_PITCH - MET2_SPACE,
        column_pitch: group.params.diff_width() + group.params.kind.diff_space().0,
        segment,
    }
}

impl Frame {
    /// Centre line of a row's source and drain trunk, or of its gate trunk.
    fn track_y(&self, base: i64, above: bool, track: usize) -> i64 {
        let track = track as i64;
        if above {
            base + self.top_zone_y + track * TRACK_PITCH + TRUNK_WIDTH / 2
        } else {
            base + self.bottom_zone - track * TRACK_PITCH - TRUNK_WIDTH / 2
        }
    }

    /// The rows as the tap-row plan sees them, bottom row first.
    fn spans(&self) -> Vec<RowSpan> {
        let strap_reach = VIA1_SIZE / 2 + VIA_END;
        let params = self.segment.params;
        self.nets
            .iter()
            .rev()
            .map(|nets| {
                let low = self.track_y(0, false, nets.bottom.len().saturating_sub(1)) - strap_reach;
                let high = self.track_y(0, true, nets.top.len().saturating_sub(1)) + strap_reach;
                RowSpan {
                    height: self.height,
                    drawn: (low.min(self.diff_y + params.bottom_extent()), high.max(self.diff_y + params.top_extent())),
                    diff: (self.diff_y, self.diff_y + params.w),
                }
            })
            .collect()
    }

    /// Widest distance across the group from any diffusion to the guard ring's left or right
    /// contacts, the ring hugging the outermost segments.
    fn across(&self, columns: usize) -> i64 {
        let width = self.segment.params.diff_width();
        let right_edge = (columns as i64 - 1) * self.column_pitch + width;
        let offset = side_clearance(self.segment.params.kind) + TAP_WIDTH / 2;
        let left = -offset;
        let right = right_edge + offset;
        (0..columns as i64)
            .map(|column| farthest((column * self.column_pitch, column * self.column_pitch + width), left, right))
            .max()
            .unwrap_or(0)
    }
}

// TAP ROWS
/// A segment row as the tap-row plan sees it, in nm from the row's base: the frame's height,
/// the lowest and highest points drawn, and the diffusion.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct RowSpan {
    pub height: i64,
    pub drawn: (i64, i64),
    pub diff: (i64, i64),
}

/// Farthest that any point of `span` lies from the nearer of two tap lines, one below it
/// and one above.
pub fn farthest(span: (i64, i64), below: i64, above: i64) -> i64 {
    let (low, high) = span;
    if 2 * low >= below + above {
        above - low
    } else if 2 * high <= below + above {
        high - below
    } else {
        (above - below + 1) / 2
    }
}

/// Base of every row, bottom row first, with a tap row in each of `gaps`. Gap g lies between
/// rows g - 1 and g.
pub fn row_bases(rows: &[RowSpan], gaps: &[usize]) -> Vec<i64> {
    let mut bases = Vec::with_capacity(rows.len());
    let mut base = 0;
    for (index, row) in rows.iter().enumerate() {
        bases.push(base);
        base += row.height + if gaps.contains(&(index + 1)) { TAP_ROW_GAP } else { ROW_GAP };
    }
    bases
}

/// Centre lines of every tap that the rows see from below and above: the guard ring's bottom
/// and top contacts and each tap row, from the bottom.
pub fn tap_lines(rows: &[RowSpan], gaps: &[usize]) -> Vec<i64> {
    let bases = row_bases(rows, gaps);
    let (Some(first), Some(last)) = (rows.first(), rows.last()) else {
        return Vec::new();
    };
    let mut lines = vec![bases[0] + first.drawn.0 - RING_CONTACT_OFFSET];
    let mut sorted = gaps.to_vec();
    sorted.sort_unstable();
    lines.extend(sorted.iter().map(|gap| bases[*gap] - TAP_OFFSET));
    lines.push(bases[rows.len() - 1] + last.drawn.1 + RING_CONTACT_OFFSET);
    lines
}

/// Farthest that any diffusion lies from a tap, along y, with a tap row in each of `gaps`;
/// with the row that holds that point.
pub fn worst_reach(rows: &[RowSpan], gaps: &[usize]) -> (i64, usize) {
    let bases = row_bases(rows, gaps);
    let lines = tap_lines(rows, gaps);
    let mut worst = (i64::MIN, 0);
    for (index, row) in rows.iter().enumerate() {
        let diff = (bases[index] + row.diff.0, bases[index] + row.diff.1);
        let below = lines.iter().copied().filter(|line| *line <= diff.0).max().unwrap_or(i64::MIN / 4);
        let above = lines.iter().copied().filter(|line| *line >= diff.1).min().unwrap_or(i64::MAX / 4);
        let distance = farthest(diff, below, above);
        if distance > worst.0 {
            worst = (distance, index);
        }
    }
    worst
}

/// Farthest that any diffusion of rows `low` to `high` - 1 lies from the two taps that bound
/// them, with tap rows in gaps `low` and `high` and none between. Gap 0 and gap rows.len()
/// stand for the ring's bottom and top contacts.
pub fn span_reach(rows: &[RowSpan], low: usize, high: usize) -> i64 {
    let (below, mut base) = if low == 0 { (rows[0].drawn.0 - RING_CONTACT_OFFSET, 0) } else { (0, TAP_OFFSET) };
    let mut bases = Vec::with_capacity(high - low);
    for row in &rows[low..high] {
        bases.push(base);
        base += row.height + ROW_GAP;
    }
    let last = &rows[high - 1];
    let last_base = bases[bases.len() - 1];
    let above = if high == rows.len() {
        last_base + last.drawn.1 + RING_CONTACT_OFFSET
    } else {
        last_base + last.height + TAP_ROW_GAP - TAP_OFFSET
    };
    rows[low..high]
        .iter()
        .zip(&bases)
        .map(|(row, base)| farthest((base + row.diff.0, base + row.diff.1), below, above))
        .max()
        .unwrap_or(i64::MIN)
}

/// The gaps that get a tap row: none when the ring's sides reach across the group; else the
/// fewest, in mirrored pairs about the group's centre, that bring every diffusion under the
/// latch-up reach of a tap, and of those the set with the smallest worst distance.
///
/// The lower half's gaps are walked from the ring upwards. A pair at gap `high` and its mirror
/// follows a pair at `low` (or the ring) and costs the worst reach of the rows between them on
/// both sides, so the best plan ending at each gap is known once every gap below it is. Reach
/// only grows as `high` moves up, so each gap looks up only as far as the reach allows.
pub fn plan_tap_rows(rows: &[RowSpan], across: i64) -> Result<Vec<usize>, String> {
    if across < LATCHUP_TAP_REACH || rows.is_empty() {
        return Ok(Vec::new());
    }
    let count = rows.len();
    let half = count / 2;
    let better = |candidate: (usize, i64), current: Option<(usize, i64, usize)>| match current {
        None => true,
        Some((tap_rows, least, _)) => candidate < (tap_rows, least),
    };

    // (tap rows, worst distance, the gap below) of the best plan with a pair at each gap
    let mut best: Vec<Option<(usize, i64, usize)>> = vec![None; half + 1];
    best[0] = Some((0, i64::MIN, 0));
    let mut finish: Option<(usize, i64, usize)> = None;
    for low in 0..=half {
        let Some((tap_rows, worst, _)) = best[low] else {
            continue;
        };
        let middle = if 2 * low == count { i64::MIN } else { span_reach(rows, low, count - low) };
        if middle < LATCHUP_TAP_REACH && better((tap_rows, worst.max(middle)), finish) {
            finish = Some((tap_rows, worst.max(middle), low));
        }
        for high in low + 1..=half {
            let lower = span_reach(rows, low, high);
            let upper = span_reach(rows, count - high, count - low);
            if lower >= LATCHUP_TAP_REACH || upper >= LATCHUP_TAP_REACH {
                break;
            }
            let added = if 2 * high == count { 1 } else { 2 };
            let candidate = (tap_rows + added, worst.max(lower).max(upper));
            if better(candidate, best[high]) {
                best[high] = Some((candidate.0, candidate.1, low));
            }
        }
    }

    let Some((_, _, mut gap)) = finish else {
        let every: Vec<usize> = (1..count).collect();
        let (distance, row) = worst_reach(rows, &every);
        return Err(format!(
            "no tap rows bring every diffusion within {} um of a tap: row {} from the bottom lies {} um \
             from the nearest even with a tap row in every gap",
            microns(LATCHUP_TAP_REACH),
            row,
            microns(distance)
        ));
    };
    let mut gaps = Vec::new();
    while gap > 0 {
        gaps.push(gap);
        if 2 * gap != count {
            gaps.push(count - gap);
        }
        gap = best[gap].map_or(0, |(_, _, below)| below);
    }
    gaps.sort_unstable();
    Ok(gaps)
}

// PLACE
/// The drawn segments and what routing needs of them.
struct Placement {
    placed: Vec<Placed>,
    netlist: Vec<String>,
    /// Diffusion of every row, bottom row first.
    row_diffs: Vec<Rect>,
    /// Via centres along each trunk, keyed by (row, above, net), and each trunk's centre line.
    trunk_vias: BTreeMap<(usize, bool, String), Vec<i64>>,
    trunk_y: BTreeMap<(usize, bool, String), i64>,
}

/// Draws every segment at its row and column, carries its terminals to their trunks and
/// lists its fingers.
fn place(group: &Group, frame: &Frame, bases: &[i64], cell: &mut Cell) -> Placement {
    let params = group.params;
    let segment = &frame.segment;
    let rows = group.pattern.len();
    let columns = group.pattern.first().map_or(0, |line| line.len()) as i64;
    let mut placement = Placement {
        placed: Vec::new(),
        netlist: Vec::new(),
        row_diffs: bases
            .iter()
            .map(|base| {
                let y = base + frame.diff_y;
                Rect::new(0, y, (columns - 1) * frame.column_pitch + params.diff_width(), y + params.w)
            })
            .collect(),
        trunk_vias: BTreeMap::new(),
        trunk_y: BTreeMap::new(),
    };
    let mut count: BTreeMap<char, usize> = BTreeMap::new();

    for (line_index, line) in group.pattern.iter().enumerate() {
        let row = rows - 1 - line_index;
        let base = bases[row];
        let nets = &frame.nets[line_index];
        for (column, letter) in line.iter().enumerate() {
            let dx = column as i64 * frame.column_pitch;
            let dy = base + frame.diff_y;
            for shape in &segment.shapes {
                cell.add(shape.layer, shape.rect.translate(dx, dy));
            }

            // Sources and drains down to their trunks
            for strap in &segment.straps {
                let net = group.net(*letter, Some(strap.terminal));
                let track = nets.bottom.iter().position(|name| *name == net).expect("net has a trunk");
                let center_y = frame.track_y(base, false, track);
                let rect = strap.rect.translate(dx, dy);
                let center_x = rect.center().x;
                let via = via_at(center_x, center_y);
                cell.add(MET1, Rect::new(rect.x0, via.y0 - VIA_END, rect.x1, rect.y1));
                cell.add(VIA1, via);
                let key = (row, false, net);
                placement.trunk_vias.entry(key.clone()).or_default().push(center_x);
                placement.trunk_y.insert(key, center_y);
            }

            // Gate up to its trunk
            let gate_net = group.net(*letter, None);
            let track = nets.top.iter().position(|name| *name == gate_net).expect("gate has a trunk");
            let center_y = frame.track_y(base, true, track);
            let stub = segment.gate_stub.translate(dx, dy);
            let center_x = stub.center().x;
            let via = via_at(center_x, center_y);
            cell.add(MET1, Rect::new(stub.x0, stub.y0, stub.x1, via.y1 + VIA_END));
            cell.add(VIA1, via);
            let key = (row, true, gate_net.clone());
            placement.trunk_vias.entry(key.clone()).or_default().push(center_x);
            placement.trunk_y.insert(key, center_y);

            placement.placed.push(Placed {
                letter: *letter,
                row,
                column,
                gates: segment.gates.iter().map(|gate| gate.translate(dx, dy)).collect(),
            });

            // One instance per finger
            let number = count.entry(*letter).or_insert(0);
            for _ in 0..params.fingers {
                *number += 1;
                placement.netlist.push(format!(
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
    placement
}

/// The centroid guard on the placed segments. Where it fails with tap rows in place, the
/// pattern is placed again at an even row pitch, so that the message can say whether the tap
/// rows are the cause.
fn guard(group: &Group, frame: &Frame, gaps: &[usize], placed: &[Placed]) -> Result<(), String> {
    let Err(reason) = check_centroids(&group.name, placed) else {
        return Ok(());
    };
    if gaps.is_empty() {
        return Err(reason);
    }
    let even = place(group, frame, &row_bases(&frame.spans(), &[]), &mut Cell::new(group.name.clone()));
    match check_centroids(&group.name, &even.placed) {
        Ok(()) => Err(format!(
            "{}; the tap rows over rows {:?} from the bottom move them apart, and the pattern balances only at an even row pitch",
            reason, gaps
        )),
        Err(_) => Err(reason),
    }
}

// RING AND TAP ROWS
/// From the outermost diffusion of a group, which is also its outermost drawing left and right,
/// to the inner edge of its guard ring's sides.
pub fn side_clearance(kind: MosType) -> i64 {
    RING_CLEARANCE.max(kind.diff_tap_space())
}

/// Implants and LVT marker over each band of rows between tap rows, the guard ring around
/// everything drawn so far, and the tap rows across it. Returns the ring's inside edge.
fn ring(group: &Group, gaps: &[usize], bases: &[i64], row_diffs: &[Rect], cell: &mut Cell) -> Rect {
    let kind = group.params.kind;
    let mut inner = cell.bbox().grow(RING_CLEARANCE);
    if let Some(diffs) = Rect::bounding(row_diffs.iter()) {
        inner = inner.union(&diffs.grow(kind.diff_tap_space()));
    }

    let mut band_start = 0;
    for end in gaps.iter().copied().chain([row_diffs.len()]) {
        if let Some(diffs) = Rect::bounding(row_diffs[band_start..end].iter()) {
            cell.add_all(group_implants(group.params, diffs));
        }
        band_start = end;
    }

    let (shapes, ring_met1) = guard_ring(kind, inner);
    cell.add_all(shapes);
    for rect in &ring_met1 {
        cell.add_pin(&group.rail, Metal::Met1, *rect);
    }
    for gap in gaps {
        let (shapes, met1) = tap_row(kind, inner, bases[*gap] - TAP_OFFSET);
        cell.add_all(shapes);
        cell.add_pin(&group.rail, Metal::Met1, met1);
    }
    inner
}

// ROUTE
/// Met2 trunks along each row, the rail's onto both sides of the ring and each signal's to a
/// met1 spine left of the ring, nearest first in port order.
fn route(group: &Group, placement: &Placement, inner: Rect, cell: &mut Cell) -> Result<(), String> {
    let ring_left_x = inner.x0 - TAP_WIDTH / 2;
    let ring_right_x = inner.x1 + TAP_WIDTH / 2;
    let signals: Vec<String> = group.ports.iter().filter(|net| **net != group.rail).cloned().collect();
    let spine_x = |index: usize| inner.x0 - TAP_WIDTH - MET1_SPACE - STRAP_WIDTH / 2 - index as i64 * (STRAP_WIDTH + MET1_SPACE);
    let mut spine_span: BTreeMap<String, (i64, i64)> = BTreeMap::new();

    for ((row, above, net), xs) in &placement.trunk_vias {
        let center_y = placement.trunk_y[&(*row, *above, net.clone())];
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
    Ok(())
}

// WRITE
fn ports(group: &Group) -> Vec<(String, PortUse)> {
    group
        .ports
        .iter()
        .map(|net| {
            let port_use = if *net != group.rail {
                PortUse::Signal
            } else if group.params.kind.is_pmos() {
                PortUse::Power
            } else {
                PortUse::Ground
            };
            (net.clone(), port_use)
        })
        .collect()
}

/// The gaps of a group that get a tap row, bottom first.
fn plan(group: &Group, frame: &Frame) -> Result<Vec<usize>, String> {
    let columns = group.pattern.first().map_or(0, |line| line.len());
    let rule = if group.params.kind.is_pmos() { "LU.3" } else { "LU.2" };
    plan_tap_rows(&frame.spans(), frame.across(columns)).map_err(|reason| format!("{}: {} ({})", group.name, reason, rule))
}

/// Tiles the group's pattern with its tap rows, routes every terminal to its net and rings it.
pub fn compile(group: &Group, source: &str) -> Result<Built, String> {
    let frame = frame(group);
    let gaps = plan(group, &frame)?;
    let bases = row_bases(&frame.spans(), &gaps);

    let mut cell = Cell::new(group.name.clone());
    let placement = place(group, &frame, &bases, &mut cell);
    guard(group, &frame, &gaps, &placement.placed)?;

    let inner = ring(group, &gaps, &bases, &placement.row_diffs, &mut cell);
    route(group, &placement, inner, &mut cell)?;
    cell.ports = ports(group);
    finish(cell, &placement.netlist, "drawn finger, dummies included", source)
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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::device::MosParams;
    use crate::layout::Shape;
    use crate::primitive::{ccpair, PatternSpec};

    fn pair(w: i64, fingers: i64, rows: &[&str]) -> Group {
        ccpair(&PatternSpec {
            params: MosParams { kind: MosType::NfetLvt, w, l: 2000, fingers },
            rows: rows.iter().map(|row| row.to_string()).collect(),
        })
        .unwrap()
    }

    const FOUR_ROWS: [&str; 6] = ["DDDDDD", "DABBAD", "DBAABD", "DBAABD", "DABBAD", "DDDDDD"];
    const THREE_ROWS: [&str; 5] = ["DDDDDD", "DABBAD", "DBAABD", "DABBAD", "DDDDDD"];

    /// Two rows 20 um tall, drawn 30 nm past their frame, with the diffusion from `low` to
    /// `high`. The ring's contacts lie at -525 nm and 2 x 20 um + 725 nm, so row 0's diffusion
    /// is `high` + 525 nm from the lower one, and row 1's is 20 um + 525 nm - `low` from the
    /// upper one.
    fn two_rows(low: i64, high: i64) -> Vec<RowSpan> {
        vec![RowSpan { height: 20_000, drawn: (-30, 20_030), diff: (low, high) }; 2]
    }

    // LATCH-UP REACH
    #[test]
    fn upper_row_just_inside_gets_no_tap_row() {
        assert_eq!(worst_reach(&two_rows(5530, 13_530), &[]), (14_995, 1));
        assert_eq!(plan_tap_rows(&two_rows(5530, 13_530), 20_000), Ok(vec![]));
    }

    #[test]
    fn upper_row_just_past_gets_one() {
        assert_eq!(worst_reach(&two_rows(5525, 13_525), &[]), (15_000, 1));
        assert_eq!(plan_tap_rows(&two_rows(5525, 13_525), 20_000), Ok(vec![1]));
        assert_eq!(worst_reach(&two_rows(5525, 13_525), &[1]), (10_525, 0));
    }

    #[test]
    fn lower_row_just_inside_gets_no_tap_row() {
        assert_eq!(worst_reach(&two_rows(6000, 14_470), &[]), (14_995, 0));
        assert_eq!(plan_tap_rows(&two_rows(6000, 14_470), 20_000), Ok(vec![]));
    }

    #[test]
    fn lower_row_just_past_gets_one() {
        assert_eq!(worst_reach(&two_rows(6000, 14_475), &[]), (15_000, 0));
        assert_eq!(plan_tap_rows(&two_rows(6000, 14_475), 20_000), Ok(vec![1]));
    }

    #[test]
    fn ring_sides_within_reach_need_no_tap_row() {
        assert_eq!(plan_tap_rows(&two_rows(5525, 13_525), 14_995), Ok(vec![]));
        assert_eq!(plan_tap_rows(&two_rows(5525, 13_525), 15_000), Ok(vec![1]));
    }

    #[test]
    fn worst_row_is_the_taller_in_either_order() {
        let short = RowSpan { height: 10_000, drawn: (-30, 10_030), diff: (2000, 8000) };
        let tall = RowSpan { height: 30_000, drawn: (-30, 30_030), diff: (2000, 28_000) };
        let (up, up_row) = worst_reach(&[short, tall], &[]);
        let (down, down_row) = worst_reach(&[tall, short], &[]);
        assert_eq!((up_row, down_row), (1, 0));
        assert!(up > 15_000 && down > 15_000, "{} {}", up, down);
    }

    #[test]
    fn farthest_point_in_either_half() {
        assert_eq!(farthest((0, 100), -1000, 9000), 1100);
        assert_eq!(farthest((7900, 8000), -1000, 9000), 1100);
        assert_eq!(farthest((3000, 5000), -1000, 9000), 5000);
    }

    #[test]
    fn fewest_tap_rows_then_nearest() {
        // Six rows need two tap rows; of the two mirrored pairs only gaps 2 and 4 reach.
        let rows = vec![RowSpan { height: 11_000, drawn: (-30, 11_030), diff: (1700, 9700) }; 6];
        assert_eq!(plan_tap_rows(&rows, 20_000), Ok(vec![2, 4]));
        assert!(worst_reach(&rows, &[3]).0 >= LATCHUP_TAP_REACH);
    }

    fn five_rows(outer: i64, inner: i64) -> Vec<RowSpan> {
        let row = |height: i64| RowSpan { height, drawn: (-30, height + 30), diff: (1700, height - 1600) };
        vec![row(outer), row(inner), row(inner), row(inner), row(outer)]
    }

    #[test]
    fn equal_counts_take_the_nearer_pair_in_either_order() {
        // Tall outer rows favour tap rows next to them, even rows favour the middle pair
        let outer_tall = five_rows(12_000, 4000);
        assert_eq!((worst_reach(&outer_tall, &[1, 4]).0, worst_reach(&outer_tall, &[2, 3]).0), (6725, 8625));
        assert_eq!(plan_tap_rows(&outer_tall, 20_000), Ok(vec![1, 4]));
        let even = five_rows(8000, 8000);
        let (outer_pair, middle_pair) = (worst_reach(&even, &[1, 4]).0, worst_reach(&even, &[2, 3]).0);
        assert!(middle_pair < outer_pair && outer_pair < LATCHUP_TAP_REACH, "{} {}", middle_pair, outer_pair);
        assert_eq!(plan_tap_rows(&even, 20_000), Ok(vec![2, 3]));
    }

    #[test]
    fn too_tall_a_row_is_refused() {
        let rows = vec![RowSpan { height: 35_000, drawn: (-30, 35_030), diff: (1700, 33_700) }; 4];
        let err = plan_tap_rows(&rows, 20_000).unwrap_err();
        assert!(err.contains("no tap rows bring every diffusion within 15 um"), "{}", err);
    }

    /// Every mirrored set of gaps, fewest tap rows first and then the smallest worst distance,
    /// the first found on a tie: the planner as it was before it walked the gaps.
    fn every_plan(rows: &[RowSpan]) -> Option<(usize, i64, Vec<usize>)> {
        let count = rows.len();
        let pairs: Vec<Vec<usize>> =
            (1..=count / 2).map(|gap| if 2 * gap == count { vec![gap] } else { vec![gap, count - gap] }).collect();
        let mut best: Option<(usize, i64, Vec<usize>)> = None;
        for mask in 0..1usize << pairs.len() {
            let mut gaps: Vec<usize> =
                pairs.iter().enumerate().filter(|(bit, _)| mask >> bit & 1 == 1).flat_map(|(_, pair)| pair.clone()).collect();
            gaps.sort_unstable();
            let (distance, _) = worst_reach(rows, &gaps);
            if distance < LATCHUP_TAP_REACH && best.as_ref().map_or(true, |(taps, least, _)| (gaps.len(), distance) < (*taps, *least)) {
                best = Some((gaps.len(), distance, gaps));
            }
        }
        best
    }

    /// Rows of the given heights in um, each drawn 30 nm past its frame, with the diffusion
    /// 1.7 um above its base and 1.6 um below its top.
    fn rows_of(heights: &[i64]) -> Vec<RowSpan> {
        heights
            .iter()
            .map(|height| RowSpan { height: height * 1000, drawn: (-30, height * 1000 + 30), diff: (1700, height * 1000 - 1600) })
            .collect()
    }

    #[test]
    fn walked_plan_matches_every_plan_up_to_twenty_rows() {
        let shapes: [&[i64]; 5] = [&[4], &[8], &[12], &[5, 9], &[14, 4, 7]];
        for shape in shapes {
            for count in 1..=20 {
                let heights: Vec<i64> = (0..count).map(|row| shape[row % shape.len()]).collect();
                let rows = rows_of(&heights);
                let walked = plan_tap_rows(&rows, 20_000);
                match every_plan(&rows) {
                    Some((taps, least, _)) => {
                        let gaps = walked.unwrap_or_else(|err| panic!("{:?}: {}", heights, err));
                        assert_eq!((gaps.len(), worst_reach(&rows, &gaps).0), (taps, least), "{:?}", heights);
                    }
                    None => assert!(walked.is_err(), "{:?}", heights),
                }
            }
        }
    }

    #[test]
    fn gallery_groups_keep_their_tap_rows() {
        let groups = [
            (MosType::PfetLvt, 5240, 3550, 3, vec!["DDDDDDDD", "DABBAABD", "DBAABBAD", "DDDDDDDD"]),
            (MosType::PfetLvt, 6420, 3400, 1, vec!["DDDDDDDD", "DABBAABD", "DBAABBAD", "DDDDDDDD"]),
            (MosType::NfetLvt, 8000, 2000, 3, FOUR_ROWS.to_vec()),
            (MosType::NfetLvt, 6050, 3660, 2, vec!["DDDDDDDDDD", "DABBAABBAD", "DBAABBAABD", "DDDDDDDDDD"]),
            (MosType::PfetLvt, 7130, 1500, 1, vec!["DDDDDD", "DABABD", "DBABAD", "DABABD", "DBABAD", "DDDDDD"]),
        ];
        for (kind, w, l, fingers, rows) in groups {
            let spec = PatternSpec { params: MosParams { kind, w, l, fingers }, rows: rows.iter().map(|row| row.to_string()).collect() };
            let group = if rows[1].starts_with("DABA") { crate::primitive::interdigitated(&spec) } else { ccpair(&spec) }.unwrap();
            let frame = frame(&group);
            let walked = plan_tap_rows(&frame.spans(), frame.across(rows[0].len())).unwrap();
            let every = every_plan(&frame.spans()).map(|(_, _, gaps)| gaps).unwrap();
            let expected = if frame.across(rows[0].len()) < LATCHUP_TAP_REACH { Vec::new() } else { every };
            assert_eq!(walked, expected, "{}", group.name);
        }
    }

    #[test]
    fn sixty_four_rows_get_mirrored_tap_rows_within_reach() {
        let rows = rows_of(&[10; 64]);
        let gaps = plan_tap_rows(&rows, 20_000).unwrap();
        assert!(!gaps.is_empty());
        for gap in &gaps {
            assert!(gaps.contains(&(64 - gap)), "{:?} is not mirrored about row 32", gaps);
        }
        assert!(worst_reach(&rows, &gaps).0 < LATCHUP_TAP_REACH);
        // One pair fewer leaves a stretch of rows out of reach wherever it goes
        let (distance, _) = worst_reach(&rows, &gaps[1..gaps.len() - 1]);
        assert!(distance >= LATCHUP_TAP_REACH, "{} nm", distance);
    }

    #[test]
    fn unreachable_row_is_named_for_a_tall_group() {
        let mut heights = vec![10; 64];
        heights[40] = 35;
        let err = plan_tap_rows(&rows_of(&heights), 20_000).unwrap_err();
        assert!(err.contains("row 40 from the bottom"), "{}", err);
    }

    // CENTROIDS WITH TAP ROWS
    /// Gate-area centroid of each device in nm, from the placed gates alone.
    fn centroids(placed: &[Placed]) -> BTreeMap<char, (f64, f64)> {
        let mut sums: BTreeMap<char, (f64, f64, f64)> = BTreeMap::new();
        for segment in placed.iter().filter(|segment| segment.letter != DUMMY) {
            for gate in &segment.gates {
                let entry = sums.entry(segment.letter).or_insert((0.0, 0.0, 0.0));
                let area = gate.area() as f64;
                entry.0 += area * gate.center().x as f64;
                entry.1 += area * gate.center().y as f64;
                entry.2 += area;
            }
        }
        sums.into_iter().map(|(letter, (x, y, area))| (letter, (x / area, y / area))).collect()
    }

    fn placed_with_tap_rows(group: &Group) -> (Vec<usize>, Vec<i64>, Vec<Placed>) {
        let frame = frame(group);
        let gaps = plan(group, &frame).unwrap();
        let bases = row_bases(&frame.spans(), &gaps);
        let placement = place(group, &frame, &bases, &mut Cell::new("probe"));
        (gaps, bases, placement.placed)
    }

    #[test]
    fn centroids_coincide_with_tap_rows_over_an_even_row_count() {
        let (gaps, bases, placed) = placed_with_tap_rows(&pair(8000, 3, &FOUR_ROWS));
        assert_eq!(gaps, vec![2, 4]);
        assert_ne!(bases[2] - bases[1], bases[3] - bases[2]);
        let found = centroids(&placed);
        assert!((found[&'A'].0 - found[&'B'].0).abs() < 0.5 && (found[&'A'].1 - found[&'B'].1).abs() < 0.5, "{:?}", found);
    }

    #[test]
    fn centroids_coincide_with_tap_rows_over_an_odd_row_count() {
        let (gaps, _, placed) = placed_with_tap_rows(&pair(8000, 3, &THREE_ROWS));
        assert_eq!(gaps, vec![2, 3]);
        let found = centroids(&placed);
        assert!((found[&'A'].0 - found[&'B'].0).abs() < 0.5 && (found[&'A'].1 - found[&'B'].1).abs() < 0.5, "{:?}", found);
    }

    /// Rows of 3, 0, 3 and 2 A segments from the bottom balance at an even row pitch only.
    const UNEVEN: [&str; 6] = ["DDDDDD", "DABBAD", "DAABAD", "DBBBBD", "DABAAD", "DDDDDD"];

    #[test]
    fn pattern_balanced_only_at_even_pitch_is_refused_with_tap_rows() {
        assert!(compile(&pair(1000, 1, &UNEVEN), "test").is_ok());
        let err = compile(&pair(8000, 3, &UNEVEN), "test").unwrap_err();
        assert!(err.starts_with("ccpair_nlvt_w8000_l2000_nf3_4x4: centroids differ"), "{}", err);
        assert!(err.contains("the tap rows over rows [2, 4] from the bottom move them apart"), "{}", err);
    }

    #[test]
    fn pattern_unbalanced_anyway_is_refused_without_blaming_tap_rows() {
        let err = compile(&pair(8000, 3, &["DDDDDD", "DABABD", "DBABAD", "DABABD", "DDDDDD"]), "test").unwrap_err();
        assert!(err.starts_with("ccpair_nlvt_w8000_l2000_nf3_3x4: centroids differ"), "{}", err);
        assert!(!err.contains("tap rows"), "{}", err);
        assert!(compile(&pair(1000, 1, &["DDDDDD", "DABABD", "DBABAD", "DABABD", "DDDDDD"]), "test").is_err());
    }

    // DRAWN TAP ROWS
    /// Farthest Chebyshev distance from any sampled diffusion point to the centre of a tap
    /// contact, measured on the drawn shapes.
    fn drawn_reach(cell: &Cell) -> i64 {
        let taps: Vec<&Rect> = cell.shapes_on(TAP).collect();
        let contacts: Vec<(i64, i64)> = cell
            .shapes_on(LICON)
            .filter(|cut| taps.iter().any(|tap| tap.contains(cut)))
            .map(|cut| (cut.center().x, cut.center().y))
            .collect();
        let mut worst = 0;
        for diff in cell.shapes_on(DIFF) {
            let steps = |low: i64, high: i64| (0..=20).map(move |step| low + (high - low) * step / 20);
            for x in steps(diff.x0, diff.x1) {
                for y in steps(diff.y0, diff.y1) {
                    let nearest = contacts.iter().map(|(cx, cy)| (x - cx).abs().max((y - cy).abs())).min().unwrap();
                    worst = worst.max(nearest);
                }
            }
        }
        worst
    }

    #[test]
    fn drawn_tap_rows_bring_every_diffusion_within_reach() {
        let group = pair(8000, 3, &FOUR_ROWS);
        let built = compile(&group, "test").unwrap();
        let rows: Vec<&Rect> = built.cell.shapes_on(TAP).filter(|tap| tap.height() == TAP_WIDTH && tap.width() > 30_000).collect();
        assert_eq!(rows.len(), 2 + 2, "ring bottom and top, and two tap rows");
        let reach = drawn_reach(&built.cell);
        assert!(reach < LATCHUP_TAP_REACH, "{} nm", reach);
        let frame = frame(&group);
        assert!(reach <= worst_reach(&frame.spans(), &[2, 4]).0, "drawn {} nm", reach);
    }

    // LI.5 AT THE RING'S CONTACTS
    /// Licons that break li.5: on two adjacent sides, no li shape reaches 80 nm past the cut.
    fn li5_breaks(shapes: &[Shape]) -> Vec<Rect> {
        let li: Vec<Rect> = shapes.iter().filter(|shape| shape.layer == LI).map(|shape| shape.rect).collect();
        let reaches = |cut: &Rect, side: usize| {
            let e = LI_LICON_ENCLOSURE_ONE;
            let grown = match side {
                0 => Rect::new(cut.x0 - e, cut.y0, cut.x1, cut.y1),
                1 => Rect::new(cut.x0, cut.y0 - e, cut.x1, cut.y1),
                2 => Rect::new(cut.x0, cut.y0, cut.x1 + e, cut.y1),
                _ => Rect::new(cut.x0, cut.y0, cut.x1, cut.y1 + e),
            };
            li.iter().any(|rect| rect.contains(&grown))
        };
        shapes
            .iter()
            .filter(|shape| shape.layer == LICON)
            .map(|shape| shape.rect)
            .filter(|cut| (0..4).any(|side| !reaches(cut, side) && !reaches(cut, (side + 1) % 4)))
            .collect()
    }

    fn w2450_l1960_pair() -> Group {
        ccpair(&PatternSpec {
            params: MosParams { kind: MosType::PfetLvt, w: 2450, l: 1960, fingers: 2 },
            rows: ["DDDDDDDDDD", "DABBAABBAD", "DBAABBAABD", "DDDDDDDDDD"].iter().map(|row| row.to_string()).collect(),
        })
        .unwrap()
    }

    #[test]
    fn li5_check_sees_a_contact_at_the_end_of_its_li() {
        let cut = Rect::new(0, 0, LICON_SIZE, LICON_SIZE);
        let flush = vec![
            Shape { layer: LICON, rect: cut },
            Shape { layer: LI, rect: Rect::new(-60, 0, 2_000, LICON_SIZE) },
        ];
        assert_eq!(li5_breaks(&flush), vec![cut]);
        let reaching = vec![flush[0].clone(), Shape { layer: LI, rect: Rect::new(-80, 0, 2_000, LICON_SIZE) }];
        assert!(li5_breaks(&reaching).is_empty());
    }

    #[test]
    fn ring_contacts_keep_li5_at_the_drawn_ring_length_and_a_grid_step_either_side() {
        let group = w2450_l1960_pair();
        let built = compile(&group, "test").unwrap();
        assert_eq!(built.cell.name, "ccpair_plvt_w2450_l1960_nf2_2x8");
        assert!(li5_breaks(&built.cell.shapes).is_empty(), "{:?}", li5_breaks(&built.cell.shapes));

        let outer = Rect::bounding(built.cell.shapes_on(TAP)).unwrap();
        let inner = outer.grow(-TAP_WIDTH);
        for step in [-GRID, 0, GRID] {
            let ring = Rect::new(inner.x0, inner.y0, inner.x1 + step, inner.y1);
            let (shapes, _) = guard_ring(MosType::PfetLvt, ring);
            assert!(li5_breaks(&shapes).is_empty(), "ring {} nm wide: {:?}", ring.width(), li5_breaks(&shapes));
        }
    }

    // THE NATIVE DEVICE
    fn native(w: i64, l: i64, rows: &[&str]) -> Built {
        let spec = PatternSpec { params: MosParams { kind: MosType::NfetNvt, w, l, fingers: 1 }, rows: rows.iter().map(|row| row.to_string()).collect() };
        compile(&crate::primitive::array(&spec).unwrap(), "test").unwrap()
    }

    /// Six rows of twenty-four 10/0.5 segments: wider than the ring's reach and tall enough for
    /// tap rows.
    fn native_tall() -> Vec<String> {
        let (edge, inside) = ("D".repeat(24), format!("D{}D", "A".repeat(22)));
        vec![edge.clone(), inside.clone(), inside.clone(), inside.clone(), inside, edge]
    }

    fn native_cells() -> Vec<Built> {
        vec![
            native(4000, 500, &["DDDD", "DAAD", "DDDD"]),
            native(420, 800, &["DDD", "DAD", "DDD"]),
            native(10_000, 500, &native_tall().iter().map(String::as_str).collect::<Vec<_>>()),
        ]
    }

    /// Euclidean distance between two rects, zero where they touch or overlap, as its square.
    fn gap2(a: &Rect, b: &Rect) -> i64 {
        let dx = (a.x0 - b.x1).max(b.x0 - a.x1).max(0);
        let dy = (a.y0 - b.y1).max(b.y0 - a.y1).max(0);
        dx * dx + dy * dy
    }

    fn keeps_apart(cell: &Cell, one: Layer, other: Layer, space: i64) {
        for a in cell.shapes_on(one) {
            for b in cell.shapes_on(other) {
                if a != b {
                    assert!(gap2(a, b) >= space * space, "{}: {} {:?} and {} {:?} are closer than {} nm", cell.name, one.name, a, other.name, b, space);
                }
            }
        }
    }

    #[test]
    fn native_group_carries_the_kits_layers_round_its_diffusion() {
        for built in native_cells() {
            let cell = &built.cell;
            assert_eq!(cell.shapes_on(HVI).count(), cell.shapes_on(LVID).count());
            for diff in cell.shapes_on(DIFF) {
                for (layer, enclosure) in [(HVI, HVI_DIFF_ENCLOSURE), (HVNTM, HVNTM_DIFF_ENCLOSURE), (LVTN, LVTN_GATE_ENCLOSURE), (LVID, LVID_GATE_ENCLOSURE), (NSDM, IMPLANT_DIFF_ENCLOSURE)] {
                    assert!(cell.shapes_on(layer).any(|rect| rect.contains(&diff.grow(enclosure))), "{}: {:?} lacks {} by {} nm", cell.name, diff, layer.name, enclosure);
                }
            }
            // Poly must not straddle HVI (hvpoly.14)
            for poly in cell.shapes_on(POLY) {
                assert!(cell.shapes_on(HVI).any(|rect| rect.contains(poly)), "{}: poly {:?} leaves HVI", cell.name, poly);
            }
            for (layer, width) in [(HVI, HVI_WIDTH), (HVNTM, HVNTM_WIDTH)] {
                assert!(cell.shapes_on(layer).all(|rect| rect.width().min(rect.height()) >= width), "{}: {} narrower than {}", cell.name, layer.name, width);
            }
            assert!(built.netlist.contains(" sky130_fd_pr__nfet_03v3_nvt W="), "{}", built.netlist);
        }
    }

    #[test]
    fn native_group_keeps_its_spacing_to_thin_oxide_taps() {
        for built in native_cells() {
            let cell = &built.cell;
            keeps_apart(cell, HVI, TAP, HVI_DIFFTAP_SPACE);
            keeps_apart(cell, HVNTM, TAP, HVNTM_PTAP_SPACE);
            keeps_apart(cell, DIFF, TAP, THIN_THICK_DIFF_SPACE);
            keeps_apart(cell, HVI, HVI, HVI_SPACE);
            keeps_apart(cell, HVNTM, HVNTM, HVNTM_SPACE);
            keeps_apart(cell, DIFF, DIFF, MV_DIFF_SPACE);
        }
    }

    #[test]
    fn tall_native_group_gets_tap_rows_between_its_bands() {
        let built = native(10_000, 500, &native_tall().iter().map(String::as_str).collect::<Vec<_>>());
        let ring_and_rows = built.cell.shapes_on(TAP).filter(|tap| tap.height() == TAP_WIDTH && tap.width() > 15_000).count();
        assert!(ring_and_rows > 2, "no tap row in {}", built.cell.name);
        assert_eq!(built.cell.shapes_on(HVI).count(), ring_and_rows - 1, "one HVI band between each two taps");
    }

    #[test]
    fn native_segments_stand_further_apart_than_thin_ones() {
        let frame_of = |kind: MosType| frame(&crate::primitive::array(&PatternSpec { params: MosParams { kind, w: 4000, l: 500, fingers: 1 }, rows: vec!["DDD".into(), "DAD".into(), "DDD".into()] }).unwrap());
        let (thin, thick) = (frame_of(MosType::NfetLvt), frame_of(MosType::NfetNvt));
        assert_eq!(thick.column_pitch - thin.column_pitch, MV_DIFF_SPACE - DIFF_SPACE);
        // One column: the ring's contacts on either side each move out by the extra clearance
        assert_eq!(thick.across(1) - thin.across(1), side_clearance(MosType::NfetNvt) - RING_CLEARANCE);
        assert_eq!(side_clearance(MosType::NfetNvt), 370);
    }

    #[test]
    fn thin_groups_draw_no_thick_oxide() {
        let built = compile(&pair(3000, 1, &["DDDDDD", "DABBAD", "DBAABD", "DDDDDD"]), "test").unwrap();
        for layer in [HVI, HVNTM, LVID] {
            assert_eq!(built.cell.shapes_on(layer).count(), 0, "{}", layer.name);
        }
    }
}
