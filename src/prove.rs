// Own solver against ngspice, and the h-gamma study

use std::path::{Path, PathBuf};

use rayon::prelude::*;
use serde::Deserialize;

use crate::char::deck::Template;
use crate::moments;
use crate::net::Net;
use crate::rc_spice::{self, Input, Request};
use crate::report::Thresholds;
use crate::timing::{self, EngineChoice, Model, Options};
use crate::transient::{self, Settings};

pub mod driver;
pub mod playback;
pub mod region;
pub mod slews;
pub mod study;
pub mod unseen;

/// Allowance of a comparison: a share of the reference or an absolute floor, whichever is larger.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bound {
    pub relative: f64,
    pub floor: f64,
}

/// A solver crossing agrees within 0.1% of ngspice's or 0.1 ps, whichever is larger.
pub const SOLVER_BOUND: Bound = Bound {
    relative: 1e-3,
    floor: 0.1e-12,
};

/// Capacitances are scaled until the fastest pin crossing is above this.
pub const SCALED_FASTEST: f64 = 100e-12;

pub const THRESHOLDS: [f64; 3] = [0.2, 0.5, 0.8];

/// Ramps simulated in ngspice, as multiples of the slowest sink's Elmore delay.
pub const ELMORE_RAMPS: [f64; 3] = [0.2, 1.0, 5.0];

/// One figure against its reference, in seconds.
#[derive(Clone, Debug, PartialEq)]
pub struct Compared {
    pub net: String,
    pub node: String,
    pub input: String,
    /// What is compared, such as "50%" or "slew"
    pub figure: String,
    pub value: f64,
    pub reference: f64,
    pub bound: Bound,
}

impl Compared {
    pub fn error(&self) -> f64 {
        self.value - self.reference
    }

    pub fn relative(&self) -> f64 {
        self.error() / self.reference
    }

    pub fn allowance(&self) -> f64 {
        (self.bound.relative * self.reference.abs()).max(self.bound.floor)
    }

    /// Error over the allowance; the figure passes at 1 or below.
    pub fn share(&self) -> f64 {
        self.error().abs() / self.allowance()
    }

    /// Passes by the absolute floor though it misses the relative bound.
    pub fn floor_only(&self) -> bool {
        self.share() <= 1.0 && self.error().abs() > self.bound.relative * self.reference.abs()
    }

    pub fn describe(&self) -> String {
        format!(
            "net {}, node {}, {}, {}: {:.6} ps against {:.6} ps ({:+.4}%, {:+.6} ps)",
            self.net,
            self.node,
            self.input,
            self.figure,
            self.value * 1e12,
            self.reference * 1e12,
            self.relative() * 100.0,
            self.error() * 1e12
        )
    }
}

/// Figures of one set of compared figures.
#[derive(Clone, Debug, PartialEq)]
pub struct Summary {
    pub count: usize,
    /// Signed relative error, mean and standard deviation
    pub mean: f64,
    pub deviation: f64,
    pub mean_magnitude: f64,
    /// The crossing with the largest share of its bound
    pub worst: Compared,
    pub floor_only: usize,
    /// Largest relative error among the floor-only passes
    pub floor_only_worst: f64,
}

/// Summarise a set; an empty set is an error, never a pass.
pub fn summarise(points: &[Compared]) -> Result<Summary, String> {
    let mut worst: Option<&Compared> = None;
    for point in points {
        let share = point.share();
        if share.is_nan() {
            return Err(format!("{}: the error is not a number", point.describe()));
        }
        // Break a tie in share by the larger error, then by the name, so order never matters
        let better = match worst {
            None => true,
            Some(held) => {
                let key = |p: &Compared| (p.share(), p.error().abs());
                match key(point).partial_cmp(&key(held)) {
                    Some(std::cmp::Ordering::Greater) => true,
                    Some(std::cmp::Ordering::Equal) => point.describe() > held.describe(),
                    _ => false,
                }
            }
        };
        if better {
            worst = Some(point);
        }
    }
    let worst = worst.ok_or("nothing was compared")?.clone();

    let count = points.len();
    let relative: Vec<f64> = points.iter().map(Compared::relative).collect();
    let mean = relative.iter().sum::<f64>() / count as f64;
    let deviation = if count > 1 {
        (relative.iter().map(|r| (r - mean).powi(2)).sum::<f64>() / (count - 1) as f64).sqrt()
    } else {
        0.0
    };
    let mean_magnitude = relative.iter().map(|r| r.abs()).sum::<f64>() / count as f64;
    let floor: Vec<&Compared> = points.iter().filter(|p| p.floor_only()).collect();
    Ok(Summary {
        count,
        mean,
        deviation,
        mean_magnitude,
        worst,
        floor_only: floor.len(),
        floor_only_worst: floor.iter().map(|p| p.relative().abs()).fold(0.0, f64::max),
    })
}

