// Wiring budget, the node model with it, the study copy and the study's report

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::process::Command;

use torab::analysis::amplifier::OperatingPoint;
use torab::analysis::datasheet::{read_values, Value};
use torab::analysis::design::{Targets, CORNERS};
use torab::analysis::gmid::Tables;
use torab::analysis::loopbench::Limits;
use torab::analysis::network::{Branch, GROUND};
use torab::analysis::optable::{parse_log, Point};
use torab::analysis::wiring::{Wiring, NETS};
use torab::analysis::wiringstudy::{
    at_least, at_most, check_copy, check_yield, copy_capacitors, least, least_of, margin_text, mim_capacitance, mim_probe_deck, model_lines, parse_place, parse_scale,
    powerup_count, read_samples, spread, spread_report, study_copy, ugf_spread, LoopRow, Sample, Spread, SpreadPoint, MC300_SIGMA_GOAL_MHZ,
    PM_FF_GOAL_DEG, SPREAD_GOAL, SPREAD_STEPS,
};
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
    let message = study_copy(&without_ys, &wiring, "cut.spice", 1.0).unwrap_err();
    println!("{message}");
    assert!(message.contains("net.ys") && message.contains("cut.spice"), "{message}");

    let copy = study_copy(&schematic, &wiring, "acbc.spice", 1.0).unwrap();
    let message = study_copy(&copy, &wiring, "copy.spice", 1.0).unwrap_err();
    println!("{message}");
    assert!(message.contains("study copy itself"), "{message}");

    let message = study_copy("* nothing\n", &wiring, "empty.spice", 1.0).unwrap_err();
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

/// A study copy of the committed schematic with the test budget times `scale`, for the report to check.
/// The committed netlists of every cell but the amplifier, one after another, as the report
/// reads them beside a study copy.
fn committed_cells() -> String {
    let mut paths: Vec<PathBuf> = std::fs::read_dir(root().join("cells"))
        .unwrap()
        .map(|e| e.unwrap().path())
        .filter(|p| p.extension().is_some_and(|x| x == "spice") && !p.ends_with("acbc.spice"))
        .collect();
    paths.sort();
    paths.iter().map(|p| std::fs::read_to_string(p).unwrap()).collect()
}

/// A study copy in a folder of its own, beside the committed netlists of the cells it places.
fn test_copy(name: &str, scale: f64) -> String {
    let wiring = Wiring::read(&case("good.toml")).unwrap();
    let schematic = std::fs::read_to_string(root().join("cells/acbc.spice")).unwrap();
    let folder = scratch(name);
    for entry in std::fs::read_dir(root().join("cells")).unwrap() {
        let cell = entry.unwrap().path();
        if !cell.ends_with("acbc.spice") {
            std::fs::copy(&cell, folder.join(cell.file_name().unwrap())).unwrap();
        }
    }
    let path = folder.join("acbc.spice");
    std::fs::write(&path, study_copy(&schematic, &wiring, "cells/acbc.spice", scale).unwrap()).unwrap();
    path.to_str().unwrap().to_string()
}

fn pdk_root() -> String {
    std::env::var("PDK_ROOT").expect("PDK_ROOT is not set, so the kit's models cannot be read")
}

/// The head of a run's deck as the sign-off command writes it, with the kit's model lines.
fn deck(corner: &str, temp: i32, vdd: f64) -> String {
    let (res, cap) = match corner {
        "ss" => ("high", "high"),
        "ff" => ("low", "low"),
        _ => ("typical", "typical"),
    };
    let (parameters_res, parameters_cap) = match corner {
        "ss" => ("high", "high"),
        "ff" => ("low", "low"),
        _ => ("nom", "nom"),
    };
    let combined = format!("{}/sky130A/libs.tech/combined", pdk_root());
    let mut text = format!("* run at {corner}, {vdd} V, {temp} C\n");
    for line in [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"] {
        text.push_str(line);
        text.push('\n');
    }
    for file in [
        format!("continuous/parameters_fet_{corner}.spice"),
        format!("continuous/parameters_res_{parameters_res}.spice"),
        format!("continuous/parameters_cap_{parameters_cap}.spice"),
        "continuous/models_global.spice".to_string(),
        "continuous/models_fet.spice".to_string(),
        "continuous/models_resistors.spice".to_string(),
        "continuous/models_capacitors.spice".to_string(),
        format!("corners/{corner}.spice"),
        format!("rescap/res_{res}__cap_{cap}.spice"),
        format!("rescap/res_{res}__cap_{cap}__lin.spice"),
    ] {
        text.push_str(&format!(".include {combined}/{file}\n"));
    }
    text.push_str(&format!(".temp {temp}\n.param vdd={vdd}\n.include cells.spice\n"));
    text
}

/// A loop gain whose phase falls through -180 degrees at 10 MHz with a gain of -`gm_db` dB,
/// so that its gain margin is exactly `gm_db`.
fn loop_data(gm_db: f64) -> String {
    let gain = 10f64.powf(-gm_db / 20.0);
    format!("0.1 1000 0\n1e4 0 -10\n1e6 -0.5 -0.5\n1e7 {:.12e} 0\n", -gain)
}

/// Copy, corner, temperature, supply, DC gain, UGF, PM, Iq and the gain margin of loop.dat.
type LoopRun = (&'static str, &'static str, i32, f64, f64, f64, f64, f64, f64);

