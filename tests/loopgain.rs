// Loop-gain measurement on synthetic data

mod common;

use common::loops::Rational;
use torab::analysis::complex::Complex;
use torab::analysis::loopgain::{measure, LoopFigures};
use torab::analysis::network::log_sweep;

fn sweep() -> Vec<f64> {
    log_sweep(1e-2, 1e10, 200)
}

/// Measures the sampled loop and checks it against the exact crossings of the function.
fn check(name: &str, loop_gain: &Rational, count: usize, worst: usize) -> LoopFigures {
    let freqs = sweep();
    let exact = loop_gain.crossings(&freqs);
    let figures = measure(&freqs, &loop_gain.sample(&freqs)).unwrap();

    // Compare every crossing with the exact one
    println!("{name}: UGF {:.4} Hz, worst PM {:.3} deg", figures.ugf_hz, figures.pm_deg);
    assert_eq!(exact.len(), count, "{name}: the function itself has {} crossings", exact.len());
    assert_eq!(figures.crossings.len(), count);
    for (crossing, (hz, margin)) in figures.crossings.iter().zip(&exact) {
        println!(
            "  crossing {:.4} Hz, margin {:.3} deg; exact {hz:.4} Hz, {margin:.3} deg",
            crossing.hz, crossing.margin_deg
        );
        assert!((crossing.hz / hz - 1.0).abs() < 0.002, "{name}: crossing at {} Hz, exact {hz} Hz", crossing.hz);
        let margin_error = crossing.margin_deg - margin;
        assert!(margin_error.abs() < 0.2, "{name}: margin {} deg, exact {margin} deg", crossing.margin_deg);
    }

    // Check which crossing sets the figures
    let lowest = exact[0].0;
    let worst_margin = exact.iter().map(|c| c.1).fold(f64::INFINITY, f64::min);
    assert!((exact[worst].1 - worst_margin).abs() < 1e-9, "{name}: crossing {worst} is not the worst of the function");
    assert!((figures.ugf_hz / lowest - 1.0).abs() < 0.002, "{name}: UGF is not the lowest crossing");
    assert!((figures.pm_deg - worst_margin).abs() < 0.2, "{name}: PM is not the worst margin");
    assert_eq!(figures.pm_deg, figures.worst().margin_deg);
    figures
}

#[test]
fn three_crossings_worst_first() {
    let loop_gain = Rational::new(
        100.0,
        &[(300.0, 2), (1e3, 3), (1e6, 3)],
        &[(1.0, 1), (100.0, 2), (3e4, 3), (1e7, 3)],
    );
    let figures = check("three crossings, worst first", &loop_gain, 3, 0);
    assert!(figures.crossings[0].margin_deg + 10.0 < figures.crossings[2].margin_deg);
}

#[test]
fn three_crossings_worst_last() {
    let loop_gain = Rational::new(
        100.0,
        &[(1e3, 3), (1e6, 3)],
        &[(1.0, 1), (1e4, 3), (1e7, 3), (1e8, 2)],
    );
    let figures = check("three crossings, worst last", &loop_gain, 3, 2);
    assert!(figures.crossings[2].margin_deg + 10.0 < figures.crossings[0].margin_deg);
}

#[test]
fn two_crossings_worst_first() {
    let loop_gain = Rational::new(100.0, &[(300.0, 2), (1e3, 3)], &[(1.0, 1), (100.0, 2), (3e4, 3)]);
    check("two crossings, worst first", &loop_gain, 2, 0);
}

#[test]
fn two_crossings_worst_last() {
    let loop_gain = Rational::new(100.0, &[(1e3, 3)], &[(1.0, 1), (1e4, 3), (1e5, 2)]);
    check("two crossings, worst last", &loop_gain, 2, 1);
}

#[test]
fn one_pole_by_hand() {
    let (a0, pole_hz) = (100.0, 1e3);
    let loop_gain = Rational::new(a0, &[], &[(pole_hz, 1)]);
    let freqs = log_sweep(1.0, 1e9, 200);
    let figures = measure(&freqs, &loop_gain.sample(&freqs)).unwrap();

    // Expect UGF = p sqrt(A0^2 - 1) and PM = 180 - atan(sqrt(A0^2 - 1))
    let root = (a0 * a0 - 1.0f64).sqrt();
    let ugf_hz = pole_hz * root;
    let pm_deg = 180.0 - root.atan().to_degrees();
    println!("one pole: UGF {:.3} Hz against {ugf_hz:.3} Hz", figures.ugf_hz);
    println!("one pole: PM {:.4} deg against {pm_deg:.4} deg", figures.pm_deg);
    assert!((figures.ugf_hz / ugf_hz - 1.0).abs() < 0.001);
    assert!((figures.pm_deg / pm_deg - 1.0).abs() < 0.001);
    assert!((figures.crossings[0].phase_deg + root.atan().to_degrees()).abs() < 0.1);
}

#[test]
fn positive_feedback_names_the_sign() {
    let loop_gain = Rational::new(-100.0, &[], &[(1e3, 1)]);
    let freqs = log_sweep(1.0, 1e9, 50);
    let message = measure(&freqs, &loop_gain.sample(&freqs)).unwrap_err();
    println!("negative DC gain: {message}");
    assert!(message.contains("loop sign"), "'{message}'");
}

