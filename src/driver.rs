// Ramp and resistance driver model

use std::fmt::Write;
use std::path::Path;

use crate::kit::unit_scale;
use crate::liberty::number;

/// Most halvings of a bracket, far more than a double needs.
const HALVINGS: usize = 200;

/// Shares of the swing at which the crossings are measured.
const EARLY: f64 = 0.2;
const MIDDLE: f64 = 0.5;
const LATE: f64 = 0.8;

/// Bracket of x = Rd C / tr searched by the fit.
///
/// The crossing ratio of a single pole first dips below 1 (to 0.929 near x = 0.233) and only
/// then rises, so the search starts past the dip. Beyond x = 2.154 the 20% crossing falls after
/// the ramp's end, every crossing lies on the same exponential tail and the ratio stays at
/// ln 2.5 / ln 1.6, so the search stops short of that.
const LOWEST_SHAPE: f64 = 0.25;
const HIGHEST_SHAPE: f64 = 2.15;

/// Crossing ratio above 1 that is still taken as a bare ramp's, for rounding.
const BARE_RAMP: f64 = 1e-9;

/// Share of the total capacitance by which the near capacitance may fall below 0 in rounding.
const ROUNDING: f64 = 1e-9;

/// Relative change of the load at which the charge match has converged.
const SETTLED: f64 = 1e-3;

/// Output of a unit ramp through a single pole, with x = Rd C / tr and s in ramp lengths.
///
/// The response is 0 before the ramp starts, and x = 0 gives the ramp itself.
pub fn ramp_response(x: f64, s: f64) -> f64 {
    if s <= 0.0 {
        return 0.0;
    }
    if x == 0.0 {
        return s.min(1.0);
    }
    if s <= 1.0 {
        s + x * (-s / x).exp_m1()
    } else {
        // Use e^((1-s)/x) rather than e^(1/x), which overflows at small x
        1.0 + x * ((1.0 - s) / x).exp() * (-1.0 / x).exp_m1()
    }
}

/// Time in ramp lengths at which the single-pole response reaches `share` of the swing.
///
/// A share outside (0, 1), or an x that is negative or not finite, gives NaN.
pub fn crossing(x: f64, share: f64) -> f64 {
    let usable = share > 0.0 && share < 1.0 && x >= 0.0 && x.is_finite();
    if !usable {
        return f64::NAN;
    }
    if x == 0.0 {
        return share;
    }

    // Bracket by the tail bound v(s) >= 1 - e^((1-s)/x)
    let mut low = 0.0;
    let mut high = 1.0 - x * (-share).ln_1p();
    for _ in 0..HALVINGS {
        let middle = 0.5 * (low + high);
        if middle <= low || middle >= high {
            break;
        }
        if ramp_response(x, middle) < share {
            low = middle;
        } else {
            high = middle;
        }
    }
    0.5 * (low + high)
}

/// Ratio of the 50-80% time to the 20-50% time of the single-pole response.
pub fn shape_ratio(x: f64) -> f64 {
    let early = crossing(x, EARLY);
    let middle = crossing(x, MIDDLE);
    let late = crossing(x, LATE);
    (late - middle) / (middle - early)
}

/// Output crossings at 20%, 50% and 80% of the swing, in seconds after the input's 50%.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Crossings {
    pub early: f64,
    pub middle: f64,
    pub late: f64,
}

/// A saturated ramp that starts t0 after the input's 50% crossing, rises for tr and drives
/// through rd.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Source {
    pub t0: f64,
    pub tr: f64,
    pub rd: f64,
}

impl Source {
    /// Crossings that this source gives on a lumped load.
    pub fn crossings(&self, load: f64) -> Crossings {
        let x = self.rd * load / self.tr;
        Crossings {
            early: self.t0 + self.tr * crossing(x, EARLY),
            middle: self.t0 + self.tr * crossing(x, MIDDLE),
            late: self.t0 + self.tr * crossing(x, LATE),
        }
    }
}

/// Fit a source to the crossings measured on a lumped load.
pub fn fit(crossings: &Crossings, load: f64) -> Result<Source, String> {
    let Crossings {
        early,
        middle,
        late,
    } = *crossings;

    // Check the measurement
    if !(early.is_finite() && middle.is_finite() && late.is_finite()) {
        return Err(format!(
            "crossings {early:e}, {middle:e} and {late:e} s are not all finite"
        ));
    }
    if middle - early <= 0.0 {
        return Err(format!(
            "the 50% crossing at {middle:e} s does not follow the 20% one at {early:e} s"
        ));
    }
    if late - middle <= 0.0 {
        return Err(format!(
            "the 80% crossing at {late:e} s does not follow the 50% one at {middle:e} s"
        ));
    }
    if !(load > 0.0 && load.is_finite()) {
        return Err(format!("load {load:e} F is not a positive capacitance"));
    }

    // Find the shape from the crossing ratio
    //
    // The solve takes the rising branch, so a ratio just above 1 gives x near 0.357 while
    // one just below gives 0. The fit steps there, because both shapes give a ratio of 1. A
    // ratio within rounding of 1 is a bare ramp's, which the lookup gives between points
    // whose Rd is 0, so it stays a bare ramp.
    let ratio = (late - middle) / (middle - early);
    let x = if ratio < 1.0 + BARE_RAMP {
        0.0
    } else {
        solve_shape(ratio)?
    };

    // Scale and place the ramp
    let tr = (late - early) / (crossing(x, LATE) - crossing(x, EARLY));
    let t0 = middle - tr * crossing(x, MIDDLE);
    let rd = x * tr / load;

    // Check the result
    if !(t0.is_finite() && tr.is_finite() && rd.is_finite()) {
        return Err(format!(
            "the fit is not finite (t0 {t0:e} s, tr {tr:e} s, rd {rd:e} ohm)"
        ));
    }
    if tr <= 0.0 {
        return Err(format!("tr is {tr:e} s, not positive"));
    }
    if rd < 0.0 {
        return Err(format!("rd is {rd:e} ohm, negative"));
    }
    Ok(Source { t0, tr, rd })
}

/// x on the rising branch of the single-pole crossing ratio at which it equals `ratio`.
fn solve_shape(ratio: f64) -> Result<f64, String> {
    let reach = shape_ratio(HIGHEST_SHAPE);
    if ratio >= reach || ratio.is_nan() {
        return Err(format!(
            "crossing ratio {ratio:.7} (50-80% over 20-50% time) is beyond the {reach:.7} that a single pole reaches"
        ));
    }

    // Bisect, since the ratio rises over the whole bracket
    let mut low = LOWEST_SHAPE;
    let mut high = HIGHEST_SHAPE;
    for _ in 0..HALVINGS {
        let middle = 0.5 * (low + high);
        if middle <= low || middle >= high {
            break;
        }
        if shape_ratio(middle) < ratio {
            low = middle;
        } else {
            high = middle;
        }
    }
    Ok(0.5 * (low + high))
}

/// Fitted sources of one output edge on a grid of input slew (rows) and load (columns).
#[derive(Clone, Debug, PartialEq)]
pub struct EdgeModel {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub t0: Vec<Vec<f64>>,
    pub tr: Vec<Vec<f64>>,
    pub rd: Vec<Vec<f64>>,
}

