// olva prove study on small nets, and its failures

use std::collections::HashMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

mod common;

use common::LADDER;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(name: &str) -> PathBuf {
    let dir = root().join("target/test-prove-study").join(name);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn case(name: &str) -> String {
    root()
        .join("tests/cases/nets")
        .join(format!("{name}.spef"))
        .display()
        .to_string()
}

/// Run olva prove study from the project's root with its output in `dir`.
fn study(dir: &Path, args: &[&str]) -> Output {
    let output = Command::new(env!("CARGO_BIN_EXE_olva"))
        .args(["prove", "study", "--out"])
        .arg(dir.join("out"))
        .args(args)
        .current_dir(root())
        .output()
        .expect("olva runs");
    println!("olva prove study {args:?}: {}", output.status);
    output
}

fn stdout(output: &Output) -> String {
    String::from_utf8_lossy(&output.stdout).into_owned()
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).into_owned()
}

/// Figure lines of a bench's output by name.
fn figures(output: &Output) -> HashMap<String, f64> {
    stdout(output)
        .lines()
        .filter_map(|line| line.split_once(" = "))
        .filter_map(|(name, value)| Some((name.to_string(), value.parse().ok()?)))
        .collect()
}

/// Rows of errors.csv for one copy, sink, input and method, as column maps.
fn rows(
    dir: &Path,
    copy: &str,
    sink: &str,
    input: &str,
    method: &str,
) -> Vec<HashMap<String, String>> {
    let text = std::fs::read_to_string(dir.join("out/errors.csv")).unwrap();
    let mut lines = text.lines();
    let header: Vec<&str> = lines.next().unwrap().split(',').collect();
    lines
        .map(|line| {
            header
                .iter()
                .zip(line.split(','))
                .map(|(name, value)| (name.to_string(), value.to_string()))
                .collect::<HashMap<_, _>>()
        })
        .filter(|row| {
            row["copy"] == copy
                && row["sink"] == sink
                && row["elmore_multiple"] == input
                && row["method"] == method
        })
        .collect()
}

fn value(row: &HashMap<String, String>, column: &str) -> f64 {
    row[column]
        .parse()
        .unwrap_or_else(|_| panic!("{column} = {:?}", row[column]))
}

#[test]
fn single_pole_baselines_match_hand_values() {
    let dir = scratch("single_pole");
    let output = study(&dir, &[&case("single_pole")]);
    assert!(output.status.success(), "{}", stderr(&output));

    // RC from the net as read and its sink's pin
    let path = root().join("tests/cases/nets/single_pole.spef");
    let net = olva::spef::read_file(&path).unwrap().remove(0).unwrap();
    let library =
        olva::liberty::read::PinCapacitances::read(&root().join("lib/olva_1v8__tt_025C_1v80.lib"))
            .unwrap();
    let loads = olva::spef::sink_loads(&net, ':', &library, "single_pole").unwrap();
    let rc = net.resistors[0].ohms * (net.cap.iter().sum::<f64>() + loads.iter().sum::<f64>());

    let pole = &rows(&dir, "as_read", "s1:A", "0", "dominant_pole")[0];
    let elmore = &rows(&dir, "as_read", "s1:A", "0", "elmore")[0];
    let delay = value(pole, "delay_s");
    println!(
        "RC {rc:e} s, dominant pole {delay:e} s, Elmore error {}",
        elmore["delay_error"]
    );
    // The CSV holds seven digits
    assert!((delay / (rc * std::f64::consts::LN_2) - 1.0).abs() < 1e-6);
    assert!((value(pole, "reference_delay_s") / (rc * std::f64::consts::LN_2) - 1.0).abs() < 1e-6);
    assert!((value(elmore, "delay_s") / rc - 1.0).abs() < 1e-6);
    assert!((value(elmore, "delay_error") - (1.0 / std::f64::consts::LN_2 - 1.0)).abs() < 1e-6);
}

#[test]
fn ladder_baselines_match_hand_values() {
    let dir = scratch("ladder");
    let spef = dir.join("ladder.spef");
    std::fs::write(&spef, LADDER).unwrap();
    let output = study(&dir, &[spef.to_str().unwrap()]);
    assert!(output.status.success(), "{}", stderr(&output));

    // Far node under a step: 22.2492 ps exact, 20.7944 ps dominant pole (30 ps ln 2), 30 ps Elmore
    let hand = [("dominant_pole", 20.7944154e-12), ("elmore", 30e-12)];
    for (method, expected) in hand {
        let row = &rows(&dir, "as_read", "s1:A", "0", method)[0];
        println!(
            "{method}: {} s against {} s",
            row["delay_s"], row["reference_delay_s"]
        );
        assert!((value(row, "delay_s") / expected - 1.0).abs() < 1e-6);
        assert!((value(row, "reference_delay_s") / 22.2491916e-12 - 1.0).abs() < 1e-6);
    }
}

#[test]
fn ramp_class_holds_on_single_pole() {
    let dir = scratch("ramp_class");
    let output = study(&dir, &[&case("single_pole")]);
    assert!(output.status.success(), "{}", stderr(&output));
    let found = figures(&output);
    let report = stdout(&output);
    assert_eq!(found["ramp_points"], 45.0, "three ramps on 15 copies");
    assert_eq!(found["ramp_list_faults"], 0.0, "{report}");
    assert_eq!(found["ramp_misses"], 0.0, "{report}");
}

