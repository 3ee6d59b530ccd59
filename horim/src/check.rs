// ============================================================================
// check.rs  Centroid and guard-ring checks of the DAC array GDS
// ============================================================================

use std::collections::{BTreeMap, HashMap, VecDeque};
use std::path::Path;

use crate::layout::*;
use crate::placement::Group;
use crate::Error;

pub const CENTROID_LIMIT_UM: f64 = 0.1;
pub const CONTACT_REACH_UM: f64 = 1.0;

// Points along the ring are tested this far apart, so a reach is judged to
// within half of it.
const RING_SAMPLE_UM: f64 = 0.05;

// ---------------------------------------------------------------------------
// Unit placements
// ---------------------------------------------------------------------------

struct Units {
    /// Centre of every placed unit, by group.
    centres: BTreeMap<Group, Vec<(f64, f64)>>,
    bbox: Rect,
}

fn units(library: &gds21::GdsLibrary, flat: &Flat) -> Result<Units, Error> {
    let mut boxes: HashMap<String, Rect> = HashMap::new();
    let mut centres: BTreeMap<Group, Vec<(f64, f64)>> = BTreeMap::new();
    let mut bbox: Option<Rect> = None;
    for (name, transform) in &flat.placements {
        let group = Group::from_cell(name).expect("placements hold only unit cells");
        if !boxes.contains_key(name) {
            boxes.insert(name.clone(), cell_bbox(library, name)?);
        }
        let placed = transform.rect(&boxes[name]);
        centres.entry(group).or_default().push(placed.centre());
        bbox = Some(bbox.map_or(placed, |b| b.union(&placed)));
    }
    let bbox = bbox.ok_or_else(|| Error::from("no DAC unit cell (dac_unit_* or dac_dummy) is placed"))?;
    Ok(Units { centres, bbox })
}

fn read_units(path: &Path) -> Result<(gds21::GdsLibrary, String), Error> {
    let library = load(path)?;
    let top = top_cell(&library)?.name.clone();
    Ok((library, top))
}

// ---------------------------------------------------------------------------
// Centroid
// ---------------------------------------------------------------------------

pub struct GroupCentroid {
    pub group: Group,
    pub units: usize,
    pub offset_um: f64,
}

/// Distance of every group's centroid from the array centre, worst first on ties by name.
pub fn centroids(path: &Path) -> Result<Vec<GroupCentroid>, Error> {
    let (library, top) = read_units(path)?;
    let cell = library.structs.iter().find(|c| c.name == top).unwrap();
    let flat = flatten(&library, cell, &|name| Group::from_cell(name).is_some())?;
    let units = units(&library, &flat)?;

    let highest = units.centres.keys().filter_map(|g| if let Group::Bit(k) = g { Some(*k) } else { None }).max();
    let highest = highest.ok_or_else(|| Error::from("no bit group (dac_unit_b*) is placed"))?;
    for k in 0..=highest {
        if !units.centres.contains_key(&Group::Bit(k)) {
            return Err(format!("group b{} is missing while b{} is placed", k, highest).into());
        }
    }
    if !units.centres.contains_key(&Group::AlwaysOn) {
        return Err("group on (always-on units) is missing".into());
    }

    let (cx, cy) = units.bbox.centre();
    Ok(units
        .centres
        .iter()
        .map(|(group, points)| {
            let n = points.len() as f64;
            let x = points.iter().map(|p| p.0).sum::<f64>() / n;
            let y = points.iter().map(|p| p.1).sum::<f64>() / n;
            GroupCentroid { group: *group, units: points.len(), offset_um: ((x - cx).powi(2) + (y - cy).powi(2)).sqrt() }
        })
        .collect())
}

/// The group whose centroid lies farthest from the centre.
pub fn worst(groups: &[GroupCentroid]) -> Option<&GroupCentroid> {
    groups.iter().fold(None, |worst: Option<&GroupCentroid>, g| match worst {
        Some(w) if w.offset_um >= g.offset_um => Some(w),
        _ => Some(g),
    })
}

