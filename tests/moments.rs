// Moment engine tests

use olva::moments::{
    dense_solve, elmore, matrix_solve, path_tracing, sparse_solve, Engine, Moments, DENSE_LIMIT,
};
use olva::net::Network;
use rand::{RngExt, SeedableRng};
use rand_chacha::ChaCha8Rng;

const PS: f64 = 1e-12;
const SEED: u64 = 0x0123_4567_89ab_cdef;

/// Largest relative difference over every node and order; two zeros agree.
fn worst(a: &Moments, b: &Moments) -> f64 {
    assert_eq!(a.m1.len(), b.m1.len(), "moment vectors differ in length");
    let worst = a.largest_difference(b);
    assert!(!worst.is_nan(), "a relative difference is NaN");
    worst
}

/// Check moments against hand values, given per node as (m1, m2, m3) in ps, ps^2 and ps^3.
fn expect(engine: &str, got: &Moments, hand: &[(f64, f64, f64)], tolerance: f64) {
    assert_eq!(got.m1.len(), hand.len(), "{engine}: node count");
    for (node, &(m1, m2, m3)) in hand.iter().enumerate() {
        let pairs = [
            (1, got.m1[node], m1 * PS),
            (2, got.m2[node], m2 * PS * PS),
            (3, got.m3[node], m3 * PS * PS * PS),
        ];
        for (order, value, wanted) in pairs {
            let close = if wanted == 0.0 {
                value == 0.0
            } else {
                ((value - wanted) / wanted).abs() <= tolerance
            };
            assert!(
                close,
                "{engine}: node {node} m{order} is {value:e}, the hand value is {wanted:e}"
            );
        }
    }
}

/// Every engine on one network, each checked against the hand values.
fn expect_all(network: &Network, rd: Option<f64>, hand: &[(f64, f64, f64)]) {
    expect(
        "path tracing",
        &path_tracing(network, rd).unwrap(),
        hand,
        1e-12,
    );
    expect("dense", &dense_solve(network, rd).unwrap(), hand, 1e-12);
    expect("sparse", &sparse_solve(network, rd).unwrap(), hand, 1e-12);
    let (moments, engine) = matrix_solve(network, rd).unwrap();
    assert_eq!(engine, Engine::Dense);
    expect("matrix", &moments, hand, 1e-12);
}

/// Every engine must refuse the network with a message containing `words`.
fn refuse_all(network: &Network, rd: Option<f64>, words: &str) {
    let results = [
        ("path tracing", path_tracing(network, rd)),
        ("dense", dense_solve(network, rd)),
        ("sparse", sparse_solve(network, rd)),
        (
            "matrix",
            matrix_solve(network, rd).map(|(moments, _)| moments),
        ),
    ];
    for (engine, result) in results {
        match result {
            Ok(moments) => panic!("{engine} accepted a bad network: {moments:?}"),
            Err(message) => assert!(
                message.contains(words),
                "{engine}: message '{message}' does not contain '{words}'"
            ),
        }
    }
}

fn ladder() -> Network {
    Network {
        root: 0,
        cap: vec![0.0, 10e-15, 10e-15],
        resistors: vec![(0, 1, 1e3), (1, 2, 1e3)],
        ..Default::default()
    }
}

/// A via cut, a 10 kohm li1 section or something between.
fn stiff_ohms(rng: &mut ChaCha8Rng) -> f64 {
    match rng.random_range(0..10) {
        0..=3 => 0.4,
        4..=6 => 10e3,
        _ => 10f64.powf(rng.random_range(0.0..4.0)),
    }
}

/// Capacitance from 0.01 fF to 100 fF, even in the logarithm.
fn stiff_farads(rng: &mut ChaCha8Rng) -> f64 {
    1e-17 * 10f64.powf(rng.random_range(0.0..4.0))
}

