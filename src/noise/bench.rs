use std::fs;
use std::path::{Path, PathBuf};

use crate::noise::fit::{fit, Fitted};
use crate::noise::hand::{BOLTZMANN, TEMPERATURE};
use crate::reference::{Published, BIAS_CURRENT};
use crate::sky130::{Device, Polarity};
use crate::spice;

/// Width of every transistor of the grid, um.
pub const WIDTH: f64 = 10.0;
/// Drain currents of the grid per square (ID L / W), A, from weak to strong inversion.
pub const DENSITIES: [f64; 4] = [1e-8, 1e-7, 1e-6, 1e-5];
/// The noise sweep, 10 points a decade from 1 Hz to 10 GHz.
pub const SWEEP: &str = "dec 10 1 10g";
pub const POINTS: usize = 101;
/// Newton steps of the op search and the largest gate step of one, V.
const SEARCH_STEPS: usize = 40;
const SEARCH_STEP_LIMIT: f64 = 0.1;
/// The op search must land within this fraction of its drain current. ngspice's
/// echo prints six digits.
const CURRENT_TOLERANCE: f64 = 1e-4;
/// The vacuum permittivity, F/m.
const EPSILON_0: f64 = 8.8541878128e-12;
/// A fit that misses its own density by more than this fraction at 1 kHz or 1 MHz is a
/// misfit.
pub const MISFIT: f64 = 0.10;
pub const SPOTS: [f64; 2] = [1e3, 1e6];
/// The gain from the gate to the drain current at this frequency, onoise over
/// inoise, must match the op's gm within `GAIN_TOLERANCE`. The op's gm is the
/// intrinsic one, and the source's diffusion resistance lowers the gain below it
/// by up to 2.6% at the shortest devices and highest currents of the grid.
const GAIN_SPOT: f64 = 1e3;
const GAIN_TOLERANCE: f64 = 0.05;

/// One device of the grid, with its supply and lengths in um.
pub struct Family {
    pub device: Device,
    pub supply: f64,
    pub lengths: &'static [f64],
}

pub const FAMILIES: [Family; 5] = [
    Family {
        device: Device::Nfet01v8Lvt,
        supply: 1.2,
        lengths: &[0.35, 0.5, 1.0, 2.0, 4.0],
    },
    Family {
        device: Device::Pfet01v8Lvt,
        supply: 1.2,
        lengths: &[0.35, 0.5, 1.0, 2.0, 4.0],
    },
    Family {
        device: Device::Nfet03v3Nvt,
        supply: 1.2,
        lengths: &[0.5, 0.9],
    },
    Family {
        device: Device::Nfet01v8,
        supply: 1.8,
        lengths: &[0.35, 0.5, 1.0, 2.0, 4.0],
    },
    Family {
        device: Device::Pfet01v8,
        supply: 1.8,
        lengths: &[0.35, 0.5, 1.0, 2.0, 4.0],
    },
];

/// One single-transistor noise run: W and L in um, the drain current in A.
#[derive(Clone, Debug, PartialEq)]
pub struct Bench {
    pub name: String,
    pub device: Device,
    pub supply: f64,
    pub w: f64,
    pub l: f64,
    pub current: f64,
}

/// The model name without the library's prefix.
pub fn short_name(device: Device) -> &'static str {
    device.model().trim_start_matches("sky130_fd_pr__")
}

fn decimal(value: f64) -> String {
    format!("{value}").replace('.', "p")
}

impl Bench {
    pub fn new(device: Device, supply: f64, w: f64, l: f64, current: f64) -> Bench {
        let density = current * l / w;
        Bench {
            name: format!(
                "{}_w{}_l{}_d{density:.0e}",
                short_name(device),
                decimal(w),
                decimal(l)
            ),
            device,
            supply,
            w,
            l,
            current,
        }
    }

    /// Drain current per square, A.
    pub fn density(&self) -> f64 {
        self.current * self.l / self.w
    }

    /// The source and body sit on ground for an NMOS and on the supply for a PMOS.
    pub fn source(&self) -> f64 {
        match self.device.polarity() {
            Polarity::N => 0.0,
            Polarity::P => self.supply,
        }
    }

