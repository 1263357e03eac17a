use std::collections::BTreeSet;
use std::fs;
use std::path::Path;

use toml::{Table, Value};

use crate::compiler::compile;
use crate::geom::microns;
use crate::layout::Built;
use crate::device::{MimParams, MosParams, Passive, ResParams, MIM_MAX_UNITS, RES_MAX_SEGMENTS};
use crate::primitive::{array, ccpair, interdigitated, mirror, source_pair, PatternSpec};
use crate::tech::{
    res_high_po_model, MosType, GRID, KIT, MIM_MAX_SIDE, MIM_MIN_SIDE, RES_HIGH_PO_WIDTHS, RES_MIN_LENGTH,
};

const PRIMITIVES: [&str; 5] = ["ccpair", "mirror", "idpair", "array", "sourcepair"];
const CELL_KEYS: [&str; 6] = ["primitive", "device", "w", "l", "fingers", "pattern"];

/// One cell of a description, checked and ready to compile.
#[derive(Clone, Debug)]
pub struct CellSpec {
    pub primitive: String,
    pub pattern: PatternSpec,
}

/// A cell of a description: a matched group or a passive device.
#[derive(Clone, Debug)]
pub enum Entry {
    Group(CellSpec),
    Passive(Passive),
}

pub(crate) fn field_error(file: &str, field: &str, reason: impl AsRef<str>) -> String {
    format!("{}: {}: {}", file, field, reason.as_ref())
}

/// A length in um as written, turned into nm on the 5 nm grid.
pub(crate) fn length_nm(file: &str, field: &str, value: &Value) -> Result<i64, String> {
    let um = match value {
        Value::Float(number) => *number,
        Value::Integer(number) => *number as f64,
        other => return Err(field_error(file, field, format!("must be a length in um, found {}", other.type_str()))),
    };
    if !um.is_finite() || um <= 0.0 {
        return Err(field_error(file, field, format!("must be a positive length, found {}", um)));
    }
    let nm = um * 1000.0;
    let whole = nm.round();
    if (nm - whole).abs() > 1e-6 || (whole as i64) % GRID != 0 {
        return Err(field_error(file, field, format!("{} um is off the {} nm grid", um, GRID)));
    }
    Ok(whole as i64)
}

pub(crate) fn required<'a>(file: &str, field: &str, table: &'a Table, key: &str) -> Result<&'a Value, String> {
    table.get(key).ok_or_else(|| field_error(file, &format!("{}.{}", field, key), "missing"))
}

pub(crate) fn text<'a>(file: &str, field: &str, value: &'a Value) -> Result<&'a str, String> {
    value
        .as_str()
        .ok_or_else(|| field_error(file, field, format!("must be a string, found {}", value.type_str())))
}

/// A length that must reach the kit's minimum.
fn at_least(file: &str, name: &str, value: i64, minimum: (i64, &str), what: &str) -> Result<i64, String> {
    let (least, rule) = minimum;
    if value < least {
        return Err(field_error(
            file,
            name,
            format!("{} nm is below the minimum {} of {} nm ({})", value, what, least, rule),
        ));
    }
    Ok(value)
}

/// A required length that must reach the kit's minimum.
fn sized(file: &str, field: &str, table: &Table, key: &str, minimum: (i64, &str), what: &str) -> Result<i64, String> {
    let name = format!("{}.{}", field, key);
    at_least(file, &name, length_nm(file, &name, required(file, field, table, key)?)?, minimum, what)
}

fn mos_type(file: &str, field: &str, device: &str) -> Result<MosType, String> {
    MosType::from_name(device).ok_or_else(|| {
        let known: Vec<&str> = MosType::ALL.iter().map(|kind| kind.name()).collect();
        field_error(file, field, format!("unknown device '{}' (known: {})", device, known.join(", ")))
    })
}

/// A size that the kit models, where it models only fixed bins. `field` names the cell, whose
/// `w` or `l` is blamed: `l` when no bin has that length, else `w`.
fn in_bins(file: &str, field: &str, kind: MosType, w: i64, l: i64) -> Result<(), String> {
    let Some(bins) = kind.bins() else {
        return Ok(());
    };
    if bins.contains(&(w, l)) {
        return Ok(());
    }
    let key = if bins.iter().any(|(_, length)| *length == l) { "w" } else { "l" };
    let listed: Vec<String> = bins.iter().map(|(width, length)| format!("{}/{}", microns(*width), microns(*length))).collect();
    Err(field_error(
        file,
        &if field.is_empty() { key.to_string() } else { format!("{}.{}", field, key) },
        format!(
            "W {} um and L {} um is no bin of the kit's model for {}, which holds W/L in um of {} only",
            microns(w),
            microns(l),
            kind.name(),
            listed.join(", ")
        ),
    ))
}

fn fingers_error(file: &str, field: &str, found: impl std::fmt::Display) -> String {
    field_error(file, field, format!("must be a whole number from 1 to 64, found {}", found))
}

