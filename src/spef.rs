// SPEF reader

use std::collections::{HashMap, HashSet, VecDeque};
use std::fmt;
use std::fs::File;
use std::io::{BufRead, BufReader};
use std::path::Path;

use nom::branch::alt;
use nom::bytes::complete::{tag, take_till1, take_while, take_while1};
use nom::character::complete::{char, space0, space1};
use nom::combinator::all_consuming;
use nom::multi::many0;
use nom::number::complete::double;
use nom::sequence::{delimited, preceded};
use nom::{IResult, Parser};

use crate::liberty::read::PinCapacitances;
use crate::net::{Capacitor, Direction, Net, Pin, Resistor};

/// A net or file that the reader refuses, with where and why.
#[derive(Clone, Debug, PartialEq)]
pub struct Refusal {
    pub file: String,
    pub line: usize,
    pub net: Option<String>,
    pub reason: String,
}

impl fmt::Display for Refusal {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match (&self.net, self.line) {
            (Some(net), _) => write!(
                f,
                "{}:{}: net {net} refused: {}",
                self.file, self.line, self.reason
            ),
            (None, 0) => write!(f, "{}: {}", self.file, self.reason),
            (None, line) => write!(f, "{}:{line}: {}", self.file, self.reason),
        }
    }
}

/// Header of a SPEF file, with its units as SI scale factors.
#[derive(Clone, Debug, PartialEq)]
pub struct Header {
    pub design: String,
    pub divider: char,
    pub delimiter: char,
    /// Seconds in one `*T_UNIT`
    pub time: f64,
    /// Farads in one `*C_UNIT`
    pub capacitance: f64,
    /// Ohms in one `*R_UNIT`
    pub resistance: f64,
    /// Henries in one `*L_UNIT`
    pub inductance: f64,
    /// Ports of `*PORTS`, with their directions
    pub ports: Vec<(String, Direction)>,
}

type Parsed<'a, T> = IResult<&'a str, T>;

// Line grammar

fn token(input: &str) -> Parsed<'_, &str> {
    take_till1(char::is_whitespace).parse(input)
}

fn quoted(input: &str) -> Parsed<'_, &str> {
    delimited(char('"'), take_while(|c| c != '"'), char('"')).parse(input)
}

fn keyword(input: &str) -> Parsed<'_, &str> {
    preceded(
        char('*'),
        take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_'),
    )
    .parse(input)
}

fn direction(input: &str) -> Parsed<'_, Direction> {
    let (rest, word) = token(input)?;
    let direction = match word {
        "I" => Direction::Input,
        "O" => Direction::Output,
        "B" => Direction::Bidirectional,
        _ => {
            return Err(nom::Err::Error(nom::error::Error::new(
                input,
                nom::error::ErrorKind::Tag,
            )))
        }
    };
    Ok((rest, direction))
}

/// One attribute of a `*CONN` or `*PORTS` entry.
#[derive(Debug, PartialEq)]
enum Attribute<'a> {
    Coordinates,
    Load(&'a str),
    Slews,
    Cell(&'a str),
}

fn attribute(input: &str) -> Parsed<'_, Attribute<'_>> {
    preceded(
        space1,
        alt((
            preceded((tag("*C"), space1, token, space1), token).map(|_| Attribute::Coordinates),
            preceded((tag("*L"), space1), token).map(Attribute::Load),
            preceded((tag("*S"), space1, token, space1), token).map(|_| Attribute::Slews),
            preceded((tag("*D"), space1), token).map(Attribute::Cell),
        )),
    )
    .parse(input)
}

/// `*I name dir attributes` or `*P name dir attributes`.
fn connection(input: &str) -> Parsed<'_, (bool, &str, Direction, Vec<Attribute<'_>>)> {
    let (rest, (kind, _, name, _, direction, attributes, _)) = (
        alt((tag("*I"), tag("*P"))),
        space1,
        token,
        space1,
        direction,
        many0(attribute),
        space0,
    )
        .parse(input)?;
    Ok((rest, (kind == "*P", name, direction, attributes)))
}

/// `name dir attributes` in `*PORTS`.
fn port(input: &str) -> Parsed<'_, (&str, Direction)> {
    let (rest, (name, _, direction, _, _)) =
        (token, space1, direction, many0(attribute), space0).parse(input)?;
    Ok((rest, (name, direction)))
}

