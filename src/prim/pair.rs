use crate::cell::{Cell, Transistor};
use crate::geom::{snap_down, Rect};
use crate::prim::mos::{poly_head, DrainDiffusion, ParameterError, Row};
use crate::prim::ring::{GuardRing, RingKind, ARRAY_CLEARANCE, WIDTH_MIN};
use crate::sky130::rule::*;
use crate::sky130::{Device, Layer, Oxide, Polarity};

/// Most fingers of each device in one row.
pub const FINGERS_MAX: u32 = 8;
/// Most dummy fingers at each end of a row.
pub const DUMMIES_MAX: u32 = 4;
/// Widest finger the pair draws, in nanometres.
pub const W_MAX: i64 = 10_000;
/// Longest gate the pair draws, in nanometres.
pub const L_MAX: i64 = 4_000;

/// Two rows of shared-diffusion fingers, the second the 180 degree rotation of the
/// first, so that the A and B centroids coincide.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct PairArray {
    pub device: Device,
    /// Width of one finger in nanometres.
    pub w: i64,
    /// Gate length in nanometres.
    pub l: i64,
    /// Fingers of each device in each row.
    pub fingers: u32,
    /// Dummy fingers at each end of each row.
    pub dummies: u32,
    /// Where the end dummies stand.
    pub dummy_diffusion: DummyDiffusion,
}

/// Where a pair's end dummies stand.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub enum DummyDiffusion {
    /// On the row's diffusion, each sharing the end strip and taking its net.
    #[default]
    Shared,
    /// On a diffusion of their own beside each row end, every terminal on the body.
    Own,
}

impl DummyDiffusion {
    pub const ALL: [DummyDiffusion; 2] = [DummyDiffusion::Shared, DummyDiffusion::Own];

    /// The name written in a cell file.
    pub fn name(&self) -> &'static str {
        match self {
            DummyDiffusion::Shared => "shared",
            DummyDiffusion::Own => "own",
        }
    }

    pub fn from_name(name: &str) -> Option<DummyDiffusion> {
        DummyDiffusion::ALL.into_iter().find(|d| d.name() == name)
    }
}

impl PairArray {
    pub fn check(&self) -> Result<(), ParameterError> {
        check_sizes(self.device, self.w, self.l, "the pair")?;
        check_count(
            "fingers",
            self.fingers,
            1,
            FINGERS_MAX,
            "fingers of each device in a row",
        )?;
        check_count(
            "dummies",
            self.dummies,
            0,
            DUMMIES_MAX,
            "dummies at each end of a row",
        )
    }

    /// Devices of the first row's active fingers, left to right. An even count runs
    /// in twos from the tail (AABB), an odd one from A's drain to B's (A BB AA B).
    pub fn first_row(&self) -> Vec<Side> {
        let fingers = self.fingers as usize;
        let mut row = Vec::with_capacity(2 * fingers);
        let pairs = |row: &mut Vec<Side>, count: usize, first: Side| {
            for p in 0..count {
                let side = if p % 2 == 0 { first } else { first.other() };
                row.extend([side, side]);
            }
        };
        if fingers % 2 == 0 {
            pairs(&mut row, fingers, Side::A);
        } else {
            row.push(Side::A);
            pairs(&mut row, fingers - 1, Side::B);
            row.push(Side::B);
        }
        row
    }

    /// Dummies at each end of a row that share its diffusion.
    fn row_dummies(&self) -> i64 {
        match self.dummy_diffusion {
            DummyDiffusion::Shared => self.dummies as i64,
            DummyDiffusion::Own => 0,
        }
    }

    /// Dummies on each island beside a row end.
    fn island_dummies(&self) -> i64 {
        match self.dummy_diffusion {
            DummyDiffusion::Shared => 0,
            DummyDiffusion::Own => self.dummies as i64,
        }
    }

