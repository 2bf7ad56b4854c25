// Guard rings

use crate::cells::group::{group, Section};
use crate::cells::row::{buses_of, EndTie, RowDevice, RowSpec, Slot};
use crate::cells::{Built, LICON_MCON};
use crate::geometry::{Cell, Instance, Library, Rect, Transform};
use crate::pdk::{rule, Device, DeviceKind, Layer};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Tap {
    /// p+ tap on the substrate
    P,
    /// n+ tap inside an n-well that covers the ring and everything within it
    N,
}

/// Margin between the devices and buses of a ring and its inner edge.
pub const RING_MARGIN: i64 = 700;
/// Width of every guard ring, and the side of its tile.
pub const RING_WIDTH: i64 = 500;

/// Names of the ring tiles that every ring of the library shares.
pub const PTAP_TILE: &str = "ptap";
pub const NTAP_TILE: &str = "ntap";

#[derive(Clone, Debug)]
pub struct RingSpec {
    pub tap: Tap,
    pub inner: Rect,
    pub width: i64,
    pub net: String,
}

impl RingSpec {
    /// A ring around an area with a margin, its inner box rounded up to whole tiles.
    pub fn around(tap: Tap, area: Rect, margin: i64, net: &str) -> RingSpec {
        let inner = area.grow(margin);
        let whole = |length: i64| (length + RING_WIDTH - 1) / RING_WIDTH * RING_WIDTH;
        let inner = Rect::new(inner.x0, inner.y0, inner.x0 + whole(inner.width()), inner.y0 + whole(inner.height()));
        RingSpec { tap, inner, width: RING_WIDTH, net: net.to_string() }
    }

    pub fn outer(&self) -> Rect {
        self.inner.grow(self.width)
    }

    /// Outer edge of the ring's n-well, or of its implant for a p-tap ring.
    pub fn extent(&self) -> Rect {
        match self.tap {
            Tap::N => self.outer().grow(rule::DIFFTAP_10),
            Tap::P => self.outer().grow(rule::NSDM_PSDM_5A),
        }
    }

    /// The four sides: bottom and top run the full outer length, left and right fit between.
    pub fn sides(&self) -> [Rect; 4] {
        let (i, o) = (self.inner, self.outer());
        [
            Rect::new(o.x0, o.y0, o.x1, i.y0),
            Rect::new(o.x0, i.y1, o.x1, o.y1),
            Rect::new(o.x0, i.y0, i.x0, i.y1),
            Rect::new(i.x1, i.y0, o.x1, i.y1),
        ]
    }
}

/// Adds the two ring tiles: one square of tap, li1 and met1 with its contact and implant.
pub fn add_tiles(lib: &mut Library) {
    for (name, implant) in [(PTAP_TILE, Layer::Psdm), (NTAP_TILE, Layer::Nsdm)] {
        let mut tile = Cell::new(name);
        let square = Rect::centred(0, 0, RING_WIDTH, RING_WIDTH);
        tile.add(Layer::Tap, square);
        tile.add(Layer::Li, square);
        tile.add(Layer::Met1, square);
        tile.add(implant, square.grow(rule::NSDM_PSDM_5A));
        tile.place(Instance::single(LICON_MCON, Transform::default()));
        lib.add(tile);
    }
}

/// Draws a closed ring into a cell, raised by dy: four arrays of its tile, and the n-well of
/// an n-tap ring.
pub fn draw_ring(cell: &mut Cell, spec: &RingSpec, dy: i64) {
    assert_eq!(spec.width, RING_WIDTH, "{}: a ring is one tile wide", cell.name);
    let tile = match spec.tap {
        Tap::P => PTAP_TILE,
        Tap::N => NTAP_TILE,
    };
    // Place the bottom and top sides as one array, and the left and right sides as another
    let half = RING_WIDTH / 2;
    let [bottom, top, left, right] = spec.sides();
    let cols = bottom.width() / RING_WIDTH;
    let at = Transform::shift(bottom.x0 + half, bottom.y0 + half + dy);
    cell.place(Instance::array(tile, at, cols, 2, RING_WIDTH, top.y0 - bottom.y0));
    let rows = left.height() / RING_WIDTH;
    let at = Transform::shift(left.x0 + half, left.y0 + half + dy);
    cell.place(Instance::array(tile, at, 2, rows, right.x0 - left.x0, RING_WIDTH));
    if spec.tap == Tap::N {
        cell.add(Layer::Nwell, Transform::shift(0, dy).apply(&spec.extent()));
    }
}

/// A guard ring as a sign-off cell of its own, around the device row it guards: two
/// fingers of one transistor with a dummy at each end, its source and body on the ring's net.
fn guarded_row(name: &str, tap: Tap, net: &str, device: Device, about: &str) -> Built {
    let devices = vec![RowDevice::new("M1", "D", "G", net)];
    let plan = [Slot::Drain(0), Slot::Source, Slot::Drain(0)];
    let buses = buses_of(&devices, net);
    let row = RowSpec::planned(&format!("{name}_row"), device, devices, &plan, net, net, &buses, EndTie::Rail)
        .expect("guarded row");
    let section = Section::of_rows(vec![row], tap, net);
    group(name, about, &["G", "D", net], &[section]).expect("guarded row cell")
}

/// The p-tap guard ring on VSS around an nfet_01v8_lvt row.
pub fn ptap_ring() -> Built {
    let device = Device::new(DeviceKind::Nfet01v8Lvt, 4.0, 1.0, 2).expect("nfet size");
    guarded_row("ptap_ring", Tap::P, "VSS", device, "ptap_ring: p-tap guard ring on VSS around an nfet_01v8_lvt row")
}

/// The n-well guard ring on VDD around a pfet_01v8_lvt row.
pub fn nwell_ring() -> Built {
    let device = Device::new(DeviceKind::Pfet01v8Lvt, 4.0, 1.0, 2).expect("pfet size");
    guarded_row("nwell_ring", Tap::N, "VDD", device, "nwell_ring: n-well guard ring on VDD around a pfet_01v8_lvt row")
}
