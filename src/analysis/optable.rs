// Operating-point table of the amplifier

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use crate::analysis::amplifier::OperatingPoint;
use crate::analysis::design::{Targets, CORNERS, TEMPS};
use crate::analysis::gmid::Tables;
use crate::benches::{inner_nets, SHIFT_V};
use crate::sizing::Record;

/// Figures that one run printed, by name.
pub type Figures = BTreeMap<String, f64>;

/// Devices that are not meant to be saturated, and why.
pub const NOT_SATURATED: [(&str, &str); 7] = [
    ("MR", "the reference's resistor, in triode"),
    ("MRC", "the reference's resistor on ncas, in triode"),
    ("MSU", "the start-up device, off while the reference runs"),
    ("MPU1", "the kick pull-up stack, in triode"),
    ("MPU2", "the kick pull-up stack, in triode"),
    ("MPU3", "the kick pull-up stack, in triode"),
    ("MPD", "the kick pull-down, in triode"),
];

/// Devices of the first stage whose gm over gm1 the table gives.
pub const FIRST_STAGE: [&str; 14] =
    ["M10", "M11", "M12", "M13", "M14", "M15", "M16", "M17", "M18", "Mx", "My", "Mxs", "Mys", "MBN"];

/// Offset terms: each pair, and the device of the pair whose gm and area stand for both.
pub const OFFSET_PAIRS: [(&str, &str); 4] = [
    ("input pair M11, M12", "M12"),
    ("folding sinks M13, M14", "M14"),
    ("load mirror M17, M18", "M18"),
    ("injection sinks Mxs, Mys", "Mxs"),
];

/// Bounds of the Iq sensitivity of Mi and of M30 against gm(M30) times the threshold shift.
pub const SENSITIVITY_RATIO: (f64, f64) = (0.7, 1.3);

/// One corner, temperature and supply.
#[derive(Clone, Debug, PartialEq)]
pub struct Point {
    pub corner: String,
    pub temp: i32,
    pub vdd: f64,
}

impl Point {
    pub fn label(&self) -> String {
        format!("{} {} C {} V", self.corner, self.temp, self.vdd)
    }

    fn same(&self, other: &Point) -> bool {
        self.corner == other.corner && self.temp == other.temp && (self.vdd - other.vdd).abs() < 1e-9
    }
}

/// Reads the figures of a run log: every line `name = number`; a number that does not
/// parse, or that is not finite, or a name printed twice, is an error.
pub fn parse_log(text: &str) -> Result<Figures, String> {
    let mut figures = Figures::new();
    for (index, line) in text.lines().enumerate() {
        let Some((name, value)) = line.trim().split_once(" =") else { continue };
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            continue;
        }
        let number: f64 = value
            .trim()
            .parse()
            .ok()
            .filter(|v: &f64| v.is_finite())
            .ok_or_else(|| format!("line {}: '{name}' has no number ('{}')", index + 1, value.trim()))?;
        if figures.insert(name.to_string(), number).is_some() {
            return Err(format!("line {}: '{name}' is printed twice", index + 1));
        }
    }
    Ok(figures)
}

/// Reads the corner, temperature and supply of a run from its deck.
pub fn parse_point(deck: &str) -> Result<Point, String> {
    let mut corner = None;
    let mut temp = None;
    let mut vdd = None;
    for line in deck.lines() {
        if let Some(rest) = line.strip_prefix("* run at ") {
            corner = rest.split(',').next().map(|c| c.trim().to_string());
        } else if let Some(rest) = line.strip_prefix(".temp ") {
            temp = rest.trim().parse::<f64>().ok();
        } else if let Some(rest) = line.strip_prefix(".param vdd=") {
            vdd = rest.trim().parse::<f64>().ok();
        }
    }
    match (corner, temp, vdd) {
        (Some(corner), Some(temp), Some(vdd)) if temp.fract() == 0.0 => Ok(Point { corner, temp: temp as i32, vdd }),
        _ => Err("the deck names no corner, whole temperature and supply".to_string()),
    }
}

