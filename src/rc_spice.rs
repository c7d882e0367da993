// ngspice runs of RC nets

use std::path::Path;

use crate::char::deck::{Template, Values};
use crate::char::measure;
use crate::char::run::{self, Job};
use crate::moments;
use crate::net::Net;

/// The deck template, relative to the repository root.
pub const DECK: &str = "decks/rc_net.sp";

/// The usual thresholds: 50% for delay, 20% and 80% for slew.
pub const ALPHAS: [f64; 3] = [0.2, 0.5, 0.8];

/// Digits after the point of every `.meas` result; ngspice prints five unless
/// NGSPICE_MEAS_PRECISION in its environment asks for more.
const MEAS_PRECISION: &str = "15";

/// The transient runs this many times the latest bound on a requested crossing.
const STOP_MARGIN: f64 = 1.25;

/// Charge floor of the time step control (chgtol), as a share of the net's mean node
/// capacitance at 1 V.
const CHARGE_FLOOR: f64 = 0.1;

/// Print step and largest time step, as shares of the end time.
const T_STEP: f64 = 1e-7;
const T_MAX: f64 = 1e-2;

/// An input at the driver node, swinging from 0 to 1 V.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Input {
    /// Unit step at t = 0
    Step,
    /// Straight ramp whose full 0-100% swing takes this many seconds
    Ramp(f64),
}

impl Input {
    fn label(&self) -> String {
        match self {
            Input::Step => "step".to_string(),
            Input::Ramp(seconds) => format!("ramp {seconds:e} s"),
        }
    }

    fn source(&self) -> String {
        match self {
            Input::Step => "DC 1".to_string(),
            Input::Ramp(seconds) => format!("PWL(0 0 {seconds:e} 1)"),
        }
    }

    fn duration(&self) -> f64 {
        match self {
            Input::Step => 0.0,
            Input::Ramp(seconds) => *seconds,
        }
    }
}

/// The time at which one node first rises through `alpha` of the swing under one input.
#[derive(Clone, Debug, PartialEq)]
pub struct Crossing {
    pub node: usize,
    /// Index into the request's inputs
    pub input: usize,
    pub alpha: f64,
    pub seconds: f64,
}

/// One net to simulate: its capacitors times `scale`, every input, and the crossings wanted.
pub struct Request<'a> {
    pub net: &'a Net,
    pub scale: f64,
    pub nodes: Vec<usize>,
    pub inputs: Vec<Input>,
    pub alphas: Vec<f64>,
}

impl Request<'_> {
    fn check(&self) -> Result<(), String> {
        let fail = |reason: String| Err(format!("net {}: {reason}", self.net.name));
        if !(self.scale.is_finite() && self.scale > 0.0) {
            return fail(format!("capacitance scale {} is not positive", self.scale));
        }
        if self.nodes.is_empty() || self.inputs.is_empty() || self.alphas.is_empty() {
            return fail("no node, input or threshold to measure".to_string());
        }
        for &node in &self.nodes {
            if node >= self.net.nodes.len() {
                return fail(format!("node {node} is not in the net"));
            }
            if node == self.net.driver_node() {
                return fail(format!(
                    "node {} is the driver node, whose waveform is the input",
                    self.node_name(node)
                ));
            }
        }
        for input in &self.inputs {
            if let Input::Ramp(seconds) = input {
                if !(seconds.is_finite() && *seconds > 0.0) {
                    return fail(format!("ramp time {seconds} s is not positive"));
                }
            }
        }
        for &alpha in &self.alphas {
            if !(alpha > 0.0 && alpha < 1.0) {
                return fail(format!("threshold {alpha} is not inside (0, 1)"));
            }
        }
        Ok(())
    }

    fn node_name(&self, node: usize) -> String {
        let name = self.net.nodes.get(node).map_or("?", |name| name.as_str());
        format!("n{node} ({name})")
    }

    /// Node, input and threshold of one measurement, for messages.
    fn point(&self, node: usize, input: usize, alpha: usize) -> String {
        format!(
            "node {}, input {input} ({}), threshold {}",
            self.node_name(node),
            self.inputs[input].label(),
            self.alphas[alpha]
        )
    }

    /// End of the transient, from the Elmore delays of the requested nodes.
    ///
    /// The step response of a grounded RC network rises monotonically and the area above it
    /// is the Elmore delay, so a node passes `alpha` by its Elmore delay over 1 - `alpha`; a
    /// ramp delays that by at most its own length.
    fn stop(&self) -> Result<f64, String> {
        let zero_loads = vec![0.0; self.net.nodes.len()];
        let mut network = self.net.network(&zero_loads);
        for cap in &mut network.cap {
            *cap *= self.scale;
        }
        let (moments, _) = moments::matrix_solve(&network, None)
            .map_err(|e| format!("net {}: Elmore delays: {e}", self.net.name))?;
        let elmore = self
            .nodes
            .iter()
            .map(|&node| -moments.m1[node])
            .fold(0.0, f64::max);
        let alpha = self.alphas.iter().copied().fold(0.0, f64::max);
        let ramp = self.inputs.iter().map(Input::duration).fold(0.0, f64::max);
        let stop = STOP_MARGIN * (ramp + elmore / (1.0 - alpha));
        if !(stop.is_finite() && stop > 0.0) {
            return Err(format!(
                "net {}: no end time from the largest Elmore delay, {elmore:e} s",
                self.net.name
            ));
        }
        Ok(stop)
    }
}

