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
    olva_with(&[], args)
}

/// Run olva with the environment variables given.
fn olva_with(env: &[(&str, &str)], args: &[&str]) -> Output {
    let output = Command::new(env!("CARGO_BIN_EXE_olva"))
        .args(args)
        .envs(env.iter().copied())
        .current_dir(root())
        .output()
        .expect("olva runs");
    println!("olva {}: {}", args.join(" "), output.status);
    output
}

/// Run olva net on a SPEF with the 1.8 V Liberty and the report beside the SPEF, where an
/// earlier report is left first or removed; returns the run and the report's path.
fn run_net(spef: &Path, extra: &[&str], earlier_report: bool) -> (Output, PathBuf) {
    let csv = spef.with_extension("csv");
    std::fs::create_dir_all(csv.parent().unwrap()).unwrap();
    if earlier_report {
        std::fs::write(&csv, "a report of an earlier run\n").unwrap();
    } else {
        let _ = std::fs::remove_file(&csv);
    }
    let mut args = vec![
        "net",
        spef.to_str().unwrap(),
        "--lib",
        "lib/olva_1v8__tt_025C_1v80.lib",
        "--out",
        csv.to_str().unwrap(),
    ];
    args.extend_from_slice(extra);
    (olva(&args), csv)
}

/// Run olva net with the CSV report written beside the SPEF.
fn net(spef: &Path, slew: &str, extra: &[&str]) -> (Output, String) {
    let mut args = vec!["--slew", slew];
    args.extend_from_slice(extra);
    let (output, csv) = run_net(spef, &args, false);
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

/// Run olva net over an earlier report, and return the run and whether a report is there.
fn net_without_report(spef: &Path, extra: &[&str]) -> (Output, bool) {
    let (output, csv) = run_net(spef, extra, true);
    (output, csv.exists())
}

#[test]
fn refused_nets_exit_with_status_two() {
    // The only net refused: one line says that nothing was timed, and no report is left
    let bad = LADDER.replace("2 ladder:1 s1:A 1", "2 ladder:1 s1:A 0");
    let (output, written) = net_without_report(&scratch("zero.spef", &bad), &["--slew", "0"]);
    assert_eq!(output.status.code(), Some(2));
    let stderr = text(&output.stderr);
    println!("{stderr}");
    assert!(
        stderr.contains("zero.spef:25: net ladder refused: resistor 2 has zero resistance"),
        "{stderr}"
    );
    assert!(
        stderr.contains("olva net: no net timed, so no report is written: 1 net refused"),
        "{stderr}"
    );
    assert!(!written, "a report was left for a run that timed nothing");
    assert_eq!(text(&output.stdout), "", "no pin table is printed");

    // A truncated file
    let cut = &LADDER[..LADDER.find("*RES").unwrap()];
    let (output, _) = net_without_report(&scratch("cut.spef", cut), &["--slew", "0"]);
    assert_eq!(output.status.code(), Some(2));
    assert!(text(&output.stderr).contains("ends inside net ladder"));

    // A *L more than 1% from the Liberty
    let loaded = LADDER.replace("*I s1:A I *D", "*I s1:A I *L 4.2 *D");
    let (output, _) = net_without_report(&scratch("loaded.spef", &loaded), &["--slew", "0"]);
    assert_eq!(output.status.code(), Some(2));
    assert!(text(&output.stderr).contains("*L 4.2000 fF"));
}

#[test]
fn a_run_that_times_nothing_says_so_in_one_line() {
    // A missing file is a file that could not be read, not a refused net
    let missing = root().join("target/test-net-command/nokit_missing.spef");
    let (output, written) = net_without_report(&missing, &["--slew", "0"]);
    let stderr = text(&output.stderr);
    println!("{stderr}");
    assert_eq!(output.status.code(), Some(2));
    assert!(!written, "a report was left for a missing file");
    assert!(
        stderr.contains("nokit_missing.spef: cannot open"),
        "{stderr}"
    );
    assert!(!stderr.contains(":0:"), "{stderr}");
    assert!(!stderr.contains("nets refused"), "{stderr}");
    assert_eq!(
        stderr.lines().last(),
        Some("olva net: no net timed, so no report is written: 1 file could not be read")
    );
    assert_eq!(stderr.lines().count(), 2, "{stderr}");

    // An empty file
    let (output, written) = net_without_report(&scratch("nokit_empty.spef", ""), &["--slew", "0"]);
    let stderr = text(&output.stderr);
    println!("{stderr}");
    assert_eq!(output.status.code(), Some(2));
    assert!(!written);
    assert!(
        stderr.contains("nokit_empty.spef: the file is empty: it has no *SPEF header"),
        "{stderr}"
    );

    // A SPEF with a header and no net
    let headless = &LADDER[..LADDER.find("*D_NET").unwrap()];
    let (output, written) =
        net_without_report(&scratch("nokit_no_nets.spef", headless), &["--slew", "0"]);
    let stderr = text(&output.stderr);
    println!("{stderr}");
    assert_eq!(output.status.code(), Some(2));
    assert!(!written);
    assert!(
        stderr.contains("no net timed, so no report is written: the SPEF files hold no nets"),
        "{stderr}"
    );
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
        "--edge",
        "fall",
    ]);
    assert_eq!(output.status.code(), Some(2));
    assert!(text(&output.stderr).contains("nokit_inv is not in"));

    let output = olva(&[
        "net",
        spef,
        "--lib",
        lib,
        "--slew",
        "10ps",
        "--driver",
        "olva_inv_svt",
    ]);
    assert_eq!(output.status.code(), Some(2));
    assert!(text(&output.stderr).contains("--edge"));

    let output = olva(&["net", spef, "--lib", "nokit.lib", "--slew", "0"]);
    assert_eq!(output.status.code(), Some(2));
    assert!(text(&output.stderr).contains("nokit.lib"));

    let output = olva(&["net", "nokit.spef", "--lib", lib, "--slew", "0"]);
    assert_eq!(output.status.code(), Some(2));
    assert!(text(&output.stderr).contains("nokit.spef: cannot open"));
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
        text(&output.stderr).contains("h-gamma on 0 nets and 0 nodes, exact on 1 net and 3 nodes")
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
        text(&output.stderr).contains("h-gamma on 1 net and 3 nodes, exact on 0 nets and 0 nodes")
    );

    // The exact model takes it there too
    let spef = scratch("ladder_inside_exact.spef", LADDER);
    let (output, report) = net(&spef, "36.1ps", &["--model", "exact"]);
    assert!(output.status.success(), "{}", text(&output.stderr));
    for node in ["ladder:1", "s1:A"] {
        for threshold in ["0.2", "0.5", "0.8"] {
            assert_eq!(row(&report, node, threshold)[15], "exact", "{node}");
        }
    }
    assert!(text(&output.stderr).contains("model exact on every net"));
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

