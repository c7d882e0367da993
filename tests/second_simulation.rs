// Second simulations of pin capacitance, leakage and energy

use std::collections::HashMap;
use std::path::{Path, PathBuf};
use std::sync::OnceLock;

use olva::char::config::{self, Corner, Library};
use olva::char::deck::{Template, Values};
use olva::char::{self, measure, run, CellModel, Part, Setup};
use olva::kit::Kit;

/// A cell and corner held by second simulations, with the lone devices of its leakage states
/// and its characterised model, made once for all tests.
struct Subject {
    model: OnceLock<CellModel>,
    config: &'static str,
    cell: &'static str,
    corner: &'static str,
    pull_down: &'static str,
    pull_up: &'static str,
}

static SVT: Subject = Subject {
    model: OnceLock::new(),
    config: "signoff/olva_1v8.toml",
    cell: "olva_inv_svt",
    corner: "tt_025C_1v80",
    pull_down: "sky130_fd_pr__nfet_01v8 w=1.0 l=0.15",
    pull_up: "sky130_fd_pr__pfet_01v8 w=2.0 l=0.15",
};

static FIVE_VOLT: Subject = Subject {
    model: OnceLock::new(),
    config: "signoff/olva_5v0.toml",
    cell: "olva_inv_5v",
    corner: "tt_025C_5v00",
    pull_down: "sky130_fd_pr__nfet_g5v0d10v5 w=2.0 l=0.5",
    pull_up: "sky130_fd_pr__pfet_g5v0d10v5 w=4.0 l=0.5",
};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn setup(subject: &Subject, runs: &str) -> (Setup, Library) {
    let kit = Kit::from_env().expect("kit");
    let header = kit.header().expect("kit header");
    let library = config::load(&root().join(subject.config), &root(), &kit).expect("library");
    let setup = Setup {
        kit,
        header,
        decks: root().join("decks"),
        runs: root()
            .join("target/test-runs/second_simulation")
            .join(subject.cell)
            .join(runs),
        workers: 2,
    };
    (setup, library)
}

fn corner(subject: &Subject, library: &Library) -> Corner {
    library
        .corners
        .iter()
        .find(|c| c.name == subject.corner)
        .expect("corner")
        .clone()
}

fn cell(subject: &Subject, library: &Library) -> config::Cell {
    library
        .cells
        .iter()
        .find(|c| c.name == subject.cell)
        .expect("cell")
        .clone()
}

/// The characterised model of a subject; tests that need it at once wait for one run.
fn model(subject: &Subject) -> CellModel {
    subject
        .model
        .get_or_init(|| {
            let (setup, library) = setup(subject, "characterise");
            eprintln!("characterising {} at {}", subject.cell, subject.corner);
            let results = char::characterise(
                &setup,
                &library,
                &[cell(subject, &library)],
                &[corner(subject, &library)],
            )
            .expect("characterisation");
            results[0].1[0].clone()
        })
        .clone()
}

/// Run a deck once and return its printed values.
fn simulate(setup: &Setup, deck: String, folder: &str) -> HashMap<String, f64> {
    let job = run::Job {
        dir: setup.runs.join(folder),
        deck,
        label: folder.to_string(),
        env: Vec::new(),
    };
    eprintln!("simulating {folder}");
    let log = run::run(&job).expect("ngspice run");
    measure::parse(folder, &log, &|name| name.to_string()).expect("measurements")
}

fn fields(setup: &Setup, subject: &Subject, library: &Library, corner: &Corner) -> Values {
    let mut values = char::globals(setup, &cell(subject, library), corner).expect("deck fields");
    values.insert("frequency".into(), "1e6".into());
    values.insert("pull_down".into(), subject.pull_down.into());
    values.insert("pull_up".into(), subject.pull_up.into());
    values
}

fn render(template: &Path, globals: &Values, points: &[Values]) -> String {
    Template::read(template)
        .unwrap()
        .render(globals, points)
        .unwrap()
}

fn pin_capacitance_matches_small_signal_integral(subject: &Subject) {
    let (setup, library) = setup(subject, "pincap_ac");
    let corner = corner(subject, &library);

    // Integrate the small-signal input capacitance over the input swing
    let steps = 120;
    let points: Vec<Values> = (0..=steps)
        .map(|k| {
            let mut point = Values::new();
            point.insert("point".into(), k.to_string());
            point.insert(
                "input".into(),
                format!("{:e}", corner.vdd * k as f64 / steps as f64),
            );
            point
        })
        .collect();
    let deck = render(
        &root().join("decks/pincap_ac.sp"),
        &fields(&setup, subject, &library, &corner),
        &points,
    );
    let values = simulate(&setup, deck, "pincap_ac");
    let capacitance: Vec<f64> = (0..=steps)
        .map(|k| {
            measure::take(
                &values,
                "pincap_ac.sp",
                &format!("input_capacitance_{k}"),
                "bias",
            )
            .unwrap()
        })
        .collect();
    let step = corner.vdd / steps as f64;
    let charge: f64 = capacitance
        .windows(2)
        .map(|pair| (pair[0] + pair[1]) / 2.0 * step)
        .sum();
    let small_signal = charge / corner.vdd;

    let model = model(subject);
    eprintln!(
        "{} at {}: charge over swing: rise {:.4} fF, fall {:.4} fF; small-signal integral {:.4} fF",
        subject.cell,
        subject.corner,
        model.rise_capacitance * 1e15,
        model.fall_capacitance * 1e15,
        small_signal * 1e15
    );
    for (edge, value) in [
        ("rise", model.rise_capacitance),
        ("fall", model.fall_capacitance),
    ] {
        let error = (value - small_signal).abs() / small_signal;
        assert!(
            error < 0.01,
            "{} {edge} capacitance {value:e} F against {small_signal:e} F ({:.1}%)",
            subject.cell,
            error * 100.0
        );
    }
}

