// Thick-oxide rules of the native device

use std::path::Path;

use torab::build::all_cells;
use torab::geometry::{Library, Rect};
use torab::pdk::Layer;
use torab::sizing::Record;
use torab::thick_oxide::{check, violations};

/// A native finger of 0.5/0.8 um between two strips, with a thin-oxide tap to its right.
/// Every margin is given, so a case can move one of them past its rule.
struct Case {
    hvi_margin: i64,
    lvtn_margin: i64,
    tap_gap: i64,
    head_above_hvi: i64,
    gate_length: i64,
    lvid: bool,
}

impl Case {
    fn clean() -> Case {
        Case { hvi_margin: 180, lvtn_margin: 180, tap_gap: 180, head_above_hvi: 0, gate_length: 800, lvid: true }
    }

    fn shapes(&self) -> Vec<(Layer, Rect)> {
        let l = self.gate_length;
        let strips = [Rect::new(0, 0, 500, 500), Rect::new(500 + l, 0, 1000 + l, 500)];
        let gate = Rect::new(500, 0, 500 + l, 500);
        let poly = Rect::new(500, -130, 500 + l, 1000);
        let diffusion = Rect::new(0, 0, 1000 + l, 500);
        let hvi = Rect::new(-self.hvi_margin, -self.hvi_margin, 1000 + l + self.hvi_margin, 1000 - self.head_above_hvi);
        let mut shapes = vec![
            (Layer::Diff, strips[0]),
            (Layer::Diff, strips[1]),
            (Layer::Diff, gate),
            (Layer::Poly, poly),
            (Layer::Nsdm, diffusion.grow(125)),
            (Layer::Lvtn, diffusion.grow(self.lvtn_margin)),
            (Layer::Hvi, hvi),
            (Layer::Tap, Rect::new(hvi.x1 + self.tap_gap, 0, hvi.x1 + self.tap_gap + 500, 500)),
        ];
        if self.lvid {
            shapes.push((Layer::Lvid, gate.grow(100)));
        }
        shapes
    }
}

fn found(case: &Case) -> Vec<String> {
    let found = violations(&case.shapes());
    println!("{found:?}");
    found
}

#[test]
fn clean_native_finger_passes() {
    assert!(found(&Case::clean()).is_empty());
}

#[test]
fn hvi_enclosure_of_the_diffusion_just_past_its_rule_fails() {
    assert!(found(&Case { hvi_margin: 185, ..Case::clean() }).is_empty());
    let broken = found(&Case { hvi_margin: 175, tap_gap: 185, ..Case::clean() });
    assert!(broken.iter().any(|v| v.starts_with("hvdifftap.22")), "{broken:?}");
}

#[test]
fn thin_tap_just_inside_its_spacing_fails() {
    let broken = found(&Case { tap_gap: 175, ..Case::clean() });
    assert_eq!(broken.len(), 1);
    assert!(broken[0].starts_with("hvdifftap.23") && broken[0].contains("0.175 um"), "{broken:?}");
    let touching = found(&Case { tap_gap: 0, ..Case::clean() });
    assert!(touching.iter().any(|v| v.starts_with("hvdifftap.23")), "{touching:?}");
}

#[test]
fn gate_head_above_the_thick_oxide_fails() {
    let broken = found(&Case { head_above_hvi: 5, ..Case::clean() });
    assert!(broken.iter().any(|v| v.starts_with("hvpoly.14")), "{broken:?}");
}

#[test]
fn lvtn_enclosure_just_past_its_rule_fails() {
    let broken = found(&Case { lvtn_margin: 175, ..Case::clean() });
    assert!(broken.iter().any(|v| v.starts_with("lvtn.4b")), "{broken:?}");
}

#[test]
fn short_thick_gate_fails() {
    assert!(found(&Case { gate_length: 500, ..Case::clean() }).is_empty());
    let broken = found(&Case { gate_length: 495, ..Case::clean() });
    assert!(broken.iter().any(|v| v.starts_with("hvpoly.13")), "{broken:?}");
}

#[test]
fn thick_gate_without_the_native_marker_fails() {
    let broken = found(&Case { lvid: false, ..Case::clean() });
    assert!(broken.iter().any(|v| v.starts_with("native marker")), "{broken:?}");
}

#[test]
fn every_built_cell_keeps_the_rules_and_a_missing_cell_fails() {
    let record = Record::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("designs/acbc.toml")).unwrap();
    for cell in all_cells(&record).unwrap() {
        println!("{}: checked", cell.top);
        check(&cell.lib, &cell.top).unwrap();
    }
    assert!(check(&Library::new(), "startup").unwrap_err().contains("no cell startup"));
}
