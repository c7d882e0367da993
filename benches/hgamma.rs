// h-gamma over Elmore per node

use std::path::PathBuf;
use std::process::ExitCode;
use std::time::{Duration, Instant};

use olva::kit::Kit;
use olva::moments;
use olva::prove::study::{self, Library};
use olva::report::Thresholds;
use olva::timing::{self, EngineChoice, Model, Options};

/// Passes of each timing, of which the fastest is kept.
const PASSES: usize = 3;

/// Ramps of the study, as multiples of the slowest sink's Elmore delay, after the step.
const INPUTS: [Option<f64>; 4] = [None, Some(0.2), Some(1.0), Some(5.0)];

/// Time every net in one model, each under its own input, best of some passes; returns the
/// nets that took the exact route.
fn pass(
    cases: &[(&study::Case, Options)],
    model: Model,
    passes: usize,
) -> Result<(Duration, usize), String> {
    let mut best = Duration::MAX;
    let mut exact = 0;
    for _ in 0..passes {
        let start = Instant::now();
        exact = 0;
        for (case, options) in cases {
            let report = timing::time(&case.net, &case.loads[0], options, model)?;
            exact += usize::from(report.exact());
            std::hint::black_box(&report);
        }
        best = best.min(start.elapsed());
    }
    Ok((best, exact))
}

/// Time h-gamma and Elmore on the study's nets as read, one thread.
fn bench() -> Result<(), String> {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let thresholds = Thresholds::from_header(&Kit::from_env()?.header()?)?;
    let library = Library::read(&root.join("lib/olva_1v8__tt_025C_1v80.lib"))?;
    let spefs = study::study_cases(&root.join("tests/cases/index.toml"))?;
    let libraries = [library];
    let cases = spefs
        .iter()
        .map(|path| study::read_case(path, &libraries))
        .collect::<Result<Vec<_>, String>>()?;
    println!("{} nets of the h-gamma study, as read", cases.len());
    for line in study::timing(&cases, &thresholds)?.lines() {
        println!("{line}");
    }

    // Exact route over h-gamma per node, at a step and at each ramp of the study
    let nodes: usize = cases.iter().map(|case| case.net.nodes.len()).sum();
    println!(
        "{:>8} {:>16} {:>16} {:>8} {:>16} {:>12}",
        "input", "hgamma (us/node)", "exact (us/node)", "ratio", "auto (us/node)", "exact nets"
    );
    for input in INPUTS {
        let driven = cases
            .iter()
            .map(|case| {
                let loads = &case.loads[0];
                let network = case.net.network(loads);
                let elmore = moments::elmore(&network, None)?;
                let slowest = case
                    .net
                    .sinks()
                    .map(|pin| elmore[pin.node])
                    .fold(0.0, f64::max);
                let options = Options {
                    tr: input.map_or(0.0, |multiple| multiple * slowest),
                    rd: None,
                    engine: EngineChoice::Auto,
                    thresholds,
                    reference: false,
                };
                Ok((case, options))
            })
            .collect::<Result<Vec<_>, String>>()?;

        // Take the best of three passes, as one pass moves by up to a third with the machine's load
        let (hgamma, _) = pass(&driven, Model::Hgamma, PASSES)?;
        let (exact, _) = pass(&driven, Model::Exact, PASSES)?;
        let (auto, taken) = pass(&driven, Model::Auto, PASSES)?;
        let per_node = |time: Duration| time.as_secs_f64() * 1e6 / nodes as f64;
        let label = match input {
            None => "step".to_string(),
            Some(multiple) => format!("ramp{multiple}"),
        };
        println!(
            "{:>8} {:>16.3} {:>16.3} {:>8.2} {:>16.3} {:>7} ({:.1}%)",
            label,
            per_node(hgamma),
            per_node(exact),
            exact.as_secs_f64() / hgamma.as_secs_f64(),
            per_node(auto),
            taken,
            100.0 * taken as f64 / cases.len() as f64
        );
    }
    Ok(())
}

fn main() -> ExitCode {
    match bench() {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("hgamma bench: {error}");
            ExitCode::FAILURE
        }
    }
}
