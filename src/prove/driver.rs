// Driver playback decks: a transistor or a fitted source on a lumped load or an RC net

use std::collections::HashMap;
use std::path::{Path, PathBuf};

use crate::char::config::Corner;
use crate::char::deck::{Template, Values};
use crate::char::measure;
use crate::driver::Edge;
use crate::kit::Header;
use crate::net::Net;
use crate::prove::study::LISTED_GROWTH;
use crate::prove::{Bound, Compared};

/// The driver deck template in `decks/`.
pub const DECK: &str = "driver_net.sp";

/// Least time from a window's start to its input ramp's start.
pub const T_IN: f64 = 0.1e-9;

/// Output within this share of the supply of its rail counts as settled at a window's end.
pub const SETTLED: f64 = 0.002;

/// ngspice options of every playback run: the characterisation's tolerance, and breakpoints
/// closer than 0.005 ps merged. Merging those closer than 0.1 ps stopped a net run of
/// olva_inv_hvt at 1.2 V with its time step too small.
const OPTIONS: &str = "reltol=1e-4 trtol=1 minbreak=5e-15";

/// The transient runs this far past the last window's end, at which a level is found.
const T_END: f64 = 0.1e-9;

/// Rise of a branch's switch control, inside the quiet time between windows.
const T_SWITCH: f64 = 1e-12;

/// Models and cell netlists of a run: the sign-off's header and netlist, or the kit's section.
#[derive(Clone, Debug, PartialEq)]
pub enum Models {
    /// `$SIGNOFF_HEADER`, which sets the temperature too
    Header(PathBuf),
    /// The kit's model library and its section, with the corner's temperature
    Library { path: PathBuf, section: String },
}

/// What a run simulates, and how.
pub struct Setting<'a> {
    pub header: &'a Header,
    pub corner: &'a Corner,
    pub models: Models,
    /// Files that define the driver cell and every load cell, each once
    pub netlists: Vec<PathBuf>,
    /// The driver cell and its ports in netlist order
    pub cell: String,
    pub ports: Vec<String>,
    /// Ports of each load cell in netlist order
    pub load_ports: HashMap<String, Vec<String>>,
    /// Least and greatest largest time step of a run, which takes a fiftieth of its fastest
    /// edge between them
    pub t_max: (f64, f64),
}

/// Share of a run's fastest edge that its largest time step may take.
const STEPS_PER_EDGE: f64 = 25.0;

/// A source for one edge: a PWL through (time after the input's delay threshold, share of the
/// swing) points, from 0 to 1, behind rd.
#[derive(Clone, Debug, PartialEq)]
pub struct Pwl {
    pub points: Vec<(f64, f64)>,
    pub rd: f64,
}

impl Pwl {
    /// The single ramp of the source model.
    pub fn ramp(source: &crate::driver::Source) -> Pwl {
        Pwl {
            points: vec![(source.t0, 0.0), (source.t0 + source.tr, 1.0)],
            rd: source.rd,
        }
    }

    /// Time at which the source reaches its full swing, after the input's threshold.
    pub fn end(&self) -> f64 {
        self.points.last().map_or(0.0, |point| point.0)
    }

    fn check(&self) -> Result<(), String> {
        let first = self.points.first().map(|point| point.1);
        let last = self.points.last().map(|point| point.1);
        let rising = self.points.windows(2).all(|pair| pair[1].0 > pair[0].0);
        let finite = self
            .points
            .iter()
            .all(|(time, share)| time.is_finite() && share.is_finite());
        if first != Some(0.0) || last != Some(1.0) || !rising || !finite {
            return Err(format!(
                "source points {:?} do not run from 0 to 1 at increasing times",
                self.points
            ));
        }
        if !(self.rd.is_finite() && self.rd >= 0.0) {
            return Err(format!("source Rd {:e} ohm is not a resistance", self.rd));
        }
        Ok(())
    }
}

