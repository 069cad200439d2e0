use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};

use serde::Deserialize;

use crate::balance::{net_of, read_subcircuit};
use crate::params::{read_cell, read_toml, Primitive};
use crate::sky130::{Device, Polarity};
use crate::spice;

/// The noise run's sweep: 10 points a decade from 10 Hz to 10 MHz.
pub const POINTS: usize = 61;
/// The band of the rms input noise, in hertz.
pub const BAND: (f64, f64) = (10.0, 1e5);
/// Frequencies of the input noise densities, in hertz.
pub const SPOTS: [f64; 3] = [1e3, 1e6, 1e7];
/// The per-device split must add up to the output noise within this fraction.
pub const SUM_TOLERANCE: f64 = 0.005;
/// Noise sources of the bench itself, outside the amplifier.
pub const BENCH_SOURCES: [&str; 1] = ["rf"];
/// The current into nb, which the tail mirrors 1:1 and the pair splits.
pub const BIAS_CURRENT: f64 = 20e-6;
/// The instance of the amplifier in the bench.
const INSTANCE: &str = "xota";
/// How the bench ties each port of the amplifier.
const BENCH_NETS: [(&str, &str); 6] = [
    ("inp", "inp"),
    ("inn", "inn"),
    ("out", "out"),
    ("vdd", "vdd"),
    ("vss", "0"),
    ("nb", "nb"),
];

/// The figures of the lesson, as the fixture holds them.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Published {
    pub a: Variant,
    pub b: Variant,
    pub c: Variant,
}

/// One sizing of the lesson, W and L in um, and what it publishes of it.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Variant {
    pub pair: [f64; 2],
    pub load: [f64; 2],
    pub tail: [f64; 2],
    pub gain_1k: Option<f64>,
    pub noise_1k: Option<f64>,
    pub noise_1meg: Option<f64>,
    pub noise_10meg: Option<f64>,
    pub band: Option<f64>,
    pub split_1k: Option<PublishedSplit>,
    pub split_10meg: Option<PublishedSplit>,
    /// gm of the pair and load devices in the lesson's run, S
    pub gm: Option<PairAndLoad>,
    /// gamma that the lesson's split implies for the pair and the load
    pub gamma: Option<PairAndLoad>,
}

#[derive(Clone, Copy, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PairAndLoad {
    pub pair: f64,
    pub load: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PublishedSplit {
    pub pair_flicker: f64,
    pub pair_thermal: f64,
    pub load_flicker: f64,
    pub load_thermal: f64,
    pub tail_bias: f64,
    pub total: f64,
}

impl Published {
    pub fn variants(&self) -> [(char, &Variant); 3] {
        [('a', &self.a), ('b', &self.b), ('c', &self.c)]
    }
}

impl Variant {
    pub fn sizes(&self) -> Sizes {
        Sizes {
            pair: self.pair,
            load: self.load,
            tail: self.tail,
        }
    }

    /// The published figures in the order of `Figures::values`, where given. The
    /// lesson publishes no unity-gain frequency.
    pub fn values(&self) -> [Option<f64>; 6] {
        [
            self.gain_1k,
            None,
            self.noise_1k,
            self.noise_1meg,
            self.noise_10meg,
            self.band,
        ]
    }
}

impl PublishedSplit {
    /// The five rows and the total; the lesson publishes no row of other sources.
    pub fn values(&self) -> [Option<f64>; 7] {
        [
            Some(self.pair_flicker),
            Some(self.pair_thermal),
            Some(self.load_flicker),
            Some(self.load_thermal),
            Some(self.tail_bias),
            None,
            Some(self.total),
        ]
    }
}

pub fn read_published(path: &Path) -> Result<Published, String> {
    let published: Published = read_toml(path)?;
    for (name, variant) in published.variants() {
        for (part, [w, l]) in [
            ("pair", variant.pair),
            ("load", variant.load),
            ("tail", variant.tail),
        ] {
            if !(w > 0.0 && l > 0.0 && w.is_finite() && l.is_finite()) {
                return Err(format!(
                    "{}: {name}.{part}: W and L must be positive um",
                    path.display()
                ));
            }
        }
    }
    Ok(published)
}

/// W summed over the fingers of one side, and L, in um.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Sizes {
    pub pair: [f64; 2],
    pub load: [f64; 2],
    pub tail: [f64; 2],
}

impl Sizes {
    pub fn matches(&self, other: &Sizes) -> bool {
        let close = |a: [f64; 2], b: [f64; 2]| {
            a.iter()
                .zip(b)
                .all(|(x, y)| (x - y).abs() <= 1e-6 * x.abs().max(y.abs()))
        };
        close(self.pair, other.pair) && close(self.load, other.load) && close(self.tail, other.tail)
    }

    pub fn describe(&self) -> String {
        let size = |[w, l]: [f64; 2]| format!("{}/{}", trim(w), trim(l));
        format!(
            "pair {}, load {}, tail {}",
            size(self.pair),
            size(self.load),
            size(self.tail)
        )
    }
}

fn trim(value: f64) -> String {
    let text = format!("{value:.3}");
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

/// A transistor of a flattened netlist, with the base names of its nets.
#[derive(Clone, Debug, PartialEq)]
pub struct Transistor {
    pub path: String,
    pub device: Device,
    /// Drain, gate, source and body.
    pub nets: [String; 4],
    pub w: f64,
    pub l: f64,
}

/// The noisy elements of a subcircuit, flattened. Paths are the instance names
/// below the subcircuit, lower case, joined by dots, as ngspice names them.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Flat {
    pub transistors: Vec<Transistor>,
    pub resistors: Vec<String>,
}

/// Flattens subcircuit `top` of `text`. A call of a subcircuit that the text defines
/// is expanded; a call of anything else must be a kit transistor. Extracted subnodes
/// such as `x__a_529_3238t10` are named by their net, the text before `__`.
pub fn flatten(text: &str, top: &str) -> Result<Flat, String> {
    let subcircuit = read_subcircuit(text, top)?;
    let nets: BTreeMap<String, String> = subcircuit
        .ports
        .iter()
        .map(|port| (port.clone(), net_of(port)))
        .collect();
    let mut flat = Flat::default();
    expand(text, &subcircuit.body, "", &nets, &mut flat, 0)?;
    if flat.transistors.is_empty() {
        return Err(format!("subcircuit {top} holds no transistor"));
    }
    Ok(flat)
}

fn expand(
    text: &str,
    body: &[String],
    prefix: &str,
    nets: &BTreeMap<String, String>,
    flat: &mut Flat,
    depth: usize,
) -> Result<(), String> {
    if depth > 8 {
        return Err("subcircuits nest deeper than 8 levels".to_string());
    }
    let net = |name: &str| {
        let name = name.to_ascii_lowercase();
        nets.get(&name)
            .cloned()
            .unwrap_or_else(|| format!("{prefix}{}", net_of(&name)))
    };
    for line in body {
        let tokens: Vec<&str> = line.split_whitespace().collect();
        let name = tokens[0].to_ascii_lowercase();
        let path = format!("{prefix}{name}");
        match name.chars().next() {
            Some('x') => {
                let positional: Vec<&str> = tokens[1..]
                    .iter()
                    .copied()
                    .take_while(|token| !token.contains('='))
                    .collect();
                let Some((model, pins)) = positional.split_last() else {
                    return Err(format!("`{line}` calls no subcircuit"));
                };
                if let Ok(inner) = read_subcircuit(text, model) {
                    if inner.ports.len() != pins.len() {
                        return Err(format!(
                            "`{line}` gives {} nets to {model}, which has {} ports",
                            pins.len(),
                            inner.ports.len()
                        ));
                    }
                    let inner_nets = inner
                        .ports
                        .iter()
                        .zip(pins.iter())
                        .map(|(port, pin)| (port.clone(), net(pin)))
                        .collect();
                    expand(
                        text,
                        &inner.body,
                        &format!("{path}."),
                        &inner_nets,
                        flat,
                        depth + 1,
                    )?;
                    continue;
                }
                let device = Device::from_model(&model.to_ascii_lowercase()).ok_or_else(|| {
                    format!("`{line}`: {model} is neither a subcircuit here nor a kit transistor")
                })?;
                if pins.len() != 4 {
                    return Err(format!(
                        "`{line}`: a transistor has 4 nets, not {}",
                        pins.len()
                    ));
                }
                let size = |key: &str| -> Result<f64, String> {
                    let value = tokens
                        .iter()
                        .filter_map(|token| token.split_once('='))
                        .find(|(k, _)| k.eq_ignore_ascii_case(key))
                        .map(|(_, v)| v)
                        .ok_or_else(|| format!("`{line}` gives no {key}"))?;
                    match value.parse::<f64>() {
                        Ok(v) if v > 0.0 && v.is_finite() => Ok(v),
                        _ => Err(format!("`{line}`: {key}={value} is not a size in um")),
                    }
                };
                flat.transistors.push(Transistor {
                    path,
                    device,
                    nets: [net(pins[0]), net(pins[1]), net(pins[2]), net(pins[3])],
                    w: size("w")?,
                    l: size("l")?,
                });
            }
            Some('r') => flat.resistors.push(path),
            Some('c') => {}
            _ => {
                return Err(format!(
                    "`{line}` is an element that the reference bench does not read"
                ))
            }
        }
    }
    Ok(())
}

