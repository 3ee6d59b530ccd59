// ============================================================================
// tables.rs  Table build failures and lookups on the committed subset
// ============================================================================

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use horim::table::Table;

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("..")
}

fn subset(device: &str) -> Table {
    Table::load(&root().join(format!("tests/cases/tables/{}_tt.tbl", device))).unwrap()
}

// ---------------------------------------------------------------------------
// Build
// ---------------------------------------------------------------------------

/// Runs `horim tables` on the subset grid, edited by `edit`, into a fresh folder.
fn build(name: &str, edit: &dyn Fn(String) -> String, environment: &[(&str, &str)]) -> (Output, PathBuf) {
    let folder = std::env::temp_dir().join(format!("horim_tables_{}_{}", name, std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let grid = folder.join("grid.toml");
    let text = std::fs::read_to_string(root().join("tests/cases/tables/subset.toml")).unwrap();
    std::fs::write(&grid, edit(text)).unwrap();
    let mut command = Command::new(env!("CARGO_BIN_EXE_horim"));
    command.args(["tables", "--grid", grid.to_str().unwrap(), "--out", folder.join("out").to_str().unwrap(), "--jobs", "2"]);
    for (key, value) in environment {
        command.env(key, value);
    }
    (command.output().unwrap(), folder.join("out"))
}

fn tables_in(folder: &Path) -> Vec<String> {
    std::fs::read_dir(folder)
        .map(|entries| {
            entries.flatten().map(|e| e.file_name().to_string_lossy().to_string()).filter(|n| n.contains(".tbl")).collect()
        })
        .unwrap_or_default()
}

fn fails_with(output: &Output, text: &str) {
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "horim tables passed");
    assert!(stderr.contains(text), "expected '{}' in:\n{}", text, stderr);
}

#[test]
fn the_subset_builds_as_committed() {
    let (output, out) = build("subset", &|text| text, &[]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    for name in ["sg13_lv_nmos_tt.tbl", "sg13_lv_pmos_tt.tbl", "rppd_typ.tbl"] {
        let built = std::fs::read(out.join(name)).unwrap();
        let committed = std::fs::read(root().join("tests/cases/tables").join(name)).unwrap();
        // the header names the grid file, which lies elsewhere here
        let start = |bytes: &[u8]| bytes.iter().position(|&b| b == b'\n').unwrap();
        assert_eq!(built[start(&built)..], committed[start(&committed)..], "{} differs from the committed subset", name);
    }
}

#[test]
fn a_missing_pdk_fails_and_leaves_no_table() {
    let (output, out) = build("no_pdk", &|text| text, &[("PDK_ROOT", "/no/such/pdk")]);
    fails_with(&output, "no ngspice models");
    assert!(tables_in(&out).is_empty());
}

#[test]
fn a_kit_named_nokit_fails() {
    let (output, out) = build("nokit", &|text| text.replace("kit = \"ihp-sg13g2\"", "kit = \"nokit\""), &[]);
    fails_with(&output, "kit nokit");
    assert!(tables_in(&out).is_empty());
}

#[test]
fn a_corner_the_models_do_not_have_fails() {
    let (output, out) = build("corner", &|text| text.replace("corners       = [\"tt\"]", "corners       = [\"tt\", \"xx\"]"), &[]);
    fails_with(&output, "has no corner mos_xx");
    assert!(tables_in(&out).is_empty());
}

#[test]
fn a_failing_ngspice_run_leaves_no_table() {
    let (output, out) = build("false", &|text| text, &[("NGSPICE", "false")]);
    fails_with(&output, "ngspice failed");
    assert!(tables_in(&out).is_empty());
}

#[test]
fn a_run_with_fewer_points_than_the_grid_leaves_no_table() {
    // The rppd deck of the same build succeeds, and its table goes too.
    let wrapper = root().join("tests/cases/tables/short_sweep.sh");
    let (output, out) = build("short", &|text| text, &[("NGSPICE", wrapper.to_str().unwrap())]);
    fails_with(&output, "ngspice printed 183 points, the grid holds 363");
    assert!(tables_in(&out).is_empty(), "{:?}", tables_in(&out));
}

// ---------------------------------------------------------------------------
// gm/ID lookup
// ---------------------------------------------------------------------------

#[test]
fn gm_id_lookup_takes_the_branch_above_the_peak() {
    for device in ["sg13_lv_nmos", "sg13_lv_pmos"] {
        let table = subset(device);
        let slice = table.slice(27.0, 1.0, 0.13).unwrap();
        let curve = slice.gm_id_curve(0.6, 0.0).unwrap();
        let peak = (0..curve.len()).fold(0, |best, k| if curve[k] > curve[best] { k } else { best });

        // a target between the plateau below the peak and the peak has a
        // root on either side of it
        let target = 0.5 * (curve[0] + curve[peak]);
        assert!(curve[0] < target && target < curve[peak], "{}: no lower branch", device);
        let vgs = slice.vgs_for_gm_id(target, 0.6, 0.0).unwrap();
        assert!(vgs > table.vgs[peak], "{}: VGS {} lies below the peak at {}", device, vgs, table.vgs[peak]);
        let reached = slice.at(vgs, 0.6, 0.0).unwrap().gm_id();
        assert!((reached / target - 1.0).abs() < 1e-3, "{}: gm/ID {} for target {}", device, reached, target);

        let strong = slice.vgs_for_gm_id(8.0, 0.6, 0.0).unwrap();
        assert!(strong > vgs);
        assert!((slice.at(strong, 0.6, 0.0).unwrap().gm_id() / 8.0 - 1.0).abs() < 1e-3);
    }
}

#[test]
fn a_gm_id_target_just_above_the_peak_fails_and_names_the_device() {
    let table = subset("sg13_lv_pmos");
    let slice = table.slice(27.0, 1.0, 1.0).unwrap();
    let peak = slice.gm_id_curve(0.3, 0.2).unwrap().into_iter().fold(0.0, f64::max);
    assert!(slice.vgs_for_gm_id(peak * 0.999, 0.3, 0.2).is_ok());
    let error = slice.vgs_for_gm_id(peak * 1.001, 0.3, 0.2).unwrap_err();
    assert!(error.0.contains("above the peak") && error.0.contains("sg13_lv_pmos tt"), "{}", error);
}

#[test]
fn a_gm_id_target_below_the_top_of_the_grid_fails() {
    let table = subset("sg13_lv_nmos");
    let slice = table.slice(27.0, 1.0, 1.0).unwrap();
    let top = *slice.gm_id_curve(0.6, 0.0).unwrap().last().unwrap();
    assert!(slice.vgs_for_gm_id(top * 1.01, 0.6, 0.0).is_ok());
    assert!(slice.vgs_for_gm_id(top * 0.99, 0.6, 0.0).unwrap_err().0.contains("top of the VGS grid"));
}

#[test]
fn lookups_just_outside_the_subset_grid_fail() {
    let table = subset("sg13_lv_nmos");
    let slice = table.slice(27.0, 1.0, 0.13).unwrap();
    assert!(slice.at(0.6, 0.6, 0.4).is_ok());
    assert!(slice.at(0.6, 0.6, 0.41).unwrap_err().0.contains("VSB 0.41 V lies outside the grid"));
    assert!(slice.at(0.6, 0.29, 0.0).is_err());
    assert!(slice.vgs_for_gm_id(10.0, 0.61, 0.0).is_err());
    assert!(table.slice(27.0, 2.0, 0.13).map(|_| ()).unwrap_err().0.contains("wf 2 is not tabulated"));
}
