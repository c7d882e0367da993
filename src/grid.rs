// h-gamma table grids

// Also compiled into build.rs, so this file uses only std, rayon and the gamma module.

use rayon::prelude::*;

/// Thresholds that have tables, as shares of the swing: those of the kit's Liberty header.
pub const THRESHOLDS: [f64; 3] = [0.2, 0.5, 0.8];

/// Largest share by which an interpolated crossing may differ from the direct solve in a cell.
pub const CELL_TOLERANCE: f64 = 5e-4;

/// A uniform axis, in its value or in the decade logarithm of it.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Axis {
    pub name: &'static str,
    /// Position of value 0 on the grid, counted in steps and negated
    pub first: f64,
    /// Steps per unit of the coordinate
    pub per_unit: f64,
    pub points: usize,
    pub log: bool,
}

/// k from 0.2 to 2.5 at 0.025, with k = 1 on a grid line.
pub const K: Axis = Axis {
    name: "k",
    first: 8.0,
    per_unit: 40.0,
    points: 93,
    log: false,
};

/// n from 0.3 to 3.0 at 0.025, with n = 1 on a grid line.
pub const N: Axis = Axis {
    name: "n",
    first: 12.0,
    per_unit: 40.0,
    points: 109,
    log: false,
};

/// l from 0.1 to 10, ten points to a decade, uniform in log l.
pub const L: Axis = Axis {
    name: "l",
    first: -10.0,
    per_unit: 10.0,
    points: 21,
    log: true,
};

impl Axis {
    /// Value at a grid position, which may fall between points.
    pub fn value(&self, position: f64) -> f64 {
        let coordinate = (self.first + position) / self.per_unit;
        if self.log {
            10f64.powf(coordinate)
        } else {
            coordinate
        }
    }

    /// Grid position of a value.
    pub fn position(&self, value: f64) -> f64 {
        let coordinate = if self.log { value.log10() } else { value };
        coordinate * self.per_unit - self.first
    }

    pub fn cells(&self) -> usize {
        self.points - 1
    }

    /// Cell and fraction within it, or None outside the axis. The last point belongs to the last cell.
    ///
    /// The fraction is linear in the value on a log axis too, because a crossing grows nearly in
    /// proportion to l, and interpolation in log l missed the direct solve twice as often.
    pub fn locate(&self, value: f64) -> Option<(usize, f64)> {
        let position = self.position(value);
        if !(position >= 0.0 && position <= self.cells() as f64) {
            return None;
        }
        let cell = (position.floor() as usize).min(self.cells() - 1);
        let fraction = if self.log {
            let low = self.value(cell as f64);
            let high = self.value(cell as f64 + 1.0);
            ((value - low) / (high - low)).clamp(0.0, 1.0)
        } else {
            position - cell as f64
        };
        Some((cell, fraction))
    }
}

/// Crossing points on a grid, with a flag for each cell that interpolation may not serve.
#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub axes: Vec<Axis>,
    /// Values in row-major order of the axes
    pub values: Vec<f64>,
    /// One flag per cell, row-major
    pub flags: Vec<bool>,
}

/// Row-major flat index.
fn flat(sizes: &[usize], index: &[usize]) -> usize {
    sizes
        .iter()
        .zip(index)
        .fold(0, |sum, (size, i)| sum * size + i)
}

/// Inverse of `flat`.
fn unflat(sizes: &[usize], mut index: usize) -> Vec<usize> {
    let mut out = vec![0; sizes.len()];
    for (axis, size) in sizes.iter().enumerate().rev() {
        out[axis] = index % size;
        index /= size;
    }
    out
}

/// Where a value falls in a table: its cell on every axis and the fractions within it.
#[derive(Clone, Debug, PartialEq)]
pub struct Location {
    pub cell: Vec<usize>,
    pub fraction: Vec<f64>,
}

impl Table {
    pub fn new(axes: Vec<Axis>, values: Vec<f64>, flags: Vec<bool>) -> Result<Table, String> {
        let points: usize = axes.iter().map(|a| a.points).product();
        let cells: usize = axes.iter().map(|a| a.cells()).product();
        if values.len() != points || flags.len() != cells {
            return Err(format!(
                "a table of {} values and {} flags does not fit axes of {points} points and {cells} cells",
                values.len(),
                flags.len()
            ));
        }
        Ok(Table {
            axes,
            values,
            flags,
        })
    }

