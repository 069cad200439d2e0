use crate::cell::Cell;
use crate::check::ExpectedRing;
use crate::geom::{nm_to_um_string as um, snap_down, Rect};
use crate::prim::mos::{cut_row, MosArray, ParameterError};
use crate::sky130::rule::*;
use crate::sky130::{Layer, Polarity};

/// Smallest and largest side of the inner box, in nanometres.
pub const INNER_MIN: i64 = 2_000;
pub const INNER_MAX: i64 = 200_000;
/// Narrowest and widest tap annulus, in nanometres.
pub const WIDTH_MIN: i64 = 500;
pub const WIDTH_MAX: i64 = 5_000;
/// Clearance from everything an array draws to the inner edge of the tap, so that
/// the ring's implant and the array's body tap implant are spaced apart.
pub const ARRAY_CLEARANCE: i64 = IMPLANT_SPACE + IMPLANT_ENCLOSURE;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum RingKind {
    /// p+ tap in the substrate
    Ptap,
    /// n+ tap in an n-well annulus
    Nwell,
}

impl RingKind {
    pub const ALL: [RingKind; 2] = [RingKind::Ptap, RingKind::Nwell];

    pub fn name(&self) -> &'static str {
        match self {
            RingKind::Ptap => "ptap",
            RingKind::Nwell => "nwell",
        }
    }

    pub fn from_name(name: &str) -> Option<RingKind> {
        RingKind::ALL.iter().copied().find(|k| k.name() == name)
    }

    /// The polarity of the devices the ring may hold: NMOS in a p-tap ring, PMOS in an n-well ring.
    pub fn holds(&self) -> Polarity {
        match self {
            RingKind::Ptap => Polarity::N,
            RingKind::Nwell => Polarity::P,
        }
    }
}

/// A closed tap annulus around an inner box, with licon along every side and li1
/// and met1 over it.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct GuardRing {
    pub kind: RingKind,
    /// The hole of the tap annulus, in nanometres.
    pub inner_width: i64,
    pub inner_height: i64,
    /// Width of the tap annulus, in nanometres.
    pub width: i64,
}

impl GuardRing {
    pub fn check(&self) -> Result<(), ParameterError> {
        let fail = |field, message: String| Err(ParameterError { field, message });
        for (field, value) in [
            ("inner_width", self.inner_width),
            ("inner_height", self.inner_height),
        ] {
            if value < INNER_MIN {
                return fail(
                    field,
                    format!(
                        "{} um is less than the smallest inner box side of {} um",
                        um(value),
                        um(INNER_MIN)
                    ),
                );
            }
            if value > INNER_MAX {
                return fail(
                    field,
                    format!(
                        "{} um is more than the largest inner box side of {} um",
                        um(value),
                        um(INNER_MAX)
                    ),
                );
            }
        }
        if self.width < WIDTH_MIN {
            return fail(
                "width",
                format!(
                    "{} um is narrower than the {} um ring that an n-well annulus needs",
                    um(self.width),
                    um(WIDTH_MIN)
                ),
            );
        }
        if self.width > WIDTH_MAX {
            return fail(
                "width",
                format!(
                    "{} um is wider than the widest ring of {} um",
                    um(self.width),
                    um(WIDTH_MAX)
                ),
            );
        }
        Ok(())
    }

    /// Checks that the array is of the ring's polarity and fits its inner box.
    pub fn check_holds(&self, array: &MosArray) -> Result<(), ParameterError> {
        if array.device.polarity() != self.kind.holds() {
            return Err(ParameterError {
                field: "kind",
                message: format!(
                    "a {} ring holds {} arrays only, not {}",
                    self.kind.name(),
                    match self.kind.holds() {
                        Polarity::N => "NMOS",
                        Polarity::P => "PMOS",
                    },
                    array.device.model()
                ),
            });
        }
        let size = array.draw("size").bbox().expect("an array draws shapes");
        let need_width = size.width() + 2 * ARRAY_CLEARANCE;
        let need_height = size.height() + 2 * ARRAY_CLEARANCE;
        for (field, value, need) in [
            ("inner_width", self.inner_width, need_width),
            ("inner_height", self.inner_height, need_height),
        ] {
            if value < need {
                return Err(ParameterError {
                    field,
                    message: format!(
                        "{} um does not hold the array, which needs an inner box of at least {} x {} um",
                        um(value),
                        um(need_width),
                        um(need_height)
                    ),
                });
            }
        }
        Ok(())
    }

