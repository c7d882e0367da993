// olva command

use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Args, Parser, Subcommand};

use olva::char::{self, config, CellModel, Setup};
use olva::kit::Kit;
use olva::liberty;
use olva::report;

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
    /// Print the delay and slew of every pin of SPEF nets, and write the per-node report
    Net(NetArgs),
    /// Print the figures of the h-gamma tables that the build of this binary solved and checked
    Tables,
    /// Hold a part of OLVA against ngspice and print its figures for sign-off
    Prove {
        #[command(subcommand)]
        part: ProvePart,
    },
}

#[derive(Subcommand)]
enum ProvePart {
    /// The own transient solver against ngspice RC-only decks, on the nets and on C-scaled copies
    Solver {
        /// SPEF files of one net each (default: every case in tests/cases/index.toml)
        spef: Vec<PathBuf>,
        /// RC-only deck template
        #[arg(long, default_value = "decks/rc_net.sp")]
        template: PathBuf,
        /// Folder of the ngspice runs, emptied first
        #[arg(long, default_value = "build/prove/solver")]
        runs: PathBuf,
    },
    /// The h-gamma accuracy classes against the own solver, with the Elmore and dominant-pole baselines
    Study {
        /// SPEF files of one net each (default: the named families and seed-1 random nets of tests/cases/index.toml)
        spef: Vec<PathBuf>,
        /// Liberty files that give the sink loads and the drivers' resistances; the first loads the wire-only copies
        #[arg(
            long = "lib",
            value_name = "LIBERTY",
            default_values = ["lib/olva_1v8__tt_025C_1v80.lib", "lib/olva_1v8__tt_025C_1v20.lib"]
        )]
        libs: Vec<PathBuf>,
        /// The list of unmet figures, whose olva:miss: rows name the misses of each class
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
        /// Folder of the error files errors.csv and dense.csv, and of misses.txt
        #[arg(long, default_value = "build/study")]
        out: PathBuf,
        /// Also sweep l densely (a step and 40 ramps from 0.05 to 20 Elmore delays) into dense.csv
        #[arg(long)]
        dense: bool,
    },
    /// The driver model played back in ngspice against the transistor netlist, on lumped loads
    /// and on the nets, with the models and netlist of signoff where it sets $SIGNOFF_HEADER
    Driver {
        /// Driver cell
        #[arg(long)]
        cell: String,
        /// Corner (default: $SIGNOFF_CORNER)
        #[arg(long)]
        corner: Option<String>,
        /// Sign-off configuration of the cell's library
        #[arg(long, default_value = "signoff/olva_1v8.toml")]
        config: PathBuf,
        /// Folder of the built Liberty and model files
        #[arg(long, default_value = "build/lib")]
        lib: PathBuf,
        #[arg(long, value_enum, default_value = "all")]
        part: PlaybackPart,
        /// The list of unmet figures, whose olva:miss:driver/ rows name the nets' misses
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
        /// Index of the cases, beside the folder `driver` of the driver's own cases
        #[arg(long, default_value = "tests/cases/index.toml")]
        index: PathBuf,
        /// Folder of the runs and of misses.txt (default: build/prove/driver/CELL__CORNER)
        #[arg(long)]
        out: Option<PathBuf>,
    },
    /// Every cell's slowest output slew within max_capacitance against the slews that the
    /// tables cover, and the Liberty's extrapolated lookup against ngspice at the library's
    /// slowest output slew and 1.5 ns, on the tables' lightest load and 5 fF
    Slews {
        /// Corner (default: $SIGNOFF_CORNER)
        #[arg(long)]
        corner: Option<String>,
        /// Sign-off configuration of the library
        #[arg(long, default_value = "signoff/olva_1v8.toml")]
        config: PathBuf,
        /// Folder of the built Liberty files
        #[arg(long, default_value = "build/lib")]
        lib: PathBuf,
        /// Folder of the runs, emptied first (default: build/prove/slews/CORNER)
        #[arg(long)]
        out: Option<PathBuf>,
    },
    /// h-gamma at the in-region sinks of the seed-2 nets and their R and C copies, at l values the study did not sweep
    Unseen {
        /// SPEF files of one net each (default: the seed-2 random nets of tests/cases/index.toml)
        spef: Vec<PathBuf>,
        /// Liberty that gives the sink loads
        #[arg(long = "lib", default_value = "lib/olva_1v8__tt_025C_1v80.lib")]
        lib: PathBuf,
    },
    /// The validated region of h-gamma, from the study's dense sweep of the seed-1 cases, written as Rust
    Region {
        /// Dense CSV of olva prove study --dense
        #[arg(default_value = "build/study/dense.csv")]
        csv: PathBuf,
        /// Rust source to write
        #[arg(long, default_value = "src/validity.rs")]
        out: PathBuf,
    },
}

