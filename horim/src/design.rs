// ============================================================================
// design.rs  Design targets and the unit-cell grid
// ============================================================================

use std::path::Path;

use serde::Deserialize;

use crate::device::Device;
use crate::Error;

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct ArrayTargets {
    pub bits: u32,
    pub always_on: usize,
    pub core: usize,
    pub ring: usize,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct UnitTargets {
    pub current_ua: f64,
    pub gm_id: Vec<f64>,
    pub lengths: Vec<f64>,
    pub finger_widths: Vec<f64>,
    pub step_3sigma_max: f64,
    pub sat_margin_min: f64,
    pub out_max: f64,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct SwitchTargets {
    pub l: f64,
    pub finger_widths: Vec<f64>,
    pub drop_max: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct DacTargets {
    pub unit: UnitTargets,
    pub switch: SwitchTargets,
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
    let targets: DacTargets = crate::read_toml(path)?;
    let unit = &targets.unit;
    if unit.gm_id.is_empty() || unit.lengths.is_empty() || unit.finger_widths.is_empty() || targets.switch.finger_widths.is_empty() {
        return Err(format!("{}: every candidate list needs one entry or more", path.display()).into());
    }
    if unit.current_ua <= 0.0 || unit.step_3sigma_max <= 0.0 || targets.switch.drop_max <= 0.0 || unit.out_max <= 0.0 {
        return Err(format!("{}: current, step, drop and OUT limits must be positive", path.display()).into());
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

    #[test]
    fn missing_and_garbled_targets_fail() {
        let path = std::env::temp_dir().join(format!("horim_design_{}.toml", std::process::id()));
        assert!(read_dac(Path::new("no/such/dac.toml")).is_err());
        std::fs::write(&path, "[unit]\ncurrent_ua = \"two\"\n").unwrap();
        assert!(read_dac(&path).is_err());
        assert!(read_dac(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/../design/dac.toml"))).is_ok());
        let text = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/../design/dac.toml")).unwrap();
        std::fs::write(&path, text.replace("[array]", "[array]\nwidth = 3")).unwrap();
        assert!(read_dac(&path).is_err());
        std::fs::write(&path, text.replace("lengths         = [0.5, 1, 2, 4]", "lengths = []")).unwrap();
        assert!(read_dac(&path).unwrap_err().0.contains("candidate"));
        assert!(read_grid(Path::new("no/such/grid.json")).is_err());
    }
}
