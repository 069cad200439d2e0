use std::fmt::Write as _;

use crate::noise::budget::{
    Miss, GAIN_MARGIN, HEADROOM, HEADROOM_CORNER, HOT_GAIN_MARGIN, HOT_NOISE_MARGIN, SUPPLY_MARGIN,
};
use crate::noise::predict::{Prediction, Sizes};
use crate::noise::simulate::{Kind, Simulated};
use crate::noise::size::judged;
use crate::noise::size::{drawn_share, worst, Predicted, Row, Simulation, Sizing, NAME};
use crate::reference::Split;

/// Predictions within this fraction of the simulation are counted as agreeing.
pub const AGREEMENT: f64 = 0.10;

/// A figure to `decimals` after scaling, or a dash for one that was not run.
fn fixed(value: f64, scale: f64, decimals: usize) -> String {
    if value.is_nan() {
        "-".to_string()
    } else {
        format!("{:.*}", decimals, value * scale)
    }
}

fn nano(value: f64) -> String {
    fixed(value, 1e9, 1)
}

fn micro(value: f64) -> String {
    fixed(value, 1e6, 1)
}

fn mega(value: f64) -> String {
    fixed(value, 1e-6, 1)
}

fn decibel(value: f64) -> String {
    fixed(value, 1.0, 2)
}

fn volt(value: f64) -> String {
    fixed(value, 1.0, 3)
}

fn milli(value: f64) -> String {
    format!("{:.2}", value * 1e3)
}

fn area(value: f64) -> String {
    format!("{value:.0}")
}

/// The gate area, marked where it misses the stretch row.
fn area_text(value: f64, bound: f64) -> String {
    if value > bound {
        format!("{}, over {}", area(value), area(bound))
    } else {
        area(value)
    }
}

fn number(value: f64) -> String {
    crate::geom::nm_to_um_string((value * 1000.0).round() as i64)
}

/// The pair as total W / L and its fingers, such as `72/4 (8 x 9)`.
fn pair_text(row: &Row) -> String {
    let sizes = Sizes::of(&row.best.ota);
    format!(
        "{}/{} ({} x {})",
        number(sizes.pair[0]),
        number(sizes.pair[1]),
        2 * row.pair.fingers,
        number(row.pair.w as f64 / 1000.0)
    )
}

fn load_text(predicted: &Predicted) -> String {
    let sizes = Sizes::of(&predicted.ota);
    format!("{}/{}", number(sizes.load[0]), number(sizes.load[1]))
}

/// The bias diode's and the tail's W / L, such as `20/1, 20/1`.
fn tail_text(predicted: &Predicted) -> String {
    let [bias, tail, l] = Sizes::of(&predicted.ota).tail;
    format!(
        "{}/{}, {}/{}",
        number(bias),
        number(l),
        number(tail),
        number(l)
    )
}

fn ratio_text(row: &Row) -> String {
    format!("{}:{}", row.ratio.0, row.ratio.1)
}

const CORNERS: [Kind; 1] = [Kind::Corner];
const HOT: [Kind; 1] = [Kind::Hot];
const COLD: [Kind; 1] = [Kind::Cold];

/// The first miss of each row, at most `most` of them, and how many rows more.
fn misses_text(misses: &[Miss], most: usize) -> String {
    let mut first: Vec<&Miss> = Vec::new();
    for miss in misses {
        if !first.iter().any(|kept| kept.row == miss.row) {
            first.push(miss);
        }
    }
    let mut text: Vec<String> = first.iter().take(most).map(|m| m.to_string()).collect();
    if first.len() > most {
        text.push(format!("{} more rows", first.len() - most));
    }
    text.join("; ")
}

/// The rows the trade table shows: every pair of the written length within 30% of
/// the written pair's area, at both ratios, the best row of each other length,
/// and every simulated row.
pub fn shown(sizing: &Sizing) -> Vec<usize> {
    let written = sizing.written();
    let pair_area = |row: &Row| {
        let [w, l] = Sizes::of(&row.best.ota).pair;
        w * l
    };
    let target = pair_area(written);
    let mut indices: Vec<usize> = (0..sizing.rows.len())
        .filter(|&i| {
            let row = &sizing.rows[i];
            row.pair.l == written.pair.l
                && pair_area(row) >= 0.7 * target
                && pair_area(row) <= 1.3 * target
        })
        .collect();
    let mut lengths: Vec<i64> = sizing.rows.iter().map(|r| r.pair.l).collect();
    lengths.sort_unstable();
    lengths.dedup();
    for l in lengths.into_iter().filter(|&l| l != written.pair.l) {
        let best = (0..sizing.rows.len())
            .filter(|&i| sizing.rows[i].pair.l == l)
            .min_by(|&a, &b| {
                let (a, b) = (&sizing.rows[a].best, &sizing.rows[b].best);
                a.misses
                    .len()
                    .cmp(&b.misses.len())
                    .then(a.area.total_cmp(&b.area))
            });
        indices.extend(best);
    }
    for index in sizing.chosen.simulated.keys() {
        if !indices.contains(index) {
            indices.push(*index);
        }
    }
    indices.sort_unstable();
    indices
}

