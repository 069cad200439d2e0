use std::collections::BTreeMap;
use std::fs;
use std::path::Path;

use crate::reference::{self, Flat, Role, Split};
use crate::spice;

/// The kit's resistor and capacitor corners beside a transistor corner.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Passives {
    Nominal,
    High,
    Low,
}

impl Passives {
    pub fn word(self) -> &'static str {
        match self {
            Passives::Nominal => "nom",
            Passives::High => "high",
            Passives::Low => "low",
        }
    }
}

/// How a condition is judged: a corner of the specification, or one of the
/// crossings of its ranges.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    Corner,
    Cold,
    Hot,
    Passives,
}

/// One simulated condition: a section of the kit's library, passives, supply and
/// temperature.
#[derive(Clone, Debug, PartialEq)]
pub struct Condition {
    pub name: String,
    pub process: String,
    pub passives: Passives,
    pub supply: f64,
    pub celsius: f64,
    pub kind: Kind,
}

impl Condition {
    pub fn new(
        name: &str,
        process: &str,
        passives: Passives,
        supply: f64,
        celsius: f64,
        kind: Kind,
    ) -> Condition {
        Condition {
            name: name.to_string(),
            process: process.to_string(),
            passives,
            supply,
            celsius,
            kind,
        }
    }
}

/// The six crossings of the specification's ranges: slow and cold at both
/// supplies, fast and hot at the low supply, and transistors against passives.
pub fn crossings() -> Vec<Condition> {
    let nominal = Passives::Nominal;
    vec![
        Condition::new("ss_1v14_cold", "ss", nominal, 1.14, -40.0, Kind::Cold),
        Condition::new("ss_1v26_cold", "ss", nominal, 1.26, -40.0, Kind::Cold),
        Condition::new("ff_1v14_hot", "ff", nominal, 1.14, 100.0, Kind::Hot),
        Condition::new("fs_1v14_hot", "fs", nominal, 1.14, 100.0, Kind::Hot),
        Condition::new(
            "ff_1v14_high_rc",
            "ff",
            Passives::High,
            1.14,
            27.0,
            Kind::Passives,
        ),
        Condition::new(
            "ss_1v14_low_rc",
            "ss",
            Passives::Low,
            1.14,
            27.0,
            Kind::Passives,
        ),
    ]
}

/// The library lines of a deck. A transistor corner with nominal passives is a
/// section of the kit's combined library. Other passives take the section's own
/// includes with the resistor and capacitor files of that corner, as the kit's
/// hh and ll sections do for typical transistors.
pub fn library(path: &Path, process: &str, passives: Passives) -> Result<String, String> {
    if passives == Passives::Nominal {
        return Ok(format!(".lib \"{}\" {process}\n", path.display()));
    }
    let text = fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    let folder = path.parent().unwrap_or(Path::new("."));
    let mut lines = text.lines();
    lines
        .by_ref()
        .find(|line| line.split_whitespace().collect::<Vec<_>>() == [".lib", process])
        .ok_or_else(|| format!("{}: no section {process}", path.display()))?;
    let word = passives.word();
    let swaps = [
        (
            "parameters_res_nom.spice",
            format!("parameters_res_{word}.spice"),
        ),
        (
            "parameters_cap_nom.spice",
            format!("parameters_cap_{word}.spice"),
        ),
        (
            "res_typical__cap_typical",
            format!("res_{word}__cap_{word}"),
        ),
    ];
    let mut swapped = [0; 3];
    let mut out = String::new();
    for line in lines {
        let trimmed = line.trim();
        if trimmed.starts_with(".endl") {
            if swapped.contains(&0) {
                return Err(format!(
                    "{}: section {process} does not name the nominal resistor and capacitor files",
                    path.display()
                ));
            }
            return Ok(out);
        }
        if let Some(rest) = trimmed.strip_prefix(".include") {
            let mut file = rest.trim().trim_matches('"').to_string();
            for ((from, to), count) in swaps.iter().zip(swapped.iter_mut()) {
                if file.contains(from) {
                    file = file.replace(from, to);
                    *count += 1;
                }
            }
            let full = folder.join(&file);
            if !full.is_file() {
                return Err(format!("{}: no such file", full.display()));
            }
            out.push_str(&format!(".include \"{}\"\n", full.display()));
        } else if !trimmed.is_empty() && !trimmed.starts_with('*') {
            out.push_str(trimmed);
            out.push('\n');
        }
    }
    Err(format!(
        "{}: section {process} has no .endl",
        path.display()
    ))
}

