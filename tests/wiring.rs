// Wiring budget, the node model with it, the study copy and the study's report

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::process::Command;

use torab::analysis::amplifier::OperatingPoint;
use torab::analysis::datasheet::read_values;
use torab::analysis::design::{Targets, CORNERS};
use torab::analysis::gmid::Tables;
use torab::analysis::loopbench::Limits;
use torab::analysis::network::{Branch, GROUND};
use torab::analysis::optable::Point;
use torab::analysis::wiring::{Wiring, NETS};
use torab::analysis::wiringstudy::{check_copy, check_yield, least, read_samples, spread, study_copy, Sample};
use torab::sizing::Record;

const LIMITS: Limits = Limits { gain_db: 75.0, ugf_mhz: 0.5, pm_deg: 50.0, iq_ua: 60.0 };

/// Inner nodes of the node model; the bias nets are ac ground there and the reference is left out.
const INNER: [&str; 10] = ["v1", "v2", "va", "vi", "n1a", "f1", "f2", "xs", "ys", "tail"];

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases/wiring").join(name)
}

fn case_text(name: &str) -> String {
    std::fs::read_to_string(case(name)).unwrap()
}

fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("torab_wiring_{}_{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn refused(text: &str, source: &str) -> String {
    let message = Wiring::parse(text, source).unwrap_err();
    println!("{message}");
    message
}

fn torab(args: &[&str]) -> (bool, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_torab")).args(args).current_dir(root()).output().unwrap();
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    println!("torab {}:\n{text}", args.join(" "));
    (output.status.success(), text)
}

// Budget reader

#[test]
fn good_budget_is_read_with_every_value() {
    let wiring = Wiring::read(&case("good.toml")).unwrap();
    assert_eq!(wiring.nets.len(), NETS.len());
    for (index, net) in NETS.iter().enumerate() {
        let entry = &wiring.nets[*net];
        assert_eq!(entry.ff, 10.5 + 7.0 * index as f64, "{net}");
        assert_eq!(entry.basis, format!("test value {}", index + 1));
        assert_eq!(wiring.farads(net), Some(entry.ff * 1e-15));
    }
    assert_eq!(wiring.farads("OUT"), None);
}

#[test]
fn committed_budget_is_read() {
    let wiring = Wiring::read(&root().join("designs/wiring.toml")).unwrap();
    println!("{} fF on {} nets", wiring.total_ff(), wiring.nets.len());
    assert!(wiring.nets.values().all(|entry| entry.ff > 0.0 && !entry.basis.is_empty()));
}

#[test]
fn missing_net_is_refused_with_the_file_and_field() {
    let message = Wiring::read(&case("missing_net.toml")).unwrap_err();
    println!("{message}");
    assert!(message.contains("missing_net.toml") && message.contains("net.v2 missing"), "{message}");
}

#[test]
fn negative_value_is_refused_with_the_file_and_field() {
    let message = Wiring::read(&case("negative.toml")).unwrap_err();
    println!("{message}");
    assert!(message.contains("negative.toml") && message.contains("net.v2.ff = -3 must not be negative"), "{message}");
}

#[test]
fn zero_is_accepted_and_just_under_zero_is_refused() {
    let text = case_text("good.toml");
    let zero = Wiring::parse(&text.replace("ff = 17.5", "ff = 0.0"), "zero.toml").unwrap();
    assert_eq!(zero.nets["v2"].ff, 0.0);
    let message = refused(&text.replace("ff = 17.5", "ff = -0.001"), "under.toml");
    assert!(message.contains("under.toml: net.v2.ff = -0.001 must not be negative"), "{message}");
}

#[test]
fn non_finite_values_are_refused() {
    let text = case_text("good.toml");
    for value in ["nan", "inf", "-inf"] {
        let message = refused(&text.replace("ff = 17.5", &format!("ff = {value}")), "odd.toml");
        assert!(message.starts_with("odd.toml: net.v2.ff") && message.contains("not a finite number"), "{message}");
    }
}

#[test]
fn garbled_budget_is_refused_with_the_file() {
    let message = Wiring::read(&case("garbled.toml")).unwrap_err();
    println!("{message}");
    assert!(message.starts_with(&case("garbled.toml").display().to_string()), "{message}");
    assert!(message.contains("line"), "{message}");
}

