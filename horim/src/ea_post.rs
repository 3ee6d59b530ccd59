// ============================================================================
// ea_post.rs  Error amplifier gain against its prediction
// ============================================================================

use crate::post::{error_pct, figure_lines, log_values, prediction_options, prediction_rows, read, PredictionOptions};
use crate::Error;

const EA_AC_USAGE: &str = "usage: horim post ea-ac [--log FILE] [--predictions FILE] [--corner NAME]";

// ---------------------------------------------------------------------------
// Options
// ---------------------------------------------------------------------------

/// The flags first, then signoff's SIGNOFF_DIR (its run.log) and
/// SIGNOFF_CORNER. An empty variable counts as unset.
pub fn ea_ac_options(args: &[String], signoff_dir: Option<String>, signoff_corner: Option<String>) -> Result<PredictionOptions, Error> {
    prediction_options("ea-ac", EA_AC_USAGE, args, signoff_dir, signoff_corner)
}

// ---------------------------------------------------------------------------
// Reading
// ---------------------------------------------------------------------------

/// The simulated gain (V/V) from an ea_ac log. Lines such as gain_db are
/// left alone.
pub fn log_gain(log: &str) -> Result<f64, Error> {
    Ok(log_values(&without_measure_reports(log), &["gain".to_string()], &[])?["gain"])
}

/// The bench's meas also reports gain ("gain                =  8.91e+00"),
/// ahead of its own print. Such lines are dropped so that the printed value
/// is the one judged, and only a second print counts as printed twice.
fn without_measure_reports(log: &str) -> String {
    log.lines().filter(|l| !l.split_once('=').is_some_and(|(_, value)| value.starts_with("  "))).map(|l| format!("{}\n", l)).collect()
}

/// The predicted gain (V/V) at one corner
pub fn predicted_gain(csv: &str, corner: &str) -> Result<f64, Error> {
    let mut gain = None;
    for (number, line, code, value) in prediction_rows(csv, corner, "ea_gain")? {
        let value = value.parse::<f64>().ok().filter(|v| v.is_finite() && code.is_empty());
        let value = value.ok_or_else(|| Error::from(format!("line {}: garbled row '{}'", number, line)))?;
        if value == 0.0 {
            return Err(format!("line {}: predicted ea_gain at {} is zero", number, corner).into());
        }
        if gain.replace(value).is_some() {
            return Err(format!("line {}: a second ea_gain at {}", number, corner).into());
        }
    }
    gain.ok_or_else(|| Error::from(format!("no ea_gain at {}", corner)))
}

// ---------------------------------------------------------------------------
// Model error
// ---------------------------------------------------------------------------

pub fn figures(simulated: f64, predicted: f64) -> Result<String, Error> {
    figure_lines(&[("gain_model_error_pct", error_pct(simulated, predicted))])
}

/// Both files are read and checked before the figure
pub fn report(options: &PredictionOptions) -> Result<String, Error> {
    let log = read("ea-ac", &options.log)?;
    let predictions = read("ea-ac", &options.predictions)?;
    let simulated = log_gain(&log).map_err(|e| Error::from(format!("post ea-ac: {}: {}", options.log.display(), e)))?;
    let predicted = predicted_gain(&predictions, &options.corner).map_err(|e| Error::from(format!("post ea-ac: {}: {}", options.predictions.display(), e)))?;
    figures(simulated, predicted).map_err(|e| Error::from(format!("post ea-ac: {}: {}", options.log.display(), e)))
}

