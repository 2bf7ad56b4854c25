// Hierarchy check of the amplifier's committed schematic

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use crate::cells::acbc::device_of;
use crate::pdk::DeviceKind;
use crate::sizing::Record;

/// Prefix of every model of the kit's primitive devices.
const KIT_PREFIX: &str = "sky130_fd_pr__";

/// One subcircuit instance: its name without the leading X, its nets, what it places and its
/// parameters.
#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub name: String,
    pub nets: Vec<String>,
    pub target: String,
    pub params: BTreeMap<String, String>,
}

/// One subcircuit of a SPICE file as the generator writes it.
#[derive(Clone, Debug, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub instances: Vec<Instance>,
}

/// Reads the subcircuits of a netlist. Only comments, .subckt, .ends and subcircuit instances
/// are read; any other line, an ideal element among them, is refused with its line number.
pub fn parse(text: &str, file: &str) -> Result<Vec<Subckt>, String> {
    let mut out = Vec::new();
    let mut open: Option<Subckt> = None;
    for (index, line) in text.lines().enumerate() {
        let at = format!("{file}:{}", index + 1);
        let line = line.trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        let first = words[0].to_lowercase();
        if first == ".subckt" {
            if open.is_some() {
                return Err(format!("{at}: a .subckt inside another"));
            }
            let name = words.get(1).ok_or_else(|| format!("{at}: a .subckt without a name"))?;
            open = Some(Subckt { name: name.to_string(), ports: words[2..].iter().map(|w| w.to_string()).collect(), instances: Vec::new() });
        } else if first == ".ends" {
            let done = open.take().ok_or_else(|| format!("{at}: .ends without a .subckt"))?;
            if let Some(name) = words.get(1) {
                if *name != done.name {
                    return Err(format!("{at}: .ends {name} closes {}", done.name));
                }
            }
            out.push(done);
        } else if first.starts_with('x') {
            let cell = open.as_mut().ok_or_else(|| format!("{at}: an instance outside a .subckt"))?;
            let positional: Vec<&str> = words[1..].iter().copied().filter(|w| !w.contains('=')).collect();
            let (target, nets) = positional.split_last().ok_or_else(|| format!("{at}: an instance with nothing to place"))?;
            let mut params = BTreeMap::new();
            for word in words[1..].iter().filter(|w| w.contains('=')) {
                let (key, value) = word.split_once('=').expect("a parameter");
                if key.is_empty() || value.is_empty() {
                    return Err(format!("{at}: cannot read the parameter '{word}'"));
                }
                params.insert(key.to_lowercase(), value.to_string());
            }
            if words[1..].iter().skip_while(|w| !w.contains('=')).any(|w| !w.contains('=')) {
                return Err(format!("{at}: a net or cell after the parameters"));
            }
            cell.instances.push(Instance {
                name: words[0][1..].to_string(),
                nets: nets.iter().map(|n| n.to_string()).collect(),
                target: target.to_string(),
                params,
            });
        } else {
            return Err(format!("{at}: '{}' is not a subcircuit instance, a comment, .subckt or .ends", words[0]));
        }
    }
    if let Some(cell) = open {
        return Err(format!("{file}: .subckt {} is never closed", cell.name));
    }
    Ok(out)
}

/// The .spice files of a folder, in the order of their names.
pub fn spice_files(folder: &Path) -> Result<Vec<PathBuf>, String> {
    let entries = std::fs::read_dir(folder).map_err(|e| format!("{}: {e}", folder.display()))?;
    let mut paths = Vec::new();
    for entry in entries {
        let path = entry.map_err(|e| format!("{}: {e}", folder.display()))?.path();
        if path.extension().is_some_and(|x| x == "spice") {
            paths.push(path);
        }
    }
    paths.sort();
    Ok(paths)
}

/// Reads the subcircuits of every .spice file in a folder, each defined once.
pub fn read_folder(folder: &Path) -> Result<BTreeMap<String, Subckt>, String> {
    let mut cells = BTreeMap::new();
    for path in spice_files(folder)? {
        let text = std::fs::read_to_string(&path).map_err(|e| format!("{}: {e}", path.display()))?;
        for cell in parse(&text, &path.display().to_string())? {
            if cells.contains_key(&cell.name) {
                return Err(format!("{}: {} is defined twice", path.display(), cell.name));
            }
            cells.insert(cell.name.clone(), cell);
        }
    }
    Ok(cells)
}

fn micrometres(instance: &Instance, key: &str, cell: &str) -> Result<f64, String> {
    let text = instance.params.get(key).ok_or_else(|| format!("{cell}: X{} has no {key}", instance.name))?;
    text.parse::<f64>().map_err(|_| format!("{cell}: X{} has {key}={text}, not a number", instance.name))
}

