use std::fmt::Write as _;

use chrono::NaiveDate;
use gds21::{
    GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct,
    GdsStructRef, GdsTextElem, GdsUnits,
};
use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape,
};

use crate::geom::{nm_to_um_string, Orientation, Rect, Transform, GRID};
use crate::sky130::{Layer, LABEL_DATATYPE, PIN_DATATYPE};

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    /// The net a conducting shape belongs to, where the generator knows it.
    pub net: Option<String>,
}

/// A labelled port: a pin rectangle and its label on a routing layer.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pin {
    pub name: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// A text naming a net that is no port, on a shape of that net. It is neither a
/// pin of the abstract nor a port of the subcircuit.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Label {
    pub name: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// One transistor of the cell's netlist.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Transistor {
    pub model: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub body: String,
    pub w_nm: i64,
    pub l_nm: i64,
}

/// One capacitor of the cell's netlist, its top plate first.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Capacitor {
    pub model: String,
    pub top: String,
    pub bottom: String,
    pub w_nm: i64,
    pub l_nm: i64,
}

/// Another cell placed whole, as a structure reference in GDS and a subcircuit
/// call in SPICE.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Instance {
    pub name: String,
    pub cell: Cell,
    pub place: Transform,
    /// The net of the placing cell on each port of the placed one, in port order.
    pub nets: Vec<String>,
}

impl Instance {
    /// The net of the placing cell that a net of the placed cell belongs to. A net
    /// that is no port stays inside the instance and is named after it.
    pub fn outer_net(&self, inner: &str) -> String {
        match self.cell.ports.iter().position(|p| p == inner) {
            Some(index) => self.nets[index].clone(),
            None => format!("{}/{inner}", self.name),
        }
    }

    /// Every shape of the placed cell, and of the cells it places, in the placing
    /// cell's coordinates and nets.
    pub fn shapes(&self) -> Vec<Shape> {
        self.cell
            .flat_shapes()
            .into_iter()
            .map(|shape| Shape {
                layer: shape.layer,
                rect: shape.rect.transform(&self.place),
                net: shape.net.map(|net| self.outer_net(&net)),
            })
            .collect()
    }

    pub fn bbox(&self) -> Option<Rect> {
        self.cell.bbox().map(|b| b.transform(&self.place))
    }
}

#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Cell {
    pub name: String,
    pub ports: Vec<String>,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    pub labels: Vec<Label>,
    pub transistors: Vec<Transistor>,
    pub capacitors: Vec<Capacitor>,
    pub instances: Vec<Instance>,
    /// The file the cell was read from, named in the netlist's first line.
    pub source: String,
}