/// The rows that misses.txt gives for fork_li1, as a pending list.
fn fork_rows(dir: &Path) -> String {
    let output = study(dir, &[&case("fork_li1"), "--pending", "/dev/null"]);
    assert!(output.status.success(), "{}", stderr(&output));
    assert!(figures(&output)["ramp_list_faults"] > 0.0);
    std::fs::read_to_string(dir.join("out/misses.txt")).unwrap()
}

fn list_faults(dir: &Path, pending: &str) -> (f64, String) {
    let path = dir.join("pending");
    std::fs::write(&path, pending).unwrap();
    let output = study(
        dir,
        &[&case("fork_li1"), "--pending", path.to_str().unwrap()],
    );
    assert!(output.status.success(), "{}", stderr(&output));
    let found = figures(&output);
    let total = found["ramp_list_faults"]
        + found["step_far_list_faults"]
        + found["step_near_list_faults"]
        + found["stray_rows"];
    (total, stdout(&output))
}

#[test]
fn listed_rows_of_fork_li1_are_judged_by_value() {
    let dir = scratch("fork_li1");
    let rows = fork_rows(&dir);
    let near = rows
        .lines()
        .find(|row| row.starts_with("olva:miss:fork_li1/s1:A/step "))
        .expect("the near sink's step miss");
    println!("{near}");
    assert!(near.contains("delay -44."), "{near}");
    assert_eq!(list_faults(&dir, &rows).0, 0.0);

    // Listed 0.4 points smaller passes, 0.6 points smaller or of the other sign fails
    let listed: f64 = near
        .split("delay ")
        .nth(1)
        .and_then(|rest| rest.split('%').next())
        .and_then(|number| number.parse().ok())
        .expect("a listed delay error");
    let relisted = |error: f64| {
        let row = near.replace(
            &format!("delay {listed:+.2}%"),
            &format!("delay {error:+.2}%"),
        );
        rows.replace(near, &row)
    };
    assert_eq!(list_faults(&dir, &relisted(listed + 0.4)).0, 0.0);
    let (count, report) = list_faults(&dir, &relisted(listed + 0.6));
    assert_eq!(count, 1.0, "{report}");
    assert!(report.contains("has grown"), "{report}");
    let (count, report) = list_faults(&dir, &relisted(-listed));
    assert_eq!(count, 1.0, "{report}");
    assert!(report.contains("other sign"), "{report}");

    // A dropped row, a row of a sink that passes, and a row of no sink
    let dropped: String = rows
        .lines()
        .filter(|row| *row != near)
        .map(|row| format!("{row}\n"))
        .collect();
    let (count, report) = list_faults(&dir, &dropped);
    assert_eq!(count, 1.0, "{report}");
    assert!(
        report.contains("unlisted miss: olva:miss:fork_li1/s1:A/step"),
        "{report}"
    );
    let passing = format!("{rows}olva:miss:fork_li1/s2:A/step  h-gamma delay -9.00% here\n");
    let (count, report) = list_faults(&dir, &passing);
    assert_eq!(count, 1.0, "{report}");
    assert!(report.contains("now passes"), "{report}");
    let stray = format!("{rows}olva:miss:fork_li1/s9:A/step  h-gamma delay -9.00% here\n");
    assert_eq!(list_faults(&dir, &stray).0, 1.0);
}

/// The run failed, and its message holds `expected`.
fn refused(output: Output, expected: &str) {
    let error = stderr(&output);
    assert!(!output.status.success(), "{error}");
    assert!(error.contains(expected), "{error}");
}

#[test]
fn broken_inputs_fail() {
    let dir = scratch("broken");
    let pole = case("single_pole");

    // Missing and garbled pending lists
    let missing = "signoff/no_such_pending";
    refused(study(&dir, &[&pole, "--pending", missing]), missing);
    let garbled = dir.join("garbled");
    std::fs::write(
        &garbled,
        "olva:miss:single_pole/s1:A/step  misses the bound badly\n",
    )
    .unwrap();
    let output = study(&dir, &[&pole, "--pending", garbled.to_str().unwrap()]);
    refused(output, "no delay or slew error");

    // A missing SPEF, and a SPEF that does not parse
    refused(study(&dir, &[&case("nokit_net")]), "nokit_net");
    let bad = dir.join("bad.spef");
    std::fs::write(
        &bad,
        LADDER.replace("2 ladder:1 s1:A 1", "2 ladder:1 s1:A lots"),
    )
    .unwrap();
    refused(study(&dir, &[bad.to_str().unwrap()]), "bad.spef");

    // A missing Liberty, and one cut short
    refused(
        study(&dir, &[&pole, "--lib", "lib/nokit.lib"]),
        "lib/nokit.lib",
    );
    let text = std::fs::read_to_string(root().join("lib/olva_1v8__tt_025C_1v80.lib")).unwrap();
    let short = dir.join("short.lib");
    std::fs::write(&short, &text[..text.len() / 2]).unwrap();
    refused(
        study(&dir, &[&pole, "--lib", short.to_str().unwrap()]),
        "short.lib",
    );

    // A library whose delay falls with load gives no driver resistance
    let falling = text.replace("0.882453, 1.75310\"", "1.75310, 0.882453\"");
    assert_ne!(falling, text);
    let path = dir.join("falling.lib");
    std::fs::write(&path, falling).unwrap();
    refused(
        study(&dir, &[&pole, "--lib", path.to_str().unwrap()]),
        "falls with load",
    );
}
