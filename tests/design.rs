// Design procedure and node model

use std::f64::consts::PI;
use std::path::{Path, PathBuf};
use std::process::Command;

use torab::analysis::amplifier::{compare_with_ngspice, OperatingPoint};
use torab::analysis::design::{self, check, predict, size, under_headroom, Targets};
use torab::analysis::gmid::Tables;
use torab::analysis::paper::compare_fig1;
use torab::analysis::wiring::Wiring;
use torab::sizing::Record;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn targets() -> Targets {
    Targets::read(&root().join("designs/targets.toml")).unwrap()
}

fn tables() -> Tables {
    Tables::read(&Tables::folder()).unwrap()
}

fn record() -> Record {
    Record::read(&root().join("designs/acbc.toml")).unwrap()
}

fn wiring() -> Wiring {
    Wiring::read(&root().join("designs/wiring.toml")).unwrap()
}

fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("torab_{name}_{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

#[test]
fn committed_record_is_what_the_procedure_writes() {
    let sized = size(&targets(), &tables(), &wiring()).unwrap();
    println!("{}", sized.report);
    assert_eq!(sized.record, record(), "designs/acbc.toml is stale: run make record");
}

#[test]
fn committed_record_passes_its_checks() {
    let report = check(&record(), &tables(), &targets(), &wiring()).unwrap();
    println!("{report}");
}

#[test]
fn node_model_agrees_with_ngspice_at_every_corner() {
    let (record, tables, targets) = (record(), tables(), targets());
    for corner in design::CORNERS {
        let condition = targets.condition(corner, 27, targets.supply.vdd).unwrap();
        let point = OperatingPoint::of(&record, &tables, &condition).unwrap();
        let text = compare_with_ngspice(&point, &wiring(), 2.0, 2.0).unwrap();
        print!("{text}");
    }
}

// Listed miss: (5) leans on assumptions (2) to (4), which hold only loosely at the record
// (R2/Ra about 12, Cm/C1 about 10, Ca/C2 about 27), and it reads 2.8 degrees and 2.6 percent
// above the exact Fig. 1 circuit, past the 2 degree and 2 percent bounds.
#[test]
#[ignore = "listed miss torab:miss:eq5_at_record"]
fn equation_5_agrees_with_fig1_at_the_record() {
    let (record, tables, targets) = (record(), tables(), targets());
    let condition = targets.condition("tt", 27, targets.supply.vdd).unwrap();
    let point = OperatingPoint::of(&record, &tables, &condition).unwrap().paper_point(&wiring()).unwrap();
    println!("record read as Fig. 1: {point:?}");
    match compare_fig1(&point) {
        Ok(text) => print!("{text}"),
        Err(text) => panic!("{text}"),
    }
}

#[test]
fn node_model_without_ca_grows_in_closed_loop() {
    let (mut record, tables, targets) = (record(), tables(), targets());
    for corner in design::CORNERS {
        let condition = targets.condition(corner, 27, targets.supply.vdd).unwrap();
        let growth = OperatingPoint::of(&record, &tables, &condition).unwrap().closed_loop_growth(&wiring()).unwrap();
        println!("{corner} with Ca: growth {growth:.3e}");
        assert!(growth < 1.0);
    }
    record.capacitors.remove("Ca");
    for corner in design::CORNERS {
        let condition = targets.condition(corner, 27, targets.supply.vdd).unwrap();
        let growth = OperatingPoint::of(&record, &tables, &condition).unwrap().closed_loop_growth(&wiring()).unwrap();
        println!("{corner} without Ca: growth {growth:.3e}");
        assert!(growth > 1.0);
    }
    let message = check(&record, &tables, &targets, &wiring()).unwrap_err();
    assert!(message.contains("does not settle"), "{message}");
}

// Without Ca the second stage is an integrator, and the node model crosses 0 dB twice at tt,
// first with a healthy margin and then with a negative one.
#[test]
fn node_model_without_ca_is_judged_by_its_worst_crossing() {
    let (mut record, tables, targets) = (record(), tables(), targets());
    record.capacitors.remove("Ca");
    let condition = targets.condition("tt", 27, targets.supply.vdd).unwrap();
    let figures = OperatingPoint::of(&record, &tables, &condition).unwrap().loop_figures(&wiring()).unwrap();
    for crossing in &figures.crossings {
        println!("crossing at {:.3} MHz, margin {:.1} deg", crossing.hz / 1e6, crossing.margin_deg);
    }
    assert!(figures.crossings.len() >= 2, "Ca removed should give several crossings");
    let least = figures.crossings.iter().map(|c| c.margin_deg).fold(f64::INFINITY, f64::min);
    assert_eq!(figures.pm_deg, least);
    assert!(figures.pm_deg < figures.crossings[0].margin_deg, "the worst crossing is not the first here");
    assert!(figures.pm_deg < 50.0, "without Ca the margin must fail the row");
}

#[test]
fn swapped_input_gates_are_refused_for_the_loop_sign() {
    let mut record = record();
    record.nets.get_mut("M11").unwrap()[1] = "INP".to_string();
    record.nets.get_mut("M12").unwrap()[1] = "INN".to_string();
    let message = check(&record, &tables(), &targets(), &wiring()).unwrap_err();
    println!("{message}");
    assert!(message.contains("loop sign is wrong"));
}

#[test]
fn headroom_goal_is_met_at_0_10_and_missed_at_0_09() {
    let goal = 0.1;
    let margin = |name: &str, volts: f64| (name.to_string(), volts);
    assert!(under_headroom(&[margin("M14", 0.10)], goal).is_empty());
    assert_eq!(under_headroom(&[margin("M14", 0.09)], goal), vec![margin("M14", 0.09)]);
    assert_eq!(under_headroom(&[margin("M14", 0.0999)], goal), vec![margin("M14", 0.0999)]);
    assert_eq!(under_headroom(&[margin("M12", 0.2), margin("M14", 0.09)], goal), vec![margin("M14", 0.09)]);
    assert_eq!(under_headroom(&[margin("M14", 0.09), margin("M12", 0.2)], goal), vec![margin("M14", 0.09)]);
    assert_eq!(under_headroom(&[margin("M14", f64::NAN)], goal).len(), 1);
}

#[test]
fn record_is_refused_just_past_its_least_margin() {
    let (record, tables, mut targets) = (record(), tables(), targets());
    let least = targets
        .every_condition()
        .unwrap()
        .iter()
        .map(|c| OperatingPoint::of(&record, &tables, c).unwrap().margins()[0].1)
        .fold(f64::INFINITY, f64::min);
    println!("least margin of the record: {least:.4} V");

    targets.goal.headroom_v = least;
    assert!(check(&record, &tables, &targets, &wiring()).is_ok(), "a goal equal to the least margin must pass");
    targets.goal.headroom_v = least + 0.001;
    let message = check(&record, &tables, &targets, &wiring()).unwrap_err();
    assert!(message.contains("under"), "{message}");
}

#[test]
fn phase_margin_goal_refuses_the_record() {
    let (record, tables, mut targets) = (record(), tables(), targets());
    targets.goal.pm_corner_deg = 80.0;
    let message = check(&record, &tables, &targets, &wiring()).unwrap_err();
    println!("{message}");
    assert!(message.contains("phase margin") && message.contains("under 80 deg"));
}

#[test]
fn supply_rejection_without_cx_is_gm1_over_the_cm_current() {
    let (mut record, tables, targets) = (record(), tables(), targets());
    let condition = targets.condition("tt", 27, targets.supply.vdd).unwrap();
    let with_cx = OperatingPoint::of(&record, &tables, &condition).unwrap();
    record.capacitors.remove("Cx");
    let without = OperatingPoint::of(&record, &tables, &condition).unwrap();
    let gm1 = without.gm("M12").unwrap();
    let cm = without.capacitors["Cm"].0;
    let hand = 20.0 * (gm1 / (2.0 * PI * 1e4 * cm)).log10();
    let model = without.psrr_db(1e4, &wiring()).unwrap();
    let boosted = with_cx.psrr_db(1e4, &wiring()).unwrap();
    println!("without Cx: node model {model:.2} dB, hand {hand:.2} dB; with Cx {boosted:.2} dB");
    assert!((model - hand).abs() < 1.0);
    assert!(boosted > model + 10.0);
}

#[test]
fn iq_is_the_sum_of_the_supply_branches() {
    let (record, tables, targets) = (record(), tables(), targets());
    let condition = targets.condition("tt", 27, targets.supply.vdd).unwrap();
    let prediction = predict(&record, &tables, &condition, &wiring()).unwrap();
    let current = |name: &str| record.current_ua(name).unwrap();
    let hand = current("MP1")
        + current("MP2")
        + current("MFN")
        + current("MFC")
        + current("MPU1")
        + current("MBP")
        + current("M10")
        + current("M17")
        + current("M18")
        + current("Mi")
        + current("M20")
        + current("Ma0")
        + current("Ma1")
        + current("M30");
    println!("Iq: prediction {:.3} uA, hand sum {hand:.3} uA", prediction.iq_ua);
    assert!((prediction.iq_ua - hand).abs() < 1e-6);
}

#[test]
fn ugf_of_the_node_model_is_near_gm1_over_cm() {
    let (record, tables, targets) = (record(), tables(), targets());
    let condition = targets.condition("tt", 27, targets.supply.vdd).unwrap();
    let prediction = predict(&record, &tables, &condition, &wiring()).unwrap();
    let gbw = prediction.paper.gbw_hz();
    println!("GBW {:.3} MHz, loop UGF {:.3} MHz", gbw / 1e6, prediction.loop_figures.ugf_hz / 1e6);
    assert!((prediction.loop_figures.ugf_hz / gbw - 1.0).abs() < 0.25);
}

fn run_size(targets_text: &str, name: &str) -> (bool, String, PathBuf) {
    let dir = scratch(name);
    let targets = dir.join("targets.toml");
    std::fs::write(&targets, targets_text).unwrap();
    let out = dir.join("acbc.toml");
    let output = Command::new(env!("CARGO_BIN_EXE_torab"))
        .args(["size", "--targets"])
        .arg(&targets)
        .arg("--tables")
        .arg(Tables::folder())
        .arg("--out")
        .arg(&out)
        .output()
        .unwrap();
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    (output.status.success(), text, out)
}

#[test]
fn gbw_beyond_bound_17_is_refused_and_writes_no_record() {
    let text = std::fs::read_to_string(root().join("designs/targets.toml")).unwrap();
    let fast = text.replace("gbw_mhz = 0.88", "gbw_mhz = 5.0");
    assert_ne!(fast, text);
    let (ok, output, out) = run_size(&fast, "gbw_beyond_17");
    println!("{output}");
    assert!(!ok);
    assert!(output.contains("bound (17)"));
    assert!(!out.exists(), "a refused record was written");
}

#[test]
fn committed_targets_size_through_the_command() {
    let text = std::fs::read_to_string(root().join("designs/targets.toml")).unwrap();
    let (ok, output, out) = run_size(&text, "size_command");
    println!("{output}");
    assert!(ok);
    assert_eq!(Record::read(&out).unwrap(), record());
}

#[test]
fn targets_that_cannot_be_read_are_refused() {
    let missing = Targets::read(&root().join("tests/cases/no_such_targets.toml")).unwrap_err();
    assert!(missing.contains("no_such_targets.toml") && missing.contains("cannot read"));
    let text = std::fs::read_to_string(root().join("designs/targets.toml")).unwrap();
    let garbled = Targets::parse(&text.replace("[goal]", "[goal")).unwrap_err();
    println!("{garbled}");
    let no_point = Targets::parse(&text.replace("{ corner = \"ff\", temp = 125, vdd = 1.08, scale = 0.959 },", "")).unwrap_err();
    println!("{no_point}");
    assert!(no_point.contains("no point at ff, 125 C, 1.08 V"));
    let unknown = Targets::parse(&text.replace("[mim]", "[mim]\nunit_color = 1")).unwrap_err();
    assert!(unknown.contains("unit_color"));
}

#[test]
fn report_paper_prints_table_2() {
    let output = Command::new(env!("CARGO_BIN_EXE_torab")).args(["report", "paper"]).output().unwrap();
    let text = String::from_utf8_lossy(&output.stdout);
    println!("{text}");
    assert!(output.status.success());
    for row in ["NMC", "DLPC", "ACBC", "1.83"] {
        assert!(text.contains(row), "report lacks {row}");
    }
}

#[test]
fn offset_budget_matches_a_hand_sum() {
    let (record, tables, targets) = (record(), tables(), targets());
    let condition = targets.condition("tt", 27, targets.supply.vdd).unwrap();
    let point = OperatingPoint::of(&record, &tables, &condition).unwrap();
    let terms = design::offset_budget(&point, &targets).unwrap();
    for (name, value) in &terms {
        println!("{name}: {value:.4} mV");
    }

    // The pair's own term is Avt / sqrt(W L) with a gm ratio of one
    let m12 = record.device("M12").unwrap();
    let area = (m12.w as f64 / 1000.0) * (m12.l as f64 / 1000.0);
    let pair = targets.mismatch.avt_pfet_mv_um / area.sqrt();
    assert!((terms[0].1 - pair).abs() < 1e-9, "pair term {} against {pair}", terms[0].1);

    // The total counts both devices of every pair
    let rss: f64 = terms[..terms.len() - 1].iter().map(|(_, t)| t * t).sum::<f64>().sqrt();
    let total = terms.last().unwrap().1;
    assert!((total - rss * 2f64.sqrt()).abs() < 1e-9);
    assert!(total > rss * 1.4 && total < rss * 1.42, "the sqrt(2) factor is missing");
}

/// A single device of the record biased at its current in ngspice, against the table.
fn device_against_ngspice(name: &str, vsb: f64) {
    let (record, tables) = (record(), tables());
    let device = record.device(name).unwrap();
    let current = record.current_ua(name).unwrap() * 1e-6 / device.fingers as f64;
    let (w, l) = (device.finger_width() as f64 / 1000.0, device.l as f64 / 1000.0);
    let table = tables.of(device.kind).unwrap();
    let bias = table.at_current("tt", 27, device.l, vsb, current / w).unwrap();

    // Sweep the gate in 1 mV steps at |Vds| = 0.6 V and find where the drain carries the current
    let (model, sign) = (device.kind.model(), if device.kind.is_pmos() { -1.0 } else { 1.0 });
    let deck = format!(
        "Table check of {name}\n.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt\n.option gmin=1e-15\n\
         vg g 0 dc 0\nvd d 0 dc {vd}\nvb b 0 dc {vb}\nxm d g 0 b {model} w={w} l={l} nf=1\n\
         .control\nset num_threads=1\ndc vg 0 {stop} {step}\nlet id = abs(i(vd))\n\
         meas dc vgs_found find v(g) when id={i:e}\n.endc\n.end\n",
        pdk = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string()),
        vd = sign * 0.6,
        vb = -sign * vsb,
        stop = sign * 1.0,
        step = sign * 0.001,
        i = current,
    );
    let dir = scratch(&format!("table_{name}"));
    let output = torab::analysis::ngspice::run(&deck, &dir, "check.cir").unwrap();
    let _ = std::fs::remove_dir_all(&dir);
    let line = output.lines().find(|l| l.trim_start().starts_with("vgs_found")).expect("ngspice measured vgs_found");
    let vgs = line.split('=').nth(1).unwrap().trim().parse::<f64>().unwrap() * sign;
    println!("{name}: table vgs {:.4} V, ngspice {vgs:.4} V", bias.vgs);
    // The tables are swept at 5 um fingers, and the kit's width bins move Vgs by about 10 mV at 10 um
    assert!((bias.vgs - vgs).abs() < 0.015, "{name}: table {:.4} V, ngspice {vgs:.4} V", bias.vgs);
}

