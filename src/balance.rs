use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::{Path, PathBuf};

use crate::block::ota::PORTS as BLOCK_PORTS;
use crate::params::{read_cell, Primitive};
use crate::sky130::Polarity;
use crate::spice;

/// A difference above this, in percent, is a miss.
pub const LIMIT_PCT: f64 = 2.0;
/// Frequency of the ac analysis, in hertz.
pub const FREQUENCY: f64 = 1e6;
/// The PMOS source and body, in volts.
pub const SUPPLY: f64 = 1.2;
/// Every gate and drain, in volts.
pub const MID: f64 = 0.6;
/// The pending rows that this measurement reads start with this key.
pub const PENDING_KEY: &str = "primitives-balance:";

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    Pair,
    Mirror,
    /// A five-transistor OTA, whose pair drains are read but not judged.
    Block,
}

/// A cell whose two drains are read.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Target {
    pub name: String,
    pub kind: Kind,
    pub polarity: Polarity,
    /// Dummy fingers at each end of a row.
    pub dummies: u32,
}

impl Target {
    /// The target of a pair, a mirror or a block, or what the primitive is instead.
    pub fn of(name: &str, primitive: &Primitive) -> Result<Target, &'static str> {
        let (kind, device, dummies) = match primitive {
            Primitive::Pair(pair) => (Kind::Pair, pair.device, pair.dummies),
            Primitive::Mirror(mirror) => (Kind::Mirror, mirror.device, mirror.dummies),
            Primitive::Mos(_) => return Err("a finger array"),
            Primitive::Ring(_) => return Err("a guard ring"),
            Primitive::RingedMos(..) => return Err("a finger array in a guard ring"),
            Primitive::Mim(_) => return Err("a mim array"),
            Primitive::Ota(ota) => (Kind::Block, ota.pair.device, ota.pair.dummies),
        };
        Ok(Target {
            name: name.to_string(),
            kind,
            polarity: device.polarity(),
            dummies,
        })
    }

    pub fn ports(&self) -> &'static [&'static str] {
        match self.kind {
            Kind::Pair => &["da", "db", "ga", "gb", "s", "b"],
            Kind::Mirror => &["in", "out", "s", "b"],
            Kind::Block => &BLOCK_PORTS,
        }
    }

    pub fn drains(&self) -> [&'static str; 2] {
        match self.kind {
            Kind::Pair => ["da", "db"],
            Kind::Mirror => ["in", "out"],
            Kind::Block => ["x", "out"],
        }
    }

    /// The DC level that holds a port, or for a block any net.
    pub fn bias(&self, port: &str) -> f64 {
        match (self.kind, port, self.polarity) {
            // the pair's common source sits at 0 V, as the source of a lone pair does
            (Kind::Block, "vss" | "tail", _) => 0.0,
            (Kind::Block, "vdd", _) => SUPPLY,
            (Kind::Block, ..) => MID,
            (_, "s" | "b", Polarity::N) => 0.0,
            (_, "s" | "b", Polarity::P) => SUPPLY,
            _ => MID,
        }
    }
}

/// The capacitances read for one cell, in farads.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Reading {
    Pair {
        da: f64,
        db: f64,
    },
    /// Each drain with the extracted netlist as it is, and with its shorted dummies removed.
    Mirror {
        input: f64,
        output: f64,
        input_bare: f64,
        output_bare: f64,
    },
    /// The pair's drains of a block, and the extracted coupling of each input to
    /// its own drain.
    Block {
        x: f64,
        out: f64,
        inp_x: f64,
        inn_out: f64,
    },
}

impl Reading {
    /// The difference in percent.
    pub fn figure(&self) -> f64 {
        match *self {
            Reading::Pair { da, db } => 100.0 * (da.max(db) / da.min(db) - 1.0),
            Reading::Mirror {
                input,
                output,
                input_bare,
                output_bare,
            } => {
                let load = (input - input_bare) - (output - output_bare);
                100.0 * load.abs() / input.min(output)
            }
            Reading::Block { inp_x, inn_out, .. } => {
                100.0 * (inp_x.max(inn_out) / inp_x.min(inn_out) - 1.0)
            }
        }
    }

    pub fn describe(&self) -> String {
        let ff = |c: f64| {
            let femtofarads = c * 1e15;
            let femtofarads = if femtofarads.abs() < 5e-4 {
                0.0
            } else {
                femtofarads
            };
            format!("{femtofarads:.3} fF")
        };
        match *self {
            Reading::Pair { da, db } => format!(
                "da {}, db {}, difference {:.2}%",
                ff(da),
                ff(db),
                self.figure()
            ),
            Reading::Mirror {
                input,
                output,
                input_bare,
                output_bare,
            } => format!(
                "in {}, out {}, dummies {} on in and {} on out, difference {:.2}%",
                ff(input),
                ff(output),
                ff(input - input_bare),
                ff(output - output_bare),
                self.figure()
            ),
            Reading::Block {
                x,
                out,
                inp_x,
                inn_out,
            } => format!(
                "x {}, out {}, inp to x {}, inn to out {}, coupling difference {:.2}%",
                ff(x),
                ff(out),
                ff(inp_x),
                ff(inn_out),
                self.figure()
            ),
        }
    }
}