    fn point_sizes(&self) -> Vec<usize> {
        self.axes.iter().map(|a| a.points).collect()
    }

    fn cell_sizes(&self) -> Vec<usize> {
        self.axes.iter().map(|a| a.cells()).collect()
    }

    pub fn locate(&self, at: &[f64]) -> Option<Location> {
        let mut cell = Vec::with_capacity(at.len());
        let mut fraction = Vec::with_capacity(at.len());
        for (axis, value) in self.axes.iter().zip(at) {
            let (i, f) = axis.locate(*value)?;
            cell.push(i);
            fraction.push(f);
        }
        Some(Location { cell, fraction })
    }

    pub fn flagged(&self, location: &Location) -> bool {
        self.flags[flat(&self.cell_sizes(), &location.cell)]
    }

    /// Multilinear interpolation: bilinear on two axes, trilinear on three.
    pub fn interpolate(&self, location: &Location) -> f64 {
        let sizes = self.point_sizes();
        let dimensions = self.axes.len();
        let mut sum = 0.0;
        let mut corner = vec![0; dimensions];
        for bits in 0..1usize << dimensions {
            let mut weight = 1.0;
            for axis in 0..dimensions {
                let upper = bits >> (dimensions - 1 - axis) & 1 == 1;
                let f = location.fraction[axis];
                corner[axis] = location.cell[axis] + upper as usize;
                weight *= if upper { f } else { 1.0 - f };
            }
            sum += weight * self.values[flat(&sizes, &corner)];
        }
        sum
    }

    /// Interpolated value at a point given by axis values, or None outside the table.
    pub fn at(&self, at: &[f64]) -> Option<f64> {
        self.locate(at).map(|location| self.interpolate(&location))
    }
}

/// Whether an interpolated crossing misses the direct one by more than the cell tolerance.
pub fn misses(interpolated: f64, direct: f64) -> bool {
    if direct == 0.0 {
        interpolated != 0.0
    } else {
        !((interpolated - direct).abs() <= CELL_TOLERANCE * direct.abs())
    }
}

/// Count of flagged cells and the worst miss, with where it lies.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Checked {
    pub points: usize,
    pub flagged: usize,
    /// Largest share by which a check missed where the direct crossing is not 0
    pub worst: f64,
    pub worst_at: Vec<f64>,
    /// Checks where the step model stays above the threshold but the interpolation does not
    pub stays_above: usize,
}

