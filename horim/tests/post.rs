// ============================================================================
// post.rs  horim post gm-codes on files, as signoff runs it
// ============================================================================

use std::path::PathBuf;
use std::process::{Command, Output};

mod common;
use common::{fails_with, fresh_folder};

const CODES: usize = 64;

// ---------------------------------------------------------------------------
// Files
// ---------------------------------------------------------------------------

/// Fresh run.log and predictions.csv, edited
fn run_folder(name: &str, log_edit: &dyn Fn(String) -> String, predictions_edit: &dyn Fn(String) -> String) -> PathBuf {
    let folder = fresh_folder(&format!("post_{}", name));

    // code 21 simulated 10 % high, every other code 2 % low
    let mut log = String::from("Circuit: gm_codes\nDoing analysis at TEMP = -40.000000 and TNOM = 27.000000\n");
    for code in 0..CODES {
        let predicted = 40e-6 + 1.5e-6 * code as f64;
        let simulated = predicted * if code == 21 { 1.10 } else { 0.98 };
        log.push_str(&format!("gm_code_{:02} = {:.6E}\n", code, simulated));
    }
    log.push_str("gm_min_step_pct = 91.2\ngm_ratio = 3.36\n");
    std::fs::write(folder.join("run.log"), log_edit(log)).unwrap();

    let mut predictions = String::from("# predictions.csv  written by horim/tests/post.rs\ncorner,quantity,code,value\n");
    for corner in ["tt", "ss_cold"] {
        predictions.push_str(&format!("{},rs,,3.15e+03\n{},ibdac,,2.8e-06\n", corner, corner));
        for code in 0..CODES {
            let predicted = 40e-6 + 1.5e-6 * code as f64;
            predictions.push_str(&format!("{},gm,{},{:.6e}\n{},tail,{},{:.6e}\n", corner, code, predicted, corner, code, 7e-7 * (8 + code) as f64));
        }
    }
    std::fs::write(folder.join("predictions.csv"), predictions_edit(predictions)).unwrap();
    folder
}

fn unchanged(text: String) -> String {
    text
}

/// The command as signoff runs it
fn post(folder: &PathBuf, corner: Option<&str>, args: &[&str]) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_horim"));
    command.args(["post", "gm-codes", "--predictions", folder.join("predictions.csv").to_str().unwrap()]).args(args);
    command.env("SIGNOFF_DIR", folder).env_remove("SIGNOFF_CORNER");
    if let Some(corner) = corner {
        command.env("SIGNOFF_CORNER", corner);
    }
    command.output().unwrap()
}


// ---------------------------------------------------------------------------
// Figures
// ---------------------------------------------------------------------------

#[test]
fn the_figures_name_the_worst_code() {
    let folder = run_folder("figures", &unchanged, &unchanged);
    let output = post(&folder, Some("ss_cold"), &[]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert_eq!(String::from_utf8_lossy(&output.stdout), "gm_model_error_pct = 10.000\ngm_model_worst_code = 21\n");
}

#[test]
fn flags_stand_in_for_signoff_variables() {
    let folder = run_folder("flags", &unchanged, &unchanged);
    let log = folder.join("run.log");
    let mut command = Command::new(env!("CARGO_BIN_EXE_horim"));
    command.args(["post", "gm-codes", "--corner", "tt", "--log", log.to_str().unwrap(), "--predictions", folder.join("predictions.csv").to_str().unwrap()]);
    let output = command.env_remove("SIGNOFF_DIR").env_remove("SIGNOFF_CORNER").output().unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(String::from_utf8_lossy(&output.stdout).contains("gm_model_worst_code = 21"));
}

// ---------------------------------------------------------------------------
// Failures
// ---------------------------------------------------------------------------

#[test]
fn missing_files_fail() {
    let folder = run_folder("files", &unchanged, &unchanged);
    std::fs::remove_file(folder.join("run.log")).unwrap();
    fails_with(&post(&folder, Some("tt"), &[]), "run.log: No such file");
    fails_with(&post(&folder, Some("tt"), &["--log", "no/such/run.log"]), "no/such/run.log: No such file");
    let folder = run_folder("files", &unchanged, &unchanged);
    std::fs::remove_file(folder.join("predictions.csv")).unwrap();
    fails_with(&post(&folder, Some("tt"), &[]), "predictions.csv: No such file");
}

#[test]
fn an_unset_corner_fails() {
    let folder = run_folder("unset", &unchanged, &unchanged);
    fails_with(&post(&folder, None, &[]), "SIGNOFF_CORNER is unset and no --corner given");
}

#[test]
fn a_missing_code_in_the_log_fails() {
    let folder = run_folder("code", &|log| log.lines().filter(|l| !l.starts_with("gm_code_42 ")).map(|l| format!("{}\n", l)).collect(), &unchanged);
    fails_with(&post(&folder, Some("tt"), &[]), "run.log: no line gm_code_42");
}

#[test]
fn garbled_and_duplicated_log_lines_fail() {
    let folder = run_folder("garbled", &|log| log.replace("gm_code_03 = ", "gm_code_03 = x"), &unchanged);
    fails_with(&post(&folder, Some("tt"), &[]), "run.log: garbled line 'gm_code_03 = x");
    let folder = run_folder("twice", &|log| log + "gm_code_63 = 1.3E-04\n", &unchanged);
    fails_with(&post(&folder, Some("tt"), &[]), "gm_code_63 is printed twice");
}

#[test]
fn a_missing_corner_or_code_in_the_predictions_fails() {
    let folder = run_folder("corner", &unchanged, &unchanged);
    fails_with(&post(&folder, Some("ff_hot"), &[]), "predictions.csv: no corner ff_hot (the corners are tt, ss_cold)");
    let folder = run_folder("predicted", &unchanged, &|csv| csv.lines().filter(|l| !l.starts_with("tt,gm,0,")).map(|l| format!("{}\n", l)).collect());
    fails_with(&post(&folder, Some("tt"), &[]), "no Gm of code 0 at tt");
}

#[test]
fn a_zero_prediction_fails() {
    let folder = run_folder("zero", &unchanged, &|csv| csv.replace("tt,gm,5,4.750000e-5", "tt,gm,5,0"));
    fails_with(&post(&folder, Some("tt"), &[]), "predicted Gm of code 5 at tt is zero");
}
