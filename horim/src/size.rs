// ============================================================================
// size.rs  Table-based sizing of the DAC unit
// ============================================================================

use std::path::Path;

use serde::Deserialize;

use crate::design::DacTargets;
use crate::device::{check_device, Device};
use crate::spice::Kit;
use crate::sweep::table_path;
use crate::table::{Slice, Table};
use crate::Error;

pub const VDD: f64 = 1.2;
pub const DEVICE: &str = "sg13_lv_pmos";
pub const CORNERS: [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];
const NOMINAL_TEMP: f64 = 27.0;

// The switch drop is read as an on-resistance at the lowest tabulated VDS.
const SWITCH_VDS: f64 = 0.05;

/// Pelgrom constants of sg13_lv_pmos from the kit's mismatch library, in
/// um-based units: VT (V um), mobility (fraction um), W and L (um).
#[derive(Clone, Copy, Debug)]
pub struct Mismatch {
    pub vt: f64,
    pub mobility: f64,
    pub width: f64,
    pub length: f64,
}

impl Mismatch {
    pub fn from_kit(kit: &Kit) -> Result<Mismatch, Error> {
        let file = "sg13g2_moslv_mismatch.lib";
        Ok(Mismatch {
            vt: kit.mismatch_parameter(file, "sg13g2_lv_pmos_delvto_mm")?,
            mobility: kit.mismatch_parameter(file, "sg13g2_lv_pmos_factuo_mm")?,
            width: kit.mismatch_parameter(file, "sg13g2_lv_pmos_dw_mm")? * 1e6,
            length: kit.mismatch_parameter(file, "sg13g2_lv_pmos_dl_mm")? * 1e6,
        })
    }

    /// Relative sigma of the drain current of a device of total width w and
    /// length l (um) biased at gm/ID.
    pub fn current_sigma(&self, gm_id: f64, w: f64, l: f64) -> f64 {
        let area = w * l;
        ((gm_id * self.vt).powi(2) / area + self.mobility.powi(2) / area + (self.width / w).powi(2) + (self.length / l).powi(2)).sqrt()
    }
}

/// 3 sqrt(63) sigma(I)/I: the 3-sigma spread of the code 31 to 32 step, in units.
pub fn step_3sigma(sigma: f64, bits: u32) -> f64 {
    3.0 * (((1u64 << bits) - 1) as f64).sqrt() * sigma
}

/// One corner and temperature, with the unit's state there.
#[derive(Clone, Debug)]
pub struct Condition {
    pub corner: String,
    pub temp: f64,
    pub switch_drop: f64,
    pub vsg: f64,
    pub vsd: f64,
    pub vdsat: f64,
}

impl Condition {
    pub fn margin(&self) -> f64 {
        self.vsd - self.vdsat
    }
}

#[derive(Clone, Debug)]
pub struct Candidate {
    pub gm_id_target: f64,
    pub source: Device,
    pub gm_id: f64,
    pub sigma: f64,
    pub step: f64,
    pub conditions: Vec<Condition>,
    pub failure: Option<String>,
}

impl Candidate {
    pub fn area(&self) -> f64 {
        self.source.w * self.source.l
    }

    pub fn worst(&self) -> &Condition {
        self.conditions.iter().fold(&self.conditions[0], |worst, c| if c.margin() < worst.margin() { c } else { worst })
    }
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

pub struct Tables {
    pub tables: Vec<Table>,
}

impl Tables {
    pub fn load(folder: &Path) -> Result<Tables, Error> {
        let tables = CORNERS.iter().map(|c| Table::load(&table_path(folder, DEVICE, c))).collect::<Result<Vec<_>, _>>()?;
        Ok(Tables { tables })
    }

    fn conditions(&self) -> Vec<(&Table, f64)> {
        self.tables.iter().flat_map(|t| t.temps.iter().map(move |&temp| (t, temp))).collect()
    }

