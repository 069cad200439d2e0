use std::cmp::Reverse;
use std::collections::{BTreeMap, VecDeque};

use super::gds::Layout;
use super::{
    describe_label, gates, joined, label_names, meeting_pairs, ExpectedRing, Forest, Gate, Nets,
    Report, RING_CONDUCTORS, RING_CUTS,
};
use crate::geom::{nm_to_um_string as um, Rect};
use crate::sky130::Layer;

/// Grid lines of a coordinate-compressed plane.
struct Grid {
    xs: Vec<i64>,
    ys: Vec<i64>,
}

/// A set of cells of a grid, with prefix sums for box queries.
struct Mask {
    set: Vec<bool>,
    sum: Vec<u32>,
}

/// Cells of `lines` that the open interval (a, b) crosses, and whether the interval
/// stays within the lines.
fn span(lines: &[i64], a: i64, b: i64) -> (usize, usize, bool) {
    let below = lines.partition_point(|&x| x <= a);
    let short = lines.partition_point(|&x| x < b);
    let cells = lines.len() - 1;
    let inside = below >= 1 && short <= cells;
    (below.saturating_sub(1), short.min(cells), inside)
}

impl Grid {
    fn around(rects: &[Rect]) -> Grid {
        let mut xs: Vec<i64> = rects.iter().flat_map(|r| [r.x0, r.x1]).collect();
        let mut ys: Vec<i64> = rects.iter().flat_map(|r| [r.y0, r.y1]).collect();
        xs.sort_unstable();
        xs.dedup();
        ys.sort_unstable();
        ys.dedup();
        Grid { xs, ys }
    }

    fn nx(&self) -> usize {
        self.xs.len() - 1
    }

    fn ny(&self) -> usize {
        self.ys.len() - 1
    }

    fn cell(&self, i: usize, j: usize) -> Rect {
        Rect::new(self.xs[i], self.ys[j], self.xs[i + 1], self.ys[j + 1])
    }

    /// Cells covered by rectangles whose corners lie on the grid lines.
    fn fill(&self, rects: &[Rect]) -> Vec<bool> {
        let (nx, ny) = (self.nx(), self.ny());
        let mut delta = vec![0i32; (nx + 1) * (ny + 1)];
        let at = |i: usize, j: usize| i * (ny + 1) + j;
        for r in rects {
            let (i0, i1, _) = span(&self.xs, r.x0, r.x1);
            let (j0, j1, _) = span(&self.ys, r.y0, r.y1);
            delta[at(i0, j0)] += 1;
            delta[at(i1, j0)] -= 1;
            delta[at(i0, j1)] -= 1;
            delta[at(i1, j1)] += 1;
        }
        for i in 0..=nx {
            for j in 0..=ny {
                let mut value = delta[at(i, j)];
                if i > 0 {
                    value += delta[at(i - 1, j)];
                }
                if j > 0 {
                    value += delta[at(i, j - 1)];
                }
                if i > 0 && j > 0 {
                    value -= delta[at(i - 1, j - 1)];
                }
                delta[at(i, j)] = value;
            }
        }
        let mut set = vec![false; nx * ny];
        for i in 0..nx {
            for j in 0..ny {
                set[i * ny + j] = delta[at(i, j)] > 0;
            }
        }
        set
    }

    /// Groups of empty cells joined across edges and corners, each with whether it
    /// reaches the border. Diagonal steps count because tap that meets only at a
    /// corner point leaves an opening there.
    fn voids(&self, set: &[bool]) -> Vec<(Vec<usize>, bool)> {
        let (nx, ny) = (self.nx(), self.ny());
        let mut seen = vec![false; nx * ny];
        let mut found = Vec::new();
        for start in 0..nx * ny {
            if set[start] || seen[start] {
                continue;
            }
            let mut cells = Vec::new();
            let mut border = false;
            let mut queue = VecDeque::from([start]);
            seen[start] = true;
            while let Some(index) = queue.pop_front() {
                cells.push(index);
                let (i, j) = ((index / ny) as i64, (index % ny) as i64);
                if i == 0 || j == 0 || i == nx as i64 - 1 || j == ny as i64 - 1 {
                    border = true;
                }
                for di in -1..=1 {
                    for dj in -1..=1 {
                        let (a, b) = (i + di, j + dj);
                        if a < 0 || b < 0 || a >= nx as i64 || b >= ny as i64 {
                            continue;
                        }
                        let next = a as usize * ny + b as usize;
                        if !set[next] && !seen[next] {
                            seen[next] = true;
                            queue.push_back(next);
                        }
                    }
                }
            }
            found.push((cells, border));
        }
        found
    }
}

impl Mask {
    fn new(grid: &Grid, set: Vec<bool>) -> Mask {
        let (nx, ny) = (grid.nx(), grid.ny());
        let mut sum = vec![0u32; (nx + 1) * (ny + 1)];
        for i in 0..nx {
            for j in 0..ny {
                sum[(i + 1) * (ny + 1) + j + 1] = set[i * ny + j] as u32
                    + sum[i * (ny + 1) + j + 1]
                    + sum[(i + 1) * (ny + 1) + j]
                    - sum[i * (ny + 1) + j];
            }
        }
        Mask { set, sum }
    }

    fn count(&self, grid: &Grid, i0: usize, i1: usize, j0: usize, j1: usize) -> u32 {
        if i1 <= i0 || j1 <= j0 {
            return 0;
        }
        let row = grid.ny() + 1;
        self.sum[i1 * row + j1] + self.sum[i0 * row + j0]
            - self.sum[i0 * row + j1]
            - self.sum[i1 * row + j0]
    }

    /// True when every part of `r` lies on cells of the mask.
    fn covers(&self, grid: &Grid, r: &Rect) -> bool {
        let (i0, i1, inside_x) = span(&grid.xs, r.x0, r.x1);
        let (j0, j1, inside_y) = span(&grid.ys, r.y0, r.y1);
        inside_x
            && inside_y
            && i1 > i0
            && j1 > j0
            && self.count(grid, i0, i1, j0, j1) as usize == (i1 - i0) * (j1 - j0)
    }

