// Finger rows with dummies

use std::collections::BTreeMap;

use crate::cells::{contact_column, LICON_MCON, VIA1};
use crate::geometry::{Cell, Instance, Library, Rect, Transform};
use crate::pdk::{rule, Device, DeviceKind, Layer};
use crate::views::spice::{Circuit, Junctions};

/// Width of a diffusion strip between two gates of 0.5 um or longer.
pub const STRIP: i64 = 500;
/// Least finger pitch. Beside a shorter gate the strips widen to keep it, so that a strip's
/// jumper keeps met1 spacing from the gate contact beside it and a dummy's li1 tie clears the
/// strip on the gate's far side.
pub const MIN_PITCH: i64 = 1000;
/// Width of every vertical met1 stub, a via1 with its enclosure on both sides.
pub const STUB: i64 = rule::VIA_1A + 2 * rule::VIA_5A;
/// Half width of an li1 pad or column over a contact.
const LI_HALF: i64 = rule::LICON_1 / 2 + rule::LI_5;
/// Height and pitch of the met2 buses above a row.
pub const BUS: i64 = 400;
pub const BUS_PITCH: i64 = 800;
/// Gap from the top of the diffusion to the first bus.
pub const BUS_GAP: i64 = 900;
/// Centre of the rail bus below the row, in the row's own coordinates.
pub const SOURCE_BUS_Y: i64 = -1000;

// Gate head, above the diffusion. The poly contact sits 250 nm clear of the diffusion,
// which keeps licon.14 with margin, and npc is drawn 100 nm around it.
const HEAD_CONTACT_Y: i64 = 250 + rule::LICON_1 / 2;
const HEAD_TOP: i64 = 500;
const NPC_MARGIN: i64 = 100;

// Check the fixed dimensions against the rules they must keep
const _: () = assert!(STRIP >= rule::POLY_7);
const _: () = assert!(HEAD_CONTACT_Y - rule::LICON_1 / 2 >= rule::LICON_14);
const _: () = assert!(MIN_PITCH / 2 >= STUB + rule::MET1_2);
const _: () = assert!(MIN_PITCH / 2 >= 2 * LI_HALF + rule::LI_3);
const _: () = assert!(HEAD_NECK >= rule::POLY_4);
const _: () = assert!(HEAD_CONTACT_Y - rule::LICON_1 / 2 - HEAD_NECK >= rule::LICON_8A);

/// Height of a narrow gate's poly above the diffusion before its head widens, which keeps
/// the head clear of the strips beside the gate.
const HEAD_NECK: i64 = 100;

/// Width of the diffusion strips beside gates of length l.
pub fn strip_width(l: i64) -> i64 {
    STRIP.max(MIN_PITCH - l)
}

/// One device of a row and the nets of its drain, gate and source.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct RowDevice {
    pub name: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
}

impl RowDevice {
    pub fn new(name: &str, drain: &str, gate: &str, source: &str) -> RowDevice {
        RowDevice { name: name.to_string(), drain: drain.to_string(), gate: gate.to_string(), source: source.to_string() }
    }
}

/// One finger of a row: a working finger of a device, or a dummy whose gate is tied to the
/// strip on one side of it.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Finger {
    Device(usize),
    Dummy { tie_left: bool },
}

/// One row of equal fingers on shared diffusion. Strip t lies left of finger t; each strip
/// is on the rail below the row, on a bus above it, or on a net of its own that only its two
/// fingers share.
#[derive(Clone, Debug)]
pub struct RowSpec {
    pub name: String,
    /// Type, length and finger width; the finger count of the device is not used
    pub device: Device,
    pub devices: Vec<RowDevice>,
    pub fingers: Vec<Finger>,
    pub strips: Vec<String>,
    /// Nets of the met2 buses above the row, bottom up
    pub buses: Vec<String>,
    /// Net of the met2 bus below the row
    pub rail: String,
    pub body: String,
}