fn verdict(sizing: &Sizing, index: usize) -> String {
    if index == sizing.chosen.written {
        return "written".to_string();
    }
    if let Some(reason) = sizing
        .chosen
        .undrawable
        .get(&index)
        .or(sizing.rows[index].undrawable.as_ref())
    {
        return reason.clone();
    }
    match sizing.chosen.simulated.get(&index) {
        Some(simulation) if simulation.holds() => "holds".to_string(),
        Some(simulation) => format!("misses {}", misses_text(&simulation.misses, 2)),
        None => String::new(),
    }
}

/// The trade table of predicted figures, the worst over the conditions of the
/// tables, with the verdict of the simulated rows.
pub fn trade_table(sizing: &Sizing) -> String {
    let mut text = String::from(
        "| pair W/L (fingers x W) | ratio | load | bias, tail | gate area (um2) | 1 kHz: total (pair, load, thermal) | 1 MHz | 1 MHz hot | rms (uV) | gain (dB) | gain hot (dB) | UGF, drawn (MHz) | supply (uA) | tail fs_1v14 (V) | tail cold (V) | offset sigma (mV) | predicted misses | simulated |\n\
         |---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n",
    );
    for index in shown(sizing) {
        let row = &sizing.rows[index];
        let p = &row.best;
        let noisiest = p
            .conditions
            .iter()
            .max_by(|a, b| a.noise[0].total_cmp(&b.noise[0]))
            .expect("a candidate has predictions");
        let at = |name: &str, figure: fn(&Prediction) -> f64| {
            p.at(name)
                .map_or(String::from("-"), |prediction| volt(figure(prediction)))
        };
        let mark = if index == sizing.chosen.written {
            "**"
        } else {
            ""
        };
        let _ = writeln!(
            text,
            "| {mark}{}{mark} | {} | {} | {} | {} | {} ({}, {}, {}) | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} |",
            pair_text(row),
            ratio_text(row),
            load_text(p),
            tail_text(p),
            area_text(p.area, sizing.budget.gate_area),
            nano(noisiest.noise[0]),
            nano(noisiest.shares[0]),
            nano(noisiest.shares[1]),
            nano(noisiest.shares[2]),
            nano(p.worst(&CORNERS, |c| c.noise[1], true)),
            nano(p.worst(&HOT, |c| c.noise[1], true)),
            micro(p.worst(&[Kind::Corner, Kind::Hot, Kind::Cold], |c| c.rms, true)),
            decibel(p.worst(&CORNERS, |c| c.gain_db, false)),
            decibel(p.worst(&HOT, |c| c.gain_db, false)),
            mega(p.worst(&[Kind::Corner, Kind::Hot, Kind::Cold], |c| c.ugf_drawn, false)),
            micro(p.worst(&[Kind::Corner, Kind::Hot, Kind::Cold], |c| c.supply_current, true)),
            at("fs_1v14", |c| c.tail),
            at("ss_1v14_cold", |c| c.tail),
            milli(p.worst(&[Kind::Corner, Kind::Hot, Kind::Cold], |c| c.offset, true)),
            if p.holds() { String::from("none") } else { misses_text(&p.misses, 2) },
            verdict(sizing, index),
        );
    }
    text
}

/// The worst of a figure over the conditions of `kinds`, NaN where one of them
/// did not run.
fn simulated_worst(
    simulation: &Simulation,
    sizing: &Sizing,
    kinds: &[Kind],
    figure: impl Fn(&Simulated) -> f64,
    greatest: bool,
) -> f64 {
    worst(
        sizing
            .conditions
            .iter()
            .filter(|c| kinds.contains(&c.kind))
            .map(|c| simulation.at(&c.name).map_or(f64::NAN, &figure)),
        greatest,
    )
}