impl EdgeModel {
    /// Source at a slew and load inside the grid. The 20%, 50% and 80% crossings that the four
    /// grid points around it give on their own loads are interpolated bilinearly, as a Liberty
    /// table is, and the source is fitted to them at the load. Interpolating t0, tr and Rd
    /// themselves would not do: between a point where Rd is 0 and one where it is not, the
    /// slew of the mixed source fell up to 12.6% short of the transistor's.
    pub fn lookup(&self, slew: f64, load: f64) -> Result<Source, String> {
        let (row, across) = locate(&self.slews, slew, "slew", "s")?;
        let (column, down) = locate(&self.loads, load, "load", "F")?;
        let next_row = (row + 1).min(self.slews.len() - 1);
        let next_column = (column + 1).min(self.loads.len() - 1);
        let at = |i: usize, j: usize| -> Result<Crossings, String> {
            let value = |table: &[Vec<f64>], name: &str| {
                table
                    .get(i)
                    .and_then(|cells| cells.get(j))
                    .copied()
                    .ok_or_else(|| format!("table {name} has no value at row {i}, column {j}"))
            };
            let source = Source {
                t0: value(&self.t0, "t0")?,
                tr: value(&self.tr, "tr")?,
                rd: value(&self.rd, "rd")?,
            };
            Ok(source.crossings(self.loads[j]))
        };
        let corners = [
            ((1.0 - across) * (1.0 - down), at(row, column)?),
            ((1.0 - across) * down, at(row, next_column)?),
            (across * (1.0 - down), at(next_row, column)?),
            (across * down, at(next_row, next_column)?),
        ];
        let mix = |part: fn(&Crossings) -> f64| -> f64 {
            corners
                .iter()
                .map(|(weight, point)| weight * part(point))
                .sum()
        };
        let crossings = Crossings {
            early: mix(|c| c.early),
            middle: mix(|c| c.middle),
            late: mix(|c| c.late),
        };
        fit(&crossings, load).map_err(|reason| {
            format!(
                "at slew {slew:e} s and load {load:e} F, the interpolated crossings give no source: {reason}"
            )
        })
    }

    /// Largest load of the grid, or 0 for an empty one.
    pub fn max_capacitance(&self) -> f64 {
        self.loads.last().copied().unwrap_or(0.0)
    }

    /// Refuse a grid that cannot be looked up; the message names the table.
    pub fn check(&self) -> Result<(), String> {
        check_axis(&self.slews, "index_1", "slew", "s", 0.0)?;
        check_axis(&self.loads, "index_2", "load", "F", f64::MIN_POSITIVE)?;
        for (name, table, unit) in [
            ("t0", &self.t0, "s"),
            ("tr", &self.tr, "s"),
            ("rd", &self.rd, "ohm"),
        ] {
            if table.len() != self.slews.len() {
                return Err(format!(
                    "{name}: {} rows, not {} (one for each slew)",
                    table.len(),
                    self.slews.len()
                ));
            }
            for (i, row) in table.iter().enumerate() {
                if row.len() != self.loads.len() {
                    return Err(format!(
                        "{name}: row {} has {} values, not {} (one for each load)",
                        i + 1,
                        row.len(),
                        self.loads.len()
                    ));
                }
                for (j, &value) in row.iter().enumerate() {
                    let place = format!("row {}, column {}", i + 1, j + 1);
                    if !value.is_finite() {
                        return Err(format!("{name}: {place} is not finite"));
                    }
                    if name == "tr" && value <= 0.0 {
                        return Err(format!("{name}: {place} is {value:e} {unit}, not positive"));
                    }
                    if name == "rd" && value < 0.0 {
                        return Err(format!("{name}: {place} is {value:e} {unit}, negative"));
                    }
                }
            }
        }
        Ok(())
    }
}

/// Interval and weight of a value on an axis; a value outside the axis is refused.
fn locate(axis: &[f64], value: f64, what: &str, unit: &str) -> Result<(usize, f64), String> {
    let (Some(&first), Some(&last)) = (axis.first(), axis.last()) else {
        return Err(format!("the grid has no {what} points"));
    };
    // Take a value within rounding of an end point as that point, since the file's units
    // scale its axes by inexact powers of ten
    let near = |point: f64| (value - point).abs() <= ROUNDING * point.abs();
    let value = match value {
        _ if near(first) => first,
        _ if near(last) => last,
        _ => value,
    };
    if !(value >= first && value <= last) {
        return Err(format!(
            "{what} {value:.6e} {unit} is outside the grid, which runs from {first:.6e} to {last:.6e} {unit}"
        ));
    }
    if axis.len() == 1 {
        return Ok((0, 0.0));
    }
    let index = axis
        .partition_point(|&point| point <= value)
        .saturating_sub(1)
        .min(axis.len() - 2);
    let weight = (value - axis[index]) / (axis[index + 1] - axis[index]);
    Ok((index, weight))
}

fn check_axis(axis: &[f64], name: &str, what: &str, unit: &str, least: f64) -> Result<(), String> {
    if axis.is_empty() {
        return Err(format!("{name}: no {what} points"));
    }
    for (i, &value) in axis.iter().enumerate() {
        if !value.is_finite() {
            return Err(format!("{name}: point {} is not finite", i + 1));
        }
        if value < least {
            return Err(format!("{name}: {what} {value:e} {unit} is too small"));
        }
        if i > 0 && value <= axis[i - 1] {
            return Err(format!(
                "{name}: {value:e} {unit} after {:e} {unit} is not strictly increasing",
                axis[i - 1]
            ));
        }
    }
    Ok(())
}

/// Output edge of a driver.
#[derive(Clone, Copy, Debug, PartialEq, Eq, clap::ValueEnum)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn label(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }
}

/// Driver models of one cell; rise and fall name the output edge.
#[derive(Clone, Debug, PartialEq)]
pub struct CellDriver {
    pub name: String,
    pub rise: EdgeModel,
    pub fall: EdgeModel,
}

/// A driver model file, with values in SI units and the units that the file is written in.
#[derive(Clone, Debug, PartialEq)]
pub struct DriverFile {
    pub library: String,
    pub time_unit: String,
    pub capacitive_load_unit: (f64, String),
    pub pulling_resistance_unit: String,
    pub cells: Vec<CellDriver>,
}

impl CellDriver {
    pub fn edge(&self, edge: Edge) -> &EdgeModel {
        match edge {
            Edge::Rise => &self.rise,
            Edge::Fall => &self.fall,
        }
    }
}

impl DriverFile {
    pub fn cell(&self, name: &str) -> Option<&CellDriver> {
        self.cells.iter().find(|cell| cell.name == name)
    }
}

const INDEX_1: &str = "input_net_transition";
const INDEX_2: &str = "total_output_net_capacitance";

/// Scales of the file's time, capacitance and resistance units in SI.
struct Scales {
    time: f64,
    capacitance: f64,
    resistance: f64,
}

fn scales(file: &DriverFile) -> Result<Scales, String> {
    let time = unit_scale(&file.time_unit, "s").map_err(|e| format!("time_unit: {e}"))?;
    let resistance = unit_scale(&file.pulling_resistance_unit, "ohm")
        .map_err(|e| format!("pulling_resistance_unit: {e}"))?;
    let (count, unit) = &file.capacitive_load_unit;

    // Refuse a count inside the unit, which the leading 1 would run into
    if !unit.starts_with(|c: char| c.is_ascii_alphabetic()) {
        return Err(format!(
            "capacitive_load_unit: unit '{unit}' does not start with a letter"
        ));
    }
    let capacitance = count
        * unit_scale(&format!("1{unit}"), "f").map_err(|e| format!("capacitive_load_unit: {e}"))?;
    for (name, scale) in [
        ("time_unit", time),
        ("capacitive_load_unit", capacitance),
        ("pulling_resistance_unit", resistance),
    ] {
        if !(scale > 0.0 && scale.is_finite()) {
            return Err(format!(
                "{name} has a scale of {scale:e}, not a positive one"
            ));
        }
    }
    Ok(Scales {
        time,
        capacitance,
        resistance,
    })
}

/// A number that TOML reads as a float, with six significant digits.
fn float(value: f64) -> String {
    let text = number(value);
    if text.contains('.') {
        text
    } else {
        format!("{text}.0")
    }
}

fn quoted(text: &str) -> String {
    toml::Value::String(text.to_string()).to_string()
}

fn row(values: &[f64], scale: f64) -> String {
    let items: Vec<String> = values.iter().map(|v| float(v / scale)).collect();
    format!("[{}]", items.join(", "))
}

