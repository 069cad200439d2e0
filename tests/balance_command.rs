use std::path::PathBuf;
use std::process::Command;
use std::sync::{Condvar, Mutex, MutexGuard};

// a test holds one of three slots for each ngspice job it allows, so that no more than three share the machine
static FREE: Mutex<usize> = Mutex::new(3);
static FREED: Condvar = Condvar::new();

struct Slots(usize);

impl Slots {
    fn take(count: usize) -> Slots {
        let mut free = lock();
        while *free < count {
            free = FREED.wait(free).unwrap_or_else(|e| e.into_inner());
        }
        *free -= count;
        Slots(count)
    }
}

impl Drop for Slots {
    fn drop(&mut self) {
        *lock() += self.0;
        FREED.notify_all();
    }
}

fn lock() -> MutexGuard<'static, usize> {
    FREE.lock().unwrap_or_else(|e| e.into_inner())
}

const CASES: &str = "tests/cases/balance";
const EXTRACTED: &str = "tests/cases/balance/extracted";

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("wairn-balance-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn balance_with(command: &mut Command, case: &str, pending: &str, cells: &[&str]) -> (i32, String) {
    let jobs = cells.len().clamp(1, 3);
    let out = scratch(case);
    let pending = format!("{CASES}/pending/{pending}");
    command
        .arg("balance")
        .args([
            "--extracted",
            EXTRACTED,
            "--pending",
            &pending,
            "--jobs",
            &jobs.to_string(),
            "--out",
        ])
        .arg(&out)
        .args(cells.iter().map(|cell| {
            if cell.contains('/') {
                cell.to_string()
            } else {
                format!("{CASES}/{cell}.toml")
            }
        }));
    let _slots = Slots::take(jobs);
    let output = command.output().unwrap();
    let text = String::from_utf8_lossy(&output.stdout).to_string()
        + &String::from_utf8_lossy(&output.stderr);
    (output.status.code().unwrap_or(-1), text)
}

fn balance(case: &str, pending: &str, cells: &[&str]) -> (i32, String) {
    balance_with(
        &mut Command::new(env!("CARGO_BIN_EXE_wairn")),
        case,
        pending,
        cells,
    )
}

fn line<'a>(text: &'a str, start: &str) -> &'a str {
    text.lines()
        .find(|line| line.starts_with(start))
        .unwrap_or_else(|| panic!("no line starting `{start}` in\n{text}"))
}

/// The capacitance printed after `port ` on a line, in fF.
fn femtofarads(line: &str, port: &str) -> f64 {
    let (_, rest) = line
        .split_once(&format!(" {port} "))
        .unwrap_or_else(|| panic!("no {port} in {line}"));
    rest.split_whitespace().next().unwrap().parse().unwrap()
}

#[test]
fn unequal_drains_in_both_orders_give_one_figure() {
    let (code, text) = balance("orders", "none", &["pair_da_heavy", "pair_db_heavy"]);
    assert_eq!(code, 1, "{text}");
    let da_heavy = line(&text, "balance pair_da_heavy: ");
    let db_heavy = line(&text, "balance pair_db_heavy: ");
    for reading in [da_heavy, db_heavy] {
        assert!(reading.contains("difference 3.00%, miss: "), "{reading}");
    }
    assert_eq!(femtofarads(da_heavy, "da"), femtofarads(db_heavy, "db"));
    assert_eq!(femtofarads(da_heavy, "db"), femtofarads(db_heavy, "da"));
    assert!(
        text.contains("0 within 2%, 0 listed misses, 2 failed"),
        "{text}"
    );
}

#[test]
fn each_side_of_the_limit_and_a_known_capacitor() {
    let (code, text) = balance("limit", "none", &["pair_inside_limit", "pair_past_limit"]);
    assert_eq!(code, 1, "{text}");
    let inside = line(&text, "balance pair_inside_limit: ");
    assert!(inside.ends_with("difference 1.90%"), "{inside}");
    let past = line(&text, "balance pair_past_limit: ");
    assert!(past.contains("difference 2.10%, miss: "), "{past}");

    // pair_inside_limit.spice holds one 10 fF capacitor from da to ground
    let hand = 10.0;
    let read = femtofarads(inside, "da");
    assert!(
        (read / hand - 1.0).abs() < 0.01,
        "{read} fF against {hand} fF"
    );
}

