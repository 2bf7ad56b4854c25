// Operating-point table

use std::path::{Path, PathBuf};

use torab::analysis::design::Targets;
use torab::analysis::gmid::Tables;
use torab::analysis::optable::{self, Figures, OffsetTerm, Point};
use torab::sizing::Record;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn record() -> Record {
    Record::read(&root().join("designs/acbc.toml")).unwrap()
}

fn targets() -> Targets {
    Targets::read(&root().join("designs/targets.toml")).unwrap()
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases/optable").join(name)
}

/// A run in which every device keeps 0.4 V and every figure is present.
fn clean_run(record: &Record) -> Figures {
    let mut figures = Figures::new();
    figures.insert("iq_ua".into(), 48.0);
    figures.insert("offset_mv".into(), -0.3);
    for net in torab::benches::inner_nets(record) {
        figures.insert(format!("v_{net}"), 0.5);
    }
    for name in record.devices.keys() {
        let key = name.to_lowercase();
        figures.insert(format!("id_{key}"), 1.0);
        figures.insert(format!("vds_{key}"), 0.5);
        figures.insert(format!("vdsat_{key}"), 0.1);
        figures.insert(format!("gm_{key}"), 20.0);
    }
    figures.insert("gm_m30".into(), 400.0);
    figures
}

fn clean_sensitivities(record: &Record) -> Figures {
    let mut figures = Figures::new();
    for name in record.devices.keys() {
        figures.insert(format!("s_{}", name.to_lowercase()), 10.0);
    }
    figures.insert("s_mi".into(), -400.0);
    figures.insert("s_m30".into(), 400.0);
    figures
}

/// The captured runs of the committed record at the 18 points, and its sensitivities.
fn captured() -> (Vec<(Point, Figures)>, Figures) {
    let folder = root().join("tests/fixtures/optable");
    let mut runs = optable::read_runs(&folder.join("op")).unwrap();
    let order = optable::every_point(&targets());
    runs.sort_by_key(|(p, _)| order.iter().position(|o| o.label() == p.label()).unwrap());
    let sensitivities = optable::read_runs(&folder.join("iq_sens")).unwrap().remove(0).1;
    (runs, sensitivities)
}

/// Moves a device's margin by changing its Vdsat, which keeps its Vds true to the nodes.
fn set_margin(figures: &mut Figures, device: &str, margin: f64) {
    let key = device.to_lowercase();
    let vds = figures[&format!("vds_{key}")];
    figures.insert(format!("vdsat_{key}"), vds - margin);
}

/// Moves M14's margin by moving its drain, f2, and every |Vds| on f2 with it, so that its Vdsat
/// and the node voltages stay true to each other.
fn set_f2_margin(point: &Point, figures: &mut Figures, margin: f64) {
    let f2 = figures["vdsat_m14"] + margin;
    figures.insert("v_f2".into(), f2);
    let record = record();
    let volts = |figures: &Figures, net: &str| match net {
        "VDD" => point.vdd,
        "VSS" => 0.0,
        other => figures[&format!("v_{other}")],
    };
    for (name, nets) in &record.nets {
        if record.devices.contains_key(name) && (nets[0] == "f2" || nets[2] == "f2") {
            let vds = (volts(figures, &nets[0]) - volts(figures, &nets[2])).abs();
            figures.insert(format!("vds_{}", name.to_lowercase()), vds);
        }
    }
}

fn table(runs: &[(Point, Figures)]) -> Result<optable::OpTable, String> {
    let record = record();
    let tables = Tables::read(&root().join("designs/gmid")).unwrap();
    let (_, sensitivities) = captured();
    optable::table(&record, &tables, &targets(), runs, &sensitivities, "test")
}

#[test]
fn captured_runs_pass() {
    let (runs, _) = captured();
    let table = table(&runs).unwrap();
    println!("least {:.3} V, {} at {}", table.least.2, table.least.1, table.least.0.label());
    assert!(table.refusals.is_empty());
}

#[test]
fn least_margin_is_found_first_and_last() {
    let list = |names: &[(&str, f64)]| -> Vec<(String, f64)> { names.iter().map(|(n, m)| (n.to_string(), *m)).collect() };
    let first = list(&[("M14", 0.101), ("M13", 0.2), ("Mxs", 0.3)]);
    let last = list(&[("Mxs", 0.3), ("M13", 0.2), ("M14", 0.101)]);
    for margins in [first, last] {
        let least = optable::least(&margins).unwrap();
        println!("{margins:?} -> {least:?}");
        assert_eq!(least, ("M14".to_string(), 0.101));
    }
    assert_eq!(optable::least(&[]), None);
}

