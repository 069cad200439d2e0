use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};

use crate::block::ota::Ota;
use crate::noise::bench::{continuous_models, subcircuit_lines};
use crate::noise::budget::{read_limits, Budget, Judged, Limits, Miss};
use crate::noise::predict::{global_parameters, mismatch, Bias, Index, Inputs, Prediction, Sizes};
use crate::noise::report::{read_fit, NoiseFit};
use crate::noise::simulate::{self, crossings, groups, Condition, Kind, Passives, Simulated};
use crate::noise::table::{self, Table};
use crate::params::parse_cell;
use crate::prim::mirror::Mirror;
use crate::prim::pair::{PairArray, W_MAX};
use crate::reference::Split;
use crate::sky130::Device;
use crate::spice;

/// The block's name, and of the cell file the sizing writes.
pub const NAME: &str = "ota_ln";
/// Devices of the pair, the load and the tail.
pub const PAIR: Device = Device::Nfet01v8Lvt;
pub const LOAD: Device = Device::Pfet01v8Lvt;
pub const TAIL: Device = Device::Nfet01v8Lvt;
/// Fingers of each pair device in each row. An even count ends every row on the
/// tail strip, so no end dummy ties to a drain.
pub const PAIR_FINGERS: [u32; 4] = [2, 4, 6, 8];
/// Fingers of a load unit, and of a unit of the tail mirror.
pub const LOAD_FINGERS: [u32; 2] = [1, 2];
pub const TAIL_FINGERS: [u32; 2] = [1, 2];
/// Tail mirror ratios as input and output units, the tail carrying 20 uA times
/// output over input.
pub const RATIOS: [(u32, u32); 2] = [(1, 1), (4, 3)];
/// Steps of the pair's finger width and of the other fingers, nm.
pub const PAIR_STEP: i64 = 500;
pub const FINGER_STEP: i64 = 1_000;
/// Dummies at each end of every row.
pub const DUMMIES: u32 = 1;
/// A predicted miss within this fraction of its bound may still hold in
/// simulation, and a smaller row is simulated only if all its misses are so near.
pub const NEAR: f64 = 0.05;
/// Most candidates simulated in one sizing.
pub const SIMULATION_LIMIT: usize = 12;

/// A model bin of the kit's continuous models, lengths in um.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bin {
    pub l: (f64, f64),
    pub w: (f64, f64),
}

impl Bin {
    pub fn holds(&self, w: f64, l: f64) -> bool {
        let inside = |(low, high): (f64, f64), value: f64| {
            value >= low * (1.0 - 1e-9) && value < high * (1.0 - 1e-9)
        };
        inside(self.l, l) && inside(self.w, w)
    }
}

/// The bins of `device` in the kit's continuous models.
pub fn bins(models: &str, device: Device) -> Result<Vec<Bin>, String> {
    let model = device.model();
    let lines = subcircuit_lines(models, device)?;
    let mut found = Vec::new();
    let mut current: Option<[Option<f64>; 4]> = None;
    let keys = ["lmin", "lmax", "wmin", "wmax"];
    let mut close = |current: &mut Option<[Option<f64>; 4]>| -> Result<(), String> {
        if let Some(values) = current.take() {
            match values {
                [Some(l0), Some(l1), Some(w0), Some(w1)] => found.push(Bin {
                    l: (l0 * 1e6, l1 * 1e6),
                    w: (w0 * 1e6, w1 * 1e6),
                }),
                _ => return Err(format!("{model}: a bin gives no lmin, lmax, wmin or wmax")),
            }
        }
        Ok(())
    };
    for line in lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.first() == Some(&".model") {
            close(&mut current)?;
            current = Some([None; 4]);
            continue;
        }
        let Some(values) = current.as_mut() else {
            continue;
        };
        for at in 0..words.len() {
            let Some(slot) = keys.iter().position(|k| words[at].eq_ignore_ascii_case(k)) else {
                continue;
            };
            if values[slot].is_some() {
                continue;
            }
            let text = match (words.get(at + 1), words.get(at + 2)) {
                (Some(&"="), Some(text)) => *text,
                _ => {
                    return Err(format!(
                        "{model}: `{}` gives no value of {}",
                        line.trim(),
                        keys[slot]
                    ))
                }
            };
            let value: f64 = text
                .parse()
                .map_err(|_| format!("{model}: {} = {text} is not a number", keys[slot]))?;
            values[slot] = Some(value);
        }
    }
    close(&mut current)?;
    if found.is_empty() {
        return Err(format!("{model}: no model bin"));
    }
    Ok(found)
}

/// The bin that the noise fit measured `device` in at length `l`.
pub fn fitted_bin(bins: &[Bin], device: Device, fit_width: f64, l: f64) -> Result<Bin, String> {
    bins.iter()
        .copied()
        .find(|bin| bin.holds(fit_width, l))
        .ok_or_else(|| {
            format!(
                "{}: no model bin holds the fit's W of {fit_width} um at L = {l} um",
                device.model()
            )
        })
}

/// Fails unless every finger of the block lies in the model bin the noise fit
/// measured at its length. Returns the greatest least W of those bins, um.
pub fn check_bins(ota: &Ota, models: &str, fit_width: f64) -> Result<f64, String> {
    let parts = [
        ("pair", ota.pair.device, ota.pair.w, ota.pair.l),
        ("load", ota.load.device, ota.load.w, ota.load.l),
        ("tail", ota.tail.device, ota.tail.w, ota.tail.l),
    ];
    let mut least = 0.0f64;
    for (part, device, w, l) in parts {
        let (w, l) = (w as f64 / 1000.0, l as f64 / 1000.0);
        let bin = fitted_bin(&bins(models, device)?, device, fit_width, l)?;
        least = least.max(bin.w.0);
        if !bin.holds(w, l) {
            return Err(format!(
                "the {part}'s fingers of W {w} um at L {l} um lie outside the model bin of the noise fit \
                 (W from {} to {} um at that L), so the fit must first be extended to that bin",
                bin.w.0, bin.w.1
            ));
        }
    }
    Ok(least)
}

