// Datasheet of the amplifier

use std::fmt::Write as _;
use std::path::Path;

use serde::Deserialize;

use crate::analysis::design::{Targets, CORNERS};
use crate::analysis::optable::{at_points, every_point, Figures, Point};

fn figure(figures: &Figures, name: &str, point: &Point) -> Result<f64, String> {
    crate::analysis::optable::figure_in(figures, name, &point.label())
}

/// A time in us, or a dash for a run that did not start.
fn time(figures: &Figures, name: &str, point: &Point, started: bool) -> Result<String, String> {
    if started {
        Ok(format!("{:.2}", figure(figures, name, point)?))
    } else {
        Ok("-".to_string())
    }
}

/// The power-up section from the runs of the power-up bench at the 18 points.
pub fn powerup_section(targets: &Targets, runs: &[(Point, Figures)]) -> Result<String, String> {
    let points = every_point(targets);
    let runs = at_points(runs, &points)?;
    let mut text = String::new();
    let _ = writeln!(text, "## Power-up\n");
    let _ = writeln!(
        text,
        "VDD ramps from 0 V with every node at 0 V, once in 1 us and once in 1 ms. A run has started when, from 100 us after the end of the ramp to the end of the run, Iq stays over 5 uA, OUT stays within 50 mV of INP, and OUT spans no more than 5 mV, which a limit cycle inside the 50 mV band would exceed. The reference time is the time after the end of the ramp from which the reference branch current stays within 10 percent of its final value, read from the drop across the triode resistor MR. MR's resistance follows VDD during the ramp, so a negative time, which lies before the end of the ramp, is rough. The OUT time is the time after the end of the ramp from which OUT stays within 1 mV of its final value.\n"
    );
    let _ = writeln!(text, "| corner | temp (C) | VDD (V) | started | reference, 1 us ramp (us) | OUT, 1 us ramp (us) | reference, 1 ms ramp (us) | OUT, 1 ms ramp (us) |");
    let _ = writeln!(text, "|---|---|---|---|---|---|---|---|");
    for (point, figures) in &runs {
        let flag = |name: &str| -> Result<bool, String> {
            match figure(figures, name, point)? {
                v if v == 1.0 => Ok(true),
                v if v == 0.0 => Ok(false),
                v => Err(format!("{}: '{name}' is {v}, not 0 or 1", point.label())),
            }
        };
        let (fast, slow, both) = (flag("started_fast")?, flag("started_slow")?, flag("started")?);
        if both != (fast && slow) {
            return Err(format!("{}: 'started' disagrees with the two runs", point.label()));
        }
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} | {} | {} | {} | {} |",
            point.corner,
            point.temp,
            point.vdd,
            if both { "yes" } else { "no" },
            time(figures, "reference_fast_us", point, fast)?,
            time(figures, "settle_fast_us", point, fast)?,
            time(figures, "reference_slow_us", point, slow)?,
            time(figures, "settle_slow_us", point, slow)?
        );
    }
    Ok(text)
}

/// One value of a row at one place, as spec/values.csv of a sign-off run lists it.
#[derive(Clone, Debug, PartialEq)]
pub struct Value {
    pub row: String,
    pub place: String,
    pub value: f64,
    pub unit: String,
    pub netlist: String,
}

/// Reads spec/values.csv; a line that does not have five fields or a number is an error.
pub fn read_values(path: &Path) -> Result<Vec<Value>, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: cannot read: {e}", path.display()))?;
    let mut lines = text.lines();
    if lines.next() != Some("row,where,value,unit,netlist") {
        return Err(format!("{}: the header is not row,where,value,unit,netlist", path.display()));
    }
    let mut values = Vec::new();
    for (index, line) in lines.enumerate() {
        let fields = split_csv(line).map_err(|e| format!("{}:{}: {e}", path.display(), index + 2))?;
        let fields: Vec<&str> = fields.iter().map(String::as_str).collect();
        let [row, place, value, unit, netlist] = fields[..] else {
            return Err(format!("{}:{}: {} fields, 5 expected", path.display(), index + 2, fields.len()));
        };
        let value = value.parse::<f64>().ok().filter(|v| v.is_finite()).ok_or_else(|| format!("{}:{}: '{value}' is not a number", path.display(), index + 2))?;
        values.push(Value { row: row.into(), place: place.into(), value, unit: unit.into(), netlist: netlist.into() });
    }
    Ok(values)
}

