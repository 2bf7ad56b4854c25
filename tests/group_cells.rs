// Group cells against their schematics and the shared drawing cells

use std::collections::BTreeMap;
use std::path::Path;

use gds21::{GdsElement, GdsLibrary};
use torab::build::{all_cells, check_library_size, Views, LIBRARY_BUDGET};
use torab::cells::bias::drain_plan;
use torab::cells::row::Slot;
use torab::cells::Built;
use torab::geometry::Rect;
use torab::pdk::Layer;
use torab::sizing::Record;
use torab::views::spice::Part;

fn record() -> Record {
    Record::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("designs/acbc.toml")).unwrap()
}

fn built() -> Vec<Built> {
    all_cells(&record()).unwrap()
}

fn cell(name: &str) -> Built {
    built().into_iter().find(|c| c.top == name).unwrap()
}

/// Type, finger width and length of every gate of a layout, read from the layers over it.
fn gates(cell: &Built) -> BTreeMap<(String, i64, i64), usize> {
    gates_of(&cell.lib.flatten(&cell.top))
}

fn gates_of(shapes: &[(Layer, Rect)]) -> BTreeMap<(String, i64, i64), usize> {
    let covered = |layer: Layer, gate: &Rect| {
        shapes.iter().any(|(l, r)| *l == layer && r.contains(gate))
    };
    let mut found = BTreeMap::new();
    for (layer, poly) in shapes {
        if *layer != Layer::Poly {
            continue;
        }
        for (other, diff) in shapes {
            let Some(gate) = (*other == Layer::Diff).then(|| poly.intersection(diff)).flatten() else { continue };
            let kind = match (covered(Layer::Psdm, &gate), covered(Layer::Nsdm, &gate), covered(Layer::Hvi, &gate)) {
                (true, false, false) if covered(Layer::Nwell, &gate) && covered(Layer::Lvtn, &gate) => "pfet_01v8_lvt",
                (false, true, false) if covered(Layer::Lvtn, &gate) && !covered(Layer::Lvid, &gate) => "nfet_01v8_lvt",
                (false, true, true) if covered(Layer::Lvtn, &gate) && covered(Layer::Lvid, &gate) => "nfet_03v3_nvt",
                _ => "unknown",
            };
            *found.entry((kind.to_string(), gate.height(), gate.width())).or_insert(0) += 1;
        }
    }
    found
}

fn schematic(cell: &Built) -> BTreeMap<(String, i64, i64), usize> {
    let mut found = BTreeMap::new();
    for element in &cell.circuit.elements {
        if let Part::Mos(device, _) = element.part {
            *found.entry((device.kind.short_name().to_string(), device.w, device.l)).or_insert(0) += 1;
        }
    }
    found
}

#[test]
fn every_cell_lists_each_gate_of_its_layout() {
    for cell in built() {
        if cell.top.starts_with("mim_") {
            continue;
        }
        let in_layout = gates(&cell);
        let expected = schematic(&cell);
        println!("{}: layout {in_layout:?}", cell.top);
        assert_eq!(in_layout, expected, "{}", cell.top);
    }
}

#[test]
fn bias_and_signal_cells_hold_every_finger_of_the_record() {
    let record = record();
    for (name, devices) in [
        ("pmirror", vec!["MBP", "M10"]),
        ("nmirror", vec!["MBN", "MFP", "Mxs", "Mys"]),
        ("reference", vec!["MP1", "MP2", "MFN", "MFC", "MN1", "MN2", "MPD"]),
        ("startup", vec!["MPU1", "MPU2", "MPU3", "MSU", "MR", "MRC"]),
        ("cascodes", vec!["M15", "M16", "Mx", "My", "MBC"]),
        ("gain", vec!["Mi0", "M2", "Ma"]),
        ("output", vec!["M30", "Mi", "M20", "Ma0", "Ma1", "M3"]),
    ] {
        let built = cell(name);
        for device in devices {
            let fingers = built.circuit.elements.iter().filter(|e| e.name.starts_with(&format!("{device}_"))).count();
            println!("{name}: {device} {fingers} fingers");
            assert_eq!(fingers as i64, record.device(device).unwrap().fingers, "{name}: {device}");
        }
    }

    // Diodes and the stack keep their nets
    let spice = cell("pmirror").circuit.to_spice();
    assert!(spice.contains("XMBP_1 PBIAS PBIAS VDD VDD"), "{spice}");
    assert!(spice.contains("XM10_1 TAIL PBIAS VDD VDD"), "{spice}");
    let spice = cell("startup").circuit.to_spice();
    assert!(spice.contains("XMPU2_1 PU2 VSS PU1 VDD"), "{spice}");
    assert!(spice.contains("XMSU_1 PGATE KICK NGATE VSS sky130_fd_pr__nfet_03v3_nvt"), "{spice}");
    let spice = cell("output").circuit.to_spice();
    assert!(spice.contains("XMa1_1 VA VA VDD VDD"), "{spice}");
    assert!(spice.contains("XMi_1 VI V1 VDD VDD"), "{spice}");
    assert!(spice.contains("XM3_1 OUT V2 VSS VSS"), "{spice}");
    let spice = cell("gain").circuit.to_spice();
    assert!(spice.contains("XMi0_1 VI VI VSS VSS"), "{spice}");
}