    /// The guard ring around both rows, which ties the body.
    pub fn ring(&self) -> GuardRing {
        let core = self.draw_core("size").bbox().expect("a pair draws shapes");
        GuardRing {
            kind: match self.device.polarity() {
                Polarity::N => RingKind::Ptap,
                Polarity::P => RingKind::Nwell,
            },
            inner_width: core.width() + 2 * ARRAY_CLEARANCE,
            inner_height: core.height() + 2 * ARRAY_CLEARANCE,
            width: WIDTH_MIN,
        }
    }

    /// Draws both rows inside their guard ring.
    pub fn draw(&self, name: &str) -> Cell {
        let core = self.draw_core(name);
        let size = core.bbox().expect("a pair draws shapes");
        let ring = self.ring();
        let mut cell = Cell::new(name, &PORTS);
        let tie = ring.draw_into(&mut cell, "b", ring.kind == RingKind::Nwell);
        let (dx, dy) = (ARRAY_CLEARANCE - size.x0, ARRAY_CLEARANCE - size.y0);
        cell.place(&core, dx, dy);

        // the island bars cross the clearance to the ring's sides
        for shape in &core.shapes {
            if shape.layer != Layer::Li1 || shape.net.as_deref() != Some("b") {
                continue;
            }
            let bar = shape.rect.translate(dx, dy);
            if shape.rect.x0 == size.x0 {
                cell.add_net(
                    Layer::Li1,
                    Rect::new(-ring.width, bar.y0, bar.x1, bar.y1),
                    "b",
                );
            } else if shape.rect.x1 == size.x1 {
                let outer = ring.inner_width + ring.width;
                cell.add_net(Layer::Li1, Rect::new(bar.x0, bar.y0, outer, bar.y1), "b");
            }
        }
        for pin in &core.pins {
            cell.add_pin(&pin.name, pin.layer, pin.rect.translate(dx, dy));
        }
        cell.add_pin("b", Layer::Met1, tie);
        cell.move_to_origin();
        cell
    }

