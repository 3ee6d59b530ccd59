// ============================================================================
// layout_checks.rs  Centroid and guard-ring checks on small arrays
// ============================================================================

use std::path::PathBuf;

use gds21::{GdsDateTimes, GdsLibrary};
use horim::check;
use horim::design::ArrayTargets;
use horim::layout::*;
use horim::placement::{place, Group};

const PITCH: f64 = 2.0;

// ---------------------------------------------------------------------------
// Test arrays
// ---------------------------------------------------------------------------

/// A 5 x 5 array (3 x 3 core: b0, one b1 pair, one always-on pair) of 1.6 um
/// units in n-well, with an optional substrate ring. `shift` moves single
/// units: (row, column, dx, dy) in um.
struct TestArray {
    targets: ArrayTargets,
    shift: Vec<(usize, usize, f64, f64)>,
    /// Sites whose unit is drawn as a dummy.
    dummied: Vec<(usize, usize)>,
    /// Units drawn as n-well alone, 0.4 um short of the pitch in y, and a
    /// ring strip drawn across the array in the gap above the middle row.
    bare: bool,
    crossing: bool,
    /// x of the contacts on the lower side of the ring, in place of the pitch.
    lower_contacts: Option<Vec<f64>>,
    ring: bool,
    /// Draw the ring as two U-shaped polygons instead of four rectangles,
    /// or only the upper one.
    polygons: bool,
    upper_only: bool,
    gap: Option<Rect>,
    skip_contacts: Option<(f64, f64)>,
    contact_pitch: f64,
}

impl TestArray {
    fn clean() -> TestArray {
        TestArray {
            targets: small(),
            shift: vec![],
            dummied: vec![],
            bare: false,
            crossing: false,
            lower_contacts: None,
            ring: true,
            polygons: false,
            upper_only: false,
            gap: None,
            skip_contacts: None,
            contact_pitch: 0.4,
        }
    }

    fn full() -> TestArray {
        TestArray { targets: full(), ..TestArray::clean() }
    }

    fn write(&self, name: &str) -> PathBuf {
        let dates = GdsDateTimes::default();
        let placement = place(&self.targets).unwrap();
        let mut library = GdsLibrary::new("test");
        let mut unit = CellBuilder::new("unit", &dates);
        if self.bare {
            unit.rect(NWELL, Rect::new(0.0, 0.0, PITCH, PITCH - 0.4));
        } else {
            unit.rect(NWELL, Rect::new(0.0, 0.0, PITCH, PITCH));
            unit.rect(ACTIV, Rect::new(0.3, 0.3, 1.7, 1.7));
            unit.rect(PSD, Rect::new(0.2, 0.2, 1.8, 1.8));
            unit.rect(METAL1, Rect::new(0.3, 0.3, 1.7, 1.7));
        }
        library.structs.push(unit.cell);
        // a group with no unit placed gets no cell, as from the tiler
        let mut groups: Vec<Group> = (0..self.targets.bits).map(Group::Bit).collect();
        groups.extend([Group::AlwaysOn, Group::Dummy]);
        groups.retain(|g| *g == Group::Dummy || placement.sites.iter().any(|s| s.group == *g && !self.dummied.contains(&(s.row, s.col))));
        for group in groups {
            let mut cell = CellBuilder::new(&group.cell(), &dates);
            cell.reference("unit", 0.0, 0.0);
            library.structs.push(cell.cell);
        }

        let mut top = CellBuilder::new("array", &dates);
        for site in &placement.sites {
            let (mut x, mut y) = (site.col as f64 * PITCH, site.row as f64 * PITCH);
            for &(row, col, dx, dy) in &self.shift {
                if (row, col) == (site.row, site.col) {
                    x += dx;
                    y += dy;
                }
            }
            let group = if self.dummied.contains(&(site.row, site.col)) { Group::Dummy } else { site.group };
            top.reference(&group.cell(), x, y);
        }
        let side = placement.side as f64 * PITCH;
        if self.ring {
            self.draw_ring(&mut top, side);
        }
        if self.crossing {
            for layer in [ACTIV, PSD, METAL1] {
                top.rect(layer, Rect::new(-1.6, side / 2.0 + 0.65, side + 1.6, side / 2.0 + 0.95));
            }
        }
        library.structs.push(top.cell);

        let path = std::env::temp_dir().join(format!("horim_test_{}_{}.gds", std::process::id(), name));
        library.save(&path).unwrap();
        path
    }

