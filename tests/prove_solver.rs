// olva prove solver on one net, and its failures

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(name: &str) -> PathBuf {
    let dir = root().join("target/test-prove-solver").join(name);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

/// The ngspice on PATH, which the fake ones below wrap.
fn ngspice() -> PathBuf {
    std::env::var_os("PATH")
        .and_then(|path| {
            std::env::split_paths(&path)
                .map(|dir| dir.join("ngspice"))
                .find(|candidate| candidate.is_file())
        })
        .expect("ngspice is on PATH")
}

/// Run olva prove solver on one SPEF with `path` as PATH.
fn prove(spef: &Path, dir: &Path, path: &str) -> Output {
    let output = Command::new(env!("CARGO_BIN_EXE_olva"))
        .args(["prove", "solver", spef.to_str().unwrap(), "--runs"])
        .arg(dir.join("runs"))
        .current_dir(root())
        .env("PATH", path)
        .env("OLVA_JOBS", "1")
        .output()
        .expect("olva runs");
    println!("olva prove solver {}: {}", spef.display(), output.status);
    output
}

fn single_pole() -> PathBuf {
    root().join("tests/cases/nets/single_pole.spef")
}

/// A folder holding an ngspice that runs the real one and edits its log with `sed`.
fn fake_ngspice(dir: &Path, edit: &str) -> String {
    let bin = dir.join("bin");
    std::fs::create_dir_all(&bin).unwrap();
    let script = format!(
        "#!/bin/sh\n\"{}\" \"$@\" 2>&1 | sed -e '{edit}'\n",
        ngspice().display()
    );
    let path = bin.join("ngspice");
    std::fs::write(&path, script).unwrap();
    Command::new("chmod").arg("+x").arg(&path).status().unwrap();
    format!("{}:{}", bin.display(), std::env::var("PATH").unwrap())
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).into_owned()
}

/// The run failed, and its message names single_pole and holds `expected`.
fn fails_naming_the_net(output: Output, expected: &str) {
    let error = stderr(&output);
    assert!(!output.status.success(), "{error}");
    assert!(
        error.contains("net single_pole") && error.contains(expected),
        "{error}"
    );
}

#[test]
fn single_pole_prints_its_figures() {
    let dir = scratch("pass");
    let output = prove(&single_pole(), &dir, &std::env::var("PATH").unwrap());
    assert!(output.status.success(), "{}", stderr(&output));
    let stdout = String::from_utf8_lossy(&output.stdout);
    print!("{stdout}");

    // Every line but the named worst points is a figure
    let mut figures = std::collections::HashMap::new();
    for line in stdout.lines().filter(|line| !line.starts_with('#')) {
        let (name, value) = line
            .split_once(" = ")
            .unwrap_or_else(|| panic!("not a figure: {line}"));
        let value: f64 = value
            .parse()
            .unwrap_or_else(|_| panic!("not a number: {line}"));
        figures.insert(name.to_string(), value);
    }

    // One sink, a step and three ramps, three thresholds, and the scaled copy
    assert_eq!(figures["nets"], 1.0);
    assert_eq!(figures["crossings"], 12.0);
    assert_eq!(figures["scaled_crossings"], 12.0);
    assert!(figures["worst_share"] <= 1.0);
    assert!(figures["scaled_worst_share"] <= 1.0);
    assert!(stdout.contains("# worst: net single_pole, node "));
}

#[test]
fn missing_measurement_fails_with_the_net_named() {
    let dir = scratch("missing");
    let path = fake_ngspice(&dir, "/^t_i2_n1_a1 /d");
    fails_naming_the_net(prove(&single_pole(), &dir, &path), "t_i2_n1_a1 is missing");
}

#[test]
fn garbled_log_fails_with_the_net_named() {
    let dir = scratch("garbled");
    let path = fake_ngspice(&dir, "s/^\\(t_i1_n1_a0 *= *\\)[0-9]/\\11.2.3/");
    fails_naming_the_net(prove(&single_pole(), &dir, &path), "t_i1_n1_a0");
}

#[test]
fn missing_ngspice_fails_with_the_net_named() {
    let dir = scratch("no-ngspice");
    let empty = dir.join("empty");
    std::fs::create_dir_all(&empty).unwrap();
    fails_naming_the_net(
        prove(&single_pole(), &dir, empty.to_str().unwrap()),
        "cannot start ngspice",
    );
}

#[test]
fn unreadable_spef_fails_with_the_net_named() {
    let dir = scratch("spef");
    let text = std::fs::read_to_string(single_pole()).unwrap();
    let broken = dir.join("single_pole.spef");
    let resistor = text.find("*RES\n").expect("a *RES section") + "*RES\n".len();
    let end = resistor + text[resistor..].find('\n').unwrap();
    let line = &text[resistor..end];
    let garbled = line
        .rsplit_once(' ')
        .map(|(head, _)| format!("{head} ohms"))
        .unwrap();
    std::fs::write(&broken, text.replace(line, &garbled)).unwrap();

    fails_naming_the_net(
        prove(&broken, &dir, &std::env::var("PATH").unwrap()),
        "single_pole.spef",
    );
}

#[test]
fn single_pole_default_mode_meets_ngspice_and_its_controls_behave() {
    let dir = scratch("shipped");
    let output = prove(&single_pole(), &dir, &std::env::var("PATH").unwrap());
    assert!(output.status.success(), "{}", stderr(&output));
    let stdout = String::from_utf8_lossy(&output.stdout);
    let figure = |name: &str| -> f64 {
        stdout
            .lines()
            .find_map(|line| line.strip_prefix(&format!("{name} = ")))
            .unwrap_or_else(|| panic!("no {name} in\n{stdout}"))
            .parse()
            .unwrap()
    };

    // One sink, four inputs, delay and slew, on the net and its scaled copy
    assert_eq!(figure("shipped_figures"), 16.0);
    assert!(figure("shipped_worst_share") <= 1.0);
    assert_eq!(figure("shipped_timed_nets"), 8.0);

    // The dominant pole is the single pole's own closed form, and Elmore's RC is ln 2 of it
    assert_eq!(figure("shipped_dominant_pole_misses"), 0.0);
    assert!(figure("shipped_elmore_misses") >= 2.0);

    // k = 1 lies on a bin edge at the step, and l = 5 inside the region at the slowest ramp
    assert!(figure("shipped_exact_nets") >= 2.0 && figure("shipped_exact_nets") <= 6.0);
}
