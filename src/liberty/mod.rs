// NLDM Liberty writer

pub mod read;

use std::fmt::Write;

use crate::char::config::Corner;
use crate::char::CellModel;
use crate::kit::Header;

/// A number with six significant digits in plain notation.
pub fn number(value: f64) -> String {
    if value == 0.0 || !value.is_finite() {
        return "0".to_string();
    }
    let magnitude = value.abs().log10().floor() as i32;
    let decimals = (5 - magnitude).clamp(1, 15) as usize;
    format!("{value:.decimals$}")
}

fn list(values: &[f64], scale: f64) -> String {
    values
        .iter()
        .map(|v| number(v / scale))
        .collect::<Vec<_>>()
        .join(", ")
}

fn indices(out: &mut String, indent: &str, model: &CellModel, scales: &Scales) {
    let _ = writeln!(
        out,
        "{indent}index_1 (\"{}\");",
        list(&model.slews, scales.time)
    );
    let _ = writeln!(
        out,
        "{indent}index_2 (\"{}\");",
        list(&model.loads, scales.capacitance)
    );
}

/// Library name for a corner, as in `olva_1v8__tt_025C_1v80`.
pub fn library_name(library: &str, corner: &Corner) -> String {
    format!("{library}__{}", corner.name)
}

struct Templates {
    delay: String,
    energy: String,
}

struct Scales {
    time: f64,
    capacitance: f64,
    leakage: f64,
    energy: f64,
}

fn table(
    out: &mut String,
    kind: &str,
    template: &str,
    model: &CellModel,
    values: &[Vec<f64>],
    value_scale: f64,
    scales: &Scales,
) {
    let _ = writeln!(out, "                {kind} (\"{template}\") {{");
    indices(out, "                    ", model, scales);
    let rows: Vec<String> = values
        .iter()
        .map(|row| format!("\"{}\"", list(row, value_scale)))
        .collect();
    let _ = writeln!(
        out,
        "                    values ({});",
        rows.join(", \\\n                        ")
    );
    let _ = writeln!(out, "                }}");
}

