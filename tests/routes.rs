// Routes of the h-gamma tables

// Hand values keep every digit that mpmath prints
#![allow(clippy::excessive_precision)]

use std::f64::consts::LN_2;

use olva::gamma::{self, Crossing};
use olva::grid::{self, Axis, Table};
use olva::hgamma::{self, Fit};
use olva::kit::Kit;
use olva::tables::{self, Route};

fn relative(a: f64, b: f64) -> f64 {
    ((a - b) / b).abs()
}

/// A fit of the given shape, with lambda of 1e10 per second.
fn shape(k: f64, n: f64, l: f64) -> Fit {
    let lambda = 1e10;
    Fit {
        mu: n / lambda,
        mu2: n / (lambda * lambda),
        n,
        lambda,
        k,
        l,
    }
}

/// Input ramp time of a fit: l times its Elmore delay k / lambda.
fn ramp_time(fit: &Fit) -> f64 {
    fit.l * fit.k / fit.lambda
}

fn last_crossing(k: f64, n: f64, alpha: f64) -> f64 {
    match gamma::step_crossing(k, n, alpha).unwrap() {
        Crossing::At(x) => x,
        Crossing::Above => panic!("k = {k}, n = {n} stays above {alpha}"),
    }
}

/// Table of a function over every point of its axes.
fn tabulate(axes: &[Axis], f: impl Fn(&[f64]) -> f64) -> Table {
    let mut values = vec![Vec::new()];
    for axis in axes {
        values = values
            .into_iter()
            .flat_map(|prefix| {
                (0..axis.points).map(move |i| {
                    let mut point = prefix.clone();
                    point.push(axis.value(i as f64));
                    point
                })
            })
            .collect();
    }
    let cells = axes.iter().map(|a| a.cells()).product();
    Table::new(
        axes.to_vec(),
        values.iter().map(|point| f(point)).collect(),
        vec![false; cells],
    )
    .unwrap()
}

fn bilinear(at: &[f64]) -> f64 {
    let (k, n) = (at[0], at[1]);
    0.7 + 1.3 * k + 2.9 * n + 4.1 * k * n
}

fn trilinear(at: &[f64]) -> f64 {
    let (k, l, n) = (at[0], at[1], at[2]);
    0.7 + 1.3 * k + 0.37 * l + 2.9 * n + 0.53 * k * l + 4.1 * k * n + 1.7 * l * n + 0.23 * k * l * n
}

/// Interpolate at one point, in the expected cell when one is given, against the function itself.
fn check_point(table: &Table, at: &[f64], cell: Option<&[usize]>, f: fn(&[f64]) -> f64) {
    let location = table.locate(at).unwrap();
    if let Some(cell) = cell {
        assert_eq!(location.cell, cell, "{at:?}");
    }
    let value = table.interpolate(&location);
    assert!(
        relative(value, f(at)) <= 1e-12,
        "{at:?}: {value} against {}",
        f(at)
    );
}

// Interpolation off the grid

#[test]
fn bilinear_reproduces_a_bilinear_function_off_the_grid() {
    let table = tabulate(&[grid::K, grid::N], bilinear);
    let last_k = grid::K.cells() - 1;
    let last_n = grid::N.cells() - 1;

    // Check off both axes, in their last intervals and on their last points
    let points = [
        ([1.2345, 0.777], None),
        ([2.49, 2.99], Some([last_k, last_n])),
        ([2.4876, 0.777], Some([last_k, 19])),
        ([1.2345, 2.9801], Some([41, last_n])),
        ([2.5, 3.0], Some([last_k, last_n])),
        ([2.5, 0.777], Some([last_k, 19])),
        ([0.2, 0.3], Some([0, 0])),
    ];
    for (at, cell) in points {
        check_point(&table, &at, cell.as_ref().map(|c| &c[..]), bilinear);
    }
    let location = table.locate(&[1.2345, 0.777]).unwrap();
    assert!(location.fraction.iter().all(|&f| f > 0.0 && f < 1.0));
    println!(
        "bilinear exact at {} points off and on the last grid lines",
        points.len()
    );
}