/// One subcircuit of a netlist, its lines joined where they continue.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Subcircuit {
    pub ports: Vec<String>,
    pub body: Vec<String>,
    /// The line of the text on which each body line starts, counted from 1.
    pub lines: Vec<usize>,
}

pub fn read_subcircuit(text: &str, name: &str) -> Result<Subcircuit, String> {
    let mut lines: Vec<String> = Vec::new();
    let mut starts: Vec<usize> = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let line = line.trim_end();
        match (line.strip_prefix('+'), lines.last_mut()) {
            (Some(rest), Some(last)) => {
                last.push(' ');
                last.push_str(rest.trim());
            }
            _ => {
                lines.push(line.to_string());
                starts.push(index + 1);
            }
        }
    }

    let is = |line: &str, card: &str| {
        line.split_whitespace()
            .next()
            .is_some_and(|first| first.eq_ignore_ascii_case(card))
    };
    let start = lines
        .iter()
        .position(|line| {
            let mut tokens = line.split_whitespace();
            tokens
                .next()
                .is_some_and(|card| card.eq_ignore_ascii_case(".subckt"))
                && tokens.next().is_some_and(|n| n.eq_ignore_ascii_case(name))
        })
        .ok_or_else(|| format!("holds no subcircuit {name}"))?;
    let ports = lines[start]
        .split_whitespace()
        .skip(2)
        .take_while(|token| !token.contains('='))
        .map(|token| token.to_ascii_lowercase())
        .collect();
    let mut body = Vec::new();
    let mut body_lines = Vec::new();
    for (line, number) in lines[start + 1..].iter().zip(&starts[start + 1..]) {
        if is(line, ".ends") {
            return Ok(Subcircuit {
                ports,
                body,
                lines: body_lines,
            });
        }
        if is(line, ".subckt") {
            return Err(format!("subcircuit {name} is not flat"));
        }
        let trimmed = line.trim();
        if !trimmed.is_empty() && !trimmed.starts_with('*') {
            body.push(trimmed.to_string());
            body_lines.push(*number);
        }
    }
    Err(format!("subcircuit {name} has no .ends"))
}

/// A MOS line whose drain, gate and source are one net.
pub fn is_shorted_device(line: &str) -> bool {
    let tokens: Vec<&str> = line.split_whitespace().collect();
    if tokens.len() < 6 || tokens[5].contains('=') {
        return false;
    }
    let element = tokens[0].chars().next().map(|c| c.to_ascii_lowercase());
    let model = tokens[5].to_ascii_lowercase();
    matches!(element, Some('x' | 'm'))
        && (model.starts_with("sky130_fd_pr__nfet") || model.starts_with("sky130_fd_pr__pfet"))
        && tokens[1].eq_ignore_ascii_case(tokens[2])
        && tokens[1].eq_ignore_ascii_case(tokens[3])
}

/// Reads `extracted/NAME.spice`, writes its deck into `out/NAME/`, runs ngspice and
/// reads both drains. Every step that cannot be done is an error, never a reading.
pub fn measure(target: &Target, extracted: &Path, out: &Path) -> Result<Reading, String> {
    let name = &target.name;
    let netlist = extracted.join(format!("{name}.spice"));
    let shown = netlist.display();
    let bytes = fs::read(&netlist).map_err(|e| format!("{shown}: cannot read: {e}"))?;
    let text = String::from_utf8(bytes).map_err(|_| format!("{shown}: not a text file"))?;
    let subcircuit = read_subcircuit(&text, name).map_err(|e| format!("{shown}: {e}"))?;
    if target.kind == Kind::Block {
        return measure_block(target, &netlist, &subcircuit, out);
    }

    let wanted: BTreeSet<&str> = target.ports().iter().copied().collect();
    for drain in target.drains() {
        if !subcircuit.ports.iter().any(|p| p == drain) {
            return Err(format!(
                "{shown}: subcircuit {name} has no port {drain}, one of the two drains"
            ));
        }
    }
    let found: BTreeSet<&str> = subcircuit.ports.iter().map(String::as_str).collect();
    if found != wanted || found.len() != subcircuit.ports.len() {
        return Err(format!(
            "{shown}: subcircuit {name} has the ports {}, expected {}",
            subcircuit.ports.join(" "),
            target.ports().join(" ")
        ));
    }

    let library = spice::model_library()?;
    let netlist = fs::canonicalize(&netlist).map_err(|e| format!("{shown}: {e}"))?;
    let folder = out.join(name);
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).map_err(|e| format!("{}: {e}", folder.display()))?;

    let mut probes = Vec::new();
    for drain in target.drains() {
        probes.push(Probe {
            vector: format!("c_{drain}"),
            subcircuit: name.clone(),
            port: drain,
        });
    }
    let mut includes = vec![netlist.display().to_string()];
    if target.kind == Kind::Mirror {
        let bare_name = format!("{name}_bare");
        let kept: Vec<&String> = subcircuit
            .body
            .iter()
            .filter(|line| !is_shorted_device(line))
            .collect();
        let removed = subcircuit.body.len() - kept.len();
        if target.dummies > 0 && removed == 0 {
            return Err(format!(
                "{shown}: mirror.dummies is {}, but no device of subcircuit {name} has its drain, gate and source on one net",
                target.dummies
            ));
        }
        let mut bare = format!(
            "* written by wairn balance from {shown}, {removed} shorted devices removed\n.subckt {bare_name} {}\n",
            subcircuit.ports.join(" ")
        );
        for line in kept {
            bare.push_str(line);
            bare.push('\n');
        }
        bare.push_str(&format!(".ends {bare_name}\n"));
        let bare_path = folder.join("bare.spice");
        fs::write(&bare_path, bare).map_err(|e| format!("{}: {e}", bare_path.display()))?;
        includes.push("bare.spice".to_string());
        for drain in target.drains() {
            probes.push(Probe {
                vector: format!("c_{drain}_bare"),
                subcircuit: bare_name.clone(),
                port: drain,
            });
        }
    }

    let deck = deck(
        target,
        &shown.to_string(),
        &library,
        &includes,
        &subcircuit.ports,
        &probes,
    );
    let log = spice::run(&folder, &deck)?;
    let mut values = BTreeMap::new();
    for probe in &probes {
        let value = capacitance(&log, &probe.vector, probe.port, name, &folder)?;
        values.insert(probe.vector.clone(), value);
    }
    Ok(if target.kind == Kind::Mirror {
        Reading::Mirror {
            input: values["c_in"],
            output: values["c_out"],
            input_bare: values["c_in_bare"],
            output_bare: values["c_out_bare"],
        }
    } else {
        Reading::Pair {
            da: values["c_da"],
            db: values["c_db"],
        }
    })
}

