// Driver model playback in ngspice

use std::collections::{HashMap, HashSet};
use std::path::{Path, PathBuf};

use rayon::prelude::*;

use crate::char::config::{Cell, Corner, Library};
use crate::char::deck::Template;
use crate::char::run::{self, Job};
use crate::driver::{self, CellDriver, Edge, EdgeModel};
use crate::kit::Header;
use crate::liberty::read::{self as liberty, PinCapacitances};
use crate::moments;
use crate::net::Net;
use crate::prove::driver::{
    self as deck, hold, key, listed, Instance, Load, Models, Pwl, Setting, Sinks, Window, BOUND,
    T_IN,
};
use crate::prove::{figures, summarise, Compared};
use crate::timing::{self, MATCH_ROUNDS};

/// Time constants of the slowest node that a window allows after its source has ended: to
/// settle before another window, or to cross 80% where none follows.
const SETTLE_TAUS: f64 = 14.0;
const CROSS_TAUS: f64 = 3.0;

/// Stages of one net in one instance: both edges of one input slew, so that a run's instances
/// share their pace and its largest time step suits them all.
const CHAIN: usize = 2;

/// Cell instances in one ngspice run. ngspice expands each sky130 device in some 10 ms, and
/// more slowly per device in a larger deck, so runs are kept small.
pub const RUN_CELLS: usize = 48;

/// Range of the largest time step of a playback run: the characterisation's 2 ps for fast
/// edges, and up to 20 ps where every edge of a run takes a nanosecond or more.
pub const T_MAX: (f64, f64) = (2e-12, 20e-12);

/// The candidate sources of the net playback.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Candidate {
    /// The single ramp at the charge-matched load
    Single,
    /// The same up to half the swing, then the slope at the late-half load
    TwoSlope,
}

impl Candidate {
    pub fn label(self) -> &'static str {
        match self {
            Candidate::Single => "single",
            Candidate::TwoSlope => "two_slope",
        }
    }

    fn about(self) -> &'static str {
        match self {
            Candidate::Single => "the single ramp at the charge-matched load",
            Candidate::TwoSlope => "the two-slope ramp at the charge-matched and late-half loads",
        }
    }
}

/// The source that `olva net --driver` uses, chosen by the smaller worst error of the two on the
/// named families and the seed-1 nets.
pub const SHIPPED: Candidate = Candidate::Single;

/// The candidate with the smaller worst error over its bound, and on a tie the one listed
/// first in `Candidate`'s order, whatever the order given.
pub fn better(summaries: &[(Candidate, f64)]) -> Option<Candidate> {
    let rank = |candidate: Candidate| match candidate {
        Candidate::Single => 0,
        Candidate::TwoSlope => 1,
    };
    summaries
        .iter()
        .filter(|(_, share)| !share.is_nan())
        .min_by(|a, b| a.1.total_cmp(&b.1).then(rank(a.0).cmp(&rank(b.0))))
        .map(|(candidate, _)| *candidate)
}

/// Which nets a case belongs to.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Set {
    Named,
    SeedOne,
    SeedTwo,
}

/// What a bench plays back, and with what.
pub struct Bench<'a> {
    pub library: &'a Library,
    pub cell: &'a Cell,
    pub corner: &'a Corner,
    pub models: Models,
    /// The file that defines the driver cell
    pub netlist: PathBuf,
    pub liberty: PathBuf,
    pub model: PathBuf,
    pub template: PathBuf,
    pub index: PathBuf,
    pub pending: PathBuf,
    pub out: PathBuf,
    pub lumped: bool,
    pub nets: bool,
    pub workers: usize,
}

/// Folder beside the index of the driver's own named cases, which no other bench reads.
pub const DRIVER_CASES: &str = "driver";