/// Where a device's noise goes in the split.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Role {
    Pair,
    Load,
    TailBias,
    /// Dummies, wiring and the bench.
    Other,
}

/// The role of a transistor, from its nets: a dummy has drain, gate and source on
/// one net, the pair's gates are on the inputs, the load is PMOS on vdd, and the
/// tail and its bias diode have their gates on nb.
pub fn role(transistor: &Transistor) -> Result<Role, String> {
    let [drain, gate, source, _] = &transistor.nets;
    if drain == gate && gate == source {
        return Ok(Role::Other);
    }
    let on = |net: &str| drain == net || source == net;
    match (transistor.device.polarity(), gate.as_str()) {
        (Polarity::N, "inp" | "inn") if on("tail") => Ok(Role::Pair),
        (Polarity::N, "nb") if on("vss") => Ok(Role::TailBias),
        (Polarity::P, _) if on("vdd") => Ok(Role::Load),
        _ => Err(format!(
            "{} ({} with drain {drain}, gate {gate}, source {source}) is no device of OTA-A",
            transistor.path,
            transistor.device.model()
        )),
    }
}

/// The drain of a transistor of OTA-A. An extracted netlist may name either end
/// of a channel first, so the drain is the end away from the net that sources it.
fn drain(transistor: &Transistor, role: Role) -> &str {
    let [first, _, second, _] = &transistor.nets;
    let source = match role {
        Role::Pair => "tail",
        Role::Load => "vdd",
        Role::TailBias => "vss",
        Role::Other => return first,
    };
    if first == source {
        second
    } else {
        first
    }
}

const LESSON_NMOS: &str = "sky130_fd_pr__nfet_01v8";
const LESSON_PMOS: &str = "sky130_fd_pr__pfet_01v8";

/// The sizes of the pair, load and tail, each side's W summed over its fingers.
/// Every device must be the lesson's.
pub fn sizes(flat: &Flat) -> Result<Sizes, String> {
    let mut sides: BTreeMap<(&str, &str), (f64, Vec<f64>)> = BTreeMap::new();
    for transistor in &flat.transistors {
        let gate = transistor.nets[1].as_str();
        let role = role(transistor)?;
        let diode = if drain(transistor, role) == gate {
            "diode"
        } else {
            "output"
        };
        let (key, model) = match role {
            Role::Pair => (("pair", gate), LESSON_NMOS),
            Role::Load => (("load", diode), LESSON_PMOS),
            Role::TailBias => (("tail", diode), LESSON_NMOS),
            Role::Other => continue,
        };
        if transistor.device.model() != model {
            return Err(format!(
                "{} is {}, and the lesson's {} is {model}",
                transistor.path,
                transistor.device.model(),
                key.0
            ));
        }
        let side = sides.entry(key).or_default();
        side.0 += transistor.w;
        side.1.push(transistor.l);
    }
    let mut part = |name: &'static str, keys: [&'static str; 2]| -> Result<[f64; 2], String> {
        let mut found = Vec::new();
        for key in keys {
            let (w, lengths) = sides
                .remove(&(name, key))
                .ok_or_else(|| format!("the {name} has no {key} side"))?;
            if lengths.iter().any(|l| (l - lengths[0]).abs() > 1e-9) {
                return Err(format!(
                    "the {key} side of the {name} mixes lengths {lengths:?}"
                ));
            }
            found.push([w, lengths[0]]);
        }
        if (found[0][0] - found[1][0]).abs() > 1e-9 || (found[0][1] - found[1][1]).abs() > 1e-9 {
            return Err(format!(
                "the {name}'s sides differ, {}/{} on {} and {}/{} on {}",
                trim(found[0][0]),
                trim(found[0][1]),
                keys[0],
                trim(found[1][0]),
                trim(found[1][1]),
                keys[1]
            ));
        }
        Ok(found[0])
    };
    let found = Sizes {
        pair: part("pair", ["inp", "inn"])?,
        load: part("load", ["diode", "output"])?,
        tail: part("tail", ["diode", "output"])?,
    };
    if let Some(((name, key), _)) = sides.into_iter().next() {
        return Err(format!("the {name} has a side on {key} besides its two"));
    }
    Ok(found)
}

/// The columns of `wrdata`, one row a frequency.
#[derive(Clone, Debug, PartialEq)]
pub struct Spectrum {
    pub names: Vec<String>,
    pub rows: Vec<Vec<f64>>,
}

/// Reads what `wrdata` wrote with `wr_singlescale` and `wr_vecnames`. A short or
/// garbled file is an error.
pub fn parse_spectrum(text: &str) -> Result<Spectrum, String> {
    let mut lines = text.lines().filter(|line| !line.trim().is_empty());
    let header = lines.next().ok_or("the spectrum is empty")?;
    let names: Vec<String> = header.split_whitespace().map(str::to_string).collect();
    if names.first().map(String::as_str) != Some("frequency") {
        return Err(format!(
            "the spectrum's header starts `{}`, not frequency",
            names.first().map_or("", |s| s)
        ));
    }
    for required in ["inoise_spectrum", "onoise_spectrum"] {
        if !names.iter().any(|name| name == required) {
            return Err(format!("the spectrum has no column {required}"));
        }
    }
    let mut rows = Vec::new();
    for (index, line) in lines.enumerate() {
        let values: Vec<f64> = line
            .split_whitespace()
            .map(|token| token.parse::<f64>().ok().filter(|v| v.is_finite()))
            .collect::<Option<_>>()
            .ok_or_else(|| {
                format!(
                    "row {} of the spectrum holds a value that is not a number",
                    index + 1
                )
            })?;
        if values.len() != names.len() {
            return Err(format!(
                "row {} of the spectrum has {} values, and its header names {}",
                index + 1,
                values.len(),
                names.len()
            ));
        }
        rows.push(values);
    }
    if rows.len() != POINTS {
        return Err(format!(
            "the spectrum has {} rows, and the noise run makes {POINTS}",
            rows.len()
        ));
    }
    let spectrum = Spectrum { names, rows };
    let frequency = spectrum.column("frequency")?;
    if frequency.windows(2).any(|pair| pair[1] <= pair[0]) || frequency[0] <= 0.0 {
        return Err("the spectrum's frequencies do not rise from above zero".to_string());
    }
    for name in ["inoise_spectrum", "onoise_spectrum"] {
        if spectrum.column(name)?.iter().any(|&v| v <= 0.0) {
            return Err(format!(
                "the spectrum's {name} holds a value of zero or less"
            ));
        }
    }
    for (index, name) in spectrum.names.iter().enumerate() {
        if spectrum.rows.iter().any(|row| row[index] < 0.0) {
            return Err(format!("the spectrum's {name} holds a negative density"));
        }
    }
    Ok(spectrum)
}

impl Spectrum {
    pub fn column(&self, name: &str) -> Result<Vec<f64>, String> {
        let index = self
            .names
            .iter()
            .position(|n| n == name)
            .ok_or_else(|| format!("the spectrum has no column {name}"))?;
        Ok(self.rows.iter().map(|row| row[index]).collect())
    }

    /// The row at `frequency`, which must be one of the run's points.
    pub fn row_at(&self, frequency: f64) -> Result<usize, String> {
        let scale: Vec<f64> = self.rows.iter().map(|row| row[0]).collect();
        point(&scale, frequency)
            .ok_or_else(|| format!("the spectrum has no point at {frequency} Hz"))
    }
}

/// The index of `frequency` in a sweep, within rounding of the printed value.
fn point(sweep: &[f64], frequency: f64) -> Option<usize> {
    sweep
        .iter()
        .position(|&f| (f / frequency - 1.0).abs() < 1e-6)
}

/// The rms input noise over `band`. Over each interval of the sweep the output
/// noise power is integrated as a power law of frequency and referred to the input
/// by the gain at the interval's upper end. ngspice's `inoise_total` does this for
/// each source on its own and adds the results.
pub fn band_noise(
    frequency: &[f64],
    output: &[f64],
    input: &[f64],
    band: (f64, f64),
) -> Result<f64, String> {
    let at = |f: f64| {
        point(frequency, f)
            .ok_or_else(|| format!("the spectrum has no point at the band edge {f} Hz"))
    };
    let (first, last) = (at(band.0)?, at(band.1)?);
    if last <= first {
        return Err(format!(
            "the band from {} to {} Hz is empty",
            band.0, band.1
        ));
    }
    let mut power = 0.0;
    for index in first + 1..=last {
        let (f1, f2) = (frequency[index - 1], frequency[index]);
        let (p1, p2) = (output[index - 1].powi(2), output[index].powi(2));
        if p1 <= 0.0 || p2 <= 0.0 {
            return Err(format!("the output noise is zero between {f1} and {f2} Hz"));
        }
        let exponent = (p2 / p1).ln() / (f2 / f1).ln();
        let integral = if (exponent + 1.0).abs() < 1e-9 {
            p1 * f1 * (f2 / f1).ln()
        } else {
            p1 * f1 / (exponent + 1.0) * ((f2 / f1).powf(exponent + 1.0) - 1.0)
        };
        let gain = output[index] / input[index];
        power += integral / (gain * gain);
    }
    Ok(power.sqrt())
}

