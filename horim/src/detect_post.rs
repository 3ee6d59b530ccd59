// ============================================================================
// detect_post.rs  Figures of the detect benches from their logs
// ============================================================================

use crate::post::{figure_lines, log_option, log_values, read};
use crate::Error;

const DETECT_SWEEP_USAGE: &str = "usage: horim post detect-sweep [--log FILE]";
const CHARGE_LOAD_USAGE: &str = "usage: horim post charge-load [--log FILE]";
const CM_DIFF_USAGE: &str = "usage: horim post cm-diff [--log FILE]";

/// e of +20 mV against e of -20 mV
const STEP_SPAN: f64 = 0.04;

// ---------------------------------------------------------------------------
// Gain
// ---------------------------------------------------------------------------

/// X+ - X- per volt of e, from the +20 mV and -20 mV samples
pub fn gain(positive: f64, negative: f64, from: &str) -> Result<f64, Error> {
    let gain = (positive - negative) / STEP_SPAN;
    if gain == 0.0 || !gain.is_finite() {
        return Err(format!("detect_gain is {} ({} over 40 mV), so no error can be referred to the input", gain, from).into());
    }
    Ok(gain)
}

/// Input-referred error in mV
fn referred_mv(sample: f64, gain: f64) -> f64 {
    sample / gain * 1000.0
}

// ---------------------------------------------------------------------------
// detect_sweep
// ---------------------------------------------------------------------------

pub const LEVELS: usize = 5;
pub const ARRIVALS: usize = 3;
pub const STEPS: usize = 3;

/// 0.6 V and the unshifted package
const NOMINAL_LEVEL: usize = 2;
const NOMINAL_ARRIVAL: usize = 1;

/// Reset level of a log that does not print vrst_v
pub const DEFAULT_VRST: f64 = 0.9;

/// X+ - X- by level (0.35 V + 0.125 V i), arrival (-100 ps, 0, +100 ps)
/// and step (e = 0, +20 mV, -20 mV)
pub type Samples = [[[f64; STEPS]; ARRIVALS]; LEVELS];

/// One value per level and arrival
pub type ByArrival = [[f64; ARRIVALS]; LEVELS];

/// A detect_sweep log: the samples, the lift of INP and INN over the bare
/// pair at the end of the e = 0 P1 and the CM of X after that sharing in V,
/// the gate margin per level in s, and the reset level
#[derive(Clone, Debug, PartialEq)]
pub struct Sweep {
    pub samples: Samples,
    pub lift_p: ByArrival,
    pub lift_n: ByArrival,
    pub xcm: ByArrival,
    pub gate_margin: [f64; LEVELS],
    pub vrst: f64,
}

pub fn level(index: usize) -> f64 {
    0.35 + 0.125 * index as f64
}

pub fn sample_name(level: usize, arrival: usize, step: usize) -> String {
    format!("x_{}_{}_{}", level, arrival, step)
}

pub fn sweep_values(log: &str) -> Result<Sweep, Error> {
    let families = ["x_", "lift_p_", "lift_n_", "xcm_", "gate_margin_"];
    let mut names = Vec::new();
    for level in 0..LEVELS {
        for arrival in 0..ARRIVALS {
            names.extend((0..STEPS).map(|step| sample_name(level, arrival, step)));
            names.extend(["lift_p_", "lift_n_", "xcm_"].map(|f| format!("{}{}_{}", f, level, arrival)));
        }
        names.push(format!("gate_margin_{}", level));
    }
    let values = log_values(log, &names, &families)?;
    let by_arrival = |family: &str| -> ByArrival { std::array::from_fn(|l| std::array::from_fn(|a| values[&format!("{}{}_{}", family, l, a)])) };
    Ok(Sweep {
        samples: std::array::from_fn(|l| std::array::from_fn(|a| std::array::from_fn(|s| values[&sample_name(l, a, s)]))),
        lift_p: by_arrival("lift_p_"),
        lift_n: by_arrival("lift_n_"),
        xcm: by_arrival("xcm_"),
        gate_margin: std::array::from_fn(|l| values[&format!("gate_margin_{}", l)]),
        vrst: optional_value(log, "vrst_v", DEFAULT_VRST)?,
    })
}

/// A value that the log may leave out, else exactly once
fn optional_value(log: &str, name: &str, default: f64) -> Result<f64, Error> {
    let printed = log.lines().any(|l| l.trim().split(|c: char| c == '=' || c.is_whitespace()).next() == Some(name));
    if !printed {
        return Ok(default);
    }
    Ok(log_values(log, &[name.to_string()], &[])?[name])
}

/// CM sensitivity against 0.6 V at the nominal arrival, arrival shift
/// against the nominal arrival at the same level and step
pub fn sweep_figures(sweep: &Sweep) -> Result<Vec<(&'static str, f64)>, Error> {
    let samples = &sweep.samples;
    let nominal = samples[NOMINAL_LEVEL][NOMINAL_ARRIVAL];
    let gain = gain(nominal[1], nominal[2], "x_2_1_1 - x_2_1_2")?;

    let mut error = [[[0.0; STEPS]; ARRIVALS]; LEVELS];
    for level in 0..LEVELS {
        for arrival in 0..ARRIVALS {
            for step in 0..STEPS {
                error[level][arrival][step] = referred_mv(samples[level][arrival][step], gain);
                if !error[level][arrival][step].is_finite() {
                    return Err(format!("{} over the gain {} is not finite", sample_name(level, arrival, step), gain).into());
                }
            }
        }
    }

    let mut sensitivity: f64 = 0.0;
    let mut arrival_shift: f64 = 0.0;
    for by_arrival in &error {
        for step in 0..STEPS {
            let on_time = by_arrival[NOMINAL_ARRIVAL][step];
            sensitivity = sensitivity.max((on_time - error[NOMINAL_LEVEL][NOMINAL_ARRIVAL][step]).abs());
            arrival_shift = arrival_shift.max((by_arrival[0][step] - on_time).abs());
            arrival_shift = arrival_shift.max((by_arrival[2][step] - on_time).abs());
        }
    }

    let (cl_min, cl_max) = lift_load(sweep)?;
    let xcm = sweep.xcm.iter().flatten().copied();
    Ok(vec![
        ("detect_gain", gain),
        ("cm_sensitivity_mv", sensitivity),
        ("arrival_shift_mv", arrival_shift),
        ("offset_nominal_mv", error[NOMINAL_LEVEL][NOMINAL_ARRIVAL][0]),
        ("lift_cl_min_ff", cl_min),
        ("lift_cl_max_ff", cl_max),
        ("lift_line_mv", lift_line_mv(sweep)),
        ("xcm_min_v", xcm.clone().fold(f64::INFINITY, f64::min)),
        ("xcm_max_v", xcm.fold(f64::NEG_INFINITY, f64::max)),
        ("gate_margin_ps", sweep.gate_margin.iter().copied().fold(f64::INFINITY, f64::min) * 1e12),
    ])
}