/// Figure lines in the `name = number` form of a sign-off bench.
pub fn figures(prefix: &str, counted: &str, summary: &Summary) -> Vec<String> {
    let worst = &summary.worst;
    vec![
        format!("{prefix}{counted} = {}", summary.count),
        format!("{prefix}mean_error_pct = {:.6}", summary.mean * 100.0),
        format!("{prefix}sd_error_pct = {:.6}", summary.deviation * 100.0),
        format!(
            "{prefix}mean_abs_error_pct = {:.6}",
            summary.mean_magnitude * 100.0
        ),
        format!("{prefix}worst_error_pct = {:.6}", worst.relative() * 100.0),
        format!("{prefix}worst_error_ps = {:.6}", worst.error() * 1e12),
        format!("{prefix}worst_share = {:.6}", worst.share()),
        format!("{prefix}floor_only = {}", summary.floor_only),
        format!(
            "{prefix}floor_only_worst_pct = {:.6}",
            summary.floor_only_worst * 100.0
        ),
        format!("# {prefix}worst: {}", worst.describe()),
    ]
}

#[derive(Deserialize)]
struct Index {
    case: Vec<IndexCase>,
}

#[derive(Deserialize)]
struct IndexCase {
    spef: String,
}

/// Commit of the working tree, marked when it has changes.
pub fn commit() -> String {
    let git = |args: &[&str]| {
        std::process::Command::new("git")
            .args(args)
            .output()
            .ok()
            .filter(|out| out.status.success())
            .map(|out| String::from_utf8_lossy(&out.stdout).trim().to_string())
    };
    match (
        git(&["rev-parse", "--short", "HEAD"]),
        git(&["status", "--porcelain", "--untracked-files=no"]),
    ) {
        (Some(head), Some(changes)) if changes.is_empty() => format!("commit {head}"),
        (Some(head), Some(_)) => format!("commit {head} with uncommitted changes"),
        _ => "a tree outside git".to_string(),
    }
}

/// SPEF files of every case that an index lists.
pub fn indexed(index: &Path) -> Result<Vec<PathBuf>, String> {
    let text = std::fs::read_to_string(index).map_err(|e| format!("{}: {e}", index.display()))?;
    let parsed: Index = toml::from_str(&text).map_err(|e| format!("{}: {e}", index.display()))?;
    let folder = index.parent().unwrap_or(Path::new("."));
    Ok(parsed
        .case
        .iter()
        .map(|case| folder.join(&case.spef))
        .collect())
}

/// One net with the own solver's crossings and the scale of its copy.
struct Planned {
    net: Net,
    inputs: Vec<Input>,
    sinks: Vec<usize>,
    /// Own crossing of each sink, input and threshold, in that order
    own: Vec<f64>,
    scale: f64,
}

impl Planned {
    fn own(&self, sink: usize, input: usize, alpha: usize) -> f64 {
        self.own[(sink * self.inputs.len() + input) * THRESHOLDS.len() + alpha]
    }

    fn request(&self, scale: f64) -> Request<'_> {
        let inputs = self
            .inputs
            .iter()
            .map(|input| match input {
                Input::Step => Input::Step,
                Input::Ramp(tr) => Input::Ramp(tr * scale),
            })
            .collect();
        Request {
            net: &self.net,
            scale,
            nodes: self.sinks.clone(),
            inputs,
            alphas: THRESHOLDS.to_vec(),
        }
    }
}

/// The one net of a case's SPEF.
pub(crate) fn read_net(path: &Path) -> Result<Net, String> {
    let file = path.display().to_string();
    let mut nets = crate::spef::read_file(path).map_err(|refusal| refusal.to_string())?;
    if nets.len() != 1 {
        return Err(format!(
            "{file}: holds {} nets, and a case holds one",
            nets.len()
        ));
    }
    nets.remove(0).map_err(|refusals| {
        refusals
            .iter()
            .map(|refusal| refusal.to_string())
            .collect::<Vec<_>>()
            .join("\n")
    })
}

