use std::collections::{BTreeMap, HashMap};
use std::path::Path;
use std::rc::Rc;

use gds21::{GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct};

use crate::geom::{Point, Rect};
use crate::sky130::{Layer, LABEL_DATATYPE, PIN_DATATYPE};

/// A label on a routing layer, at a point in top-cell coordinates.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Label {
    pub text: String,
    pub layer: Layer,
    pub at: Point,
    /// Placed in the top structure itself rather than in an instance.
    pub top: bool,
}

/// The top structure flattened into rectangles of the layers the checker knows.
/// Pin shapes are filed under their routing layer.
#[derive(Clone, Debug, Default)]
pub struct Layout {
    pub rects: BTreeMap<Layer, Vec<Rect>>,
    pub labels: Vec<Label>,
}

impl Layout {
    pub fn on(&self, layer: Layer) -> &[Rect] {
        self.rects.get(&layer).map(|v| v.as_slice()).unwrap_or(&[])
    }

    /// The labels that name the cell's ports. These are the labels of the top
    /// structure, and the labels of its instances only when the top has none, so
    /// that a cell placed in a bare wrapper keeps its ports while the port labels
    /// of a block's own instances do not count as ports of the block.
    pub fn ports(&self) -> Vec<usize> {
        let own = self.labels.iter().any(|l| l.top);
        (0..self.labels.len())
            .filter(|&i| self.labels[i].top || !own)
            .collect()
    }
}

/// Reads `path` and flattens the structure named `top`.
pub fn read(path: &Path, top: &str) -> Result<Layout, String> {
    if !path.exists() {
        return Err(format!("{}: no such file", path.display()));
    }
    if !path.is_file() {
        return Err(format!("{}: not a file", path.display()));
    }
    let library = GdsLibrary::load(path).map_err(|e| {
        let mut text = format!("{e}");
        if text.len() > 300 {
            let mut end = 300;
            while !text.is_char_boundary(end) {
                end -= 1;
            }
            text.truncate(end);
            text.push_str(" ...");
        }
        format!("{}: not readable as GDS: {text}", path.display())
    })?;
    from_library(&library, top).map_err(|e| format!("{}: {e}", path.display()))
}

pub fn from_library(library: &GdsLibrary, top: &str) -> Result<Layout, String> {
    let unit = library.units.db_unit();
    let one_nm = (unit - 1e-9).abs() <= 1e-15;
    if !one_nm {
        return Err(format!(
            "the database unit is {unit:e} m, and the checker reads only 1 nm"
        ));
    }

    let mut structs = HashMap::new();
    for s in &library.structs {
        if structs.insert(s.name.as_str(), s).is_some() {
            return Err(format!("structure {} is defined twice", s.name));
        }
    }
    if !structs.contains_key(top) {
        return Err(format!("no structure named {top}"));
    }

    let mut flattener = Flattener {
        structs,
        done: HashMap::new(),
        open: Vec::new(),
    };
    let flat = flattener.flatten(top)?;

    let mut layout = Layout::default();
    for (layer, rect) in &flat.rects {
        layout.rects.entry(*layer).or_default().push(*rect);
    }
    layout.labels = flat.labels.clone();
    Ok(layout)
}

#[derive(Default)]
struct Flat {
    rects: Vec<(Layer, Rect)>,
    labels: Vec<Label>,
}

struct Flattener<'a> {
    structs: HashMap<&'a str, &'a GdsStruct>,
    done: HashMap<String, Rc<Flat>>,
    open: Vec<String>,
}

