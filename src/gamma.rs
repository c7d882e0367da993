// Gamma step and ramp models

// Also compiled into build.rs, so this file uses only std and statrs.

use statrs::function::gamma::{checked_gamma_lr, ln_gamma};

/// Most steps that one root solve or one bracket search may take.
pub const BISECTION_LIMIT: usize = 200;

/// Last crossing of a threshold by a model, in x = lambda t.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Crossing {
    At(f64),
    /// The step model stays above the threshold for every x > 0
    Above,
}

impl Crossing {
    /// Crossing point, with 0 for a model that stays above.
    pub fn x(self) -> f64 {
        match self {
            Crossing::At(x) => x,
            Crossing::Above => 0.0,
        }
    }
}

/// Regularised lower incomplete gamma function P(n, x).
pub fn lower_regularised(n: f64, x: f64) -> f64 {
    if x <= 0.0 {
        0.0
    } else if x == f64::INFINITY {
        1.0
    } else {
        checked_gamma_lr(n, x).unwrap_or(f64::NAN)
    }
}

/// Natural logarithm of k x^(n-1) e^(-x) / Gamma(n).
fn log_weight(k: f64, n: f64, x: f64) -> f64 {
    k.ln() + (n - 1.0) * x.ln() - x - ln_gamma(n)
}

/// Gamma density x^(n-1) e^(-x) / Gamma(n).
fn density(n: f64, x: f64) -> f64 {
    if x <= 0.0 {
        return if n < 1.0 {
            f64::INFINITY
        } else if n == 1.0 {
            1.0
        } else {
            0.0
        };
    }
    log_weight(1.0, n, x).exp()
}

/// Step model y(x) = 1 - k x^(n-1) e^(-x) / Gamma(n) (h-gamma, Equation 29).
pub fn step(k: f64, n: f64, x: f64) -> f64 {
    1.0 - k * density(n, x)
}

/// Ramp model in the closed form of h-gamma, Equation 33, for a ramp of l times the Elmore delay.
pub fn ramp(k: f64, n: f64, l: f64, x: f64) -> f64 {
    let width = k * l;
    if x <= width {
        (x - k * lower_regularised(n, x)) / width
    } else {
        1.0 - (lower_regularised(n, x) - lower_regularised(n, x - width)) / l
    }
}

/// Slope of the ramp model in x.
fn ramp_slope(k: f64, n: f64, l: f64, x: f64) -> f64 {
    let width = k * l;
    if x <= width {
        step(k, n, x) / width
    } else {
        (density(n, x - width) - density(n, x)) / l
    }
}

fn check_shape(k: f64, n: f64, alpha: f64) -> Result<(), String> {
    if !(k.is_finite() && k > 0.0 && n.is_finite() && n > 0.0) {
        return Err(format!(
            "k = {k:e} and n = {n:e} are not both finite and positive"
        ));
    }
    if !(alpha > 0.0 && alpha < 1.0) {
        return Err(format!("threshold {alpha} is not between 0 and 1"));
    }
    Ok(())
}

/// Root of an increasing function between a bracket, by Newton steps that fall back to bisection.
///
/// `f` returns the value and the slope. The bracket must hold f(low) <= 0 <= f(high).
pub(crate) fn solve_increasing(
    f: impl Fn(f64) -> (f64, f64),
    mut low: f64,
    mut high: f64,
) -> Result<f64, String> {
    let (at_low, at_high) = (f(low).0, f(high).0);
    if !(at_low <= 0.0 && at_high >= 0.0 && low <= high) {
        return Err(format!(
            "cannot bracket the crossing: the model less the threshold is {at_low:e} at x = {low:e} and {at_high:e} at x = {high:e}"
        ));
    }
    let mut x = 0.5 * (low + high);
    for _ in 0..BISECTION_LIMIT {
        let (value, slope) = f(x);
        if value.is_nan() {
            return Err(format!("the model is not a number at x = {x:e}"));
        }
        if value == 0.0 {
            return Ok(x);
        }
        if value < 0.0 {
            low = x;
        } else {
            high = x;
        }

        // Stop once the bracket holds no float between its ends
        let middle = 0.5 * (low + high);
        if middle <= low || middle >= high {
            return Ok(if f(low).0.abs() <= f(high).0.abs() {
                low
            } else {
                high
            });
        }

        // Take the Newton step when it lands inside the bracket, and stop once it is below rounding
        let newton = x - value / slope;
        if slope.is_finite() && slope > 0.0 && newton > low && newton < high {
            if (newton - x).abs() <= 4.0 * f64::EPSILON * x.abs() {
                return Ok(newton);
            }
            x = newton;
        } else {
            x = middle;
        }
    }
    Err(format!(
        "no root between {low:e} and {high:e} within {BISECTION_LIMIT} steps"
    ))
}

/// Whether k x^(n-1) e^(-x) / Gamma(n) stays below `level` for every x > 0.
fn unreached(k: f64, n: f64, level: f64) -> bool {
    if n > 1.0 {
        log_weight(k, n, n - 1.0) < level.ln()
    } else {
        n == 1.0 && k <= level
    }
}