    fn draw_ring(&self, top: &mut CellBuilder, side: f64) {
        let (inner, outer) = (1.0, 1.6);
        let sides = [
            Rect::new(-outer, -outer, side + outer, -inner),
            Rect::new(-outer, side + inner, side + outer, side + outer),
            Rect::new(-outer, -outer, -inner, side + outer),
            Rect::new(side + inner, -outer, side + outer, side + outer),
        ];
        let cut = |r: Rect| -> Vec<Rect> {
            match self.gap {
                Some(g) if g.x1 < r.x2 && g.x2 > r.x1 && g.y1 < r.y2 && g.y2 > r.y1 => {
                    if r.x2 - r.x1 > r.y2 - r.y1 {
                        vec![Rect::new(r.x1, r.y1, g.x1, r.y2), Rect::new(g.x2, r.y1, r.x2, r.y2)]
                    } else {
                        vec![Rect::new(r.x1, r.y1, r.x2, g.y1), Rect::new(r.x1, g.y2, r.x2, r.y2)]
                    }
                }
                _ => vec![r],
            }
        };
        if self.polygons {
            let (a, b, c, d) = (-outer, -inner, side + inner, side + outer);
            let lower = [(a, a), (d, a), (d, side / 2.0), (c, side / 2.0), (c, b), (b, b), (b, side / 2.0), (a, side / 2.0)];
            let upper = [(a, side / 2.0), (b, side / 2.0), (b, c), (c, c), (c, side / 2.0), (d, side / 2.0), (d, d), (a, d)];
            for layer in [ACTIV, PSD, METAL1] {
                if !self.upper_only {
                    top.polygon(layer, &lower);
                }
                top.polygon(layer, &upper);
            }
        } else {
            for piece in sides.iter().flat_map(|s| cut(*s)) {
                top.rect(ACTIV, piece);
                top.rect(PSD, piece);
                top.rect(METAL1, piece);
            }
        }
        let middle = (inner + outer) / 2.0;
        let mut t = -outer + 0.2;
        while t < side + outer - 0.2 {
            for (x, y) in [(t, -middle), (t, side + middle), (-middle, t), (side + middle, t)] {
                let lower = y < 0.0 && x > -middle && x < side + middle;
                let skipped = self.skip_contacts.map_or(false, |(from, to)| lower && x > from && x < to) || (lower && self.lower_contacts.is_some());
                if !skipped {
                    top.rect(CONT, Rect::centred(x, y, 0.16, 0.16));
                }
            }
            t += self.contact_pitch;
        }
        for (x, y) in [(-middle, -middle), (side + middle, -middle), (-middle, side + middle), (side + middle, side + middle)] {
            top.rect(CONT, Rect::centred(x, y, 0.16, 0.16));
        }
        for &x in self.lower_contacts.iter().flatten() {
            top.rect(CONT, Rect::centred(x, -middle, 0.16, 0.16));
        }
    }
}

fn garbled(name: &str, bytes: &[u8]) -> PathBuf {
    let path = std::env::temp_dir().join(format!("horim_test_{}_{}.gds", std::process::id(), name));
    std::fs::write(&path, bytes).unwrap();
    path
}

fn error(result: Result<String, horim::Error>) -> String {
    match result {
        Ok(report) => panic!("expected a failure, got:\n{}", report),
        Err(e) => e.to_string(),
    }
}

fn small() -> ArrayTargets {
    ArrayTargets { bits: 2, always_on: 2, core: 3, ring: 1 }
}

fn full() -> ArrayTargets {
    ArrayTargets { bits: 6, always_on: 8, core: 9, ring: 1 }
}

// Sites of the test array: b0 at (2, 2); b1, always-on and dummies at the pairs.
fn site_of(group: Group) -> (usize, usize) {
    let placement = place(&small()).unwrap();
    let site = placement.sites.iter().find(|s| s.group == group).unwrap();
    (site.row, site.col)
}

// ---------------------------------------------------------------------------
// Centroid
// ---------------------------------------------------------------------------

