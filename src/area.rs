use std::fs;
use std::path::Path;

use crate::reference::{flatten, Transistor};

/// A W or L under this many um is taken for a size in metres.
pub const SMALLEST_UM: f64 = 0.01;

/// Gate area of a block's transistors, in um2, with its shorted dummies apart.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Area {
    pub gate: f64,
    pub dummy: f64,
    pub transistors: usize,
    pub dummies: usize,
}

impl Area {
    /// The `name = value` lines that the sign-off bench reads.
    /// Sums are rounded to 1e-6 um2, below which they carry only the float error.
    pub fn report(&self) -> String {
        let tidy = |value: f64| (value * 1e6).round() / 1e6;
        format!(
            "gate_um2 = {}\ndummy_um2 = {}\ntransistors = {}\ndummies = {}\n",
            tidy(self.gate),
            tidy(self.dummy),
            self.transistors,
            self.dummies
        )
    }
}

/// Reads subcircuit `cell` of the netlist at `path`. Every error names the file.
pub fn read_area(path: &Path, cell: &str) -> Result<Area, String> {
    let shown = path.display();
    let text = fs::read_to_string(path).map_err(|e| format!("{shown}: cannot read: {e}"))?;
    area(&text, cell).map_err(|e| format!("{shown}: {e}"))
}

/// Sums W * L over the transistors of subcircuit `cell`, expanding the subcircuits
/// it calls. A transistor whose drain, gate and source are one net is a dummy.
pub fn area(text: &str, cell: &str) -> Result<Area, String> {
    check_elements(text)?;
    let flat = flatten(text, cell)?;
    let mut found = Area::default();
    for transistor in &flat.transistors {
        let gate = transistor.w * transistor.l;
        if shorted(transistor) {
            found.dummy += gate;
            found.dummies += 1;
        } else {
            found.gate += gate;
            found.transistors += 1;
        }
    }
    Ok(found)
}

fn shorted(transistor: &Transistor) -> bool {
    let [drain, gate, source, _] = &transistor.nets;
    drain == gate && gate == source
}

/// Checks every element line inside a subcircuit of `text`, naming its line. Only
/// calls, resistors and capacitors may appear, and a call's W and L must be plain
/// um. Note that `flatten` reads a device once whatever its `m` or `nf`, so a
/// multiplier other than 1 is refused here rather than counted.
fn check_elements(text: &str) -> Result<(), String> {
    let mut inside = false;
    let mut call = false;
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let line = line.trim();
        let tokens: Vec<&str> = match line.strip_prefix('+') {
            Some(rest) => rest.split_whitespace().collect(),
            None => {
                call = false;
                let first = line.chars().next().map(|c| c.to_ascii_lowercase());
                match first {
                    None | Some('*') => continue,
                    Some('.') => {
                        let card = line.split_whitespace().next().unwrap_or("");
                        if card.eq_ignore_ascii_case(".subckt") {
                            inside = true;
                        } else if card.eq_ignore_ascii_case(".ends") {
                            inside = false;
                        }
                        continue;
                    }
                    Some(_) if !inside => continue,
                    Some('x') => {}
                    Some('r' | 'c') => continue,
                    Some(_) => {
                        return Err(format!(
                            "line {number}: `{line}` is neither a subcircuit call, a resistor nor a capacitor"
                        ))
                    }
                }
                call = true;
                line.split_whitespace().skip(1).collect()
            }
        };
        if !call {
            continue;
        }

        for (key, value) in tokens.iter().filter_map(|token| token.split_once('=')) {
            let key = key.to_ascii_lowercase();
            match key.as_str() {
                "w" | "l" => match plain(value) {
                    None => {
                        return Err(format!(
                            "line {number}: {key}={value} is not a plain number of um"
                        ))
                    }
                    Some(size) if size < SMALLEST_UM => {
                        return Err(format!(
                            "line {number}: {key}={value} is under {SMALLEST_UM} um, so reads as metres"
                        ))
                    }
                    Some(_) => {}
                },
                "m" | "mult" | "nf" if plain(value) != Some(1.0) => {
                    return Err(format!(
                        "line {number}: {key}={value}: a device is counted once a line, so a multiplier other than 1 is refused"
                    ))
                }
                _ => {}
            }
        }
    }
    Ok(())
}

/// A positive number of digits and at most one point, without sign, exponent or suffix.
fn plain(value: &str) -> Option<f64> {
    let digits = value.chars().filter(char::is_ascii_digit).count();
    let points = value.chars().filter(|&c| c == '.').count();
    if digits == 0 || points > 1 || digits + points != value.len() {
        return None;
    }
    value.parse::<f64>().ok().filter(|v| *v > 0.0)
}

#[cfg(test)]
mod tests {
    use super::*;

