// Generated test nets

pub mod check;
pub mod families;
pub mod lef;
pub mod route;
pub mod write;

use std::path::Path;

use lef::Technology;

/// Counts of what `generate` wrote.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Generated {
    pub cases: usize,
    pub resistors: usize,
    pub capacitors: usize,
}

/// Counts of what `check` recomputed.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Checked {
    pub cases: usize,
    pub elements: usize,
}

/// Folders under the cases folder that `generate` owns.
pub const FOLDERS: [&str; 2] = ["nets", "random"];

fn generated_file(name: &str) -> bool {
    name.ends_with(".spef") || name.ends_with(".src.toml")
}

/// Write every case, its sidecar and the index under `out`, from the technology LEF at `lef`.
pub fn generate(lef: &Path, out: &Path) -> Result<Generated, String> {
    let technology = Technology::read(lef)?;
    let cases = families::all(&technology);

    // Clear the files of an earlier run, so that a renamed case leaves nothing behind
    for folder in FOLDERS {
        let path = out.join(folder);
        std::fs::create_dir_all(&path).map_err(|e| format!("{}: {e}", path.display()))?;
        let entries = std::fs::read_dir(&path).map_err(|e| format!("{}: {e}", path.display()))?;
        for entry in entries {
            let entry = entry.map_err(|e| format!("{}: {e}", path.display()))?;
            if generated_file(&entry.file_name().to_string_lossy()) {
                std::fs::remove_file(entry.path())
                    .map_err(|e| format!("{}: {e}", entry.path().display()))?;
            }
        }
    }

    // Write each case and its sidecar
    let mut made = Generated::default();
    for case in &cases {
        let (spef, sidecar) = write::paths(case);
        for (path, text) in [
            (out.join(spef), write::spef(case)),
            (out.join(sidecar), write::sidecar(case)),
        ] {
            std::fs::write(&path, text).map_err(|e| format!("{}: {e}", path.display()))?;
        }
        made.cases += 1;
        made.resistors += case.net.resistors.len();
        made.capacitors += case.net.capacitors.len();
    }

    let path = out.join("index.toml");
    std::fs::write(&path, write::index(&cases)).map_err(|e| format!("{}: {e}", path.display()))?;
    Ok(made)
}

pub use check::listed;

/// Recompute every element of the cases in `dir` (or only those named) from the LEF.
pub fn check(lef: &Path, dir: &Path, only: &[String]) -> Result<Checked, Vec<String>> {
    check::run(lef, dir, only)
}
