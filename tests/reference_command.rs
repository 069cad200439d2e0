use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use wairn::reference::{
    lesson_netlist, read_published, Column, Figures, Job, PublishedSplit, Split,
};

const PUBLISHED: &str = "tests/fixtures/ota_a_published.toml";
const CELLS: [&str; 3] = [
    "cells/ota_ref.toml",
    "tests/cases/ota_ref/ota_ref_p20x2_l8x1.toml",
    "tests/cases/ota_ref/ota_ref_p20x2_l8x2.toml",
];

fn scratch(name: &str) -> PathBuf {
    let folder =
        std::env::temp_dir().join(format!("wairn-reference-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn wairn() -> Command {
    let mut command = Command::new(env!("CARGO_BIN_EXE_wairn"));
    command.current_dir(env!("CARGO_MANIFEST_DIR"));
    command
}

/// A folder that stands in for build/extracted, holding the generated netlist of ota_ref.
fn extracted_standin(folder: &Path) -> PathBuf {
    let built = folder.join("built");
    let status = wairn()
        .args(["build", "--out"])
        .arg(&built)
        .arg(CELLS[0])
        .status()
        .unwrap();
    assert!(status.success());
    let extracted = folder.join("extracted");
    std::fs::create_dir_all(&extracted).unwrap();
    std::fs::copy(
        built.join("spice/ota_ref.spice"),
        extracted.join("ota_ref.spice"),
    )
    .unwrap();
    extracted
}

fn reference(folder: &Path, extracted: &Path, path: Option<&Path>, cells: &[&str]) -> Output {
    let mut command = wairn();
    command
        .args(["reference", "--jobs", "1", "--extracted"])
        .arg(extracted)
        .arg("--out")
        .arg(folder.join("out"))
        .args(cells);
    if let Some(path) = path {
        command.env("PATH", path);
    }
    command.output().unwrap()
}

fn fails_saying(output: &Output, words: &str) {
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "passed: {stderr}");
    assert!(stderr.contains(words), "{stderr}");
    assert!(
        output.stdout.is_empty(),
        "printed a table: {}",
        String::from_utf8_lossy(&output.stdout)
    );
}

fn split_values(split: &Split) -> [Option<f64>; 7] {
    let mut values = split.rows.map(Some);
    values[5] = None;
    values
}

#[test]
fn the_lesson_deck_gives_every_published_figure() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let published = read_published(&root.join(PUBLISHED)).unwrap();
    let models = wairn::spice::model_library().unwrap();
    let out = scratch("lesson");
    let runs: Vec<(char, Result<Figures, String>)> = std::thread::scope(|scope| {
        let handles: Vec<_> = published
            .variants()
            .map(|(variant, sizing)| {
                let (models, out) = (&models, &out);
                scope.spawn(move || {
                    let name = format!("lesson_{variant}");
                    let job = Job::new(
                        Column::Lesson,
                        variant,
                        lesson_netlist(&name, &sizing.sizes()),
                        &name,
                    )
                    .unwrap();
                    (variant, job.run(models, out))
                })
            })
            .into_iter()
            .collect();
        handles.into_iter().map(|h| h.join().unwrap()).collect()
    });

    let mut compared = 0;
    let mut misses = Vec::new();
    for ((variant, result), (_, sizing)) in runs.into_iter().zip(published.variants()) {
        let figures = result.unwrap();
        let mut pairs: Vec<(String, f64, Option<f64>)> = Vec::new();
        for (index, (own, given)) in figures
            .values()
            .into_iter()
            .zip(sizing.values())
            .enumerate()
        {
            pairs.push((format!("{variant} figure {index}"), own, given));
        }
        for (title, own, given) in [
            ("1 kHz", &figures.split_1k, &sizing.split_1k),
            ("10 MHz", &figures.split_10meg, &sizing.split_10meg),
        ] {
            if let Some(given) = given.as_ref().map(PublishedSplit::values) {
                for (row, (own, given)) in split_values(own).into_iter().zip(given).enumerate() {
                    if let (Some(own), given) = (own, given) {
                        pairs.push((format!("{variant} split at {title} row {row}"), own, given));
                    }
                }
            }
        }
        for (label, own, given) in pairs {
            let Some(given) = given else { continue };
            compared += 1;
            if (own / given - 1.0).abs() > 0.002 {
                misses.push(format!("{label}: {own:e} against {given:e}"));
            }
        }
    }
    assert_eq!(
        compared,
        5 + 12 + 3 + 4,
        "the fixture no longer holds every published figure"
    );
    assert!(misses.is_empty(), "{misses:#?}");
}