#[test]
fn table_bias_of_the_pair_agrees_with_ngspice() {
    device_against_ngspice("M12", 0.0);
}

#[test]
fn table_bias_of_a_cascode_with_body_bias_agrees_with_ngspice() {
    device_against_ngspice("M16", 0.15);
}

#[test]
fn mirrors_whose_ratio_matters_share_one_length() {
    let record = record();
    let families: [&[&str]; 6] = [
        &["MBN", "M13", "M14", "Mxs", "Mys", "MFP"],
        &["Mi0", "M2", "Ma"],
        &["Mi", "M30"],
        &["MBP", "M10", "M20", "Ma0"],
        &["MP2", "MP1", "MFN", "MFC"],
        &["MN1", "MN2"],
    ];
    for family in families {
        let lengths: Vec<i64> = family.iter().map(|name| record.device(name).unwrap().l).collect();
        println!("{family:?}: L = {lengths:?} nm");
        assert!(lengths.iter().all(|l| *l == lengths[0]), "{family:?} mix lengths");
    }
}

#[test]
fn record_is_refused_just_past_its_least_gain_margin() {
    let (record, tables, mut targets) = (record(), tables(), targets());
    let margins = design::gain_margins(&record, &tables, &targets, &wiring()).unwrap();
    assert_eq!(margins.len(), 18, "tt, ss and ff at every temperature and supply");
    let least = margins.iter().map(|(_, margin)| *margin).fold(f64::INFINITY, f64::min);
    println!("least gain margin of the record: {least:.3} dB");

    targets.goal.gain_margin_db = least;
    assert!(check(&record, &tables, &targets, &wiring()).is_ok(), "a goal equal to the least gain margin must pass");
    targets.goal.gain_margin_db = least + 0.1;
    let message = check(&record, &tables, &targets, &wiring()).unwrap_err();
    println!("{message}");
    assert!(message.contains("gain margin"), "{message}");
}

