// Views of the built cells

use std::collections::BTreeMap;
use std::path::Path;

use gds21::{GdsElement, GdsLibrary};
use torab::build::{all_cells, Views};
use torab::pdk::Layer;
use torab::sizing::Record;
use torab::views::spice::Part;
use torab::views::{check_view_size, VIEW_LIMIT_BYTES};

fn built() -> Vec<torab::cells::Built> {
    let record = Record::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("designs/acbc.toml")).unwrap();
    all_cells(&record).unwrap()
}

#[test]
fn size_limit_edges() {
    assert_eq!(VIEW_LIMIT_BYTES, 51_200);
    assert!(check_view_size("edge", 51_199).is_ok());
    assert!(check_view_size("edge", 51_200).is_err());
    assert!(check_view_size("edge", 51_201).is_err());
}

#[test]
fn every_view_is_under_the_limit() {
    for cell in built() {
        let views = Views::of(&cell);
        for (path, bytes) in views.files() {
            println!("{path}: {} bytes", bytes.len());
            assert!(check_view_size(&path, bytes.len() as u64).is_ok());
        }
    }
}

#[test]
fn gds_holds_its_whole_hierarchy() {
    for cell in built() {
        let gds = GdsLibrary::from_bytes(Views::of(&cell).gds).unwrap();
        let names: Vec<&str> = gds.structs.iter().map(|s| s.name.as_str()).collect();
        println!("{}: {} cells", cell.top, names.len());
        assert_eq!(names.last(), Some(&cell.top.as_str()));
        for s in &gds.structs {
            for elem in &s.elems {
                let child = match elem {
                    GdsElement::GdsStructRef(r) => &r.name,
                    GdsElement::GdsArrayRef(r) => &r.name,
                    _ => continue,
                };
                assert!(names.contains(&child.as_str()), "{} places {child}, which the file lacks", s.name);
            }
        }
    }
}

/// Width and length of every gate in a flattened layout: poly over diffusion.
fn gates(cell: &torab::cells::Built) -> BTreeMap<(i64, i64), usize> {
    let shapes = cell.lib.flatten(&cell.top);
    let mut found = BTreeMap::new();
    for (layer, poly) in &shapes {
        if *layer != Layer::Poly {
            continue;
        }
        for (other, diff) in &shapes {
            if *other == Layer::Diff && poly.overlaps(diff) {
                let w = poly.y1.min(diff.y1) - poly.y0.max(diff.y0);
                let l = poly.x1.min(diff.x1) - poly.x0.max(diff.x0);
                *found.entry((w, l)).or_insert(0) += 1;
            }
        }
    }
    found
}

#[test]
fn pair_schematic_lists_every_gate_of_its_layout() {
    let cell = built().into_iter().find(|c| c.top == "pair").unwrap();
    let in_layout = gates(&cell);
    let mut in_schematic = BTreeMap::new();
    for element in &cell.circuit.elements {
        if let Part::Mos(device, _) = element.part {
            *in_schematic.entry((device.w, device.l)).or_insert(0) += 1;
        }
    }
    println!("layout {in_layout:?}, schematic {in_schematic:?}");
    assert_eq!(in_layout, in_schematic);

    // Every finger of each side, and 4 dummies that share a drain strip
    let record = Record::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("designs/acbc.toml")).unwrap();
    let m11 = record.device("M11").unwrap();
    let count = |prefix: &str| cell.circuit.elements.iter().filter(|e| e.name.starts_with(prefix)).count();
    let fingers = m11.fingers as usize;
    assert_eq!((count("M11_"), count("M12_"), count("DUMMY_")), (fingers, fingers, 4));
    let spice = cell.circuit.to_spice();
    let size = format!("w={} l={}", m11.finger_width() as f64 / 1000.0, m11.l as f64 / 1000.0);

    // Strips of 0.5 by 10 um: 2.5 um2 and 10.5 um for a finger's half, 5 um2 and 21 um for a whole end strip
    assert_eq!(m11.finger_width(), 10_000);
    let inner = "ad=2.5 as=2.5 pd=10.5 ps=10.5";
    let outer = "ad=2.5 as=5 pd=10.5 ps=21";
    assert!(spice.contains(&format!("XM11_1 F1 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt {size} {inner}\n")), "{spice}");
    assert!(spice.contains(&format!("XDUMMY_1 F1 TAIL TAIL TAIL sky130_fd_pr__pfet_01v8_lvt {size} {outer}\n")), "{spice}");
}

#[test]
fn every_port_is_labelled_in_the_top_cell() {
    for cell in built() {
        let top = cell.lib.cell(&cell.top);
        for port in &cell.circuit.ports {
            assert!(top.pins.iter().any(|p| &p.net == port), "{}: port {port} has no pin", cell.top);
        }
        for pin in &top.pins {
            assert!(cell.circuit.ports.contains(&pin.net), "{}: pin {} is no port", cell.top, pin.net);
        }
    }
}
