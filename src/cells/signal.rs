// Signal-path group cells

use crate::cells::bias::{build, check_counts, member, section, Member};
use crate::cells::ring::Tap;
use crate::cells::row::{buses_of, EndTie, Finger, RowSpec};
use crate::cells::Built;
use crate::sizing::Record;

/// The cascodes on ncas: M15, M16, Mx and My in one row, M15 and My on the drain n1a and M16
/// and Mx on the drain v1, each pair sharing its drain strip, with a dummy between the pairs;
/// and MBC, the diode that sets ncas, in a row of its own below, both in one p-tap ring on VSS.
pub fn cascodes(record: &Record) -> Result<Built, String> {
    let mut cascodes = section(record, "cascodes_diode", &["MBC"], 1, Tap::P, EndTie::Rail)?;
    let row = shared_drains(record, "cascodes_row", &[("M15", "My"), ("M16", "Mx")])?;
    if cascodes.net != row.rail {
        return Err(format!("cascodes: MBC sits on {} and the cascodes on {}", cascodes.net, row.rail));
    }
    cascodes.bands.push(vec![row]);
    build(
        "cascodes",
        "cascodes: M15, M16, Mx and My, nfet_01v8_lvt on ncas, on shared drains, and the diode MBC, in a p-tap ring",
        &[cascodes],
    )
}

/// One row of single-finger devices in pairs, the two devices of each pair on either side of
/// their shared drain strip and each pair apart from the next by a dummy. Every device has
/// one finger of one size, one gate net and one body.
fn shared_drains(record: &Record, name: &str, pairs: &[(&str, &str)]) -> Result<RowSpec, String> {
    let names: Vec<&str> = pairs.iter().flat_map(|(a, b)| [*a, *b]).collect();
    let members: Vec<Member> = names.iter().map(|n| member(record, n)).collect::<Result<_, _>>()?;
    let first = &members[0];
    for m in &members {
        if m.device.kind != first.device.kind || m.device.l != first.device.l || m.device.finger_width() != first.device.finger_width() {
            return Err(format!("{name}: {} and {} differ in type or finger size", first.row.name, m.row.name));
        }
        if m.device.fingers != 1 {
            return Err(format!("{name}: {} has {} fingers, a shared drain takes one from each side", m.row.name, m.device.fingers));
        }
        if m.row.gate != first.row.gate || m.body != first.body {
            return Err(format!("{name}: {} and {} differ in gate or body", first.row.name, m.row.name));
        }
    }
    let rail = first.body.clone();

    // Strips: the outer source, the shared drain and the other source of each pair
    let mut strips = vec![rail.clone()];
    let mut fingers = vec![Finger::Dummy { tie_left: true }];
    for (p, pair) in members.chunks(2).enumerate() {
        let (a, b) = (&pair[0], &pair[1]);
        if a.row.drain != b.row.drain {
            return Err(format!("{name}: {} drains into {} and {} into {}, a shared strip needs one net", a.row.name, a.row.drain, b.row.name, b.row.drain));
        }
        if p > 0 {
            fingers.push(Finger::Dummy { tie_left: true });
        }
        strips.extend([a.row.source.clone(), a.row.drain.clone(), b.row.source.clone()]);
        fingers.extend([Finger::Device(2 * p), Finger::Device(2 * p + 1)]);
    }
    strips.push(rail.clone());
    fingers.push(Finger::Dummy { tie_left: false });

    let devices: Vec<_> = members.iter().map(|m| m.row.clone()).collect();
    let row = RowSpec {
        name: name.to_string(),
        device: first.device,
        buses: buses_of(&devices, &rail),
        devices,
        fingers,
        strips,
        rail: rail.clone(),
        body: rail,
    };
    row.check()?;
    check_counts(name, std::slice::from_ref(&row), &members)?;
    Ok(row)
}

/// The second stage's nfets on vi: Mi0, the diode, M2 on v2 and Ma on va, interdigitated in
/// one row inside a p-tap ring on VSS.
pub fn gain(record: &Record) -> Result<Built, String> {
    let row = section(record, "gain", &["Mi0", "M2", "Ma"], 1, Tap::P, EndTie::Rail)?;
    build("gain", "gain: Mi0, M2 and Ma, nfet_01v8_lvt on vi, interdigitated in a p-tap ring", &[row])
}

/// The output stage and the pfets of the second stage and the ac path: M3 on v2 in a p-tap
/// ring on VSS; above it M20 and Ma0 on pbias in an n-well ring on VDD; and above that a second
/// n-well ring on VDD around the diode Ma1 and M30 and Mi on v1, each size in a band of its own.
/// One n-well ring around all the pfets would leave the upper row of M20 and Ma0 more than
/// 15 um from its n-tap (latch-up rule LU.3), so the pfets take two rings side by side.
pub fn output(record: &Record) -> Result<Built, String> {
    let sink = section(record, "output_n", &["M3"], 1, Tap::P, EndTie::Rail)?;
    let pbias = section(record, "output_pbias", &["M20", "Ma0"], 2, Tap::N, EndTie::Rail)?;
    let mut v1 = section(record, "output_diode", &["Ma1"], 1, Tap::N, EndTie::Rail)?;
    let more = section(record, "output_v1", &["M30", "Mi"], 1, Tap::N, EndTie::Rail)?;
    if more.net != v1.net || pbias.net != v1.net {
        return Err(format!("output: the pfets sit on {}, {} and {}, their rings need one net", pbias.net, v1.net, more.net));
    }
    v1.bands.extend(more.bands);
    build(
        "output",
        "output: M3 on v2 in a p-tap ring; M20 and Ma0 on pbias, and the diode Ma1 with M30 and Mi on v1, pfet_01v8_lvt in two n-well rings",
        &[sink, pbias, v1],
    )
}