/// The simulated rows, worst over the corners and at the crossings.
pub fn simulated_table(sizing: &Sizing) -> String {
    let mut text = String::from(
        "| pair W/L (fingers x W) | ratio | load | bias, tail | gate area (um2) | 1 kHz | 1 MHz | rms (uV) | gain (dB) | UGF (MHz) | supply (uA) | x - tail at sf_1v14 (V) | 1 MHz hot | gain hot (dB) | gain cold (dB) | UGF cold (MHz) | 1 MHz, passives | tail fs_1v14 (V) | tail cold (V) | verdict |\n\
         |---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n",
    );
    for (&index, simulation) in &sizing.chosen.simulated {
        let row = &sizing.rows[index];
        let worst = |kinds: &[Kind], figure: fn(&Simulated) -> f64, greatest| {
            simulated_worst(simulation, sizing, kinds, figure, greatest)
        };
        let at = |name: &str, figure: fn(&Simulated) -> f64| {
            simulation
                .at(name)
                .map_or(String::from("-"), |s| volt(figure(s)))
        };
        let mark = if index == sizing.chosen.written {
            "**"
        } else {
            ""
        };
        let _ = writeln!(
            text,
            "| {mark}{}{mark} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} |",
            pair_text(row),
            ratio_text(row),
            load_text(&row.best),
            tail_text(&row.best),
            area_text(row.best.area, sizing.budget.gate_area),
            nano(worst(&CORNERS, |s| s.noise[0], true)),
            nano(worst(&CORNERS, |s| s.noise[1], true)),
            micro(worst(&CORNERS, |s| s.rms, true)),
            decibel(worst(&CORNERS, |s| s.gain_db, false)),
            mega(worst(&CORNERS, |s| s.ugf, false)),
            micro(worst(&CORNERS, |s| s.supply_current, true)),
            at(HEADROOM_CORNER, |s| s.x - s.tail),
            nano(worst(&HOT, |s| s.noise[1], true)),
            decibel(worst(&HOT, |s| s.gain_db, false)),
            decibel(worst(&COLD, |s| s.gain_db, false)),
            mega(worst(&COLD, |s| s.ugf, false)),
            nano(worst(&[Kind::Passives], |s| s.noise[1], true)),
            at("fs_1v14", |s| s.tail),
            at("ss_1v14_cold", |s| s.tail),
            if simulation.holds() {
                String::from("holds")
            } else {
                format!("misses {}", misses_text(&simulation.misses, 3))
            },
        );
    }
    text
}

/// One line per simulated condition of the point written.
pub fn conditions_table(sizing: &Sizing) -> String {
    let simulation = sizing.simulation();
    let mut text = String::from(
        "| condition | kind | supply current (uA) | tail current (uA) | tail (V) | x (V) | gain (dB) | UGF (MHz) | 1 kHz (nV/rtHz) | 1 MHz (nV/rtHz) | rms (uV) |\n\
         |---|---|---|---|---|---|---|---|---|---|---|\n",
    );
    for condition in &sizing.conditions {
        let Some(s) = simulation.at(&condition.name) else {
            continue;
        };
        let kind = match condition.kind {
            Kind::Corner => "corner",
            Kind::Cold => "cold crossing",
            Kind::Hot => "hot crossing",
            Kind::Passives => "passives crossing",
        };
        let _ = writeln!(
            text,
            "| {} | {kind} | {} | {} | {} | {} | {} | {} | {} | {} | {} |",
            condition.name,
            micro(s.supply_current),
            micro(s.tail_current),
            volt(s.tail),
            volt(s.x),
            decibel(s.gain_db),
            mega(s.ugf),
            nano(s.noise[0]),
            nano(s.noise[1]),
            micro(s.rms),
        );
    }
    text
}

/// A predicted figure against its simulated value.
#[derive(Clone, Debug, PartialEq)]
pub struct Comparison {
    pub figure: &'static str,
    pub condition: &'static str,
    pub predicted: f64,
    pub simulated: f64,
}

impl Comparison {
    pub fn difference(&self) -> f64 {
        self.predicted / self.simulated - 1.0
    }

    pub fn within(&self) -> bool {
        self.difference().abs() <= AGREEMENT
    }
}

