// ============================================================================
// design.rs  Design targets and the unit-cell grid
// ============================================================================

use std::path::Path;

use serde::Deserialize;

use crate::Error;

#[derive(Clone, Debug, Deserialize, serde::Serialize, PartialEq)]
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

/// The sized DAC unit, as `horim size` writes it.
#[derive(Clone, Debug, Deserialize, serde::Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct DacUnitSizes {
    pub source: Device,
    pub switch: Device,
    pub current_ua: f64,
    pub gm_id: f64,
    pub sigma_pct: f64,
    pub step_3sigma: f64,
    pub worst_sat_margin: f64,
    pub worst_switch_drop: f64,
}

#[derive(Clone, Debug, Deserialize, serde::Serialize)]
#[serde(deny_unknown_fields)]
pub struct Sizes {
    pub generator: String,
    pub dac_unit: DacUnitSizes,
    pub cm_adjust: crate::cm_adjust::CmAdjustSizes,
    pub detect: crate::detect::DetectSizes,
    pub bias: crate::bias::BiasSizes,
    pub error_amp: crate::error_amp::ErrorAmpSizes,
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

/// Checks that a device can be drawn: fingers of 0.3 um or more and L of
/// 0.13 um or more.
pub fn check_device(name: &str, device: &Device) -> Result<(), Error> {
    let finger = device.w / device.ng.max(1) as f64;
    if device.ng == 0 || finger < 0.3 || device.l < 0.13 {
        return Err(format!("{} needs ng of 1 or more, fingers of 0.3 um or more and L of 0.13 um or more", name).into());
    }
    Ok(())
}

pub fn read_sizes(path: &Path) -> Result<Sizes, Error> {
    let text = std::fs::read_to_string(path).map_err(|e| Error::from(format!("{}: {}", path.display(), e)))?;
    let sizes: Sizes = serde_json::from_str(&text).map_err(|e| Error::from(format!("{}: {}", path.display(), e)))?;
    for (name, device) in [("source", &sizes.dac_unit.source), ("switch", &sizes.dac_unit.switch)] {
        check_device(name, device).map_err(|e| Error::from(format!("{}: {}", path.display(), e)))?;
    }
    sizes.detect.check().map_err(|e| Error::from(format!("{}: {}", path.display(), e)))?;
    for (name, device) in sizes.error_amp.devices() {
        check_device(name, device).map_err(|e| Error::from(format!("{}: error_amp {}", path.display(), e)))?;
    }
    Ok(sizes)
}

pub fn read_grid(path: &Path) -> Result<UnitGrid, Error> {
    let text = std::fs::read_to_string(path).map_err(|e| Error::from(format!("{}: {}", path.display(), e)))?;
    serde_json::from_str(&text).map_err(|e| format!("{}: {}", path.display(), e).into())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn device(w: f64, l: f64, ng: u32) -> Device {
        Device { w, l, ng }
    }

    #[test]
    fn fingers_at_the_limit_pass_and_just_below_fail() {
        assert!(check_device("source", &device(0.6, 2.0, 2)).is_ok());
        let error = check_device("source", &device(0.58, 2.0, 2)).unwrap_err();
        assert!(error.0.contains("fingers of 0.3 um or more"), "{}", error);
        assert!(check_device("source", &device(2.0, 0.12, 2)).is_err());
        assert!(check_device("source", &device(2.0, 2.0, 0)).is_err());
    }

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
        assert!(read_sizes(Path::new("no/such/sizes.json")).is_err());
    }
}