/// Finger widths in nm from the bin's least W up to `most`, in `step`.
fn widths(bin: &Bin, most: i64, step: i64) -> Vec<i64> {
    let first = ((bin.w.0 * 1000.0).round() as i64 + step - 1) / step * step;
    let last = most.min((bin.w.1 * 1000.0).round() as i64 - 1);
    (first..=last).step_by(step as usize).collect()
}

/// Pairs, loads and tail mirrors.
pub type Parts = (Vec<PairArray>, Vec<Mirror>, Vec<Mirror>);

/// Every drawable part at the given lengths: pairs with an even finger count per
/// row, 1:1 loads and tail mirrors of the drawable ratios, all with fingers in the
/// fit's bins.
pub fn parts(models: &str, lengths: &[f64], fit_width: f64) -> Result<Parts, String> {
    let nm = |um: f64| (um * 1000.0).round() as i64;
    let (mut pairs, mut loads, mut tails) = (Vec::new(), Vec::new(), Vec::new());
    for &l in lengths {
        let bin = |device| -> Result<Bin, String> {
            fitted_bin(&bins(models, device)?, device, fit_width, l)
        };
        for w in widths(&bin(PAIR)?, W_MAX, PAIR_STEP) {
            for fingers in PAIR_FINGERS {
                pairs.push(PairArray {
                    device: PAIR,
                    w,
                    l: nm(l),
                    fingers,
                    dummies: DUMMIES,
                    dummy_diffusion: crate::prim::pair::DummyDiffusion::Shared,
                });
            }
        }
        for w in widths(&bin(LOAD)?, W_MAX, FINGER_STEP) {
            for fingers in LOAD_FINGERS {
                loads.push(Mirror {
                    device: LOAD,
                    w,
                    l: nm(l),
                    input: 1,
                    output: 1,
                    fingers,
                    dummies: DUMMIES,
                });
            }
        }
        for w in widths(&bin(TAIL)?, W_MAX, FINGER_STEP) {
            for fingers in TAIL_FINGERS {
                for (input, output) in RATIOS {
                    tails.push(Mirror {
                        device: TAIL,
                        w,
                        l: nm(l),
                        input,
                        output,
                        fingers,
                        dummies: DUMMIES,
                    });
                }
            }
        }
    }
    Ok((pairs, loads, tails))
}

/// How a condition of the tables is judged.
pub fn table_kind(name: &str) -> Kind {
    if name.ends_with("_hot") {
        Kind::Hot
    } else if name.ends_with("_cold") {
        Kind::Cold
    } else {
        Kind::Corner
    }
}

/// The predicted figures of a candidate over every condition of the tables.
#[derive(Clone, Debug)]
pub struct Predicted {
    pub ota: Ota,
    pub area: f64,
    pub conditions: Vec<Prediction>,
    pub misses: Vec<Miss>,
}

impl Predicted {
    pub fn judged(prediction: &Prediction) -> Judged {
        Judged {
            noise_1k: prediction.noise[0],
            noise_1m: prediction.noise[1],
            rms: prediction.rms,
            gain_db: prediction.gain_db,
            ugf: prediction.ugf_drawn,
            supply: prediction.supply_current,
            headroom: prediction.headroom,
        }
    }

    pub fn new(ota: Ota, conditions: Vec<Prediction>, budget: &Budget) -> Predicted {
        let misses = conditions
            .iter()
            .flat_map(|p| budget.misses(&Self::judged(p), &p.condition, table_kind(&p.condition)))
            .collect();
        Predicted {
            area: Sizes::of(&ota).gate_area(),
            ota,
            conditions,
            misses,
        }
    }

    pub fn holds(&self) -> bool {
        self.misses.is_empty()
    }

    /// Whether every predicted miss lies within `NEAR` of its bound, so that the
    /// simulation might still hold.
    pub fn near(&self) -> bool {
        self.misses
            .iter()
            .all(|miss| (miss.value / miss.bound - 1.0).abs() <= NEAR)
    }

    /// The worst value of a figure over the conditions of `kinds`: the greatest
    /// where `greatest`, else the least.
    pub fn worst(
        &self,
        kinds: &[Kind],
        figure: impl Fn(&Prediction) -> f64,
        greatest: bool,
    ) -> f64 {
        worst(
            self.conditions
                .iter()
                .filter(|p| kinds.contains(&table_kind(&p.condition)))
                .map(figure),
            greatest,
        )
    }

    pub fn at(&self, condition: &str) -> Option<&Prediction> {
        self.conditions.iter().find(|p| &*p.condition == condition)
    }
}

/// The greatest or the least of some values, NaN where there are none or one is NaN.
pub fn worst(values: impl Iterator<Item = f64>, greatest: bool) -> f64 {
    let mut found: Option<f64> = None;
    for value in values {
        if value.is_nan() {
            return f64::NAN;
        }
        found = Some(match found {
            None => value,
            Some(best) if greatest => best.max(value),
            Some(best) => best.min(value),
        });
    }
    found.unwrap_or(f64::NAN)
}

/// The better of two candidates for a row of the trade table: one that holds
/// every predicted row over one that does not, then fewer misses, then the
/// smaller gate area, then the smaller sizes, so that the choice never depends on
/// the order of the search.
pub fn better(a: &Predicted, b: &Predicted) -> bool {
    ranks_before(
        (a.misses.len(), a.area, &a.ota),
        (b.misses.len(), b.area, &b.ota),
    )
}

/// Whether a candidate of this many misses, area and sizes ranks before another.
fn ranks_before(a: (usize, f64, &Ota), b: (usize, f64, &Ota)) -> bool {
    if a.0 != b.0 {
        return a.0 < b.0;
    }
    if a.1 != b.1 {
        return a.1 < b.1;
    }
    sizes_key(a.2) < sizes_key(b.2)
}

fn sizes_key(ota: &Ota) -> [i64; 12] {
    let mirror = |m: &Mirror| [m.w, m.l, m.fingers as i64, m.input as i64];
    let [a, b, c, d] = mirror(&ota.load);
    let [e, f, g, h] = mirror(&ota.tail);
    [
        ota.pair.w * ota.pair.fingers as i64,
        ota.pair.l,
        ota.pair.w,
        a,
        b,
        c,
        d,
        e,
        f,
        g,
        h,
        ota.tail.output as i64,
    ]
}

