// Named and random net families

use rand::{RngExt, SeedableRng};
use rand_chacha::ChaCha8Rng;

use super::lef::Technology;
use super::route::{sections, Level, Name, Net, DRIVER, LI1, MET1, MET2, MET3};

/// One generated case: a net and where its files go.
#[derive(Clone, Debug)]
pub struct Case<'t> {
    pub name: String,
    pub family: &'static str,
    /// Folder under the cases folder: `nets` or `random`
    pub folder: &'static str,
    pub net: Net<'t>,
}

impl Case<'_> {
    pub fn mesh(&self) -> bool {
        !self.net.is_tree()
    }
}

/// Random nets per seed: trees and meshes each.
pub const RANDOM_COUNTS: [(u64, usize); 2] = [(1, 200), (2, 100)];

/// Every case, named families first.
pub fn all(technology: &Technology) -> Vec<Case<'_>> {
    let mut cases = named(technology);
    for (seed, count) in RANDOM_COUNTS {
        cases.extend(random(technology, seed, false, count));
        cases.extend(random(technology, seed, true, count));
    }
    cases
}

pub fn named(technology: &Technology) -> Vec<Case<'_>> {
    let mut cases = Vec::new();
    let mut add = |name: &str, family: &'static str, build: &dyn Fn(&mut Net)| {
        let mut net = Net::new(name, technology);
        build(&mut net);
        cases.push(Case {
            name: name.to_string(),
            family,
            folder: "nets",
            net,
        });
    };

    add("single_pole", "single_pole", &single_pole);
    add("line_li1", "line", &|net| {
        let sink = net.sink();
        net.segment(DRIVER, Some(sink), 200.0);
    });
    add("line_met1", "line", &|net| {
        let end = net.route(DRIVER, MET1, 1000.0);
        net.drop_to_sink(end);
    });
    add("fork_li1", "fork", &|net| fork(net, LI1));
    add("fork_met1", "fork", &|net| fork(net, MET1));
    add("fork_met2", "fork", &|net| fork(net, MET2));
    add("bus50", "bus", &bus50);
    add("clock188", "clock", &clock188);
    add("ladder_met1", "ladder", &|net| ladder(net, MET1));
    add("ladder_m1m2", "ladder", &|net| ladder(net, MET2));
    add("grid_m1m2", "grid", &grid_m1m2);
    add("ring_met1", "ring", &|net| ring(net, MET1));
    add("ring_m1m2", "ring", &|net| ring(net, MET2));
    add("layers_m1m3", "layers", &layers_m1m3);
    add("layers_fanout", "layers", &layers_fanout);
    cases
}

/// An L section, so the net has a single pole.
fn single_pole(net: &mut Net) {
    let sink = net.sink();
    net.l_section(DRIVER, sink, 10.0);
}

fn fork(net: &mut Net, level: Level) {
    let trunk = net.route(DRIVER, level, 20.0);
    net.route_to_sink(trunk, level, 10.0);
    net.route_to_sink(trunk, level, 200.0);
}

/// A 1 mm met2 trunk tapped every 20 um, each tap dropping to a met1 branch.
fn bus50(net: &mut Net) {
    let branches = [4.0, 12.0, 30.0, 75.0, 150.0];
    let mut at = net.climb(DRIVER, MET2);
    for tap in 0..50 {
        at = net.segment(at, None, 20.0);
        let branch = net.climb(at, MET1);
        net.route_to_sink(branch, MET1, branches[tap % branches.len()]);
    }
}

/// An H of met3 and met2 to four identical quadrants of 47 leaves each.
fn clock188(net: &mut Net) {
    let root = net.climb(DRIVER, MET3);
    for _arm in 0..2 {
        let end = net.segment(root, None, 100.0);
        let vertical = net.climb(end, MET2);
        for _half in 0..2 {
            let quadrant = net.segment(vertical, None, 100.0);
            clock_quadrant(net, quadrant);
        }
    }
}

