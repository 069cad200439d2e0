use std::collections::BTreeSet;

use super::gds::Layout;
use super::{
    describe_label, gates, joined, meeting_pairs, overlapped, ExpectedPair, Gate, Nets, Report,
};
use crate::geom::{nm_to_um_string as um, Rect};
use crate::sky130::Layer;

/// Conductors of the gate trace. Diff stands for the source and drain pieces only,
/// with the gates cut out.
const CONDUCTORS: [Layer; 8] = [
    Layer::Poly,
    Layer::Diff,
    Layer::Tap,
    Layer::Li1,
    Layer::Met1,
    Layer::Met2,
    Layer::Met3,
    Layer::Met4,
];

const CUTS: [(Layer, Layer, Layer); 7] = [
    (Layer::Licon, Layer::Poly, Layer::Li1),
    (Layer::Licon, Layer::Diff, Layer::Li1),
    (Layer::Licon, Layer::Tap, Layer::Li1),
    (Layer::Mcon, Layer::Li1, Layer::Met1),
    (Layer::Via, Layer::Met1, Layer::Met2),
    (Layer::Via2, Layer::Met2, Layer::Met3),
    (Layer::Via3, Layer::Met3, Layer::Met4),
];

/// The A and B centroids must lie less than this far apart in each axis, in nm.
/// One grid step (5 nm) apart fails.
const LIMIT: i128 = 5;

/// The part of `r` outside `cut`, as up to four rectangles.
fn subtract(r: Rect, cut: &Rect) -> Vec<Rect> {
    let Some(c) = r.intersection(cut) else {
        return vec![r];
    };
    let mut left = Vec::new();
    if c.y0 > r.y0 {
        left.push(Rect::new(r.x0, r.y0, r.x1, c.y0));
    }
    if c.y1 < r.y1 {
        left.push(Rect::new(r.x0, c.y1, r.x1, r.y1));
    }
    if c.x0 > r.x0 {
        left.push(Rect::new(r.x0, c.y0, c.x0, c.y1));
    }
    if c.x1 < r.x1 {
        left.push(Rect::new(c.x1, c.y0, r.x1, c.y1));
    }
    left
}

/// The diffusion with the poly cut out, which leaves the source and drain pieces.
fn source_drain(layout: &Layout) -> Vec<Rect> {
    let diff = layout.on(Layer::Diff);
    let poly = layout.on(Layer::Poly);
    let mut cutters = vec![Vec::new(); diff.len()];
    meeting_pairs(diff, Some(poly), |i, j| {
        if overlapped(&diff[i], &poly[j]) {
            cutters[i].push(j);
        }
    });
    let mut pieces = Vec::new();
    for (rect, cuts) in diff.iter().zip(&cutters) {
        let mut left = vec![*rect];
        for &j in cuts {
            left = left
                .into_iter()
                .flat_map(|r| subtract(r, &poly[j]))
                .collect();
        }
        pieces.extend(left);
    }
    pieces
}

/// Area and the area-weighted sums of twice the centre, which keep every term an
/// integer number of nanometres.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
struct Moments {
    area: i128,
    x2: i128,
    y2: i128,
}

impl Moments {
    fn of<'a>(gates: impl IntoIterator<Item = &'a Gate>) -> Moments {
        let mut sum = Moments::default();
        for r in gates.into_iter().flat_map(|g| &g.rects) {
            let area = r.area() as i128;
            sum.area += area;
            sum.x2 += area * (r.x0 + r.x1) as i128;
            sum.y2 += area * (r.y0 + r.y1) as i128;
        }
        sum
    }

    /// The centroid in nanometres.
    fn centre(&self) -> (f64, f64) {
        let twice = 2.0 * self.area as f64;
        (self.x2 as f64 / twice, self.y2 as f64 / twice)
    }
}

/// How far apart two centroids lie in x and in y, and whether both are under the
/// limit. The comparison is exact, with the divisions multiplied out.
fn offset(a: &Moments, b: &Moments) -> (f64, f64, bool) {
    let span = 2 * a.area * b.area;
    let dx = (a.x2 * b.area - b.x2 * a.area).abs();
    let dy = (a.y2 * b.area - b.y2 * a.area).abs();
    let within = dx < LIMIT * span && dy < LIMIT * span;
    (dx as f64 / span as f64, dy as f64 / span as f64, within)
}

/// Micrometres to at most four decimals, from nanometres.
fn um_of(nm: f64) -> String {
    let text = format!("{:.4}", nm / 1000.0);
    let text = text.trim_end_matches('0').trim_end_matches('.');
    if text == "-0" {
        "0".to_string()
    } else {
        text.to_string()
    }
}

fn point(centre: (f64, f64)) -> String {
    format!("({}, {}) um", um_of(centre.0), um_of(centre.1))
}

fn at(r: &Rect) -> String {
    format!(
        "({}, {})-({}, {}) um",
        um(r.x0),
        um(r.y0),
        um(r.x1),
        um(r.y1)
    )
}

/// "1 gate reaches" or "3 gates reach".
fn gates_reach(count: usize) -> String {
    if count == 1 {
        "1 gate reaches".to_string()
    } else {
        format!("{count} gates reach")
    }
}

