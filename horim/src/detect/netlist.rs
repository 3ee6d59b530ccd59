// ============================================================================
// netlist.rs  Schematic of the detect cell
// ============================================================================

use super::{Cap, DetectSizes, Pair, NMOS, PMOS, PORTS};
use crate::device::Device;
use crate::netlist::mos;

/// The detect schematic: sink bias, clock gates, the two sensors with
/// their plate networks, and the flying-capacitor sampler.
pub fn netlist(sizes: &DetectSizes) -> String {
    let n = |name: &str, d: &str, g: &str, s: &str, b: &str, device: &Device, m: u32| mos(NMOS, name, [d, g, s, b], device, Some(m));
    let p = |name: &str, d: &str, g: &str, s: &str, b: &str, device: &Device, m: u32| mos(PMOS, name, [d, g, s, b], device, Some(m));
    let inverter = |name: &str, input: &str, output: &str, gate: &Pair| n(&format!("{}N", name), output, input, "VSS", "VSS", &gate.n, 1) + &p(&format!("{}P", name), output, input, "VDD", "VDD", &gate.p, 1);
    let nor = |name: &str, a: &str, b: &str, output: &str, gate: &Pair| {
        let middle = format!("{}M", name);
        n(&format!("{}NA", name), output, a, "VSS", "VSS", &gate.n, 1)
            + &n(&format!("{}NB", name), output, b, "VSS", "VSS", &gate.n, 1)
            + &p(&format!("{}PA", name), &middle, a, "VDD", "VDD", &gate.p, 1)
            + &p(&format!("{}PB", name), output, b, &middle, "VDD", &gate.p, 1)
    };
    let cap = |name: &str, plus: &str, minus: &str, cap: &Cap| format!("{} {} {} cap_cmim w={}u l={}u\n", name, plus, minus, cap.w, cap.l);
    let (g, s, plates, sampler) = (&sizes.gates, &sizes.sensor, &sizes.plates, &sizes.sampler);

    let mut text = String::from("* detect.spice  written by `horim netlist` from build/horim/sizes.json; do not edit\n\n");
    text.push_str(&format!(".subckt detect {}\n", PORTS.join(" ")));

    text.push_str("* bias diode of the sinks\n");
    text += &n("XMB0", "IBIAS", "IBIAS", "VSS", "VSS", &sizes.unit, sizes.diode_m);

    // The clamps open one gate after PR falls, the reset PMOS three, the TG
    // PMOS four and the TG NMOS five, so that the plates are held while the
    // gates are released and float for one gate only.
    text.push_str("* PR chain: PRV to the reset PMOS, PRF and PRB to the TGs\n");
    text += &inverter("XMIPRA", "PR", "PRA", &g.pr_input);
    text += &inverter("XMIPRD", "PRA", "PRD", &g.pr_chain);
    text += &inverter("XMIPRV", "PRD", "PRV", &g.plate_driver);
    text += &inverter("XMIPRF", "PRV", "PRF", &g.plate_driver);
    text += &inverter("XMIPRB", "PRF", "PRB", &g.plate_driver);

    // PT and PR abut, so a clamp made from PT or PR alone opens for their
    // skew while the reset lifts the node. The latch holds it from PT until
    // PR has taken over.
    text.push_str("* clamp latch of sensor C: PT sets Q, PR clears it\n");
    text += &nor("XMLA", "PT", "Q", "QB", &g.latch);
    text += &nor("XMLB", "PR", "QB", "Q", &g.latch);

    text.push_str("* clamp drivers: CLBS = NOR(PR, Q), CLBR = NOR(PR, VSS), the same gates\n");
    text += &nor("XMNS", "PR", "Q", "CLBS", &g.clamp_nor);
    text += &inverter("XMIS", "CLBS", "CLS", &g.clamp_inverter);
    text += &nor("XMNR", "PR", "VSS", "CLBR", &g.clamp_nor);
    text += &inverter("XMIR", "CLBR", "CLR", &g.clamp_inverter);

    text.push_str("* P1 drivers and share phase\n");
    text += &inverter("XMIP1", "P1", "P1B", &g.p1_inverter);
    text += &inverter("XMID1", "P1B", "P1X", &g.delay);
    text += &inverter("XMID2", "P1X", "P1Y", &g.delay);
    text += &inverter("XMID3", "P1Y", "P1D", &g.delay);
    text += &nor("XMSH", "P1", "P1D", "SH", &g.share_nor);

    // The dummy gates on the source side take the opposite phases, so that
    // the TG's turn-on charge is given back to a floating node.
    text.push_str("* plate networks: reset PMOS, TG to the source, dummy TG on the source\n");
    for (side, plate, source) in [("P", "PLP", "INP"), ("N", "PLN", "INN"), ("RP", "PLRP", "VREF"), ("RN", "PLRN", "VREF")] {
        text += &p(&format!("XMPA_{}", side), plate, "PRV", "VRST", "VDD", &plates.reset, 1);
        text += &n(&format!("XMPN_{}", side), plate, "PRB", source, "VSS", &plates.tg.n, 1);
        text += &p(&format!("XMPP_{}", side), plate, "PRF", source, "VDD", &plates.tg.p, 1);
        text += &n(&format!("XMQN_{}", side), source, "PRF", source, "VSS", &plates.tg.n, 1);
        text += &p(&format!("XMQP_{}", side), source, "PRB", source, "VDD", &plates.tg.p, 1);
    }

    for (side, name, first, second, bar, clamp) in [("C", "sensor C, gate on the average of INP and INN", "PLP", "PLN", "CLBS", "CLS"), ("R", "sensor R, gate on the two reference plates", "PLRP", "PLRN", "CLBR", "CLR")] {
        text.push_str(&format!("* {}\n", name));
        let (gate, source) = (format!("G{}", side), format!("S{}", side));
        text += &cap(&format!("XCC_{}P", side), &gate, first, &s.half_cap);
        text += &cap(&format!("XCC_{}N", side), &gate, second, &s.half_cap);
        text += &n(&format!("XMF_{}", side), "VDD", &gate, &source, "VSS", &s.follower, 1);
        text += &p(&format!("XMCP_{}", side), &gate, bar, "VDD", "VDD", &s.clamp, 1);
        text += &p(&format!("XMCD_{}", side), &gate, clamp, &gate, "VDD", &s.dummy, 1);
        text += &n(&format!("XMSK_{}", side), &source, "IBIAS", "VSS", "VSS", &sizes.unit, s.sink_m);
    }

    text.push_str("* flying capacitors, crossed so that each X node sees one top and one bottom plate\n");
    text += &cap("XCF1", "A1", "B1", &sampler.flying);
    text += &cap("XCF2", "B2", "A2", &sampler.flying);

    text.push_str("* sample gates\n");
    for (k, plate, output) in [(1, "A1", "SC"), (2, "B1", "SR"), (3, "A2", "SC"), (4, "B2", "SR")] {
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
    use super::super::tests::targets;
    use super::super::{fingers, PlateSizes, SamplerSizes, SensorSizes};
    use super::*;

    fn sizes() -> DetectSizes {
        let t = targets();
        let tg = Pair { n: fingers(2.0, 0.13, 1), p: fingers(2.0, 0.13, 2) };
        DetectSizes {
            vrst: 0.9,
            c_load_ff: 60.0,
            unit: t.sinks.unit.clone(),
            diode_m: 2,
            gates: t.gates.clone(),
            sensor: SensorSizes { half_cap: Cap { w: 7.0, l: 7.0 }, follower: fingers(2.0, 2.0, 7), clamp: fingers(4.0, 0.13, 2), dummy: fingers(2.0, 0.13, 2), sink_m: 12 },
            plates: PlateSizes { reset: fingers(3.0, 0.13, 1), tg: tg.clone() },
            sampler: SamplerSizes { tg, switch: t.sampler.switch.clone(), flying: Cap { w: 5.1, l: 5.1 } },
        }
    }

    fn line<'a>(text: &'a str, name: &str) -> &'a str {
        text.lines().find(|l| l.split_whitespace().next() == Some(name)).unwrap_or_else(|| panic!("no {} in\n{}", name, text))
    }

    #[test]
    fn the_netlist_holds_both_sensors_alike_and_the_crossed_sampler() {
        let text = netlist(&sizes());
        assert!(text.contains(".subckt detect VDD VSS INP INN VREF VRST VCMA PR PT P1 IBIAS XP XN\n"));
        assert_eq!(line(&text, "XMF_C"), "XMF_C VDD GC SC VSS sg13_lv_nmos w=14u l=2u ng=7 m=1");
        assert_eq!(line(&text, "XMF_R"), "XMF_R VDD GR SR VSS sg13_lv_nmos w=14u l=2u ng=7 m=1");
        assert_eq!(line(&text, "XCC_CP"), "XCC_CP GC PLP cap_cmim w=7u l=7u");
        assert_eq!(line(&text, "XCC_RN"), "XCC_RN GR PLRN cap_cmim w=7u l=7u");
        assert_eq!(line(&text, "XMSK_C"), "XMSK_C SC IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=12");
        assert_eq!(line(&text, "XCF1"), "XCF1 A1 B1 cap_cmim w=5.1u l=5.1u");
        assert_eq!(line(&text, "XCF2"), "XCF2 B2 A2 cap_cmim w=5.1u l=5.1u");
        assert_eq!(line(&text, "XMT2N"), "XMT2N B1 P1 SR VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1");
        assert_eq!(line(&text, "XMS3"), "XMS3 B1 SH XN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1");
    }

    #[test]
    fn the_plate_networks_are_alike_on_signal_and_reference_sides() {
        let text = netlist(&sizes());
        for (side, plate, source) in [("P", "PLP", "INP"), ("N", "PLN", "INN"), ("RP", "PLRP", "VREF"), ("RN", "PLRN", "VREF")] {
            assert_eq!(line(&text, &format!("XMPA_{}", side)), format!("XMPA_{} {} PRV VRST VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1", side, plate));
            assert_eq!(line(&text, &format!("XMPN_{}", side)), format!("XMPN_{} {} PRB {} VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1", side, plate, source));
            assert_eq!(line(&text, &format!("XMQP_{}", side)), format!("XMQP_{} {} PRB {} VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1", side, source, source));
        }
    }

    #[test]
    fn the_clamp_of_c_is_held_by_the_latch_and_r_by_pr_alone() {
        let text = netlist(&sizes());
        assert!(line(&text, "XMLANA").starts_with("XMLANA QB PT VSS VSS"));
        assert!(line(&text, "XMLBNA").starts_with("XMLBNA Q PR VSS VSS"));
        assert!(line(&text, "XMNSNB").starts_with("XMNSNB CLBS Q VSS VSS"));
        assert!(line(&text, "XMNRNB").starts_with("XMNRNB CLBR VSS VSS VSS"));
        assert!(line(&text, "XMCP_C").starts_with("XMCP_C GC CLBS VDD VDD"));
        assert!(line(&text, "XMCP_R").starts_with("XMCP_R GR CLBR VDD VDD"));
        assert!(line(&text, "XMCD_C").starts_with("XMCD_C GC CLS GC VDD"));
    }
}
