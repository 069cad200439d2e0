use std::fs::{self, File};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;
use std::thread::sleep;
use std::time::{Duration, Instant};

/// A run that takes longer than this is killed and fails.
pub const TIMEOUT: Duration = Duration::from_secs(600);

// the kit's models need the hsa compatibility mode, which must be set before the deck is read
const SPICEINIT: &str =
    "* written by wairn\nset ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n";

/// The kit's combined model library under `$PDK_ROOT`.
pub fn model_library() -> Result<PathBuf, String> {
    let root = std::env::var_os("PDK_ROOT").ok_or("PDK_ROOT is not set")?;
    let path = Path::new(&root).join("sky130A/libs.tech/combined/sky130.lib.spice");
    if !path.is_file() {
        return Err(format!("{}: no such model library", path.display()));
    }
    Ok(path)
}

/// Fails unless an ngspice is on PATH, for a command that would otherwise find out
/// only after a long search.
pub fn require() -> Result<(), String> {
    let path = std::env::var_os("PATH").unwrap_or_default();
    let found = std::env::split_paths(&path).any(|folder| {
        std::fs::metadata(folder.join("ngspice"))
            .map(|meta| {
                meta.is_file()
                    && std::os::unix::fs::PermissionsExt::mode(&meta.permissions()) & 0o111 != 0
            })
            .unwrap_or(false)
    });
    if found {
        Ok(())
    } else {
        Err("ngspice: not on PATH".to_string())
    }
}

/// Writes `deck` into `folder` and runs ngspice on it in batch mode, with one
/// thread. Returns the run's log, which is also kept in `folder/run.log`.
pub fn run(folder: &Path, deck: &str) -> Result<String, String> {
    let at = |e: std::io::Error, path: &Path| format!("{}: {e}", path.display());
    fs::write(folder.join(".spiceinit"), SPICEINIT).map_err(|e| at(e, folder))?;
    let deck_path = folder.join("deck.cir");
    fs::write(&deck_path, deck).map_err(|e| at(e, &deck_path))?;
    let log_path = folder.join("run.log");
    let log = File::create(&log_path).map_err(|e| at(e, &log_path))?;
    let log_err = log.try_clone().map_err(|e| at(e, &log_path))?;

    let mut child = Command::new("ngspice")
        .arg("-b")
        .arg("deck.cir")
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .stdin(Stdio::null())
        .stdout(log)
        .stderr(log_err)
        .spawn()
        .map_err(|e| format!("ngspice: cannot run: {e}"))?;
    let start = Instant::now();
    let status = loop {
        match child.try_wait() {
            Ok(Some(status)) => break status,
            Ok(None) if start.elapsed() > TIMEOUT => {
                let _ = child.kill();
                let _ = child.wait();
                return Err(format!(
                    "ngspice: killed after {} s, see {}",
                    TIMEOUT.as_secs(),
                    log_path.display()
                ));
            }
            Ok(None) => sleep(Duration::from_millis(20)),
            Err(e) => return Err(format!("ngspice: {e}")),
        }
    };

    let text = fs::read(&log_path).map_err(|e| at(e, &log_path))?;
    let text = String::from_utf8_lossy(&text).to_string();
    if let Some(line) = text.lines().find(|line| is_error(line)) {
        return Err(format!(
            "ngspice: {}, see {}",
            line.trim(),
            log_path.display()
        ));
    }
    if !status.success() {
        return Err(format!(
            "ngspice: exit status {}, see {}",
            status.code().map_or("none".to_string(), |c| c.to_string()),
            log_path.display()
        ));
    }
    Ok(text)
}

/// Runs `work` on every item, `jobs` at a time, and returns the results in the
/// items' order.
pub fn each<T: Sync, R: Send>(items: &[T], jobs: usize, work: impl Fn(&T) -> R + Sync) -> Vec<R> {
    let next = AtomicUsize::new(0);
    let results: Mutex<Vec<Option<R>>> = Mutex::new(items.iter().map(|_| None).collect());
    std::thread::scope(|scope| {
        for _ in 0..jobs.clamp(1, items.len().max(1)) {
            scope.spawn(|| loop {
                let index = next.fetch_add(1, Ordering::SeqCst);
                let Some(item) = items.get(index) else {
                    break;
                };
                let result = work(item);
                results.lock().unwrap_or_else(|e| e.into_inner())[index] = Some(result);
            });
        }
    });
    results
        .into_inner()
        .unwrap_or_else(|e| e.into_inner())
        .into_iter()
        .map(|result| result.expect("every item is taken by a worker"))
        .collect()
}

fn is_error(line: &str) -> bool {
    let line = line.trim().to_ascii_lowercase();
    line.starts_with("error")
        || line.contains("fatal error")
        || line.contains("simulation interrupted")
        || line.contains("could not find a valid modelname")
}

/// The value of a `name = value` line that ngspice's `print` wrote.
pub fn value(log: &str, name: &str) -> Result<f64, String> {
    let mut found = log.lines().filter_map(|line| {
        let (key, value) = line.split_once('=')?;
        (key.trim() == name).then(|| value.trim())
    });
    let text = found
        .next()
        .ok_or_else(|| format!("ngspice printed no value of {name}"))?;
    let value: f64 = text
        .parse()
        .map_err(|_| format!("ngspice printed `{name} = {text}`, which is not a number"))?;
    if !value.is_finite() {
        return Err(format!("ngspice printed `{name} = {text}`"));
    }
    Ok(value)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn each_keeps_the_order_of_its_items() {
        let items: Vec<u64> = (0..20).collect();
        for jobs in [1, 3, 50] {
            let squares = each(&items, jobs, |n| n * n);
            assert_eq!(squares, items.iter().map(|n| n * n).collect::<Vec<_>>());
        }
        assert!(each(&[] as &[u64], 4, |n| *n).is_empty());
    }

    #[test]
    fn values_are_read_by_name() {
        let log = "Circuit: * t\nc_da = 1.000000e-14\nc_db = 1.030000e-14\n";
        assert_eq!(value(log, "c_da").unwrap(), 1.0e-14);
        assert_eq!(value(log, "c_db").unwrap(), 1.03e-14);
        assert!(value(log, "c_d").is_err());
    }

    #[test]
    fn garbled_values_fail() {
        assert!(value("c_da = nan\n", "c_da").is_err());
        assert!(value("c_da = inf\n", "c_da").is_err());
        assert!(value("c_da = 1.0e-14x\n", "c_da").is_err());
        assert!(value("c_da =\n", "c_da").is_err());
    }

    #[test]
    fn error_lines_are_caught() {
        assert!(is_error("Error: unknown subckt: x1.x9 n1 n2 nosuchsub"));
        assert!(is_error("ERROR: fatal error in ngspice, exit(1)"));
        assert!(is_error("    Simulation interrupted due to error!"));
        assert!(!is_error(
            "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
        ));
    }
}
