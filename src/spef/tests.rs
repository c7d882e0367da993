use super::*;

const HEAD: &str = "\
*SPEF \"IEEE 1481-1998\"
*DESIGN \"nokit_demo\"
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
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

// names
*NAME_MAP
*1 n1
*2 drv
*3 s1
*4 n2

*PORTS
in I *C 0 0
out O
";

const NET: &str = "
*D_NET *1 3.0
*CONN
*I *2:Y O *C 1.0 2.0 *D olva_inv_svt
*I *3:A I *L 3.78 *D olva_inv_svt
*N *1:1 *C 3.0 4.0
*CAP
1 *2:Y 1.0
2 *1:1 1.0
3 *3:A 0.5
4 *1:1 n9:2 0.5
*RES
1 *2:Y *1:1 100
2 *1:1 *3:A 200
*END
";

fn read(text: &str) -> Vec<Result<Net, Vec<Refusal>>> {
    read_str("demo.spef", text).expect("header reads")
}

fn one(text: &str) -> Net {
    let mut nets = read(text);
    assert_eq!(nets.len(), 1);
    nets.remove(0).expect("net reads")
}

fn refused(text: &str) -> Vec<Refusal> {
    let mut nets = read(text);
    assert_eq!(nets.len(), 1);
    nets.remove(0).expect_err("net is refused")
}

fn close(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-12 * b.abs().max(1e-300)
}

#[test]
fn reads_a_net_in_si_units() {
    let net = one(&format!("{HEAD}{NET}"));
    assert_eq!(net.name, "n1");
    assert_eq!(net.nodes, ["drv:Y", "s1:A", "n1:1"]);
    assert_eq!(net.pins[net.driver].name, "drv:Y");
    assert_eq!(net.driver_node(), 0);
    assert_eq!(net.resistors.len(), 2);
    assert!(close(net.resistors[1].ohms, 200.0));
    assert_eq!(net.resistors[1].line, 39);
    assert!(close(net.cap[0], 1e-15));
    assert!(close(net.cap[1], 0.5e-15));

    // Ground the coupling capacitor at this net's node and count it
    assert!(close(net.cap[2], 1.5e-15));
    assert_eq!(net.coupling(), 1);
    assert_eq!(net.capacitors[3].coupled_to.as_deref(), Some("n9:2"));

    let sink = &net.pins[1];
    assert_eq!(sink.cell.as_deref(), Some("olva_inv_svt"));
    assert!(close(sink.load.unwrap(), 3.78e-15));
    assert_eq!(sink.pin_name(':'), "A");
    assert!(net.is_tree());
}

#[test]
fn units_in_every_scale() {
    let cases = [
        ("*C_UNIT 1 PF", "*R_UNIT 1 OHM", 1e-12, 1.0),
        ("*C_UNIT 1 FF", "*R_UNIT 1 KOHM", 1e-15, 1e3),
        ("*C_UNIT 10 FF", "*R_UNIT 2 OHM", 1e-14, 2.0),
        ("*C_UNIT 0.001 PF", "*R_UNIT 0.5 KOHM", 1e-15, 500.0),
    ];
    for (c_unit, r_unit, farads, ohms) in cases {
        let text = format!("{HEAD}{NET}")
            .replace("*C_UNIT 1 FF", c_unit)
            .replace("*R_UNIT 1 OHM", r_unit);
        let net = one(&text);
        assert!(close(net.cap[0], farads), "{c_unit}: {}", net.cap[0]);
        assert!(close(net.resistors[0].ohms, 100.0 * ohms), "{r_unit}");
        assert!(close(net.pins[1].load.unwrap(), 3.78 * farads));
    }
    for (t_unit, seconds) in [("*T_UNIT 1 NS", 1e-9), ("*T_UNIT 1 PS", 1e-12)] {
        let text = format!("{HEAD}{NET}").replace("*T_UNIT 1 PS", t_unit);
        let reader = Reader::new("demo.spef", text.as_bytes()).unwrap();
        assert!(close(reader.header().time, seconds));
    }
    for (l_unit, henries) in [
        ("*L_UNIT 1 HENRY", 1.0),
        ("*L_UNIT 1 MH", 1e-3),
        ("*L_UNIT 1 UH", 1e-6),
    ] {
        let text = format!("{HEAD}{NET}").replace("*L_UNIT 1 HENRY", l_unit);
        let reader = Reader::new("demo.spef", text.as_bytes()).unwrap();
        assert!(close(reader.header().inductance, henries));
    }
}

