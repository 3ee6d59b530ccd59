// ============================================================================
// model.rs  Levels, loads and timing of detect at one corner
// ============================================================================

use std::collections::BTreeMap;
use std::path::Path;

use super::budget::{budget, Budget};
use super::{DetectSizes, Targets, NMOS, PMOS};
use crate::device::{nominal, Corner, Device, VDD};
use crate::sweep::table_path;
use crate::table::{Point, Slice, Table};
use crate::Error;

// Switches are read as on-resistances at this VDS, the lowest of the grid.
const SWITCH_VDS: f64 = 0.05;

// The tables give cgg whole, so the intrinsic part of the follower's gate
// is split: this share to the source (bootstrapped), the rest to the bulk.
const CGS_SHARE: f64 = 0.8;

// ---------------------------------------------------------------------------
// Tables and devices
// ---------------------------------------------------------------------------

pub struct Tables {
    mos: BTreeMap<(String, String), Table>,
    // the candidates share followers and sinks, so their states repeat
    states: std::cell::RefCell<BTreeMap<StateKey, LevelState>>,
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
        Ok(Tables { mos, states: Default::default() })
    }

    #[cfg(test)]
    pub fn from_tables(tables: Vec<Table>) -> Tables {
        Tables { mos: tables.into_iter().map(|t| ((t.device.clone(), t.corner.clone()), t)).collect(), states: Default::default() }
    }

    /// A device of `units` parallel units at one corner.
    pub(crate) fn device(&self, model: &str, corner: &Corner, device: &Device, units: u32) -> Result<Mos<'_>, Error> {
        let table = self.mos.get(&(model.to_string(), corner.process.clone())).ok_or_else(|| Error::from(format!("no {} table of {}", model, corner.process)))?;
        let slice = table.slice(corner.temp, device.w / device.ng as f64, device.l)?;
        Ok(Mos { slice, fingers: (device.ng * units) as f64 })
    }
}

/// All fingers of a device: currents, conductances and capacitances are
/// totals, and a PMOS reads in magnitudes like an NMOS.
pub(crate) struct Mos<'a> {
    slice: Slice<'a>,
    fingers: f64,
}

impl Mos<'_> {
    pub fn vds_min(&self) -> f64 {
        self.slice.table.vds[0]
    }

    pub fn at(&self, vgs: f64, vds: f64, vsb: f64) -> Result<Point, Error> {
        let p = self.slice.at(vgs, vds.max(self.vds_min()), vsb)?;
        let k = self.fingers;
        Ok(Point {
            id: k * p.id,
            gm: k * p.gm,
            gds: k * p.gds,
            gmb: k * p.gmb,
            cgg: k * p.cgg,
            vth: p.vth,
            vdss: p.vdss,
            cjd: k * p.cjd,
            cjs: k * p.cjs,
            cgdol: k * p.cgdol,
            cgsol: k * p.cgsol,
        })
    }

    pub fn vgs_for(&self, id: f64, vds: f64, vsb: f64) -> Result<f64, Error> {
        self.slice.vgs_for_id(id / self.fingers, vds.max(self.vds_min()), vsb)
    }

    /// VGS of the device as a diode carrying `id`.
    pub fn diode(&self, id: f64) -> Result<f64, Error> {
        let vgs = self.slice.vgs_for_id(id / self.fingers, self.vds_min(), 0.0)?;
        self.slice.vgs_for_id(id / self.fingers, vgs, 0.0)
    }

    /// Charge per volt that a clock edge of VDD puts on the gate of a
    /// device whose source sits `source` V from the rail it switches
    /// against: the mean of cgg off and on, and both overlaps.
    pub fn gate_switching(&self, source: f64) -> Result<f64, Error> {
        let on = self.at(VDD - source, SWITCH_VDS, source)?;
        let off = self.at(0.0, SWITCH_VDS, source)?;
        Ok(0.5 * (on.cgg + off.cgg) + on.cgdol + on.cgsol)
    }

    /// The same for a TG device whose channel charge is taken back by its
    /// opposite-phase dummy through the shared node: overlaps and depletion.
    pub fn gate_switching_paired(&self, source: f64) -> Result<f64, Error> {
        let off = self.at(0.0, SWITCH_VDS, source)?;
        Ok(off.cgg + off.cgdol + off.cgsol)
    }

    /// Gate capacitance while off (gate at the source).
    pub fn off_gate(&self) -> Result<f64, Error> {
        let p = self.at(0.0, SWITCH_VDS, 0.0)?;
        Ok(p.cgg + p.cgdol + p.cgsol)
    }

    /// Gate capacitance while on with VGS = VDD.
    pub fn on_gate(&self) -> Result<f64, Error> {
        let p = self.at(VDD, SWITCH_VDS, 0.0)?;
        Ok(p.cgg + p.cgdol + p.cgsol)
    }

    /// Drain junction with `reverse` volts across it.
    pub fn junction(&self, reverse: f64) -> Result<f64, Error> {
        Ok(self.at(0.0, reverse.clamp(self.vds_min(), VDD), 0.0)?.cjd)
    }

    /// Conductance at VDS = 0.05 V of a switch with its gate fully on and
    /// its source at `signal` (NMOS) or VDD - `signal` below VDD (PMOS).
    pub fn conductance(&self, signal: f64, pmos: bool) -> Result<f64, Error> {
        let (vgs, vsb) = if pmos { (signal, VDD - signal) } else { (VDD - signal, signal) };
        Ok(self.at(vgs, SWITCH_VDS, vsb)?.id / SWITCH_VDS)
    }
}