/// What `olva prove driver` plays back.
#[derive(Clone, Copy, Debug, PartialEq, Eq, clap::ValueEnum)]
enum PlaybackPart {
    /// Lumped loads at the centre of every grid interval, and the nets
    All,
    /// Lumped loads only
    Lumped,
    /// The nets only
    Nets,
}

#[derive(Args)]
struct NetArgs {
    /// SPEF files, read net by net
    #[arg(required = true, value_name = "SPEF")]
    spef: Vec<PathBuf>,
    /// Liberty of the corner being run, which gives each sink's load through its *D cell
    #[arg(long)]
    lib: PathBuf,
    /// Drive every net with this cell's ramp-plus-resistance source, from the model file beside the Liberty
    #[arg(long, requires = "edge", conflicts_with = "rd")]
    driver: Option<String>,
    /// Output edge of the driver
    #[arg(long, value_enum, requires = "driver")]
    edge: Option<olva::driver::Edge>,
    /// Input slew between the kit's slew thresholds, with its unit (50ps, 50 ps, 5e-11s), or 0 for a step
    #[arg(long, value_parser = parse_slew, allow_hyphen_values = true)]
    slew: f64,
    /// Load of every output port without *L (10fF), or of one port (PORT=10fF), as set_load gives it
    #[arg(
        long = "port-load",
        value_name = "[PORT=]CAP",
        value_parser = parse_port_load,
        allow_hyphen_values = true
    )]
    port_loads: Vec<PortLoad>,
    /// Time only this net, by its SPEF name (repeatable)
    #[arg(long = "net", value_name = "NAME")]
    nets: Vec<String>,
    /// One more threshold for the crossing columns, as a share of the swing (the kit header's are always there)
    #[arg(long, value_parser = parse_alpha)]
    alpha: Option<f64>,
    /// Driver resistance in ohms between an ideal source and the driver pin (default: the driver pin is the source)
    #[arg(long)]
    rd: Option<f64>,
    /// Moment engine
    #[arg(long, value_enum, default_value = "auto")]
    engine: report::EngineChoice,
    /// Delay model: h-gamma inside its validated region and the own solver on nets with a sink outside it, or h-gamma everywhere
    #[arg(long, value_enum, default_value = "auto")]
    model: olva::timing::Model,
    /// Pin table on stdout: aligned text once every net is timed, or CSV net by net
    #[arg(long, value_enum, default_value = "text")]
    format: report::Format,
    /// Per-node CSV report to write, one row for each node and threshold
    #[arg(long)]
    out: Option<PathBuf>,
    /// Add the own transient solver's crossings for the step, the input and ramps of 0.2, 1 and 5 Elmore delays
    #[arg(long)]
    reference: bool,
}

/// One `--port-load` value.
#[derive(Clone, Debug)]
struct PortLoad {
    port: Option<String>,
    farads: f64,
}

fn parse_slew(text: &str) -> Result<f64, String> {
    olva::units::quantity(text, "s", "slew")
}

fn parse_port_load(text: &str) -> Result<PortLoad, String> {
    let (port, value) = match text.split_once('=') {
        Some((port, value)) if !port.trim().is_empty() => (Some(port.trim().to_string()), value),
        Some(_) => return Err(format!("'{text}' names no port before '='")),
        None => (None, text),
    };
    let farads = olva::units::quantity(value, "F", "capacitance")?;
    Ok(PortLoad { port, farads })
}