/// Splits one CSV line, with fields in double quotes where they hold a comma.
pub fn split_csv(line: &str) -> Result<Vec<String>, String> {
    let mut fields = Vec::new();
    let mut field = String::new();
    let mut quoted = false;
    let mut chars = line.chars().peekable();
    while let Some(c) = chars.next() {
        match (c, quoted) {
            ('"', false) if field.is_empty() => quoted = true,
            ('"', true) if chars.peek() == Some(&'"') => {
                field.push('"');
                chars.next();
            }
            ('"', true) => {
                quoted = false;
                if !matches!(chars.peek(), None | Some(',')) {
                    return Err("text after a closing quote".to_string());
                }
            }
            ('"', false) => return Err("a quote inside an unquoted field".to_string()),
            (',', false) => fields.push(std::mem::take(&mut field)),
            (c, _) => field.push(c),
        }
    }
    if quoted {
        return Err("an unclosed quote".to_string());
    }
    fields.push(field);
    Ok(fields)
}

/// The rows of the specification that the datasheet quotes, with their limits.
#[derive(Clone, Debug, Deserialize, PartialEq)]
pub struct SpecRow {
    pub name: String,
    pub min: Option<f64>,
    pub max: Option<f64>,
    pub unit: String,
}

#[derive(Deserialize)]
struct SpecFile {
    spec: Vec<SpecRow>,
}

/// Reads the [[spec]] rows of a limits file; other keys are left to the sign-off command.
pub fn read_spec(path: &Path) -> Result<Vec<SpecRow>, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: cannot read: {e}", path.display()))?;
    let file: SpecFile = toml::from_str(&text).map_err(|e| format!("{}: {e}", path.display()))?;
    Ok(file.spec)
}

/// Rows of the loop bench in the datasheet.
pub const LOOP_ROWS: [&str; 4] = ["dc_gain", "ugf", "phase_margin", "iq"];

/// A table of rows at tt, ss and ff on the schematic, with their limits, from the sign-off run.
pub fn row_table(values: &[Value], spec: &[SpecRow], names: &[&str]) -> Result<String, String> {
    let mut text = String::new();
    let _ = writeln!(text, "| row | limit | tt | ss | ff | unit |");
    let _ = writeln!(text, "|---|---|---|---|---|---|");
    for name in names {
        let row = spec.iter().find(|r| r.name == *name).ok_or_else(|| format!("the specification has no row {name}"))?;
        let limit = match (row.min, row.max) {
            (Some(min), None) => format!("at least {min}"),
            (None, Some(max)) => format!("at most {max}"),
            (None, None) => "none".to_string(),
            _ => return Err(format!("row {name} has two limits")),
        };
        let mut cells = Vec::new();
        for corner in CORNERS {
            let found: Vec<&Value> = values.iter().filter(|v| v.row == *name && v.place == corner).collect();
            match found.as_slice() {
                [one] if one.netlist == "schematic" && one.unit == row.unit => cells.push(format!("{:.3}", one.value)),
                [one] => return Err(format!("row {name} at {corner}: unit '{}' on the {} netlist", one.unit, one.netlist)),
                [] => return Err(format!("row {name} has no value at {corner}")),
                _ => return Err(format!("row {name} has {} values at {corner}", found.len())),
            }
        }
        let _ = writeln!(text, "| {name} | {limit} | {} | {} |", cells.join(" | "), row.unit);
    }
    Ok(text)
}