/// A random stiff tree of long runs and side branches, with its nodes shuffled.
fn random_tree(rng: &mut ChaCha8Rng, nodes: usize) -> Network {
    let mut label: Vec<usize> = (0..nodes).collect();
    for i in (1..nodes).rev() {
        label.swap(i, rng.random_range(0..=i));
    }
    let mut resistors = Vec::with_capacity(nodes.saturating_sub(1));
    for node in 1..nodes {
        let parent = if rng.random_bool(0.7) {
            node - 1
        } else {
            rng.random_range(0..node)
        };
        let (a, b) = if rng.random_bool(0.5) {
            (label[parent], label[node])
        } else {
            (label[node], label[parent])
        };
        resistors.push((a, b, stiff_ohms(rng)));
    }
    Network {
        root: label[0],
        cap: (0..nodes).map(|_| stiff_farads(rng)).collect(),
        resistors,
        ..Default::default()
    }
}

fn random_rd(rng: &mut ChaCha8Rng) -> Option<f64> {
    if rng.random_bool(0.5) {
        Some(100.0 * 10f64.powf(rng.random_range(0.0..2.0)))
    } else {
        None
    }
}

/// A chain of `sections` stiff resistors from the root.
fn line(rng: &mut ChaCha8Rng, sections: usize) -> Network {
    Network {
        root: 0,
        cap: (0..=sections).map(|_| stiff_farads(rng)).collect(),
        resistors: (0..sections)
            .map(|node| (node, node + 1, stiff_ohms(rng)))
            .collect(),
        ..Default::default()
    }
}

#[test]
fn worst_difference_is_symmetric_and_sees_every_position() {
    let base = Moments {
        m1: vec![-1.0, -2.0],
        m2: vec![3.0, 4.0],
        m3: vec![-5.0, -6.0],
    };
    let mut first = base.clone();
    first.m1[0] = -1.5;
    let mut last = base.clone();
    last.m3[1] = -7.5;
    assert_eq!(worst(&base, &base), 0.0);
    assert_eq!(worst(&base, &first), worst(&first, &base));
    assert!((worst(&base, &first) - 0.5 / 1.5).abs() < 1e-15);
    assert!((worst(&last, &base) - 1.5 / 7.5).abs() < 1e-15);
    assert!((worst(&base, &last) - 1.5 / 7.5).abs() < 1e-15);
}

#[test]
fn two_section_ladder_by_hand() {
    // Each section is 1 kohm and 10 fF, so 10 ps, and the root is the source
    let hand = [
        (0.0, 0.0, 0.0),
        (-20.0, 500.0, -13000.0),
        (-30.0, 800.0, -21000.0),
    ];
    expect_all(&ladder(), None, &hand);

    // Same ladder with the nodes numbered backwards and the resistors turned round
    let turned = Network {
        root: 2,
        cap: vec![10e-15, 10e-15, 0.0],
        resistors: vec![(1, 0, 1e3), (2, 1, 1e3)],
        ..Default::default()
    };
    let backwards: Vec<_> = hand.iter().rev().copied().collect();
    expect_all(&turned, None, &backwards);
}

#[test]
fn three_section_ladder_with_driver_by_hand() {
    // Source to root through rd = 1 kohm, then two more sections, each 10 fF at its far end.
    // In units of 10 ps the path resistances form R = [[1,1,1],[1,2,2],[1,2,3]], so
    // m1 = -R 1 = -(3, 5, 6), m2 = -R m1 = (14, 25, 31) and m3 = -R m2 = -(70, 126, 157).
    let mut network = ladder();
    network.cap[0] = 10e-15;
    let hand = [
        (-30.0, 1400.0, -70000.0),
        (-50.0, 2500.0, -126000.0),
        (-60.0, 3100.0, -157000.0),
    ];
    expect_all(&network, Some(1e3), &hand);
    let moments = path_tracing(&network, Some(1e3)).unwrap();
    assert!(moments.m1[0] < 0.0 && moments.m2[0] > 0.0 && moments.m3[0] < 0.0);
}