#[test]
fn mirror_compares_the_dummy_loads() {
    let (code, text) = balance("mirror", "none", &["mirror_even", "mirror_uneven"]);
    assert_eq!(code, 1, "{text}");
    let even = line(&text, "balance mirror_even: ");
    assert!(even.ends_with("difference 0.00%"), "{even}");
    let uneven = line(&text, "balance mirror_uneven: ");
    assert!(uneven.contains(", miss: "), "{uneven}");

    // the dummy loads are printed as "dummies X fF on in and Y fF on out"
    let (_, loads) = uneven.split_once("dummies ").unwrap();
    let numbers: Vec<f64> = loads
        .split_whitespace()
        .filter_map(|word| word.parse().ok())
        .collect();
    let (on_in, on_out) = (numbers[0], numbers[1]);
    assert!(on_in > 0.0 && on_out > 2.0 * on_in, "{uneven}");
    assert_eq!(femtofarads(even, "in"), femtofarads(uneven, "in"), "{text}");
}

#[test]
fn pmos_pair_runs_at_its_own_bias() {
    let (code, text) = balance("pmos", "none", &["pair_pmos_even"]);
    assert_eq!(code, 0, "{text}");
    let reading = line(&text, "balance pair_pmos_even: ");
    assert!(reading.ends_with("difference 0.00%"), "{reading}");
    assert!(femtofarads(reading, "da") > 0.6, "{reading}");
}

#[test]
fn listed_misses_pass() {
    let cells = [
        "pair_da_heavy",
        "pair_db_heavy",
        "pair_past_limit",
        "mirror_uneven",
    ];
    let (code, text) = balance("listed", "listed", &cells);
    assert_eq!(code, 0, "{text}");
    for cell in cells {
        assert!(
            line(&text, &format!("balance {cell}: "))
                .ends_with("listed miss in tests/cases/balance/pending/listed"),
            "{text}"
        );
    }
    assert!(text.contains("4 listed misses, 0 failed"), "{text}");
}

#[test]
fn listed_row_that_is_met_fails() {
    let (code, text) = balance("stale", "stale", &["pair_inside_limit"]);
    assert_eq!(code, 1, "{text}");
    assert!(
        line(&text, "balance pair_inside_limit: ")
            .contains("still lists primitives-balance:pair_inside_limit"),
        "{text}"
    );
}

#[test]
fn listed_row_with_another_figure_fails() {
    let (code, text) = balance("figure", "wrong_figure", &["pair_da_heavy"]);
    assert_eq!(code, 1, "{text}");
    assert!(text.contains("does not give 3.00%"), "{text}");
}

#[test]
fn wildcard_or_missing_pending_fails() {
    for pending in ["wildcard", "no_such_file"] {
        let (code, text) = balance("pending", pending, &["pair_inside_limit"]);
        assert_eq!(code, 1, "{text}");
        assert!(
            text.starts_with(&format!("fail tests/cases/balance/pending/{pending}: ")),
            "{text}"
        );
    }
}

#[test]
fn checks_that_cannot_run_fail() {
    let (code, text) = balance("broken", "none", &["tests/cases/balance/broken"]);
    assert_eq!(code, 1, "{text}");
    let expected = [
        ("pair_missing", "pair_missing.spice: cannot read: "),
        ("pair_garbled", "ngspice: Error: too few nodes"),
        ("pair_truncated", "subcircuit pair_truncated has no .ends"),
        ("pair_no_subckt", "holds no subcircuit pair_no_subckt"),
        ("pair_no_drain", "has no port db, one of the two drains"),
        ("pair_open_da", "da of pair_open_da reads no capacitance"),
        ("mirror_no_dummy", "mirror.dummies is 1, but no device"),
    ];
    for (cell, message) in expected {
        let failed = line(&text, &format!("fail {cell}: "));
        assert!(failed.contains(message), "{failed}");
        assert!(!text.contains(&format!("balance {cell}: ")), "{text}");
    }
    assert!(
        text.contains(
            "7 cells, 7 pairs and mirrors, 0 blocks, 0 skipped, 0 within 2%, 0 listed misses, 7 failed"
        ),
        "{text}"
    );
}