#[test]
fn no_crossing_fails() {
    let freqs = log_sweep(1.0, 1e9, 50);

    // Try a loop below 0 dB everywhere
    let low = Rational::new(0.5, &[], &[(1e3, 1)]);
    let message = measure(&freqs, &low.sample(&freqs)).unwrap_err();
    println!("below 0 dB: {message}");
    assert!(message.contains("no downward 0 dB crossing"), "'{message}'");

    // Try a loop above 0 dB over the whole sweep
    let high = Rational::new(1e8, &[], &[(1e3, 1)]);
    let message = measure(&freqs, &high.sample(&freqs)).unwrap_err();
    println!("above 0 dB: {message}");
    assert!(message.contains("no downward 0 dB crossing"), "'{message}'");
}

#[test]
fn bad_data_fails() {
    let loop_gain = Rational::new(100.0, &[], &[(1e3, 1)]);
    let freqs = log_sweep(1.0, 1e9, 50);
    let values = loop_gain.sample(&freqs);

    // Try mismatched lengths
    let message = measure(&freqs, &values[1..]).unwrap_err();
    println!("mismatched lengths: {message}");
    assert!(message.contains("451 frequencies but 450 values"), "'{message}'");

    // Try a single point
    let message = measure(&freqs[..1], &values[..1]).unwrap_err();
    println!("single point: {message}");
    assert!(message.contains("fewer than two points"), "'{message}'");

    // Try a NaN value
    let mut with_nan = values.clone();
    with_nan[10] = Complex::new(f64::NAN, 0.0);
    let message = measure(&freqs, &with_nan).unwrap_err();
    println!("NaN value: {message}");
    assert!(message.contains("point 10"), "'{message}'");

    // Try a NaN frequency
    let mut nan_freqs = freqs.clone();
    nan_freqs[10] = f64::NAN;
    let message = measure(&nan_freqs, &values).unwrap_err();
    println!("NaN frequency: {message}");
    assert!(message.contains("NaN Hz"), "'{message}'");

    // Try a falling frequency
    let mut falling = freqs.clone();
    falling.swap(20, 21);
    let message = measure(&falling, &values).unwrap_err();
    println!("falling frequency: {message}");
    assert!(message.contains("does not rise"), "'{message}'");
}

#[test]
fn gain_margin_of_three_equal_poles() {
    // Three poles at 1 kHz put -180 degrees at sqrt(3) kHz, where |T| = A / 8
    for (gain, expected) in [(4.0, 20.0 * 2f64.log10()), (2.0, 20.0 * 4f64.log10())] {
        let loop_gain = Rational::new(gain, &[], &[(1e3, 3)]);
        let freqs = sweep();
        let figures = measure(&freqs, &loop_gain.sample(&freqs)).unwrap();
        println!("A = {gain}: gain margin {:.4} dB, expected {expected:.4} dB", figures.gain_margin_db);
        assert!((figures.gain_margin_db - expected).abs() < 0.01);
    }
}

#[test]
fn gain_margin_is_infinite_without_a_phase_crossing() {
    let loop_gain = Rational::new(1e4, &[], &[(1.0, 1), (1e5, 1)]);
    let freqs = sweep();
    let figures = measure(&freqs, &loop_gain.sample(&freqs)).unwrap();
    println!("two poles: gain margin {}", figures.gain_margin_db);
    assert!(figures.gain_margin_db.is_infinite());
}

/// A loop whose magnitude falls from 20 dB to -20 dB while its phase moves linearly from 0 to
/// `end_deg`, so that the one crossing lies at half of `end_deg`.
fn turning_loop(end_deg: f64) -> (Vec<f64>, Vec<Complex>) {
    let freqs = log_sweep(1.0, 1e4, 100);
    let last = freqs.len() - 1;
    let values = (0..freqs.len())
        .map(|i| {
            let k = i as f64 / last as f64;
            let (magnitude, phase) = (10f64.powf(1.0 - 2.0 * k), (end_deg * k).to_radians());
            Complex::new(magnitude * phase.cos(), magnitude * phase.sin())
        })
        .collect();
    (freqs, values)
}

#[test]
fn phase_above_zero_at_a_crossing_counts_as_a_negative_margin() {
    // Phase +15 degrees at the crossing: 195 degrees from -180 one way, 165 the other
    let (freqs, values) = turning_loop(30.0);
    let figures = measure(&freqs, &values).unwrap();
    println!("phase +15 deg: margin {:.3} deg", figures.pm_deg);
    assert!((figures.crossings[0].phase_deg - 15.0).abs() < 0.01);
    assert!((figures.pm_deg + 165.0).abs() < 0.01);

    // Just past 0 degrees the margin is near -180, just under it near +180
    let (freqs, values) = turning_loop(1.0);
    let above = measure(&freqs, &values).unwrap().pm_deg;
    let (freqs, values) = turning_loop(-1.0);
    let below = measure(&freqs, &values).unwrap().pm_deg;
    println!("phase +0.5 deg: margin {above:.3} deg; phase -0.5 deg: margin {below:.3} deg");
    assert!((above + 179.5).abs() < 0.01);
    assert!((below - 179.5).abs() < 0.01);
}
