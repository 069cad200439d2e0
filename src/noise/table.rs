use std::collections::BTreeMap;
use std::fmt::Write;
use std::fs;
use std::path::{Path, PathBuf};

use serde::Deserialize;

use crate::noise::bench::{short_name, FAMILIES, WIDTH};
use crate::params::read_toml;
use crate::sky130::{Device, Polarity};
use crate::spice;

/// One process, supply and temperature of the tables, the temperature in C.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Condition {
    pub name: &'static str,
    pub process: &'static str,
    pub supply: f64,
    pub temperature: f64,
}

const fn condition(
    name: &'static str,
    process: &'static str,
    supply: f64,
    temperature: f64,
) -> Condition {
    Condition {
        name,
        process,
        supply,
        temperature,
    }
}

pub const CONDITIONS: [Condition; 10] = [
    condition("tt_1v20", "tt", 1.20, 27.0),
    condition("fs_1v14", "fs", 1.14, 27.0),
    condition("sf_1v14", "sf", 1.14, 27.0),
    condition("ss_1v14", "ss", 1.14, 27.0),
    condition("ff_1v26", "ff", 1.26, 27.0),
    condition("ff_1v14", "ff", 1.14, 27.0),
    condition("ss_1v14_cold", "ss", 1.14, -40.0),
    condition("ss_1v26_cold", "ss", 1.26, -40.0),
    condition("fs_1v14_hot", "fs", 1.14, 100.0),
    condition("ff_1v14_hot", "ff", 1.14, 100.0),
];

pub const DEVICES: [Device; 2] = [Device::Nfet01v8Lvt, Device::Pfet01v8Lvt];
/// Rows of every curve, drain current per square (ID L / W), A.
pub const DENSITIES: [f64; 10] = [1e-8, 2e-8, 5e-8, 1e-7, 2e-7, 5e-7, 1e-6, 2e-6, 5e-6, 1e-5];
/// Reverse bias from source to body of the body copy, V.
pub const BODY: f64 = 0.1;
/// |VDS| of the triode copies, V.
pub const TRIODE_VDS: [f64; 6] = [0.025, 0.05, 0.075, 0.1, 0.15, 0.2];
/// Step of the gate sweep, V.
pub const STEP: f64 = 0.001;
/// The sweep runs this far past 0 V and past the supply. The PMOS at L 0.35 um
/// leaks more than 1e-8 A per square at |VGS| = 0 in the hot corners, and the
/// slow PMOS needs up to 1.21 V for 1e-5 A per square at 1.14 V.
pub const MARGIN: f64 = 0.2;
/// The junction copies: L in um, drain area in um^2 and drain perimeter in um.
pub const JUNCTION_LENGTH: f64 = 1.0;
pub const JUNCTION_AREA: f64 = 10.0;
/// The kit's models count the gate edge in pd (permod = 1) and add the gate-edge
/// sidewall at every W, so a pd of W adds next to nothing. The perimeter copy
/// has 10 um of pd beyond its gate edge.
pub const JUNCTION_PERIMETER: f64 = 20.0;
const SCALE: &str = "v-sweep";
const SWEEP_FILE: &str = "sweep.txt";

/// The lengths of the noise fit for `device`, um.
pub fn lengths(device: Device) -> &'static [f64] {
    FAMILIES
        .iter()
        .find(|family| family.device == device)
        .map_or(&[], |family| family.lengths)
}

fn decimal(value: f64) -> String {
    format!("{value}").replace('.', "p")
}

/// The name of one copy in the deck, lower case as ngspice writes its vectors.
fn copy_name(device: Device, l: f64, copy: &str) -> String {
    let letter = match device.polarity() {
        Polarity::N => "n",
        Polarity::P => "p",
    };
    format!("{letter}_l{}_{copy}", decimal(l))
}

fn current_column(device: Device, l: f64, copy: &str) -> String {
    format!("v{}#branch", copy_name(device, l, copy))
}

fn parameter_column(device: Device, l: f64, copy: &str, parameter: &str) -> String {
    format!(
        "@m.x{}.m{}[{parameter}]",
        copy_name(device, l, copy),
        device.model()
    )
}

fn triode_copy(index: usize) -> String {
    format!("triode{}", index + 1)
}

const MAIN_PARAMETERS: [&str; 6] = ["gm", "gds", "vdsat", "cgg", "cdd", "capbd"];
const JUNCTION_PARAMETERS: [&str; 2] = ["cdd", "capbd"];

/// One transistor of the deck. `vds` is its |VDS|, or `None` for a drain on the gate.
struct Transistor {
    name: String,
    gate: &'static str,
    source: &'static str,
    vds: Option<f64>,
    geometry: String,
    parameters: &'static [&'static str],
}

/// The copies of `device` at `l`, on a supply of `supply`.
fn copies(device: Device, l: f64, supply: f64) -> Vec<Transistor> {
    let half = supply / 2.0;
    let (gate, body_gate, source, body_source) = match device.polarity() {
        Polarity::N => ("sweep", "ngate", "0", "nsource"),
        Polarity::P => ("pgate", "pbodygate", "supply", "psource"),
    };
    let copy = |name: &str, vds: Option<f64>| Transistor {
        name: name.to_string(),
        gate,
        source,
        vds,
        geometry: String::new(),
        parameters: &[],
    };
    let mut copies = vec![
        Transistor {
            parameters: &MAIN_PARAMETERS,
            ..copy("main", Some(half))
        },
        Transistor {
            gate: body_gate,
            source: body_source,
            ..copy("body", Some(half))
        },
        copy("diode", None),
    ];
    for (index, &vds) in TRIODE_VDS.iter().enumerate() {
        copies.push(copy(&triode_copy(index), Some(vds)));
    }
    if l == JUNCTION_LENGTH {
        copies.push(Transistor {
            geometry: format!(" ad={JUNCTION_AREA:?} as={JUNCTION_AREA:?} pd=0 ps=0"),
            parameters: &JUNCTION_PARAMETERS,
            ..copy("area", Some(half))
        });
        copies.push(Transistor {
            geometry: format!(" ad=0 as=0 pd={JUNCTION_PERIMETER:?} ps={JUNCTION_PERIMETER:?}"),
            parameters: &JUNCTION_PARAMETERS,
            ..copy("perimeter", Some(half))
        });
    }
    copies
}

impl Condition {
    /// The deck of every copy of both devices, and the columns that its sweep
    /// must hold.
    pub fn deck(&self, library: &Path) -> (String, Vec<String>) {
        let supply = self.supply;
        let mut text = format!(
            "* operating-point sweep of single transistors, written by wairn table\n\
             .lib \"{}\" {}\n\
             .temp {:?}\n\
             VSUPPLY supply 0 DC {supply:?}\n\
             VSWEEP sweep 0 DC 0\n\
             VNSOURCE nsource 0 DC {BODY:?}\n\
             ENGATE ngate nsource sweep 0 1\n\
             EPGATE pgate supply sweep 0 -1\n\
             VPSOURCE supply psource DC {BODY:?}\n\
             EPBODYGATE pbodygate psource sweep 0 -1\n",
            library.display(),
            self.process,
            self.temperature,
        );
        let mut columns = vec![SCALE.to_string()];
        for device in DEVICES {
            let model = device.model();
            let body = match device.polarity() {
                Polarity::N => "0",
                Polarity::P => "supply",
            };
            for &l in lengths(device) {
                let _ = writeln!(text, "\n* {} L {l}", short_name(device));
                for copy in copies(device, l, supply) {
                    let name = copy_name(device, l, &copy.name);
                    let upper = name.to_uppercase();
                    let drain = format!("d{name}");
                    // every drain source of one polarity points the same way, so the
                    // currents of the copies compare with their signs
                    let (reference, vds) = match copy.vds {
                        Some(vds) => (copy.source, vds),
                        None => (copy.gate, 0.0),
                    };
                    let (plus, minus) = match device.polarity() {
                        Polarity::N => (drain.as_str(), reference),
                        Polarity::P => (reference, drain.as_str()),
                    };
                    let _ = writeln!(text, "V{upper} {plus} {minus} DC {vds:?}");
                    let _ = writeln!(
                        text,
                        "X{upper} {drain} {} {} {body} {model} W={WIDTH:?} L={l:?}{}",
                        copy.gate, copy.source, copy.geometry
                    );
                    let mut saved = vec![format!("i(v{name})")];
                    columns.push(current_column(device, l, &copy.name));
                    for parameter in copy.parameters {
                        let column = parameter_column(device, l, &copy.name, parameter);
                        saved.push(column.clone());
                        columns.push(column);
                    }
                    let _ = writeln!(text, ".save {}", saved.join(" "));
                }
            }
        }
        let _ = write!(
            text,
            "\n.control\n\
             version -s\n\
             set wr_singlescale\n\
             set wr_vecnames\n\
             dc VSWEEP {:.3} {:.3} {STEP}\n\
             wrdata {SWEEP_FILE} all\n\
             .endc\n\
             .end\n",
            -MARGIN,
            supply + MARGIN
        );
        (text, columns)
    }
}