#[test]
fn unknown_net_is_refused() {
    let message = Wiring::read(&case("unknown_net.toml")).unwrap_err();
    println!("{message}");
    assert!(message.contains("unknown_net.toml") && message.contains("net.vz: unknown net"), "{message}");
}

#[test]
fn entries_without_a_number_or_basis_are_refused() {
    let text = case_text("good.toml");
    let cases = [
        (text.replace("ff = 17.5\n", ""), "net.v2.ff: missing"),
        (text.replace("ff = 17.5", "ff = \"17.5\""), "net.v2.ff = \"17.5\" is not a number"),
        (text.replace("basis = \"test value 2\"", "basis = \" \""), "net.v2.basis is empty"),
        (text.replace("basis = \"test value 2\"\n", ""), "net.v2.basis: missing"),
        (text.replace("ff = 17.5", "ff = 17.5\npf = 1"), "net.v2.pf: unknown field"),
        (format!("scale = 2\n{text}"), "unknown key 'scale'"),
        (String::new(), "no [net.NAME] tables"),
    ];
    for (text, expected) in cases {
        let message = refused(&text, "case.toml");
        assert!(message.starts_with("case.toml: ") && message.contains(expected), "{message}");
    }
}

#[test]
fn missing_budget_file_is_refused() {
    let message = Wiring::read(&case("no_such_budget.toml")).unwrap_err();
    assert!(message.contains("no_such_budget.toml") && message.contains("cannot read"), "{message}");
}

// Node model with the budget

fn point(corner: &str) -> OperatingPoint {
    let targets = Targets::read(&root().join("designs/targets.toml")).unwrap();
    let record = Record::read(&root().join("designs/acbc.toml")).unwrap();
    let tables = Tables::read(&Tables::folder()).unwrap();
    let condition = targets.condition(corner, 27, targets.supply.vdd).unwrap();
    OperatingPoint::of(&record, &tables, &condition).unwrap()
}

#[test]
fn node_model_puts_the_budget_on_exactly_each_inner_node() {
    let wiring = Wiring::read(&case("good.toml")).unwrap();
    for closed in [false, true] {
        let network = point("tt").network(closed, &wiring).unwrap();
        let mut found = BTreeMap::new();
        for element in network.elements.iter().filter(|e| e.name.starts_with("wire_")) {
            let Branch::Capacitance(farads) = element.branch else { panic!("{} is not a capacitor", element.name) };
            assert_eq!(element.b, GROUND, "{} does not go to ground", element.name);
            assert_eq!(element.name, format!("wire_{}", element.a));
            assert!(found.insert(element.a.clone(), farads).is_none(), "two wiring capacitors on {}", element.a);
        }
        let nodes: BTreeSet<String> = found.keys().cloned().collect();
        let expected: BTreeSet<String> = INNER.iter().map(|n| n.to_string()).collect();
        assert_eq!(nodes, expected, "closed = {closed}");
        for (node, farads) in &found {
            println!("closed = {closed}: wire_{node} {:.1} fF", farads * 1e15);
            assert_eq!(Some(*farads), wiring.farads(node));
        }
    }
}

#[test]
fn unbudgeted_inner_node_is_refused() {
    let mut point = point("tt");
    point.devices.get_mut("M2").unwrap().nets[0] = "vz".to_string();
    let wiring = Wiring::read(&case("good.toml")).unwrap();
    let message = point.loop_figures(&wiring).unwrap_err();
    println!("{message}");
    assert!(message.contains("inner node 'vz'") && message.contains("good.toml"), "{message}");
}

#[test]
fn budget_costs_phase_margin_at_ff() {
    let point = point("ff");
    let zero = point.loop_figures(&Wiring::zero("test")).unwrap();
    let budget = point.loop_figures(&Wiring::read(&root().join("designs/wiring.toml")).unwrap()).unwrap();
    println!("ff: {:.2} deg without wiring, {:.2} deg with the budget", zero.pm_deg, budget.pm_deg);
    assert!(budget.pm_deg < zero.pm_deg - 1.0);

    // A larger v2 alone costs more
    let text = case_text("good.toml");
    let small = Wiring::parse(&text, "small").unwrap();
    let large = Wiring::parse(&text.replace("ff = 17.5", "ff = 117.5"), "large").unwrap();
    let (small, large) = (point.loop_figures(&small).unwrap().pm_deg, point.loop_figures(&large).unwrap().pm_deg);
    println!("ff: {small:.2} deg with 17.5 fF on v2, {large:.2} deg with 117.5 fF");
    assert!(large < small);
}

