use crate::cell::{Cell, Transistor};
use crate::check::ExpectedRing;
use crate::geom::{snap_down, Rect};
use crate::sky130::rule::*;
use crate::sky130::{Device, Layer, Polarity};

/// Most gates the array draws in one row, dummies aside.
pub const FINGERS_MAX: u32 = 64;
/// Most dummy fingers at each end of the row.
pub const DUMMIES_MAX: u32 = 4;

/// Farthest the array draws any diffusion from a tap contact. LU.2 and LU.3 allow
/// 15 um, and the margin covers the steps in which Magic grows the contacts to
/// measure it.
pub const TAP_REACH: i64 = 14_500;

/// Width of a tap row or column: one licon and li1's ends around it.
const TAP_WIDTH: i64 = LICON + 2 * LI_LICON_END;

/// A row of fingers sharing source and drain strips, with dummies at both ends.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct MosArray {
    pub device: Device,
    /// Width of one finger in nanometres.
    pub w: i64,
    /// Gate length in nanometres.
    pub l: i64,
    pub fingers: u32,
    /// Dummy fingers at each end.
    pub dummies: u32,
}

/// Which rule of the parameter check failed, and why.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct ParameterError {
    pub field: &'static str,
    pub message: String,
}

impl MosArray {
    pub fn check(&self) -> Result<(), ParameterError> {
        let device = self.device;
        let fail = |field, message: String| Err(ParameterError { field, message });
        if self.w < device.w_min() {
            return fail(
                "w",
                format!(
                    "{} um is narrower than {} um, the smallest finger with a model",
                    um(self.w),
                    um(device.w_min())
                ),
            );
        }
        if self.w > device.w_max() {
            return fail(
                "w",
                format!(
                    "{} um is wider than the model's {} um",
                    um(self.w),
                    um(device.w_max())
                ),
            );
        }
        if self.l < device.l_min() {
            return fail(
                "l",
                format!(
                    "{} um is shorter than {} um, the shortest gate allowed for {}",
                    um(self.l),
                    um(device.l_min()),
                    device.model()
                ),
            );
        }
        if self.l > device.l_max() {
            return fail(
                "l",
                format!(
                    "{} um is longer than {} um, the longest gate allowed for {}",
                    um(self.l),
                    um(device.l_max()),
                    device.model()
                ),
            );
        }
        if self.fingers == 0 {
            return fail(
                "fingers",
                "zero fingers; the array needs at least one".to_string(),
            );
        }
        if self.fingers > FINGERS_MAX {
            return fail(
                "fingers",
                format!(
                    "{} fingers is more than the {FINGERS_MAX} one row holds",
                    self.fingers
                ),
            );
        }
        if self.dummies > DUMMIES_MAX {
            return fail(
                "dummies",
                format!(
                    "{} dummies at each end is more than the {DUMMIES_MAX} allowed",
                    self.dummies
                ),
            );
        }
        Ok(())
    }

    /// Gates the array draws, dummies included.
    pub fn gates(&self) -> usize {
        (self.fingers + 2 * self.dummies) as usize
    }

    /// The tap ring of a row too wide for one tap row, which holds every gate.
    pub fn rings(&self) -> Vec<ExpectedRing> {
        self.tap_ring()
            .map(|(inner_width, inner_height)| ExpectedRing {
                tie: "b".to_string(),
                inner_width,
                inner_height,
                gates_inside: self.gates(),
            })
            .into_iter()
            .collect()
    }

    /// The inner box of the tap ring that a row too wide for one tap row gets: the
    /// space between the tap columns around its widest diffusion, from the bottom
    /// tap row to the top one. None where one tap row suffices.
    pub fn tap_ring(&self) -> Option<(i64, i64)> {
        let row = Row::new(self.device, self.w, self.l);
        let plan = row.tap_plan(self.fingers as i64 + 2 * self.dummies as i64);
        if !plan.ringed {
            return None;
        }
        let widest = plan.segments().iter().map(|(a, b)| b - a).max()?;
        let width = row.diffusion(0, widest).width() + 2 * self.device.diff_tap_space();
        Some((width, row.top_tap_bottom() - row.tap_top()))
    }

