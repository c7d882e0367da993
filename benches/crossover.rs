// Dense and sparse crossover

use std::hint::black_box;
use std::process::ExitCode;
use std::time::{Duration, Instant};

use olva::moments::{dense_solve, sparse_solve, Engine};
use olva::net::Network;
use olva::transient::{self, Settings};
use rand::{RngExt, SeedableRng};
use rand_chacha::ChaCha8Rng;

const SEED: u64 = 0x5eed_0f0a_1a2b_3c4d;
const SIZES: [usize; 8] = [10, 20, 50, 100, 200, 500, 1000, 2000];
const SHAPES: [Shape; 3] = [Shape::Line, Shape::Tree, Shape::Mesh];
const DRIVER_OHMS: f64 = 1e3;

/// Samples of each timing, of which the fastest is kept.
const REPEATS: usize = 5;

/// A call longer than this is timed twice only, as it varies little against the gap between
/// the engines and a dense 2000-node solve takes about 4 s.
const LONG: Duration = Duration::from_secs(1);

/// Least length of one sample; small nets are called again and again to fill it.
const SAMPLE: Duration = Duration::from_millis(20);

/// Largest net of the transient sweep.
///
/// A transient run factors once for every step size it takes, and a dense run of 1000 nodes
/// takes 15 to 35 s, so the sweep stops at 500 nodes.
const TRANSIENT_LARGEST: usize = 500;

#[derive(Clone, Copy)]
enum Shape {
    Line,
    Tree,
    Mesh,
}

impl Shape {
    fn name(self) -> &'static str {
        match self {
            Shape::Line => "line",
            Shape::Tree => "tree",
            Shape::Mesh => "mesh",
        }
    }
}

/// A stiff mix of via cuts, li1 sections and wire in between.
fn random_ohms(rng: &mut ChaCha8Rng) -> f64 {
    match rng.random_range(0..10) {
        0..=3 => 0.4,
        4..=6 => 10e3,
        _ => 10f64.powf(rng.random_range(0.0..4.0)),
    }
}

/// A net of `nodes` nodes in the given shape, rooted at node 0 or, for a mesh, in its middle.
fn build(shape: Shape, nodes: usize, rng: &mut ChaCha8Rng) -> Network {
    let mut resistors = Vec::with_capacity(2 * nodes);
    let mut root = 0;
    match shape {
        Shape::Line => {
            for node in 1..nodes {
                resistors.push((node - 1, node, random_ohms(rng)));
            }
        }
        Shape::Tree => {
            for node in 1..nodes {
                let parent = if rng.random_bool(0.7) {
                    node - 1
                } else {
                    rng.random_range(0..node)
                };
                resistors.push((parent, node, random_ohms(rng)));
            }
        }
        Shape::Mesh => {
            // Lay the nodes out row by row, the last row possibly short
            let width = (nodes as f64).sqrt().ceil() as usize;
            for node in 0..nodes {
                if (node + 1) % width != 0 && node + 1 < nodes {
                    resistors.push((node, node + 1, random_ohms(rng)));
                }
                if node + width < nodes {
                    resistors.push((node, node + width, random_ohms(rng)));
                }
            }
            root = nodes / 2;
        }
    }
    Network {
        root,
        cap: (0..nodes)
            .map(|_| 1e-17 * 10f64.powf(rng.random_range(0.0..4.0)))
            .collect(),
        resistors,
        ..Default::default()
    }
}

/// Time of one call, the fastest over `REPEATS` samples, or over two for a long call.
fn best<T>(mut call: impl FnMut() -> Result<T, String>) -> Result<Duration, String> {
    // Count the calls that fill one sample
    let start = Instant::now();
    black_box(call()?);
    let once = start.elapsed().max(Duration::from_nanos(1));
    let count = (SAMPLE.as_secs_f64() / once.as_secs_f64()).ceil().max(1.0) as u32;

    // Keep the first long call as a sample
    let (mut fastest, samples) = if once > LONG {
        (once, 1)
    } else {
        (Duration::MAX, REPEATS)
    };
    for _ in 0..samples {
        let start = Instant::now();
        for _ in 0..count {
            black_box(call()?);
        }
        fastest = fastest.min(start.elapsed() / count);
    }
    Ok(fastest)
}

/// One row of a table: dense and sparse time of one net.
struct Row {
    shape: &'static str,
    nodes: usize,
    dense: Duration,
    sparse: Duration,
}

