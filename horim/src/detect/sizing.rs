// ============================================================================
// sizing.rs  Candidates, choice and checks of detect
// ============================================================================

use super::model::{evaluate, follower_state, gate_load, settling, LevelState};
pub use super::model::Load;
use super::model::{largest, smallest, CornerResult, Tables};
use super::{describe, fingers, snap, Cap, DetectSizes, Limits, PlateSizes, Pair, SamplerSizes, SensorSizes, Targets};
use crate::device::VDD;
use crate::Error;

// ---------------------------------------------------------------------------
// Candidates
// ---------------------------------------------------------------------------

/// One point of the trade: kc, CF and the sinks, with the sizes that follow
/// from them and the figures at every corner.
#[derive(Clone, Debug)]
pub struct Candidate {
    pub kc: f64,
    pub flying_side: f64,
    pub tg_units: u32,
    pub sink_m: u32,
    pub sizes: DetectSizes,
    pub results: Vec<CornerResult>,
}

impl Candidate {
    pub fn worst_total(&self) -> &CornerResult {
        largest(&self.results, |r| r.budget.total()).unwrap()
    }

    pub fn nominal(&self) -> &CornerResult {
        self.results.iter().find(|r| r.corner.name == "tt").unwrap_or(&self.results[0])
    }

    pub fn misses(&self, targets: &Targets) -> Vec<String> {
        misses(&self.results, targets)
    }
}

pub struct Sizing {
    pub sizes: DetectSizes,
    pub results: Vec<CornerResult>,
    pub candidates: Vec<Candidate>,
    pub chosen: usize,
}

fn units_for(limit: f64, most: u32, what: &str, tau_of: &mut dyn FnMut(u32) -> Result<(f64, String), Error>) -> Result<u32, Error> {
    let mut last = String::new();
    for units in 1..=most {
        let (time, corner) = tau_of(units)?;
        if time <= limit {
            return Ok(units);
        }
        last = format!("{:.3} ns at {} with {} fingers", time, corner, units);
    }
    Err(format!("detect: {} of up to {} fingers does not settle within {:.2} ns: {}", what, most, limit, last).into())
}

