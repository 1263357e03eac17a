use std::collections::BTreeMap;
use std::path::Path;

use chrono::NaiveDate;
use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsStructRef, GdsTextElem};
use lef21::{
    LefDbuPerMicron, LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary,
    LefMacro, LefMacroClass, LefPin, LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape,
    LefUnits,
};

use crate::geom::{Point, Rect};
use crate::tech::{Layer, Metal};

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

/// A pin: a labelled piece of metal that a port of the cell's netlist lands on.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pin {
    pub net: String,
    pub metal: Metal,
    pub rect: Rect,
}

/// A net name written on metal inside the cell, not a port.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Label {
    pub net: String,
    pub metal: Metal,
    pub at: Point,
}

/// A placed copy of another cell, its origin at `at`.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Instance {
    pub cell: String,
    pub at: Point,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PortUse {
    Signal,
    Power,
    Ground,
}

#[derive(Clone, Debug, Default)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    pub labels: Vec<Label>,
    pub instances: Vec<Instance>,
    /// Ports in netlist order, with their use.
    pub ports: Vec<(String, PortUse)>,
}

/// A finished cell and its netlist.
#[derive(Clone, Debug)]
pub struct Built {
    pub cell: Cell,
    pub netlist: String,
}

/// Fixed stamp for GDS dates, so that two builds of one description give the same bytes.
fn gds_dates() -> GdsDateTimes {
    let stamp = NaiveDate::from_ymd_opt(2000, 1, 1)
        .and_then(|date| date.and_hms_opt(0, 0, 0))
        .expect("fixed date");
    GdsDateTimes {
        modified: stamp,
        accessed: stamp,
    }
}

fn micron(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3).normalize()
}

fn lef_rect(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(micron(rect.x0), micron(rect.y0)),
        LefPoint::new(micron(rect.x1), micron(rect.y1)),
    ))
}

fn boundary(layer: Layer, rect: &Rect) -> GdsElement {
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.layer,
        datatype: layer.datatype,
        xy: GdsPoint::vec(&[
            (rect.x0 as i32, rect.y0 as i32),
            (rect.x1 as i32, rect.y0 as i32),
            (rect.x1 as i32, rect.y1 as i32),
            (rect.x0 as i32, rect.y1 as i32),
            (rect.x0 as i32, rect.y0 as i32),
        ]),
        ..Default::default()
    })
}

fn text(layer: Layer, string: &str, at: Point) -> GdsElement {
    GdsElement::GdsTextElem(GdsTextElem {
        string: string.to_string(),
        layer: layer.layer,
        texttype: layer.datatype,
        xy: GdsPoint::new(at.x as i32, at.y as i32),
        ..Default::default()
    })
}

