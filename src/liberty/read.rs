// Liberty reading

use std::collections::HashMap;
use std::path::Path;

use nom::branch::alt;
use nom::bytes::complete::{is_not, tag, take_until, take_while1};
use nom::character::complete::{char, multispace1};
use nom::combinator::{cut, opt, value};
use nom::multi::{many0, separated_list0};
use nom::sequence::{delimited, preceded, terminated};
use nom::{IResult, Parser};

use crate::kit::{unit_scale, Header};

/// A Liberty group with its attributes and subgroups, values kept as text.
#[derive(Clone, Debug, PartialEq)]
pub struct Group {
    pub kind: String,
    pub args: Vec<String>,
    pub attributes: Vec<(String, Vec<String>)>,
    pub groups: Vec<Group>,
}

impl Group {
    pub fn attribute(&self, name: &str) -> Option<&[String]> {
        self.attributes
            .iter()
            .find(|(key, _)| key == name)
            .map(|(_, values)| values.as_slice())
    }

    pub fn subgroups<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |g| g.kind == kind)
    }
}

type Parsed<'a, T> = IResult<&'a str, T>;

// Grammar

/// Whitespace, comments and line continuations.
fn skip(input: &str) -> Parsed<'_, ()> {
    value(
        (),
        many0(alt((
            value((), multispace1),
            value((), (tag("/*"), take_until("*/"), tag("*/"))),
            value((), (tag("//"), opt(is_not("\n")))),
            value((), char('\\')),
        ))),
    )
    .parse(input)
}

fn quoted(input: &str) -> Parsed<'_, String> {
    delimited(char('"'), opt(is_not("\"")), char('"'))
        .map(|text: Option<&str>| text.unwrap_or("").to_string())
        .parse(input)
}

fn bare(input: &str) -> Parsed<'_, String> {
    take_while1(|c: char| !c.is_whitespace() && !";,(){}\":\\".contains(c))
        .map(str::to_string)
        .parse(input)
}

fn item(input: &str) -> Parsed<'_, String> {
    preceded(skip, alt((quoted, bare))).parse(input)
}

fn arguments(input: &str) -> Parsed<'_, Vec<String>> {
    delimited(
        preceded(skip, char('(')),
        separated_list0(preceded(skip, char(',')), item),
        preceded(skip, char(')')),
    )
    .parse(input)
}

fn semicolon(input: &str) -> Parsed<'_, ()> {
    value((), opt(preceded(skip, char(';')))).parse(input)
}

enum Statement {
    Attribute(String, Vec<String>),
    Group(Group),
}

fn statement(input: &str) -> Parsed<'_, Statement> {
    let (rest, name) = preceded(skip, bare).parse(input)?;

    // Simple attribute: name : value ;
    if let Ok((rest, value)) = terminated(preceded((skip, char(':')), item), semicolon).parse(rest)
    {
        return Ok((rest, Statement::Attribute(name, vec![value])));
    }

    // Group or complex attribute: name (args) { ... } or name (args) ;
    let (rest, args) = arguments(rest)?;
    if let Ok((rest, _)) = preceded(skip, char::<&str, nom::error::Error<&str>>('{')).parse(rest) {
        // Cut at the closing brace so an error names the innermost bad line
        let (rest, statements) = many0(statement).parse(rest)?;
        let (rest, _) = cut(preceded(skip, char('}'))).parse(rest)?;
        let (rest, _) = semicolon(rest)?;
        return Ok((rest, Statement::Group(assemble(name, args, statements))));
    }
    let (rest, _) = semicolon(rest)?;
    Ok((rest, Statement::Attribute(name, args)))
}

/// Sort a group's statements into its attributes and subgroups.
fn assemble(kind: String, args: Vec<String>, statements: Vec<Statement>) -> Group {
    let mut group = Group {
        kind,
        args,
        attributes: Vec::new(),
        groups: Vec::new(),
    };
    for statement in statements {
        match statement {
            Statement::Attribute(key, values) => group.attributes.push((key, values)),
            Statement::Group(sub) => group.groups.push(sub),
        }
    }
    group
}

/// Whether a `cell` group opens next.
fn cell_ahead(input: &str) -> bool {
    (skip, tag("cell"), skip, char('(')).parse(input).is_ok()
}

/// The line-numbered message for a parse that stopped at `rest`.
fn syntax_error(text: &str, rest: &str, source: &str) -> String {
    let line = text[..text.len() - rest.len()].matches('\n').count() + 1;
    format!("{source}:{line}: Liberty syntax error")
}