/// The first root of a falling function between `low` and `high`, or None.
pub fn falling_root(f: impl Fn(f64) -> Result<f64, Error>, low: f64, high: f64) -> Result<Option<f64>, Error> {
    let (mut a, mut b) = (low, high);
    if f(a)? < 0.0 || f(b)? > 0.0 {
        return Ok(None);
    }
    for _ in 0..36 {
        let m = 0.5 * (a + b);
        if f(m)? > 0.0 {
            a = m;
        } else {
            b = m;
        }
    }
    Ok(Some(0.5 * (a + b)))
}

pub fn largest<T>(items: &[T], key: impl Fn(&T) -> f64) -> Option<&T> {
    items.iter().fold(None, |best: Option<&T>, item| match best {
        Some(b) if !(key(item) > key(b)) && !key(item).is_nan() => Some(b),
        _ => Some(item),
    })
}

pub fn smallest<T>(items: &[T], key: impl Fn(&T) -> f64) -> Option<&T> {
    items.iter().fold(None, |best: Option<&T>, item| match best {
        Some(b) if !(key(item) < key(b)) && !key(item).is_nan() => Some(b),
        _ => Some(item),
    })
}

// ---------------------------------------------------------------------------
// Follower
// ---------------------------------------------------------------------------

/// The follower with its gate at `vg` and its sink at `sink` A.
#[derive(Clone, Debug)]
pub struct LevelState {
    pub vin: f64,
    pub vg: f64,
    pub vout: f64,
    pub follower: Point,
    pub sink: Point,
    pub follower_margin: f64,
    pub sink_margin: f64,
}

impl LevelState {
    pub fn gain(&self) -> f64 {
        let f = &self.follower;
        f.gm / (f.gm + f.gmb + f.gds + self.sink.gds)
    }
}

type StateKey = (String, u32, u32, u64, u64, u64);