/// Simulate one net with the own solver and plan its ngspice runs.
fn plan(net: Net) -> Result<Planned, String> {
    let name = net.name.clone();
    let loads = vec![0.0; net.nodes.len()];
    let (moments, _) = moments::matrix_solve(&net.network(&loads), None)
        .map_err(|reason| format!("net {name}: {reason}"))?;
    let sinks: Vec<usize> = net.sinks().map(|pin| pin.node).collect();
    let slowest = sinks
        .iter()
        .map(|&node| -moments.m1[node])
        .fold(0.0, f64::max);
    if sinks.is_empty() || !(slowest > 0.0) {
        return Err(format!("net {name}: no sink with a positive Elmore delay"));
    }
    let largest = moments.m1.iter().map(|m1| -m1).fold(0.0, f64::max);

    // Step, and ramps from the slowest sink's Elmore delay
    let mut inputs = vec![Input::Step];
    inputs.extend(
        ELMORE_RAMPS
            .iter()
            .map(|share| Input::Ramp(share * slowest)),
    );
    let longest = ELMORE_RAMPS[2] * slowest;
    let settings = Settings::until(longest + 10.0 * largest);
    let response = transient::simulate(&net, &loads, None, settings)?;

    let mut own = Vec::with_capacity(sinks.len() * inputs.len() * THRESHOLDS.len());
    for &node in &sinks {
        for input in &inputs {
            let tr = match input {
                Input::Step => 0.0,
                Input::Ramp(tr) => *tr,
            };
            for alpha in THRESHOLDS {
                let crossing = response
                    .ramp_crossing(node, alpha, tr)
                    .map_err(|reason| format!("net {name}: own solver: {reason}"))?;
                own.push(crossing);
            }
        }
    }

    // Scale by a power of two, which scales every crossing exactly in both simulators
    let fastest = sinks
        .iter()
        .map(|&node| response.step_crossing(node, THRESHOLDS[0]))
        .collect::<Result<Vec<f64>, String>>()
        .map_err(|reason| format!("net {name}: own solver: {reason}"))?
        .into_iter()
        .fold(f64::INFINITY, f64::min);
    let scale = if fastest >= SCALED_FASTEST {
        1.0
    } else {
        2f64.powi((SCALED_FASTEST / fastest).log2().ceil() as i32)
    };
    Ok(Planned {
        net,
        inputs,
        sinks,
        own,
        scale,
    })
}

/// Compare ngspice's crossings of one request with the own solver's.
fn compare(
    planned: &Planned,
    scale: f64,
    crossings: &[rc_spice::Crossing],
) -> Result<Vec<Compared>, String> {
    let request = planned.request(scale);
    let mut compared = Vec::with_capacity(crossings.len());
    for crossing in crossings {
        let sink = planned
            .sinks
            .iter()
            .position(|&node| node == crossing.node)
            .ok_or_else(|| {
                format!(
                    "net {}: ngspice measured node {}, which is no sink",
                    planned.net.name, crossing.node
                )
            })?;
        let alpha = THRESHOLDS
            .iter()
            .position(|&alpha| alpha == crossing.alpha)
            .ok_or_else(|| {
                format!(
                    "net {}: threshold {} was not asked for",
                    planned.net.name, crossing.alpha
                )
            })?;
        let input = match request.inputs[crossing.input] {
            Input::Step => "step".to_string(),
            Input::Ramp(tr) => format!("ramp {:.4} ps", tr * 1e12),
        };
        let copy = if scale == 1.0 {
            String::new()
        } else {
            format!(" with C x{scale}")
        };
        compared.push(Compared {
            net: format!("{}{copy}", planned.net.name),
            node: planned.net.nodes[crossing.node].clone(),
            input,
            figure: format!("{}%", crossing.alpha * 100.0),
            value: planned.own(sink, crossing.input, alpha) * scale,
            reference: crossing.seconds,
            bound: SOLVER_BOUND,
        });
    }
    let expected = planned.sinks.len() * planned.inputs.len() * THRESHOLDS.len();
    if compared.len() != expected {
        return Err(format!(
            "net {}: ngspice gave {} crossings of the {expected} asked for",
            planned.net.name,
            compared.len()
        ));
    }
    Ok(compared)
}

/// The default mode at every sink of one request against ngspice's crossings.
#[derive(Default)]
struct Shipped {
    figures: Vec<Compared>,
    elmore: Vec<Compared>,
    dominant_pole: Vec<Compared>,
    /// Nets and nodes on the exact route, and in all, under each input
    exact: Vec<[usize; 4]>,
}