/// One output edge of an instance's run, in a window of its own.
#[derive(Clone, Debug, PartialEq)]
pub struct Window {
    pub edge: Edge,
    /// Input slew between the kit's slew thresholds
    pub slew: f64,
    /// Time from the window's start to its input ramp's start
    pub lead: f64,
    /// Whole length of the window, lead included
    pub length: f64,
    /// Shortest ramp of the edge's sources, which sets how fast the outputs turn
    pub edge_time: f64,
    /// The edge's source, in a source instance
    pub source: Option<Pwl>,
}

/// What the driver pin carries.
pub enum Load<'a> {
    Lumped(f64),
    /// A net as read, with each sink's pin load as `Net::network` takes it
    Net {
        net: &'a Net,
        sinks: Sinks<'a>,
    },
}

/// How a net's sinks are loaded.
pub enum Sinks<'a> {
    /// Each sink's `*D` cell as a transistor instance, whose output carries the given load;
    /// output ports carry their loads from `ports`, by node.
    Cells {
        output: &'a HashMap<String, f64>,
        ports: &'a [f64],
    },
    /// Capacitors at the nodes, as `Net::network` adds them
    Capacitors(&'a [f64]),
}

/// A driver and its load through a sequence of windows.
pub struct Instance<'a> {
    pub name: String,
    pub about: String,
    /// A source instance when every window has its source, else the transistor
    pub load: Load<'a>,
    pub windows: Vec<Window>,
}

impl Instance<'_> {
    pub fn is_source(&self) -> bool {
        self.windows.iter().all(|window| window.source.is_some())
    }

    /// Start of each window and the end of the last.
    pub fn starts(&self) -> Vec<f64> {
        let mut starts = vec![0.0];
        for window in &self.windows {
            starts.push(starts.last().unwrap() + window.length);
        }
        starts
    }

    pub fn length(&self) -> f64 {
        self.windows.iter().map(|window| window.length).sum()
    }

    /// Pins measured: the driver pin first, then every sink, each node once.
    pub fn pins(&self) -> Vec<(String, usize, String)> {
        match &self.load {
            Load::Lumped(_) => vec![("pin".into(), 0, "driver pin".into())],
            Load::Net { net, .. } => pin_nodes(net)
                .into_iter()
                .map(|node| {
                    let name = match node == net.driver_node() {
                        true => "pin".to_string(),
                        false => format!("n{node}"),
                    };
                    (name, node, net.nodes[node].clone())
                })
                .collect(),
        }
    }
}

/// The driver pin first, then every sink, each node once.
pub fn pin_nodes(net: &Net) -> Vec<usize> {
    let mut nodes = vec![net.driver_node()];
    for pin in net.sinks() {
        if !nodes.contains(&pin.node) {
            nodes.push(pin.node);
        }
    }
    nodes
}

/// Numbers formatted for SPICE.
fn num(value: f64) -> String {
    format!("{value:e}")
}

/// Grid of every time written into a deck, so that two instances' PWL corners either meet or
/// lie a grid step apart. ngspice stopped with its time step too small where two corners lay
/// 1e-20 s apart (kit inv_1 at 1.2 V, lumped loads), and on a grid of 0.01 ps where they lay
/// 0.02 ps apart (olva_inv_5v at 5 V, lumped loads).
const TIME_GRID: f64 = 1e-13;

/// A time on the deck's grid, formatted for SPICE.
fn at(value: f64) -> String {
    num((value / TIME_GRID).round() * TIME_GRID)
}

/// Node of an instance's net node; the driver pin is `y` with the instance's name.
fn node_name(stage: &str, net: &Net, node: usize) -> String {
    match node == net.driver_node() {
        true => format!("y{stage}"),
        false => format!("n{stage}_{node}"),
    }
}

