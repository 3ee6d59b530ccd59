// ============================================================================
// spice.rs  ngspice runs, kit paths and binary raw files
// ============================================================================

use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

use crate::Error;

// ---------------------------------------------------------------------------
// Kit
// ---------------------------------------------------------------------------

#[derive(Debug)]
pub struct Kit {
    pub name: String,
    pub root: PathBuf,
}

impl Kit {
    /// The kit under PDK_ROOT (default /opt/pdk), which must hold ngspice models.
    pub fn find(name: &str) -> Result<Kit, Error> {
        let pdk_root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
        let root = Path::new(&pdk_root).join(name);
        let kit = Kit { name: name.to_string(), root };
        if !kit.models().join("cornerMOSlv.lib").is_file() || !kit.spiceinit().is_file() {
            return Err(format!("kit {}: no ngspice models under {} (PDK_ROOT {})", name, kit.models().display(), pdk_root).into());
        }
        Ok(kit)
    }

    pub fn models(&self) -> PathBuf {
        self.root.join("libs.tech/ngspice/models")
    }

    pub fn spiceinit(&self) -> PathBuf {
        self.root.join("libs.tech/ngspice/.spiceinit")
    }

    /// Fails unless the corner library `file` has a section `section`.
    pub fn require_section(&self, file: &str, section: &str) -> Result<(), Error> {
        let path = self.models().join(file);
        let text = std::fs::read_to_string(&path).map_err(|e| Error::from(format!("{}: {}", path.display(), e)))?;
        let sections: Vec<String> = text
            .lines()
            .filter_map(|line| {
                let mut words = line.split_whitespace();
                match (words.next(), words.next()) {
                    (Some(keyword), Some(name)) if keyword.eq_ignore_ascii_case(".lib") => Some(name.to_lowercase()),
                    _ => None,
                }
            })
            .collect();
        if sections.iter().any(|s| s == &section.to_lowercase()) {
            return Ok(());
        }
        Err(format!("kit {}: {} has no corner {} (it has {})", self.name, file, section, sections.join(", ")).into())
    }

    /// A mismatch parameter of the kit's library, such as sg13g2_lv_pmos_delvto_mm.
    pub fn mismatch_parameter(&self, file: &str, name: &str) -> Result<f64, Error> {
        let path = self.models().join(file);
        let text = std::fs::read_to_string(&path).map_err(|e| Error::from(format!("{}: {}", path.display(), e)))?;
        for line in text.lines() {
            let words: Vec<&str> = line.split(|c: char| c.is_whitespace() || c == '=').filter(|w| !w.is_empty()).collect();
            if words.len() == 3 && words[0].eq_ignore_ascii_case(".param") && words[1] == name {
                return words[2].parse().map_err(|_| Error::from(format!("{}: garbled value of {}", path.display(), name)));
            }
        }
        Err(format!("{}: no parameter {}", path.display(), name).into())
    }
}

// ---------------------------------------------------------------------------
// Runs
// ---------------------------------------------------------------------------

/// Writes `deck` into its own run folder with the kit's .spiceinit and runs
/// ngspice on one thread. The log goes beside the deck. NGSPICE names
/// another simulator command.
pub fn run(kit: &Kit, folder: &Path, name: &str, deck: &str) -> Result<String, Error> {
    std::fs::create_dir_all(folder).map_err(|e| Error::from(format!("{}: {}", folder.display(), e)))?;
    std::fs::copy(kit.spiceinit(), folder.join(".spiceinit")).map_err(|e| Error::from(format!("{}: {}", kit.spiceinit().display(), e)))?;
    let deck_path = folder.join(format!("{}.cir", name));
    std::fs::write(&deck_path, deck).map_err(|e| Error::from(format!("{}: {}", deck_path.display(), e)))?;
    let program = std::env::var("NGSPICE").unwrap_or_else(|_| "ngspice".to_string());
    let pdk_root = kit.root.parent().map(|p| p.to_path_buf()).unwrap_or_default();
    let output = Command::new(&program)
        .args(["-b", &format!("{}.cir", name)])
        .current_dir(folder)
        .env("PDK_ROOT", pdk_root)
        .env("PDK", &kit.name)
        .env("OMP_NUM_THREADS", "1")
        .stdin(Stdio::null())
        .output()
        .map_err(|e| Error::from(format!("{}: cannot start {}: {}", deck_path.display(), program, e)))?;
    let mut log = String::from_utf8_lossy(&output.stdout).to_string();
    log.push_str(&String::from_utf8_lossy(&output.stderr));
    let log_path = folder.join(format!("{}.log", name));
    std::fs::write(&log_path, &log).map_err(|e| Error::from(format!("{}: {}", log_path.display(), e)))?;
    if !output.status.success() {
        return Err(format!("{}: ngspice failed ({}), see {}", deck_path.display(), output.status, log_path.display()).into());
    }
    if let Some(line) = log.lines().find(|l| l.starts_with("Error") || l.contains("fatal")) {
        return Err(format!("{}: ngspice reported '{}', see {}", deck_path.display(), line.trim(), log_path.display()).into());
    }
    Ok(log)
}