// Study copy

/// The acbc subcircuit's lines of a netlist, from .subckt to .ends.
fn subcircuit(text: &str) -> Vec<String> {
    let lines: Vec<&str> = text.lines().collect();
    let start = lines.iter().position(|l| l.starts_with(".subckt acbc ")).expect("no acbc subcircuit");
    let end = start + lines[start..].iter().position(|l| l.starts_with(".ends")).expect("no .ends");
    lines[start..=end].iter().map(|l| l.to_string()).collect()
}

#[test]
fn study_copy_holds_exactly_the_budget() {
    let out = scratch("copy").join("acbc.spice");
    let budget = case("good.toml");
    let (ok, _) = torab(&["wiring-study", "--wiring", budget.to_str().unwrap(), "--schematic", "cells/acbc.spice", "--out", out.to_str().unwrap()]);
    assert!(ok);
    let original = std::fs::read_to_string(root().join("cells/acbc.spice")).unwrap();
    let copy = std::fs::read_to_string(&out).unwrap();
    let wiring = Wiring::read(&budget).unwrap();

    // Read every added capacitor back
    let mut added = BTreeMap::new();
    for line in subcircuit(&copy).iter().filter(|l| l.starts_with("Cwire_")) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let [name, net, ground, value] = words[..] else { panic!("unparsed line '{line}'") };
        assert_eq!(name, format!("Cwire_{net}"));
        assert_eq!(ground, "VSS");
        let ff: f64 = value.strip_suffix('f').expect("value in fF").parse().unwrap();
        assert!(added.insert(net.to_string(), ff).is_none(), "{net} twice");
    }
    let expected: BTreeMap<String, f64> = wiring.nets.iter().map(|(net, entry)| (net.clone(), entry.ff)).collect();
    assert_eq!(added, expected);
    assert_eq!(copy.matches("Cwire_").count(), NETS.len(), "a wiring capacitor outside the subcircuit");

    // Every other line as it was, after a header of comments
    let header: Vec<&str> = copy.lines().take_while(|l| !original.starts_with(*l)).collect();
    assert_eq!(header.len(), 2);
    assert!(header.iter().all(|l| l.starts_with('*')));
    assert!(header[1].contains("Generated by torab wiring-study"));
    let rest: Vec<&str> = copy.lines().skip(header.len()).filter(|l| !l.starts_with("Cwire_")).collect();
    assert_eq!(rest, original.lines().collect::<Vec<&str>>());
    assert!(copy.ends_with('\n'));
}

#[test]
fn study_copy_is_refused_where_a_net_is_missing() {
    let wiring = Wiring::read(&case("good.toml")).unwrap();
    let schematic = std::fs::read_to_string(root().join("cells/acbc.spice")).unwrap();
    let without_ys: String = schematic.lines().filter(|l| !l.contains(" ys ")).map(|l| format!("{l}\n")).collect();
    let message = study_copy(&without_ys, &wiring, "cut.spice").unwrap_err();
    println!("{message}");
    assert!(message.contains("net.ys") && message.contains("cut.spice"), "{message}");

    let copy = study_copy(&schematic, &wiring, "acbc.spice").unwrap();
    let message = study_copy(&copy, &wiring, "copy.spice").unwrap_err();
    println!("{message}");
    assert!(message.contains("study copy itself"), "{message}");

    let message = study_copy("* nothing\n", &wiring, "empty.spice").unwrap_err();
    assert!(message.contains("0 acbc subcircuits"), "{message}");
}

#[test]
fn study_copy_never_writes_over_its_schematic() {
    let dir = scratch("over");
    let schematic = dir.join("acbc.spice");
    std::fs::copy(root().join("cells/acbc.spice"), &schematic).unwrap();
    let path = schematic.to_str().unwrap();
    let (ok, text) = torab(&["wiring-study", "--schematic", path, "--out", path]);
    assert!(!ok && text.contains("is the schematic itself"));
    assert_eq!(std::fs::read_to_string(&schematic).unwrap(), std::fs::read_to_string(root().join("cells/acbc.spice")).unwrap());
}

// Samples and the report

fn sample(index: usize, ugf: f64, pm: f64, met: f64) -> Sample {
    let figures = [("dc_gain_db", 112.0), ("ugf_mhz", ugf), ("pm_deg", pm), ("iq_ua", 32.0), ("rows_met", met)]
        .iter()
        .map(|(name, value)| (name.to_string(), *value))
        .collect();
    Sample { index, figures }
}

