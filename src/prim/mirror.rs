use crate::cell::{Cell, Transistor};
use crate::check::{ExpectedPair, ExpectedRing};
use crate::geom::Rect;
use crate::prim::mos::{DrainDiffusion, ParameterError, Row};
use crate::prim::pair::{check_count, check_sizes};
use crate::sky130::rule::DIFFTAP_SPACE;
use crate::sky130::{Device, Layer};

/// Most fingers in one unit.
pub const FINGERS_MAX: u32 = 8;
/// Most units on the input side.
pub const INPUT_MAX: u32 = 4;
/// Most units on the output side.
pub const OUTPUT_MAX: u32 = 8;
/// Most dummy fingers at each end of the row.
pub const DUMMIES_MAX: u32 = 4;

/// A current mirror of equal unit fingers in one row, the input units spread
/// symmetrically among the output units.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Mirror {
    pub device: Device,
    /// Width of one finger in nanometres.
    pub w: i64,
    /// Gate length in nanometres.
    pub l: i64,
    /// Units on the input side, the first term of the ratio.
    pub input: u32,
    /// Units on the output side, the second term of the ratio.
    pub output: u32,
    /// Fingers in one unit.
    pub fingers: u32,
    /// Dummy fingers at each end of the row.
    pub dummies: u32,
}

impl Mirror {
    pub fn check(&self) -> Result<(), ParameterError> {
        check_sizes(self.device, self.w, self.l, "the mirror")?;
        check_count("ratio", self.input, 1, INPUT_MAX, "input units")?;
        check_count("ratio", self.output, 1, OUTPUT_MAX, "output units")?;
        check_count("fingers", self.fingers, 1, FINGERS_MAX, "fingers in a unit")?;
        check_count(
            "dummies",
            self.dummies,
            0,
            DUMMIES_MAX,
            "dummies at each end of the row",
        )
    }

    /// Fingers of the input side.
    pub fn input_fingers(&self) -> u32 {
        self.input * self.fingers
    }

    /// Fingers of the output side.
    pub fn output_fingers(&self) -> u32 {
        self.output * self.fingers
    }

    /// Nets of the row's strips from left to right, one more than the active fingers.
    /// Strips alternate between `s` and a drain, so the two fingers beside a drain
    /// strip are on one side. A side with an odd finger count keeps one finger alone
    /// on an end drain strip, the input's at the left and the output's at the right.
    pub fn strips(&self) -> Vec<&'static str> {
        let inputs = self.input_fingers() as i64;
        let outputs = self.output_fingers() as i64;
        let lone_input = inputs % 2 == 1;
        let input_pairs = inputs / 2;
        let pairs = input_pairs + outputs / 2;

        // twice the input position sum's offset from its share of the row, for
        // input pair slots summing to k
        let offset = lone_input as i64;
        let error =
            |k: i64| 8 * k + 2 * input_pairs * (2 * offset + 1) - inputs * (inputs + outputs - 1);
        let slots = input_slots(input_pairs, pairs, error);

