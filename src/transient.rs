// Transient reference solver

use std::collections::HashMap;
use std::sync::OnceLock;

use crate::gamma;
use crate::moments::{Engine, Factor, Refine, Scratch, System};
use crate::net::{Names, Net, Network};

/// A net that needs more steps than this, accepted and rejected together, is an error.
pub const STEP_LIMIT: usize = 2_000_000;

/// Largest local truncation estimate accepted for one step, as a share of the swing.
pub const TOLERANCE: f64 = 1e-9;

/// Steps run in ratios of 2^(1 / NOTCHES), each size with its own factorisation.
///
/// A step can only take one of these sizes, so it runs on average below the size that the
/// tolerance allows; halving the ratio from 2 took 18% of the steps off `fork_li1`.
const NOTCHES: i32 = 2;

/// A step grows only while its estimate, times the cube of the growth, stays below this
/// share of the tolerance, so that the larger step is seldom rejected.
const GROWTH_MARGIN: f64 = 0.9;

/// The run ends once every node is this close to its final value.
pub const SETTLED: f64 = 1e-4;

/// The first step is the smallest Elmore delay over this.
const FIRST_STEP_DIVISOR: f64 = 200.0;

/// The backward-Euler steps at the input corner are the first step over this.
const START_DIVISOR: f64 = 1000.0;

/// Backward-Euler steps after the input corner
const START_STEPS: usize = 2;

const NONE: usize = usize::MAX;

/// Time points moved from the run's store to the node series at a time.
const BLOCK: usize = 64;

/// Step response of every node of a net, from one trapezoidal run.
///
/// A unit step is applied at the source at t = 0 with every node at 0. Between the stored
/// time points a node's voltage is the cubic through the four nearest points, and a ramp
/// response is formed from the integral of the step response.
pub struct StepResponse {
    times: Vec<f64>,
    /// Unknown of each network node, or NONE at the source
    unknown: Vec<usize>,
    /// Voltage of each unknown at each time point
    values: Vec<Vec<f64>>,
    /// Highest stored voltage of each unknown from which the next point falls, or minus
    /// infinity where none does; rounding makes such falls of 1e-16 V near 0 V common
    falls_from: Vec<f64>,
    /// Least voltage of each unknown from each time point on, formed when first asked for
    floors: Vec<OnceLock<Vec<f64>>>,
    /// Integral over each interval of the cubic through each of its four points
    weights: Vec<Weights>,
    /// Integral of each unknown's voltage from 0 to each time point, formed when first asked for
    integrals: Vec<OnceLock<Vec<f64>>>,
    /// Charge of the whole network per volt of step, at each time point, and its integral
    charge: Vec<f64>,
    charge_integral: Vec<f64>,
    names: Names,
    pub engine: Engine,
    /// Steps taken, rejected ones included
    pub steps: usize,
    pub rejected: usize,
    pub factorisations: usize,
}

/// Integral over one interval as weights of the stored points from `first` on.
#[derive(Clone, Copy, Debug)]
struct Weights {
    first: usize,
    count: usize,
    of: [f64; 4],
}

/// How long a run goes on, and how it factors its matrices.
#[derive(Clone, Copy, Debug)]
pub struct Settings {
    /// Least end time of the run, in seconds; it also goes on until every node has settled
    pub end: f64,
    /// Dense LU or sparse Cholesky; by default chosen by size as for the moments
    pub engine: Option<Engine>,
    pub step_limit: usize,
}

impl Settings {
    pub fn until(end: f64) -> Settings {
        Settings {
            end,
            engine: None,
            step_limit: STEP_LIMIT,
        }
    }
}

/// Simulate one net with a unit step, and name the net in any error.
pub fn simulate(
    net: &Net,
    loads: &[f64],
    rd: Option<f64>,
    settings: Settings,
) -> Result<StepResponse, String> {
    step_response(&net.network(loads), rd, settings)
        .map_err(|reason| format!("net {}: {reason}", net.name))
}

