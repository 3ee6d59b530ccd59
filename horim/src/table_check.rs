// ============================================================================
// table_check.rs  Interpolated tables against direct ngspice points
// ============================================================================

use std::collections::BTreeMap;
use std::path::Path;

use serde::Deserialize;

use crate::spice::{self, Kit};
use crate::sweep::table_path;
use crate::table::Table;
use crate::Error;

pub const GM_ID_LIMIT_PCT: f64 = 2.0;
pub const ID_LIMIT_PCT: f64 = 3.0;

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CheckPoint {
    pub device: String,
    pub corner: String,
    pub temp: f64,
    pub wf: f64,
    pub l: f64,
    pub vgs: f64,
    pub vds: f64,
    pub vsb: f64,
    /// A listed miss, with its reason (tests/misses.md).
    pub miss: Option<String>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct PointList {
    kit: String,
    point: Vec<CheckPoint>,
}

/// Interpolated against direct gm/ID and id of one point.
#[derive(Clone, Copy, Debug)]
pub struct Comparison {
    pub direct_gm_id: f64,
    pub table_gm_id: f64,
    pub direct_id: f64,
    pub table_id: f64,
}

impl Comparison {
    pub fn gm_id_error_pct(&self) -> f64 {
        100.0 * (self.table_gm_id / self.direct_gm_id - 1.0).abs()
    }

    pub fn id_error_pct(&self) -> f64 {
        100.0 * (self.table_id / self.direct_id - 1.0).abs()
    }

    pub fn passes(&self) -> bool {
        self.gm_id_error_pct() <= GM_ID_LIMIT_PCT && self.id_error_pct() <= ID_LIMIT_PCT
    }
}

pub fn read_points(path: &Path) -> Result<(String, Vec<CheckPoint>), Error> {
    let list: PointList = crate::read_toml(path)?;
    if list.point.is_empty() {
        return Err(format!("{}: no points", path.display()).into());
    }
    Ok((list.kit, list.point))
}

// ---------------------------------------------------------------------------
// Direct simulation
// ---------------------------------------------------------------------------

fn polarity_sign(device: &str) -> Result<f64, Error> {
    if device.contains("nmos") {
        Ok(1.0)
    } else if device.contains("pmos") {
        Ok(-1.0)
    } else {
        Err(format!("device {}: not an nmos or pmos", device).into())
    }
}

/// One deck per corner: every point of that corner gets its own device and
/// sources, and one operating point runs per temperature.
pub fn deck(corner: &str, points: &[(usize, &CheckPoint)]) -> Result<String, Error> {
    let mut text = format!("* horim check tables  direct points, corner {}\n.lib cornerMOSlv.lib mos_{}\n\n", corner, corner);
    for (k, point) in points {
        let sign = polarity_sign(&point.device)?;
        text.push_str(&format!("vg{k} g{k} 0 {}\nvd{k} d{k} 0 {}\nvb{k} b{k} 0 {}\n", sign * point.vgs, sign * point.vds, -sign * point.vsb));
        text.push_str(&format!("x{k} d{k} g{k} 0 b{k} {} w={}u l={}u ng=1\n", point.device, point.wf, point.l));
    }
    text.push_str("\n.control\nset num_threads=1\n");
    let mut temps: Vec<f64> = points.iter().map(|(_, p)| p.temp).collect();
    temps.sort_by(|a, b| a.partial_cmp(b).unwrap());
    temps.dedup();
    for temp in temps {
        text.push_str(&format!("option temp={}\nop\n", temp));
        for (k, point) in points.iter().filter(|(_, p)| p.temp == temp) {
            text.push_str(&format!("let id{k} = @n.x{k}.n{}[ids]\nlet gm{k} = @n.x{k}.n{}[gm]\n", point.device, point.device));
            text.push_str(&format!("echo horim point {k} $&id{k} $&gm{k}\n"));
        }
    }
    text.push_str(".endc\n.end\n");
    Ok(text)
}

/// id and gm of every point from the log, by point number.
pub fn parse_log(log: &str, expected: &[usize]) -> Result<BTreeMap<usize, (f64, f64)>, Error> {
    let mut values = BTreeMap::new();
    for line in log.lines().filter_map(|l| l.strip_prefix("horim point ")) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let parsed = (words.len() == 3).then(|| (words[0].parse::<usize>(), words[1].parse::<f64>(), words[2].parse::<f64>()));
        match parsed {
            Some((Ok(k), Ok(id), Ok(gm))) if id.is_finite() && gm.is_finite() && id != 0.0 => {
                values.insert(k, (id.abs(), gm.abs()));
            }
            _ => return Err(format!("unparsed line 'horim point {}'", line).into()),
        }
    }
    if let Some(k) = expected.iter().find(|k| !values.contains_key(k)) {
        return Err(format!("ngspice printed no values for point {}", k).into());
    }
    Ok(values)
}

