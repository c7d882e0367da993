// Driver characterisation in ngspice

pub mod config;
pub mod deck;
pub mod measure;
pub mod run;

use std::collections::HashMap;
use std::path::{Path, PathBuf};

use crate::driver::{self, CellDriver, Crossings, EdgeModel};
use crate::kit::{self, Header, Kit};
use config::{Cell, Corner, Library};

use deck::{Template, Values};

/// Table axes and edge timing of one library, chosen for its own delays and loads.
#[derive(Clone, Debug, PartialEq)]
pub struct Axes {
    /// Input slews, in seconds (table slew, between the kit's slew thresholds).
    pub slews: Vec<f64>,
    /// Output loads, in farads.
    pub loads: Vec<f64>,
    /// Table point at which pin capacitance is measured (slew and load indices).
    pub pin_point: (usize, usize),
    /// Time from an input edge's end to the next edge, and from the second edge to the end.
    pub settle: f64,
    /// Heavy loads, which run in decks of their own with longer settle times, lightest first
    pub heavy: Vec<Heavy>,
}

/// Loads from index `from` of the load axis on, and their settle time.
#[derive(Clone, Debug, PartialEq)]
pub struct Heavy {
    pub from: usize,
    pub settle: f64,
}

impl Axes {
    pub fn points(&self) -> usize {
        self.slews.len() * self.loads.len()
    }

    /// Slew and load of point `index`, which counts loads within slews.
    pub fn point(&self, index: usize) -> (f64, f64) {
        (
            self.slews[index / self.loads.len()],
            self.loads[index % self.loads.len()],
        )
    }

    /// Settle time of point `index`.
    pub fn settle_of(&self, index: usize) -> f64 {
        let load = index % self.loads.len();
        self.heavy
            .iter()
            .rev()
            .find(|heavy| load >= heavy.from)
            .map_or(self.settle, |heavy| heavy.settle)
    }

    /// The name of point `index` in messages.
    pub fn point_name(&self, index: usize) -> String {
        let (slew, load) = self.point(index);
        format!(
            "point {index} (slew {} ns, load {} pF)",
            slew * 1e9,
            load * 1e12
        )
    }
}

/// The axes of a library, by its name.
///
/// The 1.8 V library's slews are eight because the check between grid points needs them (the
/// README's Characterisation section), and its loads run on to 0.64 pF. The 5 V library's are
/// chosen for its own delays and loads, as the README gives.
pub fn axes(library: &str) -> Result<Axes, String> {
    match library {
        "olva_1v8" => Ok(Axes {
            slews: vec![
                0.01e-9, 0.03e-9, 0.07e-9, 0.15e-9, 0.3e-9, 0.5e-9, 0.7e-9, 0.9e-9,
            ],
            loads: vec![
                0.5e-15, 1.2e-15, 2.5e-15, 5e-15, 10e-15, 20e-15, 40e-15, 80e-15, 160e-15, 320e-15,
                640e-15,
            ],
            pin_point: (2, 2),
            settle: 8e-9,
            heavy: vec![
                Heavy {
                    from: 8,
                    settle: HEAVY_SETTLE,
                },
                Heavy {
                    from: 10,
                    settle: HEAVIEST_SETTLE,
                },
            ],
        }),
        "olva_5v0" => Ok(Axes {
            slews: vec![
                0.03e-9, 0.07e-9, 0.15e-9, 0.3e-9, 0.6e-9, 1.0e-9, 1.4e-9, 1.9e-9, 2.5e-9,
            ],
            loads: vec![
                1e-15, 2.5e-15, 5e-15, 7.5e-15, 10e-15, 20e-15, 40e-15, 80e-15, 160e-15, 320e-15,
                640e-15,
            ],
            pin_point: (1, 2),
            settle: 16e-9,
            heavy: Vec::new(),
        }),
        other => Err(format!(
            "library {other} has no table axes; olva char knows olva_1v8 and olva_5v0"
        )),
    }
}

/// Device-points that one run may hold: four devices at 64 points. A deck with more is split
/// over several runs by its points, so that no run holds the worker pool up (the kit's inv_4,
/// eight devices, took about 75 s in one run against about 17 s for a two-device cell).
pub const RUN_DEVICE_POINTS: usize = 256;

/// Settle times of the 1.8 V library's loads of 0.16 and 0.32 pF, and of 0.64 pF.
const HEAVY_SETTLE: f64 = 32e-9;
const HEAVIEST_SETTLE: f64 = 64e-9;

/// Output within this share of the rail counts as settled before the next edge.
const SETTLED: f64 = 0.01;

