// Operating points of two schematics, figure by figure

use std::fmt::Write as _;

use crate::analysis::design::CORNERS;
use crate::analysis::optable::{at_points, Figures, Point};

/// A figure that differs between the two runs of one point by more than the bound.
#[derive(Clone, Debug, PartialEq)]
pub struct Moved {
    pub point: String,
    pub name: String,
    pub before: f64,
    pub after: f64,
    /// Difference over the size of the figure before, in percent
    pub percent: f64,
}

/// What a comparison found: the figures compared and those that moved, the largest move first.
#[derive(Clone, Debug, PartialEq)]
pub struct Comparison {
    pub compared: usize,
    pub moved: Vec<Moved>,
    /// Largest move at each point, in percent, the points in the order tt, ss, ff, then by
    /// temperature and supply
    pub largest: Vec<(String, f64, String)>,
}

/// Compares every figure of every point of two sets of runs. Both sets must hold the same
/// points and each point the same figures; a figure that is zero before is compared only
/// when it is not zero after, and then counts as a move of 100 percent.
pub fn compare(before: &[(Point, Figures)], after: &[(Point, Figures)], percent: f64) -> Result<Comparison, String> {
    if before.is_empty() {
        return Err("no run to compare".to_string());
    }
    if before.len() != after.len() {
        return Err(format!("{} points before and {} after", before.len(), after.len()));
    }
    let mut points: Vec<Point> = before.iter().map(|(p, _)| p.clone()).collect();
    let rank = |p: &Point| (CORNERS.iter().position(|c| *c == p.corner).unwrap_or(CORNERS.len()), p.temp, (p.vdd * 1000.0).round() as i64);
    points.sort_by_key(rank);
    let old_runs = at_points(before, &points).map_err(|e| format!("before the change, {e}"))?;
    let new_runs = at_points(after, &points).map_err(|e| format!("after the change, {e}"))?;

    let mut compared = 0;
    let mut moved = Vec::new();
    let mut largest = Vec::new();
    for ((point, old), (_, new)) in old_runs.iter().zip(&new_runs) {
        let label = point.label();
        if old.keys().ne(new.keys()) {
            let only: Vec<&String> = old.keys().filter(|k| !new.contains_key(*k)).chain(new.keys().filter(|k| !old.contains_key(*k))).collect();
            return Err(format!("{label}: the runs print different figures ({})", only.iter().map(|s| s.as_str()).collect::<Vec<_>>().join(", ")));
        }
        let mut worst = (0.0_f64, String::new());
        for (name, &x) in old {
            let y = new[name];
            let change = if x == 0.0 {
                if y == 0.0 {
                    0.0
                } else {
                    100.0
                }
            } else {
                (y - x) / x.abs() * 100.0
            };
            compared += 1;
            if change.abs() > worst.0 {
                worst = (change.abs(), name.clone());
            }
            if change.abs() > percent {
                moved.push(Moved { point: label.clone(), name: name.clone(), before: x, after: y, percent: change });
            }
        }
        largest.push((label, worst.0, worst.1));
    }
    moved.sort_by(|a, b| b.percent.abs().total_cmp(&a.percent.abs()).then(a.point.cmp(&b.point)).then(a.name.cmp(&b.name)));
    Ok(Comparison { compared, moved, largest })
}

/// The comparison as a note: the largest move at each point, then every figure that moved.
pub fn report(comparison: &Comparison, percent: f64) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "{} figures compared, {} moved by more than {percent} percent.\n", comparison.compared, comparison.moved.len());
    let _ = writeln!(text, "| point | largest move (%) | figure |\n|---|---|---|");
    for (point, change, name) in &comparison.largest {
        let _ = writeln!(text, "| {point} | {change:.3} | {name} |");
    }
    if !comparison.moved.is_empty() {
        let _ = writeln!(text, "\n| point | figure | before | after | move (%) |\n|---|---|---|---|---|");
        for m in &comparison.moved {
            let _ = writeln!(text, "| {} | {} | {:.5} | {:.5} | {:+.2} |", m.point, m.name, m.before, m.after, m.percent);
        }
    }
    text
}
