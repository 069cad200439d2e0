use std::collections::HashMap;
use std::path::Path;
use std::sync::Arc;

use crate::block::ota::Ota;
use crate::noise::hand::{flicker, flicker_band, BOLTZMANN};
use crate::noise::report::{NoiseFit, PointFit};
use crate::noise::table::{ConditionEntry, Curve, Junction, Point, Table};
use crate::prim::mirror::Mirror;
use crate::prim::pair::PairArray;
use crate::reference::BIAS_CURRENT;

/// The load on out in every bench of the specification, F.
pub const LOAD_CAPACITANCE: f64 = 1e-12;
/// Frequencies of the two spot densities, Hz.
pub const SPOTS: [f64; 2] = [1e3, 1e6];
/// The band of the rms row, Hz.
pub const BAND: (f64, f64) = (10.0, 1e5);
const ZERO_CELSIUS: f64 = 273.15;

/// Everything a prediction reads: the noise fit, the operating-point tables and
/// the kit's threshold mismatch of the pair and load devices (V um).
pub struct Inputs<'a> {
    pub fit: &'a NoiseFit,
    pub table: &'a Table,
    pub mismatch: [f64; 2],
}

/// Sizes of one side of the block in um, W summed over its fingers.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Sizes {
    pub pair: [f64; 2],
    pub load: [f64; 2],
    /// W of the bias diode side, W of the tail side, and their L.
    pub tail: [f64; 3],
}

fn um(nm: i64) -> f64 {
    nm as f64 / 1000.0
}

impl Sizes {
    pub fn of(ota: &Ota) -> Sizes {
        let pair = &ota.pair;
        let side = |mirror: &Mirror, units: u32| (units * mirror.fingers) as f64 * um(mirror.w);
        Sizes {
            pair: [(2 * pair.fingers) as f64 * um(pair.w), um(pair.l)],
            load: [side(&ota.load, ota.load.output), um(ota.load.l)],
            tail: [
                side(&ota.tail, ota.tail.input),
                side(&ota.tail, ota.tail.output),
                um(ota.tail.l),
            ],
        }
    }

    /// Sum of W L over the active devices, um^2. Dummies are left out.
    pub fn gate_area(&self) -> f64 {
        let [w1, l1] = self.pair;
        let [w3, l3] = self.load;
        let [bias, tail, lt] = self.tail;
        2.0 * w1 * l1 + 2.0 * w3 * l3 + (bias + tail) * lt
    }

    /// Ratio of the tail current to the 20 uA reference at equal drain voltages.
    pub fn tail_ratio(&self) -> f64 {
        self.tail[1] / self.tail[0]
    }
}

/// What the drawn cells put on one drain net: diffusion area (m^2) and perimeter
/// (m) of each polarity, and the gate area (m^2) of dummies tied to it.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Drawn {
    pub nmos: [f64; 2],
    pub pmos: [f64; 2],
    pub dummies: [f64; 2],
}

/// The drawn diffusion of node x (the pair's da and the load's in) and of out
/// (db and the load's out).
pub fn drawn(pair: &PairArray, load: &Mirror) -> [Drawn; 2] {
    let square = 1e-18;
    let metre = 1e-9;
    let pair_drains = pair.drains();
    let load_drains = load.drains();
    let mut nodes = [Drawn::default(); 2];
    for (node, ((_, n), (_, p))) in nodes.iter_mut().zip(pair_drains.iter().zip(&load_drains)) {
        node.nmos = [n.area as f64 * square, n.perimeter as f64 * metre];
        node.pmos = [p.area as f64 * square, p.perimeter as f64 * metre];
        node.dummies = [
            n.dummy_gate_area as f64 * square,
            p.dummy_gate_area as f64 * square,
        ];
    }
    nodes
}

/// The noise fit's points of `model` at length `l`, in rising density.
pub fn fit_points<'a>(fit: &'a NoiseFit, model: &str, l: f64) -> Result<Vec<&'a PointFit>, String> {
    let mut points: Vec<&PointFit> = fit
        .point
        .iter()
        .filter(|p| p.model == model && (p.l - l).abs() < 1e-9)
        .collect();
    if points.len() < 2 {
        return Err(format!(
            "the noise fit has no points of {model} at L = {l} um"
        ));
    }
    points.sort_by(|a, b| a.density.total_cmp(&b.density));
    Ok(points)
}

