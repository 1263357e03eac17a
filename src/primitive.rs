use crate::compiler::{DeviceNets, Group};
use crate::device::{MosParams, TAP_MET1_WIDTH, TAP_WIDTH};
use crate::geom::{cut_row, Rect};
use crate::layout::Shape;
use crate::tech::*;

/// Letter of a dummy segment in a pattern.
pub const DUMMY: char = 'D';

/// A matched group as described: the device, its segment size and the letter pattern with
/// its dummy ring, top row first.
#[derive(Clone, Debug)]
pub struct PatternSpec {
    pub params: MosParams,
    pub rows: Vec<String>,
}

impl PatternSpec {
    pub fn grid(&self) -> Vec<Vec<char>> {
        self.rows.iter().map(|row| row.chars().collect()).collect()
    }

    /// Rows and columns inside the dummy ring.
    pub fn core_size(&self) -> (usize, usize) {
        let grid = self.grid();
        (grid.len().saturating_sub(2), grid.first().map_or(0, |row| row.len().saturating_sub(2)))
    }

    pub fn count(&self, letter: char) -> usize {
        self.rows.iter().flat_map(|row| row.chars()).filter(|c| *c == letter).count()
    }
}

/// Checks the shape of a pattern: equal rows, a full ring of dummies, the given letters only
/// inside it, each present. Returns the reason for the first fault.
pub fn check_pattern(spec: &PatternSpec, letters: &[char], min_core_rows: usize) -> Result<(), String> {
    let grid = spec.grid();
    if grid.len() < min_core_rows + 2 {
        return Err(format!(
            "needs at least {} device rows inside the dummy ring, found {}",
            min_core_rows,
            grid.len().saturating_sub(2)
        ));
    }
    let columns = grid[0].len();
    if columns < 3 {
        return Err("rows need a device column between two dummy columns".to_string());
    }
    for (index, row) in grid.iter().enumerate() {
        if row.len() != columns {
            return Err(format!("row {} has {} segments, row 0 has {}", index, row.len(), columns));
        }
    }
    let last_row = grid.len() - 1;
    for (row_index, row) in grid.iter().enumerate() {
        for (column, letter) in row.iter().enumerate() {
            let on_ring = row_index == 0 || row_index == last_row || column == 0 || column == columns - 1;
            if on_ring && *letter != DUMMY {
                return Err(format!(
                    "row {} column {} is '{}', but the dummy ring needs '{}' there",
                    row_index, column, letter, DUMMY
                ));
            }
            if !on_ring && !letters.contains(letter) {
                return Err(format!(
                    "row {} column {} is '{}', inside the ring only {} may stand",
                    row_index,
                    column,
                    letter,
                    letters.iter().map(|c| format!("'{}'", c)).collect::<Vec<_>>().join(" and ")
                ));
            }
        }
    }
    for letter in letters {
        if spec.count(*letter) == 0 {
            return Err(format!("device '{}' has no segment", letter));
        }
    }
    Ok(())
}

/// Cell name from the parameters, so equal parameter sets give the same cell.
fn group_name(primitive: &str, spec: &PatternSpec, counts: &str) -> String {
    let (rows, columns) = spec.core_size();
    let MosParams { kind, w, l, fingers } = spec.params;
    format!("{}_{}_w{}_l{}_nf{}_{}{}x{}", primitive, kind.tag(), w, l, fingers, counts, rows, columns)
}

pub fn ccpair_name(spec: &PatternSpec) -> String {
    group_name("ccpair", spec, "")
}

/// A mirror's name carries its ratio, the segment count of each device in letter order.
pub fn mirror_name(spec: &PatternSpec, letters: &[char]) -> String {
    let counts: Vec<String> = letters.iter().map(|letter| spec.count(*letter).to_string()).collect();
    group_name("mirror", spec, &format!("r{}_", counts.join("_")))
}

pub fn interdigitated_name(spec: &PatternSpec) -> String {
    group_name("idpair", spec, "")
}

/// The common-centroid pair with its dummy ring: devices A and B, with ports
/// DA GA DB GB S and the rail.
pub fn ccpair(spec: &PatternSpec) -> Result<Group, String> {
    check_pattern(spec, &['A', 'B'], 2)?;
    let rail = spec.params.kind.rail().to_string();
    Ok(Group {
        name: ccpair_name(spec),
        params: spec.params,
        pattern: spec.grid(),
        devices: vec![
            DeviceNets::new('A', "DA", "GA", "S"),
            DeviceNets::new('B', "DB", "GB", "S"),
        ],
        ports: pair_ports(&rail),
        rail,
    })
}

