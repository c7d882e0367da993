// ngspice worker pool

use std::path::PathBuf;
use std::process::Command;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;
use std::time::Instant;

use indicatif::{ProgressBar, ProgressStyle};

/// One ngspice batch run in a folder of its own.
pub struct Job {
    pub dir: PathBuf,
    pub deck: String,
    pub label: String,
    /// Variables added to ngspice's environment
    pub env: Vec<(String, String)>,
}

/// The `.spiceinit` of every run: one thread and a fixed seed, so runs share the cores evenly.
pub const SPICEINIT: &str = "\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set rndseed=1
";

/// Run one job and return its log.
pub fn run(job: &Job) -> Result<String, String> {
    std::fs::create_dir_all(&job.dir).map_err(|e| format!("{}: {e}", job.dir.display()))?;
    std::fs::write(job.dir.join(".spiceinit"), SPICEINIT)
        .map_err(|e| format!("{}: {e}", job.label))?;
    std::fs::write(job.dir.join("deck.sp"), &job.deck)
        .map_err(|e| format!("{}: {e}", job.label))?;
    let output = Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .envs(job.env.iter().map(|(name, value)| (name, value)))
        .current_dir(&job.dir)
        .output()
        .map_err(|e| format!("{}: cannot start ngspice: {e}", job.label))?;
    let mut log = String::from_utf8_lossy(&output.stdout).into_owned();
    log.push_str(&String::from_utf8_lossy(&output.stderr));
    std::fs::write(job.dir.join("run.log"), &log).map_err(|e| format!("{}: {e}", job.label))?;
    if !output.status.success() {
        return Err(format!(
            "{}: ngspice exited with {} (log in {})",
            job.label,
            output.status,
            job.dir.display()
        ));
    }
    Ok(log)
}

/// Run every job on `workers` threads; results come back in job order.
///
/// Each finished run prints its count out of the runs planned and the time it took. On a
/// terminal a bar shows the same count.
pub fn run_all(jobs: &[Job], workers: usize) -> Vec<Result<String, String>> {
    let next = AtomicUsize::new(0);
    let done = AtomicUsize::new(0);
    let results: Vec<Mutex<Option<Result<String, String>>>> =
        jobs.iter().map(|_| Mutex::new(None)).collect();
    let bar = ProgressBar::new(jobs.len() as u64);
    if let Ok(style) = ProgressStyle::with_template("{bar:40} {pos}/{len} ngspice runs, {elapsed}")
    {
        bar.set_style(style);
    }
    let start = Instant::now();
    std::thread::scope(|scope| {
        for _ in 0..workers.max(1).min(jobs.len().max(1)) {
            scope.spawn(|| loop {
                let index = next.fetch_add(1, Ordering::SeqCst);
                let Some(job) = jobs.get(index) else { break };
                let began = Instant::now();
                let result = run(job);
                let count = done.fetch_add(1, Ordering::SeqCst) + 1;
                let outcome = if result.is_ok() { "" } else { ", failed" };
                bar.suspend(|| {
                    eprintln!(
                        "olva: ngspice run {count}/{} {}: {:.1} s{outcome}",
                        jobs.len(),
                        job.label,
                        began.elapsed().as_secs_f64()
                    )
                });
                bar.inc(1);
                *results[index].lock().unwrap() = Some(result);
            });
        }
    });
    bar.finish_and_clear();
    if !jobs.is_empty() {
        eprintln!(
            "olva: {} ngspice runs on {} workers in {:.1} s",
            jobs.len(),
            workers.max(1).min(jobs.len()),
            start.elapsed().as_secs_f64()
        );
    }
    results
        .into_iter()
        .map(|slot| {
            slot.into_inner()
                .unwrap()
                .unwrap_or_else(|| Err("job never ran".to_string()))
        })
        .collect()
}

/// Worker count: OLVA_JOBS when set, else the machine's cores.
pub fn workers() -> usize {
    std::env::var("OLVA_JOBS")
        .ok()
        .and_then(|v| v.parse().ok())
        .filter(|&n: &usize| n > 0)
        .unwrap_or_else(|| {
            std::thread::available_parallelism()
                .map(|n| n.get())
                .unwrap_or(2)
        })
}
