// Transistor driver on an RC net in ngspice

use std::collections::HashMap;

use crate::char::config::{Cell, Corner};
use crate::char::deck::{Template, Values};
use crate::char::{self, measure, Setup};
use crate::driver::Edge;
use crate::net::Net;
use crate::prove::study::LISTED_GROWTH;
use crate::prove::{Bound, Compared};

/// The driver deck template in `decks/`.
pub const DECK: &str = "driver_net.sp";

/// Time before the input ramp starts.
const T_IN: f64 = 0.1e-9;

/// Steps of the transient, so that a crossing moves by far less than a picosecond.
const STEPS: f64 = 20_000.0;

/// One stage: a driver cell on a net with its sink loads, under one input edge.
pub struct Stage<'a> {
    pub net: &'a Net,
    /// Capacitance added at each node, as the sink loads of `Net::network`
    pub loads: &'a [f64],
    pub cell: &'a Cell,
    pub corner: &'a Corner,
    /// Output edge of the driver
    pub edge: Edge,
    /// Input slew between the kit's slew thresholds
    pub slew: f64,
    /// End of the transient after the input's start
    pub span: f64,
}

/// Times of 20%, 50% and 80% of a pin's swing after the input's delay threshold.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct PinCrossings {
    pub node: usize,
    pub at: [f64; 3],
}

/// SPICE name of a net node; the driver pin is `y`, on the cell's output.
fn node_name(net: &Net, node: usize) -> String {
    if node == net.driver_node() {
        "y".to_string()
    } else {
        format!("n{node}")
    }
}

/// Name of a pin's measurements.
fn pin_label(net: &Net, node: usize) -> String {
    if node == net.driver_node() {
        "pin".to_string()
    } else {
        format!("sink{node}")
    }
}

/// The driver pin first, then every sink, each node once.
fn pin_nodes(net: &Net) -> Vec<usize> {
    let mut nodes = vec![net.driver_node()];
    for pin in net.sinks() {
        if !nodes.contains(&pin.node) {
            nodes.push(pin.node);
        }
    }
    nodes
}

/// The deck of one stage.
pub fn render(template: &Template, setup: &Setup, stage: &Stage) -> Result<String, String> {
    let net = stage.net;
    if stage.loads.len() != net.nodes.len() {
        return Err(format!(
            "net {}: {} loads for {} nodes",
            net.name,
            stage.loads.len(),
            net.nodes.len()
        ));
    }
    if !(stage.slew.is_finite() && stage.slew > 0.0) {
        return Err(format!("net {}: input slew {} s", net.name, stage.slew));
    }

    // Write the net with its loads
    let network = net.network(stage.loads);
    let mut elements = Vec::new();
    for (index, (a, b, ohms)) in network.resistors.iter().enumerate() {
        elements.push(format!(
            "R{index} {} {} {ohms:e}",
            node_name(net, *a),
            node_name(net, *b)
        ));
    }
    for (node, farads) in network.cap.iter().enumerate() {
        if *farads != 0.0 {
            elements.push(format!("C{node} {} 0 {farads:e}", node_name(net, node)));
        }
    }

    // Drive the input against the output edge
    let header = &setup.header;
    let vdd = stage.corner.vdd;
    let rising_input = stage.edge == Edge::Fall;
    let ramp = header.ramp_time(stage.slew, rising_input);
    let (v_from, v_to, in_edge, out_edge, threshold) = match rising_input {
        true => (0.0, vdd, "RISE", "FALL", header.input_threshold_pct_rise),
        false => (vdd, 0.0, "FALL", "RISE", header.input_threshold_pct_fall),
    };
    let level = |share: f64| match rising_input {
        true => vdd * (1.0 - share),
        false => vdd * share,
    };

    let mut globals = char::globals(setup, stage.cell, stage.corner)?;
    let mut set = |key: &str, value: String| {
        globals.insert(key.to_string(), value);
    };
    set("point", String::new());
    set("net", net.name.replace(['{', '}'], ""));
    set("edge", stage.edge.label().to_string());
    set("slew", format!("{}", stage.slew * 1e9));
    set("elements", elements.join("\n"));
    set("v_from", format!("{v_from:e}"));
    set("v_to", format!("{v_to:e}"));
    set("t_in", format!("{T_IN:e}"));
    set("t_in_end", format!("{:e}", T_IN + ramp));
    set("in_threshold", format!("{:e}", vdd * threshold / 100.0));
    set("in_edge", in_edge.to_string());
    set("out_edge", out_edge.to_string());
    set("level_20", format!("{:e}", level(0.2)));
    set("level_50", format!("{:e}", level(0.5)));
    set("level_80", format!("{:e}", level(0.8)));
    let stop = T_IN + ramp + stage.span;
    set("t_step", format!("{:e}", stop / STEPS));
    set("t_stop", format!("{stop:e}"));
    set("t_max", format!("{:e}", stop / STEPS));

    let pins: Vec<Values> = pin_nodes(net)
        .into_iter()
        .map(|node| {
            let mut pin = Values::new();
            pin.insert("name".into(), pin_label(net, node));
            pin.insert("node".into(), node_name(net, node));
            pin
        })
        .collect();
    template
        .render_blocks(&globals, &[("pin", &pins)])
        .map_err(|e| format!("net {}: {e}", net.name))
}