/// The line-numbered message for a failed parse.
fn failure_at(text: &str, error: nom::Err<nom::error::Error<&str>>, source: &str) -> String {
    match error {
        nom::Err::Error(error) | nom::Err::Failure(error) => {
            syntax_error(text, error.input, source)
        }
        nom::Err::Incomplete(_) => syntax_error(text, "", source),
    }
}

/// Parse Liberty text into its top-level library group.
pub fn parse(text: &str, source: &str) -> Result<Group, String> {
    let failure = |rest: &str| syntax_error(text, rest, source);
    match statement(text) {
        Ok((rest, Statement::Group(group))) => match skip(rest) {
            Ok(("", _)) if group.kind == "library" => Ok(group),
            Ok(("", _)) => Err(not_a_library(&group.kind, source)),
            Ok((rest, _)) => Err(failure(rest)),
            Err(_) => Err(failure(rest)),
        },
        Ok((rest, Statement::Attribute(..))) => Err(failure(rest)),
        Err(error) => Err(failure_at(text, error, source)),
    }
}

fn not_a_library(kind: &str, source: &str) -> String {
    format!("{source}: the file holds a {kind} group, not a library")
}

/// Parse the library group's own statements ahead of its first cell, leaving the cells out.
///
/// Use this where only the header is wanted. Nearly all of the 13 MB sky130_fd_sc_hd library
/// is cells, and parsing them takes about 0.3 s on every `olva net` run.
pub fn parse_head(text: &str, source: &str) -> Result<Group, String> {
    let failure = |error| failure_at(text, error, source);

    // Open the library group
    let (mut rest, (kind, args, _)) = (preceded(skip, bare), arguments, preceded(skip, char('{')))
        .parse(text)
        .map_err(failure)?;
    if kind != "library" {
        return Err(not_a_library(&kind, source));
    }

    // Read statements up to the first cell or the closing brace
    let mut statements = Vec::new();
    while !cell_ahead(rest) {
        if let Ok((after, _)) = (skip, char('}'), semicolon, skip).parse(rest) {
            if !after.is_empty() {
                return Err(syntax_error(text, after, source));
            }
            break;
        }
        let (after, next) = statement(rest).map_err(failure)?;
        statements.push(next);
        rest = after;
    }
    Ok(assemble(kind, args, statements))
}

/// Units, thresholds and slew derate from the library group's own attributes.
pub fn header(library: &Group, source: &str) -> Result<Header, String> {
    let lacks = |name: &str| format!("{source}: the kit header lacks {name}");
    let text_of = |name: &str| -> Result<String, String> {
        match library.attribute(name) {
            Some([value]) => Ok(value.clone()),
            Some(values) => Err(format!("{source}: garbled {name}: {}", values.join(", "))),
            None => Err(lacks(name)),
        }
    };
    let positive = |name: &str, text: &str| -> Result<f64, String> {
        let value: f64 = text
            .parse()
            .map_err(|_| format!("{source}: {name} is not a number: '{text}'"))?;
        if !value.is_finite() || value <= 0.0 {
            return Err(format!(
                "{source}: {name} must be positive and finite, not {value}"
            ));
        }
        Ok(value)
    };
    let number_of = |name: &str| positive(name, &text_of(name)?);

    // Take the capacitance unit as a count and a unit name
    let capacitive_load_unit = match library.attribute("capacitive_load_unit") {
        Some([count, unit]) if !unit.is_empty() => {
            (positive("capacitive_load_unit", count)?, unit.clone())
        }
        Some(values) => {
            return Err(format!(
                "{source}: garbled capacitive_load_unit: ({})",
                values.join(", ")
            ))
        }
        None => return Err(lacks("capacitive_load_unit")),
    };

    let header = Header {
        source: source.to_string(),
        time_unit: text_of("time_unit")?,
        voltage_unit: text_of("voltage_unit")?,
        current_unit: text_of("current_unit")?,
        pulling_resistance_unit: text_of("pulling_resistance_unit")?,
        leakage_power_unit: text_of("leakage_power_unit")?,
        capacitive_load_unit,
        input_threshold_pct_rise: number_of("input_threshold_pct_rise")?,
        input_threshold_pct_fall: number_of("input_threshold_pct_fall")?,
        output_threshold_pct_rise: number_of("output_threshold_pct_rise")?,
        output_threshold_pct_fall: number_of("output_threshold_pct_fall")?,
        slew_lower_threshold_pct_rise: number_of("slew_lower_threshold_pct_rise")?,
        slew_lower_threshold_pct_fall: number_of("slew_lower_threshold_pct_fall")?,
        slew_upper_threshold_pct_rise: number_of("slew_upper_threshold_pct_rise")?,
        slew_upper_threshold_pct_fall: number_of("slew_upper_threshold_pct_fall")?,
        slew_derate_from_library: number_of("slew_derate_from_library")?,
    };

    // Refuse thresholds that cannot describe a slew
    for (lower, upper, edge) in [
        (
            header.slew_lower_threshold_pct_rise,
            header.slew_upper_threshold_pct_rise,
            "rise",
        ),
        (
            header.slew_lower_threshold_pct_fall,
            header.slew_upper_threshold_pct_fall,
            "fall",
        ),
    ] {
        if !(lower < upper && upper < 100.0) {
            return Err(format!(
                "{source}: slew thresholds of {edge} are {lower}% and {upper}%"
            ));
        }
    }

    // Check that every unit scales
    let scaled =
        |result: Result<f64, String>| result.map_err(|reason| format!("{source}: {reason}"));
    scaled(header.time_scale())?;
    scaled(header.capacitance_scale())?;
    scaled(header.leakage_scale())?;
    scaled(header.voltage_scale())?;
    Ok(header)
}