/// Simulate a network once with a unit step, until every node has settled and the end time
/// has passed.
///
/// With `rd` the driver resistance joins the ideal source to the root; without it the root is
/// the source.
pub fn step_response(
    network: &Network,
    rd: Option<f64>,
    settings: Settings,
) -> Result<StepResponse, String> {
    let system = System::new(network, rd)?;
    let engine = settings.engine.unwrap_or_else(|| system.engine());
    let size = system.nodes.len();
    let end = settings.end;
    let mut unknown = vec![NONE; system.network_nodes];
    for (index, &node) in system.nodes.iter().enumerate() {
        unknown[node] = index;
    }
    if !(end.is_finite() && end >= 0.0) {
        return Err(format!("end time {end:e} s is not a time"));
    }

    // Take the first step from the smallest Elmore delay, G e = C 1
    let conductance = system.factor(0.0, engine)?;
    let elmore = system.solve(
        &conductance,
        0.0,
        &system.cap,
        "Elmore delay",
        Refine::Always,
    )?;
    let smallest = elmore
        .iter()
        .copied()
        .filter(|&delay| delay > 0.0)
        .fold(f64::INFINITY, f64::min);
    if size > 0 && !smallest.is_finite() {
        return Err(
            "no node has a positive Elmore delay, so the net has no capacitance to charge".into(),
        );
    }
    let base = smallest / FIRST_STEP_DIVISOR / START_DIVISOR;

    let mut run = Run {
        system: &system,
        engine,
        base,
        factors: HashMap::new(),
        scratch: Scratch::new(size),
        steps: 0,
        limit: settings.step_limit,
    };

    // Unknowns hold w = 1 - v, which decays from 1 to 0 with no input term. The points lie
    // one after the other in one vector, and each step is solved straight into its place.
    let mut time = 0.0;
    let mut rhs = vec![0.0; size];
    let mut times = vec![0.0];
    let mut stored = vec![1.0; size];

    // Cross the input corner by backward Euler, (G + C / h) w' = C w / h, whose matrix is the
    // trapezoidal one of a step 2 h
    for _ in 0..START_STEPS {
        let (held, next) = grow(&mut stored, size);
        for ((value, farads), old) in rhs.iter_mut().zip(&system.cap).zip(held) {
            *value = farads * old / base;
        }
        run.solve(NOTCHES, &rhs, next)?;
        time += base;
        times.push(time);
    }

    // Trapezoidal steps, (G + 2 C / h) (w' + w) = 4 C w / h
    let mut exponent = 0;
    let mut rejected = 0;
    while size > 0 {
        let step = run.step(exponent);
        let scale = 4.0 / step;
        let count = times.len();
        let (held, next) = grow(&mut stored, size);
        for ((value, farads), old) in rhs.iter_mut().zip(&system.cap).zip(held) {
            *value = scale * farads * old;
        }
        run.solve(exponent, &rhs, next)?;
        for (value, old) in next.iter_mut().zip(held) {
            *value -= old;
        }

        // Estimate the local truncation error, h^3 w''' / 12, from the last four points
        let estimate = if count >= START_STEPS + 2 {
            let points = [
                times[count - 3],
                times[count - 2],
                times[count - 1],
                time + step,
            ];
            let point = |back: usize| &stored[(count - back) * size..(count - back + 1) * size];
            let latest = &stored[count * size..];
            step.powi(3) / 2.0 * third_difference(&points, [point(3), point(2), point(1), latest])
        } else {
            0.0
        };
        if estimate.is_nan() {
            return Err(format!("the solution is not a number at t = {time:e} s"));
        }

        // Reject above the tolerance, and shrink to the size that should meet it
        if estimate > TOLERANCE {
            stored.truncate(count * size);
            rejected += 1;
            exponent -= notches(estimate / TOLERANCE).ceil().max(1.0) as i32;
            if time + run.step(exponent) == time {
                return Err(format!(
                    "the step fell below the resolution of t = {time:e} s"
                ));
            }
            continue;
        }

        // Accept, and grow by as many notches as the estimate leaves room for, up to a doubling
        time += step;
        times.push(time);
        exponent += match estimate > 0.0 {
            true => {
                (notches(GROWTH_MARGIN * TOLERANCE / estimate).floor() as i32).clamp(0, NOTCHES)
            }
            false => NOTCHES,
        };
        let settled = || {
            stored[count * size..]
                .iter()
                .all(|value| value.abs() <= SETTLED)
        };
        if time >= end && settled() {
            break;
        }
    }

    // Sum the charge of every capacitor, the source's own at 1 V
    let source: f64 = network
        .cap
        .iter()
        .enumerate()
        .filter(|&(node, _)| unknown.get(node).is_none_or(|&index| index == NONE))
        .map(|(_, cap)| cap)
        .sum();
    let charge: Vec<f64> = (0..times.len())
        .map(|point| {
            let held = &stored[point * size..(point + 1) * size];
            let unknowns: f64 = system
                .cap
                .iter()
                .zip(held)
                .map(|(cap, w)| cap * (1.0 - w))
                .sum();
            source + unknowns
        })
        .collect();

    // Store each node's voltage over time, a block of points at a time to keep them in cache
    let mut values = vec![vec![0.0; times.len()]; size];
    for first in (0..times.len()).step_by(BLOCK) {
        let last = (first + BLOCK).min(times.len());
        for (index, series) in values.iter_mut().enumerate() {
            for (point, value) in series[first..last].iter_mut().enumerate() {
                *value = 1.0 - stored[(first + point) * size + index];
            }
        }
    }
    drop(stored);

    let mut response = StepResponse::new(times, unknown, values, charge, network.names.clone());
    response.engine = engine;
    response.steps = run.steps;
    response.rejected = rejected;
    response.factorisations = run.factors.len() + 1;
    Ok(response)
}

