// Net timing

use crate::driver::{self, CellDriver, Edge, Matched, Source};
use crate::gamma;
use crate::hgamma::{self, Fit};
use crate::kit::Header;
use crate::moments::{self, Engine, Moments};
use crate::net::{Net, NodeKind};
use crate::region;
use crate::tables::{self, Route};
use crate::transient::{self, Settings, StepResponse};

/// Which method times a net.
#[derive(Clone, Copy, Debug, PartialEq, Eq, clap::ValueEnum)]
pub enum Model {
    /// h-gamma where the study validated it, the own solver on every net with a sink outside
    Auto,
    /// h-gamma at every node
    Hgamma,
    /// The own solver at every node
    Exact,
}

/// Which moment engine a net takes.
#[derive(Clone, Copy, Debug, PartialEq, Eq, clap::ValueEnum)]
pub enum EngineChoice {
    /// Path tracing on trees, the matrix solve on meshes
    Auto,
    /// Path tracing; a mesh is refused
    Path,
    /// The matrix solve, dense or sparse by size
    Matrix,
}

/// Thresholds and derate of the library header, as shares of the swing.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Thresholds {
    /// Input crossing that a delay is measured from
    pub input: f64,
    /// Output crossing that a delay is measured to
    pub output: f64,
    pub slew_lower: f64,
    pub slew_upper: f64,
    pub derate: f64,
    /// One more threshold asked for on the command line
    pub extra: Option<f64>,
}

impl Thresholds {
    /// Rising thresholds of a Liberty header, which must equal its falling ones.
    ///
    /// An RC net is linear, so a falling edge crosses p% of the supply when the rising edge
    /// crosses 100 - p%; with equal rise and fall thresholds one set of crossings serves both.
    pub fn from_header(header: &Header) -> Result<Thresholds, String> {
        let pairs = [
            (
                "input_threshold_pct",
                header.input_threshold_pct_rise,
                header.input_threshold_pct_fall,
            ),
            (
                "output_threshold_pct",
                header.output_threshold_pct_rise,
                header.output_threshold_pct_fall,
            ),
            (
                "slew_lower_threshold_pct",
                header.slew_lower_threshold_pct_rise,
                header.slew_lower_threshold_pct_fall,
            ),
            (
                "slew_upper_threshold_pct",
                header.slew_upper_threshold_pct_rise,
                header.slew_upper_threshold_pct_fall,
            ),
        ];
        for (name, rise, fall) in pairs {
            if rise != fall {
                return Err(format!(
                    "{}: {name}_rise is {rise} but {name}_fall is {fall}, and the report takes one set of thresholds",
                    header.source
                ));
            }
            if !(rise > 0.0 && rise < 100.0) {
                return Err(format!(
                    "{}: {name}_rise is {rise}, not between 0 and 100",
                    header.source
                ));
            }
        }
        let derate = header.slew_derate_from_library;
        if !(derate.is_finite() && derate > 0.0) {
            return Err(format!(
                "{}: slew_derate_from_library is {derate}",
                header.source
            ));
        }
        let thresholds = Thresholds {
            input: header.input_threshold_pct_rise / 100.0,
            output: header.output_threshold_pct_rise / 100.0,
            slew_lower: header.slew_lower_threshold_pct_rise / 100.0,
            slew_upper: header.slew_upper_threshold_pct_rise / 100.0,
            derate,
            extra: None,
        };
        if thresholds.slew_lower >= thresholds.slew_upper {
            return Err(format!(
                "{}: the lower slew threshold is not below the upper one",
                header.source
            ));
        }
        Ok(thresholds)
    }

    /// Every threshold of the report, rising.
    pub fn all(&self) -> Vec<f64> {
        let mut all = vec![self.slew_lower, self.output, self.slew_upper];
        all.extend(self.extra);
        all.sort_by(f64::total_cmp);
        all.dedup();
        all
    }
}

#[derive(Clone, Copy, Debug)]
pub struct Options {
    /// Full 0 to 100% time of the input ramp, in seconds
    pub tr: f64,
    /// Driver resistance between the ideal source and the driver pin
    pub rd: Option<f64>,
    pub engine: EngineChoice,
    pub thresholds: Thresholds,
    /// Add the crossings of the own transient solver
    pub reference: bool,
}