#[test]
fn record_keeps_at_most_thirteen_finger_sizes() {
    let (record, tables, targets) = (record(), tables(), targets());
    let sizes = design::finger_sizes(&record);
    for (model, w, l) in &sizes {
        println!("{model} {w}/{l} nm");
    }
    assert!(sizes.len() <= targets.goal.max_finger_sizes, "{} finger sizes", sizes.len());
    assert_eq!(targets.goal.max_finger_sizes, 13);

    // One finger more than the goal is refused with its count
    let mut over = record.clone();
    while design::finger_sizes(&over).len() <= targets.goal.max_finger_sizes {
        let extra = design::finger_sizes(&over).len();
        let device = torab::pdk::Device::new(torab::pdk::DeviceKind::Nfet01v8Lvt, 1.0 + 0.05 * extra as f64, 3.0, 1).unwrap();
        over.devices.insert(format!("MEXTRA{extra}"), device);
    }
    let refusal = design::check(&over, &tables, &targets, &wiring()).unwrap_err();
    println!("{refusal}");
    assert!(refusal.contains(&format!("{} distinct finger sizes, over 13", targets.goal.max_finger_sizes + 1)), "{refusal}");
    assert!(design::check(&record, &tables, &targets, &wiring()).is_ok());
}

#[test]
fn shared_fingers_repeat_their_host() {
    let record = record();
    for (guest, host) in [("M17", "MP2"), ("M18", "MP2"), ("Mx", "M15"), ("My", "M15"), ("MN1", "Mi0"), ("MN2", "Mi0"), ("MPD", "Mi0"), ("MRC", "MR")] {
        let (g, h) = (record.device(guest).unwrap(), record.device(host).unwrap());
        println!("{guest} {}/{} nm x {}, {host} {}/{} nm", g.finger_width(), g.l, g.fingers, h.finger_width(), h.l);
        assert_eq!((g.kind, g.finger_width(), g.l), (h.kind, h.finger_width(), h.l), "{guest} is not on {host}'s finger");
    }
}