/// `horim post detect-sweep`
pub fn detect_sweep(args: &[String]) -> Result<String, Error> {
    let path = log_option("detect-sweep", DETECT_SWEEP_USAGE, args, std::env::var("SIGNOFF_DIR").ok())?;
    let log = read("detect-sweep", &path)?;
    let figures = sweep_values(&log).and_then(|s| sweep_figures(&s)).and_then(|f| figure_lines(&f));
    figures.map_err(|e| Error::from(format!("post detect-sweep: {}: {}", path.display(), e)))
}

// ---------------------------------------------------------------------------
// Lift of the nodes
// ---------------------------------------------------------------------------

/// Smallest and largest C_L in fF that a lift shows: lift / (VRST - level)
/// on the 1 pF node, over both nodes, levels and arrivals
pub fn lift_load(sweep: &Sweep) -> Result<(f64, f64), Error> {
    let top = level(LEVELS - 1);
    if sweep.vrst <= top {
        return Err(format!("vrst_v = {} is not above the highest level {} V, so no lift gives a C_L", sweep.vrst, top).into());
    }
    let mut least = f64::INFINITY;
    let mut greatest = f64::NEG_INFINITY;
    for lifts in [&sweep.lift_p, &sweep.lift_n] {
        for (index, by_arrival) in lifts.iter().enumerate() {
            for lift in by_arrival {
                let load = lift / (sweep.vrst - level(index)) * 1000.0;
                least = least.min(load);
                greatest = greatest.max(load);
            }
        }
    }
    Ok((least, greatest))
}

/// Largest distance in mV of a lift from the least-squares line through the
/// five levels of its node and arrival
pub fn lift_line_mv(sweep: &Sweep) -> f64 {
    let mean_level = (0..LEVELS).map(level).sum::<f64>() / LEVELS as f64;
    let spread: f64 = (0..LEVELS).map(|l| (level(l) - mean_level).powi(2)).sum();
    let mut worst: f64 = 0.0;
    for lifts in [&sweep.lift_p, &sweep.lift_n] {
        for arrival in 0..ARRIVALS {
            let lift = |l: usize| lifts[l][arrival];
            let mean_lift = (0..LEVELS).map(lift).sum::<f64>() / LEVELS as f64;
            let slope = (0..LEVELS).map(|l| (level(l) - mean_level) * (lift(l) - mean_lift)).sum::<f64>() / spread;
            for l in 0..LEVELS {
                worst = worst.max((lift(l) - mean_lift - slope * (level(l) - mean_level)).abs() * 1000.0);
            }
        }
    }
    worst
}

// ---------------------------------------------------------------------------
// charge_load
// ---------------------------------------------------------------------------

pub const FIRST_PERIOD: usize = 2;
pub const LAST_PERIOD: usize = 13;
pub const PAIRS: usize = 3;

const PERIODS: usize = LAST_PERIOD - FIRST_PERIOD + 1;

/// Differential charge error in fC and the node voltages at the end of P1,
/// by period from FIRST_PERIOD, and the highest sensor gate voltage
#[derive(Clone, Debug, PartialEq)]
pub struct Periods {
    pub charge_diff: [f64; PERIODS],
    pub hold_p: [f64; PERIODS],
    pub hold_n: [f64; PERIODS],
    pub gate_peak_v: f64,
}

pub fn charge_periods(log: &str) -> Result<Periods, Error> {
    let families = ["charge_diff_", "hold_p_", "hold_n_"];
    let mut names: Vec<String> = (FIRST_PERIOD..=LAST_PERIOD).flat_map(|p| families.map(|f| format!("{}{:02}", f, p))).collect();
    names.push("gate_peak_v".into());
    let values = log_values(log, &names, &families)?;
    let series = |family: &str| -> [f64; PERIODS] { std::array::from_fn(|k| values[&format!("{}{:02}", family, FIRST_PERIOD + k)]) };
    Ok(Periods { charge_diff: series("charge_diff_"), hold_p: series("hold_p_"), hold_n: series("hold_n_"), gate_peak_v: values["gate_peak_v"] })
}

/// Pair q holds periods 2 + 4q to 5 + 4q, and P1 falls in the even ones.
/// The last period with P1 (4 + 4q) is set against the last one without
/// (5 + 4q), and that one against the one two before it for the resolution.
/// The gate peak goes out as the deck printed it.
pub fn charge_figures(periods: &Periods) -> Result<Vec<(&'static str, f64)>, Error> {
    let at = |series: &[f64; PERIODS], period: usize| series[period - FIRST_PERIOD];
    let highest = periods.charge_diff.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    let lowest = periods.charge_diff.iter().copied().fold(f64::INFINITY, f64::min);

    let mut step: f64 = 0.0;
    let mut hold: f64 = 0.0;
    let mut repeat: f64 = 0.0;
    for pair in 0..PAIRS {
        let with = 4 * pair + 4;
        let without = 4 * pair + 5;
        step = step.max((at(&periods.charge_diff, with) - at(&periods.charge_diff, without)).abs());
        hold = hold.max((at(&periods.hold_p, with) - at(&periods.hold_p, without)).abs() * 1000.0);
        hold = hold.max((at(&periods.hold_n, with) - at(&periods.hold_n, without)).abs() * 1000.0);
        repeat = repeat.max((at(&periods.charge_diff, without) - at(&periods.charge_diff, without - 2)).abs());
    }

    Ok(vec![
        ("charge_spread_fc", highest - lowest),
        ("charge_step_fc", step),
        ("hold_step_mv", hold),
        ("charge_repeat_fc", repeat),
        ("gate_peak_v", periods.gate_peak_v),
    ])
}