/// A row of the trade table: one pair and one tail ratio, with the best load and
/// tail for them that the block can draw.
#[derive(Clone, Debug)]
pub struct Row {
    pub pair: PairArray,
    pub ratio: (u32, u32),
    pub best: Predicted,
    /// The next best candidates, best first.
    pub others: Vec<Predicted>,
    /// Why no kept candidate of the row can be drawn.
    pub undrawable: Option<String>,
    /// Whether the best is known to be drawable, or `undrawable` says why not.
    pub settled: bool,
}

/// Candidates kept for each row, in case the best cannot be drawn.
pub const KEPT: usize = 12;

impl Row {
    /// Whether a candidate of this many predicted misses, area and sizes would be
    /// kept.
    fn admits(&self, misses: usize, area: f64, ota: &Ota) -> bool {
        if self.others.len() + 1 < KEPT {
            return true;
        }
        let last = self.others.last().unwrap_or(&self.best);
        ranks_before(
            (misses, area, ota),
            (last.misses.len(), last.area, &last.ota),
        )
    }

    fn offer(&mut self, candidate: Predicted) {
        let mut list = std::mem::take(&mut self.others);
        list.insert(0, self.best.clone());
        let at = list
            .iter()
            .position(|kept| better(&candidate, kept))
            .unwrap_or(list.len());
        if at < KEPT {
            list.insert(at, candidate);
            list.truncate(KEPT);
        }
        self.best = list.remove(0);
        self.others = list;
    }

    /// Takes the first kept candidate that the block can draw as the row's best.
    pub fn settle(&mut self) {
        if self.settled {
            return;
        }
        self.settled = true;
        let mut list = std::mem::take(&mut self.others);
        list.insert(0, self.best.clone());
        let mut first = None;
        for index in 0..list.len() {
            match drawable(&list[index].ota) {
                Ok(_) => {
                    self.best = list.remove(index);
                    self.others = list;
                    return;
                }
                Err(e) => {
                    first.get_or_insert(e);
                }
            }
        }
        self.best = list.remove(0);
        self.others = list;
        self.undrawable = first.map(|e| format!("{UNDRAWABLE}{e}"));
    }
}

/// Predicts every candidate at every condition of the tables and keeps the best
/// for each pair and ratio, `jobs` pairs at a time. Returns the rows in order of
/// gate area, each settled on a candidate the block can draw, and how many
/// candidates ran outside the fit or the tables.
pub fn search(index: &Index, budget: &Budget, parts: &Parts, jobs: usize) -> (Vec<Row>, usize) {
    let (pairs, loads, tails) = parts;
    let conditions: Vec<&str> = index.conditions().collect();
    let biases: Vec<Option<Vec<Bias>>> = tails
        .iter()
        .map(|tail| {
            conditions
                .iter()
                .map(|condition| index.bias(tail, condition))
                .collect::<Result<Vec<_>, _>>()
                .ok()
        })
        .collect();
    let results = spice::each(pairs, jobs, |pair| {
        let mut rows: Vec<Row> = Vec::new();
        let mut outside = 0;
        for (tail, biases) in tails.iter().zip(&biases) {
            let states: Option<Vec<_>> = biases.as_ref().and_then(|biases| {
                biases
                    .iter()
                    .map(|bias| index.tail_state(pair, bias).ok())
                    .collect()
            });
            let Some(states) = states else {
                outside += loads.len();
                continue;
            };
            for load in loads {
                let ota = Ota {
                    pair: *pair,
                    load: *load,
                    tail: *tail,
                };
                let predictions: Result<Vec<Prediction>, String> = states
                    .iter()
                    .map(|state| index.complete(&ota, state))
                    .collect();
                let Ok(predictions) = predictions else {
                    outside += 1;
                    continue;
                };
                let ratio = (tail.input, tail.output);
                let row = rows.iter().position(|row| row.ratio == ratio);
                let misses: usize = predictions
                    .iter()
                    .map(|p| {
                        budget.count(
                            &Predicted::judged(p),
                            &p.condition,
                            table_kind(&p.condition),
                        )
                    })
                    .sum();
                let area = Sizes::of(&ota).gate_area();
                if let Some(row) = row.map(|at| &rows[at]) {
                    if !row.admits(misses, area, &ota) {
                        continue;
                    }
                }
                let candidate = Predicted::new(ota, predictions, budget);
                match row {
                    Some(at) => rows[at].offer(candidate),
                    None => rows.push(Row {
                        pair: *pair,
                        ratio,
                        best: candidate,
                        others: Vec::new(),
                        undrawable: None,
                        settled: false,
                    }),
                }
            }
        }
        // only a row near its bounds can be walked, and the shown rows settle later
        for row in rows.iter_mut().filter(|row| row.best.near()) {
            row.settle();
        }
        (rows, outside)
    });
    let mut rows = Vec::new();
    let mut outside = 0;
    for (found, count) in results {
        rows.extend(found);
        outside += count;
    }
    rows.sort_by(|a, b| {
        a.best
            .area
            .total_cmp(&b.best.area)
            .then_with(|| sizes_key(&a.best.ota).cmp(&sizes_key(&b.best.ota)))
    });
    (rows, outside)
}

/// What the simulation of one candidate gives at every condition of the
/// specification and every crossing.
#[derive(Clone, Debug)]
pub struct Simulation {
    pub ota: Ota,
    pub figures: Vec<Simulated>,
    /// The 1 kHz split at tt_1v20, where that condition ran.
    pub split: Option<Split>,
    pub misses: Vec<Miss>,
    /// Whether every condition ran, which a candidate that misses at the hot
    /// crossing does not.
    pub complete: bool,
}

impl Simulation {
    pub fn holds(&self) -> bool {
        self.misses.is_empty()
    }

    pub fn at(&self, condition: &str) -> Option<&Simulated> {
        self.figures.iter().find(|f| f.condition == condition)
    }
}

/// The conditions every candidate is simulated at: the corners of the limits and
/// the six crossings.
pub fn conditions(limits: &Limits) -> Vec<Condition> {
    let mut all: Vec<Condition> = limits
        .corner
        .iter()
        .map(|corner| {
            Condition::new(
                &corner.name,
                &corner.process,
                Passives::Nominal,
                corner.vdd,
                corner.temp,
                Kind::Corner,
            )
        })
        .collect();
    all.extend(crossings());
    all
}

