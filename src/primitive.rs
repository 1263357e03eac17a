use crate::device::{MosParams, Terminal};

/// Letter of a dummy segment in a pattern.
pub const DUMMY: char = 'D';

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

impl Group {
    fn device(&self, letter: char) -> Option<&DeviceNets> {
        self.devices.iter().find(|device| device.letter == letter)
    }

    /// Net of a terminal of the segment with this letter, or of its gate; dummies are tied to
    /// the rail.
    pub fn net(&self, letter: char, terminal: Option<Terminal>) -> String {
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

/// A ratio as the names carry it, the segment count of each device in letter order.
fn ratio_tag(spec: &PatternSpec, letters: &[char]) -> String {
    let counts: Vec<String> = letters.iter().map(|letter| spec.count(*letter).to_string()).collect();
    format!("r{}_", counts.join("_"))
}

pub fn mirror_name(spec: &PatternSpec, letters: &[char]) -> String {
    group_name("mirror", spec, &ratio_tag(spec, letters))
}

pub fn interdigitated_name(spec: &PatternSpec) -> String {
    group_name("idpair", spec, "")
}

pub fn array_name(spec: &PatternSpec) -> String {
    group_name("array", spec, "")
}

pub fn source_pair_name(spec: &PatternSpec) -> String {
    group_name("sourcepair", spec, &ratio_tag(spec, &['A', 'B']))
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

/// One device's segments inside the dummy ring: every segment inside it is A. Ports DA GA S
/// and the rail.
pub fn array(spec: &PatternSpec) -> Result<Group, String> {
    check_pattern(spec, &['A'], 1)?;
    let rail = spec.params.kind.rail().to_string();
    Ok(Group {
        name: array_name(spec),
        params: spec.params,
        pattern: spec.grid(),
        devices: vec![DeviceNets::new('A', "DA", "GA", "S")],
        ports: ["DA", "GA", "S", rail.as_str()].iter().map(|net| net.to_string()).collect(),
        rail,
    })
}

/// Devices A and B with a source each, at any ratio of segment counts, inside the dummy ring.
/// The centroid guard holds their centroids together as for any pair. Ports DA GA SA DB GB SB
/// and the rail.
pub fn source_pair(spec: &PatternSpec) -> Result<Group, String> {
    check_pattern(spec, &['A', 'B'], 1)?;
    let rail = spec.params.kind.rail().to_string();
    Ok(Group {
        name: source_pair_name(spec),
        params: spec.params,
        pattern: spec.grid(),
        devices: vec![
            DeviceNets::new('A', "DA", "GA", "SA"),
            DeviceNets::new('B', "DB", "GB", "SB"),
        ],
        ports: ["DA", "GA", "SA", "DB", "GB", "SB", rail.as_str()].iter().map(|net| net.to_string()).collect(),
        rail,
    })
}

fn pair_ports(rail: &str) -> Vec<String> {
    ["DA", "GA", "DB", "GB", "S", rail].iter().map(|net| net.to_string()).collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tech::MosType;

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

    // ARRAY AND SOURCE PAIR
    const PTAT_PAIR: [&str; 5] = ["DDDDD", "DBBBD", "DBABD", "DBBBD", "DDDDD"];

    #[test]
    fn array_holds_one_device() {
        let group = array(&spec(&["DDDDDD", "DAAAAD", "DAAAAD", "DDDDDD"])).unwrap();
        assert_eq!(group.name, "array_nlvt_w3000_l1000_nf1_2x4");
        assert_eq!(group.ports, vec!["DA", "GA", "S", "VSS"]);
        assert_eq!(group.net('A', Some(Terminal::Source)), "S");
        assert_eq!(group.net(DUMMY, None), "VSS");
        assert!(array(&spec(&["DDDDD", "DAAAD", "DDDDD"])).is_ok());
    }

    #[test]
    fn array_refuses_a_second_device() {
        let err = array(&spec(&["DDDDDD", "DAABAD", "DAAAAD", "DDDDDD"])).unwrap_err();
        assert_eq!(err, "row 1 column 3 is 'B', inside the ring only 'A' may stand");
        let err = array(&spec(&["DDDDDD", "DAADAD", "DDDDDD"])).unwrap_err();
        assert!(err.contains("row 1 column 3 is 'D'"), "{}", err);
    }

    #[test]
    fn source_pair_gives_each_device_its_source() {
        let group = source_pair(&spec(&PTAT_PAIR)).unwrap();
        assert_eq!(group.name, "sourcepair_nlvt_w3000_l1000_nf1_r1_8_3x3");
        assert_eq!(group.ports, vec!["DA", "GA", "SA", "DB", "GB", "SB", "VSS"]);
        assert_eq!(
            (group.net('A', Some(Terminal::Source)), group.net('B', Some(Terminal::Source))),
            ("SA".to_string(), "SB".to_string())
        );
    }

    #[test]
    fn source_pair_needs_both_devices() {
        let err = source_pair(&spec(&["DDDDD", "DBBBD", "DDDDD"])).unwrap_err();
        assert_eq!(err, "device 'A' has no segment");
    }
}
