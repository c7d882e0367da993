// Per-node report

use std::io::{self, Write};

use crate::net::NodeKind;
pub use crate::timing::{
    analyse, EngineChoice, FitRange, NetReport, Options, Outcome, Point, Reference, Row,
    Thresholds, ELMORE_RAMPS,
};

pub const HEADER: &str =
    "net,node,kind,cell,m1_s,m2_s2,m3_s3,mu_s,mu2_s2,k,n,lambda_per_s,l,elmore_s,\
threshold,route,crossing_s,elmore_crossing_s,dominant_pole_crossing_s,delay_s,slew_s,\
dominant_pole_delay_s,dominant_pole_slew_s";

/// Columns that `--reference` adds to `HEADER`.
pub const REFERENCE_HEADER: &str = "reference_crossing_s,reference_delay_s,reference_slew_s,\
reference_step_crossing_s,reference_crossing_0.2_elmore_s,reference_crossing_1_elmore_s,reference_crossing_5_elmore_s";

/// Columns that a driver model adds to `HEADER`, the same on every row of a net.
pub const DRIVER_HEADER: &str =
    "driver_cell,driver_edge,total_load_f,matched_load_f,match_rounds,t0_s,tr_s,rd_ohm";

/// Header of the per-node report.
pub fn header(options: &Options, driven: bool) -> String {
    let mut header = HEADER.to_string();
    if options.reference {
        header = format!("{header},{REFERENCE_HEADER}");
    }
    if driven {
        header = format!("{header},{DRIVER_HEADER}");
    }
    header
}

/// Quote a CSV field when it needs it.
pub fn field(text: &str) -> String {
    if text.contains([',', '"', '\n']) {
        format!("\"{}\"", text.replace('"', "\"\""))
    } else {
        text.to_string()
    }
}

/// A number in the report's format, or an empty field.
fn number(value: Option<f64>) -> String {
    value
        .map(|v| format!("{:.9e}", v + 0.0))
        .unwrap_or_default()
}

/// One row for each node and threshold; delays are taken from the input's crossing of the same
/// threshold, or with a driver model from the input's delay threshold.
pub fn write_rows(out: &mut impl Write, report: &NetReport, options: &Options) -> io::Result<()> {
    let thresholds = &options.thresholds;
    let tr = report.tr;
    let origin = report.origin(thresholds.input);
    let driver = match &report.drive {
        Some(drive) => {
            let source = &drive.matched.source;
            format!(
                ",{},{},{:.9e},{:.9e},{},{:.9e},{:.9e},{:.9e}",
                field(&drive.cell),
                drive.edge.label(),
                drive.total,
                drive.matched.load,
                drive.matched.rounds,
                source.t0 + 0.0,
                source.tr,
                source.rd
            )
        }
        None => String::new(),
    };
    for row in &report.rows {
        let fitted = match &row.fit {
            Some(fit) => format!(
                "{:.9e},{:.9e},{:.9e},{:.9e},{:.9e},{:.9e}",
                fit.mu, fit.mu2, fit.k, fit.n, fit.lambda, fit.l
            ),
            None => ",,,,,".to_string(),
        };
        let delay = number(row.delay_after(thresholds, origin));
        let slew = number(row.slew(thresholds));
        let pole_delay = number(row.dominant_pole_delay_after(thresholds, origin));
        let pole_slew = number(row.dominant_pole_slew(thresholds));
        let reference_delay = number(row.reference_delay_after(thresholds, origin));
        let reference_slew = number(row.reference_slew(thresholds));
        for point in &row.points {
            let elmore_crossing = if point.alpha == thresholds.output {
                Some(thresholds.input * tr + row.elmore())
            } else {
                None
            };
            let start = report.origin(point.alpha);
            let point_delay = number(point.crossing.map(|t| t - start));
            let pole_point_delay = number(point.dominant_pole.map(|t| t - start));
            let (delay, slew, pole_delay, pole_slew) = if point.alpha == thresholds.output {
                (
                    delay.as_str(),
                    slew.as_str(),
                    pole_delay.as_str(),
                    pole_slew.as_str(),
                )
            } else {
                (point_delay.as_str(), "", pole_point_delay.as_str(), "")
            };
            let reference = match (&point.reference, options.reference) {
                (_, false) => String::new(),
                (None, true) => ",,,,,,,".to_string(),
                (Some(found), true) => {
                    let (delay, slew) = if point.alpha == thresholds.output {
                        (reference_delay.clone(), reference_slew.clone())
                    } else {
                        (number(Some(found.input - start)), String::new())
                    };
                    format!(
                        ",{},{delay},{slew},{},{},{},{}",
                        number(Some(found.input)),
                        number(Some(found.step)),
                        number(Some(found.ramps[0])),
                        number(Some(found.ramps[1])),
                        number(Some(found.ramps[2])),
                    )
                }
            };
            writeln!(
                out,
                "{},{},{},{},{:.9e},{:.9e},{:.9e},{fitted},{:.9e},{},{},{},{},{},{delay},{slew},{pole_delay},{pole_slew}{reference}{driver}",
                field(&report.net),
                field(&row.node),
                row.kind.label(),
                field(row.cell.as_deref().unwrap_or("")),
                row.m1,
                row.m2,
                row.m3,
                row.elmore(),
                point.alpha,
                point.outcome.label(),
                number(point.crossing),
                number(elmore_crossing),
                number(point.dominant_pole),
            )?;
        }
    }
    Ok(())
}