impl Shipped {
    fn extend(&mut self, other: Shipped) {
        self.figures.extend(other.figures);
        self.elmore.extend(other.elmore);
        self.dominant_pole.extend(other.dominant_pole);
        for (input, counts) in other.exact.into_iter().enumerate() {
            if self.exact.len() <= input {
                self.exact.push([0; 4]);
            }
            for (sum, count) in self.exact[input].iter_mut().zip(counts) {
                *sum += count;
            }
        }
    }
}

/// Names of the inputs of a request: the step, and ramps by their multiple of the slowest sink's Elmore delay.
pub fn input_names() -> Vec<String> {
    let mut names = vec!["step".to_string()];
    names.extend(ELMORE_RAMPS.iter().map(|share| format!("ramp{share}")));
    names
}

/// Time one request's net in the default mode, one input for the whole net, and hold every
/// sink's 50% delay and slew against ngspice at 5% or 2 ps.
fn shipped(
    planned: &Planned,
    scale: f64,
    crossings: &[rc_spice::Crossing],
    thresholds: &Thresholds,
) -> Result<Shipped, String> {
    let mut net = planned.net.clone();
    for farads in &mut net.cap {
        *farads *= scale;
    }
    let loads = vec![0.0; net.nodes.len()];
    let request = planned.request(scale);
    let found: std::collections::HashMap<(usize, usize, u64), f64> = crossings
        .iter()
        .map(|c| ((c.node, c.input, c.alpha.to_bits()), c.seconds))
        .collect();
    let copy = if scale == 1.0 {
        String::new()
    } else {
        format!(" with C x{scale}")
    };
    let names = input_names();
    let mut result = Shipped::default();
    for (input, source) in request.inputs.iter().enumerate() {
        let tr = match source {
            Input::Step => 0.0,
            Input::Ramp(tr) => *tr,
        };
        let options = Options {
            tr,
            rd: None,
            engine: EngineChoice::Auto,
            thresholds: *thresholds,
            reference: false,
        };
        let report = timing::time(&net, &loads, &options, Model::Auto)?;
        let exact = report.exact();
        result.exact.push([
            usize::from(exact),
            if exact { report.rows.len() } else { 0 },
            1,
            report.rows.len(),
        ]);
        for &node in &planned.sinks {
            let row = &report.rows[node];
            let ngspice = |alpha: f64| {
                found
                    .get(&(node, input, alpha.to_bits()))
                    .copied()
                    .ok_or_else(|| {
                        format!(
                            "ngspice gave no {}% crossing of node {} under the {}",
                            alpha * 100.0,
                            net.nodes[node],
                            names[input]
                        )
                    })
            };
            let delay = ngspice(thresholds.output)? - thresholds.input * tr;
            let slew = (ngspice(thresholds.slew_upper)? - ngspice(thresholds.slew_lower)?)
                / thresholds.derate;
            let missing =
                |what: &str| format!("node {}: no {what} under the {}", row.node, names[input]);
            let point = |figure: &str, value: f64, reference: f64| Compared {
                net: format!("{}{copy}", net.name),
                node: row.node.clone(),
                input: names[input].clone(),
                figure: figure.into(),
                value,
                reference,
                bound: study::STANDARD,
            };
            result.figures.push(point(
                "delay",
                row.delay(thresholds, tr).ok_or_else(|| missing("delay"))?,
                delay,
            ));
            result.figures.push(point(
                "slew",
                row.slew(thresholds).ok_or_else(|| missing("slew"))?,
                slew,
            ));
            result
                .elmore
                .push(point("Elmore delay", row.elmore(), delay));
            result.dominant_pole.push(point(
                "dominant pole delay",
                row.dominant_pole_delay(thresholds, tr)
                    .ok_or_else(|| missing("dominant pole delay"))?,
                delay,
            ));
        }
    }
    Ok(result)
}