/// The design procedure's refusal of the given targets text, printed.
fn refusal_of(targets_text: &str) -> String {
    let refusal = design::size(&Targets::parse(targets_text).unwrap(), &tables(), &wiring()).unwrap_err();
    println!("{refusal}");
    refusal
}

#[test]
fn a_group_on_a_finger_of_another_length_is_refused() {
    let text = std::fs::read_to_string(root().join("designs/targets.toml")).unwrap();
    let moved = text.replace("load = { l = 2.5, finger_of = \"MP2\"", "load = { l = 2.0, finger_of = \"MP2\"");
    assert_ne!(moved, text);
    let refusal = refusal_of(&moved);
    assert!(refusal.contains("M17: the group's L of 2 um is not the L of MP2, 2.5 um"), "{refusal}");
    let missing = text.replace("finger_of = \"MP2\"", "finger_of = \"MNONE\"");
    assert_ne!(missing, text);
    let refusal = refusal_of(&missing);
    assert!(refusal.contains("no device MNONE"), "{refusal}");
}

#[test]
fn a_given_finger_count_is_used_and_a_bad_one_refused() {
    let text = std::fs::read_to_string(root().join("designs/targets.toml")).unwrap();
    let load = "load = { l = 2.5, finger_of = \"MP2\", fingers = 13 }";
    assert!(text.contains(load));

    // Another count is taken as given
    let more = text.replace(load, "load = { l = 2.5, finger_of = \"MP2\", fingers = 15 }");
    let sized = design::size(&Targets::parse(&more).unwrap(), &tables(), &wiring());
    let fingers = match &sized {
        Ok(sized) => sized.record.device("M17").unwrap().fingers,
        Err(refusal) => {
            println!("{refusal}");
            panic!("15 load fingers should size")
        }
    };
    assert_eq!(fingers, 15);

    // Zero fingers, and neither a count nor a gm/Id, are refused
    let zero = text.replace(load, "load = { l = 2.5, finger_of = \"MP2\", fingers = 0 }");
    let refusal = refusal_of(&zero);
    assert!(refusal.contains("M17: 0 fingers given, at least 1 expected"), "{refusal}");
    let neither = text.replace(load, "load = { l = 2.5, finger_of = \"MP2\" }");
    let refusal = refusal_of(&neither);
    assert!(refusal.contains("M17: the group gives neither fingers nor gm_id"), "{refusal}");
}

