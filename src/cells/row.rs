// Finger rows with dummies

use crate::cells::{contact_column, via1, LICON_MCON};
use crate::geometry::{Cell, Instance, Library, Rect, Transform};
use crate::pdk::{rule, Device, Layer};
use crate::views::spice::{Circuit, Junctions};

/// Width of a diffusion strip between two gates.
pub const STRIP: i64 = 500;
/// Width of every vertical met1 stub, a via1 with its enclosure on both sides.
pub const STUB: i64 = rule::VIA_1A + 2 * rule::VIA_5A;
/// Half width of an li1 pad or column over a contact.
const LI_HALF: i64 = rule::LICON_1 / 2 + rule::LI_5;
/// Height and pitch of the met2 buses above a row.
pub const BUS: i64 = 400;
pub const BUS_PITCH: i64 = 800;
/// Gap from the top of the diffusion to the first bus.
pub const BUS_GAP: i64 = 900;
/// Centre of the source bus below the row, in the row's own coordinates.
pub const SOURCE_BUS_Y: i64 = -1000;

// Gate head, above the diffusion. The poly contact sits 250 nm clear of the diffusion,
// which keeps licon.14 with margin, and npc is drawn 100 nm around it.
const HEAD_CONTACT_Y: i64 = 250 + rule::LICON_1 / 2;
const HEAD_TOP: i64 = 500;
const NPC_MARGIN: i64 = 100;

// Check the fixed dimensions against the rules they must keep
const _: () = assert!(STRIP >= rule::POLY_8);
const _: () = assert!(HEAD_CONTACT_Y - rule::LICON_1 / 2 >= rule::LICON_14);

/// One row of fingers on shared diffusion. Every active finger belongs to a device, and
/// the fingers pair up so that each inner diffusion strip is either a drain of one device
/// or the common source.
#[derive(Clone, Debug)]
pub struct RowSpec {
    pub name: String,
    pub device: Device,
    /// Device index of each active finger, left to right
    pub pattern: Vec<usize>,
    /// Dummy fingers at each end
    pub dummies: usize,
    /// Bus index of each device's gate and drain
    pub gate_bus: Vec<usize>,
    pub drain_bus: Vec<usize>,
    /// Net of each bus, and of the sources, wells and dummies
    pub bus_nets: Vec<String>,
    pub source_net: String,
    /// Instance name prefix of each device
    pub device_names: Vec<String>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Strip {
    Source,
    Drain(usize),
}

/// The diffusion strips of a row of equal fingers. Strip t lies left of finger t, and strip
/// `fingers` closes the row on the right.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Strips {
    pub fingers: usize,
    pub width: i64,
    pub pitch: i64,
}

/// One diffusion strip as the layout draws it, and the number of fingers that share it.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct DiffusionStrip {
    pub rect: Rect,
    pub fingers: i64,
}

impl DiffusionStrip {
    /// Area that one of its fingers takes, in square nanometres.
    pub fn area_share(&self) -> i64 {
        self.rect.area() / self.fingers
    }

    /// Perimeter that one of its fingers takes, in nanometres. The whole outline counts, gate
    /// edges included, because that is how Magic extracts pd and ps.
    pub fn perimeter_share(&self) -> i64 {
        self.rect.perimeter() / self.fingers
    }
}

impl Strips {
    /// A device's own fingers as one row at its finger pitch.
    pub fn of(device: &Device) -> Strips {
        Strips { fingers: device.fingers as usize, width: device.finger_width(), pitch: device.l + STRIP }
    }

    /// Strip t: the end strips belong to one finger, every inner strip to two.
    pub fn strip(&self, t: usize) -> DiffusionStrip {
        assert!(t <= self.fingers, "strip {t} of a row of {} fingers", self.fingers);
        let x = t as i64 * self.pitch;
        let fingers = if t == 0 || t == self.fingers { 1 } else { 2 };
        DiffusionStrip { rect: Rect::new(x, 0, x + STRIP, self.width), fingers }
    }

    /// Drain and source junctions of finger f, whose drain is the strip on its left or on its right.
    pub fn junctions(&self, f: usize, drain_on_left: bool) -> Junctions {
        let (left, right) = (self.strip(f), self.strip(f + 1));
        let (drain, source) = if drain_on_left { (left, right) } else { (right, left) };
        Junctions {
            drain_area: drain.area_share(),
            source_area: source.area_share(),
            drain_perimeter: drain.perimeter_share(),
            source_perimeter: source.perimeter_share(),
        }
    }
}

impl RowSpec {
    pub fn finger_count(&self) -> usize {
        self.pattern.len() + 2 * self.dummies
    }

    pub fn pitch(&self) -> i64 {
        self.device.l + STRIP
    }

    pub fn finger_width(&self) -> i64 {
        self.device.finger_width()
    }

