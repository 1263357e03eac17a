use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::Path;

use toml::{Table, Value};

use crate::description::{build_entry, field_error, length_nm, parse_entry, required, text, Entry};
use crate::device::{Passive, STRAP_WIDTH};
use crate::geom::{microns, Point, Rect};
use crate::layout::{Built, Cell, Instance, Label, PortUse};
use crate::tech::*;

// ROUTING RULES
/// A channel track: via2 with its via2.4 enclosure across, which also holds a via1.
pub const TRACK_WIDTH: i64 = VIA2_SIZE + 2 * MET2_VIA2_ENCLOSURE;
/// Two met1 stubs that land on neighbouring tracks from opposite sides keep m1.2 apart.
pub const TRACK_PITCH: i64 = 2 * VIA1_REACH + MET1_SPACE;
/// From a channel's edge to the edge of its outermost track.
pub const CHANNEL_MARGIN: i64 = 300;
pub const STUB1_WIDTH: i64 = STRAP_WIDTH;
pub const STUB3_WIDTH: i64 = VIA2_SIZE + 2 * MET3_VIA2_ENCLOSURE;
/// How far a met1 stub runs past the centre of its via1 (via.5a).
pub const VIA1_REACH: i64 = VIA1_SIZE / 2 + MET1_VIA1_ENCLOSURE_ONE;
/// How far a met3 stub runs past the centre of its via2 (via2.5).
pub const VIA2_REACH: i64 = VIA2_SIZE / 2 + MET3_VIA2_ENCLOSURE_ONE;
/// How far a track runs past its outermost via (via2.4a).
pub const TRACK_END: i64 = VIA2_SIZE / 2 + MET2_VIA2_ENCLOSURE_ONE;
/// Met2 pad of a via stack, which holds via1 and via2 with the wider enclosure on every side.
pub const STACK_MET2: i64 = VIA2_SIZE + 2 * MET2_VIA2_ENCLOSURE_ONE;
/// Met3 pad of a via stack, square and of m3.6's area.
pub const STACK_MET3: i64 = 490;
/// Via stacks on a ring keep this far from the ring's corners and from each other.
pub const STACK_MARGIN: i64 = 1000;
pub const STACK_STEP: i64 = 5000;
/// Met4 tab from a MIM's top plate to its met3 landing.
pub const TAB_WIDTH: i64 = 400;
/// Edge pins are this long.
pub const PIN_LENGTH: i64 = 1000;

const BLOCK_KEYS: [&str; 8] = ["kit", "block", "ports", "channel", "cell", "riser", "strap", "pin"];
const PLACE_KEYS: [&str; 5] = ["name", "at", "exit", "devices", "instance"];

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Side {
    Up,
    Down,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Kind {
    Mos,
    Res,
    Mim,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
enum StubLayer {
    Met1,
    Met3,
}

impl StubLayer {
    fn width(self) -> i64 {
        match self {
            StubLayer::Met1 => STUB1_WIDTH,
            StubLayer::Met3 => STUB3_WIDTH,
        }
    }

    fn space(self) -> i64 {
        match self {
            StubLayer::Met1 => MET1_SPACE,
            StubLayer::Met3 => MET3_SPACE,
        }
    }

    fn reach(self) -> i64 {
        match self {
            StubLayer::Met1 => VIA1_REACH,
            StubLayer::Met3 => VIA2_REACH,
        }
    }

    /// Fewest tracks between two stubs that come from opposite sides at one place.
    fn tracks_apart(self) -> i64 {
        let mut tracks = 1;
        while tracks * TRACK_PITCH - 2 * self.reach() < self.space() {
            tracks += 1;
        }
        tracks
    }
}

/// A cell as the block places it.
struct Placed {
    name: String,
    built: Built,
    at: Point,
    exit: Side,
    kind: Kind,
    rail: Option<String>,
    /// Block net of each port, filled from the net list.
    nets: BTreeMap<String, String>,
    /// Port of each schematic terminal that the cell draws ("XM1.D" -> "DA").
    terminals: BTreeMap<String, String>,
}

impl Placed {
    fn bbox(&self) -> Rect {
        self.built.cell.bbox().translate(self.at.x, self.at.y)
    }

    fn pins_of(&self, port: &str) -> Vec<Rect> {
        self.built
            .cell
            .pins
            .iter()
            .filter(|pin| pin.net == port)
            .map(|pin| pin.rect.translate(self.at.x, self.at.y))
            .collect()
    }
}

struct Channel {
    y0: i64,
    y1: i64,
}

struct Riser {
    net: String,
    x: i64,
}

struct Strap {
    net: String,
    rect: Rect,
}

struct EdgePin {
    net: String,
    channel: usize,
    left: bool,
}

/// A read block description.
struct Description {
    file: String,
    name: String,
    ports: Vec<String>,
    channels: Vec<Channel>,
    cells: Vec<Placed>,
    risers: Vec<Riser>,
    straps: Vec<Strap>,
    pins: Vec<EdgePin>,
    nets: BTreeMap<String, Vec<String>>,
}

/// A stub that reaches a channel from a cell or a riser.
#[derive(Clone, Debug)]
struct Stub {
    piece: String,
    x: i64,
    from_below: bool,
    layer: StubLayer,
    /// Where the stub leaves its pin, or None for a riser, which is drawn whole.
    start: Option<i64>,
    owner: String,
    /// The placed cell that the stub leaves, which its path may cross.
    cell: Option<String>,
}

/// A routed shape and the net it carries, for the short check.
struct Routed {
    layer: Layer,
    rect: Rect,
    net: String,
    what: String,
}

/// The finished block and the cells that it places.
pub struct BlockBuilt {
    pub top: Built,
    pub children: Vec<Built>,
    /// The block with every placed cell's shapes copied in, for its LEF.
    pub flat: Cell,
}

// READ
fn point_um(file: &str, field: &str, value: &Value) -> Result<Point, String> {
    let pair = value
        .as_array()
        .filter(|pair| pair.len() == 2)
        .ok_or_else(|| field_error(file, field, "must be [x, y] in um"))?;
    Ok(Point::new(
        coordinate_um(file, &format!("{}.x", field), &pair[0])?,
        coordinate_um(file, &format!("{}.y", field), &pair[1])?,
    ))
}

fn coordinate_um(file: &str, field: &str, value: &Value) -> Result<i64, String> {
    let um = match value {
        Value::Float(number) => *number,
        Value::Integer(number) => *number as f64,
        other => return Err(field_error(file, field, format!("must be um, found {}", other.type_str()))),
    };
    if um == 0.0 {
        return Ok(0);
    }
    let sign = if um < 0.0 { -1 } else { 1 };
    Ok(sign * length_nm(file, field, &Value::Float(um.abs()))?)
}

fn table_of<'a>(file: &str, field: &str, value: &'a Value) -> Result<&'a Table, String> {
    value.as_table().ok_or_else(|| field_error(file, field, "must be a table"))
}

