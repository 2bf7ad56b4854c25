// Group cells of rows in guard rings

use crate::cells::ring::{add_tiles, draw_ring, RingSpec, Tap, RING_MARGIN, RING_WIDTH};
use crate::cells::row::{draw_row, implants, Counters, RowSpec, BUS, SOURCE_BUS_Y};
use crate::cells::{add_via_cells, move_to_origin, Built, PIN_LENGTH, VIA1, VIA2};
use crate::geometry::{Cell, Instance, Library, Rect, Transform};
use crate::pdk::Layer;
use crate::views::spice::Circuit;

/// Width and pitch of the met1 straps that join the buses of two rows.
const STRAP_WIDTH: i64 = 400;
const STRAP_PITCH: i64 = 800;
/// Gap between the outer edges of two stacked sections.
pub const SECTION_GAP: i64 = 1400;
/// Width and pitch of the met3 risers that join a net's wires on the right of the rings.
const RISER_WIDTH: i64 = 400;
const RISER_PITCH: i64 = 800;
/// Gap between a p-tap guard ring and the n-well ring inside it.
const GUARD_GAP: i64 = 600;
/// Gap between the outermost ring and the first riser or pin.
const EXIT_GAP: i64 = 700;

/// One or two rows in a guard ring. A second row is mirrored below the first, shares its
/// rail and has its buses strapped to the first row's on the left.
#[derive(Clone, Debug)]
pub struct Section {
    pub rows: Vec<RowSpec>,
    pub tap: Tap,
    pub net: String,
    /// Net of a p-tap ring around an n-well ring
    pub guard: Option<String>,
}

/// Where a section sits, worked out before anything is drawn.
struct Frame {
    dy: i64,
    left: i64,
    ring: RingSpec,
    guard: Option<RingSpec>,
}

impl Frame {
    fn outermost(&self) -> &RingSpec {
        self.guard.as_ref().unwrap_or(&self.ring)
    }
}

/// A bus of one net that leaves its section to the right, at a height of the whole cell. The
/// first bus of each net runs on to the net's pin, the others end at its riser.
struct Exit {
    net: String,
    y: i64,
    pinned: bool,
}

fn check_section(name: &str, index: usize, section: &Section) -> Result<(), String> {
    let first = section.rows.first().ok_or_else(|| format!("{name}: section {index} has no row"))?;
    if section.rows.len() > 2 {
        return Err(format!("{name}: section {index} has {} rows, at most two fit a ring", section.rows.len()));
    }
    if section.rows.iter().any(|r| r.buses != first.buses || r.rail != first.rail || r.device.kind != first.device.kind) {
        return Err(format!("{name}: the rows of section {index} must share their type, buses and rail"));
    }
    if first.device.kind.is_pmos() != (section.tap == Tap::N) {
        return Err(format!("{name}: a {} row needs the other guard ring", first.device.kind));
    }
    if section.guard.is_some() && section.tap != Tap::N {
        return Err(format!("{name}: only an n-well ring takes a guard ring"));
    }
    Ok(())
}

/// Left edge of the straps of a two-row section, or 0 for one row.
fn strap_left(section: &Section) -> i64 {
    if section.rows.len() == 2 {
        -1000 - STRAP_PITCH * (section.rows[0].buses.len() as i64 - 1) - STRAP_WIDTH / 2
    } else {
        0
    }
}