    pub fn strips(&self) -> Strips {
        Strips { fingers: self.finger_count(), width: self.finger_width(), pitch: self.pitch() }
    }

    /// Length of the diffusion.
    pub fn length(&self) -> i64 {
        self.finger_count() as i64 * self.pitch() + STRIP
    }

    /// Centre line of bus k, in the row's own coordinates.
    pub fn bus_y(&self, k: usize) -> i64 {
        self.finger_width() + BUS_GAP + BUS / 2 + k as i64 * BUS_PITCH
    }

    pub fn top(&self) -> i64 {
        self.bus_y(self.bus_nets.len() - 1) + BUS / 2
    }

    /// Checks that the fingers pair up on shared strips.
    pub fn check(&self) -> Result<(), String> {
        let n = self.pattern.len();
        if n == 0 || n % 2 != 0 {
            return Err(format!("{}: {n} active fingers, an even number is needed", self.name));
        }
        for j in (1..n - 1).step_by(2) {
            if self.pattern[j] != self.pattern[j + 1] {
                return Err(format!("{}: fingers {j} and {} share a drain but not a device", self.name, j + 1));
            }
        }
        if self.dummies == 0 {
            return Err(format!("{}: a row needs dummy fingers at both ends", self.name));
        }
        Ok(())
    }

    /// Role of diffusion strip t, counted from the left over the whole row.
    pub fn strip(&self, t: usize) -> Strip {
        let n = self.pattern.len();
        let d = self.dummies;
        if t < d || t > n + d {
            return Strip::Source;
        }
        let s = t - d;
        if s % 2 == 1 {
            Strip::Source
        } else if s == n {
            Strip::Drain(self.pattern[n - 1])
        } else {
            Strip::Drain(self.pattern[s])
        }
    }

    /// Device of finger f, or None for a dummy.
    pub fn finger(&self, f: usize) -> Option<usize> {
        let d = self.dummies;
        if f < d || f >= d + self.pattern.len() {
            None
        } else {
            Some(self.pattern[f - d])
        }
    }
}

/// Adds the finger and end-strip cells of a row.
fn add_unit_cells(lib: &mut Library, spec: &RowSpec) -> (String, String) {
    let w = spec.finger_width();
    let l = spec.device.l;
    let p = spec.pitch();
    let mid = STRIP / 2;
    let first = spec.strips().strip(0).rect;
    let next = spec.strips().strip(1).rect;

    // Strip alone: diffusion with its contact column
    let strip_name = format!("{}_strip", spec.name);
    let mut strip = Cell::new(&strip_name);
    strip.add(Layer::Diff, first);
    draw_strip_contacts(&mut strip, mid, w);
    lib.add(strip);

    // Finger: a strip and the gate to its right, with the gate contact above the diffusion
    let finger_name = format!("{}_finger", spec.name);
    let mut finger = Cell::new(&finger_name);
    finger.add(Layer::Diff, Rect::new(first.x0, first.y0, next.x0, first.y1));
    draw_strip_contacts(&mut finger, mid, w);
    let gate_x = STRIP + l / 2;
    let head = l.max(rule::LICON_1 + 2 * rule::LICON_8);
    finger.add(Layer::Poly, Rect::new(STRIP, -rule::POLY_7, p, w));
    finger.add(Layer::Poly, Rect::new(gate_x - head / 2, w, gate_x - head / 2 + head, w + HEAD_TOP));
    let npc = head.max(rule::LICON_1 + 2 * NPC_MARGIN);
    let npc_y0 = w + HEAD_CONTACT_Y - rule::LICON_1 / 2 - NPC_MARGIN;
    let npc_y1 = w + HEAD_CONTACT_Y + rule::LICON_1 / 2 + NPC_MARGIN;
    finger.add(Layer::Npc, Rect::new(gate_x - npc / 2, npc_y0, gate_x - npc / 2 + npc, npc_y1));
    finger.place(Instance::single(LICON_MCON, Transform::shift(gate_x, w + HEAD_CONTACT_Y)));
    finger.add(Layer::Li, Rect::centred(gate_x, w + HEAD_CONTACT_Y, 2 * LI_HALF, 2 * LI_HALF));
    finger.add(Layer::Met1, Rect::centred(gate_x, w + HEAD_CONTACT_Y, STUB, STUB));
    lib.add(finger);

    (finger_name, strip_name)
}

fn draw_strip_contacts(cell: &mut Cell, x: i64, w: i64) {
    contact_column(cell, x, 0, w, rule::LICON_5C.max(rule::LI_5));
    cell.add(Layer::Li, Rect::new(x - LI_HALF, 85, x + LI_HALF, w - 85));
    cell.add(Layer::Met1, Rect::new(x - STUB / 2, 105, x + STUB / 2, w - 105));
}

