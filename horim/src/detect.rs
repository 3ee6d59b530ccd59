// ============================================================================
// detect.rs  Charge sensors, sampler and bias of the detect cell
// ============================================================================

use std::collections::BTreeMap;
use std::path::Path;

use serde::{Deserialize, Serialize};

use crate::device::{check_device, nominal, Corner, Device, VDD};
use crate::netlist::mos;
use crate::sweep::table_path;
use crate::table::{Point, Slice, Table};
use crate::Error;

const NMOS: &str = "sg13_lv_nmos";
const PMOS: &str = "sg13_lv_pmos";
const SENSORS: f64 = 4.0;

// Switches are read as on-resistances at this VDS, the lowest of the grid.
const SWITCH_VDS: f64 = 0.05;

// The tables hold cgg alone, so the follower's Cgs is taken as this share
// of it and its Cgd as the rest.
const CGS_SHARE: f64 = 0.8;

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
pub struct BiasTargets {
    pub ibias_ua: f64,
    pub unit: Device,
    pub diode_m: u32,
    pub sink_m: u32,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct FollowerTargets {
    pub l: f64,
    pub finger_width: f64,
    pub area_min_um2: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CouplingTargets {
    pub kc: f64,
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
    pub pt_ns: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PlateTargets {
    pub l: f64,
    pub finger_width: f64,
    pub pmos_per_nmos: u32,
    pub r_max_ohm: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SamplerTargets {
    pub kf: f64,
    pub c_in_ea_ff: f64,
    pub c_par_ff: f64,
    pub tg_l: f64,
    pub tg_finger_width: f64,
    pub tg_pmos_per_nmos: u32,
    pub tg_r_max_ohm: f64,
    pub signal_low: f64,
    pub signal_high: f64,
    pub signal_step: f64,
    pub switch_l: f64,
    pub switch_finger_width: f64,
    pub switch_r_max_ohm: f64,
}

#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Gates {
    pub pr_input: Pair,
    pub pr_driver: Pair,
    pub pr_inverse: Pair,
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
    pub vcma: f64,
    pub inputs: Vec<f64>,
    pub nominal: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Limits {
    pub out_min_above_vss: f64,
    pub follower_margin_min: f64,
    pub supply_max_ua: f64,
    pub vref_current_max_ua: f64,
    pub sensors_max_ua: f64,
    pub clamps_max_ua: f64,
    pub fingers_max: u32,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Targets {
    pub bias: BiasTargets,
    pub follower: FollowerTargets,
    pub coupling: CouplingTargets,
    pub clamp: ClampTargets,
    pub plates: PlateTargets,
    pub sampler: SamplerTargets,
    pub gates: Gates,
    pub timing: TimingTargets,
    pub limits: Limits,
}

pub fn read_targets(path: &Path) -> Result<Targets, Error> {
    let targets: Targets = crate::read_toml(path)?;
    targets.check().map_err(|e| Error::from(format!("{}: {}", path.display(), e)))?;
    Ok(targets)
}

impl Targets {
    fn check(&self) -> Result<(), Error> {
        let (s, t) = (&self.sampler, &self.timing);
        let mut positive = vec![
            ("bias.ibias_ua", self.bias.ibias_ua),
            ("follower.l", self.follower.l),
            ("follower.finger_width", self.follower.finger_width),
            ("follower.area_min_um2", self.follower.area_min_um2),
            ("coupling.density_ff_um2", self.coupling.density_ff_um2),
            ("coupling.perimeter_af_um", self.coupling.perimeter_af_um),
            ("clamp.pmos_l", self.clamp.pmos_l),
            ("clamp.pmos_finger_width", self.clamp.pmos_finger_width),
            ("clamp.n_tau", self.clamp.n_tau),
            ("clamp.pt_ns", self.clamp.pt_ns),
            ("plates.l", self.plates.l),
            ("plates.finger_width", self.plates.finger_width),
            ("plates.r_max_ohm", self.plates.r_max_ohm),
            ("sampler.c_in_ea_ff", s.c_in_ea_ff),
            ("sampler.c_par_ff", s.c_par_ff),
            ("sampler.tg_l", s.tg_l),
            ("sampler.tg_finger_width", s.tg_finger_width),
            ("sampler.tg_r_max_ohm", s.tg_r_max_ohm),
            ("sampler.signal_low", s.signal_low),
            ("sampler.signal_step", s.signal_step),
            ("sampler.switch_l", s.switch_l),
            ("sampler.switch_finger_width", s.switch_finger_width),
            ("sampler.switch_r_max_ohm", s.switch_r_max_ohm),
            ("timing.f_reset_mhz", t.f_reset_mhz),
            ("timing.f_sample_mhz", t.f_sample_mhz),
            ("timing.vrst", t.vrst),
            ("timing.vcma", t.vcma),
            ("limits.out_min_above_vss", self.limits.out_min_above_vss),
            ("limits.follower_margin_min", self.limits.follower_margin_min),
            ("limits.supply_max_ua", self.limits.supply_max_ua),
            ("limits.vref_current_max_ua", self.limits.vref_current_max_ua),
            ("limits.sensors_max_ua", self.limits.sensors_max_ua),
            ("limits.clamps_max_ua", self.limits.clamps_max_ua),
        ];
        let factors: Vec<(String, f64)> = self.coupling.factors.iter().map(|(k, v)| (format!("coupling.factors.{}", k), *v)).collect();
        positive.extend(factors.iter().map(|(k, v)| (k.as_str(), *v)));
        if let Some((name, value)) = positive.iter().find(|(_, v)| !(*v > 0.0 && v.is_finite())) {
            return Err(format!("{} is {}, it must be positive", name, value).into());
        }

        let counts = [
            ("bias.diode_m", self.bias.diode_m),
            ("bias.sink_m", self.bias.sink_m),
            ("plates.pmos_per_nmos", self.plates.pmos_per_nmos),
            ("sampler.tg_pmos_per_nmos", s.tg_pmos_per_nmos),
            ("limits.fingers_max", self.limits.fingers_max),
        ];
        if let Some((name, _)) = counts.iter().find(|(_, v)| *v == 0) {
            return Err(format!("{} must be 1 or more", name).into());
        }

        for (name, fraction) in [("coupling.kc", self.coupling.kc), ("sampler.kf", s.kf)] {
            if !(fraction > 0.0 && fraction < 1.0) {
                return Err(format!("{} is {}, it must lie between 0 and 1", name, fraction).into());
            }
        }
        if !self.coupling.factors.contains_key("typ") {
            return Err("coupling.factors needs typ, the MIM corner at which Cc and CF are sized".into());
        }
        if !(s.signal_high > s.signal_low && s.signal_high < VDD) {
            return Err(format!("sampler.signal_high must lie above signal_low and below {} V", VDD).into());
        }
        if t.inputs.is_empty() || t.inputs.windows(2).any(|w| !(w[1] > w[0])) || t.inputs.iter().any(|v| !(*v > 0.0 && *v < VDD)) {
            return Err(format!("timing.inputs must hold one level or more, rising, inside 0 to {} V", VDD).into());
        }
        if !t.inputs.iter().any(|v| (v - t.nominal).abs() < 1e-9) {
            return Err(format!("timing.nominal {} V is not one of timing.inputs", t.nominal).into());
        }

        let g = &self.gates;
        check_device("bias.unit", &self.bias.unit)?;
        let pairs = [
            ("pr_input", &g.pr_input),
            ("pr_driver", &g.pr_driver),
            ("pr_inverse", &g.pr_inverse),
            ("clamp_nor", &g.clamp_nor),
            ("clamp_inverter", &g.clamp_inverter),
            ("p1_inverter", &g.p1_inverter),
            ("delay", &g.delay),
            ("share_nor", &g.share_nor),
        ];
        for (name, pair) in pairs {
            check_device(&format!("gates.{}.n", name), &pair.n)?;
            check_device(&format!("gates.{}.p", name), &pair.p)?;
        }
        Ok(())
    }

    fn nominal_index(&self) -> usize {
        self.timing.inputs.iter().position(|v| (v - self.timing.nominal).abs() < 1e-9).unwrap_or(0)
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
fn snap(value: f64) -> f64 {
    (value * 100.0).round() / 100.0
}

fn fingers(finger_width: f64, length: f64, ng: u32) -> Device {
    Device { w: snap(ng as f64 * finger_width), l: length, ng }
}

fn follower_fingers(follower: &FollowerTargets) -> u32 {
    ((follower.area_min_um2 / follower.l / follower.finger_width) - 1e-9).ceil().max(1.0) as u32
}

// ---------------------------------------------------------------------------
// Sizes
// ---------------------------------------------------------------------------

#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct SensorSizes {
    pub coupling: Cap,
    pub follower: Device,
    pub clamp: Device,
    pub dummy: Device,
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
    pub sink_ua: f64,
    pub vrst: f64,
    pub vcma: f64,
    pub c_in_ff: f64,
    pub bias: BiasTargets,
    pub gates: Gates,
    pub sensor: SensorSizes,
    pub plates: Pair,
    pub sampler: SamplerSizes,
}

/// Bias currents in A, every one a fixed ratio of IBIAS.
#[derive(Clone, Copy, Debug)]
pub struct Currents {
    pub ibias: f64,
    pub sink: f64,
}

impl DetectSizes {
    pub fn currents(&self) -> Currents {
        let b = &self.bias;
        let ibias = 1e-6 * b.ibias_ua;
        Currents { ibias, sink: ibias * b.sink_m as f64 / b.diode_m as f64 }
    }

    pub fn devices(&self) -> Vec<(String, &Device)> {
        let mut list: Vec<(String, &Device)> = vec![
            ("bias unit".into(), &self.bias.unit),
            ("XMF_*".into(), &self.sensor.follower),
            ("XMCP_*".into(), &self.sensor.clamp),
            ("XMCD_*".into(), &self.sensor.dummy),
            ("plate NMOS".into(), &self.plates.n),
            ("plate PMOS".into(), &self.plates.p),
            ("XMT*N".into(), &self.sampler.tg.n),
            ("XMT*P".into(), &self.sampler.tg.p),
            ("XMX*, XMS*".into(), &self.sampler.switch),
        ];
        let g = &self.gates;
        for (name, pair) in [
            ("pr_input", &g.pr_input),
            ("pr_driver", &g.pr_driver),
            ("pr_inverse", &g.pr_inverse),
            ("clamp_nor", &g.clamp_nor),
            ("clamp_inverter", &g.clamp_inverter),
            ("p1_inverter", &g.p1_inverter),
            ("delay", &g.delay),
            ("share_nor", &g.share_nor),
        ] {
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
}

/// What the sizing chooses; everything else comes from the targets as given.
#[derive(Clone, Debug, PartialEq)]
pub struct Chosen {
    pub coupling_side: f64,
    pub flying_side: f64,
    pub clamp_fingers: u32,
    pub plate_units: u32,
    pub tg_units: u32,
    pub switch_fingers: u32,
}

pub fn assemble(targets: &Targets, chosen: &Chosen) -> DetectSizes {
    let t = targets;
    let (plates, sampler) = (&t.plates, &t.sampler);
    let sink_ua = t.bias.ibias_ua * t.bias.sink_m as f64 / t.bias.diode_m as f64;
    DetectSizes {
        sink_ua,
        vrst: t.timing.vrst,
        vcma: t.timing.vcma,
        c_in_ff: sampler.c_in_ea_ff,
        bias: t.bias.clone(),
        gates: t.gates.clone(),
        sensor: SensorSizes {
            coupling: Cap { w: chosen.coupling_side, l: chosen.coupling_side },
            follower: fingers(t.follower.finger_width, t.follower.l, follower_fingers(&t.follower)),
            clamp: fingers(t.clamp.pmos_finger_width, t.clamp.pmos_l, chosen.clamp_fingers),
            // half the clamp's width: it takes back the half of the clamp's
            // channel charge that goes to the gate at release
            dummy: fingers(0.5 * t.clamp.pmos_finger_width, t.clamp.pmos_l, chosen.clamp_fingers),
        },
        plates: Pair {
            n: fingers(plates.finger_width, plates.l, chosen.plate_units),
            p: fingers(plates.finger_width, plates.l, chosen.plate_units * plates.pmos_per_nmos),
        },
        sampler: SamplerSizes {
            tg: Pair {
                n: fingers(sampler.tg_finger_width, sampler.tg_l, chosen.tg_units),
                p: fingers(sampler.tg_finger_width, sampler.tg_l, chosen.tg_units * sampler.tg_pmos_per_nmos),
            },
            switch: fingers(sampler.switch_finger_width, sampler.switch_l, chosen.switch_fingers),
            flying: Cap { w: chosen.flying_side, l: chosen.flying_side },
        },
    }
}

// ---------------------------------------------------------------------------
// Tables and devices
// ---------------------------------------------------------------------------

pub struct Tables {
    mos: BTreeMap<(String, String), Table>,
}

impl Tables {
    pub fn load(folder: &Path, corners: &[Corner]) -> Result<Tables, Error> {
        let mut mos = BTreeMap::new();
        for process in corners.iter().map(|c| c.process.clone()).chain(std::iter::once(nominal().process)) {
            for model in [NMOS, PMOS] {
                let key = (model.to_string(), process.clone());
                if !mos.contains_key(&key) {
                    mos.insert(key, Table::load(&table_path(folder, model, &process))?);
                }
            }
        }
        Ok(Tables { mos })
    }

    #[cfg(test)]
    pub fn from_tables(tables: Vec<Table>) -> Tables {
        Tables { mos: tables.into_iter().map(|t| ((t.device.clone(), t.corner.clone()), t)).collect() }
    }

    /// A device of `units` parallel units at one corner.
    fn device(&self, model: &str, corner: &Corner, device: &Device, units: u32) -> Result<Mos<'_>, Error> {
        let table = self.mos.get(&(model.to_string(), corner.process.clone())).ok_or_else(|| Error::from(format!("no {} table of {}", model, corner.process)))?;
        let slice = table.slice(corner.temp, device.w / device.ng as f64, device.l)?;
        Ok(Mos { slice, fingers: (device.ng * units) as f64, pmos: model == PMOS })
    }
}

/// All fingers of a device: currents, conductances and capacitances are
/// totals, and a PMOS reads in magnitudes like an NMOS.
struct Mos<'a> {
    slice: Slice<'a>,
    fingers: f64,
    pmos: bool,
}

impl Mos<'_> {
    fn vds_min(&self) -> f64 {
        self.slice.table.vds[0]
    }

    fn at(&self, vgs: f64, vds: f64, vsb: f64) -> Result<Point, Error> {
        let p = self.slice.at(vgs, vds, vsb)?;
        let k = self.fingers;
        Ok(Point { id: p.id * k, gm: p.gm * k, gds: p.gds * k, gmb: p.gmb * k, cgg: p.cgg * k, cjd: p.cjd * k, cjs: p.cjs * k, cgdol: p.cgdol * k, cgsol: p.cgsol * k, ..p })
    }

    fn vgs_for(&self, id: f64, vds: f64, vsb: f64) -> Result<f64, Error> {
        self.slice.vgs_for_id(id / self.fingers, vds, vsb)
    }

    /// VGS of the device as a diode carrying `id`, its source on its bulk.
    fn diode(&self, id: f64) -> Result<f64, Error> {
        let mut vgs = 0.5 * VDD;
        for _ in 0..30 {
            vgs = self.vgs_for(id, vgs.max(self.vds_min()), 0.0)?;
        }
        Ok(vgs)
    }

    fn on_cgg(&self) -> Result<f64, Error> {
        Ok(self.at(VDD, SWITCH_VDS, 0.0)?.cgg)
    }

    fn off_cgg(&self, vsb: f64) -> Result<f64, Error> {
        Ok(self.at(0.0, SWITCH_VDS, vsb)?.cgg)
    }

    /// Conductance as a switch passing `signal`: an NMOS with its gate on VDD
    /// and bulk on VSS, a PMOS with its gate on VSS and well on VDD.
    fn conductance(&self, signal: f64) -> Result<f64, Error> {
        let (vgs, vsb) = if self.pmos { (signal, VDD - signal) } else { (VDD - signal, signal) };
        Ok(self.at(vgs, SWITCH_VDS, vsb)?.id / SWITCH_VDS)
    }
}

/// The root of a falling function over [low, high] by bisection, or None
/// when the function does not change sign there.
pub fn falling_root(f: impl Fn(f64) -> Result<f64, Error>, low: f64, high: f64) -> Result<Option<f64>, Error> {
    let (at_low, at_high) = (f(low)?, f(high)?);
    if !(at_low >= 0.0 && at_high <= 0.0) {
        return Ok(None);
    }
    let (mut low, mut high) = (low, high);
    for _ in 0..40 {
        let middle = 0.5 * (low + high);
        if f(middle)? > 0.0 {
            low = middle;
        } else {
            high = middle;
        }
    }
    Ok(Some(0.5 * (low + high)))
}

/// The item with the largest key; a key that is not a number counts as largest.
pub fn largest<T>(items: &[T], key: impl Fn(&T) -> f64) -> Option<&T> {
    items.iter().fold(None, |best, item| match best {
        Some(b) if key(b).is_nan() || key(item) <= key(b) => Some(b),
        _ => Some(item),
    })
}

/// The item with the smallest key; a key that is not a number counts as smallest.
pub fn smallest<T>(items: &[T], key: impl Fn(&T) -> f64) -> Option<&T> {
    items.iter().fold(None, |best, item| match best {
        Some(b) if key(b).is_nan() || key(item) >= key(b) => Some(b),
        _ => Some(item),
    })
}

// ---------------------------------------------------------------------------
// Levels at one corner
// ---------------------------------------------------------------------------

/// The follower at the end of P1 for one input level.
#[derive(Clone, Debug)]
pub struct LevelState {
    pub vin: f64,
    pub vg: f64,
    pub vout: f64,
    pub vgs: f64,
    pub follower: Point,
    pub sink: Point,
    pub follower_margin: f64,
    pub sink_margin: f64,
}

#[derive(Clone, Debug)]
pub struct Levels {
    pub vrst: f64,
    pub release: LevelState,
    pub cc: f64,
    pub cf: f64,
    pub cgg: f64,
    pub cclamp: f64,
    pub ctot: f64,
    pub kc: f64,
    pub a_release: f64,
    pub kc_eff: f64,
    pub states: Vec<LevelState>,
}

/// The clamp PMOS while off (gate on VDD), seen from the follower gate; the
/// tables' cgg at VGS = 0 stands for it. The dummy is on whenever the clamp
/// is off, so it loads the gate with its full channel.
fn clamp_off_cgg(tables: &Tables, sizes: &DetectSizes, corner: &Corner) -> Result<f64, Error> {
    let clamp = tables.device(PMOS, corner, &sizes.sensor.clamp, 1)?.off_cgg(0.0)?;
    let dummy = tables.device(PMOS, corner, &sizes.sensor.dummy, 1)?.on_cgg()?;
    Ok(clamp + dummy)
}

/// The follower with its gate at `vg`: Vout = Vg - VGS(I_sink, VDS = VDD -
/// Vout, VSB = Vout), with the margins of the follower and the sink.
fn follower_state(tables: &Tables, sizes: &DetectSizes, corner: &Corner, vin: f64, vg: f64) -> Result<LevelState, Error> {
    let c = sizes.currents();
    let context = |e: Error| Error::from(format!("detect at {}, {} V input: {}", corner.name, vin, e));
    let follower = tables.device(NMOS, corner, &sizes.sensor.follower, 1)?;
    let vds_min = follower.vds_min();
    let high = VDD - vds_min;
    let vout = falling_root(|v| Ok(vg - follower.vgs_for(c.sink, VDD - v, v)? - v), 0.0, high).map_err(context)?.ok_or_else(|| {
        Error::from(format!("detect at {}: follower XMF_* finds no output between 0 and {:.2} V at {} V input (gate {:.3} V)", corner.name, high, vin, vg))
    })?;
    let vgs = follower.vgs_for(c.sink, VDD - vout, vout).map_err(context)?;
    let point = follower.at(vgs, VDD - vout, vout).map_err(context)?;
    let bias = tables.device(NMOS, corner, &sizes.bias.unit, sizes.bias.diode_m)?;
    let mirror_vgs = bias.diode(c.ibias).map_err(context)?;
    let sink = tables.device(NMOS, corner, &sizes.bias.unit, sizes.bias.sink_m)?;
    let sink_point = sink.at(mirror_vgs, vout.max(vds_min), 0.0).map_err(context)?;
    Ok(LevelState { vin, vg, vout, vgs, follower: point, sink: sink_point, follower_margin: VDD - vout - point.vdss, sink_margin: vout - sink_point.vdss })
}

fn follower_gain(state: &LevelState) -> f64 {
    let f = &state.follower;
    f.gm / (f.gm + f.gmb + f.gds + state.sink.gds)
}

/// The clamps release the gates at VDD with the followers settled and the
/// nodes at VRST. The node step then reaches the gate through Cc against
/// Cgd, the part of Cgs that the follower does not bootstrap, and the clamp
/// and dummy: Vg = VDD - kc_eff (VRST - Vin), with A_S at the release.
fn corner_levels(targets: &Targets, tables: &Tables, sizes: &DetectSizes, corner: &Corner, inputs: &[f64]) -> Result<Levels, Error> {
    let vrst = targets.timing.vrst;
    let cc = targets.coupling.capacitance(&sizes.sensor.coupling, corner)?;
    let cf = targets.coupling.capacitance(&sizes.sampler.flying, corner)?;
    let cclamp = clamp_off_cgg(tables, sizes, corner)?;
    let release = follower_state(tables, sizes, corner, vrst, VDD)?;
    let cgg = release.follower.cgg;
    let ctot = cgg + cclamp;
    let a_release = follower_gain(&release);
    let (cgs, cgd) = (CGS_SHARE * cgg, (1.0 - CGS_SHARE) * cgg);
    let kc_eff = cc / (cc + cgd + cgs * (1.0 - a_release) + cclamp);
    let states = inputs.iter().map(|&vin| follower_state(tables, sizes, corner, vin, VDD - kc_eff * (vrst - vin))).collect::<Result<Vec<_>, _>>()?;
    Ok(Levels { vrst, release, cc, cf, cgg, cclamp, ctot, kc: cc / (cc + ctot), a_release, kc_eff, states })
}

// ---------------------------------------------------------------------------
// Switches
// ---------------------------------------------------------------------------

/// One unit of a switch kind at one corner and signal level.
#[derive(Clone, Debug)]
pub struct SwitchPoint {
    pub corner: String,
    pub label: String,
    pub unit_ohm: f64,
}

/// The fewest parallel units whose worst on-resistance meets `r_max`.
pub fn fewest_units(name: &str, r_max: f64, most: u32, points: &[SwitchPoint]) -> Result<u32, Error> {
    let worst = largest(points, |p| p.unit_ohm).ok_or_else(|| Error::from(format!("{}: no corner or level to judge", name)))?;
    for units in 1..=most {
        if worst.unit_ohm / units as f64 <= r_max {
            return Ok(units);
        }
    }
    Err(format!(
        "{}: {:.0} Ohm at {}, {}, with {} fingers, above its {} Ohm",
        name,
        worst.unit_ohm / most as f64,
        worst.corner,
        worst.label,
        most,
        r_max
    )
    .into())
}

type Rows = Vec<(String, Vec<f64>)>;

/// On-resistance of an NMOS, a PMOS or both in parallel at every corner
/// and signal level of `signals` (labels and volts, per corner index).
fn on_resistance(tables: &Tables, corners: &[Corner], n: Option<&Device>, p: Option<&Device>, signals: &dyn Fn(usize) -> Vec<(String, f64)>) -> Result<Rows, Error> {
    let mut rows: Rows = signals(0).into_iter().map(|(label, _)| (label, Vec::new())).collect();
    for (k, corner) in corners.iter().enumerate() {
        let signal_list = signals(k);
        if signal_list.len() != rows.len() {
            return Err(format!("switch levels differ in count at {}", corner.name).into());
        }
        for ((_, v), row) in signal_list.iter().zip(rows.iter_mut()) {
            let mut g = 0.0;
            if let Some(device) = n {
                g += tables.device(NMOS, corner, device, 1)?.conductance(*v)?;
            }
            if let Some(device) = p {
                g += tables.device(PMOS, corner, device, 1)?.conductance(*v)?;
            }
            row.1.push(1.0 / g);
        }
    }
    Ok(rows)
}

fn points(rows: &Rows, corners: &[Corner]) -> Vec<SwitchPoint> {
    let mut list = Vec::new();
    for (label, values) in rows {
        for (corner, value) in corners.iter().zip(values) {
            list.push(SwitchPoint { corner: corner.name.clone(), label: label.clone(), unit_ohm: *value });
        }
    }
    list
}

/// Sampler signal levels from signal_low to signal_high.
fn signal_grid(sampler: &SamplerTargets) -> Vec<f64> {
    let count = ((sampler.signal_high - sampler.signal_low) / sampler.signal_step + 1e-9).floor() as usize;
    let mut grid: Vec<f64> = (0..=count).map(|k| ((sampler.signal_low + k as f64 * sampler.signal_step) * 1e6).round() / 1e6).collect();
    if sampler.signal_high - grid[grid.len() - 1] > 1e-9 {
        grid.push(sampler.signal_high);
    }
    grid
}

fn labelled(name: &str, values: &[f64]) -> Vec<(String, f64)> {
    values.iter().map(|v| (format!("{} {}", name, v), *v)).collect()
}

/// The on-resistance table of one switch kind with its final devices.
#[derive(Clone, Debug)]
pub struct SwitchTable {
    pub name: String,
    pub devices: String,
    pub r_max: Option<f64>,
    pub rows: Rows,
}

// ---------------------------------------------------------------------------
// Clamp, budget and predictions
// ---------------------------------------------------------------------------

#[derive(Clone, Debug)]
pub struct ClampSettling {
    pub ohm: f64,
    pub load: f64,
    pub tau: f64,
}

/// The clamp PMOS passing VDD against Cc + Ctot.
fn clamp_settling(tables: &Tables, sizes: &DetectSizes, corner: &Corner, levels: &Levels) -> Result<ClampSettling, Error> {
    let g = tables.device(PMOS, corner, &sizes.sensor.clamp, 1)?.conductance(VDD)?;
    let load = levels.cc + levels.ctot;
    Ok(ClampSettling { ohm: 1.0 / g, load, tau: load / g })
}

/// Supply current lines in uA.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Budget {
    pub sinks: f64,
    pub bias: f64,
    pub clamps: f64,
    pub pr: f64,
    pub p1: f64,
}

impl Budget {
    pub fn sensors(&self) -> f64 {
        self.sinks
    }

    pub fn total(&self) -> f64 {
        self.sinks + self.bias + self.clamps + self.pr + self.p1
    }

    pub fn lines(&self) -> [(&'static str, f64); 5] {
        [
            ("sinks (static)", self.sinks),
            ("IBIAS (static)", self.bias),
            ("clamps, dummies and their drivers", self.clamps),
            ("PR drivers and the plates", self.pr),
            ("P1 and share gates", self.p1),
        ]
    }
}

/// The budget lines that carry a limit: name, limit and the value of a budget.
fn budget_groups(limits: &Limits) -> [(&'static str, f64, fn(&Budget) -> f64); 3] {
    [
        ("sensors (sinks)", limits.sensors_max_ua, Budget::sensors),
        ("clamps, dummies and their drivers", limits.clamps_max_ua, |b| b.clamps),
        ("total", limits.supply_max_ua, Budget::total),
    ]
}

/// Static currents from the mirror ratios, and C V f for every toggling
/// gate at cgg (VGS = VDD) once a period. The followers draw their sink
/// current on average, since their outputs return to the same level in
/// every period.
fn budget(targets: &Targets, tables: &Tables, sizes: &DetectSizes, corner: &Corner) -> Result<Budget, Error> {
    let c = sizes.currents();
    let f_reset = 1e6 * targets.timing.f_reset_mhz;
    let f_sample = 1e6 * targets.timing.f_sample_mhz;
    let on = |model: &str, device: &Device| -> Result<f64, Error> { tables.device(model, corner, device, 1)?.on_cgg() };
    let pair = |pair: &Pair| -> Result<f64, Error> { Ok(on(NMOS, &pair.n)? + on(PMOS, &pair.p)?) };
    let (g, s) = (&sizes.gates, &sizes.sensor);

    // PR into both NORs, PT into the signal NOR alone (the reference NOR has
    // that input on VSS), CLBS and CLBR into the inverters
    let clamps = SENSORS * (on(PMOS, &s.clamp)? + on(PMOS, &s.dummy)?) + 3.0 * pair(&g.clamp_nor)? + 2.0 * pair(&g.clamp_inverter)?;
    // XMIPRB and XMIPRF are the same inverter
    let pr = pair(&g.pr_input)? + pair(&g.pr_driver)? + 2.0 * pair(&g.pr_inverse)? + 4.0 * pair(&sizes.plates)?;
    let p1 = pair(&g.p1_inverter)? + 3.0 * pair(&g.delay)? + 2.0 * pair(&g.share_nor)? + 4.0 * pair(&sizes.sampler.tg)? + 6.0 * on(NMOS, &sizes.sampler.switch)?;

    Ok(Budget {
        sinks: 1e6 * SENSORS * c.sink,
        bias: 1e6 * c.ibias,
        clamps: 1e6 * clamps * VDD * f_reset,
        pr: 1e6 * pr * VDD * f_reset,
        p1: 1e6 * p1 * VDD * f_sample,
    })
}

#[derive(Clone, Debug)]
pub struct Prediction {
    pub a_s: f64,
    pub kc: f64,
    pub kc_eff: f64,
    pub kf: f64,
    pub gain: f64,
    pub cc_eff: f64,
    pub vref_nominal: f64,
    pub vref_low: f64,
}

/// Average current into VREF of both reference sensors in A: each plate
/// moves from VRST to VREF once a period against Cc in series with the rest
/// of its gate, Cc (1 - kc_eff).
pub fn vref_current(f_reset: f64, cc: f64, kc_eff: f64, vrst: f64, vref: f64) -> f64 {
    2.0 * f_reset * cc * (1.0 - kc_eff) * (vrst - vref)
}

/// Path gain G = kc_eff A_S kf at the nominal input, and the VREF current
/// at the nominal and the lowest input.
fn predict(targets: &Targets, levels: &Levels) -> Prediction {
    let s = &levels.states[targets.nominal_index()];
    let a_s = follower_gain(s);
    let sampler = &targets.sampler;
    let kf = 2.0 * levels.cf / (2.0 * levels.cf + 1e-15 * (sampler.c_in_ea_ff + sampler.c_par_ff));
    let cc_eff = levels.cc * (1.0 - levels.kc_eff);
    let f_reset = 1e6 * targets.timing.f_reset_mhz;
    let vref = |state: &LevelState| vref_current(f_reset, levels.cc, levels.kc_eff, levels.vrst, state.vin);
    Prediction { a_s, kc: levels.kc, kc_eff: levels.kc_eff, kf, gain: levels.kc_eff * a_s * kf, cc_eff, vref_nominal: vref(s), vref_low: vref(&levels.states[0]) }
}

#[derive(Clone, Debug)]
pub struct CornerResult {
    pub corner: Corner,
    pub levels: Levels,
    pub clamp: ClampSettling,
    pub budget: Budget,
    pub prediction: Prediction,
}

// ---------------------------------------------------------------------------
// Sizing
// ---------------------------------------------------------------------------

pub struct Sizing {
    pub sizes: DetectSizes,
    pub results: Vec<CornerResult>,
    pub switches: Vec<SwitchTable>,
}

/// Side of Cc at tt 27 C for the target kc, against the follower's cgg at
/// the release and the clamp and dummy.
fn coupling_side(targets: &Targets, tables: &Tables, sizes: &DetectSizes) -> Result<f64, Error> {
    let corner = nominal();
    let kc = targets.coupling.kc;
    let levels = corner_levels(targets, tables, sizes, &corner, &[targets.timing.nominal])?;
    Ok(snap(targets.coupling.square(kc / (1.0 - kc) * levels.ctot, &corner)?))
}

pub fn size(targets: &Targets, tables: &Tables, corners: &[Corner]) -> Result<Sizing, Error> {
    if corners.is_empty() {
        return Err("detect: no corners to size for".into());
    }
    let most = targets.limits.fingers_max;
    let (plates, sampler, timing) = (&targets.plates, &targets.sampler, &targets.timing);

    // CF at typ from kf
    let typical = nominal();
    let cf = sampler.kf * 1e-15 * (sampler.c_in_ea_ff + sampler.c_par_ff) / (2.0 * (1.0 - sampler.kf));
    let flying_side = snap(targets.coupling.square(cf, &typical)?);

    // switches that see fixed levels
    let mut plate_levels = labelled("VREF", &timing.inputs);
    plate_levels.push((format!("VRST {}", timing.vrst), timing.vrst));
    let plate_rows = on_resistance(tables, corners, Some(&fingers(plates.finger_width, plates.l, 1)), Some(&fingers(plates.finger_width, plates.l, plates.pmos_per_nmos)), &|_| plate_levels.clone())?;
    let plate_units = fewest_units("plate TGs XMRA*, XMRB*", plates.r_max_ohm, most, &points(&plate_rows, corners))?;

    let tg_levels = labelled("out", &signal_grid(sampler));
    let tg_rows = on_resistance(tables, corners, Some(&fingers(sampler.tg_finger_width, sampler.tg_l, 1)), Some(&fingers(sampler.tg_finger_width, sampler.tg_l, sampler.tg_pmos_per_nmos)), &|_| tg_levels.clone())?;
    let tg_units = fewest_units("sample TGs XMT*", sampler.tg_r_max_ohm, most, &points(&tg_rows, corners))?;

    let switch_rows = on_resistance(tables, corners, Some(&fingers(sampler.switch_finger_width, sampler.switch_l, 1)), None, &|_| labelled("VCMA", &[timing.vcma]))?;
    let switch_fingers = fewest_units("reset and share switches XMXP, XMXN, XMS*", sampler.switch_r_max_ohm, most, &points(&switch_rows, corners))?;

    let mut chosen = Chosen { coupling_side: 0.0, flying_side, clamp_fingers: 1, plate_units, tg_units, switch_fingers };

    // clamp PMOS: the fewest fingers that settle within PT everywhere
    let pt = 1e-9 * targets.clamp.pt_ns;
    let mut outcome = None;
    let mut failure = String::new();
    for clamp_fingers in 1..=most {
        chosen.clamp_fingers = clamp_fingers;
        chosen.coupling_side = coupling_side(targets, tables, &assemble(targets, &chosen))?;
        let sizes = assemble(targets, &chosen);
        let levels = corners.iter().map(|c| corner_levels(targets, tables, &sizes, c, &timing.inputs)).collect::<Result<Vec<_>, _>>()?;
        let settling = corners.iter().zip(&levels).map(|(c, l)| clamp_settling(tables, &sizes, c, l)).collect::<Result<Vec<_>, _>>()?;
        let pairs: Vec<(&Corner, &ClampSettling)> = corners.iter().zip(&settling).collect();
        let (worst_corner, worst) = *largest(&pairs, |(_, s)| s.tau).unwrap();
        if targets.clamp.n_tau * worst.tau <= pt {
            outcome = Some((levels, settling));
            break;
        }
        failure = format!("{} tau = {:.3} ns at {} with {} fingers", targets.clamp.n_tau, 1e9 * targets.clamp.n_tau * worst.tau, worst_corner.name, clamp_fingers);
    }
    let (levels, settling) = outcome.ok_or_else(|| {
        Error::from(format!("detect: clamp XMCP_* of up to {} fingers does not settle within PT ({} ns): {}", most, targets.clamp.pt_ns, failure))
    })?;

    let sizes = assemble(targets, &chosen);
    sizes.check()?;

    let mut results = Vec::new();
    for ((corner, levels), clamp) in corners.iter().zip(levels).zip(settling) {
        let budget = budget(targets, tables, &sizes, corner)?;
        let prediction = predict(targets, &levels);
        results.push(CornerResult { corner: corner.clone(), levels, clamp, budget, prediction });
    }

    // on-resistance of every kind with its final devices
    let s = &sizes.sensor;
    let switches = vec![
        SwitchTable {
            name: "clamp XMCP_*".into(),
            devices: format!("PMOS {}", describe(&s.clamp)),
            r_max: None,
            rows: on_resistance(tables, corners, None, Some(&s.clamp), &|_| vec![("VDD".to_string(), VDD)])?,
        },
        SwitchTable {
            name: "plate TGs XMRA*, XMRB*".into(),
            devices: format!("NMOS {}, PMOS {}", describe(&sizes.plates.n), describe(&sizes.plates.p)),
            r_max: Some(plates.r_max_ohm),
            rows: on_resistance(tables, corners, Some(&sizes.plates.n), Some(&sizes.plates.p), &|_| plate_levels.clone())?,
        },
        SwitchTable {
            name: "sample TGs XMT*".into(),
            devices: format!("NMOS {}, PMOS {}", describe(&sizes.sampler.tg.n), describe(&sizes.sampler.tg.p)),
            r_max: Some(sampler.tg_r_max_ohm),
            rows: on_resistance(tables, corners, Some(&sizes.sampler.tg.n), Some(&sizes.sampler.tg.p), &|_| tg_levels.clone())?,
        },
        SwitchTable {
            name: "reset and share switches XMX*, XMS*".into(),
            devices: format!("NMOS {}", describe(&sizes.sampler.switch)),
            r_max: Some(sampler.switch_r_max_ohm),
            rows: on_resistance(tables, corners, Some(&sizes.sampler.switch), None, &|_| labelled("VCMA", &[timing.vcma]))?,
        },
    ];
    Ok(Sizing { sizes, results, switches })
}

// ---------------------------------------------------------------------------
// Checks
// ---------------------------------------------------------------------------

/// What the checks read at one corner.
#[derive(Clone, Debug)]
pub struct Summary {
    pub corner: Corner,
    pub vin_low: f64,
    pub vout_low: f64,
    pub settle_ns: f64,
    pub budget: Budget,
    pub vref_low_ua: f64,
    pub vin_tight: f64,
    pub follower_margin: f64,
}

impl Sizing {
    pub fn summaries(&self, targets: &Targets) -> Vec<Summary> {
        self.results
            .iter()
            .map(|r| Summary {
                corner: r.corner.clone(),
                vin_low: r.levels.states[0].vin,
                vout_low: r.levels.states[0].vout,
                settle_ns: 1e9 * targets.clamp.n_tau * r.clamp.tau,
                budget: r.budget.clone(),
                vref_low_ua: 1e6 * r.prediction.vref_low,
                vin_tight: smallest(&r.levels.states, |s| s.follower_margin).map(|s| s.vin).unwrap_or(f64::NAN),
                follower_margin: smallest(&r.levels.states, |s| s.follower_margin).map(|s| s.follower_margin).unwrap_or(f64::NAN),
            })
            .collect()
    }
}

/// Fails, naming the worst corner and the device, when the output at the
/// lowest input sits too close to VSS, when the follower comes too close to
/// saturation at any input, when the clamp does not settle within PT, or
/// when a budget line or the VREF current breaks its limit.
pub fn judge(summaries: &[Summary], targets: &Targets) -> Result<(), Error> {
    let limits = &targets.limits;
    let lowest = smallest(summaries, |s| s.vout_low).ok_or("detect: no corner to judge")?;
    if !(lowest.vout_low >= limits.out_min_above_vss) {
        return Err(format!(
            "detect at {}: follower XMF_* output is {:.3} V at {} V input, below VSS + {} V",
            lowest.corner.name, lowest.vout_low, lowest.vin_low, limits.out_min_above_vss
        )
        .into());
    }

    let tightest = smallest(summaries, |s| s.follower_margin).unwrap();
    if !(tightest.follower_margin >= limits.follower_margin_min) {
        return Err(format!(
            "detect at {}: follower XMF_* is {:.0} mV above saturation at {} V input, below {:.0} mV",
            tightest.corner.name,
            1e3 * tightest.follower_margin,
            tightest.vin_tight,
            1e3 * limits.follower_margin_min
        )
        .into());
    }

    let slowest = largest(summaries, |s| s.settle_ns).unwrap();
    if !(slowest.settle_ns <= targets.clamp.pt_ns) {
        return Err(format!(
            "detect at {}: clamp XMCP_* settles in {} tau = {:.3} ns, longer than PT ({} ns)",
            slowest.corner.name, targets.clamp.n_tau, slowest.settle_ns, targets.clamp.pt_ns
        )
        .into());
    }

    for (name, limit, value) in budget_groups(limits) {
        let worst = largest(summaries, |s| value(&s.budget)).unwrap();
        if !(value(&worst.budget) <= limit) {
            return Err(format!("detect at {}: {} draw {:.1} uA at this worst corner, above {} uA", worst.corner.name, name, value(&worst.budget), limit).into());
        }
    }

    let worst = largest(summaries, |s| s.vref_low_ua).unwrap();
    if !(worst.vref_low_ua <= limits.vref_current_max_ua) {
        return Err(format!(
            "detect at {}: the reference sensors XCC_RP, XCC_RN draw {:.1} uA from VREF at {} V, above {} uA",
            worst.corner.name, worst.vref_low_ua, worst.vin_low, limits.vref_current_max_ua
        )
        .into());
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Reports
// ---------------------------------------------------------------------------

fn describe(device: &Device) -> String {
    format!("w={}u l={}u ng={}", device.w, device.l, device.ng)
}

pub fn report(targets: &Targets, sizing: &Sizing) -> String {
    let sizes = &sizing.sizes;
    let s = &sizes.sensor;
    let c = sizes.currents();
    let results = &sizing.results;
    let typical = nominal();
    let cap_typ = |cap: &Cap| targets.coupling.capacitance(cap, &typical).map(|v| 1e15 * v).unwrap_or(f64::NAN);
    let mut text = String::from("detect sizes\n");
    let rows = [
        ("follower XMF_*", format!("sg13_lv_nmos {} (W L {:.2} um2, at least {})", describe(&s.follower), s.follower.w * s.follower.l, targets.follower.area_min_um2)),
        ("coupling XCC_*", format!("cap_cmim {}u x {}u, {:.1} fF at typ (kc target {} at tt 27 C, {} V)", s.coupling.w, s.coupling.l, cap_typ(&s.coupling), targets.coupling.kc, targets.timing.nominal)),
        ("clamp XMCP_*", format!("sg13_lv_pmos {}, to VDD", describe(&s.clamp))),
        ("dummy XMCD_*", format!("sg13_lv_pmos {}, source and drain on the gate", describe(&s.dummy))),
        ("sink XMSK_*", format!("{} units of {}, {:.2} uA", sizes.bias.sink_m, describe(&sizes.bias.unit), 1e6 * c.sink)),
        ("plate TGs XMR*", format!("n {}, p {}", describe(&sizes.plates.n), describe(&sizes.plates.p))),
        ("sample TGs XMT*", format!("n {}, p {}", describe(&sizes.sampler.tg.n), describe(&sizes.sampler.tg.p))),
        ("XMXP, XMXN, XMS*", format!("sg13_lv_nmos {}", describe(&sizes.sampler.switch))),
        ("flying XCF1, XCF2", format!("cap_cmim {}u x {}u, {:.1} fF at typ (kf target {})", sizes.sampler.flying.w, sizes.sampler.flying.l, cap_typ(&sizes.sampler.flying), targets.sampler.kf)),
        ("bias", format!("IBIAS {} uA into XMB0, {} units", sizes.bias.ibias_ua, sizes.bias.diode_m)),
    ];
    for (name, value) in rows {
        text.push_str(&format!("  {:<20} {}\n", name, value));
    }

    text.push_str("\nApproximations\n");
    text.push_str("  The clamps release the gates at VDD with the followers settled (Vout = VDD - VGS at the sink current) and the nodes\n");
    text.push_str("  at VRST; the charge of the release is left out. kc = Cc / (Cc + Ctot), Ctot = cgg of the follower at the release\n");
    text.push_str("  plus the clamp's cgg when off (VGS = 0) and the dummy's cgg when on. kc_eff = Cc / (Cc + Cgd + Cgs (1 - A_S) +\n");
    text.push_str("  clamp + dummy), Cgs = 0.8 cgg, Cgd = 0.2 cgg, A_S at the release; Vg = VDD - kc_eff (VRST - Vin).\n");
    text.push_str("  VDsat is the tables' vdss. Switches are on-resistances at VDS = 0.05 V; gate loads are cgg at VGS = VDD, VDS = 0.05 V, VSB = 0.\n");
    text.push_str("  Mirrored currents are ideal ratios of IBIAS. Clock lines count every toggling gate once a period from VDD, also the\n");
    text.push_str("  gates driven by PR, PT and P1; drain and wiring capacitance of the clock nodes is left out. cap_cmim is area and\n");
    text.push_str("  sidewall, no temperature term.\n");

    text.push_str("\nRelease and capacitances per corner\n  corner   Vout at release V  cgg fF  Cclamp fF  Cc fF   CF fF   kc     A_S    kc_eff\n");
    for r in results {
        let l = &r.levels;
        text.push_str(&format!(
            "  {:<8} {:<18.3} {:<7.1} {:<10.2} {:<7.1} {:<7.1} {:<6.3} {:<6.3} {:.3}\n",
            r.corner.name, l.release.vout, 1e15 * l.cgg, 1e15 * l.cclamp, 1e15 * l.cc, 1e15 * l.cf, l.kc, l.a_release, l.kc_eff
        ));
    }

    let (low, high) = (targets.timing.inputs[0], targets.timing.inputs[targets.timing.inputs.len() - 1]);
    text.push_str(&format!(
        "\nGate and output windows at the end of P1 (V)\n  corner   VRST             Vg({})  Vg({})  Vout({})  Vout({})  limit\n",
        low, high, low, high
    ));
    for r in results {
        let states = &r.levels.states;
        let (first, last) = (&states[0], &states[states.len() - 1]);
        text.push_str(&format!(
            "  {:<8} {:<16.3} {:<9.3} {:<9.3} {:<10.3} {:<10.3} {}\n",
            r.corner.name, r.levels.vrst, first.vg, last.vg, first.vout, last.vout, targets.limits.out_min_above_vss
        ));
    }

    text.push_str("\nFollower at the end of P1, every input\n  corner   Vin V   Vg V    Vout V  VGS V   gm uS   follower VDS-VDsat mV  sink VDS-VDsat mV\n");
    for r in results {
        for st in &r.levels.states {
            text.push_str(&format!(
                "  {:<8} {:<7.3} {:<7.3} {:<7.3} {:<7.3} {:<7.2} {:<22.0} {:.0}\n",
                r.corner.name, st.vin, st.vg, st.vout, st.vgs, 1e6 * st.follower.gm, 1e3 * st.follower_margin, 1e3 * st.sink_margin
            ));
        }
    }

    text.push_str(&format!("\nClamp\n  corner   R clamp(VDD) Ohm  Cc+Ctot fF  tau ns  {} tau ns  PT ns\n", targets.clamp.n_tau));
    for r in results {
        text.push_str(&format!(
            "  {:<8} {:<17.0} {:<11.1} {:<7.4} {:<10.4} {}\n",
            r.corner.name,
            r.clamp.ohm,
            1e15 * r.clamp.load,
            1e9 * r.clamp.tau,
            1e9 * targets.clamp.n_tau * r.clamp.tau,
            targets.clamp.pt_ns
        ));
    }

    text.push_str("\nOn-resistance (Ohm) at VDS = 0.05 V\n");
    for table in &sizing.switches {
        let limit = table.r_max.map(|r| format!(", limit {} Ohm", r)).unwrap_or_else(|| ", sized for settling".into());
        text.push_str(&format!("  {} ({}{})\n    level     ", table.name, table.devices, limit));
        for r in results {
            text.push_str(&format!(" {:>8}", r.corner.name));
        }
        text.push('\n');
        for (label, values) in &table.rows {
            text.push_str(&format!("    {:<10}", label));
            for v in values {
                text.push_str(&format!(" {:>8.0}", v));
            }
            text.push('\n');
        }
    }

    text.push_str("\nBudget (uA)\n  line                                      ");
    for r in results {
        text.push_str(&format!(" {:>8}", r.corner.name));
    }
    text.push_str("  worst\n");
    let budgets: Vec<&Budget> = results.iter().map(|r| &r.budget).collect();
    let line_count = budgets[0].lines().len();
    for k in 0..line_count {
        let name = budgets[0].lines()[k].0;
        text.push_str(&format!("  {:<42}", name));
        for b in &budgets {
            text.push_str(&format!(" {:>8.2}", b.lines()[k].1));
        }
        let worst = largest(results, |r| r.budget.lines()[k].1).unwrap();
        text.push_str(&format!("  {:.2} ({})\n", worst.budget.lines()[k].1, worst.corner.name));
    }
    for (name, limit, value) in budget_groups(&targets.limits) {
        text.push_str(&format!("  {:<42}", name));
        for b in &budgets {
            text.push_str(&format!(" {:>8.2}", value(b)));
        }
        let worst = largest(results, |r| value(&r.budget)).unwrap();
        text.push_str(&format!("  {:.2} ({}), limit {}\n", value(&worst.budget), worst.corner.name, limit));
    }

    text.push_str(&format!(
        "\nPredictions at {} V input\n  corner   A_S     kc      kc_eff  kf      G       Cc,eff fF  VREF uA at {}  at {}\n",
        targets.timing.nominal, targets.timing.nominal, low
    ));
    for r in results {
        let p = &r.prediction;
        text.push_str(&format!(
            "  {:<8} {:<7.4} {:<7.4} {:<7.4} {:<7.4} {:<7.4} {:<10.1} {:<16.2} {:.2}\n",
            r.corner.name, p.a_s, p.kc, p.kc_eff, p.kf, p.gain, 1e15 * p.cc_eff, 1e6 * p.vref_nominal, 1e6 * p.vref_low
        ));
    }
    text.push_str(&format!(
        "  G = kc_eff A_S kf from the inputs to X+ - X-, A_S = gm / (gm + gmb + gds + gds of the sink); C_in,EA {} fF, C_par {} fF per side\n",
        targets.sampler.c_in_ea_ff, targets.sampler.c_par_ff
    ));
    text.push_str(&format!(
        "  I_VREF = 2 f Cc (1 - kc_eff) (VRST - VREF) with f = {} MHz\n",
        targets.timing.f_reset_mhz
    ));
    text
}

/// One line for the `horim size` output.
pub fn summary_line(sizing: &Sizing) -> String {
    let s = &sizing.sizes;
    let worst = largest(&sizing.results, |r| r.budget.total()).unwrap();
    let gains: Vec<f64> = sizing.results.iter().map(|r| r.prediction.gain).collect();
    format!(
        "detect: follower {}, Cc {}u, CF {}u, clamp PMOS {}; G {:.3} to {:.3}; worst budget {:.1} uA at {}",
        describe(&s.sensor.follower),
        s.sensor.coupling.w,
        s.sampler.flying.w,
        describe(&s.sensor.clamp),
        gains.iter().cloned().fold(f64::INFINITY, f64::min),
        gains.iter().cloned().fold(f64::NEG_INFINITY, f64::max),
        worst.budget.total(),
        worst.corner.name
    )
}

/// detect_predictions.csv: levels, gains and currents per corner, in SI units.
pub fn predictions_csv(targets: &Targets, sizing: &Sizing, generator: &str) -> String {
    let timing = &targets.timing;
    let mut text = format!("# detect_predictions.csv  {}\ncorner,quantity,level,value\n", generator);
    for r in &sizing.results {
        let (name, l, p) = (&r.corner.name, &r.levels, &r.prediction);
        for (quantity, value) in [("vout_release", l.release.vout), ("cc", l.cc), ("cf", l.cf)] {
            text.push_str(&format!("{},{},,{:.6e}\n", name, quantity, value));
        }
        for st in &l.states {
            text.push_str(&format!("{},vg,{},{:.6e}\n{},vout,{},{:.6e}\n", name, st.vin, st.vg, name, st.vin, st.vout));
        }
        for (quantity, value) in [("a_s", p.a_s), ("kc", p.kc), ("kc_eff", p.kc_eff), ("kf", p.kf), ("gain", p.gain), ("clamp_tau", r.clamp.tau), ("supply_current", 1e-6 * r.budget.total())] {
            text.push_str(&format!("{},{},,{:.6e}\n", name, quantity, value));
        }
        text.push_str(&format!("{},vref_current,{},{:.6e}\n{},vref_current,{},{:.6e}\n", name, timing.nominal, p.vref_nominal, name, timing.inputs[0], p.vref_low));
    }
    text
}

pub fn bias_deck(sizes: &DetectSizes, generator: &str) -> String {
    format!(
        "* detect_bias.sp  {}\n.param ibias = {}u\n.param vcma = {}\n.param cin = {}f\n.param vrst = {}\n",
        generator, sizes.bias.ibias_ua, sizes.vcma, sizes.c_in_ff, sizes.vrst
    )
}

// ---------------------------------------------------------------------------
// Netlist
// ---------------------------------------------------------------------------

/// The detect schematic: bias, clock gates, four sensors and the
/// flying-capacitor sampler.
pub fn netlist(sizes: &DetectSizes) -> String {
    let n = |name: &str, d: &str, g: &str, s: &str, b: &str, device: &Device, m: u32| mos(NMOS, name, [d, g, s, b], device, Some(m));
    let p = |name: &str, d: &str, g: &str, s: &str, b: &str, device: &Device, m: u32| mos(PMOS, name, [d, g, s, b], device, Some(m));
    let cap = |name: &str, plus: &str, minus: &str, cap: &Cap| format!("{} {} {} cap_cmim w={}u l={}u\n", name, plus, minus, cap.w, cap.l);
    let (b, g, s) = (&sizes.bias, &sizes.gates, &sizes.sensor);

    let mut text = String::from("* detect.spice  written by `horim netlist` from build/horim/sizes.json; do not edit\n\n");
    text.push_str(&format!(".subckt detect {}\n", PORTS.join(" ")));

    text.push_str("* bias diode of the sinks\n");
    text += &n("XMB0", "IBIAS", "IBIAS", "VSS", "VSS", &b.unit, b.diode_m);

    text.push_str("* PR drivers\n");
    for (name, input, output, gate) in [("XMIPRA", "PR", "PRA", &g.pr_input), ("XMIPRD", "PRA", "PRD", &g.pr_driver), ("XMIPRB", "PRD", "PRB", &g.pr_inverse), ("XMIPRF", "PRB", "PRF", &g.pr_inverse)] {
        text += &n(&format!("{}N", name), output, input, "VSS", "VSS", &gate.n, 1);
        text += &p(&format!("{}P", name), output, input, "VDD", "VDD", &gate.p, 1);
    }

    // the reference NOR keeps its PT input on VSS, so both NORs load alike
    for (comment, side, second, bar, clamp) in [("signal sensors (PR or PT)", "S", "PT", "CLBS", "CLS"), ("reference sensors (PR alone, same gates)", "R", "VSS", "CLBR", "CLR")] {
        text.push_str(&format!("* clamp drivers, {}\n", comment));
        let middle = format!("N{}M", side);
        text += &n(&format!("XMN{}NA", side), bar, "PR", "VSS", "VSS", &g.clamp_nor.n, 1);
        text += &n(&format!("XMN{}NB", side), bar, second, "VSS", "VSS", &g.clamp_nor.n, 1);
        text += &p(&format!("XMN{}PA", side), &middle, "PR", "VDD", "VDD", &g.clamp_nor.p, 1);
        text += &p(&format!("XMN{}PB", side), bar, second, &middle, "VDD", &g.clamp_nor.p, 1);
        text += &n(&format!("XMI{}N", side), clamp, bar, "VSS", "VSS", &g.clamp_inverter.n, 1);
        text += &p(&format!("XMI{}P", side), clamp, bar, "VDD", "VDD", &g.clamp_inverter.p, 1);
    }

    text.push_str("* P1 drivers and share phase\n");
    text += &n("XMIP1N", "P1B", "P1", "VSS", "VSS", &g.p1_inverter.n, 1);
    text += &p("XMIP1P", "P1B", "P1", "VDD", "VDD", &g.p1_inverter.p, 1);
    for (k, input, output) in [(1, "P1B", "P1X"), (2, "P1X", "P1Y"), (3, "P1Y", "P1D")] {
        text += &n(&format!("XMID{}N", k), output, input, "VSS", "VSS", &g.delay.n, 1);
        text += &p(&format!("XMID{}P", k), output, input, "VDD", "VDD", &g.delay.p, 1);
    }
    text += &n("XMSHNA", "SH", "P1", "VSS", "VSS", &g.share_nor.n, 1);
    text += &n("XMSHNB", "SH", "P1D", "VSS", "VSS", &g.share_nor.n, 1);
    text += &p("XMSHPA", "SHM", "P1", "VDD", "VDD", &g.share_nor.p, 1);
    text += &p("XMSHPB", "SH", "P1D", "SHM", "VDD", &g.share_nor.p, 1);

    // The plates take PRF, one gate after PRB, so that they move only after
    // the clamps have released the gates. With PRD they moved while the clamp
    // was opening, which gave 2.4 mV of offset at tt in a probe (0.0 mV with PRF).
    text.push_str("* reference plates\n");
    let plates = &sizes.plates;
    for side in ["RP", "RN"] {
        let plate = format!("PL{}", side);
        text += &n(&format!("XMRAN_{}", side), &plate, "PRF", "VRST", "VSS", &plates.n, 1);
        text += &p(&format!("XMRAP_{}", side), &plate, "PRB", "VRST", "VDD", &plates.p, 1);
        text += &n(&format!("XMRBN_{}", side), &plate, "PRB", "VREF", "VSS", &plates.n, 1);
        text += &p(&format!("XMRBP_{}", side), &plate, "PRF", "VREF", "VDD", &plates.p, 1);
    }

    for (side, input, clamp, bar) in [("P", "INP", "CLS", "CLBS"), ("N", "INN", "CLS", "CLBS"), ("RP", "PLRP", "CLR", "CLBR"), ("RN", "PLRN", "CLR", "CLBR")] {
        text.push_str(&format!("* sensor {}\n", side));
        let (gate, source) = (format!("G{}", side), format!("S{}", side));
        text += &cap(&format!("XCC_{}", side), &gate, input, &s.coupling);
        text += &n(&format!("XMF_{}", side), "VDD", &gate, &source, "VSS", &s.follower, 1);
        text += &p(&format!("XMCP_{}", side), &gate, bar, "VDD", "VDD", &s.clamp, 1);
        text += &p(&format!("XMCD_{}", side), &gate, clamp, &gate, "VDD", &s.dummy, 1);
        text += &n(&format!("XMSK_{}", side), &source, "IBIAS", "VSS", "VSS", &b.unit, b.sink_m);
    }

    let sampler = &sizes.sampler;
    text.push_str("* flying capacitors, crossed so that each X node sees one top and one bottom plate\n");
    text += &cap("XCF1", "A1", "B1", &sampler.flying);
    text += &cap("XCF2", "B2", "A2", &sampler.flying);

    text.push_str("* sample switches\n");
    for (k, plate, output) in [(1, "A1", "SP"), (2, "B1", "SRP"), (3, "A2", "SN"), (4, "B2", "SRN")] {
        text += &n(&format!("XMT{}N", k), plate, "P1", output, "VSS", &sampler.tg.n, 1);
        text += &p(&format!("XMT{}P", k), plate, "P1B", output, "VDD", &sampler.tg.p, 1);
    }
    text += &n("XMXP", "XP", "P1", "VCMA", "VSS", &sampler.switch, 1);
    text += &n("XMXN", "XN", "P1", "VCMA", "VSS", &sampler.switch, 1);

    text.push_str("* share switches\n");
    for (k, plate, node) in [(1, "A1", "XP"), (2, "A2", "XP"), (3, "B1", "XN"), (4, "B2", "XN")] {
        text += &n(&format!("XMS{}", k), plate, "SH", node, "VSS", &sampler.switch, 1);
    }
    text.push_str(".ends detect\n");
    text
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::table::tests::synthetic;

    fn design_path() -> &'static Path {
        Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/../design/detect.toml"))
    }

    fn targets() -> Targets {
        read_targets(design_path()).unwrap()
    }

    fn corner(name: &str, process: &str, temp: f64) -> Corner {
        Corner { name: name.into(), process: process.into(), temp, res: "typ".into(), cap: "typ".into() }
    }

    // 88 uA in all: sensors 43, clamps 16
    fn summary(name: &str, process: &str, temp: f64) -> Summary {
        Summary {
            corner: corner(name, process, temp),
            vin_low: 0.35,
            vout_low: 0.25,
            settle_ns: 0.4,
            budget: Budget { sinks: 43.0, bias: 6.0, clamps: 16.0, pr: 15.0, p1: 8.0 },
            vref_low_ua: 12.0,
            vin_tight: 0.85,
            follower_margin: 0.2,
        }
    }

    fn summaries() -> Vec<Summary> {
        vec![summary("tt", "tt", 27.0), summary("ss_hot", "ss", 125.0)]
    }

    fn error(summaries: &[Summary]) -> String {
        judge(summaries, &targets()).unwrap_err().0
    }

    // the same corner named with the summaries in both orders
    fn named_in_either_order(mut summaries: Vec<Summary>, text: &str) {
        assert!(error(&summaries).contains(text), "{}", error(&summaries));
        summaries.reverse();
        assert!(error(&summaries).contains(text), "{}", error(&summaries));
    }

    #[test]
    fn a_sample_inside_every_limit_passes() {
        judge(&summaries(), &targets()).unwrap();
    }

    #[test]
    fn an_output_just_below_its_floor_fails_and_just_above_passes() {
        let mut s = summaries();
        s[1].vout_low = 0.151;
        assert!(judge(&s, &targets()).is_ok());
        s[1].vout_low = 0.149;
        let text = error(&s);
        assert!(text.contains("detect at ss_hot: follower XMF_* output is 0.149 V at 0.35 V input, below VSS + 0.15 V"), "{}", text);
        s[1].vout_low = f64::NAN;
        assert!(error(&s).contains("ss_hot"));
    }

    #[test]
    fn the_lowest_output_is_named_in_either_order() {
        let mut s = summaries();
        s[0].vout_low = 0.12;
        s[1].vout_low = 0.14;
        named_in_either_order(s, "detect at tt: follower XMF_* output is 0.120 V");
    }

    #[test]
    fn a_follower_just_inside_its_saturation_margin_fails_and_just_outside_passes() {
        let mut s = summaries();
        s[1].follower_margin = 0.051;
        assert!(judge(&s, &targets()).is_ok());
        s[1].follower_margin = 0.049;
        let text = error(&s);
        assert!(text.contains("detect at ss_hot: follower XMF_* is 49 mV above saturation at 0.85 V input, below 50 mV"), "{}", text);
        s[1].follower_margin = f64::NAN;
        assert!(error(&s).contains("detect at ss_hot: follower XMF_*"));
    }

    #[test]
    fn the_tightest_follower_is_named_in_either_order() {
        let mut s = summaries();
        s[0].follower_margin = 0.03;
        s[1].follower_margin = 0.04;
        named_in_either_order(s, "detect at tt: follower XMF_* is 30 mV above saturation");
    }

    #[test]
    fn clamp_settling_just_past_pt_fails_and_names_the_slower_corner() {
        let mut s = summaries();
        s[1].settle_ns = 0.549;
        assert!(judge(&s, &targets()).is_ok());
        s[1].settle_ns = 0.551;
        assert!(error(&s).contains("detect at ss_hot: clamp XMCP_* settles in 10 tau = 0.551 ns, longer than PT (0.55 ns)"), "{}", error(&s));
        s[0].settle_ns = 0.6;
        named_in_either_order(s, "detect at tt: clamp");
    }

    #[test]
    fn budget_lines_just_over_their_limits_fail() {
        let mut s = summaries();
        s[1].budget.p1 += 129.9 - 88.0;
        assert!(judge(&s, &targets()).is_ok());
        s[1].budget.p1 += 0.2;
        assert!(error(&s).contains("detect at ss_hot: total draw 130.1 uA at this worst corner, above 130 uA"), "{}", error(&s));

        let mut s = summaries();
        s[0].budget.sinks += 76.9 - 43.0;
        assert!(judge(&s, &targets()).is_ok());
        s[0].budget.sinks += 0.2;
        assert!(error(&s).contains("detect at tt: sensors (sinks) draw 77.1 uA"), "{}", error(&s));

        let mut s = summaries();
        s[0].budget.clamps = 22.9;
        assert!(judge(&s, &targets()).is_ok());
        s[0].budget.clamps = 23.1;
        assert!(error(&s).contains("clamps, dummies and their drivers draw 23.1 uA"));

        let mut s = summaries();
        s[1].budget.clamps = f64::NAN;
        assert!(error(&s).contains("detect at ss_hot: clamps, dummies and their drivers"));
    }

    #[test]
    fn the_worst_budget_corner_is_named_in_either_order() {
        let mut s = summaries();
        s[0].budget.p1 += 43.0;
        s[1].budget.p1 += 47.0;
        named_in_either_order(s, "detect at ss_hot: total draw 135.0 uA");
    }

    #[test]
    fn a_vref_current_just_over_its_limit_fails() {
        let mut s = summaries();
        s[0].vref_low_ua = 29.9;
        assert!(judge(&s, &targets()).is_ok());
        s[0].vref_low_ua = 30.1;
        s[1].vref_low_ua = 31.0;
        assert!(error(&s).contains("detect at ss_hot: the reference sensors XCC_RP, XCC_RN draw 31.0 uA from VREF at 0.35 V"));
        s.reverse();
        assert!(error(&s).contains("detect at ss_hot: the reference sensors"));
    }

    #[test]
    fn a_check_without_corners_fails() {
        assert!(judge(&summaries()[1..], &targets()).is_ok());
        assert!(error(&[]).contains("no corner to judge"));
    }

    #[test]
    fn largest_and_smallest_pick_in_either_order() {
        let values = [0.3, 0.7, 0.5];
        assert_eq!(*largest(&values, |v| *v).unwrap(), 0.7);
        assert_eq!(*smallest(&values, |v| *v).unwrap(), 0.3);
        let reversed = [0.5, 0.7, 0.3];
        assert_eq!(*largest(&reversed, |v| *v).unwrap(), 0.7);
        assert_eq!(*smallest(&reversed, |v| *v).unwrap(), 0.3);
        let with_nan = [0.3, f64::NAN, 0.5];
        assert!(largest(&with_nan, |v| *v).unwrap().is_nan());
        assert!(smallest(&with_nan, |v| *v).unwrap().is_nan());
        assert!(largest(&[] as &[f64], |v| *v).is_none());
    }

    fn point(corner: &str, label: &str, unit_ohm: f64) -> SwitchPoint {
        SwitchPoint { corner: corner.into(), label: label.into(), unit_ohm }
    }

    #[test]
    fn switch_sizing_takes_more_fingers_and_fails_past_the_limit() {
        let mut points = vec![point("tt", "out 0.6", 5000.0), point("ss_cold", "out 0.6", 9000.0), point("ss_cold", "out 0.3", 4000.0)];
        assert_eq!(fewest_units("sample TGs XMT*", 9000.0, 16, &points).unwrap(), 1);
        assert_eq!(fewest_units("sample TGs XMT*", 3000.0, 16, &points).unwrap(), 3);
        assert_eq!(fewest_units("sample TGs XMT*", 2999.0, 16, &points).unwrap(), 4);
        points.reverse();
        assert_eq!(fewest_units("sample TGs XMT*", 3000.0, 16, &points).unwrap(), 3);

        let text = fewest_units("sample TGs XMT*", 500.0, 16, &points).unwrap_err().0;
        assert_eq!(text, "sample TGs XMT*: 562 Ohm at ss_cold, out 0.6, with 16 fingers, above its 500 Ohm");
        assert!(fewest_units("sample TGs XMT*", 563.0, 16, &points).is_ok());
        points.push(point("ff_hot", "out 0.9", f64::NAN));
        assert!(fewest_units("sample TGs XMT*", 1e9, 16, &points).unwrap_err().0.contains("ff_hot"));
        assert!(fewest_units("sample TGs XMT*", 3000.0, 16, &[]).is_err());
    }

    // The synthetic table with its lowest VDS relabelled to the switch VDS
    // and its VSB axis stretched over the supply.
    fn switch_tables() -> Tables {
        let mut nmos = synthetic();
        nmos.vds[0] = SWITCH_VDS;
        nmos.vsb = vec![0.0, VDD];
        let mut pmos = nmos.clone();
        pmos.device = PMOS.into();
        for value in pmos.data.iter_mut().step_by(7) {
            *value *= 3.0;
        }
        Tables::from_tables(vec![nmos, pmos])
    }

    #[test]
    fn on_resistance_reads_each_polarity_from_its_own_rail() {
        let tables = switch_tables();
        let corners = [corner("tt", "tt", 27.0)];
        let one = Device { w: 1.0, l: 0.5, ng: 1 };
        let two = Device { w: 2.0, l: 0.5, ng: 2 };
        let level = |v: f64| move |_: usize| vec![("x".to_string(), v)];
        let ohm = |model: &str, vgs: f64, vsb: f64| {
            let slice = tables.mos[&(model.to_string(), "tt".to_string())].slice(27.0, 1.0, 0.5).unwrap();
            SWITCH_VDS / slice.at(vgs, SWITCH_VDS, vsb).unwrap().id
        };

        // NMOS passing 0.3 V: VGS 0.9 V, VSB 0.3 V; PMOS passing 0.3 V: VSG 0.3 V, VSB 0.9 V
        let n = on_resistance(&tables, &corners, Some(&one), None, &level(0.3)).unwrap()[0].1[0];
        assert!((n / ohm(NMOS, 0.9, 0.3) - 1.0).abs() < 1e-9);
        let n2 = on_resistance(&tables, &corners, Some(&two), None, &level(0.3)).unwrap()[0].1[0];
        assert!((n2 / (0.5 * n) - 1.0).abs() < 1e-9);
        let p = on_resistance(&tables, &corners, None, Some(&one), &level(0.3)).unwrap()[0].1[0];
        assert!((p / ohm(PMOS, 0.3, 0.9) - 1.0).abs() < 1e-9);
        assert!(p > n, "a PMOS passing a low level conducts less");

        // a transmission gate is both in parallel
        let tg = on_resistance(&tables, &corners, Some(&one), Some(&one), &level(0.3)).unwrap()[0].1[0];
        assert!((tg / (n * p / (n + p)) - 1.0).abs() < 1e-9);

        // levels outside the tables fail rather than read zero
        let error = on_resistance(&tables, &corners, Some(&one), None, &level(1.3)).unwrap_err();
        assert!(error.0.contains("VGS -0.1"), "{}", error);
        let error = on_resistance(&tables, &[corner("ss_cold", "ss", -40.0)], Some(&one), None, &level(0.3)).unwrap_err();
        assert!(error.0.contains("no sg13_lv_nmos table of ss"), "{}", error);
    }

    #[test]
    fn falling_root_finds_the_crossing_and_none_without_one() {
        let root = falling_root(|v| Ok(0.5 - v), 0.0, 1.15).unwrap().unwrap();
        assert!((root - 0.5).abs() < 1e-9);
        assert!(falling_root(|v| Ok(2.0 - v), 0.0, 1.15).unwrap().is_none());
        assert!(falling_root(|v| Ok(-1.0 - v), 0.0, 1.15).unwrap().is_none());
        assert!(falling_root(|v| Ok(f64::NAN * v), 0.0, 1.15).unwrap().is_none());
        assert!(falling_root(|_| Err(Error::from("no table")), 0.0, 1.15).is_err());
    }

    #[test]
    fn a_square_mim_cap_comes_back_from_its_capacitance() {
        let coupling = targets().coupling;
        let typical = corner("tt", "tt", 27.0);
        let c = coupling.capacitance(&Cap { w: 8.0, l: 8.0 }, &typical).unwrap();
        assert!((c - 97.28e-15).abs() < 1e-20, "{}", c);
        assert!((coupling.square(c, &typical).unwrap() - 8.0).abs() < 1e-9);
        let wcs = Corner { cap: "wcs".into(), ..typical.clone() };
        let bcs = Corner { cap: "bcs".into(), ..typical.clone() };
        assert!((coupling.capacitance(&Cap { w: 8.0, l: 8.0 }, &wcs).unwrap() - (1.1 * 96.0e-15 + 1.28e-15)).abs() < 1e-20);
        assert!((coupling.capacitance(&Cap { w: 8.0, l: 8.0 }, &bcs).unwrap() - (0.9 * 96.0e-15 + 1.28e-15)).abs() < 1e-20);
        let unknown = Corner { cap: "hot".into(), ..typical };
        assert!(coupling.capacitance(&Cap { w: 8.0, l: 8.0 }, &unknown).unwrap_err().0.contains("no MIM corner hot"));
    }

    #[test]
    fn currents_follow_the_mirror_ratios() {
        let mut t = targets();
        t.bias.ibias_ua = 3.0;
        t.bias.sink_m = 3;
        let c = assemble(&t, &template()).currents();
        // sink 3 uA * 3 / 2
        for (value, expected) in [(c.ibias, 3e-6), (c.sink, 4.5e-6)] {
            assert!((value - expected).abs() < 1e-15, "{} against {}", value, expected);
        }
    }

    #[test]
    fn a_missing_key_or_a_garbled_value_in_detect_toml_fails() {
        let text = std::fs::read_to_string(design_path()).unwrap();
        assert!(read_targets(design_path()).is_ok());
        assert!(read_targets(Path::new("no/such/detect.toml")).is_err());
        let path = std::env::temp_dir().join(format!("horim_detect_{}.toml", std::process::id()));
        let check = |edited: String| -> String {
            assert_ne!(edited, text, "the edit did not apply");
            std::fs::write(&path, edited).unwrap();
            read_targets(&path).unwrap_err().0
        };

        assert!(check(text.replace("pt_ns             = 0.55\n", "")).contains("missing field `pt_ns`"));
        let margin_line = text.lines().find(|l| l.starts_with("follower_margin_min ")).unwrap();
        assert!(check(text.replace(margin_line, "follower_margin_min = -0.05")).contains("limits.follower_margin_min is -0.05"));
        assert!(check(text.replace("n_tau             = 10 ", "n_tau             = \"ten\" ")).contains("n_tau"));
        assert!(check(text.replace("[clamp]\n", "[clamp]\nsettle = 2\n")).contains("unknown field `settle`"));
        assert!(check(text.replace("kc              = 0.81 ", "kc              = 1.2 ")).contains("coupling.kc is 1.2"));
        assert!(check(text.replace("ibias_ua   = 2 ", "ibias_ua   = 0 ")).contains("bias.ibias_ua is 0, it must be positive"));
        let sink_line = text.lines().find(|l| l.starts_with("sink_m ")).unwrap();
        let no_sink = sink_line.replacen(sink_line.split('#').next().unwrap().trim_end(), "sink_m     = 0", 1);
        assert!(check(text.replace(sink_line, &no_sink)).contains("bias.sink_m must be 1 or more"));
        assert!(check(text.replace("nominal      = 0.6 ", "nominal      = 0.65")).contains("timing.nominal 0.65 V is not one of timing.inputs"));
        assert!(check(text.replace("[0.35, 0.475, 0.6, 0.725, 0.85]", "[0.35, 0.6, 0.475, 0.725, 0.85]")).contains("rising"));
        assert!(check(text.replace("{ typ = 1.0, wcs = 1.1, bcs = 0.9 }", "{ wcs = 1.1, bcs = 0.9 }")).contains("needs typ"));
        assert!(check(text.replace("n = { w = 0.5, l = 0.13, ng = 1 }\np = { w = 1,   l = 0.13, ng = 1 }", "n = { w = 0.5, l = 0.1, ng = 1 }\np = { w = 1,   l = 0.13, ng = 1 }")).contains("L of 0.13 um or more"));
    }

    // The sizes of the first netlist, with 8 um clamps.
    fn template() -> Chosen {
        Chosen { coupling_side: 8.0, flying_side: 6.0, clamp_fingers: 2, plate_units: 1, tg_units: 1, switch_fingers: 1 }
    }

    fn template_netlist() -> String {
        let mut t = targets();
        t.bias.sink_m = 2;
        netlist(&assemble(&t, &template()))
    }

    #[test]
    fn the_netlist_of_the_template_sizes() {
        let text = template_netlist();
        assert!(text.lines().next().unwrap().starts_with("* detect.spice  written by `horim netlist`"));
        assert!(text.contains("\n.subckt detect VDD VSS INP INN VREF VRST VCMA PR PT P1 IBIAS XP XN\n"));
        assert!(text.ends_with(".ends detect\n"));

        let instances: Vec<&str> = text.lines().filter(|l| l.starts_with('X')).collect();
        assert_eq!(instances.len(), 77);
        let mut names: Vec<&str> = instances.iter().map(|l| l.split(' ').next().unwrap()).collect();
        names.sort();
        names.dedup();
        assert_eq!(names.len(), 77, "instance names repeat");

        for line in [
            "XCF1 A1 B1 cap_cmim w=6u l=6u",
            "XCF2 B2 A2 cap_cmim w=6u l=6u",
            "XMNSNB CLBS PT VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1",
            "XMNSPB CLBS PT NSM VDD sg13_lv_pmos w=8u l=0.13u ng=2 m=1",
            "XMNRNB CLBR VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1",
            "XMNRPB CLBR VSS NRM VDD sg13_lv_pmos w=8u l=0.13u ng=2 m=1",
            "XMB0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=2",
            "XMIPRFN PRF PRB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1",
            "XMIPRFP PRF PRB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1",
            "XCC_RP GRP PLRP cap_cmim w=8u l=8u",
            "XMF_P VDD GP SP VSS sg13_lv_nmos w=20u l=0.5u ng=10 m=1",
            "XMCP_RN GRN CLBR VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 m=1",
            "XMCD_RN GRN CLR GRN VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1",
            "XMSK_RN SRN IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=2",
            "XMRBP_RN PLRN PRF VREF VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1",
            "XMT4P B2 P1B SRN VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1",
            "XMXN XN P1 VCMA VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1",
            "XMS3 B1 SH XN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1",
        ] {
            assert!(text.lines().any(|l| l == line), "missing: {}", line);
        }
    }

    #[test]
    fn the_plates_switch_on_prf_and_prb() {
        let text = template_netlist();
        let plates: Vec<Vec<&str>> = text.lines().filter(|l| l.starts_with("XMR")).map(|l| l.split(' ').collect()).collect();
        assert_eq!(plates.len(), 8);
        for side in ["RP", "RN"] {
            for (kind, gate, rail) in [("AN", "PRF", "VRST"), ("AP", "PRB", "VRST"), ("BN", "PRB", "VREF"), ("BP", "PRF", "VREF")] {
                let name = format!("XMR{}_{}", kind, side);
                assert!(plates.iter().any(|nodes| nodes[0] == name && nodes[2] == gate && nodes[3] == rail), "{} should take {} and pass {}", name, gate, rail);
            }
        }

        // PRF comes from its own inverter right after XMIPRB
        let names: Vec<&str> = text.lines().map(|l| l.split(' ').next().unwrap()).collect();
        let prb = names.iter().position(|n| *n == "XMIPRBP").unwrap();
        assert_eq!(&names[prb + 1..prb + 3], &["XMIPRFN", "XMIPRFP"]);
    }

    #[test]
    fn the_clamps_hold_the_gates_at_vdd_and_the_followers_always_run() {
        let text = template_netlist();
        let lines: Vec<Vec<&str>> = text.lines().filter(|l| l.starts_with('X')).map(|l| l.split(' ').collect()).collect();
        let clamps: Vec<&Vec<&str>> = lines.iter().filter(|nodes| nodes[0].starts_with("XMCP_")).collect();
        assert_eq!(clamps.len(), 4);
        for nodes in clamps {
            assert_eq!(nodes[3], "VDD", "{:?}", nodes);
        }
        // each dummy has source and drain on its own gate node and the clamp's complement
        for (side, drive) in [("P", "CLS"), ("N", "CLS"), ("RP", "CLR"), ("RN", "CLR")] {
            let gate = format!("G{}", side);
            let name = format!("XMCD_{}", side);
            assert!(lines.iter().any(|nodes| nodes[0] == name && nodes[1] == gate && nodes[2] == drive && nodes[3] == gate), "{}", name);
            let follower = format!("XMF_{}", side);
            assert!(lines.iter().any(|nodes| nodes[0] == follower && nodes[1] == "VDD" && nodes[2] == gate), "{} drain on VDD", follower);
        }
        for nodes in &lines {
            assert!(!nodes.iter().any(|node| ["VB", "VG", "VPRE", "VRST"].contains(node) && nodes[0].starts_with("XMC")), "{:?}", nodes);
            for gone in ["XMD_", "XMPS_", "XMCN_", "XMPA", "XMPB", "XCPRE"] {
                assert!(!nodes[0].starts_with(gone), "{} is still there", nodes[0]);
            }
        }
    }

    #[test]
    fn the_vref_current_takes_the_plate_step_through_the_rest_of_the_gate() {
        // 2 * 250 MHz * 100 fF * (1 - 0.75) * 0.3 V = 3.75 uA
        let current = vref_current(250e6, 100e-15, 0.75, 0.9, 0.6);
        assert!((current - 3.75e-6).abs() < 1e-12, "{}", current);
        // the lowest VREF takes the largest step
        assert!(vref_current(250e6, 100e-15, 0.75, 0.9, 0.35) > current);
    }

    #[test]
    fn the_prediction_reads_the_nominal_and_the_lowest_input() {
        let point = Point { id: 8e-6, gm: 200e-6, gds: 2e-6, gmb: 30e-6, cgg: 22e-15, vth: 0.4, vdss: 0.1, cjd: 4e-15, cjs: 5e-15, cgdol: 7e-15, cgsol: 7e-15 };
        let t = targets();
        let state = |vin: f64| LevelState { vin, vg: vin, vout: vin - 0.3, vgs: 0.3, follower: point, sink: point, follower_margin: 0.5, sink_margin: 0.2 };
        let states = t.timing.inputs.iter().map(|&vin| state(vin)).collect();
        let levels = Levels { vrst: 0.9, release: state(0.9), cc: 100e-15, cf: 55e-15, cgg: 22e-15, cclamp: 4e-15, ctot: 26e-15, kc: 0.79, a_release: 0.85, kc_eff: 0.75, states };
        let prediction = predict(&t, &levels);
        assert!((prediction.vref_nominal - 3.75e-6).abs() < 1e-12, "{}", prediction.vref_nominal);
        assert!((prediction.vref_low - 2.0 * 250e6 * 100e-15 * 0.25 * 0.55).abs() < 1e-12, "{}", prediction.vref_low);
        // A_S = 200 / (200 + 30 + 2 + 2), G = kc_eff A_S kf
        let a_s = 200.0 / 234.0;
        assert!((prediction.a_s - a_s).abs() < 1e-12);
        assert!((prediction.gain - 0.75 * a_s * prediction.kf).abs() < 1e-12);
    }

    #[test]
    fn sizes_round_trip_through_json_and_a_garbled_copy_fails() {
        let sizes = assemble(&targets(), &template());
        let json = serde_json::to_string(&sizes).unwrap();
        let again: DetectSizes = serde_json::from_str(&json).unwrap();
        assert_eq!(again, sizes);
        assert!(again.check().is_ok());
        assert!(serde_json::from_str::<DetectSizes>(&json.replace("\"sink_ua\"", "\"sink\"")).is_err());
        let mut thin = sizes;
        thin.sensor.clamp = Device { w: 0.5, l: 0.13, ng: 2 };
        assert!(thin.check().unwrap_err().0.contains("detect XMCP_*"));
    }

    #[test]
    fn the_bias_deck_gives_the_benches_their_parameters() {
        let deck = bias_deck(&assemble(&targets(), &template()), "written by a unit test");
        assert!(deck.starts_with("* detect_bias.sp  written by a unit test\n"));
        for line in [".param ibias = 2u", ".param vcma = 0.45", ".param cin = 60f", ".param vrst = 0.9"] {
            assert!(deck.lines().any(|l| l == line), "missing: {}", line);
        }
    }
}