/// Whitespace-separated fields of an element line: `id node value` or `id node node value`.
fn fields(input: &str) -> Parsed<'_, Vec<&str>> {
    many0(delimited(space0, token, space0)).parse(input)
}

fn parse_line<'a, T>(
    parser: impl Parser<&'a str, Output = T, Error = nom::error::Error<&'a str>>,
    line: &'a str,
) -> Option<T> {
    all_consuming(parser)
        .parse(line)
        .ok()
        .map(|(_, value)| value)
}

/// A value in the file's unit; triplets and non-numbers are refused by reason.
fn value(text: &str) -> Result<f64, String> {
    if text.split(':').count() == 3 {
        return Err(format!(
            "'{text}' is a min:typ:max triplet, which is not read"
        ));
    }
    match all_consuming(double::<&str, nom::error::Error<&str>>).parse(text) {
        Ok((_, number)) => Ok(number),
        Err(_) => Err(format!("'{text}' is not a number")),
    }
}

fn unit_scale(keyword: &str, word: &str) -> Option<f64> {
    let word = word.to_ascii_uppercase();
    match (keyword, word.as_str()) {
        ("T_UNIT", "NS") => Some(1e-9),
        ("T_UNIT", "PS") => Some(1e-12),
        ("C_UNIT", "PF") => Some(1e-12),
        ("C_UNIT", "FF") => Some(1e-15),
        ("R_UNIT", "OHM") => Some(1.0),
        ("R_UNIT", "KOHM") => Some(1e3),
        ("L_UNIT", "HENRY") => Some(1.0),
        ("L_UNIT", "MH") => Some(1e-3),
        ("L_UNIT", "UH") => Some(1e-6),
        _ => None,
    }
}

/// Strip a `//` comment and surrounding space.
fn content(line: &str) -> &str {
    match line.find("//") {
        Some(start) => line[..start].trim(),
        None => line.trim(),
    }
}

/// Reads a SPEF file net by net, so memory follows the largest net and not the design.
pub struct Reader<R: BufRead> {
    file: String,
    lines: std::io::Lines<R>,
    number: usize,
    header: Header,
    names: HashMap<String, String>,
    /// Line of every net read so far, by name
    seen: HashMap<String, usize>,
    /// A net statement read ahead while looking for the end of the previous net
    ahead: Option<(usize, String)>,
    done: bool,
}

impl Reader<BufReader<File>> {
    pub fn open(path: &Path) -> Result<Self, Refusal> {
        let file = File::open(path).map_err(|error| Refusal {
            file: path.display().to_string(),
            line: 0,
            net: None,
            reason: format!("cannot open: {error}"),
        })?;
        Reader::new(&path.display().to_string(), BufReader::new(file))
    }
}

impl<R: BufRead> Reader<R> {
    /// Read the header, name map and ports, up to the first net.
    pub fn new(file: &str, source: R) -> Result<Self, Refusal> {
        let mut reader = Reader {
            file: file.to_string(),
            lines: source.lines(),
            number: 0,
            header: Header {
                design: String::new(),
                divider: '/',
                delimiter: ':',
                time: 0.0,
                capacitance: 0.0,
                resistance: 0.0,
                inductance: 0.0,
                ports: Vec::new(),
            },
            names: HashMap::new(),
            seen: HashMap::new(),
            ahead: None,
            done: false,
        };
        reader.read_header()?;
        Ok(reader)
    }

    pub fn header(&self) -> &Header {
        &self.header
    }

    fn refusal(&self, line: usize, reason: impl Into<String>) -> Refusal {
        Refusal {
            file: self.file.clone(),
            line,
            net: None,
            reason: reason.into(),
        }
    }

    /// Next line with content, as (line number, text without comment).
    fn next_line(&mut self) -> Result<Option<(usize, String)>, Refusal> {
        loop {
            match self.lines.next() {
                None => return Ok(None),
                Some(Err(error)) => {
                    return Err(self.refusal(self.number + 1, format!("cannot read: {error}")))
                }
                Some(Ok(text)) => {
                    self.number += 1;
                    let text = content(&text);
                    if !text.is_empty() {
                        return Ok(Some((self.number, text.to_string())));
                    }
                }
            }
        }
    }

