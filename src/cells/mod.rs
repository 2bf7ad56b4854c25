// Layout primitives and the cells built from them

pub mod acbc;
pub mod mim;
pub mod mirror;
pub mod pair;
pub mod ring;
pub mod row;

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

/// Name of the cell holding one licon with one mcon above it.
pub const LICON_MCON: &str = "torab_licon_mcon";
/// Name of the cell holding one via1.
pub const VIA1: &str = "torab_via1";

/// Adds the contact and via cells that every primitive places.
pub fn add_via_cells(lib: &mut Library) {
    let mut stack = Cell::new(LICON_MCON);
    stack.add(Layer::Licon, Rect::centred(0, 0, rule::LICON_1, rule::LICON_1));
    stack.add(Layer::Mcon, Rect::centred(0, 0, rule::CT_1, rule::CT_1));
    lib.add(stack);

    let mut via = Cell::new(VIA1);
    via.add(Layer::Via1, Rect::centred(0, 0, rule::VIA_1A, rule::VIA_1A));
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

/// Places a vertical column of licon and mcon pairs centred on a span of y.
pub fn contact_column(cell: &mut Cell, x: i64, y0: i64, y1: i64, margin: i64) -> i64 {
    let count = contact_count(y1 - y0, margin);
    assert!(count > 0, "{}: no room for a contact between {y0} and {y1}", cell.name);
    let span = (count - 1) * CONTACT_PITCH;
    let first = snap((y0 + y1 - span) / 2);
    cell.place(Instance::array(LICON_MCON, Transform::shift(x, first), 1, count, 0, CONTACT_PITCH));
    count
}

/// Places a horizontal row of licon and mcon pairs centred on a span of x.
pub fn contact_row(cell: &mut Cell, y: i64, x0: i64, x1: i64, margin: i64) -> i64 {
    let count = contact_count(x1 - x0, margin);
    assert!(count > 0, "{}: no room for a contact between {x0} and {x1}", cell.name);
    let span = (count - 1) * CONTACT_PITCH;
    let first = snap((x0 + x1 - span) / 2);
    cell.place(Instance::array(LICON_MCON, Transform::shift(first, y), count, 1, CONTACT_PITCH, 0));
    count
}

/// Places one via1; the met1 and met2 around it are drawn by the caller.
pub fn via1(cell: &mut Cell, x: i64, y: i64) {
    cell.place(Instance::single(VIA1, Transform::shift(x, y)));
}

/// Height of every met2 bus and pin.
pub const BUS_HEIGHT: i64 = 400;
/// Length of a pin stub beyond the outermost ring.
pub const PIN_LENGTH: i64 = 800;

/// Draws a met2 source bus across a ring, tied to both of its sides, out to a pin at x = edge.
pub fn source_bus(cell: &mut Cell, ring: &ring::RingSpec, y: i64, net: &str, pin_start: i64, edge: i64) {
    let outer = ring.outer();
    let half = BUS_HEIGHT / 2;
    cell.add(Layer::Met2, Rect::new(outer.x0, y - half, pin_start, y + half));
    via1(cell, outer.x0 + ring.width / 2, y);
    via1(cell, ring.inner.x1 + ring.width / 2, y);
    bus_pin(cell, net, y, pin_start, edge);
}

/// Runs a met2 bus from x0 to a pin stub that ends at x = edge.
pub fn bus_out(cell: &mut Cell, net: &str, y: i64, x0: i64, pin_start: i64, edge: i64) {
    let half = BUS_HEIGHT / 2;
    cell.add(Layer::Met2, Rect::new(x0, y - half, pin_start, y + half));
    bus_pin(cell, net, y, pin_start, edge);
}

fn bus_pin(cell: &mut Cell, net: &str, y: i64, pin_start: i64, edge: i64) {
    let half = BUS_HEIGHT / 2;
    let pin = Rect::new(pin_start, y - half, edge, y + half);
    cell.add(Layer::Met2, pin);
    cell.pin(net, Layer::Met2, pin);
}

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