    /// Draws the array. Diffusion runs along x, gates along y, with the gate strap
    /// above the row, the source bus and the dummy ties below it and the body tap at
    /// the bottom. Drains are joined on met2. A row too wide for the bottom tap to
    /// reach is ringed by its tap, and a ring too tall for its rows to reach has tap
    /// columns that break the diffusion into segments.
    pub fn draw(&self, name: &str) -> Cell {
        let mut cell = Cell::new(name, &["d", "g", "s", "b"]);
        let row = Row::new(self.device, self.w, self.l);
        let dummies = self.dummies as i64;
        let gates = self.fingers as i64 + 2 * dummies;
        let first_active = dummies;
        let last_active = gates - dummies;
        let net_of = |j: i64| {
            let j = j.clamp(first_active, last_active);
            if (j - first_active) % 2 == 0 {
                "s"
            } else {
                "d"
            }
        };
        let is_dummy = |i: i64| i < first_active || i >= last_active;

        let taps = row.tap_plan(gates);
        let segments = taps.segments();
        let space = self.device.diff_tap_space();
        let mut x0 = 0;
        let mut diffusions = Vec::new();
        let mut drains = Vec::new();
        let mut sources = Vec::new();
        let mut active = Vec::new();
        let mut dummy_runs = Vec::new();
        for &(g0, g1) in &segments {
            let diff = row.diffusion(x0, g1 - g0);
            cell.add(Layer::Diff, diff);
            row.implants(&mut cell, diff);
            diffusions.push(diff);

            // source and drain strips
            for j in g0..=g1 {
                let x = row.strip_x(x0, j - g0);
                let net = net_of(j);
                let tied = (j > g0 && is_dummy(j - 1)) || (j < g1 && is_dummy(j));
                row.strip_contacts(&mut cell, x, net, tied);
                // dummy strips cut off from the active ones by a tap column reach the buses themselves
                let boundary = if j < first_active {
                    first_active
                } else {
                    last_active
                };
                let dummy_strip = j < first_active || j > last_active;
                if dummy_strip && g0 <= boundary && boundary <= g1 {
                    continue;
                }
                row.strip_mcons(&mut cell, x, net);
                if net == "d" {
                    cell.add_net(Layer::Met1, row.drain_met1(x), net);
                    cell.add_net(Layer::Via, row.via(x), net);
                    drains.push(x);
                } else {
                    cell.add_net(Layer::Met1, row.source_met1(x), net);
                    sources.push(x);
                }
            }
            active.extend(
                (g0..g1)
                    .filter(|i| !is_dummy(*i))
                    .map(|i| row.gate_x(x0, i - g0)),
            );

            for (first, last) in [(0, first_active), (last_active, gates)] {
                let (first, last) = (first.max(g0), last.min(g1));
                if first < last {
                    let xs: Vec<i64> = (first..last).map(|i| row.gate_x(x0, i - g0)).collect();
                    let strips = (row.strip_x(x0, first - g0), row.strip_x(x0, last - g0));
                    dummy_runs.push((xs, strips, net_of(first)));
                }
            }
            x0 = diff.x1 + 2 * space + TAP_WIDTH;
        }
        let extent = diffusions
            .iter()
            .skip(1)
            .fold(diffusions[0], |all, diff| all.union(diff));
        let drain_bus = row.drain_bus(drains[0], drains[drains.len() - 1]);
        cell.add_net(Layer::Met2, drain_bus, "d");
        cell.add_pin("d", Layer::Met2, drain_bus);
        let source_bus = row.source_bus(sources[0], sources[sources.len() - 1]);
        cell.add_net(Layer::Met1, source_bus, "s");
        cell.add_pin("s", Layer::Met1, source_bus);

        // gates and their strap
        let (strap, cuts) = row.gates(&mut cell, &active, "g");
        let gate_bar = row.gate_bar(cuts);
        cell.add_net(Layer::Met1, gate_bar, "g");
        cell.add_pin("g", Layer::Met1, gate_bar);

        // end dummies
        for (xs, strips, net) in &dummy_runs {
            row.dummies(&mut cell, xs, *strips, net);
        }

        // body tap
        let (left, right) = if taps.ringed {
            (extent.x0 - space - TAP_WIDTH, extent.x1 + space + TAP_WIDTH)
        } else {
            (extent.x0, extent.x1)
        };
        let mut tap = row.body_tap(&mut cell, left, right);
        if taps.ringed {
            let top = row.top_tap(&mut cell, left, right);
            for x in [left, right - TAP_WIDTH] {
                row.tap_column(
                    &mut cell,
                    x,
                    tap,
                    top.y0,
                    top.y0 - TAP_LICON_END,
                    top.y1 - LI_LICON_END,
                );
            }
            let column_top =
                (strap.y0 - POLY_TAP_SPACE).min(top.y0 - 2 * IMPLANT_ENCLOSURE - IMPLANT_SPACE);
            let cut_top = (column_top - TAP_LICON_END).min(cuts.y0 - LI_SPACE - LI_LICON_END);
            for diff in &diffusions[1..] {
                let x = diff.x0 - space - TAP_WIDTH;
                row.tap_column(
                    &mut cell,
                    x,
                    tap,
                    column_top,
                    cut_top,
                    cut_top + LI_LICON_END,
                );
            }
            tap = tap.union(&top);
        }
        row.wells(&mut cell, extent, tap, strap);

        for i in first_active..last_active {
            let (left, right) = (net_of(i), net_of(i + 1));
            let (drain, source) = if left == "d" {
                (left, right)
            } else {
                (right, left)
            };
            cell.transistors.push(Transistor {
                model: self.device.model().to_string(),
                drain: drain.to_string(),
                gate: "g".to_string(),
                source: source.to_string(),
                body: "b".to_string(),
                w_nm: self.w,
                l_nm: self.l,
            });
        }

        cell.move_to_origin();
        cell
    }
}

/// Positions shared by every row of one device, W and L: strips and gates along x
/// from the left edge of a diffusion, and the heights of the contacts, the buses,
/// the gate strap, the dummy ties and the body tap.
pub(crate) struct Row {
    device: Device,
    w: i64,
    l: i64,
    strip: i64,
    pub pitch: i64,
    end: i64,
    pub contact_space: i64,
    pub licon_rows: Vec<i64>,
    pub mcon_rows: Vec<i64>,
    mcon_top: i64,
    via: (i64, i64),
    drain_met1: (i64, i64),
    source_bus: (i64, i64),
    tie_licon: (i64, i64),
    /// Bottom and top of a strip's li1.
    pub li: (i64, i64),
}