    fn read_header(&mut self) -> Result<(), Refusal> {
        #[derive(PartialEq)]
        enum Section {
            Header,
            NameMap,
            Ports,
            NetLists,
        }
        let mut section = Section::Header;
        let mut seen_spef = false;
        let mut units: HashSet<&'static str> = HashSet::new();

        while let Some((number, line)) = self.next_line()? {
            if !seen_spef {
                if !line.starts_with("*SPEF") {
                    return Err(
                        self.refusal(number, "not a SPEF file: it does not begin with *SPEF")
                    );
                }
                seen_spef = true;
                continue;
            }

            let Some((rest, word)) = keyword(&line).ok() else {
                // Name map and port entries have no keyword of their own
                match section {
                    Section::Ports => {
                        let Some((name, direction)) = parse_line(port, &line) else {
                            return Err(
                                self.refusal(number, format!("garbled *PORTS entry: {line}"))
                            );
                        };
                        let name = self
                            .resolve(name)
                            .map_err(|reason| self.refusal(number, reason))?;
                        self.header.ports.push((name, direction));
                        continue;
                    }
                    Section::NetLists => continue,
                    _ => return Err(self.refusal(number, format!("garbled line: {line}"))),
                }
            };
            let rest = rest.trim();

            // Name map entries start with *digits
            if word.chars().all(|c| c.is_ascii_digit()) {
                if section != Section::NameMap {
                    return Err(
                        self.refusal(number, format!("name map entry outside *NAME_MAP: {line}"))
                    );
                }
                match parse_line(token, rest) {
                    Some(name) => {
                        self.names.insert(format!("*{word}"), name.to_string());
                    }
                    None => {
                        return Err(self.refusal(number, format!("garbled *NAME_MAP entry: {line}")))
                    }
                }
                continue;
            }

            match word {
                "D_NET" | "R_NET" => {
                    self.ahead = Some((number, line));
                    break;
                }
                "DESIGN" => match parse_line(quoted, rest) {
                    Some(design) => self.header.design = design.to_string(),
                    None => return Err(self.refusal(number, format!("garbled *DESIGN: {line}"))),
                },
                "DATE" | "VENDOR" | "PROGRAM" | "VERSION" | "DESIGN_FLOW" => {
                    if !rest.starts_with('"') {
                        return Err(self.refusal(number, format!("garbled *{word}: {line}")));
                    }
                }
                "DIVIDER" | "DELIMITER" => {
                    let mut characters = rest.chars();
                    match (characters.next(), characters.next()) {
                        (Some(c), None) if word == "DIVIDER" => self.header.divider = c,
                        (Some(c), None) => self.header.delimiter = c,
                        _ => return Err(self.refusal(number, format!("garbled *{word}: {line}"))),
                    }
                }
                "BUS_DELIMITER" => {}
                "T_UNIT" | "C_UNIT" | "R_UNIT" | "L_UNIT" => {
                    let scale = parse_line((double, space1, token), rest)
                        .ok_or_else(|| self.refusal(number, format!("garbled *{word}: {line}")))?;
                    let (count, _, unit) = scale;
                    let factor = unit_scale(word, unit).ok_or_else(|| {
                        self.refusal(number, format!("unknown unit '{unit}' in *{word}"))
                    })?;
                    if !(count.is_finite() && count > 0.0) {
                        return Err(self.refusal(
                            number,
                            format!("*{word} multiplier {count} is not positive"),
                        ));
                    }
                    let slot = match word {
                        "T_UNIT" => &mut self.header.time,
                        "C_UNIT" => &mut self.header.capacitance,
                        "R_UNIT" => &mut self.header.resistance,
                        _ => &mut self.header.inductance,
                    };
                    *slot = count * factor;
                    units.insert(match word {
                        "T_UNIT" => "T_UNIT",
                        "C_UNIT" => "C_UNIT",
                        "R_UNIT" => "R_UNIT",
                        _ => "L_UNIT",
                    });
                }
                "NAME_MAP" => section = Section::NameMap,
                "PORTS" | "PHYSICAL_PORTS" => section = Section::Ports,
                "POWER_NETS" | "GROUND_NETS" => section = Section::NetLists,
                "DEFINE" | "PDEFINE" => {
                    return Err(self.refusal(number, "hierarchical SPEF (*DEFINE) is not read"))
                }
                _ => return Err(self.refusal(number, format!("unknown statement *{word}"))),
            }
        }

        if !seen_spef {
            return Err(self.refusal(0, "the file is empty: it has no *SPEF header"));
        }
        for unit in ["T_UNIT", "C_UNIT", "R_UNIT"] {
            if !units.contains(unit) {
                return Err(self.refusal(self.number, format!("the header has no *{unit}")));
            }
        }
        Ok(())
    }