/// Append room for one more point, and return the last point with the new room.
fn grow(stored: &mut Vec<f64>, size: usize) -> (&[f64], &mut [f64]) {
    let length = stored.len();
    stored.resize(length + size, 0.0);
    let (before, after) = stored.split_at_mut(length);
    (&before[length - size..], after)
}

/// Notches of step size that change the truncation estimate by `ratio`, which goes with the
/// cube of the step.
fn notches(ratio: f64) -> f64 {
    ratio.log2() / 3.0 * f64::from(NOTCHES)
}

/// Factorisations of G + 2 C / h, one for each step h = base 2^(exponent / NOTCHES).
struct Run<'a> {
    system: &'a System<'a>,
    engine: Engine,
    base: f64,
    factors: HashMap<i32, Factor>,
    scratch: Scratch,
    steps: usize,
    limit: usize,
}

impl Run<'_> {
    fn step(&self, exponent: i32) -> f64 {
        self.base * (f64::from(exponent) / f64::from(NOTCHES)).exp2()
    }

    fn solve(&mut self, exponent: i32, rhs: &[f64], x: &mut [f64]) -> Result<(), String> {
        self.steps += 1;
        if self.steps > self.limit {
            return Err(format!("the run needs more than {} steps", self.limit));
        }
        let shift = 2.0 / self.step(exponent);
        if !self.factors.contains_key(&exponent) {
            let factor = self.system.factor(shift, self.engine)?;
            self.factors.insert(exponent, factor);
        }
        self.system.solve_into(
            &self.factors[&exponent],
            shift,
            rhs,
            x,
            &mut self.scratch,
            "the step",
            Refine::WhereNeeded,
        )
    }
}

/// Largest third divided difference over the unknowns.
fn third_difference(times: &[f64; 4], values: [&[f64]; 4]) -> f64 {
    let [t0, t1, t2, t3] = *times;
    let (r01, r12, r23) = (1.0 / (t1 - t0), 1.0 / (t2 - t1), 1.0 / (t3 - t2));
    let (r02, r13, r03) = (1.0 / (t2 - t0), 1.0 / (t3 - t1), 1.0 / (t3 - t0));
    let mut largest: f64 = 0.0;
    for i in 0..values[0].len() {
        let [v0, v1, v2, v3] = [values[0][i], values[1][i], values[2][i], values[3][i]];
        let d01 = (v1 - v0) * r01;
        let d12 = (v2 - v1) * r12;
        let d23 = (v3 - v2) * r23;
        let d012 = (d12 - d01) * r02;
        let d123 = (d23 - d12) * r13;
        let d = ((d123 - d012) * r03).abs();
        if d.is_nan() {
            return f64::NAN;
        }
        largest = largest.max(d);
    }
    largest
}

/// First of the four points whose cubic covers the interval from point `interval`, or None
/// where the interval is linear.
///
/// The interval from t = 0 is linear, and no cubic reaches back to t = 0: a node without
/// capacitance jumps there, and a cubic through the jump would swing over the next intervals.
fn window(interval: usize, points: usize) -> Option<usize> {
    if interval == 0 || points < 5 {
        return None;
    }
    Some((interval - 1).clamp(1, points - 4))
}

/// Value and slope at `t` of the cubic through four points.
fn cubic(times: &[f64], values: &[f64], t: f64) -> (f64, f64) {
    let mut value = 0.0;
    let mut slope = 0.0;
    for j in 0..4 {
        let mut weight = 1.0;
        let mut derivative = 0.0;
        for m in 0..4 {
            if m == j {
                continue;
            }
            let scale = 1.0 / (times[j] - times[m]);
            derivative = derivative * (t - times[m]) * scale + weight * scale;
            weight *= (t - times[m]) * scale;
        }
        value += values[j] * weight;
        slope += values[j] * derivative;
    }
    (value, slope)
}

/// Value and slope of one series at `t` within interval `interval`.
fn interpolate(times: &[f64], series: &[f64], interval: usize, t: f64) -> (f64, f64) {
    match window(interval, times.len()) {
        Some(first) => cubic(&times[first..first + 4], &series[first..first + 4], t),
        None => {
            let (t0, t1) = (times[interval], times[interval + 1]);
            let slope = (series[interval + 1] - series[interval]) / (t1 - t0);
            (series[interval] + slope * (t - t0), slope)
        }
    }
}