/// What one condition's run gives.
#[derive(Clone, Debug, PartialEq)]
pub struct Simulated {
    pub condition: String,
    /// A, the reference included
    pub supply_current: f64,
    /// A, through the tail side of the tail mirror
    pub tail_current: f64,
    /// V
    pub tail: f64,
    pub x: f64,
    pub out: f64,
    /// S, summed over the fingers of one side
    pub gm1: f64,
    pub gm3: f64,
    pub gain_db: f64,
    /// Hz
    pub ugf: f64,
    /// V/rtHz at 1 kHz and 1 MHz
    pub noise: [f64; 2],
    /// V rms from 10 Hz to 100 kHz
    pub rms: f64,
}

/// The printed names of a point's figures, in the order of `Simulated`.
const FIGURES: [&str; 11] = [
    "supply",
    "tail_current",
    "tail",
    "x",
    "out",
    "gm1",
    "gm3",
    "gain_db",
    "ugf",
    "noise_1k",
    "noise_1m",
];

fn sum(flat: &Flat, parameter: &str, pick: impl Fn(&reference::Transistor) -> bool) -> String {
    let terms: Vec<String> = flat
        .transistors
        .iter()
        .filter(|t| pick(t))
        .map(|t| format!("@m.xota.{}.m{}[{parameter}]", t.path, t.device.model()))
        .collect();
    terms.join(" + ")
}

/// The bench of the specification around subcircuit `name` of `netlist.spice`,
/// run at each of `conditions`, which share one library. With `split`, the first
/// condition also writes the per-device noise from 10 Hz to 10 MHz.
pub fn deck(
    library: &str,
    name: &str,
    flat: &Flat,
    conditions: &[&Condition],
    split: bool,
) -> Result<String, String> {
    let roles = reference::roles(flat)?;
    let role = |t: &reference::Transistor| roles[&t.path];
    let side_a = sum(flat, "gm", |t| role(t) == Role::Pair && t.nets[1] == "inp");
    let diode = sum(flat, "gm", |t| {
        role(t) == Role::Load && t.nets[0] == t.nets[1]
    });
    let tail = sum(flat, "id", |t| {
        role(t) == Role::TailBias && t.nets[1] != t.nets[0] && t.nets[0] == "tail"
    });
    for (what, terms) in [("pair", &side_a), ("load", &diode), ("tail", &tail)] {
        if terms.is_empty() {
            return Err(format!("subcircuit {name} has no {what} device to read"));
        }
    }
    let first = conditions.first().ok_or("no condition to run")?;
    let mut text = format!(
        "* ota_ln sizing bench, written by wairn size\n\
         {library}\
         .include \"netlist.spice\"\n\
         VDD vdd 0 {supply}\n\
         IB vdd nb {bias}\n\
         VIP inp 0 DC {input} AC 1\n\
         xota inp inn out vdd 0 nb {name}\n\
         CL out 0 1p\n\
         RF out inn 1T\n\
         CF inn 0 1\n\
         .control\n\
         version -s\n\
         set wr_singlescale\n\
         set wr_vecnames\n",
        supply = first.supply,
        bias = reference::BIAS_CURRENT,
        input = first.supply / 2.0,
    );
    for (index, condition) in conditions.iter().enumerate() {
        let p = format!("p{index}");
        text.push_str(&format!(
            "option temp = {celsius}\n\
             alter vdd dc = {supply}\n\
             alter vip dc = {input}\n\
             op\n\
             let {p}_supply = -i(vdd)\n\
             let {p}_tail_current = {tail}\n\
             let {p}_tail = v(xota.tail)\n\
             let {p}_x = v(xota.x)\n\
             let {p}_out = v(out)\n\
             let {p}_gm1 = {side_a}\n\
             let {p}_gm3 = {diode}\n",
            celsius = condition.celsius,
            supply = condition.supply,
            input = condition.supply / 2.0,
        ));
        for figure in &FIGURES[..7] {
            text.push_str(&format!("print {p}_{figure}\n"));
        }
        text.push_str(&format!(
            "ac dec 20 1 1g\n\
             meas ac {p}_gain_db find vdb(out) at=10\n\
             meas ac {p}_ugf when vdb(out)=0\n\
             noise v(out) VIP lin 1 1k 1k\n\
             let {p}_noise_1k = inoise_spectrum\n\
             print {p}_noise_1k\n\
             noise v(out) VIP lin 1 1meg 1meg\n\
             let {p}_noise_1m = inoise_spectrum\n\
             print {p}_noise_1m\n\
             noise v(out) VIP dec 10 10 100k\n\
             let {p}_rms = inoise_total\n\
             print {p}_rms\n"
        ));
        if split && index == 0 {
            text.push_str(
                "noise v(out) VIP dec 10 10 10meg 1\n\
                 setplot previous\n\
                 wrdata split.txt all\n",
            );
        }
    }
    text.push_str(".endc\n.end\n");
    Ok(text)
}

