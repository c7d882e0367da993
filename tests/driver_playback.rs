// Driver playback decks, their reading and the bench

use std::collections::HashMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use olva::char::config::{self, Cell, Corner, Library};
use olva::char::deck::Template;
use olva::char::run::{self, Job};
use olva::driver::{self, Edge, Source};
use olva::kit::{Header, Kit};
use olva::liberty::read::PinCapacitances;
use olva::net::Net;
use olva::prove::driver::{
    self as playback, Instance, Load, Models, Pwl, Setting, Sinks, Window, SETTLED, T_IN,
};
use olva::prove::playback::{better, cases, centres, Candidate};
use olva::prove::{summarise, Compared};

mod common;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(name: &str) -> PathBuf {
    let dir = root().join("target/test-driver-playback");
    std::fs::create_dir_all(&dir).unwrap();
    dir.join(name)
}

const NOMINAL: &str = "lib/olva_1v8__tt_025C_1v80";

/// Two sections, 1 kohm then 2 kohm, with 10 fF in the middle and 6 fF at the sink.
const LADDER: &str = "*SPEF \"IEEE 1481-1998\"\n*DESIGN \"ladder\"\n*DATE \"\"\n*VENDOR \"OLVA\"\n\
*PROGRAM \"test\"\n*VERSION \"0\"\n*DESIGN_FLOW \"NETLIST_TYPE_VERILOG\"\n*DIVIDER /\n*DELIMITER :\n\
*BUS_DELIMITER [ ]\n*T_UNIT 1 PS\n*C_UNIT 1 FF\n*R_UNIT 1 KOHM\n*L_UNIT 1 HENRY\n\n\
*D_NET ladder 16\n*CONN\n*I drv:Y O *D olva_inv_svt\n*I s1:A I *D olva_inv_svt\n*CAP\n\
1 ladder:1 10\n2 s1:A 6\n*RES\n1 drv:Y ladder:1 1\n2 ladder:1 s1:A 2\n*END\n";

fn ladder() -> Net {
    let mut reader = olva::spef::Reader::new("ladder.spef", LADDER.as_bytes()).unwrap();
    reader.next().unwrap().unwrap()
}

fn node(net: &Net, name: &str) -> usize {
    net.nodes.iter().position(|n| n == name).unwrap()
}

/// The kit, its header, and olva_inv_svt at tt_025C_1v80 from the sign-off configuration.
struct Bed {
    kit: Kit,
    header: Header,
    library: Library,
}

impl Bed {
    fn new() -> Bed {
        let kit = Kit::from_env().expect("kit");
        let header = kit.header().unwrap();
        let library = config::load(&root().join("signoff/olva_1v8.toml"), &root(), &kit).unwrap();
        Bed {
            kit,
            header,
            library,
        }
    }

    fn corner(&self) -> &Corner {
        let found = self
            .library
            .corners
            .iter()
            .find(|c| c.name == "tt_025C_1v80");
        found.unwrap()
    }

    fn cell(&self) -> &Cell {
        let found = self.library.cells.iter().find(|c| c.name == "olva_inv_svt");
        found.unwrap()
    }

    fn setting(&self, t_max: (f64, f64)) -> Setting<'_> {
        let cell = self.cell();
        let ports = playback::ports_of(&cell.netlist, &cell.name).unwrap();
        Setting {
            header: &self.header,
            corner: self.corner(),
            models: Models::Library {
                path: self.kit.models(),
                section: self.corner().process.clone(),
            },
            netlists: vec![cell.netlist.clone()],
            cell: cell.name.clone(),
            ports: ports.clone(),
            load_ports: HashMap::from([(cell.name.clone(), ports)]),
            t_max,
        }
    }
}

fn model(edge: Edge, slew: f64, load: f64) -> Source {
    let file = driver::read_file(root().join(format!("{NOMINAL}.driver.toml"))).unwrap();
    let svt = file.cell("olva_inv_svt").unwrap();
    svt.edge(edge).lookup(slew, load).unwrap()
}

fn pin_load() -> f64 {
    let pins = PinCapacitances::read(&root().join(format!("{NOMINAL}.lib"))).unwrap();
    pins.capacitance("olva_inv_svt", "A").unwrap()
}

fn window(edge: Edge, source: Option<Pwl>) -> Window {
    Window {
        edge,
        slew: 30e-12,
        lead: T_IN,
        length: 1e-9,
        edge_time: 50e-12,
        source,
    }
}