/// One instance of a cell with an ac source on one port.
struct Probe {
    vector: String,
    subcircuit: String,
    port: &'static str,
}

fn deck(
    target: &Target,
    source: &str,
    library: &Path,
    includes: &[String],
    ports: &[String],
    probes: &[Probe],
) -> String {
    let mut deck = format!(
        "* drain balance of {}, written by wairn balance from {source}\n.lib \"{}\" tt\n",
        target.name,
        library.display()
    );
    for include in includes {
        deck.push_str(&format!(".include \"{include}\"\n"));
    }
    deck.push_str(".temp 27\n");

    for (index, probe) in probes.iter().enumerate() {
        let k = index + 1;
        let nodes: Vec<String> = ports.iter().map(|port| format!("n{k}_{port}")).collect();
        deck.push_str(&format!(
            "\nx{k} {} {}\n",
            nodes.join(" "),
            probe.subcircuit
        ));
        for port in ports {
            let ac = if port == probe.port { " ac 1" } else { "" };
            deck.push_str(&format!(
                "v{k}_{port} n{k}_{port} 0 dc {}{ac}\n",
                target.bias(port)
            ));
        }
    }

    let reads: Vec<(String, String)> = probes
        .iter()
        .enumerate()
        .map(|(index, probe)| {
            (
                probe.vector.clone(),
                format!("v{}_{}", index + 1, probe.port),
            )
        })
        .collect();
    deck.push_str(&control(&reads));
    deck
}

/// The control section that reads each `(vector, source)` as a capacitance.
fn control(reads: &[(String, String)]) -> String {
    // ngspice counts a source's current from its plus node through the source, so the current into the cell is minus i
    let mut text = format!("\n.control\nac lin 1 {FREQUENCY:e} {FREQUENCY:e}\n");
    for (vector, source) in reads {
        text.push_str(&format!(
            "let {vector} = -imag(i({source})) / (2 * pi * {FREQUENCY:e})\n"
        ));
    }
    for (vector, _) in reads {
        text.push_str(&format!("print {vector}\n"));
    }
    text.push_str("quit\n.endc\n.end\n");
    text
}

/// The capacitance ngspice printed for `vector`, which must be a positive one.
fn capacitance(
    log: &str,
    vector: &str,
    node: &str,
    name: &str,
    folder: &Path,
) -> Result<f64, String> {
    let value = spice::value(log, vector)?;
    if value * 1e18 < 0.5 {
        let reading = if value.abs() * 1e18 < 0.5 {
            "no capacitance".to_string()
        } else {
            format!("{:.3} fF", value * 1e15)
        };
        return Err(format!(
            "{node} of {name} reads {reading} in {}",
            folder.join("run.log").display()
        ));
    }
    Ok(value)
}

/// The net of an extracted node, the text before `__`, in lower case.
pub fn net_of(node: &str) -> String {
    let node = node.to_ascii_lowercase();
    match node.split_once("__") {
        Some((net, _)) if !net.is_empty() => net.to_string(),
        _ => node,
    }
}

/// ngspice takes `gnd` as another name of node 0.
fn is_ground(node: &str) -> bool {
    node == "0" || node.eq_ignore_ascii_case("gnd")
}