/// Ramps of the reference columns, as multiples of each node's Elmore delay.
pub const ELMORE_RAMPS: [f64; 3] = [0.2, 1.0, 5.0];

/// Crossings of one threshold by the own transient solver, in seconds after the input starts.
#[derive(Clone, Debug, PartialEq)]
pub struct Reference {
    /// Under the run's own input
    pub input: f64,
    pub step: f64,
    /// Under ramps of `ELMORE_RAMPS` times the node's Elmore delay
    pub ramps: [f64; 3],
}

/// How a node's crossing of one threshold was found.
#[derive(Clone, Debug, PartialEq)]
pub enum Outcome {
    /// The source carries the input ramp itself
    Source,
    Route(Route),
    /// The own solver on the whole net, because a sink lies outside the validated region
    Exact,
    /// No crossing: the reason names what failed
    Failed(String),
}

impl Outcome {
    pub fn label(&self) -> &'static str {
        match self {
            Outcome::Source => "source",
            Outcome::Route(route) => route.label(),
            Outcome::Exact => "exact",
            Outcome::Failed(_) => "failed",
        }
    }
}

/// Crossings of one threshold at one node, in seconds after the input starts.
#[derive(Clone, Debug, PartialEq)]
pub struct Point {
    pub alpha: f64,
    pub outcome: Outcome,
    pub crossing: Option<f64>,
    /// Crossing of a single pole at -1/m1 driven by the same input
    pub dominant_pole: Option<f64>,
    pub reference: Option<Reference>,
}

/// One node of a net with its moments, and its fit unless it is the source.
#[derive(Clone, Debug)]
pub struct Row {
    pub node: String,
    pub kind: NodeKind,
    pub cell: Option<String>,
    pub m1: f64,
    pub m2: f64,
    pub m3: f64,
    pub fit: Option<Fit>,
    pub points: Vec<Point>,
}

impl Row {
    pub fn point(&self, alpha: f64) -> Option<&Point> {
        self.points.iter().find(|p| p.alpha == alpha)
    }

    /// Elmore delay, -m1, which is 0 at the source.
    pub fn elmore(&self) -> f64 {
        -self.m1 + 0.0
    }

    /// Delay on the node's route, from the input's crossing of the input threshold to the node's crossing of the output one.
    pub fn delay(&self, thresholds: &Thresholds, tr: f64) -> Option<f64> {
        self.delay_after(thresholds, thresholds.input * tr)
    }

    /// The node's crossing of the output threshold on its route, after `origin`.
    pub fn delay_after(&self, thresholds: &Thresholds, origin: f64) -> Option<f64> {
        Some(self.point(thresholds.output)?.crossing? - origin)
    }

    /// The Elmore estimate of that crossing: the ramp's own crossing delayed by -m1.
    pub fn elmore_delay_after(&self, thresholds: &Thresholds, tr: f64, origin: f64) -> Option<f64> {
        Some(thresholds.input * tr + self.elmore() - origin)
    }

    pub fn dominant_pole_delay_after(&self, thresholds: &Thresholds, origin: f64) -> Option<f64> {
        Some(self.point(thresholds.output)?.dominant_pole? - origin)
    }

    pub fn reference_delay_after(&self, thresholds: &Thresholds, origin: f64) -> Option<f64> {
        Some(self.point(thresholds.output)?.reference.as_ref()?.input - origin)
    }

    /// Slew on the node's route between the slew thresholds, in library units of the derate.
    pub fn slew(&self, thresholds: &Thresholds) -> Option<f64> {
        let upper = self.point(thresholds.slew_upper)?.crossing?;
        let lower = self.point(thresholds.slew_lower)?.crossing?;
        Some((upper - lower) / thresholds.derate)
    }

    pub fn dominant_pole_delay(&self, thresholds: &Thresholds, tr: f64) -> Option<f64> {
        self.dominant_pole_delay_after(thresholds, thresholds.input * tr)
    }

    pub fn dominant_pole_slew(&self, thresholds: &Thresholds) -> Option<f64> {
        let upper = self.point(thresholds.slew_upper)?.dominant_pole?;
        let lower = self.point(thresholds.slew_lower)?.dominant_pole?;
        Some((upper - lower) / thresholds.derate)
    }

    pub fn reference_delay(&self, thresholds: &Thresholds, tr: f64) -> Option<f64> {
        self.reference_delay_after(thresholds, thresholds.input * tr)
    }