const T_START: f64 = 0.1e-9;
const OPTIONS: &str = "reltol=1e-4";
const T_STEP: f64 = 1e-12;
const T_MAX: f64 = 2e-12;
/// The transient runs this far past t_stop, the last time at which a value is found.
const T_END: f64 = 0.1e-9;

/// Everything measured for one cell at one corner, in SI units.
#[derive(Clone, Debug)]
pub struct CellModel {
    pub name: String,
    pub area: Option<f64>,
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub cell_rise: Vec<Vec<f64>>,
    pub cell_fall: Vec<Vec<f64>>,
    pub rise_transition: Vec<Vec<f64>>,
    pub fall_transition: Vec<Vec<f64>>,
    pub rise_energy: Vec<Vec<f64>>,
    pub fall_energy: Vec<Vec<f64>>,
    /// Ramp-plus-resistance source of each output edge at every grid point
    pub driver: CellDriver,
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
    /// Leakage power with the input low and high.
    pub leakage_low: f64,
    pub leakage_high: f64,
}

/// Where decks come from and runs go.
pub struct Setup {
    pub kit: Kit,
    pub header: Header,
    pub decks: PathBuf,
    pub runs: PathBuf,
    pub workers: usize,
}

/// Numbers formatted for SPICE.
fn num(value: f64) -> String {
    format!("{value:e}")
}

fn ports(netlist: &Path, cell: &str) -> Result<String, String> {
    let mut nodes = Vec::new();
    for port in kit::netlist_ports(netlist, cell)? {
        let node = match port.to_ascii_uppercase().as_str() {
            "A" => "a{point}",
            "Y" => "y{point}",
            "VPWR" | "VPB" => "s{point}",
            "VGND" | "VNB" => "0",
            other => {
                return Err(format!(
                    "{}: {cell} has port {other}, which no deck drives",
                    netlist.display()
                ))
            }
        };
        nodes.push(node);
    }
    for needed in ["a{point}", "y{point}", "s{point}", "0"] {
        if !nodes.contains(&needed) {
            return Err(format!(
                "{}: {cell} lacks a port for {needed}",
                netlist.display()
            ));
        }
    }
    Ok(nodes.join(" "))
}

/// Fields shared by every deck of one cell and corner.
pub fn globals(setup: &Setup, cell: &Cell, corner: &Corner) -> Result<Values, String> {
    let header = &setup.header;
    let vdd = corner.vdd;
    let level = |pct: f64| num(vdd * pct / 100.0);
    let mut values = Values::new();
    let mut set = |k: &str, v: String| {
        values.insert(k.to_string(), v);
    };
    set("cell", cell.name.clone());
    set("corner", corner.name.clone());
    set("models", setup.kit.models().display().to_string());
    set("process", corner.process.clone());
    set(
        "netlist",
        std::fs::canonicalize(&cell.netlist)
            .map_err(|e| format!("{}: {e}", cell.netlist.display()))?
            .display()
            .to_string(),
    );
    set("temp", num(corner.temp));
    set("options", OPTIONS.to_string());
    set("vdd", num(vdd));
    set("ports", ports(&cell.netlist, &cell.name)?);
    set("in_rise", level(header.input_threshold_pct_rise));
    set("in_fall", level(header.input_threshold_pct_fall));
    set("out_rise", level(header.output_threshold_pct_rise));
    set("out_fall", level(header.output_threshold_pct_fall));
    set(
        "slew_lower_rise",
        level(header.slew_lower_threshold_pct_rise),
    );
    set(
        "slew_upper_rise",
        level(header.slew_upper_threshold_pct_rise),
    );
    set(
        "slew_lower_fall",
        level(header.slew_lower_threshold_pct_fall),
    );
    set(
        "slew_upper_fall",
        level(header.slew_upper_threshold_pct_fall),
    );
    set("level_20", level(20.0));
    set("level_50", level(50.0));
    set("level_80", level(80.0));
    set("t_step", num(T_STEP));
    set("t_max", num(T_MAX));
    Ok(values)
}

/// Edge times of a point whose input rises, settles and falls.
#[derive(Clone, Debug)]
pub struct Schedule {
    t_rise: f64,
    t_fall: f64,
    t_stop: f64,
}

fn schedule(header: &Header, longest_slew: f64, settle: f64) -> Schedule {
    let ramp = header
        .ramp_time(longest_slew, true)
        .max(header.ramp_time(longest_slew, false));
    let t_fall = T_START + ramp + settle;
    Schedule {
        t_rise: T_START,
        t_fall,
        t_stop: t_fall + ramp + settle,
    }
}

