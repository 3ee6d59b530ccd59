// ============================================================================
// table.rs  gm/ID table format, interpolation and lookup
// ============================================================================

use std::io::Write;
use std::path::Path;

use crate::Error;

const COUNT: usize = 11;

pub const QUANTITIES: [&str; COUNT] = ["id", "gm", "gds", "gmb", "cgg", "vth", "vdss", "cjd", "cjs", "cgdol", "cgsol"];
pub const UNITS: [&str; COUNT] = ["A", "S", "S", "S", "F", "V", "V", "F", "F", "F", "F"];

// id, gm and gds span decades along VGS, so they are interpolated as logs.
const LOGARITHMIC: [bool; COUNT] = [true, true, true, false, false, false, false, false, false, false, false];

// An axis value this close to a grid point counts as that point.
const AXIS_TOLERANCE: f64 = 1e-6;

/// The operating point of one finger, with every voltage and current as a
/// magnitude (a PMOS reads like an NMOS). cgg is the intrinsic gate
/// capacitance alone: the gate sees cgg + cgdol + cgsol in all.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Point {
    pub id: f64,
    pub gm: f64,
    pub gds: f64,
    pub gmb: f64,
    pub cgg: f64,
    pub vth: f64,
    pub vdss: f64,
    pub cjd: f64,
    pub cjs: f64,
    pub cgdol: f64,
    pub cgsol: f64,
}

impl Point {
    fn from_values(values: &[f64; COUNT]) -> Point {
        Point {
            id:    values[0],
            gm:    values[1],
            gds:   values[2],
            gmb:   values[3],
            cgg:   values[4],
            vth:   values[5],
            vdss:  values[6],
            cjd:   values[7],
            cjs:   values[8],
            cgdol: values[9],
            cgsol: values[10],
        }
    }

    pub fn gm_id(&self) -> f64 {
        self.gm / self.id
    }
}

/// One device at one corner: quantities per finger over temperature, finger
/// width, L, VSB, VDS and VGS, in that order, the last axis running fastest.
#[derive(Clone, Debug)]
pub struct Table {
    pub kit: String,
    pub corner: String,
    pub device: String,
    pub generator: String,
    pub temps: Vec<f64>,
    pub finger_widths: Vec<f64>,
    pub lengths: Vec<f64>,
    pub vsb: Vec<f64>,
    pub vds: Vec<f64>,
    pub vgs: Vec<f64>,
    pub data: Vec<f32>,
}

// ---------------------------------------------------------------------------
// File format
// ---------------------------------------------------------------------------

fn join(values: &[f64]) -> String {
    values.iter().map(|v| format!("{}", v)).collect::<Vec<_>>().join(" ")
}

/// A table made before a quantity was added lacks it, and is refused rather
/// than read with that quantity at zero.
fn check_quantities(value: &str) -> Result<(), Error> {
    let listed: Vec<&str> = value.split_whitespace().collect();
    let missing: Vec<&str> = QUANTITIES.iter().copied().filter(|q| !listed.contains(q)).collect();
    if !missing.is_empty() {
        return Err(format!("table lacks quantity {} (it holds {}); rebuild it with `horim tables`", missing.join(", "), listed.join(" ")).into());
    }
    if listed != QUANTITIES {
        return Err(format!("quantities '{}' differ from '{}'", value, QUANTITIES.join(" ")).into());
    }
    Ok(())
}

impl Table {
    pub fn shape(&self) -> [usize; 6] {
        [self.temps.len(), self.finger_widths.len(), self.lengths.len(), self.vsb.len(), self.vds.len(), self.vgs.len()]
    }

    pub fn points(&self) -> usize {
        self.shape().iter().product()
    }