impl Cell {
    pub fn new(name: &str, ports: &[&str]) -> Cell {
        Cell {
            name: name.to_string(),
            ports: ports.iter().map(|p| p.to_string()).collect(),
            ..Cell::default()
        }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape {
            layer,
            rect,
            net: None,
        });
    }

    pub fn add_net(&mut self, layer: Layer, rect: Rect, net: &str) {
        self.shapes.push(Shape {
            layer,
            rect,
            net: Some(net.to_string()),
        });
    }

    pub fn add_pin(&mut self, name: &str, layer: Layer, rect: Rect) {
        self.pins.push(Pin {
            name: name.to_string(),
            layer,
            rect,
        });
    }

    pub fn add_label(&mut self, name: &str, layer: Layer, rect: Rect) {
        self.labels.push(Label {
            name: name.to_string(),
            layer,
            rect,
        });
    }

    /// Copies another cell's shapes and devices, moved by an offset. Its pins are
    /// left to the caller, which decides the ports of the whole.
    pub fn place(&mut self, other: &Cell, dx: i64, dy: i64) {
        for shape in &other.shapes {
            self.shapes.push(Shape {
                layer: shape.layer,
                rect: shape.rect.translate(dx, dy),
                net: shape.net.clone(),
            });
        }
        self.transistors.extend(other.transistors.iter().cloned());
        self.capacitors.extend(other.capacitors.iter().cloned());
    }

    /// Every shape drawn on one layer.
    pub fn rects(&self, layer: Layer) -> Vec<Rect> {
        self.shapes
            .iter()
            .filter(|s| s.layer == layer)
            .map(|s| s.rect)
            .collect()
    }

    pub fn bbox(&self) -> Option<Rect> {
        let mut rects = self
            .shapes
            .iter()
            .map(|s| s.rect)
            .chain(self.pins.iter().map(|p| p.rect))
            .chain(self.instances.iter().filter_map(|i| i.bbox()));
        let first = rects.next()?;
        Some(rects.fold(first, |acc, r| acc.union(&r)))
    }

    /// Moves every shape so that the bounding box starts at the origin.
    pub fn move_to_origin(&mut self) {
        if let Some(b) = self.bbox() {
            for shape in &mut self.shapes {
                shape.rect = shape.rect.translate(-b.x0, -b.y0);
            }
            for pin in &mut self.pins {
                pin.rect = pin.rect.translate(-b.x0, -b.y0);
            }
            for label in &mut self.labels {
                label.rect = label.rect.translate(-b.x0, -b.y0);
            }
            for instance in &mut self.instances {
                instance.place.offset.x -= b.x0;
                instance.place.offset.y -= b.y0;
            }
        }
    }

    /// The cell's own shapes and those of every instance, in this cell's coordinates.
    pub fn flat_shapes(&self) -> Vec<Shape> {
        let mut shapes = self.shapes.clone();
        for instance in &self.instances {
            shapes.extend(instance.shapes());
        }
        shapes
    }

    /// This cell and every cell it places, each once, the placed ones first.
    fn hierarchy(&self) -> Vec<&Cell> {
        let mut cells: Vec<&Cell> = Vec::new();
        for instance in &self.instances {
            for cell in instance.cell.hierarchy() {
                if !cells.iter().any(|c| c.name == cell.name) {
                    cells.push(cell);
                }
            }
        }
        cells.push(self);
        cells
    }

    /// Shapes off the grid or of no area, ports with no pin, and labels off metal
    /// or naming a port.
    pub fn problems(&self) -> Vec<String> {
        let mut found = Vec::new();
        for shape in &self.shapes {
            if shape.rect.is_empty() {
                found.push(format!(
                    "{:?} shape {:?} has no area",
                    shape.layer, shape.rect
                ));
            }
            if !shape.rect.on_grid() {
                found.push(format!(
                    "{:?} shape {:?} is off the grid",
                    shape.layer, shape.rect
                ));
            }
        }
        let texts = self
            .pins
            .iter()
            .map(|p| ("pin", &p.name, p.layer, p.rect))
            .chain(
                self.labels
                    .iter()
                    .map(|l| ("label", &l.name, l.layer, l.rect)),
            );
        for (kind, name, layer, rect) in texts {
            if !rect.on_grid() || rect.is_empty() {
                found.push(format!("{kind} {name} {rect:?} is off the grid or empty"));
            }
            if !layer.is_metal() {
                found.push(format!("{kind} {name} is on {layer:?}, not on metal"));
            }
        }
        for port in &self.ports {
            if !self.pins.iter().any(|p| &p.name == port) {
                found.push(format!("port {port} has no labelled pin"));
            }
        }
        for label in self.labels.iter().filter(|l| self.ports.contains(&l.name)) {
            found.push(format!("label {} names a port of the cell", label.name));
        }
        for instance in &self.instances {
            let origin = instance.place.offset;
            if origin.x.rem_euclid(GRID) != 0 || origin.y.rem_euclid(GRID) != 0 {
                found.push(format!(
                    "instance {} is placed at ({}, {}), off the grid",
                    instance.name, origin.x, origin.y
                ));
            }
            if instance.nets.len() != instance.cell.ports.len() {
                found.push(format!(
                    "instance {} joins {} nets to the {} ports of {}",
                    instance.name,
                    instance.nets.len(),
                    instance.cell.ports.len(),
                    instance.cell.name
                ));
            }
            for problem in instance.cell.problems() {
                found.push(format!("instance {}: {problem}", instance.name));
            }
        }
        let mut placed = Vec::new();
        self.every_cell(&mut placed);
        for (index, cell) in placed.iter().enumerate() {
            if placed[..index]
                .iter()
                .any(|c| c.name == cell.name && c != cell)
            {
                found.push(format!("two different cells are named {}", cell.name));
                break;
            }
        }
        found
    }

    fn every_cell<'a>(&'a self, into: &mut Vec<&'a Cell>) {
        into.push(self);
        for instance in &self.instances {
            instance.cell.every_cell(into);
        }
    }

    pub fn to_gds(&self) -> GdsLibrary {
        let epoch = NaiveDate::from_ymd_opt(2000, 1, 1)
            .and_then(|d| d.and_hms_opt(0, 0, 0))
            .expect("fixed date");
        let dates = GdsDateTimes {
            modified: epoch,
            accessed: epoch,
        };
        let mut library = GdsLibrary::new(&self.name);
        library.dates = dates.clone();
        library.units = GdsUnits::new(1e-3, 1e-9);
        for cell in self.hierarchy() {
            library.structs.push(cell.gds_struct(&dates));
        }
        library
    }

    fn gds_struct(&self, dates: &GdsDateTimes) -> GdsStruct {
        let mut top = GdsStruct::new(&self.name);
        top.dates = dates.clone();
        let mut shapes: Vec<&Shape> = self.shapes.iter().collect();
        shapes.sort_by_key(|s| (s.layer, s.rect));
        for shape in shapes {
            let (layer, datatype) = shape.layer.gds();
            top.elems.push(boundary(layer, datatype, &shape.rect));
        }
        for pin in &self.pins {
            let (layer, _) = pin.layer.gds();
            top.elems.push(boundary(layer, PIN_DATATYPE, &pin.rect));
            top.elems.push(text(&pin.name, layer, &pin.rect));
        }
        for label in &self.labels {
            top.elems
                .push(text(&label.name, label.layer.gds().0, &label.rect));
        }
        for instance in &self.instances {
            let (reflected, angle) = match instance.place.orientation {
                Orientation::R0 => (false, 0.0),
                Orientation::R90 => (false, 90.0),
                Orientation::R180 => (false, 180.0),
                Orientation::R270 => (false, 270.0),
                Orientation::MX => (true, 0.0),
                Orientation::MY => (true, 180.0),
            };
            let strans = (reflected || angle != 0.0).then(|| GdsStrans {
                reflected,
                angle: (angle != 0.0).then_some(angle),
                ..Default::default()
            });
            let origin = instance.place.offset;
            top.elems.push(GdsElement::GdsStructRef(GdsStructRef {
                name: instance.cell.name.clone(),
                xy: GdsPoint::new(origin.x as i32, origin.y as i32),
                strans,
                ..Default::default()
            }));
        }
        top
    }

    /// The abstract: every routing shape of a port's net as that pin's geometry,
    /// every other routing shape as an obstruction.
    pub fn to_lef(&self) -> LefLibrary {
        let bbox = self.bbox().unwrap_or(Rect::new(0, 0, 0, 0));
        let shapes = self.flat_shapes();
        let mut cell = LefMacro::new(&self.name);
        cell.class = Some(LefMacroClass::Block { tp: None });
        cell.origin = Some(LefPoint::new(decimal(0), decimal(0)));
        cell.size = Some((decimal(bbox.width()), decimal(bbox.height())));
        cell.foreign = Some(lef21::LefForeign {
            cell_name: self.name.clone(),
            pt: Some(LefPoint::new(decimal(0), decimal(0))),
            orient: Default::default(),
        });

        for port in &self.ports {
            let mut layers = Vec::new();
            for layer in Layer::ALL.iter().filter(|l| l.lef_name().is_some()) {
                let mut rects: Vec<Rect> = shapes
                    .iter()
                    .filter(|s| s.layer == *layer && s.net.as_deref() == Some(port))
                    .map(|s| s.rect)
                    .collect();
                rects.extend(
                    self.pins
                        .iter()
                        .filter(|p| p.layer == *layer && &p.name == port)
                        .map(|p| p.rect),
                );
                if *layer == Layer::Li1 || rects.is_empty() {
                    continue;
                }
                rects.sort();
                rects.dedup();
                layers.push(lef_layer(layer, &rects, bbox.x0, bbox.y0));
            }
            let mut pin = LefPin::default();
            pin.name = port.clone();
            pin.direction = Some(LefPinDirection::Inout);
            pin.use_ = Some(LefPinUse::Analog);
            pin.ports = vec![LefPort {
                class: None,
                layers,
            }];
            cell.pins.push(pin);
        }

        for layer in Layer::ALL.iter().filter(|l| l.lef_name().is_some()) {
            let mut rects: Vec<Rect> = shapes
                .iter()
                .filter(|s| {
                    s.layer == *layer
                        && (*layer == Layer::Li1
                            || !s.net.as_ref().is_some_and(|n| self.ports.contains(n)))
                })
                .map(|s| s.rect)
                .collect();
            if rects.is_empty() {
                continue;
            }
            rects.sort();
            rects.dedup();
            cell.obs.push(lef_layer(layer, &rects, bbox.x0, bbox.y0));
        }

        let mut library = LefLibrary::new();
        library.version = Some(LefDecimal::new(58, 1));
        library.units = Some(lef21::LefUnits {
            database_microns: Some(
                lef21::LefDbuPerMicron::try_new(LefDecimal::from(1000)).expect("1000 is allowed"),
            ),
            ..Default::default()
        });
        library.macros.push(cell);
        library
    }

    /// LEF text. lef21 0.2.0 writes `MACRO name ;`, which is not LEF and which its own
    /// reader refuses, so the semicolon is dropped from that line.
    pub fn lef_text(&self) -> Result<String, String> {
        let text = self.to_lef().to_string().map_err(|e| format!("{e:?}"))?;
        let wrong = format!("MACRO {} ; ", self.name);
        let fixed: Vec<String> = text
            .lines()
            .map(|line| {
                if line.trim_end() == wrong.trim_end() {
                    format!("MACRO {}", self.name)
                } else {
                    line.to_string()
                }
            })
            .collect();
        Ok(fixed.join("\n") + "\n")
    }

    pub fn to_spice(&self) -> String {
        let mut text = String::new();
        let _ = writeln!(
            text,
            "* {} written by wairn build from {}",
            self.name, self.source
        );
        for (index, cell) in self.hierarchy().into_iter().enumerate() {
            if index > 0 {
                text.push('\n');
            }
            cell.write_subckt(&mut text);
        }
        text
    }

    fn write_subckt(&self, text: &mut String) {
        let _ = writeln!(text, ".subckt {} {}", self.name, self.ports.join(" "));
        for (index, t) in self.transistors.iter().enumerate() {
            let _ = writeln!(
                text,
                "X{index} {} {} {} {} {} w={} l={}",
                t.drain,
                t.gate,
                t.source,
                t.body,
                t.model,
                nm_to_um_string(t.w_nm),
                nm_to_um_string(t.l_nm)
            );
        }
        let first = self.transistors.len();
        for (index, c) in self.capacitors.iter().enumerate() {
            let _ = writeln!(
                text,
                "X{} {} {} {} w={} l={}",
                first + index,
                c.top,
                c.bottom,
                c.model,
                nm_to_um_string(c.w_nm),
                nm_to_um_string(c.l_nm)
            );
        }
        for instance in &self.instances {
            let _ = writeln!(
                text,
                "X{} {} {}",
                instance.name,
                instance.nets.join(" "),
                instance.cell.name
            );
        }
        let _ = writeln!(text, ".ends {}", self.name);
    }
}

