// Generated cases: index, git, regeneration and the check

use std::collections::BTreeSet;
use std::path::{Path, PathBuf};
use std::process::Command;

use olva::cases::write::number;
use olva::kit::Kit;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn cases_dir() -> PathBuf {
    root().join("tests/cases")
}

fn lef() -> PathBuf {
    Kit::from_env().expect("kit").tech_lef()
}

fn index() -> Vec<toml::Value> {
    let path = cases_dir().join("index.toml");
    let text = std::fs::read_to_string(&path).expect("tests/cases/index.toml");
    let value: toml::Value = toml::from_str(&text).expect("index TOML");
    value["case"].as_array().expect("[[case]] entries").clone()
}

fn field<'a>(entry: &'a toml::Value, name: &str) -> &'a str {
    entry[name]
        .as_str()
        .unwrap_or_else(|| panic!("{name} in {entry}"))
}

/// Files under `dir`, relative to it, leaving out `paths/`.
fn files_under(dir: &Path, prefix: &str, found: &mut BTreeSet<String>) {
    for entry in std::fs::read_dir(dir).expect("readable folder") {
        let entry = entry.expect("folder entry");
        let name = entry.file_name().to_string_lossy().to_string();
        let relative = format!("{prefix}{name}");
        if entry.file_type().expect("file type").is_dir() {
            if relative != "paths" {
                files_under(&entry.path(), &format!("{relative}/"), found);
            }
        } else {
            found.insert(relative);
        }
    }
}

/// A fresh scratch folder for one test.
fn scratch(tag: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("olva_cases_{tag}_{}", std::process::id()));
    if dir.exists() {
        std::fs::remove_dir_all(&dir).expect("old scratch folder");
    }
    std::fs::create_dir_all(&dir).expect("scratch folder");
    dir
}

/// A copy of one committed case with an index of its own; returns the folder, the SPEF and
/// the sidecar paths.
fn copy_case(name: &str, tag: &str) -> (PathBuf, PathBuf, PathBuf) {
    let dir = scratch(tag);
    let entry = index()
        .into_iter()
        .find(|entry| field(entry, "name") == name)
        .unwrap_or_else(|| panic!("{name} is not in the index"));
    let spef = dir.join(field(&entry, "spef"));
    let sidecar = dir.join(field(&entry, "sidecar"));
    std::fs::create_dir_all(spef.parent().unwrap()).unwrap();
    std::fs::copy(cases_dir().join(field(&entry, "spef")), &spef).expect("copy SPEF");
    std::fs::copy(cases_dir().join(field(&entry, "sidecar")), &sidecar).expect("copy sidecar");
    let mut table = toml::map::Map::new();
    table.insert("case".into(), toml::Value::Array(vec![entry]));
    let text = toml::to_string(&toml::Value::Table(table)).expect("index text");
    std::fs::write(dir.join("index.toml"), text).expect("index");
    (dir, spef, sidecar)
}

/// Rewrite the value of element `id` in a SPEF section (`*CAP` or `*RES`).
fn edit_spef(path: &Path, section: &str, id: &str, change: impl Fn(f64) -> f64) {
    let text = std::fs::read_to_string(path).unwrap();
    let mut inside = false;
    let mut edited = 0;
    let lines: Vec<String> = text
        .lines()
        .map(|line| {
            if line.starts_with('*') {
                inside = line == section;
                return line.to_string();
            }
            let mut words: Vec<String> = line.split_whitespace().map(String::from).collect();
            if inside && words.first().map(String::as_str) == Some(id) {
                let last = words.last_mut().unwrap();
                *last = number(change(last.parse().unwrap()));
                edited += 1;
                return words.join(" ");
            }
            line.to_string()
        })
        .collect();
    assert_eq!(edited, 1, "{section} {id} in {}", path.display());
    std::fs::write(path, lines.join("\n") + "\n").unwrap();
}