/// The column of the ac analysis's `wrdata` file that holds |v(out)|.
pub const MAGNITUDE: &str = "vm(out)";

/// The frequency where |v(out)| falls through 1, from what `wrdata` wrote of the ac
/// analysis with `wr_singlescale` and `wr_vecnames`. Between the two points around
/// the crossing the magnitude is taken as a power law of frequency. A sweep that
/// starts at or below 1, never falls through it or crosses it more than once has
/// no unity-gain frequency, and neither has a garbled file.
pub fn unity_gain(text: &str) -> Result<f64, String> {
    let mut lines = text
        .lines()
        .enumerate()
        .filter(|(_, line)| !line.trim().is_empty());
    let (_, header) = lines.next().ok_or("the response is empty")?;
    let names: Vec<&str> = header.split_whitespace().collect();
    if names.first() != Some(&"frequency") {
        return Err(format!(
            "line 1 of the response starts `{}`, not frequency",
            names.first().unwrap_or(&"")
        ));
    }
    let column = names
        .iter()
        .position(|name| *name == MAGNITUDE)
        .ok_or_else(|| format!("the response has no column {MAGNITUDE}"))?;

    let mut points = Vec::new();
    for (index, line) in lines {
        let values: Vec<&str> = line.split_whitespace().collect();
        if values.len() != names.len() {
            return Err(format!(
                "line {} of the response has {} values, and its header names {}",
                index + 1,
                values.len(),
                names.len()
            ));
        }
        let positive = |token: &str| {
            token
                .parse::<f64>()
                .ok()
                .filter(|value| value.is_finite() && *value > 0.0)
        };
        match (positive(values[0]), positive(values[column])) {
            (Some(frequency), Some(magnitude)) => points.push((frequency, magnitude)),
            _ => {
                return Err(format!(
                    "line {} of the response, `{}`, holds no positive frequency and {MAGNITUDE}",
                    index + 1,
                    line.trim()
                ))
            }
        }
    }
    if points.len() < 2 {
        return Err(format!(
            "the response has {} points, and a crossing needs two",
            points.len()
        ));
    }
    points.sort_by(|a, b| a.0.total_cmp(&b.0));
    if let Some(pair) = points.windows(2).find(|pair| pair[0].0 == pair[1].0) {
        return Err(format!("the response has two points at {:e} Hz", pair[0].0));
    }

    let (first, last) = (points[0], points[points.len() - 1]);
    if first.1 <= 1.0 {
        return Err(format!(
            "{MAGNITUDE} is {:e} at the sweep's first point, {:e} Hz, and must start above 1",
            first.1, first.0
        ));
    }
    let crossings: Vec<usize> = (1..points.len())
        .filter(|&k| (points[k - 1].1 > 1.0) != (points[k].1 > 1.0))
        .collect();
    match crossings[..] {
        [] => Err(format!(
            "{MAGNITUDE} stays above 1 up to the sweep's last point, {:e} Hz",
            last.0
        )),
        [k] => {
            let ((f1, m1), (f2, m2)) = (points[k - 1], points[k]);
            let fraction = m1.ln() / (m1.ln() - m2.ln());
            Ok(f1 * (f2 / f1).powf(fraction))
        }
        _ => Err(format!(
            "{MAGNITUDE} crosses 1 {} times, near {}",
            crossings.len(),
            crossings
                .iter()
                .map(|&k| format!("{:e} Hz", points[k].0))
                .collect::<Vec<_>>()
                .join(", ")
        )),
    }
}

/// Input-referred rows: pair flicker, pair thermal, load flicker, load thermal,
/// tail and bias, other sources, and the total.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Split {
    pub rows: [f64; 7],
}

pub const SPLIT_ROWS: [&str; 7] = [
    "pair flicker",
    "pair thermal",
    "load flicker",
    "load thermal",
    "tail and bias",
    "other sources",
    "total",
];

/// Where a noise vector of ngspice belongs: the leaf it names and its part, or the
/// leaf's total where there is no part.
fn attribute<'a>(vector: &'a str, leaves: &[&'a str]) -> Option<(String, Option<&'a str>)> {
    let rest = vector
        .strip_prefix("onoise.")
        .or_else(|| vector.strip_prefix("onoise_"))?;
    if let Some(bench) = BENCH_SOURCES.iter().find(|name| {
        rest == **name
            || rest
                .strip_prefix(**name)
                .is_some_and(|r| r.starts_with('_'))
    }) {
        let part = rest[bench.len()..].strip_prefix('_');
        return Some((format!("bench {bench}"), part));
    }
    let (_, below) = rest.split_once('.')?;
    let inner = below.strip_prefix(INSTANCE)?.strip_prefix('.')?;
    let leaf = leaves
        .iter()
        .filter(|leaf| {
            inner
                .strip_prefix(**leaf)
                .is_some_and(|r| r.is_empty() || r.starts_with('.') || r.starts_with('_'))
        })
        .max_by_key(|leaf| leaf.len())?;
    let remainder = &inner[leaf.len()..];
    let part = if let Some(part) = remainder.strip_prefix('_') {
        Some(part)
    } else if let Some(model) = remainder.strip_prefix('.') {
        model.split_once('.').map(|(_, part)| part)
    } else {
        None
    };
    Some((leaf.to_string(), part))
}

/// The split at one frequency. `sources` are the vectors of that row other than
/// the frequency and the two spectra, with their output densities in V/rtHz.
pub fn split(
    sources: &[(&str, f64)],
    roles: &BTreeMap<String, Role>,
    output: f64,
    input: f64,
) -> Result<Split, String> {
    let leaves: Vec<&str> = roles.keys().map(String::as_str).collect();
    let mut totals: BTreeMap<String, f64> = BTreeMap::new();
    let mut parts: BTreeMap<(String, String), f64> = BTreeMap::new();
    for &(vector, density) in sources {
        let (leaf, part) = attribute(vector, &leaves).ok_or_else(|| {
            format!("noise source {vector} belongs to no device of the amplifier")
        })?;
        match part {
            None => {
                if totals.insert(leaf.clone(), density * density).is_some() {
                    return Err(format!("{leaf} has two totals"));
                }
            }
            Some(part) => {
                parts.insert((leaf, part.to_string()), density * density);
            }
        }
    }

    let mut power = [0.0; 6];
    let mut add = |row: usize, value: f64| power[row] += value;
    for (leaf, role) in roles {
        let total = *totals
            .get(leaf)
            .ok_or_else(|| format!("the run wrote no noise of {leaf}"))?;
        let (flicker_row, thermal_row) = match role {
            Role::Pair => (0, 1),
            Role::Load => (2, 3),
            Role::TailBias => {
                add(4, total);
                continue;
            }
            Role::Other => {
                add(5, total);
                continue;
            }
        };
        let part = |name: &str| {
            parts
                .get(&(leaf.clone(), name.to_string()))
                .copied()
                .ok_or_else(|| format!("the run wrote no {name} noise of {leaf}"))
        };
        let (flicker, thermal) = (part("1overf")?, part("id")?);
        let rest = total - flicker - thermal;
        if rest < -1e-6 * total {
            return Err(format!(
                "the flicker and thermal noise of {leaf} exceed its total"
            ));
        }
        add(flicker_row, flicker);
        add(thermal_row, thermal);
        add(5, rest.max(0.0));
    }
    for leaf in totals.keys() {
        if leaf.starts_with("bench ") {
            add(5, totals[leaf]);
        }
    }

    let sum = power.iter().sum::<f64>().sqrt();
    if sum.is_nan() || sum <= 0.0 || (sum / output - 1.0).abs() > SUM_TOLERANCE {
        return Err(format!(
            "the noise sources add up to {sum:.4e} V/rtHz, and the output noise is {output:.4e}"
        ));
    }
    let gain = output / input;
    let mut rows = [0.0; 7];
    for (row, value) in rows.iter_mut().zip(power) {
        *row = value.sqrt() / gain;
    }
    rows[6] = input;
    Ok(Split { rows })
}

/// What the noise analysis gives.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Noise {
    pub gain_1k: f64,
    /// Input noise at 1 kHz, 1 MHz and 10 MHz, in V/rtHz.
    pub density: [f64; 3],
    /// Input noise from 10 Hz to 100 kHz, in V rms.
    pub band: f64,
    pub split_1k: Split,
    pub split_10meg: Split,
}

/// What one column reports.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Figures {
    pub noise: Noise,
    /// Where |v(out)| of the ac analysis falls through 1, in Hz.
    pub unity_gain: f64,
}

impl Figures {
    pub fn values(&self) -> [f64; 6] {
        [
            self.noise.gain_1k,
            self.unity_gain,
            self.noise.density[0],
            self.noise.density[1],
            self.noise.density[2],
            self.noise.band,
        ]
    }
}

pub const FIGURE_ROWS: [&str; 6] = [
    "gain at 1 kHz",
    "unity-gain frequency (MHz)",
    "input noise at 1 kHz (nV/rtHz)",
    "input noise at 1 MHz (nV/rtHz)",
    "input noise at 10 MHz (nV/rtHz)",
    "input noise from 10 Hz to 100 kHz (uV rms)",
];

