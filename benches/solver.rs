// Own solver over ngspice

use std::path::PathBuf;
use std::process::ExitCode;
use std::time::Duration;

use olva::char::deck::Template;
use olva::prove::{self, summarise};

/// Time the own solver and ngspice on the named cases, one net after the other on one thread.
fn bench() -> Result<(), String> {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let template = Template::read(&root.join("decks/rc_net.sp"))?;
    let runs = root.join("target/bench-solver");
    let mut spefs: Vec<PathBuf> = std::fs::read_dir(root.join("tests/cases/nets"))
        .map_err(|e| format!("tests/cases/nets: {e}"))?
        .filter_map(|entry| entry.ok().map(|e| e.path()))
        .filter(|path| path.extension().is_some_and(|ext| ext == "spef"))
        .collect();
    spefs.sort();
    if spefs.is_empty() {
        return Err("no SPEF in tests/cases/nets".into());
    }

    println!(
        "{:<16} {:>7} {:>12} {:>12} {:>8}",
        "net", "points", "own (ms)", "ngspice (ms)", "ratio"
    );
    let mut own = Duration::ZERO;
    let mut ngspice = Duration::ZERO;
    let mut compared = Vec::new();
    for spef in &spefs {
        let stem = spef.file_stem().and_then(|s| s.to_str()).unwrap_or("net");
        let timing = prove::timed(spef, &template, &runs.join(stem))?;
        println!(
            "{:<16} {:>7} {:>12.1} {:>12.1} {:>8.3}",
            timing.net,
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
        "own solver over ngspice: {:.3} ({:.2} s over {:.2} s)",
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