/// Sizes for one kc with the first flying side and sink count: the
/// follower from the offset share, Cc from kc, then the clamp, the plate
/// TGs and the reset PMOS from their settling.
fn sizes_for_kc(targets: &Targets, tables: &Tables, loads: &[Load], kc: f64) -> Result<DetectSizes, Error> {
    let (f, t, most) = (&targets.follower, &targets.timing, targets.limits.fingers_max);
    let nominal = loads.iter().find(|l| l.corner.name == "tt").unwrap_or(&loads[0]);
    let area = 2.0 * (f.a_vt_mv_um / (f.sigma_max_mv * kc)).powi(2);
    let follower_ng = ((area / f.l / f.finger_width) - 1e-9).ceil().max(1.0) as u32;
    let side = targets.sampler.flying_sides[0];
    let mut sizes = DetectSizes {
        vrst: t.vrst,
        c_load_ff: 0.0,
        unit: targets.sinks.unit.clone(),
        diode_m: targets.sinks.diode_m,
        gates: targets.gates.clone(),
        sensor: SensorSizes {
            half_cap: Cap { w: 1.0, l: 1.0 },
            follower: fingers(f.finger_width, f.l, follower_ng),
            clamp: fingers(targets.clamp.pmos_finger_width, targets.clamp.pmos_l, 1),
            dummy: fingers(0.5 * targets.clamp.pmos_finger_width, targets.clamp.pmos_l, 1),
            sink_m: targets.sinks.units[0],
        },
        plates: PlateSizes {
            reset: fingers(targets.plates.reset_finger_width, targets.plates.l, 1),
            tg: Pair { n: fingers(targets.plates.finger_width, targets.plates.l, 1), p: fingers(targets.plates.finger_width, targets.plates.l, targets.plates.pmos_per_nmos) },
        },
        sampler: sampler_sizes(targets, side, targets.sampler.tg_units[0]),
    };

    // release states do not depend on the switches
    let releases = loads.iter().map(|l| follower_state(tables, &sizes, &l.corner, l.ibias, t.vrst, VDD)).collect::<Result<Vec<_>, _>>()?;

    // clamp and Cc together: Cc follows the gate load, which holds the clamp
    let pt = t.pt_ns[1] - t.pt_ns[0];
    let clamp_ng = units_for(pt, most, "clamp XMCP_*", &mut |ng| {
        sizes.sensor.clamp = fingers(targets.clamp.pmos_finger_width, targets.clamp.pmos_l, ng);
        // the dummy takes back the half of the clamp's channel that goes to the gate
        sizes.sensor.dummy = fingers(0.5 * targets.clamp.pmos_finger_width, targets.clamp.pmos_l, ng);
        sizes.sensor.half_cap = half_cap(targets, tables, &sizes, nominal, kc)?;
        worst(targets, tables, &sizes, loads, &releases, &|taus| targets.clamp.n_tau * taus.0, |_| true)
    })?;
    sizes.sensor.clamp = fingers(targets.clamp.pmos_finger_width, targets.clamp.pmos_l, clamp_ng);
    sizes.sensor.dummy = fingers(0.5 * targets.clamp.pmos_finger_width, targets.clamp.pmos_l, clamp_ng);
    sizes.sensor.half_cap = half_cap(targets, tables, &sizes, nominal, kc)?;

    // plate TGs follow the node's fall in PT at the slow corners
    let p = &targets.plates;
    let tg_units = units_for(pt, most, "plate TGs XMPN_*, XMPP_*", &mut |u| {
        sizes.plates.tg = Pair { n: fingers(p.finger_width, p.l, u), p: fingers(p.finger_width, p.l, u * p.pmos_per_nmos) };
        worst(targets, tables, &sizes, loads, &releases, &|taus| p.n_tau * taus.1, |c| c.process == "ss")
    })?;
    sizes.plates.tg = Pair { n: fingers(p.finger_width, p.l, tg_units), p: fingers(p.finger_width, p.l, tg_units * p.pmos_per_nmos) };

    // reset PMOS brings the plate back to VRST within PR
    let pr = t.pr_ns[1] - t.pr_ns[0];
    let reset_ng = units_for(pr, most, "plate reset PMOS XMPA_*", &mut |ng| {
        sizes.plates.reset = fingers(p.reset_finger_width, p.l, ng);
        worst(targets, tables, &sizes, loads, &releases, &|taus| p.reset_n_tau * taus.2, |_| true)
    })?;
    sizes.plates.reset = fingers(p.reset_finger_width, p.l, reset_ng);
    Ok(sizes)
}

fn sampler_sizes(targets: &Targets, side: f64, units: u32) -> SamplerSizes {
    let s = &targets.sampler;
    SamplerSizes {
        tg: Pair { n: fingers(s.tg_finger_width, s.tg_l, units), p: fingers(s.tg_finger_width, s.tg_l, units * s.tg_pmos_per_nmos) },
        switch: s.switch.clone(),
        flying: Cap { w: side, l: side },
    }
}

/// Half of Cc at tt for the target kc against the gate load at the release.
fn half_cap(targets: &Targets, tables: &Tables, sizes: &DetectSizes, load: &Load, kc: f64) -> Result<Cap, Error> {
    let release = follower_state(tables, sizes, &load.corner, load.ibias, targets.timing.vrst, VDD)?;
    let c_gate = gate_load(tables, sizes, &load.corner, &release)?;
    let side = snap(targets.coupling.square(0.5 * kc / (1.0 - kc) * c_gate, &load.corner)?);
    Ok(Cap { w: side, l: side })
}

/// The largest of `figure` over the corners that `which` takes, and its corner.
fn worst(
    targets: &Targets,
    tables: &Tables,
    sizes: &DetectSizes,
    loads: &[Load],
    releases: &[LevelState],
    figure: &dyn Fn((f64, f64, f64)) -> f64,
    which: impl Fn(&crate::device::Corner) -> bool,
) -> Result<(f64, String), Error> {
    let mut found: Option<(f64, String)> = None;
    for (load, release) in loads.iter().zip(releases).filter(|(l, _)| which(&l.corner)) {
        let value = figure(settling(targets, tables, sizes, &load.corner, release)?);
        if found.as_ref().map_or(true, |(v, _)| value > *v || value.is_nan()) {
            found = Some((value, load.corner.name.clone()));
        }
    }
    found.ok_or_else(|| Error::from("detect: no corner to settle at"))
}