/// Up to three places, then how many more.
fn places(rects: &[Rect]) -> String {
    let shown: Vec<String> = rects.iter().take(3).map(at).collect();
    let mut text = shown.join(", ");
    if rects.len() > 3 {
        text.push_str(&format!(" and {} more", rects.len() - 3));
    }
    text
}

/// What a gate reaches.
#[derive(Clone, Debug, PartialEq, Eq)]
enum Kind {
    /// Exactly one pair label, by its name.
    Device(String),
    /// Two or more pair labels.
    Both(Vec<String>),
    /// No pair label, with gate, source and drain on one net.
    Dummy,
    /// No pair label, and not a shorted dummy, for this reason.
    Untraced(String),
}

struct Traced {
    gate: Gate,
    kind: Kind,
}

/// Every gate with the pair labels its poly reaches and, where it reaches none,
/// whether its gate, source and drain are one net.
fn trace(layout: &Layout, names: &BTreeSet<&str>) -> (Vec<Traced>, Vec<usize>) {
    let pieces = source_drain(layout);
    let mut wiring = Layout {
        rects: Default::default(),
        labels: layout.labels.clone(),
    };
    for layer in CONDUCTORS.iter().chain(CUTS.iter().map(|c| &c.0)) {
        wiring.rects.insert(*layer, layout.on(*layer).to_vec());
    }
    wiring.rects.insert(Layer::Diff, pieces.clone());
    let nets = Nets::build(&wiring, &CONDUCTORS, &CUTS);

    let found = gates(layout);
    let mut flat = Vec::new();
    let mut owner = Vec::new();
    for (index, gate) in found.iter().enumerate() {
        flat.extend(gate.rects.iter().copied());
        owner.extend(std::iter::repeat_n(index, gate.rects.len()));
    }
    let mut gate_net = vec![None; found.len()];
    let poly = layout.on(Layer::Poly);
    meeting_pairs(&flat, Some(poly), |i, j| {
        if gate_net[owner[i]].is_none() && overlapped(&flat[i], &poly[j]) {
            gate_net[owner[i]] = Some(nets.net(Layer::Poly, j));
        }
    });
    let mut sides: Vec<BTreeSet<usize>> = vec![BTreeSet::new(); found.len()];
    meeting_pairs(&flat, Some(&pieces), |i, j| {
        if joined(&flat[i], &pieces[j]) {
            sides[owner[i]].insert(nets.net(Layer::Diff, j));
        }
    });

    let ports = layout.ports();
    let traced = found
        .into_iter()
        .enumerate()
        .map(|(index, gate)| {
            let net = gate_net[index].expect("a gate lies on poly");
            let mut reached: Vec<String> = nets
                .labels(net)
                .iter()
                .filter(|i| ports.contains(i))
                .map(|&i| layout.labels[i].text.clone())
                .filter(|text| names.contains(text.as_str()))
                .collect();
            reached.sort();
            reached.dedup();
            let side = &sides[index];
            let kind = match reached.len() {
                0 if side.is_empty() => Kind::Untraced("no diffusion lies beside it".to_string()),
                0 if side.len() == 1 && side.contains(&net) => Kind::Dummy,
                0 if side.len() == 1 => Kind::Untraced(
                    "its source and drain are one net, but its gate is not on it".to_string(),
                ),
                0 if side.contains(&net) => {
                    Kind::Untraced("its source and drain are different nets".to_string())
                }
                0 => Kind::Untraced("its gate, source and drain are different nets".to_string()),
                1 => Kind::Device(reached.remove(0)),
                _ => Kind::Both(reached),
            };
            Traced { gate, kind }
        })
        .collect();
    (traced, nets.loose)
}

/// The gates that belong to one expected pair.
#[derive(Default)]
struct Tally {
    a: Vec<usize>,
    b: Vec<usize>,
    both: Vec<usize>,
    dummies: Vec<usize>,
    untraced: Vec<usize>,
}

/// Gap between two rectangles, zero where they touch, as a squared distance.
fn gap(a: &Rect, b: &Rect) -> i128 {
    let dx = (a.x0 - b.x1).max(b.x0 - a.x1).max(0) as i128;
    let dy = (a.y0 - b.y1).max(b.y0 - a.y1).max(0) as i128;
    dx * dx + dy * dy
}

struct Judge<'a> {
    cell: &'a str,
    layout: &'a Layout,
    traced: Vec<Traced>,
    loose: Vec<usize>,
    ports: Vec<usize>,
    report: Report,
}

