use std::fs;
use std::path::Path;

use toml::{Table, Value};

/// The reference's 100 mV floor on every |VEB|; a design under it is marked, not refused.
pub const VEB_FLOOR: f64 = 0.1;

const FIT_ITERATIONS: usize = 50;
const FIT_SETTLED_UM: f64 = 1e-9;

const SKY130_FIT: &str = include_str!("../fit/sky130.toml");

const PROCESS_KEYS: [&str; 10] = ["name", "un_cox", "up_cox", "vtn", "vtp", "lambda", "avtn0", "avtp0", "lmin", "lsf"];
const DESIGN_KEYS: [&str; 12] = ["name", "vdd", "vss", "veb1", "veb3", "veb5", "veb6", "it", "i2", "ibias", "a1", "a3"];

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Channel {
    N,
    P,
}

/// Square-law parameters of one device type at one length.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Law {
    pub u_cox: f64,  // A/V^2
    pub vt: f64,     // V, negative for p-channel
    pub lambda: f64, // 1/V
    pub avt: f64,    // V um, one device
}

#[derive(Clone, Debug)]
enum Model {
    Fixed { n: Law, p: Law },
    ByLength { n: Vec<(f64, Law)>, p: Vec<(f64, Law)> },
}

#[derive(Clone, Debug)]
pub struct Process {
    model: Model,
    pub lmin: f64, // um
    pub lsf: f64,
}

/// One row of the Design Region.
#[derive(Clone, Debug, PartialEq)]
pub struct Design {
    pub name: String,
    pub vdd: f64,
    pub vss: f64,
    pub veb1: f64,
    pub veb3: f64,
    pub veb5: f64,
    pub veb6: f64,
    pub it: f64,    // A
    pub i2: f64,    // A
    pub ibias: f64, // A
    pub a1: f64,    // um^2
    pub a3: f64,    // um^2
}

/// One row of the Performance Region and Device Geometries, M1 to M8 at index 0 to 7.
#[derive(Clone, Debug)]
pub struct Sized {
    pub design: Design,
    pub av_db: f64,
    pub vcm_min: f64,
    pub vcm_max: f64,
    pub vout_min: f64,
    pub vout_max: f64,
    pub power: f64,      // W
    pub vos_3sigma: f64, // V
    pub area: f64,       // um^2
    pub ratio: [f64; 8],
    pub w: [f64; 8], // um
    pub l: [f64; 8], // um
    pub notes: Vec<String>,
}

impl Process {
    /// Parameters of a device type at length `l` um, and whether `l` lies outside the fitted lengths.
    pub fn law(&self, channel: Channel, l: f64) -> (Law, bool) {
        match &self.model {
            Model::Fixed { n, p } => (if channel == Channel::N { *n } else { *p }, false),
            Model::ByLength { n, p } => interpolate(if channel == Channel::N { n } else { p }, l),
        }
    }
}

/// Linear in ln(L) between fitted lengths, held at the end values outside them.
fn interpolate(points: &[(f64, Law)], l: f64) -> (Law, bool) {
    let first = points[0];
    let last = points[points.len() - 1];
    if l <= first.0 {
        return (first.1, l < first.0 * (1.0 - 1e-9));
    }
    if l >= last.0 {
        return (last.1, l > last.0 * (1.0 + 1e-9));
    }
    let upper = points.iter().position(|(length, _)| *length >= l).unwrap();
    let (l0, a) = points[upper - 1];
    let (l1, b) = points[upper];
    let t = (l.ln() - l0.ln()) / (l1.ln() - l0.ln());
    let mix = |x: f64, y: f64| x + t * (y - x);
    let law = Law {
        u_cox: mix(a.u_cox, b.u_cox),
        vt: mix(a.vt, b.vt),
        lambda: mix(a.lambda, b.lambda),
        avt: mix(a.avt, b.avt),
    };
    (law, false)
}

// DEVICES

const CHANNEL: [Channel; 8] = [
    Channel::N,
    Channel::N,
    Channel::P,
    Channel::P,
    Channel::P,
    Channel::N,
    Channel::N,
    Channel::N,
];