/// The playback's cases from an index: the named families, and every tenth random net of
/// seeds 1 and 2, then the driver's own named cases.
pub fn cases(index: &Path) -> Result<Vec<(PathBuf, Set)>, String> {
    let mut chosen = Vec::new();
    let folder = index.parent().unwrap_or(Path::new(".")).join(DRIVER_CASES);
    let mut own: Vec<PathBuf> = std::fs::read_dir(&folder)
        .map_err(|e| format!("{}: {e}", folder.display()))?
        .filter_map(|entry| entry.ok().map(|entry| entry.path()))
        .filter(|path| path.extension().is_some_and(|e| e == "spef"))
        .collect();
    own.sort();
    for path in super::indexed(index)? {
        let name = path
            .file_stem()
            .and_then(|stem| stem.to_str())
            .unwrap_or("")
            .to_string();
        if !name.starts_with("random_") {
            chosen.push((path, Set::Named));
            continue;
        }
        let number: Option<u32> = name.rsplit('_').next().and_then(|n| n.parse().ok());
        let tenth = number.is_some_and(|n| n % 10 == 0);
        let set = match (name.contains("_s1_"), name.contains("_s2_")) {
            (true, false) => Set::SeedOne,
            (false, true) => Set::SeedTwo,
            _ => continue,
        };
        if tenth {
            chosen.push((path, set));
        }
    }
    chosen.extend(own.into_iter().map(|path| (path, Set::Named)));
    Ok(chosen)
}

/// Geometric centres of the intervals of an axis.
pub fn centres(axis: &[f64]) -> Vec<f64> {
    axis.windows(2)
        .map(|pair| (pair[0] * pair[1]).sqrt())
        .collect()
}

/// Input slews of the net playback: the fastest point of the 1.8 V grid and two points that
/// both of its corners share, so that each listed miss keeps its stage when a slew axis grows.
pub const NET_SLEWS: [f64; 3] = [0.01e-9, 0.3e-9, 0.9e-9];

/// One net's stage of the playback: a slew, an edge and the sources of each candidate.
struct NetStage {
    slew: f64,
    edge: Edge,
    sources: Vec<(Candidate, Pwl)>,
    /// Refusals of candidates that could not be fitted
    refused: Vec<(Candidate, String)>,
}

struct Played {
    net: Net,
    set: Set,
    stages: Vec<NetStage>,
    /// Instance names: the transistor's and each candidate's
    transistor: String,
    candidates: Vec<(Candidate, String)>,
}

/// Whole input ramp and the time of its delay threshold in it.
fn ramp(header: &Header, slew: f64, edge: Edge) -> (f64, f64) {
    let rising = edge == Edge::Fall;
    let full = header.ramp_time(slew, rising);
    let share = match rising {
        true => header.input_threshold_pct_rise / 100.0,
        false => 1.0 - header.input_threshold_pct_fall / 100.0,
    };
    (full, full * share)
}

/// Window for an edge: lead, input ramp, the latest source and time to settle.
fn window(
    header: &Header,
    slew: f64,
    edge: Edge,
    sources: &[&Pwl],
    tau: f64,
    source: Option<Pwl>,
    followed: bool,
) -> Window {
    let (full, threshold) = ramp(header, slew, edge);
    let earliest = sources
        .iter()
        .map(|pwl| pwl.points[0].0)
        .fold(0.0, f64::min);
    let latest = sources.iter().map(|pwl| pwl.end()).fold(0.0, f64::max);
    let lead = T_IN.max(T_IN - earliest - threshold);
    let ramp_time = sources
        .iter()
        .map(|pwl| pwl.end() - pwl.points[0].0)
        .fold(0.0, f64::max);
    // The transistor's own tail is not in tau where Rd is 0, so a quarter of the ramp stands in
    let taus = if followed { SETTLE_TAUS } else { CROSS_TAUS };
    let tail = (threshold + latest).max(full) + taus * (tau + 0.25 * ramp_time);
    let quickest = sources
        .iter()
        .map(|pwl| pwl.end() - pwl.points[0].0)
        .fold(f64::INFINITY, f64::min);
    Window {
        edge,
        slew,
        lead,
        length: lead + tail,
        edge_time: quickest,
        source,
    }
}

