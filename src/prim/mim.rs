use crate::cell::{Capacitor, Cell};
use crate::geom::{nm_to_um_string as um, snap_down, Rect, GRID};
use crate::prim::mos::ParameterError;
use crate::sky130::rule::*;
use crate::sky130::Layer;

pub const MODEL: &str = "sky130_fd_pr__cap_mim_m3_1";

/// Range of a unit's sides, from the kit's device generator for the capacitor in
/// Magic, in nanometres.
pub const UNIT_MIN: i64 = 2_000;
pub const UNIT_MAX: i64 = 30_000;

/// Most rows or columns of active units.
pub const UNITS_MAX: u32 = 16;

/// Largest share of the array's capacitance that its met4 may add in Magic's
/// extraction, which lets met4 couple to the met3 plate through the capacitor.
pub const COUPLING_BUDGET: f64 = 0.025;

/// The kit's combined model library, which ngspice and signoff simulate, grows
/// each side of a unit by this much and applies an area capacitance in fF/um2 with
/// no perimeter term.
pub const MODEL_GROWTH: i64 = 150;
pub const CAPACITANCE_AREA: f64 = 2.0;

/// Met4 over the met3 plate and over the substrate in Magic's sky130A extraction
/// rules: area capacitance in aF/um2 and the fringe of an edge in aF/um.
const MET4_MET3_AREA: f64 = 84.03;
const MET4_MET3_FRINGE: f64 = 70.52;
const MET4_SUBSTRATE_AREA: f64 = 8.42;
const MET4_SUBSTRATE_FRINGE: f64 = 36.68;

/// Width of the met4 strap over one column of via3.
pub const STRAP_WIDTH: i64 = VIA3 + 2 * MET4_VIA3_ENCLOSURE;
/// Met3 around the outermost plates, wide enough for a dummy's tie below it.
const PLATE_MARGIN: i64 = 500;
/// Space between the met3 plate and the met4 bus that joins the straps.
const BUS_CLEARANCE: i64 = 500;
const BUS_WIDTH: i64 = 1_000;
const VIA3_PITCH: i64 = VIA3 + VIA3_SPACE;

/// Units of `cap_mim_m3_1` on one met3 bottom plate, in rows and columns, with an
/// optional ring of dummy units whose top plates are tied to the bottom plate.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct MimArray {
    /// Side of a unit along x, in nanometres.
    pub w: i64,
    /// Side of a unit along y, in nanometres.
    pub l: i64,
    pub rows: u32,
    pub columns: u32,
    pub dummy_ring: bool,
}

/// The model's capacitance of one unit in femtofarads.
pub fn unit_capacitance(w: i64, l: i64) -> f64 {
    let w = (w + MODEL_GROWTH) as f64 / 1000.0;
    let l = (l + MODEL_GROWTH) as f64 / 1000.0;
    CAPACITANCE_AREA * w * l
}

/// Capacitance that a met4 rectangle of the top plate adds to the array in
/// Magic's extraction, in femtofarads. Its part over the plate couples to met3 and
/// the rest to the substrate, which the bench holds at the bottom plate's potential.
fn met4_coupling(rect: &Rect, plate: &Rect) -> f64 {
    let part = |r: &Rect, area: f64, fringe: f64| {
        let (w, h) = (r.width() as f64 / 1000.0, r.height() as f64 / 1000.0);
        (area * w * h + fringe * 2.0 * (w + h)) / 1000.0
    };
    let mut total = part(rect, MET4_SUBSTRATE_AREA, MET4_SUBSTRATE_FRINGE);
    if let Some(over) = rect.intersection(plate) {
        total += part(&over, MET4_MET3_AREA, MET4_MET3_FRINGE)
            - part(&over, MET4_SUBSTRATE_AREA, MET4_SUBSTRATE_FRINGE);
    }
    total
}

