use std::path::{Path, PathBuf};
use std::process::Command;

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("wairn-bad-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn build(file: &Path, out: &Path) -> (bool, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_wairn"))
        .args(["build", "--out"])
        .arg(out)
        .arg(file)
        .output()
        .unwrap();
    (
        output.status.success(),
        String::from_utf8_lossy(&output.stderr).to_string(),
    )
}

fn views(out: &Path) -> Vec<PathBuf> {
    let mut found = Vec::new();
    for kind in ["gds", "spice", "lef"] {
        if let Ok(entries) = std::fs::read_dir(out.join(kind)) {
            found.extend(entries.map(|e| e.unwrap().path()));
        }
    }
    found
}

fn refused(case: &str, field: &str) {
    let out = scratch(case);
    let file = Path::new("tests/cases/bad").join(format!("{case}.toml"));
    let (ok, message) = build(&file, &out);
    assert!(!ok, "{case} was built");
    assert!(
        message.contains(&format!("{}: {field}:", file.display())),
        "{case}: {message}"
    );
    assert_eq!(views(&out), Vec::<PathBuf>::new(), "{case} left views");
}

#[test]
fn garbled_file() {
    refused("garbled", "mos.w");
}

#[test]
fn unknown_field() {
    refused("unknown_field", "mos.fingres");
}

#[test]
fn unknown_kit() {
    refused("nokit", "mos.device");
}

#[test]
fn zero_fingers() {
    refused("zero_fingers", "mos.fingers");
}

#[test]
fn width_under_the_model() {
    refused("narrow", "mos.w");
}

#[test]
fn length_under_the_floor() {
    refused("short", "mos.l");
}

#[test]
fn native_length_over_the_ceiling() {
    refused("long_native", "mos.l");
}

#[test]
fn native_length_under_the_floor() {
    refused("short_native", "mos.l");
}

#[test]
fn standard_length_over_the_ceiling() {
    refused("long_svt", "mos.l");
}

#[test]
fn width_off_the_grid() {
    refused("off_grid", "mos.w");
}

#[test]
fn missing_file() {
    refused("no_such_cell", "file");
}

#[test]
fn good_cell_builds_all_three_views() {
    let out = scratch("good");
    let (ok, message) = build(Path::new("tests/cases/mos/mos_plvt_w0p42_f3.toml"), &out);
    assert!(ok, "{message}");
    assert_eq!(views(&out).len(), 3);
    let gds = gds21::GdsLibrary::load(out.join("gds/mos_plvt_w0p42_f3.gds")).unwrap();
    assert_eq!(gds.structs[0].name, "mos_plvt_w0p42_f3");
    let lef = lef21::LefLibrary::open(out.join("lef/mos_plvt_w0p42_f3.lef")).unwrap();
    let pins: Vec<&str> = lef.macros[0].pins.iter().map(|p| p.name.as_str()).collect();
    assert_eq!(pins, vec!["d", "g", "s", "b"]);
}

#[test]
fn bad_rebuild_removes_the_old_views() {
    let out = scratch("stale");
    let cells = out.join("cells");
    std::fs::create_dir_all(&cells).unwrap();
    let file = cells.join("mos_nlvt_w0p42_f1.toml");
    std::fs::copy("tests/cases/mos/mos_nlvt_w0p42_f1.toml", &file).unwrap();
    let (ok, message) = build(&file, &out);
    assert!(ok, "{message}");
    assert_eq!(views(&out).len(), 3);
    std::fs::copy("tests/cases/bad/garbled.toml", &file).unwrap();
    let (ok, _) = build(&file, &out);
    assert!(!ok);
    assert_eq!(views(&out), Vec::<PathBuf>::new());
}

#[test]
fn unknown_ring_kind() {
    refused("ring_kind", "ring.kind");
}

#[test]
fn ring_narrower_than_the_well_allows() {
    refused("ring_narrow", "ring.width");
}

#[test]
fn inner_box_under_the_floor() {
    refused("ring_small", "ring.inner_width");
}

#[test]
fn garbled_ring() {
    refused("ring_garbled", "ring.inner_height");
}

#[test]
fn pmos_in_a_ptap_ring() {
    refused("ring_wrong_device", "ring.kind");
}

#[test]
fn inner_box_too_small_for_its_array() {
    refused("ring_tight", "ring.inner_width");
}

#[test]
fn mirror_just_past_each_limit() {
    for (case, field) in [
        ("mirror_native", "mirror.device"),
        ("mirror_nokit", "mirror.device"),
        ("mirror_narrow", "mirror.w"),
        ("mirror_wide", "mirror.w"),
        ("mirror_short", "mirror.l"),
        ("mirror_long", "mirror.l"),
        ("mirror_off_grid", "mirror.l"),
        ("mirror_no_input", "mirror.ratio"),
        ("mirror_input_over", "mirror.ratio"),
        ("mirror_no_output", "mirror.ratio"),
        ("mirror_output_over", "mirror.ratio"),
        ("mirror_zero_fingers", "mirror.fingers"),
        ("mirror_many_fingers", "mirror.fingers"),
        ("mirror_many_dummies", "mirror.dummies"),
        ("mirror_negative_dummies", "mirror.dummies"),
    ] {
        refused(case, field);
    }
}