    pub fn reference_slew(&self, thresholds: &Thresholds) -> Option<f64> {
        let upper = self.point(thresholds.slew_upper)?.reference.as_ref()?.input;
        let lower = self.point(thresholds.slew_lower)?.reference.as_ref()?.input;
        Some((upper - lower) / thresholds.derate)
    }

    /// Thresholds at which no crossing was found, with the reason.
    pub fn failures(&self) -> impl Iterator<Item = (f64, &str)> {
        self.points.iter().filter_map(|p| match &p.outcome {
            Outcome::Failed(reason) => Some((p.alpha, reason.as_str())),
            _ => None,
        })
    }
}

/// A driver cell's source model on one net, looked up at the charge-matched load.
#[derive(Clone, Debug)]
pub struct Drive {
    pub cell: String,
    pub edge: Edge,
    /// Total capacitance of the net with its pin loads
    pub total: f64,
    pub matched: Matched,
}

#[derive(Clone, Debug)]
pub struct NetReport {
    pub net: String,
    pub engine: Engine,
    pub mesh: bool,
    /// Full 0 to 100% time of the ramp that drove the net
    pub tr: f64,
    /// The driver model, when one drove the net
    pub drive: Option<Drive>,
    pub rows: Vec<Row>,
}

impl NetReport {
    /// Time of the input's crossing of `alpha` after the ramp's start, from which delays are
    /// taken: the ramp's own crossing, or the input's delay threshold t0 before a driver's ramp.
    pub fn origin(&self, alpha: f64) -> f64 {
        match &self.drive {
            Some(drive) => -drive.matched.source.t0,
            None => alpha * self.tr,
        }
    }

    /// Whether the net took the exact route.
    pub fn exact(&self) -> bool {
        self.rows
            .iter()
            .flat_map(|row| &row.points)
            .any(|point| point.outcome == Outcome::Exact)
    }
}

/// Least and greatest k and n over the fitted nodes.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct FitRange {
    pub k: Option<(f64, f64)>,
    pub n: Option<(f64, f64)>,
}

impl FitRange {
    pub fn add(&mut self, fit: &Fit) {
        let widen = |range: Option<(f64, f64)>, value: f64| match range {
            Some((low, high)) => Some((low.min(value), high.max(value))),
            None => Some((value, value)),
        };
        self.k = widen(self.k, fit.k);
        self.n = widen(self.n, fit.n);
    }
}

/// Crossings of every threshold at one node.
pub(crate) fn points(fit: Option<&Fit>, m1: f64, options: &Options) -> Vec<Point> {
    let tr = options.tr;
    options
        .thresholds
        .all()
        .into_iter()
        .map(|alpha| match fit {
            None => Point {
                alpha,
                outcome: Outcome::Source,
                crossing: Some(alpha * tr),
                dominant_pole: Some(alpha * tr),
                reference: None,
            },
            Some(fit) => {
                let found = tables::crossing(fit, alpha, tr).and_then(|(route, time)| {
                    let pole = gamma::single_pole_crossing(-m1, alpha, tr)
                        .map_err(|reason| format!("dominant pole: {reason}"))?;
                    Ok((route, time, pole))
                });
                match found {
                    Ok((route, time, pole)) => Point {
                        alpha,
                        outcome: Outcome::Route(route),
                        crossing: Some(time),
                        dominant_pole: Some(pole),
                        reference: None,
                    },
                    Err(reason) => Point {
                        alpha,
                        outcome: Outcome::Failed(reason),
                        crossing: None,
                        dominant_pole: None,
                        reference: None,
                    },
                }
            }
        })
        .collect()
}

/// h-gamma at every node of one net with its sink loads.
pub fn analyse(net: &Net, loads: &[f64], options: &Options) -> Result<NetReport, String> {
    time(net, loads, options, Model::Hgamma)
}

/// Whether every sink's (k, l) lies inside the validated region.
pub fn in_region(net: &Net, fits: &[Option<Fit>]) -> bool {
    net.sinks().all(|pin| {
        fits[pin.node]
            .as_ref()
            .is_some_and(|fit| region::inside(fit.k, fit.l))
    })
}

