// GDS writer

use gds21::{
    GdsArrayRef, GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef,
    GdsTextElem, GdsUnits,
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

fn strans(instance: &Instance) -> Option<GdsStrans> {
    instance.at.mirror_y.then(|| GdsStrans { reflected: true, ..Default::default() })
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
    let mut gds = GdsLibrary::new(top);
    gds.units = GdsUnits::new(1e-3, 1e-9);
    gds.dates = dates();
    for cell in lib.hierarchy(top) {
        let mut gds_struct = GdsStruct::new(&cell.name);
        gds_struct.dates = dates();
        for (layer, rect) in &cell.shapes {
            gds_struct.elems.push(boundary(layer.gds(), rect));
        }
        for instance in &cell.instances {
            gds_struct.elems.push(reference(instance));
        }
        for pin in &cell.pins {
            gds_struct.elems.push(boundary(pin.layer.gds_pin().expect("routing layer"), &pin.rect));
            let label = pin.layer.gds_label().expect("routing layer");
            let (cx, cy) = pin.rect.centre();
            gds_struct.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: pin.net.clone(),
                layer: label.0,
                texttype: label.1,
                xy: point(cx, cy),
                ..Default::default()
            }));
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