/// Input pin capacitances of every cell of a library, in farads.
#[derive(Clone, Debug, PartialEq)]
pub struct PinCapacitances {
    pub library: String,
    pins: HashMap<String, HashMap<String, Option<f64>>>,
}

/// Farads in one capacitance unit of a library.
fn capacitance_scale(library: &Group, source: &str) -> Result<f64, String> {
    let unit = library
        .attribute("capacitive_load_unit")
        .ok_or_else(|| format!("{source}: the library has no capacitive_load_unit"))?;
    match unit {
        [count, name] => {
            let count: f64 = count.parse().map_err(|_| {
                format!("{source}: capacitive_load_unit count '{count}' is not a number")
            })?;
            Ok(count * unit_scale(&format!("1{name}"), "f")?)
        }
        _ => Err(format!("{source}: garbled capacitive_load_unit")),
    }
}

/// Seconds in one time unit of a library.
fn time_scale(library: &Group, source: &str) -> Result<f64, String> {
    match library.attribute("time_unit") {
        Some([unit]) => unit_scale(unit, "s").map_err(|reason| format!("{source}: {reason}")),
        Some(_) => Err(format!("{source}: garbled time_unit")),
        None => Err(format!("{source}: the library has no time_unit")),
    }
}

impl PinCapacitances {
    pub fn from_group(library: &Group, source: &str) -> Result<Self, String> {
        let scale = capacitance_scale(library, source)?;

        let mut pins = HashMap::new();
        for cell in library.subgroups("cell") {
            let Some(name) = cell.args.first() else {
                return Err(format!("{source}: a cell group has no name"));
            };
            let mut cell_pins = HashMap::new();
            for pin in cell.subgroups("pin") {
                let Some(pin_name) = pin.args.first() else {
                    return Err(format!("{source}: a pin of cell {name} has no name"));
                };
                let capacitance = match pin.attribute("capacitance") {
                    Some([text]) => {
                        let value: f64 = text.parse().map_err(|_| {
                            format!(
                                "{source}: {name}/{pin_name} capacitance '{text}' is not a number"
                            )
                        })?;
                        if !(value.is_finite() && value >= 0.0) {
                            return Err(format!(
                                "{source}: {name}/{pin_name} capacitance is {value}"
                            ));
                        }
                        Some(value * scale)
                    }
                    Some(_) => {
                        return Err(format!(
                            "{source}: garbled capacitance of {name}/{pin_name}"
                        ))
                    }
                    None => None,
                };
                cell_pins.insert(pin_name.clone(), capacitance);
            }
            pins.insert(name.clone(), cell_pins);
        }
        let name = library
            .args
            .first()
            .ok_or_else(|| format!("{source}: the library group has no name"))?;
        Ok(PinCapacitances {
            library: name.clone(),
            pins,
        })
    }

    pub fn read(path: &Path) -> Result<Self, String> {
        let source = path.display().to_string();
        let text = std::fs::read_to_string(path).map_err(|e| format!("{source}: {e}"))?;
        Self::from_group(&parse(&text, &source)?, &source)
    }