#[test]
fn a_missing_extracted_netlist_fails_before_any_run() {
    let folder = scratch("no-extracted");
    let empty = folder.join("extracted");
    std::fs::create_dir_all(&empty).unwrap();
    let output = reference(&folder, &empty, None, &CELLS);
    fails_saying(&output, "signoff extract signoff/primitives.toml ota_ref");
    assert!(!folder.join("out/lesson_a").exists());
}

#[test]
fn a_missing_ngspice_fails() {
    let folder = scratch("no-ngspice");
    let extracted = extracted_standin(&folder);
    let bare = folder.join("bin");
    std::fs::create_dir_all(&bare).unwrap();
    let output = reference(&folder, &extracted, Some(&bare), &CELLS);
    fails_saying(&output, "ngspice: cannot run");
}

#[test]
fn a_cut_off_spectrum_fails() {
    use std::os::unix::fs::PermissionsExt;
    let folder = scratch("cut-off");
    let extracted = extracted_standin(&folder);
    let bin = folder.join("bin");
    std::fs::create_dir_all(&bin).unwrap();
    let fake = bin.join("ngspice");
    // a stand-in that ends cleanly after writing three rows of the spectrum
    std::fs::write(
        &fake,
        "#!/bin/sh\nprintf 'frequency frequency inoise_spectrum onoise_spectrum\\n 1e1 1e1 1e-6 1e-4\\n 1.2589e1 1.2589e1 1e-6 1e-4\\n 1.5849e1 1.5849e1 1e-6 1e-4\\n' > spectrum.txt\n",
    )
    .unwrap();
    std::fs::set_permissions(&fake, std::fs::Permissions::from_mode(0o755)).unwrap();
    let output = reference(&folder, &extracted, Some(&bin), &CELLS);
    fails_saying(&output, "the spectrum has 3 rows");
}

#[test]
fn a_cell_of_no_lesson_sizing_fails() {
    let folder = scratch("no-sizing");
    let extracted = extracted_standin(&folder);
    let output = reference(
        &folder,
        &extracted,
        None,
        &[CELLS[0], "tests/cases/ota_ref/ota_ref_lvt.toml"],
    );
    fails_saying(&output, "the lesson's load is sky130_fd_pr__pfet_01v8");
    let output = reference(
        &folder,
        &extracted,
        None,
        &[CELLS[0], "tests/cases/ota_ref/ota_ref_w0p42_l0p50.toml"],
    );
    fails_saying(&output, "none of the lesson's sizings");
    let output = reference(&folder, &extracted, None, &CELLS[..2]);
    fails_saying(&output, "variant C");
    let output = reference(
        &folder,
        &extracted,
        None,
        &[CELLS[0], CELLS[1], CELLS[2], CELLS[0]],
    );
    fails_saying(&output, "both have the sizes of variant A");
}

#[test]
fn a_garbled_published_file_fails() {
    let folder = scratch("garbled");
    let extracted = extracted_standin(&folder);
    let text =
        std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join(PUBLISHED)).unwrap();
    let garbled = folder.join("published.toml");
    std::fs::write(
        &garbled,
        text.replace("gain_1k = 136.6658", "gain_1k = \"high\""),
    )
    .unwrap();
    let output = wairn()
        .args(["reference", "--published"])
        .arg(&garbled)
        .arg("--extracted")
        .arg(&extracted)
        .args(CELLS)
        .output()
        .unwrap();
    fails_saying(&output, "published.toml");
    fails_saying(&output, "gain_1k");
}