/// A 60 um met2 trunk with four met1 spines of 12, 12, 12 and 11 leaves at 4 um pitch, each
/// leaf a 2 um li1 stub below an mcon.
fn clock_quadrant(net: &mut Net, quadrant: usize) {
    let mut at = quadrant;
    for spine in 0..4 {
        at = net.segment(at, None, 15.0);
        let leaves = if spine == 3 { 11 } else { 12 };
        let mut tap = net.climb(at, MET1);
        for _leaf in 0..leaves {
            tap = net.segment(tap, None, 4.0);
            net.route_to_sink(tap, LI1, 2.0);
        }
    }
}

/// Two 100 um met1 rails joined by 10 um rungs every 20 um; sinks at both far ends and the
/// middle of the second rail.
fn ladder(net: &mut Net, rung: Level) {
    let mut near = net.climb(DRIVER, MET1);
    let mut far = net.node(MET1);
    net.route_to(near, far, rung, 10.0);
    let mut middle = far;
    for step in 1..=5 {
        near = net.segment(near, None, 20.0);
        far = net.segment(far, None, 20.0);
        net.route_to(near, far, rung, 10.0);
        if step == 2 {
            middle = far;
        }
    }
    net.drop_to_sink(near);
    net.drop_to_sink(far);
    net.drop_to_sink(middle);
}

/// A 6 x 6 grid at 20 um pitch, met1 rows and met2 columns with a via at every crossing.
fn grid_m1m2(net: &mut Net) {
    const SIZE: usize = 6;
    let mut rows = vec![vec![0; SIZE]; SIZE];
    let mut columns = vec![vec![0; SIZE]; SIZE];
    for (y, row) in rows.iter_mut().enumerate() {
        for (x, node) in row.iter_mut().enumerate() {
            *node = if x == 0 && y == 0 {
                net.climb(DRIVER, MET1)
            } else {
                net.node(MET1)
            };
        }
    }
    for y in 0..SIZE {
        for x in 0..SIZE {
            columns[y][x] = net.node(MET2);
            net.join(rows[y][x], columns[y][x]);
        }
    }

    // Rows, with the centre sink hung 10 um in li1 from the middle of the row at y = 40 um
    let mut centre = None;
    for y in 0..SIZE {
        for x in 0..SIZE - 1 {
            if y == 2 && x == 2 {
                let middle = net.segment(rows[y][x], None, 10.0);
                net.segment(middle, Some(rows[y][x + 1]), 10.0);
                centre = Some(middle);
            } else {
                net.segment(rows[y][x], Some(rows[y][x + 1]), 20.0);
            }
        }
    }
    for x in 0..SIZE {
        for y in 0..SIZE - 1 {
            net.segment(columns[y][x], Some(columns[y + 1][x]), 20.0);
        }
    }

    net.drop_to_sink(rows[0][SIZE - 1]);
    net.drop_to_sink(rows[SIZE - 1][0]);
    net.drop_to_sink(rows[SIZE - 1][SIZE - 1]);
    net.route_to_sink(centre.expect("centre row"), LI1, 10.0);
}

/// A 100 um square ring of met1 with its two vertical sides on `vertical`.
fn ring(net: &mut Net, vertical: Level) {
    let start = net.climb(DRIVER, MET1);
    let first = net.segment(start, None, 100.0);
    let second = net.node(MET1);
    net.route_to(first, second, vertical, 100.0);
    let third = net.segment(second, None, 100.0);
    net.route_to(third, start, vertical, 100.0);
    for corner in [first, second, third] {
        net.drop_to_sink(corner);
    }
}

fn layers_m1m3(net: &mut Net) {
    let mut at = DRIVER;
    for (level, length) in [
        (MET1, 50.0),
        (MET2, 50.0),
        (MET3, 200.0),
        (MET2, 50.0),
        (MET1, 50.0),
    ] {
        at = net.route(at, level, length);
    }
    net.drop_to_sink(at);
}

/// A 300 um met3 trunk tapped every 100 um by branches on met2 and met1.
fn layers_fanout(net: &mut Net) {
    let mut at = net.climb(DRIVER, MET3);
    let branches: [&[(Level, f64)]; 3] = [
        &[(MET2, 60.0), (MET1, 40.0)],
        &[(MET2, 120.0)],
        &[(MET1, 80.0), (MET2, 30.0)],
    ];
    for taps in branches {
        at = net.segment(at, None, 100.0);
        for &(level, length) in taps {
            net.route_to_sink(at, level, length);
        }
    }
}

