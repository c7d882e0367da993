// Driver characterisation in ngspice

pub mod config;
pub mod deck;
pub mod measure;
pub mod run;

use std::collections::HashMap;
use std::path::{Path, PathBuf};

use crate::kit::{self, Header, Kit};
use config::{Cell, Corner, Library};
use deck::{Template, Values};

/// Input slews of the tables, in seconds (table slew, between the kit's slew thresholds).
pub const SLEWS: [f64; 8] = [
    0.01e-9, 0.03e-9, 0.07e-9, 0.15e-9, 0.3e-9, 0.5e-9, 0.7e-9, 0.9e-9,
];

/// Output loads of the tables, in farads.
pub const LOADS: [f64; 8] = [
    0.5e-15, 1.2e-15, 2.5e-15, 5e-15, 10e-15, 20e-15, 40e-15, 80e-15,
];

/// Table point at which pin capacitance is measured (slew and load indices).
pub const PIN_POINT: (usize, usize) = (2, 2);

/// Time from the first input edge's end to the second edge, and from that to the end.
const SETTLE: f64 = 8e-9;

/// Output within this share of the rail counts as settled before the next edge.
const SETTLED: f64 = 0.01;

const T_START: f64 = 0.1e-9;
const OPTIONS: &str = "reltol=1e-4";
const T_STEP: f64 = 1e-12;
const T_MAX: f64 = 2e-12;

/// Everything measured for one cell at one corner, in SI units.
#[derive(Clone, Debug)]
pub struct CellModel {
    pub name: String,
    pub area: Option<f64>,
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub cell_rise: Vec<Vec<f64>>,
    pub cell_fall: Vec<Vec<f64>>,
    pub rise_transition: Vec<Vec<f64>>,
    pub fall_transition: Vec<Vec<f64>>,
    pub rise_energy: Vec<Vec<f64>>,
    pub fall_energy: Vec<Vec<f64>>,
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
    /// Leakage power with the input low and high.
    pub leakage_low: f64,
    pub leakage_high: f64,
}

/// Where decks come from and runs go.
pub struct Setup {
    pub kit: Kit,
    pub header: Header,
    pub decks: PathBuf,
    pub runs: PathBuf,
    pub workers: usize,
}

/// Numbers formatted for SPICE.
fn num(value: f64) -> String {
    format!("{value:e}")
}

fn ports(netlist: &Path, cell: &str) -> Result<String, String> {
    let mut nodes = Vec::new();
    for port in kit::netlist_ports(netlist, cell)? {
        let node = match port.to_ascii_uppercase().as_str() {
            "A" => "a{point}",
            "Y" => "y{point}",
            "VPWR" | "VPB" => "s{point}",
            "VGND" | "VNB" => "0",
            other => {
                return Err(format!(
                    "{}: {cell} has port {other}, which no deck drives",
                    netlist.display()
                ))
            }
        };
        nodes.push(node);
    }
    for needed in ["a{point}", "y{point}", "s{point}", "0"] {
        if !nodes.contains(&needed) {
            return Err(format!(
                "{}: {cell} lacks a port for {needed}",
                netlist.display()
            ));
        }
    }
    Ok(nodes.join(" "))
}

/// Fields shared by every deck of one cell and corner.
pub fn globals(setup: &Setup, cell: &Cell, corner: &Corner) -> Result<Values, String> {
    let header = &setup.header;
    let vdd = corner.vdd;
    let level = |pct: f64| num(vdd * pct / 100.0);
    let mut values = Values::new();
    let mut set = |k: &str, v: String| {
        values.insert(k.to_string(), v);
    };
    set("cell", cell.name.clone());
    set("corner", corner.name.clone());
    set("models", setup.kit.models().display().to_string());
    set("process", corner.process.clone());
    set(
        "netlist",
        std::fs::canonicalize(&cell.netlist)
            .map_err(|e| format!("{}: {e}", cell.netlist.display()))?
            .display()
            .to_string(),
    );
    set("temp", num(corner.temp));
    set("options", OPTIONS.to_string());
    set("vdd", num(vdd));
    set("ports", ports(&cell.netlist, &cell.name)?);
    set("in_rise", level(header.input_threshold_pct_rise));
    set("in_fall", level(header.input_threshold_pct_fall));
    set("out_rise", level(header.output_threshold_pct_rise));
    set("out_fall", level(header.output_threshold_pct_fall));
    set(
        "slew_lower_rise",
        level(header.slew_lower_threshold_pct_rise),
    );
    set(
        "slew_upper_rise",
        level(header.slew_upper_threshold_pct_rise),
    );
    set(
        "slew_lower_fall",
        level(header.slew_lower_threshold_pct_fall),
    );
    set(
        "slew_upper_fall",
        level(header.slew_upper_threshold_pct_fall),
    );
    set("t_step", num(T_STEP));
    set("t_max", num(T_MAX));
    Ok(values)
}