/// Reads the figures of point `index` from a run's log.
pub fn read(log: &str, index: usize, condition: &str) -> Result<Simulated, String> {
    let value = |figure: &str| spice::value(log, &format!("p{index}_{figure}"));
    let simulated = Simulated {
        condition: condition.to_string(),
        supply_current: value("supply")?,
        tail_current: value("tail_current")?,
        tail: value("tail")?,
        x: value("x")?,
        out: value("out")?,
        gm1: value("gm1")?,
        gm3: value("gm3")?,
        gain_db: value("gain_db")?,
        ugf: value("ugf")?,
        noise: [value("noise_1k")?, value("noise_1m")?],
        rms: value("rms")?,
    };
    let positive = [
        ("supply", simulated.supply_current),
        ("tail_current", simulated.tail_current),
        ("gm1", simulated.gm1),
        ("gm3", simulated.gm3),
        ("ugf", simulated.ugf),
        ("noise_1k", simulated.noise[0]),
        ("noise_1m", simulated.noise[1]),
        ("rms", simulated.rms),
    ];
    if let Some((figure, value)) = positive.iter().find(|(_, v)| *v <= 0.0) {
        return Err(format!(
            "p{index}_{figure} = {value} at {condition} is not positive"
        ));
    }
    Ok(simulated)
}

/// One run: the netlist of subcircuit `name` at every condition of `conditions`,
/// which share a library, in its own folder. Returns each condition's figures and,
/// with `split`, the 1 kHz split of the first.
pub fn run(
    folder: &Path,
    library_path: &Path,
    netlist: &str,
    name: &str,
    conditions: &[&Condition],
    split: bool,
) -> Result<(Vec<Simulated>, Option<Split>), String> {
    let first = conditions.first().ok_or("no condition to run")?;
    let at = |e: std::io::Error| format!("{}: {e}", folder.display());
    if folder.exists() {
        fs::remove_dir_all(folder).map_err(at)?;
    }
    fs::create_dir_all(folder).map_err(at)?;
    fs::write(folder.join("netlist.spice"), netlist).map_err(at)?;
    let flat = reference::flatten(netlist, name)?;
    let library = library(library_path, &first.process, first.passives)?;
    let text = deck(&library, name, &flat, conditions, split)?;
    let log = spice::run(folder, &text)?;
    let mut figures = Vec::new();
    for (index, condition) in conditions.iter().enumerate() {
        figures.push(
            read(&log, index, &condition.name).map_err(|e| format!("{}: {e}", folder.display()))?,
        );
    }
    let split = if split {
        let path = folder.join("split.txt");
        let text = fs::read_to_string(&path).map_err(|e| format!("{}: {e}", path.display()))?;
        let spectrum =
            reference::parse_spectrum(&text).map_err(|e| format!("{}: {e}", path.display()))?;
        let roles: BTreeMap<String, Role> = reference::roles(&flat)?;
        Some(reference::figures(&spectrum, &roles)?.split_1k)
    } else {
        None
    };
    Ok((figures, split))
}

