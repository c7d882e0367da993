// Pending-list check

use std::collections::HashMap;
use std::fmt;
use std::path::Path;

const ACCURACY_CHECKS: [&str; 3] = ["arcs", "reference", "spec"];

#[derive(Debug, Default, Clone, Copy, PartialEq, Eq)]
pub struct Summary {
    pub todo: usize,
    pub next: usize,
    pub miss: usize,
    pub present: usize,
    pub tool: usize,
}

impl fmt::Display for Summary {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(
            f,
            "{} todo, {} next, {} miss, {} present, {} tool",
            self.todo, self.next, self.miss, self.present, self.tool
        )
    }
}

enum Kind {
    Todo,
    Next,
    Miss,
    Present,
    Tool,
}

struct Key<'a> {
    name: &'a str,
    check: &'a str,
    item: Option<&'a str>,
}

pub fn check(text: &str) -> Result<Summary, String> {
    let mut summary = Summary::default();
    let mut faults = Vec::new();
    let mut first_line: HashMap<&str, usize> = HashMap::new();

    for (index, line) in text.split('\n').enumerate() {
        let number = index + 1;
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }

        // Split the key off as signoff does
        let (key, reason) = line.split_once(char::is_whitespace).unwrap_or((line, ""));
        let reason = reason.trim_matches(|c| " \t\r|#".contains(c));

        if let Some(first) = first_line.get(key) {
            faults.push(format!(
                "line {number}: {key} is given again after line {first}, and signoff would keep only the last"
            ));
            continue;
        }
        first_line.insert(key, number);

        match classify(key, reason) {
            Ok(Kind::Todo) => summary.todo += 1,
            Ok(Kind::Next) => summary.next += 1,
            Ok(Kind::Miss) => summary.miss += 1,
            Ok(Kind::Present) => summary.present += 1,
            Ok(Kind::Tool) => summary.tool += 1,
            Err(message) => faults.push(format!("line {number}: {key} {message}")),
        }
    }

    if faults.is_empty() {
        Ok(summary)
    } else {
        Err(faults.join("\n"))
    }
}

pub fn check_file(path: &Path) -> Result<Summary, String> {
    let text = std::fs::read_to_string(path)
        .map_err(|error| format!("{}: cannot read the pending list ({error})", path.display()))?;
    check(&text)
}

/// Cells and corners that the list leaves out of `library`, as `CELL/CORNER` and `CORNER`.
pub fn left_out(text: &str, library: &str) -> Vec<String> {
    let prefix = format!("{library}:liberty:");
    text.lines()
        .filter(|line| !line.trim_start().starts_with('#'))
        .filter_map(|line| line.split_whitespace().next())
        .filter_map(|key| key.strip_prefix(&prefix))
        .filter_map(|item| item.strip_suffix("/present"))
        .map(str::to_string)
        .collect()
}

fn classify(key: &str, reason: &str) -> Result<Kind, String> {
    let key = parse_key(key)
        .ok_or_else(|| "is garbled, since a key is NAME:CHECK or NAME:CHECK:ITEM".to_string())?;

    // Refuse accuracy waivers first, whatever the reason says
    if ACCURACY_CHECKS
        .iter()
        .any(|check| matches(key.check, check))
    {
        return Err(
            "waives an accuracy check (arcs, reference or spec), which no row may do".into(),
        );
    }

    if reason.split_whitespace().count() < 3 {
        return Err(
            "is garbled, since its reason needs three words or more on the same line".into(),
        );
    }

    if reason.starts_with("tool:") {
        return Ok(Kind::Tool);
    }

    match (key.name, key.check, key.item) {
        ("olva", "todo", Some(item)) => match item.strip_prefix("next:") {
            Some("") => Err("names no item after next".into()),
            Some(_) => Ok(Kind::Next),
            None => Ok(Kind::Todo),
        },
        ("olva", "miss", Some(_)) => measured(reason).map(|_| Kind::Miss),
        (_, "liberty", Some(item)) if is_present_item(item) => {
            measured(reason).map(|_| Kind::Present)
        }
        _ => Err("is not a row the project may hold".into()),
    }
}

fn parse_key(key: &str) -> Option<Key<'_>> {
    let (name, rest) = key.split_once(':')?;
    let (check, item) = match rest.split_once(':') {
        Some((check, item)) => (check, Some(item)),
        None => (rest, None),
    };

    let plain = |part: &str| {
        !part.is_empty()
            && part
                .chars()
                .all(|c| c.is_ascii_alphanumeric() || "_-.*".contains(c))
    };
    if !plain(name) || !plain(check) || item == Some("") {
        return None;
    }
    Some(Key { name, check, item })
}