    pub fn drain(&self) -> f64 {
        self.supply / 2.0
    }

    /// The deck: the drain current runs through `VSENSE`, which `HOUT` turns into
    /// the output voltage at 1 V/A, and an op search sets the gate before the noise run.
    pub fn deck(&self, library: &Path) -> String {
        let model = self.device.model();
        // the gate of a PMOS falls as its current rises
        let sign = match self.device.polarity() {
            Polarity::N => "+",
            Polarity::P => "-",
        };
        format!(
            "* single-transistor noise bench, written by wairn fit\n\
             .lib \"{library}\" tt\n\
             .temp {temperature:.2}\n\
             VG g 0 DC {start} AC 1\n\
             VD d 0 DC {drain}\n\
             VS s 0 DC {source}\n\
             VSENSE d dm DC 0\n\
             XM1 dm g s s {model} W={w} L={l}\n\
             HOUT out 0 VSENSE 1\n\
             .control\n\
             version -s\n\
             let target = {current:e}\n\
             let vgate = {start}\n\
             let count = 0\n\
             while count < {SEARCH_STEPS}\n\
             alter vg dc = $&vgate\n\
             op\n\
             let idrain = abs(i(vsense))\n\
             let gm = @m.xm1.m{model}[gm]\n\
             let step = (ln(target) - ln(idrain)) * idrain / gm\n\
             if step > {SEARCH_STEP_LIMIT}\n\
             let step = {SEARCH_STEP_LIMIT}\n\
             end\n\
             if step < -{SEARCH_STEP_LIMIT}\n\
             let step = -{SEARCH_STEP_LIMIT}\n\
             end\n\
             let vgate = vgate {sign} step\n\
             let count = count + 1\n\
             end\n\
             alter vg dc = $&vgate\n\
             op\n\
             let idrain = abs(i(vsense))\n\
             let gm = @m.xm1.m{model}[gm]\n\
             let vdsat = @m.xm1.m{model}[vdsat]\n\
             echo \"fit_vgate = $&vgate\"\n\
             echo \"fit_idrain = $&idrain\"\n\
             echo \"fit_gm = $&gm\"\n\
             echo \"fit_vdsat = $&vdsat\"\n\
             set wr_singlescale\n\
             set wr_vecnames\n\
             noise v(out) VG {SWEEP}\n\
             setplot previous\n\
             wrdata spectrum.txt onoise_spectrum inoise_spectrum\n\
             .endc\n\
             .end\n",
            library = library.display(),
            temperature = TEMPERATURE - 273.15,
            start = self.drain(),
            drain = self.drain(),
            source = self.source(),
            w = self.w,
            l = self.l,
            current = self.current,
        )
    }
}

/// The grid: every length of every family at every density, W of `WIDTH`.
pub fn grid() -> Vec<Bench> {
    let mut benches = Vec::new();
    for family in &FAMILIES {
        for &l in family.lengths {
            for density in DENSITIES {
                let current = density * WIDTH / l;
                benches.push(Bench::new(family.device, family.supply, WIDTH, l, current));
            }
        }
    }
    benches
}

/// OTA-A's pair and load devices, each at half the bias current. Their names
/// set them apart from a point of the grid of the same size.
pub fn references(published: &Published) -> [Bench; 2] {
    let current = BIAS_CURRENT / 2.0;
    let [pair_w, pair_l] = published.a.pair;
    let [load_w, load_l] = published.a.load;
    let mut pair = Bench::new(Device::Nfet01v8, 1.8, pair_w, pair_l, current);
    let mut load = Bench::new(Device::Pfet01v8, 1.8, load_w, load_l, current);
    pair.name = format!("ota_a_pair_{}", pair.name);
    load.name = format!("ota_a_load_{}", load.name);
    [pair, load]
}

/// The lines of `device`'s subcircuit in the kit's continuous models, up to its
/// `.ends`.
pub fn subcircuit_lines(
    models: &str,
    device: Device,
) -> Result<impl Iterator<Item = &str>, String> {
    let model = device.model();
    let mut lines = models.lines();
    lines
        .by_ref()
        .find(|line| {
            let mut words = line.split_whitespace();
            words.next() == Some(".subckt") && words.next() == Some(model)
        })
        .ok_or_else(|| format!("the models hold no subcircuit {model}"))?;
    Ok(lines.take_while(|line| !line.trim_start().starts_with(".ends")))
}

