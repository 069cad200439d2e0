use std::path::{Path, PathBuf};
use std::process::Command;

use wairn::cell::Cell;
use wairn::geom::Rect;
use wairn::sky130::Layer;

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("wairn-check-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn wairn(args: &[&str]) -> (i32, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_wairn"))
        .args(args)
        .output()
        .unwrap();
    let text = String::from_utf8_lossy(&output.stdout).to_string()
        + &String::from_utf8_lossy(&output.stderr);
    (output.status.code().unwrap_or(-1), text)
}

fn built(out: &Path, cells: &[&str]) {
    for cell in cells {
        let (code, text) = wairn(&["build", "--out", out.to_str().unwrap(), cell]);
        assert_eq!(code, 0, "{text}");
    }
}

const RING: &str = "tests/cases/ring/ring_ptap_x5p00_y3p00_w0p50.toml";
const RINGED: &str = "tests/cases/ring/ring_nwell_plvt_w2p00_f4.toml";
const ARRAY: &str = "tests/cases/mos/mos_nlvt_w0p42_f3.toml";

#[test]
fn built_rings_and_arrays_pass() {
    let out = scratch("pass");
    built(&out, &[RING, RINGED, ARRAY]);
    let gds = out.join("gds");
    let (code, text) = wairn(&["check", "--gds", gds.to_str().unwrap(), RING, RINGED, ARRAY]);
    assert_eq!(code, 0, "{text}");
    assert!(
        text.contains("wairn check: 3 cells, 2 rings, 0 pairs, 0 failed"),
        "{text}"
    );
    for rule in ["closed", "licon", "tie", "inside"] {
        assert!(
            text.contains(&format!("pass ring_nwell_plvt_w2p00_f4: ring b: {rule}: ")),
            "{text}"
        );
    }
}

#[test]
fn missing_layout_fails() {
    let out = scratch("missing");
    let gds = out.join("gds");
    let (code, text) = wairn(&["check", "--gds", gds.to_str().unwrap(), RING]);
    assert_eq!(code, 1, "{text}");
    assert!(
        text.contains("fail ring_ptap_x5p00_y3p00_w0p50: gds: "),
        "{text}"
    );
}

#[test]
fn layout_of_another_cell_fails() {
    let out = scratch("swapped");
    built(&out, &[ARRAY]);
    let gds = out.join("gds");
    std::fs::copy(
        gds.join("mos_nlvt_w0p42_f3.gds"),
        gds.join("ring_ptap_x5p00_y3p00_w0p50.gds"),
    )
    .unwrap();
    let (code, text) = wairn(&["check", "--gds", gds.to_str().unwrap(), RING]);
    assert_eq!(code, 1, "{text}");
    assert!(
        text.contains("fail ring_ptap_x5p00_y3p00_w0p50: gds: "),
        "{text}"
    );
}

#[test]
fn garbled_cell_file_fails() {
    let out = scratch("garbled");
    let gds = out.join("gds");
    let (code, text) = wairn(&[
        "check",
        "--gds",
        gds.to_str().unwrap(),
        "tests/cases/bad/ring_garbled.toml",
    ]);
    assert_eq!(code, 1, "{text}");
    assert!(
        text.contains("fail tests/cases/bad/ring_garbled.toml: ring.inner_height: "),
        "{text}"
    );
}

#[test]
fn empty_folder_and_no_files_are_usage_errors() {
    let out = scratch("empty");
    let (code, text) = wairn(&["check", out.to_str().unwrap()]);
    assert_eq!(code, 2, "{text}");
    assert!(text.contains("holds no cell file"), "{text}");
    let (code, _) = wairn(&["check"]);
    assert_eq!(code, 2);
}

const PAIR: &str = "tests/cases/check/pair_one_finger.toml";

/// One finger of each device in each row (AB over BA), the A gates joined by a poly
/// loop around the left and the B gates by a poly strap between the rows.
fn one_finger_pair(labelled: bool) -> Cell {
    let mut cell = Cell::new("pair_one_finger", &[]);
    cell.add(Layer::Diff, Rect::new(-400, 0, 1750, 500));
    cell.add(Layer::Diff, Rect::new(-400, 1500, 1750, 2000));
    for poly in [
        Rect::new(0, -1000, 350, 630),
        Rect::new(1000, 1370, 1350, 3000),
        Rect::new(-1000, -1000, 350, -700),
        Rect::new(-1000, -1000, -700, 3000),
        Rect::new(-1000, 2700, 1350, 3000),
        Rect::new(1000, -130, 1350, 1100),
        Rect::new(0, 900, 350, 2130),
        Rect::new(0, 900, 1350, 1100),
    ] {
        cell.add(Layer::Poly, poly);
    }
    cell.add(Layer::Licon, Rect::new(-935, 1415, -765, 1585));
    cell.add(Layer::Li1, Rect::new(-1000, 1300, -700, 1700));
    cell.add(Layer::Licon, Rect::new(590, 915, 760, 1085));
    cell.add(Layer::Li1, Rect::new(500, 850, 850, 1150));
    if labelled {
        cell.add_pin("ga", Layer::Li1, Rect::new(-1000, 1300, -700, 1700));
        cell.add_pin("gb", Layer::Li1, Rect::new(500, 850, 850, 1150));
    }
    cell
}

#[test]
fn built_pair_passes() {
    let out = scratch("pair_built");
    built(&out, &[PAIR]);
    let gds = out.join("gds");
    let (code, text) = wairn(&["check", "--gds", gds.to_str().unwrap(), PAIR]);
    assert_eq!(code, 0, "{text}");
    assert!(
        text.contains("wairn check: 1 cells, 1 rings, 1 pairs, 0 failed"),
        "{text}"
    );
}

#[test]
fn drawn_pair_passes_its_centroid_and_unlabelled_pair_fails() {
    let gds = scratch("pair");
    one_finger_pair(true)
        .to_gds()
        .save(gds.join("pair_one_finger.gds"))
        .unwrap();
    let (code, text) = wairn(&["check", "--gds", gds.to_str().unwrap(), PAIR]);
    // the drawn layout holds no guard ring, so only the ring's rules fail
    assert_eq!(code, 1, "{text}");
    assert!(
        text.contains("pass pair_one_finger: pair ga gb: centroid: ga at (0.675, 1) um"),
        "{text}"
    );
    assert!(!text.contains("fail pair_one_finger: pair"), "{text}");
    assert!(
        text.contains("fail pair_one_finger: ring b: closed"),
        "{text}"
    );

    one_finger_pair(false)
        .to_gds()
        .save(gds.join("pair_one_finger.gds"))
        .unwrap();
    let (code, text) = wairn(&["check", "--gds", gds.to_str().unwrap(), PAIR]);
    assert_eq!(code, 1, "{text}");
    assert!(
        text.contains("fail pair_one_finger: pair ga gb: count: the cell has no label ga or gb"),
        "{text}"
    );
}

#[test]
fn pair_with_missing_layout_fails() {
    let gds = scratch("pair_missing").join("gds");
    let (code, text) = wairn(&["check", "--gds", gds.to_str().unwrap(), PAIR]);
    assert_eq!(code, 1, "{text}");
    assert!(text.contains("fail pair_one_finger: gds: "), "{text}");
    assert!(
        text.contains("wairn check: 1 cells, 1 rings, 1 pairs, 1 failed"),
        "{text}"
    );
}