/// Reads every run folder under `folder` (each with run.sp and run.log).
pub fn read_runs(folder: &Path) -> Result<Vec<(Point, Figures)>, String> {
    read_runs_with(folder, "run.log")
}

/// Reads every run folder under `folder`, taking the figures from the named log.
pub fn read_runs_with(folder: &Path, log: &str) -> Result<Vec<(Point, Figures)>, String> {
    let mut runs = Vec::new();
    for (dir, point, text) in read_logs(folder, log)? {
        let figures = parse_log(&text).map_err(|e| format!("{}: {e}", dir.join(log).display()))?;
        runs.push((point, figures));
    }
    Ok(runs)
}

/// Reads every run folder under `folder` (each with run.sp and the named log): the folder,
/// the point of its deck and the log's text.
pub fn read_logs(folder: &Path, log: &str) -> Result<Vec<(PathBuf, Point, String)>, String> {
    let entries = std::fs::read_dir(folder).map_err(|e| format!("{}: {e}", folder.display()))?;
    let mut runs = Vec::new();
    for entry in entries {
        let dir = entry.map_err(|e| format!("{}: {e}", folder.display()))?.path();
        if !dir.is_dir() {
            continue;
        }
        let read = |name: &str| {
            let path = dir.join(name);
            std::fs::read_to_string(&path).map_err(|e| format!("{}: {e}", path.display()))
        };
        let point = parse_point(&read("run.sp")?).map_err(|e| format!("{}: {e}", dir.display()))?;
        let text = read(log)?;
        runs.push((dir, point, text));
    }
    Ok(runs)
}

/// Picks the run of each point, refusing a point that is missing or run twice.
pub fn at_points(runs: &[(Point, Figures)], points: &[Point]) -> Result<Vec<(Point, Figures)>, String> {
    let mut picked = Vec::new();
    for point in points {
        let found: Vec<&(Point, Figures)> = runs.iter().filter(|(p, _)| p.same(point)).collect();
        match found.as_slice() {
            [one] => picked.push((point.clone(), one.1.clone())),
            [] => return Err(format!("no run at {}", point.label())),
            _ => return Err(format!("{} runs at {}", found.len(), point.label())),
        }
    }
    Ok(picked)
}

/// The 18 points of the table.
pub fn every_point(targets: &Targets) -> Vec<Point> {
    let mut points = Vec::new();
    for corner in CORNERS {
        for temp in TEMPS {
            for vdd in [targets.supply.vdd_low, targets.supply.vdd] {
                points.push(Point { corner: corner.to_string(), temp, vdd });
            }
        }
    }
    points
}

fn figure(figures: &Figures, name: &str) -> Result<f64, String> {
    figures.get(name).copied().ok_or_else(|| format!("'{name}' was not printed"))
}

/// A figure of a run, with the run named in the error when it was not printed.
pub fn figure_in(figures: &Figures, name: &str, run: &str) -> Result<f64, String> {
    figure(figures, name).map_err(|e| format!("{run}: {e}"))
}

fn device_figure(figures: &Figures, what: &str, device: &str) -> Result<f64, String> {
    figure(figures, &format!("{what}_{}", device.to_lowercase()))
}

/// Devices of the record that must be saturated: neither diodes nor on the NOT_SATURATED list.
pub fn saturated(record: &Record) -> Result<Vec<String>, String> {
    let mut names = Vec::new();
    for name in record.devices.keys() {
        let nets = record.nets_of(name).map_err(|e| e.to_string())?;
        if nets[0] != nets[1] && !NOT_SATURATED.iter().any(|(n, _)| n == name) {
            names.push(name.clone());
        }
    }
    Ok(names)
}

/// |Vds| - |Vdsat| of every saturated device, in the record's order.
pub fn margins(record: &Record, figures: &Figures) -> Result<Vec<(String, f64)>, String> {
    saturated(record)?
        .into_iter()
        .map(|name| {
            let margin = device_figure(figures, "vds", &name)? - device_figure(figures, "vdsat", &name)?;
            Ok((name, margin))
        })
        .collect()
}