/// Columns of the pin table, as text and as CSV.
pub const PIN_COLUMNS: [(&str, &str); 8] = [
    ("net", "net"),
    ("pin", "pin"),
    ("cell", "cell"),
    ("route", "route"),
    ("delay (ps)", "delay_ps"),
    ("slew (ps)", "slew_ps"),
    ("Elmore (ps)", "elmore_ps"),
    ("dominant pole (ps)", "dominant_pole_ps"),
];

/// Columns that `--reference` adds.
pub const PIN_REFERENCE_COLUMNS: [(&str, &str); 2] = [
    ("reference delay (ps)", "reference_delay_ps"),
    ("reference slew (ps)", "reference_slew_ps"),
];

/// Columns that a driver model adds, filled on the driver pin's line.
pub const PIN_DRIVER_COLUMNS: [(&str, &str); 2] = [
    ("matched load (fF)", "matched_load_ff"),
    ("rounds", "match_rounds"),
];

/// Columns of the pin table as (text, CSV) names.
pub fn pin_columns(options: &Options, driven: bool) -> Vec<(&'static str, &'static str)> {
    let mut columns = PIN_COLUMNS.to_vec();
    if options.reference {
        columns.extend(PIN_REFERENCE_COLUMNS);
    }
    if driven {
        columns.extend(PIN_DRIVER_COLUMNS);
    }
    columns
}

/// Delay and slew at the driver pin and every sink, one line each, in picoseconds, driver first.
///
/// A net driven by a driver model gives the driver pin's arrival after the input's delay
/// threshold (the IOPATH delay) and each sink's delay after the driver pin (the INTERCONNECT
/// delay), by each method alike.
pub fn pin_lines(report: &NetReport, options: &Options) -> Vec<Vec<String>> {
    let thresholds = &options.thresholds;
    let tr = report.tr;
    let origin = report.origin(thresholds.input);
    let ps = |value: Option<f64>| {
        value
            .map(|v| format!("{:.3}", v * 1e12 + 0.0))
            .unwrap_or_else(|| "failed".into())
    };
    let arrivals = |row: &Row| {
        [
            row.delay_after(thresholds, origin),
            row.elmore_delay_after(thresholds, tr, origin),
            row.dominant_pole_delay_after(thresholds, origin),
            row.reference_delay_after(thresholds, origin),
        ]
    };
    let drivers: Vec<&Row> = report
        .rows
        .iter()
        .filter(|row| row.kind == NodeKind::Driver)
        .collect();
    let pin = drivers.first().map(|row| arrivals(row));
    let sinks = report.rows.iter().filter(|row| row.kind == NodeKind::Sink);
    drivers
        .iter()
        .copied()
        .chain(sinks)
        .map(|row| {
            let route = row
                .point(thresholds.output)
                .map(|p| p.outcome.label())
                .unwrap_or("failed");

            // Take a sink's times after the driver pin's when a driver model drove the net
            let mut times = arrivals(row);
            if let (Some(_), Some(pin), NodeKind::Sink) = (&report.drive, &pin, row.kind) {
                for (time, start) in times.iter_mut().zip(pin) {
                    *time = match (*time, start) {
                        (Some(time), Some(start)) => Some(time - start),
                        _ => None,
                    };
                }
            }
            let mut line = vec![
                report.net.clone(),
                row.node.clone(),
                row.cell.clone().unwrap_or_default(),
                route.to_string(),
                ps(times[0]),
                ps(row.slew(thresholds)),
                ps(times[1]),
                ps(times[2]),
            ];
            if options.reference {
                line.push(ps(times[3]));
                line.push(ps(row.reference_slew(thresholds)));
            }
            if let Some(drive) = &report.drive {
                match row.kind {
                    NodeKind::Driver => {
                        line.push(format!("{:.4}", drive.matched.load * 1e15));
                        line.push(drive.matched.rounds.to_string());
                    }
                    _ => line.extend([String::new(), String::new()]),
                }
            }
            line
        })
        .collect()
}