/// Checks that the amplifier holds group cells and MIM cells only, that every device of the
/// record is drawn in exactly one group cell with its fingers, finger size and nets, that every
/// other kit device of a group cell is a dummy, and that each capacitor has its units and nets.
/// Gives a report of what each cell holds.
pub fn check(cells: &BTreeMap<String, Subckt>, top: &str, record: &Record) -> Result<String, String> {
    let amp = cells.get(top).ok_or_else(|| format!("no .subckt {top} in the netlists"))?;
    let mut report = String::new();

    // The amplifier places project cells only, each with all of its ports
    for instance in &amp.instances {
        if instance.target.starts_with(KIT_PREFIX) {
            return Err(format!("{top}: X{} is a loose kit device ({}); every device belongs in a group cell", instance.name, instance.target));
        }
        let cell = cells.get(&instance.target).ok_or_else(|| format!("{top}: X{} places {}, which no netlist defines", instance.name, instance.target))?;
        if cell.ports.len() != instance.nets.len() {
            return Err(format!("{top}: X{} gives {} nets to the {} ports of {}", instance.name, instance.nets.len(), cell.ports.len(), cell.name));
        }
        if !instance.params.is_empty() {
            return Err(format!("{top}: X{} passes parameters to {}", instance.name, cell.name));
        }
        for inner in &cell.instances {
            if !inner.target.starts_with(KIT_PREFIX) {
                return Err(format!("{}: X{} places {}, a group cell holds kit devices only", cell.name, inner.name, inner.target));
            }
        }
    }

    // Where each finger of the cells that the amplifier places sits, with its nets on the
    // amplifier's level
    struct Finger<'a> {
        cell: &'a str,
        instance: &'a Instance,
        nets: Vec<String>,
    }
    let mut fingers: BTreeMap<&str, Vec<Finger>> = BTreeMap::new();
    for placed in &amp.instances {
        let cell = &cells[&placed.target];
        let net_of = |net: &String| -> String {
            match cell.ports.iter().position(|p| p == net) {
                Some(k) => placed.nets[k].clone(),
                None => format!("{}/{net}", placed.name),
            }
        };
        for inner in &cell.instances {
            let mos = inner.target != DeviceKind::CapMimM3.model();
            let Some(device) = device_of(&inner.name).filter(|_| mos) else {
                if mos && !inner.name.starts_with("DUMMY_") {
                    return Err(format!("{}: X{} is neither a finger of a device nor a dummy", cell.name, inner.name));
                }
                continue;
            };
            fingers.entry(device).or_default().push(Finger { cell: &cell.name, instance: inner, nets: inner.nets.iter().map(net_of).collect() });
        }
    }

    // Every device of the record in exactly one cell, as the record sizes and joins it. A net
    // of the record that no instance of the amplifier carries lies inside the cell.
    let on_top = |net: &String| amp.instances.iter().any(|i| i.nets.contains(net));
    let mut holding: BTreeSet<&str> = BTreeSet::new();
    for (name, device) in &record.devices {
        let found = fingers.remove(name.as_str()).unwrap_or_default();
        let holders: BTreeSet<&str> = found.iter().map(|f| f.cell).collect();
        let cell = match holders.iter().collect::<Vec<_>>().as_slice() {
            [one] => **one,
            [] => return Err(format!("{name} is in no group cell of {top}")),
            _ => return Err(format!("{name} is drawn in {}, not in exactly one group cell", holders.iter().copied().collect::<Vec<_>>().join(" and "))),
        };
        let placements: Vec<&Instance> = amp.instances.iter().filter(|i| i.target == cell).collect();
        let [holder] = placements.as_slice() else {
            return Err(format!("{name}: its cell {cell} is placed {} times in {top}", placements.len()));
        };
        if found.len() as i64 != device.fingers {
            return Err(format!("{name}: {} fingers in {cell}, the record has {}", found.len(), device.fingers));
        }
        holding.insert(holder.name.as_str());
        let nets: Vec<String> = record
            .nets_of(name)
            .map_err(|e| e.to_string())?
            .iter()
            .map(|net| if on_top(net) { net.clone() } else { format!("{}/{}", holder.name, net.to_uppercase()) })
            .collect();
        for finger in &found {
            let x = finger.instance;
            if x.target != device.kind.model() {
                return Err(format!("{}: X{} is a {}, the record has {}", finger.cell, x.name, x.target, device.kind.model()));
            }
            let (w, l) = (micrometres(x, "w", finger.cell)?, micrometres(x, "l", finger.cell)?);
            let (want_w, want_l) = (device.finger_width() as f64 * 1e-3, device.l as f64 * 1e-3);
            if (w - want_w).abs() > 1e-6 || (l - want_l).abs() > 1e-6 {
                return Err(format!("{}: X{} is {w}/{l} um, the record's finger is {want_w}/{want_l} um", finger.cell, x.name));
            }
            if finger.nets != nets {
                return Err(format!("{}: X{} is on {:?} in {top}, the record has {:?}", finger.cell, x.name, finger.nets, nets));
            }
        }
        let plural = if found.len() == 1 { "" } else { "s" };
        let _ = writeln!(report, "{name}: {} finger{plural} of {} in {cell}", found.len(), device.kind.model());
    }
    if let Some((name, found)) = fingers.iter().next() {
        return Err(format!("{}: {name} is no device of the record", found[0].cell));
    }

    // Each capacitor as an instance of a MIM cell with the record's units and plates
    for (name, cap) in &record.capacitors {
        let instance = amp.instances.iter().find(|i| i.name == *name).ok_or_else(|| format!("{top}: no instance X{name} for the capacitor {name}"))?;
        let cell = &cells[&instance.target];
        let units = cell.instances.iter().filter(|i| i.target == DeviceKind::CapMimM3.model()).count() as i64;
        if units != cap.units || units != cell.instances.len() as i64 {
            return Err(format!("{name}: {} holds {units} MIM units among {} instances, the record has {}", cell.name, cell.instances.len(), cap.units));
        }
        let nets = record.nets_of(name).map_err(|e| e.to_string())?;
        if instance.nets != nets {
            return Err(format!("{top}: X{name} is on {:?}, the record has {:?}", instance.nets, nets));
        }
        let _ = writeln!(report, "{name}: {units} units of {} in {}", DeviceKind::CapMimM3.model(), cell.name);
    }

    // Nothing else is placed
    for instance in &amp.instances {
        if !holding.contains(instance.name.as_str()) && !record.capacitors.contains_key(&instance.name) {
            return Err(format!("{top}: X{} places {}, which holds no device or capacitor of the record", instance.name, instance.target));
        }
    }
    Ok(report)
}