/// Gamma, Kf (V^2 F) and EF at a current per square, interpolated in log density
/// between the fit's points of one device and length.
pub fn noise_at(points: &[&PointFit], density: f64) -> Result<[f64; 3], String> {
    let (first, last) = (points[0], points[points.len() - 1]);
    if !(density >= first.density * (1.0 - 1e-9) && density <= last.density * (1.0 + 1e-9)) {
        return Err(format!(
            "{} at L = {} um runs at {density:.3e} A per square, outside the noise fit's {:.0e} to {:.0e}",
            first.model, first.l, first.density, last.density
        ));
    }
    let upper = points
        .iter()
        .position(|p| p.density >= density)
        .unwrap_or(points.len() - 1)
        .max(1);
    let (a, b) = (points[upper - 1], points[upper]);
    let t = ((density.ln() - a.density.ln()) / (b.density.ln() - a.density.ln())).clamp(0.0, 1.0);
    let line = |x: f64, y: f64| x + t * (y - x);
    Ok([
        line(a.gamma, b.gamma),
        line(a.kf.ln(), b.kf.ln()).exp(),
        line(a.ef, b.ef),
    ])
}

/// The kit's threshold mismatch of `model`, sw_mm_vth0 in V um, from the global
/// parameters of the continuous models.
pub fn mismatch(global: &str, model: &str) -> Result<f64, String> {
    let name = format!("sw_mm_vth0_{model}");
    let mut found = global.lines().filter_map(|line| {
        let line = line.trim().trim_start_matches('+').trim();
        let (key, rest) = line.split_once('=')?;
        (key.trim() == name).then(|| rest.split(';').next().unwrap_or("").trim().to_string())
    });
    let text = found
        .next()
        .ok_or_else(|| format!("the kit's global parameters give no {name}"))?;
    match text.parse::<f64>() {
        Ok(value) if value > 0.0 && value.is_finite() => Ok(value),
        _ => Err(format!("{name} = {text} is not a positive number")),
    }
}

/// The global parameters beside the kit's combined library.
pub fn global_parameters(library: &Path) -> std::path::PathBuf {
    library
        .parent()
        .unwrap_or(Path::new("."))
        .join("continuous/models_global.spice")
}

/// The predicted figures of one candidate at one condition of the tables.
#[derive(Clone, Debug, PartialEq)]
pub struct Prediction {
    pub condition: Arc<str>,
    /// A
    pub tail_current: f64,
    pub supply_current: f64,
    /// V
    pub tail: f64,
    pub x: f64,
    /// x less the tail node, V
    pub headroom: f64,
    pub vdsat_pair: f64,
    pub vdsat_tail: f64,
    /// S, one device each
    pub gm1: f64,
    pub gm3: f64,
    pub gain_db: f64,
    /// Hz, on the schematic and with the drawn drain capacitance added
    pub ugf: f64,
    pub ugf_drawn: f64,
    /// input-referred densities at `SPOTS`, V/rtHz
    pub noise: [f64; 2],
    /// the 1 kHz density's pair flicker, load flicker and thermal shares, V/rtHz
    pub shares: [f64; 3],
    /// V rms over `BAND`
    pub rms: f64,
    /// V
    pub offset: f64,
}

/// The root of a falling function on [low, high] by bisection, in `steps` halvings.
fn falling_root(low: f64, high: f64, steps: usize, f: impl Fn(f64) -> f64) -> f64 {
    let (mut low, mut high) = (low, high);
    for _ in 0..steps {
        let middle = 0.5 * (low + high);
        if f(middle) > 0.0 {
            low = middle;
        } else {
            high = middle;
        }
    }
    0.5 * (low + high)
}