#[test]
fn trilinear_reproduces_a_trilinear_function_off_the_grid() {
    let table = tabulate(&[grid::K, grid::L, grid::N], trilinear);
    let last = [
        grid::K.cells() - 1,
        grid::L.cells() - 1,
        grid::N.cells() - 1,
    ];
    let l_last = 10f64.powf(0.95);
    assert!(l_last > grid::L.value(19.0) && l_last < 10.0);

    // Check off every axis, in the last interval of each and on the last point
    let points = [
        ([1.2345, 0.37, 0.777], None),
        ([2.49, l_last, 2.99], Some(last)),
        ([2.4876, 0.37, 0.777], Some([last[0], 5, 19])),
        ([1.2345, l_last, 0.777], Some([41, last[1], 19])),
        ([1.2345, 0.37, 2.9801], Some([41, 5, last[2]])),
        ([2.5, 10.0, 3.0], Some(last)),
        ([0.2, 0.1, 0.3], Some([0, 0, 0])),
    ];
    for (at, cell) in points {
        check_point(&table, &at, cell.as_ref().map(|c| &c[..]), trilinear);
    }
    let location = table.locate(&[1.2345, 0.37, 0.777]).unwrap();
    assert!(location.fraction.iter().all(|&f| f > 0.0 && f < 1.0));
    println!(
        "trilinear exact at {} points off and on the last grid lines",
        points.len()
    );
}

/// Interpolate at `at`, then again with each pair of corners swapped.
fn check_swaps(axes: Vec<Axis>, at: &[f64], f: fn(&[f64]) -> f64) {
    let table = tabulate(&axes, f);
    let corners = table.values.len();
    assert!(relative(table.at(at).unwrap(), f(at)) <= 1e-12);
    for i in 0..corners {
        for j in i + 1..corners {
            let mut swapped = table.clone();
            swapped.values.swap(i, j);
            let value = swapped.at(at).unwrap();
            assert!(
                relative(value, f(at)) > 1e-6,
                "corners {i} and {j} swapped go unseen on {} axes",
                axes.len()
            );
        }
    }
    println!("every swap of {corners} corners shows");
}

#[test]
fn a_swapped_corner_shows_in_the_interpolation() {
    let unit = |name, log| Axis {
        name,
        first: 0.0,
        per_unit: 1.0,
        points: 2,
        log,
    };

    // Fractions 0.2, 0.3 and 0.45 give every corner a weight of its own
    check_swaps(
        vec![unit("k", false), unit("n", false)],
        &[0.2, 0.3],
        bilinear,
    );
    check_swaps(
        vec![unit("k", false), unit("l", true), unit("n", false)],
        &[0.2, 1.0 + 0.3 * 9.0, 0.45],
        trilinear,
    );
}

// Single pole

#[test]
fn single_pole_crosses_half_at_ln_2() {
    let tables = tables::of(0.5).unwrap();
    let table = tables.step.at(&[1.0, 1.0]).unwrap();
    assert!(relative(table, LN_2) <= 1e-12, "step table gives {table}");
    let direct = last_crossing(1.0, 1.0, 0.5);
    assert!(
        relative(direct, LN_2) <= 1e-12,
        "direct solve gives {direct}"
    );

    // Route the fit of single-pole moments, whose cell is not flagged
    for tau in [1e-15, 12.5e-12, 2.2e-9] {
        let fit = hgamma::fit(-tau, tau * tau, -tau * tau * tau, 0.0).unwrap();
        let location = tables.step.locate(&[fit.k, fit.n]).unwrap();
        assert!(!tables.step.flagged(&location), "{location:?} is flagged");
        let (route, time) = tables::crossing(&fit, 0.5, 0.0).unwrap();
        assert_eq!(route, Route::StepTable, "tau = {tau:e}");
        assert!(
            relative(time, tau * LN_2) <= 1e-12,
            "tau = {tau:e}: {time:e} against {:e}",
            tau * LN_2
        );
    }
    println!("single pole at 50%: ln 2 from the table, the solve and the route");
}