#[test]
fn cascode_pairs_share_their_drain_strips() {
    // M15 and My on either side of one n1a strip, M16 and Mx of one v1 strip, a dummy between
    let cascodes = cell("cascodes");
    let spice = cascodes.circuit.to_spice();
    for line in ["XM15_1 N1A NCAS F1 VSS", "XMy_1 N1A NCAS YS VSS", "XM16_1 V1 NCAS F2 VSS", "XMx_1 V1 NCAS XS VSS", "XMBC_1 NCAS NCAS VSS VSS"] {
        assert!(spice.contains(line), "{line} missing:\n{spice}");
    }
    // A shared drain strip is inner, so each side takes half of it: 0.5 um by 3.14 um
    let half = |name: &str| {
        let line = spice.lines().find(|l| l.starts_with(name)).unwrap();
        line.split_whitespace().find(|w| w.starts_with("ad=")).unwrap().to_string()
    };
    assert_eq!(half("XM15_1"), "ad=0.785");
    assert_eq!(half("XMy_1"), "ad=0.785");
    assert_eq!(half("XM16_1"), "ad=0.785");
    assert_eq!(half("XMx_1"), "ad=0.785");
    let dummies = spice.lines().filter(|l| l.starts_with("XDUMMY_")).count();
    assert_eq!(dummies, 5, "two end dummies in each row and one between the pairs");
}

#[test]
fn a_short_gate_takes_wider_strips() {
    // M3 is 5.47/0.15 um: its strips widen to 0.85 um for a 1 um pitch, the longer gates keep 0.5 um
    let output = cell("output");
    let shapes = output.lib.flatten("output");
    let in_layout = gates_of(&shapes);
    assert_eq!(in_layout.get(&("nfet_01v8_lvt".to_string(), 5470, 150)), Some(&4), "M3's two fingers and two dummies");
    let strips: Vec<&Rect> = shapes
        .iter()
        .filter(|(l, r)| *l == Layer::Diff && r.height() == 5470)
        .map(|(_, r)| r)
        .filter(|r| r.width() != 150)
        .collect();
    assert_eq!(strips.len(), 5);
    assert!(strips.iter().all(|r| r.width() == 850), "{strips:?}");
    assert!(output.lib.cells.contains_key("s5470w850"));
    let spice = output.circuit.to_spice();
    let m3 = spice.lines().find(|l| l.starts_with("XM3_1")).unwrap();
    println!("{m3}");
    assert!(m3.contains("ad=2.32475"), "half of a 0.85 by 5.47 um strip: {m3}");
}

/// Names of the cells that a cell's own GDS places, with how often.
fn references(gds: &GdsLibrary, parent: &str) -> BTreeMap<String, usize> {
    let mut found = BTreeMap::new();
    let top = gds.structs.iter().find(|s| s.name == parent).unwrap();
    for elem in &top.elems {
        let name = match elem {
            GdsElement::GdsStructRef(r) => &r.name,
            GdsElement::GdsArrayRef(r) => &r.name,
            _ => continue,
        };
        *found.entry(name.clone()).or_insert(0) += 1;
    }
    found
}

