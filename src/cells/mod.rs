// Layout primitives and the cells built from them

pub mod acbc;
pub mod bias;
pub mod group;
pub mod mim;
pub mod mirror;
pub mod pair;
pub mod placement;
pub mod ring;
pub mod row;
pub mod signal;

use crate::geometry::{Cell, Instance, Library, Rect, Transform};
use crate::pdk::{rule, Layer};
use crate::views::spice::Circuit;

/// Pitch of the contacts in every contact column and ring.
pub const CONTACT_PITCH: i64 = 500;

/// A finished sign-off cell: its layout hierarchy and its schematic.
#[derive(Debug)]
pub struct Built {
    pub lib: Library,
    pub top: String,
    pub circuit: Circuit,
}

// Cells that every drawing shares have short names, because a GDS file repeats the name in
// every reference and the amplifier's file must stay within its byte budget.

/// Name of the cell holding one licon with one mcon above it.
pub const LICON_MCON: &str = "ct";
/// Name of the cell holding one via1.
pub const VIA1: &str = "v1";
/// Name of the cell holding one via2.
pub const VIA2: &str = "v2";

/// Adds the contact and via cells that every primitive places.
pub fn add_via_cells(lib: &mut Library) {
    let mut stack = Cell::new(LICON_MCON);
    stack.add(Layer::Licon, Rect::centred(0, 0, rule::LICON_1, rule::LICON_1));
    stack.add(Layer::Mcon, Rect::centred(0, 0, rule::CT_1, rule::CT_1));
    lib.add(stack);

    let mut via = Cell::new(VIA1);
    via.add(Layer::Via1, Rect::centred(0, 0, rule::VIA_1A, rule::VIA_1A));
    lib.add(via);

    let mut via = Cell::new(VIA2);
    via.add(Layer::Via2, Rect::centred(0, 0, rule::VIA2_1A, rule::VIA2_1A));
    lib.add(via);
}

/// Number of contacts that fit along a length, keeping a margin at each end.
pub fn contact_count(length: i64, margin: i64) -> i64 {
    let usable = length - 2 * margin - rule::LICON_1;
    if usable < 0 {
        0
    } else {
        usable / CONTACT_PITCH + 1
    }
}

/// Places a vertical column of licon and mcon pairs centred on a span of y, and returns the
/// centres of its first and last contact.
pub fn contact_column(cell: &mut Cell, x: i64, y0: i64, y1: i64, margin: i64) -> (i64, i64) {
    let count = contact_count(y1 - y0, margin);
    assert!(count > 0, "{}: no room for a contact between {y0} and {y1}", cell.name);
    let span = (count - 1) * CONTACT_PITCH;
    let first = snap((y0 + y1 - span) / 2);
    cell.place(Instance::array(LICON_MCON, Transform::shift(x, first), 1, count, 0, CONTACT_PITCH));
    (first, first + span)
}

/// Length of a pin stub beyond the outermost ring.
pub const PIN_LENGTH: i64 = 800;

/// Rounds down to the manufacturing grid.
pub fn snap(value: i64) -> i64 {
    value.div_euclid(crate::pdk::GRID) * crate::pdk::GRID
}

/// Shifts a top cell so that its bounding box starts at the origin.
pub fn move_to_origin(lib: &mut Library, top: &str) {
    let bbox = lib.bbox(top);
    let (dx, dy) = (-bbox.x0, -bbox.y0);
    let cell = lib.cells.get_mut(top).expect("top cell");
    for (_, rect) in cell.shapes.iter_mut().chain(cell.wires.iter_mut()) {
        *rect = Transform::shift(dx, dy).apply(rect);
    }
    for probe in cell.probes.iter_mut() {
        probe.x += dx;
        probe.y += dy;
    }
    for pin in cell.pins.iter_mut() {
        pin.rect = Transform::shift(dx, dy).apply(&pin.rect);
    }
    for instance in cell.instances.iter_mut() {
        instance.at.dx += dx;
        instance.at.dy += dy;
    }
}