// Match a signoff pattern, in which only * is special
fn matches(pattern: &str, name: &str) -> bool {
    let mut pieces = pattern.split('*');
    let first = pieces.next().unwrap_or("");
    let Some(mut rest) = name.strip_prefix(first) else {
        return false;
    };
    let pieces: Vec<&str> = pieces.collect();
    let Some((last, middle)) = pieces.split_last() else {
        return rest.is_empty();
    };
    for piece in middle {
        match rest.find(piece) {
            Some(at) => rest = &rest[at + piece.len()..],
            None => return false,
        }
    }
    rest.len() >= last.len() && rest.ends_with(last)
}

// Left-out cells and corners are named exactly, never by wildcard
fn is_present_item(item: &str) -> bool {
    let parts: Vec<&str> = item.split('/').collect();
    matches!(parts.len(), 2 | 3)
        && parts.last() == Some(&"present")
        && parts[..parts.len() - 1]
            .iter()
            .all(|part| !part.is_empty() && !part.contains('*'))
}

fn measured(reason: &str) -> Result<(), String> {
    if holds_measured_error(reason) {
        Ok(())
    } else {
        Err("needs its measured error in the reason (a figure in % or ps)".into())
    }
}

// Find a number followed by % or ps, with or without one space
fn holds_measured_error(reason: &str) -> bool {
    let bytes = reason.as_bytes();
    let word = |byte: u8| byte.is_ascii_alphanumeric() || byte == b'_' || byte == b'.';
    let mut index = 0;

    while index < bytes.len() {
        if !bytes[index].is_ascii_digit() || (index > 0 && word(bytes[index - 1])) {
            index += 1;
            continue;
        }

        let mut end = index;
        while end < bytes.len() && bytes[end].is_ascii_digit() {
            end += 1;
        }
        if end + 1 < bytes.len() && bytes[end] == b'.' && bytes[end + 1].is_ascii_digit() {
            end += 1;
            while end < bytes.len() && bytes[end].is_ascii_digit() {
                end += 1;
            }
        }

        let mut unit = end;
        if unit < bytes.len() && bytes[unit] == b' ' {
            unit += 1;
        }
        let rest = &bytes[unit..];
        if rest.starts_with(b"%") {
            return true;
        }
        if rest.starts_with(b"ps") && !rest.get(2).is_some_and(|&byte| word(byte)) {
            return true;
        }
        index = end;
    }
    false
}

#[cfg(test)]
mod tests {
    use super::*;

    const COMMITTED: &str = include_str!("../signoff/pending");

    const AGREED_KEYS: [&str; 15] = [
        "olva:todo:driver-playback-5v0",
        "olva:todo:sdf",
        "olva:todo:sta-read",
        "olva:todo:yosys-map",
        "olva:todo:bench",
        "olva:todo:proof:driver-playback-nets",
        "olva:todo:proof:driver-plus-net",
        "olva:todo:proof:driver-plus-net-hgamma",
        "olva:todo:proof:whole-paths",
        "olva:todo:case:source-at-total-cap",
        "olva:todo:case:hgamma-vs-ngspice",
        "olva:todo:next:primo",
        "olva:todo:next:ceff-driver",
        "olva:todo:next:coupled-nets",
        "olva:todo:next:sg13g2-drivers",
    ];

    fn passes(text: &str) -> Summary {
        println!("checking {text:?}");
        check(text).unwrap_or_else(|error| panic!("refused {text:?}: {error}"))
    }

    fn fails(text: &str, expected: &str) {
        println!("checking {text:?}");
        let error = check(text).expect_err(text);
        assert!(error.contains(expected), "{error}");
    }

    #[test]
    fn empty_list_passes() {
        assert_eq!(passes("# nothing open\n\n"), Summary::default());
    }

    #[test]
    fn todo_and_next_rows_pass() {
        let summary = passes(
            "olva:todo:sdf  writer not built yet\nolva:todo:next:primo  left to next release\n",
        );
        assert_eq!((summary.todo, summary.next), (1, 1));
    }

    #[test]
    fn miss_rows_with_measured_error_pass() {
        let summary = passes(
            "olva:miss:bus50/n3  misses by -7.5% at l = 0.5\n\
             olva:miss:fork_li1/near  near sink 5.7 ps early\n\
             olva:miss:clock188/leaf9  misses by 12 % on slew\n\
             olva:miss:clock188/leaf10  arrival 3ps late here\n",
        );
        assert_eq!(summary.miss, 4);
    }

    #[test]
    fn present_rows_with_measured_error_pass() {
        let summary = passes(
            "olva_1v8:liberty:olva_inv_hvt/tt_025C_1v20/present  fall delay misses by 7.1%\n\
             olva_5v0:liberty:tt_025C_3v30/present  worst arc off by 4.2 ps\n",
        );
        assert_eq!(summary.present, 2);
    }

    #[test]
    fn tool_row_passes() {
        let summary = passes("olva_1v8:logic:olva_inv_svt  tool: signoff cannot read this cell\n");
        assert_eq!(summary.tool, 1);
        assert_eq!(
            summary.to_string(),
            "0 todo, 0 next, 0 miss, 0 present, 1 tool"
        );
    }