/// Shortest and longest random segment (um), and the longest on li1.
pub const SHORTEST: f64 = 2.0;
pub const LONGEST: f64 = 150.0;
pub const LONGEST_LI1: f64 = 60.0;

/// Random lengths are rounded so that each pi section is a whole number of 0.01 um, which
/// keeps the sidecar's lengths short and exact.
const GRID: f64 = 100.0;

/// Section length and count of a log-uniform random segment on `level`.
fn random_segment(rng: &mut ChaCha8Rng, level: Level) -> (f64, usize) {
    let longest = if level == LI1 { LONGEST_LI1 } else { LONGEST };
    let length = rng
        .random_range(SHORTEST.ln()..=longest.ln())
        .exp()
        .clamp(SHORTEST, longest);
    let count = sections(length);
    let hundredths = (length / count as f64 * GRID).round().max(1.0);
    (hundredths / GRID, count)
}

/// Nodes that a new route may start from: all but the sink pins.
fn branch_points(net: &Net) -> Vec<usize> {
    (0..net.nodes.len())
        .filter(|&node| !matches!(net.nodes[node].name, Name::Sink(_)))
        .collect()
}

fn random_tree<'t>(name: &str, technology: &'t Technology, rng: &mut ChaCha8Rng) -> Net<'t> {
    let mut net = Net::new(name, technology);
    let sinks = rng.random_range(1..=6);
    for sink in 0..sinks {
        let mut at = if sink == 0 {
            DRIVER
        } else {
            let points = branch_points(&net);
            points[rng.random_range(0..points.len())]
        };
        let segments = rng.random_range(1..=3);
        let mut level = rng.random_range(LI1..=MET3);
        for segment in 0..segments {
            // Keep the route's layer half the time, as a router mostly does
            if segment > 0 && rng.random_bool(0.5) {
                level = rng.random_range(LI1..=MET3);
            }
            let (piece, count) = random_segment(rng, level);
            if segment + 1 == segments {
                let pin = net.sink();
                net.route_sections_to(at, pin, level, piece, count);
            } else {
                at = net.route_sections(at, level, piece, count);
            }
        }
    }
    net
}

/// Internal nodes, where the extra segments of a mesh may end.
fn wire_nodes(net: &Net) -> Vec<usize> {
    (0..net.nodes.len())
        .filter(|&node| matches!(net.nodes[node].name, Name::Internal(_)))
        .collect()
}

/// A random tree with 1 to 4 extra segments between internal nodes that no resistor joins yet.
fn random_mesh<'t>(name: &str, technology: &'t Technology, rng: &mut ChaCha8Rng) -> Net<'t> {
    // Draw again below five internal nodes, because four extra segments could otherwise leave
    // no pair to join
    let mut net = random_tree(name, technology, rng);
    while wire_nodes(&net).len() < 5 {
        net = random_tree(name, technology, rng);
    }

    let extras = rng.random_range(1..=4);
    for _ in 0..extras {
        let candidates = wire_nodes(&net);
        let (a, b) = loop {
            let a = candidates[rng.random_range(0..candidates.len())];
            let b = candidates[rng.random_range(0..candidates.len())];
            if a != b && !net.adjacent(a, b) {
                break (a, b);
            }
        };
        let level = rng.random_range(LI1..=MET3);
        let (piece, count) = random_segment(rng, level);
        net.route_sections_to(a, b, level, piece, count);
    }
    net
}

