// olva command

use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Args, Parser, Subcommand};

use olva::char::{self, config, CellModel, Setup};
use olva::kit::Kit;
use olva::liberty;

#[derive(Parser)]
#[command(
    name = "olva",
    version,
    about = "Wire delays with the h-gamma metric, and the Liberty of their drivers"
)]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Characterise the cells of a sign-off configuration in ngspice and write their Liberty files
    Char(CharArgs),
    /// Check the list of unmet figures
    Pending {
        #[arg(default_value = "signoff/pending")]
        file: PathBuf,
    },
    /// Write the generated nets of tests/cases from the technology LEF, or check them
    Cases(CasesArgs),
}

#[derive(Args)]
struct CharArgs {
    /// Sign-off configuration that names the cells and corners
    #[arg(default_value = "signoff/olva_1v8.toml")]
    config: PathBuf,
    /// Characterise only this corner (repeatable)
    #[arg(long = "corner", value_name = "NAME")]
    corners: Vec<String>,
    /// Characterise only this cell (repeatable)
    #[arg(long = "cell", value_name = "NAME")]
    cells: Vec<String>,
    /// Folder of the written Liberty files
    #[arg(long, default_value = "build/lib")]
    out: PathBuf,
    /// Folder of the ngspice runs
    #[arg(long, default_value = "build/runs")]
    runs: PathBuf,
    /// Print the delay tables
    #[arg(long)]
    table: bool,
}

#[derive(Args)]
#[command(args_conflicts_with_subcommands = true)]
struct CasesArgs {
    #[command(subcommand)]
    action: Option<CasesAction>,
    /// Folder to write the cases to
    #[arg(long, default_value = "tests/cases")]
    out: PathBuf,
    /// Technology LEF (default: the kit's sky130_fd_sc_hd nominal one)
    #[arg(long)]
    lef: Option<PathBuf>,
}

#[derive(Subcommand)]
enum CasesAction {
    /// Recompute every resistor and capacitor of the cases from the technology LEF
    Check {
        /// Only these cases, by name
        cases: Vec<String>,
        /// Folder of the cases and their index
        #[arg(long, default_value = "tests/cases")]
        dir: PathBuf,
        /// Technology LEF (default: the kit's sky130_fd_sc_hd nominal one)
        #[arg(long)]
        lef: Option<PathBuf>,
    },
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    let result = match cli.command {
        Command::Char(args) => char_command(args),
        Command::Pending { file } => pending_command(&file),
        Command::Cases(args) => cases_command(args),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("olva: {message}");
            ExitCode::FAILURE
        }
    }
}

fn pending_command(path: &Path) -> Result<(), String> {
    let summary = olva::pending::check_file(path)?;
    println!("{}: {summary}", path.display());
    Ok(())
}

fn technology_lef(given: Option<PathBuf>) -> Result<PathBuf, String> {
    match given {
        Some(path) => Ok(path),
        None => Ok(Kit::from_env()?.tech_lef()),
    }
}

fn cases_command(args: CasesArgs) -> Result<(), String> {
    let Some(CasesAction::Check { cases, dir, lef }) = args.action else {
        let lef = technology_lef(args.lef)?;
        let made = olva::cases::generate(&lef, &args.out)?;
        println!(
            "olva cases: wrote {} cases ({} resistors, {} capacitors) to {}",
            made.cases,
            made.resistors,
            made.capacitors,
            args.out.display()
        );
        return Ok(());
    };

    let lef = technology_lef(lef)?;
    match olva::cases::check(&lef, &dir, &cases) {
        Ok(checked) => {
            println!(
                "olva cases check: {} cases, {} elements agree with {}",
                checked.cases,
                checked.elements,
                lef.display()
            );
            Ok(())
        }
        Err(faults) => {
            for fault in &faults {
                eprintln!("olva cases check: {fault}");
            }
            Err(format!(
                "{} differences from the technology LEF",
                faults.len()
            ))
        }
    }
}

/// Cells and corners that `signoff/pending` leaves out of a library.
fn left_out(library: &str) -> Result<Vec<String>, String> {
    match std::fs::read_to_string("signoff/pending") {
        Ok(text) => Ok(olva::pending::left_out(&text, library)),
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => Ok(Vec::new()),
        Err(e) => Err(format!("signoff/pending: {e}")),
    }
}