/// Write a driver model file as TOML, with the provenance lines as comments at the top.
pub fn write(file: &DriverFile, provenance: &[String]) -> Result<String, String> {
    let scales = scales(file)?;
    if file.cells.is_empty() {
        return Err(format!("library {} has no cells", file.library));
    }
    let mut out = String::new();

    // Provenance
    for line in provenance {
        for part in line.lines() {
            let _ = writeln!(out, "# {part}");
        }
    }

    // Library header
    let _ = writeln!(out, "library = {}", quoted(&file.library));
    let _ = writeln!(out, "time_unit = {}", quoted(&file.time_unit));
    let (count, unit) = &file.capacitive_load_unit;
    let _ = writeln!(
        out,
        "capacitive_load_unit = [{}, {}]",
        float(*count),
        quoted(unit)
    );
    let _ = writeln!(
        out,
        "pulling_resistance_unit = {}",
        quoted(&file.pulling_resistance_unit)
    );
    let _ = writeln!(out, "index_1 = {}", quoted(INDEX_1));
    let _ = writeln!(out, "index_2 = {}", quoted(INDEX_2));

    // Cells
    for cell in &file.cells {
        let _ = writeln!(out, "\n[[cell]]");
        let _ = writeln!(out, "name = {}", quoted(&cell.name));
        for (edge, model) in [("rise", &cell.rise), ("fall", &cell.fall)] {
            model
                .check()
                .map_err(|e| format!("cell {}, {edge} {e}", cell.name))?;
            let _ = writeln!(out, "\n[cell.{edge}]");
            let _ = writeln!(out, "index_1 = {}", row(&model.slews, scales.time));
            let _ = writeln!(out, "index_2 = {}", row(&model.loads, scales.capacitance));
            for (name, table, scale) in [
                ("t0", &model.t0, scales.time),
                ("tr", &model.tr, scales.time),
                ("rd", &model.rd, scales.resistance),
            ] {
                let _ = writeln!(out, "{name} = [");
                for values in table {
                    let _ = writeln!(out, "  {},", row(values, scale));
                }
                let _ = writeln!(out, "]");
            }
        }
    }
    Ok(out)
}

/// Read a driver model file from disk.
pub fn read_file(path: impl AsRef<Path>) -> Result<DriverFile, String> {
    let path = path.as_ref();
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    read(&text, &path.display().to_string())
}

/// Read a driver model file into SI units; `source` names it in messages.
pub fn read(text: &str, source: &str) -> Result<DriverFile, String> {
    let top: toml::Table = text
        .parse()
        .map_err(|e: toml::de::Error| format!("{source}: {}", e.to_string().trim_end()))?;

    // Header
    for key in top.keys() {
        let known = [
            "library",
            "time_unit",
            "capacitive_load_unit",
            "pulling_resistance_unit",
            "index_1",
            "index_2",
            "cell",
        ];
        if !known.contains(&key.as_str()) {
            return Err(format!("{source}: unknown key '{key}'"));
        }
    }
    let text_of = |key: &str| -> Result<String, String> {
        match top.get(key) {
            Some(toml::Value::String(value)) => Ok(value.clone()),
            Some(_) => Err(format!("{source}: {key} is not a string")),
            None => Err(format!("{source}: no {key}")),
        }
    };
    let library = text_of("library")?;
    let time_unit = text_of("time_unit")?;
    let pulling_resistance_unit = text_of("pulling_resistance_unit")?;
    let capacitive_load_unit = match top.get("capacitive_load_unit") {
        Some(toml::Value::Array(items)) => match items.as_slice() {
            [count, toml::Value::String(unit)] => match scalar(count) {
                Some(count) => (count, unit.clone()),
                None => return Err(format!("{source}: capacitive_load_unit has no count")),
            },
            _ => {
                return Err(format!(
                    "{source}: capacitive_load_unit is not a count and a unit"
                ))
            }
        },
        Some(_) => {
            return Err(format!(
                "{source}: capacitive_load_unit is not a count and a unit"
            ))
        }
        None => return Err(format!("{source}: no capacitive_load_unit")),
    };
    for (key, expected) in [("index_1", INDEX_1), ("index_2", INDEX_2)] {
        let value = text_of(key)?;
        if value != expected {
            return Err(format!("{source}: {key} is '{value}', not '{expected}'"));
        }
    }
    let mut file = DriverFile {
        library,
        time_unit,
        capacitive_load_unit,
        pulling_resistance_unit,
        cells: Vec::new(),
    };
    let scales = scales(&file).map_err(|e| format!("{source}: {e}"))?;

    // Cells
    let entries = match top.get("cell") {
        Some(toml::Value::Array(entries)) if !entries.is_empty() => entries,
        Some(toml::Value::Array(_)) | None => return Err(format!("{source}: no [[cell]]")),
        Some(_) => return Err(format!("{source}: cell is not an array of tables")),
    };
    for (index, entry) in entries.iter().enumerate() {
        let Some(table) = entry.as_table() else {
            return Err(format!("{source}: cell {} is not a table", index + 1));
        };
        let name = match table.get("name") {
            Some(toml::Value::String(name)) => name.clone(),
            _ => return Err(format!("{source}: cell {} has no name", index + 1)),
        };
        let place = format!("{source}: cell {name}");
        if file.cell(&name).is_some() {
            return Err(format!("{place} appears twice"));
        }
        for key in table.keys() {
            if !["name", "rise", "fall"].contains(&key.as_str()) {
                return Err(format!("{place}: unknown key '{key}'"));
            }
        }
        let read_edge = |key: &str| -> Result<EdgeModel, String> {
            let Some(entry) = table.get(key).and_then(|value| value.as_table()) else {
                return Err(format!("{place}: no [cell.{key}] table"));
            };
            edge(entry, &scales).map_err(|e| format!("{place}, {key} {e}"))
        };
        let rise = read_edge("rise")?;
        let fall = read_edge("fall")?;
        file.cells.push(CellDriver { name, rise, fall });
    }
    Ok(file)
}

fn scalar(value: &toml::Value) -> Option<f64> {
    match value {
        toml::Value::Float(value) => Some(*value),
        toml::Value::Integer(value) => Some(*value as f64),
        _ => None,
    }
}

/// One edge of a cell in SI units; a message starts with the table's name.
fn edge(table: &toml::Table, scales: &Scales) -> Result<EdgeModel, String> {
    for name in table.keys() {
        if !["index_1", "index_2", "t0", "tr", "rd"].contains(&name.as_str()) {
            return Err(format!("{name}: unknown table"));
        }
    }

    // Read a list of numbers
    let list = |name: &str, value: &toml::Value, scale: f64| -> Result<Vec<f64>, String> {
        let Some(items) = value.as_array() else {
            return Err(format!("{name}: not an array"));
        };
        items
            .iter()
            .map(|item| {
                scalar(item)
                    .map(|v| v * scale)
                    .ok_or_else(|| format!("{name}: {item} is not a number"))
            })
            .collect()
    };
    let axis = |name: &str, scale: f64| -> Result<Vec<f64>, String> {
        match table.get(name) {
            Some(value) => list(name, value, scale),
            None => Err(format!("{name}: missing")),
        }
    };
    let grid = |name: &str, scale: f64| -> Result<Vec<Vec<f64>>, String> {
        let Some(value) = table.get(name) else {
            return Err(format!("{name}: missing"));
        };
        let Some(rows) = value.as_array() else {
            return Err(format!("{name}: not an array of rows"));
        };
        rows.iter().map(|row| list(name, row, scale)).collect()
    };

    let model = EdgeModel {
        slews: axis("index_1", scales.time)?,
        loads: axis("index_2", scales.capacitance)?,
        t0: grid("t0", scales.time)?,
        tr: grid("tr", scales.time)?,
        rd: grid("rd", scales.resistance)?,
    };
    model.check()?;
    Ok(model)
}

/// Pi model of a net seen from its driver pin (O'Brien and Savarino).
///
/// Its closed form is a second calculation of the charge match. The match itself takes the
/// net's own charge, because the pi model's is far off on resistive nets.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct PiModel {
    pub near: f64,
    pub resistance: f64,
    pub far: f64,
}

