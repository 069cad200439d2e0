use std::fmt;
use std::path::Path;

use serde::Deserialize;

use crate::noise::simulate::Kind;
use crate::params::read_toml;

/// The gain's margin over its row at the corners, and at the hot crossing, dB.
pub const GAIN_MARGIN: f64 = 1.0;
pub const HOT_GAIN_MARGIN: f64 = 0.5;
/// The 1 MHz density's margin under its row at the hot crossing, a fraction.
pub const HOT_NOISE_MARGIN: f64 = 0.05;
/// The supply current's margin under its row at the corners, A.
pub const SUPPLY_MARGIN: f64 = 1.5e-6;
/// Node x must sit this far above the tail node at `HEADROOM_CORNER`, V.
pub const HEADROOM: f64 = 0.15;
pub const HEADROOM_CORNER: &str = "sf_1v14";

/// The locked limits of a block, as `signoff/NAME.limits.toml` holds them.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Limits {
    pub kind: String,
    pub kit: String,
    pub corner: Vec<LimitCorner>,
    pub spec: Vec<LimitRow>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct LimitCorner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct LimitRow {
    pub name: String,
    pub figure: String,
    pub min: Option<f64>,
    pub max: Option<f64>,
    pub unit: String,
    pub samples: Option<u32>,
    pub statistic: Option<String>,
    pub stretch: Option<bool>,
    pub about: String,
}

/// The rows the sizing reads: name, bound (max or min), unit, and the factor to SI.
const ROWS: [(&str, &str, &str, f64); 8] = [
    ("noise_1k", "max", "nV/rtHz", 1e-9),
    ("noise_1m", "max", "nV/rtHz", 1e-9),
    ("noise_rms", "max", "uV", 1e-6),
    ("gain", "min", "dB", 1.0),
    ("ugf", "min", "MHz", 1e6),
    ("supply", "max", "uA", 1e-6),
    ("offset", "max", "mV", 1e-3),
    ("gate_area", "max", "um2", 1.0),
];

/// The rows of the specification in SI units (gain in dB, area in um^2).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Budget {
    pub noise_1k: f64,
    pub noise_1m: f64,
    pub noise_rms: f64,
    pub gain: f64,
    pub ugf: f64,
    pub supply: f64,
    pub offset: f64,
    pub gate_area: f64,
}

pub fn read_limits(path: &Path) -> Result<(Limits, Budget), String> {
    let limits: Limits = read_toml(path)?;
    let file = path.display();
    let mut values = [0.0; 8];
    for (slot, (name, bound, unit, scale)) in values.iter_mut().zip(ROWS) {
        let row = limits
            .spec
            .iter()
            .find(|row| row.name == name)
            .ok_or_else(|| format!("{file}: spec {name}: no such row"))?;
        let value = match bound {
            "max" => row.max,
            _ => row.min,
        }
        .ok_or_else(|| format!("{file}: spec {name}: no {bound}"))?;
        if row.unit != unit {
            return Err(format!(
                "{file}: spec {name}: unit {} where {unit} is read",
                row.unit
            ));
        }
        if !(value.is_finite() && value > 0.0) {
            return Err(format!("{file}: spec {name}: {bound} = {value}"));
        }
        *slot = value * scale;
    }
    if limits.corner.is_empty() {
        return Err(format!("{file}: corner: none given"));
    }
    for corner in &limits.corner {
        if !(corner.vdd > 0.0 && corner.vdd.is_finite() && corner.temp.is_finite()) {
            return Err(format!(
                "{file}: corner {}: vdd {} and temp {}",
                corner.name, corner.vdd, corner.temp
            ));
        }
    }
    let [noise_1k, noise_1m, noise_rms, gain, ugf, supply, offset, gate_area] = values;
    Ok((
        limits,
        Budget {
            noise_1k,
            noise_1m,
            noise_rms,
            gain,
            ugf,
            supply,
            offset,
            gate_area,
        },
    ))
}

/// The figures a condition is judged on, in SI units and the gain in dB.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Judged {
    pub noise_1k: f64,
    pub noise_1m: f64,
    pub rms: f64,
    pub gain_db: f64,
    pub ugf: f64,
    pub supply: f64,
    /// node x less the tail node
    pub headroom: f64,
}

/// A row that a condition misses, with the figure and the bound it was held to.
#[derive(Clone, Debug, PartialEq)]
pub struct Miss {
    pub row: &'static str,
    pub condition: String,
    pub value: f64,
    pub bound: f64,
}

impl Miss {
    fn show(&self) -> (f64, &'static str, usize) {
        match self.row {
            "noise_1k" | "noise_1m" => (1e9, "nV/rtHz", 2),
            "noise_rms" => (1e6, "uV", 2),
            "gain" => (1.0, "dB", 2),
            "ugf" => (1e-6, "MHz", 2),
            "supply" => (1e6, "uA", 2),
            _ => (1.0, "V", 3),
        }
    }
}

