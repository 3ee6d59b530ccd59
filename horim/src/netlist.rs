// ============================================================================
// netlist.rs  SPICE schematics written from the sizes and the placement
// ============================================================================

use crate::cm_adjust::CmAdjustSizes;
use crate::device::Device;
use crate::placement::Placement;
use crate::size::DacUnitSizes;

pub const DAC_PORTS: [&str; 10] = ["VDD", "VSS", "VB", "OUT", "SWN0", "SWN1", "SWN2", "SWN3", "SWN4", "SWN5"];

/// One MOS instance line; `units` adds m= for a device of several units.
pub(crate) fn mos(model: &str, name: &str, terminals: [&str; 4], device: &Device, units: Option<u32>) -> String {
    let line = format!("{} {} {} w={}u l={}u ng={}", name, terminals.join(" "), model, device.w, device.l, device.ng);
    match units {
        Some(m) => format!("{} m={}\n", line, m),
        None => format!("{}\n", line),
    }
}

fn pmos(name: &str, drain: &str, gate: &str, source: &str, bulk: &str, device: &Device) -> String {
    mos("sg13_lv_pmos", name, [drain, gate, source, bulk], device, None)
}

fn nmos(name: &str, drain: &str, gate: &str, source: &str, bulk: &str, device: &Device) -> String {
    mos("sg13_lv_nmos", name, [drain, gate, source, bulk], device, None)
}

/// The DAC array schematic. Unit instances are named after their site
/// (row, column from the lower left), so that a site can be found in both views.
pub fn dac_array(sizes: &DacUnitSizes, placement: &Placement) -> String {
    let mut text = String::new();
    text.push_str("* dac_array.spice  written by `horim netlist` from build/horim/sizes.json and design/dac.toml; do not edit\n\n");

    text.push_str(&format!(".subckt dac_array {}\n", DAC_PORTS.join(" ")));
    for site in &placement.sites {
        let name = format!("Xr{:02}c{:02}", site.row, site.col);
        match site.group.switch_net() {
            Some(net) => text.push_str(&format!("{} OUT {} VB VDD dac_unit\n", name, net)),
            None => text.push_str(&format!("{} VDD dac_dummy\n", name)),
        }
    }
    text.push_str(".ends dac_array\n\n");

    text.push_str(".subckt dac_unit OUT SW VB VDD\n");
    text.push_str(&pmos("XMsource", "MID", "VB", "VDD", "VDD", &sizes.source));
    text.push_str(&pmos("XMswitch", "OUT", "SW", "MID", "VDD", &sizes.switch));
    text.push_str(".ends dac_unit\n\n");

    text.push_str(".subckt dac_dummy VDD\n");
    text.push_str(&pmos("XMsource", "VDD", "VDD", "VDD", "VDD", &sizes.source));
    text.push_str(&pmos("XMswitch", "VDD", "VDD", "VDD", "VDD", &sizes.switch));
    text.push_str(".ends dac_dummy\n");
    text
}

pub const CM_ADJUST_PORTS: [&str; 13] = ["VDD", "VSS", "INP", "INN", "VFF", "SWN0", "SWN1", "SWN2", "SWN3", "SWN4", "SWN5", "IBDAC", "IBOUT"];

/// The CM adjust stage: the DAC array as a subcircuit for its tail, the
/// degenerated PMOS pair with its bulk on the tail, the NMOS mirror and the
/// output branch into VFF. IBDAC and IBOUT take the bias currents out of
/// diode-connected devices.
pub fn cm_adjust(stage: &CmAdjustSizes, unit: &DacUnitSizes) -> String {
    let mut text = String::new();
    text.push_str("* cm_adjust.spice  written by `horim netlist` from build/horim/sizes.json; do not edit\n\n");
    text.push_str(&format!(".subckt cm_adjust {}\n", CM_ADJUST_PORTS.join(" ")));

    text.push_str("* DAC and its reference diode\n");
    text.push_str("XDAC VDD VSS IBDAC TAIL SWN0 SWN1 SWN2 SWN3 SWN4 SWN5 dac_array\n");
    for k in 0..stage.reference_units {
        text.push_str(&pmos(&format!("XMref{}", k), &format!("REF{}", k), "IBDAC", "VDD", "VDD", &unit.source));
        text.push_str(&pmos(&format!("XMrefsw{}", k), "IBDAC", "VSS", &format!("REF{}", k), "VDD", &unit.switch));
    }

    text.push_str("* pair with source resistors\n");
    text.push_str(&format!("XR1 TAIL S1 VSS rppd w={}u l={}u b=0\n", stage.rs.w, stage.rs.l));
    text.push_str(&format!("XR2 TAIL S2 VSS rppd w={}u l={}u b=0\n", stage.rs.w, stage.rs.l));
    text.push_str(&pmos("XM1", "D1", "INP", "S1", "TAIL", &stage.pair));
    text.push_str(&pmos("XM2", "VFF", "INN", "S2", "TAIL", &stage.pair));

    text.push_str("* mirror\n");
    text.push_str(&nmos("XM3", "D1", "D1", "VSS", "VSS", &stage.mirror));
    text.push_str(&nmos("XM4", "VFF", "D1", "VSS", "VSS", &stage.mirror));

    text.push_str("* output branch\n");
    text.push_str(&pmos("XMbias", "IBOUT", "IBOUT", "VDD", "VDD", &stage.source_bias));
    text.push_str(&pmos("XM0", "VFF", "IBOUT", "VDD", "VDD", &stage.source));
    text.push_str(&nmos("XMiff", "VFF", "VFF", "VSS", "VSS", &stage.replica));
    text.push_str(".ends cm_adjust\n");
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::design::ArrayTargets;
    use crate::placement::{place, Placement};

    fn sizes() -> DacUnitSizes {
        DacUnitSizes {
            source: Device { w: 2.0, l: 2.0, ng: 2 },
            switch: Device { w: 0.5, l: 0.13, ng: 1 },
            current_ua: 0.7,
            gm_id: 8.0,
            sigma_pct: 1.0,
            step_3sigma: 0.25,
            worst_sat_margin: 0.1,
            worst_switch_drop: 0.001,
        }
    }

    fn placement() -> Placement {
        place(&ArrayTargets { bits: 6, always_on: 8, core: 9, ring: 1 }).unwrap()
    }

    #[test]
    fn every_bit_line_drives_its_weight() {
        let text = dac_array(&sizes(), &placement());
        for k in 0..6 {
            let count = text.lines().filter(|l| l.starts_with('X') && l.contains(&format!(" SWN{} ", k))).count();
            assert_eq!(count, 1 << k, "SWN{}", k);
        }
        let on = text.lines().filter(|l| l.starts_with('X') && l.contains(" OUT VSS VB ")).count();
        assert_eq!(on, 8);
        assert_eq!(text.lines().filter(|l| l.starts_with('X') && l.ends_with("dac_dummy")).count(), 50);
    }

    #[test]
    fn sizes_are_written_in_microns() {
        let text = dac_array(&sizes(), &placement());
        assert!(text.contains("XMsource MID VB VDD VDD sg13_lv_pmos w=2u l=2u ng=2"));
        assert!(text.contains("XMswitch OUT SW MID VDD sg13_lv_pmos w=0.5u l=0.13u ng=1"));
    }

    #[test]
    fn first_line_names_the_generator() {
        let text = dac_array(&sizes(), &placement());
        assert!(text.lines().next().unwrap().contains("horim netlist"));
    }
}