/// A cell's port list with A, Y and the supplies on the given nodes.
fn port_list(ports: &[String], input: &str, output: &str, cell: &str) -> Result<String, String> {
    let mut nodes = Vec::new();
    for port in ports {
        let node = match port.to_ascii_uppercase().as_str() {
            "A" => input,
            "Y" => output,
            "VPWR" | "VPB" => "s",
            "VGND" | "VNB" => "0",
            other => return Err(format!("{cell} has port {other}, which no deck drives")),
        };
        nodes.push(node.to_string());
    }
    for needed in [input, output, "s", "0"] {
        if !nodes.iter().any(|node| node == needed) {
            return Err(format!("{cell} lacks a port for {needed}"));
        }
    }
    Ok(nodes.join(" "))
}

/// Rising input for a falling output.
fn input_rises(edge: Edge) -> bool {
    edge == Edge::Fall
}

/// Time of the input's delay threshold after its ramp's start, and the ramp's length.
fn threshold_after(header: &Header, window: &Window) -> (f64, f64) {
    let rising = input_rises(window.edge);
    let ramp = header.ramp_time(window.slew, rising);
    let share = match rising {
        true => header.input_threshold_pct_rise / 100.0,
        false => 1.0 - header.input_threshold_pct_fall / 100.0,
    };
    (ramp * share, ramp)
}

/// Check that the windows alternate, starting from either edge.
fn check_windows(instance: &Instance) -> Result<(), String> {
    if instance.windows.is_empty() {
        return Err(format!("{}: no window", instance.name));
    }
    for pair in instance.windows.windows(2) {
        if pair[0].edge == pair[1].edge {
            return Err(format!(
                "{}: two {} edges follow each other",
                instance.name,
                pair[0].edge.label()
            ));
        }
    }
    for window in &instance.windows {
        let usable = window.slew.is_finite()
            && window.slew > 0.0
            && window.lead.is_finite()
            && window.lead > 0.0
            && window.length > window.lead;
        if !usable {
            return Err(format!(
                "{}: window of slew {:e} s, lead {:e} s and length {:e} s",
                instance.name, window.slew, window.lead, window.length
            ));
        }
        if let Some(source) = &window.source {
            source
                .check()
                .map_err(|e| format!("{}: {e}", instance.name))?;
        }
    }
    let sources = instance
        .windows
        .iter()
        .filter(|window| window.source.is_some())
        .count();
    if sources != 0 && sources != instance.windows.len() {
        return Err(format!(
            "{}: a source for {sources} of {} windows",
            instance.name,
            instance.windows.len()
        ));
    }
    Ok(())
}

/// Breakpoints of the input through every window, from its level before the first edge.
fn input_pwl(setting: &Setting, instance: &Instance) -> String {
    let vdd = setting.corner.vdd;
    let level = |high: bool| if high { vdd } else { 0.0 };
    let starts = instance.starts();
    let first = input_rises(instance.windows[0].edge);
    let mut points = vec![format!("0 {}", num(level(!first)))];
    for (window, start) in instance.windows.iter().zip(&starts) {
        let rising = input_rises(window.edge);
        let (_, ramp) = threshold_after(setting.header, window);
        let begin = start + window.lead;
        points.push(format!("{} {}", at(begin), num(level(!rising))));
        points.push(format!("{} {}", at(begin + ramp), num(level(rising))));
    }
    points.join(" ")
}

