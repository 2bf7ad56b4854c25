// Hierarchy check of the committed amplifier netlist

use std::path::{Path, PathBuf};

use torab::hierarchy::{check, parse, read_folder};
use torab::sizing::Record;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn record() -> Record {
    Record::read(&root().join("designs/acbc.toml")).unwrap()
}

/// A copy of the committed netlists in a folder of the test's own.
fn copy(test: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("torab_hierarchy_{test}_{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    for entry in std::fs::read_dir(root().join("cells")).unwrap() {
        let path = entry.unwrap().path();
        std::fs::copy(&path, dir.join(path.file_name().unwrap())).unwrap();
    }
    dir
}

fn edit(dir: &Path, file: &str, change: impl Fn(String) -> String) {
    let path = dir.join(file);
    let text = std::fs::read_to_string(&path).unwrap();
    let changed = change(text.clone());
    assert_ne!(text, changed, "the edit of {file} changed nothing");
    std::fs::write(&path, changed).unwrap();
}

fn checked(dir: &Path, record: &Record) -> Result<String, String> {
    let cells = read_folder(dir)?;
    check(&cells, "acbc", record)
}

#[test]
fn committed_netlists_pass() {
    let report = checked(&root().join("cells"), &record()).unwrap();
    println!("{report}");
    assert!(report.contains("M3: 2 fingers of sky130_fd_pr__nfet_01v8_lvt in output"));
    assert!(report.contains("MBC: 1 finger of sky130_fd_pr__nfet_01v8_lvt in cascodes"));
    assert!(report.contains("Cx: 17 units of sky130_fd_pr__cap_mim_m3_1 in mim_cm"));
    assert_eq!(report.lines().count(), record().devices.len() + record().capacitors.len());
}

#[test]
fn a_loose_kit_device_fails() {
    let dir = copy("loose");
    edit(&dir, "acbc.spice", |t| {
        t.replace(".ends acbc", "XM3_3 OUT v2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.47 l=0.15\n.ends acbc")
    });
    let e = checked(&dir, &record()).unwrap_err();
    println!("{e}");
    assert!(e.contains("XM3_3") && e.contains("loose kit device"));
}

#[test]
fn an_ideal_element_or_a_garbled_line_fails() {
    let dir = copy("ideal");
    edit(&dir, "acbc.spice", |t| t.replace(".ends acbc", "Cload OUT VSS 200p\n.ends acbc"));
    let e = checked(&dir, &record()).unwrap_err();
    println!("{e}");
    assert!(e.contains("Cload") && e.contains("acbc.spice:"));

    let dir = copy("garbled");
    edit(&dir, "gain.spice", |t| t.replace(".ends gain", "+ w=1\n.ends gain"));
    let e = checked(&dir, &record()).unwrap_err();
    println!("{e}");
    assert!(e.contains("gain.spice:"));

    assert!(parse(".subckt a X\nXb X c\n", "open.spice").unwrap_err().contains("never closed"));
    assert!(parse(".subckt a X\nXb X c w=\n.ends a\n", "empty.spice").unwrap_err().contains("w="));
}

#[test]
fn a_missing_cell_file_fails() {
    let dir = copy("missing");
    std::fs::remove_file(dir.join("output.spice")).unwrap();
    let e = checked(&dir, &record()).unwrap_err();
    println!("{e}");
    assert!(e.contains("output") && e.contains("no netlist defines"));

    let e = checked(&dir.join("nokit"), &record()).unwrap_err();
    println!("{e}");
    assert!(e.contains("nokit"));
}

#[test]
fn a_device_in_two_cells_or_short_of_fingers_fails() {
    // M3's first finger drawn in the gain cell too
    let dir = copy("twice");
    let finger = std::fs::read_to_string(dir.join("output.spice")).unwrap().lines().find(|l| l.starts_with("XM3_1 ")).unwrap().to_string();
    let moved = finger.replace("XM3_1 OUT", "XM3_1 V2");
    edit(&dir, "gain.spice", |t| t.replace(".ends gain", &format!("{moved}\n.ends gain")));
    let e = checked(&dir, &record()).unwrap_err();
    println!("{e}");
    assert!(e.contains("M3") && e.contains("exactly one"));

    // One finger of M30 left out
    let dir = copy("short");
    edit(&dir, "output.spice", |t| t.lines().filter(|l| !l.starts_with("XM30_33 ")).map(|l| format!("{l}\n")).collect());
    let e = checked(&dir, &record()).unwrap_err();
    println!("{e}");
    assert!(e.contains("M30") && e.contains("32 fingers"));
}

#[test]
fn nets_and_sizes_other_than_the_record_fail() {
    // The sinks on different gates in the record, and M3 at another length in its cell
    let mut changed = record();
    changed.nets.get_mut("M14").unwrap()[1] = "ncas".into();
    let e = checked(&root().join("cells"), &changed).unwrap_err();
    println!("{e}");
    assert!(e.contains("XM14_1") && e.contains("ncas"));

    let dir = copy("length");
    edit(&dir, "output.spice", |t| t.replace("XM3_2 OUT V2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.47 l=0.15", "XM3_2 OUT V2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.47 l=0.18"));
    let e = checked(&dir, &record()).unwrap_err();
    println!("{e}");
    assert!(e.contains("XM3_2") && e.contains("0.18"));
}

#[test]
fn capacitors_keep_their_units_and_plates() {
    let dir = copy("plates");
    edit(&dir, "acbc.spice", |t| t.replace("XCa v2 va mim_ca", "XCa va v2 mim_ca"));
    let e = checked(&dir, &record()).unwrap_err();
    println!("{e}");
    assert!(e.contains("XCa"));

    let dir = copy("units");
    edit(&dir, "mim_ca.spice", |t| t.lines().filter(|l| !l.starts_with("XC10 ")).map(|l| format!("{l}\n")).collect());
    let e = checked(&dir, &record()).unwrap_err();
    println!("{e}");
    assert!(e.contains("Ca") && e.contains("9 MIM units"));
}