    /// Resolve a `*N` name map reference at the front of a name.
    fn resolve(&self, name: &str) -> Result<String, String> {
        let Some(digits) = name.strip_prefix('*') else {
            return Ok(name.to_string());
        };
        let end = digits
            .find(|c: char| !c.is_ascii_digit())
            .unwrap_or(digits.len());
        let key = &name[..end + 1];
        match self.names.get(key) {
            Some(mapped) => Ok(format!("{mapped}{}", &digits[end..])),
            None => Err(format!("{key} is not in *NAME_MAP")),
        }
    }

    /// Read one net up to its `*END`.
    fn read_net(&mut self, number: usize, line: &str) -> Result<Net, Vec<Refusal>> {
        let mut refusals = Vec::new();
        let words: Vec<&str> = line.split_whitespace().collect();
        let reduced = words[0] == "*R_NET";
        let total = match words.as_slice() {
            [_, _, total] => value(total)
                .ok()
                .map(|total| total * self.header.capacitance),
            _ => None,
        };
        let name = match words.get(1).map(|w| self.resolve(w)) {
            Some(Ok(name)) if total.is_some() => name,
            Some(Ok(name)) => {
                refusals.push(self.refusal(number, format!("garbled {}: {line}", words[0])));
                name
            }
            Some(Err(reason)) => {
                refusals.push(self.refusal(number, reason));
                words[1].to_string()
            }
            None => {
                refusals.push(self.refusal(number, format!("garbled {}: {line}", words[0])));
                "?".to_string()
            }
        };
        if reduced {
            refusals.push(self.refusal(number, "reduced nets (*R_NET) are not read"));
        }
        match self.seen.get(&name) {
            Some(&first) => refusals.push(self.refusal(
                number,
                format!("net {name} is given twice, first at line {first}"),
            )),
            None => {
                self.seen.insert(name.clone(), number);
            }
        }

        let mut builder = Builder::new(&name, number, self.header.delimiter);
        builder.net.total = total.unwrap_or(f64::NAN);
        let mut section = "";
        loop {
            let next = match self.next_line() {
                Ok(next) => next,
                Err(refusal) => {
                    refusals.push(refusal);
                    break;
                }
            };
            let Some((at, text)) = next else {
                refusals.push(self.refusal(
                    self.number,
                    format!("the file ends inside net {name}, with no *END"),
                ));
                self.done = true;
                break;
            };
            if text.starts_with("*D_NET") || text.starts_with("*R_NET") {
                refusals
                    .push(self.refusal(at, format!("net {name} has no *END before the next net")));
                self.ahead = Some((at, text));
                break;
            }
            if text == "*END" {
                break;
            }
            if reduced {
                continue;
            }
            match text.as_str() {
                "*CONN" | "*CAP" | "*RES" => {
                    section = match text.as_str() {
                        "*CONN" => "CONN",
                        "*CAP" => "CAP",
                        _ => "RES",
                    };
                    continue;
                }
                "*INDUC" => {
                    refusals.push(self.refusal(at, "inductors (*INDUC) are not read"));
                    section = "INDUC";
                    continue;
                }
                _ => {}
            }
            if let Err(reason) = self.entry(&mut builder, section, &text, at) {
                refusals.push(self.refusal(at, reason));
            }
        }

        if refusals.is_empty() {
            if let Err(more) = builder.finish(&self.file) {
                refusals.extend(more);
            }
        }
        if !refusals.is_empty() {
            for refusal in &mut refusals {
                refusal.net = Some(name.clone());
            }
            return Err(refusals);
        }
        Ok(builder.net)
    }