fn low_point() -> Point {
    Point { corner: "ss".into(), temp: 27, vdd: 1.08 }
}

#[test]
fn least_is_found_in_either_order() {
    let forward = [sample(1, 0.52, 60.0, 1.0), sample(2, 0.55, 58.0, 1.0)];
    let backward = [sample(1, 0.55, 58.0, 1.0), sample(2, 0.52, 60.0, 1.0)];
    assert_eq!(least(&forward, "ugf_mhz").unwrap(), (1, 0.52));
    assert_eq!(least(&forward, "pm_deg").unwrap(), (2, 58.0));
    assert_eq!(least(&backward, "ugf_mhz").unwrap(), (2, 0.52));
    assert_eq!(least(&backward, "pm_deg").unwrap(), (1, 58.0));
    assert!(least(&[], "ugf_mhz").is_err());
    assert!(least(&forward, "noise").unwrap_err().contains("'noise' was not printed"));
}

#[test]
fn spread_counts_the_misses_on_each_row() {
    let samples = [sample(1, 0.52, 60.0, 1.0), sample(2, 0.4999, 60.0, 0.0), sample(3, 0.60, 49.9, 0.0), sample(4, 0.5, 50.0, 1.0)];
    let spread = spread(&samples, &LIMITS).unwrap();
    println!("{spread:?}");
    assert_eq!((spread.count, spread.met), (4, 2));
    assert_eq!(spread.least_ugf, (2, 0.4999));
    assert_eq!(spread.least_pm, (3, 49.9));
    let misses: BTreeMap<String, usize> = spread.misses.iter().cloned().collect();
    assert_eq!(misses["ugf"], 1);
    assert_eq!(misses["phase_margin"], 1);
    assert_eq!(misses["dc_gain"] + misses["iq"], 0);

    // Mean and sigma with n - 1
    let values = [0.52, 0.4999, 0.60, 0.5];
    let mean = values.iter().sum::<f64>() / 4.0;
    let sigma = (values.iter().map(|v| (v - mean).powi(2)).sum::<f64>() / 3.0).sqrt();
    assert!((spread.mean_ugf_mhz - mean).abs() < 1e-12 && (spread.sigma_ugf_mhz - sigma).abs() < 1e-12);

    assert!(check_yield(&spread, 0.5).is_ok());
    assert!(check_yield(&spread, 0.525).unwrap_err().contains("values.csv"));
}

#[test]
fn spread_refuses_a_flag_that_disagrees_with_its_figures() {
    let wrong = [sample(1, 0.45, 60.0, 1.0), sample(2, 0.55, 60.0, 1.0)];
    assert!(spread(&wrong, &LIMITS).unwrap_err().contains("sample 1: rows_met = 1 disagrees"));
    let odd = [sample(1, 0.55, 60.0, 0.5), sample(2, 0.55, 60.0, 1.0)];
    assert!(spread(&odd, &LIMITS).unwrap_err().contains("0 or 1 expected"));
    assert!(spread(&[sample(1, 0.55, 60.0, 1.0)], &LIMITS).unwrap_err().contains("at least 2"));
}

#[test]
fn samples_are_read_from_their_folders() {
    let samples = read_samples(&case("runs/low/loop"), &low_point(), 3).unwrap();
    assert_eq!(samples.iter().map(|s| s.index).collect::<Vec<_>>(), vec![1, 2, 3]);
    let spread = spread(&samples, &LIMITS).unwrap();
    assert_eq!((spread.met, spread.least_ugf, spread.least_pm), (2, (2, 0.49), (3, 55.5)));
}

fn copy_tree(from: &Path, to: &Path) {
    std::fs::create_dir_all(to).unwrap();
    for entry in std::fs::read_dir(from).unwrap() {
        let path = entry.unwrap().path();
        let target = to.join(path.file_name().unwrap());
        if path.is_dir() {
            copy_tree(&path, &target);
        } else {
            std::fs::copy(&path, &target).unwrap();
        }
    }
}

