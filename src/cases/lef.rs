// Technology LEF reader

use std::collections::HashMap;
use std::path::Path;

/// Title of the kit's technology LEF in citations.
pub const TITLE: &str = "sky130_fd_sc_hd nominal technology LEF";

/// Routing layers from the cell pins upward, and the cut layer above each.
pub const ROUTING: [&str; 4] = ["li1", "met1", "met2", "met3"];
pub const CUTS: [&str; 3] = ["mcon", "via", "via2"];

/// Raw statements of one LAYER block, kept as text until a value is asked for.
#[derive(Clone, Debug, Default)]
struct LayerText {
    kind: Option<String>,
    width: Option<String>,
    rpersq: Option<String>,
    cpersqdist: Option<String>,
    edge: Option<String>,
    cut_resistance: Option<String>,
}

/// The layers and units of a technology LEF.
#[derive(Clone, Debug)]
pub struct Lef {
    source: String,
    layers: HashMap<String, LayerText>,
}

/// A routing layer's minimum width (um), sheet resistance (ohm per square), area capacitance
/// (pF per um^2) and edge capacitance (pF per um).
#[derive(Clone, Debug, PartialEq)]
pub struct Routing {
    pub name: String,
    pub width: f64,
    pub rpersq: f64,
    pub cpersqdist: f64,
    pub edge: f64,
}

impl Routing {
    pub fn ohms(&self, length: f64, width: f64) -> f64 {
        self.rpersq * length / width
    }

    pub fn femtofarads(&self, length: f64, width: f64) -> f64 {
        length * (width * self.cpersqdist + 2.0 * self.edge) * 1e3
    }

    pub fn resistance_cite(&self) -> String {
        resistance_cite(&self.name)
    }

    pub fn capacitance_cite(&self) -> String {
        capacitance_cite(&self.name)
    }
}

/// A cut layer's resistance per cut (ohm).
#[derive(Clone, Debug, PartialEq)]
pub struct Cut {
    pub name: String,
    pub ohms: f64,
}

impl Cut {
    pub fn cite(&self) -> String {
        cut_cite(&self.name)
    }
}

pub fn resistance_cite(layer: &str) -> String {
    format!("{TITLE}, LAYER {layer}, RESISTANCE RPERSQ")
}

pub fn capacitance_cite(layer: &str) -> String {
    format!("{TITLE}, LAYER {layer}, CAPACITANCE CPERSQDIST and EDGECAPACITANCE")
}

pub fn cut_cite(layer: &str) -> String {
    format!("{TITLE}, LAYER {layer}, RESISTANCE")
}

/// The seven layers that the generated nets use.
#[derive(Clone, Debug, PartialEq)]
pub struct Technology {
    pub routing: [Routing; 4],
    pub cuts: [Cut; 3],
}

impl Technology {
    pub fn read(path: &Path) -> Result<Technology, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
        Technology::from_lef(&Lef::parse(&text, &path.display().to_string())?)
    }

    pub fn from_lef(lef: &Lef) -> Result<Technology, String> {
        let routing = [
            lef.routing(ROUTING[0])?,
            lef.routing(ROUTING[1])?,
            lef.routing(ROUTING[2])?,
            lef.routing(ROUTING[3])?,
        ];
        let cuts = [lef.cut(CUTS[0])?, lef.cut(CUTS[1])?, lef.cut(CUTS[2])?];
        Ok(Technology { routing, cuts })
    }

    pub fn routing_layer(&self, name: &str) -> Option<&Routing> {
        self.routing.iter().find(|layer| layer.name == name)
    }

    pub fn cut_layer(&self, name: &str) -> Option<&Cut> {
        self.cuts.iter().find(|layer| layer.name == name)
    }
}

/// Split into words, with `;` as a word of its own, a quoted string as one word, and `#`
/// comments left out.
fn words(text: &str) -> Vec<String> {
    let mut words = Vec::new();
    let mut word = String::new();
    let mut quoted = false;
    let mut comment = false;
    for c in text.chars() {
        if comment {
            if c == '\n' {
                comment = false;
            }
            continue;
        }
        if quoted {
            word.push(c);
            if c == '"' {
                quoted = false;
            }
            continue;
        }
        match c {
            '#' => comment = true,
            '"' => {
                word.push(c);
                quoted = true;
            }
            ';' => {
                if !word.is_empty() {
                    words.push(std::mem::take(&mut word));
                }
                words.push(";".to_string());
            }
            c if c.is_whitespace() => {
                if !word.is_empty() {
                    words.push(std::mem::take(&mut word));
                }
            }
            c => word.push(c),
        }
    }
    if !word.is_empty() {
        words.push(word);
    }
    words
}