/// Nanometres as a LEF decimal in micrometres.
pub fn decimal(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3).normalize()
}

fn boundary(layer: i16, datatype: i16, r: &Rect) -> GdsElement {
    let corners = [
        (r.x0, r.y0),
        (r.x1, r.y0),
        (r.x1, r.y1),
        (r.x0, r.y1),
        (r.x0, r.y0),
    ];
    GdsElement::GdsBoundary(GdsBoundary {
        layer,
        datatype,
        xy: corners
            .iter()
            .map(|(x, y)| GdsPoint::new(*x as i32, *y as i32))
            .collect(),
        elflags: None,
        plex: None,
        properties: Vec::new(),
    })
}

/// A text on the label datatype at the centre of `r`.
fn text(name: &str, layer: i16, r: &Rect) -> GdsElement {
    let centre = r.centre();
    GdsElement::GdsTextElem(GdsTextElem {
        string: name.to_string(),
        layer,
        texttype: LABEL_DATATYPE,
        xy: GdsPoint::new(centre.x as i32, centre.y as i32),
        presentation: None,
        path_type: None,
        width: None,
        strans: None,
        elflags: None,
        plex: None,
        properties: Vec::new(),
    })
}

fn lef_layer(layer: &Layer, rects: &[Rect], x0: i64, y0: i64) -> LefLayerGeometries {
    let mut geometries = LefLayerGeometries::default();
    geometries.layer_name = layer.lef_name().unwrap_or_default().to_string();
    geometries.geometries = rects
        .iter()
        .map(|r| {
            LefGeometry::Shape(LefShape::Rect(
                LefPoint::new(decimal(r.x0 - x0), decimal(r.y0 - y0)),
                LefPoint::new(decimal(r.x1 - x0), decimal(r.y1 - y0)),
            ))
        })
        .collect();
    geometries
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::collections::BTreeSet;

    fn sample() -> Cell {
        let mut cell = Cell::new("sample", &["a", "b"]);
        cell.add_net(Layer::Met1, Rect::new(0, 0, 400, 230), "a");
        cell.add_net(Layer::Met2, Rect::new(100, 500, 420, 760), "b");
        cell.add_net(Layer::Li1, Rect::new(0, 300, 170, 700), "a");
        cell.add(Layer::Diff, Rect::new(-50, 250, 600, 900));
        cell.add_pin("a", Layer::Met1, Rect::new(0, 0, 400, 230));
        cell.add_pin("b", Layer::Met2, Rect::new(100, 500, 420, 760));
        cell.transistors.push(Transistor {
            model: "sky130_fd_pr__nfet_01v8_lvt".to_string(),
            drain: "a".to_string(),
            gate: "b".to_string(),
            source: "a".to_string(),
            body: "b".to_string(),
            w_nm: 420,
            l_nm: 350,
        });
        cell.move_to_origin();
        cell
    }

    fn scratch(name: &str) -> std::path::PathBuf {
        let folder = std::env::temp_dir().join(format!("wairn-cell-{}-{name}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    #[test]
    fn origin_moves_to_bbox_corner() {
        let cell = sample();
        assert_eq!(cell.bbox(), Some(Rect::new(0, 0, 650, 900)));
        assert!(cell.problems().is_empty());
    }

    #[test]
    fn problems_name_off_grid_shapes_and_unpinned_ports() {
        let mut cell = sample();
        cell.add(Layer::Poly, Rect::new(0, 0, 151, 200));
        cell.ports.push("c".to_string());
        let problems = cell.problems();
        assert_eq!(problems.len(), 2, "{problems:?}");
        assert!(problems[0].contains("off the grid"));
        assert!(problems[1].contains("port c"));
    }

    #[test]
    fn gds_read_back_holds_the_shapes() {
        let cell = sample();
        let path = scratch("gds").join("sample.gds");
        cell.to_gds().save(&path).unwrap();
        let library = GdsLibrary::load(&path).unwrap();
        assert_eq!(library.structs.len(), 1);
        assert_eq!(library.structs[0].name, "sample");
        assert_eq!(library.units.db_unit(), 1e-9);
        let mut read = BTreeSet::new();
        let mut labels = BTreeSet::new();
        for element in &library.structs[0].elems {
            match element {
                GdsElement::GdsBoundary(b) => {
                    let xs: Vec<i64> = b.xy.iter().map(|p| p.x as i64).collect();
                    let ys: Vec<i64> = b.xy.iter().map(|p| p.y as i64).collect();
                    let r = Rect::new(
                        *xs.iter().min().unwrap(),
                        *ys.iter().min().unwrap(),
                        *xs.iter().max().unwrap(),
                        *ys.iter().max().unwrap(),
                    );
                    read.insert((b.layer, b.datatype, r));
                }
                GdsElement::GdsTextElem(t) => {
                    labels.insert((t.string.clone(), t.layer, t.texttype));
                }
                _ => panic!("unexpected element {element:?}"),
            }
        }
        let mut written = BTreeSet::new();
        for shape in &cell.shapes {
            let (layer, datatype) = shape.layer.gds();
            written.insert((layer, datatype, shape.rect));
        }
        for pin in &cell.pins {
            written.insert((pin.layer.gds().0, PIN_DATATYPE, pin.rect));
        }
        assert_eq!(read, written);
        let expected: BTreeSet<_> = [("a".to_string(), 68, 5), ("b".to_string(), 69, 5)].into();
        assert_eq!(labels, expected);
    }

    #[test]
    fn lef_read_back_holds_the_pins() {
        let cell = sample();
        let path = scratch("lef").join("sample.lef");
        std::fs::write(&path, cell.lef_text().unwrap()).unwrap();
        let library = LefLibrary::open(&path).unwrap();
        let lef = &library.macros[0];
        assert_eq!(lef.name, "sample");
        assert_eq!(lef.size, Some((decimal(650), decimal(900))));
        let names: Vec<&str> = lef.pins.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(names, vec!["a", "b"]);
        let b = &lef.pins[1].ports[0].layers[0];
        assert_eq!(b.layer_name, "met2");
        assert_eq!(
            b.geometries,
            vec![LefGeometry::Shape(LefShape::Rect(
                LefPoint::new(decimal(150), decimal(500)),
                LefPoint::new(decimal(470), decimal(760)),
            ))]
        );
        let obstruction: Vec<&str> = lef.obs.iter().map(|o| o.layer_name.as_str()).collect();
        assert_eq!(obstruction, vec!["li1"]);
    }

    #[test]
    fn a_label_is_a_text_alone_and_neither_pin_nor_port() {
        let mut cell = sample();
        cell.add_net(Layer::Met2, Rect::new(150, 800, 650, 900), "inner");
        cell.add_label("inner", Layer::Met2, Rect::new(150, 800, 650, 900));
        assert!(cell.problems().is_empty(), "{:?}", cell.problems());
        assert_eq!(cell.bbox(), Some(Rect::new(0, 0, 650, 900)));

        let library = cell.to_gds();
        let mut texts = Vec::new();
        let mut pin_shapes = Vec::new();
        for element in &library.structs[0].elems {
            match element {
                GdsElement::GdsTextElem(t) => {
                    texts.push((t.string.clone(), t.layer, t.texttype, t.xy.x, t.xy.y))
                }
                GdsElement::GdsBoundary(b) if b.datatype == PIN_DATATYPE => {
                    pin_shapes.push(b.layer)
                }
                _ => {}
            }
        }
        assert_eq!(texts[2], ("inner".to_string(), 69, 5, 400, 850));
        assert_eq!(texts.len(), 3);
        assert_eq!(pin_shapes, vec![68, 69]);

        let lef = cell.to_lef();
        let names: Vec<&str> = lef.macros[0].pins.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(names, vec!["a", "b"]);
        let obstruction: Vec<&str> = lef.macros[0]
            .obs
            .iter()
            .map(|o| o.layer_name.as_str())
            .collect();
        assert_eq!(obstruction, vec!["li1", "met2"]);
        assert!(cell.to_spice().lines().any(|l| l == ".subckt sample a b"));

        // the label moves with the shapes
        let mut moved = Cell::new("moved", &[]);
        moved.add_net(Layer::Met3, Rect::new(-500, -300, 500, 100), "inner");
        moved.add_label("inner", Layer::Met3, Rect::new(-500, -300, 500, 100));
        moved.move_to_origin();
        assert_eq!(moved.labels[0].rect, Rect::new(0, 0, 1000, 400));
    }

    #[test]
    fn problems_name_a_label_off_metal_off_the_grid_or_on_a_port() {
        let mut cell = sample();
        cell.add_label("a", Layer::Met1, Rect::new(50, 0, 450, 230));
        cell.add_label("inner", Layer::Poly, Rect::new(0, 0, 200, 200));
        cell.add_label("other", Layer::Met2, Rect::new(0, 0, 203, 200));
        let problems = cell.problems();
        assert_eq!(problems.len(), 3, "{problems:?}");
        assert!(
            problems[0].contains("label inner is on Poly, not on metal"),
            "{problems:?}"
        );
        assert!(problems[1].contains("label other"), "{problems:?}");
        assert!(problems[1].contains("off the grid"), "{problems:?}");
        assert!(problems[2].contains("label a names a port"), "{problems:?}");
    }

    fn placing() -> Cell {
        let mut top = Cell::new("top", &["p", "q"]);
        for (name, orientation, x, nets) in [
            ("upright", Orientation::R0, 1000, ["p", "q"]),
            ("flipped", Orientation::MX, 5000, ["q", "inner"]),
        ] {
            top.instances.push(Instance {
                name: name.to_string(),
                cell: sample(),
                place: Transform::new(orientation, x, 2000),
                nets: nets.iter().map(|n| n.to_string()).collect(),
            });
        }
        top.add_net(Layer::Met2, Rect::new(0, 0, 6000, 200), "q");
        top.add_pin("p", Layer::Met1, Rect::new(1000, 2000, 1400, 2230));
        top.add_pin("q", Layer::Met2, Rect::new(0, 0, 6000, 200));
        top
    }

    #[test]
    fn instances_are_references_in_gds_and_calls_in_spice() {
        let top = placing();
        assert!(top.problems().is_empty(), "{:?}", top.problems());
        let library = top.to_gds();
        let names: Vec<&str> = library.structs.iter().map(|s| s.name.as_str()).collect();
        assert_eq!(names, vec!["sample", "top"]);
        let references: Vec<(String, i32, bool)> = library.structs[1]
            .elems
            .iter()
            .filter_map(|e| match e {
                GdsElement::GdsStructRef(r) => Some((
                    r.name.clone(),
                    r.xy.x,
                    r.strans.as_ref().is_some_and(|t| t.reflected),
                )),
                _ => None,
            })
            .collect();
        assert_eq!(
            references,
            vec![
                ("sample".to_string(), 1000, false),
                ("sample".to_string(), 5000, true)
            ]
        );

        // the reader flattens the references back onto the shapes placed
        let layout = crate::check::gds::from_library(&library, "top").unwrap();
        let mut read: Vec<Rect> = layout.on(Layer::Met1).to_vec();
        read.sort();
        let mut placed: Vec<Rect> = top
            .flat_shapes()
            .iter()
            .filter(|s| s.layer == Layer::Met1)
            .map(|s| s.rect)
            .chain(
                top.instances
                    .iter()
                    .flat_map(|i| i.cell.pins.iter().map(move |p| (p, i)))
                    .filter(|(p, _)| p.layer == Layer::Met1)
                    .map(|(p, i)| p.rect.transform(&i.place)),
            )
            .chain(
                top.pins
                    .iter()
                    .filter(|p| p.layer == Layer::Met1)
                    .map(|p| p.rect),
            )
            .collect();
        placed.sort();
        assert_eq!(read, placed);
        assert!(read.contains(&Rect::new(5050, 1770, 5450, 2000)));

        let text = top.to_spice();
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines[1], ".subckt sample a b");
        assert_eq!(lines[4], "");
        assert_eq!(lines[5], ".subckt top p q");
        assert_eq!(lines[6], "Xupright p q sample");
        assert_eq!(lines[7], "Xflipped q inner sample");
        assert_eq!(lines[8], ".ends top");
    }

    #[test]
    fn the_abstract_of_a_block_holds_its_instances_metal() {
        let top = placing();
        let path = scratch("block").join("top.lef");
        std::fs::write(&path, top.lef_text().unwrap()).unwrap();
        let library = LefLibrary::open(&path).unwrap();
        let lef = &library.macros[0];
        assert_eq!(lef.size, Some((decimal(6000), decimal(2900))));
        let layers = |pin: usize| -> Vec<String> {
            lef.pins[pin].ports[0]
                .layers
                .iter()
                .map(|l| l.layer_name.clone())
                .collect()
        };
        // p is the a of the upright instance, on met1; q is its b and the a of the
        // flipped one, on met1 and met2
        assert_eq!(layers(0), vec!["met1"]);
        assert_eq!(layers(1), vec!["met1", "met2"]);
        let obstruction: Vec<&str> = lef.obs.iter().map(|o| o.layer_name.as_str()).collect();
        assert_eq!(obstruction, vec!["li1", "met2"]);
    }

    #[test]
    fn misplaced_and_misnamed_instances_are_problems() {
        let mut top = placing();
        top.instances[0].nets.pop();
        top.instances[1].place.offset.y += 3;
        let mut other = sample();
        other.shapes.pop();
        top.instances.push(Instance {
            name: "third".to_string(),
            cell: other,
            place: Transform::new(Orientation::R0, 9000, 0),
            nets: vec!["p".to_string(), "q".to_string()],
        });
        let problems = top.problems();
        assert_eq!(problems.len(), 3, "{problems:?}");
        assert!(problems[0].contains("instance upright joins 1 nets to the 2 ports"));
        assert!(problems[1].contains("instance flipped is placed at (5000, 2003), off the grid"));
        assert!(problems[2].contains("two different cells are named sample"));
    }

    #[test]
    fn spice_lists_every_transistor() {
        let text = sample().to_spice();
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines[1], ".subckt sample a b");
        assert_eq!(
            lines[2],
            "X0 a b a b sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35"
        );
        assert_eq!(lines[3], ".ends sample");
    }
}
