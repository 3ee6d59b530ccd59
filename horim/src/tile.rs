// ============================================================================
// tile.rs  DAC array composition with guard rings and wiring
// ============================================================================

use std::collections::HashSet;
use std::path::Path;

use gds21::GdsLibrary;

use crate::design::UnitGrid;
use crate::layout::*;
use crate::placement::{Group, Placement};
use crate::size::DacUnitSizes;
use crate::Error;

// ---------------------------------------------------------------------------
// Ring and bus geometry (um, from the array edge)
// ---------------------------------------------------------------------------

const NTAP_INNER: f64 = 0.60;
const PTAP_INNER: f64 = 2.40;
const RING_WIDTH: f64 = 0.60;
const NWELL_OUTER: f64 = 1.70;
const CONTACT: f64 = 0.16;
const CONTACT_PITCH: f64 = 0.36;
const VIA: f64 = 0.19;
const BUS_FIRST: f64 = 3.90;
const BUS_PITCH: f64 = 0.80;
const BUS_WIDTH: f64 = 0.40;
const OUT_BAR: f64 = 3.90;
const OUT_BAR_WIDTH: f64 = 0.40;

/// Signals gathered on Metal3 buses left of the array.
pub const BUSES: [&str; 7] = ["VB", "SWN0", "SWN1", "SWN2", "SWN3", "SWN4", "SWN5"];

pub struct Array {
    pub library: GdsLibrary,
    pub width: f64,
    pub height: f64,
}

/// Where the tiler puts the array's rings, buses and output bar, in the
/// array's own coordinates (origin at the lower left unit).
pub struct Frame {
    pub width: f64,
    pub height: f64,
    pub bar_y: f64,
    pub out_first_x: f64,
    pub out_last_x: f64,
    pub last_row_y: f64,
}

impl Frame {
    pub fn new(grid: &UnitGrid, placement: &Placement) -> Frame {
        let side = placement.side as f64;
        let ring_count = (placement.side - core_side(placement)) / 2;
        let height = side * grid.height;
        Frame {
            width: side * grid.width,
            height,
            bar_y: height + OUT_BAR,
            out_first_x: ring_count as f64 * grid.width + grid.out_x,
            out_last_x: (placement.side - ring_count - 1) as f64 * grid.width + grid.out_x,
            last_row_y: (side - 1.0) * grid.height,
        }
    }

    pub fn bus_x(&self, name: &str) -> Option<f64> {
        BUSES.iter().position(|b| *b == name).map(|k| -(BUS_FIRST + k as f64 * BUS_PITCH))
    }

    /// Upper end of a bus.
    pub fn bus_top(&self, grid: &UnitGrid, name: &str) -> Result<f64, Error> {
        Ok(self.last_row_y + grid.track(name)? + 0.30)
    }

    /// The output bar, Metal2.
    pub fn bar(&self) -> Rect {
        Rect::new(self.out_first_x - 0.30, self.bar_y - OUT_BAR_WIDTH / 2.0, self.out_last_x + 0.30, self.bar_y + OUT_BAR_WIDTH / 2.0)
    }

    /// Upper sides of the n-well tie ring (VDD) and the substrate ring (VSS), Metal1.
    pub fn ntap_top(&self) -> Rect {
        Rect::new(-NTAP_INNER - RING_WIDTH, self.height + NTAP_INNER, self.width + NTAP_INNER + RING_WIDTH, self.height + NTAP_INNER + RING_WIDTH)
    }

    pub fn ptap_top(&self) -> Rect {
        Rect::new(-PTAP_INNER - RING_WIDTH, self.height + PTAP_INNER, self.width + PTAP_INNER + RING_WIDTH, self.height + PTAP_INNER + RING_WIDTH)
    }

    pub fn top(&self) -> f64 {
        self.bar_y + OUT_BAR_WIDTH / 2.0
    }
}