fn parse_alpha(text: &str) -> Result<f64, String> {
    match text.parse::<f64>() {
        Ok(alpha) if alpha > 0.0 && alpha < 1.0 => Ok(alpha),
        _ => Err(format!(
            "'{text}' is not a share of the swing between 0 and 1"
        )),
    }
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
        Command::Prove { part } => prove_command(part),
        Command::Tables => tables_command(),
        Command::Net(args) => match net_command(args) {
            // Refused nets, unread files and failed crossings exit with status 2
            Ok(run) if run.complete() => Ok(()),
            Ok(_) => return ExitCode::from(2),
            Err(message) => {
                eprintln!("olva: {message}");
                return ExitCode::from(2);
            }
        },
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("olva: {message}");
            ExitCode::FAILURE
        }
    }
}

fn tables_command() -> Result<(), String> {
    let figures = olva::tables::build_figures()?;
    println!(
        "{:<6} {:>9} {:>8} {:>8} {:>8} {:>8} {:>12}  worst at",
        "table", "threshold", "points", "checks", "flagged", "cells", "worst check"
    );
    for table in &figures.tables {
        println!(
            "{:<6} {:>8}% {:>8} {:>8} {:>8} {:>8} {:>12.3e}  {}",
            table.table,
            table.alpha * 100.0,
            table.points,
            table.checks,
            table.flagged,
            table.cells,
            table.worst,
            table.worst_at
        );
    }
    println!(
        "The tables take {} bytes in this binary, and its build solved and checked them in {:.1} s.",
        figures.bytes, figures.seconds
    );
    println!(
        "A check compares interpolation with the direct solve at the centre of a cell and the middle of each edge. \
A cell with a check more than 0.05% off is flagged, and its nodes take the direct route, so the worst check reaches no crossing."
    );
    Ok(())
}

/// Print a bench's figure lines, or every failure and an error.
fn print_figures(part: &str, result: Result<Vec<String>, Vec<String>>) -> Result<(), String> {
    match result {
        Ok(lines) => {
            for line in lines {
                println!("{line}");
            }
            Ok(())
        }
        Err(failures) => {
            for failure in &failures {
                eprintln!("olva prove {part}: {failure}");
            }
            Err(format!("prove {part}: {} failures", failures.len()))
        }
    }
}

