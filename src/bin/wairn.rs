use std::path::{Path, PathBuf};
use std::process::ExitCode;

use wairn::area::read_area;
use wairn::balance::{self, Options};
use wairn::build::build_file;
use wairn::check::check_cell;
use wairn::noise::report as noise_fit;
use wairn::noise::size;
use wairn::noise::table;
use wairn::params::{read_cell, Primitive};
use wairn::reference;

const USAGE: &str = "usage:
  wairn build [--out DIR] FILE...   write build/gds, build/spice and build/lef for each cell file
  wairn check [--gds DIR] FILE...   prove each ring of the built GDS closed, contacted and tied,
                                    and each common-centroid pair traced and centred
  wairn balance [--extracted DIR] [--out DIR] [--pending FILE] [--jobs N] FILE...
                                    compare the two drains of each pair and mirror on its
                                    extracted netlist (build/extracted/NAME.spice), and print
                                    each block's pair drains and input couplings
  wairn reference [--published FILE] [--extracted DIR] [--out DIR] [--doc FILE] [--jobs N] FILE...
                                    simulate OTA-A from the lesson's deck, from the netlists of the
                                    given reference OTA cells and from the first one's extracted
                                    netlist, and print the figures beside the published ones
  wairn fit [--out DIR] [--file FILE] [--doc FILE] [--published FILE] [--jobs N]
                                    run the single-transistor noise benches, fit gamma, Kf and EF
                                    of each and write models/noise_fit.toml
  wairn table [--out DIR] [--file FILE] [--jobs N]
                                    sweep both LVT devices at every length and condition and
                                    write the operating-point tables, models/op_table.toml
  wairn size ota_ln [--fit FILE] [--table FILE] [--limits FILE] [--out DIR] [--file FILE]
                    [--doc FILE] [--jobs N]
                                    choose the low-noise OTA's pair, load, tail and bias from the
                                    fit and the tables, simulate the point and its neighbours at
                                    every corner and crossing, and write cells/ota_ln.toml
                                    and doc/sizing.md
  wairn area CELL [--netlist FILE]  print the gate area of CELL's transistors in FILE, or in
                                    $SIGNOFF_NETLIST, with its shorted dummies apart
  a folder given to check or balance stands for every cell file in it
  wairn help                        this text";

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match args.first().map(String::as_str) {
        Some("build") => build(&args[1..]),
        Some("check") => check(&args[1..]),
        Some("balance") => balance(&args[1..]),
        Some("reference") => reference(&args[1..]),
        Some("fit") => fit(&args[1..]),
        Some("table") => op_table(&args[1..]),
        Some("size") => sizing(&args[1..]),
        Some("area") => area(&args[1..]),
        Some("help") | Some("--help") | Some("-h") => {
            println!("{USAGE}");
            ExitCode::SUCCESS
        }
        _ => {
            eprintln!("{USAGE}");
            ExitCode::from(2)
        }
    }
}

fn build(args: &[String]) -> ExitCode {
    let mut out = PathBuf::from("build");
    let mut files = Vec::new();
    let mut rest = args.iter();
    while let Some(arg) = rest.next() {
        if arg == "--out" {
            match rest.next() {
                Some(dir) => out = PathBuf::from(dir),
                None => {
                    eprintln!("wairn build: --out needs a folder");
                    return ExitCode::from(2);
                }
            }
        } else {
            files.push(PathBuf::from(arg));
        }
    }
    if files.is_empty() {
        eprintln!("wairn build: no cell files given");
        return ExitCode::from(2);
    }
    let mut failed = false;
    for file in &files {
        match build_file(file, &out) {
            Ok((spec, cell)) => {
                print!("built {} from {}", cell.name, file.display());
                match spec.primitive {
                    Primitive::Mim(array) => println!(
                        ", {:.1} fF with an estimated {:.2}% more from its met4",
                        array.capacitance(),
                        100.0 * array.coupling_share()
                    ),
                    _ => println!(),
                }
            }
            Err(e) => {
                eprintln!("wairn build: {e}");
                failed = true;
            }
        }
    }
    if failed {
        ExitCode::FAILURE
    } else {
        ExitCode::SUCCESS
    }
}