fn array_of<'a>(file: &str, table: &'a Table, key: &str) -> Result<&'a [Value], String> {
    match table.get(key) {
        None => Ok(&[]),
        Some(value) => value
            .as_array()
            .map(|array| array.as_slice())
            .ok_or_else(|| field_error(file, key, format!("must be an array of tables ([[{}]])", key))),
    }
}

fn strings(file: &str, field: &str, value: &Value) -> Result<Vec<String>, String> {
    value
        .as_array()
        .ok_or_else(|| field_error(file, field, "must be a list of strings"))?
        .iter()
        .enumerate()
        .map(|(index, item)| text(file, &format!("{}[{}]", field, index), item).map(str::to_string))
        .collect()
}

fn read_cell(file: &str, index: usize, value: &Value) -> Result<Placed, String> {
    let field = format!("cell[{}]", index);
    let table = table_of(file, &field, value)?;
    let name = text(file, &format!("{}.name", field), required(file, &field, table, "name")?)?.to_string();
    let at = point_um(file, &format!("{}.at", field), required(file, &field, table, "at")?)?;
    let exit = match text(file, &format!("{}.exit", field), required(file, &field, table, "exit")?)? {
        "up" => Side::Up,
        "down" => Side::Down,
        other => return Err(field_error(file, &format!("{}.exit", field), format!("must be up or down, found '{}'", other))),
    };

    let mut entry_table = table.clone();
    for key in PLACE_KEYS {
        entry_table.remove(key);
    }
    let entry = parse_entry(file, index, &Value::Table(entry_table))?;
    let built = build_entry(file, index, &entry)?;

    let rail = built
        .cell
        .ports
        .iter()
        .find(|(_, port_use)| *port_use != PortUse::Signal)
        .map(|(port, _)| port.clone());
    let mut terminals = BTreeMap::new();
    let ports: Vec<&str> = built.cell.ports.iter().map(|(port, _)| port.as_str()).collect();
    let kind = match &entry {
        Entry::Group(spec) => {
            if table.contains_key("instance") {
                return Err(field_error(file, &format!("{}.instance", field), "a transistor group names its devices in devices"));
            }
            let devices = table_of(file, &format!("{}.devices", field), required(file, &field, table, "devices")?)?;
            let letters: BTreeSet<char> = spec.pattern.rows.iter().flat_map(|row| row.chars()).filter(|letter| *letter != 'D').collect();
            for (letter, device) in devices {
                let device_field = format!("{}.devices.{}", field, letter);
                let mut chars = letter.chars();
                let (Some(letter_char), None) = (chars.next(), chars.next()) else {
                    return Err(field_error(file, &device_field, "must be one pattern letter"));
                };
                if !letters.contains(&letter_char) {
                    return Err(field_error(file, &device_field, format!("the pattern has no letter {}", letter)));
                }
                let device = text(file, &device_field, device)?;
                for terminal in ["D", "G", "S"] {
                    let own = format!("{}{}", terminal, letter);
                    let port = if ports.contains(&own.as_str()) {
                        own
                    } else if ports.contains(&terminal) {
                        terminal.to_string()
                    } else if let (Some(rail), "S") = (rail.as_ref(), terminal) {
                        rail.clone()
                    } else {
                        return Err(field_error(file, &device_field, format!("cell {} has no port for {}.{}", built.cell.name, device, terminal)));
                    };
                    terminals.insert(format!("{}.{}", device, terminal), port);
                }
            }
            for letter in letters {
                if !devices.contains_key(&letter.to_string()) {
                    return Err(field_error(file, &format!("{}.devices", field), format!("letter {} names no device", letter)));
                }
            }
            Kind::Mos
        }
        Entry::Passive(passive) => {
            if table.contains_key("devices") {
                return Err(field_error(file, &format!("{}.devices", field), "a passive device is named by instance"));
            }
            let device = text(file, &format!("{}.instance", field), required(file, &field, table, "instance")?)?;
            for (port, port_use) in &built.cell.ports {
                if *port_use == PortUse::Signal {
                    terminals.insert(format!("{}.{}", device, port), port.clone());
                }
            }
            match passive {
                Passive::Mim(_) => Kind::Mim,
                Passive::Res(_) => Kind::Res,
            }
        }
    };
    Ok(Placed { name, built, at, exit, kind, rail, nets: BTreeMap::new(), terminals })
}