/// `horim post ea-ac`
pub fn ea_ac(args: &[String]) -> Result<String, Error> {
    report(&ea_ac_options(args, std::env::var("SIGNOFF_DIR").ok(), std::env::var("SIGNOFF_CORNER").ok())?)
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::post::PREDICTIONS_HEADER;
    use std::path::PathBuf;

    /// As ngspice writes it: the meas report, then the prints
    fn log(gain: f64) -> String {
        let chatter = "Circuit: ea_ac\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNo. of Data Rows : 61\n";
        format!("{}{:<20}=  {:e}\ngain = {}\ngain_db = {}\n", chatter, "gain", gain, gain, 20.0 * gain.abs().log10())
    }

    /// The gains of tt and ss_cold, in that order in the file
    fn predictions(tt: f64, ss_cold: f64) -> String {
        let mut text = format!("# predictions.csv  written by a test\n{}\n", PREDICTIONS_HEADER);
        for (corner, gain) in [("tt", tt), ("ss_cold", ss_cold)] {
            text.push_str(&format!("{},rs,,2.1e+03\n{},vff,,0.55\n", corner, corner));
            for code in 0..4 {
                text.push_str(&format!("{},gm,{},1.2e-04\n{},x,{},0.9\n", corner, code, corner, code));
            }
            text.push_str(&format!("{},ea_gain,,{:e}\n", corner, gain));
        }
        text
    }

    /// The whole command on files of its own, named after the test
    fn run(name: &str, log: Option<&str>, predictions: Option<&str>, corner: &str) -> (Result<String, Error>, PathBuf) {
        let folder = std::env::temp_dir().join(format!("horim_ea_post_{}_{}", std::process::id(), name));
        std::fs::create_dir_all(&folder).unwrap();
        let log_path = folder.join("run.log");
        let predictions_path = folder.join("predictions.csv");
        if let Some(text) = log {
            std::fs::write(&log_path, text).unwrap();
        }
        if let Some(text) = predictions {
            std::fs::write(&predictions_path, text).unwrap();
        }
        let args: Vec<String> = ["--log", log_path.to_str().unwrap(), "--predictions", predictions_path.to_str().unwrap(), "--corner", corner].map(String::from).to_vec();
        let result = ea_ac(&args);
        std::fs::remove_dir_all(&folder).unwrap();
        (result, folder)
    }

    /// The message of a failing run, checked to name the file at fault
    fn failure(name: &str, log: &str, predictions: &str, corner: &str, at_fault: &str) -> String {
        let (result, folder) = run(name, Some(log), Some(predictions), corner);
        let message = result.unwrap_err().0;
        assert!(message.starts_with(&format!("post ea-ac: {}: ", folder.join(at_fault).display())), "{}", message);
        message
    }

    fn figure(report: &str) -> f64 {
        report.strip_prefix("gain_model_error_pct = ").unwrap().parse().unwrap()
    }

    // -----------------------------------------------------------------------
    // Figure
    // -----------------------------------------------------------------------

    #[test]
    fn the_error_matches_a_hand_calculation() {
        // predicted 8.0, simulated 9.0: 9 / 8 - 1 = 0.125, so 12.5 %
        assert_eq!(figures(log_gain(&log(9.0)).unwrap(), predicted_gain(&predictions(8.0, 10.0), "tt").unwrap()).unwrap(), "gain_model_error_pct = 12.5");
        assert_eq!(run("hand", Some(&log(9.0)), Some(&predictions(8.0, 10.0)), "tt").0.unwrap(), "gain_model_error_pct = 12.5");
    }

    #[test]
    fn errors_just_past_and_just_inside_15_pct_fall_on_the_right_side() {
        for (simulated, text, above) in [(11.5001, "15.001", true), (8.4999, "15.001", true), (11.4999, "14.999", false), (8.5001, "14.999", false)] {
            let report = figures(log_gain(&log(simulated)).unwrap(), predicted_gain(&predictions(10.0, 10.0), "tt").unwrap()).unwrap();
            assert_eq!(report, format!("gain_model_error_pct = {}", text));
            assert_eq!(figure(&report) > 15.0, above, "{}", simulated);
        }
    }

    #[test]
    fn the_asked_corner_is_used_in_either_order() {
        // simulated 9.0: 10 % against tt's 10.0, 12.5 % against ss_cold's 8.0
        let tt_first = predictions(10.0, 8.0);
        let ss_cold_first = tt_first.replacen("tt,", "hold,", usize::MAX).replacen("ss_cold,", "tt,", usize::MAX).replacen("hold,", "ss_cold,", usize::MAX);
        assert!(ss_cold_first.find("ss_cold,ea_gain,,1e1").unwrap() < ss_cold_first.find("tt,ea_gain,,8e0").unwrap(), "{}", ss_cold_first);
        for (csv, tt, ss_cold) in [(&tt_first, 10.0, 8.0), (&ss_cold_first, 8.0, 10.0)] {
            assert_eq!(predicted_gain(csv, "tt").unwrap(), tt);
            assert_eq!(predicted_gain(csv, "ss_cold").unwrap(), ss_cold);
        }
        for (csv, tt, ss_cold) in [(&tt_first, 10.0, 12.5), (&ss_cold_first, 12.5, 10.0)] {
            assert_eq!(figure(&run("order_tt", Some(&log(9.0)), Some(csv), "tt").0.unwrap()), tt);
            assert_eq!(figure(&run("order_ss_cold", Some(&log(9.0)), Some(csv), "ss_cold").0.unwrap()), ss_cold);
        }
    }

    #[test]
    fn a_gain_of_the_wrong_sign_is_over_100_pct() {
        let report = run("sign", Some(&log(-9.0)), Some(&predictions(9.0, 8.0)), "tt").0.unwrap();
        assert_eq!(report, "gain_model_error_pct = 200");
        assert!(figure(&report) > 100.0);
    }

    // -----------------------------------------------------------------------
    // Options and files
    // -----------------------------------------------------------------------

    #[test]
    fn options_come_from_flags_before_signoff_variables() {
        let args = |list: &[&str]| list.iter().map(|s| s.to_string()).collect::<Vec<String>>();
        let options = ea_ac_options(&[], Some("build/signoff/run3".into()), Some("ff_hot".into())).unwrap();
        assert_eq!(options, PredictionOptions { log: PathBuf::from("build/signoff/run3/run.log"), predictions: PathBuf::from("build/horim/predictions.csv"), corner: "ff_hot".into() });
        let options = ea_ac_options(&args(&["--corner", "tt", "--log", "a.log", "--predictions", "p.csv"]), Some("x".into()), Some("ff_hot".into())).unwrap();
        assert_eq!(options, PredictionOptions { log: PathBuf::from("a.log"), predictions: PathBuf::from("p.csv"), corner: "tt".into() });
        assert!(ea_ac_options(&args(&["--corner"]), Some("x".into()), None).unwrap_err().0.starts_with("post ea-ac: --corner needs a value\nusage"));
        assert!(ea_ac_options(&args(&["--seed", "1"]), Some("x".into()), Some("tt".into())).unwrap_err().0.starts_with("post ea-ac: unknown option --seed\nusage"));
    }

    #[test]
    fn unset_signoff_variables_without_flags_fail() {
        for dir in [None, Some(String::new())] {
            assert!(ea_ac_options(&[], dir, Some("tt".into())).unwrap_err().0.starts_with("post ea-ac: SIGNOFF_DIR is unset and no --log given\nusage"));
        }
        for corner in [None, Some(String::new())] {
            assert!(ea_ac_options(&[], Some("x".into()), corner).unwrap_err().0.starts_with("post ea-ac: SIGNOFF_CORNER is unset and no --corner given\nusage"));
        }
    }

    #[test]
    fn a_missing_log_or_predictions_file_fails() {
        let (result, folder) = run("no_log", None, Some(&predictions(8.0, 10.0)), "tt");
        assert!(result.unwrap_err().0.starts_with(&format!("post ea-ac: {}: ", folder.join("run.log").display())));
        let (result, folder) = run("no_predictions", Some(&log(9.0)), None, "tt");
        assert!(result.unwrap_err().0.starts_with(&format!("post ea-ac: {}: ", folder.join("predictions.csv").display())));
    }

    // -----------------------------------------------------------------------
    // Log failures
    // -----------------------------------------------------------------------

    #[test]
    fn a_missing_gain_line_fails() {
        let only_db: String = log(9.0).lines().filter(|l| !l.starts_with("gain =")).map(|l| format!("{}\n", l)).collect();
        assert!(only_db.contains("gain_db = "));
        assert!(failure("missing", &only_db, &predictions(8.0, 10.0), "tt", "run.log").ends_with(": no line gain"));
    }

    #[test]
    fn the_measure_report_is_not_a_second_gain() {
        // from ngspice-45 running the bench's meas and prints
        let log = "No. of Data Rows : 51\ngain                =  4.500000e+00\ngain = 4.500000e+00\ngain_db = 1.306425e+01\n";
        assert_eq!(log_gain(log).unwrap(), 4.5);
        let report_only = "gain                =  4.500000e+00\ngain_db = 1.306425e+01\n";
        assert_eq!(log_gain(report_only).unwrap_err().0, "no line gain");
    }

    #[test]
    fn a_gain_printed_twice_fails() {
        let twice = log(9.0) + "gain = 9\n";
        assert!(failure("twice", &twice, &predictions(8.0, 10.0), "tt", "run.log").ends_with(": gain is printed twice"));
    }

    #[test]
    fn a_garbled_or_infinite_gain_fails() {
        for (line, message) in [
            ("gain = failed", "gain = 'failed' is not a number"),
            ("gain = 9V", "gain = '9V' is not a number"),
            ("gain = nan", "gain = NaN is not finite"),
            ("gain = -inf", "gain = -inf is not finite"),
            ("gain", "garbled line 'gain'"),
        ] {
            let garbled = log(9.0).replace("gain = 9\n", &format!("{}\n", line));
            assert!(failure("garbled", &garbled, &predictions(8.0, 10.0), "tt", "run.log").ends_with(&format!(": {}", message)), "{}", line);
        }
    }

    // -----------------------------------------------------------------------
    // Prediction failures
    // -----------------------------------------------------------------------

    #[test]
    fn a_missing_corner_fails_and_lists_the_corners() {
        let message = failure("corner", &log(9.0), &predictions(8.0, 10.0), "ff_hot", "predictions.csv");
        assert!(message.ends_with(": no corner ff_hot (the corners are tt, ss_cold)"), "{}", message);
        let without = predictions(8.0, 10.0).replace("ss_cold,ea_gain,,1e1\n", "");
        assert!(failure("no_gain", &log(9.0), &without, "ss_cold", "predictions.csv").ends_with(": no ea_gain at ss_cold"));
    }

    #[test]
    fn a_second_prediction_for_the_corner_fails() {
        let second = predictions(8.0, 10.0).replace("tt,ea_gain,,8e0\n", "tt,ea_gain,,8e0\ntt,ea_gain,,8.5\n");
        assert!(failure("second", &log(9.0), &second, "tt", "predictions.csv").contains("a second ea_gain at tt"));
        assert_eq!(predicted_gain(&second, "ss_cold").unwrap(), 10.0);
    }

    #[test]
    fn a_garbled_prediction_fails() {
        for row in ["tt,ea_gain,,8e0x", "tt,ea_gain,,inf", "tt,ea_gain,3,8e0", "tt,ea_gain,,"] {
            let garbled = predictions(8.0, 10.0).replace("tt,ea_gain,,8e0", row);
            assert!(failure("garbled_row", &log(9.0), &garbled, "tt", "predictions.csv").ends_with(&format!("garbled row '{}'", row)), "{}", row);
        }
        let short = predictions(8.0, 10.0).replace("tt,ea_gain,,8e0", "tt,ea_gain,8e0");
        assert!(failure("short_row", &log(9.0), &short, "tt", "predictions.csv").ends_with("'tt,ea_gain,8e0' does not have four fields"));
    }

    #[test]
    fn a_zero_prediction_fails() {
        let bad = predictions(8.0, 10.0).replace("tt,ea_gain,,8e0", "tt,ea_gain,,0.0");
        let message = failure("zero", &log(9.0), &bad, "tt", "predictions.csv");
        assert!(message.ends_with("predicted ea_gain at tt is zero"), "{}", message);
    }

    #[test]
    fn an_inverting_prediction_is_held_to_an_inverting_gain() {
        // the amplifier inverts: -9 against -8 is 12.5 %, +9 against -8 is 212.5 %
        let inverting = predictions(8.0, 10.0).replace("tt,ea_gain,,8e0", "tt,ea_gain,,-8e0");
        assert_eq!(run("inverting", Some(&log(-9.0)), Some(&inverting), "tt").0.unwrap(), "gain_model_error_pct = 12.5");
        assert_eq!(run("not_inverting", Some(&log(9.0)), Some(&inverting), "tt").0.unwrap(), "gain_model_error_pct = 212.5");
    }

    #[test]
    fn a_wrong_header_fails() {
        let header = predictions(8.0, 10.0).replace(PREDICTIONS_HEADER, "corner,quantity,value");
        assert!(failure("header", &log(9.0), &header, "tt", "predictions.csv").ends_with("line 2: header 'corner,quantity,value', not 'corner,quantity,code,value'"));
        assert!(failure("no_header", &log(9.0), "# nothing yet\n", "tt", "predictions.csv").ends_with("no header 'corner,quantity,code,value'"));
    }
}
