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

use crate::kit::unit_scale;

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
        let mut group = Group {
            kind: name,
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
        return Ok((rest, Statement::Group(group)));
    }
    let (rest, _) = semicolon(rest)?;
    Ok((rest, Statement::Attribute(name, args)))
}

/// Parse Liberty text into its top-level library group.
pub fn parse(text: &str, source: &str) -> Result<Group, String> {
    let failure = |rest: &str| {
        let line = text[..text.len() - rest.len()].matches('\n').count() + 1;
        format!("{source}:{line}: Liberty syntax error")
    };
    match statement(text) {
        Ok((rest, Statement::Group(group))) => match skip(rest) {
            Ok(("", _)) if group.kind == "library" => Ok(group),
            Ok(("", _)) => Err(format!(
                "{source}: the file holds a {} group, not a library",
                group.kind
            )),
            Ok((rest, _)) => Err(failure(rest)),
            Err(_) => Err(failure(rest)),
        },
        Ok((rest, Statement::Attribute(..))) => Err(failure(rest)),
        Err(nom::Err::Error(error)) | Err(nom::Err::Failure(error)) => Err(failure(error.input)),
        Err(nom::Err::Incomplete(_)) => Err(failure("")),
    }
}

/// Input pin capacitances of every cell of a library, in farads.
#[derive(Clone, Debug, PartialEq)]
pub struct PinCapacitances {
    pub library: String,
    pins: HashMap<String, HashMap<String, Option<f64>>>,
}

impl PinCapacitances {
    pub fn from_group(library: &Group, source: &str) -> Result<Self, String> {
        let unit = library
            .attribute("capacitive_load_unit")
            .ok_or_else(|| format!("{source}: the library has no capacitive_load_unit"))?;
        let scale = match unit {
            [count, name] => {
                let count: f64 = count.parse().map_err(|_| {
                    format!("{source}: capacitive_load_unit count '{count}' is not a number")
                })?;
                count * unit_scale(&format!("1{name}"), "f")?
            }
            _ => return Err(format!("{source}: garbled capacitive_load_unit")),
        };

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
    }
}