// ---------------------------------------------------------------------------
// Check
// ---------------------------------------------------------------------------

pub fn check(points_path: &Path, tables: &Path, run: &Path) -> Result<String, Error> {
    let (kit_name, points) = read_points(points_path)?;
    let kit = Kit::find(&kit_name)?;

    // interpolated values first, so that a missing table fails before any run
    let mut loaded: BTreeMap<(String, String), Table> = BTreeMap::new();
    let mut interpolated = Vec::new();
    for point in &points {
        let key = (point.device.clone(), point.corner.clone());
        if !loaded.contains_key(&key) {
            loaded.insert(key.clone(), Table::load(&table_path(tables, &point.device, &point.corner))?);
        }
        let slice = loaded[&key].slice(point.temp, point.wf, point.l)?;
        interpolated.push(slice.at(point.vgs, point.vds, point.vsb)?);
    }

    let mut direct = BTreeMap::new();
    let mut corners: Vec<&str> = points.iter().map(|p| p.corner.as_str()).collect();
    corners.sort();
    corners.dedup();
    for corner in corners {
        kit.require_section("cornerMOSlv.lib", &format!("mos_{}", corner))?;
        let members: Vec<(usize, &CheckPoint)> = points.iter().enumerate().filter(|(_, p)| p.corner == corner).collect();
        let folder = run.join(format!("check_{}", corner));
        let log = spice::run(&kit, &folder, "points", &deck(corner, &members)?)?;
        let numbers: Vec<usize> = members.iter().map(|(k, _)| *k).collect();
        direct.extend(parse_log(&log, &numbers).map_err(|e| Error::from(format!("{}: {}", folder.display(), e)))?);
    }

    let comparisons: Vec<Comparison> = points
        .iter()
        .enumerate()
        .map(|(k, _)| {
            let (id, gm) = direct[&k];
            Comparison { direct_gm_id: gm / id, table_gm_id: interpolated[k].gm_id(), direct_id: id, table_id: interpolated[k].id }
        })
        .collect();
    judge(&points, &comparisons)
}

/// The report, and a failure for any point past a limit that is not a listed
/// miss, or a listed miss that now passes.
pub fn judge(points: &[CheckPoint], comparisons: &[Comparison]) -> Result<String, Error> {
    let mut report = String::from("  no  device        corner  temp   wf     l      vgs    vds    vsb    gm/ID   err %  id/W A/um   err %  result\n");
    let mut failures = Vec::new();
    let mut misses = 0;
    for (k, (point, comparison)) in points.iter().zip(comparisons).enumerate() {
        let result = match (comparison.passes(), &point.miss) {
            (true, None) => "pass".to_string(),
            (false, Some(_)) => {
                misses += 1;
                "miss (listed)".to_string()
            }
            (false, None) => {
                failures.push(k);
                "FAIL".to_string()
            }
            (true, Some(_)) => {
                failures.push(k);
                "passes but is listed as a miss".to_string()
            }
        };
        report.push_str(&format!(
            "  {:<3} {:<13} {:<7} {:>5} {:>5} {:>5} {:>7.3} {:>6.3} {:>6.3} {:>7.2} {:>7.2}  {:>10.3e} {:>6.2}  {}\n",
            k, point.device, point.corner, point.temp, point.wf, point.l, point.vgs, point.vds, point.vsb,
            comparison.direct_gm_id, comparison.gm_id_error_pct(), comparison.direct_id / point.wf, comparison.id_error_pct(), result
        ));
    }
    let worst_gm_id = worst(comparisons, Comparison::gm_id_error_pct);
    let worst_id = worst(comparisons, Comparison::id_error_pct);
    report.push_str(&format!(
        "worst gm/ID error {:.2} % at point {}, worst id/W error {:.2} % at point {} (limits {} % and {} %)\n",
        worst_gm_id.1, worst_gm_id.0, worst_id.1, worst_id.0, GM_ID_LIMIT_PCT, ID_LIMIT_PCT
    ));
    if failures.is_empty() {
        report.push_str(&format!("table check passed: {} points, {} listed misses", points.len(), misses));
        Ok(report)
    } else {
        let numbers: Vec<String> = failures.iter().map(|k| k.to_string()).collect();
        Err(format!("{}table check failed at points {}", report, numbers.join(", ")).into())
    }
}