fn check(args: &[String]) -> ExitCode {
    let mut gds = PathBuf::from("build/gds");
    let mut files = Vec::new();
    let mut rest = args.iter();
    while let Some(arg) = rest.next() {
        if arg == "--gds" {
            match rest.next() {
                Some(dir) => gds = PathBuf::from(dir),
                None => {
                    eprintln!("wairn check: --gds needs a folder");
                    return ExitCode::from(2);
                }
            }
        } else {
            match expand("wairn check", arg) {
                Ok(found) => files.extend(found),
                Err(code) => return code,
            }
        }
    }
    if files.is_empty() {
        eprintln!("wairn check: no cell files given");
        return ExitCode::from(2);
    }

    let (mut rings, mut pairs, mut failed) = (0, 0, 0);
    for file in &files {
        let spec = match read_cell(file) {
            Ok(spec) => spec,
            Err(e) => {
                println!("fail {e}");
                failed += 1;
                continue;
            }
        };
        let (placed_rings, placed_pairs) = spec.expected();
        rings += placed_rings.len();
        pairs += placed_pairs.len();
        let report = check_cell(
            &gds.join(format!("{}.gds", spec.name)),
            &spec.name,
            &placed_rings,
            &placed_pairs,
        );
        for line in &report.passed {
            println!("pass {line}");
        }
        for line in &report.failed {
            println!("fail {line}");
        }
        failed += report.failed.len();
    }
    println!(
        "wairn check: {} cells, {rings} rings, {pairs} pairs, {failed} failed",
        files.len()
    );
    if failed > 0 {
        ExitCode::FAILURE
    } else {
        ExitCode::SUCCESS
    }
}

fn balance(args: &[String]) -> ExitCode {
    let mut options = Options {
        extracted: PathBuf::from("build/extracted"),
        out: PathBuf::from("build/balance"),
        pending: PathBuf::from("signoff/pending"),
        jobs: std::thread::available_parallelism().map_or(1, |n| n.get()),
    };
    let command = "wairn balance";
    let (given, rest) = match split_options(
        command,
        args,
        &["--extracted", "--out", "--pending", "--jobs"],
    ) {
        Ok(split) => split,
        Err(code) => return code,
    };
    for (option, value) in given {
        match option {
            "--extracted" => options.extracted = PathBuf::from(value),
            "--out" => options.out = PathBuf::from(value),
            "--pending" => options.pending = PathBuf::from(value),
            _ => match job_count(command, value) {
                Ok(jobs) => options.jobs = jobs,
                Err(code) => return code,
            },
        }
    }
    let mut files = Vec::new();
    for arg in rest {
        match expand(command, arg) {
            Ok(found) => files.extend(found),
            Err(code) => return code,
        }
    }
    if files.is_empty() {
        eprintln!("{command}: no cell files given");
        return ExitCode::from(2);
    }

    let report = balance::run(&files, &options);
    for line in &report.lines {
        println!("{line}");
    }
    if report.failed > 0 {
        ExitCode::FAILURE
    } else {
        ExitCode::SUCCESS
    }
}

fn reference(args: &[String]) -> ExitCode {
    let mut options = reference::Options {
        published: PathBuf::from("tests/fixtures/ota_a_published.toml"),
        extracted: PathBuf::from("build/extracted"),
        out: PathBuf::from("build/reference"),
        jobs: std::thread::available_parallelism().map_or(1, |n| n.get()),
    };
    let name = "wairn reference";
    let names = ["--published", "--extracted", "--out", "--doc", "--jobs"];
    let (given, rest) = match split_options(name, args, &names) {
        Ok(split) => split,
        Err(code) => return code,
    };
    let mut doc = None;
    // the job count changes no figure, so the document does not name it
    let mut command = vec![name];
    for &(option, value) in &given {
        match option {
            "--published" => options.published = PathBuf::from(value),
            "--extracted" => options.extracted = PathBuf::from(value),
            "--out" => options.out = PathBuf::from(value),
            "--doc" => doc = Some(PathBuf::from(value)),
            _ => match job_count(name, value) {
                Ok(jobs) => options.jobs = jobs,
                Err(code) => return code,
            },
        }
        if option != "--jobs" {
            command.extend([option, value]);
        }
    }
    if rest.is_empty() {
        eprintln!("{name}: no cell files given");
        return ExitCode::from(2);
    }
    command.extend(rest.iter().copied());
    let files: Vec<PathBuf> = rest.iter().map(PathBuf::from).collect();
    let command = command.join(" ");
    match reference::run(&files, &options, &command) {
        Ok(text) => {
            print!("{text}");
            if let Some(doc) = doc {
                if let Err(e) = std::fs::write(&doc, &text) {
                    eprintln!("wairn reference: {}: {e}", doc.display());
                    return ExitCode::FAILURE;
                }
            }
            ExitCode::SUCCESS
        }
        Err(e) => {
            for line in e.lines() {
                eprintln!("wairn reference: {line}");
            }
            ExitCode::FAILURE
        }
    }
}

