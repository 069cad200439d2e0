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
            ("1 kHz", &figures.noise.split_1k, &sizing.split_1k),
            ("10 MHz", &figures.noise.split_10meg, &sizing.split_10meg),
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
fn the_unity_gain_frequency_of_a_is_gm_over_the_load() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let published = read_published(&root.join(PUBLISHED)).unwrap();
    let models = wairn::spice::model_library().unwrap();
    let out = scratch("unity-gain");
    let job = Job::new(
        Column::Lesson,
        'a',
        lesson_netlist("lesson_a", &published.a.sizes()),
        "lesson_a",
    )
    .unwrap();

    // the input device and the two drains on out, as ngspice names them in the bench
    let device = |leaf: &str, model: &str| format!("@m.xota.{leaf}.msky130_fd_pr__{model}_01v8");
    let input = device("xm1", "nfet");
    let drains = [device("xm2", "nfet"), device("xm4", "pfet")];
    let mut probes = vec![format!("{input}[gm]")];
    for drain in &drains {
        for part in ["cdd", "cgdo", "capbd"] {
            probes.push(format!("{drain}[{part}]"));
        }
    }
    let borrowed: Vec<&str> = probes.iter().map(String::as_str).collect();
    let (figures, values) = job.run_probed(&models, &out, &borrowed).unwrap();

    let gm = values[0];
    let devices: f64 = values[1..].iter().sum();
    let load = 1e-12 + devices;
    let hand = gm / (2.0 * std::f64::consts::PI * load);
    let ratio = figures.unity_gain / hand;
    println!(
        "gm1 {gm:.4e} S, devices at out {devices:.3e} F, hand {:.4} MHz, ac {:.4} MHz, ratio {ratio:.4}",
        hand * 1e-6,
        figures.unity_gain * 1e-6
    );
    assert!(
        devices > 0.0 && devices < 0.1e-12,
        "the devices add {devices:e} F at out"
    );
    // the hand figure leaves out the mirror's pole and zero at x and the capacitance at the
    // tail, and came out 2.3% above the ac figure on ngspice 45 (this test, --nocapture).
    // A factor of 2 in gm or in the load is 50% or more away.
    assert!((ratio - 1.0).abs() <= 0.10, "ratio {ratio}");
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

/// A folder holding an ngspice that ends cleanly after writing each of `files`,
/// name and text, into its working folder.
fn fake_ngspice(folder: &Path, files: &[(&str, String)]) -> PathBuf {
    use std::os::unix::fs::PermissionsExt;
    let bin = folder.join("bin");
    std::fs::create_dir_all(&bin).unwrap();
    let fake = bin.join("ngspice");
    // printf is a builtin, and PATH holds nothing but the stand-in
    let mut script = "#!/bin/sh\n".to_string();
    for (name, text) in files {
        script.push_str(&format!("printf '%s' '{text}' > {name}\n"));
    }
    std::fs::write(&fake, script).unwrap();
    std::fs::set_permissions(&fake, std::fs::Permissions::from_mode(0o755)).unwrap();
    bin
}

/// A spectrum of the noise run's 61 points, flat at 1 uV/rtHz out and gain 100.
fn flat_spectrum() -> String {
    let mut text = "frequency frequency inoise_spectrum onoise_spectrum\n".to_string();
    for k in 0..61 {
        let f = 10.0 * 10f64.powf(k as f64 / 10.0);
        text.push_str(&format!(" {f:.8e} {f:.8e} 1e-8 1e-6\n"));
    }
    text
}

#[test]
fn a_cut_off_spectrum_fails() {
    let folder = scratch("cut-off");
    let extracted = extracted_standin(&folder);
    let spectrum = "frequency frequency inoise_spectrum onoise_spectrum\n 1e1 1e1 1e-6 1e-4\n 1.2589e1 1.2589e1 1e-6 1e-4\n 1.5849e1 1.5849e1 1e-6 1e-4\n";
    let bin = fake_ngspice(&folder, &[("spectrum.txt", spectrum.to_string())]);
    let output = reference(&folder, &extracted, Some(&bin), &CELLS);
    fails_saying(&output, "the spectrum has 3 rows");
}

#[test]
fn a_missing_or_garbled_response_fails_naming_the_file() {
    let folder = scratch("response");
    let extracted = extracted_standin(&folder);
    let bin = fake_ngspice(&folder, &[("spectrum.txt", flat_spectrum())]);
    let output = reference(&folder, &extracted, Some(&bin), &CELLS);
    fails_saying(&output, "lesson_a/response.txt: No such file");

    let garbled = "frequency vm(out)\n 1e6 8.0\n 1e7 0.5x\n 1e8 0.05\n";
    let bin = fake_ngspice(
        &folder,
        &[
            ("spectrum.txt", flat_spectrum()),
            ("response.txt", garbled.to_string()),
        ],
    );
    let output = reference(&folder, &extracted, Some(&bin), &CELLS);
    fails_saying(
        &output,
        "extracted_a/response.txt: line 3 of the response, `1e7 0.5x`",
    );

    let flat = "frequency vm(out)\n 1e6 80.0\n 1e7 8.0\n 1e8 2.0\n";
    let bin = fake_ngspice(
        &folder,
        &[
            ("spectrum.txt", flat_spectrum()),
            ("response.txt", flat.to_string()),
        ],
    );
    let output = reference(&folder, &extracted, Some(&bin), &CELLS);
    fails_saying(&output, "generated_c/response.txt: vm(out) stays above 1");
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