/// Whether the step model stays above `alpha` for every x > 0, so that its crossing is x = 0.
pub fn step_stays_above(k: f64, n: f64, alpha: f64) -> bool {
    unreached(k, n, 1.0 - alpha)
}

/// Step from `start` by 1, 2, 4 and so on in `direction` while `inside` holds, and return the
/// last point where it held (or `start`) and the first where it failed.
fn step_out(
    start: f64,
    direction: f64,
    inside: impl Fn(f64) -> bool,
) -> Result<(f64, f64), String> {
    let mut last = start;
    let mut width = 1.0;
    for _ in 0..BISECTION_LIMIT {
        let next = start + direction * width;
        if !inside(next) {
            return Ok((last, next));
        }
        last = next;
        width *= 2.0;
    }
    Err(format!(
        "cannot bracket the crossing within {BISECTION_LIMIT} steps from {start:e}"
    ))
}

/// Roots of k x^(n-1) e^(-x) / Gamma(n) = level, the left one on the rising side and the right one on the falling side.
///
/// For n <= 1 the density only falls, so only the right root exists. Solved in u = ln x, where the
/// left side of the equation is concave.
fn level_roots(k: f64, n: f64, level: f64) -> Result<(Option<f64>, Option<f64>), String> {
    let target = level.ln();
    let h = |u: f64| log_weight(k, n, u.exp()) - target;
    let slope = |u: f64| (n - 1.0) - u.exp();

    if unreached(k, n, level) {
        return Ok((None, None));
    }
    let peak = if n > 1.0 { Some((n - 1.0).ln()) } else { None };

    // Take a peak that rounding puts just below the level as a double root
    if let Some(peak) = peak {
        if h(peak) <= 0.0 {
            return Ok((Some(peak.exp()), Some(peak.exp())));
        }
    }

    // Bracket the right root, where h falls below zero, from the peak or from u = 0
    let start = peak.unwrap_or(0.0);
    let (low, high) = if h(start) >= 0.0 {
        step_out(start, 1.0, |u| h(u) >= 0.0)?
    } else {
        let (high, low) = step_out(start, -1.0, |u| h(u) < 0.0)?;
        (low, high)
    };
    let right = solve_increasing(|u| (-h(u), -slope(u)), low, high)?.exp();

    // Bracket the left root below the peak, where h rises through zero
    let left = match peak {
        Some(peak) => {
            let (high, low) = step_out(peak, -1.0, |u| h(u) >= 0.0)?;
            Some(solve_increasing(|u| (h(u), slope(u)), low, high)?.exp())
        }
        None => None,
    };
    Ok((left, Some(right)))
}

/// Last crossing of the step model (h-gamma, Equation 29) at threshold `alpha`.
pub fn step_crossing(k: f64, n: f64, alpha: f64) -> Result<Crossing, String> {
    check_shape(k, n, alpha)?;
    match level_roots(k, n, 1.0 - alpha)? {
        (_, Some(right)) => Ok(Crossing::At(right)),
        _ => Ok(Crossing::Above),
    }
}

/// Last crossing of the ramp model (h-gamma, Equation 33) at threshold `alpha`.
///
/// The model is monotonic between its turning points, which are known in closed form or as roots
/// of the density, so the pieces are searched from the right and the first one that spans
/// `alpha` holds the last crossing.
pub fn ramp_crossing(k: f64, n: f64, l: f64, alpha: f64) -> Result<f64, String> {
    check_shape(k, n, alpha)?;
    if !(l.is_finite() && l > 0.0) {
        return Err(format!("l = {l:e} is not finite and positive"));
    }
    let width = k * l;

    // Collect the turning points: where the step model is zero within the ramp, its end, and the
    // minimum after it for n > 1
    let mut edges = vec![0.0];
    let (left, right) = level_roots(k, n, 1.0)?;
    for root in [left, right].into_iter().flatten() {
        if root > 0.0 && root < width {
            edges.push(root);
        }
    }
    edges.push(width);
    if n > 1.0 {
        edges.push(width / -(-width / (n - 1.0)).exp_m1());
    }
    edges.sort_by(f64::total_cmp);
    edges.dedup();

    let f = |x: f64| (ramp(k, n, l, x) - alpha, ramp_slope(k, n, l, x));

    // Search the last piece, which rises towards 1
    let last = *edges.last().unwrap();
    if f(last).0 <= 0.0 {
        let (low, high) = step_out(last, 1.0, |x| f(x).0 <= 0.0)?;
        return solve_increasing(f, low, high);
    }

    // Then the pieces between turning points, from the right
    for pair in edges.windows(2).rev() {
        let (low, high) = (pair[0], pair[1]);
        let (at_low, at_high) = (f(low).0, f(high).0);
        if at_low <= 0.0 && at_high >= 0.0 {
            return solve_increasing(f, low, high);
        }
        if at_low >= 0.0 && at_high <= 0.0 {
            let falling = |x: f64| {
                let (value, slope) = f(x);
                (-value, -slope)
            };
            return solve_increasing(falling, low, high);
        }
    }
    Err("the ramp model never crosses the threshold".into())
}