/// The loop section: each row at tt, ss and ff on the schematic, from the sign-off run.
pub fn loop_section(values: &[Value], spec: &[SpecRow]) -> Result<String, String> {
    let mut text = String::new();
    let _ = writeln!(text, "## Loop gain\n");
    let _ = writeln!(
        text,
        "The loop bench measures the buffer's loop gain by Tian's method between OUT and INN with 200 pF on OUT, at 27 C and 1.2 V. The phase margin is the smallest over every downward 0 dB crossing. Every row is measured with INP at 0.4 V, except the step rows, which move it between 0.2 V and 0.6 V. No other input level is characterized, and the buffer does not carry every level below 1 V. At ss and -40 C on the 1.08 V supply it stops following inputs in the upper part of that range, and at the skewed corner fs (fast nfets, slow pfets) and 125 C, which the specification does not cover, it latches low with INP at 0.2 V. The Bode plot shows the loop gain at tt from the same run.\n"
    );
    text.push_str(&row_table(values, spec, &LOOP_ROWS)?);
    let _ = writeln!(text, "\n![Loop gain at tt](bode_tt.png)");
    Ok(text)
}

/// Stretch rows in the datasheet.
pub const STRETCH_ROWS: [&str; 6] = ["slew_rise", "slew_fall", "settle_rise", "settle_fall", "psrr_10k", "noise_1k"];

/// The stretch section: step, supply rejection and noise at tt, ss and ff, and the step plot.
pub fn stretch_section(values: &[Value], spec: &[SpecRow], step: &[(Point, Figures)]) -> Result<String, String> {
    let mut text = String::new();
    let _ = writeln!(text, "## Step, supply rejection and noise\n");
    let _ = writeln!(
        text,
        "These rows are stretch rows, which gate nothing. The step bench drives INP from 0.2 V to 0.6 V and back with 200 pF on OUT. The slew rate is the slope of OUT between 20 and 80 percent of the step, and the settling time runs from the input edge until OUT stays within 0.4 mV of its value at the end of the hold. The supply rejection is that of a ripple on VDD at 10 kHz, and the noise is referred to the input at 1 kHz. The note \"Stretch figures against hand figures\" sets each against a hand figure at tt.\n"
    );
    text.push_str(&row_table(values, spec, &STRETCH_ROWS)?);

    // Overshoot of each step, which no row judges
    let mut cells = Vec::new();
    for corner in CORNERS {
        let found: Vec<&(Point, Figures)> = step.iter().filter(|(p, _)| p.corner == corner).collect();
        let [(point, figures)] = found.as_slice() else {
            return Err(format!("{} step runs at {corner}", found.len()));
        };
        cells.push(format!(
            "{:.1} mV and {:.1} mV at {corner}",
            figure(figures, "overshoot_rise_mv", point)?,
            figure(figures, "overshoot_fall_mv", point)?
        ));
    }
    let _ = writeln!(text, "\nOUT overshoots its final value by {} after the rising and the falling step.", cells.join(", "));
    let _ = writeln!(text, "\n![Step response at tt](step_tt.png)");
    Ok(text)
}

/// One corner's offset samples: the sigma that the sign-off run judged, the mean and the Iq range.
#[derive(Clone, Debug, PartialEq)]
pub struct OffsetCorner {
    pub corner: String,
    pub sigma_mv: f64,
    pub mean_mv: f64,
    pub iq_ua: (f64, f64),
    pub samples: usize,
}

/// Reads the offset samples of a corner from the post logs of the sign-off run's offset runs.
pub fn offset_corners(folder: &Path, values: &[Value]) -> Result<Vec<OffsetCorner>, String> {
    let mut corners = Vec::new();
    for corner in CORNERS {
        let mut offsets = Vec::new();
        let mut iq = Vec::new();
        let prefix = format!("{corner}_sample_");
        let entries = std::fs::read_dir(folder).map_err(|e| format!("{}: {e}", folder.display()))?;
        for entry in entries.flatten() {
            let name = entry.file_name().to_string_lossy().to_string();
            if !name.starts_with(&prefix) {
                continue;
            }
            let log = entry.path().join("post.log");
            let text = std::fs::read_to_string(&log).map_err(|e| format!("{}: {e}", log.display()))?;
            let figures = crate::analysis::optable::parse_log(&text).map_err(|e| format!("{}: {e}", log.display()))?;
            let point = Point { corner: corner.to_string(), temp: 27, vdd: 0.0 };
            offsets.push(figure(&figures, "offset_mv", &point)?);
            iq.push(figure(&figures, "iq_ua", &point)?);
        }
        if offsets.is_empty() {
            return Err(format!("{}: no offset samples at {corner}", folder.display()));
        }
        let found: Vec<&Value> = values.iter().filter(|v| v.row == "offset_sigma" && v.place.split([' ', ',']).next() == Some(corner)).collect();
        let [sigma] = found.as_slice() else {
            return Err(format!("row offset_sigma has {} values at {corner}", found.len()));
        };
        let mean = offsets.iter().sum::<f64>() / offsets.len() as f64;
        let low = iq.iter().copied().fold(f64::INFINITY, f64::min);
        let high = iq.iter().copied().fold(f64::NEG_INFINITY, f64::max);
        corners.push(OffsetCorner { corner: corner.to_string(), sigma_mv: sigma.value, mean_mv: mean, iq_ua: (low, high), samples: offsets.len() });
    }
    Ok(corners)
}

