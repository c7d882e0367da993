// Step and ramp tables, and the routes

use std::sync::OnceLock;

use crate::gamma::{self, Crossing};
use crate::grid::{self, Table, THRESHOLDS};
use crate::hgamma::Fit;

static BYTES: &[u8] = include_bytes!(concat!(env!("OUT_DIR"), "/tables.bin"));

/// Figures of the table build as CSV: points, checks and flagged cells of each table, size and time.
pub const SUMMARY: &str = include_str!(concat!(env!("OUT_DIR"), "/tables.txt"));

/// Below this l the step model takes the input, shifted by half the ramp.
pub const STEP_BELOW: f64 = 0.1;

/// Above this l the ramp table has no points.
pub const RAMP_UP_TO: f64 = 10.0;

/// The step and ramp tables of one threshold.
#[derive(Debug)]
pub struct Tables {
    pub alpha: f64,
    pub step: Table,
    pub ramp: Table,
}

/// How a node's crossing was found.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Route {
    StepTable,
    RampTable,
    Direct,
    StepAbove,
}

impl Route {
    pub fn label(self) -> &'static str {
        match self {
            Route::StepTable => "step_table",
            Route::RampTable => "ramp_table",
            Route::Direct => "direct",
            Route::StepAbove => "step_above",
        }
    }
}

/// Read one table from the front of the bytes.
fn take(bytes: &mut &[u8], axes: Vec<grid::Axis>) -> Table {
    let points: usize = axes.iter().map(|a| a.points).product();
    let cells: usize = axes.iter().map(|a| a.cells()).product();
    let (values, rest) = bytes.split_at(8 * points);
    let (flags, rest) = rest.split_at(cells);
    *bytes = rest;
    let values = values
        .chunks_exact(8)
        .map(|chunk| f64::from_le_bytes(chunk.try_into().unwrap()))
        .collect();
    let flags = flags.iter().map(|&flag| flag != 0).collect();
    Table::new(axes, values, flags).unwrap()
}

/// Figures of one table from its build.
#[derive(Clone, Debug, PartialEq)]
pub struct TableFigures {
    /// `step` or `ramp`
    pub table: String,
    pub alpha: f64,
    pub points: usize,
    pub checks: usize,
    pub flagged: usize,
    pub cells: usize,
    /// Largest relative difference of a check from the direct solve
    pub worst: f64,
    /// Axis values of the worst check, as `k = 0.2000 n = 0.9875`
    pub worst_at: String,
    /// Checks where the step model stays above the threshold but the interpolation does not
    pub stays_above: usize,
}

/// Figures of the whole table build.
#[derive(Clone, Debug, PartialEq)]
pub struct BuildFigures {
    pub tables: Vec<TableFigures>,
    pub bytes: usize,
    pub seconds: f64,
}

/// The figures that the build of this binary stored.
pub fn build_figures() -> Result<BuildFigures, String> {
    parse_figures(SUMMARY)
}

/// Read the build's figures; every line must parse and the size line must be there.
pub fn parse_figures(text: &str) -> Result<BuildFigures, String> {
    const HEADER: &str = "table,threshold,points,checks,flagged,cells,worst,worst_at,stays_above";
    let mut lines = text.lines().enumerate();
    match lines.next() {
        Some((_, HEADER)) => {}
        _ => return Err(format!("table figures: line 1 is not the header {HEADER}")),
    }
    let mut tables = Vec::new();
    let mut size = None;
    for (index, line) in lines {
        let garbled = || format!("table figures: line {} is garbled: {line}", index + 1);
        let fields: Vec<&str> = line.split(',').collect();
        let count = |text: &str| text.parse::<usize>().map_err(|_| garbled());
        let real = |text: &str| match text.parse::<f64>() {
            Ok(value) if value.is_finite() => Ok(value),
            _ => Err(garbled()),
        };
        match fields.as_slice() {
            ["size", bytes, seconds] if size.is_none() => {
                size = Some((count(bytes)?, real(seconds)?));
            }
            [table @ ("step" | "ramp"), alpha, points, checks, flagged, cells, worst, at, above] => {
                tables.push(TableFigures {
                    table: table.to_string(),
                    alpha: real(alpha)?,
                    points: count(points)?,
                    checks: count(checks)?,
                    flagged: count(flagged)?,
                    cells: count(cells)?,
                    worst: real(worst)?,
                    worst_at: at.to_string(),
                    stays_above: count(above)?,
                });
            }
            _ => return Err(garbled()),
        }
    }
    let Some((bytes, seconds)) = size else {
        return Err("table figures: no size line".into());
    };
    if tables.is_empty() {
        return Err("table figures: no table".into());
    }
    Ok(BuildFigures {
        tables,
        bytes,
        seconds,
    })
}