fn char_command(args: CharArgs) -> Result<(), String> {
    let root = std::env::current_dir().map_err(|e| e.to_string())?;
    let kit = Kit::from_env()?;
    let header = kit.header()?;
    let library = config::load(&args.config, &root, &kit)?;

    // Select cells and corners
    let pick =
        |wanted: &[String], name: &str| wanted.is_empty() || wanted.iter().any(|w| w == name);
    let corners: Vec<_> = library
        .corners
        .iter()
        .filter(|c| pick(&args.corners, &c.name))
        .cloned()
        .collect();
    let cells: Vec<_> = library
        .cells
        .iter()
        .filter(|c| pick(&args.cells, &c.name))
        .cloned()
        .collect();
    if let Some(wanted) = args
        .corners
        .iter()
        .find(|w| !corners.iter().any(|c| &&c.name == w))
    {
        return Err(format!("{}: no corner {wanted}", args.config.display()));
    }
    if let Some(wanted) = args
        .cells
        .iter()
        .find(|w| !cells.iter().any(|c| &&c.name == w))
    {
        return Err(format!("{}: no cell {wanted}", args.config.display()));
    }

    let setup = Setup {
        kit,
        header,
        decks: root.join("decks"),
        runs: root.join(&args.runs),
        workers: char::run::workers(),
    };
    eprintln!(
        "olva: characterising {} cells at {} corners on {} workers",
        cells.len(),
        corners.len(),
        setup.workers
    );
    let results = char::characterise(&setup, &library, &cells, &corners)?;

    // Write one library per corner, leaving out what signoff/pending lists
    std::fs::create_dir_all(&args.out).map_err(|e| format!("{}: {e}", args.out.display()))?;
    let omitted = left_out(&library.name)?;
    for (corner, models) in &results {
        if omitted.contains(&corner.name) {
            eprintln!(
                "olva: {} left out of {}: listed in signoff/pending",
                corner.name, library.name
            );
            continue;
        }
        let kept: Vec<CellModel> = models
            .iter()
            .filter(|m| {
                let gone = omitted.contains(&format!("{}/{}", m.name, corner.name));
                if gone {
                    eprintln!(
                        "olva: {} left out of {} at {}: listed in signoff/pending",
                        m.name, library.name, corner.name
                    );
                }
                !gone
            })
            .cloned()
            .collect();
        let name = liberty::library_name(&library.name, corner);
        let provenance = vec![
            format!(
                "{name}: written by olva char {} from {}.",
                env!("CARGO_PKG_VERSION"),
                args.config.display()
            ),
            format!(
                "Run: olva char {} --out {}, ngspice decks in {}/{}/{}.",
                args.config.display(),
                args.out.display(),
                args.runs.display(),
                library.name,
                corner.name
            ),
            format!(
                "Models: sky130 libs.tech/combined, section {}.",
                corner.process
            ),
            "Units, thresholds and slew derate: sky130_fd_sc_hd tt_025C_1v80 Liberty header."
                .to_string(),
        ];
        let text = liberty::write(&name, &setup.header, corner, &kept, &provenance)?;
        let path = args.out.join(format!("{name}.lib"));
        std::fs::write(&path, text).map_err(|e| format!("{}: {e}", path.display()))?;
        eprintln!("olva: wrote {} ({} cells)", path.display(), kept.len());
    }

    if args.table {
        for (corner, models) in &results {
            for model in models {
                print_table(model, corner);
            }
        }
    }
    Ok(())
}

fn print_table(model: &CellModel, corner: &config::Corner) {
    for (title, table) in [
        ("cell_rise", &model.cell_rise),
        ("cell_fall", &model.cell_fall),
    ] {
        println!(
            "\n{} at {}: {title} (ps), input slew down, load across",
            model.name, corner.name
        );
        print!("{:>10}", "slew\\fF");
        for load in &model.loads {
            print!("{:>9.1}", load * 1e15);
        }
        println!();
        for (slew, row) in model.slews.iter().zip(table) {
            print!("{:>10.0}", slew * 1e12);
            for value in row {
                print!("{:>9.1}", value * 1e12);
            }
            println!();
        }
    }
}