/// Edge times of a point whose input rises, settles and falls.
struct Schedule {
    t_rise: f64,
    t_fall: f64,
    t_stop: f64,
}

fn schedule(header: &Header, longest_slew: f64) -> Schedule {
    let ramp = header
        .ramp_time(longest_slew, true)
        .max(header.ramp_time(longest_slew, false));
    let t_fall = T_START + ramp + SETTLE;
    Schedule {
        t_rise: T_START,
        t_fall,
        t_stop: t_fall + ramp + SETTLE,
    }
}

fn switching_point(header: &Header, when: &Schedule, index: usize, slew: f64, load: f64) -> Values {
    let mut values = Values::new();
    let mut set = |k: &str, v: String| {
        values.insert(k.to_string(), v);
    };
    set("point", index.to_string());
    set("slew", format!("{}", slew * 1e9));
    set("load", format!("{}", load * 1e12));
    set("load_farad", num(load));
    set("t_rise", num(when.t_rise));
    set(
        "t_rise_end",
        num(when.t_rise + header.ramp_time(slew, true)),
    );
    set("t_fall", num(when.t_fall));
    set(
        "t_fall_end",
        num(when.t_fall + header.ramp_time(slew, false)),
    );
    values
}

/// The table point of a measurement named `..._INDEX`.
fn point_of(name: &str) -> String {
    match name
        .rsplit('_')
        .next()
        .and_then(|i| i.parse::<usize>().ok())
    {
        Some(index) if index < SLEWS.len() * LOADS.len() => point_name(index),
        _ => format!("measurement {name}"),
    }
}

fn point_name(index: usize) -> String {
    let (i, j) = (index / LOADS.len(), index % LOADS.len());
    format!(
        "point {index} (slew {} ns, load {} pF)",
        SLEWS[i] * 1e9,
        LOADS[j] * 1e12
    )
}

/// The three decks of one cell and corner.
struct Decks {
    delay: String,
    pincap: String,
    leakage: String,
    schedule: Schedule,
}

fn build_decks(setup: &Setup, cell: &Cell, corner: &Corner) -> Result<Decks, String> {
    let globals = globals(setup, cell, corner)?;
    let header = &setup.header;

    let when = schedule(header, SLEWS[SLEWS.len() - 1]);
    let mut points = Vec::new();
    for (i, &slew) in SLEWS.iter().enumerate() {
        for (j, &load) in LOADS.iter().enumerate() {
            points.push(switching_point(
                header,
                &when,
                i * LOADS.len() + j,
                slew,
                load,
            ));
        }
    }
    let mut fields = globals.clone();
    fields.insert("t_stop".into(), num(when.t_stop));
    let delay = Template::read(&setup.decks.join("delay.sp"))?.render(&fields, &points)?;

    let (si, li) = PIN_POINT;
    let pin_when = schedule(header, SLEWS[si]);
    let pin_points = [switching_point(header, &pin_when, 0, SLEWS[si], LOADS[li])];
    let mut fields = globals.clone();
    fields.insert("t_stop".into(), num(pin_when.t_stop));
    let pincap = Template::read(&setup.decks.join("pincap.sp"))?.render(&fields, &pin_points)?;

    let mut low = Values::new();
    low.insert("point".into(), "0".into());
    low.insert("input".into(), "0".into());
    let mut high = Values::new();
    high.insert("point".into(), "1".into());
    high.insert("input".into(), num(corner.vdd));
    let leakage =
        Template::read(&setup.decks.join("leakage.sp"))?.render(&globals, &[low, high])?;

    Ok(Decks {
        delay,
        pincap,
        leakage,
        schedule: when,
    })
}

fn check_settled(
    values: &HashMap<String, f64>,
    deck: &str,
    index: usize,
    point: &str,
    vdd: f64,
) -> Result<(), String> {
    let low = measure::take(values, deck, &format!("low_before_fall_{index}"), point)?;
    let high = measure::take(values, deck, &format!("high_at_end_{index}"), point)?;
    if low > SETTLED * vdd || high < (1.0 - SETTLED) * vdd {
        return Err(format!(
            "{deck}: {point}: output not settled before the next edge ({low:.4} V low, {high:.4} V high)"
        ));
    }
    Ok(())
}

