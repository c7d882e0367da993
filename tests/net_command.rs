// olva net from the command line

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

mod common;

use common::LADDER;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(name: &str, text: &str) -> PathBuf {
    let dir = root().join("target/test-net-command");
    std::fs::create_dir_all(&dir).unwrap();
    let path = dir.join(name);
    std::fs::write(&path, text).unwrap();
    path
}

fn olva(args: &[&str]) -> Output {
    let output = Command::new(env!("CARGO_BIN_EXE_olva"))
        .args(args)
        .current_dir(root())
        .output()
        .expect("olva runs");
    println!("olva {}: {}", args.join(" "), output.status);
    output
}

/// Run olva net with the CSV report written beside the SPEF.
fn net(spef: &Path, slew: &str, extra: &[&str]) -> (Output, String) {
    let csv = spef.with_extension("csv");
    let _ = std::fs::remove_file(&csv);
    let mut args = vec![
        "net",
        spef.to_str().unwrap(),
        "--lib",
        "lib/olva_1v8__tt_025C_1v80.lib",
        "--slew",
        slew,
        "--out",
        csv.to_str().unwrap(),
    ];
    args.extend_from_slice(extra);
    let output = olva(&args);
    let report = std::fs::read_to_string(&csv)
        .unwrap_or_else(|e| panic!("olva net wrote no report {}: {e}", csv.display()));
    (output, report)
}

fn text(bytes: &[u8]) -> String {
    String::from_utf8_lossy(bytes).into_owned()
}

/// Columns of the report row of one node at one threshold.
fn row(report: &str, node: &str, threshold: &str) -> Vec<String> {
    let mut lines = report.lines();
    let header: Vec<&str> = lines.next().expect("header").split(',').collect();
    let base: Vec<&str> = olva::report::HEADER.split(',').collect();
    assert_eq!(header[..base.len()], base);
    lines
        .map(|line| line.split(',').map(str::to_string).collect::<Vec<_>>())
        .find(|fields| fields[1] == node && fields[14] == threshold)
        .unwrap_or_else(|| panic!("no row for {node} at {threshold} in\n{report}"))
}

/// Column of the report by its header name.
fn column(name: &str) -> usize {
    format!(
        "{},{}",
        olva::report::HEADER,
        olva::report::REFERENCE_HEADER
    )
    .split(',')
    .position(|c| c == name)
    .unwrap_or_else(|| panic!("no column {name}"))
}

fn number(field: &str) -> f64 {
    field
        .parse()
        .unwrap_or_else(|_| panic!("'{field}' is not a number"))
}

#[test]
fn ladder_moments_match_the_hand_values() {
    let (output, report) = net(&scratch("ladder.spef", LADDER), "0", &[]);
    assert!(output.status.success(), "{}", text(&output.stderr));

    // Far node: m1 -30 ps, m2 800 ps^2, m3 -21000 ps^3, Elmore 30 ps
    let far = row(&report, "s1:A", "0.5");
    for (column, hand) in [(4, -30e-12), (5, 800e-24), (6, -21000e-36), (13, 30e-12)] {
        let value = number(&far[column]);
        assert!(
            ((value - hand) / hand).abs() < 1e-6,
            "column {column}: {value:e} against {hand:e}"
        );
    }
    assert_eq!(far[2], "sink");
    assert_eq!(far[3], "olva_inv_svt");

    // The source has moments of zero and no fit
    let source = row(&report, "drv:Y", "0.5");
    assert_eq!(source[2], "driver");
    assert_eq!(source[15], "source");
    assert!(
        source[7..13].iter().all(|field| field.is_empty()),
        "{source:?}"
    );
}