impl PiModel {
    /// Pi model matching the first three moments of the driving-point admittance,
    /// Y(s) = y1 s - y2 s^2 + y3 s^3.
    pub fn from_moments(y1: f64, y2: f64, y3: f64) -> Result<PiModel, String> {
        if !(y1.is_finite() && y2.is_finite() && y3.is_finite()) {
            return Err(format!(
                "admittance moments y1 {y1:e}, y2 {y2:e} and y3 {y3:e} are not all finite"
            ));
        }
        if y1 <= 0.0 {
            return Err(format!("total capacitance y1 is {y1:e} F, not positive"));
        }

        // Lumped load
        if y2 == 0.0 && y3 == 0.0 {
            return Ok(PiModel {
                near: y1,
                resistance: 0.0,
                far: 0.0,
            });
        }
        if !(y2 > 0.0 && y3 > 0.0) {
            return Err(format!(
                "admittance moments y2 {y2:e} and y3 {y3:e} are not both positive"
            ));
        }

        // Match the moments
        let far = y2 * (y2 / y3);
        let resistance = (y3 / y2) * (y3 / y2) / y2;
        let near = y1 - far;
        if !(far.is_finite() && resistance.is_finite()) {
            return Err(format!(
                "pi model of y1 {y1:e}, y2 {y2:e}, y3 {y3:e} is not finite"
            ));
        }
        if near < -ROUNDING * y1 {
            return Err(format!(
                "far capacitance {far:e} F exceeds the total {y1:e} F, which leaves a negative near one"
            ));
        }
        Ok(PiModel {
            near: near.max(0.0),
            resistance,
            far,
        })
    }
}

/// Load whose charge at the pin's 50% crossing matches the net's, with its source.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Matched {
    pub load: f64,
    pub rounds: usize,
    pub source: Source,
}

/// Step response 1 - sum of a e^(-p t) at one node, as (a, p) pairs.
type Terms = Vec<(f64, f64)>;

/// Step responses of the near and far nodes of a pi model driven through rd.
fn step_terms(pi: &PiModel, rd: f64) -> (Terms, Terms) {
    let PiModel {
        near,
        resistance,
        far,
    } = *pi;

    // Ideal source: the pin is the ramp
    if rd == 0.0 {
        if resistance == 0.0 || far == 0.0 {
            return (vec![], vec![]);
        }
        return (vec![], vec![(1.0, 1.0 / (resistance * far))]);
    }

    // Lumped load
    if resistance == 0.0 || far == 0.0 {
        let total = near + far;
        if total == 0.0 {
            return (vec![], vec![]);
        }
        let pole = vec![(1.0, 1.0 / (rd * total))];
        return (pole.clone(), pole);
    }

    // No near capacitance: one pole, and the pin jumps by the divider R / (Rd + R)
    if near == 0.0 {
        let rate = 1.0 / ((rd + resistance) * far);
        return (vec![(rd / (rd + resistance), rate)], vec![(1.0, rate)]);
    }

    // Two poles, roots of Rd R Cn Cf p^2 - (Rd (Cn + Cf) + R Cf) p + 1
    let (alpha, beta, gamma) = (rd * near, rd * far, resistance * far);
    let first = alpha + beta + gamma;
    let second = rd * resistance * near * far;
    let root = ((alpha - gamma).powi(2) + beta * beta + 2.0 * beta * (alpha + gamma)).sqrt();
    let slow = 2.0 / (first + root);
    let fast = (first + root) / (2.0 * second);
    let zero = gamma;
    let near_terms = vec![
        ((1.0 - slow * zero) * fast / (fast - slow), slow),
        ((1.0 - fast * zero) * slow / (slow - fast), fast),
    ];
    let far_terms = vec![(fast / (fast - slow), slow), (slow / (slow - fast), fast)];
    (near_terms, far_terms)
}

/// Response to a unit ramp of length tr at time t after its start; tr of 0 is a step.
fn ramp_of(terms: &Terms, tr: f64, t: f64) -> f64 {
    if t <= 0.0 {
        return 0.0;
    }
    if tr <= 0.0 {
        return 1.0 - terms.iter().map(|(a, p)| a * (-p * t).exp()).sum::<f64>();
    }
    if t <= tr {
        // Integrate the step response up to t
        let integral = t + terms
            .iter()
            .map(|(a, p)| a * (-p * t).exp_m1() / p)
            .sum::<f64>();
        return integral / tr;
    }

    // Subtract the integral shifted by tr, in decaying exponentials only
    let tail: f64 = terms
        .iter()
        .map(|(a, p)| -a / p * (-p * (t - tr)).exp() * (-p * tr).exp_m1())
        .sum();
    1.0 - tail / tr
}

/// Near and far node voltages at time t after the start of a unit ramp of length tr
/// that drives the pi model through rd.
pub fn pi_response(pi: &PiModel, rd: f64, tr: f64, t: f64) -> (f64, f64) {
    let (near, far) = step_terms(pi, rd);
    (ramp_of(&near, tr, t), ramp_of(&far, tr, t))
}

/// Charge of the pi model, per volt of swing, when its pin crosses 50% under the source.
pub fn pi_charge(pi: &PiModel, source: &Source) -> Result<f64, String> {
    let parts = [pi.near, pi.resistance, pi.far];
    if !parts.iter().all(|part| part.is_finite() && *part >= 0.0) {
        return Err(format!(
            "pi model of {:e} F, {:e} ohm and {:e} F has a negative or non-finite part",
            pi.near, pi.resistance, pi.far
        ));
    }
    let (near, far) = step_terms(pi, source.rd);
    let tr = source.tr;

    // Widen the bracket until the pin has crossed
    let mut low = 0.0;
    let mut high = tr + source.rd * (pi.near + pi.far) + pi.resistance * pi.far;
    let mut widenings = 0;
    while ramp_of(&near, tr, high) < MIDDLE {
        widenings += 1;
        if widenings > HALVINGS || !high.is_finite() {
            return Err(format!(
                "the pin does not reach 50% (rd {:e} ohm, tr {tr:e} s)",
                source.rd
            ));
        }
        low = high;
        high *= 2.0;
    }

    // Bisect for the pin's crossing
    let time = if near.is_empty() {
        0.5 * tr
    } else {
        for _ in 0..HALVINGS {
            let middle = 0.5 * (low + high);
            if middle <= low || middle >= high {
                break;
            }
            if ramp_of(&near, tr, middle) < MIDDLE {
                low = middle;
            } else {
                high = middle;
            }
        }
        0.5 * (low + high)
    };
    Ok(pi.near * ramp_of(&near, tr, time) + pi.far * ramp_of(&far, tr, time))
}

/// Search for the load at which a map f gives the load back. Each round gives f of the last
/// load. Until two loads lie on either side of the fixed point (f above the load at one, below
/// at the other), the next load steps towards f by f(load) - load, and by twice as far again, up
/// to 64 times, each round that f stays on the same side. Once they
/// do, it is the false position between the two closest loads on either side, the Illinois way
/// (an end kept twice has its step halved), and the search is done when that interval is within
/// the tolerance. Plain rounds crept by 0.1% a round where f ran close to the identity (kit
/// inv_2 rising at 0.3 ns on random_tree_s2_030, f within 0.13 fF of the load from 19.5 to
/// 22.8 fF), and hunted about the fixed point on other nets.
#[derive(Clone, Copy, Debug, Default)]
pub struct Search {
    growth: f64,
    last: Option<f64>,
    below: Option<(f64, f64)>,
    above: Option<(f64, f64)>,
    /// Side of the fixed point of the last load once there is an interval, true below
    side: Option<bool>,
}

/// Most that one step from one side is stretched.
const GROWTH: f64 = 64.0;

impl Search {
    /// The next load, after f gave `mapped` at `load`.
    pub fn next(&mut self, load: f64, mapped: f64) -> f64 {
        let step = mapped - load;
        let last = self.last.replace(step);
        let bracketed = self.bracket().is_some();
        if step > 0.0 && self.below.is_none_or(|(held, _)| load > held) {
            self.below = Some((load, step));
        }
        if step < 0.0 && self.above.is_none_or(|(held, _)| load < held) {
            self.above = Some((load, step));
        }

        // Between two loads on either side of the fixed point
        if let Some((low, high)) = self.bracket() {
            let below = step > 0.0;
            if bracketed && self.side == Some(below) {
                match below {
                    true => self.above = self.above.map(|(at, fall)| (at, 0.5 * fall)),
                    false => self.below = self.below.map(|(at, rise)| (at, 0.5 * rise)),
                }
            }
            self.side = Some(below);
            let ((_, rise), (_, fall)) = (self.below.unwrap(), self.above.unwrap());
            let position = low - rise * (high - low) / (fall - rise);
            return match position > low && position < high {
                true => position,
                false => 0.5 * (low + high),
            };
        }

        // From one side, further each round that f stays on it
        self.growth = match last {
            Some(before) if before.signum() == step.signum() => (2.0 * self.growth).min(GROWTH),
            _ => 1.0,
        };
        let next = load + self.growth * step;
        match next > 0.0 {
            true => next,
            false => mapped,
        }
    }