#[test]
fn a_group_of_a_given_width_takes_one_finger_of_it() {
    // Ma1 at its narrow finger carries what Ma0 leaves of Ma's current
    let record = record();
    let (ma1, ma0) = (record.device("Ma1").unwrap(), record.device("Ma0").unwrap());
    println!("Ma1 {}/{} nm x {}, Ma0 x {}", ma1.finger_width(), ma1.l, ma1.fingers, ma0.fingers);
    assert_eq!((ma1.kind, ma1.finger_width(), ma1.l, ma1.fingers), (torab::pdk::DeviceKind::Pfet01v8Lvt, 420, 1000, 1));
    assert_eq!(ma0.fingers, 4);
    let currents = &record.currents_ua;
    assert!((currents["Ma1"] + currents["Ma0"] - currents["Ma"]).abs() < 1e-9, "{currents:?}");
    assert!((currents["Ma1"] - 0.5).abs() < 1e-9);

    // A width beside a host finger is refused
    let text = std::fs::read_to_string(root().join("designs/targets.toml")).unwrap();
    let diode = "boost_diode = { l = 1.0, w = 0.42 }";
    assert!(text.contains(diode));
    let both = text.replace(diode, "boost_diode = { l = 1.0, w = 0.42, finger_of = \"Mi\" }");
    let refusal = refusal_of(&both);
    assert!(refusal.contains("Ma1: the group gives both finger_of and w"), "{refusal}");
}

