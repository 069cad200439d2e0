use std::fs;
use std::path::PathBuf;
use std::process::Command;

const PASS: &str =
    "PASS  lvs          32 of 32 items passed, 2 s\nSIGNOFF PASS primitives: 6 passed\n";
const OPEN: &str = "OPEN  spec         1 of 3 items passed, 0 s\nSIGNOFF OPEN primitives (not signed off): 5 passed; open: spec\n";

/// A run of one sign-off configuration: its name, its output and its duration file.
struct Run {
    name: &'static str,
    out: Option<&'static str>,
    seconds: Option<&'static str>,
}

fn run(name: &'static str, out: &'static str) -> Run {
    Run {
        name,
        out: Some(out),
        seconds: Some("6\n"),
    }
}

fn verdicts(case: &str, runs: &[Run]) -> (bool, String) {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("verdicts-{case}"));
    let _ = fs::remove_dir_all(&folder);
    let configs = folder.join("signoff");
    let logs = folder.join("logs");
    fs::create_dir_all(&configs).unwrap();
    fs::create_dir_all(&logs).unwrap();
    fs::write(
        configs.join("primitives.limits.toml"),
        "kind = \"analog\"\n",
    )
    .unwrap();
    for run in runs {
        fs::write(configs.join(format!("{}.toml", run.name)), "").unwrap();
        if let Some(out) = run.out {
            fs::write(logs.join(format!("{}.out", run.name)), out).unwrap();
        }
        if let Some(seconds) = run.seconds {
            fs::write(logs.join(format!("{}.seconds", run.name)), seconds).unwrap();
        }
    }
    let script = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join(".ci/verdicts");
    let output = Command::new("bash")
        .arg(script)
        .arg(&configs)
        .arg(&logs)
        .output()
        .unwrap();
    let text = String::from_utf8_lossy(&output.stdout).to_string()
        + &String::from_utf8_lossy(&output.stderr);
    (output.status.success(), text)
}

#[test]
fn pass_and_open_runs_are_accepted_with_their_durations() {
    let (ok, text) = verdicts("accepted", &[run("primitives", PASS), run("ota_ln", OPEN)]);
    assert!(ok, "{text}");
    assert!(
        text.contains("ci: primitives took 6 s: SIGNOFF PASS"),
        "{text}"
    );
    assert!(text.contains("ci: ota_ln took 6 s: SIGNOFF OPEN"), "{text}");
}

#[test]
fn other_verdicts_fail() {
    for (case, out) in [
        ("fail", "FAIL  lvs          31 of 32 items passed\nSIGNOFF FAIL primitives: lvs\n"),
        ("error", "SIGNOFF ERROR primitives: signoff/primitives.toml: unknown key\n"),
        ("partial", "SIGNOFF PARTIAL primitives: only lvs was run\n"),
        ("cut_off", "PASS  lock         3 of 3 items passed, 0 s\nPASS  lvs          32 of 32 items passed, 2 s\n"),
        ("garbled", "SIGNOFF OPENED primitives\n"),
        ("verdict_not_last", "SIGNOFF PASS primitives: 6 passed\nTerminated\n"),
        ("empty", ""),
    ] {
        let (ok, text) = verdicts(case, &[run("primitives", out)]);
        assert!(!ok, "{case} was accepted: {text}");
    }
}

#[test]
fn missing_output_or_duration_fails() {
    let (ok, _) = verdicts(
        "no_output",
        &[Run {
            name: "primitives",
            out: None,
            seconds: Some("6\n"),
        }],
    );
    assert!(!ok);
    let (ok, _) = verdicts(
        "no_seconds",
        &[Run {
            name: "primitives",
            out: Some(PASS),
            seconds: None,
        }],
    );
    assert!(!ok);
    let (ok, _) = verdicts(
        "garbled_seconds",
        &[Run {
            name: "primitives",
            out: Some(PASS),
            seconds: Some("six\n"),
        }],
    );
    assert!(!ok);
}

#[test]
fn one_failed_run_fails_in_either_order() {
    let bad = "SIGNOFF FAIL x: lvs\n";
    let (ok, text) = verdicts(
        "failed_first",
        &[run("a_first", bad), run("b_second", PASS)],
    );
    assert!(!ok, "{text}");
    let (ok, text) = verdicts("failed_last", &[run("a_first", PASS), run("b_second", bad)]);
    assert!(!ok, "{text}");
}

#[test]
fn no_configuration_fails() {
    let (ok, text) = verdicts("no_configuration", &[]);
    assert!(!ok, "{text}");
}