/// `horim post charge-load`
pub fn charge_load(args: &[String]) -> Result<String, Error> {
    let path = log_option("charge-load", CHARGE_LOAD_USAGE, args, std::env::var("SIGNOFF_DIR").ok())?;
    let log = read("charge-load", &path)?;
    let figures = charge_periods(&log).and_then(|p| charge_figures(&p)).and_then(|f| figure_lines(&f));
    figures.map_err(|e| Error::from(format!("post charge-load: {}: {}", path.display(), e)))
}

// ---------------------------------------------------------------------------
// cm_diff
// ---------------------------------------------------------------------------

/// X+ - X- with both inputs at 0.6 V (e = 0, +20 mV, -20 mV) and at
/// 0.85 V and 0.35 V (e = 0); average supply and VREF currents in uA; CM
/// of X after the e = 0 sharing of either run
#[derive(Clone, Debug, PartialEq)]
pub struct CmDiff {
    pub sample_zero: f64,
    pub sample_pos: f64,
    pub sample_neg: f64,
    pub sample_diff: f64,
    pub supply_equal_ua: f64,
    pub supply_diff_ua: f64,
    pub vref_equal_ua: f64,
    pub xcm_equal: f64,
    pub xcm_diff: f64,
}

pub fn cm_diff_values(log: &str) -> Result<CmDiff, Error> {
    let names: Vec<String> = ["sample_zero", "sample_pos", "sample_neg", "sample_diff", "supply_equal_ua", "supply_diff_ua", "vref_equal_ua", "xcm_equal", "xcm_diff"]
        .map(String::from)
        .to_vec();
    let values = log_values(log, &names, &[])?;
    Ok(CmDiff {
        sample_zero: values["sample_zero"],
        sample_pos: values["sample_pos"],
        sample_neg: values["sample_neg"],
        sample_diff: values["sample_diff"],
        supply_equal_ua: values["supply_equal_ua"],
        supply_diff_ua: values["supply_diff_ua"],
        vref_equal_ua: values["vref_equal_ua"],
        xcm_equal: values["xcm_equal"],
        xcm_diff: values["xcm_diff"],
    })
}

pub fn cm_diff_figures(values: &CmDiff) -> Result<Vec<(&'static str, f64)>, Error> {
    let gain = gain(values.sample_pos, values.sample_neg, "sample_pos - sample_neg")?;
    Ok(vec![
        ("detect_gain", gain),
        ("cm_diff_error_mv", referred_mv(values.sample_diff - values.sample_zero, gain)),
        ("supply_current_ua", values.supply_equal_ua.max(values.supply_diff_ua)),
        ("vref_current_ua", values.vref_equal_ua),
        ("xcm_min_v", values.xcm_equal.min(values.xcm_diff)),
        ("xcm_max_v", values.xcm_equal.max(values.xcm_diff)),
    ])
}