/// Write one library for one corner.
///
/// Units, thresholds and slew derate are the kit header's. The nominal point, operating
/// conditions and voltage map are the corner's, because the kit has no header at reduced supplies.
pub fn write(
    name: &str,
    header: &Header,
    corner: &Corner,
    models: &[CellModel],
    provenance: &[String],
) -> Result<String, String> {
    let scales = Scales {
        time: header.time_scale()?,
        capacitance: header.capacitance_scale()?,
        leakage: header.leakage_scale()?,
        energy: header.energy_scale()?,
    };
    let volts = header.voltage_scale()?;
    let vdd = number(corner.vdd / volts);
    let mut out = String::new();

    // Provenance
    out.push_str("/*\n");
    for line in provenance {
        let _ = writeln!(out, " * {line}");
    }
    out.push_str(" */\n");

    // Library header
    let _ = writeln!(out, "library (\"{name}\") {{");
    let _ = writeln!(out, "    technology (\"cmos\");");
    let _ = writeln!(out, "    delay_model : \"table_lookup\";");
    for (attribute, value) in header.units() {
        let _ = writeln!(out, "    {attribute} : \"{value}\";");
    }
    let (count, unit) = &header.capacitive_load_unit;
    let _ = writeln!(
        out,
        "    capacitive_load_unit ({}, \"{unit}\");",
        number(*count)
    );
    for (attribute, value) in header.thresholds() {
        let _ = writeln!(out, "    {attribute} : {};", number(value));
    }
    let _ = writeln!(
        out,
        "    nom_process : {};",
        number(corner.process_number())
    );
    let _ = writeln!(out, "    nom_temperature : {};", number(corner.temp));
    let _ = writeln!(out, "    nom_voltage : {vdd};");
    let _ = writeln!(out, "    operating_conditions (\"{}\") {{", corner.name);
    let _ = writeln!(
        out,
        "        process : {};",
        number(corner.process_number())
    );
    let _ = writeln!(out, "        temperature : {};", number(corner.temp));
    let _ = writeln!(out, "        voltage : {vdd};");
    let _ = writeln!(out, "        tree_type : \"balanced_tree\";");
    let _ = writeln!(out, "    }}");
    let _ = writeln!(
        out,
        "    default_operating_conditions : \"{}\";",
        corner.name
    );
    for (supply, level) in [
        ("VPWR", vdd.as_str()),
        ("VGND", "0"),
        ("VPB", vdd.as_str()),
        ("VNB", "0"),
    ] {
        let _ = writeln!(out, "    voltage_map (\"{supply}\", {level});");
    }

    // Table templates, one for each size of grid; every table gives its cell's own index
    if models.is_empty() {
        return Err(format!("{name}: no cell to write"));
    }
    let mut sizes: Vec<(usize, usize)> = Vec::new();
    for model in models {
        let size = (model.slews.len(), model.loads.len());
        if !sizes.contains(&size) {
            sizes.push(size);
            let first = model;
            let size = format!("{}x{}", size.0, size.1);
            let _ = writeln!(out, "    lu_table_template (\"olva_delay_{size}\") {{");
            let _ = writeln!(out, "        variable_1 : input_net_transition;");
            let _ = writeln!(out, "        variable_2 : total_output_net_capacitance;");
            indices(&mut out, "        ", first, &scales);
            let _ = writeln!(out, "    }}");
            let _ = writeln!(out, "    power_lut_template (\"olva_energy_{size}\") {{");
            let _ = writeln!(out, "        variable_1 : input_transition_time;");
            let _ = writeln!(out, "        variable_2 : total_output_net_capacitance;");
            indices(&mut out, "        ", first, &scales);
            let _ = writeln!(out, "    }}");
        }
    }

    for model in models {
        for (axis, values) in [("slew", &model.slews), ("load", &model.loads)] {
            if values.windows(2).any(|pair| pair[1] <= pair[0]) {
                return Err(format!(
                    "{name}: {}'s {axis} axis does not increase: {values:?}",
                    model.name
                ));
            }
        }
        let size = format!("{}x{}", model.slews.len(), model.loads.len());
        let templates = Templates {
            delay: format!("olva_delay_{size}"),
            energy: format!("olva_energy_{size}"),
        };

        // Refuse a value that is not finite, which the number format would print as 0
        let tables = [
            ("cell_rise", &model.cell_rise),
            ("cell_fall", &model.cell_fall),
            ("rise_transition", &model.rise_transition),
            ("fall_transition", &model.fall_transition),
            ("rise_power", &model.rise_energy),
            ("fall_power", &model.fall_energy),
        ];
        for (table, rows) in tables {
            if rows.iter().flatten().any(|value| !value.is_finite()) {
                return Err(format!(
                    "{name}: {}'s {table} holds a value that is not finite",
                    model.name
                ));
            }
        }
        let scalars = [
            model.rise_capacitance,
            model.fall_capacitance,
            model.leakage_low,
            model.leakage_high,
        ];
        if scalars.iter().any(|value| !value.is_finite()) {
            return Err(format!(
                "{name}: {}'s pin capacitance or leakage is not finite",
                model.name
            ));
        }
        write_cell(&mut out, model, &scales, &templates);
    }
    out.push_str("}\n");
    Ok(out)
}