/// The predicted gm1, tail current and node, gain, unity-gain frequency on the
/// schematic, densities and rms noise against the simulation at tt_1v20 and
/// fs_1v14, and the 1 MHz density
/// at the hot and the cold crossing, where the fit's gamma of 27 C is furthest from
/// its temperature.
pub fn comparisons(
    predicted: &Predicted,
    simulation: &Simulation,
) -> Result<Vec<Comparison>, String> {
    let mut found = Vec::new();
    for condition in ["tt_1v20", "fs_1v14"] {
        let p = predicted
            .at(condition)
            .ok_or_else(|| format!("no prediction at {condition}"))?;
        let s = simulation
            .at(condition)
            .ok_or_else(|| format!("no simulation at {condition}"))?;
        let linear = |db: f64| 10f64.powf(db / 20.0);
        let pairs: [(&'static str, f64, f64); 8] = [
            ("gm1", p.gm1, s.gm1),
            ("tail current", p.tail_current, s.tail_current),
            ("tail node", p.tail, s.tail),
            ("gain", linear(p.gain_db), linear(s.gain_db)),
            ("unity-gain frequency", p.ugf, s.ugf),
            ("1 kHz density", p.noise[0], s.noise[0]),
            ("1 MHz density", p.noise[1], s.noise[1]),
            ("rms noise", p.rms, s.rms),
        ];
        for (figure, predicted, simulated) in pairs {
            found.push(Comparison {
                figure,
                condition,
                predicted,
                simulated,
            });
        }
    }
    for condition in ["fs_1v14_hot", "ss_1v14_cold"] {
        let p = predicted
            .at(condition)
            .ok_or_else(|| format!("no prediction at {condition}"))?;
        let s = simulation
            .at(condition)
            .ok_or_else(|| format!("no simulation at {condition}"))?;
        found.push(Comparison {
            figure: "1 MHz density",
            condition,
            predicted: p.noise[1],
            simulated: s.noise[1],
        });
    }
    Ok(found)
}

/// The predicted 1 kHz shares at tt_1v20 against the per-device split of the
/// simulation: pair flicker, load flicker, and the thermal noise of pair and load.
pub fn shares(predicted: &Predicted, split: &Split) -> Result<Vec<Comparison>, String> {
    let p = predicted.at("tt_1v20").ok_or("no prediction at tt_1v20")?;
    let [pair_flicker, pair_thermal, load_flicker, load_thermal, ..] = split.rows;
    Ok(vec![
        Comparison {
            figure: "pair flicker",
            condition: "tt_1v20",
            predicted: p.shares[0],
            simulated: pair_flicker,
        },
        Comparison {
            figure: "load flicker",
            condition: "tt_1v20",
            predicted: p.shares[1],
            simulated: load_flicker,
        },
        Comparison {
            figure: "thermal",
            condition: "tt_1v20",
            predicted: p.shares[2],
            simulated: (pair_thermal.powi(2) + load_thermal.powi(2)).sqrt(),
        },
    ])
}

fn show(figure: &str, value: f64) -> String {
    match figure {
        "gm1" => format!("{:.2} uS", value * 1e6),
        "tail current" => format!("{:.2} uA", value * 1e6),
        "tail node" => format!("{:.4} V", value),
        "gain" => format!("{value:.1} ({:.2} dB)", 20.0 * value.log10()),
        "unity-gain frequency" => format!("{:.2} MHz", value * 1e-6),
        "rms noise" => format!("{:.3} uV", value * 1e6),
        _ => format!("{:.2} nV/rtHz", value * 1e9),
    }
}

fn comparison_table(list: &[Comparison]) -> String {
    let mut text = String::from(
        "| figure | condition | predicted | simulated | difference |\n|---|---|---|---|---|\n",
    );
    for c in list {
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} | {:+.1}%{} |",
            c.figure,
            c.condition,
            show(c.figure, c.predicted),
            show(c.figure, c.simulated),
            100.0 * c.difference(),
            if c.within() { "" } else { ", a listed miss" }
        );
    }
    text
}

