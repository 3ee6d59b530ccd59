// ============================================================================
// compose.rs  CM adjust layout from its core and the DAC array
// ============================================================================

use std::collections::{BTreeMap, HashMap};
use std::path::Path;

use gds21::{GdsElement, GdsLibrary};
use serde::Deserialize;

use crate::design::UnitGrid;
use crate::layout::*;
use crate::placement::Placement;
use crate::tile::{via1, Frame, BUSES};
use crate::Error;

// ---------------------------------------------------------------------------
// Wiring (um)
// ---------------------------------------------------------------------------

const WIRE: f64 = 0.40;
const CORE_GAP: f64 = 3.60;

// the right-hand supply pin this far inside the unit grid's right edge
const SUPPLY_INSET: f64 = 1.40;

#[derive(Clone, Debug, Deserialize)]
pub struct Pin {
    pub layer: String,
    pub rect: [f64; 4],
}

impl Pin {
    fn rect(&self, dx: f64, dy: f64) -> Rect {
        Rect::new(self.rect[0] + dx, self.rect[1] + dy, self.rect[2] + dx, self.rect[3] + dy)
    }

    fn metal(&self) -> Result<(Layer, Layer), Error> {
        match self.layer.as_str() {
            "Metal1" => Ok((METAL1_PIN, METAL1_TEXT)),
            "Metal2" => Ok((METAL2_PIN, METAL2_TEXT)),
            "Metal3" => Ok((METAL3_PIN, METAL3_TEXT)),
            other => Err(format!("core pin on {}, which the composer does not wire", other).into()),
        }
    }
}

/// The core's frame, written by cells/cm_adjust_core.py.
#[derive(Clone, Debug, Deserialize)]
pub struct CoreFrame {
    pub width: f64,
    pub height: f64,
    pub pins: BTreeMap<String, Pin>,
}

pub fn read_core_frame(path: &Path) -> Result<CoreFrame, Error> {
    let text = std::fs::read_to_string(path).map_err(|e| Error::from(format!("{}: {}", path.display(), e)))?;
    serde_json::from_str(&text).map_err(|e| Error::from(format!("{}: {}", path.display(), e)))
}

impl CoreFrame {
    fn pin(&self, name: &str) -> Result<&Pin, Error> {
        self.pins.get(name).ok_or_else(|| Error::from(format!("core: no pin {}", name)))
    }
}

// ---------------------------------------------------------------------------
// Libraries
// ---------------------------------------------------------------------------

/// Adds every cell of `other` to `library`, renaming the ones whose names are
/// taken (KLayout names PCell variants alike in every file).
fn merge(library: &mut GdsLibrary, other: &GdsLibrary, prefix: &str) -> Result<HashMap<String, String>, Error> {
    let taken: std::collections::HashSet<String> = library.structs.iter().map(|c| c.name.clone()).collect();
    let names: HashMap<String, String> = other
        .structs
        .iter()
        .filter(|c| !c.name.starts_with("$$$CONTEXT_INFO"))
        .map(|c| {
            let name = if taken.contains(&c.name) { format!("{}{}", prefix, c.name) } else { c.name.clone() };
            (c.name.clone(), name)
        })
        .collect();
    for cell in other.structs.iter().filter(|c| names.contains_key(&c.name)) {
        let mut copy = cell.clone();
        copy.name = names[&cell.name].clone();
        for element in copy.elems.iter_mut() {
            match element {
                GdsElement::GdsStructRef(r) => r.name = names.get(&r.name).cloned().ok_or_else(|| Error::from(format!("cell {} is not in its library", r.name)))?,
                GdsElement::GdsArrayRef(r) => r.name = names.get(&r.name).cloned().ok_or_else(|| Error::from(format!("cell {} is not in its library", r.name)))?,
                _ => {}
            }
        }
        library.structs.push(copy);
    }
    Ok(names)
}

// ---------------------------------------------------------------------------
// Composition
// ---------------------------------------------------------------------------

