// ============================================================================
// placement.rs  Common-centroid placement of the DAC array
// ============================================================================

use std::fmt;

use crate::design::ArrayTargets;
use crate::Error;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Group {
    Bit(u32),
    AlwaysOn,
    Dummy,
}

impl Group {
    /// Name used in cell names and reports.
    pub fn name(&self) -> String {
        match self {
            Group::Bit(k) => format!("b{}", k),
            Group::AlwaysOn => "on".to_string(),
            Group::Dummy => "dummy".to_string(),
        }
    }

    pub fn cell(&self) -> String {
        match self {
            Group::Dummy => "dac_dummy".to_string(),
            other => format!("dac_unit_{}", other.name()),
        }
    }

    /// Group of a cell name written by the tiler.
    pub fn from_cell(name: &str) -> Option<Group> {
        if name == "dac_dummy" {
            return Some(Group::Dummy);
        }
        match name.strip_prefix("dac_unit_")? {
            "on" => Some(Group::AlwaysOn),
            bit => bit.strip_prefix('b')?.parse().ok().map(Group::Bit),
        }
    }

    /// Net on the switch gate: a bit line, or VSS for the always-on units.
    pub fn switch_net(&self) -> Option<String> {
        match self {
            Group::Bit(k) => Some(format!("SWN{}", k)),
            Group::AlwaysOn => Some("VSS".to_string()),
            Group::Dummy => None,
        }
    }
}

impl fmt::Display for Group {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}", self.name())
    }
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Site {
    pub row: usize,
    pub col: usize,
    pub group: Group,
}

pub struct Placement {
    pub side: usize,
    pub sites: Vec<Site>,
}

impl Placement {
    pub fn group_at(&self, row: usize, col: usize) -> Group {
        self.sites[row * self.side + col].group
    }

    pub fn count(&self, group: Group) -> usize {
        self.sites.iter().filter(|s| s.group == group).count()
    }
}

// ---------------------------------------------------------------------------
// Placement
// ---------------------------------------------------------------------------

/// Places the LSB on the centre site and every other group in point-symmetric
/// pairs. Core dummies take the outermost pairs; the active pairs are dealt
/// from the centre outwards so that each group spreads over every radius.
pub fn place(targets: &ArrayTargets) -> Result<Placement, Error> {
    let core = targets.core;
    if core % 2 == 0 || core < 3 {
        return Err(format!("array: the core must have an odd side of 3 or more sites, not {}", core).into());
    }
    if targets.bits < 1 || targets.bits > 12 {
        return Err(format!("array: {} bits is out of range", targets.bits).into());
    }
    if targets.always_on % 2 != 0 {
        return Err(format!("array: {} always-on units cannot form point-symmetric pairs", targets.always_on).into());
    }
    let active = (1usize << targets.bits) - 1 + targets.always_on;
    let sites = core * core;
    if active > sites {
        return Err(format!("array: {} active units do not fit a {} x {} core", active, core, core).into());
    }

    let mut groups: Vec<(Group, usize)> = (1..targets.bits).rev().map(|k| (Group::Bit(k), 1usize << (k - 1))).collect();
    groups.push((Group::AlwaysOn, targets.always_on / 2));
    let dummy_pairs = (sites - active) / 2;

    let centre = (core / 2) as i64;
    let mut pairs: Vec<(i64, i64)> = Vec::new();
    for row in 0..core as i64 {
        for col in 0..core as i64 {
            let (dr, dc) = (row - centre, col - centre);
            if dr > 0 || (dr == 0 && dc > 0) {
                pairs.push((dr, dc));
            }
        }
    }
    pairs.sort_by(|a, b| {
        let ra = a.0 * a.0 + a.1 * a.1;
        let rb = b.0 * b.0 + b.1 * b.1;
        let angle_a = (a.0 as f64).atan2(a.1 as f64);
        let angle_b = (b.0 as f64).atan2(b.1 as f64);
        ra.cmp(&rb).then(angle_a.partial_cmp(&angle_b).unwrap())
    });

    let mut core_groups = vec![Group::Dummy; sites];
    let index = |dr: i64, dc: i64| ((dr + centre) as usize) * core + (dc + centre) as usize;
    core_groups[index(0, 0)] = Group::Bit(0);

    let mut dealt = vec![0usize; groups.len()];
    for &(dr, dc) in pairs.iter().take(pairs.len() - dummy_pairs) {
        let pick = (0..groups.len())
            .filter(|&g| dealt[g] < groups[g].1)
            .min_by(|&a, &b| {
                let score_a = (dealt[a] as f64 + 0.5) / groups[a].1 as f64;
                let score_b = (dealt[b] as f64 + 0.5) / groups[b].1 as f64;
                score_a.partial_cmp(&score_b).unwrap().then(groups[a].1.cmp(&groups[b].1))
            })
            .ok_or_else(|| Error::from("array: more active pairs than units"))?;
        dealt[pick] += 1;
        core_groups[index(dr, dc)] = groups[pick].0;
        core_groups[index(-dr, -dc)] = groups[pick].0;
    }

    let side = core + 2 * targets.ring;
    let mut placed = Vec::with_capacity(side * side);
    for row in 0..side {
        for col in 0..side {
            let inside = |v: usize| v >= targets.ring && v < targets.ring + core;
            let group = if inside(row) && inside(col) {
                core_groups[(row - targets.ring) * core + (col - targets.ring)]
            } else {
                Group::Dummy
            };
            placed.push(Site { row, col, group });
        }
    }
    Ok(Placement { side, sites: placed })
}