pub(crate) fn follower_state(tables: &Tables, sizes: &DetectSizes, corner: &Corner, ibias: f64, vin: f64, vg: f64) -> Result<LevelState, Error> {
    let key = (format!("{:?} {:?} {:?}", corner, sizes.sensor.follower, sizes.unit), sizes.diode_m, sizes.sensor.sink_m, ibias.to_bits(), vin.to_bits(), vg.to_bits());
    if let Some(state) = tables.states.borrow().get(&key).cloned() {
        return Ok(state);
    }
    let state = solve_follower(tables, sizes, corner, ibias, vin, vg)?;
    tables.states.borrow_mut().insert(key, state.clone());
    Ok(state)
}

fn solve_follower(tables: &Tables, sizes: &DetectSizes, corner: &Corner, ibias: f64, vin: f64, vg: f64) -> Result<LevelState, Error> {
    let sink = sizes.sink_current(ibias);
    let context = |e: Error| Error::from(format!("detect at {}, {} V input: {}", corner.name, vin, e));
    let follower = tables.device(NMOS, corner, &sizes.sensor.follower, 1)?;
    let high = VDD - follower.vds_min();
    let vout = falling_root(|v| Ok(vg - follower.vgs_for(sink, VDD - v, v)? - v), 0.0, high).map_err(context)?.ok_or_else(|| {
        Error::from(format!("detect at {}: follower XMF_* finds no output between 0 and {:.2} V at {} V input (gate {:.3} V)", corner.name, high, vin, vg))
    })?;
    let vgs = follower.vgs_for(sink, VDD - vout, vout).map_err(context)?;
    let point = follower.at(vgs, VDD - vout, vout).map_err(context)?;
    let diode = tables.device(NMOS, corner, &sizes.unit, sizes.diode_m)?.diode(ibias).map_err(context)?;
    let sink_device = tables.device(NMOS, corner, &sizes.unit, sizes.sensor.sink_m)?;
    let sink_point = sink_device.at(diode, vout, 0.0).map_err(context)?;
    Ok(LevelState { vin, vg, vout, follower: point, sink: sink_point, follower_margin: VDD - vout - point.vdss, sink_margin: vout - sink_point.vdss })
}

// ---------------------------------------------------------------------------
// One corner
// ---------------------------------------------------------------------------

/// What the other cells give detect at one corner.
#[derive(Clone, Debug)]
pub struct Load {
    pub corner: Corner,
    /// current into IBIAS from bias, A
    pub ibias: f64,
    /// error_amp's differential input capacitance, F
    pub c_in: f64,
    /// error_amp's input CM, V
    pub vcma: f64,
    /// error_amp's offset sigma at its own input, V
    pub amp_sigma: f64,
}

#[derive(Clone, Debug)]
pub struct CornerResult {
    pub corner: Corner,
    pub ibias: f64,
    pub sink: f64,
    pub release: LevelState,
    pub states: Vec<LevelState>,
    pub cc: f64,
    pub cf: f64,
    pub c_gate: f64,
    pub kc_eff: f64,
    pub a_s: f64,
    pub kf: f64,
    pub gain: f64,
    pub c_plate: f64,
    pub c_load: f64,
    pub c_out: f64,
    pub slew_ns: f64,
    pub settle_ns: f64,
    pub window_ns: f64,
    pub sample_ohm: f64,
    pub tau_p1_ns: f64,
    pub carry: f64,
    pub tau_share_ns: f64,
    pub clamp_tau_ns: f64,
    pub plate_tau_ns: f64,
    pub reset_tau_ns: f64,
    pub latch_set_ns: f64,
    pub latch_margin_ns: f64,
    pub x_cm_low: f64,
    pub x_cm_high: f64,
    /// average current that the resets of X+ and X- return into VCMA, A,
    /// at both ends of the range
    pub reset_low: f64,
    pub reset_high: f64,
    pub vcma: f64,
    pub vref_ua: f64,
    pub vref_low_ua: f64,
    pub budget: Budget,
    pub sigma_followers_mv: f64,
    pub sigma_sinks_mv: f64,
    pub sigma_switches_mv: f64,
    pub sigma_amp_mv: f64,
    pub sigma_rest_mv: f64,
}