    pub fn header(&self) -> String {
        let mut text = String::new();
        text.push_str(&format!("# horim gm/ID table, {}\n", self.generator));
        text.push_str(&format!("kit {}\n", self.kit));
        text.push_str(&format!("corner {}\n", self.corner));
        text.push_str(&format!("device {}\n", self.device));
        text.push_str("fingers 1\n");
        text.push_str(&format!("quantities {}\n", QUANTITIES.join(" ")));
        text.push_str(&format!("units {}\n", UNITS.join(" ")));
        text.push_str(&format!("temp {}\n", join(&self.temps)));
        text.push_str(&format!("wf {}\n", join(&self.finger_widths)));
        text.push_str(&format!("l {}\n", join(&self.lengths)));
        text.push_str(&format!("vsb {}\n", join(&self.vsb)));
        text.push_str(&format!("vds {}\n", join(&self.vds)));
        text.push_str(&format!("vgs {}\n", join(&self.vgs)));
        text.push_str("order temp wf l vsb vds vgs quantity\n");
        text.push_str(&format!("data f32le {}\n", self.data.len()));
        text
    }

    pub fn save(&self, path: &Path) -> Result<(), Error> {
        if self.data.len() != self.points() * QUANTITIES.len() {
            return Err(format!("{}: table holds {} values, its axes need {}", path.display(), self.data.len(), self.points() * QUANTITIES.len()).into());
        }
        let mut bytes = self.header().into_bytes();
        bytes.reserve(self.data.len() * 4);
        for value in &self.data {
            bytes.extend_from_slice(&value.to_le_bytes());
        }
        let mut file = std::fs::File::create(path).map_err(|e| Error::from(format!("{}: {}", path.display(), e)))?;
        file.write_all(&bytes).map_err(|e| Error::from(format!("{}: {}", path.display(), e)))
    }

    pub fn load(path: &Path) -> Result<Table, Error> {
        let bytes = std::fs::read(path).map_err(|e| Error::from(format!("{}: {}", path.display(), e)))?;
        Table::parse(&bytes).map_err(|e| Error::from(format!("{}: {}", path.display(), e)))
    }

    pub fn parse(bytes: &[u8]) -> Result<Table, Error> {
        let mut table = Table {
            kit: String::new(),
            corner: String::new(),
            device: String::new(),
            generator: String::new(),
            temps: vec![],
            finger_widths: vec![],
            lengths: vec![],
            vsb: vec![],
            vds: vec![],
            vgs: vec![],
            data: vec![],
        };
        let mut position = 0;
        let mut count = None;
        let (mut quantities_line, mut units_line) = (false, false);
        while count.is_none() {
            let end = bytes[position..].iter().position(|&b| b == b'\n').ok_or("no data line in the header")?;
            let line = std::str::from_utf8(&bytes[position..position + end]).map_err(|_| "header is not text")?;
            position += end + 1;
            if let Some(generator) = line.strip_prefix("# horim gm/ID table, ") {
                table.generator = generator.to_string();
                continue;
            }
            let (key, value) = line.split_once(' ').ok_or_else(|| format!("garbled header line '{}'", line))?;
            let numbers = || -> Result<Vec<f64>, Error> {
                let values: Result<Vec<f64>, _> = value.split_whitespace().map(|v| v.parse::<f64>()).collect();
                let values = values.map_err(|_| Error::from(format!("garbled axis '{}'", line)))?;
                if values.is_empty() || values.windows(2).any(|w| w[1] <= w[0]) {
                    return Err(format!("axis '{}' is empty or not rising", key).into());
                }
                Ok(values)
            };
            match key {
                "kit" => table.kit = value.to_string(),
                "corner" => table.corner = value.to_string(),
                "device" => table.device = value.to_string(),
                "fingers" if value == "1" => {}
                "quantities" => {
                    check_quantities(value)?;
                    quantities_line = true;
                }
                "units" if value == UNITS.join(" ") => units_line = true,
                "units" => return Err(format!("units '{}' differ from '{}'", value, UNITS.join(" ")).into()),
                "order" if value == "temp wf l vsb vds vgs quantity" => {}
                "temp" => table.temps = numbers()?,
                "wf" => table.finger_widths = numbers()?,
                "l" => table.lengths = numbers()?,
                "vsb" => table.vsb = numbers()?,
                "vds" => table.vds = numbers()?,
                "vgs" => table.vgs = numbers()?,
                "data" => {
                    let size = value.strip_prefix("f32le ").and_then(|v| v.parse::<usize>().ok());
                    count = Some(size.ok_or_else(|| format!("garbled data line '{}'", line))?);
                }
                _ => return Err(format!("unexpected header line '{}'", line).into()),
            }
        }
        if table.kit.is_empty() || table.corner.is_empty() || table.device.is_empty() {
            return Err("header names no kit, corner or device".into());
        }
        if !quantities_line || !units_line {
            return Err("header lists no quantities or no units".into());
        }
        let count = count.unwrap();
        if count != table.points() * QUANTITIES.len() {
            return Err(format!("data line says {} values, the axes need {}", count, table.points() * QUANTITIES.len()).into());
        }
        let data = &bytes[position..];
        if data.len() != count * 4 {
            return Err(format!("{} bytes of data where {} values need {}", data.len(), count, count * 4).into());
        }
        table.data = data.chunks_exact(4).map(|c| f32::from_le_bytes([c[0], c[1], c[2], c[3]])).collect();
        if let Some(index) = table.data.iter().position(|v| !v.is_finite()) {
            return Err(format!("value {} is not a number", index).into());
        }
        Ok(table)
    }

