// h-gamma accuracy study

use std::collections::{HashMap, HashSet};
use std::io::{BufWriter, Write};
use std::path::{Path, PathBuf};
use std::time::{Duration, Instant};

use rayon::prelude::*;

use super::{figures, summarise, Bound, Compared};
use crate::gamma;
use crate::hgamma;
use crate::liberty::read::{self, Group, PinCapacitances};
use crate::moments::{self, Moments};
use crate::net::{Net, Network};
use crate::report::{field, Thresholds};
use crate::tables;
use crate::transient::{self, Settings};

/// The specification's bound on h-gamma: 5% or 2 ps, whichever is larger.
pub const STANDARD: Bound = Bound {
    relative: 0.05,
    floor: 2e-12,
};

/// Wider bound of the near-driver step class, twice the standard one.
///
/// h-gamma's step errors at near-driver sinks reach far past any bound that the specification
/// allows, so the class takes the widest one and every sink past it is listed.
pub const NEAR_STEP: Bound = Bound {
    relative: 0.10,
    floor: 4e-12,
};

/// Inputs of the paper's Table 2: a step, and ramps of these multiples of each sink's Elmore delay.
pub const ELMORE_RAMPS: [f64; 3] = [0.2, 1.0, 5.0];

/// Edges of the validated region's l axis, each of which the dense sweep holds.
pub const L_EDGES: [f64; 9] = [0.05, 0.1, 0.2, 0.5, 1.0, 2.0, 5.0, 10.0, 20.0];

/// Ramps of the dense sweep, besides its step.
pub const DENSE_RAMPS: usize = 40;

/// Every resistance, or every capacitance, of a scaled copy is multiplied by this.
pub const COPY_SCALE: f64 = 5.0;

/// A sink is near the driver when its Elmore delay on the wire alone is below this share of the
/// largest such delay among the net's sinks.
pub const NEAR_SHARE: f64 = 0.25;

/// A listed error may grow by this many percentage points, and no more.
pub const LISTED_GROWTH: f64 = 0.5;

/// Header of both error files.
pub const CSV_HEADER: &str = "net,copy,rd_ohm,sink,position,input,elmore_multiple,k,n,l,\
method,route,delay_s,reference_delay_s,delay_error,slew_s,reference_slew_s,slew_error";

/// The l values of the dense sweep: log-spaced from 0.05 to 20, with the nearest to each
/// region edge moved onto it.
pub fn dense_ramps() -> Vec<f64> {
    let first = L_EDGES[0];
    let last = L_EDGES[L_EDGES.len() - 1];
    let ratio = (last / first).ln() / (DENSE_RAMPS - 1) as f64;
    let mut values: Vec<f64> = (0..DENSE_RAMPS)
        .map(|index| first * (ratio * index as f64).exp())
        .collect();
    for edge in L_EDGES {
        let distance = |value: f64| (value / edge).ln().abs();
        let mut nearest = 0;
        for index in 1..values.len() {
            if distance(values[index]) < distance(values[nearest]) {
                nearest = index;
            }
        }
        values[nearest] = edge;
    }
    values
}

/// A driver of the library, as the resistance that the study joins to its nets.
#[derive(Clone, Debug, PartialEq)]
pub struct Driver {
    pub cell: String,
    pub corner: String,
    pub ohms: f64,
    /// Library whose pin capacitances load the sinks
    pub library: usize,
}

/// A copy of every net that the study measures.
#[derive(Clone, Debug, PartialEq)]
pub enum NetCopy {
    AsRead,
    Resistance,
    Capacitance,
    Behind(Driver),
}

impl NetCopy {
    /// Name of the copy in the CSV files.
    pub fn label(&self) -> String {
        match self {
            NetCopy::AsRead => "as_read".into(),
            NetCopy::Resistance => format!("r{COPY_SCALE}"),
            NetCopy::Capacitance => format!("c{COPY_SCALE}"),
            NetCopy::Behind(driver) => format!("{}.{}", driver.cell, driver.corner),
        }
    }

    /// What the copy adds to a net's name in the keys of the pending list.
    pub fn suffix(&self) -> String {
        match self {
            NetCopy::AsRead => String::new(),
            other => format!("+{}", other.label()),
        }
    }

    fn rd(&self) -> Option<f64> {
        match self {
            NetCopy::Behind(driver) => Some(driver.ohms),
            _ => None,
        }
    }

    fn library(&self) -> usize {
        match self {
            NetCopy::Behind(driver) => driver.library,
            _ => 0,
        }
    }

    /// The dense sweep leaves out the resistance copy, because scaling every resistance scales
    /// every time of the net alike and repeats the relative errors of the net as read.
    fn dense(&self) -> bool {
        !matches!(self, NetCopy::Resistance)
    }

    /// Network of a net with its sink loads, scaled as the copy asks.
    ///
    /// The capacitance copy scales the SPEF's own capacitors and keeps the Liberty's pin loads,
    /// so it is a new shape. Scaling the loads too would only scale every time of the net by 5,
    /// as the resistance copy does, and repeat its relative errors.
    fn network(&self, net: &Net, loads: &[f64]) -> Network {
        let mut copied = net.clone();
        match self {
            NetCopy::Resistance => {
                for resistor in &mut copied.resistors {
                    resistor.ohms *= COPY_SCALE;
                }
            }
            NetCopy::Capacitance => {
                for farads in &mut copied.cap {
                    *farads *= COPY_SCALE;
                }
            }
            _ => {}
        }
        copied.network(loads)
    }
}

/// Driver resistance from the slope of the 50% delay against load at the fastest input slew,
/// between the two largest loads, as a single pole gives delay = ln 2 Rd C. The rise and fall
/// slopes are averaged.
pub fn driver_resistance(rise: &read::Lookup, fall: &read::Lookup) -> Result<f64, String> {
    let mut slopes = Vec::new();
    for table in [rise, fall] {
        let loads = table.loads.len();
        let row = table.values.first().ok_or("the table has no rows")?;
        if loads < 2 || row.len() != loads {
            return Err("the table has fewer than two loads".into());
        }
        let slope =
            (row[loads - 1] - row[loads - 2]) / (table.loads[loads - 1] - table.loads[loads - 2]);
        slopes.push(slope);
    }
    let ohms = slopes.iter().sum::<f64>() / slopes.len() as f64 / std::f64::consts::LN_2;
    if ohms.is_finite() && ohms > 0.0 {
        Ok(ohms)
    } else {
        Err(format!(
            "the delay falls with load, which gives {ohms:e} ohms"
        ))
    }
}

