// Mirrors and MIM arrays

use std::collections::BTreeMap;
use std::path::Path;

use torab::build::all_cells;
use torab::cells::mim::{columns, UNIT_SPACE};
use torab::cells::mirror::interleave;
use torab::cells::Built;
use torab::pdk::{rule, Layer};
use torab::sizing::Record;
use torab::views::spice::Part;

fn record() -> Record {
    Record::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("designs/acbc.toml")).unwrap()
}

fn cell(name: &str) -> Built {
    all_cells(&record()).unwrap().into_iter().find(|c| c.top == name).unwrap()
}

fn count(pattern: &[usize], device: usize) -> i64 {
    pattern.iter().filter(|&&d| d == device).count() as i64
}

#[test]
fn interleave_alternates_shared_drains() {
    for (a, b) in [(8, 8), (5, 5), (2, 2), (1, 1)] {
        let pattern = interleave(a, b).unwrap();
        println!("{a} and {b}: {pattern:?}");
        assert_eq!((count(&pattern, 0), count(&pattern, 1)), (a, b));

        // Inner fingers pair up on shared drains, and the drains alternate
        let mut drains = vec![pattern[0]];
        for pair in pattern[1..pattern.len() - 1].chunks(2) {
            assert_eq!(pair[0], pair[1]);
            drains.push(pair[0]);
        }
        drains.push(*pattern.last().unwrap());
        assert!(drains.windows(2).all(|w| w[0] != w[1]), "{drains:?} does not alternate");
    }
}

#[test]
fn interleave_refuses_counts_that_cannot_alternate() {
    for (a, b) in [(0, 0), (3, 5), (5, 3), (6, 2), (2, 6)] {
        let message = interleave(a, b).unwrap_err();
        println!("{a} and {b}: {message}");
    }
}

#[test]
fn mirror_cells_list_every_gate_of_their_layout() {
    let record = record();
    for (name, a, b) in [("sinks", "M13", "M14"), ("load", "M17", "M18")] {
        let built = cell(name);
        let shapes = built.lib.flatten(&built.top);
        let mut in_layout = 0;
        for (layer, poly) in &shapes {
            if *layer == Layer::Poly {
                in_layout += shapes.iter().filter(|(l, d)| *l == Layer::Diff && poly.overlaps(d)).count();
            }
        }
        let mos = built.circuit.elements.iter().filter(|e| matches!(e.part, Part::Mos(..))).count();
        let named = |prefix: &str| built.circuit.elements.iter().filter(|e| e.name.starts_with(prefix)).count() as i64;
        println!("{name}: {in_layout} gates in the layout, {mos} in the schematic");
        assert_eq!(in_layout, mos);
        assert_eq!(named(&format!("{a}_")), record.device(a).unwrap().fingers);
        assert_eq!(named(&format!("{b}_")), record.device(b).unwrap().fingers);
        assert_eq!(named("DUMMY_"), 2, "{name}: a dummy at each end");
    }
}

#[test]
fn load_marks_its_diode() {
    let spice = cell("load").circuit.to_spice();
    assert!(spice.contains("XM17_1 N1A N1A VDD VDD"), "{spice}");
    assert!(spice.contains("XM18_1 V1 N1A VDD VDD"), "{spice}");
}

#[test]
fn mim_arrays_hold_the_record_units_apart_by_the_capm_rule() {
    let record = record();
    assert_eq!(UNIT_SPACE, rule::CAPM_2A);
    for (name, capacitor) in [("mim_cm", "Cm"), ("mim_ca", "Ca")] {
        let built = cell(name);
        let cap = record.capacitor(capacitor).unwrap();
        let shapes = built.lib.flatten(&built.top);
        let units: Vec<_> = shapes.iter().filter(|(l, _)| *l == Layer::Capm).map(|(_, r)| *r).collect();
        println!("{name}: {} units, {} in the record, {} columns", units.len(), cap.units, columns(cap.units));
        assert_eq!(units.len() as i64, cap.units);

        // Nearest neighbour of every unit
        let mut least = i64::MAX;
        for (i, a) in units.iter().enumerate() {
            assert_eq!((a.width(), a.height()), (cap.unit_w, cap.unit_l));
            for b in &units[i + 1..] {
                let dx = (b.x0 - a.x1).max(a.x0 - b.x1);
                let dy = (b.y0 - a.y1).max(a.y0 - b.y1);
                least = least.min(dx.max(dy));
            }
        }
        if units.len() > 1 {
            assert_eq!(least, rule::CAPM_2A, "{name}: units {least} nm apart");
        }

        // Nothing active below, and every unit inside both plates
        let mut by_layer: BTreeMap<Layer, usize> = BTreeMap::new();
        for (layer, _) in &shapes {
            *by_layer.entry(*layer).or_insert(0) += 1;
        }
        for layer in [Layer::Diff, Layer::Tap, Layer::Poly, Layer::Nwell, Layer::Li, Layer::Met1, Layer::Met2] {
            assert!(!by_layer.contains_key(&layer), "{name} draws {layer:?}");
        }
        let plate = |layer: Layer| shapes.iter().find(|(l, _)| *l == layer).unwrap().1;
        for unit in &units {
            assert!(plate(Layer::Met3).grow(-rule::CAPM_3).union(unit) == plate(Layer::Met3).grow(-rule::CAPM_3));
            assert!(plate(Layer::Met4).union(unit) == plate(Layer::Met4));
        }
        assert_eq!(built.circuit.elements.len() as i64, cap.units);
    }
}

#[test]
fn columns_make_the_smallest_square() {
    for (units, expected) in [(1, 1), (2, 2), (4, 2), (5, 3), (10, 4), (19, 5), (25, 5), (26, 6)] {
        assert_eq!(columns(units), expected, "{units} units");
    }
}
