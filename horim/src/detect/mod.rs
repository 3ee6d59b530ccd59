// ============================================================================
// mod.rs  Targets and sizes of the detect cell
// ============================================================================

mod budget;
mod model;
mod netlist;
mod report;
mod sizing;

use std::collections::BTreeMap;
use std::path::Path;

use serde::{Deserialize, Serialize};

use crate::device::{check_device, Corner, Device, VDD};
use crate::Error;

pub use budget::Budget;
pub use model::{falling_root, largest, smallest, CornerResult, Tables};
pub use netlist::netlist;
pub use report::{bench_deck, predictions_csv, report, summary_line};
pub use sizing::{judge, misses, size, Candidate, Load, Sizing, Summary};

pub(crate) const NMOS: &str = "sg13_lv_nmos";
pub(crate) const PMOS: &str = "sg13_lv_pmos";

pub const PORTS: [&str; 13] = ["VDD", "VSS", "INP", "INN", "VREF", "VRST", "VCMA", "PR", "PT", "P1", "IBIAS", "XP", "XN"];

// ---------------------------------------------------------------------------
// Targets
// ---------------------------------------------------------------------------

#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Cap {
    pub w: f64,
    pub l: f64,
}

/// An NMOS and a PMOS: the devices of a clock gate or a transmission gate.
#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Pair {
    pub n: Device,
    pub p: Device,
}