    /// The tap annulus: bottom and top strips span the full width, left and right
    /// strips lie between them. The inner box runs from the origin.
    fn strips(&self) -> [Rect; 4] {
        let (w, h, r) = (self.inner_width, self.inner_height, self.width);
        [
            Rect::new(-r, -r, w + r, 0),
            Rect::new(-r, h, w + r, h + r),
            Rect::new(-r, 0, 0, h),
            Rect::new(w, 0, w + r, h),
        ]
    }

    /// The outer edge of the tap annulus.
    pub fn outer(&self) -> Rect {
        Rect::new(
            -self.width,
            -self.width,
            self.inner_width + self.width,
            self.inner_height + self.width,
        )
    }

    /// Adds the ring's shapes to a cell with its inner box at the origin, every
    /// conductor on `net`. Returns the met1 of the bottom side, where the tie is labelled.
    pub fn draw_into(&self, cell: &mut Cell, net: &str, solid_well: bool) -> Rect {
        let strips = self.strips();
        for strip in &strips {
            cell.add_net(Layer::Tap, *strip, net);
            cell.add_net(Layer::Li1, *strip, net);
            cell.add_net(Layer::Met1, *strip, net);
        }

        let (implant, well) = match self.kind {
            RingKind::Ptap => (Layer::Psdm, None),
            RingKind::Nwell => (Layer::Nsdm, Some(NWELL_TAP_ENCLOSURE)),
        };
        for band in annulus(
            self.outer().grow(IMPLANT_ENCLOSURE),
            self.inner().grow(-IMPLANT_ENCLOSURE),
        ) {
            cell.add(implant, band);
        }
        if let Some(enclosure) = well {
            if solid_well {
                cell.add_net(Layer::Nwell, self.outer().grow(enclosure), net);
            } else {
                for band in annulus(self.outer().grow(enclosure), self.inner().grow(-enclosure)) {
                    cell.add_net(Layer::Nwell, band, net);
                }
            }
        }

        // contacts along every side
        let [bottom, top, left, right] = strips;
        let (w, h, r) = (self.inner_width, self.inner_height, self.width);
        let cuts = [
            (Layer::Licon, LICON, LICON_SPACE, TAP_LICON_END),
            (Layer::Mcon, MCON, MCON_SPACE, MET1_MCON_END),
        ];
        for (layer, size, space, end) in cuts {
            let along_x = (-r + end, w + r - end);
            let along_y = (space - RING_CUT_INSET, h - space + RING_CUT_INSET);
            for strip in [bottom, top] {
                cuts_in(cell, layer, strip, along_x, true, size, space, net);
            }
            for strip in [left, right] {
                cuts_in(cell, layer, strip, along_y, false, size, space, net);
            }
        }
        bottom
    }

    fn inner(&self) -> Rect {
        Rect::new(0, 0, self.inner_width, self.inner_height)
    }

    /// Draws the ring alone, with its one port `tie`.
    pub fn draw(&self, name: &str) -> Cell {
        let mut cell = Cell::new(name, &["tie"]);
        let label = self.draw_into(&mut cell, "tie", false);
        cell.add_pin("tie", Layer::Met1, label);
        cell.move_to_origin();
        cell
    }

    /// What the geometry checker must find of the ring: the label its tap reaches
    /// and the gates that lie in its hole.
    pub fn expected(&self, tie: &str, gates_inside: usize) -> ExpectedRing {
        ExpectedRing {
            tie: tie.to_string(),
            inner_width: self.inner_width,
            inner_height: self.inner_height,
            gates_inside,
        }
    }

    /// The ring drawn around an array by `draw_ringed`, and the array's own tap ring
    /// where it has one.
    pub fn rings_around(&self, array: &MosArray) -> Vec<ExpectedRing> {
        let mut rings = vec![self.expected("b", array.gates())];
        rings.extend(array.rings());
        rings
    }
}

