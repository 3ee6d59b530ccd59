// ============================================================================
// lib.rs  HORIM library root
// ============================================================================

pub mod bias;
pub mod check;
pub mod cm_adjust;
pub mod compose;
pub mod design;
pub mod detect;
pub mod detect_post;
pub mod device;
pub mod ea_post;
pub mod error_amp;
pub mod layout;
pub mod netlist;
pub mod placement;
pub mod post;
pub mod size;
pub mod sizes;
pub mod spice;
pub mod supply;
pub mod sweep;
pub mod table;
pub mod table_check;
pub mod tile;

use std::fmt;
use std::path::Path;

#[derive(Debug)]
pub struct Error(pub String);

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}", self.0)
    }
}

impl std::error::Error for Error {}

impl From<String> for Error {
    fn from(text: String) -> Error {
        Error(text)
    }
}

impl From<&str> for Error {
    fn from(text: &str) -> Error {
        Error(text.to_string())
    }
}

/// A TOML file read into its type; errors name the file
pub fn read_toml<T: serde::de::DeserializeOwned>(path: &Path) -> Result<T, Error> {
    let text = std::fs::read_to_string(path).map_err(|e| Error::from(format!("{}: {}", path.display(), e)))?;
    toml::from_str(&text).map_err(|e| Error::from(format!("{}: {}", path.display(), e)))
}