    /// The closest loads on either side of the fixed point, lower first, once there are both.
    pub fn bracket(&self) -> Option<(f64, f64)> {
        match (self.below, self.above) {
            (Some((low, _)), Some((high, _))) if low < high => Some((low, high)),
            _ => None,
        }
    }
}

/// Lumped load that draws a net's charge by the pin's 50% crossing, iterated through the
/// source tables from the net's total capacitance `total`.
///
/// `charge` gives the charge that the net holds, per volt of swing, when its driver pin crosses
/// 50% under a source. A lumped capacitor behind Rd holds half its own capacitance at its 50%
/// crossing, so each round's next load is twice that charge.
pub fn matched_load(
    total: f64,
    model: &EdgeModel,
    slew: f64,
    limit: usize,
    mut charge: impl FnMut(&Source) -> Result<f64, String>,
) -> Result<Matched, String> {
    if !(total.is_finite() && total > 0.0) {
        return Err(format!("total capacitance {total:e} F is not positive"));
    }
    let mut load = total;
    let mut previous = total;
    let mut search = Search::default();
    for round in 1..=limit {
        let source = model.lookup(slew, load)?;
        let next = 2.0 * charge(&source)?;
        if !(next.is_finite() && next > 0.0) {
            return Err(format!(
                "the net holds a charge of {:e} C per volt at the pin's 50% crossing",
                next / 2.0
            ));
        }
        if (next - load).abs() < SETTLED * load {
            let source = model.lookup(slew, next)?;
            return Ok(Matched {
                load: next,
                rounds: round,
                source,
            });
        }
        previous = load;
        load = search.next(load, next);
        if load < model.loads[0] || load > model.max_capacitance() {
            load = next;
        }

        // Take a bracket narrower than the tolerance as the fixed point
        if let Some((low, high)) = search.bracket() {
            if high - low < SETTLED * low {
                let load = 0.5 * (low + high);
                return Ok(Matched {
                    load,
                    rounds: round,
                    source: model.lookup(slew, load)?,
                });
            }
        }
    }
    let rounds = if limit == 1 { "round" } else { "rounds" };
    Err(format!(
        "the load did not settle in {limit} {rounds} (last two loads {previous:e} F and {load:e} F)"
    ))
}

#[cfg(test)]
mod tests {
    use super::*;

    const PS: f64 = 1e-12;
    const FF: f64 = 1e-15;

    fn relative(value: f64, expected: f64) -> f64 {
        (value - expected).abs() / expected.abs()
    }

    /// Table of f(slew, load) on the grid, rows by slew.
    fn table(slews: &[f64], loads: &[f64], f: impl Fn(f64, f64) -> f64) -> Vec<Vec<f64>> {
        slews
            .iter()
            .map(|&s| loads.iter().map(|&c| f(s, c)).collect())
            .collect()
    }

    /// Synthetic edge with Rd of a few kohm and t0, tr in the tens of ps.
    fn synthetic() -> EdgeModel {
        let slews = vec![10.0 * PS, 50.0 * PS, 200.0 * PS];
        let loads = [0.5, 2.0, 8.0, 32.0, 128.0, 640.0].map(|c| c * FF).to_vec();
        EdgeModel {
            t0: table(&slews, &loads, |s, c| 8.0 * PS + 0.1 * s + 200.0 * c),
            tr: table(&slews, &loads, |s, c| 20.0 * PS + 0.3 * s + 2000.0 * c),
            rd: table(&slews, &loads, |s, c| 2500.0 + 1e13 * s + 1e15 * c),
            slews,
            loads,
        }
    }

    #[test]
    fn fit_reproduces_crossings_above_ratio_one() {
        let load = 10.0 * FF;
        for x in [0.5, 1.0, 1.5] {
            let tr = 40.0 * PS;
            let source = Source {
                t0: 12.0 * PS,
                tr,
                rd: x * tr / load,
            };
            let measured = source.crossings(load);
            let ratio = (measured.late - measured.middle) / (measured.middle - measured.early);
            let fitted = fit(&measured, load).unwrap();
            let again = fitted.crossings(load);
            println!("x {x}: ratio {ratio:.6}, fitted {fitted:?}");
            assert!(ratio > 1.0);
            for (value, expected) in [
                (again.early, measured.early),
                (again.middle, measured.middle),
                (again.late, measured.late),
            ] {
                assert!(relative(value, expected) < 1e-6, "{value:e} {expected:e}");
            }
        }
    }

    #[test]
    fn fit_below_ratio_one_is_a_bare_ramp() {
        let measured = Crossings {
            early: 10.0 * PS,
            middle: 30.0 * PS,
            late: 48.0 * PS,
        };
        let source = fit(&measured, 5.0 * FF).unwrap();
        println!("ratio 0.9: {source:?}");
        assert_eq!(source.rd, 0.0);
        assert!(relative(source.t0 + 0.5 * source.tr, measured.middle) < 1e-12);
        assert!(relative(0.6 * source.tr, measured.late - measured.early) < 1e-12);
    }

    #[test]
    fn shape_steps_at_ratio_one() {
        // A single pole's ratio dips to 0.93 before it comes back to 1, so the smallest shape
        // that gives a ratio just above 1 is near 0.357, not 0. Both sides still match the
        // 50% crossing and the 20-80% slew of their own point.
        let load = 5.0 * FF;
        let mut shapes = Vec::new();
        for ratio in [1.0 - 1e-6, 1.0 + 1e-6] {
            let measured = Crossings {
                early: 10.0 * PS,
                middle: 40.0 * PS,
                late: 40.0 * PS + 30.0 * PS * ratio,
            };
            let source = fit(&measured, load).unwrap();
            let shape = source.rd * load / source.tr;
            println!("ratio {ratio}: Rd C / tr = {shape:.6}");
            let given = source.crossings(load);
            assert!(relative(given.middle, measured.middle) < 1e-9);
            assert!(relative(given.late - given.early, measured.late - measured.early) < 1e-9);
            shapes.push(shape);
        }
        assert!(shapes[0] < 1e-3, "below 1: {}", shapes[0]);
        assert!(
            (shapes[1] - 0.356769).abs() < 1e-5,
            "above 1: {}",
            shapes[1]
        );
        assert!((shape_ratio(shapes[1]) - 1.0).abs() < 1e-5);
    }

    #[test]
    fn negative_t0_is_fitted_back() {
        let load = 50.0 * FF;
        let source = Source {
            t0: -15.0 * PS,
            tr: 60.0 * PS,
            rd: 0.6 * 60.0 * PS / load,
        };
        let fitted = fit(&source.crossings(load), load).unwrap();
        println!("{fitted:?}");
        assert!(relative(fitted.t0, source.t0) < 1e-6);
        assert!(relative(fitted.tr, source.tr) < 1e-6);
        assert!(relative(fitted.rd, source.rd) < 1e-6);
    }

    #[test]
    fn fit_refuses_what_a_single_pole_cannot_give() {
        let load = 5.0 * FF;
        let spread = |ratio: f64| Crossings {
            early: 0.0,
            middle: 10.0 * PS,
            late: 10.0 * PS + 10.0 * PS * ratio,
        };

        // Ratio at and just under the reach
        let reach = shape_ratio(HIGHEST_SHAPE);
        for ratio in [reach * (1.0 + 1e-12), 2.0] {
            let measured = spread(ratio);
            let actual = (measured.late - measured.middle) / measured.middle;
            let error = fit(&measured, load).unwrap_err();
            println!("{error}");
            assert!(error.contains(&format!("ratio {actual:.7}")), "{error}");
        }
        assert!(fit(&spread(reach * (1.0 - 1e-6)), load).is_ok());

        // Crossings out of order, not a number, and no load
        for (early, middle, late) in [
            (10.0 * PS, 10.0 * PS, 20.0 * PS),
            (11.0 * PS, 10.0 * PS, 20.0 * PS),
            (0.0, 10.0 * PS, 10.0 * PS),
            (0.0, f64::NAN, 20.0 * PS),
        ] {
            let measured = Crossings {
                early,
                middle,
                late,
            };
            let error = fit(&measured, load).unwrap_err();
            println!("{error}");
        }
        for load in [0.0, -FF] {
            let error = fit(&spread(1.2), load).unwrap_err();
            println!("{error}");
            assert!(error.contains("load"), "{error}");
        }
    }

