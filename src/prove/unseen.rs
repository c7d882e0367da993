// Validated region on unseen points

use std::path::{Path, PathBuf};

use rayon::prelude::*;

use super::study::{self, Library, NetCopy, STANDARD};
use super::{figures, summarise, Compared};
use crate::region;
use crate::report::Thresholds;

/// Extra l values past the dense sweep's end of 20.
pub const BEYOND: [f64; 2] = [50.0, 200.0];

/// The l values of the check: the geometric midpoints of the dense sweep, and 50 and 200.
pub fn l_values() -> Vec<f64> {
    let swept = study::dense_ramps();
    let mut values: Vec<f64> = swept
        .windows(2)
        .map(|pair| (pair[0] * pair[1]).sqrt())
        .collect();
    values.extend(BEYOND);
    values
}

/// Whether a net is one of the seed-2 random cases.
pub fn seed_two(name: &str) -> bool {
    name.starts_with("random_tree_s2_") || name.starts_with("random_mesh_s2_")
}

/// SPEF files of the seed-2 cases that an index lists.
pub fn seed_two_cases(index: &Path) -> Result<Vec<PathBuf>, String> {
    Ok(super::indexed(index)?
        .into_iter()
        .filter(|path| {
            path.file_stem()
                .and_then(|s| s.to_str())
                .is_some_and(seed_two)
        })
        .collect())
}

/// Hold h-gamma to 5% or 2 ps at every in-region sink of the nets, as read and scaled.
pub fn run(
    spefs: &[PathBuf],
    library: &Path,
    thresholds: &Thresholds,
) -> Result<Vec<String>, Vec<String>> {
    let one = |reason: String| vec![reason];
    if spefs.is_empty() {
        return Err(one("no nets to check".into()));
    }
    let library = Library::read(library).map_err(one)?;
    let libraries = [library];
    let copies = [NetCopy::AsRead, NetCopy::Resistance, NetCopy::Capacitance];
    let multiples = l_values();
    eprintln!(
        "olva prove unseen: {} nets, {} copies each, {} values of l",
        spefs.len(),
        copies.len(),
        multiples.len()
    );

    // Measure every copy of every net, one task each
    let cases: Vec<Result<study::Case, String>> = spefs
        .par_iter()
        .map(|path| study::read_case(path, &libraries))
        .collect();
    let mut failures: Vec<String> = cases
        .iter()
        .filter_map(|c| c.as_ref().err().cloned())
        .collect();
    let cases: Vec<study::Case> = cases.into_iter().filter_map(Result::ok).collect();
    let jobs: Vec<(usize, usize)> = (0..cases.len())
        .flat_map(|case| (0..copies.len()).map(move |copy| (case, copy)))
        .collect();
    let measured: Vec<Result<Vec<study::Sample>, String>> = jobs
        .par_iter()
        .map(|&(case, copy)| {
            let case = &cases[case];
            study::measure(
                &case.net,
                &case.loads[0],
                &copies,
                copy,
                &multiples,
                thresholds,
            )
        })
        .collect();
    let mut samples = Vec::new();
    for result in measured {
        match result {
            Ok(found) => samples.extend(found),
            Err(reason) => failures.push(reason),
        }
    }
    if !failures.is_empty() {
        return Err(failures);
    }

    // Hold the points inside the region
    let held: Vec<&study::Sample> = samples
        .iter()
        .filter(|sample| region::inside(sample.k, sample.l))
        .collect();
    let compared: Vec<Compared> = held
        .iter()
        .flat_map(|sample| sample.compared(&copies, STANDARD))
        .collect();
    let summary = summarise(&compared).map_err(|e| one(format!("in-region points: {e}")))?;
    let misses = compared.iter().filter(|point| point.share() > 1.0).count();
    let mut lines = vec![
        format!("nets = {}", cases.len()),
        format!("copies = {}", copies.len()),
        format!("l_values = {}", multiples.len()),
        format!("points = {}", samples.len()),
        format!("in_region_points = {}", held.len()),
        format!("bound_pct = {}", STANDARD.relative * 100.0),
        format!("bound_ps = {}", STANDARD.floor * 1e12),
    ];
    lines.extend(figures("", "figures", &summary));
    lines.push(format!("misses = {misses}"));
    for point in compared.iter().filter(|point| point.share() > 1.0).take(20) {
        lines.push(format!("# miss: {}", point.describe()));
    }
    Ok(lines)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn l_values_miss_every_value_of_the_sweep() {
        let values = l_values();
        let swept = study::dense_ramps();
        assert_eq!(values.len(), swept.len() - 1 + BEYOND.len());
        for value in &values {
            assert!(
                swept.iter().all(|s| (s / value - 1.0).abs() > 1e-3),
                "{value} was swept"
            );
        }
        assert!(values.windows(2).all(|pair| pair[0] < pair[1]));
        assert!(seed_two("random_mesh_s2_100") && !seed_two("random_mesh_s1_100"));
    }

    #[test]
    fn the_index_holds_a_hundred_trees_and_a_hundred_meshes_of_seed_two() {
        let index = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/index.toml");
        let cases = seed_two_cases(&index).unwrap();
        let named = |prefix: &str| {
            cases
                .iter()
                .filter(|path| path.to_string_lossy().contains(prefix))
                .count()
        };
        assert_eq!(
            (named("random_tree_s2_"), named("random_mesh_s2_")),
            (100, 100)
        );
    }
}