#[test]
fn unknown_unit_refuses_the_file() {
    let text = format!("{HEAD}{NET}").replace("*C_UNIT 1 FF", "*C_UNIT 1 NOKIT");
    let refusal = read_str("demo.spef", &text).unwrap_err();
    assert_eq!(refusal.line, 12);
    assert!(refusal.reason.contains("unknown unit 'NOKIT'"), "{refusal}");
    assert!(refusal.to_string().starts_with("demo.spef:12: "));

    let text = format!("{HEAD}{NET}").replace("*R_UNIT 1 OHM\n", "");
    let refusal = read_str("demo.spef", &text).unwrap_err();
    assert!(refusal.reason.contains("no *R_UNIT"), "{refusal}");
}

#[test]
fn input_port_drives() {
    let text = format!("{HEAD}{NET}")
        .replace("*I *2:Y O *C 1.0 2.0 *D olva_inv_svt", "*P in I")
        .replace("*2:Y", "in");
    let net = one(&text);
    assert_eq!(net.pins[net.driver].name, "in");
    assert!(net.pins[net.driver].port);
}

#[test]
fn refuses_a_net_without_driver() {
    let text = format!("{HEAD}{NET}").replace("*I *2:Y O", "*I *2:Y I");
    let refusals = refused(&text);
    assert!(
        refusals[0].reason.contains("no pin drives"),
        "{:?}",
        refusals
    );
    assert_eq!(refusals[0].net.as_deref(), Some("n1"));
    assert_eq!(refusals[0].line, 27);
}

#[test]
fn refuses_two_drivers() {
    let text = format!("{HEAD}{NET}").replace("*I *3:A I", "*I *3:A O");
    let refusals = refused(&text);
    assert!(
        refusals[0]
            .reason
            .contains("2 pins drive the net (drv:Y, s1:A)"),
        "{:?}",
        refusals
    );
}

#[test]
fn refuses_bad_resistances() {
    for (value, reason) in [
        ("0", "zero resistance"),
        ("-5", "resistance -5 ohm"),
        ("nan", "resistance NaN ohm"),
        ("inf", "resistance inf ohm"),
    ] {
        let text =
            format!("{HEAD}{NET}").replace("2 *1:1 *3:A 200", &format!("2 *1:1 *3:A {value}"));
        let refusals = refused(&text);
        assert_eq!(refusals.len(), 1, "{value}: {refusals:?}");
        assert!(refusals[0].reason.contains(reason), "{value}: {refusals:?}");
        assert_eq!(refusals[0].line, 39);
    }
}

#[test]
fn refuses_a_loop_of_zero_resistance() {
    let text = format!("{HEAD}{NET}").replace(
        "2 *1:1 *3:A 200\n",
        "2 *1:1 *3:A 200\n3 *1:1 *1:2 0\n4 *1:2 *1:1 0\n",
    );
    let refusals = refused(&text);
    assert_eq!(refusals.len(), 2, "{refusals:?}");
    assert!(refusals[0]
        .reason
        .contains("resistor 3 has zero resistance"));
    assert!(refusals[1]
        .reason
        .contains("resistor 4 closes a loop of zero resistance"));
    assert_eq!(refusals[1].line, 41);
}

#[test]
fn refuses_negative_capacitance() {
    let text = format!("{HEAD}{NET}").replace("3 *3:A 0.5", "3 *3:A -0.5");
    let refusals = refused(&text);
    assert!(
        refusals[0]
            .reason
            .contains("capacitor 3 has negative capacitance"),
        "{refusals:?}"
    );
    assert_eq!(refusals[0].line, 35);

    // Zero is allowed
    let text = format!("{HEAD}{NET}").replace("3 *3:A 0.5", "3 *3:A 0");
    one(&text);
}

#[test]
fn refuses_an_unreached_node() {
    let text = format!("{HEAD}{NET}").replace("2 *1:1 *3:A 200", "2 *1:3 *3:A 200");
    let refusals = refused(&text);
    let reasons: Vec<&str> = refusals.iter().map(|r| r.reason.as_str()).collect();
    assert!(
        reasons
            .iter()
            .any(|r| r.contains("node s1:A is not reached")),
        "{reasons:?}"
    );
    assert!(
        reasons
            .iter()
            .any(|r| r.contains("node n1:3 is not reached")),
        "{reasons:?}"
    );

    // A lone capacitor on an internal node no resistor reaches
    let text = format!("{HEAD}{NET}").replace("3 *3:A 0.5", "3 *1:7 0.5");
    let refusals = refused(&text);
    assert!(
        refusals[0].reason.contains("node n1:7 is not reached"),
        "{refusals:?}"
    );
}

