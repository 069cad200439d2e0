use std::path::PathBuf;
use std::process::ExitCode;

use wairn::build::build_file;

const USAGE: &str = "usage:
  wairn build [--out DIR] FILE...   write build/gds, build/spice and build/lef for each cell file
  wairn help                        this text";

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match args.first().map(String::as_str) {
        Some("build") => build(&args[1..]),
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
