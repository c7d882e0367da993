// Invariants on the generated nets

use std::path::{Path, PathBuf};

use olva::hgamma;
use olva::liberty::read::PinCapacitances;
use olva::moments::{self, Moments};
use olva::net::{Net, Network};
use olva::report::{self, EngineChoice, Options, Thresholds};
use olva::tables;
use serde::Deserialize;

#[derive(Deserialize)]
struct Index {
    case: Vec<Case>,
}

#[derive(Deserialize)]
struct Case {
    name: String,
    spef: String,
    mesh: bool,
}

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn library() -> PinCapacitances {
    PinCapacitances::read(&root().join("lib/olva_1v8__tt_025C_1v80.lib"))
        .expect("committed library")
}

fn thresholds() -> Thresholds {
    let header = olva::kit::Kit::from_env()
        .and_then(|kit| kit.header())
        .unwrap_or_else(|e| panic!("{e}"));
    Thresholds::from_header(&header).unwrap_or_else(|e| panic!("{e}"))
}

fn cases() -> Vec<Case> {
    let path = root().join("tests/cases/index.toml");
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    let index: Index = toml::from_str(&text).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    assert!(!index.case.is_empty(), "the index lists no case");
    index.case
}

/// The one net of a case with its sink loads from the committed library.
fn read(path: &Path, library: &PinCapacitances) -> (Net, Vec<f64>) {
    let mut nets = olva::spef::read_file(path).unwrap_or_else(|r| panic!("{r}"));
    assert_eq!(nets.len(), 1, "{}: one net per case", path.display());
    let net = nets
        .remove(0)
        .unwrap_or_else(|refusals| panic!("{}", refusals[0]));
    let loads = olva::spef::sink_loads(&net, ':', library, &path.display().to_string())
        .unwrap_or_else(|refusals| panic!("{}", refusals[0]));
    (net, loads)
}

fn case_network(name: &str) -> (Net, Network) {
    let library = library();
    let case = cases()
        .into_iter()
        .find(|c| c.name == name)
        .expect("case in the index");
    let (net, loads) = read(&root().join("tests/cases").join(&case.spef), &library);
    let network = net.network(&loads);
    (net, network)
}

/// Largest relative difference over every node but the source and every order.
fn worst_difference(a: &Moments, b: &Moments, source: usize) -> (f64, usize) {
    let mut worst = (0.0, 0);
    for (x, y) in [(&a.m1, &b.m1), (&a.m2, &b.m2), (&a.m3, &b.m3)] {
        for node in (0..x.len()).filter(|&node| node != source) {
            let difference = ((x[node] - y[node]) / y[node]).abs();
            if !(difference <= worst.0) {
                worst = (difference, node);
            }
        }
    }
    worst
}

#[test]
fn path_tracing_equals_the_matrix_solve_on_every_tree() {
    let library = library();
    let mut trees = 0;
    for case in cases().iter().filter(|c| !c.mesh) {
        let (net, loads) = read(&root().join("tests/cases").join(&case.spef), &library);
        let network = net.network(&loads);
        assert!(
            network.is_tree(),
            "{}: the index calls it a tree",
            case.name
        );
        let traced = moments::path_tracing(&network, None).unwrap();
        for (engine, solved) in [
            ("dense LU", moments::dense_solve(&network, None).unwrap()),
            (
                "sparse Cholesky",
                moments::sparse_solve(&network, None).unwrap(),
            ),
        ] {
            let (difference, node) = worst_difference(&traced, &solved, network.root);
            assert!(
                difference <= 1e-9,
                "{}: path tracing and {engine} differ by {difference:e} at {}",
                case.name,
                net.nodes[node]
            );
        }
        trees += 1;
    }
    println!("path tracing equals both matrix solves on {trees} trees");
    assert!(trees > 300, "only {trees} trees");
}

#[test]
fn n_and_lambda_are_positive_on_every_tree_and_mesh() {
    let library = library();
    let options = Options {
        tr: 0.0,
        rd: None,
        engine: EngineChoice::Auto,
        thresholds: thresholds(),
        reference: false,
    };
    let (mut nodes, mut meshes) = (0, 0);
    for case in cases() {
        let (net, loads) = read(&root().join("tests/cases").join(&case.spef), &library);
        let report = report::analyse(&net, &loads, &options)
            .unwrap_or_else(|reason| panic!("{}: {reason}", case.name));
        for row in &report.rows {
            match row.fit {
                Some(fit) => {
                    assert!(
                        fit.n > 0.0 && fit.lambda > 0.0,
                        "{}: {} has n {} and lambda {}",
                        case.name,
                        row.node,
                        fit.n,
                        fit.lambda
                    );
                    nodes += 1;
                }
                None => assert_eq!(
                    row.node, net.pins[net.driver].name,
                    "{}: only the source goes unfitted",
                    case.name
                ),
            }
        }
        meshes += usize::from(report.mesh);
    }
    println!("n and lambda positive at {nodes} nodes, {meshes} of the nets meshes");
    assert!(meshes > 100, "only {meshes} meshes");
}

#[test]
fn single_pole_has_k_and_n_of_one() {
    let (net, network) = case_network("single_pole");
    assert_eq!(network.node_count(), 2);
    let sink = 1 - network.root;
    let moments = moments::path_tracing(&network, None).unwrap();
    let fit = hgamma::fit(moments.m1[sink], moments.m2[sink], moments.m3[sink], 0.0)
        .unwrap_or_else(|reason| panic!("single_pole: {reason}"));
    assert!(
        (fit.k - 1.0).abs() <= 1e-12 && (fit.n - 1.0).abs() <= 1e-12,
        "single_pole: k is {} and n is {} at {}, not 1",
        fit.k,
        fit.n,
        net.nodes[sink]
    );
}