/// Origin of the core: its right-hand supply pin SUPPLY_INSET inside the
/// unit grid's right edge, so both supply pins lie over the rings, CORE_GAP
/// above the array. Fails unless TAIL then lies over the output bar and both
/// supply pins lie right of it.
pub fn origin(frame: &Frame, core: &CoreFrame) -> Result<(f64, f64), Error> {
    let (vdd, vss, tail) = (core.pin("VDD")?, core.pin("VSS")?, core.pin("TAIL")?);
    let supply_right = vdd.rect[2].max(vss.rect[2]);
    let dx = ((frame.width - SUPPLY_INSET - supply_right) / 0.005).round() * 0.005;
    let dy = ((frame.top() + CORE_GAP) / 0.005).round() * 0.005;
    let bar = frame.bar();
    let tail_x = tail.rect(dx, dy).centre().0;
    if tail_x - WIRE / 2.0 < bar.x1 || tail_x + WIRE / 2.0 > bar.x2 {
        return Err(format!("core: TAIL at x {:.3} um does not lie over the output bar ({:.3} to {:.3} um)", tail_x, bar.x1, bar.x2).into());
    }
    for (name, pin) in [("VDD", vdd), ("VSS", vss)] {
        let x = pin.rect(dx, dy).x1;
        if x < bar.x2 + 1.0 {
            return Err(format!("core: {} at x {:.3} um lies over the output bar, which ends at {:.3} um", name, x, bar.x2).into());
        }
    }
    Ok((dx, dy))
}

/// Places the core above the DAC array, with TAIL over the output bar and
/// the core's supply pins over the right end of the rings, right of the bar,
/// and wires TAIL, IBDAC (the array's VB bus) and the supplies.
pub fn cm_adjust(array_gds: &Path, core_gds: &Path, core: &CoreFrame, grid: &UnitGrid, placement: &Placement) -> Result<GdsLibrary, Error> {
    let array = load(array_gds)?;
    let core_library = load(core_gds)?;
    if (array.units.db_unit() - core_library.units.db_unit()).abs() > 1e-15 {
        return Err("array and core differ in database units".into());
    }
    let frame = Frame::new(grid, placement);
    let mut library = GdsLibrary::new("cm_adjust");
    library.units = array.units.clone();
    let dates = array.structs[0].dates.clone();
    library.dates = dates.clone();
    merge(&mut library, &array, "array_")?;
    let names = merge(&mut library, &core_library, "core_")?;
    let core_top = names.get("cm_adjust_core").ok_or_else(|| Error::from(format!("{}: no cell cm_adjust_core", core_gds.display())))?;

    let (dx, dy) = origin(&frame, core)?;
    let (vdd, vss, tail) = (core.pin("VDD")?, core.pin("VSS")?, core.pin("TAIL")?);
    let bar = frame.bar();
    let tail_rect = tail.rect(dx, dy);
    let tail_x = tail_rect.centre().0;

    let mut top = CellBuilder::new("cm_adjust", &dates);
    top.reference("dac_array", 0.0, 0.0);
    top.reference(core_top, dx, dy);

    // TAIL straight up from the bar
    top.rect(METAL2, Rect::new(tail_x - WIRE / 2.0, bar.y1, tail_x + WIRE / 2.0, tail_rect.y2));

    // supplies: straight down from the core to the rings
    let ntap = frame.ntap_top();
    let ptap = frame.ptap_top();
    for (pin, ring) in [(vdd, ntap), (vss, ptap)] {
        let rect = pin.rect(dx, dy);
        let x = rect.centre().0;
        let y = ring.centre().1;
        top.rect(METAL2, Rect::new(x - WIRE / 2.0, y - WIRE / 2.0, x + WIRE / 2.0, rect.y2));
        via1(&mut top, x, y);
    }

    // IBDAC: the VB bus up the left side, over on Metal3 to the core
    let ibdac = core.pin("IBDAC")?.rect(dx, dy);
    let bus_x = frame.bus_x("VB").ok_or("array: no VB bus")?;
    let y = ibdac.centre().1;
    top.rect(METAL3, Rect::new(bus_x - WIRE / 2.0, frame.bus_top(grid, "VB")? - 0.30, bus_x + WIRE / 2.0, y + WIRE / 2.0));
    top.rect(METAL3, Rect::new(bus_x - WIRE / 2.0, y - WIRE / 2.0, ibdac.x2, y + WIRE / 2.0));

    // ports of the top cell
    for name in ["INP", "INN", "VFF", "IBOUT", "IBDAC"] {
        let pin = core.pin(name)?;
        top.port(pin.metal()?, name, pin.rect(dx, dy));
    }
    for name in BUSES.iter().filter(|b| **b != "VB") {
        let x = frame.bus_x(name).unwrap();
        let y = frame.bus_top(grid, name)? - 0.30;
        top.port((METAL3_PIN, METAL3_TEXT), name, Rect::new(x - 0.20, y - 0.30, x + 0.20, y + 0.30));
    }
    let middle = frame.width / 2.0;
    top.port((METAL1_PIN, METAL1_TEXT), "VDD", Rect::new(middle - 0.5, ntap.y1, middle + 0.5, ntap.y2));
    top.port((METAL1_PIN, METAL1_TEXT), "VSS", Rect::new(middle - 0.5, ptap.y1, middle + 0.5, ptap.y2));

    library.structs.push(top.cell);
    Ok(library)
}