#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct SinkTargets {
    pub unit: Device,
    pub diode_m: u32,
    pub units: Vec<u32>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct FollowerTargets {
    pub l: f64,
    pub finger_width: f64,
    pub a_vt_mv_um: f64,
    pub sigma_max_mv: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CouplingTargets {
    pub kc: Vec<f64>,
    pub density_ff_um2: f64,
    pub perimeter_af_um: f64,
    pub factors: BTreeMap<String, f64>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ClampTargets {
    pub pmos_l: f64,
    pub pmos_finger_width: f64,
    pub n_tau: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PlateTargets {
    pub l: f64,
    pub finger_width: f64,
    pub pmos_per_nmos: u32,
    pub n_tau: f64,
    pub reset_finger_width: f64,
    pub reset_n_tau: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SamplerTargets {
    pub flying_sides: Vec<f64>,
    pub tg_l: f64,
    pub tg_finger_width: f64,
    pub tg_pmos_per_nmos: u32,
    pub tg_units: Vec<u32>,
    pub switch: Device,
    pub x_cm_ff: f64,
    pub reset_cm_ff: f64,
    pub reset_charge_fc: f64,
    pub signal_low: f64,
    pub signal_high: f64,
    pub signal_step: f64,
}

#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Gates {
    pub pr_input: Pair,
    pub pr_chain: Pair,
    pub plate_driver: Pair,
    pub latch: Pair,
    pub clamp_nor: Pair,
    pub clamp_inverter: Pair,
    pub p1_inverter: Pair,
    pub delay: Pair,
    pub share_nor: Pair,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct TimingTargets {
    pub f_reset_mhz: f64,
    pub f_sample_mhz: f64,
    pub vrst: f64,
    pub charge_out: f64,
    pub inputs: Vec<f64>,
    pub nominal: f64,
    pub pr_ns: [f64; 2],
    pub package_ns: [f64; 2],
    pub late_ns: f64,
    pub p1_ns: [f64; 2],
    pub pt_ns: [f64; 2],
    pub gate_delay_ns: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Limits {
    pub out_min_above_vss: f64,
    pub saturation_margin_min: f64,
    pub settle_mv: f64,
    pub p1_carry_max: f64,
    pub supply_max_ua: f64,
    pub vref_current_max_ua: f64,
    pub latch_margin_min_ns: f64,
    pub fingers_max: u32,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct BudgetTargets {
    pub a_vt_pmos_mv_um: f64,
    pub rest_sigma_mv: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Targets {
    pub sinks: SinkTargets,
    pub follower: FollowerTargets,
    pub coupling: CouplingTargets,
    pub clamp: ClampTargets,
    pub plates: PlateTargets,
    pub sampler: SamplerTargets,
    pub gates: Gates,
    pub timing: TimingTargets,
    pub offset: BudgetTargets,
    pub limits: Limits,
}

pub fn read_targets(path: &Path) -> Result<Targets, Error> {
    let targets: Targets = crate::read_toml(path)?;
    targets.check().map_err(|e| Error::from(format!("{}: {}", path.display(), e)))?;
    Ok(targets)
}

impl Targets {
    fn check(&self) -> Result<(), Error> {
        let (s, t, l) = (&self.sampler, &self.timing, &self.limits);
        let mut positive = vec![
            ("follower.l", self.follower.l),
            ("follower.finger_width", self.follower.finger_width),
            ("follower.a_vt_mv_um", self.follower.a_vt_mv_um),
            ("follower.sigma_max_mv", self.follower.sigma_max_mv),
            ("coupling.density_ff_um2", self.coupling.density_ff_um2),
            ("coupling.perimeter_af_um", self.coupling.perimeter_af_um),
            ("clamp.pmos_l", self.clamp.pmos_l),
            ("clamp.pmos_finger_width", self.clamp.pmos_finger_width),
            ("clamp.n_tau", self.clamp.n_tau),
            ("plates.l", self.plates.l),
            ("plates.finger_width", self.plates.finger_width),
            ("plates.n_tau", self.plates.n_tau),
            ("plates.reset_finger_width", self.plates.reset_finger_width),
            ("plates.reset_n_tau", self.plates.reset_n_tau),
            ("sampler.tg_l", s.tg_l),
            ("sampler.tg_finger_width", s.tg_finger_width),
            ("sampler.x_cm_ff", s.x_cm_ff),
            ("sampler.reset_cm_ff", s.reset_cm_ff),
            ("sampler.signal_low", s.signal_low),
            ("sampler.signal_step", s.signal_step),
            ("timing.f_reset_mhz", t.f_reset_mhz),
            ("timing.f_sample_mhz", t.f_sample_mhz),
            ("timing.vrst", t.vrst),
            ("timing.charge_out", t.charge_out),
            ("timing.late_ns", t.late_ns),
            ("timing.gate_delay_ns", t.gate_delay_ns),
            ("offset.a_vt_pmos_mv_um", self.offset.a_vt_pmos_mv_um),
            ("offset.rest_sigma_mv", self.offset.rest_sigma_mv),
            ("limits.out_min_above_vss", l.out_min_above_vss),
            ("limits.saturation_margin_min", l.saturation_margin_min),
            ("limits.settle_mv", l.settle_mv),
            ("limits.p1_carry_max", l.p1_carry_max),
            ("limits.supply_max_ua", l.supply_max_ua),
            ("limits.vref_current_max_ua", l.vref_current_max_ua),
            ("limits.latch_margin_min_ns", l.latch_margin_min_ns),
        ];
        let factors: Vec<(String, f64)> = self.coupling.factors.iter().map(|(k, v)| (format!("coupling.factors.{}", k), *v)).collect();
        positive.extend(factors.iter().map(|(k, v)| (k.as_str(), *v)));
        let sides: Vec<(String, f64)> = s.flying_sides.iter().enumerate().map(|(k, v)| (format!("sampler.flying_sides[{}]", k), *v)).collect();
        positive.extend(sides.iter().map(|(k, v)| (k.as_str(), *v)));
        if let Some((name, value)) = positive.iter().find(|(_, v)| !(*v > 0.0 && v.is_finite())) {
            return Err(format!("{} is {}, it must be positive", name, value).into());
        }

        let counts = [
            ("sinks.diode_m", self.sinks.diode_m),
            ("plates.pmos_per_nmos", self.plates.pmos_per_nmos),
            ("sampler.tg_pmos_per_nmos", s.tg_pmos_per_nmos),
            ("limits.fingers_max", l.fingers_max),
        ];
        if let Some((name, _)) = counts.iter().find(|(_, v)| *v == 0) {
            return Err(format!("{} must be 1 or more", name).into());
        }
        if self.sinks.units.is_empty() || self.sinks.units.contains(&0) {
            return Err("sinks.units must hold one count or more, none of them 0".into());
        }
        if s.tg_units.is_empty() || s.tg_units.contains(&0) {
            return Err("sampler.tg_units must hold one count or more, none of them 0".into());
        }
        if s.flying_sides.is_empty() {
            return Err("sampler.flying_sides must hold one side or more".into());
        }
        if self.coupling.kc.is_empty() || self.coupling.kc.iter().any(|k| !(*k > 0.0 && *k < 1.0)) {
            return Err("coupling.kc must hold one value or more, each between 0 and 1".into());
        }
        if !self.coupling.factors.contains_key("typ") {
            return Err("coupling.factors needs typ, the MIM corner at which Cc and CF are sized".into());
        }
        if !(s.signal_high > s.signal_low && s.signal_high < VDD) {
            return Err(format!("sampler.signal_high must lie above signal_low and below {} V", VDD).into());
        }
        if t.inputs.is_empty() || t.inputs.windows(2).any(|w| !(w[1] > w[0])) || t.inputs.iter().any(|v| !(*v > 0.0 && *v < t.vrst)) {
            return Err(format!("timing.inputs must hold one level or more, rising, between 0 V and VRST ({} V)", t.vrst).into());
        }
        if !t.inputs.iter().any(|v| (v - t.nominal).abs() < 1e-9) {
            return Err(format!("timing.nominal {} V is not one of timing.inputs", t.nominal).into());
        }
        for (name, window) in [("pr_ns", t.pr_ns), ("package_ns", t.package_ns), ("p1_ns", t.p1_ns), ("pt_ns", t.pt_ns)] {
            if !(window[1] > window[0] && window[0] >= 0.0) {
                return Err(format!("timing.{} must run forwards from 0 ns or later", name).into());
            }
        }
        if !(t.pr_ns[1] <= t.package_ns[0] && t.package_ns[1] <= t.p1_ns[0] && t.p1_ns[1] <= t.pt_ns[0]) {
            return Err("timing: PR, the package, P1 and PT must follow each other in that order".into());
        }

        check_device("sinks.unit", &self.sinks.unit)?;
        check_device("sampler.switch", &s.switch)?;
        for (name, pair) in self.gates.pairs() {
            check_device(&format!("gates.{}.n", name), &pair.n)?;
            check_device(&format!("gates.{}.p", name), &pair.p)?;
        }
        Ok(())
    }

    pub(crate) fn nominal_index(&self) -> usize {
        self.timing.inputs.iter().position(|v| (v - self.timing.nominal).abs() < 1e-9).unwrap_or(0)
    }
}

impl Gates {
    pub fn pairs(&self) -> [(&'static str, &Pair); 9] {
        [
            ("pr_input", &self.pr_input),
            ("pr_chain", &self.pr_chain),
            ("plate_driver", &self.plate_driver),
            ("latch", &self.latch),
            ("clamp_nor", &self.clamp_nor),
            ("clamp_inverter", &self.clamp_inverter),
            ("p1_inverter", &self.p1_inverter),
            ("delay", &self.delay),
            ("share_nor", &self.share_nor),
        ]
    }
}

impl CouplingTargets {
    /// A cap_cmim of w x l um at the corner's MIM corner, in F.
    pub fn capacitance(&self, cap: &Cap, corner: &Corner) -> Result<f64, Error> {
        let factor = self.factor(corner)?;
        Ok(1e-15 * factor * self.density_ff_um2 * cap.w * cap.l + 1e-18 * self.perimeter_af_um * 2.0 * (cap.w + cap.l))
    }

    /// Side in um of the square cap_cmim of `capacitance` at the corner.
    pub fn square(&self, capacitance: f64, corner: &Corner) -> Result<f64, Error> {
        let area = 1e-15 * self.factor(corner)? * self.density_ff_um2;
        let edge = 4e-18 * self.perimeter_af_um;
        Ok((-edge + (edge * edge + 4.0 * area * capacitance).sqrt()) / (2.0 * area))
    }

    fn factor(&self, corner: &Corner) -> Result<f64, Error> {
        self.factors.get(&corner.cap).copied().ok_or_else(|| format!("coupling.factors has no MIM corner {} (corner {})", corner.cap, corner.name).into())
    }
}

/// Snaps a length to the 10 nm grid.
pub(crate) fn snap(value: f64) -> f64 {
    (value * 100.0).round() / 100.0
}

pub(crate) fn fingers(finger_width: f64, length: f64, ng: u32) -> Device {
    Device { w: snap(ng as f64 * finger_width), l: length, ng }
}

pub(crate) fn describe(device: &Device) -> String {
    format!("w={}u l={}u ng={}", device.w, device.l, device.ng)
}

// ---------------------------------------------------------------------------
// Sizes
// ---------------------------------------------------------------------------

#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct SensorSizes {
    pub half_cap: Cap,
    pub follower: Device,
    pub clamp: Device,
    pub dummy: Device,
    pub sink_m: u32,
}

/// One plate network: the PMOS to VRST, the transmission gate to the
/// source, and the complementary dummy gate on the source side.
#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct PlateSizes {
    pub reset: Device,
    pub tg: Pair,
}

#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct SamplerSizes {
    pub tg: Pair,
    pub switch: Device,
    pub flying: Cap,
}

/// The sized cell, as `horim size` writes it into sizes.json.
#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct DetectSizes {
    pub vrst: f64,
    pub c_load_ff: f64,
    pub unit: Device,
    pub diode_m: u32,
    pub gates: Gates,
    pub sensor: SensorSizes,
    pub plates: PlateSizes,
    pub sampler: SamplerSizes,
}

impl DetectSizes {
    pub fn devices(&self) -> Vec<(String, &Device)> {
        let mut list: Vec<(String, &Device)> = vec![
            ("sink unit".into(), &self.unit),
            ("XMF_*".into(), &self.sensor.follower),
            ("XMCP_*".into(), &self.sensor.clamp),
            ("XMCD_*".into(), &self.sensor.dummy),
            ("XMPA_*".into(), &self.plates.reset),
            ("XMPN_*, XMQN_*".into(), &self.plates.tg.n),
            ("XMPP_*, XMQP_*".into(), &self.plates.tg.p),
            ("XMT*N".into(), &self.sampler.tg.n),
            ("XMT*P".into(), &self.sampler.tg.p),
            ("XMX*, XMS*".into(), &self.sampler.switch),
        ];
        for (name, pair) in self.gates.pairs() {
            list.push((format!("{} NMOS", name), &pair.n));
            list.push((format!("{} PMOS", name), &pair.p));
        }
        list
    }

    pub fn check(&self) -> Result<(), Error> {
        for (name, device) in self.devices() {
            check_device(&format!("detect {}", name), device)?;
        }
        Ok(())
    }

    /// Sink current in A for a current `ibias` into IBIAS.
    pub fn sink_current(&self, ibias: f64) -> f64 {
        ibias * self.sensor.sink_m as f64 / self.diode_m as f64
    }
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    pub fn design_path() -> &'static Path {
        Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/../design/detect.toml"))
    }

    pub fn targets() -> Targets {
        read_targets(design_path()).unwrap()
    }

    #[test]
    fn a_missing_key_or_a_garbled_value_in_detect_toml_fails() {
        let text = std::fs::read_to_string(design_path()).unwrap();
        let folder = std::env::temp_dir().join(format!("horim_detect_targets_{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("detect.toml");

        let cases = [
            (text.replace("sigma_max_mv", "sigma_most_mv"), "sigma"),
            (text.replace("n_tau             = ", "n_tau = -"), "n_tau"),
            (text.replace("kc              = [", "kc              = [1.2, "), "coupling.kc"),
            (text.replace("nominal      = 0.6", "nominal      = 0.61"), "timing.nominal"),
            (text.replace("p1_ns        = [2.4, 3.35]", "p1_ns        = [3.6, 3.9]"), "follow each other"),
            (text.replace("units    = [", "units    = [0, "), "sinks.units"),
        ];
        for (bad, needle) in cases {
            assert_ne!(bad, text, "the case for {} did not change the file", needle);
            std::fs::write(&path, bad).unwrap();
            let e = read_targets(&path).unwrap_err().0;
            assert!(e.contains(needle), "{}: {}", needle, e);
        }
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_square_mim_cap_comes_back_from_its_capacitance() {
        let t = targets();
        let corner = crate::device::nominal();
        let cap = Cap { w: 7.0, l: 7.0 };
        let c = t.coupling.capacitance(&cap, &corner).unwrap();
        // 49 um2 at 1.5 fF/um2 and 28 um of edge at 40 aF/um
        assert!((c - 74.62e-15).abs() < 0.01e-15, "{}", c);
        assert!((t.coupling.square(c, &corner).unwrap() - 7.0).abs() < 1e-9);
    }
}
