// GDS writer

use gds21::{
    GdsArrayRef, GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPath, GdsPoint, GdsStrans, GdsStruct,
    GdsStructRef, GdsTextElem, GdsUnits,
};

use crate::geometry::{Instance, Library, Rect};

fn point(x: i64, y: i64) -> GdsPoint {
    GdsPoint::new(x as i32, y as i32)
}

fn boundary(layer: (i16, i16), r: &Rect) -> GdsElement {
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy: vec![point(r.x0, r.y0), point(r.x1, r.y0), point(r.x1, r.y1), point(r.x0, r.y1), point(r.x0, r.y0)],
        ..Default::default()
    })
}

/// A drawn rectangle: as a path, which takes 48 bytes against 64 for a boundary, when its
/// centre line falls on the database grid, and as a boundary otherwise.
fn shape(layer: (i16, i16), r: &Rect) -> GdsElement {
    if r.width().min(r.height()) % 2 == 0 {
        path(layer, r)
    } else {
        boundary(layer, r)
    }
}

/// A flush-ended path along the long side of a rectangle, which covers exactly the rectangle.
/// Its path type is left at the default, 0, which is flush.
fn path(layer: (i16, i16), r: &Rect) -> GdsElement {
    let (cx, cy) = r.centre();
    let (xy, width) = if r.width() >= r.height() {
        (vec![point(r.x0, cy), point(r.x1, cy)], r.height())
    } else {
        (vec![point(cx, r.y0), point(cx, r.y1)], r.width())
    };
    GdsElement::GdsPath(GdsPath {
        layer: layer.0,
        datatype: layer.1,
        xy,
        width: Some(width as i32),
        ..Default::default()
    })
}

fn text(string: &str, layer: (i16, i16), x: i64, y: i64) -> GdsElement {
    GdsElement::GdsTextElem(GdsTextElem {
        string: string.to_string(),
        layer: layer.0,
        texttype: layer.1,
        xy: point(x, y),
        ..Default::default()
    })
}

/// GDS reflects about the x axis before it turns, so a reflection of x alone is a reflection
/// of y turned by 180 degrees, and both reflections are a turn alone.
fn strans(instance: &Instance) -> Option<GdsStrans> {
    let at = &instance.at;
    let turned = at.mirror_x.then_some(180.0);
    (at.mirror_x || at.mirror_y)
        .then(|| GdsStrans { reflected: at.mirror_x != at.mirror_y, angle: turned, ..Default::default() })
}

fn reference(instance: &Instance) -> GdsElement {
    let (x, y) = (instance.at.dx, instance.at.dy);
    if instance.is_array() {
        GdsElement::GdsArrayRef(GdsArrayRef {
            name: instance.cell.clone(),
            xy: [
                point(x, y),
                point(x + instance.cols * instance.pitch_x, y),
                point(x, y + instance.rows * instance.pitch_y),
            ],
            cols: instance.cols as i16,
            rows: instance.rows as i16,
            strans: strans(instance),
            ..Default::default()
        })
    } else {
        GdsElement::GdsStructRef(GdsStructRef {
            name: instance.cell.clone(),
            xy: point(x, y),
            strans: strans(instance),
            ..Default::default()
        })
    }
}

/// A fixed date, so that a rebuild gives the same bytes.
fn dates() -> GdsDateTimes {
    let epoch = chrono::NaiveDate::from_ymd_opt(2000, 1, 1).unwrap().and_hms_opt(0, 0, 0).unwrap();
    GdsDateTimes { modified: epoch, accessed: epoch }
}

/// The whole hierarchy under one top cell, in a GDS library of 1 nm database units.
pub fn library(lib: &Library, top: &str) -> GdsLibrary {
    library_of(lib, top, &[top])
}

/// The hierarchies of several top cells in one GDS library, every shared cell written once.
pub fn library_of(lib: &Library, name: &str, tops: &[&str]) -> GdsLibrary {
    let mut gds = GdsLibrary::new(name);
    gds.units = GdsUnits::new(1e-3, 1e-9);
    gds.dates = dates();
    let mut wanted = std::collections::BTreeSet::new();
    for top in tops {
        wanted.extend(lib.hierarchy(top).into_iter().map(|cell| cell.name.clone()));
    }
    for cell in lib.order.iter().filter(|name| wanted.contains(*name)).map(|name| lib.cell(name)) {
        let mut gds_struct = GdsStruct::new(&cell.name);
        gds_struct.dates = dates();
        for (layer, rect) in &cell.shapes {
            gds_struct.elems.push(shape(layer.gds(), rect));
        }
        for (layer, rect) in &cell.wires {
            gds_struct.elems.push(path(layer.gds(), rect));
        }
        for instance in &cell.instances {
            gds_struct.elems.push(reference(instance));
        }
        for pin in &cell.pins {
            gds_struct.elems.push(shape(pin.layer.gds_pin().expect("routing layer"), &pin.rect));
            let (cx, cy) = pin.rect.centre();
            gds_struct.elems.push(text(&pin.net, pin.layer.gds_label().expect("routing layer"), cx, cy));
        }
        for probe in &cell.probes {
            gds_struct.elems.push(text(&probe.net, probe.layer.gds_label().expect("routing layer"), probe.x, probe.y));
        }
        gds.structs.push(gds_struct);
    }
    gds
}

pub fn to_bytes(lib: &Library, top: &str) -> Vec<u8> {
    let mut bytes = Vec::new();
    library(lib, top).write(&mut bytes).expect("GDS to memory");
    bytes
}
