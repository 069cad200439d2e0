use std::os::unix::fs::PermissionsExt;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use wairn::noise::report::read_fit;
use wairn::noise::table::{run_condition, CONDITIONS};
use wairn::spice;

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("wairn-table-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn table(folder: &Path, path: Option<&Path>, extra: &[&str]) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_wairn"));
    command
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .args(["table", "--jobs", "4", "--out"])
        .arg(folder.join("out"))
        .arg("--file")
        .arg(folder.join("op_table.toml"))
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

/// A folder holding an executable `ngspice` with `script` as its body, and awk.
fn standin(folder: &Path, script: &str) -> PathBuf {
    let bin = folder.join("bin");
    std::fs::create_dir_all(&bin).unwrap();
    let fake = bin.join("ngspice");
    std::fs::write(&fake, format!("#!/bin/sh\n{script}")).unwrap();
    std::fs::set_permissions(&fake, std::fs::Permissions::from_mode(0o755)).unwrap();
    let awk = ["/usr/bin/awk", "/bin/awk"]
        .iter()
        .map(Path::new)
        .find(|path| path.exists())
        .unwrap();
    std::os::unix::fs::symlink(awk, bin.join("awk")).unwrap();
    bin
}

/// Writes a sweep of every column that the deck saves, each rising e-fold every
/// 50 mV, with `garbled` spoiled in every row and `dropped` left out.
fn sweep_script(garbled: &str, dropped: &str) -> String {
    format!(
        "awk -v garbled='{garbled}' -v dropped='{dropped}' '\n\
         /^\\.save / {{ for (i = 2; i <= NF; i++) {{ name = $i; \
         if (name ~ /^i\\(/) name = substr(name, 3, length(name) - 3) \"#branch\"; \
         if (name != dropped) names[++count] = name }} }}\n\
         /^dc VSWEEP / {{ start = $3; stop = $4; step = $5 }}\n\
         END {{ line = \"v-sweep\"; for (i = 1; i <= count; i++) line = line \" \" names[i]; print line; \
         rows = int((stop - start) / step + 0.5); \
         for (r = 0; r <= rows; r++) {{ v = start + r * step; line = sprintf(\"%.8e\", v); \
         for (i = 1; i <= count; i++) {{ value = sprintf(\"%.8e\", 1e-9 * exp(v / 0.05)); \
         if (names[i] == garbled) value = value \"x\"; line = line \" \" value }} print line }} }}\n\
         ' deck.cir > sweep.txt\n"
    )
}

const GM: &str = "@m.xn_l1_main.msky130_fd_pr__nfet_01v8_lvt[gm]";

#[test]
fn a_missing_ngspice_fails_and_writes_nothing() {
    let folder = scratch("no-ngspice");
    let bare = folder.join("bin");
    std::fs::create_dir_all(&bare).unwrap();
    let output = table(&folder, Some(&bare), &[]);
    fails_saying(&output, "ngspice: cannot run");
    assert!(!folder.join("op_table.toml").exists());
}

#[test]
fn a_garbled_sweep_fails_naming_the_column() {
    let folder = scratch("garbled");
    let bin = standin(&folder, &sweep_script(GM, ""));
    let output = table(&folder, Some(&bin), &[]);
    fails_saying(&output, &format!("sweep.txt: column {GM}: row 1 holds"));
    assert!(!folder.join("op_table.toml").exists());
}

#[test]
fn a_missing_column_fails_naming_it() {
    let folder = scratch("missing");
    let body = "vp_l0p35_body#branch";
    let bin = standin(&folder, &sweep_script("", body));
    let output = table(&folder, Some(&bin), &[]);
    fails_saying(&output, &format!("column {body}: not in the sweep"));
    assert!(!folder.join("op_table.toml").exists());
}

#[test]
fn bad_arguments_fail() {
    let folder = scratch("arguments");
    fails_saying(&table(&folder, None, &["extra"]), "takes no argument");
    fails_saying(
        &table(&folder, None, &["--jobs", "0"]),
        "--jobs needs a count",
    );
    fails_saying(&table(&folder, None, &["--file"]), "--file needs a value");
}

/// tt_1v20 on the kit's models, against the noise fit's run of the same device and
/// current, and the drain junction against the kit's own coefficients.
#[test]
fn tt_on_the_kit_meets_the_noise_fit() {
    let folder = scratch("kit");
    let library = spice::model_library().unwrap();
    let condition = &CONDITIONS[0];
    assert_eq!(condition.name, "tt_1v20");
    let (curves, junctions) = run_condition(condition, &library, &folder).unwrap();

    let fit =
        read_fit(&Path::new(env!("CARGO_MANIFEST_DIR")).join("models/noise_fit.toml")).unwrap();
    let point = fit
        .point
        .iter()
        .find(|p| p.name == "nfet_01v8_lvt_w10_l1_d1e-6")
        .unwrap();
    let curve = curves
        .iter()
        .find(|c| c.model == "sky130_fd_pr__nfet_01v8_lvt" && c.l == 1.0)
        .unwrap();
    let row = curve.at(1e-6).unwrap();

    // the fit runs at 26.85 C and the table at 27 C, which moves VGS by about 0.1 mV
    assert!(
        (row.vgs - point.vgs).abs() < 1e-3,
        "{} against {}",
        row.vgs,
        point.vgs
    );
    assert!(
        (row.vdsat / point.vdsat - 1.0).abs() < 0.01,
        "{}",
        row.vdsat
    );
    let gm = row.gm_id * point.id;
    assert!(
        (gm / point.gm - 1.0).abs() < 0.01,
        "{gm} against {}",
        point.gm
    );
    assert!(row.vgs_body > row.vgs && row.vgs_body < row.vgs + 0.05);

    // cjs (1 + V / pbs)^-mjs and cjsws (1 + V / pbsws)^-mjsws of nfet_01v8_lvt at tt,
    // with the drain 0.6 V above the body
    let junction = junctions
        .iter()
        .find(|j| j.model == "sky130_fd_pr__nfet_01v8_lvt")
        .unwrap();
    let area = 1.21e-3 * (1.0 + 0.6 / 0.7477f64).powf(-0.42197);
    let perimeter = 3.230311424e-11 * (1.0 + 0.6 / 0.1f64).powf(-1e-3);
    assert!(
        (junction.area / area - 1.0).abs() < 0.02,
        "{} against {area}",
        junction.area
    );
    assert!(
        (junction.perimeter / perimeter - 1.0).abs() < 0.02,
        "{} against {perimeter}",
        junction.perimeter
    );
    std::fs::remove_dir_all(&folder).unwrap();
}