/// The conditions grouped by library, in the order of their first appearance.
pub fn groups(conditions: &[Condition]) -> Vec<Vec<&Condition>> {
    let mut groups: Vec<Vec<&Condition>> = Vec::new();
    for condition in conditions {
        match groups.iter_mut().find(|group| {
            group[0].process == condition.process && group[0].passives == condition.passives
        }) {
            Some(group) => group.push(condition),
            None => groups.push(vec![condition]),
        }
    }
    groups
}

#[cfg(test)]
mod tests {
    use super::*;

    fn netlist() -> String {
        ".subckt ota_pair da db ga gb s b\n\
         X0 da ga s b sky130_fd_pr__nfet_01v8_lvt w=9 l=4\n\
         X1 db gb s b sky130_fd_pr__nfet_01v8_lvt w=9 l=4\n\
         .ends ota_pair\n\
         .subckt ota_load in out s b\n\
         X0 in in s b sky130_fd_pr__pfet_01v8_lvt w=10 l=2\n\
         X1 out in s b sky130_fd_pr__pfet_01v8_lvt w=10 l=2\n\
         .ends ota_load\n\
         .subckt ota_tail in out s b\n\
         X0 in in s b sky130_fd_pr__nfet_01v8_lvt w=10 l=1\n\
         X1 out in s b sky130_fd_pr__nfet_01v8_lvt w=10 l=1\n\
         .ends ota_tail\n\
         .subckt ota inp inn out vdd vss nb\n\
         Xload x out vdd vdd ota_load\n\
         Xpair x out inp inn tail vss ota_pair\n\
         Xtail nb tail vss vss ota_tail\n\
         .ends ota\n"
            .to_string()
    }

    fn every() -> Vec<Condition> {
        let mut all = vec![
            Condition::new("tt_1v20", "tt", Passives::Nominal, 1.2, 27.0, Kind::Corner),
            Condition::new("ss_1v14", "ss", Passives::Nominal, 1.14, 27.0, Kind::Corner),
        ];
        all.extend(crossings());
        all
    }

    #[test]
    fn the_deck_reads_each_side_and_every_condition() {
        let flat = reference::flatten(&netlist(), "ota").unwrap();
        let all = every();
        let conditions: Vec<&Condition> = all.iter().take(1).collect();
        let deck = deck(".lib \"kit\" tt\n", "ota", &flat, &conditions, true).unwrap();
        assert!(deck.starts_with("* ota_ln sizing bench"), "{deck}");
        assert!(deck.contains("let p0_gm1 = @m.xota.xpair.x0.msky130_fd_pr__nfet_01v8_lvt[gm]\n"));
        assert!(deck.contains("let p0_gm3 = @m.xota.xload.x0.msky130_fd_pr__pfet_01v8_lvt[gm]\n"));
        assert!(deck
            .contains("let p0_tail_current = @m.xota.xtail.x1.msky130_fd_pr__nfet_01v8_lvt[id]\n"));
        assert!(deck.contains("IB vdd nb 0.00002\n"));
        assert!(deck.contains("RF out inn 1T\nCF inn 0 1\n"));
        assert!(deck.contains("option temp = 27\nalter vdd dc = 1.2\nalter vip dc = 0.6\n"));
        assert!(deck.contains("meas ac p0_gain_db find vdb(out) at=10\n"));
        assert!(deck.contains(
            "noise v(out) VIP dec 10 10 10meg 1\nsetplot previous\nwrdata split.txt all\n"
        ));
        assert!(deck.contains("set num_threads") || !deck.contains("num_threads"));
    }

