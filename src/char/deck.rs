// SPICE deck templates

use std::collections::BTreeMap;
use std::path::Path;

pub type Values = BTreeMap<String, String>;

enum Segment {
    Text(String),
    Block(String, String),
}

/// A deck with `{name}` fields and blocks between `*@begin NAME` and `*@end NAME`, each repeated
/// once for every point given for its name.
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
        let mut inside: Option<String> = None;
        for (number, line) in text.lines().enumerate() {
            let marker = line.trim();
            let (opening, block) = if let Some(block) = marker.strip_prefix("*@begin ") {
                (true, block.trim())
            } else if let Some(block) = marker.strip_prefix("*@end ") {
                (false, block.trim())
            } else {
                current.push_str(line);
                current.push('\n');
                continue;
            };
            let body = std::mem::take(&mut current);
            match (&inside, opening) {
                (None, true) if !block.is_empty() => {
                    segments.push(Segment::Text(body));
                    inside = Some(block.to_string());
                }
                (Some(open), false) if open == block => {
                    segments.push(Segment::Block(open.clone(), body));
                    inside = None;
                }
                _ => return Err(format!("{name}:{}: unbalanced '{marker}'", number + 1)),
            }
        }
        if let Some(open) = inside {
            return Err(format!("{name}: '*@begin {open}' is never closed"));
        }
        segments.push(Segment::Text(current));
        Ok(Template {
            name: name.to_string(),
            segments,
        })
    }

    /// Fill a template whose only block, if any, is `point`; every field must have a value.
    pub fn render(&self, globals: &Values, points: &[Values]) -> Result<String, String> {
        let has_point = self
            .segments
            .iter()
            .any(|s| matches!(s, Segment::Block(name, _) if name == "point"));
        if has_point {
            self.render_blocks(globals, &[("point", points)])
        } else {
            self.render_blocks(globals, &[])
        }
    }

    /// Fill the template with the points of each named block. Every block of the template
    /// must be named, with no points where it is to be left out, and every name must be a block.
    pub fn render_blocks(
        &self,
        globals: &Values,
        blocks: &[(&str, &[Values])],
    ) -> Result<String, String> {
        for (given, _) in blocks {
            if !self
                .segments
                .iter()
                .any(|s| matches!(s, Segment::Block(name, _) if name == given))
            {
                return Err(format!("{}: no block '{given}'", self.name));
            }
        }
        let mut deck = String::new();
        for segment in &self.segments {
            match segment {
                Segment::Text(text) => deck.push_str(&fill(&self.name, text, &[globals])?),
                Segment::Block(name, text) => {
                    let points = blocks
                        .iter()
                        .find(|(given, _)| given == name)
                        .map(|(_, points)| *points)
                        .ok_or_else(|| {
                            format!("{}: no points given for block '{name}'", self.name)
                        })?;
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
        assert!(Template::parse("test", "*@begin delay\nX1\n*@end leakage\n").is_err());
        assert!(Template::parse("test", "*@begin delay\n*@begin leakage\n").is_err());
    }

    #[test]
    fn named_blocks_repeat_their_own_points() {
        let template = Template::parse(
            "test",
            "*@begin delay\nXd{point}\n*@end delay\n.control\n*@begin leakage\nprint l_{point}\n*@end leakage\n.endc\n",
        )
        .unwrap();
        let delay = [values(&[("point", "0")]), values(&[("point", "1")])];
        let leakage = [values(&[("point", "low")])];
        assert_eq!(
            template
                .render_blocks(&Values::new(), &[("delay", &delay), ("leakage", &leakage)])
                .unwrap(),
            "Xd0\nXd1\n.control\nprint l_low\n.endc\n"
        );
        // A block left out has no points, and a block that is not named is an error
        assert_eq!(
            template
                .render_blocks(&Values::new(), &[("delay", &[]), ("leakage", &leakage)])
                .unwrap(),
            ".control\nprint l_low\n.endc\n"
        );
        let error = template
            .render_blocks(&Values::new(), &[("delay", &delay)])
            .unwrap_err();
        assert!(error.contains("leakage"), "{error}");
        let error = template
            .render_blocks(
                &Values::new(),
                &[("delay", &delay), ("leakage", &leakage), ("pincap", &[])],
            )
            .unwrap_err();
        assert!(error.contains("no block 'pincap'"), "{error}");
    }
}