/// A time on the 0.1 ps grid that the deck writes.
fn grid(time: f64) -> f64 {
    (time / 1e-13).round() * 1e-13
}

/// Words of a line, with PWL's parentheses taken as spaces.
fn words(line: &str) -> Vec<String> {
    line.replace(['(', ')'], " ")
        .split_whitespace()
        .map(str::to_string)
        .collect()
}

/// Two words agree when equal, or when their numbers, after any `KEY=`, agree to 1e-9.
fn agree(found: &str, wanted: &str) -> bool {
    let split = |word: &str| match word.split_once('=') {
        Some((key, value)) => (key.to_ascii_uppercase(), value.to_string()),
        None => (String::new(), word.to_string()),
    };
    let (found_key, found_value) = split(found);
    let (wanted_key, wanted_value) = split(wanted);
    if found_key != wanted_key {
        return false;
    }
    match (found_value.parse::<f64>(), wanted_value.parse::<f64>()) {
        (Ok(a), Ok(b)) => a == b || (a - b).abs() <= 1e-9 * a.abs().max(b.abs()),
        _ => found_value == wanted_value,
    }
}

/// Name of a line: its first word, or the first three of a `.meas` line.
fn ident(words: &[String]) -> Vec<String> {
    let count = if words.first().map(String::as_str) == Some(".meas") {
        3
    } else {
        1
    };
    words.iter().take(count).cloned().collect()
}

/// Check that the deck holds exactly one line of the name of `wanted`, and that it agrees.
fn holds(deck: &str, wanted: &str) {
    let expected = words(wanted);
    let name = ident(&expected);
    let found: Vec<&str> = deck
        .lines()
        .filter(|line| ident(&words(line)) == name)
        .collect();
    assert_eq!(found.len(), 1, "one line {} in\n{deck}", name.join(" "));
    let got = words(found[0]);
    let same = got.len() == expected.len() && got.iter().zip(&expected).all(|(a, b)| agree(a, b));
    assert!(same, "{}\nagainst the wanted\n{wanted}", found[0]);
}

fn lacks(deck: &str, first: &str) {
    let found = deck
        .lines()
        .any(|line| words(line).first().map(String::as_str) == Some(first));
    assert!(!found, "a line {first} in\n{deck}");
}

fn render(setting: &Setting, what: &str, instances: &[Instance]) -> Result<String, String> {
    let template = Template::read(&root().join("decks").join(playback::DECK)).unwrap();
    playback::render(&template, setting, what, instances)
}

/// The wire, the load cell and its output load of an instance on the ladder.
fn check_load(deck: &str, stage: &str, net: &Net, output: f64) {
    let middle = node(net, "ladder:1");
    let sink = node(net, "s1:A");
    holds(deck, &format!("R{stage}_w0 y{stage} n{stage}_{middle} 1e3"));
    holds(
        deck,
        &format!("R{stage}_w1 n{stage}_{middle} n{stage}_{sink} 2e3"),
    );
    holds(
        deck,
        &format!("C{stage}_n{middle} n{stage}_{middle} 0 10e-15"),
    );
    holds(deck, &format!("C{stage}_n{sink} n{stage}_{sink} 0 6e-15"));
    let wire: Vec<&str> = deck
        .lines()
        .filter(|line| {
            line.starts_with(&format!("R{stage}_w")) || line.starts_with(&format!("C{stage}_n"))
        })
        .collect();
    assert_eq!(wire.len(), 4, "{wire:#?}");
    holds(
        deck,
        &format!("X{stage}_l0 n{stage}_{sink} o{stage}_0 s 0 s 0 olva_inv_svt"),
    );
    holds(deck, &format!("C{stage}_o0 o{stage}_0 0 {output:e}"));
}

/// The 20%, 50% and 80% and end lines of a pin in a window of a falling or rising output.
fn check_meas(deck: &str, name: &str, stage: &str, spice: &str, edge: Edge, from: f64, until: f64) {
    let (in_edge, out_edge, levels) = match edge {
        Edge::Fall => ("RISE", "FALL", [1.44, 0.9, 0.36]),
        Edge::Rise => ("FALL", "RISE", [0.36, 0.9, 1.44]),
    };
    for (share, level) in ["20", "50", "80"].iter().zip(levels) {
        holds(
            deck,
            &format!(
                ".meas tran {name}_at{share} TRIG v(a{stage}) VAL=0.9 {in_edge}=1 TD={from:e} \
TARG v({spice}) VAL={level} {out_edge}=1 TD={from:e}"
            ),
        );
    }
    holds(
        deck,
        &format!(".meas tran {name}_end FIND v({spice}) AT={until:e}"),
    );
}