/// The offset section: sigma and mean at each corner beside the budget, the Iq range of the
/// same samples, and the low-supply yield.
pub fn offset_section(corners: &[OffsetCorner], budget_mv: f64, values: &[Value], iq_limit: f64) -> Result<String, String> {
    let mut text = String::new();
    let _ = writeln!(text, "## Offset and low-supply yield\n");
    let _ = writeln!(
        text,
        "The offset bench reads OUT minus INP of the buffer at each of 40 fixed mismatch samples per corner, with Iq of the same sample, and voids a sample whose OUT lies more than 50 mV from INP. The budget is that of the operating-point table at tt, 27 C and 1.2 V (gm over gm1 of every first-stage pair, with the targets' area coefficients).\n"
    );
    let _ = writeln!(text, "| corner | samples | sigma (mV) | budget (mV) | mean (mV) | Iq, least (uA) | Iq, greatest (uA) |");
    let _ = writeln!(text, "|---|---|---|---|---|---|---|");
    for corner in corners {
        let _ = writeln!(
            text,
            "| {} | {} | {:.2} | {budget_mv:.2} | {:.2} | {:.1} | {:.1} |",
            corner.corner, corner.samples, corner.sigma_mv, corner.mean_mv, corner.iq_ua.0, corner.iq_ua.1
        );
    }
    let over: Vec<String> = corners.iter().filter(|c| c.iq_ua.1 > iq_limit).map(|c| format!("{} ({:.1} uA)", c.corner, c.iq_ua.1)).collect();
    if !over.is_empty() {
        let _ = writeln!(text, "\nA sample draws more than the {iq_limit} uA of the iq row at {}. The row itself is judged without mismatch.", over.join(" and "));
    }
    let found: Vec<&Value> = values.iter().filter(|v| v.row == "low_supply_yield").collect();
    let [yield_value] = found.as_slice() else {
        return Err(format!("row low_supply_yield has {} values", found.len()));
    };
    let _ = writeln!(
        text,
        "\nAt ss, 27 C and 1.08 V, a share of {:.3} of the 40 mismatch samples of the loop bench meets rows dc_gain, ugf, phase_margin and iq together, against the 0.95 of row low_supply_yield.",
        yield_value.value
    );
    Ok(text)
}

/// The whole datasheet.
pub fn datasheet(
    targets: &Targets,
    powerup: &[(Point, Figures)],
    values: &[Value],
    spec: &[SpecRow],
    offset: (&[OffsetCorner], f64),
    step: &[(Point, Figures)],
    source: &str,
) -> Result<String, String> {
    let mut text = String::new();
    let _ = writeln!(text, "# Datasheet of the ACBC buffer\n");
    let _ = writeln!(
        text,
        "This file is generated by `make datasheet` ({source}); do not edit it. The amplifier has no layout yet, so every figure comes from its schematic. The other sections come with their benches.\n"
    );
    text.push_str(&loop_section(values, spec)?);
    text.push('\n');
    let iq_limit = spec.iter().find(|r| r.name == "iq").and_then(|r| r.max).ok_or("the specification has no iq row with a max")?;
    text.push_str(&offset_section(offset.0, offset.1, values, iq_limit)?);
    text.push('\n');
    text.push_str(&stretch_section(values, spec, step)?);
    text.push('\n');
    text.push_str(&powerup_section(targets, powerup)?);
    Ok(text)
}