    /// Both rows and their wiring, without the ring. The middle line between the
    /// rows is y = 0 and the second row is the first turned about (width / 2, 0).
    /// The li1 bar of each dummy island runs out to the side of the core.
    fn draw_core(&self, name: &str) -> Cell {
        let mut first = Cell::new(name, &[]);
        let frame = self.draw_row(&mut first);
        let turn = |r: &Rect| Rect::new(frame.width - r.x1, -r.y1, frame.width - r.x0, -r.y0);

        let mut cell = Cell::new(name, &PORTS);
        for shape in &first.shapes {
            let net = shape.net.as_deref();
            let rect = shape.rect.translate(0, -frame.middle);
            match net {
                Some(net) => {
                    cell.add_net(shape.layer, rect, net);
                    cell.add_net(shape.layer, turn(&rect), net);
                }
                None => {
                    cell.add(shape.layer, rect);
                    cell.add(shape.layer, turn(&rect));
                }
            }
        }
        cell.transistors.extend(first.transistors.iter().cloned());
        cell.transistors.extend(first.transistors.iter().cloned());
        let lift = |y: i64| y - frame.middle;

        // gate b joined between the rows
        let (low, high) = frame.inner_mcons;
        let reach = Rect::new(low, lift(frame.inner_cut.0), high, lift(frame.inner_cut.1));
        let gate_b = reach
            .union(&turn(&reach))
            .grow_xy(MET1_MCON_END, MET1_MCON_ENCLOSURE);
        cell.add_net(Layer::Met1, gate_b, "gb");
        cell.add_pin("gb", Layer::Met1, gate_b);
        let npc = Rect::new(
            frame.inner_cuts.0,
            lift(frame.inner_cut.0),
            frame.inner_cuts.1,
            lift(frame.inner_cut.1),
        );
        cell.add(Layer::Npc, npc.union(&turn(&npc)).grow(NPC_LICON_ENCLOSURE));

        // end straps
        let left = frame.band_met1.0 - MET1_SPACE;
        let right = frame.band_met1.1 + MET1_SPACE;
        let column = |k: i64| {
            (
                Rect::new(
                    left - (k + 1) * STRAP - k * MET1_SPACE,
                    0,
                    left - k * (STRAP + MET1_SPACE),
                    0,
                ),
                Rect::new(
                    right + k * (STRAP + MET1_SPACE),
                    0,
                    right + (k + 1) * STRAP + k * MET1_SPACE,
                    0,
                ),
            )
        };
        let track = |net: &str| {
            frame
                .tracks
                .iter()
                .find(|t| t.0 == net)
                .expect("every bus has a track")
                .1
        };
        let via = |x: i64, y: i64| Rect::new(x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2);
        // The second row puts each drain on the bus that the other drain takes over the
        // first, so that da and db each run once beside ga and once beside gb.
        let first_bus = |net: &str| lift(track(net));
        let second_bus = |net: &str| -lift(track(Side::swap(net)));
        for (x, net) in &frame.strips {
            cell.add_net(Layer::Via, via(*x, first_bus(net)), net);
            cell.add_net(Layer::Via, via(frame.width - x, second_bus(net)), net);
        }

        let span = |r: Rect, low: i64, high: i64| Rect::new(r.x0, low, r.x1, high);
        let (s_left, s_right) = column(0);
        let (da_left, db_right) = column(1);
        let (ga_left, ga_right) = column(2);
        let via_reach = VIA / 2 + MET_VIA_END;
        for (column, net) in [
            (s_left, "s"),
            (s_right, "s"),
            (da_left, "da"),
            (db_right, "db"),
        ] {
            let (low, high) = (second_bus(net), first_bus(net));
            cell.add_net(
                Layer::Met1,
                span(column, low - via_reach, high + via_reach),
                net,
            );
            let x = snap_down(column.centre().x);
            cell.add_net(Layer::Via, via(x, low), net);
            cell.add_net(Layer::Via, via(x, high), net);
        }
        let gate_a_top = lift(frame.outer_cut.1) + MET1_MCON_ENCLOSURE;
        let gate_a_bottom = lift(frame.outer_cut.0) - MET1_MCON_ENCLOSURE;
        for strap in [ga_left, ga_right] {
            cell.add_net(Layer::Met1, span(strap, -gate_a_top, gate_a_top), "ga");
        }
        let gate_a = Rect::new(ga_left.x0, gate_a_bottom, ga_right.x1, gate_a_top);
        cell.add_net(Layer::Met1, gate_a, "ga");
        cell.add_net(Layer::Met1, turn(&gate_a), "ga");
        cell.add_pin("ga", Layer::Met1, gate_a);

        // buses across both rows
        for (net, _) in &frame.tracks {
            let bus = |y: i64| Rect::new(da_left.x0, y - BUS / 2, db_right.x1, y + BUS / 2);
            cell.add_net(Layer::Met2, bus(first_bus(net)), net);
            cell.add_net(Layer::Met2, bus(second_bus(net)), net);
            cell.add_pin(net, Layer::Met2, bus(first_bus(net)));
        }

        if let Some(size) = cell.bbox() {
            for bar in &frame.island_bars {
                let bar = bar.translate(0, -frame.middle);
                for bar in [bar, turn(&bar)] {
                    let out = if 2 * bar.centre().x < frame.width {
                        Rect::new(size.x0, bar.y0, bar.x1, bar.y1)
                    } else {
                        Rect::new(bar.x0, bar.y0, size.x1, bar.y1)
                    };
                    cell.add_net(Layer::Li1, out, "b");
                }
            }
        }
        cell
    }

