// Slew range bench on the committed libraries, and its failures

use std::path::PathBuf;
use std::process::{Command, Output};

use olva::char::config;
use olva::char::deck::Template;
use olva::kit::Kit;
use olva::prove::driver::{Models, DECK};
use olva::prove::slews::{self, Runs};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(name: &str) -> PathBuf {
    let dir = root().join("target/test-prove-slews").join(name);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

/// Run olva prove slews from the project's root, without signoff's variables.
fn bench(args: &[&str], path: Option<&PathBuf>) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_olva"));
    command
        .args(["prove", "slews"])
        .args(args)
        .env_remove("SIGNOFF_CORNER")
        .env_remove("SIGNOFF_HEADER")
        .current_dir(root());
    if let Some(path) = path {
        command.env("PATH", path);
    }
    let output = command.output().expect("olva runs");
    println!(
        "olva prove slews {}: {}\n{}",
        args.join(" "),
        output.status,
        String::from_utf8_lossy(&output.stderr)
    );
    output
}

#[test]
fn the_bench_fails_without_ngspice() {
    let empty = scratch("no-ngspice");
    let out = scratch("no-ngspice-runs");
    let output = bench(
        &[
            "--corner",
            "tt_025C_1v80",
            "--lib",
            "lib",
            "--out",
            out.to_str().unwrap(),
        ],
        Some(&empty),
    );
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stdout).is_empty());

    // Check that the failed runs name their cells
    let stderr = String::from_utf8_lossy(&output.stderr);
    let failed: Vec<&str> = stderr
        .lines()
        .filter(|line| line.starts_with("olva prove slews:") && line.contains("ngspice"))
        .collect();
    println!("{} failed runs", failed.len());
    for cell in ["olva_inv_hvt", "sky130_fd_sc_hd__inv_4"] {
        assert!(
            failed.iter().any(|line| line.contains(cell)),
            "no failed run names {cell}"
        );
    }
}

#[test]
fn missing_inputs_fail() {
    let out = scratch("missing");
    let out = out.to_str().unwrap();

    // No Liberty file, no corner, no such corner, and a header that is not there
    let output = bench(
        &["--corner", "tt_025C_1v80", "--lib", "nokit", "--out", out],
        None,
    );
    assert!(!output.status.success());
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(
        stderr.contains("nokit/olva_1v8__tt_025C_1v80.lib"),
        "{stderr}"
    );

    let output = bench(&["--lib", "lib", "--out", out], None);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("--corner"));

    let output = bench(&["--corner", "nokit", "--lib", "lib", "--out", out], None);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("no corner nokit"));

    let output = Command::new(env!("CARGO_BIN_EXE_olva"))
        .args(["prove", "slews", "--lib", "lib", "--out", out])
        .env("SIGNOFF_CORNER", "tt_025C_1v80")
        .env("SIGNOFF_HEADER", "nokit/header.spice")
        .current_dir(root())
        .output()
        .expect("olva runs");
    let stderr = String::from_utf8_lossy(&output.stderr);
    println!("with a missing $SIGNOFF_HEADER: {stderr}");
    assert!(!output.status.success());
    assert!(stderr.contains("nokit/header.spice"), "{stderr}");
}

#[test]
fn tables_whose_lightest_load_is_past_5_ff_fail() {
    let lib = scratch("light-loads");
    let out = scratch("light-loads-runs");
    let name = "olva_1v8__tt_025C_1v80.lib";
    let text = std::fs::read_to_string(root().join("lib").join(name)).unwrap();

    // Scale every load index so that the lightest, 0.5 fF, becomes 5.001 fF
    let moved: String = text
        .lines()
        .map(|line| match line.split_once("index_2 (\"") {
            Some((indent, rest)) => {
                let list = rest.trim_end_matches("\");");
                let scaled: Vec<String> = list
                    .split(',')
                    .map(|value| format!("{}", value.trim().parse::<f64>().unwrap() * 10.002))
                    .collect();
                format!("{indent}index_2 (\"{}\");\n", scaled.join(", "))
            }
            None => format!("{line}\n"),
        })
        .collect();
    assert_ne!(moved, text);
    std::fs::write(lib.join(name), moved).unwrap();
    let output = bench(
        &[
            "--corner",
            "tt_025C_1v80",
            "--lib",
            lib.to_str().unwrap(),
            "--out",
            out.to_str().unwrap(),
        ],
        None,
    );
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stdout).is_empty());
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(stderr.contains("lightest load 5.0010 fF"), "{stderr}");
    assert!(!stderr.contains("ngspice runs"), "{stderr}");
}

#[test]
fn ngspice_agrees_with_the_table_at_its_last_slew_on_the_run_loads() {
    let kit = Kit::from_env().expect("kit");
    let library = config::load(&root().join("signoff/olva_1v8.toml"), &root(), &kit).unwrap();
    let corner = library
        .corners
        .iter()
        .find(|c| c.name == "tt_025C_1v80")
        .unwrap();
    let cell = library
        .cells
        .iter()
        .find(|c| c.name == "olva_inv_hvt")
        .unwrap();
    let liberty = root().join("lib/olva_1v8__tt_025C_1v80.lib");
    let (header, cells) = slews::read_file(&liberty, std::slice::from_ref(&cell.name)).unwrap();
    let last = cells[0].last_slew();
    let template = Template::read(&root().join("decks").join(DECK)).unwrap();
    let runs = Runs {
        header: &header,
        corner,
        models: Models::Library {
            path: kit.models(),
            section: corner.process.clone(),
        },
        template: &template,
        out: scratch("last-slew"),
        settle: library.axes_at(&corner.name, &cell.name).unwrap().settle,
        workers: 2,
    };

    // Run the table's last slew on the tables' lightest load and 5 fF, both edges, in one run
    let loads = slews::run_loads(&cells).unwrap();
    println!(
        "simulating {} at {} ns on {:?} F",
        cell.name,
        last * 1e9,
        loads
    );
    assert_eq!(loads.len(), 2);
    assert!((loads[0] / 0.5e-15 - 1.0).abs() < 1e-9, "{loads:?}");
    let measured = slews::simulate(&runs, &[cell], &[last], &loads).unwrap();
    assert_eq!(measured.len(), 4);
    let points = slews::compare(&cells, &measured).unwrap();
    assert_eq!(points.len(), 8);
    for point in &points {
        println!("{}", point.describe());
        assert!(point.compared.share() <= 1.0, "{}", point.describe());
    }
}
