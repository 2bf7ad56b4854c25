// Wiring budget, the node model with it, the study copy and the study's report

use std::path::{Path, PathBuf};

use torab::analysis::wiring::{Wiring, NETS};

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