#[cfg(test)]
mod tests {
    use super::*;

    // the built array: bar from 10.33 um to 58.85 um, rings to 67.09 um
    // (VDD) and 68.89 um (VSS)
    fn frame() -> Frame {
        Frame { width: 65.89, height: 90.2, bar_y: 94.1, out_first_x: 10.63, out_last_x: 58.55, last_row_y: 82.0 }
    }

    fn core(tail_x: f64, vss_x: f64) -> CoreFrame {
        let pin = |x: f64| Pin { layer: "Metal2".into(), rect: [x - 0.2, 0.0, x + 0.2, 0.6] };
        let mut pins = BTreeMap::new();
        pins.insert("TAIL".to_string(), pin(tail_x));
        pins.insert("VSS".to_string(), pin(vss_x));
        pins.insert("VDD".to_string(), pin(50.0));
        CoreFrame { width: 51.0, height: 24.0, pins }
    }

    #[test]
    fn the_core_sits_with_its_supplies_inside_the_right_edge() {
        // VDD at 50.0 + dx = 64.29 um, so dx = 14.29 um
        let (dx, dy) = origin(&frame(), &core(25.0, 47.0)).unwrap();
        assert!((dx - 14.29).abs() < 1e-9 && (dy - (94.3 + 3.6)).abs() < 1e-9, "{} {}", dx, dy);
    }

    #[test]
    fn a_tail_just_off_the_bar_fails() {
        // the bar ends at 58.85 um; TAIL at 44.35 + 14.29 = 58.64 um fits with
        // its 0.2 um half width, 44.40 does not
        assert!(origin(&frame(), &core(44.35, 47.0)).is_ok());
        assert!(origin(&frame(), &core(44.40, 47.0)).unwrap_err().0.contains("does not lie over the output bar"));
        assert!(origin(&frame(), &core(-4.0, 47.0)).is_err());
    }

    #[test]
    fn a_supply_just_over_the_bar_fails() {
        // VSS x1 at 45.77 + 14.29 - 0.2 = 59.86 um, 1 um right of the bar's end
        assert!(origin(&frame(), &core(25.0, 45.77)).is_ok());
        assert!(origin(&frame(), &core(25.0, 45.75)).unwrap_err().0.contains("VSS at x"));
    }

    #[test]
    fn missing_pins_and_missing_or_garbled_frames_fail() {
        let mut partial = core(25.0, 47.0);
        partial.pins.remove("TAIL");
        assert!(origin(&frame(), &partial).unwrap_err().0.contains("no pin TAIL"));
        assert!(read_core_frame(Path::new("no/such/core.json")).is_err());
        let path = std::env::temp_dir().join(format!("horim_core_{}.json", std::process::id()));
        std::fs::write(&path, "{\"width\": 1, \"pins\": ").unwrap();
        assert!(read_core_frame(&path).is_err());
    }
}