/// A SPICE number with an optional scale factor, such as `1.2749e-16` or `10f`.
pub fn spice_number(text: &str) -> Option<f64> {
    const SCALES: [(&str, f64); 10] = [
        ("meg", 1e6),
        ("t", 1e12),
        ("g", 1e9),
        ("k", 1e3),
        ("m", 1e-3),
        ("u", 1e-6),
        ("n", 1e-9),
        ("p", 1e-12),
        ("f", 1e-15),
        ("a", 1e-18),
    ];
    let text = text.to_ascii_lowercase();
    let (mantissa, scale) = SCALES
        .iter()
        .find_map(|(suffix, scale)| text.strip_suffix(suffix).map(|rest| (rest, *scale)))
        .unwrap_or((text.as_str(), 1.0));
    let plain = mantissa.chars().any(|c| c.is_ascii_digit())
        && mantissa
            .chars()
            .all(|c| c.is_ascii_digit() || matches!(c, '.' | 'e' | '+' | '-'));
    if !plain {
        return None;
    }
    let value = mantissa.parse::<f64>().ok()? * scale;
    value.is_finite().then_some(value)
}

/// One element line of an extracted body, its nodes in lower case.
#[derive(Clone, Debug, PartialEq)]
struct Element {
    line: usize,
    name: String,
    nodes: Vec<String>,
    rest: Vec<String>,
}

impl Element {
    fn parse(line: &str, number: usize) -> Option<Element> {
        let tokens: Vec<&str> = line.split_whitespace().collect();
        let kind = tokens.first()?.chars().next()?.to_ascii_lowercase();
        let count = match kind {
            'r' | 'c' | 'l' | 'd' | 'v' | 'i' => 2,
            'm' => 4,
            'x' => tokens
                .iter()
                .position(|token| token.contains('='))
                .unwrap_or(tokens.len())
                .checked_sub(2)?,
            _ => return None,
        };
        if count == 0 || tokens.len() < count + 2 {
            return None;
        }
        Some(Element {
            line: number,
            name: tokens[0].to_string(),
            nodes: tokens[1..=count]
                .iter()
                .map(|node| node.to_ascii_lowercase())
                .collect(),
            rest: tokens[count + 1..].iter().map(|t| t.to_string()).collect(),
        })
    }

    fn kind(&self) -> char {
        self.name.chars().next().unwrap_or(' ').to_ascii_lowercase()
    }

    fn capacitance(&self) -> Result<f64, String> {
        let name = &self.name;
        let [value] = self.rest.as_slice() else {
            return Err(format!(
                "capacitor {name} has `{}` after its nodes, not one value",
                self.rest.join(" ")
            ));
        };
        match spice_number(value) {
            Some(farads) if farads >= 0.0 => Ok(farads),
            _ => Err(format!(
                "capacitor {name} has the value `{value}`, which is not a capacitance"
            )),
        }
    }
}

/// The nodes of `net` that no chain of resistors within the net joins to the
/// node named `net`.
fn unwired(elements: &[Element], net: &str) -> Vec<String> {
    let mut members = BTreeSet::new();
    let mut links: BTreeMap<&str, Vec<&str>> = BTreeMap::new();
    for element in elements {
        for node in &element.nodes {
            if net_of(node) == net {
                members.insert(node.as_str());
            }
        }
        if let [a, b] = element.nodes.as_slice() {
            if element.kind() == 'r' && net_of(a) == net && net_of(b) == net {
                links.entry(a).or_default().push(b);
                links.entry(b).or_default().push(a);
            }
        }
    }
    let mut reached = BTreeSet::from([net]);
    let mut frontier = vec![net];
    while let Some(node) = frontier.pop() {
        for &next in links.get(node).into_iter().flatten() {
            if reached.insert(next) {
                frontier.push(next);
            }
        }
    }
    members
        .difference(&reached)
        .map(|node| node.to_string())
        .collect()
}

