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
    /// Table axes of each corner and cell, cells within corners in the order of `corners` and
    /// `cells`
    pub axes: Vec<super::Axes>,
}

impl Library {
    /// Table axes of a cell at a corner of the library.
    pub fn axes_at(&self, corner: &str, cell: &str) -> Result<&super::Axes, String> {
        let row = self.corners.iter().position(|c| c.name == corner);
        let column = self.cells.iter().position(|c| c.name == cell);
        match (row, column) {
            (Some(row), Some(column)) => Ok(&self.axes[row * self.cells.len() + column]),
            (None, _) => Err(format!("library {} has no corner {corner}", self.name)),
            (_, None) => Err(format!("library {} has no cell {cell}", self.name)),
        }
    }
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

    // Name the library as the sign-off tool names the configuration
    let name = match file.name {
        Some(name) => name,
        None => config
            .file_stem()
            .map(|s| s.to_string_lossy().into_owned())
            .ok_or_else(|| format!("{}: no library name", config.display()))?,
    };
    let axes = merged
        .iter()
        .flat_map(|corner| {
            cells
                .iter()
                .map(|cell| super::axes(&name, &corner.name, &cell.name))
        })
        .collect::<Result<Vec<_>, _>>()
        .map_err(|e| format!("{}: {e}", config.display()))?;
    Ok(Library {
        name,
        corners: merged,
        cells,
        axes,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIMITS: &str = "kind = \"models\"\nkit = \"sky130\"\n\n[[corner]]\nname = \"tt_025C_1v80\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 25\n\n[[corner]]\nname = \"tt_025C_1v20\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 25\n";

    /// A project folder holding a limits file and the given configuration.
    fn project(test: &str, config: &str) -> PathBuf {
        let root = std::env::temp_dir().join(format!("olva-config-{}-{test}", std::process::id()));
        std::fs::create_dir_all(root.join("signoff")).unwrap();
        std::fs::write(root.join("signoff/lib.limits.toml"), LIMITS).unwrap();
        std::fs::write(root.join("signoff/olva_1v8.toml"), config).unwrap();
        root
    }

    fn load_in(root: &Path) -> Result<Library, String> {
        load(
            &root.join("signoff/olva_1v8.toml"),
            root,
            &Kit {
                root: PathBuf::from("nokit"),
            },
        )
    }

    const CONFIG: &str = "include = \"signoff/lib.limits.toml\"\n\n[[corner]]\nname = \"tt_025C_1v20\"\nlib = [\"build/lib/x.lib\"]\n\n[library]\ncells = [\"olva_inv_svt\", \"sky130_fd_sc_hd__inv_1\"]\n\n[[cell]]\nname = \"olva_inv_svt\"\nnetlist = \"cells/{cell}.spice\"\n";

    #[test]
    fn corners_come_from_the_included_limits() {
        let root = project("corners", CONFIG);
        let library = load_in(&root).unwrap();
        assert_eq!(library.name, "olva_1v8");
        let names: Vec<&str> = library.corners.iter().map(|c| c.name.as_str()).collect();
        assert_eq!(names, ["tt_025C_1v80", "tt_025C_1v20"]);
        assert_eq!(library.corners[1].vdd, 1.2);
        assert_eq!(
            library.cells[0].netlist,
            root.join("cells/olva_inv_svt.spice")
        );
        assert!(library.cells[1].kit);
        assert_eq!(
            library.cells[1].netlist,
            PathBuf::from("nokit/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
        );
    }

    #[test]
    fn own_cell_without_netlist_fails() {
        let config = CONFIG.replace("\"olva_inv_svt\", ", "\"olva_inv_svt\", \"olva_inv_lvt\", ");
        let error = load_in(&project("netlist", &config)).unwrap_err();
        assert!(error.contains("olva_inv_lvt has no netlist"), "{error}");
    }

    #[test]
    fn corner_without_supply_fails() {
        let root = project(
            "supply",
            &CONFIG.replace("name = \"tt_025C_1v20\"", "name = \"tt_025C_1v00\""),
        );
        let error = load_in(&root).unwrap_err();
        assert!(error.contains("tt_025C_1v00 has no process"), "{error}");
    }

    #[test]
    fn library_without_axes_fails() {
        let root = project("axes", CONFIG);
        std::fs::copy(
            root.join("signoff/olva_1v8.toml"),
            root.join("signoff/nokit.toml"),
        )
        .unwrap();
        let error = load(
            &root.join("signoff/nokit.toml"),
            &root,
            &Kit {
                root: PathBuf::from("nokit"),
            },
        )
        .unwrap_err();
        assert!(error.contains("library nokit has no table axes"), "{error}");

        // A corner that the library has no axes for fails too
        let root = project(
            "corner-axes",
            &CONFIG.replace("name = \"tt_025C_1v20\"", "name = \"tt_100C_1v20\""),
        );
        std::fs::write(
            root.join("signoff/lib.limits.toml"),
            LIMITS.replace("tt_025C_1v20", "tt_100C_1v20"),
        )
        .unwrap();
        let error = load_in(&root).unwrap_err();
        assert!(
            error.contains("olva_1v8 has no table axes for olva_inv_svt at corner tt_100C_1v20"),
            "{error}"
        );
    }

    #[test]
    fn garbled_or_missing_configuration_fails() {
        assert!(load_in(&project(
            "garbled",
            "include = \"signoff/lib.limits.toml\"\n[library\n"
        ))
        .is_err());
        let root = project("missing", CONFIG);
        std::fs::remove_file(root.join("signoff/lib.limits.toml")).unwrap();
        assert!(load_in(&root).unwrap_err().contains("lib.limits.toml"));
        let error =
            load_in(&project("empty", "include = \"signoff/lib.limits.toml\"\n")).unwrap_err();
        assert!(error.contains("names no cell"), "{error}");
    }
}