impl Judge<'_> {
    fn line(&mut self, pass: bool, pair: &ExpectedPair, rule: &str, text: String) {
        let line = format!("{}: pair {} {}: {rule}: {text}", self.cell, pair.a, pair.b);
        if pass {
            self.report.passed.push(line);
        } else {
            self.report.failed.push(line);
        }
    }

    fn not_judged(&mut self, pair: &ExpectedPair, rules: &[&str], reason: &str) {
        for rule in rules {
            self.line(false, pair, rule, format!("not judged, because {reason}"));
        }
    }

    /// The port labels named `name`.
    fn labelled(&self, name: &str) -> Vec<usize> {
        self.ports
            .iter()
            .copied()
            .filter(|&i| self.layout.labels[i].text == name)
            .collect()
    }

    fn bboxes(&self, list: &[usize]) -> Vec<Rect> {
        list.iter().map(|&g| self.traced[g].gate.bbox).collect()
    }

    /// Each gate's share of the pairs, with the unlabelled gates counted for the
    /// nearest pair.
    fn tally(&self, expected: &[ExpectedPair]) -> Vec<Tally> {
        let mut tallies: Vec<Tally> = expected.iter().map(|_| Tally::default()).collect();
        let within = |pair: &ExpectedPair, gate: &Traced| {
            pair.region
                .is_none_or(|region| region.union(&gate.gate.bbox) == region)
        };
        for (tally, pair) in tallies.iter_mut().zip(expected) {
            for (g, gate) in self.traced.iter().enumerate() {
                if !within(pair, gate) {
                    continue;
                }
                match &gate.kind {
                    Kind::Device(name) if *name == pair.a => tally.a.push(g),
                    Kind::Device(name) if *name == pair.b => tally.b.push(g),
                    Kind::Both(reached) if reached.iter().any(|n| *n == pair.a || *n == pair.b) => {
                        tally.both.push(g)
                    }
                    _ => {}
                }
            }
        }

        let extent: Vec<Option<Rect>> = tallies
            .iter()
            .map(|t| {
                let mut members = t.a.iter().chain(&t.b).chain(&t.both);
                members.next().map(|&g| {
                    members.fold(self.traced[g].gate.bbox, |e, &h| {
                        e.union(&self.traced[h].gate.bbox)
                    })
                })
            })
            .collect();
        for (g, gate) in self.traced.iter().enumerate() {
            if !matches!(gate.kind, Kind::Dummy | Kind::Untraced(_)) {
                continue;
            }
            let holders: Vec<usize> = (0..expected.len())
                .filter(|&p| within(&expected[p], gate))
                .collect();
            let Some(&first) = holders.first() else {
                continue;
            };
            let nearest = holders
                .iter()
                .filter_map(|&p| extent[p].map(|e| (gap(&e, &gate.gate.bbox), p)))
                .min()
                .map_or(first, |(_, p)| p);
            if gate.kind == Kind::Dummy {
                tallies[nearest].dummies.push(g);
            } else {
                tallies[nearest].untraced.push(g);
            }
        }
        tallies
    }

    fn traced(&mut self, pair: &ExpectedPair, tally: &Tally) {
        if tally.untraced.is_empty() {
            let dummies = match tally.dummies.len() {
                0 => "there is no dummy".to_string(),
                1 => "its 1 dummy has gate, source and drain on one net".to_string(),
                n => format!("its {n} dummies have gate, source and drain on one net"),
            };
            let text = format!(
                "{} {} or {} through licon, li1 and the metals to met4, and {dummies}",
                gates_reach(tally.a.len() + tally.b.len() + tally.both.len()),
                pair.a,
                pair.b,
            );
            self.line(true, pair, "traced", text);
            return;
        }
        let reasons: Vec<String> = tally
            .untraced
            .iter()
            .take(3)
            .filter_map(|&g| match &self.traced[g].kind {
                Kind::Untraced(why) => Some(format!("at {}, {why}", at(&self.traced[g].gate.bbox))),
                _ => None,
            })
            .collect();
        let mut text = format!(
            "{} neither {} nor {} and {}: {}",
            gates_reach(tally.untraced.len()),
            pair.a,
            pair.b,
            if tally.untraced.len() == 1 {
                "is not a shorted dummy"
            } else {
                "are not shorted dummies"
            },
            reasons.join("; ")
        );
        if tally.untraced.len() > 3 {
            text.push_str(&format!("; and {} more", tally.untraced.len() - 3));
        }
        self.line(false, pair, "traced", text);
    }

    fn both(&mut self, pair: &ExpectedPair, tally: &Tally) {
        if tally.both.is_empty() {
            let text = format!("no gate reaches both {} and {}", pair.a, pair.b);
            self.line(true, pair, "both", text);
            return;
        }
        let mut reached = BTreeSet::new();
        for &g in &tally.both {
            if let Kind::Both(list) = &self.traced[g].kind {
                reached.extend(list.iter().cloned());
            }
        }
        let reached: Vec<String> = reached.into_iter().collect();
        let text = format!(
            "{} both {}, a short (at {})",
            gates_reach(tally.both.len()),
            reached.join(" and "),
            places(&self.bboxes(&tally.both))
        );
        self.line(false, pair, "both", text);
    }

    fn count(&mut self, pair: &ExpectedPair, tally: &Tally) {
        let mut problems = Vec::new();
        for (list, name) in [(&tally.a, &pair.a), (&tally.b, &pair.b)] {
            if list.len() != pair.gates_each {
                problems.push(format!(
                    "{} {name} alone where the parameters place {}",
                    gates_reach(list.len()),
                    pair.gates_each
                ));
            }
            let off: Vec<String> = self
                .labelled(name)
                .into_iter()
                .filter(|i| self.loose.contains(i))
                .map(|i| describe_label(&self.layout.labels[i]))
                .collect();
            if list.is_empty() && !off.is_empty() {
                problems.push(format!(
                    "label {} lies on no shape of its layer",
                    off.join(", ")
                ));
            }
        }
        if tally.dummies.len() != pair.dummies {
            problems.push(format!(
                "{} shorted {} found where the parameters place {}",
                tally.dummies.len(),
                if tally.dummies.len() == 1 {
                    "dummy is"
                } else {
                    "dummies are"
                },
                pair.dummies
            ));
        }
        if problems.is_empty() {
            let text = format!(
                "{} {}, {} reach {} and {} shorted, as placed",
                gates_reach(tally.a.len()),
                pair.a,
                tally.b.len(),
                pair.b,
                match tally.dummies.len() {
                    1 => "1 dummy is".to_string(),
                    n => format!("{n} dummies are"),
                }
            );
            self.line(true, pair, "count", text);
        } else {
            self.line(false, pair, "count", problems.join(", and "));
        }
    }

    /// The offsets in x and y where the centroid is judged, and whether they pass.
    fn centroid(&mut self, pair: &ExpectedPair, tally: &Tally) -> Option<(f64, f64, bool)> {
        if tally.a.is_empty() || tally.b.is_empty() {
            let name = if tally.a.is_empty() { &pair.a } else { &pair.b };
            let text = format!("not judged, because no gate reaches {name} alone");
            self.line(false, pair, "centroid", text);
            return None;
        }
        let a = Moments::of(tally.a.iter().map(|&g| &self.traced[g].gate));
        let b = Moments::of(tally.b.iter().map(|&g| &self.traced[g].gate));
        let (dx, dy, within) = offset(&a, &b);
        let mut text = format!(
            "{} at {} and {} at {}, {dx:.1} nm apart in x and {dy:.1} nm in y",
            pair.a,
            point(a.centre()),
            pair.b,
            point(b.centre())
        );
        if !within {
            text.push_str(&format!(
                ", where they must lie less than {LIMIT} nm apart in each axis"
            ));
        }
        self.line(within, pair, "centroid", text);
        Some((dx, dy, within))
    }

    /// The pair with the largest offset in either axis, over every pair placed.
    fn worst(&mut self, expected: &[ExpectedPair], judged: &[(usize, f64, f64, bool)]) {
        let worst = judged
            .iter()
            .copied()
            .reduce(|w, c| if c.1.max(c.2) > w.1.max(w.2) { c } else { w });
        let (pass, text) = match worst {
            Some((p, dx, dy, within)) => {
                let mut text = format!(
                    "the worst offset is {dx:.1} nm in x and {dy:.1} nm in y, of pair {} {}",
                    expected[p].a, expected[p].b
                );
                let all = judged.len() == expected.len();
                if !all {
                    text.push_str(&format!(
                        ", with {} of the {} pairs judged",
                        judged.len(),
                        expected.len()
                    ));
                }
                (within && all, text)
            }
            None => (
                false,
                format!("none of the {} pairs was judged", expected.len()),
            ),
        };
        let line = format!("{}: pairs: centroid: {text}", self.cell);
        if pass {
            self.report.passed.push(line);
        } else {
            self.report.failed.push(line);
        }
    }
}