    /// True when `r` shares area with a cell of the mask.
    fn overlaps(&self, grid: &Grid, r: &Rect) -> bool {
        let (i0, i1, _) = span(&grid.xs, r.x0, r.x1);
        let (j0, j1, _) = span(&grid.ys, r.y0, r.y1);
        self.count(grid, i0, i1, j0, j1) > 0
    }

    fn bbox(&self, grid: &Grid) -> Option<Rect> {
        let ny = grid.ny();
        self.set
            .iter()
            .enumerate()
            .filter(|(_, &on)| on)
            .map(|(index, _)| grid.cell(index / ny, index % ny))
            .reduce(|a, b| a.union(&b))
    }

    fn area(&self, grid: &Grid) -> i128 {
        let ny = grid.ny();
        self.set
            .iter()
            .enumerate()
            .filter(|(_, &on)| on)
            .map(|(index, _)| grid.cell(index / ny, index % ny).area() as i128)
            .sum()
    }

    /// A placement of a `width` by `height` box inside the mask. Only lower-left
    /// corners on grid lines are tried, because a box that fits anywhere still fits
    /// after sliding down and left to the nearest lines.
    fn place(&self, grid: &Grid, width: i64, height: i64) -> Option<Rect> {
        let (width, height) = (width.max(1), height.max(1));
        let ny = grid.ny();
        for i in 0..grid.nx() {
            for j in 0..ny {
                if !self.set[i * ny + j] {
                    continue;
                }
                let (x, y) = (grid.xs[i], grid.ys[j]);
                let candidate = Rect::new(x, y, x + width, y + height);
                if self.covers(grid, &candidate) {
                    return Some(candidate);
                }
            }
        }
        None
    }
}

struct Hole {
    mask: Mask,
    bbox: Rect,
    area: i128,
}

/// One connected piece of tap.
struct Piece {
    outer: Rect,
    grid: Grid,
    tap: Mask,
    holes: Vec<Hole>,
    net: usize,
}

impl Piece {
    fn largest_hole(&self) -> Option<&Hole> {
        self.holes.iter().max_by_key(|h| h.area)
    }

    fn holds(&self, width: i64, height: i64) -> bool {
        self.largest_hole()
            .is_some_and(|h| h.mask.place(&self.grid, width, height).is_some())
    }
}

fn pieces(layout: &Layout, nets: &Nets) -> Vec<Piece> {
    let taps = layout.on(Layer::Tap);
    let mut forest = Forest::new(taps.len());
    meeting_pairs(taps, None, |i, j| {
        if joined(&taps[i], &taps[j]) {
            forest.join(i, j);
        }
    });
    let mut groups: BTreeMap<usize, Vec<usize>> = BTreeMap::new();
    for (index, root) in forest.roots().into_iter().enumerate() {
        groups.entry(root).or_default().push(index);
    }

    let mut found = Vec::new();
    for members in groups.values() {
        let rects: Vec<Rect> = members.iter().map(|&i| taps[i]).collect();
        let grid = Grid::around(&rects);
        let set = grid.fill(&rects);
        let holes = grid
            .voids(&set)
            .into_iter()
            .filter(|(_, border)| !border)
            .map(|(cells, _)| {
                let mut set = vec![false; grid.nx() * grid.ny()];
                for index in cells {
                    set[index] = true;
                }
                let mask = Mask::new(&grid, set);
                let bbox = mask.bbox(&grid).expect("a void has cells");
                let area = mask.area(&grid);
                Hole { mask, bbox, area }
            })
            .collect();
        let outer = rects.iter().skip(1).fold(rects[0], |a, r| a.union(r));
        found.push(Piece {
            outer,
            tap: Mask::new(&grid, set),
            grid,
            holes,
            net: nets.net(Layer::Tap, members[0]),
        });
    }
    found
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

fn size(width: i64, height: i64) -> String {
    format!("{} x {} um", um(width), um(height))
}

struct Judge<'a> {
    cell: &'a str,
    layout: &'a Layout,
    nets: Nets,
    ports: Vec<usize>,
    gates: Vec<Gate>,
    report: Report,
}