/// The value of model parameter `name` of `device`, which every bin of its
/// subcircuit in the kit's continuous models must give alike.
pub fn model_parameter(models: &str, device: Device, name: &str) -> Result<f64, String> {
    let model = device.model();
    let mut found = Vec::new();
    for line in subcircuit_lines(models, device)? {
        let words: Vec<&str> = line.split_whitespace().collect();
        for at in 0..words.len() {
            if !words[at].eq_ignore_ascii_case(name) {
                continue;
            }
            let value = match (words.get(at + 1), words.get(at + 2)) {
                (Some(&"="), Some(value)) => *value,
                _ => {
                    return Err(format!(
                        "{model}: `{}` gives no value of {name}",
                        line.trim()
                    ))
                }
            };
            let value: f64 = value
                .parse()
                .map_err(|_| format!("{model}: {name} = {value} is not a number"))?;
            found.push(value);
        }
    }
    let first = *found
        .first()
        .ok_or_else(|| format!("{model}: no bin gives {name}"))?;
    if found.iter().any(|&value| value != first) {
        return Err(format!("{model}: the bins give more than one {name}"));
    }
    if !first.is_finite() {
        return Err(format!("{model}: {name} = {first}"));
    }
    Ok(first)
}

/// The gate's oxide capacitance of `device`, F/m^2, from its toxe and epsrox.
pub fn oxide_capacitance(models: &str, device: Device) -> Result<f64, String> {
    let thickness = model_parameter(models, device, "toxe")?;
    let permittivity = model_parameter(models, device, "epsrox")?;
    if !(thickness > 0.0 && permittivity > 0.0) {
        return Err(format!(
            "{}: toxe = {thickness} and epsrox = {permittivity}",
            device.model()
        ));
    }
    Ok(permittivity * EPSILON_0 / thickness)
}

/// The continuous models beside the kit's combined library.
pub fn continuous_models(library: &Path) -> PathBuf {
    library
        .parent()
        .unwrap_or(Path::new("."))
        .join("continuous/models_fet.spice")
}

/// What the op search found, and the run's temperature in K.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Operating {
    pub vgate: f64,
    pub current: f64,
    pub gm: f64,
    pub vdsat: f64,
    pub temperature: f64,
}

pub fn operating(log: &str) -> Result<Operating, String> {
    let prefix = "Doing analysis at TEMP =";
    let line = log
        .lines()
        .find(|line| line.trim_start().starts_with(prefix))
        .ok_or("the run printed no temperature")?;
    let celsius = line.trim_start()[prefix.len()..]
        .split_whitespace()
        .next()
        .and_then(|word| word.parse::<f64>().ok())
        .ok_or_else(|| format!("`{}` holds no temperature", line.trim()))?;
    Ok(Operating {
        vgate: spice::value(log, "fit_vgate")?,
        current: spice::value(log, "fit_idrain")?,
        gm: spice::value(log, "fit_gm")?,
        vdsat: spice::value(log, "fit_vdsat")?,
        temperature: celsius + 273.15,
    })
}

/// One run's sweep: the drain current noise in A^2/Hz and the gain from the gate
/// to the drain current in S, at each frequency.
#[derive(Clone, Debug, PartialEq)]
pub struct Spectrum {
    pub frequency: Vec<f64>,
    pub density: Vec<f64>,
    pub gain: Vec<f64>,
}

impl Spectrum {
    pub fn row(&self, frequency: f64) -> Result<usize, String> {
        self.frequency
            .iter()
            .position(|&f| (f / frequency - 1.0).abs() < 1e-6)
            .ok_or_else(|| format!("the spectrum has no point at {frequency} Hz"))
    }
}