impl Row {
    pub fn new(device: Device, w: i64, l: i64) -> Row {
        let strip = LICON + 2 * LICON_GATE_SPACE;
        let contact_space = match device.polarity() {
            Polarity::N => POLY_LICON_DIFF_SPACE,
            Polarity::P => POLY_LICON_PDIFF_SPACE,
        };
        let licon_rows = cut_row(DIFF_LICON_END, w - DIFF_LICON_END, LICON, LICON_SPACE);
        let licon_bottom = licon_rows[0];
        let licon_top = licon_rows[licon_rows.len() - 1] + LICON;
        let mcon_rows = cut_row(licon_bottom, licon_top, MCON, MCON_SPACE);
        let mcon_bottom = mcon_rows[0];
        let mcon_top = mcon_rows[mcon_rows.len() - 1] + MCON;
        let via = (snap_down(w / 2) - VIA / 2, snap_down(w / 2) + VIA / 2);
        let drain_met1_bottom = (mcon_bottom - MET1_MCON_END).min(via.0 - 2 * MET_VIA_ENCLOSURE);
        let drain_met1_top = (mcon_top + MET1_MCON_END).max(via.1 + 2 * MET_VIA_ENCLOSURE);
        let source_bus = (
            drain_met1_bottom.min(0) - MET1_SPACE - 2 * MET1_MCON_ENCLOSURE - MCON,
            drain_met1_bottom.min(0) - MET1_SPACE,
        );
        let li_top = licon_top + LI_LICON_END;
        let li_bottom = (licon_bottom - LI_LICON_END).min(li_top - min_length(LI_AREA, LI_WIDTH));
        Row {
            device,
            w,
            l,
            strip,
            pitch: l + strip,
            end: LICON_GATE_SPACE + LICON + DIFF_LICON_END,
            contact_space,
            licon_rows,
            mcon_rows,
            mcon_top,
            via,
            drain_met1: (drain_met1_bottom, drain_met1_top),
            source_bus,
            tie_licon: (-contact_space - LICON, -contact_space),
            li: (li_bottom, li_top),
        }
    }

    /// Left edge of gate `i` of a diffusion whose left edge is at `x0`.
    pub fn gate_x(&self, x0: i64, i: i64) -> i64 {
        x0 + self.end + i * self.pitch
    }

    /// Centre of strip `j`, the strip left of gate `j`.
    pub fn strip_x(&self, x0: i64, j: i64) -> i64 {
        x0 + self.end + j * self.pitch - self.strip / 2
    }

    /// A diffusion of this many gates from `x0`.
    pub fn diffusion(&self, x0: i64, gates: i64) -> Rect {
        Rect::new(
            x0,
            0,
            x0 + 2 * self.end + gates * self.pitch - self.strip,
            self.w,
        )
    }

    /// The diffusion of one net on a diffusion from x = 0 whose strips carry `nets`
    /// from left to right. A gate between two strips of the net is a dummy tied to it.
    pub fn diffusion_of(&self, nets: &[&str], net: &str) -> DrainDiffusion {
        let gates = nets.len() as i64 - 1;
        let diff = self.diffusion(0, gates);
        let mut found = DrainDiffusion::default();
        for (j, strip) in nets.iter().enumerate() {
            if *strip != net {
                continue;
            }
            let j = j as i64;
            let ends = i64::from(j == 0) + i64::from(j == gates);
            let left = if j == 0 {
                diff.x0
            } else {
                self.gate_x(0, j - 1) + self.l
            };
            let right = if j == gates {
                diff.x1
            } else {
                self.gate_x(0, j)
            };
            found.area += (right - left) * self.w;
            found.perimeter += 2 * (right - left) + ends * self.w;
            if j < gates && nets[j as usize + 1] == net {
                found.dummy_gate_area += self.w * self.l;
            }
        }
        found
    }

    /// The implant and the device's markers over every diffusion of the row.
    pub fn implants(&self, cell: &mut Cell, extent: Rect) {
        let implant = match self.device.polarity() {
            Polarity::N => Layer::Nsdm,
            Polarity::P => Layer::Psdm,
        };
        cell.add(implant, extent.grow(IMPLANT_ENCLOSURE));
        for (marker, enclosure) in self.device.markers() {
            cell.add(*marker, extent.grow(*enclosure));
        }
    }

    /// The licon column of a strip and its li1, which reaches down to the dummy ties
    /// where the strip is tied.
    pub fn strip_contacts(&self, cell: &mut Cell, x: i64, net: &str, tied: bool) {
        for y in &self.licon_rows {
            cell.add_net(
                Layer::Licon,
                Rect::new(x - LICON / 2, *y, x + LICON / 2, y + LICON),
                net,
            );
        }
        let bottom = if tied { self.tie_licon.0 } else { self.li.0 };
        cell.add_net(
            Layer::Li1,
            Rect::new(x - LI_WIDTH / 2, bottom, x + LI_WIDTH / 2, self.li.1),
            net,
        );
    }

    pub fn strip_mcons(&self, cell: &mut Cell, x: i64, net: &str) {
        for y in &self.mcon_rows {
            cell.add_net(
                Layer::Mcon,
                Rect::new(x - MCON / 2, *y, x + MCON / 2, y + MCON),
                net,
            );
        }
    }

    /// Met1 over a drain strip, enclosing its mcons and its via.
    pub fn drain_met1(&self, x: i64) -> Rect {
        let half = VIA / 2 + MET_VIA_ENCLOSURE;
        Rect::new(x - half, self.drain_met1.0, x + half, self.drain_met1.1)
    }

    /// Met1 from a source strip's mcons down to the source bus.
    pub fn source_met1(&self, x: i64) -> Rect {
        let half = VIA / 2 + MET_VIA_ENCLOSURE;
        Rect::new(
            x - half,
            self.source_bus.0,
            x + half,
            self.mcon_top + MET1_MCON_END,
        )
    }

    pub fn via(&self, x: i64) -> Rect {
        Rect::new(x - VIA / 2, self.via.0, x + VIA / 2, self.via.1)
    }

    /// Met2 across the vias of the drain strips from `first` to `last`.
    pub fn drain_bus(&self, first: i64, last: i64) -> Rect {
        Rect::new(
            first - VIA / 2 - MET_VIA_END,
            self.via.0 - MET_VIA_ENCLOSURE,
            last + VIA / 2 + MET_VIA_END,
            self.via.1 + MET_VIA_ENCLOSURE,
        )
    }