/// Loop runs of the report's tree. The 27 C figures are those of the values.csv files beside them.
const LOOP_RUNS: [LoopRun; 27] = [
    ("plain", "tt", 27, 1.2, 113.4, 0.906, 61.4, 47.8, 12.0),
    ("plain", "ss", 27, 1.2, 113.2, 0.684, 66.6, 40.2, 14.0),
    ("plain", "ff", 27, 1.2, 113.2, 1.192, 54.8, 56.3, 10.0),
    ("plain_cold", "tt", -40, 1.08, 113.0, 0.80, 70.0, 40.0, 12.5),
    ("plain_cold", "tt", -40, 1.2, 113.0, 0.98, 68.0, 50.0, 12.5),
    ("plain_cold", "ss", -40, 1.08, 113.0, 0.59, 74.0, 35.0, 13.5),
    ("plain_cold", "ss", -40, 1.2, 113.0, 0.74, 73.0, 45.0, 13.5),
    ("plain_cold", "ff", -40, 1.08, 113.0, 1.03, 64.0, 45.0, 11.5),
    ("plain_cold", "ff", -40, 1.2, 113.0, 1.27, 62.0, 56.0, 11.0),
    ("corners", "tt", 27, 1.2, 113.3, 0.911, 58.2, 47.7, 9.0),
    ("corners", "ss", 27, 1.2, 113.1, 0.690, 64.3, 40.1, 10.5),
    ("corners", "ff", 27, 1.2, 113.0, 1.201, 51.7, 56.2, 7.5),
    ("cold", "tt", -40, 1.08, 113.0, 0.81, 67.0, 40.0, 8.5),
    ("cold", "tt", -40, 1.2, 113.0, 0.99, 65.0, 50.0, 8.0),
    ("cold", "ss", -40, 1.08, 113.0, 0.60, 72.0, 35.0, 9.0),
    ("cold", "ss", -40, 1.2, 113.0, 0.75, 70.0, 45.0, 9.5),
    ("cold", "ff", -40, 1.08, 113.0, 1.06, 60.0, 45.0, 6.5),
    ("cold", "ff", -40, 1.2, 113.0, 1.30, 58.0, 56.0, 6.9),
    ("scaled", "tt", 27, 1.2, 113.3, 0.915, 57.2, 47.7, 8.0),
    ("scaled", "ss", 27, 1.2, 113.1, 0.693, 63.6, 40.1, 9.6),
    ("scaled", "ff", 27, 1.2, 113.0, 1.205, 50.2, 56.2, 6.4),
    ("scaled_cold", "tt", -40, 1.08, 113.0, 0.82, 66.0, 40.0, 7.6),
    ("scaled_cold", "tt", -40, 1.2, 113.0, 1.00, 64.0, 50.0, 7.1),
    ("scaled_cold", "ss", -40, 1.08, 113.0, 0.61, 71.0, 35.0, 8.2),
    ("scaled_cold", "ss", -40, 1.2, 113.0, 0.76, 69.0, 45.0, 8.7),
    ("scaled_cold", "ff", -40, 1.08, 113.0, 1.07, 59.0, 45.0, 5.8),
    ("scaled_cold", "ff", -40, 1.2, 113.0, 1.31, 57.0, 56.0, 6.2),
];

/// Builds every run that the report reads under a scratch folder: the values.csv files of
/// tests/cases/wiring/runs, the loop runs of LOOP_RUNS, the op fixtures at 27 C and 1.2 V with
/// the kit's model lines, and the op, power-up and step runs of tests/cases/wiring_report.
fn report_tree(name: &str) -> PathBuf {
    let tree = scratch(name);
    for copy in ["plain", "corners", "low"] {
        copy_tree(&case(&format!("runs/{copy}")), &tree.join(copy));
    }

    // Loop runs with their gain margins
    for (copy, corner, temp, vdd, gain, ugf, pm, iq, gm) in LOOP_RUNS {
        let folder = if temp == 27 { corner.to_string() } else { format!("{corner}_temp_{temp}.0_vdd_{vdd}") };
        let dir = tree.join(copy).join("loop").join(folder);
        std::fs::create_dir_all(&dir).unwrap();
        std::fs::write(dir.join("run.sp"), deck(corner, temp, vdd)).unwrap();
        let log = format!("dc_gain_db = {gain}\nugf_mhz = {ugf}\npm_deg = {pm}\niq_ua = {iq}\nrows_met = 1\n");
        std::fs::write(dir.join("post.log"), log).unwrap();
        std::fs::write(dir.join("loop.dat"), loop_data(gm)).unwrap();
    }

    // Op runs at 27 C and the nominal supply, and at ss and the low supply
    for corner in CORNERS {
        let dir = tree.join("op").join(corner);
        std::fs::create_dir_all(&dir).unwrap();
        let fixture = root().join(format!("tests/fixtures/optable/op/{corner}_temp_27.0_vdd_1.2/run.log"));
        std::fs::copy(fixture, dir.join("run.log")).unwrap();
        std::fs::write(dir.join("run.sp"), deck(corner, 27, 1.2)).unwrap();
    }
    let dir = tree.join("low_op/ss_vdd_1.08");
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::copy(report_case("low_op/run.log"), dir.join("run.log")).unwrap();
    std::fs::write(dir.join("run.sp"), deck("ss", 27, 1.08)).unwrap();

    // Power-up values and step runs
    copy_tree(&report_case("powerup"), &tree.join("powerup"));
    for corner in CORNERS {
        let dir = tree.join("step/step").join(corner);
        std::fs::create_dir_all(&dir).unwrap();
        std::fs::copy(report_case(&format!("step/{corner}/post.log")), dir.join("post.log")).unwrap();
        std::fs::write(dir.join("run.sp"), deck(corner, 27, 1.2)).unwrap();
    }
    tree
}

fn report_case(name: &str) -> PathBuf {
    root().join("tests/cases/wiring_report").join(name)
}