/// Everything a bench reads before it plays back.
struct Inputs {
    header: Header,
    pins: PinCapacitances,
    driver: CellDriver,
    load_ports: HashMap<String, Vec<String>>,
    ports: Vec<String>,
    listed: HashMap<String, deck::Listed>,
}

fn read_inputs(bench: &Bench) -> Result<Inputs, String> {
    let source = bench.liberty.display().to_string();
    let text = std::fs::read_to_string(&bench.liberty).map_err(|e| format!("{source}: {e}"))?;
    let group = liberty::parse(&text, &source)?;
    let header = liberty::header(&group, &source)?;
    let pins = PinCapacitances::from_group(&group, &source)?;
    for (name, value) in [
        (
            "slew_lower_threshold_pct_rise",
            header.slew_lower_threshold_pct_rise,
        ),
        (
            "slew_lower_threshold_pct_fall",
            header.slew_lower_threshold_pct_fall,
        ),
        (
            "slew_upper_threshold_pct_rise",
            header.slew_upper_threshold_pct_rise,
        ),
        (
            "slew_upper_threshold_pct_fall",
            header.slew_upper_threshold_pct_fall,
        ),
    ] {
        let wanted = if name.contains("lower") { 20.0 } else { 80.0 };
        if value != wanted {
            return Err(format!(
                "{source}: {name} is {value}, and the playback measures 20% and 80%"
            ));
        }
    }
    let file = driver::read_file(&bench.model)?;
    let driver = file
        .cell(&bench.cell.name)
        .ok_or_else(|| format!("{}: no model of {}", bench.model.display(), bench.cell.name))?
        .clone();

    // Ports from each cell's own netlist
    let mut load_ports = HashMap::new();
    let mut ports = None;
    for cell in &bench.library.cells {
        let found = deck::ports_of(&cell.netlist, &cell.name)?;
        if cell.name == bench.cell.name {
            ports = Some(found.clone());
        }
        load_ports.insert(cell.name.clone(), found);
    }
    let ports = ports.ok_or_else(|| format!("{} is not a cell of the library", bench.cell.name))?;
    let text = std::fs::read_to_string(&bench.pending)
        .map_err(|e| format!("{}: {e}", bench.pending.display()))?;
    let listed = listed(&text)?;
    Ok(Inputs {
        header,
        pins,
        driver,
        load_ports,
        ports,
        listed,
    })
}

/// One instance and the cells it holds, ready for a run.
struct Planned<'a> {
    instance: Instance<'a>,
    cells: usize,
}

/// Group instances of similar pace into runs of at most `RUN_CELLS` cells, so that a run's
/// largest time step, which its fastest edge sets, suits its other edges too.
fn batches(mut planned: Vec<Planned>) -> Vec<Vec<Instance>> {
    let pace = |item: &Planned| {
        item.instance
            .windows
            .iter()
            .map(|window| window.edge_time)
            .fold(f64::INFINITY, f64::min)
    };
    planned.sort_by(|a, b| {
        pace(a)
            .total_cmp(&pace(b))
            .then(a.instance.length().total_cmp(&b.instance.length()))
    });
    let mut runs: Vec<Vec<Instance>> = Vec::new();
    let mut held = 0;
    for item in planned {
        if runs.is_empty() || held + item.cells > RUN_CELLS {
            runs.push(Vec::new());
            held = 0;
        }
        held += item.cells;
        runs.last_mut().unwrap().push(item.instance);
    }
    runs
}

/// Slew of a pin from its 20% and 80% crossings.
fn slew_of(header: &Header, at: &[f64; 3]) -> f64 {
    (at[2] - at[0]) / header.slew_derate_from_library
}