/// Random trees or meshes of one seed, each kind from its own ChaCha8 stream.
pub fn random(technology: &Technology, seed: u64, mesh: bool, count: usize) -> Vec<Case<'_>> {
    let mut rng = ChaCha8Rng::seed_from_u64(seed);
    rng.set_stream(u64::from(mesh));
    let (kind, family) = if mesh {
        ("mesh", "random_mesh")
    } else {
        ("tree", "random_tree")
    };
    (1..=count)
        .map(|index| {
            let name = format!("random_{kind}_s{seed}_{index:03}");
            let net = if mesh {
                random_mesh(&name, technology, &mut rng)
            } else {
                random_tree(&name, technology, &mut rng)
            };
            Case {
                name,
                family,
                folder: "random",
                net,
            }
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cases::route::Shape;
    use crate::kit::Kit;

    fn technology() -> Technology {
        Technology::read(&Kit::from_env().expect("kit").tech_lef()).expect("technology LEF")
    }

    #[test]
    fn single_pole_is_one_resistor_and_one_capacitor_on_the_sink() {
        let technology = technology();
        let cases = named(&technology);
        let case = cases.iter().find(|c| c.name == "single_pole").unwrap();
        let net = &case.net;
        assert_eq!(net.resistors.len(), 1);
        assert_eq!(net.capacitors.len(), 1);
        assert_eq!(net.nodes.len(), 2);
        let capacitor = &net.capacitors[0];
        assert_eq!(net.nodes[capacitor.node].name, Name::Sink(1));
        assert_eq!(net.node_name(capacitor.node), "s1:A");

        // 12.8 ohm per square over 10 / 0.17 squares; the whole 10 um of li1 on the sink
        assert!((net.resistors[0].ohms - 752.941176470588).abs() < 1e-9);
        let femtofarads = 10.0 * (0.17 * 36.9866e-6 + 2.0 * 40.697e-6) * 1e3;
        assert!((capacitor.femtofarads - femtofarads).abs() < 1e-12);
        assert!((capacitor.femtofarads - 0.87681722).abs() < 1e-12);
    }

    #[test]
    fn named_families_have_their_sinks_and_shapes() {
        let technology = technology();
        let cases = named(&technology);
        let expect = [
            ("single_pole", 1, false),
            ("line_li1", 1, false),
            ("line_met1", 1, false),
            ("fork_li1", 2, false),
            ("fork_met1", 2, false),
            ("fork_met2", 2, false),
            ("bus50", 50, false),
            ("clock188", 188, false),
            ("ladder_met1", 3, true),
            ("ladder_m1m2", 3, true),
            ("grid_m1m2", 4, true),
            ("ring_met1", 3, true),
            ("ring_m1m2", 3, true),
            ("layers_m1m3", 1, false),
            ("layers_fanout", 5, false),
        ];
        assert_eq!(cases.len(), expect.len());
        for (case, (name, sinks, mesh)) in cases.iter().zip(expect) {
            eprintln!(
                "{}: {} nodes, {} sinks",
                case.name,
                case.net.nodes.len(),
                case.net.sink_count()
            );
            assert_eq!(case.name, name);
            assert_eq!(case.net.sink_count(), sinks, "{name}");
            assert_eq!(case.mesh(), mesh, "{name}");
        }

        // line_li1 is 200 um in 20 sections, line_met1 1 mm in 100 with an mcon at each end
        let line = &cases[1].net;
        assert_eq!(line.resistors.len(), 20);
        let line = &cases[2].net;
        let cuts = line
            .resistors
            .iter()
            .filter(|r| r.shape == Shape::Cut { cuts: 1 })
            .count();
        assert_eq!((line.resistors.len(), cuts), (102, 2));
    }

    #[test]
    fn random_segments_stay_within_their_lengths() {
        let mut rng = ChaCha8Rng::seed_from_u64(7);
        let (mut shortest, mut longest, mut longest_li1) = (f64::MAX, 0.0_f64, 0.0_f64);
        for draw in 0..20000 {
            let level = draw % 4;
            let (piece, count) = random_segment(&mut rng, level);
            let length = piece * count as f64;
            assert!(piece > 0.0 && piece <= 10.0, "{piece}");
            assert!(
                ((piece * GRID).round() - piece * GRID).abs() < 1e-9,
                "{piece}"
            );
            shortest = shortest.min(length);
            longest = longest.max(length);
            if level == LI1 {
                longest_li1 = longest_li1.max(length);
            }
        }
        eprintln!("random segments: {shortest} um to {longest} um, li1 up to {longest_li1} um");
        assert!((SHORTEST..2.1).contains(&shortest));
        assert!(longest <= LONGEST + 1e-9 && longest > 0.8 * LONGEST);
        assert!(longest_li1 <= LONGEST_LI1 + 1e-9 && longest_li1 > 0.8 * LONGEST_LI1);
    }

    #[test]
    fn random_nets_keep_their_limits() {
        let technology = technology();
        for mesh in [false, true] {
            let cases = random(&technology, 1, mesh, 200);
            for case in &cases {
                let net = &case.net;
                assert!((1..=6).contains(&net.sink_count()), "{}", case.name);
                assert_eq!(case.mesh(), mesh, "{}", case.name);
                for resistor in &net.resistors {
                    if let Shape::Wire { length, .. } = resistor.shape {
                        assert!(length > 0.0 && length <= 10.0, "{}", case.name);
                    }
                }
            }
            let sinks: Vec<usize> = cases.iter().map(|c| c.net.sink_count()).collect();
            assert!(sinks.contains(&1) && sinks.contains(&6));
        }
    }

    /// Resistance from the driver to each node of a tree.
    fn path_ohms(net: &Net) -> Vec<f64> {
        let mut ohms = vec![f64::NAN; net.nodes.len()];
        ohms[DRIVER] = 0.0;
        let mut stack = vec![DRIVER];
        while let Some(node) = stack.pop() {
            for resistor in &net.resistors {
                let next = match (resistor.a == node, resistor.b == node) {
                    (true, _) => resistor.b,
                    (_, true) => resistor.a,
                    _ => continue,
                };
                if ohms[next].is_nan() {
                    ohms[next] = ohms[node] + resistor.ohms;
                    stack.push(next);
                }
            }
        }
        ohms
    }

    #[test]
    fn random_trees_hold_resistive_and_capacitive_routes() {
        let technology = technology();
        let mut resistive = 0;
        let mut capacitive = 0;
        let (mut least, mut most) = (f64::MAX, 0.0_f64);
        for case in random(&technology, 1, false, 200) {
            let net = &case.net;
            let ohms = path_ohms(net);
            let farthest = (0..net.nodes.len())
                .filter(|&node| matches!(net.nodes[node].name, Name::Sink(_)))
                .map(|node| ohms[node])
                .fold(0.0, f64::max);
            let femtofarads = net.total_femtofarads();
            least = least.min(farthest);
            most = most.max(farthest);

            // Resistive: a sink over 5 kohm of wire away; capacitive: over 20 fF within 500 ohm
            if farthest > 5e3 {
                resistive += 1;
            }
            if femtofarads > 20.0 && farthest < 500.0 {
                capacitive += 1;
            }
        }
        eprintln!(
            "seed 1 trees: {resistive} with over 5 kohm to a sink, {capacitive} with over \
             20 fF and under 500 ohm; farthest sink {least:.1} to {most:.1} ohm"
        );
        assert!(resistive >= 10 && capacitive >= 10);
    }

    #[test]
    fn case_names_are_unique() {
        let technology = technology();
        let cases = all(&technology);
        let names: std::collections::HashSet<&str> =
            cases.iter().map(|case| case.name.as_str()).collect();
        assert_eq!(cases.len(), 15 + 2 * (200 + 100));
        assert_eq!(names.len(), cases.len());
        assert!(names.contains("random_tree_s1_200") && names.contains("random_mesh_s2_100"));
        assert!(!names.contains("random_tree_s2_101"));
    }

    #[test]
    fn random_nets_repeat_for_a_seed_and_differ_between_seeds() {
        let technology = technology();
        let first = random(&technology, 1, false, 5);
        let again = random(&technology, 1, false, 5);
        let other = random(&technology, 2, false, 5);
        let meshes = random(&technology, 1, true, 5);
        let shape = |cases: &[Case]| -> Vec<(usize, usize)> {
            cases
                .iter()
                .map(|c| (c.net.nodes.len(), c.net.resistors.len()))
                .collect()
        };
        assert_eq!(shape(&first), shape(&again));
        assert_ne!(shape(&first), shape(&other));
        assert_ne!(shape(&first), shape(&meshes));
    }
}