/// Reads the absolute capacitance of the block's pair drains, x and out, and the
/// extracted coupling of each input to its own drain.
fn measure_block(
    target: &Target,
    netlist: &Path,
    subcircuit: &Subcircuit,
    out: &Path,
) -> Result<Reading, String> {
    let name = &target.name;
    let shown = netlist.display();

    // elements and nodes
    let mut elements = Vec::new();
    for (line, number) in subcircuit.body.iter().zip(&subcircuit.lines) {
        let element = Element::parse(line, *number).ok_or_else(|| {
            format!("{shown}: line {number}: `{line}` cannot be read as an element")
        })?;
        elements.push(element);
    }
    let mut nodes: BTreeSet<String> = subcircuit.ports.iter().cloned().collect();
    for element in &elements {
        nodes.extend(element.nodes.iter().cloned());
    }
    let roles = [
        "the pair's A drain and the load's diode",
        "the pair's B drain and the load's output",
    ];
    for (drain, role) in target.drains().into_iter().zip(roles) {
        if !nodes.contains(drain) {
            return Err(format!(
                "{shown}: subcircuit {name} has no node named {drain}, {role}"
            ));
        }
    }
    let found: BTreeSet<&str> = subcircuit.ports.iter().map(String::as_str).collect();
    let wanted: BTreeSet<&str> = target.ports().iter().copied().collect();
    if found != wanted || found.len() != subcircuit.ports.len() {
        return Err(format!(
            "{shown}: subcircuit {name} has the ports {}, expected {}",
            subcircuit.ports.join(" "),
            target.ports().join(" ")
        ));
    }
    for drain in target.drains() {
        if let Some(node) = unwired(&elements, drain).first() {
            return Err(format!(
                "{shown}: node {node} reaches {drain} through no resistor of net {drain}, so its capacitance would be left out"
            ));
        }
    }

    // couplings
    let (mut inp_x, mut inn_out) = (0.0, 0.0);
    for element in elements.iter().filter(|element| element.kind() == 'c') {
        let farads = element
            .capacitance()
            .map_err(|e| format!("{shown}: line {}: {e}", element.line))?;
        let mut nets = [net_of(&element.nodes[0]), net_of(&element.nodes[1])];
        nets.sort();
        match (nets[0].as_str(), nets[1].as_str()) {
            ("inp", "x") => inp_x += farads,
            ("inn", "out") => inn_out += farads,
            _ => {}
        }
    }
    for (farads, input, drain) in [(inp_x, "inp", "x"), (inn_out, "inn", "out")] {
        if farads <= 0.0 {
            return Err(format!(
                "{shown}: no capacitor joins net {input} to net {drain}, so the couplings cannot be compared"
            ));
        }
    }

    // drains
    let library = spice::model_library()?;
    let absolute = fs::canonicalize(netlist).map_err(|e| format!("{shown}: {e}"))?;
    let folder = out.join(name);
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).map_err(|e| format!("{}: {e}", folder.display()))?;
    let nets: BTreeSet<String> = nodes
        .iter()
        .filter(|node| !is_ground(node))
        .map(|node| net_of(node))
        .collect();
    let deck = block_deck(
        target,
        &shown.to_string(),
        &library,
        &absolute,
        &elements,
        &nets,
    );
    let log = spice::run(&folder, &deck)?;
    Ok(Reading::Block {
        x: capacitance(&log, "c_x", "x", name, &folder)?,
        out: capacitance(&log, "c_out", "out", name, &folder)?,
        inp_x,
        inn_out,
    })
}

/// One flat copy of the block's body for each drain. The drain read keeps its
/// wire resistors, and every other net is one node held by a source.
fn block_deck(
    target: &Target,
    source: &str,
    library: &Path,
    netlist: &Path,
    elements: &[Element],
    nets: &BTreeSet<String>,
) -> String {
    let mut deck = format!(
        "* drain capacitance of {}, written by wairn balance from {source}\n.lib \"{}\" tt\n.include \"{}\"\n.temp 27\n",
        target.name,
        library.display(),
        netlist.display()
    );
    let mut reads = Vec::new();
    for (index, drain) in target.drains().into_iter().enumerate() {
        let k = index + 1;
        let node = |node: &String| {
            let net = net_of(node);
            if is_ground(node) {
                node.clone()
            } else if net == drain {
                format!("n{k}_{node}")
            } else {
                format!("n{k}_{net}")
            }
        };
        deck.push_str(&format!("\n* {drain} read\n"));
        for element in elements {
            let nodes: Vec<String> = element.nodes.iter().map(node).collect();
            if matches!(element.kind(), 'r' | 'c') && nodes[0] == nodes[1] {
                continue;
            }
            deck.push_str(&format!("{}_{k} {}", element.name, nodes.join(" ")));
            for token in &element.rest {
                deck.push(' ');
                deck.push_str(token);
            }
            deck.push('\n');
        }
        for net in nets {
            let ac = if net == drain { " ac 1" } else { "" };
            deck.push_str(&format!(
                "v{k}_{net} n{k}_{net} 0 dc {}{ac}\n",
                target.bias(net)
            ));
        }
        reads.push((format!("c_{drain}"), format!("v{k}_{drain}")));
    }
    deck.push_str(&control(&reads));
    deck
}

/// The `primitives-balance:CELL` rows of a pending file, with their reasons.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Pending {
    pub file: String,
    pub rows: BTreeMap<String, String>,
}

pub fn read_pending(path: &Path) -> Result<Pending, String> {
    let file = path.display().to_string();
    let text = fs::read_to_string(path).map_err(|e| format!("{file}: cannot read: {e}"))?;
    parse_pending(&file, &text)
}

pub fn parse_pending(file: &str, text: &str) -> Result<Pending, String> {
    let mut rows = BTreeMap::new();
    for (index, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let (key, reason) = line.split_once(char::is_whitespace).unwrap_or((line, ""));
        let Some(cell) = key.strip_prefix(PENDING_KEY) else {
            continue;
        };
        let at = format!("{file}: line {}: {key}", index + 1);
        if cell.is_empty() || cell.contains('*') {
            return Err(format!(
                "{at}: a balance row names one cell, so that its reason can give that cell's figure"
            ));
        }
        if reason.trim().is_empty() {
            return Err(format!("{at}: the row gives no reason"));
        }
        if rows
            .insert(cell.to_string(), reason.trim().to_string())
            .is_some()
        {
            return Err(format!("{at}: the cell is listed twice"));
        }
    }
    Ok(Pending {
        file: file.to_string(),
        rows,
    })
}