#[test]
fn gain_margin_goal_is_met_at_7_0_and_missed_at_6_9() {
    let goal = 7.0;
    let at = |place: &str, db: f64| (place.to_string(), db);
    assert!(design::gain_margin_met(&[at("ff 27 C 1.2 V", 7.0)], goal).is_ok());
    let refusal = design::gain_margin_met(&[at("ff 27 C 1.2 V", 6.9)], goal).unwrap_err();
    println!("{refusal}");
    assert!(refusal.contains("gain margin 6.9 dB at ff 27 C 1.2 V is under 7 dB"), "{refusal}");

    // A NaN margin in either place and an empty list fail
    assert!(design::gain_margin_met(&[at("tt", 9.0), at("ss", f64::NAN)], goal).is_err());
    assert!(design::gain_margin_met(&[at("ss", f64::NAN), at("tt", 9.0)], goal).is_err());
    assert!(design::gain_margin_met(&[], goal).is_err());
}

#[test]
fn least_gain_margin_is_picked_in_either_order() {
    let at = |place: &str, db: f64| (place.to_string(), db);
    let forward = [at("tt", 9.2), at("ff", 7.8), at("ss", 10.4)];
    let backward = [at("ss", 10.4), at("ff", 7.8), at("tt", 9.2)];
    assert_eq!(design::least_gain_margin(&forward), Some(at("ff", 7.8)));
    assert_eq!(design::least_gain_margin(&backward), Some(at("ff", 7.8)));
    assert_eq!(design::least_gain_margin(&[at("tt", 7.1), at("ff", 7.0)]), Some(at("ff", 7.0)));
    assert_eq!(design::least_gain_margin(&[at("ff", 7.0), at("tt", 7.1)]), Some(at("ff", 7.0)));
    assert_eq!(design::least_gain_margin(&[]), None);
}

#[test]
fn gain_margin_is_held_at_every_corner_temperature_and_supply() {
    let targets = targets();
    let labels: Vec<String> = design::gain_margin_conditions(&targets).unwrap().iter().map(|c| c.label()).collect();
    println!("{labels:?}");
    assert_eq!(labels.len(), 18);
    for corner in ["tt", "ss", "ff"] {
        for temp in [-40, 27, 125] {
            for vdd in [1.08, 1.2] {
                let condition = targets.condition(corner, temp, vdd).unwrap();
                assert_eq!(labels.iter().filter(|label| **label == condition.label()).count(), 1, "{} is not listed once", condition.label());
            }
        }
    }
}