impl fmt::Display for Miss {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        let (scale, unit, decimals) = self.show();
        write!(
            f,
            "{} {:.*} {unit} against {:.*} {unit} at {}",
            self.row,
            decimals,
            self.value * scale,
            decimals,
            self.bound * scale,
            self.condition
        )
    }
}

impl Budget {
    /// Every binding row that `figures` misses at `condition`, with the budget's
    /// margins: 1 dB of gain and 1.5 uA of supply current at the corners, 0.5 dB
    /// of gain and 5% of the 1 MHz row at the hot crossing, and node x 0.15 V
    /// above the tail node at sf_1v14.
    pub fn misses(&self, figures: &Judged, condition: &str, kind: Kind) -> Vec<Miss> {
        let mut misses = Vec::new();
        self.check(figures, condition, kind, |row, value, bound| {
            misses.push(Miss {
                row,
                condition: condition.to_string(),
                value,
                bound,
            })
        });
        misses
    }

    /// How many rows `misses` would give, without building them.
    pub fn count(&self, figures: &Judged, condition: &str, kind: Kind) -> usize {
        let mut count = 0;
        self.check(figures, condition, kind, |_, _, _| count += 1);
        count
    }

    fn check(
        &self,
        figures: &Judged,
        condition: &str,
        kind: Kind,
        mut miss: impl FnMut(&'static str, f64, f64),
    ) {
        for bound in self.bounds(figures, condition, kind) {
            let past = if bound.most {
                bound.value > bound.bound
            } else {
                bound.value < bound.bound
            };
            if bound.value.is_nan() || past {
                miss(bound.row, bound.value, bound.bound);
            }
        }
    }

    /// Every binding row at `condition` with its figure and the bound it is held
    /// to, margins included.
    pub fn bounds(&self, figures: &Judged, condition: &str, kind: Kind) -> Vec<Bound> {
        let gain = self.gain
            + match kind {
                Kind::Corner => GAIN_MARGIN,
                Kind::Hot => HOT_GAIN_MARGIN,
                Kind::Cold | Kind::Passives => 0.0,
            };
        let noise_1m = match kind {
            Kind::Hot => self.noise_1m * (1.0 - HOT_NOISE_MARGIN),
            _ => self.noise_1m,
        };
        let supply = match kind {
            Kind::Corner => self.supply - SUPPLY_MARGIN,
            _ => self.supply,
        };
        let bound = |row, value, bound, most| Bound {
            row,
            value,
            bound,
            most,
        };
        let mut bounds = vec![
            bound("noise_1k", figures.noise_1k, self.noise_1k, true),
            bound("noise_1m", figures.noise_1m, noise_1m, true),
            bound("noise_rms", figures.rms, self.noise_rms, true),
            bound("supply", figures.supply, supply, true),
            bound("gain", figures.gain_db, gain, false),
            bound("ugf", figures.ugf, self.ugf, false),
        ];
        if condition == HEADROOM_CORNER {
            bounds.push(bound("headroom", figures.headroom, HEADROOM, false));
        }
        bounds
    }
}

/// A row's figure at one condition and the bound it is held to, which it may
/// reach at `most` or at least.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bound {
    pub row: &'static str,
    pub value: f64,
    pub bound: f64,
    pub most: bool,
}

#[cfg(test)]
mod tests {
    use super::*;

    fn budget() -> Budget {
        read_limits(Path::new("signoff/ota_ln.limits.toml"))
            .unwrap()
            .1
    }

    fn inside() -> Judged {
        Judged {
            noise_1k: 60e-9,
            noise_1m: 20e-9,
            rms: 8e-6,
            gain_db: 41.5,
            ugf: 20e6,
            supply: 37e-6,
            headroom: 0.2,
        }
    }