/// One diffusion strip of a row plan: a drain of a device, a source shared by the fingers on
/// both sides, or a dummy finger in place of a strip between two strips of other nets.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Slot {
    Drain(usize),
    Source,
    Gap,
}

/// Net of the outer strip and gate of an end dummy.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum EndTie {
    /// The rail, so the dummy is off
    Rail,
    /// The net of the dummy's inner strip, so the dummy is shorted whole
    Inner,
}

/// What a strip or gate is joined to.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
enum Jumper {
    Up(usize),
    Down,
    None,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
enum Gate {
    Up(usize),
    TieLeft,
    TieRight,
}

/// The diffusion strips of a row of equal fingers. Strip t lies left of finger t, and strip
/// `fingers` closes the row on the right.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Strips {
    pub fingers: usize,
    pub width: i64,
    pub pitch: i64,
    /// Width of each strip along the row
    pub strip: i64,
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
        let strip = strip_width(device.l);
        Strips { fingers: device.fingers as usize, width: device.finger_width(), pitch: device.l + strip, strip }
    }

    /// Strip t: the end strips belong to one finger, every inner strip to two.
    pub fn strip(&self, t: usize) -> DiffusionStrip {
        assert!(t <= self.fingers, "strip {t} of a row of {} fingers", self.fingers);
        let x = t as i64 * self.pitch;
        let fingers = if t == 0 || t == self.fingers { 1 } else { 2 };
        DiffusionStrip { rect: Rect::new(x, 0, x + self.strip, self.width), fingers }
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

/// Name of the finger cell of one device size, shared by every row of that size.
pub fn finger_cell_name(device: &Device) -> String {
    let kind = match device.kind {
        DeviceKind::Pfet01v8Lvt => "pl",
        DeviceKind::Nfet01v8Lvt => "nl",
        DeviceKind::Nfet03v3Nvt => "nv",
        DeviceKind::CapMimM3 => panic!("a MIM unit has no finger"),
    };
    format!("{kind}{}x{}", device.finger_width(), device.l)
}

/// Buses of a row of devices: their gate nets, then their drain nets, then their source nets,
/// each once and none on the rail.
pub fn buses_of(devices: &[RowDevice], rail: &str) -> Vec<String> {
    let gates = devices.iter().map(|d| &d.gate);
    let drains = devices.iter().map(|d| &d.drain);
    let mut buses: Vec<String> = Vec::new();
    for net in gates.chain(drains).chain(devices.iter().map(|d| &d.source)) {
        if net != rail && !buses.contains(net) {
            buses.push(net.clone());
        }
    }
    buses
}

impl RowSpec {
    /// A row from a plan of its strips. A finger is placed between every two neighbouring
    /// strips and belongs to the device whose drain is one of them; a source strip takes the
    /// source net of the devices beside it. Each end gets a dummy with an outer strip.
    #[allow(clippy::too_many_arguments)]
    pub fn planned(
        name: &str,
        device: Device,
        devices: Vec<RowDevice>,
        plan: &[Slot],
        rail: &str,
        body: &str,
        buses: &[String],
        ends: EndTie,
    ) -> Result<RowSpec, String> {
        if plan.is_empty() || plan[0] == Slot::Gap || plan[plan.len() - 1] == Slot::Gap {
            return Err(format!("{name}: a row plan must start and end with a strip"));
        }
        if let Some(Slot::Drain(d)) = plan.iter().find(|s| matches!(s, Slot::Drain(d) if *d >= devices.len())) {
            return Err(format!("{name}: the plan names device {d}, the row has {}", devices.len()));
        }

        // Fingers between neighbouring strips, and dummies in the gaps
        let mut fingers = Vec::new();
        let mut slots = Vec::new();
        for (index, slot) in plan.iter().enumerate() {
            if *slot == Slot::Gap {
                if plan[index - 1] == Slot::Gap {
                    return Err(format!("{name}: two gaps side by side"));
                }
                fingers.push(None);
                continue;
            }
            if index > 0 && plan[index - 1] != Slot::Gap {
                let owner = match (plan[index - 1], *slot) {
                    (Slot::Drain(a), Slot::Drain(b)) => {
                        return Err(format!("{name}: drains of {} and {} side by side", devices[a].name, devices[b].name))
                    }
                    (Slot::Drain(a), _) | (_, Slot::Drain(a)) => a,
                    _ => return Err(format!("{name}: two sources side by side at strip {index}")),
                };
                fingers.push(Some(owner));
            }
            slots.push(*slot);
        }

        // Nets of the strips, the sources from the devices beside them
        let mut strips = Vec::new();
        let mut owners_of_strip: Vec<Vec<usize>> = vec![Vec::new(); slots.len()];
        for (j, entry) in fingers.iter().enumerate() {
            if let Some(owner) = entry {
                owners_of_strip[j].push(*owner);
                owners_of_strip[j + 1].push(*owner);
            }
        }
        for (index, slot) in slots.iter().enumerate() {
            let net = match slot {
                Slot::Drain(d) => devices[*d].drain.clone(),
                Slot::Source => {
                    let nets: Vec<&String> = owners_of_strip[index].iter().map(|d| &devices[*d].source).collect();
                    let Some(first) = nets.first() else {
                        return Err(format!("{name}: source strip {index} has no finger beside it"));
                    };
                    if nets.iter().any(|n| n != first) {
                        return Err(format!("{name}: source strip {index} joins sources on different nets"));
                    }
                    (*first).clone()
                }
                Slot::Gap => unreachable!(),
            };
            strips.push(net);
        }

        // Dummies at both ends, and the tie side of every gap dummy
        let end_net = |inner: &String| match ends {
            EndTie::Rail => rail.to_string(),
            EndTie::Inner => inner.clone(),
        };
        let mut all_strips = vec![end_net(&strips[0])];
        all_strips.extend(strips.iter().cloned());
        all_strips.push(end_net(&strips[strips.len() - 1]));
        let mut all_fingers = vec![Finger::Dummy { tie_left: true }];
        for (offset, entry) in fingers.iter().enumerate() {
            all_fingers.push(match entry {
                Some(owner) => Finger::Device(*owner),
                None => {
                    let f = offset + 1;
                    Finger::Dummy { tie_left: all_strips[f + 1] != rail }
                }
            });
        }
        all_fingers.push(Finger::Dummy { tie_left: false });

        let spec = RowSpec {
            name: name.to_string(),
            device,
            devices,
            fingers: all_fingers,
            strips: all_strips,
            buses: buses.to_vec(),
            rail: rail.to_string(),
            body: body.to_string(),
        };
        spec.check()?;
        Ok(spec)
    }

    pub fn finger_count(&self) -> usize {
        self.fingers.len()
    }

    pub fn pitch(&self) -> i64 {
        self.device.l + self.strip_width()
    }

    pub fn strip_width(&self) -> i64 {
        strip_width(self.device.l)
    }

    pub fn finger_width(&self) -> i64 {
        self.device.finger_width()
    }

    pub fn strips(&self) -> Strips {
        Strips { fingers: self.finger_count(), width: self.finger_width(), pitch: self.pitch(), strip: self.strip_width() }
    }

    /// Length of the diffusion.
    pub fn length(&self) -> i64 {
        self.finger_count() as i64 * self.pitch() + self.strip_width()
    }

    /// Centre line of bus k, in the row's own coordinates.
    pub fn bus_y(&self, k: usize) -> i64 {
        self.finger_width() + bus_above(k)
    }

    pub fn top(&self) -> i64 {
        self.bus_y(self.buses.len() - 1) + BUS / 2
    }

    pub fn bottom(&self) -> i64 {
        SOURCE_BUS_Y - BUS / 2
    }

    /// Bounding box of the row's poly: the gates with their end caps and heads.
    pub fn poly(&self) -> Rect {
        let strip = self.strip_width();
        Rect::new(strip, -rule::POLY_8, self.length() - strip, self.finger_width() + HEAD_TOP)
    }

    fn bus(&self, net: &str) -> Option<usize> {
        self.buses.iter().position(|b| b == net)
    }

    /// Nets that only one strip carries and no bus or rail reaches.
    fn is_inner(&self, net: &str) -> bool {
        net != self.rail && self.bus(net).is_none()
    }

    /// Checks the fingers against their strips and buses.
    pub fn check(&self) -> Result<(), String> {
        let name = &self.name;
        let n = self.fingers.len();
        if self.strips.len() != n + 1 {
            return Err(format!("{name}: {n} fingers need {} strips, not {}", n + 1, self.strips.len()));
        }
        if !matches!(self.fingers.first(), Some(Finger::Dummy { .. })) || !matches!(self.fingers.last(), Some(Finger::Dummy { .. })) {
            return Err(format!("{name}: a row needs dummy fingers at both ends"));
        }
        if !self.fingers.iter().any(|f| matches!(f, Finger::Device(_))) {
            return Err(format!("{name}: a row needs at least one working finger"));
        }
        if self.buses.is_empty() || self.bus(&self.rail).is_some() {
            return Err(format!("{name}: the buses must be given and must not hold the rail {}", self.rail));
        }
        for (f, finger) in self.fingers.iter().enumerate() {
            let (left, right) = (&self.strips[f], &self.strips[f + 1]);
            if let Finger::Device(d) = finger {
                let device = self.devices.get(*d).ok_or_else(|| format!("{name}: finger {f} names device {d}"))?;
                let fits = (left == &device.drain && right == &device.source) || (left == &device.source && right == &device.drain);
                if !fits {
                    return Err(format!(
                        "{name}: finger {f} of {} lies between {left} and {right}, not its drain {} and source {}",
                        device.name, device.drain, device.source
                    ));
                }
                if self.bus(&device.gate).is_none() {
                    return Err(format!("{name}: the gate {} of {} has no bus", device.gate, device.name));
                }
            }
        }
        for (t, net) in self.strips.iter().enumerate() {
            if self.is_inner(net) && self.strips.iter().filter(|s| *s == net).count() > 1 {
                return Err(format!("{name}: {net} is on more than one strip (strip {t}) and on no bus to join them"));
            }
        }
        for (f, finger) in self.fingers.iter().enumerate() {
            if let Finger::Dummy { tie_left } = finger {
                let tie = if *tie_left { f } else { f + 1 };
                if self.is_inner(&self.strips[tie]) {
                    return Err(format!("{name}: dummy {f} is tied to a strip that reaches no bus"));
                }
            }
        }
        Ok(())
    }

    fn jumper(&self, t: usize) -> Jumper {
        let net = &self.strips[t];
        if *net == self.rail {
            Jumper::Down
        } else if let Some(k) = self.bus(net) {
            Jumper::Up(k)
        } else {
            Jumper::None
        }
    }

    fn gate(&self, f: usize) -> Gate {
        match self.fingers[f] {
            Finger::Device(d) => Gate::Up(self.bus(&self.devices[d].gate).expect("checked gate bus")),
            Finger::Dummy { tie_left: true } => Gate::TieLeft,
            Finger::Dummy { tie_left: false } => Gate::TieRight,
        }
    }
}

/// Instance names of the fingers of every device of a cell, counted across its rows.
#[derive(Debug, Default)]
pub struct Counters {
    counts: BTreeMap<String, usize>,
}

impl Counters {
    fn next(&mut self, prefix: &str) -> String {
        let count = self.counts.entry(prefix.to_string()).or_insert(0);
        *count += 1;
        format!("{prefix}_{count}")
    }
}

/// Name of the cell holding a gate contact: licon and mcon with their pads and npc.
pub const GATE_CONTACT: &str = "gc";
/// Name of the met1 patch on a strip that reaches no bus, which keeps the met1 area rule.
const STRIP_PATCH: &str = "jp";
/// Name of the jumper from a strip down to the rail.
const DOWN: &str = "jd";

/// Name of the strip cell of one finger width and strip width, shared by every row of that
/// size; the usual 0.5 um strip is left out of the name.
pub fn strip_cell_name(width: i64, strip: i64) -> String {
    if strip == STRIP {
        format!("s{width}")
    } else {
        format!("s{width}w{strip}")
    }
}

/// Adds the gate contact, the strip patch and the rail jumper, which do not depend on any size.
fn add_fixed_cells(lib: &mut Library) {
    if lib.cells.contains_key(GATE_CONTACT) {
        return;
    }
    let mut contact = Cell::new(GATE_CONTACT);
    let npc = rule::LICON_1 + 2 * NPC_MARGIN;
    contact.add(Layer::Npc, Rect::centred(0, 0, npc, npc));
    contact.add(Layer::Li, Rect::centred(0, 0, 2 * LI_HALF, 2 * LI_HALF));
    contact.add(Layer::Met1, Rect::centred(0, 0, STUB, STUB));
    contact.place(Instance::single(LICON_MCON, Transform::default()));
    lib.add(contact);

    let mut patch = Cell::new(STRIP_PATCH);
    patch.add(Layer::Met1, Rect::centred(0, 0, STUB, 410));
    lib.add(patch);

    let land = rule::VIA_1A / 2 + rule::VIA_5A;
    let mut down = Cell::new(DOWN);
    down.wire(Layer::Met1, Rect::new(-STUB / 2, SOURCE_BUS_Y - land, STUB / 2, 200));
    down.place(Instance::single(VIA1, Transform::shift(0, SOURCE_BUS_Y)));
    lib.add(down);
}

/// Centre line of bus k above the top of the diffusion.
fn bus_above(k: usize) -> i64 {
    BUS_GAP + BUS / 2 + k as i64 * BUS_PITCH
}

/// Adds the jumper from a strip or a gate up to bus k. Both are drawn from the top of the
/// diffusion, so every row of the library shares them.
fn jumper_up(lib: &mut Library, k: usize, gate: bool) -> String {
    let name = if gate { format!("jg{k}") } else { format!("js{k}") };
    if !lib.cells.contains_key(&name) {
        let land = rule::VIA_1A / 2 + rule::VIA_5A;
        let start = if gate { HEAD_CONTACT_Y } else { -200 };
        let mut cell = Cell::new(&name);
        cell.wire(Layer::Met1, Rect::new(-STUB / 2, start, STUB / 2, bus_above(k) + land));
        cell.place(Instance::single(VIA1, Transform::shift(0, bus_above(k))));
        lib.add(cell);
    }
    name
}

/// Adds the li1 tie of a dummy gate to the strip on its left or right, drawn from the top of
/// the diffusion at the gate's centre line. One rectangle spans from the strip's li1 column to
/// the gate pad; it stays clear of the strip on the far side, because the finger pitch is at
/// least MIN_PITCH.
fn tie(lib: &mut Library, l: i64, left: bool) -> String {
    let name = format!("t{}{l}", if left { "l" } else { "r" });
    if !lib.cells.contains_key(&name) {
        let half_pitch = (strip_width(l) + l) / 2;
        let strip_x = if left { -half_pitch } else { half_pitch };
        let (x0, x1) = (strip_x.min(0), strip_x.max(0));
        let mut cell = Cell::new(&name);
        cell.add(Layer::Li, Rect::new(x0 - LI_HALF, -200, x1 + LI_HALF, HEAD_CONTACT_Y + LI_HALF));
        lib.add(cell);
    }
    name
}

/// Adds the gate cell of a device size and the strip cell of its width, once for the library.
/// The gate cell holds the diffusion under the gate, the poly with its head and the gate
/// contact; the strip cell holds a diffusion strip with its contact column.
fn add_unit_cells(lib: &mut Library, device: &Device) -> (String, String) {
    add_fixed_cells(lib);
    let w = device.finger_width();
    let l = device.l;
    let gate_name = finger_cell_name(device);
    let strip_wide = strip_width(l);
    let strip_name = strip_cell_name(w, strip_wide);

    if !lib.cells.contains_key(&strip_name) {
        let mut strip = Cell::new(&strip_name);
        strip.add(Layer::Diff, Rect::new(0, 0, strip_wide, w));
        draw_strip_contacts(&mut strip, strip_wide / 2, w);
        lib.add(strip);
    }

    if !lib.cells.contains_key(&gate_name) {
        let mut gate = Cell::new(&gate_name);
        let head = l.max(rule::LICON_1 + 2 * rule::LICON_8);
        gate.add(Layer::Diff, Rect::new(0, 0, l, w));
        if head == l {
            gate.add(Layer::Poly, Rect::new(0, -rule::POLY_8, l, w + HEAD_TOP));
        } else {
            gate.add(Layer::Poly, Rect::new(0, -rule::POLY_8, l, w + HEAD_NECK));
            gate.add(Layer::Poly, Rect::new((l - head) / 2, w + HEAD_NECK, (l - head) / 2 + head, w + HEAD_TOP));
        }
        gate.place(Instance::single(GATE_CONTACT, Transform::shift(l / 2, w + HEAD_CONTACT_Y)));
        if device.kind == DeviceKind::Nfet03v3Nvt {
            gate.add(Layer::Lvid, Rect::new(0, 0, l, w).grow(rule::LVID_GATE));
        }
        lib.add(gate);
    }
    (gate_name, strip_name)
}

/// Layers that cover the diffusion and poly of a section of rows: implant and threshold
/// adjust, and for a native device the thick oxide, which must hold the gate heads too.
pub fn implants(kind: DeviceKind, diffusion: Rect, poly: Rect) -> Vec<(Layer, Rect)> {
    let implant = if kind.is_pmos() { Layer::Psdm } else { Layer::Nsdm };
    let mut out = vec![(implant, diffusion.grow(rule::NSDM_PSDM_5A)), (Layer::Lvtn, diffusion.grow(rule::LVTN_9))];
    if kind == DeviceKind::Nfet03v3Nvt {
        out.push((Layer::Hvi, diffusion.grow(rule::HVI_DIFF).union(&poly)));
    }
    out
}

fn draw_strip_contacts(cell: &mut Cell, x: i64, w: i64) {
    let (first, last) = contact_column(cell, x, 0, w, rule::LICON_5C.max(rule::LI_5));

    // Keep met1.4 around the outer mcons, which a narrow finger brings close to the strip ends
    let reach = rule::CT_1 / 2 + rule::MET1_4;
    cell.add(Layer::Li, Rect::new(x - LI_HALF, 85, x + LI_HALF, w - 85));
    cell.add(Layer::Met1, Rect::new(x - STUB / 2, (first - reach).min(105), x + STUB / 2, (last + reach).max(w - 105)));
}

/// Splits sorted positions into runs of equal steps, each placed as one array: the longest
/// run first, so that interleaved repeats (such as gates at 1, 4, 5, 8, 9) become one array
/// for each phase rather than many short ones.
fn runs(positions: &[i64]) -> Vec<(i64, i64, i64)> {
    let mut left: Vec<i64> = positions.to_vec();
    let mut out = Vec::new();
    while !left.is_empty() {
        let mut best = (left[0], 1, 0);
        for i in 0..left.len() {
            for j in i + 1..left.len() {
                let step = left[j] - left[i];
                let count = (0..).take_while(|n| left.binary_search(&(left[i] + n * step)).is_ok()).count() as i64;
                if count > best.1 {
                    best = (left[i], count, step);
                }
            }
        }
        let (start, count, step) = best;
        left.retain(|x| !(0..count).any(|n| *x == start + n * step));
        out.push(best);
    }
    out.sort();
    out
}

/// Places a cell at every x of a list and one height, as few arrays as the spacing allows.
fn place_along(cell: &mut Cell, name: &str, xs: &[i64], y: i64, at: &Transform) {
    for (start, count, step) in runs(xs) {
        let inner = Transform::shift(start, y).then(at);
        if count == 1 {
            cell.place(Instance::single(name, inner));
        } else {
            cell.place(Instance::array(name, inner, count, 1, step, 0));
        }
    }
}

/// Draws a row into a cell: its gates and strips as arrays of the shared cells, the rail and
/// each bus over the span given for it (none where another row draws it), and every jumper
/// and dummy tie. Its fingers go into the schematic.
pub fn draw_row(
    lib: &mut Library,
    cell: &mut Cell,
    spec: &RowSpec,
    at: Transform,
    spans: &[Option<(i64, i64)>],
    circuit: &mut Circuit,
    counters: &mut Counters,
) {
    assert_eq!(spans.len(), spec.buses.len() + 1, "{}: a span for the rail and every bus", spec.name);
    spec.check().expect("row");
    let (gate_name, strip_name) = add_unit_cells(lib, &spec.device);
    let p = spec.pitch();
    let w = spec.finger_width();
    let l = spec.device.l;
    let fingers = spec.finger_count();
    let strip = spec.strip_width();

    // Place the strips and gates as two arrays
    cell.place(Instance::array(&strip_name, Transform::shift(0, 0).then(&at), fingers as i64 + 1, 1, p, 0));
    cell.place(Instance::array(&gate_name, Transform::shift(strip, 0).then(&at), fingers as i64, 1, p, 0));

    // Draw the rail and the buses
    let mut lines = vec![SOURCE_BUS_Y];
    lines.extend((0..spec.buses.len()).map(|k| spec.bus_y(k)));
    for (y, span) in lines.iter().zip(spans) {
        if let Some((x0, x1)) = span {
            cell.wire(Layer::Met2, at.apply(&Rect::new(*x0, y - BUS / 2, *x1, y + BUS / 2)));
        }
    }

    // Collect the jumpers and ties by kind, then place each kind along the row
    let mut along: BTreeMap<(String, i64), Vec<i64>> = BTreeMap::new();
    for t in 0..=fingers {
        let x = t as i64 * p + strip / 2;
        match spec.jumper(t) {
            Jumper::Down => along.entry((DOWN.to_string(), 0)).or_default().push(x),
            Jumper::Up(k) => along.entry((jumper_up(lib, k, false), w)).or_default().push(x),
            Jumper::None => along.entry((STRIP_PATCH.to_string(), w / 2)).or_default().push(x),
        }
    }
    for f in 0..fingers {
        let x = f as i64 * p + strip + l / 2;
        let name = match spec.gate(f) {
            Gate::Up(k) => jumper_up(lib, k, true),
            Gate::TieLeft => tie(lib, l, true),
            Gate::TieRight => tie(lib, l, false),
        };
        along.entry((name, w)).or_default().push(x);
    }
    for ((name, y), xs) in &along {
        place_along(cell, name, xs, *y, &at);
    }

    // List every finger, dummies too: LVS drops a shorted dummy, and its junctions stay simulated
    let strips = spec.strips();
    let body = spec.body.as_str();
    for (f, finger) in spec.fingers.iter().enumerate() {
        let (left, right) = (&spec.strips[f], &spec.strips[f + 1]);
        match finger {
            Finger::Device(d) => {
                let device = &spec.devices[*d];
                let drain_on_left = *left == device.drain && *right == device.source;
                let name = counters.next(&device.name);
                let nets = [device.drain.as_str(), device.gate.as_str(), device.source.as_str(), body];
                circuit.finger(&name, &spec.device, nets, strips.junctions(f, drain_on_left));
            }
            Finger::Dummy { tie_left } => {
                let (tie, other) = if *tie_left { (left, right) } else { (right, left) };
                let name = counters.next("DUMMY");
                let nets = [other.as_str(), tie.as_str(), tie.as_str(), body];
                circuit.finger(&name, &spec.device, nets, strips.junctions(f, !*tie_left));
            }
        }
    }
}
