// Per-node report

use std::io::{self, Write};

use crate::hgamma::{self, Fit};
use crate::moments::{self, Engine, Moments};
use crate::net::{Net, NodeKind};

/// Which moment engine a net takes.
#[derive(Clone, Copy, Debug, PartialEq, Eq, clap::ValueEnum)]
pub enum EngineChoice {
    /// Path tracing on trees, the matrix solve on meshes
    Auto,
    /// Path tracing; a mesh is refused
    Path,
    /// The matrix solve, dense or sparse by size
    Matrix,
}

#[derive(Clone, Copy, Debug)]
pub struct Options {
    /// Full 0 to 100% time of the input ramp, in seconds
    pub tr: f64,
    /// Driver resistance between the ideal source and the driver pin
    pub rd: Option<f64>,
    pub engine: EngineChoice,
}

/// One node of a net with its moments, and its fit unless it is the source.
#[derive(Clone, Debug)]
pub struct Row {
    pub node: String,
    pub kind: NodeKind,
    pub cell: Option<String>,
    pub m1: f64,
    pub m2: f64,
    pub m3: f64,
    pub fit: Option<Fit>,
}

#[derive(Clone, Debug)]
pub struct NetReport {
    pub net: String,
    pub engine: Engine,
    pub mesh: bool,
    pub rows: Vec<Row>,
}

pub const HEADER: &str =
    "net,node,kind,cell,m1_s,m2_s2,m3_s3,mu_s,mu2_s2,k,n,lambda_per_s,l,elmore_s";

/// Moments and fit at every node of one net with its sink loads.
pub fn analyse(net: &Net, loads: &[f64], options: &Options) -> Result<NetReport, String> {
    let network = net.network(loads);

    // Solve the moments
    let (moments, engine): (Moments, Engine) = match options.engine {
        EngineChoice::Path => (
            moments::path_tracing(&network, options.rd)?,
            Engine::PathTracing,
        ),
        EngineChoice::Matrix => moments::matrix_solve(&network, options.rd)?,
        EngineChoice::Auto if network.is_tree() => (
            moments::path_tracing(&network, options.rd)?,
            Engine::PathTracing,
        ),
        EngineChoice::Auto => moments::matrix_solve(&network, options.rd)?,
    };

    // Fit every node but the source, which has no response
    let source = if options.rd.is_some() {
        None
    } else {
        Some(net.driver_node())
    };
    let mut rows = Vec::with_capacity(net.nodes.len());
    for (node, name) in net.nodes.iter().enumerate() {
        let (m1, m2, m3) = (moments.m1[node], moments.m2[node], moments.m3[node]);
        let fit = if Some(node) == source {
            None
        } else {
            Some(
                hgamma::fit(m1, m2, m3, options.tr)
                    .map_err(|reason| format!("node {name}: {reason}"))?,
            )
        };
        rows.push(Row {
            node: name.clone(),
            kind: net.node_kind(node),
            cell: net
                .pins
                .iter()
                .find(|p| p.node == node)
                .and_then(|p| p.cell.clone()),
            m1,
            m2,
            m3,
            fit,
        });
    }
    Ok(NetReport {
        net: net.name.clone(),
        engine,
        mesh: !network.is_tree(),
        rows,
    })
}

/// Quote a CSV field when it needs it.
fn field(text: &str) -> String {
    if text.contains([',', '"', '\n']) {
        format!("\"{}\"", text.replace('"', "\"\""))
    } else {
        text.to_string()
    }
}

pub fn write_rows(out: &mut impl Write, report: &NetReport) -> io::Result<()> {
    for row in &report.rows {
        let fitted = match &row.fit {
            Some(fit) => format!(
                "{:.9e},{:.9e},{:.9e},{:.9e},{:.9e},{:.9e}",
                fit.mu, fit.mu2, fit.k, fit.n, fit.lambda, fit.l
            ),
            None => ",,,,,".to_string(),
        };
        writeln!(
            out,
            "{},{},{},{},{:.9e},{:.9e},{:.9e},{fitted},{:.9e}",
            field(&report.net),
            field(&row.node),
            row.kind.label(),
            field(row.cell.as_deref().unwrap_or("")),
            row.m1,
            row.m2,
            row.m3,
            -row.m1 + 0.0
        )?;
    }
    Ok(())
}