    #[test]
    fn lookup_interpolates_the_crossings_inside_the_grid() {
        let slews = [10.0, 30.0, 100.0, 300.0].map(|s| s * PS).to_vec();
        let loads = [1.0, 4.0, 20.0, 100.0].map(|c| c * FF).to_vec();
        let t0 = |s: f64, c: f64| {
            (-2.0 + 0.15 * (s / PS) + 0.3 * (c / FF) + 0.004 * (s / PS) * (c / FF)) * PS
        };
        let tr = |s: f64, c: f64| {
            (20.0 + 0.4 * (s / PS) + 1.5 * (c / FF) + 0.002 * (s / PS) * (c / FF)) * PS
        };
        // Rd from a shape Rd C / tr between 0.5 and 1.6, past the single pole's dip, so that
        // every corner is a source that the fit could give
        let shape =
            |s: f64, c: f64| 0.5 + 0.002 * (s / PS) + 0.005 * (c / FF) + 1e-5 * (s / PS) * (c / FF);
        let rd = |s: f64, c: f64| shape(s, c) * tr(s, c) / c;
        let model = EdgeModel {
            t0: table(&slews, &loads, t0),
            tr: table(&slews, &loads, tr),
            rd: table(&slews, &loads, rd),
            slews,
            loads,
        };

        // Off the grid in both axes, in the last interval, and on the corners: the source gives
        // the weighted corners' 50% crossing and 20-80% time on the load, and their 20% crossing
        // too where their late-half ratio is 1 or more
        let points = [
            (20.0, 10.0),
            (200.0, 50.0),
            (300.0, 100.0),
            (10.0, 1.0),
            (30.0, 4.0),
        ];
        for (s, c) in points {
            let (s, c) = (s * PS, c * FF);
            let source = model.lookup(s, c).unwrap();
            let (row, across) = locate(&model.slews, s, "slew", "s").unwrap();
            let (column, down) = locate(&model.loads, c, "load", "F").unwrap();
            let mut expected = [0.0; 3];
            for (i, weight_i) in [(row, 1.0 - across), ((row + 1).min(3), across)] {
                for (j, weight_j) in [(column, 1.0 - down), ((column + 1).min(3), down)] {
                    let (slew, load) = (model.slews[i], model.loads[j]);
                    let corner = Source {
                        t0: t0(slew, load),
                        tr: tr(slew, load),
                        rd: rd(slew, load),
                    };
                    let at = corner.crossings(load);
                    let weight = weight_i * weight_j;
                    expected[0] += weight * at.early;
                    expected[1] += weight * at.middle;
                    expected[2] += weight * at.late;
                }
            }
            let at = source.crossings(c);
            let ratio = (expected[2] - expected[1]) / (expected[1] - expected[0]);
            println!("slew {s:e}, load {c:e}: {source:?}, ratio {ratio:.4}");
            assert!(relative(at.middle, expected[1]) < 1e-9);
            assert!(relative(at.late - at.early, expected[2] - expected[0]) < 1e-9);
            if ratio >= 1.0 {
                assert!(relative(at.early, expected[0]) < 1e-9);
            }
            if (across == 0.0 || across == 1.0) && (down == 0.0 || down == 1.0) {
                assert!(relative(source.t0, t0(s, c)) < 1e-9);
                assert!(relative(source.tr, tr(s, c)) < 1e-9);
                assert!(relative(source.rd, rd(s, c)) < 1e-9);
            }
        }
        assert_eq!(model.max_capacitance(), 100.0 * FF);

        // Within rounding of an end point, and just outside the grid
        for (s, c) in [
            (10.0 * PS * (1.0 - 1e-12), 100.0 * FF * (1.0 + 1e-12)),
            (300.0 * PS * (1.0 + 1e-12), 1.0 * FF * (1.0 - 1e-12)),
        ] {
            assert!(model.lookup(s, c).is_ok());
        }
        for (s, c) in [
            (10.0 * PS * (1.0 - 1e-6), 10.0 * FF),
            (300.0 * PS * (1.0 + 1e-6), 10.0 * FF),
            (20.0 * PS, 100.0 * FF * (1.0 + 1e-6)),
            (20.0 * PS, 1.0 * FF * (1.0 - 1e-6)),
        ] {
            let error = model.lookup(s, c).unwrap_err();
            println!("{error}");
            let (value, first, last) = if error.starts_with("slew") {
                (s, model.slews[0], model.slews[3])
            } else {
                (c, model.loads[0], model.loads[3])
            };
            for named in [value, first, last] {
                assert!(error.contains(&format!("{named:.6e}")), "{error}");
            }
        }
    }

    #[test]
    fn lookup_of_bare_ramps_gives_the_weighted_corners_t0_by_hand() {
        let slews = vec![10.0 * PS, 30.0 * PS];
        let loads = vec![2.0 * FF, 6.0 * FF];
        let model = EdgeModel {
            t0: vec![vec![1.0 * PS, 5.0 * PS], vec![2.0 * PS, 11.0 * PS]],
            tr: table(&slews, &loads, |_, _| 40.0 * PS),
            rd: table(&slews, &loads, |_, _| 0.0),
            slews,
            loads,
        };

        // Halfway in slew and a quarter in load. With Rd of 0 the pin is the ramp, whose 50%
        // crossing is t0 + tr / 2, so t0 is the weighted corners' t0
        let expected =
            (0.5 * 0.75 * 1.0 + 0.5 * 0.25 * 5.0 + 0.5 * 0.75 * 2.0 + 0.5 * 0.25 * 11.0) * PS;
        let source = model.lookup(20.0 * PS, 3.0 * FF).unwrap();
        println!("t0 {:e} s, weighted corners {expected:e} s", source.t0);
        assert!(relative(source.t0, expected) < 1e-12);
        assert!(relative(source.t0, 3.125 * PS) < 1e-12);
    }

    fn sample_file() -> DriverFile {
        let edge = |shift: f64| {
            let slews = [7.5, 31.25, 123.4567, 498.0].map(|s| s * PS).to_vec();
            let loads = [0.5, 1.7, 9.12345, 640.0].map(|c| c * FF).to_vec();
            EdgeModel {
                t0: table(&slews, &loads, |s, c| {
                    -3.3e-12 + 0.1234567 * s + 777.7 * c + shift
                }),
                tr: table(&slews, &loads, |s, c| {
                    1.1e-11 + 0.3456789 * s + 1987.3 * c + shift
                }),
                rd: table(&slews, &loads, |s, c| {
                    2345.678 + 1.23e12 * s - 1e15 * c + shift * 1e15
                }),
                slews,
                loads,
            }
        };
        DriverFile {
            library: "olva_1v8__tt_025C_1v80".to_string(),
            time_unit: "1ns".to_string(),
            capacitive_load_unit: (1.0, "pf".to_string()),
            pulling_resistance_unit: "1kohm".to_string(),
            cells: vec![
                CellDriver {
                    name: "olva_inv_1".to_string(),
                    rise: edge(0.0),
                    fall: edge(1e-12),
                },
                CellDriver {
                    name: "olva_inv_4".to_string(),
                    rise: edge(2e-12),
                    fall: edge(3e-12),
                },
            ],
        }
    }

    #[test]
    fn model_file_reads_back() {
        let file = sample_file();
        let provenance = ["olva char".to_string(), "run tt_025C_1v80".to_string()];
        let text = write(&file, &provenance).unwrap();
        println!("{text}");
        assert!(text.starts_with("# olva char\n# run tt_025C_1v80\n"));
        let back = read(&text, "sample.toml").unwrap();
        assert_eq!(back.library, file.library);
        assert_eq!(back.capacitive_load_unit, file.capacitive_load_unit);

        // Every value to six significant digits
        for (cell, again) in file.cells.iter().zip(&back.cells) {
            assert_eq!(back.cell(&cell.name).unwrap().name, cell.name);
            for (model, reread) in [(&cell.rise, &again.rise), (&cell.fall, &again.fall)] {
                let pairs = [
                    (vec![model.slews.clone()], vec![reread.slews.clone()]),
                    (vec![model.loads.clone()], vec![reread.loads.clone()]),
                    (model.t0.clone(), reread.t0.clone()),
                    (model.tr.clone(), reread.tr.clone()),
                    (model.rd.clone(), reread.rd.clone()),
                ];
                for (written, read) in pairs {
                    for (row, row_read) in written.iter().zip(&read) {
                        assert_eq!(row.len(), row_read.len());
                        for (value, value_read) in row.iter().zip(row_read) {
                            assert!(
                                relative(*value_read, *value) <= 5e-6,
                                "{value:e} {value_read:e}"
                            );
                        }
                    }
                }
            }
        }
        assert!(back.cell("olva_inv_2").is_none());

        // Write the same text again
        assert_eq!(write(&back, &provenance).unwrap(), text);
        assert_eq!(write(&file, &provenance).unwrap(), text);
    }

