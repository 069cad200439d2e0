use std::collections::BTreeMap;
use std::panic::{catch_unwind, AssertUnwindSafe};
use std::path::Path;

use crate::geom::Rect;
use crate::sky130::Layer;

mod centroid;
pub mod gds;
mod ring;

use gds::{Label, Layout};

/// One ring the cell's parameters place, and what it must hold.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct ExpectedRing {
    /// The label (port name) that the ring's tap must reach, such as `tie` or `b`.
    pub tie: String,
    /// Width in nanometres of a box that the tap's hole must hold.
    pub inner_width: i64,
    /// Height in nanometres of that box.
    pub inner_height: i64,
    /// Gates (connected pieces of poly over diffusion) that must lie in the hole.
    pub gates_inside: usize,
}

/// One common-centroid pair the cell's parameters place.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct ExpectedPair {
    /// The label that every gate of device A reaches, `ga`.
    pub a: String,
    /// The label that every gate of device B reaches, `gb`.
    pub b: String,
    /// Gates of each device, over both rows.
    pub gates_each: usize,
    /// Dummy gates, over both rows.
    pub dummies: usize,
    /// Where a block places the pair. Only the gates lying wholly inside are judged,
    /// so that the block's other transistors are left out. None judges every gate.
    pub region: Option<Rect>,
}

#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Report {
    pub passed: Vec<String>,
    pub failed: Vec<String>,
}

/// Reads `gds` (top structure named `cell`) and checks each expected ring. A read
/// error, a missing file or a missing top structure is a failed line, never a pass.
pub fn check_rings(gds: &Path, cell: &str, expected: &[ExpectedRing]) -> Report {
    guarded(gds, cell, |layout| ring::check(cell, layout, expected))
}

/// Reads `gds` and checks each expected common-centroid pair, failing as
/// `check_rings` does on a file that cannot be read.
pub fn check_pairs(gds: &Path, cell: &str, expected: &[ExpectedPair]) -> Report {
    guarded(gds, cell, |layout| centroid::check(cell, layout, expected))
}

/// Both halves on one reading of the file, so that a bad file fails once. The
/// pair half runs only for a cell that places pairs.
pub fn check_cell(
    gds: &Path,
    cell: &str,
    rings: &[ExpectedRing],
    pairs: &[ExpectedPair],
) -> Report {
    guarded(gds, cell, |layout| {
        let mut report = ring::check(cell, layout, rings);
        if !pairs.is_empty() {
            let more = centroid::check(cell, layout, pairs);
            report.passed.extend(more.passed);
            report.failed.extend(more.failed);
        }
        report
    })
}

fn guarded(gds: &Path, cell: &str, rules: impl FnOnce(&Layout) -> Report) -> Report {
    // a panic in the reader or the checker must still come out as a failure
    let outcome = catch_unwind(AssertUnwindSafe(|| match gds::read(gds, cell) {
        Ok(layout) => rules(&layout),
        Err(error) => Report {
            passed: Vec::new(),
            failed: vec![format!("{cell}: gds: {error}")],
        },
    }));
    outcome.unwrap_or_else(|panic| {
        let text = panic
            .downcast_ref::<String>()
            .cloned()
            .or_else(|| panic.downcast_ref::<&str>().map(|s| s.to_string()))
            .unwrap_or_default();
        Report {
            passed: Vec::new(),
            failed: vec![format!(
                "{cell}: gds: the checker stopped on {}: {text}",
                gds.display()
            )],
        }
    })
}

/// Conductors of the tie trace, from the tap up.
pub const RING_CONDUCTORS: [Layer; 6] = [
    Layer::Tap,
    Layer::Li1,
    Layer::Met1,
    Layer::Met2,
    Layer::Met3,
    Layer::Met4,
];

/// Each cut with the conductors below and above it.
pub const RING_CUTS: [(Layer, Layer, Layer); 5] = [
    (Layer::Licon, Layer::Tap, Layer::Li1),
    (Layer::Mcon, Layer::Li1, Layer::Met1),
    (Layer::Via, Layer::Met1, Layer::Met2),
    (Layer::Via2, Layer::Met2, Layer::Met3),
    (Layer::Via3, Layer::Met3, Layer::Met4),
];

/// Union-find over shape indices.
pub struct Forest {
    parent: Vec<usize>,
}

impl Forest {
    pub fn new(size: usize) -> Forest {
        Forest {
            parent: (0..size).collect(),
        }
    }

    pub fn find(&mut self, mut node: usize) -> usize {
        while self.parent[node] != node {
            self.parent[node] = self.parent[self.parent[node]];
            node = self.parent[node];
        }
        node
    }

    pub fn join(&mut self, a: usize, b: usize) {
        let (a, b) = (self.find(a), self.find(b));
        if a != b {
            self.parent[a.max(b)] = a.min(b);
        }
    }

