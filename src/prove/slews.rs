// Slew range of a library's tables

use std::cmp::Ordering;
use std::path::{Path, PathBuf};

use crate::char::config::{Cell, Corner, Library};
use crate::char::deck::Template;
use crate::char::run::{self, Job};
use crate::driver::Edge;
use crate::kit::Header;
use crate::liberty::read::{self as liberty, Group, Lookup};
use crate::prove::driver::{self as deck, Instance, Load, Models, Setting, Window, BOUND, T_IN};
use crate::prove::{figures, summarise, Compared};

/// The heavier load of the direct runs, beside the tables' lightest load.
pub const HEAVY_LOAD: f64 = 5e-15;

/// A fixed input slew of the direct runs, beside the library's slowest output slew.
pub const EXTRA_SLEW: f64 = 1.5e-9;

/// The point whose Liberty and ngspice values are always printed.
pub const EXAMPLE: (&str, &str, f64, f64) = ("olva_inv_hvt", "cell_fall", EXTRA_SLEW, HEAVY_LOAD);

/// Largest time step of a run, the characterisation's.
const STEP: f64 = 2e-12;

/// Output edges with their delay and transition tables.
pub const EDGES: [(Edge, &str, &str); 2] = [
    (Edge::Rise, "cell_rise", "rise_transition"),
    (Edge::Fall, "cell_fall", "fall_transition"),
];

/// An input pin and its limit, in seconds.
#[derive(Clone, Debug, PartialEq)]
pub struct InputPin {
    pub name: String,
    pub max_transition: Option<f64>,
}

/// One cell's output limit and timing tables, in SI units.
#[derive(Clone, Debug, PartialEq)]
pub struct CellTables {
    pub name: String,
    pub output: String,
    pub max_capacitance: f64,
    pub inputs: Vec<InputPin>,
    /// Tables by their Liberty names, in the order of `EDGES`
    pub tables: Vec<(String, Lookup)>,
}

impl CellTables {
    pub fn table(&self, kind: &str) -> Result<&Lookup, String> {
        self.tables
            .iter()
            .find(|(name, _)| name == kind)
            .map(|(_, table)| table)
            .ok_or_else(|| format!("cell {} has no {kind} table", self.name))
    }

    /// The last input slew that every one of its tables covers.
    pub fn last_slew(&self) -> f64 {
        self.tables
            .iter()
            .filter_map(|(_, table)| table.slews.last().copied())
            .fold(f64::INFINITY, f64::min)
    }

    /// The lightest load that any of its tables holds.
    pub fn first_load(&self) -> f64 {
        self.tables
            .iter()
            .filter_map(|(_, table)| table.loads.first().copied())
            .fold(f64::INFINITY, f64::min)
    }
}

/// A positive number of a pin attribute, scaled; None where the pin lacks it.
fn pin_number(pin: &Group, name: &str, scale: f64, place: &str) -> Result<Option<f64>, String> {
    match pin.attribute(name) {
        None => Ok(None),
        Some([text]) => match text.trim().parse::<f64>() {
            Ok(value) if value.is_finite() && value > 0.0 => Ok(Some(value * scale)),
            Ok(value) => Err(format!("{place}: {name} is {value}, not a positive number")),
            Err(_) => Err(format!("{place}: {name} '{text}' is not a number")),
        },
        Some(values) => Err(format!("{place}: garbled {name}: {}", values.join(", "))),
    }
}

/// The named cells of a Liberty text, with its header.
pub fn read_cells(
    text: &str,
    source: &str,
    names: &[String],
) -> Result<(Header, Vec<CellTables>), String> {
    let library = liberty::parse(text, source)?;
    let header = liberty::header(&library, source)?;
    let time = header.time_scale()?;
    let capacitance = header.capacitance_scale()?;
    let mut cells = Vec::new();
    for name in names {
        let group = library
            .subgroups("cell")
            .find(|group| group.args.first() == Some(name))
            .ok_or_else(|| format!("{source}: no cell {name}"))?;

        // Sort the pins by direction
        let mut outputs = Vec::new();
        let mut inputs = Vec::new();
        for pin in group.subgroups("pin") {
            let pin_name = pin
                .args
                .first()
                .ok_or_else(|| format!("{source}: a pin of cell {name} has no name"))?;
            let place = format!("{source}: {name}/{pin_name}");
            match pin.attribute("direction") {
                Some([direction]) if direction == "output" => {
                    let farads = pin_number(pin, "max_capacitance", capacitance, &place)?
                        .ok_or_else(|| format!("{place} has no max_capacitance"))?;
                    outputs.push((pin_name.clone(), farads));
                }
                Some([direction]) if direction == "input" => inputs.push(InputPin {
                    name: pin_name.clone(),
                    max_transition: pin_number(pin, "max_transition", time, &place)?,
                }),
                Some([_]) => {}
                _ => return Err(format!("{place} has no direction")),
            }
        }
        let (output, max_capacitance) = match outputs.as_slice() {
            [one] => one.clone(),
            _ => {
                return Err(format!(
                    "{source}: cell {name} has {} output pins, and one is read",
                    outputs.len()
                ))
            }
        };
        if inputs.is_empty() {
            return Err(format!("{source}: cell {name} has no input pin"));
        }

        let mut tables = Vec::new();
        for (_, delay, transition) in EDGES {
            for kind in [delay, transition] {
                let table = liberty::timing_table(&library, source, name, kind)?;
                check_table(&table).map_err(|e| format!("{source}: {name} {kind}: {e}"))?;
                tables.push((kind.to_string(), table));
            }
        }
        cells.push(CellTables {
            name: name.clone(),
            output,
            max_capacitance,
            inputs,
            tables,
        });
    }
    Ok((header, cells))
}

