// Validated region of h-gamma

use crate::validity;

pub use crate::validity::Bin;

/// Edges of the k axis; one more bin lies above the last edge.
pub const K_EDGES: [f64; 14] = [
    0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.25, 1.5, 2.0,
];

/// Edges of the l axis from the step at 0; one more bin lies above the last edge.
pub const L_EDGES: [f64; 9] = [0.0, 0.05, 0.1, 0.2, 0.5, 1.0, 2.0, 5.0, 10.0];

/// A bin with fewer points than this is outside the region.
pub const MIN_POINTS: usize = 20;

/// Worst relative delay or slew error of a bin inside the region, one point inside the 5% bound.
pub const LIMIT: f64 = 0.04;

pub const K_BINS: usize = K_EDGES.len();
pub const L_BINS: usize = L_EDGES.len();

/// Bins of one axis that hold a value; a value on an edge lies in both bins beside it.
pub fn bins_of(edges: &[f64], value: f64) -> Vec<usize> {
    let last = edges.len() - 1;
    let mut found = Vec::with_capacity(2);
    if !(value >= edges[0]) {
        return found;
    }
    for bin in 0..=last {
        let low = edges[bin];
        let high = edges.get(bin + 1).copied().unwrap_or(f64::INFINITY);
        if value >= low && value <= high {
            found.push(bin);
        }
    }
    found
}

/// Index of a bin in the row-major table, k first.
pub fn index(k_bin: usize, l_bin: usize) -> usize {
    k_bin * L_BINS + l_bin
}

/// Signed worst errors of the points of one bin.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Tally {
    pub points: usize,
    pub delay: f64,
    pub slew: f64,
}

impl Tally {
    pub fn add(&mut self, delay: f64, slew: f64) {
        let worse = |held: f64, new: f64| match new.abs() > held.abs() {
            true => new,
            false => held,
        };
        self.points += 1;
        self.delay = worse(self.delay, delay);
        self.slew = worse(self.slew, slew);
    }

    /// Inside the region: enough points, and both worst errors within the limit.
    pub fn inside(&self) -> bool {
        self.points >= MIN_POINTS && self.delay.abs() <= LIMIT && self.slew.abs() <= LIMIT
    }
}

/// Whether (k, l) lies inside the region of these bins: every bin that holds it must be inside.
pub fn inside_of(bins: &[Bin], k: f64, l: f64) -> bool {
    let k_bins = bins_of(&K_EDGES, k);
    let l_bins = bins_of(&L_EDGES, l);
    if k_bins.is_empty() || l_bins.is_empty() {
        return false;
    }
    k_bins
        .iter()
        .all(|&k_bin| l_bins.iter().all(|&l_bin| bins[index(k_bin, l_bin)].inside))
}

/// Whether (k, l) lies inside the region that the generator wrote.
pub fn inside(k: f64, l: f64) -> bool {
    inside_of(&validity::BINS, k, l)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_point_on_an_l_edge_counts_in_both_bins() {
        assert_eq!(bins_of(&L_EDGES, 0.5), vec![3, 4]);
        assert_eq!(bins_of(&L_EDGES, 0.3), vec![3]);
        assert_eq!(bins_of(&L_EDGES, 0.0), vec![0]);
        assert_eq!(bins_of(&L_EDGES, 10.0), vec![7, 8]);
        assert_eq!(bins_of(&L_EDGES, 200.0), vec![8]);
        assert_eq!(bins_of(&K_EDGES, 2.5), vec![13]);
        assert!(bins_of(&L_EDGES, -0.1).is_empty());
        assert!(bins_of(&K_EDGES, f64::NAN).is_empty());
    }

    fn tally(points: usize, delay: f64, slew: f64) -> Tally {
        let mut tally = Tally::default();
        for _ in 0..points - 1 {
            tally.add(0.001, -0.001);
        }
        tally.add(delay, slew);
        tally
    }

    #[test]
    fn twenty_points_are_judged_and_nineteen_are_not() {
        assert!(!tally(19, 0.01, 0.01).inside());
        assert!(tally(20, 0.01, 0.01).inside());
        assert!(!Tally::default().inside(), "an empty bin is outside");
    }

    #[test]
    fn four_percent_is_inside_and_just_past_it_is_not() {
        assert!(tally(20, 0.0400, 0.0).inside());
        assert!(!tally(20, 0.0401, 0.0).inside());
        assert!(tally(20, 0.0, -0.0400).inside());
        assert!(!tally(20, 0.0, -0.0401).inside());
    }

    #[test]
    fn worst_errors_do_not_depend_on_order() {
        let points = [(0.03, -0.002), (-0.045, 0.01), (0.02, 0.039)];
        let mut forward = Tally::default();
        let mut backward = Tally::default();
        for &(delay, slew) in &points {
            forward.add(delay, slew);
        }
        for &(delay, slew) in points.iter().rev() {
            backward.add(delay, slew);
        }
        assert_eq!(forward, backward);
        assert_eq!((forward.delay, forward.slew), (-0.045, 0.039));
        assert!(!forward.inside());
    }

    fn table(outside: &[(usize, usize)]) -> Vec<Bin> {
        let mut bins = Vec::new();
        for k_bin in 0..K_BINS {
            for l_bin in 0..L_BINS {
                bins.push(Bin {
                    k: (0.0, 0.0),
                    l: (0.0, 0.0),
                    points: 20,
                    delay: 0.0,
                    slew: 0.0,
                    inside: !outside.contains(&(k_bin, l_bin)),
                });
            }
        }
        bins
    }

    #[test]
    fn a_point_is_inside_only_when_every_bin_that_holds_it_is() {
        let bins = table(&[(3, 4)]);
        assert!(!inside_of(&bins, 0.35, 0.7));
        assert!(inside_of(&bins, 0.35, 0.3));
        assert!(
            !inside_of(&bins, 0.35, 0.5),
            "on the edge of an outside bin"
        );
        assert!(
            !inside_of(&bins, 0.3, 0.7),
            "on the k edge of an outside bin"
        );
        assert!(inside_of(&bins, 0.25, 0.5));
        assert!(!inside_of(&bins, f64::NAN, 0.5));
    }

    #[test]
    fn the_generated_table_holds_every_bin_in_order() {
        assert_eq!(validity::BINS.len(), K_BINS * L_BINS);
        for k_bin in 0..K_BINS {
            for l_bin in 0..L_BINS {
                let bin = &validity::BINS[index(k_bin, l_bin)];
                assert_eq!(bin.k.0, K_EDGES[k_bin]);
                assert_eq!(bin.l.0, L_EDGES[l_bin]);
                assert_eq!(
                    bin.inside,
                    bin.points >= MIN_POINTS && bin.delay.abs() <= LIMIT && bin.slew.abs() <= LIMIT
                );
            }
        }
    }
}