/// Solve every grid point, then flag each cell whose centre or edge midpoints miss the direct solve.
pub fn build<F>(axes: &[Axis], solve: F) -> Result<(Table, Checked), String>
where
    F: Fn(&[f64]) -> Result<f64, String> + Sync,
{
    let point_sizes: Vec<usize> = axes.iter().map(|a| a.points).collect();
    let cell_sizes: Vec<usize> = axes.iter().map(|a| a.cells()).collect();
    let at_position = |position: &[f64]| -> Vec<f64> {
        axes.iter()
            .zip(position)
            .map(|(axis, p)| axis.value(*p))
            .collect()
    };
    let name = |values: &[f64]| -> String {
        axes.iter()
            .zip(values)
            .map(|(axis, v)| format!("{} = {v}", axis.name))
            .collect::<Vec<_>>()
            .join(", ")
    };

    // Solve the grid points
    let count: usize = point_sizes.iter().product();
    let values = (0..count)
        .into_par_iter()
        .map(|index| {
            let position: Vec<f64> = unflat(&point_sizes, index)
                .iter()
                .map(|&i| i as f64)
                .collect();
            let at = at_position(&position);
            solve(&at).map_err(|reason| format!("{}: {reason}", name(&at)))
        })
        .collect::<Result<Vec<f64>, String>>()?;
    let cells: usize = cell_sizes.iter().product();
    let table = Table::new(axes.to_vec(), values, vec![false; cells])?;

    // Check the centre of every cell and the midpoint of every edge on the doubled grid, where
    // an odd coordinate lies halfway between points
    let doubled: Vec<usize> = axes.iter().map(|a| 2 * a.cells() + 1).collect();
    let dimensions = axes.len();
    let total: usize = doubled.iter().product();
    let results = (0..total)
        .into_par_iter()
        .map(|index| {
            let twice = unflat(&doubled, index);
            let odd = twice.iter().filter(|&&t| t % 2 == 1).count();
            if odd != 1 && odd != dimensions {
                return Ok(None);
            }
            let position: Vec<f64> = twice.iter().map(|&t| t as f64 / 2.0).collect();
            let at = at_position(&position);
            let direct = solve(&at).map_err(|reason| format!("{}: {reason}", name(&at)))?;
            let location = table
                .locate(&at)
                .ok_or_else(|| format!("{}: outside its own table", name(&at)))?;
            let interpolated = table.interpolate(&location);
            let error = if direct == 0.0 {
                None
            } else {
                Some(((interpolated - direct) / direct).abs())
            };
            Ok(Some((index, misses(interpolated, direct), error, at)))
        })
        .collect::<Result<Vec<_>, String>>()?;

    // Flag every cell that holds a missed point
    let mut missed = vec![false; total];
    let mut checked = Checked::default();
    for (index, miss, error, at) in results.into_iter().flatten() {
        missed[index] = miss;
        checked.points += 1;
        match error {
            Some(error) if error > checked.worst => {
                checked.worst = error;
                checked.worst_at = at;
            }
            Some(_) => {}
            None if miss => checked.stays_above += 1,
            None => {}
        }
    }
    let mut flags = vec![false; cells];
    for (cell_index, flag) in flags.iter_mut().enumerate() {
        let cell = unflat(&cell_sizes, cell_index);

        // Visit the cell's corners on the doubled grid and its points between them
        for offsets in 0..3usize.pow(dimensions as u32) {
            let mut twice = Vec::with_capacity(dimensions);
            let mut rest = offsets;
            for &c in &cell {
                twice.push(2 * c + rest % 3);
                rest /= 3;
            }
            if missed[flat(&doubled, &twice)] {
                *flag = true;
                break;
            }
        }
    }
    checked.flagged = flags.iter().filter(|&&f| f).count();
    let table = Table::new(axes.to_vec(), table.values, flags)?;
    Ok((table, checked))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn axes_hold_their_end_points_exactly() {
        assert_eq!(K.value(0.0), 0.2);
        assert_eq!(K.value(32.0), 1.0);
        assert_eq!(K.value(92.0), 2.5);
        assert_eq!(N.value(0.0), 0.3);
        assert_eq!(N.value(28.0), 1.0);
        assert_eq!(N.value(108.0), 3.0);
        assert_eq!(L.value(10.0), 1.0);
        assert_eq!(L.value(20.0), 10.0);
        assert_eq!(L.locate(0.1), Some((0, 0.0)));
        assert_eq!(L.locate(10.0), Some((19, 1.0)));
        let (cell, fraction) = L.locate(1.1).unwrap();
        assert_eq!(cell, 10);
        assert!((fraction - 0.1 / (L.value(11.0) - 1.0)).abs() < 1e-15);
        assert_eq!(K.locate(2.5), Some((91, 1.0)));
        assert_eq!(K.locate(1.0), Some((32, 0.0)));
    }

    #[test]
    fn values_just_outside_an_axis_have_no_cell() {
        for axis in [K, N, L] {
            let low = axis.value(0.0);
            let high = axis.value(axis.cells() as f64);
            assert!(axis.locate(low * (1.0 - 1e-12)).is_none(), "{}", axis.name);
            assert!(axis.locate(high * (1.0 + 1e-12)).is_none(), "{}", axis.name);
            assert!(axis.locate(f64::NAN).is_none());
        }
    }

    #[test]
    fn a_miss_is_judged_on_the_share_of_the_direct_value() {
        assert!(!misses(1.0004999, 1.0));
        assert!(misses(1.0005001, 1.0));
        assert!(misses(0.9994999, 1.0));
        assert!(!misses(0.0, 0.0));
        assert!(misses(1e-300, 0.0));
        assert!(misses(f64::NAN, 1.0));
    }
}