impl Judge<'_> {
    fn line(&mut self, pass: bool, ring: &str, rule: &str, text: String) {
        let line = format!("{}: ring {ring}: {rule}: {text}", self.cell);
        if pass {
            self.report.passed.push(line);
        } else {
            self.report.failed.push(line);
        }
    }

    /// The port labels on a net.
    fn ports_on(&self, net: usize) -> Vec<usize> {
        self.nets
            .labels(net)
            .iter()
            .copied()
            .filter(|i| self.ports.contains(i))
            .collect()
    }

    fn closed(&mut self, piece: &Piece, tie: &str) {
        match piece.holes.len() {
            0 => self.line(
                false,
                tie,
                "closed",
                format!(
                    "the tap at {} has no hole, so the loop is open (an edge is missing or \
                     the tap has a gap)",
                    at(&piece.outer)
                ),
            ),
            1 => self.line(
                true,
                tie,
                "closed",
                format!(
                    "the tap at {} is one loop around a hole at {}",
                    at(&piece.outer),
                    at(&piece.holes[0].bbox)
                ),
            ),
            count => self.line(
                false,
                tie,
                "closed",
                format!(
                    "the tap at {} has {count} holes, and a ring has exactly one",
                    at(&piece.outer)
                ),
            ),
        }
    }

    fn licon(&mut self, piece: &Piece, tie: &str) {
        if piece.holes.len() != 1 {
            let reason = not_judged(piece);
            self.line(false, tie, "licon", reason);
            return;
        }
        let (o, h) = (piece.outer, piece.holes[0].bbox);
        let sides = [
            ("bottom", Rect::new(o.x0, o.y0, o.x1, h.y0)),
            ("top", Rect::new(o.x0, h.y1, o.x1, o.y1)),
            ("left", Rect::new(o.x0, h.y0, h.x0, h.y1)),
            ("right", Rect::new(h.x1, h.y0, o.x1, h.y1)),
        ];
        let mut counts = [0usize; 4];
        for licon in self.layout.on(Layer::Licon) {
            if !licon.touches(&o) || !piece.tap.covers(&piece.grid, licon) {
                continue;
            }
            // doubled coordinates keep the centre exact
            let (cx, cy) = (licon.x0 + licon.x1, licon.y0 + licon.y1);
            for (index, (_, side)) in sides.iter().enumerate() {
                if 2 * side.x0 <= cx && cx <= 2 * side.x1 && 2 * side.y0 <= cy && cy <= 2 * side.y1
                {
                    counts[index] += 1;
                }
            }
        }
        let missing: Vec<&str> = sides
            .iter()
            .zip(counts)
            .filter(|(_, n)| *n == 0)
            .map(|((name, _), _)| *name)
            .collect();
        if missing.is_empty() {
            self.line(
                true,
                tie,
                "licon",
                format!(
                    "licon wholly on tap on every side (bottom {}, top {}, left {}, right {})",
                    counts[0], counts[1], counts[2], counts[3]
                ),
            );
        } else {
            self.line(
                false,
                tie,
                "licon",
                format!(
                    "no licon wholly on the tap on the {} side{} of the ring at {}",
                    join_words(&missing),
                    if missing.len() > 1 { "s" } else { "" },
                    at(&o)
                ),
            );
        }
    }

    fn tie(&mut self, piece: &Piece, tie: &str) {
        let on_net = self.ports_on(piece.net);
        let reached = label_names(self.layout, &on_net);
        let others: Vec<&str> = reached
            .iter()
            .map(|s| s.as_str())
            .filter(|s| *s != tie)
            .collect();
        let reaches = reached.iter().any(|s| s == tie);
        if reaches && others.is_empty() {
            let layers: Vec<String> = on_net
                .iter()
                .map(|&i| &self.layout.labels[i])
                .filter(|l| l.text == tie)
                .map(|l| l.layer.lef_name().unwrap_or("?").to_string())
                .collect();
            self.line(
                true,
                tie,
                "tie",
                format!("the tap reaches label {tie} on {}", layers.join(" and ")),
            );
            return;
        }
        if reaches {
            self.line(
                false,
                tie,
                "tie",
                format!(
                    "the tap reaches label {tie} and also {}, a short",
                    join_words(&others)
                ),
            );
            return;
        }

        let mut text = format!(
            "no path from the tap through licon, li1 and the metals to met4 reaches a label {tie}"
        );
        if !others.is_empty() {
            text.push_str(&format!(", and the tap reaches {}", join_words(&others)));
        }
        let named: Vec<usize> = self
            .ports
            .iter()
            .copied()
            .filter(|&i| self.layout.labels[i].text == tie)
            .collect();
        if named.is_empty() {
            text.push_str(&format!(" (the cell has no label {tie} on li1 to met4)"));
        }
        for index in named.iter().filter(|i| self.nets.loose.contains(i)) {
            text.push_str(&format!(
                " (label {} lies on no shape of its layer)",
                describe_label(&self.layout.labels[*index])
            ));
        }
        self.line(false, tie, "tie", text);
    }

    fn inside(&mut self, piece: &Piece, expected: &ExpectedRing) {
        let tie = expected.tie.as_str();
        if piece.holes.len() != 1 {
            let reason = not_judged(piece);
            self.line(false, tie, "inside", reason);
            return;
        }
        let hole = &piece.holes[0];
        let mut problems = Vec::new();
        let wanted = size(expected.inner_width, expected.inner_height);
        let fits = hole
            .mask
            .place(&piece.grid, expected.inner_width, expected.inner_height)
            .is_some();
        if !fits {
            problems.push(format!(
                "the hole at {} does not hold a box of {wanted}",
                at(&hole.bbox)
            ));
        }

        let mut inside = 0;
        let mut crossing = Vec::new();
        for gate in &self.gates {
            let counted = gate
                .rects
                .iter()
                .any(|r| hole.mask.overlaps(&piece.grid, r) || piece.tap.overlaps(&piece.grid, r));
            if !counted {
                continue;
            }
            if gate.rects.iter().all(|r| hole.mask.covers(&piece.grid, r)) {
                inside += 1;
            } else {
                crossing.push(gate.bbox);
            }
        }
        if !crossing.is_empty() {
            let shown: Vec<String> = crossing.iter().take(3).map(at).collect();
            let more = if crossing.len() > 3 {
                format!(" and {} more", crossing.len() - 3)
            } else {
                String::new()
            };
            problems.push(format!(
                "the gate{} at {}{more} cross{} the hole's edge",
                if crossing.len() > 1 { "s" } else { "" },
                shown.join(", "),
                if crossing.len() > 1 { "" } else { "es" }
            ));
        }
        if inside != expected.gates_inside {
            problems.push(format!(
                "{inside} gate{} lie wholly in the hole, where the parameters place {}",
                if inside == 1 { "" } else { "s" },
                expected.gates_inside
            ));
        }

        if problems.is_empty() {
            self.line(
                true,
                tie,
                "inside",
                format!(
                    "the hole at {} holds a box of {wanted} and the {inside} gates placed inside",
                    at(&hole.bbox)
                ),
            );
        } else {
            self.line(false, tie, "inside", problems.join(", and "));
        }
    }
}

fn not_judged(piece: &Piece) -> String {
    match piece.holes.len() {
        0 => "not judged, because the tap has no hole".to_string(),
        count => format!("not judged, because the tap has {count} holes, not one"),
    }
}

fn rings_found(count: usize) -> String {
    match count {
        1 => "1 ring found".to_string(),
        _ => format!("{count} rings found"),
    }
}

fn join_words(words: &[&str]) -> String {
    match words {
        [] => String::new(),
        [one] => one.to_string(),
        [rest @ .., last] => format!("{} and {last}", rest.join(", ")),
    }
}