impl<'a> Flattener<'a> {
    fn flatten(&mut self, name: &str) -> Result<Rc<Flat>, String> {
        if let Some(flat) = self.done.get(name) {
            return Ok(flat.clone());
        }
        if self.open.iter().any(|n| n == name) {
            return Err(format!(
                "structure {name} places itself ({} -> {name})",
                self.open.join(" -> ")
            ));
        }
        let Some(strukt) = self.structs.get(name).copied() else {
            let parent = self.open.last().cloned().unwrap_or_default();
            return Err(format!(
                "{parent} places {name}, which the file does not hold"
            ));
        };
        self.open.push(name.to_string());

        let mut flat = Flat::default();
        for element in &strukt.elems {
            match element {
                GdsElement::GdsBoundary(b) => {
                    let rect = rectangle(&b.xy).ok_or_else(|| {
                        format!(
                            "{name}: a boundary on layer {}/{} is not a rectangle",
                            b.layer, b.datatype
                        )
                    })?;
                    if let Some(layer) = layer_of(b.layer, b.datatype) {
                        flat.rects.push((layer, rect));
                    }
                }
                GdsElement::GdsTextElem(t) => {
                    if t.texttype != LABEL_DATATYPE {
                        continue;
                    }
                    if let Some(layer) = Layer::from_gds(t.layer, 20).filter(|l| l.is_metal()) {
                        flat.labels.push(Label {
                            text: t.string.clone(),
                            layer,
                            at: Point::new(t.xy.x as i64, t.xy.y as i64),
                            top: true,
                        });
                    }
                }
                GdsElement::GdsPath(p) => {
                    return Err(format!(
                        "{name}: a path on layer {}/{}, and the checker reads only rectangles",
                        p.layer, p.datatype
                    ));
                }
                GdsElement::GdsBox(b) => {
                    return Err(format!(
                        "{name}: a box element on layer {}/{}, and the checker reads only rectangles",
                        b.layer, b.boxtype
                    ));
                }
                GdsElement::GdsNode(n) => {
                    return Err(format!(
                        "{name}: a node element on layer {}/{}, which the checker does not read",
                        n.layer, n.nodetype
                    ));
                }
                GdsElement::GdsStructRef(r) => {
                    let child = self.flatten(&r.name)?;
                    let place = Placement::new(r.strans.as_ref(), &r.xy)
                        .map_err(|e| format!("{name}: the instance of {}: {e}", r.name))?;
                    place.append(&child, &mut flat);
                }
                GdsElement::GdsArrayRef(a) => {
                    let child = self.flatten(&a.name)?;
                    let steps = array_steps(a.cols, a.rows, &a.xy)
                        .map_err(|e| format!("{name}: the array of {}: {e}", a.name))?;
                    for (dx, dy) in steps {
                        let origin = GdsPoint::new(a.xy[0].x + dx, a.xy[0].y + dy);
                        let place = Placement::new(a.strans.as_ref(), &origin)
                            .map_err(|e| format!("{name}: the array of {}: {e}", a.name))?;
                        place.append(&child, &mut flat);
                    }
                }
            }
        }

        self.open.pop();
        let flat = Rc::new(flat);
        self.done.insert(name.to_string(), flat.clone());
        Ok(flat)
    }
}

/// Drawn shapes by their own layer, pin shapes by the routing layer they sit on.
fn layer_of(number: i16, datatype: i16) -> Option<Layer> {
    if datatype == PIN_DATATYPE {
        return Layer::from_gds(number, 20).filter(|l| l.is_metal());
    }
    Layer::from_gds(number, datatype)
}

/// The rectangle that a closed boundary outlines, if it is one of positive area.
fn rectangle(xy: &[GdsPoint]) -> Option<Rect> {
    let mut points: Vec<(i64, i64)> = xy.iter().map(|p| (p.x as i64, p.y as i64)).collect();
    if points.len() == 5 && points[0] == points[4] {
        points.pop();
    }
    if points.len() != 4 {
        return None;
    }
    let x0 = points.iter().map(|p| p.0).min()?;
    let x1 = points.iter().map(|p| p.0).max()?;
    let y0 = points.iter().map(|p| p.1).min()?;
    let y1 = points.iter().map(|p| p.1).max()?;
    if x0 == x1 || y0 == y1 {
        return None;
    }
    for (index, p) in points.iter().enumerate() {
        let q = points[(index + 1) % 4];
        let corner = (p.0 == x0 || p.0 == x1) && (p.1 == y0 || p.1 == y1);
        let axis = (p.0 == q.0) != (p.1 == q.1);
        if !corner || !axis {
            return None;
        }
    }
    Some(Rect::new(x0, y0, x1, y1))
}

