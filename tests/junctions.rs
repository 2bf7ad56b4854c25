// Junction areas and their check

use std::path::{Path, PathBuf};
use std::process::Command;

use torab::build::{all_cells, amplifier};
use torab::cells::row::{draw_row, Counters, EndTie, RowDevice, RowSpec, Slot, Strips};
use torab::geometry::{Cell, Library, Rect, Transform};
use torab::junctions::{check, compare, parse, read, Comparison, Junction, LIMIT_PERCENT};
use torab::pdk::{Device, DeviceKind, Layer};
use torab::sizing::Record;
use torab::views::spice::{Circuit, Junctions, Part};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases/junctions").join(name)
}

fn record() -> Record {
    Record::read(&root().join("designs/acbc.toml")).unwrap()
}

/// Junctions from square micrometres and micrometres, as the hand figures are written.
fn um(ad: f64, source_area: f64, pd: f64, ps: f64) -> Junctions {
    let nm2 = |v: f64| (v * 1e6).round() as i64;
    let nm = |v: f64| (v * 1e3).round() as i64;
    Junctions { drain_area: nm2(ad), source_area: nm2(source_area), drain_perimeter: nm(pd), source_perimeter: nm(ps) }
}

fn junctions_of(circuit: &Circuit) -> Vec<(String, Junctions)> {
    circuit
        .elements
        .iter()
        .filter_map(|e| match e.part {
            Part::Mos(_, j) => Some((e.name.clone(), j)),
            _ => None,
        })
        .collect()
}

fn compared(schematic: &str, extracted: &str) -> Comparison {
    let comparison = check(&case(schematic), &case(extracted)).unwrap();
    print!("{schematic} against {extracted}:\n{}", comparison.report());
    comparison
}

#[test]
fn one_finger_owns_both_end_strips() {
    // Strip 0.5 by 2 um: area 1 um2, perimeter 2 * (0.5 + 2) = 5 um, both ends whole
    let strips = Strips { fingers: 1, width: 2000, pitch: 1500, strip: 500 };
    assert_eq!(strips.strip(0).rect, Rect::new(0, 0, 500, 2000));
    assert_eq!(strips.strip(1).rect, Rect::new(1500, 0, 2000, 2000));
    assert_eq!(strips.junctions(0, true), um(1.0, 1.0, 5.0, 5.0));

    // The kit's 3.14/1 um cascode finger: 0.5 * 3.14 = 1.57 um2, 2 * (0.5 + 3.14) = 7.28 um
    let cascode = Device::new(DeviceKind::Nfet01v8Lvt, 3.14, 1.0, 1).unwrap();
    assert_eq!(Strips::of(&cascode).junctions(0, true), um(1.57, 1.57, 7.28, 7.28));
}

#[test]
fn two_fingers_share_their_middle_strip() {
    // Shared strip 0.5 by 2 um: half of 1 um2 is 0.5 um2, half of 5 um is 2.5 um
    let strips = Strips { fingers: 2, width: 2000, pitch: 1500, strip: 500 };
    assert_eq!(strips.strip(1).fingers, 2);
    assert_eq!(strips.junctions(0, true), um(1.0, 0.5, 5.0, 2.5));
    assert_eq!(strips.junctions(1, false), um(1.0, 0.5, 5.0, 2.5));
    assert_eq!(strips.junctions(1, true), um(0.5, 1.0, 2.5, 5.0));
}

#[test]
fn odd_finger_count_ends_in_a_drain_and_a_source() {
    // M2's 3.795/2 um fingers, three of them: strips 0 and 2 drains, 1 and 3 sources.
    // Whole strip 0.5 * 3.795 = 1.8975 um2, 2 * (0.5 + 3.795) = 8.59 um; half 0.94875 um2, 4.295 um.
    let device = Device::new(DeviceKind::Nfet01v8Lvt, 11.385, 2.0, 3).unwrap();
    let strips = Strips::of(&device);
    assert_eq!(strips.pitch, 2500);
    let fingers: Vec<Junctions> = (0..3).map(|f| strips.junctions(f, f % 2 == 0)).collect();
    println!("{fingers:?}");
    assert_eq!(fingers[0], um(1.8975, 0.94875, 8.59, 4.295));
    assert_eq!(fingers[1], um(0.94875, 0.94875, 4.295, 4.295));
    assert_eq!(fingers[2], um(0.94875, 1.8975, 4.295, 8.59));

    // Drain 1.8975 + 2 * 0.94875 = 3.795 um2, two whole strips; the source the same
    let drain: i64 = fingers.iter().map(|j| j.drain_area).sum();
    let source: i64 = fingers.iter().map(|j| j.source_area).sum();
    assert_eq!((drain, source), (3_795_000, 3_795_000));
}

