// olva char from the command line: bad arguments and decks that fail in ngspice

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn olva(dir: &Path, args: &[&str]) -> Output {
    let output = Command::new(env!("CARGO_BIN_EXE_olva"))
        .args(args)
        .current_dir(dir)
        .output()
        .expect("olva runs");
    println!("olva {}: {}", args.join(" "), output.status);
    output
}

fn stderr(output: &Output) -> String {
    let text = String::from_utf8_lossy(&output.stderr).into_owned();
    println!("{text}");
    text
}

/// A project folder with the 1.8 V configuration, the deck templates and one own cell whose
/// netlist is `netlist`.
fn project(name: &str, netlist: &str) -> PathBuf {
    let dir = root().join("target/test-runs/char_command").join(name);
    let _ = std::fs::remove_dir_all(&dir);
    for folder in ["signoff", "decks", "cells"] {
        std::fs::create_dir_all(dir.join(folder)).unwrap();
    }
    std::fs::copy(
        root().join("signoff/olva_1v8.limits.toml"),
        dir.join("signoff/olva_1v8.limits.toml"),
    )
    .unwrap();
    std::fs::write(
        dir.join("signoff/olva_1v8.toml"),
        "include = \"signoff/olva_1v8.limits.toml\"\n\n[library]\ncells = [\"olva_inv_svt\"]\n\n[[cell]]\nname = \"olva_inv_svt\"\nnetlist = \"cells/{cell}.spice\"\n",
    )
    .unwrap();
    std::fs::copy(root().join("decks/char.sp"), dir.join("decks/char.sp")).unwrap();
    std::fs::write(dir.join("cells/olva_inv_svt.spice"), netlist).unwrap();
    dir
}

const PULL_DOWN: &str = "XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15\n";
const PULL_UP: &str = "XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15\n";

/// Characterise the one cell at the nominal corner, which must fail.
fn characterise_fails(dir: &Path) -> String {
    let output = olva(
        dir,
        &["char", "signoff/olva_1v8.toml", "--corner", "tt_025C_1v80"],
    );
    assert!(!output.status.success(), "a broken deck was characterised");
    assert!(
        !dir.join("build/lib/olva_1v8__tt_025C_1v80.lib").exists(),
        "a library was written from a failed run"
    );
    stderr(&output)
}

#[test]
fn failed_operating_point_names_the_deck() {
    // A source inside the cell holds A against the deck's input: no operating point exists
    let netlist = format!(
        ".subckt olva_inv_svt A Y VPWR VGND VPB VNB\n{PULL_DOWN}{PULL_UP}Vhold A VGND 0.9\n.ends\n"
    );
    let error = characterise_fails(&project("operating_point", &netlist));
    let line = error
        .lines()
        .find(|line| line.contains("operating point"))
        .unwrap_or_else(|| panic!("no line names the operating point: {error}"));
    assert!(
        line.contains("olva_inv_svt tt_025C_1v80 char.sp") && line.contains(": log line"),
        "{line}"
    );
}

#[test]
fn aborted_transient_names_the_deck() {
    // The operating point holds, but from 0.2 ns on a current of about 1e30 A oscillates into
    // the output, and the transient stops with a time step too small
    let netlist = format!(
        ".subckt olva_inv_svt A Y VPWR VGND VPB VNB\n{PULL_DOWN}{PULL_UP}Bjump Y VGND I = time > 0.2n ? 1e30 * (1 + sin(1e20 * time)) : 0\n.ends\n"
    );
    let error = characterise_fails(&project("transient", &netlist));
    assert!(
        !error.contains("operating point") && !error.contains("DC solution failed"),
        "the operating point failed too: {error}"
    );
    let line = error
        .lines()
        .find(|line| line.contains("Timestep too small"))
        .unwrap_or_else(|| panic!("no line names the time step: {error}"));
    assert!(
        line.contains("olva_inv_svt tt_025C_1v80 char.sp")
            && line.contains(": log line")
            && line.contains("TRAN"),
        "{line}"
    );
    assert!(error.contains("tran simulation(s) aborted"), "{error}");
}

#[test]
fn the_run_line_names_the_selected_corner_and_cell() {
    let cell = format!(".subckt olva_inv_svt A Y VPWR VGND VPB VNB\n{PULL_DOWN}{PULL_UP}.ends\n");
    let dir = project("selection", &cell);
    let output = olva(
        &dir,
        &[
            "char",
            "signoff/olva_1v8.toml",
            "--corner",
            "tt_025C_1v80",
            "--cell",
            "olva_inv_svt",
        ],
    );
    assert!(output.status.success(), "{}", stderr(&output));
    let library =
        std::fs::read_to_string(dir.join("build/lib/olva_1v8__tt_025C_1v80.lib")).unwrap();
    let run = library
        .lines()
        .find(|line| line.contains("Run: olva char"))
        .unwrap_or_else(|| panic!("no run line in\n{library}"));
    println!("{run}");
    assert!(
        run.contains("Run: olva char signoff/olva_1v8.toml --corner tt_025C_1v80 --cell olva_inv_svt --out build/lib,"),
        "{run}"
    );
}

#[test]
fn misspelt_flag_fails_by_name() {
    let output = olva(&root(), &["char", "--cornr", "tt_025C_1v80"]);
    assert!(!output.status.success());
    assert!(stderr(&output).contains("--cornr"));
}

#[test]
fn missing_flag_value_fails_by_name() {
    let output = olva(&root(), &["char", "--corner"]);
    assert!(!output.status.success());
    let error = stderr(&output);
    assert!(
        error.contains("--corner") && error.contains("value"),
        "{error}"
    );
}

#[test]
fn every_subcommand_has_help() {
    for args in [
        &["char", "--help"][..],
        &["net", "--help"],
        &["cases", "--help"],
        &["cases", "check", "--help"],
        &["pending", "--help"],
        &["prove", "--help"],
        &["prove", "solver", "--help"],
        &["prove", "study", "--help"],
        &["prove", "unseen", "--help"],
        &["prove", "region", "--help"],
        &["tables", "--help"],
    ] {
        let output = olva(&root(), args);
        let text = String::from_utf8_lossy(&output.stdout);
        assert!(
            output.status.success() && text.contains("Usage: olva"),
            "olva {}: {text}",
            args.join(" ")
        );
    }
}