fn write_cell(out: &mut String, model: &CellModel, scales: &Scales, templates: &Templates) {
    let _ = writeln!(out, "\n    cell (\"{}\") {{", model.name);
    if let Some(area) = model.area {
        let _ = writeln!(out, "        area : {};", number(area));
    }
    let average = (model.leakage_low + model.leakage_high) / 2.0;
    let _ = writeln!(
        out,
        "        cell_leakage_power : {};",
        number(average / scales.leakage)
    );
    for (when, value) in [("!A", model.leakage_low), ("A", model.leakage_high)] {
        let _ = writeln!(out, "        leakage_power () {{");
        let _ = writeln!(out, "            when : \"{when}\";");
        let _ = writeln!(
            out,
            "            value : {};",
            number(value / scales.leakage)
        );
        let _ = writeln!(out, "        }}");
    }
    for (pin, kind) in [
        ("VPWR", "primary_power"),
        ("VGND", "primary_ground"),
        ("VPB", "nwell"),
        ("VNB", "pwell"),
    ] {
        let _ = writeln!(out, "        pg_pin (\"{pin}\") {{");
        let _ = writeln!(out, "            pg_type : {kind};");
        let _ = writeln!(out, "            voltage_name : \"{pin}\";");
        if kind == "nwell" || kind == "pwell" {
            let _ = writeln!(out, "            physical_connection : device_layer;");
        }
        let _ = writeln!(out, "        }}");
    }

    // Input pin
    let capacitance = (model.rise_capacitance + model.fall_capacitance) / 2.0;
    let _ = writeln!(out, "        pin (\"A\") {{");
    let _ = writeln!(out, "            direction : input;");
    let _ = writeln!(out, "            related_power_pin : \"VPWR\";");
    let _ = writeln!(out, "            related_ground_pin : \"VGND\";");
    let _ = writeln!(
        out,
        "            capacitance : {};",
        number(capacitance / scales.capacitance)
    );
    let _ = writeln!(
        out,
        "            rise_capacitance : {};",
        number(model.rise_capacitance / scales.capacitance)
    );
    let _ = writeln!(
        out,
        "            fall_capacitance : {};",
        number(model.fall_capacitance / scales.capacitance)
    );

    // A slower input is past the tables, so the timer must flag it rather than extrapolate
    let slowest = model.slews[model.slews.len() - 1];
    let _ = writeln!(
        out,
        "            max_transition : {};",
        number(slowest / scales.time)
    );
    let _ = writeln!(out, "        }}");

    // Output pin with its arc and internal energy
    let largest = model.loads[model.loads.len() - 1];
    let _ = writeln!(out, "        pin (\"Y\") {{");
    let _ = writeln!(out, "            direction : output;");
    let _ = writeln!(out, "            function : \"(!A)\";");
    let _ = writeln!(out, "            related_power_pin : \"VPWR\";");
    let _ = writeln!(out, "            related_ground_pin : \"VGND\";");
    let _ = writeln!(
        out,
        "            max_capacitance : {};",
        number(largest / scales.capacitance)
    );
    let _ = writeln!(out, "            timing () {{");
    let _ = writeln!(out, "                related_pin : \"A\";");
    let _ = writeln!(out, "                timing_sense : negative_unate;");
    let _ = writeln!(out, "                timing_type : combinational;");
    table(
        out,
        "cell_rise",
        &templates.delay,
        model,
        &model.cell_rise,
        scales.time,
        scales,
    );
    table(
        out,
        "rise_transition",
        &templates.delay,
        model,
        &model.rise_transition,
        scales.time,
        scales,
    );
    table(
        out,
        "cell_fall",
        &templates.delay,
        model,
        &model.cell_fall,
        scales.time,
        scales,
    );
    table(
        out,
        "fall_transition",
        &templates.delay,
        model,
        &model.fall_transition,
        scales.time,
        scales,
    );
    let _ = writeln!(out, "            }}");
    let _ = writeln!(out, "            internal_power () {{");
    let _ = writeln!(out, "                related_pin : \"A\";");
    table(
        out,
        "rise_power",
        &templates.energy,
        model,
        &model.rise_energy,
        scales.energy,
        scales,
    );
    table(
        out,
        "fall_power",
        &templates.energy,
        model,
        &model.fall_energy,
        scales.energy,
        scales,
    );
    let _ = writeln!(out, "            }}");
    let _ = writeln!(out, "        }}");
    let _ = writeln!(out, "    }}");
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::driver::{CellDriver, EdgeModel};
    use crate::kit::parse_header;

    /// The sample header with rise slew thresholds unlike the fall ones.
    fn header() -> Header {
        let text = crate::kit::SAMPLE_HEADER
            .replace(
                "slew_lower_threshold_pct_rise : 20.000000000",
                "slew_lower_threshold_pct_rise : 30.0",
            )
            .replace(
                "slew_upper_threshold_pct_rise :  80.00000000",
                "slew_upper_threshold_pct_rise : 70.0",
            );
        parse_header(&text, "test").unwrap()
    }

    fn model() -> CellModel {
        let table = vec![vec![1e-11, 2e-11], vec![3e-11, 4e-11]];
        let edge = EdgeModel {
            slews: vec![1e-11, 1e-10],
            loads: vec![1e-15, 1e-14],
            t0: table.clone(),
            tr: table.clone(),
            rd: vec![vec![0.0, 1e3], vec![0.0, 2e3]],
        };
        CellModel {
            name: "olva_inv_svt".into(),
            area: None,
            slews: vec![1e-11, 1e-10],
            loads: vec![1e-15, 1e-14],
            cell_rise: table.clone(),
            cell_fall: table.clone(),
            rise_transition: table.clone(),
            fall_transition: table.clone(),
            rise_energy: vec![vec![1e-15, 2e-15], vec![3e-15, 4e-15]],
            fall_energy: vec![vec![1e-15, 2e-15], vec![3e-15, 4e-15]],
            driver: CellDriver {
                name: "olva_inv_svt".into(),
                rise: edge.clone(),
                fall: edge,
            },
            rise_capacitance: 2.1e-15,
            fall_capacitance: 1.9e-15,
            leakage_low: 1e-11,
            leakage_high: 3e-11,
        }
    }

    fn written() -> String {
        write(
            "olva_1v8__tt_025C_1v20",
            &header(),
            &reduced(),
            &[model()],
            &[],
        )
        .unwrap()
    }

    fn reduced() -> Corner {
        Corner {
            name: "tt_025C_1v20".into(),
            process: "tt".into(),
            vdd: 1.2,
            temp: 25.0,
        }
    }

    fn attribute(text: &str, name: &str) -> String {
        let line = text
            .lines()
            .find(|l| l.trim_start().starts_with(&format!("{name} :")))
            .unwrap_or_else(|| panic!("{name} missing"));
        line.split(':')
            .nth(1)
            .unwrap()
            .trim()
            .trim_end_matches(';')
            .trim_matches('"')
            .to_string()
    }

    #[test]
    fn nom_voltage_from_corner() {
        let text = written();
        assert_eq!(attribute(&text, "nom_voltage"), "1.20000");
        assert_eq!(attribute(&text, "voltage"), "1.20000");
        assert!(text.contains("voltage_map (\"VPWR\", 1.20000);"));
        assert!(text.contains("operating_conditions (\"tt_025C_1v20\")"));
        assert!(!text.contains("1.8"));
    }

    #[test]
    fn thresholds_equal_the_kit_header() {
        let text = written();
        for (name, kit) in [
            ("slew_lower_threshold_pct_rise", 30.0),
            ("slew_upper_threshold_pct_rise", 70.0),
            ("slew_lower_threshold_pct_fall", 20.0),
            ("slew_upper_threshold_pct_fall", 80.0),
            ("input_threshold_pct_rise", 50.0),
            ("output_threshold_pct_fall", 50.0),
            ("slew_derate_from_library", 1.0),
        ] {
            assert_eq!(
                attribute(&text, name).parse::<f64>().unwrap(),
                kit,
                "{name}"
            );
        }
        assert_eq!(attribute(&text, "time_unit"), "1ns");
        assert!(text.contains("capacitive_load_unit (1.00000, \"pf\");"));
    }

    #[test]
    fn values_in_kit_units() {
        let text = written();
        assert!(text.contains("index_1 (\"0.0100000, 0.100000\");"));
        assert!(text.contains("index_2 (\"0.00100000, 0.0100000\");"));
        assert_eq!(attribute(&text, "rise_capacitance"), "0.00210000");
        assert_eq!(attribute(&text, "cell_leakage_power"), "0.0200000");
        // Energy in pF times V squared, that is pJ
        assert!(text.contains("values (\"0.00100000, 0.00200000\""));
    }

    #[test]
    fn numbers_keep_six_digits() {
        assert_eq!(number(0.0123456789), "0.0123457");
        assert_eq!(number(1.5), "1.50000");
        assert_eq!(number(-2.5e-4), "-0.000250000");
        assert_eq!(number(0.0), "0");
    }

    #[test]
    fn values_that_are_not_finite_are_refused() {
        let header = header();
        let mut broken = model();
        broken.fall_transition[1][0] = f64::NAN;
        let error = write(
            "olva_1v8__tt_025C_1v20",
            &header,
            &reduced(),
            &[broken],
            &[],
        )
        .unwrap_err();
        assert!(error.contains("olva_inv_svt's fall_transition"), "{error}");
        let mut broken = model();
        broken.leakage_high = f64::INFINITY;
        let error = write(
            "olva_1v8__tt_025C_1v20",
            &header,
            &reduced(),
            &[broken],
            &[],
        )
        .unwrap_err();
        assert!(error.contains("leakage is not finite"), "{error}");
    }

    #[test]
    fn axes_must_increase() {
        let header = header();
        let mut falling = model();
        falling.loads = vec![1e-14, 1e-15];
        let error = write(
            "olva_1v8__tt_025C_1v20",
            &header,
            &reduced(),
            &[falling],
            &[],
        )
        .unwrap_err();
        assert!(error.contains("load axis"), "{error}");
        let mut flat = model();
        flat.slews = vec![1e-11, 1e-11];
        assert!(
            write("olva_1v8__tt_025C_1v20", &header, &reduced(), &[flat], &[])
                .unwrap_err()
                .contains("slew axis")
        );
        let text = write(
            "olva_1v8__tt_025C_1v20",
            &header,
            &reduced(),
            &[model()],
            &[],
        )
        .unwrap();
        assert_eq!(attribute(&text, "max_capacitance"), "0.0100000");
    }

    #[test]
    fn cells_of_other_grids_take_their_own_template_and_index() {
        let mut wider = model();
        wider.name = "olva_inv_lvt".into();
        wider.loads = vec![1e-15, 5e-15, 1e-14];
        for table in [
            &mut wider.cell_rise,
            &mut wider.cell_fall,
            &mut wider.rise_transition,
            &mut wider.fall_transition,
            &mut wider.rise_energy,
            &mut wider.fall_energy,
        ] {
            for row in table.iter_mut() {
                row.insert(1, row[0]);
            }
        }
        let mut shifted = model();
        shifted.name = "olva_inv_hvt".into();
        shifted.loads = vec![2e-15, 1e-14];
        let text = write(
            "olva_1v8__tt_025C_1v20",
            &header(),
            &reduced(),
            &[model(), wider, shifted],
            &[],
        )
        .unwrap();
        assert_eq!(text.matches("lu_table_template (").count(), 2);
        assert!(text.contains("lu_table_template (\"olva_delay_2x2\")"));
        assert!(text.contains("lu_table_template (\"olva_delay_2x3\")"));
        let cell = |name: &str| {
            let start = text.find(&format!("cell (\"{name}\")")).unwrap();
            let end = text[start + 1..]
                .find("\n    cell (")
                .map_or(text.len(), |i| start + 1 + i);
            text[start..end].to_string()
        };
        let lvt = cell("olva_inv_lvt");
        assert!(lvt.contains("cell_fall (\"olva_delay_2x3\")"));
        assert!(lvt.contains("index_2 (\"0.00100000, 0.00500000, 0.0100000\");"));
        let hvt = cell("olva_inv_hvt");
        assert!(hvt.contains("cell_fall (\"olva_delay_2x2\")"));
        assert!(hvt.contains("index_2 (\"0.00200000, 0.0100000\");"));
    }

    #[test]
    fn input_max_transition_is_the_last_slew() {
        let text = written();
        let input = &text[text.find("pin (\"A\")").unwrap()..text.find("pin (\"Y\")").unwrap()];
        assert_eq!(attribute(input, "max_transition"), "0.100000");
        let output = &text[text.find("pin (\"Y\")").unwrap()..];
        assert!(!output.contains("max_transition"));
    }
}