pub fn check(cell: &str, layout: &Layout, expected: &[ExpectedPair]) -> Report {
    if expected.is_empty() {
        return Report::default();
    }
    let mut names = BTreeSet::new();
    let mut repeated = BTreeSet::new();
    for pair in expected {
        for name in [pair.a.as_str(), pair.b.as_str()] {
            if !names.insert(name) {
                repeated.insert(name.to_string());
            }
        }
    }
    let (traced, loose) = trace(layout, &names);
    let mut judge = Judge {
        cell,
        layout,
        traced,
        loose,
        ports: layout.ports(),
        report: Report::default(),
    };
    let tallies = judge.tally(expected);

    let mut judged = Vec::new();
    for (p, (pair, tally)) in expected.iter().zip(&tallies).enumerate() {
        if let Some(name) = [&pair.a, &pair.b]
            .into_iter()
            .find(|n| repeated.contains(*n))
        {
            let text = format!(
                "label {name} names more than one device of the pairs placed, and the checker \
                 tells pairs apart only by their labels"
            );
            judge.line(false, pair, "count", text);
            judge.not_judged(
                pair,
                &["traced", "both", "centroid"],
                "its labels are not unique",
            );
            continue;
        }
        let missing: Vec<&str> = [pair.a.as_str(), pair.b.as_str()]
            .into_iter()
            .filter(|n| judge.labelled(n).is_empty())
            .collect();
        if !missing.is_empty() {
            let text = format!(
                "the cell has no label {} on li1 to met4, so the pair placed is not found",
                missing.join(" or ")
            );
            judge.line(false, pair, "count", text);
            judge.not_judged(
                pair,
                &["traced", "both", "centroid"],
                "the pair was not found",
            );
            continue;
        }
        judge.traced(pair, tally);
        judge.both(pair, tally);
        judge.count(pair, tally);
        if let Some((dx, dy, within)) = judge.centroid(pair, tally) {
            judged.push((p, dx, dy, within));
        }
    }
    if expected.len() > 1 {
        judge.worst(expected, &judged);
    }
    judge.report
}

#[cfg(test)]
mod tests {
    use std::path::PathBuf;

    use super::*;
    use crate::cell::Cell;
    use crate::check::check_pairs;

    const PITCH: i64 = 1000;
    const L: i64 = 350;
    const W: i64 = 500;
    /// Row 1 is row 0 reflected about this line.
    const MIDDLE: i64 = 1000;

