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

/// Table axes and edge timing of one cell of a library at one corner.
#[derive(Clone, Debug, PartialEq)]
pub struct Axes {
    /// Input slews, in seconds (table slew, between the kit's slew thresholds).
    pub slews: Vec<f64>,
    /// Output loads, in farads.
    pub loads: Vec<f64>,
    /// Table point at which pin capacitance is measured (slew and load indices).
    pub pin_point: (usize, usize),
    /// Time from the pin point's input edges to the next edge and to the end, over which its
    /// input charge is taken.
    pub pin_settle: f64,
    /// Time from an input edge's end to the next edge, and from the second edge to the end.
    pub settle: f64,
    /// Heavy loads, which run in decks of their own with longer settle times, lightest first
    pub heavy: Vec<Heavy>,
    /// First slew index of each slew band after the first. A band runs in decks of its own,
    /// whose windows are set by its own longest ramp.
    pub bands: Vec<usize>,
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

    /// Slew band of point `index`, counted from the fastest.
    pub fn band_of(&self, index: usize) -> usize {
        let slew = index / self.loads.len();
        self.bands.iter().filter(|&&from| slew >= from).count()
    }

    /// Fastest and longest slew of a band.
    pub fn band_slews(&self, band: usize) -> (f64, f64) {
        let first = if band == 0 { 0 } else { self.bands[band - 1] };
        let end = self.bands.get(band).copied().unwrap_or(self.slews.len());
        (self.slews[first], self.slews[end - 1])
    }

    /// The name of point `index` in messages.
    pub fn point_name(&self, index: usize) -> String {
        // Round off the binary fraction that the unit scaling leaves (0.0017000000000000001)
        let (slew, load) = self.point(index);
        let tidy = |value: f64| (value * 1e9).round() / 1e9;
        format!(
            "point {index} (slew {} ns, load {} pF)",
            tidy(slew * 1e9),
            tidy(load * 1e12)
        )
    }
}

/// Slews up to 0.9 ns, shared by both corners of the 1.8 V library.
const SLEWS_1V8: [f64; 8] = [
    0.01e-9, 0.03e-9, 0.07e-9, 0.15e-9, 0.3e-9, 0.5e-9, 0.7e-9, 0.9e-9,
];

/// Slews past 0.9 ns that four cells need at tt_025C_1v80.
const SLOW_1V80: [f64; 11] = [
    1.07e-9, 1.51e-9, 1.8e-9, 2.14e-9, 2.55e-9, 3.03e-9, 3.6e-9, 4.28e-9, 5.09e-9, 6.05e-9, 7e-9,
];

/// The eight light loads from which the 1.8 V library's slow-grid search starts. Five cells need
/// no more.
const LIGHT_1V8: [f64; 8] = [
    0.5e-15, 1.2e-15, 2.5e-15, 5e-15, 10e-15, 20e-15, 40e-15, 80e-15,
];

/// Heavy loads of the 1.8 V library, which settle in decks of their own.
const HEAVY_1V8: [f64; 3] = [160e-15, 320e-15, 640e-15];

/// Input slews past 0.9 ns and light loads up to 80 fF of a cell of the 1.8 V library.
type SlowGrid = (&'static [f64], &'static [f64]);