    fn entry(
        &self,
        builder: &mut Builder,
        section: &str,
        text: &str,
        at: usize,
    ) -> Result<(), String> {
        match section {
            "CONN" => {
                if text.starts_with("*N ") {
                    return Ok(());
                }
                let (port, name, direction, attributes) = parse_line(connection, text)
                    .ok_or_else(|| format!("garbled *CONN entry: {text}"))?;
                let mut cell = None;
                let mut load = None;
                for attribute in attributes {
                    match attribute {
                        Attribute::Cell(name) => cell = Some(name.to_string()),
                        Attribute::Load(text) => {
                            let farads = value(text)? * self.header.capacitance;
                            if !(farads.is_finite() && farads >= 0.0) {
                                return Err(format!("*L {text} is not a capacitance"));
                            }
                            load = Some(farads);
                        }
                        Attribute::Coordinates | Attribute::Slews => {}
                    }
                }
                builder.pin(Pin {
                    name: self.resolve(name)?,
                    node: 0,
                    direction,
                    port,
                    cell,
                    load,
                    line: at,
                })
            }
            "CAP" => {
                let words = parse_line(fields, text)
                    .ok_or_else(|| format!("garbled *CAP entry: {text}"))?;
                let (id, nodes, number) = match words.as_slice() {
                    [id, node, number] => (*id, vec![*node], *number),
                    [id, node, other, number] => (*id, vec![*node, *other], *number),
                    _ => return Err(format!("garbled *CAP entry: {text}")),
                };
                let farads = value(number)? * self.header.capacitance;
                let nodes: Vec<String> = nodes
                    .iter()
                    .map(|n| self.resolve(n))
                    .collect::<Result<_, _>>()?;
                builder.capacitor(id, &nodes, farads, at)
            }
            "RES" => {
                let words = parse_line(fields, text)
                    .ok_or_else(|| format!("garbled *RES entry: {text}"))?;
                let [id, a, b, number] = words.as_slice() else {
                    return Err(format!("garbled *RES entry: {text}"));
                };
                let ohms = value(number)? * self.header.resistance;
                builder.resistor(id, &self.resolve(a)?, &self.resolve(b)?, ohms, at)
            }
            "INDUC" => Ok(()),
            _ => Err(format!("entry outside *CONN, *CAP and *RES: {text}")),
        }
    }
}

impl<R: BufRead> Iterator for Reader<R> {
    type Item = Result<Net, Vec<Refusal>>;

    fn next(&mut self) -> Option<Self::Item> {
        if self.done {
            return None;
        }
        let (number, line) = match self.ahead.take() {
            Some(ahead) => ahead,
            None => match self.next_line() {
                Ok(Some((number, line))) => (number, line),
                Ok(None) => return None,
                Err(refusal) => {
                    self.done = true;
                    return Some(Err(vec![refusal]));
                }
            },
        };
        if !(line.starts_with("*D_NET") || line.starts_with("*R_NET")) {
            // Skip to the next net so that one stray line refuses only itself
            let refusal = self.refusal(number, format!("line outside any net: {line}"));
            loop {
                match self.next_line() {
                    Ok(Some((at, text)))
                        if text.starts_with("*D_NET") || text.starts_with("*R_NET") =>
                    {
                        self.ahead = Some((at, text));
                        break;
                    }
                    Ok(Some(_)) => {}
                    _ => {
                        self.done = true;
                        break;
                    }
                }
            }
            return Some(Err(vec![refusal]));
        }
        Some(self.read_net(number, &line))
    }
}

/// Every net of a SPEF file; refused nets come back as their refusals.
pub fn read_file(path: &Path) -> Result<Vec<Result<Net, Vec<Refusal>>>, Refusal> {
    Ok(Reader::open(path)?.collect())
}

/// Every net of SPEF text, for tests and small inputs.
pub fn read_str(file: &str, text: &str) -> Result<Vec<Result<Net, Vec<Refusal>>>, Refusal> {
    Ok(Reader::new(file, text.as_bytes())?.collect())
}

/// A `*L` may differ from the Liberty's pin capacitance by this share and no more.
pub const LOAD_TOLERANCE: f64 = 0.01;

/// A `*D_NET` total may differ from the sum of its `*CAP` entries by this share without a warning.
pub const TOTAL_TOLERANCE: f64 = 0.01;

