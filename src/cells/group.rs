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
/// Gap between the metal of two bands of rows in one ring.
pub const BAND_GAP: i64 = 1400;
/// Width and pitch of the met3 risers that join a net's wires on the right of the rings.
const RISER_WIDTH: i64 = 400;
const RISER_PITCH: i64 = 800;
/// Gap between a p-tap guard ring and the n-well ring inside it.
const GUARD_GAP: i64 = 600;
/// Gap between the outermost ring and the first riser or pin.
const EXIT_GAP: i64 = 700;

/// Rows in a guard ring, in bands stacked bottom up. A band is one row, or two rows of one
/// type with the second mirrored below the first on a shared rail and its buses strapped to
/// the first row's on the left. The rows of different bands may differ in finger size, buses
/// and rail.
#[derive(Clone, Debug)]
pub struct Section {
    pub bands: Vec<Vec<RowSpec>>,
    pub tap: Tap,
    pub net: String,
    /// Net of a p-tap ring around an n-well ring
    pub guard: Option<String>,
}

impl Section {
    /// A ring around one band of rows.
    pub fn of_rows(rows: Vec<RowSpec>, tap: Tap, net: &str) -> Section {
        Section { bands: vec![rows], tap, net: net.to_string(), guard: None }
    }
}

/// Where a band sits inside its section, worked out before anything is drawn.
struct BandFrame {
    dy: i64,
    left: i64,
}

/// Where a section sits, worked out before anything is drawn.
struct Frame {
    dy: i64,
    bands: Vec<BandFrame>,
    ring: RingSpec,
    guard: Option<RingSpec>,
}

impl Frame {
    fn outermost(&self) -> &RingSpec {
        self.guard.as_ref().unwrap_or(&self.ring)
    }
}

/// A bus of one net that leaves its band to the right, at a height of the whole cell. The
/// first bus of each net runs on to the net's pin, the others end at its riser.
struct Exit {
    net: String,
    y: i64,
    pinned: bool,
}

fn check_section(name: &str, index: usize, section: &Section) -> Result<(), String> {
    let kind = section.bands.first().and_then(|band| band.first()).ok_or_else(|| format!("{name}: section {index} has no row"))?.device.kind;
    for band in &section.bands {
        let first = band.first().ok_or_else(|| format!("{name}: section {index} has an empty band"))?;
        if band.len() > 2 {
            return Err(format!("{name}: section {index} has a band of {} rows, at most two share a rail", band.len()));
        }
        if band.iter().any(|r| r.buses != first.buses || r.rail != first.rail) {
            return Err(format!("{name}: the rows of a band of section {index} must share their buses and rail"));
        }
        if band.iter().any(|r| r.device.kind != kind) {
            return Err(format!("{name}: the rows of section {index} must share their type, as one set of implants covers them"));
        }
        if first.device.kind.is_pmos() != (section.tap == Tap::N) {
            return Err(format!("{name}: a {} row needs the other guard ring", first.device.kind));
        }
    }
    if section.guard.is_some() && section.tap != Tap::N {
        return Err(format!("{name}: only an n-well ring takes a guard ring"));
    }
    Ok(())
}