/// Draws sections stacked bottom up in one cell, joins each net's buses on the right of the
/// rings with a met3 riser and gives every net one pin on the right edge.
pub fn group(name: &str, about: &str, ports: &[&str], sections: &[Section]) -> Result<Built, String> {
    for (index, section) in sections.iter().enumerate() {
        check_section(name, index, section)?;
    }
    let mirror_y = 2 * SOURCE_BUS_Y;

    // Place the rings of every section, bottom up
    let mut frames = Vec::new();
    let mut next_bottom = 0;
    for section in sections {
        let first = &section.rows[0];
        let left = strap_left(section);
        let bottom = section.rows.get(1).map_or(first.bottom(), |second| mirror_y - second.top());
        let right = section.rows.iter().map(RowSpec::length).max().expect("a row");
        let ring = RingSpec::around(section.tap, Rect::new(left, bottom, right, first.top()), RING_MARGIN, &section.net);
        let guard = section.guard.as_ref().map(|net| RingSpec::around(Tap::P, ring.extent(), GUARD_GAP, net));
        let mut frame = Frame { dy: 0, left, ring, guard };
        frame.dy = next_bottom - frame.outermost().extent().y0;
        next_bottom = frame.outermost().extent().y1 + frame.dy + SECTION_GAP;
        frames.push(frame);
    }

    // List the buses that leave each section, and the nets that need a riser
    let mut exits: Vec<Exit> = Vec::new();
    for (section, frame) in sections.iter().zip(&frames) {
        let first = &section.rows[0];
        let lines = std::iter::once((&first.rail, SOURCE_BUS_Y)).chain(first.buses.iter().enumerate().map(|(k, n)| (n, first.bus_y(k))));
        for (net, y) in lines {
            let pinned = !exits.iter().any(|e| &e.net == net);
            exits.push(Exit { net: net.clone(), y: y + frame.dy, pinned });
        }
    }
    let mut shared: Vec<String> = Vec::new();
    for exit in &exits {
        if exits.iter().filter(|e| e.net == exit.net).count() > 1 && !shared.contains(&exit.net) {
            shared.push(exit.net.clone());
        }
    }
    let outer_right = frames.iter().map(|f| f.outermost().outer().x1).max().expect("a section");
    let riser_x = |net: &str| {
        let index = shared.iter().position(|n| n == net).expect("shared net") as i64;
        outer_right + EXIT_GAP + RISER_WIDTH / 2 + RISER_PITCH * index
    };
    let pin_start = outer_right + EXIT_GAP + RISER_PITCH * shared.len() as i64;
    let edge = pin_start + PIN_LENGTH;

    // Draw each section: rows, straps, implants and rings
    let mut lib = Library::new();
    add_via_cells(&mut lib);
    add_tiles(&mut lib);
    let mut circuit = Circuit::new(name, about, ports);
    let mut counters = Counters::default();
    let mut cell = Cell::new(name);
    let mut leaving = exits.iter();
    for (section, frame) in sections.iter().zip(&frames) {
        let first = &section.rows[0];
        let dy = frame.dy;
        let at = Transform::shift(0, dy);

        // Run the first row's rail and buses out to their riser or pin, the second row's to the straps
        let mut spans = Vec::new();
        for (k, exit) in leaving.by_ref().take(1 + first.buses.len()).enumerate() {
            let to = if exit.pinned { edge } else { riser_x(&exit.net) + RISER_WIDTH / 2 };
            let from = if k == 0 && first.rail == section.net { frame.ring.outer().x0 } else { frame.left };
            spans.push(Some((from, to)));
        }
        draw_row(&mut lib, &mut cell, first, at, &spans, &mut circuit, &mut counters);
        if let Some(second) = section.rows.get(1) {
            let mirrored = Transform::mirrored(0, mirror_y).then(&at);
            let mut spans = vec![None];
            spans.extend(second.buses.iter().map(|_| Some((frame.left, second.length()))));
            draw_row(&mut lib, &mut cell, second, mirrored, &spans, &mut circuit, &mut counters);

            // Strap each bus of the top row to its twin below
            let land = BUS / 2;
            for k in 0..first.buses.len() {
                let x = -1000 - STRAP_PITCH * k as i64;
                let y_top = first.bus_y(k);
                let y_bottom = mirror_y - y_top;
                cell.wire(Layer::Met1, at.apply(&Rect::new(x - STRAP_WIDTH / 2, y_bottom - land, x + STRAP_WIDTH / 2, y_top + land)));
                cell.place(Instance::single(VIA1, Transform::shift(x, y_top + dy)));
                cell.place(Instance::single(VIA1, Transform::shift(x, y_bottom + dy)));
            }
        }

        // Cover the rows' diffusion with one set of implants
        let mut diffusion = Rect::new(0, 0, first.length(), first.finger_width());
        let mut poly = first.poly();
        if let Some(second) = section.rows.get(1) {
            let mirror = Transform::mirrored(0, mirror_y);
            diffusion = diffusion.union(&mirror.apply(&Rect::new(0, 0, second.length(), second.finger_width())));
            poly = poly.union(&mirror.apply(&second.poly()));
        }
        for (layer, rect) in implants(first.device.kind, diffusion, poly) {
            cell.add(layer, at.apply(&rect));
        }

        // Draw the rings and tie the rail to its own
        draw_ring(&mut cell, &frame.ring, dy);
        if let Some(guard) = &frame.guard {
            draw_ring(&mut cell, guard, dy);
        }
        if first.rail == section.net {
            for x in [frame.ring.outer().x0 + RING_WIDTH / 2, frame.ring.inner.x1 + RING_WIDTH / 2] {
                cell.place(Instance::single(VIA1, Transform::shift(x, SOURCE_BUS_Y + dy)));
            }
        }
    }

    // Join the buses of each shared net with a riser, and pin every net once
    let half = BUS / 2;
    let mut pins: Vec<String> = Vec::new();
    for exit in &exits {
        if shared.contains(&exit.net) {
            cell.place(Instance::single(VIA2, Transform::shift(riser_x(&exit.net), exit.y)));
        }
        if exit.pinned {
            cell.pin(&exit.net, Layer::Met2, Rect::new(pin_start, exit.y - half, edge, exit.y + half));
            pins.push(exit.net.clone());
        }
    }
    for net in &shared {
        let ys: Vec<i64> = exits.iter().filter(|e| &e.net == net).map(|e| e.y).collect();
        let (low, high) = (*ys.iter().min().expect("a bus"), *ys.iter().max().expect("a bus"));
        let x = riser_x(net);
        cell.wire(Layer::Met3, Rect::new(x - RISER_WIDTH / 2, low - half, x + RISER_WIDTH / 2, high + half));
    }

    // Pin the rings whose nets no bus carries
    for frame in &frames {
        for ring in std::iter::once(&frame.ring).chain(frame.guard.iter()) {
            if !pins.contains(&ring.net) {
                cell.pin(&ring.net, Layer::Met1, Transform::shift(0, frame.dy).apply(&ring.sides()[0]));
                pins.push(ring.net.clone());
            }
        }
    }

    // Every port gets exactly its pin
    let mut wanted: Vec<String> = ports.iter().map(|p| p.to_string()).collect();
    wanted.sort();
    pins.sort();
    if wanted != pins {
        return Err(format!("{name}: the ports {wanted:?} differ from the nets that get pins {pins:?}"));
    }

    lib.add(cell);
    move_to_origin(&mut lib, name);
    Ok(Built { lib, top: name.to_string(), circuit })
}
