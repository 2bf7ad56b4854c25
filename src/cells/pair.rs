// Common-centroid input pair

use crate::cells::group::{group, Section};
use crate::cells::ring::Tap;
use crate::cells::row::{buses_of, EndTie, RowDevice, RowSpec, Slot};
use crate::cells::Built;
use crate::pdk::Device;

pub const PORTS: [&str; 6] = ["INN", "INP", "F1", "F2", "TAIL", "VSS"];

/// The pair M11 (gate INN, drain F1) and M12 (gate INP, drain F2) in two rows, ABBA over
/// BAAB, with one dummy at each end of each row, inside an n-well ring on TAIL and a
/// p-tap ring on VSS. The n-well is the pair's own and sits on the common source.
pub fn pair(m11: &Device, m12: &Device) -> Result<Built, String> {
    if m11 != m12 {
        return Err(format!("pair: M11 {m11:?} and M12 {m12:?} must be the same size"));
    }
    if !m11.kind.is_pmos() {
        return Err(format!("pair: the input pair is a pfet, not {}", m11.kind));
    }
    if m11.fingers % 2 != 0 {
        return Err(format!("pair: {} fingers per side cannot fill two rows evenly", m11.fingers));
    }
    let per_row = (m11.fingers / 2) as usize;
    if per_row % 2 != 0 {
        return Err(format!("pair: {per_row} fingers per side in a row, an even number is needed"));
    }

    // Rows: drains alternate A, B, A from the left on top and B, A, B below
    let devices = vec![RowDevice::new("M11", "F1", "INN", "TAIL"), RowDevice::new("M12", "F2", "INP", "TAIL")];
    let buses = buses_of(&devices, "TAIL");
    let plan = |first: usize| -> Vec<Slot> {
        let mut plan = Vec::new();
        for k in 0..=per_row {
            if k > 0 {
                plan.push(Slot::Source);
            }
            plan.push(Slot::Drain((first + k) % 2));
        }
        plan
    };
    let row = |name: &str, first: usize| {
        RowSpec::planned(name, *m11, devices.clone(), &plan(first), "TAIL", "TAIL", &buses, EndTie::Rail)
    };
    let section = Section {
        bands: vec![vec![row("pair_row_top", 0)?, row("pair_row_bottom", 1)?]],
        tap: Tap::N,
        net: "TAIL".to_string(),
        guard: Some("VSS".to_string()),
    };
    group("pair", "pair: common-centroid pfet_01v8_lvt input pair with dummies", &PORTS, &[section])
}
