// ============================================================================
// layout.rs  GDS reading, writing and flattening helpers
// ============================================================================

use std::collections::HashMap;
use std::path::Path;

use gds21::{
    GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct,
    GdsStructRef, GdsTextElem,
};

use crate::Error;

// ---------------------------------------------------------------------------
// Layers of the kit (layer, datatype)
// ---------------------------------------------------------------------------

pub type Layer = (i16, i16);

pub const ACTIV: Layer = (1, 0);
pub const CONT: Layer = (6, 0);
pub const METAL1: Layer = (8, 0);
pub const METAL1_PIN: Layer = (8, 2);
pub const METAL1_TEXT: Layer = (8, 25);
pub const PSD: Layer = (14, 0);
pub const VIA1: Layer = (19, 0);
pub const METAL2: Layer = (10, 0);
pub const METAL2_PIN: Layer = (10, 2);
pub const METAL2_TEXT: Layer = (10, 25);
pub const VIA2: Layer = (29, 0);
pub const METAL3: Layer = (30, 0);
pub const METAL3_PIN: Layer = (30, 2);
pub const METAL3_TEXT: Layer = (30, 25);
pub const NWELL: Layer = (31, 0);
pub const BOUNDARY: Layer = (189, 4);

/// Database units per micron (1 nm grid).
pub const DBU: f64 = 1000.0;

pub fn dbu(um: f64) -> i32 {
    (um * DBU).round() as i32
}

// ---------------------------------------------------------------------------
// Rectangles and transforms
// ---------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Rect {
    pub x1: f64,
    pub y1: f64,
    pub x2: f64,
    pub y2: f64,
}

impl Rect {
    pub fn new(x1: f64, y1: f64, x2: f64, y2: f64) -> Rect {
        Rect { x1: x1.min(x2), y1: y1.min(y2), x2: x1.max(x2), y2: y1.max(y2) }
    }

    pub fn centred(x: f64, y: f64, width: f64, height: f64) -> Rect {
        Rect::new(x - width / 2.0, y - height / 2.0, x + width / 2.0, y + height / 2.0)
    }

    pub fn centre(&self) -> (f64, f64) {
        ((self.x1 + self.x2) / 2.0, (self.y1 + self.y2) / 2.0)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(self.x1.min(other.x1), self.y1.min(other.y1), self.x2.max(other.x2), self.y2.max(other.y2))
    }
}

/// A GDS placement: reflection about x, then rotation and magnification, then offset.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Transform {
    pub xx: f64,
    pub xy: f64,
    pub yx: f64,
    pub yy: f64,
    pub dx: f64,
    pub dy: f64,
}

impl Transform {
    pub fn identity() -> Transform {
        Transform { xx: 1.0, xy: 0.0, yx: 0.0, yy: 1.0, dx: 0.0, dy: 0.0 }
    }

    fn from_reference(xy: &GdsPoint, strans: &Option<GdsStrans>) -> Transform {
        let (mut reflect, mut angle, mut mag) = (false, 0.0, 1.0);
        if let Some(s) = strans {
            reflect = s.reflected;
            angle = s.angle.unwrap_or(0.0);
            mag = s.mag.unwrap_or(1.0);
        }
        let (sin, cos) = angle.to_radians().sin_cos();
        let flip = if reflect { -1.0 } else { 1.0 };
        Transform {
            xx: mag * cos,
            xy: -mag * sin * flip,
            yx: mag * sin,
            yy: mag * cos * flip,
            dx: xy.x as f64,
            dy: xy.y as f64,
        }
    }

    pub fn apply(&self, x: f64, y: f64) -> (f64, f64) {
        (self.xx * x + self.xy * y + self.dx, self.yx * x + self.yy * y + self.dy)
    }

    /// `self` applied after `inner`.
    pub fn then(&self, inner: &Transform) -> Transform {
        Transform {
            xx: self.xx * inner.xx + self.xy * inner.yx,
            xy: self.xx * inner.xy + self.xy * inner.yy,
            yx: self.yx * inner.xx + self.yy * inner.yx,
            yy: self.yx * inner.xy + self.yy * inner.yy,
            dx: self.xx * inner.dx + self.xy * inner.dy + self.dx,
            dy: self.yx * inner.dx + self.yy * inner.dy + self.dy,
        }
    }

    pub fn rect(&self, rect: &Rect) -> Rect {
        let (ax, ay) = self.apply(rect.x1, rect.y1);
        let (bx, by) = self.apply(rect.x2, rect.y2);
        Rect::new(ax, ay, bx, by)
    }
}