    /// Met1 below the row across the source strips from `first` to `last`.
    pub fn source_bus(&self, first: i64, last: i64) -> Rect {
        let half = VIA / 2 + MET_VIA_ENCLOSURE;
        Rect::new(
            first - half,
            self.source_bus.0,
            last + half,
            self.source_bus.1,
        )
    }

    /// Gates at these left edges, joined by a poly strap above the row and contacted
    /// to li1 and met1 there. Returns the strap and the extent of the strap's cuts.
    pub fn gates(&self, cell: &mut Cell, xs: &[i64], net: &str) -> (Rect, Rect) {
        let (w, l) = (self.w, self.l);
        let strap_cut = (w + self.contact_space, w + self.contact_space + LICON);
        let (first, last) = (xs[0], xs[xs.len() - 1]);
        // A short gate cannot hold the end cuts, so the strap reaches past them and
        // gives them their end enclosure in y rather than in x.
        let strap = if self.short_gate() {
            let reach = LICON / 2 + POLY_LICON_ENCLOSURE;
            Rect::new(
                first.min(first + snap_down(l / 2) - reach),
                strap_cut.0 - POLY_LICON_END,
                (last + l).max(last + snap_down(l / 2) + reach),
                strap_cut.1 + POLY_LICON_END,
            )
        } else {
            Rect::new(
                first,
                strap_cut.0 - POLY_LICON_ENCLOSURE,
                last + l,
                strap_cut.1 + POLY_LICON_ENCLOSURE,
            )
        };
        cell.add_net(Layer::Poly, strap, net);
        let mut gate_cuts = Vec::new();
        for x in xs {
            cell.add_net(
                Layer::Poly,
                Rect::new(*x, -POLY_PAST_DIFF, x + l, strap.y1),
                net,
            );
            let centre = x + snap_down(l / 2);
            let cut = Rect::new(
                centre - LICON / 2,
                strap_cut.0,
                centre + LICON / 2,
                strap_cut.1,
            );
            cell.add_net(Layer::Licon, cut, net);
            cell.add_net(Layer::Mcon, cut, net);
            gate_cuts.push(cut);
        }
        let cuts = gate_cuts[0].union(&gate_cuts[gate_cuts.len() - 1]);
        cell.add(Layer::Npc, cuts.grow(NPC_LICON_ENCLOSURE));
        let gate_li = widen(cuts.grow_xy(LI_LICON_END, 0), min_length(LI_AREA, LI_WIDTH));
        cell.add_net(Layer::Li1, gate_li, net);
        (strap, cuts)
    }

    /// Met1 over the strap's cuts, long enough for the met1 area rule.
    pub fn gate_bar(&self, cuts: Rect) -> Rect {
        widen(
            cuts.grow_xy(MET1_MCON_END, MET1_MCON_ENCLOSURE),
            min_length(MET1_AREA, MCON + 2 * MET1_MCON_ENCLOSURE),
        )
    }

    /// Dummy gates at these left edges, each tied below the row through licon to an
    /// li1 bar that runs between two strip centres.
    pub fn dummies(&self, cell: &mut Cell, xs: &[i64], strips: (i64, i64), net: &str) {
        let l = self.l;
        let tie_poly_bottom = self.tie_licon.0 - POLY_LICON_ENCLOSURE;
        let mut tie_cuts = Vec::new();
        for x in xs {
            cell.add_net(
                Layer::Poly,
                Rect::new(*x, tie_poly_bottom, x + l, self.w + POLY_PAST_DIFF),
                net,
            );
            let centre = x + snap_down(l / 2);
            let cut = Rect::new(
                centre - LICON / 2,
                self.tie_licon.0,
                centre + LICON / 2,
                self.tie_licon.1,
            );
            cell.add_net(Layer::Licon, cut, net);
            tie_cuts.push(cut);
        }
        let cuts = tie_cuts[0].union(&tie_cuts[tie_cuts.len() - 1]);
        if self.short_gate() {
            cell.add_net(Layer::Poly, poly_head(cuts), net);
        }
        cell.add(Layer::Npc, cuts.grow(NPC_LICON_ENCLOSURE));
        let bar = Rect::new(
            strips.0 - LI_WIDTH / 2,
            self.tie_licon.0,
            strips.1 + LI_WIDTH / 2,
            self.tie_licon.1,
        );
        cell.add_net(Layer::Li1, bar, net);
    }

    /// A gate shorter than 0.33 um cannot enclose its contact by the end rule on both
    /// sides in x, so its contact gets a poly head.
    pub fn short_gate(&self) -> bool {
        snap_down(self.l / 2) - LICON / 2 < POLY_LICON_END
    }

    /// Top edge of the body tap below the source bus and the dummy ties.
    fn tap_top(&self) -> i64 {
        let tie_poly_bottom = self.tie_licon.0 - POLY_LICON_ENCLOSURE;
        (self.source_bus.0.min(tie_poly_bottom) - 2 * MET1_SPACE - POLY_TAP_SPACE)
            .min(-self.device.diff_tap_space())
    }

    /// Bottom edge of the tap row above the gate strap of a ringed row.
    fn top_tap_bottom(&self) -> i64 {
        let cut_top = self.w + self.contact_space + LICON;
        (cut_top + POLY_LICON_PDIFF_SPACE).max(cut_top + POLY_LICON_ENCLOSURE + POLY_TAP_SPACE)
    }

