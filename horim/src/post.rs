// ============================================================================
// post.rs  Figures computed from bench output
// ============================================================================

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::Error;

pub const GM_CODES: usize = 64;

const GM_CODES_USAGE: &str = "usage: horim post gm-codes [--log FILE] [--predictions FILE] [--corner NAME]";
pub(crate) const PREDICTIONS_HEADER: &str = "corner,quantity,code,value";

// ---------------------------------------------------------------------------
// Options
// ---------------------------------------------------------------------------

#[derive(Debug, PartialEq)]
pub struct PredictionOptions {
    pub log: PathBuf,
    pub predictions: PathBuf,
    pub corner: String,
}

/// The flags first, then signoff's SIGNOFF_DIR (its run.log) and
/// SIGNOFF_CORNER. An empty variable counts as unset.
pub fn gm_codes_options(args: &[String], signoff_dir: Option<String>, signoff_corner: Option<String>) -> Result<PredictionOptions, Error> {
    prediction_options("gm-codes", GM_CODES_USAGE, args, signoff_dir, signoff_corner)
}

/// The log, the predictions file and the corner of a post that compares a
/// bench with HORIM's predictions
pub(crate) fn prediction_options(command: &str, usage: &str, args: &[String], signoff_dir: Option<String>, signoff_corner: Option<String>) -> Result<PredictionOptions, Error> {
    let (log, mut given) = options(command, usage, &["--predictions", "--corner"], args, signoff_dir)?;
    let predictions = given.remove("--predictions").map_or_else(|| PathBuf::from("build/horim/predictions.csv"), PathBuf::from);
    let corner = given.remove("--corner").or(signoff_corner.filter(|c| !c.is_empty()));
    let corner = corner.ok_or_else(|| Error::from(format!("post {}: SIGNOFF_CORNER is unset and no --corner given\n{}", command, usage)))?;
    Ok(PredictionOptions { log, predictions, corner })
}

/// The log of a post that takes no other flag
pub fn log_option(command: &str, usage: &str, args: &[String], signoff_dir: Option<String>) -> Result<PathBuf, Error> {
    Ok(options(command, usage, &[], args, signoff_dir)?.0)
}

/// The log (--log, else SIGNOFF_DIR's run.log) and the other known flags
pub(crate) fn options(command: &str, usage: &str, known: &[&str], args: &[String], signoff_dir: Option<String>) -> Result<(PathBuf, BTreeMap<String, String>), Error> {
    let mut given = BTreeMap::new();
    let mut rest = args.iter();
    while let Some(flag) = rest.next() {
        let value = rest.next().ok_or_else(|| Error::from(format!("post {}: {} needs a value\n{}", command, flag, usage)))?;
        if flag != "--log" && !known.contains(&flag.as_str()) {
            return Err(format!("post {}: unknown option {}\n{}", command, flag, usage).into());
        }
        given.insert(flag.clone(), value.clone());
    }
    let log = given.remove("--log").map(PathBuf::from).or_else(|| signoff_dir.filter(|d| !d.is_empty()).map(|d| PathBuf::from(d).join("run.log")));
    let log = log.ok_or_else(|| Error::from(format!("post {}: SIGNOFF_DIR is unset and no --log given\n{}", command, usage)))?;
    Ok((log, given))
}

// ---------------------------------------------------------------------------
// Reading
// ---------------------------------------------------------------------------

/// Gm by code from a gm_codes log
pub fn log_gm(log: &str) -> Result<Vec<f64>, Error> {
    let mut values = BTreeMap::new();
    for line in log.lines().map(str::trim).filter(|l| l.starts_with("gm_code_")) {
        let (name, value) = line.split_once('=').unwrap_or((line, ""));
        let code = name.trim().strip_prefix("gm_code_").and_then(|n| n.parse::<usize>().ok()).filter(|&c| c < GM_CODES);
        let value = value.trim().parse::<f64>().ok().filter(|v| v.is_finite());
        let (code, value) = code.zip(value).ok_or_else(|| Error::from(format!("garbled line '{}'", line)))?;
        if values.insert(code, value).is_some() {
            return Err(format!("gm_code_{:02} is printed twice", code).into());
        }
    }
    (0..GM_CODES).map(|code| values.get(&code).copied().ok_or_else(|| Error::from(format!("no line gm_code_{:02}", code)))).collect()
}