/// Arguments of torab wiring-report on a tree of report_tree, with later options in `extra`.
fn report_args(tree: &Path, copy: &str, scaled_copy: &str, out: &Path, extra: &[&str]) -> Vec<String> {
    let at = |folder: &str| tree.join(folder).to_str().unwrap().to_string();
    let mut args: Vec<String> = vec![
        "wiring-report".into(),
        "--copy".into(),
        copy.into(),
        "--scaled-copy".into(),
        scaled_copy.into(),
        "--scale".into(),
        "1.25".into(),
        "--wiring".into(),
        "tests/cases/wiring/good.toml".into(),
        "--plain".into(),
        at("plain"),
        "--plain-cold".into(),
        at("plain_cold"),
        "--corners".into(),
        at("corners"),
        "--cold".into(),
        at("cold"),
        "--op".into(),
        at("op"),
        "--low".into(),
        at("low"),
        "--low-op".into(),
        at("low_op"),
        "--scaled".into(),
        at("scaled"),
        "--scaled-cold".into(),
        at("scaled_cold"),
        "--powerup".into(),
        at("powerup"),
        "--step".into(),
        at("step"),
        "--cm".into(),
        "tests/cases/wiring_report/mim_cm.spice".into(),
        "--mim".into(),
        at("mim"),
        "--samples".into(),
        "3".into(),
        "--schematic-commit".into(),
        "test".into(),
        "--out".into(),
        out.to_str().unwrap().into(),
    ];
    args.extend(extra.iter().map(|arg| arg.to_string()));
    args
}

fn run_report(name: &str, change: impl FnOnce(&Path), extra: &[&str]) -> (bool, String, Option<String>) {
    let tree = report_tree(name);
    change(&tree);
    let (copy, scaled_copy) = (test_copy(&format!("{name}_copy"), 1.0), test_copy(&format!("{name}_scaled"), 1.25));
    let out = tree.join("README.md");
    let args = report_args(&tree, &copy, &scaled_copy, &out, extra);
    let (ok, text) = torab(&args.iter().map(String::as_str).collect::<Vec<_>>());
    (ok, text, std::fs::read_to_string(&out).ok())
}

#[test]
fn report_is_written_from_the_runs() {
    let (ok, printed, text) = run_report("report", |_| (), &[]);
    assert!(ok, "{printed}");
    let text = text.unwrap();
    for corner in CORNERS {
        assert!(text.lines().any(|l| l.starts_with(&format!("| {corner} |"))), "no row at {corner}");
    }
    for expected in [
        // Loop rows with the gain margins at 27 C and -40 C
        "| ff | 113.0 | 1.201 | 51.7 | 7.5 | 56.2 | 1.192, 54.8, 10.0 |",
        "| tt | 113.3 | 0.911 | 58.2 | 9.0 | 47.7 | 0.906, 61.4, 12.0 |",
        "| ff | 1.08 | 1.060 | 60.0 | 6.5 | 1.030, 64.0, 11.5 |",
        "| ss | 1.2 | 0.750 | 70.0 | 9.5 | 0.740, 73.0, 13.5 |",
        "the least gain margin is 6.5 dB at ff -40 C 1.08 V with the budget and 10.0 dB at ff 27 C 1.2 V on the plain schematic",
        // Low supply
        "0.552 MHz, 66.1 degrees",
        "2 met rows 1 to 4 (a yield of 0.667)",
        "0.490 MHz (sample 2)",
        "55.5 degrees (sample 3)",
        // Spread: MP2 1.1048 over 0.75 uA, Cm of ten units at cap high over cap low
        "spreads by 2.176 between ss at 1.08 V and ff at 1.2 V",
        "| reference branch | Id(MP2) (uA) | 0.7500 | 1.1048 | 1.4731 |",
        "| mirror chain to the tail | Id(M10)/Id(MP2) | 1.8000 | 1.9379 | 1.0766 |",
        "| MIM corner | Cm (pF) | 2.3406 | 1.7996 | 1.3006 |",
        "| product | UGF (MHz) | 0.5520 | 1.2010 | 2.1757 |",
        // Power-up and step
        "17 of the 18 points started after both ramps. These did not: ss -40 C 1.08 V.",
        "| tt | 6.75 | 1.39 | 67.4 | 0.0 |",
        "| ff | 4.74 | 1.51 | 81.2 | 2.0 |",
        // Targets
        "| phase margin at ff | 52 deg or more | 51.7 deg | 54.8 deg | missed |",
        "| 7 dB or more | 6.5 dB at ff -40 C 1.08 V | 10.0 dB at ff 27 C 1.2 V | missed |",
        "| UGF spread, ff at 1.2 V over ss at 1.08 V | 1.75 or less | 2.176 | | missed |",
        "| nominal UGF at ss, 1.08 V | 0.57 MHz or more | 0.552 MHz | | missed |",
        "| samples meeting rows 1 to 4 at ss, 1.08 V | 3 of 3 | 2 of 3 | | missed |",
        "| points that power up | 18 of 18 | 17 of 18 | | missed |",
        "| corners at which the 0.4 V steps settle | 3 of 3 | 3 of 3 | | met |",
        "| Iq at tt, ss and ff, 27 C and 1.2 V | 60 uA or less | 47.7, 40.1, 56.2 uA | 47.8, 40.2, 56.3 uA | met |",
        // Sensitivity
        "This section gates nothing.",
        "The phase margin at ff is 50.2 degrees against 51.7 degrees with the budget.",
        "| ff | -40 | 1.08 | 1.070 | 59.0 | 5.8 | 6.5 |",
        "The least gain margin times 1.25 is 5.8 dB at ff -40 C 1.08 V.",
        "| v2 | 17.5 | test value 2 |",
        "the phase margin falls by 3.2 degrees at tt, 2.3 degrees at ss, 3.1 degrees at ff,",
        "The transistors of the schematic in this run carry them.",
        "with --at temp=-40 --at vdd=1.08,1.2",
    ] {
        assert!(text.contains(expected), "the report lacks '{expected}'");
    }
}