/// Drain current and |VEB| of M1 to M8.
fn bias(design: &Design) -> [(f64, f64); 8] {
    let half = design.it / 2.0;
    [
        (half, design.veb1),
        (half, design.veb1),
        (half, design.veb3),
        (half, design.veb3),
        (design.i2, design.veb5),
        (design.i2, design.veb6),
        (design.it, design.veb6),
        (design.ibias, design.veb6),
    ]
}

fn ratio_of(law: &Law, current: f64, veb: f64) -> f64 {
    2.0 * current / (law.u_cox * veb * veb)
}

/// Sizes one design by the reference's Design Strategy, steps 5 to 9.
pub fn size(process: &Process, design: &Design) -> Result<Sized, String> {
    let bias = bias(design);
    let mut ratio = [0.0; 8];
    let mut w = [0.0; 8];
    let mut l = [0.0; 8];
    let mut laws = [Law { u_cox: 0.0, vt: 0.0, lambda: 0.0, avt: 0.0 }; 8];
    let mut notes = Vec::new();
    let scaled = process.lsf * process.lmin;

    for device in 0..8 {
        let (current, veb) = bias[device];
        let area = match device {
            0 | 1 => Some(design.a1),
            2 | 3 => Some(design.a3),
            _ => None,
        };
        let mut length = scaled;
        let (mut law, mut outside) = process.law(CHANNEL[device], length);
        let mut r = ratio_of(&law, current, veb);

        // Area-critical devices: L = sqrt(A/r), refitted while the law moves with L
        if let Some(area) = area {
            let mut settled = false;
            for _ in 0..FIT_ITERATIONS {
                let next = (area / r).sqrt();
                let moved = (next - length).abs();
                length = next;
                (law, outside) = process.law(CHANNEL[device], length);
                r = ratio_of(&law, current, veb);
                if moved < FIT_SETTLED_UM {
                    settled = true;
                    break;
                }
            }
            if !settled {
                return Err(format!(
                    "design {}: L of M{} did not settle in {} steps",
                    design.name,
                    device + 1,
                    FIT_ITERATIONS
                ));
            }
            w[device] = (area * r).sqrt();
        } else {
            w[device] = r * length;
        }
        ratio[device] = r;
        l[device] = length;
        laws[device] = law;
        if outside {
            notes.push(format!("l{}_outside_fit", device + 1));
        }
        if length < process.lmin * (1.0 - 1e-9) {
            notes.push(format!("l{}<lmin", device + 1));
        }
    }

    for (field, veb) in [("veb1", design.veb1), ("veb3", design.veb3), ("veb5", design.veb5), ("veb6", design.veb6)] {
        if veb < VEB_FLOOR {
            notes.push(format!("{}<100mV", field));
        }
    }

    // Performance Region
    let stage1 = 2.0 / (design.veb1 * (laws[1].lambda + laws[3].lambda));
    let stage2 = 2.0 / (design.veb5 * (laws[4].lambda + laws[5].lambda));
    let av_db = 20.0 * (stage1 * stage2).log10();
    let vtn1 = laws[0].vt;
    let vtp3 = laws[2].vt.abs();
    let vcm_max = design.vdd - vtp3 - design.veb3 + vtn1;
    let vcm_min = design.vss + design.veb6 + design.veb1 + vtn1;
    let vout_max = design.vdd - design.veb5;
    let vout_min = design.vss + design.veb6;
    let power = (design.vdd - design.vss) * (design.it + design.i2 + design.ibias);
    let gain_ratio = design.veb1 / design.veb3;
    let variance = 2.0 * (laws[0].avt.powi(2) / design.a1 + laws[2].avt.powi(2) / design.a3 * gain_ratio.powi(2));
    let vos_3sigma = 3.0 * variance.sqrt();
    let area = (0..8).map(|device| w[device] * l[device]).sum();

    Ok(Sized {
        design: design.clone(),
        av_db,
        vcm_min,
        vcm_max,
        vout_min,
        vout_max,
        power,
        vos_3sigma,
        area,
        ratio,
        w,
        l,
        notes,
    })
}

// DESIGN FILE

fn field_error(file: &str, field: &str, reason: impl AsRef<str>) -> String {
    format!("{}: {}: {}", file, field, reason.as_ref())
}

fn unknown_keys(file: &str, field: &str, table: &Table, known: &[&str]) -> Result<(), String> {
    match table.keys().find(|key| !known.contains(&key.as_str())) {
        Some(key) => Err(field_error(file, &format!("{}.{}", field, key), "unknown field")),
        None => Ok(()),
    }
}