// ---------------------------------------------------------------------------
// Reading
// ---------------------------------------------------------------------------

pub fn load(path: &Path) -> Result<GdsLibrary, Error> {
    if !path.exists() {
        return Err(format!("{}: no such file", path.display()).into());
    }
    let library = GdsLibrary::load(path)
        .map_err(|e| Error::from(format!("{}: not a readable GDS file ({})", path.display(), short(&e.to_string()))))?;
    if library.structs.is_empty() {
        return Err(format!("{}: the GDS file holds no cell", path.display()).into());
    }
    Ok(library)
}

fn short(text: &str) -> String {
    text.chars().take(120).collect()
}

/// The cell that no other cell references; fails unless there is exactly one.
pub fn top_cell(library: &GdsLibrary) -> Result<&GdsStruct, Error> {
    let mut referenced = std::collections::HashSet::new();
    for cell in &library.structs {
        for element in &cell.elems {
            match element {
                GdsElement::GdsStructRef(r) => {
                    referenced.insert(r.name.as_str());
                }
                GdsElement::GdsArrayRef(r) => {
                    referenced.insert(r.name.as_str());
                }
                _ => {}
            }
        }
    }
    let tops: Vec<&GdsStruct> = library
        .structs
        .iter()
        .filter(|c| !referenced.contains(c.name.as_str()) && !c.name.starts_with("$$$CONTEXT_INFO"))
        .collect();
    match tops.len() {
        1 => Ok(tops[0]),
        0 => Err("the GDS file has no top cell (every cell is referenced)".into()),
        _ => Err(format!(
            "the GDS file has {} top cells ({})",
            tops.len(),
            tops.iter().map(|c| c.name.as_str()).collect::<Vec<_>>().join(", ")
        )
        .into()),
    }
}

/// A flattened cell: polygons per layer in microns, and the placements of
/// named cells whose interior was not entered.
pub struct Flat {
    pub polygons: HashMap<Layer, Vec<Vec<(f64, f64)>>>,
    pub placements: Vec<(String, Transform)>,
}

impl Flat {
    pub fn layer(&self, layer: Layer) -> &[Vec<(f64, f64)>] {
        self.polygons.get(&layer).map(|v| v.as_slice()).unwrap_or(&[])
    }
}

/// Flattens `top`. References to cells for which `stop` is true are recorded
/// in `placements` and not entered.
pub fn flatten(library: &GdsLibrary, top: &GdsStruct, stop: &dyn Fn(&str) -> bool) -> Result<Flat, Error> {
    let cells: HashMap<&str, &GdsStruct> = library.structs.iter().map(|c| (c.name.as_str(), c)).collect();
    let scale = library.units.db_unit() * 1e6;
    let mut flat = Flat { polygons: HashMap::new(), placements: Vec::new() };
    walk(&cells, top, &Transform::identity(), scale, stop, &mut flat, 0)?;
    Ok(flat)
}

fn walk(
    cells: &HashMap<&str, &GdsStruct>,
    cell: &GdsStruct,
    transform: &Transform,
    scale: f64,
    stop: &dyn Fn(&str) -> bool,
    flat: &mut Flat,
    depth: usize,
) -> Result<(), Error> {
    if depth > 64 {
        return Err(format!("cell {}: hierarchy deeper than 64 levels (a loop?)", cell.name).into());
    }
    for element in &cell.elems {
        match element {
            GdsElement::GdsBoundary(b) => {
                flat.polygons.entry((b.layer, b.datatype)).or_default().push(microns(&b.xy, transform, scale));
            }
            GdsElement::GdsBox(b) => {
                flat.polygons.entry((b.layer, b.boxtype)).or_default().push(microns(&b.xy, transform, scale));
            }
            GdsElement::GdsPath(p) => {
                return Err(format!("cell {}: paths are not read (layer {}/{})", cell.name, p.layer, p.datatype).into());
            }
            GdsElement::GdsStructRef(r) => {
                let placed = transform.then(&Transform::from_reference(&r.xy, &r.strans));
                place(cells, &r.name, &placed, scale, stop, flat, depth)?;
            }
            GdsElement::GdsArrayRef(r) => {
                let (cols, rows) = (r.cols.max(1) as f64, r.rows.max(1) as f64);
                let origin = &r.xy[0];
                let step_col = ((r.xy[1].x - origin.x) as f64 / cols, (r.xy[1].y - origin.y) as f64 / cols);
                let step_row = ((r.xy[2].x - origin.x) as f64 / rows, (r.xy[2].y - origin.y) as f64 / rows);
                for row in 0..r.rows.max(1) {
                    for col in 0..r.cols.max(1) {
                        let mut local = Transform::from_reference(origin, &r.strans);
                        local.dx += col as f64 * step_col.0 + row as f64 * step_row.0;
                        local.dy += col as f64 * step_col.1 + row as f64 * step_row.1;
                        let placed = transform.then(&local);
                        place(cells, &r.name, &placed, scale, stop, flat, depth)?;
                    }
                }
            }
            GdsElement::GdsTextElem(_) | GdsElement::GdsNode(_) => {}
        }
    }
    Ok(())
}