// Routes at the boundaries

#[test]
fn routes_at_the_edges_of_the_tables() {
    let alpha = 0.5;
    let tables = tables::of(alpha).unwrap();
    let just_under = f64::next_down;
    let just_over = f64::next_up;
    let (k, n) = (1.2345, 0.777);

    // Check the table routes' cells are not flagged
    for l in [0.0, just_under(0.1)] {
        let location = tables.step.locate(&[k, n]).unwrap();
        assert!(!tables.step.flagged(&location), "step cell at l = {l}");
    }
    for l in [0.1, 10.0] {
        let location = tables.ramp.locate(&[k, l, n]).unwrap();
        assert!(!tables.ramp.flagged(&location), "ramp cell at l = {l}");
    }

    let cases = [
        (k, n, 0.0, Route::StepTable),
        (k, n, just_under(0.1), Route::StepTable),
        (k, n, 0.1, Route::RampTable),
        (k, n, 10.0, Route::RampTable),
        (k, n, just_over(10.0), Route::Direct),
        (k, n, 1e3, Route::Direct),
        (just_under(0.2), n, 0.0, Route::Direct),
        (just_over(2.5), n, 0.0, Route::Direct),
        (k, just_under(0.3), 0.0, Route::Direct),
        (2.4, just_over(3.0), 0.0, Route::Direct),
        (just_under(0.2), n, 0.5, Route::Direct),
        (just_over(2.5), n, 0.5, Route::Direct),
        (k, just_under(0.3), 0.5, Route::Direct),
        (2.4, just_over(3.0), 0.5, Route::Direct),
    ];
    for (k, n, l, expected) in cases {
        let fit = shape(k, n, l);
        let tr = ramp_time(&fit);
        let (route, time) = tables::crossing(&fit, alpha, tr).unwrap();
        assert_eq!(route, expected, "k = {k}, n = {n}, l = {l}");

        // Check the time against the direct solve, shifted by half the ramp on the step routes
        let x = if l < tables::STEP_BELOW {
            last_crossing(k, n, alpha) + fit.lambda * tr / 2.0
        } else {
            gamma::ramp_crossing(k, n, l, alpha).unwrap()
        };
        assert!(
            relative(time * fit.lambda, x) <= grid::CELL_TOLERANCE,
            "k = {k}, n = {n}, l = {l}: x = {} against {x}",
            time * fit.lambda
        );
    }
    println!("{} boundary routes as expected", cases.len());
}

#[test]
fn a_flagged_cell_takes_the_direct_solve() {
    let alpha = 0.5;
    let tables = tables::of(alpha).unwrap();

    // Step table: small k and n below 1
    let (k, n) = (0.2585, 0.5035);
    let location = tables.step.locate(&[k, n]).unwrap();
    assert!(tables.step.flagged(&location));
    assert!(!gamma::step_stays_above(k, n, alpha));
    let fit = shape(k, n, 0.0);
    let (route, time) = tables::crossing(&fit, alpha, 0.0).unwrap();
    assert_eq!(route, Route::Direct);
    assert_eq!(time, last_crossing(k, n, alpha) / fit.lambda);

    // Ramp table: l of 1
    let (k, l, n) = (1.2345, 1.0, 0.777);
    let location = tables.ramp.locate(&[k, l, n]).unwrap();
    assert!(tables.ramp.flagged(&location));
    let fit = shape(k, n, l);
    let (route, time) = tables::crossing(&fit, alpha, ramp_time(&fit)).unwrap();
    assert_eq!(route, Route::Direct);
    assert_eq!(
        time,
        gamma::ramp_crossing(k, n, l, alpha).unwrap() / fit.lambda
    );
    println!("flagged step and ramp cells go to the direct solve");
}