/// Figures of the shipped-mode class, with its controls and the routes taken.
fn shipped_figures(shipped: &Shipped) -> Result<Vec<String>, String> {
    let summary = summarise(&shipped.figures).map_err(|e| format!("shipped mode: {e}"))?;
    let misses = |points: &[Compared]| points.iter().filter(|p| p.share() > 1.0).count();
    let mut lines = figures("shipped_", "figures", &summary);
    lines.push(format!("shipped_misses = {}", misses(&shipped.figures)));
    lines.push(format!(
        "shipped_elmore_misses = {}",
        misses(&shipped.elmore)
    ));
    lines.push(format!(
        "shipped_dominant_pole_misses = {}",
        misses(&shipped.dominant_pole)
    ));
    let exact: usize = shipped.exact.iter().map(|counts| counts[0]).sum();
    let timed: usize = shipped.exact.iter().map(|counts| counts[2]).sum();
    lines.push(format!("shipped_exact_nets = {exact}"));
    lines.push(format!("shipped_timed_nets = {timed}"));
    for (name, counts) in input_names().iter().zip(&shipped.exact) {
        let [nets, nodes, all_nets, all_nodes] = *counts;
        lines.push(format!(
            "# {name}: {nets} of {all_nets} nets ({:.1}%) and {nodes} of {all_nodes} nodes ({:.1}%) on the exact route",
            100.0 * nets as f64 / all_nets as f64,
            100.0 * nodes as f64 / all_nodes as f64
        ));
    }
    for point in shipped.figures.iter().filter(|p| p.share() > 1.0).take(20) {
        lines.push(format!("# shipped miss: {}", point.describe()));
    }
    Ok(lines)
}

/// A failure with its net named once.
fn named(net: &str, reason: String) -> String {
    if reason.contains(&format!("net {net}")) {
        reason
    } else {
        format!("net {net}: {reason}")
    }
}

/// Figures of the own solver against ngspice on every net, or every failure by net.
pub fn solver(
    spefs: &[PathBuf],
    template: &Path,
    runs: &Path,
    workers: usize,
    thresholds: &Thresholds,
) -> Result<Vec<String>, Vec<String>> {
    let asked = [
        thresholds.slew_lower,
        thresholds.output,
        thresholds.slew_upper,
    ];
    if asked != THRESHOLDS || thresholds.input != THRESHOLDS[1] {
        return Err(vec![format!(
            "the library thresholds {asked:?} and input {} are not the decks' {THRESHOLDS:?}",
            thresholds.input
        )]);
    }
    let template = Template::read(template).map_err(|e| vec![e])?;
    if spefs.is_empty() {
        return Err(vec!["no nets to compare".to_string()]);
    }

    // Own solver, one net a task
    eprintln!("olva prove solver: own solver on {} nets", spefs.len());
    let planned: Vec<Result<Planned, String>> = spefs
        .par_iter()
        .map(|path| read_net(path).and_then(plan))
        .collect();
    let mut failures: Vec<String> = planned
        .iter()
        .filter_map(|p| p.as_ref().err().cloned())
        .collect();
    let planned: Vec<Planned> = planned.into_iter().filter_map(Result::ok).collect();

    // ngspice, unscaled and on the scaled copies
    let mut requests = Vec::new();
    let mut owners = Vec::new();
    for (index, net) in planned.iter().enumerate() {
        requests.push(net.request(1.0));
        owners.push((index, 1.0));
        if net.scale > 1.0 {
            requests.push(net.request(net.scale));
            owners.push((index, net.scale));
        }
    }
    eprintln!(
        "olva prove solver: {} ngspice runs on {workers} workers",
        requests.len()
    );
    if runs.exists() {
        std::fs::remove_dir_all(runs).map_err(|e| vec![format!("{}: {e}", runs.display())])?;
    }
    let results = rc_spice::simulate(&template, &requests, runs, workers);

    // Compare, and time the same nets in the default mode from the same ngspice runs
    eprintln!("olva prove solver: default mode against the same ngspice runs");
    let judged: Vec<Result<(Vec<Compared>, Shipped), String>> = owners
        .par_iter()
        .zip(results)
        .map(|(&(index, scale), result)| {
            let crossings = result?;
            let compared = compare(&planned[index], scale, &crossings)?;
            let shipped = shipped(&planned[index], scale, &crossings, thresholds)?;
            Ok((compared, shipped))
        })
        .collect();
    let mut unscaled = Vec::new();
    let mut scaled = Vec::new();
    let mut copies = 0;
    let mut default_mode = Shipped::default();
    for (&(index, scale), result) in owners.iter().zip(judged) {
        match result {
            Ok((compared, shipped)) => {
                if scale == 1.0 {
                    unscaled.extend(compared);
                } else {
                    copies += 1;
                    scaled.extend(compared);
                }
                default_mode.extend(shipped);
            }
            Err(reason) => failures.push(named(&planned[index].net.name, reason)),
        }
    }
    if !failures.is_empty() {
        return Err(failures);
    }

    let unscaled = summarise(&unscaled).map_err(|e| vec![e])?;
    let scaled = summarise(&scaled).map_err(|e| vec![format!("scaled copies: {e}")])?;
    let mut lines = vec![
        format!("nets = {}", planned.len()),
        format!("scaled_copies = {copies}"),
    ];
    lines.extend(figures("", "crossings", &unscaled));
    lines.extend(figures("scaled_", "crossings", &scaled));
    lines.push(format!(
        "worst_share_both = {:.6}",
        unscaled.worst.share().max(scaled.worst.share())
    ));
    lines.extend(shipped_figures(&default_mode).map_err(|e| vec![e])?);
    Ok(lines)
}

