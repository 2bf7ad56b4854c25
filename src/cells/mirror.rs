// Interdigitated mirrors

use crate::cells::group::{group, Section};
use crate::cells::ring::Tap;
use crate::cells::row::{buses_of, EndTie, RowDevice, RowSpec, Slot};
use crate::cells::Built;
use crate::pdk::Device;

/// One device of a mirror: its name, the net of its gate and of its drain.
#[derive(Clone, Debug)]
pub struct Side {
    pub name: String,
    pub device: Device,
    pub gate: String,
    pub drain: String,
}

/// Finger pattern of two devices on shared drains that alternate A, B, A, B along the row.
/// The end drains serve one finger and every inner drain two, so strict alternation gives
/// both devices the same finger count; a mirror of another ratio is refused.
pub fn interleave(a: i64, b: i64) -> Result<Vec<usize>, String> {
    if a < 1 || a != b {
        return Err(format!("mirror: {a} and {b} fingers cannot alternate on shared drains (equal counts only)"));
    }
    let drains = (a + 1) as usize;
    let owner = |k: usize| k % 2;
    let mut pattern = vec![owner(0)];
    for k in 1..drains - 1 {
        pattern.extend([owner(k), owner(k)]);
    }
    pattern.push(owner(drains - 1));
    Ok(pattern)
}

/// Two devices of one size interdigitated in one row with a dummy at each end, inside a
/// guard ring on the source net.
pub fn mirror(name: &str, a: &Side, b: &Side, source: &str, tap: Tap, about: &str) -> Result<Built, String> {
    if a.device != b.device {
        return Err(format!("{name}: {} {:?} and {} {:?} must be the same size", a.name, a.device, b.name, b.device));
    }
    if a.device.kind.is_pmos() != (tap == Tap::N) {
        return Err(format!("{name}: a {} row needs the other guard ring", a.device.kind));
    }
    let pattern = interleave(a.device.fingers, b.device.fingers)?;

    // Strips: the drain of each finger pair, with a source between every two
    let mut plan = vec![Slot::Drain(pattern[0])];
    for pair in pattern[1..pattern.len() - 1].chunks(2) {
        plan.extend([Slot::Source, Slot::Drain(pair[0])]);
    }
    plan.extend([Slot::Source, Slot::Drain(pattern[pattern.len() - 1])]);

    let devices = vec![
        RowDevice::new(&a.name, &a.drain, &a.gate, source),
        RowDevice::new(&b.name, &b.drain, &b.gate, source),
    ];
    let buses = buses_of(&devices, source);
    let row = RowSpec::planned(&format!("{name}_row"), a.device, devices, &plan, source, source, &buses, EndTie::Rail)?;
    let mut ports: Vec<&str> = buses.iter().map(String::as_str).collect();
    ports.push(source);
    let section = Section::of_rows(vec![row], tap, source);
    group(name, about, &ports, &[section])
}