#[test]
fn the_deck_holds_the_ladder_its_load_cell_and_each_driver() {
    let bed = Bed::new();
    let setting = bed.setting((2e-12, 2e-12));
    let net = ladder();
    let sink = node(&net, "s1:A");
    let header = &bed.header;
    println!(
        "kit header: input thresholds {} and {}%, slew {} to {}%, derate {}",
        header.input_threshold_pct_rise,
        header.input_threshold_pct_fall,
        header.slew_lower_threshold_pct_rise,
        header.slew_upper_threshold_pct_rise,
        header.slew_derate_from_library
    );

    // Load each sink cell's output with one olva_inv_svt input
    let load = pin_load();
    let output = HashMap::from([("olva_inv_svt".to_string(), load)]);
    let ports = vec![0.0; net.nodes.len()];
    let on_ladder = || Load::Net {
        net: &net,
        sinks: Sinks::Cells {
            output: &output,
            ports: &ports,
        },
    };

    // Drive a falling output by the transistor, a source behind Rd and a source with no Rd
    let source = model(Edge::Fall, 30e-12, 10e-15 + 6e-15 + load);
    println!("falling source at 30 ps: {source:?}");
    assert!(source.rd > 0.0, "the looked-up source needs a resistance");
    let direct = Pwl {
        rd: 0.0,
        ..Pwl::ramp(&source)
    };
    let instances = [
        ("tr", None),
        ("sr", Some(Pwl::ramp(&source))),
        ("sz", Some(direct)),
    ]
    .map(|(name, pwl)| Instance {
        name: name.into(),
        about: format!("olva_inv_svt on {}", net.name),
        load: on_ladder(),
        windows: vec![window(Edge::Fall, pwl)],
    });
    let deck = render(&setting, "ladder", &instances).unwrap();
    println!("{deck}");

    // Check the 50 ps input ramp from 0.1 ns, the wire, the load cell and the measurements
    for stage in ["tr", "sr", "sz"] {
        holds(
            &deck,
            &format!("Vin{stage} a{stage} 0 PWL(0 0 1e-10 0 1.5e-10 1.8)"),
        );
        check_load(&deck, stage, &net, load);
        for (label, spice) in [
            ("pin".to_string(), format!("y{stage}")),
            (format!("n{sink}"), format!("n{stage}_{sink}")),
        ] {
            check_meas(
                &deck,
                &format!("{stage}_w0_{label}"),
                stage,
                &spice,
                Edge::Fall,
                0.0,
                1e-9,
            );
        }
    }
    holds(&deck, "Xtr atr ytr s 0 s 0 olva_inv_svt");
    lacks(&deck, "Vbtr_0");

    // Check each source's ramp, timed from the input's 50% at 125 ps
    let start = grid(125e-12 + source.t0);
    let end = grid(125e-12 + source.t0 + source.tr);
    println!("source ramp from {start:e} s to {end:e} s");
    for stage in ["sr", "sz"] {
        lacks(&deck, &format!("X{stage}"));
        holds(
            &deck,
            &format!("Vb{stage}_0 b{stage}_0 0 PWL(0 1.8 {start:e} 1.8 {end:e} 0)"),
        );
        holds(&deck, &format!("Vc{stage}_0 c{stage}_0 0 PWL(0 1)"));
    }
    holds(&deck, &format!("Rsr_0 bsr_0 rsr_0 {:e}", source.rd));
    holds(&deck, "Ssr_0 rsr_0 ysr csr_0 0 branch");
    lacks(&deck, "Rsz_0");
    holds(&deck, "Ssz_0 bsz_0 ysz csz_0 0 branch");
}

