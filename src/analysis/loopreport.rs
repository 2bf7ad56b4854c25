// Loop report: the bench, a second method and the node model side by side

use std::fmt::Write as _;
use std::path::Path;

use crate::analysis::amplifier::OperatingPoint;
use crate::analysis::design::{Targets, CORNERS};
use crate::analysis::gmid::Tables;
use crate::analysis::loopgain;
use crate::analysis::ngspice::read_ac;
use crate::analysis::optable::{at_points, read_runs, read_runs_with, Figures, Point};
use crate::analysis::wiring::Wiring;
use crate::sizing::Record;

/// Largest differences between the probe and the broken loop at tt.
pub const SECOND_METHOD: (f64, f64) = (2.0, 2.0);

/// The budget of the node model in this report. The loop bench runs the plain schematic,
/// which carries no wiring capacitors, so the model gets none either.
pub fn plain_schematic_wiring() -> Wiring {
    Wiring::zero("the plain schematic carries no wiring")
}

/// One corner's figures from a run of a loop bench.
#[derive(Clone, Debug, PartialEq)]
pub struct BenchRun {
    pub point: Point,
    pub ugf_mhz: f64,
    pub pm_deg: f64,
    pub dc_gain_db: f64,
    pub iq_ua: f64,
    pub gain_margin_db: f64,
}

fn figure(figures: &Figures, name: &str, point: &Point) -> Result<f64, String> {
    crate::analysis::optable::figure_in(figures, name, &point.label())
}

/// Reads the runs of a loop bench: the printed figures and the gain margin from loop.dat.
pub fn read_bench(folder: &Path) -> Result<Vec<BenchRun>, String> {
    let runs = read_runs_with(folder, "post.log")?;
    let mut list = Vec::new();
    for (point, figures) in runs {
        let dir = folder.join(run_folder(folder, &point)?);
        let (freqs, values) = read_ac(&dir.join("loop.dat"))?;
        let measured = loopgain::measure(&freqs, &values).map_err(|e| format!("{}: {e}", dir.display()))?;
        list.push(BenchRun {
            ugf_mhz: figure(&figures, "ugf_mhz", &point)?,
            pm_deg: figure(&figures, "pm_deg", &point)?,
            dc_gain_db: figure(&figures, "dc_gain_db", &point)?,
            iq_ua: figure(&figures, "iq_ua", &point)?,
            gain_margin_db: measured.gain_margin_db,
            point,
        });
    }
    Ok(list)
}

/// The folder of the run at a point, found by its deck.
fn run_folder(folder: &Path, point: &Point) -> Result<String, String> {
    let entries = std::fs::read_dir(folder).map_err(|e| format!("{}: {e}", folder.display()))?;
    for entry in entries.flatten() {
        let deck = entry.path().join("run.sp");
        if let Ok(text) = std::fs::read_to_string(&deck) {
            if crate::analysis::optable::parse_point(&text).is_ok_and(|p| p.label() == point.label()) {
                return Ok(entry.file_name().to_string_lossy().to_string());
            }
        }
    }
    Err(format!("{}: no run at {}", folder.display(), point.label()))
}

fn one<'a>(runs: &'a [BenchRun], point: &Point) -> Result<&'a BenchRun, String> {
    let found: Vec<&BenchRun> = runs.iter().filter(|r| r.point.label() == point.label()).collect();
    match found.as_slice() {
        [run] => Ok(run),
        [] => Err(format!("no loop run at {}", point.label())),
        _ => Err(format!("{} loop runs at {}", found.len(), point.label())),
    }
}