/// One library of the study: pin loads and drivers of one corner.
pub struct Library {
    pub corner: String,
    pub pins: PinCapacitances,
    pub drivers: Vec<(String, f64)>,
}

impl Library {
    pub fn read(path: &Path) -> Result<Library, String> {
        let source = path.display().to_string();
        let text = std::fs::read_to_string(path).map_err(|e| format!("{source}: {e}"))?;
        let group = read::parse(&text, &source)?;
        let pins = PinCapacitances::from_group(&group, &source)?;
        let corner = pins
            .library
            .split_once("__")
            .map(|(_, corner)| corner.to_string())
            .ok_or_else(|| {
                format!(
                    "{source}: library {} names no corner after __",
                    pins.library
                )
            })?;
        let drivers = cells(&group)
            .into_iter()
            .map(|cell| {
                let rise = read::timing_table(&group, &source, &cell, "cell_rise")?;
                let fall = read::timing_table(&group, &source, &cell, "cell_fall")?;
                let ohms = driver_resistance(&rise, &fall)
                    .map_err(|reason| format!("{source}: {cell}: {reason}"))?;
                Ok((cell, ohms))
            })
            .collect::<Result<Vec<_>, String>>()?;
        if drivers.is_empty() {
            return Err(format!("{source}: the library holds no cell"));
        }
        Ok(Library {
            corner,
            pins,
            drivers,
        })
    }
}

fn cells(group: &Group) -> Vec<String> {
    group
        .subgroups("cell")
        .filter_map(|cell| cell.args.first().cloned())
        .collect()
}

/// The copies of every net: as read, scaled, and behind each driver of each library.
pub fn copies(libraries: &[Library]) -> Vec<NetCopy> {
    let mut copies = vec![NetCopy::AsRead, NetCopy::Resistance, NetCopy::Capacitance];
    for (index, library) in libraries.iter().enumerate() {
        for (cell, ohms) in &library.drivers {
            copies.push(NetCopy::Behind(Driver {
                cell: cell.clone(),
                corner: library.corner.clone(),
                ohms: *ohms,
                library: index,
            }));
        }
    }
    copies
}

/// Delay estimates that the study holds against the own solver.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Method {
    Hgamma,
    Elmore,
    DominantPole,
}

impl Method {
    pub fn label(self) -> &'static str {
        match self {
            Method::Hgamma => "hgamma",
            Method::Elmore => "elmore",
            Method::DominantPole => "dominant_pole",
        }
    }
}

/// Delay and slew of one sink under one input, in seconds.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Figures {
    pub delay: f64,
    pub slew: f64,
}

/// One sink under one input, by every method and by the own solver.
#[derive(Clone, Debug, PartialEq)]
pub struct Sample {
    pub net: String,
    pub copy: usize,
    pub sink: String,
    pub near: bool,
    /// Ramp time over the sink's Elmore delay, 0 for a step
    pub multiple: f64,
    pub elmore: f64,
    pub k: f64,
    pub n: f64,
    pub l: f64,
    /// Route of h-gamma's delay crossing
    pub route: &'static str,
    pub hgamma: Figures,
    pub dominant_pole: Figures,
    pub reference: Figures,
}

/// Name of an input in keys and reports.
pub fn input_label(multiple: f64) -> String {
    if multiple == 0.0 {
        "step".into()
    } else {
        format!("ramp{multiple}")
    }
}

impl Sample {
    /// Key of the sample in the pending list, NET/SINK/INPUT.
    pub fn key(&self, copies: &[NetCopy]) -> String {
        format!(
            "{}{}/{}/{}",
            self.net,
            copies[self.copy].suffix(),
            self.sink,
            input_label(self.multiple)
        )
    }

    pub fn compared(&self, copies: &[NetCopy], bound: Bound) -> [Compared; 2] {
        let point = |figure: &str, value: f64, reference: f64| Compared {
            net: format!("{}{}", self.net, copies[self.copy].suffix()),
            node: self.sink.clone(),
            input: input_label(self.multiple),
            figure: figure.into(),
            value,
            reference,
            bound,
        };
        [
            point("delay", self.hgamma.delay, self.reference.delay),
            point("slew", self.hgamma.slew, self.reference.slew),
        ]
    }

    fn baseline(&self, copies: &[NetCopy], bound: Bound, value: f64, method: &str) -> Compared {
        Compared {
            net: format!("{}{}", self.net, copies[self.copy].suffix()),
            node: self.sink.clone(),
            input: input_label(self.multiple),
            figure: format!("{method} delay"),
            value,
            reference: self.reference.delay,
            bound,
        }
    }
}

/// Which sinks are near the driver, from each sink's Elmore delay on the wire alone.
pub fn near_sinks(wire: &[f64]) -> Vec<bool> {
    let farthest = wire.iter().copied().fold(0.0, f64::max);
    wire.iter()
        .map(|&elmore| elmore < NEAR_SHARE * farthest)
        .collect()
}

/// Moments by path tracing on a tree and by the matrix solve on a mesh, as olva net takes them.
fn solve(network: &Network, rd: Option<f64>) -> Result<Moments, String> {
    if network.is_tree() {
        moments::path_tracing(network, rd)
    } else {
        Ok(moments::matrix_solve(network, rd)?.0)
    }
}