/// Left edge of the straps of a two-row band, or 0 for one row.
fn strap_left(band: &[RowSpec]) -> i64 {
    if band.len() == 2 {
        -1000 - STRAP_PITCH * (band[0].buses.len() as i64 - 1) - STRAP_WIDTH / 2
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

    // Place the bands of each section bottom up, then the rings of every section
    let mut frames = Vec::new();
    let mut next_bottom = 0;
    for section in sections {
        let mut bands = Vec::new();
        let mut area: Option<Rect> = None;
        let mut band_bottom = 0;
        for band in &section.bands {
            let first = &band[0];
            let left = strap_left(band);
            let bottom = band.get(1).map_or(first.bottom(), |second| mirror_y - second.top());
            let right = band.iter().map(RowSpec::length).max().expect("a row");
            let dy = band_bottom - bottom;
            let extent = Rect::new(left, bottom + dy, right, first.top() + dy);
            band_bottom = extent.y1 + BAND_GAP;
            area = Some(area.map_or(extent, |a| a.union(&extent)));
            bands.push(BandFrame { dy, left });
        }
        let area = area.expect("a band");
        let ring = RingSpec::around(section.tap, area, RING_MARGIN, &section.net);
        let guard = section.guard.as_ref().map(|net| RingSpec::around(Tap::P, ring.extent(), GUARD_GAP, net));
        let mut frame = Frame { dy: 0, bands, ring, guard };
        frame.dy = next_bottom - frame.outermost().extent().y0;
        next_bottom = frame.outermost().extent().y1 + frame.dy + SECTION_GAP;
        frames.push(frame);
    }

    // List the buses that leave each band, and the nets that need a riser
    let mut exits: Vec<Exit> = Vec::new();
    for (section, frame) in sections.iter().zip(&frames) {
        for (band, place) in section.bands.iter().zip(&frame.bands) {
            let first = &band[0];
            let lines = std::iter::once((&first.rail, SOURCE_BUS_Y)).chain(first.buses.iter().enumerate().map(|(k, n)| (n, first.bus_y(k))));
            for (net, y) in lines {
                let pinned = !exits.iter().any(|e| &e.net == net);
                exits.push(Exit { net: net.clone(), y: y + place.dy + frame.dy, pinned });
            }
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

    // Draw each section: the rows, straps and implants of every band, and the rings
    let mut lib = Library::new();
    add_via_cells(&mut lib);
    add_tiles(&mut lib);
    let mut circuit = Circuit::new(name, about, ports);
    let mut counters = Counters::default();
    let mut cell = Cell::new(name);
    let mut leaving = exits.iter();
    for (section, frame) in sections.iter().zip(&frames) {
        let mut tied = Vec::new();
        let mut covered: Option<(Rect, Rect)> = None;
        for (band, place) in section.bands.iter().zip(&frame.bands) {
            let first = &band[0];
            let dy = place.dy + frame.dy;
            let at = Transform::shift(0, dy);

            // Run the first row's rail and buses out to their riser or pin, the second row's to the straps
            let mut spans = Vec::new();
            for (k, exit) in leaving.by_ref().take(1 + first.buses.len()).enumerate() {
                let to = if exit.pinned { edge } else { riser_x(&exit.net) + RISER_WIDTH / 2 };
                let from = if k == 0 && first.rail == section.net { frame.ring.outer().x0 } else { place.left };
                spans.push(Some((from, to)));
            }
            draw_row(&mut lib, &mut cell, first, at, &spans, &mut circuit, &mut counters);
            if let Some(second) = band.get(1) {
                let mirrored = Transform::mirrored(0, mirror_y).then(&at);
                let mut spans = vec![None];
                spans.extend(second.buses.iter().map(|_| Some((place.left, second.length()))));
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

            // Gather the band's diffusion and poly under the section's implants
            let mut band_diffusion = Rect::new(0, 0, first.length(), first.finger_width());
            let mut band_poly = first.poly();
            if let Some(second) = band.get(1) {
                let mirror = Transform::mirrored(0, mirror_y);
                band_diffusion = band_diffusion.union(&mirror.apply(&Rect::new(0, 0, second.length(), second.finger_width())));
                band_poly = band_poly.union(&mirror.apply(&second.poly()));
            }
            let (band_diffusion, band_poly) = (at.apply(&band_diffusion), at.apply(&band_poly));
            covered = Some(covered.map_or((band_diffusion, band_poly), |(d, p): (Rect, Rect)| (d.union(&band_diffusion), p.union(&band_poly))));

            if first.rail == section.net {
                tied.push(SOURCE_BUS_Y + dy);
            }
        }

        // Cover the diffusion of every band with one set of implants, which also spans the
        // buses between the bands, where no diffusion lies
        let (diffusion, poly) = covered.expect("a band");
        for (layer, rect) in implants(section.bands[0][0].device.kind, diffusion, poly) {
            cell.add(layer, rect);
        }

        // Draw the rings, and tie each rail on the ring's net to the ring's left side; the rail
        // crosses the right side on its way to its pin or riser
        draw_ring(&mut cell, &frame.ring, frame.dy);
        if let Some(guard) = &frame.guard {
            draw_ring(&mut cell, guard, frame.dy);
        }
        for y in tied {
            cell.place(Instance::single(VIA1, Transform::shift(frame.ring.outer().x0 + RING_WIDTH / 2, y)));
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