/// The row and condition with the least margin in a simulation, as a sentence.
fn binding(sizing: &Sizing, simulation: &Simulation) -> String {
    let share = drawn_share(&sizing.written().best);
    let mut tightest: Option<(f64, String)> = None;
    for condition in &sizing.conditions {
        let Some(s) = simulation.at(&condition.name) else {
            continue;
        };
        let figures = judged(s, share);
        for b in sizing
            .budget
            .bounds(&figures, &condition.name, condition.kind)
        {
            let (margin, text) = match b.row {
                "noise_1k" => (
                    1.0 - b.value / b.bound,
                    format!("the 1 kHz density, {} nV/rtHz", nano(b.value)),
                ),
                "noise_1m" => (
                    1.0 - b.value / b.bound,
                    format!(
                        "the 1 MHz density, {:.2} nV/rtHz against {:.2}",
                        b.value * 1e9,
                        b.bound * 1e9
                    ),
                ),
                "noise_rms" => (
                    1.0 - b.value / b.bound,
                    format!("the rms noise, {} uV", micro(b.value)),
                ),
                "gain" => (
                    (b.value - b.bound) / 20.0,
                    format!(
                        "the gain, {} dB against {} dB",
                        decibel(b.value),
                        decibel(b.bound)
                    ),
                ),
                "ugf" => (
                    b.value / b.bound - 1.0,
                    format!("the unity-gain frequency, {} MHz", mega(s.ugf)),
                ),
                "supply" => (
                    1.0 - b.value / b.bound,
                    format!(
                        "the supply current, {} uA against {}",
                        micro(b.value),
                        micro(b.bound)
                    ),
                ),
                _ => continue,
            };
            if tightest.as_ref().is_none_or(|(m, _)| margin < *m) {
                tightest = Some((margin, format!("{text} at {}", condition.name)));
            }
        }
    }
    tightest.map_or(String::new(), |(_, text)| text)
}

fn fingers(count: u32) -> String {
    match count {
        1 => "one finger".to_string(),
        count => format!("{count} fingers"),
    }
}

/// The sizes of the point written, one line per part.
fn parts_table(row: &Row) -> String {
    let ota = &row.best.ota;
    let um = |nm: i64| number(nm as f64 / 1000.0);
    format!(
        "| part | device | drawn as | W/L of each device (um) |\n|---|---|---|---|\n\
         | pair | `{}` | common-centroid pair, {} fingers of {} um of each device in each row, one dummy at each end of each row | {}/{} |\n\
         | load | `{}` | mirror 1:1, {} of {} um a unit | {} |\n\
         | bias and tail | `{}` | mirror {}:{}, {} of {} um a unit | {} |\n",
        ota.pair.device.model(),
        ota.pair.fingers,
        um(ota.pair.w),
        number(Sizes::of(ota).pair[0]),
        number(Sizes::of(ota).pair[1]),
        ota.load.device.model(),
        fingers(ota.load.fingers),
        um(ota.load.w),
        load_text(&row.best),
        ota.tail.device.model(),
        ota.tail.input,
        ota.tail.output,
        fingers(ota.tail.fingers),
        um(ota.tail.w),
        tail_text(&row.best),
    )
}