    // -----------------------------------------------------------------------
    // Slices
    // -----------------------------------------------------------------------

    /// The table at one tabulated temperature, finger width and L.
    pub fn slice(&self, temp: f64, finger_width: f64, length: f64) -> Result<Slice<'_>, Error> {
        let exact = |axis: &[f64], value: f64, name: &str| -> Result<usize, Error> {
            axis.iter().position(|v| (v - value).abs() < AXIS_TOLERANCE).ok_or_else(|| {
                Error::from(format!("{} {}, {}: {} {} is not tabulated ({})", self.device, self.corner, name, name, value, join(axis)))
            })
        };
        let t = exact(&self.temps, temp, "temp")?;
        let w = exact(&self.finger_widths, finger_width, "wf")?;
        let l = exact(&self.lengths, length, "l")?;
        let size = self.vsb.len() * self.vds.len() * self.vgs.len() * QUANTITIES.len();
        let start = ((t * self.finger_widths.len() + w) * self.lengths.len() + l) * size;
        Ok(Slice { table: self, temp, finger_width, length, data: &self.data[start..start + size] })
    }
}

// ---------------------------------------------------------------------------
// Interpolation
// ---------------------------------------------------------------------------

/// The grid interval that holds x: lower index, upper index and the fraction
/// of the way from the lower to the upper point.
pub fn bracket(axis: &[f64], x: f64) -> Option<(usize, usize, f64)> {
    let last = axis.len() - 1;
    if x < axis[0] - AXIS_TOLERANCE || x > axis[last] + AXIS_TOLERANCE {
        return None;
    }
    if last == 0 {
        return Some((0, 0, 0.0));
    }
    let upper = axis.iter().position(|&v| v >= x).unwrap_or(last).clamp(1, last);
    let lower = upper - 1;
    let fraction = ((x - axis[lower]) / (axis[upper] - axis[lower])).clamp(0.0, 1.0);
    Some((lower, upper, fraction))
}

/// Linear interpolation between the values at the lower and upper grid points.
pub fn between(at_lower: f64, at_upper: f64, fraction: f64) -> f64 {
    at_lower + fraction * (at_upper - at_lower)
}

/// One device at one temperature, finger width and L.
pub struct Slice<'a> {
    pub table: &'a Table,
    pub temp: f64,
    pub finger_width: f64,
    pub length: f64,
    data: &'a [f32],
}

impl<'a> Slice<'a> {
    pub fn name(&self) -> String {
        format!("{} {} {} C, wf {} um, L {} um", self.table.device, self.table.corner, self.temp, self.finger_width, self.length)
    }