fn prove_command(part: ProvePart) -> Result<(), String> {
    match part {
        ProvePart::Study {
            spef,
            libs,
            pending,
            out,
            dense,
        } => {
            let whole = spef.is_empty();
            let spefs = if whole {
                olva::prove::study::study_cases(Path::new("tests/cases/index.toml"))?
            } else {
                spef
            };
            let header = Kit::from_env()?.header()?;
            let setup = olva::prove::study::Setup {
                spefs,
                libraries: libs,
                pending,
                out,
                whole,
                dense,
                thresholds: report::Thresholds::from_header(&header)?,
            };
            print_figures("study", olva::prove::study::run(&setup))
        }
        ProvePart::Driver {
            cell,
            corner,
            config,
            lib,
            part,
            pending,
            index,
            out,
        } => {
            let corner = match corner.or_else(|| std::env::var("SIGNOFF_CORNER").ok()) {
                Some(corner) => corner,
                None => {
                    return Err(
                        "give --corner, or run under signoff, which sets $SIGNOFF_CORNER".into(),
                    )
                }
            };
            let kit = Kit::from_env()?;
            let library = config::load(&config, Path::new("."), &kit)?;
            let found = library.cells.iter().find(|c| c.name == cell);
            let cell_entry =
                found.ok_or_else(|| format!("{}: no cell {cell}", config.display()))?;
            let corner_entry = library
                .corners
                .iter()
                .find(|c| c.name == corner)
                .ok_or_else(|| format!("{}: no corner {corner}", config.display()))?;

            // Take signoff's header and netlist when it runs the bench
            let signoff = (
                std::env::var_os("SIGNOFF_HEADER"),
                std::env::var_os("SIGNOFF_NETLIST"),
            );
            let (models, netlist) = match signoff {
                (Some(header), Some(netlist)) => (
                    olva::prove::driver::Models::Header(PathBuf::from(header)),
                    PathBuf::from(netlist),
                ),
                (None, None) => (
                    olva::prove::driver::Models::Library {
                        path: kit.models(),
                        section: corner_entry.process.clone(),
                    },
                    std::fs::canonicalize(&cell_entry.netlist)
                        .map_err(|e| format!("{}: {e}", cell_entry.netlist.display()))?,
                ),
                _ => return Err("$SIGNOFF_HEADER and $SIGNOFF_NETLIST must be set together".into()),
            };
            let stem = format!("{}__{corner}", library.name);
            let bench = olva::prove::playback::Bench {
                library: &library,
                cell: cell_entry,
                corner: corner_entry,
                models,
                netlist,
                liberty: lib.join(format!("{stem}.lib")),
                model: lib.join(format!("{stem}.driver.toml")),
                template: PathBuf::from("decks").join(olva::prove::driver::DECK),
                index,
                pending,
                out: out.unwrap_or_else(|| {
                    PathBuf::from("build/prove/driver").join(format!("{cell}__{corner}"))
                }),
                lumped: part != PlaybackPart::Nets,
                nets: part != PlaybackPart::Lumped,
                workers: char::run::workers(),
            };
            print_figures("driver", olva::prove::playback::run(&bench))
        }
        ProvePart::Slews {
            corner,
            config,
            lib,
            out,
        } => {
            let corner = match corner.or_else(|| std::env::var("SIGNOFF_CORNER").ok()) {
                Some(corner) => corner,
                None => {
                    return Err(
                        "give --corner, or run under signoff, which sets $SIGNOFF_CORNER".into(),
                    )
                }
            };
            let kit = Kit::from_env()?;
            let library = config::load(&config, Path::new("."), &kit)?;
            let corner_entry = library
                .corners
                .iter()
                .find(|c| c.name == corner)
                .ok_or_else(|| format!("{}: no corner {corner}", config.display()))?;

            // Take signoff's model header when it runs the bench
            let models = match std::env::var_os("SIGNOFF_HEADER") {
                Some(header) => olva::prove::driver::Models::Header(
                    std::fs::canonicalize(&header)
                        .map_err(|e| format!("{}: {e}", Path::new(&header).display()))?,
                ),
                None => olva::prove::driver::Models::Library {
                    path: kit.models(),
                    section: corner_entry.process.clone(),
                },
            };
            let bench = olva::prove::slews::Bench {
                library: &library,
                corner: corner_entry,
                models,
                liberty: lib.join(format!("{}__{corner}.lib", library.name)),
                template: PathBuf::from("decks").join(olva::prove::driver::DECK),
                out: out.unwrap_or_else(|| PathBuf::from("build/prove/slews").join(&corner)),
                workers: char::run::workers(),
            };
            print_figures("slews", olva::prove::slews::run(&bench))
        }
        ProvePart::Region { csv, out } => region_command(&csv, &out),
        ProvePart::Unseen { spef, lib } => {
            let spefs = if spef.is_empty() {
                olva::prove::unseen::seed_two_cases(Path::new("tests/cases/index.toml"))?
            } else {
                spef
            };
            let header = Kit::from_env()?.header()?;
            let thresholds = report::Thresholds::from_header(&header)?;
            print_figures(
                "unseen",
                olva::prove::unseen::run(&spefs, &lib, &thresholds),
            )
        }
        ProvePart::Solver {
            spef,
            template,
            runs,
        } => {
            let spefs = if spef.is_empty() {
                olva::prove::indexed(Path::new("tests/cases/index.toml"))?
            } else {
                spef
            };
            let header = Kit::from_env()?.header()?;
            let thresholds = report::Thresholds::from_header(&header)?;
            print_figures(
                "solver",
                olva::prove::solver(&spefs, &template, &runs, char::run::workers(), &thresholds),
            )
        }
    }
}