#[test]
fn ladder_delays_match_a_second_calculation() {
    let within = |field: &str, hand: f64, tolerance: f64| {
        let value = number(field);
        assert!(
            ((value - hand) / hand).abs() < tolerance,
            "{value:e} against {hand:e}"
        );
    };
    let close = |field: &str, hand: f64| within(field, hand, 1e-6);

    // Hold a table route to the tables' own tolerance, and a direct solve to 1e-6
    let hgamma = |row: &[String], name: &str, hand: f64| {
        let tolerance = if row[15].ends_with("_table") {
            5e-4
        } else {
            1e-6
        };
        within(&row[column(name)], hand, tolerance);
    };

    // Step: h-gamma 22.0983 ps, solved from the hand moments with mpmath.findroot on Equation 29;
    // dominant pole 30 ln 2 = 20.7944 ps; Elmore 30 ps
    let hgamma_model = ["--model", "hgamma"];
    let (output, report) = net(&scratch("ladder_delays.spef", LADDER), "0", &hgamma_model);
    assert!(output.status.success(), "{}", text(&output.stderr));
    let far = row(&report, "s1:A", "0.5");
    hgamma(&far, "delay_s", 22.0983120703763e-12);
    close(&far[column("dominant_pole_delay_s")], 20.7944154167984e-12);
    close(&far[column("elmore_crossing_s")], 30e-12);

    // Ramp of 30 ps (l = 1): h-gamma crossings 23.4735, 38.4038 and 62.7826 ps from Equation 33
    // in mpmath, so the delay is 38.4038 - 15 ps and the slew 62.7826 - 23.4735 ps
    let (output, report) = net(
        &scratch("ladder_ramp_delays.spef", LADDER),
        "18ps",
        &hgamma_model,
    );
    assert!(output.status.success(), "{}", text(&output.stderr));
    let far = row(&report, "s1:A", "0.5");
    hgamma(&far, "delay_s", 23.4038091246961e-12);
    hgamma(&far, "slew_s", 62.7825942388018e-12 - 23.4734842112058e-12);
    hgamma(
        &row(&report, "s1:A", "0.2"),
        "crossing_s",
        23.4734842112058e-12,
    );
    close(&far[column("elmore_crossing_s")], 45e-12);

    // The pin table names the route and prints the same delay in picoseconds
    let stdout = text(&output.stdout);
    let line = stdout
        .lines()
        .find(|line| line.contains("s1:A"))
        .unwrap_or_else(|| panic!("no pin line for s1:A in\n{stdout}"));
    let fields: Vec<&str> = line.split_whitespace().collect();
    assert_eq!(
        fields[..4],
        ["ladder", "s1:A", "olva_inv_svt", far[15].as_str()]
    );
    within(fields[4], 23.404, 5e-4);
    close(fields[6], 30.0);
}

#[test]
fn reference_columns_match_hand_values() {
    let close = |field: &str, hand: f64| {
        let value = number(field);
        assert!(
            ((value - hand) / hand).abs() < 1e-6,
            "{value:e} against {hand:e}"
        );
    };

    // Step: 22.2492 ps at the far node from mpmath's expm of the two-node system
    let (output, report) = net(
        &scratch("ladder_reference.spef", LADDER),
        "18ps",
        &["--reference"],
    );
    assert!(output.status.success(), "{}", text(&output.stderr));
    let header = report.lines().next().unwrap();
    assert_eq!(
        header,
        format!(
            "{},{}",
            olva::report::HEADER,
            olva::report::REFERENCE_HEADER
        )
    );
    let far = row(&report, "s1:A", "0.5");
    close(
        &far[column("reference_step_crossing_s")],
        22.2491916272872e-12,
    );

    // Ramp of 30 ps, which is the far node's Elmore delay: crossings 23.5178, 38.5722 and
    // 62.6809 ps from (S(t) - S(t - tr)) / tr with S the integral of the exact step response
    close(&far[column("reference_crossing_s")], 38.5722102304815e-12);
    close(
        &far[column("reference_crossing_1_elmore_s")],
        38.5722102304815e-12,
    );
    close(
        &far[column("reference_delay_s")],
        38.5722102304815e-12 - 15e-12,
    );
    close(
        &far[column("reference_slew_s")],
        62.6808643910792e-12 - 23.5178227080582e-12,
    );
    close(
        &row(&report, "s1:A", "0.2")[column("reference_crossing_s")],
        23.5178227080582e-12,
    );
    assert!(
        number(&far[column("reference_crossing_0.2_elmore_s")])
            < number(&far[column("reference_crossing_1_elmore_s")])
    );
    assert!(
        number(&far[column("reference_crossing_5_elmore_s")])
            > number(&far[column("reference_crossing_1_elmore_s")])
    );

    // The source follows the input
    let source = row(&report, "drv:Y", "0.5");
    close(&source[column("reference_crossing_s")], 15e-12);

    // The pin table adds the reference delay and slew, to a thousandth of a picosecond
    let stdout = text(&output.stdout);
    let line = stdout.lines().find(|line| line.contains("s1:A")).unwrap();
    let fields: Vec<&str> = line.split_whitespace().collect();
    assert_eq!(fields[8..], ["23.572", "39.163"]);
}

