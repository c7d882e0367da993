// sky130 kit data

use std::path::{Path, PathBuf};

use crate::liberty::read;

/// Units, thresholds and derate of the kit's standard-cell library.
#[derive(Clone, Debug, PartialEq)]
pub struct Header {
    pub source: String,
    pub time_unit: String,
    pub voltage_unit: String,
    pub current_unit: String,
    pub pulling_resistance_unit: String,
    pub leakage_power_unit: String,
    pub capacitive_load_unit: (f64, String),
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
}

impl Header {
    /// Seconds in one time unit.
    pub fn time_scale(&self) -> Result<f64, String> {
        unit_scale(&self.time_unit, "s")
    }

    /// Farads in one capacitance unit.
    pub fn capacitance_scale(&self) -> Result<f64, String> {
        let (count, unit) = &self.capacitive_load_unit;
        Ok(count * unit_scale(&format!("1{unit}"), "f")?)
    }

    /// Watts in one leakage power unit.
    pub fn leakage_scale(&self) -> Result<f64, String> {
        unit_scale(&self.leakage_power_unit, "w")
    }

    /// Volts in one voltage unit.
    pub fn voltage_scale(&self) -> Result<f64, String> {
        unit_scale(&self.voltage_unit, "v")
    }

    /// Joules in one internal energy unit, which Liberty derives from capacitance and voltage.
    pub fn energy_scale(&self) -> Result<f64, String> {
        Ok(self.capacitance_scale()? * self.voltage_scale()?.powi(2))
    }