#[test]
fn group_cells_share_strips_between_devices_and_dummies() {
    // The gain row: a dummy, then M2's first finger on a v2 strip that the two share; each
    // takes half of the 0.5 by 3.795 um strip (0.94875 um2, 4.295 um), the dummy's outer strip
    // on VSS is whole (1.8975 um2, 8.59 um)
    let record = record();
    let built = all_cells(&record).unwrap();
    let gain = &built.iter().find(|b| b.top == "gain").unwrap().circuit;
    let found = junctions_of(gain);
    let get = |name: &str| found.iter().find(|(n, _)| n == name).unwrap_or_else(|| panic!("{name} missing")).1;
    let m2 = record.device("M2").unwrap();
    assert_eq!((m2.fingers, m2.finger_width(), m2.l), (3, 3795, 2000));
    assert_eq!(get("M2_1"), um(0.94875, 0.94875, 4.295, 4.295));
    assert_eq!(get("DUMMY_1"), um(0.94875, 1.8975, 4.295, 8.59));

    // v2 lies on two strips, so its drains add up to two whole strips, the dummy's half included
    let on_v2: i64 = gain
        .elements
        .iter()
        .zip(&found)
        .filter(|(e, _)| e.nets[0] == "V2")
        .map(|(_, (_, j))| j.drain_area)
        .sum();
    assert_eq!(on_v2, 2 * 500 * 3795);
}

#[test]
fn ring_row_with_dummies_matches_magic() {
    // Four fingers of 2/1 um, strips 0.5 um wide: each dummy has its end strip whole
    // (1 um2, 5 um) and half of a drain strip (0.5 um2, 2.5 um), as Magic extracted it
    let built = torab::cells::ring::ptap_ring();
    let found = junctions_of(&built.circuit);
    println!("{found:?}");
    let expected = [
        ("DUMMY_1", um(0.5, 1.0, 2.5, 5.0)),
        ("M1_1", um(0.5, 0.5, 2.5, 2.5)),
        ("M1_2", um(0.5, 0.5, 2.5, 2.5)),
        ("DUMMY_2", um(0.5, 1.0, 2.5, 5.0)),
    ];
    let expected: Vec<(String, Junctions)> = expected.iter().map(|(n, j)| (n.to_string(), *j)).collect();
    assert_eq!(found, expected);
}

#[test]
fn abba_row_with_dummies_by_hand() {
    // Fingers of 5/1 um: a strip is 0.5 * 5 = 2.5 um2 with 2 * 5.5 = 11 um of perimeter,
    // half of it 1.25 um2 and 5.5 um
    let devices = vec![RowDevice::new("MA", "DA", "GA", "S"), RowDevice::new("MB", "DB", "GB", "S")];
    let buses: Vec<String> = ["GA", "GB", "DA", "DB"].iter().map(|s| s.to_string()).collect();
    let plan = [Slot::Drain(0), Slot::Source, Slot::Drain(1), Slot::Source, Slot::Drain(0)];
    let device = Device::new(DeviceKind::Pfet01v8Lvt, 10.0, 1.0, 2).unwrap();
    let spec = RowSpec::planned("row", device, devices, &plan, "S", "S", &buses, EndTie::Rail).unwrap();
    let mut lib = Library::new();
    torab::cells::add_via_cells(&mut lib);
    let mut cell = Cell::new("row");
    let mut circuit = Circuit::new("row", "row", &["GA", "GB", "DA", "DB", "S"]);
    let spans = vec![Some((0, spec.length())); 5];
    draw_row(&mut lib, &mut cell, &spec, Transform::default(), &spans, &mut circuit, &mut Counters::default());
    let found = junctions_of(&circuit);
    println!("{found:?}");
    let half = um(1.25, 1.25, 5.5, 5.5);
    let end = um(1.25, 2.5, 5.5, 11.0);
    let names: Vec<&str> = found.iter().map(|(n, _)| n.as_str()).collect();
    assert_eq!(names, ["DUMMY_1", "MA_1", "MB_1", "MB_2", "MA_2", "DUMMY_2"]);
    for (name, junctions) in &found {
        let want = if name.starts_with("DUMMY") { end } else { half };
        assert_eq!(*junctions, want, "{name}");
    }
}

#[test]
fn layout_draws_the_strips() {
    let built = torab::cells::ring::ptap_ring();
    let shapes = built.lib.flatten("ptap_ring");
    let drawn: Vec<Rect> = shapes.iter().filter(|(layer, _)| *layer == Layer::Diff).map(|(_, r)| *r).collect();
    let origin = drawn.iter().fold(drawn[0], |a, r| a.union(r));
    let diffusion: Vec<Rect> = drawn.iter().map(|r| Rect::new(r.x0 - origin.x0, r.y0 - origin.y0, r.x1 - origin.x0, r.y1 - origin.y0)).collect();
    let strips = Strips { fingers: 4, width: 2000, pitch: 1500, strip: 500 };
    for t in 0..=4 {
        let strip = strips.strip(t).rect;
        let inside = diffusion.iter().any(|d| d.x0 <= strip.x0 && strip.x1 <= d.x1 && d.y0 <= strip.y0 && strip.y1 <= d.y1);
        println!("strip {t}: {strip:?} drawn {inside}");
        assert!(inside);
    }
    let extent = diffusion.iter().fold(diffusion[0], |a, r| a.union(r));
    assert_eq!(extent, Rect::new(0, 0, strips.strip(4).rect.x1, 2000));
}