fn read(file: &str, source: &str) -> Result<Description, String> {
    let table: Table = source
        .parse()
        .map_err(|err: toml::de::Error| format!("{}: not a readable block description: {}", file, err.message()))?;
    for key in table.keys() {
        if !BLOCK_KEYS.contains(&key.as_str()) && key != "nets" {
            return Err(field_error(file, key, "unknown field"));
        }
    }
    let kit = text(file, "kit", table.get("kit").ok_or_else(|| field_error(file, "kit", "missing"))?)?;
    if kit != KIT {
        return Err(field_error(file, "kit", format!("unknown kit '{}' (known: {})", kit, KIT)));
    }
    let name = text(file, "block", required(file, "", &table, "block")?)?.to_string();
    let ports = strings(file, "ports", required(file, "", &table, "ports")?)?;

    let mut channels = Vec::new();
    for (index, value) in array_of(file, &table, "channel")?.iter().enumerate() {
        let field = format!("channel[{}]", index);
        let item = table_of(file, &field, value)?;
        let span = point_um(file, &format!("{}.y", field), required(file, &field, item, "y")?)?;
        if span.y <= span.x {
            return Err(field_error(file, &format!("{}.y", field), "must be [bottom, top] with top above bottom"));
        }
        channels.push(Channel { y0: span.x, y1: span.y });
    }
    channels.sort_by_key(|channel| channel.y0);

    let cells = array_of(file, &table, "cell")?
        .iter()
        .enumerate()
        .map(|(index, value)| read_cell(file, index, value))
        .collect::<Result<Vec<_>, _>>()?;
    let mut names = BTreeSet::new();
    for (index, placed) in cells.iter().enumerate() {
        if !names.insert(placed.name.clone()) {
            return Err(field_error(file, &format!("cell[{}].name", index), format!("{} is placed twice", placed.name)));
        }
    }
    if cells.is_empty() {
        return Err(field_error(file, "cell", "no cell is placed"));
    }

    let mut risers = Vec::new();
    for (index, value) in array_of(file, &table, "riser")?.iter().enumerate() {
        let field = format!("riser[{}]", index);
        let item = table_of(file, &field, value)?;
        risers.push(Riser {
            net: text(file, &format!("{}.net", field), required(file, &field, item, "net")?)?.to_string(),
            x: coordinate_um(file, &format!("{}.x", field), required(file, &field, item, "x")?)?,
        });
    }

    let mut straps = Vec::new();
    for (index, value) in array_of(file, &table, "strap")?.iter().enumerate() {
        let field = format!("strap[{}]", index);
        let item = table_of(file, &field, value)?;
        let corners = required(file, &field, item, "box")?
            .as_array()
            .filter(|corners| corners.len() == 4)
            .ok_or_else(|| field_error(file, &format!("{}.box", field), "must be [x0, y0, x1, y1] in um"))?;
        let mut numbers = Vec::new();
        for (position, value) in corners.iter().enumerate() {
            numbers.push(coordinate_um(file, &format!("{}.box[{}]", field, position), value)?);
        }
        let rect = Rect::new(numbers[0], numbers[1], numbers[2], numbers[3]);
        if rect.width().min(rect.height()) < MET4_WIDTH {
            return Err(field_error(file, &format!("{}.box", field), format!("is under the m4.1 width of {} um", microns(MET4_WIDTH))));
        }
        straps.push(Strap {
            net: text(file, &format!("{}.net", field), required(file, &field, item, "net")?)?.to_string(),
            rect,
        });
    }

    let mut pins = Vec::new();
    for (index, value) in array_of(file, &table, "pin")?.iter().enumerate() {
        let field = format!("pin[{}]", index);
        let item = table_of(file, &field, value)?;
        let channel = match required(file, &field, item, "channel")? {
            Value::Integer(number) if *number >= 0 && (*number as usize) < channels.len() => *number as usize,
            other => return Err(field_error(file, &format!("{}.channel", field), format!("must be a channel from 0 to {}, found {}", channels.len().saturating_sub(1), other))),
        };
        let left = match text(file, &format!("{}.side", field), required(file, &field, item, "side")?)? {
            "left" => true,
            "right" => false,
            other => return Err(field_error(file, &format!("{}.side", field), format!("must be left or right, found '{}'", other))),
        };
        pins.push(EdgePin {
            net: text(file, &format!("{}.net", field), required(file, &field, item, "net")?)?.to_string(),
            channel,
            left,
        });
    }

    let mut nets = BTreeMap::new();
    let net_table = table_of(file, "nets", required(file, "", &table, "nets")?)?;
    for (net, value) in net_table {
        nets.insert(net.clone(), strings(file, &format!("nets.{}", net), value)?);
    }
    Ok(Description { file: file.to_string(), name, ports, channels, cells, risers, straps, pins, nets })
}

// NETS
/// Puts every listed terminal's net on its cell's port, and refuses a port left without a net,
/// a terminal that no cell draws and a port on two nets.
fn join(description: &mut Description) -> Result<(), String> {
    let file = description.file.clone();
    let mut owner: BTreeMap<String, usize> = BTreeMap::new();
    for (index, placed) in description.cells.iter().enumerate() {
        for terminal in placed.terminals.keys() {
            if let Some(other) = owner.insert(terminal.clone(), index) {
                return Err(field_error(&file, &format!("cell[{}]", index), format!("{} is drawn by {} too", terminal, description.cells[other].name)));
            }
        }
    }
    let mut seen = BTreeSet::new();
    for (net, terminals) in &description.nets {
        for terminal in terminals {
            let field = format!("nets.{}", net);
            if !seen.insert(terminal.clone()) {
                return Err(field_error(&file, &field, format!("{} is listed twice", terminal)));
            }
            let index = *owner.get(terminal).ok_or_else(|| field_error(&file, &field, format!("no cell draws {}", terminal)))?;
            let placed = &mut description.cells[index];
            let port = placed.terminals[terminal].clone();
            if placed.rail.as_deref() == Some(port.as_str()) {
                if port != *net {
                    return Err(field_error(&file, &field, format!("{} is drawn on the ring of {}, which is {}", terminal, placed.name, port)));
                }
                continue;
            }
            if let Some(previous) = placed.nets.insert(port.clone(), net.clone()) {
                if previous != *net {
                    return Err(field_error(&file, &field, format!("port {} of {} is on {} and on {}", port, placed.name, previous, net)));
                }
            }
        }
    }
    for (terminal, index) in &owner {
        if !seen.contains(terminal) {
            return Err(field_error(&file, "nets", format!("{} of {} is on no net", terminal, description.cells[*index].name)));
        }
    }
    for placed in &description.cells {
        for (port, port_use) in &placed.built.cell.ports {
            if *port_use == PortUse::Signal && !placed.nets.contains_key(port) {
                return Err(field_error(&file, "nets", format!("port {} of {} is on no net", port, placed.name)));
            }
        }
    }
    Ok(())
}