fn grid<F: Fn(usize) -> Result<f64, String>>(value: F) -> Result<Vec<Vec<f64>>, String> {
    (0..SLEWS.len())
        .map(|i| {
            (0..LOADS.len())
                .map(|j| value(i * LOADS.len() + j))
                .collect()
        })
        .collect()
}

/// Turn the three logs of one cell and corner into its model.
fn assemble(
    setup: &Setup,
    cell: &Cell,
    corner: &Corner,
    decks: &Decks,
    logs: [&str; 3],
) -> Result<CellModel, String> {
    let label = |deck: &str| format!("{} {} {deck}", cell.name, corner.name);
    let vdd = corner.vdd;
    let derate = setup.header.slew_derate_from_library;

    // Leakage power with the input low and high
    let deck = label("leakage.sp");
    let state = |name: &str| {
        if name.ends_with("_0") {
            "input low"
        } else {
            "input high"
        }
        .to_string()
    };
    let values = measure::parse(&deck, logs[2], &state)?;
    let leakage_low = vdd * measure::take(&values, &deck, "leakage_0", "input low")?;
    let leakage_high = vdd * measure::take(&values, &deck, "leakage_1", "input high")?;

    // Delay, transition and internal energy
    let deck = label("delay.sp");
    let values = measure::parse(&deck, logs[0], &point_of)?;
    for index in 0..SLEWS.len() * LOADS.len() {
        check_settled(&values, &deck, index, &point_name(index), vdd)?;
    }
    let get = |name: &str, index: usize| {
        measure::take(
            &values,
            &deck,
            &format!("{name}_{index}"),
            &point_name(index),
        )
    };
    let positive = |name: &str, index: usize| -> Result<f64, String> {
        let value = get(name, index)?;
        if value <= 0.0 {
            return Err(format!(
                "{deck}: {}: {name} is {value:e}, not positive",
                point_name(index)
            ));
        }
        Ok(value)
    };
    let when = &decks.schedule;
    let fall_window = when.t_fall - when.t_rise;
    let rise_window = when.t_stop - when.t_fall;
    let model = CellModel {
        name: cell.name.clone(),
        area: None,
        slews: SLEWS.to_vec(),
        loads: LOADS.to_vec(),
        cell_rise: grid(|k| get("cell_rise", k))?,
        cell_fall: grid(|k| get("cell_fall", k))?,
        rise_transition: grid(|k| Ok(positive("rise_transition", k)? / derate))?,
        fall_transition: grid(|k| Ok(positive("fall_transition", k)? / derate))?,
        // The supply delivers C V^2 to a rising output; half of it is stored in the load
        rise_energy: grid(|k| {
            let load = LOADS[k % LOADS.len()];
            Ok(-vdd * get("charge_rise", k)? - leakage_low * rise_window - load * vdd * vdd)
        })?,
        fall_energy: grid(|k| Ok(-vdd * get("charge_fall", k)? - leakage_high * fall_window))?,
        rise_capacitance: 0.0,
        fall_capacitance: 0.0,
        leakage_low,
        leakage_high,
    };

    // Input charge over each swing
    let deck = label("pincap.sp");
    let values = measure::parse(&deck, logs[1], &|_| "pin point".to_string())?;
    let point = "pin point";
    check_settled(&values, &deck, 0, point, vdd)?;
    let rise = measure::take(&values, &deck, "charge_in_rise_0", point)?;
    let fall = measure::take(&values, &deck, "charge_in_fall_0", point)?;
    // The source sinks the charge of a rising input, so ngspice reports it negative
    let rise_capacitance = -rise / vdd;
    let fall_capacitance = fall / vdd;
    if rise_capacitance <= 0.0 || fall_capacitance <= 0.0 {
        return Err(format!(
            "{deck}: input charge has the wrong sign ({rise:e} C rise, {fall:e} C fall)"
        ));
    }
    Ok(CellModel {
        rise_capacitance,
        fall_capacitance,
        ..model
    })
}