pub fn size(targets: &Targets, tables: &Tables, loads: &[Load]) -> Result<Sizing, Error> {
    if loads.is_empty() {
        return Err("detect: no corners to size for".into());
    }
    let mut candidates = Vec::new();
    for &kc in &targets.coupling.kc {
        let base = sizes_for_kc(targets, tables, loads, kc)?;
        for &side in &targets.sampler.flying_sides {
            for &tg_units in &targets.sampler.tg_units {
                for &sink_m in &targets.sinks.units {
                    let mut sizes = base.clone();
                    sizes.sampler = sampler_sizes(targets, side, tg_units);
                    sizes.sensor.sink_m = sink_m;
                    let results = loads.iter().map(|l| evaluate(targets, tables, &sizes, l)).collect::<Result<Vec<_>, _>>()?;
                    let nominal = results.iter().find(|r| r.corner.name == "tt").unwrap_or(&results[0]);
                    sizes.c_load_ff = (1e16 * nominal.c_load).round() / 10.0;
                    candidates.push(Candidate { kc, flying_side: side, tg_units, sink_m, sizes, results });
                }
            }
        }
    }

    let standings: Vec<Standing> = candidates.iter().map(|c| Standing::of(c, targets)).collect();
    let chosen = choose(&standings, &targets.limits)?;
    let sizes = candidates[chosen].sizes.clone();
    sizes.check()?;
    Ok(Sizing { results: candidates[chosen].results.clone(), sizes, candidates, chosen })
}

/// What the choice reads of one candidate.
#[derive(Clone, Debug)]
pub(crate) struct Standing {
    pub label: String,
    pub worst_ua: f64,
    pub worst_corner: String,
    pub vref_ua: f64,
    pub misses: usize,
    pub sigma_mv: f64,
}

impl Standing {
    fn of(c: &Candidate, targets: &Targets) -> Standing {
        let w = c.worst_total();
        Standing {
            label: format!("kc {}, CF {}u, {} TG units, {} sink units", c.kc, c.flying_side, c.tg_units, c.sink_m),
            worst_ua: w.budget.total(),
            worst_corner: w.corner.name.clone(),
            vref_ua: c.results.iter().map(|r| r.vref_low_ua).fold(f64::NEG_INFINITY, |a, b| if b.is_nan() || b > a { b } else { a }),
            misses: c.misses(targets).len(),
            sigma_mv: c.nominal().sigma_mv(),
        }
    }
}

/// Within the supply and VREF lines, the fewest missed targets, then the
/// least predicted block offset; a candidate with a NaN figure is never
/// chosen.
pub(crate) fn choose(standings: &[Standing], limits: &Limits) -> Result<usize, Error> {
    let fits = |s: &Standing| s.worst_ua <= limits.supply_max_ua && s.vref_ua <= limits.vref_current_max_ua && s.sigma_mv.is_finite();
    let sigma = |s: &Standing| s.sigma_mv;
    (0..standings.len())
        .filter(|&k| fits(&standings[k]))
        .min_by(|&a, &b| {
            let (sa, sb) = (&standings[a], &standings[b]);
            sa.misses.cmp(&sb.misses).then(sigma(sa).partial_cmp(&sigma(sb)).unwrap_or(std::cmp::Ordering::Equal))
        })
        .ok_or_else(|| match smallest(standings, |s| s.worst_ua) {
            Some(least) => Error::from(format!(
                "detect: no candidate keeps within {} uA and {} uA of VREF; the least draws {:.1} uA at {} ({})",
                limits.supply_max_ua, limits.vref_current_max_ua, least.worst_ua, least.worst_corner, least.label
            )),
            None => Error::from("detect: no candidate to choose from"),
        })
}

// ---------------------------------------------------------------------------
// Checks
// ---------------------------------------------------------------------------