pub fn tile(unit_gds: &Path, grid: &UnitGrid, sizes: &DacUnitSizes, placement: &Placement) -> Result<Array, Error> {
    let units = load(unit_gds)?;
    for name in [&grid.unit, &grid.dummy] {
        if !units.structs.iter().any(|c| &c.name == name) {
            return Err(format!("{}: no cell {}", unit_gds.display(), name).into());
        }
    }
    if grid.source != sizes.source || grid.switch != sizes.switch {
        return Err(format!("{}: the unit was drawn for other device sizes than HORIM's sizes; rebuild it", unit_gds.display()).into());
    }
    let dates = units.structs[0].dates.clone();
    let mut library = GdsLibrary::new("dac_array");
    library.units = units.units.clone();
    library.dates = dates.clone();
    // KLayout's PCell context cell stays behind
    library.structs = units.structs.iter().filter(|c| !c.name.starts_with("$$$CONTEXT_INFO")).cloned().collect();

    // group cells: the unit plus the via that picks its switch line
    let mut groups: Vec<Group> = placement.sites.iter().map(|s| s.group).filter(|g| *g != Group::Dummy).collect();
    groups.sort();
    groups.dedup();
    for group in &groups {
        let net = group.switch_net().expect("active group");
        let mut cell = CellBuilder::new(&group.cell(), &dates);
        cell.reference(&grid.unit, 0.0, 0.0);
        cell.rect(VIA1, Rect::centred(grid.switch_gate_x, grid.track(&net)?, VIA, VIA));
        library.structs.push(cell.cell);
    }

    let names: HashSet<&str> = library.structs.iter().map(|c| c.name.as_str()).collect();
    if names.len() != library.structs.len() || names.contains("dac_array") {
        return Err("tile: cell names collide in the array library".into());
    }

    let (pitch_x, pitch_y) = (grid.width, grid.height);
    let side = placement.side as f64;
    let (width, height) = (side * pitch_x, side * pitch_y);
    let mut top = CellBuilder::new("dac_array", &dates);

    for site in &placement.sites {
        let name = match site.group {
            Group::Dummy => grid.dummy.clone(),
            group => group.cell(),
        };
        top.reference(&name, site.col as f64 * pitch_x, site.row as f64 * pitch_y);
    }

    // well tie ring inside the n-well, substrate ring outside it
    top.rect(NWELL, Rect::new(-NWELL_OUTER, -NWELL_OUTER, width + NWELL_OUTER, height + NWELL_OUTER));
    ring(&mut top, width, height, NTAP_INNER, false);
    ring(&mut top, width, height, PTAP_INNER, true);

    // row tracks: supplies drop onto the rings, signals run to the buses
    let ntap_x = NTAP_INNER + RING_WIDTH / 2.0;
    let ptap_x = PTAP_INNER + RING_WIDTH / 2.0;
    let half = grid.track_width / 2.0;
    for row in 0..placement.side {
        let base = row as f64 * pitch_y;
        for track in &grid.tracks {
            let y = base + track.y;
            match track.name.as_str() {
                "VDD" | "VSS" => {
                    let reach = if track.name == "VDD" { ntap_x } else { ptap_x };
                    top.rect(METAL2, Rect::new(-reach - half, y - half, 0.0, y + half));
                    top.rect(METAL2, Rect::new(width, y - half, width + reach + half, y + half));
                    for x in [-reach, width + reach] {
                        via1(&mut top, x, y);
                    }
                }
                name => {
                    let bus = BUSES
                        .iter()
                        .position(|b| *b == name)
                        .ok_or_else(|| Error::from(format!("unit grid: track {} has no bus", name)))?;
                    let x = -(BUS_FIRST + bus as f64 * BUS_PITCH);
                    top.rect(METAL2, Rect::new(x - half, y - half, 0.0, y + half));
                    via2(&mut top, x, y);
                }
            }
        }
    }

    // signal buses and their pins
    for (bus, name) in BUSES.iter().enumerate() {
        let x = -(BUS_FIRST + bus as f64 * BUS_PITCH);
        let first = grid.track(name)?;
        let last = (side - 1.0) * pitch_y + first;
        top.rect(METAL3, Rect::new(x - BUS_WIDTH / 2.0, first - 0.30, x + BUS_WIDTH / 2.0, last + 0.30));
        top.port((METAL3_PIN, METAL3_TEXT), name, Rect::new(x - BUS_WIDTH / 2.0, first - 0.30, x + BUS_WIDTH / 2.0, first + 0.30));
    }

    // output columns over the core, joined above the rings
    let frame = Frame::new(grid, placement);
    let ring_count = (placement.side - core_side(placement)) / 2;
    let bar_y = frame.bar_y;
    let first_x = frame.out_first_x;
    for col in ring_count..placement.side - ring_count {
        let x = col as f64 * pitch_x + grid.out_x;
        let bottom = ring_count as f64 * pitch_y + grid.out_y - 0.30;
        top.rect(METAL3, Rect::new(x - grid.column_width / 2.0, bottom, x + grid.column_width / 2.0, bar_y + 0.20));
        via2(&mut top, x, bar_y);
    }
    top.rect(METAL2, frame.bar());
    top.port((METAL2_PIN, METAL2_TEXT), "OUT", Rect::new(first_x - 0.30, bar_y - OUT_BAR_WIDTH / 2.0, first_x + 0.30, bar_y + OUT_BAR_WIDTH / 2.0));

    // supply pins on the rings
    let ntap_bottom = Rect::new(width / 2.0 - 0.5, -NTAP_INNER - RING_WIDTH, width / 2.0 + 0.5, -NTAP_INNER);
    let ptap_bottom = Rect::new(width / 2.0 - 0.5, -PTAP_INNER - RING_WIDTH, width / 2.0 + 0.5, -PTAP_INNER);
    top.port((METAL1_PIN, METAL1_TEXT), "VDD", ntap_bottom);
    top.port((METAL1_PIN, METAL1_TEXT), "VSS", ptap_bottom);

    let edge = PTAP_INNER + RING_WIDTH;
    let left = BUS_FIRST + (BUSES.len() - 1) as f64 * BUS_PITCH + BUS_WIDTH / 2.0;
    top.rect(BOUNDARY, Rect::new(-left, -edge, width + edge, bar_y + OUT_BAR_WIDTH / 2.0));
    library.structs.push(top.cell);

    Ok(Array { library, width: width + edge + left, height: bar_y + OUT_BAR_WIDTH / 2.0 + edge })
}