/// Whether the block can draw a candidate, or why not.
pub fn drawable(ota: &Ota) -> Result<(), String> {
    ota.check().map_err(|(part, e)| match part {
        "" => e.message,
        part => format!("{part}.{}: {}", e.field, e.message),
    })
}

/// The schematic netlist of a candidate, as `wairn build` writes it for the cell.
pub fn netlist(ota: &Ota) -> Result<String, String> {
    drawable(ota)?;
    let mut cell = ota.assemble(NAME)?.cell;
    cell.source = PathBuf::from("cells")
        .join(format!("{NAME}.toml"))
        .display()
        .to_string();
    Ok(cell.to_spice())
}

/// The share of the schematic's unity-gain frequency that is left with the drawn
/// drain capacitance, the least over the conditions of the tables.
pub fn drawn_share(predicted: &Predicted) -> f64 {
    worst(
        predicted.conditions.iter().map(|p| p.ugf_drawn / p.ugf),
        false,
    )
}

/// Runs the candidate at every condition, one run per library in `out`, and
/// judges it. The libraries that hold the hot crossing run first, and a candidate
/// that misses a row there is not run at the other conditions. The unity-gain
/// frequency is judged after the drawn drain capacitance that the schematic lacks.
pub fn simulate(
    predicted: &Predicted,
    conditions: &[Condition],
    budget: &Budget,
    library: &Path,
    out: &Path,
    jobs: usize,
) -> Result<Simulation, String> {
    let ota = predicted.ota;
    let text = netlist(&ota).map_err(|e| format!("{UNDRAWABLE}{e}"))?;
    let folder = out.join(label(&ota));
    let share = drawn_share(predicted);
    let (hot, rest): (Vec<_>, Vec<_>) = groups(conditions)
        .into_iter()
        .partition(|batch| batch.iter().any(|c| c.kind == Kind::Hot));
    let mut figures: Vec<Simulated> = Vec::new();
    let mut split = None;
    for stage in [hot, rest] {
        let results = spice::each(&stage, jobs, |batch| {
            let name = format!("{}_{}", batch[0].process, batch[0].passives.word());
            let at_split = batch.iter().any(|c| c.name == "tt_1v20");
            let mut ordered = batch.clone();
            if at_split {
                ordered.sort_by_key(|c| c.name != "tt_1v20");
            }
            simulate::run(&folder.join(name), library, &text, NAME, &ordered, at_split)
        });
        for result in results {
            let (found, part) = result?;
            figures.extend(found);
            split = split.or(part);
        }
        let simulation = judge(ota, conditions, &figures, split, budget, share);
        if !simulation.holds() || simulation.complete {
            return Ok(simulation);
        }
    }
    Err("the simulation ran no condition".to_string())
}

/// The figures a simulated condition is judged on. The unity-gain frequency is
/// taken after the share that the drawn drain capacitance leaves of it.
pub fn judged(simulated: &Simulated, share: f64) -> Judged {
    Judged {
        noise_1k: simulated.noise[0],
        noise_1m: simulated.noise[1],
        rms: simulated.rms,
        gain_db: simulated.gain_db,
        ugf: simulated.ugf * share,
        supply: simulated.supply_current,
        headroom: simulated.x - simulated.tail,
    }
}

/// The figures found so far, in the order of the conditions, and the rows they miss.
fn judge(
    ota: Ota,
    conditions: &[Condition],
    figures: &[Simulated],
    split: Option<Split>,
    budget: &Budget,
    share: f64,
) -> Simulation {
    let mut misses = Vec::new();
    let mut ordered = Vec::new();
    for condition in conditions {
        let Some(simulated) = figures.iter().find(|f| f.condition == condition.name) else {
            continue;
        };
        misses.extend(budget.misses(&judged(simulated, share), &condition.name, condition.kind));
        ordered.push(simulated.clone());
    }
    Simulation {
        ota,
        complete: ordered.len() == conditions.len() && split.is_some(),
        figures: ordered,
        split,
        misses,
    }
}

/// A short name of a candidate's sizes, for its run folder.
pub fn label(ota: &Ota) -> String {
    let s = Sizes::of(ota);
    let number = |v: f64| format!("{v}").replace('.', "p");
    format!(
        "p{}x{}_f{}_l{}x{}_t{}x{}_{}to{}",
        number(s.pair[0]),
        number(s.pair[1]),
        ota.pair.fingers,
        number(s.load[0]),
        number(s.load[1]),
        number(s.tail[0] / ota.tail.input as f64),
        number(s.tail[2]),
        ota.tail.input,
        ota.tail.output
    )
}

/// The outcome of the walk over the trade table.
#[derive(Debug)]
pub struct Chosen {
    /// Index in the rows of the point written.
    pub written: usize,
    /// Every simulated row by index, and the rows that could not be drawn.
    pub simulated: BTreeMap<usize, Simulation>,
    pub undrawable: BTreeMap<usize, String>,
}