/// Crossings, delay, slew and route at every node of one net with its sink loads.
pub fn time(
    net: &Net,
    loads: &[f64],
    options: &Options,
    model: Model,
) -> Result<NetReport, String> {
    let network = net.network(loads);
    let (moments, engine) = solve(&network, options.engine, options.rd)?;

    // Fit every node but the source, which has no response
    let source = if options.rd.is_some() {
        None
    } else {
        Some(net.driver_node())
    };
    let fits = net
        .nodes
        .iter()
        .enumerate()
        .map(|(node, name)| {
            if Some(node) == source {
                return Ok(None);
            }
            hgamma::fit(
                moments.m1[node],
                moments.m2[node],
                moments.m3[node],
                options.tr,
            )
            .map(Some)
            .map_err(|reason| format!("node {name}: {reason}"))
        })
        .collect::<Result<Vec<_>, String>>()?;

    // Choose the route of the whole net
    let exact = match model {
        Model::Auto => !in_region(net, &fits),
        Model::Hgamma => false,
        Model::Exact => true,
    };
    let mut rows = Vec::with_capacity(net.nodes.len());
    for (node, (name, fit)) in net.nodes.iter().zip(fits).enumerate() {
        let m1 = moments.m1[node];
        let points = match exact {
            false => points(fit.as_ref(), m1, options),
            true => exact_points(fit.as_ref(), m1, options),
        };
        rows.push(Row {
            node: name.clone(),
            kind: net.node_kind(node),
            cell: net
                .pins
                .iter()
                .find(|p| p.node == node)
                .and_then(|p| p.cell.clone()),
            m1,
            m2: moments.m2[node],
            m3: moments.m3[node],
            fit,
            points,
        });
    }

    // Simulate once for the exact route and the reference columns
    if exact || options.reference {
        let response = simulate(net, loads, options, &rows)?;
        if exact {
            add_exact(&response, options, &mut rows)?;
        }
        if options.reference {
            add_reference(&response, options, &mut rows)?;
        }
    }
    Ok(NetReport {
        net: net.name.clone(),
        engine,
        mesh: !network.is_tree(),
        tr: options.tr,
        drive: None,
        rows,
    })
}

/// The moments of a network by the engine asked for.
fn solve(
    network: &crate::net::Network,
    engine: EngineChoice,
    rd: Option<f64>,
) -> Result<(Moments, Engine), String> {
    match engine {
        EngineChoice::Path => Ok((moments::path_tracing(network, rd)?, Engine::PathTracing)),
        EngineChoice::Matrix => moments::matrix_solve(network, rd),
        EngineChoice::Auto if network.is_tree() => {
            Ok((moments::path_tracing(network, rd)?, Engine::PathTracing))
        }
        EngineChoice::Auto => moments::matrix_solve(network, rd),
    }
}

/// Rounds of the charge match after which a net is refused.
pub const MATCH_ROUNDS: usize = 20;

/// The charge that a network holds, per volt of swing, when its root crosses 50% under a
/// source, by the own solver.
pub fn charge_at_half(network: &crate::net::Network, source: &Source) -> Result<f64, String> {
    let rd = (source.rd > 0.0).then_some(source.rd);
    let response = transient::step_response(network, rd, Settings::until(source.tr))?;
    let time = response.ramp_crossing(network.root, 0.5, source.tr)?;
    let points = [(0.0, 0.0), (source.tr, 1.0)];
    response.pwl_charge(time, &points)
}

/// Share of the swing between the pin's 50% and 80% crossings.
const LATE_HALF: f64 = 0.3;

/// The ramp at the charge-matched load up to half the swing, then at the slope of the model's
/// ramp at the load that draws the net's charge between the pin's 50% and 80% crossings, all
/// behind the matched ramp's Rd.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct TwoSlope {
    pub early: Source,
    pub late_load: f64,
    pub late: Source,
    pub rounds: usize,
}

impl TwoSlope {
    /// Corners of the source, as (time after the input's delay threshold, share of the swing).
    pub fn points(&self) -> Vec<(f64, f64)> {
        let half = self.early.t0 + 0.5 * self.early.tr;
        vec![
            (self.early.t0, 0.0),
            (half, 0.5),
            (half + 0.5 * self.late.tr, 1.0),
        ]
    }
}

