// Bias group cells

use crate::cells::group::{group, Section};
use crate::cells::ring::Tap;
use crate::cells::row::{buses_of, EndTie, Finger, RowDevice, RowSpec, Slot};
use crate::cells::Built;
use crate::pdk::Device;
use crate::sizing::Record;

/// A device of the record with its nets in upper case, as the cell's ports name them.
pub(crate) struct Member {
    pub(crate) row: RowDevice,
    pub(crate) device: Device,
    pub(crate) body: String,
}

pub(crate) fn member(record: &Record, name: &str) -> Result<Member, String> {
    let device = record.device(name).map_err(|e| e.to_string())?;
    let nets = record.nets_of(name).map_err(|e| e.to_string())?;
    if nets.len() != 4 {
        return Err(format!("{name}: a transistor needs four nets, the record gives {}", nets.len()));
    }
    let up: Vec<String> = nets.iter().map(|n| n.to_uppercase()).collect();
    Ok(Member { row: RowDevice::new(name, &up[0], &up[1], &up[2]), device, body: up[3].clone() })
}

/// Strips of one run of devices that share a source net, on shared drains. An end drain
/// serves one finger and every inner drain two, so a device with an odd count takes an end:
/// an odd total allows one such device, an even total none or two.
pub fn drain_plan(counts: &[(usize, i64)]) -> Result<Vec<Slot>, String> {
    let counts: Vec<(usize, i64)> = counts.iter().copied().filter(|(_, c)| *c > 0).collect();
    let total: i64 = counts.iter().map(|(_, c)| c).sum();
    let odd: Vec<usize> = counts.iter().filter(|(_, c)| c % 2 == 1).map(|(d, _)| *d).collect();
    let (left, right) = match (total % 2, odd.len()) {
        (1, 1) => (Some(odd[0]), None),
        (0, 0) => (None, None),
        (0, 2) => (Some(odd[0]), Some(odd[1])),
        _ => return Err(format!("{} devices with odd finger counts cannot share drains in {total} fingers", odd.len())),
    };
    if total == 0 {
        return Err("a run of devices needs at least one finger".to_string());
    }

    // Spread the inner drains, each device as evenly as its share allows
    let targets: Vec<(usize, i64)> =
        counts.iter().map(|(d, c)| (*d, (c - i64::from(Some(*d) == left) - i64::from(Some(*d) == right)) / 2)).collect();
    let inner: i64 = targets.iter().map(|(_, t)| t).sum();
    let mut placed = vec![0i64; targets.len()];
    let mut plan = Vec::new();
    match left {
        Some(d) => plan.extend([Slot::Drain(d), Slot::Source]),
        None => plan.push(Slot::Source),
    }
    for _ in 0..inner {
        let next = (0..targets.len())
            .filter(|&i| placed[i] < targets[i].1)
            .min_by(|&a, &b| {
                let score = |i: usize| (placed[i] as f64 + 0.5) / targets[i].1 as f64;
                score(a).total_cmp(&score(b)).then(a.cmp(&b))
            })
            .expect("a drain left to place");
        placed[next] += 1;
        plan.extend([Slot::Drain(targets[next].0), Slot::Source]);
    }
    if let Some(d) = right {
        plan.push(Slot::Drain(d));
    }
    Ok(plan)
}

/// A ring of rows for devices of one type and finger size. The devices are split evenly
/// over the rows, each run of a shared source net apart from the next by a dummy, and the
/// second row is the mirror image of the first in its finger order.
pub(crate) fn section(record: &Record, prefix: &str, names: &[&str], rows: usize, tap: Tap, ends: EndTie) -> Result<Section, String> {
    let members: Vec<Member> = names.iter().map(|n| member(record, n)).collect::<Result<_, _>>()?;
    let first = &members[0];
    for m in &members {
        let same = m.device.kind == first.device.kind
            && m.device.l == first.device.l
            && m.device.finger_width() == first.device.finger_width();
        if !same || m.body != first.body {
            return Err(format!("{prefix}: {} and {} differ in type, finger size or body", first.row.name, m.row.name));
        }
    }
    let rail = first.body.clone();

    let devices: Vec<RowDevice> = members.iter().map(|m| m.row.clone()).collect();
    let buses = buses_of(&devices, &rail);

    // Split the fingers over the rows, an odd count giving its extra finger to each row in turn
    if !(1..=2).contains(&rows) {
        return Err(format!("{prefix}: {rows} rows, a ring holds one or two"));
    }
    let mut shares = vec![vec![0i64; members.len()]; rows];
    let mut turn = 0;
    for (d, m) in members.iter().enumerate() {
        let count = m.device.fingers;
        for share in shares.iter_mut() {
            share[d] = count / rows as i64;
        }
        if count % rows as i64 != 0 {
            shares[turn][d] += 1;
            turn = (turn + 1) % rows;
        }
    }

    // Plan each row, one run for every source net
    let mut sources: Vec<&String> = Vec::new();
    for m in &members {
        if !sources.contains(&&m.row.source) {
            sources.push(&m.row.source);
        }
    }
    let mut specs = Vec::new();
    for (r, share) in shares.iter().enumerate() {
        let mut plan = Vec::new();
        for source in &sources {
            let counts: Vec<(usize, i64)> =
                (0..members.len()).filter(|&d| &&members[d].row.source == source).map(|d| (d, share[d])).collect();
            if counts.iter().all(|(_, c)| *c == 0) {
                continue;
            }
            if !plan.is_empty() {
                plan.push(Slot::Gap);
            }
            plan.extend(drain_plan(&counts).map_err(|e| format!("{prefix}: row {r}: {e}"))?);
        }
        if r == 1 {
            plan.reverse();
        }
        let name = match (rows, r) {
            (1, _) => format!("{prefix}_row"),
            (_, 0) => format!("{prefix}_row_top"),
            _ => format!("{prefix}_row_bottom"),
        };
        specs.push(RowSpec::planned(&name, first.device, devices.clone(), &plan, &rail, &rail, &buses, ends)?);
    }
    check_counts(prefix, &specs, &members)?;
    Ok(Section::of_rows(specs, tap, &rail))
}