/// The crossings of the driver pin and every sink, from the log of the stage's deck.
pub fn read(log: &str, deck: &str, net: &Net) -> Result<Vec<PinCrossings>, String> {
    let values: HashMap<String, f64> = measure::parse(deck, log, &|name| name.to_string())?;
    pin_nodes(net)
        .into_iter()
        .map(|node| {
            let label = pin_label(net, node);
            let take = |share: &str| {
                let name = format!("{label}_at{share}");
                measure::take(&values, deck, &name, &net.nodes[node])
            };
            Ok(PinCrossings {
                node,
                at: [take("20")?, take("50")?, take("80")?],
            })
        })
        .collect()
}

/// Driver-plus-net figures are held to 5% or 2 ps, whichever is larger.
pub const BOUND: Bound = Bound {
    relative: 0.05,
    floor: 2e-12,
};

/// A pin's listed errors in the pending list, by figure name.
#[derive(Clone, Debug, PartialEq)]
pub struct Listed {
    pub line: usize,
    pub errors: Vec<(String, f64)>,
}

/// The key of a pin's row: cell, corner, net, pin, input slew and output edge.
pub fn key(cell: &str, corner: &str, net: &str, pin: &str, slew: f64, edge: Edge) -> String {
    format!(
        "driver/{cell}/{corner}/{net}/{pin}/{}ns/{}",
        slew * 1e9,
        edge.label()
    )
}

/// Rows of the pending list under `olva:miss:driver/`, each with the figures it gives as a
/// name followed by a signed percentage.
pub fn listed(text: &str) -> Result<HashMap<String, Listed>, String> {
    let mut rows = HashMap::new();
    let mut faults = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let Some(row) = line.trim().strip_prefix("olva:miss:") else {
            continue;
        };
        let (key, reason) = row.split_once(char::is_whitespace).unwrap_or((row, ""));
        if !key.starts_with("driver/") {
            continue;
        }
        let words: Vec<&str> = reason.split_whitespace().collect();
        let mut errors = Vec::new();
        for pair in words.windows(2) {
            let word = pair[1].trim_end_matches([',', ';', '.', ')']);
            if let Some(value) = word.strip_suffix('%').and_then(|v| v.parse::<f64>().ok()) {
                if ["arrival", "slew"].contains(&pair[0]) && value.is_finite() {
                    errors.push((pair[0].to_string(), value));
                }
            }
        }
        if errors.is_empty() {
            faults.push(format!(
                "line {}: {key} gives no arrival or slew error",
                index + 1
            ));
            continue;
        }
        rows.insert(
            key.to_string(),
            Listed {
                line: index + 1,
                errors,
            },
        );
    }
    match faults.is_empty() {
        true => Ok(rows),
        false => Err(faults.join("\n")),
    }
}