/// Fit the late slope of a two-slope source on a network, starting from its matched ramp.
pub fn two_slope(
    network: &crate::net::Network,
    table: &driver::EdgeModel,
    slew: f64,
    matched: &driver::Matched,
    rounds: usize,
) -> Result<TwoSlope, String> {
    let early = matched.source;
    let rd = (early.rd > 0.0).then_some(early.rd);
    let mut load = matched.load;
    let mut previous = load;
    let mut search = driver::Search::default();
    let mut response: Option<StepResponse> = None;
    for round in 1..=rounds {
        let late = table.lookup(slew, load)?;
        let source = TwoSlope {
            early,
            late_load: load,
            late,
            rounds: round,
        };
        let points = source.points();
        let span = points[2].0 - points[0].0;
        let fresh = match &response {
            Some(held) if held.end() >= 2.0 * span => None,
            _ => Some(
                transient::step_response(network, rd, Settings::until(2.0 * span))
                    .map_err(|reason| format!("own solver: {reason}"))?,
            ),
        };
        if fresh.is_some() {
            response = fresh;
        }
        let run = response.as_ref().expect("a response");
        let at = |alpha: f64| {
            run.pwl_crossing(network.root, alpha, &points)
                .map_err(|reason| format!("own solver: {reason}"))
        };
        let (middle, late_time) = (at(0.5)?, at(0.8)?);
        let charge = run.pwl_charge(late_time, &points)? - run.pwl_charge(middle, &points)?;
        let next = charge / LATE_HALF;
        if !(next.is_finite() && next > 0.0) {
            return Err(format!(
                "the net draws {charge:e} C per volt between the pin's 50% and 80% crossings"
            ));
        }
        if (next - load).abs() < 1e-3 * load {
            let late = table.lookup(slew, next)?;
            return Ok(TwoSlope {
                early,
                late_load: next,
                late,
                rounds: round,
            });
        }
        previous = load;
        load = search.next(load, next);
        if load < table.loads[0] || load > table.max_capacitance() {
            load = next;
        }
        if let Some((low, high)) = search.bracket() {
            if high - low < 1e-3 * low {
                let load = 0.5 * (low + high);
                return Ok(TwoSlope {
                    early,
                    late_load: load,
                    late: table.lookup(slew, load)?,
                    rounds: round,
                });
            }
        }
    }
    Err(format!(
        "the late load did not settle in {rounds} rounds (last two loads {previous:e} F and {load:e} F)"
    ))
}

/// Time a net driven by a cell's source model at the input slew `slew` (between the kit's
/// slew thresholds), at the load that draws the net's charge by the pin's 50% crossing, with
/// the net's charge taken from the own solver in each round.
///
/// The ramp's Rd joins the net as its root resistor, and an Rd of 0 leaves the driver pin as
/// the source. A total above the cell's max_capacitance, a load outside the model's grid and
/// a load that has not settled in `rounds` rounds refuse the net.
#[allow(clippy::too_many_arguments)]
pub fn time_driven(
    net: &Net,
    loads: &[f64],
    options: &Options,
    model: Model,
    driver: &CellDriver,
    edge: Edge,
    slew: f64,
    rounds: usize,
) -> Result<NetReport, String> {
    let refused =
        |reason: String| format!("driver {} ({} output): {reason}", driver.name, edge.label());
    let table = driver.edge(edge);
    let network = net.network(loads);
    let total: f64 = network.cap.iter().sum();
    let limit = table.max_capacitance();
    if total > limit {
        return Err(refused(format!(
            "max-capacitance violation: the net's load of {:.4} fF is above the cell's max_capacitance of {:.4} fF",
            total * 1e15,
            limit * 1e15
        )));
    }
    let matched = driver::matched_load(total, table, slew, rounds, |source| {
        charge_at_half(&network, source).map_err(|reason| format!("own solver: {reason}"))
    })
    .map_err(refused)?;
    let source = matched.source;
    let driven = Options {
        tr: source.tr,
        rd: (source.rd > 0.0).then_some(source.rd),
        ..*options
    };
    let mut report = time(net, loads, &driven, model)?;
    report.drive = Some(Drive {
        cell: driver.name.clone(),
        edge,
        total,
        matched,
    });
    Ok(report)
}