/// Apply `change` to the sidecar entry `id` of `section` (resistors or capacitors).
fn edit_sidecar(path: &Path, section: &str, id: usize, change: impl Fn(&str) -> Option<String>) {
    let text = std::fs::read_to_string(path).unwrap();
    let marker = format!("{{ id = {id},");
    let mut current = "";
    let mut edited = 0;
    let mut lines = Vec::new();
    for line in text.lines() {
        if let Some((name, _)) = line.split_once(" = [") {
            current = if name == "resistors" || name == "capacitors" {
                name
            } else {
                ""
            };
        }
        if current == section && line.trim_start().starts_with(&marker) {
            edited += 1;
            lines.extend(change(line));
        } else {
            lines.push(line.to_string());
        }
    }
    assert_eq!(edited, 1, "{section} {id} in {}", path.display());
    std::fs::write(path, lines.join("\n") + "\n").unwrap();
}

fn check_dir(dir: &Path, only: &[&str]) -> Result<olva::cases::Checked, Vec<String>> {
    let only: Vec<String> = only.iter().map(|s| s.to_string()).collect();
    let result = olva::cases::check(&lef(), dir, &only);
    if let Err(faults) = &result {
        for fault in faults {
            eprintln!("  fault: {fault}");
        }
    }
    result
}

#[test]
fn index_files_exist_and_are_tracked_by_git() {
    let output = Command::new("git")
        .args(["ls-files", "--", "tests/cases"])
        .current_dir(root())
        .output()
        .expect("git must run to list the tracked cases");
    assert!(
        output.status.success(),
        "git ls-files failed: {}",
        String::from_utf8_lossy(&output.stderr)
    );
    let tracked: BTreeSet<String> = String::from_utf8(output.stdout)
        .expect("git output")
        .lines()
        .map(String::from)
        .collect();
    assert!(
        tracked.contains("tests/cases/index.toml"),
        "index.toml is not tracked"
    );

    let entries = index();
    eprintln!("index lists {} cases", entries.len());
    for entry in &entries {
        for key in ["spef", "sidecar"] {
            let relative = field(entry, key);
            assert!(
                cases_dir().join(relative).is_file(),
                "{}: {relative} is missing",
                field(entry, "name")
            );
            assert!(
                tracked.contains(&format!("tests/cases/{relative}")),
                "{}: {relative} is not tracked by git",
                field(entry, "name")
            );
        }
    }
}

#[test]
fn every_case_file_is_in_the_index() {
    let mut listed = BTreeSet::new();
    for entry in index() {
        listed.insert(field(&entry, "spef").to_string());
        listed.insert(field(&entry, "sidecar").to_string());
    }
    let mut found = BTreeSet::new();
    files_under(&cases_dir(), "", &mut found);
    let mut count = 0;
    // The driver playback's own cases are written by tests/driver_model.rs and indexed by no one
    let own = format!("{}/", olva::prove::playback::DRIVER_CASES);
    for file in &found {
        if file.starts_with(&own) {
            continue;
        }
        if file.ends_with(".spef") || file.ends_with(".src.toml") {
            assert!(
                listed.contains(file),
                "{file} is not in tests/cases/index.toml"
            );
            count += 1;
        }
    }
    eprintln!("{count} case files, all listed");
    assert_eq!(count, listed.len());
}