/// Measure every sink of one copy of a net under each input multiple.
pub fn measure(
    net: &Net,
    loads: &[f64],
    copies: &[NetCopy],
    copy: usize,
    multiples: &[f64],
    thresholds: &Thresholds,
) -> Result<Vec<Sample>, String> {
    let this = &copies[copy];
    let name = format!("{}{}", net.name, this.suffix());
    let network = this.network(net, loads);
    let rd = this.rd();
    let moments = solve(&network, rd).map_err(|reason| format!("net {name}: {reason}"))?;
    let sinks: Vec<(usize, &str)> = net
        .sinks()
        .map(|pin| (pin.node, pin.name.as_str()))
        .collect();
    if sinks.is_empty() {
        return Err(format!("net {name}: no sink"));
    }

    // Mark near sinks on the wire alone
    let wire = match rd {
        None => moments.m1.clone(),
        Some(_) => {
            solve(&network, None)
                .map_err(|reason| format!("net {name}: {reason}"))?
                .m1
        }
    };
    let near = near_sinks(
        &sinks
            .iter()
            .map(|&(node, _)| -wire[node])
            .collect::<Vec<_>>(),
    );

    // Simulate the net once with a step
    let slowest = sinks
        .iter()
        .map(|&(node, _)| -moments.m1[node])
        .fold(0.0, f64::max);
    let largest = moments.m1.iter().map(|m1| -m1).fold(0.0, f64::max);
    let longest = multiples.iter().copied().fold(0.0, f64::max) * slowest;
    let response =
        transient::step_response(&network, rd, Settings::until(longest + 10.0 * largest))
            .map_err(|reason| format!("net {name}: {reason}"))?;

    let alphas = [
        thresholds.slew_lower,
        thresholds.output,
        thresholds.slew_upper,
    ];
    let mut samples = Vec::with_capacity(sinks.len() * multiples.len());
    for (&(node, sink), &near) in sinks.iter().zip(&near) {
        let elmore = -moments.m1[node];
        for &multiple in multiples {
            let tr = multiple * elmore;
            let at = |what: &str, reason: String| {
                format!(
                    "net {name}, sink {sink}, {}: {what}: {reason}",
                    input_label(multiple)
                )
            };
            let fit = hgamma::fit(moments.m1[node], moments.m2[node], moments.m3[node], tr)
                .map_err(|reason| at("fit", reason))?;

            let mut hgamma = [0.0; 3];
            let mut pole = [0.0; 3];
            let mut reference = [0.0; 3];
            let mut route = "";
            for (index, &alpha) in alphas.iter().enumerate() {
                let (taken, time) =
                    tables::crossing(&fit, alpha, tr).map_err(|reason| at("h-gamma", reason))?;
                if alpha == thresholds.output {
                    route = taken.label();
                }
                hgamma[index] = time;
                pole[index] = gamma::single_pole_crossing(elmore, alpha, tr)
                    .map_err(|reason| at("dominant pole", reason))?;
                reference[index] = response
                    .ramp_crossing(node, alpha, tr)
                    .map_err(|reason| at("own solver", reason))?;
            }
            let figures = |times: [f64; 3]| Figures {
                delay: times[1] - thresholds.input * tr,
                slew: (times[2] - times[0]) / thresholds.derate,
            };
            samples.push(Sample {
                net: net.name.clone(),
                copy,
                sink: sink.to_string(),
                near,
                multiple,
                elmore,
                k: fit.k,
                n: fit.n,
                l: fit.l,
                route,
                hgamma: figures(hgamma),
                dominant_pole: figures(pole),
                reference: figures(reference),
            });
        }
    }
    Ok(samples)
}

/// Accuracy classes of h-gamma.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Class {
    Ramp,
    StepFar,
    StepNear,
}

impl Class {
    pub const ALL: [Class; 3] = [Class::Ramp, Class::StepFar, Class::StepNear];

    pub fn name(self) -> &'static str {
        match self {
            Class::Ramp => "ramp",
            Class::StepFar => "step_far",
            Class::StepNear => "step_near",
        }
    }

    pub fn bound(self) -> Bound {
        match self {
            Class::StepNear => NEAR_STEP,
            _ => STANDARD,
        }
    }

    pub fn of(sample: &Sample) -> Class {
        match (sample.multiple == 0.0, sample.near) {
            (false, _) => Class::Ramp,
            (true, false) => Class::StepFar,
            (true, true) => Class::StepNear,
        }
    }
}

/// One study row of the pending list: `olva:miss:NET/SINK/INPUT` with its listed errors in percent.
#[derive(Clone, Debug, PartialEq)]
pub struct Listed {
    pub key: String,
    pub delay: Option<f64>,
    pub slew: Option<f64>,
    pub line: usize,
}

impl Listed {
    /// Net part of the key, without the copy's suffix.
    pub fn net(&self) -> &str {
        let net = self.key.split('/').next().unwrap_or("");
        net.split('+').next().unwrap_or(net)
    }
}

/// A key is a study's when its last part is an input of the study.
fn study_key(key: &str) -> bool {
    let parts: Vec<&str> = key.split('/').collect();
    if parts.len() != 3 || parts.iter().any(|part| part.is_empty()) {
        return false;
    }
    match parts[2] {
        "step" => true,
        input => input
            .strip_prefix("ramp")
            .is_some_and(|multiple| multiple.parse::<f64>().is_ok_and(|m| m > 0.0)),
    }
}

/// A signed percentage such as "-41.20%", with trailing punctuation.
fn percent(word: &str) -> Option<f64> {
    let word = word.trim_end_matches([',', ';', '.', ')']);
    let value: f64 = word.strip_suffix('%')?.parse().ok()?;
    value.is_finite().then_some(value)
}

/// Study rows of the pending list, each with the errors it gives after "delay" and "slew".
pub fn listed(text: &str) -> Result<Vec<Listed>, String> {
    let mut rows = Vec::new();
    let mut faults = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let Some(row) = line.trim().strip_prefix("olva:miss:") else {
            continue;
        };
        let (key, reason) = row.split_once(char::is_whitespace).unwrap_or((row, ""));
        if !study_key(key) {
            continue;
        }
        let words: Vec<&str> = reason.split_whitespace().collect();
        let after = |name: &str| -> Result<Option<f64>, String> {
            match words.iter().position(|word| *word == name) {
                None => Ok(None),
                Some(at) => words
                    .get(at + 1)
                    .and_then(|word| percent(word))
                    .map(Some)
                    .ok_or_else(|| format!("{name} is not followed by a signed percentage")),
            }
        };
        let parsed = after("delay").and_then(|delay| Ok((delay, after("slew")?)));
        match parsed {
            Ok((None, None)) => faults.push(format!(
                "line {}: {key} gives no delay or slew error",
                index + 1
            )),
            Ok((delay, slew)) => rows.push(Listed {
                key: key.to_string(),
                delay,
                slew,
                line: index + 1,
            }),
            Err(reason) => faults.push(format!("line {}: {key}: {reason}", index + 1)),
        }
    }
    if faults.is_empty() {
        Ok(rows)
    } else {
        Err(faults.join("\n"))
    }
}