#[test]
fn report_judges_each_target_just_past_its_limit() {
    // Iq on its limit, and just over it
    let iq = |value: &'static str| {
        move |tree: &Path| {
            let values = tree.join("corners/values.csv");
            let text = std::fs::read_to_string(&values).unwrap().replace("iq,ff,56.2", &format!("iq,ff,{value}"));
            std::fs::write(values, text).unwrap();
        }
    };
    let (ok, printed, text) = run_report("iq_on", iq("60.0"), &[]);
    assert!(ok, "{printed}");
    assert!(text.unwrap().contains("| 60 uA or less | 47.7, 40.1, 60.0 uA | 47.8, 40.2, 56.3 uA | met |"));
    let (ok, printed, text) = run_report("iq_over", iq("60.01"), &[]);
    assert!(ok, "{printed}");
    assert!(text.unwrap().contains("| 60 uA or less | 47.7, 40.1, 60.0 uA | 47.8, 40.2, 56.3 uA | missed |"));

    // Every power-up point started
    let (ok, printed, text) = run_report(
        "powerup_all",
        |tree| {
            let values = tree.join("powerup/values.csv");
            let text = std::fs::read_to_string(&values).unwrap().replace("ss temp=-40 vdd=1.08,0.0", "ss temp=-40 vdd=1.08,1.0");
            std::fs::write(values, text).unwrap();
        },
        &[],
    );
    assert!(ok, "{printed}");
    assert!(text.unwrap().contains("| points that power up | 18 of 18 | 18 of 18 | | met |"));
}

#[test]
fn report_fails_on_a_missing_or_garbled_values_file() {
    let garbled = case("runs/garbled");
    let (ok, text, written) = run_report("report_garbled", |_| (), &["--low", garbled.to_str().unwrap()]);
    assert!(!ok && text.contains("values.csv") && text.contains("'0.5x2' is not a number"), "{text}");
    assert!(written.is_none(), "a failed report was written");
    let missing = case("runs/no_such_folder");
    let (ok, text, written) = run_report("report_missing", |_| (), &["--low", missing.to_str().unwrap()]);
    assert!(!ok && text.contains("values.csv") && text.contains("cannot read"), "{text}");
    assert!(written.is_none(), "a failed report was written");
}

#[test]
fn report_fails_on_a_missing_run_or_figure() {
    let remove = |path: &'static str| move |tree: &Path| std::fs::remove_dir_all(tree.join(path)).unwrap();
    type Change = Box<dyn FnOnce(&Path)>;
    let cases: [(&str, Change, &str); 8] = [
        ("cold_run", Box::new(remove("cold/loop/ff_temp_-40.0_vdd_1.08")), "no loop run at ff -40 C 1.08 V"),
        ("plain_cold", Box::new(remove("plain_cold")), "--plain-cold"),
        ("scaled_run", Box::new(remove("scaled_cold/loop/tt_temp_-40.0_vdd_1.2")), "scaled run: no loop run at tt -40 C 1.2 V"),
        ("low_op", Box::new(remove("low_op/ss_vdd_1.08")), "no run at ss 27 C 1.08 V"),
        ("step_run", Box::new(remove("step/step/ss")), "no run at ss 27 C 1.2 V"),
        (
            "loop_dat",
            Box::new(|tree: &Path| std::fs::remove_file(tree.join("corners/loop/ss/loop.dat")).unwrap()),
            "loop.dat",
        ),
        (
            "overshoot",
            Box::new(|tree: &Path| std::fs::write(tree.join("step/step/tt/post.log"), "settle_rise_us = 6.7\nsettle_fall_us = 1.4\novershoot_rise_mv = 67\n").unwrap()),
            "'overshoot_fall_mv' was not printed",
        ),
        (
            "powerup_row",
            Box::new(|tree: &Path| {
                let values = tree.join("powerup/values.csv");
                let text: String = std::fs::read_to_string(&values).unwrap().lines().filter(|l| !l.contains("ff temp=125 vdd=1.2")).map(|l| format!("{l}\n")).collect();
                std::fs::write(values, text).unwrap();
            }),
            "power_up has no value at ff 125 C 1.2 V",
        ),
    ];
    for (name, change, expected) in cases {
        let (ok, text, written) = run_report(name, change, &[]);
        assert!(!ok && text.contains(expected), "{name}: {text}");
        assert!(written.is_none(), "{name}: a failed report was written");
    }
}

#[test]
fn report_fails_on_a_garbled_op_figure() {
    let garble = |text: &'static str| {
        move |tree: &Path| {
            let log = tree.join("low_op/ss_vdd_1.08/run.log");
            let old = std::fs::read_to_string(&log).unwrap();
            std::fs::write(log, old.replace("id_mp2 = 7.5000000000e-01", text)).unwrap();
        }
    };
    let (ok, text, _) = run_report("op_garbled", garble("id_mp2 = 7.5e-01x"), &[]);
    assert!(!ok && text.contains("'id_mp2' has no number"), "{text}");
    let (ok, text, _) = run_report("op_zero", garble("id_mp2 = 0"), &[]);
    assert!(!ok && text.contains("ss 27 C 1.08 V: id_mp2 = 0 is not a positive number"), "{text}");
    let (ok, text, _) = run_report("op_missing", garble(""), &[]);
    assert!(!ok && text.contains("ss 27 C 1.08 V: 'id_mp2' was not printed"), "{text}");
}

#[test]
fn report_refuses_a_scaled_copy_of_another_scale() {
    let (ok, text, _) = run_report("scale_wrong", |_| (), &["--scale", "1.5"]);
    assert!(!ok && text.contains("scaled copy") && text.contains("does not hold the budget"), "{text}");
    let (ok, text, _) = run_report("scale_bad", |_| (), &["--scale", "-1"]);
    assert!(!ok && text.contains("--scale: scale '-1' is not a finite positive number"), "{text}");
}