/// Characterise every cell of `cells` at every corner of `corners`.
pub fn characterise(
    setup: &Setup,
    library: &Library,
    cells: &[Cell],
    corners: &[Corner],
) -> Result<Vec<(Corner, Vec<CellModel>)>, String> {
    let mut jobs = Vec::new();
    let mut plans = Vec::new();
    for corner in corners {
        for cell in cells {
            let decks = build_decks(setup, cell, corner)?;
            let dir = setup
                .runs
                .join(&library.name)
                .join(&corner.name)
                .join(&cell.name);
            for (name, text) in [
                ("delay", &decks.delay),
                ("pincap", &decks.pincap),
                ("leakage", &decks.leakage),
            ] {
                jobs.push(run::Job {
                    dir: dir.join(name),
                    deck: text.clone(),
                    label: format!("{} {} {name}.sp", cell.name, corner.name),
                    env: Vec::new(),
                });
            }
            plans.push((corner.clone(), cell.clone(), decks));
        }
    }

    let logs = run::run_all(&jobs, setup.workers);
    let mut faults = Vec::new();
    let mut results: Vec<(Corner, Vec<CellModel>)> =
        corners.iter().map(|c| (c.clone(), Vec::new())).collect();
    for (index, (corner, cell, decks)) in plans.iter().enumerate() {
        let three = &logs[index * 3..index * 3 + 3];
        let texts: Result<Vec<&str>, String> = three
            .iter()
            .map(|r| r.as_ref().map(|s| s.as_str()).map_err(|e| e.clone()))
            .collect();
        let model = texts.and_then(|t| assemble(setup, cell, corner, decks, [t[0], t[1], t[2]]));
        let model = model.and_then(|mut m| {
            if cell.kit {
                m.area = Some(setup.kit.cell_area(&cell.name)?);
            }
            Ok(m)
        });
        match model {
            Ok(model) => results
                .iter_mut()
                .find(|(c, _)| c == corner)
                .unwrap()
                .1
                .push(model),
            Err(error) => faults.push(error),
        }
    }
    if !faults.is_empty() {
        return Err(faults.join("\n"));
    }
    Ok(results)
}

#[cfg(test)]
mod tests {
    use super::*;

    const VDD: f64 = 1.2;
    const LEAKAGE: f64 = 1e-12;

    fn setup() -> Setup {
        Setup {
            kit: Kit {
                root: PathBuf::from("nokit"),
            },
            header: kit::parse_header(kit::SAMPLE_HEADER, "test").unwrap(),
            decks: PathBuf::from("decks"),
            runs: PathBuf::from("runs"),
            workers: 1,
        }
    }

    fn cell() -> Cell {
        Cell {
            name: "olva_inv_svt".into(),
            netlist: PathBuf::from("cells/olva_inv_svt.spice"),
            kit: false,
        }
    }

    fn corner() -> Corner {
        Corner {
            name: "tt_025C_1v20".into(),
            process: "tt".into(),
            vdd: VDD,
            temp: 25.0,
        }
    }

    fn decks(setup: &Setup) -> Decks {
        Decks {
            delay: String::new(),
            pincap: String::new(),
            leakage: String::new(),
            schedule: schedule(&setup.header, SLEWS[SLEWS.len() - 1]),
        }
    }

    /// A delay log in which each point's supply gives its load C V^2 plus 2 fC times VDD on a rising output.
    fn delay_log(change: &dyn Fn(&str, usize, f64) -> Option<f64>) -> String {
        let mut log = String::from("Circuit: * OLVA delay\n");
        for k in 0..SLEWS.len() * LOADS.len() {
            let load = LOADS[k % LOADS.len()];
            for (name, value) in [
                ("cell_rise", 30e-12 + k as f64 * 1e-12),
                ("cell_fall", 20e-12 + k as f64 * 1e-12),
                ("rise_transition", 40e-12 + k as f64 * 1e-12),
                ("fall_transition", 25e-12 + k as f64 * 1e-12),
                ("low_before_fall", 0.001),
                ("high_at_end", VDD - 0.001),
                ("charge_rise", -(load * VDD + 2e-15)),
                ("charge_fall", -1e-15),
            ] {
                if let Some(value) = change(name, k, value) {
                    log.push_str(&format!("{name}_{k} = {value:e}\n"));
                }
            }
        }
        log
    }

    fn pincap_log(rise: f64, fall: f64) -> String {
        format!(
            "charge_in_rise_0 = {rise:e}\ncharge_in_fall_0 = {fall:e}\nlow_before_fall_0 = 0.001\nhigh_at_end_0 = {}\n",
            VDD - 0.001
        )
    }

    fn leakage_log() -> String {
        format!(
            "leakage_0 = {:e}\nleakage_1 = {:e}\n",
            LEAKAGE / VDD,
            3.0 * LEAKAGE / VDD
        )
    }