fn switching_point(header: &Header, when: &Schedule, point: &str, slew: f64, load: f64) -> Values {
    let mut values = Values::new();
    let mut set = |k: &str, v: String| {
        values.insert(k.to_string(), v);
    };
    set("point", point.to_string());
    set("slew", format!("{}", slew * 1e9));
    set("load", format!("{}", load * 1e12));
    set("load_farad", num(load));
    set("t_rise", num(when.t_rise));
    set(
        "t_rise_end",
        num(when.t_rise + header.ramp_time(slew, true)),
    );
    set("t_fall", num(when.t_fall));
    set(
        "t_fall_end",
        num(when.t_fall + header.ramp_time(slew, false)),
    );
    values
}

/// The instance names of the pin capacitance point and the two leakage states.
const PIN: &str = "pin";
const LOW: &str = "low";
const HIGH: &str = "high";

/// What one ngspice run of a cell and corner measures: some of the table points, all with the
/// same settle time, and in the first run also the pin capacitance and the leakage.
#[derive(Clone, Debug, PartialEq)]
pub struct Part {
    pub delay: Vec<usize>,
    pub settle: f64,
    pub pincap: bool,
    pub leakage: bool,
}

/// Split a cell's measurements by settle time, and each group over runs of at most
/// `RUN_DEVICE_POINTS` device-points.
pub fn parts(axes: &Axes, devices: usize) -> Vec<Part> {
    let mut groups: Vec<(f64, Vec<usize>)> = Vec::new();
    for index in 0..axes.points() {
        let settle = axes.settle_of(index);
        match groups.iter_mut().find(|(s, _)| *s == settle) {
            Some((_, points)) => points.push(index),
            None => groups.push((settle, vec![index])),
        }
    }
    let mut parts = Vec::new();
    for (settle, points) in groups {
        let most = (RUN_DEVICE_POINTS / devices.max(1)).max(1);
        let runs = points.len().div_ceil(most);
        let size = points.len().div_ceil(runs);
        for chunk in points.chunks(size) {
            parts.push(Part {
                delay: chunk.to_vec(),
                settle,
                pincap: parts.is_empty(),
                leakage: parts.is_empty(),
            });
        }
    }
    parts
}

/// The deck of one run: the template filled with the points of `part`.
pub fn render(
    setup: &Setup,
    axes: &Axes,
    cell: &Cell,
    corner: &Corner,
    part: &Part,
) -> Result<String, String> {
    let header = &setup.header;
    let mut fields = globals(setup, cell, corner)?;

    // Table points share one schedule, set by the longest slew and the part's settle time
    let when = schedule(header, axes.slews[axes.slews.len() - 1], part.settle);
    fields.insert("t_stop".into(), num(when.t_stop));
    fields.insert("t_end".into(), num(when.t_stop + T_END));
    let delay: Vec<Values> = part
        .delay
        .iter()
        .map(|&index| {
            let (slew, load) = axes.point(index);
            switching_point(header, &when, &index.to_string(), slew, load)
        })
        .collect();

    // The pin capacitance point has its own, shorter edges
    let mut pincap = Vec::new();
    if part.pincap {
        let (si, li) = axes.pin_point;
        let pin_when = schedule(header, axes.slews[si], axes.settle);
        let mut point = switching_point(header, &pin_when, PIN, axes.slews[si], axes.loads[li]);
        point.insert("t_stop".into(), num(pin_when.t_stop));
        pincap.push(point);
    }

    let mut leakage = Vec::new();
    if part.leakage {
        for (name, input) in [(LOW, 0.0), (HIGH, corner.vdd)] {
            let mut point = Values::new();
            point.insert("point".into(), name.into());
            point.insert("input".into(), num(input));
            leakage.push(point);
        }
    }
    Template::read(&setup.decks.join(DECK))?.render_blocks(
        &fields,
        &[
            ("delay", &delay),
            ("pincap", &pincap),
            ("leakage", &leakage),
            ("leakage_print", &leakage),
        ],
    )
}

/// The characterisation deck template in `decks/`.
pub const DECK: &str = "char.sp";

/// The name of the table point, pin point or leakage state of a measurement, for messages.
fn point_of(axes: &Axes, name: &str) -> String {
    let suffix = name.rsplit('_').next().unwrap_or("");
    match suffix {
        PIN => "pin capacitance point".to_string(),
        LOW => "input low".to_string(),
        HIGH => "input high".to_string(),
        _ => match suffix.parse::<usize>() {
            Ok(index) if index < axes.points() => axes.point_name(index),
            _ => format!("measurement {name}"),
        },
    }
}