/// Of `candidates`, the ring with the smallest hole that holds the box, or else the
/// ring with the largest hole.
fn choose(pieces: &[Piece], candidates: &[usize], expected: &ExpectedRing) -> Option<usize> {
    let area = |p: usize| pieces[p].largest_hole().map_or(0, |h| h.area);
    let fitting = candidates
        .iter()
        .copied()
        .filter(|&p| pieces[p].holds(expected.inner_width, expected.inner_height))
        .min_by_key(|&p| area(p));
    fitting.or_else(|| candidates.iter().copied().max_by_key(|&p| area(p)))
}

pub fn check(cell: &str, layout: &Layout, expected: &[ExpectedRing]) -> Report {
    let nets = Nets::build(layout, &RING_CONDUCTORS, &RING_CUTS);
    let pieces = pieces(layout, &nets);
    let mut judge = Judge {
        cell,
        layout,
        gates: gates(layout),
        nets,
        ports: layout.ports(),
        report: Report::default(),
    };
    let reached: Vec<Vec<String>> = pieces
        .iter()
        .map(|p| label_names(layout, &judge.ports_on(p.net)))
        .collect();
    let rings: Vec<usize> = (0..pieces.len())
        .filter(|&p| !pieces[p].holes.is_empty())
        .collect();

    // rings by the tie they reach first, then the rest by size, larger boxes first
    let mut order: Vec<usize> = (0..expected.len()).collect();
    order.sort_by_key(|&e| {
        Reverse(expected[e].inner_width as i128 * expected[e].inner_height as i128)
    });
    let mut owner: Vec<Option<usize>> = vec![None; expected.len()];
    let mut taken = vec![false; pieces.len()];
    for by_tie in [true, false] {
        for &e in &order {
            if owner[e].is_some() {
                continue;
            }
            let candidates: Vec<usize> = rings
                .iter()
                .copied()
                .filter(|&p| !taken[p] && (!by_tie || reached[p].contains(&expected[e].tie)))
                .collect();
            if let Some(p) = choose(&pieces, &candidates, &expected[e]) {
                owner[e] = Some(p);
                taken[p] = true;
            }
        }
    }

    for (e, ring) in expected.iter().enumerate() {
        let tie = ring.tie.as_str();
        if let Some(p) = owner[e] {
            judge.closed(&pieces[p], tie);
            judge.licon(&pieces[p], tie);
            judge.tie(&pieces[p], tie);
            judge.inside(&pieces[p], ring);
            continue;
        }

        // an open loop: tap with no hole whose extent could hold the box
        let open = (0..pieces.len())
            .filter(|&p| {
                !taken[p]
                    && pieces[p].holes.is_empty()
                    && pieces[p].outer.width() > ring.inner_width
                    && pieces[p].outer.height() > ring.inner_height
            })
            .max_by_key(|&p| (reached[p].contains(&ring.tie), pieces[p].outer.area()));
        if let Some(p) = open {
            taken[p] = true;
            judge.closed(&pieces[p], tie);
            judge.licon(&pieces[p], tie);
            judge.tie(&pieces[p], tie);
            judge.inside(&pieces[p], ring);
            continue;
        }
        judge.line(
            false,
            tie,
            "closed",
            format!(
                "no ring found where the parameters place one ({} for {} placed)",
                rings_found(rings.len()),
                expected.len()
            ),
        );
        for rule in ["licon", "tie", "inside"] {
            judge.line(
                false,
                tie,
                rule,
                "not judged, because no ring was found".to_string(),
            );
        }
    }

    for &p in rings.iter().filter(|&&p| !taken[p]) {
        let name = if reached[p].is_empty() {
            "with no label".to_string()
        } else {
            reached[p].join("+")
        };
        judge.line(
            false,
            &name,
            "closed",
            format!(
                "{} where the parameters place {}, so the ring at {} is not placed",
                rings_found(rings.len()),
                expected.len(),
                at(&pieces[p].outer)
            ),
        );
    }
    if expected.is_empty() && rings.is_empty() {
        judge.report.passed.push(format!(
            "{cell}: rings: closed: no ring placed and none found"
        ));
    }
    judge.report
}

#[cfg(test)]
mod tests {
    use std::path::{Path, PathBuf};

    use gds21::{GdsArrayRef, GdsElement, GdsPoint, GdsStrans, GdsStruct, GdsStructRef};

    use crate::cell::Cell;
    use crate::check::{check_rings, ExpectedRing, Report};
    use crate::geom::Rect;
    use crate::prim::mos::MosArray;
    use crate::sky130::{Device, Layer};

    const WIDTH: i64 = 6000;
    const HEIGHT: i64 = 5000;
    const TAP: i64 = 290;
    const HOLE_WIDTH: i64 = WIDTH - 2 * TAP;
    const HOLE_HEIGHT: i64 = HEIGHT - 2 * TAP;