/// One branch for each window: its source, its Rd and a switch that is closed for its window.
fn branches(setting: &Setting, instance: &Instance) -> Result<String, String> {
    let stage = &instance.name;
    let vdd = setting.corner.vdd;
    let starts = instance.starts();
    let count = instance.windows.len();
    let mut lines = Vec::new();
    for (index, window) in instance.windows.iter().enumerate() {
        let pwl = window.source.as_ref().ok_or("no source")?;
        let start = starts[index];
        let (threshold, _) = threshold_after(setting.header, window);
        let origin = start + window.lead + threshold;

        // Source from the rail before the edge to the one after
        let volts = |share: f64| match window.edge {
            Edge::Fall => vdd * (1.0 - share),
            Edge::Rise => vdd * share,
        };
        let first = origin + pwl.points[0].0;
        if first <= start + T_SWITCH {
            return Err(format!(
                "{stage}: window {index} starts its source {:e} s before the window",
                start + T_SWITCH - first
            ));
        }
        let mut points = vec![format!("0 {}", num(volts(0.0)))];
        for (time, share) in &pwl.points {
            points.push(format!("{} {}", at(origin + time), num(volts(*share))));
        }
        let branch = format!("b{stage}_{index}");
        lines.push(format!(
            "Vb{stage}_{index} {branch} 0 PWL({})",
            points.join(" ")
        ));

        // Rd, or the switch straight from the source
        let into = match pwl.rd > 0.0 {
            true => {
                let node = format!("r{stage}_{index}");
                lines.push(format!("R{stage}_{index} {branch} {node} {}", num(pwl.rd)));
                node
            }
            false => branch,
        };

        // Closed from the window's start to the next window's start
        let mut control = vec![format!("0 {}", usize::from(index == 0))];
        if index > 0 {
            control.push(format!("{} 0", at(start)));
            control.push(format!("{} 1", at(start + T_SWITCH)));
        }
        if index + 1 < count {
            let end = starts[index + 1];
            control.push(format!("{} 1", at(end)));
            control.push(format!("{} 0", at(end + T_SWITCH)));
        }
        lines.push(format!(
            "Vc{stage}_{index} c{stage}_{index} 0 PWL({})",
            control.join(" ")
        ));
        lines.push(format!(
            "S{stage}_{index} {into} y{stage} c{stage}_{index} 0 branch"
        ));
    }
    Ok(lines.join("\n"))
}

/// The load of an instance as SPICE lines.
fn load_lines(setting: &Setting, instance: &Instance) -> Result<String, String> {
    let stage = &instance.name;
    let (net, sinks) = match &instance.load {
        Load::Lumped(farads) => {
            if !(farads.is_finite() && *farads > 0.0) {
                return Err(format!("{stage}: lumped load {farads:e} F"));
            }
            return Ok(format!("C{stage} y{stage} 0 {}", num(*farads)));
        }
        Load::Net { net, sinks } => (*net, sinks),
    };

    // Wire as read, with the capacitor loads where the sinks are capacitors
    let zeros = vec![0.0; net.nodes.len()];
    let (added, cells) = match sinks {
        Sinks::Capacitors(loads) => (*loads, None),
        Sinks::Cells { output, ports } => (*ports, Some(*output)),
    };
    if added.len() != net.nodes.len() {
        return Err(format!(
            "net {}: {} loads for {} nodes",
            net.name,
            added.len(),
            net.nodes.len()
        ));
    }
    let network = net.network(if added.is_empty() { &zeros } else { added });
    let mut lines = Vec::new();
    for (index, (a, b, ohms)) in network.resistors.iter().enumerate() {
        lines.push(format!(
            "R{stage}_w{index} {} {} {}",
            node_name(stage, net, *a),
            node_name(stage, net, *b),
            num(*ohms)
        ));
    }
    for (node, farads) in network.cap.iter().enumerate() {
        if *farads != 0.0 {
            lines.push(format!(
                "C{stage}_n{node} {} 0 {}",
                node_name(stage, net, node),
                num(*farads)
            ));
        }
    }

    // Each sink's cell, with its own output load
    if let Some(output) = cells {
        for (index, pin) in net.sinks().enumerate() {
            if pin.port {
                continue;
            }
            let cell = pin
                .cell
                .as_deref()
                .ok_or_else(|| format!("net {}: sink {} names no cell (*D)", net.name, pin.name))?;
            let ports = setting.load_ports.get(cell).ok_or_else(|| {
                format!(
                    "net {}: sink {} is a {cell}, which has no netlist in this run",
                    net.name, pin.name
                )
            })?;
            let load = output
                .get(cell)
                .ok_or_else(|| format!("net {}: load cell {cell} has no output load", net.name))?;
            let input = node_name(stage, net, pin.node);
            let out = format!("o{stage}_{index}");
            let list = port_list(ports, &input, &out, cell)
                .map_err(|e| format!("net {}: {e}", net.name))?;
            lines.push(format!("X{stage}_l{index} {list} {cell}"));
            lines.push(format!("C{stage}_o{index} {out} 0 {}", num(*load)));
        }
    }
    Ok(lines.join("\n"))
}