/// The slow grid of each cell of the 1.8 V library at each corner. Each was chosen on a dense
/// characterisation past 0.9 ns (slews a fourth of an octave apart, 30 loads to 80 fF) by
/// adding, one at a time, the slew or load that most reduced the interpolation error at the
/// dense points between, until none was above 0.7 of 5% or 2 ps. olva_inv_lvt at 1.2 V has
/// three slews and three loads more, which the lumped playback needed between neighbouring
/// dense points, where the search had nothing to check.
fn slow_grid_1v8(corner: &str, cell: &str) -> Option<SlowGrid> {
    Some(match (corner, cell) {
        ("tt_025C_1v80", "olva_inv_svt") => (
            &[1.51e-9, 2.55e-9, 3.03e-9, 4.28e-9, 5.09e-9, 6.05e-9, 7e-9],
            &[
                0.5e-15, 1.2e-15, 2.5e-15, 3.5e-15, 5e-15, 7.1e-15, 10e-15, 12e-15, 20e-15, 40e-15,
                80e-15,
            ],
        ),
        ("tt_025C_1v80", "olva_inv_lvt") => (
            &SLOW_1V80,
            &[
                0.5e-15, 1.2e-15, 2.5e-15, 5e-15, 7.1e-15, 10e-15, 14e-15, 20e-15, 24e-15, 28e-15,
                34e-15, 40e-15, 48e-15, 57e-15, 80e-15,
            ],
        ),
        ("tt_025C_1v80", "olva_inv_hvt") => (
            &SLOW_1V80,
            &[
                0.5e-15, 1.2e-15, 2.5e-15, 3.5e-15, 5e-15, 7.1e-15, 10e-15, 12e-15, 14e-15, 17e-15,
                20e-15, 28e-15, 40e-15, 48e-15, 80e-15,
            ],
        ),
        ("tt_025C_1v80", "sky130_fd_sc_hd__inv_1") => (
            &[
                1.27e-9, 1.51e-9, 1.8e-9, 2.14e-9, 2.55e-9, 3.03e-9, 3.6e-9, 4.28e-9, 5.09e-9,
                6.05e-9, 7e-9,
            ],
            &[
                0.5e-15, 1.2e-15, 1.7e-15, 2.5e-15, 3.5e-15, 5e-15, 6e-15, 7.1e-15, 8.4e-15,
                10e-15, 12e-15, 14e-15, 20e-15, 24e-15, 40e-15, 80e-15,
            ],
        ),
        ("tt_025C_1v80", "sky130_fd_sc_hd__inv_2") => (
            &SLOW_1V80,
            &[
                0.5e-15, 1.2e-15, 2.5e-15, 3.5e-15, 5e-15, 7.1e-15, 10e-15, 12e-15, 14e-15, 17e-15,
                20e-15, 24e-15, 28e-15, 40e-15, 48e-15, 80e-15,
            ],
        ),
        ("tt_025C_1v80", "sky130_fd_sc_hd__inv_4") => (
            &SLOW_1V80,
            &[
                0.5e-15, 1.2e-15, 2.5e-15, 5e-15, 7.1e-15, 10e-15, 14e-15, 20e-15, 24e-15, 28e-15,
                34e-15, 40e-15, 48e-15, 57e-15, 80e-15,
            ],
        ),
        ("tt_025C_1v20", "olva_inv_svt") => (
            &[
                1.27e-9, 2.14e-9, 2.55e-9, 5.09e-9, 7.2e-9, 12.1e-9, 14.4e-9, 24e-9,
            ],
            &LIGHT_1V8,
        ),
        ("tt_025C_1v20", "olva_inv_lvt") => (
            &[
                1.51e-9, 2.55e-9, 4.28e-9, 6.05e-9, 8.56e-9, 10.2e-9, 12.1e-9, 13.2e-9, 14.4e-9,
                17.1e-9, 18.7e-9, 20.4e-9, 22.1e-9, 24e-9,
            ],
            &[
                0.5e-15, 0.6e-15, 0.71e-15, 0.85e-15, 1e-15, 1.2e-15, 1.4e-15, 1.55e-15, 1.7e-15,
                1.85e-15, 2e-15, 2.5e-15, 3e-15, 5e-15, 6e-15, 10e-15, 20e-15, 40e-15, 80e-15,
            ],
        ),
        ("tt_025C_1v20", "olva_inv_hvt") => (
            &[
                1.27e-9, 2.14e-9, 3.03e-9, 5.09e-9, 7.2e-9, 12.1e-9, 14.4e-9, 24e-9,
            ],
            &LIGHT_1V8,
        ),
        ("tt_025C_1v20", "sky130_fd_sc_hd__inv_1" | "sky130_fd_sc_hd__inv_2") => (
            &[
                1.27e-9, 2.14e-9, 3.03e-9, 5.09e-9, 7.2e-9, 12.1e-9, 17.1e-9, 24e-9,
            ],
            &LIGHT_1V8,
        ),
        ("tt_025C_1v20", "sky130_fd_sc_hd__inv_4") => (
            &[
                1.07e-9, 2.14e-9, 2.55e-9, 5.09e-9, 7.2e-9, 12.1e-9, 17.1e-9, 24e-9,
            ],
            &LIGHT_1V8,
        ),

        _ => return None,
    })
}