fn real(file: &str, field: &str, table: &Table, key: &str) -> Result<f64, String> {
    let name = format!("{}.{}", field, key);
    let value = match table.get(key) {
        Some(Value::Float(number)) => *number,
        Some(Value::Integer(number)) => *number as f64,
        Some(other) => return Err(field_error(file, &name, format!("must be a number, found {}", other.type_str()))),
        None => return Err(field_error(file, &name, "missing")),
    };
    if !value.is_finite() {
        return Err(field_error(file, &name, "must be finite"));
    }
    Ok(value)
}

fn positive(file: &str, field: &str, table: &Table, key: &str) -> Result<f64, String> {
    let value = real(file, field, table, key)?;
    if value <= 0.0 {
        return Err(field_error(file, &format!("{}.{}", field, key), format!("must be positive, found {}", value)));
    }
    Ok(value)
}

fn signed(file: &str, field: &str, table: &Table, key: &str, channel: Channel) -> Result<f64, String> {
    let value = real(file, field, table, key)?;
    let (good, sign) = match channel {
        Channel::N => (value > 0.0, "positive"),
        Channel::P => (value < 0.0, "negative"),
    };
    if !good {
        return Err(field_error(file, &format!("{}.{}", field, key), format!("must be {}, found {}", sign, value)));
    }
    Ok(value)
}

fn parse_process(file: &str, table: &Table) -> Result<Process, String> {
    unknown_keys(file, "process", table, &PROCESS_KEYS)?;
    let lmin = positive(file, "process", table, "lmin")?;
    let lsf = positive(file, "process", table, "lsf")?;
    match table.get("name") {
        Some(value) => {
            let name = value
                .as_str()
                .ok_or_else(|| field_error(file, "process.name", format!("must be a string, found {}", value.type_str())))?;
            if name != "sky130" {
                return Err(field_error(
                    file,
                    "process.name",
                    format!("unknown process {} (known: sky130, or give the model parameters in place of a name)", name),
                ));
            }
            if let Some(key) = PROCESS_KEYS[1..8].iter().find(|key| table.contains_key(**key)) {
                return Err(field_error(file, &format!("process.{}", key), "given together with a named process"));
            }
            let model = fitted(SKY130_FIT, "fit/sky130.toml")?;
            Ok(Process { model, lmin, lsf })
        }
        None => {
            let lambda = positive(file, "process", table, "lambda")?;
            let n = Law {
                u_cox: positive(file, "process", table, "un_cox")?,
                vt: signed(file, "process", table, "vtn", Channel::N)?,
                lambda,
                avt: positive(file, "process", table, "avtn0")?,
            };
            let p = Law {
                u_cox: positive(file, "process", table, "up_cox")?,
                vt: signed(file, "process", table, "vtp", Channel::P)?,
                lambda,
                avt: positive(file, "process", table, "avtp0")?,
            };
            Ok(Process { model: Model::Fixed { n, p }, lmin, lsf })
        }
    }
}

/// The committed SKY130 fit: one [[fit]] per device type and length.
fn fitted(text: &str, file: &str) -> Result<Model, String> {
    let table: Table = text.parse().map_err(|error| format!("{}: not TOML: {}", file, error))?;
    let entries = table
        .get("fit")
        .and_then(Value::as_array)
        .ok_or_else(|| field_error(file, "fit", "missing"))?;
    let mut n = Vec::new();
    let mut p = Vec::new();
    for (index, entry) in entries.iter().enumerate() {
        let field = format!("fit[{}]", index);
        let entry = entry.as_table().ok_or_else(|| field_error(file, &field, "must be a table"))?;
        let channel = match entry.get("type").and_then(Value::as_str) {
            Some("n") => Channel::N,
            Some("p") => Channel::P,
            _ => return Err(field_error(file, &format!("{}.type", field), "must be \"n\" or \"p\"")),
        };
        let l = positive(file, &field, entry, "l")?;
        let law = Law {
            u_cox: positive(file, &field, entry, "u_cox")?,
            vt: signed(file, &field, entry, "vt", channel)?,
            lambda: positive(file, &field, entry, "lambda")?,
            avt: positive(file, &field, entry, "avt")?,
        };
        let list = if channel == Channel::N { &mut n } else { &mut p };
        if list.last().is_some_and(|(previous, _)| *previous >= l) {
            return Err(field_error(file, &format!("{}.l", field), "lengths must ascend"));
        }
        list.push((l, law));
    }
    if n.is_empty() || p.is_empty() {
        return Err(field_error(file, "fit", "needs both device types"));
    }
    Ok(Model::ByLength { n, p })
}