/// The device with the least margin; the first of equal ones.
pub fn least(margins: &[(String, f64)]) -> Option<(String, f64)> {
    margins
        .iter()
        .fold(None::<&(String, f64)>, |worst, item| match worst {
            Some(w) if w.1 <= item.1 => Some(w),
            _ => Some(item),
        })
        .cloned()
}

/// The point and device with the least margin over several points; the first of equal ones.
pub fn least_over(points: &[(Point, Vec<(String, f64)>)]) -> Option<(Point, String, f64)> {
    let mut overall: Option<(Point, String, f64)> = None;
    for (point, margins) in points {
        if let Some((name, margin)) = least(margins) {
            if overall.as_ref().map_or(true, |(_, _, m)| margin < *m) {
                overall = Some((point.clone(), name, margin));
            }
        }
    }
    overall
}

/// Whether a margin meets the goal, on the microvolt to which the runs print.
pub fn meets(margin: f64, goal: f64) -> bool {
    (margin * 1e6).round() >= (goal * 1e6).round()
}

/// Largest difference between a printed |Vds| and the one worked out from the node voltages, in V.
pub const VDS_AGREEMENT_V: f64 = 2e-3;

/// Bounds of a printed Vdsat against the gm/Id table's at the same current density.
pub const VDSAT_RATIO: (f64, f64) = (0.75, 1.33);

/// Works out |Vds| of every saturated device from the node voltages of its run and compares it
/// with the printed one, which catches a probe on the wrong device or terminal.
pub fn check_vds(record: &Record, figures: &Figures, vdd: f64, vcm: f64) -> Result<(), String> {
    let out = vcm + figure(figures, "offset_mv")? * 1e-3;
    let volts = |net: &str| -> Result<f64, String> {
        match net {
            "VDD" => Ok(vdd),
            "VSS" => Ok(0.0),
            "INP" => Ok(vcm),
            "INN" | "OUT" => Ok(out),
            other => figure(figures, &format!("v_{other}")),
        }
    };
    for name in saturated(record)? {
        let nets = record.nets_of(&name).map_err(|e| e.to_string())?;
        let worked = (volts(&nets[0])? - volts(&nets[2])?).abs();
        let printed = device_figure(figures, "vds", &name)?;
        if (worked - printed).abs() > VDS_AGREEMENT_V {
            return Err(format!(
                "{name}: the run prints |Vds| = {printed:.4} V, but its nets {} and {} are {worked:.4} V apart",
                nets[0], nets[2]
            ));
        }
    }
    Ok(())
}

/// The ratio of a device's printed Vdsat to the gm/Id table's at its current density.
pub fn vdsat_ratio(record: &Record, tables: &Tables, figures: &Figures, point: &Point, name: &str) -> Result<f64, String> {
    let device = record.device(name).map_err(|e| e.to_string())?;
    let nets = record.nets_of(name).map_err(|e| e.to_string())?;
    let volts = |net: &str| -> Result<f64, String> {
        match net {
            "VDD" => Ok(point.vdd),
            "VSS" => Ok(0.0),
            other => figure(figures, &format!("v_{other}")),
        }
    };
    let vsb = (volts(&nets[2])? - volts(&nets[3])?).abs();
    let density = device_figure(figures, "id", name)? * 1e-6 / (device.w as f64 / 1000.0);
    let table = tables.of(device.kind)?.at_current(&point.corner, point.temp, device.l, vsb, density)?;
    Ok(device_figure(figures, "vdsat", name)? / table.vdsat)
}

/// One term of the offset budget.
#[derive(Clone, Debug, PartialEq)]
pub struct OffsetTerm {
    pub label: String,
    pub gm_ratio: f64,
    pub avt_mv_um: f64,
    pub area_um2: f64,
}