#[test]
fn every_generated_transistor_carries_its_junctions() {
    let record = record();
    let mut circuits: Vec<Circuit> = all_cells(&record).unwrap().into_iter().map(|b| b.circuit).collect();
    let built = all_cells(&record).unwrap();
    circuits.push(amplifier(&record, &built).unwrap().0);
    let mut checked = 0;
    for circuit in &circuits {
        let text = circuit.to_spice();
        let mut count = 0;
        for line in text.lines().filter(|l| l.starts_with('X') && l.contains(" sky130_fd_pr__") && l.contains("fet_")) {
            let tokens: Vec<&str> = line.split_whitespace().collect();
            let keys: Vec<&str> = tokens[6..].iter().map(|t| t.split('=').next().unwrap()).collect();
            assert_eq!(keys, ["w", "l", "ad", "as", "pd", "ps"], "{line}");
            for token in &tokens[8..] {
                let value: f64 = token.split('=').nth(1).unwrap().parse().unwrap();
                assert!(value > 0.0, "{line}");
            }
            count += 1;
        }
        let transistors = circuit.elements.iter().filter(|e| matches!(e.part, Part::Mos(..))).count();
        println!("{}: {count} transistor lines", circuit.name);
        assert_eq!(count, transistors);
        checked += count;
    }
    assert!(checked > 100);
}

#[test]
fn pair_drain_f1_by_hand() {
    // 2.5 um2 and 10.5 um of drain per finger (half of a 0.5 by 10 um strip), for the 20
    // fingers of M11 and the two dummies that share its end drains: 55 um2 and 231 um
    let record = record();
    let m11 = record.device("M11").unwrap();
    assert_eq!((m11.fingers, m11.finger_width()), (20, 10_000));
    let hand = Junction { area: 2.5 * 22.0, perimeter: 10.5 * 22.0 };

    let pair = all_cells(&record).unwrap().into_iter().find(|b| b.top == "pair").unwrap();
    let schematic = parse(&pair.circuit.to_spice()).unwrap();
    let extracted = read(&root().join("tests/fixtures/junctions/pair.spice")).unwrap();
    for (side, totals) in [("schematic", &schematic), ("extracted", &extracted)] {
        let f1 = totals.nets["f1"].1;
        println!("{side}: F1 {f1:?}");
        assert!((f1.area - hand.area).abs() < 1e-9 && (f1.perimeter - hand.perimeter).abs() < 1e-9);
    }
}

#[test]
fn ring_schematic_agrees_with_its_extraction() {
    let built = torab::cells::ring::ptap_ring();
    let schematic = parse(&built.circuit.to_spice()).unwrap();
    let extracted = read(&root().join("tests/fixtures/junctions/ptap_ring.spice")).unwrap();
    let comparison = compare(&schematic, &extracted);
    print!("{}", comparison.report());
    assert!(comparison.passed(), "{:?}", comparison.failures);
    assert_eq!(comparison.rows.len(), 2);
    assert!(comparison.worst.unwrap().2.abs() < 1e-9);
}

#[test]
fn swapped_drain_and_source_sum_the_same() {
    let comparison = compared("cell.spice", "extracted.spice");
    assert!(comparison.passed(), "{:?}", comparison.failures);
    let d = comparison.rows.iter().find(|r| r.net == "D").unwrap();
    assert_eq!(d.schematic, Some(Junction { area: 2.0, perimeter: 10.0 }));
    assert_eq!(d.extracted, d.schematic);
}

#[test]
fn shorted_dummies_are_left_out_on_both_sides() {
    // Only M1's junctions count: D 2 um2 and 10 um, VSS 1 um2 and 5 um
    let comparison = compared("shorted.spice", "shorted_extracted.spice");
    assert!(comparison.passed(), "{:?}", comparison.failures);
    assert_eq!(comparison.shorted, (2, 2));
    let vss = comparison.rows.iter().find(|r| r.net == "VSS").unwrap();
    assert_eq!(vss.schematic, Some(Junction { area: 1.0, perimeter: 5.0 }));
    assert_eq!(vss.extracted, vss.schematic);
    assert!(comparison.report().contains("shorted transistors left out: 2 in the schematic, 2 extracted"));
}

