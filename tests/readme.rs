// Command examples of the README

use std::path::PathBuf;
use std::process::Command;
use std::sync::Mutex;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// One `$ ` line of a fenced block and the stdout lines printed under it.
#[derive(Debug)]
struct Example {
    line: usize,
    command: String,
    output: Vec<String>,
}

/// Every command example: in each fenced block, a line that starts with `$ ` is a command, and
/// the lines up to the next command or the end of the block are what it prints.
fn examples(text: &str) -> Result<Vec<Example>, String> {
    let mut examples: Vec<Example> = Vec::new();
    let mut inside = false;
    let mut current: Option<Example> = None;
    for (index, line) in text.lines().enumerate() {
        if line.starts_with("```") {
            if inside {
                examples.extend(current.take());
            }
            inside = !inside;
            continue;
        }
        if !inside {
            continue;
        }
        if let Some(command) = line.strip_prefix("$ ") {
            examples.extend(current.take());
            current = Some(Example {
                line: index + 1,
                command: command.to_string(),
                output: Vec::new(),
            });
        } else {
            match current.as_mut() {
                Some(example) => example.output.push(line.to_string()),
                None => {
                    return Err(format!(
                        "README line {}: a block line before any command: {line}",
                        index + 1
                    ))
                }
            }
        }
    }
    if inside {
        return Err("the README ends inside a fenced block".into());
    }
    Ok(examples)
}

/// Split a command line into words, with single quotes and $PDK_ROOT as a shell takes them.
fn words(command: &str) -> Result<Vec<String>, String> {
    let pdk_root = std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set".to_string())?;
    let mut words = Vec::new();
    let mut word = String::new();
    let mut quoted = false;
    for character in command.chars() {
        match character {
            '\'' => quoted = !quoted,
            ' ' if !quoted => {
                if !word.is_empty() {
                    words.push(std::mem::take(&mut word));
                }
            }
            _ => word.push(character),
        }
    }
    if quoted {
        return Err(format!("an unclosed quote in: {command}"));
    }
    if !word.is_empty() {
        words.push(word);
    }
    Ok(words
        .into_iter()
        .map(|word| word.replace("$PDK_ROOT", &pdk_root))
        .collect())
}

/// Examples write into the work tree, so runs of the README take turns.
static TURN: Mutex<()> = Mutex::new(());

/// Run every command example of a README text and compare what it prints with its block.
fn compare(readme: &str) -> Result<usize, String> {
    let _turn = TURN.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let examples = examples(readme)?;
    for example in &examples {
        println!("README line {}: $ {}", example.line, example.command);
        let fail = |reason: String| format!("README line {}: {reason}", example.line);
        let words = words(&example.command).map_err(fail)?;
        let program = match words[0].as_str() {
            "olva" | "target/release/olva" => env!("CARGO_BIN_EXE_olva"),
            other => return Err(fail(format!("this test runs olva only, not {other}"))),
        };

        // Remove what the example writes, so the work tree stays clean
        let written: Vec<PathBuf> = words
            .windows(2)
            .filter(|pair| pair[0] == "--out")
            .map(|pair| root().join(&pair[1]))
            .collect();
        let output = Command::new(program)
            .args(&words[1..])
            .current_dir(root())
            .output()
            .map_err(|e| fail(format!("olva does not run: {e}")))?;
        for path in &written {
            std::fs::remove_file(path)
                .map_err(|e| fail(format!("{} was not written: {e}", path.display())))?;
        }

        // Compare the printed lines with the block
        let stdout = String::from_utf8_lossy(&output.stdout);
        if !output.status.success() {
            return Err(fail(format!(
                "{}\n{}",
                output.status,
                String::from_utf8_lossy(&output.stderr)
            )));
        }
        let printed: Vec<&str> = stdout.lines().map(str::trim_end).collect();
        let shown: Vec<&str> = example.output.iter().map(|line| line.trim_end()).collect();
        if printed != shown {
            let first = (0..printed.len().max(shown.len()))
                .find(|&row| printed.get(row) != shown.get(row))
                .unwrap_or(0);
            return Err(fail(format!(
                "line {} shows {:?}, and the command prints\n{stdout}",
                example.line + 1 + first,
                shown.get(first).copied().unwrap_or("nothing")
            )));
        }
    }
    Ok(examples.len())
}

#[test]
fn every_command_example_prints_what_the_readme_shows() {
    let readme = std::fs::read_to_string(root().join("README.md")).expect("README.md");
    let count = compare(&readme).unwrap_or_else(|error| panic!("{error}"));
    assert!(count >= 4, "only {count} examples");
}

#[test]
fn a_changed_digit_in_an_example_output_fails_naming_its_example() {
    let readme = std::fs::read_to_string(root().join("README.md")).expect("README.md");
    let examples = examples(&readme).expect("the README's blocks read");

    // Change the first digit of the first number in an example output
    let (example, row, column) = examples
        .iter()
        .find_map(|example| {
            example.output.iter().enumerate().find_map(|(row, line)| {
                let column = line
                    .as_bytes()
                    .windows(2)
                    .position(|pair| pair[0] == b' ' && pair[1].is_ascii_digit())?
                    + 1;
                Some((example, row, column))
            })
        })
        .expect("an example output with a number");
    let changed_line = example.line + 1 + row;
    let mut lines: Vec<String> = readme.lines().map(String::from).collect();
    let line = &mut lines[changed_line - 1];
    let digit = line.as_bytes()[column] - b'0';
    let other = char::from(b'0' + (digit + 1) % 10);
    line.replace_range(column..column + 1, &other.to_string());
    println!("README line {changed_line}: {line}");
    let copy = lines.join("\n") + "\n";

    let error = compare(&copy).expect_err("the changed copy passes");
    println!("{error}");
    let named = format!("README line {}: line {changed_line} shows", example.line);
    assert!(error.starts_with(&named), "{error}");
}

#[test]
fn a_garbled_block_is_refused() {
    assert!(examples("```\nnet pin\n```\n")
        .unwrap_err()
        .contains("before any command"));
    assert!(examples("```\n$ olva tables\n")
        .unwrap_err()
        .contains("ends inside"));
    assert!(words("olva net 'a b").is_err());
    let found = examples("text\n```\n$ olva x\nA\n$ olva y\n```\n").unwrap();
    assert_eq!(found.len(), 2);
    assert_eq!(found[0].output, ["A"]);
    assert!(found[1].output.is_empty());
}