impl MimArray {
    pub fn check(&self) -> Result<(), ParameterError> {
        let fail = |field, message: String| Err(ParameterError { field, message });
        for (field, side) in [("w", self.w), ("l", self.l)] {
            if !(UNIT_MIN..=UNIT_MAX).contains(&side) {
                return fail(
                    field,
                    format!(
                        "{} um is outside {} to {} um, the range of {MODEL}",
                        um(side),
                        um(UNIT_MIN),
                        um(UNIT_MAX)
                    ),
                );
            }
        }
        for (field, count) in [("rows", self.rows), ("columns", self.columns)] {
            if count == 0 {
                return fail(field, format!("zero {field}; the array needs at least one"));
            }
            if count > UNITS_MAX {
                return fail(
                    field,
                    format!("{count} {field} is more than the {UNITS_MAX} allowed"),
                );
            }
        }
        let share = self.coupling_share();
        if share > COUPLING_BUDGET {
            let narrowest = self.narrowest_unit().map_or(
                format!("no unit up to {} um wide meets it at this l", um(UNIT_MAX)),
                |w| {
                    format!(
                        "the narrowest unit this array allows at this l is {} um",
                        um(w)
                    )
                },
            );
            return fail(
                "w",
                format!(
                    "units of {} by {} um in this array would gain an estimated {:.3}% from their met4, more than the {}% budget; {narrowest}",
                    um(self.w),
                    um(self.l),
                    100.0 * share,
                    100.0 * COUPLING_BUDGET,
                ),
            );
        }
        Ok(())
    }

    /// The model's capacitance of the active units, in femtofarads.
    pub fn capacitance(&self) -> f64 {
        self.units() as f64 * unit_capacitance(self.w, self.l)
    }

    /// What the drawn met4 of the top plate adds in Magic's extraction, as a share
    /// of the model's capacitance.
    pub fn coupling_share(&self) -> f64 {
        let cell = self.draw("estimate");
        let plate = cell.rects(Layer::Met3)[0];
        let added: f64 = cell
            .shapes
            .iter()
            .filter(|s| s.layer == Layer::Met4 && s.net.as_deref() == Some("top"))
            .map(|s| met4_coupling(&s.rect, &plate))
            .sum();
        added / self.capacitance()
    }

    /// The narrowest unit, at this length and array, within the coupling budget.
    pub fn narrowest_unit(&self) -> Option<i64> {
        let meets = |w| MimArray { w, ..*self }.coupling_share() <= COUPLING_BUDGET;
        if !meets(UNIT_MAX) {
            return None;
        }
        let (mut low, mut high) = (UNIT_MIN / GRID - 1, UNIT_MAX / GRID);
        while high - low > 1 {
            let middle = (low + high) / 2;
            if meets(middle * GRID) {
                high = middle;
            } else {
                low = middle;
            }
        }
        Some(high * GRID)
    }

    /// Active units, the ones the netlist holds.
    pub fn units(&self) -> u32 {
        self.rows * self.columns
    }

    fn ring(&self) -> i64 {
        i64::from(self.dummy_ring)
    }

    /// The top plate of the unit in column `i` and row `j`, counted from the lower
    /// left of the whole grid, the dummy ring included.
    fn plate(&self, i: i64, j: i64) -> Rect {
        let x0 = i * (self.w + CAPM_SPACE);
        let y0 = j * (self.l + CAPM_SPACE);
        Rect::new(x0, y0, x0 + self.w, y0 + self.l)
    }

    fn active(&self, i: i64, j: i64) -> bool {
        let ring = self.ring();
        (ring..ring + self.columns as i64).contains(&i)
            && (ring..ring + self.rows as i64).contains(&j)
    }

    /// One column of via3 cuts through a top plate, with its left edge at `x0`.
    fn via_column(&self, plate: &Rect, x0: i64) -> Vec<Rect> {
        let cuts = (self.l - 2 * CAPM_VIA3_ENCLOSURE - VIA3) / VIA3_PITCH + 1;
        let span = (cuts - 1) * VIA3_PITCH + VIA3;
        let y0 = plate.y0 + snap_down((self.l - span) / 2);
        (0..cuts)
            .map(|k| {
                let y = y0 + k * VIA3_PITCH;
                Rect::new(x0, y, x0 + VIA3, y + VIA3)
            })
            .collect()
    }

