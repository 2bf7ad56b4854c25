// Wiring budget, the node model with it, the study copy and the study's report

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use torab::analysis::amplifier::OperatingPoint;
use torab::analysis::design::Targets;
use torab::analysis::gmid::Tables;
use torab::analysis::network::{Branch, GROUND};
use torab::analysis::wiring::{Wiring, NETS};
use torab::sizing::Record;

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

fn refused(text: &str, source: &str) -> String {
    let message = Wiring::parse(text, source).unwrap_err();
    println!("{message}");
    message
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