#[test]
fn mirror_garbled_or_missing() {
    refused("mirror_garbled", "mirror.ratio");
    refused("mirror_missing_ratio", "mirror.ratio");
    refused("mirror_with_mos", "mirror");
}

#[test]
fn pair_just_past_each_limit() {
    for (case, field) in [
        ("pair_native", "pair.device"),
        ("pair_nokit", "pair.device"),
        ("pair_narrow", "pair.w"),
        ("pair_wide", "pair.w"),
        ("pair_short", "pair.l"),
        ("pair_short_svt", "pair.l"),
        ("pair_long", "pair.l"),
        ("pair_off_grid", "pair.l"),
        ("pair_zero_fingers", "pair.fingers"),
        ("pair_many_fingers", "pair.fingers"),
        ("pair_many_dummies", "pair.dummies"),
        ("pair_negative_dummies", "pair.dummies"),
    ] {
        refused(case, field);
    }
}

#[test]
fn pair_garbled_or_missing() {
    refused("pair_garbled", "pair.fingers");
    refused("pair_missing_fingers", "pair.fingers");
    refused("pair_with_ring", "pair");
}

#[test]
fn good_mirror_builds_all_three_views() {
    let out = scratch("good_mirror");
    let name = "mirror_plvt_w0p42_r1x4_f3";
    let (ok, message) = build(
        &Path::new("tests/cases/mirror").join(format!("{name}.toml")),
        &out,
    );
    assert!(ok, "{message}");
    assert_eq!(views(&out).len(), 3);
    let lef = lef21::LefLibrary::open(out.join(format!("lef/{name}.lef"))).unwrap();
    let pins: Vec<&str> = lef.macros[0].pins.iter().map(|p| p.name.as_str()).collect();
    assert_eq!(pins, vec!["in", "out", "s", "b"]);
    let spice = std::fs::read_to_string(out.join(format!("spice/{name}.spice"))).unwrap();
    assert!(
        spice.contains(&format!(".subckt {name} in out s b\n")),
        "{spice}"
    );
    assert_eq!(spice.matches(" in in s b ").count(), 3, "{spice}");
    assert_eq!(spice.matches(" out in s b ").count(), 12, "{spice}");
    assert!(!spice.contains("m="), "{spice}");
}

#[test]
fn mim_just_past_each_limit() {
    for (case, field) in [
        ("mim_narrow", "mim.w"),
        ("mim_ring_narrow", "mim.w"),
        ("mim_below_model", "mim.w"),
        ("mim_wide", "mim.w"),
        ("mim_short", "mim.l"),
        ("mim_long", "mim.l"),
        ("mim_off_grid", "mim.w"),
        ("mim_zero_rows", "mim.rows"),
        ("mim_zero_columns", "mim.columns"),
        ("mim_many_rows", "mim.rows"),
    ] {
        refused(case, field);
    }
}

#[test]
fn mim_garbled_or_missing() {
    refused("mim_garbled", "mim.rows");
    refused("mim_missing_ring", "mim.dummy_ring");
    refused("mim_with_ring", "mim");
}

#[test]
fn good_mim_builds_all_three_views() {
    let out = scratch("good_mim");
    let name = "mim_w10p00_4x4_ring";
    let (ok, message) = build(
        &Path::new("tests/cases/mim").join(format!("{name}.toml")),
        &out,
    );
    assert!(ok, "{message}");
    assert_eq!(views(&out).len(), 3);
    let lef = lef21::LefLibrary::open(out.join(format!("lef/{name}.lef"))).unwrap();
    let pins: Vec<&str> = lef.macros[0].pins.iter().map(|p| p.name.as_str()).collect();
    assert_eq!(pins, vec!["top", "bot"]);
    let spice = std::fs::read_to_string(out.join(format!("spice/{name}.spice"))).unwrap();
    assert!(
        spice.contains(&format!(".subckt {name} top bot\n")),
        "{spice}"
    );
    assert_eq!(
        spice
            .matches(" top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n")
            .count(),
        16,
        "{spice}"
    );
    assert!(!spice.contains("m="), "{spice}");
}

#[test]
fn ota_refusals_name_the_field() {
    for (case, field) in [
        ("ota_garbled", "ota.pair.w"),
        ("ota_no_tail", "ota.tail"),
        ("ota_unknown_table", "ota.lode"),
        ("ota_nokit", "ota.pair.device"),
        ("ota_pmos_pair", "ota.pair.device"),
        ("ota_load_ratio", "ota.load.ratio"),
        ("ota_tail_short", "ota.tail.l"),
        ("ota_unroutable", "ota"),
        ("ota_with_mos", "ota"),
    ] {
        refused(case, field);
    }
}

#[test]
fn the_old_ota_ref_table_is_refused() {
    refused("ota_old_table", "ota_ref.pair");
    let (_, message) = build(
        Path::new("tests/cases/bad/ota_old_table.toml"),
        &scratch("ota_old_table_message"),
    );
    assert!(message.contains("unknown field `ota_ref`"), "{message}");
}
