// Check of the cases against the technology LEF

use std::collections::{HashMap, HashSet};
use std::path::Path;

use serde::Deserialize;

use super::lef::{capacitance_cite, Technology};
use super::write::short;
use super::Checked;
use crate::net::Net;

/// Largest relative difference between a written value and the LEF's.
pub const TOLERANCE: f64 = 1e-6;

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Index {
    #[serde(default)]
    case: Vec<Entry>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Entry {
    name: String,
    family: String,
    spef: String,
    sidecar: String,
    nodes: usize,
    sinks: usize,
    mesh: bool,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Sidecar {
    case: String,
    family: String,
    net: String,
    resistors: Vec<ResistorEntry>,
    capacitors: Vec<CapacitorEntry>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct ResistorEntry {
    id: u64,
    layer: String,
    length_um: Option<f64>,
    width_um: Option<f64>,
    cuts: Option<u32>,
    cite: String,
    ohms: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct CapacitorEntry {
    id: u64,
    layer: String,
    length_um: f64,
    width_um: f64,
    cite: String,
    ff: f64,
}

/// What the LEF gives for one element: value, geometry for messages, and citation.
struct Expected {
    value: f64,
    geometry: String,
    cite: String,
}

fn read_toml<T: for<'de> Deserialize<'de>>(path: &Path) -> Result<T, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    toml::from_str(&text).map_err(|e| format!("{}: {}", path.display(), e.message()))
}

fn agrees(value: f64, reference: f64) -> bool {
    (value - reference).abs() <= TOLERANCE * reference.abs()
}

/// Check that a wire's width is at least the layer's LEF WIDTH.
fn wire_geometry(
    technology: &Technology,
    layer: &str,
    length: f64,
    width: f64,
) -> Result<String, String> {
    let routing = technology
        .routing_layer(layer)
        .ok_or_else(|| format!("{layer} is no routing layer of the generated nets"))?;
    let geometry = format!("{layer}, {length} um x {width} um");
    if !(length.is_finite() && length > 0.0) {
        return Err(format!("{geometry}: the length must be positive"));
    }
    if width.is_nan() || width < routing.width {
        return Err(format!(
            "{geometry}: the width is below the LEF WIDTH of {layer}, {} um",
            routing.width
        ));
    }
    Ok(geometry)
}

fn resistor_expected(technology: &Technology, entry: &ResistorEntry) -> Result<Expected, String> {
    let layer = entry.layer.as_str();
    if let Some(routing) = technology.routing_layer(layer) {
        let (Some(length), Some(width), None) = (entry.length_um, entry.width_um, entry.cuts)
        else {
            return Err(format!(
                "{layer}: a wire resistor needs length_um and width_um and no cuts"
            ));
        };
        return Ok(Expected {
            value: routing.ohms(length, width),
            geometry: wire_geometry(technology, layer, length, width)?,
            cite: routing.resistance_cite(),
        });
    }
    if let Some(cut) = technology.cut_layer(layer) {
        let (None, None, Some(cuts)) = (entry.length_um, entry.width_um, entry.cuts) else {
            return Err(format!(
                "{layer}: a via resistor needs cuts and no length_um or width_um"
            ));
        };
        if cuts == 0 {
            return Err(format!("{layer}: a via needs at least one cut"));
        }
        let plural = if cuts == 1 { "" } else { "s" };
        return Ok(Expected {
            value: cut.ohms / f64::from(cuts),
            geometry: format!("{layer}, {cuts} cut{plural}"),
            cite: cut.cite(),
        });
    }
    Err(format!("{layer} is no layer of the generated nets"))
}

fn capacitor_expected(technology: &Technology, entry: &CapacitorEntry) -> Result<Expected, String> {
    let layer = entry.layer.as_str();
    let routing = technology
        .routing_layer(layer)
        .ok_or_else(|| format!("{layer} is no routing layer of the generated nets"))?;
    Ok(Expected {
        value: routing.femtofarads(entry.length_um, entry.width_um),
        geometry: wire_geometry(technology, layer, entry.length_um, entry.width_um)?,
        cite: capacitance_cite(layer),
    })
}

/// Faults of one element whose sidecar entry was found.
fn compare(
    faults: &mut Vec<String>,
    element: &str,
    expected: &Expected,
    spef: f64,
    sidecar: f64,
    cite: &str,
    unit: &str,
) {
    let geometry = &expected.geometry;
    for (source, value) in [("SPEF", spef), ("sidecar", sidecar)] {
        if !agrees(value, expected.value) {
            faults.push(format!(
                "{element} ({geometry}): {source} has {} {unit}, the LEF gives {} {unit} ({})",
                short(value),
                short(expected.value),
                expected.cite
            ));
        }
    }
    if cite != expected.cite {
        faults.push(format!(
            "{element} ({geometry}): the sidecar cites \"{cite}\", the value is from ({})",
            expected.cite
        ));
    }
}

fn check_net(
    technology: &Technology,
    label: &str,
    net: &Net,
    sidecar: &Sidecar,
    faults: &mut Vec<String>,
) -> usize {
    let mut elements = 0;
    let prefix = format!("{label}: net {}", net.name);

    // Resistors
    let mut resistors: HashMap<String, &ResistorEntry> = HashMap::new();
    for entry in &sidecar.resistors {
        if resistors.insert(entry.id.to_string(), entry).is_some() {
            faults.push(format!(
                "{prefix}, resistor {}: two sidecar entries",
                entry.id
            ));
        }
    }
    let mut seen = HashSet::new();
    for resistor in &net.resistors {
        let element = format!("{prefix}, resistor {}", resistor.id);
        let (a, b) = (&net.nodes[resistor.a], &net.nodes[resistor.b]);
        let Some(entry) = resistors.get(&resistor.id) else {
            faults.push(format!(
                "{element} ({a} to {b}, {} ohm): no sidecar entry",
                short(resistor.ohms)
            ));
            continue;
        };
        if !seen.insert(resistor.id.clone()) {
            faults.push(format!("{element}: two SPEF resistors with this id"));
            continue;
        }
        match resistor_expected(technology, entry) {
            Ok(expected) => {
                compare(
                    faults,
                    &element,
                    &expected,
                    resistor.ohms,
                    entry.ohms,
                    &entry.cite,
                    "ohm",
                );
                elements += 1;
            }
            Err(reason) => faults.push(format!("{element}: {reason} ({})", entry.cite)),
        }
    }
    for entry in &sidecar.resistors {
        if !seen.contains(&entry.id.to_string()) {
            faults.push(format!(
                "{prefix}, resistor {} ({}): the sidecar entry is not in the SPEF ({})",
                entry.id, entry.layer, entry.cite
            ));
        }
    }

    // Capacitors
    let mut capacitors: HashMap<String, &CapacitorEntry> = HashMap::new();
    for entry in &sidecar.capacitors {
        if capacitors.insert(entry.id.to_string(), entry).is_some() {
            faults.push(format!(
                "{prefix}, capacitor {}: two sidecar entries",
                entry.id
            ));
        }
    }
    let mut seen = HashSet::new();
    for capacitor in &net.capacitors {
        let element = format!("{prefix}, capacitor {}", capacitor.id);
        let node = &net.nodes[capacitor.node];
        let femtofarads = capacitor.farads * 1e15;
        if let Some(other) = &capacitor.coupled_to {
            faults.push(format!(
                "{element} ({node} to {other}, {} fF): a coupling capacitor has no geometry",
                short(femtofarads)
            ));
            continue;
        }
        let Some(entry) = capacitors.get(&capacitor.id) else {
            faults.push(format!(
                "{element} ({node}, {} fF): no sidecar entry",
                short(femtofarads)
            ));
            continue;
        };
        if !seen.insert(capacitor.id.clone()) {
            faults.push(format!("{element}: two SPEF capacitors with this id"));
            continue;
        }
        match capacitor_expected(technology, entry) {
            Ok(expected) => {
                compare(
                    faults,
                    &element,
                    &expected,
                    femtofarads,
                    entry.ff,
                    &entry.cite,
                    "fF",
                );
                elements += 1;
            }
            Err(reason) => faults.push(format!("{element}: {reason} ({})", entry.cite)),
        }
    }
    for entry in &sidecar.capacitors {
        if !seen.contains(&entry.id.to_string()) {
            faults.push(format!(
                "{prefix}, capacitor {} ({}): the sidecar entry is not in the SPEF ({})",
                entry.id, entry.layer, entry.cite
            ));
        }
    }
    elements
}

fn check_case(
    technology: &Technology,
    dir: &Path,
    entry: &Entry,
    faults: &mut Vec<String>,
) -> usize {
    let label = entry.name.as_str();
    let sidecar: Sidecar = match read_toml(&dir.join(&entry.sidecar)) {
        Ok(sidecar) => sidecar,
        Err(error) => {
            faults.push(format!("{label}: {error}"));
            return 0;
        }
    };
    if sidecar.case != entry.name || sidecar.family != entry.family {
        faults.push(format!(
            "{label}: the sidecar {} is for case {} of family {}, the index says {} of {}",
            entry.sidecar, sidecar.case, sidecar.family, entry.name, entry.family
        ));
    }

    let path = dir.join(&entry.spef);
    let nets = match crate::spef::read_file(&path) {
        Ok(nets) => nets,
        Err(refusal) => {
            faults.push(format!("{label}: {refusal}"));
            return 0;
        }
    };
    if nets.len() != 1 {
        faults.push(format!(
            "{label}: {} holds {} nets, not one",
            path.display(),
            nets.len()
        ));
        return 0;
    }
    let net = match &nets[0] {
        Ok(net) => net,
        Err(refusals) => {
            for refusal in refusals {
                faults.push(format!("{label}: {refusal}"));
            }
            if refusals.is_empty() {
                faults.push(format!("{label}: {} refused its net", path.display()));
            }
            return 0;
        }
    };
    if net.name != sidecar.net {
        faults.push(format!(
            "{label}: net {} in the SPEF, net {} in the sidecar",
            net.name, sidecar.net
        ));
    }

    // Index counts against the SPEF
    let sinks = net.pins.len().saturating_sub(1);
    let mesh = !net.is_tree();
    if (net.nodes.len(), sinks, mesh) != (entry.nodes, entry.sinks, entry.mesh) {
        faults.push(format!(
            "{label}: net {} has {} nodes, {sinks} sinks and mesh = {mesh}, the index says {}, {} and {}",
            net.name,
            net.nodes.len(),
            entry.nodes,
            entry.sinks,
            entry.mesh
        ));
    }
    check_net(technology, label, net, &sidecar, faults)
}

/// Refuse names that the index of `dir` does not list, naming each one.
pub fn listed(dir: &Path, names: &[String]) -> Result<(), String> {
    let index_path = dir.join("index.toml");
    let index: Index = read_toml(&index_path)?;
    let unknown: Vec<&str> = names
        .iter()
        .filter(|name| !index.case.iter().any(|entry| &entry.name == *name))
        .map(String::as_str)
        .collect();
    match unknown.as_slice() {
        [] => Ok(()),
        [name] => Err(format!(
            "{} lists no case {name}, so nothing was checked",
            index_path.display()
        )),
        many => Err(format!(
            "{} lists no case {}, so nothing was checked",
            index_path.display(),
            many.join(", ")
        )),
    }
}

pub fn run(lef: &Path, dir: &Path, only: &[String]) -> Result<Checked, Vec<String>> {
    let technology = Technology::read(lef).map_err(|e| vec![e])?;
    let index_path = dir.join("index.toml");
    let index: Index = read_toml(&index_path).map_err(|e| vec![e])?;
    let mut faults = Vec::new();

    // Select the named cases
    let mut names = HashSet::new();
    for entry in &index.case {
        if !names.insert(entry.name.as_str()) {
            faults.push(format!(
                "{}: case {} is listed twice",
                index_path.display(),
                entry.name
            ));
        }
    }
    for name in only {
        if !names.contains(name.as_str()) {
            faults.push(format!("{}: no case {name}", index_path.display()));
        }
    }
    if index.case.is_empty() {
        faults.push(format!("{}: no cases listed", index_path.display()));
    }
    let chosen: Vec<&Entry> = index
        .case
        .iter()
        .filter(|entry| only.is_empty() || only.contains(&entry.name))
        .collect();

    let mut checked = Checked::default();
    for entry in chosen {
        checked.elements += check_case(&technology, dir, entry, &mut faults);
        checked.cases += 1;
    }
    if faults.is_empty() {
        Ok(checked)
    } else {
        Err(faults)
    }
}
