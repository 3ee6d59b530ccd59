// ============================================================================
// report.rs  Sizing report, predictions and bench levels of detect
// ============================================================================

use super::model::largest;
use super::sizing::{candidate_line, misses, Sizing};
use super::{describe, Cap, Targets};
use crate::device::nominal;

fn row(text: &mut String, name: &str, values: &[String]) {
    text.push_str(&format!("  {:<34}", name));
    for v in values {
        text.push_str(&format!(" {:>9}", v));
    }
    text.push('\n');
}

pub fn report(targets: &Targets, sizing: &Sizing) -> String {
    let (sizes, results) = (&sizing.sizes, &sizing.results);
    let s = &sizes.sensor;
    let typical = nominal();
    let cap_typ = |cap: &Cap| targets.coupling.capacitance(cap, &typical).map(|v| 1e15 * v).unwrap_or(f64::NAN);
    let chosen = &sizing.candidates[sizing.chosen];

    let mut text = String::from("detect sizes\n");
    let lines = [
        ("follower XMF_C, XMF_R", format!("sg13_lv_nmos {} (W L {:.1} um2)", describe(&s.follower), s.follower.w * s.follower.l)),
        ("half caps XCC_*", format!("cap_cmim {}u x {}u, {:.1} fF at typ (kc {})", s.half_cap.w, s.half_cap.l, cap_typ(&s.half_cap), chosen.kc)),
        ("clamp XMCP_*", format!("sg13_lv_pmos {}, to VDD", describe(&s.clamp))),
        ("dummy XMCD_*", format!("sg13_lv_pmos {}, source and drain on the gate", describe(&s.dummy))),
        ("sink XMSK_*", format!("{} units of {} on a diode of {}", s.sink_m, describe(&sizes.unit), sizes.diode_m)),
        ("plate reset XMPA_*", format!("sg13_lv_pmos {}", describe(&sizes.plates.reset))),
        ("plate TGs XMPN_*, XMPP_*", format!("n {}, p {}, dummies XMQ* alike", describe(&sizes.plates.tg.n), describe(&sizes.plates.tg.p))),
        ("sample TGs XMT*", format!("n {}, p {}", describe(&sizes.sampler.tg.n), describe(&sizes.sampler.tg.p))),
        ("XMXP, XMXN, XMS*", format!("sg13_lv_nmos {}", describe(&sizes.sampler.switch))),
        ("flying XCF1, XCF2", format!("cap_cmim {}u x {}u, {:.1} fF at typ", sizes.sampler.flying.w, sizes.sampler.flying.l, cap_typ(&sizes.sampler.flying))),
        ("node load C_L", format!("{} fF a node at tt, {} V", sizes.c_load_ff, targets.timing.nominal)),
    ];
    for (name, value) in lines {
        text.push_str(&format!("  {:<26} {}\n", name, value));
    }

    text.push_str("\nApproximations\n");
    for line in [
        "The clamps release the gates at VDD with the followers settled and the plates at VRST. The gate load is Cgd (the",
        "overlap), Cgb and the unbootstrapped Cgs (Cgs (1 - A_S), with 0.8 of the intrinsic cgg to the source), half the",
        "clamp's gate off, the dummy on, and their junctions; kc_eff = Cc / (Cc + load), Vg = VDD - kc_eff (VRST - Vin).",
        "C_L = Cc/2 (1 - kc_eff) + the plate's junctions + the TG and dummy junctions and the TG channel, at the nominal level.",
        "The outputs slew on the sink from the release level to the lowest input's level, then settle on 1/gm to settle_mv;",
        "the source junction and the bulk share (0.2) of the follower's intrinsic cgg, the sink drains and the sample TGs",
        "load them. The P1 loop is 2 CF (R_TG + 2/gm) with R_TG the worst over the outputs; the carry is",
        "(1 - kf) exp(-(P1 - one gate delay) / tau). kf = 2 CF / (2 CF + C_in,EA + half the X nodes' parasitics).",
        "The X CM after the sharing weighs VCMA on x_cm_ff and the switches against the sensor level on the plates.",
        "Clock lines are C V f of every internal clock node: the gates it drives (mean of cgg off and on, with the source",
        "of a plate or sample device at its level, and overlaps), its driver's drain junctions and Miller overlaps. PR, PT",
        "and P1 come from outside and are left out. Each follower charges its output load from the nominal level back to",
        "the release level once a period.",
        "Offset shares are input-referred: followers sqrt(2) A_VT / sqrt(W L) / kc_eff; sinks sqrt(2) (gm/ID)_sink A_VT /",
        "sqrt(W L) / (gm/ID)_follower / (kc_eff A_S); switches half the channel charge's VT spread of the sample TGs and the",
        "X switches over the X nodes' differential capacitance, / G; error_amp sigma / G; the rest fixed.",
    ] {
        text.push_str(&format!("  {}\n", line));
    }

    text.push_str("\nCandidates (kc, CF side um, sample TG units, sink units); figures at tt unless named; * chosen\n");
    text.push_str("    kc    CF     tg   sink  follower               Cc fF   G      tau ns  carry%  settle  sink uA  C_L fF   sig_f   sig_sk  sig_sw  sig_ea  sig_r   sigma   worst uA        misses\n");
    for (k, c) in sizing.candidates.iter().enumerate() {
        text.push_str(&format!("  {} {}\n", if k == sizing.chosen { "*" } else { " " }, candidate_line(c, targets)));
    }

    let names: Vec<String> = results.iter().map(|r| r.corner.name.clone()).collect();
    let f = |values: Vec<f64>, digits: usize| -> Vec<String> { values.iter().map(|v| format!("{:.*}", digits, v)).collect() };
    let by = |key: &dyn Fn(&super::CornerResult) -> f64| -> Vec<f64> { results.iter().map(key).collect() };
    let (low, high) = (targets.timing.inputs[0], targets.timing.inputs[targets.timing.inputs.len() - 1]);
    text.push_str("\nHeadroom and timing per corner\n");
    row(&mut text, "", &names);
    let figures: Vec<(String, Vec<f64>, usize)> = vec![
        ("IBIAS from bias uA".into(), by(&|r| 1e6 * r.ibias), 2),
        ("sink uA".into(), by(&|r| 1e6 * r.sink), 2),
        ("Vout at release V".into(), by(&|r| r.release.vout), 3),
        (format!("gate window Vg({}) V", low), by(&|r| r.states[0].vg), 3),
        (format!("gate window Vg({}) V", high), by(&|r| r.states[r.states.len() - 1].vg), 3),
        (format!("output window Vout({}) V", low), by(&|r| r.states[0].vout), 3),
        (format!("output window Vout({}) V", high), by(&|r| r.states[r.states.len() - 1].vout), 3),
        ("follower margin, least mV".into(), by(&|r| 1e3 * r.states.iter().map(|s| s.follower_margin).fold(f64::INFINITY, f64::min)), 0),
        ("sink margin, least mV".into(), by(&|r| 1e3 * r.states.iter().map(|s| s.sink_margin).fold(f64::INFINITY, f64::min)), 0),
        ("output load fF".into(), by(&|r| 1e15 * r.c_out), 1),
        ("slew before P1 ns".into(), by(&|r| r.slew_ns), 3),
        ("slew and settle ns".into(), by(&|r| r.settle_ns), 3),
        ("window before P1 ns".into(), by(&|r| r.window_ns), 3),
        (format!("clamp, {} tau ns", targets.clamp.n_tau), by(&|r| targets.clamp.n_tau * r.clamp_tau_ns), 3),
        (format!("plate TGs in PT, {} tau ns", targets.plates.n_tau), by(&|r| targets.plates.n_tau * r.plate_tau_ns), 3),
        (format!("plate reset in PR, {} tau ns", targets.plates.reset_n_tau), by(&|r| targets.plates.reset_n_tau * r.reset_tau_ns), 3),
        ("latch set ns".into(), by(&|r| r.latch_set_ns), 3),
        ("latch margin ns".into(), by(&|r| r.latch_margin_ns), 3),
        ("sample TG worst kOhm".into(), by(&|r| 1e-3 * r.sample_ohm), 2),
        ("P1 loop tau ns".into(), by(&|r| r.tau_p1_ns), 3),
        ("carry after P1 %".into(), by(&|r| 100.0 * r.carry), 2),
        ("sharing tau ns".into(), by(&|r| r.tau_share_ns), 3),
        ("VCMA V".into(), by(&|r| r.vcma), 3),
        (format!("X CM after sharing, {} V", low), by(&|r| r.x_cm_low), 3),
        (format!("X CM after sharing, {} V", high), by(&|r| r.x_cm_high), 3),
    ];
    for (name, values, digits) in figures {
        row(&mut text, &name, &f(values, digits));
    }

    text.push_str("\nGains, loads and offset per corner\n");
    row(&mut text, "", &names);
    let figures: Vec<(&str, Vec<f64>, usize)> = vec![
        ("Cc fF", by(&|r| 1e15 * r.cc), 1),
        ("gate load fF", by(&|r| 1e15 * r.c_gate), 1),
        ("kc_eff", by(&|r| r.kc_eff), 4),
        ("A_S", by(&|r| r.a_s), 4),
        ("CF fF", by(&|r| 1e15 * r.cf), 1),
        ("kf", by(&|r| r.kf), 4),
        ("G = kc_eff A_S kf", by(&|r| r.gain), 4),
        ("C_L fF", by(&|r| 1e15 * r.c_load), 1),
        ("VREF uA at nominal", by(&|r| r.vref_ua), 2),
        ("VREF uA at lowest", by(&|r| r.vref_low_ua), 2),
        ("sigma followers mV", by(&|r| r.sigma_followers_mv), 2),
        ("sigma sinks mV", by(&|r| r.sigma_sinks_mv), 2),
        ("sigma switches mV", by(&|r| r.sigma_switches_mv), 2),
        ("sigma error_amp / G mV", by(&|r| r.sigma_amp_mv), 2),
        ("sigma rest mV", by(&|r| r.sigma_rest_mv), 2),
        ("sigma detect mV", by(&|r| r.sigma_detect_mv()), 2),
        ("3 sigma detect mV", by(&|r| 3.0 * r.sigma_detect_mv()), 2),
        ("sigma block mV", by(&|r| r.sigma_mv()), 2),
        ("3 sigma block mV", by(&|r| 3.0 * r.sigma_mv()), 2),
    ];
    for (name, values, digits) in figures {
        row(&mut text, name, &f(values, digits));
    }

    text.push_str("\nBudget (uA)\n");
    row(&mut text, "", &names);
    let line_count = results[0].budget.lines().len();
    for k in 0..line_count {
        let name = results[0].budget.lines()[k].0;
        row(&mut text, name, &f(by(&|r| r.budget.lines()[k].1), 2));
    }
    let worst = largest(results, |r| r.budget.total()).unwrap();
    text.push_str(&format!("  worst {:.1} uA at {}, limit {} uA\n", worst.budget.total(), worst.corner.name, targets.limits.supply_max_ua));

    let missed = misses(results, targets);
    if !missed.is_empty() {
        text.push_str("\nTargets missed (signoff/pending)\n");
        for m in missed {
            text.push_str(&format!("  {}\n", m));
        }
    }
    text
}