/// The values of the lines "name = value" of a log, each name exactly once.
/// A line starting with a family prefix must be one of the names.
pub fn log_values(log: &str, names: &[String], families: &[&str]) -> Result<BTreeMap<String, f64>, Error> {
    let mut values = BTreeMap::new();
    for line in log.lines().map(str::trim) {
        let word = line.split(|c: char| c == '=' || c.is_whitespace()).next().unwrap_or("");
        if !names.iter().any(|n| n == word) && !families.iter().any(|f| word.starts_with(f)) {
            continue;
        }
        let (name, value) = line.split_once('=').map(|(n, v)| (n.trim(), v.trim())).ok_or_else(|| Error::from(format!("garbled line '{}'", line)))?;
        if name != word || !names.iter().any(|n| n == name) {
            return Err(format!("garbled line '{}'", line).into());
        }
        let value = value.parse::<f64>().map_err(|_| Error::from(format!("{} = '{}' is not a number", name, value)))?;
        if !value.is_finite() {
            return Err(format!("{} = {} is not finite", name, value).into());
        }
        if values.insert(name.to_string(), value).is_some() {
            return Err(format!("{} is printed twice", name).into());
        }
    }
    if let Some(name) = names.iter().find(|n| !values.contains_key(*n)) {
        return Err(format!("no line {}", name).into());
    }
    Ok(values)
}

/// A file of a post, as text
pub fn read(command: &str, path: &Path) -> Result<String, Error> {
    std::fs::read_to_string(path).map_err(|e| Error::from(format!("post {}: {}: {}", command, path.display(), e)))
}

/// Rows of one quantity at one corner of predictions.csv: line number, the
/// row, its code and its value fields. Every row needs four fields, and the
/// corner must appear.
pub(crate) fn prediction_rows<'a>(csv: &'a str, corner: &str, quantity: &str) -> Result<Vec<(usize, &'a str, &'a str, &'a str)>, Error> {
    let mut rows = csv.lines().enumerate().map(|(k, l)| (k + 1, l.trim())).filter(|(_, l)| !l.is_empty() && !l.starts_with('#'));
    match rows.next() {
        Some((_, PREDICTIONS_HEADER)) => {}
        Some((number, line)) => return Err(format!("line {}: header '{}', not '{}'", number, line, PREDICTIONS_HEADER).into()),
        None => return Err(format!("no header '{}'", PREDICTIONS_HEADER).into()),
    }

    let mut corners: Vec<&str> = Vec::new();
    let mut found = Vec::new();
    for (number, line) in rows {
        let fields: Vec<&str> = line.split(',').map(str::trim).collect();
        if fields.len() != 4 {
            return Err(format!("line {}: '{}' does not have four fields", number, line).into());
        }
        if !corners.contains(&fields[0]) {
            corners.push(fields[0]);
        }
        if fields[0] == corner && fields[1] == quantity {
            found.push((number, line, fields[2], fields[3]));
        }
    }
    if !corners.contains(&corner) {
        return Err(format!("no corner {} (the corners are {})", corner, corners.join(", ")).into());
    }
    Ok(found)
}

/// Predicted Gm by code at one corner
pub fn predicted_gm(csv: &str, corner: &str) -> Result<Vec<f64>, Error> {
    let mut values = BTreeMap::new();
    for (number, line, code, value) in prediction_rows(csv, corner, "gm")? {
        let code = code.parse::<usize>().ok().filter(|&c| c < GM_CODES);
        let value = value.parse::<f64>().ok().filter(|v| v.is_finite());
        let (code, value) = code.zip(value).ok_or_else(|| Error::from(format!("line {}: garbled row '{}'", number, line)))?;
        if value == 0.0 {
            return Err(format!("line {}: predicted Gm of code {} at {} is zero", number, code, corner).into());
        }
        if values.insert(code, value).is_some() {
            return Err(format!("line {}: a second Gm of code {} at {}", number, code, corner).into());
        }
    }
    (0..GM_CODES).map(|code| values.get(&code).copied().ok_or_else(|| Error::from(format!("no Gm of code {} at {}", code, corner)))).collect()
}

// ---------------------------------------------------------------------------
// Model error
// ---------------------------------------------------------------------------

/// |simulated / predicted - 1| in percent
pub fn error_pct(simulated: f64, predicted: f64) -> f64 {
    100.0 * (simulated / predicted - 1.0).abs()
}