#[test]
fn two_windows_fall_then_rise() {
    let bed = Bed::new();
    let setting = bed.setting((2e-12, 2e-12));
    let net = ladder();
    let sink = node(&net, "s1:A");
    let loads = vec![0.0; net.nodes.len()];
    let total = 16e-15;
    let fall = model(Edge::Fall, 30e-12, total);
    let rise = model(Edge::Rise, 30e-12, total);
    println!("fall {fall:?}\nrise {rise:?}");
    let instance = |name: &str, sources: [Option<Pwl>; 2], edges: [Edge; 2]| Instance {
        name: name.into(),
        about: format!("olva_inv_svt on {}", net.name),
        load: Load::Net {
            net: &net,
            sinks: Sinks::Capacitors(&loads),
        },
        windows: vec![
            window(edges[0], sources[0].clone()),
            window(edges[1], sources[1].clone()),
        ],
    };
    let both = [Edge::Fall, Edge::Rise];
    let instances = [
        instance("tr", [None, None], both),
        instance("sr", [Some(Pwl::ramp(&fall)), Some(Pwl::ramp(&rise))], both),
    ];
    let deck = render(&setting, "two windows", &instances).unwrap();
    println!("{deck}");

    // Check the input, rising at 0.1 ns and falling at 1.1 ns, and each window's measurements
    for stage in ["tr", "sr"] {
        holds(
            &deck,
            &format!("Vin{stage} a{stage} 0 PWL(0 0 1e-10 0 1.5e-10 1.8 1.1e-9 1.8 1.15e-9 0)"),
        );
        for (label, spice) in [
            ("pin".to_string(), format!("y{stage}")),
            (format!("n{sink}"), format!("n{stage}_{sink}")),
        ] {
            check_meas(
                &deck,
                &format!("{stage}_w0_{label}"),
                stage,
                &spice,
                Edge::Fall,
                0.0,
                1e-9,
            );
            check_meas(
                &deck,
                &format!("{stage}_w1_{label}"),
                stage,
                &spice,
                Edge::Rise,
                1e-9,
                2e-9,
            );
        }
    }

    // Check each branch's source, timed from its input's 50% at 125 ps and 1.125 ns
    let (fall_start, fall_end) = (grid(125e-12 + fall.t0), grid(125e-12 + fall.t0 + fall.tr));
    let (rise_start, rise_end) = (grid(1.125e-9 + rise.t0), grid(1.125e-9 + rise.t0 + rise.tr));
    holds(
        &deck,
        &format!("Vbsr_0 bsr_0 0 PWL(0 1.8 {fall_start:e} 1.8 {fall_end:e} 0)"),
    );
    holds(
        &deck,
        &format!("Vbsr_1 bsr_1 0 PWL(0 0 {rise_start:e} 0 {rise_end:e} 1.8)"),
    );
    holds(&deck, &format!("Rsr_0 bsr_0 rsr_0 {:e}", fall.rd));
    holds(&deck, &format!("Rsr_1 bsr_1 rsr_1 {:e}", rise.rd));

    // Hand the pin from the first branch to the second over 1 ps at 1 ns
    holds(&deck, "Vcsr_0 csr_0 0 PWL(0 1 1e-9 1 1.001e-9 0)");
    holds(&deck, "Vcsr_1 csr_1 0 PWL(0 0 1e-9 0 1.001e-9 1)");
    holds(&deck, "Ssr_0 rsr_0 ysr csr_0 0 branch");
    holds(&deck, "Ssr_1 rsr_1 ysr csr_1 0 branch");

    // Refuse two falls in a row, for the transistor and for a source
    for (name, sources) in [
        ("tf", [None, None]),
        ("sf", [Some(Pwl::ramp(&fall)), Some(Pwl::ramp(&fall))]),
    ] {
        let refused = render(
            &setting,
            "two falls",
            &[instance(name, sources, [Edge::Fall, Edge::Fall])],
        );
        let error = refused.unwrap_err();
        println!("{error}");
        assert!(
            error.contains(name) && error.contains("two fall edges"),
            "{error}"
        );
    }
}

/// A log of every measurement of an instance, each pin ending at its window's rail.
fn full_log(instance: &Instance, sink: usize) -> Vec<(String, f64)> {
    let mut values = Vec::new();
    for (index, window) in instance.windows.iter().enumerate() {
        let rail = match window.edge {
            Edge::Fall => 0.0,
            Edge::Rise => 1.8,
        };
        let base = 1e-9 * index as f64;
        for (label, offset) in [("pin".to_string(), 0.0), (format!("n{sink}"), 30e-12)] {
            let name = format!("{}_w{index}_{label}", instance.name);
            values.push((format!("{name}_at20"), base + 10e-12 + offset));
            values.push((format!("{name}_at50"), base + 20e-12 + offset));
            values.push((format!("{name}_at80"), base + 35e-12 + offset));
            values.push((format!("{name}_end"), rail));
        }
    }
    values
}