/// The unity-gain frequency of a five-transistor OTA in Hz. The pair's current
/// reaches out directly and through the mirror, whose pole at node x makes a
/// doublet with the zero at twice its frequency.
pub fn unity_gain(gm1: f64, gm3: f64, output: f64, out: f64, x: f64) -> Result<f64, String> {
    for (name, value) in [("gm1", gm1), ("gm3", gm3), ("C on out", out), ("C on x", x)] {
        if !(value > 0.0 && value.is_finite()) {
            return Err(format!("{name} is {value}"));
        }
    }
    if !(output >= 0.0 && output.is_finite()) {
        return Err(format!("the output conductance is {output}"));
    }
    let pole = gm3 / x;
    let magnitude = |omega: f64| {
        let ratio = omega / pole;
        let mirror = 0.5 * ((4.0 + ratio * ratio) / (1.0 + ratio * ratio)).sqrt();
        gm1 * mirror / (output * output + (omega * out).powi(2)).sqrt()
    };
    if magnitude(1.0) <= 1.0 {
        return Err(format!(
            "the gain of {:.3} at low frequency is below one",
            magnitude(1.0)
        ));
    }
    let log_omega = falling_root(0.0, 50.0, 56, |t| magnitude(t.exp()) - 1.0);
    Ok(log_omega.exp() / (2.0 * std::f64::consts::PI))
}

/// The fit, the tables and the kit's figures, filed for quick lookup.
pub struct Index<'a> {
    inputs: &'a Inputs<'a>,
    conditions: Vec<&'a ConditionEntry>,
    curves: HashMap<(&'a str, i64, &'a str), &'a Curve>,
    junctions: HashMap<(&'a str, &'a str), &'a Junction>,
    points: HashMap<(&'a str, i64), Vec<&'a PointFit>>,
    cox: HashMap<&'a str, f64>,
    names: HashMap<&'a str, Arc<str>>,
    range: (f64, f64),
}

fn nanometres(um: f64) -> i64 {
    (um * 1000.0).round() as i64
}

