// ACBC amplifier schematic

use crate::cells::row::Strips;
use crate::sizing::Record;
use crate::views::spice::Circuit;

/// Ports of the amplifier.
pub const PORTS: [&str; 5] = ["VDD", "VSS", "INP", "INN", "OUT"];

/// Devices that the primitive cells draw; every other device of the record is a kit device.
const IN_PRIMITIVES: [&str; 6] = ["M11", "M12", "M13", "M14", "M17", "M18"];

/// The amplifier as the primitive cells and one kit instance for each finger of every other device.
pub fn schematic(record: &Record) -> Result<Circuit, String> {
    let nets = |name: &str| -> Result<Vec<String>, String> { Ok(record.nets_of(name).map_err(|e| e.to_string())?.to_vec()) };
    let mut circuit = Circuit::new("acbc", "acbc: three-stage ACBC amplifier, unity-gain buffer on 200 pF", &PORTS);

    // Input pair, folding sinks and load mirror
    let (m11, m12) = (nets("M11")?, nets("M12")?);
    same("M11 and M12 sources", &m11[2], &m12[2])?;
    circuit.cell("pair", "pair", &[&m11[1], &m12[1], &m11[0], &m12[0], &m11[2], "VSS"]);
    let (m13, m14) = (nets("M13")?, nets("M14")?);
    same("M13 and M14 gates", &m13[1], &m14[1])?;
    same("M13 and M14 sources", &m13[2], &m14[2])?;
    circuit.cell("sinks", "sinks", &[&m13[1], &m13[0], &m14[0], &m13[2]]);
    let (m17, m18) = (nets("M17")?, nets("M18")?);
    same("M17 diode", &m17[0], &m17[1])?;
    same("M17 drain and M18 gate", &m17[0], &m18[1])?;
    same("M17 and M18 sources", &m17[2], &m18[2])?;
    circuit.cell("load", "load", &[&m17[0], &m18[0], &m17[2]]);

    // Cm and Cx from the same array, then Ca
    let cm = record.capacitor("Cm").map_err(|e| e.to_string())?;
    let cx = record.capacitor("Cx").map_err(|e| e.to_string())?;
    if cm != cx {
        return Err(format!("Cx ({} units) must be drawn exactly as Cm ({} units)", cx.units, cm.units));
    }
    for (name, cell) in [("Cm", "mim_cm"), ("Cx", "mim_cm"), ("Ca", "mim_ca")] {
        let plates = nets(name)?;
        circuit.cell(name, cell, &[&plates[0], &plates[1]]);
    }

    // Every other device, one instance for each finger, its junctions those of a row of its own
    // with a drain at the left end. The group cells will draw these fingers with dummies at the
    // row ends. A dummy's half of an end strip stays on that strip's net, so the total on each
    // net of the device is the same, and only the rail gains the dummies' outer strips.
    for (name, device) in &record.devices {
        if IN_PRIMITIVES.contains(&name.as_str()) {
            continue;
        }
        let pins = nets(name)?;
        let strips = Strips::of(device);
        for finger in 1..=device.fingers {
            let junctions = strips.junctions(finger as usize - 1, finger % 2 == 1);
            circuit.finger(&format!("{name}_{finger}"), device, [&pins[0], &pins[1], &pins[2], &pins[3]], junctions);
        }
    }
    Ok(circuit)
}

/// Instance path of one finger of a device inside the amplifier, as ngspice names it.
pub fn finger_path(name: &str, finger: i64) -> String {
    let cell = match name {
        "M11" | "M12" => "xpair.",
        "M13" | "M14" => "xsinks.",
        "M17" | "M18" => "xload.",
        _ => "",
    };
    format!("{cell}x{}_{finger}", name.to_lowercase())
}

fn same(what: &str, a: &str, b: &str) -> Result<(), String> {
    if a == b {
        Ok(())
    } else {
        Err(format!("{what} must share a net, the record gives '{a}' and '{b}'"))
    }
}