/// What the checks read at one corner.
#[derive(Clone, Debug)]
pub struct Summary {
    pub corner: String,
    pub vin_low: f64,
    pub vout_low: f64,
    pub vg_high: f64,
    pub vin_tight: f64,
    pub follower_margin: f64,
    pub sink_margin: f64,
    pub clamp_ns: f64,
    pub plate_ns: f64,
    pub reset_ns: f64,
    pub latch_margin_ns: f64,
    pub supply_ua: f64,
    pub vref_low_ua: f64,
    pub settle_ns: f64,
    pub window_ns: f64,
    pub carry: f64,
    pub sigma_followers_mv: f64,
}

impl Summary {
    pub fn of(result: &CornerResult, targets: &Targets) -> Summary {
        let tight = result.tightest();
        Summary {
            corner: result.corner.name.clone(),
            vin_low: result.states[0].vin,
            vout_low: result.vout_low(),
            vg_high: result.release.vg.max(result.states[result.states.len() - 1].vg),
            vin_tight: tight.vin,
            follower_margin: tight.follower_margin,
            sink_margin: tight.sink_margin,
            clamp_ns: targets.clamp.n_tau * result.clamp_tau_ns,
            plate_ns: targets.plates.n_tau * result.plate_tau_ns,
            reset_ns: targets.plates.reset_n_tau * result.reset_tau_ns,
            latch_margin_ns: result.latch_margin_ns,
            supply_ua: result.budget.total(),
            vref_low_ua: result.vref_low_ua,
            settle_ns: result.settle_ns,
            window_ns: result.window_ns,
            carry: result.carry,
            sigma_followers_mv: result.sigma_followers_mv,
        }
    }
}

/// Fails, naming the corner and the device, when the output at the lowest
/// input sits too close to VSS, a follower or sink comes too close to
/// saturation, the clamp or a plate network does not settle in its phase,
/// the latch has no margin, or the supply or VREF line is broken.
pub fn judge(summaries: &[Summary], targets: &Targets) -> Result<(), Error> {
    let (limits, t) = (&targets.limits, &targets.timing);
    let lowest = smallest(summaries, |s| s.vout_low).ok_or("detect: no corner to judge")?;
    if !(lowest.vout_low >= limits.out_min_above_vss) {
        return Err(format!("detect at {}: follower XMF_* output is {:.3} V at {} V input, below VSS + {} V", lowest.corner, lowest.vout_low, lowest.vin_low, limits.out_min_above_vss).into());
    }
    let tight = smallest(summaries, |s| s.follower_margin).unwrap();
    if !(tight.follower_margin >= limits.saturation_margin_min) {
        return Err(format!("detect at {}: follower XMF_* is {:.0} mV above saturation at {} V input, below {:.0} mV", tight.corner, 1e3 * tight.follower_margin, tight.vin_tight, 1e3 * limits.saturation_margin_min).into());
    }
    let tight = smallest(summaries, |s| s.sink_margin).unwrap();
    if !(tight.sink_margin >= limits.saturation_margin_min) {
        return Err(format!("detect at {}: sink XMSK_* is {:.0} mV above saturation, below {:.0} mV", tight.corner, 1e3 * tight.sink_margin, 1e3 * limits.saturation_margin_min).into());
    }
    let pt = t.pt_ns[1] - t.pt_ns[0];
    let pr = t.pr_ns[1] - t.pr_ns[0];
    for (name, limit, phase, figure) in [
        ("clamp XMCP_*", pt, "PT", (|s: &Summary| s.clamp_ns) as fn(&Summary) -> f64),
        ("plate TGs XMPN_*, XMPP_*", pt, "PT", |s: &Summary| s.plate_ns),
        ("plate reset PMOS XMPA_*", pr, "PR", |s: &Summary| s.reset_ns),
    ] {
        let slowest = largest(summaries, |s| figure(s)).unwrap();
        if !(figure(slowest) <= limit) {
            return Err(format!("detect at {}: {} settles in {:.3} ns, longer than {} ({:.2} ns)", slowest.corner, name, figure(slowest), phase, limit).into());
        }
    }
    let tight = smallest(summaries, |s| s.latch_margin_ns).unwrap();
    if !(tight.latch_margin_ns >= limits.latch_margin_min_ns) {
        return Err(format!("detect at {}: clamp latch XML* keeps {:.3} ns of margin, below {} ns", tight.corner, tight.latch_margin_ns, limits.latch_margin_min_ns).into());
    }
    let worst = largest(summaries, |s| s.supply_ua).unwrap();
    if !(worst.supply_ua <= limits.supply_max_ua) {
        return Err(format!("detect at {}: the cell draws {:.1} uA, above {} uA", worst.corner, worst.supply_ua, limits.supply_max_ua).into());
    }
    let worst = largest(summaries, |s| s.vref_low_ua).unwrap();
    if !(worst.vref_low_ua <= limits.vref_current_max_ua) {
        return Err(format!("detect at {}: the reference plates draw {:.1} uA from VREF at {} V, above {} uA", worst.corner, worst.vref_low_ua, worst.vin_low, limits.vref_current_max_ua).into());
    }
    Ok(())
}

