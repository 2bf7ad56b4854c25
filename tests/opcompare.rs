// Operating points of two schematics, figure by figure

use std::path::PathBuf;

use torab::analysis::opcompare::{compare, report};
use torab::analysis::optable::{read_runs, Figures, Point};

fn point(corner: &str, temp: i32) -> Point {
    Point { corner: corner.to_string(), temp, vdd: 1.2 }
}

fn figures(pairs: &[(&str, f64)]) -> Figures {
    pairs.iter().map(|(k, v)| (k.to_string(), *v)).collect()
}

#[test]
fn a_move_just_past_the_bound_is_listed() {
    let before = vec![(point("tt", 27), figures(&[("iq_ua", 40.0), ("v_v2", 0.6)]))];
    let after = vec![(point("tt", 27), figures(&[("iq_ua", 40.0 * 1.00501), ("v_v2", 0.6 * 0.99501)]))];
    let c = compare(&before, &after, 0.5).unwrap();
    println!("{}", report(&c, 0.5));
    assert_eq!(c.compared, 2);
    assert_eq!(c.moved.len(), 1);
    assert_eq!(c.moved[0].name, "iq_ua");
    assert!((c.moved[0].percent - 0.501).abs() < 1e-9);
    assert_eq!(c.largest, vec![("tt 27 C 1.2 V".to_string(), c.moved[0].percent, "iq_ua".to_string())]);
}

#[test]
fn the_largest_move_comes_first_in_either_order() {
    // A fall of 2 percent and a rise of 1 percent, listed in both orders
    let before = vec![(point("ff", 125), figures(&[("a", 10.0), ("b", 10.0)]))];
    for (a, b) in [(9.8, 10.1), (10.1, 9.8)] {
        let after = vec![(point("ff", 125), figures(&[("a", a), ("b", b)]))];
        let c = compare(&before, &after, 0.5).unwrap();
        let worst = if a < b { "a" } else { "b" };
        assert_eq!(c.moved[0].name, worst);
        assert!((c.moved[0].percent + 2.0).abs() < 1e-9);
        assert_eq!(c.largest[0].2, worst);
    }

    // Points are reported tt, ss, ff whatever the order of the runs
    let before = vec![(point("ff", 27), figures(&[("a", 1.0)])), (point("tt", 27), figures(&[("a", 1.0)]))];
    let c = compare(&before, &before, 0.5).unwrap();
    assert_eq!(c.largest[0].0, "tt 27 C 1.2 V");
    assert!(c.moved.is_empty());
}

#[test]
fn missing_points_figures_and_runs_fail() {
    let before = vec![(point("tt", 27), figures(&[("a", 1.0), ("b", 0.0)]))];
    assert!(compare(&before, &[], 0.5).unwrap_err().contains("1 points before and 0 after"));
    assert!(compare(&[], &[], 0.5).is_err());
    let other = vec![(point("ss", 27), figures(&[("a", 1.0), ("b", 0.0)]))];
    assert!(compare(&before, &other, 0.5).unwrap_err().contains("after the change, no run at tt 27 C 1.2 V"));
    let short = vec![(point("tt", 27), figures(&[("a", 1.0)]))];
    assert!(compare(&before, &short, 0.5).unwrap_err().contains("b"));

    // A figure that leaves zero counts as a full move
    let after = vec![(point("tt", 27), figures(&[("a", 1.0), ("b", 1e-12)]))];
    assert_eq!(compare(&before, &after, 0.5).unwrap().moved[0].percent, 100.0);

    // Run folders: a garbled log or a missing one fails
    let cases = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/optable");
    assert!(read_runs(&cases.join("garbled")).is_err());
    assert!(read_runs(&cases.join("no_log")).is_err());
    let good = read_runs(&cases.join("good")).unwrap();
    assert!(compare(&good, &good, 0.5).unwrap().moved.is_empty());
}
