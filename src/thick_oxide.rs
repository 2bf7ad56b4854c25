// Thick-oxide rules of native devices

use crate::geometry::{Library, Rect};
use crate::pdk::{rule, Layer};

/// Smallest distance between two rectangles, corner to corner where they lie diagonally.
fn distance(a: &Rect, b: &Rect) -> f64 {
    let gx = (b.x0 - a.x1).max(a.x0 - b.x1).max(0) as f64;
    let gy = (b.y0 - a.y1).max(a.y0 - b.y1).max(0) as f64;
    gx.hypot(gy)
}

fn um(nm: i64) -> String {
    format!("{:.3}", nm as f64 / 1000.0)
}

fn place(r: &Rect) -> String {
    format!("({}, {})-({}, {}) um", um(r.x0), um(r.y0), um(r.x1), um(r.y1))
}

/// The kit's thick-oxide rules for a native device that the sign-off DRC deck does not run,
/// on the flattened shapes of a cell: every violation, none for a cell without thick oxide.
pub fn violations(shapes: &[(Layer, Rect)]) -> Vec<String> {
    let of = |layer: Layer| -> Vec<Rect> { shapes.iter().filter(|(l, _)| *l == layer).map(|(_, r)| *r).collect() };
    let (hvi, lvtn, lvid) = (of(Layer::Hvi), of(Layer::Lvtn), of(Layer::Lvid));
    let (psdm, nwell, poly) = (of(Layer::Psdm), of(Layer::Nwell), of(Layer::Poly));
    let thick = |r: &Rect| hvi.iter().any(|h| h.overlaps(r));
    let covered = |r: &Rect, by: &[Rect]| by.iter().any(|c| c.contains(r));
    let mut found = Vec::new();

    // Diffusion and tap: inside the thick oxide with its enclosure, or clear of it
    let diffusion: Vec<Rect> = of(Layer::Diff).into_iter().chain(of(Layer::Tap)).collect();
    for d in &diffusion {
        if thick(d) {
            if !covered(&d.grow(rule::HVDIFFTAP_22), &hvi) {
                found.push(format!("hvdifftap.22: diffusion {} is not enclosed by hvi by {} um", place(d), um(rule::HVDIFFTAP_22)));
            }
        } else if let Some(h) = hvi.iter().find(|h| distance(d, h) < rule::HVDIFFTAP_23 as f64) {
            found.push(format!(
                "hvdifftap.23: thin-oxide diffusion or tap {} lies {:.3} um from hvi {}, under {} um",
                place(d),
                distance(d, h) / 1000.0,
                place(h),
                um(rule::HVDIFFTAP_23)
            ));
        }
    }

    // Poly over thick oxide lies wholly inside it
    for p in poly.iter().filter(|p| thick(p)) {
        if !covered(p, &hvi) {
            found.push(format!("hvpoly.14: poly {} crosses the edge of hvi", place(p)));
        }
    }

    // Thick gates: their length, threshold adjust, native marker, and no p implant or n-well
    for p in &poly {
        for d in of(Layer::Diff).iter() {
            let Some(gate) = p.intersection(d) else { continue };
            if !thick(&gate) {
                continue;
            }
            if gate.width() < rule::HVPOLY_13 {
                found.push(format!("hvpoly.13: thick gate {} is {} um long, under {} um", place(&gate), um(gate.width()), um(rule::HVPOLY_13)));
            }
            if !covered(&gate.grow(rule::LVTN_4B), &lvtn) {
                found.push(format!("lvtn.4b: thick gate {} is not enclosed by lvtn by {} um", place(&gate), um(rule::LVTN_4B)));
            }
            if !covered(&gate, &lvid) {
                found.push(format!("native marker: thick gate {} has no lvid (81/60) over it", place(&gate)));
            }
            if psdm.iter().chain(nwell.iter()).any(|r| r.overlaps(&gate)) {
                found.push(format!("native device: thick gate {} lies under psdm or nwell", place(&gate)));
            }
        }
    }
    found
}

/// Checks a cell of a library; a cell that is not there cannot be checked and fails.
pub fn check(lib: &Library, top: &str) -> Result<(), String> {
    if !lib.cells.contains_key(top) {
        return Err(format!("thick-oxide check: no cell {top} to check"));
    }
    let found = violations(&lib.flatten(top));
    if found.is_empty() {
        Ok(())
    } else {
        Err(format!("{top}: {}", found.join("; ")))
    }
}