#[test]
fn centroid_passes_on_a_clean_array() {
    let report = check::centroid(&TestArray::clean().write("centroid_clean"), &small()).unwrap();
    assert!(report.contains("centroid check passed"), "{}", report);
}

#[test]
fn centroid_just_past_the_limit_fails() {
    // one of the two b1 units moved 0.22 um: the centroid moves 0.11 um
    let (row, col) = site_of(Group::Bit(1));
    let path = TestArray { shift: vec![(row, col, 0.22, 0.0)], ..TestArray::clean() }.write("centroid_011");
    let message = error(check::centroid(&path, &small()));
    assert!(message.contains("group b1 lies 0.110 um"), "{}", message);
}

#[test]
fn centroid_just_inside_the_limit_passes() {
    let (row, col) = site_of(Group::Bit(1));
    let path = TestArray { shift: vec![(row, col, 0.0, 0.18)], ..TestArray::clean() }.write("centroid_009");
    let report = check::centroid(&path, &small()).unwrap();
    assert!(report.contains("worst group b1 at 0.0900 um"), "{}", report);
}

#[test]
fn centroid_reports_the_worse_group_in_either_order() {
    let b1 = site_of(Group::Bit(1));
    let on = site_of(Group::AlwaysOn);
    let first = TestArray { shift: vec![(b1.0, b1.1, 0.40, 0.0), (on.0, on.1, 0.30, 0.0)], ..TestArray::clean() };
    let message = error(check::centroid(&first.write("centroid_b1_worse"), &small()));
    assert!(message.contains("group b1 lies 0.200 um"), "{}", message);
    let second = TestArray { shift: vec![(b1.0, b1.1, 0.30, 0.0), (on.0, on.1, 0.40, 0.0)], ..TestArray::clean() };
    let message = error(check::centroid(&second.write("centroid_on_worse"), &small()));
    assert!(message.contains("group on lies 0.200 um"), "{}", message);
}

#[test]
fn centroid_fails_with_the_lsb_one_site_off() {
    let path = TestArray { shift: vec![(2, 2, PITCH, 0.0)], ..TestArray::clean() }.write("centroid_lsb");
    let message = error(check::centroid(&path, &small()));
    assert!(message.contains("group b0 lies 2.000 um"), "{}", message);
}

#[test]
fn centroid_fails_on_missing_empty_and_garbled_files() {
    let missing = std::env::temp_dir().join("horim_test_no_such_file.gds");
    assert!(error(check::centroid(&missing, &small())).contains("no such file"));
    assert!(error(check::centroid(&garbled("empty", b""), &small())).contains("not a readable GDS"));
    assert!(error(check::centroid(&garbled("text", b"this is not a GDS stream\n"), &small())).contains("not a readable GDS"));
    let mut bytes = std::fs::read(TestArray::clean().write("truncate")).unwrap();
    bytes.truncate(bytes.len() / 2);
    assert!(error(check::centroid(&garbled("truncated", &bytes), &small())).contains("not a readable GDS"));
}

#[test]
fn centroid_fails_without_units() {
    let dates = GdsDateTimes::default();
    let mut library = GdsLibrary::new("test");
    let mut top = CellBuilder::new("array", &dates);
    top.rect(METAL1, Rect::new(0.0, 0.0, 1.0, 1.0));
    library.structs.push(top.cell);
    let path = std::env::temp_dir().join(format!("horim_test_{}_nounits.gds", std::process::id()));
    library.save(&path).unwrap();
    assert!(error(check::centroid(&path, &small())).contains("no DAC unit cell"));
}

fn sites(targets: &ArrayTargets, group: Group) -> Vec<(usize, usize)> {
    place(targets).unwrap().sites.iter().filter(|s| s.group == group).map(|s| (s.row, s.col)).collect()
}

#[test]
fn centroid_passes_on_the_full_array_and_names_the_msb_on_a_tie() {
    let report = check::centroid(&TestArray::full().write("centroid_full"), &full()).unwrap();
    assert!(report.contains("worst group b5 at 0.0000 um"), "{}", report);
}