/// The whole of `doc/sizing.md`.
pub fn document(sizing: &Sizing, command: &str) -> Result<String, String> {
    let row = sizing.written();
    let simulation = sizing.simulation();
    let predicted = &row.best;
    let budget = &sizing.budget;
    let comparisons = comparisons(predicted, simulation)?;
    let split = simulation
        .split
        .as_ref()
        .ok_or("the point written has no split at tt_1v20")?;
    let shares = shares(predicted, split)?;
    let share = drawn_share(predicted);
    let mut text = String::new();
    let _ = writeln!(
        text,
        "<!-- generated by {command} (make size-file); do not edit -->\n\
         # Sizing of ota_ln\n"
    );
    let _ = writeln!(
        text,
        "The low-noise OTA `{NAME}` is the five-transistor OTA of the reference design on LVT devices at 1.2 V: an \
         NMOS common-centroid pair, a 1:1 PMOS mirror as load, and an NMOS mirror as bias diode and tail fed with \
         20 uA. Its sizes are chosen by `{command}`, which wrote this document and `cells/ota_ln.toml` from \
         `models/noise_fit.toml`, `models/op_table.toml` and the locked limits in `signoff/ota_ln.limits.toml`. Every \
         simulated figure below comes from the ngspice runs of that command on the block's generated netlist, the \
         netlist that `wairn build` writes for `cells/ota_ln.toml`.\n"
    );

    let _ = writeln!(text, "## The point written\n");
    let _ = writeln!(text, "{}", parts_table(row));
    let _ = writeln!(
        text,
        "Every finger lies in the model bin in which the noise fit measured its device (W from {} um up at these \
         lengths), and each pair device has an even finger count in each row, so every end dummy of the pair sits \
         on the tail strip and no dummy gate loads x or out. The gate area of the active devices is {} um2, {} the \
         {} um2 of the stretch row. The predicted offset sigma is {} mV at worst against the {} mV stretch row.\n",
        number(sizing.least_width),
        area(predicted.area),
        if predicted.area > budget.gate_area { "above" } else { "within" },
        area(budget.gate_area),
        milli(predicted.worst(&[Kind::Corner, Kind::Hot, Kind::Cold], |c| c.offset, true)),
        milli(budget.offset),
    );
    let _ = writeln!(
        text,
        "The point holds every binding row at the eleven corners and the six crossings with the margins of the \
         budget. The least margin is on {}. {}\n",
        binding(sizing, simulation),
        smaller_text(sizing),
    );
    let _ = writeln!(text, "{}", conditions_table(sizing));

    let _ = writeln!(text, "## Budget\n");
    let _ = writeln!(
        text,
        "The limits are those of the specification. The sizing holds them with the margins below, which cover what \
         the generated netlist does not yet show.\n\n\
         | row | limit | at the corners | at the hot crossing | at the other crossings |\n\
         |---|---|---|---|---|\n\
         | input noise at 1 kHz | {} nV/rtHz | the limit | the limit | the limit |\n\
         | input noise at 1 MHz | {} nV/rtHz | the limit | {} nV/rtHz | the limit |\n\
         | rms input noise, 10 Hz to 100 kHz | {} uV | the limit | the limit | the limit |\n\
         | DC gain | {} dB | {} dB | {} dB | the limit |\n\
         | unity-gain frequency | {} MHz | after the drawn drain capacitance | the same | the same |\n\
         | supply current | {} uA | {} uA | the limit | the limit |\n\
         | x less the tail node | | {} V at {HEADROOM_CORNER} | | |\n",
        nano(budget.noise_1k),
        nano(budget.noise_1m),
        nano(budget.noise_1m * (1.0 - HOT_NOISE_MARGIN)),
        micro(budget.noise_rms),
        decibel(budget.gain),
        decibel(budget.gain + GAIN_MARGIN),
        decibel(budget.gain + HOT_GAIN_MARGIN),
        mega(budget.ugf),
        micro(budget.supply),
        micro(budget.supply - SUPPLY_MARGIN),
        volt(HEADROOM),
    );
    let _ = writeln!(
        text,
        "The corners are the eleven of the specification. The crossings are slow and cold (ss at -40 C, 1.14 V and \
         1.26 V), fast and hot (ff and fs at 100 C and 1.14 V) and transistors against passives (ff with high R and \
         C, ss with low R and C, at 1.14 V and 27 C). The generated netlist has no drain junctions, because its \
         transistors carry no drain area, so the unity-gain frequency is judged after multiplying it by the share \
         that the prediction keeps once the drawn drain diffusion of the pair and the load is added to x and out \
         ({:.3} for the point written). Wiring is not estimated, and the extracted netlist will judge it.\n",
        share
    );

    let _ = writeln!(text, "## Prediction\n");
    let _ = writeln!(
        text,
        "The command predicts every drawable candidate at the ten conditions of the operating-point tables (the \
         corners tt_1v20, fs_1v14, sf_1v14, ss_1v14, ff_1v26 and ff_1v14, ss at -40 C and 1.14 V and 1.26 V, and fs \
         and ff at 100 C and 1.14 V), {} candidates in all, of which {} were left out because a device ran outside \
         the densities of the fit or the tables. A candidate is a pair at an even finger count of 2 to 8 in each row, a 1:1 load of one or \
         two fingers a unit, and a tail mirror of 1:1 or 4:3 of one or two fingers a unit, at every length of the fit \
         and every finger width of the fit's model bin up to 10 um (in steps of 0.5 um for the pair and 1 um \
         otherwise).\n\n\
         | figure | prediction |\n|---|---|\n\
         | tail current | the bias diode carries 20 uA, the tail copies its current density with the ratio, times the tail's drain current at the tail node over its saturated current |\n\
         | tail node | half the supply less the pair's VGS at half the tail current, raised by its body effect |\n\
         | node x | the supply less the load's VSG |\n\
         | gain | gm1 / (gds of the pair + gds of the load) |\n\
         | unity-gain frequency | gm1 into 1 pF and the drain capacitance on out, with the mirror's pole at gm3 over the gate and drain capacitance on x and its zero at twice that |\n\
         | 1 kHz and 1 MHz density | 2 (S_pair + S_load (gm3/gm1)^2), each 4kT gamma / gm + Kf / (Cox W L f^EF) with the fitted gamma, Kf and EF at the device's length and current density, and T the condition's temperature |\n\
         | rms noise | the same density integrated from 10 Hz to 100 kHz |\n\
         | offset sigma | threshold mismatch of the pair and of the load referred through gm3/gm1, from the kit's mismatch coefficients |\n\
         | gate area | sum of W L of the pair, load, bias diode and tail, dummies left out |\n",
        sizing.candidates, sizing.outside,
    );
    let _ = writeln!(
        text,
        "The predictions only rank the candidates. For each pair and tail ratio the trade table keeps the candidate \
         of least gate area that holds every predicted row and that the block can draw. The rows are then walked \
         in order of gate area: from the smallest that holds every predicted row upward until a simulated row \
         holds, then downward while the next smaller row whose predicted misses all lie within 5% of their bounds \
         also holds, and last the next larger row and the same pair at the other ratio are simulated too. The \
         point written is the smallest simulated row that holds every simulated row.\n"
    );

    let _ = writeln!(text, "## Trade table\n");
    let _ = writeln!(
        text,
        "Predicted figures, the worst over the conditions of the tables: the 1 kHz density with its shares at the \
         noisiest condition, the corners for the 1 MHz density and the gain, the hot crossing where so marked, and \
         every condition for the rest. The rows are those of the written pair's length within 30% of its area, the \
         best row of each other length, and every simulated row. Densities are in nV/rtHz. The \
         point written is in bold.\n"
    );
    let _ = writeln!(text, "{}", trade_table(sizing));
    let _ = writeln!(text, "## Simulated rows\n");
    let _ = writeln!(
        text,
        "The worst over the eleven corners, then the crossings, from the generated netlist of each simulated row. \
         Densities are in nV/rtHz, and the unity-gain frequency is the schematic's. The libraries that hold the \
         hot crossing run first, and a row that misses there is not run at the other conditions, which show a \
         dash.\n"
    );
    let _ = writeln!(text, "{}", simulated_table(sizing));

    let _ = writeln!(text, "## Predictions against simulation\n");
    let _ = writeln!(
        text,
        "The predicted figures of the point written against its simulation. A difference above {:.0}% is a listed \
         miss. The fit measured gamma at 27 C only, so the prediction of the 1 MHz density is held at the hot and \
         the cold crossing as well. The 1 kHz shares are held against the per-device split of a `noise ... 1` run at tt_1v20, whose \
         thermal row adds the pair's and the load's `id` sources.\n",
        100.0 * AGREEMENT
    );
    let _ = writeln!(text, "{}", comparison_table(&comparisons));
    let _ = write!(text, "{}", comparison_table(&shares));
    Ok(text)
}

