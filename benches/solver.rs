// Own solver over ngspice

use std::path::{Path, PathBuf};
use std::process::ExitCode;
use std::time::Duration;

use olva::char::deck::Template;
use olva::prove::playback::{self, Set};
use olva::prove::{self, summarise};

/// The named families and every tenth seed-1 random net of the index, as the playback takes
/// them, without the driver's own cases.
fn nets(index: &Path) -> Result<Vec<PathBuf>, String> {
    let driver = index.with_file_name(playback::DRIVER_CASES);
    Ok(playback::cases(index)?
        .into_iter()
        .filter(|(path, set)| match set {
            Set::Named => !path.starts_with(&driver),
            Set::SeedOne => true,
            Set::SeedTwo => false,
        })
        .map(|(path, _)| path)
        .collect())
}

/// Time the own solver and ngspice on each net, one net after the other on one thread.
fn bench() -> Result<(), String> {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let template = Template::read(&root.join("decks/rc_net.sp"))?;
    let runs = root.join("target/bench-solver");
    let spefs = nets(&root.join("tests/cases/index.toml"))?;
    if spefs.is_empty() {
        return Err("no nets in tests/cases/index.toml".into());
    }
    println!(
        "{} nets: the named families and every tenth seed-1 random net, set-up counted on both sides",
        spefs.len()
    );

    println!(
        "{:<20} {:>6} {:>7} {:>10} {:>13} {:>8}",
        "net", "nodes", "points", "own (ms)", "ngspice (ms)", "ratio"
    );
    let mut own = Duration::ZERO;
    let mut ngspice = Duration::ZERO;
    let mut compared = Vec::new();
    for spef in &spefs {
        let stem = spef.file_stem().and_then(|s| s.to_str()).unwrap_or("net");
        let timing = prove::timed(spef, &template, &runs.join(stem))?;
        println!(
            "{:<20} {:>6} {:>7} {:>10.2} {:>13.1} {:>8.4}",
            timing.net,
            timing.nodes,
            timing.compared.len(),
            timing.own.as_secs_f64() * 1e3,
            timing.ngspice.as_secs_f64() * 1e3,
            timing.own.as_secs_f64() / timing.ngspice.as_secs_f64()
        );
        own += timing.own;
        ngspice += timing.ngspice;
        compared.extend(timing.compared);
    }

    // Both at the agreement of the sign-off bench
    let summary = summarise(&compared)?;
    println!(
        "{} nets, {} crossings; worst {:.3} of the bound ({})",
        spefs.len(),
        summary.count,
        summary.worst.share(),
        summary.worst.describe()
    );
    println!(
        "own solver over ngspice: {:.4} ({:.3} s over {:.2} s)",
        own.as_secs_f64() / ngspice.as_secs_f64(),
        own.as_secs_f64(),
        ngspice.as_secs_f64()
    );
    Ok(())
}

fn main() -> ExitCode {
    match bench() {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("solver bench: {error}");
            ExitCode::FAILURE
        }
    }
}