    fn model(delay: &str, pincap: &str) -> Result<CellModel, String> {
        let setup = setup();
        assemble(
            &setup,
            &cell(),
            &corner(),
            &decks(&setup),
            [delay, pincap, &leakage_log()],
        )
    }

    #[test]
    fn energy_less_load_and_leakage() {
        let setup = setup();
        let when = decks(&setup).schedule;
        let model = model(&delay_log(&|_, _, v| Some(v)), &pincap_log(-4e-15, 4.2e-15)).unwrap();
        let rise = 2e-15 * VDD - LEAKAGE * (when.t_stop - when.t_fall);
        let fall = 1e-15 * VDD - 3.0 * LEAKAGE * (when.t_fall - when.t_rise);
        assert!(
            (model.rise_energy[3][6] - rise).abs() < 1e-21,
            "{} against {rise}",
            model.rise_energy[3][6]
        );
        assert!(
            (model.fall_energy[0][0] - fall).abs() < 1e-21,
            "{} against {fall}",
            model.fall_energy[0][0]
        );
        assert_eq!(model.leakage_low, LEAKAGE);
        assert!((model.leakage_high - 3.0 * LEAKAGE).abs() < 1e-24);
    }

    #[test]
    fn tables_keep_slew_rows_and_load_columns() {
        let model = model(&delay_log(&|_, _, v| Some(v)), &pincap_log(-4e-15, 4.2e-15)).unwrap();
        // Point k is slew k / 8 and load k % 8
        assert!((model.cell_rise[2][5] - (30e-12 + 21e-12)).abs() < 1e-20);
        assert!((model.fall_transition[6][0] - (25e-12 + 48e-12)).abs() < 1e-20);
    }

    #[test]
    fn pin_capacitance_from_input_charge() {
        let built = model(&delay_log(&|_, _, v| Some(v)), &pincap_log(-4e-15, 4.2e-15)).unwrap();
        assert!((built.rise_capacitance - 4e-15 / VDD).abs() < 1e-27);
        assert!((built.fall_capacitance - 4.2e-15 / VDD).abs() < 1e-27);
        let error = model(&delay_log(&|_, _, v| Some(v)), &pincap_log(4e-15, 4.2e-15)).unwrap_err();
        assert!(error.contains("wrong sign"), "{error}");
    }

    #[test]
    fn output_just_past_settle_limit_fails() {
        let pincap = pincap_log(-4e-15, 4.2e-15);
        let just_in = delay_log(&|name, k, v| {
            Some(if name == "low_before_fall" && k == 9 {
                0.0099 * VDD
            } else {
                v
            })
        });
        assert!(model(&just_in, &pincap).is_ok());
        let just_out = delay_log(&|name, k, v| {
            Some(if name == "low_before_fall" && k == 9 {
                0.0101 * VDD
            } else {
                v
            })
        });
        let error = model(&just_out, &pincap).unwrap_err();
        assert!(
            error.contains("point 9") && error.contains("not settled"),
            "{error}"
        );
        let high = delay_log(&|name, k, v| {
            Some(if name == "high_at_end" && k == 30 {
                0.9899 * VDD
            } else {
                v
            })
        });
        assert!(model(&high, &pincap).unwrap_err().contains("point 30"));
    }

    #[test]
    fn non_positive_transition_fails() {
        let pincap = pincap_log(-4e-15, 4.2e-15);
        let log = delay_log(&|name, k, v| {
            Some(if name == "rise_transition" && k == 12 {
                -1e-13
            } else {
                v
            })
        });
        let error = model(&log, &pincap).unwrap_err();
        assert!(
            error.contains("point 12") && error.contains("rise_transition"),
            "{error}"
        );
    }

    #[test]
    fn missing_measurement_names_deck_and_point() {
        let pincap = pincap_log(-4e-15, 4.2e-15);
        let log = delay_log(&|name, k, v| {
            if name == "cell_fall" && k == 63 {
                None
            } else {
                Some(v)
            }
        });
        let error = model(&log, &pincap).unwrap_err();
        assert!(
            error.contains("delay.sp") && error.contains("point 63 (slew 0.9 ns, load 0.08 pF)"),
            "{error}"
        );
    }

    #[test]
    fn truncated_log_fails() {
        let log = delay_log(&|_, _, v| Some(v));
        let cut = &log[..log.len() / 2];
        assert!(model(cut, &pincap_log(-4e-15, 4.2e-15))
            .unwrap_err()
            .contains("is missing"));
    }
}
