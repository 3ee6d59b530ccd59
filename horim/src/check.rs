// ============================================================================
// check.rs  Centroid and guard-ring checks of the DAC array GDS
// ============================================================================

use std::collections::{BTreeMap, HashMap, VecDeque};
use std::path::Path;

use crate::layout::*;
use crate::design::ArrayTargets;
use crate::placement::Group;
use crate::Error;

pub const CENTROID_LIMIT_UM: f64 = 0.1;

// The project's own limit: neighbouring contacts of the substrate ring lie
// at most 2 um apart along it, so that no point of the ring is more than
// 1 um from a contact.
pub const CONTACT_GAP_UM: f64 = 2.0;

// Offsets and gaps closer than this count as equal (drawn on a 1 nm grid).
const TIE_UM: f64 = 1e-6;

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

/// Distance of every group's centroid from the array centre. Fails when a
/// group is missing or holds another number of units than the design.
pub fn centroids(path: &Path, targets: &ArrayTargets) -> Result<Vec<GroupCentroid>, Error> {
    let (library, top) = read_units(path)?;
    let cell = library.structs.iter().find(|c| c.name == top).unwrap();
    let flat = flatten(&library, cell, &|name| Group::from_cell(name).is_some())?;
    let units = units(&library, &flat)?;

    let mut expected: Vec<(Group, usize)> = (0..targets.bits).map(|k| (Group::Bit(k), 1usize << k)).collect();
    expected.push((Group::AlwaysOn, targets.always_on));
    for (group, count) in &expected {
        let placed = units.centres.get(group).map_or(0, |points| points.len());
        if placed == 0 {
            return Err(format!("centroid check failed: group {} is missing (the design has {} units)", group.name(), count).into());
        }
        if placed != *count {
            return Err(format!("centroid check failed: group {} has {} units, the design has {}", group.name(), placed, count).into());
        }
    }
    if let Some(group) = units.centres.keys().find(|g| **g != Group::Dummy && !expected.iter().any(|(e, _)| e == *g)) {
        return Err(format!("centroid check failed: group {} is not in the design ({} bits)", group.name(), targets.bits).into());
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

/// Order of the groups on a tie: the MSB first, then down to b0, then the
/// always-on units, then the dummies.
fn tie_rank(group: Group) -> (u32, u32) {
    match group {
        Group::Bit(k) => (0, u32::MAX - k),
        Group::AlwaysOn => (1, 0),
        Group::Dummy => (2, 0),
    }
}

/// The group whose centroid lies farthest from the centre; on a tie within
/// 1e-6 um, the group that comes first in the tie order.
pub fn worst(groups: &[GroupCentroid]) -> Option<&GroupCentroid> {
    groups.iter().fold(None, |worst: Option<&GroupCentroid>, g| match worst {
        Some(w) if g.offset_um > w.offset_um + TIE_UM => Some(g),
        Some(w) if (g.offset_um - w.offset_um).abs() <= TIE_UM && tie_rank(g.group) < tie_rank(w.group) => Some(g),
        Some(w) => Some(w),
        None => Some(g),
    })
}

pub fn centroid(path: &Path, targets: &ArrayTargets) -> Result<String, Error> {
    let groups = centroids(path, targets)?;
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
            // the centre of the bounding box; a GDS boundary repeats its first point
            let xs = p.iter().map(|q| q.0);
            let ys = p.iter().map(|q| q.1);
            let (x1, x2) = (xs.clone().fold(f64::MAX, f64::min), xs.fold(f64::MIN, f64::max));
            let (y1, y2) = (ys.clone().fold(f64::MAX, f64::min), ys.fold(f64::MIN, f64::max));
            ((x1 + x2) / 2.0, (y1 + y2) / 2.0)
        })
        .filter(|&(x, y)| {
            let (i, j) = (Raster::index_of(&raster.xs, x).saturating_sub(1), Raster::index_of(&raster.ys, y).saturating_sub(1));
            i < nx && j < ny && raster.is_ring(i, j)
        })
        .collect();
    let centre_line = CentreLine::of(&raster, &seen, &ring_cells);
    let gap = largest_gap(&centre_line, &ring_contacts)
        .ok_or_else(|| Error::from("guard ring check failed: the ring holds no contact"))?;
    if gap.length > CONTACT_GAP_UM + TIE_UM {
        return Err(format!(
            "guard ring check failed: contacts {:.3} um apart along the ring, centred at ({:.3}, {:.3}) um (limit {} um)",
            gap.length, gap.x, gap.y, CONTACT_GAP_UM
        )
        .into());
    }

    Ok(format!(
        "guard ring check passed: closed Activ, pSD and Metal1 ring with {} contacts around the {:.2} x {:.2} um array, \
         largest gap {:.3} um along it (limit {} um)",
        ring_contacts.len(),
        array.x2 - array.x1,
        array.y2 - array.y1,
        gap.length,
        CONTACT_GAP_UM
    ))
}