fn region_command(csv: &Path, out: &Path) -> Result<(), String> {
    let source = csv.display().to_string();
    let file = std::fs::File::open(csv).map_err(|e| format!("{source}: {e}"))?;
    let measured = olva::prove::region::measure(std::io::BufReader::new(file), &source)?;
    let command = format!("olva prove region {source} --out {}", out.display());
    let made = csv.with_file_name("run.txt");
    let study = std::fs::read_to_string(&made).map_err(|e| {
        format!(
            "{}: {e}, so the run that made {source} is unknown",
            made.display()
        )
    })?;
    let run = format!("{source} written by {}", study.trim());
    let text = olva::prove::region::source(&measured, &command, &run);
    std::fs::write(out, text).map_err(|e| format!("{}: {e}", out.display()))?;
    let inside = measured.bins.iter().filter(|bin| bin.inside).count();
    println!(
        "olva prove region: {} seed-1 points of {} nets in {} bins, {inside} inside and {} outside; wrote {}",
        measured.binned,
        measured.nets,
        measured.bins.len(),
        measured.bins.len() - inside,
        out.display()
    );
    Ok(())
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

    olva::cases::listed(&dir, &cases)?;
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
            let count = match faults.len() {
                1 => "1 fault".to_string(),
                many => format!("{many} faults"),
            };
            Err(format!("{count} found against the technology LEF"))
        }
    }
}

/// What one run of olva net left undone.
#[derive(Default)]
struct NetRun {
    timed: usize,
    refused: usize,
    unread: usize,
    failed: usize,
    missing: usize,
}

impl NetRun {
    fn complete(&self) -> bool {
        self.refused + self.unread + self.failed + self.missing == 0
    }
}

/// A count with its noun, in the singular for one.
fn counted(count: usize, noun: &str) -> String {
    match count {
        1 => format!("1 {noun}"),
        _ => format!("{count} {noun}s"),
    }
}

/// One net's warning and its timing, or its refusals.
type Timed = (Option<String>, Result<Formatted, Vec<olva::spef::Refusal>>);

/// A timed net with its report rows and pin lines, formatted on the thread that timed it.
struct Formatted {
    report: olva::timing::NetReport,
    rows: Vec<u8>,
    pin_lines: Vec<Vec<String>>,
}