/// Reads what `wrdata` wrote of `onoise_spectrum` and `inoise_spectrum`.
pub fn read_spectrum(text: &str) -> Result<Spectrum, String> {
    let mut lines = text.lines().filter(|line| !line.trim().is_empty());
    let header: Vec<&str> = lines
        .next()
        .ok_or("the spectrum is empty")?
        .split_whitespace()
        .collect();
    let columns = ["frequency", "onoise_spectrum", "inoise_spectrum"];
    if header != columns {
        return Err(format!(
            "the spectrum's columns are `{}`, not `{}`",
            header.join(" "),
            columns.join(" ")
        ));
    }
    let mut spectrum = Spectrum {
        frequency: Vec::new(),
        density: Vec::new(),
        gain: Vec::new(),
    };
    for line in lines {
        let values: Vec<f64> = line
            .split_whitespace()
            .map(|word| word.parse::<f64>())
            .collect::<Result<_, _>>()
            .map_err(|_| format!("the spectrum holds `{}`", line.trim()))?;
        let &[f, output, input] = values.as_slice() else {
            return Err(format!("the spectrum holds `{}`", line.trim()));
        };
        if !(output > 0.0 && output.is_finite() && input > 0.0 && input.is_finite()) {
            return Err(format!(
                "the spectrum holds a noise of {output} A/rtHz and {input} V/rtHz at {f} Hz"
            ));
        }
        spectrum.frequency.push(f);
        spectrum.density.push(output * output);
        spectrum.gain.push(output / input);
    }
    if spectrum.frequency.len() != POINTS {
        return Err(format!(
            "the spectrum has {} rows, and the sweep makes {POINTS}",
            spectrum.frequency.len()
        ));
    }
    for (index, &f) in spectrum.frequency.iter().enumerate() {
        let expected = 10f64.powf(index as f64 / 10.0);
        if (f / expected - 1.0).abs() > 1e-6 {
            return Err(format!(
                "row {} of the spectrum is at {f} Hz, not {expected} Hz",
                index + 1
            ));
        }
    }
    Ok(spectrum)
}

/// The fit of one run, referred to the gate.
#[derive(Clone, Debug, PartialEq)]
pub struct Point {
    pub bench: Bench,
    pub operating: Operating,
    /// F/m^2
    pub cox: f64,
    /// the fit of the drain current noise, A^2/Hz
    pub fitted: Fitted,
    pub gamma: f64,
    /// V^2 F
    pub kf: f64,
    /// the fit's relative miss of the simulated density at `SPOTS`
    pub miss: [f64; 2],
    /// gain from the gate to the drain current at 1 kHz, S
    pub gain: f64,
}

impl Point {
    pub fn new(
        bench: Bench,
        operating: Operating,
        cox: f64,
        spectrum: &Spectrum,
    ) -> Result<Point, String> {
        if (operating.current / bench.current - 1.0).abs() > CURRENT_TOLERANCE {
            return Err(format!(
                "the op search ended at {:.6e} A, not {:.6e} A",
                operating.current, bench.current
            ));
        }
        if operating.gm.is_nan() || operating.gm <= 0.0 {
            return Err(format!("the op gives a gm of {}", operating.gm));
        }
        let vds = (bench.drain() - bench.source()).abs();
        if operating.vdsat >= vds {
            return Err(format!(
                "the drain is in triode: VDS is {vds} V and VDSAT {:.4} V",
                operating.vdsat
            ));
        }
        let gain = spectrum.gain[spectrum.row(GAIN_SPOT)?];
        if (gain / operating.gm - 1.0).abs() > GAIN_TOLERANCE {
            return Err(format!(
                "the gain from gate to drain current at 1 kHz is {gain:.5e} S, and the op's gm {:.5e} S",
                operating.gm
            ));
        }
        let fitted = fit(&spectrum.frequency, &spectrum.density)?;
        let gm = operating.gm;
        let gamma = fitted.white / (4.0 * BOLTZMANN * operating.temperature * gm);
        let area = bench.w * 1e-6 * bench.l * 1e-6;
        let kf = fitted.flicker / (gm * gm) * cox * area;
        let mut miss = [0.0; 2];
        for (slot, spot) in miss.iter_mut().zip(SPOTS) {
            *slot = fitted.miss(spot, spectrum.density[spectrum.row(spot)?]);
        }
        Ok(Point {
            bench,
            operating,
            cox,
            fitted,
            gamma,
            kf,
            miss,
            gain,
        })
    }