/// Points of a node on the exact route, with the dominant pole and without the solver's crossings yet.
fn exact_points(fit: Option<&Fit>, m1: f64, options: &Options) -> Vec<Point> {
    if fit.is_none() {
        return points(None, m1, options);
    }
    options
        .thresholds
        .all()
        .into_iter()
        .map(
            |alpha| match gamma::single_pole_crossing(-m1, alpha, options.tr) {
                Ok(pole) => Point {
                    alpha,
                    outcome: Outcome::Exact,
                    crossing: None,
                    dominant_pole: Some(pole),
                    reference: None,
                },
                Err(reason) => Point {
                    alpha,
                    outcome: Outcome::Failed(format!("dominant pole: {reason}")),
                    crossing: None,
                    dominant_pole: None,
                    reference: None,
                },
            },
        )
        .collect()
}

/// Step response of the whole net, long enough for the input and the reference ramps.
fn simulate(
    net: &Net,
    loads: &[f64],
    options: &Options,
    rows: &[Row],
) -> Result<StepResponse, String> {
    let largest = rows.iter().map(Row::elmore).fold(0.0, f64::max);
    let longest = match options.reference {
        true => options.tr.max(ELMORE_RAMPS[2] * largest),
        false => options.tr,
    };
    let settings = Settings::until(longest + 10.0 * largest);
    transient::simulate(net, loads, options.rd, settings)
        .map_err(|reason| format!("own solver: {reason}"))
}

/// Fill in the solver's crossings of the run's input on the exact route.
fn add_exact(response: &StepResponse, options: &Options, rows: &mut [Row]) -> Result<(), String> {
    for (node, row) in rows.iter_mut().enumerate() {
        for point in &mut row.points {
            if point.outcome == Outcome::Exact {
                let crossing = response
                    .ramp_crossing(node, point.alpha, options.tr)
                    .map_err(|reason| format!("own solver: {reason}"))?;
                point.crossing = Some(crossing);
            }
        }
    }
    Ok(())
}

/// Add every reference crossing from the step response.
fn add_reference(
    response: &StepResponse,
    options: &Options,
    rows: &mut [Row],
) -> Result<(), String> {
    for (node, row) in rows.iter_mut().enumerate() {
        let elmore = row.elmore();
        for point in &mut row.points {
            let alpha = point.alpha;
            let crossing = |tr: f64| {
                response
                    .ramp_crossing(node, alpha, tr)
                    .map_err(|reason| format!("reference solver: {reason}"))
            };
            point.reference = Some(Reference {
                input: crossing(options.tr)?,
                step: crossing(0.0)?,
                ramps: [
                    crossing(ELMORE_RAMPS[0] * elmore)?,
                    crossing(ELMORE_RAMPS[1] * elmore)?,
                    crossing(ELMORE_RAMPS[2] * elmore)?,
                ],
            });
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn flat(value: f64) -> Vec<Vec<f64>> {
        vec![vec![value; 2]; 2]
    }

    #[test]
    fn a_lumped_load_is_its_own_late_half_load() {
        // One capacitor behind Rd holds 30% of itself between its 50% and 80% crossings
        let load = 20e-15;
        let network = crate::net::Network {
            root: 0,
            cap: vec![load],
            resistors: Vec::new(),
            ..Default::default()
        };
        let table = driver::EdgeModel {
            slews: vec![10e-12, 100e-12],
            loads: vec![1e-15, 100e-15],
            t0: flat(5e-12),
            tr: flat(40e-12),
            rd: flat(3e3),
        };
        let matched = driver::matched_load(load, &table, 30e-12, MATCH_ROUNDS, |source| {
            charge_at_half(&network, source)
        })
        .unwrap();
        let two = two_slope(&network, &table, 30e-12, &matched, MATCH_ROUNDS).unwrap();
        println!(
            "matched {:e} F in {} rounds, late {:e} F in {} rounds",
            matched.load, matched.rounds, two.late_load, two.rounds
        );
        assert!((matched.load / load - 1.0).abs() < 2e-3);
        assert!((two.late_load / load - 1.0).abs() < 2e-3);
        assert_eq!(two.rounds, 1);
        let points = two.points();
        let early = matched.source;
        assert_eq!(points[0], (early.t0, 0.0));
        assert_eq!(points[1], (early.t0 + 0.5 * early.tr, 0.5));
        assert!((points[2].0 - points[1].0 - 0.5 * two.late.tr).abs() < 1e-18);
    }
}