    pub fn has_cell(&self, cell: &str) -> bool {
        self.pins.contains_key(cell)
    }

    /// Capacitance of a cell's pin; an error names what is missing.
    pub fn capacitance(&self, cell: &str, pin: &str) -> Result<f64, String> {
        let pins = self
            .pins
            .get(cell)
            .ok_or_else(|| format!("cell {cell} is not in library {}", self.library))?;
        match pins.get(pin) {
            Some(Some(value)) => Ok(*value),
            Some(None) => Err(format!(
                "pin {cell}/{pin} has no capacitance in library {}",
                self.library
            )),
            None => Err(format!(
                "cell {cell} has no pin {pin} in library {}",
                self.library
            )),
        }
    }
}

/// One NLDM table of a timing arc: input slew down, load across, in seconds and farads.
#[derive(Clone, Debug, PartialEq)]
pub struct Lookup {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

/// Numbers of one Liberty string list, such as an index or a row of values.
fn numbers(texts: &[String], what: &str) -> Result<Vec<f64>, String> {
    let mut values = Vec::new();
    for text in texts {
        for word in text.split(',') {
            let value: f64 = word
                .trim()
                .parse()
                .map_err(|_| format!("{what}: '{}' is not a number", word.trim()))?;
            if !value.is_finite() {
                return Err(format!("{what}: {value} is not finite"));
            }
            values.push(value);
        }
    }
    Ok(values)
}

/// The table `kind` (cell_rise, cell_fall, ...) of a cell's one timing arc, in SI units.
pub fn timing_table(
    library: &Group,
    source: &str,
    cell: &str,
    kind: &str,
) -> Result<Lookup, String> {
    let time = time_scale(library, source)?;
    let capacitance = capacitance_scale(library, source)?;
    let group = library
        .subgroups("cell")
        .find(|group| group.args.first().map(String::as_str) == Some(cell))
        .ok_or_else(|| format!("{source}: no cell {cell}"))?;
    let tables: Vec<&Group> = group
        .subgroups("pin")
        .flat_map(|pin| pin.subgroups("timing"))
        .flat_map(|timing| timing.subgroups(kind))
        .collect();
    let table = match tables.as_slice() {
        [table] => *table,
        [] => return Err(format!("{source}: cell {cell} has no {kind} table")),
        _ => {
            return Err(format!(
                "{source}: cell {cell} has {} {kind} tables, and one arc is read",
                tables.len()
            ))
        }
    };

    // Read the index and values in the table's own group
    let what = |part: &str| format!("{source}: {cell} {kind} {part}");
    let list = |part: &str| {
        table
            .attribute(part)
            .ok_or_else(|| format!("{} is missing", what(part)))
            .and_then(|texts| numbers(texts, &what(part)))
    };
    let slews: Vec<f64> = list("index_1")?.into_iter().map(|v| v * time).collect();
    let loads: Vec<f64> = list("index_2")?
        .into_iter()
        .map(|v| v * capacitance)
        .collect();
    let rows = table
        .attribute("values")
        .ok_or_else(|| format!("{} is missing", what("values")))?;
    if rows.len() != slews.len() {
        return Err(format!(
            "{} has {} rows for {} input slews",
            what("values"),
            rows.len(),
            slews.len()
        ));
    }
    let mut values = Vec::with_capacity(rows.len());
    for row in rows {
        let row = numbers(std::slice::from_ref(row), &what("values"))?;
        if row.len() != loads.len() {
            return Err(format!(
                "{} has a row of {} for {} loads",
                what("values"),
                row.len(),
                loads.len()
            ));
        }
        values.push(row.into_iter().map(|v| v * time).collect());
    }
    Ok(Lookup {
        slews,
        loads,
        values,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    const TEXT: &str = r#"/* nokit sample */
library ("nokit_tt") {
    capacitive_load_unit (1.00000, "pf");
    time_unit : "1ns";
    lu_table_template ("t") {
        index_1 ("0.01, 0.1");
    }
    cell ("nokit_inv") {
        area : 3.75;
        pin ("A") {
            direction : input;
            capacitance : 0.00378151;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                cell_rise ("t") {
                    values ("0.01, 0.02", \
                            "0.03, 0.04");
                }
            }
        }
    }
    cell (nokit_buf) {
        pin (A) { capacitance : 2.0e-3 ; }
    }
}
"#;

    #[test]
    fn reads_pin_capacitance_in_farads() {
        let group = parse(TEXT, "nokit.lib").unwrap();
        let pins = PinCapacitances::from_group(&group, "nokit.lib").unwrap();
        assert_eq!(pins.library, "nokit_tt");
        assert!((pins.capacitance("nokit_inv", "A").unwrap() - 3.78151e-15).abs() < 1e-27);
        assert!((pins.capacitance("nokit_buf", "A").unwrap() - 2e-15).abs() < 1e-27);
        assert!(pins
            .capacitance("nokit_inv", "Y")
            .unwrap_err()
            .contains("no capacitance"));
        assert!(pins
            .capacitance("nokit_inv", "B")
            .unwrap_err()
            .contains("no pin B"));
        assert!(pins
            .capacitance("nokit_nand", "A")
            .unwrap_err()
            .contains("not in library"));

        // A femtofarad unit scales by a thousand less
        let text = TEXT.replace("(1.00000, \"pf\")", "(1, ff)");
        let pins = PinCapacitances::from_group(&parse(&text, "x").unwrap(), "x").unwrap();
        assert!((pins.capacitance("nokit_buf", "A").unwrap() - 2e-18).abs() < 1e-30);
    }

    #[test]
    fn keeps_complex_attributes_and_continuations() {
        let group = parse(TEXT, "nokit.lib").unwrap();
        let cell = group.subgroups("cell").next().unwrap();
        let timing = &cell.groups[1].groups[0];
        assert_eq!(timing.kind, "timing");
        assert_eq!(
            timing.groups[0].attribute("values").unwrap(),
            ["0.01, 0.02", "0.03, 0.04"]
        );
    }

    #[test]
    fn garbled_libraries_fail_with_the_line() {
        let unbalanced = TEXT.replace(
            "        area : 3.75;\n",
            "        area : 3.75;\n        pin (\"B\") {\n",
        );
        assert!(parse(&unbalanced, "nokit.lib")
            .unwrap_err()
            .contains("nokit.lib:"));
        let error = parse(
            &TEXT.replace("capacitance : 0.00378151;", "capacitance : ;"),
            "nokit.lib",
        )
        .unwrap_err();
        assert!(error.starts_with("nokit.lib:12:"), "{error}");
        assert!(parse("", "nokit.lib").is_err());
        assert!(parse("cell (x) { }", "nokit.lib")
            .unwrap_err()
            .contains("not a library"));

        let text = TEXT.replace("capacitance : 0.00378151", "capacitance : lots");
        let group = parse(&text, "nokit.lib").unwrap();
        assert!(PinCapacitances::from_group(&group, "nokit.lib")
            .unwrap_err()
            .contains("not a number"));
        let text = TEXT.replace("    capacitive_load_unit (1.00000, \"pf\");\n", "");
        let group = parse(&text, "nokit.lib").unwrap();
        assert!(PinCapacitances::from_group(&group, "nokit.lib")
            .unwrap_err()
            .contains("capacitive_load_unit"));
        assert!(PinCapacitances::read(Path::new("nokit/nokit.lib")).is_err());
        let group = parse("library () { capacitive_load_unit (1, pf); }", "nokit.lib").unwrap();
        assert!(PinCapacitances::from_group(&group, "nokit.lib")
            .unwrap_err()
            .contains("no name"));
    }

    #[test]
    fn head_stops_at_the_first_cell() {
        let head = parse_head(TEXT, "nokit.lib").unwrap();
        let whole = parse(TEXT, "nokit.lib").unwrap();
        assert_eq!(head.args, ["nokit_tt"]);
        assert_eq!(head.attributes, whole.attributes);
        assert_eq!(head.groups, whole.groups[..1]);
        assert_eq!(head.subgroups("cell").count(), 0);
        assert_eq!(whole.subgroups("cell").count(), 2);

        // Leave a garbled cell unread
        let text = TEXT.replace("capacitance : 0.00378151;", "capacitance : ;");
        assert!(parse(&text, "nokit.lib").is_err());
        assert_eq!(parse_head(&text, "nokit.lib").unwrap(), head);

        // Take a library without cells, and nothing after it
        let head = parse_head("library (nokit) { time_unit : \"1ns\"; }\n", "nokit.lib").unwrap();
        assert_eq!(head.attribute("time_unit").unwrap(), ["1ns"]);
        let error =
            parse_head("library (nokit) { }\nlibrary (nokit) { }", "nokit.lib").unwrap_err();
        assert_eq!(error, "nokit.lib:2: Liberty syntax error");
        let error = parse_head("library (nokit) { time_unit : \"1ns\";", "nokit.lib").unwrap_err();
        assert_eq!(error, "nokit.lib:1: Liberty syntax error");
        assert!(parse_head("cell (nokit_inv) { }", "nokit.lib")
            .unwrap_err()
            .contains("not a library"));

        // Name the line of a bad statement ahead of the cells
        let error = parse_head(
            &TEXT.replace("time_unit : \"1ns\";", "time_unit : ;"),
            "nokit.lib",
        )
        .unwrap_err();
        assert_eq!(error, "nokit.lib:4: Liberty syntax error");
    }

    #[test]
    fn timing_tables_come_in_seconds_and_farads() {
        let text = TEXT.replace(
            "                cell_rise (\"t\") {\n",
            "                cell_rise (\"t\") {\n                    index_1 (\"0.01, 0.1\");\n                    index_2 (\"0.001, 0.004\");\n",
        );
        let group = parse(&text, "nokit.lib").unwrap();
        let table = timing_table(&group, "nokit.lib", "nokit_inv", "cell_rise").unwrap();
        let close = |got: &[f64], expected: &[f64]| {
            got.len() == expected.len()
                && got
                    .iter()
                    .zip(expected)
                    .all(|(a, b)| (a / b - 1.0).abs() < 1e-12)
        };
        assert!(close(&table.slews, &[0.01e-9, 0.1e-9]), "{:?}", table.slews);
        assert!(close(&table.loads, &[1e-15, 4e-15]), "{:?}", table.loads);
        assert!(
            close(&table.values[1], &[0.03e-9, 0.04e-9]),
            "{:?}",
            table.values
        );

        // Missing index, table, cell and unit, and garbled values, are refused
        let missing = timing_table(
            &parse(TEXT, "nokit.lib").unwrap(),
            "nokit.lib",
            "nokit_inv",
            "cell_rise",
        );
        assert!(missing.unwrap_err().contains("index_1 is missing"));
        assert!(timing_table(&group, "nokit.lib", "nokit_inv", "cell_fall")
            .unwrap_err()
            .contains("no cell_fall table"));
        assert!(timing_table(&group, "nokit.lib", "nokit_nand", "cell_rise")
            .unwrap_err()
            .contains("no cell nokit_nand"));
        let garbled = parse(&text.replace("0.03, 0.04", "0.03, lots"), "nokit.lib").unwrap();
        assert!(
            timing_table(&garbled, "nokit.lib", "nokit_inv", "cell_rise")
                .unwrap_err()
                .contains("'lots' is not a number")
        );
        let short = parse(&text.replace("0.03, 0.04", "0.03"), "nokit.lib").unwrap();
        assert!(timing_table(&short, "nokit.lib", "nokit_inv", "cell_rise")
            .unwrap_err()
            .contains("a row of 1 for 2 loads"));
        let timeless = parse(&text.replace("    time_unit : \"1ns\";\n", ""), "nokit.lib").unwrap();
        assert!(
            timing_table(&timeless, "nokit.lib", "nokit_inv", "cell_rise")
                .unwrap_err()
                .contains("no time_unit")
        );
    }

    #[test]
    fn reads_the_committed_library() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("lib/olva_1v8__tt_025C_1v80.lib");
        let pins = PinCapacitances::read(&path).unwrap();
        for cell in [
            "olva_inv_svt",
            "olva_inv_lvt",
            "olva_inv_hvt",
            "sky130_fd_sc_hd__inv_1",
        ] {
            let farads = pins.capacitance(cell, "A").unwrap();
            assert!((1e-15..20e-15).contains(&farads), "{cell}: {farads}");
        }

        // The first and last fall delays of olva_inv_svt, 0.01 ns and 0.64 pF, as written
        let text = std::fs::read_to_string(&path).unwrap();
        let group = parse(&text, "committed").unwrap();
        let table = timing_table(&group, "committed", "olva_inv_svt", "cell_fall").unwrap();
        assert_eq!((table.slews.len(), table.loads.len()), (15, 14));
        assert!((table.slews[0] - 0.01e-9).abs() < 1e-21);
        assert!((table.loads[13] - 0.64e-12).abs() < 1e-24);
        assert!(table.values[0][13] > table.values[0][0]);
    }
}