#[test]
fn rows_of_one_finger_size_share_one_finger_cell() {
    // The reference cell's two pfet rows and two nfet rows each reference one gate cell
    let gds = GdsLibrary::from_bytes(Views::of(&cell("reference")).gds).unwrap();
    let refs = references(&gds, "reference");
    for name in ["pl4000x2500", "nl3795x2000"] {
        assert_eq!(gds.structs.iter().filter(|s| s.name == name).count(), 1, "{name}");
        assert_eq!(refs.get(name), Some(&2), "{name}: {refs:?}");
    }

    // The load and the reference draw 4/2.5 um pfets from the same cell
    let (load, reference) = (cell("load"), cell("reference"));
    assert_eq!(load.lib.cell("pl4000x2500"), reference.lib.cell("pl4000x2500"));
    assert!(references(&GdsLibrary::from_bytes(Views::of(&load).gds).unwrap(), "load").contains_key("pl4000x2500"));
}

#[test]
fn one_jumper_cell_serves_every_repeat() {
    // The pair's ABBA rows: every F1 drain jumper is an element of js2 arrays, each gate
    // bus gets one array per phase of the pattern, and no jumper is drawn loose
    let pair = cell("pair");
    let top = pair.lib.cell("pair");
    assert!(top.drawn().all(|(layer, _)| *layer != Layer::Via1), "a loose via1 in the pair's top cell");
    let elements = |name: &str| top.instances.iter().filter(|i| i.cell == name).map(|i| i.cols * i.rows).sum::<i64>();
    let arrays = |name: &str| top.instances.iter().filter(|i| i.cell == name).count();
    let f1_strips = pair.circuit.elements.iter().filter(|e| e.nets[0] == "F1").count() as i64;
    println!("js2: {} elements in {} arrays; jg0 in {} arrays", elements("js2"), arrays("js2"), arrays("jg0"));

    // Each F1 strip serves two fingers, a dummy at each end of the top row among them
    assert_eq!(2 * elements("js2"), f1_strips);
    assert_eq!(arrays("js2"), 2, "one array in each row");
    assert_eq!(arrays("jg0"), 4, "two phases of INN gates in each row");
    let m11 = record().device("M11").unwrap().fingers;
    assert_eq!(elements("jg0"), m11);
}

/// Every rectangle and path of a GDS file's top cell, references and arrays expanded.
fn read_back(bytes: Vec<u8>, top: &str) -> Vec<(Layer, Rect)> {
    let gds = GdsLibrary::from_bytes(bytes).unwrap();
    let layers: Vec<Layer> = [
        Layer::Nwell, Layer::Diff, Layer::Tap, Layer::Poly, Layer::Npc, Layer::Nsdm, Layer::Psdm, Layer::Lvtn,
        Layer::Hvi, Layer::Lvid, Layer::Licon, Layer::Li, Layer::Mcon, Layer::Met1, Layer::Via1, Layer::Met2,
    ]
    .to_vec();
    let mut out = Vec::new();
    let mut stack = vec![(top.to_string(), 0i64, 0i64, false)];
    while let Some((name, dx, dy, flip)) = stack.pop() {
        let place = |x: i64, y: i64| (dx + x, dy + if flip { -y } else { y });
        let cell = gds.structs.iter().find(|s| s.name == name).unwrap_or_else(|| panic!("{name} is not in the file"));
        for elem in &cell.elems {
            match elem {
                GdsElement::GdsBoundary(b) => {
                    let Some(layer) = layers.iter().find(|l| l.gds() == (b.layer, b.datatype)) else { continue };
                    let xs: Vec<i64> = b.xy.iter().map(|p| p.x as i64).collect();
                    let ys: Vec<i64> = b.xy.iter().map(|p| p.y as i64).collect();
                    let (x0, y0) = place(*xs.iter().min().unwrap(), *ys.iter().min().unwrap());
                    let (x1, y1) = place(*xs.iter().max().unwrap(), *ys.iter().max().unwrap());
                    out.push((*layer, Rect::new(x0, y0, x1, y1)));
                }
                GdsElement::GdsPath(p) => {
                    let Some(layer) = layers.iter().find(|l| l.gds() == (p.layer, p.datatype)) else { continue };
                    let half = p.width.unwrap() as i64 / 2;
                    let (a, b) = (&p.xy[0], &p.xy[1]);
                    let (ax, ay, bx, by) = (a.x as i64, a.y as i64, b.x as i64, b.y as i64);
                    let r = if ay == by { (ax.min(bx), ay - half, ax.max(bx), ay + half) } else { (ax - half, ay.min(by), ax + half, ay.max(by)) };
                    let (x0, y0) = place(r.0, r.1);
                    let (x1, y1) = place(r.2, r.3);
                    out.push((*layer, Rect::new(x0, y0, x1, y1)));
                }
                GdsElement::GdsStructRef(r) => {
                    let (x, y) = place(r.xy.x as i64, r.xy.y as i64);
                    let reflected = r.strans.as_ref().is_some_and(|t| t.reflected);
                    stack.push((r.name.clone(), x, y, flip != reflected));
                }
                GdsElement::GdsArrayRef(r) => {
                    let (cols, rows) = (r.cols as i64, r.rows as i64);
                    let step_x = ((r.xy[1].x - r.xy[0].x) as i64 / cols, (r.xy[1].y - r.xy[0].y) as i64 / cols);
                    let step_y = ((r.xy[2].x - r.xy[0].x) as i64 / rows, (r.xy[2].y - r.xy[0].y) as i64 / rows);
                    let reflected = r.strans.as_ref().is_some_and(|t| t.reflected);
                    for row in 0..rows {
                        for col in 0..cols {
                            let x = r.xy[0].x as i64 + col * step_x.0 + row * step_y.0;
                            let y = r.xy[0].y as i64 + col * step_x.1 + row * step_y.1;
                            let (x, y) = place(x, y);
                            stack.push((r.name.clone(), x, y, flip != reflected));
                        }
                    }
                }
                _ => {}
            }
        }
    }
    out
}