    fn value(&self, vsb: usize, vds: usize, vgs: usize, quantity: usize) -> f64 {
        let table = self.table;
        self.data[((vsb * table.vds.len() + vds) * table.vgs.len() + vgs) * QUANTITIES.len() + quantity] as f64
    }

    fn locate(&self, axis: &[f64], value: f64, name: &str) -> Result<(usize, usize, f64), Error> {
        bracket(axis, value).ok_or_else(|| {
            Error::from(format!("{}: {} {} V lies outside the grid ({} to {} V)", self.name(), name, value, axis[0], axis[axis.len() - 1]))
        })
    }

    /// Quantities at a point of the VDS and VSB grids, interpolated in those
    /// two, at the tabulated VGS with index `vgs`.
    fn at_grid_vgs(&self, vgs: usize, vds: (usize, usize, f64), vsb: (usize, usize, f64)) -> [f64; COUNT] {
        let mut values = [0.0; COUNT];
        for (quantity, value) in values.iter_mut().enumerate() {
            let corner = |s: usize, d: usize| self.value(s, d, vgs, quantity);
            let four = [corner(vsb.0, vds.0), corner(vsb.0, vds.1), corner(vsb.1, vds.0), corner(vsb.1, vds.1)];
            let log = LOGARITHMIC[quantity] && four.iter().all(|&v| v > 0.0);
            let map = |v: f64| if log { v.ln() } else { v };
            let low = between(map(four[0]), map(four[1]), vds.2);
            let high = between(map(four[2]), map(four[3]), vds.2);
            let mixed = between(low, high, vsb.2);
            *value = if log { mixed.exp() } else { mixed };
        }
        values
    }

    /// The operating point at any VGS, VDS and VSB inside the grid: log-linear
    /// in VGS for id, gm and gds, linear for the rest, and linear in VDS and
    /// VSB on the same scale.
    pub fn at(&self, vgs: f64, vds: f64, vsb: f64) -> Result<Point, Error> {
        let table = self.table;
        let g = self.locate(&table.vgs, vgs, "VGS")?;
        let d = self.locate(&table.vds, vds, "VDS")?;
        let s = self.locate(&table.vsb, vsb, "VSB")?;
        let lower = self.at_grid_vgs(g.0, d, s);
        let upper = self.at_grid_vgs(g.1, d, s);
        let mut values = [0.0; COUNT];
        for quantity in 0..COUNT {
            let log = LOGARITHMIC[quantity] && lower[quantity] > 0.0 && upper[quantity] > 0.0;
            values[quantity] = if log {
                between(lower[quantity].ln(), upper[quantity].ln(), g.2).exp()
            } else {
                between(lower[quantity], upper[quantity], g.2)
            };
        }
        Ok(Point::from_values(&values))
    }

    /// gm/ID at every tabulated VGS, for one VDS and VSB.
    pub fn gm_id_curve(&self, vds: f64, vsb: f64) -> Result<Vec<f64>, Error> {
        let d = self.locate(&self.table.vds, vds, "VDS")?;
        let s = self.locate(&self.table.vsb, vsb, "VSB")?;
        Ok((0..self.table.vgs.len())
            .map(|g| {
                let values = self.at_grid_vgs(g, d, s);
                values[1] / values[0]
            })
            .collect())
    }

    /// The VGS at which gm/ID equals the target, on the branch above the
    /// gm/ID peak (moderate and strong inversion).
    pub fn vgs_for_gm_id(&self, target: f64, vds: f64, vsb: f64) -> Result<f64, Error> {
        let curve = self.gm_id_curve(vds, vsb)?;
        let vgs = &self.table.vgs;
        let peak = (0..curve.len()).fold(0, |best, k| if curve[k] > curve[best] { k } else { best });
        if target > curve[peak] {
            return Err(format!(
                "{}: gm/ID {} lies above the peak of {:.2} at VGS {:.2} V (VDS {} V, VSB {} V)",
                self.name(), target, curve[peak], vgs[peak], vds, vsb
            )
            .into());
        }
        let last = curve.len() - 1;
        if target < curve[last] {
            return Err(format!("{}: gm/ID {} lies below {:.2}, its value at the top of the VGS grid", self.name(), target, curve[last]).into());
        }
        let upper = (peak..=last).find(|&k| curve[k] <= target).unwrap();
        if upper == peak {
            return Ok(vgs[peak]);
        }
        let (mut low, mut high) = (vgs[upper - 1], vgs[upper]);
        for _ in 0..40 {
            let middle = 0.5 * (low + high);
            if self.at(middle, vds, vsb)?.gm_id() > target {
                low = middle;
            } else {
                high = middle;
            }
        }
        Ok(0.5 * (low + high))
    }