/// Integral of one series from the start of interval `interval` to `t`, exact for its cubic.
fn partial_integral(times: &[f64], series: &[f64], interval: usize, t: f64) -> f64 {
    let start = times[interval];
    let half = 0.5 * (t - start);
    let middle = start + half;
    let offset = half / 3f64.sqrt();
    let at = |x: f64| interpolate(times, series, interval, x).0;
    half * (at(middle - offset) + at(middle + offset))
}

/// Weights of every interval's integral, the same for every node of a run.
fn interval_weights(times: &[f64]) -> Vec<Weights> {
    (0..times.len().saturating_sub(1))
        .map(|interval| {
            let (start, stop) = (times[interval], times[interval + 1]);
            let half = 0.5 * (stop - start);
            let Some(first) = window(interval, times.len()) else {
                return Weights {
                    first: interval,
                    count: 2,
                    of: [half, half, 0.0, 0.0],
                };
            };

            // Take two-point Gauss, which is exact on a cubic
            let middle = start + half;
            let offset = half / 3f64.sqrt();
            let window = &times[first..first + 4];
            let mut of = [0.0; 4];
            for (j, weight) in of.iter_mut().enumerate() {
                let mut unit = [0.0; 4];
                unit[j] = 1.0;
                let at = |x: f64| cubic(window, &unit, x).0;
                *weight = half * (at(middle - offset) + at(middle + offset));
            }
            Weights {
                first,
                count: 4,
                of,
            }
        })
        .collect()
}

fn running_integral(weights: &[Weights], series: &[f64]) -> Vec<f64> {
    let mut integral = Vec::with_capacity(weights.len() + 1);
    let mut total = 0.0;
    integral.push(total);
    for weight in weights {
        let part = match series.get(weight.first..weight.first + 4) {
            Some(&[v0, v1, v2, v3]) => {
                let [w0, w1, w2, w3] = weight.of;
                v0 * w0 + v1 * w1 + v2 * w2 + v3 * w3
            }
            _ => {
                let points = &series[weight.first..weight.first + weight.count];
                points.iter().zip(&weight.of).map(|(v, of)| v * of).sum()
            }
        };
        total += part;
        integral.push(total);
    }
    integral
}

/// Least value from each point on.
fn suffix_minimum(series: &[f64]) -> Vec<f64> {
    let mut floor = series.to_vec();
    for index in (0..floor.len().saturating_sub(1)).rev() {
        floor[index] = floor[index].min(floor[index + 1]);
    }
    floor
}

impl StepResponse {
    /// A response from its stored points, each unknown's series and the network's charge at
    /// every time point.
    fn new(
        times: Vec<f64>,
        unknown: Vec<usize>,
        values: Vec<Vec<f64>>,
        charge: Vec<f64>,
        names: Names,
    ) -> StepResponse {
        let weights = interval_weights(&times);
        let charge_integral = running_integral(&weights, &charge);

        // Note the highest voltage from which each series falls
        let falls_from = values
            .iter()
            .map(|series| {
                series
                    .windows(2)
                    .filter(|pair| pair[1] < pair[0])
                    .map(|pair| pair[0])
                    .fold(f64::NEG_INFINITY, f64::max)
            })
            .collect();
        StepResponse {
            times,
            unknown,
            floors: values.iter().map(|_| OnceLock::new()).collect(),
            integrals: values.iter().map(|_| OnceLock::new()).collect(),
            values,
            falls_from,
            weights,
            charge,
            charge_integral,
            names,
            engine: Engine::Dense,
            steps: 0,
            rejected: 0,
            factorisations: 0,
        }
    }

    /// Time of the last stored point.
    pub fn end(&self) -> f64 {
        *self.times.last().unwrap_or(&0.0)
    }

    pub fn points(&self) -> usize {
        self.times.len()
    }

    fn series(&self, node: usize) -> Result<Option<usize>, String> {
        match self.unknown.get(node) {
            None => Err(format!(
                "node {node} is out of range, as the net has {} nodes",
                self.unknown.len()
            )),
            Some(&NONE) => Ok(None),
            Some(&index) => Ok(Some(index)),
        }
    }

    /// Interval holding `t`, which lies within the run.
    fn interval(&self, t: f64) -> usize {
        let after = self.times.partition_point(|&time| time <= t);
        after.clamp(1, self.times.len() - 1) - 1
    }