fn log_text(values: &[(String, f64)]) -> String {
    values
        .iter()
        .map(|(name, value)| format!("{name:<24} =  {value:e}\n"))
        .collect()
}

/// The ladder read back as one instance of a bench run, without its ngspice run.
struct Reading {
    bed: Bed,
    net: Net,
    loads: Vec<f64>,
    sink: usize,
}

const RUN: &str = "olva_inv_svt tt_025C_1v80 driver_net.sp run 0";

impl Reading {
    fn new() -> Reading {
        let net = ladder();
        Reading {
            bed: Bed::new(),
            loads: vec![0.0; net.nodes.len()],
            sink: node(&net, "s1:A"),
            net,
        }
    }

    fn setting(&self) -> Setting<'_> {
        self.bed.setting((2e-12, 2e-12))
    }

    fn instance(&self, edges: [Edge; 2]) -> Instance<'_> {
        Instance {
            name: "n7t".into(),
            about: format!("olva_inv_svt on {}", self.net.name),
            load: Load::Net {
                net: &self.net,
                sinks: Sinks::Capacitors(&self.loads),
            },
            windows: edges.iter().map(|edge| window(*edge, None)).collect(),
        }
    }
}

/// Check that a message names the instance, the net and the pin.
fn named(error: &str, pin: &str) {
    let found = [
        ("instance", error.contains("n7t")),
        ("net", error.contains("ladder")),
        ("pin", error.contains(pin)),
    ];
    let absent: Vec<&str> = found
        .iter()
        .filter(|(_, in_it)| !in_it)
        .map(|(what, _)| *what)
        .collect();
    assert!(
        absent.is_empty(),
        "the message names no {absent:?}: {error}"
    );
}

#[test]
fn read_gives_every_pin_by_window() {
    let reading = Reading::new();
    let setting = reading.setting();
    let sink = reading.sink;
    let fall_rise = reading.instance([Edge::Fall, Edge::Rise]);
    let values = full_log(&fall_rise, sink);
    let read = playback::read(&log_text(&values), RUN, &setting, &fall_rise).unwrap();
    println!("{read:?}");
    assert_eq!(read.len(), 2);
    let given = |name: &str| values.iter().find(|(n, _)| n == name).unwrap().1;
    for (index, window) in read.iter().enumerate() {
        let nodes: Vec<usize> = window.iter().map(|pin| pin.node).collect();
        assert_eq!(nodes, [reading.net.driver_node(), sink]);
        for (pin, label) in window.iter().zip(["pin".to_string(), format!("n{sink}")]) {
            let wanted =
                ["at20", "at50", "at80"].map(|at| given(&format!("n7t_w{index}_{label}_{at}")));
            assert_eq!(pin.at, wanted);
        }
    }
}

#[test]
fn read_names_a_missing_crossing() {
    let reading = Reading::new();
    let setting = reading.setting();
    let sink = reading.sink;
    let fall_rise = reading.instance([Edge::Fall, Edge::Rise]);
    let cut: Vec<_> = full_log(&fall_rise, sink)
        .into_iter()
        .filter(|(name, _)| *name != format!("n7t_w0_n{sink}_at50"))
        .collect();
    let error = playback::read(&log_text(&cut), RUN, &setting, &fall_rise).unwrap_err();
    println!("missing: {error}");
    assert!(error.contains("missing"), "{error}");
    named(&error, "s1:A");
}

#[test]
fn read_names_a_garbled_crossing() {
    let reading = Reading::new();
    let setting = reading.setting();
    let fall_rise = reading.instance([Edge::Fall, Edge::Rise]);
    let garbled: String = log_text(&full_log(&fall_rise, reading.sink))
        .lines()
        .map(|line| match line.starts_with("n7t_w0_pin_at80 ") {
            true => "n7t_w0_pin_at80 = 3.5e-1x1\n".to_string(),
            false => format!("{line}\n"),
        })
        .collect();
    assert!(garbled.contains("3.5e-1x1"));
    let error = playback::read(&garbled, RUN, &setting, &fall_rise).unwrap_err();
    println!("garbled: {error}");
    assert!(error.contains("not a number"), "{error}");
    named(&error, "drv:Y");
}