#[test]
fn svt_pin_capacitance_matches_small_signal_integral() {
    pin_capacitance_matches_small_signal_integral(&SVT);
}

#[test]
fn five_volt_pin_capacitance_matches_small_signal_integral() {
    pin_capacitance_matches_small_signal_integral(&FIVE_VOLT);
}

fn leakage_matches_lone_devices(subject: &Subject) {
    let (setup, library) = setup(subject, "leakage_devices");
    let corner = corner(subject, &library);
    let deck = render(
        &root().join("tests/cases/leakage_devices.sp"),
        &fields(&setup, subject, &library, &corner),
        &[],
    );
    let values = simulate(&setup, deck, "leakage_devices");
    let pull_down = corner.vdd
        * measure::take(&values, "leakage_devices.sp", "pull_down_off", "lone nfet").unwrap();
    let pull_up = corner.vdd
        * measure::take(&values, "leakage_devices.sp", "pull_up_off", "lone pfet").unwrap();

    // Input low leaves the pull-down off, and input high the pull-up
    let model = model(subject);
    eprintln!(
        "{} at {}: leakage input low {:.4} pW against pull-down {:.4} pW; input high {:.4} pW against pull-up {:.4} pW",
        subject.cell,
        subject.corner,
        model.leakage_low * 1e12,
        pull_down * 1e12,
        model.leakage_high * 1e12,
        pull_up * 1e12
    );
    for (state, cell, device) in [
        ("A low", model.leakage_low, pull_down),
        ("A high", model.leakage_high, pull_up),
    ] {
        let error = (cell - device).abs() / device;
        assert!(
            error < 0.01,
            "{} {state}: cell {cell:e} W against lone device {device:e} W",
            subject.cell
        );
    }
}

#[test]
fn svt_leakage_matches_lone_devices() {
    leakage_matches_lone_devices(&SVT);
}

#[test]
fn five_volt_leakage_matches_lone_devices() {
    leakage_matches_lone_devices(&FIVE_VOLT);
}

fn energy_at_largest_load_is_the_load_charge(subject: &Subject) {
    // A sharp edge into the largest load: the supply gives the load C V^2 on a rising
    // output and almost nothing on a falling one, so internal energy is a small share
    let model = model(subject);
    let (_, library) = setup(subject, "energy");
    let vdd = corner(subject, &library).vdd;
    let last = model.loads.len() - 1;
    let load_energy = model.loads[last] * vdd * vdd;
    let rise = model.rise_energy[0][last];
    let fall = model.fall_energy[0][last];
    eprintln!(
        "{} at {}: slew {} ps, load {} fF: C V^2 {:.2} fJ, internal rise {:.3} fJ, fall {:.3} fJ",
        subject.cell,
        subject.corner,
        model.slews[0] * 1e12,
        model.loads[last] * 1e15,
        load_energy * 1e15,
        rise * 1e15,
        fall * 1e15
    );
    assert!(
        rise > 0.0 && rise < 0.1 * load_energy,
        "rise energy {rise:e} J against C V^2 {load_energy:e} J"
    );
    assert!(
        fall.abs() < 0.1 * load_energy,
        "fall energy {fall:e} J against C V^2 {load_energy:e} J"
    );
    assert!(
        rise + fall > 0.0,
        "rise plus fall energy {:e} J",
        rise + fall
    );
}

#[test]
fn svt_energy_at_largest_load_is_the_load_charge() {
    energy_at_largest_load_is_the_load_charge(&SVT);
}

#[test]
fn five_volt_energy_at_largest_load_is_the_load_charge() {
    energy_at_largest_load_is_the_load_charge(&FIVE_VOLT);
}

/// Share by which `merged` differs from `separate`.
fn differs(merged: f64, separate: f64) -> f64 {
    (merged - separate).abs() / separate.abs()
}

#[test]
fn merged_run_matches_separate_runs() {
    // The pin capacitance and the leakage, each alone in a run of the same deck, against the
    // characterisation's one run, in which they share the models with every table point
    let subject = &SVT;
    let (setup, library) = setup(subject, "separate");
    let corner = corner(subject, &library);
    let cell = cell(subject, &library);
    let axes = library.axes_at(&corner.name, &cell.name).unwrap();
    let deck = |part: &Part| char::render(&setup, axes, &cell, &corner, part).unwrap();
    let pincap = Part {
        delay: Vec::new(),
        band: 0,
        settle: axes.settle,
        pincap: true,
        leakage: false,
    };
    let leakage = Part {
        delay: Vec::new(),
        band: 0,
        settle: axes.settle,
        pincap: false,
        leakage: true,
    };
    let values = simulate(&setup, deck(&pincap), "pincap");
    let (rise, fall) = char::pin_capacitance(&values, "pincap", corner.vdd).unwrap();
    let values = simulate(&setup, deck(&leakage), "leakage");
    let (low, high) = char::leakage(&values, "leakage", corner.vdd).unwrap();

    let model = model(subject);
    let pairs = [
        ("rise capacitance", model.rise_capacitance, rise),
        ("fall capacitance", model.fall_capacitance, fall),
        ("leakage, input low", model.leakage_low, low),
        ("leakage, input high", model.leakage_high, high),
    ];
    for (name, merged, separate) in pairs {
        eprintln!(
            "{name}: merged {merged:e}, separate {separate:e}, {:.2e} apart",
            differs(merged, separate)
        );
    }
    for (name, merged, separate) in pairs {
        assert!(
            differs(merged, separate) < 1e-3,
            "{name}: merged run {merged:e} against separate run {separate:e}"
        );
    }
}
