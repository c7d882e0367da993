// h-gamma fit

/// Gamma fit of one node's normalised homogeneous response (h-gamma, Equations 23, 25, 28 and 32).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Fit {
    /// Mean of the homogeneous response, in seconds
    pub mu: f64,
    /// Its variance, in square seconds
    pub mu2: f64,
    pub n: f64,
    /// Scale, per second
    pub lambda: f64,
    pub k: f64,
    /// Input ramp time over the Elmore delay; 0 for a step
    pub l: f64,
}

/// Fit a node from its first three moments and the input's full 0 to 100% ramp time `tr`.
pub fn fit(m1: f64, m2: f64, m3: f64, tr: f64) -> Result<Fit, String> {
    if !(tr.is_finite() && tr >= 0.0) {
        return Err(format!(
            "the input ramp time {tr:e} s is not finite and positive"
        ));
    }

    let mu = -m2 / m1;
    let mu2 = 2.0 * m3 / m1 - (m2 / m1).powi(2);
    let n = mu * mu / mu2;
    let lambda = mu / mu2;
    let k = -m1 * lambda;
    let l = tr / -m1;

    // Refuse what no RC tree or mesh can give
    for (name, value) in [
        ("mu", mu),
        ("mu2", mu2),
        ("n", n),
        ("lambda", lambda),
        ("k", k),
    ] {
        if !(value.is_finite() && value > 0.0) {
            return Err(format!("{name} is {value:e}, not finite and positive"));
        }
    }
    let l_valid = l.is_finite() && if tr > 0.0 { l > 0.0 } else { l == 0.0 };
    if !l_valid {
        return Err(format!("l is {l:e}, not finite and positive"));
    }

    Ok(Fit {
        mu,
        mu2,
        n,
        lambda,
        k,
        l,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn relative(a: f64, b: f64) -> f64 {
        ((a - b) / b).abs()
    }

    /// Moments of a single pole with time constant tau.
    fn single_pole(tau: f64) -> (f64, f64, f64) {
        (-tau, tau * tau, -tau * tau * tau)
    }

    #[test]
    fn single_pole_gives_k_and_n_of_one() {
        for tau in [1e-15, 3.7e-12, 2.2e-9] {
            let (m1, m2, m3) = single_pole(tau);
            let fit = fit(m1, m2, m3, 0.0).unwrap();
            assert!((fit.k - 1.0).abs() < 1e-12, "k = {}", fit.k);
            assert!((fit.n - 1.0).abs() < 1e-12, "n = {}", fit.n);
            assert!(relative(fit.lambda, 1.0 / tau) < 1e-12);
            assert!(relative(fit.mu, tau) < 1e-12);
            assert!(relative(fit.mu2, tau * tau) < 1e-12);
            assert_eq!(fit.l, 0.0);
        }
    }

    #[test]
    fn l_is_one_at_a_ramp_of_rc() {
        let tau = 12.5e-12;
        let (m1, m2, m3) = single_pole(tau);
        let fit = fit(m1, m2, m3, tau).unwrap();
        assert!((fit.l - 1.0).abs() < 1e-12, "l = {}", fit.l);
        let fit = super::fit(m1, m2, m3, 0.2 * tau).unwrap();
        assert!((fit.l - 0.2).abs() < 1e-12);
    }

    #[test]
    fn far_node_of_a_two_section_ladder() {
        // 1 kohm and 10 fF per section; far node m1 -30 ps, m2 800 ps^2, m3 -21000 ps^3
        let fit = fit(-30e-12, 800e-24, -21000e-36, 0.0).unwrap();
        let mu = 800.0 / 30.0;
        let mu2 = 2.0 * 21000.0 / 30.0 - mu * mu;
        assert!(relative(fit.mu, mu * 1e-12) < 1e-12);
        assert!(relative(fit.mu2, mu2 * 1e-24) < 1e-12);
        assert!(relative(fit.n, mu * mu / mu2) < 1e-12);
        assert!(relative(fit.lambda, mu / mu2 * 1e12) < 1e-12);
        assert!(relative(fit.k, 30.0 * mu / mu2) < 1e-12);

        // By hand: mu = 26.667 ps, mu2 = 688.89 ps^2, n = 1.0323, k = 1.1613
        assert!((fit.n - 1.0323).abs() < 1e-4, "n = {}", fit.n);
        assert!((fit.k - 1.1613).abs() < 1e-4, "k = {}", fit.k);
    }

    #[test]
    fn refuses_what_no_rc_net_gives() {
        // Source node: every moment is 0
        assert!(fit(0.0, 0.0, 0.0, 1e-12).unwrap_err().contains("mu is NaN"));

        // Variance just below zero
        let tau = 1e-12;
        let error = fit(-tau, tau * tau, -0.49999 * tau * tau * tau, 0.0).unwrap_err();
        assert!(error.contains("mu2"), "{error}");
        assert!(fit(-tau, tau * tau, -0.50001 * tau * tau * tau, 0.0).is_ok());

        // Moments of the wrong sign
        assert!(fit(tau, tau * tau, tau * tau * tau, 0.0)
            .unwrap_err()
            .contains("mu is"));

        // Bad ramp times
        assert!(fit(-tau, tau * tau, -tau * tau * tau, -1e-12).is_err());
        assert!(fit(-tau, tau * tau, -tau * tau * tau, f64::NAN).is_err());
        assert!(fit(-tau, tau * tau, -tau * tau * tau, f64::INFINITY).is_err());
    }
}