    /// Draws the first row with the diffusion from y = 0 to w: A's gate contacts
    /// above it, B's below, towards the second row. Dummy islands lie left of x = 0
    /// and right of the diffusion.
    fn draw_row(&self, cell: &mut Cell) -> RowFrame {
        let (w, l) = (self.w, self.l);
        let dummies = self.row_dummies();
        let islands = self.island_dummies();
        let row = self.first_row();
        let active = row.len() as i64;
        let gates = active + 2 * dummies;
        let shared = Row::new(self.device, w, l);
        let gate_x = |i: i64| shared.gate_x(0, i);
        let strip_x = |j: i64| shared.strip_x(0, j);
        let contact_space = shared.contact_space;
        let nets = self.strip_nets();
        let net_of = |j: i64| nets[j as usize];
        let side_of = |i: i64| -> Option<Side> {
            (i >= dummies && i < dummies + active).then(|| row[(i - dummies) as usize])
        };

        let diff = shared.diffusion(0, gates);
        let width = diff.width();
        cell.add(Layer::Diff, diff);
        let island_width = shared.diffusion(0, islands).width();
        let island_x: Vec<i64> = if islands == 0 {
            Vec::new()
        } else {
            vec![-DIFFTAP_SPACE - island_width, diff.x1 + DIFFTAP_SPACE]
        };
        let mut extent = diff;
        for x0 in &island_x {
            let island = shared.diffusion(*x0, islands);
            cell.add(Layer::Diff, island);
            extent = extent.union(&island);
        }
        shared.implants(cell, extent);

        // levels, from the diffusion outwards
        let licon_rows = &shared.licon_rows;
        let mcon_bottom = shared.mcon_rows[0];
        let mcon_top = shared.mcon_rows[shared.mcon_rows.len() - 1] + MCON;
        let centre = snap_down(w / 2);
        let tracks = [
            ("db", centre - TRACK),
            ("s", centre),
            ("da", centre + TRACK),
        ];
        let via_reach = VIA / 2 + MET_VIA_END;
        let band = (
            (mcon_bottom - MET1_MCON_END).min(tracks[0].1 - via_reach),
            (mcon_top + MET1_MCON_END).max(tracks[2].1 + via_reach),
        );
        let (li_bottom, li_top) = shared.li;
        let outer_low = (w + contact_space)
            .max(band.1 + MET1_SPACE + MET1_MCON_ENCLOSURE)
            .max(li_top + LI_SPACE);
        let outer_cut = (outer_low, outer_low + LICON);
        let inner_high = (-contact_space)
            .min(band.0 - MET1_SPACE - MET1_MCON_ENCLOSURE)
            .min(li_bottom - LI_SPACE);
        let inner_cut = (inner_high - LICON, inner_high);
        let middle = inner_cut.0 - POLY_LICON_END - POLY_SPACE / 2;
        let middle = middle - middle.rem_euclid(GRID_STEP);

        // the end dummies tie on the side away from their neighbour's gate contact
        let tie_side = |neighbour: Side| match neighbour {
            Side::A => inner_cut,
            Side::B => outer_cut,
        };
        let left_tie = tie_side(row[0]);
        let right_tie = tie_side(row[row.len() - 1]);
        let tie_of = |j: i64| {
            if dummies == 0 {
                None
            } else if j <= dummies {
                Some(left_tie)
            } else if j >= dummies + active {
                Some(right_tie)
            } else {
                None
            }
        };
        let islands_at: Vec<(i64, (i64, i64))> = island_x
            .iter()
            .copied()
            .zip([left_tie, right_tie])
            .collect();

        // source and drain strips, and those of the islands
        let strip = |cell: &mut Cell, x: i64, net: &str, tie: Option<(i64, i64)>| {
            for y in licon_rows {
                cell.add_net(
                    Layer::Licon,
                    Rect::new(x - LICON / 2, *y, x + LICON / 2, y + LICON),
                    net,
                );
            }
            let (bottom, top) = match tie {
                Some(cut) => (li_bottom.min(cut.0), li_top.max(cut.1)),
                None => (li_bottom, li_top),
            };
            cell.add_net(
                Layer::Li1,
                Rect::new(x - LI_WIDTH / 2, bottom, x + LI_WIDTH / 2, top),
                net,
            );
        };
        let half = BUS / 2;
        let mut strips = Vec::new();
        for j in 0..=gates {
            let x = strip_x(j);
            let net = net_of(j);
            strip(cell, x, net, tie_of(j));
            if j < dummies || j > dummies + active {
                continue;
            }
            shared.strip_mcons(cell, x, net);
            cell.add_net(
                Layer::Met1,
                Rect::new(x - half, band.0, x + half, band.1),
                net,
            );
            strips.push((x, net));
        }
        for (x0, cut) in &islands_at {
            for j in 0..=islands {
                strip(cell, shared.strip_x(*x0, j), "b", Some(*cut));
            }
        }

        // gates left to right, contacted above for A and below for B
        let mut fingers: Vec<(i64, &str, (i64, i64), Option<Side>)> = Vec::new();
        let island_gates = |fingers: &mut Vec<_>, (x0, cut): (i64, (i64, i64))| {
            for i in 0..islands {
                fingers.push((shared.gate_x(x0, i), "b", cut, None));
            }
        };
        if let Some(first) = islands_at.first() {
            island_gates(&mut fingers, *first);
        }
        for i in 0..gates {
            fingers.push(match side_of(i) {
                Some(side) => (
                    gate_x(i),
                    side.gate(),
                    match side {
                        Side::A => outer_cut,
                        Side::B => inner_cut,
                    },
                    Some(side),
                ),
                None => {
                    let j = if i < dummies { i } else { i + 1 };
                    let tie = tie_of(j).expect("a dummy has a tie");
                    (gate_x(i), net_of(j), tie, None)
                }
            });
        }
        if let Some(last) = islands_at.last() {
            island_gates(&mut fingers, *last);
        }
        let mut inner_cuts: Vec<Rect> = Vec::new();
        let mut outer_cuts: Vec<Rect> = Vec::new();
        let mut mcons = [Vec::new(), Vec::new()];
        let mut heads: Vec<(Rect, &str)> = Vec::new();
        for (x, net, cut, side) in fingers {
            let cut_x = x + snap_down(l / 2) - LICON / 2;
            let poly = if cut == outer_cut {
                Rect::new(x, -POLY_PAST_DIFF, x + l, cut.1 + POLY_LICON_END)
            } else {
                Rect::new(x, cut.0 - POLY_LICON_END, x + l, w + POLY_PAST_DIFF)
            };
            cell.add_net(Layer::Poly, poly, net);
            let licon = Rect::new(cut_x, cut.0, cut_x + LICON, cut.1);
            cell.add_net(Layer::Licon, licon, net);
            if cut == outer_cut {
                outer_cuts.push(licon);
            } else {
                inner_cuts.push(licon);
            }
            if let Some(side) = side {
                cell.add_net(Layer::Mcon, licon, net);
                mcons[side as usize].push(licon);
            }

            // neighbouring heads on one net merge, as their gap would be under the poly space
            if shared.short_gate() {
                match heads.last_mut() {
                    Some((head, last)) if *last == net && head.y0 == licon.y0 => {
                        *head = head.union(&licon);
                    }
                    _ => heads.push((licon, net)),
                }
            }
        }
        for (cuts, net) in &heads {
            cell.add_net(Layer::Poly, poly_head(*cuts), net);
        }
        for (side, cuts) in [(Side::A, &mcons[0]), (Side::B, &mcons[1])] {
            let span = cuts[0].union(&cuts[cuts.len() - 1]);
            cell.add_net(Layer::Li1, span.grow_xy(LI_LICON_END, 0), side.gate());
        }

        // dummy tie bars
        let bar = |first: i64, last: i64, cut: (i64, i64)| {
            Rect::new(first - LI_WIDTH / 2, cut.0, last + LI_WIDTH / 2, cut.1)
        };
        for j in [0, dummies + active] {
            if dummies == 0 {
                break;
            }
            let cut = tie_of(j).expect("the row has dummies");
            let (first, last) = if j == 0 { (0, dummies) } else { (j, gates) };
            cell.add_net(
                Layer::Li1,
                bar(strip_x(first), strip_x(last), cut),
                net_of(j),
            );
        }
        let mut island_bars = Vec::new();
        for (x0, cut) in &islands_at {
            let tie = bar(shared.strip_x(*x0, 0), shared.strip_x(*x0, islands), *cut);
            cell.add_net(Layer::Li1, tie, "b");
            island_bars.push(tie);
        }

        let extent = |cuts: &[Rect]| {
            let all = cuts.iter().skip(1).fold(cuts[0], |a, c| a.union(c));
            (all.x0, all.x1)
        };
        let outer = extent(&outer_cuts);
        cell.add(
            Layer::Npc,
            Rect::new(outer.0, outer_cut.0, outer.1, outer_cut.1).grow(NPC_LICON_ENCLOSURE),
        );

        for i in dummies..dummies + active {
            let side = row[(i - dummies) as usize];
            let (left, right) = (net_of(i), net_of(i + 1));
            let source = if left == "s" { left } else { right };
            cell.transistors.push(Transistor {
                model: self.device.model().to_string(),
                drain: side.drain().to_string(),
                gate: side.gate().to_string(),
                source: source.to_string(),
                body: "b".to_string(),
                w_nm: w,
                l_nm: l,
            });
        }

        let b_mcons = extent(&mcons[1]);
        RowFrame {
            width,
            middle,
            tracks,
            strips,
            inner_cut,
            outer_cut,
            inner_cuts: extent(&inner_cuts),
            inner_mcons: b_mcons,
            band_met1: (strip_x(dummies) - half, strip_x(dummies + active) + half),
            island_bars,
        }
    }