/// Targets that the chosen candidate does not reach; they go to
/// signoff/pending rather than failing the sizing.
pub fn misses(results: &[CornerResult], targets: &Targets) -> Vec<String> {
    let summaries: Vec<Summary> = results.iter().map(|r| Summary::of(r, targets)).collect();
    summary_misses(&summaries, targets)
}

fn summary_misses(summaries: &[Summary], targets: &Targets) -> Vec<String> {
    let limits = &targets.limits;
    let mut list = Vec::new();
    if let Some(s) = largest(summaries, |s| s.settle_ns - s.window_ns) {
        if !(s.settle_ns <= s.window_ns) {
            list.push(format!("detect at {}: the outputs settle to {} mV in {:.2} ns after the late package, {:.2} ns before P1", s.corner, limits.settle_mv, s.settle_ns, s.window_ns));
        }
    }
    if let Some(s) = largest(summaries, |s| s.carry) {
        if !(s.carry <= limits.p1_carry_max) {
            list.push(format!("detect at {}: the flying caps keep {:.1} % of the last sample after P1, above {:.1} %", s.corner, 100.0 * s.carry, 100.0 * limits.p1_carry_max));
        }
    }
    if let Some(s) = largest(summaries, |s| s.sigma_followers_mv) {
        if !(s.sigma_followers_mv <= targets.follower.sigma_max_mv) {
            list.push(format!("detect at {}: the followers' offset share is {:.2} mV sigma, above {} mV", s.corner, s.sigma_followers_mv, targets.follower.sigma_max_mv));
        }
    }
    list
}

