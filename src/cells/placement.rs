// Placement of the amplifier's cells in the plan's floorplan, without routing

use std::collections::BTreeMap;

use crate::cells::acbc::{CAPACITORS, GROUP_CELLS};
use crate::cells::Built;
use crate::geometry::{Cell, Instance, Library, Rect, Transform};

/// Name of the placement's top cell.
pub const TOP: &str = "acbc_place";

/// Halo around every cell; two cells placed edge to edge keep twice this apart, which holds
/// the n-well spacing of different nets (nwell.2a, 1.27 um).
pub const HALO: i64 = 700;

/// One cell of the floorplan: the amplifier's instance, the cell it places, and whether it is
/// flipped left to right, which turns pins drawn on its right edge to its left.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Slot {
    pub instance: String,
    pub cell: String,
    pub flip: bool,
}

fn slot(instance: &str, cell: &str, flip: bool) -> Slot {
    Slot { instance: instance.to_string(), cell: cell.to_string(), flip }
}

/// Three columns above a bottom strip. The columns list their cells top to bottom and stand
/// on one base line; the bottom strip lists its cells left to right.
#[derive(Clone, Debug)]
pub struct Floorplan {
    pub left: Vec<Slot>,
    pub middle: Vec<Slot>,
    pub right: Vec<Slot>,
    pub bottom: Vec<Slot>,
}

impl Floorplan {
    /// The plan's floorplan. The folded first stage in the left column with its pins facing the
    /// MIM arrays; Cm, Cx and Ca in the middle, Cm and Ca flipped so that their bottom plates
    /// (OUT and va) face the output and gain cells; output and gain on the right, flipped so that
    /// their pins face Ca, with Ca and gain on the base line; the bias cells in the bottom strip.
    pub fn plan() -> Floorplan {
        Floorplan {
            left: vec![
                slot("load", "load", false),
                slot("cascodes", "cascodes", false),
                slot("pair", "pair", false),
                slot("sinks", "sinks", false),
                slot("nmirror", "nmirror", false),
            ],
            middle: vec![slot("Cm", "mim_cm", true), slot("Cx", "mim_cm", false), slot("Ca", "mim_ca", true)],
            right: vec![slot("output", "output", true), slot("gain", "gain", true)],
            bottom: vec![slot("pmirror", "pmirror", false), slot("reference", "reference", false), slot("startup", "startup", false)],
        }
    }
}

/// A cell as placed: its outline in the placement and how it is turned.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Placed {
    pub slot: Slot,
    pub at: Transform,
    pub outline: Rect,
}

/// The instances that the amplifier needs, with the cell each places.
pub fn required() -> Vec<(String, String)> {
    let mut out: Vec<(String, String)> = GROUP_CELLS.iter().map(|c| (c.to_string(), c.to_string())).collect();
    out.extend(CAPACITORS.iter().map(|(name, cell)| (name.to_string(), cell.to_string())));
    out
}

/// Places the floorplan's cells, each given by its size, and checks the result.
pub fn place(plan: &Floorplan, sizes: &BTreeMap<String, (i64, i64)>) -> Result<Vec<Placed>, String> {
    let size = |slot: &Slot| sizes.get(&slot.cell).copied().ok_or_else(|| format!("placement: no cell {} for {}", slot.cell, slot.instance));
    let put = |slot: &Slot, x: i64, y: i64, (w, h): (i64, i64)| {
        let at = if slot.flip { Transform::flipped(x + w, y) } else { Transform::shift(x, y) };
        Placed { slot: slot.clone(), at, outline: Rect::new(x, y, x + w, y + h) }
    };
    let gap = 2 * HALO;
    let mut placed = Vec::new();

    // The bottom strip, left to right
    let mut x = 0;
    let mut base = 0;
    for slot in &plan.bottom {
        let (w, h) = size(slot)?;
        placed.push(put(slot, x, 0, (w, h)));
        x += w + gap;
        base = base.max(h + gap);
    }

    // The columns, each bottom up from the base line in the reverse of its top-to-bottom list
    let mut x = 0;
    for column in [&plan.left, &plan.middle, &plan.right] {
        let mut y = base;
        let mut width = 0;
        for slot in column.iter().rev() {
            let (w, h) = size(slot)?;
            placed.push(put(slot, x, y, (w, h)));
            y += h + gap;
            width = width.max(w);
        }
        x += width + gap;
    }
    check(&placed)?;
    Ok(placed)
}

/// Every instance that the amplifier needs is placed exactly once, with its own cell, and no
/// two cells come closer than their halos.
pub fn check(placed: &[Placed]) -> Result<(), String> {
    for (instance, cell) in required() {
        let found: Vec<&Placed> = placed.iter().filter(|p| p.slot.instance == instance).collect();
        match found.as_slice() {
            [one] if one.slot.cell == cell => {}
            [one] => return Err(format!("placement: {instance} places {}, not {cell}", one.slot.cell)),
            [] => return Err(format!("placement: {instance} ({cell}) is not in the floorplan")),
            _ => return Err(format!("placement: {instance} is placed {} times", found.len())),
        }
    }
    for p in placed {
        if !required().iter().any(|(instance, _)| *instance == p.slot.instance) {
            return Err(format!("placement: {} is no instance of the amplifier", p.slot.instance));
        }
    }
    for (i, a) in placed.iter().enumerate() {
        for b in &placed[i + 1..] {
            if a.outline.grow(HALO).overlaps(&b.outline.grow(HALO)) {
                return Err(format!(
                    "placement: the halos of {} at {:?} and {} at {:?} overlap",
                    a.slot.instance, a.outline, b.slot.instance, b.outline
                ));
            }
        }
    }
    Ok(())
}

/// The placement as one library: every cell of the amplifier once, and a top cell that places
/// them in the floorplan without routing.
pub fn placement(built: &[Built], plan: &Floorplan) -> Result<(Library, Vec<Placed>), String> {
    let mut lib = Library::new();
    let mut sizes = BTreeMap::new();
    for (_, name) in required() {
        if sizes.contains_key(&name) {
            continue;
        }
        let cell = built.iter().find(|b| b.top == name).ok_or_else(|| format!("placement: the cell {name} is not built"))?;
        let bbox = cell.lib.bbox(&cell.top);
        if (bbox.x0, bbox.y0) != (0, 0) {
            return Err(format!("placement: {name} does not start at the origin"));
        }
        sizes.insert(name.clone(), (bbox.x1, bbox.y1));
        lib.merge(cell.lib.clone());
    }
    let placed = place(plan, &sizes)?;
    let mut top = Cell::new(TOP);
    for p in &placed {
        top.place(Instance::single(&p.slot.cell, p.at));
    }
    lib.add(top);
    Ok((lib, placed))
}