/// Time every net, print the pin table and write the report.
fn net_command(args: NetArgs) -> Result<NetRun, String> {
    use std::collections::HashSet;
    use std::io::Write;

    let kit = Kit::from_env()?;
    let header = kit.header()?;
    let mut thresholds = report::Thresholds::from_header(&header)?;
    thresholds.extra = args.alpha;
    let library = olva::liberty::read::PinCapacitances::read(&args.lib)?;
    let model_file = args.lib.with_extension("driver.toml");
    let driver = match (&args.driver, args.edge) {
        (Some(cell), Some(edge)) => {
            if !library.has_cell(cell) {
                return Err(format!("driver {cell} is not in {}", args.lib.display()));
            }
            let file = olva::driver::read_file(&model_file)?;
            let model = file.cell(cell).cloned().ok_or_else(|| {
                format!(
                    "driver {cell} has no source model in {}",
                    model_file.display()
                )
            })?;
            Some((model, edge))
        }
        _ => None,
    };
    if let Some(rd) = args.rd {
        if !(rd.is_finite() && rd > 0.0) {
            return Err(format!("--rd {rd} is not a positive resistance"));
        }
    }
    let ports = port_loads(&args.port_loads)?;
    let options = report::Options {
        tr: header.ramp_time(args.slew, true),
        rd: args.rd,
        engine: args.engine,
        thresholds,
        reference: args.reference,
    };

    // Create the report first, so that a path that cannot be written fails before the run
    let write_error = |e: std::io::Error| format!("cannot write the report: {e}");
    let mut csv = match &args.out {
        Some(path) => {
            let file =
                std::fs::File::create(path).map_err(|e| format!("{}: {e}", path.display()))?;
            let mut csv = std::io::BufWriter::new(file);
            writeln!(csv, "{}", report::header(&options, driver.is_some())).map_err(write_error)?;
            Some(csv)
        }
        None => None,
    };
    let mut stdout = std::io::stdout().lock();
    let mut table = report::PinTable::new(args.format, &options, driver.is_some());

    let wanted: HashSet<&str> = args.nets.iter().map(String::as_str).collect();
    let mut found: HashSet<String> = HashSet::new();
    let mut known_ports: HashSet<String> = HashSet::new();
    let mut run = NetRun::default();
    let mut nodes = 0;
    let mut range = report::FitRange::default();
    let mut routes: std::collections::BTreeMap<&str, usize> = Default::default();
    let mut exact = (0, 0);

    // Time one net, or pass on its refusals
    let time = |read, file: &str, delimiter| -> Timed {
        let net: olva::net::Net = match read {
            Ok(net) => net,
            Err(refusals) => return (None, Err(refusals)),
        };
        let warning = olva::spef::total_warning(&net)
            .map(|text| format!("{file}:{}: warning: {text}", net.line));
        let timed =
            olva::spef::pin_loads(&net, delimiter, &library, &ports, file).and_then(|loads| {
                let timed = match &driver {
                    Some((model, edge)) => olva::timing::time_driven(
                        &net,
                        &loads,
                        &options,
                        args.model,
                        model,
                        *edge,
                        args.slew,
                        olva::timing::MATCH_ROUNDS,
                    ),
                    None => olva::timing::time(&net, &loads, &options, args.model),
                };
                timed.map_err(|reason| {
                    vec![olva::spef::Refusal {
                        file: file.to_string(),
                        line: net.line,
                        net: Some(net.name.clone()),
                        reason,
                    }]
                })
            });

        // Format here, so the thread that writes the report in order is not the bottleneck
        let formatted = timed.map(|net_report| {
            let mut rows = Vec::new();
            if args.out.is_some() {
                report::write_rows(&mut rows, &net_report, &options).expect("rows fit in memory");
            }
            Formatted {
                pin_lines: report::pin_lines(&net_report, &options),
                rows,
                report: net_report,
            }
        });
        (warning, formatted)
    };

    // Write one net and count it
    let mut write = |run: &mut NetRun, file: &str, (warning, result): Timed| {
        if let Some(warning) = warning {
            eprintln!("olva net: {warning}");
        }
        match result {
            Ok(Formatted {
                report: net_report,
                rows,
                pin_lines,
            }) => {
                if let Some(csv) = csv.as_mut() {
                    csv.write_all(&rows).map_err(write_error)?;
                }
                table.add(&mut stdout, pin_lines).map_err(write_error)?;
                run.timed += 1;
                nodes += net_report.rows.len();
                if net_report.exact() {
                    exact.0 += 1;
                    exact.1 += net_report.rows.len();
                }
                for row in &net_report.rows {
                    if let Some(fit) = &row.fit {
                        range.add(fit);
                    }
                    for point in &row.points {
                        *routes.entry(point.outcome.label()).or_default() += 1;
                    }
                    for (alpha, reason) in row.failures() {
                        run.failed += 1;
                        eprintln!(
                            "olva net: {file}: net {}, node {}, threshold {alpha}: {reason}",
                            net_report.net, row.node
                        );
                    }
                }
            }
            Err(refusals) => {
                run.refused += 1;
                for refusal in refusals {
                    eprintln!("olva net: {refusal}");
                }
            }
        }
        Ok(())
    };

    for path in &args.spef {
        let file = path.display().to_string();
        let reader = match olva::spef::Reader::open(path) {
            Ok(reader) => reader,
            Err(refusal) => {
                eprintln!("olva net: {refusal}");
                run.unread += 1;
                continue;
            }
        };
        let delimiter = reader.header().delimiter;
        known_ports.extend(
            reader
                .header()
                .ports
                .iter()
                .filter(|(_, direction)| *direction != olva::net::Direction::Input)
                .map(|(name, _)| name.clone()),
        );

        // Keep the nets asked for, and note every port that a net reaches
        let nets = reader.filter(|read| {
            let name = match read {
                Ok(net) => {
                    known_ports.extend(
                        net.sinks()
                            .filter(|pin| pin.port)
                            .map(|pin| pin.name.clone()),
                    );
                    Some(net.name.as_str())
                }
                Err(refusals) => refusals.first().and_then(|r| r.net.as_deref()),
            };
            match name {
                _ if wanted.is_empty() => true,
                Some(name) if wanted.contains(name) => {
                    found.insert(name.to_string());
                    true
                }
                _ => false,
            }
        });

        time_in_order(
            nets,
            |read| time(read, &file, delimiter),
            |timed| write(&mut run, &file, timed),
        )?;
    }
    table.finish(&mut stdout).map_err(write_error)?;
    stdout.flush().map_err(write_error)?;
    if let Some(csv) = csv.as_mut() {
        csv.flush().map_err(write_error)?;
    }

    // Name what was asked for and not found in the files that were read
    if run.unread < args.spef.len() {
        for name in &args.nets {
            if !found.contains(name.as_str()) {
                eprintln!("olva net: --net {name}: no such net in the SPEF files");
                run.missing += 1;
            }
        }
        for name in ports.unknown(&known_ports) {
            eprintln!("olva net: --port-load {name}: no such output port in the SPEF files");
            run.missing += 1;
        }
    }

    // Say so in one line when nothing was timed, and leave no report
    if run.timed == 0 {
        if let Some(path) = &args.out {
            drop(csv);
            std::fs::remove_file(path).map_err(|e| format!("{}: {e}", path.display()))?;
        }
        let mut reasons = Vec::new();
        if run.unread > 0 {
            reasons.push(format!("{} could not be read", counted(run.unread, "file")));
        }
        if run.refused > 0 {
            reasons.push(format!("{} refused", counted(run.refused, "net")));
        }
        if reasons.is_empty() && run.missing == 0 {
            reasons.push("the SPEF files hold no nets".to_string());
            run.missing += 1;
        }
        if reasons.is_empty() {
            reasons.push("no net asked for was found".to_string());
        }
        eprintln!(
            "olva net: no net timed, so no report is written: {}",
            reasons.join(", ")
        );
        return Ok(run);
    }

    // Summarise the run on stderr
    match (range.k, range.n) {
        (Some((k_low, k_high)), Some((n_low, n_high))) => eprintln!(
            "olva net: {}, {nodes} nodes; k from {k_low:.4} to {k_high:.4}, n from {n_low:.4} to {n_high:.4}",
            counted(run.timed, "net")
        ),
        _ => eprintln!("olva net: {}, {nodes} nodes", counted(run.timed, "net")),
    }
    let routes: Vec<String> = routes
        .iter()
        .map(|(route, count)| format!("{route} {count}"))
        .collect();
    eprintln!("olva net: crossings by route: {}", routes.join(", "));
    match args.model {
        olva::timing::Model::Auto => eprintln!(
            "olva net: model auto; h-gamma on {} and {}, exact on {} and {}",
            counted(run.timed - exact.0, "net"),
            counted(nodes - exact.1, "node"),
            counted(exact.0, "net"),
            counted(exact.1, "node")
        ),
        olva::timing::Model::Hgamma => eprintln!("olva net: model hgamma on every net"),
        olva::timing::Model::Exact => eprintln!("olva net: model exact on every net"),
    }
    let source = match (args.rd, &driver) {
        (Some(rd), _) => format!("an ideal ramp behind {rd} ohm"),
        (None, Some((model, edge))) => format!(
            "the ramp-plus-resistance model of {} ({} output) from {}, at each net's charge-matched load",
            model.name,
            edge.label(),
            model_file.display()
        ),
        (None, None) => "the driver pin".to_string(),
    };
    let shares: Vec<String> = options
        .thresholds
        .all()
        .iter()
        .map(|alpha| format!("{}%", alpha * 100.0))
        .collect();
    let input = match &driver {
        Some(_) => format!("input slew {:.4} ps", args.slew * 1e12),
        None => format!("input ramp {:.4} ps full swing", options.tr * 1e12),
    };
    eprintln!(
        "olva net: source is {source}; {input}; thresholds {}",
        shares.join(", ")
    );
    if run.unread > 0 {
        eprintln!(
            "olva net: {} could not be read",
            counted(run.unread, "file")
        );
    }
    if run.refused > 0 {
        eprintln!(
            "olva net: {} refused, nothing written for them",
            counted(run.refused, "net")
        );
    }
    if run.failed > 0 {
        eprintln!(
            "olva net: {} failed and written as failed",
            counted(run.failed, "crossing")
        );
    }
    Ok(run)
}