fn core_side(placement: &Placement) -> usize {
    let rows_with_active = (0..placement.side)
        .filter(|&row| (0..placement.side).any(|col| placement.group_at(row, col) != Group::Dummy))
        .count();
    rows_with_active
}

// ---------------------------------------------------------------------------
// Rings and vias
// ---------------------------------------------------------------------------

/// A tap ring at `inner` um outside the array: Activ, Cont and Metal1, with
/// pSD for a substrate ring.
fn ring(cell: &mut CellBuilder, width: f64, height: f64, inner: f64, substrate: bool) {
    let outer = inner + RING_WIDTH;
    let sides = [
        Rect::new(-outer, -outer, width + outer, -inner),
        Rect::new(-outer, height + inner, width + outer, height + outer),
        Rect::new(-outer, -outer, -inner, height + outer),
        Rect::new(width + inner, -outer, width + outer, height + outer),
    ];
    for side in sides {
        cell.rect(ACTIV, side);
        cell.rect(METAL1, side);
        if substrate {
            cell.rect(PSD, Rect::new(side.x1 - 0.10, side.y1 - 0.10, side.x2 + 0.10, side.y2 + 0.10));
        }
    }

    let middle = inner + RING_WIDTH / 2.0;
    let along = |from: f64, to: f64| {
        let count = ((to - from - CONTACT) / CONTACT_PITCH).floor() as usize + 1;
        let span = (count - 1) as f64 * CONTACT_PITCH;
        let start = ((from + to) / 2.0 - span / 2.0) / 0.005;
        let start = start.round() * 0.005;
        (0..count).map(move |i| start + i as f64 * CONTACT_PITCH)
    };
    for x in along(-outer + 0.12, width + outer - 0.12) {
        cell.rect(CONT, Rect::centred(x, -middle, CONTACT, CONTACT));
        cell.rect(CONT, Rect::centred(x, height + middle, CONTACT, CONTACT));
    }
    for y in along(-inner + 0.20, height + inner - 0.20) {
        cell.rect(CONT, Rect::centred(-middle, y, CONTACT, CONTACT));
        cell.rect(CONT, Rect::centred(width + middle, y, CONTACT, CONTACT));
    }
}

pub fn via1(cell: &mut CellBuilder, x: f64, y: f64) {
    cell.rect(VIA1, Rect::centred(x, y, VIA, VIA));
}

pub fn via2(cell: &mut CellBuilder, x: f64, y: f64) {
    cell.rect(VIA2, Rect::centred(x, y, VIA, VIA));
    cell.rect(METAL3, Rect::centred(x, y, 0.29, 0.29));
}