impl Row {
    fn ratio(&self) -> f64 {
        self.dense.as_secs_f64() / self.sparse.as_secs_f64()
    }

    fn print(&self) {
        println!(
            "{:<6} {:>6} {:>12.4} {:>12.4} {:>8.3}",
            self.shape,
            self.nodes,
            self.dense.as_secs_f64() * 1e3,
            self.sparse.as_secs_f64() * 1e3,
            self.ratio()
        );
    }
}

fn heading(title: &str) {
    println!();
    println!("{title}");
    println!(
        "{:<6} {:>6} {:>12} {:>12} {:>8}",
        "shape", "nodes", "dense (ms)", "sparse (ms)", "ratio"
    );
}

/// Moments of one net by each engine, which must agree.
fn time_moments(network: &Network) -> Result<(Duration, Duration), String> {
    let dense = dense_solve(network, Some(DRIVER_OHMS))?;
    let sparse = sparse_solve(network, Some(DRIVER_OHMS))?;
    let difference = dense.largest_difference(&sparse);
    if difference > 1e-9 {
        return Err(format!("dense and sparse moments differ by {difference:e}"));
    }
    Ok((
        best(|| dense_solve(network, Some(DRIVER_OHMS)))?,
        best(|| sparse_solve(network, Some(DRIVER_OHMS)))?,
    ))
}

/// One transient run of one net by each engine.
fn time_transient(network: &Network) -> Result<(Duration, Duration), String> {
    let run = |engine| {
        let mut settings = Settings::until(0.0);
        settings.engine = Some(engine);
        transient::step_response(network, Some(DRIVER_OHMS), settings)
    };
    Ok((best(|| run(Engine::Dense))?, best(|| run(Engine::Sparse))?))
}

/// Smallest size from which sparse wins at every larger size of the shape, if any.
fn shape_crossover(rows: &[Row], shape: &str) -> Option<usize> {
    let mut crossover = None;
    for row in rows.iter().filter(|row| row.shape == shape) {
        if row.ratio() > 1.0 {
            crossover.get_or_insert(row.nodes);
        } else {
            crossover = None;
        }
    }
    crossover
}

/// Print one line per shape and return the smallest crossover of the table.
fn crossovers(title: &str, rows: &[Row]) -> usize {
    let largest = rows.iter().map(|row| row.nodes).max().unwrap_or(0);
    let mut smallest = usize::MAX;
    for shape in SHAPES {
        match shape_crossover(rows, shape.name()) {
            Some(nodes) => {
                println!(
                    "{title} {}: sparse wins from {nodes} nodes on",
                    shape.name()
                );
                smallest = smallest.min(nodes);
            }
            None => println!(
                "{title} {}: dense still wins at {largest} nodes",
                shape.name()
            ),
        }
    }
    smallest
}

fn sweep(
    title: &str,
    largest: usize,
    time: fn(&Network) -> Result<(Duration, Duration), String>,
) -> Result<Vec<Row>, String> {
    heading(title);
    let mut rows = Vec::new();
    for shape in SHAPES {
        let mut rng = ChaCha8Rng::seed_from_u64(SEED);
        for nodes in SIZES.into_iter().filter(|&nodes| nodes <= largest) {
            let network = build(shape, nodes, &mut rng);
            let (dense, sparse) = time(&network)
                .map_err(|error| format!("{title} {} of {nodes} nodes: {error}", shape.name()))?;
            let row = Row {
                shape: shape.name(),
                nodes,
                dense,
                sparse,
            };
            row.print();
            rows.push(row);
        }
    }
    Ok(rows)
}

fn bench() -> Result<(), String> {
    let started = Instant::now();
    let largest = SIZES[SIZES.len() - 1];

    // Time the moments and one transient run by each engine
    let moments = sweep("moments", largest, time_moments)?;
    let runs = sweep("transient", TRANSIENT_LARGEST, time_transient)?;

    // Pick the limit from both tables
    println!();
    let from_moments = crossovers("moments", &moments);
    let from_runs = crossovers("transient", &runs);

    // Take the smallest crossover, so that dense LU is kept only below the size where it is
    // faster on every shape. A small net handed to sparse loses microseconds, while a large
    // net left to dense loses seconds.
    let crossover = from_moments.min(from_runs).min(largest);
    println!("bench_seconds = {:.1}", started.elapsed().as_secs_f64());
    println!("crossover = {crossover}");
    Ok(())
}

fn main() -> ExitCode {
    match bench() {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("crossover bench: {error}");
            ExitCode::FAILURE
        }
    }
}