/// The figures of one noise analysis, from its spectrum and the roles of its devices.
pub fn figures(spectrum: &Spectrum, roles: &BTreeMap<String, Role>) -> Result<Noise, String> {
    let frequency = spectrum.column("frequency")?;
    let output = spectrum.column("onoise_spectrum")?;
    let input = spectrum.column("inoise_spectrum")?;
    let at = |f: f64| spectrum.row_at(f);
    let split_at = |f: f64| -> Result<Split, String> {
        let row = at(f)?;
        let sources: Vec<(&str, f64)> = spectrum
            .names
            .iter()
            .zip(&spectrum.rows[row])
            .filter(|(name, _)| {
                !matches!(
                    name.as_str(),
                    "frequency" | "inoise_spectrum" | "onoise_spectrum"
                )
            })
            .map(|(name, &value)| (name.as_str(), value))
            .collect();
        split(&sources, roles, output[row], input[row])
    };
    let kilohertz = at(SPOTS[0])?;
    Ok(Noise {
        gain_1k: output[kilohertz] / input[kilohertz],
        density: [input[kilohertz], input[at(SPOTS[1])?], input[at(SPOTS[2])?]],
        band: band_noise(&frequency, &output, &input, BAND)?,
        split_1k: split_at(SPOTS[0])?,
        split_10meg: split_at(SPOTS[2])?,
    })
}

/// The roles of every noisy leaf of a flattened amplifier, keyed by path.
pub fn roles(flat: &Flat) -> Result<BTreeMap<String, Role>, String> {
    let mut roles = BTreeMap::new();
    for transistor in &flat.transistors {
        roles.insert(transistor.path.clone(), role(transistor)?);
    }
    for resistor in &flat.resistors {
        roles.insert(resistor.clone(), Role::Other);
    }
    Ok(roles)
}

/// The lesson's deck of a sizing, single devices as the lesson draws them.
pub fn lesson_netlist(name: &str, sizes: &Sizes) -> String {
    let [pw, pl] = sizes.pair;
    let [lw, ll] = sizes.load;
    let [tw, tl] = sizes.tail;
    let (n, p) = (LESSON_NMOS, LESSON_PMOS);
    format!(
        "* OTA-A of the lesson, written by wairn reference\n\
         .subckt {name} inp inn out vdd vss nb\n\
         XM1 x inp tail vss {n} W={pw} L={pl}\n\
         XM2 out inn tail vss {n} W={pw} L={pl}\n\
         XM3 x x vdd vdd {p} W={lw} L={ll}\n\
         XM4 out x vdd vdd {p} W={lw} L={ll}\n\
         XMB nb nb vss vss {n} W={tw} L={tl}\n\
         XM5 tail nb vss vss {n} W={tw} L={tl}\n\
         .ends {name}\n"
    )
}

/// The lesson's bench around subcircuit `name` of `netlist.spice`, whose ports
/// come in the order `ports`. Each of `probes` (such as
/// `@m.xota.xm1.msky130_fd_pr__nfet_01v8[gm]`) is printed after the ac analysis,
/// at its operating point.
pub fn bench(
    models: &Path,
    name: &str,
    ports: &[String],
    probes: &[&str],
) -> Result<String, String> {
    let mut pins = Vec::new();
    for port in ports {
        let (_, net) = BENCH_NETS.iter().find(|(p, _)| p == port).ok_or_else(|| {
            format!("subcircuit {name} has a port {port}, which the bench does not know")
        })?;
        pins.push(*net);
    }
    for (port, _) in BENCH_NETS {
        if !ports.iter().any(|p| p == port) {
            return Err(format!("subcircuit {name} has no port {port}"));
        }
    }
    let prints: String = probes
        .iter()
        .map(|probe| format!("print {probe}\n"))
        .collect();
    Ok(format!(
        "* OTA-A bench of the lesson on input-referred noise, written by wairn reference\n\
         .lib \"{}\" tt\n\
         .include \"netlist.spice\"\n\
         VDD vdd 0 1.8\n\
         IB vdd nb {}\n\
         VIP inp 0 DC 0.9 AC 1\n\
         {INSTANCE} {} {name}\n\
         CL out 0 1p\n\
         RF out inn 1T\n\
         CF inn 0 1\n\
         .control\n\
         version -s\n\
         set wr_singlescale\n\
         set wr_vecnames\n\
         noise v(out) VIP dec 10 10 10meg 1\n\
         setplot noise1\n\
         wrdata spectrum.txt all\n\
         ac dec 100 1 1g\n\
         wrdata response.txt {MAGNITUDE}\n\
         {prints}\
         .endc\n\
         .end\n",
        models.display(),
        BIAS_CURRENT,
        pins.join(" ")
    ))
}

/// One ngspice run: a netlist and the subcircuit in it to bench.
#[derive(Clone, Debug)]
pub struct Job {
    pub column: Column,
    pub variant: char,
    pub netlist: String,
    pub subcircuit: String,
    pub flat: Flat,
    pub roles: BTreeMap<String, Role>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Column {
    Lesson,
    Generated,
    Extracted,
}

impl Column {
    pub fn title(&self) -> &'static str {
        match self {
            Column::Lesson => "lesson deck",
            Column::Generated => "wairn netlist",
            Column::Extracted => "extracted",
        }
    }

    fn folder(&self) -> &'static str {
        match self {
            Column::Lesson => "lesson",
            Column::Generated => "generated",
            Column::Extracted => "extracted",
        }
    }
}

impl Job {
    pub fn new(
        column: Column,
        variant: char,
        netlist: String,
        subcircuit: &str,
    ) -> Result<Job, String> {
        let flat = flatten(&netlist, subcircuit)?;
        Ok(Job {
            column,
            variant,
            roles: roles(&flat)?,
            flat,
            netlist,
            subcircuit: subcircuit.to_string(),
        })
    }

    /// Writes the netlist and its bench into `out/COLUMN_VARIANT/`, runs ngspice and reads
    /// the figures.
    pub fn run(&self, models: &Path, out: &Path) -> Result<Figures, String> {
        self.run_probed(models, out, &[])
            .map(|(figures, _)| figures)
    }

    /// As `run`, and returns the value of each of `probes` as `bench` prints it.
    pub fn run_probed(
        &self,
        models: &Path,
        out: &Path,
        probes: &[&str],
    ) -> Result<(Figures, Vec<f64>), String> {
        let folder = out.join(format!("{}_{}", self.column.folder(), self.variant));
        let at = |e: std::io::Error| format!("{}: {e}", folder.display());
        if folder.exists() {
            fs::remove_dir_all(&folder).map_err(at)?;
        }
        fs::create_dir_all(&folder).map_err(at)?;
        let ports = read_subcircuit(&self.netlist, &self.subcircuit)?.ports;
        let deck = bench(models, &self.subcircuit, &ports, probes)?;
        fs::write(folder.join("netlist.spice"), &self.netlist).map_err(at)?;
        let log = spice::run(&folder, &deck)?;
        let read = |name: &str| {
            let path = folder.join(name);
            let text = fs::read_to_string(&path).map_err(|e| format!("{}: {e}", path.display()))?;
            Ok::<_, String>((path, text))
        };

        let (path, text) = read("spectrum.txt")?;
        let spectrum = parse_spectrum(&text).map_err(|e| format!("{}: {e}", path.display()))?;
        let (response, text) = read("response.txt")?;
        let crossing = unity_gain(&text).map_err(|e| format!("{}: {e}", response.display()))?;
        let noise =
            figures(&spectrum, &self.roles).map_err(|e| format!("{}: {e}", path.display()))?;
        let values = probes
            .iter()
            .map(|probe| spice::value(&log, probe))
            .collect::<Result<Vec<f64>, String>>()
            .map_err(|e| format!("{}: {e}", folder.join("run.log").display()))?;
        Ok((
            Figures {
                noise,
                unity_gain: crossing,
            },
            values,
        ))
    }
}

pub struct Options {
    pub published: PathBuf,
    pub extracted: PathBuf,
    pub out: PathBuf,
    pub jobs: usize,
}

/// The figures of every column, keyed by variant and column.
pub type Results = BTreeMap<(char, Column), Figures>;

