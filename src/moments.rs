// Moment engines

use nalgebra::{DMatrix, DVectorViewMut};
use nalgebra_sparse::factorization::{CscCholesky, CscSymbolicCholesky};
use nalgebra_sparse::{CooMatrix, CscMatrix};

use crate::net::{Names, Network};

/// Systems of up to this many unknowns are solved by dense LU, larger ones by sparse Cholesky.
///
/// This is the crossover of 10 nodes that `cargo bench --bench crossover` printed, the
/// smallest of the sizes from which sparse Cholesky beat dense LU on lines, trees and meshes,
/// in the moments or in a transient run.
pub const DENSE_LIMIT: usize = 10;

const REFINEMENT_STEPS: usize = 1;

/// Largest componentwise backward error accepted from a matrix solve.
///
/// A sound factorisation of these M-matrices leaves about 1e-16, so a larger value means the
/// factorisation lost the problem (conductances too far apart) and the result is refused.
const BACKWARD_ERROR_LIMIT: f64 = 1e-12;

const NONE: usize = usize::MAX;

/// Coefficients of s, s^2 and s^3 in the transfer function from the source to each node.
///
/// The vectors are indexed by `Network` node, in seconds to the power of the order. The
/// source holds 0 at every order, and without a driver resistance the source is the root.
#[derive(Clone, Debug, PartialEq)]
pub struct Moments {
    pub m1: Vec<f64>,
    pub m2: Vec<f64>,
    pub m3: Vec<f64>,
}