/// One MOS segment from the command line (`lattice junctions`), held to the rules of a cell
/// description. `source` names where the arguments came from in errors.
pub fn segment(source: &str, device: &str, w: &str, l: &str, fingers: &str) -> Result<MosParams, String> {
    let kind = mos_type(source, "device", device)?;
    let length = |name: &str, text: &str, minimum: (i64, &str), what: &str| -> Result<i64, String> {
        let um: f64 = text
            .parse()
            .map_err(|_| field_error(source, name, format!("must be a length in um, found '{}'", text)))?;
        at_least(source, name, length_nm(source, name, &Value::Float(um))?, minimum, what)
    };
    let w = length("w", w, kind.min_width(), "transistor width")?;
    let l = length("l", l, kind.min_length(), &format!("gate length for {}", kind.name()))?;
    in_bins(source, "", kind, w, l)?;
    let fingers = fingers
        .parse::<i64>()
        .ok()
        .filter(|count| (1..=64).contains(count))
        .ok_or_else(|| fingers_error(source, "fingers", format!("'{}'", fingers)))?;
    Ok(MosParams { kind, w, l, fingers })
}

fn parse_cell(file: &str, index: usize, value: &Value) -> Result<CellSpec, String> {
    let field = format!("cell[{}]", index);
    let table = value
        .as_table()
        .ok_or_else(|| field_error(file, &field, "must be a table"))?;
    for key in table.keys() {
        if !CELL_KEYS.contains(&key.as_str()) {
            return Err(field_error(file, &format!("{}.{}", field, key), "unknown field"));
        }
    }

    let primitive = text(file, &format!("{}.primitive", field), required(file, &field, table, "primitive")?)?;
    if !PRIMITIVES.contains(&primitive) {
        let known: Vec<&str> = PRIMITIVES.iter().chain(PASSIVES.iter()).copied().collect();
        return Err(field_error(
            file,
            &format!("{}.primitive", field),
            format!("unknown primitive '{}' (known: {})", primitive, known.join(", ")),
        ));
    }

    let device_field = format!("{}.device", field);
    let device = text(file, &device_field, required(file, &field, table, "device")?)?;
    let kind = mos_type(file, &device_field, device)?;

    let w = sized(file, &field, table, "w", kind.min_width(), "transistor width")?;
    let l = sized(file, &field, table, "l", kind.min_length(), &format!("gate length for {}", kind.name()))?;
    in_bins(file, &field, kind, w, l)?;

    let fingers_field = format!("{}.fingers", field);
    let fingers = match table.get("fingers") {
        None => 1,
        Some(Value::Integer(count)) if *count >= 1 && *count <= 64 => *count,
        Some(other) => return Err(fingers_error(file, &fingers_field, other)),
    };

    let pattern_field = format!("{}.pattern", field);
    let rows = required(file, &field, table, "pattern")?
        .as_array()
        .ok_or_else(|| field_error(file, &pattern_field, "must be a list of rows, top row first"))?
        .iter()
        .enumerate()
        .map(|(row, value)| text(file, &format!("{}[{}]", pattern_field, row), value).map(str::to_string))
        .collect::<Result<Vec<String>, String>>()?;

    let pattern = PatternSpec {
        params: MosParams { kind, w, l, fingers },
        rows,
    };
    Ok(CellSpec {
        primitive: primitive.to_string(),
        pattern,
    })
}

// PASSIVES
const PASSIVES: [&str; 2] = ["mim", "poly_res"];
const MIM_KEYS: [&str; 5] = ["primitive", "w", "l", "rows", "columns"];
const RES_KEYS: [&str; 4] = ["primitive", "w", "l", "segments"];

/// A required whole count from 1 to `most`.
fn count(file: &str, field: &str, table: &Table, key: &str, most: i64) -> Result<i64, String> {
    let name = format!("{}.{}", field, key);
    match required(file, field, table, key)? {
        Value::Integer(count) if *count >= 1 && *count <= most => Ok(*count),
        other => Err(field_error(file, &name, format!("must be a whole number from 1 to {}, found {}", most, other))),
    }
}

/// A MIM unit plate's side, within the sides that the kit's generator draws.
fn plate_side(file: &str, field: &str, table: &Table, key: &str) -> Result<i64, String> {
    let side = sized(file, field, table, key, (MIM_MIN_SIDE, "wmin and lmin of the kit's MIM generator"), "MIM plate side")?;
    if side > MIM_MAX_SIDE {
        return Err(field_error(
            file,
            &format!("{}.{}", field, key),
            format!(
                "{} nm is above the maximum MIM plate side of {} nm (wmax and lmax of the kit's MIM generator)",
                side, MIM_MAX_SIDE
            ),
        ));
    }
    Ok(side)
}