// ACCESS
fn target_channel(description: &Description, placed: &Placed) -> Result<usize, String> {
    let bbox = placed.bbox();
    let found = match placed.exit {
        Side::Up => description.channels.iter().position(|channel| channel.y0 >= bbox.y1),
        Side::Down => description.channels.iter().rposition(|channel| channel.y1 <= bbox.y0),
    };
    found.ok_or_else(|| {
        format!(
            "{}: cell {} has no channel {} it",
            description.file,
            placed.name,
            if placed.exit == Side::Up { "above" } else { "below" }
        )
    })
}

/// A point inside a pin where a stub may start.
fn start_in(pin: &Rect, exit: Side) -> i64 {
    let inset = (pin.height() / 2).min(200);
    match exit {
        Side::Up => pin.y1 - inset,
        Side::Down => pin.y0 + inset,
    }
}

fn piece_of(net: &str, placed: &Placed) -> String {
    if placed.rail.as_deref() == Some(net) {
        format!("{}#{}", net, placed.name)
    } else {
        net.to_string()
    }
}

/// The ring's run that faces the cell's channel.
fn facing_run(placed: &Placed) -> Option<Rect> {
    let rail = placed.rail.as_ref()?;
    let runs = placed.pins_of(rail).into_iter().filter(|rect| rect.width() > rect.height());
    match placed.exit {
        Side::Up => runs.max_by_key(|rect| rect.y1),
        Side::Down => runs.min_by_key(|rect| rect.y0),
    }
}

fn ring_stub(placed: &Placed, piece: &str, channel: usize, stubs: &mut Vec<(usize, Stub)>) -> Result<(), String> {
    let run = facing_run(placed).ok_or_else(|| format!("cell {} has no ring run facing its channel", placed.name))?;
    stubs.push((
        channel,
        Stub {
            piece: piece.to_string(),
            x: run.x0 + STUB1_WIDTH / 2,
            from_below: placed.exit == Side::Up,
            layer: StubLayer::Met1,
            start: Some(start_in(&run, placed.exit)),
            owner: format!("ring of {}", placed.name),
            cell: Some(placed.name.clone()),
        },
    ));
    Ok(())
}

/// Stubs of every port of every cell, the shapes that carry them off their pins, and each
/// cell's channel.
fn access(description: &Description, routed: &mut Vec<Routed>) -> Result<(Vec<(usize, Stub)>, Vec<usize>), String> {
    let mut stubs = Vec::new();
    let mut targets = Vec::new();
    for placed in &description.cells {
        let channel = target_channel(description, placed)?;
        targets.push(channel);
        let from_below = placed.exit == Side::Up;
        let mut local = false;
        for (port, net) in &placed.nets {
            let piece = piece_of(net, placed);
            local |= piece.contains('#');
            let pins = placed.pins_of(port);
            let owner = format!("{}.{}", placed.name, port);
            let stub = |x: i64, layer: StubLayer, start: i64| Stub {
                piece: piece.clone(),
                x,
                from_below,
                layer,
                start: Some(start),
                owner: owner.clone(),
                cell: Some(placed.name.clone()),
            };
            match placed.kind {
                Kind::Mos => {
                    let pin = pins.first().ok_or_else(|| format!("cell {} has no pin {}", placed.name, port))?;
                    stubs.push((channel, stub(pin.center().x, StubLayer::Met1, start_in(pin, placed.exit))));
                }
                Kind::Res => {
                    let pad = pins.first().ok_or_else(|| format!("cell {} has no pin {}", placed.name, port))?;
                    let center = pad.center();
                    routed.push(Routed { layer: VIA1, rect: Rect::centered(center.x, center.y, VIA1_SIZE, VIA1_SIZE), net: net.clone(), what: owner.clone() });
                    routed.push(Routed { layer: MET2, rect: Rect::centered(center.x, center.y, STACK_MET2, STACK_MET2), net: net.clone(), what: owner.clone() });
                    routed.push(Routed { layer: VIA2, rect: Rect::centered(center.x, center.y, VIA2_SIZE, VIA2_SIZE), net: net.clone(), what: owner.clone() });
                    let start = if from_below { center.y - VIA2_REACH } else { center.y + VIA2_REACH };
                    stubs.push((channel, stub(center.x, StubLayer::Met3, start)));
                }
                Kind::Mim => {
                    let bbox = placed.bbox();
                    let plate = Rect::bounding(placed.built.cell.shapes_on(MET3)).map(|rect| rect.translate(placed.at.x, placed.at.y));
                    let plate = plate.ok_or_else(|| format!("cell {} has no bottom plate", placed.name))?;
                    let edge = if from_below { plate.y1 } else { plate.y0 };
                    if port == "BOT" {
                        let x = plate.x0 + STACK_MARGIN + STUB3_WIDTH / 2;
                        let start = if from_below { edge - STUB3_WIDTH } else { edge + STUB3_WIDTH };
                        stubs.push((channel, stub(x, StubLayer::Met3, start)));
                    } else {
                        // The top plate leaves on a met4 tab, so that its met3 lands clear of
                        // the bottom plate by capm.2b_a.
                        let top = pins
                            .iter()
                            .filter(|rect| rect.width() >= 2 * TAB_WIDTH)
                            .max_by_key(|rect| if from_below { (rect.y1, rect.x1) } else { (-rect.y0, rect.x1) })
                            .copied()
                            .ok_or_else(|| format!("cell {} has no top plate", placed.name))?;
                        let x = top.x1 - STACK_MARGIN - TAB_WIDTH / 2;
                        let clear = BOTTOM_PLATE_SPACE + MET3_SPACE + VIA3_SIZE / 2 + MET3_VIA3_ENCLOSURE_ONE;
                        let landing = if from_below { bbox.y1.max(edge) + clear } else { bbox.y0.min(edge) - clear };
                        let (low, high) = if from_below {
                            (top.y1 - TAB_WIDTH, landing + VIA3_SIZE / 2 + MET4_VIA3_ENCLOSURE)
                        } else {
                            (landing - VIA3_SIZE / 2 - MET4_VIA3_ENCLOSURE, top.y0 + TAB_WIDTH)
                        };
                        routed.push(Routed { layer: MET4, rect: Rect::new(x - TAB_WIDTH / 2, low, x + TAB_WIDTH / 2, high), net: net.clone(), what: owner.clone() });
                        routed.push(Routed { layer: VIA3, rect: Rect::centered(x, landing, VIA3_SIZE, VIA3_SIZE), net: net.clone(), what: owner.clone() });
                        let reach = VIA3_SIZE / 2 + MET3_VIA3_ENCLOSURE_ONE;
                        let start = if from_below { landing - reach } else { landing + reach };
                        stubs.push((channel, stub(x, StubLayer::Met3, start)));
                    }
                }
            }
        }
        if local {
            let rail = placed.rail.clone().expect("a local piece has a rail");
            ring_stub(placed, &format!("{}#{}", rail, placed.name), channel, &mut stubs)?;
        }
    }
    Ok((stubs, targets))
}