impl Moments {
    /// Largest relative difference over every node and order; two zeros agree.
    ///
    /// A difference that is not a number is returned as such, and moments of two sizes differ
    /// without limit.
    pub fn largest_difference(&self, other: &Moments) -> f64 {
        if self.m1.len() != other.m1.len() {
            return f64::INFINITY;
        }
        let pairs = [
            (&self.m1, &other.m1),
            (&self.m2, &other.m2),
            (&self.m3, &other.m3),
        ];
        let mut largest: f64 = 0.0;
        for (left, right) in pairs {
            for (x, y) in left.iter().zip(right) {
                let size = x.abs().max(y.abs());
                let difference = if size == 0.0 {
                    0.0
                } else {
                    (x - y).abs() / size
                };
                if difference.is_nan() {
                    return f64::NAN;
                }
                largest = largest.max(difference);
            }
        }
        largest
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Engine {
    PathTracing,
    Dense,
    Sparse,
}

/// Moments of a tree by path tracing, in time linear in the node count.
///
/// With `rd` the driver resistance joins a source node to the root; without it the root is
/// the source. A network with a loop is refused; use `matrix_solve` for a mesh.
pub fn path_tracing(network: &Network, rd: Option<f64>) -> Result<Moments, String> {
    finish(trace(network, rd, 3)?, &network.names)
}

/// Elmore delay of every node, -m1, and nothing more: one order of path tracing on a tree, one
/// solve on a mesh.
pub fn elmore(network: &Network, rd: Option<f64>) -> Result<Vec<f64>, String> {
    let m1 = if network.is_tree() {
        trace(network, rd, 1)?.remove(0)
    } else {
        let system = System::new(network, rd)?;
        system.orders(system.engine(), 1)?.remove(0)
    };
    finite(1, &m1, &network.names)?;
    Ok(m1.into_iter().map(|value| -value).collect())
}

/// The first `count` moment orders of a tree, two passes each.
fn trace(network: &Network, rd: Option<f64>, count: usize) -> Result<Vec<Vec<f64>>, String> {
    check(network, rd)?;
    let walk = Walk::new(network, true)?;
    let nodes = network.node_count();

    let mut orders = Vec::with_capacity(count);
    let mut previous = vec![1.0; nodes];
    let mut downstream = vec![0.0; nodes];
    for _ in 0..count {
        // Sum charge below each node
        for &node in &walk.order {
            downstream[node] = network.cap[node] * previous[node];
        }
        for &node in walk.order.iter().rev() {
            let parent = walk.parent[node];
            if parent != NONE {
                downstream[parent] += downstream[node];
            }
        }

        // Step down from the source
        let mut current = vec![0.0; nodes];
        for &node in &walk.order {
            current[node] = match walk.parent[node] {
                NONE => rd.map_or(0.0, |ohms| -ohms * downstream[node]),
                parent => current[parent] - network.resistors[walk.via[node]].2 * downstream[node],
            };
        }
        orders.push(current.clone());
        previous = current;
    }
    Ok(orders)
}

/// Moments of a tree or mesh by matrix solve: dense LU up to `DENSE_LIMIT` unknowns, sparse
/// Cholesky above it.
pub fn matrix_solve(network: &Network, rd: Option<f64>) -> Result<(Moments, Engine), String> {
    let system = System::new(network, rd)?;
    let engine = system.engine();
    Ok((system.moments(engine)?, engine))
}

/// Moments by dense LU, whatever the size.
pub fn dense_solve(network: &Network, rd: Option<f64>) -> Result<Moments, String> {
    System::new(network, rd)?.moments(Engine::Dense)
}

/// Moments by sparse Cholesky, whatever the size.
pub fn sparse_solve(network: &Network, rd: Option<f64>) -> Result<Moments, String> {
    System::new(network, rd)?.moments(Engine::Sparse)
}

fn check(network: &Network, rd: Option<f64>) -> Result<(), String> {
    let nodes = network.node_count();
    let names = &network.names;
    if network.root >= nodes {
        return Err(format!(
            "root node {} is out of range, as the network has {nodes} nodes",
            network.root
        ));
    }
    for (node, &farads) in network.cap.iter().enumerate() {
        if !farads.is_finite() || farads < 0.0 {
            return Err(format!(
                "{} has capacitance {farads} F, which must be finite and not negative",
                names.node(node)
            ));
        }
    }
    for (index, &(a, b, ohms)) in network.resistors.iter().enumerate() {
        if a >= nodes || b >= nodes {
            return Err(format!(
                "{} joins {} to {}, but the network has {nodes} nodes",
                names.resistor(index),
                names.node(a),
                names.node(b)
            ));
        }
        if a == b {
            return Err(format!(
                "{} joins {} to itself",
                names.resistor(index),
                names.node(a)
            ));
        }
        if !usable(ohms) {
            return Err(format!(
                "{} ({} to {}) has {ohms} ohms, which must be finite and positive",
                names.resistor(index),
                names.node(a),
                names.node(b)
            ));
        }
    }
    if let Some(ohms) = rd {
        if !usable(ohms) {
            return Err(format!(
                "driver resistance {ohms} ohms must be finite and positive"
            ));
        }
    }
    Ok(())
}

/// A resistance whose conductance is finite too.
fn usable(ohms: f64) -> bool {
    ohms.is_finite() && ohms > 0.0 && (1.0 / ohms).is_finite()
}

/// Refuse the first non-finite value of one order.
fn finite(order: usize, values: &[f64], names: &Names) -> Result<(), String> {
    match values.iter().position(|value| !value.is_finite()) {
        Some(node) => Err(format!(
            "moment m{order} at {} is {}, not a finite number",
            names.node(node),
            values[node]
        )),
        None => Ok(()),
    }
}

/// Gather the three orders and refuse any non-finite value.
fn finish(orders: Vec<Vec<f64>>, names: &Names) -> Result<Moments, String> {
    for (index, values) in orders.iter().enumerate() {
        finite(index + 1, values, names)?;
    }
    match <[Vec<f64>; 3]>::try_from(orders) {
        Ok([m1, m2, m3]) => Ok(Moments { m1, m2, m3 }),
        Err(orders) => Err(format!("{} moment orders, not three", orders.len())),
    }
}

/// Breadth-first walk from the root, with the parent and the resistor that reached each node.
struct Walk {
    order: Vec<usize>,
    parent: Vec<usize>,
    via: Vec<usize>,
}

impl Walk {
    fn new(network: &Network, tree: bool) -> Result<Walk, String> {
        let nodes = network.node_count();

        // List the resistors at each node
        let mut start = vec![0; nodes + 1];
        for &(a, b, _) in &network.resistors {
            start[a + 1] += 1;
            start[b + 1] += 1;
        }
        for node in 0..nodes {
            start[node + 1] += start[node];
        }
        let mut fill = start.clone();
        let mut links = vec![(0, 0); start[nodes]];
        for (index, &(a, b, _)) in network.resistors.iter().enumerate() {
            links[fill[a]] = (b, index);
            fill[a] += 1;
            links[fill[b]] = (a, index);
            fill[b] += 1;
        }

        // Walk out from the root
        let root = network.root;
        let mut order = Vec::with_capacity(nodes);
        let mut parent = vec![NONE; nodes];
        let mut via = vec![NONE; nodes];
        let mut seen = vec![false; nodes];
        seen[root] = true;
        order.push(root);
        let mut head = 0;
        while head < order.len() {
            let node = order[head];
            head += 1;
            for &(next, index) in &links[start[node]..start[node + 1]] {
                if index == via[node] {
                    continue;
                }
                if seen[next] {
                    if tree {
                        let names = &network.names;
                        return Err(format!(
                            "{} ({} to {}) closes a loop, so the network is not a tree",
                            names.resistor(index),
                            names.node(node),
                            names.node(next)
                        ));
                    }
                    continue;
                }
                seen[next] = true;
                parent[next] = node;
                via[next] = index;
                order.push(next);
            }
        }

        // Refuse nodes the root cannot reach
        if let Some(first) = seen.iter().position(|&reached| !reached) {
            let others = match nodes - order.len() - 1 {
                0 => String::new(),
                1 => ", nor is 1 other node".to_string(),
                count => format!(", nor are {count} other nodes"),
            };
            return Err(format!(
                "{} is not connected to the root ({}){others}",
                network.names.node(first),
                network.names.node(root)
            ));
        }
        Ok(Walk { order, parent, via })
    }
}

/// Conductance system G m = -C m' over every node but the source.
///
/// The unknowns run in reverse walk order, children before parents, so that Cholesky
/// elimination of a tree makes no fill. The transient solver factors the same system with
/// the capacitances added on the diagonal.
pub(crate) struct System<'a> {
    pub(crate) network_nodes: usize,
    /// Network node of each unknown
    pub(crate) nodes: Vec<usize>,
    pub(crate) cap: Vec<f64>,
    /// Conductance from each unknown straight to the source
    pub(crate) source: Vec<f64>,
    /// Resistors between two unknowns, as (unknown, unknown, siemens)
    links: Vec<(usize, usize, f64)>,
    names: &'a Names,
    /// G in compressed columns with its symbolic factorisation, formed at the first sparse factor
    pattern: std::cell::OnceCell<Pattern>,
}

/// G in compressed columns, the place of each diagonal entry among its values, and the
/// symbolic Cholesky factorisation that every G + shift C of the run shares.
struct Pattern {
    conductance: CscMatrix<f64>,
    diagonal: Vec<usize>,
    symbolic: CscSymbolicCholesky,
}

/// When a solve is refined against its residual.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub(crate) enum Refine {
    Always,
    WhereNeeded,
}

