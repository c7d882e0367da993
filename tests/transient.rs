// Reference solver against closed forms and the moments

use std::path::PathBuf;

use olva::gamma::single_pole_crossing;
use olva::moments::{self, Engine};
use olva::net::{Net, Network};
use olva::transient::{self, Settings, StepResponse};

const THRESHOLDS: [f64; 3] = [0.2, 0.5, 0.8];

fn case(name: &str) -> Net {
    let path = PathBuf::from(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases/nets")
        .join(format!("{name}.spef"));
    let mut nets = olva::spef::read_file(&path).unwrap_or_else(|r| panic!("{r}"));
    nets.remove(0)
        .unwrap_or_else(|refusals| panic!("{}", refusals[0]))
}

fn wire_only(net: &Net) -> Network {
    net.network(&vec![0.0; net.nodes.len()])
}

fn largest_elmore(network: &Network) -> f64 {
    let (moments, _) = moments::matrix_solve(network, None).unwrap();
    moments.m1.iter().map(|m1| -m1).fold(0.0, f64::max)
}

/// 1 kohm and 10 fF
fn rc_of_ten_picoseconds() -> StepResponse {
    let network = Network {
        root: 0,
        cap: vec![0.0, 10e-15],
        resistors: vec![(0, 1, 1e3)],
        ..Default::default()
    };
    transient::step_response(&network, None, Settings::until(0.0)).unwrap()
}

fn relative(value: f64, exact: f64) -> f64 {
    (value / exact - 1.0).abs()
}

#[test]
fn single_pole_matches_its_closed_form() {
    let net = case("single_pole");
    let network = wire_only(&net);
    let sink = net.sinks().next().unwrap().node;
    let tau = net.resistors[0].ohms * network.cap[sink];
    let response =
        transient::simulate(&net, &vec![0.0; 2], None, Settings::until(10.0 * tau)).unwrap();

    // Check the step and ramps of 0.2, 1 and 5 tau
    let mut worst: f64 = 0.0;
    for alpha in THRESHOLDS {
        for tr in [0.0, 0.2 * tau, tau, 5.0 * tau] {
            let crossing = response.ramp_crossing(sink, alpha, tr).unwrap();
            let exact = single_pole_crossing(tau, alpha, tr).unwrap();
            let error = relative(crossing, exact);
            println!(
                "single_pole: {alpha} under tr = {:.1} tau at {crossing:e} s, error {error:.2e}",
                tr / tau
            );
            worst = worst.max(error);
        }
    }
    assert!(worst <= 1e-6, "worst relative error {worst:e}");
}

#[test]
fn single_pole_ramp_of_rc_matches_hand_values() {
    // python3: mpmath at 30 digits, RC = 10 ps, findroot of the single-pole ramp response with tr = RC
    let hand = [
        (0.2, 7.06760576224846551e-12),
        (0.5, 12.3447203517286342e-12),
        (0.8, 21.5076276704701848e-12),
    ];
    let network = Network {
        root: 0,
        cap: vec![0.0, 10e-15],
        resistors: vec![(0, 1, 1e3)],
        ..Default::default()
    };
    let response = transient::step_response(&network, None, Settings::until(100e-12)).unwrap();
    for (alpha, exact) in hand {
        let crossing = response.ramp_crossing(1, alpha, 10e-12).unwrap();
        println!("ramp of RC: {alpha} at {crossing:e} s against {exact:e} s");
        assert!(relative(crossing, exact) <= 1e-6, "{alpha}: {crossing:e}");
    }
}

#[test]
fn two_section_ladder_matches_hand_values() {
    // python3: mpmath at 30 digits, expm of the two-node system, 1 kohm and 10 fF a section
    let far = [
        (0.2, 9.51135880816394998e-12),
        (0.5, 22.2491916272871996e-12),
        (0.8, 46.2642712498358450e-12),
    ];
    let near = [
        (0.2, 2.52149643886630706e-12),
        (0.5, 10.5963369794691773e-12),
        (0.8, 33.6714762087132622e-12),
    ];
    let network = Network {
        root: 0,
        cap: vec![0.0, 10e-15, 10e-15],
        resistors: vec![(0, 1, 1e3), (1, 2, 1e3)],
        ..Default::default()
    };
    let response = transient::step_response(&network, None, Settings::until(0.0)).unwrap();
    for (node, values) in [(2, far), (1, near)] {
        for (alpha, exact) in values {
            let crossing = response.step_crossing(node, alpha).unwrap();
            println!("ladder node {node}: {alpha} at {crossing:e} s against {exact:e} s");
            assert!(
                relative(crossing, exact) <= 1e-6,
                "node {node} at {alpha}: {crossing:e}"
            );
        }
    }
}

#[test]
fn step_limit_is_a_count_that_names_the_net() {
    let net = case("single_pole");
    let loads = vec![0.0; 2];
    let taken = transient::simulate(&net, &loads, None, Settings::until(0.0))
        .unwrap()
        .steps;
    println!("single_pole takes {taken} steps");

    // Pass at exactly the steps taken, fail one short
    let mut settings = Settings::until(0.0);
    settings.step_limit = taken;
    assert!(transient::simulate(&net, &loads, None, settings).is_ok());
    settings.step_limit = taken - 1;
    let error = transient::simulate(&net, &loads, None, settings)
        .err()
        .unwrap();
    assert!(
        error.contains("net single_pole")
            && error.contains(&format!("more than {} steps", taken - 1)),
        "{error}"
    );
}

/// Largest gap between each node's integral of 1 - v and its Elmore delay, over the largest Elmore delay.
fn elmore_gap(network: &Network, response: &StepResponse) -> f64 {
    let (moments, _) = moments::matrix_solve(network, None).unwrap();
    let largest = largest_elmore(network);
    let end = response.end();
    (0..network.node_count())
        .map(|node| {
            let settled = end - response.integral(node, end).unwrap();
            (-moments.m1[node] - settled).abs() / largest
        })
        .fold(0.0, f64::max)
}

#[test]
fn mesh_agrees_across_factorisations_and_with_its_moments() {
    for name in ["grid_m1m2", "ring_met1"] {
        let net = case(name);
        let network = wire_only(&net);
        let end = 40.0 * largest_elmore(&network);
        let mut settings = Settings::until(end);
        settings.engine = Some(Engine::Dense);
        let dense = transient::step_response(&network, None, settings).unwrap();
        assert_eq!(dense.engine, Engine::Dense);
        let mut settings = Settings::until(end);
        settings.engine = Some(Engine::Sparse);
        let sparse = transient::step_response(&network, None, settings).unwrap();

        // Compare the two factorisations at every pin
        let mut worst: f64 = 0.0;
        for pin in net.sinks() {
            for alpha in THRESHOLDS {
                let a = dense.step_crossing(pin.node, alpha).unwrap();
                let b = sparse.step_crossing(pin.node, alpha).unwrap();
                worst = worst.max(relative(a, b));
            }
        }

        // The area above the step response is the Elmore delay
        let gap = elmore_gap(&network, &dense);
        println!("{name}: dense and sparse within {worst:.1e}, Elmore gap {gap:.1e} of the largest delay");
        assert!(
            worst <= 1e-9,
            "{name}: dense and sparse differ by {worst:e}"
        );
        assert!(gap <= 1e-6, "{name}: Elmore gap {gap:e}");
    }
}

#[test]
fn net_above_the_dense_limit_takes_sparse_cholesky() {
    // Each node hangs straight off the source, so each is a single pole of its own
    let nodes = moments::DENSE_LIMIT + 500;
    let mut cap = vec![0.0];
    let mut resistors = Vec::new();
    for node in 1..=nodes {
        cap.push(1e-15 * (1.0 + (node % 7) as f64));
        resistors.push((0, node, 100.0 * (1.0 + (node % 13) as f64)));
    }
    let network = Network {
        root: 0,
        cap,
        resistors,
        ..Default::default()
    };
    let response = transient::step_response(&network, None, Settings::until(0.0)).unwrap();
    assert_eq!(response.engine, Engine::Sparse);

    let mut worst: f64 = 0.0;
    for node in 1..=nodes {
        let tau = network.resistors[node - 1].2 * network.cap[node];
        for alpha in THRESHOLDS {
            let exact = single_pole_crossing(tau, alpha, 0.0).unwrap();
            worst = worst.max(relative(
                response.step_crossing(node, alpha).unwrap(),
                exact,
            ));
        }
    }
    println!(
        "{nodes} single poles by sparse Cholesky: worst error {worst:.2e}, {} steps",
        response.steps
    );
    assert!(worst <= 1e-6, "worst relative error {worst:e}");
}

#[test]
fn crossing_past_the_run_fails() {
    let response = rc_of_ten_picoseconds();
    let error = response.ramp_crossing(1, 0.8, 1e-6).unwrap_err();
    assert!(error.contains("before the end of the run"), "{error}");
    assert!(response
        .step_crossing(5, 0.5)
        .unwrap_err()
        .contains("out of range"));
    assert!(response.ramp_crossing(1, 0.5, -1e-12).is_err());
    assert!(response.step_crossing(1, 1.0).is_err());
}

#[test]
fn source_follows_the_input() {
    let response = rc_of_ten_picoseconds();
    assert_eq!(response.step_crossing(0, 0.5).unwrap(), 0.0);
    let crossing = response.ramp_crossing(0, 0.5, 20e-12).unwrap();
    assert!(relative(crossing, 10e-12) <= 1e-9, "{crossing:e}");
}

#[test]
fn driver_resistance_adds_to_the_pole() {
    // With rd the source is ideal and rd joins it to the root, so the pole is (rd + R) C
    let network = Network {
        root: 0,
        cap: vec![0.0, 10e-15],
        resistors: vec![(0, 1, 1e3)],
        ..Default::default()
    };
    let response = transient::step_response(&network, Some(500.0), Settings::until(0.0)).unwrap();
    let exact = single_pole_crossing(1.5e3 * 10e-15, 0.5, 0.0).unwrap();
    let crossing = response.step_crossing(1, 0.5).unwrap();
    assert!(
        relative(crossing, exact) <= 1e-6,
        "{crossing:e} against {exact:e}"
    );
}

#[test]
fn crossing_errors_name_the_spef_node() {
    let net = case("single_pole");
    let sink = net.sinks().next().unwrap().node;
    let loads = vec![0.0; net.nodes.len()];
    let response = transient::simulate(&net, &loads, None, Settings::until(0.0)).unwrap();
    let message = response.ramp_crossing(sink, 0.8, 1e-6).unwrap_err();
    println!("single_pole under a 1 us ramp: {message}");
    assert!(
        message.starts_with("node s1:A does not reach 0.8 under a ramp of 1e-6 s"),
        "{message}"
    );
}