fn parse_design(file: &str, index: usize, value: &Value) -> Result<Design, String> {
    let field = format!("design[{}]", index);
    let table = value.as_table().ok_or_else(|| field_error(file, &field, "must be a table"))?;
    unknown_keys(file, &field, table, &DESIGN_KEYS)?;
    let name = match table.get("name") {
        Some(Value::String(name)) => name.clone(),
        Some(other) => {
            return Err(field_error(file, &format!("{}.name", field), format!("must be a string, found {}", other.type_str())))
        }
        None => (index + 1).to_string(),
    };
    let design = Design {
        name,
        vdd: real(file, &field, table, "vdd")?,
        vss: real(file, &field, table, "vss")?,
        veb1: positive(file, &field, table, "veb1")?,
        veb3: positive(file, &field, table, "veb3")?,
        veb5: positive(file, &field, table, "veb5")?,
        veb6: positive(file, &field, table, "veb6")?,
        it: positive(file, &field, table, "it")?,
        i2: positive(file, &field, table, "i2")?,
        ibias: positive(file, &field, table, "ibias")?,
        a1: positive(file, &field, table, "a1")?,
        a3: positive(file, &field, table, "a3")?,
    };
    if design.vdd <= design.vss {
        return Err(field_error(file, &format!("{}.vdd", field), "must be above vss"));
    }
    Ok(design)
}

/// Reads a design file: one [process] and one or more [[design]] rows.
pub fn read(path: &Path) -> Result<(Process, Vec<Design>), String> {
    let file = path.display().to_string();
    let text = fs::read_to_string(path).map_err(|error| format!("{}: {}", file, error))?;
    parse(&text, &file)
}

/// Parses the text of a design file; `file` names it in errors.
pub fn parse(text: &str, file: &str) -> Result<(Process, Vec<Design>), String> {
    let file = file.to_string();
    let table: Table = text.parse().map_err(|error| format!("{}: not TOML: {}", file, error))?;
    unknown_keys(&file, "file", &table, &["process", "design"])?;
    let process = table
        .get("process")
        .ok_or_else(|| field_error(&file, "process", "missing"))?
        .as_table()
        .ok_or_else(|| field_error(&file, "process", "must be a table"))?;
    let process = parse_process(&file, process)?;
    let designs = table
        .get("design")
        .ok_or_else(|| field_error(&file, "design", "missing"))?
        .as_array()
        .ok_or_else(|| field_error(&file, "design", "must be an array of tables ([[design]])"))?;
    if designs.is_empty() {
        return Err(field_error(&file, "design", "holds no designs"));
    }
    let designs = designs
        .iter()
        .enumerate()
        .map(|(index, value)| parse_design(&file, index, value))
        .collect::<Result<Vec<_>, _>>()?;
    Ok((process, designs))
}

// TABLE

/// Column names of the printed table, in the spreadsheet's order.
pub fn columns() -> Vec<String> {
    let mut names: Vec<String> = [
        "design", "veb1", "veb3", "veb5", "veb6", "it_ua", "i2_ua", "ibias_ua", "a1", "a3", "av_db", "vcm_min",
        "vcm_max", "vout_min", "vout_max", "power_uw", "vos_3sigma_mv", "area_um2",
    ]
    .iter()
    .map(|name| name.to_string())
    .collect();
    for prefix in ["r", "w", "l"] {
        names.extend((1..=8).map(|device| format!("{}{}", prefix, device)));
    }
    names.push("notes".to_string());
    names
}