pub fn centroid(path: &Path) -> Result<String, Error> {
    let groups = centroids(path)?;
    let mut report = String::new();
    for g in &groups {
        report.push_str(&format!("centroid: group {:<5} {:>3} units  {:.4} um from the centre\n", g.group.name(), g.units, g.offset_um));
    }
    let worst = worst(&groups).expect("at least one group");
    if worst.offset_um > CENTROID_LIMIT_UM {
        return Err(format!(
            "{}centroid check failed: group {} lies {:.3} um from the array centre (limit {} um)",
            report,
            worst.group.name(),
            worst.offset_um,
            CENTROID_LIMIT_UM
        )
        .into());
    }
    report.push_str(&format!(
        "centroid check passed: worst group {} at {:.4} um (limit {} um)",
        worst.group.name(),
        worst.offset_um,
        CENTROID_LIMIT_UM
    ));
    Ok(report)
}

// ---------------------------------------------------------------------------
// Guard ring
// ---------------------------------------------------------------------------

const RING_LAYERS: [Layer; 4] = [ACTIV, PSD, METAL1, NWELL];

/// Compressed raster: cells between consecutive distinct edges, each with a
/// bit per layer of RING_LAYERS.
struct Raster {
    xs: Vec<f64>,
    ys: Vec<f64>,
    bits: Vec<u8>,
}

impl Raster {
    fn new(flat: &Flat, frame: &Rect) -> Raster {
        let mut xs = Vec::new();
        let mut ys = Vec::new();
        let mut outer = *frame;
        for layer in RING_LAYERS {
            for polygon in flat.layer(layer) {
                for &(x, y) in polygon {
                    xs.push(x);
                    ys.push(y);
                    outer = outer.union(&Rect::new(x, y, x, y));
                }
            }
        }
        // one free cell all round, so that an open ring lets the flood out
        xs.extend([outer.x1 - 1.0, outer.x2 + 1.0]);
        ys.extend([outer.y1 - 1.0, outer.y2 + 1.0]);
        let tidy = |v: &mut Vec<f64>| {
            v.sort_by(|a, b| a.partial_cmp(b).unwrap());
            v.dedup_by(|a, b| (*a - *b).abs() < 1e-6);
        };
        tidy(&mut xs);
        tidy(&mut ys);
        let bits = vec![0u8; (xs.len() - 1) * (ys.len() - 1)];
        let mut raster = Raster { xs, ys, bits };
        for (bit, layer) in RING_LAYERS.iter().enumerate() {
            for polygon in flat.layer(*layer) {
                raster.fill(polygon, 1 << bit);
            }
        }
        raster
    }

    fn nx(&self) -> usize {
        self.xs.len() - 1
    }

    fn ny(&self) -> usize {
        self.ys.len() - 1
    }

    fn index_of(values: &[f64], v: f64) -> usize {
        values.partition_point(|&x| x < v - 1e-6)
    }

    fn fill(&mut self, polygon: &[(f64, f64)], bit: u8) {
        let x1 = polygon.iter().map(|p| p.0).fold(f64::MAX, f64::min);
        let x2 = polygon.iter().map(|p| p.0).fold(f64::MIN, f64::max);
        let y1 = polygon.iter().map(|p| p.1).fold(f64::MAX, f64::min);
        let y2 = polygon.iter().map(|p| p.1).fold(f64::MIN, f64::max);
        let (i1, i2) = (Raster::index_of(&self.xs, x1), Raster::index_of(&self.xs, x2));
        let (j1, j2) = (Raster::index_of(&self.ys, y1), Raster::index_of(&self.ys, y2));
        let on_corner = |p: &(f64, f64)| ((p.0 - x1).abs() < 1e-6 || (p.0 - x2).abs() < 1e-6) && ((p.1 - y1).abs() < 1e-6 || (p.1 - y2).abs() < 1e-6);
        let mut corners: Vec<(i64, i64)> = polygon.iter().map(|p| ((p.0 * 1e3).round() as i64, (p.1 * 1e3).round() as i64)).collect();
        corners.sort();
        corners.dedup();
        let rectangle = corners.len() == 4 && polygon.iter().all(on_corner);
        let nx = self.nx();
        for j in j1..j2 {
            for i in i1..i2 {
                let inside = rectangle || {
                    let cx = (self.xs[i] + self.xs[i + 1]) / 2.0;
                    let cy = (self.ys[j] + self.ys[j + 1]) / 2.0;
                    contains(polygon, cx, cy)
                };
                if inside {
                    self.bits[j * nx + i] |= bit;
                }
            }
        }
    }