/// A supply net met in a channel without its own cell's ring gets the ring of the nearest
/// cell of that rail which leaves into the same channel.
fn supply_rings(description: &Description, targets: &[usize], stubs: &mut Vec<(usize, Stub)>) -> Result<(), String> {
    let rails: BTreeSet<String> = description.cells.iter().filter_map(|placed| placed.rail.clone()).collect();
    let mut needs: BTreeMap<(usize, String), Vec<i64>> = BTreeMap::new();
    for (channel, stub) in stubs.iter() {
        if rails.contains(&stub.piece) {
            needs.entry((*channel, stub.piece.clone())).or_default().push(stub.x);
        }
    }
    for ((channel, net), xs) in needs {
        let middle = xs.iter().sum::<i64>() / xs.len() as i64;
        let nearest = description
            .cells
            .iter()
            .zip(targets)
            .filter(|(placed, target)| **target == channel && placed.rail.as_deref() == Some(net.as_str()))
            .filter_map(|(placed, _)| facing_run(placed).map(|run| ((run.x0 - middle).abs(), placed)))
            .min_by_key(|(distance, _)| *distance);
        if let Some((_, placed)) = nearest {
            // A cell that already ties its own ports to its ring here lends that ring
            let local = format!("{}#{}", net, placed.name);
            let mut lent = false;
            for (at, stub) in stubs.iter_mut() {
                if *at == channel && stub.piece == local {
                    stub.piece = net.clone();
                    lent = true;
                }
            }
            if !lent {
                ring_stub(placed, &net, channel, stubs)?;
            }
        } else if !description.risers.iter().any(|riser| riser.net == net) {
            return Err(format!(
                "{}: {} in channel {} reaches no ring of {} and no riser",
                description.file, net, channel, net
            ));
        }
    }
    Ok(())
}

/// Each riser's channels: from the lowest to the highest that its net reaches.
fn riser_spans(description: &Description, stubs: &[(usize, Stub)]) -> Result<Vec<(usize, usize)>, String> {
    let mut spans = Vec::new();
    for riser in &description.risers {
        let channels: BTreeSet<usize> = stubs.iter().filter(|(_, stub)| stub.piece == riser.net).map(|(channel, _)| *channel).collect();
        let (Some(low), Some(high)) = (channels.first(), channels.last()) else {
            return Err(format!("{}: the riser of {} meets no channel of its net", description.file, riser.net));
        };
        if low == high {
            return Err(format!("{}: the riser of {} joins nothing, because its net is only in channel {}", description.file, riser.net, low));
        }
        spans.push((*low, *high));
    }
    Ok(spans)
}

// TRACKS
/// Left-edge track assignment with vertical constraints: where a stub from below and one from
/// above of different pieces meet at one place, the lower one's track lies below. Returns the
/// track of every piece, bottom first.
fn assign_tracks(channel: usize, stubs: &[&Stub], spans: &BTreeMap<String, (i64, i64)>) -> Result<BTreeMap<String, i64>, String> {
    let mut below: BTreeMap<String, Vec<(String, i64)>> = BTreeMap::new();
    for low in stubs.iter().filter(|stub| stub.from_below) {
        for high in stubs.iter().filter(|stub| !stub.from_below) {
            if low.layer != high.layer || low.piece == high.piece {
                continue;
            }
            let reach = (low.layer.width() + high.layer.width()) / 2 + low.layer.space();
            if (low.x - high.x).abs() < reach {
                below.entry(high.piece.clone()).or_default().push((low.piece.clone(), low.layer.tracks_apart()));
            }
        }
    }

    let mut tracks: BTreeMap<String, i64> = BTreeMap::new();
    let mut order: Vec<(&String, &(i64, i64))> = spans.iter().collect();
    order.sort_by_key(|(piece, span)| (span.0, (*piece).clone()));
    let mut track = 0;
    while tracks.len() < spans.len() {
        let mut end = i64::MIN;
        let mut placed_any = false;
        for (piece, span) in &order {
            if tracks.contains_key(*piece) || span.0 <= end {
                continue;
            }
            let ready = below.get(*piece).map_or(true, |lower| {
                lower.iter().all(|(other, apart)| tracks.get(other).is_some_and(|found| track >= found + apart))
            });
            if ready {
                tracks.insert((*piece).clone(), track);
                end = span.1 + MET2_SPACE;
                placed_any = true;
            }
        }
        let waiting = order.iter().any(|(piece, _)| {
            !tracks.contains_key(*piece)
                && below.get(*piece).is_some_and(|lower| lower.iter().all(|(other, _)| tracks.contains_key(other)))
        });
        if !placed_any && !waiting {
            let stuck: Vec<&str> = order.iter().filter(|(piece, _)| !tracks.contains_key(*piece)).map(|(piece, _)| piece.as_str()).collect();
            return Err(format!("channel {}: the stubs of {} block each other from both sides", channel, stuck.join(", ")));
        }
        track += 1;
        if track > 10_000 {
            return Err(format!("channel {}: no track order found", channel));
        }
    }
    Ok(tracks)
}