#[test]
fn single_pole_by_hand() {
    // 3.3 kohm and 7 fF make 23.1 ps
    let tau = 23.1;
    let hand = [(-tau, tau * tau, -tau * tau * tau)];

    println!("single pole: wire only");
    let wire = Network {
        root: 0,
        cap: vec![0.0, 7e-15],
        resistors: vec![(0, 1, 3.3e3)],
        ..Default::default()
    };
    let mut with_source = vec![(0.0, 0.0, 0.0)];
    with_source.extend_from_slice(&hand);
    expect_all(&wire, None, &with_source);

    println!("single pole: driver into a one-node net");
    let lone = Network {
        root: 0,
        cap: vec![7e-15],
        resistors: vec![],
        ..Default::default()
    };
    expect_all(&lone, Some(3.3e3), &hand);

    println!("single pole: two 6.6 kohm resistors in parallel");
    let parallel = Network {
        root: 0,
        cap: vec![0.0, 7e-15],
        resistors: vec![(0, 1, 6.6e3), (1, 0, 6.6e3)],
        ..Default::default()
    };
    let dense = dense_solve(&parallel, None).unwrap();
    let sparse = sparse_solve(&parallel, None).unwrap();
    expect("dense", &dense, &with_source, 1e-12);
    expect("sparse", &sparse, &with_source, 1e-12);
}

#[test]
fn lone_root_without_driver_has_zero_moments() {
    let lone = Network {
        root: 0,
        cap: vec![5e-15],
        resistors: vec![],
        ..Default::default()
    };
    expect_all(&lone, None, &[(0.0, 0.0, 0.0)]);
}

#[test]
fn path_tracing_matches_matrix_on_random_stiff_trees() {
    let mut rng = ChaCha8Rng::seed_from_u64(SEED);
    let mut largest: f64 = 0.0;
    for count in 1..=300 {
        let nodes = rng.random_range(2..=200);
        let network = random_tree(&mut rng, nodes);
        let rd = random_rd(&mut rng);
        let traced = path_tracing(&network, rd).unwrap();
        let dense = dense_solve(&network, rd).unwrap();
        let sparse = sparse_solve(&network, rd).unwrap();
        let difference = worst(&traced, &dense).max(worst(&traced, &sparse));
        assert!(
            difference <= 1e-9,
            "tree {count} ({nodes} nodes, rd {rd:?}): relative difference {difference:e}"
        );
        largest = largest.max(difference);
        if count % 100 == 0 {
            println!("random trees: {count} checked, worst relative difference {largest:.3e}");
        }
    }
}

#[test]
fn dense_matches_sparse_on_random_stiff_meshes() {
    let mut rng = ChaCha8Rng::seed_from_u64(SEED + 1);
    let mut largest: f64 = 0.0;
    for count in 1..=150 {
        let nodes = rng.random_range(3..=200);
        let mut network = random_tree(&mut rng, nodes);
        for _ in 0..rng.random_range(1..=nodes / 3 + 1) {
            let a = rng.random_range(0..nodes);
            let b = (a + rng.random_range(1..nodes)) % nodes;
            network.resistors.push((a, b, stiff_ohms(&mut rng)));
        }
        let rd = random_rd(&mut rng);
        assert!(
            path_tracing(&network, rd).is_err(),
            "mesh {count}: path tracing took a mesh"
        );
        let dense = dense_solve(&network, rd).unwrap();
        let sparse = sparse_solve(&network, rd).unwrap();
        let difference = worst(&dense, &sparse);
        assert!(
            difference <= 1e-9,
            "mesh {count} ({nodes} nodes, rd {rd:?}): relative difference {difference:e}"
        );
        largest = largest.max(difference);
        if count % 50 == 0 {
            println!("random meshes: {count} checked, worst relative difference {largest:.3e}");
        }
    }
}

#[test]
fn long_line_goes_sparse_and_matches() {
    let mut rng = ChaCha8Rng::seed_from_u64(SEED + 2);
    let network = line(&mut rng, 2500);
    let (sparse, engine) = matrix_solve(&network, None).unwrap();
    assert_eq!(engine, Engine::Sparse);
    let dense = dense_solve(&network, None).unwrap();
    let traced = path_tracing(&network, None).unwrap();
    let difference = worst(&sparse, &dense).max(worst(&sparse, &traced));
    println!("2500-section line: worst relative difference {difference:.3e}");
    assert!(difference <= 1e-9, "relative difference {difference:e}");
}