/// The columns of a sweep that `wrdata` wrote, by name.
#[derive(Clone, Debug, PartialEq)]
pub struct Sweep {
    columns: BTreeMap<String, Vec<f64>>,
}

impl Sweep {
    pub fn column(&self, name: &str) -> Result<&[f64], String> {
        self.columns
            .get(name)
            .map(Vec::as_slice)
            .ok_or_else(|| format!("column {name}: not in the sweep"))
    }
}

/// Reads a sweep written with `wr_singlescale` and `wr_vecnames`. Every column of
/// `wanted` must be in its header, and every value of every column must be a
/// finite number.
pub fn read_sweep(text: &str, wanted: &[String]) -> Result<Sweep, String> {
    let mut lines = text.lines().filter(|line| !line.trim().is_empty());
    let header: Vec<&str> = lines
        .next()
        .ok_or("the sweep is empty")?
        .split_whitespace()
        .collect();
    if let Some(name) = wanted.iter().find(|name| !header.contains(&name.as_str())) {
        return Err(format!("column {name}: not in the sweep"));
    }

    let mut values: Vec<Vec<f64>> = vec![Vec::new(); header.len()];
    for (row, line) in lines.enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() != header.len() {
            return Err(format!(
                "row {} of the sweep holds {} values, and its header names {} columns",
                row + 1,
                words.len(),
                header.len()
            ));
        }
        for ((word, name), column) in words.iter().zip(&header).zip(&mut values) {
            match word.parse::<f64>() {
                Ok(value) if value.is_finite() => column.push(value),
                _ => return Err(format!("column {name}: row {} holds `{word}`", row + 1)),
            }
        }
    }
    if values.first().is_none_or(Vec::is_empty) {
        return Err("the sweep holds no rows".to_string());
    }

    let mut columns = BTreeMap::new();
    for (name, column) in header.iter().zip(values) {
        columns.entry(name.to_string()).or_insert(column);
    }
    Ok(Sweep { columns })
}

/// The magnitude of a drain current column, which must rise at every step
/// above the last point at or below `lowest`. The current is flat at the bottom
/// of the sweep, where gmin and leakage carry it.
struct Rising {
    name: String,
    start: usize,
    current: Vec<f64>,
}

impl Rising {
    fn new(sweep: &Sweep, name: &str, lowest: f64) -> Result<Rising, String> {
        let scale = sweep.column(SCALE)?;
        let current: Vec<f64> = sweep.column(name)?.iter().map(|i| i.abs()).collect();
        let start = current.iter().rposition(|&i| i <= lowest).unwrap_or(0);
        for index in start + 1..current.len() {
            if current[index] <= current[index - 1] {
                return Err(format!(
                    "column {name}: the drain current falls from {:e} A at {} V to {:e} A at {} V",
                    current[index - 1],
                    scale[index - 1],
                    current[index],
                    scale[index]
                ));
            }
        }
        Ok(Rising {
            name: name.to_string(),
            start,
            current,
        })
    }

    /// Where the current is `target`, linear in log current between the points.
    fn locate(&self, target: f64, density: f64) -> Result<(usize, f64), String> {
        let rising = &self.current[self.start..];
        locate(rising, target)
            .map(|(index, fraction)| (index + self.start, fraction))
            .ok_or_else(|| {
                format!(
                    "column {}: the drain current runs from {:e} A to {:e} A and never reaches {target:e} A ({density:e} A per square)",
                    self.name,
                    self.current[0],
                    self.current[self.current.len() - 1]
                )
            })
    }
}

/// The segment of a rising `values` that holds `target`, and the place of
/// `target` in it on a log scale.
fn locate(values: &[f64], target: f64) -> Option<(usize, f64)> {
    let last = values.len().checked_sub(1).filter(|&last| last > 0)?;
    if !(target >= values[0] && target <= values[last]) {
        return None;
    }
    let index = values
        .partition_point(|&value| value < target)
        .saturating_sub(1)
        .min(last - 1);
    let (low, high) = (values[index], values[index + 1]);
    Some((index, (target / low).ln() / (high / low).ln()))
}

fn lerp(values: &[f64], (index, fraction): (usize, f64)) -> f64 {
    values[index] + fraction * (values[index + 1] - values[index])
}

/// The sweep must run from -`MARGIN` to the supply and `MARGIN` in steps of
/// `STEP`.
fn check_scale(sweep: &Sweep, supply: f64) -> Result<(), String> {
    let scale = sweep.column(SCALE)?;
    let steps = ((supply + 2.0 * MARGIN) / STEP).round() as usize;
    let even = scale
        .iter()
        .enumerate()
        .all(|(index, &value)| (value - (index as f64 * STEP - MARGIN)).abs() < 1e-6);
    if scale.len() != steps + 1 || !even {
        return Err(format!(
            "column {SCALE}: the sweep runs from {} V to {} V in {} rows, not from {} V to {} V in {steps} steps of {STEP} V",
            scale[0],
            scale[scale.len() - 1],
            scale.len(),
            -MARGIN,
            supply + MARGIN
        ));
    }
    Ok(())
}

/// The row of the sweep at |VGS| = 0.
fn zero_row(sweep: &Sweep) -> Result<usize, String> {
    sweep
        .column(SCALE)?
        .iter()
        .position(|value| value.abs() < 1e-6)
        .ok_or_else(|| format!("column {SCALE}: the sweep has no row at 0 V"))
}