    /// A two-row pair drawn for the tests. Each letter of a row is one finger: `A`
    /// and `B` are routed to their labels, `X` to both, `D` is a shorted dummy, `U`
    /// has its gate tied to its source only and `G` has its source tied to its drain
    /// and its gate left open.
    #[derive(Clone)]
    struct Drawn {
        rows: [&'static str; 2],
        a: &'static str,
        b: &'static str,
        x: i64,
        /// Moves every A gate, poly and channel, by this much.
        shift: (i64, i64),
        labels_on_met2: bool,
        met4: bool,
        /// One diffusion rectangle a row, as a generator would draw it.
        whole_diff: bool,
    }

    fn drawn(rows: [&'static str; 2]) -> Drawn {
        Drawn {
            rows,
            a: "ga",
            b: "gb",
            x: 0,
            shift: (0, 0),
            labels_on_met2: false,
            met4: true,
            whole_diff: false,
        }
    }

    fn draw(cell: &mut Cell, pair: &Drawn) {
        let n = pair.rows[0].len() as i64;
        let x0 = pair.x;
        let right = x0 + (n - 1) * PITCH + L + 500;
        let strap = right + 1500;

        for (row, pattern) in pair.rows.iter().enumerate() {
            let place = |r: Rect| {
                if row == 0 {
                    r
                } else {
                    Rect::new(r.x0, 2 * MIDDLE - r.y0, r.x1, 2 * MIDDLE - r.y1)
                }
            };
            let add = |cell: &mut Cell, layer: Layer, r: Rect| cell.add(layer, place(r));
            let kinds: Vec<char> = pattern.chars().collect();
            let lefts: Vec<i64> = kinds
                .iter()
                .enumerate()
                .map(|(k, c)| x0 + k as i64 * PITCH + if *c == 'A' { pair.shift.0 } else { 0 })
                .collect();

            // diffusion in pieces, so that a channel can be moved on its own
            let mut edges = vec![(lefts[0] - 400, lefts[0])];
            for k in 1..lefts.len() {
                edges.push((lefts[k - 1] + L, lefts[k]));
            }
            let last = lefts[lefts.len() - 1] + L;
            edges.push((last, last + 400));
            if pair.whole_diff {
                add(cell, Layer::Diff, Rect::new(edges[0].0, 0, last + 400, W));
            } else {
                for (from, to) in &edges {
                    add(cell, Layer::Diff, Rect::new(*from, 0, *to, W));
                }
            }

            for (k, kind) in kinds.iter().enumerate() {
                let x = lefts[k];
                let lift = if *kind == 'A' { pair.shift.1 } else { 0 };
                if !pair.whole_diff {
                    let channel = place(Rect::new(x, 0, x + L, W)).translate(0, lift);
                    cell.add(Layer::Diff, channel);
                }
                add(cell, Layer::Poly, Rect::new(x, -700, x + L, W + 130));
                let head = Rect::new(x, -700, x + L, -350);
                let head_cut = Rect::new(x + 90, -610, x + 260, -440);
                let before = (edges[k].0 + edges[k].1) / 2;
                let after = (edges[k + 1].0 + edges[k + 1].1) / 2;
                let source = Rect::new(before - 85, 165, before + 85, 335);
                let drain = Rect::new(after - 85, 165, after + 85, 335);
                match kind {
                    'A' | 'B' | 'X' => {
                        add(cell, Layer::Licon, head_cut);
                        add(cell, Layer::Li1, head);
                        add(cell, Layer::Mcon, head_cut);
                        add(cell, Layer::Met1, head);
                        add(cell, Layer::Via, Rect::new(x + 100, -600, x + 250, -450));
                        let bottom = if *kind == 'A' { -2000 } else { -3000 };
                        add(cell, Layer::Met2, Rect::new(x + 25, bottom, x + 325, -350));
                        if *kind != 'B' {
                            add(cell, Layer::Via, Rect::new(x + 100, -1925, x + 250, -1775));
                        }
                        if *kind != 'A' {
                            add(cell, Layer::Via2, Rect::new(x + 75, -2925, x + 275, -2775));
                        }
                    }
                    'D' | 'U' | 'G' => {
                        add(cell, Layer::Licon, source);
                        add(cell, Layer::Licon, drain);
                        let end = if *kind == 'U' { x + 250 } else { drain.x1 + 40 };
                        add(cell, Layer::Li1, Rect::new(source.x0 - 40, 125, end, 375));
                        if *kind == 'U' {
                            add(cell, Layer::Li1, drain.grow(40));
                        }
                        if *kind != 'G' {
                            add(cell, Layer::Licon, head_cut);
                            add(cell, Layer::Li1, head);
                            add(cell, Layer::Li1, Rect::new(x + 100, -350, x + 250, 125));
                        }
                    }
                    other => panic!("no finger kind {other}"),
                }
            }

            // an A bus on met1 and a B bus on met3 for each row
            add(cell, Layer::Met1, Rect::new(x0 - 2000, -2000, right, -1700));
            add(
                cell,
                Layer::Via,
                Rect::new(x0 - 1925, -1925, x0 - 1775, -1775),
            );
            add(cell, Layer::Met3, Rect::new(x0 - 100, -3000, strap, -2700));
            add(
                cell,
                Layer::Via3,
                Rect::new(strap - 225, -2925, strap - 75, -2775),
            );
        }

        // the rows join on a met2 strap for A and a met4 strap for B
        let top = 2 * MIDDLE;
        cell.add(
            Layer::Met2,
            Rect::new(x0 - 2000, -2000, x0 - 1700, top + 2000),
        );
        if pair.met4 {
            cell.add(
                Layer::Met4,
                Rect::new(strap - 300, -3000, strap, top + 3000),
            );
        }
        if pair.labels_on_met2 {
            let b = pair.rows[0].find('B').expect("row 0 holds a B") as i64 * PITCH + x0;
            cell.add_pin(
                pair.a,
                Layer::Met2,
                Rect::new(x0 - 2000, 800, x0 - 1700, 1200),
            );
            cell.add_pin(
                pair.b,
                Layer::Met2,
                Rect::new(b + 25, -1500, b + 325, -1100),
            );
        } else {
            cell.add_pin(
                pair.a,
                Layer::Met1,
                Rect::new(x0 - 1500, -2000, x0 - 1100, -1700),
            );
            cell.add_pin(
                pair.b,
                Layer::Met3,
                Rect::new(right, -3000, right + 400, -2700),
            );
        }
    }

    /// What the parameters would place: every finger that is not A, B or X is a
    /// dummy.
    fn expected(pair: &Drawn) -> ExpectedPair {
        let all: String = pair.rows.concat();
        ExpectedPair {
            a: pair.a.to_string(),
            b: pair.b.to_string(),
            gates_each: all.matches('A').count(),
            dummies: all.matches(['D', 'U', 'G']).count(),
            region: None,
        }
    }

    fn scratch(name: &str) -> PathBuf {
        let folder =
            std::env::temp_dir().join(format!("wairn-centroid-{}-{name}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    fn run_cell(cell: &Cell, name: &str, want: &[ExpectedPair]) -> Report {
        let path = scratch(name).join(format!("{}.gds", cell.name));
        cell.to_gds().save(&path).unwrap();
        let report = check_pairs(&path, &cell.name, want);
        for line in report.passed.iter().chain(&report.failed) {
            assert!(line.starts_with("pair_test: "), "{line}");
        }
        report
    }

    fn run(pair: &Drawn, name: &str) -> Report {
        let mut cell = Cell::new("pair_test", &[]);
        draw(&mut cell, pair);
        run_cell(&cell, name, &[expected(pair)])
    }

    fn assert_pass(report: &Report) {
        assert!(report.failed.is_empty(), "{report:#?}");
        for rule in ["traced", "both", "count", "centroid"] {
            let head = format!("pair_test: pair ga gb: {rule}: ");
            assert!(
                report.passed.iter().any(|l| l.starts_with(&head)),
                "{report:#?}"
            );
        }
    }

    fn assert_fails(report: &Report, rule: &str, words: &str) {
        let head = format!("pair_test: pair ga gb: {rule}: ");
        assert!(
            report
                .failed
                .iter()
                .any(|l| l.starts_with(&head) && l.contains(words)),
            "no failed line `{head}...{words}...` in {report:#?}"
        );
    }

    fn passed_line<'a>(report: &'a Report, rule: &str) -> &'a str {
        let head = format!("pair_test: pair ga gb: {rule}: ");
        report
            .passed
            .iter()
            .find(|l| l.starts_with(&head))
            .unwrap_or_else(|| panic!("no passed {rule} line in {report:#?}"))
    }

    #[test]
    fn one_finger_per_device_per_row_passes() {
        let report = run(&drawn(["AB", "BA"]), "one");
        assert_pass(&report);
        let report = run(&drawn(["DABD", "DBAD"]), "one_dummies");
        assert_pass(&report);
    }

    #[test]
    fn three_fingers_per_device_per_row_pass() {
        let report = run(&drawn(["DABBAABD", "DBAABBAD"]), "three");
        assert_pass(&report);
        assert!(
            passed_line(&report, "count").contains("6 gates reach ga, 6 reach gb and 4 dummies")
        );
    }

    #[test]
    fn checkerboard_passes_and_two_abab_rows_fail() {
        assert_pass(&run(&drawn(["ABAB", "BABA"]), "checker"));
        let report = run(&drawn(["ABAB", "ABAB"]), "abab");
        assert_fails(&report, "centroid", "1000.0 nm apart in x and 0.0 nm in y");
        assert_eq!(report.failed.len(), 1, "{report:#?}");
    }

    #[test]
    fn one_grid_step_apart_fails_and_exact_passes() {
        let mut pair = drawn(["DABBAD", "DABBAD"]);
        assert_pass(&run(&pair, "exact"));
        for (shift, words) in [
            ((5, 0), "5.0 nm apart in x and 0.0 nm in y"),
            ((0, 5), "0.0 nm apart in x and 5.0 nm in y"),
            ((-5, 0), "5.0 nm apart in x"),
        ] {
            pair.shift = shift;
            let report = run(&pair, &format!("step{}_{}", shift.0, shift.1));
            assert_fails(&report, "centroid", words);
            assert_eq!(report.failed.len(), 1, "{report:#?}");
        }
    }

    #[test]
    fn centroid_matches_a_hand_calculation() {
        // the A gates lie at (0, 0)-(0.35, 0.5) um and, reflected about MIDDLE, at
        // (1, 1.5)-(1.35, 2) um, with equal areas, so the centroid is their mean centre
        // x = (175 + 1175) / 2 = 675 nm and y = (250 + 1750) / 2 = 1000 nm
        let report = run(&drawn(["AB", "BA"]), "hand");
        let line = passed_line(&report, "centroid");
        assert!(
            line.contains("ga at (0.675, 1) um and gb at (0.675, 1) um"),
            "{line}"
        );
    }

    #[test]
    fn centroid_is_weighted_by_area() {
        let small = Rect::new(0, 0, 350, 500);
        let large = Rect::new(1000, 2000, 1700, 3000);
        let gates = [
            Gate {
                rects: vec![small],
                bbox: small,
            },
            Gate {
                rects: vec![large],
                bbox: large,
            },
        ];
        // areas 350 * 500 = 175000 and 700 * 1000 = 700000, 875000 in all
        // x = (175000 * 175 + 700000 * 1350) / 875000 = 975625000 / 875000 = 1115
        // y = (175000 * 250 + 700000 * 2500) / 875000 = 1793750000 / 875000 = 2050
        let (x, y) = Moments::of(&gates).centre();
        assert!(
            (x - 1115.0).abs() < 0.01 && (y - 2050.0).abs() < 0.01,
            "{x} {y}"
        );
    }

    #[test]
    fn labels_on_met2_pass() {
        let mut pair = drawn(["DABBAD", "DBAABD"]);
        pair.labels_on_met2 = true;
        assert_pass(&run(&pair, "met2"));
    }

    #[test]
    fn gate_tied_to_both_labels_fails() {
        let report = run(&drawn(["AB", "BX"]), "both");
        assert_fails(&report, "both", "4 gates reach both ga and gb, a short");
        assert_fails(
            &report,
            "count",
            "0 gates reach ga alone where the parameters place 1",
        );
        assert_fails(&report, "centroid", "not judged");
    }

    #[test]
    fn untraced_gates_fail() {
        let report = run(&drawn(["DABU", "DBAD"]), "untraced");
        assert_fails(&report, "traced", "1 gate reaches neither ga nor gb");
        assert_fails(&report, "traced", "its source and drain are different nets");
        assert_fails(
            &report,
            "count",
            "3 shorted dummies are found where the parameters place 4",
        );
        assert!(passed_line(&report, "centroid").contains("0.0 nm apart"));

        let report = run(&drawn(["DABG", "DBAD"]), "open_gate");
        assert_fails(&report, "traced", "one net, but its gate is not on it");

        // one diffusion rectangle a row is cut into source and drain by the poly
        let mut pair = drawn(["DABU", "UBAD"]);
        pair.whole_diff = true;
        let report = run(&pair, "whole_diff");
        assert_fails(
            &report,
            "traced",
            "2 gates reach neither ga nor gb and are not shorted",
        );
        pair.rows = ["DABD", "DBAD"];
        assert_pass(&run(&pair, "whole_diff_dummies"));
    }

    #[test]
    fn shorted_dummies_are_left_out() {
        let report = run(&drawn(["DDABBADD", "DDBAABDD"]), "dummies");
        assert_pass(&report);
        assert!(
            passed_line(&report, "traced").contains("its 8 dummies have gate, source and drain")
        );
        assert!(passed_line(&report, "centroid").contains("0.0 nm apart in x and 0.0 nm in y"));
    }

    #[test]
    fn gates_reached_only_through_met3_and_met4_pass() {
        // the B gates of row 0 reach gb on the met3 bus, and those of row 1 only
        // through via3 and the met4 strap
        let mut pair = drawn(["DABD", "DBAD"]);
        assert_pass(&run(&pair, "met4"));
        pair.met4 = false;
        let report = run(&pair, "no_met4");
        assert_fails(&report, "traced", "1 gate reaches neither ga nor gb");
        assert_fails(
            &report,
            "count",
            "1 gate reaches gb alone where the parameters place 2",
        );
    }

    #[test]
    fn counts_one_past_each_way_fail() {
        let pair = drawn(["DABD", "DBAD"]);
        let mut cell = Cell::new("pair_test", &[]);
        draw(&mut cell, &pair);
        let good = expected(&pair);
        assert!(run_cell(&cell, "count_good", std::slice::from_ref(&good))
            .failed
            .is_empty());
        for (each, dummies, words) in [
            (3, 4, "2 gates reach ga alone where the parameters place 3"),
            (1, 4, "2 gates reach gb alone where the parameters place 1"),
            (
                2,
                5,
                "4 shorted dummies are found where the parameters place 5",
            ),
            (2, 3, "where the parameters place 3"),
        ] {
            let want = ExpectedPair {
                gates_each: each,
                dummies,
                ..good.clone()
            };
            let report = run_cell(&cell, &format!("count{each}_{dummies}"), &[want]);
            assert_fails(&report, "count", words);
            assert_eq!(report.failed.len(), 1, "{report:#?}");
        }
    }

    #[test]
    fn pair_without_its_labels_is_not_found() {
        let pair = drawn(["AB", "BA"]);
        let mut cell = Cell::new("pair_test", &[]);
        draw(&mut cell, &pair);
        cell.pins.retain(|p| p.name != "gb");
        let report = run_cell(&cell, "no_gb", &[expected(&pair)]);
        assert_fails(
            &report,
            "count",
            "no label gb on li1 to met4, so the pair placed is not found",
        );
        assert!(report.passed.is_empty(), "{report:#?}");
        assert_eq!(report.failed.len(), 4, "{report:#?}");

        cell.pins.clear();
        let report = run_cell(&cell, "no_labels", &[expected(&pair)]);
        assert_fails(&report, "count", "no label ga or gb");
    }

    #[test]
    fn missing_and_unreadable_gds_fail() {
        let folder = scratch("unreadable");
        let want = [expected(&drawn(["AB", "BA"]))];
        let report = check_pairs(&folder.join("absent.gds"), "pair_test", &want);
        assert!(report.passed.is_empty());
        assert!(report.failed[0].contains("no such file"), "{report:#?}");

        let garbage = folder.join("garbage.gds");
        std::fs::write(&garbage, b"\x00\x06\x00\x02not a GDS stream").unwrap();
        let report = check_pairs(&garbage, "pair_test", &want);
        assert!(report.passed.is_empty(), "{report:#?}");
        assert!(
            report.failed[0].starts_with("pair_test: gds: "),
            "{report:#?}"
        );

        let mut cell = Cell::new("pair_test", &[]);
        draw(&mut cell, &drawn(["AB", "BA"]));
        let path = folder.join("pair_test.gds");
        cell.to_gds().save(&path).unwrap();
        let report = check_pairs(&path, "nokit_top", &want);
        assert!(report.passed.is_empty());
        assert!(
            report.failed[0].contains("no structure named nokit_top"),
            "{report:#?}"
        );
    }

    /// Two pairs side by side, A of the first moved by `first` nm in x and A of the
    /// second by `second`.
    fn two_pairs(first: i64, second: i64) -> Cell {
        let mut cell = Cell::new("pair_test", &[]);
        let mut left = drawn(["DABD", "DBAD"]);
        left.shift = (first, 0);
        draw(&mut cell, &left);
        let mut right = drawn(["DABD", "DBAD"]);
        (right.a, right.b, right.x, right.shift) = ("ga2", "gb2", 20_000, (second, 0));
        draw(&mut cell, &right);
        cell
    }

    #[test]
    fn worst_offset_over_pairs_is_found_first_and_last() {
        let one = expected(&drawn(["DABD", "DBAD"]));
        let two = ExpectedPair {
            a: "ga2".to_string(),
            b: "gb2".to_string(),
            ..one.clone()
        };
        for (first, second, worst) in [(20, 10, "ga gb"), (10, 20, "ga2 gb2")] {
            let cell = two_pairs(first, second);
            for order in [[one.clone(), two.clone()], [two.clone(), one.clone()]] {
                let report = run_cell(&cell, &format!("worst{first}{}", order[0].a), &order);
                let line = format!(
                    "pair_test: pairs: centroid: the worst offset is 20.0 nm in x and 0.0 nm \
                     in y, of pair {worst}"
                );
                assert!(report.failed.contains(&line), "{report:#?}");
            }
        }

        let cell = two_pairs(0, 0);
        let report = run_cell(&cell, "worst_none", &[one.clone(), two.clone()]);
        assert!(report.failed.is_empty(), "{report:#?}");
        assert!(report
            .passed
            .iter()
            .any(|l| l.starts_with("pair_test: pairs: centroid: the worst offset is 0.0 nm")));
    }

    #[test]
    fn a_region_leaves_out_the_gates_beyond_it() {
        // the second pair's gates reach labels that the expected pair does not name
        let cell = two_pairs(0, 0);
        let one = expected(&drawn(["DABD", "DBAD"]));
        let report = run_cell(&cell, "region_none", std::slice::from_ref(&one));
        assert_fails(&report, "traced", "");

        let left = ExpectedPair {
            region: Some(Rect::new(-5_000, -10_000, 10_000, 10_000)),
            ..one.clone()
        };
        let report = run_cell(&cell, "region_left", std::slice::from_ref(&left));
        assert!(report.failed.is_empty(), "{report:#?}");

        // a region through the middle of the pair keeps only the gates wholly inside
        let half = ExpectedPair {
            region: Some(Rect::new(-5_000, -10_000, 1_800, 10_000)),
            ..one.clone()
        };
        let report = run_cell(&cell, "region_half", std::slice::from_ref(&half));
        assert_fails(&report, "count", "where the parameters place");
    }

    #[test]
    fn repeated_labels_cannot_be_told_apart() {
        let pair = drawn(["AB", "BA"]);
        let mut cell = Cell::new("pair_test", &[]);
        draw(&mut cell, &pair);
        let report = run_cell(&cell, "repeated", &[expected(&pair), expected(&pair)]);
        assert!(report.passed.is_empty(), "{report:#?}");
        assert_fails(&report, "count", "label ga names more than one device");
    }

    #[test]
    fn source_and_drain_are_cut_by_the_poly() {
        let diff = Rect::new(0, 0, 2000, 500);
        let pieces = subtract(diff, &Rect::new(500, -100, 850, 600));
        assert_eq!(
            pieces,
            vec![Rect::new(0, 0, 500, 500), Rect::new(850, 0, 2000, 500)]
        );
        // poly ending inside the diffusion leaves source and drain joined around it
        let pieces = subtract(diff, &Rect::new(500, -100, 850, 300));
        assert_eq!(pieces.len(), 3);
        assert!(joined(&pieces[0], &pieces[1]) && joined(&pieces[0], &pieces[2]));
    }
}