/// The deck of a run of instances, all of one driver cell and corner.
pub fn render(
    template: &Template,
    setting: &Setting,
    what: &str,
    instances: &[Instance],
) -> Result<String, String> {
    if instances.is_empty() {
        return Err(format!("{what}: no instance"));
    }
    let header = setting.header;
    let vdd = setting.corner.vdd;
    let mut globals = Values::new();
    let mut set = |key: &str, value: String| {
        globals.insert(key.to_string(), value);
    };
    set("cell", setting.cell.clone());
    set("corner", setting.corner.name.clone());
    set("what", what.to_string());
    set(
        "models",
        match &setting.models {
            Models::Header(path) => format!(".include \"{}\"", path.display()),
            Models::Library { path, section } => format!(
                ".lib \"{}\" {section}\n.temp {}",
                path.display(),
                num(setting.corner.temp)
            ),
        },
    );
    set(
        "netlists",
        setting
            .netlists
            .iter()
            .map(|path| format!(".include \"{}\"", path.display()))
            .collect::<Vec<_>>()
            .join("\n"),
    );
    set("options", OPTIONS.to_string());
    set("vdd", num(vdd));

    let mut transistors = Vec::new();
    let mut sources = Vec::new();
    let mut pins = Vec::new();
    let mut stop: f64 = 0.0;
    for instance in instances {
        check_windows(instance)?;
        let stage = &instance.name;
        stop = stop.max(instance.length());
        let mut values = Values::new();
        values.insert("stage".into(), stage.clone());
        values.insert("about".into(), instance.about.clone());
        values.insert("input".into(), input_pwl(setting, instance));
        values.insert("load".into(), load_lines(setting, instance)?);
        if instance.is_source() {
            values.insert("branches".into(), branches(setting, instance)?);
            sources.push(values);
        } else {
            let list = port_list(
                &setting.ports,
                &format!("a{stage}"),
                &format!("y{stage}"),
                &setting.cell,
            )?;
            values.insert("ports".into(), list);
            transistors.push(values);
        }

        // Every pin in every window
        let starts = instance.starts();
        for (index, window) in instance.windows.iter().enumerate() {
            let rising = input_rises(window.edge);
            let (in_threshold, in_edge, out_edge) = match rising {
                true => (header.input_threshold_pct_rise, "RISE", "FALL"),
                false => (header.input_threshold_pct_fall, "FALL", "RISE"),
            };
            let level = |share: f64| match rising {
                true => vdd * (1.0 - share),
                false => vdd * share,
            };
            for (label, node, _) in instance.pins() {
                let node = match &instance.load {
                    Load::Lumped(_) => format!("y{stage}"),
                    Load::Net { net, .. } => node_name(stage, net, node),
                };
                let mut pin = Values::new();
                pin.insert("stage".into(), stage.clone());
                pin.insert("name".into(), format!("{stage}_w{index}_{label}"));
                pin.insert("node".into(), node);
                pin.insert("from".into(), at(starts[index]));
                pin.insert("until".into(), at(starts[index + 1]));
                pin.insert("in_threshold".into(), num(vdd * in_threshold / 100.0));
                pin.insert("in_edge".into(), in_edge.into());
                pin.insert("out_edge".into(), out_edge.into());
                pin.insert("level_20".into(), num(level(0.2)));
                pin.insert("level_50".into(), num(level(0.5)));
                pin.insert("level_80".into(), num(level(0.8)));
                pins.push(pin);
            }
        }
    }
    let t_stop = stop + T_END;
    let fastest = instances
        .iter()
        .flat_map(|instance| &instance.windows)
        .map(|window| window.edge_time)
        .fold(f64::INFINITY, f64::min);
    let (least, most) = setting.t_max;
    let t_max = (fastest / STEPS_PER_EDGE).clamp(least, most);
    set("t_step", num(t_max / 2.0));
    set("t_stop", at(t_stop));
    set("t_max", num(t_max));
    template
        .render_blocks(
            &globals,
            &[
                ("transistor", &transistors),
                ("source", &sources),
                ("pin", &pins),
            ],
        )
        .map_err(|e| format!("{what}: {e}"))
}