/// Figures and list faults of one class.
#[derive(Clone, Debug)]
pub struct Verdict {
    pub class: Class,
    /// Sink and input pairs
    pub points: usize,
    pub summary: super::Summary,
    /// Pairs with a figure outside the class's bound
    pub misses: usize,
    pub listed: usize,
    pub faults: Vec<String>,
    pub elmore_misses: usize,
    pub dominant_pole_misses: usize,
    /// Figures whose relative bound is above the floor
    pub relative_governs: usize,
    /// Rows that the pending list must hold for this class, in sample order
    pub rows: Vec<String>,
}

/// The row that names a missing sample, with each missing figure's error.
fn pending_row(key: &str, class: Class, sample: &Sample, missing: &[&Compared]) -> String {
    let bound = class.bound();
    let errors: Vec<String> = missing
        .iter()
        .map(|point| format!("{} {:+.2}%", point.figure, point.relative() * 100.0))
        .collect();
    format!(
        "olva:miss:{key}  h-gamma misses the {} class ({}% or {} ps): {} against the own solver, at k {:.3}, n {:.3}, l {}",
        class.name(),
        bound.relative * 100.0,
        bound.floor * 1e12,
        errors.join(", "),
        sample.k,
        sample.n,
        sample.multiple
    )
}

/// Judge one class: its figures, and its misses against the pending list.
pub fn judge(
    class: Class,
    samples: &[Sample],
    copies: &[NetCopy],
    listed: &HashMap<String, Listed>,
) -> Result<Verdict, String> {
    let bound = class.bound();
    let mut compared = Vec::new();
    let mut faults = Vec::new();
    let mut rows = Vec::new();
    let (mut points, mut misses, mut matched) = (0, 0, 0);
    let (mut elmore_misses, mut pole_misses) = (0, 0);
    for sample in samples.iter().filter(|s| Class::of(s) == class) {
        points += 1;
        let pair = sample.compared(copies, bound);
        if sample
            .baseline(copies, bound, sample.elmore, "Elmore")
            .share()
            > 1.0
        {
            elmore_misses += 1;
        }
        if sample
            .baseline(copies, bound, sample.dominant_pole.delay, "dominant pole")
            .share()
            > 1.0
        {
            pole_misses += 1;
        }

        // Hold each figure against its listed error
        let key = sample.key(copies);
        let missing: Vec<&Compared> = pair.iter().filter(|p| p.share() > 1.0).collect();
        if !missing.is_empty() {
            misses += 1;
            rows.push(pending_row(&key, class, sample, &missing));
        }
        match listed.get(&key) {
            None if !missing.is_empty() => {
                faults.push(format!("unlisted miss: {}", rows[rows.len() - 1]));
            }
            None => {}
            Some(row) => {
                matched += 1;
                for (point, given) in pair.iter().zip([row.delay, row.slew]) {
                    let measured = point.relative() * 100.0;
                    let misses = point.share() > 1.0;
                    match (misses, given) {
                        (false, None) => {}
                        (false, Some(given)) => faults.push(format!(
                            "line {}: {key} lists {} {given:+.2}%, which now passes at {measured:+.2}%",
                            row.line, point.figure
                        )),
                        (true, None) => faults.push(format!(
                            "line {}: {key} misses on {} by {measured:+.2}%, which the row does not list",
                            row.line, point.figure
                        )),
                        (true, Some(given)) if measured.signum() != given.signum() => {
                            faults.push(format!(
                                "line {}: {key} lists {} {given:+.2}%, which is now {measured:+.2}%, of the other sign",
                                row.line, point.figure
                            ))
                        }
                        (true, Some(given)) if measured.abs() > given.abs() + LISTED_GROWTH => {
                            faults.push(format!(
                                "line {}: {key} lists {} {given:+.2}%, which has grown to {measured:+.2}%",
                                row.line, point.figure
                            ))
                        }
                        (true, Some(_)) => {}
                    }
                }
            }
        }
        compared.extend(pair);
    }
    let summary =
        summarise(&compared).map_err(|reason| format!("{} class: {reason}", class.name()))?;
    let relative_governs = compared
        .iter()
        .filter(|p| p.bound.relative * p.reference.abs() > p.bound.floor)
        .count();
    Ok(Verdict {
        class,
        points,
        summary,
        misses,
        listed: matched,
        faults,
        elmore_misses,
        dominant_pole_misses: pole_misses,
        relative_governs,
        rows,
    })
}

/// Figure lines of one class in the `name = number` form of a sign-off bench.
pub fn class_figures(verdict: &Verdict) -> Vec<String> {
    let prefix = format!("{}_", verdict.class.name());
    let bound = verdict.class.bound();
    let mut lines = vec![
        format!("{prefix}points = {}", verdict.points),
        format!("{prefix}bound_pct = {}", bound.relative * 100.0),
        format!("{prefix}bound_ps = {}", bound.floor * 1e12),
    ];
    lines.extend(figures(&prefix, "figures", &verdict.summary));
    lines.extend([
        format!("{prefix}relative_governs = {}", verdict.relative_governs),
        format!("{prefix}misses = {}", verdict.misses),
        format!("{prefix}listed = {}", verdict.listed),
        format!("{prefix}list_faults = {}", verdict.faults.len()),
        format!("{prefix}elmore_misses = {}", verdict.elmore_misses),
        format!(
            "{prefix}dominant_pole_misses = {}",
            verdict.dominant_pole_misses
        ),
    ]);
    for fault in &verdict.faults {
        lines.push(format!("# {prefix}fault: {fault}"));
    }
    lines
}