#[test]
fn just_past_the_limit_fails_both_ways() {
    for name in ["area_high_5p1.spice", "area_low_5p1.spice", "perimeter_high_5p1.spice", "perimeter_low_5p1.spice"] {
        let comparison = compared(name, "extracted.spice");
        assert!(!comparison.passed(), "{name} passed");
        assert_eq!(comparison.failures.len(), 1, "{:?}", comparison.failures);
        assert!(comparison.failures[0].starts_with("D: "));
        let (net, _, difference) = comparison.worst.clone().unwrap();
        assert_eq!(net, "D");
        assert!((difference.abs() - 5.1).abs() < 1e-6, "{difference}");
    }
}

#[test]
fn just_inside_the_limit_passes_both_ways() {
    assert_eq!(LIMIT_PERCENT, 5.0);
    for (name, sign) in [("area_high_4p9.spice", 1.0), ("area_low_4p9.spice", -1.0)] {
        let comparison = compared(name, "extracted.spice");
        assert!(comparison.passed(), "{name}: {:?}", comparison.failures);
        let (net, figure, difference) = comparison.worst.clone().unwrap();
        assert_eq!((net.as_str(), figure), ("D", "area"));
        assert!((difference - sign * 4.9).abs() < 1e-6, "{difference}");
    }
}

#[test]
fn worst_net_is_the_largest_difference_in_either_order() {
    let vss = compared("worst_vss.spice", "extracted.spice");
    let (net, figure, difference) = vss.worst.clone().unwrap();
    assert_eq!((net.as_str(), figure), ("VSS", "area"));
    assert!((difference + 4.0).abs() < 1e-6);

    let d = compared("worst_d.spice", "extracted.spice");
    let (net, figure, difference) = d.worst.clone().unwrap();
    assert_eq!((net.as_str(), figure), ("D", "area"));
    assert!((difference + 4.0).abs() < 1e-6);
    assert!(vss.passed() && d.passed());
}

#[test]
fn net_on_one_side_only_fails() {
    let extra = compared("cell.spice", "extra_net.spice");
    assert_eq!(extra.failures, ["X: junctions in the extracted netlist only"]);
    let missing = compared("extra_net.spice", "cell.spice");
    assert_eq!(missing.failures, ["X: junctions in the schematic only"]);
}

#[test]
fn unreadable_netlists_fail() {
    let missing = check(&case("cell.spice"), &case("absent.spice")).unwrap_err();
    println!("{missing}");
    assert!(missing.contains("absent.spice"));
    let missing = check(&case("absent.spice"), &case("extracted.spice")).unwrap_err();
    assert!(missing.contains("absent.spice"));

    for (name, says) in [
        ("garbled_line.spice", "line 7: cannot read 'this line is garbled'"),
        ("missing_ad.spice", "line 4: transistor without ad"),
        ("suffixed_ad.spice", "ad=0.5p is not a plain non-negative number"),
        ("three_nets.spice", "3 nets on a transistor"),
        ("twice_ad.spice", "ad given twice"),
        ("hierarchy.spice", "instance of cell, which is no kit device"),
        ("no_transistor.spice", "no transistor"),
        ("lone_continuation.spice", "line 1: continuation"),
        ("include.spice", "line 2: unexpected control line '.include other.spice'"),
    ] {
        for (schematic, extracted) in [(name, "extracted.spice"), ("cell.spice", name)] {
            let e = check(&case(schematic), &case(extracted)).unwrap_err();
            println!("{schematic} against {extracted}: {e}");
            assert!(e.contains(name) && e.contains(says), "{e}");
        }
    }
}

fn run(args: &[&Path]) -> (bool, String) {
    let mut command = Command::new(env!("CARGO_BIN_EXE_torab"));
    command.arg("junctions");
    for (flag, path) in ["--schematic", "--extracted"].iter().zip(args) {
        command.arg(flag).arg(path);
    }
    let output = command.output().unwrap();
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    print!("{text}");
    (output.status.success(), text)
}

#[test]
fn command_exits_with_the_verdict() {
    let (ok, text) = run(&[&case("cell.spice"), &case("extracted.spice")]);
    assert!(ok);
    assert!(text.contains("D: area 2.0000 um2 against 2.0000 um2 extracted (+0.00 %), perimeter 10.0000 um against 10.0000 um extracted (+0.00 %)"));

    let (ok, text) = run(&[&case("area_low_5p1.spice"), &case("extracted.spice")]);
    assert!(!ok);
    assert!(text.contains("D: area -5.10 %, past 5 %"), "{text}");
    assert!(text.contains("worst: D area -5.10 %"));

    let (ok, _) = run(&[&case("cell.spice"), &case("absent.spice")]);
    assert!(!ok);
    let (ok, text) = run(&[&case("cell.spice")]);
    assert!(!ok && text.contains("--extracted is missing"));
}
