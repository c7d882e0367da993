// olva net from the command line

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

/// Two sections of 1 kohm and 10 fF; the far sink's 10 fF holds olva_inv_svt's 3.78151 fF pin.
const LADDER: &str = "\
*SPEF \"IEEE 1481-1998\"
*DESIGN \"ladder\"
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

*D_NET ladder 16.21849
*CONN
*I drv:Y O *D olva_inv_svt
*I s1:A I *D olva_inv_svt
*CAP
1 ladder:1 10
2 s1:A 6.21849
*RES
1 drv:Y ladder:1 1
2 ladder:1 s1:A 1
*END
";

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

fn net(spef: &Path, slew: &str, extra: &[&str]) -> Output {
    let spef = spef.to_str().unwrap();
    let mut args = vec![
        "net",
        spef,
        "--lib",
        "lib/olva_1v8__tt_025C_1v80.lib",
        "--slew",
        slew,
    ];
    args.extend_from_slice(extra);
    olva(&args)
}

fn text(bytes: &[u8]) -> String {
    String::from_utf8_lossy(bytes).into_owned()
}

/// Columns of the report row of one node.
fn row(output: &Output, node: &str) -> Vec<String> {
    let stdout = text(&output.stdout);
    let mut lines = stdout.lines();
    let header: Vec<&str> = lines.next().expect("header").split(',').collect();
    assert_eq!(header, olva::report::HEADER.split(',').collect::<Vec<_>>());
    lines
        .map(|line| line.split(',').map(str::to_string).collect::<Vec<_>>())
        .find(|fields| fields[1] == node)
        .unwrap_or_else(|| panic!("no row for {node} in\n{stdout}"))
}

fn number(field: &str) -> f64 {
    field
        .parse()
        .unwrap_or_else(|_| panic!("'{field}' is not a number"))
}

#[test]
fn ladder_moments_match_the_hand_values() {
    let output = net(&scratch("ladder.spef", LADDER), "0", &[]);
    assert!(output.status.success(), "{}", text(&output.stderr));

    // Far node: m1 -30 ps, m2 800 ps^2, m3 -21000 ps^3, Elmore 30 ps
    let far = row(&output, "s1:A");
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
    let source = row(&output, "drv:Y");
    assert_eq!(source[2], "driver");
    assert!(
        source[7..13].iter().all(|field| field.is_empty()),
        "{source:?}"
    );
}

#[test]
fn slew_sets_l_through_the_kit_thresholds() {
    // 18 ps between 20% and 80% is a 30 ps ramp, so l = 30 / 30 at the far node
    let output = net(&scratch("ladder_ramp.spef", LADDER), "18ps", &[]);
    assert!(output.status.success(), "{}", text(&output.stderr));
    let l = number(&row(&output, "s1:A")[12]);
    assert!((l - 1.0).abs() < 1e-6, "l = {l}");
}

#[test]
fn refused_nets_exit_with_status_two() {
    let bad = LADDER.replace("2 ladder:1 s1:A 1", "2 ladder:1 s1:A 0");
    let output = net(&scratch("zero.spef", &bad), "0", &[]);
    assert_eq!(output.status.code(), Some(2));
    let stderr = text(&output.stderr);
    assert!(
        stderr.contains("zero.spef:25: net ladder refused: resistor 2 has zero resistance"),
        "{stderr}"
    );
    assert_eq!(
        text(&output.stdout).lines().count(),
        1,
        "only the header is written"
    );

    // A truncated file
    let cut = &LADDER[..LADDER.find("*RES").unwrap()];
    let output = net(&scratch("cut.spef", cut), "0", &[]);
    assert_eq!(output.status.code(), Some(2));
    assert!(text(&output.stderr).contains("ends inside net ladder"));

    // A *L more than 1% from the Liberty
    let loaded = LADDER.replace("*I s1:A I *D", "*I s1:A I *L 4.2 *D");
    let output = net(&scratch("loaded.spef", &loaded), "0", &[]);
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