/// Statements up to `END name`, each without its `;`.
fn statements(
    words: &[String],
    at: &mut usize,
    name: &str,
    source: &str,
) -> Result<Vec<Vec<String>>, String> {
    let mut list = Vec::new();
    loop {
        if *at >= words.len() {
            return Err(format!("{source}: no END {name}"));
        }
        if words[*at] == "END" && words.get(*at + 1).map(String::as_str) == Some(name) {
            *at += 2;
            return Ok(list);
        }
        let mut statement = Vec::new();
        while *at < words.len() && words[*at] != ";" {
            statement.push(words[*at].clone());
            *at += 1;
        }
        if *at >= words.len() {
            return Err(format!("{source}: no END {name}"));
        }
        *at += 1;
        list.push(statement);
    }
}

/// Skip a block that ends at `END name`, whatever it holds.
fn skip_block(words: &[String], at: &mut usize, name: &str, source: &str) -> Result<(), String> {
    while *at + 1 < words.len() {
        if words[*at] == "END" && words[*at + 1] == name {
            *at += 2;
            return Ok(());
        }
        *at += 1;
    }
    Err(format!("{source}: no END {name}"))
}

fn read_units(statements: &[Vec<String>], source: &str) -> Result<(), String> {
    let mut capacitance = false;
    let mut resistance = false;
    let mut database = false;
    for statement in statements {
        let words: Vec<&str> = statement.iter().map(String::as_str).collect();
        let (wanted, seen) = match words.first() {
            Some(&"CAPACITANCE") => ("PICOFARADS", &mut capacitance),
            Some(&"RESISTANCE") => ("OHMS", &mut resistance),
            Some(&"DATABASE") => ("MICRONS", &mut database),
            _ => continue,
        };
        let good = words.len() == 3 && words[1] == wanted && words[2].parse::<f64>().is_ok();
        if !good {
            return Err(format!(
                "{source}: UNITS {} is refused: only {} {wanted} is read",
                words.join(" "),
                words[0]
            ));
        }
        *seen = true;
    }
    if !capacitance {
        return Err(format!("{source}: UNITS gives no CAPACITANCE PICOFARADS"));
    }
    if !resistance {
        return Err(format!("{source}: UNITS gives no RESISTANCE OHMS"));
    }
    Ok(())
}

fn read_layer(statements: &[Vec<String>]) -> LayerText {
    let mut layer = LayerText::default();
    for statement in statements {
        let words: Vec<&str> = statement.iter().map(String::as_str).collect();
        match words.as_slice() {
            ["TYPE", kind] => layer.kind = Some(kind.to_string()),
            ["WIDTH", width] => layer.width = Some(width.to_string()),
            ["RESISTANCE", "RPERSQ", value] => layer.rpersq = Some(value.to_string()),
            ["RESISTANCE", value] => layer.cut_resistance = Some(value.to_string()),
            ["CAPACITANCE", "CPERSQDIST", value] => layer.cpersqdist = Some(value.to_string()),
            ["EDGECAPACITANCE", value] => layer.edge = Some(value.to_string()),
            _ => {}
        }
    }
    layer
}

impl Lef {
    pub fn parse(text: &str, source: &str) -> Result<Lef, String> {
        let words = words(text);
        let mut layers = HashMap::new();
        let mut units = false;
        let mut at = 0;
        while at < words.len() {
            let word = words[at].as_str();
            at += 1;
            match word {
                "UNITS" => {
                    read_units(&statements(&words, &mut at, "UNITS", source)?, source)?;
                    units = true;
                }
                "LAYER" => {
                    let name = words
                        .get(at)
                        .ok_or_else(|| format!("{source}: LAYER without a name"))?
                        .clone();
                    at += 1;
                    let list = statements(&words, &mut at, &name, source)?;
                    layers.insert(name, read_layer(&list));
                }
                "PROPERTYDEFINITIONS" | "SPACING" => skip_block(&words, &mut at, word, source)?,
                "VIA" | "VIARULE" | "SITE" | "MACRO" | "NONDEFAULTRULE" => {
                    let name = words
                        .get(at)
                        .ok_or_else(|| format!("{source}: {word} without a name"))?
                        .clone();
                    at += 1;
                    skip_block(&words, &mut at, &name, source)?;
                }
                "BEGINEXT" => skip_block(&words, &mut at, "ENDEXT", source)?,
                "END" => {
                    // Step over the end of a block that is not read, such as IRDROP
                    if words.get(at).map(String::as_str) == Some("LIBRARY") {
                        break;
                    }
                    at += 1;
                }
                _ => {
                    while at < words.len() && words[at] != ";" {
                        at += 1;
                    }
                    at += 1;
                }
            }
        }
        if !units {
            return Err(format!("{source}: no UNITS block"));
        }
        Ok(Lef {
            source: source.to_string(),
            layers,
        })
    }