    const EXTRACTED: &str = "\
* block, extracted
.subckt block a b vdd vss
X0 a__n1 a__n2 tail__t3 vss__l1 sky130_fd_pr__nfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=10 l=4
X1 tail__t1 tail tail__t2 vss__l2 sky130_fd_pr__nfet_01v8_lvt ad=1 pd=2 as=0 ps=0 w=10 l=4
X2 vdd__l1 vdd__l2 vdd vdd__l3 sky130_fd_pr__pfet_01v8_lvt w=9
+ l=2
R0 a__n1 a__n2 0.5
C0 a vss 1.2f
.ends block
";

    #[test]
    fn dummies_are_summed_apart() {
        let found = area(EXTRACTED, "block").unwrap();
        assert_eq!(
            found,
            Area {
                gate: 40.0,
                dummy: 58.0,
                transistors: 1,
                dummies: 2
            }
        );
        assert_eq!(
            found.report(),
            "gate_um2 = 40\ndummy_um2 = 58\ntransistors = 1\ndummies = 2\n"
        );
    }

    #[test]
    fn two_shared_terminals_make_no_dummy() {
        let text = EXTRACTED.replace("tail__t1 tail tail__t2", "tail__t1 tail b");
        let found = area(&text, "BLOCK").unwrap();
        assert_eq!((found.gate, found.dummy), (80.0, 18.0));
    }

    #[test]
    fn sizes_must_be_plain_um() {
        for (size, words) in [
            ("w=1e-05", "line 3: w=1e-05 is not a plain number of um"),
            ("w=10u", "line 3: w=10u is not a plain number of um"),
            ("w=-10", "line 3: w=-10 is not"),
            ("w=0", "line 3: w=0 is not"),
            ("w=1.2.3", "line 3: w=1.2.3 is not"),
            ("w=0.00001", "line 3: w=0.00001 is under 0.01 um"),
        ] {
            let text = EXTRACTED.replacen("w=10", size, 1);
            let e = area(&text, "block").unwrap_err();
            assert!(e.contains(words), "{size}: {e}");
        }
        let text = EXTRACTED.replace("+ l=2", "+ l=2e-6");
        let e = area(&text, "block").unwrap_err();
        assert!(e.contains("line 6: l=2e-6"), "{e}");
        assert_eq!(plain("0.5"), Some(0.5));
        assert_eq!(plain(".5"), Some(0.5));
        assert_eq!(plain("7."), Some(7.0));
    }

    #[test]
    fn multipliers_are_refused_unless_one() {
        for (extra, words) in [
            (" m=2", "line 3: m=2: a device is counted once a line"),
            (" nf=2", "line 3: nf=2"),
            (" MULT=4", "line 3: mult=4"),
        ] {
            let text = EXTRACTED.replacen("w=10 l=4", &format!("w=10 l=4{extra}"), 1);
            let e = area(&text, "block").unwrap_err();
            assert!(e.contains(words), "{extra}: {e}");
        }
        let text = EXTRACTED.replacen("w=10 l=4", "w=10 l=4 m=1 nf=1", 1);
        assert_eq!(area(&text, "block").unwrap().gate, 40.0);
    }

    #[test]
    fn a_call_of_a_subcircuit_with_a_multiplier_is_refused() {
        let text = "\
.subckt unit d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 w=1 l=1
.ends unit
.subckt top d g s b
Xa d g s b unit m=3
.ends top
";
        let e = area(text, "top").unwrap_err();
        assert!(e.contains("line 5: m=3"), "{e}");
    }

    #[test]
    fn other_elements_and_devices_are_errors() {
        let text = EXTRACTED.replace("C0 a vss 1.2f", "D0 a vss diode");
        let e = area(&text, "block").unwrap_err();
        assert!(e.contains("line 8: `D0 a vss diode` is neither"), "{e}");
        let text = EXTRACTED.replace("R0 a__n1", "M0 a__n1");
        assert!(area(&text, "block").unwrap_err().contains("line 7"));
        let text = EXTRACTED.replace("sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__res_xhigh_po");
        let e = area(&text, "block").unwrap_err();
        assert!(
            e.contains("neither a subcircuit here nor a kit transistor"),
            "{e}"
        );
    }

    #[test]
    fn lines_outside_subcircuits_are_not_read() {
        let text = format!("V1 vdd 0 1.2\nXtop a b vdd vss block m=2\n{EXTRACTED}");
        assert_eq!(area(&text, "block").unwrap().gate, 40.0);
    }

    #[test]
    fn a_missing_subcircuit_is_an_error() {
        let e = area(EXTRACTED, "other").unwrap_err();
        assert!(e.contains("holds no subcircuit other"), "{e}");
        let text = EXTRACTED.replace("sky130_fd_pr__pfet_01v8_lvt", "load_cell");
        let e = area(&text, "block").unwrap_err();
        assert!(e.contains("load_cell is neither a subcircuit here"), "{e}");
    }

    #[test]
    fn a_missing_file_is_named() {
        let e = read_area(Path::new("tests/cases/area/no_such.spice"), "block").unwrap_err();
        assert!(
            e.starts_with("tests/cases/area/no_such.spice: cannot read"),
            "{e}"
        );
    }
}
