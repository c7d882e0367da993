// SPICE deck templates

use std::collections::BTreeMap;
use std::path::Path;

pub type Values = BTreeMap<String, String>;

enum Segment {
    Text(String),
    Point(String),
}

/// A deck with `{name}` fields and `*@begin point` ... `*@end point` blocks repeated for each point.
pub struct Template {
    name: String,
    segments: Vec<Segment>,
}

impl Template {
    pub fn read(path: &Path) -> Result<Template, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
        Template::parse(&path.display().to_string(), &text)
    }

    pub fn parse(name: &str, text: &str) -> Result<Template, String> {
        let mut segments = Vec::new();
        let mut current = String::new();
        let mut inside = false;
        for (number, line) in text.lines().enumerate() {
            let marker = line.trim();
            if marker == "*@begin point" || marker == "*@end point" {
                let opening = marker == "*@begin point";
                if opening == inside {
                    return Err(format!("{name}:{}: unbalanced '{marker}'", number + 1));
                }
                let body = std::mem::take(&mut current);
                segments.push(if inside {
                    Segment::Point(body)
                } else {
                    Segment::Text(body)
                });
                inside = opening;
                continue;
            }
            current.push_str(line);
            current.push('\n');
        }
        if inside {
            return Err(format!("{name}: '*@begin point' is never closed"));
        }
        segments.push(Segment::Text(current));
        Ok(Template {
            name: name.to_string(),
            segments,
        })
    }

    /// Fill the template; every field must have a value.
    pub fn render(&self, globals: &Values, points: &[Values]) -> Result<String, String> {
        let mut deck = String::new();
        for segment in &self.segments {
            match segment {
                Segment::Text(text) => deck.push_str(&fill(&self.name, text, &[globals])?),
                Segment::Point(text) => {
                    for point in points {
                        deck.push_str(&fill(&self.name, text, &[point, globals])?);
                    }
                }
            }
        }
        Ok(deck)
    }
}

fn fill(template: &str, text: &str, scopes: &[&Values]) -> Result<String, String> {
    let mut out = String::with_capacity(text.len());
    let mut rest = text;
    while let Some(start) = rest.find('{') {
        out.push_str(&rest[..start]);
        let end = rest[start..]
            .find('}')
            .ok_or_else(|| format!("{template}: unclosed field after '{}'", &rest[..start]))?;
        let key = &rest[start + 1..start + end];
        let value = scopes
            .iter()
            .find_map(|scope| scope.get(key))
            .ok_or_else(|| format!("{template}: no value for field {{{key}}}"))?;
        // Fields may name other fields, such as the port list naming the point
        out.push_str(&fill(template, value, scopes)?);
        rest = &rest[start + end + 1..];
    }
    out.push_str(rest);
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn values(pairs: &[(&str, &str)]) -> Values {
        pairs
            .iter()
            .map(|(k, v)| (k.to_string(), v.to_string()))
            .collect()
    }

    #[test]
    fn repeats_point_blocks() {
        let template = Template::parse(
            "test",
            "* {cell}\n*@begin point\nX{point} {ports} {cell}\n*@end point\n.end\n",
        )
        .unwrap();
        let globals = values(&[("cell", "nokit_inv"), ("ports", "a{point} y{point}")]);
        let points = [values(&[("point", "0")]), values(&[("point", "1")])];
        assert_eq!(
            template.render(&globals, &points).unwrap(),
            "* nokit_inv\nX0 a0 y0 nokit_inv\nX1 a1 y1 nokit_inv\n.end\n"
        );
    }

    #[test]
    fn missing_field_fails() {
        let template = Template::parse("test", "V1 a 0 {vdd}\n").unwrap();
        assert!(template
            .render(&Values::new(), &[])
            .unwrap_err()
            .contains("{vdd}"));
    }

    #[test]
    fn unbalanced_block_fails() {
        assert!(Template::parse("test", "*@begin point\nX1\n").is_err());
        assert!(Template::parse("test", "*@end point\n").is_err());
    }
}
