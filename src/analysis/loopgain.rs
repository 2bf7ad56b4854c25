// Loop-gain figures: DC gain, unity-gain frequency, the worst phase margin and the gain margin

use crate::analysis::complex::Complex;

/// One downward 0 dB crossing of the loop gain.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Crossing {
    pub hz: f64,
    /// Unwrapped phase of the loop gain at the crossing, in degrees.
    pub phase_deg: f64,
    /// 180 degrees plus the phase, less 360 degrees where that is over 180.
    pub margin_deg: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct LoopFigures {
    pub dc_gain_db: f64,
    /// The lowest downward 0 dB crossing.
    pub ugf_hz: f64,
    /// The smallest margin over every downward crossing.
    pub pm_deg: f64,
    pub crossings: Vec<Crossing>,
    /// Minus the gain in dB where the phase first falls through -180 degrees above the
    /// unity-gain frequency; infinite when it never does in the sweep.
    pub gain_margin_db: f64,
}

impl LoopFigures {
    pub fn worst(&self) -> Crossing {
        *self
            .crossings
            .iter()
            .min_by(|a, b| a.margin_deg.total_cmp(&b.margin_deg))
            .expect("at least one crossing")
    }
}

/// Measures a loop gain T sampled at rising frequencies. T is taken with the sign that makes
/// negative feedback positive at DC, so a stable loop starts near 0 degrees.
pub fn measure(freqs: &[f64], loop_gain: &[Complex]) -> Result<LoopFigures, String> {
    if freqs.len() != loop_gain.len() {
        return Err(format!("loop gain: {} frequencies but {} values", freqs.len(), loop_gain.len()));
    }
    if freqs.len() < 2 {
        return Err("loop gain: fewer than two points".to_string());
    }
    for (i, (f, t)) in freqs.iter().zip(loop_gain).enumerate() {
        if !f.is_finite() || *f <= 0.0 || !t.is_finite() || t.norm() == 0.0 {
            return Err(format!("loop gain: point {i} ({f} Hz) is not a finite nonzero value"));
        }
        if i > 0 && *f <= freqs[i - 1] {
            return Err(format!("loop gain: frequency {f} Hz at point {i} does not rise"));
        }
    }

    // Refuse positive feedback at the lowest frequency
    let first = loop_gain[0];
    if first.re <= 0.0 {
        return Err(format!(
            "loop gain: phase {:.1} deg at {} Hz shows positive feedback (the loop sign is wrong)",
            first.arg_deg(),
            freqs[0]
        ));
    }

    // Unwrap the phase from its low-frequency value
    let mut phase = Vec::with_capacity(loop_gain.len());
    let mut previous = first.arg_deg();
    phase.push(previous);
    for t in &loop_gain[1..] {
        let mut p = t.arg_deg();
        while p - previous > 180.0 {
            p -= 360.0;
        }
        while p - previous < -180.0 {
            p += 360.0;
        }
        phase.push(p);
        previous = p;
    }

    // Interpolate every downward crossing on log frequency
    let mut crossings = Vec::new();
    for i in 1..loop_gain.len() {
        let (g0, g1) = (loop_gain[i - 1].db(), loop_gain[i].db());
        if g0 >= 0.0 && g1 < 0.0 {
            let k = g0 / (g0 - g1);
            let (l0, l1) = (freqs[i - 1].log10(), freqs[i].log10());
            let hz = 10f64.powf(l0 + k * (l1 - l0));
            let phase_deg = phase[i - 1] + k * (phase[i] - phase[i - 1]);
            // A phase above 0 degrees at a crossing, which a loop without right-half-plane
            // poles does not reach, counts as the negative margin that it lies from -180
            let margin = 180.0 + phase_deg;
            let margin_deg = if margin > 180.0 { margin - 360.0 } else { margin };
            crossings.push(Crossing { hz, phase_deg, margin_deg });
        }
    }
    if crossings.is_empty() {
        return Err("loop gain: no downward 0 dB crossing in the sweep".to_string());
    }

    let ugf_hz = crossings[0].hz;
    let pm_deg = crossings.iter().map(|c| c.margin_deg).fold(f64::INFINITY, f64::min);

    // Gain at the first fall of the phase through -180 degrees above the unity-gain frequency
    let mut gain_margin_db = f64::INFINITY;
    for i in 1..loop_gain.len() {
        if freqs[i] <= ugf_hz {
            continue;
        }
        if phase[i - 1] > -180.0 && phase[i] <= -180.0 {
            let k = (phase[i - 1] + 180.0) / (phase[i - 1] - phase[i]);
            let gain = loop_gain[i - 1].db() + k * (loop_gain[i].db() - loop_gain[i - 1].db());
            gain_margin_db = -gain;
            break;
        }
    }
    Ok(LoopFigures { dc_gain_db: first.db(), ugf_hz, pm_deg, crossings, gain_margin_db })
}