// ---------------------------------------------------------------------------
// Binary raw files
// ---------------------------------------------------------------------------

#[derive(Debug)]
pub struct Raw {
    pub names: Vec<String>,
    pub points: usize,
    pub data: Vec<f64>,
}

impl Raw {
    pub fn load(path: &Path) -> Result<Raw, Error> {
        let bytes = std::fs::read(path).map_err(|e| Error::from(format!("{}: {}", path.display(), e)))?;
        Raw::parse(&bytes).map_err(|e| Error::from(format!("{}: {}", path.display(), e)))
    }

    pub fn parse(bytes: &[u8]) -> Result<Raw, Error> {
        let marker = b"Binary:\n";
        let start = bytes.windows(marker.len()).position(|w| w == marker).ok_or("no binary data (not an ngspice binary raw file)")?;
        let header = std::str::from_utf8(&bytes[..start]).map_err(|_| "header is not text")?;
        let field = |key: &str| -> Result<usize, Error> {
            header
                .lines()
                .find_map(|l| l.strip_prefix(key))
                .and_then(|v| v.trim().parse().ok())
                .ok_or_else(|| Error::from(format!("no '{}' line", key.trim_end_matches(':'))))
        };
        let variables = field("No. Variables:")?;
        let points = field("No. Points:")?;
        if !header.lines().any(|l| l.trim() == "Flags: real") {
            return Err("not a real-valued plot".into());
        }
        let listing = header.split_once("Variables:\n").ok_or("no variable list")?.1;
        let names: Vec<String> = listing.lines().take(variables).filter_map(|l| l.split_whitespace().nth(1).map(|n| n.to_string())).collect();
        if names.len() != variables {
            return Err(format!("{} variables listed, header says {}", names.len(), variables).into());
        }
        let data = &bytes[start + marker.len()..];
        if data.len() != points * variables * 8 {
            return Err(format!("{} bytes of data where {} points of {} variables need {}", data.len(), points, variables, points * variables * 8).into());
        }
        let data: Vec<f64> = data.chunks_exact(8).map(|c| f64::from_le_bytes(c.try_into().unwrap())).collect();
        if data.iter().any(|v| !v.is_finite()) {
            return Err("data holds a value that is not a number".into());
        }
        Ok(Raw { names, points, data })
    }

    /// The column whose name holds `key`, such as "@n.xn_0_0.nsg13_lv_nmos[gm]".
    pub fn column(&self, key: &str) -> Result<Vec<f64>, Error> {
        let index = self.names.iter().position(|n| n.contains(key)).ok_or_else(|| Error::from(format!("no vector {}", key)))?;
        let width = self.names.len();
        Ok((0..self.points).map(|p| self.data[p * width + index]).collect())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn raw(points: usize, listed: usize, values: usize) -> Vec<u8> {
        let mut text = format!("Title: test\nPlotname: DC transfer characteristic\nFlags: real\nNo. Variables: 2\nNo. Points: {}\nVariables:\n", points);
        for k in 0..listed {
            text.push_str(&format!("\t{}\tv{}\tvoltage\n", k, k));
        }
        text.push_str("Binary:\n");
        let mut bytes = text.into_bytes();
        for k in 0..values {
            bytes.extend_from_slice(&(k as f64).to_le_bytes());
        }
        bytes
    }

    #[test]
    fn a_whole_raw_file_reads_by_column() {
        let raw = Raw::parse(&raw(3, 2, 6)).unwrap();
        assert_eq!(raw.column("v1").unwrap(), vec![1.0, 3.0, 5.0]);
        assert!(raw.column("v7").is_err());
    }

    #[test]
    fn short_garbled_and_empty_raw_files_fail() {
        assert!(Raw::parse(&raw(3, 2, 5)).unwrap_err().0.contains("bytes of data"));
        assert!(Raw::parse(&raw(3, 1, 6)).unwrap_err().0.contains("variables listed"));
        assert!(Raw::parse(b"").is_err());
        assert!(Raw::parse(b"Title: x\nBinary:\n").is_err());
        assert!(Raw::load(Path::new("no/such/file.raw")).is_err());
    }

    #[test]
    fn a_missing_kit_fails() {
        assert!(Kit::find("nokit").unwrap_err().0.contains("kit nokit"));
    }
}