#[test]
fn a_step_that_stays_above_crosses_at_half_the_ramp() {
    let (k, n, alpha) = (0.3, 2.0, 0.5);
    assert!(gamma::step_stays_above(k, n, alpha));
    for l in [0.0, 0.05] {
        let fit = shape(k, n, l);
        let tr = ramp_time(&fit);
        let (route, time) = tables::crossing(&fit, alpha, tr).unwrap();
        assert_eq!(route, Route::StepAbove, "l = {l}");
        assert_eq!(time, tr / 2.0, "l = {l}");
    }
    println!("k = {k}, n = {n} stays above {alpha} and crosses at tr / 2");
}

// Last-crossing rule

#[test]
fn the_step_model_returns_its_last_crossing() {
    let (k, n, alpha) = (2.0, 2.0, 0.5);
    let x = last_crossing(k, n, alpha);

    // The curve falls below alpha after a first crossing, then rises through it again
    assert!(gamma::step(k, n, 0.1) > alpha && gamma::step(k, n, 1.0) < alpha);
    assert!(x > 1.0);
    assert!((gamma::step(k, n, x) - alpha).abs() <= 1e-12);
    for later in [1.001, 1.01, 1.1, 1.5, 3.0, 10.0, 100.0] {
        assert!(gamma::step(k, n, x * later) > alpha, "at {} x", later);
    }

    // Below n of 1 the model rises from minus infinity and crosses once
    let (k, n) = (1.5, 0.6);
    let x = last_crossing(k, n, alpha);
    assert!((gamma::step(k, n, x) - alpha).abs() <= 1e-12);
    for i in 1..200 {
        let sample = x * i as f64 / 100.0;
        assert_eq!(gamma::step(k, n, sample) > alpha, sample > x, "at {sample}");
    }

    assert_eq!(gamma::step_crossing(0.3, 2.0, 0.5), Ok(Crossing::Above));
    println!("step model: last crossing at n above 1, single below, above at small k");
}

#[test]
fn the_ramp_model_returns_its_last_crossing() {
    let (k, n, l, alpha) = (1.0, 2.0, 1.0, 0.7);
    let x = gamma::ramp_crossing(k, n, l, alpha).unwrap();

    // The model rises past alpha by the ramp's end, dips below it and rises again
    assert!(gamma::ramp(k, n, l, 1.0) > alpha);
    assert!(gamma::ramp(k, n, l, 1.8) < alpha);
    assert!(x > 2.0, "x = {x}");
    assert!((gamma::ramp(k, n, l, x) - alpha).abs() <= 1e-12);
    for i in 1..=10_000 {
        let sample = x + 50.0 * i as f64 / 10_000.0;
        assert!(gamma::ramp(k, n, l, sample) > alpha, "at {sample}");
    }
    println!("ramp model at k = 1, n = 2, l = 1: last crossing of 70% at {x}");
}

// Hand-checked values

#[test]
fn equation_29_against_lambert_w() {
    // python3 -c "import mpmath; mpmath.mp.dps=30; print(-mpmath.lambertw(-0.25,-1))"
    const ROOT: f64 = 2.15329236411034964916909915009;
    let x = last_crossing(2.0, 2.0, 0.5);
    assert!(relative(x, ROOT) <= 1e-12, "{x} against {ROOT}");
    println!("Equation 29 at k = n = 2, 50%: {x}");
}

#[test]
fn equation_33_against_hand_values() {
    // python3 -c "import mpmath; mpmath.mp.dps=30; print(mpmath.findroot(lambda x: x-(1-mpmath.exp(-x)*(1+x))-mpmath.mpf(1)/2, 1))"
    const FIRST_RISE: f64 = 0.632823536262845097704631839657;
    // python3 -c "import mpmath; mpmath.mp.dps=30; P=lambda n,x: mpmath.gammainc(n,0,x,regularized=True); print(mpmath.findroot(lambda x: 1-(P(2,x)-P(2,x-1))-mpmath.mpf('0.7'), 2.5))"
    const SECOND_RISE: f64 = 2.2671895036746333368747169401;
    // python3 -c "import mpmath; mpmath.mp.dps=30; print(mpmath.log(2*(mpmath.e-1)))"
    const SINGLE_POLE: f64 = 1.23447203517286341839558847639;

    for (k, n, alpha, expected) in [
        (1.0, 2.0, 0.5, FIRST_RISE),
        (1.0, 2.0, 0.7, SECOND_RISE),
        (1.0, 1.0, 0.5, SINGLE_POLE),
    ] {
        let x = gamma::ramp_crossing(k, n, 1.0, alpha).unwrap();
        assert!(
            relative(x, expected) <= 1e-12,
            "k = {k}, n = {n}, {alpha}: {x} against {expected}"
        );
    }
    println!("Equation 33 at l = 1 matches three hand values");
}