/// The curve of `device` at `l` from the sweep of `condition`.
pub fn measure(
    sweep: &Sweep,
    device: Device,
    l: f64,
    condition: &Condition,
) -> Result<Curve, String> {
    let scale = sweep.column(SCALE)?;
    let lowest = DENSITIES[0] * WIDTH / l;
    let main = Rising::new(sweep, &current_column(device, l, "main"), lowest)?;
    let body = Rising::new(sweep, &current_column(device, l, "body"), lowest)?;
    let parameter = |name: &str| sweep.column(&parameter_column(device, l, "main", name));
    let main_current = sweep.column(&current_column(device, l, "main"))?;
    let per_current = |values: &[f64]| -> Vec<f64> {
        values
            .iter()
            .zip(&main.current)
            .map(|(v, i)| v / i)
            .collect()
    };
    let relative = |copy: &str| -> Result<Vec<f64>, String> {
        let current = sweep.column(&current_column(device, l, copy))?;
        Ok(current
            .iter()
            .zip(main_current)
            .map(|(i, main)| i / main)
            .collect())
    };
    let metre = WIDTH * 1e-6;
    let gm_id = per_current(parameter("gm")?);
    let gds_id = per_current(parameter("gds")?);
    let vdsat = parameter("vdsat")?;
    let cgg: Vec<f64> = parameter("cgg")?.iter().map(|c| c / metre).collect();
    let cdd: Vec<f64> = parameter("cdd")?
        .iter()
        .zip(parameter("capbd")?)
        .map(|(c, junction)| (c + junction) / metre)
        .collect();
    let diode = relative("diode")?;
    let triode = (0..TRIODE_VDS.len())
        .map(|index| relative(&triode_copy(index)))
        .collect::<Result<Vec<_>, _>>()?;

    let mut curve = Curve {
        model: device.model().to_string(),
        l,
        condition: condition.name.to_string(),
        vgs: Vec::new(),
        gm_id: Vec::new(),
        gds_id: Vec::new(),
        vdsat: Vec::new(),
        cgg: Vec::new(),
        cdd: Vec::new(),
        vgs_body: Vec::new(),
        diode: Vec::new(),
        triode: Vec::new(),
        densities: DENSITIES.to_vec(),
    };
    for density in DENSITIES {
        let target = density * WIDTH / l;
        let at = main.locate(target, density)?;
        let at_body = body.locate(target, density)?;
        curve.vgs.push(lerp(scale, at));
        curve.gm_id.push(lerp(&gm_id, at));
        curve.gds_id.push(lerp(&gds_id, at));
        curve.vdsat.push(lerp(vdsat, at));
        curve.cgg.push(lerp(&cgg, at));
        curve.cdd.push(lerp(&cdd, at));
        curve.vgs_body.push(lerp(scale, at_body));
        curve.diode.push(lerp(&diode, at));
        curve
            .triode
            .push(triode.iter().map(|column| lerp(column, at)).collect());
    }
    Ok(curve)
}

/// The junction entry of `device` from its copies at `JUNCTION_LENGTH`, at
/// |VGS| = 0. ngspice's cdd of these models holds no junction, so capbd is added
/// to it.
pub fn measure_junction(
    sweep: &Sweep,
    device: Device,
    condition: &Condition,
) -> Result<Junction, String> {
    let row = zero_row(sweep)?;
    let drain = |copy: &str| -> Result<f64, String> {
        let cdd = sweep.column(&parameter_column(device, JUNCTION_LENGTH, copy, "cdd"))?;
        let capbd = sweep.column(&parameter_column(device, JUNCTION_LENGTH, copy, "capbd"))?;
        Ok(cdd[row] + capbd[row])
    };
    let main = drain("main")?;
    let area = (drain("area")? - main) / (JUNCTION_AREA * 1e-12);
    let perimeter = (drain("perimeter")? - main) / ((JUNCTION_PERIMETER - WIDTH) * 1e-6);
    for (name, value) in [("area", area), ("perimeter", perimeter)] {
        if !positive(value) {
            return Err(format!(
                "the {name} copy of {} adds {value:e} to the drain capacitance of the main copy",
                device.model()
            ));
        }
    }
    Ok(Junction {
        model: device.model().to_string(),
        condition: condition.name.to_string(),
        area,
        perimeter,
    })
}

/// Runs the deck of `condition` in `out/NAME/` and reads every curve and junction
/// from its sweep.
pub fn run_condition(
    condition: &Condition,
    library: &Path,
    out: &Path,
) -> Result<(Vec<Curve>, Vec<Junction>), String> {
    let folder = out.join(condition.name);
    let at = |e: std::io::Error| format!("{}: {e}", folder.display());
    if folder.exists() {
        fs::remove_dir_all(&folder).map_err(at)?;
    }
    fs::create_dir_all(&folder).map_err(at)?;
    let (deck, columns) = condition.deck(library);
    spice::run(&folder, &deck)?;

    let path = folder.join(SWEEP_FILE);
    let within = |e: String| format!("{}: {e}", path.display());
    let text = fs::read_to_string(&path).map_err(|e| within(e.to_string()))?;
    let sweep = read_sweep(&text, &columns).map_err(within)?;
    check_scale(&sweep, condition.supply).map_err(within)?;
    let mut curves = Vec::new();
    let mut junctions = Vec::new();
    for device in DEVICES {
        for &l in lengths(device) {
            curves.push(measure(&sweep, device, l, condition).map_err(within)?);
        }
        junctions.push(measure_junction(&sweep, device, condition).map_err(within)?);
    }
    Ok((curves, junctions))
}

/// A condition as the file lists it.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct ConditionEntry {
    pub name: String,
    pub process: String,
    pub supply: f64,
    pub temperature: f64,
}

/// One device at one length and condition, a value of each column for each
/// density of the table.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Curve {
    pub model: String,
    pub l: f64,
    pub condition: String,
    pub vgs: Vec<f64>,
    pub gm_id: Vec<f64>,
    pub gds_id: Vec<f64>,
    pub vdsat: Vec<f64>,
    pub cgg: Vec<f64>,
    pub cdd: Vec<f64>,
    pub vgs_body: Vec<f64>,
    pub diode: Vec<f64>,
    pub triode: Vec<Vec<f64>>,
    #[serde(skip)]
    pub densities: Vec<f64>,
}

/// The drain capacitance added per unit area (F/m^2) and per unit perimeter
/// beyond the gate edge (F/m).
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Junction {
    pub model: String,
    pub condition: String,
    pub area: f64,
    pub perimeter: f64,
}

/// Every column of a curve at one density.
#[derive(Clone, Debug, PartialEq)]
pub struct Point {
    pub vgs: f64,
    pub gm_id: f64,
    pub gds_id: f64,
    pub vdsat: f64,
    pub cgg: f64,
    pub cdd: f64,
    pub vgs_body: f64,
    pub diode: f64,
    pub triode: Vec<f64>,
}

impl Point {
    /// The drain current at |VDS| = `vds` over that of the main copy at half the
    /// supply.
    pub fn triode_factor(&self, vds: f64, triode_vds: &[f64], supply: f64) -> f64 {
        let half = supply / 2.0;
        if vds >= half {
            return 1.0 + self.gds_id * (vds - half);
        }
        // the triode points below half the supply, then 1 at half the supply
        let count = triode_vds
            .iter()
            .take_while(|&&x| x < half)
            .count()
            .min(self.triode.len());
        let point = |index: usize| {
            if index < count {
                (triode_vds[index], self.triode[index])
            } else {
                (half, 1.0)
            }
        };
        let (first, at_first) = point(0);
        if vds <= first {
            return at_first * vds.max(0.0) / first;
        }
        let mut index = 1;
        while index < count && point(index).0 < vds {
            index += 1;
        }
        let ((x0, y0), (x1, y1)) = (point(index - 1), point(index));
        y0 + (y1 - y0) * (vds - x0) / (x1 - x0)
    }
}

impl Curve {
    fn name(&self) -> String {
        format!("curve {} l {} {}", self.model, self.l, self.condition)
    }