#[test]
fn report_fails_when_the_yield_disagrees_with_the_samples() {
    let (ok, text, _) = run_report(
        "yield",
        |tree| {
            let values = tree.join("low/values.csv");
            let text = std::fs::read_to_string(&values).unwrap().replace("0.666667", "1.0");
            std::fs::write(&values, text).unwrap();
            assert!(read_values(&values).is_ok());
        },
        &[],
    );
    assert!(!ok && text.contains("yield of 0.6667, values.csv 1.0000"), "{text}");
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
    let copy = study_copy(&schematic, &wiring, "cells/acbc.spice", 1.0).unwrap();
    let cells = committed_cells();
    assert!(check_copy(&copy, &cells, &wiring, 1.0).unwrap(), "the committed transistors carry their junction areas");

    // Cells whose transistors lack their junction areas are told apart, and a copy without
    // any transistor, in it or in its cells, is refused
    let bare: String = cells
        .lines()
        .map(|line| line.split_whitespace().filter(|word| !["ad=", "as=", "pd=", "ps="].iter().any(|key| word.starts_with(key))).collect::<Vec<_>>().join(" "))
        .collect::<Vec<_>>()
        .join("\n");
    assert!(!check_copy(&copy, &bare, &wiring, 1.0).unwrap());
    let message = check_copy(&copy, "", &wiring, 1.0).unwrap_err();
    assert!(message.contains("no transistors"), "{message}");

    // Another value, a lost line, a garbled line, a doubled line
    let cases = [
        (copy.replace("Cwire_v2 v2 VSS 17.5f", "Cwire_v2 v2 VSS 18f"), "does not hold the budget"),
        (copy.replace("Cwire_v2 v2 VSS 17.5f\n", ""), "does not hold the budget"),
        (copy.replace("Cwire_v2 v2 VSS 17.5f", "Cwire_v2 v2 VSS 17.5p"), "unparsed wiring capacitor"),
        (copy.replace("Cwire_v2 v2 VSS 17.5f", "Cwire_v2 v2 VSS 17.5f\nCwire_v2 v2 VSS 17.5f"), "two wiring capacitors on v2"),
        (schematic.clone(), "does not hold the budget"),
    ];
    for (text, expected) in cases {
        let message = check_copy(&text, &cells, &wiring, 1.0).unwrap_err();
        println!("{message}");
        assert!(message.contains(expected), "{message}");
    }

    // Junction areas on every transistor are told apart from none
    let with_areas = bare.replace(" w=", " ad=1 as=1 pd=4 ps=4 w=");
    assert!(check_copy(&copy, &with_areas, &wiring, 1.0).unwrap());
}

// Budget times a factor

#[test]
fn scaled_copy_holds_the_budget_times_its_factor() {
    let out = scratch("scaled").join("acbc.spice");
    let budget = case("good.toml");
    let (ok, _) = torab(&["wiring-study", "--wiring", budget.to_str().unwrap(), "--scale", "1.25", "--out", out.to_str().unwrap()]);
    assert!(ok);
    let copy = std::fs::read_to_string(&out).unwrap();
    let wiring = Wiring::read(&budget).unwrap();
    assert!(copy.lines().next().unwrap().contains("wiring budget times 1.25 as ideal capacitors"), "{copy}");
    assert!(copy.contains("Cwire_v2 v2 VSS 21.875f"), "17.5 fF times 1.25");
    let found = copy_capacitors(&copy).unwrap();
    for (net, entry) in &wiring.nets {
        assert_eq!(found[net], entry.ff * 1.25, "{net}");
    }

    // Accepted only when told the same factor
    let cells = committed_cells();
    assert!(check_copy(&copy, &cells, &wiring, 1.25).is_ok());
    let message = check_copy(&copy, &cells, &wiring, 1.0).unwrap_err();
    assert!(message.contains("does not hold the budget"), "{message}");
    let plain = study_copy(&std::fs::read_to_string(root().join("cells/acbc.spice")).unwrap(), &wiring, "cells/acbc.spice", 1.0).unwrap();
    let message = check_copy(&plain, &cells, &wiring, 1.25).unwrap_err();
    assert!(message.contains("does not hold the budget"), "{message}");

    // The header must name the same factor as the values
    let relabelled = copy.replacen("times 1.25 as", "as", 1);
    let message = check_copy(&relabelled, &cells, &wiring, 1.25).unwrap_err();
    assert!(message.contains("names the budget times 1, not times 1.25"), "{message}");
    let garbled = copy.replacen("times 1.25 as", "times many as", 1);
    let message = check_copy(&garbled, &cells, &wiring, 1.25).unwrap_err();
    assert!(message.contains("'many' is not a finite positive number"), "{message}");
}

#[test]
fn scale_that_is_not_a_finite_positive_number_is_refused() {
    for text in ["0", "-1", "-0.0", "nan", "inf", "-inf", "x", ""] {
        let message = parse_scale(text).unwrap_err();
        println!("{message}");
        assert!(message.contains("not a finite positive number"), "{message}");
    }
    assert_eq!(parse_scale("1e-3").unwrap(), 1e-3);
    assert_eq!(parse_scale("1.25").unwrap(), 1.25);
    let wiring = Wiring::read(&case("good.toml")).unwrap();
    let schematic = std::fs::read_to_string(root().join("cells/acbc.spice")).unwrap();
    for scale in [0.0, -1.25, f64::NAN, f64::INFINITY] {
        assert!(study_copy(&schematic, &wiring, "cells/acbc.spice", scale).is_err(), "{scale}");
    }

    // The command writes nothing
    let out = scratch("scale_refused").join("acbc.spice");
    for value in ["0", "nan", "-2"] {
        let (ok, text) = torab(&["wiring-study", "--wiring", "tests/cases/wiring/good.toml", "--scale", value, "--out", out.to_str().unwrap()]);
        assert!(!ok && text.contains("--scale"), "{text}");
        assert!(!out.exists());
    }
}

// Least gain margin and the goals

#[test]
fn least_of_finds_the_least_in_either_order() {
    let values = |list: &[(&str, f64)]| list.iter().map(|(place, value)| (place.to_string(), *value)).collect::<Vec<_>>();
    assert_eq!(least_of(&values(&[("tt", 8.0), ("ff", 6.5)])).unwrap(), ("ff".to_string(), 6.5));
    assert_eq!(least_of(&values(&[("ff", 6.5), ("tt", 8.0)])).unwrap(), ("ff".to_string(), 6.5));
    assert_eq!(least_of(&values(&[("tt", 7.0), ("ss", 7.0)])).unwrap(), ("tt".to_string(), 7.0));
    assert_eq!(least_of(&values(&[("tt", f64::INFINITY), ("ss", 9.0)])).unwrap(), ("ss".to_string(), 9.0));
    assert_eq!(least_of(&values(&[("ss", 9.0), ("tt", f64::INFINITY)])).unwrap(), ("ss".to_string(), 9.0));
    let message = least_of(&values(&[("tt", 8.0), ("ss", f64::NAN), ("ff", 6.5)])).unwrap_err();
    assert!(message.contains("at ss is not a number"), "{message}");
    let message = least_of(&values(&[("ss", f64::NAN), ("ff", 6.5)])).unwrap_err();
    assert!(message.contains("at ss is not a number"), "{message}");
    assert!(least_of(&[]).unwrap_err().contains("no values"));
}