/// Reads every input and sets up the seven runs, the lesson's deck and the
/// generated netlist of each sizing and the extracted netlist of A.
pub fn prepare(files: &[PathBuf], options: &Options) -> Result<(Published, Vec<Job>), String> {
    let published = read_published(&options.published)?;
    let mut jobs = Vec::new();
    let mut generated: BTreeMap<char, (String, PathBuf)> = BTreeMap::new();
    for file in files {
        let spec = read_cell(file).map_err(|e| e.to_string())?;
        if !matches!(spec.primitive, Primitive::Ota(_)) {
            return Err(format!("{}: is not a reference OTA", file.display()));
        }
        let netlist = spec.draw().to_spice();
        let flat = flatten(&netlist, &spec.name).map_err(|e| format!("{}: {e}", file.display()))?;
        let found = sizes(&flat).map_err(|e| format!("{}: {e}", file.display()))?;
        let (variant, _) = published
            .variants()
            .into_iter()
            .find(|(_, variant)| variant.sizes().matches(&found))
            .ok_or_else(|| {
                format!(
                    "{}: {} is none of the lesson's sizings",
                    file.display(),
                    found.describe()
                )
            })?;
        if let Some((_, other)) = generated.get(&variant) {
            return Err(format!(
                "{} and {} both have the sizes of variant {}",
                other.display(),
                file.display(),
                variant.to_ascii_uppercase()
            ));
        }
        generated.insert(variant, (spec.name.clone(), file.clone()));
        jobs.push(Job::new(Column::Generated, variant, netlist, &spec.name)?);
    }
    for (variant, sizing) in published.variants() {
        if !generated.contains_key(&variant) {
            return Err(format!(
                "no cell file given has the sizes of variant {} ({})",
                variant.to_ascii_uppercase(),
                sizing.sizes().describe()
            ));
        }
        let name = format!("ota_a_lesson_{variant}");
        jobs.push(Job::new(
            Column::Lesson,
            variant,
            lesson_netlist(&name, &sizing.sizes()),
            &name,
        )?);
    }

    let (name, file) = &generated[&'a'];
    let path = options.extracted.join(format!("{name}.spice"));
    let netlist = fs::read_to_string(&path).map_err(|e| {
        format!(
            "{}: {e}; `signoff extract signoff/primitives.toml {name}` writes it after `make build/gds/{name}.gds`",
            path.display()
        )
    })?;
    let flat = flatten(&netlist, name).map_err(|e| format!("{}: {e}", path.display()))?;
    let found = sizes(&flat).map_err(|e| format!("{}: {e}", path.display()))?;
    if !found.matches(&published.a.sizes()) {
        return Err(format!(
            "{}: {} differs from {}, which is {}",
            path.display(),
            found.describe(),
            file.display(),
            published.a.sizes().describe()
        ));
    }
    jobs.push(
        Job::new(Column::Extracted, 'a', netlist, name)
            .map_err(|e| format!("{}: {e}", path.display()))?,
    );
    jobs.sort_by_key(|job| (job.variant, job.column));
    Ok((published, jobs))
}

/// Runs every job, `jobs` at a time, and returns each one's figures or error.
pub fn run_all(jobs: &[Job], options: &Options) -> Vec<Result<Figures, String>> {
    let models = match spice::model_library() {
        Ok(models) => models,
        Err(e) => return jobs.iter().map(|_| Err(e.clone())).collect(),
    };
    spice::each(jobs, options.jobs, |job| job.run(&models, &options.out))
}

/// Five significant digits.
fn significant(value: f64) -> String {
    significant_digits(value, 5)
}

/// `value` with `digits` significant digits and no exponent.
pub(crate) fn significant_digits(value: f64, digits: i32) -> String {
    let decimals = (digits - 1 - value.abs().log10().floor() as i32).max(0) as usize;
    format!("{value:.decimals$}")
}

fn show(value: f64, row: usize) -> String {
    match row {
        0 => significant(value),
        1 => significant(value * 1e-6),
        5 => significant(value * 1e6),
        _ => significant(value * 1e9),
    }
}

fn difference(own: f64, published: Option<f64>) -> String {
    match published {
        Some(published) => {
            let percent = 100.0 * (own / published - 1.0);
            if percent.abs() < 5e-4 {
                "0.000".to_string()
            } else {
                format!("{percent:+.3}")
            }
        }
        None => "not published".to_string(),
    }
}

/// The comparison as Markdown: the figures of each sizing and their split.
pub fn table(published: &Published, results: &Results) -> String {
    let mut text = String::new();
    for (variant, sizing) in published.variants() {
        let columns: Vec<Column> = results
            .keys()
            .filter(|(v, _)| *v == variant)
            .map(|(_, column)| *column)
            .collect();
        text.push_str(&format!(
            "\n## {}: {}\n\n| figure | published | {} | lesson deck against published (%) |\n|---|---:|{}---:|\n",
            variant.to_ascii_uppercase(),
            sizing.sizes().describe(),
            columns.iter().map(Column::title).collect::<Vec<_>>().join(" | "),
            "---:|".repeat(columns.len())
        ));
        let lesson = results.get(&(variant, Column::Lesson));
        for (row, label) in FIGURE_ROWS.iter().enumerate() {
            let given = sizing.values()[row];
            let cells: Vec<String> = columns
                .iter()
                .map(|column| show(results[&(variant, *column)].values()[row], row))
                .collect();
            text.push_str(&format!(
                "| {label} | {} | {} | {} |\n",
                given.map_or("not published".to_string(), |v| show(v, row)),
                cells.join(" | "),
                lesson.map_or("no run".to_string(), |l| difference(l.values()[row], given))
            ));
        }
        for (title, given, pick) in [
            (
                "1 kHz",
                &sizing.split_1k,
                (|f: &Figures| f.noise.split_1k) as fn(&Figures) -> Split,
            ),
            ("10 MHz", &sizing.split_10meg, |f: &Figures| {
                f.noise.split_10meg
            }),
        ] {
            text.push_str(&format!(
                "\n### {}: input noise by device at {title} (nV/rtHz)\n\n| row | published | {} | lesson deck against published (%) |\n|---|---:|{}---:|\n",
                variant.to_ascii_uppercase(),
                columns.iter().map(Column::title).collect::<Vec<_>>().join(" | "),
                "---:|".repeat(columns.len())
            ));
            let given = given.as_ref().map(PublishedSplit::values);
            for (row, label) in SPLIT_ROWS.iter().enumerate() {
                let value = given.and_then(|g| g[row]);
                let cells: Vec<String> = columns
                    .iter()
                    .map(|column| significant(pick(&results[&(variant, *column)]).rows[row] * 1e9))
                    .collect();
                text.push_str(&format!(
                    "| {label} | {} | {} | {} |\n",
                    value.map_or("not published".to_string(), |v| significant(v * 1e9)),
                    cells.join(" | "),
                    lesson.map_or("no run".to_string(), |l| difference(
                        pick(l).rows[row],
                        value
                    ))
                ));
            }
        }
    }
    text
}

/// How the devices of a flattened amplifier are fingered, as a clause.
pub fn fingering(flat: &Flat) -> Result<String, String> {
    let mut parts = Vec::new();
    for (name, wanted) in [
        ("input", Role::Pair),
        ("load", Role::Load),
        ("tail", Role::TailBias),
    ] {
        let fingers: Vec<&Transistor> = flat
            .transistors
            .iter()
            .filter(|t| role(t).is_ok_and(|r| r == wanted))
            .collect();
        let Some(first) = fingers.first() else {
            return Err(format!("the amplifier has no {name} device"));
        };
        let count = fingers.len() / 2;
        let each = if fingers.iter().all(|t| t.w == first.w && t.l == first.l) {
            format!("{}/{}", trim(first.w), trim(first.l))
        } else {
            "unequal sizes".to_string()
        };
        let device = format!("{}/{}", trim(first.w * count as f64), trim(first.l));
        parts.push(if count == 1 {
            format!("each {device} {name} device is one device")
        } else {
            format!("each {device} {name} device is {count} fingers of {each}")
        });
    }
    Ok(format!("{}, {} and {}", parts[0], parts[1], parts[2]))
}

fn generated_fingering(jobs: &[Job]) -> Result<String, String> {
    let job = jobs
        .iter()
        .find(|job| job.variant == 'a' && job.column == Column::Generated)
        .ok_or("no generated netlist of A")?;
    fingering(&job.flat)
}

/// The sentences of the document that read the figures of A.
pub fn findings(fingering: &str, results: &Results) -> Result<String, String> {
    let get = |column| {
        results
            .get(&('a', column))
            .ok_or_else(|| format!("no {} column of A", Column::title(&column)))
    };
    let (lesson, generated, extracted) = (
        get(Column::Lesson)?,
        get(Column::Generated)?,
        get(Column::Extracted)?,
    );
    let percent = |a: f64, b: f64| 100.0 * (a / b - 1.0);
    let gain = percent(extracted.noise.gain_1k, generated.noise.gain_1k);
    let noise = percent(extracted.noise.density[0], generated.noise.density[0]);
    let unity_gain = percent(extracted.unity_gain, generated.unity_gain);
    let verdict = if gain.abs() <= 5.0 && noise.abs() <= 5.0 {
        "both within 5%"
    } else {
        "at least one of them more than 5% away"
    };
    let mut fingering = fingering.to_string();
    if let Some(first) = fingering.get_mut(..1) {
        first.make_ascii_uppercase();
    }
    Ok(format!(
        "The generated netlist of A differs from the lesson's deck only in its fingers. {fingering}. \
         Since the two differ only there, the fingers \
         alone move the gain at 1 kHz to {} from the lesson deck's {}, and the input noise at 1 kHz \
         to {} from {} nV/rtHz. The kit's models are binned by width, and a finger can fall in \
         another bin than the whole device.\n\n\
         The extracted netlist adds the dummies, the junctions and the wiring's resistance and \
         capacitance. Its gain at 1 kHz is {gain:+.2}% and its input noise at 1 kHz {noise:+.2}% from \
         the generated netlist's, {verdict}. Its unity-gain frequency is {} MHz, {unity_gain:+.2}% from \
         the generated netlist's {} MHz.\n",
        significant(generated.noise.gain_1k),
        significant(lesson.noise.gain_1k),
        significant(generated.noise.density[0] * 1e9),
        significant(lesson.noise.density[0] * 1e9),
        significant(extracted.unity_gain * 1e-6),
        significant(generated.unity_gain * 1e-6),
    ))
}