    fn columns(&self) -> [(&'static str, &[f64]); 8] {
        [
            ("vgs", &self.vgs),
            ("gm_id", &self.gm_id),
            ("gds_id", &self.gds_id),
            ("vdsat", &self.vdsat),
            ("cgg", &self.cgg),
            ("cdd", &self.cdd),
            ("vgs_body", &self.vgs_body),
            ("diode", &self.diode),
        ]
    }

    /// Where `density` (A per square) lies between the rows.
    fn place(&self, density: f64) -> Result<(usize, f64), String> {
        let rows = &self.densities;
        let (Some(&first), Some(&last)) = (rows.first(), rows.last()) else {
            return Err(format!("{}: holds no rows", self.name()));
        };
        if !(density >= first && density <= last) {
            return Err(format!(
                "{}: a density of {density:e} A per square is outside the table's {first:e} to {last:e} A",
                self.name()
            ));
        }
        locate(rows, density)
            .ok_or_else(|| format!("{}: needs two rising densities or more", self.name()))
    }

    /// Every column at `density` (A per square), linear in log density between
    /// the rows.
    pub fn at(&self, density: f64) -> Result<Point, String> {
        let at = self.place(density)?;
        let lerp = |values: &[f64]| lerp(values, at);
        let (low, high) = (&self.triode[at.0], &self.triode[at.0 + 1]);
        let triode = low
            .iter()
            .zip(high)
            .map(|(low, high)| low + at.1 * (high - low))
            .collect();
        Ok(Point {
            vgs: lerp(&self.vgs),
            gm_id: lerp(&self.gm_id),
            gds_id: lerp(&self.gds_id),
            vdsat: lerp(&self.vdsat),
            cgg: lerp(&self.cgg),
            cdd: lerp(&self.cdd),
            vgs_body: lerp(&self.vgs_body),
            diode: lerp(&self.diode),
            triode,
        })
    }

    /// |VGS| at `density` with the source on the body and with it `BODY` away.
    pub fn gate(&self, density: f64) -> Result<(f64, f64), String> {
        let at = self.place(density)?;
        Ok((lerp(&self.vgs, at), lerp(&self.vgs_body, at)))
    }
}

/// The operating-point tables as `wairn table` writes them.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Table {
    pub command: String,
    pub width: f64,
    pub body: f64,
    pub triode_vds: Vec<f64>,
    pub densities: Vec<f64>,
    #[serde(rename = "condition")]
    pub conditions: Vec<ConditionEntry>,
    #[serde(rename = "curve")]
    pub curves: Vec<Curve>,
    #[serde(rename = "junction")]
    pub junctions: Vec<Junction>,
    #[serde(skip)]
    pub path: PathBuf,
}

fn positive(value: f64) -> bool {
    value > 0.0 && value.is_finite()
}

/// Values that must be positive and rise, such as the densities.
fn rising(field: &str, values: &[f64], least: usize) -> Result<(), String> {
    if values.len() < least {
        return Err(format!(
            "{field}: holds {} values, fewer than {least}",
            values.len()
        ));
    }
    if let Some(value) = values.iter().find(|&&value| !positive(value)) {
        return Err(format!("{field}: {value} is not a positive number"));
    }
    if let Some(pair) = values.windows(2).find(|pair| pair[1] <= pair[0]) {
        return Err(format!(
            "{field}: must rise, and {} follows {}",
            pair[1], pair[0]
        ));
    }
    Ok(())
}

fn same_length(a: f64, b: f64) -> bool {
    (a - b).abs() < 1e-9
}

impl Table {
    /// Checks what serde cannot and hands each curve the densities.
    fn check(&mut self) -> Result<(), String> {
        let path = self.path.display().to_string();
        let fail = |message: String| format!("{path}: {message}");
        if self.command != "wairn table" {
            return Err(fail(format!(
                "command: `{}` is not `wairn table`",
                self.command
            )));
        }
        for (field, value) in [("width", self.width), ("body", self.body)] {
            if !positive(value) {
                return Err(fail(format!("{field}: {value} is not a positive number")));
            }
        }
        rising("triode_vds", &self.triode_vds, 1).map_err(fail)?;
        rising("densities", &self.densities, 2).map_err(fail)?;

        if self.conditions.is_empty() {
            return Err(fail("condition: the file lists none".to_string()));
        }
        for (index, entry) in self.conditions.iter().enumerate() {
            let name = format!("condition {}", entry.name);
            if self.conditions[..index]
                .iter()
                .any(|c| c.name == entry.name)
            {
                return Err(fail(format!("{name}: listed twice")));
            }
            if !positive(entry.supply) {
                return Err(fail(format!(
                    "{name}: supply: {} is not a positive number",
                    entry.supply
                )));
            }
            if !entry.temperature.is_finite() {
                return Err(fail(format!(
                    "{name}: temperature: {} is not a number",
                    entry.temperature
                )));
            }
        }

        let rows = self.densities.len();
        for (index, curve) in self.curves.iter().enumerate() {
            let name = curve.name();
            let listed = Device::from_model(&curve.model)
                .filter(|device| DEVICES.contains(device))
                .ok_or_else(|| fail(format!("{name}: model: not a device of the tables")))?;
            if !lengths(listed).iter().any(|&l| same_length(l, curve.l)) {
                return Err(fail(format!(
                    "{name}: l: not a length of the tables, {:?}",
                    lengths(listed)
                )));
            }
            if !self.conditions.iter().any(|c| c.name == curve.condition) {
                return Err(fail(format!("{name}: condition: not among the conditions")));
            }
            if self.curves[..index].iter().any(|other| {
                other.model == curve.model
                    && same_length(other.l, curve.l)
                    && other.condition == curve.condition
            }) {
                return Err(fail(format!("{name}: listed twice")));
            }
            for (field, values) in curve.columns() {
                if values.len() != rows {
                    return Err(fail(format!(
                        "{name}: {field}: holds {} values, and there are {rows} densities",
                        values.len()
                    )));
                }
                // the hot PMOS needs a gate beyond its source at the lowest densities,
                // where its diode copy carries current the other way
                let signed = matches!(field, "vgs" | "vgs_body" | "diode");
                let bad = |value: f64| {
                    if signed {
                        !value.is_finite()
                    } else {
                        !positive(value)
                    }
                };
                if let Some(value) = values.iter().find(|&&value| bad(value)) {
                    return Err(fail(format!(
                        "{name}: {field}: {value} is not a {}number",
                        if signed { "" } else { "positive " }
                    )));
                }
            }
            if curve.triode.len() != rows {
                return Err(fail(format!(
                    "{name}: triode: holds {} rows, and there are {rows} densities",
                    curve.triode.len()
                )));
            }
            for row in &curve.triode {
                if row.len() != self.triode_vds.len() {
                    return Err(fail(format!(
                        "{name}: triode: a row holds {} values, and there are {} triode_vds",
                        row.len(),
                        self.triode_vds.len()
                    )));
                }
                if let Some(value) = row.iter().find(|&&value| !positive(value)) {
                    return Err(fail(format!(
                        "{name}: triode: {value} is not a positive number"
                    )));
                }
            }
        }

        for (index, junction) in self.junctions.iter().enumerate() {
            let name = format!("junction {} {}", junction.model, junction.condition);
            if !DEVICES
                .iter()
                .any(|device| device.model() == junction.model)
            {
                return Err(fail(format!("{name}: model: not a device of the tables")));
            }
            if !self.conditions.iter().any(|c| c.name == junction.condition) {
                return Err(fail(format!("{name}: condition: not among the conditions")));
            }
            if self.junctions[..index]
                .iter()
                .any(|other| other.model == junction.model && other.condition == junction.condition)
            {
                return Err(fail(format!("{name}: listed twice")));
            }
            for (field, value) in [("area", junction.area), ("perimeter", junction.perimeter)] {
                if !positive(value) {
                    return Err(fail(format!(
                        "{name}: {field}: {value} is not a positive number"
                    )));
                }
            }
        }

        for device in DEVICES {
            for entry in &self.conditions {
                for &l in lengths(device) {
                    let found = self.curves.iter().any(|curve| {
                        curve.model == device.model()
                            && same_length(curve.l, l)
                            && curve.condition == entry.name
                    });
                    if !found {
                        return Err(fail(format!(
                            "curve {} l {l} {}: missing",
                            device.model(),
                            entry.name
                        )));
                    }
                }
                if self.junction(device.model(), &entry.name).is_err() {
                    return Err(fail(format!(
                        "junction {} {}: missing",
                        device.model(),
                        entry.name
                    )));
                }
            }
        }

        for curve in &mut self.curves {
            curve.densities = self.densities.clone();
        }
        Ok(())
    }

    pub fn curve(&self, model: &str, l: f64, condition: &str) -> Result<&Curve, String> {
        self.curves
            .iter()
            .find(|curve| {
                curve.model == model && same_length(curve.l, l) && curve.condition == condition
            })
            .ok_or_else(|| {
                format!(
                    "{}: no curve of {model} at L {l} um and {condition}",
                    self.path.display()
                )
            })
    }

    pub fn junction(&self, model: &str, condition: &str) -> Result<&Junction, String> {
        self.junctions
            .iter()
            .find(|junction| junction.model == model && junction.condition == condition)
            .ok_or_else(|| {
                format!(
                    "{}: no junction of {model} at {condition}",
                    self.path.display()
                )
            })
    }