impl<'a> Index<'a> {
    pub fn new(inputs: &'a Inputs<'a>) -> Result<Index<'a>, String> {
        let table = inputs.table;
        let mut points = HashMap::new();
        for curve in &table.curves {
            let key = (curve.model.as_str(), nanometres(curve.l));
            if let std::collections::hash_map::Entry::Vacant(slot) = points.entry(key) {
                slot.insert(fit_points(inputs.fit, &curve.model, curve.l)?);
            }
        }
        Ok(Index {
            inputs,
            conditions: table.conditions.iter().collect(),
            curves: table
                .curves
                .iter()
                .map(|c| ((c.model.as_str(), nanometres(c.l), c.condition.as_str()), c))
                .collect(),
            junctions: table
                .junctions
                .iter()
                .map(|j| ((j.model.as_str(), j.condition.as_str()), j))
                .collect(),
            points,
            cox: inputs
                .fit
                .device
                .iter()
                .map(|d| (d.model.as_str(), d.cox))
                .collect(),
            names: table
                .conditions
                .iter()
                .map(|c| (c.name.as_str(), Arc::from(c.name.as_str())))
                .collect(),
            range: table.range()?,
        })
    }

    pub fn conditions(&self) -> impl Iterator<Item = &'a str> + '_ {
        self.conditions.iter().map(|c| c.name.as_str())
    }

    fn curve(&self, model: &str, l: i64, condition: &str) -> Result<&'a Curve, String> {
        self.curves
            .get(&(model, l, condition))
            .copied()
            .ok_or_else(|| {
                format!(
                    "{}: no curve of {model} at L {} um and {condition}",
                    self.inputs.table.path.display(),
                    l as f64 / 1000.0
                )
            })
    }

    fn cox(&self, model: &str) -> Result<f64, String> {
        self.cox
            .get(model)
            .copied()
            .ok_or_else(|| format!("the noise fit has no device {model}"))
    }

    fn condition(&self, name: &str) -> Result<&'a ConditionEntry, String> {
        self.conditions
            .iter()
            .find(|c| c.name == name)
            .copied()
            .ok_or_else(|| format!("the tables hold no condition {name}"))
    }

    /// The bias diode of a tail mirror at one condition, carrying the reference.
    pub fn bias(&self, tail: &Mirror, condition: &str) -> Result<Bias<'a>, String> {
        let entry = self.condition(condition)?;
        let (lowest, highest) = self.range;
        let curve = self.curve(tail.device.model(), tail.l, condition)?;
        let length = tail.l as f64 / 1000.0;
        let bias_w = (tail.input * tail.fingers) as f64 * tail.w as f64 / 1000.0;
        let tail_w = (tail.output * tail.fingers) as f64 * tail.w as f64 / 1000.0;
        let wanted = BIAS_CURRENT * length / bias_w;
        let diode = |density: f64| -> Result<f64, String> {
            Ok(density * curve.at(density)?.diode - wanted)
        };
        if diode(lowest)? > 0.0 || diode(highest)? < 0.0 {
            return Err(format!(
                "the bias diode carries {wanted:.3e} A per square, outside the tables"
            ));
        }
        let density = falling_root(lowest.ln(), highest.ln(), 60, |t| {
            -diode(t.exp()).unwrap_or(f64::NAN)
        })
        .exp();
        Ok(Bias {
            condition: entry,
            name: self.names[entry.name.as_str()].clone(),
            point: curve.at(density)?,
            saturated: density * tail_w / length,
        })
    }

    /// The tail current and node of a pair on a tail whose bias is `bias`: the
    /// tail copies the diode's current density as far as its drain allows, and
    /// the pair's VGS at half the tail current, with its body effect, sets the
    /// tail node below the inputs at half the supply.
    pub fn tail_state(&self, pair: &PairArray, bias: &Bias<'a>) -> Result<TailState<'a>, String> {
        let entry = bias.condition;
        let supply = entry.supply;
        let table = self.inputs.table;
        let (lowest, highest) = self.range;
        let curve = self.curve(pair.device.model(), pair.l, &entry.name)?;
        let pair_l = pair.l as f64 / 1000.0;
        let pair_w = (2 * pair.fingers) as f64 * pair.w as f64 / 1000.0;
        let current =
            |node: f64| bias.saturated * bias.point.triode_factor(node, &table.triode_vds, supply);
        let balance = |node: f64| {
            let density = (0.5 * current(node) * pair_l / pair_w).clamp(lowest, highest);
            match curve.gate(density) {
                Ok((vgs, body)) => 0.5 * supply - (vgs + (body - vgs) * node / table.body) - node,
                Err(_) => f64::NAN,
            }
        };
        let node = falling_root(0.0, 0.5 * supply, 50, balance);
        let current = current(node);
        Ok(TailState {
            condition: entry,
            name: bias.name.clone(),
            current,
            node,
            vdsat_tail: bias.point.vdsat,
            pair: curve.at(0.5 * current * pair_l / pair_w)?,
        })
    }

    /// The rest of a candidate's figures at the condition of `state`.
    pub fn complete(&self, ota: &Ota, state: &TailState) -> Result<Prediction, String> {
        let entry = state.condition;
        let condition = entry.name.as_str();
        let kt = BOLTZMANN * (entry.temperature + ZERO_CELSIUS);
        let sizes = Sizes::of(ota);
        let [pair_w, pair_l] = sizes.pair;
        let [load_w, load_l] = sizes.load;
        let (pair_model, load_model) = (ota.pair.device.model(), ota.load.device.model());
        let half = 0.5 * state.current;
        let first = &state.pair;
        let third = self
            .curve(load_model, ota.load.l, condition)?
            .at(half * load_l / load_w)?;
        let x = entry.supply - third.vgs;

        // small signal
        let gm1 = first.gm_id * half;
        let gm3 = third.gm_id * half;
        let output = (first.gds_id + third.gds_id) * half;
        let metre = 1e-6;
        let drains = first.cdd * pair_w * metre + third.cdd * load_w * metre;
        let on_x = 2.0 * third.cgg * load_w * metre + drains;
        let on_out = LOAD_CAPACITANCE + drains;
        let ugf = unity_gain(gm1, gm3, output, on_out, on_x)?;
        let junction = |model: &str| -> Result<&Junction, String> {
            self.junctions
                .get(&(model, condition))
                .copied()
                .ok_or_else(|| {
                    format!(
                        "{}: no junction of {model} at {condition}",
                        self.inputs.table.path.display()
                    )
                })
        };
        let (junction_n, junction_p) = (junction(pair_model)?, junction(load_model)?);
        let (cox_n, cox_p) = (self.cox(pair_model)?, self.cox(load_model)?);
        let [drawn_x, drawn_out] = drawn(&ota.pair, &ota.load);
        let added = |node: &Drawn| {
            node.nmos[0] * junction_n.area
                + node.nmos[1] * junction_n.perimeter
                + node.pmos[0] * junction_p.area
                + node.pmos[1] * junction_p.perimeter
                + node.dummies[0] * cox_n
                + node.dummies[1] * cox_p
        };
        let ugf_drawn = unity_gain(
            gm1,
            gm3,
            output,
            on_out + added(&drawn_out),
            on_x + added(&drawn_x),
        )?;

        // noise referred to the inputs
        let fitted = |model: &'a str, l: i64| {
            self.points.get(&(model, l)).ok_or_else(|| {
                format!(
                    "the noise fit has no points of {model} at L = {} um",
                    l as f64 / 1000.0
                )
            })
        };
        let [gamma_n, kf_n, ef_n] =
            noise_at(fitted(pair_model, ota.pair.l)?, half * pair_l / pair_w)?;
        let [gamma_p, kf_p, ef_p] =
            noise_at(fitted(load_model, ota.load.l)?, half * load_l / load_w)?;
        let weight = (gm3 / gm1).powi(2);
        let thermal = 2.0 * 4.0 * kt * (gamma_n / gm1 + gamma_p * gm3 / (gm1 * gm1));
        let pair_flicker =
            |f: f64| flicker(kf_n, cox_n, pair_w * metre, pair_l * metre, ef_n, f).map(|s| 2.0 * s);
        let load_flicker = |f: f64| {
            flicker(kf_p, cox_p, load_w * metre, load_l * metre, ef_p, f).map(|s| 2.0 * s * weight)
        };
        let mut noise = [0.0; 2];
        for (slot, f) in noise.iter_mut().zip(SPOTS) {
            *slot = (thermal + pair_flicker(f)? + load_flicker(f)?).sqrt();
        }
        let shares = [
            pair_flicker(SPOTS[0])?.sqrt(),
            load_flicker(SPOTS[0])?.sqrt(),
            thermal.sqrt(),
        ];
        let rms = (thermal * (BAND.1 - BAND.0)
            + flicker_band(pair_flicker(1.0)?, ef_n, BAND.0, BAND.1)?
            + flicker_band(load_flicker(1.0)?, ef_p, BAND.0, BAND.1)?)
        .sqrt();

        // threshold mismatch of both sides, the load's referred through gm3 / gm1
        let [pair_mismatch, load_mismatch] = self.inputs.mismatch;
        let offset = (2.0 * pair_mismatch.powi(2) / (pair_w * pair_l)
            + 2.0 * load_mismatch.powi(2) / (load_w * load_l) * weight)
            .sqrt();

        Ok(Prediction {
            condition: state.name.clone(),
            tail_current: state.current,
            supply_current: BIAS_CURRENT + state.current,
            tail: state.node,
            x,
            headroom: x - state.node,
            vdsat_pair: first.vdsat,
            vdsat_tail: state.vdsat_tail,
            gm1,
            gm3,
            gain_db: 20.0 * (gm1 / output).log10(),
            ugf,
            ugf_drawn,
            noise,
            shares,
            rms,
            offset,
        })
    }

    /// Every figure of a candidate at one condition.
    pub fn predict(&self, ota: &Ota, condition: &str) -> Result<Prediction, String> {
        let bias = self.bias(&ota.tail, condition)?;
        let state = self.tail_state(&ota.pair, &bias)?;
        self.complete(ota, &state)
    }
}