    /// The VGS at which one finger carries the current `id`.
    pub fn vgs_for_id(&self, id: f64, vds: f64, vsb: f64) -> Result<f64, Error> {
        let vgs = &self.table.vgs;
        let (mut low, mut high) = (vgs[0], vgs[vgs.len() - 1]);
        let (bottom, top) = (self.at(low, vds, vsb)?.id, self.at(high, vds, vsb)?.id);
        if !(id > bottom && id < top) {
            return Err(format!("{}: {:.3e} A per finger lies outside {:.3e} A to {:.3e} A over the VGS grid", self.name(), id, bottom, top).into());
        }
        for _ in 0..50 {
            let middle = 0.5 * (low + high);
            if self.at(middle, vds, vsb)?.id < id {
                low = middle;
            } else {
                high = middle;
            }
        }
        Ok(0.5 * (low + high))
    }
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
pub mod tests {
    use super::*;

    /// A small table with unequal entries everywhere: id doubles every VGS
    /// step, and gm, gds and the rest carry their own slopes in VDS and VSB.
    pub fn synthetic() -> Table {
        let vgs: Vec<f64> = (0..=12).map(|k| k as f64 * 0.1).collect();
        let vds = vec![0.1, 0.5, 1.2];
        let vsb = vec![0.0, 0.4];
        let mut data = Vec::new();
        for _temp in 0..1 {
            for _wf in 0..1 {
                for _l in 0..1 {
                    for &s in &vsb {
                        for &d in &vds {
                            for &g in &vgs {
                                let id = 1e-9 * 2f64.powf(g * 10.0) * (1.0 + 0.1 * d) * (1.0 - 0.5 * s);
                                data.extend_from_slice(&[
                                    id as f32,
                                    (id * 5.0) as f32,
                                    (id * 0.1 * (1.0 + d)) as f32,
                                    (1e-6 + g * 1e-5 + s * 1e-6) as f32,
                                    (1e-15 + g * 1e-15) as f32,
                                    (0.4 + 0.1 * s - 0.01 * d) as f32,
                                    (0.05 + 0.5 * g) as f32,
                                    (3e-16 / (1.0 + d + s).sqrt()) as f32,
                                    (4e-16 / (1.0 + s).sqrt()) as f32,
                                    (6e-16 - 2e-17 * (g - d)) as f32,
                                    (6.3e-16 - 2e-17 * g) as f32,
                                ]);
                            }
                        }
                    }
                }
            }
        }
        Table {
            kit: "ihp-sg13g2".into(),
            corner: "tt".into(),
            device: "sg13_lv_nmos".into(),
            generator: "written by a unit test".into(),
            temps: vec![27.0],
            finger_widths: vec![1.0],
            lengths: vec![0.5],
            vsb,
            vds,
            vgs,
            data,
        }
    }

    fn near(a: f64, b: f64, relative: f64) -> bool {
        (a - b).abs() <= relative * b.abs()
    }