    fn layer(&self, name: &str, kind: &str) -> Result<&LayerText, String> {
        let layer = self
            .layers
            .get(name)
            .ok_or_else(|| format!("{}: no LAYER {name}", self.source))?;
        match layer.kind.as_deref() {
            Some(found) if found == kind => Ok(layer),
            Some(found) => Err(format!(
                "{}: LAYER {name} is TYPE {found}, not {kind}",
                self.source
            )),
            None => Err(format!("{}: LAYER {name} has no TYPE", self.source)),
        }
    }

    fn value(&self, layer: &str, attribute: &str, text: &Option<String>) -> Result<f64, String> {
        let text = text
            .as_deref()
            .ok_or_else(|| format!("{}: LAYER {layer} has no {attribute}", self.source))?;
        match text.parse::<f64>() {
            Ok(value) if value.is_finite() && value > 0.0 => Ok(value),
            _ => Err(format!(
                "{}: LAYER {layer} {attribute} '{text}' is not a positive number",
                self.source
            )),
        }
    }

    pub fn routing(&self, name: &str) -> Result<Routing, String> {
        let layer = self.layer(name, "ROUTING")?;
        Ok(Routing {
            name: name.to_string(),
            width: self.value(name, "WIDTH", &layer.width)?,
            rpersq: self.value(name, "RESISTANCE RPERSQ", &layer.rpersq)?,
            cpersqdist: self.value(name, "CAPACITANCE CPERSQDIST", &layer.cpersqdist)?,
            edge: self.value(name, "EDGECAPACITANCE", &layer.edge)?,
        })
    }