/// Walks the rows in order of gate area. From the smallest row that holds every
/// predicted row it simulates upward until a row holds every simulated row, then
/// downward while the next smaller row that is predicted near its bounds holds
/// too, and last simulates the neighbours of the point found: the next larger row
/// near its bounds and the same pair at the other ratio.
pub fn choose(
    rows: &[Row],
    mut simulate_row: impl FnMut(&Row) -> Result<Simulation, String>,
) -> Result<Chosen, String> {
    let mut chosen = Chosen {
        written: 0,
        simulated: BTreeMap::new(),
        undrawable: BTreeMap::new(),
    };
    let mut holds = |index: usize, chosen: &mut Chosen| -> Result<Option<bool>, String> {
        if let Some(simulation) = chosen.simulated.get(&index) {
            return Ok(Some(simulation.holds()));
        }
        if chosen.undrawable.contains_key(&index) {
            return Ok(None);
        }
        if let Some(reason) = &rows[index].undrawable {
            chosen.undrawable.insert(index, reason.clone());
            return Ok(None);
        }
        if chosen.simulated.len() >= SIMULATION_LIMIT {
            return Err(format!(
                "{SIMULATION_LIMIT} candidates were simulated and the walk has not ended:\n{}",
                simulated_misses(rows, chosen)
            ));
        }
        match simulate_row(&rows[index]) {
            Ok(simulation) => {
                let holds = simulation.holds();
                chosen.simulated.insert(index, simulation);
                Ok(Some(holds))
            }
            Err(e) if e.starts_with(UNDRAWABLE) => {
                chosen.undrawable.insert(index, e);
                Ok(None)
            }
            Err(e) => Err(e),
        }
    };

    // upward from the smallest predicted point
    let start = rows
        .iter()
        .position(|row| row.best.holds())
        .ok_or("no candidate holds every predicted row")?;
    let mut found = None;
    for index in (start..rows.len()).filter(|&i| rows[i].best.holds()) {
        if holds(index, &mut chosen)? == Some(true) {
            found = Some(index);
            break;
        }
    }
    let mut written = found.ok_or_else(|| {
        format!(
            "no predicted point holds every simulated row:\n{}",
            simulated_misses(rows, &chosen)
        )
    })?;

    // downward while a smaller row near its bounds holds
    let mut below = written;
    while below > 0 {
        below -= 1;
        if !rows[below].best.near() {
            continue;
        }
        match holds(below, &mut chosen)? {
            Some(true) => written = below,
            Some(false) => break,
            None => continue,
        }
    }

    // neighbours
    let row = &rows[written];
    let larger =
        (written + 1..rows.len()).find(|&i| rows[i].best.near() && rows[i].undrawable.is_none());
    let other = rows
        .iter()
        .position(|r| r.pair == row.pair && r.ratio != row.ratio && r.undrawable.is_none());
    for index in [larger, other].into_iter().flatten() {
        if chosen.simulated.len() < SIMULATION_LIMIT {
            holds(index, &mut chosen)?;
        }
    }
    chosen.written = written;
    Ok(chosen)
}

/// A line for each simulated row with the rows it misses.
fn simulated_misses(rows: &[Row], chosen: &Chosen) -> String {
    let mut lines: Vec<String> = chosen
        .simulated
        .iter()
        .map(|(&index, simulation)| {
            let misses: Vec<String> = simulation.misses.iter().map(|m| m.to_string()).collect();
            format!("{}: {}", label(&rows[index].best.ota), misses.join("; "))
        })
        .collect();
    lines.extend(
        chosen
            .undrawable
            .iter()
            .map(|(&index, reason)| format!("{}: {reason}", label(&rows[index].best.ota))),
    );
    lines.join("\n")
}

/// The start of the error of a candidate that the block cannot draw.
pub const UNDRAWABLE: &str = "not drawable: ";

/// The cell file of the point written.
pub fn cell_file(ota: &Ota, command: &str) -> String {
    let um = crate::geom::nm_to_um_string;
    let table = |name: &str, device: Device, w: i64, l: i64, rest: String| {
        format!(
            "[ota.{name}]\ndevice = \"{}\"\nw = {}\nl = {}\n{rest}",
            device.model(),
            um(w),
            um(l)
        )
    };
    let mirror = |m: &Mirror| {
        format!(
            "ratio = [{}, {}]\nfingers = {}\ndummies = {}\n",
            m.input, m.output, m.fingers, m.dummies
        )
    };
    let pair = &ota.pair;
    format!(
        "# generated by {command} (make size-file) from models/noise_fit.toml, models/op_table.toml \
         and signoff/ota_ln.limits.toml; do not edit\n\
         {}\n{}\n{}",
        table(
            "pair",
            pair.device,
            pair.w,
            pair.l,
            format!("fingers = {}\ndummies = {}\n", pair.fingers, pair.dummies)
        ),
        table("load", ota.load.device, ota.load.w, ota.load.l, mirror(&ota.load)),
        table("tail", ota.tail.device, ota.tail.w, ota.tail.l, mirror(&ota.tail)),
    )
}

/// Where `wairn size` reads and writes.
pub struct Options {
    pub fit: PathBuf,
    pub table: PathBuf,
    pub limits: PathBuf,
    pub out: PathBuf,
    pub file: PathBuf,
    pub doc: Option<PathBuf>,
    pub jobs: usize,
    pub command: String,
}

/// Everything the sizing found, for the printout and the document.
pub struct Sizing {
    pub rows: Vec<Row>,
    pub outside: usize,
    pub candidates: usize,
    pub chosen: Chosen,
    pub budget: Budget,
    pub conditions: Vec<Condition>,
    /// The least finger width of the fit's model bins at the written lengths, um.
    pub least_width: f64,
}

impl Sizing {
    pub fn written(&self) -> &Row {
        &self.rows[self.chosen.written]
    }

    pub fn simulation(&self) -> &Simulation {
        &self.chosen.simulated[&self.chosen.written]
    }
}

/// Reads the fit, the tables and the limits, sizes the block, and writes the cell
/// file and the document. Nothing is written unless every step succeeds. Returns
/// what to print.
pub fn run(options: &Options) -> Result<String, String> {
    let fit: NoiseFit = read_fit(&options.fit)?;
    let table: Table = table::read(&options.table)?;
    let (limits, budget) = read_limits(&options.limits)?;
    spice::require()?;
    let library = spice::model_library()?;
    let read =
        |path: PathBuf| fs::read_to_string(&path).map_err(|e| format!("{}: {e}", path.display()));
    let models = read(continuous_models(&library))?;
    let global = read(global_parameters(&library))?;
    let fit_width = fit_width(&fit)?;

    let lengths = lengths(&fit, &table)?;
    let parts = parts(&models, &lengths, fit_width)?;
    let inputs = Inputs {
        fit: &fit,
        table: &table,
        mismatch: [
            mismatch(&global, PAIR.model())?,
            mismatch(&global, LOAD.model())?,
        ],
    };
    let index = Index::new(&inputs)?;
    let (rows, outside) = search(&index, &budget, &parts, options.jobs);
    let candidates = parts.0.len() * parts.1.len() * parts.2.len();

    fs::create_dir_all(&options.out).map_err(|e| format!("{}: {e}", options.out.display()))?;
    let conditions = conditions(&limits);
    let chosen = choose(&rows, |row| {
        simulate(
            &row.best,
            &conditions,
            &budget,
            &library,
            &options.out,
            options.jobs,
        )
    })?;
    let mut sizing = Sizing {
        rows,
        outside,
        candidates,
        chosen,
        budget,
        conditions,
        least_width: 0.0,
    };

    // the rows the document shows must be drawable too
    let shown = crate::noise::sizing_doc::shown(&sizing);
    let settled = spice::each(&shown, options.jobs, |&index| {
        let mut row = sizing.rows[index].clone();
        row.settle();
        row
    });
    for (index, row) in shown.into_iter().zip(settled) {
        sizing.rows[index] = row;
    }

    // the cell file must read back as the point written
    let ota = sizing.written().best.ota;
    sizing.least_width = check_bins(&ota, &models, fit_width)?;
    let text = cell_file(&ota, &options.command);
    let file = options.file.display().to_string();
    let spec = parse_cell(NAME, &file, &text).map_err(|e| e.to_string())?;
    if spec.primitive != crate::params::Primitive::Ota(ota) {
        return Err(format!("{file} does not read back as the point written"));
    }
    let doc = options
        .doc
        .as_ref()
        .map(|_| crate::noise::sizing_doc::document(&sizing, &options.command));
    fs::write(&options.file, &text).map_err(|e| format!("{file}: {e}"))?;
    if let (Some(path), Some(doc)) = (&options.doc, doc) {
        fs::write(path, doc?).map_err(|e| format!("{}: {e}", path.display()))?;
    }
    Ok(crate::noise::sizing_doc::printout(&sizing, &file))
}