/// One line for the `horim size` output.
pub fn summary_line(sizing: &Sizing) -> String {
    let s = &sizing.sizes;
    let worst = largest(&sizing.results, |r| r.budget.total()).unwrap();
    let gains: Vec<f64> = sizing.results.iter().map(|r| r.gain).collect();
    format!(
        "detect: follower {}, Cc/2 {}u, CF {}u, {} sink units; G {:.3} to {:.3}; C_L {} fF; worst budget {:.1} uA at {}",
        describe(&s.sensor.follower),
        s.sensor.half_cap.w,
        s.sampler.flying.w,
        s.sensor.sink_m,
        gains.iter().cloned().fold(f64::INFINITY, f64::min),
        gains.iter().cloned().fold(f64::NEG_INFINITY, f64::max),
        s.c_load_ff,
        worst.budget.total(),
        worst.corner.name
    )
}

/// detect_predictions.csv: levels, gains and currents per corner, in SI units.
pub fn predictions_csv(sizing: &Sizing, generator: &str) -> String {
    let mut text = format!("# detect_predictions.csv  {}\ncorner,quantity,level,value\n", generator);
    for r in &sizing.results {
        let name = &r.corner.name;
        for st in &r.states {
            text.push_str(&format!("{},vg,{},{:.6e}\n{},vout,{},{:.6e}\n", name, st.vin, st.vg, name, st.vin, st.vout));
        }
        for (quantity, value) in [
            ("vout_release", r.release.vout),
            ("cc", r.cc),
            ("cf", r.cf),
            ("kc_eff", r.kc_eff),
            ("a_s", r.a_s),
            ("kf", r.kf),
            ("gain", r.gain),
            ("c_load", r.c_load),
            ("x_cm_low", r.x_cm_low),
            ("x_cm_high", r.x_cm_high),
            ("carry", r.carry),
            ("supply_current", 1e-6 * r.budget.total()),
            ("sinks_current", 1e-6 * r.budget.sinks),
            ("clamps_current", 1e-6 * r.budget.clamps),
            ("plates_current", 1e-6 * r.budget.plates),
            ("sampler_current", 1e-6 * r.budget.sampler),
            ("vref_current", 1e-6 * r.vref_ua),
        ] {
            text.push_str(&format!("{},{},,{:.6e}\n", name, quantity, value));
        }
    }
    text
}

/// The levels that the detect benches take from the sizing.
pub fn bench_deck(sizing: &Sizing, generator: &str) -> String {
    format!("* detect_bench.sp  {}\n.param vrst  = {}\n.param cload = {}f\n", generator, sizing.sizes.vrst, sizing.sizes.c_load_ff)
}