impl OffsetTerm {
    /// Input-referred threshold sigma of one device, in mV.
    pub fn sigma_mv(&self) -> f64 {
        self.gm_ratio * self.avt_mv_um / self.area_um2.sqrt()
    }
}

/// Offset sigma in mV: the root sum of squares of the terms, times the square root of 2
/// for the two devices of each pair.
pub fn offset_sigma(terms: &[OffsetTerm]) -> f64 {
    std::f64::consts::SQRT_2 * terms.iter().map(|t| t.sigma_mv().powi(2)).sum::<f64>().sqrt()
}

fn avt(record: &Record, targets: &Targets, name: &str) -> Result<(f64, f64), String> {
    let device = record.device(name).map_err(|e| e.to_string())?;
    let avt = if device.kind.is_pmos() { targets.mismatch.avt_pfet_mv_um } else { targets.mismatch.avt_nfet_mv_um };
    Ok((avt, device.w as f64 * device.l as f64 / 1e6))
}

/// The offset terms from one run's gm figures and the record's areas.
pub fn offset_terms(record: &Record, targets: &Targets, figures: &Figures) -> Result<Vec<OffsetTerm>, String> {
    let gm1 = device_figure(figures, "gm", "M12")?;
    OFFSET_PAIRS
        .iter()
        .map(|(label, name)| {
            let (avt_mv_um, area_um2) = avt(record, targets, name)?;
            Ok(OffsetTerm { label: label.to_string(), gm_ratio: device_figure(figures, "gm", name)? / gm1, avt_mv_um, area_um2 })
        })
        .collect()
}

/// One device's part of the spread of Iq.
#[derive(Clone, Debug, PartialEq)]
pub struct IqShare {
    pub name: String,
    /// Change of Iq for a 1 mV threshold shift of every finger, in nA.
    pub sensitivity_na: f64,
    pub sigma_vt_mv: f64,
    pub sigma_na: f64,
    pub share: f64,
}

/// Each device's share of the variance of Iq, largest first, and the sigma of Iq in nA.
pub fn iq_shares(record: &Record, targets: &Targets, sensitivities: &Figures) -> Result<(Vec<IqShare>, f64), String> {
    let per_mv = 1e-3 / SHIFT_V;
    let mut shares = Vec::new();
    for name in record.devices.keys() {
        let sensitivity_na = device_figure(sensitivities, "s", name)? * per_mv;
        let (avt_mv_um, area_um2) = avt(record, targets, name)?;
        let sigma_vt_mv = avt_mv_um / area_um2.sqrt();
        shares.push(IqShare { name: name.clone(), sensitivity_na, sigma_vt_mv, sigma_na: (sensitivity_na * sigma_vt_mv).abs(), share: 0.0 });
    }
    let variance: f64 = shares.iter().map(|s| s.sigma_na.powi(2)).sum();
    if !(variance > 0.0) {
        return Err("every Iq sensitivity is zero".to_string());
    }
    for share in &mut shares {
        share.share = share.sigma_na.powi(2) / variance;
    }
    shares.sort_by(|a, b| b.share.total_cmp(&a.share).then(a.name.cmp(&b.name)));
    Ok((shares, variance.sqrt()))
}

/// Checks the sensitivities of Mi and M30 against gm(M30): a threshold shift of Mi moves v1
/// and so the current of M30 by gm(M30) times the shift, and one of M30 moves it directly
/// with the opposite sign. Returns the line that the table prints.
pub fn check_sensitivities(sensitivities: &Figures, figures: &Figures) -> Result<String, String> {
    let expected = device_figure(figures, "gm", "M30")? * 1e-6 * SHIFT_V * 1e9;
    let mi = device_figure(sensitivities, "s", "Mi")?;
    let m30 = device_figure(sensitivities, "s", "M30")?;
    let line = format!(
        "A 1 mV shift of Mi moves Iq by {mi:.1} nA and one of M30 by {m30:.1} nA, against {expected:.1} nA from gm(M30) times 1 mV."
    );
    let (low, high) = SENSITIVITY_RATIO;
    for (name, value) in [("Mi", mi), ("M30", m30)] {
        let ratio = value.abs() / expected;
        if !(low..=high).contains(&ratio) {
            return Err(format!("{line} The {name} figure is {ratio:.2} times the hand value, outside {low} to {high}."));
        }
    }
    if mi * m30 >= 0.0 {
        return Err(format!("{line} The two must have opposite signs."));
    }
    Ok(line)
}

