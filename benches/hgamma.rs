// h-gamma over Elmore per node

use std::path::PathBuf;
use std::process::ExitCode;

use olva::kit::Kit;
use olva::prove::study::{self, Library};
use olva::report::Thresholds;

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