#[test]
fn least_margin_over_the_points_is_found_first_and_last() {
    let point = |corner: &str| Point { corner: corner.into(), temp: 27, vdd: 1.2 };
    let margins = |worst: f64| vec![("M13".to_string(), 0.3), ("M14".to_string(), worst)];
    let first = vec![(point("tt"), margins(0.101)), (point("ss"), margins(0.2)), (point("ff"), margins(0.102))];
    let last = vec![(point("tt"), margins(0.102)), (point("ss"), margins(0.2)), (point("ff"), margins(0.101))];
    for (list, corner) in [(first, "tt"), (last, "ff")] {
        let (at, name, margin) = optable::least_over(&list).unwrap();
        println!("least {margin} V, {name} at {}", at.label());
        assert_eq!((at.corner.as_str(), name.as_str(), margin), (corner, "M14", 0.101));
    }

    // The same through the table, with the worst margin moved to the first point
    let (mut runs, _) = captured();
    let (point, figures) = &mut runs[0];
    set_f2_margin(point, figures, 0.1005);
    let table = table(&runs).unwrap();
    println!("table: least {:.4} V, {} at {}", table.least.2, table.least.1, table.least.0.label());
    assert_eq!(table.least.0.label(), runs[0].0.label());
    assert!((table.least.2 - 0.1005).abs() < 1e-9);
}

#[test]
fn margin_edges_of_the_headroom_check() {
    for (margin, passes) in [(0.099, false), (0.100, true)] {
        // M14 keeps 0.103 V at ff, -40 C, 1.08 V (index 12), the least of the captured runs
        let (mut runs, _) = captured();
        let (point, figures) = &mut runs[12];
        set_f2_margin(point, figures, margin);
        let table = table(&runs).unwrap();
        println!("M14 at {margin} V: refusals {:?}", table.refusals);
        assert_eq!(table.refusals.is_empty(), passes);
        if !passes {
            assert!(table.refusals[0].contains("M14") && table.refusals[0].contains(&runs[12].0.label()));
        }
    }
}

#[test]
fn a_run_without_one_device_fails() {
    for missing in ["vds_m14", "vdsat_m14", "id_mbc", "gm_ma1", "v_f2", "iq_ua"] {
        let (mut runs, _) = captured();
        runs[3].1.remove(missing);
        match table(&runs) {
            Ok(_) => panic!("a run without {missing} passed"),
            Err(e) => {
                println!("without {missing}: {e}");
                assert!(e.contains(missing), "'{e}' does not name {missing}");
            }
        }
    }
}

#[test]
fn a_missing_or_repeated_point_fails() {
    let (mut runs, _) = captured();
    runs.remove(5);
    let e = table(&runs).err().expect("17 points passed");
    println!("{e}");
    assert!(e.contains("no run at tt 125 C 1.2 V"));

    let (mut runs, _) = captured();
    runs.push(runs[0].clone());
    let e = table(&runs).err().expect("a repeated point passed");
    println!("{e}");
    assert!(e.contains("2 runs at"));
}

#[test]
fn garbled_lines_fail() {
    for text in ["id_m10 = 1.2.3", "vds_m14 = nan", "gm_m12 = ", "iq_ua = 48\niq_ua = 49"] {
        let result = optable::parse_log(text);
        println!("{text:?} -> {result:?}");
        assert!(result.is_err());
    }
    let figures = optable::parse_log("Doing analysis at TEMP = 27.000000\nid_m10 = 1.5e+00\nNo. of Data Rows : 1").unwrap();
    assert_eq!(figures.len(), 1);
    assert_eq!(figures["id_m10"], 1.5);
}

#[test]
fn runs_are_read_from_their_folders() {
    let runs = optable::read_runs(&case("good")).unwrap();
    println!("{runs:?}");
    assert_eq!(runs.len(), 1);
    assert_eq!(runs[0].0.label(), "ss -40 C 1.08 V");
    assert_eq!(runs[0].1["vds_m14"], 0.2512);

    for (folder, words) in [("no_log", "run.log"), ("no_corner", "names no corner"), ("garbled", "has no number"), ("absent", "absent")] {
        let e = optable::read_runs(&case(folder)).err().unwrap_or_else(|| panic!("{folder} passed"));
        println!("{folder}: {e}");
        assert!(e.contains(words), "'{e}' lacks '{words}'");
    }
}

#[test]
fn offset_budget_against_a_hand_sum() {
    // sqrt(2) * sqrt((15/sqrt(200))^2 + (1.8*6/sqrt(400))^2 + (0.7*15/sqrt(160))^2)
    //   = sqrt(2) * sqrt(1.125 + 0.2916 + 0.6890625) = 2.0521 mV
    let terms = [
        OffsetTerm { label: "pair".into(), gm_ratio: 1.0, avt_mv_um: 15.0, area_um2: 200.0 },
        OffsetTerm { label: "sinks".into(), gm_ratio: 1.8, avt_mv_um: 6.0, area_um2: 400.0 },
        OffsetTerm { label: "load".into(), gm_ratio: 0.7, avt_mv_um: 15.0, area_um2: 160.0 },
    ];
    let sigma = optable::offset_sigma(&terms);
    println!("offset sigma {sigma:.4} mV against 2.0521 mV by hand");
    assert!((sigma / 2.0521 - 1.0).abs() < 0.01);
}