/// One factorisation of G + shift C.
pub(crate) enum Factor {
    Empty,
    Dense(nalgebra::LU<f64, nalgebra::Dyn, nalgebra::Dyn>),
    Sparse(Sparse),
}

/// Sparse Cholesky factor L with the reciprocals of its diagonal.
///
/// The substitutions run over the factor's own compressed columns rather than through
/// `CscCholesky::solve_mut`, because a transient run solves with one factor thousands of
/// times and the crate's generic loop cost 15 us a solve on `bus50` (492 unknowns) against
/// 6.5 us for these loops over the same arrays (a probe program, not part of the project).
/// Multiplying by the reciprocal keeps the division out of the chain from one column to the
/// next.
pub(crate) struct Sparse {
    cholesky: CscCholesky<f64>,
    reciprocal: Vec<f64>,
}

impl Sparse {
    fn new(cholesky: CscCholesky<f64>) -> Result<Sparse, String> {
        let (offsets, rows, values) = cholesky.l().csc_data();
        let mut reciprocal = Vec::with_capacity(offsets.len().saturating_sub(1));
        for column in 0..offsets.len().saturating_sub(1) {
            let first = offsets[column];
            if first == offsets[column + 1] || rows[first] != column {
                return Err(format!(
                    "column {column} of the sparse Cholesky factor does not start on the diagonal"
                ));
            }
            reciprocal.push(1.0 / values[first]);
        }
        Ok(Sparse {
            cholesky,
            reciprocal,
        })
    }