/// How the pin table is printed.
#[derive(Clone, Copy, Debug, PartialEq, Eq, clap::ValueEnum)]
pub enum Format {
    /// Aligned columns, printed once every net is timed
    Text,
    /// Comma-separated, printed net by net
    Csv,
}

/// The pin table on its way to the terminal or a pipe.
///
/// Text is held until the end, so that every column is as wide as its longest entry; CSV is
/// written as each net comes, so its memory does not grow with the design.
pub struct PinTable {
    format: Format,
    header: Vec<&'static str>,
    held: Vec<Vec<String>>,
    started: bool,
}

impl PinTable {
    pub fn new(format: Format, options: &Options, driven: bool) -> PinTable {
        let header = pin_columns(options, driven)
            .into_iter()
            .map(|(text, csv)| match format {
                Format::Text => text,
                Format::Csv => csv,
            })
            .collect();
        PinTable {
            format,
            header,
            held: Vec::new(),
            started: false,
        }
    }

    /// Add one net's lines; the first net's lines bring the header with them.
    pub fn add(&mut self, out: &mut impl Write, lines: Vec<Vec<String>>) -> io::Result<()> {
        match self.format {
            Format::Text => self.held.extend(lines),
            Format::Csv => {
                if !self.started {
                    writeln!(out, "{}", self.header.join(","))?;
                    self.started = true;
                }
                for line in lines {
                    let fields: Vec<String> = line.iter().map(|text| field(text)).collect();
                    writeln!(out, "{}", fields.join(","))?;
                }
            }
        }
        Ok(())
    }