/// The centre line of the ring: the rectangle halfway between its outer edge
/// and the edge of the hole that it encloses.
pub struct CentreLine {
    pub rect: Rect,
}

impl CentreLine {
    fn of(raster: &Raster, hole: &[bool], ring_cells: &[(usize, usize)]) -> CentreLine {
        let nx = raster.nx();
        let bounds = |cells: &mut dyn Iterator<Item = (usize, usize)>| {
            cells
                .map(|(i, j)| Rect::new(raster.xs[i], raster.ys[j], raster.xs[i + 1], raster.ys[j + 1]))
                .reduce(|a, b| a.union(&b))
                .expect("a closed ring and the hole inside it")
        };
        let outer = bounds(&mut ring_cells.iter().copied());
        let inner = bounds(&mut (0..hole.len()).filter(|&k| hole[k]).map(|k| (k % nx, k / nx)));
        CentreLine {
            rect: Rect::new((outer.x1 + inner.x1) / 2.0, (outer.y1 + inner.y1) / 2.0, (outer.x2 + inner.x2) / 2.0, (outer.y2 + inner.y2) / 2.0),
        }
    }

    pub fn length(&self) -> f64 {
        2.0 * (self.rect.x2 - self.rect.x1 + self.rect.y2 - self.rect.y1)
    }

    /// Corners of the line, counter-clockwise from the lower left.
    fn corners(&self) -> [(f64, f64); 4] {
        let r = &self.rect;
        [(r.x1, r.y1), (r.x2, r.y1), (r.x2, r.y2), (r.x1, r.y2)]
    }

    /// Distance along the line from the lower left corner to the point of
    /// the line nearest to (x, y).
    pub fn position(&self, x: f64, y: f64) -> f64 {
        let corners = self.corners();
        let mut best = (f64::INFINITY, 0.0);
        let mut start = 0.0;
        for k in 0..4 {
            let (a, b) = (corners[k], corners[(k + 1) % 4]);
            let length = (b.0 - a.0).abs() + (b.1 - a.1).abs();
            let along = (((x - a.0) * (b.0 - a.0) + (y - a.1) * (b.1 - a.1)) / length).clamp(0.0, length);
            let (px, py) = (a.0 + (b.0 - a.0) * along / length, a.1 + (b.1 - a.1) * along / length);
            let distance = (px - x).hypot(py - y);
            if distance < best.0 - TIE_UM {
                best = (distance, start + along);
            }
            start += length;
        }
        best.1
    }

    /// The point of the line at a distance along it.
    pub fn point(&self, position: f64) -> (f64, f64) {
        let corners = self.corners();
        let mut rest = position.rem_euclid(self.length());
        for k in 0..4 {
            let (a, b) = (corners[k], corners[(k + 1) % 4]);
            let length = (b.0 - a.0).abs() + (b.1 - a.1).abs();
            if rest <= length || k == 3 {
                return (a.0 + (b.0 - a.0) * rest / length, a.1 + (b.1 - a.1) * rest / length);
            }
            rest -= length;
        }
        unreachable!()
    }
}

/// The longest stretch between neighbouring contacts along the ring, with
/// the point halfway along it.
pub struct Gap {
    pub length: f64,
    pub x: f64,
    pub y: f64,
}

/// Contact centres are placed on the centre line and the stretches between
/// neighbours are measured along it, the last one round the corner to the
/// first. The longest wins; on a tie, the first from the lower left corner.
pub fn largest_gap(line: &CentreLine, contacts: &[(f64, f64)]) -> Option<Gap> {
    let mut positions: Vec<f64> = contacts.iter().map(|&(x, y)| line.position(x, y)).collect();
    positions.sort_by(|a, b| a.partial_cmp(b).unwrap());
    let total = line.length();
    let mut best: Option<(f64, f64)> = None;
    for k in 0..positions.len() {
        let from = positions[k];
        let to = if k + 1 < positions.len() { positions[k + 1] } else { positions[0] + total };
        if best.map_or(true, |(length, _)| to - from > length + TIE_UM) {
            best = Some((to - from, (from + to) / 2.0));
        }
    }
    best.map(|(length, middle)| {
        let (x, y) = line.point(middle);
        Gap { length, x, y }
    })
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