/// Compares the broken loop with the probe; returns the line of the report or the failure.
pub fn compare_second_method(probe: &BenchRun, broken: &BenchRun) -> Result<String, String> {
    let ugf_percent = 100.0 * (broken.ugf_mhz / probe.ugf_mhz - 1.0);
    let pm_deg = broken.pm_deg - probe.pm_deg;
    let line = format!(
        "At {} the loop broken by a 1 GH inductor gives {:.4} MHz and {:.2} degrees, against {:.4} MHz and {:.2} degrees from the probe ({ugf_percent:+.3} percent, {pm_deg:+.3} degrees).",
        probe.point.label(),
        broken.ugf_mhz,
        broken.pm_deg,
        probe.ugf_mhz,
        probe.pm_deg
    );
    let (ugf_limit, pm_limit) = SECOND_METHOD;
    if ugf_percent.abs() > ugf_limit || pm_deg.abs() > pm_limit {
        return Err(format!("{line} The two differ by more than {ugf_limit} percent or {pm_limit} degrees."));
    }
    Ok(line)
}

/// The node model's UGF and phase margin, each followed by its difference from the bench's.
pub fn model_beside_bench(op: &OperatingPoint, wiring: &Wiring, bench_ugf_mhz: f64, bench_pm_deg: f64) -> Result<String, String> {
    let figures = op.loop_figures(wiring)?;
    let ugf = figures.ugf_hz / 1e6;
    Ok(format!(
        "{ugf:.3} ({:+.1} %), {:.1} ({:+.1})",
        100.0 * (ugf / bench_ugf_mhz - 1.0),
        figures.pm_deg,
        figures.pm_deg - bench_pm_deg
    ))
}

/// Writes the report from the loop runs at tt, ss and ff, the broken loop at tt and the op runs.
pub fn report(
    record: &Record,
    tables: &Tables,
    targets: &Targets,
    probe: &[BenchRun],
    broken: &[BenchRun],
    op_folder: &Path,
    source: &str,
) -> Result<String, String> {
    let points: Vec<Point> = CORNERS.iter().map(|c| Point { corner: c.to_string(), temp: 27, vdd: targets.supply.vdd }).collect();
    let ops = at_points(&read_runs(op_folder)?, &points)?;
    let wiring = plain_schematic_wiring();

    let mut text = String::new();
    let _ = writeln!(text, "# Loop gain of the ACBC amplifier\n");
    let _ = writeln!(
        text,
        "This file is generated by `make loop-report` ({source}); do not edit it. The loop bench measures the loop gain of the schematic `acbc` as a unity-gain buffer on {} pF by Tian's method, a voltage and a current injection between OUT and INN. The node model is the linear network of `torab size`, once with every gm, gds and gate capacitance from the gm/Id tables and once with them from the schematic's operating point (bench `op`). The schematic carries no wiring, so the node model is run here with a wiring budget of zero on every net rather than with the committed budget, which the study \"Wiring budget\" sets against a copy of the schematic. Each model figure is followed by its difference from the bench.\n",
        targets.supply.cload_pf
    );
    let _ = writeln!(text, "| corner | DC gain (dB) | UGF (MHz) | PM (deg) | GM (dB) | Iq (uA) | model from op: UGF, PM | model from tables: UGF, PM |");
    let _ = writeln!(text, "|---|---|---|---|---|---|---|---|");
    for (point, figures) in &ops {
        let bench = one(probe, point)?;
        let condition = targets.condition(&point.corner, point.temp, point.vdd)?;
        let model = |op: OperatingPoint| model_beside_bench(&op, &wiring, bench.ugf_mhz, bench.pm_deg);
        let from_op = model(OperatingPoint::from_run(record, figures, &condition).map_err(|e| format!("{}: {e}", point.label()))?)?;
        let from_tables = model(OperatingPoint::of(record, tables, &condition)?)?;
        let _ = writeln!(
            text,
            "| {} | {:.1} | {:.3} | {:.1} | {:.1} | {:.1} | {from_op} | {from_tables} |",
            point.corner, bench.dc_gain_db, bench.ugf_mhz, bench.pm_deg, bench.gain_margin_db, bench.iq_ua
        );
    }
    let nominal = &points[0];
    let line = compare_second_method(one(probe, nominal)?, one(broken, nominal)?)?;
    let _ = writeln!(text, "\nThe gain margin is read where the phase first falls through -180 degrees above the unity-gain frequency. {line}");
    Ok(text)
}