/// Time the nets on the rayon threads and write each as soon as every net before it is written,
/// so a slow net holds up its own thread only and the report keeps the order read.
fn time_in_order<N: Send, T: Send>(
    nets: impl Iterator<Item = N>,
    time: impl Fn(N) -> T + Sync,
    mut write: impl FnMut(T) -> Result<(), String>,
) -> Result<(), String> {
    use std::panic::{self, AssertUnwindSafe};
    use std::sync::atomic::{AtomicBool, Ordering};

    // Hold at most 256 nets a thread between the reader and the report, so memory follows this
    // window and not the design. An exact net takes tens of times as long as another, so the
    // other threads keep busy behind it.
    let window = 256 * rayon::current_num_threads();
    let (done, finished) = std::sync::mpsc::channel();
    let abandoned = AtomicBool::new(false);
    let abandon = || abandoned.store(true, Ordering::Relaxed);
    rayon::in_place_scope(|scope| {
        let mut nets = nets.fuse();
        let mut pending: std::collections::VecDeque<Option<T>> = Default::default();
        let mut first = 0;
        let mut reading = true;
        loop {
            // Read one net ahead while the window has room
            if reading && pending.len() < window {
                match nets.next() {
                    Some(net) => {
                        let index = first + pending.len();
                        pending.push_back(None);
                        let (done, time, abandoned) = (done.clone(), &time, &abandoned);
                        scope.spawn(move |_| {
                            if !abandoned.load(Ordering::Relaxed) {
                                let timed = panic::catch_unwind(AssertUnwindSafe(|| time(net)));
                                let _ = done.send((index, timed));
                            }
                        });
                    }
                    None => reading = false,
                }
            }

            // Take the nets that are done, and wait for one when no more can be read
            let stalled = (!reading || pending.len() >= window)
                && pending.front().is_some_and(Option::is_none);
            let waited = stalled.then(|| finished.recv().expect("a net in flight"));
            for (index, timed) in waited.into_iter().chain(finished.try_iter()) {
                match timed {
                    Ok(timed) => pending[index - first] = Some(timed),
                    Err(panic) => {
                        abandon();
                        panic::resume_unwind(panic);
                    }
                }
            }

            // Write the nets at the front that are done
            while let Some(timed) = pending.front_mut().and_then(Option::take) {
                pending.pop_front();
                first += 1;
                if let Err(error) = write(timed) {
                    abandon();
                    return Err(error);
                }
            }
            if !reading && pending.is_empty() {
                return Ok(());
            }
        }
    })
}