fn smaller_text(sizing: &Sizing) -> String {
    let written = sizing.chosen.written;
    let smaller = sizing
        .chosen
        .simulated
        .iter()
        .filter(|(&index, simulation)| index < written && !simulation.holds())
        .max_by_key(|(&index, _)| index);
    match smaller {
        Some((&index, simulation)) => format!(
            "The next smaller row simulated, a pair of {} at {}, misses {}.",
            pair_text(&sizing.rows[index]),
            ratio_text(&sizing.rows[index]),
            misses_text(&simulation.misses, 3)
        ),
        None => match written.checked_sub(1).map(|i| &sizing.rows[i]) {
            Some(row) => format!(
                "The next smaller row, a pair of {} at {}, is predicted to miss {}.",
                pair_text(row),
                ratio_text(row),
                misses_text(&row.best.misses, 3)
            ),
            None => "No smaller row was found.".to_string(),
        },
    }
}

/// What the command prints.
pub fn printout(sizing: &Sizing, file: &str) -> String {
    let row = sizing.written();
    let mut text = trade_table(sizing);
    text.push('\n');
    text.push_str(&simulated_table(sizing));
    let _ = writeln!(
        text,
        "\nwairn size: {} candidates, {} simulated, wrote {file}: pair {} at {}, load {}, bias and tail {}, gate area {} um2",
        sizing.candidates,
        sizing.chosen.simulated.len(),
        pair_text(row),
        ratio_text(row),
        load_text(&row.best),
        tail_text(&row.best),
        area(row.best.area),
    );
    text
}
