// Driver model: its file, its lookup on the nets, and a transistor run of a shielded load

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use olva::char::config;
use olva::char::deck::Template;
use olva::char::run;
use olva::driver::{self, DriverFile, Edge};
use olva::kit::Kit;
use olva::liberty::read::{self, PinCapacitances};
use olva::prove::driver::{self as playback, Instance, Load, Models, Setting, Sinks, Window};
use olva::prove::Compared;
use olva::spef::{self, PortLoads};

mod common;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// Index of the 20 fF point of a load axis.
fn point_at_20ff(loads: &[f64]) -> usize {
    loads
        .iter()
        .position(|&load| (load / 20e-15 - 1.0).abs() < 1e-9)
        .expect("a 20 fF point")
}

fn scratch(name: &str, text: &str) -> PathBuf {
    let dir = root().join("target/test-driver-model");
    std::fs::create_dir_all(&dir).unwrap();
    let path = dir.join(name);

    // Write beside it and rename, because tests running at once share a case's file, and a
    // reader must never find it cut short
    let thread = format!("{:?}", std::thread::current().id());
    let partial = dir.join(format!(
        "{name}.{}.{}",
        std::process::id(),
        thread.trim_start_matches("ThreadId(").trim_end_matches(')')
    ));
    std::fs::write(&partial, text).unwrap();
    std::fs::rename(&partial, &path).unwrap();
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

/// Run olva net with olva_inv_svt's driver model on one edge.
fn driven(spef: &str, lib: &str, slew: &str, edge: &str, extra: &[&str]) -> Output {
    let mut args = vec![
        "net",
        spef,
        "--lib",
        lib,
        "--slew",
        slew,
        "--driver",
        "olva_inv_svt",
        "--edge",
        edge,
    ];
    args.extend(extra);
    olva(&args)
}

fn text(bytes: &[u8]) -> String {
    String::from_utf8_lossy(bytes).into_owned()
}

const NOMINAL: &str = "lib/olva_1v8__tt_025C_1v80";

fn model_file(library: &str) -> DriverFile {
    driver::read_file(root().join(format!("{library}.driver.toml"))).expect("model file")
}

/// A SPEF of one net from the driver pin drv:Y to the output port `far`, in fF and ohms; the
/// port's load is its `*L`, which is no `*CAP`, so the `*D_NET` total holds the `*CAP` alone.
fn spef(design: &str, near: f64, ohms: f64, far: f64) -> String {
    format!(
        "*SPEF \"IEEE 1481-1998\"\n*DESIGN \"{design}\"\n*DATE \"\"\n*VENDOR \"OLVA\"\n*PROGRAM \"test\"\n\
*VERSION \"0\"\n*DESIGN_FLOW \"NETLIST_TYPE_VERILOG\"\n*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER [ ]\n\
*T_UNIT 1 PS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n\n*PORTS\nfar O\n\n\
*D_NET {design} {}\n*CONN\n*I drv:Y O *D olva_inv_svt\n*P far O *L {far}\n*CAP\n1 drv:Y {near}\n\
*RES\n1 drv:Y far {ohms}\n*END\n",
        near
    )
}

/// The shielded case as the driver playback reads it, with the line that names its writer.
fn shielded_case_file() -> String {
    spef("source_at_total_cap", 8.0, 15_000.0, 8.0).replacen(
        "*L_UNIT 1 HENRY\n",
        "*L_UNIT 1 HENRY\n\n// Written by the_shielded_case_file_is_its_writers_output in tests/driver_model.rs, the\n// second review's case 2; set OLVA_WRITE_CASES=1 to renew it\n",
        1,
    )
}

#[test]
fn the_shielded_case_file_is_its_writers_output() {
    let path = root().join("tests/cases/driver/source_at_total_cap.spef");
    let text = shielded_case_file();
    if std::env::var_os("OLVA_WRITE_CASES").is_some() {
        std::fs::create_dir_all(path.parent().unwrap()).unwrap();
        std::fs::write(&path, &text).unwrap();
    }
    println!("checking {}", path.display());
    let committed = std::fs::read_to_string(&path).expect("the committed shielded case");
    assert_eq!(committed, text);
    let nets = spef::read_file(&path).unwrap();
    assert_eq!(nets.len(), 1);
    assert!(nets[0].is_ok());
}

fn ps(row: &std::collections::HashMap<String, String>, column: &str) -> f64 {
    row[column]
        .parse::<f64>()
        .unwrap_or_else(|_| panic!("{column}: {}", row[column]))
        * 1e-12
}

/// Output of a unit ramp of length tr through a single pole of time constant tau.
fn single_pole(tau: f64, tr: f64, t: f64) -> f64 {
    let rising = |t: f64| match tau {
        0.0 => t.clamp(0.0, f64::MAX),
        _ if t <= 0.0 => 0.0,
        _ => t - tau * (1.0 - (-t / tau).exp()),
    };
    (rising(t) - rising(t - tr)) / tr
}

fn cross(tau: f64, tr: f64, share: f64) -> f64 {
    let (mut low, mut high) = (0.0, tr + 50.0 * tau);
    for _ in 0..200 {
        let middle = 0.5 * (low + high);
        if single_pole(tau, tr, middle) < share {
            low = middle;
        } else {
            high = middle;
        }
    }
    0.5 * (low + high)
}

#[test]
fn a_grid_point_gives_its_liberty_delay_and_transition_by_hand() {
    let file = model_file(NOMINAL);
    let svt = file.cell("olva_inv_svt").expect("olva_inv_svt");
    let text = std::fs::read_to_string(root().join(format!("{NOMINAL}.lib"))).unwrap();
    let library = read::parse(&text, NOMINAL).unwrap();

    // Check one point of each edge, each with a resistance
    for (edge, delay, transition) in [
        (Edge::Fall, "cell_fall", "fall_transition"),
        (Edge::Rise, "cell_rise", "rise_transition"),
    ] {
        let table = svt.edge(edge);
        let i = 2;
        let j = point_at_20ff(&table.loads);
        let (slew, load) = (table.slews[i], table.loads[j]);
        let (t0, tr, rd) = (table.t0[i][j], table.tr[i][j], table.rd[i][j]);
        println!(
            "{} {slew:e} s, {load:e} F: t0 {t0:e} s, tr {tr:e} s, rd {rd:.1} ohm",
            edge.label()
        );
        assert!(rd > 0.0, "pick a point with a resistance");
        let tau = rd * load;
        let fitted_delay = t0 + cross(tau, tr, 0.5);
        let fitted_slew = cross(tau, tr, 0.8) - cross(tau, tr, 0.2);
        let liberty_delay = read::timing_table(&library, NOMINAL, "olva_inv_svt", delay)
            .unwrap()
            .values[i][j];
        let liberty_slew = read::timing_table(&library, NOMINAL, "olva_inv_svt", transition)
            .unwrap()
            .values[i][j];
        println!("delay {fitted_delay:e} against {liberty_delay:e}, slew {fitted_slew:e} against {liberty_slew:e}");
        assert!((fitted_delay / liberty_delay - 1.0).abs() < 1e-3);
        assert!((fitted_slew / liberty_slew - 1.0).abs() < 1e-3);
    }
}

#[test]
fn a_fast_input_into_80_ff_starts_the_ramp_early() {
    let file = model_file(NOMINAL);
    let svt = file.cell("olva_inv_svt").expect("olva_inv_svt");
    let fall = svt.edge(Edge::Fall);
    let source = fall.lookup(0.01e-9, 80e-15).expect("grid point");
    println!("falling, 0.01 ns, 80 fF: {source:?}");
    assert!(source.t0 < 0.0 && source.tr > 0.0 && source.rd >= 0.0);
}

#[test]
fn every_model_file_has_every_cell_of_its_liberty() {
    for library in [
        "lib/olva_1v8__tt_025C_1v80",
        "lib/olva_1v8__tt_025C_1v20",
        "lib/olva_5v0__tt_025C_5v00",
        "lib/olva_5v0__tt_025C_3v30",
    ] {
        let file = model_file(library);
        let pins = PinCapacitances::read(&root().join(format!("{library}.lib"))).unwrap();
        assert_eq!(file.library, pins.library);
        for cell in &file.cells {
            assert!(pins.has_cell(&cell.name), "{library}: {}", cell.name);
            for edge in [Edge::Rise, Edge::Fall] {
                let table = cell.edge(edge);
                let points = table.slews.len() * table.loads.len();
                let t0: Vec<f64> = table.t0.iter().flatten().copied().collect();
                let rd: Vec<f64> = table.rd.iter().flatten().copied().collect();
                let zero = rd.iter().filter(|&&r| r == 0.0).count();
                let negative = t0.iter().filter(|&&t| t < 0.0).count();
                let (least, most) = rd
                    .iter()
                    .filter(|&&r| r > 0.0)
                    .fold((f64::INFINITY, 0.0_f64), |(l, m), &r| (l.min(r), m.max(r)));
                println!(
                    "{library} {} {}: Rd 0 at {zero} of {points} points, t0 negative at {negative}, Rd {:.3} to {:.3} kohm",
                    cell.name,
                    edge.label(),
                    least / 1e3,
                    most / 1e3
                );
                assert_eq!(t0.len(), points);
            }
        }
        assert!(!file.cells.is_empty());
    }
}

#[test]
fn every_case_but_clock188_fits_under_the_load_axis() {
    let file = model_file(NOMINAL);
    let limit = file
        .cells
        .iter()
        .map(|cell| cell.edge(Edge::Rise).max_capacitance())
        .fold(f64::INFINITY, f64::min);
    let pins = PinCapacitances::read(&root().join(format!("{NOMINAL}.lib"))).unwrap();
    let index: toml::Value =
        toml::from_str(&std::fs::read_to_string(root().join("tests/cases/index.toml")).unwrap())
            .unwrap();
    let mut over = Vec::new();
    let mut largest = (0.0, String::new());
    for case in index["case"].as_array().unwrap() {
        let path = root()
            .join("tests/cases")
            .join(case["spef"].as_str().unwrap());
        let mut reader = spef::Reader::open(&path).unwrap();
        let delimiter = reader.header().delimiter;
        let net = reader.next().unwrap().unwrap();
        let file_name = path.display().to_string();
        let loads = spef::pin_loads(&net, delimiter, &pins, &PortLoads::default(), &file_name)
            .expect("sink loads");
        let total: f64 = net.cap.iter().sum::<f64>() + loads.iter().sum::<f64>();
        if total > limit {
            over.push(format!("{} {:.1} fF", net.name, total * 1e15));
        } else if total > largest.0 {
            largest = (total, net.name.clone());
        }
    }
    println!(
        "largest under the limit of {:.0} fF: {} at {:.1} fF; over it: {over:?}",
        limit * 1e15,
        largest.1,
        largest.0 * 1e15
    );
    assert_eq!(over.len(), 1, "{over:?}");
    assert!(over[0].starts_with("clock188 "));

    // Time clock188 and refuse it, naming the cell, the load and the limit
    let output = driven(
        "tests/cases/nets/clock188.spef",
        &format!("{NOMINAL}.lib"),
        "50ps",
        "rise",
        &[],
    );
    let stderr = text(&output.stderr);
    println!("{stderr}");
    assert_eq!(output.status.code(), Some(2));
    assert!(
        stderr.contains("olva_inv_svt")
            && stderr.contains("max-capacitance violation")
            && stderr.contains("max_capacitance of 640.0000 fF"),
        "{stderr}"
    );
}

#[test]
fn a_slew_outside_the_grid_refuses_the_net() {
    let path = scratch("lumped_20ff.spef", &spef("lumped_20ff", 0.0, 0.001, 20.0));
    let lib = format!("{NOMINAL}.lib");
    for (slew, refused) in [
        ("9.99ps", true),
        ("10ps", false),
        ("7000ps", false),
        ("7010ps", true),
    ] {
        let output = driven(path.to_str().unwrap(), &lib, slew, "fall", &[]);
        let stderr = text(&output.stderr);
        println!("{slew}: {stderr}");
        assert_eq!(output.status.success(), !refused, "{slew}: {stderr}");
        if refused {
            assert!(stderr.contains("slew"), "{stderr}");
        }
    }
}

#[test]
fn a_lumped_load_at_a_grid_point_gives_the_liberty_delay_and_slew() {
    // 20 fF behind a milliohm is lumped, so the driver pin must give the Liberty's own figures
    let path = scratch("lumped_20ff_grid.spef", &spef("lumped", 0.0, 0.001, 20.0));
    let lib = format!("{NOMINAL}.lib");
    let output = driven(
        path.to_str().unwrap(),
        &lib,
        "70ps",
        "fall",
        &["--format", "csv"],
    );
    assert!(output.status.success(), "{}", text(&output.stderr));
    let table = common::csv_rows(&text(&output.stdout));
    let pin = &table[0];
    assert_eq!(pin["pin"], "drv:Y");
    assert_eq!(pin["match_rounds"], "1");
    let library = read::parse(&std::fs::read_to_string(root().join(&lib)).unwrap(), &lib).unwrap();
    let delay = read::timing_table(&library, &lib, "olva_inv_svt", "cell_fall").unwrap();
    let slew = read::timing_table(&library, &lib, "olva_inv_svt", "fall_transition").unwrap();
    let i = 2;
    let j = point_at_20ff(&delay.loads);
    assert!((delay.slews[i] / 70e-12 - 1.0).abs() < 1e-9);
    assert!((delay.loads[j] / 20e-15 - 1.0).abs() < 1e-9);
    println!(
        "pin {} ps, {} ps against the Liberty's {:e} s and {:e} s",
        pin["delay_ps"], pin["slew_ps"], delay.values[i][j], slew.values[i][j]
    );
    assert!((ps(pin, "delay_ps") / delay.values[i][j] - 1.0).abs() < 1e-3);
    assert!((ps(pin, "slew_ps") / slew.values[i][j] - 1.0).abs() < 1e-3);
}

/// Options of a driven run; the driver model sets the ramp and the resistance.
fn driven_options() -> olva::report::Options {
    let kit = Kit::from_env().expect("kit");
    olva::report::Options {
        tr: 0.0,
        rd: None,
        engine: olva::report::EngineChoice::Auto,
        thresholds: olva::report::Thresholds::from_header(&kit.header().unwrap()).unwrap(),
        reference: false,
    }
}

/// The second review's case 2: 8 fF on the driver pin and 8 fF behind 15 kohm.
fn case_two() -> PathBuf {
    scratch(
        "source_at_total_cap.spef",
        &spef("source_at_total_cap", 8.0, 15_000.0, 8.0),
    )
}

#[test]
fn a_round_limit_of_one_refuses_the_shielded_case() {
    let path = case_two();
    let mut reader = spef::Reader::open(&path).unwrap();
    let net = reader.next().unwrap().unwrap();
    let loads = vec![0.0, 8e-15];
    let file = model_file(NOMINAL);
    let svt = file.cell("olva_inv_svt").unwrap();
    let options = driven_options();
    let time = |rounds: usize| {
        olva::timing::time_driven(
            &net,
            &loads,
            &options,
            olva::timing::Model::Hgamma,
            svt,
            Edge::Fall,
            10e-12,
            rounds,
        )
    };
    let error = time(1).unwrap_err();
    println!("{error}");
    assert!(error.contains("did not settle in 1 round"), "{error}");
    let report = time(olva::timing::MATCH_ROUNDS).expect("settles");
    let drive = report.drive.unwrap();
    println!(
        "{} rounds, {:e} F",
        drive.matched.rounds, drive.matched.load
    );
    assert!(drive.matched.rounds > 1);
}

#[test]
fn the_shielded_case_holds_against_the_transistor_in_ngspice() {
    let path = case_two();
    let lib = format!("{NOMINAL}.lib");
    let output = driven(
        path.to_str().unwrap(),
        &lib,
        "10ps",
        "fall",
        &["--reference", "--format", "csv"],
    );
    assert!(output.status.success(), "{}", text(&output.stderr));
    let table = common::csv_rows(&text(&output.stdout));
    let (pin, far) = (&table[0], &table[1]);
    assert_eq!((pin["pin"].as_str(), far["pin"].as_str()), ("drv:Y", "far"));

    // The load lies between the near capacitance and the total
    let load: f64 = pin["matched_load_ff"].parse().unwrap();
    println!("matched load {load} fF in {} rounds", pin["match_rounds"]);
    assert!(load > 8.0 && load < 16.0, "{load}");

    // Run the transistor driver on the same net
    let kit = Kit::from_env().expect("kit");
    let header = kit.header().unwrap();
    let library = config::load(&root().join("signoff/olva_1v8.toml"), &root(), &kit).unwrap();
    let corner = library
        .corners
        .iter()
        .find(|c| c.name == "tt_025C_1v80")
        .unwrap();
    let cell = library
        .cells
        .iter()
        .find(|c| c.name == "olva_inv_svt")
        .unwrap();
    let mut reader = spef::Reader::open(&path).unwrap();
    let net = reader.next().unwrap().unwrap();
    let loads = vec![0.0, 8e-15];
    let setting = Setting {
        header: &header,
        corner,
        models: Models::Library {
            path: kit.models(),
            section: corner.process.clone(),
        },
        netlists: vec![cell.netlist.clone()],
        cell: cell.name.clone(),
        ports: playback::ports_of(&cell.netlist, &cell.name).unwrap(),
        load_ports: std::collections::HashMap::new(),
        t_max: (2e-12, 2e-12),
    };
    let instance = Instance {
        name: "t".into(),
        about: format!("{} on {}", cell.name, net.name),
        load: Load::Net {
            net: &net,
            sinks: Sinks::Capacitors(&loads),
        },
        windows: vec![Window {
            edge: Edge::Fall,
            slew: 10e-12,
            lead: playback::T_IN,
            length: playback::T_IN + 2e-9,
            edge_time: 10e-12,
            source: None,
        }],
    };
    let template = Template::read(&root().join("decks").join(playback::DECK)).unwrap();
    let deck = playback::render(
        &template,
        &setting,
        "source_at_total_cap",
        std::slice::from_ref(&instance),
    )
    .unwrap();
    let job = run::Job {
        dir: root().join("target/test-runs/driver_model/source_at_total_cap"),
        deck,
        label: "source_at_total_cap driver_net.sp".into(),
        env: Vec::new(),
    };
    let log = run::run(&job).expect("ngspice run");
    let windows = playback::read(&log, &job.label, &setting, &instance).expect("crossings");
    let crossings = &windows[0];
    let pins: Vec<&str> = crossings
        .iter()
        .map(|c| net.nodes[c.node].as_str())
        .collect();
    assert_eq!(pins, ["drv:Y", "far"]);
    let derate = header.slew_derate_from_library;

    // Hold the pin's and the far node's arrival and slew to 5% or 2 ps
    let pin_arrival = ps(pin, "reference_delay_ps");
    let model = [
        ("drv:Y", pin_arrival, ps(pin, "reference_slew_ps")),
        (
            "far",
            pin_arrival + ps(far, "reference_delay_ps"),
            ps(far, "reference_slew_ps"),
        ),
    ];
    let pending = std::fs::read_to_string(root().join("signoff/pending")).unwrap();
    let listed = playback::listed(&pending).unwrap();
    let mut faults = Vec::new();
    for ((name, arrival, slew), measured) in model.iter().zip(crossings) {
        let transistor = (measured.at[1], (measured.at[2] - measured.at[0]) / derate);
        let compared = |figure: &str, value: f64, reference: f64| Compared {
            net: "source_at_total_cap".into(),
            node: name.to_string(),
            input: "0.01 ns".into(),
            figure: figure.into(),
            value,
            reference,
            bound: playback::BOUND,
        };
        let figures = [
            compared("arrival", *arrival, transistor.0),
            compared("slew", *slew, transistor.1),
        ];
        for figure in &figures {
            println!("{}", figure.describe());
        }
        let key = playback::key(
            "olva_inv_svt",
            "tt_025C_1v80",
            "source_at_total_cap",
            name,
            10e-12,
            Edge::Fall,
        );
        let about = "the source at the charge-matched load (own solver) misses 5% or 2 ps against the transistor in ngspice";
        let (row, found) = playback::hold(&key, &figures, listed.get(&key), about);
        if let Some(row) = row {
            println!("{row}");
        }
        faults.extend(found);
    }
    assert!(faults.is_empty(), "{faults:#?}");
}

#[test]
fn the_model_file_names_its_run_and_units() {
    let text = std::fs::read_to_string(root().join(format!("{NOMINAL}.driver.toml"))).unwrap();
    let mut lines = text.lines();
    let first = lines.next().unwrap();
    assert!(
        first.starts_with("# olva_1v8__tt_025C_1v80 driver model"),
        "{first}"
    );
    assert!(first.contains("written by olva char"));
    assert!(lines.next().unwrap().starts_with("# Run: olva char"));
    let file = driver::read(&text, NOMINAL).unwrap();
    assert_eq!(file.time_unit, "1ns");
    assert!(text.contains("index_1 = \"input_net_transition\""));
    assert!(text.contains("index_2 = \"total_output_net_capacitance\""));
    assert!(Path::new(&root().join(format!("{NOMINAL}.lib"))).exists());
}

#[test]
fn a_driver_missing_from_the_model_file_fails_the_run() {
    let dir = root().join("target/test-driver-model/missing");
    std::fs::create_dir_all(&dir).unwrap();
    let lib = dir.join("olva_1v8__tt_025C_1v80.lib");
    std::fs::copy(root().join(format!("{NOMINAL}.lib")), &lib).unwrap();
    let model = std::fs::read_to_string(root().join(format!("{NOMINAL}.driver.toml"))).unwrap();
    let renamed = model.replace("name = \"olva_inv_svt\"", "name = \"nokit_inv\"");
    assert_ne!(renamed, model);
    std::fs::write(dir.join("olva_1v8__tt_025C_1v80.driver.toml"), renamed).unwrap();
    let path = scratch("lumped_missing.spef", &spef("lumped", 0.0, 0.001, 20.0));
    let output = driven(
        path.to_str().unwrap(),
        lib.to_str().unwrap(),
        "70ps",
        "rise",
        &[],
    );
    let stderr = text(&output.stderr);
    println!("{stderr}");
    assert_eq!(output.status.code(), Some(2));
    assert!(
        stderr.contains("olva_inv_svt has no source model")
            && stderr.contains("missing/olva_1v8__tt_025C_1v80.driver.toml"),
        "{stderr}"
    );

    // A missing model file is named too
    std::fs::remove_file(dir.join("olva_1v8__tt_025C_1v80.driver.toml")).unwrap();
    let output = driven(
        path.to_str().unwrap(),
        lib.to_str().unwrap(),
        "70ps",
        "rise",
        &[],
    );
    assert_eq!(output.status.code(), Some(2));
    assert!(text(&output.stderr).contains("olva_1v8__tt_025C_1v80.driver.toml"));
}

/// The charge match on the net's pi model (O'Brien and Savarino, from the first three moments
/// of the admittance seen from the driver pin), in closed form.
fn pi_match(network: &olva::net::Network, table: &driver::EdgeModel, slew: f64) -> driver::Matched {
    let moments = olva::moments::path_tracing(network, None).unwrap();
    let (mut y1, mut y2, mut y3) = (0.0, 0.0, 0.0);
    for (node, cap) in network.cap.iter().enumerate() {
        y1 += cap;
        y2 -= cap * moments.m1[node];
        y3 += cap * moments.m2[node];
    }
    let pi = driver::PiModel::from_moments(y1, y2, y3).unwrap();
    driver::matched_load(y1, table, slew, olva::timing::MATCH_ROUNDS, |source| {
        driver::pi_charge(&pi, source)
    })
    .unwrap()
}

#[test]
fn the_matched_load_of_the_shielded_case_agrees_with_its_closed_form() {
    let file = model_file(NOMINAL);
    let svt = file.cell("olva_inv_svt").unwrap();
    let options = driven_options();
    let pins = PinCapacitances::read(&root().join(format!("{NOMINAL}.lib"))).unwrap();
    let compare = |path: &Path| {
        let mut reader = spef::Reader::open(path).unwrap();
        let delimiter = reader.header().delimiter;
        let net = reader.next().unwrap().unwrap();
        let name = path.display().to_string();
        let loads = spef::pin_loads(&net, delimiter, &pins, &PortLoads::default(), &name).unwrap();
        let report = olva::timing::time_driven(
            &net,
            &loads,
            &options,
            olva::timing::Model::Hgamma,
            svt,
            Edge::Fall,
            10e-12,
            olva::timing::MATCH_ROUNDS,
        )
        .unwrap();
        let solver = report.drive.unwrap().matched;
        let closed = pi_match(&net.network(&loads), svt.edge(Edge::Fall), 10e-12);
        println!(
            "{}: the own solver's charge gives {:.4} fF in {} rounds, the pi model's {:.4} fF in {} ({:+.3}%)",
            net.name,
            solver.load * 1e15,
            solver.rounds,
            closed.load * 1e15,
            closed.rounds,
            (closed.load / solver.load - 1.0) * 100.0
        );
        (solver, closed)
    };

    // The shielded case is a pi itself, so its closed form is exact
    let (solver, closed) = compare(&case_two());
    assert!((closed.load / solver.load - 1.0).abs() < 1e-3);
    assert_eq!(closed.rounds, solver.rounds);

    // A distributed li1 net, where the pi model's charge is far from the net's
    compare(&root().join("tests/cases/nets/fork_li1.spef"));
}