/// Draws an array centred in a ring, as one cell with the ports of the array. The
/// array's body tap row is strapped on met1 to the bottom of the ring, which carries
/// the `b` label.
pub fn draw_ringed(array: &MosArray, ring: &GuardRing, name: &str) -> Cell {
    let mut cell = Cell::new(name, &["d", "g", "s", "b"]);
    let label = ring.draw_into(&mut cell, "b", ring.kind == RingKind::Nwell);

    let inner = array.draw(name);
    let size = inner.bbox().expect("an array draws shapes");
    let dx = snap_down((ring.inner_width - size.width()) / 2);
    let dy = snap_down((ring.inner_height - size.height()) / 2);
    cell.place(&inner, dx, dy);
    for pin in inner.pins.iter().filter(|p| p.name != "b") {
        cell.add_pin(&pin.name, pin.layer, pin.rect.translate(dx, dy));
    }

    // body strap
    let body = inner
        .pins
        .iter()
        .find(|p| p.name == "b")
        .map(|p| p.rect.translate(dx, dy))
        .expect("the array labels its body");
    let half = snap_down(body.width().min(BODY_STRAP_WIDTH) / 2);
    let centre = snap_down(body.centre().x);
    cell.add_net(
        Layer::Met1,
        Rect::new(centre - half, label.y1, centre + half, body.y1),
        "b",
    );
    cell.add_pin("b", Layer::Met1, label);

    cell.move_to_origin();
    cell
}

/// Width of the met1 strap from an array's body tap to its ring.
const BODY_STRAP_WIDTH: i64 = 1_000;

/// How far cuts on the left and right sides may reach towards the corners: the cuts
/// of the bottom and top sides stop this far inside the tap's inner edge.
const RING_CUT_INSET: i64 = 60;

/// Fills a strip with cuts: rows across its width, inset by RING_CUT_INSET from
/// each edge, and cuts along its length between the given bounds.
#[allow(clippy::too_many_arguments)]
fn cuts_in(
    cell: &mut Cell,
    layer: Layer,
    strip: Rect,
    along: (i64, i64),
    horizontal: bool,
    size: i64,
    space: i64,
    net: &str,
) {
    let across = if horizontal {
        (strip.y0, strip.y1)
    } else {
        (strip.x0, strip.x1)
    };
    let rows = cut_row(
        across.0 + RING_CUT_INSET,
        across.1 - RING_CUT_INSET,
        size,
        space,
    );
    let columns = cut_row(along.0, along.1, size, space);
    for a in &rows {
        for b in &columns {
            let cut = if horizontal {
                Rect::new(*b, *a, b + size, a + size)
            } else {
                Rect::new(*a, *b, a + size, b + size)
            };
            cell.add_net(layer, cut, net);
        }
    }
}