/// Draws the row with its stubs, buses and implants, and adds its fingers to the schematic.
pub fn row_cell(lib: &mut Library, spec: &RowSpec, circuit: &mut Circuit, counters: &mut Vec<usize>) -> String {
    spec.check().expect("row pattern");
    let (finger_name, strip_name) = add_unit_cells(lib, spec);
    let w = spec.finger_width();
    let p = spec.pitch();
    let fingers = spec.finger_count();
    let strips = spec.strips();
    let mut cell = Cell::new(&spec.name);

    // Place the fingers as one array and the last strip beside it
    cell.place(Instance::array(&finger_name, Transform::shift(0, 0), fingers as i64, 1, p, 0));
    cell.place(Instance::single(&strip_name, Transform::shift(strips.strip(fingers).rect.x0, 0)));

    // Cover the row with implant, threshold adjust and well
    let diff = Rect::new(0, 0, spec.length(), w);
    if spec.device.kind.is_pmos() {
        cell.add(Layer::Psdm, diff.grow(rule::NSDM_PSDM_5A));
    } else {
        cell.add(Layer::Nsdm, diff.grow(rule::NSDM_PSDM_5A));
    }
    cell.add(Layer::Lvtn, diff.grow(rule::LVTN_9));

    // Draw the buses over the length of the row
    for k in 0..spec.bus_nets.len() {
        cell.add(Layer::Met2, Rect::new(0, spec.bus_y(k) - BUS / 2, spec.length(), spec.bus_y(k) + BUS / 2));
    }

    // Run each strip to its bus
    let land = rule::VIA_1A / 2 + rule::VIA_5A;
    for t in 0..=fingers {
        let (x, _) = strips.strip(t).rect.centre();
        match spec.strip(t) {
            Strip::Source => {
                cell.add(Layer::Met1, Rect::new(x - STUB / 2, SOURCE_BUS_Y - land, x + STUB / 2, 200));
                via1(&mut cell, x, SOURCE_BUS_Y);
            }
            Strip::Drain(device) => {
                let y = spec.bus_y(spec.drain_bus[device]);
                cell.add(Layer::Met1, Rect::new(x - STUB / 2, w - 200, x + STUB / 2, y + land));
                via1(&mut cell, x, y);
            }
        }
    }

    // Run each gate to its bus, and tie each dummy gate to the outer strip beside it
    for f in 0..fingers {
        let x = f as i64 * p + STRIP + spec.device.l / 2;
        let head_y = w + HEAD_CONTACT_Y;
        match spec.finger(f) {
            Some(device) => {
                let y = spec.bus_y(spec.gate_bus[device]);
                cell.add(Layer::Met1, Rect::new(x - STUB / 2, head_y, x + STUB / 2, y + land));
                via1(&mut cell, x, y);
            }
            None => {
                let outward = if f < spec.dummies { f } else { f + 1 };
                let strip_x = outward as i64 * p + STRIP / 2;
                cell.add(Layer::Li, Rect::new(strip_x - LI_HALF, w - 200, strip_x + LI_HALF, head_y + LI_HALF));
                let (left, right) = (strip_x.min(x), strip_x.max(x));
                cell.add(Layer::Li, Rect::new(left - LI_HALF, head_y - LI_HALF, right + LI_HALF, head_y + LI_HALF));
            }
        }
    }

    // List the fingers; a dummy whose strips are both the source net is shorted and left out
    let source = spec.source_net.as_str();
    for f in 0..fingers {
        let (left, right) = (spec.strip(f), spec.strip(f + 1));
        let drain = match (left, right) {
            (Strip::Drain(device), _) | (_, Strip::Drain(device)) => Some(device),
            _ => None,
        };
        let junctions = strips.junctions(f, matches!(left, Strip::Drain(_)));
        match (spec.finger(f), drain) {
            (Some(device), Some(drain_device)) => {
                assert_eq!(device, drain_device, "finger {f} drains into another device");
                counters[device] += 1;
                let name = format!("{}_{}", spec.device_names[device], counters[device]);
                let drain_net = &spec.bus_nets[spec.drain_bus[device]];
                let gate_net = &spec.bus_nets[spec.gate_bus[device]];
                circuit.finger(&name, &spec.device, [drain_net, gate_net, source, source], junctions);
            }
            (None, Some(drain_device)) => {
                let index = counters.len() - 1;
                counters[index] += 1;
                let name = format!("DUMMY_{}", counters[index]);
                let drain_net = &spec.bus_nets[spec.drain_bus[drain_device]];
                circuit.finger(&name, &spec.device, [drain_net, source, source, source], junctions);
            }
            (None, None) => {}
            (Some(_), None) => panic!("finger {f} has no drain"),
        }
    }

    let name = spec.name.clone();
    lib.add(cell);
    name
}
