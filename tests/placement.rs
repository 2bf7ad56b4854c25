// Placement of the amplifier's cells in the floorplan

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use gds21::{GdsElement, GdsLibrary};
use torab::build::{all_cells, check_placement_file, LIBRARY_BUDGET};
use torab::cells::placement::{check, place, placement, required, Floorplan, Placed, HALO, TOP};
use torab::cells::Built;
use torab::geometry::{Rect, Transform};
use torab::sizing::Record;
use torab::views::gds;

fn record() -> Record {
    Record::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("designs/acbc.toml")).unwrap()
}

fn built() -> Vec<Built> {
    all_cells(&record()).unwrap()
}

fn placed() -> Vec<Placed> {
    placement(&built(), &Floorplan::plan()).unwrap().1
}

fn find<'a>(placed: &'a [Placed], instance: &str) -> &'a Placed {
    placed.iter().find(|p| p.slot.instance == instance).unwrap()
}

fn temp(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("torab_placement_{name}_{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    dir.join(format!("{TOP}.gds"))
}

#[test]
fn the_plan_places_every_cell_in_its_column() {
    let placed = placed();
    for p in &placed {
        println!("{:10} {:9} {:?} flip {}", p.slot.instance, p.slot.cell, p.outline, p.slot.flip);
    }
    assert_eq!(placed.len(), required().len());

    // Columns from left to right, the bias cells below all of them
    let right_of = |a: &str, b: &str| find(&placed, a).outline.x0 >= find(&placed, b).outline.x1 + 2 * HALO;
    let above = |a: &str, b: &str| find(&placed, a).outline.y0 >= find(&placed, b).outline.y1 + 2 * HALO;
    for (a, b) in [("Cm", "sinks"), ("Ca", "pair"), ("output", "Cm"), ("gain", "Ca"), ("reference", "pmirror"), ("startup", "reference")] {
        assert!(right_of(a, b), "{a} is not right of {b}");
    }
    for (a, b) in [("load", "cascodes"), ("cascodes", "pair"), ("pair", "sinks"), ("sinks", "nmirror"), ("Cm", "Cx"), ("Cx", "Ca"), ("output", "gain")] {
        assert!(above(a, b), "{a} is not above {b}");
    }
    for column in ["nmirror", "Ca", "gain"] {
        for bias in ["pmirror", "reference", "startup"] {
            assert!(above(column, bias), "{column} is not above {bias}");
        }
    }

    // Ca at the level of the gain cell, on one base line
    let (ca, gain) = (find(&placed, "Ca"), find(&placed, "gain"));
    assert_eq!(ca.outline.y0, gain.outline.y0);
}

#[test]
fn pins_of_ca_and_the_right_column_face_each_other() {
    let built = built();
    let placed = placed();
    let pin_x = |instance: &str, net: &str| {
        let p = find(&placed, instance);
        let cell = built.iter().find(|b| b.top == p.slot.cell).unwrap();
        let pin = cell.lib.cell(&cell.top).pins.iter().find(|pin| pin.net == net).unwrap().rect;
        let at = p.at.apply(&pin);
        (at.x0, at.x1, p.outline)
    };

    // Ca's bottom plate (va) lies on its right edge, facing the gain cell
    let (x0, x1, ca) = pin_x("Ca", "BOT");
    assert_eq!(x1, ca.x1);
    assert!(x0 > (ca.x0 + ca.x1) / 2);

    // The gain and output cells have their pins on their left edge, facing Ca
    for (instance, net) in [("gain", "V2"), ("gain", "VA"), ("output", "V2"), ("output", "VA"), ("output", "OUT")] {
        let (x0, _, outline) = pin_x(instance, net);
        println!("{instance} {net}: pin from {x0}, cell {outline:?}");
        assert_eq!(x0, outline.x0, "{instance} {net}");
    }

    // Cm's bottom plate (OUT) faces the output cell too; the first stage's pins face the MIM column
    let (_, x1, cm) = pin_x("Cm", "BOT");
    assert_eq!(x1, cm.x1);
    let (_, x1, load) = pin_x("load", "V1");
    assert_eq!(x1, load.x1);
}

#[test]
fn the_size_is_the_sum_of_the_columns() {
    // The width is the widest cell of each column and the gaps between them, the height the
    // bottom strip's tallest cell and the tallest column, each gap twice the halo
    let built = built();
    let size = |name: &str| {
        let b = built.iter().find(|b| b.top == name).unwrap().lib.bbox(name);
        (b.width(), b.height())
    };
    let gap = 2 * HALO;
    let plan = Floorplan::plan();
    let column_width = |c: &[torab::cells::placement::Slot]| c.iter().map(|s| size(&s.cell).0).max().unwrap();
    let column_height = |c: &[torab::cells::placement::Slot]| c.iter().map(|s| size(&s.cell).1).sum::<i64>() + gap * (c.len() as i64 - 1);
    let width = column_width(&plan.left) + column_width(&plan.middle) + column_width(&plan.right) + 2 * gap;
    let strip = plan.bottom.iter().map(|s| size(&s.cell).0).sum::<i64>() + gap * (plan.bottom.len() as i64 - 1);
    let base = plan.bottom.iter().map(|s| size(&s.cell).1).max().unwrap() + gap;
    let height = base + [&plan.left, &plan.middle, &plan.right].iter().map(|c| column_height(c)).max().unwrap();

    let (lib, _) = placement(&built, &plan).unwrap();
    let bbox = lib.bbox(TOP);
    println!("placement {bbox:?}: {} x {} nm by hand", width.max(strip), height);
    assert_eq!(bbox, Rect::new(0, 0, width.max(strip), height));
}

#[test]
fn overlapping_halos_are_refused() {
    let placed = placed();

    // Two cells edge to edge at twice the halo pass; 5 nm closer, their halos overlap
    let mut moved = placed.clone();
    let (cx, cm) = (find(&placed, "Cx").outline, find(&placed, "Cm").outline);
    let shift = cm.y0 - cx.y1 - 2 * HALO;
    assert_eq!(shift, 0, "Cm stands twice the halo above Cx");
    let k = moved.iter().position(|p| p.slot.instance == "Cm").unwrap();
    moved[k].outline = Transform::shift(0, -5).apply(&cm);
    let e = check(&moved).unwrap_err();
    println!("{e}");
    assert!(e.contains("Cm") && e.contains("Cx") && e.contains("overlap"));

    // The same in the other order of the list
    moved.reverse();
    let e = check(&moved).unwrap_err();
    assert!(e.contains("Cm") && e.contains("Cx"));
}

#[test]
fn a_cell_missing_from_the_floorplan_fails() {
    let built = built();
    let mut plan = Floorplan::plan();
    plan.bottom.retain(|s| s.instance != "startup");
    let e = placement(&built, &plan).unwrap_err();
    println!("{e}");
    assert!(e.contains("startup") && e.contains("not in the floorplan"));

    // Cx left out: mim_cm is still placed for Cm, but the instance is missing
    let mut plan = Floorplan::plan();
    plan.middle.retain(|s| s.instance != "Cx");
    let e = placement(&built, &plan).unwrap_err();
    assert!(e.contains("Cx"));

    // A cell placed twice, or one that the amplifier does not have
    let mut plan = Floorplan::plan();
    let gain = plan.right[1].clone();
    plan.right.push(gain);
    assert!(placement(&built, &plan).unwrap_err().contains("2 times"));
    let sizes: BTreeMap<String, (i64, i64)> = BTreeMap::new();
    assert!(place(&Floorplan::plan(), &sizes).unwrap_err().contains("no cell"));
}

#[test]
fn the_placement_file_is_checked_from_disk() {
    let built = built();
    let (lib, _) = placement(&built, &Floorplan::plan()).unwrap();
    let bytes = gds::to_bytes(&lib, TOP);
    let path = temp("good");
    std::fs::write(&path, &bytes).unwrap();
    let size = check_placement_file(&path).unwrap();
    println!("placement: {size} bytes against {LIBRARY_BUDGET}");
    assert_eq!(size, bytes.len());
    assert!(size <= LIBRARY_BUDGET);

    // Missing, garbled, or without a cell of the amplifier
    let e = check_placement_file(&temp("missing").with_file_name("nokit.gds")).unwrap_err();
    println!("{e}");
    assert!(e.contains("cannot read"));
    let path = temp("garbled");
    std::fs::write(&path, b"HEADER 600\nnot a stream file").unwrap();
    assert!(check_placement_file(&path).unwrap_err().contains("not a GDS file"));
    let mut short = lib.clone();
    short.cells.get_mut(TOP).unwrap().instances.retain(|i| i.cell != "startup");
    let path = temp("short");
    std::fs::write(&path, gds::to_bytes(&short, TOP)).unwrap();
    let e = check_placement_file(&path).unwrap_err();
    println!("{e}");
    assert!(e.contains("startup"));
}

#[test]
fn a_flipped_cell_is_written_as_a_reflection_turned_by_180_degrees() {
    // GDS reflects y first and then turns: x -> -x, y -> y is reflected with angle 180
    let built = built();
    let (lib, placed) = placement(&built, &Floorplan::plan()).unwrap();
    let gds = GdsLibrary::from_bytes(gds::to_bytes(&lib, TOP)).unwrap();
    let top = gds.structs.iter().find(|s| s.name == TOP).unwrap();
    let gain = find(&placed, "gain");
    let size = built.iter().find(|b| b.top == "gain").unwrap().lib.bbox("gain");
    let reference = top
        .elems
        .iter()
        .find_map(|e| match e {
            GdsElement::GdsStructRef(r) if r.name == "gain" => Some(r),
            _ => None,
        })
        .unwrap();
    let strans = reference.strans.as_ref().unwrap();
    assert!(strans.reflected);
    assert_eq!(strans.angle, Some(180.0));

    // The cell's corners (0, 0) and (w, h) land on the outline's right and left edges
    let (x, y) = (reference.xy.x as i64, reference.xy.y as i64);
    let turn = |px: i64, py: i64| (x - px, y + py);
    assert_eq!(turn(0, 0), (gain.outline.x1, gain.outline.y0));
    assert_eq!(turn(size.x1, size.y1), (gain.outline.x0, gain.outline.y1));
    let unflipped = top.elems.iter().any(|e| matches!(e, GdsElement::GdsStructRef(r) if r.name == "pair" && r.strans.is_none()));
    assert!(unflipped);
}