/// The four bands between an outer box and an inner box inside it.
fn annulus(outer: Rect, inner: Rect) -> [Rect; 4] {
    [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
    ]
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sky130::Device;

    fn ring(kind: RingKind, inner_width: i64, inner_height: i64, width: i64) -> GuardRing {
        GuardRing {
            kind,
            inner_width,
            inner_height,
            width,
        }
    }

    fn array(device: Device) -> MosArray {
        MosArray {
            device,
            w: 2000,
            l: 350,
            fingers: 4,
            dummies: 1,
        }
    }

    #[test]
    fn every_shape_on_grid_at_the_ends_of_each_range() {
        for kind in RingKind::ALL {
            for inner in [INNER_MIN, INNER_MIN + 5, 5_000, INNER_MAX] {
                for width in [WIDTH_MIN, WIDTH_MIN + 5, 1_000, WIDTH_MAX] {
                    let params = ring(kind, inner, INNER_MIN, width);
                    assert!(params.check().is_ok(), "{params:?}");
                    let cell = params.draw("t");
                    assert_eq!(cell.problems(), Vec::<String>::new(), "{params:?}");
                }
            }
        }
    }

    #[test]
    fn tap_is_a_closed_annulus_around_the_inner_box() {
        let params = ring(RingKind::Ptap, 5_000, 3_000, 500);
        let cell = params.draw("t");
        let tap = cell.rects(Layer::Tap);
        assert_eq!(tap.len(), 4);
        let outer = tap.iter().fold(tap[0], |acc, r| acc.union(r));
        assert_eq!((outer.width(), outer.height()), (6_000, 4_000));
        let area: i64 = tap.iter().map(|r| r.area()).sum();
        assert_eq!(area, 6_000 * 4_000 - 5_000 * 3_000);
    }

    #[test]
    fn licon_lies_on_tap_along_every_side() {
        let params = ring(RingKind::Nwell, 5_000, 3_000, 1_000);
        let cell = params.draw("t");
        let tap = cell.rects(Layer::Tap);
        let licons = cell.rects(Layer::Licon);
        for strip in &tap {
            let inside = licons
                .iter()
                .filter(|c| c.intersection(strip) == Some(**c))
                .count();
            assert!(inside >= 2, "{strip:?} holds {inside} licons");
        }
        assert!(licons
            .iter()
            .all(|c| tap.iter().any(|t| t.intersection(c) == Some(*c))));
    }

    #[test]
    fn nwell_is_an_annulus_alone_and_solid_around_pmos() {
        let alone = ring(RingKind::Nwell, 5_000, 5_000, 500).draw("t");
        assert_eq!(alone.rects(Layer::Nwell).len(), 4);
        assert!(ring(RingKind::Ptap, 5_000, 5_000, 500)
            .draw("t")
            .rects(Layer::Nwell)
            .is_empty());

        let params = ring(RingKind::Nwell, 6_000, 5_500, 500);
        let cell = draw_ringed(&array(Device::Pfet01v8Lvt), &params, "t");
        let wells = cell.rects(Layer::Nwell);
        let outer = wells.iter().fold(wells[0], |acc, r| acc.union(r));
        assert!(wells.contains(&outer), "{wells:?}");
    }

    #[test]
    fn ringed_array_keeps_its_devices_and_labels_the_body_on_the_ring() {
        let params = ring(RingKind::Ptap, 6_000, 5_500, 500);
        let cell = draw_ringed(&array(Device::Nfet01v8Lvt), &params, "t");
        assert_eq!(cell.problems(), Vec::<String>::new());
        assert_eq!(cell.transistors.len(), 4);
        let body: Vec<_> = cell.pins.iter().filter(|p| p.name == "b").collect();
        assert_eq!(body.len(), 1);
        let tap = cell.rects(Layer::Tap);
        let bottom = tap.iter().min_by_key(|r| (r.y0, -r.width())).unwrap();
        assert_eq!(body[0].rect.x0, bottom.x0);
        assert_eq!(body[0].rect.y1, bottom.y1);
    }

    #[test]
    fn parameter_limits_each_side() {
        let good = ring(RingKind::Ptap, INNER_MIN, INNER_MAX, WIDTH_MIN);
        assert!(good.check().is_ok());
        assert!(ring(RingKind::Ptap, INNER_MAX, INNER_MIN, WIDTH_MAX)
            .check()
            .is_ok());
        let field = |r: GuardRing| r.check().unwrap_err().field;
        assert_eq!(
            field(ring(RingKind::Ptap, INNER_MIN - 5, 5_000, 500)),
            "inner_width"
        );
        assert_eq!(
            field(ring(RingKind::Ptap, 5_000, INNER_MIN - 5, 500)),
            "inner_height"
        );
        assert_eq!(
            field(ring(RingKind::Ptap, INNER_MAX + 5, 5_000, 500)),
            "inner_width"
        );
        assert_eq!(
            field(ring(RingKind::Ptap, 5_000, INNER_MAX + 5, 500)),
            "inner_height"
        );
        assert_eq!(
            field(ring(RingKind::Nwell, 5_000, 5_000, WIDTH_MIN - 5)),
            "width"
        );
        assert_eq!(
            field(ring(RingKind::Nwell, 5_000, 5_000, WIDTH_MAX + 5)),
            "width"
        );
    }

    #[test]
    fn ring_must_hold_its_array() {
        let nmos = array(Device::Nfet01v8Lvt);
        let size = nmos.draw("t").bbox().unwrap();
        let width = size.width() + 2 * ARRAY_CLEARANCE;
        let height = size.height() + 2 * ARRAY_CLEARANCE;
        assert!(ring(RingKind::Ptap, width, height, 500)
            .check_holds(&nmos)
            .is_ok());
        let e = ring(RingKind::Ptap, width - 5, height, 500)
            .check_holds(&nmos)
            .unwrap_err();
        assert_eq!(e.field, "inner_width");
        let e = ring(RingKind::Ptap, width, height - 5, 500)
            .check_holds(&nmos)
            .unwrap_err();
        assert_eq!(e.field, "inner_height");
        let e = ring(RingKind::Nwell, 20_000, 20_000, 500)
            .check_holds(&nmos)
            .unwrap_err();
        assert_eq!(e.field, "kind");
        let pmos = array(Device::Pfet01v8Lvt);
        let e = ring(RingKind::Ptap, 20_000, 20_000, 500)
            .check_holds(&pmos)
            .unwrap_err();
        assert_eq!(e.field, "kind");
    }
}