#[test]
fn native_device_is_read_back_as_nfet_03v3_nvt() {
    let startup = cell("startup");
    let shapes = read_back(Views::of(&startup).gds, "startup");
    let in_layout = gates_of(&shapes);
    assert_eq!(in_layout, gates(&startup), "the GDS file and the drawing disagree");
    let native: usize = in_layout.iter().filter(|((kind, ..), _)| kind == "nfet_03v3_nvt").map(|(_, n)| n).sum();
    println!("startup: {in_layout:?}");
    assert_eq!(in_layout.get(&("nfet_03v3_nvt".to_string(), 500, 800)), Some(&3), "MSU and its two dummies");
    assert_eq!(native, 3);
    assert!(!in_layout.keys().any(|(kind, ..)| kind == "unknown"));

    // The thick oxide covers only the native row
    let hvi: Vec<&Rect> = shapes.iter().filter(|(l, _)| *l == Layer::Hvi).map(|(_, r)| r).collect();
    for (layer, diff) in &shapes {
        if *layer == Layer::Diff && hvi.iter().any(|h| h.overlaps(diff)) {
            assert_eq!(diff.height(), 500, "thin-oxide diffusion {diff:?} under hvi");
        }
    }
}

#[test]
fn library_budget_edges() {
    assert_eq!(LIBRARY_BUDGET, 38_000);
    assert!(check_library_size(37_999).is_ok());
    assert!(check_library_size(38_000).is_ok());
    let e = check_library_size(38_001).unwrap_err();
    println!("{e}");
    assert!(e.contains("38001") && e.contains("38000"));
}

#[test]
fn pair_gds_is_within_its_budget() {
    let bytes = Views::of(&cell("pair")).gds.len();
    println!("pair: {bytes} bytes");
    assert!(bytes <= 9_000);
}

#[test]
fn drain_plans_put_odd_counts_at_the_ends() {
    // One odd device in an odd total takes the left end; the right end is a source
    let plan = drain_plan(&[(0, 7), (1, 4)]).unwrap();
    assert_eq!(plan[0], Slot::Drain(0));
    assert_eq!(plan[plan.len() - 1], Slot::Source);
    let drains = |d: usize| plan.iter().filter(|s| **s == Slot::Drain(d)).count();
    assert_eq!((drains(0), drains(1)), (4, 2));

    // Two odd devices take both ends, in the order given
    for (a, b) in [(0, 1), (1, 0)] {
        let plan = drain_plan(&[(a, 3), (b, 1)]).unwrap();
        assert_eq!(plan[0], Slot::Drain(a));
        assert_eq!(plan[plan.len() - 1], Slot::Drain(b));
    }

    // Even counts only: sources at both ends
    let plan = drain_plan(&[(0, 4), (1, 2)]).unwrap();
    assert_eq!((plan[0], plan[plan.len() - 1]), (Slot::Source, Slot::Source));

    // Three odd devices, or an odd total with none or two, cannot share drains
    assert!(drain_plan(&[(0, 1), (1, 1), (2, 1)]).is_err());
    assert!(drain_plan(&[(0, 2), (1, 3), (2, 4), (3, 3), (4, 1)]).is_err());
    assert!(drain_plan(&[]).is_err());
}