    /// Worst distance from a strip of a diffusion of this many gates to the contacts
    /// of the nearer of the tap columns beside it.
    fn column_reach(&self, gates: i64) -> i64 {
        let length = self.diffusion(0, gates).x1;
        let margin = self.device.diff_tap_space() + LI_LICON_END;
        (0..=gates)
            .map(|j| {
                let low = if j == 0 {
                    0
                } else {
                    self.end + j * self.pitch - self.strip
                };
                let high = if j == gates {
                    length
                } else {
                    self.end + j * self.pitch
                };
                (high + margin).min(length - low + margin)
            })
            .max()
            .expect("a diffusion has strips")
    }

    /// Where the body taps of a row of this many gates go, so that no diffusion lies
    /// farther than TAP_REACH from a tap contact.
    pub fn tap_plan(&self, gates: i64) -> TapPlan {
        let bottom_cuts = self.tap_top() - LI_LICON_END;
        let top_cuts = self.top_tap_bottom() + LI_LICON_END;
        let ringed = self.w - bottom_cuts > TAP_REACH;
        let mut segment_gates = gates;
        if ringed && top_cuts - bottom_cuts > 2 * TAP_REACH {
            segment_gates = 1;
            while segment_gates < gates && self.column_reach(segment_gates + 1) <= TAP_REACH {
                segment_gates += 1;
            }
        }
        TapPlan {
            ringed,
            segment_gates,
            gates,
        }
    }

    /// A tap row with its licons and li1. Returns the li1.
    fn tap_row(&self, cell: &mut Cell, tap: Rect) -> Rect {
        cell.add_net(Layer::Tap, tap, "b");
        cell.add(self.tap_implant(), tap.grow(IMPLANT_ENCLOSURE));
        let cut_y = (tap.y0 + LI_LICON_END, tap.y0 + LI_LICON_END + LICON);
        let cuts = cut_row(
            tap.x0 + TAP_LICON_END,
            tap.x1 - TAP_LICON_END,
            LICON,
            LICON_SPACE,
        );
        for x in &cuts {
            cell.add_net(
                Layer::Licon,
                Rect::new(*x, cut_y.0, x + LICON, cut_y.1),
                "b",
            );
        }
        let li = Rect::new(
            cuts[0] - LI_LICON_END,
            cut_y.0,
            cuts[cuts.len() - 1] + LICON + LI_LICON_END,
            cut_y.1,
        );
        cell.add_net(Layer::Li1, li, "b");
        li
    }

    fn tap_implant(&self) -> Layer {
        match self.device.polarity() {
            Polarity::N => Layer::Psdm,
            Polarity::P => Layer::Nsdm,
        }
    }

    /// The body tap row from `x0` to `x1` below the source bus and the dummy ties,
    /// labelled `b` on its met1. Returns the tap.
    pub fn body_tap(&self, cell: &mut Cell, x0: i64, x1: i64) -> Rect {
        let tap_top = self.tap_top();
        let tap = Rect::new(x0, tap_top - TAP_WIDTH, x1, tap_top);
        let tap_li = self.tap_row(cell, tap);
        let tap_mcons = cut_row(tap_li.x0, tap_li.x1, MCON, MCON_SPACE);
        for x in &tap_mcons {
            cell.add_net(
                Layer::Mcon,
                Rect::new(*x, tap_li.y0, x + MCON, tap_li.y1),
                "b",
            );
        }
        let tap_met1 = Rect::new(
            tap_mcons[0] - MET1_MCON_END,
            tap_li.y0 - MET1_MCON_ENCLOSURE,
            tap_mcons[tap_mcons.len() - 1] + MCON + MET1_MCON_END,
            tap_li.y1 + MET1_MCON_ENCLOSURE,
        );
        cell.add_net(Layer::Met1, tap_met1, "b");
        cell.add_pin("b", Layer::Met1, tap_met1);
        tap
    }

    /// The tap row above the gate strap of a ringed row, from `x0` to `x1`.
    pub fn top_tap(&self, cell: &mut Cell, x0: i64, x1: i64) -> Rect {
        let y0 = self.top_tap_bottom();
        let tap = Rect::new(x0, y0, x1, y0 + TAP_WIDTH);
        self.tap_row(cell, tap);
        tap
    }

    /// A tap column from the top of the body tap `bottom` to `top`, with licons up to
    /// `cut_top` and li1 from the body tap's li1 up to `li_top`.
    pub fn tap_column(
        &self,
        cell: &mut Cell,
        x: i64,
        bottom: Rect,
        top: i64,
        cut_top: i64,
        li_top: i64,
    ) {
        let tap = Rect::new(x, bottom.y1, x + TAP_WIDTH, top);
        cell.add_net(Layer::Tap, tap, "b");
        cell.add(self.tap_implant(), tap.grow(IMPLANT_ENCLOSURE));
        let cut_x = (x + LI_LICON_END, x + LI_LICON_END + LICON);
        for y in cut_row(bottom.y1 + TAP_LICON_END, cut_top, LICON, LICON_SPACE) {
            cell.add_net(Layer::Licon, Rect::new(cut_x.0, y, cut_x.1, y + LICON), "b");
        }
        cell.add_net(
            Layer::Li1,
            Rect::new(cut_x.0, bottom.y0 + LI_LICON_END, cut_x.1, li_top),
            "b",
        );
    }

    /// The thick-oxide marker and the PMOS n-well, each over the diffusion, the tap
    /// and the strap.
    pub fn wells(&self, cell: &mut Cell, diff: Rect, tap: Rect, strap: Rect) {
        // hvi covers the tap as well, so it is one thick-oxide tap and no thin tap meets the hvi edge
        if let Some(enclosure) = self.device.hvi_enclosure() {
            cell.add(Layer::Hvi, diff.union(&tap).grow(enclosure));
        }

        if self.device.polarity() == Polarity::P {
            let well = diff.union(&tap).union(&strap).grow(NWELL_ENCLOSURE);
            cell.add_net(Layer::Nwell, well, "b");
        }
    }
}