impl CornerResult {
    /// detect alone: what detect_offset measures
    pub fn sigma_detect_mv(&self) -> f64 {
        (self.sigma_followers_mv.powi(2) + self.sigma_sinks_mv.powi(2) + self.sigma_switches_mv.powi(2) + self.sigma_rest_mv.powi(2)).sqrt()
    }

    /// detect and error_amp together
    pub fn sigma_mv(&self) -> f64 {
        (self.sigma_detect_mv().powi(2) + self.sigma_amp_mv.powi(2)).sqrt()
    }

    pub fn vout_low(&self) -> f64 {
        self.states[0].vout
    }

    pub fn tightest(&self) -> &LevelState {
        smallest(&self.states, |s| s.follower_margin.min(s.sink_margin)).unwrap()
    }
}

/// Gate load of one sensor with Cc left out: the follower's Cgd, its
/// unbootstrapped Cgs and Cgb, the clamp off, the dummy on, and their
/// junctions on the gate.
pub(crate) fn gate_load(tables: &Tables, sizes: &DetectSizes, corner: &Corner, release: &LevelState) -> Result<f64, Error> {
    let f = &release.follower;
    let intrinsic = (f.cgg - f.cgdol - f.cgsol).max(0.0);
    let cgs = CGS_SHARE * intrinsic + f.cgsol;
    let cgb = (1.0 - CGS_SHARE) * intrinsic;
    let clamp = tables.device(PMOS, corner, &sizes.sensor.clamp, 1)?;
    let dummy = tables.device(PMOS, corner, &sizes.sensor.dummy, 1)?;
    let switches = clamp.off_gate()? * 0.5 + dummy.on_gate()? + clamp.junction(0.0)? + 2.0 * dummy.junction(0.0)?;
    Ok(f.cgdol + cgb + cgs * (1.0 - release.gain()) + switches)
}

/// Parasitics of one plate: the reset PMOS drain, the TG's plate side.
fn plate_parasitic(tables: &Tables, sizes: &DetectSizes, corner: &Corner, level: f64) -> Result<f64, Error> {
    let p = &sizes.plates;
    Ok(tables.device(PMOS, corner, &p.reset, 1)?.junction(VDD - level)?
        + tables.device(NMOS, corner, &p.tg.n, 1)?.junction(level)?
        + tables.device(PMOS, corner, &p.tg.p, 1)?.junction(VDD - level)?)
}

/// On the source side of a plate network: the TG's junctions and both of
/// the dummy gate's, and the channel of the TG, which is on while the node
/// moves and holds its charge against the gate rails.
fn source_parasitic(tables: &Tables, sizes: &DetectSizes, corner: &Corner, level: f64) -> Result<f64, Error> {
    let p = &sizes.plates;
    let (tg_n, tg_p) = (tables.device(NMOS, corner, &p.tg.n, 1)?, tables.device(PMOS, corner, &p.tg.p, 1)?);
    let junctions = 3.0 * (tg_n.junction(level)? + tg_p.junction(VDD - level)?);
    Ok(junctions + tg_n.on_gate()? + tg_p.on_gate()?)
}

/// The sample TG's worst on-resistance over the sensor outputs at one corner.
fn sample_resistance(tables: &Tables, sizes: &DetectSizes, corner: &Corner, low: f64, high: f64) -> Result<f64, Error> {
    let tg = &sizes.sampler.tg;
    let (n, p) = (tables.device(NMOS, corner, &tg.n, 1)?, tables.device(PMOS, corner, &tg.p, 1)?);
    let mut worst: f64 = 0.0;
    let steps = 20;
    for k in 0..=steps {
        let v = low + (high - low) * k as f64 / steps as f64;
        worst = worst.max(1.0 / (n.conductance(v, false)? + p.conductance(v, true)?));
    }
    Ok(worst)
}

