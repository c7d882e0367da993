// SPEF reader

use std::fmt;
use std::path::Path;

use crate::net::Net;

/// A net or file that the reader refuses, with where and why.
#[derive(Clone, Debug, PartialEq)]
pub struct Refusal {
    pub file: String,
    pub line: usize,
    pub net: Option<String>,
    pub reason: String,
}

impl fmt::Display for Refusal {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match &self.net {
            Some(net) => write!(
                f,
                "{}:{}: net {net} refused: {}",
                self.file, self.line, self.reason
            ),
            None => write!(f, "{}:{}: {}", self.file, self.line, self.reason),
        }
    }
}

/// Every net of a SPEF file; refused nets come back as their refusals.
pub fn read_file(path: &Path) -> Result<Vec<Result<Net, Vec<Refusal>>>, Refusal> {
    Err(Refusal {
        file: path.display().to_string(),
        line: 0,
        net: None,
        reason: "the SPEF reader is not built yet".into(),
    })
}