    /// Threshold and derate attributes by their Liberty names.
    pub fn thresholds(&self) -> [(&'static str, f64); 9] {
        [
            ("input_threshold_pct_rise", self.input_threshold_pct_rise),
            ("input_threshold_pct_fall", self.input_threshold_pct_fall),
            ("output_threshold_pct_rise", self.output_threshold_pct_rise),
            ("output_threshold_pct_fall", self.output_threshold_pct_fall),
            (
                "slew_lower_threshold_pct_rise",
                self.slew_lower_threshold_pct_rise,
            ),
            (
                "slew_lower_threshold_pct_fall",
                self.slew_lower_threshold_pct_fall,
            ),
            (
                "slew_upper_threshold_pct_rise",
                self.slew_upper_threshold_pct_rise,
            ),
            (
                "slew_upper_threshold_pct_fall",
                self.slew_upper_threshold_pct_fall,
            ),
            ("slew_derate_from_library", self.slew_derate_from_library),
        ]
    }

    /// Unit attributes by their Liberty names.
    pub fn units(&self) -> [(&'static str, &str); 5] {
        [
            ("time_unit", &self.time_unit),
            ("voltage_unit", &self.voltage_unit),
            ("current_unit", &self.current_unit),
            ("pulling_resistance_unit", &self.pulling_resistance_unit),
            ("leakage_power_unit", &self.leakage_power_unit),
        ]
    }

    /// Full 0 to 100% time of a straight ramp whose table slew is `slew`.
    pub fn ramp_time(&self, slew: f64, rising: bool) -> f64 {
        let span = if rising {
            self.slew_upper_threshold_pct_rise - self.slew_lower_threshold_pct_rise
        } else {
            self.slew_upper_threshold_pct_fall - self.slew_lower_threshold_pct_fall
        };
        slew * self.slew_derate_from_library * 100.0 / span
    }
}

/// Scale of a unit string such as "1ns", "1pf", "1nW" or "1kohm" against its base unit.
pub fn unit_scale(text: &str, base: &str) -> Result<f64, String> {
    let lower = text.trim().to_ascii_lowercase();
    let digits: String = lower
        .chars()
        .take_while(|c| c.is_ascii_digit() || *c == '.')
        .collect();
    let count: f64 = digits
        .parse()
        .map_err(|_| format!("unit '{text}' has no leading number"))?;
    let rest = &lower[digits.len()..];
    let base = base.to_ascii_lowercase();
    let prefix = rest
        .strip_suffix(&base)
        .ok_or_else(|| format!("unit '{text}' is not a unit of {base}"))?;
    let factor = match prefix {
        "" => 1.0,
        "k" => 1e3,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        "a" => 1e-18,
        _ => return Err(format!("unit '{text}' has an unknown prefix '{prefix}'")),
    };
    Ok(count * factor)
}

/// Read the header from the library group's own attributes, those ahead of its first cell.
pub fn parse_header(text: &str, source: &str) -> Result<Header, String> {
    let library = read::parse_head(text, source)?;
    read::header(&library, source)
}

/// The kit's installation, found through $PDK_ROOT.
#[derive(Clone, Debug)]
pub struct Kit {
    pub root: PathBuf,
}

impl Kit {
    /// The kit under $PDK_ROOT; each file is looked for when it is read.
    pub fn from_env() -> Result<Kit, String> {
        let root = std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set".to_string())?;
        let kit = Kit {
            root: PathBuf::from(&root).join("sky130A"),
        };
        if !kit.root.is_dir() {
            return Err(format!("PDK_ROOT is {root}, which holds no sky130A folder"));
        }
        Ok(kit)
    }

    /// The kit with every file that characterisation reads.
    pub fn for_characterisation() -> Result<Kit, String> {
        let kit = Kit::from_env()?;
        for path in [
            kit.models(),
            kit.cell_spice(),
            kit.header_liberty(),
            kit.cell_lef(),
            kit.tech_lef(),
        ] {
            if !path.is_file() {
                return Err(format!("kit file {} is missing", path.display()));
            }
        }
        Ok(kit)
    }

    pub fn models(&self) -> PathBuf {
        self.root.join("libs.tech/combined/sky130.lib.spice")
    }

    pub fn cell_spice(&self) -> PathBuf {
        self.root
            .join("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    }

    pub fn header_liberty(&self) -> PathBuf {
        self.root
            .join("libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
    }

    /// The nominal technology LEF, source of every wire's R and C.
    pub fn tech_lef(&self) -> PathBuf {
        self.root
            .join("libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")
    }

    pub fn cell_lef(&self) -> PathBuf {
        self.root
            .join("libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef")
    }

    /// Units, thresholds and slew derate from the header of the kit's tt_025C_1v80 Liberty.
    pub fn header(&self) -> Result<Header, String> {
        let path = self.header_liberty();
        let text = std::fs::read_to_string(&path).map_err(|e| {
            format!(
                "{}: {e}; the header of this Liberty gives the thresholds, slew derate and units",
                path.display()
            )
        })?;
        parse_header(&text, "sky130_fd_sc_hd tt_025C_1v80 Liberty")
    }

    /// Whether a cell belongs to the kit's standard-cell library.
    pub fn is_kit_cell(name: &str) -> bool {
        name.starts_with("sky130_fd_sc_hd__")
    }

    /// Area from the SIZE statement of the cell's MACRO in the kit LEF.
    pub fn cell_area(&self, cell: &str) -> Result<f64, String> {
        let path = self.cell_lef();
        let text =
            std::fs::read_to_string(&path).map_err(|e| format!("{}: {e}", path.display()))?;
        lef_area(&text, cell).ok_or_else(|| format!("{}: no SIZE for MACRO {cell}", path.display()))
    }
}

/// Width times height of one MACRO's SIZE statement.
pub fn lef_area(text: &str, cell: &str) -> Option<f64> {
    let start = text.find(&format!("MACRO {cell}\n"))?;
    let body = &text[start..];
    let end = body.find(&format!("END {cell}")).unwrap_or(body.len());
    for line in body[..end].lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() >= 4 && words[0] == "SIZE" && words[2] == "BY" {
            let width: f64 = words[1].parse().ok()?;
            let height: f64 = words[3].trim_end_matches(';').parse().ok()?;
            return Some(width * height);
        }
    }
    None
}

/// Port names of a subcircuit, in order, from its `.subckt` line.
pub fn subckt_ports(text: &str, cell: &str) -> Option<Vec<String>> {
    let mut lines = text.lines().peekable();
    while let Some(line) = lines.next() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == cell {
            let mut ports: Vec<String> = words[2..].iter().map(|w| w.to_string()).collect();
            while let Some(next) = lines.peek() {
                match next.trim_start().strip_prefix('+') {
                    Some(rest) => {
                        ports.extend(rest.split_whitespace().map(|w| w.to_string()));
                        lines.next();
                    }
                    None => break,
                }
            }
            ports.retain(|p| !p.contains('='));
            return Some(ports);
        }
    }
    None
}

/// Element lines of a subcircuit's body (devices and subcircuit instances), without
/// comments, continuations and dot lines.
pub fn subckt_devices(text: &str, cell: &str) -> Option<usize> {
    let mut lines = text.lines();
    for line in lines.by_ref() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == cell {
            let mut devices = 0;
            for line in lines.by_ref() {
                let line = line.trim_start();
                if line.to_ascii_lowercase().starts_with(".ends") {
                    return Some(devices);
                }
                if line.starts_with(|c: char| c.is_ascii_alphabetic()) {
                    devices += 1;
                }
            }
            return None;
        }
    }
    None
}

/// Element lines of `cell` in the netlist file at `path`.
pub fn netlist_devices(path: &Path, cell: &str) -> Result<usize, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    match subckt_devices(&text, cell) {
        Some(0) => Err(format!("{}: .subckt {cell} has no device", path.display())),
        Some(devices) => Ok(devices),
        None => Err(format!(
            "{}: no .subckt {cell} closed by .ends",
            path.display()
        )),
    }
}

/// Ports of `cell` in the netlist file at `path`.
pub fn netlist_ports(path: &Path, cell: &str) -> Result<Vec<String>, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    subckt_ports(&text, cell).ok_or_else(|| format!("{}: no .subckt {cell}", path.display()))
}