/// The W of every transistor of the noise fit, which must be one width.
pub fn fit_width(fit: &NoiseFit) -> Result<f64, String> {
    let first = fit.point.first().ok_or("the noise fit has no points")?.w;
    if fit.point.iter().any(|p| (p.w - first).abs() > 1e-9) {
        return Err("the noise fit's points are not all of one width".to_string());
    }
    Ok(first)
}

/// The lengths that both the fit and the tables hold for every device of the block.
pub fn lengths(fit: &NoiseFit, table: &Table) -> Result<Vec<f64>, String> {
    let mut lengths: Option<Vec<f64>> = None;
    for device in [PAIR, LOAD, TAIL] {
        let fitted = &fit
            .device(device.model())
            .ok_or_else(|| format!("the noise fit has no device {}", device.model()))?
            .lengths;
        let held: Vec<f64> = fitted
            .iter()
            .copied()
            .filter(|&l| {
                table
                    .curves
                    .iter()
                    .any(|c| c.model == device.model() && (c.l - l).abs() < 1e-9)
            })
            .collect();
        lengths = Some(match lengths {
            None => held,
            Some(before) => before
                .into_iter()
                .filter(|l| held.iter().any(|h| (h - l).abs() < 1e-9))
                .collect(),
        });
    }
    let lengths = lengths.unwrap_or_default();
    if lengths.is_empty() {
        return Err(
            "the noise fit and the tables share no length of the block's devices".to_string(),
        );
    }
    Ok(lengths)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::noise::budget::Miss;

    fn kit_models() -> String {
        let library = spice::model_library().unwrap();
        fs::read_to_string(continuous_models(&library)).unwrap()
    }

    fn ota(pair_w: i64, ratio: (u32, u32)) -> Ota {
        let mirror = |device, w, l, (input, output): (u32, u32)| Mirror {
            device,
            w,
            l,
            input,
            output,
            fingers: 1,
            dummies: 1,
        };
        Ota {
            pair: PairArray {
                device: PAIR,
                w: pair_w,
                l: 4_000,
                fingers: 4,
                dummies: 1,
                dummy_diffusion: crate::prim::pair::DummyDiffusion::Shared,
            },
            load: mirror(LOAD, 10_000, 2_000, (1, 1)),
            tail: mirror(TAIL, 10_000, 1_000, ratio),
        }
    }

    fn miss(row: &'static str) -> Miss {
        Miss {
            row,
            condition: "fs_1v14_hot".to_string(),
            value: 0.51,
            bound: 0.5,
        }
    }

    fn predicted(ota: Ota, area: f64, misses: Vec<Miss>) -> Predicted {
        Predicted {
            ota,
            area,
            conditions: Vec::new(),
            misses,
        }
    }

    #[test]
    fn the_lvt_bins_start_at_seven_micrometres() {
        let models = kit_models();
        for device in [PAIR, LOAD] {
            let bins = bins(&models, device).unwrap();
            for l in [0.35, 0.5, 1.0, 2.0, 4.0] {
                let bin = fitted_bin(&bins, device, 10.0, l).unwrap();
                assert!((bin.w.0 - 7.0).abs() < 1e-9, "{device:?} {l} {bin:?}");
                assert!(bin.holds(7.0, l) && bin.holds(10.0, l) && !bin.holds(6.995, l));
            }
        }
        assert!(bins(&models, Device::Nfet01v8Lvt).unwrap().len() > 10);
    }

    #[test]
    fn garbled_bins_fail() {
        let text = ".subckt sky130_fd_pr__nfet_01v8_lvt d g s b\n\
                    .model one.1 nmos\n+ lmin = 4E-6 lmax = 8E-6 wmin = 7E-6\n+ wmax = 1.01E-3\n\
                    .ends\n";
        assert_eq!(bins(text, PAIR).unwrap().len(), 1);
        assert!(bins(&text.replace("wmin = 7E-6", "wmin = x"), PAIR).is_err());
        assert!(bins(&text.replace("+ wmax = 1.01E-3\n", ""), PAIR).is_err());
        assert!(bins(&text.replace("wmin = 7E-6", "wmin 7E-6"), PAIR).is_err());
        assert!(bins(text, LOAD).is_err());
        let none = ".subckt sky130_fd_pr__nfet_01v8_lvt d g s b\n.ends\n";
        assert!(bins(none, PAIR).is_err());
    }

    #[test]
    fn a_finger_outside_the_fitted_bin_fails() {
        let models = kit_models();
        assert_eq!(check_bins(&ota(9_000, (1, 1)), &models, 10.0), Ok(7.0));
        assert!(check_bins(&ota(7_000, (1, 1)), &models, 10.0).is_ok());
        let error = check_bins(&ota(6_995, (1, 1)), &models, 10.0).unwrap_err();
        assert!(
            error.contains("the pair's fingers of W 6.995 um"),
            "{error}"
        );
        assert!(error.contains("extended"), "{error}");
        let mut narrow = ota(9_000, (1, 1));
        narrow.load.w = 5_000;
        let error = check_bins(&narrow, &models, 10.0).unwrap_err();
        assert!(error.contains("the load's fingers of W 5 um"), "{error}");
    }

    #[test]
    fn only_drawable_parts_are_offered() {
        let (pairs, loads, tails) = parts(&kit_models(), &[2.0, 4.0], 10.0).unwrap();
        assert!(pairs
            .iter()
            .all(|p| p.fingers % 2 == 0 && p.w >= 7_000 && p.w <= W_MAX));
        assert_eq!(pairs.len(), 2 * 4 * 7);
        assert!(loads
            .iter()
            .all(|m| (m.input, m.output) == (1, 1) && m.w >= 7_000));
        assert!(tails.iter().all(|m| RATIOS.contains(&(m.input, m.output))));
        assert!(tails
            .iter()
            .all(|m| m.input <= crate::prim::mirror::INPUT_MAX
                && m.output <= crate::prim::mirror::OUTPUT_MAX));
        for part in pairs
            .iter()
            .map(|p| p.check())
            .chain(loads.iter().chain(&tails).map(|m| m.check()))
        {
            assert!(part.is_ok(), "{part:?}");
        }
    }

    #[test]
    fn worst_picks_either_end_in_any_order() {
        assert_eq!(worst([1.0, 3.0, 2.0].into_iter(), true), 3.0);
        assert_eq!(worst([3.0, 1.0, 2.0].into_iter(), true), 3.0);
        assert_eq!(worst([1.0, 3.0, 2.0].into_iter(), false), 1.0);
        assert_eq!(worst([2.0, 3.0, 1.0].into_iter(), false), 1.0);
        assert!(worst([1.0, f64::NAN].into_iter(), true).is_nan());
        assert!(worst(std::iter::empty(), false).is_nan());
    }

    #[test]
    fn the_better_candidate_holds_then_is_smaller() {
        let small = predicted(ota(7_000, (1, 1)), 500.0, vec![]);
        let large = predicted(ota(9_000, (1, 1)), 600.0, vec![]);
        let missing = predicted(ota(7_500, (1, 1)), 400.0, vec![miss("gain")]);
        assert!(better(&small, &large) && !better(&large, &small));
        assert!(better(&large, &missing) && !better(&missing, &large));
        let same = predicted(ota(8_000, (1, 1)), 500.0, vec![]);
        assert!(better(&small, &same) != better(&same, &small));
    }

    fn row_of(best: Predicted) -> Row {
        Row {
            pair: best.ota.pair,
            ratio: (best.ota.tail.input, best.ota.tail.output),
            best,
            others: Vec::new(),
            undrawable: None,
            settled: false,
        }
    }

    fn rows(plan: &[(f64, bool)]) -> Vec<Row> {
        plan.iter()
            .enumerate()
            .map(|(index, &(area, holds))| {
                let ota = ota(7_000 + 500 * index as i64, (1, 1));
                row_of(predicted(
                    ota,
                    area,
                    if holds {
                        vec![]
                    } else {
                        vec![miss("noise_1m")]
                    },
                ))
            })
            .collect()
    }

    fn simulation(ota: Ota, holds: bool) -> Simulation {
        Simulation {
            ota,
            figures: Vec::new(),
            split: Some(Split { rows: [0.0; 7] }),
            misses: if holds { vec![] } else { vec![miss("gain")] },
            complete: true,
        }
    }

    #[test]
    fn the_walk_goes_up_then_down() {
        // predicted: -, +, +, +, + ; simulated holds from the third
        let rows = rows(&[
            (400.0, false),
            (450.0, true),
            (500.0, true),
            (550.0, true),
            (600.0, true),
        ]);
        let passes = [false, false, true, true, true];
        let mut order = Vec::new();
        let chosen = choose(&rows, |row| {
            let index = rows.iter().position(|r| r.pair == row.pair).unwrap();
            order.push(index);
            Ok(simulation(row.best.ota, passes[index]))
        })
        .unwrap();
        assert_eq!(chosen.written, 2);
        assert_eq!(order, [1, 2, 3]);

        // a smaller row predicted to miss that holds in simulation is taken
        let passes = [true, true, true, false, false];
        let mut order = Vec::new();
        let chosen = choose(&rows, |row| {
            let index = rows.iter().position(|r| r.pair == row.pair).unwrap();
            order.push(index);
            Ok(simulation(row.best.ota, passes[index]))
        })
        .unwrap();
        assert_eq!(chosen.written, 0);
        assert_eq!(order, [1, 0]);
    }

    #[test]
    fn far_rows_are_not_simulated_on_the_way_down() {
        // row 1 misses by 20% and row 0 by 100%, so neither is simulated
        let mut rows = rows(&[(400.0, false), (420.0, false), (450.0, true)]);
        rows[0].best.misses[0].value = 1.0;
        rows[1].best.misses[0].value = 0.6;
        let mut order = Vec::new();
        let chosen = choose(&rows, |row| {
            let index = rows.iter().position(|r| r.pair == row.pair).unwrap();
            order.push(index);
            Ok(simulation(row.best.ota, true))
        })
        .unwrap();
        assert_eq!(order, [2]);
        assert_eq!(chosen.written, 2);

        // a row within 5% below is simulated, and the far one between is passed over
        rows[0].best.misses[0].value = 0.52;
        let mut order = Vec::new();
        let chosen = choose(&rows, |row| {
            let index = rows.iter().position(|r| r.pair == row.pair).unwrap();
            order.push(index);
            Ok(simulation(row.best.ota, true))
        })
        .unwrap();
        assert_eq!(order, [2, 0]);
        assert_eq!(chosen.written, 0);
    }

    #[test]
    fn undrawable_rows_are_passed_over() {
        let rows = rows(&[(400.0, true), (450.0, true), (500.0, true)]);
        let chosen = choose(&rows, |row| {
            if row.pair.w == 7_000 {
                return Err(format!("{UNDRAWABLE}no place on port in of load"));
            }
            Ok(simulation(row.best.ota, true))
        })
        .unwrap();
        assert_eq!(chosen.written, 1);
        assert!(chosen.undrawable.contains_key(&0));
    }

    #[test]
    fn the_walk_fails_without_a_point() {
        let none = rows(&[(400.0, false), (450.0, false)]);
        assert!(choose(&none, |row| Ok(simulation(row.best.ota, true))).is_err());
        let all = rows(&[(400.0, true); 12]);
        let error = choose(&all, |row| Ok(simulation(row.best.ota, false))).unwrap_err();
        assert!(error.contains("simulated"), "{error}");
        let failing = rows(&[(400.0, true)]);
        assert!(choose(&failing, |_| Err("ngspice: exit status 1".to_string())).is_err());
    }

    #[test]
    fn the_simulated_netlist_is_the_one_wairn_build_writes() {
        let spec = crate::params::read_cell(Path::new("cells/ota_ln.toml")).unwrap();
        let crate::params::Primitive::Ota(ota) = spec.primitive else {
            panic!("cells/ota_ln.toml holds no [ota] table")
        };
        assert_eq!(spec.draw().to_spice(), netlist(&ota).unwrap());
        // the committed point is drawable, in the fit's bins and of a drawable ratio
        assert_eq!(ota.pair.fingers % 2, 0);
        assert!(RATIOS.contains(&(ota.tail.input, ota.tail.output)));
        assert!(check_bins(&ota, &kit_models(), 10.0).is_ok());
        assert!(drawable(&ota).is_ok());
    }

    #[test]
    fn a_row_settles_on_its_first_drawable_candidate() {
        let narrow = crate::block::ota::unroutable();
        assert!(drawable(&narrow).is_err());
        let wide = ota(9_000, (1, 1));
        let mut row = row_of(predicted(narrow, 600.0, vec![]));
        row.offer(predicted(wide, 620.0, vec![]));
        assert_eq!(row.best.ota, narrow);
        row.settle();
        assert_eq!(row.best.ota, wide);
        assert!(row.undrawable.is_none());

        let mut alone = row_of(predicted(narrow, 600.0, vec![]));
        alone.settle();
        let reason = alone.undrawable.unwrap();
        assert!(
            reason.starts_with(UNDRAWABLE) && reason.contains("net tail"),
            "{reason}"
        );
    }

    #[test]
    fn rows_keep_their_best_candidates_in_order() {
        let mut row = row_of(predicted(ota(7_000, (1, 1)), 500.0, vec![miss("gain")]));
        for (index, area) in [450.0, 700.0, 480.0].into_iter().enumerate() {
            row.offer(predicted(
                ota(7_500 + 500 * index as i64, (1, 1)),
                area,
                vec![],
            ));
        }
        let areas: Vec<f64> = std::iter::once(&row.best)
            .chain(&row.others)
            .map(|p| p.area)
            .collect();
        assert_eq!(areas, [450.0, 480.0, 700.0, 500.0]);
        for index in 0..2 * KEPT {
            row.offer(predicted(ota(7_000, (1, 1)), 800.0 + index as f64, vec![]));
        }
        assert_eq!(row.others.len() + 1, KEPT);
        assert!(row.admits(0, 449.0, &row.best.ota.clone()));
        assert!(!row.admits(1, 400.0, &row.best.ota.clone()));
    }

    fn simulated(condition: &str, noise_1m: f64) -> Simulated {
        Simulated {
            condition: condition.to_string(),
            supply_current: 37e-6,
            tail_current: 17e-6,
            tail: 0.1,
            x: 0.5,
            out: 0.6,
            gm1: 170e-6,
            gm3: 60e-6,
            gain_db: 41.5,
            ugf: 22e6,
            noise: [50e-9, noise_1m],
            rms: 8e-6,
        }
    }

    #[test]
    fn a_simulation_is_judged_on_what_ran() {
        let limits = read_limits(Path::new("signoff/ota_ln.limits.toml")).unwrap();
        let (limits, budget) = limits;
        let all = conditions(&limits);
        assert_eq!(all.len(), 17);
        let point = ota(10_000, (1, 1));
        // the hot libraries alone, missing the 1 MHz row at fs_1v14_hot
        let hot: Vec<Simulated> = [
            "ff_1v14",
            "ff_1v26",
            "ff_1v14_hot",
            "fs_1v14",
            "fs_1v26",
            "fs_1v14_hot",
        ]
        .iter()
        .map(|name| simulated(name, if *name == "fs_1v14_hot" { 24e-9 } else { 20e-9 }))
        .collect();
        let partial = judge(point, &all, &hot, None, &budget, 1.0);
        assert!(!partial.complete);
        assert_eq!(partial.figures.len(), 6);
        assert_eq!(partial.misses.len(), 1);
        assert_eq!(partial.misses[0].condition, "fs_1v14_hot");
        // every condition, holding, but complete only with the split
        let every: Vec<Simulated> = all.iter().map(|c| simulated(&c.name, 20e-9)).collect();
        let without = judge(point, &all, &every, None, &budget, 1.0);
        assert!(without.holds() && !without.complete);
        let whole = judge(
            point,
            &all,
            &every,
            Some(Split { rows: [0.0; 7] }),
            &budget,
            1.0,
        );
        assert!(whole.holds() && whole.complete);
        let names: Vec<&str> = whole.figures.iter().map(|f| f.condition.as_str()).collect();
        let expected: Vec<&str> = all.iter().map(|c| c.name.as_str()).collect();
        assert_eq!(names, expected);
        // the drawn share takes the unity-gain frequency under its row
        let shrunk = judge(
            point,
            &all,
            &every,
            Some(Split { rows: [0.0; 7] }),
            &budget,
            0.6,
        );
        assert!(shrunk.misses.iter().all(|m| m.row == "ugf") && !shrunk.misses.is_empty());
    }

    #[test]
    fn the_cell_file_reads_back() {
        let point = ota(8_500, (4, 3));
        let text = cell_file(&point, "wairn size ota_ln");
        assert!(
            text.starts_with("# generated by wairn size ota_ln (make size-file)"),
            "{text}"
        );
        let spec = parse_cell(NAME, "cells/ota_ln.toml", &text).unwrap();
        assert_eq!(spec.primitive, crate::params::Primitive::Ota(point));
    }
}
