use std::path::{Path, PathBuf};
use std::process::ExitCode;

use wairn::build::build_file;
use wairn::check::check_cell;
use wairn::params::read_cell;

const USAGE: &str = "usage:
  wairn build [--out DIR] FILE...   write build/gds, build/spice and build/lef for each cell file
  wairn check [--gds DIR] FILE...   prove each ring of the built GDS closed, contacted and tied,
                                    and each common-centroid pair traced and centred;
                                    a folder stands for every cell file in it
  wairn help                        this text";

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match args.first().map(String::as_str) {
        Some("build") => build(&args[1..]),
        Some("check") => check(&args[1..]),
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
            Ok(cell) => println!("built {} from {}", cell.name, file.display()),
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
        } else if Path::new(arg).is_dir() {
            match cell_files(Path::new(arg)) {
                Ok(found) if !found.is_empty() => files.extend(found),
                Ok(_) => {
                    eprintln!("wairn check: {arg} holds no cell file");
                    return ExitCode::from(2);
                }
                Err(e) => {
                    eprintln!("wairn check: {arg}: {e}");
                    return ExitCode::from(2);
                }
            }
        } else {
            files.push(PathBuf::from(arg));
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
        let (placed_rings, placed_pairs) = (spec.rings(), spec.pairs());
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