/// Letters of a mirror's devices: A, B, C, E and on, skipping the dummy's D, each present and
/// none left out.
fn mirror_letters(spec: &PatternSpec) -> Result<Vec<char>, String> {
    let mut letters: Vec<char> = spec
        .rows
        .iter()
        .flat_map(|row| row.chars())
        .filter(|letter| *letter != DUMMY)
        .collect();
    letters.sort_unstable();
    letters.dedup();
    if letters.len() < 2 {
        return Err("a mirror needs at least two devices (letters A and B)".to_string());
    }
    let expected: Vec<char> = ('A'..='Z').filter(|letter| *letter != DUMMY).take(letters.len()).collect();
    if letters != expected {
        return Err(format!(
            "mirror devices are lettered {} for {} devices, found {}",
            expected.iter().collect::<String>(),
            letters.len(),
            letters.iter().collect::<String>()
        ));
    }
    Ok(letters)
}

/// The ratioed mirror array with its dummy ring: devices A, B, C and on share the gate G and
/// have their sources on the rail, so the ratio is the ratio of their segment counts. Ports
/// are the drains in letter order, G and the rail.
pub fn mirror(spec: &PatternSpec) -> Result<Group, String> {
    let letters = mirror_letters(spec)?;
    check_pattern(spec, &letters, 1)?;
    let rail = spec.params.kind.rail().to_string();
    let devices: Vec<DeviceNets> =
        letters.iter().map(|letter| DeviceNets::new(*letter, &format!("D{}", letter), "G", &rail)).collect();
    let mut ports: Vec<String> = devices.iter().map(|device| device.drain.clone()).collect();
    ports.push("G".to_string());
    ports.push(rail.clone());
    Ok(Group {
        name: mirror_name(spec, &letters),
        params: spec.params,
        pattern: spec.grid(),
        devices,
        ports,
        rail,
    })
}

/// Interdigitated segments of devices A and B with their dummy ring: inside the ring every
/// row alternates A and B. Ports as the common-centroid pair.
pub fn interdigitated(spec: &PatternSpec) -> Result<Group, String> {
    check_pattern(spec, &['A', 'B'], 1)?;
    let grid = spec.grid();
    for (row_index, row) in grid.iter().enumerate().skip(1).take(grid.len() - 2) {
        let core = &row[1..row.len() - 1];
        if let Some(column) = core.windows(2).position(|pair| pair[0] == pair[1]) {
            return Err(format!(
                "row {} columns {} and {} are both '{}', but interdigitated rows alternate A and B",
                row_index,
                column + 1,
                column + 2,
                core[column]
            ));
        }
    }
    let rail = spec.params.kind.rail().to_string();
    Ok(Group {
        name: interdigitated_name(spec),
        params: spec.params,
        pattern: grid,
        devices: vec![
            DeviceNets::new('A', "DA", "GA", "S"),
            DeviceNets::new('B', "DB", "GB", "S"),
        ],
        ports: pair_ports(&rail),
        rail,
    })
}

fn pair_ports(rail: &str) -> Vec<String> {
    ["DA", "GA", "DB", "GB", "S", rail].iter().map(|net| net.to_string()).collect()
}