/// Hold a pin's figures against its row: the row it needs, if any, and every fault. A miss
/// must be listed, a listed error may not grow by more than half a point or change sign, and a
/// listed figure that now passes is a fault too.
pub fn hold(
    key: &str,
    figures: &[Compared],
    listed: Option<&Listed>,
    about: &str,
) -> (Option<String>, Vec<String>) {
    let missing: Vec<&Compared> = figures.iter().filter(|f| f.share() > 1.0).collect();
    let row = (!missing.is_empty()).then(|| {
        let errors: Vec<String> = missing
            .iter()
            .map(|f| format!("{} {:+.2}%", f.figure, f.relative() * 100.0))
            .collect();
        format!("olva:miss:{key}  {about}: {}", errors.join(", "))
    });
    let mut faults = Vec::new();
    let Some(listed) = listed else {
        if let Some(row) = &row {
            faults.push(format!("unlisted miss: {row}"));
        }
        return (row, faults);
    };
    for figure in figures {
        let measured = figure.relative() * 100.0;
        let given = listed
            .errors
            .iter()
            .find(|(name, _)| *name == figure.figure)
            .map(|(_, value)| *value);
        let line = listed.line;
        let name = &figure.figure;
        match (figure.share() > 1.0, given) {
            (false, None) => {}
            (false, Some(given)) => faults.push(format!(
                "line {line}: {key} lists {name} {given:+.2}%, which now passes at {measured:+.2}%"
            )),
            (true, None) => faults.push(format!(
                "line {line}: {key} misses on {name} by {measured:+.2}%, which the row does not list"
            )),
            (true, Some(given)) if measured.signum() != given.signum() => faults.push(format!(
                "line {line}: {key} lists {name} {given:+.2}%, which is now {measured:+.2}%, of the other sign"
            )),
            (true, Some(given)) if measured.abs() > given.abs() + LISTED_GROWTH => {
                faults.push(format!(
                    "line {line}: {key} lists {name} {given:+.2}%, which has grown to {measured:+.2}%"
                ))
            }
            (true, Some(_)) => {}
        }
    }
    (row, faults)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn figure(name: &str, value_ps: f64, reference_ps: f64) -> Compared {
        Compared {
            net: "case".into(),
            node: "far".into(),
            input: "0.01 ns".into(),
            figure: name.into(),
            value: value_ps * 1e-12,
            reference: reference_ps * 1e-12,
            bound: BOUND,
        }
    }

    const KEY: &str = "driver/olva_inv_svt/tt_025C_1v80/case/far/0.01ns/fall";

    #[test]
    fn bound_is_five_percent_or_two_ps() {
        // 5.01% misses and 4.99% passes on both sides, above the floor
        for (value, misses) in [
            (105.01, true),
            (104.99, false),
            (94.99, true),
            (95.01, false),
        ] {
            let (row, faults) = hold(KEY, &[figure("slew", value, 100.0)], None, "test");
            assert_eq!(row.is_some(), misses, "{value}");
            assert_eq!(faults.len(), usize::from(misses));
        }

        // Below 40 ps the 2 ps floor decides
        let (row, _) = hold(KEY, &[figure("arrival", 21.99, 20.0)], None, "test");
        assert!(row.is_none());
        let (row, _) = hold(KEY, &[figure("arrival", 22.01, 20.0)], None, "test");
        assert!(row.unwrap().contains("arrival +10.05%"));
    }

    #[test]
    fn listed_misses_are_held_by_value() {
        let text = format!("# misses\nolva:miss:{KEY}  test: arrival +7.90%, slew -6.00%\n");
        let rows = listed(&text).unwrap();
        let row = rows.get(KEY).unwrap();
        assert_eq!(row.line, 2);
        assert_eq!(
            row.errors,
            vec![("arrival".to_string(), 7.9), ("slew".to_string(), -6.0)]
        );

        // Within half a point, in both orders of the two figures
        for figures in [
            [figure("arrival", 108.3, 100.0), figure("slew", 93.6, 100.0)],
            [figure("slew", 93.6, 100.0), figure("arrival", 108.3, 100.0)],
        ] {
            let (found, faults) = hold(KEY, &figures, Some(row), "test");
            assert!(faults.is_empty(), "{faults:?}");
            assert!(found.unwrap().contains("arrival +8.30%"));
        }

        // Grown by 0.6 points, of the other sign, now passing, or a miss the row lacks
        let cases = [
            (figure("arrival", 108.5, 100.0), "has grown"),
            (figure("arrival", 92.0, 100.0), "other sign"),
            (figure("arrival", 101.0, 100.0), "now passes"),
        ];
        for (changed, says) in cases {
            let (_, faults) = hold(KEY, &[changed, figure("slew", 94.0, 100.0)], Some(row), "t");
            assert!(faults.iter().any(|f| f.contains(says)), "{faults:?}");
        }
        let only = Listed {
            line: 3,
            errors: vec![("arrival".into(), 7.9)],
        };
        let (_, faults) = hold(
            KEY,
            &[figure("arrival", 107.9, 100.0), figure("slew", 90.0, 100.0)],
            Some(&only),
            "t",
        );
        assert!(faults[0].contains("does not list"), "{faults:?}");
    }

    const LADDER: &str = "*SPEF \"IEEE 1481-1998\"\n*DESIGN \"ladder\"\n*DATE \"\"\n*VENDOR \"OLVA\"\n\
*PROGRAM \"test\"\n*VERSION \"0\"\n*DESIGN_FLOW \"NETLIST_TYPE_VERILOG\"\n*DIVIDER /\n*DELIMITER :\n\
*BUS_DELIMITER [ ]\n*T_UNIT 1 PS\n*C_UNIT 1 FF\n*R_UNIT 1 KOHM\n*L_UNIT 1 HENRY\n\n\
*D_NET ladder 20\n*CONN\n*I drv:Y O *D olva_inv_svt\n*I s1:A I *D olva_inv_svt\n*CAP\n\
1 ladder:1 10\n2 s1:A 6\n*RES\n1 drv:Y ladder:1 1\n2 ladder:1 s1:A 2\n*END\n";

    fn ladder() -> Net {
        let mut reader = crate::spef::Reader::new("ladder.spef", LADDER.as_bytes()).unwrap();
        reader.next().unwrap().unwrap()
    }

    fn setup() -> Setup {
        Setup {
            kit: crate::kit::Kit {
                root: "nokit".into(),
            },
            header: crate::kit::parse_header(crate::kit::SAMPLE_HEADER, "sample").unwrap(),
            decks: "decks".into(),
            runs: "runs".into(),
            workers: 1,
        }
    }

    #[test]
    fn deck_holds_the_ladder_with_its_loads() {
        let net = ladder();
        let cell = Cell {
            name: "olva_inv_svt".into(),
            netlist: "cells/olva_inv_svt.spice".into(),
            kit: false,
        };
        let corner = Corner {
            name: "tt_025C_1v80".into(),
            process: "tt".into(),
            vdd: 1.8,
            temp: 25.0,
        };
        let sink = net.nodes.iter().position(|n| n == "s1:A").unwrap();
        let middle = net.nodes.iter().position(|n| n == "ladder:1").unwrap();
        let mut loads = vec![0.0; net.nodes.len()];
        loads[sink] = 4e-15;
        let stage = Stage {
            net: &net,
            loads: &loads,
            cell: &cell,
            corner: &corner,
            edge: Edge::Fall,
            slew: 30e-12,
            span: 1e-9,
        };
        let template = Template::read(std::path::Path::new("decks/driver_net.sp")).unwrap();
        let deck = render(&template, &setup(), &stage).unwrap();
        println!("{deck}");

        // The driver pin is y, every element has its value, and the sink carries its load
        let value = |prefix: &str| -> f64 {
            let line = deck
                .lines()
                .find(|line| line.starts_with(prefix))
                .unwrap_or_else(|| panic!("no line {prefix}"));
            let last = line.rsplit(['=', ' ']).next().unwrap();
            last.parse().unwrap()
        };
        let close = |found: f64, wanted: f64| (found / wanted - 1.0).abs() < 1e-9;
        assert!(deck.contains("Xdriver a y s 0 s 0 olva_inv_svt"), "{deck}");
        assert!(close(value(&format!("R0 y n{middle} ")), 1e3));
        assert!(close(value(&format!("R1 n{middle} n{sink} ")), 2e3));
        assert!(close(value(&format!("C{middle} n{middle} 0 ")), 10e-15));
        assert!(close(value(&format!("C{sink} n{sink} 0 ")), 10e-15));

        // A falling output crosses 20% of its swing at 80% of the supply
        assert!(
            deck.contains("Vin a 0 PWL(0 0e0 1e-10 0e0 1.5e-10 1.8e0)"),
            "{deck}"
        );
        let level = |prefix: &str| -> (f64, String) {
            let line = deck.lines().find(|l| l.starts_with(prefix)).unwrap();
            let word = line[prefix.len()..].split_whitespace().next().unwrap();
            (word.parse().unwrap(), line.to_string())
        };
        let (at20, line) = level(&format!(
            ".meas tran sink{sink}_at20 TRIG v(a) VAL=9e-1 RISE=1 TARG v(n{sink}) VAL="
        ));
        assert!(close(at20, 1.44) && line.ends_with("FALL=1"), "{line}");
        let (at80, line) = level(".meas tran pin_at80 TRIG v(a) VAL=9e-1 RISE=1 TARG v(y) VAL=");
        assert!(close(at80, 0.36), "{line}");

        // Every crossing read back, and a missing or garbled one named
        let log = format!(
            "pin_at20 = 1e-11\npin_at50 = 2e-11\npin_at80 = 3e-11\nsink{sink}_at20 = 4e-11\nsink{sink}_at50 = 6e-11\nsink{sink}_at80 = 9e-11\n"
        );
        let read_back = read(&log, "ladder deck", &net).unwrap();
        assert_eq!(read_back[0].at, [1e-11, 2e-11, 3e-11]);
        assert_eq!(read_back[1].at, [4e-11, 6e-11, 9e-11]);
        let cut = log.replace(&format!("sink{sink}_at50 = 6e-11\n"), "");
        let error = read(&cut, "ladder deck", &net).unwrap_err();
        assert!(
            error.contains("s1:A") && error.contains("missing"),
            "{error}"
        );
        let garbled = log.replace("pin_at80 = 3e-11", "pin_at80 = x");
        assert!(read(&garbled, "ladder deck", &net)
            .unwrap_err()
            .contains("pin_at80"));
    }

    #[test]
    fn garbled_row_fails() {
        let error = listed(&format!("olva:miss:{KEY}  test: arrival is long\n")).unwrap_err();
        assert!(error.contains("line 1") && error.contains("no arrival or slew"));
    }
}