/// The drawn diffusion of one drain, in nm and nm^2.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub struct DrainDiffusion {
    /// Area of the drain's strips.
    pub area: i64,
    /// Perimeter of those strips without the edges along a gate, which BSIM4 counts
    /// apart.
    pub perimeter: i64,
    /// W L summed over the dummy fingers whose gate, source and drain are the drain.
    pub dummy_gate_area: i64,
}

impl std::ops::Add for DrainDiffusion {
    type Output = DrainDiffusion;

    fn add(self, other: DrainDiffusion) -> DrainDiffusion {
        DrainDiffusion {
            area: self.area + other.area,
            perimeter: self.perimeter + other.perimeter,
            dummy_gate_area: self.dummy_gate_area + other.dummy_gate_area,
        }
    }
}

/// The diffusion of one net read back from a drawn cell. Each diffusion is cut at
/// the poly that crosses it, and each piece takes the net of its licons.
#[cfg(test)]
pub(crate) fn drawn_diffusion(cell: &Cell, net: &str) -> DrainDiffusion {
    let on = |layer: Layer| cell.shapes.iter().filter(move |s| s.layer == layer);
    let mut found = DrainDiffusion::default();
    for diff in on(Layer::Diff).map(|s| s.rect) {
        let mut gates: Vec<(i64, i64, String)> = on(Layer::Poly)
            .filter_map(|poly| {
                let gate = poly.rect.intersection(&diff)?;
                (gate.y0 == diff.y0 && gate.y1 == diff.y1)
                    .then(|| (gate.x0, gate.x1, poly.net.clone().unwrap_or_default()))
            })
            .collect();
        gates.sort();
        gates.dedup();

        // pieces between the gates, each with the net of its licons
        let mut edges = vec![diff.x0];
        for (x0, x1, _) in &gates {
            edges.extend([*x0, *x1]);
        }
        edges.push(diff.x1);
        let pieces: Vec<(Rect, String)> = edges
            .chunks(2)
            .map(|edge| {
                let piece = Rect::new(edge[0], diff.y0, edge[1], diff.y1);
                let nets: Vec<String> = on(Layer::Licon)
                    .filter(|c| piece.intersection(&c.rect) == Some(c.rect))
                    .map(|c| c.net.clone().unwrap_or_default())
                    .collect();
                assert!(!nets.is_empty(), "no licon in {piece:?}");
                assert!(nets.iter().all(|n| *n == nets[0]), "{piece:?}: {nets:?}");
                (piece, nets[0].clone())
            })
            .collect();

        let last = pieces.len() - 1;
        for (k, (piece, piece_net)) in pieces.iter().enumerate() {
            if piece_net != net {
                continue;
            }
            let ends = i64::from(k == 0) + i64::from(k == last);
            found.area += piece.area();
            found.perimeter += 2 * piece.width() + ends * piece.height();
            if k < last && pieces[k + 1].1 == net && gates[k].2 == net {
                found.dummy_gate_area += (gates[k].1 - gates[k].0) * diff.height();
            }
        }
    }
    found
}

/// Where the body taps of a row go.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub(crate) struct TapPlan {
    /// The tap rings the row, with a second tap row above the gate strap.
    pub ringed: bool,
    /// Most gates one diffusion holds between tap columns.
    segment_gates: i64,
    gates: i64,
}

impl TapPlan {
    /// First gate and the gate past the last of each diffusion, the gates shared out
    /// as evenly as the count allows.
    pub fn segments(&self) -> Vec<(i64, i64)> {
        let count = (self.gates + self.segment_gates - 1) / self.segment_gates;
        let (base, extra) = (self.gates / count, self.gates % count);
        let mut first = 0;
        (0..count)
            .map(|k| {
                let size = base + i64::from(k < extra);
                first += size;
                (first - size, first)
            })
            .collect()
    }
}

/// Poly around a run of gate contacts on short gates of one net, which meets the
/// contact's enclosure in x and its end enclosure in y.
pub(crate) fn poly_head(cuts: Rect) -> Rect {
    cuts.grow_xy(POLY_LICON_ENCLOSURE, POLY_LICON_END)
}

/// Start positions of as many cuts as fit between two bounds, centred on the grid.
pub(crate) fn cut_row(low: i64, high: i64, size: i64, space: i64) -> Vec<i64> {
    let length = high - low;
    let count = ((length + space) / (size + space)).max(1);
    let span = count * size + (count - 1) * space;
    let start = low + snap_down((length - span) / 2);
    (0..count).map(|i| start + i * (size + space)).collect()
}

/// Length on the grid that gives a strip of this width at least this area.
pub(crate) fn min_length(area: i64, width: i64) -> i64 {
    let length = (area + width - 1) / width;
    (length + 9) / 10 * 10
}

/// Widens a rectangle about its centre in x to at least this length.
pub(crate) fn widen(r: Rect, length: i64) -> Rect {
    if r.width() >= length {
        return r;
    }
    let extra = snap_down((length - r.width() + 9) / 2) + 5;
    r.grow_xy(extra, 0)
}

