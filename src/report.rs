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

/// Least and greatest k and n over the fitted nodes.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct FitRange {
    pub k: Option<(f64, f64)>,
    pub n: Option<(f64, f64)>,
}

impl FitRange {
    pub fn add(&mut self, fit: &Fit) {
        let widen = |range: Option<(f64, f64)>, value: f64| match range {
            Some((low, high)) => Some((low.min(value), high.max(value))),
            None => Some((value, value)),
        };
        self.k = widen(self.k, fit.k);
        self.n = widen(self.n, fit.n);
    }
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

#[cfg(test)]
mod tests {
    use super::*;

    fn fit(k: f64, n: f64) -> Fit {
        Fit {
            mu: 1e-12,
            mu2: 1e-24,
            n,
            lambda: 1e12,
            k,
            l: 0.0,
        }
    }

    #[test]
    fn fit_range_is_the_same_in_both_orders() {
        let (a, b, c) = (fit(0.3, 1.2), fit(1.7, 0.4), fit(0.9, 0.8));
        for order in [[&a, &b, &c], [&c, &b, &a], [&b, &a, &c]] {
            let mut range = FitRange::default();
            for fit in order {
                range.add(fit);
            }
            assert_eq!(range.k, Some((0.3, 1.7)));
            assert_eq!(range.n, Some((0.4, 1.2)));
        }
        assert_eq!(FitRange::default().k, None);
    }

    #[test]
    fn rows_carry_the_fit_and_leave_the_source_blank() {
        let report = NetReport {
            net: "nokit,net".into(),
            engine: Engine::PathTracing,
            mesh: false,
            rows: vec![
                Row {
                    node: "drv:Y".into(),
                    kind: NodeKind::Driver,
                    cell: Some("olva_inv_svt".into()),
                    m1: 0.0,
                    m2: 0.0,
                    m3: -0.0,
                    fit: None,
                },
                Row {
                    node: "s1:A".into(),
                    kind: NodeKind::Sink,
                    cell: None,
                    m1: -2e-12,
                    m2: 3e-24,
                    m3: -4e-36,
                    fit: Some(fit(0.5, 0.75)),
                },
            ],
        };
        let mut text = Vec::new();
        write_rows(&mut text, &report).unwrap();
        let text = String::from_utf8(text).unwrap();
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines.len(), 2);
        assert!(lines[0].starts_with("\"nokit,net\",drv:Y,driver,olva_inv_svt,"));
        assert!(lines[0].ends_with(",,,,,,0.000000000e0"), "{}", lines[0]);
        let fields: Vec<&str> = lines[1].split(',').skip(1).collect();
        assert_eq!(fields.len(), HEADER.split(',').count());
        assert_eq!(fields[9], "5.000000000e-1");
        assert_eq!(fields[10], "7.500000000e-1");
        assert_eq!(fields[13], "2.000000000e-12");
    }
}