/// Listed rows whose net was run but that match no sample of the study.
pub fn stray_rows(
    listed: &[Listed],
    samples: &[Sample],
    copies: &[NetCopy],
    whole: bool,
) -> Vec<String> {
    let keys: HashSet<String> = samples.iter().map(|s| s.key(copies)).collect();
    let nets: HashSet<&str> = samples.iter().map(|s| s.net.as_str()).collect();
    listed
        .iter()
        .filter(|row| whole || nets.contains(row.net()))
        .filter(|row| !keys.contains(&row.key))
        .map(|row| {
            format!(
                "line {}: {} names no sink and input of the study",
                row.line, row.key
            )
        })
        .collect()
}

/// One CSV row for each sample and method.
pub fn write_samples(
    out: &mut impl Write,
    samples: &[Sample],
    copies: &[NetCopy],
    methods: &[Method],
) -> std::io::Result<()> {
    for sample in samples {
        let copy = &copies[sample.copy];
        let rd = copy
            .rd()
            .map(|ohms| format!("{ohms:.3}"))
            .unwrap_or_default();
        let position = if sample.near { "near" } else { "far" };
        let input = if sample.multiple == 0.0 {
            "step"
        } else {
            "ramp"
        };
        let reference = sample.reference;
        for &method in methods {
            let (route, delay, slew) = match method {
                Method::Hgamma => (sample.route, sample.hgamma.delay, Some(sample.hgamma.slew)),
                Method::Elmore => ("", sample.elmore, None),
                Method::DominantPole => (
                    "",
                    sample.dominant_pole.delay,
                    Some(sample.dominant_pole.slew),
                ),
            };
            let error = |value: f64, against: f64| (value - against) / against;
            let (slew, slew_error) = match slew {
                Some(slew) => (
                    format!("{slew:.6e}"),
                    format!("{:.6e}", error(slew, reference.slew)),
                ),
                None => (String::new(), String::new()),
            };
            writeln!(
                out,
                "{},{},{rd},{},{position},{input},{},{:.6},{:.6},{:.6},{},{route},{delay:.6e},{:.6e},{:.6e},{slew},{:.6e},{slew_error}",
                field(&sample.net),
                copy.label(),
                field(&sample.sink),
                sample.multiple,
                sample.k,
                sample.n,
                sample.l,
                method.label(),
                reference.delay,
                error(delay, reference.delay),
                reference.slew,
            )?;
        }
    }
    Ok(())
}

/// What the study reads and where it writes.
pub struct Setup {
    pub spefs: Vec<PathBuf>,
    /// The first library loads the wire-only copies
    pub libraries: Vec<PathBuf>,
    pub pending: PathBuf,
    pub out: PathBuf,
    /// Whether the nets are the whole study, so that a row naming any other net is stray
    pub whole: bool,
    /// Run the dense sweep of l and write dense.csv
    pub dense: bool,
    pub thresholds: Thresholds,
}

/// One net as read, with its sink loads in each library.
pub struct Case {
    pub net: Net,
    pub loads: Vec<Vec<f64>>,
}

/// Read the one net of a case and its sink loads in each library.
pub fn read_case(path: &Path, libraries: &[Library]) -> Result<Case, String> {
    let file = path.display().to_string();
    let mut reader = crate::spef::Reader::open(path).map_err(|refusal| refusal.to_string())?;
    let delimiter = reader.header().delimiter;
    let nets: Vec<_> = reader.by_ref().collect();
    let [read] = <[_; 1]>::try_from(nets).map_err(|nets: Vec<_>| {
        format!("{file}: holds {} nets, and a case holds one", nets.len())
    })?;
    let joined = |refusals: Vec<crate::spef::Refusal>| {
        refusals
            .iter()
            .map(|refusal| refusal.to_string())
            .collect::<Vec<_>>()
            .join("\n")
    };
    let net = read.map_err(joined)?;
    let loads = libraries
        .iter()
        .map(|library| crate::spef::sink_loads(&net, delimiter, &library.pins, &file))
        .collect::<Result<Vec<_>, _>>()
        .map_err(joined)?;
    Ok(Case { net, loads })
}

/// Time of h-gamma and of Elmore over the same nodes.
pub struct Timing {
    pub hgamma: Duration,
    pub elmore: Duration,
    pub nodes: usize,
}

impl Timing {
    pub fn lines(&self) -> Vec<String> {
        let per_node = |time: Duration| time.as_secs_f64() * 1e9 / self.nodes as f64;
        vec![
            format!("timed_nodes = {}", self.nodes),
            format!("hgamma_ns_per_node = {:.3}", per_node(self.hgamma)),
            format!("elmore_ns_per_node = {:.3}", per_node(self.elmore)),
            format!(
                "hgamma_over_elmore = {:.3}",
                self.hgamma.as_secs_f64() / self.elmore.as_secs_f64()
            ),
        ]
    }
}

/// Time per node of h-gamma and of Elmore on the nets as read, on this thread, best of three
/// passes. h-gamma takes the three moments, the fit and every threshold's crossing under a ramp
/// of the net's slowest sink's Elmore delay; Elmore takes the first moment alone.
pub fn timing(cases: &[Case], thresholds: &Thresholds) -> Result<Timing, String> {
    let alphas = thresholds.all();
    let networks: Vec<(Network, f64, usize)> = cases
        .iter()
        .map(|case| {
            let network = case.net.network(&case.loads[0]);
            let moments = solve(&network, None)?;
            let slowest = case
                .net
                .sinks()
                .map(|pin| -moments.m1[pin.node])
                .fold(0.0, f64::max);
            Ok((network, slowest, case.net.driver_node()))
        })
        .collect::<Result<_, String>>()?;
    let nodes: usize = networks.iter().map(|(n, _, _)| n.node_count() - 1).sum();

    let hgamma_pass = || -> Result<Duration, String> {
        let start = Instant::now();
        for (network, tr, source) in &networks {
            let moments = solve(network, None)?;
            for node in (0..network.node_count()).filter(|node| node != source) {
                let fit = hgamma::fit(moments.m1[node], moments.m2[node], moments.m3[node], *tr)?;
                for &alpha in &alphas {
                    std::hint::black_box(tables::crossing(&fit, alpha, *tr)?);
                }
            }
        }
        Ok(start.elapsed())
    };
    let elmore_pass = || -> Result<Duration, String> {
        let start = Instant::now();
        for (network, _, _) in &networks {
            std::hint::black_box(moments::elmore(network, None)?);
        }
        Ok(start.elapsed())
    };
    let mut best = Timing {
        hgamma: Duration::MAX,
        elmore: Duration::MAX,
        nodes,
    };
    for _ in 0..3 {
        best.hgamma = best.hgamma.min(hgamma_pass()?);
        best.elmore = best.elmore.min(elmore_pass()?);
    }
    Ok(best)
}