/// The axes of a cell of a library at a corner, by their names.
///
/// Each slew axis of the 1.8 V library ends at the slowest output slew that a cell of the
/// library gives within its max_capacitance at that corner (the kit's inv_1, rising into
/// 0.64 pF). Its points up to 0.9 ns, and each cell's slews past it and light loads, are as
/// many as the check between grid points needs. The 5 V library's axes are chosen for its own
/// delays and loads. The README's Characterisation section gives both choices.
pub fn axes(library: &str, corner: &str, cell: &str) -> Result<Axes, String> {
    let missing = || format!("library {library} has no table axes for {cell} at corner {corner}");
    match library {
        "olva_1v8" => {
            let (slower, light) = slow_grid_1v8(corner, cell).ok_or_else(missing)?;
            let loads: Vec<f64> = light.iter().chain(&HEAVY_1V8).copied().collect();
            Ok(Axes {
                slews: SLEWS_1V8.iter().chain(slower).copied().collect(),
                pin_point: (2, loads.iter().position(|&c| c == 2.5e-15).unwrap()),
                pin_settle: LIGHT_SETTLE,
                settle: LIGHTEST_SETTLE,
                heavy: vec![
                    Heavy {
                        from: light.iter().position(|&c| c > LIGHTEST).unwrap(),
                        settle: LIGHT_SETTLE,
                    },
                    Heavy {
                        from: light.len(),
                        settle: HEAVY_SETTLE,
                    },
                    Heavy {
                        from: loads.len() - 1,
                        settle: HEAVIEST_SETTLE,
                    },
                ],
                loads,
                bands: vec![SLEWS_1V8.len()],
            })
        }
        "olva_5v0" => match (corner, cell) {
            ("tt_025C_5v00" | "tt_025C_3v30", "olva_inv_5v") => Ok(Axes {
                slews: vec![
                    0.03e-9, 0.07e-9, 0.15e-9, 0.3e-9, 0.6e-9, 1.0e-9, 1.4e-9, 1.9e-9, 2.5e-9,
                    3.0e-9,
                ],
                loads: vec![
                    1e-15, 2.5e-15, 5e-15, 7.5e-15, 10e-15, 14e-15, 20e-15, 40e-15, 80e-15,
                    160e-15, 320e-15, 640e-15,
                ],
                pin_point: (1, 2),
                pin_settle: 16e-9,
                settle: 16e-9,
                heavy: Vec::new(),
                bands: Vec::new(),
            }),
            _ => Err(missing()),
        },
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

/// Settle times of the 1.8 V library's loads up to 20 fF and up to 80 fF. The slowest output
/// into 20 fF, the kit's inv_1 rising at 1.2 V with a 0.73 ns transition, passes the settle
/// check with 3 ns.
const LIGHTEST: f64 = 20e-15;
const LIGHTEST_SETTLE: f64 = 3e-9;
const LIGHT_SETTLE: f64 = 8e-9;

/// Output within this share of the rail counts as settled before the next edge.
const SETTLED: f64 = 0.01;

const T_START: f64 = 0.1e-9;
const OPTIONS: &str = "reltol=1e-4";
const T_STEP: f64 = 1e-12;

/// Largest time step of the fastest slew band. A slower band takes a 200th of its fastest input
/// ramp: at 1.2 V, 10 ps against 2 ps moved no delay or slew by more than 0.03 of 5% or 2 ps,
/// and took a third of the time.
const T_MAX: f64 = 2e-12;
const STEPS_PER_RAMP: f64 = 200.0;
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

/// Largest time step of a slew band.
fn band_t_max(header: &Header, axes: &Axes, band: usize) -> f64 {
    let fastest = axes.band_slews(band).0;
    let ramp = header
        .ramp_time(fastest, true)
        .min(header.ramp_time(fastest, false));
    (ramp / STEPS_PER_RAMP).max(T_MAX)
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

/// What one ngspice run of a cell and corner measures: some of the table points, all in one
/// slew band with the same settle time, and in the first run also the pin capacitance and the
/// leakage.
#[derive(Clone, Debug, PartialEq)]
pub struct Part {
    pub delay: Vec<usize>,
    pub band: usize,
    pub settle: f64,
    pub pincap: bool,
    pub leakage: bool,
}

/// Split a cell's measurements by slew band and settle time, and each group over runs of at
/// most `RUN_DEVICE_POINTS` device-points.
pub fn parts(axes: &Axes, devices: usize) -> Vec<Part> {
    let mut groups: Vec<((usize, f64), Vec<usize>)> = Vec::new();
    for index in 0..axes.points() {
        let key = (axes.band_of(index), axes.settle_of(index));
        match groups.iter_mut().find(|(k, _)| *k == key) {
            Some((_, points)) => points.push(index),
            None => groups.push((key, vec![index])),
        }
    }
    let mut parts = Vec::new();
    for ((band, settle), points) in groups {
        let most = (RUN_DEVICE_POINTS / devices.max(1)).max(1);
        let runs = points.len().div_ceil(most);
        let size = points.len().div_ceil(runs);
        for chunk in points.chunks(size) {
            parts.push(Part {
                delay: chunk.to_vec(),
                band,
                settle,
                pincap: false,
                leakage: false,
            });
        }
    }

    // The pin point and the leakage join the first run that lasts as long as the pin point
    let host = parts
        .iter()
        .position(|part| part.band == 0 && part.settle >= axes.pin_settle)
        .unwrap_or(0);
    if let Some(part) = parts.get_mut(host) {
        part.pincap = true;
        part.leakage = true;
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

    // Table points share one schedule, set by the band's longest slew and the part's settle time
    let when = schedule(header, axes.band_slews(part.band).1, part.settle);
    fields.insert("t_max".into(), num(band_t_max(header, axes, part.band)));
    fields.insert("t_stop".into(), num(when.t_stop));
    let delay: Vec<Values> = part
        .delay
        .iter()
        .map(|&index| {
            let (slew, load) = axes.point(index);
            switching_point(header, &when, &index.to_string(), slew, load)
        })
        .collect();

    // The pin capacitance point has its own edges, and the run lasts until both are done
    let mut pincap = Vec::new();
    let mut last = when.t_stop;
    if part.pincap {
        let (si, li) = axes.pin_point;
        let pin_when = schedule(header, axes.slews[si], axes.pin_settle);
        let mut point = switching_point(header, &pin_when, PIN, axes.slews[si], axes.loads[li]);
        point.insert("t_stop".into(), num(pin_when.t_stop));
        pincap.push(point);
        last = last.max(pin_when.t_stop);
    }
    fields.insert("t_end".into(), num(last + T_END));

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
    let windows = |index: usize| {
        let longest = axes.band_slews(axes.band_of(index)).1;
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
    let mut jobs = Vec::new();
    let mut costs = Vec::new();
    let mut plans = Vec::new();
    for corner in corners {
        for cell in cells {
            let axes = library.axes_at(&corner.name, &cell.name)?;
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
                    schedule(&setup.header, axes.band_slews(part.band).1, part.settle).t_stop;
                let steps = span / band_t_max(&setup.header, axes, part.band);
                let points = part.delay.len() + usize::from(part.pincap);
                costs.push(devices * points * steps as usize);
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
        let axes = library.axes_at(&corner.name, &cell.name)?;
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
        super::axes("olva_1v8", "tt_025C_1v20", "olva_inv_svt").unwrap()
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
    fn decks_split_by_band_and_settle_and_just_past_the_run_limit() {
        // olva_inv_svt at 1.2 V has 8 slews in each band, each with 6 loads up to 20 fF, 2 up
        // to 80 fF, 2 heavy and 1 heaviest. Five devices hold the 48 lightest points of a band
        // in one run, and six take two.
        let axes = axes();
        assert_eq!(parts(&axes, 4).len(), 8);
        let split = parts(&axes, 5);
        assert_eq!(split.len(), 8);
        assert_eq!(parts(&axes, 6).len(), 10);
        assert_eq!(parts(&axes, 9).len(), 10);
        for devices in [4, 5, 9, 17, 33] {
            for part in parts(&axes, devices) {
                assert!(
                    part.delay.len() * devices <= RUN_DEVICE_POINTS,
                    "{devices} devices"
                );
            }
        }

        // Sixteen devices fill the 16 heavy points of the first band in one run exactly, and
        // seventeen take two
        let heavy = |devices: usize| {
            parts(&axes, devices)
                .iter()
                .filter(|part| part.band == 0 && part.settle == HEAVY_SETTLE)
                .count()
        };
        assert_eq!(heavy(16), 1);
        assert_eq!(heavy(17), 2);

        // Every point is in one run with its own band and settle time
        let mut points: Vec<usize> = split.iter().flat_map(|p| p.delay.clone()).collect();
        points.sort();
        assert_eq!(points, (0..axes.points()).collect::<Vec<_>>());
        for part in &split {
            for &index in &part.delay {
                assert_eq!(axes.settle_of(index), part.settle);
                assert_eq!(axes.band_of(index), part.band);
            }
        }

        // One run holds the pin point and the leakage: the first that lasts as long as the pin
        // point, not the first of the lightest loads
        let hosts: Vec<&Part> = split.iter().filter(|p| p.pincap).collect();
        assert_eq!(hosts.len(), 1);
        assert!(hosts[0].leakage && hosts[0].band == 0 && hosts[0].settle == LIGHT_SETTLE);
        assert_eq!(split.iter().filter(|p| p.leakage).count(), 1);
        assert!(!split[0].pincap && split[0].settle == LIGHTEST_SETTLE);
        let five = super::axes("olva_5v0", "tt_025C_3v30", "olva_inv_5v").unwrap();
        assert!(parts(&five, 2)[0].pincap && parts(&five, 2)[0].leakage);
    }

    #[test]
    fn slew_bands_take_their_own_windows() {
        let setup = setup();
        let axes = axes();
        assert_eq!(axes.band_of(0), 0);
        assert_eq!(axes.band_of(87), 0);
        assert_eq!(axes.band_of(88), 1);
        assert_eq!(axes.band_of(175), 1);
        assert_eq!(axes.band_slews(0), (0.01e-9, 0.9e-9));
        assert_eq!(axes.band_slews(1), (1.27e-9, 24e-9));

        // The fastest band keeps 2 ps, and the slow band takes a 200th of a 1.27 ns ramp
        assert_eq!(band_t_max(&setup.header, &axes, 0), T_MAX);
        let slow = band_t_max(&setup.header, &axes, 1);
        assert!((slow - 1.27e-9 / 0.6 / 200.0).abs() < 1e-18, "{slow}");

        // A deck of the slowest band spans its own ramps, not those of the whole axis
        let slow = parts(&axes, 2)
            .into_iter()
            .find(|part| part.band == 1 && part.settle == 8e-9)
            .unwrap();
        let fast = parts(&axes, 2)
            .into_iter()
            .find(|part| part.band == 0 && part.settle == 8e-9)
            .unwrap();
        let span = |part: &Part| schedule(&setup.header, axes.band_slews(part.band).1, part.settle);
        assert!((span(&fast).t_stop - (T_START + 2.0 * (1.5e-9 + 8e-9))).abs() < 1e-18);
        assert!((span(&slow).t_stop - (T_START + 2.0 * (40e-9 + 8e-9))).abs() < 1e-18);
    }

    #[test]
    fn each_corner_has_its_axes_and_the_net_playback_slews_are_on_both() {
        let nominal = super::axes("olva_1v8", "tt_025C_1v80", "olva_inv_svt").unwrap();
        let reduced = axes();
        let lvt = super::axes("olva_1v8", "tt_025C_1v20", "olva_inv_lvt").unwrap();
        assert_eq!((nominal.slews.len(), nominal.loads.len()), (15, 14));
        assert_eq!((reduced.slews.len(), reduced.loads.len()), (16, 11));
        assert_eq!((lvt.slews.len(), lvt.loads.len()), (22, 22));
        assert_eq!(nominal.slews[14], 7e-9);
        assert_eq!(reduced.slews[15], 24e-9);
        assert_eq!(lvt.slews[21], 24e-9);
        for axes in [&nominal, &reduced, &lvt] {
            assert_eq!(axes.loads[axes.loads.len() - 1], 640e-15);
            assert_eq!(axes.loads[axes.heavy[0].from], 40e-15);
            assert_eq!(axes.loads[axes.heavy[1].from], 160e-15);
            assert_eq!(
                axes.point(axes.pin_point.0 * axes.loads.len() + axes.pin_point.1),
                (0.07e-9, 2.5e-15)
            );
        }
        for slew in crate::prove::playback::NET_SLEWS {
            assert!(nominal.slews.contains(&slew) && reduced.slews.contains(&slew));
        }
        let error = super::axes("olva_1v8", "tt_100C_1v80", "olva_inv_svt").unwrap_err();
        assert!(error.contains("at corner tt_100C_1v80"), "{error}");
        let error = super::axes("olva_1v8", "tt_025C_1v80", "olva_inv_5v").unwrap_err();
        assert!(error.contains("for olva_inv_5v"), "{error}");
        assert!(super::axes("olva_5v0", "tt_025C_1v20", "olva_inv_5v").is_err());
    }

    #[test]
    fn heavy_points_settle_longer() {
        let axes = axes();
        assert_eq!(axes.settle_of(5), LIGHTEST_SETTLE);
        assert_eq!(axes.settle_of(6), LIGHT_SETTLE);
        assert_eq!(axes.settle_of(7), LIGHT_SETTLE);
        assert_eq!(axes.settle_of(8), HEAVY_SETTLE);
        assert_eq!(axes.settle_of(9), HEAVY_SETTLE);
        assert_eq!(axes.settle_of(10), HEAVIEST_SETTLE);
        assert_eq!(axes.settle_of(11), LIGHTEST_SETTLE);
        assert_eq!(axes.settle_of(174), HEAVY_SETTLE);
        assert_eq!(axes.settle_of(175), HEAVIEST_SETTLE);
        let five = super::axes("olva_5v0", "tt_025C_5v00", "olva_inv_5v").unwrap();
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
        assert_eq!(
            point_of(&axes, "cell_rise_175"),
            "point 175 (slew 24 ns, load 0.64 pF)"
        );
        assert_eq!(
            point_of(&axes, "cell_rise_176"),
            "measurement cell_rise_176"
        );
    }

    #[test]
    fn energy_less_load_and_leakage() {
        let setup = setup();
        let when = schedule(&setup.header, 0.9e-9, LIGHT_SETTLE);
        let lightest = schedule(&setup.header, 0.9e-9, LIGHTEST_SETTLE);
        let model = model(&delay_log(&|_, _, v| Some(v)), &pincap_log(-4e-15, 4.2e-15)).unwrap();
        let rise = 2e-15 * VDD - LEAKAGE * (when.t_stop - when.t_fall);
        let fall = 1e-15 * VDD - 3.0 * LEAKAGE * (lightest.t_fall - lightest.t_rise);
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