/// Every number written just before a `%` sign.
pub fn percentages(text: &str) -> Vec<f64> {
    let bytes = text.as_bytes();
    let mut found = Vec::new();
    for (end, _) in text.match_indices('%') {
        let mut start = end;
        while start > 0 && (bytes[start - 1].is_ascii_digit() || bytes[start - 1] == b'.') {
            start -= 1;
        }
        if let Ok(value) = text[start..end].parse() {
            found.push(value);
        }
    }
    found
}

#[derive(Clone, Debug, PartialEq)]
pub enum Verdict {
    Met,
    ListedMiss,
    Miss,
    /// Met, but still listed.
    Stale,
    /// Listed, but the reason gives no figure or another one.
    WrongFigure,
}

impl Verdict {
    pub fn fails(&self) -> bool {
        matches!(self, Verdict::Miss | Verdict::Stale | Verdict::WrongFigure)
    }
}

/// A listed reason may give the figure rounded to one decimal.
const FIGURE_TOLERANCE_PCT: f64 = 0.05;

pub fn judge(cell: &str, figure: f64, pending: &Pending) -> Verdict {
    let listed = pending.rows.get(cell);
    match (figure > LIMIT_PCT, listed) {
        (false, None) => Verdict::Met,
        (false, Some(_)) => Verdict::Stale,
        (true, None) => Verdict::Miss,
        (true, Some(reason)) => {
            if percentages(reason)
                .iter()
                .any(|p| (p - figure).abs() <= FIGURE_TOLERANCE_PCT)
            {
                Verdict::ListedMiss
            } else {
                Verdict::WrongFigure
            }
        }
    }
}

pub struct Options {
    pub extracted: PathBuf,
    pub out: PathBuf,
    pub pending: PathBuf,
    pub jobs: usize,
}

#[derive(Clone, Debug, Default)]
pub struct Report {
    pub lines: Vec<String>,
    pub failed: usize,
}

/// Measures every pair, mirror and block among `files` and judges the figure of
/// each pair and mirror against the limit and the pending rows.
pub fn run(files: &[PathBuf], options: &Options) -> Report {
    let mut report = Report::default();
    let pending = match read_pending(&options.pending) {
        Ok(pending) => pending,
        Err(e) => {
            report.lines.push(format!("fail {e}"));
            report.failed = 1;
            return report;
        }
    };

    // cells
    let mut targets = Vec::new();
    let mut names = BTreeSet::new();
    let mut skipped = 0;
    for file in files {
        let spec = match read_cell(file) {
            Ok(spec) => spec,
            Err(e) => {
                report.lines.push(format!("fail {e}"));
                report.failed += 1;
                continue;
            }
        };
        match Target::of(&spec.name, &spec.primitive) {
            Ok(target) if names.insert(target.name.clone()) => targets.push(target),
            Ok(target) => {
                report.lines.push(format!(
                    "fail {}: {}: the cell is given twice",
                    target.name,
                    file.display()
                ));
                report.failed += 1;
            }
            Err(what) => {
                report.lines.push(format!(
                    "skip {}: {what}, not a pair, a mirror or a block",
                    spec.name
                ));
                skipped += 1;
            }
        }
    }

    // measurements
    let results = measure_all(&targets, options);

    // verdicts
    let (mut met, mut listed) = (0, 0);
    for (target, result) in targets.iter().zip(results) {
        let name = &target.name;
        let reading = match result {
            Ok(reading) => reading,
            Err(e) => {
                report.lines.push(format!("fail {name}: {e}"));
                report.failed += 1;
                continue;
            }
        };
        if target.kind == Kind::Block {
            let mut line = format!("balance {name}: {}", reading.describe());
            if pending.rows.contains_key(name) {
                line.push_str(&format!(
                    ", but {} lists {PENDING_KEY}{name}, and a block gets no verdict; remove the row",
                    pending.file
                ));
                report.failed += 1;
            }
            report.lines.push(line);
            continue;
        }
        let figure = reading.figure();
        let verdict = judge(name, figure, &pending);
        let note = match verdict {
            Verdict::Met => {
                met += 1;
                String::new()
            }
            Verdict::ListedMiss => {
                listed += 1;
                format!(", listed miss in {}", pending.file)
            }
            Verdict::Miss => format!(
                ", miss: above {LIMIT_PCT}% and not listed in {} as {PENDING_KEY}{name}",
                pending.file
            ),
            Verdict::Stale => format!(
                ", met, but {} still lists {PENDING_KEY}{name}; remove the row",
                pending.file
            ),
            Verdict::WrongFigure => format!(
                ", listed miss, but the reason in {} does not give {figure:.2}%",
                pending.file
            ),
        };
        if verdict.fails() {
            report.failed += 1;
        }
        report
            .lines
            .push(format!("balance {name}: {}{note}", reading.describe()));
    }

    for cell in pending.rows.keys() {
        if !names.contains(cell) {
            report.lines.push(format!(
                "note: {} lists {PENDING_KEY}{cell}, which was not measured here",
                pending.file
            ));
        }
    }
    let blocks = targets
        .iter()
        .filter(|target| target.kind == Kind::Block)
        .count();
    report.lines.push(format!(
        "wairn balance: {} cells, {} pairs and mirrors, {blocks} blocks, {skipped} skipped, {met} within {LIMIT_PCT}%, {listed} listed misses, {} failed",
        files.len(),
        targets.len() - blocks,
        report.failed
    ));
    report
}