/// Read the log of one run, naming its deck in every fault.
pub fn read_log(axes: &Axes, deck: &str, log: &str) -> Result<HashMap<String, f64>, String> {
    measure::parse(deck, log, &|name| point_of(axes, name))
}

fn check_settled(
    values: &HashMap<String, f64>,
    deck: &str,
    suffix: &str,
    point: &str,
    vdd: f64,
) -> Result<(), String> {
    let low = measure::take(values, deck, &format!("low_before_fall_{suffix}"), point)?;
    let high = measure::take(values, deck, &format!("high_at_end_{suffix}"), point)?;
    if low > SETTLED * vdd || high < (1.0 - SETTLED) * vdd {
        return Err(format!(
            "{deck}: {point}: output not settled before the next edge ({low:.4} V low, {high:.4} V high)"
        ));
    }
    Ok(())
}

/// Input capacitance, rise and fall, from the pin point's input charge over each swing.
pub fn pin_capacitance(
    values: &HashMap<String, f64>,
    deck: &str,
    vdd: f64,
) -> Result<(f64, f64), String> {
    let point = "pin capacitance point";
    check_settled(values, deck, PIN, point, vdd)?;
    let rise = measure::take(values, deck, &format!("charge_in_rise_{PIN}"), point)?;
    let fall = measure::take(values, deck, &format!("charge_in_fall_{PIN}"), point)?;
    // The source sinks the charge of a rising input, so ngspice reports it negative
    let rise_capacitance = -rise / vdd;
    let fall_capacitance = fall / vdd;
    if rise_capacitance <= 0.0 || fall_capacitance <= 0.0 {
        return Err(format!(
            "{deck}: input charge has the wrong sign ({rise:e} C rise, {fall:e} C fall)"
        ));
    }
    Ok((rise_capacitance, fall_capacitance))
}

/// Leakage power with the input low and high.
pub fn leakage(values: &HashMap<String, f64>, deck: &str, vdd: f64) -> Result<(f64, f64), String> {
    Ok((
        vdd * measure::take(values, deck, &format!("leakage_{LOW}"), "input low")?,
        vdd * measure::take(values, deck, &format!("leakage_{HIGH}"), "input high")?,
    ))
}

fn grid<F: Fn(usize) -> Result<f64, String>>(
    axes: &Axes,
    value: F,
) -> Result<Vec<Vec<f64>>, String> {
    (0..axes.slews.len())
        .map(|i| {
            (0..axes.loads.len())
                .map(|j| value(i * axes.loads.len() + j))
                .collect()
        })
        .collect()
}

