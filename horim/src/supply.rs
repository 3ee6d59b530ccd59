// ============================================================================
// supply.rs  Supply current of the assembled block by cell, per corner
// ============================================================================

use std::path::Path;

use serde::Deserialize;

use crate::Error;

/// The specification row that the block's supply is held to
pub const ROW: &str = "supply_current_ua";

#[derive(Deserialize)]
struct Row {
    name: String,
    max: Option<f64>,
}

#[derive(Deserialize)]
struct Rows {
    #[serde(default)]
    spec: Vec<Row>,
}

/// The limit of the supply row, in uA, from a specification table such as
/// signoff/cm_control.limits.toml
pub fn read_limit(path: &Path) -> Result<f64, Error> {
    let text = std::fs::read_to_string(path).map_err(|e| Error::from(format!("{}: {}", path.display(), e)))?;
    let rows: Rows = toml::from_str(&text).map_err(|e| Error::from(format!("{}: {}", path.display(), e)))?;
    match rows.spec.iter().find(|r| r.name == ROW).map(|r| r.max) {
        Some(Some(max)) if max > 0.0 => Ok(max),
        Some(_) => Err(format!("{}: the row {} has no positive max", path.display(), ROW).into()),
        None => Err(format!("{}: no row {}", path.display(), ROW).into()),
    }
}

/// cm_adjust at code 63 on VDD, in A: IBDAC through the reference units,
/// the DAC tail (`tail_per_ibdac` times IBDAC, from the stage's prediction
/// at its nominal IBDAC), IBOUT through the I0 source's bias device and I0
/// (`bias_ratio` times IBOUT)
pub fn cm_adjust_current(ibdac: f64, ibout: f64, tail_per_ibdac: f64, bias_ratio: f64) -> f64 {
    ibdac * (1.0 + tail_per_ibdac) + ibout * (1.0 + bias_ratio)
}

/// The block at one corner: each cell's current in A. A cell that takes a
/// bias current counts it (error_amp IBEA, detect IBDET, cm_adjust IBDAC
/// and IBOUT); the bias counts its core only.
#[derive(Clone, Debug)]
pub struct BlockSupply {
    pub corner: String,
    pub cells: Vec<(&'static str, f64)>,
}

impl BlockSupply {
    pub fn total(&self) -> f64 {
        self.cells.iter().map(|(_, current)| current).sum()
    }
}

/// A corner whose total is above the limit (uA), or not a number, as a miss
pub fn miss(supply: &BlockSupply, limit_ua: f64) -> Option<String> {
    let total = 1e6 * supply.total();
    if total <= limit_ua {
        None
    } else {
        Some(format!("block at {}: {:.1} uA at code 63, above {} uA", supply.corner, total, limit_ua))
    }
}

/// The corner of the largest total; a total that is not a number wins, so
/// that it cannot hide behind a finite one
pub fn worst(supplies: &[BlockSupply]) -> Option<&BlockSupply> {
    supplies.iter().fold(None, |best: Option<&BlockSupply>, s| match best {
        None => Some(s),
        Some(b) if b.total().is_nan() => Some(b),
        Some(b) => Some(if s.total().is_nan() || s.total() > b.total() { s } else { b }),
    })
}

pub fn report(supplies: &[BlockSupply], limit_ua: f64) -> String {
    let mut text = String::from("\nblock supply at code 63 by cell (uA; each cell with the bias current it takes, the bias with its core only, track_hold not modelled)\n  corner  ");
    if let Some(first) = supplies.first() {
        for (name, _) in &first.cells {
            text.push_str(&format!(" {:<10}", name));
        }
    }
    text.push_str(" total\n");
    for s in supplies {
        text.push_str(&format!("  {:<8}", s.corner));
        for (_, current) in &s.cells {
            text.push_str(&format!(" {:<10.1}", 1e6 * current));
        }
        text.push_str(&format!(" {:.1}\n", 1e6 * s.total()));
    }
    if let Some(w) = worst(supplies) {
        text.push_str(&format!("  worst {:.1} uA at {}, limit {} uA\n", 1e6 * w.total(), w.corner, limit_ua));
    }
    let misses: Vec<String> = supplies.iter().filter_map(|s| miss(s, limit_ua)).collect();
    if !misses.is_empty() {
        text.push_str(&format!("  rows missed (signoff/pending)\n    {}\n", misses.join("\n    ")));
    }
    text
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn block(corner: &str, cm_adjust: f64) -> BlockSupply {
        BlockSupply { corner: corner.into(), cells: vec![("bias", 12e-6), ("detect", 120e-6), ("error_amp", 70e-6), ("cm_adjust", cm_adjust)] }
    }

    #[test]
    fn a_total_just_past_the_limit_is_a_miss() {
        assert!(miss(&block("ff_hot", 147.9e-6), 350.0).is_none());
        assert_eq!(miss(&block("ff_hot", 148.1e-6), 350.0).unwrap(), "block at ff_hot: 350.1 uA at code 63, above 350 uA");
        assert!(miss(&block("ff_hot", f64::NAN), 350.0).is_some());
    }

    #[test]
    fn the_worst_corner_is_the_largest_in_either_order() {
        let (low, high) = (block("tt", 60e-6), block("ff_hot", 110e-6));
        assert_eq!(worst(&[low.clone(), high.clone()]).unwrap().corner, "ff_hot");
        assert_eq!(worst(&[high.clone(), low.clone()]).unwrap().corner, "ff_hot");
        let broken = block("ss_cold", f64::NAN);
        assert_eq!(worst(&[broken.clone(), high.clone()]).unwrap().corner, "ss_cold");
        assert_eq!(worst(&[high, broken]).unwrap().corner, "ss_cold");
        assert!(worst(&[]).is_none());
    }

    #[test]
    fn cm_adjust_counts_both_diodes_the_tail_and_i0() {
        // 2.8 uA into four reference units, a tail of 71 / 4 of it, 2.5 uA
        // into the bias device and four times that in I0
        let current = cm_adjust_current(2.8e-6, 2.5e-6, 71.0 / 4.0, 4.0);
        assert!((current - (2.8e-6 + 49.7e-6 + 2.5e-6 + 10e-6)).abs() < 1e-12);
    }

    #[test]
    fn the_limit_reads_from_the_specification_and_a_garbled_copy_fails() {
        let path = Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/../signoff/cm_control.limits.toml"));
        assert_eq!(read_limit(path).unwrap(), 350.0);
        let text = std::fs::read_to_string(path).unwrap();
        let copy = std::env::temp_dir().join(format!("horim_supply_{}.toml", std::process::id()));
        std::fs::write(&copy, text.replace("name   = \"supply_current_ua\"", "name   = \"supply_ua\"")).unwrap();
        assert!(read_limit(&copy).unwrap_err().0.contains("no row supply_current_ua"));
        std::fs::write(&copy, text.replace("max    = 350", "max    = \"350\"")).unwrap();
        assert!(read_limit(&copy).is_err());
        assert!(read_limit(Path::new("no/such/limits.toml")).is_err());
    }
}