#[test]
fn read_needs_a_pin_settled_before_the_next_window() {
    let reading = Reading::new();
    let setting = reading.setting();
    let sink = reading.sink;

    // Hold the first window's end within 0.2% of 1.8 V (3.6 mV), and leave the last mid-swing
    let limit = SETTLED * 1.8;
    for (edges, rail, away) in [
        ([Edge::Fall, Edge::Rise], 0.0, 1.0),
        ([Edge::Rise, Edge::Fall], 1.8, -1.0),
    ] {
        let pair = reading.instance(edges);
        for (pin, label) in [("drv:Y", "pin".to_string()), ("s1:A", format!("n{sink}"))] {
            for (end, settled) in [(limit + 1e-4, false), (limit - 1e-4, true)] {
                let mut changed = full_log(&pair, sink);
                for (name, value) in changed.iter_mut() {
                    if *name == format!("n7t_w0_{label}_end") {
                        *value = rail + away * end;
                    }
                    if *name == format!("n7t_w1_{label}_end") {
                        *value = 0.9;
                    }
                }
                let outcome = playback::read(&log_text(&changed), RUN, &setting, &pair);
                println!(
                    "{} then {}, {pin} {:.1} mV from the rail: {outcome:?}",
                    edges[0].label(),
                    edges[1].label(),
                    end * 1e3
                );
                match settled {
                    true => assert!(outcome.is_ok()),
                    false => {
                        let error = outcome.unwrap_err();
                        assert!(error.contains("window's end"), "{error}");
                        named(&error, pin);
                    }
                }
            }
        }
    }
}

/// Net names of the cases that the bench plays back.
/// An index of two named cases beside an empty folder of the driver's own cases.
fn small_index() -> PathBuf {
    let folder = scratch("small-index");
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(folder.join("nets")).unwrap();
    std::fs::create_dir_all(folder.join("driver")).unwrap();
    let mut index = String::new();
    for name in ["fork_li1", "single_pole"] {
        let spef = format!("nets/{name}.spef");
        std::fs::copy(root().join("tests/cases").join(&spef), folder.join(&spef)).unwrap();
        index.push_str(&format!(
            "[[case]]\nname = \"{name}\"\nspef = \"{spef}\"\n\n"
        ));
    }
    std::fs::write(folder.join("index.toml"), index).unwrap();
    folder.join("index.toml")
}

fn bench_nets(index: &Path) -> Vec<String> {
    let chosen = cases(index).unwrap();
    chosen
        .iter()
        .flat_map(|(path, _)| olva::spef::read_file(path).unwrap())
        .map(|net| net.unwrap().name)
        .collect()
}

#[test]
fn the_bench_fails_without_ngspice_and_names_its_runs() {
    let binary = PathBuf::from(env!("CARGO_BIN_EXE_olva"));
    assert!(binary.is_absolute());
    let empty = scratch("no-ngspice");
    std::fs::create_dir_all(&empty).unwrap();
    let found = std::fs::read_dir(&empty).unwrap().count();
    assert_eq!(found, 0, "{} must be empty", empty.display());
    let out = scratch("bench");
    let index = small_index();
    println!(
        "running {} prove driver with PATH={}",
        binary.display(),
        empty.display()
    );
    let output: Output = Command::new(&binary)
        .args([
            "prove",
            "driver",
            "--cell",
            "olva_inv_svt",
            "--corner",
            "tt_025C_1v80",
            "--part",
            "nets",
            "--lib",
            "lib",
            "--index",
        ])
        .arg(&index)
        .arg("--out")
        .arg(&out)
        .env("PATH", &empty)
        .env_remove("SIGNOFF_HEADER")
        .env_remove("SIGNOFF_NETLIST")
        .current_dir(root())
        .output()
        .expect("olva runs");
    let stderr = String::from_utf8_lossy(&output.stderr);
    println!("exit {}\n{stderr}", output.status);
    assert!(!output.status.success());

    // Check that every failed run names the cell, the corner and at least one of its nets
    let nets = bench_nets(&index);
    assert_eq!(nets, ["fork_li1", "single_pole"]);
    let failed: Vec<&str> = stderr
        .lines()
        .filter(|line| line.starts_with("olva prove driver:") && line.contains("ngspice"))
        .filter(|line| !line.ends_with("ngspice runs"))
        .collect();
    assert!(!failed.is_empty(), "no run failed on ngspice:\n{stderr}");
    for line in &failed {
        assert!(
            line.contains("olva_inv_svt") && line.contains("tt_025C_1v80"),
            "{line}"
        );
    }
    let unnamed: Vec<&&str> = failed
        .iter()
        .filter(|line| !nets.iter().any(|net| line.contains(net.as_str())))
        .collect();
    assert!(
        unnamed.is_empty(),
        "{} of {} failed runs name none of the {} nets: {unnamed:#?}",
        unnamed.len(),
        failed.len(),
        nets.len()
    );
}