#[test]
fn slew_sets_l_through_the_kit_thresholds() {
    // 18 ps between 20% and 80% is a 30 ps ramp, so l = 30 / 30 at the far node
    let (output, report) = net(&scratch("ladder_ramp.spef", LADDER), "18ps", &[]);
    assert!(output.status.success(), "{}", text(&output.stderr));
    let l = number(&row(&report, "s1:A", "0.5")[12]);
    assert!((l - 1.0).abs() < 1e-6, "l = {l}");

    // The source carries the input ramp, so its slew is the input slew
    let source = row(&report, "drv:Y", "0.5");
    assert!((number(&source[column("slew_s")]) - 18e-12).abs() < 1e-18);
    assert_eq!(number(&source[column("delay_s")]), 0.0);
}

#[test]
fn the_report_names_the_route_of_every_crossing() {
    // A 600 ps slew is a 1 ns ramp, l = 33 at the far node: past the ramp table
    let hgamma_model = ["--model", "hgamma"];
    let (output, report) = net(&scratch("ladder_long.spef", LADDER), "600ps", &hgamma_model);
    assert!(output.status.success(), "{}", text(&output.stderr));
    for threshold in ["0.2", "0.5", "0.8"] {
        assert_eq!(row(&report, "s1:A", threshold)[15], "direct");
    }

    // A step at the far node (k = 1.16, n = 1.03) is inside the step table
    let (_, report) = net(&scratch("ladder_step.spef", LADDER), "0", &hgamma_model);
    let routes: Vec<String> = ["0.2", "0.5", "0.8"]
        .iter()
        .map(|threshold| row(&report, "s1:A", threshold)[15].clone())
        .collect();
    println!("far node routes under a step: {routes:?}");
    assert!(routes
        .iter()
        .all(|r| r == "step_table" || r == "direct" || r == "step_above"));
    assert_eq!(routes[1], "step_table");
}

#[test]
fn an_extra_threshold_adds_rows() {
    let (output, report) = net(
        &scratch("ladder_alpha.spef", LADDER),
        "0",
        &["--alpha", "0.9", "--model", "hgamma"],
    );
    assert!(output.status.success(), "{}", text(&output.stderr));
    let far = row(&report, "s1:A", "0.9");
    assert_eq!(far[15], "direct", "0.9 has no table");
    assert!(number(&far[16]) > number(&row(&report, "s1:A", "0.8")[16]));
    assert_eq!(
        report.lines().count(),
        1 + 3 * 4,
        "three nodes, four thresholds"
    );
}

#[test]
fn refused_nets_exit_with_status_two() {
    let bad = LADDER.replace("2 ladder:1 s1:A 1", "2 ladder:1 s1:A 0");
    let (output, report) = net(&scratch("zero.spef", &bad), "0", &[]);
    assert_eq!(output.status.code(), Some(2));
    let stderr = text(&output.stderr);
    assert!(
        stderr.contains("zero.spef:25: net ladder refused: resistor 2 has zero resistance"),
        "{stderr}"
    );
    assert_eq!(report.lines().count(), 1, "only the header is written");
    assert_eq!(
        text(&output.stdout).lines().count(),
        1,
        "only the header is printed"
    );

    // A truncated file
    let cut = &LADDER[..LADDER.find("*RES").unwrap()];
    let (output, _) = net(&scratch("cut.spef", cut), "0", &[]);
    assert_eq!(output.status.code(), Some(2));
    assert!(text(&output.stderr).contains("ends inside net ladder"));

    // A *L more than 1% from the Liberty
    let loaded = LADDER.replace("*I s1:A I *D", "*I s1:A I *L 4.2 *D");
    let (output, _) = net(&scratch("loaded.spef", &loaded), "0", &[]);
    assert_eq!(output.status.code(), Some(2));
    assert!(text(&output.stderr).contains("*L 4.2000 fF"));
}

#[test]
fn bad_arguments_fail_by_name() {
    let spef = scratch("ladder_arguments.spef", LADDER);
    let spef = spef.to_str().unwrap();
    let lib = "lib/olva_1v8__tt_025C_1v80.lib";

    let output = olva(&["net", spef, "--lib", lib, "--slew", "0", "--slwe", "1ps"]);
    assert_eq!(output.status.code(), Some(2));
    assert!(text(&output.stderr).contains("--slwe"));

    let output = olva(&["net", spef, "--lib", lib, "--slew"]);
    assert_eq!(output.status.code(), Some(2));
    assert!(text(&output.stderr).contains("--slew"));

    let output = olva(&["net", spef, "--lib", lib, "--slew", "50"]);
    assert_eq!(output.status.code(), Some(2));
    assert!(
        text(&output.stderr).contains("'50'"),
        "{}",
        text(&output.stderr)
    );

    let output = olva(&["net", spef, "--lib", lib, "--slew", "0", "--alpha", "1.5"]);
    assert_eq!(output.status.code(), Some(2));

    let output = olva(&[
        "net",
        spef,
        "--lib",
        lib,
        "--slew",
        "0",
        "--driver",
        "nokit_inv",
    ]);
    assert_eq!(output.status.code(), Some(2));
    assert!(text(&output.stderr).contains("nokit_inv is not in"));

    let output = olva(&["net", spef, "--lib", "nokit.lib", "--slew", "0"]);
    assert_eq!(output.status.code(), Some(2));
    assert!(text(&output.stderr).contains("nokit.lib"));

    let output = olva(&["net", "nokit.spef", "--lib", lib, "--slew", "0"]);
    assert_eq!(output.status.code(), Some(2));
    assert!(text(&output.stderr).contains("nokit.spef:0: cannot open"));
}