/// Offsets of every element of an array from its first, in parent coordinates.
fn array_steps(cols: i16, rows: i16, xy: &[GdsPoint; 3]) -> Result<Vec<(i32, i32)>, String> {
    if cols < 1 || rows < 1 {
        return Err(format!("{cols} columns by {rows} rows"));
    }
    let (cols, rows) = (cols as i64, rows as i64);
    let span = |p: &GdsPoint, count: i64| -> Result<(i64, i64), String> {
        let dx = p.x as i64 - xy[0].x as i64;
        let dy = p.y as i64 - xy[0].y as i64;
        if dx % count != 0 || dy % count != 0 {
            return Err("the pitch is not a whole number of database units".to_string());
        }
        Ok((dx / count, dy / count))
    };
    let column = span(&xy[1], cols)?;
    let row = span(&xy[2], rows)?;
    let mut steps = Vec::new();
    for r in 0..rows {
        for c in 0..cols {
            let dx = c * column.0 + r * row.0;
            let dy = c * column.1 + r * row.1;
            steps.push((dx as i32, dy as i32));
        }
    }
    Ok(steps)
}

/// A right-angle orientation with an optional reflection about x, then an offset.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
struct Placement {
    xx: i64,
    xy: i64,
    yx: i64,
    yy: i64,
    dx: i64,
    dy: i64,
}

impl Placement {
    fn new(strans: Option<&GdsStrans>, origin: &GdsPoint) -> Result<Placement, String> {
        let mut place = Placement {
            xx: 1,
            xy: 0,
            yx: 0,
            yy: 1,
            dx: origin.x as i64,
            dy: origin.y as i64,
        };
        let Some(s) = strans else {
            return Ok(place);
        };
        if s.abs_mag || s.abs_angle {
            return Err("absolute magnification or angle is not supported".to_string());
        }
        if let Some(mag) = s.mag {
            if (mag - 1.0).abs() > 1e-9 {
                return Err(format!("magnification {mag} is not supported"));
            }
        }
        let angle = s.angle.unwrap_or(0.0);
        let turned = angle.rem_euclid(360.0);
        let quarters = (turned / 90.0).round();
        if !angle.is_finite() || (turned - quarters * 90.0).abs() > 1e-9 {
            return Err(format!("rotation by {angle} degrees is not supported"));
        }
        let flip = if s.reflected { -1 } else { 1 };
        let (cos, sin) = match quarters as i64 % 4 {
            0 => (1, 0),
            1 => (0, 1),
            2 => (-1, 0),
            _ => (0, -1),
        };
        // rotation after reflection: [cos -sin; sin cos] * [1 0; 0 flip]
        place.xx = cos;
        place.xy = -sin * flip;
        place.yx = sin;
        place.yy = cos * flip;
        Ok(place)
    }

    fn point(&self, p: Point) -> Point {
        Point::new(
            self.xx * p.x + self.xy * p.y + self.dx,
            self.yx * p.x + self.yy * p.y + self.dy,
        )
    }

    fn rect(&self, r: &Rect) -> Rect {
        let a = self.point(Point::new(r.x0, r.y0));
        let b = self.point(Point::new(r.x1, r.y1));
        Rect::new(a.x, a.y, b.x, b.y)
    }