/// Every device of a section has exactly its record's fingers.
pub(crate) fn check_counts(prefix: &str, specs: &[RowSpec], members: &[Member]) -> Result<(), String> {
    for (d, m) in members.iter().enumerate() {
        let drawn: i64 = specs.iter().map(|s| s.fingers.iter().filter(|f| **f == Finger::Device(d)).count() as i64).sum();
        if drawn != m.device.fingers {
            return Err(format!("{prefix}: {} drawn with {drawn} fingers, the record has {}", m.row.name, m.device.fingers));
        }
    }
    Ok(())
}

/// Ports of a cell: every bus of every section, then the rails and ring nets.
fn ports_of(sections: &[Section]) -> Vec<String> {
    let mut ports: Vec<String> = Vec::new();
    let buses = sections.iter().flat_map(|s| s.bands.iter().flat_map(|band| band[0].buses.iter()));
    let rails = sections.iter().flat_map(|s| s.bands.iter().map(|band| &band[0].rail).chain([&s.net]));
    for net in buses.chain(rails) {
        if !ports.contains(net) {
            ports.push(net.clone());
        }
    }
    ports
}

pub(crate) fn build(name: &str, about: &str, sections: &[Section]) -> Result<Built, String> {
    let ports = ports_of(sections);
    let ports: Vec<&str> = ports.iter().map(String::as_str).collect();
    group(name, about, &ports, sections)
}

/// MBP, the diode on pbias, and M10, which feeds the tail, in one n-well ring on VDD.
pub fn pmirror(record: &Record) -> Result<Built, String> {
    let section = section(record, "pmirror", &["M10", "MBP"], 2, Tap::N, EndTie::Rail)?;
    build("pmirror", "pmirror: tail mirror MBP and M10, pfet_01v8_lvt, interdigitated in an n-well ring", &[section])
}

/// MBN, the diode on nbias, MFP, which feeds pbias, and the injection sinks Mxs and Mys.
pub fn nmirror(record: &Record) -> Result<Built, String> {
    let section = section(record, "nmirror", &["MBN", "MFP", "Mxs", "Mys"], 2, Tap::P, EndTie::Rail)?;
    build("nmirror", "nmirror: MBN, MFP, Mxs and Mys, nfet_01v8_lvt on nbias, interdigitated in a p-tap ring", &[section])
}

/// The reference core: the nfets on ngate in a p-tap ring below the pfets on pgate in an n-well ring.
pub fn reference(record: &Record) -> Result<Built, String> {
    let nfets = section(record, "reference_n", &["MN2", "MN1", "MPD"], 2, Tap::P, EndTie::Rail)?;
    let pfets = section(record, "reference_p", &["MFC", "MP1", "MP2", "MFN"], 2, Tap::N, EndTie::Rail)?;
    build(
        "reference",
        "reference: MN1, MN2 and MPD on ngate in a p-tap ring, MP1, MP2, MFN and MFC on pgate in an n-well ring",
        &[nfets, pfets],
    )
}

/// The start-up and reference resistor: MR and MRC, the native MSU in a ring of its own and
/// the pull-up stack MPU1 to MPU3 in an n-well ring.
pub fn startup(record: &Record) -> Result<Built, String> {
    let resistor = section(record, "startup_r", &["MR", "MRC"], 1, Tap::P, EndTie::Rail)?;
    let native = section(record, "startup_nvt", &["MSU"], 1, Tap::P, EndTie::Inner)?;

    // Stack the pull-ups on one diffusion, each source the drain of the one before
    let stack: Vec<Member> = ["MPU1", "MPU2", "MPU3"].iter().map(|n| member(record, n)).collect::<Result<_, _>>()?;
    let unit = stack[0].device;
    let mut strips = vec![stack[0].body.clone(), stack[0].row.source.clone()];
    for (index, m) in stack.iter().enumerate() {
        if m.device != unit || m.body != stack[0].body || m.device.fingers != 1 {
            return Err(format!("startup: {} must be one finger of {}'s size and body", m.row.name, stack[0].row.name));
        }
        if index > 0 && m.row.source != stack[index - 1].row.drain {
            return Err(format!("startup: {} does not sit on the drain of {}", m.row.name, stack[index - 1].row.name));
        }
        strips.push(m.row.drain.clone());
    }
    strips.push(stack[0].body.clone());
    let mut fingers = vec![Finger::Dummy { tie_left: true }];
    fingers.extend((0..stack.len()).map(Finger::Device));
    fingers.push(Finger::Dummy { tie_left: false });
    let mut buses: Vec<String> = vec![stack[0].row.gate.clone()];
    let last = &stack[stack.len() - 1].row.drain;
    buses.push(last.clone());
    let pullup = RowSpec {
        name: "startup_pu_row".to_string(),
        device: unit,
        devices: stack.iter().map(|m| m.row.clone()).collect(),
        fingers,
        strips,
        buses,
        rail: stack[0].body.clone(),
        body: stack[0].body.clone(),
    };
    pullup.check()?;
    let pullup = Section::of_rows(vec![pullup], Tap::N, &stack[0].body);
    build(
        "startup",
        "startup: reference resistor MR and MRC, native MSU in its own p-tap ring, pull-up stack MPU1 to MPU3",
        &[resistor, native, pullup],
    )
}