/// Turn the measurements of one cell and corner, from all its runs, into its model.
fn assemble(
    setup: &Setup,
    axes: &Axes,
    cell: &Cell,
    corner: &Corner,
    deck: &str,
    values: &HashMap<String, f64>,
) -> Result<CellModel, String> {
    let vdd = corner.vdd;
    let derate = setup.header.slew_derate_from_library;
    let (leakage_low, leakage_high) = leakage(values, deck, vdd)?;
    let (rise_capacitance, fall_capacitance) = pin_capacitance(values, deck, vdd)?;

    // Delay, transition and internal energy
    for index in 0..axes.points() {
        check_settled(
            values,
            deck,
            &index.to_string(),
            &axes.point_name(index),
            vdd,
        )?;
    }
    let get = |name: &str, index: usize| {
        measure::take(
            values,
            deck,
            &format!("{name}_{index}"),
            &axes.point_name(index),
        )
    };
    let positive = |name: &str, index: usize| -> Result<f64, String> {
        let value = get(name, index)?;
        if value <= 0.0 {
            return Err(format!(
                "{deck}: {}: {name} is {value:e}, not positive",
                axes.point_name(index)
            ));
        }
        Ok(value)
    };
    let longest = axes.slews[axes.slews.len() - 1];
    let windows = |index: usize| {
        let when = schedule(&setup.header, longest, axes.settle_of(index));
        (when.t_fall - when.t_rise, when.t_stop - when.t_fall)
    };
    // Fit the driver model at every point from its three crossings
    let edge = |edge: &str| -> Result<EdgeModel, String> {
        let mut tables = [Vec::new(), Vec::new(), Vec::new()];
        for (i, _) in axes.slews.iter().enumerate() {
            let mut rows = [Vec::new(), Vec::new(), Vec::new()];
            for (j, &load) in axes.loads.iter().enumerate() {
                let k = i * axes.loads.len() + j;
                let measured = Crossings {
                    early: get(&format!("{edge}_at20"), k)?,
                    middle: get(&format!("{edge}_at50"), k)?,
                    late: get(&format!("{edge}_at80"), k)?,
                };
                let source = driver::fit(&measured, load).map_err(|reason| {
                    format!(
                        "{deck}: {}: {edge} output driver model: {reason}",
                        axes.point_name(k)
                    )
                })?;
                for (row, value) in rows.iter_mut().zip([source.t0, source.tr, source.rd]) {
                    row.push(value);
                }
            }
            for (table, row) in tables.iter_mut().zip(rows) {
                table.push(row);
            }
        }
        let [t0, tr, rd] = tables;
        Ok(EdgeModel {
            slews: axes.slews.clone(),
            loads: axes.loads.clone(),
            t0,
            tr,
            rd,
        })
    };
    Ok(CellModel {
        name: cell.name.clone(),
        area: None,
        slews: axes.slews.clone(),
        loads: axes.loads.clone(),
        cell_rise: grid(axes, |k| get("cell_rise", k))?,
        cell_fall: grid(axes, |k| get("cell_fall", k))?,
        rise_transition: grid(axes, |k| Ok(positive("rise_transition", k)? / derate))?,
        fall_transition: grid(axes, |k| Ok(positive("fall_transition", k)? / derate))?,
        // The supply delivers C V^2 to a rising output; half of it is stored in the load
        rise_energy: grid(axes, |k| {
            let load = axes.point(k).1;
            Ok(-vdd * get("charge_rise", k)? - leakage_low * windows(k).1 - load * vdd * vdd)
        })?,
        fall_energy: grid(axes, |k| {
            Ok(-vdd * get("charge_fall", k)? - leakage_high * windows(k).0)
        })?,
        driver: CellDriver {
            name: cell.name.clone(),
            rise: edge("rise")?,
            fall: edge("fall")?,
        },
        rise_capacitance,
        fall_capacitance,
        leakage_low,
        leakage_high,
    })
}

/// Characterise every cell of `cells` at every corner of `corners`.
pub fn characterise(
    setup: &Setup,
    library: &Library,
    cells: &[Cell],
    corners: &[Corner],
) -> Result<Vec<(Corner, Vec<CellModel>)>, String> {
    let axes = &library.axes;
    let mut jobs = Vec::new();
    let mut costs = Vec::new();
    let mut plans = Vec::new();
    for corner in corners {
        for cell in cells {
            let devices = kit::netlist_devices(&cell.netlist, &cell.name)?;
            let parts = parts(axes, devices);
            let dir = setup
                .runs
                .join(&library.name)
                .join(&corner.name)
                .join(&cell.name);
            let first = jobs.len();
            for (index, part) in parts.iter().enumerate() {
                let span =
                    schedule(&setup.header, axes.slews[axes.slews.len() - 1], part.settle).t_stop;
                let points = part.delay.len() + usize::from(part.pincap);
                costs.push(devices * points * (span / T_MAX) as usize);
                let label = if parts.len() == 1 {
                    format!("{} {} {DECK}", cell.name, corner.name)
                } else {
                    format!(
                        "{} {} {DECK} run {} of {}",
                        cell.name,
                        corner.name,
                        index + 1,
                        parts.len()
                    )
                };
                jobs.push(run::Job {
                    dir: dir.join(format!("run{}", index + 1)),
                    deck: render(setup, axes, cell, corner, part)?,
                    label,
                    env: Vec::new(),
                });
            }
            plans.push((corner.clone(), cell.clone(), first..jobs.len()));
        }
    }

    // Start the longest runs first, so that no long run is left to the end of the pool
    let mut order: Vec<usize> = (0..jobs.len()).collect();
    order.sort_by_key(|&index| std::cmp::Reverse(costs[index]));
    let mut place = vec![0; jobs.len()];
    for (queued, &index) in order.iter().enumerate() {
        place[index] = queued;
    }
    let mut slots: Vec<Option<run::Job>> = jobs.into_iter().map(Some).collect();
    let queue: Vec<run::Job> = order.iter().map(|&i| slots[i].take().unwrap()).collect();
    let logs = run::run_all(&queue, setup.workers);

    let mut faults = Vec::new();
    let mut results: Vec<(Corner, Vec<CellModel>)> =
        corners.iter().map(|c| (c.clone(), Vec::new())).collect();
    for (corner, cell, range) in &plans {
        let deck = format!("{} {} {DECK}", cell.name, corner.name);
        let mut values = HashMap::new();
        let mut read = Ok(());
        for index in range.clone().map(|index| place[index]) {
            match logs[index]
                .as_ref()
                .map_err(|e| e.clone())
                .and_then(|log| read_log(axes, &queue[index].label, log))
            {
                Ok(found) => values.extend(found),
                Err(error) => {
                    read = Err(error);
                    break;
                }
            }
        }
        let model = read
            .and_then(|_| assemble(setup, axes, cell, corner, &deck, &values))
            .and_then(|mut m| {
                if cell.kit {
                    m.area = Some(setup.kit.cell_area(&cell.name)?);
                }
                Ok(m)
            });
        match model {
            Ok(model) => results
                .iter_mut()
                .find(|(c, _)| c == corner)
                .unwrap()
                .1
                .push(model),
            Err(error) => faults.push(error),
        }
    }
    if !faults.is_empty() {
        return Err(faults.join("\n"));
    }
    Ok(results)
}