    /// Draws the array. Active straps run up over their column to a met4 bus above
    /// the plate. A dummy's strap sits at its left edge, clear of the active strap
    /// that may cross it, and drops through a via3 to the plate below it.
    pub fn draw(&self, name: &str) -> Cell {
        let mut cell = Cell::new(name, &["top", "bot"]);
        let ring = self.ring();
        let grid_columns = self.columns as i64 + 2 * ring;
        let grid_rows = self.rows as i64 + 2 * ring;

        let extent = self
            .plate(0, 0)
            .union(&self.plate(grid_columns - 1, grid_rows - 1));
        let bottom_plate = extent.grow(PLATE_MARGIN);
        cell.add_net(Layer::Met3, bottom_plate, "bot");

        let centre_cut = snap_down((self.w - VIA3) / 2);
        let bus_y0 = bottom_plate.y1 + BUS_CLEARANCE;
        let mut straps: Vec<Rect> = Vec::new();
        for i in 0..grid_columns {
            for j in 0..grid_rows {
                let plate = self.plate(i, j);
                let active = self.active(i, j);
                let net = if active { "top" } else { "bot" };
                cell.add_net(Layer::Capm, plate, net);
                let x0 = if active {
                    plate.x0 + centre_cut
                } else {
                    plate.x0 + CAPM_VIA3_ENCLOSURE
                };
                let cuts = self.via_column(&plate, x0);
                for cut in &cuts {
                    cell.add_net(Layer::Via3, *cut, net);
                }
                if active {
                    cell.capacitors.push(Capacitor {
                        model: MODEL.to_string(),
                        top: "top".to_string(),
                        bottom: "bot".to_string(),
                        w_nm: self.w,
                        l_nm: self.l,
                    });
                    if j == ring {
                        let strap = Rect::new(
                            x0 - MET4_VIA3_ENCLOSURE,
                            cuts[0].y0 - MET4_VIA3_ENCLOSURE,
                            x0 + VIA3 + MET4_VIA3_ENCLOSURE,
                            bus_y0,
                        );
                        straps.push(strap);
                    }
                } else {
                    let tie_y1 = plate.y0 - CAPM_VIA3_SPACE;
                    let tie = Rect::new(x0, tie_y1 - VIA3, x0 + VIA3, tie_y1);
                    cell.add_net(Layer::Via3, tie, "bot");
                    let last = cuts.last().copied().unwrap_or(tie);
                    cell.add_net(
                        Layer::Met4,
                        Rect::new(x0, tie.y0, x0 + VIA3, last.y1).grow(MET4_VIA3_ENCLOSURE),
                        "bot",
                    );
                }
            }
        }
        for strap in &straps {
            cell.add_net(Layer::Met4, *strap, "top");
        }
        let x0 = straps.iter().map(|s| s.x0).min().unwrap_or(extent.x0);
        let x1 = straps.iter().map(|s| s.x1).max().unwrap_or(extent.x1);
        let bus = Rect::new(x0, bus_y0, x1, bus_y0 + BUS_WIDTH);
        cell.add_net(Layer::Met4, bus, "top");
        cell.add_pin("top", Layer::Met4, bus);
        let margin = Rect::new(bottom_plate.x0, bottom_plate.y0, bottom_plate.x1, extent.y0);
        cell.add_pin("bot", Layer::Met3, margin);
        cell.move_to_origin();
        cell
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn array(w: i64, l: i64, rows: u32, columns: u32, dummy_ring: bool) -> MimArray {
        MimArray {
            w,
            l,
            rows,
            columns,
            dummy_ring,
        }
    }

    fn field(array: MimArray) -> &'static str {
        array.check().unwrap_err().field
    }

    #[test]
    fn model_capacitance_takes_the_growth() {
        assert!((unit_capacitance(10_000, 10_000) - 206.045).abs() < 0.001);
        assert!((unit_capacitance(30_000, 2_000) - 129.645).abs() < 0.001);
        assert!((array(10_000, 10_000, 2, 2, true).capacitance() - 824.18).abs() < 0.001);
        let shrunk = |w: f64, l: f64| 2.0 * (w - 0.025) * (l - 0.025) + 0.19 * 2.0 * (w + l - 0.05);
        assert!((unit_capacitance(10_000, 10_000) / shrunk(10.0, 10.0) - 1.0).abs() < 0.005);
        assert!((unit_capacitance(30_000, 2_000) / shrunk(30.0, 2.0) - 1.0).abs() > 0.005);
    }

    #[test]
    fn sides_end_at_the_kit_range() {
        assert!(array(30_000, 30_000, 1, 1, false).check().is_ok());
        assert_eq!(field(array(30_005, 30_000, 1, 1, false)), "w");
        assert_eq!(field(array(30_000, 30_005, 1, 1, false)), "l");
        assert!(array(30_000, 2_000, 1, 1, false).check().is_ok());
        assert_eq!(field(array(30_000, 1_995, 1, 1, false)), "l");
        assert_eq!(field(array(1_995, 30_000, 1, 1, false)), "w");
    }

