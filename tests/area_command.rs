use std::collections::BTreeMap;
use std::path::Path;
use std::process::{Command, Output};

const CASES: &str = "tests/cases/area";

/// Runs `wairn area` from the project root, with SIGNOFF_NETLIST set to `signoff`
/// or left out.
fn area(args: &[&str], signoff: Option<&str>) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_wairn"));
    command
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .arg("area")
        .args(args)
        .env_remove("SIGNOFF_NETLIST");
    if let Some(netlist) = signoff {
        command.env("SIGNOFF_NETLIST", netlist);
    }
    command.output().unwrap()
}

fn case(name: &str) -> String {
    format!("{CASES}/{name}")
}

/// The `name = value` lines of a run that must pass, and no other line.
fn figures(output: &Output) -> BTreeMap<String, f64> {
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "{stderr}");
    let mut found = BTreeMap::new();
    for line in stdout.lines() {
        let (name, value) = line
            .split_once(" = ")
            .unwrap_or_else(|| panic!("`{line}` is no figure"));
        found.insert(name.to_string(), value.parse::<f64>().unwrap());
    }
    let names: Vec<&str> = found.keys().map(String::as_str).collect();
    assert_eq!(
        names,
        ["dummies", "dummy_um2", "gate_um2", "transistors"],
        "{stdout}"
    );
    found
}

fn fails_saying(output: &Output, words: &[&str]) {
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "passed: {stderr}");
    assert!(
        output.stdout.is_empty(),
        "{}",
        String::from_utf8_lossy(&output.stdout)
    );
    for word in words {
        assert!(stderr.contains(word), "{word}: {stderr}");
    }
}

fn exactly(found: f64, hand: f64) {
    assert!(
        (found - hand).abs() <= 1e-9 * hand.abs(),
        "{found} against {hand}"
    );
}

#[test]
fn an_extracted_netlist_leaves_its_shorted_dummies_out() {
    // pair 4 x 4/2.5, load 2 x 6.5/1.5, bias and tail 2 x 3/0.75; dummies two of
    // the pair's, one of the load's and one of the tail's
    let found = figures(&area(
        &["block_a", "--netlist", &case("extracted.spice")],
        None,
    ));
    exactly(
        found["gate_um2"],
        4.0 * 4.0 * 2.5 + 2.0 * 6.5 * 1.5 + 2.0 * 3.0 * 0.75,
    );
    exactly(found["gate_um2"], 64.0);
    exactly(found["dummy_um2"], 2.0 * 4.0 * 2.5 + 6.5 * 1.5 + 3.0 * 0.75);
    exactly(found["dummy_um2"], 32.0);
    assert_eq!((found["transistors"], found["dummies"]), (8.0, 4.0));
}

#[test]
fn a_hierarchical_netlist_is_expanded() {
    // load 2 x 5/1.5 and a dummy on its source, pair 4 x 8/3 (one written over
    // two lines), bias and tail 2 x 2.5/0.5
    let found = figures(&area(
        &["block_b", "--netlist", &case("hierarchical.spice")],
        None,
    ));
    exactly(found["gate_um2"], 113.5);
    exactly(found["dummy_um2"], 7.5);
    assert_eq!((found["transistors"], found["dummies"]), (8.0, 1.0));
}

#[test]
fn the_signoff_netlist_is_read_when_no_file_is_given() {
    let found = figures(&area(&["block_b"], Some(&case("hierarchical.spice"))));
    exactly(found["gate_um2"], 113.5);

    // --netlist wins over the environment
    let found = figures(&area(
        &["block_a", "--netlist", &case("extracted.spice")],
        Some(&case("hierarchical.spice")),
    ));
    exactly(found["gate_um2"], 64.0);
}

/// The max of the gate_area row of the locked limits.
fn gate_area_limit() -> f64 {
    let text = std::fs::read_to_string("signoff/ota_ln.limits.toml").unwrap();
    let limits: toml::Value = toml::from_str(&text).unwrap();
    let rows = limits["spec"].as_array().unwrap();
    let row = rows
        .iter()
        .find(|row| row["name"].as_str() == Some("gate_area"))
        .expect("no gate_area row in signoff/ota_ln.limits.toml");
    row["max"]
        .as_float()
        .or_else(|| row["max"].as_integer().map(|n| n as f64))
        .expect("the gate_area row has no numeric max")
}

#[test]
fn areas_either_side_of_500_um2_are_read_exactly() {
    let limit = gate_area_limit();
    assert_eq!(limit, 500.0, "the cases below sit either side of 500 um2");

    // 12 x 10/4 and one 5/4.0002 or 5/3.9998, and a 10/4 dummy that stays out
    let over = figures(&area(&["block_c", "--netlist", &case("over.spice")], None));
    exactly(over["gate_um2"], 500.001);
    assert!(over["gate_um2"] > limit);
    exactly(over["dummy_um2"], 40.0);

    let inside = figures(&area(
        &["block_c", "--netlist", &case("inside.spice")],
        None,
    ));
    exactly(inside["gate_um2"], 499.999);
    assert!(inside["gate_um2"] < limit);
}

