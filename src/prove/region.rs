// Validated region from the dense sweep

use std::io::Read;

use crate::region::{self, Bin, Tally, K_BINS, K_EDGES, L_BINS, L_EDGES};

/// Columns of the study's dense CSV that the region reads.
const COLUMNS: [&str; 7] = [
    "net",
    "copy",
    "method",
    "k",
    "l",
    "delay_error",
    "slew_error",
];

/// Whether a net is one of the seed-1 random cases.
pub fn seed_one(net: &str) -> bool {
    net.starts_with("random_tree_s1_") || net.starts_with("random_mesh_s1_")
}

/// Bins of the region with what they were measured from.
#[derive(Clone, Debug, PartialEq)]
pub struct Measured {
    pub bins: Vec<Bin>,
    /// Rows of the CSV, and those of seed-1 h-gamma points that were binned
    pub rows: usize,
    pub binned: usize,
    pub nets: usize,
    pub copies: Vec<String>,
}

/// Tally every seed-1 h-gamma point of a dense CSV into the region's bins.
pub fn measure(input: impl Read, source: &str) -> Result<Measured, String> {
    let mut reader = csv::ReaderBuilder::new()
        .has_headers(true)
        .from_reader(input);
    let header = reader
        .headers()
        .map_err(|e| format!("{source}:1: {e}"))?
        .clone();
    let mut column = [0; COLUMNS.len()];
    for (slot, name) in column.iter_mut().zip(COLUMNS) {
        *slot = header
            .iter()
            .position(|field| field == name)
            .ok_or_else(|| format!("{source}:1: no column {name}"))?;
    }
    let [net, copy, method, k, l, delay, slew] = column;

    let mut tallies = vec![Tally::default(); K_BINS * L_BINS];
    let mut rows = 0;
    let mut binned = 0;
    let mut nets = std::collections::BTreeSet::new();
    let mut copies = std::collections::BTreeSet::new();
    for record in reader.records() {
        let record = record.map_err(|e| format!("{source}: {e}"))?;
        rows += 1;
        let line = record.position().map_or(rows + 1, |p| p.line() as usize);
        let text = |index: usize| record.get(index).unwrap_or("");
        let number = |index: usize| -> Result<f64, String> {
            let field = text(index);
            match field.parse::<f64>() {
                Ok(value) if value.is_finite() => Ok(value),
                _ => Err(format!(
                    "{source}:{line}: {} is '{field}', not a number",
                    COLUMNS[column.iter().position(|&c| c == index).unwrap_or(0)]
                )),
            }
        };
        if text(method) != "hgamma" || !seed_one(text(net)) {
            continue;
        }
        let (k, l) = (number(k)?, number(l)?);
        let (delay, slew) = (number(delay)?, number(slew)?);
        let k_bins = region::bins_of(&K_EDGES, k);
        let l_bins = region::bins_of(&L_EDGES, l);
        if k_bins.is_empty() || l_bins.is_empty() {
            return Err(format!("{source}:{line}: k = {k}, l = {l} lie in no bin"));
        }
        for &k_bin in &k_bins {
            for &l_bin in &l_bins {
                tallies[region::index(k_bin, l_bin)].add(delay, slew);
            }
        }
        binned += 1;
        nets.insert(text(net).to_string());
        copies.insert(text(copy).to_string());
    }
    if binned == 0 {
        return Err(format!(
            "{source}: no h-gamma point of a seed-1 case in {rows} rows"
        ));
    }

    let edge = |edges: &[f64], bin: usize| {
        (
            edges[bin],
            edges.get(bin + 1).copied().unwrap_or(f64::INFINITY),
        )
    };
    let mut bins = Vec::with_capacity(tallies.len());
    for k_bin in 0..K_BINS {
        for l_bin in 0..L_BINS {
            let tally = tallies[region::index(k_bin, l_bin)];
            bins.push(Bin {
                k: edge(&K_EDGES, k_bin),
                l: edge(&L_EDGES, l_bin),
                points: tally.points,
                delay: tally.delay,
                slew: tally.slew,
                inside: tally.inside(),
            });
        }
    }
    Ok(Measured {
        bins,
        rows,
        binned,
        nets: nets.len(),
        copies: copies.into_iter().collect(),
    })
}

fn edge_text(value: f64) -> String {
    match value.is_finite() {
        true => format!("{value:?}"),
        false => "f64::INFINITY".into(),
    }
}