    #[test]
    fn arcs_row_fails() {
        fails(
            "olva_1v8:arcs:olva_inv_lvt  delay misses by 6%\n",
            "waives an accuracy check",
        );
    }

    #[test]
    fn reference_row_with_tool_reason_fails() {
        fails(
            "olva_1v8:reference  tool: kit tables look wrong\n",
            "waives an accuracy check",
        );
    }

    #[test]
    fn spec_row_fails() {
        fails(
            "olva_5v0:spec:driver-plus-net  misses by 8 ps\n",
            "waives an accuracy check",
        );
    }

    #[test]
    fn wildcard_accuracy_rows_fail() {
        fails(
            "olva_1v8:arcs:*  not characterised yet\n",
            "line 1: olva_1v8:arcs:*",
        );
        fails("*:reference  kit median not met\n", "line 1: *:reference");
        fails(
            "olva_1v8:*  everything still open\n",
            "waives an accuracy check",
        );
    }

    #[test]
    fn miss_row_without_measured_error_fails() {
        fails(
            "olva:miss:bus50/n3  misses the bound badly\n",
            "measured error",
        );
        fails(
            "olva:miss:bus50/n3  misses on 5 psi sinks\n",
            "measured error",
        );
    }

    #[test]
    fn present_row_without_measured_error_fails() {
        fails(
            "olva_1v8:liberty:olva_inv_hvt/tt_025C_1v20/present  left out for now\n",
            "measured error",
        );
    }

    #[test]
    fn present_row_with_wildcard_fails() {
        fails(
            "olva_1v8:liberty:*/tt_025C_1v20/present  misses by 7%\n",
            "not a row the project may hold",
        );
    }

    #[test]
    fn three_word_reason_passes() {
        passes("olva:todo:sdf  not built yet\n");
    }

    #[test]
    fn two_word_reason_fails() {
        fails("olva:todo:sdf  not built\n", "three words");
        fails("olva:todo:sdf\n", "three words");
    }

    #[test]
    fn key_without_colon_fails() {
        fails("olva-todo-sdf  writer not built yet\n", "garbled");
    }

    #[test]
    fn key_with_empty_check_fails() {
        fails("olva::sdf  writer not built yet\n", "garbled");
    }

    #[test]
    fn other_row_fails() {
        fails(
            "olva_1v8:logic:olva_inv_svt  mapping not checked yet\n",
            "not a row the project may hold",
        );
        fails(
            "olva:todo  nothing named here\n",
            "not a row the project may hold",
        );
    }

    #[test]
    fn duplicate_key_fails() {
        fails(
            "olva:todo:sdf  writer not built yet\nolva:todo:sdf  still not built yet\n",
            "line 2: olva:todo:sdf is given again after line 1",
        );
    }

    #[test]
    fn every_fault_is_reported() {
        let error = check(
            "olva_1v8:arcs  arcs not met yet\n# open\nolva:miss:n3  misses the bound badly\n",
        )
        .unwrap_err();
        assert_eq!(error.lines().count(), 2, "{error}");
        assert!(error.contains("line 1: olva_1v8:arcs"), "{error}");
        assert!(error.contains("line 3: olva:miss:n3"), "{error}");
    }

    #[test]
    fn missing_file_fails() {
        let path = Path::new("signoff/no_such_pending");
        let error = check_file(path).unwrap_err();
        assert!(error.contains("signoff/no_such_pending"), "{error}");
    }

    #[test]
    fn committed_list_passes_and_holds_every_agreed_key() {
        let summary = passes(COMMITTED);
        println!("{summary}");
        let keys: Vec<&str> = COMMITTED
            .lines()
            .filter(|line| !line.trim().is_empty() && !line.trim_start().starts_with('#'))
            .filter_map(|line| line.split_whitespace().next())
            .collect();
        for key in AGREED_KEYS {
            assert!(keys.contains(&key), "no row for {key}");
        }
        assert_eq!(summary.todo + summary.next, AGREED_KEYS.len());
    }

    #[test]
    fn left_out_names_cells_and_corners_of_one_library() {
        let text = "# olva_1v8:liberty:olva_inv_svt/tt_025C_1v80/present  commented out\n\
                    olva_1v8:liberty:olva_inv_hvt/tt_025C_1v20/present  misses by 7.1%\n\
                    olva_1v8:liberty:tt_025C_1v80/present  misses by 6 ps\n\
                    olva_5v0:liberty:olva_inv_5v/tt_025C_3v30/present  misses by 9%\n\
                    olva:todo:sdf  not built yet here\n";
        assert_eq!(
            left_out(text, "olva_1v8"),
            ["olva_inv_hvt/tt_025C_1v20", "tt_025C_1v80"]
        );
        assert!(left_out(text, "nokit").is_empty());
    }
}