fn track_y(channel: &Channel, track: i64) -> i64 {
    channel.y0 + CHANNEL_MARGIN + TRACK_WIDTH / 2 + track * TRACK_PITCH
}

// CHECKS
/// Refuses a stub or riser whose path between its pin and its channel crosses another cell.
fn clear_path(description: &Description, rect: &Rect, what: &str, own: Option<&str>) -> Result<(), String> {
    for placed in &description.cells {
        if Some(placed.name.as_str()) == own {
            continue;
        }
        let keep = if placed.kind == Kind::Mim { BOTTOM_PLATE_SPACE } else { MET1_SPACE };
        if placed.bbox().grow(keep).overlaps(rect) {
            return Err(format!("{}: {} crosses cell {}", description.file, what, placed.name));
        }
    }
    Ok(())
}

fn layer_space(layer: Layer) -> i64 {
    match layer {
        layer if layer == MET1 => MET1_SPACE,
        layer if layer == MET2 => MET2_SPACE,
        layer if layer == MET3 => MET3_SPACE,
        layer if layer == MET4 => MET4_WIDE_SPACE,
        layer if layer == VIA1 => VIA1_SPACE,
        layer if layer == VIA2 => VIA2_SPACE,
        _ => VIA3_SPACE,
    }
}

/// Any two routed shapes of different nets on one layer closer than its spacing.
fn shorts(routed: &[Routed]) -> Result<(), String> {
    for (index, first) in routed.iter().enumerate() {
        let space = layer_space(first.layer);
        for second in &routed[index + 1..] {
            if first.layer == second.layer && first.net != second.net && first.rect.grow(space).overlaps(&second.rect) {
                let gap = (second.rect.x0 - first.rect.x1).max(first.rect.x0 - second.rect.x1).max(second.rect.y0 - first.rect.y1).max(first.rect.y0 - second.rect.y1);
                let at = |rect: &Rect| format!("{}, {}", microns(rect.center().x), microns(rect.center().y));
                return Err(format!(
                    "{} of {} (at {}) and {} of {} (at {}) on {} are {} um apart",
                    first.what, first.net, at(&first.rect), second.what, second.net, at(&second.rect),
                    first.layer, microns(gap.max(0))
                ));
            }
        }
    }
    Ok(())
}

// BUILD
fn net_of(piece: &str) -> String {
    piece.split('#').next().unwrap_or(piece).to_string()
}