/// Read a library file's named cells.
pub fn read_file(path: &Path, names: &[String]) -> Result<(Header, Vec<CellTables>), String> {
    let source = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|e| format!("{source}: {e}"))?;
    read_cells(&text, &source, names)
}

/// Refuse an axis that cannot be interpolated.
fn check_axis(axis: &[f64], what: &str) -> Result<(), String> {
    if axis.len() < 2 {
        return Err(format!("the {what} axis has {} points", axis.len()));
    }
    if !axis.windows(2).all(|pair| pair[1] > pair[0]) {
        return Err(format!("the {what} axis {axis:?} does not rise"));
    }
    Ok(())
}

fn check_table(table: &Lookup) -> Result<(), String> {
    check_axis(&table.slews, "slew")?;
    check_axis(&table.loads, "load")?;
    let rows = table.values.len() == table.slews.len();
    if !rows
        || table
            .values
            .iter()
            .any(|row| row.len() != table.loads.len())
    {
        return Err("the values do not fill the axes".into());
    }
    Ok(())
}

/// Interval of an axis that a value is taken in, and its place in it: the first or last
/// interval outside the axis, as OpenSTA takes them.
fn interval(axis: &[f64], value: f64) -> (usize, f64) {
    let last = axis.len() - 2;
    let index = match axis.iter().position(|&point| point > value) {
        None => last,
        Some(0) => 0,
        Some(above) => (above - 1).min(last),
    };
    (
        index,
        (value - axis[index]) / (axis[index + 1] - axis[index]),
    )
}

/// A table's value by bilinear interpolation, and outside the table by linear extrapolation
/// from its outer intervals, as OpenSTA looks a table up.
pub fn lookup(table: &Lookup, slew: f64, load: f64) -> Result<f64, String> {
    check_table(table)?;
    if !(slew.is_finite() && load.is_finite()) {
        return Err(format!("lookup at slew {slew:e} s and load {load:e} F"));
    }
    let (i, u) = interval(&table.slews, slew);
    let (j, v) = interval(&table.loads, load);
    let y = &table.values;
    Ok((1.0 - u) * (1.0 - v) * y[i][j]
        + u * (1.0 - v) * y[i + 1][j]
        + (1.0 - u) * v * y[i][j + 1]
        + u * v * y[i + 1][j + 1])
}

/// A cell's slowest output slew within its max_capacitance, and where its tables give it.
#[derive(Clone, Debug, PartialEq)]
pub struct Slowest {
    pub value: f64,
    pub edge: Edge,
    pub slew: f64,
    pub load: f64,
}

impl Slowest {
    /// Greater value first; a tie goes to the lighter load, the faster input and then the
    /// rising output, so the order of the tables never matters.
    fn order(&self, other: &Slowest) -> Ordering {
        let rank = |edge: Edge| match edge {
            Edge::Rise => 0,
            Edge::Fall => 1,
        };
        self.value
            .total_cmp(&other.value)
            .then(other.load.total_cmp(&self.load))
            .then(other.slew.total_cmp(&self.slew))
            .then(rank(other.edge).cmp(&rank(self.edge)))
    }
}

/// The largest value of a cell's transition tables over every input slew of the table and
/// every load up to max_capacitance. A bilinear table is greatest at a grid point or on the
/// line at max_capacitance, so those are the candidates.
pub fn slowest(cell: &CellTables) -> Result<Slowest, String> {
    let mut found: Option<Slowest> = None;
    for (edge, _, kind) in EDGES {
        let table = cell.table(kind)?;
        for (i, &slew) in table.slews.iter().enumerate() {
            let mut candidates: Vec<(f64, f64)> = table
                .loads
                .iter()
                .zip(&table.values[i])
                .filter(|(&load, _)| load <= cell.max_capacitance)
                .map(|(&load, &value)| (load, value))
                .collect();
            let at_limit = lookup(table, slew, cell.max_capacitance)
                .map_err(|e| format!("cell {} {kind}: {e}", cell.name))?;
            candidates.push((cell.max_capacitance, at_limit));
            for (load, value) in candidates {
                if !value.is_finite() {
                    return Err(format!("cell {} {kind}: {value} is not finite", cell.name));
                }
                let candidate = Slowest {
                    value,
                    edge,
                    slew,
                    load,
                };
                let greater = found
                    .as_ref()
                    .is_none_or(|held| candidate.order(held) == Ordering::Greater);
                if greater {
                    found = Some(candidate);
                }
            }
        }
    }
    found.ok_or_else(|| format!("cell {} has no transition value", cell.name))
}

/// Figures of the coverage: each cell's slowest output slew against the slews that the
/// library's tables cover, and each input pin's max_transition against its cell's tables.
#[derive(Clone, Debug, PartialEq)]
pub struct Coverage {
    /// Greatest slowest output slew over the least last table slew of the library
    pub share: f64,
    pub faults: usize,
    pub slowest: Vec<(String, Slowest)>,
    pub lines: Vec<String>,
}