    fn nominal(&self) -> Result<&Table, Error> {
        self.tables.iter().find(|t| t.corner == "tt").ok_or_else(|| "no tt table".into())
    }
}

// ---------------------------------------------------------------------------
// Switch
// ---------------------------------------------------------------------------

/// Drop across a switch of one finger carrying `current` (A), its gate at
/// VSS and its source at OUT's highest level or above.
fn switch_drop(slice: &Slice, current: f64, out_max: f64) -> Result<f64, Error> {
    let on = slice.at(out_max, SWITCH_VDS, VDD - out_max)?;
    Ok(current * SWITCH_VDS / on.id)
}

/// The narrowest switch finger whose drop stays within its limit everywhere.
pub fn size_switch(targets: &DacTargets, tables: &Tables) -> Result<(Device, Vec<(String, f64, f64)>), Error> {
    let current = targets.unit.current_ua * 1e-6;
    let mut tried = Vec::new();
    for &wf in &targets.switch.finger_widths {
        let mut drops = Vec::new();
        for (table, temp) in tables.conditions() {
            let slice = table.slice(temp, wf, targets.switch.l)?;
            drops.push((table.corner.clone(), temp, switch_drop(&slice, current, targets.unit.out_max)?));
        }
        let worst = drops.iter().map(|d| d.2).fold(0.0, f64::max);
        if worst <= targets.switch.drop_max {
            let device = Device { w: wf, l: targets.switch.l, ng: 1 };
            check_device("switch", &device)?;
            return Ok((device, drops));
        }
        tried.push(format!("{} um: {:.1} mV", wf, 1e3 * worst));
    }
    Err(format!("switch: no finger width keeps the drop within {} mV ({})", 1e3 * targets.switch.drop_max, tried.join(", ")).into())
}

// ---------------------------------------------------------------------------
// Current source
// ---------------------------------------------------------------------------

/// Sizes one candidate: fingers for the current at the target gm/ID at tt
/// 27 C, then its mismatch and its saturation margin everywhere.
pub fn candidate(
    targets: &DacTargets,
    tables: &Tables,
    mismatch: &Mismatch,
    drops: &[(String, f64, f64)],
    gm_id: f64,
    wf: f64,
    l: f64,
) -> Result<Candidate, Error> {
    let unit = &targets.unit;
    let current = unit.current_ua * 1e-6;
    let nominal_drop = drops.iter().filter(|d| d.0 == "tt" && d.1 == NOMINAL_TEMP).map(|d| d.2).next().ok_or("no tt 27 C switch drop")?;
    let vsd = VDD - unit.out_max - nominal_drop;

    let nominal = tables.nominal()?.slice(NOMINAL_TEMP, wf, l)?;
    let vsg = nominal.vgs_for_gm_id(gm_id, vsd, 0.0)?;
    let per_finger = nominal.at(vsg, vsd, 0.0)?.id;
    let fingers = current / per_finger;
    if fingers < 0.5 {
        return Err(format!("gm/ID {} carries {:.2} uA in one finger, over twice the unit current", gm_id, 1e6 * per_finger).into());
    }
    let ng = fingers.round() as u32;
    let source = Device { w: ng as f64 * wf, l, ng };
    check_device("source", &source)?;
    let actual = nominal.at(nominal.vgs_for_id(current / ng as f64, vsd, 0.0)?, vsd, 0.0)?.gm_id();
    let sigma = mismatch.current_sigma(actual, source.w, l);
    let step = step_3sigma(sigma, targets.array.bits);

    let mut conditions = Vec::new();
    for ((table, temp), drop) in tables.conditions().into_iter().zip(drops) {
        let slice = table.slice(temp, wf, l)?;
        let vsd = VDD - unit.out_max - drop.2;
        let vsg = slice.vgs_for_id(current / ng as f64, vsd, 0.0)?;
        let point = slice.at(vsg, vsd, 0.0)?;
        conditions.push(Condition { corner: table.corner.clone(), temp, switch_drop: drop.2, vsg, vsd, vdsat: point.vdss });
    }

    let mut candidate = Candidate { gm_id_target: gm_id, source, gm_id: actual, sigma, step, conditions, failure: None };
    let worst = candidate.worst().clone();
    if step > unit.step_3sigma_max {
        candidate.failure = Some(format!("step spread {:.2} units above {}", step, unit.step_3sigma_max));
    } else if worst.margin() < unit.sat_margin_min {
        candidate.failure = Some(format!("saturation margin {:.0} mV at {} {} C below {:.0} mV", 1e3 * worst.margin(), worst.corner, worst.temp, 1e3 * unit.sat_margin_min));
    }
    Ok(candidate)
}

/// The smallest gate area that meets the mismatch and headroom targets; on a
/// tie of area the larger saturation margin wins.
pub fn choose(candidates: &[Candidate]) -> Option<&Candidate> {
    candidates.iter().filter(|c| c.failure.is_none()).fold(None, |best: Option<&Candidate>, c| match best {
        None => Some(c),
        Some(b) if c.area() < b.area() - 1e-9 => Some(c),
        Some(b) if (c.area() - b.area()).abs() <= 1e-9 && c.worst().margin() > b.worst().margin() => Some(c),
        Some(b) => Some(b),
    })
}

pub fn size_dac_unit(targets: &DacTargets, tables: &Tables, mismatch: &Mismatch) -> Result<(DacUnitSizes, String), Error> {
    let (switch, drops) = size_switch(targets, tables)?;
    let unit = &targets.unit;
    let mut candidates = Vec::new();
    let mut report = String::from("dac_unit candidates at tt 27 C (sg13_lv_pmos source)\n");
    report.push_str("  gm/ID   wf     L      ng  W      area um2  gm/ID act  sigma %  step   margin mV  result\n");
    for &gm_id in &unit.gm_id {
        for &l in &unit.lengths {
            for &wf in &unit.finger_widths {
                match candidate(targets, tables, mismatch, &drops, gm_id, wf, l) {
                    Ok(c) => {
                        report.push_str(&format!(
                            "  {:<6} {:<6} {:<6} {:<3} {:<6} {:<9.2} {:<10.2} {:<8.3} {:<6.3} {:<10.0} {}\n",
                            gm_id, wf, l, c.source.ng, c.source.w, c.area(), c.gm_id, 100.0 * c.sigma, c.step,
                            1e3 * c.worst().margin(), c.failure.clone().unwrap_or_else(|| "meets".into())
                        ));
                        candidates.push(c);
                    }
                    Err(error) => report.push_str(&format!("  {:<6} {:<6} {:<6} not sized: {}\n", gm_id, wf, l, error)),
                }
            }
        }
    }
    let chosen = choose(&candidates).ok_or_else(|| Error::from(format!("{}dac_unit: no candidate meets the targets of design/dac.toml", report)))?;

    report.push_str(&format!(
        "\ndac_unit chosen: source w={}u l={}u ng={} (gm/ID {:.2} at tt 27 C), switch w={}u l={}u ng={}\n",
        chosen.source.w, chosen.source.l, chosen.source.ng, chosen.gm_id, switch.w, switch.l, switch.ng
    ));
    report.push_str(&format!(
        "  sigma(I)/I {:.3} %, 3 sqrt(63) sigma(I)/I {:.3} (limit {})\n",
        100.0 * chosen.sigma, chosen.step, unit.step_3sigma_max
    ));
    report.push_str(&format!("dac_unit headroom at {} uA, OUT at {} V\n", unit.current_ua, unit.out_max));
    report.push_str("  corner  temp   switch mV  VSG V   VSD V   VDsat V  margin mV\n");
    for c in &chosen.conditions {
        report.push_str(&format!(
            "  {:<7} {:<6} {:<10.2} {:<7.3} {:<7.3} {:<8.3} {:.0}\n",
            c.corner, c.temp, 1e3 * c.switch_drop, c.vsg, c.vsd, c.vdsat, 1e3 * c.margin()
        ));
    }
    let worst = chosen.worst();
    report.push_str(&format!("  worst margin {:.0} mV at {} {} C (limit {:.0} mV)", 1e3 * worst.margin(), worst.corner, worst.temp, 1e3 * unit.sat_margin_min));
    let sizes = DacUnitSizes {
        source: chosen.source.clone(),
        switch,
        current_ua: unit.current_ua,
        gm_id: round(chosen.gm_id, 3),
        sigma_pct: round(100.0 * chosen.sigma, 4),
        step_3sigma: round(chosen.step, 4),
        worst_sat_margin: round(worst.margin(), 4),
        worst_switch_drop: round(drops.iter().map(|d| d.2).fold(0.0, f64::max), 5),
    };
    Ok((sizes, report))
}

fn round(value: f64, digits: i32) -> f64 {
    let scale = 10f64.powi(digits);
    (value * scale).round() / scale
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn candidate(w: f64, l: f64, margin: f64, failure: Option<&str>) -> Candidate {
        Candidate {
            gm_id_target: 8.0,
            source: Device { w, l, ng: 2 },
            gm_id: 8.0,
            sigma: 0.01,
            step: 0.2,
            conditions: vec![Condition { corner: "tt".into(), temp: 27.0, switch_drop: 0.0, vsg: 0.6, vsd: 0.3, vdsat: 0.3 - margin }],
            failure: failure.map(|f| f.to_string()),
        }
    }

    #[test]
    fn the_smallest_area_wins_in_either_order() {
        let small = candidate(1.0, 2.0, 0.06, None);
        let large = candidate(2.0, 2.0, 0.10, None);
        assert_eq!(choose(&[small.clone(), large.clone()]).unwrap().area(), 2.0);
        assert_eq!(choose(&[large.clone(), small.clone()]).unwrap().area(), 2.0);
    }

    #[test]
    fn on_equal_area_the_larger_margin_wins_in_either_order() {
        let thin = candidate(1.0, 2.0, 0.06, None);
        let wide = candidate(2.0, 1.0, 0.09, None);
        assert_eq!(choose(&[thin.clone(), wide.clone()]).unwrap().source.w, 2.0);
        assert_eq!(choose(&[wide, thin]).unwrap().source.w, 2.0);
    }

    #[test]
    fn failed_candidates_are_never_chosen() {
        let failed = candidate(0.5, 0.5, 0.01, Some("saturation margin"));
        let good = candidate(4.0, 4.0, 0.1, None);
        assert_eq!(choose(&[failed.clone(), good]).unwrap().source.w, 4.0);
        assert!(choose(&[failed]).is_none());
    }

    #[test]
    fn the_worst_condition_is_the_smallest_margin_in_either_order() {
        let mut c = candidate(1.0, 1.0, 0.08, None);
        let low = Condition { corner: "ss".into(), temp: -40.0, switch_drop: 0.0, vsg: 0.7, vsd: 0.3, vdsat: 0.26 };
        c.conditions.push(low.clone());
        assert_eq!(c.worst().corner, "ss");
        c.conditions.reverse();
        assert_eq!(c.worst().corner, "ss");
    }

    #[test]
    fn mismatch_follows_pelgrom_and_the_step_spread_scales_with_root_63() {
        let mismatch = Mismatch { vt: 0.0022, mobility: 0.0033, width: 0.0, length: 0.0 };
        // 2 um x 2 um at gm/ID 10: sqrt(0.022^2 + 0.0033^2) / 2
        let sigma = mismatch.current_sigma(10.0, 2.0, 2.0);
        assert!((sigma - 0.011123).abs() < 1e-5, "{}", sigma);
        assert!((step_3sigma(sigma, 6) - 3.0 * 63f64.sqrt() * sigma).abs() < 1e-12);
        let geometric = Mismatch { vt: 0.0, mobility: 0.0, width: 0.004, length: 0.002 };
        assert!((geometric.current_sigma(10.0, 1.0, 1.0) - (0.004f64.powi(2) + 0.002f64.powi(2)).sqrt()).abs() < 1e-12);
    }
}
