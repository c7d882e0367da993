// ngspice log reading

use std::collections::HashMap;

/// Values printed as `name = number` in an ngspice batch log.
///
/// A log that reports an error or a failed measurement is refused whole, and so is a
/// value line whose number does not parse or is not finite. `point` names the table
/// point of a measurement for the message.
pub fn parse(
    deck: &str,
    log: &str,
    point: &dyn Fn(&str) -> String,
) -> Result<HashMap<String, f64>, String> {
    let mut values = HashMap::new();
    let mut faults = Vec::new();
    for (number, line) in log.lines().enumerate() {
        let lower = line.to_ascii_lowercase();
        let broken = ["error", "failed", "fatal", "aborted", "timestep too small"];
        if broken.iter().any(|word| lower.contains(word)) {
            let named = line.split_whitespace().find(|word| {
                word.contains('_') && word.chars().all(|c| c.is_ascii_alphanumeric() || c == '_')
            });
            let at = named
                .map(|name| format!(" ({})", point(name)))
                .unwrap_or_default();
            faults.push(format!(
                "{deck}: log line {}{at}: {}",
                number + 1,
                line.trim()
            ));
            continue;
        }
        let Some((name, rest)) = line.split_once('=') else {
            continue;
        };
        let name = name.trim();
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            continue;
        }
        let Some(word) = rest.split_whitespace().next() else {
            faults.push(format!(
                "{deck}: {}: log line {}: {name} has no value",
                point(name),
                number + 1
            ));
            continue;
        };
        match word.parse::<f64>() {
            Ok(value) if value.is_finite() => {
                values.insert(name.to_ascii_lowercase(), value);
            }
            Ok(value) => faults.push(format!(
                "{deck}: {}: {name} is {value}, not a finite number",
                point(name)
            )),
            Err(_) => faults.push(format!(
                "{deck}: {}: log line {}: {name} = '{word}' is not a number",
                point(name),
                number + 1
            )),
        }
    }
    if faults.is_empty() {
        Ok(values)
    } else {
        Err(faults.join("\n"))
    }
}

/// Take one measurement; a missing one names the deck and the point.
pub fn take(
    values: &HashMap<String, f64>,
    deck: &str,
    name: &str,
    point: &str,
) -> Result<f64, String> {
    values
        .get(&name.to_ascii_lowercase())
        .copied()
        .ok_or_else(|| format!("{deck}: {point}: measurement {name} is missing"))
}

#[cfg(test)]
mod tests {
    use super::*;

    const LOG: &str = "\
Circuit: * OLVA delay
cell_fall_0         =  1.742482e-11 targ=  1.257582e-10 trig=  1.083333e-10
charge_rise_0       =   -7.67456e-13 from=  0.00000e+00 to=  2.00000e-09
high_at_end_0       =  1.799999e+00
";

    fn point(name: &str) -> String {
        let index = name.rsplit('_').next().unwrap_or("?");
        format!("point {index}")
    }

    #[test]
    fn reads_measurements() {
        let values = parse("char.sp", LOG, &point).unwrap();
        assert_eq!(values["cell_fall_0"], 1.742482e-11);
        assert_eq!(values["charge_rise_0"], -7.67456e-13);
        assert_eq!(
            take(&values, "char.sp", "high_at_end_0", "point 0").unwrap(),
            1.799999
        );
    }

    #[test]
    fn missing_measure_names_deck_and_point() {
        let values = parse("char.sp", LOG, &point).unwrap();
        let error = take(
            &values,
            "char.sp",
            "cell_rise_0",
            "point 0 (slew 0.01 ns, load 0.0005 pF)",
        )
        .unwrap_err();
        assert!(
            error.contains("char.sp") && error.contains("point 0") && error.contains("cell_rise_0"),
            "{error}"
        );
    }

    #[test]
    fn failed_measure_fails() {
        let log = format!(
            "{LOG}Error: measure  cell_rise_3  trig(TARG) : out of interval\n .meas tran cell_rise_3 trig v(a3) failed!\n"
        );
        let error = parse("char.sp", &log, &point).unwrap_err();
        assert!(
            error.contains("char.sp") && error.contains("cell_rise_3") && error.contains("point 3"),
            "{error}"
        );
    }

    #[test]
    fn non_finite_value_fails() {
        for word in ["nan", "-inf", "inf"] {
            let log = format!("{LOG}rise_transition_4 = {word}\n");
            let error = parse("char.sp", &log, &point).unwrap_err();
            assert!(
                error.contains("rise_transition_4") && error.contains("point 4"),
                "{error}"
            );
        }
    }

    #[test]
    fn garbled_log_fails() {
        let log = format!("{LOG}fall_transition_2   =  1.2.3e-11 targ= 1\n");
        let error = parse("char.sp", &log, &point).unwrap_err();
        assert!(
            error.contains("fall_transition_2")
                && error.contains("char.sp")
                && error.contains("point 2"),
            "{error}"
        );
        let log = format!("{LOG}fall_transition_5   =\n");
        assert!(parse("char.sp", &log, &point)
            .unwrap_err()
            .contains("point 5"));
    }

    #[test]
    fn aborted_run_fails() {
        let log = format!(
            "{LOG}doAnalyses: TRAN:  Timestep too small; time = 1.95e-08, timestep = 2.5e-24: trouble with node \"vin55#branch\"\nrun simulation(s) aborted\n"
        );
        let error = parse("char.sp", &log, &point).unwrap_err();
        assert!(
            error.contains("Timestep too small") && error.contains("aborted"),
            "{error}"
        );
    }
}