/// Run the bench and return its figure lines, or every failure.
pub fn run(bench: &Bench) -> Result<Vec<String>, Vec<String>> {
    let one = |reason: String| vec![reason];
    let inputs = read_inputs(bench).map_err(one)?;
    let template = Template::read(&bench.template).map_err(one)?;
    let header = &inputs.header;
    let cell = &bench.cell.name;
    let corner = &bench.corner.name;

    // Each load cell's output carries one load cell's input
    let mut output = HashMap::new();
    for name in inputs.load_ports.keys() {
        if let Ok(farads) = inputs.pins.capacitance(name, "A") {
            output.insert(name.clone(), farads);
        }
    }
    let mut lines = vec![format!("# olva prove driver: {cell} at {corner}")];
    let mut failures = Vec::new();

    // Lumped playback at the centre of every grid interval
    let mut planned = Vec::new();
    let mut lumped_points = Vec::new();
    if bench.lumped {
        for edge in [Edge::Fall, Edge::Rise] {
            let table = inputs.driver.edge(edge);
            for slew in centres(&table.slews) {
                for load in centres(&table.loads) {
                    let source = match table.lookup(slew, load) {
                        Ok(source) => source,
                        Err(reason) => {
                            failures.push(format!(
                                "{cell} {} at {slew:e} s, {load:e} F: {reason}",
                                edge.label()
                            ));
                            continue;
                        }
                    };
                    let pwl = Pwl::ramp(&source);
                    let tau = source.rd * load;
                    let index = lumped_points.len();
                    let about = format!(
                        "{} output, slew {:.4} ns, load {:.4} fF",
                        edge.label(),
                        slew * 1e9,
                        load * 1e15
                    );
                    for (suffix, with) in [("t", None), ("s", Some(pwl.clone()))] {
                        let instance = Instance {
                            name: format!("l{index}{suffix}"),
                            about: about.clone(),
                            load: Load::Lumped(load),
                            windows: vec![window(header, slew, edge, &[&pwl], tau, with, false)],
                        };
                        let cells = usize::from(suffix == "t");
                        planned.push(Planned { instance, cells });
                    }
                    lumped_points.push(about);
                }
            }
        }
    }

    // Net playback: every case under the driver's max_capacitance
    let mut played: Vec<Played> = Vec::new();
    let mut over = Vec::new();
    if bench.nets {
        let chosen = cases(&bench.index).map_err(one)?;
        let planned_nets: Vec<_> = chosen
            .par_iter()
            .enumerate()
            .map(|(index, (path, set))| (path, plan_net(path, *set, &inputs, index)))
            .collect();
        for (path, outcome) in planned_nets {
            match outcome {
                Ok(Some(net)) => played.push(net),
                Ok(None) => over.push(path.display().to_string()),
                Err(reason) => failures.push(reason),
            }
        }
    }
    if !failures.is_empty() {
        return Err(failures);
    }

    // The driver's definition, then each load cell's netlist once
    let mut netlists = vec![bench.netlist.clone()];
    let used: HashSet<&str> = played
        .iter()
        .flat_map(|net| net.net.sinks())
        .filter_map(|pin| pin.cell.as_deref())
        .collect();
    for library_cell in &bench.library.cells {
        let wanted = used.contains(library_cell.name.as_str()) && library_cell.name != *cell;
        let path = std::fs::canonicalize(&library_cell.netlist)
            .map_err(|e| one(format!("{}: {e}", library_cell.netlist.display())))?;
        if wanted && !netlists.contains(&path) {
            netlists.push(path);
        }
    }
    let setting = Setting {
        header,
        corner: bench.corner,
        models: bench.models.clone(),
        netlists,
        cell: cell.clone(),
        ports: inputs.ports.clone(),
        load_ports: inputs.load_ports.clone(),
        t_max: T_MAX,
    };

    // The nets' instances, with the ports' *L loads where a sink is a port
    let port_loads: Vec<Vec<f64>> = played
        .iter()
        .map(|p| port_loads(&p.net))
        .collect::<Result<_, _>>()
        .map_err(one)?;
    for (net, ports) in played.iter().zip(&port_loads) {
        let taus = stage_taus(net, &inputs).map_err(one)?;
        let cells_per = net.net.sinks().filter(|pin| !pin.port).count();
        let load = || Load::Net {
            net: &net.net,
            sinks: Sinks::Cells {
                output: &output,
                ports,
            },
        };
        for (chain, stages) in net.stages.chunks(CHAIN).enumerate() {
            let windows_for = |with: Option<Candidate>| -> Vec<Window> {
                stages
                    .iter()
                    .zip(&taus[chain * CHAIN..])
                    .enumerate()
                    .map(|(index, (stage, tau))| {
                        let all: Vec<&Pwl> = stage.sources.iter().map(|(_, pwl)| pwl).collect();
                        let source = with.and_then(|candidate| {
                            stage
                                .sources
                                .iter()
                                .find(|(c, _)| *c == candidate)
                                .map(|(_, pwl)| pwl.clone())
                        });
                        let followed = index + 1 < stages.len();
                        window(header, stage.slew, stage.edge, &all, *tau, source, followed)
                    })
                    .collect()
            };
            let slew = (stages[0].slew * 1e15).round() / 1e6;
            planned.push(Planned {
                instance: Instance {
                    name: format!("{}{chain}", net.transistor),
                    about: format!("{cell} on {}, {slew} ns input", net.net.name),
                    load: load(),
                    windows: windows_for(None),
                },
                cells: cells_per + 1,
            });
            for (candidate, name) in &net.candidates {
                let complete = stages
                    .iter()
                    .all(|stage| stage.sources.iter().any(|(c, _)| c == candidate));
                if !complete {
                    continue;
                }
                planned.push(Planned {
                    instance: Instance {
                        name: format!("{name}{chain}"),
                        about: format!(
                            "{} on {}, {slew} ns input",
                            candidate.about(),
                            net.net.name
                        ),
                        load: load(),
                        windows: windows_for(Some(*candidate)),
                    },
                    cells: cells_per.max(1),
                });
            }
        }
    }

    // Run every batch
    // Batch the lumped and the net instances apart, because ngspice takes one time step for a
    // whole run, so a pin's crossing moves with the other instances of its run (0.05 ps on a
    // 14 ps slew of single_pole), and a net's figures must not depend on --part
    let (lumped, nets): (Vec<Planned>, Vec<Planned>) = planned
        .into_iter()
        .partition(|item| matches!(item.instance.load, Load::Lumped(_)));
    let mut runs = batches(lumped);
    runs.extend(batches(nets));
    let folder = bench.out.join("runs");
    let _ = std::fs::remove_dir_all(&folder);
    let mut jobs = Vec::new();
    for (index, instances) in runs.iter().enumerate() {
        let what = format!("run {index} of {} instances", instances.len());
        let deck_text = deck::render(&template, &setting, &what, instances).map_err(one)?;
        let mut nets: Vec<String> = Vec::new();
        for instance in instances {
            let name = match &instance.load {
                Load::Lumped(_) => "lumped loads".to_string(),
                Load::Net { net, .. } => format!("net {}", net.name),
            };
            if !nets.contains(&name) {
                nets.push(name);
            }
        }
        jobs.push(Job {
            dir: folder.join(format!("r{index:03}")),
            deck: deck_text,
            label: format!(
                "{cell} {corner} {} run {index} ({})",
                deck::DECK,
                nets.join(", ")
            ),
            env: Vec::new(),
        });
    }
    eprintln!(
        "olva prove driver: {cell} at {corner}: {} lumped points and {} nets ({} over max_capacitance) in {} ngspice runs",
        lumped_points.len(),
        played.len(),
        over.len(),
        jobs.len()
    );
    let started = std::time::Instant::now();
    let logs = run::run_all(&jobs, bench.workers);
    let mut measured: HashMap<String, Vec<Vec<deck::PinCrossings>>> = HashMap::new();
    for ((job, log), instances) in jobs.iter().zip(logs).zip(&runs) {
        let log = match log {
            Ok(log) => log,
            Err(reason) => {
                failures.push(reason);
                continue;
            }
        };
        match deck::read_run(&log, &job.label, &setting, instances) {
            Ok(read) => {
                for (instance, windows) in instances.iter().zip(read) {
                    measured.insert(instance.name.clone(), windows);
                }
            }
            Err(reason) => failures.push(reason),
        }
    }
    if !failures.is_empty() {
        return Err(failures);
    }
    lines.push(format!("workers = {}", bench.workers));
    lines.push(format!("ngspice_runs = {}", jobs.len()));
    lines.push(format!(
        "ngspice_seconds = {:.1}",
        started.elapsed().as_secs_f64()
    ));

    // Lumped: the source against the transistor at each centre
    if bench.lumped {
        let mut compared = Vec::new();
        for (index, about) in lumped_points.iter().enumerate() {
            let transistor = &measured[&format!("l{index}t")][0][0];
            let source = &measured[&format!("l{index}s")][0][0];
            let point = |figure: &str, value: f64, reference: f64| Compared {
                net: format!("{cell}/{corner}"),
                node: "driver pin".into(),
                input: about.clone(),
                figure: figure.into(),
                value,
                reference,
                bound: BOUND,
            };
            compared.push(point("delay", source.at[1], transistor.at[1]));
            compared.push(point(
                "slew",
                slew_of(header, &source.at),
                slew_of(header, &transistor.at),
            ));
        }
        let summary = summarise(&compared).map_err(one)?;
        lines.extend(figures("lumped_", "figures", &summary));
        for point in compared.iter().filter(|point| point.share() > 1.0) {
            lines.push(format!("# lumped miss: {}", point.describe()));
        }
    }

    // Nets: each candidate against the transistor on the same net
    if bench.nets {
        let mut by_candidate: HashMap<(Candidate, bool), Vec<Compared>> = HashMap::new();
        let mut rows = Vec::new();
        let mut faults = Vec::new();
        let mut seen = HashSet::new();
        for net in &played {
            for (candidate, name) in &net.candidates {
                for (index, stage) in net.stages.iter().enumerate() {
                    let (chain, window) = (index / CHAIN, index % CHAIN);
                    let Some(windows) = measured.get(&format!("{name}{chain}")) else {
                        continue;
                    };
                    let transistor = &measured[&format!("{}{chain}", net.transistor)];
                    for (reference, value) in transistor[window].iter().zip(&windows[window]) {
                        let pin = &net.net.nodes[reference.node];
                        let input = format!(
                            "{} ns input, {} output, {}",
                            stage.slew * 1e9,
                            stage.edge.label(),
                            candidate.label()
                        );
                        let point = |figure: &str, value: f64, reference: f64| Compared {
                            net: net.net.name.clone(),
                            node: pin.clone(),
                            input: input.clone(),
                            figure: figure.into(),
                            value,
                            reference,
                            bound: BOUND,
                        };
                        let pair = [
                            point("arrival", value.at[1], reference.at[1]),
                            point(
                                "slew",
                                slew_of(header, &value.at),
                                slew_of(header, &reference.at),
                            ),
                        ];
                        let seed_two = net.set == Set::SeedTwo;
                        by_candidate
                            .entry((*candidate, seed_two))
                            .or_default()
                            .extend(pair.iter().cloned());
                        if *candidate != SHIPPED {
                            continue;
                        }
                        let row_key = key(cell, corner, &net.net.name, pin, stage.slew, stage.edge);
                        seen.insert(row_key.clone());
                        let about = format!(
                            "{} misses 5% or 2 ps against the transistor, both in ngspice",
                            candidate.about()
                        );
                        let (row, found) =
                            hold(&row_key, &pair, inputs.listed.get(&row_key), &about);
                        rows.extend(row);
                        faults.extend(found);
                    }
                }
            }
            for stage in &net.stages {
                for (candidate, reason) in &stage.refused {
                    lines.push(format!(
                        "# {} refused on {} at {} ns, {} output: {reason}",
                        candidate.label(),
                        net.net.name,
                        stage.slew * 1e9,
                        stage.edge.label()
                    ));
                }
            }
        }

        // Figures of each candidate on the named and seed-1 nets, and the shipped one on seed 2
        let mut worst = Vec::new();
        for candidate in [Candidate::Single, Candidate::TwoSlope] {
            let refused: usize = played
                .iter()
                .filter(|net| net.set != Set::SeedTwo)
                .flat_map(|net| &net.stages)
                .flat_map(|stage| &stage.refused)
                .filter(|(c, _)| *c == candidate)
                .count();
            let prefix = format!("{}_", candidate.label());
            lines.push(format!("{prefix}refused = {refused}"));
            match by_candidate.get(&(candidate, false)) {
                Some(points) => {
                    let summary = summarise(points).map_err(one)?;
                    let misses = points.iter().filter(|p| p.share() > 1.0).count();
                    lines.extend(figures(&prefix, "figures", &summary));
                    lines.push(format!("{prefix}misses = {misses}"));
                    let share = match refused {
                        0 => summary.worst.share(),
                        _ => f64::INFINITY,
                    };
                    worst.push((candidate, share));
                }
                None => lines.push(format!("# {prefix}: nothing compared")),
            }
        }
        let chosen = better(&worst);
        lines.push(format!(
            "# the better source on the named and seed-1 nets: {}",
            chosen.map_or("none", Candidate::label)
        ));
        lines.push(format!(
            "shipped_is_better = {}",
            u8::from(chosen == Some(SHIPPED))
        ));
        let seed_two = by_candidate
            .get(&(SHIPPED, true))
            .ok_or_else(|| one("no seed-2 net was played back".into()))?;
        let summary = summarise(seed_two).map_err(one)?;
        lines.extend(figures("seed2_", "figures", &summary));
        lines.push(format!(
            "seed2_misses = {}",
            seed_two.iter().filter(|p| p.share() > 1.0).count()
        ));

        // Rows of this cell and corner that name no pin played here
        let prefix = format!("driver/{cell}/{corner}/");
        let mut stray: Vec<&String> = inputs
            .listed
            .keys()
            .filter(|k| k.starts_with(&prefix) && !seen.contains(*k))
            .collect();
        stray.sort();
        for row in &stray {
            faults.push(format!(
                "stray row: olva:miss:{row} names no pin of this playback"
            ));
        }
        let misses_file = bench.out.join("misses.txt");
        rows.sort();
        std::fs::create_dir_all(&bench.out)
            .and_then(|()| std::fs::write(&misses_file, rows.join("\n") + "\n"))
            .map_err(|e| one(format!("{}: {e}", misses_file.display())))?;
        for fault in &faults {
            lines.push(format!("# {fault}"));
        }
        lines.push(format!("nets = {}", played.len()));
        lines.push(format!("nets_over_max_capacitance = {}", over.len()));
        lines.push(format!("listed_misses = {}", rows.len()));
        lines.push(format!("list_faults = {}", faults.len()));
        lines.push(format!("# misses written to {}", misses_file.display()));
    }
    Ok(lines)
}