    /// Nets of the strips of the first row's diffusion from left to right, the end
    /// dummies' strips included. Each end dummy on it takes the net of the strip it
    /// shares. The islands are left out, as every strip of theirs is on `b`.
    fn strip_nets(&self) -> Vec<&'static str> {
        let row = self.first_row();
        let active = row.len() as i64;
        let dummies = self.row_dummies();
        let tail_even = self.fingers % 2 == 0;
        (0..=active + 2 * dummies)
            .map(|j| {
                let m = (j - dummies).clamp(0, active);
                if (m % 2 == 0) == tail_even {
                    return "s";
                }
                let finger = if m < active { m } else { m - 1 };
                row[finger as usize].drain()
            })
            .collect()
    }

    /// For `da` and `db`, over both rows: the drain's diffusion area in nm^2, its
    /// perimeter in nm without the edges along a gate, and the W L in nm^2 of the
    /// dummies tied to it.
    pub fn drains(&self) -> [(&'static str, DrainDiffusion); 2] {
        let row = Row::new(self.device, self.w, self.l);
        let nets = self.strip_nets();
        // the second row is the first turned, so it puts as much on each drain
        ["da", "db"].map(|drain| {
            let one = row.diffusion_of(&nets, drain);
            (drain, one + one)
        })
    }

    /// Gates of both rows, dummies included.
    pub fn gates(&self) -> usize {
        2 * (2 * self.fingers + 2 * self.dummies) as usize
    }

    /// The ring around both rows, which holds every gate.
    pub fn rings(&self) -> Vec<crate::check::ExpectedRing> {
        vec![self.ring().expected("b", self.gates())]
    }

    /// The pair as the geometry checker must find it, with its gate counts.
    pub fn pairs(&self) -> Vec<crate::check::ExpectedPair> {
        vec![crate::check::ExpectedPair {
            a: "ga".to_string(),
            b: "gb".to_string(),
            gates_each: 2 * self.fingers as usize,
            dummies: 4 * self.dummies as usize,
            region: None,
        }]
    }
}

