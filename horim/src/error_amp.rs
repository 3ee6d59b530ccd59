// ============================================================================
// error_amp.rs  Error amplifier, level shifters and T/H: sizing and prediction
// ============================================================================

use std::path::Path;

use serde::{Deserialize, Serialize};

use crate::bias::{CornerBias, Gate, Unit};
use crate::cm_adjust::{Resistor, Tables};
use crate::device::{check_device, nominal, Corner, Device, VDD};
use crate::netlist::mos;
use crate::size::Mismatch;
use crate::table::Slice;
use crate::Error;

const NMOS: &str = "sg13_lv_nmos";
const PMOS: &str = "sg13_lv_pmos";

pub const PORTS: [&str; 9] = ["VDD", "VSS", "EN", "INP", "INN", "OUTP", "OUTN", "VCMA", "IBIAS"];
pub const TRACK_HOLD_PORTS: [&str; 7] = ["VDD", "VSS", "P2", "INP", "INN", "OUTP", "OUTN"];

// ---------------------------------------------------------------------------
// Targets
// ---------------------------------------------------------------------------

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Mirrors {
    pub nmos: Finger,
    pub diode: u32,
    pub pb_feed: u32,
    pub bleed: u32,
    pub bleed_reference: u32,
    pub degeneration: f64,
    pub sink: u32,
    pub pmos: Unit,
    pub tail_units: u32,
    pub replica_units: u32,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Finger {
    pub finger_width: f64,
    pub l: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct LoadTargets {
    pub width: f64,
    pub gain_db: f64,
    pub lift: Unit,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ReplicaTargets {
    pub fingers: u32,
    pub pair_margin: f64,
    pub decoupling: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct BufferTargets {
    pub tail_units: u32,
    pub pair_fingers: u32,
    pub mirror_fingers: u32,
    pub reset_share_max: f64,
}

#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct TrackHoldSizes {
    pub switch_n: Device,
    pub switch_p: Device,
    pub inverter: Gate,
    pub hold: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Model {
    pub overlap_ff_um: f64,
    pub gate_extra_ff_um: f64,
    pub rppd_ff_um: f64,
    pub settle_ns: f64,
    pub gap_ns: f64,
    pub reset_ns: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Limits {
    pub gain_db_min: f64,
    pub gain_db_max: f64,
    pub cin_ff_max: f64,
    pub saturation_margin_min: f64,
    pub input_cm_below: f64,
    pub input_cm_above: f64,
    pub settle_min: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Targets {
    pub pair: Unit,
    pub mirrors: Mirrors,
    pub load: LoadTargets,
    pub follower: Unit,
    pub replica: ReplicaTargets,
    pub buffer: BufferTargets,
    pub track_hold: TrackHoldSizes,
    pub model: Model,
    pub limits: Limits,
}

pub fn read_targets(path: &Path) -> Result<Targets, Error> {
    let targets: Targets = crate::read_toml(path)?;
    let m = &targets.mirrors;
    if [m.diode, m.pb_feed, m.bleed, m.sink, m.tail_units, m.replica_units, targets.pair.fingers, targets.follower.fingers, targets.replica.fingers, targets.buffer.tail_units, targets.buffer.pair_fingers, targets.buffer.mirror_fingers].contains(&0) {
        return Err(format!("{}: every finger and unit count must be 1 or more", path.display()).into());
    }
    if 2 * m.replica_units != m.tail_units {
        return Err(format!("{}: the replica carries half the tail, so tail_units must be twice replica_units", path.display()).into());
    }
    if 2 * m.bleed >= m.bleed_reference * m.tail_units || m.bleed_reference == 0 {
        return Err(format!("{}: the bleed must take less than half the tail", path.display()).into());
    }
    Ok(targets)
}

// ---------------------------------------------------------------------------
// Sizes
// ---------------------------------------------------------------------------

#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct ErrorAmpSizes {
    pub pair: Device,
    pub pair_n: Device,
    pub tail: Device,
    pub tail_units: u32,
    pub replica_units: u32,
    pub diode: Device,
    pub pb_feed: Device,
    pub bleed: Device,
    pub bleed_reference: Device,
    pub rbl: Resistor,
    pub rbr: Resistor,
    pub sink: Device,
    pub lift: Device,
    pub follower: Device,
    pub replica_pair: Device,
    pub buffer_pair: Device,
    pub buffer_mirror: Device,
    pub buffer_units: u32,
    pub rl: Resistor,
    pub rk: Resistor,
    pub decoupling: f64,
    pub track_hold: TrackHoldSizes,
}

impl ErrorAmpSizes {
    pub fn devices(&self) -> Vec<(&'static str, &Device)> {
        vec![
            ("pair M1", &self.pair),
            ("pair M2", &self.pair_n),
            ("tail unit", &self.tail),
            ("IBIAS diode", &self.diode),
            ("PB feed", &self.pb_feed),
            ("bleed", &self.bleed),
            ("bleed reference", &self.bleed_reference),
            ("follower sink", &self.sink),
            ("lift diode (replica)", &self.lift),
            ("follower", &self.follower),
            ("replica pair", &self.replica_pair),
            ("VCMA buffer pair", &self.buffer_pair),
            ("VCMA buffer mirror", &self.buffer_mirror),
            ("T/H switch n", &self.track_hold.switch_n),
            ("T/H switch p", &self.track_hold.switch_p),
        ]
    }
}

fn finger_device(finger: &Finger, fingers: u32) -> Device {
    Unit { finger_width: finger.finger_width, l: finger.l, fingers }.device(fingers)
}

fn rppd_length(tables: &Tables, corner: &Corner, width: f64, ohm: f64, name: &str) -> Result<Resistor, Error> {
    let heads = tables.resistance(corner, width, 0.0)?;
    let sheet = tables.resistance(corner, width, 1.0)? - heads;
    let length = ((ohm - heads) / sheet * 100.0).round() / 100.0;
    if length < 2.0 * width {
        return Err(format!("error_amp: {} of {:.0} Ohm needs a body of {:.2} um, shorter than two squares", name, ohm, length).into());
    }
    Ok(Resistor { w: width, l: length })
}

/// RL for the gain target and RK for the pair margin, both at tt 27 C with
/// the bias unit current of that corner.
pub fn size(targets: &Targets, tables: &Tables, bias: &CornerBias) -> Result<ErrorAmpSizes, Error> {
    let corner = nominal();
    let m = &targets.mirrors;
    let pair = targets.pair.device(targets.pair.fingers);
    let lift = targets.load.lift.device(targets.load.lift.fingers);
    let mut sizes = ErrorAmpSizes {
        pair: pair.clone(),
        pair_n: pair,
        tail: m.pmos.device(m.pmos.fingers),
        tail_units: m.tail_units,
        replica_units: m.replica_units,
        diode: finger_device(&m.nmos, m.diode),
        pb_feed: finger_device(&m.nmos, m.pb_feed),
        bleed: finger_device(&m.nmos, m.bleed),
        bleed_reference: finger_device(&m.nmos, m.bleed_reference),
        rbl: Resistor { w: targets.load.width, l: 10.0 },
        rbr: Resistor { w: targets.load.width, l: 10.0 },
        sink: finger_device(&m.nmos, m.sink),
        lift,
        follower: targets.follower.device(targets.follower.fingers),
        replica_pair: targets.pair.device(targets.replica.fingers),
        buffer_pair: targets.pair.device(targets.buffer.pair_fingers),
        buffer_mirror: finger_device(&m.nmos, targets.buffer.mirror_fingers),
        buffer_units: targets.buffer.tail_units,
        rl: Resistor { w: targets.load.width, l: 100.0 },
        rk: Resistor { w: targets.load.width, l: 20.0 },
        decoupling: targets.replica.decoupling,
        track_hold: targets.track_hold.clone(),
    };
    for (name, device) in sizes.devices() {
        check_device(name, device).map_err(|e| Error::from(format!("error_amp: {}", e)))?;
    }

    // degeneration of the bleeds and their reference for the same drop at tt
    let state = analyse(&sizes, targets, tables, bias, 0.0)?;
    sizes.rbr = rppd_length(tables, &corner, targets.load.width, m.degeneration / state.bleed_reference_current, "RBR")?;
    sizes.rbl = rppd_length(tables, &corner, targets.load.width, m.degeneration / state.bleed_current, "RBL")?;

    // RL from the gain at tt, RK from the pair margin, each by bisection;
    // RK moves the operating point, so the pair is solved three times
    for _ in 0..3 {
        let (mut low, mut high): (f64, f64) = (20e3, 400e3);
        for _ in 0..30 {
            let middle = (low * high).sqrt();
            sizes.rl = rppd_length(tables, &corner, targets.load.width, middle, "RL")?;
            if analyse(&sizes, targets, tables, bias, 0.0)?.gain_db() < targets.load.gain_db {
                low = middle;
            } else {
                high = middle;
            }
        }
        sizes.rl = rppd_length(tables, &corner, targets.load.width, (low * high).sqrt(), "RL")?;

        let (mut low, mut high): (f64, f64) = (2e3, 400e3);
        for _ in 0..30 {
            let middle = (low * high).sqrt();
            sizes.rk = rppd_length(tables, &corner, targets.load.width, middle, "RK")?;
            if analyse(&sizes, targets, tables, bias, 0.0)?.pair_margin < targets.replica.pair_margin {
                low = middle;
            } else {
                high = middle;
            }
        }
        sizes.rk = rppd_length(tables, &corner, targets.load.width, (low * high).sqrt(), "RK")?;
    }
    Ok(sizes)
}

// ---------------------------------------------------------------------------
// Operating point and prediction
// ---------------------------------------------------------------------------

/// The amplifier at one corner, with the inputs at VCMA + shift.
#[derive(Clone, Debug)]
pub struct State {
    pub corner: String,
    pub unit: f64,
    pub pair_current: f64,
    pub bleed_current: f64,
    /// tail current of the VCMA buffer, the most that VCMA can sink
    pub vcma_current: f64,
    pub bleed_reference_current: f64,
    pub bleed_degeneration: f64,
    pub load_current: f64,
    pub sink_current: f64,
    pub rl: f64,
    pub rk: f64,
    pub lift: f64,
    pub output_cm: f64,
    pub follower_cm: f64,
    pub vcma: f64,
    pub tail_node: f64,
    pub vsg: f64,
    pub gm: f64,
    pub gds: f64,
    pub gds_bleed: f64,
    pub gm_id: f64,
    pub a_pair: f64,
    pub a_ls: f64,
    pub gain: f64,
    pub cin: f64,
    pub tau: f64,
    pub settle: f64,
    pub pair_margin: f64,
    pub tail_margin: f64,
    pub bleed_margin: f64,
    pub sink_margin: f64,
    pub replica_margin: f64,
    pub buffer_margin: f64,
    pub mirror_margin: f64,
    pub supply: f64,
}

impl State {
    pub fn gain_db(&self) -> f64 {
        20.0 * self.gain.log10()
    }

    /// Every margin with its device, for the stack check
    pub fn margins(&self) -> [(&'static str, f64); 7] {
        [
            ("pair", self.pair_margin),
            ("tail", self.tail_margin),
            ("bleed", self.bleed_margin),
            ("follower sink", self.sink_margin),
            ("replica tail", self.replica_margin),
            ("buffer tail", self.buffer_margin),
            ("buffer mirror", self.mirror_margin),
        ]
    }

    /// The device closest to saturation; a NaN margin is taken, so that a
    /// check on it fails.
    pub fn least_margin(&self) -> (&'static str, f64) {
        self.margins().iter().cloned().fold(("", f64::INFINITY), |w, m| if m.1 < w.1 || m.1.is_nan() { m } else { w })
    }
}

fn diode(slice: &Slice, fingers: u32, current: f64) -> Result<f64, Error> {
    let mut vgs: f64 = 0.4;
    for _ in 0..30 {
        vgs = slice.vgs_for_id(current / fingers as f64, vgs.max(slice.table.vds[0]), 0.0)?;
    }
    Ok(vgs)
}

/// A wide lift diode at ff 125 C sits a few tens of mV above VSS, near the
/// bottom of the VGS grid; an iteration that passes below it reads the
/// bottom of the grid rather than failing.
fn lift_vgs(slice: &Slice, fingers: u32, current: f64) -> Result<f64, Error> {
    let bottom = slice.table.vgs[0];
    let mut vgs = slice.table.vds[0];
    for _ in 0..30 {
        let vds = vgs.max(slice.table.vds[0]);
        if current / fingers as f64 <= slice.at(bottom, vds, 0.0)?.id {
            return Ok(bottom);
        }
        vgs = slice.vgs_for_id(current / fingers as f64, vds, 0.0)?;
    }
    Ok(vgs)
}

fn clamp_vds(slice: &Slice, vds: f64) -> f64 {
    vds.clamp(slice.table.vds[0], slice.table.vds[slice.table.vds.len() - 1])
}

/// Fraction of its settled value that a single pole of `tau` reaches at the
/// end of P2 in steady state, with the inputs reset in P1.
pub fn settled_fraction(tau: f64, model: &Model) -> f64 {
    let a = (-model.gap_ns * 1e-9 / tau).exp();
    let b = (-model.reset_ns * 1e-9 / tau).exp();
    let c = (-model.settle_ns * 1e-9 / tau).exp();
    (1.0 - c + b * c - a * b * c) / (1.0 - a * b * c)
}

/// The operating point with the bias unit current of one corner. `shift`
/// moves the input CM away from VCMA for the stack check.
pub fn analyse(sizes: &ErrorAmpSizes, targets: &Targets, tables: &Tables, bias: &CornerBias, shift: f64) -> Result<State, Error> {
    let corner = &bias.corner;
    let slice = |device: &str, d: &Device| tables.slice(device, corner, d.w / d.ng as f64, d.l);
    let nmos = slice(NMOS, &sizes.diode)?;
    let pmos = slice(PMOS, &sizes.tail)?;
    let pair = slice(PMOS, &sizes.pair)?;
    let lift = slice(NMOS, &sizes.lift)?;
    let follower = slice(NMOS, &sizes.follower)?;

    // NMOS mirrors of the IBIAS diode at their own VDS
    let unit = bias.error_amp_current;
    let vgs_n = diode(&nmos, sizes.diode.ng, unit)?;
    let mirror = |fingers: u32, vds: f64| -> Result<f64, Error> { Ok(nmos.at(vgs_n, clamp_vds(&nmos, vds), 0.0)?.id * fingers as f64) };
    // the PB feed sits one PMOS diode below VDD
    let mut pb_current = mirror(sizes.pb_feed.ng, 0.6)?;
    let mut vsg_pb = diode(&pmos, sizes.tail.ng, pb_current)?;
    for _ in 0..10 {
        pb_current = mirror(sizes.pb_feed.ng, VDD - vsg_pb)?;
        vsg_pb = diode(&pmos, sizes.tail.ng, pb_current)?;
    }

    // bleed reference: one PMOS unit into a degenerated NMOS diode
    let rbr = tables.resistance(corner, sizes.rbr.w, sizes.rbr.l)?;
    let rbl = tables.resistance(corner, sizes.rbl.w, sizes.rbl.l)?;
    let mut reference_current = pb_current;
    let mut reference_gate = 0.5;
    for _ in 0..10 {
        reference_current = pmos.at(vsg_pb, clamp_vds(&pmos, VDD - reference_gate), 0.0)?.id * sizes.tail.ng as f64;
        let source = reference_current * rbr;
        let mut vgs: f64 = 0.4;
        for _ in 0..20 {
            vgs = nmos.vgs_for_id(reference_current / sizes.bleed_reference.ng as f64, clamp_vds(&nmos, vgs), source.min(1.2))?;
        }
        reference_gate = vgs + source;
    }
    // a degenerated mirror of the reference
    let mirror_at = |device: &Device, r: f64, drain: f64| -> Result<f64, Error> {
        let (mut low, mut high) = (1e-9, 3.0 * reference_current * device.ng as f64 / sizes.bleed_reference.ng as f64);
        for _ in 0..50 {
            let current = 0.5 * (low + high);
            let source = current * r;
            let vgs = nmos.vgs_for_id(current / device.ng as f64, clamp_vds(&nmos, drain - source), source.min(1.2))?;
            if vgs + source < reference_gate {
                low = current;
            } else {
                high = current;
            }
        }
        Ok(0.5 * (low + high))
    };
    let bleed_at = |drain: f64| mirror_at(&sizes.bleed, rbl, drain);

    // the loop below settles the tail node, the bleed and the output
    let rl = tables.resistance(corner, sizes.rl.w, sizes.rl.l)?;
    let rk = tables.resistance(corner, sizes.rk.w, sizes.rk.l)?;
    let mut output = 0.55;
    let mut tail_node = 0.9;
    let mut replica_source = 0.8;
    let mut vcma: f64 = 0.4;
    let mut state = None;
    for _ in 0..80 {
        let tail_vsd = VDD - tail_node;
        let tail = pmos.at(vsg_pb, clamp_vds(&pmos, tail_vsd), 0.0)?.id * (sizes.tail.ng * sizes.tail_units) as f64;
        let half = 0.5 * tail;
        let bleed = bleed_at(output)?;
        let load = half - bleed;
        if load <= 0.0 {
            return Err(format!("error_amp at {}: the bleed takes all of the pair current", corner.name).into());
        }
        let vl = lift_vgs(&lift, 2 * sizes.lift.ng, 2.0 * load)?;
        output = 0.5 * (output + vl + load * rl);

        // replica: its own tail at its own VSD, its bleed at VCR, the rest
        // through RK and RL, the bleed through the diode-connected pair
        // device to VCR; the buffer copies VCR onto VCMA
        let replica_tail = pmos.at(vsg_pb, clamp_vds(&pmos, VDD - replica_source), 0.0)?.id * (sizes.tail.ng * sizes.replica_units) as f64;
        let replica_bleed = bleed_at(vcma)?;
        let replica_load = replica_tail - replica_bleed;
        if replica_load <= 0.0 {
            return Err(format!("error_amp at {}: the bleed takes all of the replica's current", corner.name).into());
        }
        let vl_replica = lift_vgs(&lift, sizes.lift.ng, replica_load)?;
        let replica_drain = vl_replica + replica_load * rl;
        replica_source = 0.5 * (replica_source + replica_drain + replica_load * rk);
        let vsg_replica = diode(&pair, sizes.replica_pair.ng, replica_bleed)?;
        vcma = 0.5 * (vcma + replica_source - vsg_replica);

        let input = vcma + shift;
        let mut vsg: f64 = 0.4;
        for _ in 0..20 {
            let vsd = clamp_vds(&pair, input + vsg - output);
            vsg = pair.vgs_for_id(half / sizes.pair.ng as f64, vsd, 0.0)?;
        }
        tail_node = 0.5 * (tail_node + input + vsg);
        state = Some((half, bleed, load, vl, vcma, vsg, replica_source));
    }
    let (half, bleed, load, vl, vcma, vsg, replica_source) = state.unwrap();
    if vl <= lift.table.vgs[0] {
        return Err(format!("error_amp at {}: the lift diode carries less than its current at VGS = 0, below the table", corner.name).into());
    }

    // VCMA buffer: a PMOS pair at half its tail each, in unity gain, so
    // that VCMA equals VCR; its tail is what VCMA can sink
    let buffer_slice = slice(PMOS, &sizes.buffer_pair)?;
    let mut buffer_tail_node = vcma + 0.5;
    let mut buffer_tail = 0.0;
    for _ in 0..30 {
        buffer_tail = pmos.at(vsg_pb, clamp_vds(&pmos, VDD - buffer_tail_node), 0.0)?.id * (sizes.tail.ng * sizes.buffer_units) as f64;
        buffer_tail_node = vcma + diode(&buffer_slice, sizes.buffer_pair.ng, 0.5 * buffer_tail)?;
    }
    let buffer_vsd = VDD - buffer_tail_node;
    let buffer_margin = buffer_vsd - pmos.at(vsg_pb, clamp_vds(&pmos, buffer_vsd), 0.0)?.vdss;
    let mirror_slice = slice(NMOS, &sizes.buffer_mirror)?;
    let mirror_vgs = diode(&mirror_slice, sizes.buffer_mirror.ng, 0.5 * buffer_tail)?;
    let mirror_margin = vcma - mirror_slice.at(mirror_vgs, clamp_vds(&mirror_slice, vcma), 0.0)?.vdss;

    // followers
    let mut sink = mirror(sizes.sink.ng, 0.3)?;
    let mut follower_cm = output - 0.3;
    for _ in 0..30 {
        sink = mirror(sizes.sink.ng, follower_cm.max(0.05))?;
        let vgs = follower.vgs_for_id(sink / sizes.follower.ng as f64, clamp_vds(&follower, VDD - follower_cm), follower_cm.clamp(0.0, 1.2))?;
        follower_cm = output - vgs;
    }
    let f_point = follower.at(output - follower_cm, clamp_vds(&follower, VDD - follower_cm), follower_cm.clamp(0.0, 1.2))?;
    let sink_point = nmos.at(vgs_n, clamp_vds(&nmos, follower_cm), 0.0)?;
    let ng_f = sizes.follower.ng as f64;
    let a_ls = f_point.gm * ng_f / ((f_point.gm + f_point.gmb + f_point.gds) * ng_f + sink_point.gds * sizes.sink.ng as f64);

    // pair small signal at its own VSD
    let pair_vsd = tail_node - output;
    let point = pair.at(vsg, clamp_vds(&pair, pair_vsd), 0.0)?;
    let ng_p = sizes.pair.ng as f64;
    let (gm, gds_pair) = (point.gm * ng_p, point.gds * ng_p);
    let bleed_source = bleed * rbl;
    let bleed_vgs = nmos.vgs_for_id(bleed / sizes.bleed.ng as f64, clamp_vds(&nmos, output - bleed_source), bleed_source.min(1.2))?;
    let bleed_point = nmos.at(bleed_vgs, clamp_vds(&nmos, output - bleed_source), bleed_source.min(1.2))?;
    let bleed_gm = bleed_point.gm * sizes.bleed.ng as f64;
    let gds_bleed = bleed_point.gds * sizes.bleed.ng as f64 / (1.0 + (bleed_gm + bleed_point.gmb * sizes.bleed.ng as f64) * rbl);
    let r_eff = 1.0 / (1.0 / rl + gds_bleed);
    let a_pair = gm * r_eff / (1.0 + gds_pair * r_eff);
    let gain = a_pair * a_ls;

    // input capacitance and settling
    let model = &targets.model;
    let width = sizes.pair.w;
    let cin = 0.5 * (point.cgg * ng_p + 1e-15 * model.gate_extra_ff_um * width + 1e-15 * model.overlap_ff_um * width * a_pair);
    let c_drain = 1e-15 * model.overlap_ff_um * (width + sizes.bleed.w) + f_point.cgg * ng_f * (1.0 - a_ls) + 0.5e-15 * model.rppd_ff_um * sizes.rl.l;
    let tau = r_eff * c_drain;

    // margins: pair and tail against the shifted input, the rest at rest
    let pair_margin = pair_vsd - point.vdss;
    let tail_vsd = VDD - tail_node;
    let tail_margin = tail_vsd - pmos.at(vsg_pb, clamp_vds(&pmos, tail_vsd), 0.0)?.vdss;
    let bleed_margin = output - bleed_source - bleed_point.vdss;
    let sink_margin = follower_cm - sink_point.vdss;
    let replica_vsd = VDD - replica_source;
    let replica_margin = replica_vsd - pmos.at(vsg_pb, clamp_vds(&pmos, replica_vsd), 0.0)?.vdss;

    let supply = unit + pb_current + reference_current + 3.0 * half + buffer_tail + 2.0 * sink;
    Ok(State {
        corner: corner.name.clone(),
        unit,
        pair_current: half,
        bleed_current: bleed,
        vcma_current: buffer_tail,
        bleed_reference_current: reference_current,
        bleed_degeneration: 1.0 + bleed_gm * rbl,
        load_current: load,
        sink_current: sink,
        rl,
        rk,
        lift: vl,
        output_cm: output,
        follower_cm,
        vcma,
        tail_node,
        vsg,
        gm,
        gds: gds_pair,
        gds_bleed,
        gm_id: point.gm / point.id,
        a_pair,
        a_ls,
        gain,
        cin,
        tau,
        settle: settled_fraction(tau, model),
        pair_margin,
        tail_margin,
        bleed_margin,
        sink_margin,
        replica_margin,
        buffer_margin,
        mirror_margin,
        supply,
    })
}

/// The amplifier at one corner: at rest and with the input CM moved by the
/// span both ways.
#[derive(Clone, Debug)]
pub struct CornerPrediction {
    pub rest: State,
    pub low: State,
    pub high: State,
    pub offset_sigma: f64,
}

impl CornerPrediction {
    /// Smallest margin of each device over the three input levels
    pub fn worst_margins(&self) -> Vec<(&'static str, f64)> {
        let mut worst: Vec<(&'static str, f64)> = self.rest.margins().to_vec();
        for state in [&self.low, &self.high] {
            for (slot, (_, margin)) in worst.iter_mut().zip(state.margins()) {
                slot.1 = slot.1.min(margin);
            }
        }
        worst
    }
}

/// The larger of the reset currents at the two ends of the input range; a
/// NaN at either end is kept, so that the check on it misses.
pub fn worst_reset(low: f64, high: f64) -> f64 {
    if low.is_nan() || high.is_nan() {
        f64::NAN
    } else {
        low.max(high)
    }
}

/// The miss when the X resets return more current into VCMA than share_max
/// of the VCMA buffer's tail current; a NaN is a miss.
pub fn reset_miss(corner: &str, reset: f64, vcma_current: f64, share_max: f64) -> Option<String> {
    let share = reset / vcma_current;
    if share <= share_max {
        None
    } else {
        Some(format!("error_amp at {}: the X resets return {:.2} uA into VCMA, {:.2} of the VCMA buffer's tail of {:.2} uA, above {}", corner, 1e6 * reset, share, 1e6 * vcma_current, share_max))
    }
}

/// Input-referred offset sigma of the pair, the bleeds and the followers
pub fn offset_sigma(sizes: &ErrorAmpSizes, state: &State, pmos: &Mismatch, nmos_vt: f64, bleed_gm_id: f64) -> f64 {
    let pair = pmos.vt / (sizes.pair.w * sizes.pair.l).sqrt();
    let bleed = bleed_gm_id * nmos_vt / (sizes.bleed.w * sizes.bleed.l).sqrt() * state.bleed_current / state.gm / state.bleed_degeneration;
    let follower = nmos_vt / (sizes.follower.w * sizes.follower.l).sqrt() / state.a_pair;
    (2.0 * (pair * pair + bleed * bleed + follower * follower)).sqrt()
}

pub fn predict(sizes: &ErrorAmpSizes, targets: &Targets, tables: &Tables, bias: &CornerBias, pmos: &Mismatch, nmos_vt: f64) -> Result<CornerPrediction, Error> {
    let limits = &targets.limits;
    let rest = analyse(sizes, targets, tables, bias, 0.0)?;
    let low = analyse(sizes, targets, tables, bias, -limits.input_cm_below)?;
    let high = analyse(sizes, targets, tables, bias, limits.input_cm_above)?;
    let nmos = tables.slice(NMOS, &bias.corner, sizes.bleed.w / sizes.bleed.ng as f64, sizes.bleed.l)?;
    let vgs = diode(&nmos, sizes.bleed.ng, rest.bleed_current)?;
    let bleed_gm_id = nmos.at(vgs, clamp_vds(&nmos, rest.output_cm), 0.0)?.gm_id();
    let offset_sigma = offset_sigma(sizes, &rest, pmos, nmos_vt, bleed_gm_id);
    Ok(CornerPrediction { rest, low, high, offset_sigma })
}

/// Stacks, gain, input capacitance and settling at one corner
pub fn judge(prediction: &CornerPrediction, limits: &Limits) -> Result<(), Error> {
    let state = &prediction.rest;
    let name = &state.corner;
    let worst = prediction.worst_margins();
    let (device, margin) = worst.iter().fold(worst[0], |w, m| if m.1 < w.1 { *m } else { w });
    if margin < limits.saturation_margin_min {
        return Err(format!(
            "error_amp at {}: the {} is {:.0} mV above VDsat with the input CM from {:.0} mV below to {:.0} mV above VCMA, less than {:.0} mV",
            name,
            device,
            1e3 * margin,
            1e3 * limits.input_cm_below,
            1e3 * limits.input_cm_above,
            1e3 * limits.saturation_margin_min
        )
        .into());
    }
    let gain_db = state.gain_db();
    if gain_db < limits.gain_db_min || gain_db > limits.gain_db_max {
        return Err(format!("error_amp at {}: the gain is {:.2} dB, outside {} dB to {} dB", name, gain_db, limits.gain_db_min, limits.gain_db_max).into());
    }
    if state.settle < limits.settle_min {
        return Err(format!("error_amp at {}: the settled fraction is {:.3}, below {}", name, state.settle, limits.settle_min).into());
    }
    Ok(())
}

/// Rows that the prediction misses without failing the sizing. The pair is
/// sized for the offset row, which gates the fault ea_input_wide, and then
/// exceeds the 70 fF row; the bench row stays on signoff/pending.
pub fn misses(prediction: &CornerPrediction, limits: &Limits) -> Vec<String> {
    let state = &prediction.rest;
    let mut misses = Vec::new();
    if 1e15 * state.cin > limits.cin_ff_max {
        misses.push(format!("error_amp at {}: the input capacitance is {:.1} fF, above {} fF", state.corner, 1e15 * state.cin, limits.cin_ff_max));
    }
    misses
}

// ---------------------------------------------------------------------------
// Reports
// ---------------------------------------------------------------------------

pub fn report(sizes: &ErrorAmpSizes, predictions: &[CornerPrediction]) -> String {
    let mut text = String::from("error_amp sizes at tt 27 C\n");
    for (name, d) in sizes.devices() {
        text.push_str(&format!("  {:<21} w={}u l={}u ng={}\n", name, d.w, d.l, d.ng));
    }
    text.push_str(&format!("  tail {} units, replica tail {} units, VCMA buffer tail {} units; lift diode of the pair {} fingers\n", sizes.tail_units, sizes.replica_units, sizes.buffer_units, 2 * sizes.lift.ng));
    text.push_str(&format!("  RBL rppd w={}u l={}u, RBR w={}u l={}u\n", sizes.rbl.w, sizes.rbl.l, sizes.rbr.w, sizes.rbr.l));
    text.push_str(&format!("  RL rppd w={}u l={}u, RK rppd w={}u l={}u, VCMA cap_cmim {}u x {}u\n", sizes.rl.w, sizes.rl.l, sizes.rk.w, sizes.rk.l, sizes.decoupling, sizes.decoupling));
    text.push_str(&format!("  T/H hold cap_cmim {}u x {}u\n", sizes.track_hold.hold, sizes.track_hold.hold));

    text.push_str("\nerror_amp per corner (inputs at VCMA)\n");
    text.push_str("  corner   unit uA  pair uA  bleed uA  RL kOhm  lift V  out CM V  follower V  VCMA V  VCMA uA  gm/ID  A_pair  A_LS   gain dB  Cin fF  tau ns  settle  sigma mV  supply uA\n");
    for p in predictions {
        let s = &p.rest;
        text.push_str(&format!(
            "  {:<8} {:<8.3} {:<8.3} {:<9.3} {:<8.1} {:<7.3} {:<9.3} {:<11.3} {:<7.3} {:<8.2} {:<6.2} {:<7.3} {:<6.3} {:<8.2} {:<7.1} {:<7.3} {:<7.3} {:<9.3} {:.1}\n",
            s.corner,
            1e6 * s.unit,
            1e6 * s.pair_current,
            1e6 * s.bleed_current,
            1e-3 * s.rl,
            s.lift,
            s.output_cm,
            s.follower_cm,
            s.vcma,
            1e6 * s.vcma_current,
            s.gm_id,
            s.a_pair,
            s.a_ls,
            s.gain_db(),
            1e15 * s.cin,
            1e9 * s.tau,
            s.settle,
            1e3 * p.offset_sigma,
            1e6 * s.supply
        ));
    }
    text.push_str("\nerror_amp margins above VDsat in mV, worst over the input CM from VCMA - input_cm_below to VCMA + input_cm_above\n  corner  ");
    for (name, _) in predictions[0].rest.margins() {
        text.push_str(&format!(" {:>14}", name));
    }
    text.push('\n');
    for p in predictions {
        text.push_str(&format!("  {:<8}", p.rest.corner));
        for (_, margin) in p.worst_margins() {
            text.push_str(&format!(" {:>14.0}", 1e3 * margin));
        }
        text.push('\n');
    }
    text.push_str("\npair at rest, for a hand calculation of the gain\n  corner   VSG V   VSD V   gm uS    gds uS   bleed gds uS  RL kOhm  A_pair  A_LS   A_EA\n");
    for p in predictions {
        let s = &p.rest;
        text.push_str(&format!(
            "  {:<8} {:<7.4} {:<7.4} {:<8.3} {:<8.4} {:<13.4} {:<8.2} {:<7.3} {:<6.4} {:.3}\n",
            s.corner,
            s.vsg,
            s.tail_node - s.output_cm,
            1e6 * s.gm,
            1e6 * s.gds,
            1e6 * s.gds_bleed,
            1e-3 * s.rl,
            s.a_pair,
            s.a_ls,
            s.gain
        ));
    }
    text
}

/// Rows of predictions.csv
pub fn predictions_rows(predictions: &[CornerPrediction]) -> String {
    let mut text = String::new();
    for p in predictions {
        let s = &p.rest;
        let name = &s.corner;
        // the amplifier inverts: INP above INN gives OUTP below OUTN
        text.push_str(&format!("{},ea_gain,,{:.6e}\n{},ea_cin,,{:.6e}\n{},ea_settle,,{:.6e}\n", name, -s.gain, name, s.cin, name, s.settle));
        text.push_str(&format!("{},ea_offset_sigma,,{:.6e}\n{},ea_follower_cm,,{:.6e}\n{},ea_vcma,,{:.6e}\n", name, p.offset_sigma, name, s.follower_cm, name, s.vcma));
        text.push_str(&format!("{},bias_unit,,{:.6e}\n", name, s.unit));
    }
    text
}

// ---------------------------------------------------------------------------
// Netlists
// ---------------------------------------------------------------------------

pub fn netlist(sizes: &ErrorAmpSizes) -> String {
    let n = |name: &str, d: &str, g: &str, s: &str, device: &Device, m: u32| mos(NMOS, name, [d, g, s, "VSS"], device, Some(m));
    let p = |name: &str, d: &str, g: &str, s: &str, b: &str, device: &Device, m: u32| mos(PMOS, name, [d, g, s, b], device, Some(m));
    let rppd = |name: &str, plus: &str, minus: &str, r: &Resistor| format!("{} {} {} VSS rppd w={}u l={}u b=0\n", name, plus, minus, r.w, r.l);

    let mut text = String::from("* error_amp.spice  written by `horim netlist` from build/horim/sizes.json; do not edit\n\n");
    text.push_str(&format!(".subckt error_amp {}\n", PORTS.join(" ")));
    text.push_str("* bias mirrors\n");
    text += &n("XMNB", "IBIAS", "IBIAS", "VSS", &sizes.diode, 1);
    text += &n("XMNP", "PB", "IBIAS", "VSS", &sizes.pb_feed, 1);
    text += &p("XMPB", "PB", "PB", "VDD", "VDD", &sizes.tail, 1);
    text += &p("XMT", "TAIL", "PB", "VDD", "VDD", &sizes.tail, sizes.tail_units);

    text.push_str("* pair, n-well on the tail\n");
    text += &p("XM1", "DP", "INP", "TAIL", "TAIL", &sizes.pair, 1);
    text += &p("XM2", "DN", "INN", "TAIL", "TAIL", &sizes.pair_n, 1);

    text.push_str("* loads to the lifted node, and bleeds\n");
    text += &rppd("XRL1", "DP", "VL", &sizes.rl);
    text += &rppd("XRL2", "DN", "VL", &sizes.rl);
    text += &n("XMD", "VL", "VL", "VSS", &sizes.lift, 2);
    text += &n("XMBL1", "DP", "BB", "SB1", &sizes.bleed, 1);
    text += &rppd("XRB1", "SB1", "VSS", &sizes.rbl);
    text += &n("XMBL2", "DN", "BB", "SB2", &sizes.bleed, 1);
    text += &rppd("XRB2", "SB2", "VSS", &sizes.rbl);
    text.push_str("* bleed reference, degenerated like the bleeds\n");
    text += &p("XMPBB", "BB", "PB", "VDD", "VDD", &sizes.tail, 1);
    text += &n("XMBB", "BB", "BB", "SBB", &sizes.bleed_reference, 1);
    text += &rppd("XRBB", "SBB", "VSS", &sizes.rbr);

    text.push_str("* level shifters\n");
    text += &n("XMF1", "VDD", "DP", "OUTP", &sizes.follower, 1);
    text += &n("XMS1", "OUTP", "IBIAS", "VSS", &sizes.sink, 1);
    text += &n("XMF2", "VDD", "DN", "OUTN", &sizes.follower, 1);
    text += &n("XMS2", "OUTN", "IBIAS", "VSS", &sizes.sink, 1);

    text.push_str("* VCMA replica\n");
    text += &p("XMTR", "TR", "PB", "VDD", "VDD", &sizes.tail, sizes.replica_units);
    text += &rppd("XRK", "TR", "DR", &sizes.rk);
    text += &rppd("XRR", "DR", "VLR", &sizes.rl);
    text += &n("XMDR", "VLR", "VLR", "VSS", &sizes.lift, 1);
    text += &p("XMR", "VCR", "VCR", "TR", "TR", &sizes.replica_pair, 1);
    text += &n("XMBLR", "VCR", "BB", "SBR", &sizes.bleed, 1);
    text += &rppd("XRBR", "SBR", "VSS", &sizes.rbl);
    text.push_str("* VCMA buffer: PMOS pair in unity gain, VCMA sinks the sampler's resets\n");
    text += &p("XMTB", "TB", "PB", "VDD", "VDD", &sizes.tail, sizes.buffer_units);
    text += &p("XMB1", "DB", "VCR", "TB", "TB", &sizes.buffer_pair, 1);
    text += &p("XMB2", "VCMA", "VCMA", "TB", "TB", &sizes.buffer_pair, 1);
    text += &n("XMB3", "DB", "DB", "VSS", &sizes.buffer_mirror, 1);
    text += &n("XMB4", "VCMA", "DB", "VSS", &sizes.buffer_mirror, 1);
    text.push_str(&format!("XCD VCMA VSS cap_cmim w={}u l={}u\n", sizes.decoupling, sizes.decoupling));
    text.push_str("* power-down: PB to VDD, the NMOS bias line to VSS\n");
    let inverter = &sizes.track_hold.inverter;
    text += &n("XMENN", "ENB", "EN", "VSS", &inverter.n, 1);
    text += &p("XMENP", "ENB", "EN", "VDD", "VDD", &inverter.p, 1);
    text += &p("XMPDP", "PB", "EN", "VDD", "VDD", &inverter.p, 1);
    text += &n("XMPDN", "IBIAS", "ENB", "VSS", &inverter.n, 1);
    text += &n("XMPDB", "BB", "ENB", "VSS", &inverter.n, 1);
    text.push_str(".ends error_amp\n");
    text
}

pub fn track_hold_netlist(sizes: &TrackHoldSizes) -> String {
    let n = |name: &str, d: &str, g: &str, s: &str, device: &Device| mos(NMOS, name, [d, g, s, "VSS"], device, None);
    let p = |name: &str, d: &str, g: &str, s: &str, device: &Device| mos(PMOS, name, [d, g, s, "VDD"], device, None);
    let mut text = String::from("* track_hold.spice  written by `horim netlist` from build/horim/sizes.json; do not edit\n\n");
    text.push_str(&format!(".subckt track_hold {}\n", TRACK_HOLD_PORTS.join(" ")));
    text.push_str("* P2 inverter\n");
    text += &n("XMIN", "P2B", "P2", "VSS", &sizes.inverter.n);
    text += &p("XMIP", "P2B", "P2", "VDD", &sizes.inverter.p);
    text.push_str("* switches and hold capacitors\n");
    for (side, input, output) in [("P", "INP", "OUTP"), ("N", "INN", "OUTN")] {
        text += &n(&format!("XMS{}N", side), output, "P2", input, &sizes.switch_n);
        text += &p(&format!("XMS{}P", side), output, "P2B", input, &sizes.switch_p);
        text.push_str(&format!("XCH{} {} VSS cap_cmim w={}u l={}u\n", side, output, sizes.hold, sizes.hold));
    }
    text.push_str(".ends track_hold\n");
    text
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn model() -> Model {
        Model { overlap_ff_um: 0.4, gate_extra_ff_um: 0.8, rppd_ff_um: 0.1, settle_ns: 6.0, gap_ns: 1.05, reset_ns: 0.95 }
    }

    fn limits() -> Limits {
        Limits { gain_db_min: 18.0, gain_db_max: 22.0, cin_ff_max: 70.0, saturation_margin_min: 0.05, input_cm_below: 0.02, input_cm_above: 0.06, settle_min: 0.85 }
    }

    fn state(name: &str) -> State {
        State {
            corner: name.into(),
            unit: 2e-6,
            pair_current: 4e-6,
            bleed_current: 1.6e-6,
            vcma_current: 1.6e-6,
            bleed_reference_current: 2e-6,
            bleed_degeneration: 1.0,
            load_current: 2.4e-6,
            sink_current: 4e-6,
            rl: 130e3,
            rk: 55e3,
            lift: 0.2,
            output_cm: 0.55,
            follower_cm: 0.3,
            vcma: 0.45,
            tail_node: 0.9,
            vsg: 0.45,
            gm: 90e-6,
            gds: 0.5e-6,
            gds_bleed: 1e-6,
            gm_id: 22.0,
            a_pair: 11.0,
            a_ls: 0.85,
            gain: 10.0,
            cin: 55e-15,
            tau: 2e-9,
            settle: 0.95,
            pair_margin: 0.1,
            tail_margin: 0.1,
            bleed_margin: 0.3,
            sink_margin: 0.2,
            replica_margin: 0.2,
            buffer_margin: 0.2,
            mirror_margin: 0.2,
            supply: 20e-6,
        }
    }

    #[test]
    fn the_least_margin_is_taken_in_either_order_and_a_nan_is_kept() {
        let mut s = state("tt");
        s.tail_margin = 0.031;
        s.sink_margin = 0.029;
        assert_eq!(s.least_margin(), ("follower sink", 0.029));
        s.tail_margin = 0.029;
        s.sink_margin = 0.031;
        assert_eq!(s.least_margin(), ("tail", 0.029));
        s.bleed_margin = f64::NAN;
        let (device, margin) = s.least_margin();
        assert_eq!(device, "bleed");
        assert!(margin.is_nan());
    }

    fn prediction() -> CornerPrediction {
        CornerPrediction { rest: state("ss_hot"), low: state("ss_hot"), high: state("ss_hot"), offset_sigma: 0.7e-3 }
    }

    #[test]
    fn a_lift_current_below_the_grid_reads_the_bottom_and_one_above_solves() {
        // synthetic id at VGS 0 and VDS 0.1: 1e-9 x 1.01 A
        let table = crate::table::tests::synthetic();
        let slice = table.slice(27.0, 1.0, 0.5).unwrap();
        assert_eq!(lift_vgs(&slice, 1, 0.5e-9).unwrap(), 0.0);
        let vgs = lift_vgs(&slice, 1, 64e-9).unwrap();
        assert!(vgs > 0.5 && vgs < 0.7, "{}", vgs);
    }

    #[test]
    fn a_settled_fraction_matches_a_hand_calculation() {
        // tau = 2 ns: a = e^-0.525, b = e^-0.475, c = e^-3
        let (a, b, c) = ((-0.525f64).exp(), (-0.475f64).exp(), (-3.0f64).exp());
        let hand = (1.0 - c + b * c - a * b * c) / (1.0 - a * b * c);
        assert!((settled_fraction(2e-9, &model()) - hand).abs() < 1e-12);
        assert!((hand - 0.9808).abs() < 1e-3, "{}", hand);
        assert!(settled_fraction(20e-9, &model()) < settled_fraction(2e-9, &model()));
        assert!(settled_fraction(1e-12, &model()) > 0.999);
    }

    #[test]
    fn a_margin_just_below_its_limit_fails_and_names_the_device_in_either_order() {
        let mut p = prediction();
        assert!(judge(&p, &limits()).is_ok());
        p.low.pair_margin = 0.049;
        p.high.tail_margin = 0.030;
        assert!(judge(&p, &limits()).unwrap_err().0.contains("the tail is 30 mV above VDsat"));
        p.high.tail_margin = 0.049;
        p.low.pair_margin = 0.030;
        let error = judge(&p, &limits()).unwrap_err();
        assert!(error.0.contains("error_amp at ss_hot: the pair is 30 mV above VDsat"), "{}", error);
        p.low.pair_margin = 0.051;
        p.high.tail_margin = 0.051;
        assert!(judge(&p, &limits()).is_ok());
        p.rest.sink_margin = 0.049;
        assert!(judge(&p, &limits()).unwrap_err().0.contains("follower sink"));
    }

    #[test]
    fn gain_and_settling_just_past_their_limits_fail_and_capacitance_is_listed() {
        let mut p = prediction();
        p.rest.gain = 10f64.powf(17.99 / 20.0);
        assert!(judge(&p, &limits()).unwrap_err().0.contains("17.99 dB"));
        p.rest.gain = 10f64.powf(18.01 / 20.0);
        assert!(judge(&p, &limits()).is_ok());
        p.rest.gain = 10f64.powf(22.01 / 20.0);
        assert!(judge(&p, &limits()).is_err());
        p.rest.gain = 10.0;
        p.rest.cin = 70.1e-15;
        assert!(judge(&p, &limits()).is_ok());
        assert_eq!(misses(&p, &limits()), ["error_amp at ss_hot: the input capacitance is 70.1 fF, above 70 fF"]);
        p.rest.cin = 69.9e-15;
        assert!(misses(&p, &limits()).is_empty());
        p.rest.settle = 0.849;
        assert!(judge(&p, &limits()).unwrap_err().0.contains("0.849"));
        p.rest.settle = 0.851;
        assert!(judge(&p, &limits()).is_ok());
    }

    #[test]
    fn the_offset_sigma_matches_a_hand_calculation() {
        let unit = Unit { finger_width: 2.0, l: 1.0, fingers: 9 };
        let pair = unit.device(9);
        let mut sizes_state = state("tt");
        sizes_state.gm = 100e-6;
        sizes_state.bleed_current = 2e-6;
        sizes_state.a_pair = 10.0;
        let sizes = ErrorAmpSizes {
            pair: pair.clone(),
            pair_n: pair,
            tail: unit.device(4),
            tail_units: 4,
            replica_units: 2,
            diode: Device { w: 10.0, l: 4.0, ng: 5 },
            pb_feed: Device { w: 10.0, l: 4.0, ng: 5 },
            bleed: Device { w: 8.0, l: 2.0, ng: 4 },
            bleed_reference: Device { w: 8.0, l: 2.0, ng: 4 },
            rbl: Resistor { w: 0.5, l: 50.0 },
            rbr: Resistor { w: 0.5, l: 50.0 },
            sink: Device { w: 20.0, l: 4.0, ng: 10 },
            lift: Device { w: 80.0, l: 0.5, ng: 40 },
            follower: Device { w: 16.0, l: 1.0, ng: 8 },
            replica_pair: unit.device(2),
            buffer_pair: unit.device(4),
            buffer_mirror: Device { w: 10.0, l: 4.0, ng: 5 },
            buffer_units: 3,
            rl: Resistor { w: 0.5, l: 250.0 },
            rk: Resistor { w: 0.5, l: 100.0 },
            decoupling: 20.0,
            track_hold: TrackHoldSizes {
                switch_n: Device { w: 4.0, l: 0.13, ng: 2 },
                switch_p: Device { w: 8.0, l: 0.13, ng: 2 },
                inverter: Gate { n: Device { w: 0.5, l: 0.13, ng: 1 }, p: Device { w: 1.0, l: 0.13, ng: 1 } },
                hold: 3.0,
            },
        };
        // pair 2.2 mV um / sqrt(18) = 0.5185 mV; bleed 10 x 3.9 / 4 x 2 uA / 100 uS = 0.195 mV;
        // follower 3.9 / 4 / 10 = 0.0975 mV; sqrt(2) x rss = 0.7952 mV
        let pmos = Mismatch { vt: 2.2e-3, mobility: 0.0, width: 0.0, length: 0.0 };
        let sigma = offset_sigma(&sizes, &sizes_state, &pmos, 3.9e-3, 10.0);
        assert!((1e3 * sigma - 0.7952).abs() < 1e-3, "{}", 1e3 * sigma);

        let text = netlist(&sizes);
        assert!(text.contains("XM1 DP INP TAIL TAIL sg13_lv_pmos w=18u l=1u ng=9 m=1"));
        assert!(text.contains("XMD VL VL VSS VSS sg13_lv_nmos w=80u l=0.5u ng=40 m=2"));
        assert!(text.contains("XMR VCR VCR TR TR sg13_lv_pmos"));
        assert!(text.contains("XMB2 VCMA VCMA TB TB sg13_lv_pmos w=8u l=1u ng=4 m=1"));
        assert!(text.contains("XMTB TB PB VDD VDD sg13_lv_pmos"));
        let hold = track_hold_netlist(&sizes.track_hold);
        assert!(hold.contains("XMSPN OUTP P2 INP VSS sg13_lv_nmos w=4u l=0.13u ng=2"));
        assert!(hold.contains("XCHN OUTN VSS cap_cmim w=3u l=3u"));
    }

    #[test]
    fn the_reset_current_is_judged_against_the_vcma_device_just_past_its_limit() {
        assert!(reset_miss("tt", 4.9e-6, 10e-6, 0.5).is_none());
        let miss = reset_miss("tt", 5.1e-6, 10e-6, 0.5).unwrap();
        assert!(miss.contains("5.10 uA") && miss.contains("0.51"), "{}", miss);
        assert!(reset_miss("tt", f64::NAN, 10e-6, 0.5).is_some());
        assert!(reset_miss("tt", 1e-6, 0.0, 0.5).is_some());
    }

    #[test]
    fn the_worst_reset_is_the_larger_end_in_either_order_and_a_nan_is_kept() {
        assert_eq!(worst_reset(1e-6, 5.1e-6), 5.1e-6);
        assert_eq!(worst_reset(5.1e-6, 1e-6), 5.1e-6);
        assert!(worst_reset(f64::NAN, 1e-6).is_nan());
        assert!(worst_reset(1e-6, f64::NAN).is_nan());
        assert!(reset_miss("tt", worst_reset(1e-6, 5.1e-6), 10e-6, 0.5).is_some());
        assert!(reset_miss("tt", worst_reset(5.1e-6, 1e-6), 10e-6, 0.5).is_some());
    }

    #[test]
    fn the_design_targets_read_and_garbled_copies_fail() {
        let path = Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/../design/error_amp.toml"));
        assert!(read_targets(path).is_ok());
        let text = std::fs::read_to_string(path).unwrap();
        let garbled = std::env::temp_dir().join(format!("horim_error_amp_{}.toml", std::process::id()));
        for (from, to) in [("replica_units = 2", "replica_units = 3"), ("bleed       = 7", "bleed       = 0"), ("tail_units      = 5", "tail_units      = 0"), ("[pair]", "[pair]\nspare = 1")] {
            assert!(text.contains(from), "{}", from);
            std::fs::write(&garbled, text.replace(from, to)).unwrap();
            assert!(read_targets(&garbled).is_err(), "{}", to);
        }
        assert!(read_targets(Path::new("no/such/error_amp.toml")).is_err());
    }
}