#[test]
fn centroid_fails_with_a_pair_short_in_one_group() {
    // one point-symmetric pair of b4 drawn as dummies keeps every centroid
    // on the centre, and only the count gives it away
    let (row, col) = sites(&full(), Group::Bit(4))[0];
    let side = place(&full()).unwrap().side;
    let array = TestArray { dummied: vec![(row, col), (side - 1 - row, side - 1 - col)], ..TestArray::full() };
    let message = error(check::centroid(&array.write("centroid_b4_short"), &full()));
    assert!(message.contains("group b4 has 14 units, the design has 16"), "{}", message);
}

#[test]
fn centroid_fails_with_the_msb_absent() {
    let array = TestArray { dummied: sites(&full(), Group::Bit(5)), ..TestArray::full() };
    let message = error(check::centroid(&array.write("centroid_no_b5"), &full()));
    assert!(message.contains("group b5 is missing"), "{}", message);
}

#[test]
fn centroid_fails_with_the_always_on_group_absent() {
    let array = TestArray { dummied: sites(&full(), Group::AlwaysOn), ..TestArray::full() };
    let message = error(check::centroid(&array.write("centroid_no_on"), &full()));
    assert!(message.contains("group on is missing"), "{}", message);
}

#[test]
fn centroid_fails_on_a_group_the_design_does_not_have() {
    let message = error(check::centroid(&TestArray::full().write("centroid_extra"), &ArrayTargets { bits: 5, ..full() }));
    assert!(message.contains("group b5 is not in the design"), "{}", message);
}

#[test]
fn centroid_ties_go_to_the_same_group_in_either_order() {
    let at = |group, offset_um| check::GroupCentroid { group, units: 2, offset_um };
    let first = [at(Group::AlwaysOn, 0.05), at(Group::Bit(1), 0.05), at(Group::Dummy, 0.05)];
    assert_eq!(check::worst(&first).unwrap().group, Group::Bit(1));
    let second = [at(Group::Dummy, 0.05), at(Group::Bit(1), 0.05), at(Group::AlwaysOn, 0.05)];
    assert_eq!(check::worst(&second).unwrap().group, Group::Bit(1));
    let unequal = [at(Group::Bit(1), 0.05), at(Group::Dummy, 0.0500011)];
    assert_eq!(check::worst(&unequal).unwrap().group, Group::Dummy);
}

// ---------------------------------------------------------------------------
// Guard ring
// ---------------------------------------------------------------------------

#[test]
fn guard_ring_passes_on_a_closed_ring() {
    let report = check::guard_ring(&TestArray::clean().write("ring_clean")).unwrap();
    assert!(report.contains("guard ring check passed"), "{}", report);
}

#[test]
fn guard_ring_with_one_gap_fails_and_names_it() {
    let gap = Rect::new(-1.7, 4.0, -0.9, 4.3);
    let path = TestArray { gap: Some(gap), ..TestArray::clean() }.write("ring_gap");
    let message = error(check::guard_ring(&path));
    assert!(message.contains("the ring is open, gap near"), "{}", message);
    let numbers: Vec<f64> = message
        .split(|c: char| !(c.is_ascii_digit() || c == '.' || c == '-'))
        .filter_map(|s| s.parse().ok())
        .collect();
    let (x, y) = (numbers[numbers.len() - 2], numbers[numbers.len() - 1]);
    assert!((-1.7..=-0.9).contains(&x) && (4.0..=4.3).contains(&y), "{}", message);
}

#[test]
fn guard_ring_with_a_narrow_gap_fails() {
    let gap = Rect::new(5.0, 11.0 - 0.1, 5.01, 11.7);
    let path = TestArray { gap: Some(gap), ..TestArray::clean() }.write("ring_narrow_gap");
    assert!(error(check::guard_ring(&path)).contains("the ring is open"));
}

#[test]
fn guard_ring_of_polygons_passes_and_half_a_ring_fails() {
    let report = check::guard_ring(&TestArray { polygons: true, ..TestArray::clean() }.write("ring_polygons")).unwrap();
    assert!(report.contains("guard ring check passed"), "{}", report);
    let half = TestArray { polygons: true, upper_only: true, ..TestArray::clean() };
    assert!(error(check::guard_ring(&half.write("ring_half"))).contains("the ring is open"));
}

#[test]
fn guard_ring_missing_fails() {
    let path = TestArray { ring: false, ..TestArray::clean() }.write("ring_missing");
    assert!(error(check::guard_ring(&path)).contains("no Activ, pSD and Metal1 substrate ring"));
}