#[test]
fn grid_goes_sparse_and_matches_dense() {
    let mut rng = ChaCha8Rng::seed_from_u64(SEED + 3);
    let side = 50;
    let mut resistors = Vec::new();
    for row in 0..side {
        for column in 0..side {
            let node = row * side + column;
            if column + 1 < side {
                resistors.push((node, node + 1, stiff_ohms(&mut rng)));
            }
            if row + 1 < side {
                resistors.push((node, node + side, stiff_ohms(&mut rng)));
            }
        }
    }
    let network = Network {
        root: side * side / 2 + side / 2,
        cap: (0..side * side).map(|_| stiff_farads(&mut rng)).collect(),
        resistors,
        ..Default::default()
    };
    let (sparse, engine) = matrix_solve(&network, Some(500.0)).unwrap();
    assert_eq!(engine, Engine::Sparse);
    let dense = dense_solve(&network, Some(500.0)).unwrap();
    let difference = worst(&sparse, &dense);
    println!("50 x 50 grid: worst relative difference {difference:.3e}");
    assert!(difference <= 1e-9, "relative difference {difference:e}");
}

#[test]
fn engine_changes_just_past_the_dense_limit() {
    let mut rng = ChaCha8Rng::seed_from_u64(SEED + 4);
    let cases = [
        (
            "line of DENSE_LIMIT sections, no driver",
            DENSE_LIMIT,
            None,
            Engine::Dense,
        ),
        (
            "line of DENSE_LIMIT + 1 sections, no driver",
            DENSE_LIMIT + 1,
            None,
            Engine::Sparse,
        ),
        (
            "line of DENSE_LIMIT nodes with a driver",
            DENSE_LIMIT - 1,
            Some(1e3),
            Engine::Dense,
        ),
        (
            "line of DENSE_LIMIT + 1 nodes with a driver",
            DENSE_LIMIT,
            Some(1e3),
            Engine::Sparse,
        ),
    ];
    for (name, sections, rd, wanted) in cases {
        let network = line(&mut rng, sections);
        let (moments, engine) = matrix_solve(&network, rd).unwrap();
        let difference = worst(&moments, &path_tracing(&network, rd).unwrap());
        println!("{name}: {engine:?}, worst relative difference {difference:.3e}");
        assert_eq!(engine, wanted, "{name}");
        assert!(
            difference <= 1e-9,
            "{name}: relative difference {difference:e}"
        );
    }
}

#[test]
fn path_tracing_refuses_a_mesh() {
    let mut mesh = ladder();
    mesh.resistors.push((0, 2, 2e3));
    let message = path_tracing(&mesh, None).unwrap_err();
    assert!(message.contains("loop"), "{message}");
    assert!(message.contains("resistor"), "{message}");
    assert!(dense_solve(&mesh, None).is_ok());
    assert!(sparse_solve(&mesh, None).is_ok());

    let mut doubled = ladder();
    doubled.resistors.push((2, 1, 1e3));
    let message = path_tracing(&doubled, Some(100.0)).unwrap_err();
    assert!(message.contains("loop"), "{message}");
}

#[test]
fn disconnected_nodes_are_refused() {
    let mut network = ladder();
    network.cap.push(1e-15);
    refuse_all(&network, None, "node 3 is not connected");

    // A second piece with a resistor of its own
    network.cap.push(1e-15);
    network.resistors.push((3, 4, 100.0));
    refuse_all(&network, Some(100.0), "node 3 is not connected");
}

#[test]
fn bad_resistances_are_refused() {
    for ohms in [0.0, -1e3, f64::NAN, f64::INFINITY, 1e-320] {
        println!("resistance {ohms} ohms");
        let mut network = ladder();
        network.resistors[1].2 = ohms;
        refuse_all(&network, None, "resistor 1 (node 1 to node 2)");
    }
    for ohms in [0.0, -50.0, f64::NAN, f64::INFINITY] {
        println!("driver resistance {ohms} ohms");
        refuse_all(&ladder(), Some(ohms), "driver resistance");
    }
}

#[test]
fn bad_capacitances_are_refused() {
    for farads in [-1e-15, f64::NAN, f64::INFINITY] {
        println!("capacitance {farads} F");
        let mut network = ladder();
        network.cap[2] = farads;
        refuse_all(&network, None, "node 2 has capacitance");
    }
}