#[test]
fn refuses_a_node_of_another_net() {
    let text = format!("{HEAD}{NET}").replace("2 *1:1 *3:A 200", "2 *1:1 n9:1 200");
    let refusals = refused(&text);
    assert!(
        refusals[0]
            .reason
            .contains("n9:1 is not a node of this net"),
        "{refusals:?}"
    );
}

#[test]
fn refuses_garbled_lines() {
    for (from, to, line) in [
        ("2 *1:1 *3:A 200", "2 *1:1 *3:A", 39),
        ("2 *1:1 *3:A 200", "2 *1:1 *3:A 2OO", 39),
        ("1 *2:Y 1.0", "1 *2:Y one", 33),
        ("*I *3:A I *L 3.78", "*I *3:A X *L 3.78", 30),
        ("*I *3:A I *L 3.78", "*I *3:A I *L", 30),
        ("2 *1:1 *3:A 200", "2 *1:1 *3:A 1:2:3", 39),
    ] {
        let text = format!("{HEAD}{NET}").replace(from, to);
        let refusals = refused(&text);
        assert_eq!(refusals[0].line, line, "{to}: {refusals:?}");
    }
    let text = format!("{HEAD}{NET}").replace("2 *1:1 *3:A 200", "2 *1:1 *3:A 1:2:3");
    assert!(refused(&text)[0].reason.contains("triplet"));
}

#[test]
fn refuses_an_unmapped_name() {
    let text = format!("{HEAD}{NET}").replace("1 *2:Y *1:1 100", "1 *9:Y *1:1 100");
    let refusals = refused(&text);
    assert!(
        refusals[0].reason.contains("*9 is not in *NAME_MAP"),
        "{refusals:?}"
    );
}

#[test]
fn refuses_a_truncated_file() {
    let text = format!("{HEAD}{NET}");
    let cut = &text[..text.find("*RES").unwrap()];
    let refusals = refused(cut);
    assert!(
        refusals[0].reason.contains("ends inside net n1"),
        "{refusals:?}"
    );

    // A net cut off by the next one refuses only itself
    let second = NET.replace("*D_NET *1", "*D_NET *4").replace("*1:", "*4:");
    let text = format!("{HEAD}{}{second}", NET.replace("*END\n", ""));
    let nets = read(&text);
    assert_eq!(nets.len(), 2);
    assert!(nets[0].as_ref().unwrap_err()[0].reason.contains("no *END"));
    assert_eq!(nets[1].as_ref().unwrap().name, "n2");
}

#[test]
fn refuses_files_that_are_not_spef() {
    assert!(read_str("x", "")
        .unwrap_err()
        .reason
        .contains("the file is empty"));
    assert!(read_str("x", "hello\n")
        .unwrap_err()
        .reason
        .contains("does not begin with *SPEF"));
    let text = HEAD.replace("*DIVIDER /", "*NOKIT 1");
    assert!(read_str("x", &text)
        .unwrap_err()
        .reason
        .contains("unknown statement *NOKIT"));
    let error = Reader::open(Path::new("nokit/nokit.spef")).err().unwrap();
    assert!(error.reason.contains("cannot open"));
}

#[test]
fn a_refused_net_leaves_the_next_one() {
    let bad = NET.replace("2 *1:1 *3:A 200", "2 *1:1 *3:A 0");
    let good = NET.replace("*D_NET *1", "*D_NET *4").replace("*1:", "*4:");
    let nets = read(&format!("{HEAD}{bad}{good}"));
    assert_eq!(nets.len(), 2);
    assert!(nets[0].is_err());
    assert_eq!(nets[1].as_ref().unwrap().name, "n2");
}

#[test]
fn reads_meshes() {
    let text =
        format!("{HEAD}{NET}").replace("2 *1:1 *3:A 200\n", "2 *1:1 *3:A 200\n3 *2:Y *3:A 500\n");
    let net = one(&text);
    assert!(!net.is_tree());
    assert_eq!(net.resistors.len(), 3);
}

fn library() -> PinCapacitances {
    let text = r#"library (nokit_tt) {
        capacitive_load_unit (1, pf);
        cell (olva_inv_svt) { pin (A) { capacitance : 0.004; } pin (Y) { } }
    }"#;
    PinCapacitances::from_group(
        &crate::liberty::read::parse(text, "nokit.lib").unwrap(),
        "nokit.lib",
    )
    .unwrap()
}