fn measure_name(node: usize, input: usize, alpha: usize) -> String {
    format!("t_i{input}_n{node}_a{alpha}")
}

/// Node, input and threshold indices of a measurement name.
fn parse_name(name: &str) -> Option<(usize, usize, usize)> {
    let mut parts = name.strip_prefix("t_i")?.split('_');
    let input = parts.next()?.parse().ok()?;
    let node = parts.next()?.strip_prefix('n')?.parse().ok()?;
    let alpha = parts.next()?.strip_prefix('a')?.parse().ok()?;
    match parts.next() {
        None => Some((node, input, alpha)),
        Some(_) => None,
    }
}

/// Keep braces out of names written into comments, where the template would read them as fields.
fn comment_text(text: &str) -> String {
    text.replace('{', "(").replace('}', ")")
}

/// The deck of one request.
pub fn render(template: &Template, request: &Request) -> Result<String, String> {
    request.check()?;
    let net = request.net;
    let stop = request.stop()?;

    // Write the net once
    let mut nodes = Vec::new();
    for (index, name) in net.nodes.iter().enumerate() {
        nodes.push(format!("* n{index} {}", comment_text(name)));
    }
    let mut resistors = Vec::new();
    for (index, resistor) in net.resistors.iter().enumerate() {
        resistors.push(format!(
            "R{index} n{} n{} {:e}",
            resistor.a, resistor.b, resistor.ohms
        ));
    }

    // Skip the driver node's capacitor, which the ideal source leaves without effect
    let mut capacitors = Vec::new();
    for (node, &farads) in net.cap.iter().enumerate() {
        if farads != 0.0 && node != net.driver_node() {
            capacitors.push(format!("C{node} n{node} 0 {:e}", farads * request.scale));
        }
    }

    // Fill the fields of the whole deck
    let mean = net.cap.iter().sum::<f64>() / net.cap.len() as f64;
    let mut globals = Values::new();
    globals.insert("net".into(), comment_text(&net.name));
    globals.insert("driver".into(), format!("n{}", net.driver_node()));
    globals.insert("nodes".into(), nodes.join("\n"));
    globals.insert("resistors".into(), resistors.join("\n"));
    globals.insert("capacitors".into(), capacitors.join("\n"));
    globals.insert(
        "chgtol".into(),
        format!("{:e}", CHARGE_FLOOR * mean * request.scale),
    );
    globals.insert("t_step".into(), format!("{:e}", stop * T_STEP));
    globals.insert("t_stop".into(), format!("{stop:e}"));
    globals.insert("t_max".into(), format!("{:e}", stop * T_MAX));

    // Instantiate it once per input
    let mut points = Vec::new();
    for (input, source) in request.inputs.iter().enumerate() {
        let mut saves = Vec::new();
        let mut measures = Vec::new();
        for &node in &request.nodes {
            saves.push(format!("v(x{input}.n{node})"));
            for (alpha_index, alpha) in request.alphas.iter().enumerate() {
                measures.push(format!(
                    ".meas tran {} when v(x{input}.n{node})={alpha} rise=1",
                    measure_name(node, input, alpha_index)
                ));
            }
        }
        let mut point = Values::new();
        point.insert("input".into(), input.to_string());
        point.insert("label".into(), source.label());
        point.insert("source".into(), source.source());
        point.insert("saves".into(), saves.join(" "));
        point.insert("measures".into(), measures.join("\n"));
        points.push(point);
    }
    template
        .render(&globals, &points)
        .map_err(|e| format!("net {}: {e}", net.name))
}

