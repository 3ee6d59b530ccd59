// ============================================================================
// budget.rs  Supply current of detect by group
// ============================================================================

use super::model::{Mos, Tables};
use super::{DetectSizes, Pair, Targets, NMOS, PMOS};
use crate::device::{Corner, Device, VDD};
use crate::Error;

/// Supply current lines in uA.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Budget {
    pub sinks: f64,
    pub bias: f64,
    pub clamps: f64,
    pub plates: f64,
    pub sampler: f64,
}

impl Budget {
    pub fn total(&self) -> f64 {
        self.sinks + self.bias + self.clamps + self.plates + self.sampler
    }

    pub fn lines(&self) -> [(&'static str, f64); 6] {
        [
            ("sinks and follower outputs", self.sinks),
            ("IBIAS (static)", self.bias),
            ("clamps, dummies, latch and their drivers", self.clamps),
            ("plate networks and the PR chain", self.plates),
            ("sampler gates and the P1 chain", self.sampler),
            ("total", self.total()),
        ]
    }
}

/// One internal clock node: the gate that drives it and what it drives.
struct Node<'a> {
    driver: &'a Pair,
    loads: Vec<(&'static str, &'a Device, f64, f64)>,
}

impl Node<'_> {
    /// Charge per volt of one rising edge: the gates it drives, and the
    /// drain junctions and Miller overlaps of its own driver.
    fn capacitance(&self, tables: &Tables, corner: &Corner) -> Result<f64, Error> {
        let mut c = 0.0;
        for (model, device, count, source) in &self.loads {
            let mos = tables.device(model, corner, device, 1)?;
            // a negative source marks a TG device with its dummy beside it
            c += count * if *source < 0.0 { mos.gate_switching_paired(-source)? } else { mos.gate_switching(*source)? };
        }
        let n: Mos = tables.device(NMOS, corner, &self.driver.n, 1)?;
        let p: Mos = tables.device(PMOS, corner, &self.driver.p, 1)?;
        let (pn, pp) = (n.at(VDD, 0.5 * VDD, 0.0)?, p.at(VDD, 0.5 * VDD, 0.0)?);
        Ok(c + n.junction(0.5 * VDD)? + p.junction(0.5 * VDD)? + 2.0 * (pn.cgdol + pp.cgdol))
    }
}

/// A gate's input: both devices with their sources on the rails.
fn input(pair: &Pair, count: f64) -> [(&'static str, &Device, f64, f64); 2] {
    [(NMOS, &pair.n, count, 0.0), (PMOS, &pair.p, count, 0.0)]
}

/// Static currents from the mirror ratio, the followers' charge of their
/// outputs back up each period (`follower_swing`, uA each), and C V f of
/// every internal clock node once a period. PR, PT and P1 are driven from outside, so the gates
/// on them are left out.
pub(crate) fn budget(targets: &Targets, tables: &Tables, sizes: &DetectSizes, corner: &Corner, ibias: f64, follower_swing: f64) -> Result<Budget, Error> {
    let f_reset = 1e6 * targets.timing.f_reset_mhz;
    let f_sample = 1e6 * targets.timing.f_sample_mhz;
    let (g, s, p, sampler) = (&sizes.gates, &sizes.sensor, &sizes.plates, &sizes.sampler);
    let current = |nodes: &[Node], f: f64| -> Result<f64, Error> {
        let mut c = 0.0;
        for node in nodes {
            c += node.capacitance(tables, corner)?;
        }
        Ok(1e6 * c * VDD * f)
    };

    // PRA, PRD, PRV, PRF and PRB. The plate devices switch against sources
    // at VRST and at the level. Each TG device has its dummy on the other
    // phase, which takes its channel charge back through the node, so the
    // drivers supply only overlaps and depletion.
    let (vrst, level) = (targets.timing.vrst, targets.timing.nominal);
    let (tg_n, tg_p) = ((NMOS, &p.tg.n, 4.0, -level), (PMOS, &p.tg.p, 4.0, -(VDD - level)));
    let mut prv = vec![(PMOS, &p.reset, 4.0, VDD - vrst)];
    prv.extend(input(&g.plate_driver, 1.0));
    let mut prf = vec![tg_p, tg_n];
    prf.extend(input(&g.plate_driver, 1.0));
    let plates = [
        Node { driver: &g.pr_input, loads: input(&g.pr_chain, 1.0).to_vec() },
        Node { driver: &g.pr_chain, loads: input(&g.plate_driver, 1.0).to_vec() },
        Node { driver: &g.plate_driver, loads: prv },
        Node { driver: &g.plate_driver, loads: prf },
        Node { driver: &g.plate_driver, loads: vec![tg_n, tg_p] },
    ];

    // QB, Q, CLBS, CLBR, CLS and CLR
    let mut q = input(&g.latch, 1.0).to_vec();
    q.extend(input(&g.clamp_nor, 1.0));
    let mut clb = vec![(PMOS, &s.clamp, 1.0, 0.0)];
    clb.extend(input(&g.clamp_inverter, 1.0));
    let clamps = [
        Node { driver: &g.latch, loads: input(&g.latch, 1.0).to_vec() },
        Node { driver: &g.latch, loads: q },
        Node { driver: &g.clamp_nor, loads: clb.clone() },
        Node { driver: &g.clamp_nor, loads: clb },
        Node { driver: &g.clamp_inverter, loads: vec![(PMOS, &s.dummy, 1.0, 0.0)] },
        Node { driver: &g.clamp_inverter, loads: vec![(PMOS, &s.dummy, 1.0, 0.0)] },
    ];

    // P1B, P1X, P1Y, P1D and SH
    let out = targets.sampler.signal_low + 0.5 * (targets.sampler.signal_high - targets.sampler.signal_low);
    let mut p1b = vec![(PMOS, &sampler.tg.p, 4.0, VDD - out)];
    p1b.extend(input(&g.delay, 1.0));
    let samplers = [
        Node { driver: &g.p1_inverter, loads: p1b },
        Node { driver: &g.delay, loads: input(&g.delay, 1.0).to_vec() },
        Node { driver: &g.delay, loads: input(&g.delay, 1.0).to_vec() },
        Node { driver: &g.delay, loads: input(&g.share_nor, 1.0).to_vec() },
        Node { driver: &g.share_nor, loads: vec![(NMOS, &sampler.switch, 4.0, 0.0)] },
    ];

    Ok(Budget {
        sinks: 1e6 * 2.0 * sizes.sink_current(ibias) + 2.0 * follower_swing,
        bias: 1e6 * ibias,
        clamps: current(&clamps, f_reset)?,
        plates: current(&plates, f_reset)?,
        sampler: current(&samplers, f_sample)?,
    })
}