fn loads_with(star_l: &str) -> Result<Vec<f64>, Vec<Refusal>> {
    let text = format!("{HEAD}{NET}").replace("*L 3.78", star_l);
    let net = one(&text);
    sink_loads(&net, ':', &library(), "demo.spef")
}

#[test]
fn sink_loads_come_from_the_liberty() {
    let loads = loads_with("").unwrap();
    assert_eq!(loads.len(), 3);
    assert_eq!(loads[0], 0.0);
    assert!(close(loads[1], 4e-15));
    assert_eq!(loads[2], 0.0);
}

#[test]
fn star_l_just_past_one_percent_is_refused() {
    for (star_l, accepted) in [
        ("*L 4.0396", true),
        ("*L 4.0404", false),
        ("*L 3.9604", true),
        ("*L 3.9596", false),
        ("*L 3.78", false),
    ] {
        let result = loads_with(star_l);
        assert_eq!(result.is_ok(), accepted, "{star_l}: {result:?}");
        if let Ok(loads) = result {
            // The Liberty's value is used, not *L
            assert!(close(loads[1], 4e-15));
        } else {
            let refusals = result.unwrap_err();
            assert!(refusals[0].reason.contains("*L"), "{refusals:?}");
            assert_eq!(refusals[0].line, 30);
        }
    }
}

#[test]
fn sink_without_a_known_cell_is_refused() {
    let text = format!("{HEAD}{NET}").replace("*L 3.78 *D olva_inv_svt", "");
    let net = one(&text);
    let refusals = sink_loads(&net, ':', &library(), "demo.spef").unwrap_err();
    assert!(refusals[0].reason.contains("names no cell"), "{refusals:?}");

    let text = format!("{HEAD}{NET}").replace("*L 3.78 *D olva_inv_svt", "*D nokit_inv");
    let net = one(&text);
    let refusals = sink_loads(&net, ':', &library(), "demo.spef").unwrap_err();
    assert!(
        refusals[0]
            .reason
            .contains("nokit_inv is not in library nokit_tt"),
        "{refusals:?}"
    );

    let text = format!("{HEAD}{NET}").replace("*3:A I *L 3.78", "*3:Y I");
    let net = one(&text.replace("*3:A", "*3:Y"));
    let refusals = sink_loads(&net, ':', &library(), "demo.spef").unwrap_err();
    assert!(
        refusals[0].reason.contains("has no capacitance"),
        "{refusals:?}"
    );
}

#[test]
fn output_port_load_is_its_star_l() {
    let text =
        format!("{HEAD}{NET}").replace("*I *3:A I *L 3.78 *D olva_inv_svt", "*P out O *L 2.5");
    let net = one(&text.replace("*3:A", "out"));
    let loads = sink_loads(&net, ':', &library(), "demo.spef").unwrap();
    assert!(close(loads[1], 2.5e-15));

    // Without *L the port's load is unknown
    let text = format!("{HEAD}{NET}").replace("*I *3:A I *L 3.78 *D olva_inv_svt", "*P out O");
    let net = one(&text.replace("*3:A", "out"));
    let refusals = sink_loads(&net, ':', &library(), "demo.spef").unwrap_err();
    assert!(
        refusals[0].reason.contains("output port out has no *L"),
        "{refusals:?}"
    );
}

/// The net with its only sink an output port, with or without `*L`.
fn port_net(star_l: &str) -> Net {
    let text = format!("{HEAD}{NET}").replace(
        "*I *3:A I *L 3.78 *D olva_inv_svt",
        &format!("*P out O {star_l}"),
    );
    one(&text.replace("*3:A", "out"))
}

fn port_loads(every: Option<f64>, named: &[(&str, f64)]) -> PortLoads {
    PortLoads {
        every,
        named: named
            .iter()
            .map(|(name, farads)| (name.to_string(), *farads))
            .collect(),
    }
}

