// Amplifier schematic from group cells

use std::path::Path;

use torab::build::{all_cells, amplifier};
use torab::cells::acbc::{schematic, Hierarchy, GROUP_CELLS};
use torab::pdk::MimCap;
use torab::sizing::Record;
use torab::views::spice::Circuit;

fn record() -> Record {
    Record::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("designs/acbc.toml")).unwrap()
}

fn lines(record: &Record) -> Vec<String> {
    let built = all_cells(record).unwrap();
    amplifier(record, &built).unwrap().0.to_spice().lines().map(str::to_string).collect()
}

#[test]
fn group_cells_and_arrays_are_placed() {
    let text = lines(&record());
    for expected in [
        ".subckt acbc VDD VSS INP INN OUT",
        "Xpair INN INP f1 f2 tail VSS pair",
        "Xsinks nbias f1 f2 VSS sinks",
        "Xload n1a v1 VDD load",
        "Xcascodes ncas n1a v1 f1 ys f2 xs VSS cascodes",
        "Xgain vi v2 va VSS gain",
        "Xoutput v2 OUT pbias va v1 vi VSS VDD output",
        "Xstartup VDD ncas rs kick pgate ngate VSS startup",
        "XCm v1 OUT mim_cm",
        "XCx xs VDD mim_cm",
        "XCa v2 va mim_ca",
    ] {
        println!("looking for '{expected}'");
        assert!(text.iter().any(|l| l == expected), "'{expected}' missing");
    }
}

#[test]
fn no_kit_device_no_multiplier_and_no_ideal_element() {
    let text = lines(&record());
    let instances: Vec<&String> = text.iter().filter(|l| !l.starts_with('*') && !l.starts_with('.')).collect();
    assert_eq!(instances.len(), GROUP_CELLS.len() + 3);
    for line in instances {
        assert!(!line.to_lowercase().contains(" m="), "multiplier in '{line}'");
        assert!(line.starts_with('X'), "'{line}' is not a subcircuit instance");
        let cell = line.split_whitespace().last().unwrap();
        let known = GROUP_CELLS.contains(&cell) || ["mim_cm", "mim_ca"].contains(&cell);
        assert!(known, "'{line}' places '{cell}'");
    }
}

#[test]
fn probes_name_instances_of_the_group_cells() {
    let record = record();
    let built = all_cells(&record).unwrap();
    let (_, hierarchy) = amplifier(&record, &built).unwrap();
    for (name, cell, path) in [
        ("M11", "pair", "xpair.xm11_1"),
        ("M3", "output", "xoutput.xm3_2"),
        ("MBC", "cascodes", "xcascodes.xmbc_1"),
        ("MSU", "startup", "xstartup.xmsu_1"),
    ] {
        let finger = if name == "M3" { 2 } else { 1 };
        assert_eq!(hierarchy.finger_path(name, finger).unwrap(), path);
        let spice = built.iter().find(|b| b.top == cell).unwrap().circuit.to_spice().to_lowercase();
        let instance = path.rsplit('.').next().unwrap();
        assert!(spice.contains(&format!("\n{instance} ")), "{path} is not in {cell}");
    }

    // Nets on the amplifier's level keep their name, the pull-up stack's inner nets lie in startup
    assert_eq!(hierarchy.net_path("v2").unwrap(), "v2");
    assert_eq!(hierarchy.net_path("pu1").unwrap(), "xstartup.pu1");
    assert!(hierarchy.net_path("nokit").is_err());
    assert!(hierarchy.finger_path("M99", 1).is_err());
}

#[test]
fn a_device_in_no_group_cell_or_in_two_is_refused() {
    let record = record();
    let built = all_cells(&record).unwrap();
    let groups: Vec<Circuit> = built.iter().filter(|b| GROUP_CELLS.contains(&b.top.as_str())).map(|b| b.circuit.clone()).collect();
    let top = schematic(&record, &groups.iter().collect::<Vec<_>>()).unwrap();

    // MSU left out of the startup cell
    let mut missing = groups.clone();
    let startup = missing.iter_mut().find(|c| c.name == "startup").unwrap();
    startup.elements.retain(|e| !e.name.starts_with("MSU_"));
    let e = Hierarchy::of(&record, &top, &missing.iter().collect::<Vec<_>>()).unwrap_err();
    println!("{e}");
    assert!(e.contains("MSU") && e.contains("no group cell"));

    // M3's first finger also drawn in the gain cell
    let mut twice = groups.clone();
    let finger = twice.iter().find(|c| c.name == "output").unwrap().elements.iter().find(|e| e.name == "M3_1").unwrap().clone();
    twice.iter_mut().find(|c| c.name == "gain").unwrap().elements.push(finger);
    let e = Hierarchy::of(&record, &top, &twice.iter().collect::<Vec<_>>()).unwrap_err();
    println!("{e}");
    assert!(e.contains("M3") && e.contains("output") && e.contains("gain"));
}

#[test]
fn a_missing_group_cell_or_an_unknown_port_is_refused() {
    let record = record();
    let built = all_cells(&record).unwrap();
    let groups: Vec<&Circuit> = built.iter().filter(|b| b.top != "gain").map(|b| &b.circuit).collect();
    let e = schematic(&record, &groups).unwrap_err();
    println!("{e}");
    assert!(e.contains("gain"));

    let mut output = built.iter().find(|b| b.top == "output").unwrap().circuit.clone();
    output.ports.push("NOKIT".into());
    let mut groups: Vec<&Circuit> = built.iter().filter(|b| b.top != "output").map(|b| &b.circuit).collect();
    groups.push(&output);
    let e = schematic(&record, &groups).unwrap_err();
    println!("{e}");
    assert!(e.contains("NOKIT") && e.contains("output"));
}

#[test]
fn cx_unlike_cm_is_refused() {
    let mut record = record();
    let built = all_cells(&record).unwrap();
    let cm = record.capacitor("Cm").unwrap();
    record.capacitors.insert("Cx".into(), MimCap { units: cm.units - 1, ..cm });
    let groups: Vec<&Circuit> = built.iter().map(|b| &b.circuit).collect();
    let e = schematic(&record, &groups).unwrap_err();
    println!("{e}");
    assert!(e.contains("Cx") && e.contains("Cm"));
}