    fn rows(misses: &[Miss]) -> Vec<&'static str> {
        misses.iter().map(|m| m.row).collect()
    }

    #[test]
    fn the_locked_limits_read() {
        let budget = budget();
        let near = |a: f64, b: f64| (a / b - 1.0).abs() < 1e-12;
        assert!(near(budget.noise_1k, 150e-9));
        assert!(near(budget.noise_1m, 25e-9));
        assert!(near(budget.noise_rms, 25e-6));
        assert!(near(budget.gain, 40.0));
        assert!(near(budget.ugf, 15e6));
        assert!(near(budget.supply, 40e-6));
        assert!(near(budget.offset, 2e-3));
        assert!(near(budget.gate_area, 500.0));
        assert!(budget.misses(&inside(), "tt_1v20", Kind::Corner).is_empty());
    }

    #[test]
    fn each_row_just_past_its_limit_is_refused() {
        let budget = budget();
        let cases: [(&str, fn(&mut Judged), fn(&mut Judged)); 6] = [
            (
                "noise_1k",
                |j| j.noise_1k = 150.1e-9,
                |j| j.noise_1k = 149.9e-9,
            ),
            (
                "noise_1m",
                |j| j.noise_1m = 25.01e-9,
                |j| j.noise_1m = 24.99e-9,
            ),
            ("noise_rms", |j| j.rms = 25.01e-6, |j| j.rms = 24.99e-6),
            ("gain", |j| j.gain_db = 39.9, |j| j.gain_db = 40.1),
            ("ugf", |j| j.ugf = 14.99e6, |j| j.ugf = 15.01e6),
            ("supply", |j| j.supply = 40.1e-6, |j| j.supply = 39.9e-6),
        ];
        for (row, past, within) in cases {
            let mut figures = inside();
            past(&mut figures);
            let misses = budget.misses(&figures, "ss_1v14_cold", Kind::Cold);
            assert_eq!(rows(&misses), [row], "{row}");
            let mut figures = inside();
            within(&mut figures);
            assert!(
                budget
                    .misses(&figures, "ss_1v14_cold", Kind::Cold)
                    .is_empty(),
                "{row}"
            );
        }
    }

    #[test]
    fn margins_hold_at_the_corners_and_the_hot_crossing() {
        let budget = budget();
        let judge = |change: fn(&mut Judged), condition: &str, kind| {
            let mut figures = inside();
            change(&mut figures);
            rows(&budget.misses(&figures, condition, kind))
        };
        // gain: 41 dB at the corners, 40.5 dB hot, 40 dB cold
        assert_eq!(
            judge(|j| j.gain_db = 40.95, "tt_1v20", Kind::Corner),
            ["gain"]
        );
        assert!(judge(|j| j.gain_db = 41.05, "tt_1v20", Kind::Corner).is_empty());
        assert_eq!(
            judge(|j| j.gain_db = 40.45, "fs_1v14_hot", Kind::Hot),
            ["gain"]
        );
        assert!(judge(|j| j.gain_db = 40.55, "fs_1v14_hot", Kind::Hot).is_empty());
        assert!(judge(|j| j.gain_db = 40.05, "ss_1v14_low_rc", Kind::Passives).is_empty());
        // 1 MHz: 23.75 nV/rtHz hot, 25 elsewhere
        assert_eq!(
            judge(|j| j.noise_1m = 23.76e-9, "ff_1v14_hot", Kind::Hot),
            ["noise_1m"]
        );
        assert!(judge(|j| j.noise_1m = 23.74e-9, "ff_1v14_hot", Kind::Hot).is_empty());
        assert!(judge(|j| j.noise_1m = 24.9e-9, "fs_1v14", Kind::Corner).is_empty());
        // supply: 38.5 uA at the corners, 40 uA at the crossings
        assert_eq!(
            judge(|j| j.supply = 38.51e-6, "ff_1v26", Kind::Corner),
            ["supply"]
        );
        assert!(judge(|j| j.supply = 38.49e-6, "ff_1v26", Kind::Corner).is_empty());
        assert!(judge(|j| j.supply = 39.9e-6, "ss_1v26_cold", Kind::Cold).is_empty());
        // headroom at sf_1v14 only
        assert_eq!(
            judge(|j| j.headroom = 0.149, "sf_1v14", Kind::Corner),
            ["headroom"]
        );
        assert!(judge(|j| j.headroom = 0.151, "sf_1v14", Kind::Corner).is_empty());
        assert!(judge(|j| j.headroom = 0.1, "sf_1v26", Kind::Corner).is_empty());
    }

    #[test]
    fn a_missing_figure_is_a_miss() {
        let mut figures = inside();
        figures.gain_db = f64::NAN;
        figures.noise_1k = f64::NAN;
        let misses = budget().misses(&figures, "tt_1v20", Kind::Corner);
        assert_eq!(rows(&misses), ["noise_1k", "gain"]);
        assert_eq!(budget().count(&figures, "tt_1v20", Kind::Corner), 2);
        assert_eq!(
            misses[1].to_string(),
            "gain NaN dB against 41.00 dB at tt_1v20"
        );
    }

    #[test]
    fn bad_limits_name_the_file_and_the_row() {
        let folder = std::env::temp_dir().join(format!("wairn-budget-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let text = std::fs::read_to_string("signoff/ota_ln.limits.toml").unwrap();
        let cases = [
            (
                "no_gain",
                text.replace("name = \"gain\"", "name = \"gains\""),
                "spec gain: no such row",
            ),
            (
                "unit",
                text.replace("unit = \"uA\"", "unit = \"mA\""),
                "spec supply: unit mA",
            ),
            (
                "garbled",
                text.replace("max = 150", "max = \"150\""),
                "spec.max",
            ),
            (
                "negative",
                text.replace("max = 150", "max = -150"),
                "spec noise_1k: max = -150",
            ),
            (
                "unknown",
                text.replace("kit = \"sky130\"", "kit = \"sky130\"\nkits = 1"),
                "kits",
            ),
        ];
        for (name, text, words) in cases {
            let path = folder.join(format!("{name}.toml"));
            std::fs::write(&path, text).unwrap();
            let error = read_limits(&path).unwrap_err();
            assert!(error.contains(&path.display().to_string()), "{error}");
            assert!(error.contains(words), "{name}: {error}");
        }
        let error = read_limits(&folder.join("missing.toml")).unwrap_err();
        assert!(error.contains("missing.toml"), "{error}");
    }
}