    #[test]
    fn interpolation_between_unequal_entries_takes_the_near_side() {
        // A quarter of the way from the lower to the upper point on every
        // axis; a swap of the two ends reads three quarters instead.
        let table = synthetic();
        let slice = table.slice(27.0, 1.0, 0.5).unwrap();
        let point = slice.at(0.325, 0.2, 0.1).unwrap();
        let id_at = |g: f64, d: f64, s: f64| 1e-9 * 2f64.powf(g * 10.0) * (1.0 + 0.1 * d) * (1.0 - 0.5 * s);
        let expected_id = {
            let vgs_low = |d: f64, s: f64| id_at(0.3, d, s);
            let vgs_high = |d: f64, s: f64| id_at(0.4, d, s);
            let plane = |f: &dyn Fn(f64, f64) -> f64| {
                let low = f(0.1, 0.0).ln() + 0.25 * (f(0.5, 0.0).ln() - f(0.1, 0.0).ln());
                let high = f(0.1, 0.4).ln() + 0.25 * (f(0.5, 0.4).ln() - f(0.1, 0.4).ln());
                low + 0.25 * (high - low)
            };
            (plane(&vgs_low) + 0.25 * (plane(&vgs_high) - plane(&vgs_low))).exp()
        };
        assert!(near(point.id, expected_id, 1e-5), "interpolation between unequal entries gave id {:e}, expected {:e}", point.id, expected_id);
        let vth = 0.4 + 0.1 * 0.1 - 0.01 * 0.2;
        assert!(near(point.vth, vth, 1e-5), "interpolation between unequal entries gave vth {}, expected {}", point.vth, vth);
    }

    #[test]
    fn bracket_of_unequal_steps() {
        assert_eq!(bracket(&[0.1, 0.5, 1.2], 0.2), Some((0, 1, 0.25)));
        let (lower, upper, fraction) = bracket(&[0.1, 0.5, 1.2], 0.675).unwrap();
        assert_eq!((lower, upper), (1, 2));
        assert!((fraction - 0.25).abs() < 1e-12);
        assert_eq!(bracket(&[0.1, 0.5, 1.2], 0.1), Some((0, 1, 0.0)));
        assert_eq!(bracket(&[0.1, 0.5, 1.2], 1.2), Some((1, 2, 1.0)));
    }

    #[test]
    fn values_just_outside_the_grid_fail() {
        let table = synthetic();
        let slice = table.slice(27.0, 1.0, 0.5).unwrap();
        assert!(slice.at(1.2, 1.2, 0.4).is_ok());
        let error = slice.at(0.6, 1.201, 0.0).unwrap_err();
        assert!(error.0.contains("VDS 1.201 V lies outside the grid"), "{}", error);
        assert!(slice.at(0.6, 0.099, 0.0).is_err());
        assert!(slice.at(-0.001, 0.5, 0.0).is_err());
        assert!(slice.at(0.6, 0.5, 0.401).is_err());
        assert!(table.slice(27.0, 1.0, 0.51).is_err());
        assert!(table.slice(28.0, 1.0, 0.5).is_err());
    }

    #[test]
    fn save_and_load_give_the_same_table() {
        let table = synthetic();
        let path = std::env::temp_dir().join(format!("horim_table_{}.tbl", std::process::id()));
        table.save(&path).unwrap();
        let again = Table::load(&path).unwrap();
        assert_eq!(again.data, table.data);
        assert_eq!(again.vds, table.vds);
        assert_eq!(again.device, "sg13_lv_nmos");
    }

    #[test]
    fn missing_truncated_and_garbled_tables_fail() {
        assert!(Table::load(Path::new("no/such/table.tbl")).is_err());
        let table = synthetic();
        let mut bytes = table.header().into_bytes();
        for value in &table.data {
            bytes.extend_from_slice(&value.to_le_bytes());
        }
        assert!(Table::parse(&bytes).is_ok());
        assert!(Table::parse(&bytes[..bytes.len() - 4]).unwrap_err().0.contains("bytes of data"));
        assert!(Table::parse(b"").is_err());
        let text = String::from_utf8_lossy(&bytes[..table.header().len()]).to_string();
        let garbled = text.replace("vds 0.1 0.5 1.2", "vds 0.1 zero 1.2").into_bytes();
        assert!(Table::parse(&garbled).unwrap_err().0.contains("garbled axis"));
        let falling = text.replace("vds 0.1 0.5 1.2", "vds 0.5 0.1 1.2").into_bytes();
        assert!(Table::parse(&falling).is_err());
        let nameless = text.replace("device sg13_lv_nmos\n", "").into_bytes();
        assert!(Table::parse(&nameless).is_err());
        let mut not_a_number = bytes.clone();
        let start = table.header().len();
        not_a_number[start..start + 4].copy_from_slice(&f32::NAN.to_le_bytes());
        assert!(Table::parse(&not_a_number).unwrap_err().0.contains("not a number"));
    }