    /// Step voltage and its slope at a node; the source is 1 from t = 0 on.
    pub fn value(&self, node: usize, t: f64) -> Result<(f64, f64), String> {
        let Some(index) = self.series(node)? else {
            return Ok((if t >= 0.0 { 1.0 } else { 0.0 }, 0.0));
        };
        if t <= 0.0 {
            return Ok((0.0, 0.0));
        }
        self.within(t)?;
        let series = &self.values[index];
        Ok(interpolate(&self.times, series, self.interval(t), t))
    }

    /// Integral of the step voltage at a node from 0 to `t`.
    pub fn integral(&self, node: usize, t: f64) -> Result<f64, String> {
        let Some(index) = self.series(node)? else {
            return Ok(t.max(0.0));
        };
        if t <= 0.0 {
            return Ok(0.0);
        }
        self.within(t)?;
        Ok(self.integral_of(index, t))
    }

    /// Integral of one unknown's voltage from 0 to `t`, which lies within the run.
    fn integral_of(&self, index: usize, t: f64) -> f64 {
        if t <= 0.0 {
            return 0.0;
        }
        let interval = self.interval(t);
        let series = &self.values[index];
        self.running(index)[interval] + partial_integral(&self.times, series, interval, t)
    }

    /// Voltage of one unknown at `t`, which lies within the run.
    fn value_of(&self, index: usize, t: f64) -> f64 {
        if t <= 0.0 {
            return 0.0;
        }
        interpolate(&self.times, &self.values[index], self.interval(t), t).0
    }

    fn running(&self, index: usize) -> &[f64] {
        self.integrals[index].get_or_init(|| running_integral(&self.weights, &self.values[index]))
    }

    /// Integral from 0 to `t` of the network's charge per volt under a unit step, which is the
    /// sum over its capacitors of each one's capacitance times its node's integral.
    pub fn charge_integral(&self, t: f64) -> Result<f64, String> {
        if t <= 0.0 {
            return Ok(0.0);
        }
        self.within(t)?;
        let interval = self.interval(t);
        Ok(self.charge_integral[interval]
            + partial_integral(&self.times, &self.charge, interval, t))
    }

    /// The network's charge per volt at `t` under an input through (time, share) points, as
    /// `pwl_value` takes it.
    pub fn pwl_charge(&self, t: f64, points: &[(f64, f64)]) -> Result<f64, String> {
        superpose(t, points, |time| self.charge_integral(time))
    }

    fn within(&self, t: f64) -> Result<(), String> {
        if t > self.end() {
            return Err(format!(
                "t = {t:e} s lies past the end of the run at {:e} s",
                self.end()
            ));
        }
        Ok(())
    }

    /// Last crossing of `alpha` at a node under a unit step.
    pub fn step_crossing(&self, node: usize, alpha: f64) -> Result<f64, String> {
        check_alpha(alpha)?;
        let Some(index) = self.series(node)? else {
            return Ok(0.0);
        };
        let series = &self.values[index];
        let Some(below) = self.last_below(index, alpha) else {
            return Ok(0.0);
        };
        if below + 1 == series.len() {
            return Err(format!(
                "{} stays below {alpha} until the end of the run at {:e} s",
                self.names.node(node),
                self.end()
            ));
        }
        let f = |t: f64| {
            let (value, slope) = interpolate(&self.times, series, below, t);
            (value - alpha, slope)
        };
        gamma::solve_increasing(f, self.times[below], self.times[below + 1])
            .map_err(|reason| format!("{} at {alpha}: {reason}", self.names.node(node)))
    }

    /// Last stored point of an unknown below `alpha`, by bisection over the points.
    ///
    /// Points that never fall from `alpha` or above cross it once, and are searched as they
    /// are. Otherwise the search runs on the least value from each point on, which never
    /// falls, and whose last point below `alpha` is the waveform's own, so a waveform that
    /// crosses more than once gives its last crossing.
    fn last_below(&self, index: usize, alpha: f64) -> Option<usize> {
        let floor = match self.crosses_once(index, alpha) {
            true => &self.values[index],
            false => self.floors[index].get_or_init(|| suffix_minimum(&self.values[index])),
        };
        floor.partition_point(|&value| value < alpha).checked_sub(1)
    }

    /// Whether an unknown's stored points never fall from `alpha` or above.
    fn crosses_once(&self, index: usize, alpha: f64) -> bool {
        self.falls_from[index] < alpha
    }

