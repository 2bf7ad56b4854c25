// Common-centroid input pair

use crate::cells::ring::{ring_cell, RingSpec, Tap, RING_MARGIN, RING_WIDTH};
use crate::cells::row::{row_cell, RowSpec, BUS, SOURCE_BUS_Y};
use crate::cells::{add_via_cells, bus_out, move_to_origin, source_bus, via1, Built, PIN_LENGTH};
use crate::geometry::{Cell, Instance, Library, Rect, Transform};
use crate::pdk::{Device, Layer};
use crate::views::spice::Circuit;

pub const PORTS: [&str; 6] = ["INN", "INP", "F1", "F2", "TAIL", "VSS"];

// Bus order above each row
const BUS_NETS: [&str; 4] = ["INN", "INP", "F1", "F2"];
const STRAP_WIDTH: i64 = 400;
const STRAP_PITCH: i64 = 800;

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

    let mut lib = Library::new();
    add_via_cells(&mut lib);
    let mut circuit = Circuit::new("pair", "pair: common-centroid pfet_01v8_lvt input pair with dummies", &PORTS);
    let mut counters = vec![0usize; 3];

    // Rows: ABBA on top, BAAB mirrored below, sharing the source bus between them
    let abba = [0usize, 1, 1, 0];
    let make = |name: &str, offset: usize| RowSpec {
        name: name.to_string(),
        device: *m11,
        pattern: (0..2 * per_row).map(|j| abba[(j + offset) % 4]).collect(),
        dummies: 1,
        gate_bus: vec![0, 1],
        drain_bus: vec![2, 3],
        bus_nets: BUS_NETS.iter().map(|s| s.to_string()).collect(),
        source_net: "TAIL".to_string(),
        device_names: vec!["M11".to_string(), "M12".to_string()],
    };
    let top_spec = make("pair_row_top", 0);
    let bottom_spec = make("pair_row_bottom", 2);
    let top_row = row_cell(&mut lib, &top_spec, &mut circuit, &mut counters);
    let bottom_row = row_cell(&mut lib, &bottom_spec, &mut circuit, &mut counters);

    let mut cell = Cell::new("pair");
    let mirror_y = 2 * SOURCE_BUS_Y;
    cell.place(Instance::single(&top_row, Transform::shift(0, 0)));
    cell.place(Instance::single(&bottom_row, Transform::mirrored(0, mirror_y)));
    let length = top_spec.length();

    // Join each bus of the top row to its twin below with a met1 strap on the left
    let land = BUS / 2;
    let buses = BUS_NETS.len();
    let mut left = 0;
    for k in 0..buses {
        let x = -1000 - STRAP_PITCH * k as i64;
        let y_top = top_spec.bus_y(k);
        let y_bottom = mirror_y - y_top;
        cell.add(Layer::Met1, Rect::new(x - STRAP_WIDTH / 2, y_bottom - land, x + STRAP_WIDTH / 2, y_top + land));
        cell.add(Layer::Met2, Rect::new(x - STRAP_WIDTH / 2, y_top - land, 0, y_top + land));
        cell.add(Layer::Met2, Rect::new(x - STRAP_WIDTH / 2, y_bottom - land, 0, y_bottom + land));
        via1(&mut cell, x, y_top);
        via1(&mut cell, x, y_bottom);
        left = x - STRAP_WIDTH / 2;
    }

    // Rings: the n-well ring on TAIL inside the p-tap ring on VSS
    let top = top_spec.top();
    let bottom = mirror_y - top;
    let inner = Rect::new(left, bottom, length, top).grow(RING_MARGIN);
    let well = RingSpec { tap: Tap::N, inner, width: RING_WIDTH, net: "TAIL".to_string() };
    let guard_inner = well.extent().grow(600);
    let guard = RingSpec { tap: Tap::P, inner: guard_inner, width: RING_WIDTH, net: "VSS".to_string() };
    lib.add(ring_cell("pair_nwell_ring", &well, false));
    lib.add(ring_cell("pair_ptap_ring", &guard, false));
    cell.place(Instance::single("pair_nwell_ring", Transform::default()));
    cell.place(Instance::single("pair_ptap_ring", Transform::default()));

    // Bring the source bus and the top row's buses out to pins on the right edge
    let pin_start = guard.outer().x1 + 200;
    let edge = pin_start + PIN_LENGTH;
    source_bus(&mut cell, &well, SOURCE_BUS_Y, "TAIL", pin_start, edge);
    for (k, net) in BUS_NETS.iter().enumerate() {
        bus_out(&mut cell, net, top_spec.bus_y(k), length, pin_start, edge);
    }
    for side in guard.sides() {
        cell.pin("VSS", Layer::Met1, side);
    }

    lib.add(cell);
    move_to_origin(&mut lib, "pair");
    Ok(Built { lib, top: "pair".to_string(), circuit })
}