/// A kit-like header for unit tests.
#[cfg(test)]
pub(crate) const SAMPLE_HEADER: &str = r#"library ("nokit_tt") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall :  80.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;
    cell ("nokit_inv") {
        slew_derate_from_library : 0.5;
    }
"#;

#[cfg(test)]
mod tests {
    use super::*;

    const HEADER: &str = SAMPLE_HEADER;

    #[test]
    fn header_reads_units_and_thresholds() {
        let header = parse_header(HEADER, "test").unwrap();
        assert_eq!(header.time_unit, "1ns");
        assert_eq!(header.capacitive_load_unit, (1.0, "pf".to_string()));
        assert_eq!(header.slew_lower_threshold_pct_rise, 20.0);
        assert_eq!(header.slew_upper_threshold_pct_fall, 80.0);
        assert_eq!(header.slew_derate_from_library, 1.0);
        assert_eq!(header.time_scale().unwrap(), 1e-9);
        assert!((header.capacitance_scale().unwrap() - 1e-12).abs() < 1e-24);
        assert_eq!(header.leakage_scale().unwrap(), 1e-9);
    }

    #[test]
    fn missing_threshold_fails() {
        for name in [
            "slew_upper_threshold_pct_rise",
            "input_threshold_pct_fall",
            "slew_derate_from_library",
            "time_unit",
        ] {
            let text: String = HEADER
                .lines()
                .filter(|line| !line.trim_start().starts_with(name))
                .map(|line| format!("{line}\n"))
                .collect();
            let error = parse_header(&text, "test").unwrap_err();
            assert!(error.contains(name), "{error}");
        }
    }

    #[test]
    fn garbled_threshold_fails() {
        let text = HEADER.replace(
            "output_threshold_pct_rise : 50.000000000",
            "output_threshold_pct_rise : fifty",
        );
        assert!(parse_header(&text, "test")
            .unwrap_err()
            .contains("output_threshold_pct_rise"));
        let text = HEADER.replace(
            "slew_upper_threshold_pct_rise :  80.00000000",
            "slew_upper_threshold_pct_rise : 10",
        );
        assert!(parse_header(&text, "test").unwrap_err().contains("rise"));
    }

    /// The sample header with its library-level statement `name` rewritten.
    fn replaced(name: &str, statement: &str) -> String {
        let prefix = format!("    {name}");
        HEADER
            .lines()
            .map(|line| match line.starts_with(&prefix) {
                true => format!("    {statement}\n"),
                false => format!("{line}\n"),
            })
            .collect()
    }