/// Nets of the study at a time; each chunk's dense rows are written before the next is read.
const CHUNK: usize = 32;

/// Run the study and return its figure lines, or every failure.
pub fn run(setup: &Setup) -> Result<Vec<String>, Vec<String>> {
    let one = |reason: String| vec![reason];
    if setup.spefs.is_empty() {
        return Err(one("no nets to study".into()));
    }
    if setup.libraries.is_empty() {
        return Err(one("no library gives the sink loads".into()));
    }
    let libraries = setup
        .libraries
        .iter()
        .map(|path| Library::read(path))
        .collect::<Result<Vec<_>, _>>()
        .map_err(one)?;
    let copies = copies(&libraries);
    let pending = std::fs::read_to_string(&setup.pending)
        .map_err(|e| one(format!("{}: {e}", setup.pending.display())))?;
    let rows = listed(&pending).map_err(|e| one(format!("{}: {e}", setup.pending.display())))?;
    let by_key: HashMap<String, Listed> = rows
        .iter()
        .map(|row| (row.key.clone(), row.clone()))
        .collect();

    let mut table = vec![0.0];
    table.extend(ELMORE_RAMPS);
    let mut dense = vec![0.0];
    dense.extend(dense_ramps());

    std::fs::create_dir_all(&setup.out)
        .map_err(|e| one(format!("{}: {e}", setup.out.display())))?;
    let create = |name: &str| -> Result<BufWriter<std::fs::File>, Vec<String>> {
        let path = setup.out.join(name);
        let file =
            std::fs::File::create(&path).map_err(|e| one(format!("{}: {e}", path.display())))?;
        let mut out = BufWriter::new(file);
        writeln!(out, "{CSV_HEADER}").map_err(|e| one(format!("{}: {e}", path.display())))?;
        Ok(out)
    };
    let mut dense_csv = match setup.dense {
        true => Some(create("dense.csv")?),
        false => None,
    };
    if setup.dense {
        let path = setup.out.join("run.txt");
        let run = format!(
            "olva prove study --dense on {} nets at {}\n",
            setup.spefs.len(),
            super::commit()
        );
        std::fs::write(&path, run).map_err(|e| one(format!("{}: {e}", path.display())))?;
    }
    let write_error = |e: std::io::Error| vec![format!("cannot write the study's files: {e}")];

    eprintln!(
        "olva prove study: {} nets, {} copies each ({} drivers), {} inputs{}",
        setup.spefs.len(),
        copies.len(),
        copies.len() - 3,
        table.len(),
        match setup.dense {
            true => format!(", and {} inputs of the dense sweep", dense.len()),
            false => String::new(),
        }
    );
    let mut cases = Vec::new();
    let mut samples = Vec::new();
    let mut failures = Vec::new();
    let mut dense_rows = 0;
    for (chunk_index, chunk) in setup.spefs.chunks(CHUNK).enumerate() {
        let read: Vec<Result<Case, String>> = chunk
            .par_iter()
            .map(|path| read_case(path, &libraries))
            .collect();
        let mut chunk_cases = Vec::new();
        for result in read {
            match result {
                Ok(case) => chunk_cases.push(case),
                Err(reason) => failures.push(reason),
            }
        }

        // Measure every copy of every net, one task each
        let jobs: Vec<(usize, usize)> = (0..chunk_cases.len())
            .flat_map(|case| (0..copies.len()).map(move |copy| (case, copy)))
            .collect();
        let measured: Vec<Result<(Vec<Sample>, Vec<Sample>), String>> = jobs
            .par_iter()
            .map(|&(index, copy)| {
                let case = &chunk_cases[index];
                let loads = &case.loads[copies[copy].library()];
                // The dense sweep holds the step and every ramp of Table 2
                if !(setup.dense && copies[copy].dense()) {
                    let inputs =
                        measure(&case.net, loads, &copies, copy, &table, &setup.thresholds)?;
                    return Ok((inputs, Vec::new()));
                }
                let swept = measure(&case.net, loads, &copies, copy, &dense, &setup.thresholds)?;
                let inputs = swept
                    .iter()
                    .filter(|sample| table.contains(&sample.multiple))
                    .cloned()
                    .collect();
                Ok((inputs, swept))
            })
            .collect();
        for result in measured {
            match result {
                Ok((inputs, swept)) => {
                    if let Some(csv) = dense_csv.as_mut() {
                        write_samples(csv, &swept, &copies, &[Method::Hgamma])
                            .map_err(write_error)?;
                    }
                    dense_rows += swept.len();
                    samples.extend(inputs);
                }
                Err(reason) => failures.push(reason),
            }
        }
        cases.extend(chunk_cases);
        eprintln!(
            "olva prove study: {} of {} nets measured",
            (chunk_index * CHUNK + chunk.len()).min(setup.spefs.len()),
            setup.spefs.len()
        );
    }
    if let Some(csv) = dense_csv.as_mut() {
        csv.flush().map_err(write_error)?;
    }
    if !failures.is_empty() {
        return Err(failures);
    }

    // Write the Table 2 inputs with every method
    let mut errors_csv = create("errors.csv")?;
    write_samples(
        &mut errors_csv,
        &samples,
        &copies,
        &[Method::Hgamma, Method::Elmore, Method::DominantPole],
    )
    .map_err(write_error)?;
    errors_csv.flush().map_err(write_error)?;

    // Judge every class against the pending list
    let mut lines = vec![
        format!("nets = {}", cases.len()),
        format!("copies = {}", copies.len()),
        format!("sinks = {}", samples.len() / table.len()),
        format!("dense_points = {dense_rows}"),
    ];
    for copy in &copies {
        if let NetCopy::Behind(driver) = copy {
            lines.push(format!(
                "# driver {} at {}: {:.1} ohm",
                driver.cell, driver.corner, driver.ohms
            ));
        }
    }
    let mut misses = Vec::new();
    let mut faults = stray_rows(&rows, &samples, &copies, setup.whole);
    for class in Class::ALL {
        // Chosen nets may hold no point of a class, the whole study may not
        if !setup.whole && !samples.iter().any(|sample| Class::of(sample) == class) {
            lines.push(format!("{}_points = 0", class.name()));
            lines.push(format!("# {}: no point in these nets", class.name()));
            continue;
        }
        let verdict = judge(class, &samples, &copies, &by_key).map_err(one)?;
        lines.extend(class_figures(&verdict));
        misses.extend(verdict.rows);
    }
    lines.push(format!("stray_rows = {}", faults.len()));
    for fault in faults.drain(..) {
        lines.push(format!("# stray: {fault}"));
    }
    let path = setup.out.join("misses.txt");
    let mut text = misses.join("\n");
    text.push('\n');
    std::fs::write(&path, text).map_err(|e| one(format!("{}: {e}", path.display())))?;
    lines.push(format!("# rows of every miss: {}", path.display()));

    // Time h-gamma against Elmore on the same nets
    lines.extend(timing(&cases, &setup.thresholds).map_err(one)?.lines());
    Ok(lines)
}