    fn append(&self, child: &Flat, into: &mut Flat) {
        into.rects
            .extend(child.rects.iter().map(|(layer, r)| (*layer, self.rect(r))));
        into.labels.extend(child.labels.iter().map(|l| Label {
            text: l.text.clone(),
            layer: l.layer,
            at: self.point(l.at),
            top: false,
        }));
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use gds21::{GdsArrayRef, GdsBoundary, GdsBox, GdsPath, GdsStructRef, GdsUnits};

    fn boundary(layer: i16, datatype: i16, points: &[(i32, i32)]) -> GdsElement {
        GdsElement::GdsBoundary(GdsBoundary {
            layer,
            datatype,
            xy: points.iter().map(|(x, y)| GdsPoint::new(*x, *y)).collect(),
            ..Default::default()
        })
    }

    fn square(layer: i16, datatype: i16, x: i32, y: i32, size: i32) -> GdsElement {
        boundary(
            layer,
            datatype,
            &[
                (x, y),
                (x + size, y),
                (x + size, y + size),
                (x, y + size),
                (x, y),
            ],
        )
    }

    fn library(elems: Vec<GdsElement>) -> GdsLibrary {
        let mut top = GdsStruct::new("top");
        top.elems = elems;
        let mut library = GdsLibrary::new("lib");
        library.units = GdsUnits::new(1e-3, 1e-9);
        library.structs.push(top);
        library
    }

    fn with_child(mut library: GdsLibrary, place: GdsElement) -> GdsLibrary {
        let mut child = GdsStruct::new("child");
        child.elems = vec![boundary(
            68,
            20,
            &[(0, 0), (100, 0), (100, 40), (0, 40), (0, 0)],
        )];
        library.structs.push(child);
        library.structs[0].elems.push(place);
        library
    }

    fn reference(strans: Option<GdsStrans>) -> GdsElement {
        GdsElement::GdsStructRef(GdsStructRef {
            name: "child".to_string(),
            xy: GdsPoint::new(1000, 2000),
            strans,
            ..Default::default()
        })
    }

    fn strans(reflected: bool, angle: f64, mag: Option<f64>) -> Option<GdsStrans> {
        Some(GdsStrans {
            reflected,
            abs_mag: false,
            abs_angle: false,
            mag,
            angle: Some(angle),
        })
    }

    #[test]
    fn rectangles_in_either_winding_and_pins_as_metal() {
        let layout = from_library(
            &library(vec![
                square(68, 20, 0, 0, 100),
                boundary(68, 16, &[(0, 0), (0, 50), (50, 50), (50, 0), (0, 0)]),
                square(235, 4, 0, 0, 10),
            ]),
            "top",
        )
        .unwrap();
        assert_eq!(
            layout.on(Layer::Met1),
            &[Rect::new(0, 0, 100, 100), Rect::new(0, 0, 50, 50)]
        );
        assert_eq!(layout.rects.len(), 1);
    }

    #[test]
    fn non_rectangles_paths_and_boxes_name_the_layer() {
        let ell = boundary(
            67,
            20,
            &[
                (0, 0),
                (200, 0),
                (200, 100),
                (100, 100),
                (100, 200),
                (0, 200),
                (0, 0),
            ],
        );
        let error = from_library(&library(vec![ell]), "top").unwrap_err();
        assert!(
            error.contains("67/20") && error.contains("not a rectangle"),
            "{error}"
        );

        let slanted = boundary(68, 20, &[(0, 0), (100, 10), (100, 110), (0, 100), (0, 0)]);
        let error = from_library(&library(vec![slanted]), "top").unwrap_err();
        assert!(error.contains("68/20"), "{error}");

        let path = GdsElement::GdsPath(GdsPath {
            layer: 69,
            datatype: 20,
            xy: vec![GdsPoint::new(0, 0), GdsPoint::new(1000, 0)],
            width: Some(140),
            ..Default::default()
        });
        let error = from_library(&library(vec![path]), "top").unwrap_err();
        assert!(error.contains("path on layer 69/20"), "{error}");

        let corners = [(0, 0), (10, 0), (10, 10), (0, 10), (0, 0)];
        let block = GdsElement::GdsBox(GdsBox {
            layer: 65,
            boxtype: 44,
            xy: corners.map(|(x, y)| GdsPoint::new(x, y)),
            ..Default::default()
        });
        let error = from_library(&library(vec![block]), "top").unwrap_err();
        assert!(error.contains("box element on layer 65/44"), "{error}");
    }

    #[test]
    fn other_units_and_missing_top_are_errors() {
        let mut coarse = library(vec![square(68, 20, 0, 0, 100)]);
        coarse.units = GdsUnits::new(1e-2, 1e-8);
        assert!(from_library(&coarse, "top")
            .unwrap_err()
            .contains("database unit"));
        let fine = library(vec![]);
        assert!(from_library(&fine, "other")
            .unwrap_err()
            .contains("no structure named other"));
    }

    #[test]
    fn references_turn_and_reflect() {
        let cases = [
            (None, Rect::new(1000, 2000, 1100, 2040)),
            (strans(false, 90.0, None), Rect::new(960, 2000, 1000, 2100)),
            (
                strans(false, 180.0, Some(1.0)),
                Rect::new(900, 1960, 1000, 2000),
            ),
            (
                strans(false, -90.0, None),
                Rect::new(1000, 1900, 1040, 2000),
            ),
            (strans(true, 0.0, None), Rect::new(1000, 1960, 1100, 2000)),
            (strans(true, 90.0, None), Rect::new(1000, 2000, 1040, 2100)),
        ];
        for (turn, expected) in cases {
            let layout =
                from_library(&with_child(library(vec![]), reference(turn.clone())), "top").unwrap();
            assert_eq!(layout.on(Layer::Met1), &[expected], "{turn:?}");
        }
    }

    #[test]
    fn magnification_and_odd_angles_are_errors() {
        let error = from_library(
            &with_child(library(vec![]), reference(strans(false, 0.0, Some(2.0)))),
            "top",
        )
        .unwrap_err();
        assert!(error.contains("magnification 2"), "{error}");
        let error = from_library(
            &with_child(library(vec![]), reference(strans(false, 45.0, None))),
            "top",
        )
        .unwrap_err();
        assert!(error.contains("rotation by 45"), "{error}");
        let error = from_library(
            &with_child(library(vec![]), reference(strans(false, 90.005, None))),
            "top",
        )
        .unwrap_err();
        assert!(error.contains("rotation"), "{error}");
    }

    #[test]
    fn arrays_step_by_their_pitch() {
        let array = GdsElement::GdsArrayRef(GdsArrayRef {
            name: "child".to_string(),
            xy: [
                GdsPoint::new(0, 0),
                GdsPoint::new(600, 0),
                GdsPoint::new(0, 200),
            ],
            cols: 3,
            rows: 2,
            strans: None,
            elflags: None,
            plex: None,
            properties: Vec::new(),
        });
        let layout = from_library(&with_child(library(vec![]), array), "top").unwrap();
        let mut found = layout.on(Layer::Met1).to_vec();
        found.sort();
        let mut expected = Vec::new();
        for x in [0, 200, 400] {
            for y in [0, 100] {
                expected.push(Rect::new(x, y, x + 100, y + 40));
            }
        }
        expected.sort();
        assert_eq!(found, expected);
    }

    #[test]
    fn missing_and_recursive_references_are_errors() {
        let mut lonely = library(vec![]);
        lonely.structs[0].elems.push(reference(None));
        assert!(from_library(&lonely, "top")
            .unwrap_err()
            .contains("does not hold"));

        let mut looped = with_child(library(vec![]), reference(None));
        let back = GdsElement::GdsStructRef(GdsStructRef {
            name: "top".to_string(),
            xy: GdsPoint::new(0, 0),
            ..Default::default()
        });
        looped.structs[1].elems.push(back);
        assert!(from_library(&looped, "top")
            .unwrap_err()
            .contains("places itself"));
    }
}