#[test]
fn missing_or_garbled_samples_are_refused() {
    let point = low_point();
    let message = read_samples(&case("runs/low/loop"), &point, 4).unwrap_err();
    println!("{message}");
    assert!(message.contains("3 samples") && message.contains("1 to 4"), "{message}");

    // A sample without its log, with a garbled log, at another point or without mismatch
    let breaks: [(&str, &str, &str); 4] = [
        ("post.log", "", "post.log"),
        ("post.log", "ugf_mhz = fast\n", "has no number"),
        ("run.sp", "* run at ss, 1.2 V, 27 C\n.param MC_MM_SWITCH=1\n.temp 27\n.param vdd=1.2\n", "not at ss 27 C 1.08 V"),
        ("run.sp", "* run at ss, 1.08 V, 27 C\n.param MC_MM_SWITCH=0\n.temp 27\n.param vdd=1.08\n", "does not switch mismatch on"),
    ];
    for (index, (file, text, expected)) in breaks.iter().enumerate() {
        let dir = scratch(&format!("broken_{index}"));
        copy_tree(&case("runs/low/loop"), &dir);
        let target = dir.join("ss_vdd_1.08_sample_2").join(file);
        if text.is_empty() {
            std::fs::remove_file(&target).unwrap();
        } else {
            std::fs::write(&target, text).unwrap();
        }
        let message = read_samples(&dir, &point, 3).unwrap_err();
        println!("{message}");
        assert!(message.contains("ss_vdd_1.08_sample_2") && message.contains(expected), "{message}");
    }
    assert!(read_samples(&case("runs/no_such_folder"), &point, 3).is_err());
}

/// A study copy of the committed schematic with the test budget, for the report to check.
fn test_copy(name: &str) -> String {
    let wiring = Wiring::read(&case("good.toml")).unwrap();
    let schematic = std::fs::read_to_string(root().join("cells/acbc.spice")).unwrap();
    let path = scratch(name).join("acbc.spice");
    std::fs::write(&path, study_copy(&schematic, &wiring, "cells/acbc.spice").unwrap()).unwrap();
    path.to_str().unwrap().to_string()
}

fn report_args<'a>(low: &'a str, copy: &'a str, out: &'a str) -> Vec<&'a str> {
    vec![
        "wiring-report",
        "--copy",
        copy,
        "--wiring",
        "tests/cases/wiring/good.toml",
        "--plain",
        "tests/cases/wiring/runs/plain",
        "--corners",
        "tests/cases/wiring/runs/corners",
        "--op",
        "tests/fixtures/optable/op",
        "--low",
        low,
        "--samples",
        "3",
        "--schematic-commit",
        "test",
        "--out",
        out,
    ]
}

#[test]
fn report_is_written_from_the_runs() {
    let out = scratch("report").join("README.md");
    let copy = test_copy("report_copy");
    let (ok, _) = torab(&report_args("tests/cases/wiring/runs/low", &copy, out.to_str().unwrap()));
    assert!(ok);
    let text = std::fs::read_to_string(&out).unwrap();
    for corner in CORNERS {
        assert!(text.lines().any(|l| l.starts_with(&format!("| {corner} |"))), "no row at {corner}");
    }
    for expected in [
        "| ff | 113.0 | 1.201 | 51.7 | 56.2 | 1.192, 54.8 |",
        "0.552 MHz, 66.1 degrees",
        "2 met rows 1 to 4 (a yield of 0.667)",
        "0.490 MHz (sample 2)",
        "55.5 degrees (sample 3)",
        "| phase margin at ff | 52 deg or more | 51.7 deg | 54.8 deg | missed |",
        "| nominal UGF at ss, 1.08 V | 0.57 MHz or more | 0.552 MHz | | missed |",
        "| v2 | 17.5 | test value 2 |",
        "the phase margin falls by 3.2 degrees at tt, 2.3 degrees at ss, 3.1 degrees at ff,",
        "The transistors of the schematic in this run carry them.",
    ] {
        assert!(text.contains(expected), "the report lacks '{expected}'");
    }
}

#[test]
fn report_fails_on_a_missing_or_garbled_values_file() {
    let out = scratch("report_fails").join("README.md");
    let out = out.to_str().unwrap();
    let copy = test_copy("fails_copy");
    let (ok, text) = torab(&report_args("tests/cases/wiring/runs/garbled", &copy, out));
    assert!(!ok && text.contains("values.csv") && text.contains("'0.5x2' is not a number"), "{text}");
    let (ok, text) = torab(&report_args("tests/cases/wiring/runs/no_such_folder", &copy, out));
    assert!(!ok && text.contains("values.csv") && text.contains("cannot read"), "{text}");
    assert!(!Path::new(out).exists(), "a failed report was written");
}