const PORTS: [&str; 6] = ["da", "db", "ga", "gb", "s", "b"];
/// Width of the vertical met1 straps that join the rows at each end.
const STRAP: i64 = 400;
/// Height of a met2 bus, which holds one via.
const BUS: i64 = VIA + 2 * MET_VIA_ENCLOSURE;
/// Pitch of the met2 buses over a row.
const TRACK: i64 = BUS + MET2_SPACE;
const GRID_STEP: i64 = crate::geom::GRID;

/// The two devices of the pair.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Side {
    A = 0,
    B = 1,
}

impl Side {
    fn other(&self) -> Side {
        match self {
            Side::A => Side::B,
            Side::B => Side::A,
        }
    }

    pub fn drain(&self) -> &'static str {
        match self {
            Side::A => "da",
            Side::B => "db",
        }
    }

    /// The other drain's net, and the tail's own.
    fn swap(net: &str) -> &str {
        match net {
            "da" => "db",
            "db" => "da",
            other => other,
        }
    }

    pub fn gate(&self) -> &'static str {
        match self {
            Side::A => "ga",
            Side::B => "gb",
        }
    }
}

/// Where the first row's parts lie, in its own frame (diffusion from y = 0 to w).
struct RowFrame {
    width: i64,
    /// The middle line between the rows.
    middle: i64,
    /// Centre of each met2 bus over the first row, by net.
    tracks: [(&'static str, i64); 3],
    /// Centre and net of each strip that carries met1.
    strips: Vec<(i64, &'static str)>,
    /// Bottom and top of the gate contacts above the row (A) and below it (B).
    outer_cut: (i64, i64),
    inner_cut: (i64, i64),
    /// Left and right of every contact below the row, and of B's gate contacts.
    inner_cuts: (i64, i64),
    inner_mcons: (i64, i64),
    /// Left and right of the strips' met1.
    band_met1: (i64, i64),
    /// The li1 bar of each dummy island, which must reach the ring.
    island_bars: Vec<Rect>,
}

/// The device, width and length rules that the pair and the mirror share.
pub(crate) fn check_sizes(
    device: Device,
    w: i64,
    l: i64,
    what: &str,
) -> Result<(), ParameterError> {
    let fail = |field, message: String| Err(ParameterError { field, message });
    if device.oxide() != Oxide::Thin {
        let thin: Vec<&str> = Device::ALL
            .iter()
            .filter(|d| d.oxide() == Oxide::Thin)
            .map(|d| d.model())
            .collect();
        return fail(
            "device",
            format!("{what} is drawn in {} only", thin.join(", ")),
        );
    }
    if w < device.w_min() {
        return fail(
            "w",
            format!(
                "{} um is narrower than {} um, the smallest finger with a model",
                um(w),
                um(device.w_min())
            ),
        );
    }
    if w > W_MAX {
        return fail(
            "w",
            format!(
                "{} um is wider than the {} um that {what} draws",
                um(w),
                um(W_MAX)
            ),
        );
    }
    if l < device.l_min() {
        return fail(
            "l",
            format!(
                "{} um is shorter than {} um, the shortest gate allowed for {}",
                um(l),
                um(device.l_min()),
                device.model()
            ),
        );
    }
    if l > L_MAX {
        return fail(
            "l",
            format!(
                "{} um is longer than the {} um that {what} draws",
                um(l),
                um(L_MAX)
            ),
        );
    }
    Ok(())
}

pub(crate) fn check_count(
    field: &'static str,
    value: u32,
    least: u32,
    most: u32,
    what: &str,
) -> Result<(), ParameterError> {
    if value < least || value > most {
        return Err(ParameterError {
            field,
            message: format!("{value} {what} is outside {least} to {most}"),
        });
    }
    Ok(())
}

fn um(nm: i64) -> String {
    crate::geom::nm_to_um_string(nm)
}

#[cfg(test)]
#[path = "pair_tests.rs"]
mod tests;