/// The point with the largest error, the first one on a tie.
pub fn worst(comparisons: &[Comparison], error: fn(&Comparison) -> f64) -> (usize, f64) {
    comparisons.iter().map(error).enumerate().fold((0, f64::MIN), |best, (k, e)| if e > best.1 { (k, e) } else { best })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn point(miss: Option<&str>) -> CheckPoint {
        CheckPoint {
            device: "sg13_lv_nmos".into(),
            corner: "tt".into(),
            temp: 27.0,
            wf: 1.0,
            l: 0.5,
            vgs: 0.455,
            vds: 0.35,
            vsb: 0.1,
            miss: miss.map(|m| m.to_string()),
        }
    }

    fn comparison(gm_id_pct: f64, id_pct: f64) -> Comparison {
        Comparison { direct_gm_id: 10.0, table_gm_id: 10.0 * (1.0 + gm_id_pct / 100.0), direct_id: 1e-6, table_id: 1e-6 * (1.0 - id_pct / 100.0) }
    }

    #[test]
    fn errors_just_inside_pass_and_just_past_fail() {
        assert!(comparison(1.99, 0.0).passes());
        assert!(!comparison(2.01, 0.0).passes());
        assert!(comparison(0.0, 2.99).passes());
        assert!(!comparison(0.0, 3.01).passes());
        assert!(judge(&[point(None)], &[comparison(1.99, 2.99)]).is_ok());
        assert!(judge(&[point(None)], &[comparison(2.01, 0.0)]).unwrap_err().0.contains("failed at points 0"));
    }

    #[test]
    fn the_worst_point_is_found_in_either_order() {
        let a = comparison(1.5, 0.5);
        let b = comparison(0.5, 2.5);
        assert_eq!(worst(&[a, b], Comparison::gm_id_error_pct).0, 0);
        assert_eq!(worst(&[b, a], Comparison::gm_id_error_pct).0, 1);
        assert_eq!(worst(&[a, b], Comparison::id_error_pct).0, 1);
        assert_eq!(worst(&[b, a], Comparison::id_error_pct).0, 0);
    }

    #[test]
    fn listed_misses_are_reported_and_must_still_miss() {
        let report = judge(&[point(Some("triode")), point(None)], &[comparison(5.0, 0.0), comparison(0.0, 0.0)]).unwrap();
        assert!(report.contains("miss (listed)") && report.contains("1 listed misses"), "{}", report);
        let error = judge(&[point(Some("triode"))], &[comparison(0.0, 0.0)]).unwrap_err();
        assert!(error.0.contains("passes but is listed as a miss"));
    }

    #[test]
    fn logs_with_a_missing_or_garbled_point_fail() {
        let log = "horim point 0 1.0e-06 1.2e-05\nhorim point 1 2.0e-06 2.0e-05\n";
        assert_eq!(parse_log(log, &[0, 1]).unwrap()[&1], (2.0e-06, 2.0e-05));
        assert!(parse_log(log, &[0, 1, 2]).unwrap_err().0.contains("point 2"));
        assert!(parse_log("horim point 0 nan 1.0\n", &[0]).is_err());
        assert!(parse_log("horim point 0 1.0e-06\n", &[0]).is_err());
    }

    #[test]
    fn missing_and_empty_point_lists_fail() {
        assert!(read_points(Path::new("no/such/points.toml")).is_err());
        let path = std::env::temp_dir().join(format!("horim_points_{}.toml", std::process::id()));
        std::fs::write(&path, "kit = \"ihp-sg13g2\"\npoint = []\n").unwrap();
        assert!(read_points(&path).unwrap_err().0.contains("no points"));
    }
}
