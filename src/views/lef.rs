// LEF abstracts

use lef21::{
    LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection, LefPinUse,
    LefPoint, LefPort, LefShape,
};
use rust_decimal::Decimal;

use crate::geometry::{Library, Rect};
use crate::pdk::Layer;

fn dec(nm: i64) -> Decimal {
    Decimal::new(nm, 3)
}

fn shape(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(dec(r.x0), dec(r.y0)), LefPoint::new(dec(r.x1), dec(r.y1))))
}

fn layer_geometries(layer: Layer, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: layer.lef_name().expect("routing layer").to_string(),
        geometries: rects.iter().map(shape).collect(),
        ..Default::default()
    }
}

/// The abstract of a top cell whose bounding box starts at the origin: its pins, and one
/// obstruction box on each routing layer over the metal that no pin covers.
pub fn abstract_of(lib: &Library, top: &str) -> LefLibrary {
    let cell = lib.cell(top);
    let bbox = lib.bbox(top);
    assert!(bbox.x0 == 0 && bbox.y0 == 0, "{top} must start at the origin");
    let shapes = lib.flatten(top);

    let mut mac = LefMacro::new(top);
    mac.class = Some(LefMacroClass::Block { tp: None });
    mac.origin = Some(LefPoint::new(dec(0), dec(0)));
    mac.size = Some((dec(bbox.x1), dec(bbox.y1)));

    // Pins, one per net
    let mut nets: Vec<&str> = cell.pins.iter().map(|p| p.net.as_str()).collect();
    nets.sort();
    nets.dedup();
    for net in nets {
        let mut layers = Vec::new();
        for layer in Layer::ROUTING {
            let rects: Vec<Rect> =
                cell.pins.iter().filter(|p| p.net == net && p.layer == layer).map(|p| p.rect).collect();
            if !rects.is_empty() {
                layers.push(layer_geometries(layer, &rects));
            }
        }
        let use_ = match net {
            "VSS" => LefPinUse::Ground,
            "VDD" => LefPinUse::Power,
            _ => LefPinUse::Signal,
        };
        mac.pins.push(LefPin {
            name: net.to_string(),
            direction: Some(LefPinDirection::Inout),
            use_: Some(use_),
            ports: vec![LefPort { class: None, layers }],
            ..Default::default()
        });
    }

    // Obstructions over the rest of the metal
    for layer in Layer::ROUTING {
        let mut covered: Option<Rect> = None;
        for (shape_layer, rect) in &shapes {
            if *shape_layer != layer {
                continue;
            }
            let in_pin = cell.pins.iter().any(|p| p.layer == layer && p.rect.contains(rect));
            if !in_pin {
                covered = Some(covered.map_or(*rect, |c| c.union(rect)));
            }
        }
        if let Some(rect) = covered {
            mac.obs.push(layer_geometries(layer, &[rect]));
        }
    }

    let mut lef = LefLibrary::new();
    lef.version = Some(Decimal::new(58, 1));
    lef.bus_bit_chars = Some(('[', ']'));
    lef.divider_char = Some('/');
    lef.macros.push(mac);
    lef
}

pub fn to_text(lib: &Library, top: &str) -> String {
    abstract_of(lib, top).to_string().expect("LEF to text")
}
