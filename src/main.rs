// olva command

use std::path::{Path, PathBuf};
use std::process::ExitCode;

use olva::char::{self, config, CellModel, Setup};
use olva::kit::Kit;
use olva::liberty;

const USAGE: &str = "\
usage:
  olva char [CONFIG] [--corner NAME]... [--cell NAME]... [--out DIR] [--runs DIR] [--table]
      characterise the library of CONFIG (default signoff/olva_1v8.toml) and write
      DIR/LIBRARY__CORNER.lib (default DIR build/lib)
  olva pending [FILE]
      check the list of unmet figures (default signoff/pending)";

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let result = match args.first().map(String::as_str) {
        Some("char") => char_command(&args[1..]),
        Some("pending") => pending_command(&args[1..]),
        _ => Err(USAGE.to_string()),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("olva: {message}");
            ExitCode::FAILURE
        }
    }
}

fn pending_command(args: &[String]) -> Result<(), String> {
    let path = args
        .first()
        .map(String::as_str)
        .unwrap_or("signoff/pending");
    let summary = olva::pending::check_file(Path::new(path))?;
    println!("{path}: {summary}");
    Ok(())
}

struct CharArgs {
    config: PathBuf,
    corners: Vec<String>,
    cells: Vec<String>,
    out: PathBuf,
    runs: PathBuf,
    table: bool,
}

fn parse_char_args(args: &[String]) -> Result<CharArgs, String> {
    let mut parsed = CharArgs {
        config: PathBuf::from("signoff/olva_1v8.toml"),
        corners: Vec::new(),
        cells: Vec::new(),
        out: PathBuf::from("build/lib"),
        runs: PathBuf::from("build/runs"),
        table: false,
    };
    let mut words = args.iter();
    while let Some(word) = words.next() {
        let mut value = || {
            words
                .next()
                .cloned()
                .ok_or_else(|| format!("{word} needs a value\n{USAGE}"))
        };
        match word.as_str() {
            "--corner" => parsed.corners.push(value()?),
            "--cell" => parsed.cells.push(value()?),
            "--out" => parsed.out = PathBuf::from(value()?),
            "--runs" => parsed.runs = PathBuf::from(value()?),
            "--table" => parsed.table = true,
            other if !other.starts_with('-') => parsed.config = PathBuf::from(other),
            other => return Err(format!("unknown option {other}\n{USAGE}")),
        }
    }
    Ok(parsed)
}

/// Cells and corners that `signoff/pending` leaves out of a library.
fn left_out(library: &str) -> Result<Vec<String>, String> {
    match std::fs::read_to_string("signoff/pending") {
        Ok(text) => Ok(olva::pending::left_out(&text, library)),
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => Ok(Vec::new()),
        Err(e) => Err(format!("signoff/pending: {e}")),
    }
}

fn char_command(args: &[String]) -> Result<(), String> {
    let args = parse_char_args(args)?;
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