#[test]
fn generation_repeats_the_committed_cases() {
    let dir = scratch("generate");
    let made = olva::cases::generate(&lef(), &dir).expect("generation");
    eprintln!(
        "generated {} cases, {} resistors, {} capacitors",
        made.cases, made.resistors, made.capacitors
    );

    let mut fresh = BTreeSet::new();
    files_under(&dir, "", &mut fresh);
    let mut committed = BTreeSet::new();
    files_under(&cases_dir(), "", &mut committed);
    committed.retain(|file| {
        file == "index.toml"
            || olva::cases::FOLDERS
                .iter()
                .any(|folder| file.starts_with(&format!("{folder}/")))
    });
    assert_eq!(fresh, committed, "file lists differ; rerun olva cases");
    for file in &fresh {
        let a = std::fs::read(dir.join(file)).unwrap();
        let b = std::fs::read(cases_dir().join(file)).unwrap();
        assert!(a == b, "{file} differs from a fresh run; rerun olva cases");
    }
    eprintln!("{} files equal a fresh run", fresh.len());
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn check_passes_on_committed_cases() {
    let checked = check_dir(&cases_dir(), &[]).expect("the committed cases agree with the LEF");
    eprintln!(
        "{} cases, {} elements agree",
        checked.cases, checked.elements
    );
    assert_eq!(checked.cases, index().len());
    assert!(checked.elements > 60_000, "{} elements", checked.elements);

    // single_pole has 2 elements, fork_met2 has 6 cuts and 23 pi sections of 3 elements each
    let checked = check_dir(&cases_dir(), &["single_pole", "fork_met2"]).expect("two cases");
    assert_eq!((checked.cases, checked.elements), (2, 2 + 6 + 23 * 3));
}

#[test]
fn check_finds_kilohms_written_as_ohms() {
    let (dir, spef, _) = copy_case("line_li1", "kilohm");
    edit_spef(&spef, "*RES", "7", |ohms| ohms / 1000.0);
    let faults = check_dir(&dir, &[]).unwrap_err();
    assert_eq!(faults.len(), 1);
    assert!(faults[0].starts_with("line_li1: net line_li1, resistor 7 (li1, 10 um x 0.17 um)"));
    assert!(faults[0].contains("SPEF has 0.752941176 ohm, the LEF gives 752.941176 ohm"));
    assert!(faults[0].contains("LAYER li1, RESISTANCE RPERSQ"));
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn check_tolerance_is_one_part_per_million() {
    for (factor, passes) in [
        (1.0 + 2e-6, false),
        (1.0 - 2e-6, false),
        (1.0 + 5e-7, true),
        (1.0 - 5e-7, true),
    ] {
        eprintln!("resistor 3 and capacitor 4 of fork_met1 times {factor}");
        let (dir, spef, _) = copy_case("fork_met1", "tolerance");
        edit_spef(&spef, "*RES", "3", |ohms| ohms * factor);
        edit_spef(&spef, "*CAP", "4", |femtofarads| femtofarads * factor);
        let result = check_dir(&dir, &[]);
        if passes {
            assert!(result.is_ok());
        } else {
            let faults = result.unwrap_err();
            assert_eq!(faults.len(), 2);
            assert!(faults[0].contains("net fork_met1, resistor 3 (met1"));
            assert!(faults[1].contains("net fork_met1, capacitor 4 (met1"));
        }
        std::fs::remove_dir_all(&dir).ok();
    }

    // The sidecar's own value is held to the same tolerance
    let (dir, _, sidecar) = copy_case("fork_met1", "sidecar_value");
    edit_sidecar(&sidecar, "resistors", 3, |line| {
        Some(line.replace("ohms = 8.92857143", "ohms = 8.92859"))
    });
    let faults = check_dir(&dir, &[]).unwrap_err();
    assert_eq!(faults.len(), 1);
    assert!(faults[0].contains("resistor 3") && faults[0].contains("sidecar has 8.92859 ohm"));
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn check_finds_capacitor_without_entry_and_entry_without_capacitor() {
    let (dir, _, sidecar) = copy_case("fork_li1", "no_entry");
    edit_sidecar(&sidecar, "capacitors", 5, |_| None);
    let faults = check_dir(&dir, &[]).unwrap_err();
    assert_eq!(faults.len(), 1);
    assert!(faults[0].starts_with("fork_li1: net fork_li1, capacitor 5"));
    assert!(faults[0].contains("no sidecar entry"));

    edit_sidecar(&sidecar, "capacitors", 6, |line| {
        Some(format!("{line}\n{}", line.replace("id = 6", "id = 900")))
    });
    let faults = check_dir(&dir, &[]).unwrap_err();
    assert_eq!(faults.len(), 2, "all faults come back");
    assert!(faults[1].contains("capacitor 900") && faults[1].contains("not in the SPEF"));
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn check_finds_wrong_cite_and_narrow_wire() {
    let (dir, _, sidecar) = copy_case("fork_met1", "cite");
    edit_sidecar(&sidecar, "resistors", 2, |line| {
        Some(line.replace(
            "LAYER met1, RESISTANCE RPERSQ",
            "LAYER met2, RESISTANCE RPERSQ",
        ))
    });
    let faults = check_dir(&dir, &[]).unwrap_err();
    assert_eq!(faults.len(), 1);
    assert!(faults[0].contains("net fork_met1, resistor 2"));
    assert!(faults[0].contains("cites \"sky130_fd_sc_hd nominal technology LEF, LAYER met2"));
    std::fs::remove_dir_all(&dir).ok();

    // A via cited as a wire
    let (dir, _, sidecar) = copy_case("fork_met1", "via_cite");
    edit_sidecar(&sidecar, "resistors", 1, |line| {
        Some(line.replace(
            "LAYER mcon, RESISTANCE\"",
            "LAYER mcon, RESISTANCE RPERSQ\"",
        ))
    });
    let faults = check_dir(&dir, &[]).unwrap_err();
    assert_eq!(faults.len(), 1);
    assert!(faults[0].contains("resistor 1 (mcon, 1 cut)"));
    std::fs::remove_dir_all(&dir).ok();

    // 0.13 um of met1 is below its LEF WIDTH of 0.14 um
    let (dir, _, sidecar) = copy_case("fork_met1", "narrow");
    edit_sidecar(&sidecar, "capacitors", 2, |line| {
        Some(line.replace("width_um = 0.14", "width_um = 0.13"))
    });
    let faults = check_dir(&dir, &[]).unwrap_err();
    assert_eq!(faults.len(), 1);
    assert!(faults[0].contains("capacitor 2") && faults[0].contains("below the LEF WIDTH"));
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn check_names_unknown_case_and_bad_files() {
    let faults = check_dir(&cases_dir(), &["nokit"]).unwrap_err();
    assert_eq!(faults.len(), 1);
    assert!(faults[0].contains("no case nokit"));

    // Missing sidecar
    let (dir, _, sidecar) = copy_case("single_pole", "missing");
    std::fs::remove_file(&sidecar).unwrap();
    let faults = check_dir(&dir, &[]).unwrap_err();
    assert!(faults[0].contains("single_pole.src.toml"), "{faults:?}");

    // Garbled sidecar
    std::fs::write(&sidecar, "case = \"single_pole\n").unwrap();
    let faults = check_dir(&dir, &[]).unwrap_err();
    assert!(faults[0].contains("single_pole.src.toml"), "{faults:?}");

    // A SPEF that the reader refuses
    let (dir, spef, _) = copy_case("single_pole", "refused");
    let text = std::fs::read_to_string(&spef).unwrap();
    std::fs::write(&spef, text.replace("*R_UNIT 1 OHM", "*R_UNIT 1 NOKIT")).unwrap();
    let faults = check_dir(&dir, &[]).unwrap_err();
    assert!(faults[0].contains("single_pole.spef"), "{faults:?}");

    // Missing and garbled index
    std::fs::write(dir.join("index.toml"), "[[case]\n").unwrap();
    let faults = check_dir(&dir, &[]).unwrap_err();
    assert!(faults[0].contains("index.toml"), "{faults:?}");
    std::fs::remove_file(dir.join("index.toml")).unwrap();
    let faults = check_dir(&dir, &[]).unwrap_err();
    assert!(faults[0].contains("index.toml"), "{faults:?}");
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn single_pole_file_has_one_resistor_and_one_capacitor_on_the_sink() {
    let nets = olva::spef::read_file(&cases_dir().join("nets/single_pole.spef")).expect("SPEF");
    assert_eq!(nets.len(), 1);
    let net = nets[0].as_ref().expect("net");
    assert_eq!(net.resistors.len(), 1);
    assert_eq!(net.capacitors.len(), 1);
    let sink = net.sinks().next().expect("one sink").node;
    assert_eq!(net.capacitors[0].node, sink);
    assert_eq!(net.nodes[sink], "s1:A");
    assert_eq!(net.cap[net.driver_node()], 0.0);
    eprintln!(
        "single_pole: {} ohm, {} F",
        net.resistors[0].ohms, net.capacitors[0].farads
    );
}
