// Values with units on the command line

use nom::number::complete::recognize_float;

/// A quantity such as `50ps`, `50 ps`, `5e-11s` or `10fF`, in the base unit `s` or `F`.
///
/// `what` names the quantity in messages. A bare 0 is accepted, because it is 0 in any unit.
/// A bare number, a negative or non-finite value, and an unknown unit are refused.
pub fn quantity(text: &str, base: &str, what: &str) -> Result<f64, String> {
    let trimmed = text.trim();
    let example = match base {
        "s" => "50ps or 0.05ns",
        _ => "10fF or 0.01pF",
    };
    let Ok((rest, digits)) = recognize_float::<&str, nom::error::Error<&str>>(trimmed) else {
        return Err(format!(
            "'{text}' is not a {what}: it must start with a number, as in {example}"
        ));
    };
    let count: f64 = digits
        .parse()
        .map_err(|_| format!("'{text}' is not a {what}: '{digits}' is not a number"))?;
    let unit = rest.trim_start();
    if unit.is_empty() {
        if count == 0.0 {
            return Ok(0.0);
        }
        return Err(format!(
            "'{text}' has no unit: a {what} needs one, as in {example}"
        ));
    }
    let factor = scale(unit, base).ok_or_else(|| {
        format!("'{text}' is not a {what}: '{unit}' is not a unit of {base}, as in {example}")
    })?;
    let value = count * factor;
    if count < 0.0 {
        return Err(format!("'{text}' is negative: a {what} must be 0 or more"));
    }
    if !value.is_finite() {
        return Err(format!("'{text}' is not a finite {what}"));
    }
    Ok(value + 0.0)
}

/// Factor of a unit with an optional SI prefix, such as `ps` against `s`, in either case.
fn scale(unit: &str, base: &str) -> Option<f64> {
    let lower = unit.to_ascii_lowercase();
    let prefix = lower.strip_suffix(&base.to_ascii_lowercase())?;
    match prefix {
        "" => Some(1.0),
        "m" => Some(1e-3),
        "u" => Some(1e-6),
        "n" => Some(1e-9),
        "p" => Some(1e-12),
        "f" => Some(1e-15),
        "a" => Some(1e-18),
        _ => None,
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn time(text: &str) -> Result<f64, String> {
        quantity(text, "s", "slew")
    }

    fn close(value: f64, expected: f64) -> bool {
        (value - expected).abs() <= 1e-12 * expected.abs()
    }

    #[test]
    fn exponents_and_spaced_units_are_read() {
        for (text, seconds) in [
            ("50ps", 50e-12),
            ("50 ps", 50e-12),
            ("5e-11s", 5e-11),
            ("1e3ps", 1e-9),
            ("0.05ns", 50e-12),
            ("50PS", 50e-12),
            ("  2.5E+1 ps ", 25e-12),
        ] {
            let value = time(text).unwrap_or_else(|e| panic!("{text}: {e}"));
            println!("{text} -> {value:e} s");
            assert!(close(value, seconds), "{text}: {value:e}");
        }
        let farads = quantity("10 fF", "F", "capacitance").unwrap();
        assert!(close(farads, 10e-15), "{farads:e}");
        let farads = quantity("1e-14F", "F", "capacitance").unwrap();
        assert!(close(farads, 10e-15), "{farads:e}");
    }

    #[test]
    fn zero_needs_no_unit() {
        assert_eq!(time("0"), Ok(0.0));
        assert_eq!(time("0ps"), Ok(0.0));
        assert_eq!(time("-0ps"), Ok(0.0));
    }

    #[test]
    fn a_bare_number_is_refused_for_its_missing_unit() {
        let error = time("50").unwrap_err();
        println!("{error}");
        assert!(error.contains("needs one"), "{error}");
        assert!(!error.contains("not a unit of"), "{error}");
    }

    #[test]
    fn a_negative_value_is_refused_as_negative() {
        for text in ["-50ps", "-1e-12 s", "-0.001ps"] {
            let error = time(text).unwrap_err();
            println!("{text}: {error}");
            assert!(error.contains("negative"), "{error}");
        }
    }

    #[test]
    fn garbled_values_are_refused() {
        for text in [
            "", "ps", "50xs", "50 p s", "50ps5", "fifty ps", "1e999ps", "50pF",
        ] {
            let error = time(text).unwrap_err();
            println!("{text:?}: {error}");
        }
        assert!(time("50pF").unwrap_err().contains("not a unit of s"));
        assert!(quantity("10ps", "F", "capacitance").is_err());
    }
}