    /// Print the held text table, with names left and numbers right in columns as wide as their
    /// longest entry; an empty field prints as `-`.
    pub fn finish(&mut self, out: &mut impl Write) -> io::Result<()> {
        if self.format == Format::Csv || self.held.is_empty() {
            return Ok(());
        }
        let mut widths: Vec<usize> = self.header.iter().map(|name| name.len()).collect();
        for line in &self.held {
            for (width, text) in widths.iter_mut().zip(line) {
                *width = (*width).max(text.chars().count().max(1));
            }
        }
        let header: Vec<String> = self.header.iter().map(|name| name.to_string()).collect();
        for line in std::iter::once(&header).chain(&self.held) {
            let mut text = String::new();
            for (column, (entry, width)) in line.iter().zip(&widths).enumerate() {
                let entry = if entry.is_empty() {
                    "-"
                } else {
                    entry.as_str()
                };
                if column > 0 {
                    text.push_str("  ");
                }
                if column < 4 {
                    text.push_str(&format!("{entry:<width$}"));
                } else {
                    text.push_str(&format!("{entry:>width$}"));
                }
            }
            writeln!(out, "{}", text.trim_end())?;
        }
        self.held.clear();
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::hgamma::{self, Fit};
    use crate::moments::Engine;
    use crate::timing::points;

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

    fn sample_options(tr: f64) -> Options {
        let header = crate::kit::parse_header(crate::kit::SAMPLE_HEADER, "sample").unwrap();
        Options {
            tr,
            rd: None,
            engine: EngineChoice::Auto,
            thresholds: Thresholds::from_header(&header).unwrap(),
            reference: false,
        }
    }

    fn sample_report(options: &Options) -> NetReport {
        let tau = 2e-12;
        let sink = hgamma::fit(-tau, tau * tau, -tau * tau * tau, options.tr).unwrap();
        NetReport {
            net: "nokit,net".into(),
            engine: Engine::PathTracing,
            mesh: false,
            tr: options.tr,
            drive: None,
            rows: vec![
                Row {
                    node: "drv:Y".into(),
                    kind: NodeKind::Driver,
                    cell: Some("olva_inv_svt".into()),
                    m1: 0.0,
                    m2: 0.0,
                    m3: -0.0,
                    fit: None,
                    points: points(None, 0.0, options),
                },
                Row {
                    node: "s1:A".into(),
                    kind: NodeKind::Sink,
                    cell: None,
                    m1: -tau,
                    m2: tau * tau,
                    m3: -tau * tau * tau,
                    fit: Some(sink),
                    points: points(Some(&sink), -tau, options),
                },
            ],
        }
    }

    #[test]
    fn rows_carry_the_fit_and_leave_the_source_blank() {
        let options = sample_options(0.0);
        let mut text = Vec::new();
        write_rows(&mut text, &sample_report(&options), &options).unwrap();
        let text = String::from_utf8(text).unwrap();
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines.len(), 6, "two nodes at three thresholds");
        assert!(lines[0].starts_with("\"nokit,net\",drv:Y,driver,olva_inv_svt,"));
        assert!(
            lines[1].contains(",,,,,,0.000000000e0,0.5,source,0.000000000e0,"),
            "{}",
            lines[1]
        );

        // Single pole of 2 ps at 50%: k = n = 1 and every estimate is 2 ps ln 2 but Elmore's; the
        // quoted net name splits in two, so field i is column i
        let fields: Vec<&str> = lines[4].split(',').skip(1).collect();
        assert_eq!(fields.len(), HEADER.split(',').count());
        assert_eq!(fields[9], "1.000000000e0");
        assert_eq!(fields[10], "1.000000000e0");
        assert_eq!(fields[13], "2.000000000e-12");
        assert_eq!(fields[14], "0.5");
        assert_eq!(fields[15], "step_table");
        assert_eq!(fields[17], "2.000000000e-12");
        let delay: f64 = fields[19].parse().unwrap();
        assert!(
            (delay - 2e-12 * 2f64.ln()).abs() < 1e-9 * 2e-12,
            "{delay:e}"
        );
        let pole: f64 = fields[18].parse().unwrap();
        assert!((pole - 2e-12 * 2f64.ln()).abs() < 1e-9 * 2e-12);
    }

    #[test]
    fn slew_is_between_the_slew_thresholds_over_the_derate() {
        // A ramp whose slew reads 30 ps under derate 0.5 runs 20% to 80% in 15 ps
        let mut options = sample_options(0.0);
        options.thresholds.derate = 0.5;
        options.tr = 30e-12 * 0.5 / 0.6;
        let report = sample_report(&options);
        let source = &report.rows[0];
        let slew = source.slew(&options.thresholds).unwrap();
        assert!((slew - 30e-12).abs() < 1e-24, "{slew:e}");
        assert_eq!(source.delay(&options.thresholds, options.tr), Some(0.0));

        // Single pole under a step: ln 4 tau between 20% and 80%, over the derate
        options.tr = 0.0;
        let report = sample_report(&options);
        let slew = report.rows[1]
            .dominant_pole_slew(&options.thresholds)
            .unwrap();
        assert!((slew - 2e-12 * 4f64.ln() / 0.5).abs() < 1e-24, "{slew:e}");
    }