/// Crossing time of a single pole with time constant `tau`, driven by a ramp of full time `tr`
/// (0 for a step), in the time of the input's start.
pub fn single_pole_crossing(tau: f64, alpha: f64, tr: f64) -> Result<f64, String> {
    if !(tau.is_finite() && tau > 0.0 && tr.is_finite() && tr >= 0.0) {
        return Err(format!(
            "tau = {tau:e} s and tr = {tr:e} s are not a single pole and a ramp"
        ));
    }
    check_shape(1.0, 1.0, alpha)?;
    if tr == 0.0 {
        return Ok(-tau * (-alpha).ln_1p());
    }

    // Past the ramp's end the response is 1 - e^(-t/tau) (e^L - 1) / L, with L = tr / tau
    let ramp_ratio = tr / tau;
    let at_end = 1.0 + (-ramp_ratio).exp_m1() / ramp_ratio;
    if alpha >= at_end {
        let log_gain = ramp_ratio + (-(-ramp_ratio).exp_m1() / ramp_ratio).ln();
        return Ok(tau * (log_gain - (-alpha).ln_1p()));
    }
    Ok(tau * ramp_crossing(1.0, 1.0, ramp_ratio, alpha)?)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn level_roots_are_both_branches_of_lambert_w() {
        // python3 -c "import mpmath; mpmath.mp.dps=30; print(-mpmath.lambertw(-0.25,0), -mpmath.lambertw(-0.25,-1))"
        const LEFT: f64 = 0.357402956181388903068811104056;
        const RIGHT: f64 = 2.15329236411034964916909915009;
        let (left, right) = level_roots(2.0, 2.0, 0.5).unwrap();
        assert!((left.unwrap() / LEFT - 1.0).abs() <= 1e-12, "{left:?}");
        assert!((right.unwrap() / RIGHT - 1.0).abs() <= 1e-12, "{right:?}");

        // Check a level above the peak 2 / e, and the one root below n of 1
        assert_eq!(level_roots(2.0, 2.0, 0.8), Ok((None, None)));
        let (left, right) = level_roots(1.5, 0.6, 0.5).unwrap();
        assert!(left.is_none());
        assert!((step(1.5, 0.6, right.unwrap()) - 0.5).abs() <= 1e-12);
        println!("level roots at k = n = 2: {LEFT} and {RIGHT}");
    }

    #[test]
    fn ramp_slope_matches_a_central_difference() {
        let h = 1e-6;
        for (k, n, l) in [(1.0, 2.0, 1.0), (1.5, 0.6, 0.5), (0.7, 2.7, 3.0)] {
            for x in [0.3, 0.9, 1.7, 4.0] {
                let difference = (ramp(k, n, l, x + h) - ramp(k, n, l, x - h)) / (2.0 * h);
                let slope = ramp_slope(k, n, l, x);
                assert!(
                    (slope - difference).abs() <= 1e-6 * (1.0 + slope.abs()),
                    "k = {k}, n = {n}, l = {l}, x = {x}: {slope} against {difference}"
                );
            }
        }
        println!("ramp slope matches a central difference at 12 points");
    }

    #[test]
    fn solve_increasing_with_and_without_newton_steps() {
        let root = solve_increasing(|x| (x * x * x - 2.0, 3.0 * x * x), 0.0, 2.0).unwrap();
        assert!((root - 2f64.cbrt()).abs() <= 4.0 * f64::EPSILON);

        // Bisect alone where the slope is of no use
        let root = solve_increasing(|x| (x - 0.3, 0.0), 0.0, 1.0).unwrap();
        assert!((root - 0.3).abs() <= f64::EPSILON);
        println!("cube root of 2 by Newton steps, 0.3 by bisection");
    }

    #[test]
    fn a_solve_past_the_step_limit_fails() {
        // Bisection alone closes a bracket of 2^146 on 0.3 within the limit, and 2^147 just past it
        let root = solve_increasing(|x| (x - 0.3, 0.0), 0.0, 2f64.powi(146)).unwrap();
        assert!((root - 0.3).abs() <= f64::EPSILON);
        let error = solve_increasing(|x| (x - 0.3, 0.0), 0.0, 2f64.powi(147)).unwrap_err();
        assert!(error.contains("within 200 steps"), "{error}");

        // A bracket that holds no root is refused before any step
        let error = solve_increasing(|x| (x - 3.0, 1.0), 0.0, 1.0).unwrap_err();
        assert!(error.contains("cannot bracket"), "{error}");
        assert!(solve_increasing(|x| (f64::NAN * x, 1.0), 0.0, 1.0).is_err());
        println!("a solve past 200 steps and a bracket without a root both fail");
    }
}