#[test]
fn a_sink_just_outside_the_region_sends_the_net_to_the_exact_route() {
    // Far node of the ladder: k = 1.16, l = tr / 30 ps; l = 2 is a bin edge
    let (below, above) = (1.994, 2.006);
    assert!(
        !olva::region::inside(1.1613, below) && olva::region::inside(1.1613, above),
        "the generated region no longer holds this test's premise"
    );

    // A 35.9 ps slew gives l = 1.994, just outside: every node takes the exact route
    let spef = scratch("ladder_outside.spef", LADDER);
    let (output, report) = net(&spef, "35.9ps", &[]);
    assert!(output.status.success(), "{}", text(&output.stderr));
    for node in ["ladder:1", "s1:A"] {
        for threshold in ["0.2", "0.5", "0.8"] {
            assert_eq!(row(&report, node, threshold)[15], "exact", "{node}");
        }
    }
    assert_eq!(row(&report, "drv:Y", "0.5")[15], "source");
    assert!(
        text(&output.stderr).contains("h-gamma on 0 nets and 0 nodes, exact on 1 nets and 3 nodes")
    );

    // h-gamma alone never takes it
    let (output, report) = net(&spef, "35.9ps", &["--model", "hgamma"]);
    assert!(output.status.success(), "{}", text(&output.stderr));
    assert!(!report.contains(",exact,"), "{report}");

    // A 36.1 ps slew gives l = 2.006, inside: the net stays on h-gamma
    let (output, report) = net(&scratch("ladder_inside.spef", LADDER), "36.1ps", &[]);
    assert!(output.status.success(), "{}", text(&output.stderr));
    assert!(!report.contains(",exact,"), "{report}");
    assert!(
        text(&output.stderr).contains("h-gamma on 1 nets and 3 nodes, exact on 0 nets and 0 nodes")
    );
}

#[test]
fn the_exact_route_gives_the_reference_crossings() {
    let (output, report) = net(
        &scratch("ladder_exact.spef", LADDER),
        "18ps",
        &["--reference"],
    );
    assert!(output.status.success(), "{}", text(&output.stderr));
    for node in ["ladder:1", "s1:A"] {
        for threshold in ["0.2", "0.5", "0.8"] {
            let fields = row(&report, node, threshold);
            assert_eq!(fields[15], "exact");
            assert_eq!(
                fields[column("crossing_s")],
                fields[column("reference_crossing_s")],
                "{node} at {threshold}"
            );
        }
    }
    let far = row(&report, "s1:A", "0.5");
    assert_eq!(far[column("delay_s")], far[column("reference_delay_s")]);
    assert_eq!(far[column("slew_s")], far[column("reference_slew_s")]);
}

#[test]
fn the_near_sink_of_fork_li1_meets_the_solver_in_the_default_mode() {
    // Under a step h-gamma misses the near sink by about -44%; the default mode solves the net
    let spef = root().join("tests/cases/nets/fork_li1.spef");
    let delay = |model: &str| {
        let copy = scratch(
            "fork_li1_step.spef",
            &std::fs::read_to_string(&spef).unwrap(),
        );
        let (output, report) = net(&copy, "0", &["--model", model, "--reference"]);
        assert!(output.status.success(), "{}", text(&output.stderr));
        let near = row(&report, "s1:A", "0.5");
        let found = number(&near[column("delay_s")]);
        let reference = number(&near[column("reference_delay_s")]);
        println!(
            "{model}: {:.4} ps against {:.4} ps",
            found * 1e12,
            reference * 1e12
        );
        (found - reference) / reference
    };
    let auto = delay("auto");
    assert!(auto.abs() < 1e-3, "default mode {:+.4}%", auto * 100.0);
    let hgamma = delay("hgamma");
    assert!(hgamma < -0.3, "h-gamma {:+.4}%", hgamma * 100.0);
}