/// Every threshold's tables, decoded from the build's output on first use.
pub fn all() -> &'static [Tables] {
    static TABLES: OnceLock<Vec<Tables>> = OnceLock::new();
    TABLES.get_or_init(|| {
        let mut bytes = BYTES;
        let tables = THRESHOLDS
            .iter()
            .map(|&alpha| Tables {
                alpha,
                step: take(&mut bytes, vec![grid::K, grid::N]),
                ramp: take(&mut bytes, vec![grid::K, grid::L, grid::N]),
            })
            .collect();
        assert!(bytes.is_empty(), "tables.bin is longer than its tables");
        tables
    })
}

/// Tables of a threshold, if it has them.
pub fn of(alpha: f64) -> Option<&'static Tables> {
    all().iter().find(|t| (t.alpha - alpha).abs() < 1e-12)
}

/// Crossing of threshold `alpha` in seconds after the start of an input ramp of full time `tr`, and its route.
pub fn crossing(fit: &Fit, alpha: f64, tr: f64) -> Result<(Route, f64), String> {
    let (k, n, l) = (fit.k, fit.n, fit.l);
    let tables = of(alpha);

    // Short ramps: the step model, shifted by half the ramp
    if l < STEP_BELOW {
        let shift = tr / 2.0;
        if gamma::step_stays_above(k, n, alpha) {
            return Ok((Route::StepAbove, shift));
        }
        if let Some(tables) = tables {
            if let Some(location) = tables.step.locate(&[k, n]) {
                if !tables.step.flagged(&location) {
                    let x = tables.step.interpolate(&location);
                    return Ok((Route::StepTable, x / fit.lambda + shift));
                }
            }
        }
        return match gamma::step_crossing(k, n, alpha)? {
            Crossing::At(x) => Ok((Route::Direct, x / fit.lambda + shift)),
            Crossing::Above => Ok((Route::StepAbove, shift)),
        };
    }

    // Ramps within the table, then everything else by the direct solve
    if l <= RAMP_UP_TO {
        if let Some(tables) = tables {
            if let Some(location) = tables.ramp.locate(&[k, l, n]) {
                if !tables.ramp.flagged(&location) {
                    let x = tables.ramp.interpolate(&location);
                    return Ok((Route::RampTable, x / fit.lambda));
                }
            }
        }
    }
    let x = gamma::ramp_crossing(k, n, l, alpha)?;
    Ok((Route::Direct, x / fit.lambda))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_build_figures_of_this_binary_read() {
        let figures = build_figures().expect("figures of this build");
        println!("{} tables, {} bytes", figures.tables.len(), figures.bytes);
        assert_eq!(figures.tables.len(), 2 * THRESHOLDS.len());
        assert!(figures.bytes > 0);
        for table in &figures.tables {
            assert!(table.flagged <= table.cells, "{table:?}");
            assert!(table.points > 0 && table.checks > 0, "{table:?}");
        }
    }

    #[test]
    fn garbled_or_missing_figures_fail() {
        let good = SUMMARY;
        let cut: String = good
            .lines()
            .filter(|line| !line.starts_with("size,"))
            .map(|line| format!("{line}\n"))
            .collect();
        assert!(parse_figures(&cut).unwrap_err().contains("no size line"));

        let garbled = good.replacen("step,0.2,", "step,fifth,", 1);
        let error = parse_figures(&garbled).unwrap_err();
        println!("{error}");
        assert!(error.contains("line 2 is garbled"), "{error}");

        let headless: String = good
            .lines()
            .skip(1)
            .map(|line| format!("{line}\n"))
            .collect();
        assert!(parse_figures(&headless).unwrap_err().contains("header"));
        assert!(parse_figures("").is_err());

        let twice = format!("{good}size,1,1.0\n");
        assert!(parse_figures(&twice).unwrap_err().contains("garbled"));
    }
}