    pub fn vgs(&self) -> f64 {
        self.operating.vgate - self.bench.source()
    }

    pub fn misfit(&self) -> bool {
        self.miss.iter().any(|miss| miss.abs() > MISFIT)
    }
}

/// Writes the bench into `out/NAME/`, runs ngspice and fits the spectrum.
pub fn run(bench: &Bench, library: &Path, cox: f64, out: &Path) -> Result<Point, String> {
    let folder = out.join(&bench.name);
    let at = |e: std::io::Error| format!("{}: {e}", folder.display());
    if folder.exists() {
        fs::remove_dir_all(&folder).map_err(at)?;
    }
    fs::create_dir_all(&folder).map_err(at)?;
    let log = spice::run(&folder, &bench.deck(library))?;
    let operating = operating(&log).map_err(|e| format!("{}: {e}", folder.display()))?;
    let path = folder.join("spectrum.txt");
    let text = fs::read_to_string(&path).map_err(|e| format!("{}: {e}", path.display()))?;
    let spectrum = read_spectrum(&text).map_err(|e| format!("{}: {e}", path.display()))?;
    Point::new(bench.clone(), operating, cox, &spectrum)
        .map_err(|e| format!("{}: {e}", folder.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    const GM: f64 = 0.000171833;

    /// A spectrum whose gain from gate to drain current is `gain` at every frequency.
    fn spectrum_with_gain(rows: usize, gain: f64, noise: impl Fn(f64) -> f64) -> String {
        let mut text = "frequency        onoise_spectrum  inoise_spectrum\n".to_string();
        for index in 0..rows {
            let f = 10f64.powf(index as f64 / 10.0);
            let output = noise(f);
            text.push_str(&format!(" {f:.8e}  {output:.8e}  {:.8e}\n", output / gain));
        }
        text
    }

    fn spectrum_text(rows: usize, noise: impl Fn(f64) -> f64) -> String {
        spectrum_with_gain(rows, GM, noise)
    }

    fn log(current: f64) -> String {
        format!(
            "Doing analysis at TEMP = 26.850000 and TNOM = 27.000000\n\
             fit_vgate = 0.651479\nfit_idrain = {current}\nfit_gm = 0.000171833\n\
             fit_vdsat = 0.0936977\n"
        )
    }

    fn bench() -> Bench {
        Bench::new(Device::Nfet01v8, 1.8, 10.0, 1.0, 10e-6)
    }

    #[test]
    fn grid_covers_every_length_and_density() {
        let benches = grid();
        assert_eq!(benches.len(), 4 * (5 + 5 + 2 + 5 + 5));
        let native: Vec<f64> = benches
            .iter()
            .filter(|b| b.device == Device::Nfet03v3Nvt)
            .map(|b| b.l)
            .collect();
        assert_eq!(native, [0.5, 0.5, 0.5, 0.5, 0.9, 0.9, 0.9, 0.9]);
        for bench in &benches {
            assert!(bench.l * 1e3 >= bench.device.l_min() as f64);
            assert!(bench.l * 1e3 <= bench.device.l_max() as f64);
        }
        let mut names: Vec<&str> = benches.iter().map(|b| b.name.as_str()).collect();
        names.sort();
        names.dedup();
        assert_eq!(names.len(), benches.len());
        assert_eq!(bench().name, "nfet_01v8_w10_l1_d1e-6");

        let published =
            crate::reference::read_published(Path::new("tests/fixtures/ota_a_published.toml"))
                .unwrap();
        let [pair, load] = references(&published);
        assert_eq!(pair.name, "ota_a_pair_nfet_01v8_w10_l1_d1e-6");
        assert_eq!(load.name, "ota_a_load_pfet_01v8_w8_l1_d1e-6");
        assert!(benches.iter().any(|b| b.w == pair.w
            && b.l == pair.l
            && (b.current / pair.current - 1.0).abs() < 1e-12));
        assert!(!names.contains(&pair.name.as_str()) && !names.contains(&load.name.as_str()));
        assert!((bench().density() - 1e-6).abs() < 1e-18);
    }

    #[test]
    fn pmos_bench_hangs_from_the_supply() {
        let bench = Bench::new(Device::Pfet01v8Lvt, 1.2, 10.0, 0.35, 1e-6);
        let deck = bench.deck(Path::new("/kit/sky130.lib.spice"));
        assert!(deck.contains("VS s 0 DC 1.2\n"), "{deck}");
        assert!(deck.contains("VD d 0 DC 0.6\n"), "{deck}");
        assert!(deck.contains("let vgate = vgate - step"), "{deck}");
        assert!(deck.contains("XM1 dm g s s sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35\n"));
        assert!(deck.contains(".temp 26.85\n"), "{deck}");
        let nmos = super::tests::bench().deck(Path::new("/kit/sky130.lib.spice"));
        assert!(nmos.contains("VS s 0 DC 0\n") && nmos.contains("vgate + step"));
    }

    #[test]
    fn oxide_capacitance_from_every_bin() {
        let models = ".subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b\n\
                      + toxe = 9E-9 epsrox = 3.9\n.ends\n\
                      .subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1\n\
                      + rgatemod = 0 epsrox = 3.9 toxe = 4.148E-9\n\
                      .model nshort_model.2 nmos\n\
                      + rgatemod = 0 epsrox = 3.9 toxe = 4.148E-9\n.ends\n";
        let cox = oxide_capacitance(models, Device::Nfet01v8).unwrap();
        assert!((cox / 8.3248e-3 - 1.0).abs() < 1e-4, "{cox}");
        let lvt = oxide_capacitance(models, Device::Nfet01v8Lvt).unwrap();
        assert!((lvt / cox - 4.148 / 9.0).abs() < 1e-9);
        assert!(oxide_capacitance(models, Device::Pfet01v8)
            .unwrap_err()
            .contains("no subcircuit"));
        let split = models.replacen("toxe = 4.148E-9\n.model", "toxe = 4.2E-9\n.model", 1);
        assert!(oxide_capacitance(&split, Device::Nfet01v8)
            .unwrap_err()
            .contains("more than one toxe"));
        let expression = models.replace("toxe = 4.148E-9", "toxe = {4.148e-9*mult}");
        assert!(oxide_capacitance(&expression, Device::Nfet01v8).is_err());
        let missing = models.replace("epsrox = 3.9 toxe", "toxe");
        assert!(oxide_capacitance(&missing, Device::Nfet01v8)
            .unwrap_err()
            .contains("no bin gives epsrox"));
    }

    #[test]
    fn operating_point_from_the_log() {
        let op = operating(&log(1.000005e-05)).unwrap();
        assert!((op.temperature - 300.0).abs() < 1e-9);
        assert_eq!(op.gm, 0.000171833);
        assert!(operating(&log(1e-5).replace("fit_gm", "gm")).is_err());
        assert!(operating(&log(1e-5).replace("Doing analysis", "Done")).is_err());
        assert!(operating(&log(1e-5).replace("0.651479", "nan")).is_err());
    }

    #[test]
    fn spectrum_rows_are_checked() {
        let good = spectrum_text(POINTS, |f| 1e-11 / f.sqrt() + 2e-12);
        let spectrum = read_spectrum(&good).unwrap();
        assert_eq!(spectrum.frequency.len(), POINTS);
        assert!((spectrum.density[0] - 1.44e-22).abs() < 1e-30);
        assert!((spectrum.gain[30] / GM - 1.0).abs() < 1e-7);
        assert_eq!(spectrum.row(1e3).unwrap(), 30);
        assert!(spectrum.row(1.5e3).is_err());
        assert!(read_spectrum(&spectrum_text(POINTS - 1, |_| 1e-12)).is_err());
        assert!(read_spectrum(&spectrum_text(1, |_| 1e-12)).is_err());
        let swapped = good.replace("onoise_spectrum  inoise", "inoise_spectrum  onoise");
        assert!(read_spectrum(&swapped).unwrap_err().contains("columns"));
        assert!(read_spectrum(&good.replacen("e-11", "e-1x", 1)).is_err());
        assert!(read_spectrum(&spectrum_text(POINTS, |_| 0.0)).is_err());
        let mut extra = good.clone();
        extra.push_str(" 1.0e10 1.0e-12 3.0 4.0\n");
        assert!(read_spectrum(&extra).is_err());
        let shifted = good.replacen(" 1.00000000e0 ", " 2.00000000e0 ", 1);
        assert!(read_spectrum(&shifted).unwrap_err().contains("not 1 Hz"));
        assert!(read_spectrum("").is_err());
    }

    fn point_from(current: f64, vdsat: f64, noise: impl Fn(f64) -> f64) -> Result<Point, String> {
        point_with_gain(current, vdsat, GM, noise)
    }

    fn point_with_gain(
        current: f64,
        vdsat: f64,
        gain: f64,
        noise: impl Fn(f64) -> f64,
    ) -> Result<Point, String> {
        let spectrum = read_spectrum(&spectrum_with_gain(POINTS, gain, noise)).unwrap();
        let mut op = operating(&log(current)).unwrap();
        op.vdsat = vdsat;
        Point::new(bench(), op, 8.3248e-3, &spectrum)
    }

    #[test]
    fn gain_of_the_noise_run_must_match_the_op() {
        let noise = |f: f64| 1e-10 / f.powf(0.42) + 2.4e-12;
        assert!(point_with_gain(1e-5, 0.09, GM * 1.0499, noise).is_ok());
        assert!(point_with_gain(1e-5, 0.09, GM * 0.9501, noise).is_ok());
        let error = point_with_gain(1e-5, 0.09, GM * 1.0501, noise).unwrap_err();
        assert!(error.contains("gain from gate to drain current"), "{error}");
        assert!(point_with_gain(1e-5, 0.09, GM * 0.9499, noise).is_err());
        assert!(point_with_gain(1e-5, 0.09, GM * 2.0, noise).is_err());
    }

    #[test]
    fn gamma_and_kf_from_a_written_spectrum() {
        let (gm, gamma, kf, ef, cox) = (GM, 2.0, 6.4e-27, 0.84, 8.3248e-3);
        let white = 4.0 * BOLTZMANN * TEMPERATURE * gamma * gm;
        let flicker = kf / (cox * 10e-6 * 1e-6) * gm * gm;
        let point = point_from(1e-5, 0.09, |f| (white + flicker * f.powf(-ef)).sqrt()).unwrap();
        assert!((point.gamma / gamma - 1.0).abs() < 1e-5, "{}", point.gamma);
        assert!((point.kf / kf - 1.0).abs() < 1e-5, "{}", point.kf);
        assert!((point.fitted.ef - ef).abs() < 1e-5);
        assert!(!point.misfit());
        assert!((point.vgs() - 0.651479).abs() < 1e-12);
    }

    #[test]
    fn op_search_must_land_on_its_current() {
        let noise = |f: f64| 1e-10 / f.powf(0.42) + 2.4e-12;
        assert!(point_from(1.00009e-5, 0.09, noise).is_ok());
        assert!(point_from(0.99991e-5, 0.09, noise).is_ok());
        assert!(point_from(1.00011e-5, 0.09, noise).is_err());
        assert!(point_from(0.99989e-5, 0.09, noise).is_err());
    }

    #[test]
    fn drain_in_triode_fails() {
        let noise = |f: f64| 1e-10 / f.powf(0.42) + 2.4e-12;
        assert!(point_from(1e-5, 0.899, noise).is_ok());
        assert!(point_from(1e-5, 0.9, noise).unwrap_err().contains("triode"));
    }

    #[test]
    fn misfits_just_past_ten_percent_at_either_spot() {
        let base = |f: f64| (2.34e-21 * f.powf(-0.84) + 5.73e-24).sqrt();
        for spot in SPOTS {
            for (factor, misfit) in [(1.09f64, false), (1.12, true), (0.92, false), (0.89, true)] {
                // one raised or lowered row barely moves a fit of 101 rows
                let point = point_from(1e-5, 0.09, |f| {
                    let bent = if (f / spot - 1.0).abs() < 1e-6 {
                        factor.sqrt()
                    } else {
                        1.0
                    };
                    base(f) * bent
                })
                .unwrap();
                assert_eq!(point.misfit(), misfit, "{spot} {factor} {:?}", point.miss);
            }
        }
    }
}