pub(crate) fn candidate_line(c: &Candidate, targets: &Targets) -> String {
    let n = c.nominal();
    let w = c.worst_total();
    let worst_settle = largest(&c.results, |r| r.settle_ns - r.window_ns).unwrap();
    let worst_carry = largest(&c.results, |r| r.carry).unwrap();
    format!(
        "{:<5.2} {:<6} {:<4} {:<5} {:<22} {:<7.1} {:<6.3} {:<7.3} {:<7.3} {:<8.2} {:<8.2} {:<8.1} {:<7.2} {:<7.2} {:<7.2} {:<7.2} {:<7.2} {:<7.2} {:>6.1} {:<8} {}",
        c.kc,
        c.flying_side,
        c.tg_units,
        c.sink_m,
        describe(&c.sizes.sensor.follower),
        1e15 * n.cc,
        n.gain,
        n.tau_p1_ns,
        100.0 * worst_carry.carry,
        worst_settle.settle_ns,
        1e6 * n.sink,
        1e15 * n.c_load,
        n.sigma_followers_mv,
        n.sigma_sinks_mv,
        n.sigma_switches_mv,
        n.sigma_amp_mv,
        n.sigma_rest_mv,
        n.sigma_mv(),
        w.budget.total(),
        w.corner.name,
        c.misses(targets).len()
    )
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::super::tests::targets;
    use super::*;

    fn summary(corner: &str) -> Summary {
        Summary {
            corner: corner.into(),
            vin_low: 0.35,
            vout_low: 0.3,
            vg_high: 1.15,
            vin_tight: 0.85,
            follower_margin: 0.2,
            sink_margin: 0.15,
            clamp_ns: 0.3,
            plate_ns: 0.3,
            reset_ns: 0.8,
            latch_margin_ns: 0.4,
            supply_ua: 110.0,
            vref_low_ua: 12.0,
            settle_ns: 0.6,
            window_ns: 0.8,
            carry: 0.01,
            sigma_followers_mv: 1.3,
        }
    }

    fn summaries() -> Vec<Summary> {
        vec![summary("tt"), summary("ss_hot")]
    }

    fn error(summaries: &[Summary]) -> String {
        judge(summaries, &targets()).unwrap_err().0
    }

    // a change at ss_hot named with the summaries in both orders
    fn just_past(set: impl Fn(&mut Summary, bool), text: &str) {
        let mut s = summaries();
        set(&mut s[1], false);
        assert!(judge(&s, &targets()).is_ok(), "just inside: {}", error(&s));
        set(&mut s[1], true);
        assert!(error(&s).contains(text), "{}", error(&s));
        s.reverse();
        assert!(error(&s).contains(text), "{}", error(&s));
        let mut s = summaries();
        set(&mut s[0], true);
        s[0].corner = "ff_cold".into();
        assert!(error(&s).contains("ff_cold"), "{}", error(&s));
    }

    #[test]
    fn a_sample_inside_every_limit_passes() {
        judge(&summaries(), &targets()).unwrap();
    }

    #[test]
    fn each_headroom_limit_fails_just_past_it_and_names_the_corner() {
        let t = targets();
        let l = &t.limits;
        let (pt, pr) = (t.timing.pt_ns[1] - t.timing.pt_ns[0], t.timing.pr_ns[1] - t.timing.pr_ns[0]);
        let step = |past: bool| if past { 1.001 } else { 0.999 };
        let out = l.out_min_above_vss;
        just_past(move |s, past| s.vout_low = out / step(past), "detect at ss_hot: follower XMF_* output is");
        let margin = l.saturation_margin_min;
        just_past(move |s, past| s.follower_margin = margin / step(past), "detect at ss_hot: follower XMF_* is");
        just_past(move |s, past| s.sink_margin = margin / step(past), "detect at ss_hot: sink XMSK_*");
        just_past(move |s, past| s.clamp_ns = pt * step(past), "detect at ss_hot: clamp XMCP_* settles");
        just_past(move |s, past| s.plate_ns = pt * step(past), "detect at ss_hot: plate TGs XMPN_*, XMPP_* settles");
        just_past(move |s, past| s.reset_ns = pr * step(past), "detect at ss_hot: plate reset PMOS XMPA_* settles");
        let latch = l.latch_margin_min_ns;
        just_past(move |s, past| s.latch_margin_ns = latch / step(past), "detect at ss_hot: clamp latch XML*");
        let supply = l.supply_max_ua;
        just_past(move |s, past| s.supply_ua = supply * step(past), "detect at ss_hot: the cell draws");
        let vref = l.vref_current_max_ua;
        just_past(move |s, past| s.vref_low_ua = vref * step(past), "detect at ss_hot: the reference plates draw");
    }

    #[test]
    fn each_miss_is_listed_just_past_its_target_and_names_the_worse_corner() {
        let t = targets();
        let cases: [(fn(&mut Summary, f64), f64, &str); 3] = [
            (|s, v| s.settle_ns = v, 0.8, "the outputs settle"),
            (|s, v| s.carry = v, t.limits.p1_carry_max, "the flying caps keep"),
            (|s, v| s.sigma_followers_mv = v, t.follower.sigma_max_mv, "the followers' offset share"),
        ];
        for (set, limit, text) in cases {
            let mut s = summaries();
            set(&mut s[1], limit * 0.999);
            assert!(summary_misses(&s, &t).is_empty(), "{:?}", summary_misses(&s, &t));
            set(&mut s[1], limit * 1.001);
            set(&mut s[0], limit * 1.0005);
            for order in 0..2 {
                let list = summary_misses(&s, &t);
                assert_eq!(list.len(), 1, "{:?}", list);
                assert!(list[0].contains(text) && list[0].contains("detect at ss_hot"), "{:?}", list);
                if order == 0 {
                    s.reverse();
                }
            }
            set(&mut s[0], f64::NAN);
            assert_eq!(summary_misses(&s, &t).len(), 1);
        }
    }

    fn standing(label: &str, worst_ua: f64, misses: usize, sigma_mv: f64) -> Standing {
        Standing { label: label.into(), worst_ua, worst_corner: "ff_hot".into(), vref_ua: 12.0, misses, sigma_mv }
    }

    #[test]
    fn the_choice_keeps_within_the_lines_and_takes_the_fewest_misses_then_the_least_offset() {
        let l = targets().limits;
        // just over the supply line loses to a worse candidate just under it
        let s = vec![standing("over", l.supply_max_ua * 1.001, 1, 2.0), standing("under", l.supply_max_ua * 0.999, 3, 4.0)];
        assert_eq!(choose(&s, &l).unwrap(), 1);
        // fewer misses beat a smaller offset, in both orders
        let s = vec![standing("a", 100.0, 2, 3.0), standing("b", 100.0, 3, 2.0)];
        assert_eq!(choose(&s, &l).unwrap(), 0);
        let s = vec![standing("b", 100.0, 3, 2.0), standing("a", 100.0, 2, 3.0)];
        assert_eq!(choose(&s, &l).unwrap(), 1);
        // equal misses: the smaller offset, in both orders
        let s = vec![standing("a", 100.0, 2, 3.0), standing("b", 100.0, 2, 2.9)];
        assert_eq!(choose(&s, &l).unwrap(), 1);
        let s = vec![standing("b", 100.0, 2, 2.9), standing("a", 100.0, 2, 3.0)];
        assert_eq!(choose(&s, &l).unwrap(), 0);
        // a VREF current just over its line and a NaN never win
        let mut s = vec![standing("vref", 100.0, 0, 1.0), standing("nan", 100.0, 0, f64::NAN), standing("plain", 100.0, 1, 5.0)];
        s[0].vref_ua = l.vref_current_max_ua * 1.001;
        assert_eq!(choose(&s, &l).unwrap(), 2);
        s[2].worst_ua = f64::NAN;
        assert!(choose(&s, &l).is_err());
    }

    #[test]
    fn no_candidate_within_the_line_fails_naming_the_least() {
        let l = targets().limits;
        let s = vec![standing("kc 0.6", 150.0, 0, 1.0), standing("kc 0.5", 140.0, 0, 1.0)];
        let e = choose(&s, &l).unwrap_err().0;
        assert!(e.contains("the least draws 140.0 uA at ff_hot (kc 0.5)"), "{}", e);
        assert!(choose(&[], &l).unwrap_err().0.contains("no candidate"));
    }

    #[test]
    fn the_fewest_units_that_settle_are_taken_and_none_fails_naming_the_last() {
        // 1 ns over the units, so 4 units give 0.25 ns
        let mut tau = |units: u32| Ok((1.0 / units as f64, "ss_cold".to_string()));
        assert_eq!(units_for(0.25 * 1.001, 16, "clamp", &mut tau).unwrap(), 4);
        assert_eq!(units_for(0.25 * 0.999, 16, "clamp", &mut tau).unwrap(), 5);
        let e = units_for(0.05, 16, "clamp XMCP_*", &mut tau).unwrap_err().0;
        assert!(e.contains("clamp XMCP_* of up to 16 fingers does not settle within 0.05 ns: 0.062 ns at ss_cold with 16 fingers"), "{}", e);
        let mut broken = |_: u32| Ok((f64::NAN, "tt".to_string()));
        assert!(units_for(1.0, 4, "plate TGs", &mut broken).is_err());
    }

    #[test]
    fn a_nan_figure_fails() {
        let mut s = summaries();
        s[0].plate_ns = f64::NAN;
        assert!(error(&s).contains("detect at tt: plate TGs"), "{}", error(&s));
        assert!(judge(&[], &targets()).is_err());
    }
}