/// The bias diode of a tail mirror at one condition, and the tail current it
/// sets when the tail's drain is at half the supply.
#[derive(Clone, Debug)]
pub struct Bias<'a> {
    pub condition: &'a ConditionEntry,
    name: Arc<str>,
    pub point: Point,
    /// A
    pub saturated: f64,
}

/// What the tail sets at one condition, before the load is known.
#[derive(Clone, Debug)]
pub struct TailState<'a> {
    pub condition: &'a ConditionEntry,
    name: Arc<str>,
    /// A
    pub current: f64,
    /// V
    pub node: f64,
    pub vdsat_tail: f64,
    /// the pair at half the tail current
    pub pair: Point,
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::noise::report::read_fit;
    use crate::sky130::Device;

    fn fit() -> NoiseFit {
        read_fit(Path::new("models/noise_fit.toml")).unwrap()
    }

    #[test]
    fn unity_gain_without_a_mirror_pole_is_gm_over_c() {
        let (gm1, c) = (200e-6, 1e-12);
        // a mirror pole far above leaves gm1 / (2 pi C)
        let ugf = unity_gain(gm1, 1.0, 0.0, c, 1e-18).unwrap();
        let hand = gm1 / (2.0 * std::f64::consts::PI * c);
        assert!((ugf / hand - 1.0).abs() < 1e-6, "{ugf} {hand}");
        // a pole far below halves it, since only the direct half reaches out
        let slow = unity_gain(gm1, 1e-9, 0.0, c, 1e-9).unwrap();
        assert!((slow / hand - 0.5).abs() < 1e-3, "{slow}");
    }

    #[test]
    fn unity_gain_with_the_doublet_at_the_crossing() {
        // with the pole at f0 = gm1 / (2 pi C), |H| = 0.5 sqrt((4 + x^2) / (1 + x^2)) / x
        // for x = f / f0, which is one where x^4 + 0.75 x^2 - 1 = 0
        let (gm1, c) = (200e-6, 1e-12);
        let ugf = unity_gain(gm1, gm1, 0.0, c, c).unwrap();
        let f0 = gm1 / (2.0 * std::f64::consts::PI * c);
        let x: f64 = ugf / f0;
        let magnitude = 0.5 * ((4.0 + x * x) / (1.0 + x * x)).sqrt() / x;
        assert!((magnitude - 1.0).abs() < 1e-9);
        let hand = ((-0.75 + 4.5625f64.sqrt()) / 2.0).sqrt();
        assert!((x - hand).abs() < 1e-9, "{x} {hand}");
        assert!((x - 0.8325).abs() < 1e-4, "{x}");
    }

    #[test]
    fn unity_gain_refuses_bad_figures() {
        assert!(unity_gain(0.0, 1e-4, 0.0, 1e-12, 1e-13).is_err());
        assert!(unity_gain(1e-4, 1e-4, f64::NAN, 1e-12, 1e-13).is_err());
        assert!(unity_gain(1e-4, 1e-4, 0.0, -1e-12, 1e-13).is_err());
        // a gain below one at low frequency has no crossing
        assert!(unity_gain(1e-6, 1e-4, 1e-5, 1e-12, 1e-13).is_err());
    }

    #[test]
    fn noise_is_read_between_the_fit_points() {
        let fit = fit();
        let model = Device::Nfet01v8Lvt.model();
        let points = fit_points(&fit, model, 4.0).unwrap();
        let at = |density| noise_at(&points, density).unwrap();
        // at a point of the fit its own values come back
        let point = points.iter().find(|p| p.density == 1e-7).unwrap();
        let [gamma, kf, ef] = at(1e-7);
        assert!((gamma - point.gamma).abs() < 1e-12);
        assert!((kf / point.kf - 1.0).abs() < 1e-9);
        assert!((ef - point.ef).abs() < 1e-12);
        // halfway in log density gamma is the mean and Kf the geometric mean
        let next = points.iter().find(|p| p.density == 1e-6).unwrap();
        let [gamma, kf, _] = at(1e-7 * 10f64.sqrt());
        assert!((gamma - 0.5 * (point.gamma + next.gamma)).abs() < 1e-9);
        assert!((kf / (point.kf * next.kf).sqrt() - 1.0).abs() < 1e-9);
        // outside the fit
        assert!(noise_at(&points, 0.99e-8).is_err());
        assert!(noise_at(&points, 1.01e-5).is_err());
        assert!(fit_points(&fit, model, 3.0).is_err());
        assert!(fit_points(&fit, "nokit_nfet", 4.0).is_err());
    }

    #[test]
    fn the_kit_mismatch_is_read() {
        let text = "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03 ;  Nmos LowVt VT\n\
                    + sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-02 ;  Pmos LowVt VT\n";
        assert_eq!(
            mismatch(text, Device::Nfet01v8Lvt.model()).unwrap(),
            5.456e-3
        );
        assert_eq!(
            mismatch(text, Device::Pfet01v8Lvt.model()).unwrap(),
            1.089e-2
        );
        assert!(mismatch(text, Device::Nfet01v8.model()).is_err());
        assert!(mismatch(&text.replace("5.456e-03", "x"), Device::Nfet01v8Lvt.model()).is_err());
        assert!(mismatch(
            &text.replace("5.456e-03", "-1"),
            Device::Nfet01v8Lvt.model()
        )
        .is_err());
    }

    // Pelgrom's sigma of the threshold difference, 5.456 mV um for the NMOS and
    // 10.89 mV um for the PMOS from the kit: for the pair of 80/4 the first term
    // is 2 (5.456e-3)^2 / 320 = 1.8605e-7 V^2 and for the load of 9/2 the second
    // is 2 (10.89e-3)^2 / 18 = 1.31769e-5 V^2 before it is referred by gm3 / gm1
    #[test]
    fn offset_sigma_against_a_hand_calculation() {
        let fit = fit();
        let table = crate::noise::table::read(Path::new("models/op_table.toml")).unwrap();
        let inputs = Inputs {
            fit: &fit,
            table: &table,
            mismatch: [5.456e-3, 1.089e-2],
        };
        let index = Index::new(&inputs).unwrap();
        let mirror = |device, w, l| Mirror {
            device,
            w,
            l,
            input: 1,
            output: 1,
            fingers: 1,
            dummies: 1,
        };
        let ota = Ota {
            pair: PairArray {
                device: Device::Nfet01v8Lvt,
                w: 10_000,
                l: 4_000,
                fingers: 4,
                dummies: 1,
                dummy_diffusion: crate::prim::pair::DummyDiffusion::Shared,
            },
            load: mirror(Device::Pfet01v8Lvt, 9_000, 2_000),
            tail: mirror(Device::Nfet01v8Lvt, 7_000, 500),
        };
        let p = index.predict(&ota, "tt_1v20").unwrap();
        let ratio = p.gm3 / p.gm1;
        let hand = (1.8605e-7 + 1.31769e-5 * ratio * ratio).sqrt();
        assert!((p.offset / hand - 1.0).abs() < 1e-4, "{} {hand}", p.offset);
        assert!(p.offset > 1.2e-3 && p.offset < 1.7e-3, "{}", p.offset);
    }

    #[test]
    fn gate_area_counts_every_active_device() {
        let mirror = |device, w, l, input, output, fingers| Mirror {
            device,
            w,
            l,
            input,
            output,
            fingers,
            dummies: 1,
        };
        let ota = Ota {
            pair: PairArray {
                device: Device::Nfet01v8Lvt,
                w: 9_000,
                l: 4_000,
                fingers: 4,
                dummies: 1,
                dummy_diffusion: crate::prim::pair::DummyDiffusion::Shared,
            },
            load: mirror(Device::Pfet01v8Lvt, 10_000, 2_000, 1, 1, 1),
            tail: mirror(Device::Nfet01v8Lvt, 10_000, 1_000, 4, 3, 2),
        };
        let sizes = Sizes::of(&ota);
        assert_eq!(sizes.pair, [72.0, 4.0]);
        assert_eq!(sizes.load, [10.0, 2.0]);
        assert_eq!(sizes.tail, [80.0, 60.0, 1.0]);
        // 2 x 72 x 4 + 2 x 10 x 2 + (80 + 60) x 1
        assert!((sizes.gate_area() - 756.0).abs() < 1e-9);
        assert!((sizes.tail_ratio() - 0.75).abs() < 1e-12);
    }
}