fn microns(points: &[GdsPoint], transform: &Transform, scale: f64) -> Vec<(f64, f64)> {
    points
        .iter()
        .map(|p| {
            let (x, y) = transform.apply(p.x as f64, p.y as f64);
            (x * scale, y * scale)
        })
        .collect()
}

fn place(
    cells: &HashMap<&str, &GdsStruct>,
    name: &str,
    transform: &Transform,
    scale: f64,
    stop: &dyn Fn(&str) -> bool,
    flat: &mut Flat,
    depth: usize,
) -> Result<(), Error> {
    if stop(name) {
        let mut in_microns = *transform;
        in_microns.dx *= scale;
        in_microns.dy *= scale;
        flat.placements.push((name.to_string(), in_microns));
        return Ok(());
    }
    let child = cells.get(name).ok_or_else(|| Error::from(format!("reference to a missing cell {}", name)))?;
    walk(cells, child, transform, scale, stop, flat, depth + 1)
}

/// Bounding box of a cell in microns, from all its shapes and references.
pub fn cell_bbox(library: &GdsLibrary, name: &str) -> Result<Rect, Error> {
    let cell = library
        .structs
        .iter()
        .find(|c| c.name == name)
        .ok_or_else(|| Error::from(format!("cell {} not found", name)))?;
    let flat = flatten(library, cell, &|_| false)?;
    let mut bbox: Option<Rect> = None;
    for polygon in flat.polygons.values().flatten() {
        for &(x, y) in polygon {
            let point = Rect::new(x, y, x, y);
            bbox = Some(bbox.map_or(point, |b| b.union(&point)));
        }
    }
    bbox.ok_or_else(|| format!("cell {} is empty", name).into())
}

// ---------------------------------------------------------------------------
// Writing
// ---------------------------------------------------------------------------

/// A cell under construction, with coordinates in microns.
pub struct CellBuilder {
    pub cell: GdsStruct,
}

impl CellBuilder {
    pub fn new(name: &str, dates: &GdsDateTimes) -> CellBuilder {
        let mut cell = GdsStruct::new(name);
        cell.dates = dates.clone();
        CellBuilder { cell }
    }

    pub fn rect(&mut self, layer: Layer, rect: Rect) {
        let (x1, y1, x2, y2) = (dbu(rect.x1), dbu(rect.y1), dbu(rect.x2), dbu(rect.y2));
        self.cell.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: layer.0,
            datatype: layer.1,
            xy: GdsPoint::vec(&[(x1, y1), (x2, y1), (x2, y2), (x1, y2), (x1, y1)]),
            ..Default::default()
        }));
    }

    /// A closed polygon from its corners, in microns.
    pub fn polygon(&mut self, layer: Layer, corners: &[(f64, f64)]) {
        let mut points: Vec<(i32, i32)> = corners.iter().map(|&(x, y)| (dbu(x), dbu(y))).collect();
        points.push(points[0]);
        self.cell.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: layer.0,
            datatype: layer.1,
            xy: GdsPoint::vec(&points),
            ..Default::default()
        }));
    }

    pub fn reference(&mut self, name: &str, x: f64, y: f64) {
        self.cell.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: name.to_string(),
            xy: GdsPoint::new(dbu(x), dbu(y)),
            ..Default::default()
        }));
    }

    pub fn text(&mut self, layer: Layer, text: &str, x: f64, y: f64) {
        self.cell.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: text.to_string(),
            layer: layer.0,
            texttype: layer.1,
            xy: GdsPoint::new(dbu(x), dbu(y)),
            ..Default::default()
        }));
    }

    /// A port: pin shape and label on the given metal.
    pub fn port(&mut self, metal: (Layer, Layer), name: &str, rect: Rect) {
        self.rect(metal.0, rect);
        let (x, y) = rect.centre();
        self.text(metal.1, name, x, y);
    }
}