/// The kit's own Liberty, whose cells the routed design uses.
fn kit_liberty() -> String {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT names the folder of the process kits");
    format!("{root}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
}

/// olva net on OpenROAD's SPEF of gcd, as written, with the kit's Liberty.
fn routed(extra: &[&str]) -> (Output, String) {
    routed_with(&[], extra)
}

/// olva net on gcd with the environment variables given.
fn routed_with(env: &[(&str, &str)], extra: &[&str]) -> (Output, String) {
    let liberty = kit_liberty();
    let mut args = vec![
        "net",
        "tests/fixtures/gcd_sky130hd/6_final.spef",
        "--lib",
        liberty.as_str(),
        "--slew",
        "50ps",
    ];
    args.extend_from_slice(extra);
    let output = olva_with(env, &args);
    let stderr = text(&output.stderr);
    let summary: Vec<&str> = stderr
        .lines()
        .filter(|line| !line.contains(" refused: "))
        .collect();
    println!("{}", summary.join("\n"));
    (output, stderr)
}

#[test]
fn a_routed_design_is_timed_with_port_loads() {
    // OpenROAD writes no *L on output ports: 18 of its 504 nets reach one
    let (output, stderr) = routed(&[]);
    assert_eq!(output.status.code(), Some(2));
    assert_eq!(
        stderr.matches(" refused: output port ").count(),
        18,
        "{stderr}"
    );
    assert!(stderr.contains("olva net: 486 nets,"), "{stderr}");
    assert!(stderr.contains("olva net: 18 nets refused"), "{stderr}");
    assert!(
        stderr.contains("net resp_val refused: output port resp_val has no *L, so its load is unknown; give it with --port-load CAP or --port-load resp_val=CAP"),
        "{stderr}"
    );

    // One value for every port times them all
    let (output, stderr) = routed(&["--port-load", "10fF"]);
    assert!(output.status.success(), "{stderr}");
    assert!(stderr.contains("olva net: 504 nets,"), "{stderr}");
    assert!(!stderr.contains("warning"), "{stderr}");

    // A value for one port, named as the SPEF escapes it or without the escapes
    let (output, stderr) = routed(&[
        "--port-load",
        "resp_val=10fF",
        "--port-load",
        "resp_msg[3]=5 fF",
    ]);
    assert_eq!(output.status.code(), Some(2));
    assert!(stderr.contains("olva net: 488 nets,"), "{stderr}");
    assert_eq!(
        stderr.matches(" refused: output port ").count(),
        16,
        "{stderr}"
    );

    // A port that the design does not have is named
    let (output, stderr) = routed(&["--port-load", "10fF", "--port-load", "nokit_port=1fF"]);
    assert_eq!(output.status.code(), Some(2));
    assert!(
        stderr.contains("--port-load nokit_port: no such output port in the SPEF files"),
        "{stderr}"
    );
}

/// Nets timed by h-gamma and by the exact route, from the summary of a run.
fn nets_by_model(stderr: &str) -> (usize, usize) {
    let line = stderr
        .lines()
        .find(|line| line.starts_with("olva net: model auto;"))
        .unwrap_or_else(|| panic!("no model line in {stderr}"));
    let count = |model: &str| -> usize {
        line.split(&format!("{model} on "))
            .nth(1)
            .and_then(|rest| rest.split(' ').next())
            .and_then(|count| count.parse().ok())
            .unwrap_or_else(|| panic!("no count of {model} nets in {line}"))
    };
    (count("h-gamma"), count("exact"))
}

#[test]
fn eight_threads_write_the_same_report_as_one() {
    // Time gcd with every port loaded as text, then with its port nets refused as CSV
    let runs: [&[&str]; 2] = [&["--port-load", "10fF"], &["--format", "csv"]];
    for extra in runs {
        let on_threads = |threads: &str| {
            let csv = scratch(&format!("gcd_{threads}_threads.csv"), "");
            let mut args = vec!["--out", csv.to_str().unwrap()];
            args.extend_from_slice(extra);
            let (output, _) = routed_with(&[("RAYON_NUM_THREADS", threads)], &args);
            let report = std::fs::read_to_string(&csv).expect("a report");
            (output, report)
        };
        let (one, one_report) = on_threads("1");
        let (eight, eight_report) = on_threads("8");

        // Check that both routes occur, so a reordering would show
        let stderr = text(&one.stderr);
        let (hgamma, exact) = nets_by_model(&stderr);
        println!(
            "{}: {hgamma} h-gamma nets, {exact} exact nets",
            extra.join(" ")
        );
        assert!(hgamma > 0 && exact > 0, "{stderr}");
        assert!(one_report.contains(",exact,"), "no exact crossing");

        // Compare byte for byte
        assert_eq!(one.status.code(), eight.status.code());
        assert!(one_report == eight_report, "the --out reports differ");
        assert!(one.stdout == eight.stdout, "the pin tables differ");
        assert_eq!(stderr, text(&eight.stderr));
        println!(
            "1 and 8 threads alike: {} report bytes, {} table bytes, {} stderr lines",
            one_report.len(),
            one.stdout.len(),
            stderr.lines().count()
        );
    }
}

/// A single pole of 1 kohm whose only sink is the output port `out`, with no wire capacitance.
const PORT_POLE: &str = "\
*SPEF \"IEEE 1481-1998\"
*DESIGN \"port_pole\"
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
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*PORTS
out O

*D_NET pole 0
*CONN
*I drv:Y O *D olva_inv_svt
*P out O
*RES
1 drv:Y out 1
*END
";

#[test]
fn port_load_gives_the_single_pole_its_hand_delay() {
    // 1 kohm into 10 fF: RC ln 2 = 6.93147 ps at 50% under a step, in every form of the value
    let hand = 10e-12 * 2f64.ln();
    for load in ["10fF", "out=10fF", "0.01 pF", "1e-14F"] {
        let spef = scratch("port_pole.spef", PORT_POLE);
        let (output, report) = net(&spef, "0", &["--port-load", load]);
        assert!(output.status.success(), "{load}: {}", text(&output.stderr));
        let pole = row(&report, "out", "0.5");
        let delay = number(&pole[column("delay_s")]);
        println!(
            "--port-load {load}: {:.5} ps on route {}",
            delay * 1e12,
            pole[15]
        );
        let tolerance = if pole[15].ends_with("_table") {
            5e-4
        } else {
            1e-6
        };
        assert!(
            ((delay - hand) / hand).abs() < tolerance,
            "{load}: {delay:e}"
        );
        assert_eq!(pole[2], "sink");
    }

    // Without a load the refusal names the option
    let (output, written) =
        net_without_report(&scratch("port_pole_bare.spef", PORT_POLE), &["--slew", "0"]);
    assert_eq!(output.status.code(), Some(2));
    assert!(!written);
    assert!(text(&output.stderr).contains("--port-load CAP or --port-load out=CAP"));
}

/// Run olva net on a SPEF with the 1.8 V Liberty and these arguments, which it must refuse with
/// status 2; returns stderr.
fn refused_arguments(spef: &Path, extra: &[&str]) -> String {
    let mut args = vec![
        "net",
        spef.to_str().unwrap(),
        "--lib",
        "lib/olva_1v8__tt_025C_1v80.lib",
    ];
    args.extend_from_slice(extra);
    let output = olva(&args);
    let stderr = text(&output.stderr);
    println!(
        "{}: {}",
        extra.join(" "),
        stderr.lines().next().unwrap_or("")
    );
    assert_eq!(output.status.code(), Some(2), "{}", extra.join(" "));
    stderr
}

#[test]
fn port_load_values_are_checked() {
    let spef = scratch("port_pole_values.spef", PORT_POLE);
    for (load, message) in [
        ("10", "has no unit: a capacitance needs one"),
        ("-10fF", "is negative"),
        ("out=-1fF", "is negative"),
        ("=10fF", "names no port"),
        ("10ps", "not a unit of F"),
    ] {
        let stderr = refused_arguments(&spef, &["--slew", "0", "--port-load", load]);
        assert!(stderr.contains(message), "{load}: {stderr}");
    }
    let twice = ["--slew", "0", "--port-load", "1fF", "--port-load", "2fF"];
    assert!(refused_arguments(&spef, &twice).contains("--port-load CAP is given twice"));
}

#[test]
fn slew_takes_exponents_spaces_and_refuses_what_is_no_slew() {
    // 5e-11 s, 50 ps and 0.05 ns are one slew
    let mut delays = Vec::new();
    for slew in ["5e-11s", "50 ps", "0.05ns", "1e3ps"] {
        let (output, report) = net(&scratch("ladder_units.spef", LADDER), slew, &[]);
        assert!(output.status.success(), "{slew}: {}", text(&output.stderr));
        delays.push(number(&row(&report, "s1:A", "0.5")[column("delay_s")]));
    }
    println!("delays: {delays:?}");
    assert_eq!(delays[0], delays[1]);
    assert_eq!(delays[0], delays[2]);
    assert!(delays[3] > delays[0]);

    let spef = scratch("ladder_bad_units.spef", LADDER);
    for (slew, message) in [
        (
            "50",
            "'50' has no unit: a slew needs one, as in 50ps or 0.05ns",
        ),
        ("-50ps", "'-50ps' is negative: a slew must be 0 or more"),
        ("50 pF", "'pF' is not a unit of s"),
    ] {
        let stderr = refused_arguments(&spef, &["--slew", slew]);
        assert!(stderr.contains(message), "{slew}: {stderr}");
        assert!(!stderr.contains("use '--"), "{slew}: {stderr}");
    }
}

#[test]
fn a_net_given_twice_is_refused_and_a_wrong_total_warned() {
    let net = &LADDER[LADDER.find("*D_NET").unwrap()..];
    let twice = format!("{LADDER}\n{net}");
    let (output, report) = net_result(&scratch("ladder_twice.spef", &twice), &["--slew", "0"]);
    let report = report.expect("the first net's report");
    let stderr = text(&output.stderr);
    println!("{stderr}");
    assert_eq!(output.status.code(), Some(2));
    assert!(
        stderr.contains(
            "ladder_twice.spef:28: net ladder refused: net ladder is given twice, first at line 16"
        ),
        "{stderr}"
    );
    assert_eq!(
        report.matches("\nladder,s1:A,").count(),
        3,
        "the first is timed once"
    );

    // The *CAP entries add up to 16.21903 fF: 2% off warns, 0.5% off does not
    for (total, warned) in [("16.543411", true), ("16.300125", false)] {
        let text_of_net =
            LADDER.replace("*D_NET ladder 16.21903", &format!("*D_NET ladder {total}"));
        let (output, _) = net_result(
            &scratch("ladder_total.spef", &text_of_net),
            &["--slew", "0"],
        );
        let stderr = text(&output.stderr);
        println!("total {total}: {}", stderr.lines().next().unwrap_or(""));
        assert!(output.status.success(), "a warning does not fail the run");
        assert_eq!(
            stderr.contains("ladder_total.spef:16: warning: net ladder has a *D_NET total of 16.54341 fF, but its *CAP entries add up to 16.21903 fF, 2.00% apart (more than 1%)"),
            warned,
            "{stderr}"
        );
        assert_eq!(stderr.contains("warning"), warned, "{stderr}");
    }
}

/// Run olva net with a report, whether it succeeds or not, and return the report if written.
fn net_result(spef: &Path, extra: &[&str]) -> (Output, Option<String>) {
    let (output, csv) = run_net(spef, extra, false);
    (output, std::fs::read_to_string(&csv).ok())
}

/// The ladder and a copy of it under the name `ladder_two`.
fn two_nets() -> String {
    let net = &LADDER[LADDER.find("*D_NET").unwrap()..];
    let second = net
        .replace("*D_NET ladder", "*D_NET ladder_two")
        .replace("ladder:1", "ladder_two:1")
        .replace("drv:Y", "drv2:Y")
        .replace("s1:A", "s2:A");
    format!("{LADDER}\n{second}")
}

#[test]
fn net_times_only_the_named_nets() {
    let spef = scratch("two_nets.spef", &two_nets());
    let (output, report) = net_result(&spef, &["--slew", "0"]);
    let report = report.expect("a report");
    assert!(output.status.success(), "{}", text(&output.stderr));
    assert!(report.contains("\nladder,") && report.contains("\nladder_two,"));

    let (output, report) = net_result(&spef, &["--slew", "0", "--net", "ladder_two"]);
    let report = report.expect("a report");
    let stderr = text(&output.stderr);
    println!("{stderr}");
    assert!(output.status.success(), "{stderr}");
    assert!(!report.contains("\nladder,"), "{report}");
    assert_eq!(
        report.matches("\nladder_two,").count(),
        9,
        "three nodes, three thresholds"
    );
    assert!(stderr.contains("olva net: 1 net, 3 nodes"), "{stderr}");

    // A name that no file holds fails the run, naming it
    let (output, _) = net_result(
        &spef,
        &["--slew", "0", "--net", "ladder", "--net", "nokit_net"],
    );
    let stderr = text(&output.stderr);
    assert_eq!(output.status.code(), Some(2));
    assert!(
        stderr.contains("--net nokit_net: no such net in the SPEF files"),
        "{stderr}"
    );
}

#[test]
fn the_pin_table_puts_the_driver_first_and_aligns_long_names() {
    // Move the driver's *CONN entry after the sink's, and give the sink a long escaped name
    let long = "u_core\\/u_datapath\\/a_reg\\[15\\]";
    let text_of_net = LADDER
        .replace(
            "*I drv:Y O *D olva_inv_svt\n*I s1:A I *D olva_inv_svt",
            "*I s1:A I *D olva_inv_svt\n*I drv:Y O *D olva_inv_svt",
        )
        .replace("s1:A", &format!("{long}:A"));
    let spef = scratch("ladder_long_names.spef", &text_of_net);
    let (output, _) = net(&spef, "0", &[]);
    assert!(output.status.success(), "{}", text(&output.stderr));
    let table = text(&output.stdout);
    println!("{table}");
    let lines: Vec<&str> = table.lines().collect();
    assert_eq!(lines.len(), 3);
    assert!(lines[1].starts_with("ladder  drv:Y "), "{table}");
    assert!(lines[2].contains(&format!("{long}:A")), "{table}");

    // Every column starts where its header starts, and every line is as long as the others
    let start = |line: &str, word: &str| line.find(word).unwrap();
    assert_eq!(start(lines[1], "olva_inv_svt"), start(lines[0], "cell"));
    assert_eq!(start(lines[2], "olva_inv_svt"), start(lines[0], "cell"));
    assert_eq!(lines[1].len(), lines[2].len(), "{table}");
    assert_eq!(lines[0].len(), lines[1].len(), "{table}");

    // CSV on stdout quotes nothing that needs no quotes and keeps the same order
    let (output, _) = net(&spef, "0", &["--format", "csv"]);
    let csv = text(&output.stdout);
    println!("{csv}");
    let lines: Vec<&str> = csv.lines().collect();
    assert_eq!(
        lines[0],
        "net,pin,cell,route,delay_ps,slew_ps,elmore_ps,dominant_pole_ps"
    );
    assert!(
        lines[1].starts_with("ladder,drv:Y,olva_inv_svt,source,0.000,"),
        "{csv}"
    );
    assert!(
        lines[2].starts_with(&format!("ladder,{long}:A,olva_inv_svt,")),
        "{csv}"
    );
}

#[test]
fn a_refused_mesh_names_its_spef_nodes() {
    // A third resistor closes a loop, so path tracing refuses the net
    let mesh = LADDER.replace("2 ladder:1 s1:A 1\n", "2 ladder:1 s1:A 1\n3 drv:Y s1:A 2\n");
    let (output, _) = net_without_report(
        &scratch("ladder_mesh.spef", &mesh),
        &["--slew", "0", "--engine", "path"],
    );
    let stderr = text(&output.stderr);
    println!("{stderr}");
    assert_eq!(output.status.code(), Some(2));
    let refusal = stderr.lines().next().unwrap();
    assert!(refusal.contains("net ladder refused"), "{stderr}");
    assert!(
        refusal.contains("s1:A") || refusal.contains("drv:Y") || refusal.contains("ladder:1"),
        "{stderr}"
    );
    assert!(
        !refusal.contains("node 0") && !refusal.contains("node 1") && !refusal.contains("node 2"),
        "{stderr}"
    );
}

#[test]
fn cases_check_names_an_unknown_case() {
    let output = olva(&["cases", "check", "nokit_case"]);
    let stderr = text(&output.stderr);
    println!("{stderr}");
    assert!(!output.status.success());
    assert!(
        stderr.contains("tests/cases/index.toml lists no case nokit_case, so nothing was checked"),
        "{stderr}"
    );
    assert!(!stderr.contains("technology LEF"), "{stderr}");
}

#[test]
fn a_wrong_pdk_root_names_the_liberty_header() {
    let spef = scratch("ladder_pdk.spef", LADDER);
    let run_with = |pdk_root: &Path| {
        let output = Command::new(env!("CARGO_BIN_EXE_olva"))
            .args(["net", spef.to_str().unwrap(), "--lib"])
            .args(["lib/olva_1v8__tt_025C_1v80.lib", "--slew", "0"])
            .current_dir(root())
            .env("PDK_ROOT", pdk_root)
            .output()
            .expect("olva runs");
        let stderr = text(&output.stderr);
        println!("PDK_ROOT={}: {stderr}", pdk_root.display());
        assert_eq!(output.status.code(), Some(2));
        stderr
    };

    // A kit folder without the Liberty: the message names the header and not the models
    let empty = root().join("target/test-net-command/nokit_pdk");
    std::fs::create_dir_all(empty.join("sky130A")).unwrap();
    let stderr = run_with(&empty);
    assert!(
        stderr.contains("sky130_fd_sc_hd__tt_025C_1v80.lib"),
        "{stderr}"
    );
    assert!(
        stderr.contains("thresholds, slew derate and units"),
        "{stderr}"
    );
    assert!(!stderr.contains("sky130.lib.spice"), "{stderr}");

    // No kit folder at all
    let nowhere = root().join("target/test-net-command/nokit_nowhere");
    assert!(run_with(&nowhere).contains("holds no sky130A folder"));
}

#[test]
fn tables_prints_the_build_figures_and_the_build_prints_nothing() {
    let output = olva(&["tables"]);
    let stdout = text(&output.stdout);
    println!("{stdout}");
    assert!(output.status.success());
    let lines: Vec<&str> = stdout.lines().collect();
    assert!(lines[0].starts_with("table  threshold"), "{stdout}");
    for (table, alpha) in [("step", "20%"), ("ramp", "50%"), ("step", "80%")] {
        assert!(
            lines
                .iter()
                .any(|line| line.starts_with(table) && line.contains(alpha)),
            "{table} at {alpha}: {stdout}"
        );
    }
    let figures = olva::tables::build_figures().unwrap();
    assert!(
        stdout.contains(&format!("{} bytes", figures.bytes)),
        "{stdout}"
    );

    // The build script writes its figures to a file and nothing to cargo
    let build = std::fs::read_to_string(root().join("build.rs")).unwrap();
    assert!(
        !build.contains("cargo:warning"),
        "build.rs prints cargo warnings"
    );
}