pub fn coverage(cells: &[CellTables]) -> Result<Coverage, String> {
    if cells.is_empty() {
        return Err("no cell to cover".into());
    }

    // Take the least last slew, because any cell's output can drive any cell's input
    let covered = cells
        .iter()
        .map(CellTables::last_slew)
        .fold(f64::INFINITY, f64::min);
    let mut share: f64 = 0.0;
    let mut faults = 0;
    let mut found = Vec::new();
    let mut lines = vec![format!(
        "# the library's tables cover input slews up to {:.6} ns",
        covered * 1e9
    )];
    for cell in cells {
        let slowest = slowest(cell)?;
        let ratio = slowest.value / covered;
        share = share.max(ratio);
        lines.push(format!(
            "# cover: {} slowest output slew {:.6} ns ({} output, {:.6} ns input, {:.4} fF of max_capacitance {:.4} fF), its tables end at {:.6} ns, {:.4} of the library's last slew",
            cell.name,
            slowest.value * 1e9,
            slowest.edge.label(),
            slowest.slew * 1e9,
            slowest.load * 1e15,
            cell.max_capacitance * 1e15,
            cell.last_slew() * 1e9,
            ratio
        ));
        for pin in &cell.inputs {
            let last = cell.last_slew();
            let fault = match pin.max_transition {
                None => Some("has no max_transition".to_string()),
                Some(limit) if limit > last => Some(format!(
                    "has max_transition {:.6} ns, past its tables' last slew {:.6} ns",
                    limit * 1e9,
                    last * 1e9
                )),
                Some(_) => None,
            };
            if let Some(fault) = fault {
                faults += 1;
                lines.push(format!(
                    "# max_transition: {}/{} {fault}",
                    cell.name, pin.name
                ));
            }
        }
        found.push((cell.name.clone(), slowest));
    }
    Ok(Coverage {
        share,
        faults,
        slowest: found,
        lines,
    })
}

/// Input slews of the direct runs: the library's slowest output slew and the extra slew, in
/// rising order. Slews that round to the same picosecond are run once, at the larger, so that
/// each run's folder, named by its slew in picoseconds, is its own.
pub fn run_slews(coverage: &Coverage) -> Result<Vec<f64>, String> {
    let slowest = coverage
        .slowest
        .iter()
        .map(|(_, s)| s.value)
        .reduce(f64::max)
        .ok_or("no cell's slowest output slew to run")?;
    let mut slews = vec![slowest, EXTRA_SLEW];
    slews.sort_by(|a, b| b.total_cmp(a));
    slews.dedup_by_key(|slew| (*slew * 1e12).round() as i64);
    slews.reverse();
    Ok(slews)
}

/// Loads of the direct runs: the least first load of the library's tables, so that no load is
/// extrapolated, and the heavy load. A lightest load that rounds to the heavy load's
/// attofarad is run once, as the heavy load.
pub fn run_loads(cells: &[CellTables]) -> Result<Vec<f64>, String> {
    let lightest = cells
        .iter()
        .map(CellTables::first_load)
        .reduce(f64::min)
        .ok_or("no cell's tables to take loads from")?;
    if lightest <= 0.0 {
        return Err(format!(
            "the tables' lightest load {:.4} fF is not a positive load",
            lightest * 1e15
        ));
    }
    let attofarads = |load: f64| (load * 1e18).round() as i64;
    match attofarads(lightest).cmp(&attofarads(HEAVY_LOAD)) {
        Ordering::Less => Ok(vec![lightest, HEAVY_LOAD]),
        Ordering::Equal => Ok(vec![HEAVY_LOAD]),
        Ordering::Greater => Err(format!(
            "the tables' lightest load {:.4} fF lies above the {:.4} fF run",
            lightest * 1e15,
            HEAVY_LOAD * 1e15
        )),
    }
}

/// ngspice's delay and transition of one cell, edge, input slew and load.
#[derive(Clone, Debug, PartialEq)]
pub struct Measured {
    pub cell: String,
    pub edge: Edge,
    pub slew: f64,
    pub load: f64,
    pub delay: f64,
    pub transition: f64,
}

/// What the transistor runs of one corner need.
pub struct Runs<'a> {
    /// Thresholds and derate of the Liberty under test
    pub header: &'a Header,
    pub corner: &'a Corner,
    pub models: Models,
    pub template: &'a Template,
    pub out: PathBuf,
    /// Time for the output to settle after the input's ramp
    pub settle: f64,
    pub workers: usize,
}

/// Both output edges of one input slew and load, the falling output first.
fn instance<'a>(runs: &Runs, index: usize, slew: f64, load: f64) -> Instance<'a> {
    let windows = [Edge::Fall, Edge::Rise]
        .into_iter()
        .map(|edge| {
            let ramp = runs.header.ramp_time(slew, edge == Edge::Fall);
            Window {
                edge,
                slew,
                lead: T_IN,
                length: T_IN + ramp + runs.settle,
                edge_time: ramp,
                source: None,
            }
        })
        .collect();
    Instance {
        name: format!("l{index}"),
        about: format!("{:.6} ns input, {:.4} fF", slew * 1e9, load * 1e15),
        load: Load::Lumped(load),
        windows,
    }
}