#[test]
fn missing_ngspice_fails() {
    let empty = scratch("no-ngspice-path");
    let mut command = Command::new(env!("CARGO_BIN_EXE_wairn"));
    command.env("PATH", &empty);
    let (code, text) = balance_with(&mut command, "no-ngspice", "none", &["pair_inside_limit"]);
    assert_eq!(code, 1, "{text}");
    assert!(
        line(&text, "fail pair_inside_limit: ").contains("ngspice: cannot run"),
        "{text}"
    );
}

#[test]
fn other_primitives_are_skipped() {
    let (code, text) = balance(
        "skipped",
        "listed",
        &[
            "tests/cases/mos/mos_nlvt_w0p42_f2.toml",
            "tests/cases/ring/ring_ptap_nlvt_w2p00_f4.toml",
        ],
    );
    assert_eq!(code, 0, "{text}");
    assert!(
        text.contains("skip mos_nlvt_w0p42_f2: a finger array, not a pair, a mirror or a block"),
        "{text}"
    );
    assert!(
        text.contains("skip ring_ptap_nlvt_w2p00_f4: a finger array in a guard ring"),
        "{text}"
    );
    assert!(
        text.contains("2 cells, 0 pairs and mirrors, 0 blocks, 2 skipped"),
        "{text}"
    );
    assert!(
        text.contains("note: tests/cases/balance/pending/listed lists primitives-balance:mirror_uneven, which was not measured here"),
        "{text}"
    );
}

#[test]
fn bad_cell_file_fails_with_its_field() {
    let (code, text) = balance("bad-file", "none", &["tests/cases/bad/narrow.toml"]);
    assert_eq!(code, 1, "{text}");
    assert!(
        text.contains("fail tests/cases/bad/narrow.toml: mos.w: "),
        "{text}"
    );
}

/// The figures of a block line: x, out, inp to x and inn to out in fF, and the
/// coupling difference in percent.
fn block_figures(line: &str) -> [f64; 5] {
    let number = |after: &str, unit: &str| -> f64 {
        let (_, rest) = line
            .split_once(after)
            .unwrap_or_else(|| panic!("no `{after}` in {line}"));
        let (value, _) = rest
            .split_once(unit)
            .unwrap_or_else(|| panic!("no {unit} after `{after}` in {line}"));
        value.parse().unwrap()
    };
    [
        number(": x ", " fF"),
        number(", out ", " fF"),
        number(", inp to x ", " fF"),
        number(", inn to out ", " fF"),
        number(", coupling difference ", "%"),
    ]
}

fn near(read: f64, hand: f64, what: &str) {
    assert!(
        (read / hand - 1.0).abs() < 1e-3,
        "{what}: {read} against {hand} by hand"
    );
}

#[test]
fn block_drains_and_couplings_against_hand_values() {
    let (code, text) = balance("block", "none", &["block_known"]);
    assert_eq!(code, 0, "{text}");
    let reading = line(&text, "balance block_known: ");
    assert_eq!(
        reading,
        "balance block_known: x 11.150 fF, out 8.640 fF, inp to x 2.750 fF, inn to out 0.840 fF, coupling difference 227.38%"
    );

    // block_known.spice by hand: Cw10 lies within x, and Cw11 joins inp to inn
    let x = 2.0 + 0.5 + 0.3 + 1.1 + 4.0 + 3.0 + 0.25;
    let out = 0.6 + 0.24 + 0.7 + 1.1 + 5.0 + 1.0;
    let inp_x = 2.0 + 0.5 + 0.25;
    let inn_out = 0.6 + 0.24;
    let difference = 100.0 * (inp_x / inn_out - 1.0);
    let [read_x, read_out, read_inp_x, read_inn_out, read_difference] = block_figures(reading);
    near(read_x, x, "x");
    near(read_out, out, "out");
    near(read_inp_x, inp_x, "inp to x");
    near(read_inn_out, inn_out, "inn to out");
    assert!((read_difference - difference).abs() < 0.005, "{reading}");
    assert!(
        text.contains("1 cells, 0 pairs and mirrors, 1 blocks, 0 skipped, 0 within 2%, 0 listed misses, 0 failed"),
        "{text}"
    );
}