    /// Solve L L^T x = b in place.
    fn solve_in_place(&self, x: &mut [f64]) {
        let (offsets, rows, values) = self.cholesky.l().csc_data();

        // Forward, L y = b, column by column
        for (column, &reciprocal) in self.reciprocal.iter().enumerate() {
            let value = x[column] * reciprocal;
            x[column] = value;
            for entry in offsets[column] + 1..offsets[column + 1] {
                x[rows[entry]] -= values[entry] * value;
            }
        }

        // Backward, L^T x = y, row by row of L^T
        for (column, &reciprocal) in self.reciprocal.iter().enumerate().rev() {
            let mut value = x[column];
            for entry in offsets[column] + 1..offsets[column + 1] {
                value -= values[entry] * x[rows[entry]];
            }
            x[column] = value * reciprocal;
        }
    }
}

impl Factor {
    /// Solve in place: `x` holds the right-hand side on entry and the solution on return.
    pub(crate) fn solve_in_place(&self, x: &mut [f64]) -> Result<(), String> {
        let size = x.len();
        match self {
            Factor::Empty => Ok(()),
            Factor::Dense(lu) => {
                if lu.solve_mut(&mut DVectorViewMut::from_slice(x, size)) {
                    Ok(())
                } else {
                    Err(format!(
                        "dense LU found the matrix of {size} unknowns singular"
                    ))
                }
            }
            Factor::Sparse(sparse) => {
                sparse.solve_in_place(x);
                Ok(())
            }
        }
    }
}

/// Work vectors of a refined solve, kept from one solve to the next.
pub(crate) struct Scratch {
    residual: Vec<f64>,
    scale: Vec<f64>,
}

impl Scratch {
    pub(crate) fn new(size: usize) -> Scratch {
        Scratch {
            residual: vec![0.0; size],
            scale: vec![0.0; size],
        }
    }
}