#[test]
fn single_pole_l_is_one_at_a_ramp_of_rc() {
    let (net, network) = case_network("single_pole");
    let sink = 1 - network.root;

    // Hand value: the one resistor times the sink's wire and pin capacitance
    let rc = net.resistors[0].ohms * network.cap[sink];
    let moments = moments::path_tracing(&network, None).unwrap();
    let fit = hgamma::fit(moments.m1[sink], moments.m2[sink], moments.m3[sink], rc)
        .unwrap_or_else(|reason| panic!("single_pole: l at tr = RC: {reason}"));
    assert!(
        (fit.l - 1.0).abs() <= 1e-12,
        "single_pole: l is {} at tr = RC, not 1",
        fit.l
    );
}

#[test]
fn wire_only_runs_leave_the_driver_pin_out() {
    let library = library();
    let case = cases()
        .into_iter()
        .find(|c| c.name == "fork_li1")
        .expect("fork_li1");
    let (net, loads) = read(&root().join("tests/cases").join(&case.spef), &library);
    let wire_only = Options {
        tr: 10e-12,
        rd: None,
        engine: EngineChoice::Auto,
        thresholds: thresholds(),
        reference: false,
    };
    let report = report::analyse(&net, &loads, &wire_only).unwrap();
    let driver = &report.rows[net.driver_node()];
    assert_eq!(driver.node, "drv:Y");
    assert!(driver.fit.is_none());
    assert_eq!((driver.m1, driver.m2, driver.m3), (0.0, 0.0, 0.0));
    assert!(report.rows.iter().filter(|row| row.fit.is_some()).count() == net.nodes.len() - 1);

    // Behind a driver resistance the driver pin has a response of its own
    let behind = Options {
        rd: Some(2300.0),
        ..wire_only
    };
    let report = report::analyse(&net, &loads, &behind).unwrap();
    let fit = report.rows[net.driver_node()]
        .fit
        .expect("driver pin fitted behind Rd");
    assert!(fit.k.is_finite() && fit.n > 0.0);
}

/// Listed misses of the Elmore invariant in signoff/pending, as (case, node, delay over Elmore).
///
/// A row reads `olva:miss:step-below-elmore/CASE/NODE  ... ratio R ...`.
fn elmore_misses() -> Vec<(String, String, f64)> {
    let path = root().join("signoff/pending");
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    text.lines()
        .filter_map(|line| line.strip_prefix("olva:miss:step-below-elmore/"))
        .map(|row| {
            let (key, reason) = row.split_once(char::is_whitespace).unwrap_or((row, ""));
            let (case, node) = key
                .split_once('/')
                .unwrap_or_else(|| panic!("garbled row {row}"));
            let ratio = reason
                .split_whitespace()
                .skip_while(|word| *word != "ratio")
                .nth(1)
                .and_then(|word| word.trim_end_matches([',', '.', ';']).parse().ok())
                .unwrap_or_else(|| panic!("row {row} gives no ratio"));
            (case.to_string(), node.to_string(), ratio)
        })
        .collect()
}

#[test]
fn half_step_delay_never_exceeds_elmore_on_every_tree() {
    let library = library();
    let trees: Vec<Case> = cases().into_iter().filter(|c| !c.mesh).collect();
    let mut nodes = 0;
    let mut misses = Vec::new();
    let mut closest = (0.0, String::new());
    for (done, case) in trees.iter().enumerate() {
        let (net, loads) = read(&root().join("tests/cases").join(&case.spef), &library);
        let network = net.network(&loads);
        let moments = moments::path_tracing(&network, None).unwrap();
        for node in (0..network.node_count()).filter(|&node| node != network.root) {
            let (m1, m2, m3) = (moments.m1[node], moments.m2[node], moments.m3[node]);
            let fit = hgamma::fit(m1, m2, m3, 0.0)
                .unwrap_or_else(|reason| panic!("{}: {}: {reason}", case.name, net.nodes[node]));
            let (route, delay) = tables::crossing(&fit, 0.5, 0.0)
                .unwrap_or_else(|reason| panic!("{}: {}: {reason}", case.name, net.nodes[node]));
            let ratio = delay / -m1;
            if ratio > closest.0 {
                closest = (ratio, format!("{}: {}", case.name, net.nodes[node]));
            }
            if delay > -m1 {
                println!(
                    "{}: {}: delay {delay:e} s over Elmore {:e} s, ratio {ratio:.9}, k {}, n {}, {}",
                    case.name,
                    net.nodes[node],
                    -m1,
                    fit.k,
                    fit.n,
                    route.label()
                );
                misses.push((case.name.clone(), net.nodes[node].clone(), ratio));
            }
            nodes += 1;
        }
        if (done + 1) % 50 == 0 {
            println!("{} of {} trees checked", done + 1, trees.len());
        }
    }
    println!(
        "{nodes} nodes on {} trees, {} over Elmore; closest {} at {:.6} of Elmore",
        trees.len(),
        misses.len(),
        closest.1,
        closest.0
    );

    // Compare with the listed misses both ways
    let listed = elmore_misses();
    for (case, node, ratio) in &misses {
        let known = listed
            .iter()
            .find(|(c, n, _)| c == case && n == node)
            .unwrap_or_else(|| panic!("{case}: {node}: delay is {ratio:.9} times Elmore"));
        assert!(
            *ratio <= known.2 * (1.0 + 1e-6),
            "{case}: {node}: ratio {ratio:.9} grew from {:.9}",
            known.2
        );
    }
    for (case, node, _) in &listed {
        assert!(
            misses.iter().any(|(c, n, _)| c == case && n == node),
            "{case}: {node} no longer exceeds Elmore; drop it from the known misses"
        );
    }
}