/// Every requested crossing from the ngspice log of the request's deck.
pub fn read(log: &str, request: &Request) -> Result<Vec<Crossing>, String> {
    let deck = format!("net {}", request.net.name);
    let point = |name: &str| match parse_name(name) {
        Some((node, input, alpha))
            if node < request.net.nodes.len()
                && input < request.inputs.len()
                && alpha < request.alphas.len() =>
        {
            request.point(node, input, alpha)
        }
        _ => format!("measurement {name}"),
    };
    let values = measure::parse(&deck, log, &point)?;

    // Take every requested crossing
    let mut crossings = Vec::new();
    for input in 0..request.inputs.len() {
        for &node in &request.nodes {
            for (alpha_index, &alpha) in request.alphas.iter().enumerate() {
                let name = measure_name(node, input, alpha_index);
                let point = request.point(node, input, alpha_index);
                let seconds = measure::take(&values, &deck, &name, &point)?;
                if seconds <= 0.0 {
                    return Err(format!(
                        "{deck}: {point}: crossing at {seconds:e} s is not after the input starts"
                    ));
                }
                crossings.push(Crossing {
                    node,
                    input,
                    alpha,
                    seconds,
                });
            }
        }
    }
    Ok(crossings)
}

/// The ngspice run of one request, in `dir`.
pub fn job(template: &Template, request: &Request, dir: &Path) -> Result<Job, String> {
    Ok(Job {
        dir: dir.to_path_buf(),
        deck: render(template, request)?,
        label: format!("net {} (C x{})", request.net.name, request.scale),
        env: vec![("NGSPICE_MEAS_PRECISION".into(), MEAS_PRECISION.into())],
    })
}

/// Render, run and read every request on `workers` threads, each in a folder of its own
/// under `root`; results come back in request order.
pub fn simulate(
    template: &Template,
    requests: &[Request],
    root: &Path,
    workers: usize,
) -> Vec<Result<Vec<Crossing>, String>> {
    let mut jobs = Vec::new();
    let mut slots = Vec::new();
    for (index, request) in requests.iter().enumerate() {
        let dir = root.join(folder(index, request));
        slots.push(job(template, request, &dir).map(|job| {
            jobs.push(job);
            jobs.len() - 1
        }));
    }

    let logs = run::run_all(&jobs, workers);
    slots
        .into_iter()
        .zip(requests)
        .map(|(slot, request)| {
            let log = logs[slot?].as_ref()?;
            read(log, request)
        })
        .collect()
}