fn fit(args: &[String]) -> ExitCode {
    let mut options = noise_fit::Options {
        out: PathBuf::from("build/fit"),
        file: PathBuf::from("models/noise_fit.toml"),
        doc: None,
        published: PathBuf::from("tests/fixtures/ota_a_published.toml"),
        jobs: std::thread::available_parallelism().map_or(1, |n| n.get()),
    };
    let command = "wairn fit";
    let names = ["--out", "--file", "--doc", "--published", "--jobs"];
    let (given, rest) = match split_options(command, args, &names) {
        Ok(split) => split,
        Err(code) => return code,
    };
    if let Some(extra) = rest.first() {
        eprintln!("{command}: takes no argument `{extra}`");
        return ExitCode::from(2);
    }
    for (option, value) in given {
        match option {
            "--out" => options.out = PathBuf::from(value),
            "--file" => options.file = PathBuf::from(value),
            "--doc" => options.doc = Some(PathBuf::from(value)),
            "--published" => options.published = PathBuf::from(value),
            _ => match job_count(command, value) {
                Ok(jobs) => options.jobs = jobs,
                Err(code) => return code,
            },
        }
    }
    match noise_fit::run(&options) {
        Ok(text) => {
            print!("{text}");
            ExitCode::SUCCESS
        }
        Err(e) => {
            for line in e.lines() {
                eprintln!("{command}: {line}");
            }
            ExitCode::FAILURE
        }
    }
}

fn op_table(args: &[String]) -> ExitCode {
    let mut options = table::Options {
        out: PathBuf::from("build/table"),
        file: PathBuf::from("models/op_table.toml"),
        jobs: std::thread::available_parallelism().map_or(1, |n| n.get()),
    };
    let command = "wairn table";
    let (given, rest) = match split_options(command, args, &["--out", "--file", "--jobs"]) {
        Ok(split) => split,
        Err(code) => return code,
    };
    if let Some(extra) = rest.first() {
        eprintln!("{command}: takes no argument `{extra}`");
        return ExitCode::from(2);
    }
    for (option, value) in given {
        match option {
            "--out" => options.out = PathBuf::from(value),
            "--file" => options.file = PathBuf::from(value),
            _ => match job_count(command, value) {
                Ok(jobs) => options.jobs = jobs,
                Err(code) => return code,
            },
        }
    }
    match table::run(&options) {
        Ok(text) => {
            print!("{text}");
            ExitCode::SUCCESS
        }
        Err(e) => {
            for line in e.lines() {
                eprintln!("{command}: {line}");
            }
            ExitCode::FAILURE
        }
    }
}

fn sizing(args: &[String]) -> ExitCode {
    let mut options = size::Options {
        fit: PathBuf::from("models/noise_fit.toml"),
        table: PathBuf::from("models/op_table.toml"),
        limits: PathBuf::from("signoff/ota_ln.limits.toml"),
        out: PathBuf::from("build/size"),
        file: PathBuf::from("cells/ota_ln.toml"),
        doc: Some(PathBuf::from("doc/sizing.md")),
        jobs: std::thread::available_parallelism().map_or(1, |n| n.get()),
        command: String::new(),
    };
    let name = "wairn size";
    let names = [
        "--fit", "--table", "--limits", "--out", "--file", "--doc", "--jobs",
    ];
    let (given, rest) = match split_options(name, args, &names) {
        Ok(split) => split,
        Err(code) => return code,
    };
    match rest.as_slice() {
        [block] if *block == size::NAME => {}
        [] => {
            eprintln!(
                "{name}: no block given; the block it sizes is {}",
                size::NAME
            );
            return ExitCode::from(2);
        }
        other => {
            eprintln!(
                "{name}: sizes the block {} alone, not `{}`",
                size::NAME,
                other.join(" ")
            );
            return ExitCode::from(2);
        }
    }
    // the folders and the job count change no figure, so the files do not name them
    let mut command = vec![name, size::NAME];
    for &(option, value) in &given {
        match option {
            "--fit" => options.fit = PathBuf::from(value),
            "--table" => options.table = PathBuf::from(value),
            "--limits" => options.limits = PathBuf::from(value),
            "--out" => options.out = PathBuf::from(value),
            "--file" => options.file = PathBuf::from(value),
            "--doc" => options.doc = Some(PathBuf::from(value)),
            _ => match job_count(name, value) {
                Ok(jobs) => options.jobs = jobs,
                Err(code) => return code,
            },
        }
        if matches!(option, "--fit" | "--table" | "--limits") {
            command.extend([option, value]);
        }
    }
    options.command = command.join(" ");
    match size::run(&options) {
        Ok(text) => {
            print!("{text}");
            ExitCode::SUCCESS
        }
        Err(e) => {
            for line in e.lines() {
                eprintln!("{name}: {line}");
            }
            ExitCode::FAILURE
        }
    }
}