#[cfg(test)]
mod tests {
    use super::*;

    const VDD: f64 = 1.2;
    const LEAKAGE: f64 = 1e-12;

    fn setup() -> Setup {
        Setup {
            kit: Kit {
                root: PathBuf::from("nokit"),
            },
            header: kit::parse_header(kit::SAMPLE_HEADER, "test").unwrap(),
            decks: PathBuf::from("decks"),
            runs: PathBuf::from("runs"),
            workers: 1,
        }
    }

    fn cell() -> Cell {
        Cell {
            name: "olva_inv_svt".into(),
            netlist: PathBuf::from("cells/olva_inv_svt.spice"),
            kit: false,
        }
    }

    fn corner() -> Corner {
        Corner {
            name: "tt_025C_1v20".into(),
            process: "tt".into(),
            vdd: VDD,
            temp: 25.0,
        }
    }

    fn axes() -> Axes {
        super::axes("olva_1v8").unwrap()
    }

    /// A delay log in which each point's supply gives its load C V^2 plus 2 fC times VDD on a rising output.
    fn delay_log(change: &dyn Fn(&str, usize, f64) -> Option<f64>) -> String {
        let mut log = String::from("Circuit: * OLVA delay\n");
        for k in 0..axes().points() {
            let load = axes().point(k).1;
            for (name, value) in [
                ("cell_rise", 30e-12 + k as f64 * 1e-12),
                ("cell_fall", 20e-12 + k as f64 * 1e-12),
                ("rise_transition", 40e-12 + k as f64 * 1e-12),
                ("fall_transition", 25e-12 + k as f64 * 1e-12),
                ("low_before_fall", 0.001),
                ("high_at_end", VDD - 0.001),
                ("charge_rise", -(load * VDD + 2e-15)),
                ("charge_fall", -1e-15),
                ("rise_at20", 20e-12 + k as f64 * 1e-12),
                ("rise_at50", 30e-12 + k as f64 * 1e-12),
                ("rise_at80", 45e-12 + k as f64 * 1e-12),
                ("fall_at20", -5e-12 + k as f64 * 1e-12),
                ("fall_at50", 20e-12 + k as f64 * 1e-12),
                ("fall_at80", 40e-12 + k as f64 * 1e-12),
            ] {
                if let Some(value) = change(name, k, value) {
                    log.push_str(&format!("{name}_{k} = {value:e}\n"));
                }
            }
        }
        log
    }

    fn pincap_log(rise: f64, fall: f64) -> String {
        format!(
            "charge_in_rise_pin = {rise:e}\ncharge_in_fall_pin = {fall:e}\nlow_before_fall_pin = 0.001\nhigh_at_end_pin = {}\n",
            VDD - 0.001
        )
    }

    fn leakage_log() -> String {
        format!(
            "leakage_low = {:e}\nleakage_high = {:e}\n",
            LEAKAGE / VDD,
            3.0 * LEAKAGE / VDD
        )
    }

    /// The model from the logs of two runs, the first holding the pin point and leakage.
    fn model(delay: &str, pincap: &str) -> Result<CellModel, String> {
        let setup = setup();
        let deck = "olva_inv_svt tt_025C_1v20 char.sp";
        let mut values = read_log(&axes(), deck, &format!("{pincap}{}", leakage_log()))?;
        values.extend(read_log(&axes(), deck, delay)?);
        assemble(&setup, &axes(), &cell(), &corner(), deck, &values)
    }

