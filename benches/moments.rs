// Moment engine throughput

use std::process::ExitCode;
use std::time::{Duration, Instant};

use olva::moments::{matrix_solve, path_tracing, Engine, DENSE_LIMIT};
use olva::net::Network;
use rand::{RngExt, SeedableRng};
use rand_chacha::ChaCha8Rng;

const SEED: u64 = 0x5eed_0f0a_1a2b_3c4d;
const NETS: usize = 100;
const LARGEST: usize = 4000;

/// A random stiff tree: runs of via cuts and li1 sections with side branches.
fn random_net(rng: &mut ChaCha8Rng, nodes: usize) -> Network {
    let mut resistors = Vec::with_capacity(nodes - 1);
    for node in 1..nodes {
        let parent = if rng.random_bool(0.7) {
            node - 1
        } else {
            rng.random_range(0..node)
        };
        let ohms = match rng.random_range(0..10) {
            0..=3 => 0.4,
            4..=6 => 10e3,
            _ => 10f64.powf(rng.random_range(0.0..4.0)),
        };
        resistors.push((parent, node, ohms));
    }
    Network {
        root: 0,
        cap: (0..nodes)
            .map(|_| 1e-17 * 10f64.powf(rng.random_range(0.0..4.0)))
            .collect(),
        resistors,
        ..Default::default()
    }
}

/// Net size: mostly tens to hundreds of nodes, with one net in ten up to `LARGEST`.
fn random_size(rng: &mut ChaCha8Rng) -> usize {
    let (low, high) = if rng.random_bool(0.9) {
        (20.0f64, 300.0f64)
    } else {
        (300.0, LARGEST as f64)
    };
    (low * (high / low).powf(rng.random_range(0.0..1.0))).round() as usize
}

/// Peak resident size of this process in MB, from VmHWM.
fn peak_rss_mb() -> Result<f64, String> {
    let status = std::fs::read_to_string("/proc/self/status")
        .map_err(|error| format!("cannot read /proc/self/status: {error}"))?;
    let line = status
        .lines()
        .find(|line| line.starts_with("VmHWM:"))
        .ok_or("/proc/self/status has no VmHWM line")?;
    let kilobytes: f64 = line
        .split_whitespace()
        .nth(1)
        .and_then(|word| word.parse().ok())
        .ok_or_else(|| format!("cannot read the size in '{line}'"))?;
    Ok(kilobytes / 1024.0)
}

#[derive(Default)]
struct Tally {
    nets: usize,
    nodes: usize,
    dense: usize,
    sparse: usize,
    path_time: Duration,
    matrix_time: Duration,
    worst: f64,
}

impl Tally {
    fn run(&mut self, network: &Network, rd: Option<f64>) -> Result<(), String> {
        let start = Instant::now();
        let traced = path_tracing(network, rd)?;
        self.path_time += start.elapsed();

        let start = Instant::now();
        let (solved, engine) = matrix_solve(network, rd)?;
        self.matrix_time += start.elapsed();

        match engine {
            Engine::Dense => self.dense += 1,
            Engine::Sparse => self.sparse += 1,
            Engine::PathTracing => return Err("matrix solve reported path tracing".into()),
        }
        self.nets += 1;
        self.nodes += network.node_count();
        self.worst = self.worst.max(traced.largest_difference(&solved));
        Ok(())
    }
}

fn bench() -> Result<(), String> {
    let mut rng = ChaCha8Rng::seed_from_u64(SEED);
    let mut tally = Tally::default();
    let mut peak_at_n = 0.0;
    let started = Instant::now();

    for index in 0..4 * NETS {
        // Open each phase with the largest dense system and the largest net
        let (nodes, rd) = match index % NETS {
            0 => (DENSE_LIMIT, Some(1e3)),
            1 => (LARGEST, None),
            _ => {
                let rd = rng
                    .random_bool(0.5)
                    .then(|| 100.0 * 10f64.powf(rng.random_range(0.0..2.0)));
                (random_size(&mut rng), rd)
            }
        };
        let network = random_net(&mut rng, nodes);
        tally
            .run(&network, rd)
            .map_err(|error| format!("net {index} ({nodes} nodes): {error}"))?;

        if (index + 1) % 50 == 0 {
            println!(
                "progress: {} nets, {} nodes, {:.1} s",
                tally.nets,
                tally.nodes,
                started.elapsed().as_secs_f64()
            );
        }
        if index + 1 == NETS {
            peak_at_n = peak_rss_mb()?;
            println!("progress: peak resident size after {NETS} nets is {peak_at_n:.1} MB");
        }
    }
    let peak_at_4n = peak_rss_mb()?;

    let path_seconds = tally.path_time.as_secs_f64();
    let matrix_seconds = tally.matrix_time.as_secs_f64();
    if path_seconds <= 0.0 || matrix_seconds <= 0.0 || peak_at_n <= 0.0 {
        return Err("a timer or the resident size read zero".into());
    }
    println!("nets = {}", tally.nets);
    println!("nodes = {}", tally.nodes);
    println!("dense_nets = {}", tally.dense);
    println!("sparse_nets = {}", tally.sparse);
    println!(
        "path_tracing_nodes_per_s = {:.4e}",
        tally.nodes as f64 / path_seconds
    );
    println!(
        "matrix_solve_nodes_per_s = {:.4e}",
        tally.nodes as f64 / matrix_seconds
    );
    println!(
        "matrix_over_path_time_ratio = {:.1}",
        matrix_seconds / path_seconds
    );
    println!("worst_relative_difference = {:.3e}", tally.worst);
    println!("peak_rss_mb_at_N = {peak_at_n:.1}");
    println!("peak_rss_mb_at_4N = {peak_at_4n:.1}");
    println!("peak_rss_ratio = {:.3}", peak_at_4n / peak_at_n);
    println!("bench_seconds = {:.1}", started.elapsed().as_secs_f64());

    // Refuse figures that would hide a fault
    if tally.worst > 1e-9 {
        return Err(format!(
            "path tracing and matrix solve differ by {:e}",
            tally.worst
        ));
    }
    Ok(())
}

fn main() -> ExitCode {
    match bench() {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("moments bench: {error}");
            ExitCode::FAILURE
        }
    }
}