/// Cases of the study in an index: the named families and the seed-1 random nets.
pub fn study_cases(index: &Path) -> Result<Vec<PathBuf>, String> {
    Ok(super::indexed(index)?
        .into_iter()
        .filter(|path| {
            let name = path.file_stem().and_then(|s| s.to_str()).unwrap_or("");
            !(name.starts_with("random_tree_s") || name.starts_with("random_mesh_s"))
                || name.contains("_s1_")
        })
        .collect())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn compared(value_ps: f64, reference_ps: f64, bound: Bound) -> Compared {
        Compared {
            net: "nokit_net".into(),
            node: "s1:A".into(),
            input: "step".into(),
            figure: "delay".into(),
            value: value_ps * 1e-12,
            reference: reference_ps * 1e-12,
            bound,
        }
    }

    #[test]
    fn error_and_bound_at_hand_values() {
        // 10.6 ps and 9.4 ps against 10.0 ps are both 6%, which the 2 ps floor passes
        for (value, sign) in [(10.6, 1.0), (9.4, -1.0)] {
            let point = compared(value, 10.0, STANDARD);
            assert!((point.relative() - sign * 0.06).abs() < 1e-12);
            assert!(point.share() <= 1.0 && point.floor_only());
            let relative_only = Bound {
                floor: 0.0,
                ..STANDARD
            };
            assert!(compared(value, 10.0, relative_only).share() > 1.0);
            assert!(compared(value * 10.0, 100.0, STANDARD).share() > 1.0);
        }

        // 1.9 ps of error is within the floor
        assert!(compared(2.9, 1.0, STANDARD).share() <= 1.0);
        assert!(compared(3.1, 1.0, STANDARD).share() > 1.0);

        // Where 5% governs, 5.01% misses either way and 4.99% passes
        assert!(compared(105.01, 100.0, STANDARD).share() > 1.0);
        assert!(compared(94.99, 100.0, STANDARD).share() > 1.0);
        assert!(compared(104.99, 100.0, STANDARD).share() <= 1.0);
        assert!(compared(95.01, 100.0, STANDARD).share() <= 1.0);

        // The near-driver bound: 10.01% misses and 9.99% passes, 4 ps floor
        assert!(compared(89.99, 100.0, NEAR_STEP).share() > 1.0);
        assert!(compared(90.01, 100.0, NEAR_STEP).share() <= 1.0);
        assert!(compared(13.9, 10.0, NEAR_STEP).share() <= 1.0);
        assert!(compared(14.1, 10.0, NEAR_STEP).share() > 1.0);
        println!("6% both ways, the 2 ps and 4 ps floors and 5.01% and 10.01% both ways are judged by magnitude");
    }

    #[test]
    fn worst_of_plus_three_and_minus_forty_four_is_minus_forty_four() {
        let small = compared(103.0, 100.0, STANDARD);
        let large = compared(56.0, 100.0, STANDARD);
        for points in [
            [small.clone(), large.clone()],
            [large.clone(), small.clone()],
        ] {
            let summary = summarise(&points).unwrap();
            assert!((summary.worst.relative() + 0.44).abs() < 1e-12);
        }
    }

    #[test]
    fn near_driver_boundary_is_a_quarter_of_the_farthest() {
        // 1.0 is exactly a quarter of 4.0, and near means below it
        let wire = [4.0, 0.99, 1.0, 1.01];
        assert_eq!(near_sinks(&wire), [false, true, false, false]);
        let reversed: Vec<f64> = wire.iter().rev().copied().collect();
        assert_eq!(near_sinks(&reversed), [false, false, true, false]);

        // A lone sink is the farthest, so never near
        assert_eq!(near_sinks(&[3e-12]), [false]);
    }

    #[test]
    fn dense_sweep_holds_every_edge_and_every_table_ramp() {
        let ramps = dense_ramps();
        assert_eq!(ramps.len(), DENSE_RAMPS);
        assert_eq!(ramps[0], 0.05);
        assert_eq!(ramps[DENSE_RAMPS - 1], 20.0);
        assert!(ramps.windows(2).all(|pair| pair[1] / pair[0] > 1.05));
        for value in L_EDGES.iter().chain(&ELMORE_RAMPS) {
            assert!(ramps.contains(value), "{value} is not in the sweep");
        }
        println!("dense ramps: {ramps:?}");
    }

    fn lookup(ohms: f64, intrinsic: f64) -> read::Lookup {
        let loads = vec![1e-15, 10e-15, 40e-15, 80e-15];
        let row = |offset: f64| {
            loads
                .iter()
                .map(|c| intrinsic + offset + std::f64::consts::LN_2 * ohms * c)
                .collect()
        };
        read::Lookup {
            slews: vec![10e-12, 100e-12],
            loads: loads.clone(),
            values: vec![row(0.0), row(20e-12)],
        }
    }

    #[test]
    fn driver_resistance_from_a_hand_table() {
        let ohms = driver_resistance(&lookup(1000.0, 5e-12), &lookup(3000.0, 9e-12)).unwrap();
        assert!((ohms - 2000.0).abs() < 1e-6, "{ohms}");
        let ohms = driver_resistance(&lookup(3000.0, 9e-12), &lookup(1000.0, 5e-12)).unwrap();
        assert!((ohms - 2000.0).abs() < 1e-6, "{ohms}");

        // A delay that falls with load, or a single load, is refused
        assert!(driver_resistance(&lookup(-1000.0, 5e-12), &lookup(-1000.0, 5e-12)).is_err());
        let mut single = lookup(1000.0, 5e-12);
        single.loads.truncate(1);
        single.values = vec![vec![5e-12]];
        assert!(driver_resistance(&single, &single).is_err());
    }

    fn sample(net: &str, multiple: f64, near: bool, delay_ps: f64, slew_ps: f64) -> Sample {
        let figures = |delay: f64, slew: f64| Figures {
            delay: delay * 1e-12,
            slew: slew * 1e-12,
        };
        Sample {
            net: net.into(),
            copy: 0,
            sink: "s1:A".into(),
            near,
            multiple,
            elmore: 150e-12,
            k: 0.5,
            n: 0.7,
            l: multiple,
            route: "direct",
            hgamma: figures(delay_ps, slew_ps),
            dominant_pole: figures(96.0, 190.0),
            reference: figures(100.0, 200.0),
        }
    }

    /// List faults of the ramp class on one sample that misses by -20% in delay, against rows.
    fn faults(pending: &str) -> Vec<String> {
        let samples = [sample("nokit_net", 1.0, false, 80.0, 200.0)];
        let rows = listed(pending).unwrap();
        let by_key = rows.iter().map(|r| (r.key.clone(), r.clone())).collect();
        let verdict = judge(Class::Ramp, &samples, &[NetCopy::AsRead], &by_key).unwrap();
        println!("{pending:?}: {:?}", verdict.faults);
        verdict.faults
    }

    #[test]
    fn listed_misses_are_held_by_value() {
        assert!(faults("olva:miss:nokit_net/s1:A/ramp1  h-gamma delay -20.00% here\n").is_empty());
        assert!(faults("olva:miss:nokit_net/s1:A/ramp1  h-gamma delay -19.60% here\n").is_empty());

        // Unlisted, grown by 0.6 points, of the other sign, or a figure not listed
        assert!(faults("")[0].starts_with("unlisted miss: olva:miss:nokit_net/s1:A/ramp1"));
        assert!(
            faults("olva:miss:nokit_net/s1:A/ramp1  h-gamma delay -19.40% here\n")[0]
                .contains("has grown")
        );
        assert!(
            faults("olva:miss:nokit_net/s1:A/ramp1  h-gamma delay +20.00% here\n")[0]
                .contains("other sign")
        );
        assert!(
            faults("olva:miss:nokit_net/s1:A/ramp1  h-gamma slew -20.00% and more\n")
                .iter()
                .any(|fault| fault.contains("does not list"))
        );

        // A listed figure that passes now fails the list, and so does a row of another input
        assert!(
            faults("olva:miss:nokit_net/s1:A/ramp1  h-gamma delay -20.00%, slew +9.00%\n")[0]
                .contains("now passes")
        );
        let rows = listed("olva:miss:nokit_net/s1:A/ramp5  h-gamma delay -20.00% here\n").unwrap();
        let samples = [sample("nokit_net", 1.0, false, 80.0, 200.0)];
        assert_eq!(
            stray_rows(&rows, &samples, &[NetCopy::AsRead], false).len(),
            1
        );
        assert!(stray_rows(&rows, &samples[..0], &[NetCopy::AsRead], false).is_empty());
        assert_eq!(
            stray_rows(&rows, &samples[..0], &[NetCopy::AsRead], true).len(),
            1
        );
    }

    #[test]
    fn garbled_rows_fail_and_other_rows_are_left_alone() {
        let rows = listed(
            "# olva:miss:nokit_net/s1:A/step  delay -1.00% in a comment\n\
             olva:miss:step-below-elmore/nokit_net/s5:A  over Elmore, ratio 1.01\n\
             olva:miss:nokit_net+r5/s2:A/ramp0.2  h-gamma delay -41.20%, slew +21.03% against it\n",
        )
        .unwrap();
        assert_eq!(rows.len(), 1);
        assert_eq!(rows[0].net(), "nokit_net");
        assert_eq!((rows[0].delay, rows[0].slew), (Some(-41.2), Some(21.03)));

        let error = listed("olva:miss:nokit_net/s1:A/step  misses the bound badly\n").unwrap_err();
        assert!(
            error.contains("line 1") && error.contains("no delay or slew"),
            "{error}"
        );
        let error = listed("olva:miss:nokit_net/s1:A/step  delay -4x.2% here\n").unwrap_err();
        assert!(error.contains("signed percentage"), "{error}");
    }

    #[test]
    fn classes_follow_the_input_and_the_sink() {
        assert_eq!(Class::of(&sample("a", 0.2, true, 1.0, 1.0)), Class::Ramp);
        assert_eq!(
            Class::of(&sample("a", 0.0, false, 1.0, 1.0)),
            Class::StepFar
        );
        assert_eq!(
            Class::of(&sample("a", 0.0, true, 1.0, 1.0)),
            Class::StepNear
        );
        assert_eq!(Class::StepNear.bound(), NEAR_STEP);
        assert_eq!(Class::StepFar.bound(), STANDARD);
    }

    #[test]
    fn controls_count_the_baselines_misses() {
        // Elmore at 150 ps and the dominant pole at 96 ps against 100 ps
        let samples = [sample("nokit_net", 1.0, false, 100.0, 200.0)];
        let verdict = judge(Class::Ramp, &samples, &[NetCopy::AsRead], &HashMap::new()).unwrap();
        assert_eq!(
            (verdict.elmore_misses, verdict.dominant_pole_misses),
            (1, 0)
        );
        assert_eq!((verdict.misses, verdict.faults.len()), (0, 0));
        assert!(judge(
            Class::StepFar,
            &samples,
            &[NetCopy::AsRead],
            &HashMap::new()
        )
        .is_err());
    }
}