#[test]
fn guard_ring_without_contacts_on_a_stretch_fails() {
    // contacts at 1.8 um and 6.2 um remain on either side of the stretch
    let path = TestArray { skip_contacts: Some((2.0, 6.0)), ..TestArray::clean() }.write("ring_no_contacts");
    let message = error(check::guard_ring(&path));
    assert!(message.contains("contacts 4.400 um apart along the ring, centred at (4.000, -1.300) um"), "{}", message);
}

#[test]
fn guard_ring_contacts_just_past_the_limit_fail() {
    let path = TestArray { contact_pitch: 2.01, ..TestArray::clean() }.write("ring_pitch_201");
    let message = error(check::guard_ring(&path));
    assert!(message.contains("contacts 2.010 um apart"), "{}", message);
}

#[test]
fn guard_ring_contacts_just_inside_the_limit_pass() {
    let path = TestArray { contact_pitch: 1.99, ..TestArray::clean() }.write("ring_pitch_199");
    let report = check::guard_ring(&path).unwrap();
    assert!(report.contains("largest gap 1.990 um"), "{}", report);
}

#[test]
fn guard_ring_reports_the_larger_of_two_gaps_in_either_order() {
    // lower side contacts 1 um apart, but for one gap of 2.3 um and one of 2.1 um
    let first = vec![-0.3, 0.7, 3.0, 4.0, 5.0, 7.1, 8.1, 9.1, 10.1];
    let path = TestArray { lower_contacts: Some(first), ..TestArray::clean() }.write("ring_gaps_23_21");
    let message = error(check::guard_ring(&path));
    assert!(message.contains("contacts 2.300 um apart along the ring, centred at (1.850, -1.300) um"), "{}", message);
    let second = vec![-0.3, 0.7, 2.8, 3.8, 5.0, 7.3, 8.3, 9.3, 10.3];
    let path = TestArray { lower_contacts: Some(second), ..TestArray::clean() }.write("ring_gaps_21_23");
    let message = error(check::guard_ring(&path));
    assert!(message.contains("contacts 2.300 um apart along the ring, centred at (6.150, -1.300) um"), "{}", message);
}

#[test]
fn guard_ring_that_crosses_the_array_fails() {
    let path = TestArray { bare: true, crossing: true, ..TestArray::clean() }.write("ring_crossing");
    let message = error(check::guard_ring(&path));
    assert!(message.contains("the ring crosses the array"), "{}", message);
    let path = TestArray { bare: true, ..TestArray::clean() }.write("ring_bare");
    assert!(check::guard_ring(&path).is_ok());
}

#[test]
fn guard_ring_fails_on_missing_and_garbled_files() {
    let missing = std::env::temp_dir().join("horim_test_no_such_ring.gds");
    assert!(error(check::guard_ring(&missing)).contains("no such file"));
    assert!(error(check::guard_ring(&garbled("ring_text", b"garbage"))).contains("not a readable GDS"));
    assert!(error(check::guard_ring(&garbled("ring_empty", b""))).contains("not a readable GDS"));
    let bytes = std::fs::read(TestArray::clean().write("ring_whole")).unwrap();
    assert!(error(check::guard_ring(&garbled("ring_truncated", &bytes[..bytes.len() / 2]))).contains("not a readable GDS"));
}

/// The stream without its UNITS record (record type 3).
fn without_units(bytes: &[u8]) -> Vec<u8> {
    let mut kept = Vec::new();
    let mut position = 0;
    let mut dropped = false;
    while position + 4 <= bytes.len() {
        let length = u16::from_be_bytes([bytes[position], bytes[position + 1]]) as usize;
        if length < 4 {
            break;
        }
        if bytes[position + 2] == 3 {
            dropped = true;
        } else {
            kept.extend_from_slice(&bytes[position..position + length]);
        }
        position += length;
    }
    assert!(dropped, "no UNITS record found");
    kept
}

#[test]
fn checks_fail_on_a_gds_without_units() {
    let bytes = std::fs::read(TestArray::clean().write("units_whole")).unwrap();
    let path = garbled("no_units", &without_units(&bytes));
    assert!(error(check::guard_ring(&path)).contains("not a readable GDS"));
    assert!(error(check::centroid(&path, &small())).contains("not a readable GDS"));
}
