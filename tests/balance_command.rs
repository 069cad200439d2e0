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
            "7 cells, 7 pairs and mirrors, 0 skipped, 0 within 2%, 0 listed misses, 7 failed"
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
        text.contains("skip mos_nlvt_w0p42_f2: a finger array, not a pair or a mirror"),
        "{text}"
    );
    assert!(
        text.contains("skip ring_ptap_nlvt_w2p00_f4: a finger array in a guard ring"),
        "{text}"
    );
    assert!(
        text.contains("2 cells, 0 pairs and mirrors, 2 skipped"),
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
