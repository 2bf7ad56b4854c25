// Layout check on built cells and broken variants

use std::path::{Path, PathBuf};
use std::process::Command;

use torab::build::all_cells;
use gds21::{GdsElement, GdsLibrary};
use torab::cells::ring::{NTAP_TILE, PTAP_TILE};
use torab::cells::Built;
use torab::geometry::{Cell, Instance, Library, Pin, Rect, Transform};
use torab::pdk::{Layer, GRID};
use torab::sizing::Record;
use torab::views::{gds, lef};

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn cell(name: &str) -> Built {
    let record = Record::read(&root().join("designs/acbc.toml")).unwrap();
    all_cells(&record).unwrap().into_iter().find(|c| c.top == name).unwrap()
}

fn folder(test: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("torab_layout_{test}_{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn write(dir: &Path, built: &Built) {
    write_library(dir, &built.lib, &built.top);
}

fn write_library(dir: &Path, lib: &Library, top: &str) {
    std::fs::write(dir.join(format!("{top}.gds")), gds::to_bytes(lib, top)).unwrap();
    std::fs::write(dir.join(format!("{top}.lef")), lef::to_text(lib, top)).unwrap();
}

/// Runs the check on one cell in `dir`; returns the exit code and what it printed.
fn check(dir: &Path, name: &str, expect: &Path) -> (i32, String) {
    let python = std::env::var("PYTHON_EXE").expect("PYTHON_EXE must name a Python with the klayout module");
    let output = Command::new(python)
        .arg(root().join("checks/layout_check.py"))
        .arg("--expect")
        .arg(expect)
        .arg("--gds")
        .arg(dir)
        .arg("--lef")
        .arg(dir)
        .arg(name)
        .output()
        .expect("the layout check runs");
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    println!("{text}");
    (output.status.code().unwrap_or(-1), text)
}

fn expectations() -> PathBuf {
    root().join("checks/layout.toml")
}

fn run(test: &str, built: &Built) -> (i32, String) {
    let dir = folder(test);
    write(&dir, built);
    let result = check(&dir, &built.top, &expectations());
    let _ = std::fs::remove_dir_all(&dir);
    result
}

/// Removes the right side of a ring, or cuts it by `gap` at mid height. The ring is the
/// array of the tile of the given implant that places its left and right sides.
fn open_ring(built: &mut Built, implant: Layer, gap: Option<i64>) {
    let tile = if implant == Layer::Psdm { PTAP_TILE } else { NTAP_TILE };
    let top = built.lib.cells.get_mut(&built.top).unwrap();
    let index = top
        .instances
        .iter()
        .position(|i| i.cell == tile && i.cols == 2 && i.rows > 1)
        .expect("the sides of a ring");
    let sides = top.instances.remove(index);
    let left = Instance::array(tile, sides.at, 1, sides.rows, 0, sides.pitch_y);
    top.instances.push(left);
    if let Some(gap) = gap {
        let lower = sides.rows / 2;
        let x = sides.at.dx + sides.pitch_x;
        top.instances.push(Instance::array(tile, Transform::shift(x, sides.at.dy), 1, lower, 0, sides.pitch_y));
        let y = sides.at.dy + lower * sides.pitch_y + gap;
        top.instances.push(Instance::array(tile, Transform::shift(x, y), 1, sides.rows - lower, 0, sides.pitch_y));
    }
}

#[test]
fn clean_cells_pass() {
    let dir = folder("clean");
    let record = Record::read(&root().join("designs/acbc.toml")).unwrap();
    for built in all_cells(&record).unwrap() {
        write(&dir, &built);
        let (code, text) = check(&dir, &built.top, &expectations());
        assert_eq!(code, 0, "{}: {text}", built.top);
    }
    let _ = std::fs::remove_dir_all(&dir);
}

#[test]
fn ring_with_a_side_removed_fails() {
    let mut built = cell("ptap_ring");
    open_ring(&mut built, Layer::Psdm, None);
    let (code, text) = run("side_removed", &built);
    assert_eq!(code, 1);
    assert!(text.contains("ring p VSS") && text.contains("is open"));
}

#[test]
fn ring_with_a_one_grid_step_gap_fails() {
    for (name, implant, words) in [("ptap_ring", Layer::Psdm, "ring p VSS"), ("load", Layer::Nsdm, "ring n VDD")] {
        let mut built = cell(name);
        open_ring(&mut built, implant, Some(GRID));
        let (code, text) = run(&format!("gap_{name}"), &built);
        assert_eq!(code, 1, "{name}");
        assert!(text.contains(words) && text.contains("is open"), "{name}: {text}");
    }
}

#[test]
fn either_ring_of_the_pair_is_named_when_open() {
    let mut inner = cell("pair");
    open_ring(&mut inner, Layer::Nsdm, Some(GRID));
    let (code, text) = run("pair_inner", &inner);
    assert_eq!(code, 1);
    assert!(text.contains("ring n TAIL") && text.contains("is open"));
    assert!(!text.lines().any(|l| l.contains("ring p VSS") && l.contains("is open")));

    let mut outer = cell("pair");
    open_ring(&mut outer, Layer::Psdm, Some(GRID));
    let (code, text) = run("pair_outer", &outer);
    assert_eq!(code, 1);
    assert!(text.contains("ring p VSS") && text.contains("is open"));
    assert!(!text.lines().any(|l| l.contains("ring n TAIL") && l.contains("is open")));
}

#[test]
fn ring_cut_from_its_net_fails() {
    // Drop the via1 that ties the ring to its source bus and pin
    let mut built = cell("ptap_ring");
    let top = built.lib.cells.get_mut("ptap_ring").unwrap();
    let before = top.instances.len();
    top.instances.retain(|i| i.cell != torab::cells::VIA1);
    assert!(top.instances.len() < before);
    let (code, text) = run("cut_net", &built);
    assert_eq!(code, 1);
    assert!(text.contains("wrong net"), "{text}");
}

#[test]
fn ring_on_another_net_than_expected_fails() {
    let dir = folder("other_net");
    let built = cell("ptap_ring");
    write(&dir, &built);
    let expect = dir.join("layout.toml");
    std::fs::write(&expect, "[cell.ptap_ring]\nrings = [ { tap = \"p\", net = \"D\" } ]\nrows = 1\nprobes = []\n").unwrap();
    let (code, text) = check(&dir, "ptap_ring", &expect);
    let _ = std::fs::remove_dir_all(&dir);
    assert_eq!(code, 1);
    assert!(text.contains("expected D"), "{text}");
}

/// Removes the li1 tie of the dummy at the right end of the top row.
fn untie_right_dummy(built: &mut Built) {
    let top = built.lib.cells.get_mut(&built.top).unwrap();
    let ties = top.instances.iter().filter(|i| i.cell.starts_with("tr"));
    let right = ties.map(|i| (i.at.dy, i.at.dx)).max().expect("a tie on the right");
    let before = top.instances.len();
    top.instances.retain(|i| !(i.cell.starts_with("tr") && (i.at.dy, i.at.dx) == right));
    assert_eq!(top.instances.len(), before - 1);
}

#[test]
fn row_with_a_dummy_at_one_end_only_fails() {
    for name in ["ptap_ring", "sinks", "load"] {
        let mut built = cell(name);
        untie_right_dummy(&mut built);
        let (code, text) = run(&format!("dummy_{name}"), &built);
        assert_eq!(code, 1, "{name}");
        assert!(text.contains("no dummy at the right end"), "{name}: {text}");
        assert!(!text.contains("no dummy at the left end"), "{name}: {text}");
    }
}

fn lef_case(test: &str, edit: impl Fn(String) -> Option<String>) -> (i32, String) {
    let dir = folder(test);
    let built = cell("ptap_ring");
    write(&dir, &built);
    let path = dir.join("ptap_ring.lef");
    match edit(std::fs::read_to_string(&path).unwrap()) {
        Some(text) => std::fs::write(&path, text).unwrap(),
        None => std::fs::remove_file(&path).unwrap(),
    }
    let result = check(&dir, "ptap_ring", &expectations());
    let _ = std::fs::remove_dir_all(&dir);
    result
}

#[test]
fn lef_with_an_extra_pin_fails() {
    let (code, text) = lef_case("lef_extra", |lef| {
        Some(lef.replacen("    PIN D", "    PIN X\n        DIRECTION INOUT ;\n    END X\n    PIN D", 1))
    });
    assert_eq!(code, 1);
    assert!(text.contains("FAIL LEF pin X has no pin label in the GDS"), "{text}");
}

#[test]
fn lef_with_a_missing_pin_fails() {
    let (code, text) = lef_case("lef_missing", |lef| {
        let start = lef.find("    PIN G").unwrap();
        let end = lef.find("    END G").unwrap() + "    END G".len();
        Some(format!("{}{}", &lef[..start], &lef[end..]))
    });
    assert_eq!(code, 1);
    assert!(text.contains("FAIL pin label G at") && text.contains("has no LEF pin"), "{text}");
}

#[test]
fn missing_or_garbled_lef_fails() {
    let (code, _) = lef_case("lef_gone", |_| None);
    assert_ne!(code, 0);
    let (code, _) = lef_case("lef_garbled", |lef| Some(lef.replace("    END D", "")));
    assert_ne!(code, 0);
    let (code, _) = lef_case("lef_truncated", |lef| Some(lef[..lef.len() / 2].to_string()));
    assert_ne!(code, 0);
}

#[test]
fn missing_gds_fails() {
    let dir = folder("gds_gone");
    let built = cell("ptap_ring");
    write(&dir, &built);
    std::fs::remove_file(dir.join("ptap_ring.gds")).unwrap();
    let (code, _) = check(&dir, "ptap_ring", &expectations());
    let _ = std::fs::remove_dir_all(&dir);
    assert_eq!(code, 2);
}

#[test]
fn unknown_cell_or_missing_expectations_fail() {
    let dir = folder("inputs");
    write(&dir, &cell("ptap_ring"));
    let (code, _) = check(&dir, "nokit_cell", &expectations());
    assert_eq!(code, 2);
    let (code, _) = check(&dir, "ptap_ring", &dir.join("no_such_layout.toml"));
    assert_eq!(code, 2);
    std::fs::write(dir.join("garbled.toml"), "[cell.ptap_ring\nrings = 3\n").unwrap();
    let (code, _) = check(&dir, "ptap_ring", &dir.join("garbled.toml"));
    assert_eq!(code, 2);
    let _ = std::fs::remove_dir_all(&dir);
}

fn um(nm: i64) -> String {
    format!("{}{}.{:03}", if nm < 0 { "-" } else { "" }, nm.abs() / 1000, nm.abs() % 1000)
}

fn place(rect: &Rect) -> String {
    format!("({}, {})-({}, {}) um", um(rect.x0), um(rect.y0), um(rect.x1), um(rect.y1))
}

fn inside(rect: &Rect, (x, y): (i64, i64)) -> bool {
    rect.x0 <= x && x <= rect.x1 && rect.y0 <= y && y <= rect.y1
}

/// A copy of the expectation file in `dir` with the probes of one cell replaced.
fn expect_probes(dir: &Path, name: &str, probes: &[&str]) -> PathBuf {
    let text = std::fs::read_to_string(expectations()).unwrap();
    let start = text.find(&format!("[cell.{name}]\n")).expect("the cell is listed");
    let empty = "probes = []\n";
    let at = text[start..].find(empty).expect("the cell lists no probes yet") + start;
    let list: Vec<String> = probes.iter().map(|probe| format!("\"{probe}\"")).collect();
    let path = dir.join("layout.toml");
    std::fs::write(&path, format!("{}probes = [{}]\n{}", &text[..at], list.join(", "), &text[at + empty.len()..]))
        .unwrap();
    path
}

fn expect_cell(dir: &Path, name: &str, body: &str) -> PathBuf {
    let path = dir.join("layout.toml");
    std::fs::write(&path, format!("[cell.{name}]\n{body}")).unwrap();
    path
}

fn run_with_probes(test: &str, built: &Built, probes: &[&str]) -> (i32, String) {
    let dir = folder(test);
    write(&dir, built);
    let result = check(&dir, &built.top, &expect_probes(&dir, &built.top, probes));
    let _ = std::fs::remove_dir_all(&dir);
    result
}

fn pin_of(built: &Built, net: &str) -> Pin {
    let pins: Vec<&Pin> = built.lib.cell(&built.top).pins.iter().filter(|pin| pin.net == net).collect();
    assert_eq!(pins.len(), 1, "{net} must have exactly one pin");
    pins[0].clone()
}

fn pin_rects(built: &Built, layer: Layer) -> Vec<Rect> {
    built.lib.cell(&built.top).pins.iter().filter(|pin| pin.layer == layer).map(|pin| pin.rect).collect()
}

fn failures(text: &str) -> Vec<&str> {
    text.lines().filter(|line| line.contains(": FAIL ")).collect()
}

/// Drawn metal beside a pin, clear of every pin shape: a point at its centre, a point on one
/// of its edges and the point one grid step beyond that edge, where no metal is drawn.
struct Bare {
    layer: Layer,
    centre: (i64, i64),
    edge: (i64, i64),
    beyond: (i64, i64),
}

fn bare_metal(built: &Built, net: &str) -> Bare {
    let pin = pin_of(built, net);
    let pins = pin_rects(built, pin.layer);
    let metal: Vec<Rect> =
        built.lib.flatten(&built.top).into_iter().filter(|(layer, _)| *layer == pin.layer).map(|(_, rect)| rect).collect();
    let free = |point: (i64, i64)| !pins.iter().any(|rect| inside(rect, point));
    let drawn = |point: (i64, i64)| metal.iter().any(|rect| inside(rect, point));

    for rect in &metal {
        let touches = rect.x0 <= pin.rect.x1 && pin.rect.x0 <= rect.x1 && rect.y0 <= pin.rect.y1 && pin.rect.y0 <= rect.y1;
        let centre = ((rect.x0 + rect.x1) / 2 / GRID * GRID, (rect.y0 + rect.y1) / 2 / GRID * GRID);
        if !touches || !free(centre) {
            continue;
        }
        let (cx, cy) = centre;
        let edges = [
            ((rect.x0, cy), (rect.x0 - GRID, cy)),
            ((rect.x1, cy), (rect.x1 + GRID, cy)),
            ((cx, rect.y0), (cx, rect.y0 - GRID)),
            ((cx, rect.y1), (cx, rect.y1 + GRID)),
        ];
        for (edge, beyond) in edges {
            if free(edge) && free(beyond) && !drawn(beyond) {
                return Bare { layer: pin.layer, centre, edge, beyond };
            }
        }
    }
    panic!("{}: no drawn metal beside pin {net} lies clear of every pin shape", built.top);
}

fn add_probe(built: &mut Built, net: &str, layer: Layer, (x, y): (i64, i64)) {
    built.lib.cells.get_mut(&built.top).unwrap().probe(net, layer, x, y);
}

#[test]
fn listed_probe_without_a_pin_shape_passes() {
    let mut built = cell("ptap_ring");
    let bare = bare_metal(&built, "D");
    add_probe(&mut built, "rs", bare.layer, bare.centre);
    let (code, text) = run_with_probes("probe_listed", &built, &["rs"]);
    assert_eq!(code, 0, "{text}");
    assert!(text.contains("probe labels as listed: rs"), "{text}");
    assert!(text.contains("LEF pins match the pin labels: D, G, VSS"), "{text}");
}

#[test]
fn unlisted_probe_fails() {
    let mut built = cell("ptap_ring");
    let bare = bare_metal(&built, "D");
    add_probe(&mut built, "rs", bare.layer, bare.centre);
    let (code, text) = run("probe_unlisted", &built);
    assert_eq!(code, 1, "{text}");
    let lines = failures(&text);
    assert_eq!(lines.len(), 1, "{text}");
    assert!(lines[0].contains("probe label rs at") && lines[0].contains("is not listed in probes"), "{text}");
}

#[test]
fn listed_probe_that_is_absent_fails() {
    let (code, text) = run_with_probes("probe_absent", &cell("ptap_ring"), &["rs"]);
    assert_eq!(code, 1, "{text}");
    let lines = failures(&text);
    assert_eq!(lines.len(), 1, "{text}");
    assert!(lines[0].contains("listed probe rs has no label without a pin shape"), "{text}");
}

#[test]
fn probe_on_the_edge_of_its_metal_passes_and_one_grid_step_off_fails() {
    let plain = cell("ptap_ring");
    let bare = bare_metal(&plain, "D");

    let mut edge = cell("ptap_ring");
    add_probe(&mut edge, "rs", bare.layer, bare.edge);
    let (code, text) = run_with_probes("probe_edge", &edge, &["rs"]);
    assert_eq!(code, 0, "{text}");

    let mut off = cell("ptap_ring");
    add_probe(&mut off, "rs", bare.layer, bare.beyond);
    let (code, text) = run_with_probes("probe_off", &off, &["rs"]);
    assert_eq!(code, 1, "{text}");
    let metal = bare.layer.lef_name().unwrap();
    let lines = failures(&text);
    assert_eq!(lines.len(), 1, "{text}");
    assert!(lines[0].contains("probe label rs at") && lines[0].contains(&format!("has no {metal} under it")), "{text}");
}

/// The GDS of a built cell with the elements of its top cell edited.
fn gds_with(built: &Built, edit: impl FnOnce(&mut Vec<GdsElement>)) -> Vec<u8> {
    let mut library: GdsLibrary = gds::library(&built.lib, &built.top);
    let top = library.structs.iter_mut().find(|s| s.name == built.top).expect("the top cell");
    edit(&mut top.elems);
    let mut bytes = Vec::new();
    library.write(&mut bytes).expect("GDS to memory");
    bytes
}

/// Moves the one label of a text in the top cell to a new point.
fn move_label(built: &Built, text: &str, (x, y): (i64, i64)) -> Vec<u8> {
    gds_with(built, |elems| {
        let mut moved = 0;
        for elem in elems.iter_mut() {
            if let GdsElement::GdsTextElem(label) = elem {
                if label.string == text {
                    label.xy.x = x as i32;
                    label.xy.y = y as i32;
                    moved += 1;
                }
            }
        }
        assert_eq!(moved, 1, "{text} must have exactly one label");
    })
}

fn run_gds(test: &str, built: &Built, bytes: Vec<u8>) -> (i32, String) {
    let dir = folder(test);
    write(&dir, built);
    std::fs::write(dir.join(format!("{}.gds", built.top)), bytes).unwrap();
    let result = check(&dir, &built.top, &expectations());
    let _ = std::fs::remove_dir_all(&dir);
    result
}

#[test]
fn port_label_moved_five_microns_off_its_pin_fails() {
    let built = cell("ptap_ring");
    let pin = pin_of(&built, "D");
    let (cx, cy) = pin.rect.centre();
    for (dx, dy) in [(5000, 0), (-5000, 0), (0, 5000), (0, -5000)] {
        let point = (cx + dx, cy + dy);
        let (code, text) = run_gds(&format!("moved_{dx}_{dy}"), &built, move_label(&built, "D", point));
        assert_eq!(code, 1, "{text}");

        // A label moved onto the pin shape of another net is still a pin label
        if pin_rects(&built, pin.layer).iter().any(|rect| inside(rect, point)) {
            assert!(text.contains("FAIL pin label D at") && text.contains("lies on no met2 RECT of LEF pin D"), "{text}");
        } else {
            assert!(text.contains("FAIL LEF pin D has no pin label in the GDS"), "{text}");
            assert!(text.contains("FAIL probe label D at") && text.contains("is not listed in probes"), "{text}");
        }
    }
}

#[test]
fn pin_label_on_the_edge_of_its_pin_passes_and_one_grid_step_beyond_fails() {
    let built = cell("ptap_ring");
    let pin = pin_of(&built, "D");
    let (_, cy) = pin.rect.centre();

    let (code, text) = run_gds("pin_edge", &built, move_label(&built, "D", (pin.rect.x0, cy)));
    assert_eq!(code, 0, "{text}");

    let beyond = (pin.rect.x0 - GRID, cy);
    assert!(pin_rects(&built, pin.layer).iter().all(|rect| !inside(rect, beyond)));
    let (code, text) = run_gds("pin_beyond", &built, move_label(&built, "D", beyond));
    assert_eq!(code, 1, "{text}");
    assert!(text.contains("FAIL LEF pin D has no pin label in the GDS"), "{text}");
}

#[test]
fn pin_without_its_label_fails() {
    let built = cell("ptap_ring");
    let bytes = gds_with(&built, |elems| {
        let before = elems.len();
        elems.retain(|elem| !matches!(elem, GdsElement::GdsTextElem(label) if label.string == "D"));
        assert_eq!(elems.len(), before - 1);
    });
    let (code, text) = run_gds("label_removed", &built, bytes);
    assert_eq!(code, 1, "{text}");
    let lines = failures(&text);
    assert_eq!(lines.len(), 1, "{text}");
    assert!(lines[0].contains("LEF pin D has no pin label in the GDS"), "{text}");
}

fn lef_rect(rect: &Rect) -> String {
    format!("RECT {} {} {} {} ;", um(rect.x0), um(rect.y0), um(rect.x1), um(rect.y1))
}

/// Edits the PIN block of one net in a LEF text.
fn edit_pin(lef: &str, net: &str, edit: impl Fn(&str) -> String) -> String {
    let start = lef.find(&format!("    PIN {net} ")).expect("the PIN block");
    let end = start + lef[start..].find(&format!("    END {net} ")).expect("the end of the PIN block");
    let block = edit(&lef[start..end]);
    assert_ne!(block, lef[start..end], "the edit must change the PIN block");
    format!("{}{}{}", &lef[..start], block, &lef[end..])
}

#[test]
fn pin_label_on_the_edge_of_its_lef_rect_passes_and_one_grid_step_beyond_fails() {
    let pin = pin_of(&cell("ptap_ring"), "D");
    let (cx, _) = pin.rect.centre();
    let shrunk = |x0: i64| {
        let old = lef_rect(&pin.rect);
        let new = lef_rect(&Rect::new(x0, pin.rect.y0, pin.rect.x1, pin.rect.y1));
        move |lef: String| Some(edit_pin(&lef, "D", |block| block.replace(&old, &new)))
    };

    let (code, text) = lef_case("lef_rect_edge", shrunk(cx));
    assert_eq!(code, 0, "{text}");

    let (code, text) = lef_case("lef_rect_beyond", shrunk(cx + GRID));
    assert_eq!(code, 1, "{text}");
    let lines = failures(&text);
    assert_eq!(lines.len(), 1, "{text}");
    assert!(lines[0].contains("pin label D at") && lines[0].contains("lies on no met2 RECT of LEF pin D"), "{text}");

    let (code, text) = lef_case("lef_rect_layer", |lef| {
        Some(edit_pin(&lef, "D", |block| block.replace("LAYER met2 ;", "LAYER met1 ;")))
    });
    assert_eq!(code, 1, "{text}");
    assert!(text.contains("lies on no met2 RECT of LEF pin D"), "{text}");
}

#[test]
fn garbled_lef_port_fails() {
    let pin = pin_of(&cell("ptap_ring"), "D");
    let rect = lef_rect(&pin.rect);
    let three = format!("RECT {} {} {} ;", um(pin.rect.x0), um(pin.rect.y0), um(pin.rect.x1));
    let iterate = format!(
        "RECT ITERATE {} {} {} {} DO 2 BY 1 STEP 1.000 0 ;",
        um(pin.rect.x0),
        um(pin.rect.y0),
        um(pin.rect.x1),
        um(pin.rect.y1)
    );
    let cases = [
        ("lef_three", rect.clone(), three, "RECT needs four coordinates"),
        ("lef_no_layer", "LAYER met2 ;".to_string(), String::new(), "RECT before any LAYER"),
        ("lef_iterate", rect.clone(), iterate, "RECT ITERATE in a PORT of PIN D is not supported"),
    ];
    for (test, old, new, words) in cases {
        let (code, text) = lef_case(test, |lef| Some(edit_pin(&lef, "D", |block| block.replace(&old, &new))));
        assert_eq!(code, 1, "{test}: {text}");
        assert!(text.contains("does not parse") && text.contains(words), "{test}: {text}");
    }
}

#[test]
fn missing_or_wrong_probes_key_stops_the_run() {
    let dir = folder("probes_key");
    write(&dir, &cell("ptap_ring"));
    let ring = "rings = [ { tap = \"p\", net = \"VSS\" } ]\nrows = 1\n";
    for probes in ["", "probes = \"rs\"\n", "probes = [3]\n", "probes = [\"\"]\n", "probes = [\"rs\", \"rs\"]\n"] {
        let expect = expect_cell(&dir, "ptap_ring", &format!("{ring}{probes}"));
        let (code, text) = check(&dir, "ptap_ring", &expect);
        assert_eq!(code, 2, "{probes:?}: {text}");
        assert!(text.contains("layout check: cannot run") && text.contains("probes"), "{probes:?}: {text}");
    }
    let expect = expect_cell(&dir, "ptap_ring", &format!("{ring}probes = []\n"));
    let (code, text) = check(&dir, "ptap_ring", &expect);
    let _ = std::fs::remove_dir_all(&dir);
    assert_eq!(code, 0, "{text}");
}

#[test]
fn gds_in_other_units_cannot_be_checked() {
    let built = cell("ptap_ring");
    let mut library = gds::library(&built.lib, &built.top);
    library.units = gds21::GdsUnits::new(1e-2, 1e-8);
    let mut bytes = Vec::new();
    library.write(&mut bytes).unwrap();
    let (code, text) = run_gds("units", &built, bytes);
    assert_eq!(code, 2, "{text}");
    assert!(text.contains("cannot check") && text.contains("database unit"), "{text}");
}

// Rings side by side

/// Two built cells side by side in a new top cell, each pin copied to the top with its net
/// prefixed by L or R.
fn side_by_side(name: &str, left: &Built, right: &Built) -> Library {
    let mut lib = Library::new();
    lib.merge(left.lib.clone());
    lib.merge(right.lib.clone());
    let left_box = left.lib.bbox(&left.top);
    let right_box = right.lib.bbox(&right.top);
    assert!(left_box.x0 == 0 && left_box.y0 == 0 && right_box.x0 == 0 && right_box.y0 == 0);

    let mut top = Cell::new(name);
    let offset = (left_box.x1 + 2000) / GRID * GRID;
    for (built, at, prefix) in [(left, Transform::shift(0, 0), "L"), (right, Transform::shift(offset, 0), "R")] {
        top.place(Instance::single(&built.top, at));
        for pin in &built.lib.cell(&built.top).pins {
            top.pin(&format!("{prefix}{}", pin.net), pin.layer, at.apply(&pin.rect));
        }
    }
    lib.add(top);
    lib
}

/// The outer box of the tap of a built cell, which holds a single ring.
fn tap_box(built: &Built) -> Rect {
    let taps: Vec<Rect> =
        built.lib.flatten(&built.top).into_iter().filter(|(layer, _)| *layer == Layer::Tap).map(|(_, rect)| rect).collect();
    taps.iter().fold(taps[0], |all, rect| all.union(rect))
}

/// Draws a device whose gate, source and drain are tied together on li1, and returns its gate.
fn hand_gate(cell: &mut Cell, x: i64, y: i64) -> Rect {
    cell.add(Layer::Diff, Rect::new(x, y, x + 1200, y + 500));
    cell.add(Layer::Poly, Rect::new(x + 425, y, x + 775, y + 900));
    for licon in [
        Rect::new(x + 100, y + 165, x + 270, y + 335),
        Rect::new(x + 930, y + 165, x + 1100, y + 335),
        Rect::new(x + 515, y + 650, x + 685, y + 820),
    ] {
        cell.add(Layer::Licon, licon);
    }
    cell.add(Layer::Li, Rect::new(x, y, x + 1200, y + 900));
    Rect::new(x + 425, y, x + 775, y + 500)
}

fn run_library(test: &str, lib: &Library, top: &str, body: &str) -> (i32, String) {
    let dir = folder(test);
    write_library(&dir, lib, top);
    let result = check(&dir, top, &expect_cell(&dir, top, body));
    let _ = std::fs::remove_dir_all(&dir);
    result
}

const BESIDE: &str = "rings = [ { tap = \"p\", net = \"LVSS\" }, { tap = \"n\", net = \"RVDD\" } ]\nprobes = []\n";

#[test]
fn rings_side_by_side_pass() {
    let lib = side_by_side("beside", &cell("ptap_ring"), &cell("nwell_ring"));
    let (code, text) = run_library("beside", &lib, "beside", &format!("{BESIDE}rows = 2\n"));
    assert_eq!(code, 0, "{text}");
    assert!(text.contains("ring p LVSS closed around 4 gates"), "{text}");
    assert!(text.contains("ring n RVDD closed around 4 gates"), "{text}");
    assert!(text.contains("gates: all 8 inside a listed ring"), "{text}");
}

#[test]
fn gate_outside_both_side_by_side_rings_fails() {
    let ptap = cell("ptap_ring");
    let ring = tap_box(&ptap);
    for (test, gap) in [("outside_far", 2000), ("outside_near", GRID)] {
        let mut lib = side_by_side("beside", &ptap, &cell("nwell_ring"));
        let gate = hand_gate(lib.cells.get_mut("beside").unwrap(), ring.x0 + 1000, ring.y1 + gap);
        let (code, text) = run_library(test, &lib, "beside", &format!("{BESIDE}rows = 3\n"));
        assert_eq!(code, 1, "{test}: {text}");
        let lines = failures(&text);
        assert_eq!(lines.len(), 1, "{test}: {text}");
        assert!(lines[0].contains(&format!("gate at {} lies in the hole of no listed ring", place(&gate))), "{test}: {text}");
    }
}

#[test]
fn rings_of_one_kind_match_from_the_smallest_up() {
    let (small, big) = (cell("ptap_ring"), cell("sinks"));
    assert!(tap_box(&small).area() < tap_box(&big).area());
    let ring = |first: &str, second: &str| {
        format!("rings = [ {{ tap = \"p\", net = \"{first}\" }}, {{ tap = \"p\", net = \"{second}\" }} ]\nrows = 2\nprobes = []\n")
    };

    // Place the small ring on either side
    for (test, left, right, small_net, big_net) in
        [("small_left", &small, &big, "LVSS", "RVSS"), ("small_right", &big, &small, "RVSS", "LVSS")]
    {
        let lib = side_by_side("two_rings", left, right);
        let (code, text) = run_library(test, &lib, "two_rings", &ring(small_net, big_net));
        assert_eq!(code, 0, "{test}: {text}");

        let (code, text) = run_library(&format!("{test}_swapped"), &lib, "two_rings", &ring(big_net, small_net));
        assert_eq!(code, 1, "{test}: {text}");
        assert!(text.contains(&format!("FAIL ring p {big_net} at")) && text.contains("wrong net"), "{test}: {text}");
    }
}

#[test]
fn nested_rings_of_the_pair_pass() {
    let (code, text) = run("nested", &cell("pair"));
    assert_eq!(code, 0, "{text}");
    assert!(text.contains("ring n TAIL closed around 44 gates"), "{text}");
    assert!(text.contains("ring p VSS closed around 44 gates"), "{text}");
    assert!(text.contains("gates: all 44 inside a listed ring"), "{text}");
}