#[test]
fn a_device_with_two_of_three_terminals_shared_is_counted() {
    // 2/1 with drain on gate, 3/1 with drain on gate by subnodes, 3/1.5 with gate
    // on source, and one 1/1 dummy
    let found = figures(&area(
        &["block_e", "--netlist", &case("half_dummy.spice")],
        None,
    ));
    exactly(found["gate_um2"], 9.5);
    exactly(found["dummy_um2"], 1.0);
    assert_eq!((found["transistors"], found["dummies"]), (3.0, 1.0));
}

#[test]
fn a_multiplier_is_refused_with_its_line() {
    // counting 2/1 twice would give 6 um2, once 4 um2; neither is printed
    fails_saying(
        &area(&["block_d", "--netlist", &case("multiplier.spice")], None),
        &[
            "multiplier.spice: line 4: m=2",
            "multiplier other than 1 is refused",
        ],
    );
}

#[test]
fn bad_sizes_fail_with_the_file_and_the_line() {
    fails_saying(
        &area(&["block_f", "--netlist", &case("garbled_w.spice")], None),
        &["garbled_w.spice: line 4: w=2,5 is not a plain number of um"],
    );
    fails_saying(
        &area(&["block_g", "--netlist", &case("metres.spice")], None),
        &["metres.spice: line 3: w=1e-05 is not a plain number of um"],
    );
}

#[test]
fn missing_inputs_fail_with_a_message() {
    fails_saying(
        &area(&["block_a", "--netlist", &case("no_such.spice")], None),
        &["no_such.spice: cannot read"],
    );
    fails_saying(
        &area(&["block_a"], Some(&case("no_such.spice"))),
        &["no_such.spice: cannot read"],
    );
    fails_saying(
        &area(&["block_x", "--netlist", &case("hierarchical.spice")], None),
        &["hierarchical.spice: holds no subcircuit block_x"],
    );
    fails_saying(
        &area(
            &["block_h", "--netlist", &case("missing_subcircuit.spice")],
            None,
        ),
        &[
            "missing_subcircuit.spice",
            "block_h_pair is neither a subcircuit here nor a kit transistor",
        ],
    );
    fails_saying(
        &area(&["block_a"], None),
        &["no netlist given; pass --netlist FILE or set SIGNOFF_NETLIST"],
    );
    fails_saying(&area(&["block_a"], Some("")), &["no netlist given"]);
    fails_saying(
        &area(&["--netlist", &case("extracted.spice")], None),
        &["no cell given"],
    );
}

/// W * L summed over the pair, load and tail of a cell file, from its fields alone:
/// each side of the pair has `fingers` in each of two rows, and each mirror has
/// `fingers` in every unit of its ratio.
fn hand_sum(cell: &toml::Value) -> f64 {
    let part = |name: &str| {
        let table = &cell["ota"][name];
        let number = |key: &str| {
            table[key]
                .as_float()
                .or_else(|| table[key].as_integer().map(|n| n as f64))
                .unwrap_or_else(|| panic!("ota.{name}.{key} is not a number"))
        };
        let finger = number("w") * number("l");
        match table.get("ratio") {
            Some(ratio) => {
                let units: i64 = ratio
                    .as_array()
                    .unwrap()
                    .iter()
                    .map(|n| n.as_integer().unwrap())
                    .sum();
                units as f64 * number("fingers") * finger
            }
            None => 2.0 * 2.0 * number("fingers") * finger,
        }
    };
    part("pair") + part("load") + part("tail")
}

#[test]
fn the_drawn_ota_ln_matches_a_hand_sum_of_its_cell_file() {
    let text = std::fs::read_to_string("cells/ota_ln.toml").unwrap();
    let cell: toml::Value = toml::from_str(&text).unwrap();
    let hand = hand_sum(&cell);
    assert!(hand > 0.0);

    let netlists = [
        ("build/spice/ota_ln.spice", "make all"),
        (
            "build/extracted/ota_ln.spice",
            "make build/extracted/ota_ln.spice",
        ),
    ];
    for (netlist, command) in netlists {
        assert!(
            Path::new(netlist).is_file(),
            "{netlist} is missing; run `{command}` to write it"
        );
        let found = figures(&area(&["ota_ln", "--netlist", netlist], None));
        assert!(
            (found["gate_um2"] / hand - 1.0).abs() <= 1e-3,
            "{netlist}: {} um2 against {hand} um2 by hand",
            found["gate_um2"]
        );
    }
}