/// Loads of output ports from their `*L`, by node; a port without one refuses the net.
fn port_loads(net: &Net) -> Result<Vec<f64>, String> {
    let mut loads = vec![0.0; net.nodes.len()];
    for pin in net.sinks().filter(|pin| pin.port) {
        loads[pin.node] += pin
            .load
            .ok_or_else(|| format!("net {}: output port {} has no *L", net.name, pin.name))?;
    }
    Ok(loads)
}

/// Slowest Elmore delay of each stage's network behind its source's Rd.
fn stage_taus(net: &Played, inputs: &Inputs) -> Result<Vec<f64>, String> {
    let loads = liberty_loads(&net.net, &inputs.pins)?;
    let network = net.net.network(&loads);
    net.stages
        .iter()
        .map(|stage| {
            let rd = stage
                .sources
                .iter()
                .map(|(_, pwl)| pwl.rd)
                .fold(0.0, f64::max);
            let (found, _) = moments::matrix_solve(&network, (rd > 0.0).then_some(rd))
                .map_err(|reason| format!("net {}: {reason}", net.net.name))?;
            Ok(found.m1.iter().map(|m1| -m1).fold(0.0, f64::max))
        })
        .collect()
}

/// Each sink's Liberty pin capacitance, and each port's `*L`, by node.
fn liberty_loads(net: &Net, pins: &PinCapacitances) -> Result<Vec<f64>, String> {
    let mut loads = vec![0.0; net.nodes.len()];
    for pin in net.sinks() {
        if pin.port {
            let load = pin
                .load
                .ok_or_else(|| format!("net {}: output port {} has no *L", net.name, pin.name))?;
            loads[pin.node] += load;
            continue;
        }
        let cell = pin
            .cell
            .as_deref()
            .ok_or_else(|| format!("net {}: sink {} names no cell (*D)", net.name, pin.name))?;
        let name = pin.name.rsplit([':', '/']).next().unwrap_or("A");
        loads[pin.node] += pins
            .capacitance(cell, name)
            .map_err(|reason| format!("net {}: sink {}: {reason}", net.name, pin.name))?;
    }
    Ok(loads)
}