fn area(args: &[String]) -> ExitCode {
    let name = "wairn area";
    let (given, rest) = match split_options(name, args, &["--netlist"]) {
        Ok(split) => split,
        Err(code) => return code,
    };
    let cell = match rest.as_slice() {
        [cell] => *cell,
        [] => {
            eprintln!("{name}: no cell given");
            return ExitCode::from(2);
        }
        other => {
            eprintln!("{name}: reads one cell, not `{}`", other.join(" "));
            return ExitCode::from(2);
        }
    };
    let netlist = match given.last() {
        Some(&(_, file)) => PathBuf::from(file),
        None => match std::env::var_os("SIGNOFF_NETLIST") {
            Some(file) if !file.is_empty() => PathBuf::from(file),
            _ => {
                eprintln!("{name}: no netlist given; pass --netlist FILE or set SIGNOFF_NETLIST");
                return ExitCode::from(2);
            }
        },
    };
    match read_area(&netlist, cell) {
        Ok(found) => {
            print!("{}", found.report());
            ExitCode::SUCCESS
        }
        Err(e) => {
            eprintln!("{name}: {e}");
            ExitCode::FAILURE
        }
    }
}

/// Options with their values, and the other arguments.
type Arguments<'a> = (Vec<(&'a str, &'a str)>, Vec<&'a str>);

/// The options of `names` in `args`, each with the value after it, and the other
/// arguments, both in the order given.
fn split_options<'a>(
    command: &str,
    args: &'a [String],
    names: &[&str],
) -> Result<Arguments<'a>, ExitCode> {
    let (mut given, mut rest) = (Vec::new(), Vec::new());
    let mut words = args.iter();
    while let Some(word) = words.next() {
        if !names.contains(&word.as_str()) {
            rest.push(word.as_str());
            continue;
        }
        let Some(value) = words.next() else {
            eprintln!("{command}: {word} needs a value");
            return Err(ExitCode::from(2));
        };
        given.push((word.as_str(), value.as_str()));
    }
    Ok((given, rest))
}

fn job_count(command: &str, value: &str) -> Result<usize, ExitCode> {
    match value.parse::<usize>() {
        Ok(jobs) if jobs > 0 => Ok(jobs),
        _ => {
            eprintln!("{command}: --jobs needs a count of 1 or more, not `{value}`");
            Err(ExitCode::from(2))
        }
    }
}

/// A cell file, or every cell file in a folder.
fn expand(command: &str, arg: &str) -> Result<Vec<PathBuf>, ExitCode> {
    let path = Path::new(arg);
    if !path.is_dir() {
        return Ok(vec![path.to_path_buf()]);
    }
    match cell_files(path) {
        Ok(found) if !found.is_empty() => Ok(found),
        Ok(_) => {
            eprintln!("{command}: {arg} holds no cell file");
            Err(ExitCode::from(2))
        }
        Err(e) => {
            eprintln!("{command}: {arg}: {e}");
            Err(ExitCode::from(2))
        }
    }
}

fn cell_files(folder: &Path) -> std::io::Result<Vec<PathBuf>> {
    let mut found = Vec::new();
    for entry in std::fs::read_dir(folder)? {
        let path = entry?.path();
        if path.extension().is_some_and(|e| e == "toml") {
            found.push(path);
        }
    }
    found.sort();
    Ok(found)
}