    /// The root of every node.
    pub fn roots(&mut self) -> Vec<usize> {
        (0..self.parent.len()).map(|n| self.find(n)).collect()
    }
}

/// Two shapes on one layer are one piece when they overlap or share an edge of
/// positive length. Meeting at a corner point does not join them.
pub fn joined(a: &Rect, b: &Rect) -> bool {
    let dx = a.x1.min(b.x1) - a.x0.max(b.x0);
    let dy = a.y1.min(b.y1) - a.y0.max(b.y0);
    dx >= 0 && dy >= 0 && (dx > 0 || dy > 0)
}

/// A cut joins a shape that it overlaps with positive area.
pub fn overlapped(a: &Rect, b: &Rect) -> bool {
    a.intersection(b).is_some()
}

/// Calls `visit(i, j)` for every pair of a rectangle of `a` and one of `b` whose
/// closed extents meet. With `b` as `None` the pairs are taken within `a`, i < j.
pub fn meeting_pairs(a: &[Rect], b: Option<&[Rect]>, mut visit: impl FnMut(usize, usize)) {
    let within = b.is_none();
    let b = b.unwrap_or(a);
    let mut order: Vec<(i64, bool, usize)> = a
        .iter()
        .enumerate()
        .map(|(i, r)| (r.x0, false, i))
        .collect();
    if !within {
        order.extend(b.iter().enumerate().map(|(j, r)| (r.x0, true, j)));
    }
    order.sort_unstable();

    // sweep along x, keeping the shapes whose x extent still reaches the front
    let mut active_a: Vec<usize> = Vec::new();
    let mut active_b: Vec<usize> = Vec::new();
    for (x, from_b, index) in order {
        let (own, other, own_rects, other_rects) = if from_b {
            (&mut active_b, &mut active_a, b, a)
        } else {
            (&mut active_a, &mut active_b, a, b)
        };
        let rect = own_rects[index];
        if within {
            own.retain(|&k| own_rects[k].x1 >= x);
            for &k in own.iter() {
                if rect.touches(&own_rects[k]) {
                    visit(k.min(index), k.max(index));
                }
            }
        } else {
            other.retain(|&k| other_rects[k].x1 >= x);
            for &k in other.iter() {
                if rect.touches(&other_rects[k]) {
                    if from_b {
                        visit(k, index);
                    } else {
                        visit(index, k);
                    }
                }
            }
        }
        own.push(index);
    }
}

/// Electrical connectivity of the conductors and cuts of a layout.
pub struct Nets {
    start: BTreeMap<Layer, usize>,
    root: Vec<usize>,
    labels: BTreeMap<usize, Vec<usize>>,
    /// Labels whose point lies on no shape of their layer.
    pub loose: Vec<usize>,
}

impl Nets {
    pub fn build(layout: &Layout, conductors: &[Layer], cuts: &[(Layer, Layer, Layer)]) -> Nets {
        let mut start = BTreeMap::new();
        let mut size = 0;
        for layer in conductors.iter().chain(cuts.iter().map(|c| &c.0)) {
            // a cut may be listed once for each conductor below it
            if start.contains_key(layer) {
                continue;
            }
            start.insert(*layer, size);
            size += layout.on(*layer).len();
        }
        let mut forest = Forest::new(size);

        for layer in conductors {
            let base = start[layer];
            let rects = layout.on(*layer);
            meeting_pairs(rects, None, |i, j| {
                if joined(&rects[i], &rects[j]) {
                    forest.join(base + i, base + j);
                }
            });
        }
        for (cut, below, above) in cuts {
            let cut_base = start[cut];
            let cut_rects = layout.on(*cut);
            for side in [below, above] {
                if !start.contains_key(side) {
                    continue;
                }
                let base = start[side];
                let rects = layout.on(*side);
                meeting_pairs(cut_rects, Some(rects), |i, j| {
                    if overlapped(&cut_rects[i], &rects[j]) {
                        forest.join(cut_base + i, base + j);
                    }
                });
            }
        }
        let root = forest.roots();

        let mut labels: BTreeMap<usize, Vec<usize>> = BTreeMap::new();
        let mut loose = Vec::new();
        for (index, label) in layout.labels.iter().enumerate() {
            let Some(base) = start.get(&label.layer) else {
                continue;
            };
            let mut held = false;
            for (k, r) in layout.on(label.layer).iter().enumerate() {
                let p = label.at;
                if r.x0 <= p.x && p.x <= r.x1 && r.y0 <= p.y && p.y <= r.y1 {
                    let names = labels.entry(root[base + k]).or_default();
                    if !names.contains(&index) {
                        names.push(index);
                    }
                    held = true;
                }
            }
            if !held {
                loose.push(index);
            }
        }

        Nets {
            start,
            root,
            labels,
            loose,
        }
    }

    /// The net of shape `index` of `layer`.
    pub fn net(&self, layer: Layer, index: usize) -> usize {
        self.root[self.start[&layer] + index]
    }