    #[test]
    fn a_netlist_without_a_pair_side_is_refused() {
        let text = netlist().replace("X0 da ga s b sky130_fd_pr__nfet_01v8_lvt w=9 l=4\n", "");
        let flat = reference::flatten(&text, "ota").unwrap();
        let all = every();
        let error = deck("", "ota", &flat, &[&all[0]], false).unwrap_err();
        assert!(error.contains("no pair device"), "{error}");
    }

    #[test]
    fn conditions_share_a_run_by_library() {
        let all = every();
        let groups = groups(&all);
        let names: Vec<Vec<&str>> = groups
            .iter()
            .map(|g| g.iter().map(|c| c.name.as_str()).collect())
            .collect();
        assert_eq!(
            names,
            vec![
                vec!["tt_1v20"],
                vec!["ss_1v14", "ss_1v14_cold", "ss_1v26_cold"],
                vec!["ff_1v14_hot"],
                vec!["fs_1v14_hot"],
                vec!["ff_1v14_high_rc"],
                vec!["ss_1v14_low_rc"],
            ]
        );
    }

    #[test]
    fn passives_take_the_section_with_their_files() {
        let path = spice::model_library().unwrap();
        assert_eq!(
            library_lines(&path, "ff", Passives::Nominal),
            format!(".lib \"{}\" ff\n", path.display())
        );
        let high = library_lines(&path, "ff", Passives::High);
        assert!(
            high.contains("continuous/parameters_fet_ff.spice\"\n"),
            "{high}"
        );
        assert!(
            high.contains("continuous/parameters_res_high.spice\"\n"),
            "{high}"
        );
        assert!(
            high.contains("continuous/parameters_cap_high.spice\"\n"),
            "{high}"
        );
        assert!(
            high.contains("rescap/res_high__cap_high.spice\"\n"),
            "{high}"
        );
        assert!(
            !high.contains("_nom.spice") && !high.contains("typical"),
            "{high}"
        );
        assert!(high.contains(".param corner_factor=1\n"), "{high}");
        let low = library_lines(&path, "ss", Passives::Low);
        assert!(
            low.contains("parameters_fet_ss.spice") && low.contains("parameters_res_low.spice")
        );
        assert!(library(&path, "nokit", Passives::High).is_err());
        assert!(library(
            Path::new("tests/cases/no_such_library.spice"),
            "ff",
            Passives::High
        )
        .is_err());
    }

    fn library_lines(path: &Path, process: &str, passives: Passives) -> String {
        library(path, process, passives).unwrap()
    }

    #[test]
    fn a_missing_or_garbled_figure_fails() {
        let mut log = String::new();
        for (index, figure) in FIGURES.iter().enumerate() {
            log.push_str(&format!("p0_{figure} = {}e-06\n", index + 1));
        }
        log.push_str("p0_rms = 7e-06\n");
        let read = read(&log, 0, "tt_1v20").unwrap();
        assert_eq!(read.supply_current, 1e-6);
        assert_eq!(read.noise, [10e-6, 11e-6]);
        assert_eq!(read.rms, 7e-6);
        assert!(super::read(&log.replace("p0_ugf", "p0_ufg"), 0, "tt_1v20").is_err());
        assert!(super::read(&log.replace("9e-06", "nan"), 0, "tt_1v20").is_err());
        let error = super::read(
            &log.replace("p0_noise_1k = 10e-06", "p0_noise_1k = -1e-08"),
            0,
            "tt_1v20",
        )
        .unwrap_err();
        assert!(error.contains("p0_noise_1k"), "{error}");
        assert!(super::read(&log, 1, "tt_1v20").is_err());
    }
}