/// Time constants of the clamp, the plate TGs in PT and the reset PMOS in
/// PR, in ns, with the follower at its release state.
pub(crate) fn settling(targets: &Targets, tables: &Tables, sizes: &DetectSizes, corner: &Corner, release: &LevelState) -> Result<(f64, f64, f64), Error> {
    let t = &targets.timing;
    let cc = 2.0 * targets.coupling.capacitance(&sizes.sensor.half_cap, corner)?;
    let c_gate = gate_load(tables, sizes, corner, release)?;
    let clamp = tables.device(PMOS, corner, &sizes.sensor.clamp, 1)?;
    let clamp_tau = (cc + c_gate) / clamp.conductance(VDD, true)?;
    let plate_load = 0.5 * cc + plate_parasitic(tables, sizes, corner, t.nominal)?;
    let tg_n = tables.device(NMOS, corner, &sizes.plates.tg.n, 1)?;
    let tg_p = tables.device(PMOS, corner, &sizes.plates.tg.p, 1)?;
    let plate_tau = plate_load / (tg_n.conductance(t.charge_out, false)? + tg_p.conductance(t.charge_out, true)?);
    let reset = tables.device(PMOS, corner, &sizes.plates.reset, 1)?;
    let reset_tau = plate_load / reset.conductance(t.vrst, true)?;
    Ok((1e9 * clamp_tau, 1e9 * plate_tau, 1e9 * reset_tau))
}

