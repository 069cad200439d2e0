use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use wairn::noise::budget::read_limits;
use wairn::noise::predict::{global_parameters, mismatch, Index, Inputs};
use wairn::noise::report::read_fit;
use wairn::noise::simulate::{self, groups, Condition, Kind, Passives};
use wairn::noise::size::{self, Predicted, Simulation, LOAD, NAME, PAIR};
use wairn::noise::sizing_doc::{comparisons, shares, Comparison};
use wairn::noise::table;
use wairn::params::{read_cell, Primitive};
use wairn::spice;

/// Comparisons of the committed point that miss by more than 10%, as figure and
/// condition. Each stays listed while it misses.
const LISTED_MISSES: [(&str, &str); 0] = [];

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("wairn-size-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn size(folder: &Path, extra: &[&str], path: Option<&str>) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_wairn"));
    command
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .args(["size", "ota_ln", "--jobs", "4", "--out"])
        .arg(folder.join("out"))
        .arg("--file")
        .arg(folder.join("ota_ln.toml"))
        .arg("--doc")
        .arg(folder.join("sizing.md"))
        .args(extra);
    if let Some(path) = path {
        command.env("PATH", path);
    }
    command.output().unwrap()
}

fn fails_saying(output: &Output, words: &[&str]) {
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "passed: {stderr}");
    for word in words {
        assert!(stderr.contains(word), "{word}: {stderr}");
    }
}

/// Writes `text` as a file of the folder and returns its path as an argument.
fn written(folder: &Path, name: &str, text: &str) -> String {
    let path = folder.join(name);
    std::fs::write(&path, text).unwrap();
    path.display().to_string()
}

#[test]
fn missing_garbled_or_incomplete_inputs_fail_with_the_file_and_the_field() {
    let folder = scratch("inputs");
    let fit = std::fs::read_to_string("models/noise_fit.toml").unwrap();
    let table = std::fs::read_to_string("models/op_table.toml").unwrap();
    let limits = std::fs::read_to_string("signoff/ota_ln.limits.toml").unwrap();

    let missing = folder.join("no_fit.toml").display().to_string();
    fails_saying(&size(&folder, &["--fit", &missing], None), &["no_fit.toml"]);

    let garbled = written(
        &folder,
        "garbled_fit.toml",
        &fit.replacen("gamma = ", "gamma = \"x\" #", 1),
    );
    fails_saying(
        &size(&folder, &["--fit", &garbled], None),
        &["garbled_fit.toml", "point.gamma"],
    );

    // the fit without its PMOS device and points
    let mut incomplete = String::new();
    let mut skip = false;
    for block in fit.split("\n\n") {
        skip = block.contains("model = \"sky130_fd_pr__pfet_01v8_lvt\"");
        if !skip {
            incomplete.push_str(block);
            incomplete.push_str("\n\n");
        }
    }
    assert!(!skip || incomplete.len() < fit.len());
    let incomplete = written(&folder, "incomplete_fit.toml", &incomplete);
    fails_saying(
        &size(&folder, &["--fit", &incomplete], None),
        &["sky130_fd_pr__pfet_01v8_lvt"],
    );

    let missing = folder.join("no_table.toml").display().to_string();
    fails_saying(
        &size(&folder, &["--table", &missing], None),
        &["no_table.toml"],
    );

    let garbled = written(
        &folder,
        "garbled_table.toml",
        &table.replacen("gm_id = [", "gm_id = [\"x\", ", 1),
    );
    fails_saying(
        &size(&folder, &["--table", &garbled], None),
        &["garbled_table.toml", "curve.gm_id"],
    );

    let short = written(
        &folder,
        "short_table.toml",
        &table.replacen("gm_id = [", "gm_id = [1.0, ", 1),
    );
    fails_saying(
        &size(&folder, &["--table", &short], None),
        &["short_table.toml", "gm_id"],
    );

    let garbled = written(
        &folder,
        "garbled_limits.toml",
        &limits.replace("max = 150", "max = \"150\""),
    );
    fails_saying(
        &size(&folder, &["--limits", &garbled], None),
        &["garbled_limits.toml", "spec.max"],
    );

    let no_row = written(
        &folder,
        "no_row.toml",
        &limits.replace("name = \"noise_1m\"", "name = \"noise_2m\""),
    );
    fails_saying(
        &size(&folder, &["--limits", &no_row], None),
        &["no_row.toml", "spec noise_1m"],
    );

    assert!(!folder.join("ota_ln.toml").exists());
    assert!(!folder.join("sizing.md").exists());
}

#[test]
fn a_missing_ngspice_fails_before_the_search() {
    let folder = scratch("no_ngspice");
    let empty = folder.join("bin");
    std::fs::create_dir_all(&empty).unwrap();
    let output = size(&folder, &[], Some(&empty.display().to_string()));
    fails_saying(&output, &["ngspice: not on PATH"]);
    assert!(!folder.join("ota_ln.toml").exists());
}