    pub fn condition(&self, name: &str) -> Result<&ConditionEntry, String> {
        self.conditions
            .iter()
            .find(|entry| entry.name == name)
            .ok_or_else(|| format!("{}: no condition {name}", self.path.display()))
    }

    /// The first and last density, A per square.
    pub fn range(&self) -> Result<(f64, f64), String> {
        match (self.densities.first(), self.densities.last()) {
            (Some(&first), Some(&last)) => Ok((first, last)),
            _ => Err(format!("{}: densities: none", self.path.display())),
        }
    }
}

/// Reads a file that `wairn table` wrote.
pub fn read(path: &Path) -> Result<Table, String> {
    let mut table: Table = read_toml(path)?;
    table.path = path.to_path_buf();
    table.check()?;
    Ok(table)
}

/// Six significant digits, as a decimal between 0.01 and 1000.
fn number(value: f64) -> String {
    let magnitude = value.abs();
    if value == 0.0 {
        return "0.0".to_string();
    }
    if !(0.01..1000.0).contains(&magnitude) {
        return format!("{value:.5e}");
    }
    let decimals = (5 - magnitude.log10().floor() as i32).max(1) as usize;
    format!("{value:.decimals$}")
}

fn array(values: &[f64]) -> String {
    let values: Vec<String> = values.iter().map(|&value| number(value)).collect();
    format!("[{}]", values.join(", "))
}

/// The text of `models/op_table.toml`.
pub fn write_file(table: &Table) -> String {
    let mut text = String::new();
    text.push_str(
        "# generated by wairn table (make table-file) from ngspice dc sweeps of single transistors; do not edit\n",
    );
    text.push_str(
        "# W, L and ad, pd of the junction copies in um, voltages in V, temperature in C, densities in A per square \
         (ID L / W), gm_id and gds_id in 1/V, cgg and cdd in F per metre of W, junction area in F/m^2 and \
         perimeter in F/m, diode and triode as fractions of the main copy's drain current\n",
    );
    let _ = writeln!(text, "command = \"{}\"", table.command);
    let _ = writeln!(text, "width = {:?}", table.width);
    let _ = writeln!(text, "body = {:?}", table.body);
    let triode_vds: Vec<String> = table.triode_vds.iter().map(|v| format!("{v:?}")).collect();
    let _ = writeln!(text, "triode_vds = [{}]", triode_vds.join(", "));
    let densities: Vec<String> = table.densities.iter().map(|d| format!("{d:e}")).collect();
    let _ = writeln!(text, "densities = [{}]", densities.join(", "));
    for entry in &table.conditions {
        let _ = writeln!(text, "\n[[condition]]");
        let _ = writeln!(text, "name = \"{}\"", entry.name);
        let _ = writeln!(text, "process = \"{}\"", entry.process);
        let _ = writeln!(text, "supply = {:?}", entry.supply);
        let _ = writeln!(text, "temperature = {:?}", entry.temperature);
    }
    for curve in &table.curves {
        let _ = writeln!(text, "\n[[curve]]");
        let _ = writeln!(text, "model = \"{}\"", curve.model);
        let _ = writeln!(text, "l = {:?}", curve.l);
        let _ = writeln!(text, "condition = \"{}\"", curve.condition);
        for (field, values) in curve.columns() {
            let _ = writeln!(text, "{field} = {}", array(values));
        }
        text.push_str("triode = [\n");
        for row in &curve.triode {
            let _ = writeln!(text, "  {},", array(row));
        }
        text.push_str("]\n");
    }
    for junction in &table.junctions {
        let _ = writeln!(text, "\n[[junction]]");
        let _ = writeln!(text, "model = \"{}\"", junction.model);
        let _ = writeln!(text, "condition = \"{}\"", junction.condition);
        let _ = writeln!(text, "area = {}", number(junction.area));
        let _ = writeln!(text, "perimeter = {}", number(junction.perimeter));
    }
    text
}

pub struct Options {
    pub out: PathBuf,
    pub file: PathBuf,
    pub jobs: usize,
}