/// Prepares, runs and tabulates, and returns the table. Any input or run that
/// fails fails the whole, so no column is left blank, and every failed run is
/// named in the error.
pub fn run(files: &[PathBuf], options: &Options, command: &str) -> Result<String, String> {
    let path = options.out.join("reference.md");
    if path.exists() {
        fs::remove_file(&path).map_err(|e| format!("{}: {e}", path.display()))?;
    }
    let (published, jobs) = prepare(files, options)?;
    fs::create_dir_all(&options.out).map_err(|e| format!("{}: {e}", options.out.display()))?;
    let outcomes = run_all(&jobs, options);
    let mut results = Results::new();
    let mut failures = Vec::new();
    for (job, outcome) in jobs.iter().zip(outcomes) {
        match outcome {
            Ok(figures) => {
                results.insert((job.variant, job.column), figures);
            }
            Err(e) => failures.push(format!(
                "{} of {}: {e}",
                job.column.title(),
                job.variant.to_ascii_uppercase()
            )),
        }
    }
    if !failures.is_empty() {
        return Err(failures.join("\n"));
    }
    let text = format!(
        "# OTA-A against the lesson's figures\n\n\
         Written by `{command}` from {} ngspice runs; do not edit.\n\n\
         {}\n{}{}",
        jobs.len(),
        INTRODUCTION.replace("OUT", &format!("{}/", options.out.display())),
        findings(&generated_fingering(&jobs)?, &results)?,
        table(&published, &results)
    );
    fs::write(&path, &text).map_err(|e| format!("{}: {e}", path.display()))?;
    Ok(text)
}

const INTRODUCTION: &str = "The bench is the lesson's on input-referred noise. The supply is 1.8 V, 20 uA \
flows into nb, both inputs sit at 0.9 V, 1 pF loads out, and the loop is closed for DC from out to inn \
through 1 TOhm with 1 F from inn to ground. ngspice 45 runs `noise v(out) VIP dec 10 10 10meg 1` and \
`ac dec 100 1 1g` on the typical models, one run a column, each with one thread in its own folder under `OUT`. The \
published figures are the lesson's, made with ngspice 42, and the comparison gates nothing.\n\n\
The gain is onoise over inoise at 1 kHz. The rms input noise integrates the output noise power over each \
interval of the sweep as a power law of frequency and divides it by the squared gain at the interval's \
upper end. ngspice's `inoise_total` does the same for each noise source on its own before adding them, \
so the two can part where the sources' slopes differ. Each row of the split is the root of the summed powers of its devices' sources, divided by \
the gain. The flicker rows take the `1overf` source and the thermal rows the `id` source of each pair and \
load device, and the tail and bias row takes every source of the tail and its bias diode. The row of \
other sources holds the remaining sources of the pair and load devices, the dummies, the wiring and \
the bench's 1 TOhm resistor. The lesson publishes no such row.\n\n\
The DC loop's corner lies far below the sweep's first point at 1 Hz, so the ac analysis sees the open \
loop with inn at AC ground. \
The unity-gain frequency is where |v(out)| falls through 1, interpolated in log frequency and log \
magnitude between the two points around the crossing. The lesson publishes none.\n";

#[cfg(test)]
mod tests {
    use super::*;

    fn sweep() -> Vec<f64> {
        (0..POINTS)
            .map(|k| 10.0 * 10f64.powf(k as f64 / 10.0))
            .collect()
    }

    fn close(value: f64, expected: f64, tolerance: f64) -> bool {
        (value / expected - 1.0).abs() <= tolerance
    }

    #[test]
    fn flat_density_integrates_to_its_closed_form() {
        let frequency = sweep();
        let density = vec![10e-9; POINTS];
        let rms = band_noise(&frequency, &density, &density, BAND).unwrap();
        assert!(close(rms, 3.1621e-6, 1e-4), "{rms}");
    }

    #[test]
    fn flicker_density_integrates_to_its_closed_form() {
        let frequency = sweep();
        let v = 100e-9;
        let density: Vec<f64> = frequency.iter().map(|f| v / f.sqrt()).collect();
        let rms = band_noise(&frequency, &density, &density, BAND).unwrap();
        assert!(close(rms, v * (1e4f64.ln()).sqrt(), 1e-9), "{rms}");
    }

    #[test]
    fn band_is_referred_by_the_gain() {
        let frequency = sweep();
        let input = vec![10e-9; POINTS];
        let output: Vec<f64> = input.iter().map(|v| v * 50.0).collect();
        let rms = band_noise(&frequency, &output, &input, BAND).unwrap();
        assert!(close(rms, 3.1621e-6, 1e-4), "{rms}");
    }

    #[test]
    fn band_takes_only_its_own_intervals() {
        let frequency = sweep();
        // ten times the density outside the band must change nothing
        let density: Vec<f64> = frequency
            .iter()
            .map(|&f| {
                if (10.0..=1e5 * 1.000001).contains(&f) {
                    10e-9
                } else {
                    100e-9
                }
            })
            .collect();
        let rms = band_noise(&frequency, &density, &density, BAND).unwrap();
        assert!(close(rms, 3.1621e-6, 1e-4), "{rms}");
        let wider = band_noise(&frequency, &density, &density, (10.0, 1e6)).unwrap();
        assert!(wider > 10.0 * rms);
    }

    #[test]
    fn band_edges_off_the_sweep_fail() {
        let frequency = sweep();
        let density = vec![10e-9; POINTS];
        assert!(band_noise(&frequency, &density, &density, (15.0, 1e5)).is_err());
        assert!(band_noise(&frequency, &density, &density, (10.0, 2e7)).is_err());
        assert!(band_noise(&frequency, &density, &density, (1e5, 10.0)).is_err());
    }

    fn lesson_roles() -> BTreeMap<String, Role> {
        let netlist = lesson_netlist(
            "ota",
            &Sizes {
                pair: [10.0, 1.0],
                load: [8.0, 1.0],
                tail: [8.0, 1.0],
            },
        );
        roles(&flatten(&netlist, "ota").unwrap()).unwrap()
    }

    fn mos(leaf: &str, part: &str) -> String {
        let model = if leaf == "xm3" || leaf == "xm4" {
            "pfet"
        } else {
            "nfet"
        };
        let mut name = format!("onoise.m.xota.{leaf}.msky130_fd_pr__{model}_01v8");
        if !part.is_empty() {
            name.push('.');
            name.push_str(part);
        }
        name
    }

    /// Output densities of every source: flicker and thermal of each pair and load
    /// device, the tail and bias as a whole, and a little of the bench.
    fn contributions(pair: [f64; 2]) -> Vec<(String, f64)> {
        let mut sources = Vec::new();
        let mut device = |leaf: &str, flicker: f64, thermal: f64| {
            sources.push((mos(leaf, "1overf"), flicker));
            sources.push((mos(leaf, "id"), thermal));
            sources.push((mos(leaf, "rg"), 0.0));
            sources.push((
                mos(leaf, ""),
                (flicker * flicker + thermal * thermal).sqrt(),
            ));
        };
        device("xm1", pair[0], 2e-6);
        device("xm2", pair[1], 2e-6);
        device("xm3", 4e-6, 1e-6);
        device("xm4", 3e-6, 1e-6);
        sources.push((mos("xm5", ""), 5e-7));
        sources.push((mos("xmb", ""), 5e-7));
        sources.push(("onoise_rf".to_string(), 1e-9));
        sources.push(("onoise_rf_thermal".to_string(), 1e-9));
        sources
    }

    fn run_split(sources: &[(String, f64)], gain: f64) -> Result<Split, String> {
        let total = sources
            .iter()
            .filter(|(name, _)| name.ends_with("01v8") || name == "onoise_rf")
            .map(|(_, v)| v * v)
            .sum::<f64>()
            .sqrt();
        let borrowed: Vec<(&str, f64)> = sources.iter().map(|(n, v)| (n.as_str(), *v)).collect();
        split(&borrowed, &lesson_roles(), total, total / gain)
    }

    #[test]
    fn unequal_pair_devices_land_in_their_rows_in_either_order() {
        for pair in [[30e-6, 10e-6], [10e-6, 30e-6]] {
            let split = run_split(&contributions(pair), 100.0).unwrap();
            let rows = split.rows;
            assert!(
                close(
                    rows[0],
                    (30e-6f64.powi(2) + 10e-6f64.powi(2)).sqrt() / 100.0,
                    1e-12
                ),
                "{rows:?}"
            );
            assert!(close(rows[1], (2.0 * 4e-12f64).sqrt() / 100.0, 1e-12));
            assert!(close(rows[2], 5e-6 / 100.0, 1e-12));
            assert!(close(rows[3], 2f64.sqrt() * 1e-6 / 100.0, 1e-12));
            assert!(close(rows[4], 2f64.sqrt() * 5e-7 / 100.0, 1e-12));
            // the rest of each device's total is zero up to rounding, so the bench's source is the row
            assert!(close(rows[5], 1e-9 / 100.0, 1e-3), "{rows:?}");
            let sum = rows[..6].iter().map(|r| r * r).sum::<f64>().sqrt();
            assert!(close(sum, rows[6], SUM_TOLERANCE));
        }
    }

