// Committed libraries against the kit header and the corners

use std::path::PathBuf;

use olva::char::config;
use olva::kit::Kit;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// The value of a simple `name : value;` attribute of the library group.
fn attribute(text: &str, name: &str) -> String {
    let head = &text[..text.find("cell (").unwrap_or(text.len())];
    let line = head
        .lines()
        .find(|line| line.trim_start().starts_with(&format!("{name} :")))
        .unwrap_or_else(|| panic!("{name} is missing"));
    line.split_once(':')
        .unwrap()
        .1
        .trim()
        .trim_end_matches(';')
        .trim()
        .trim_matches('"')
        .to_string()
}

#[test]
fn committed_1v8_libraries_match_kit_header_and_corner() {
    committed_libraries_match_kit_header_and_corner("signoff/olva_1v8.toml");
}

#[test]
fn committed_5v0_libraries_match_kit_header_and_corner() {
    committed_libraries_match_kit_header_and_corner("signoff/olva_5v0.toml");
}

fn committed_libraries_match_kit_header_and_corner(config: &str) {
    let kit = Kit::from_env().expect("kit");
    let header = kit.header().expect("kit header");
    let library = config::load(&root().join(config), &root(), &kit).expect("library");
    let pending = std::fs::read_to_string(root().join("signoff/pending")).expect("signoff/pending");
    let omitted = olva::pending::left_out(&pending, &library.name);
    for corner in &library.corners {
        if omitted.contains(&corner.name) {
            eprintln!("{} is left out by signoff/pending", corner.name);
            continue;
        }
        let path = root().join(format!("lib/{}__{}.lib", library.name, corner.name));
        eprintln!("reading {}", path.display());
        let text = std::fs::read_to_string(&path).expect("committed library");

        // Thresholds, derate and units as in the kit header
        for (name, kit_value) in header.thresholds() {
            let written: f64 = attribute(&text, name).parse().unwrap();
            assert_eq!(written, kit_value, "{}: {name}", corner.name);
        }
        for (name, kit_value) in header.units() {
            assert_eq!(attribute(&text, name), kit_value, "{}: {name}", corner.name);
        }

        // Nominal point and supplies from the corner
        assert_eq!(
            attribute(&text, "nom_voltage").parse::<f64>().unwrap(),
            corner.vdd,
            "{}",
            corner.name
        );
        assert_eq!(
            attribute(&text, "nom_temperature").parse::<f64>().unwrap(),
            corner.temp,
            "{}",
            corner.name
        );
        assert_eq!(
            attribute(&text, "default_operating_conditions"),
            corner.name
        );
        assert!(text.contains(&format!(
            "voltage_map (\"VPWR\", {});",
            olva::liberty::number(corner.vdd)
        )));

        // Every configured cell is present unless signoff/pending leaves it out
        for cell in &library.cells {
            if omitted.contains(&format!("{}/{}", cell.name, corner.name)) {
                assert!(
                    !text.contains(&format!("cell (\"{}\")", cell.name)),
                    "{}: {} is listed as left out",
                    corner.name,
                    cell.name
                );
                continue;
            }
            assert!(
                text.contains(&format!("cell (\"{}\")", cell.name)),
                "{}: {} missing",
                corner.name,
                cell.name
            );
        }
    }
}