#[test]
fn single_pole_crossing_against_closed_forms() {
    // python3 -c "import mpmath; mpmath.mp.dps=30; print(mpmath.log(2*(mpmath.e-1)))"
    const RAMP_OF_TAU: f64 = 1.23447203517286341839558847639;
    let tau = 12.5e-12;
    let step = gamma::single_pole_crossing(tau, 0.5, 0.0).unwrap();
    assert!(relative(step, tau * LN_2) <= 1e-12, "{step:e}");
    let ramp = gamma::single_pole_crossing(tau, 0.5, tau).unwrap();
    assert!(relative(ramp, tau * RAMP_OF_TAU) <= 1e-12, "{ramp:e}");

    // Compare with Equation 33 at k = n = 1
    for l in [0.2, 1.0, 5.0] {
        for alpha in grid::THRESHOLDS {
            let exact = gamma::single_pole_crossing(tau, alpha, l * tau).unwrap();
            let model = tau * gamma::ramp_crossing(1.0, 1.0, l, alpha).unwrap();
            assert!(
                relative(exact, model) <= 1e-12,
                "l = {l}, {alpha}: {exact:e} against {model:e}"
            );
        }
    }
    println!("single pole matches its closed forms and Equation 33 at k = n = 1");
}

// Kit thresholds

#[test]
fn tables_cover_the_kit_header_thresholds() {
    let header = Kit::from_env().expect("kit").header().expect("kit header");
    let thresholds: Vec<_> = header
        .thresholds()
        .into_iter()
        .filter(|(name, _)| name.contains("threshold"))
        .collect();
    assert_eq!(thresholds.len(), 8);
    for (name, percent) in &thresholds {
        assert!(
            tables::of(percent / 100.0).is_some(),
            "{name} of {percent}% has no tables"
        );
    }
    println!("tables for all {} header thresholds", thresholds.len());
}

// Garbled input

#[test]
fn garbled_shapes_are_refused() {
    let bad = [0.0, -1.0, f64::NAN, f64::INFINITY, f64::NEG_INFINITY];
    let mut refused = 0;
    let mut expect_err = |result: Result<String, String>, what: String| {
        assert!(result.is_err(), "{what} gave {}", result.unwrap());
        refused += 1;
    };
    let step =
        |k: f64, n: f64, alpha: f64| gamma::step_crossing(k, n, alpha).map(|c| format!("{c:?}"));
    let ramp = |k: f64, n: f64, l: f64, alpha: f64| {
        gamma::ramp_crossing(k, n, l, alpha).map(|x| x.to_string())
    };

    for value in bad {
        expect_err(step(value, 1.0, 0.5), format!("step at k = {value}"));
        expect_err(step(1.0, value, 0.5), format!("step at n = {value}"));
        expect_err(ramp(value, 1.0, 1.0, 0.5), format!("ramp at k = {value}"));
        expect_err(ramp(1.0, value, 1.0, 0.5), format!("ramp at n = {value}"));
        expect_err(ramp(1.0, 1.0, value, 0.5), format!("ramp at l = {value}"));
    }
    for alpha in [0.0, 1.0, -0.2, 1.2, f64::NAN] {
        expect_err(step(1.0, 1.0, alpha), format!("step at alpha = {alpha}"));
        expect_err(
            ramp(1.0, 1.0, 1.0, alpha),
            format!("ramp at alpha = {alpha}"),
        );
    }
    println!("{refused} garbled shapes refused");
}