    #[test]
    fn unequal_load_devices_land_in_their_rows_in_either_order() {
        let mut sources = contributions([3e-6, 3e-6]);
        let first = run_split(&sources, 10.0).unwrap();
        for (name, _) in sources.iter_mut() {
            if name.contains(".xm3.") {
                *name = name.replace(".xm3.", ".xm4.");
            } else if name.contains(".xm4.") {
                *name = name.replace(".xm4.", ".xm3.");
            }
        }
        let same = |a: Split, b: Split| a.rows.iter().zip(b.rows).all(|(x, y)| close(*x, y, 1e-12));
        assert!(same(run_split(&sources, 10.0).unwrap(), first));
        sources.reverse();
        assert!(same(run_split(&sources, 10.0).unwrap(), first));
        assert!(close(first.rows[2], 5e-7, 1e-12));
    }

    #[test]
    fn sources_that_miss_the_total_fail() {
        let sources = contributions([3e-6, 3e-6]);
        let borrowed: Vec<(&str, f64)> = sources.iter().map(|(n, v)| (n.as_str(), *v)).collect();
        let total = run_split(&sources, 10.0).unwrap().rows[6] * 10.0;
        // just past the tolerance in each sense
        for factor in [1.0 + 1.01 * SUM_TOLERANCE, 1.0 - 1.01 * SUM_TOLERANCE] {
            let output = total * factor;
            assert!(split(&borrowed, &lesson_roles(), output, output / 10.0).is_err());
        }
        let output = total * (1.0 + 0.99 * SUM_TOLERANCE);
        assert!(split(&borrowed, &lesson_roles(), output, output / 10.0).is_ok());
    }

    #[test]
    fn a_stray_or_missing_source_fails() {
        let mut sources = contributions([3e-6, 3e-6]);
        sources.push((
            "onoise.m.xota.xm9.msky130_fd_pr__nfet_01v8".to_string(),
            1e-9,
        ));
        assert!(run_split(&sources, 10.0).unwrap_err().contains("xm9"));
        let sources: Vec<(String, f64)> = contributions([3e-6, 3e-6])
            .into_iter()
            .filter(|(name, _)| !name.contains(".xm5."))
            .collect();
        assert!(run_split(&sources, 10.0).unwrap_err().contains("xm5"));
        let sources: Vec<(String, f64)> = contributions([3e-6, 3e-6])
            .into_iter()
            .filter(|(name, _)| !name.ends_with("xm1.msky130_fd_pr__nfet_01v8.id"))
            .collect();
        assert!(run_split(&sources, 10.0).is_err());
    }

    #[test]
    fn vectors_name_the_longest_leaf() {
        let leaves = ["x1", "x10", "rw1"];
        assert_eq!(
            attribute("onoise.m.xota.x10.msky130_fd_pr__nfet_01v8.id", &leaves),
            Some(("x10".to_string(), Some("id")))
        );
        assert_eq!(
            attribute("onoise.m.xota.x1.msky130_fd_pr__nfet_01v8", &leaves),
            Some(("x1".to_string(), None))
        );
        assert_eq!(
            attribute("onoise_r.xota.rw1_thermal", &leaves),
            Some(("rw1".to_string(), Some("thermal")))
        );
        assert_eq!(
            attribute("onoise_r.xota.rw1", &leaves),
            Some(("rw1".to_string(), None))
        );
        assert_eq!(attribute("onoise_r.xota.rw12", &leaves), None);
        assert_eq!(
            attribute("onoise_rf", &leaves),
            Some(("bench rf".to_string(), None))
        );
        assert_eq!(
            attribute("onoise.m.xother.x1.msky130_fd_pr__nfet_01v8", &leaves),
            None
        );
    }

    fn written(rows: usize, columns: &[&str], value: &str) -> String {
        let mut text = format!("{}\n", columns.join(" "));
        for k in 0..rows {
            let f = 10.0 * 10f64.powf(k as f64 / 10.0);
            let mut line = format!(" {f:.8e}");
            for _ in 1..columns.len() {
                line.push(' ');
                line.push_str(value);
            }
            text.push_str(&line);
            text.push('\n');
        }
        text
    }

    const COLUMNS: [&str; 4] = [
        "frequency",
        "frequency",
        "inoise_spectrum",
        "onoise_spectrum",
    ];

    #[test]
    fn a_written_spectrum_is_read() {
        let text = written(POINTS, &COLUMNS, "1.0e-08");
        let spectrum = parse_spectrum(&text).unwrap();
        assert_eq!(spectrum.rows.len(), POINTS);
        assert_eq!(spectrum.row_at(1e3).unwrap(), 20);
        assert!(spectrum.row_at(1.5e3).is_err());
    }

    #[test]
    fn a_garbled_or_short_spectrum_fails() {
        assert!(parse_spectrum("").is_err());
        assert!(parse_spectrum(&written(POINTS - 1, &COLUMNS, "1.0e-08")).is_err());
        assert!(parse_spectrum(&written(POINTS, &COLUMNS, "nan")).is_err());
        assert!(parse_spectrum(&written(POINTS, &COLUMNS, "1.0e-0x")).is_err());
        assert!(parse_spectrum(&written(POINTS, &COLUMNS, "0.0")).is_err());
        assert!(parse_spectrum(&written(POINTS, &COLUMNS, "-1.0e-08")).is_err());
        assert!(parse_spectrum(&written(
            POINTS,
            &["frequency", "inoise_spectrum"],
            "1.0e-08"
        ))
        .is_err());
        let mut cut = written(POINTS, &COLUMNS, "1.0e-08");
        cut.truncate(cut.len() - 20);
        assert!(parse_spectrum(&cut).is_err());
    }

    fn response(points: &[(f64, f64)]) -> String {
        let mut text = " frequency       vm(out)        \n".to_string();
        for (frequency, magnitude) in points {
            text.push_str(&format!(" {frequency:.8e}  {magnitude:.8e} \n"));
        }
        text
    }

    #[test]
    fn the_crossing_is_a_power_law_between_its_two_points() {
        // 8 to 0.5 over a decade: ln 8 is three quarters of ln 16, so 10^0.75 MHz
        let points = [(1e5, 20.0), (1e6, 8.0), (1e7, 0.5), (1e8, 0.05)];
        let found = unity_gain(&response(&points)).unwrap();
        assert!(close(found, 1e6 * 10f64.powf(0.75), 1e-9), "{found}");
        assert!(close(found, 5.623413e6, 1e-6), "{found}");

        // a point exactly at 1 is the crossing
        let points = [(1e6, 2.0), (1e7, 1.0), (1e8, 0.5)];
        assert!(close(unity_gain(&response(&points)).unwrap(), 1e7, 1e-12));

        // one pole: 100 / sqrt(1 + (f / 100 kHz)^2) is 1 at 100 kHz times sqrt(9999)
        let sweep: Vec<(f64, f64)> = (0..=900)
            .map(|k| {
                let f = 10f64.powf(k as f64 / 100.0);
                (f, 100.0 / (1.0 + (f / 1e5).powi(2)).sqrt())
            })
            .collect();
        let found = unity_gain(&response(&sweep)).unwrap();
        assert!(close(found, 9.99950e6, 1e-5), "{found}");
    }

    #[test]
    fn the_crossing_is_the_same_in_any_order_of_points() {
        let points = [(1e5, 20.0), (1e6, 8.0), (1e7, 0.5), (1e8, 0.05)];
        let expected = unity_gain(&response(&points)).unwrap();
        let mut reversed = points;
        reversed.reverse();
        let shuffled = [points[2], points[0], points[3], points[1]];
        for order in [reversed, shuffled] {
            let found = unity_gain(&response(&order)).unwrap();
            assert_eq!(found, expected, "{order:?}");
        }
    }

    #[test]
    fn a_sweep_that_never_falls_through_1_fails() {
        let above = [(1e6, 40.0), (1e7, 4.0), (1e8, 1.0001)];
        assert!(unity_gain(&response(&above))
            .unwrap_err()
            .contains("stays above 1"));
        let just_below = [(1e6, 40.0), (1e7, 4.0), (1e8, 0.9999)];
        assert!(unity_gain(&response(&just_below)).is_ok());
    }

    #[test]
    fn a_sweep_that_starts_at_or_below_1_fails() {
        for first in [0.9999, 1.0] {
            let points = [(1e6, first), (1e7, 0.5), (1e8, 0.05)];
            assert!(unity_gain(&response(&points))
                .unwrap_err()
                .contains("must start above 1"));
        }
        let rising = [(1e6, 0.5), (1e7, 2.0), (1e8, 0.5)];
        assert!(unity_gain(&response(&rising)).is_err());
        let just_above = [(1e6, 1.0001), (1e7, 0.5), (1e8, 0.05)];
        assert!(unity_gain(&response(&just_above)).is_ok());
    }