fn measure_all(targets: &[Target], options: &Options) -> Vec<Result<Reading, String>> {
    spice::each(targets, options.jobs, |target| {
        measure(target, &options.extracted, &options.out)
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn pending(text: &str) -> Pending {
        parse_pending("signoff/pending", text).unwrap()
    }

    #[test]
    fn pair_figure_is_order_free() {
        let a = Reading::Pair {
            da: 10.3e-15,
            db: 10.0e-15,
        };
        let b = Reading::Pair {
            da: 10.0e-15,
            db: 10.3e-15,
        };
        assert!((a.figure() - 3.0).abs() < 1e-9);
        assert_eq!(a.figure(), b.figure());
    }

    #[test]
    fn mirror_figure_compares_the_dummy_loads() {
        let reading = Reading::Mirror {
            input: 20e-15,
            output: 10e-15,
            input_bare: 19e-15,
            output_bare: 9.5e-15,
        };
        assert!((reading.figure() - 5.0).abs() < 1e-9);
        let even = Reading::Mirror {
            input: 20e-15,
            output: 10e-15,
            input_bare: 19e-15,
            output_bare: 9e-15,
        };
        assert!(even.figure().abs() < 1e-9);
    }

    #[test]
    fn block_figure_is_order_free() {
        let a = Reading::Block {
            x: 40e-15,
            out: 30e-15,
            inp_x: 2.2e-15,
            inn_out: 0.8e-15,
        };
        let b = Reading::Block {
            x: 40e-15,
            out: 30e-15,
            inp_x: 0.8e-15,
            inn_out: 2.2e-15,
        };
        assert!((a.figure() - 175.0).abs() < 1e-9);
        assert_eq!(a.figure(), b.figure());
        assert_eq!(
            a.describe(),
            "x 40.000 fF, out 30.000 fF, inp to x 2.200 fF, inn to out 0.800 fF, coupling difference 175.00%"
        );
    }

    #[test]
    fn spice_numbers_are_read() {
        let cases = [
            ("1.2749e-16", 1.2749e-16),
            ("10f", 10e-15),
            ("10F", 10e-15),
            ("0.25p", 0.25e-12),
            ("2meg", 2e6),
            ("3m", 3e-3),
            ("1e-3u", 1e-9),
            (".5", 0.5),
        ];
        for (text, value) in cases {
            let read = spice_number(text).unwrap();
            assert!((read / value - 1.0).abs() < 1e-12, "{text}");
        }
        for text in [
            "2.7.5f", "0.6q", "1ff", "f", "e-16", "nan", "inf", "1e999", "",
        ] {
            assert_eq!(spice_number(text), None, "{text}");
        }
    }

    #[test]
    fn elements_and_their_nodes() {
        let mos = Element::parse(
            "X1 tail__a_1t3 INP__label3xt1 x__a_5t0 vss sky130_fd_pr__nfet_01v8 w=5 l=1",
            7,
        )
        .unwrap();
        assert_eq!(
            mos.nodes,
            ["tail__a_1t3", "inp__label3xt1", "x__a_5t0", "vss"]
        );
        assert_eq!(mos.rest, ["sky130_fd_pr__nfet_01v8", "w=5", "l=1"]);
        let capacitor = Element::parse("Cw0 inn x 1f", 3).unwrap();
        assert_eq!(capacitor.capacitance(), Ok(1e-15));
        assert!(Element::parse("Cw0 inn x 2f m=2", 3)
            .unwrap()
            .capacitance()
            .unwrap_err()
            .contains("not one value"));
        assert!(Element::parse("Cw0 inn x -1f", 3)
            .unwrap()
            .capacitance()
            .is_err());
        for line in [
            "Cw0 inn 1f",
            "X1 w=1",
            "X1 model",
            ".param a=1",
            "Q1 c b e npn",
        ] {
            assert_eq!(Element::parse(line, 1), None, "{line}");
        }
    }

    #[test]
    fn nets_are_named_before_the_double_underscore() {
        assert_eq!(net_of("x__a_529_3238t0"), "x");
        assert_eq!(net_of("OUT__label0xt1"), "out");
        assert_eq!(net_of("vss"), "vss");
        assert_eq!(net_of("__odd"), "__odd");
    }

    #[test]
    fn unwired_nodes_are_found() {
        let elements: Vec<Element> = [
            "Rw0 x x__a_1t0 10",
            "Rw1 x__a_1t0 x__a_1n1 20",
            "Rw2 x__a_1n2 vdd 5",
            "Cw0 x__a_1n2 inp 1f",
            "Cw1 x__a_1n1 inp 1f",
        ]
        .iter()
        .map(|line| Element::parse(line, 1).unwrap())
        .collect();
        assert_eq!(unwired(&elements, "x"), ["x__a_1n2"]);
        assert!(unwired(&elements[..2], "x").is_empty());
    }

    #[test]
    fn block_bias_holds_the_rails_and_the_common_source() {
        let block = Target {
            name: "b".to_string(),
            kind: Kind::Block,
            polarity: Polarity::N,
            dummies: 1,
        };
        assert_eq!(block.bias("vss"), 0.0);
        assert_eq!(block.bias("tail"), 0.0);
        assert_eq!(block.bias("vdd"), 1.2);
        for net in ["x", "out", "inp", "inn", "nb"] {
            assert_eq!(block.bias(net), 0.6);
        }
    }

    #[test]
    fn subcircuit_lines_are_joined() {
        let text = "* t\n.subckt cell da db\n+ s b\nC0 da 0\n+ 1f\n* note\n.ends cell\n";
        let sub = read_subcircuit(text, "cell").unwrap();
        assert_eq!(sub.ports, ["da", "db", "s", "b"]);
        assert_eq!(sub.body, ["C0 da 0 1f"]);
        assert_eq!(sub.lines, [4]);
        assert!(read_subcircuit(text, "other").is_err());
        assert!(read_subcircuit(".subckt cell da db\nC0 da 0 1f\n", "cell").is_err());
        assert!(
            read_subcircuit(".subckt cell da\n.subckt inner a\n.ends\n.ends\n", "cell").is_err()
        );
    }

    #[test]
    fn shorted_devices_are_found() {
        let nfet = "sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35";
        assert!(is_shorted_device(&format!("X1 in in in b {nfet}")));
        assert!(is_shorted_device(&format!("X1 OUT out out b {nfet}")));
        assert!(!is_shorted_device(&format!("X1 in in s b {nfet}")));
        assert!(!is_shorted_device(&format!("X1 out in out b {nfet}")));
        assert!(!is_shorted_device("C1 in in 1f"));
        assert!(!is_shorted_device("X1 in in in b other_cell"));
        assert!(!is_shorted_device("X1 in in in w=1"));
    }

    #[test]
    fn bias_follows_the_polarity() {
        let target = |polarity| Target {
            name: "t".to_string(),
            kind: Kind::Pair,
            polarity,
            dummies: 1,
        };
        assert_eq!(target(Polarity::N).bias("s"), 0.0);
        assert_eq!(target(Polarity::N).bias("b"), 0.0);
        assert_eq!(target(Polarity::P).bias("s"), 1.2);
        assert_eq!(target(Polarity::P).bias("b"), 1.2);
        for port in ["da", "db", "ga", "gb"] {
            assert_eq!(target(Polarity::P).bias(port), 0.6);
        }
    }

    #[test]
    fn verdicts_at_the_limit() {
        let none = pending("");
        assert_eq!(judge("c", 2.0, &none), Verdict::Met);
        assert_eq!(judge("c", 2.01, &none), Verdict::Miss);
        let listed = pending("primitives-balance:c   2.1% more on da, the end dummies\n");
        assert_eq!(judge("c", 2.1, &listed), Verdict::ListedMiss);
        assert_eq!(judge("c", 2.14, &listed), Verdict::ListedMiss);
        assert_eq!(judge("c", 2.2, &listed), Verdict::WrongFigure);
        assert_eq!(judge("c", 1.9, &listed), Verdict::Stale);
        let bare = pending("primitives-balance:c   da carries more\n");
        assert_eq!(judge("c", 3.0, &bare), Verdict::WrongFigure);
    }

    #[test]
    fn pending_rows_are_read() {
        let rows = pending(
            "# note\nprimitives-pair:*  not built\n\nprimitives-balance:p_1  3.00% on da\n",
        );
        assert_eq!(rows.rows.len(), 1);
        assert_eq!(rows.rows["p_1"], "3.00% on da");
        for bad in [
            "primitives-balance:*  all of them\n",
            "primitives-balance:  no cell\n",
            "primitives-balance:p_1\n",
            "primitives-balance:p_1  3%\nprimitives-balance:p_1  3%\n",
        ] {
            assert!(parse_pending("signoff/pending", bad).is_err(), "{bad}");
        }
        assert!(read_pending(Path::new("tests/cases/balance/no_such_pending")).is_err());
    }

    #[test]
    fn percentages_are_found() {
        assert_eq!(percentages("3.00% on da, was 2.5%"), [3.0, 2.5]);
        assert!(percentages("no figure").is_empty());
        assert!(percentages("%").is_empty());
    }
}