/// The array as a map, top row first, for reports.
pub fn map(placement: &Placement) -> String {
    let mut text = String::new();
    for row in (0..placement.side).rev() {
        let line: Vec<String> = (0..placement.side)
            .map(|col| match placement.group_at(row, col) {
                Group::Dummy => "..".to_string(),
                Group::AlwaysOn => "on".to_string(),
                Group::Bit(k) => format!("b{}", k),
            })
            .collect();
        text.push_str(&line.join(" "));
        text.push('\n');
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    fn targets() -> ArrayTargets {
        ArrayTargets { bits: 6, always_on: 8, core: 9, ring: 1 }
    }

    #[test]
    fn counts_match_the_binary_weights() {
        let placement = place(&targets()).unwrap();
        assert_eq!(placement.side, 11);
        for k in 0..6 {
            assert_eq!(placement.count(Group::Bit(k)), 1 << k, "group b{}", k);
        }
        assert_eq!(placement.count(Group::AlwaysOn), 8);
        assert_eq!(placement.count(Group::Dummy), 121 - 71);
    }

    #[test]
    fn lsb_sits_on_the_centre_and_groups_are_point_symmetric() {
        let placement = place(&targets()).unwrap();
        assert_eq!(placement.group_at(5, 5), Group::Bit(0));
        for site in &placement.sites {
            assert_eq!(site.group, placement.group_at(10 - site.row, 10 - site.col));
        }
    }

    #[test]
    fn outer_ring_is_dummy() {
        let placement = place(&targets()).unwrap();
        for site in &placement.sites {
            if site.row == 0 || site.col == 0 || site.row == 10 || site.col == 10 {
                assert_eq!(site.group, Group::Dummy);
            }
        }
    }

    #[test]
    fn impossible_arrays_fail() {
        assert!(place(&ArrayTargets { core: 8, ..targets() }).is_err());
        assert!(place(&ArrayTargets { always_on: 7, ..targets() }).is_err());
        assert!(place(&ArrayTargets { core: 7, ..targets() }).is_err());
    }

    #[test]
    fn cell_names_round_trip() {
        for group in [Group::Bit(0), Group::Bit(5), Group::AlwaysOn, Group::Dummy] {
            assert_eq!(Group::from_cell(&group.cell()), Some(group));
        }
        assert_eq!(Group::from_cell("pmos"), None);
        assert_eq!(Group::from_cell("dac_unit_bx"), None);
    }
}