fn folder(index: usize, request: &Request) -> String {
    let name: String = request
        .net
        .name
        .chars()
        .map(|c| if c.is_ascii_alphanumeric() { c } else { '_' })
        .collect();
    format!("{index:04}_{name}")
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::net::{Direction, Pin, Resistor};
    use std::fmt::Write as _;
    use std::path::PathBuf;

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn template() -> Template {
        Template::read(&root().join(DECK)).unwrap()
    }

    fn pin(name: &str, node: usize, direction: Direction) -> Pin {
        Pin {
            name: name.to_string(),
            node,
            direction,
            port: false,
            cell: None,
            load: None,
            line: 0,
        }
    }

    fn resistor(id: &str, a: usize, b: usize, ohms: f64) -> Resistor {
        Resistor {
            id: id.to_string(),
            a,
            b,
            ohms,
            line: 0,
        }
    }

    /// Driver, one inner node and a sink, with values that print with many digits.
    fn ladder() -> Net {
        Net {
            name: "ladder".to_string(),
            line: 1,
            total: 0.0,
            nodes: vec!["drv:Y".into(), "ladder:1".into(), "s1:A".into()],
            cap: vec![0.3e-15, 1.0 / 3.0 * 1e-15, 2.718281828459045e-15],
            resistors: vec![
                resistor("1", 0, 1, 123.456789012345),
                resistor("2", 1, 2, 1.0 / 7.0 * 1e3),
            ],
            capacitors: Vec::new(),
            pins: vec![
                pin("drv:Y", 0, Direction::Output),
                pin("s1:A", 2, Direction::Input),
            ],
            driver: 0,
        }
    }

    fn request(net: &Net) -> Request<'_> {
        Request {
            net,
            scale: 4.0,
            nodes: vec![1, 2],
            inputs: vec![Input::Step, Input::Ramp(50e-12)],
            alphas: ALPHAS.to_vec(),
        }
    }

    /// Value of the element line that begins with `name`.
    fn element(deck: &str, name: &str) -> f64 {
        let line = deck
            .lines()
            .find(|line| line.split_whitespace().next() == Some(name))
            .unwrap_or_else(|| panic!("no {name} in\n{deck}"));
        line.split_whitespace().nth(3).unwrap().parse().unwrap()
    }

    #[test]
    fn render_writes_every_element_once() {
        let net = ladder();
        let deck = render(&template(), &request(&net)).unwrap();
        eprintln!("rendered {} lines for net ladder", deck.lines().count());

        // Check the title and the exact values
        assert!(deck.starts_with("* OLVA RC net ladder"), "{deck}");
        assert_eq!(element(&deck, "R0"), net.resistors[0].ohms);
        assert_eq!(element(&deck, "R1"), net.resistors[1].ohms);
        assert_eq!(element(&deck, "C1"), net.cap[1] * 4.0);
        assert_eq!(element(&deck, "C2"), net.cap[2] * 4.0);
        assert!(!deck.lines().any(|line| line.starts_with("C0 ")), "{deck}");
        assert_eq!(deck.matches(".subckt rc_net n0").count(), 1);

        // Count sources and measurements
        assert!(deck.contains("V0 d0 0 DC 1\n"), "{deck}");
        assert!(deck.contains("V1 d1 0 PWL(0 0 5e-11 1)\n"), "{deck}");
        assert_eq!(deck.lines().filter(|l| l.starts_with('V')).count(), 2);
        assert_eq!(deck.matches(".meas tran ").count(), 2 * 2 * 3);
        assert!(deck.contains(".meas tran t_i1_n2_a2 when v(x1.n2)=0.8 rise=1\n"));
        assert!(!deck.contains('{') && !deck.contains('}'));
    }

    #[test]
    fn render_without_a_field_fails() {
        let net = ladder();
        let template = Template::parse("test", "* OLVA {net}\n.options {nokit}\n").unwrap();
        let error = render(&template, &request(&net)).unwrap_err();
        assert!(
            error.contains("ladder") && error.contains("{nokit}"),
            "{error}"
        );
    }

    #[test]
    fn render_refuses_the_driver_node() {
        let net = ladder();
        let mut request = request(&net);
        request.nodes = vec![0, 2];
        let error = render(&template(), &request).unwrap_err();
        assert!(
            error.contains("ladder") && error.contains("drv:Y"),
            "{error}"
        );
    }

    /// A log with one value per crossing: input * 100 + node * 10 + threshold, in ps.
    fn log(request: &Request) -> String {
        let mut text = String::from("  Measurements for Transient Analysis\n\n");
        for input in 0..request.inputs.len() {
            for &node in &request.nodes {
                for alpha in 0..request.alphas.len() {
                    let ps = (input * 100 + node * 10 + alpha) as f64;
                    let name = measure_name(node, input, alpha);
                    let _ = writeln!(text, "{name:<20}=  {:e}", ps * 1e-12);
                }
            }
        }
        text
    }

    #[test]
    fn read_takes_every_crossing() {
        let net = ladder();
        let request = request(&net);
        let crossings = read(&log(&request), &request).unwrap();
        assert_eq!(crossings.len(), 12);
        for crossing in &crossings {
            let alpha = ALPHAS.iter().position(|&a| a == crossing.alpha).unwrap();
            let ps = (crossing.input * 100 + crossing.node * 10 + alpha) as f64;
            assert_eq!(crossing.seconds, ps * 1e-12, "{crossing:?}");
        }
    }

    /// The log with the line of measurement `name` replaced.
    fn replace_line(log: &str, name: &str, line: &str) -> String {
        log.lines()
            .map(|old| {
                if old.split_whitespace().next() == Some(name) {
                    line.to_string()
                } else {
                    format!("{old}\n")
                }
            })
            .collect()
    }

    #[test]
    fn read_refuses_a_bad_log() {
        let net = ladder();
        let request = request(&net);
        let good = log(&request);
        let named = |error: &str| {
            error.contains("net ladder")
                && error.contains("n2 (s1:A)")
                && error.contains("input 1 (ramp 5e-11 s)")
                && error.contains("threshold 0.2")
        };

        // Missing measurement
        let error = read(&replace_line(&good, "t_i1_n2_a0", ""), &request).unwrap_err();
        assert!(named(&error) && error.contains("missing"), "{error}");

        // Garbled and non-finite values
        for value in ["1.2.3e-12", "nan", "inf"] {
            let line = format!("t_i1_n2_a0 = {value}\n");
            let error = read(&replace_line(&good, "t_i1_n2_a0", &line), &request).unwrap_err();
            assert!(named(&error), "{value}: {error}");
        }

        // Failed measurement
        let failed = format!(
            "{good}Error: measure  t_i1_n2_a0  when(WHEN) : out of interval\n .meas tran t_i1_n2_a0 when v(x1.n2)=0.2 rise=1 failed!\n"
        );
        let error = read(&failed, &request).unwrap_err();
        assert!(named(&error), "{error}");
    }

    fn single_pole() -> Net {
        let path = root().join("tests/cases/nets/single_pole.spef");
        let mut nets = crate::spef::read_file(&path).unwrap();
        assert_eq!(nets.len(), 1);
        nets.remove(0).unwrap()
    }

    /// Single-pole response to a ramp of full time `ramp`.
    fn ramp_response(tau: f64, ramp: f64, t: f64) -> f64 {
        if t >= ramp {
            1.0 - tau / ramp * ((ramp / tau).exp() - 1.0) * (-t / tau).exp()
        } else {
            (t - tau * (1.0 - (-t / tau).exp())) / ramp
        }
    }

    #[test]
    fn single_pole_matches_closed_form() {
        let net = single_pole();
        let sink = net.sinks().next().unwrap().node;
        let tau = net.resistors[0].ohms * net.cap[sink];
        let ramp = 20e-12;
        let request = Request {
            net: &net,
            scale: 1.0,
            nodes: vec![sink],
            inputs: vec![Input::Step, Input::Ramp(ramp)],
            alphas: ALPHAS.to_vec(),
        };
        eprintln!("simulating single_pole, tau {tau:e} s");
        let runs = root().join("build/test-rc-spice/closed-form");
        let mut results = simulate(&template(), &[request], &runs, 1);
        let crossings = results.remove(0).unwrap();

        // Compare every crossing with the closed form
        for crossing in &crossings {
            let exact = match crossing.input {
                0 => tau * (1.0 / (1.0 - crossing.alpha)).ln(),
                _ => {
                    let (mut low, mut high) = (0.0, ramp + 50.0 * tau);
                    for _ in 0..200 {
                        let middle = 0.5 * (low + high);
                        if ramp_response(tau, ramp, middle) < crossing.alpha {
                            low = middle;
                        } else {
                            high = middle;
                        }
                    }
                    0.5 * (low + high)
                }
            };
            let error = (crossing.seconds - exact) / exact;
            eprintln!(
                "input {} at {}: ngspice {:e} s, closed form {exact:e} s, error {error:.1e}",
                crossing.input, crossing.alpha, crossing.seconds
            );
            let bound = if crossing.alpha == 0.5 { 1e-6 } else { 5e-6 };
            assert!(error.abs() < bound, "{crossing:?} against {exact:e}");
        }
    }

    #[test]
    fn missing_ngspice_fails_naming_the_net() {
        let net = single_pole();
        let request = Request {
            net: &net,
            scale: 1.0,
            nodes: net.sinks().map(|pin| pin.node).collect(),
            inputs: vec![Input::Step],
            alphas: ALPHAS.to_vec(),
        };
        let dir = root().join("build/test-rc-spice/no-ngspice");
        let mut job = job(&template(), &request, &dir).unwrap();
        job.env.push(("PATH".into(), dir.display().to_string()));
        eprintln!("running ngspice with PATH {}", dir.display());
        let error = run::run(&job).unwrap_err();
        assert!(
            error.contains("single_pole") && error.contains("ngspice"),
            "{error}"
        );
    }
}