/// Row type of src/validity.rs, declared there so that the table imports nothing from the crate.
const BIN_TYPE: &str = "\
/// One (k, l) bin with the study's figures and its verdict.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bin {
    pub k: (f64, f64),
    pub l: (f64, f64),
    pub points: usize,
    /// Signed relative error of the largest magnitude, 0 for an empty bin
    pub delay: f64,
    pub slew: f64,
    pub inside: bool,
}
";

/// Text of src/validity.rs, with the command and the run in its first lines.
pub fn source(measured: &Measured, command: &str, run: &str) -> String {
    let inside = measured.bins.iter().filter(|bin| bin.inside).count();
    let mut text = format!(
        "// Validated region of h-gamma, generated\n\
         //\n\
         // Generated by `{command}`; do not edit. Rerun `make region` to renew it.\n\
         // Run: {run}.\n\
         // Read {} rows, of which {} h-gamma points of {} seed-1 nets in the copies {} were binned.\n\
         // A bin is inside with at least {} points and worst delay and slew errors within {}%.\n\
         // {inside} of {} bins are inside.\n\n\
         {BIN_TYPE}\n\
         /// Bins k-major: k, l, points, worst signed delay and slew errors, verdict.\n\
         #[rustfmt::skip]\n\
         pub const BINS: [Bin; {}] = [\n",
        measured.rows,
        measured.binned,
        measured.nets,
        measured.copies.join(", "),
        region::MIN_POINTS,
        region::LIMIT * 100.0,
        measured.bins.len(),
        measured.bins.len(),
    );
    for bin in &measured.bins {
        text.push_str(&format!(
            "    Bin {{ k: ({}, {}), l: ({}, {}), points: {}, delay: {:.6}, slew: {:.6}, inside: {} }},\n",
            edge_text(bin.k.0),
            edge_text(bin.k.1),
            edge_text(bin.l.0),
            edge_text(bin.l.1),
            bin.points,
            bin.delay,
            bin.slew,
            bin.inside
        ));
    }
    text.push_str("];\n");
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    const HEADER: &str = "net,copy,rd_ohm,sink,position,input,elmore_multiple,k,n,l,\
method,route,delay_s,reference_delay_s,delay_error,slew_s,reference_slew_s,slew_error";

    fn row(net: &str, method: &str, k: &str, l: &str, delay: &str, slew: &str) -> String {
        format!("{net},as_read,,s1:A,far,ramp,{l},{k},1.0,{l},{method},direct,1e-12,1e-12,{delay},1e-12,1e-12,{slew}")
    }

    /// An h-gamma row of a seed-1 net.
    fn point(k: &str, l: &str, delay: &str, slew: &str) -> String {
        row("random_tree_s1_001", "hgamma", k, l, delay, slew)
    }

    fn csv(rows: &[String]) -> String {
        let mut text = HEADER.to_string();
        for row in rows {
            text.push('\n');
            text.push_str(row);
        }
        text.push('\n');
        text
    }

    #[test]
    fn points_fill_their_bins_and_other_rows_are_passed_over() {
        let mut rows: Vec<String> = (0..20)
            .map(|_| point("0.55", "0.5", "0.01", "-0.02"))
            .collect();
        rows.push(row(
            "random_tree_s2_001",
            "hgamma",
            "0.55",
            "0.3",
            "0.3",
            "0.3",
        ));
        rows.push(row("fork_li1", "hgamma", "0.55", "0.3", "0.3", "0.3"));
        rows.push(row(
            "random_mesh_s1_002",
            "elmore",
            "0.55",
            "0.3",
            "0.3",
            "0.3",
        ));
        let measured = measure(csv(&rows).as_bytes(), "dense.csv").unwrap();
        assert_eq!((measured.rows, measured.binned, measured.nets), (23, 20, 1));

        // On the l edge at 0.5: both bins beside it hold all 20 points
        for l_bin in [3, 4] {
            let bin = measured.bins[region::index(5, l_bin)];
            assert_eq!(bin.points, 20);
            assert!(bin.inside);
            assert_eq!((bin.delay, bin.slew), (0.01, -0.02));
        }
        assert!(!measured.bins[region::index(5, 2)].inside, "empty bin");

        let text = source(&measured, "olva prove region", "a test");
        assert!(text.starts_with("// Validated region of h-gamma, generated\n"));
        assert!(text.contains("Generated by `olva prove region`"));
        assert_eq!(read_rows(&text), measured.bins);
        assert!(text.contains("l: (10.0, f64::INFINITY)"));
    }

    /// Read the rows of a generated table back into bins.
    fn read_rows(text: &str) -> Vec<Bin> {
        let number = |word: &str| match word {
            "f64::INFINITY" => f64::INFINITY,
            _ => word.parse().unwrap(),
        };
        let mut bins = Vec::new();
        for row in text
            .lines()
            .filter_map(|line| line.trim().strip_prefix("Bin {"))
        {
            let words: Vec<&str> = row
                .split(|c: char| c.is_whitespace() || "(),}".contains(c))
                .filter(|word| !word.is_empty())
                .collect();
            let labels = [words[0], words[3], words[6], words[8], words[10], words[12]];
            assert_eq!(
                labels,
                ["k:", "l:", "points:", "delay:", "slew:", "inside:"]
            );
            bins.push(Bin {
                k: (number(words[1]), number(words[2])),
                l: (number(words[4]), number(words[5])),
                points: words[7].parse().unwrap(),
                delay: number(words[9]),
                slew: number(words[11]),
                inside: words[13].parse().unwrap(),
            });
        }
        bins
    }

    #[test]
    fn generated_rows_read_back_as_the_bins_they_came_from() {
        let bins = vec![
            Bin {
                k: (0.0, 0.1),
                l: (0.0, 0.05),
                points: 596,
                delay: 1.372916,
                slew: -0.994167,
                inside: false,
            },
            Bin {
                k: (0.3, 0.4),
                l: (10.0, f64::INFINITY),
                points: 558,
                delay: -0.016995,
                slew: 0.009305,
                inside: true,
            },
            Bin {
                k: (2.0, f64::INFINITY),
                l: (5.0, 10.0),
                points: 0,
                delay: 0.0,
                slew: 0.0,
                inside: false,
            },
        ];
        let measured = Measured {
            bins: bins.clone(),
            rows: 10,
            binned: 8,
            nets: 2,
            copies: vec!["as_read".into(), "c5".into()],
        };
        let text = source(&measured, "olva prove region", "a test");
        assert_eq!(read_rows(&text), bins);
        assert!(text.contains("pub struct Bin {"));
        assert!(text.contains("pub const BINS: [Bin; 3] = ["));
        assert!(
            !text.lines().any(|line| line.starts_with("use ")),
            "the table imports nothing"
        );
    }

    #[test]
    fn the_committed_table_is_what_the_generator_writes() {
        let committed = include_str!("../validity.rs");
        let after = |prefix: &str| {
            let line = committed.lines().find(|line| line.starts_with(prefix));
            line.expect(prefix).strip_prefix(prefix).unwrap()
        };
        let command = after("// Generated by `").split_once('`').unwrap().0;
        let run = after("// Run: ").strip_suffix('.').unwrap();
        let read = after("// Read ").strip_suffix(" were binned.").unwrap();
        let (rows, read) = read.split_once(" rows, of which ").unwrap();
        let (binned, read) = read.split_once(" h-gamma points of ").unwrap();
        let (nets, copies) = read.split_once(" seed-1 nets in the copies ").unwrap();

        let measured = Measured {
            bins: crate::validity::BINS.to_vec(),
            rows: rows.parse().unwrap(),
            binned: binned.parse().unwrap(),
            nets: nets.parse().unwrap(),
            copies: copies.split(", ").map(String::from).collect(),
        };
        assert_eq!(read_rows(committed), measured.bins);
        assert_eq!(source(&measured, command, run), committed);
    }

    #[test]
    fn a_missing_column_fails_naming_it() {
        let text = csv(&[]).replace(",slew_error", "");
        let error = measure(text.as_bytes(), "dense.csv").unwrap_err();
        assert_eq!(error, "dense.csv:1: no column slew_error");
    }

    #[test]
    fn a_garbled_number_fails_naming_its_line() {
        let rows = vec![
            point("0.55", "0.5", "0.01", "0.01"),
            point("0.55", "0.5", "1.0x", "0.01"),
        ];
        let error = measure(csv(&rows).as_bytes(), "dense.csv").unwrap_err();
        assert!(
            error.starts_with("dense.csv:3: delay_error is '1.0x'"),
            "{error}"
        );

        // A row without k, or with an l that is not a number
        for (k, l, expected) in [
            ("", "0.5", "dense.csv:2: k is ''"),
            ("0.5", "nan", "dense.csv:2: l is 'nan'"),
        ] {
            let rows = vec![point(k, l, "0.01", "0.01")];
            let error = measure(csv(&rows).as_bytes(), "dense.csv").unwrap_err();
            assert!(error.starts_with(expected), "{error}");
        }
    }

    #[test]
    fn an_empty_csv_fails() {
        assert!(measure("".as_bytes(), "dense.csv").is_err());
        let error = measure(csv(&[]).as_bytes(), "dense.csv").unwrap_err();
        assert!(error.contains("no h-gamma point"), "{error}");
    }
}