    fn scratch(name: &str) -> PathBuf {
        let folder =
            std::env::temp_dir().join(format!("wairn-check-{}-{name}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    /// Bottom, top, left and right of an annulus.
    fn annulus(outer: Rect, width: i64) -> [Rect; 4] {
        let o = outer;
        [
            Rect::new(o.x0, o.y0, o.x1, o.y0 + width),
            Rect::new(o.x0, o.y1 - width, o.x1, o.y1),
            Rect::new(o.x0, o.y0 + width, o.x0 + width, o.y1 - width),
            Rect::new(o.x1 - width, o.y0 + width, o.x1, o.y1 - width),
        ]
    }

    /// Squares centred across a strip and stepped along it.
    fn along(strip: Rect, square: i64, pitch: i64, margin: i64) -> Vec<Rect> {
        let mut found = Vec::new();
        if strip.width() >= strip.height() {
            let y = strip.centre().y - square / 2;
            let mut x = strip.x0 + margin;
            while x + square <= strip.x1 - margin {
                found.push(Rect::new(x, y, x + square, y + square));
                x += pitch;
            }
        } else {
            let x = strip.centre().x - square / 2;
            let mut y = strip.y0 + margin;
            while y + square <= strip.y1 - margin {
                found.push(Rect::new(x, y, x + square, y + square));
                y += pitch;
            }
        }
        found
    }

    /// Tap, licon, li1, mcon and met1 of a ring on `outer`, without its tie pin.
    fn draw_ring(cell: &mut Cell, outer: Rect) {
        for side in annulus(outer, TAP) {
            cell.add(Layer::Tap, side);
            cell.add(Layer::Li1, side);
            cell.add(Layer::Met1, side);
            for licon in along(side, 170, 340, 120) {
                cell.add(Layer::Licon, licon);
            }
            for mcon in along(side, 170, 360, 200) {
                cell.add(Layer::Mcon, mcon);
            }
        }
    }

    /// A transistor of two gates inside the ring.
    fn draw_pair(cell: &mut Cell) {
        cell.add(Layer::Diff, Rect::new(1500, 1500, 4500, 2500));
        cell.add(Layer::Poly, Rect::new(2000, 1370, 2350, 2630));
        cell.add(Layer::Poly, Rect::new(3000, 1370, 3350, 2630));
    }

    fn ring_cell() -> Cell {
        let mut cell = Cell::new("ring_test", &["tie"]);
        draw_ring(&mut cell, Rect::new(0, 0, WIDTH, HEIGHT));
        draw_pair(&mut cell);
        cell.add_pin("tie", Layer::Met1, Rect::new(2800, 0, 3200, TAP));
        cell
    }

    fn expected(gates_inside: usize) -> Vec<ExpectedRing> {
        vec![ExpectedRing {
            tie: "tie".to_string(),
            inner_width: 5000,
            inner_height: 4000,
            gates_inside,
        }]
    }

    fn run(cell: &Cell, name: &str, want: &[ExpectedRing]) -> Report {
        let path = scratch(name).join(format!("{}.gds", cell.name));
        cell.to_gds().save(&path).unwrap();
        check_rings(&path, &cell.name, want)
    }

    fn assert_pass(report: &Report, lines: usize) {
        assert!(report.failed.is_empty(), "{report:#?}");
        assert_eq!(report.passed.len(), lines, "{report:#?}");
    }

    /// A failed line names the cell, the ring and the rule, and holds `words`.
    fn assert_fails(report: &Report, ring: &str, rule: &str, words: &str) {
        let head = format!("ring_test: ring {ring}: {rule}: ");
        assert!(
            report
                .failed
                .iter()
                .any(|l| l.starts_with(&head) && l.contains(words)),
            "no failed line `{head}...{words}...` in {report:#?}"
        );
    }

    fn remove(cell: &mut Cell, layer: Layer, keep: impl Fn(&Rect) -> bool) {
        cell.shapes.retain(|s| s.layer != layer || keep(&s.rect));
    }

    fn tap_side(index: usize) -> Rect {
        annulus(Rect::new(0, 0, WIDTH, HEIGHT), TAP)[index]
    }

    fn replace_tap(cell: &mut Cell, index: usize, with: Option<Rect>) {
        let old = tap_side(index);
        remove(cell, Layer::Tap, |r| *r != old);
        if let Some(r) = with {
            cell.add(Layer::Tap, r);
        }
    }

    #[test]
    fn closed_ring_passes() {
        let report = run(&ring_cell(), "closed", &expected(2));
        assert_pass(&report, 4);
        for rule in ["closed", "licon", "tie", "inside"] {
            let head = format!("ring_test: ring tie: {rule}: ");
            assert!(
                report.passed.iter().any(|l| l.starts_with(&head)),
                "{report:#?}"
            );
        }
    }

    #[test]
    fn missing_edge_fails_closed() {
        let mut cell = ring_cell();
        replace_tap(&mut cell, 2, None);
        let report = run(&cell, "edge", &expected(2));
        assert_fails(&report, "tie", "closed", "has no hole");
        assert_fails(&report, "tie", "licon", "not judged");
        assert_fails(&report, "tie", "inside", "not judged");
        assert!(report
            .passed
            .iter()
            .any(|l| l.starts_with("ring_test: ring tie: tie: ")));
    }

    #[test]
    fn gap_of_one_step_fails_and_overlap_passes() {
        let left = tap_side(2);
        let mut cell = ring_cell();
        replace_tap(
            &mut cell,
            2,
            Some(Rect::new(left.x0, left.y0 + 5, left.x1, left.y1)),
        );
        let report = run(&cell, "gap", &expected(2));
        assert_fails(&report, "tie", "closed", "has no hole");

        let mut cell = ring_cell();
        replace_tap(
            &mut cell,
            2,
            Some(Rect::new(left.x0, left.y0 - 5, left.x1, left.y1)),
        );
        assert_pass(&run(&cell, "overlap", &expected(2)), 4);
    }

    #[test]
    fn ring_closed_only_at_a_corner_fails() {
        // the bottom edge starts where the left edge ends, so they meet at one point
        let mut cell = ring_cell();
        replace_tap(&mut cell, 0, Some(Rect::new(TAP, 0, WIDTH, TAP)));
        let report = run(&cell, "corner", &expected(2));
        assert_fails(&report, "tie", "closed", "has no hole");

        let mut cell = ring_cell();
        replace_tap(&mut cell, 0, Some(Rect::new(TAP - 5, 0, WIDTH, TAP)));
        assert_pass(&run(&cell, "corner_edge", &expected(2)), 4);
    }

    #[test]
    fn second_hole_fails_closed() {
        let mut cell = ring_cell();
        cell.add(Layer::Tap, Rect::new(TAP, 3500, WIDTH - TAP, 3790));
        let report = run(&cell, "holes", &expected(2));
        assert_fails(&report, "tie", "closed", "has 2 holes");
        assert_fails(&report, "tie", "licon", "not judged");
        assert_fails(&report, "tie", "inside", "not judged");
    }

    #[test]
    fn side_without_licon_fails() {
        let left = tap_side(2);
        let mut cell = ring_cell();
        remove(&mut cell, Layer::Licon, |r| !left.touches(r));
        let report = run(&cell, "licon", &expected(2));
        assert_fails(&report, "tie", "licon", "left side");
        assert_eq!(report.failed.len(), 1, "{report:#?}");
    }

    #[test]
    fn licon_flush_with_the_tap_counts_and_one_step_past_does_not() {
        let left = tap_side(2);
        for (x0, pass) in [
            (0, true),
            (TAP - 170, true),
            (-5, false),
            (TAP - 165, false),
        ] {
            let mut cell = ring_cell();
            remove(&mut cell, Layer::Licon, |r| !left.touches(r));
            cell.add(Layer::Licon, Rect::new(x0, 2400, x0 + 170, 2570));
            let report = run(&cell, &format!("flush{x0}"), &expected(2));
            if pass {
                assert_pass(&report, 4);
            } else {
                assert_fails(&report, "tie", "licon", "left side");
            }
        }
    }

    #[test]
    fn licon_on_a_corner_counts_for_bottom_not_left() {
        // a corner licon belongs to the bottom, so the left side still needs its own
        let left = tap_side(2);
        let mut cell = ring_cell();
        remove(&mut cell, Layer::Licon, |r| !left.touches(r));
        cell.add(Layer::Licon, Rect::new(60, 60, 230, 230));
        let report = run(&cell, "corner_licon", &expected(2));
        assert_fails(&report, "tie", "licon", "left side");
    }

    #[test]
    fn tie_port_not_connected_fails() {
        let mut cell = ring_cell();
        cell.pins.clear();
        cell.add(Layer::Met1, Rect::new(7000, 0, 7400, TAP));
        cell.add_pin("tie", Layer::Met1, Rect::new(7000, 0, 7400, TAP));
        let report = run(&cell, "loose", &expected(2));
        assert_fails(&report, "tie", "tie", "no path");
        assert_eq!(report.failed.len(), 1, "{report:#?}");

        let mut cell = ring_cell();
        cell.pins.clear();
        let report = run(&cell, "unlabelled", &expected(2));
        assert_fails(&report, "tie", "tie", "has no label tie");
    }

    #[test]
    fn label_off_every_shape_is_named() {
        let mut cell = ring_cell();
        cell.pins.clear();
        let path = scratch("offshape").join("ring_test.gds");
        let mut library = cell.to_gds();
        library.structs[0]
            .elems
            .push(GdsElement::GdsTextElem(gds21::GdsTextElem {
                string: "tie".to_string(),
                layer: 68,
                texttype: 5,
                xy: GdsPoint::new(3000, -100),
                ..Default::default()
            }));
        library.save(&path).unwrap();
        let report = check_rings(&path, "ring_test", &expected(2));
        assert_fails(&report, "tie", "tie", "lies on no shape");
    }

    #[test]
    fn ring_reaching_another_port_is_a_short() {
        let mut cell = ring_cell();
        cell.add_pin("s", Layer::Met1, Rect::new(0, 2000, TAP, 2400));
        let report = run(&cell, "short", &expected(2));
        assert_fails(&report, "tie", "tie", "also s, a short");
    }

    #[test]
    fn tie_label_on_met2_passes() {
        let mut cell = ring_cell();
        cell.pins.clear();
        cell.add(Layer::Via, Rect::new(2925, 70, 3075, 220));
        cell.add(Layer::Met2, Rect::new(2800, 0, 3200, TAP));
        cell.add_pin("tie", Layer::Met2, Rect::new(2800, 0, 3200, TAP));
        let report = run(&cell, "met2", &expected(2));
        assert_pass(&report, 4);
        assert!(report
            .passed
            .iter()
            .any(|l| l.contains("label tie on met2")));
    }

    /// A met1 island outside the ring holding the tie pin, bridged on met3.
    fn met3_bridge(cell: &mut Cell, with_bridge: bool) {
        cell.pins.clear();
        let island = Rect::new(7000, 0, 7400, TAP);
        cell.add(Layer::Met1, island);
        cell.add_pin("tie", Layer::Met1, island);
        for x in [2800, 7000] {
            let pad = Rect::new(x, 0, x + 400, TAP);
            cell.add(Layer::Via, Rect::new(x + 125, 70, x + 275, 220));
            cell.add(Layer::Met2, pad);
            cell.add(Layer::Via2, Rect::new(x + 100, 45, x + 300, 245));
        }
        if with_bridge {
            cell.add(Layer::Met3, Rect::new(2800, -100, 7400, 390));
        }
    }

    #[test]
    fn tie_reached_only_through_met3_passes() {
        let mut cell = ring_cell();
        met3_bridge(&mut cell, true);
        assert_pass(&run(&cell, "met3", &expected(2)), 4);

        let mut cell = ring_cell();
        met3_bridge(&mut cell, false);
        let report = run(&cell, "met3_open", &expected(2));
        assert_fails(&report, "tie", "tie", "no path");
    }

    #[test]
    fn tie_label_on_met4_passes() {
        let mut cell = ring_cell();
        cell.pins.clear();
        let pad = Rect::new(2600, -200, 3400, 490);
        cell.add(Layer::Via, Rect::new(2925, 70, 3075, 220));
        cell.add(Layer::Met2, Rect::new(2800, 0, 3200, TAP));
        cell.add(Layer::Via2, Rect::new(2900, 45, 3100, 245));
        cell.add(Layer::Met3, pad);
        cell.add(Layer::Via3, Rect::new(2900, 45, 3100, 245));
        cell.add(Layer::Met4, pad);
        cell.add_pin("tie", Layer::Met4, pad);
        let report = run(&cell, "met4", &expected(2));
        assert_pass(&report, 4);
        assert!(report
            .passed
            .iter()
            .any(|l| l.contains("label tie on met4")));

        // without via3 the met4 label is cut off
        remove(&mut cell, Layer::Via3, |_| false);
        let report = run(&cell, "met4_open", &expected(2));
        assert_fails(&report, "tie", "tie", "no path");
    }

    #[test]
    fn li1_strap_abutting_joins_and_one_step_away_does_not() {
        for (gap, pass) in [(0, true), (5, false)] {
            let mut cell = ring_cell();
            cell.pins.clear();
            let x0 = WIDTH + gap;
            cell.add(Layer::Li1, Rect::new(x0, 2000, x0 + 1000, 2400));
            cell.add_pin("tie", Layer::Li1, Rect::new(x0 + 500, 2000, x0 + 900, 2400));
            let report = run(&cell, &format!("li1_{gap}"), &expected(2));
            if pass {
                assert_pass(&report, 4);
            } else {
                assert_fails(&report, "tie", "tie", "no path");
            }
        }
    }

    #[test]
    fn hole_holds_its_own_size_and_not_one_step_more() {
        let cell = ring_cell();
        let cases = [
            (HOLE_WIDTH, HOLE_HEIGHT, true),
            (HOLE_WIDTH + 5, HOLE_HEIGHT, false),
            (HOLE_WIDTH, HOLE_HEIGHT + 5, false),
        ];
        for (width, height, pass) in cases {
            let want = vec![ExpectedRing {
                tie: "tie".to_string(),
                inner_width: width,
                inner_height: height,
                gates_inside: 2,
            }];
            let report = run(&cell, &format!("box{width}x{height}"), &want);
            if pass {
                assert_pass(&report, 4);
            } else {
                assert_fails(&report, "tie", "inside", "does not hold a box");
            }
        }
    }

    #[test]
    fn gate_count_must_be_exact() {
        let cell = ring_cell();
        assert_pass(&run(&cell, "count2", &expected(2)), 4);
        let report = run(&cell, "count3", &expected(3));
        assert_fails(
            &report,
            "tie",
            "inside",
            "2 gates lie wholly in the hole, where the parameters place 3",
        );
        let report = run(&cell, "count1", &expected(1));
        assert_fails(&report, "tie", "inside", "place 1");
    }

    #[test]
    fn gate_flush_with_the_hole_passes_and_one_step_over_fails() {
        for (shift, pass) in [(0, true), (5, false)] {
            let mut cell = ring_cell();
            let x = TAP - shift;
            cell.add(Layer::Diff, Rect::new(x, 3000, x + 1000, 3500));
            cell.add(Layer::Poly, Rect::new(x, 2870, x + 350, 3630));
            let report = run(&cell, &format!("edge_gate{shift}"), &expected(3));
            if pass {
                assert_pass(&report, 4);
            } else {
                assert_fails(&report, "tie", "inside", "crosses the hole's edge");
            }
        }
    }

    #[test]
    fn gates_outside_the_ring_are_not_counted() {
        let mut cell = ring_cell();
        cell.add(Layer::Diff, Rect::new(8000, 1000, 9000, 1500));
        cell.add(Layer::Poly, Rect::new(8300, 870, 8650, 1630));
        assert_pass(&run(&cell, "outside_gate", &expected(2)), 4);
    }

    #[test]
    fn garbage_missing_file_and_missing_top_fail() {
        let folder = scratch("unreadable");
        let garbage = folder.join("garbage.gds");
        std::fs::write(&garbage, b"\x00\x06\x00\x02this is not a GDS stream at all").unwrap();
        let report = check_rings(&garbage, "ring_test", &expected(2));
        assert!(report.passed.is_empty(), "{report:#?}");
        assert!(
            report.failed[0].starts_with("ring_test: gds: "),
            "{report:#?}"
        );

        let report = check_rings(&folder.join("absent.gds"), "ring_test", &expected(2));
        assert!(report.passed.is_empty());
        assert!(report.failed[0].contains("no such file"), "{report:#?}");

        let path = folder.join("ring_test.gds");
        ring_cell().to_gds().save(&path).unwrap();
        let report = check_rings(&path, "nokit_top", &expected(2));
        assert!(report.passed.is_empty());
        assert!(
            report.failed[0].contains("no structure named nokit_top"),
            "{report:#?}"
        );

        let empty = folder.join("empty.gds");
        std::fs::write(&empty, b"").unwrap();
        let report = check_rings(&empty, "ring_test", &expected(2));
        assert!(
            report.passed.is_empty() && !report.failed.is_empty(),
            "{report:#?}"
        );
    }

    #[test]
    fn cell_with_no_ring_fails_closed() {
        let mut cell = Cell::new("ring_test", &["tie"]);
        draw_pair(&mut cell);
        cell.add(Layer::Met1, Rect::new(0, 0, 400, TAP));
        cell.add_pin("tie", Layer::Met1, Rect::new(0, 0, 400, TAP));
        let report = run(&cell, "no_ring", &expected(2));
        assert!(report.passed.is_empty(), "{report:#?}");
        assert_fails(
            &report,
            "tie",
            "closed",
            "no ring found where the parameters place one",
        );
    }

    fn placed(elem: GdsElement, name: &str) -> PathBuf {
        let mut library = ring_cell().to_gds();
        let mut top = GdsStruct::new("placed");
        top.elems.push(elem);
        library.structs.push(top);
        let path = scratch(name).join("placed.gds");
        library.save(&path).unwrap();
        path
    }

    fn check_placed(path: &Path, want: &[ExpectedRing]) -> Report {
        let report = check_rings(path, "placed", want);
        for line in report.passed.iter().chain(&report.failed) {
            assert!(line.starts_with("placed: "), "{line}");
        }
        report
    }

    #[test]
    fn rotated_and_reflected_instance_passes() {
        for (angle, reflected) in [(90.0, false), (270.0, true), (180.0, true)] {
            let elem = GdsElement::GdsStructRef(GdsStructRef {
                name: "ring_test".to_string(),
                xy: GdsPoint::new(-12000, 3000),
                strans: Some(GdsStrans {
                    reflected,
                    angle: Some(angle),
                    ..Default::default()
                }),
                ..Default::default()
            });
            let path = placed(elem, &format!("turned{angle}{reflected}"));
            // the box is given in the placed frame, so a quarter turn swaps its sides
            let mut want = expected(2);
            if angle != 180.0 {
                want[0].inner_width = 4000;
                want[0].inner_height = 5000;
            }
            let report = check_placed(&path, &want);
            assert!(report.failed.is_empty(), "{angle} {reflected}: {report:#?}");
            assert_eq!(report.passed.len(), 4);
        }
    }

    fn text(name: &str, x: i32, y: i32) -> GdsElement {
        GdsElement::GdsTextElem(gds21::GdsTextElem {
            string: name.to_string(),
            layer: 68,
            texttype: 5,
            xy: GdsPoint::new(x, y),
            ..Default::default()
        })
    }

    #[test]
    fn labels_of_a_labelled_top_are_its_only_ports() {
        // the instance's own labels tie and s both sit on the ring, and count only
        // while the top structure has no labels of its own
        let mut inner = ring_cell();
        inner.add_pin("s", Layer::Met1, Rect::new(0, 2000, TAP, 2400));
        let write = |extra: Vec<GdsElement>, name: &str| {
            let mut library = inner.to_gds();
            let mut top = GdsStruct::new("placed");
            top.elems.push(GdsElement::GdsStructRef(GdsStructRef {
                name: "ring_test".to_string(),
                xy: GdsPoint::new(0, 0),
                ..Default::default()
            }));
            top.elems.extend(extra);
            library.structs.push(top);
            let path = scratch(name).join("placed.gds");
            library.save(&path).unwrap();
            check_placed(&path, &expected(2))
        };

        let report = write(Vec::new(), "bare");
        assert!(
            report.failed.iter().any(|l| l.contains("also s, a short")),
            "{report:#?}"
        );

        let report = write(vec![text("tie", 3000, 100)], "own_tie");
        assert!(report.failed.is_empty(), "{report:#?}");

        let report = write(vec![text("vdd", 20_000, 0)], "own_other");
        assert!(
            report
                .failed
                .iter()
                .any(|l| l.starts_with("placed: ring tie: tie: ") && l.contains("has no label tie")),
            "{report:#?}"
        );
    }

    fn array_of_two() -> PathBuf {
        let elem = GdsElement::GdsArrayRef(GdsArrayRef {
            name: "ring_test".to_string(),
            xy: [
                GdsPoint::new(0, 0),
                GdsPoint::new(2 * 8000, 0),
                GdsPoint::new(0, HEIGHT as i32),
            ],
            cols: 2,
            rows: 1,
            strans: None,
            elflags: None,
            plex: None,
            properties: Vec::new(),
        });
        placed(elem, "array")
    }

    #[test]
    fn two_rings_where_one_is_placed_fails() {
        let path = array_of_two();
        let report = check_placed(&path, &expected(2));
        assert!(
            report.failed.iter().any(|l| l.starts_with(
                "placed: ring tie: closed: 2 rings found where the parameters place 1"
            )),
            "{report:#?}"
        );

        let mut both = expected(2);
        both.extend(expected(2));
        let report = check_placed(&path, &both);
        assert!(report.failed.is_empty(), "{report:#?}");
        assert_eq!(report.passed.len(), 8);
    }

    #[test]
    fn no_ring_placed_and_none_found_passes() {
        let mut cell = Cell::new("ring_test", &[]);
        draw_pair(&mut cell);
        let report = run(&cell, "none", &[]);
        assert_pass(&report, 1);
        let report = run(&ring_cell(), "unplaced", &[]);
        assert_fails(
            &report,
            "tie",
            "closed",
            "1 ring found where the parameters place 0",
        );
    }

    #[test]
    fn nested_rings_match_by_size() {
        let mut cell = ring_cell();
        draw_ring(
            &mut cell,
            Rect::new(-2000, -2000, WIDTH + 2000, HEIGHT + 2000),
        );
        cell.add(Layer::Met1, Rect::new(2800, -2000 + TAP, 3200, 0));
        let outer = ExpectedRing {
            tie: "tie".to_string(),
            inner_width: WIDTH + 3000,
            inner_height: HEIGHT + 3000,
            gates_inside: 2,
        };
        let inner = expected(2).remove(0);
        let report = run(&cell, "nested", &[inner.clone(), outer.clone()]);
        assert_pass(&report, 8);
        let report = run(&cell, "nested_reversed", &[outer, inner]);
        assert_pass(&report, 8);
    }

    #[test]
    fn ring_around_a_wide_finger_array_passes() {
        // 64 fingers of 100 um hold some tens of thousands of shapes
        let array = MosArray {
            device: Device::Nfet01v8Lvt,
            w: 100_000,
            l: 350,
            fingers: 64,
            dummies: 1,
        };
        let mut cell = array.draw("ring_test");
        let inner = cell.bbox().unwrap().grow(1000);
        let outer = inner.grow(TAP);
        draw_ring(&mut cell, outer);
        let side = annulus(outer, TAP)[0];
        cell.add(Layer::Met1, side);
        cell.add_pin(
            "tie",
            Layer::Met1,
            Rect::new(side.x0 + 2000, side.y0, side.x0 + 2400, side.y1),
        );
        assert!(cell.shapes.len() > 10_000, "{}", cell.shapes.len());
        // the array is wide enough to draw a tap ring of its own
        let (width, height) = array.tap_ring().unwrap();
        let want = vec![
            ExpectedRing {
                tie: "tie".to_string(),
                inner_width: inner.width(),
                inner_height: inner.height(),
                gates_inside: 66,
            },
            ExpectedRing {
                tie: "b".to_string(),
                inner_width: width,
                inner_height: height,
                gates_inside: 66,
            },
        ];
        let report = run(&cell, "wide", &want);
        assert_pass(&report, 8);
    }
}
