// h-gamma table build

use std::fmt::Write as _;
use std::path::PathBuf;
use std::time::Instant;

#[allow(dead_code)]
#[path = "src/gamma.rs"]
mod gamma;
#[allow(dead_code)]
#[path = "src/grid.rs"]
mod grid;

fn append(bytes: &mut Vec<u8>, table: &grid::Table) {
    for value in &table.values {
        bytes.extend_from_slice(&value.to_le_bytes());
    }
    bytes.extend(table.flags.iter().map(|&flag| flag as u8));
}

/// One CSV line of the table figures that olva tables prints.
fn describe(name: &str, alpha: f64, table: &grid::Table, checked: &grid::Checked) -> String {
    let at = table
        .axes
        .iter()
        .zip(&checked.worst_at)
        .map(|(axis, value)| format!("{} = {value:.4}", axis.name))
        .collect::<Vec<_>>()
        .join(" ");
    format!(
        "{name},{alpha},{},{},{},{},{:e},{at},{}",
        table.values.len(),
        checked.points,
        checked.flagged,
        table.flags.len(),
        checked.worst,
        checked.stays_above
    )
}

fn main() {
    println!("cargo:rerun-if-changed=build.rs");
    println!("cargo:rerun-if-changed=src/gamma.rs");
    println!("cargo:rerun-if-changed=src/grid.rs");

    let start = Instant::now();
    let mut bytes = Vec::new();
    let mut summary =
        String::from("table,threshold,points,checks,flagged,cells,worst,worst_at,stays_above\n");

    // Solve and check the step and ramp tables of every threshold
    for alpha in grid::THRESHOLDS {
        let (step, checked) = grid::build(&[grid::K, grid::N], |at| {
            gamma::step_crossing(at[0], at[1], alpha).map(|crossing| crossing.x())
        })
        .unwrap_or_else(|reason| panic!("step table at {alpha}: {reason}"));
        writeln!(summary, "{}", describe("step", alpha, &step, &checked)).unwrap();
        append(&mut bytes, &step);

        let (ramp, checked) = grid::build(&[grid::K, grid::L, grid::N], |at| {
            gamma::ramp_crossing(at[0], at[2], at[1], alpha)
        })
        .unwrap_or_else(|reason| panic!("ramp table at {alpha}: {reason}"));
        writeln!(summary, "{}", describe("ramp", alpha, &ramp, &checked)).unwrap();
        append(&mut bytes, &ramp);
    }
    writeln!(
        summary,
        "size,{},{:.1}",
        bytes.len(),
        start.elapsed().as_secs_f64()
    )
    .unwrap();

    // Write the tables and their figures, which olva tables prints
    let out = PathBuf::from(std::env::var_os("OUT_DIR").expect("OUT_DIR is set by cargo"));
    std::fs::write(out.join("tables.bin"), &bytes).expect("cannot write tables.bin");
    std::fs::write(out.join("tables.txt"), &summary).expect("cannot write tables.txt");
}
