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

/// X+ - X- by level (0.35 V + 0.125 V i), arrival (-100 ps, 0, +100 ps)
/// and step (e = 0, +20 mV, -20 mV)
pub type Samples = [[[f64; STEPS]; ARRIVALS]; LEVELS];

pub fn sample_name(level: usize, arrival: usize, step: usize) -> String {
    format!("x_{}_{}_{}", level, arrival, step)
}

pub fn sweep_samples(log: &str) -> Result<Samples, Error> {
    let mut names = Vec::new();
    for level in 0..LEVELS {
        for arrival in 0..ARRIVALS {
            for step in 0..STEPS {
                names.push(sample_name(level, arrival, step));
            }
        }
    }
    let values = log_values(log, &names, &["x_"])?;
    let mut samples = [[[0.0; STEPS]; ARRIVALS]; LEVELS];
    for (level, by_arrival) in samples.iter_mut().enumerate() {
        for (arrival, by_step) in by_arrival.iter_mut().enumerate() {
            for (step, sample) in by_step.iter_mut().enumerate() {
                *sample = values[&sample_name(level, arrival, step)];
            }
        }
    }
    Ok(samples)
}

/// CM sensitivity against 0.6 V at the nominal arrival, arrival shift
/// against the nominal arrival at the same level and step
pub fn sweep_figures(samples: &Samples) -> Result<Vec<(&'static str, f64)>, Error> {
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

    Ok(vec![
        ("detect_gain", gain),
        ("cm_sensitivity_mv", sensitivity),
        ("arrival_shift_mv", arrival_shift),
        ("offset_nominal_mv", error[NOMINAL_LEVEL][NOMINAL_ARRIVAL][0]),
    ])
}

/// `horim post detect-sweep`
pub fn detect_sweep(args: &[String]) -> Result<String, Error> {
    let path = log_option("detect-sweep", DETECT_SWEEP_USAGE, args, std::env::var("SIGNOFF_DIR").ok())?;
    let log = read("detect-sweep", &path)?;
    let figures = sweep_samples(&log).and_then(|s| sweep_figures(&s)).and_then(|f| figure_lines(&f));
    figures.map_err(|e| Error::from(format!("post detect-sweep: {}: {}", path.display(), e)))
}

// ---------------------------------------------------------------------------
// charge_load
// ---------------------------------------------------------------------------

pub const FIRST_PERIOD: usize = 2;
pub const LAST_PERIOD: usize = 13;
pub const PAIRS: usize = 3;

const PERIODS: usize = LAST_PERIOD - FIRST_PERIOD + 1;

/// Differential charge error in fC and the node voltages at the end of P1,
/// by period from FIRST_PERIOD
#[derive(Clone, Debug, PartialEq)]
pub struct Periods {
    pub charge_diff: [f64; PERIODS],
    pub hold_p: [f64; PERIODS],
    pub hold_n: [f64; PERIODS],
}

pub fn charge_periods(log: &str) -> Result<Periods, Error> {
    let families = ["charge_diff_", "hold_p_", "hold_n_"];
    let names: Vec<String> = (FIRST_PERIOD..=LAST_PERIOD).flat_map(|p| families.map(|f| format!("{}{:02}", f, p))).collect();
    let values = log_values(log, &names, &families)?;
    let series = |family: &str| -> [f64; PERIODS] { std::array::from_fn(|k| values[&format!("{}{:02}", family, FIRST_PERIOD + k)]) };
    Ok(Periods { charge_diff: series("charge_diff_"), hold_p: series("hold_p_"), hold_n: series("hold_n_") })
}

/// Pair q holds periods 2 + 4q to 5 + 4q, and P1 falls in the even ones.
/// The last period with P1 (4 + 4q) is set against the last one without
/// (5 + 4q), and that one against the one two before it for the resolution.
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

    Ok(vec![("charge_spread_fc", highest - lowest), ("charge_step_fc", step), ("hold_step_mv", hold), ("charge_repeat_fc", repeat)])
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
/// 0.85 V and 0.35 V (e = 0); average VDD and VREF currents in uA
#[derive(Clone, Debug, PartialEq)]
pub struct CmDiff {
    pub sample_zero: f64,
    pub sample_pos: f64,
    pub sample_neg: f64,
    pub sample_diff: f64,
    pub supply_equal_ua: f64,
    pub supply_diff_ua: f64,
    pub vref_equal_ua: f64,
}

pub fn cm_diff_values(log: &str) -> Result<CmDiff, Error> {
    let names: Vec<String> =
        ["sample_zero", "sample_pos", "sample_neg", "sample_diff", "supply_equal_ua", "supply_diff_ua", "vref_equal_ua"].map(String::from).to_vec();
    let values = log_values(log, &names, &[])?;
    Ok(CmDiff {
        sample_zero: values["sample_zero"],
        sample_pos: values["sample_pos"],
        sample_neg: values["sample_neg"],
        sample_diff: values["sample_diff"],
        supply_equal_ua: values["supply_equal_ua"],
        supply_diff_ua: values["supply_diff_ua"],
        vref_equal_ua: values["vref_equal_ua"],
    })
}