/// Largest error, first on a tie
pub fn worst_code(simulated: &[f64], predicted: &[f64]) -> (usize, f64) {
    simulated.iter().zip(predicted).map(|(&s, &p)| error_pct(s, p)).enumerate().fold((0, f64::MIN), |worst, (k, e)| if e > worst.1 { (k, e) } else { worst })
}

/// The printed figures
pub fn figures(simulated: &[f64], predicted: &[f64]) -> String {
    let (code, error) = worst_code(simulated, predicted);
    format!("gm_model_error_pct = {:.3}\ngm_model_worst_code = {}", error, code)
}

/// `horim post gm-codes`: both files are read and checked before any figure.
pub fn gm_codes(args: &[String]) -> Result<String, Error> {
    let options = gm_codes_options(args, std::env::var("SIGNOFF_DIR").ok(), std::env::var("SIGNOFF_CORNER").ok())?;
    let log = read("gm-codes", &options.log)?;
    let predictions = read("gm-codes", &options.predictions)?;
    let simulated = log_gm(&log).map_err(|e| Error::from(format!("post gm-codes: {}: {}", options.log.display(), e)))?;
    let predicted = predicted_gm(&predictions, &options.corner).map_err(|e| Error::from(format!("post gm-codes: {}: {}", options.predictions.display(), e)))?;
    Ok(figures(&simulated, &predicted))
}

// ---------------------------------------------------------------------------
// Printing
// ---------------------------------------------------------------------------

/// Lines "name = value" at six significant digits, every value finite
pub fn figure_lines(figures: &[(&str, f64)]) -> Result<String, Error> {
    if let Some((name, value)) = figures.iter().find(|(_, v)| !v.is_finite()) {
        return Err(format!("{} comes out as {}", name, value).into());
    }
    Ok(figures.iter().map(|(name, value)| format!("{} = {}", name, six_digits(*value))).collect::<Vec<_>>().join("\n"))
}

/// C's %G, as ngspice's echo prints a value
pub fn six_digits(value: f64) -> String {
    if value == 0.0 {
        return "0".into();
    }
    let scientific = format!("{:.5e}", value);
    let (mantissa, exponent) = scientific.split_once('e').unwrap_or((&scientific, "0"));
    let exponent: i32 = exponent.parse().unwrap_or(0);
    if (-4..6).contains(&exponent) {
        without_zeros(&format!("{:.*}", (5 - exponent) as usize, value))
    } else {
        format!("{}E{}{:02}", without_zeros(mantissa), if exponent < 0 { '-' } else { '+' }, exponent.abs())
    }
}