/// `horim post cm-diff`
pub fn cm_diff(args: &[String]) -> Result<String, Error> {
    let path = log_option("cm-diff", CM_DIFF_USAGE, args, std::env::var("SIGNOFF_DIR").ok())?;
    let log = read("cm-diff", &path)?;
    let figures = cm_diff_values(&log).and_then(|v| cm_diff_figures(&v)).and_then(|f| figure_lines(&f));
    figures.map_err(|e| Error::from(format!("post cm-diff: {}: {}", path.display(), e)))
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    /// e of each step in mV
    const STEP_MV: [f64; STEPS] = [0.0, 20.0, -20.0];

    /// One line as the decks print it
    fn line(name: &str, value: f64) -> String {
        format!("{} = {:.17e}\n", name, value)
    }

    /// Lift of a node loaded by exactly 60 fF, reset to 0.9 V
    fn sixty_ff(index: usize) -> f64 {
        0.06 * (DEFAULT_VRST - level(index))
    }

    /// A detect_sweep whose input-referred error is e + extra(level, arrival,
    /// step) mV, both nodes lifted as by 60 fF, X at 0.45 V and 150 ps of
    /// gate margin
    fn sweep_of(gain: f64, extra: &dyn Fn(usize, usize, usize) -> f64) -> Sweep {
        Sweep {
            samples: std::array::from_fn(|l| std::array::from_fn(|a| std::array::from_fn(|s| gain * (STEP_MV[s] + extra(l, a, s)) / 1000.0))),
            lift_p: std::array::from_fn(|l| [sixty_ff(l); ARRIVALS]),
            lift_n: std::array::from_fn(|l| [sixty_ff(l); ARRIVALS]),
            xcm: [[0.45; ARRIVALS]; LEVELS],
            gate_margin: [150e-12; LEVELS],
            vrst: DEFAULT_VRST,
        }
    }

    /// The log in the deck's order, with the measure lines between
    fn sweep_text(sweep: &Sweep) -> String {
        let mut text = String::from("Circuit: detect_sweep\n");
        text.push_str(&line("vrst_v", sweep.vrst));
        for level in 0..LEVELS {
            for arrival in 0..ARRIVALS {
                text.push_str("xzero               =  4.567000e-04\nliftp               =  2.691635e-02\n");
                for step in 0..STEPS {
                    text.push_str(&line(&sample_name(level, arrival, step), sweep.samples[level][arrival][step]));
                }
                text.push_str(&line(&format!("lift_p_{}_{}", level, arrival), sweep.lift_p[level][arrival]));
                text.push_str(&line(&format!("lift_n_{}_{}", level, arrival), sweep.lift_n[level][arrival]));
                text.push_str(&line(&format!("xcm_{}_{}", level, arrival), sweep.xcm[level][arrival]));
                if arrival == NOMINAL_ARRIVAL {
                    text.push_str("offn                =  1.135000e-08\n");
                    text.push_str(&line(&format!("gate_margin_{}", level), sweep.gate_margin[level]));
                }
            }
        }
        text
    }

    fn sweep_log(gain: f64, extra: &dyn Fn(usize, usize, usize) -> f64) -> String {
        sweep_text(&sweep_of(gain, extra))
    }

    fn sweep(log: &str) -> Result<String, Error> {
        figure_lines(&sweep_figures(&sweep_values(log)?)?)
    }

    /// The figures of a sweep, after a check that the log reads back
    fn sweep_report(sweep: &Sweep) -> String {
        let read = sweep_values(&sweep_text(sweep)).unwrap();
        assert_eq!(&read, sweep);
        figure_lines(&sweep_figures(&read).unwrap()).unwrap()
    }

    /// A figure within 1e-9 of its value
    fn near(report: &str, name: &str, value: f64) {
        let printed = figure(report, name);
        assert!((printed - value).abs() < 1e-9, "{} = {}, not {}\n{}", name, printed, value, report);
    }

    fn figure(report: &str, name: &str) -> f64 {
        let line = report.lines().find(|l| l.starts_with(&format!("{} = ", name))).unwrap();
        line.split(" = ").nth(1).unwrap().parse().unwrap()
    }

    // -----------------------------------------------------------------------
    // detect_sweep
    // -----------------------------------------------------------------------

    #[test]
    fn the_sweep_figures_match_a_hand_calculation() {
        // 1.2 mV offset everywhere, 0.8 mV more at 0.35 V, 0.3 mV less at
        // 0.725 V when late with e = -20 mV: x_2_1_1 = 0.5 * 21.2 mV and
        // x_2_1_2 = 0.5 * -18.8 mV, so the gain is 20 mV / 40 mV = 0.5
        let extra = |level, arrival, step| {
            1.2 + match (level, arrival, step) {
                (0, _, _) => 0.8,
                (3, 2, 2) => -0.3,
                _ => 0.0,
            }
        };
        let log = sweep_log(0.5, &extra);
        assert!(log.contains("x_2_1_1 = 1.06"), "{}", log);
        assert!(log.contains("x_2_1_2 = -9.4"), "{}", log);
        let text = sweep(&log).unwrap();
        assert!(text.starts_with("detect_gain = 0.5\ncm_sensitivity_mv = 0.8\narrival_shift_mv = 0.3\noffset_nominal_mv = 1.2\n"), "{}", text);
    }

    #[test]
    fn the_offset_keeps_its_sign_at_either_sign_of_the_gain() {
        for gain in [0.5, -0.5] {
            let text = sweep(&sweep_log(gain, &|_, _, _| -0.7)).unwrap();
            assert_eq!(figure(&text, "detect_gain"), gain);
            assert_eq!(figure(&text, "offset_nominal_mv"), -0.7);
            assert_eq!(figure(&text, "cm_sensitivity_mv"), 0.0);
            assert_eq!(figure(&text, "arrival_shift_mv"), 0.0);
        }
    }

    #[test]
    fn the_worst_level_counts_first_or_last() {
        for (first, last) in [(0.8, -0.5), (0.5, -0.8)] {
            let extra = |level, _, step| match (level, step) {
                (0, 0) => first,
                (4, 2) => last,
                _ => 0.0,
            };
            let text = sweep(&sweep_log(0.5, &extra)).unwrap();
            assert_eq!(figure(&text, "cm_sensitivity_mv"), 0.8, "{}", text);
            assert_eq!(figure(&text, "arrival_shift_mv"), 0.0, "{}", text);
        }
    }

    #[test]
    fn the_early_and_the_late_arrival_both_count() {
        for (early, late) in [(0.3, -0.2), (-0.2, 0.3)] {
            let extra = |level, arrival, step| match (level, arrival, step) {
                (4, 0, 0) => early,
                (0, 2, 2) => late,
                _ => 0.0,
            };
            let text = sweep(&sweep_log(0.5, &extra)).unwrap();
            assert_eq!(figure(&text, "arrival_shift_mv"), 0.3, "{}", text);
            assert_eq!(figure(&text, "cm_sensitivity_mv"), 0.0, "{}", text);
        }
    }

    #[test]
    fn the_arrival_shift_is_taken_at_its_own_level() {
        // 0.85 V sits 2 mV above 0.6 V at every arrival, 0.4 mV more when early
        let extra = |level, arrival, _| match (level, arrival) {
            (4, 0) => 2.4,
            (4, _) => 2.0,
            _ => 0.0,
        };
        let text = sweep(&sweep_log(0.5, &extra)).unwrap();
        assert_eq!(figure(&text, "cm_sensitivity_mv"), 2.0, "{}", text);
        assert_eq!(figure(&text, "arrival_shift_mv"), 0.4, "{}", text);
    }

    #[test]
    fn a_missing_duplicated_or_garbled_sample_fails() {
        let good = sweep_log(0.5, &|_, _, _| 1.0);
        assert!(sweep(&good).is_ok());
        let missing: String = good.lines().filter(|l| !l.starts_with("x_4_2_2 ")).map(|l| format!("{}\n", l)).collect();
        assert_eq!(sweep(&missing).unwrap_err().0, "no line x_4_2_2");
        assert_eq!(sweep(&(good.clone() + "x_0_0_0 = 1e-3\n")).unwrap_err().0, "x_0_0_0 is printed twice");

        let value = |name: &str| good.lines().find(|l| l.starts_with(&format!("{} ", name))).unwrap().to_string();
        let garbled = good.replace(&value("x_1_2_0"), "x_1_2_0 = failed");
        assert_eq!(sweep(&garbled).unwrap_err().0, "x_1_2_0 = 'failed' is not a number");
        let nan = good.replace(&value("x_3_0_1"), "x_3_0_1 = nan");
        assert_eq!(sweep(&nan).unwrap_err().0, "x_3_0_1 = NaN is not finite");
        let infinite = good.replace(&value("x_3_0_1"), "x_3_0_1 = -inf");
        assert_eq!(sweep(&infinite).unwrap_err().0, "x_3_0_1 = -inf is not finite");
        assert_eq!(sweep(&(good.clone() + "x_5_0_0 = 1e-3\n")).unwrap_err().0, "garbled line 'x_5_0_0 = 1e-3'");
        assert_eq!(sweep(&(good + "x_0_0_0\n")).unwrap_err().0, "garbled line 'x_0_0_0'");
    }

    #[test]
    fn a_zero_gain_fails() {
        // both steps of 0.6 V at the nominal arrival sampled alike
        let error = sweep(&sweep_log(0.5, &|level, arrival, step| if (level, arrival, step) == (2, 1, 2) { 40.0 } else { 0.0 })).unwrap_err();
        assert_eq!(error.0, "detect_gain is 0 (x_2_1_1 - x_2_1_2 over 40 mV), so no error can be referred to the input");
        assert!(sweep(&sweep_log(0.0, &|_, _, _| 0.0)).unwrap_err().0.starts_with("detect_gain is 0 "));
    }

    #[test]
    fn the_lift_and_x_figures_match_a_hand_calculation() {
        // INN at 0.85 V when late lifts 3.5 mV, 0.5 mV over 60 fF: 3.5 mV /
        // 50 mV is 70 fF; that end level sits 0.5 mV * (1 - 1/5 - 0.25^2 /
        // 0.15625) = 0.2 mV off its line
        let mut data = sweep_of(0.5, &|_, _, _| 0.0);
        data.lift_n[4][2] = 0.0035;
        data.xcm[1][0] = 0.43;
        data.xcm[3][2] = 0.47;
        data.gate_margin[3] = 120e-12;
        let text = sweep_report(&data);
        let names: Vec<&str> = text.lines().map(|l| l.split(" = ").next().unwrap()).collect();
        assert_eq!(
            names,
            ["detect_gain", "cm_sensitivity_mv", "arrival_shift_mv", "offset_nominal_mv", "lift_cl_min_ff", "lift_cl_max_ff", "lift_line_mv", "xcm_min_v", "xcm_max_v", "gate_margin_ps"]
        );
        near(&text, "lift_cl_min_ff", 60.0);
        near(&text, "lift_cl_max_ff", 70.0);
        near(&text, "lift_line_mv", 0.2);
        assert_eq!(figure(&text, "xcm_min_v"), 0.43);
        assert_eq!(figure(&text, "xcm_max_v"), 0.47);
        assert_eq!(figure(&text, "gate_margin_ps"), 120.0);

        // 1 mV more on INP at 0.6 V: 19 mV / 0.3 V is 63.33 fF, and the
        // middle level sits 1 mV * (1 - 1/5) off its line
        let mut data = sweep_of(0.5, &|_, _, _| 0.0);
        data.lift_p[2][1] += 0.001;
        let text = sweep_report(&data);
        near(&text, "lift_cl_min_ff", 60.0);
        assert_eq!(figure(&text, "lift_cl_max_ff"), 63.3333);
        near(&text, "lift_line_mv", 0.8);
    }

    #[test]
    fn a_linear_load_shows_its_c_l_and_no_line_error() {
        let text = sweep_report(&sweep_of(0.5, &|_, _, _| 0.0));
        near(&text, "lift_cl_min_ff", 60.0);
        near(&text, "lift_cl_max_ff", 60.0);
        near(&text, "lift_line_mv", 0.0);
        assert_eq!(figure(&text, "xcm_min_v"), 0.45);
        assert_eq!(figure(&text, "xcm_max_v"), 0.45);
        assert_eq!(figure(&text, "gate_margin_ps"), 150.0);
    }

    #[test]
    fn the_printed_reset_level_sets_the_c_l() {
        // 50 fF from a 1.0 V reset; read against 0.9 V the same lifts give
        // 32.5 mV / 0.55 V = 59.09 fF at 0.35 V and 7.5 mV / 0.05 V = 150 fF
        // at 0.85 V
        let mut data = sweep_of(0.5, &|_, _, _| 0.0);
        data.vrst = 1.0;
        data.lift_p = std::array::from_fn(|l| [0.05 * (1.0 - level(l)); ARRIVALS]);
        data.lift_n = data.lift_p;
        let text = sweep_report(&data);
        near(&text, "lift_cl_min_ff", 50.0);
        near(&text, "lift_cl_max_ff", 50.0);
        near(&text, "lift_line_mv", 0.0);

        let without: String = sweep_text(&data).lines().filter(|l| !l.starts_with("vrst_v ")).map(|l| format!("{}\n", l)).collect();
        let text = sweep(&without).unwrap();
        assert_eq!(figure(&text, "lift_cl_min_ff"), 59.0909);
        near(&text, "lift_cl_max_ff", 150.0);
    }

    #[test]
    fn a_reset_level_at_or_below_the_top_level_fails() {
        let mut data = sweep_of(0.5, &|_, _, _| 0.0);
        data.vrst = 0.85;
        let error = sweep(&sweep_text(&data)).unwrap_err();
        assert_eq!(error.0, "vrst_v = 0.85 is not above the highest level 0.85 V, so no lift gives a C_L");
        data.vrst = 0.8;
        assert!(sweep(&sweep_text(&data)).unwrap_err().0.starts_with("vrst_v = 0.8 is not above"));
        data.vrst = 0.8501;
        let text = sweep(&sweep_text(&data)).unwrap();
        assert_eq!(figure(&text, "lift_cl_max_ff"), 30000.0);
    }

    #[test]
    fn the_c_l_takes_the_least_and_greatest_in_either_order() {
        for (first, last) in [(75.0, 45.0), (45.0, 75.0)] {
            let mut data = sweep_of(0.5, &|_, _, _| 0.0);
            data.lift_p[0][0] = first / 1000.0 * 0.55;
            data.lift_n[4][2] = last / 1000.0 * 0.05;
            let text = sweep_report(&data);
            near(&text, "lift_cl_min_ff", 45.0);
            near(&text, "lift_cl_max_ff", 75.0);
        }
    }

    #[test]
    fn the_worst_line_error_counts_first_or_last() {
        // a bump at the second or fourth level sits 0.7 of itself off the line
        for (first, last) in [(0.001, 0.0005), (0.0005, 0.001)] {
            let mut data = sweep_of(0.5, &|_, _, _| 0.0);
            data.lift_p[1][0] += first;
            data.lift_n[3][2] += last;
            near(&sweep_report(&data), "lift_line_mv", 0.7);
        }
    }

    #[test]
    fn the_x_cm_and_the_gate_margin_take_their_extremes_in_either_order() {
        for (first, last) in [(0.43, 0.47), (0.47, 0.43)] {
            let mut data = sweep_of(0.5, &|_, _, _| 0.0);
            data.xcm[0][0] = first;
            data.xcm[4][2] = last;
            data.gate_margin[0] = first * 300e-12;
            data.gate_margin[4] = last * 300e-12;
            let text = sweep_report(&data);
            assert_eq!(figure(&text, "xcm_min_v"), 0.43);
            assert_eq!(figure(&text, "xcm_max_v"), 0.47);
            assert_eq!(figure(&text, "gate_margin_ps"), 129.0);
        }

        // a negative margin goes out as it is
        let mut data = sweep_of(0.5, &|_, _, _| 0.0);
        data.gate_margin[2] = -20e-12;
        assert_eq!(figure(&sweep_report(&data), "gate_margin_ps"), -20.0);
    }

    #[test]
    fn a_missing_duplicated_or_garbled_lift_cm_margin_or_reset_level_fails() {
        let good = sweep_log(0.5, &|_, _, _| 1.0);
        let value = |name: &str| good.lines().find(|l| l.starts_with(&format!("{} ", name))).unwrap().to_string();
        let without = |name: &str| -> String { good.lines().filter(|l| !l.starts_with(&format!("{} ", name))).map(|l| format!("{}\n", l)).collect() };
        assert_eq!(sweep(&without("lift_n_4_2")).unwrap_err().0, "no line lift_n_4_2");
        assert_eq!(sweep(&without("xcm_0_1")).unwrap_err().0, "no line xcm_0_1");
        assert_eq!(sweep(&without("gate_margin_3")).unwrap_err().0, "no line gate_margin_3");
        assert_eq!(sweep(&(good.clone() + "lift_p_2_1 = 0.018\n")).unwrap_err().0, "lift_p_2_1 is printed twice");
        assert_eq!(sweep(&(good.clone() + "gate_margin_5 = 1e-10\n")).unwrap_err().0, "garbled line 'gate_margin_5 = 1e-10'");
        assert_eq!(sweep(&(good.clone() + "xcm_1_3 = 0.45\n")).unwrap_err().0, "garbled line 'xcm_1_3 = 0.45'");
        assert_eq!(sweep(&good.replace(&value("xcm_1_1"), "xcm_1_1 = x")).unwrap_err().0, "xcm_1_1 = 'x' is not a number");
        assert_eq!(sweep(&good.replace(&value("gate_margin_2"), "gate_margin_2 = nan")).unwrap_err().0, "gate_margin_2 = NaN is not finite");
        assert_eq!(sweep(&good.replace(&value("lift_p_0_0"), "lift_p_0_0 = inf")).unwrap_err().0, "lift_p_0_0 = inf is not finite");

        assert_eq!(sweep(&good.replace(&value("vrst_v"), "vrst_v = 0.9V")).unwrap_err().0, "vrst_v = '0.9V' is not a number");
        assert_eq!(sweep(&good.replace(&value("vrst_v"), "vrst_v")).unwrap_err().0, "garbled line 'vrst_v'");
        assert_eq!(sweep(&good.replace(&value("vrst_v"), "vrst_v = nan")).unwrap_err().0, "vrst_v = NaN is not finite");
        assert_eq!(sweep(&(good + "vrst_v = 0.9\n")).unwrap_err().0, "vrst_v is printed twice");
    }

    // -----------------------------------------------------------------------
    // charge_load
    // -----------------------------------------------------------------------

    /// 0.3 fC in every period, nodes at 0.62 V and 0.58 V, gates up to 1.1 V
    fn flat() -> Periods {
        Periods { charge_diff: [0.3; PERIODS], hold_p: [0.62; PERIODS], hold_n: [0.58; PERIODS], gate_peak_v: 1.1 }
    }

    fn set(series: &mut [f64; PERIODS], period: usize, value: f64) {
        series[period - FIRST_PERIOD] = value;
    }

    fn charge_log(periods: &Periods) -> String {
        let mut text = String::from("Circuit: charge_load\nqp                  =  6.66096e-13 from=  1.15000e-08 to=  1.21000e-08\n");
        for k in 0..PERIODS {
            let period = FIRST_PERIOD + k;
            text.push_str(&line(&format!("charge_diff_{:02}", period), periods.charge_diff[k]));
            text.push_str(&line(&format!("hold_p_{:02}", period), periods.hold_p[k]));
            text.push_str(&line(&format!("hold_n_{:02}", period), periods.hold_n[k]));
        }
        for period in (FIRST_PERIOD..=LAST_PERIOD).step_by(2) {
            text.push_str(&format!("lift_p_{:02} = 1.15e-02\nlift_n_{:02} = 1.15e-02\nxcm_{:02} = 0.59\n", period, period, period));
        }
        text.push_str("gcpeak              =  1.274995e+00 at=  1.633146e-08\n");
        text + &line("gate_peak_v", periods.gate_peak_v)
    }

    fn charge(periods: &Periods) -> String {
        let read = charge_periods(&charge_log(periods)).unwrap();
        assert_eq!(&read, periods);
        figure_lines(&charge_figures(&read).unwrap()).unwrap()
    }

    #[test]
    fn the_charge_figures_match_a_hand_calculation() {
        // step: period 8 (P1) against 9, 0.42 - 0.30 fC; spread: 0.42 - 0.25
        // (period 13); repeat: period 13 against 11, 0.30 - 0.25; hold: P node
        // of period 12 against 13, 0.6215 - 0.62 V, over the N node of 4
        // against 5, 0.58 - 0.5792 V
        let mut periods = flat();
        set(&mut periods.charge_diff, 8, 0.42);
        set(&mut periods.charge_diff, 13, 0.25);
        set(&mut periods.charge_diff, 3, 0.33);
        set(&mut periods.hold_p, 12, 0.6215);
        set(&mut periods.hold_n, 5, 0.5792);
        assert_eq!(charge(&periods), "charge_spread_fc = 0.17\ncharge_step_fc = 0.12\nhold_step_mv = 1.5\ncharge_repeat_fc = 0.05\ngate_peak_v = 1.1");
    }

    #[test]
    fn flat_periods_give_zero_figures() {
        assert_eq!(charge(&flat()), "charge_spread_fc = 0\ncharge_step_fc = 0\nhold_step_mv = 0\ncharge_repeat_fc = 0\ngate_peak_v = 1.1");
    }

    #[test]
    fn the_gate_peak_goes_out_as_printed() {
        // the row's 1.3 V is judged by signoff, not here
        for peak in [1.2345, 1.3001, -0.25] {
            let periods = Periods { gate_peak_v: peak, ..flat() };
            assert_eq!(figure(&charge(&periods), "gate_peak_v"), peak);
        }
    }

    #[test]
    fn a_missing_duplicated_or_garbled_gate_peak_fails() {
        let good = charge_log(&flat());
        let read = |log: &str| charge_periods(log).unwrap_err().0;
        let peak = good.lines().find(|l| l.starts_with("gate_peak_v ")).unwrap().to_string();
        assert_eq!(read(&good.replace(&format!("{}\n", peak), "")), "no line gate_peak_v");
        assert_eq!(read(&good.replace(&peak, "gate_peak_v = nan")), "gate_peak_v = NaN is not finite");
        assert_eq!(read(&good.replace(&peak, "gate_peak_v = inf")), "gate_peak_v = inf is not finite");
        assert_eq!(read(&good.replace(&peak, "gate_peak_v = 1.27V")), "gate_peak_v = '1.27V' is not a number");
        assert_eq!(read(&good.replace(&peak, "gate_peak_v")), "garbled line 'gate_peak_v'");
        assert_eq!(read(&(good + "gate_peak_v = 1.1\n")), "gate_peak_v is printed twice");
    }

    #[test]
    fn the_spread_takes_the_highest_and_lowest_in_either_order() {
        for (early, late) in [(0.5, 0.1), (0.1, 0.5)] {
            let mut periods = flat();
            set(&mut periods.charge_diff, 2, early);
            set(&mut periods.charge_diff, 13, late);
            assert_eq!(figure(&charge(&periods), "charge_spread_fc"), 0.4);
        }
    }

    #[test]
    fn the_worst_pair_sets_the_charge_step_first_or_last() {
        for (first, last) in [(0.42, 0.35), (0.35, 0.42)] {
            let mut periods = flat();
            set(&mut periods.charge_diff, 4, first);
            set(&mut periods.charge_diff, 12, last);
            let text = charge(&periods);
            assert_eq!(figure(&text, "charge_step_fc"), 0.12, "{}", text);
            assert_eq!(figure(&text, "charge_repeat_fc"), 0.0, "{}", text);
        }

        // the period without P1 above the one with it
        let mut periods = flat();
        set(&mut periods.charge_diff, 9, 0.18);
        assert_eq!(figure(&charge(&periods), "charge_step_fc"), 0.12);
    }

    #[test]
    fn the_hold_step_takes_the_worse_node() {
        for (p, n) in [(0.6215, 0.5792), (0.6192, 0.5785)] {
            let mut periods = flat();
            set(&mut periods.hold_p, 12, p);
            set(&mut periods.hold_n, 5, n);
            let text = charge(&periods);
            assert_eq!(figure(&text, "hold_step_mv"), 1.5, "{}", text);
            assert_eq!(figure(&text, "charge_step_fc"), 0.0, "{}", text);
        }
    }

    #[test]
    fn the_worst_pair_sets_the_repeat_first_or_last() {
        for (first, last) in [(0.36, 0.28), (0.28, 0.36)] {
            let mut periods = flat();
            set(&mut periods.charge_diff, 3, first);
            set(&mut periods.charge_diff, 11, last);
            let text = charge(&periods);
            assert_eq!(figure(&text, "charge_repeat_fc"), 0.06, "{}", text);
            assert_eq!(figure(&text, "charge_step_fc"), 0.0, "{}", text);
        }
    }

    #[test]
    fn a_missing_duplicated_or_garbled_period_fails() {
        let good = charge_log(&flat());
        let read = |log: &str| charge_periods(log).unwrap_err().0;
        let missing: String = good.lines().filter(|l| !l.starts_with("hold_n_13 ")).map(|l| format!("{}\n", l)).collect();
        assert_eq!(read(&missing), "no line hold_n_13");
        assert_eq!(read(&(good.clone() + "charge_diff_02 = 0.3\n")), "charge_diff_02 is printed twice");

        let value = |name: &str| good.lines().find(|l| l.starts_with(&format!("{} ", name))).unwrap().to_string();
        assert_eq!(read(&good.replace(&value("hold_p_07"), "hold_p_07 = x")), "hold_p_07 = 'x' is not a number");
        assert_eq!(read(&good.replace(&value("charge_diff_10"), "charge_diff_10 = nan")), "charge_diff_10 = NaN is not finite");
        assert_eq!(read(&(good.clone() + "charge_diff_1 = 0.3\n")), "garbled line 'charge_diff_1 = 0.3'");
        assert_eq!(read(&(good + "hold_p_14 = 0.6\n")), "garbled line 'hold_p_14 = 0.6'");
    }

    // -----------------------------------------------------------------------
    // cm_diff
    // -----------------------------------------------------------------------

    /// Gain 0.5, offset 1.2 mV, 3.3 mV more with the inputs apart, X 0.35 mV
    /// higher with them apart
    fn cm_values() -> CmDiff {
        CmDiff {
            sample_zero: 0.0006,
            sample_pos: 0.0106,
            sample_neg: -0.0094,
            sample_diff: 0.00225,
            supply_equal_ua: 140.4,
            supply_diff_ua: 140.9,
            vref_equal_ua: 14.6,
            xcm_equal: 0.578,
            xcm_diff: 0.57835,
        }
    }

    fn cm_log(values: &CmDiff) -> String {
        let mut text = String::from("Circuit: cm_diff\nsupply              =  -1.403848e-04 from=  8.10000e-09 to=  1.61000e-08\n");
        for (name, value) in [
            ("sample_zero", values.sample_zero),
            ("sample_pos", values.sample_pos),
            ("sample_neg", values.sample_neg),
            ("supply_equal_ua", values.supply_equal_ua),
            ("vref_equal_ua", values.vref_equal_ua),
            ("lift_p_equal", 0.0115),
            ("lift_n_equal", 0.0115),
            ("xcm_equal", values.xcm_equal),
            ("sample_diff", values.sample_diff),
            ("supply_diff_ua", values.supply_diff_ua),
            ("lift_p_diff", -0.0252),
            ("lift_n_diff", 0.047),
            ("xcm_diff", values.xcm_diff),
        ] {
            text.push_str(&line(name, value));
        }
        text
    }

    fn cm(values: &CmDiff) -> Result<String, Error> {
        let read = cm_diff_values(&cm_log(values))?;
        assert_eq!(&read, values);
        figure_lines(&cm_diff_figures(&read)?)
    }

    #[test]
    fn the_cm_diff_figures_match_a_hand_calculation() {
        // gain (10.6 + 9.4) mV / 40 mV = 0.5; error (2.25 - 0.6) mV / 0.5
        assert_eq!(
            cm(&cm_values()).unwrap(),
            "detect_gain = 0.5\ncm_diff_error_mv = 3.3\nsupply_current_ua = 140.9\nvref_current_ua = 14.6\nxcm_min_v = 0.578\nxcm_max_v = 0.57835"
        );
        let below = CmDiff { sample_diff: -0.00105, ..cm_values() };
        assert_eq!(figure(&cm(&below).unwrap(), "cm_diff_error_mv"), -3.3);
        let inverted = CmDiff { sample_pos: -0.0094, sample_neg: 0.0106, ..cm_values() };
        let text = cm(&inverted).unwrap();
        assert_eq!(figure(&text, "detect_gain"), -0.5);
        assert_eq!(figure(&text, "cm_diff_error_mv"), -3.3);
    }

    #[test]
    fn the_supply_current_takes_the_larger_run() {
        for (equal, apart) in [(140.4, 140.9), (140.9, 140.4)] {
            let values = CmDiff { supply_equal_ua: equal, supply_diff_ua: apart, ..cm_values() };
            assert_eq!(figure(&cm(&values).unwrap(), "supply_current_ua"), 140.9);
        }
    }

    #[test]
    fn the_x_cm_takes_either_run_as_least_or_greatest() {
        for (equal, apart) in [(0.578, 0.5784), (0.5784, 0.578)] {
            let text = cm(&CmDiff { xcm_equal: equal, xcm_diff: apart, ..cm_values() }).unwrap();
            assert_eq!(figure(&text, "xcm_min_v"), 0.578);
            assert_eq!(figure(&text, "xcm_max_v"), 0.5784);
        }
    }

    #[test]
    fn a_missing_duplicated_garbled_or_zero_gain_value_fails() {
        let good = cm_log(&cm_values());
        let read = |log: &str| cm_diff_values(log).unwrap_err().0;
        let missing: String = good.lines().filter(|l| !l.starts_with("vref_equal_ua ")).map(|l| format!("{}\n", l)).collect();
        assert_eq!(read(&missing), "no line vref_equal_ua");
        assert_eq!(read(&(good.clone() + "sample_pos = 0.0106\n")), "sample_pos is printed twice");

        let value = |name: &str| good.lines().find(|l| l.starts_with(&format!("{} ", name))).unwrap().to_string();
        assert_eq!(read(&good.replace(&value("supply_diff_ua"), "supply_diff_ua = 140.9uA")), "supply_diff_ua = '140.9uA' is not a number");
        assert_eq!(read(&good.replace(&value("sample_zero"), "sample_zero = NaN")), "sample_zero = NaN is not finite");
        let missing: String = good.lines().filter(|l| !l.starts_with("xcm_diff ")).map(|l| format!("{}\n", l)).collect();
        assert_eq!(read(&missing), "no line xcm_diff");
        assert_eq!(read(&good.replace(&value("xcm_equal"), "xcm_equal = 0.578V")), "xcm_equal = '0.578V' is not a number");
        assert_eq!(read(&good.replace(&value("xcm_diff"), "xcm_diff = inf")), "xcm_diff = inf is not finite");
        assert_eq!(read(&(good.clone() + "xcm_equal = 0.578\n")), "xcm_equal is printed twice");

        let flat = CmDiff { sample_neg: 0.0106, ..cm_values() };
        assert_eq!(cm(&flat).unwrap_err().0, "detect_gain is 0 (sample_pos - sample_neg over 40 mV), so no error can be referred to the input");
    }

    #[test]
    fn a_log_of_the_old_decks_fails() {
        let old = "detect_gain = 0.516236\ncm_diff_error_mv = 3.57074\nsupply_current_ua = 140.963\nvref_current_ua = 14.5947\n";
        assert_eq!(cm_diff_values(old).unwrap_err().0, "no line sample_zero");
        let old = "charge_spread_fc = 0.4678\ncharge_step_fc = 0.02779\nhold_step_mv = 8.9004\ncharge_repeat_fc = 0.00059\n";
        assert_eq!(charge_periods(old).unwrap_err().0, "no line charge_diff_02");
        assert_eq!(sweep_values("cm_sensitivity_mv = 3.05789\n").unwrap_err().0, "no line x_0_0_0");
    }

    #[test]
    fn a_log_of_the_decks_before_the_floating_nodes_fails() {
        let sweep = sweep_log(0.5, &|_, _, _| 1.0);
        let samples_only: String = sweep.lines().filter(|l| l.starts_with("x_")).map(|l| format!("{}\n", l)).collect();
        assert_eq!(sweep_values(&samples_only).unwrap_err().0, "no line lift_p_0_0");
        let charge = charge_log(&flat());
        let periods_only: String = charge.lines().filter(|l| !l.starts_with("gate_peak_v ")).map(|l| format!("{}\n", l)).collect();
        assert_eq!(charge_periods(&periods_only).unwrap_err().0, "no line gate_peak_v");
        let cm = cm_log(&cm_values());
        let without_x: String = cm.lines().filter(|l| !l.starts_with("xcm_")).map(|l| format!("{}\n", l)).collect();
        assert_eq!(cm_diff_values(&without_x).unwrap_err().0, "no line xcm_equal");
    }
}
