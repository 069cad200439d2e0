use std::os::unix::fs::PermissionsExt;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use wairn::noise::bench::{grid, DENSITIES, FAMILIES};
use wairn::noise::hand::BOLTZMANN;
use wairn::noise::report::read_fit;

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("wairn-fit-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn fit(folder: &Path, path: Option<&Path>, extra: &[&str]) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_wairn"));
    command
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .args(["fit", "--jobs", "4", "--out"])
        .arg(folder.join("out"))
        .arg("--file")
        .arg(folder.join("noise_fit.toml"))
        .arg("--doc")
        .arg(folder.join("noise_fit.md"))
        .args(extra);
    if let Some(path) = path {
        command.env("PATH", path);
    }
    command.output().unwrap()
}

fn fails_saying(output: &Output, words: &str) {
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "passed: {stderr}");
    assert!(stderr.contains(words), "{stderr}");
}

/// A folder holding an executable `ngspice` with `script` as its body, and the
/// tools the script calls.
fn standin(folder: &Path, script: &str) -> PathBuf {
    let bin = folder.join("bin");
    std::fs::create_dir_all(&bin).unwrap();
    let fake = bin.join("ngspice");
    std::fs::write(&fake, format!("#!/bin/sh\n{script}")).unwrap();
    std::fs::set_permissions(&fake, std::fs::Permissions::from_mode(0o755)).unwrap();
    for tool in ["sed", "awk", "cat"] {
        let found = ["/usr/bin", "/bin"]
            .iter()
            .map(|dir| Path::new(dir).join(tool))
            .find(|path| path.exists())
            .unwrap();
        std::os::unix::fs::symlink(found, bin.join(tool)).unwrap();
    }
    bin
}

const GM: f64 = 1e-4;
const GAMMA: f64 = 1.5;
const EF: f64 = 0.9;
/// Drain current flicker at 1 Hz, A^2/Hz.
const FLICKER: f64 = 4e-22;

/// Answers the op search with the drain current it asks for and writes a
/// spectrum of gm 0.1 mS, gamma 1.5, and a flicker part of 4e-22 A^2/Hz at 1 Hz
/// falling as 1/f^0.9.
fn known_answer() -> String {
    let white = 4.0 * BOLTZMANN * 300.0 * GAMMA * GM;
    format!(
        "target=$(sed -n 's/^let target = //p' deck.cir)\n\
         echo 'Doing analysis at TEMP = 26.850000 and TNOM = 27.000000'\n\
         echo \"fit_vgate = 0.5\"\n\
         echo \"fit_idrain = $target\"\n\
         echo \"fit_gm = {GM:e}\"\n\
         echo \"fit_vdsat = 0.05\"\n\
         awk 'BEGIN {{ print \"frequency onoise_spectrum inoise_spectrum\"; \
         for (i = 0; i <= 100; i++) {{ f = 10 ^ (i / 10); noise = sqrt({white:e} + {FLICKER:e} / f ^ {EF}); \
         printf \"%.10e %.10e %.10e\\n\", f, noise, noise / {GM:e} }} }}' > spectrum.txt\n"
    )
}

#[test]
fn a_known_spectrum_comes_back_at_every_point() {
    let folder = scratch("known");
    let bin = standin(&folder, &known_answer());
    let output = fit(&folder, Some(&bin), &[]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "{stderr}");

    let file = read_fit(&folder.join("noise_fit.toml")).unwrap();
    assert_eq!(file.point.len(), grid().len());
    assert!(file.misfits.is_empty(), "{:?}", file.misfits);
    for point in file.point.iter().chain(&file.reference) {
        let cox = file.device(&point.model).unwrap().cox;
        let kf = FLICKER / (GM * GM) * cox * point.w * point.l * 1e-12;
        assert!(
            (point.gamma / GAMMA - 1.0).abs() < 1e-5,
            "{}: {}",
            point.name,
            point.gamma
        );
        assert!((point.ef - EF).abs() < 1e-5, "{}: {}", point.name, point.ef);
        assert!(
            (point.kf / kf - 1.0).abs() < 1e-4,
            "{}: {}",
            point.name,
            point.kf
        );
    }
    for family in &FAMILIES {
        let count = file
            .point
            .iter()
            .filter(|p| p.model == family.device.model())
            .count();
        assert_eq!(count, family.lengths.len() * DENSITIES.len());
    }
    let doc = std::fs::read_to_string(folder.join("noise_fit.md")).unwrap();
    assert!(
        doc.contains("| gamma of the pair | 1.99 | 1.50 | -24.62 | no, a listed miss |"),
        "{doc}"
    );
}

#[test]
fn a_missing_ngspice_fails_and_writes_nothing() {
    let folder = scratch("no-ngspice");
    let bare = folder.join("bin");
    std::fs::create_dir_all(&bare).unwrap();
    let output = fit(&folder, Some(&bare), &[]);
    fails_saying(&output, "ngspice: cannot run");
    assert!(!folder.join("noise_fit.toml").exists());
    assert!(!folder.join("noise_fit.md").exists());
}

#[test]
fn a_garbled_spectrum_fails() {
    let folder = scratch("garbled");
    let script = known_answer().replace("printf \"%.10e %.10e", "printf \"%.10e %.10eV");
    assert_ne!(script, known_answer());
    let bin = standin(&folder, &script);
    let output = fit(&folder, Some(&bin), &[]);
    fails_saying(&output, "the spectrum holds");
    assert!(!folder.join("noise_fit.toml").exists());
}

#[test]
fn a_spectrum_of_one_point_fails() {
    let folder = scratch("one-point");
    let script = known_answer().replace("i <= 100", "i <= 0");
    let bin = standin(&folder, &script);
    let output = fit(&folder, Some(&bin), &[]);
    fails_saying(&output, "the spectrum has 1 rows");
}

#[test]
fn a_gain_that_is_not_the_op_gm_fails() {
    let folder = scratch("gain");
    let script = known_answer().replace(&format!("noise / {GM:e}"), "noise / 2e-4");
    assert_ne!(script, known_answer());
    let bin = standin(&folder, &script);
    let output = fit(&folder, Some(&bin), &[]);
    fails_saying(&output, "the gain from gate to drain current at 1 kHz");
}

#[test]
fn a_missed_drain_current_fails() {
    let folder = scratch("missed-current");
    let script = known_answer().replace("fit_idrain = $target", "fit_idrain = 1e-3");
    let bin = standin(&folder, &script);
    let output = fit(&folder, Some(&bin), &[]);
    fails_saying(&output, "the op search ended at");
}

#[test]
fn a_garbled_published_file_fails() {
    let folder = scratch("published");
    let text = std::fs::read_to_string(
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures/ota_a_published.toml"),
    )
    .unwrap();
    let garbled = folder.join("published.toml");
    std::fs::write(&garbled, text.replace("pair = 1.99", "pair = \"high\"")).unwrap();
    let output = fit(&folder, None, &["--published", garbled.to_str().unwrap()]);
    fails_saying(&output, "published.toml");
    fails_saying(&output, "gamma.pair");
    assert!(!folder.join("out").exists());
}

#[test]
fn bad_arguments_fail() {
    let folder = scratch("arguments");
    fails_saying(
        &fit(&folder, None, &["cells/ota_ref.toml"]),
        "takes no argument",
    );
    fails_saying(
        &fit(&folder, None, &["--jobs", "0"]),
        "--jobs needs a count",
    );
    fails_saying(
        &fit(&folder, None, &["--published"]),
        "--published needs a value",
    );
}