    #[test]
    fn decks_split_by_settle_and_just_past_the_run_limit() {
        // 64 light points: four devices fill one run exactly, five take two. The 16 points at
        // 0.16 and 0.32 pF take one run up to 16 devices, and the 8 at 0.64 pF one up to 32.
        let axes = axes();
        assert_eq!(parts(&axes, 4).len(), 3);
        let split = parts(&axes, 5);
        assert_eq!(split.len(), 4);
        assert_eq!(parts(&axes, 8).len(), 4);
        assert_eq!(parts(&axes, 9).len(), 5);
        assert_eq!(parts(&axes, 16).len(), 4 + 1 + 1);
        assert_eq!(parts(&axes, 17).len(), 5 + 2 + 1);
        assert_eq!(parts(&axes, 33).len(), 10 + 3 + 2);
        for devices in [4, 5, 9, 17, 33] {
            for part in parts(&axes, devices) {
                assert!(
                    part.delay.len() * devices <= RUN_DEVICE_POINTS,
                    "{devices} devices"
                );
            }
        }

        // Every point is in one run with its own settle time
        let mut points: Vec<usize> = split.iter().flat_map(|p| p.delay.clone()).collect();
        points.sort();
        assert_eq!(points, (0..axes.points()).collect::<Vec<_>>());
        for part in &split {
            for &index in &part.delay {
                assert_eq!(axes.settle_of(index), part.settle);
            }
        }

        // Only the first run holds the pin point and the leakage
        assert!(split[0].pincap && split[0].leakage);
        assert!(split[1..].iter().all(|p| !p.pincap && !p.leakage));
    }

    #[test]
    fn heavy_points_settle_longer() {
        let axes = axes();
        assert_eq!(axes.settle_of(7), 8e-9);
        assert_eq!(axes.settle_of(8), HEAVY_SETTLE);
        assert_eq!(axes.settle_of(9), HEAVY_SETTLE);
        assert_eq!(axes.settle_of(10), HEAVIEST_SETTLE);
        assert_eq!(axes.settle_of(11), 8e-9);
        assert_eq!(axes.settle_of(86), HEAVY_SETTLE);
        assert_eq!(axes.settle_of(87), HEAVIEST_SETTLE);
        let five = super::axes("olva_5v0").unwrap();
        assert!((0..five.points()).all(|k| five.settle_of(k) == 16e-9));
    }

    #[test]
    fn measurements_name_their_point() {
        let axes = axes();
        assert_eq!(
            point_of(&axes, "cell_rise_12"),
            "point 12 (slew 0.03 ns, load 0.0012 pF)"
        );
        assert_eq!(
            point_of(&axes, "charge_in_rise_pin"),
            "pin capacitance point"
        );
        assert_eq!(point_of(&axes, "leakage_high"), "input high");
        assert_eq!(point_of(&axes, "cell_rise_88"), "measurement cell_rise_88");
    }

    #[test]
    fn energy_less_load_and_leakage() {
        let setup = setup();
        let when = schedule(&setup.header, 0.9e-9, 8e-9);
        let model = model(&delay_log(&|_, _, v| Some(v)), &pincap_log(-4e-15, 4.2e-15)).unwrap();
        let rise = 2e-15 * VDD - LEAKAGE * (when.t_stop - when.t_fall);
        let fall = 1e-15 * VDD - 3.0 * LEAKAGE * (when.t_fall - when.t_rise);
        assert!(
            (model.rise_energy[3][6] - rise).abs() < 1e-21,
            "{} against {rise}",
            model.rise_energy[3][6]
        );
        assert!(
            (model.fall_energy[0][0] - fall).abs() < 1e-21,
            "{} against {fall}",
            model.fall_energy[0][0]
        );
        assert_eq!(model.leakage_low, LEAKAGE);
        assert!((model.leakage_high - 3.0 * LEAKAGE).abs() < 1e-24);

        // A heavy point leaks over its own, longer window
        let heavy = schedule(&setup.header, 0.9e-9, HEAVY_SETTLE);
        let rise = 2e-15 * VDD - LEAKAGE * (heavy.t_stop - heavy.t_fall);
        assert!(
            (model.rise_energy[3][9] - rise).abs() < 1e-21,
            "{} against {rise}",
            model.rise_energy[3][9]
        );
    }

