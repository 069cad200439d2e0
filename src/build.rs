use std::fs;
use std::path::{Path, PathBuf};

use crate::cell::Cell;
use crate::params::{read_cell, CellSpec, Error};

/// Where the three views of a cell go under a build folder.
pub fn view_paths(out: &Path, name: &str) -> [PathBuf; 3] {
    [
        out.join("gds").join(format!("{name}.gds")),
        out.join("spice").join(format!("{name}.spice")),
        out.join("lef").join(format!("{name}.lef")),
    ]
}

/// Reads one parameter file and writes its GDS, SPICE and LEF, returning the checked
/// parameters and the drawn cell. On any error the cell's views, old or new, are
/// removed, so no partial set is left behind.
pub fn build_file(path: &Path, out: &Path) -> Result<(CellSpec, Cell), Error> {
    let file = path.display().to_string();
    let name = path
        .file_stem()
        .and_then(|s| s.to_str())
        .unwrap_or_default()
        .to_string();
    let result = read_cell(path).and_then(|spec| {
        let cell = spec.draw();
        let problems = cell.problems();
        if !problems.is_empty() {
            return Err(Error {
                file: file.clone(),
                field: "layout".to_string(),
                message: problems.join("; "),
            });
        }
        write_views(&cell, out).map_err(|message| Error {
            file: file.clone(),
            field: "views".to_string(),
            message,
        })?;
        Ok((spec, cell))
    });
    if result.is_err() && !name.is_empty() {
        for view in view_paths(out, &name) {
            let _ = fs::remove_file(&view);
            let _ = fs::remove_file(temporary(&view));
        }
    }
    result
}

fn temporary(path: &Path) -> PathBuf {
    let mut name = path.as_os_str().to_owned();
    name.push(".part");
    PathBuf::from(name)
}

fn write_views(cell: &Cell, out: &Path) -> Result<(), String> {
    let paths = view_paths(out, &cell.name);
    for path in &paths {
        if let Some(folder) = path.parent() {
            fs::create_dir_all(folder).map_err(|e| format!("{}: {e}", folder.display()))?;
        }
    }
    let [gds, spice, lef] = &paths;
    cell.to_gds()
        .save(temporary(gds))
        .map_err(|e| format!("{}: {e:?}", gds.display()))?;
    fs::write(temporary(spice), cell.to_spice())
        .map_err(|e| format!("{}: {e}", spice.display()))?;
    let text = cell
        .lef_text()
        .map_err(|e| format!("{}: {e}", lef.display()))?;
    fs::write(temporary(lef), text).map_err(|e| format!("{}: {e}", lef.display()))?;
    for path in &paths {
        fs::rename(temporary(path), path).map_err(|e| format!("{}: {e}", path.display()))?;
    }
    Ok(())
}
