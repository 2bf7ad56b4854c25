// Power-up judge on stand-ins of the amplifier

mod common;

use common::standin::{folder, judge, run_deck, value};

/// Ripple on OUT of the stand-in, peak to peak.
#[derive(Clone, Copy, Debug)]
enum Ripple {
    None,
    Sine { span_mv: f64, freq_khz: f64 },
    Square { span_mv: f64, freq_khz: f64 },
}

/// Runs the power-up deck on the stand-in, the way the sign-off run would, and judges it.
fn started(name: &str, iset_ua: f64, offset_mv: f64, tstart_us: f64) -> (i32, String) {
    started_with(name, iset_ua, offset_mv, tstart_us, Ripple::None)
}

/// The same with a ripple on OUT.
fn started_with(name: &str, iset_ua: f64, offset_mv: f64, tstart_us: f64, ripple: Ripple) -> (i32, String) {
    let (sine, square, freq) = match ripple {
        Ripple::None => (0.0, 0.0, 0.0),
        Ripple::Sine { span_mv, freq_khz } => (span_mv, 0.0, freq_khz),
        Ripple::Square { span_mv, freq_khz } => (0.0, span_mv, freq_khz),
    };
    let params = format!("iset={iset_ua}u offset={offset_mv}m tstart={tstart_us}u sine={sine}m square={square}m ripple_freq={freq}k");
    let dir = run_deck("powerup", name, "powerup.sp", "powerup/standin.spice", 1.08, &params);
    let (code, text) = judge("powerup.py", &dir);
    println!("{name}: iset {iset_ua} uA, offset {offset_mv} mV, start {tstart_us} us after the ramp, ripple {ripple:?} -> exit {code}\n{text}");
    let _ = std::fs::remove_dir_all(&dir);
    (code, text)
}

#[test]
fn current_just_over_and_under_the_threshold() {
    for (iset, expected) in [(5.1, 1.0), (4.9, 0.0)] {
        let (code, text) = started(&format!("current_{iset}"), iset, 0.0, 0.0);
        assert_eq!(code, 0);
        assert_eq!(value(&text, "started"), expected, "{iset} uA");
    }
}

#[test]
fn out_just_inside_and_outside_the_band_on_each_side() {
    for (offset, expected) in [(49.0, 1.0), (51.0, 0.0), (-49.0, 1.0), (-51.0, 0.0)] {
        let (code, text) = started(&format!("offset_{offset}"), 40.0, offset, 0.0);
        assert_eq!(code, 0);
        assert_eq!(value(&text, "started"), expected, "{offset} mV");
    }
}

#[test]
fn out_ripple_just_under_and_over_the_span_limit() {
    // Use a square ripple, so both ramps sample its full span whatever their time step
    for (span, expected) in [(4.9, 1.0), (5.1, 0.0)] {
        let (code, text) = started_with(&format!("square_{span}"), 40.0, 0.0, 0.0, Ripple::Square { span_mv: span, freq_khz: 97.0 });
        assert_eq!(code, 0);
        for ramp in ["fast", "slow"] {
            assert!((value(&text, &format!("span_{ramp}_mv")) - span).abs() < 0.01, "{span} mV, {ramp} ramp");
            assert!(value(&text, &format!("error_{ramp}_mv")) < 50.0, "{span} mV, {ramp} ramp");
            assert_eq!(value(&text, &format!("started_{ramp}")), expected, "{span} mV, {ramp} ramp");
        }
        assert_eq!(value(&text, "started"), expected, "{span} mV");
    }
}

#[test]
fn a_limit_cycle_inside_the_band_does_not_start() {
    // OUT swings 80 mV around 5 mV under INP, from 0.355 V to 0.435 V, so it never leaves the
    // 50 mV band and only its span can fail it
    for freq in [1200.0, 1600.0] {
        let (code, text) = started_with(&format!("cycle_{freq}"), 40.0, -5.0, 0.0, Ripple::Sine { span_mv: 80.0, freq_khz: freq });
        assert_eq!(code, 0);
        for ramp in ["fast", "slow"] {
            assert!(value(&text, &format!("error_{ramp}_mv")) < 50.0, "{freq} kHz, {ramp} ramp");
            assert!(value(&text, &format!("span_{ramp}_mv")) > 5.0, "{freq} kHz, {ramp} ramp");
            assert_eq!(value(&text, &format!("started_{ramp}")), 0.0, "{freq} kHz, {ramp} ramp");
        }
        assert_eq!(value(&text, "started"), 0.0, "{freq} kHz");
    }
}