pub(crate) fn evaluate(targets: &Targets, tables: &Tables, sizes: &DetectSizes, load: &Load) -> Result<CornerResult, Error> {
    let (t, corner) = (&targets.timing, &load.corner);
    let vrst = t.vrst;
    let cc = 2.0 * targets.coupling.capacitance(&sizes.sensor.half_cap, corner)?;
    let cf = targets.coupling.capacitance(&sizes.sampler.flying, corner)?;

    // release and levels
    let release = follower_state(tables, sizes, corner, load.ibias, vrst, VDD)?;
    let c_gate = gate_load(tables, sizes, corner, &release)?;
    let kc_eff = cc / (cc + c_gate);
    let states = t.inputs.iter().map(|&vin| follower_state(tables, sizes, corner, load.ibias, vin, VDD - kc_eff * (vrst - vin))).collect::<Result<Vec<_>, _>>()?;
    let nominal = &states[targets.nominal_index()];
    let a_s = nominal.gain();

    // node load
    let c_plate = plate_parasitic(tables, sizes, corner, t.nominal)?;
    let c_load = 0.5 * cc * (1.0 - kc_eff) + c_plate + source_parasitic(tables, sizes, corner, t.nominal)?;

    // sampler
    let (low, high) = (states[0].vout, states[states.len() - 1].vout);
    let tg = &sizes.sampler.tg;
    let tg_out = tables.device(NMOS, corner, &tg.n, 1)?.junction(nominal.vout)? + tables.device(PMOS, corner, &tg.p, 1)?.junction(VDD - nominal.vout)?;
    let switch = tables.device(NMOS, corner, &sizes.sampler.switch, 1)?;
    let switch_junction = switch.junction(load.vcma)?;
    // X node: two plates with their TG and share junctions, the share and reset switches' X side
    let plates_on_x = 2.0 * (tg_out + switch_junction);
    let x_own = 3.0 * switch_junction;
    let kf = 2.0 * cf / (2.0 * cf + load.c_in + 0.5 * (plates_on_x + x_own));
    let gain = kc_eff * a_s * kf;
    let sample_ohm = sample_resistance(tables, sizes, corner, low.min(high), low.max(high))?;
    let r_follower = 1.0 / nominal.follower.gm;
    let tau_p1 = 2.0 * cf * (sample_ohm + 2.0 * r_follower);
    let p1_width = 1e-9 * (t.p1_ns[1] - t.p1_ns[0] - t.gate_delay_ns);
    let carry = (1.0 - kf) * (-p1_width / tau_p1).exp();
    let share_ohm = 1.0 / switch.conductance(load.vcma, false)?;
    let tau_share = 2.0 * share_ohm * (2.0 * cf * (load.c_in + x_own) / (2.0 * cf + load.c_in + x_own));

    // outputs before P1: slew on the sink, then settle on 1 / gm
    let sink = sizes.sink_current(load.ibias);
    let follower = tables.device(NMOS, corner, &sizes.sensor.follower, 1)?;
    let sink_device = tables.device(NMOS, corner, &sizes.unit, sizes.sensor.sink_m)?;
    let lowest = &states[0];
    // the follower's bulk charge moves with its source, since the gate sits still
    let at_low = follower.at(lowest.vg - lowest.vout, VDD - lowest.vout, lowest.vout)?;
    let bulk = (1.0 - CGS_SHARE) * (at_low.cgg - at_low.cgdol - at_low.cgsol).max(0.0);
    let c_out = at_low.cjs + bulk + sink_device.junction(lowest.vout)? + 2.0 * tg_out;
    let swing = release.vout - lowest.vout;
    let linear = sink / lowest.follower.gm;
    let slew = c_out * (swing - linear).max(0.0) / sink;
    let settle = c_out / lowest.follower.gm * (linear / (1e-3 * targets.limits.settle_mv)).max(1.0).ln();
    let window = t.p1_ns[0] - t.package_ns[0] - t.late_ns;

    // clamp, plates and latch
    let (clamp_tau, plate_tau, reset_tau) = settling(targets, tables, sizes, corner, &release)?;
    let latch = tables.device(NMOS, corner, &sizes.gates.latch.n, 1)?;
    let latch_typ = tables.device(NMOS, &crate::device::nominal(), &sizes.gates.latch.n, 1)?;
    let gate_delay = t.gate_delay_ns * latch_typ.conductance(0.0, false)? / latch.conductance(0.0, false)?;
    let latch_set = 2.0 * gate_delay;
    let latch_margin = (t.pt_ns[1] - t.pt_ns[0] - latch_set).min(t.pr_ns[1] - t.pr_ns[0] - latch_set);

    // X after the sharing, at both ends of the range
    let c_x = 1e-15 * targets.sampler.x_cm_ff + x_own;
    let shared = |out: f64| (c_x * load.vcma + plates_on_x * out) / (c_x + plates_on_x);
    // Each P1 resets both X nodes to VCMA, which takes back the charge of
    // moving an X node's reset capacitance from the shared CM to VCMA, and
    // a fixed charge of the switches
    let s = &targets.sampler;
    let reset = |x: f64| 2.0 * 1e6 * t.f_sample_mhz * 1e-15 * (s.reset_cm_ff * (x - load.vcma) + s.reset_charge_fc);

    // VREF: both reference plates from VRST to VREF once a period
    let f_reset = 1e6 * t.f_reset_mhz;
    let vref = |state: &LevelState| -> Result<f64, Error> {
        let plate = plate_parasitic(tables, sizes, corner, state.vin)? + source_parasitic(tables, sizes, corner, state.vin)?;
        Ok(1e6 * f_reset * (cc * (1.0 - kc_eff) + 2.0 * plate) * (vrst - state.vin))
    };

    // offset shares, input-referred
    let (a_n, a_p) = (targets.follower.a_vt_mv_um, targets.offset.a_vt_pmos_mv_um);
    let to_input = kc_eff * a_s;
    let follower_area = sizes.sensor.follower.w * sizes.sensor.follower.l;
    let sigma_followers = 2f64.sqrt() * a_n / follower_area.sqrt() / kc_eff;
    // a sink's current error moves its output by dI / gm of the follower
    let sink_area = sizes.unit.w * sizes.unit.l * sizes.sensor.sink_m as f64;
    let sigma_sinks = 2f64.sqrt() * nominal.sink.gm_id() * a_n / sink_area.sqrt() / nominal.follower.gm_id() / to_input;
    // half the channel of every switch that opens onto the floating plates or X
    let injected = |model: &str, device: &Device, count: f64| -> Result<f64, Error> {
        let channel = tables.device(model, corner, device, 1)?.at(VDD, SWITCH_VDS, 0.0)?.cgg;
        let a_vt = if model == NMOS { a_n } else { a_p };
        Ok(count * (0.5 * channel * 1e-3 * a_vt / (device.w * device.l).sqrt()).powi(2))
    };
    let charge = (injected(NMOS, &tg.n, 4.0)? + injected(PMOS, &tg.p, 4.0)? + injected(NMOS, &sizes.sampler.switch, 6.0)?).sqrt();
    let c_diff = 2.0 * (2.0 * cf + load.c_in) + plates_on_x + x_own;
    let sigma_switches = 1e3 * charge / c_diff / gain;

    // each follower pulls its output back up to the release level once a period
    let follower_swing = 1e6 * 1e6 * t.f_reset_mhz * c_out * (release.vout - nominal.vout);
    let budget = budget(targets, tables, sizes, corner, load.ibias, follower_swing)?;
    Ok(CornerResult {
        corner: corner.clone(),
        ibias: load.ibias,
        sink,
        vref_ua: vref(nominal)?,
        vref_low_ua: vref(&states[0])?,
        release,
        cc,
        cf,
        c_gate,
        kc_eff,
        a_s,
        kf,
        gain,
        c_plate,
        c_load,
        c_out,
        slew_ns: 1e9 * slew,
        settle_ns: 1e9 * (slew + settle),
        window_ns: window,
        sample_ohm,
        tau_p1_ns: 1e9 * tau_p1,
        carry,
        tau_share_ns: 1e9 * tau_share,
        clamp_tau_ns: clamp_tau,
        plate_tau_ns: plate_tau,
        reset_tau_ns: reset_tau,
        latch_set_ns: latch_set,
        latch_margin_ns: latch_margin,
        x_cm_low: shared(states[0].vout),
        x_cm_high: shared(states[states.len() - 1].vout),
        reset_low: reset(shared(states[0].vout)),
        reset_high: reset(shared(states[states.len() - 1].vout)),
        vcma: load.vcma,
        budget,
        sigma_followers_mv: sigma_followers,
        sigma_sinks_mv: sigma_sinks,
        sigma_switches_mv: sigma_switches,
        sigma_amp_mv: 1e3 * load.amp_sigma / gain,
        sigma_rest_mv: targets.offset.rest_sigma_mv,
        states,
    })
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn falling_root_finds_the_crossing_and_none_without_one() {
        let root = falling_root(|v| Ok(0.3 - v), 0.0, 1.0).unwrap().unwrap();
        assert!((root - 0.3).abs() < 1e-9);
        assert!(falling_root(|v| Ok(2.0 - v), 0.0, 1.0).unwrap().is_none());
        assert!(falling_root(|v| Ok(-0.5 - v), 0.0, 1.0).unwrap().is_none());
    }

    #[test]
    fn largest_and_smallest_pick_in_either_order() {
        let mut values = vec![1.0, 3.0, 2.0];
        assert_eq!(*largest(&values, |v| *v).unwrap(), 3.0);
        assert_eq!(*smallest(&values, |v| *v).unwrap(), 1.0);
        values.reverse();
        assert_eq!(*largest(&values, |v| *v).unwrap(), 3.0);
        assert_eq!(*smallest(&values, |v| *v).unwrap(), 1.0);
        // a NaN is picked, so that a check fails on it
        let broken = vec![1.0, f64::NAN, 0.5];
        assert!(largest(&broken, |v| *v).unwrap().is_nan());
        assert!(smallest(&broken, |v| *v).unwrap().is_nan());
        assert!(largest(&Vec::<f64>::new(), |v| *v).is_none());
    }
}