#[test]
fn garbled_networks_are_refused() {
    let mut network = ladder();
    network.resistors[1] = (1, 7, 1e3);
    refuse_all(&network, None, "resistor 1 joins node 1 to node 7");

    let mut network = ladder();
    network.resistors.push((2, 2, 1e3));
    refuse_all(&network, None, "resistor 2 joins node 2 to itself");

    let mut network = ladder();
    network.root = 3;
    refuse_all(&network, None, "root node 3 is out of range");

    let empty = Network {
        root: 0,
        cap: vec![],
        resistors: vec![],
        ..Default::default()
    };
    refuse_all(&empty, Some(100.0), "root node 0 is out of range");
}

#[test]
fn zero_capacitance_gives_zero_moments() {
    // No charge to move, so every moment is exactly zero rather than an error
    let mut network = ladder();
    network.cap = vec![0.0; 3];
    for rd in [None, Some(1e3)] {
        expect_all(&network, rd, &[(0.0, 0.0, 0.0); 3]);
    }
}

#[test]
fn overflowing_moments_are_refused() {
    // RC of 1e120 s puts m3 at 1e360, past the largest double
    let network = Network {
        root: 0,
        cap: vec![0.0, 1.0],
        resistors: vec![(0, 1, 1e120)],
        ..Default::default()
    };
    refuse_all(&network, None, "m3 at node 1 is -inf");
}

#[test]
fn matrix_engines_refuse_conductances_too_far_apart() {
    // 1e6 ohms then 2^-40 ohms: the sum of the two conductances at node 1 rounds to the
    // larger one, so G is singular in doubles while path tracing is unaffected
    let network = Network {
        root: 0,
        cap: vec![0.0, 1e-15, 1e-15],
        resistors: vec![(0, 1, 1e6), (1, 2, 2f64.powi(-40))],
        ..Default::default()
    };
    let traced = path_tracing(&network, None).unwrap();
    assert!(
        (traced.m1[2] / -2e-9 - 1.0).abs() < 1e-12,
        "m1 {:e}",
        traced.m1[2]
    );
    for (engine, result) in [
        ("dense", dense_solve(&network, None)),
        ("sparse", sparse_solve(&network, None)),
    ] {
        let message = result.expect_err(engine);
        println!("{engine}: {message}");
        assert!(
            message.contains("singular") || message.contains("failed"),
            "{engine}: {message}"
        );
    }
}

#[test]
fn elmore_alone_is_minus_m1_on_trees_and_meshes() {
    // Ladder by hand: 20 ps and 30 ps, and 10 ps more at each node behind 500 ohm
    let found = elmore(&ladder(), None).unwrap();
    assert_eq!(found[0], 0.0);
    assert!((found[1] / (20.0 * PS) - 1.0).abs() < 1e-12, "{found:?}");
    assert!((found[2] / (30.0 * PS) - 1.0).abs() < 1e-12, "{found:?}");
    let behind = elmore(&ladder(), Some(500.0)).unwrap();
    assert!((behind[0] / (10.0 * PS) - 1.0).abs() < 1e-12, "{behind:?}");
    assert!((behind[2] / (40.0 * PS) - 1.0).abs() < 1e-12, "{behind:?}");

    // Random trees against path tracing and meshes against the matrix solve
    let mut rng = ChaCha8Rng::seed_from_u64(SEED + 7);
    for count in 0..40 {
        let nodes = rng.random_range(3..=120);
        let mut network = random_tree(&mut rng, nodes);
        if count % 2 == 1 {
            network.resistors.push((0, nodes - 1, stiff_ohms(&mut rng)));
        }
        let rd = random_rd(&mut rng);
        let full = match count % 2 {
            0 => path_tracing(&network, rd).unwrap(),
            _ => matrix_solve(&network, rd).unwrap().0,
        };
        let alone = elmore(&network, rd).unwrap();
        for (node, (delay, m1)) in alone.iter().zip(&full.m1).enumerate() {
            assert!(
                (delay + m1).abs() <= 1e-12 * m1.abs(),
                "network {count}, node {node}: {delay:e} against {m1:e}"
            );
        }
    }
    println!("Elmore alone equals -m1 on the ladder, 20 random trees and 20 random meshes");

    // A broken network is refused as the full engines refuse it
    let mut broken = ladder();
    broken.resistors[1].2 = 0.0;
    assert!(elmore(&broken, None).is_err());
}