impl<'a> System<'a> {
    pub(crate) fn new(network: &'a Network, rd: Option<f64>) -> Result<System<'a>, String> {
        check(network, rd)?;
        let walk = Walk::new(network, false)?;

        // Number the unknowns
        let mut nodes: Vec<usize> = walk.order.iter().rev().copied().collect();
        if rd.is_none() {
            nodes.pop();
        }
        let mut unknown = vec![NONE; network.node_count()];
        for (index, &node) in nodes.iter().enumerate() {
            unknown[node] = index;
        }

        // Sort the resistors into links and paths to the source
        let mut source = vec![0.0; nodes.len()];
        let mut links = Vec::with_capacity(network.resistors.len());
        for &(a, b, ohms) in &network.resistors {
            let siemens = 1.0 / ohms;
            match (unknown[a], unknown[b]) {
                (NONE, j) => source[j] += siemens,
                (i, NONE) => source[i] += siemens,
                (i, j) => links.push((i, j, siemens)),
            }
        }
        if let Some(ohms) = rd {
            source[unknown[network.root]] += 1.0 / ohms;
        }

        let cap = nodes.iter().map(|&node| network.cap[node]).collect();
        Ok(System {
            network_nodes: network.node_count(),
            nodes,
            cap,
            source,
            links,
            names: &network.names,
            pattern: std::cell::OnceCell::new(),
        })
    }

    /// Dense LU up to `DENSE_LIMIT` unknowns, sparse Cholesky above it.
    pub(crate) fn engine(&self) -> Engine {
        if self.nodes.len() <= DENSE_LIMIT {
            Engine::Dense
        } else {
            Engine::Sparse
        }
    }

    fn diagonal(&self, shift: f64) -> Vec<f64> {
        let mut diagonal = self.source.clone();
        for (value, farads) in diagonal.iter_mut().zip(&self.cap) {
            *value += shift * farads;
        }
        for &(i, j, siemens) in &self.links {
            diagonal[i] += siemens;
            diagonal[j] += siemens;
        }
        diagonal
    }

    /// Factor G + shift C by dense LU or sparse Cholesky.
    pub(crate) fn factor(&self, shift: f64, engine: Engine) -> Result<Factor, String> {
        let size = self.nodes.len();
        if size == 0 {
            return Ok(Factor::Empty);
        }
        match engine {
            Engine::Sparse => {
                let pattern = match self.pattern.get() {
                    Some(pattern) => pattern,
                    None => {
                        let pattern = self.pattern()?;
                        self.pattern.get_or_init(|| pattern)
                    }
                };
                let mut values = pattern.conductance.values().to_vec();
                for (&place, farads) in pattern.diagonal.iter().zip(&self.cap) {
                    values[place] += shift * farads;
                }
                let cholesky = CscCholesky::factor_numerical(pattern.symbolic.clone(), &values)
                    .map_err(|error| {
                        format!("sparse Cholesky of the matrix of {size} unknowns failed: {error}")
                    })?;
                Ok(Factor::Sparse(Sparse::new(cholesky)?))
            }
            _ => {
                let mut matrix = DMatrix::<f64>::zeros(size, size);
                for (i, siemens) in self.diagonal(shift).into_iter().enumerate() {
                    matrix[(i, i)] = siemens;
                }
                for &(i, j, siemens) in &self.links {
                    matrix[(i, j)] -= siemens;
                    matrix[(j, i)] -= siemens;
                }
                Ok(Factor::Dense(matrix.lu()))
            }
        }
    }

    /// G in compressed columns and its symbolic factorisation.
    fn pattern(&self) -> Result<Pattern, String> {
        // Sum parallel resistors in the conversion
        let size = self.nodes.len();
        let mut triplets = CooMatrix::new(size, size);
        for (i, siemens) in self.diagonal(0.0).into_iter().enumerate() {
            triplets.push(i, i, siemens);
        }
        for &(i, j, siemens) in &self.links {
            triplets.push(i, j, -siemens);
            triplets.push(j, i, -siemens);
        }
        let conductance = CscMatrix::from(&triplets);

        // Find each diagonal entry among the values
        let (offsets, rows, _) = conductance.csc_data();
        let diagonal = (0..size)
            .map(|column| {
                (offsets[column]..offsets[column + 1])
                    .find(|&entry| rows[entry] == column)
                    .ok_or_else(|| format!("column {column} of G has no diagonal entry"))
            })
            .collect::<Result<Vec<_>, String>>()?;
        let symbolic = CscSymbolicCholesky::factor(conductance.pattern().clone());
        Ok(Pattern {
            conductance,
            diagonal,
            symbolic,
        })
    }

    /// Run the three orders through one factorisation of G.
    fn moments(&self, engine: Engine) -> Result<Moments, String> {
        finish(self.orders(engine, 3)?, self.names)
    }

    /// The first `count` moment orders through one factorisation of G, by network node.
    fn orders(&self, engine: Engine, count: usize) -> Result<Vec<Vec<f64>>, String> {
        let factor = self.factor(0.0, engine)?;
        let size = self.nodes.len();
        let mut orders = Vec::with_capacity(count);
        let mut previous = vec![1.0; size];
        for order in 1..=count {
            let rhs: Vec<f64> = (0..size).map(|i| -self.cap[i] * previous[i]).collect();
            let x = self.solve(
                &factor,
                0.0,
                &rhs,
                &format!("moment m{order}"),
                Refine::Always,
            )?;

            let mut values = vec![0.0; self.network_nodes];
            for (i, &node) in self.nodes.iter().enumerate() {
                values[node] = x[i];
            }
            orders.push(values);
            previous = x;
        }
        Ok(orders)
    }

    /// Solve (G + shift C) x = rhs, refined against its residual always or where needed.
    ///
    /// Plain LU or Cholesky loses about 2e-8 relative on a stiff 2000-node line, and one
    /// refinement step brings it to about 1e-15. The transient steps refine only where the
    /// backward error needs it: the diagonal they add makes their matrices far better
    /// conditioned than G, and refinement moved no crossing by more than 1e-10. A result whose
    /// backward error stays above the limit is refused, and so is one that is not finite,
    /// named by its node.
    pub(crate) fn solve(
        &self,
        factor: &Factor,
        shift: f64,
        rhs: &[f64],
        what: &str,
        refine: Refine,
    ) -> Result<Vec<f64>, String> {
        let mut x = vec![0.0; rhs.len()];
        let mut scratch = Scratch::new(rhs.len());
        self.solve_into(factor, shift, rhs, &mut x, &mut scratch, what, refine)?;
        Ok(x)
    }

    /// The same solve into `x`, with one residual for a result that needs no refinement.
    ///
    /// The residual that judges the plain solve is the one that refinement starts from, so a
    /// solve is checked at the cost of one residual, and of two only where it is refined.
    #[allow(clippy::too_many_arguments)]
    pub(crate) fn solve_into(
        &self,
        factor: &Factor,
        shift: f64,
        rhs: &[f64],
        x: &mut [f64],
        scratch: &mut Scratch,
        what: &str,
        refine: Refine,
    ) -> Result<(), String> {
        x.copy_from_slice(rhs);
        factor.solve_in_place(x)?;
        let mut backward = self.residual_into(x, shift, rhs, scratch);
        let needed = match refine {
            Refine::Always => true,
            Refine::WhereNeeded => !(backward <= BACKWARD_ERROR_LIMIT),
        };
        if needed {
            self.finite(what, x)?;
            for _ in 0..REFINEMENT_STEPS {
                factor.solve_in_place(&mut scratch.residual)?;
                for (value, delta) in x.iter_mut().zip(&scratch.residual) {
                    *value += delta;
                }
                backward = self.residual_into(x, shift, rhs, scratch);
            }
        }
        if !(backward <= BACKWARD_ERROR_LIMIT) {
            self.finite(what, x)?;
            return Err(format!(
                "matrix solve of {what} over {} unknowns failed, with backward error {backward:.3e}",
                self.nodes.len()
            ));
        }
        Ok(())
    }

    /// Refuse the first value that is not finite, named by its node.
    fn finite(&self, what: &str, x: &[f64]) -> Result<(), String> {
        match x.iter().position(|value| !value.is_finite()) {
            Some(index) => Err(format!(
                "{what} at {} is {}, not a finite number",
                self.names.node(self.nodes[index]),
                x[index]
            )),
            None => Ok(()),
        }
    }

    #[cfg(test)]
    fn residual(&self, x: &[f64], shift: f64, rhs: &[f64]) -> (Vec<f64>, f64) {
        let mut scratch = Scratch::new(x.len());
        let backward = self.residual_into(x, shift, rhs, &mut scratch);
        (scratch.residual, backward)
    }

    /// Residual b - (G + shift C) x into `scratch`, and the componentwise backward error
    /// max |r| / (|G + shift C| |x| + |b|), which is NaN where x is not finite.
    ///
    /// A row whose scale is near the subnormal range, as on a far node that the step has barely
    /// reached, is divided by no less than the smallest normal number over the machine epsilon.
    /// Below that, one unit in the last place of a subnormal is more than 1e-12 of the row, and
    /// the unseen C-scaled copy of random_mesh_s2_031 was refused for it at 3.4e-11.
    ///
    /// G x is summed as resistor currents g (x_i - x_j) rather than along the rows of G.
    /// Across a via the two node values nearly cancel, and the row form would bury the
    /// residual in the rounding of the large diagonal terms.
    fn residual_into(&self, x: &[f64], shift: f64, rhs: &[f64], scratch: &mut Scratch) -> f64 {
        let Scratch { residual, scale } = scratch;
        for (i, (&siemens, &farads)) in self.source.iter().zip(&self.cap).enumerate() {
            let own = siemens + shift * farads;
            residual[i] = rhs[i] - own * x[i];
            scale[i] = rhs[i].abs() + own * x[i].abs();
        }
        for &(i, j, siemens) in &self.links {
            let current = siemens * (x[i] - x[j]);
            residual[i] -= current;
            residual[j] += current;
            let size = siemens * (x[i].abs() + x[j].abs());
            scale[i] += size;
            scale[j] += size;
        }

        // Hold subnormal rows to the precision that their format keeps
        let floor = f64::MIN_POSITIVE / f64::EPSILON;
        let mut backward: f64 = 0.0;
        for (r, s) in residual.iter().zip(scale.iter()) {
            let error = if *s > 0.0 {
                r.abs() / s.max(floor)
            } else if *r == 0.0 {
                0.0
            } else {
                f64::INFINITY
            };
            if error.is_nan() {
                return f64::NAN;
            }
            backward = backward.max(error);
        }
        backward
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Two sections of 10 ohm and 10 fF behind the source, a system of two unknowns.
    fn ladder() -> Network {
        Network {
            root: 0,
            cap: vec![0.0, 10e-15, 10e-15],
            resistors: vec![(0, 1, 10.0), (1, 2, 10.0)],
            ..Default::default()
        }
    }

    #[test]
    fn subnormal_rows_are_held_to_the_precision_of_their_format() {
        let network = ladder();
        let system = System::new(&network, None).unwrap();
        let exact = [2e-313, 1e-313];
        let rhs: Vec<f64> = {
            let (residual, _) = system.residual(&exact, 0.0, &[0.0, 0.0]);
            residual.iter().map(|r| -r).collect()
        };

        // A few units in the last place of a subnormal are no error
        let off = [exact[0] + 1e-322, exact[1]];
        let (_, backward) = system.residual(&off, 0.0, &rhs);
        assert!(backward <= BACKWARD_ERROR_LIMIT, "{backward:e}");

        // The same relative slip in normal numbers is refused
        let scaled: Vec<f64> = exact.iter().map(|x| x * 1e300).collect();
        let rhs: Vec<f64> = {
            let (residual, _) = system.residual(&scaled, 0.0, &[0.0, 0.0]);
            residual.iter().map(|r| -r).collect()
        };
        let slipped = [scaled[0] * (1.0 + 1e-11), scaled[1]];
        let (_, backward) = system.residual(&slipped, 0.0, &rhs);
        assert!(backward > BACKWARD_ERROR_LIMIT, "{backward:e}");
        let (_, backward) = system.residual(&scaled, 0.0, &rhs);
        assert!(backward <= BACKWARD_ERROR_LIMIT, "{backward:e}");
    }
}