    #[test]
    fn unequal_rise_and_fall_thresholds_are_refused() {
        let text = crate::kit::SAMPLE_HEADER.replace(
            "output_threshold_pct_fall : 50.000000000",
            "output_threshold_pct_fall : 40.000000000",
        );
        let header = crate::kit::parse_header(&text, "sample").unwrap();
        let error = Thresholds::from_header(&header).unwrap_err();
        assert!(error.contains("output_threshold_pct_fall is 40"), "{error}");

        let mut header = crate::kit::parse_header(crate::kit::SAMPLE_HEADER, "sample").unwrap();
        header.slew_lower_threshold_pct_rise = 80.0;
        header.slew_lower_threshold_pct_fall = 80.0;
        assert!(Thresholds::from_header(&header).is_err());
        header.slew_lower_threshold_pct_rise = 0.0;
        header.slew_lower_threshold_pct_fall = 0.0;
        assert!(Thresholds::from_header(&header).is_err());
    }

    #[test]
    fn thresholds_are_listed_once_in_order() {
        let mut thresholds = sample_options(0.0).thresholds;
        assert_eq!(thresholds.all(), vec![0.2, 0.5, 0.8]);
        thresholds.extra = Some(0.5);
        assert_eq!(thresholds.all(), vec![0.2, 0.5, 0.8]);
        thresholds.extra = Some(0.1);
        assert_eq!(thresholds.all(), vec![0.1, 0.2, 0.5, 0.8]);
    }

    #[test]
    fn a_crossing_that_cannot_be_solved_is_written_as_failed() {
        let options = sample_options(0.0);
        let mut report = sample_report(&options);

        // A fit that no RC net gives
        let broken = Fit {
            n: f64::NAN,
            ..report.rows[1].fit.unwrap()
        };
        report.rows[1].points = points(Some(&broken), report.rows[1].m1, &options);
        let failures: Vec<_> = report.rows[1].failures().collect();
        assert_eq!(failures.len(), 3, "{failures:?}");
        assert!(report.rows[1].delay(&options.thresholds, 0.0).is_none());

        let mut text = Vec::new();
        write_rows(&mut text, &report, &options).unwrap();
        let text = String::from_utf8(text).unwrap();
        let row = text.lines().nth(4).unwrap();
        assert!(row.contains(",0.5,failed,,2.000000000e-12,,,,,"), "{row}");
        assert_eq!(pin_lines(&report, &options)[1][4], "failed");
    }

    #[test]
    fn pin_lines_print_the_driver_and_sinks_in_picoseconds() {
        let options = sample_options(0.0);
        let lines = pin_lines(&sample_report(&options), &options);
        assert_eq!(lines.len(), 2);
        assert_eq!(lines[0][3], "source");
        assert_eq!(lines[1][4], format!("{:.3}", 2.0 * 2f64.ln()));
        assert_eq!(lines[1][6], "2.000");
    }

    #[test]
    fn text_columns_take_the_longest_entry_in_either_order() {
        let options = sample_options(0.0);
        let short = vec![
            "n".to_string(),
            "a:Y".into(),
            "".into(),
            "source".into(),
            "0.000".into(),
            "1.000".into(),
            "0.000".into(),
            "0.000".into(),
        ];
        let long = vec![
            "n".to_string(),
            "u_core/a_reg[15]:A".into(),
            "nokit_inv".into(),
            "direct".into(),
            "12.500".into(),
            "1.000".into(),
            "100.000".into(),
            "0.000".into(),
        ];
        let print = |lines: Vec<Vec<String>>| {
            let mut table = PinTable::new(Format::Text, &options, false);
            let mut out = Vec::new();
            table.add(&mut out, lines).unwrap();
            assert!(out.is_empty(), "text is held until the end");
            table.finish(&mut out).unwrap();
            String::from_utf8(out).unwrap()
        };
        let forward = print(vec![short.clone(), long.clone()]);
        let backward = print(vec![long, short]);
        println!("{forward}{backward}");
        let widths = |text: &str| -> Vec<usize> { text.lines().map(|line| line.len()).collect() };
        assert_eq!(widths(&forward), widths(&backward));
        let header = forward.lines().next().unwrap();
        for line in forward.lines().chain(backward.lines()) {
            assert_eq!(line.len(), header.len(), "{line}");
        }
        assert!(
            forward.lines().nth(1).unwrap().contains(" -  "),
            "an empty cell prints as -"
        );

        // No net, no table
        assert_eq!(print(Vec::new()), "");
    }
}