    #[test]
    fn a_table_without_the_capacitances_fails_to_load() {
        // the format before cjd, cjs, cgdol and cgsol, seven values a point
        let table = synthetic();
        let header = table
            .header()
            .replace(&QUANTITIES.join(" "), "id gm gds gmb cgg vth vdss")
            .replace(&UNITS.join(" "), "A S S S F V V")
            .replace(&format!("data f32le {}", table.data.len()), &format!("data f32le {}", table.points() * 7));
        let mut bytes = header.clone().into_bytes();
        for point in table.data.chunks_exact(COUNT) {
            for value in &point[..7] {
                bytes.extend_from_slice(&value.to_le_bytes());
            }
        }
        let path = std::env::temp_dir().join(format!("horim_old_table_{}.tbl", std::process::id()));
        std::fs::write(&path, &bytes).unwrap();
        let error = Table::load(&path).unwrap_err();
        assert!(error.0.contains("lacks quantity cjd, cjs, cgdol, cgsol"), "{}", error);

        let swapped = table.header().replace("cgdol cgsol", "cgsol cgdol");
        assert!(Table::parse(swapped.as_bytes()).unwrap_err().0.contains("differ from"));
        let unlisted = table.header().replace(&format!("quantities {}\n", QUANTITIES.join(" ")), "");
        assert!(Table::parse(unlisted.as_bytes()).unwrap_err().0.contains("no quantities"));
    }

    #[test]
    fn subset_capacitances_match_ngspice_and_the_hand_figures() {
        // ngspice-45 run of 2026-12-21 on tests/cases/tables/capacitance_point.sp:
        // sg13_lv_nmos, wf 1 um, L 0.13 um, tt 27 C, VGS 0.6 V, VDS 0.6 V, VSB 0
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../tests/cases/tables/sg13_lv_nmos_tt.tbl");
        let table = Table::load(&path).unwrap();
        let point = table.slice(27.0, 1.0, 0.13).unwrap().at(0.6, 0.6, 0.0).unwrap();
        for (name, value, ngspice) in [
            ("cjd",   point.cjd,   3.394896e-16),
            ("cjs",   point.cjs,   4.138330e-16),
            ("cgdol", point.cgdol, 6.066215e-16),
            ("cgsol", point.cgsol, 6.335371e-16),
        ] {
            assert!(near(value, ngspice, 0.02), "{} {:e} F, ngspice {:e} F", name, value, ngspice);
        }

        // Drain junction from the card (cjorbot 0.976 fF/um2, cjorsti
        // 0.0253 fF/um, cjorgat 0.030 fF/um, each reduced by (1 + VDB / vbir)
        // to the power p): 0.274 fF of bottom over 1 x 0.34 um, 0.036 fF of
        // STI edge over 1.68 um and 0.026 fF of gate edge, 0.336 fF in all.
        // Overlap: 3.9 e0 lov / toxov over 1 um with lov 29.4 nm and toxov
        // 2.24 nm, 0.453 fF, and cfrw 0.2 fF of fringe, 0.653 fF.
        assert!(near(point.cjd, 0.336e-15, 0.25), "cjd {:e} F against 0.336 fF by hand", point.cjd);
        assert!(near(point.cgdol, 0.653e-15, 0.25), "cgdol {:e} F against 0.653 fF by hand", point.cgdol);
    }
}