/// Read a case and fit its sources at every stage, or None when it is over the driver's
/// max_capacitance.
fn plan_net(
    path: &Path,
    set: Set,
    inputs: &Inputs,
    index: usize,
) -> Result<Option<Played>, String> {
    let file = path.display().to_string();
    let net = super::read_net(path)?;
    let loads = liberty_loads(&net, &inputs.pins)?;
    let network = net.network(&loads);
    let total: f64 = network.cap.iter().sum();
    let limit = [Edge::Fall, Edge::Rise]
        .map(|edge| inputs.driver.edge(edge).max_capacitance())
        .into_iter()
        .fold(f64::INFINITY, f64::min);
    if total > limit {
        return Ok(None);
    }

    let named = |what: &str| format!("net {} ({file}): {what}", net.name);
    let mut stages = Vec::new();
    for slew in NET_SLEWS {
        for edge in [Edge::Fall, Edge::Rise] {
            let table: &EdgeModel = inputs.driver.edge(edge);
            let matched = driver::matched_load(total, table, slew, MATCH_ROUNDS, |source| {
                timing::charge_at_half(&network, source)
            })
            .map_err(|reason| named(&format!("{} output at {slew:e} s: {reason}", edge.label())))?;
            let mut sources = vec![(Candidate::Single, Pwl::ramp(&matched.source))];
            let mut refused = Vec::new();
            if set != Set::SeedTwo {
                match timing::two_slope(&network, table, slew, &matched, MATCH_ROUNDS) {
                    Ok(two) => sources.push((
                        Candidate::TwoSlope,
                        Pwl {
                            points: two.points(),
                            rd: matched.source.rd,
                        },
                    )),
                    Err(reason) => refused.push((Candidate::TwoSlope, reason)),
                }
            }
            stages.push(NetStage {
                slew,
                edge,
                sources,
                refused,
            });
        }
    }
    let mut candidates = vec![(Candidate::Single, format!("n{index}a"))];
    if set != Set::SeedTwo {
        candidates.push((Candidate::TwoSlope, format!("n{index}b")));
    }
    Ok(Some(Played {
        net,
        set,
        stages,
        transistor: format!("n{index}t"),
        candidates,
    }))
}