#[test]
fn port_load_for_every_port_or_one_port() {
    let net = port_net("");
    let loaded = |ports: &PortLoads| pin_loads(&net, ':', &library(), ports, "demo.spef");

    // A value for every port, and one for this port, which comes first
    let loads = loaded(&port_loads(Some(10e-15), &[])).unwrap();
    assert!(close(loads[1], 10e-15));
    let loads = loaded(&port_loads(Some(10e-15), &[("out", 2e-15)])).unwrap();
    assert!(close(loads[1], 2e-15));
    let loads = loaded(&port_loads(None, &[("out", 2e-15)])).unwrap();
    assert!(close(loads[1], 2e-15));

    // Another port's value leaves this one unknown, and the refusal names the option
    let refusals = loaded(&port_loads(None, &[("out2", 2e-15)])).unwrap_err();
    println!("{}", refusals[0]);
    assert!(refusals[0].reason.contains("--port-load"), "{refusals:?}");
    assert!(refusals[0].reason.contains("output port out has no *L"));

    // A *L comes before the value for every port, and after the port's own
    let net = port_net("*L 2.5");
    let loaded = |ports: &PortLoads| pin_loads(&net, ':', &library(), ports, "demo.spef");
    assert!(close(
        loaded(&port_loads(Some(10e-15), &[])).unwrap()[1],
        2.5e-15
    ));
    assert!(close(
        loaded(&port_loads(Some(10e-15), &[("out", 7e-15)])).unwrap()[1],
        7e-15
    ));
}

#[test]
fn port_names_match_with_and_without_escapes() {
    let ports = port_loads(None, &[("out[3]", 1e-15), ("nokit_port", 2e-15)]);
    assert_eq!(ports.load("out\\[3\\]", None), Some(1e-15));
    assert_eq!(ports.load("out[3]", None), Some(1e-15));
    assert_eq!(ports.load("out[4]", None), None);
    let known: HashSet<String> = ["out\\[3\\]".to_string()].into();
    assert_eq!(ports.unknown(&known), ["nokit_port"]);
}

#[test]
fn ports_section_is_kept_in_the_header() {
    let text = format!("{HEAD}{NET}");
    let reader = Reader::new("demo.spef", text.as_bytes()).unwrap();
    assert_eq!(
        reader.header().ports,
        [
            ("in".to_string(), Direction::Input),
            ("out".to_string(), Direction::Output)
        ]
    );
}

#[test]
fn a_net_given_twice_is_refused_naming_both_lines() {
    let other = NET.replace("*D_NET *1", "*D_NET *4").replace("*1:", "*4:");
    let nets = read(&format!("{HEAD}{NET}{other}{NET}"));
    assert_eq!(nets.len(), 3);
    assert!(nets[0].is_ok() && nets[1].is_ok());
    let refusals = nets[2].as_ref().unwrap_err();
    println!("{}", refusals[0]);
    assert_eq!(refusals.len(), 1, "{refusals:?}");
    assert_eq!(refusals[0].line, 57);
    assert!(
        refusals[0]
            .reason
            .contains("net n1 is given twice, first at line 27"),
        "{refusals:?}"
    );
}

#[test]
fn a_total_more_than_one_percent_off_warns() {
    // The *CAP entries add up to 3.0 fF
    for (total, warned) in [
        ("3.0", false),
        ("3.015", false),
        ("2.985", false),
        ("3.0297", false),
        ("3.0303", true),
        ("2.9697", true),
        ("3.06", true),
        ("2.94", true),
    ] {
        let net =
            one(&format!("{HEAD}{NET}").replace("*D_NET *1 3.0", &format!("*D_NET *1 {total}")));
        let warning = total_warning(&net);
        println!("total {total} fF: {warning:?}");
        assert_eq!(warning.is_some(), warned, "total {total}");
        if let Some(text) = warning {
            assert!(text.contains("net n1"), "{text}");
            assert!(
                text.contains(&format!("{:.5} fF", total.parse::<f64>().unwrap())),
                "{text}"
            );
            assert!(text.contains("3.00000 fF"), "{text}");
        }
    }

    // A garbled total refuses the net
    let refusals = refused(&format!("{HEAD}{NET}").replace("*D_NET *1 3.0", "*D_NET *1 three"));
    assert!(
        refusals[0].reason.contains("garbled *D_NET"),
        "{refusals:?}"
    );
}

#[test]
fn whole_file_refusals_have_no_line() {
    let refusal = Reader::open(Path::new("nokit.spef"))
        .err()
        .expect("no such file");
    assert_eq!(refusal.to_string().split(':').next(), Some("nokit.spef"));
    assert!(
        refusal.to_string().starts_with("nokit.spef: cannot open"),
        "{refusal}"
    );
    let refusal = Reader::new("empty.spef", "".as_bytes())
        .err()
        .expect("empty");
    println!("{refusal}");
    assert_eq!(
        refusal.to_string(),
        "empty.spef: the file is empty: it has no *SPEF header"
    );
}
