// ============================================================================
// detect_post.rs  horim post on detect bench logs, as signoff runs it
// ============================================================================

use std::path::PathBuf;
use std::process::{Command, Output};

mod common;
use common::{fails_with, fresh_folder};

fn run_folder(name: &str, log: &str) -> PathBuf {
    let folder = fresh_folder(&format!("detect_post_{}", name));
    std::fs::write(folder.join("run.log"), log).unwrap();
    folder
}

/// The command as signoff runs it, with a corner it does not need
fn post(command: &str, folder: &PathBuf) -> Output {
    Command::new(env!("CARGO_BIN_EXE_horim")).args(["post", command]).env("SIGNOFF_DIR", folder).env("SIGNOFF_CORNER", "ss_cold").output().unwrap()
}

fn passes_with(output: &Output, text: &str) {
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert_eq!(String::from_utf8_lossy(&output.stdout), text);
}


// ---------------------------------------------------------------------------
// Benches
// ---------------------------------------------------------------------------

#[test]
fn detect_sweep_reads_the_run_log() {
    // gain 0.25, 2 mV offset everywhere, 0.5 mV more at 0.85 V; a linear
    // load of 60 fF, X at 0.5 V, 150 ps before PT
    let mut log = String::from("Circuit: detect_sweep\nvrst_v = 0.9\n");
    for level in 0..5 {
        let lift = 0.06 * (0.9 - (0.35 + 0.125 * level as f64));
        for arrival in 0..3 {
            for (step, e) in [0.0, 20.0, -20.0].iter().enumerate() {
                let error = e + 2.0 + if level == 4 { 0.5 } else { 0.0 };
                log.push_str(&format!("x_{}_{}_{} = {:.17e}\n", level, arrival, step, 0.25 * error / 1000.0));
            }
            log.push_str(&format!("lift_p_{l}_{a} = {:.17e}\nlift_n_{l}_{a} = {:.17e}\nxcm_{l}_{a} = 0.5\n", lift, lift, l = level, a = arrival));
        }
        log.push_str(&format!("gate_margin_{} = 1.5e-10\n", level));
    }
    let folder = run_folder("sweep", &log);
    let output = post("detect-sweep", &folder);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let text = String::from_utf8_lossy(&output.stdout).to_string();
    let expected = "detect_gain = 0.25\ncm_sensitivity_mv = 0.5\narrival_shift_mv = 0\noffset_nominal_mv = 2\nlift_cl_min_ff = 60\nlift_cl_max_ff = 60\n";
    assert!(text.starts_with(expected), "{}", text);
    assert!(text.ends_with("xcm_min_v = 0.5\nxcm_max_v = 0.5\ngate_margin_ps = 150\n"), "{}", text);
    let line: f64 = text.lines().find_map(|l| l.strip_prefix("lift_line_mv = ")).unwrap().parse().unwrap();
    assert!(line.abs() < 1e-9, "{}", text);
    let folder = run_folder("sweep_short", &log.replace("x_2_1_1 ", "x_2_1_1x "));
    fails_with(&post("detect-sweep", &folder), "run.log: garbled line 'x_2_1_1x");
    let folder = run_folder("sweep_no_lift", &log.replace("lift_n_3_2 = ", "lift_n_3_2x = "));
    fails_with(&post("detect-sweep", &folder), "lift_n_3_2");
}

#[test]
fn charge_load_reads_the_run_log() {
    let mut log = String::from("Circuit: charge_load\n");
    for period in 2..14 {
        let charge = if period == 12 { 0.31 } else { 0.3 };
        log.push_str(&format!("charge_diff_{:02} = {}\nhold_p_{:02} = 0.62\nhold_n_{:02} = 0.58\n", period, charge, period, period));
    }
    log.push_str("gate_peak_v = 1.25\n");
    let folder = run_folder("charge", &log);
    passes_with(&post("charge-load", &folder), "charge_spread_fc = 0.01\ncharge_step_fc = 0.01\nhold_step_mv = 0\ncharge_repeat_fc = 0\ngate_peak_v = 1.25\n");
    let folder = run_folder("charge_no_peak", &log.replace("gate_peak_v = 1.25\n", ""));
    fails_with(&post("charge-load", &folder), "run.log: no line gate_peak_v");
    let folder = run_folder("charge_short", &log.replace("hold_n_09 = 0.58\n", ""));
    fails_with(&post("charge-load", &folder), "post charge-load: ");
    fails_with(&post("charge-load", &folder), "run.log: no line hold_n_09");
}

#[test]
fn cm_diff_reads_the_run_log() {
    let log = "sample_zero = 0.0006\nsample_pos = 0.0106\nsample_neg = -0.0094\nsupply_equal_ua = 140.4\nvref_equal_ua = 14.6\nsample_diff = 0.00225\nsupply_diff_ua = 140.9\nxcm_equal = 0.52\nxcm_diff = 0.48\n";
    let folder = run_folder("cm", log);
    passes_with(&post("cm-diff", &folder), "detect_gain = 0.5\ncm_diff_error_mv = 3.3\nsupply_current_ua = 140.9\nvref_current_ua = 14.6\nxcm_min_v = 0.48\nxcm_max_v = 0.52\n");
    let folder = run_folder("cm_zero", &log.replace("sample_neg = -0.0094", "sample_neg = 0.0106"));
    fails_with(&post("cm-diff", &folder), "detect_gain is 0 (sample_pos - sample_neg over 40 mV)");
}

#[test]
fn a_missing_log_fails() {
    let folder = run_folder("missing", "");
    std::fs::remove_file(folder.join("run.log")).unwrap();
    for command in ["detect-sweep", "charge-load", "cm-diff"] {
        fails_with(&post(command, &folder), &format!("post {}: {}: No such file", command, folder.join("run.log").display()));
    }
    let output = Command::new(env!("CARGO_BIN_EXE_horim")).args(["post", "cm-diff"]).env_remove("SIGNOFF_DIR").output().unwrap();
    fails_with(&output, "SIGNOFF_DIR is unset and no --log given");
}
