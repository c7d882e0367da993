// Library and corner configuration

use serde::Deserialize;
use std::path::{Path, PathBuf};

use crate::kit::Kit;

/// One supply and temperature point of a library.
#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

impl Corner {
    /// Liberty's process number for a model section.
    pub fn process_number(&self) -> f64 {
        1.0
    }
}

/// A cell and the netlist that is simulated for it.
#[derive(Clone, Debug, PartialEq)]
pub struct Cell {
    pub name: String,
    pub netlist: PathBuf,
    pub kit: bool,
}

#[derive(Clone, Debug)]
pub struct Library {
    pub name: String,
    pub corners: Vec<Corner>,
    pub cells: Vec<Cell>,
}

#[derive(Deserialize, Default)]
struct File {
    include: Option<String>,
    name: Option<String>,
    #[serde(default)]
    corner: Vec<CornerEntry>,
    library: Option<LibraryEntry>,
    #[serde(default)]
    cell: Vec<CellEntry>,
}

#[derive(Deserialize, Default)]
struct CornerEntry {
    name: String,
    process: Option<String>,
    vdd: Option<f64>,
    temp: Option<f64>,
}

#[derive(Deserialize, Default)]
struct LibraryEntry {
    #[serde(default)]
    cells: Vec<String>,
}

#[derive(Deserialize, Default)]
struct CellEntry {
    name: String,
    netlist: Option<String>,
}

fn read_toml(path: &Path) -> Result<File, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    let value: toml::Value =
        toml::from_str(&text).map_err(|e| format!("{}: {e}", path.display()))?;
    value
        .try_into()
        .map_err(|e| format!("{}: {e}", path.display()))
}

/// Read a library from its sign-off configuration and the locked limits file that it includes.
pub fn load(config: &Path, root: &Path, kit: &Kit) -> Result<Library, String> {
    let file = read_toml(config)?;
    let mut corners: Vec<CornerEntry> = Vec::new();
    if let Some(include) = &file.include {
        corners.extend(read_toml(&root.join(include))?.corner);
    }

    // Merge corner entries of the same name
    let mut merged: Vec<Corner> = Vec::new();
    for entry in corners.into_iter().chain(file.corner) {
        if let Some(known) = merged.iter_mut().find(|c| c.name == entry.name) {
            if let Some(vdd) = entry.vdd {
                known.vdd = vdd;
            }
            if let Some(temp) = entry.temp {
                known.temp = temp;
            }
            if let Some(process) = entry.process {
                known.process = process;
            }
            continue;
        }
        let missing =
            |what: &str| format!("{}: corner {} has no {what}", config.display(), entry.name);
        merged.push(Corner {
            name: entry.name.clone(),
            process: entry.process.clone().ok_or_else(|| missing("process"))?,
            vdd: entry.vdd.ok_or_else(|| missing("vdd"))?,
            temp: entry.temp.ok_or_else(|| missing("temp"))?,
        });
    }
    if merged.is_empty() {
        return Err(format!("{}: no corner", config.display()));
    }

    // Resolve each cell's netlist
    let names = file.library.map(|l| l.cells).unwrap_or_default();
    if names.is_empty() {
        return Err(format!("{}: [library] names no cell", config.display()));
    }
    let mut cells = Vec::new();
    for name in names {
        let entry = file.cell.iter().find(|c| c.name == name);
        let cell = match entry.and_then(|e| e.netlist.clone()) {
            Some(pattern) => Cell {
                netlist: root.join(pattern.replace("{cell}", &name)),
                name,
                kit: false,
            },
            None if Kit::is_kit_cell(&name) => Cell {
                name,
                netlist: kit.cell_spice(),
                kit: true,
            },
            None => return Err(format!("{}: cell {name} has no netlist", config.display())),
        };
        cells.push(cell);
    }

    let name = file.name.unwrap_or_else(|| {
        config
            .file_stem()
            .map(|s| s.to_string_lossy().into_owned())
            .unwrap_or_default()
    });
    Ok(Library {
        name,
        corners: merged,
        cells,
    })
}