fn parse_passive(file: &str, index: usize, primitive: &str, table: &Table) -> Result<Passive, String> {
    let field = format!("cell[{}]", index);
    let keys: &[&str] = if primitive == "mim" { &MIM_KEYS } else { &RES_KEYS };
    for key in table.keys() {
        if !keys.contains(&key.as_str()) {
            return Err(field_error(
                file,
                &format!("{}.{}", field, key),
                format!("unknown field for {} (known: {})", primitive, keys.join(", ")),
            ));
        }
    }

    if primitive == "mim" {
        return Ok(Passive::Mim(MimParams {
            w: plate_side(file, &field, table, "w")?,
            l: plate_side(file, &field, table, "l")?,
            rows: count(file, &field, table, "rows", MIM_MAX_UNITS)?,
            columns: count(file, &field, table, "columns", MIM_MAX_UNITS)?,
        }));
    }

    let width_field = format!("{}.w", field);
    let w = length_nm(file, &width_field, required(file, &field, table, "w")?)?;
    if res_high_po_model(w).is_none() {
        let widths: Vec<String> = RES_HIGH_PO_WIDTHS.iter().map(|(width, _)| format!("{}", *width as f64 / 1000.0)).collect();
        return Err(field_error(
            file,
            &width_field,
            format!("{} nm is not one of the kit's fixed widths for res_high_po ({} um)", w, widths.join(", ")),
        ));
    }
    Ok(Passive::Res(ResParams {
        w,
        l: sized(file, &field, table, "l", (RES_MIN_LENGTH, "P+ poly.1a between the contacts as Magic reads them"), "resistor length")?,
        segments: count(file, &field, table, "segments", RES_MAX_SEGMENTS)?,
    }))
}

pub(crate) fn parse_entry(file: &str, index: usize, value: &Value) -> Result<Entry, String> {
    match (value.as_table(), value.get("primitive").and_then(Value::as_str)) {
        (Some(table), Some(primitive)) if PASSIVES.contains(&primitive) => {
            parse_passive(file, index, primitive, table).map(Entry::Passive)
        }
        _ => parse_cell(file, index, value).map(Entry::Group),
    }
}

/// Reads a cell description. Every fault names the file, the field and the reason.
pub fn parse(file: &str, source: &str) -> Result<Vec<Entry>, String> {
    let table: Table = source
        .parse()
        .map_err(|err: toml::de::Error| format!("{}: not a readable cell description: {}", file, err.message()))?;
    for key in table.keys() {
        if key != "kit" && key != "cell" {
            return Err(field_error(file, key, "unknown field"));
        }
    }
    let kit = text(file, "kit", table.get("kit").ok_or_else(|| field_error(file, "kit", "missing"))?)?;
    if kit != KIT {
        return Err(field_error(file, "kit", format!("unknown kit '{}' (known: {})", kit, KIT)));
    }
    let cells = table
        .get("cell")
        .ok_or_else(|| field_error(file, "cell", "missing: no cell is described"))?
        .as_array()
        .ok_or_else(|| field_error(file, "cell", "must be an array of tables ([[cell]])"))?;
    if cells.is_empty() {
        return Err(field_error(file, "cell", "no cell is described"));
    }
    cells.iter().enumerate().map(|(index, value)| parse_entry(file, index, value)).collect()
}

/// Compiles one cell of a description.
pub fn build_entry(file: &str, index: usize, entry: &Entry) -> Result<Built, String> {
    match entry {
        Entry::Passive(passive) => {
            passive.build(file).map_err(|reason| field_error(file, &format!("cell[{}]", index), reason))
        }
        Entry::Group(spec) => {
            let field = format!("cell[{}].pattern", index);
            let group = match spec.primitive.as_str() {
                "ccpair" => ccpair(&spec.pattern),
                "mirror" => mirror(&spec.pattern),
                "idpair" => interdigitated(&spec.pattern),
                "array" => array(&spec.pattern),
                "sourcepair" => source_pair(&spec.pattern),
                other => Err(format!("unknown primitive '{}'", other)),
            }
            .map_err(|reason| field_error(file, &field, reason))?;
            compile(&group, file).map_err(|reason| field_error(file, &field, reason))
        }
    }
}

/// Reads, checks and compiles every cell of a description, writing nothing.
pub fn build(path: &Path) -> Result<Vec<Built>, String> {
    let file = path.display().to_string();
    let source = fs::read_to_string(path).map_err(|err| format!("{}: cannot read: {}", file, err))?;
    let specs = parse(&file, &source)?;
    let mut built = Vec::new();
    let mut names = BTreeSet::new();
    for (index, entry) in specs.iter().enumerate() {
        let item = build_entry(&file, index, entry)?;
        if !names.insert(item.cell.name.clone()) {
            return Err(field_error(&file, &format!("cell[{}]", index), format!("describes {} a second time", item.cell.name)));
        }
        built.push(item);
    }
    Ok(built)
}