        let mut strips = Vec::new();
        if lone_input {
            strips.push("in");
        }
        strips.push("s");
        for slot in 0..pairs {
            strips.push(if slots.contains(&slot) { "in" } else { "out" });
            strips.push("s");
        }
        if outputs % 2 == 1 {
            strips.push("out");
        }
        strips
    }

    /// Nets of the strips of the row's main diffusion from left to right, and the
    /// dummies at its left end.
    fn row_nets(&self) -> (Vec<&'static str>, i64) {
        let strips = self.strips();
        let fingers = strips.len() as i64 - 1;
        let dummies = self.dummies as i64;

        // An end dummy shares the end strip only where that strip is the source. The
        // dummies of a drain end are drawn on their own diffusion with every terminal
        // on s, because a dummy tied to in loads it more than one tied to out does.
        let (left_net, right_net) = (strips[0], strips[fingers as usize]);
        let left = if left_net == "s" { dummies } else { 0 };
        let right = if right_net == "s" { dummies } else { 0 };
        let nets = (0..=left + fingers + right)
            .map(|j| strips[(j - left).clamp(0, fingers) as usize])
            .collect();
        (nets, left)
    }

    /// For `in` and `out`: the drain's diffusion area in nm^2, its perimeter in nm
    /// without the edges along a gate, and the W L in nm^2 of the dummies tied to it.
    pub fn drains(&self) -> [(&'static str, DrainDiffusion); 2] {
        let row = Row::new(self.device, self.w, self.l);
        let (nets, _) = self.row_nets();
        ["in", "out"].map(|drain| (drain, row.diffusion_of(&nets, drain)))
    }

    /// Gates of the row, dummies included.
    pub fn gates(&self) -> usize {
        (self.input_fingers() + self.output_fingers() + 2 * self.dummies) as usize
    }

    /// None, as the mirror's body tap is a row below it.
    pub fn rings(&self) -> Vec<ExpectedRing> {
        Vec::new()
    }

    /// None, as the mirror's two sides are not a common-centroid pair.
    pub fn pairs(&self) -> Vec<ExpectedPair> {
        Vec::new()
    }

    /// Draws the mirror as one shared-diffusion row like the finger array. Every gate
    /// is on `in`, and the input drains rise on met1 to the gate bar above the row.
    /// The output drains are joined on met2 and the sources on the met1 bus below.
    pub fn draw(&self, name: &str) -> Cell {
        let mut cell = Cell::new(name, &["in", "out", "s", "b"]);
        let row = Row::new(self.device, self.w, self.l);
        let strips = self.strips();
        let fingers = strips.len() as i64 - 1;
        let dummies = self.dummies as i64;
        let (nets, left) = self.row_nets();
        let gates = nets.len() as i64 - 1;
        let right = gates - left - fingers;
        let net_of = |j: i64| nets[j as usize];

        let diff = row.diffusion(0, gates);
        let island_width = row.diffusion(0, dummies).width();
        let mut islands = Vec::new();
        if left < dummies {
            islands.push(row.diffusion(-DIFFTAP_SPACE - island_width, dummies));
        }
        if right < dummies {
            islands.push(row.diffusion(diff.x1 + DIFFTAP_SPACE, dummies));
        }
        let mut extent = diff;
        cell.add(Layer::Diff, diff);
        for island in &islands {
            cell.add(Layer::Diff, *island);
            extent = extent.union(island);
        }
        row.implants(&mut cell, extent);

        // source and drain strips
        let mut sources = Vec::new();
        let mut outputs = Vec::new();
        let mut inputs = Vec::new();
        for j in 0..=gates {
            let x = row.strip_x(0, j);
            let net = net_of(j);
            let tied = (left > 0 && j <= left) || (right > 0 && j >= left + fingers);
            row.strip_contacts(&mut cell, x, net, tied);
            if j < left || j > left + fingers {
                continue;
            }
            row.strip_mcons(&mut cell, x, net);
            match net {
                "s" => {
                    cell.add_net(Layer::Met1, row.source_met1(x), net);
                    sources.push(x);
                }
                "out" => {
                    cell.add_net(Layer::Met1, row.drain_met1(x), net);
                    cell.add_net(Layer::Via, row.via(x), net);
                    outputs.push(x);
                }
                _ => inputs.push(x),
            }
        }
        for island in &islands {
            for j in 0..=dummies {
                let x = row.strip_x(island.x0, j);
                row.strip_contacts(&mut cell, x, "s", true);
                row.strip_mcons(&mut cell, x, "s");
                cell.add_net(Layer::Met1, row.source_met1(x), "s");
                sources.push(x);
            }
            let xs: Vec<i64> = (0..dummies).map(|i| row.gate_x(island.x0, i)).collect();
            let ends = (row.strip_x(island.x0, 0), row.strip_x(island.x0, dummies));
            row.dummies(&mut cell, &xs, ends, "s");
        }
        let output_bus = row.drain_bus(outputs[0], outputs[outputs.len() - 1]);
        cell.add_net(Layer::Met2, output_bus, "out");
        cell.add_pin("out", Layer::Met2, output_bus);
        let first = sources.iter().min().copied().unwrap_or_default();
        let last = sources.iter().max().copied().unwrap_or_default();
        let source_bus = row.source_bus(first, last);
        cell.add_net(Layer::Met1, source_bus, "s");
        cell.add_pin("s", Layer::Met1, source_bus);

        // gates, their strap and the diode connection
        let active: Vec<i64> = (left..left + fingers).map(|i| row.gate_x(0, i)).collect();
        let (strap, cuts) = row.gates(&mut cell, &active, "in");
        let mut gate_bar = row.gate_bar(cuts);
        for x in &inputs {
            let strip = row.drain_met1(*x);
            gate_bar = gate_bar.union(&Rect::new(strip.x0, gate_bar.y0, strip.x1, gate_bar.y1));
        }
        for x in &inputs {
            let strip = row.drain_met1(*x);
            cell.add_net(
                Layer::Met1,
                Rect::new(strip.x0, strip.y0, strip.x1, gate_bar.y1),
                "in",
            );
        }
        cell.add_net(Layer::Met1, gate_bar, "in");
        cell.add_pin("in", Layer::Met1, gate_bar);

        // end dummies that share a strip
        for (first, last) in [(0, left), (left + fingers, gates)] {
            if first == last {
                continue;
            }
            let xs: Vec<i64> = (first..last).map(|i| row.gate_x(0, i)).collect();
            let ends = (row.strip_x(0, first), row.strip_x(0, last));
            row.dummies(&mut cell, &xs, ends, net_of(first));
        }

        let tap = row.body_tap(&mut cell, extent.x0, extent.x1);
        row.wells(&mut cell, extent, tap, strap);

        for j in 0..fingers as usize {
            let drain = if strips[j] == "s" {
                strips[j + 1]
            } else {
                strips[j]
            };
            cell.transistors.push(Transistor {
                model: self.device.model().to_string(),
                drain: drain.to_string(),
                gate: "in".to_string(),
                source: "s".to_string(),
                body: "b".to_string(),
                w_nm: self.w,
                l_nm: self.l,
            });
        }

        cell.move_to_origin();
        cell
    }
}