fn cells(row: &Sized) -> Vec<String> {
    let design = &row.design;
    let mut cells = vec![design.name.clone()];
    cells.extend([design.veb1, design.veb3, design.veb5, design.veb6].iter().map(|value| format!("{:.3}", value)));
    cells.extend([design.it, design.i2, design.ibias].iter().map(|value| format!("{:.3}", value * 1e6)));
    cells.extend([design.a1, design.a3].iter().map(|value| format!("{:.1}", value)));
    cells.push(format!("{:.2}", row.av_db));
    cells.extend([row.vcm_min, row.vcm_max, row.vout_min, row.vout_max].iter().map(|value| format!("{:.3}", value)));
    cells.push(format!("{:.2}", row.power * 1e6));
    cells.push(format!("{:.3}", row.vos_3sigma * 1e3));
    cells.push(format!("{:.1}", row.area));
    cells.extend(row.ratio.iter().map(|value| format!("{:.2}", value)));
    cells.extend(row.w.iter().chain(row.l.iter()).map(|value| format!("{:.3}", value)));
    cells.push(if row.notes.is_empty() { "-".to_string() } else { row.notes.join(",") });
    cells
}

/// The sizing table, one line per design, columns aligned.
pub fn table(rows: &[Sized]) -> String {
    let mut lines = vec![columns()];
    lines.extend(rows.iter().map(cells));
    let widths: Vec<usize> = (0..lines[0].len())
        .map(|column| lines.iter().map(|line| line[column].len()).max().unwrap_or(0))
        .collect();
    let mut out = String::new();
    for line in &lines {
        let padded: Vec<String> = line
            .iter()
            .zip(&widths)
            .map(|(cell, width)| format!("{:>width$}", cell, width = width))
            .collect();
        out.push_str(padded.join("  ").trim_end());
        out.push('\n');
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    const TWO_POINTS: &str = r#"
[[fit]]
type = "n"
l = 0.5
u_cox = 2.0e-4
vt = 0.5
lambda = 0.2
avt = 6e-3
[[fit]]
type = "n"
l = 2.0
u_cox = 1.0e-4
vt = 0.4
lambda = 0.1
avt = 4e-3
[[fit]]
type = "p"
l = 1.0
u_cox = 3.0e-5
vt = -0.4
lambda = 0.1
avt = 1e-2
"#;

    fn process() -> Process {
        Process { model: fitted(TWO_POINTS, "two").unwrap(), lmin: 0.35, lsf: 4.0 }
    }

    #[test]
    fn law_is_linear_in_log_length() {
        let process = process();
        // 1 um is halfway between 0.5 and 2 um in ln(L)
        let (law, outside) = process.law(Channel::N, 1.0);
        assert!(!outside);
        assert!((law.u_cox - 1.5e-4).abs() < 1e-12 && (law.vt - 0.45).abs() < 1e-12);
        assert!((law.lambda - 0.15).abs() < 1e-12 && (law.avt - 5e-3).abs() < 1e-12);
        assert_eq!(process.law(Channel::N, 0.5), (process.law(Channel::N, 0.5).0, false));
        assert_eq!(process.law(Channel::N, 2.0).0.vt, 0.4);
    }

    #[test]
    fn law_outside_the_fit_holds_the_end_value_and_says_so() {
        let process = process();
        let (short, outside) = process.law(Channel::N, 0.4);
        assert!(outside && short.vt == 0.5);
        let (long, outside) = process.law(Channel::N, 2.5);
        assert!(outside && long.vt == 0.4);
        let (single, outside) = process.law(Channel::P, 3.0);
        assert!(outside && single.vt == -0.4);
    }

    #[test]
    fn bad_fit_tables_fail() {
        let descending = TWO_POINTS.replacen("l = 2.0", "l = 0.4", 1);
        assert!(fitted(&descending, "f").unwrap_err().contains("fit[1].l: lengths must ascend"));
        let untyped = TWO_POINTS.replacen("type = \"p\"", "type = \"q\"", 1);
        assert!(fitted(&untyped, "f").unwrap_err().contains("fit[2].type"));
        let positive_p = TWO_POINTS.replacen("vt = -0.4", "vt = 0.4", 1);
        assert!(fitted(&positive_p, "f").unwrap_err().contains("fit[2].vt: must be negative"));
        let only_n = &TWO_POINTS[..TWO_POINTS.find("[[fit]]\ntype = \"p\"").unwrap()];
        assert!(fitted(only_n, "f").unwrap_err().contains("needs both device types"));
        assert!(fitted("fit = [", "f").unwrap_err().contains("not TOML"));
        assert!(fitted(SKY130_FIT, "fit/sky130.toml").is_ok());
    }
}