    /// Substrate ring: Activ, pSD and Metal1, outside the n-well.
    fn is_ring(&self, i: usize, j: usize) -> bool {
        self.bits[j * self.nx() + i] == 0b0111
    }

    fn centre(&self, i: usize, j: usize) -> (f64, f64) {
        ((self.xs[i] + self.xs[i + 1]) / 2.0, (self.ys[j] + self.ys[j + 1]) / 2.0)
    }
}

fn contains(polygon: &[(f64, f64)], x: f64, y: f64) -> bool {
    let mut inside = false;
    let n = polygon.len();
    for k in 0..n {
        let (ax, ay) = polygon[k];
        let (bx, by) = polygon[(k + 1) % n];
        if (ay > y) != (by > y) && x < ax + (y - ay) * (bx - ax) / (by - ay) {
            inside = !inside;
        }
    }
    inside
}

pub fn guard_ring(path: &Path) -> Result<String, Error> {
    let (library, top) = read_units(path)?;
    let cell = library.structs.iter().find(|c| c.name == top).unwrap();
    let placed = flatten(&library, cell, &|name| Group::from_cell(name).is_some())?;
    let array = units(&library, &placed)?.bbox;
    let flat = flatten(&library, cell, &|_| false)?;
    let raster = Raster::new(&flat, &array);
    let (nx, ny) = (raster.nx(), raster.ny());

    let ring_cells: Vec<(usize, usize)> = (0..ny).flat_map(|j| (0..nx).map(move |i| (i, j))).filter(|&(i, j)| raster.is_ring(i, j)).collect();
    if ring_cells.is_empty() {
        return Err("guard ring check failed: no Activ, pSD and Metal1 substrate ring found".into());
    }

    // flood from the array outwards through everything that is not ring
    let (i1, i2) = (Raster::index_of(&raster.xs, array.x1), Raster::index_of(&raster.xs, array.x2));
    let (j1, j2) = (Raster::index_of(&raster.ys, array.y1), Raster::index_of(&raster.ys, array.y2));
    let mut seen = vec![false; nx * ny];
    let mut queue = VecDeque::new();
    for j in j1..j2 {
        for i in i1..i2 {
            if raster.is_ring(i, j) {
                let (x, y) = raster.centre(i, j);
                return Err(format!("guard ring check failed: the ring crosses the array at ({:.3}, {:.3}) um", x, y).into());
            }
            seen[j * nx + i] = true;
            queue.push_back((i, j));
        }
    }
    while let Some((i, j)) = queue.pop_front() {
        if i == 0 || j == 0 || i == nx - 1 || j == ny - 1 {
            let (x, y) = raster.centre(i, j);
            let gap = ring_gap(&raster, &seen, &ring_cells).unwrap_or((x, y));
            return Err(format!("guard ring check failed: the ring is open, gap near ({:.3}, {:.3}) um", gap.0, gap.1).into());
        }
        for (di, dj) in [(1i64, 0i64), (-1, 0), (0, 1), (0, -1)] {
            let (ni, nj) = ((i as i64 + di) as usize, (j as i64 + dj) as usize);
            if !seen[nj * nx + ni] && !raster.is_ring(ni, nj) {
                seen[nj * nx + ni] = true;
                queue.push_back((ni, nj));
            }
        }
    }

    // contacts along the ring
    let ring_contacts: Vec<(f64, f64)> = flat
        .layer(CONT)
        .iter()
        .map(|p| {
            let n = p.len() as f64;
            (p.iter().map(|q| q.0).sum::<f64>() / n, p.iter().map(|q| q.1).sum::<f64>() / n)
        })
        .filter(|&(x, y)| {
            let (i, j) = (Raster::index_of(&raster.xs, x).saturating_sub(1), Raster::index_of(&raster.ys, y).saturating_sub(1));
            i < nx && j < ny && raster.is_ring(i, j)
        })
        .collect();
    let mut buckets: HashMap<(i64, i64), Vec<(f64, f64)>> = HashMap::new();
    for &(x, y) in &ring_contacts {
        buckets.entry(((x / CONTACT_REACH_UM).floor() as i64, (y / CONTACT_REACH_UM).floor() as i64)).or_default().push((x, y));
    }
    // distance to the nearest ring contact, looked up to twice the reach
    let nearest = |x: f64, y: f64| {
        let (bx, by) = ((x / CONTACT_REACH_UM).floor() as i64, (y / CONTACT_REACH_UM).floor() as i64);
        let mut best = f64::INFINITY;
        for dx in -2..=2 {
            for dy in -2..=2 {
                for &(cx, cy) in buckets.get(&(bx + dx, by + dy)).map_or(&[][..], |v| v.as_slice()) {
                    best = best.min((cx - x).abs().max((cy - y).abs()));
                }
            }
        }
        best
    };
    let steps = |a: f64, b: f64| {
        let n = ((b - a) / RING_SAMPLE_UM).ceil().max(1.0) as usize;
        (0..=n).map(move |k| a + (b - a) * k as f64 / n as f64)
    };
    let mut worst = (0.0, 0.0, 0.0);
    for &(i, j) in &ring_cells {
        for x in steps(raster.xs[i], raster.xs[i + 1]) {
            for y in steps(raster.ys[j], raster.ys[j + 1]) {
                let distance = nearest(x, y);
                if distance > worst.0 {
                    worst = (distance, x, y);
                }
            }
        }
    }
    // a nanometre of slack for rounding of the drawn coordinates
    if worst.0 > CONTACT_REACH_UM + 1e-3 {
        let distance = if worst.0 > 2.0 * CONTACT_REACH_UM {
            format!("more than {} um", 2.0 * CONTACT_REACH_UM)
        } else {
            format!("{:.3} um", worst.0)
        };
        return Err(format!(
            "guard ring check failed: no contact within {} um of ({:.3}, {:.3}) um on the ring (nearest {})",
            CONTACT_REACH_UM, worst.1, worst.2, distance
        )
        .into());
    }

    Ok(format!(
        "guard ring check passed: closed Activ, pSD and Metal1 ring with {} contacts around the {:.2} x {:.2} um array",
        ring_contacts.len(),
        array.x2 - array.x1,
        array.y2 - array.y1
    ))
}

/// Where the flood left the ring's bounding box: the gap.
fn ring_gap(raster: &Raster, seen: &[bool], ring_cells: &[(usize, usize)]) -> Option<(f64, f64)> {
    let i1 = ring_cells.iter().map(|c| c.0).min()?;
    let i2 = ring_cells.iter().map(|c| c.0).max()?;
    let j1 = ring_cells.iter().map(|c| c.1).min()?;
    let j2 = ring_cells.iter().map(|c| c.1).max()?;
    let nx = raster.nx();
    for j in j1..=j2 {
        for i in i1..=i2 {
            let edge = i == i1 || i == i2 || j == j1 || j == j2;
            if edge && seen[j * nx + i] {
                return Some(raster.centre(i, j));
            }
        }
    }
    None
}