/// Warning for a net whose `*D_NET` total is more than `TOTAL_TOLERANCE` away from the sum of its
/// `*CAP` entries, coupling capacitors included.
pub fn total_warning(net: &Net) -> Option<String> {
    let sum: f64 = net
        .capacitors
        .iter()
        .map(|capacitor| capacitor.farads)
        .sum();
    if net.total == sum {
        return None;
    }
    let share = (net.total - sum).abs() / sum;
    if share <= TOTAL_TOLERANCE {
        return None;
    }
    Some(format!(
        "net {} has a *D_NET total of {:.5} fF, but its *CAP entries add up to {:.5} fF, {:.2}% apart (more than {}%)",
        net.name,
        net.total * 1e15,
        sum * 1e15,
        share * 100.0,
        TOTAL_TOLERANCE * 100.0
    ))
}

/// Pin load at every node of a net: each sink's input capacitance in the Liberty of the run.
///
/// An output port has no cell, so its load is its `*L`, which it must have.
pub fn sink_loads(
    net: &Net,
    delimiter: char,
    library: &PinCapacitances,
    file: &str,
) -> Result<Vec<f64>, Vec<Refusal>> {
    pin_loads(net, delimiter, library, &PortLoads::default(), file)
}

/// Loads of output ports, given as `set_load` gives them in OpenSTA.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct PortLoads {
    /// Every output port without `*L`
    pub every: Option<f64>,
    /// One port by name, in place of its `*L`
    pub named: Vec<(String, f64)>,
}

impl PortLoads {
    /// Load of one output port: its own value, then its `*L`, then the value for every port.
    pub fn load(&self, port: &str, star_l: Option<f64>) -> Option<f64> {
        let port = unescape(port);
        self.named
            .iter()
            .rev()
            .find(|(name, _)| unescape(name) == port)
            .map(|(_, farads)| *farads)
            .or(star_l)
            .or(self.every)
    }

    /// Ports named here that are not among `known`, compared without escapes.
    pub fn unknown<'a>(&'a self, known: &HashSet<String>) -> Vec<&'a str> {
        let known: HashSet<String> = known.iter().map(|name| unescape(name)).collect();
        self.named
            .iter()
            .filter(|(name, _)| !known.contains(&unescape(name)))
            .map(|(name, _)| name.as_str())
            .collect()
    }
}

/// A SPEF name without its escapes, so that `out\[3\]` and `out[3]` are one port.
pub fn unescape(name: &str) -> String {
    let mut plain = String::with_capacity(name.len());
    let mut characters = name.chars();
    while let Some(character) = characters.next() {
        match character {
            '\\' => plain.extend(characters.next()),
            _ => plain.push(character),
        }
    }
    plain
}

/// Pin loads as `sink_loads` gives them, with output ports loaded from `ports` where the SPEF
/// gives no `*L`.
pub fn pin_loads(
    net: &Net,
    delimiter: char,
    library: &PinCapacitances,
    ports: &PortLoads,
    file: &str,
) -> Result<Vec<f64>, Vec<Refusal>> {
    let mut loads = vec![0.0; net.nodes.len()];
    let mut refusals = Vec::new();
    for pin in net.sinks() {
        let refuse = |reason: String| Refusal {
            file: file.to_string(),
            line: pin.line,
            net: Some(net.name.clone()),
            reason,
        };
        if pin.port {
            match ports.load(&pin.name, pin.load) {
                Some(load) => loads[pin.node] += load,
                None => refusals.push(refuse(format!(
                    "output port {} has no *L, so its load is unknown; give it with --port-load CAP or --port-load {}=CAP",
                    pin.name, pin.name
                ))),
            }
            continue;
        }
        let Some(cell) = &pin.cell else {
            refusals.push(refuse(format!(
                "sink {} names no cell (*D), so its load is unknown",
                pin.name
            )));
            continue;
        };
        let capacitance = match library.capacitance(cell, pin.pin_name(delimiter)) {
            Ok(capacitance) => capacitance,
            Err(reason) => {
                refusals.push(refuse(format!("sink {}: {reason}", pin.name)));
                continue;
            }
        };
        if let Some(given) = pin.load {
            let share = (given - capacitance).abs() / capacitance;
            if !(share <= LOAD_TOLERANCE) {
                refusals.push(refuse(format!(
                    "sink {} has *L {:.4} fF but {} gives {:.4} fF for {cell}, {:.2}% apart (more than {}%)",
                    pin.name,
                    given * 1e15,
                    library.library,
                    capacitance * 1e15,
                    share * 100.0,
                    LOAD_TOLERANCE * 100.0
                )));
                continue;
            }
        }
        loads[pin.node] += capacitance;
    }
    if refusals.is_empty() {
        Ok(loads)
    } else {
        Err(refusals)
    }
}

