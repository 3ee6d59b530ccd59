// ============================================================================
// sizes.rs  Every cell's sizes, as sizes.json holds them
// ============================================================================

use std::path::Path;

use serde::Deserialize;

use crate::bias::BiasSizes;
use crate::cm_adjust::CmAdjustSizes;
use crate::detect::DetectSizes;
use crate::device::check_device;
use crate::error_amp::ErrorAmpSizes;
use crate::size::DacUnitSizes;
use crate::Error;

#[derive(Clone, Debug, Deserialize, serde::Serialize)]
#[serde(deny_unknown_fields)]
pub struct Sizes {
    pub generator: String,
    pub dac_unit: DacUnitSizes,
    pub cm_adjust: CmAdjustSizes,
    pub detect: DetectSizes,
    pub bias: BiasSizes,
    pub error_amp: ErrorAmpSizes,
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

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_missing_sizes_file_fails() {
        assert!(read_sizes(Path::new("no/such/sizes.json")).is_err());
    }
}
