// ============================================================================
// device.rs  Corners, supply and devices shared by every stage
// ============================================================================

use std::path::Path;

use serde::Deserialize;

use crate::table::Slice;
use crate::Error;

pub const VDD: f64 = 1.2;
const NOMINAL_TEMP: f64 = 27.0;

// ---------------------------------------------------------------------------
// Corners of the specification
// ---------------------------------------------------------------------------

#[derive(Clone, Debug, Deserialize, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub temp: f64,
    #[serde(default = "typical")]
    pub res: String,
    #[serde(default = "typical")]
    pub cap: String,
}

fn typical() -> String {
    "typ".to_string()
}

#[derive(Deserialize)]
struct CornerList {
    corner: Vec<Corner>,
}

/// The corners of a specification table, such as signoff/cm_control.limits.toml.
pub fn read_corners(path: &Path) -> Result<Vec<Corner>, Error> {
    let list: CornerList = crate::read_toml(path)?;
    if list.corner.is_empty() {
        return Err(format!("{}: no corners", path.display()).into());
    }
    Ok(list.corner)
}

pub fn nominal() -> Corner {
    Corner { name: "nominal".into(), process: "tt".into(), temp: NOMINAL_TEMP, res: "typ".into(), cap: "typ".into() }
}

// ---------------------------------------------------------------------------
// Devices
// ---------------------------------------------------------------------------

#[derive(Clone, Debug, Deserialize, serde::Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Device {
    pub w: f64,
    pub l: f64,
    pub ng: u32,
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

/// VGS of `mirror` as a diode carrying `current` over all its fingers.
pub fn mirror_vgs(slice: &Slice, mirror: &Device, current: f64) -> Result<f64, Error> {
    let mut vgs: f64 = 0.5;
    for _ in 0..20 {
        vgs = slice.vgs_for_id(current / mirror.ng as f64, vgs.max(slice.table.vds[0]), 0.0)?;
    }
    Ok(vgs)
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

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
    fn corners_come_from_the_specification_table() {
        let path = Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/../signoff/cm_control.limits.toml"));
        let corners = read_corners(path).unwrap();
        let names: Vec<&str> = corners.iter().map(|c| c.name.as_str()).collect();
        assert_eq!(names, ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]);
        assert_eq!(corners[0].res, "typ");
        assert_eq!(corners[3], Corner { name: "ff_cold".into(), process: "ff".into(), temp: -40.0, res: "wcs".into(), cap: "bcs".into() });
        assert!(read_corners(Path::new("no/such/limits.toml")).is_err());
    }
}
