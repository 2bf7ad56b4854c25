// Unit MIM arrays

use crate::cells::{move_to_origin, Built};
use crate::geometry::{Cell, Instance, Library, Rect, Transform};
use crate::pdk::{rule, Layer, MimCap};
use crate::views::spice::Circuit;

pub const PORTS: [&str; 2] = ["TOP", "BOT"];

/// Gap between neighbouring capm units.
pub const UNIT_SPACE: i64 = rule::CAPM_2A;
/// Margin of the met3 bottom plate around the units, which also holds the BOT pin.
const PLATE_MARGIN: i64 = 1000;
/// Pitch of the via3 grid on each unit, and its clearance from the capm edge.
const VIA3_PITCH: i64 = 1000;
const VIA3_MARGIN: i64 = 500;
/// Name of the cell holding one via3.
const VIA3: &str = "v3";

// Check the fixed dimensions against the rules they must keep
const _: () = assert!(VIA3_PITCH - rule::VIA3_1 >= rule::VIA3_2);
const _: () = assert!(VIA3_MARGIN >= rule::CAPM_4);
const _: () = assert!(PLATE_MARGIN >= rule::CAPM_3);

/// Columns of an array of `units`: the smallest square that holds them.
pub fn columns(units: i64) -> i64 {
    (1..=units).find(|c| c * c >= units).unwrap_or(1)
}

/// A capacitor of equal cap_mim_m3_1 units on one met3 bottom plate, each unit's capm top
/// plate tied by a grid of via3 to one met4 plate over the whole array.
pub fn mim_array(name: &str, cap: &MimCap, about: &str) -> Result<Built, String> {
    if cap.units < 1 {
        return Err(format!("{name}: a MIM array needs at least one unit"));
    }
    let mut lib = Library::new();
    let mut circuit = Circuit::new(name, about, &PORTS);
    let (w, l) = (cap.unit_w, cap.unit_l);

    // Via3 and the unit: capm with its via3 grid
    let mut via = Cell::new(VIA3);
    via.add(Layer::Via3, Rect::centred(0, 0, rule::VIA3_1, rule::VIA3_1));
    lib.add(via);
    let unit_name = format!("{name}_unit");
    let mut unit = Cell::new(&unit_name);
    unit.add(Layer::Capm, Rect::new(0, 0, w, l));
    let span = |side: i64| {
        let count = (side - 2 * VIA3_MARGIN - rule::VIA3_1) / VIA3_PITCH + 1;
        let first = crate::cells::snap((side - (count - 1) * VIA3_PITCH) / 2);
        (count.max(1), first)
    };
    let ((cols, x0), (rows, y0)) = (span(w), span(l));
    unit.place(Instance::array(VIA3, Transform::shift(x0, y0), cols, rows, VIA3_PITCH, VIA3_PITCH));
    lib.add(unit);

    // Units in rows, the last row holding the remainder
    let per_row = columns(cap.units);
    let full_rows = cap.units / per_row;
    let rest = cap.units % per_row;
    let (pitch_x, pitch_y) = (w + UNIT_SPACE, l + UNIT_SPACE);
    let mut top = Cell::new(name);
    top.place(Instance::array(&unit_name, Transform::shift(0, 0), per_row, full_rows, pitch_x, pitch_y));
    if rest > 0 {
        top.place(Instance::array(&unit_name, Transform::shift(0, full_rows * pitch_y), rest, 1, pitch_x, 0));
    }
    let all_rows = full_rows + i64::from(rest > 0);
    let units = Rect::new(0, 0, per_row * pitch_x - UNIT_SPACE, all_rows * pitch_y - UNIT_SPACE);

    // Plates: met4 over the units joins the tops, met3 below is the common bottom
    let plate = units.grow(PLATE_MARGIN);
    top.add(Layer::Met3, plate);
    top.add(Layer::Met4, units);
    top.pin("TOP", Layer::Met4, units);
    top.pin("BOT", Layer::Met3, Rect::new(plate.x0, plate.y0, units.x0, plate.y1));

    for k in 1..=cap.units {
        circuit.mim_unit(&format!("C{k}"), cap, "TOP", "BOT");
    }
    lib.add(top);
    move_to_origin(&mut lib, name);
    Ok(Built { lib, top: name.to_string(), circuit })
}