/// The output port loads of `--port-load`: one bare value for every port, and `PORT=CAP` each.
fn port_loads(given: &[PortLoad]) -> Result<olva::spef::PortLoads, String> {
    let mut loads = olva::spef::PortLoads::default();
    for load in given {
        match &load.port {
            Some(port) => loads.named.push((port.clone(), load.farads)),
            None if loads.every.is_some() => {
                return Err("--port-load CAP is given twice; give one value for every port, and PORT=CAP for each port that differs".into())
            }
            None => loads.every = Some(load.farads),
        }
    }
    Ok(loads)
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
    let kit = Kit::for_characterisation()?;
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

    // Name the selection in each file's run line
    let selection: String = args
        .corners
        .iter()
        .map(|name| format!(" --corner {name}"))
        .chain(args.cells.iter().map(|name| format!(" --cell {name}")))
        .collect();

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
                "Run: olva char {}{selection} --out {}, ngspice decks in {}/{}/{}.",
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

        // Write the driver model of the same cells beside it
        let drivers = olva::driver::DriverFile {
            library: name.clone(),
            time_unit: setup.header.time_unit.clone(),
            capacitive_load_unit: setup.header.capacitive_load_unit.clone(),
            pulling_resistance_unit: setup.header.pulling_resistance_unit.clone(),
            cells: kept.iter().map(|model| model.driver.clone()).collect(),
        };
        let mut lines = vec![format!(
            "{name} driver model: ramp-plus-resistance sources written by olva char {} from {}.",
            env!("CARGO_PKG_VERSION"),
            args.config.display()
        )];
        lines.extend(provenance[1..].iter().cloned());
        lines.push(
            "t0 and tr of the ramp, and rd, fitted at each point to the 20%, 50% and 80% crossings of the output."
                .to_string(),
        );
        let text = olva::driver::write(&drivers, &lines)?;
        let path = args.out.join(format!("{name}.driver.toml"));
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
