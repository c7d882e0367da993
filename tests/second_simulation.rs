// Second simulations of pin capacitance, leakage and energy

use std::path::{Path, PathBuf};
use std::sync::OnceLock;

use olva::char::config::{self, Corner, Library};
use olva::char::deck::{Template, Values};
use olva::char::{self, measure, run, CellModel, Setup, LOADS, SLEWS};
use olva::kit::Kit;

const CELL: &str = "olva_inv_svt";
const CORNER: &str = "tt_025C_1v80";

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn setup(runs: &str) -> (Setup, Library) {
    let kit = Kit::from_env().expect("kit");
    let header = kit.header().expect("kit header");
    let library =
        config::load(&root().join("signoff/olva_1v8.toml"), &root(), &kit).expect("library");
    let setup = Setup {
        kit,
        header,
        decks: root().join("decks"),
        runs: root().join("target/test-runs").join(runs),
        workers: 2,
    };
    (setup, library)
}

fn corner(library: &Library) -> Corner {
    library
        .corners
        .iter()
        .find(|c| c.name == CORNER)
        .expect("corner")
        .clone()
}

/// The characterised model of the cell, made once for all tests.
fn model() -> &'static CellModel {
    static MODEL: OnceLock<CellModel> = OnceLock::new();
    MODEL.get_or_init(|| {
        let (setup, library) = setup("characterise");
        let cell = library
            .cells
            .iter()
            .find(|c| c.name == CELL)
            .expect("cell")
            .clone();
        let corner = corner(&library);
        eprintln!("characterising {CELL} at {CORNER}");
        let results =
            char::characterise(&setup, &library, &[cell], &[corner]).expect("characterisation");
        results[0].1[0].clone()
    })
}

/// Run a deck template once and return its printed values.
fn simulate(
    setup: &Setup,
    template: &Path,
    globals: &Values,
    points: &[Values],
    folder: &str,
) -> std::collections::HashMap<String, f64> {
    let deck = Template::read(template)
        .unwrap()
        .render(globals, points)
        .unwrap();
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

fn fields(setup: &Setup, library: &Library, corner: &Corner) -> Values {
    let cell = library.cells.iter().find(|c| c.name == CELL).expect("cell");
    let mut values = char::globals(setup, cell, corner).expect("deck fields");
    values.insert("frequency".into(), "1e6".into());
    values
}

#[test]
fn pin_capacitance_matches_small_signal_integral() {
    let (setup, library) = setup("pincap_ac");
    let corner = corner(&library);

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
    let values = simulate(
        &setup,
        &root().join("decks/pincap_ac.sp"),
        &fields(&setup, &library, &corner),
        &points,
        "pincap_ac",
    );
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

    let model = model();
    eprintln!(
        "charge over swing: rise {:.4} fF, fall {:.4} fF; small-signal integral {:.4} fF",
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
            "{edge} capacitance {value:e} F against {small_signal:e} F ({:.1}%)",
            error * 100.0
        );
    }
}

#[test]
fn leakage_matches_lone_devices() {
    let (setup, library) = setup("leakage_devices");
    let corner = corner(&library);
    let values = simulate(
        &setup,
        &root().join("tests/cases/leakage_devices.sp"),
        &fields(&setup, &library, &corner),
        &[],
        "leakage_devices",
    );
    let pull_down = corner.vdd
        * measure::take(&values, "leakage_devices.sp", "pull_down_off", "lone nfet").unwrap();
    let pull_up = corner.vdd
        * measure::take(&values, "leakage_devices.sp", "pull_up_off", "lone pfet").unwrap();

    // Input low leaves the pull-down off, and input high the pull-up
    let model = model();
    eprintln!(
        "leakage: input low {:.4} pW against pull-down {:.4} pW; input high {:.4} pW against pull-up {:.4} pW",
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
            "{state}: cell {cell:e} W against lone device {device:e} W"
        );
    }
}

#[test]
fn energy_at_largest_load_is_the_load_charge() {
    // A sharp edge into the largest load: the supply gives the load C V^2 on a rising
    // output and almost nothing on a falling one, so internal energy is a small share
    let model = model();
    let (_, library) = setup("energy");
    let vdd = corner(&library).vdd;
    let last = LOADS.len() - 1;
    let load_energy = LOADS[last] * vdd * vdd;
    let rise = model.rise_energy[0][last];
    let fall = model.fall_energy[0][last];
    eprintln!(
        "slew {} ps, load {} fF: C V^2 {:.2} fJ, internal rise {:.3} fJ, fall {:.3} fJ",
        SLEWS[0] * 1e12,
        LOADS[last] * 1e15,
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
