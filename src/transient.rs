// Transient reference solver

use std::collections::HashMap;
use std::sync::OnceLock;

use crate::gamma;
use crate::moments::{Engine, Factor, Refine, System};
use crate::net::{Names, Net, Network};

/// A net that needs more steps than this, accepted and rejected together, is an error.
pub const STEP_LIMIT: usize = 2_000_000;

/// Largest local truncation estimate accepted for one step, as a share of the swing.
pub const TOLERANCE: f64 = 1e-10;

/// The run ends once every node is this close to its final value.
pub const SETTLED: f64 = 1e-4;

/// The first step is the smallest Elmore delay over this.
const FIRST_STEP_DIVISOR: f64 = 200.0;

/// The backward-Euler steps at the input corner are the first step over this.
const START_DIVISOR: f64 = 1000.0;

/// Backward-Euler steps after the input corner
const START_STEPS: usize = 2;

const NONE: usize = usize::MAX;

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
        steps: 0,
        limit: settings.step_limit,
    };

    // Unknowns hold w = 1 - v, which decays from 1 to 0 with no input term
    let mut time = 0.0;
    let mut w = vec![1.0; size];
    let mut times = vec![0.0];
    let mut stored = vec![w.clone()];

    // Cross the input corner by backward Euler, (G + C / h) w' = C w / h
    for _ in 0..START_STEPS {
        let rhs: Vec<f64> = (0..size).map(|i| system.cap[i] * w[i] / base).collect();
        w = run.solve(1, &rhs)?;
        time += base;
        times.push(time);
        stored.push(w.clone());
    }

    // Trapezoidal steps, (G + 2 C / h) (w' + w) = 4 C w / h
    let mut exponent = 0;
    let mut rejected = 0;
    while size > 0 {
        let step = base * 2f64.powi(exponent);
        let rhs: Vec<f64> = (0..size)
            .map(|i| 4.0 * system.cap[i] * w[i] / step)
            .collect();
        let mut next = run.solve(exponent, &rhs)?;
        for (value, old) in next.iter_mut().zip(&w) {
            *value -= old;
        }

        // Estimate the local truncation error, h^3 w''' / 12, from the last four points
        let count = times.len();
        let estimate = if count >= START_STEPS + 2 {
            let points = [
                times[count - 3],
                times[count - 2],
                times[count - 1],
                time + step,
            ];
            let values = [
                &stored[count - 3],
                &stored[count - 2],
                &stored[count - 1],
                &next,
            ];
            step.powi(3) / 2.0 * third_difference(&points, &values)
        } else {
            0.0
        };
        if estimate.is_nan() {
            return Err(format!("the solution is not a number at t = {time:e} s"));
        }

        // Reject and halve above the tolerance
        if estimate > TOLERANCE {
            rejected += 1;
            exponent -= 1;
            if time + base * 2f64.powi(exponent) == time {
                return Err(format!(
                    "the step fell below the resolution of t = {time:e} s"
                ));
            }
            continue;
        }

        // Accept, and double while the estimate stays below an eighth of the tolerance
        time += step;
        w = next;
        times.push(time);
        stored.push(w.clone());
        if estimate < TOLERANCE / 8.0 {
            exponent += 1;
        }
        if time >= end && w.iter().all(|value| value.abs() <= SETTLED) {
            break;
        }
    }

    // Store each node's voltage over time, with its running integral
    let mut values = vec![Vec::with_capacity(times.len()); size];
    for point in &stored {
        for (series, value) in values.iter_mut().zip(point) {
            series.push(1.0 - value);
        }
    }
    drop(stored);
    let integrals = values.iter().map(|_| OnceLock::new()).collect();

    // Sum the charge of every capacitor, the source's own at 1 V
    let mut charge = vec![0.0; times.len()];
    for (node, cap) in network.cap.iter().enumerate() {
        match unknown.get(node) {
            Some(&NONE) | None => charge.iter_mut().for_each(|q| *q += cap),
            Some(&index) => {
                for (q, value) in charge.iter_mut().zip(&values[index]) {
                    *q += cap * value;
                }
            }
        }
    }
    let charge_integral = running_integral(&times, &charge);

    Ok(StepResponse {
        times,
        unknown,
        values,
        integrals,
        charge,
        charge_integral,
        names: network.names.clone(),
        engine,
        steps: run.steps,
        rejected,
        factorisations: run.factors.len() + 1,
    })
}