    #[test]
    fn limits_of_thresholds_and_derate() {
        let read = |name: &str, value: &str| {
            parse_header(&replaced(name, &format!("{name} : {value};")), "test")
        };

        // Check an upper slew threshold at and just under 100%
        for edge in ["rise", "fall"] {
            let upper = format!("slew_upper_threshold_pct_{edge}");
            eprintln!("{upper} at 100 and 99.99");
            let error = read(&upper, "100").unwrap_err();
            assert!(
                error.contains(&format!("slew thresholds of {edge}")),
                "{error}"
            );
            assert!(read(&upper, "99.99").is_ok());
        }

        // Check lower and upper in both orders, and equal
        for edge in ["rise", "fall"] {
            let lower = format!("slew_lower_threshold_pct_{edge}");
            let upper = format!("slew_upper_threshold_pct_{edge}");
            eprintln!("{lower} against {upper}");
            let text = replaced(&lower, &format!("{lower} : 30;"));
            let swapped =
                text.replace(&format!("{upper} :  80.00000000"), &format!("{upper} : 20"));
            let error = parse_header(&swapped, "test").unwrap_err();
            assert!(
                error.contains(&format!("of {edge} are 30% and 20%")),
                "{error}"
            );
            let ordered =
                text.replace(&format!("{upper} :  80.00000000"), &format!("{upper} : 40"));
            assert!(parse_header(&ordered, "test").is_ok());
            let error = read(&lower, "80").unwrap_err();
            assert!(
                error.contains(&format!("of {edge} are 80% and 80%")),
                "{error}"
            );
            assert!(read(&lower, "79.99").is_ok());
        }

        // Refuse a derate of zero, below zero or without bound, and take a small one
        for value in ["0", "-1", "inf", "NaN"] {
            let error = read("slew_derate_from_library", value).unwrap_err();
            assert!(
                error.contains("slew_derate_from_library must be positive"),
                "{value}: {error}"
            );
        }
        let header = read("slew_derate_from_library", "1e-9").unwrap();
        assert_eq!(header.slew_derate_from_library, 1e-9);
        let error = read("input_threshold_pct_rise", "fifty").unwrap_err();
        assert!(
            error.contains("input_threshold_pct_rise is not a number: 'fifty'"),
            "{error}"
        );
        let error = parse_header(
            &replaced("time_unit", "time_unit (\"1ns\", \"1ps\");"),
            "test",
        )
        .unwrap_err();
        assert!(error.contains("garbled time_unit"), "{error}");
    }

    #[test]
    fn garbled_capacitive_load_unit_fails() {
        for statement in [
            "capacitive_load_unit (1.0);",
            "capacitive_load_unit (1.0, \"pf\", 2);",
            "capacitive_load_unit (lots, \"pf\");",
            "capacitive_load_unit (1.0, \"\");",
            "capacitive_load_unit : \"1pf\";",
        ] {
            let error =
                parse_header(&replaced("capacitive_load_unit", statement), "test").unwrap_err();
            eprintln!("{statement} gives {error}");
            assert!(error.contains("capacitive_load_unit"), "{error}");
        }
        let error = parse_header(
            &replaced("capacitive_load_unit", "capacitive_load_unit (0, pf);"),
            "test",
        )
        .unwrap_err();
        assert!(
            error.contains("capacitive_load_unit must be positive"),
            "{error}"
        );
        let error = parse_header(
            &replaced("capacitive_load_unit", "capacitive_load_unit (1, nokit);"),
            "test",
        )
        .unwrap_err();
        assert!(error.contains("'1nokit'"), "{error}");

        // Take a femtofarad unit
        let header = parse_header(
            &replaced("capacitive_load_unit", "capacitive_load_unit (1, ff);"),
            "test",
        )
        .unwrap();
        assert!((header.capacitance_scale().unwrap() - 1e-15).abs() < 1e-27);
    }

    #[test]
    fn attributes_inside_groups_are_not_the_header() {
        // Keep the derate only in the cell, which sets its own 0.5
        let text = HEADER.replace("    slew_derate_from_library : 1.0000000000;\n", "");
        assert!(text.contains("slew_derate_from_library : 0.5;"));
        let error = parse_header(&text, "test").unwrap_err();
        assert!(
            error.contains("the kit header lacks slew_derate_from_library"),
            "{error}"
        );

        // Close the library so the whole reader sees the cell's derate too
        let closed = format!("{text}}}\n");
        let library = read::parse(&closed, "test").unwrap();
        let cell = library.subgroups("cell").next().unwrap();
        assert_eq!(cell.attribute("slew_derate_from_library").unwrap(), ["0.5"]);
        let error = parse_header(&closed, "test").unwrap_err();
        assert!(error.contains("lacks slew_derate_from_library"), "{error}");

        // Move time_unit into a group ahead of the cells
        let text = HEADER.replace(
            "    time_unit : \"1ns\";\n",
            "    operating_conditions (\"nokit\") {\n        time_unit : \"1ns\";\n    }\n",
        );
        let error = parse_header(&text, "test").unwrap_err();
        assert!(error.contains("the kit header lacks time_unit"), "{error}");
    }