#[test]
fn block_coupling_difference_in_both_orders() {
    let (code, text) = balance(
        "block-orders",
        "none",
        &["block_known", "block_out_coupled"],
    );
    assert_eq!(code, 0, "{text}");
    let known = block_figures(line(&text, "balance block_known: "));
    let swapped = block_figures(line(&text, "balance block_out_coupled: "));
    assert_eq!(known[2], swapped[3], "{text}");
    assert_eq!(known[3], swapped[2], "{text}");
    assert_eq!(known[4], swapped[4], "{text}");

    // block_out_coupled.spice: x has 0.84 fF to inp and 3 fF to vss, out 2.75 fF to inn and 1 fF to vdd
    near(swapped[0], 0.84 + 3.0, "x");
    near(swapped[1], 2.75 + 1.0, "out");
}

#[test]
fn block_takes_the_exit_status_of_the_pairs() {
    let (code, text) = balance("block-met", "none", &["block_known", "pair_inside_limit"]);
    assert_eq!(code, 0, "{text}");
    assert!(
        text.contains("2 cells, 1 pairs and mirrors, 1 blocks, 0 skipped, 1 within 2%"),
        "{text}"
    );
    let (code, text) = balance("block-miss", "none", &["block_known", "pair_past_limit"]);
    assert_eq!(code, 1, "{text}");
    assert!(
        line(&text, "balance block_known: ").ends_with("coupling difference 227.38%"),
        "{text}"
    );
    assert!(
        text.contains("0 within 2%, 0 listed misses, 1 failed"),
        "{text}"
    );
}

#[test]
fn pending_row_for_a_block_fails() {
    let (code, text) = balance("block-listed", "block_listed", &["block_known"]);
    assert_eq!(code, 1, "{text}");
    assert!(
        line(&text, "balance block_known: ").ends_with(
            "but tests/cases/balance/pending/block_listed lists primitives-balance:block_known, and a block gets no verdict; remove the row"
        ),
        "{text}"
    );
}

#[test]
fn block_checks_that_cannot_run_fail() {
    let (code, text) = balance(
        "broken-block",
        "none",
        &["tests/cases/balance/broken_block"],
    );
    assert_eq!(code, 1, "{text}");
    let netlist = "tests/cases/balance/extracted";
    let expected = [
        ("block_missing", format!("{netlist}/block_missing.spice: cannot read: ")),
        (
            "block_garbled",
            format!("{netlist}/block_garbled.spice: line 4: capacitor Cw1 has the value `2.7.5f`, which is not a capacitance"),
        ),
        (
            "block_short_capacitor",
            format!("{netlist}/block_short_capacitor.spice: line 5: `Cw2 x 3f` cannot be read as an element"),
        ),
        (
            "block_no_x",
            format!("{netlist}/block_no_x.spice: subcircuit block_no_x has no node named x, the pair's A drain"),
        ),
        (
            "block_no_out",
            format!("{netlist}/block_no_out.spice: subcircuit block_no_out has no node named out, the pair's B drain"),
        ),
        (
            "block_unwired",
            format!("{netlist}/block_unwired.spice: node x__a_1_2n1 reaches x through no resistor of net x"),
        ),
        (
            "block_no_coupling",
            format!("{netlist}/block_no_coupling.spice: no capacitor joins net inn to net out"),
        ),
        ("block_ngspice_error", "ngspice: ".to_string()),
    ];
    for (cell, message) in &expected {
        let failed = line(&text, &format!("fail {cell}: "));
        assert!(failed.contains(message.as_str()), "{failed}");
        assert!(!text.contains(&format!("balance {cell}: ")), "{text}");
    }
    assert!(
        line(&text, "fail block_ngspice_error: ").contains("no_such_model"),
        "{text}"
    );
    assert!(
        text.contains("8 cells, 0 pairs and mirrors, 8 blocks, 0 skipped, 0 within 2%, 0 listed misses, 8 failed"),
        "{text}"
    );
}

#[test]
fn block_without_ngspice_fails() {
    let empty = scratch("no-ngspice-path-block");
    let mut command = Command::new(env!("CARGO_BIN_EXE_wairn"));
    command.env("PATH", &empty);
    let (code, text) = balance_with(&mut command, "no-ngspice-block", "none", &["block_known"]);
    assert_eq!(code, 1, "{text}");
    assert!(
        line(&text, "fail block_known: ").contains("ngspice: cannot run"),
        "{text}"
    );
}