    pub fn cut(&self, name: &str) -> Result<Cut, String> {
        let layer = self.layer(name, "CUT")?;
        Ok(Cut {
            name: name.to_string(),
            ohms: self.value(name, "RESISTANCE", &layer.cut_resistance)?,
        })
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::Kit;

    const SMALL: &str = r#"
VERSION 5.7 ;
UNITS
  TIME NANOSECONDS 1 ;
  CAPACITANCE PICOFARADS 1 ;
  RESISTANCE OHMS 1 ;
  DATABASE MICRONS 1000 ;
END UNITS
PROPERTYDEFINITIONS
  LAYER LEF58_TYPE STRING ;
END PROPERTYDEFINITIONS
LAYER nwell
  TYPE MASTERSLICE ;
  PROPERTY LEF58_TYPE "TYPE NWELL ;" ;
END nwell
LAYER met1
  TYPE ROUTING ;
  SPACINGTABLE
     PARALLELRUNLENGTH 0
     WIDTH 0 0.5
     WIDTH 3 0.28 ;
  WIDTH 0.14 ;   # one number
  EDGECAPACITANCE 40.567E-6 ;
  CAPACITANCE CPERSQDIST 25.7784E-6 ;
  RESISTANCE RPERSQ 0.125 ;
END met1
LAYER via
  TYPE CUT ;
  WIDTH 0.15 ;
  RESISTANCE 4.50 ;
END via
NOISETABLE 1 ;
  EDGERATE 0.1 ;
END NOISETABLE
VIA nokit DEFAULT
  LAYER met1 ;
  RECT -0.1 -0.1 0.1 0.1 ;
END nokit
END LIBRARY
"#;

    #[test]
    fn kit_met1_segment_by_hand() {
        let kit = Kit::from_env().expect("kit");
        let technology = Technology::read(&kit.tech_lef()).expect("technology LEF");
        let met1 = technology.routing_layer("met1").unwrap();
        eprintln!("met1 from the kit: {met1:?}");
        assert_eq!(met1.width, 0.14);

        // R = RPERSQ x L / W, C = L x (W x CPERSQDIST + 2 x EDGECAPACITANCE)
        let ohms = 0.125 * 10.0 / 0.14;
        let picofarads = 10.0 * (0.14 * 25.7784e-6 + 2.0 * 40.567e-6);
        assert!((met1.ohms(10.0, 0.14) - ohms).abs() < 1e-12);
        assert!((met1.femtofarads(10.0, 0.14) - picofarads * 1e3).abs() < 1e-12);
        assert!((ohms - 8.928571428571).abs() < 1e-9);
        assert!((picofarads * 1e3 - 0.84742976).abs() < 1e-12);

        // Cut resistances
        assert_eq!(technology.cut_layer("mcon").unwrap().ohms, 9.3);
        assert_eq!(technology.cut_layer("via").unwrap().ohms, 4.5);
        assert_eq!(technology.cut_layer("via2").unwrap().ohms, 3.41);
    }

    #[test]
    fn small_lef_reads_width_outside_spacing_table() {
        let lef = Lef::parse(SMALL, "small").unwrap();
        let met1 = lef.routing("met1").unwrap();
        assert_eq!(met1.width, 0.14);
        assert_eq!(met1.rpersq, 0.125);
        assert_eq!(met1.cpersqdist, 25.7784e-6);
        assert_eq!(met1.edge, 40.567e-6);
        assert_eq!(lef.cut("via").unwrap().ohms, 4.5);
        assert!(lef.routing("nokit").unwrap_err().contains("no LAYER nokit"));
        assert!(lef.routing("via").unwrap_err().contains("TYPE CUT"));
    }

    #[test]
    fn garbled_number_names_layer_and_attribute() {
        let text = SMALL.replace("RESISTANCE RPERSQ 0.125", "RESISTANCE RPERSQ 0.1x25");
        let error = Lef::parse(&text, "small")
            .unwrap()
            .routing("met1")
            .unwrap_err();
        eprintln!("{error}");
        assert!(error.contains("LAYER met1") && error.contains("RESISTANCE RPERSQ"));
        assert!(error.contains("0.1x25"));

        let text = SMALL.replace("RESISTANCE 4.50", "RESISTANCE -4.50");
        let error = Lef::parse(&text, "small").unwrap().cut("via").unwrap_err();
        assert!(error.contains("LAYER via") && error.contains("RESISTANCE"));
    }

    #[test]
    fn missing_statement_names_layer_and_attribute() {
        let text = SMALL.replace("RESISTANCE RPERSQ 0.125 ;", "");
        let error = Lef::parse(&text, "small")
            .unwrap()
            .routing("met1")
            .unwrap_err();
        eprintln!("{error}");
        assert!(error.contains("LAYER met1 has no RESISTANCE RPERSQ"));

        // The SPACINGTABLE rows are no WIDTH statement
        let text = SMALL.replace("WIDTH 0.14 ;", "");
        let error = Lef::parse(&text, "small")
            .unwrap()
            .routing("met1")
            .unwrap_err();
        assert!(error.contains("LAYER met1 has no WIDTH"), "{error}");

        let text = SMALL.replace("EDGECAPACITANCE 40.567E-6 ;", "");
        let error = Lef::parse(&text, "small")
            .unwrap()
            .routing("met1")
            .unwrap_err();
        assert!(
            error.contains("LAYER met1 has no EDGECAPACITANCE"),
            "{error}"
        );
    }

    #[test]
    fn other_units_fail() {
        let text = SMALL.replace("RESISTANCE OHMS 1", "RESISTANCE KOHMS 1");
        let error = Lef::parse(&text, "small").unwrap_err();
        eprintln!("{error}");
        assert!(error.contains("UNITS RESISTANCE KOHMS"));

        let text = SMALL.replace("CAPACITANCE PICOFARADS 1", "CAPACITANCE NANOFARADS 1");
        let error = Lef::parse(&text, "small").unwrap_err();
        assert!(error.contains("UNITS CAPACITANCE NANOFARADS"));

        let text = SMALL.replace("RESISTANCE OHMS 1 ;", "");
        let error = Lef::parse(&text, "small").unwrap_err();
        assert!(error.contains("no RESISTANCE OHMS"));
    }

    #[test]
    fn unterminated_layer_fails() {
        let text = SMALL.replace("END met1", "");
        assert!(Lef::parse(&text, "small")
            .unwrap_err()
            .contains("no END met1"));
    }
}