    #[test]
    fn garbled_header_fails_with_the_line() {
        // Close the library early, so the next statement is stray
        let text = HEADER.replace(
            "    time_unit : \"1ns\";\n",
            "    time_unit : \"1ns\";\n}\n",
        );
        let line = text
            .lines()
            .position(|line| line.contains("voltage_unit"))
            .unwrap()
            + 1;
        let error = parse_header(&text, "test").unwrap_err();
        assert_eq!(error, format!("test:{line}: Liberty syntax error"));

        // Leave a group open, so the reader runs out of text
        let text = HEADER.replace(
            "    nom_voltage : 1.8000000000;\n",
            "    operating_conditions (\"nokit\") {\n",
        );
        let line = text.matches('\n').count() + 1;
        let error = parse_header(&text, "test").unwrap_err();
        assert_eq!(error, format!("test:{line}: Liberty syntax error"));

        // Refuse a file that is not Liberty, and a group that is not a library
        let lef = "MACRO nokit_inv\n  SIZE 1.38 BY 2.72 ;\nEND nokit_inv\n";
        let error = parse_header(lef, "nokit.lef").unwrap_err();
        assert_eq!(error, "nokit.lef:1: Liberty syntax error");
        assert!(parse_header("", "test").unwrap_err().starts_with("test:1:"));
        let error = parse_header("cell (nokit_inv) { }", "test").unwrap_err();
        assert!(error.contains("a cell group, not a library"), "{error}");
    }

    #[test]
    fn kit_header_matches_the_committed_library() {
        let kit = Kit::from_env().expect("kit");
        let header = kit.header().expect("kit header");
        eprintln!("kit header: {header:?}");

        // Compare with the header written into the committed library
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("lib/olva_1v8__tt_025C_1v80.lib");
        let text = std::fs::read_to_string(&path).unwrap();
        let committed = parse_header(&text, "committed").unwrap();
        assert_eq!(header.thresholds(), committed.thresholds());
        assert_eq!(header.units(), committed.units());
        assert_eq!(header.capacitive_load_unit, committed.capacitive_load_unit);

        // Check the 20/50/80 thresholds and unit derate
        for (name, value) in header.thresholds() {
            let expected = match name {
                "slew_derate_from_library" => 1.0,
                _ if name.starts_with("slew_lower") => 20.0,
                _ if name.starts_with("slew_upper") => 80.0,
                _ => 50.0,
            };
            assert_eq!(value, expected, "{name}");
        }
    }

    #[test]
    fn ramp_time_follows_thresholds_and_derate() {
        let mut header = parse_header(HEADER, "test").unwrap();
        assert!((header.ramp_time(0.06, true) - 0.1).abs() < 1e-15);
        header.slew_derate_from_library = 0.6;
        assert!((header.ramp_time(0.1, false) - 0.1).abs() < 1e-15);
    }

    #[test]
    fn unit_scales() {
        assert_eq!(unit_scale("1ps", "s").unwrap(), 1e-12);
        assert_eq!(unit_scale("1kohm", "ohm").unwrap(), 1e3);
        assert!(unit_scale("1nokit", "s").is_err());
        assert!(unit_scale("ns", "s").is_err());
    }

    #[test]
    fn subckt_ports_follow_continuations() {
        let text =
            ".subckt nokit_inv A VGND\n+ VNB VPB VPWR Y\nX0 Y A VGND VNB n w=1 l=0.15\n.ends\n";
        assert_eq!(
            subckt_ports(text, "nokit_inv").unwrap(),
            ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
        );
        assert!(subckt_ports(text, "nokit_buf").is_none());
    }

    #[test]
    fn subckt_devices_count_element_lines() {
        let text = ".subckt nokit_inv A Y\n* pull-down\nX0 Y A 0 0 n w=1\n+ l=0.15\nX1 Y A 1 1 p\n.param w=1\n.ends\n.subckt nokit_buf A Y\n.ends\n";
        assert_eq!(subckt_devices(text, "nokit_inv"), Some(2));
        assert_eq!(subckt_devices(text, "nokit_buf"), Some(0));
        assert_eq!(subckt_devices(text, "nokit_nand"), None);
        // A subcircuit that is never closed is refused
        assert_eq!(
            subckt_devices(".subckt nokit_inv A Y\nX0 Y A 0 0 n\n", "nokit_inv"),
            None
        );
    }

    #[test]
    fn lef_area_from_size() {
        let text =
            "MACRO nokit_inv\n  CLASS CORE ;\n  SIZE 1.380000 BY 2.720000 ;\nEND nokit_inv\n";
        assert!((lef_area(text, "nokit_inv").unwrap() - 3.7536).abs() < 1e-12);
        assert!(lef_area(text, "nokit_buf").is_none());
    }
}
