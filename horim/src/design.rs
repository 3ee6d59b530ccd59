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