/// Runs the deck of every condition and writes the tables, only when every run
/// succeeds. Returns what to print.
pub fn run(options: &Options) -> Result<String, String> {
    let library = spice::model_library()?;
    fs::create_dir_all(&options.out).map_err(|e| format!("{}: {e}", options.out.display()))?;
    let results = spice::each(&CONDITIONS, options.jobs, |condition| {
        run_condition(condition, &library, &options.out)
    });
    let mut curves = Vec::new();
    let mut junctions = Vec::new();
    let mut errors = Vec::new();
    for result in results {
        match result {
            Ok((found, junction)) => {
                curves.extend(found);
                junctions.extend(junction);
            }
            Err(e) => errors.push(e),
        }
    }
    if !errors.is_empty() {
        return Err(errors.join("\n"));
    }

    // by device and length, then condition
    let place = |model: &str, l: f64| {
        let device = DEVICES.iter().position(|d| d.model() == model);
        let length = device.and_then(|d| lengths(DEVICES[d]).iter().position(|&x| x == l));
        (device, length)
    };
    let condition = |name: &str| CONDITIONS.iter().position(|c| c.name == name);
    curves.sort_by_key(|curve| (place(&curve.model, curve.l), condition(&curve.condition)));
    junctions.sort_by_key(|junction| {
        (
            DEVICES.iter().position(|d| d.model() == junction.model),
            condition(&junction.condition),
        )
    });

    let mut table = Table {
        command: "wairn table".to_string(),
        width: WIDTH,
        body: BODY,
        triode_vds: TRIODE_VDS.to_vec(),
        densities: DENSITIES.to_vec(),
        conditions: CONDITIONS
            .iter()
            .map(|c| ConditionEntry {
                name: c.name.to_string(),
                process: c.process.to_string(),
                supply: c.supply,
                temperature: c.temperature,
            })
            .collect(),
        curves,
        junctions,
        path: options.file.clone(),
    };
    table.check()?;
    fs::write(&options.file, write_file(&table))
        .map_err(|e| format!("{}: {e}", options.file.display()))?;

    let mut text = String::new();
    for curve in &table.curves {
        let last = curve.vgs.len() - 1;
        let _ = writeln!(
            text,
            "{:<14} L {:<4} {:<13} VGS {:.3} to {:.3} V, gm/ID {:.1} to {:.1} 1/V",
            curve.model.trim_start_matches("sky130_fd_pr__"),
            curve.l,
            curve.condition,
            curve.vgs[0],
            curve.vgs[last],
            curve.gm_id[0],
            curve.gm_id[last]
        );
    }
    for junction in &table.junctions {
        let _ = writeln!(
            text,
            "{} {:<13} junction {:.4e} F/m^2, {:.4e} F/m",
            junction.model, junction.condition, junction.area, junction.perimeter
        );
    }
    let _ = writeln!(
        text,
        "wairn table: {} runs, wrote {}",
        CONDITIONS.len(),
        options.file.display()
    );
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn scratch(name: &str) -> PathBuf {
        let folder =
            std::env::temp_dir().join(format!("wairn-table-{}-{name}", std::process::id()));
        let _ = fs::remove_dir_all(&folder);
        fs::create_dir_all(&folder).unwrap();
        folder
    }

    /// A curve whose columns rise by a known step at each row.
    fn curve(model: &str, l: f64, condition: &str) -> Curve {
        let column = |start: f64, step: f64| -> Vec<f64> {
            (0..DENSITIES.len())
                .map(|row| start + step * row as f64)
                .collect()
        };
        Curve {
            model: model.to_string(),
            l,
            condition: condition.to_string(),
            vgs: column(0.3, 0.05),
            gm_id: column(25.0, -2.0),
            gds_id: column(0.5, -0.01),
            vdsat: column(0.05, 0.02),
            cgg: column(2e-9, 1e-10),
            cdd: column(1.2e-10, 1e-12),
            vgs_body: column(0.32, 0.05),
            diode: column(0.9, 0.01),
            triode: (0..DENSITIES.len())
                .map(|row| {
                    (0..TRIODE_VDS.len())
                        .map(|column| 0.1 * (column + 1) as f64 + 0.001 * row as f64)
                        .collect()
                })
                .collect(),
            densities: DENSITIES.to_vec(),
        }
    }

    fn synthetic(path: &Path) -> Table {
        let mut curves = Vec::new();
        let mut junctions = Vec::new();
        for device in DEVICES {
            for &l in lengths(device) {
                for condition in &CONDITIONS {
                    curves.push(curve(device.model(), l, condition.name));
                }
            }
            for condition in &CONDITIONS {
                junctions.push(Junction {
                    model: device.model().to_string(),
                    condition: condition.name.to_string(),
                    area: 9.4e-4,
                    perimeter: 3.2e-11,
                });
            }
        }
        Table {
            command: "wairn table".to_string(),
            width: WIDTH,
            body: BODY,
            triode_vds: TRIODE_VDS.to_vec(),
            densities: DENSITIES.to_vec(),
            conditions: CONDITIONS
                .iter()
                .map(|c| ConditionEntry {
                    name: c.name.to_string(),
                    process: c.process.to_string(),
                    supply: c.supply,
                    temperature: c.temperature,
                })
                .collect(),
            curves,
            junctions,
            path: path.to_path_buf(),
        }
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-9 * b.abs().max(1e-12)
    }

    #[test]
    fn rows_come_back_exactly_and_midpoints_halfway() {
        let curve = curve("sky130_fd_pr__nfet_01v8_lvt", 1.0, "tt_1v20");
        let point = curve.at(1e-7).unwrap();
        assert!(close(point.vgs, 0.45), "{point:?}");
        assert!(close(point.gm_id, 19.0));
        assert!(close(point.triode[2], 0.303));
        let point = curve.at(1e-5).unwrap();
        assert!(close(point.vdsat, 0.23));

        // halfway in log density between 1e-7 and 2e-7
        let point = curve.at((1e-7f64 * 2e-7).sqrt()).unwrap();
        assert!(close(point.vgs, 0.475), "{point:?}");
        assert!(close(point.cgg, 2.35e-9));
        assert!(close(point.vgs_body, 0.495));
        assert!(close(point.diode, 0.935));
        assert!(close(point.triode[5], 0.6035));
        // a quarter of the way from 1e-6 to 2e-6
        let point = curve.at(1e-6 * 2f64.powf(0.25)).unwrap();
        assert!(close(point.gds_id, 0.4375), "{point:?}");
    }

    #[test]
    fn densities_past_either_end_fail() {
        let curve = curve("sky130_fd_pr__nfet_01v8_lvt", 4.0, "fs_1v14_hot");
        assert!(curve.at(1e-8).is_ok());
        let error = curve.at(1e-8 * (1.0 - 1e-9)).unwrap_err();
        assert!(
            error.contains("outside the table's 1e-8 to 1e-5 A"),
            "{error}"
        );
        assert!(error.contains("l 4 fs_1v14_hot"), "{error}");
        assert!(curve.at(1e-5 * (1.0 + 1e-9)).is_err());
        assert!(curve.at(f64::NAN).is_err());
    }

    fn point() -> Point {
        Point {
            vgs: 0.5,
            gm_id: 20.0,
            gds_id: 0.2,
            vdsat: 0.08,
            cgg: 2e-9,
            cdd: 1.2e-10,
            vgs_body: 0.52,
            diode: 0.98,
            triode: vec![0.3, 0.5, 0.6, 0.7, 0.8, 0.9],
        }
    }

    #[test]
    fn triode_factor_through_every_region() {
        let point = point();
        let factor = |vds: f64| point.triode_factor(vds, &TRIODE_VDS, 1.2);
        for (vds, expected) in TRIODE_VDS.iter().zip(&point.triode) {
            assert!(close(factor(*vds), *expected), "{vds}");
        }
        assert!(close(factor(0.0625), 0.55));
        assert!(close(factor(0.175), 0.85));
        assert!(close(factor(0.4), 0.95));
        assert!(close(factor(0.6), 1.0));
        assert!(close(factor(0.8), 1.04));
        assert!(close(factor(0.0125), 0.15));
        assert_eq!(factor(0.0), 0.0);
        // a lower supply moves the point of 1
        assert!(close(point.triode_factor(0.57, &TRIODE_VDS, 1.14), 1.0));
    }

    #[test]
    fn numbers_keep_six_digits() {
        assert_eq!(number(0.5416158), "0.541616");
        assert_eq!(number(17.25063), "17.2506");
        assert_eq!(number(4.859201e-9), "4.85920e-9");
        assert_eq!(number(-0.138023), "-0.138023");
        assert_eq!(number(0.0062124), "6.21240e-3");
        assert_eq!(number(0.0), "0.0");
    }

    #[test]
    fn written_table_reads_back() {
        let folder = scratch("round");
        let path = folder.join("op_table.toml");
        let mut table = synthetic(&path);
        table.check().unwrap();
        let text = write_file(&table);
        assert!(text.starts_with("# generated by wairn table (make table-file)"));
        fs::write(&path, &text).unwrap();
        let read = read(&path).unwrap();
        assert!(write_file(&read) == text);
        assert_eq!(read.curves.len(), 100);
        let curve = read
            .curve("sky130_fd_pr__pfet_01v8_lvt", 0.35, "ss_1v14_cold")
            .unwrap();
        assert!(close(curve.at(1e-7).unwrap().vgs, 0.45));
        assert_eq!(read.range().unwrap(), (1e-8, 1e-5));
        assert_eq!(read.condition("ff_1v26").unwrap().supply, 1.26);
        assert_eq!(
            read.junction("sky130_fd_pr__nfet_01v8_lvt", "tt_1v20")
                .unwrap()
                .area,
            9.4e-4
        );
        assert!(read
            .curve("sky130_fd_pr__nfet_01v8_lvt", 0.8, "tt_1v20")
            .unwrap_err()
            .contains("op_table.toml: no curve"));
        assert!(read.junction("nokit", "tt_1v20").is_err());
        fs::remove_dir_all(&folder).unwrap();
    }

    /// Reads `text` as a table file, which must fail naming the file and `words`.
    fn refused(folder: &Path, text: &str, words: &[&str]) {
        let path = folder.join("op_table.toml");
        fs::write(&path, text).unwrap();
        let Err(error) = read(&path) else {
            panic!("a file that should fail on {words:?} was read");
        };
        assert!(error.starts_with(&path.display().to_string()), "{error}");
        for word in words {
            assert!(error.contains(word), "{word}: {error}");
        }
    }

    #[test]
    fn reader_refuses_bad_files() {
        let folder = scratch("bad");
        let path = folder.join("op_table.toml");
        let text = write_file(&synthetic(&path));
        let first = "[[curve]]\nmodel = \"sky130_fd_pr__nfet_01v8_lvt\"\nl = 0.35\ncondition = \"tt_1v20\"\n";
        assert!(text.contains(first));
        let says = |text: &str, words: &[&str]| refused(&folder, text, words);

        fs::remove_file(&path).ok();
        assert!(read(&path).unwrap_err().contains("op_table.toml"));

        says(
            &text.replacen("gm_id = [25.0000", "gm_id = [25.0000x", 1),
            &["gm_id"],
        );
        says(
            &text.replacen("gm_id = [25.0000", "gm_id = [\"high\"", 1),
            &["gm_id"],
        );
        let line = text
            .lines()
            .find(|line| line.starts_with("vdsat = "))
            .unwrap();
        says(
            &text.replacen(&format!("{line}\n"), "", 1),
            &["missing field `vdsat`"],
        );
        says(
            &text.replacen("l = 0.35\n", "l = 0.35\ngain = 1.0\n", 1),
            &["unknown field `gain`"],
        );
        says(
            &text.replacen("width = 10.0\n", "", 1),
            &["missing field `width`"],
        );
        says(
            &text.replacen("gm_id = [25.0000, ", "gm_id = [", 1),
            &["curve sky130_fd_pr__nfet_01v8_lvt l 0.35 tt_1v20: gm_id: holds 9 values"],
        );
        says(
            &text.replacen("cgg = [2.00000e-9", "cgg = [-2.00000e-9", 1),
            &["l 0.35 tt_1v20: cgg: -0.000000002 is not a positive number"],
        );
        says(
            &text.replacen("gds_id = [0.500000", "gds_id = [nan", 1),
            &["gds_id: NaN is not a positive number"],
        );
        says(
            &text.replacen("vgs = [0.300000", "vgs = [inf", 1),
            &["vgs: inf is not a number"],
        );
        says(
            &text.replacen("  [0.100000, ", "  [", 1),
            &["triode: a row holds 5 values"],
        );
        says(
            &text.replacen("densities = [1e-8, 2e-8", "densities = [2e-8, 1e-8", 1),
            &["densities: must rise"],
        );
        says(
            &text.replacen("densities = [1e-8", "densities = [0.0", 1),
            &["densities: 0 is not a positive number"],
        );

        // a curve, a length, a condition or a junction that is missing
        let block = |model: &str, l: &str, condition: &str| {
            let head =
                format!("\n[[curve]]\nmodel = \"{model}\"\nl = {l}\ncondition = \"{condition}\"\n");
            let start = text.find(&head).unwrap();
            let end = text[start + 1..].find("\n[[").unwrap() + start + 1;
            text[..start].to_string() + &text[end..]
        };
        says(
            &block("sky130_fd_pr__pfet_01v8_lvt", "2.0", "ss_1v14_cold"),
            &["curve sky130_fd_pr__pfet_01v8_lvt l 2 ss_1v14_cold: missing"],
        );
        let mut shorter = text.clone();
        for condition in &CONDITIONS {
            shorter = {
                let text = shorter.clone();
                let head = format!(
                    "\n[[curve]]\nmodel = \"sky130_fd_pr__nfet_01v8_lvt\"\nl = 4.0\ncondition = \"{}\"\n",
                    condition.name
                );
                let start = text.find(&head).unwrap();
                let end = text[start + 1..].find("\n[[").unwrap() + start + 1;
                text[..start].to_string() + &text[end..]
            };
        }
        says(
            &shorter,
            &["curve sky130_fd_pr__nfet_01v8_lvt l 4 tt_1v20: missing"],
        );
        let junction = "\n[[junction]]\nmodel = \"sky130_fd_pr__pfet_01v8_lvt\"\ncondition = \"ff_1v26\"\narea = 9.40000e-4\nperimeter = 3.20000e-11\n";
        assert!(text.contains(junction));
        says(
            &text.replacen(junction, "", 1),
            &["junction sky130_fd_pr__pfet_01v8_lvt ff_1v26: missing"],
        );
        says(
            &text.replacen("area = 9.40000e-4", "area = 0.0", 1),
            &["area: 0 is not a positive number"],
        );
        says(
            &text.replacen(
                first,
                &first.replace("sky130_fd_pr__nfet_01v8_lvt", "nokit"),
                1,
            ),
            &["curve nokit l 0.35 tt_1v20: model: not a device of the tables"],
        );
        says(
            &text.replacen(first, &first.replace("l = 0.35", "l = 0.8"), 1),
            &["l 0.8 tt_1v20: l: not a length of the tables"],
        );
        says(
            &text.replacen(first, &first.replace("tt_1v20", "tt_1v80"), 1),
            &["condition: not among the conditions"],
        );
        fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn sweep_columns_are_read_by_name() {
        let text = " v-sweep         vn_l1_main#branch @m.xn_l1_main.msky130_fd_pr__nfet_01v8_lvt[gm] v-sweep\n \
                    0.00000000e+00 -4.87344887e-12  1.28688086e-10  0.00000000e+00\n \
                    1.00000000e-03 -5.07344887e-12  1.33688086e-10  1.00000000e-03\n";
        let gm = "@m.xn_l1_main.msky130_fd_pr__nfet_01v8_lvt[gm]".to_string();
        let wanted = vec![
            SCALE.to_string(),
            "vn_l1_main#branch".to_string(),
            gm.clone(),
        ];
        let sweep = read_sweep(text, &wanted).unwrap();
        assert_eq!(sweep.column(&gm).unwrap(), [1.28688086e-10, 1.33688086e-10]);
        assert_eq!(sweep.column(SCALE).unwrap(), [0.0, 1e-3]);

        let mut missing = wanted.clone();
        missing.push("vn_l1_body#branch".to_string());
        let error = read_sweep(text, &missing).unwrap_err();
        assert_eq!(error, "column vn_l1_body#branch: not in the sweep");
        let error =
            read_sweep(&text.replace("1.33688086e-10", "1.3368x8086e-10"), &wanted).unwrap_err();
        assert!(
            error.starts_with(&format!("column {gm}: row 2 holds")),
            "{error}"
        );
        let error = read_sweep(&text.replace("-5.07344887e-12", "nan"), &wanted).unwrap_err();
        assert!(
            error.starts_with("column vn_l1_main#branch: row 2"),
            "{error}"
        );
        let short = text.replace(" 1.33688086e-10 ", " ");
        assert!(read_sweep(&short, &wanted)
            .unwrap_err()
            .contains("row 2 of the sweep holds 3 values"));
        let header = text.lines().next().unwrap();
        assert!(read_sweep(header, &wanted).unwrap_err().contains("no rows"));
        assert!(read_sweep("", &wanted).is_err());
    }

    /// A sweep of every column of the deck of `condition`, each value given by
    /// `value` from the column's name and the sweep voltage.
    fn sweep_text(condition: &Condition, value: impl Fn(&str, f64) -> f64) -> String {
        let (_, columns) = condition.deck(Path::new("/kit/sky130.lib.spice"));
        let mut text = columns.join(" ") + "\n";
        let steps = ((condition.supply + 2.0 * MARGIN) / STEP).round() as usize;
        for index in 0..=steps {
            let v = index as f64 * STEP - MARGIN;
            let row: Vec<String> = columns
                .iter()
                .map(|name| format!("{:.8e}", if name == SCALE { v } else { value(name, v) }))
                .collect();
            text.push_str(&row.join(" "));
            text.push('\n');
        }
        text
    }

    /// Drain currents that rise e-fold every 50 mV above a floor of 1e-10 A, with
    /// the body copy 20 mV behind, gm of I / 50 mV and known ratios and capacitances.
    fn known(name: &str, v: f64) -> f64 {
        let current = |v: f64| (1e-9 * (v / 0.05).exp()).max(1e-10);
        let base = name
            .strip_prefix("@m.")
            .map_or(name, |rest| rest.split('.').next().unwrap());
        let copy = base.trim_end_matches("#branch").rsplit('_').next().unwrap();
        let sign = if name.starts_with("vn") { -1.0 } else { 1.0 };
        if name.ends_with("[gm]") {
            current(v) / 0.05
        } else if name.ends_with("[gds]") {
            current(v) * 0.1
        } else if name.ends_with("[vdsat]") {
            0.05 + v / 10.0
        } else if name.ends_with("[cgg]") {
            2e-14
        } else if name.ends_with("[cdd]") {
            1e-18
        } else if name.ends_with("[capbd]") {
            match copy {
                "area" => 1e-15 + 9.4e-15,
                "perimeter" => 1e-15 + 3.2e-16,
                _ => 1e-15,
            }
        } else if copy == "body" {
            sign * current(v - 0.02)
        } else if copy == "diode" {
            sign * 0.9 * current(v)
        } else if let Some(number) = copy.strip_prefix("triode") {
            sign * 0.1 * number.parse::<f64>().unwrap() * current(v)
        } else {
            sign * current(v)
        }
    }

    #[test]
    fn curves_from_a_known_sweep() {
        let condition = &CONDITIONS[1];
        let (_, columns) = condition.deck(Path::new("/kit/sky130.lib.spice"));
        let sweep = read_sweep(&sweep_text(condition, known), &columns).unwrap();
        check_scale(&sweep, condition.supply).unwrap();
        for device in DEVICES {
            let curve = measure(&sweep, device, 0.5, condition).unwrap();
            assert_eq!(curve.condition, "fs_1v14");
            let point = curve.at(2e-7).unwrap();
            let vgs = 0.05 * (2e-7 * 10.0 / 0.5 / 1e-9f64).ln();
            assert!(
                (point.vgs - vgs).abs() < 1e-6,
                "{} against {vgs}",
                point.vgs
            );
            assert!((point.vgs_body - vgs - 0.02).abs() < 1e-6);
            assert!((point.gm_id - 20.0).abs() < 1e-5, "{point:?}");
            assert!((point.gds_id - 0.1).abs() < 1e-7);
            assert!((point.vdsat - 0.05 - vgs / 10.0).abs() < 1e-7);
            assert!((point.cgg - 2e-9).abs() < 1e-15);
            assert!((point.cdd - 1.001e-10).abs() < 1e-16, "{}", point.cdd);
            assert!((point.diode - 0.9).abs() < 1e-7);
            assert!((point.triode[3] - 0.4).abs() < 1e-7);
            let junction = measure_junction(&sweep, device, condition).unwrap();
            assert!((junction.area / 9.4e-4 - 1.0).abs() < 1e-6, "{junction:?}");
            assert!((junction.perimeter / 3.2e-11 - 1.0).abs() < 1e-6);
        }
    }

    #[test]
    fn a_falling_or_short_current_fails() {
        let condition = &CONDITIONS[0];
        let (_, columns) = condition.deck(Path::new("/kit/sky130.lib.spice"));
        let dip = |name: &str, v: f64| {
            let value = known(name, v);
            if name == "vn_l2_main#branch" && (v - 0.4).abs() < 1e-6 {
                value * 0.5
            } else {
                value
            }
        };
        let sweep = read_sweep(&sweep_text(condition, dip), &columns).unwrap();
        let error = measure(&sweep, Device::Nfet01v8Lvt, 2.0, condition).unwrap_err();
        assert!(
            error.starts_with("column vn_l2_main#branch: the drain current falls"),
            "{error}"
        );
        assert!(measure(&sweep, Device::Nfet01v8Lvt, 4.0, condition).is_ok());

        let capped = |name: &str, v: f64| known(name, v.min(0.45)) * (1.0 + v / 10.0);
        let sweep = read_sweep(&sweep_text(condition, capped), &columns).unwrap();
        let error = measure(&sweep, Device::Pfet01v8Lvt, 4.0, condition).unwrap_err();
        assert!(
            error.contains("column vp_l4_main#branch: the drain current"),
            "{error}"
        );
        assert!(
            error.contains("never reaches 1.25e-5 A (5e-6 A per square)"),
            "{error}"
        );

        let flat = |name: &str, v: f64| {
            if name.contains("perimeter") && name.ends_with("[capbd]") {
                1e-15
            } else {
                known(name, v)
            }
        };
        let sweep = read_sweep(&sweep_text(condition, flat), &columns).unwrap();
        let error = measure_junction(&sweep, Device::Nfet01v8Lvt, condition).unwrap_err();
        assert!(error.contains("perimeter copy"), "{error}");

        let text = sweep_text(condition, known);
        let cut: Vec<&str> = text.lines().collect();
        let sweep = read_sweep(&cut[..cut.len() - 1].join("\n"), &columns).unwrap();
        let error = check_scale(&sweep, condition.supply).unwrap_err();
        assert!(
            error.starts_with("column v-sweep: the sweep runs"),
            "{error}"
        );
    }

    #[test]
    fn committed_table_reads_and_every_curve_runs_the_usual_way() {
        let table = read(Path::new("models/op_table.toml")).unwrap();
        assert_eq!(table.curves.len(), 100);
        assert_eq!(table.junctions.len(), 20);
        assert_eq!(table.densities, DENSITIES);
        let rises = |values: &[f64]| values.windows(2).all(|pair| pair[1] > pair[0]);
        for curve in &table.curves {
            let name = curve.name();
            assert!(rises(&curve.vgs), "{name}");
            assert!(rises(&curve.vdsat), "{name}");
            let falling: Vec<f64> = curve.gm_id.iter().map(|g| -g).collect();
            assert!(rises(&falling), "{name}");
            for (vgs, body) in curve.vgs.iter().zip(&curve.vgs_body) {
                assert!(body > vgs, "{name}");
            }
            assert!(curve.triode.iter().all(|row| rises(row)), "{name}");
        }
    }

    #[test]
    fn deck_holds_every_copy() {
        let condition = &CONDITIONS[0];
        let (deck, columns) = condition.deck(Path::new("/kit/sky130.lib.spice"));
        assert!(deck.starts_with("* operating-point sweep"));
        assert!(
            deck.contains(".lib \"/kit/sky130.lib.spice\" tt\n.temp 27.0\n"),
            "{deck}"
        );
        assert!(deck.contains("dc VSWEEP -0.200 1.400 0.001\n"), "{deck}");
        assert!(deck.contains("VN_L4_MAIN dn_l4_main 0 DC 0.6\nXN_L4_MAIN dn_l4_main sweep 0 0 sky130_fd_pr__nfet_01v8_lvt W=10.0 L=4.0\n"), "{deck}");
        assert!(deck.contains("VN_L0P35_BODY dn_l0p35_body nsource DC 0.6\nXN_L0P35_BODY dn_l0p35_body ngate nsource 0 "));
        assert!(deck.contains("VN_L1_DIODE dn_l1_diode sweep DC 0.0\n"));
        assert!(deck.contains("VP_L2_MAIN supply dp_l2_main DC 0.6\nXP_L2_MAIN dp_l2_main pgate supply supply sky130_fd_pr__pfet_01v8_lvt W=10.0 L=2.0\n"));
        assert!(deck.contains(
            "VP_L2_BODY psource dp_l2_body DC 0.6\nXP_L2_BODY dp_l2_body pbodygate psource supply "
        ));
        assert!(deck.contains("VP_L0P5_DIODE pgate dp_l0p5_diode DC 0.0\n"));
        assert!(deck.contains("VP_L0P5_TRIODE6 supply dp_l0p5_triode6 DC 0.2\n"));
        assert!(deck.contains(" L=1.0 ad=10.0 as=10.0 pd=0 ps=0\n"));
        assert!(deck.contains(" L=1.0 ad=0 as=0 pd=20.0 ps=20.0\n"));
        assert_eq!(deck.matches(" ad=").count(), 4);
        assert!(columns.contains(&"@m.xn_l4_main.msky130_fd_pr__nfet_01v8_lvt[gm]".to_string()));
        assert!(
            deck.contains(".save i(vn_l4_main) @m.xn_l4_main.msky130_fd_pr__nfet_01v8_lvt[gm] ")
        );

        // the scale, a current for each of 94 copies, six values of each of 10 main
        // copies and two of each of 4 junction copies
        assert_eq!(columns.len(), 1 + 94 + 60 + 8);
        let mut unique = columns.clone();
        unique.sort();
        unique.dedup();
        assert_eq!(unique.len(), columns.len());
        let hot = CONDITIONS.iter().find(|c| c.name == "ff_1v14_hot").unwrap();
        let (deck, _) = hot.deck(Path::new("/kit/sky130.lib.spice"));
        assert!(deck.contains(".lib \"/kit/sky130.lib.spice\" ff\n.temp 100.0\n"));
        assert!(deck.contains("VN_L4_MAIN dn_l4_main 0 DC 0.57\n"));
        assert!(deck.contains("dc VSWEEP -0.200 1.340 0.001\n"), "{deck}");
    }
}