/// Collects one net's entries and checks it when `*END` is reached.
struct Builder {
    net: Net,
    index: HashMap<String, usize>,
    prefix: String,
    resistor_ids: HashSet<String>,
    capacitor_ids: HashSet<String>,
}

impl Builder {
    fn new(name: &str, line: usize, delimiter: char) -> Self {
        Builder {
            net: Net {
                name: name.to_string(),
                line,
                total: 0.0,
                nodes: Vec::new(),
                cap: Vec::new(),
                resistors: Vec::new(),
                capacitors: Vec::new(),
                pins: Vec::new(),
                driver: usize::MAX,
            },
            index: HashMap::new(),
            prefix: format!("{name}{delimiter}"),
            resistor_ids: HashSet::new(),
            capacitor_ids: HashSet::new(),
        }
    }

    fn add_node(&mut self, name: &str) -> usize {
        if let Some(&node) = self.index.get(name) {
            return node;
        }
        self.net.nodes.push(name.to_string());
        self.net.cap.push(0.0);
        self.index
            .insert(name.to_string(), self.net.nodes.len() - 1);
        self.net.nodes.len() - 1
    }

    /// The node of a name that belongs to this net: one of its pins or internal nodes.
    fn node(&mut self, name: &str) -> Option<usize> {
        if let Some(&node) = self.index.get(name) {
            return Some(node);
        }
        if name.len() > self.prefix.len() && name.starts_with(&self.prefix) {
            return Some(self.add_node(name));
        }
        None
    }

    fn pin(&mut self, mut pin: Pin) -> Result<(), String> {
        if self.index.contains_key(&pin.name) {
            return Err(format!("pin {} is listed twice", pin.name));
        }
        pin.node = self.add_node(&pin.name);
        self.net.pins.push(pin);
        Ok(())
    }

    fn capacitor(
        &mut self,
        id: &str,
        nodes: &[String],
        farads: f64,
        line: usize,
    ) -> Result<(), String> {
        if !self.capacitor_ids.insert(id.to_string()) {
            return Err(format!("capacitor {id} is given twice"));
        }
        if !farads.is_finite() {
            return Err(format!("capacitor {id} is not finite"));
        }
        if farads < 0.0 {
            return Err(format!(
                "capacitor {id} has negative capacitance ({farads:e} F)"
            ));
        }
        let (node, coupled_to) = match nodes {
            [node] => (
                self.node(node)
                    .ok_or_else(|| format!("capacitor {id}: {node} is not a node of this net"))?,
                None,
            ),
            [first, second] => match (self.node(first), self.node(second)) {
                (Some(_), Some(_)) => {
                    return Err(format!(
                        "capacitor {id} joins two nodes of this net, {first} and {second}"
                    ))
                }
                (Some(node), None) => (node, Some(second.clone())),
                (None, Some(node)) => (node, Some(first.clone())),
                (None, None) => {
                    return Err(format!(
                        "capacitor {id} touches no node of this net ({first}, {second})"
                    ))
                }
            },
            _ => unreachable!("a capacitor has one or two nodes"),
        };
        self.net.cap[node] += farads;
        self.net.capacitors.push(Capacitor {
            id: id.to_string(),
            node,
            farads,
            coupled_to,
            line,
        });
        Ok(())
    }