/// Chooses `count` of the pair slots for the input pairs. They start evenly spread
/// and mirrored about the row centre, then move one slot at a time, the pair furthest
/// behind its even place first, until the slot sum gives the least centroid error
/// that any choice of slots allows.
///
/// The two centroids coincide when both sides have an even finger count, except when
/// both have an odd number of pairs (1:1 with 2 or 6 fingers a unit), which leaves
/// them 2 (1/inputs + 1/outputs) gate pitches apart. A lone finger must take an end
/// drain strip, so an input of one finger sits at the row end, 1 pitch from the
/// output centroid at 1:1, 1.5 at 1:2 and 2.5 at 1:4. Every other count comes as
/// close as any row of alternating strips allows.
fn input_slots(count: i64, slots: i64, error: impl Fn(i64) -> i64) -> Vec<i64> {
    let mut chosen: Vec<i64> = (0..count)
        .map(|k| {
            let mirrored = count - 1 - k;
            if 2 * k + 1 < count {
                (2 * k + 1) * slots / (2 * count)
            } else if 2 * k + 1 == count {
                (slots - 1) / 2
            } else {
                slots - 1 - (2 * mirrored + 1) * slots / (2 * count)
            }
        })
        .collect();
    let least = count * (count - 1) / 2;
    let most = least + count * (slots - count);
    let mut sum: i64 = chosen.iter().sum();
    let start = sum;
    let target = (least..=most)
        .min_by_key(|k| (error(*k).abs(), (k - start).abs()))
        .unwrap_or(start);
    let lag = |k: usize, slot: i64| slot * 2 * count - ((2 * k as i64 + 1) * slots - count);
    while sum != target {
        let step = (target - sum).signum();
        let movable = (0..chosen.len()).filter(|&k| {
            let to = chosen[k] + step;
            (0..slots).contains(&to) && !chosen.contains(&to)
        });
        let k = movable
            .min_by_key(|&k| step * lag(k, chosen[k]))
            .expect("a slot sum between the least and the most can be reached");
        chosen[k] += step;
        sum += step;
    }
    chosen
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::prim::mos::drawn_diffusion;
    use crate::sky130::rule::{DIFF_LICON_END, LICON, LICON_GATE_SPACE};

    fn every_count() -> impl Iterator<Item = (u32, u32, u32)> {
        (1..=INPUT_MAX).flat_map(|input| {
            (1..=OUTPUT_MAX)
                .flat_map(move |output| (1..=FINGERS_MAX).map(move |f| (input, output, f)))
        })
    }

    fn sized(device: Device, input: u32, output: u32, fingers: u32, dummies: u32) -> Mirror {
        Mirror {
            device,
            dummies,
            ..mirror(input, output, fingers)
        }
    }

    /// One gate read back from the shapes: its centre, its poly's net and the nets
    /// of the strips beside it.
    struct Gate {
        centre: f64,
        area: f64,
        poly: String,
        left: String,
        right: String,
        diff: Rect,
    }

    impl Gate {
        fn dummy(&self) -> bool {
            self.left == self.right
        }

        fn side(&self) -> &str {
            if self.left == "s" {
                &self.right
            } else {
                &self.left
            }
        }
    }

    fn read_gates(cell: &Cell) -> Vec<Gate> {
        let on = |layer: Layer| cell.shapes.iter().filter(move |s| s.layer == layer);
        let diffs: Vec<Rect> = on(Layer::Diff).map(|s| s.rect).collect();
        let mut gates = Vec::new();
        for poly in on(Layer::Poly) {
            for diff in &diffs {
                let Some(gate) = poly.rect.intersection(diff) else {
                    continue;
                };
                let beside = |left: bool| {
                    on(Layer::Licon)
                        .filter(|c| c.rect.intersection(diff) == Some(c.rect))
                        .filter(|c| {
                            if left {
                                c.rect.x1 <= gate.x0
                            } else {
                                c.rect.x0 >= gate.x1
                            }
                        })
                        .min_by_key(|c| {
                            if left {
                                gate.x0 - c.rect.x1
                            } else {
                                c.rect.x0 - gate.x1
                            }
                        })
                        .and_then(|c| c.net.clone())
                        .unwrap_or_else(|| "none".to_string())
                };
                gates.push(Gate {
                    centre: (gate.x0 + gate.x1) as f64 / 2.0,
                    area: gate.area() as f64,
                    poly: poly.net.clone().unwrap_or_default(),
                    left: beside(true),
                    right: beside(false),
                    diff: *diff,
                });
            }
        }
        gates.sort_by(|a, b| a.centre.total_cmp(&b.centre));
        gates
    }

    /// The least distance between the input and output centroids, in gate pitches,
    /// over every row that the strip rule allows. Strips alternate between the source
    /// and a drain, each finger takes the side of the drain strip beside it, and the
    /// two end strips are never one drain.
    fn least_offset(inputs: usize, outputs: usize) -> f64 {
        const SOURCE: usize = 0;
        const INPUT: usize = 1;
        const OUTPUT: usize = 2;
        let total = inputs + outputs;
        let words = (total * inputs) / 64 + 2;
        let mut best = f64::INFINITY;
        for first in [SOURCE, INPUT, OUTPUT] {
            // the sums of the input finger positions reachable at each strip and count
            let mut reach = vec![vec![vec![0u64; words]; inputs + 1]; 3];
            reach[first][0][0] = 1;
            for position in 0..total {
                let mut next = vec![vec![vec![0u64; words]; inputs + 1]; 3];
                for strip in [SOURCE, INPUT, OUTPUT] {
                    for count in 0..=inputs {
                        let sums = &reach[strip][count];
                        if sums.iter().all(|w| *w == 0) {
                            continue;
                        }
                        let moves: &[(usize, usize)] = match strip {
                            SOURCE => &[(INPUT, INPUT), (OUTPUT, OUTPUT)],
                            INPUT => &[(INPUT, SOURCE)],
                            _ => &[(OUTPUT, SOURCE)],
                        };
                        for (side, to) in moves {
                            if *side == INPUT {
                                if count == inputs {
                                    continue;
                                }
                                let target = &mut next[*to][count + 1];
                                let (whole, bits) = (position / 64, position % 64);
                                for w in 0..words {
                                    if w >= whole {
                                        target[w] |= sums[w - whole] << bits;
                                    }
                                    if bits > 0 && w > whole {
                                        target[w] |= sums[w - whole - 1] >> (64 - bits);
                                    }
                                }
                            } else {
                                for w in 0..words {
                                    next[*to][count][w] |= sums[w];
                                }
                            }
                        }
                    }
                }
                reach = next;
            }
            for last in [SOURCE, INPUT, OUTPUT] {
                if last == first && last != SOURCE {
                    continue;
                }
                let everything = (total * (total - 1) / 2) as f64;
                for sum in 0..words * 64 {
                    if reach[last][inputs][sum / 64] >> (sum % 64) & 1 == 1 {
                        let sum = sum as f64;
                        let offset = sum / inputs as f64 - (everything - sum) / outputs as f64;
                        best = best.min(offset.abs());
                    }
                }
            }
        }
        best
    }

    #[test]
    fn least_offset_of_small_rows() {
        assert_eq!(least_offset(1, 1), 1.0);
        assert_eq!(least_offset(2, 2), 2.0);
        assert_eq!(least_offset(2, 4), 0.0);
        assert_eq!(least_offset(1, 4), 2.5);
        assert_eq!(least_offset(4, 8), 0.0);
    }

    #[test]
    fn every_shape_on_grid_and_every_port_pinned() {
        for device in [Device::Nfet01v8Lvt, Device::Pfet01v8Lvt] {
            for (input, output) in [(1, 1), (1, 2), (1, 4)] {
                for fingers in 1..=8 {
                    for w in [420, 2000] {
                        let params = Mirror {
                            w,
                            ..sized(device, input, output, fingers, 1)
                        };
                        assert!(params.check().is_ok(), "{params:?}");
                        let cell = params.draw("t");
                        assert_eq!(cell.problems(), Vec::<String>::new(), "{params:?}");
                    }
                }
            }
            for (input, output, fingers) in every_count() {
                for dummies in 0..=DUMMIES_MAX {
                    for (w, l) in [(420, 350), (425, 355), (10_000, 4_000)] {
                        let params = Mirror {
                            w,
                            l,
                            ..sized(device, input, output, fingers, dummies)
                        };
                        assert!(params.check().is_ok(), "{params:?}");
                        let cell = params.draw("t");
                        assert_eq!(cell.problems(), Vec::<String>::new(), "{params:?}");
                        let pins: Vec<&str> = cell.pins.iter().map(|p| p.name.as_str()).collect();
                        for port in ["in", "out", "s", "b"] {
                            assert_eq!(pins.iter().filter(|p| **p == port).count(), 1);
                        }
                    }
                }
            }
        }
    }

    #[test]
    fn schematic_holds_one_device_per_active_finger() {
        for (input, output, fingers) in every_count() {
            let params = sized(Device::Pfet01v8Lvt, input, output, fingers, 2);
            let cell = params.draw("t");
            let count = |drain: &str| cell.transistors.iter().filter(|t| t.drain == drain).count();
            assert_eq!(count("in"), params.input_fingers() as usize, "{params:?}");
            assert_eq!(count("out"), params.output_fingers() as usize, "{params:?}");
            assert!(cell.transistors.iter().all(|t| t.gate == "in"
                && t.source == "s"
                && t.body == "b"
                && t.model == "sky130_fd_pr__pfet_01v8_lvt"));
            let active = read_gates(&cell).iter().filter(|g| !g.dummy()).count();
            assert_eq!(active, cell.transistors.len(), "{params:?}");
        }
    }

    #[test]
    fn centroids_as_close_as_any_legal_row_allows() {
        let pitch = (350 + LICON + 2 * LICON_GATE_SPACE) as f64;
        for (input, output, fingers) in every_count() {
            let params = mirror(input, output, fingers);
            let gates = read_gates(&params.draw("t"));
            let centroid = |side: &str| {
                let (moment, area) = gates
                    .iter()
                    .filter(|g| !g.dummy() && g.side() == side)
                    .fold((0.0, 0.0), |(m, a), g| (m + g.centre * g.area, a + g.area));
                moment / area
            };
            let offset = (centroid("in") - centroid("out")).abs();
            let least = least_offset(
                params.input_fingers() as usize,
                params.output_fingers() as usize,
            ) * pitch;
            assert!(
                (offset - least).abs() < 1.0,
                "{input}:{output} with {fingers} fingers: {offset} nm apart, {least} nm possible"
            );
            let both_even = params.input_fingers().is_multiple_of(2)
                && params.output_fingers().is_multiple_of(2);
            let odd_pairs = params.input_fingers() % 4 == 2 && params.output_fingers() % 4 == 2;
            if both_even && !odd_pairs {
                assert!(offset < 1.0, "{params:?}");
            }
        }
        let one = read_gates(&mirror(1, 1, 1).draw("t"));
        let active: Vec<&Gate> = one.iter().filter(|g| !g.dummy()).collect();
        assert_eq!(active.len(), 2);
        assert_eq!(active[1].centre - active[0].centre, pitch);
    }

    #[test]
    fn input_pairs_mirror_about_the_row_centre() {
        assert_eq!(
            mirror(1, 4, 2).strips().join(" "),
            "s out s out s in s out s out s"
        );
        assert_eq!(
            mirror(1, 2, 4).strips().join(" "),
            "s out s in s out s out s in s out s"
        );
        assert_eq!(mirror(1, 1, 1).strips().join(" "), "in s out");
        assert_eq!(mirror(1, 2, 1).strips().join(" "), "in s out s");
    }

    #[test]
    fn drains_carry_equal_dummies() {
        for (input, output, fingers) in every_count() {
            for dummies in 0..=DUMMIES_MAX {
                let params = sized(Device::Nfet01v8Lvt, input, output, fingers, dummies);
                let gates = read_gates(&params.draw("t"));
                let dummy: Vec<&Gate> = gates.iter().filter(|g| g.dummy()).collect();
                assert_eq!(dummy.len(), 2 * dummies as usize, "{params:?}");
                for gate in &dummy {
                    assert_eq!(gate.poly, gate.left, "{params:?}");
                }
                let tied = |net: &str| dummy.iter().filter(|g| g.left == net).count();
                assert_eq!(tied("in"), tied("out"), "{params:?}");
                assert_eq!(
                    tied("in") + tied("out") + tied("s"),
                    dummy.len(),
                    "{params:?}"
                );
                for gate in gates.iter().filter(|g| !g.dummy()) {
                    assert_eq!(gate.poly, "in");
                    assert!(gate.left == "s" || gate.right == "s", "{params:?}");
                }
            }
        }
    }

    #[test]
    fn no_row_ends_on_one_drain_at_both_ends() {
        for (input, output, fingers) in every_count() {
            for dummies in [0, 1] {
                let params = sized(Device::Nfet01v8Lvt, input, output, fingers, dummies);
                let cell = params.draw("t");
                let gates = read_gates(&cell);
                let row = gates.iter().find(|g| !g.dummy()).unwrap().diff;
                let mut columns: Vec<(i64, String)> = cell
                    .shapes
                    .iter()
                    .filter(|s| {
                        s.layer == Layer::Licon && row.intersection(&s.rect) == Some(s.rect)
                    })
                    .map(|s| (s.rect.x0, s.net.clone().unwrap()))
                    .collect();
                columns.sort();
                let (first, last) = (&columns[0].1, &columns[columns.len() - 1].1);
                assert!(
                    first == "s" || first != last,
                    "{params:?}: {first} ... {last}"
                );
                let even = params.input_fingers().is_multiple_of(2)
                    && params.output_fingers().is_multiple_of(2);
                if even {
                    assert_eq!((first.as_str(), last.as_str()), ("s", "s"), "{params:?}");
                }
            }
        }
    }

    fn mirror(input: u32, output: u32, fingers: u32) -> Mirror {
        Mirror {
            device: Device::Nfet01v8Lvt,
            w: 420,
            l: 350,
            input,
            output,
            fingers,
            dummies: 1,
        }
    }

    #[test]
    fn one_finger_mirror_has_its_drains_at_the_row_ends() {
        let m = mirror(1, 1, 1);
        assert_eq!(m.strips(), ["in", "s", "out"]);
        let end = LICON_GATE_SPACE + LICON + DIFF_LICON_END;
        let expected = DrainDiffusion {
            area: end * m.w,
            perimeter: 2 * end + m.w,
            dummy_gate_area: 0,
        };
        assert_eq!(m.drains(), [("in", expected), ("out", expected)]);
    }

    #[test]
    fn drains_match_the_drawn_row() {
        for (input, output, fingers) in every_count() {
            for dummies in [0, 2] {
                let m = sized(Device::Pfet01v8, input, output, fingers, dummies);
                let cell = m.draw("t");
                for (net, found) in m.drains() {
                    assert_eq!(found, drawn_diffusion(&cell, net), "{net} {m:?}");
                }
            }
        }

        // drains, sources and channels fill the drawn diffusion of a row without islands
        let m = sized(Device::Nfet01v8Lvt, 1, 2, 2, 1);
        let (nets, _) = m.row_nets();
        let row = Row::new(m.device, m.w, m.l);
        let [(_, input), (_, output)] = m.drains();
        let sources = row.diffusion_of(&nets, "s").area;
        let channels = m.gates() as i64 * m.w * m.l;
        let cell = m.draw("t");
        let diffusions: Vec<Rect> = cell
            .shapes
            .iter()
            .filter(|s| s.layer == Layer::Diff)
            .map(|s| s.rect)
            .collect();
        assert_eq!(diffusions.len(), 1);
        assert_eq!(
            input.area + output.area + sources + channels,
            diffusions[0].area()
        );
    }

    #[test]
    fn parameter_limits_each_side() {
        assert!(mirror(1, 1, 1).check().is_ok());
        assert!(mirror(INPUT_MAX, OUTPUT_MAX, FINGERS_MAX).check().is_ok());
        assert_eq!(mirror(0, 1, 1).check().unwrap_err().field, "ratio");
        assert_eq!(mirror(1, 0, 1).check().unwrap_err().field, "ratio");
        assert_eq!(
            mirror(INPUT_MAX + 1, 1, 1).check().unwrap_err().field,
            "ratio"
        );
        assert_eq!(
            mirror(1, OUTPUT_MAX + 1, 1).check().unwrap_err().field,
            "ratio"
        );
        assert_eq!(mirror(1, 1, 0).check().unwrap_err().field, "fingers");
        assert_eq!(
            mirror(1, 1, FINGERS_MAX + 1).check().unwrap_err().field,
            "fingers"
        );
        let mut m = mirror(1, 4, 2);
        m.dummies = DUMMIES_MAX + 1;
        assert_eq!(m.check().unwrap_err().field, "dummies");
        assert_eq!(m.input_fingers(), 2);
        assert_eq!(m.output_fingers(), 8);
    }
}