    /// Indices into the layout's labels of the labels on a net.
    pub fn labels(&self, net: usize) -> &[usize] {
        self.labels.get(&net).map(|v| v.as_slice()).unwrap_or(&[])
    }
}

/// A gate: one connected piece of poly over diffusion.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Gate {
    pub rects: Vec<Rect>,
    pub bbox: Rect,
}

pub fn gates(layout: &Layout) -> Vec<Gate> {
    let poly = layout.on(Layer::Poly);
    let diff = layout.on(Layer::Diff);
    let mut pieces = Vec::new();
    meeting_pairs(poly, Some(diff), |i, j| {
        if let Some(r) = poly[i].intersection(&diff[j]) {
            pieces.push(r);
        }
    });

    let mut forest = Forest::new(pieces.len());
    meeting_pairs(&pieces, None, |i, j| {
        if joined(&pieces[i], &pieces[j]) {
            forest.join(i, j);
        }
    });
    let mut grouped: BTreeMap<usize, Gate> = BTreeMap::new();
    for (index, root) in forest.roots().into_iter().enumerate() {
        let r = pieces[index];
        grouped
            .entry(root)
            .and_modify(|g| {
                g.rects.push(r);
                g.bbox = g.bbox.union(&r);
            })
            .or_insert(Gate {
                rects: vec![r],
                bbox: r,
            });
    }
    grouped.into_values().collect()
}

/// Label text of the labels with these indices, sorted and without repeats.
pub fn label_names(layout: &Layout, indices: &[usize]) -> Vec<String> {
    let mut names: Vec<String> = indices
        .iter()
        .map(|&i| layout.labels[i].text.clone())
        .collect();
    names.sort();
    names.dedup();
    names
}

pub fn describe_label(label: &Label) -> String {
    format!(
        "{} on {} at ({}, {}) um",
        label.text,
        label.layer.lef_name().unwrap_or("?"),
        crate::geom::nm_to_um_string(label.at.x),
        crate::geom::nm_to_um_string(label.at.y)
    )
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn edges_join_and_corners_do_not() {
        let a = Rect::new(0, 0, 100, 100);
        assert!(joined(&a, &Rect::new(100, 0, 200, 100)));
        assert!(joined(&a, &Rect::new(50, 50, 150, 150)));
        assert!(joined(&a, &Rect::new(100, 95, 200, 200)));
        assert!(!joined(&a, &Rect::new(100, 100, 200, 200)));
        assert!(!joined(&a, &Rect::new(105, 0, 200, 100)));
        assert!(!overlapped(&a, &Rect::new(100, 0, 200, 100)));
        assert!(overlapped(&a, &Rect::new(95, 0, 200, 100)));
    }

    #[test]
    fn sweep_finds_the_same_pairs_as_all_pairs() {
        let mut rects = Vec::new();
        let mut seed: u64 = 7;
        for _ in 0..300 {
            let mut next = || {
                seed = seed
                    .wrapping_mul(6364136223846793005)
                    .wrapping_add(1442695040888963407);
                ((seed >> 33) % 2000) as i64
            };
            let (x, y, w, h) = (next(), next(), next() / 8 + 1, next() / 8 + 1);
            rects.push(Rect::new(x, y, x + w, y + h));
        }
        let (a, b) = rects.split_at(120);

        let mut swept = Vec::new();
        meeting_pairs(a, None, |i, j| swept.push((i, j)));
        swept.sort();
        let mut every = Vec::new();
        for (i, first) in a.iter().enumerate() {
            for (j, second) in a.iter().enumerate().skip(i + 1) {
                if first.touches(second) {
                    every.push((i, j));
                }
            }
        }
        assert_eq!(swept, every);

        let mut swept = Vec::new();
        meeting_pairs(a, Some(b), |i, j| swept.push((i, j)));
        swept.sort();
        let mut every = Vec::new();
        for (i, first) in a.iter().enumerate() {
            for (j, second) in b.iter().enumerate() {
                if first.touches(second) {
                    every.push((i, j));
                }
            }
        }
        assert_eq!(swept, every);
    }

    #[test]
    fn gates_are_connected_pieces() {
        let mut layout = Layout::default();
        layout
            .rects
            .insert(Layer::Diff, vec![Rect::new(0, 0, 2000, 500)]);
        layout.rects.insert(
            Layer::Poly,
            vec![
                Rect::new(200, -200, 550, 700),
                Rect::new(500, -200, 600, 700),
                Rect::new(1000, -200, 1350, 700),
                Rect::new(3000, -200, 3350, 700),
            ],
        );
        let found = gates(&layout);
        assert_eq!(found.len(), 2);
        assert_eq!(found[0].bbox, Rect::new(200, 0, 600, 500));
        assert_eq!(found[1].bbox, Rect::new(1000, 0, 1350, 500));
    }
}