    /// Crossing of `alpha` at a node under a ramp of full time `tr`, by superposition:
    /// r(t) = (S(t) - S(t - tr)) / tr, with S the integral of the step response.
    ///
    /// The crossing is the last one between the stored points. Where the step response never
    /// falls from `alpha` or above, it stays below `alpha` until it crosses and never falls
    /// after, so the ramp response, its running mean over tr, stays below `alpha` until then
    /// and never falls after: it crosses once, and is bisected. Otherwise the points are
    /// searched from the end.
    pub fn ramp_crossing(&self, node: usize, alpha: f64, tr: f64) -> Result<f64, String> {
        if tr == 0.0 {
            return self.step_crossing(node, alpha);
        }
        check_alpha(alpha)?;
        if !(tr.is_finite() && tr > 0.0) {
            return Err(format!("ramp time {tr:e} s is not a time"));
        }
        let unreached = || {
            format!(
                "{} does not reach {alpha} under a ramp of {tr:e} s before the end of the run at {:e} s",
                self.names.node(node),
                self.end()
            )
        };
        let Some(index) = self.series(node)? else {
            return match alpha * tr <= self.end() {
                true => Ok(alpha * tr),
                false => Err(unreached()),
            };
        };

        // Ramp response at each stored point
        let running = self.running(index);
        let ramp = |point: usize| {
            let t = self.times[point];
            (running[point] - self.integral_of(index, t - tr)) / tr
        };
        let last = self.times.len() - 1;
        if !(ramp(last) >= alpha) {
            return Err(unreached());
        }
        let below = match self.crosses_once(index, alpha) {
            true => {
                let (mut low, mut high) = (0, last);
                while high - low > 1 {
                    let middle = (low + high) / 2;
                    if ramp(middle) < alpha {
                        low = middle;
                    } else {
                        high = middle;
                    }
                }
                low
            }
            false => (0..last)
                .rev()
                .find(|&point| ramp(point) < alpha)
                .unwrap_or(0),
        };

        let f = |t: f64| {
            let (now, value) = (self.integral_of(index, t), self.value_of(index, t));
            let (before, earlier) = match t > tr {
                true => (
                    self.integral_of(index, t - tr),
                    self.value_of(index, t - tr),
                ),
                false => (0.0, 0.0),
            };
            ((now - before) / tr - alpha, (value - earlier) / tr)
        };
        gamma::solve_increasing(f, self.times[below], self.times[below + 1]).map_err(|reason| {
            format!(
                "{} at {alpha} under a ramp of {tr:e} s: {reason}",
                self.names.node(node)
            )
        })
    }

    /// Response at a node, at time `t`, to an input through (time, share) points that rise
    /// from 0 to 1, by superposition of ramps on the step response's integral. The input is 0
    /// before its first point and 1 after its last.
    pub fn pwl_value(&self, node: usize, t: f64, points: &[(f64, f64)]) -> Result<f64, String> {
        superpose(t, points, |time| self.integral(node, time))
    }

    /// Time at which a node's response to a PWL input, as `pwl_value` takes it, crosses `alpha`.
    pub fn pwl_crossing(
        &self,
        node: usize,
        alpha: f64,
        points: &[(f64, f64)],
    ) -> Result<f64, String> {
        check_alpha(alpha)?;
        let (Some(first), Some(last)) = (points.first(), points.last()) else {
            return Err("an input with no points".into());
        };
        let rising = points
            .windows(2)
            .all(|pair| pair[1].0 > pair[0].0 && pair[1].1 >= pair[0].1);
        if first.1 != 0.0 || last.1 != 1.0 || !rising {
            return Err(format!("input points {points:?} do not rise from 0 to 1"));
        }
        // Stop a hair short of the run's end, which t - first.0 would pass by a rounding
        let end = first.0 + self.end() * (1.0 - 1e-12);
        let value = |t: f64| self.pwl_value(node, t, points);
        if !(value(end)? >= alpha) {
            return Err(format!(
                "{} does not reach {alpha} before the end of the run at {:e} s",
                self.names.node(node),
                self.end()
            ));
        }

        // Bisect, as the response of a grounded RC network to a rising input only rises
        let (mut low, mut high) = (first.0, end);
        for _ in 0..200 {
            let middle = 0.5 * (low + high);
            if middle <= low || middle >= high {
                break;
            }
            if value(middle)? < alpha {
                low = middle;
            } else {
                high = middle;
            }
        }
        Ok(0.5 * (low + high))
    }
}

/// Response at `t` to an input through (time, share) points, as the sum over its corners of the
/// change in slope there times the step response's integral since.
fn superpose(
    t: f64,
    points: &[(f64, f64)],
    integral: impl Fn(f64) -> Result<f64, String>,
) -> Result<f64, String> {
    let mut value = 0.0;
    let mut before = 0.0;
    for (index, &(time, share)) in points.iter().enumerate() {
        let after = match points.get(index + 1) {
            Some(&(next, level)) => (level - share) / (next - time),
            None => 0.0,
        };
        if after != before {
            value += (after - before) * integral(t - time)?;
        }
        before = after;
    }
    Ok(value)
}