/// Run each cell at every slew and load in ngspice, one run for each cell and slew.
pub fn simulate(
    runs: &Runs,
    cells: &[&Cell],
    slews: &[f64],
    loads: &[f64],
) -> Result<Vec<Measured>, Vec<String>> {
    let one = |reason: String| vec![reason];
    let corner = &runs.corner.name;
    let mut settings = Vec::new();
    for cell in cells {
        let netlist = std::fs::canonicalize(&cell.netlist)
            .map_err(|e| one(format!("{}: {e}", cell.netlist.display())))?;
        let ports = deck::ports_of(&netlist, &cell.name).map_err(one)?;
        settings.push(Setting {
            header: runs.header,
            corner: runs.corner,
            models: runs.models.clone(),
            netlists: vec![netlist],
            cell: cell.name.clone(),
            ports,
            load_ports: Default::default(),
            t_max: (STEP, STEP),
        });
    }

    // Plan a run for each cell and slew
    let mut jobs = Vec::new();
    let mut planned = Vec::new();
    for (setting, cell) in settings.iter().zip(cells) {
        for &slew in slews {
            let instances: Vec<Instance> = loads
                .iter()
                .enumerate()
                .map(|(index, &load)| instance(runs, index, slew, load))
                .collect();
            let picoseconds = (slew * 1e12).round();
            let what = format!("{picoseconds} ps input");
            let text = deck::render(runs.template, setting, &what, &instances).map_err(one)?;
            jobs.push(Job {
                dir: runs.out.join(format!("{}__{picoseconds}ps", cell.name)),
                deck: text,
                label: format!("{} {corner} {} at {what}", cell.name, deck::DECK),
                env: Vec::new(),
            });
            planned.push((setting, slew, instances));
        }
    }
    let logs = run::run_all(&jobs, runs.workers);

    let mut measured = Vec::new();
    let mut failures = Vec::new();
    for ((job, log), (setting, slew, instances)) in jobs.iter().zip(logs).zip(&planned) {
        let read = log.and_then(|log| deck::read_run(&log, &job.label, setting, instances));
        let windows = match read {
            Ok(windows) => windows,
            Err(reason) => {
                failures.push(reason);
                continue;
            }
        };
        for ((load, instance), edges) in loads.iter().zip(instances).zip(windows) {
            for (window, pins) in instance.windows.iter().zip(edges) {
                let [pin] = pins.as_slice() else {
                    failures.push(format!(
                        "{}: {} pins of one lumped load",
                        job.label,
                        pins.len()
                    ));
                    continue;
                };
                measured.push(Measured {
                    cell: setting.cell.clone(),
                    edge: window.edge,
                    slew: *slew,
                    load: *load,
                    delay: pin.at[1],
                    transition: (pin.at[2] - pin.at[0]) / runs.header.slew_derate_from_library,
                });
            }
        }
    }
    match failures.is_empty() {
        true => Ok(measured),
        false => Err(failures),
    }
}

/// One Liberty value against ngspice.
#[derive(Clone, Debug, PartialEq)]
pub struct Point {
    pub cell: String,
    pub edge: Edge,
    pub table: String,
    pub slew: f64,
    pub load: f64,
    pub compared: Compared,
}

impl Point {
    pub fn describe(&self) -> String {
        format!(
            "{} {} ({} output) at {:.6} ns input, {:.4} fF: Liberty {:.4} ps, ngspice {:.4} ps, {:.4} of the bound",
            self.cell,
            self.table,
            self.edge.label(),
            self.slew * 1e9,
            self.load * 1e15,
            self.compared.value * 1e12,
            self.compared.reference * 1e12,
            self.compared.share()
        )
    }
}

/// The Liberty's extrapolated lookup against every measurement, delay and transition.
pub fn compare(cells: &[CellTables], measured: &[Measured]) -> Result<Vec<Point>, String> {
    let mut points = Vec::new();
    for found in measured {
        let cell = cells
            .iter()
            .find(|cell| cell.name == found.cell)
            .ok_or_else(|| format!("no tables of cell {}", found.cell))?;
        let (_, delay, transition) = EDGES
            .iter()
            .find(|(edge, _, _)| *edge == found.edge)
            .copied()
            .expect("both edges");
        for (kind, reference) in [(delay, found.delay), (transition, found.transition)] {
            let value = lookup(cell.table(kind)?, found.slew, found.load)
                .map_err(|e| format!("cell {} {kind}: {e}", cell.name))?;
            points.push(Point {
                cell: cell.name.clone(),
                edge: found.edge,
                table: kind.to_string(),
                slew: found.slew,
                load: found.load,
                compared: Compared {
                    net: cell.name.clone(),
                    node: cell.output.clone(),
                    input: format!(
                        "{:.6} ns input, {:.4} fF",
                        found.slew * 1e9,
                        found.load * 1e15
                    ),
                    figure: kind.to_string(),
                    value,
                    reference,
                    bound: BOUND,
                },
            });
        }
    }
    Ok(points)
}

/// Figure lines of the direct runs, with every miss and the example point.
pub fn point_figures(points: &[Point]) -> Result<Vec<String>, String> {
    let compared: Vec<Compared> = points.iter().map(|p| p.compared.clone()).collect();
    let summary = summarise(&compared)?;
    let mut lines = figures("", "points", &summary);
    let misses: Vec<&Point> = points.iter().filter(|p| p.compared.share() > 1.0).collect();
    lines.push(format!("misses = {}", misses.len()));
    for point in misses {
        lines.push(format!("# miss: {}", point.describe()));
    }
    let (cell, table, slew, load) = EXAMPLE;
    for point in points {
        if point.cell == cell && point.table == table && point.slew == slew && point.load == load {
            lines.push(format!("# example: {}", point.describe()));
        }
    }
    Ok(lines)
}

/// What one corner's bench reads and where it runs.
pub struct Bench<'a> {
    pub library: &'a Library,
    pub corner: &'a Corner,
    pub models: Models,
    pub liberty: PathBuf,
    pub template: PathBuf,
    pub out: PathBuf,
    pub workers: usize,
}

