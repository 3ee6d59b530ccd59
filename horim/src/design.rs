// ============================================================================
// design.rs  Design targets and the unit-cell grid
// ============================================================================

use std::path::Path;

use serde::Deserialize;

use crate::Error;

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Device {
    pub w: f64,
    pub l: f64,
    pub ng: u32,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct ArrayTargets {
    pub bits: u32,
    pub always_on: usize,
    pub core: usize,
    pub ring: usize,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct DacTargets {
    pub source: Device,
    pub switch: Device,
    pub array: ArrayTargets,
}

#[derive(Clone, Debug, Deserialize)]
pub struct Track {
    pub name: String,
    pub y: f64,
}

/// Pitch and wiring grid of the unit cell, written by cells/dac_unit.py.
#[derive(Clone, Debug, Deserialize)]
pub struct UnitGrid {
    pub width: f64,
    pub height: f64,
    pub tracks: Vec<Track>,
    pub track_width: f64,
    pub switch_gate_x: f64,
    pub out_x: f64,
    pub out_y: f64,
    pub column_width: f64,
    pub unit: String,
    pub dummy: String,
    pub source: Device,
    pub switch: Device,
}

impl UnitGrid {
    pub fn track(&self, name: &str) -> Result<f64, Error> {
        self.tracks
            .iter()
            .find(|t| t.name == name)
            .map(|t| t.y)
            .ok_or_else(|| format!("unit grid: no track {}", name).into())
    }
}

pub fn read_dac(path: &Path) -> Result<DacTargets, Error> {
    let text = std::fs::read_to_string(path).map_err(|e| Error::from(format!("{}: {}", path.display(), e)))?;
    let targets: DacTargets = toml::from_str(&text).map_err(|e| Error::from(format!("{}: {}", path.display(), e)))?;
    for (name, device) in [("source", &targets.source), ("switch", &targets.switch)] {
        let finger = device.w / device.ng.max(1) as f64;
        if device.ng == 0 || finger < 0.3 || device.l < 0.13 {
            return Err(format!("{}: {} needs ng of 1 or more, fingers of 0.3 um or more and L of 0.13 um or more", path.display(), name).into());
        }
    }
    Ok(targets)
}

pub fn read_grid(path: &Path) -> Result<UnitGrid, Error> {
    let text = std::fs::read_to_string(path).map_err(|e| Error::from(format!("{}: {}", path.display(), e)))?;
    serde_json::from_str(&text).map_err(|e| format!("{}: {}", path.display(), e).into())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn write(name: &str, source: &str) -> std::path::PathBuf {
        let path = std::env::temp_dir().join(format!("horim_design_{}_{}.toml", std::process::id(), name));
        let text = format!(
            "[source]\n{}\n[switch]\nw = 0.5\nl = 0.13\nng = 1\n[array]\nbits = 6\nalways_on = 8\ncore = 9\nring = 1\n",
            source
        );
        std::fs::write(&path, text).unwrap();
        path
    }

    #[test]
    fn fingers_at_the_limit_pass_and_just_below_fail() {
        assert!(read_dac(&write("finger_030", "w = 0.6\nl = 2.0\nng = 2")).is_ok());
        let error = read_dac(&write("finger_029", "w = 0.58\nl = 2.0\nng = 2")).unwrap_err();
        assert!(error.0.contains("fingers of 0.3 um or more"), "{}", error);
        assert!(read_dac(&write("length_012", "w = 2.0\nl = 0.12\nng = 2")).is_err());
        assert!(read_dac(&write("no_fingers", "w = 2.0\nl = 2.0\nng = 0")).is_err());
    }

    #[test]
    fn missing_and_garbled_targets_fail() {
        assert!(read_dac(Path::new("no/such/dac.toml")).is_err());
        assert!(read_dac(&write("garbled", "w = two")).is_err());
        assert!(read_dac(&write("unknown_key", "w = 2.0\nl = 2.0\nng = 2\nwidth = 3")).is_err());
        assert!(read_grid(Path::new("no/such/grid.json")).is_err());
    }
}