#[test]
fn report_fails_when_the_yield_disagrees_with_the_samples() {
    let dir = scratch("yield");
    copy_tree(&case("runs/low"), &dir);
    let values = dir.join("values.csv");
    let text = std::fs::read_to_string(&values).unwrap().replace("0.666667", "1.0");
    std::fs::write(&values, text).unwrap();
    let out = dir.join("README.md");
    let copy = test_copy("yield_copy");
    let (ok, text) = torab(&report_args(dir.to_str().unwrap(), &copy, out.to_str().unwrap()));
    assert!(!ok && text.contains("yield of 0.6667, values.csv 1.0000"), "{text}");
    assert!(read_values(&values).is_ok());
}

#[test]
fn spread_note_is_written_from_the_samples() {
    let out = scratch("mc").join("mc.md");
    let out = out.to_str().unwrap();
    let (ok, text) = torab(&["wiring-mc300", "--low", "tests/cases/wiring/runs/low", "--samples", "3", "--out", out]);
    assert!(!ok && text.contains("--schematic-commit"), "{text}");
    let (ok, _) = torab(&["wiring-mc300", "--low", "tests/cases/wiring/runs/low", "--samples", "3", "--schematic-commit", "test", "--out", out]);
    assert!(ok);
    let text = std::fs::read_to_string(out).unwrap();
    for expected in ["| samples meeting rows 1 to 4 | 2 of 3 (0.667) |", "| least UGF | 0.4900 MHz (sample 2) |", "| samples under row ugf | 1 |", "| nominal UGF | 0.5520 MHz |"] {
        assert!(text.contains(expected), "the note lacks '{expected}'");
    }
    let (ok, text) = torab(&["wiring-mc300", "--low", "tests/cases/wiring/runs/low", "--samples", "300", "--schematic-commit", "test", "--out", out]);
    assert!(!ok && text.contains("row low_supply_yield has no value at ss vdd=1.08, mean of 300 samples"), "{text}");
    let (ok, text) = torab(&["wiring-mc300", "--low", "tests/cases/wiring/runs/garbled", "--samples", "3", "--schematic-commit", "test", "--out", out]);
    assert!(!ok && text.contains("is not a number"), "{text}");
}

#[test]
fn report_refuses_a_copy_that_does_not_hold_the_budget() {
    let wiring = Wiring::read(&case("good.toml")).unwrap();
    let schematic = std::fs::read_to_string(root().join("cells/acbc.spice")).unwrap();
    let copy = study_copy(&schematic, &wiring, "cells/acbc.spice").unwrap();
    assert!(check_copy(&copy, &wiring).unwrap(), "the committed transistors carry their junction areas");

    // A schematic whose transistors lack their junction areas is told apart
    let bare: String = schematic
        .lines()
        .map(|line| line.split_whitespace().filter(|word| !["ad=", "as=", "pd=", "ps="].iter().any(|key| word.starts_with(key))).collect::<Vec<_>>().join(" "))
        .collect::<Vec<_>>()
        .join("\n");
    let bare_copy = study_copy(&bare, &wiring, "cells/acbc.spice").unwrap();
    assert!(!check_copy(&bare_copy, &wiring).unwrap());

    // Another value, a lost line, a garbled line, a doubled line
    let cases = [
        (copy.replace("Cwire_v2 v2 VSS 17.5f", "Cwire_v2 v2 VSS 18f"), "does not hold the budget"),
        (copy.replace("Cwire_v2 v2 VSS 17.5f\n", ""), "does not hold the budget"),
        (copy.replace("Cwire_v2 v2 VSS 17.5f", "Cwire_v2 v2 VSS 17.5p"), "unparsed wiring capacitor"),
        (copy.replace("Cwire_v2 v2 VSS 17.5f", "Cwire_v2 v2 VSS 17.5f\nCwire_v2 v2 VSS 17.5f"), "two wiring capacitors on v2"),
        (schematic.clone(), "does not hold the budget"),
    ];
    for (text, expected) in cases {
        let message = check_copy(&text, &wiring).unwrap_err();
        println!("{message}");
        assert!(message.contains(expected), "{message}");
    }

    // Junction areas on every transistor are told apart from none
    let with_areas = copy.replace(" w=", " ad=1 as=1 pd=4 ps=4 w=");
    assert!(check_copy(&with_areas, &wiring).unwrap());
}
