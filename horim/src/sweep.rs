// ============================================================================
// sweep.rs  ngspice sweeps that build the gm/ID and rppd tables
// ============================================================================

use std::collections::VecDeque;
use std::path::{Path, PathBuf};
use std::sync::Mutex;

use serde::Deserialize;

use crate::spice::{self, Kit, Raw};
use crate::table::{Table, QUANTITIES};
use crate::Error;

// ---------------------------------------------------------------------------
// Grid
// ---------------------------------------------------------------------------

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Range {
    pub start: f64,
    pub stop: f64,
    pub step: f64,
}

impl Range {
    pub fn values(&self) -> Vec<f64> {
        let count = ((self.stop - self.start) / self.step).round() as usize + 1;
        (0..count).map(|k| ((self.start + k as f64 * self.step) * 1e6).round() / 1e6).collect()
    }
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct MosGrid {
    pub corners: Vec<String>,
    pub devices: Vec<String>,
    pub temps: Vec<f64>,
    pub finger_widths: Vec<f64>,
    pub lengths: Vec<f64>,
    pub vds: Vec<f64>,
    pub vsb: Range,
    pub vgs: Range,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RppdGrid {
    pub corners: Vec<String>,
    pub temps: Vec<f64>,
    pub widths: Vec<f64>,
    pub lengths: Vec<f64>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct TableGrid {
    pub kit: String,
    pub mos: MosGrid,
    pub rppd: RppdGrid,
}

pub fn read_grid(path: &Path) -> Result<TableGrid, Error> {
    let grid: TableGrid = crate::read_toml(path)?;
    let mos = &grid.mos;
    for (name, axis) in [("temps", &mos.temps), ("finger_widths", &mos.finger_widths), ("lengths", &mos.lengths), ("vds", &mos.vds)] {
        if axis.is_empty() || axis.windows(2).any(|w| w[1] <= w[0]) {
            return Err(format!("{}: mos.{} must be rising and not empty", path.display(), name).into());
        }
    }
    for (name, range) in [("vsb", &mos.vsb), ("vgs", &mos.vgs)] {
        if range.step <= 0.0 || range.stop < range.start || range.start < 0.0 {
            return Err(format!("{}: mos.{} needs 0 <= start <= stop and a positive step", path.display(), name).into());
        }
    }
    if mos.devices.iter().any(|d| polarity(d).is_none()) || mos.corners.is_empty() || mos.devices.is_empty() {
        return Err(format!("{}: mos needs corners and devices whose names hold nmos or pmos", path.display()).into());
    }
    let rppd = &grid.rppd;
    if rppd.lengths.len() < 2 || rppd.widths.is_empty() || rppd.temps.is_empty() {
        return Err(format!("{}: rppd needs two lengths or more, widths and temps", path.display()).into());
    }
    Ok(grid)
}

fn polarity(device: &str) -> Option<char> {
    if device.contains("nmos") {
        Some('n')
    } else if device.contains("pmos") {
        Some('p')
    } else {
        None
    }
}

pub fn table_path(folder: &Path, device: &str, corner: &str) -> PathBuf {
    folder.join(format!("{}_{}.tbl", device, corner))
}

pub fn rppd_path(folder: &Path, corner: &str) -> PathBuf {
    folder.join(format!("rppd_{}.tbl", corner))
}

// ---------------------------------------------------------------------------
// MOS decks
// ---------------------------------------------------------------------------

fn instance(device: &str, wf: usize, l: usize) -> String {
    format!("x{}_{}_{}", polarity(device).unwrap(), wf, l)
}

fn vector(device: &str, wf: usize, l: usize, quantity: &str) -> String {
    format!("@n.{}.n{}[{}]", instance(device, wf, l), device, quantity)
}

/// One deck for every device of one corner. The PMOS nodes mirror the NMOS
/// ones through unity-gain sources, so one pair of dc sweeps drives both.
pub fn mos_deck(grid: &TableGrid, corner: &str) -> String {
    let mos = &grid.mos;
    let mut text = format!("* horim tables  {}, corner {}\n", mos.devices.join(" and "), corner);
    text.push_str(&format!(".lib cornerMOSlv.lib mos_{}\n\n", corner));
    text.push_str("vg g 0 0\nvd d 0 0\nvb b 0 0\n");
    text.push_str("egate gp 0 g 0 -1\nedrain dp 0 d 0 -1\nebulk bp 0 b 0 -1\n\n");
    for device in &mos.devices {
        let nodes = if polarity(device) == Some('n') { "d g 0 b" } else { "dp gp 0 bp" };
        for (w, wf) in mos.finger_widths.iter().enumerate() {
            for (l, length) in mos.lengths.iter().enumerate() {
                text.push_str(&format!("{} {} {} w={}u l={}u ng=1\n", instance(device, w, l), nodes, device, wf, length));
            }
        }
    }

    text.push_str("\n.control\nset num_threads=1\nset filetype=binary\n");
    for device in &mos.devices {
        for w in 0..mos.finger_widths.len() {
            for l in 0..mos.lengths.len() {
                let names: Vec<String> = QUANTITIES.iter().map(|q| vector(device, w, l, ngspice_name(q))).collect();
                text.push_str(&format!("save {}\n", names.join(" ")));
            }
        }
    }
    let (vsb, vgs) = (&mos.vsb, &mos.vgs);
    for (t, temp) in mos.temps.iter().enumerate() {
        text.push_str(&format!("option temp={}\n", temp));
        for (d, vds) in mos.vds.iter().enumerate() {
            text.push_str(&format!("alter vd dc={}\n", vds));
            text.push_str(&format!("dc vg {} {} {} vb {} {} {}\n", vgs.start, vgs.stop, vgs.step, 0.0 - vsb.start, 0.0 - vsb.stop, 0.0 - vsb.step));
            text.push_str(&format!("write t{}_d{}.raw\ndestroy all\n", t, d));
        }
    }
    text.push_str("echo horim tables: sweeps done\n.endc\n.end\n");
    text
}

fn ngspice_name(quantity: &str) -> &str {
    if quantity == "id" {
        "ids"
    } else {
        quantity
    }
}

/// Reads the raw files of one corner into a table per device.
pub fn mos_tables(grid: &TableGrid, corner: &str, folder: &Path, generator: &str) -> Result<Vec<Table>, Error> {
    let mos = &grid.mos;
    let vgs = mos.vgs.values();
    let vsb = mos.vsb.values();
    let per_sweep = vgs.len() * vsb.len();
    let (nw, nl, nd, ng, nq) = (mos.finger_widths.len(), mos.lengths.len(), mos.vds.len(), vgs.len(), QUANTITIES.len());
    let mut tables: Vec<Table> = mos
        .devices
        .iter()
        .map(|device| Table {
            kit: grid.kit.clone(),
            corner: corner.to_string(),
            device: device.clone(),
            generator: generator.to_string(),
            temps: mos.temps.clone(),
            finger_widths: mos.finger_widths.clone(),
            lengths: mos.lengths.clone(),
            vsb: vsb.clone(),
            vds: mos.vds.clone(),
            vgs: vgs.clone(),
            data: vec![0.0; mos.temps.len() * nw * nl * vsb.len() * nd * ng * nq],
        })
        .collect();

    for t in 0..mos.temps.len() {
        for d in 0..nd {
            let path = folder.join(format!("t{}_d{}.raw", t, d));
            let raw = Raw::load(&path)?;
            if raw.points != per_sweep {
                return Err(format!("{}: ngspice printed {} points, the grid holds {}", path.display(), raw.points, per_sweep).into());
            }
            let sweep = raw.column("v-sweep")?;
            if let Some(p) = (0..per_sweep).find(|&p| (sweep[p] - vgs[p % ng]).abs() > 1e-6) {
                return Err(format!("{}: point {} sweeps VGS {} V where the grid has {} V", path.display(), p, sweep[p], vgs[p % ng]).into());
            }
            for (table, device) in tables.iter_mut().zip(&mos.devices) {
                for w in 0..nw {
                    for l in 0..nl {
                        for (q, quantity) in QUANTITIES.iter().enumerate() {
                            let column = raw.column(&vector(device, w, l, ngspice_name(quantity)).to_lowercase()).map_err(|e| Error::from(format!("{}: {}", path.display(), e)))?;
                            for (p, value) in column.iter().enumerate() {
                                let (s, g) = (p / ng, p % ng);
                                let index = (((((t * nw + w) * nl + l) * vsb.len() + s) * nd + d) * ng + g) * nq + q;
                                table.data[index] = value.abs() as f32;
                            }
                        }
                    }
                }
            }
        }
    }
    Ok(tables)
}

// ---------------------------------------------------------------------------
// rppd
// ---------------------------------------------------------------------------

const RPPD_VOLTS: f64 = 0.1;

pub fn rppd_deck(grid: &TableGrid, corner: &str) -> String {
    let rppd = &grid.rppd;
    let mut text = format!("* horim tables  rppd, corner {}\n.lib cornerRES.lib res_{}\n\n", corner, corner);
    for (w, width) in rppd.widths.iter().enumerate() {
        for (l, length) in rppd.lengths.iter().enumerate() {
            text.push_str(&format!("vr_{}_{} a_{}_{} 0 {}\n", w, l, w, l, RPPD_VOLTS));
            text.push_str(&format!("xr_{}_{} a_{}_{} 0 0 rppd w={}u l={}u b=0\n", w, l, w, l, width, length));
        }
    }
    text.push_str("\n.control\nset num_threads=1\n");
    for (t, temp) in rppd.temps.iter().enumerate() {
        text.push_str(&format!("option temp={}\nop\n", temp));
        for w in 0..rppd.widths.len() {
            for l in 0..rppd.lengths.len() {
                text.push_str(&format!("echo horim rppd {} {} {} $&vr_{}_{}#branch\n", t, w, l, w, l));
            }
        }
    }
    text.push_str(".endc\n.end\n");
    text
}

/// rppd resistance per drawn square and head resistance (one end) for every
/// temperature and width, from a straight-line fit of R against L.
#[derive(Clone, Debug, PartialEq)]
pub struct RppdRow {
    pub temp: f64,
    pub width: f64,
    pub sheet: f64,
    pub head: f64,
}

pub fn rppd_rows(grid: &TableGrid, log: &str) -> Result<Vec<RppdRow>, Error> {
    let rppd = &grid.rppd;
    let (nt, nw, nl) = (rppd.temps.len(), rppd.widths.len(), rppd.lengths.len());
    let mut currents = vec![None; nt * nw * nl];
    for line in log.lines().filter_map(|l| l.strip_prefix("horim rppd ")) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let parsed = (words.len() == 4).then(|| (words[0].parse::<usize>(), words[1].parse::<usize>(), words[2].parse::<usize>(), words[3].parse::<f64>()));
        match parsed {
            Some((Ok(t), Ok(w), Ok(l), Ok(current))) if t < nt && w < nw && l < nl && current.is_finite() => {
                currents[(t * nw + w) * nl + l] = Some(current.abs());
            }
            _ => return Err(format!("unparsed rppd line 'horim rppd {}'", line).into()),
        }
    }
    let missing = currents.iter().filter(|c| c.is_none()).count();
    if missing > 0 {
        return Err(format!("ngspice printed {} of {} rppd points", currents.len() - missing, currents.len()).into());
    }
    let mut rows = Vec::new();
    for (t, temp) in rppd.temps.iter().enumerate() {
        for (w, width) in rppd.widths.iter().enumerate() {
            let resistance: Vec<f64> = (0..nl).map(|l| RPPD_VOLTS / currents[(t * nw + w) * nl + l].unwrap()).collect();
            let (intercept, slope) = line_fit(&rppd.lengths, &resistance);
            for (length, r) in rppd.lengths.iter().zip(&resistance) {
                let fitted = intercept + slope * length;
                if ((fitted - r) / r).abs() > 0.005 {
                    return Err(format!("rppd {} um at {} C: R against L is not a straight line ({:.1} Ohm at {} um, fit {:.1} Ohm)", width, temp, r, length, fitted).into());
                }
            }
            rows.push(RppdRow { temp: *temp, width: *width, sheet: slope * width, head: intercept / 2.0 });
        }
    }
    Ok(rows)
}

fn line_fit(x: &[f64], y: &[f64]) -> (f64, f64) {
    let n = x.len() as f64;
    let mean_x = x.iter().sum::<f64>() / n;
    let mean_y = y.iter().sum::<f64>() / n;
    let sxy: f64 = x.iter().zip(y).map(|(a, b)| (a - mean_x) * (b - mean_y)).sum();
    let sxx: f64 = x.iter().map(|a| (a - mean_x).powi(2)).sum();
    let slope = sxy / sxx;
    (mean_y - slope * mean_x, slope)
}

pub fn rppd_text(kit: &str, corner: &str, generator: &str, rows: &[RppdRow]) -> String {
    let mut text = format!("# horim rppd table, {}\nkit {}\ncorner {}\ndevice rppd\n", generator, kit, corner);
    text.push_str("columns temp w rsq rhead\nunits C um Ohm Ohm\n");
    for row in rows {
        text.push_str(&format!("{} {} {:.4} {:.4}\n", row.temp, row.width, row.sheet, row.head));
    }
    text
}

/// An rppd table read back: resistance of a straight body of `length` by
/// `width` um at a tabulated width and temperature.
pub struct RppdTable {
    pub corner: String,
    pub rows: Vec<RppdRow>,
}

impl RppdTable {
    pub fn load(path: &Path) -> Result<RppdTable, Error> {
        let text = std::fs::read_to_string(path).map_err(|e| Error::from(format!("{}: {}", path.display(), e)))?;
        let mut corner = None;
        let mut rows = Vec::new();
        for line in text.lines().filter(|l| !l.starts_with('#')) {
            let words: Vec<&str> = line.split_whitespace().collect();
            match words.as_slice() {
                ["corner", name] => corner = Some(name.to_string()),
                ["kit", _] | ["device", "rppd"] | ["columns", "temp", "w", "rsq", "rhead"] | ["units", ..] => {}
                [temp, width, sheet, head] => {
                    let values: Result<Vec<f64>, _> = [temp, width, sheet, head].iter().map(|v| v.parse::<f64>()).collect();
                    let values = values.map_err(|_| Error::from(format!("{}: garbled row '{}'", path.display(), line)))?;
                    rows.push(RppdRow { temp: values[0], width: values[1], sheet: values[2], head: values[3] });
                }
                _ => return Err(format!("{}: unexpected line '{}'", path.display(), line).into()),
            }
        }
        let corner = corner.ok_or_else(|| Error::from(format!("{}: no corner line", path.display())))?;
        if rows.is_empty() {
            return Err(format!("{}: no rows", path.display()).into());
        }
        Ok(RppdTable { corner, rows })
    }

    pub fn resistance(&self, temp: f64, width: f64, length: f64) -> Result<f64, Error> {
        let row = self
            .rows
            .iter()
            .find(|r| (r.temp - temp).abs() < 1e-6 && (r.width - width).abs() < 1e-6)
            .ok_or_else(|| Error::from(format!("rppd {}: width {} um at {} C is not tabulated", self.corner, width, temp)))?;
        Ok(row.sheet * length / width + 2.0 * row.head)
    }
}

// ---------------------------------------------------------------------------
// Build
// ---------------------------------------------------------------------------

enum Job {
    Mos(String),
    Rppd(String),
}

/// Runs every corner deck, up to `jobs` at once, and writes the tables only
/// when all of them succeeded. Old tables of the same names go first.
pub fn build(grid_path: &Path, out: &Path, jobs: usize) -> Result<Vec<PathBuf>, Error> {
    let grid = read_grid(grid_path)?;
    let kit = Kit::find(&grid.kit)?;
    for corner in &grid.mos.corners {
        kit.require_section("cornerMOSlv.lib", &format!("mos_{}", corner))?;
    }
    for corner in &grid.rppd.corners {
        kit.require_section("cornerRES.lib", &format!("res_{}", corner))?;
    }
    std::fs::create_dir_all(out).map_err(|e| Error::from(format!("{}: {}", out.display(), e)))?;
    let mut finals = Vec::new();
    for corner in &grid.mos.corners {
        finals.extend(grid.mos.devices.iter().map(|d| table_path(out, d, corner)));
    }
    finals.extend(grid.rppd.corners.iter().map(|c| rppd_path(out, c)));
    for path in &finals {
        let _ = std::fs::remove_file(path);
    }

    let generator = format!("written by `horim tables` from {}", grid_path.display());
    let queue: Mutex<VecDeque<Job>> = Mutex::new(
        grid.mos.corners.iter().map(|c| Job::Mos(c.clone())).chain(grid.rppd.corners.iter().map(|c| Job::Rppd(c.clone()))).collect(),
    );
    let written: Mutex<Vec<PathBuf>> = Mutex::new(Vec::new());
    let failures: Mutex<Vec<String>> = Mutex::new(Vec::new());
    let run_job = |job: Job| -> Result<(), Error> {
        match job {
            Job::Mos(corner) => {
                let folder = out.join(format!("run_mos_{}", corner));
                let _ = std::fs::remove_dir_all(&folder);
                spice::run(&kit, &folder, "sweep", &mos_deck(&grid, &corner))?;
                for table in mos_tables(&grid, &corner, &folder, &generator)? {
                    let partial = table_path(out, &table.device, &corner).with_extension("tbl.partial");
                    table.save(&partial)?;
                    written.lock().unwrap().push(partial);
                }
                for entry in std::fs::read_dir(&folder).into_iter().flatten().flatten() {
                    if entry.path().extension().map_or(false, |e| e == "raw") {
                        let _ = std::fs::remove_file(entry.path());
                    }
                }
            }
            Job::Rppd(corner) => {
                let folder = out.join(format!("run_rppd_{}", corner));
                let _ = std::fs::remove_dir_all(&folder);
                let log = spice::run(&kit, &folder, "sweep", &rppd_deck(&grid, &corner))?;
                let rows = rppd_rows(&grid, &log).map_err(|e| Error::from(format!("{}: {}", folder.display(), e)))?;
                let partial = rppd_path(out, &corner).with_extension("tbl.partial");
                std::fs::write(&partial, rppd_text(&grid.kit, &corner, &generator, &rows)).map_err(|e| Error::from(format!("{}: {}", partial.display(), e)))?;
                written.lock().unwrap().push(partial);
            }
        }
        Ok(())
    };
    std::thread::scope(|scope| {
        for _ in 0..jobs.max(1) {
            scope.spawn(|| loop {
                let job = queue.lock().unwrap().pop_front();
                let Some(job) = job else { break };
                if let Err(error) = run_job(job) {
                    failures.lock().unwrap().push(error.0);
                }
            });
        }
    });

    let partials = written.into_inner().unwrap();
    let failures = failures.into_inner().unwrap();
    if !failures.is_empty() {
        for path in &partials {
            let _ = std::fs::remove_file(path);
        }
        return Err(format!("tables not written:\n  {}", failures.join("\n  ")).into());
    }
    for path in &partials {
        let target = path.with_extension("").with_extension("tbl");
        std::fs::rename(path, &target).map_err(|e| Error::from(format!("{}: {}", target.display(), e)))?;
    }
    Ok(finals)
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn grid() -> TableGrid {
        toml::from_str(
            "kit = \"ihp-sg13g2\"\n[mos]\ncorners = [\"tt\"]\ndevices = [\"sg13_lv_nmos\", \"sg13_lv_pmos\"]\ntemps = [27]\n\
             finger_widths = [1]\nlengths = [0.13, 1]\nvds = [0.3, 0.6]\nvsb = { start = 0.0, stop = 0.4, step = 0.2 }\n\
             vgs = { start = 0.0, stop = 1.2, step = 0.01 }\n[rppd]\ncorners = [\"typ\"]\ntemps = [27, 125]\nwidths = [1]\nlengths = [2, 4, 8]\n",
        )
        .unwrap()
    }

    #[test]
    fn ranges_hold_their_end_points() {
        assert_eq!(Range { start: 0.0, stop: 1.2, step: 0.01 }.values().len(), 121);
        assert_eq!(Range { start: 0.0, stop: 1.2, step: 0.2 }.values(), vec![0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2]);
    }

    #[test]
    fn the_deck_sweeps_both_devices_from_one_pair_of_sources() {
        let deck = mos_deck(&grid(), "tt");
        assert!(deck.contains(".lib cornerMOSlv.lib mos_tt\n"));
        assert!(deck.contains("xn_0_1 d g 0 b sg13_lv_nmos w=1u l=1u ng=1\n"));
        assert!(deck.contains("xp_0_0 dp gp 0 bp sg13_lv_pmos w=1u l=0.13u ng=1\n"));
        assert!(deck.contains("dc vg 0 1.2 0.01 vb 0 -0.4 -0.2\n"), "{}", deck);
        assert_eq!(deck.matches("write t").count(), 2);
        assert!(deck.contains("@n.xp_0_1.nsg13_lv_pmos[ids]"));
    }

    #[test]
    fn rppd_rows_fit_sheet_and_head() {
        // 260 Ohm per square and 40 Ohm a head, at 1 um
        let mut log = String::new();
        for (t, scale) in [(0, 1.0), (1, 1.2)] {
            for (l, length) in [2.0, 4.0, 8.0].iter().enumerate() {
                let resistance = scale * (260.0 * length + 80.0);
                log.push_str(&format!("horim rppd {} 0 {} {:e}\n", t, l, -RPPD_VOLTS / resistance));
            }
        }
        let rows = rppd_rows(&grid(), &log).unwrap();
        assert_eq!(rows.len(), 2);
        assert!((rows[0].sheet - 260.0).abs() < 1e-6 && (rows[0].head - 40.0).abs() < 1e-6, "{:?}", rows[0]);
        assert!((rows[1].sheet - 312.0).abs() < 1e-6, "{:?}", rows[1]);
    }

    #[test]
    fn rppd_logs_short_garbled_or_bent_fail() {
        let line = |t: usize, l: usize, r: f64| format!("horim rppd {} 0 {} {:e}\n", t, l, RPPD_VOLTS / r);
        let whole: String = (0..2).flat_map(|t| (0..3).map(move |l| (t, l))).map(|(t, l)| line(t, l, 260.0 * [2.0, 4.0, 8.0][l] + 80.0)).collect();
        assert!(rppd_rows(&grid(), &whole).is_ok());
        let short: String = whole.lines().take(5).map(|l| format!("{}\n", l)).collect();
        assert!(rppd_rows(&grid(), &short).unwrap_err().0.contains("printed 5 of 6"));
        let garbled = whole.replacen("horim rppd 0 0 0", "horim rppd 0 0 zero", 1);
        assert!(rppd_rows(&grid(), &garbled).unwrap_err().0.contains("unparsed"));
        let bent = whole.replacen(&line(0, 2, 260.0 * 8.0 + 80.0), &line(0, 2, 260.0 * 9.0 + 80.0), 1);
        assert!(rppd_rows(&grid(), &bent).unwrap_err().0.contains("straight line"));
    }

    #[test]
    fn garbled_and_missing_grids_fail() {
        assert!(read_grid(Path::new("no/such/grid.toml")).is_err());
        let path = std::env::temp_dir().join(format!("horim_grid_{}.toml", std::process::id()));
        std::fs::write(&path, "kit = \"ihp-sg13g2\"\n[mos]\ncorners = [\"tt\"]\n").unwrap();
        assert!(read_grid(&path).is_err());
    }
}