    #[test]
    fn coupling_budget_sets_the_narrowest_unit() {
        for (l, rows, columns, dummy_ring) in [
            (4_230, 1, 1, false),
            (30_000, 1, 1, false),
            (7_475, 1, 1, true),
            (4_135, 16, 16, true),
        ] {
            let wide = array(30_000, l, rows, columns, dummy_ring);
            let narrowest = wide.narrowest_unit().unwrap();
            assert!(array(narrowest, l, rows, columns, dummy_ring)
                .check()
                .is_ok());
            let past = array(narrowest - GRID, l, rows, columns, dummy_ring);
            let error = past.check().unwrap_err();
            assert_eq!(error.field, "w");
            assert!(error.message.contains("2.5% budget"), "{}", error.message);
        }
        let square = |side| array(side, side, 1, 1, false);
        assert!(square(4_230).check().is_ok());
        assert_eq!(field(square(4_225)), "w");
        assert!(array(2_000, 2_000, 1, 1, false).narrowest_unit().unwrap() > 4_230);
    }

    #[test]
    fn a_ring_costs_a_row_of_strap() {
        let bare = array(10_000, 10_000, 1, 1, false).coupling_share();
        let ringed = array(10_000, 10_000, 1, 1, true).coupling_share();
        assert!(ringed > 1.5 * bare, "{bare} {ringed}");
        assert!(ringed < 3.0 * bare, "{bare} {ringed}");
    }

    #[test]
    fn counts_end_at_one_and_sixteen() {
        assert!(array(5_000, 5_000, 16, 16, false).check().is_ok());
        assert_eq!(field(array(5_000, 5_000, 0, 2, false)), "rows");
        assert_eq!(field(array(5_000, 5_000, 2, 0, false)), "columns");
        assert_eq!(field(array(5_000, 5_000, 17, 2, false)), "rows");
        assert_eq!(field(array(5_000, 5_000, 2, 17, false)), "columns");
    }

    #[test]
    fn netlist_holds_the_active_units() {
        for dummy_ring in [false, true] {
            let cell = array(10_000, 10_000, 2, 4, dummy_ring).draw("t");
            assert_eq!(cell.capacitors.len(), 8);
            assert!(cell
                .capacitors
                .iter()
                .all(|c| c.top == "top" && c.bottom == "bot"));
            let spice = cell.to_spice();
            assert_eq!(
                spice
                    .matches("sky130_fd_pr__cap_mim_m3_1 w=10 l=10")
                    .count(),
                8
            );
            assert!(!spice.contains(" m="));
            let plates = cell.rects(Layer::Capm).len();
            assert_eq!(plates, if dummy_ring { 24 } else { 8 });
        }
    }

    #[test]
    fn every_plate_has_vias_under_a_narrow_strap() {
        let cell = array(5_000, 5_000, 2, 2, true).draw("t");
        let met3 = cell.rects(Layer::Met3);
        assert_eq!(met3.len(), 1);
        let met4: Vec<_> = cell
            .shapes
            .iter()
            .filter(|s| s.layer == Layer::Met4)
            .collect();
        for plate in cell.shapes.iter().filter(|s| s.layer == Layer::Capm) {
            assert!(
                met3[0].grow(-MET3_CAPM_ENCLOSURE).intersection(&plate.rect) == Some(plate.rect)
            );
            let inside: Vec<Rect> = cell
                .rects(Layer::Via3)
                .into_iter()
                .filter(|v| plate.rect.grow(-CAPM_VIA3_ENCLOSURE).intersection(v) == Some(*v))
                .collect();
            assert!(inside.len() >= 10, "{:?}", plate.rect);
            for via in &inside {
                let strap = met4
                    .iter()
                    .find(|m| m.rect.grow(-MET4_VIA3_ENCLOSURE).intersection(via) == Some(*via))
                    .expect("a strap over every via");
                assert_eq!(strap.net, plate.net);
                assert_eq!(strap.rect.width(), STRAP_WIDTH);
            }
        }
    }

    #[test]
    fn straps_reach_the_bus_and_dummies_reach_the_plate() {
        let cell = array(5_000, 5_000, 2, 3, true).draw("t");
        let top: Vec<Rect> = cell
            .shapes
            .iter()
            .filter(|s| s.layer == Layer::Met4 && s.net.as_deref() == Some("top"))
            .map(|s| s.rect)
            .collect();
        let bus = cell.pins.iter().find(|p| p.name == "top").unwrap().rect;
        assert_eq!(top.len(), 4);
        assert!(top.iter().filter(|r| **r != bus).all(|r| r.touches(&bus)));
        let plate = cell.rects(Layer::Met3)[0];
        let outside: Vec<Rect> = cell
            .rects(Layer::Via3)
            .into_iter()
            .filter(|v| {
                cell.rects(Layer::Capm)
                    .iter()
                    .all(|c| c.intersection(v).is_none())
            })
            .collect();
        assert_eq!(outside.len(), 5 * 4 - 6);
        assert!(outside.iter().all(|v| plate.intersection(v) == Some(*v)));
    }
}
