// ============================================================================
// bias.rs  Constant-gm bias: sizing, currents per corner, netlist
// ============================================================================

use std::path::Path;

use serde::{Deserialize, Serialize};

use crate::cm_adjust::Tables;
use crate::device::{check_device, nominal, Corner, Device, VDD};
use crate::netlist::mos;
use crate::Error;

const NMOS: &str = "sg13_lv_nmos";
const PMOS: &str = "sg13_lv_pmos";

// error_amp's IBIAS level, the drain of the IBEA mirror
const EA_DIODE: f64 = 0.3;
// detect's sink diode XMB0 at its current
const DETECT_DIODE: f64 = 0.45;

pub const PORTS: [&str; 7] = ["VDD", "VSS", "EN", "IBEA", "IBDET", "IBDAC", "IBOUT"];

// ---------------------------------------------------------------------------
// Targets
// ---------------------------------------------------------------------------

#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Unit {
    pub finger_width: f64,
    pub l: f64,
    pub fingers: u32,
}

impl Unit {
    pub fn device(&self, fingers: u32) -> Device {
        Device { w: ((fingers as f64 * self.finger_width) * 100.0).round() / 100.0, l: self.l, ng: fingers }
    }
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CoreTargets {
    pub current_ua: f64,
    pub ratio: u32,
    pub nmos: Unit,
    pub pmos: Unit,
    pub rb_width: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct OutputTargets {
    pub error_amp_ua: f64,
    pub detect_ua: f64,
    pub dac_ua: f64,
    pub vff_ua: f64,
}

#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Gate {
    pub n: Device,
    pub p: Device,
}

#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Startup {
    pub pullup: Device,
    pub sense: Device,
    pub kick: Device,
    pub switch: Device,
    pub inverter: Gate,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Limits {
    pub saturation_margin_min: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Targets {
    pub core: CoreTargets,
    pub outputs: OutputTargets,
    pub startup: Startup,
    pub limits: Limits,
}

pub fn read_targets(path: &Path) -> Result<Targets, Error> {
    let targets: Targets = crate::read_toml(path)?;
    let core = &targets.core;
    if core.current_ua <= 0.0 || core.ratio < 2 || core.nmos.fingers == 0 || core.pmos.fingers == 0 {
        return Err(format!("{}: the bias needs a positive current, a ratio of 2 or more and one finger or more", path.display()).into());
    }
    Ok(targets)
}

// ---------------------------------------------------------------------------
// Loads of the NMOS outputs
// ---------------------------------------------------------------------------

/// The PMOS diodes in cm_adjust that IBDAC and IBOUT run from: the DAC
/// reference units and the bias device of the I0 source. Each output's
/// drain sits one VSG of its diode below VDD, far above MN1's VDS, so the
/// outputs are sized and read at that drain rather than by finger ratio.
#[derive(Clone, Debug)]
pub struct OutputLoad {
    pub dac: Device,
    pub vff: Device,
}

/// VSG of a PMOS diode at `current`
fn pmos_diode_vsg(tables: &Tables, corner: &Corner, diode: &Device, current: f64) -> Result<f64, Error> {
    let slice = tables.slice(PMOS, corner, diode.w / diode.ng as f64, diode.l)?;
    diode_vgs(&slice, diode.ng, current, 0.0)
}

/// Fingers of an NMOS output for `target` at `per_finger`, at least one
fn output_fingers(target: f64, per_finger: f64) -> Result<u32, Error> {
    if !(target > 0.0 && per_finger > 0.0) {
        return Err(format!("bias: an output of {:.3e} A at {:.3e} A a finger has no finger count", target, per_finger).into());
    }
    Ok(((target / per_finger).round() as u32).max(1))
}

/// Current of an NMOS output of `fingers` at MN1's VGS into `diode`, with
/// its drain one VSG of the diode below VDD, and that drain
fn output_at_drain(tables: &Tables, corner: &Corner, nmos: &crate::table::Slice, vgs1: f64, fingers: u32, diode: &Device) -> Result<(f64, f64), Error> {
    let mut drain = 0.6;
    let mut current = 0.0;
    for _ in 0..20 {
        current = nmos.at(vgs1, drain, 0.0)?.id * fingers as f64;
        drain = VDD - pmos_diode_vsg(tables, corner, diode, current)?;
    }
    if !(current > 0.0 && drain > 0.0 && drain < VDD) {
        return Err(format!("bias at {}: an NMOS output of {} fingers has no operating point into its diode ({:.3e} A, drain {:.3} V)", corner.name, fingers, current, drain).into());
    }
    Ok((current, drain))
}

// ---------------------------------------------------------------------------
// Sizes
// ---------------------------------------------------------------------------

#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct BiasSizes {
    pub mn1: Device,
    pub mn2: Device,
    pub mp: Device,
    pub rb: crate::cm_adjust::Resistor,
    pub rb_ohm: f64,
    pub current_ua: f64,
    pub error_amp: Device,
    pub detect: Device,
    pub dac: Device,
    pub vff: Device,
    pub startup: Startup,
}

/// VGS of a diode-connected device of `fingers` at `current`
fn diode_vgs(slice: &crate::table::Slice, fingers: u32, current: f64, vsb: f64) -> Result<f64, Error> {
    let mut vgs: f64 = 0.4;
    for _ in 0..30 {
        vgs = slice.vgs_for_id(current / fingers as f64, vgs.max(slice.table.vds[0]), vsb)?;
    }
    Ok(vgs)
}

/// The core at one unit current: MN1 and MP as diodes, MN2 with its drain
/// one PMOS diode below VDD and its bulk on VSS.
struct CorePoint {
    vgs1: f64,
    vsg: f64,
    vgs2: f64,
    vds2: f64,
    source: f64,
}

fn core_point(tables: &Tables, corner: &Corner, targets: &CoreTargets, current: f64, rb: f64) -> Result<CorePoint, Error> {
    let nmos = tables.slice(NMOS, corner, targets.nmos.finger_width, targets.nmos.l)?;
    let pmos = tables.slice(PMOS, corner, targets.pmos.finger_width, targets.pmos.l)?;
    let vgs1 = diode_vgs(&nmos, targets.nmos.fingers, current, 0.0)?;
    let vsg = diode_vgs(&pmos, targets.pmos.fingers, current, 0.0)?;
    let source = current * rb;
    let vds2 = (VDD - vsg - source).max(nmos.table.vds[0]);
    let vgs2 = nmos.vgs_for_id(current / (targets.ratio * targets.nmos.fingers) as f64, vds2, source)?;
    Ok(CorePoint { vgs1, vsg, vgs2, vds2, source })
}

/// The core's loop: VGS1 - VGS2 - I RB, zero at the operating point
fn loop_error(tables: &Tables, corner: &Corner, targets: &CoreTargets, current: f64, rb: f64) -> Result<f64, Error> {
    let point = core_point(tables, corner, targets, current, rb)?;
    Ok(point.vgs1 - point.vgs2 - point.source)
}

/// RB for the unit current at tt 27 C, and its rppd length; the NMOS
/// outputs carry their currents at the drains that `load` sets
pub fn size(targets: &Targets, tables: &Tables, load: &OutputLoad) -> Result<BiasSizes, Error> {
    let corner = nominal();
    let core = &targets.core;
    let current = core.current_ua * 1e-6;

    let mut rb = 20e3;
    for _ in 0..40 {
        let error = loop_error(tables, &corner, core, current, rb)?;
        rb += error / current;
    }
    let heads = tables.resistance(&corner, core.rb_width, 0.0)?;
    let sheet = tables.resistance(&corner, core.rb_width, 1.0)? - heads;
    let length = ((rb - heads) / sheet * 100.0).round() / 100.0;
    if length < 2.0 * core.rb_width {
        return Err(format!("bias: RB of {:.0} Ohm needs a body of {:.2} um, shorter than two squares", rb, length).into());
    }
    let resistor = crate::cm_adjust::Resistor { w: core.rb_width, l: length };
    let rb_ohm = tables.resistance(&corner, resistor.w, resistor.l)?;

    let point = core_point(tables, &corner, core, current, rb)?;
    let nmos = tables.slice(NMOS, &corner, core.nmos.finger_width, core.nmos.l)?;
    let share = |ua: f64, diode: &Device| -> Result<u32, Error> {
        let drain = VDD - pmos_diode_vsg(tables, &corner, diode, ua * 1e-6)?;
        output_fingers(ua * 1e-6, nmos.at(point.vgs1, drain, 0.0)?.id)
    };
    let copy = |ua: f64| ((ua / core.current_ua * core.pmos.fingers as f64).round() as u32).max(1);
    let sizes = BiasSizes {
        mn1: core.nmos.device(core.nmos.fingers),
        mn2: core.nmos.device(core.ratio * core.nmos.fingers),
        mp: core.pmos.device(core.pmos.fingers),
        rb: resistor,
        rb_ohm: (rb_ohm * 10.0).round() / 10.0,
        current_ua: core.current_ua,
        error_amp: core.pmos.device(copy(targets.outputs.error_amp_ua)),
        detect: core.pmos.device(copy(targets.outputs.detect_ua)),
        dac: core.nmos.device(share(targets.outputs.dac_ua, &load.dac)?),
        vff: core.nmos.device(share(targets.outputs.vff_ua, &load.vff)?),
        startup: targets.startup.clone(),
    };
    for (name, device) in [("MN1", &sizes.mn1), ("MN2", &sizes.mn2), ("MP", &sizes.mp), ("IBEA mirror", &sizes.error_amp), ("IBDET mirror", &sizes.detect), ("IBDAC mirror", &sizes.dac), ("IBOUT mirror", &sizes.vff)] {
        check_device(name, device).map_err(|e| Error::from(format!("bias: {}", e)))?;
    }
    Ok(sizes)
}

// ---------------------------------------------------------------------------
// Corners
// ---------------------------------------------------------------------------

#[derive(Clone, Debug)]
pub struct CornerBias {
    pub corner: Corner,
    pub rb: f64,
    pub current: f64,
    /// current into error_amp's IBIAS, the unit scaled by the mirror
    pub error_amp_current: f64,
    /// current into detect's IBIAS, read at its diode the same way
    pub detect_current: f64,
    /// IBDAC and IBOUT, each read at its drain in cm_adjust, and those drains
    pub dac_current: f64,
    pub vff_current: f64,
    pub dac_drain: f64,
    pub vff_drain: f64,
    pub vgs1: f64,
    pub vsg: f64,
    /// MN2's VDS above its VDsat
    pub mn2_margin: f64,
}

/// The unit current at one corner: the root of the loop equation with that
/// corner's tables and RB, and the outputs at their drains.
pub fn at_corner(sizes: &BiasSizes, targets: &Targets, tables: &Tables, corner: &Corner, load: &OutputLoad) -> Result<CornerBias, Error> {
    let core = &targets.core;
    let rb = tables.resistance(corner, sizes.rb.w, sizes.rb.l)?;
    let (mut low, mut high) = (0.9e-6, (0.6 / rb).min(40e-6));
    if loop_error(tables, corner, core, low, rb)? <= 0.0 || loop_error(tables, corner, core, high, rb)? >= 0.0 {
        return Err(format!("bias at {}: the core loop has no root between {:.2} uA and {:.0} uA", corner.name, 1e6 * low, 1e6 * high).into());
    }
    for _ in 0..50 {
        let middle = 0.5 * (low + high);
        if loop_error(tables, corner, core, middle, rb)? > 0.0 {
            low = middle;
        } else {
            high = middle;
        }
    }
    let current = 0.5 * (low + high);
    let point = core_point(tables, corner, core, current, rb)?;
    let nmos = tables.slice(NMOS, corner, core.nmos.finger_width, core.nmos.l)?;
    let (vgs1, vsg) = (point.vgs1, point.vsg);
    let (vds2, source) = (point.vds2, point.source);
    let vdsat = nmos.at(point.vgs2, vds2, source)?.vdss;
    // IBEA runs into error_amp's NMOS diode, about 0.3 V, far from MP's own
    // VSD, so it is read at that drain rather than taken as a finger ratio
    let pmos = tables.slice(PMOS, corner, core.pmos.finger_width, core.pmos.l)?;
    let error_amp_current = pmos.at(vsg, VDD - EA_DIODE, 0.0)?.id * sizes.error_amp.ng as f64;
    let detect_current = pmos.at(vsg, VDD - DETECT_DIODE, 0.0)?.id * sizes.detect.ng as f64;
    let (dac_current, dac_drain) = output_at_drain(tables, corner, &nmos, vgs1, sizes.dac.ng, &load.dac)?;
    let (vff_current, vff_drain) = output_at_drain(tables, corner, &nmos, vgs1, sizes.vff.ng, &load.vff)?;
    Ok(CornerBias {
        corner: corner.clone(),
        rb,
        current,
        error_amp_current,
        detect_current,
        dac_current,
        vff_current,
        dac_drain,
        vff_drain,
        vgs1,
        vsg,
        mn2_margin: vds2 - vdsat,
    })
}

pub fn judge(bias: &CornerBias, limits: &Limits) -> Result<(), Error> {
    if bias.mn2_margin < limits.saturation_margin_min {
        return Err(format!(
            "bias at {}: MN2 is {:.0} mV above VDsat, less than {:.0} mV",
            bias.corner.name,
            1e3 * bias.mn2_margin,
            1e3 * limits.saturation_margin_min
        )
        .into());
    }
    Ok(())
}

pub fn report(sizes: &BiasSizes, corners: &[CornerBias]) -> String {
    let mut text = String::from("bias sizes at tt 27 C\n");
    for (name, d) in [("MN1 diode", &sizes.mn1), ("MN2", &sizes.mn2), ("MP units", &sizes.mp), ("IBEA mirror", &sizes.error_amp), ("IBDET mirror", &sizes.detect), ("IBDAC mirror", &sizes.dac), ("IBOUT mirror", &sizes.vff)] {
        text.push_str(&format!("  {:<15} w={}u l={}u ng={}\n", name, d.w, d.l, d.ng));
    }
    text.push_str(&format!("  RB              rppd w={}u l={}u, {:.1} Ohm\n", sizes.rb.w, sizes.rb.l, sizes.rb_ohm));
    text.push_str("\nbias per corner (outputs read at their drains: IBEA 0.3 V, IBDET 0.45 V, IBDAC and IBOUT one VSG of their diodes in cm_adjust below VDD)\n");
    text.push_str("  corner   RB Ohm   unit uA  factor  VGS1 V  VSG V   MN2 margin mV  IBEA uA  IBDET uA  IBDAC uA (drain V)  IBOUT uA (drain V)\n");
    let tt = corners.iter().find(|c| c.corner.name == "tt").map_or(sizes.current_ua * 1e-6, |c| c.current);
    for c in corners {
        text.push_str(&format!(
            "  {:<8} {:<8.0} {:<8.3} {:<7.3} {:<7.3} {:<7.3} {:<14.0} {:<8.2} {:<9.2} {:<5.2} ({:.3})       {:<5.2} ({:.3})\n",
            c.corner.name,
            c.rb,
            1e6 * c.current,
            c.current / tt,
            c.vgs1,
            c.vsg,
            1e3 * c.mn2_margin,
            1e6 * c.error_amp_current,
            1e6 * c.detect_current,
            1e6 * c.dac_current,
            c.dac_drain,
            1e6 * c.vff_current,
            c.vff_drain
        ));
    }
    text
}

// ---------------------------------------------------------------------------
// Netlist
// ---------------------------------------------------------------------------

pub fn netlist(sizes: &BiasSizes) -> String {
    let n = |name: &str, d: &str, g: &str, s: &str, device: &Device| mos(NMOS, name, [d, g, s, "VSS"], device, None);
    let p = |name: &str, d: &str, g: &str, s: &str, device: &Device| mos(PMOS, name, [d, g, s, "VDD"], device, None);
    let startup = &sizes.startup;

    let mut text = String::from("* bias.spice  written by `horim netlist` from build/horim/sizes.json; do not edit\n\n");
    text.push_str(&format!(".subckt bias {}\n", PORTS.join(" ")));
    text.push_str("* enable inverter\n");
    text += &n("XMENN", "ENB", "EN", "VSS", &startup.inverter.n);
    text += &p("XMENP", "ENB", "EN", "VDD", &startup.inverter.p);

    text.push_str("* core\n");
    text += &n("XMN1", "NB", "NB", "VSS", &sizes.mn1);
    text += &n("XMN2", "NX", "NB", "NR", &sizes.mn2);
    text.push_str(&format!("XRB NR VSS VSS rppd w={}u l={}u b=0\n", sizes.rb.w, sizes.rb.l));
    text += &p("XMP1", "NX", "NX", "VDD", &sizes.mp);
    text += &p("XMP2", "NB", "NX", "VDD", &sizes.mp);

    // SU is held high while EN is low, so that the kick starts with EN and
    // does not wait for the weak pull-up; the kick's own switch keeps it
    // off NX until then.
    text.push_str("* start-up\n");
    text += &p("XMSU1", "SU", "VSS", "VDD", &startup.pullup);
    text += &n("XMSU2", "SU", "NB", "VSS", &startup.sense);
    text += &n("XMSU3", "NX", "SU", "SK", &startup.kick);
    text += &n("XMSU4", "SK", "EN", "VSS", &startup.switch);

    text.push_str("* power-down: gates to their rails, start-up armed\n");
    text += &p("XMPD1", "NX", "EN", "VDD", &startup.switch);
    text += &n("XMPD2", "NB", "ENB", "VSS", &startup.switch);
    text += &p("XMPD3", "SU", "EN", "VDD", &startup.switch);

    text.push_str("* outputs\n");
    text += &p("XMO1", "IBEA", "NX", "VDD", &sizes.error_amp);
    text += &p("XMO2", "IBDET", "NX", "VDD", &sizes.detect);
    text += &n("XMO3", "IBDAC", "NB", "VSS", &sizes.dac);
    text += &n("XMO4", "IBOUT", "NB", "VSS", &sizes.vff);
    text.push_str(".ends bias\n");
    text
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn bias(margin: f64) -> CornerBias {
        CornerBias {
            corner: nominal(),
            rb: 30e3,
            current: 2e-6,
            error_amp_current: 2e-6,
            detect_current: 2e-6,
            dac_current: 2.8e-6,
            vff_current: 2.5e-6,
            dac_drain: 0.7,
            vff_drain: 0.6,
            vgs1: 0.4,
            vsg: 0.5,
            mn2_margin: margin,
        }
    }

    #[test]
    fn an_mn2_margin_just_below_its_limit_fails() {
        let limits = Limits { saturation_margin_min: 0.05 };
        assert!(judge(&bias(0.051), &limits).is_ok());
        assert!(judge(&bias(0.049), &limits).unwrap_err().0.contains("MN2 is 49 mV above VDsat"));
    }

    #[test]
    fn the_design_targets_read_and_a_garbled_copy_fails() {
        let path = Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/../design/bias.toml"));
        assert!(read_targets(path).is_ok());
        let garbled = std::env::temp_dir().join(format!("horim_bias_{}.toml", std::process::id()));
        let text = std::fs::read_to_string(path).unwrap();
        std::fs::write(&garbled, text.replace("ratio      = 4", "ratio      = 1")).unwrap();
        assert!(read_targets(&garbled).is_err());
        std::fs::write(&garbled, text.replace("[outputs]", "[outputs]\nspare = 1")).unwrap();
        assert!(read_targets(&garbled).is_err());
        assert!(read_targets(Path::new("no/such/bias.toml")).is_err());
    }

    #[test]
    fn an_output_takes_the_nearest_finger_count_at_its_drain() {
        // 2.8 uA at 0.55 uA a finger is 5.09 fingers, at 0.62 uA 4.52
        assert_eq!(output_fingers(2.8e-6, 0.55e-6).unwrap(), 5);
        assert_eq!(output_fingers(2.8e-6, 0.62e-6).unwrap(), 5);
        assert_eq!(output_fingers(2.8e-6, 0.623e-6).unwrap(), 4);
        assert_eq!(output_fingers(0.1e-6, 0.55e-6).unwrap(), 1);
        assert!(output_fingers(2.8e-6, 0.0).is_err());
        assert!(output_fingers(2.8e-6, f64::NAN).is_err());
        assert!(output_fingers(-1e-6, 0.5e-6).is_err());
    }

    #[test]
    fn the_netlist_carries_the_sized_outputs() {
        let unit = Unit { finger_width: 0.5, l: 1.0, fingers: 10 };
        let gate = Gate { n: unit.device(1), p: unit.device(2) };
        let sizes = BiasSizes {
            mn1: unit.device(10),
            mn2: unit.device(40),
            mp: unit.device(2),
            rb: crate::cm_adjust::Resistor { w: 1.0, l: 100.0 },
            rb_ohm: 26e3,
            current_ua: 2.0,
            error_amp: unit.device(1),
            detect: unit.device(2),
            dac: unit.device(14),
            vff: unit.device(13),
            startup: Startup { pullup: unit.device(1), sense: unit.device(1), kick: unit.device(1), switch: unit.device(1), inverter: gate },
        };
        let text = netlist(&sizes);
        assert!(text.contains("XMO3 IBDAC NB VSS VSS sg13_lv_nmos w=7u l=1u ng=14"));
        assert!(text.contains("XMO4 IBOUT NB VSS VSS sg13_lv_nmos w=6.5u l=1u ng=13"));
        assert!(text.contains("XMN2 NX NB NR VSS sg13_lv_nmos w=20u l=1u ng=40"));
        assert!(text.lines().next().unwrap().contains("horim netlist"));
    }
}