/// Times of 20%, 50% and 80% of a pin's swing after the input's delay threshold, in one window.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct PinCrossings {
    pub node: usize,
    pub at: [f64; 3],
}

/// Where a pin's measurements stand: instance, net, edge and pin, for messages.
fn place(instance: &Instance, index: usize, spef: &str) -> String {
    let window = &instance.windows[index];
    let net = match &instance.load {
        Load::Lumped(farads) => format!("lumped {:.4} fF", farads * 1e15),
        Load::Net { net, .. } => format!("net {}", net.name),
    };
    format!(
        "{} ({}), {net}, {} edge at {} ns, pin {spef}",
        instance.name,
        instance.about,
        window.edge.label(),
        (window.slew * 1e15).round() / 1e6
    )
}

/// The crossings of every pin in every window of one instance, by window, from a run's log.
pub fn read(
    log: &str,
    deck: &str,
    setting: &Setting,
    instance: &Instance,
) -> Result<Vec<Vec<PinCrossings>>, String> {
    let mut all = read_run(log, deck, setting, std::slice::from_ref(instance))?;
    Ok(all.remove(0))
}

/// The crossings of every instance of a run, from its log; a log line that cannot be read
/// names the instance, net, edge and pin of its measurement.
pub fn read_run(
    log: &str,
    deck: &str,
    setting: &Setting,
    instances: &[Instance],
) -> Result<Vec<Vec<Vec<PinCrossings>>>, String> {
    let mut places = HashMap::new();
    for instance in instances {
        for index in 0..instance.windows.len() {
            for (label, _, spef) in instance.pins() {
                let name = format!("{}_w{index}_{label}", instance.name);
                places.insert(name, place(instance, index, &spef));
            }
        }
    }
    let named = |measurement: &str| {
        let prefix = measurement
            .rsplit_once('_')
            .map_or(measurement, |(head, _)| head);
        places
            .get(prefix)
            .cloned()
            .unwrap_or_else(|| measurement.to_string())
    };
    let values: HashMap<String, f64> = measure::parse(deck, log, &named)?;
    let vdd = setting.corner.vdd;
    let mut read = Vec::new();
    for instance in instances {
        let mut windows = Vec::new();
        for (index, window) in instance.windows.iter().enumerate() {
            let mut pins = Vec::new();
            for (label, node, spef) in instance.pins() {
                let name = format!("{}_w{index}_{label}", instance.name);
                let place = place(instance, index, &spef);
                let take =
                    |what: &str| measure::take(&values, deck, &format!("{name}_{what}"), &place);
                let at = [take("at20")?, take("at50")?, take("at80")?];
                let rail = match window.edge {
                    Edge::Rise => vdd,
                    Edge::Fall => 0.0,
                };
                let end = take("end")?;
                let followed = index + 1 < instance.windows.len();
                if followed && (end - rail).abs() > SETTLED * vdd {
                    return Err(format!(
                        "{deck}: {place}: the pin is at {end:.4} V at the window's end, not within {}% of the {} rail",
                        SETTLED * 100.0,
                        window.edge.label()
                    ));
                }
                pins.push(PinCrossings { node, at });
            }
            windows.push(pins);
        }
        read.push(windows);
    }
    Ok(read)
}

/// Ports of a cell's netlist, for a run's port lists.
pub fn ports_of(netlist: &Path, cell: &str) -> Result<Vec<String>, String> {
    crate::kit::netlist_ports(netlist, cell)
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
        (slew * 1e15).round() / 1e6,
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

    #[test]
    fn garbled_row_fails() {
        let error = listed(&format!("olva:miss:{KEY}  test: arrival is long\n")).unwrap_err();
        assert!(error.contains("line 1") && error.contains("no arrival or slew"));
    }
}