#[test]
fn goals_are_judged_on_and_just_past_their_limits() {
    assert!(at_least(7.0, 7.0).unwrap());
    assert!(!at_least(6.999, 7.0).unwrap());
    assert!(at_least(f64::INFINITY, 7.0).unwrap());
    assert!(at_most(SPREAD_GOAL, SPREAD_GOAL).unwrap());
    assert!(!at_most(1.7501, SPREAD_GOAL).unwrap());
    assert!(at_most(60.0, 60.0).unwrap());
    assert!(!at_most(60.01, 60.0).unwrap());
    assert!(at_least(f64::NAN, 7.0).is_err());
    assert!(at_most(f64::NAN, 1.75).is_err());
    assert_eq!((SPREAD_GOAL, MC300_SIGMA_GOAL_MHZ, PM_FF_GOAL_DEG), (1.75, 0.025, 52.0));
    assert_eq!((margin_text(f64::INFINITY), margin_text(7.26), margin_text(-1.04)), ("none".to_string(), "7.3".to_string(), "-1.0".to_string()));
}

// Spread of the unity-gain frequency

fn spread_point(label: &str, id_mp2: f64, id_m10: f64, gm_m12: f64, id_m12: f64, cm_pf: f64, ugf_mhz: f64) -> SpreadPoint {
    SpreadPoint { label: label.into(), id_mp2_ua: id_mp2, id_m10_ua: id_m10, gm_m12_us: gm_m12, id_m12_ua: id_m12, cm_pf, ugf_mhz }
}

/// ss at the low supply: MP2 1.0 uA, M10 2.0 uA, M12 1.0 uA at 20 uS, Cm 4.0 pF, UGF 0.5 MHz.
/// ff: MP2 1.5 uA, M10 3.3 uA, M12 1.6 uA at 28.8 uS, Cm 3.2 pF, UGF 1.2 MHz.
fn hand_points() -> (SpreadPoint, SpreadPoint) {
    (spread_point("ff", 1.5, 3.3, 28.8, 1.6, 3.2, 1.2), spread_point("ss", 1.0, 2.0, 20.0, 1.0, 4.0, 0.5))
}

#[test]
fn spread_factors_match_a_hand_calculation() {
    let (fast, slow) = hand_points();
    let spread = ugf_spread(fast, slow).unwrap();
    println!("{spread:?}");

    // ff over ss: 1.5/1.0, (3.3/1.5)/(2.0/1.0), (28.8/1.6)/(20/1), (1.6/3.3)/(1.0/2.0), 4.0/3.2,
    // and (1.2/(28.8/(2 pi 3.2)))/(0.5/(20/(2 pi 4))) = (1.2 * 3.2 / 28.8)/(0.5 * 4 / 20)
    let expected = [1.5, 1.1, 0.9, 32.0 / 33.0, 1.25, 4.0 / 3.0];
    for ((name, _), (found, expected)) in SPREAD_STEPS.iter().zip(spread.factors.iter().zip(expected)) {
        println!("{name}: {found:.6}, by hand {expected:.6}");
        assert!((found / expected - 1.0).abs() < 1e-12, "{name}: {found} against {expected}");
    }
    assert!((spread.ratio - 2.4).abs() < 1e-12);
    assert!((spread.factors.iter().product::<f64>() - 2.4).abs() < 1e-9);

    // Each step at each point
    let steps = spread.slow.steps();
    assert!((steps[5] - 0.5 / (20.0 / (2.0 * std::f64::consts::PI * 4.0))).abs() < 1e-12);
    assert_eq!(&steps[..5], &[1.0, 2.0, 20.0, 0.5, 4.0]);

    // ss and ff swapped give every factor inverted
    let (fast, slow) = hand_points();
    let swapped = ugf_spread(slow, fast).unwrap();
    assert!((swapped.factors[0] - 1.0 / 1.5).abs() < 1e-12 && (swapped.factors[4] - 0.8).abs() < 1e-12);
}

#[test]
fn spread_refuses_a_missing_or_odd_figure() {
    let figures = |id_mp2: Option<&str>| {
        let mut text = "id_m10 = 2.0\ngm_m12 = 20.0\nid_m12 = 1.0\n".to_string();
        if let Some(value) = id_mp2 {
            text.push_str(&format!("id_mp2 = {value}\n"));
        }
        parse_log(&text)
    };
    let read = |figures: &torab::analysis::optable::Figures| SpreadPoint::read(figures, "ss 27 C 1.08 V", 4.0, 0.5);
    assert!(read(&figures(Some("1.0")).unwrap()).is_ok());
    let message = read(&figures(None).unwrap()).unwrap_err();
    assert!(message.contains("ss 27 C 1.08 V: 'id_mp2' was not printed"), "{message}");
    for value in ["0", "-1.0"] {
        let message = read(&figures(Some(value)).unwrap()).unwrap_err();
        assert!(message.contains("id_mp2") && message.contains("is not a positive number"), "{message}");
    }
    for value in ["nan", "1.0x", ""] {
        let message = figures(Some(value)).unwrap_err();
        assert!(message.contains("'id_mp2' has no number"), "{message}");
    }

    // Figures that are not numbers, or zero, in a point built by hand
    let (fast, slow) = hand_points();
    for (index, odd) in [(0, f64::NAN), (4, 0.0), (5, f64::INFINITY)] {
        let mut point = slow.clone();
        match index {
            0 => point.id_mp2_ua = odd,
            4 => point.cm_pf = odd,
            _ => point.ugf_mhz = odd,
        }
        let message = ugf_spread(fast.clone(), point).unwrap_err();
        println!("{message}");
        assert!(message.contains("is not a positive number"), "{message}");
    }
}

