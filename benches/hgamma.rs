// h-gamma over Elmore per node

use std::path::PathBuf;
use std::process::ExitCode;
use std::time::{Duration, Instant};

use olva::kit::Kit;
use olva::prove::study::{self, Library};
use olva::report::Thresholds;
use olva::timing::{self, EngineChoice, Model, Options};

/// Input slews of the default-mode timing, 0 for a step.
const SLEWS: [f64; 4] = [0.0, 20e-12, 100e-12, 500e-12];

/// Time every net in one model at one input, best of some passes; returns the nets on the exact route.
fn pass(
    cases: &[study::Case],
    options: &Options,
    model: Model,
    passes: usize,
) -> Result<(Duration, usize), String> {
    let mut best = Duration::MAX;
    let mut exact = 0;
    for _ in 0..passes {
        let start = Instant::now();
        exact = 0;
        for case in cases {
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

    // Default mode over h-gamma alone, per net, at each input slew
    let header = Kit::from_env()?.header()?;
    println!(
        "{:>10} {:>14} {:>14} {:>8} {:>12}",
        "slew (ps)", "hgamma (us)", "auto (us)", "ratio", "exact nets"
    );
    for slew in SLEWS {
        let options = Options {
            tr: header.ramp_time(slew, true),
            rd: None,
            engine: EngineChoice::Auto,
            thresholds,
            reference: false,
        };
        // Take one pass of the default mode, which lasts seconds
        let (hgamma, _) = pass(&cases, &options, Model::Hgamma, 3)?;
        let (auto, exact) = pass(&cases, &options, Model::Auto, 1)?;
        let per_net = |time: Duration| time.as_secs_f64() * 1e6 / cases.len() as f64;
        println!(
            "{:>10.1} {:>14.2} {:>14.2} {:>8.2} {:>7} ({:.1}%)",
            slew * 1e12,
            per_net(hgamma),
            per_net(auto),
            auto.as_secs_f64() / hgamma.as_secs_f64(),
            exact,
            100.0 * exact as f64 / cases.len() as f64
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