fn compared(figure: &str, value_ps: f64) -> Compared {
    Compared {
        net: "ladder".into(),
        node: "s1:A".into(),
        input: "0.03 ns".into(),
        figure: figure.into(),
        value: value_ps * 1e-12,
        reference: 100e-12,
        bound: playback::BOUND,
    }
}

#[test]
fn better_and_the_worst_point_ignore_order() {
    use Candidate::{Single, TwoSlope};

    // Take the smaller of two unequal worst shares in both orders
    for (single, two, wanted) in [
        (0.8, 0.9, Single),
        (0.9, 0.8, TwoSlope),
        (1.2, f64::INFINITY, Single),
    ] {
        let forward = better(&[(Single, single), (TwoSlope, two)]);
        let backward = better(&[(TwoSlope, two), (Single, single)]);
        println!("single {single}, two-slope {two}: {forward:?} and {backward:?}");
        assert_eq!(forward, Some(wanted));
        assert_eq!(backward, Some(wanted));
    }

    // Break a tie towards the single ramp whatever the order
    assert_eq!(better(&[(Single, 0.8), (TwoSlope, 0.8)]), Some(Single));
    assert_eq!(better(&[(TwoSlope, 0.8), (Single, 0.8)]), Some(Single));
    assert_eq!(better(&[]), None);

    // Find the same worst of two figures, unequal or tied in share, in both orders
    for (first, second) in [
        (compared("arrival", 104.0), compared("slew", 94.0)),
        (compared("arrival", 104.0), compared("slew", 96.0)),
        (compared("arrival", 104.0), compared("slew", 104.0)),
    ] {
        let forward = summarise(&[first.clone(), second.clone()]).unwrap();
        let backward = summarise(&[second.clone(), first.clone()]).unwrap();
        println!(
            "worst: {} | {}",
            forward.worst.describe(),
            backward.worst.describe()
        );
        assert_eq!(forward.worst, backward.worst);
        assert_eq!(forward, backward);
    }
    let worst = summarise(&[compared("arrival", 104.0), compared("slew", 94.0)]).unwrap();
    assert_eq!(worst.worst.figure, "slew");
    assert!((worst.worst.share() - 1.2).abs() < 1e-9);
}

#[test]
fn centres_of_a_grid() {
    let found = centres(&[0.01e-9, 0.04e-9, 0.16e-9]);
    println!("centres {found:?}");
    assert_eq!(found.len(), 2);
    assert!((found[0] / 0.02e-9 - 1.0).abs() < 1e-12);
    assert!((found[1] / 0.08e-9 - 1.0).abs() < 1e-12);
}

/// A SPEF of one net from the driver pin drv:Y to the output port `far`, in fF and ohms.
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

fn number(row: &HashMap<String, String>, column: &str) -> f64 {
    row[column]
        .parse()
        .unwrap_or_else(|_| panic!("{column}: {}", row[column]))
}