fn without_zeros(number: &str) -> String {
    if number.contains('.') {
        number.trim_end_matches('0').trim_end_matches('.').to_string()
    } else {
        number.to_string()
    }
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    /// Log lines of the kept codes
    fn log(gm: &dyn Fn(usize) -> f64, keep: &dyn Fn(usize) -> bool) -> String {
        let mut text = String::from("Circuit: gm_codes\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n");
        for code in (0..GM_CODES).filter(|&c| keep(c)) {
            text.push_str(&format!("gm_code_{:02} = {:e}\n", code, gm(code)));
        }
        text + "gm_min_step_pct = 88.1\ngm_ratio = 2.7\n"
    }

    /// Every code at 100 uS, tt and ss_cold
    fn predictions() -> String {
        let mut text = format!("# predictions.csv  written by a test\n{}\n", PREDICTIONS_HEADER);
        for corner in ["tt", "ss_cold"] {
            text.push_str(&format!("{},rs,,3.1e+03\n{},vff,,0.55\n", corner, corner));
            for code in 0..GM_CODES {
                text.push_str(&format!("{},gm,{},1.0e-04\n{},x,{},0.9\n", corner, code, corner, code));
            }
        }
        text
    }

    fn report(log: &str, predictions: &str, corner: &str) -> Result<String, Error> {
        Ok(figures(&log_gm(log)?, &predicted_gm(predictions, corner)?))
    }

    fn figure(report: &str, name: &str) -> f64 {
        let line = report.lines().find(|l| l.starts_with(&format!("{} = ", name))).unwrap();
        line.split(" = ").nth(1).unwrap().parse().unwrap()
    }

    fn every(_: usize) -> bool {
        true
    }

    #[test]
    fn the_error_matches_a_hand_calculation() {
        // predicted 100 uS, simulated 113 uS: 113 / 100 - 1 = 0.13, so 13.00 %
        assert!((error_pct(113e-6, 100e-6) - 13.0).abs() < 1e-9);
        let text = report(&log(&|c| if c == 17 { 113e-6 } else { 100e-6 }, &every), &predictions(), "tt").unwrap();
        assert_eq!(text, "gm_model_error_pct = 13.000\ngm_model_worst_code = 17");
    }

    #[test]
    fn errors_just_past_and_just_inside_15_pct_print_to_the_hundredth() {
        for (simulated, expected) in [(115.01e-6, 15.01), (114.99e-6, 14.99), (84.99e-6, 15.01), (85.01e-6, 14.99)] {
            let text = report(&log(&|c| if c == 40 { simulated } else { 100e-6 }, &every), &predictions(), "tt").unwrap();
            assert!((figure(&text, "gm_model_error_pct") - expected).abs() < 0.001, "{}", text);
            assert_eq!(figure(&text, "gm_model_worst_code"), 40.0);
        }
    }

    #[test]
    fn the_larger_of_two_errors_is_reported_in_either_order() {
        let first = |c| match c {
            5 => 108e-6,
            50 => 96e-6,
            _ => 100e-6,
        };
        let second = |c| match c {
            5 => 96e-6,
            50 => 108e-6,
            _ => 100e-6,
        };
        assert_eq!(report(&log(&first, &every), &predictions(), "tt").unwrap(), "gm_model_error_pct = 8.000\ngm_model_worst_code = 5");
        assert_eq!(report(&log(&second, &every), &predictions(), "tt").unwrap(), "gm_model_error_pct = 8.000\ngm_model_worst_code = 50");
    }

    #[test]
    fn a_gm_of_the_wrong_sign_is_over_100_pct() {
        let text = report(&log(&|_| -100e-6, &every), &predictions(), "ss_cold").unwrap();
        assert_eq!(figure(&text, "gm_model_error_pct"), 200.0);
    }

    #[test]
    fn a_missing_code_in_the_log_fails() {
        let error = report(&log(&|_| 100e-6, &|c| c != 63), &predictions(), "tt").unwrap_err();
        assert_eq!(error.0, "no line gm_code_63");
    }

    #[test]
    fn garbled_and_duplicated_log_lines_fail() {
        let good = log(&|_| 100e-6, &every);
        for (from, to) in [("gm_code_07 = 1e-4", "gm_code_07 = failed"), ("gm_code_07 = 1e-4", "gm_code_07 = nan"), ("gm_code_07 = 1e-4", "gm_code_07"), ("gm_code_07", "gm_code_x7")] {
            let garbled = good.replace(from, to);
            assert_ne!(garbled, good);
            assert!(log_gm(&garbled).unwrap_err().0.starts_with("garbled line 'gm_code_"), "{}", to);
        }
        assert!(log_gm(&(good.clone() + "gm_code_64 = 1e-4\n")).unwrap_err().0.contains("garbled line 'gm_code_64"));
        assert_eq!(log_gm(&(good + "gm_code_12 = 1e-4\n")).unwrap_err().0, "gm_code_12 is printed twice");
    }

    #[test]
    fn a_missing_corner_or_code_in_the_predictions_fails() {
        assert_eq!(predicted_gm(&predictions(), "ff_hot").unwrap_err().0, "no corner ff_hot (the corners are tt, ss_cold)");
        let short = predictions().replace("ss_cold,gm,33,1.0e-04\n", "");
        assert_eq!(predicted_gm(&short, "ss_cold").unwrap_err().0, "no Gm of code 33 at ss_cold");
        assert!(predicted_gm(&short, "tt").is_ok());
    }

    #[test]
    fn a_zero_garbled_or_second_prediction_and_a_wrong_header_fail() {
        let zero = predictions().replace("tt,gm,9,1.0e-04", "tt,gm,9,0.0");
        assert!(predicted_gm(&zero, "tt").unwrap_err().0.contains("predicted Gm of code 9 at tt is zero"));
        let garbled = predictions().replace("tt,gm,9,1.0e-04", "tt,gm,9,1.0e-04x");
        assert!(predicted_gm(&garbled, "tt").unwrap_err().0.contains("garbled row 'tt,gm,9,1.0e-04x'"));
        let second = predictions().replace("tt,gm,9,1.0e-04", "tt,gm,9,1.0e-04\ntt,gm,9,1.1e-04");
        assert!(predicted_gm(&second, "tt").unwrap_err().0.contains("a second Gm of code 9 at tt"));
        let header = predictions().replace(PREDICTIONS_HEADER, "corner,code,value");
        assert!(predicted_gm(&header, "tt").unwrap_err().0.contains("header 'corner,code,value'"));
    }

    #[test]
    fn figures_print_as_ngspice_echo_does() {
        for (value, text) in [
            (0.516236412, "0.516236"),
            (3.570741, "3.57074"),
            (140.96284, "140.963"),
            (0.004569191, "0.00456919"),
            (0.0001, "0.0001"),
            (9.999996e-5, "0.0001"),
            (1.5e-5, "1.5E-05"),
            (-2.5e-12, "-2.5E-12"),
            (123456.4, "123456"),
            (999999.6, "1E+06"),
            (1234567.0, "1.23457E+06"),
            (-0.7, "-0.7"),
            (0.46780000000001, "0.4678"),
            (0.0, "0"),
        ] {
            assert_eq!(six_digits(value), text, "{}", value);
        }
        assert_eq!(figure_lines(&[("a_mv", 1.25), ("b_ua", -3.0)]).unwrap(), "a_mv = 1.25\nb_ua = -3");
        assert_eq!(figure_lines(&[("a_mv", 1.25), ("b_ua", f64::INFINITY)]).unwrap_err().0, "b_ua comes out as inf");
    }

    #[test]
    fn a_post_without_flags_takes_only_the_log() {
        let args = |list: &[&str]| list.iter().map(|s| s.to_string()).collect::<Vec<String>>();
        let usage = "usage: horim post cm-diff [--log FILE]";
        assert_eq!(log_option("cm-diff", usage, &[], Some("build/signoff/run2".into())).unwrap(), PathBuf::from("build/signoff/run2/run.log"));
        assert_eq!(log_option("cm-diff", usage, &args(&["--log", "a.log"]), Some("x".into())).unwrap(), PathBuf::from("a.log"));
        assert!(log_option("cm-diff", usage, &[], Some(String::new())).unwrap_err().0.starts_with("post cm-diff: SIGNOFF_DIR is unset and no --log given\nusage"));
        assert!(log_option("cm-diff", usage, &args(&["--corner", "tt"]), Some("x".into())).unwrap_err().0.contains("post cm-diff: unknown option --corner"));
        assert!(log_option("cm-diff", usage, &args(&["--log"]), None).unwrap_err().0.contains("post cm-diff: --log needs a value"));
    }

    #[test]
    fn options_come_from_flags_before_signoff_variables() {
        let args = |list: &[&str]| list.iter().map(|s| s.to_string()).collect::<Vec<String>>();
        let options = gm_codes_options(&[], Some("build/signoff/run1".into()), Some("ss_hot".into())).unwrap();
        assert_eq!(options, PredictionOptions { log: PathBuf::from("build/signoff/run1/run.log"), predictions: PathBuf::from("build/horim/predictions.csv"), corner: "ss_hot".into() });
        let options = gm_codes_options(&args(&["--corner", "tt", "--log", "a.log", "--predictions", "p.csv"]), Some("x".into()), Some("ss_hot".into())).unwrap();
        assert_eq!(options, PredictionOptions { log: PathBuf::from("a.log"), predictions: PathBuf::from("p.csv"), corner: "tt".into() });
        assert!(gm_codes_options(&[], Some("x".into()), None).unwrap_err().0.contains("SIGNOFF_CORNER is unset"));
        assert!(gm_codes_options(&[], Some("x".into()), Some(String::new())).unwrap_err().0.contains("SIGNOFF_CORNER is unset"));
        assert!(gm_codes_options(&[], None, Some("tt".into())).unwrap_err().0.contains("SIGNOFF_DIR is unset"));
        assert!(gm_codes_options(&args(&["--corner"]), Some("x".into()), None).unwrap_err().0.contains("--corner needs a value"));
        assert!(gm_codes_options(&args(&["--seed", "1"]), Some("x".into()), Some("tt".into())).unwrap_err().0.contains("unknown option --seed"));
    }
}