fn um(nm: i64) -> String {
    crate::geom::nm_to_um_string(nm)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn array(fingers: u32, dummies: u32) -> MosArray {
        MosArray {
            device: Device::Nfet01v8Lvt,
            w: 420,
            l: 350,
            fingers,
            dummies,
        }
    }

    #[test]
    fn cuts_are_centred_and_spaced() {
        assert_eq!(cut_row(60, 360, 170, 170), vec![125]);
        let cuts = cut_row(60, 1940, 170, 170);
        assert_eq!(cuts.len(), 6);
        assert_eq!(cuts[1] - cuts[0], 340);
        assert!(cuts[0] >= 60 && cuts[5] + 170 <= 1940);
    }

    #[test]
    fn every_shape_on_grid_and_every_port_pinned() {
        for device in Device::ALL {
            for fingers in 1..=8 {
                for w in [420, 2000, 1005] {
                    for l in [device.l_min(), device.l_min() + 5, device.l_max().min(1000)] {
                        let params = MosArray {
                            device,
                            w,
                            l,
                            fingers,
                            dummies: 1,
                        };
                        let cell = params.draw("t");
                        assert_eq!(cell.problems(), Vec::<String>::new(), "{params:?}");
                    }
                }
            }
        }
    }

    #[test]
    fn schematic_holds_one_device_per_finger() {
        for fingers in 1..=8 {
            let cell = array(fingers, 1).draw("t");
            assert_eq!(cell.transistors.len(), fingers as usize);
            assert!(cell
                .transistors
                .iter()
                .all(|t| t.drain == "d" && t.source == "s"));
        }
    }

    #[test]
    fn odd_row_ends_on_a_drain_and_its_dummy_follows_it() {
        let cell = array(1, 1).draw("t");
        let ties: Vec<&str> = cell
            .shapes
            .iter()
            .filter(|s| s.layer == Layer::Poly && s.net.as_deref() != Some("g"))
            .map(|s| s.net.as_deref().unwrap())
            .collect();
        assert_eq!(ties, vec!["s", "d"]);
        let even = array(2, 1).draw("t");
        let ties: Vec<&str> = even
            .shapes
            .iter()
            .filter(|s| s.layer == Layer::Poly && s.net.as_deref() != Some("g"))
            .map(|s| s.net.as_deref().unwrap())
            .collect();
        assert_eq!(ties, vec!["s", "s"]);
    }

    #[test]
    fn gate_pitch_is_length_plus_strip() {
        let cell = array(3, 0).draw("t");
        let mut gates: Vec<i64> = cell
            .shapes
            .iter()
            .filter(|s| s.layer == Layer::Poly && s.rect.width() == 350)
            .map(|s| s.rect.x0)
            .collect();
        gates.sort();
        assert_eq!(gates.len(), 3);
        assert_eq!(gates[1] - gates[0], 630);
        assert_eq!(gates[2] - gates[1], 630);
    }

    #[test]
    fn parameter_limits_each_side() {
        assert!(array(1, 1).check().is_ok());
        assert_eq!(array(0, 1).check().unwrap_err().field, "fingers");
        assert!(array(FINGERS_MAX, 1).check().is_ok());
        assert_eq!(
            array(FINGERS_MAX + 1, 1).check().unwrap_err().field,
            "fingers"
        );
        assert!(array(2, DUMMIES_MAX).check().is_ok());
        assert_eq!(
            array(2, DUMMIES_MAX + 1).check().unwrap_err().field,
            "dummies"
        );
        assert!(array(2, 0).check().is_ok());

        for device in Device::ALL {
            let mut p = MosArray {
                device,
                l: device.l_min(),
                ..array(2, 1)
            };
            p.w = 420;
            assert!(p.check().is_ok());
            p.w = 415;
            assert_eq!(p.check().unwrap_err().field, "w");
            p.w = 100_000;
            assert!(p.check().is_ok());
            p.w = 100_005;
            assert_eq!(p.check().unwrap_err().field, "w");
        }

        let mut p = array(2, 1);
        p.l = 350;
        assert!(p.check().is_ok());
        p.l = 345;
        assert_eq!(p.check().unwrap_err().field, "l");
        p.l = 100_000;
        assert!(p.check().is_ok());
        p.l = 100_005;
        assert_eq!(p.check().unwrap_err().field, "l");
    }

    fn native(l: i64) -> MosArray {
        MosArray {
            device: Device::Nfet03v3Nvt,
            w: 420,
            l,
            fingers: 2,
            dummies: 1,
        }
    }

    #[test]
    fn native_length_limits_each_side() {
        assert!(native(500).check().is_ok());
        assert_eq!(native(495).check().unwrap_err().field, "l");
        assert!(native(900).check().is_ok());
        let e = native(905).check().unwrap_err();
        assert_eq!(e.field, "l");
        assert!(e.message.contains("0.9 um"), "{}", e.message);
    }

    #[test]
    fn native_carries_thick_oxide_over_diffusion_and_tap() {
        let cell = native(500).draw("t");
        let diff = cell.rects(Layer::Diff)[0];
        let tap = cell.rects(Layer::Tap)[0];
        let hvi = cell.rects(Layer::Hvi);
        assert_eq!(hvi, vec![diff.union(&tap).grow(HVI_ENCLOSURE)]);
        for (layer, enclosure) in Device::Nfet03v3Nvt.markers() {
            assert_eq!(cell.rects(*layer), vec![diff.grow(*enclosure)], "{layer:?}");
        }
        assert!(diff.y0 - tap.y1 >= MV_NDIFF_PTAP_SPACE);

        let thin = array(2, 1).draw("t");
        assert!(!thin
            .shapes
            .iter()
            .any(|s| matches!(s.layer, Layer::Hvi | Layer::Lvid | Layer::Hvntm)));
    }

    fn wide(device: Device, w: i64, l: i64, fingers: u32, dummies: u32) -> MosArray {
        MosArray {
            device,
            w,
            l,
            fingers,
            dummies,
        }
    }

    #[test]
    fn segments_share_gates_evenly() {
        let plan = |segment_gates, gates| TapPlan {
            ringed: true,
            segment_gates,
            gates,
        };
        assert_eq!(plan(45, 72).segments(), vec![(0, 36), (36, 72)]);
        assert_eq!(plan(2, 5).segments(), vec![(0, 2), (2, 4), (4, 5)]);
        assert_eq!(plan(1, 3).segments(), vec![(0, 1), (1, 2), (2, 3)]);
        assert_eq!(plan(72, 72).segments(), vec![(0, 72)]);
    }

    #[test]
    fn tap_plan_changes_just_past_each_width() {
        for (device, one_row, ring) in [
            (Device::Nfet01v8Lvt, 13_675, 27_500),
            (Device::Pfet01v8Lvt, 13_630, 27_410),
            (Device::Nfet03v3Nvt, 13_675, 27_500),
        ] {
            let plan = |w| Row::new(device, w, device.l_min()).tap_plan(72);
            assert!(!plan(one_row).ringed, "{device:?}");
            assert!(plan(one_row + 5).ringed, "{device:?}");
            assert_eq!(plan(ring).segments().len(), 1, "{device:?}");
            assert!(plan(ring + 5).segments().len() > 1, "{device:?}");
        }
    }

    #[test]
    fn taps_follow_the_width() {
        for device in Device::ALL {
            let l = device.l_min();
            let narrow = wide(device, 13_000, l, 4, 1).draw("t");
            assert_eq!(narrow.rects(Layer::Tap).len(), 1, "{device:?}");
            assert_eq!(narrow.rects(Layer::Diff).len(), 1);

            // bottom and top rows and the two end columns
            let ringed = wide(device, 20_000, l, 4, 1).draw("t");
            assert_eq!(ringed.rects(Layer::Tap).len(), 4, "{device:?}");
            assert_eq!(ringed.rects(Layer::Diff).len(), 1);

            let long = wide(device, 100_000, l, 64, 4).draw("t");
            let diffusions = long.rects(Layer::Diff).len();
            assert!(diffusions >= 2, "{device:?}");
            assert_eq!(long.rects(Layer::Tap).len(), 4 + diffusions - 1);

            let few = wide(device, 100_000, l, 2, 4).draw("t");
            assert_eq!(few.rects(Layer::Diff).len(), 1, "{device:?}");
        }
        let apart = wide(Device::Nfet01v8Lvt, 28_000, 15_000, 1, 1).draw("t");
        assert_eq!(apart.rects(Layer::Diff).len(), 3);
    }

    #[test]
    fn every_diffusion_reaches_metal() {
        for device in [Device::Nfet01v8Lvt, Device::Pfet01v8Lvt] {
            let cell = wide(device, 28_000, 15_000, 1, 1).draw("t");
            let mcons = cell.rects(Layer::Mcon);
            for diff in cell.rects(Layer::Diff) {
                assert!(
                    mcons.iter().any(|m| m.x0 >= diff.x0
                        && m.x1 <= diff.x1
                        && m.y0 >= 0
                        && m.y1 <= diff.y1),
                    "{device:?} {diff:?}"
                );
            }
        }
    }

    #[test]
    fn wide_rows_keep_one_device_per_finger() {
        for device in Device::ALL {
            for w in [13_675, 13_680, 27_500, 27_600, 100_000] {
                for l in [device.l_min(), device.l_max()] {
                    for (fingers, dummies) in [(1, 0), (2, 4), (64, 4)] {
                        if l > 20_000 && fingers == 64 {
                            continue;
                        }
                        let params = wide(device, w, l, fingers, dummies);
                        let cell = params.draw("t");
                        assert_eq!(cell.problems(), Vec::<String>::new(), "{params:?}");
                        assert_eq!(cell.transistors.len(), fingers as usize, "{params:?}");
                    }
                }
            }
        }
    }

    #[test]
    fn short_gates_enclose_their_contacts() {
        use crate::prim::mirror::Mirror;
        use crate::prim::pair::PairArray;
        let enclosed = |cell: &Cell| {
            let polys = cell.rects(Layer::Poly);
            cell.rects(Layer::Licon)
                .into_iter()
                .filter(|cut| polys.iter().any(|p| p.intersection(cut).is_some()))
                .all(|cut| {
                    [
                        cut.grow_xy(POLY_LICON_ENCLOSURE, POLY_LICON_END),
                        cut.grow_xy(POLY_LICON_END, POLY_LICON_ENCLOSURE),
                    ]
                    .iter()
                    .any(|need| polys.iter().any(|p| p.intersection(need) == Some(*need)))
                })
        };
        for device in [Device::Nfet01v8, Device::Pfet01v8, Device::Nfet01v8Lvt] {
            for l in [150, 155, 265, 270, 325, 330, 350] {
                if l < device.l_min() {
                    continue;
                }
                for (fingers, dummies) in [(1, 0), (3, 1), (4, 4)] {
                    let array = MosArray {
                        device,
                        w: 420,
                        l,
                        fingers,
                        dummies,
                    };
                    assert!(enclosed(&array.draw("t")), "{array:?}");
                    let pair = PairArray {
                        device,
                        w: 420,
                        l,
                        fingers,
                        dummies,
                        dummy_diffusion: crate::prim::pair::DummyDiffusion::Shared,
                    };
                    assert!(enclosed(&pair.draw("t")), "{pair:?}");
                    let mirror = Mirror {
                        device,
                        w: 420,
                        l,
                        input: 1,
                        output: 2,
                        fingers,
                        dummies,
                    };
                    assert!(enclosed(&mirror.draw("t")), "{mirror:?}");
                }
            }
        }
    }
}