/// The table and the refusals: saturated devices under the headroom goal.
pub struct OpTable {
    pub text: String,
    pub refusals: Vec<String>,
    pub least: (Point, String, f64),
}

fn cell(measured: f64, predicted: Option<f64>, digits: usize) -> String {
    match predicted {
        Some(p) => format!("{measured:.digits$} ({p:.digits$})"),
        None => format!("{measured:.digits$}"),
    }
}

/// Writes the operating-point table from the runs at the 18 points and the sensitivity run at
/// tt, 27 C and the nominal supply.
pub fn table(
    record: &Record,
    tables: &Tables,
    targets: &Targets,
    runs: &[(Point, Figures)],
    sensitivities: &Figures,
    source: &str,
) -> Result<OpTable, String> {
    let points = every_point(targets);
    let runs = at_points(runs, &points)?;
    let goal = targets.goal.headroom_v;
    let saturated = saturated(record)?;
    let nets = inner_nets(record);
    let mut refusals = Vec::new();

    // Every figure, measured and predicted, at every point
    struct Row {
        point: Point,
        iq: f64,
        offset: f64,
        margins: Vec<(String, f64)>,
        prediction: Option<OperatingPoint>,
    }
    let mut rows = Vec::new();
    for (point, figures) in &runs {
        let at = |e: String| format!("{}: {e}", point.label());
        let margins = margins(record, figures).map_err(at)?;
        for net in &nets {
            figure(figures, &format!("v_{net}")).map_err(at)?;
        }
        for name in record.devices.keys() {
            for what in ["id", "vds", "vdsat", "gm"] {
                device_figure(figures, what, name).map_err(at)?;
            }
        }
        check_vds(record, figures, point.vdd, targets.supply.vcm).map_err(at)?;
        for (name, margin) in &margins {
            if !meets(*margin, goal) {
                refusals.push(format!("{name} keeps {margin:.3} V at {}, under {goal} V", point.label()));
            }
        }
        let condition = targets.condition(&point.corner, point.temp, point.vdd)?;
        rows.push(Row {
            point: point.clone(),
            iq: figure(figures, "iq_ua").map_err(at)?,
            offset: figure(figures, "offset_mv").map_err(at)?,
            margins,
            prediction: OperatingPoint::of(record, tables, &condition).ok(),
        });
    }
    let per_point: Vec<(Point, Vec<(String, f64)>)> = rows.iter().map(|r| (r.point.clone(), r.margins.clone())).collect();
    let overall = least_over(&per_point).ok_or("no saturated device in the record")?;

    // Vdsat of each point's least-margin device against the gm/Id tables
    let mut ratios = Vec::new();
    for (row, (_, figures)) in rows.iter().zip(runs.iter()) {
        let (name, _) = least(&row.margins).expect("saturated devices");
        let ratio = vdsat_ratio(record, tables, figures, &row.point, &name).map_err(|e| format!("{}: {e}", row.point.label()))?;
        let (low, high) = VDSAT_RATIO;
        if !(low..=high).contains(&ratio) {
            return Err(format!(
                "{}: the Vdsat of {name} is {ratio:.2} times the gm/Id table's at the same current density, outside {low} to {high}",
                row.point.label()
            ));
        }
        ratios.push(ratio);
    }
    let ratio_low = ratios.iter().copied().fold(f64::INFINITY, f64::min);
    let ratio_high = ratios.iter().copied().fold(f64::NEG_INFINITY, f64::max);

    let mut text = String::new();
    let _ = writeln!(text, "# Operating point of the ACBC amplifier\n");
    let _ = writeln!(
        text,
        "This file is generated by `make op-table` ({source}); do not edit it. Each figure comes from an ngspice operating point of the schematic `acbc` as a unity-gain buffer with INP at {} V. A figure in parentheses is the node model's prediction at the same point (`torab size`), which leaves out the bias reference.\n",
        targets.supply.vcm
    );
    let _ = writeln!(
        text,
        "Every saturated device must keep {goal} V of |Vds| - Vdsat at every point. The least margin is {:.3} V, {} at {}. {}\n",
        overall.2,
        overall.1,
        overall.0.label(),
        if refusals.is_empty() { "No device is under the goal.".to_string() } else { format!("{} device points are under the goal.", refusals.len()) }
    );
    let skipped: Vec<String> = NOT_SATURATED.iter().map(|(n, why)| format!("{n} ({why})")).collect();
    let _ = writeln!(text, "Diodes and these devices are not held to it: {}.\n", skipped.join(", "));
    let _ = writeln!(
        text,
        "Each |Vds| agrees with its node voltages within {:.0} mV, and the Vdsat of the least-margin device at each point is {ratio_low:.2} to {ratio_high:.2} times that of the gm/Id tables at the same current density.\n",
        VDS_AGREEMENT_V * 1e3
    );

    // Summary
    let _ = writeln!(text, "## Summary\n");
    let _ = writeln!(text, "| corner | temp (C) | VDD (V) | Iq (uA) | OUT - INP (mV) | least margin (V) | device |");
    let _ = writeln!(text, "|---|---|---|---|---|---|---|");
    for row in &rows {
        let (name, margin) = least(&row.margins).expect("saturated devices");
        let predicted_iq = row.prediction.as_ref().map(|p| p.iq(record) * 1e6);
        let predicted_margin = row.prediction.as_ref().and_then(|p| p.devices.get(&name)).map(|d| d.margin());
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} | {:.3} | {} | {name} |",
            row.point.corner,
            row.point.temp,
            row.point.vdd,
            cell(row.iq, predicted_iq, 1),
            row.offset,
            cell(margin, predicted_margin, 3)
        );
    }

    // Per-corner tables of nodes, margins and currents
    let header = |text: &mut String, first: &str| {
        let columns: Vec<String> = TEMPS
            .iter()
            .flat_map(|t| [targets.supply.vdd_low, targets.supply.vdd].map(|v| format!("{t} C {v} V")))
            .collect();
        let _ = writeln!(text, "| {first} | {} |", columns.join(" | "));
        let _ = writeln!(text, "|---|{}", "---|".repeat(columns.len()));
    };
    for corner in CORNERS {
        let at_corner: Vec<(&Row, &Figures)> = rows.iter().zip(runs.iter().map(|(_, f)| f)).filter(|(r, _)| r.point.corner == corner).collect();
        let _ = writeln!(text, "\n## {corner}\n");
        let _ = writeln!(text, "Node voltages (V)\n");
        header(&mut text, "node");
        for net in &nets {
            let cells: Vec<String> = at_corner
                .iter()
                .map(|(row, figures)| {
                    let predicted = row.prediction.as_ref().and_then(|p| p.nodes.get(net.as_str()).copied());
                    cell(figures[&format!("v_{net}")], predicted, 3)
                })
                .collect();
            let _ = writeln!(text, "| {net} | {} |", cells.join(" | "));
        }
        let _ = writeln!(text, "\nSaturation margin |Vds| - Vdsat (V)\n");
        header(&mut text, "device");
        for name in &saturated {
            let cells: Vec<String> = at_corner
                .iter()
                .map(|(row, _)| {
                    let measured = row.margins.iter().find(|(n, _)| n == name).expect("margin").1;
                    let predicted = row.prediction.as_ref().and_then(|p| p.devices.get(name)).map(|d| d.margin());
                    let mark = if meets(measured, goal) { "" } else { " under" };
                    format!("{}{mark}", cell(measured, predicted, 3))
                })
                .collect();
            let _ = writeln!(text, "| {name} | {} |", cells.join(" | "));
        }
        let _ = writeln!(text, "\nDrain currents, all fingers (uA)\n");
        header(&mut text, "device");
        for name in record.devices.keys() {
            let cells: Vec<String> = at_corner
                .iter()
                .map(|(row, figures)| {
                    let measured = figures[&format!("id_{}", name.to_lowercase())];
                    let predicted = row.prediction.as_ref().and_then(|p| p.devices.get(name)).map(|d| d.id * 1e6);
                    let digits = if measured < 0.01 { 5 } else { 3 };
                    cell(measured, predicted, digits)
                })
                .collect();
            let _ = writeln!(text, "| {name} | {} |", cells.join(" | "));
        }
    }

    // Matching at the nominal point
    let nominal = Point { corner: "tt".into(), temp: 27, vdd: targets.supply.vdd };
    let figures = &runs.iter().find(|(p, _)| p.same(&nominal)).ok_or("no run at tt 27 C")?.1;
    let gm1 = device_figure(figures, "gm", "M12")?;
    let _ = writeln!(text, "\n## Matching at {}\n", nominal.label());
    let _ = writeln!(text, "gm over gm1 of the first stage, gm1 being the gm of M12.\n");
    let _ = writeln!(text, "| device | Id (uA) | gm (uS) | gm / gm1 |");
    let _ = writeln!(text, "|---|---|---|---|");
    for name in FIRST_STAGE {
        let gm = device_figure(figures, "gm", name)?;
        let _ = writeln!(text, "| {name} | {:.3} | {gm:.3} | {:.3} |", device_figure(figures, "id", name)?, gm / gm1);
    }
    let terms = offset_terms(record, targets, figures)?;
    let _ = writeln!(
        text,
        "\nOffset budget: each device's threshold sigma Avt / sqrt(W L) times its gm over gm1, summed as the root of the sum of squares and multiplied by the square root of 2 for the two devices of each pair.\n"
    );
    let _ = writeln!(text, "| pair | gm / gm1 | W L (um2) | Avt (mV um) | sigma (mV) |");
    let _ = writeln!(text, "|---|---|---|---|---|");
    for term in &terms {
        let _ = writeln!(text, "| {} | {:.3} | {:.1} | {} | {:.3} |", term.label, term.gm_ratio, term.area_um2, term.avt_mv_um, term.sigma_mv());
    }
    let sigma = offset_sigma(&terms);
    let _ = writeln!(text, "| offset sigma | | | | {sigma:.2} |");

    let (shares, sigma_iq) = iq_shares(record, targets, sensitivities)?;
    let check = check_sensitivities(sensitivities, figures)?;
    let _ = writeln!(
        text,
        "\nShare of the variance of Iq: each device's change of Iq for a 1 mV threshold shift of all of its fingers (run `iq_sens`), times its threshold sigma. The sigma of Iq is {:.2} uA ({:.1} percent of {:.1} uA). {check}\n",
        sigma_iq / 1e3,
        100.0 * sigma_iq / 1e3 / figure(figures, "iq_ua")?,
        figure(figures, "iq_ua")?
    );
    let _ = writeln!(text, "| device | dIq / dVt (nA/mV) | sigma Vt (mV) | sigma Iq (nA) | share (percent) |");
    let _ = writeln!(text, "|---|---|---|---|---|");
    for share in shares.iter().filter(|s| s.share >= 0.001) {
        let _ = writeln!(
            text,
            "| {} | {:.1} | {:.2} | {:.1} | {:.1} |",
            share.name,
            share.sensitivity_na,
            share.sigma_vt_mv,
            share.sigma_na,
            100.0 * share.share
        );
    }
    let _ = writeln!(text, "\nDevices under 0.1 percent of the variance are left out.");

    Ok(OpTable { text, refusals, least: overall })
}