fn build_description(mut description: Description) -> Result<BlockBuilt, String> {
    join(&mut description)?;
    let file = description.file.clone();
    let mut routed: Vec<Routed> = Vec::new();

    let (mut stubs, targets) = access(&description, &mut routed)?;
    supply_rings(&description, &targets, &mut stubs)?;
    let spans = riser_spans(&description, &stubs)?;
    for (riser, (low, high)) in description.risers.iter().zip(&spans) {
        for channel in *low..=*high {
            for from_below in [true, false] {
                if (channel == *low && from_below) || (channel == *high && !from_below) {
                    continue;
                }
                stubs.push((channel, Stub { piece: riser.net.clone(), x: riser.x, from_below, layer: StubLayer::Met3, start: None, owner: format!("riser of {}", riser.net), cell: None }));
            }
        }
    }

    // Multi-channel nets need a riser
    let mut reach: BTreeMap<String, BTreeSet<usize>> = BTreeMap::new();
    for (channel, stub) in &stubs {
        if !stub.piece.contains('#') {
            reach.entry(stub.piece.clone()).or_default().insert(*channel);
        }
    }
    let rails: BTreeSet<String> = description.cells.iter().filter_map(|placed| placed.rail.clone()).collect();
    for (net, channels) in &reach {
        // A supply net meets a ring in every channel, and the rings meet on the straps
        if rails.contains(net) {
            continue;
        }
        let joined = description.risers.iter().zip(&spans).filter(|(riser, _)| riser.net == *net).fold(BTreeSet::new(), |mut all, (_, (low, high))| {
            all.extend(*low..=*high);
            all
        });
        if channels.len() > 1 && !channels.iter().all(|channel| joined.contains(channel)) {
            let list: Vec<String> = channels.iter().map(usize::to_string).collect();
            return Err(format!("{}: {} is in channels {} and no riser joins them all", file, net, list.join(" and ")));
        }
    }

    // Block edges before routing, for the edge pins
    let mut extent = Rect::bounding(description.cells.iter().map(|placed| placed.bbox()).collect::<Vec<_>>().iter()).expect("a cell is placed");
    for strap in &description.straps {
        extent = extent.union(&strap.rect);
    }

    // Spans of every piece in every channel
    let mut spans_by_channel: Vec<BTreeMap<String, (i64, i64)>> = description.channels.iter().map(|_| BTreeMap::new()).collect();
    for (channel, stub) in &stubs {
        let span = spans_by_channel[*channel].entry(stub.piece.clone()).or_insert((stub.x, stub.x));
        span.0 = span.0.min(stub.x);
        span.1 = span.1.max(stub.x);
    }
    for spans in &spans_by_channel {
        for (low, high) in spans.values() {
            extent.x0 = extent.x0.min(low - TRACK_END);
            extent.x1 = extent.x1.max(high + TRACK_END);
        }
    }
    for pin in &description.pins {
        let span = spans_by_channel[pin.channel]
            .get_mut(&pin.net)
            .ok_or_else(|| format!("{}: pin {} is on channel {}, which its net does not reach", file, pin.net, pin.channel))?;
        if pin.left {
            span.0 = extent.x0 + TRACK_END;
        } else {
            span.1 = extent.x1 - TRACK_END;
        }
    }
    for spans in &mut spans_by_channel {
        for span in spans.values_mut() {
            *span = (span.0 - TRACK_END, span.1 + TRACK_END);
        }
    }

    // Tracks, stubs and vias
    let mut track_of: BTreeMap<(usize, String), i64> = BTreeMap::new();
    let mut top = Cell::new(description.name.clone());
    for (index, channel) in description.channels.iter().enumerate() {
        let here: Vec<&Stub> = stubs.iter().filter(|(at, _)| *at == index).map(|(_, stub)| stub).collect();
        let tracks = assign_tracks(index, &here, &spans_by_channel[index]).map_err(|reason| format!("{}: {}", file, reason))?;
        let used = tracks.values().max().map_or(0, |last| last + 1);
        let height = 2 * CHANNEL_MARGIN + TRACK_WIDTH + (used - 1).max(0) * TRACK_PITCH;
        if used > 0 && height > channel.y1 - channel.y0 {
            return Err(format!(
                "{}: channel {} needs {} tracks, {} um, and is {} um high",
                file, index, used, microns(height), microns(channel.y1 - channel.y0)
            ));
        }
        for (piece, track) in &tracks {
            let y = track_y(channel, *track);
            let (x0, x1) = spans_by_channel[index][piece];
            routed.push(Routed { layer: MET2, rect: Rect::new(x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2), net: net_of(piece), what: format!("track of {} in channel {}", piece, index) });
            track_of.insert((index, piece.clone()), y);
        }
        for stub in &here {
            let y = track_of[&(index, stub.piece.clone())];
            let half = stub.layer.width() / 2;
            let (via, size) = match stub.layer {
                StubLayer::Met1 => (VIA1, VIA1_SIZE),
                StubLayer::Met3 => (VIA2, VIA2_SIZE),
            };
            routed.push(Routed { layer: via, rect: Rect::centered(stub.x, y, size, size), net: net_of(&stub.piece), what: stub.owner.clone() });
            let Some(start) = stub.start else { continue };
            let (low, high) = if stub.from_below { (start, y + stub.layer.reach()) } else { (y - stub.layer.reach(), start) };
            if high - low < 2 * stub.layer.reach() {
                return Err(format!("{}: the stub of {} starts past its track in channel {}; move the cell off the channel", file, stub.owner, index));
            }
            let rect = Rect::new(stub.x - half, low, stub.x + half, high);
            clear_path(&description, &rect, &format!("the stub of {}", stub.owner), stub.cell.as_deref())?;
            let layer = match stub.layer {
                StubLayer::Met1 => MET1,
                StubLayer::Met3 => MET3,
            };
            routed.push(Routed { layer, rect, net: net_of(&stub.piece), what: stub.owner.clone() });
        }
    }

    // Risers
    for (riser, (low, high)) in description.risers.iter().zip(&spans) {
        let y0 = track_of[&(*low, riser.net.clone())] - VIA2_REACH;
        let y1 = track_of[&(*high, riser.net.clone())] + VIA2_REACH;
        let rect = Rect::new(riser.x - STUB3_WIDTH / 2, y0, riser.x + STUB3_WIDTH / 2, y1);
        clear_path(&description, &rect.grow_xy(MET3_SPACE, 0), &format!("the riser of {}", riser.net), None)?;
        routed.push(Routed { layer: MET3, rect, net: riser.net.clone(), what: format!("riser of {}", riser.net) });
    }

    // Supply straps and their via stacks on every ring below them
    for strap in &description.straps {
        for placed in description.cells.iter().filter(|placed| placed.kind == Kind::Mim) {
            let plates = placed.built.cell.shapes_on(MET4).map(|plate| plate.translate(placed.at.x, placed.at.y));
            let near = plates.into_iter().any(|plate| plate.grow(MET4_WIDE_SPACE).overlaps(&strap.rect));
            if near || placed.bbox().overlaps(&strap.rect) {
                return Err(format!("{}: the {} strap crosses the MIM capacitor {} or comes within m4.5ab of its plates", file, strap.net, placed.name));
            }
        }
        routed.push(Routed { layer: MET4, rect: strap.rect, net: strap.net.clone(), what: format!("{} strap", strap.net) });
    }
    for placed in &description.cells {
        let Some(rail) = &placed.rail else { continue };
        let mut stacks = 0;
        for strap in description.straps.iter().filter(|strap| strap.net == *rail) {
            for run in placed.pins_of(rail) {
                let horizontal = run.width() > run.height();
                let (inside, low, high) = if horizontal {
                    (strap.rect.y0 <= run.y0 && run.y1 <= strap.rect.y1, run.x0.max(strap.rect.x0), run.x1.min(strap.rect.x1))
                } else {
                    (strap.rect.x0 <= run.x0 && run.x1 <= strap.rect.x1, run.y0.max(strap.rect.y0), run.y1.min(strap.rect.y1))
                };
                if !inside || high - low < 2 * STACK_MARGIN {
                    continue;
                }
                // Stacks go where no stub of another net passes, at least STACK_STEP apart
                let mut last = i64::MIN;
                let mut along = low + STACK_MARGIN;
                while along <= high - STACK_MARGIN {
                    let spot = along - along.rem_euclid(GRID);
                    along += GRID * 100;
                    if spot < last + STACK_STEP {
                        continue;
                    }
                    let center = if horizontal { Point::new(spot, run.center().y) } else { Point::new(run.center().x, spot) };
                    let shapes = [(VIA1, VIA1_SIZE), (MET2, STACK_MET2), (VIA2, VIA2_SIZE), (MET3, STACK_MET3), (VIA3, VIA3_SIZE)];
                    // The cell's own met2 (trunk ends on the ring's sides) counts whatever its net
                    let blocked = shapes.iter().any(|(layer, size)| {
                        let rect = Rect::centered(center.x, center.y, *size, *size).grow(layer_space(*layer));
                        routed.iter().any(|other| other.layer == *layer && other.net != *rail && other.rect.overlaps(&rect))
                            || placed.built.cell.shapes_on(*layer).any(|own| own.translate(placed.at.x, placed.at.y).overlaps(&rect))
                    });
                    if blocked {
                        continue;
                    }
                    let what = format!("via stack of {}", placed.name);
                    for (layer, size) in shapes {
                        routed.push(Routed { layer, rect: Rect::centered(center.x, center.y, size, size), net: rail.clone(), what: what.clone() });
                    }
                    stacks += 1;
                    last = spot;
                }
            }
        }
        if stacks == 0 {
            return Err(format!("{}: the ring of {} reaches no {} strap", file, placed.name, rail));
        }
    }

    shorts(&routed).map_err(|reason| format!("{}: {}", file, reason))?;

    // Shapes, pins and labels
    for shape in &routed {
        top.add(shape.layer, shape.rect);
    }
    let mut labelled = BTreeSet::new();
    for pin in &description.pins {
        let y = track_of[&(pin.channel, pin.net.clone())];
        let x0 = if pin.left { extent.x0 } else { extent.x1 - PIN_LENGTH };
        top.add_pin(&pin.net, Metal::Met2, Rect::new(x0, y - TRACK_WIDTH / 2, x0 + PIN_LENGTH, y + TRACK_WIDTH / 2));
        labelled.insert(pin.net.clone());
    }
    for strap in &description.straps {
        if description.ports.contains(&strap.net) {
            top.add_pin(&strap.net, Metal::Met4, strap.rect);
        } else {
            top.labels.push(Label { net: strap.net.clone(), metal: Metal::Met4, at: strap.rect.center() });
        }
        labelled.insert(strap.net.clone());
    }
    for ((channel, piece), y) in &track_of {
        if piece.contains('#') || !labelled.insert(piece.clone()) {
            continue;
        }
        let (x0, x1) = spans_by_channel[*channel][piece];
        top.labels.push(Label { net: piece.clone(), metal: Metal::Met2, at: Point::new((x0 + x1) / 2 - ((x0 + x1) / 2).rem_euclid(GRID), *y) });
    }
    for port in &description.ports {
        if !labelled.contains(port) {
            return Err(format!("{}: port {} has no pin: give it a [[pin]] or a [[strap]]", file, port));
        }
    }

    // Instances, moved with everything to the origin
    let mut flat = Cell::new(description.name.clone());
    for placed in &description.cells {
        for shape in &placed.built.cell.shapes {
            flat.add(shape.layer, shape.rect.translate(placed.at.x, placed.at.y));
        }
        for pin in &placed.built.cell.pins {
            flat.add(pin.metal.drawing(), pin.rect.translate(placed.at.x, placed.at.y));
        }
    }
    flat.add_all(top.shapes.iter().cloned());
    for pin in &top.pins {
        flat.add(pin.metal.drawing(), pin.rect);
    }
    let bbox = flat.bbox();
    let (dx, dy) = (-bbox.x0, -bbox.y0);
    top.translate(dx, dy);
    flat.translate(dx, dy);
    for placed in &description.cells {
        top.instances.push(Instance { cell: placed.built.cell.name.clone(), at: Point::new(placed.at.x + dx, placed.at.y + dy) });
    }
    flat.pins = top.pins.clone();
    let ports: Vec<(String, PortUse)> = description
        .ports
        .iter()
        .map(|port| {
            let port_use = match port.as_str() {
                "VDD" => PortUse::Power,
                "VSS" => PortUse::Ground,
                _ => PortUse::Signal,
            };
            (port.clone(), port_use)
        })
        .collect();
    top.ports = ports.clone();
    flat.ports = ports;
    let off_grid = flat.off_grid();
    if !off_grid.is_empty() {
        return Err(format!("{}: {} shapes off the 5 nm grid, first {}", file, off_grid.len(), off_grid[0]));
    }

    // Netlist
    let mut netlist = format!(
        "* {}: written by lattice from {}, one instance per placed cell\n.subckt {} {}\n",
        description.name,
        file,
        description.name,
        description.ports.join(" ")
    );
    let mut children: Vec<Built> = Vec::new();
    for placed in &description.cells {
        let nets: Vec<String> = placed
            .built
            .cell
            .ports
            .iter()
            .map(|(port, _)| placed.nets.get(port).cloned().unwrap_or_else(|| port.clone()))
            .collect();
        netlist.push_str(&format!("X{} {} {}\n", placed.name, nets.join(" "), placed.built.cell.name));
        if !children.iter().any(|child| child.cell.name == placed.built.cell.name) {
            children.push(placed.built.clone());
        }
    }
    netlist.push_str(".ends\n");
    for child in &children {
        netlist.push('\n');
        netlist.push_str(&child.netlist);
    }
    Ok(BlockBuilt { top: Built { cell: top, netlist }, children, flat })
}