pub fn cm_diff_figures(values: &CmDiff) -> Result<Vec<(&'static str, f64)>, Error> {
    let gain = gain(values.sample_pos, values.sample_neg, "sample_pos - sample_neg")?;
    Ok(vec![
        ("detect_gain", gain),
        ("cm_diff_error_mv", referred_mv(values.sample_diff - values.sample_zero, gain)),
        ("supply_current_ua", values.supply_equal_ua.max(values.supply_diff_ua)),
        ("vref_current_ua", values.vref_equal_ua),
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

    /// A detect_sweep log whose input-referred error is e + extra(level, arrival, step) mV
    fn sweep_log(gain: f64, extra: &dyn Fn(usize, usize, usize) -> f64) -> String {
        let mut text = String::from("Circuit: detect_sweep\nxzero               =  4.567000e-04 at=  1.785000e-08\n");
        for level in 0..LEVELS {
            for arrival in 0..ARRIVALS {
                for step in 0..STEPS {
                    text.push_str(&line(&sample_name(level, arrival, step), gain * (STEP_MV[step] + extra(level, arrival, step)) / 1000.0));
                }
            }
        }
        text
    }

    fn sweep(log: &str) -> Result<String, Error> {
        figure_lines(&sweep_figures(&sweep_samples(log)?)?)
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
        assert_eq!(sweep(&log).unwrap(), "detect_gain = 0.5\ncm_sensitivity_mv = 0.8\narrival_shift_mv = 0.3\noffset_nominal_mv = 1.2");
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

    // -----------------------------------------------------------------------
    // charge_load
    // -----------------------------------------------------------------------

    /// 0.3 fC in every period, nodes at 0.62 V and 0.58 V
    fn flat() -> Periods {
        Periods { charge_diff: [0.3; PERIODS], hold_p: [0.62; PERIODS], hold_n: [0.58; PERIODS] }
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
        text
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
        assert_eq!(charge(&periods), "charge_spread_fc = 0.17\ncharge_step_fc = 0.12\nhold_step_mv = 1.5\ncharge_repeat_fc = 0.05");
    }

    #[test]
    fn flat_periods_give_zero_figures() {
        assert_eq!(charge(&flat()), "charge_spread_fc = 0\ncharge_step_fc = 0\nhold_step_mv = 0\ncharge_repeat_fc = 0");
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

    /// Gain 0.5, offset 1.2 mV, 3.3 mV more with the inputs apart
    fn cm_values() -> CmDiff {
        CmDiff { sample_zero: 0.0006, sample_pos: 0.0106, sample_neg: -0.0094, sample_diff: 0.00225, supply_equal_ua: 140.4, supply_diff_ua: 140.9, vref_equal_ua: 14.6 }
    }

    fn cm_log(values: &CmDiff) -> String {
        let mut text = String::from("Circuit: cm_diff\nsupply              =  -1.403848e-04 from=  8.10000e-09 to=  1.61000e-08\n");
        for (name, value) in [
            ("sample_zero", values.sample_zero),
            ("sample_pos", values.sample_pos),
            ("sample_neg", values.sample_neg),
            ("supply_equal_ua", values.supply_equal_ua),
            ("vref_equal_ua", values.vref_equal_ua),
            ("sample_diff", values.sample_diff),
            ("supply_diff_ua", values.supply_diff_ua),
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
        assert_eq!(cm(&cm_values()).unwrap(), "detect_gain = 0.5\ncm_diff_error_mv = 3.3\nsupply_current_ua = 140.9\nvref_current_ua = 14.6");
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
    fn a_missing_duplicated_garbled_or_zero_gain_value_fails() {
        let good = cm_log(&cm_values());
        let read = |log: &str| cm_diff_values(log).unwrap_err().0;
        let missing: String = good.lines().filter(|l| !l.starts_with("vref_equal_ua ")).map(|l| format!("{}\n", l)).collect();
        assert_eq!(read(&missing), "no line vref_equal_ua");
        assert_eq!(read(&(good.clone() + "sample_pos = 0.0106\n")), "sample_pos is printed twice");

        let value = |name: &str| good.lines().find(|l| l.starts_with(&format!("{} ", name))).unwrap().to_string();
        assert_eq!(read(&good.replace(&value("supply_diff_ua"), "supply_diff_ua = 140.9uA")), "supply_diff_ua = '140.9uA' is not a number");
        assert_eq!(read(&good.replace(&value("sample_zero"), "sample_zero = NaN")), "sample_zero = NaN is not finite");

        let flat = CmDiff { sample_neg: 0.0106, ..cm_values() };
        assert_eq!(cm(&flat).unwrap_err().0, "detect_gain is 0 (sample_pos - sample_neg over 40 mV), so no error can be referred to the input");
    }

    #[test]
    fn a_log_of_the_old_decks_fails() {
        let old = "detect_gain = 0.516236\ncm_diff_error_mv = 3.57074\nsupply_current_ua = 140.963\nvref_current_ua = 14.5947\n";
        assert_eq!(cm_diff_values(old).unwrap_err().0, "no line sample_zero");
        let old = "charge_spread_fc = 0.4678\ncharge_step_fc = 0.02779\nhold_step_mv = 8.9004\ncharge_repeat_fc = 0.00059\n";
        assert_eq!(charge_periods(old).unwrap_err().0, "no line charge_diff_02");
        assert_eq!(sweep_samples("cm_sensitivity_mv = 3.05789\n").unwrap_err().0, "no line x_0_0_0");
    }
}
