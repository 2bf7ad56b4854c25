// ACBC amplifier schematic

use std::collections::BTreeMap;

use crate::sizing::Record;
use crate::views::spice::{Circuit, Part};

/// Ports of the amplifier.
pub const PORTS: [&str; 5] = ["VDD", "VSS", "INP", "INN", "OUT"];

/// Group cells in the order the amplifier places them: the folded first stage, the second
/// and output stages, then the bias cells.
pub const GROUP_CELLS: [&str; 10] =
    ["pair", "sinks", "load", "cascodes", "gain", "output", "pmirror", "nmirror", "reference", "startup"];

/// Capacitors of the record and the MIM cell that draws each.
pub const CAPACITORS: [(&str, &str); 3] = [("Cm", "mim_cm"), ("Cx", "mim_cm"), ("Ca", "mim_ca")];

/// The record's net that a port of a group cell names: the one whose upper case is the port.
fn record_nets(record: &Record) -> Result<BTreeMap<String, String>, String> {
    let mut by_port: BTreeMap<String, String> = BTreeMap::new();
    for net in record.nets.values().flatten() {
        if let Some(other) = by_port.insert(net.to_uppercase(), net.clone()) {
            if &other != net {
                return Err(format!("the record names two nets '{other}' and '{net}' that a port cannot tell apart"));
            }
        }
    }
    Ok(by_port)
}

/// The amplifier as instances of its group cells and MIM cells, with no kit device of its own.
/// Each port of a group cell is joined to the record's net of that name.
pub fn schematic(record: &Record, groups: &[&Circuit]) -> Result<Circuit, String> {
    let by_port = record_nets(record)?;
    let mut circuit = Circuit::new("acbc", "acbc: three-stage ACBC amplifier, unity-gain buffer on 200 pF", &PORTS);
    for name in GROUP_CELLS {
        let cell = groups.iter().find(|c| c.name == name).ok_or_else(|| format!("acbc: the group cell {name} is not built"))?;
        let mut nets = Vec::new();
        for port in &cell.ports {
            let net = by_port.get(port).ok_or_else(|| format!("acbc: port {port} of {name} is no net of the record"))?;
            nets.push(net.as_str());
        }
        circuit.cell(name, name, &nets);
    }

    // Cm and Cx from the same array, then Ca
    let cm = record.capacitor("Cm").map_err(|e| e.to_string())?;
    let cx = record.capacitor("Cx").map_err(|e| e.to_string())?;
    if cm != cx {
        return Err(format!("Cx ({} units) must be drawn exactly as Cm ({} units)", cx.units, cm.units));
    }
    for (name, cell) in CAPACITORS {
        let plates = record.nets_of(name).map_err(|e| e.to_string())?;
        circuit.cell(name, cell, &[&plates[0], &plates[1]]);
    }
    Ok(circuit)
}

/// Where each device and inner net of the record sits in the amplifier's hierarchy.
#[derive(Debug)]
pub struct Hierarchy {
    /// Group cell of each device
    cells: BTreeMap<String, String>,
    /// Instance path of each net below the amplifier, without the amplifier's own instance
    nets: BTreeMap<String, String>,
}

/// Device name of a finger instance such as M30_12, or none for a dummy.
pub fn device_of(element: &str) -> Option<&str> {
    let (name, count) = element.rsplit_once('_')?;
    (name != "DUMMY" && !count.is_empty() && count.bytes().all(|b| b.is_ascii_digit())).then_some(name)
}

impl Hierarchy {
    /// Finds every device of the record in one group cell and every net of the record on the
    /// amplifier's level or inside one group cell.
    pub fn of(record: &Record, top: &Circuit, groups: &[&Circuit]) -> Result<Hierarchy, String> {
        let mut cells: BTreeMap<String, String> = BTreeMap::new();
        for group in groups {
            for element in &group.elements {
                let Part::Mos(..) = element.part else { continue };
                let Some(device) = device_of(&element.name) else { continue };
                if let Some(other) = cells.insert(device.to_string(), group.name.clone()) {
                    if other != group.name {
                        return Err(format!("{device} is drawn in both {other} and {}", group.name));
                    }
                }
            }
        }
        for name in record.devices.keys() {
            if !cells.contains_key(name) {
                return Err(format!("{name} is in no group cell"));
            }
        }

        let mut nets = BTreeMap::new();
        let on_top = |net: &str| top.elements.iter().any(|e| e.nets.iter().any(|n| n == net));
        for net in record.nets.values().flatten() {
            if on_top(net) {
                nets.insert(net.clone(), net.clone());
                continue;
            }
            let inner = net.to_uppercase();
            let holders: Vec<&&Circuit> =
                groups.iter().filter(|g| g.elements.iter().any(|e| e.nets.contains(&inner))).collect();
            match holders.as_slice() {
                [one] => nets.insert(net.clone(), format!("x{}.{}", one.name, net)),
                _ => return Err(format!("net {net} is on no instance of the amplifier and inside {} group cells", holders.len())),
            };
        }
        Ok(Hierarchy { cells, nets })
    }

    /// Instance path of one finger of a device inside the amplifier, as ngspice names it.
    pub fn finger_path(&self, name: &str, finger: i64) -> Result<String, String> {
        let cell = self.cells.get(name).ok_or_else(|| format!("{name} is in no group cell"))?;
        Ok(format!("x{cell}.x{}_{finger}", name.to_lowercase()))
    }

    /// Path of a net of the record below the amplifier's instance.
    pub fn net_path(&self, net: &str) -> Result<String, String> {
        self.nets.get(net).cloned().ok_or_else(|| format!("net {net} is not in the amplifier"))
    }
}