    fn resistor(
        &mut self,
        id: &str,
        a: &str,
        b: &str,
        ohms: f64,
        line: usize,
    ) -> Result<(), String> {
        if !self.resistor_ids.insert(id.to_string()) {
            return Err(format!("resistor {id} is given twice"));
        }
        let a = self
            .node(a)
            .ok_or_else(|| format!("resistor {id}: {a} is not a node of this net"))?;
        let b = self
            .node(b)
            .ok_or_else(|| format!("resistor {id}: {b} is not a node of this net"))?;
        if a == b {
            return Err(format!(
                "resistor {id} joins node {} to itself",
                self.net.nodes[a]
            ));
        }
        self.net.resistors.push(Resistor {
            id: id.to_string(),
            a,
            b,
            ohms,
            line,
        });
        Ok(())
    }

    /// Check the whole net: one driver, positive resistances, every node reached.
    fn finish(&mut self, file: &str) -> Result<(), Vec<Refusal>> {
        let net = &mut self.net;
        let refusal = |line: usize, reason: String| Refusal {
            file: file.to_string(),
            line,
            net: None,
            reason,
        };
        let mut refusals = Vec::new();

        // Find the one driver
        let drivers: Vec<usize> = (0..net.pins.len())
            .filter(|&i| net.pins[i].drives())
            .collect();
        match drivers.as_slice() {
            [driver] => net.driver = *driver,
            [] => refusals.push(refusal(
                net.line,
                "no pin drives the net (no *I output or *P input)".into(),
            )),
            many => refusals.push(refusal(
                net.line,
                format!(
                    "{} pins drive the net ({})",
                    many.len(),
                    many.iter()
                        .map(|&i| net.pins[i].name.as_str())
                        .collect::<Vec<_>>()
                        .join(", ")
                ),
            )),
        }

        // Refuse zero, negative and non-finite resistances; name zero loops
        let mut shorted = Shorts::new(net.nodes.len());
        for resistor in &net.resistors {
            if resistor.ohms > 0.0 && resistor.ohms.is_finite() {
                continue;
            }
            let reason = if resistor.ohms == 0.0 {
                if shorted.join(resistor.a, resistor.b) {
                    format!("resistor {} has zero resistance", resistor.id)
                } else {
                    format!(
                        "resistor {} closes a loop of zero resistance between {} and {}",
                        resistor.id, net.nodes[resistor.a], net.nodes[resistor.b]
                    )
                }
            } else {
                format!(
                    "resistor {} has resistance {} ohm",
                    resistor.id, resistor.ohms
                )
            };
            refusals.push(refusal(resistor.line, reason));
        }

        // Every node must be reached from the driver through resistors
        if net.driver != usize::MAX {
            let mut neighbours = vec![Vec::new(); net.nodes.len()];
            for resistor in &net.resistors {
                neighbours[resistor.a].push(resistor.b);
                neighbours[resistor.b].push(resistor.a);
            }
            let mut reached = vec![false; net.nodes.len()];
            let start = net.pins[net.driver].node;
            reached[start] = true;
            let mut queue = VecDeque::from([start]);
            while let Some(node) = queue.pop_front() {
                for &next in &neighbours[node] {
                    if !reached[next] {
                        reached[next] = true;
                        queue.push_back(next);
                    }
                }
            }
            for (node, name) in net.nodes.iter().enumerate() {
                if !reached[node] {
                    let line = net
                        .pins
                        .iter()
                        .find(|pin| pin.node == node)
                        .map(|pin| pin.line)
                        .unwrap_or(net.line);
                    refusals.push(refusal(
                        line,
                        format!(
                            "node {name} is not reached through resistors from the driver pin {}",
                            net.pins[net.driver].name
                        ),
                    ));
                }
            }
        }

        if refusals.is_empty() {
            Ok(())
        } else {
            Err(refusals)
        }
    }
}

/// Union-find over zero-resistance joins.
struct Shorts {
    parent: Vec<usize>,
}

impl Shorts {
    fn new(count: usize) -> Self {
        Shorts {
            parent: (0..count).collect(),
        }
    }

    fn root(&mut self, mut node: usize) -> usize {
        while self.parent[node] != node {
            self.parent[node] = self.parent[self.parent[node]];
            node = self.parent[node];
        }
        node
    }

    /// Join two nodes; false when they were joined already, which closes a loop.
    fn join(&mut self, a: usize, b: usize) -> bool {
        let (a, b) = (self.root(a), self.root(b));
        if a == b {
            return false;
        }
        self.parent[a] = b;
        true
    }
}

#[cfg(test)]
mod tests;