#[test]
fn a_dead_stand_in_and_a_late_one_do_not_start() {
    let (_, text) = started("dead", 0.0, 0.0, 0.0);
    assert_eq!(value(&text, "started"), 0.0);

    // Starting 110 us after the ramp leaves part of the judging window without current
    let (_, text) = started("late", 40.0, 0.0, 110.0);
    assert_eq!(value(&text, "started"), 0.0);
    assert_eq!(value(&text, "started_fast"), 0.0);
    assert_eq!(value(&text, "started_slow"), 0.0);

    // Starting 50 us after the ramp is in time
    let (_, text) = started("in_time", 40.0, 0.0, 50.0);
    assert_eq!(value(&text, "started"), 1.0);
}

#[test]
fn missing_or_garbled_data_fails() {
    let dir = folder("powerup", "missing");
    let (code, text) = judge("powerup.py", &dir);
    println!("no files: exit {code}\n{text}");
    assert_ne!(code, 0);

    let good = "time v(vdd) i(vdd) v(out) v(inp) v(xdut.rs)\n0 0 0 0.4 0.4 0\n1e-6 1.2 -4e-5 0.4 0.4 0.05\n";
    for (name, fast) in [
        ("garbled", good.replace("1.2 -4e-5", "1.2 -4x-5")),
        ("short_row", good.replace("0.4 0.4 0.05", "0.4 0.4")),
        ("no_column", good.replace("v(xdut.rs)", "v(xdut.other)")),
        ("too_short", good.to_string()),
    ] {
        std::fs::write(dir.join("fast.dat"), &fast).unwrap();
        std::fs::write(dir.join("slow.dat"), &fast).unwrap();
        let (code, text) = judge("powerup.py", &dir);
        println!("{name}: exit {code}\n{text}");
        assert_ne!(code, 0, "{name} passed");
        assert!(!text.contains("started ="), "{name} printed a verdict");
    }
    let _ = std::fs::remove_dir_all(&dir);
}

#[test]
fn a_value_that_is_not_finite_in_the_window_fails() {
    let dir = folder("powerup", "not_finite");

    // Write a run that starts, ramping in 1 us and sampled every 1 us up to 200 us
    let mut clean = String::from("time v(vdd) i(vdd) v(out) v(inp) v(xdut.rs)\n0 0 0 0.4 0.4 0\n");
    for step in 1..=200 {
        clean.push_str(&format!("{:e} 1.2 -4e-5 0.4 0.4 0.05\n", step as f64 * 1e-6));
    }
    std::fs::write(dir.join("fast.dat"), &clean).unwrap();
    std::fs::write(dir.join("slow.dat"), &clean).unwrap();
    let (code, text) = judge("powerup.py", &dir);
    println!("clean: exit {code}\n{text}");
    assert_eq!(code, 0);
    assert_eq!(value(&text, "started"), 1.0);
    assert_eq!(value(&text, "span_fast_mv"), 0.0);

    // Put a value that is not finite on OUT at 150 us, inside the window
    let row = "1.5e-4 1.2 -4e-5 0.4 0.4 0.05";
    assert!(clean.contains(row));
    for (name, out) in [("nan", "nan"), ("minus_nan", "-nan"), ("inf", "inf")] {
        std::fs::write(dir.join("fast.dat"), clean.replace(row, &format!("1.5e-4 1.2 -4e-5 {out} 0.4 0.05"))).unwrap();
        let (code, text) = judge("powerup.py", &dir);
        println!("{name}: exit {code}\n{text}");
        assert_ne!(code, 0, "{name} passed");
        assert!(text.contains("not finite"), "{name}");
        assert!(!text.contains("started ="), "{name} printed a verdict");
    }
    let _ = std::fs::remove_dir_all(&dir);
}

#[test]
fn times_against_exponentials_worked_by_hand() {
    // OUT leaves the 1 mV band of its final value for good at tau_out ln(100), and the
    // reference drop enters its 10 percent band at tau_ref ln(10)
    let dir = run_deck("powerup", "timed", "powerup.sp", "powerup/standin_timed.spice", 1.2, "tau_out=10u tau_ref=0.3u");
    let (code, text) = judge("powerup.py", &dir);
    println!("{text}");
    assert_eq!(code, 0);
    let settle = 10.0 * 100f64.ln();
    let reference = 0.3 * 10f64.ln();
    for ramp in ["fast", "slow"] {
        let (measured_settle, measured_reference) = (value(&text, &format!("settle_{ramp}_us")), value(&text, &format!("reference_{ramp}_us")));
        println!("{ramp}: settle {measured_settle:.3} us against {settle:.3} us, reference {measured_reference:.3} us against {reference:.3} us");
        // Within two time steps of the run: 20 ns on the fast ramp, 1 us on the slow one
        let step: f64 = if ramp == "fast" { 0.04 } else { 2.0 };
        assert!((measured_settle - settle).abs() < step.max(0.01 * settle));
        assert!((measured_reference - reference).abs() < step.max(0.05));
    }
    let _ = std::fs::remove_dir_all(&dir);
}