/// Whether a description file describes a block rather than a list of cells.
pub fn is_block(source: &str) -> bool {
    source.parse::<Table>().map(|table| table.contains_key("block")).unwrap_or(false)
}

/// Reads, places and routes a block description, writing nothing.
pub fn build(path: &Path) -> Result<BlockBuilt, String> {
    let file = path.display().to_string();
    let source = fs::read_to_string(path).map_err(|err| format!("{}: cannot read: {}", file, err))?;
    build_description(read(&file, &source)?)
}

/// Writes build/gds, build/lef and build/spice of the block.
pub fn write(block: &BlockBuilt, out: &Path) -> Result<(), String> {
    for folder in ["gds", "lef", "spice"] {
        fs::create_dir_all(out.join(folder)).map_err(|err| format!("{}: cannot create: {}", out.join(folder).display(), err))?;
    }
    let name = &block.top.cell.name;
    let children: Vec<&Cell> = block.children.iter().map(|child| &child.cell).collect();
    let gds = out.join("gds").join(format!("{}.gds", name));
    block
        .top
        .cell
        .to_gds_with(&children)
        .save(&gds)
        .map_err(|err| format!("{}: cannot write GDS: {:?}", gds.display(), err))?;
    block.flat.write_lef(&out.join("lef").join(format!("{}.lef", name)))?;
    let spice = out.join("spice").join(format!("{}.spice", name));
    fs::write(&spice, &block.top.netlist).map_err(|err| format!("{}: cannot write: {}", spice.display(), err))
}
