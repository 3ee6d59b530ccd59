// ============================================================================
// cm_adjust.rs  CM adjust transconductor sizing and Gm prediction
// ============================================================================

use std::collections::BTreeMap;
use std::path::Path;

use serde::{Deserialize, Serialize};

use crate::design::DacTargets;
use crate::device::{check_device, mirror_vgs, nominal, Corner, Device, VDD};
use crate::size::DacUnitSizes;
use crate::sweep::{rppd_path, table_path, RppdTable};
use crate::table::{Slice, Table};
use crate::Error;

const CODES: u32 = 64;

// ---------------------------------------------------------------------------
// Targets
// ---------------------------------------------------------------------------

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PairTargets {
    pub l: f64,
    pub finger_width: f64,
    pub gm_id: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RsTargets {
    pub width: f64,
    pub x_target: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct OutputTargets {
    pub vff: f64,
    pub i0_ua: f64,
    pub replica_l: f64,
    pub replica_finger_width: f64,
    pub source_l: f64,
    pub source_finger_width: f64,
    pub source_gm_id: f64,
    pub bias_ratio: u32,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ReferenceTargets {
    pub units: u32,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Limits {
    pub ratio_min: f64,
    pub x_min: f64,
    pub x_max: f64,
    pub saturation_margin_min: f64,
}

/// The input CM: a diode-connected replica of M1 with its source held at
/// `source_level`, carrying the half tail of `reference_code`, sets the gate
/// level. The pair sources then sit near that level at every corner.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct InputTargets {
    pub source_level: f64,
    pub reference_code: u32,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Targets {
    pub input: InputTargets,
    pub pair: PairTargets,
    pub rs: RsTargets,
    pub mirror: PairTargets,
    pub output: OutputTargets,
    pub reference: ReferenceTargets,
    pub limits: Limits,
}

pub fn read_targets(path: &Path) -> Result<Targets, Error> {
    let targets: Targets = crate::read_toml(path)?;
    if targets.output.bias_ratio == 0 || targets.reference.units == 0 || targets.limits.x_min >= targets.limits.x_max {
        return Err(format!("{}: bias ratio and reference units must be 1 or more, and x_min below x_max", path.display()).into());
    }
    Ok(targets)
}

// ---------------------------------------------------------------------------
// Tables by corner
// ---------------------------------------------------------------------------

pub struct Tables {
    mos: BTreeMap<(String, String), Table>,
    rppd: BTreeMap<String, RppdTable>,
}

impl Tables {
    pub fn load(folder: &Path, corners: &[Corner]) -> Result<Tables, Error> {
        let mut mos = BTreeMap::new();
        let mut rppd = BTreeMap::new();
        let processes = corners.iter().map(|c| c.process.clone()).chain(std::iter::once("tt".to_string()));
        for process in processes {
            for device in ["sg13_lv_nmos", "sg13_lv_pmos"] {
                let key = (device.to_string(), process.clone());
                if !mos.contains_key(&key) {
                    mos.insert(key, Table::load(&table_path(folder, device, &process))?);
                }
            }
        }
        for res in corners.iter().map(|c| c.res.clone()).chain(std::iter::once("typ".to_string())) {
            if !rppd.contains_key(&res) {
                let table = RppdTable::load(&rppd_path(folder, &res))?;
                rppd.insert(res, table);
            }
        }
        Ok(Tables { mos, rppd })
    }

    pub fn slice(&self, device: &str, corner: &Corner, finger_width: f64, length: f64) -> Result<Slice<'_>, Error> {
        let table = self.mos.get(&(device.to_string(), corner.process.clone())).ok_or_else(|| Error::from(format!("no {} table of {}", device, corner.process)))?;
        table.slice(corner.temp, finger_width, length)
    }

    pub fn resistance(&self, corner: &Corner, width: f64, length: f64) -> Result<f64, Error> {
        self.rppd.get(&corner.res).ok_or_else(|| Error::from(format!("no rppd table of {}", corner.res)))?.resistance(corner.temp, width, length)
    }
}

// ---------------------------------------------------------------------------
// Sizes
// ---------------------------------------------------------------------------

#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Resistor {
    pub w: f64,
    pub l: f64,
}

#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct CmAdjustSizes {
    pub pair: Device,
    pub rs: Resistor,
    pub mirror: Device,
    pub replica: Device,
    pub source: Device,
    pub source_bias: Device,
    pub reference_units: u32,
    pub source_level: f64,
    pub replica_ua: f64,
    pub vff: f64,
    pub i0_ua: f64,
    pub ibout_ua: f64,
    pub ibdac_ua: f64,
    pub rs_ohm: f64,
}

fn fingers(current: f64, per_finger: f64, multiple: u32) -> u32 {
    let count = (current / per_finger / multiple as f64).round().max(1.0) as u32;
    count * multiple
}

fn device(finger_width: f64, length: f64, ng: u32) -> Device {
    Device { w: ((ng as f64 * finger_width) * 100.0).round() / 100.0, l: length, ng }
}

/// Sizes the stage at tt 27 C for the tail at code 63.
pub fn size(targets: &Targets, dac: &DacTargets, unit: &DacUnitSizes, tables: &Tables) -> Result<CmAdjustSizes, Error> {
    let corner = nominal();
    let iu = dac.unit.current_ua * 1e-6;
    let half = 0.5 * (dac.array.always_on as f64 + ((1u64 << dac.array.bits) - 1) as f64) * iu;

    let replica_ua = 0.5 * (dac.array.always_on as f64 + targets.input.reference_code as f64) * dac.unit.current_ua;

    // pair at its target gm/ID, from a first guess of its bias
    let pair = &targets.pair;
    let slice = tables.slice("sg13_lv_pmos", &corner, pair.finger_width, pair.l)?;
    let vgs = slice.vgs_for_gm_id(pair.gm_id, 0.4, 0.05)?;
    let pair_device = device(pair.finger_width, pair.l, fingers(half, slice.at(vgs, 0.4, 0.05)?.id, 2));
    check_device("pair", &pair_device)?;

    // Rs for the target degeneration, with the body and output terms
    let rs_target = &targets.rs;
    let input_cm = replica_gate(&slice, &pair_device, replica_ua * 1e-6, targets.input.source_level)?;
    let mut rs = 1.0 / (half * pair.gm_id);
    for _ in 0..20 {
        let point = pair_point(&slice, &pair_device, half, rs, input_cm, 0.45)?;
        let gm2 = point.gm / (1.0 + (point.gmb + point.gds) * rs);
        rs = rs_target.x_target / gm2;
    }
    let row_sheet = tables.resistance(&corner, rs_target.width, 1.0)? - tables.resistance(&corner, rs_target.width, 0.0)?;
    let heads = tables.resistance(&corner, rs_target.width, 0.0)?;
    let length = ((rs - heads) / row_sheet * 100.0).round() / 100.0;
    if length < 2.0 * rs_target.width {
        return Err(format!("cm_adjust: Rs of {:.0} Ohm needs a body of {:.2} um, shorter than two squares", rs, length).into());
    }
    let resistor = Resistor { w: rs_target.width, l: length };
    let rs_ohm = tables.resistance(&corner, resistor.w, resistor.l)?;

    // mirror as a diode at the half tail
    let mirror = &targets.mirror;
    let slice = tables.slice("sg13_lv_nmos", &corner, mirror.finger_width, mirror.l)?;
    let mut vds = 0.5;
    for _ in 0..10 {
        vds = slice.vgs_for_gm_id(mirror.gm_id, vds, 0.0)?;
    }
    let mirror_device = device(mirror.finger_width, mirror.l, fingers(half, slice.at(vds, vds, 0.0)?.id, 1));
    check_device("mirror", &mirror_device)?;

    // output branch
    let output = &targets.output;
    let i0 = output.i0_ua * 1e-6;
    let slice = tables.slice("sg13_lv_nmos", &corner, output.replica_finger_width, output.replica_l)?;
    let replica = device(output.replica_finger_width, output.replica_l, fingers(i0, slice.at(output.vff, output.vff, 0.0)?.id, 1));
    check_device("replica", &replica)?;
    let slice = tables.slice("sg13_lv_pmos", &corner, output.source_finger_width, output.source_l)?;
    let vsd = VDD - output.vff;
    let vsg = slice.vgs_for_gm_id(output.source_gm_id, vsd, 0.0)?;
    let ng = fingers(i0, slice.at(vsg, vsd, 0.0)?.id, output.bias_ratio);
    let source = device(output.source_finger_width, output.source_l, ng);
    let source_bias = device(output.source_finger_width, output.source_l, ng / output.bias_ratio);
    check_device("source", &source)?;

    let _ = unit;
    Ok(CmAdjustSizes {
        pair: pair_device,
        rs: resistor,
        mirror: mirror_device,
        replica,
        source,
        source_bias,
        reference_units: targets.reference.units,
        source_level: targets.input.source_level,
        replica_ua: (replica_ua * 1e4).round() / 1e4,
        vff: output.vff,
        i0_ua: output.i0_ua,
        ibout_ua: output.i0_ua / output.bias_ratio as f64,
        ibdac_ua: targets.reference.units as f64 * dac.unit.current_ua,
        rs_ohm: (rs_ohm * 10.0).round() / 10.0,
    })
}

/// The diodes that the bias outputs run from: IBDAC into the reference
/// units of the DAC (each a unit source as a diode) and IBOUT into the bias
/// device of the I0 source
pub fn bias_load(sizes: &CmAdjustSizes, unit: &DacUnitSizes) -> crate::bias::OutputLoad {
    let ng = sizes.reference_units * unit.source.ng;
    let finger = unit.source.w / unit.source.ng as f64;
    crate::bias::OutputLoad { dac: device(finger, unit.source.l, ng), vff: sizes.source_bias.clone() }
}

/// Gate level of the input CM replica: M1's size as a diode with its source
/// and bulk at `source_level`.
fn replica_gate(slice: &Slice, pair: &Device, current: f64, source_level: f64) -> Result<f64, Error> {
    let mut vsg: f64 = 0.5;
    for _ in 0..30 {
        vsg = slice.vgs_for_id(current / pair.ng as f64, vsg.max(slice.table.vds[0]), 0.0)?;
    }
    Ok(source_level - vsg)
}

/// Operating point of M1 (all fingers) at half tail `current`: its gate at
/// the input CM, its bulk on the tail, its drain at `drain` volts.
fn pair_point(slice: &Slice, pair: &Device, current: f64, rs: f64, input_cm: f64, drain: f64) -> Result<PairPoint, Error> {
    let ng = pair.ng as f64;
    let vsb = (current * rs).min(1.2);
    let mut vsg = 0.5;
    for _ in 0..30 {
        let vsd = (input_cm + vsg - drain).max(slice.table.vds[0]);
        vsg = slice.vgs_for_id(current / ng, vsd, vsb)?;
    }
    let vsd = (input_cm + vsg - drain).max(slice.table.vds[0]);
    let point = slice.at(vsg, vsd, vsb)?;
    Ok(PairPoint { vsg, vsd, vsb, gm: point.gm * ng, gmb: point.gmb * ng, gds: point.gds * ng })
}

#[derive(Clone, Copy, Debug)]
struct PairPoint {
    vsg: f64,
    vsd: f64,
    vsb: f64,
    gm: f64,
    gmb: f64,
    gds: f64,
}

// ---------------------------------------------------------------------------
// Prediction
// ---------------------------------------------------------------------------

/// The stage at one code and corner.
#[derive(Clone, Debug)]
pub struct CodePoint {
    pub code: u32,
    pub gm1: f64,
    pub gmb1: f64,
    pub gds1: f64,
    pub unit_current: f64,
    pub tail: f64,
    pub tail_node: f64,
    pub vsg: f64,
    pub vsd: f64,
    pub vsb: f64,
    pub gm2: f64,
    pub x: f64,
    pub gm: f64,
    pub stack: f64,
    /// VSD of M2, whose drain is VFF, above its VDsat
    pub m2_margin: f64,
}

#[derive(Clone, Debug)]
pub struct CornerPrediction {
    pub corner: Corner,
    pub rs: f64,
    pub input_cm: f64,
    pub codes: Vec<CodePoint>,
}

impl CornerPrediction {
    pub fn ratio(&self) -> f64 {
        self.codes[CODES as usize - 1].gm / self.codes[0].gm
    }
}

/// Gm = Gm2 / (1 + Gm2 Rs) for every code, with Gm2 = gm / (1 + (gmb + gds) Rs)
/// of M1 at half the tail, which makes the formula exact for a source
/// degenerated device whose bulk sits on the tail node.
pub fn predict(sizes: &CmAdjustSizes, dac: &DacTargets, unit: &DacUnitSizes, tables: &Tables, corner: &Corner) -> Result<CornerPrediction, Error> {
    let rs = tables.resistance(corner, sizes.rs.w, sizes.rs.l)?;
    let unit_wf = unit.source.w / unit.source.ng as f64;
    let source = tables.slice("sg13_lv_pmos", corner, unit_wf, unit.source.l)?;
    let switch = tables.slice("sg13_lv_pmos", corner, unit.switch.w / unit.switch.ng as f64, unit.switch.l)?;
    let pair = tables.slice("sg13_lv_pmos", corner, sizes.pair.w / sizes.pair.ng as f64, sizes.pair.l)?;
    let mirror = tables.slice("sg13_lv_nmos", corner, sizes.mirror.w / sizes.mirror.ng as f64, sizes.mirror.l)?;
    let input_cm = replica_gate(&pair, &sizes.pair, sizes.replica_ua * 1e-6, sizes.source_level)?;

    // reference diode of the DAC, switch on
    let reference_current = sizes.ibdac_ua * 1e-6 / sizes.reference_units as f64 / unit.source.ng as f64;
    let mut vb: f64 = 0.6;
    for _ in 0..20 {
        vb = source.vgs_for_id(reference_current, vb.max(source.table.vds[0]), 0.0)?;
    }

    let mut codes = Vec::new();
    for code in 0..CODES {
        let units = dac.array.always_on as f64 + code as f64;
        let mut tail_node: f64 = 0.8;
        let mut unit_current = reference_current * unit.source.ng as f64;
        let mut state = None;
        for _ in 0..30 {
            let on = switch.at(tail_node.min(1.2), switch.table.vds[0], VDD - tail_node)?;
            let drop = unit_current / unit.switch.ng as f64 * switch.table.vds[0] / on.id;
            let vsd_unit = (VDD - tail_node - drop).max(source.table.vds[0]);
            unit_current = source.at(vb, vsd_unit, 0.0)?.id * unit.source.ng as f64;
            let half = 0.5 * units * unit_current;
            let drain = mirror_vgs(&mirror, &sizes.mirror, half)?;
            let point = pair_point(&pair, &sizes.pair, half, rs, input_cm, drain)?;
            tail_node = input_cm + point.vsg + half * rs;
            state = Some((point, drop));
        }
        let (point, drop) = state.unwrap();
        let half = 0.5 * units * unit_current;
        let gm2 = point.gm / (1.0 + (point.gmb + point.gds) * rs);
        let x = gm2 * rs;
        let vdsat = source.at(vb, (VDD - tail_node - drop).max(source.table.vds[0]), 0.0)?.vdss;
        let m2_vsd = input_cm + point.vsg - sizes.vff;
        let m2_vdsat = pair.at(point.vsg, m2_vsd.clamp(pair.table.vds[0], 1.2), point.vsb)?.vdss;
        codes.push(CodePoint {
            code,
            gm1: point.gm,
            gmb1: point.gmb,
            gds1: point.gds,
            unit_current,
            tail: 2.0 * half,
            tail_node,
            vsg: point.vsg,
            vsd: point.vsd,
            vsb: point.vsb,
            gm2,
            x,
            gm: gm2 / (1.0 + x),
            stack: tail_node + vdsat + drop,
            m2_margin: m2_vsd - m2_vdsat,
        });
    }
    Ok(CornerPrediction { corner: corner.clone(), rs, input_cm, codes })
}

/// The checks of the stage at one corner: the code-63 stack (input CM, VSG
/// of M1, the Rs drop and VDsat of the DAC unit with its switch drop) within
/// the supply, the Gm ratio and x at code 63 within their limits.
pub fn judge(prediction: &CornerPrediction, limits: &Limits, compliance: f64) -> Result<(), Error> {
    let top = &prediction.codes[CODES as usize - 1];
    let name = &prediction.corner.name;
    if top.tail_node > compliance {
        return Err(format!("cm_adjust at {}: the tail sits at {:.3} V at code 63, above the DAC's compliance of {} V", name, top.tail_node, compliance).into());
    }
    if top.stack > VDD {
        return Err(format!("cm_adjust at {}: the code-63 stack needs {:.3} V, more than {} V", name, top.stack, VDD).into());
    }
    if prediction.ratio() < limits.ratio_min {
        return Err(format!("cm_adjust at {}: Gm(63) / Gm(0) is {:.3}, below {}", name, prediction.ratio(), limits.ratio_min).into());
    }
    if top.x < limits.x_min || top.x > limits.x_max {
        return Err(format!("cm_adjust at {}: x = Gm2 Rs at code 63 is {:.3}, outside {} to {}", name, top.x, limits.x_min, limits.x_max).into());
    }
    let worst = prediction.codes.iter().fold(&prediction.codes[0], |w, c| if c.m2_margin < w.m2_margin { c } else { w });
    if worst.m2_margin < limits.saturation_margin_min {
        return Err(format!(
            "cm_adjust at {}: M2 is {:.0} mV above VDsat at code {}, less than {:.0} mV",
            name, 1e3 * worst.m2_margin, worst.code, 1e3 * limits.saturation_margin_min
        )
        .into());
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Reports
// ---------------------------------------------------------------------------

pub fn report(sizes: &CmAdjustSizes, predictions: &[CornerPrediction]) -> String {
    let mut text = String::from("cm_adjust sizes at tt 27 C\n");
    for (name, d) in [("pair M1, M2", &sizes.pair), ("mirror M3, M4", &sizes.mirror), ("replica", &sizes.replica), ("I0 source", &sizes.source), ("I0 bias diode", &sizes.source_bias)] {
        text.push_str(&format!("  {:<15} w={}u l={}u ng={}\n", name, d.w, d.l, d.ng));
    }
    text.push_str(&format!("  Rs              rppd w={}u l={}u, {:.1} Ohm\n", sizes.rs.w, sizes.rs.l, sizes.rs_ohm));
    text.push_str(&format!(
        "  input CM from a replica of M1 at {} uA, source at {} V; VFF {} V, I0 {} uA, IBOUT {} uA, IBDAC {} uA ({} reference units)\n",
        sizes.replica_ua, sizes.source_level, sizes.vff, sizes.i0_ua, sizes.ibout_ua, sizes.ibdac_ua, sizes.reference_units
    ));

    text.push_str("\ncm_adjust per corner at code 63\n  corner   in CM V  Rs Ohm  tail uA  VT V    VSG V   stack V  x      Gm(0) uS  Gm(63) uS  ratio  M2 margin mV (worst code)\n");
    for p in predictions {
        let (low, top) = (&p.codes[0], &p.codes[CODES as usize - 1]);
        let worst = p.codes.iter().fold(&p.codes[0], |w, c| if c.m2_margin < w.m2_margin { c } else { w });
        text.push_str(&format!(
            "  {:<8} {:<8.3} {:<7.0} {:<8.2} {:<7.3} {:<7.3} {:<8.3} {:<6.3} {:<9.2} {:<10.2} {:<6.3} {:.0} ({})\n",
            p.corner.name, p.input_cm, p.rs, 1e6 * top.tail, top.tail_node, top.vsg, top.stack, top.x, 1e6 * low.gm, 1e6 * top.gm, p.ratio(),
            1e3 * worst.m2_margin, worst.code
        ));
    }
    text.push_str("\nM1 at code 0 (all fingers), for a hand calculation of Gm\n  corner   in CM V  half tail uA  VSG V   VSD V   VSB V   gm uS    gmb uS   gds uS   Rs Ohm  Gm uS\n");
    for p in predictions {
        let c = &p.codes[0];
        text.push_str(&format!(
            "  {:<8} {:<8.4} {:<13.4} {:<7.4} {:<7.4} {:<7.4} {:<8.3} {:<8.3} {:<8.4} {:<7.1} {:.3}\n",
            p.corner.name, p.input_cm, 0.5e6 * c.tail, c.vsg, c.vsd, c.vsb, 1e6 * c.gm1, 1e6 * c.gmb1, 1e6 * c.gds1, p.rs, 1e6 * c.gm
        ));
    }
    text.push_str("\nx = Gm2 Rs for every code\n  code ");
    for p in predictions {
        text.push_str(&format!(" {:>8}", p.corner.name));
    }
    text.push('\n');
    for code in 0..CODES as usize {
        text.push_str(&format!("  {:<4} ", code));
        for p in predictions {
            text.push_str(&format!(" {:>8.3}", p.codes[code].x));
        }
        text.push('\n');
    }
    text
}

/// predictions.csv: Gm and x of every code, and the per-corner quantities.
pub fn predictions_csv(sizes: &CmAdjustSizes, predictions: &[CornerPrediction], generator: &str) -> String {
    let mut text = format!("# predictions.csv  {}\ncorner,quantity,code,value\n", generator);
    for p in predictions {
        let name = &p.corner.name;
        text.push_str(&format!("{},rs,,{:.6e}\n{},ibdac,,{:.6e}\n{},ibout,,{:.6e}\n", name, p.rs, name, sizes.ibdac_ua * 1e-6, name, sizes.ibout_ua * 1e-6));
        text.push_str(&format!("{},vincm,,{:.6e}\n{},vff,,{}\n", name, p.input_cm, name, sizes.vff));
        for c in &p.codes {
            text.push_str(&format!("{},gm,{},{:.6e}\n{},x,{},{:.6e}\n{},tail,{},{:.6e}\n", name, c.code, c.gm, name, c.code, c.x, name, c.code, c.tail));
        }
    }
    text
}

pub fn bias_deck(sizes: &CmAdjustSizes, generator: &str) -> String {
    format!(
        "* cm_adjust_bias.sp  {}\n.param ibdac={:.4e} ibout={:.4e} vff={} vsource={} ireplica={:.4e}\n.param wpair={}u lpair={}u ngpair={}\n",
        generator,
        sizes.ibdac_ua * 1e-6,
        sizes.ibout_ua * 1e-6,
        sizes.vff,
        sizes.source_level,
        sizes.replica_ua * 1e-6,
        sizes.pair.w,
        sizes.pair.l,
        sizes.pair.ng
    )
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn prediction(stack: f64, low_gm: f64, top_gm: f64, x: f64) -> CornerPrediction {
        let point = |code, gm| CodePoint { code, gm1: gm, gmb1: 0.0, gds1: 0.0, unit_current: 0.7e-6, tail: 1e-5, tail_node: 0.8, vsg: 0.5, vsd: 0.4, vsb: 0.05, gm2: gm, x, gm, stack, m2_margin: 0.1 };
        let mut codes: Vec<CodePoint> = (0..CODES).map(|c| point(c, low_gm)).collect();
        codes[CODES as usize - 1] = point(CODES - 1, top_gm);
        CornerPrediction { corner: Corner { name: "ss_cold".into(), process: "ss".into(), temp: -40.0, res: "wcs".into(), cap: "wcs".into() }, rs: 3000.0, input_cm: 0.3, codes }
    }

    fn judge_default(p: &CornerPrediction, limits: &Limits) -> Result<(), Error> {
        judge(p, limits, 0.95)
    }

    #[test]
    fn a_tail_just_above_the_compliance_fails() {
        let mut p = prediction(1.0, 1.0, 3.0, 1.0);
        p.codes[63].tail_node = 0.949;
        assert!(judge(&p, &limits(), 0.95).is_ok());
        p.codes[63].tail_node = 0.951;
        assert!(judge(&p, &limits(), 0.95).unwrap_err().0.contains("above the DAC's compliance"));
    }

    fn limits() -> Limits {
        Limits { ratio_min: 2.5, x_min: 0.5, x_max: 1.5, saturation_margin_min: 0.05 }
    }

    #[test]
    fn an_m2_margin_just_below_its_limit_fails_and_names_the_code() {
        let mut p = prediction(1.0, 1.0, 3.0, 1.0);
        p.codes[7].m2_margin = 0.051;
        assert!(judge_default(&p, &limits()).is_ok());
        p.codes[7].m2_margin = 0.049;
        p.codes[9].m2_margin = 0.030;
        assert!(judge_default(&p, &limits()).unwrap_err().0.contains("30 mV above VDsat at code 9"));
        p.codes[9].m2_margin = 0.049;
        p.codes[7].m2_margin = 0.030;
        assert!(judge_default(&p, &limits()).unwrap_err().0.contains("at code 7"));
    }

    #[test]
    fn a_stack_just_past_the_supply_fails_and_names_the_corner() {
        assert!(judge_default(&prediction(1.199, 1.0, 3.0, 1.0), &limits()).is_ok());
        let error = judge_default(&prediction(1.201, 1.0, 3.0, 1.0), &limits()).unwrap_err();
        assert!(error.0.contains("cm_adjust at ss_cold: the code-63 stack needs 1.201 V"), "{}", error);
    }

    #[test]
    fn ratio_and_x_just_past_their_limits_fail() {
        assert!(judge_default(&prediction(1.0, 1.0, 2.51, 1.0), &limits()).is_ok());
        assert!(judge_default(&prediction(1.0, 1.0, 2.49, 1.0), &limits()).unwrap_err().0.contains("Gm(63) / Gm(0) is 2.490"));
        assert!(judge_default(&prediction(1.0, 1.0, 3.0, 0.49), &limits()).unwrap_err().0.contains("outside 0.5 to 1.5"));
        assert!(judge_default(&prediction(1.0, 1.0, 3.0, 1.51), &limits()).is_err());
        assert!(judge_default(&prediction(1.0, 1.0, 3.0, 1.49), &limits()).is_ok());
    }

    #[test]
    fn the_design_targets_read_and_a_garbled_copy_fails() {
        let path = Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/../design/cm_adjust.toml"));
        assert!(read_targets(path).is_ok());
        let garbled = std::env::temp_dir().join(format!("horim_cm_adjust_{}.toml", std::process::id()));
        std::fs::write(&garbled, std::fs::read_to_string(path).unwrap().replace("units = 4", "units = 0")).unwrap();
        assert!(read_targets(&garbled).is_err());
        assert!(read_targets(Path::new("no/such/cm_adjust.toml")).is_err());
    }
}
