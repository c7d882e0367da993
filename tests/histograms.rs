// plots/hist.py on small error files

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const HEADER: &str = "net,copy,rd_ohm,sink,position,input,elmore_multiple,k,n,l,\
method,route,delay_s,reference_delay_s,delay_error,slew_s,reference_slew_s,slew_error";

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(name: &str) -> PathBuf {
    let dir = root().join("target/test-histograms").join(name);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

/// Run the script on `text` with Debian's Python, which has matplotlib.
fn hist(dir: &Path, text: &str, select: &str) -> Output {
    let csv = dir.join("errors.csv");
    std::fs::write(&csv, text).unwrap();
    let output = Command::new("/usr/bin/python3")
        .arg(root().join("plots/hist.py"))
        .arg(&csv)
        .arg("--out")
        .arg(dir.join("hist.png"))
        .args(["--select", select])
        .output()
        .expect("/usr/bin/python3 runs");
    println!(
        "hist.py --select {select}: {}\n{}",
        output.status,
        String::from_utf8_lossy(&output.stderr)
    );
    output
}

/// Two sinks under each input, by each method, as read and behind a driver.
fn good() -> String {
    let mut text = format!("{HEADER}\n");
    for (copy, rd) in [("as_read", ""), ("olva_inv_svt.tt_025C_1v80", "3399.100")] {
        for (input, multiple) in [("step", "0"), ("ramp", "0.2"), ("ramp", "1"), ("ramp", "5")] {
            for (method, error) in [
                ("hgamma", "-1.5e-2"),
                ("elmore", "4.4e-1"),
                ("dominant_pole", "-3e-2"),
            ] {
                for sink in ["s1:A", "s2:A"] {
                    text.push_str(&format!(
                        "nokit_net,{copy},{rd},{sink},far,{input},{multiple},1.0,1.0,{multiple},{method},,1e-12,1e-12,{error},,,\n"
                    ));
                }
            }
        }
    }
    text
}

#[test]
fn table_figures_match_hand_values() {
    // h-gamma errors +10% and -20% at each input: mean magnitude 15%, signed mean -5%,
    // standard deviation 15 sqrt 2 = 21.21%, largest -20%
    let dir = scratch("table");
    let text = good()
        .lines()
        .map(|line| {
            let sink_two = line.contains(",s2:A,");
            let line = line.replace("-1.5e-2", if sink_two { "-2e-1" } else { "1e-1" });
            format!("{line}\n")
        })
        .collect::<String>();
    let output = hist(&dir, &text, "wire");
    assert!(output.status.success());
    let printed = String::from_utf8_lossy(&output.stdout);
    println!("{printed}");
    assert!(
        printed.contains("| step | h-gamma | 2 | 15.00 | -5.00 | 21.21 | -20.00 |"),
        "{printed}"
    );
    assert!(
        printed.contains("| ramp of 5 Elmore | Elmore | 2 | 44.00 | +44.00 | 0.00 | +44.00 |"),
        "{printed}"
    );
}

fn fails_with(output: Output, expected: &str) {
    let error = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "{error}");
    assert!(error.contains(expected), "{error}");
}

#[test]
fn draws_both_selections() {
    for select in ["wire", "drivers"] {
        let dir = scratch(select);
        let output = hist(&dir, &good(), select);
        assert!(output.status.success());
        let size = std::fs::metadata(dir.join("hist.png")).unwrap().len();
        assert!(size > 10_000, "{size} bytes");
    }
}

#[test]
fn missing_column_fails() {
    let dir = scratch("missing");
    let text = good().replace("delay_error", "delay_err");
    fails_with(hist(&dir, &text, "wire"), "no column delay_error");
}

#[test]
fn empty_file_fails() {
    let dir = scratch("empty");
    fails_with(hist(&dir, "", "wire"), "empty");
    fails_with(hist(&dir, &format!("{HEADER}\n"), "wire"), "no row");
}

#[test]
fn garbled_number_fails_naming_the_line() {
    let dir = scratch("garbled");
    let text = good().replacen("-1.5e-2", "-1.5e-2x", 1);
    fails_with(
        hist(&dir, &text, "wire"),
        "errors.csv:2: a number does not parse",
    );
    let text = good().replacen(",far,step,0,", ",far,step,,", 1);
    fails_with(hist(&dir, &text, "wire"), "errors.csv:2:");
    let row = good().lines().nth(1).unwrap().to_string();
    let short = format!("{HEADER}\n{}\n", &row[..40]);
    fails_with(hist(&dir, &short, "wire"), "errors.csv:2: the row has");
}
