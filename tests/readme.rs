// Command examples of the README

use std::path::PathBuf;
use std::process::Command;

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

#[test]
fn every_command_example_prints_what_the_readme_shows() {
    let readme = std::fs::read_to_string(root().join("README.md")).expect("README.md");
    let examples = examples(&readme).expect("the README's blocks read");
    assert!(examples.len() >= 4, "only {} examples", examples.len());

    for example in &examples {
        println!("README line {}: $ {}", example.line, example.command);
        let words = words(&example.command).unwrap();
        let program = match words[0].as_str() {
            "olva" | "target/release/olva" => env!("CARGO_BIN_EXE_olva"),
            other => panic!(
                "README line {}: this test runs olva only, not {other}",
                example.line
            ),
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
            .expect("olva runs");
        for path in &written {
            std::fs::remove_file(path)
                .unwrap_or_else(|e| panic!("{} was not written: {e}", path.display()));
        }

        let stdout = String::from_utf8_lossy(&output.stdout);
        assert!(
            output.status.success(),
            "README line {}: {}\n{}",
            example.line,
            output.status,
            String::from_utf8_lossy(&output.stderr)
        );
        let printed: Vec<&str> = stdout.lines().map(str::trim_end).collect();
        let shown: Vec<&str> = example.output.iter().map(|line| line.trim_end()).collect();
        assert_eq!(
            printed, shown,
            "README line {}: the command prints\n{stdout}",
            example.line
        );
    }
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