/// A ring of three sections from drv:Y, closed by resistor 24, with `*RES` ids that are not
/// the resistors' indices.
const RING: &str = "\
*SPEF \"IEEE 1481-1998\"
*DESIGN \"ring\"
*DATE \"\"
*VENDOR \"OLVA\"
*PROGRAM \"test\"
*VERSION \"0\"
*DESIGN_FLOW \"NETLIST_TYPE_VERILOG\"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET ring 3.0
*CONN
*I drv:Y O *D nokit
*I s1:A I *D nokit
*CAP
11 ring:1 1.0
12 ring:2 1.0
13 s1:A 1.0
*RES
21 drv:Y ring:1 100
22 ring:1 ring:2 100
23 ring:2 s1:A 100
24 s1:A ring:1 100
*END
";

/// The ring as read, with resistor 24 left out when `tree` is set.
fn ring(tree: bool) -> (olva::net::Net, Network) {
    let text = match tree {
        true => RING.replace("24 s1:A ring:1 100\n", ""),
        false => RING.to_string(),
    };
    let mut nets = olva::spef::read_str("ring.spef", &text).unwrap_or_else(|r| panic!("{r}"));
    let net = nets
        .remove(0)
        .unwrap_or_else(|refusals| panic!("{}", refusals[0]));
    let network = net.network(&vec![0.0; net.nodes.len()]);
    (net, network)
}

/// Whether a message names a node by its index, as in `node 2`.
fn names_an_index(message: &str) -> bool {
    message
        .match_indices("node ")
        .any(|(at, _)| message[at + 5..].starts_with(|c: char| c.is_ascii_digit()))
}

#[test]
fn path_tracing_names_the_spef_nodes_and_resistor_of_a_loop() {
    let (net, network) = ring(false);
    assert_eq!(net.nodes, ["drv:Y", "s1:A", "ring:1", "ring:2"]);
    let message = path_tracing(&network, None).unwrap_err();
    println!("ring by path tracing: {message}");
    assert!(
        message.contains("resistor 23 (node ring:2 to node s1:A) closes a loop"),
        "{message}"
    );
    assert!(!message.contains("resistor 2 "), "{message}");
    assert!(!names_an_index(&message), "{message}");
}

#[test]
fn capacitance_not_finite_names_the_spef_node() {
    for (tree, shape) in [(true, "tree"), (false, "ring")] {
        let (_, mut network) = ring(tree);
        network.cap[3] = f64::INFINITY;
        let message = match tree {
            true => path_tracing(&network, None).unwrap_err(),
            false => matrix_solve(&network, None).unwrap_err(),
        };
        println!("{shape} with an infinite capacitance: {message}");
        assert!(
            message.contains("node ring:2 has capacitance inf F"),
            "{message}"
        );
        assert!(!names_an_index(&message), "{message}");
    }
}

#[test]
fn moment_not_finite_names_the_spef_node() {
    // 1e200 F behind 100 ohm leaves m1 near 1e202 s, and m2 overflows
    for (tree, shape) in [(true, "tree"), (false, "ring")] {
        let (net, mut network) = ring(tree);
        network.cap[3] = 1e200;
        let mut results = vec![
            ("dense", dense_solve(&network, None)),
            ("sparse", sparse_solve(&network, None)),
        ];
        if tree {
            results.push(("path tracing", path_tracing(&network, None)));
        }
        for (engine, result) in results {
            let message = result.expect_err(engine);
            println!("{shape} by {engine}: {message}");
            let named = net
                .nodes
                .iter()
                .any(|name| message.contains(&format!("moment m2 at node {name} is ")));
            assert!(named, "{engine}: {message}");
            assert!(!names_an_index(&message), "{engine}: {message}");
        }
    }
}