    #[test]
    fn write_refuses_a_value_that_is_not_a_number() {
        let mut file = sample_file();
        file.cells[1].fall.tr[2][1] = f64::NAN;
        let error = write(&file, &[]).unwrap_err();
        println!("{error}");
        for named in ["olva_inv_4", "fall", "tr"] {
            assert!(error.contains(named), "{error}");
        }
    }

    const SAMPLE: &str = r#"# sample
library = "olva_1v8__tt_025C_1v80"
time_unit = "1ns"
capacitive_load_unit = [1.0, "pf"]
pulling_resistance_unit = "1kohm"
index_1 = "input_net_transition"
index_2 = "total_output_net_capacitance"

[[cell]]
name = "olva_inv_1"

[cell.rise]
index_1 = [0.01, 0.1]
index_2 = [0.001, 0.01, 0.1]
t0 = [[-0.002, 0.001, 0.01], [0.02, 0.025, 0.04]]
tr = [[0.02, 0.03, 0.1], [0.05, 0.06, 0.12]]
rd = [[2.5, 2.6, 2.7], [2.4, 2.5, 2.6]]

[cell.fall]
index_1 = [0.01, 0.1]
index_2 = [0.001, 0.01, 0.1]
t0 = [[-0.001, 0.002, 0.012], [0.021, 0.026, 0.041]]
tr = [[0.018, 0.028, 0.09], [0.045, 0.055, 0.11]]
rd = [[1.5, 1.6, 1.7], [1.4, 1.5, 1.6]]
"#;

    /// The sample with one change in the fall edge.
    fn fall_changed(from: &str, to: &str) -> String {
        let (rise, fall) = SAMPLE.split_at(SAMPLE.find("[cell.fall]").unwrap());
        assert!(fall.contains(from), "{from}");
        format!("{rise}{}", fall.replacen(from, to, 1))
    }

    #[test]
    fn model_file_refuses_bad_tables() {
        let file = read(SAMPLE, "sample.toml").unwrap();
        let fall = &file.cell("olva_inv_1").unwrap().fall;
        assert!(relative(fall.rd[1][2], 1600.0) < 1e-12);
        assert!(relative(fall.t0[0][0], -1e-12) < 1e-12);

        // Rd of 0 is allowed
        assert!(read(&fall_changed("[[1.5,", "[[0.0,"), "sample.toml").is_ok());

        for (from, to, table) in [
            ("[1.4, 1.5, 1.6]", "[1.4, 1.5]", "rd"),
            ("rd = [[1.5, 1.6, 1.7], [1.4, 1.5, 1.6]]\n", "", "rd"),
            ("[0.001, 0.01, 0.1]", "[0.001, 0.01, 0.01]", "index_2"),
            ("[0.01, 0.1]", "[0.1, 0.01]", "index_1"),
            ("[[0.018,", "[[0.0,", "tr"),
            ("[[0.018,", "[[-0.001,", "tr"),
            ("[[1.5,", "[[-0.001,", "rd"),
            ("[[-0.001,", "[[nan,", "t0"),
            ("[[-0.001,", "[[\"fast\",", "t0"),
        ] {
            let error = read(&fall_changed(from, to), "sample.toml").unwrap_err();
            println!("{error}");
            for named in ["sample.toml", "olva_inv_1", "fall", table] {
                assert!(error.contains(named), "{named} missing from: {error}");
            }
        }
    }

    #[test]
    fn model_file_refuses_garbled_text_and_units() {
        for (from, to, named) in [
            ("t0 = [[-0.001", "t0 = [[[-0.001", "sample.toml"),
            ("\"1ns\"", "\"1nokit\"", "time_unit"),
            ("\"1kohm\"", "\"1kv\"", "pulling_resistance_unit"),
            ("[1.0, \"pf\"]", "[1.0, \"ps\"]", "capacitive_load_unit"),
            ("[cell.fall]", "[cell.falls]", "fall"),
        ] {
            let text = SAMPLE.replacen(from, to, 1);
            let error = read(&text, "sample.toml").unwrap_err();
            println!("{error}");
            assert!(error.contains("sample.toml"), "{error}");
            assert!(error.contains(named), "{named} missing from: {error}");
        }
        let error = read_file("/nonexistent/nokit.toml").unwrap_err();
        println!("{error}");
        assert!(error.contains("nokit.toml"));
    }

    #[test]
    fn pi_response_follows_numerical_integration() {
        for (pi, rd, tr) in [
            (
                PiModel {
                    near: 8.0 * FF,
                    resistance: 15e3,
                    far: 8.0 * FF,
                },
                3e3,
                50.0 * PS,
            ),
            (
                PiModel {
                    near: 30.0 * FF,
                    resistance: 2e3,
                    far: 5.0 * FF,
                },
                1e3,
                20.0 * PS,
            ),
        ] {
            // Integrate by fourth-order Runge-Kutta in 0.01 ps steps
            let step = 0.01 * PS;
            let drive = |t: f64| (t / tr).clamp(0.0, 1.0);
            let slope = |t: f64, v: [f64; 2]| {
                let current = (v[0] - v[1]) / pi.resistance;
                [
                    ((drive(t) - v[0]) / rd - current) / pi.near,
                    current / pi.far,
                ]
            };
            let add = |v: [f64; 2], k: [f64; 2], h: f64| [v[0] + h * k[0], v[1] + h * k[1]];
            let mut v = [0.0, 0.0];
            let mut steps = 0usize;
            for checkpoint in [5.0, 20.0, 50.0, 80.0, 150.0, 400.0] {
                while (steps as f64) < checkpoint * 100.0 - 0.5 {
                    let t = steps as f64 * step;
                    let k1 = slope(t, v);
                    let k2 = slope(t + step / 2.0, add(v, k1, step / 2.0));
                    let k3 = slope(t + step / 2.0, add(v, k2, step / 2.0));
                    let k4 = slope(t + step, add(v, k3, step));
                    for i in 0..2 {
                        v[i] += step / 6.0 * (k1[i] + 2.0 * k2[i] + 2.0 * k3[i] + k4[i]);
                    }
                    steps += 1;
                }
                let (near, far) = pi_response(&pi, rd, tr, checkpoint * PS);
                println!(
                    "{checkpoint} ps: near {near:.6} ({:.6}), far {far:.6} ({:.6})",
                    v[0], v[1]
                );
                assert!((near - v[0]).abs() < 1e-4 && (far - v[1]).abs() < 1e-4);
            }
        }
    }

    #[test]
    fn pi_response_corners_meet_their_limits() {
        let pi = PiModel {
            near: 8.0 * FF,
            resistance: 15e3,
            far: 8.0 * FF,
        };
        let tr = 50.0 * PS;
        for t in [10.0 * PS, 40.0 * PS, 90.0 * PS, 300.0 * PS] {
            // Ideal source
            let (near, far) = pi_response(&pi, 0.0, tr, t);
            assert_eq!(near, (t / tr).min(1.0));
            assert!((far - ramp_response(15e3 * 8.0 * FF / tr, t / tr)).abs() < 1e-12);
            let (near_small, far_small) = pi_response(&pi, 1e-6, tr, t);
            assert!((near - near_small).abs() < 1e-6 && (far - far_small).abs() < 1e-6);

            // No near capacitance
            let bare = PiModel { near: 0.0, ..pi };
            let slight = PiModel {
                near: 1e-9 * FF,
                ..pi
            };
            let (near, far) = pi_response(&bare, 3e3, tr, t);
            let (near_slight, far_slight) = pi_response(&slight, 3e3, tr, t);
            println!(
                "{t:e} s: no near C {near:.6} {far:.6}, slight {near_slight:.6} {far_slight:.6}"
            );
            assert!((near - near_slight).abs() < 1e-6 && (far - far_slight).abs() < 1e-6);

            // Lumped
            let lumped = PiModel {
                resistance: 0.0,
                ..pi
            };
            let single = ramp_response(3e3 * 16.0 * FF / tr, t / tr);
            let (near, far) = pi_response(&lumped, 3e3, tr, t);
            assert!((near - single).abs() < 1e-12 && (far - single).abs() < 1e-12);
        }
    }