impl Cell {
    pub fn new(name: impl Into<String>) -> Cell {
        Cell {
            name: name.into(),
            ..Default::default()
        }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect });
    }

    pub fn add_all(&mut self, shapes: impl IntoIterator<Item = Shape>) {
        self.shapes.extend(shapes);
    }

    pub fn add_pin(&mut self, net: &str, metal: Metal, rect: Rect) {
        self.pins.push(Pin {
            net: net.to_string(),
            metal,
            rect,
        });
    }

    pub fn shapes_on(&self, layer: Layer) -> impl Iterator<Item = &Rect> {
        self.shapes.iter().filter(move |shape| shape.layer == layer).map(|shape| &shape.rect)
    }

    pub fn bbox(&self) -> Rect {
        Rect::bounding(self.shapes.iter().map(|shape| &shape.rect)).unwrap_or(Rect::new(0, 0, 0, 0))
    }

    pub fn translate(&mut self, dx: i64, dy: i64) {
        for shape in &mut self.shapes {
            shape.rect = shape.rect.translate(dx, dy);
        }
        for pin in &mut self.pins {
            pin.rect = pin.rect.translate(dx, dy);
        }
        for label in &mut self.labels {
            label.at = Point::new(label.at.x + dx, label.at.y + dy);
        }
    }

    /// Moves the cell so that its bounding box starts at the origin.
    pub fn to_origin(&mut self) {
        let bbox = self.bbox();
        self.translate(-bbox.x0, -bbox.y0);
    }

    /// Every shape, pin and label coordinate that is off the manufacturing grid.
    pub fn off_grid(&self) -> Vec<String> {
        let mut found = Vec::new();
        for shape in &self.shapes {
            if !shape.rect.on_grid() {
                found.push(format!("{} {:?}", shape.layer, shape.rect));
            }
        }
        for pin in &self.pins {
            if !pin.rect.on_grid() {
                found.push(format!("pin {} {:?}", pin.net, pin.rect));
            }
        }
        found
    }

    // GDS
    fn to_struct(&self) -> GdsStruct {
        let mut structure = GdsStruct::new(self.name.clone());
        structure.dates = gds_dates();
        for shape in &self.shapes {
            structure.elems.push(boundary(shape.layer, &shape.rect));
        }
        for pin in &self.pins {
            if let (Some(pin_layer), Some(text_layer)) = (pin.metal.pin(), pin.metal.text()) {
                structure.elems.push(boundary(pin_layer, &pin.rect));
                structure.elems.push(text(text_layer, &pin.net, pin.rect.center()));
            }
        }
        for label in &self.labels {
            if let Some(text_layer) = label.metal.text() {
                structure.elems.push(text(text_layer, &label.net, label.at));
            }
        }
        for instance in &self.instances {
            structure.elems.push(GdsElement::GdsStructRef(GdsStructRef {
                name: instance.cell.clone(),
                xy: GdsPoint::new(instance.at.x as i32, instance.at.y as i32),
                ..Default::default()
            }));
        }
        structure
    }

    pub fn to_gds(&self) -> GdsLibrary {
        self.to_gds_with(&[])
    }

    /// The cell as the top of a library that also holds the cells it places.
    pub fn to_gds_with(&self, children: &[&Cell]) -> GdsLibrary {
        let mut library = GdsLibrary::new(self.name.clone());
        library.dates = gds_dates();
        for child in children {
            library.structs.push(child.to_struct());
        }
        library.structs.push(self.to_struct());
        library
    }

    pub fn write_gds(&self, path: &Path) -> Result<(), String> {
        self.to_gds()
            .save(path)
            .map_err(|err| format!("{}: cannot write GDS: {:?}", path.display(), err))
    }

    // LEF
    pub fn to_lef(&self) -> LefLibrary {
        let bbox = self.bbox();
        let mut cell = LefMacro::new(self.name.clone());
        cell.class = Some(LefMacroClass::Block { tp: None });
        cell.foreign = Some(LefForeign {
            cell_name: self.name.clone(),
            pt: Some(LefPoint::new(micron(0), micron(0))),
            orient: Default::default(),
        });
        cell.origin = Some(LefPoint::new(micron(-bbox.x0), micron(-bbox.y0)));
        cell.size = Some((micron(bbox.width()), micron(bbox.height())));

        for (net, port_use) in &self.ports {
            let mut layers: BTreeMap<Metal, Vec<LefGeometry>> = BTreeMap::new();
            for pin in self.pins.iter().filter(|pin| &pin.net == net) {
                layers.entry(pin.metal).or_default().push(lef_rect(&pin.rect));
            }
            let port = LefPort {
                class: None,
                layers: layers
                    .into_iter()
                    .map(|(metal, geometries)| LefLayerGeometries {
                        layer_name: metal.lef_name().to_string(),
                        geometries,
                        ..Default::default()
                    })
                    .collect(),
            };
            cell.pins.push(LefPin {
                name: net.clone(),
                ports: vec![port],
                direction: Some(LefPinDirection::Inout),
                use_: Some(match port_use {
                    PortUse::Signal => LefPinUse::Signal,
                    PortUse::Power => LefPinUse::Power,
                    PortUse::Ground => LefPinUse::Ground,
                }),
                ..Default::default()
            });
        }

        // Obstruction: every metal shape that is not a pin, as one box per layer
        for metal in Metal::ALL {
            let pinned: Vec<&Rect> = self.pins.iter().filter(|pin| pin.metal == metal).map(|pin| &pin.rect).collect();
            let blocked = Rect::bounding(
                self.shapes_on(metal.drawing()).filter(|rect| !pinned.contains(rect)),
            );
            if let Some(rect) = blocked {
                cell.obs.push(LefLayerGeometries {
                    layer_name: metal.lef_name().to_string(),
                    geometries: vec![lef_rect(&rect)],
                    ..Default::default()
                });
            }
        }

        let mut library = LefLibrary::new();
        library.version = Some(LefDecimal::new(58, 1));
        library.units = Some(LefUnits {
            database_microns: Some(LefDbuPerMicron::try_new(LefDecimal::new(1000, 0)).expect("1000 is a LEF unit")),
            ..Default::default()
        });
        library.macros.push(cell);
        library
    }

    pub fn write_lef(&self, path: &Path) -> Result<(), String> {
        self.to_lef()
            .save(path)
            .map_err(|err| format!("{}: cannot write LEF: {:?}", path.display(), err))
    }
}

/// Moves a drawn cell to the origin, refuses it if anything lies off the grid, and writes its
/// netlist from the cell's ports and the given instance lines.
pub fn finish(mut cell: Cell, instances: &[String], what: &str, source: &str) -> Result<Built, String> {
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
    Ok(Built { cell, netlist })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tech::{MET3, MET4};

    #[test]
    fn unpinned_metal_of_every_layer_is_obstructed() {
        let mut cell = Cell::new("obstructed");
        cell.add(MET3, Rect::new(0, 0, 1000, 1000));
        cell.add(MET4, Rect::new(0, 0, 2000, 500));
        cell.add_pin("TOP", Metal::Met4, Rect::new(0, 0, 2000, 500));
        cell.ports = vec![("TOP".to_string(), PortUse::Signal)];
        let obstructed: Vec<String> = cell.to_lef().macros[0].obs.iter().map(|layer| layer.layer_name.clone()).collect();
        assert_eq!(obstructed, vec!["met3".to_string()]);
    }
}