    #[test]
    fn a_sweep_that_crosses_1_again_fails() {
        let points = [(1e5, 2.0), (1e6, 0.5), (1e7, 2.0), (1e8, 0.5)];
        assert!(unity_gain(&response(&points))
            .unwrap_err()
            .contains("crosses 1 3 times"));
    }

    #[test]
    fn a_garbled_response_fails_naming_its_line() {
        let points = [(1e6, 8.0), (1e7, 0.5), (1e8, 0.05)];
        let text = response(&points);
        let garbled = text.replace("5.00000000e-1", "5.0000000xe-1");
        assert!(unity_gain(&garbled).unwrap_err().contains("line 3"));
        let short = text.replace(" 5.00000000e-1 ", " ");
        assert!(unity_gain(&short).unwrap_err().contains("line 3"));
        for bad in ["nan", "0.0", "-5.0e-1", "inf"] {
            let error = unity_gain(&text.replace("5.00000000e-1", bad)).unwrap_err();
            assert!(error.contains("line 3"), "{bad}: {error}");
        }
        let error = unity_gain(&text.replace("vm(out)", "vm(x)")).unwrap_err();
        assert!(error.contains("no column vm(out)"), "{error}");
        let error = unity_gain(&text.replace("frequency", "time")).unwrap_err();
        assert!(error.contains("not frequency"), "{error}");
        assert!(unity_gain("").is_err());
        assert!(unity_gain(&response(&points[..1])).is_err());
        let twice = [(1e6, 8.0), (1e7, 0.5), (1e7, 0.4)];
        assert!(unity_gain(&response(&twice))
            .unwrap_err()
            .contains("two points"));
    }

    const GENERATED: &str = "\
.subckt ota_load in out s b
X0 in in s b sky130_fd_pr__pfet_01v8 w=4 l=1
X1 out in s b sky130_fd_pr__pfet_01v8 w=4 l=1
.ends ota_load
.subckt ota_pair da db ga gb s b
X0 da ga s b sky130_fd_pr__nfet_01v8 w=5 l=1
X1 db gb s b sky130_fd_pr__nfet_01v8 w=5 l=1
X2 da ga s b sky130_fd_pr__nfet_01v8 w=5 l=1
X3 db gb s b sky130_fd_pr__nfet_01v8 w=5 l=1
.ends ota_pair
.subckt ota inp inn out vdd vss nb
Xload x out vdd vdd ota_load
Xpair x out inp inn tail vss ota_pair
XMB nb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1
XM5 tail nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1
.ends ota
";

    #[test]
    fn a_hierarchy_is_flattened_and_sized() {
        let flat = flatten(GENERATED, "ota").unwrap();
        let paths: Vec<&str> = flat.transistors.iter().map(|t| t.path.as_str()).collect();
        assert_eq!(
            paths,
            [
                "xload.x0", "xload.x1", "xpair.x0", "xpair.x1", "xpair.x2", "xpair.x3", "xmb",
                "xm5"
            ]
        );
        assert_eq!(
            flat.transistors[3].nets,
            ["out", "inn", "tail", "vss"].map(String::from)
        );
        let found = sizes(&flat).unwrap();
        assert_eq!(
            found,
            Sizes {
                pair: [10.0, 1.0],
                load: [4.0, 1.0],
                tail: [8.0, 1.0]
            }
        );
        assert_eq!(
            fingering(&flat).unwrap(),
            "each 10/1 input device is 2 fingers of 5/1, each 4/1 load device is one device and each 8/1 tail device is one device"
        );
    }

    #[test]
    fn extracted_nets_and_swapped_ends_are_read() {
        let extracted = "\
.subckt ota inp inn out vdd vss nb
X0 out__t5 out__t4 out__t5 vss__t1 sky130_fd_pr__nfet_01v8 ad=0.7 w=5 l=1
X1 tail__a1 inp__t1 x__a2 vss__t4 sky130_fd_pr__nfet_01v8 w=10 l=1
X2 out inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=1
X3 vdd x__t3 out vdd sky130_fd_pr__pfet_01v8 w=8 l=1
X4 x x vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1
X5 vss nb nb vss sky130_fd_pr__nfet_01v8 w=8 l=1
X6 tail__t2 nb__t3 vss__t7 vss sky130_fd_pr__nfet_01v8 w=8 l=1
Rw0 nb nb__t3 31.3
C0 out 0 1f
.ends ota
";
        let flat = flatten(extracted, "ota").unwrap();
        assert_eq!(flat.resistors, ["rw0"]);
        let found = sizes(&flat).unwrap();
        assert_eq!(
            found,
            Sizes {
                pair: [10.0, 1.0],
                load: [8.0, 1.0],
                tail: [8.0, 1.0]
            }
        );
        assert_eq!(role(&flat.transistors[0]).unwrap(), Role::Other);
        assert_eq!(role(&flat.transistors[3]).unwrap(), Role::Load);
    }

    #[test]
    fn netlists_that_are_not_ota_a_fail() {
        let unequal = GENERATED.replace(
            "X3 db gb s b sky130_fd_pr__nfet_01v8 w=5",
            "X3 db gb s b sky130_fd_pr__nfet_01v8 w=6",
        );
        assert!(sizes(&flatten(&unequal, "ota").unwrap())
            .unwrap_err()
            .contains("sides differ"));
        let stray = GENERATED.replace("XM5 tail nb", "XM5 tail out");
        assert!(sizes(&flatten(&stray, "ota").unwrap()).is_err());
        let source = GENERATED.replace("XMB nb nb vss vss", "VB nb 0 0.7\nXMB nb nb vss vss");
        assert!(flatten(&source, "ota").is_err());
        let unknown = GENERATED.replace("sky130_fd_pr__nfet_01v8 w=8", "nokit_nfet w=8");
        assert!(flatten(&unknown, "ota").unwrap_err().contains("nokit_nfet"));
        let garbled = GENERATED.replace("w=8 l=1\nXM5", "w=8x l=1\nXM5");
        assert!(flatten(&garbled, "ota").unwrap_err().contains("w=8x"));
        assert!(flatten(GENERATED, "nokit").is_err());
    }

    #[test]
    fn the_bench_ties_ports_by_name() {
        let ports: Vec<String> = ["nb", "vss", "vdd", "out", "inn", "inp"]
            .map(String::from)
            .to_vec();
        let probe = "@m.xota.xm1.msky130_fd_pr__nfet_01v8[gm]";
        let deck = bench(Path::new("models.lib"), "ota", &ports, &[probe]).unwrap();
        assert!(deck.contains("\nxota nb 0 vdd out inn inp ota\n"));
        assert!(deck.contains("noise v(out) VIP dec 10 10 10meg 1"));
        assert!(deck.contains("\nac dec 100 1 1g\nwrdata response.txt vm(out)\n"));
        assert!(deck.contains(&format!("\nprint {probe}\n.endc\n")));
        let short: Vec<String> = ports[..5].to_vec();
        assert!(bench(Path::new("models.lib"), "ota", &short, &[]).is_err());
        let mut odd = ports.clone();
        odd.push("vbias".to_string());
        assert!(bench(Path::new("models.lib"), "ota", &odd, &[]).is_err());
    }

    fn column(gain: f64, noise: f64) -> Figures {
        let split = Split { rows: [noise; 7] };
        Figures {
            noise: Noise {
                gain_1k: gain,
                density: [noise; 3],
                band: noise,
                split_1k: split,
                split_10meg: split,
            },
            unity_gain: 25e6,
        }
    }

    #[test]
    fn extracted_figures_are_judged_against_five_percent_either_way() {
        let judged = |gain: f64, noise: f64| {
            let mut results = Results::new();
            results.insert(('a', Column::Lesson), column(136.7, 412.6e-9));
            results.insert(('a', Column::Generated), column(100.0, 400e-9));
            results.insert(('a', Column::Extracted), column(gain, noise));
            findings("each 10/1 input device is one device", &results).unwrap()
        };
        assert!(judged(104.99, 400e-9).contains("both within 5%"));
        assert!(judged(95.01, 400e-9 * 1.0499).contains("both within 5%"));
        for (gain, noise) in [
            (105.01, 400e-9),
            (100.0, 400e-9 * 1.0501),
            (94.99, 400e-9),
            (100.0, 400e-9 * 0.9499),
        ] {
            assert!(
                judged(gain, noise).contains("more than 5% away"),
                "{gain} {noise}"
            );
        }
        let mut results = Results::new();
        results.insert(('a', Column::Lesson), column(136.7, 412.6e-9));
        assert!(findings("", &results).is_err());
    }

    #[test]
    fn figures_keep_five_digits() {
        assert_eq!(significant(136.6658), "136.67");
        assert_eq!(significant(0.85620), "0.85620");
        assert_eq!(significant(41922.27), "41922");
        assert_eq!(significant(9.99996), "10.0000");
    }

    #[test]
    fn sizes_match_within_rounding_only() {
        let a = Sizes {
            pair: [10.0, 1.0],
            load: [8.0, 1.0],
            tail: [8.0, 1.0],
        };
        let mut b = a;
        b.pair[0] = 10.0 + 1e-9;
        assert!(a.matches(&b) && b.matches(&a));
        b.load[1] = 2.0;
        assert!(!a.matches(&b) && !b.matches(&a));
    }
}