/// Check that the playback deck's fixed levels are the Liberty's thresholds.
fn check_thresholds(header: &Header) -> Result<(), String> {
    for (name, value) in header.thresholds() {
        let wanted = match name {
            _ if name.starts_with("output_threshold") => 50.0,
            _ if name.starts_with("slew_lower") => 20.0,
            _ if name.starts_with("slew_upper") => 80.0,
            _ => continue,
        };
        if value != wanted {
            return Err(format!(
                "{}: {name} is {value}, and the runs measure at 20%, 50% and 80%",
                header.source
            ));
        }
    }
    Ok(())
}

/// The longest light-load settle time of the library's cells at a corner.
fn longest_settle(library: &Library, corner: &str) -> Result<f64, String> {
    let mut longest: f64 = 0.0;
    for cell in &library.cells {
        longest = longest.max(library.axes_at(corner, &cell.name)?.settle);
    }
    Ok(longest)
}

/// Run the bench and return its figure lines, or every failure.
pub fn run(bench: &Bench) -> Result<Vec<String>, Vec<String>> {
    let one = |reason: String| vec![reason];
    let names: Vec<String> = bench.library.cells.iter().map(|c| c.name.clone()).collect();
    let (header, cells) = read_file(&bench.liberty, &names).map_err(one)?;
    check_thresholds(&header).map_err(one)?;
    let template = Template::read(&bench.template).map_err(one)?;
    let corner = &bench.corner.name;

    // Cover from the tables alone
    let coverage = coverage(&cells).map_err(one)?;
    let mut lines = vec![
        format!(
            "# olva prove slews: {} at {corner}",
            bench.liberty.display()
        ),
        format!("cover_share = {:.6}", coverage.share),
        format!("max_transition_faults = {}", coverage.faults),
    ];
    lines.extend(coverage.lines.iter().cloned());

    // Run the library's slowest slew and the extra slew
    let slews = run_slews(&coverage).map_err(one)?;
    let loads = run_loads(&cells).map_err(one)?;
    let listed = |values: &[f64], scale: f64| {
        let texts: Vec<String> = values.iter().map(|v| format!("{:.4}", v * scale)).collect();
        texts.join(", ")
    };
    eprintln!(
        "olva prove slews: {} cells at {corner}, input slews {} ns, loads {} fF, {} ngspice runs on {} workers",
        cells.len(),
        listed(&slews, 1e9),
        listed(&loads, 1e15),
        cells.len() * slews.len(),
        bench.workers
    );
    if bench.out.exists() {
        std::fs::remove_dir_all(&bench.out)
            .map_err(|e| one(format!("{}: {e}", bench.out.display())))?;
    }
    let runs = Runs {
        header: &header,
        corner: bench.corner,
        models: bench.models.clone(),
        template: &template,
        out: bench.out.clone(),
        settle: longest_settle(bench.library, corner).map_err(one)?,
        workers: bench.workers,
    };
    let members: Vec<&Cell> = bench.library.cells.iter().collect();
    let measured = simulate(&runs, &members, &slews, &loads)?;
    let points = compare(&cells, &measured).map_err(one)?;
    lines.extend(point_figures(&points).map_err(one)?);
    Ok(lines)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(found: f64, wanted: f64) -> bool {
        (found - wanted).abs() <= 1e-9 * wanted.abs()
    }

    /// Slews 1, 2 and 4, loads 10 and 30, every value different.
    fn table() -> Lookup {
        Lookup {
            slews: vec![1.0, 2.0, 4.0],
            loads: vec![10.0, 30.0],
            values: vec![vec![1.0, 3.0], vec![2.0, 7.0], vec![5.0, 11.0]],
        }
    }

    #[test]
    fn lookup_interpolates_inside_and_extrapolates_outside() {
        let table = table();
        // (slew, load, by hand)
        let cases = [
            // Grid points
            (2.0, 30.0, 7.0),
            (4.0, 10.0, 5.0),
            // Off the grid in both axes: u = 0.5, v = 0.25
            (1.5, 15.0, 0.375 + 0.75 + 0.375 + 0.875),
            // Last interval: u = 0.75, v = 0.5
            (3.5, 20.0, 0.25 + 1.875 + 0.875 + 4.125),
            // Past the last slew: u = 1.5 in the last interval, at a grid load
            (5.0, 10.0, -0.5 * 2.0 + 1.5 * 5.0),
            // Below the first slew: u = -0.5 in the first interval
            (0.5, 30.0, 1.5 * 3.0 - 0.5 * 7.0),
            // Past the last load: v = 1.5, at slew 2
            (2.0, 40.0, -0.5 * 2.0 + 1.5 * 7.0),
            // Below the first load: v = -0.25, at slew 1
            (1.0, 5.0, 1.25 * 1.0 - 0.25 * 3.0),
            // Outside both: u = 1.5 and v = 1.5 in the last cell
            (
                5.0,
                40.0,
                0.25 * 2.0 - 0.75 * 5.0 - 0.75 * 7.0 + 2.25 * 11.0,
            ),
            // Outside both the other way: u = -1 and v = -0.5 in the first cell
            (0.0, 0.0, 3.0 * 1.0 - 1.5 * 2.0 - 1.0 * 3.0 + 0.5 * 7.0),
        ];
        for (slew, load, wanted) in cases {
            let found = lookup(&table, slew, load).unwrap();
            println!("slew {slew}, load {load}: {found} against {wanted} by hand");
            assert!(close(found, wanted), "slew {slew}, load {load}: {found}");
        }
    }

    #[test]
    fn lookup_refuses_tables_it_cannot_extrapolate() {
        let mut short = table();
        short.loads = vec![10.0];
        short.values = vec![vec![1.0], vec![2.0], vec![5.0]];
        assert!(lookup(&short, 1.0, 10.0).unwrap_err().contains("1 points"));
        let mut falling = table();
        falling.slews = vec![1.0, 4.0, 2.0];
        assert!(lookup(&falling, 1.0, 10.0).unwrap_err().contains("rise"));
        let mut ragged = table();
        ragged.values[1].pop();
        assert!(lookup(&ragged, 1.0, 10.0).unwrap_err().contains("fill"));
        assert!(lookup(&table(), f64::NAN, 10.0).is_err());
    }

    const HEAD: &str = r#"library ("nokit_tt") {
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.00000, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
"#;

    /// A cell of slews 0.1 and 0.9 ns and loads 0.01 and 0.1 pF whose rise transition at
    /// 0.9 ns rises from 0.5 ns to `rise_end` ns at 0.1 pF, with `limit` as max_capacitance.
    fn cell(name: &str, rise_end: f64, fall_end: f64, limit: &str, transition: &str) -> String {
        let table = |kind: &str, values: [f64; 4]| {
            format!(
                "            {kind} (\"t\") {{\n                index_1 (\"0.1, 0.9\");\n                index_2 (\"0.01, 0.1\");\n                values (\"{}, {}\", \"{}, {}\");\n            }}\n",
                values[0], values[1], values[2], values[3]
            )
        };
        format!(
            "    cell (\"{name}\") {{\n        pin (\"A\") {{\n            direction : input;\n            capacitance : 0.002;\n{transition}        }}\n        pin (\"Y\") {{\n            direction : output;\n{limit}            timing () {{\n            related_pin : \"A\";\n{}{}{}{}            }}\n        }}\n    }}\n",
            table("cell_rise", [0.02, 0.2, 0.05, 0.3]),
            table("rise_transition", [0.03, 0.3, 0.5, rise_end]),
            table("cell_fall", [0.01, 0.1, 0.04, 0.2]),
            table("fall_transition", [0.02, 0.2, 0.4, fall_end]),
        )
    }

    const LIMIT: &str = "            max_capacitance : 0.1;\n";
    const TRANSITION: &str = "            max_transition : 0.9;\n";

    fn library(cells: &[String]) -> String {
        format!("{HEAD}{}}}\n", cells.concat())
    }

    fn read(text: &str, names: &[&str]) -> Result<Vec<CellTables>, String> {
        let names: Vec<String> = names.iter().map(|n| n.to_string()).collect();
        read_cells(text, "nokit.lib", &names).map(|(_, cells)| cells)
    }

    fn covered(text: &str, names: &[&str]) -> Result<Coverage, String> {
        coverage(&read(text, names)?)
    }

    #[test]
    fn cover_share_just_past_one_fails() {
        for (end, over) in [(0.899, false), (0.9, false), (0.901, true)] {
            let text = library(&[cell("nokit_inv", end, 0.6, LIMIT, TRANSITION)]);
            let found = covered(&text, &["nokit_inv"]).unwrap();
            println!("slowest {end} ns: cover share {}", found.share);
            assert!(close(found.share, end / 0.9));
            assert_eq!(found.share > 1.0, over);
            assert_eq!(found.faults, 0);
        }
    }

    #[test]
    fn max_capacitance_between_and_past_the_loads() {
        // Half way along the load axis, and past its end by half an interval
        let cases = [(0.055, 0.5 + 0.5 * 0.4), (0.145, 0.9 + 0.5 * 0.4)];
        for (limit, wanted) in cases {
            let limit_line = format!("            max_capacitance : {limit};\n");
            let text = library(&[cell("nokit_inv", 0.9, 0.6, &limit_line, TRANSITION)]);
            let found = &covered(&text, &["nokit_inv"]).unwrap().slowest[0].1;
            println!("max_capacitance {limit} pF: slowest {:?}", found);
            assert!(close(found.value * 1e9, wanted), "{found:?}");
            assert!(close(found.load, limit * 1e-12));
            assert_eq!(found.edge, Edge::Rise);
            assert!(close(found.slew, 0.9e-9));
        }

        // Below the first load only the limit's line counts
        let text = library(&[cell(
            "nokit_inv",
            0.9,
            0.6,
            "            max_capacitance : 0.001;\n",
            TRANSITION,
        )]);
        let found = &covered(&text, &["nokit_inv"]).unwrap().slowest[0].1;
        let wanted = 0.5 - 0.1 * 0.4;
        assert!(close(found.value * 1e9, wanted), "{found:?}");
    }

    #[test]
    fn slowest_edge_and_cell_in_either_order() {
        // Rise slower, then fall slower
        for (rise, fall, edge) in [(0.8, 0.7, Edge::Rise), (0.7, 0.8, Edge::Fall)] {
            let text = library(&[cell("nokit_inv", rise, fall, LIMIT, TRANSITION)]);
            let found = &covered(&text, &["nokit_inv"]).unwrap().slowest[0].1;
            println!("rise {rise}, fall {fall}: {found:?}");
            assert_eq!(found.edge, edge);
            assert!(close(found.value * 1e9, 0.8));
        }

        // The worse cell sets the share, whichever comes first
        let slow = cell("nokit_slow", 1.8, 0.6, LIMIT, TRANSITION);
        let fast = cell("nokit_fast", 0.45, 0.6, LIMIT, TRANSITION);
        for order in [[&slow, &fast], [&fast, &slow]] {
            let text = library(&[order[0].clone(), order[1].clone()]);
            let found = covered(&text, &["nokit_slow", "nokit_fast"]).unwrap();
            println!("cover share {}", found.share);
            assert!(close(found.share, 2.0));
        }

        // A tie goes to the lighter load whatever the table order
        let tied = |first: Slowest, second: Slowest| match first.order(&second) {
            Ordering::Greater => first,
            _ => second,
        };
        let light = Slowest {
            value: 1.0,
            edge: Edge::Fall,
            slew: 0.9,
            load: 0.05,
        };
        let heavy = Slowest {
            load: 0.1,
            edge: Edge::Rise,
            ..light.clone()
        };
        assert_eq!(tied(light.clone(), heavy.clone()), light);
        assert_eq!(tied(heavy.clone(), light.clone()), light);
    }

    #[test]
    fn last_slew_is_the_least_over_the_library() {
        // A cell whose tables end at 0.45 ns covers half of what the other gives
        let short = cell("nokit_short", 0.4, 0.3, LIMIT, "").replace("0.1, 0.9", "0.1, 0.45");
        let long = cell("nokit_long", 0.9, 0.6, LIMIT, TRANSITION);
        for order in [[&short, &long], [&long, &short]] {
            let text = library(&[order[0].clone(), order[1].clone()]);
            let found = covered(&text, &["nokit_long", "nokit_short"]).unwrap();
            assert!(close(found.share, 2.0), "{}", found.share);
            assert_eq!(found.faults, 1);
        }
    }

    #[test]
    fn max_transition_just_past_the_last_slew_or_missing_is_a_fault() {
        for (line, faults) in [
            ("            max_transition : 0.9;\n", 0),
            ("            max_transition : 0.899;\n", 0),
            ("            max_transition : 0.901;\n", 1),
            ("", 1),
        ] {
            let text = library(&[cell("nokit_inv", 0.8, 0.6, LIMIT, line)]);
            let found = covered(&text, &["nokit_inv"]).unwrap();
            println!("{:?}: {} faults", line.trim(), found.faults);
            assert_eq!(found.faults, faults);
            if faults > 0 {
                assert!(found.lines.iter().any(|l| l.contains("nokit_inv/A")));
            }
        }
    }

    #[test]
    fn missing_or_garbled_libraries_fail() {
        let good = cell("nokit_inv", 0.8, 0.6, LIMIT, TRANSITION);
        let fails = |text: String, says: &str| {
            let error = covered(&text, &["nokit_inv"]).unwrap_err();
            println!("{says}: {error}");
            assert!(error.contains(says), "{error}");
        };
        fails(library(&[good.replace(LIMIT, "")]), "no max_capacitance");
        fails(
            library(&[good.replace("max_capacitance : 0.1", "max_capacitance : lots")]),
            "'lots' is not a number",
        );
        fails(
            library(&[good.replace("max_capacitance : 0.1", "max_capacitance : 0")]),
            "not a positive number",
        );
        fails(
            library(&[good.replace("max_transition : 0.9", "max_transition : x")]),
            "'x' is not a number",
        );
        fails(
            library(&[good.replace("fall_transition", "fall_power")]),
            "no fall_transition table",
        );
        fails(
            library(&[good.replace("0.5, 0.8", "0.5, 0.8x")]),
            "is not a number",
        );
        fails(
            library(std::slice::from_ref(&good)).replace("    time_unit : \"1ns\";\n", ""),
            "time_unit",
        );
        fails(library(&[]), "no cell nokit_inv");
        fails(
            library(std::slice::from_ref(&good))[..200].to_string(),
            "syntax error",
        );
        let error = read_file(Path::new("nokit/nokit.lib"), &["nokit_inv".into()]).unwrap_err();
        assert!(error.contains("nokit/nokit.lib"), "{error}");
        assert!(coverage(&[]).is_err());
    }

    fn measured(cell: &str, edge: Edge, slew: f64, load: f64, delay: f64) -> Measured {
        Measured {
            cell: cell.into(),
            edge,
            slew,
            load,
            delay,
            transition: 1e-10,
        }
    }

    #[test]
    fn points_take_their_edge_tables_and_the_worst_in_either_order() {
        let text = library(&[cell("nokit_inv", 0.8, 0.6, LIMIT, TRANSITION)]);
        let cells = read(&text, &["nokit_inv"]).unwrap();

        // Past the last slew: 0.05 + (0.05 - 0.02) * (1.3 - 0.9) / 0.8 ns at 0.01 pF
        let rise = measured("nokit_inv", Edge::Rise, 1.3e-9, 10e-15, 62.5e-12);
        let fall = measured("nokit_inv", Edge::Fall, 1.3e-9, 10e-15, 50e-12);
        let points = compare(&cells, &[rise.clone(), fall.clone()]).unwrap();
        let tables: Vec<&str> = points.iter().map(|p| p.table.as_str()).collect();
        assert_eq!(
            tables,
            [
                "cell_rise",
                "rise_transition",
                "cell_fall",
                "fall_transition"
            ]
        );
        assert!(close(points[0].compared.value * 1e9, 0.065));
        assert!(close(points[2].compared.value * 1e9, 0.055));

        // The rise delay passes by 2.5 ps on 62.5 ps, and the fall misses by 5 ps on 50 ps
        for order in [[&points[0], &points[2]], [&points[2], &points[0]]] {
            let pair = [order[0].clone(), order[1].clone()];
            let lines = point_figures(&pair).unwrap();
            println!("{lines:#?}");
            assert!(lines.contains(&"misses = 1".to_string()), "{lines:?}");
            assert!(lines.contains(&"worst_share = 2.000000".to_string()));
            assert!(lines
                .iter()
                .any(|l| l.starts_with("# miss: nokit_inv cell_fall")));
        }

        // A cell without tables, or no point at all, fails
        let stray = measured("nokit_nand", Edge::Rise, 1e-9, 1e-15, 1e-11);
        assert!(compare(&cells, &[stray])
            .unwrap_err()
            .contains("nokit_nand"));
        assert!(point_figures(&[]).is_err());
    }

    fn coverage_of(values: &[f64]) -> Coverage {
        let slowest = |value: f64| Slowest {
            value,
            edge: Edge::Rise,
            slew: 0.9e-9,
            load: 0.64e-12,
        };
        Coverage {
            share: 1.0,
            faults: 0,
            slowest: values
                .iter()
                .enumerate()
                .map(|(index, &value)| (format!("nokit_{index}"), slowest(value)))
                .collect(),
            lines: Vec::new(),
        }
    }

    #[test]
    fn run_slews_are_the_library_slowest_and_the_extra_slew() {
        // (slowest of each cell, wanted slews)
        let cases = [
            (vec![2e-9, 3e-9, 2.5e-9], vec![EXTRA_SLEW, 3e-9]),
            (vec![0.4e-9, 1.2e-9], vec![1.2e-9, EXTRA_SLEW]),
            // 1500.4 ps rounds to the extra slew's picosecond, and 1500.6 ps does not
            (vec![1.5004e-9, 0.7e-9], vec![1.5004e-9]),
            (vec![1.5006e-9, 0.7e-9], vec![EXTRA_SLEW, 1.5006e-9]),
            (vec![1.4996e-9], vec![EXTRA_SLEW]),
        ];
        for (values, wanted) in cases {
            let mut found = coverage_of(&values);
            println!("slowest {values:?}: run slews {:?}", run_slews(&found));
            assert_eq!(run_slews(&found).unwrap(), wanted);
            found.slowest.reverse();
            assert_eq!(run_slews(&found).unwrap(), wanted);
        }
        assert!(run_slews(&coverage_of(&[])).is_err());
    }

    /// One cell whose four tables take `loads`, in pF, as their load axis.
    fn loaded(name: &str, loads: &str) -> String {
        cell(name, 0.8, 0.6, LIMIT, TRANSITION)
            .replace("index_2 (\"0.01, 0.1\")", &format!("index_2 (\"{loads}\")"))
    }

    #[test]
    fn run_loads_are_the_least_first_load_and_5_ff() {
        // The lighter cell sets the load, whichever comes first
        let light = loaded("nokit_light", "0.0005, 0.1");
        let heavy = loaded("nokit_heavy", "0.001, 0.1");
        for order in [[&light, &heavy], [&heavy, &light]] {
            let text = library(&[order[0].clone(), order[1].clone()]);
            let cells = read(&text, &["nokit_heavy", "nokit_light"]).unwrap();
            let loads = run_loads(&cells).unwrap();
            println!("run loads {loads:?}");
            assert_eq!(loads.len(), 2);
            assert!(close(loads[0], 0.5e-15), "{loads:?}");
            assert_eq!(loads[1], HEAVY_LOAD);
        }

        // One table lighter than the cell's others sets it too
        let text = library(&[heavy.clone()]);
        let mut cells = read(&text, &["nokit_heavy"]).unwrap();
        for index in 0..cells[0].tables.len() {
            let mut moved = cells.clone();
            moved[0].tables[index].1.loads[0] = 0.2e-15;
            let loads = run_loads(&moved).unwrap();
            println!("table {index} at 0.2 fF: run loads {loads:?}");
            assert_eq!(loads, vec![0.2e-15, HEAVY_LOAD]);
        }

        // At 5 fF one load is run, and just past it the library fails
        for (first, wanted) in [("0.004999", 2), ("0.005", 1)] {
            let text = library(&[loaded("nokit_inv", &format!("{first}, 0.1"))]);
            let loads = run_loads(&read(&text, &["nokit_inv"]).unwrap()).unwrap();
            println!("first load {first} pF: run loads {loads:?}");
            assert_eq!(loads.len(), wanted);
            assert_eq!(loads.last(), Some(&HEAVY_LOAD));
        }
        let text = library(&[loaded("nokit_inv", "0.005001, 0.1")]);
        let error = run_loads(&read(&text, &["nokit_inv"]).unwrap()).unwrap_err();
        println!("first load 0.005001 pF: {error}");
        assert!(error.contains("5.0010 fF lies above"), "{error}");

        // A load that is not positive, or no cell at all, fails
        cells[0].tables[0].1.loads[0] = 0.0;
        assert!(run_loads(&cells).unwrap_err().contains("not a positive"));
        assert!(run_loads(&[]).is_err());
    }

    #[test]
    fn thresholds_other_than_the_deck_levels_fail() {
        let (header, _) = read_cells(&library(&[]), "nokit.lib", &[]).unwrap();
        assert!(check_thresholds(&header).is_ok());
        let text = library(&[]).replace(
            "slew_upper_threshold_pct_fall : 80",
            "slew_upper_threshold_pct_fall : 70",
        );
        let (header, _) = read_cells(&text, "nokit.lib", &[]).unwrap();
        assert!(check_thresholds(&header)
            .unwrap_err()
            .contains("slew_upper_threshold_pct_fall"));
    }
}