/// Factorisations of G + 2 C / h, one for each step h = base 2^exponent.
struct Run<'a> {
    system: &'a System<'a>,
    engine: Engine,
    base: f64,
    factors: HashMap<i32, Factor>,
    steps: usize,
    limit: usize,
}

impl Run<'_> {
    fn solve(&mut self, exponent: i32, rhs: &[f64]) -> Result<Vec<f64>, String> {
        self.steps += 1;
        if self.steps > self.limit {
            return Err(format!("the run needs more than {} steps", self.limit));
        }
        let shift = 2.0 / (self.base * 2f64.powi(exponent));
        if !self.factors.contains_key(&exponent) {
            let factor = self.system.factor(shift, self.engine)?;
            self.factors.insert(exponent, factor);
        }
        self.system.solve(
            &self.factors[&exponent],
            shift,
            rhs,
            "the step",
            Refine::WhereNeeded,
        )
    }
}

/// Largest third divided difference over the unknowns.
fn third_difference(times: &[f64; 4], values: &[&Vec<f64>; 4]) -> f64 {
    let [t0, t1, t2, t3] = *times;
    let mut largest: f64 = 0.0;
    for i in 0..values[0].len() {
        let [v0, v1, v2, v3] = [values[0][i], values[1][i], values[2][i], values[3][i]];
        let d01 = (v1 - v0) / (t1 - t0);
        let d12 = (v2 - v1) / (t2 - t1);
        let d23 = (v3 - v2) / (t3 - t2);
        let d012 = (d12 - d01) / (t2 - t0);
        let d123 = (d23 - d12) / (t3 - t1);
        let d = ((d123 - d012) / (t3 - t0)).abs();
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

fn running_integral(times: &[f64], series: &[f64]) -> Vec<f64> {
    let mut integral = Vec::with_capacity(times.len());
    let mut total = 0.0;
    integral.push(total);
    for interval in 0..times.len() - 1 {
        total += partial_integral(times, series, interval, times[interval + 1]);
        integral.push(total);
    }
    integral
}

impl StepResponse {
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
        let interval = self.interval(t);
        let series = &self.values[index];
        let running = self.integrals[index].get_or_init(|| running_integral(&self.times, series));
        Ok(running[interval] + partial_integral(&self.times, series, interval, t))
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
        let Some(below) = series.iter().rposition(|&value| value < alpha) else {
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

    /// Crossing of `alpha` at a node under a ramp of full time `tr`, by superposition:
    /// r(t) = (S(t) - S(t - tr)) / tr, with S the integral of the step response.
    pub fn ramp_crossing(&self, node: usize, alpha: f64, tr: f64) -> Result<f64, String> {
        if tr == 0.0 {
            return self.step_crossing(node, alpha);
        }
        check_alpha(alpha)?;
        if !(tr.is_finite() && tr > 0.0) {
            return Err(format!("ramp time {tr:e} s is not a time"));
        }
        let f = |t: f64| match (
            self.integral(node, t),
            self.integral(node, t - tr),
            self.value(node, t),
            self.value(node, t - tr),
        ) {
            (Ok(now), Ok(before), Ok((v_now, _)), Ok((v_before, _))) => {
                ((now - before) / tr - alpha, (v_now - v_before) / tr)
            }
            _ => (f64::NAN, f64::NAN),
        };
        let end = self.end();
        if !(f(end).0 >= 0.0) {
            return Err(format!(
                "{} does not reach {alpha} under a ramp of {tr:e} s before the end of the run at {end:e} s",
                self.names.node(node)
            ));
        }
        gamma::solve_increasing(f, 0.0, end).map_err(|reason| {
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