// GUARD RING
/// A closed tap ring whose inside edge is `inner`: p+ tap for n-channel groups, n+ tap in the
/// n-well for p-channel groups. Returns its shapes and the four met1 sides, which carry the rail.
pub fn guard_ring(kind: MosType, inner: Rect) -> (Vec<Shape>, Vec<Rect>) {
    let outer = inner.grow(TAP_WIDTH);
    let sides = |width: i64| -> Vec<Rect> {
        let inset = (TAP_WIDTH - width) / 2;
        let frame_outer = outer.grow(-inset);
        let frame_inner = inner.grow(inset);
        vec![
            Rect::new(frame_outer.x0, frame_outer.y0, frame_outer.x1, frame_inner.y0),
            Rect::new(frame_outer.x0, frame_inner.y1, frame_outer.x1, frame_outer.y1),
            Rect::new(frame_outer.x0, frame_inner.y0, frame_inner.x0, frame_inner.y1),
            Rect::new(frame_inner.x1, frame_inner.y0, frame_outer.x1, frame_inner.y1),
        ]
    };
    let mut shapes = Vec::new();
    for rect in sides(TAP_WIDTH) {
        shapes.push(Shape { layer: TAP, rect });
    }
    let implant_outer = outer.grow(IMPLANT_DIFF_ENCLOSURE);
    let implant_inner = inner.grow(-IMPLANT_DIFF_ENCLOSURE);
    for rect in [
        Rect::new(implant_outer.x0, implant_outer.y0, implant_outer.x1, implant_inner.y0),
        Rect::new(implant_outer.x0, implant_inner.y1, implant_outer.x1, implant_outer.y1),
        Rect::new(implant_outer.x0, implant_inner.y0, implant_inner.x0, implant_inner.y1),
        Rect::new(implant_inner.x1, implant_inner.y0, implant_outer.x1, implant_inner.y1),
    ] {
        shapes.push(Shape { layer: kind.tap_implant(), rect });
    }
    for rect in sides(LI_WIDTH) {
        shapes.push(Shape { layer: LI, rect });
    }
    let met1 = sides(TAP_MET1_WIDTH);
    for rect in &met1 {
        shapes.push(Shape { layer: MET1, rect: *rect });
    }

    // Contacts: the bottom and top sides run corner to corner, the left and right sides stop
    // a contact space short of them.
    let cuts = |size: i64, space: i64, shapes: &mut Vec<Shape>, layer: Layer| {
        let across_low = outer.y0 + (TAP_WIDTH - size) / 2;
        let across_high = inner.y1 + (TAP_WIDTH - size) / 2;
        for x0 in cut_row(outer.x0 + LICON_TAP_ENCLOSURE_ONE, outer.x1 - LICON_TAP_ENCLOSURE_ONE, size, space) {
            shapes.push(Shape { layer, rect: Rect::new(x0, across_low, x0 + size, across_low + size) });
            shapes.push(Shape { layer, rect: Rect::new(x0, across_high, x0 + size, across_high + size) });
        }
        let side_start = across_low + size + space;
        let side_end = across_high - space;
        let left = outer.x0 + (TAP_WIDTH - size) / 2;
        let right = inner.x1 + (TAP_WIDTH - size) / 2;
        for y0 in cut_row(side_start, side_end, size, space) {
            shapes.push(Shape { layer, rect: Rect::new(left, y0, left + size, y0 + size) });
            shapes.push(Shape { layer, rect: Rect::new(right, y0, right + size, y0 + size) });
        }
    };
    cuts(LICON_SIZE, LICON_SPACE, &mut shapes, LICON);
    cuts(MCON_SIZE, MCON_SPACE, &mut shapes, MCON);

    if kind.is_pmos() {
        shapes.push(Shape {
            layer: NWELL,
            rect: outer.grow(NWELL_NTAP_ENCLOSURE),
        });
    }
    (shapes, met1)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn spec(rows: &[&str]) -> PatternSpec {
        PatternSpec {
            params: MosParams { kind: MosType::NfetLvt, w: 3000, l: 1000, fingers: 1 },
            rows: rows.iter().map(|row| row.to_string()).collect(),
        }
    }

    #[test]
    fn accepts_ringed_pair() {
        assert!(check_pattern(&spec(&["DDDDDD", "DABBAD", "DBAABD", "DDDDDD"]), &['A', 'B'], 2).is_ok());
    }

    #[test]
    fn refuses_open_ring() {
        let err = check_pattern(&spec(&["DDDDDD", "AABBAD", "DBAABD", "DDDDDD"]), &['A', 'B'], 2).unwrap_err();
        assert!(err.contains("row 1 column 0"), "{}", err);
    }

    #[test]
    fn refuses_one_device_row() {
        let err = check_pattern(&spec(&["DDDDDD", "DABBAD", "DDDDDD"]), &['A', 'B'], 2).unwrap_err();
        assert!(err.contains("at least 2 device rows"), "{}", err);
    }

    #[test]
    fn refuses_ragged_rows_and_strangers() {
        assert!(check_pattern(&spec(&["DDDDDD", "DABBAD", "DBAABDD", "DDDDDD"]), &['A', 'B'], 2).is_err());
        let err = check_pattern(&spec(&["DDDDDD", "DABCAD", "DBAABD", "DDDDDD"]), &['A', 'B'], 2).unwrap_err();
        assert!(err.contains("'C'"), "{}", err);
    }

    #[test]
    fn names_follow_parameters() {
        assert_eq!(
            ccpair_name(&spec(&["DDDDDD", "DABBAD", "DBAABD", "DDDDDD"])),
            "ccpair_nlvt_w3000_l1000_nf1_2x4"
        );
    }

    #[test]
    fn ring_is_closed() {
        let inner = Rect::new(0, 0, 10_000, 8_000);
        let (shapes, met1) = guard_ring(MosType::NfetLvt, inner);
        let taps: Vec<Rect> = shapes.iter().filter(|shape| shape.layer == TAP).map(|shape| shape.rect).collect();
        let outer = inner.grow(TAP_WIDTH);
        for corner in [
            Rect::new(outer.x0, outer.y0, inner.x0, inner.y0),
            Rect::new(inner.x1, outer.y0, outer.x1, inner.y0),
            Rect::new(outer.x0, inner.y1, inner.x0, outer.y1),
            Rect::new(inner.x1, inner.y1, outer.x1, outer.y1),
        ] {
            assert!(taps.iter().any(|tap| tap.contains(&corner)), "tap corner {:?} open", corner);
            assert!(met1.iter().any(|side| side.contains(&corner)), "met1 corner {:?} open", corner);
        }
        // Each side touches the next one.
        for (side, next) in [(0, 2), (2, 1), (1, 3), (3, 0)] {
            let (a, b) = (met1[side], met1[next]);
            assert!(a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1);
        }
    }
}