// MIM probe

/// A parameter of the kit's files, given as `+ name = value` or `name = value`.
fn kit_parameter(path: &Path, name: &str) -> f64 {
    let text = std::fs::read_to_string(path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    for line in text.lines() {
        let line = line.trim_start_matches('+').trim();
        if let Some((key, value)) = line.split_once('=') {
            if key.trim() == name {
                let value = value.split(';').next().unwrap().trim();
                let (number, scale) = match value.strip_suffix('u') {
                    Some(number) => (number, 1e-6),
                    None => (value, 1.0),
                };
                return number.parse::<f64>().unwrap_or_else(|_| panic!("{}: {name} = '{value}'", path.display())) * scale;
            }
        }
    }
    panic!("{}: no parameter {name}", path.display());
}

#[test]
fn mim_probe_reads_the_kit_capacitance_at_tt() {
    Command::new("ngspice").arg("-v").output().expect("ngspice is not on PATH");
    let kit = PathBuf::from(pdk_root()).join("sky130A");

    // The kit's cap_mim_m3_1: area and perimeter terms on the drawn size less m3_dw and tol_m3
    let model = std::fs::read_to_string(kit.join("libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice")).unwrap();
    for term in ["wc = 'w+m3_dw*1e6+tol_m3*1e6'", "carea = 'camimc*(wc)*(lc)'", "cperim = 'cpmimc*((wc)+(lc))*2'"] {
        assert!(model.contains(term), "the kit's model lacks {term}");
    }
    let combined = kit.join("libs.tech/combined");
    let camimc = kit_parameter(&combined.join("rescap/res_typical__cap_typical__lin.spice"), "camimc");
    let cpmimc = kit_parameter(&combined.join("rescap/res_typical__cap_typical__lin.spice"), "cpmimc");
    let tol_m3 = kit_parameter(&combined.join("rescap/res_typical__cap_typical.spice"), "tol_m3");
    let m3_dw = kit_parameter(&combined.join("continuous/models_resistors.spice"), "m3_dw");
    println!("camimc {camimc:e} F/um2, cpmimc {cpmimc:e} F/um, m3_dw {m3_dw:e} m, tol_m3 {tol_m3:e} m");

    // Every unit of the committed cell
    let cell = root().join("cells/mim_cm.spice");
    let mut hand = 0.0;
    let mut units = 0;
    for line in std::fs::read_to_string(&cell).unwrap().lines().filter(|l| l.contains("sky130_fd_pr__cap_mim_m3_1")) {
        let size = |key: &str| -> f64 {
            let word = line.split_whitespace().find_map(|w| w.strip_prefix(key)).unwrap_or_else(|| panic!("no {key} in '{line}'"));
            word.parse().unwrap()
        };
        let (w, l) = (size("w=") + (m3_dw + tol_m3) * 1e6, size("l=") + (m3_dw + tol_m3) * 1e6);
        hand += camimc * w * l + cpmimc * (w + l) * 2.0;
        units += 1;
    }
    assert!(units > 0, "no MIM units in {}", cell.display());

    // The probe with the model lines of a run at tt
    let run = scratch("mim_tt");
    std::fs::write(run.join("run.sp"), deck("tt", 27, 1.2)).unwrap();
    let pf = mim_capacitance(&run, &cell, &run.join("probe")).unwrap();
    let hand_pf = hand * 1e12;
    let percent = 100.0 * (pf / hand_pf - 1.0);
    println!("{units} units: probe {pf:.4} pF, by hand {hand_pf:.4} pF ({percent:+.2} %)");
    assert!(percent.abs() < 3.0);
}

#[test]
fn mim_probe_refuses_a_deck_without_models_or_a_cell_without_two_ports() {
    let message = model_lines("* run at tt, 1.2 V, 27 C\n.temp 27\n.include cells.spice\n").unwrap_err();
    assert!(message.contains("no model files"), "{message}");
    let lines = model_lines(&deck("ss", 27, 1.08)).unwrap();
    assert_eq!(lines.iter().filter(|l| l.starts_with(".param")).count(), 5, "the switches ahead of the models, not vdd");
    assert!(lines.iter().all(|l| !l.contains("cells.spice")));
    assert!(lines.iter().any(|l| l.ends_with("res_high__cap_high__lin.spice")));
    assert!(lines.contains(&".temp 27".to_string()));

    let dir = scratch("mim_odd");
    std::fs::write(dir.join("three.spice"), ".subckt mim_cm TOP BOT MID\n.ends\n").unwrap();
    let message = mim_probe_deck(&lines, &dir.join("three.spice")).unwrap_err();
    assert!(message.contains("3 ports, 2 expected"), "{message}");
    let message = mim_probe_deck(&lines, &dir.join("no_such_cell.spice")).unwrap_err();
    assert!(message.contains("no_such_cell.spice"), "{message}");
    let message = mim_capacitance(&dir, &root().join("cells/mim_cm.spice"), &dir.join("probe")).unwrap_err();
    assert!(message.contains("run.sp"), "{message}");
}

// Power-up count

fn powerup_values(change: impl Fn(&str, f64) -> Option<(String, f64)>) -> Vec<Value> {
    let mut values = Vec::new();
    for corner in CORNERS {
        for temp in [-40, 27, 125] {
            for vdd in [1.08, 1.2] {
                let place = format!("{corner} temp={temp} vdd={vdd}");
                if let Some((place, value)) = change(&place, 1.0) {
                    values.push(Value { row: "power_up".into(), place, value, unit: "1 when started".into(), netlist: "schematic".into() });
                }
            }
        }
    }
    values
}

#[test]
fn powerup_points_are_counted_from_their_places() {
    let targets = Targets::read(&root().join("designs/targets.toml")).unwrap();
    let all = powerup_count(&powerup_values(|place, value| Some((place.to_string(), value))), &targets).unwrap();
    assert_eq!((all.started, all.count, all.missed.len()), (18, 18, 0));

    // Places as --at writes them, and one point that did not start
    let values = powerup_values(|place, value| {
        let place = place.replace("temp=-40 ", "temp=-40.0 ");
        Some((place.clone(), if place == "ff temp=125 vdd=1.08" { 0.0 } else { value }))
    });
    let count = powerup_count(&values, &targets).unwrap();
    assert_eq!((count.started, count.missed), (17, vec!["ff 125 C 1.08 V".to_string()]));

    // A lost, doubled, odd or garbled value
    let cases: [(Vec<Value>, &str); 5] = [
        (powerup_values(|place, value| (place != "tt temp=27 vdd=1.2").then(|| (place.to_string(), value))), "no value at tt 27 C 1.2 V"),
        (powerup_values(|place, value| Some((place.replace("tt temp=27 vdd=1.2", "tt temp=27 vdd=1.08"), value))), "2 values at tt 27 C 1.08 V"),
        (powerup_values(|place, value| Some((place.to_string(), if place.starts_with("ss") { 0.5 } else { value }))), "0 or 1 expected"),
        (powerup_values(|place, value| Some((place.replace("temp=125", "temp=hot"), value))), "'temp=hot' has no number"),
        (powerup_values(|place, value| Some((place.replace("vdd=1.2", "vdd=1.2 load=2"), value))), "unparsed 'load=2'"),
    ];
    for (values, expected) in cases {
        let message = powerup_count(&values, &targets).unwrap_err();
        println!("{message}");
        assert!(message.contains(expected), "{message}");
    }
    assert!(powerup_count(&[], &targets).unwrap_err().contains("no value"));
}

#[test]
fn places_of_values_are_read() {
    let point = parse_place("tt temp=-40.0 vdd=1.08", 27, 1.2).unwrap();
    assert_eq!(point.label(), "tt -40 C 1.08 V");
    assert_eq!(parse_place("ss vdd=1.08", 27, 1.2).unwrap().label(), "ss 27 C 1.08 V");
    assert_eq!(parse_place("ff", 27, 1.2).unwrap().label(), "ff 27 C 1.2 V");
    assert!(parse_place("tt temp=-40.5", 27, 1.2).unwrap_err().contains("not whole"));
    assert!(parse_place("", 27, 1.2).is_err());
}

// Note of the 300 samples

#[test]
fn spread_note_judges_the_sigma_on_and_just_past_its_goal() {
    let nominal = LoopRow { place: "ss vdd=1.08".into(), dc_gain_db: 100.0, ugf_mhz: 0.57, pm_deg: 67.0, iq_ua: 34.0 };
    let note = |sigma: f64| {
        let spread = Spread {
            count: 300,
            met: 300,
            least_ugf: (4, 0.51),
            least_pm: (5, 60.0),
            mean_ugf_mhz: 0.57,
            sigma_ugf_mhz: sigma,
            misses: vec![("ugf".into(), 0)],
        };
        spread_report(&spread, 1.0, &nominal, "ss, 27 C and 1.08 V", "test")
    };
    assert!(note(0.025).unwrap().contains("| sigma of the UGF | 0.025 MHz or less | 0.0250 MHz | met |"));
    assert!(note(0.02501).unwrap().contains("| sigma of the UGF | 0.025 MHz or less | 0.0250 MHz | missed |"));
    assert!(note(0.03).unwrap().contains("| 0.0300 MHz | missed |"));
    assert!(note(f64::NAN).is_err());
}

/// The post script's words for a rising step at tt that stays outside its band.
const UNSETTLED_LOG: &str = "step: the rising step at 20.005 us does not settle within 80% of its 60.0 us hold\n";

#[test]
fn a_step_that_does_not_settle_is_a_finding() {
    use torab::analysis::optable::{parse_log, Point};
    use torab::analysis::wiringstudy::{step_outcome, StepOutcome};
    let point = Point { corner: "tt".into(), temp: 27, vdd: 1.2 };

    // The finding alone
    let outcome = step_outcome(UNSETTLED_LOG, &parse_log(UNSETTLED_LOG).unwrap(), &point).unwrap();
    println!("{outcome:?}");
    assert_eq!(
        outcome,
        StepOutcome::Unsettled { corner: "tt".into(), finding: "the rising step at 20.005 us does not settle within 80% of its 60.0 us hold".into() }
    );

    // Four figures and no finding
    let settled = "settle_rise_us = 6.7\nsettle_fall_us = 1.4\novershoot_rise_mv = 67\novershoot_fall_mv = 0\n";
    assert!(matches!(step_outcome(settled, &parse_log(settled).unwrap(), &point).unwrap(), StepOutcome::Settled(_)));

    // A finding beside figures, two findings, and an empty log fail
    let both = format!("{UNSETTLED_LOG}{settled}");
    let message = step_outcome(&both, &parse_log(&both).unwrap(), &point).unwrap_err();
    println!("{message}");
    assert!(message.contains("and yet prints figures"), "{message}");
    let twice = format!("{UNSETTLED_LOG}{UNSETTLED_LOG}");
    assert!(step_outcome(&twice, &parse_log(&twice).unwrap(), &point).unwrap_err().contains("2 findings"));
    assert!(step_outcome("", &parse_log("").unwrap(), &point).unwrap_err().contains("'settle_rise_us' was not printed"));
}

#[test]
fn report_lists_a_step_that_does_not_settle() {
    let (ok, printed, text) =
        run_report("step_unsettled", |tree| std::fs::write(tree.join("step/step/tt/post.log"), UNSETTLED_LOG).unwrap(), &[]);
    assert!(ok, "{printed}");
    let text = text.unwrap();
    for expected in [
        "| tt | does not settle | | | |",
        "at tt, the rising step at 20.005 us does not settle within 80% of its 60.0 us hold",
        "| corners at which the 0.4 V steps settle | 3 of 3 | 2 of 3 | | missed |",
    ] {
        assert!(text.contains(expected), "the report lacks '{expected}'");
    }
}