    #[test]
    fn missing_or_garbled_crossing_names_its_point() {
        let pincap = pincap_log(-4e-15, 4.2e-15);
        let missing = delay_log(&|name, k, v| {
            if name == "rise_at20" && k == 70 {
                None
            } else {
                Some(v)
            }
        });
        let error = model(&missing, &pincap).unwrap_err();
        assert!(
            error.contains("rise_at20_70")
                && error.contains("point 70 (slew 0.7 ns, load 0.01 pF)"),
            "{error}"
        );
        let garbled = delay_log(&|_, _, v| Some(v)).replace("fall_at20_5 = ", "fall_at20_5 = x");
        let error = model(&garbled, &pincap).unwrap_err();
        assert!(
            error.contains("fall_at20_5") && error.contains("point 5 (slew 0.01 ns, load 0.02 pF)"),
            "{error}"
        );

        // A point that no single pole can follow fails the cell, named
        let beyond = delay_log(&|name, k, v| {
            Some(if name == "rise_at80" && k == 40 {
                v + 60e-12
            } else {
                v
            })
        });
        let error = model(&beyond, &pincap).unwrap_err();
        assert!(
            error.contains("point 40 (slew 0.15 ns, load 0.08 pF)")
                && error.contains("rise output"),
            "{error}"
        );
    }

    #[test]
    fn tables_keep_slew_rows_and_load_columns() {
        let model = model(&delay_log(&|_, _, v| Some(v)), &pincap_log(-4e-15, 4.2e-15)).unwrap();
        // Point k is slew k / 11 and load k % 11
        assert!((model.cell_rise[2][5] - (30e-12 + 27e-12)).abs() < 1e-20);
        assert!((model.fall_transition[6][0] - (25e-12 + 66e-12)).abs() < 1e-20);
        let source = model.driver.rise.lookup(0.9e-9, 0.64e-12).unwrap();
        let fitted = source.crossings(0.64e-12);
        assert!(
            (fitted.late - (45e-12 + 87e-12)).abs() < 1e-18,
            "{fitted:?}"
        );
        assert!(
            (fitted.early - (20e-12 + 87e-12)).abs() < 1e-18,
            "{fitted:?}"
        );
    }

    #[test]
    fn pin_capacitance_from_input_charge() {
        let built = model(&delay_log(&|_, _, v| Some(v)), &pincap_log(-4e-15, 4.2e-15)).unwrap();
        assert!((built.rise_capacitance - 4e-15 / VDD).abs() < 1e-27);
        assert!((built.fall_capacitance - 4.2e-15 / VDD).abs() < 1e-27);
        let error = model(&delay_log(&|_, _, v| Some(v)), &pincap_log(4e-15, 4.2e-15)).unwrap_err();
        assert!(error.contains("wrong sign"), "{error}");
    }

    #[test]
    fn output_just_past_settle_limit_fails() {
        let pincap = pincap_log(-4e-15, 4.2e-15);
        let just_in = delay_log(&|name, k, v| {
            Some(if name == "low_before_fall" && k == 9 {
                0.0099 * VDD
            } else {
                v
            })
        });
        assert!(model(&just_in, &pincap).is_ok());
        let just_out = delay_log(&|name, k, v| {
            Some(if name == "low_before_fall" && k == 9 {
                0.0101 * VDD
            } else {
                v
            })
        });
        let error = model(&just_out, &pincap).unwrap_err();
        assert!(
            error.contains("point 9") && error.contains("not settled"),
            "{error}"
        );
        let high = delay_log(&|name, k, v| {
            Some(if name == "high_at_end" && k == 30 {
                0.9899 * VDD
            } else {
                v
            })
        });
        assert!(model(&high, &pincap).unwrap_err().contains("point 30"));
    }

    #[test]
    fn non_positive_transition_fails() {
        let pincap = pincap_log(-4e-15, 4.2e-15);
        let log = delay_log(&|name, k, v| {
            Some(if name == "rise_transition" && k == 12 {
                -1e-13
            } else {
                v
            })
        });
        let error = model(&log, &pincap).unwrap_err();
        assert!(
            error.contains("point 12") && error.contains("rise_transition"),
            "{error}"
        );
    }

    #[test]
    fn missing_measurement_names_deck_and_point() {
        let pincap = pincap_log(-4e-15, 4.2e-15);
        let log = delay_log(&|name, k, v| {
            if name == "cell_fall" && k == 63 {
                None
            } else {
                Some(v)
            }
        });
        let error = model(&log, &pincap).unwrap_err();
        assert!(
            error.contains("char.sp") && error.contains("point 63 (slew 0.5 ns, load 0.16 pF)"),
            "{error}"
        );
    }

    #[test]
    fn truncated_log_fails() {
        let log = delay_log(&|_, _, v| Some(v));
        let cut = &log[..log.len() / 2];
        assert!(model(cut, &pincap_log(-4e-15, 4.2e-15))
            .unwrap_err()
            .contains("is missing"));
    }
}