#[test]
fn offset_terms_take_the_gm_of_each_pair() {
    let record = record();
    let targets = targets();
    let mut figures = clean_run(&record);
    figures.insert("gm_m14".into(), 40.0);
    let terms = optable::offset_terms(&record, &targets, &figures).unwrap();
    println!("{terms:?}");
    assert_eq!(terms[0].gm_ratio, 1.0);
    assert_eq!(terms[1].gm_ratio, 2.0);

    figures.remove("gm_m14");
    let e = optable::offset_terms(&record, &targets, &figures).unwrap_err();
    println!("{e}");
    assert!(e.contains("gm_m14"));
}

#[test]
fn iq_shares_put_the_largest_first() {
    let record = record();
    let targets = targets();
    for (big, small) in [("M10", "Mys"), ("Mys", "M10")] {
        let mut sensitivities = clean_sensitivities(&record);
        for value in sensitivities.values_mut() {
            *value = 0.01;
        }
        sensitivities.insert(format!("s_{}", big.to_lowercase()), 2000.0);
        sensitivities.insert(format!("s_{}", small.to_lowercase()), 1000.0);
        let (shares, sigma) = optable::iq_shares(&record, &targets, &sensitivities).unwrap();
        println!("{big} then {small}: {:?}, sigma {sigma:.1} nA", shares.iter().take(2).map(|s| (&s.name, s.share)).collect::<Vec<_>>());
        assert_eq!(shares[0].name, big);
        assert_eq!(shares[1].name, small);
    }

    let mut sensitivities = clean_sensitivities(&record);
    sensitivities.remove("s_mbp");
    assert!(optable::iq_shares(&record, &targets, &sensitivities).unwrap_err().contains("s_mbp"));
}

#[test]
fn sensitivity_check_edges() {
    let record = record();
    let figures = clean_run(&record);
    let with = |mi: f64, m30: f64| {
        let mut sensitivities = clean_sensitivities(&record);
        sensitivities.insert("s_mi".into(), mi);
        sensitivities.insert("s_m30".into(), m30);
        optable::check_sensitivities(&sensitivities, &figures)
    };

    // gm(M30) is 400 uS, so 400 nA for 1 mV
    assert!(with(-0.71 * 400.0, 400.0).is_ok());
    assert!(with(-0.69 * 400.0, 400.0).is_err());
    assert!(with(-400.0, 1.29 * 400.0).is_ok());
    assert!(with(-400.0, 1.31 * 400.0).is_err());
    assert!(with(-800.0, 400.0).is_err());
    let e = with(400.0, 400.0).unwrap_err();
    println!("{e}");
    assert!(e.contains("opposite signs"));

    let mut sensitivities = clean_sensitivities(&record);
    sensitivities.remove("s_m30");
    assert!(optable::check_sensitivities(&sensitivities, &figures).unwrap_err().contains("s_m30"));
}

#[test]
fn saturated_devices_leave_out_diodes_and_the_leg() {
    let names = optable::saturated(&record()).unwrap();
    println!("{names:?}");
    for name in ["M14", "M18", "M30", "MN2", "MFC"] {
        assert!(names.iter().any(|n| n == name), "{name} missing");
    }
    for name in ["M17", "MBC", "Mi0", "MR", "MSU", "MPD", "MPU1"] {
        assert!(!names.iter().any(|n| n == name), "{name} listed");
    }
}

#[test]
fn a_probe_on_the_wrong_terminal_fails() {
    for (device, value) in [("M16", "v_f2"), ("M12", "v_tail")] {
        let (mut runs, _) = captured();
        let key = format!("vds_{}", device.to_lowercase());
        let wrong = runs[3].1[value];
        runs[3].1.insert(key.clone(), wrong);
        let e = table(&runs).err().unwrap_or_else(|| panic!("{key} = {value} passed"));
        println!("{key} set to {value}: {e}");
        assert!(e.contains(device) && e.contains("apart"));
    }
}

#[test]
fn vdsat_far_from_the_tables_fails() {
    // M14 sets the least margin at ff, -40 C, 1.08 V (index 12) once M13 and Mxs and Mys there,
    // and Mx, My and M10 everywhere, are lifted; its Vdsat is set to the given multiple of the
    // table's, just inside and just past each bound
    let record = record();
    let tables = Tables::read(&root().join("designs/gmid")).unwrap();
    let (low, high) = optable::VDSAT_RATIO;
    for (factor, passes) in [(1.0, true), (low + 0.01, true), (low - 0.01, false), (high - 0.01, true), (high + 0.01, false), (0.5, false), (2.0, false)] {
        let (mut runs, _) = captured();
        for (_, figures) in runs.iter_mut() {
            for name in ["Mx", "My", "M10"] {
                set_margin(figures, name, 0.3);
            }
        }
        let (point, figures) = &mut runs[12];
        let ratio = optable::vdsat_ratio(&record, &tables, figures, point, "M14").unwrap();
        let vdsat = figures["vdsat_m14"] * factor / ratio;
        figures.insert("vdsat_m14".into(), vdsat);
        for name in ["M13", "Mxs", "Mys"] {
            set_margin(figures, name, 0.3);
        }
        let result = table(&runs);
        println!("Vdsat of M14 at {factor} times the table's: {:?}", result.as_ref().err());
        assert_eq!(result.is_ok(), passes, "factor {factor}");
        if let Ok(table) = &result {
            assert_eq!(table.least.1, "M14");
        }
    }
}