fn check_alpha(alpha: f64) -> Result<(), String> {
    if alpha > 0.0 && alpha < 1.0 {
        Ok(())
    } else {
        Err(format!("threshold {alpha} is not between 0 and 1"))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn single_pole(ohms: f64, farads: f64) -> Network {
        Network {
            root: 0,
            cap: vec![0.0, farads],
            resistors: vec![(0, 1, ohms)],
            ..Default::default()
        }
    }

    /// One sink, node 1, behind the source, node 0, with its step response given point by point.
    fn stored(times: &[f64], series: &[f64]) -> StepResponse {
        let names = Names {
            nodes: vec!["drv:Y".into(), "s1:A".into()],
            resistors: Vec::new(),
        };
        let charge = vec![0.0; times.len()];
        StepResponse::new(
            times.to_vec(),
            vec![NONE, 0],
            vec![series.to_vec()],
            charge,
            names,
        )
    }

    /// Last time on a fine grid at which the ramp response lies below `alpha`.
    fn scanned(response: &StepResponse, alpha: f64, tr: f64) -> f64 {
        let points = 200_000;
        let end = response.end();
        (0..points)
            .rev()
            .map(|i| end * i as f64 / points as f64)
            .find(|&t| {
                let now = response.integral(1, t).unwrap();
                let before = response.integral(1, t - tr).unwrap();
                (now - before) / tr < alpha
            })
            .unwrap()
    }

    const TIMES: [f64; 9] = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0];

    #[test]
    fn a_waveform_that_crosses_twice_gives_its_last_crossing() {
        // Rise through 0.5, fall back below it and rise again
        let response = stored(&TIMES, &[0.0, 0.3, 0.6, 0.7, 0.4, 0.45, 0.8, 0.9, 0.95]);
        let step = response.step_crossing(1, 0.5).unwrap();
        println!("step crossing of 0.5 at {step}");
        assert!(step > 5.0 && step < 6.0, "{step}");
        let once = response.step_crossing(1, 0.2).unwrap();
        assert!(once > 0.0 && once < 1.0, "{once}");

        // The ramp response crosses 0.5 three times, the last after the second rise
        let tr = 0.5;
        let ramp = response.ramp_crossing(1, 0.5, tr).unwrap();
        let scan = scanned(&response, 0.5, tr);
        println!("ramp crossing of 0.5 at {ramp}, fine scan {scan}");
        assert!(
            ramp > 5.0 && (ramp - scan).abs() < 1e-4,
            "{ramp} against {scan}"
        );
    }

    #[test]
    fn bisection_on_a_rising_waveform_meets_a_fine_scan() {
        let series: Vec<f64> = TIMES.iter().map(|t| 1.0 - (-t / 2.0).exp()).collect();
        let response = stored(&TIMES, &series);
        for (alpha, tr) in [(0.2, 0.3), (0.5, 1.5), (0.8, 2.0)] {
            let ramp = response.ramp_crossing(1, alpha, tr).unwrap();
            let scan = scanned(&response, alpha, tr);
            println!("{alpha} under {tr}: {ramp} by bisection, {scan} by a fine scan");
            assert!((ramp - scan).abs() < 1e-4, "{ramp} against {scan}");
        }
    }

    #[test]
    fn a_crossing_on_the_first_or_last_stored_point_is_found() {
        // Start on the threshold
        let response = stored(&TIMES, &[0.5, 0.55, 0.6, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95]);
        assert_eq!(response.step_crossing(1, 0.5).unwrap(), 0.0);

        // End on it, under a step and under a ramp
        let series = [0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8];
        let response = stored(&TIMES, &series);
        let last = response.step_crossing(1, 0.8).unwrap();
        assert!((last - 8.0).abs() < 1e-12, "{last}");
        let tr = 2.0;
        let reached =
            (response.integral(1, 8.0).unwrap() - response.integral(1, 8.0 - tr).unwrap()) / tr;
        let ramp = response.ramp_crossing(1, reached, tr).unwrap();
        println!("step {last}, ramp {ramp} at {reached}");
        assert!((ramp - 8.0).abs() < 1e-9, "{ramp}");
    }

    #[test]
    fn a_waveform_that_never_reaches_the_threshold_fails_naming_its_node() {
        let response = stored(&TIMES, &[0.0, 0.3, 0.5, 0.6, 0.65, 0.68, 0.69, 0.7, 0.7]);
        for error in [
            response.step_crossing(1, 0.8).unwrap_err(),
            response.ramp_crossing(1, 0.8, 1.0).unwrap_err(),
        ] {
            println!("{error}");
            assert!(error.contains("node s1:A"), "{error}");
            assert!(error.contains("0.8"), "{error}");
        }
    }

    #[test]
    fn cubic_is_exact_on_a_cubic() {
        let times = [0.0, 1.0, 3.0, 4.0];
        let f = |t: f64| 2.0 - t + 0.5 * t * t - 0.25 * t * t * t;
        let df = |t: f64| -1.0 + t - 0.75 * t * t;
        let values = times.map(f);
        for t in [0.5, 2.2, 3.9] {
            let (value, slope) = cubic(&times, &values, t);
            assert!((value - f(t)).abs() < 1e-12, "{t}: {value}");
            assert!((slope - df(t)).abs() < 1e-12, "{t}: {slope}");
        }
    }

    #[test]
    fn single_pole_step_crossing_is_rc_ln2() {
        let tau = 1e3 * 10e-15;
        let response =
            step_response(&single_pole(1e3, 10e-15), None, Settings::until(0.0)).unwrap();
        let crossing = response.step_crossing(1, 0.5).unwrap();
        let exact = tau * std::f64::consts::LN_2;
        println!(
            "single pole: 50% at {crossing:e} s, exact {exact:e} s, {} points, {} steps",
            response.points(),
            response.steps
        );
        assert!((crossing / exact - 1.0).abs() <= 1e-6);
    }

    /// Two sections, 1 and 2 kohm, with 10 fF and 6 fF, and 3 fF on the driver pin.
    fn ladder() -> Network {
        Network {
            root: 0,
            cap: vec![3e-15, 10e-15, 6e-15],
            resistors: vec![(0, 1, 1e3), (1, 2, 2e3)],
            ..Default::default()
        }
    }

    #[test]
    fn a_two_point_input_is_the_ramp() {
        let tr = 40e-12;
        let response = step_response(&ladder(), Some(2e3), Settings::until(tr)).unwrap();
        for alpha in [0.2, 0.5, 0.8] {
            for node in [0, 2] {
                let ramp = response.ramp_crossing(node, alpha, tr).unwrap();
                let pwl = response
                    .pwl_crossing(node, alpha, &[(0.0, 0.0), (tr, 1.0)])
                    .unwrap();
                let shifted = response
                    .pwl_crossing(node, alpha, &[(5e-12, 0.0), (5e-12 + tr, 1.0)])
                    .unwrap();
                println!(
                    "node {node} at {alpha}: ramp {ramp:e} s, pwl {pwl:e} s, shifted {shifted:e} s"
                );
                assert!((pwl / ramp - 1.0).abs() < 1e-9);
                assert!(((shifted - 5e-12) / ramp - 1.0).abs() < 1e-9);
            }
        }
    }

    #[test]
    fn network_charge_is_the_sum_over_capacitors() {
        // Two slopes, and the source itself as the root without Rd
        let points = [(0.0, 0.0), (20e-12, 0.5), (70e-12, 1.0)];
        for rd in [Some(2e3), None] {
            let network = ladder();
            let response = step_response(&network, rd, Settings::until(70e-12)).unwrap();
            for t in [10e-12, 45e-12, 200e-12] {
                let summed: f64 = (0..3)
                    .map(|node| network.cap[node] * response.pwl_value(node, t, &points).unwrap())
                    .sum();
                let charge = response.pwl_charge(t, &points).unwrap();
                println!("rd {rd:?} at {t:e} s: charge {charge:e}, summed {summed:e} C per volt");
                assert!((charge / summed - 1.0).abs() < 1e-9);
            }
        }

        // A full swing leaves the whole capacitance charged
        let response = step_response(&ladder(), Some(2e3), Settings::until(1e-9)).unwrap();
        let late = response.pwl_charge(0.99 * response.end(), &points).unwrap();
        assert!((late / 19e-15 - 1.0).abs() < 1e-3, "{late:e}");
    }

    #[test]
    fn an_input_that_does_not_rise_to_one_is_refused() {
        let response = step_response(&ladder(), Some(2e3), Settings::until(1e-10)).unwrap();
        for points in [
            vec![(0.0, 0.0), (1e-11, 0.9)],
            vec![(0.0, 0.1), (1e-11, 1.0)],
            vec![(1e-11, 0.0), (0.0, 1.0)],
            vec![],
        ] {
            let error = response.pwl_crossing(2, 0.5, &points).unwrap_err();
            println!("{points:?}: {error}");
        }
    }
}