#[test]
fn another_block_is_refused() {
    let output = Command::new(env!("CARGO_BIN_EXE_wairn"))
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .args(["size", "ota_ref"])
        .output()
        .unwrap();
    assert_eq!(output.status.code(), Some(2));
    let output = Command::new(env!("CARGO_BIN_EXE_wairn"))
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .args(["size"])
        .output()
        .unwrap();
    assert_eq!(output.status.code(), Some(2));
}

/// The committed point predicted at every condition of the tables, and simulated
/// at tt_1v20 and fs_1v14 and at the hot and the cold crossing on its netlist.
fn predicted_and_simulated(folder: &Path) -> (Predicted, Simulation) {
    let spec = read_cell(Path::new("cells/ota_ln.toml")).unwrap();
    let Primitive::Ota(ota) = spec.primitive else {
        panic!("cells/ota_ln.toml holds no [ota] table")
    };
    let fit = read_fit(Path::new("models/noise_fit.toml")).unwrap();
    let table = table::read(Path::new("models/op_table.toml")).unwrap();
    let (_, budget) = read_limits(Path::new("signoff/ota_ln.limits.toml")).unwrap();
    let library = spice::model_library().unwrap();
    let global = std::fs::read_to_string(global_parameters(&library)).unwrap();
    let inputs = Inputs {
        fit: &fit,
        table: &table,
        mismatch: [
            mismatch(&global, PAIR.model()).unwrap(),
            mismatch(&global, LOAD.model()).unwrap(),
        ],
    };
    let index = Index::new(&inputs).unwrap();
    let predictions = index
        .conditions()
        .map(|condition| index.predict(&ota, condition).unwrap())
        .collect();
    let predicted = Predicted::new(ota, predictions, &budget);

    let conditions = vec![
        Condition::new("tt_1v20", "tt", Passives::Nominal, 1.2, 27.0, Kind::Corner),
        Condition::new("fs_1v14", "fs", Passives::Nominal, 1.14, 27.0, Kind::Corner),
        Condition::new(
            "fs_1v14_hot",
            "fs",
            Passives::Nominal,
            1.14,
            100.0,
            Kind::Hot,
        ),
        Condition::new(
            "ss_1v14_cold",
            "ss",
            Passives::Nominal,
            1.14,
            -40.0,
            Kind::Cold,
        ),
    ];
    let netlist = size::netlist(&ota).unwrap();
    let mut figures = Vec::new();
    let mut split = None;
    for (index, group) in groups(&conditions).into_iter().enumerate() {
        let tt = group[0].name == "tt_1v20";
        let (found, part) = simulate::run(
            &folder.join(format!("run{index}")),
            &library,
            &netlist,
            NAME,
            &group,
            tt,
        )
        .unwrap();
        figures.extend(found);
        split = split.or(part);
    }
    let simulation = Simulation {
        ota,
        figures,
        split,
        misses: Vec::new(),
        complete: false,
    };
    (predicted, simulation)
}

fn judge(list: &[Comparison]) {
    let mut misses = Vec::new();
    for comparison in list {
        let listed = LISTED_MISSES.contains(&(comparison.figure, comparison.condition));
        println!(
            "{} at {}: predicted {:.4e}, simulated {:.4e}, {:+.1}%{}",
            comparison.figure,
            comparison.condition,
            comparison.predicted,
            comparison.simulated,
            100.0 * comparison.difference(),
            if listed { ", a listed miss" } else { "" }
        );
        if comparison.within() == listed {
            misses.push(format!(
                "{} at {}: {:+.1}%, {}",
                comparison.figure,
                comparison.condition,
                100.0 * comparison.difference(),
                if listed {
                    "listed but within 10%"
                } else {
                    "more than 10% and not listed"
                }
            ));
        }
    }
    assert!(misses.is_empty(), "{}", misses.join("\n"));
}

// the predictions that the sizing ranks by, against ngspice on the written netlist
#[test]
fn predictions_hold_against_a_simulation_of_the_written_point() {
    let folder = scratch("second");
    let (predicted, simulation) = predicted_and_simulated(&folder);
    let list = comparisons(&predicted, &simulation).unwrap();
    let figures: Vec<(&str, &str)> = list.iter().map(|c| (c.figure, c.condition)).collect();
    for condition in ["tt_1v20", "fs_1v14"] {
        for figure in [
            "gm1",
            "tail current",
            "tail node",
            "gain",
            "unity-gain frequency",
            "1 kHz density",
            "1 MHz density",
            "rms noise",
        ] {
            assert!(
                figures.contains(&(figure, condition)),
                "{figure} at {condition}"
            );
        }
    }
    judge(&list);

    // the 1 kHz shares against the per-device split of the noise run at tt_1v20
    let shares = shares(&predicted, simulation.split.as_ref().unwrap()).unwrap();
    assert_eq!(shares.len(), 3);
    judge(&shares);
}
