// Step and ramp tables, and the routes

use std::sync::OnceLock;

use crate::gamma::{self, Crossing};
use crate::grid::{self, Table, THRESHOLDS};
use crate::hgamma::Fit;

static BYTES: &[u8] = include_bytes!(concat!(env!("OUT_DIR"), "/tables.bin"));

/// What the table build printed: points, checks and flagged cells of each table, size and time.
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