    #[test]
    fn pi_model_comes_back_from_its_moments() {
        let (near, resistance, far) = (5.0 * FF, 2e3, 7.0 * FF);
        let y1 = near + far;
        let y2 = resistance * far * far;
        let y3 = resistance * resistance * far * far * far;
        let pi = PiModel::from_moments(y1, y2, y3).unwrap();
        println!("{pi:?}");
        assert!(relative(pi.near, near) < 1e-12);
        assert!(relative(pi.resistance, resistance) < 1e-12);
        assert!(relative(pi.far, far) < 1e-12);

        // Lumped load
        let pi = PiModel::from_moments(10.0 * FF, 0.0, 0.0).unwrap();
        assert_eq!((pi.near, pi.resistance, pi.far), (10.0 * FF, 0.0, 0.0));

        // Near capacitance just inside and past rounding
        let almost = |share: f64| {
            let far = y1 * (1.0 + share);
            PiModel::from_moments(
                y1,
                resistance * far * far,
                resistance * resistance * far.powi(3),
            )
        };
        assert_eq!(almost(0.5e-9).unwrap().near, 0.0);
        println!("{}", almost(2e-9).unwrap_err());

        // Refused moments
        for (y1, y2, y3) in [
            (f64::NAN, y2, y3),
            (y1, f64::INFINITY, y3),
            (0.0, 0.0, 0.0),
            (y1, y2, 0.0),
            (y1, 0.0, y3),
            (y1, -y2, y3),
            (y1, y2, -y3),
        ] {
            let error = PiModel::from_moments(y1, y2, y3).unwrap_err();
            println!("{error}");
        }
    }

    /// The charge match on a pi model, as the closed form gives its charge.
    fn match_pi(
        pi: &PiModel,
        model: &EdgeModel,
        slew: f64,
        limit: usize,
    ) -> Result<Matched, String> {
        matched_load(pi.near + pi.far, model, slew, limit, |source| {
            pi_charge(pi, source)
        })
    }

    #[test]
    fn matched_load_of_a_lumped_net_is_its_own() {
        let model = synthetic();
        let pi = PiModel::from_moments(20.0 * FF, 0.0, 0.0).unwrap();
        let matched = match_pi(&pi, &model, 50.0 * PS, 20).unwrap();
        println!("{matched:?}");
        assert!(relative(matched.load, 20.0 * FF) < 1e-9);
        assert_eq!(matched.rounds, 1);
        assert_eq!(
            matched.source,
            model.lookup(50.0 * PS, matched.load).unwrap()
        );
    }

    #[test]
    fn matched_load_of_a_pi_lies_between_its_capacitors() {
        let model = synthetic();
        let pi = PiModel {
            near: 8.0 * FF,
            resistance: 15e3,
            far: 8.0 * FF,
        };
        let matched = match_pi(&pi, &model, 50.0 * PS, 20).unwrap();
        println!("{matched:?}");
        assert!(matched.load > 8.0 * FF && matched.load < 16.0 * FF);
        assert!(matched.rounds < 20);
        assert_eq!(
            matched.source,
            model.lookup(50.0 * PS, matched.load).unwrap()
        );

        // One round is not enough
        let error = match_pi(&pi, &model, 50.0 * PS, 1).unwrap_err();
        println!("{error}");
        assert!(error.contains("did not settle in 1 round"), "{error}");
        assert!(error.contains(&format!("{:e}", 16.0 * FF)), "{error}");

        // A garbled pi model
        let garbled = PiModel { far: -FF, ..pi };
        let error = match_pi(&garbled, &model, 50.0 * PS, 20).unwrap_err();
        println!("{error}");
        assert!(error.contains("negative"), "{error}");
    }

    #[test]
    fn matched_load_corners() {
        let slews = vec![10.0 * PS, 200.0 * PS];
        let loads = vec![0.5 * FF, 640.0 * FF];
        let ideal = EdgeModel {
            t0: table(&slews, &loads, |_, _| 5.0 * PS),
            tr: table(&slews, &loads, |_, c| 20.0 * PS + 2000.0 * c),
            rd: table(&slews, &loads, |_, _| 0.0),
            slews,
            loads,
        };

        // Ideal source
        let pi = PiModel {
            near: 8.0 * FF,
            resistance: 15e3,
            far: 8.0 * FF,
        };
        let matched = match_pi(&pi, &ideal, 50.0 * PS, 20).unwrap();
        println!("ideal source: {matched:?}");
        let far = ramp_response(15e3 * 8.0 * FF / matched.source.tr, 0.5);
        let expected = 2.0 * (8.0 * FF * 0.5 + 8.0 * FF * far);
        assert!(relative(matched.load, expected) < 2e-3);

        // No near capacitance
        let bare = PiModel { near: 0.0, ..pi };
        let matched = match_pi(&bare, &synthetic(), 50.0 * PS, 20).unwrap();
        println!("no near C: {matched:?}");
        assert!(matched.load > 0.0 && matched.load < 8.0 * FF);
    }

    #[test]
    fn matched_load_refuses_a_net_above_the_grid() {
        let model = synthetic();
        let total = 700.0 * FF;
        let pi = PiModel::from_moments(total, 0.0, 0.0).unwrap();
        let error = match_pi(&pi, &model, 50.0 * PS, 20).unwrap_err();
        println!("{error}");
        assert!(error.contains(&format!("{total:.6e}")), "{error}");
        assert!(
            error.contains(&format!("{:.6e}", model.max_capacitance())),
            "{error}"
        );
    }

    #[test]
    fn single_pole_crossings_are_exact() {
        for x in [0.0, 1e-3, 0.3, 2.0, 50.0] {
            for share in [0.2, 0.5, 0.8] {
                let s = crossing(x, share);
                let v = ramp_response(x, s);
                println!("x {x}: s{share} = {s:.9}");
                assert!((v - share).abs() < 1e-12, "x {x}, share {share}: {v}");
            }
        }
        assert!(ramp_response(1e-3, 5.0).is_finite());
        assert!(crossing(0.5, 1.0).is_nan());
        assert!(crossing(-0.1, 0.5).is_nan());
    }

    #[test]
    fn the_search_brackets_the_fixed_point_and_takes_the_secant() {
        // From one side: f(C) = 1 + 3 C / 4 has its fixed point at 4; 1 maps to 1.75, then the
        // step of 0.5625 at 1.75 is taken twice over
        let mut search = Search::default();
        assert_eq!(search.next(1.0, 1.75), 1.75);
        assert_eq!(search.next(1.75, 2.3125), 2.875);
        assert_eq!(search.bracket(), None);

        // Loads on either side, given in both orders: f(C) = 4 - C, fixed point 2
        for (first, second) in [(1.0, 3.0), (3.0, 1.0)] {
            let mut search = Search::default();
            search.next(first, 4.0 - first);
            let next = search.next(second, 4.0 - second);
            println!("{first} then {second}: {next}");
            assert!((next - 2.0).abs() < 1e-12);
            assert_eq!(search.bracket(), Some((1.0, 3.0)));
        }

        // The end kept twice has its step halved: f(C) = 4 - C^2 / 2 has its fixed point at 2
        let f = |c: f64| 4.0 - c * c / 2.0;
        let mut search = Search::default();
        let mut load = 1.0;
        let mut loads = Vec::new();
        for _ in 0..10 {
            load = search.next(load, f(load));
            loads.push(load);
        }
        println!("false position: {loads:?}");
        assert!((load - 2.0).abs() < 1e-9, "{loads:?}");
    }
}
