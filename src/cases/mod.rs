// Generated test nets

use std::path::Path;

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

/// Write every case, its sidecar and the index under `out`, from the technology LEF at `lef`.
pub fn generate(lef: &Path, out: &Path) -> Result<Generated, String> {
    let _ = (lef, out);
    Err("olva cases is not built yet".into())
}

/// Recompute every element of the cases in `dir` (or only those named) from the LEF.
pub fn check(lef: &Path, dir: &Path, only: &[String]) -> Result<Checked, Vec<String>> {
    let _ = (lef, dir, only);
    Err(vec!["olva cases check is not built yet".into()])
}