/// Time of the own solver and of ngspice on one net, one after the other on one thread.
pub struct Timing {
    pub net: String,
    pub nodes: usize,
    pub own: std::time::Duration,
    pub ngspice: std::time::Duration,
    pub compared: Vec<Compared>,
}

/// Time both simulators on the unscaled net, each finding the same crossings and each with
/// its set-up: the own solver reads the SPEF and forms the system, and ngspice's side writes
/// the deck, starts ngspice and reads its log.
pub fn timed(spef: &Path, template: &Template, dir: &Path) -> Result<Timing, String> {
    let start = std::time::Instant::now();
    let net = read_net(spef)?;
    let name = net.name.clone();
    let nodes = net.nodes.len();
    let planned = plan(net)?;
    let own = start.elapsed();

    let start = std::time::Instant::now();
    let request = planned.request(1.0);
    let job = rc_spice::job(template, &request, dir)?;
    let log = crate::char::run::run(&job)?;
    let crossings = rc_spice::read(&log, &request)?;
    let ngspice = start.elapsed();
    let compared = compare(&planned, 1.0, &crossings).map_err(|reason| named(&name, reason))?;
    Ok(Timing {
        net: name,
        nodes,
        own,
        ngspice,
        compared,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn point(own_ps: f64, ngspice_ps: f64, node: &str) -> Compared {
        Compared {
            net: "nokit_net".into(),
            node: node.into(),
            input: "step".into(),
            figure: "50%".into(),
            value: own_ps * 1e-12,
            reference: ngspice_ps * 1e-12,
            bound: SOLVER_BOUND,
        }
    }

    #[test]
    fn bound_is_a_tenth_of_a_percent_or_a_tenth_of_a_picosecond() {
        // Slow node: 0.1% governs
        assert!(point(1001.001, 1000.0, "a").share() > 1.0);
        assert!(point(1000.999, 1000.0, "a").share() <= 1.0);
        assert!(point(998.999, 1000.0, "a").share() > 1.0);

        // Fast node: 0.1 ps governs
        assert!(point(10.1001, 10.0, "b").share() > 1.0);
        assert!(point(10.0999, 10.0, "b").share() <= 1.0);
        assert!(point(9.8999, 10.0, "b").share() > 1.0);
        assert!(point(10.0999, 10.0, "b").floor_only());
        assert!(!point(1000.999, 1000.0, "a").floor_only());
    }

    #[test]
    fn worst_does_not_depend_on_order() {
        let small = point(1000.5, 1000.0, "a");
        let large = point(9.95, 10.0, "b");
        for points in [
            vec![small.clone(), large.clone()],
            vec![large.clone(), small.clone()],
        ] {
            let summary = summarise(&points).unwrap();
            assert_eq!(summary.worst, large);
            assert_eq!(summary.count, 2);
        }

        // Equal errors are broken by the description
        let first = point(1000.5, 1000.0, "c");
        let second = point(1000.5, 1000.0, "d");
        for points in [
            vec![first.clone(), second.clone()],
            vec![second.clone(), first.clone()],
        ] {
            assert_eq!(summarise(&points).unwrap().worst, second);
        }
    }

    #[test]
    fn signed_mean_and_magnitude_differ() {
        let summary = summarise(&[point(1001.0, 1000.0, "a"), point(999.0, 1000.0, "b")]).unwrap();
        assert!(summary.mean.abs() < 1e-15);
        assert!((summary.mean_magnitude - 1e-3).abs() < 1e-12);
        assert!((summary.deviation - 2f64.sqrt() * 1e-3).abs() < 1e-12);
    }

    #[test]
    fn empty_or_broken_sets_fail() {
        assert!(summarise(&[]).is_err());
        assert!(summarise(&[point(f64::NAN, 1.0, "a")]).is_err());
    }
}