#[test]
fn the_played_source_gives_the_reference_arrival_of_olva_net() {
    let path = scratch("source_at_total_cap.spef");
    std::fs::write(&path, spef("source_at_total_cap", 8.0, 15_000.0, 8.0)).unwrap();
    let nodes = scratch("source_at_total_cap.csv");
    let lib = format!("{NOMINAL}.lib");
    let args = [
        "net",
        path.to_str().unwrap(),
        "--lib",
        &lib,
        "--slew",
        "10ps",
        "--driver",
        "olva_inv_svt",
        "--edge",
        "fall",
        "--reference",
        "--format",
        "csv",
        "--out",
        nodes.to_str().unwrap(),
    ];
    let output = Command::new(env!("CARGO_BIN_EXE_olva"))
        .args(args)
        .current_dir(root())
        .output()
        .expect("olva runs");
    println!("olva {}: {}", args.join(" "), output.status);
    assert!(
        output.status.success(),
        "{}",
        String::from_utf8_lossy(&output.stderr)
    );
    let pins = common::csv_rows(&String::from_utf8_lossy(&output.stdout));
    let (pin, far) = (&pins[0], &pins[1]);
    assert_eq!((pin["pin"].as_str(), far["pin"].as_str()), ("drv:Y", "far"));

    // Take the source from the driver columns, and look it up at the matched load
    let rows = common::csv_rows(&std::fs::read_to_string(&nodes).unwrap());
    let source = Source {
        t0: number(&rows[0], "t0_s"),
        tr: number(&rows[0], "tr_s"),
        rd: number(&rows[0], "rd_ohm"),
    };
    let matched = number(&rows[0], "matched_load_f");
    let looked_up = model(Edge::Fall, 10e-12, matched);
    println!("source {source:?} at {matched:e} F; the model file gives {looked_up:?}");

    // Play the source back on the net with a 0.1 ps step
    let bed = Bed::new();
    let setting = bed.setting((0.1e-12, 0.1e-12));
    let mut reader = olva::spef::Reader::open(&path).unwrap();
    let net = reader.next().unwrap().unwrap();
    let loads = vec![0.0, 8e-15];
    let instance = Instance {
        name: "p".into(),
        about: format!("the source on {}", net.name),
        load: Load::Net {
            net: &net,
            sinks: Sinks::Capacitors(&loads),
        },
        windows: vec![Window {
            edge: Edge::Fall,
            slew: 10e-12,
            lead: T_IN,
            length: T_IN + 2e-9,
            edge_time: source.tr,
            source: Some(Pwl::ramp(&source)),
        }],
    };
    let deck = render(
        &setting,
        "source_at_total_cap",
        std::slice::from_ref(&instance),
    )
    .unwrap();
    let job = Job {
        dir: root().join("target/test-runs/driver_playback/agreement"),
        deck,
        label: "source_at_total_cap driver_net.sp".into(),
        env: Vec::new(),
    };
    let log = run::run(&job).expect("ngspice run");
    let crossings = playback::read(&log, &job.label, &setting, &instance).unwrap();

    // Compare arrivals after the input's threshold to 0.1%
    let pin_arrival = number(pin, "reference_delay_ps") * 1e-12;
    let far_arrival = pin_arrival + number(far, "reference_delay_ps") * 1e-12;
    let mut misses = Vec::new();
    for ((name, reference), measured) in [("drv:Y", pin_arrival), ("far", far_arrival)]
        .iter()
        .zip(&crossings[0])
    {
        let error = measured.at[1] / reference - 1.0;
        println!(
            "{name}: ngspice {:.4} ps, olva net --reference {:.4} ps ({:+.4}%)",
            measured.at[1] * 1e12,
            reference * 1e12,
            error * 100.0
        );
        if error.abs() > 1e-3 {
            misses.push(format!("{name} {:+.4}%", error * 100.0));
        }
    }
    assert!(misses.is_empty(), "over 0.1%: {misses:?}");
}

#[test]
fn the_bench_ratio_reads_both_logs_and_refuses_one_without_runs() {
    let char_log = scratch("char.log");
    let playback_log = scratch("playback.log");
    std::fs::write(
        &char_log,
        "olva: ngspice run 1/2 x: 3.0 s\nolva: 2 ngspice runs on 2 workers in 40.0 s\n",
    )
    .unwrap();
    std::fs::write(
        &playback_log,
        "olva: 58 ngspice runs on 2 workers in 90.0 s\n",
    )
    .unwrap();
    let run = |logs: [&Path; 2]| {
        Command::new("/usr/bin/python3")
            .arg(root().join("scripts/ngspice_ratio.py"))
            .args(logs)
            .output()
            .expect("python3 runs")
    };
    let output = run([&char_log, &playback_log]);
    let stdout = String::from_utf8_lossy(&output.stdout);
    println!("{stdout}");
    assert!(output.status.success());
    assert!(stdout.contains("ngspice time: 2.25"), "{stdout}");

    // A log with no line of runs fails, naming the file
    std::fs::write(&playback_log, "olva: prove driver: 1 failures\n").unwrap();
    let output = run([&char_log, &playback_log]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    println!("{stderr}");
    assert!(!output.status.success());
    assert!(stderr.contains("playback.log"), "{stderr}");
}
