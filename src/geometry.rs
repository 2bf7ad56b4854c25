// Rectangles, cells and instances

use std::collections::BTreeMap;

use crate::pdk::{Layer, GRID};

/// An axis-parallel rectangle in nanometres.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    /// A rectangle of the given size centred on a point.
    pub fn centred(cx: i64, cy: i64, w: i64, h: i64) -> Rect {
        Rect::new(cx - w / 2, cy - h / 2, cx - w / 2 + w, cy - h / 2 + h)
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i64 {
        self.width() * self.height()
    }

    pub fn perimeter(&self) -> i64 {
        2 * (self.width() + self.height())
    }

    pub fn centre(&self) -> (i64, i64) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn grow(&self, d: i64) -> Rect {
        Rect::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }

    /// Whether another rectangle lies wholly inside this one, edges included.
    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && other.x1 <= self.x1 && other.y1 <= self.y1
    }

    /// The area two rectangles share, if they share any.
    pub fn intersection(&self, other: &Rect) -> Option<Rect> {
        let r = Rect { x0: self.x0.max(other.x0), y0: self.y0.max(other.y0), x1: self.x1.min(other.x1), y1: self.y1.min(other.y1) };
        (r.x0 < r.x1 && r.y0 < r.y1).then_some(r)
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    pub fn on_grid(&self) -> bool {
        [self.x0, self.y0, self.x1, self.y1].iter().all(|v| v % GRID == 0)
    }
}

/// Placement of an instance: an optional reflection of y (about the x axis) and of x (about
/// the y axis), then a shift. Both reflections together turn the instance by 180 degrees.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Default)]
pub struct Transform {
    pub dx: i64,
    pub dy: i64,
    pub mirror_y: bool,
    pub mirror_x: bool,
}

impl Transform {
    pub fn shift(dx: i64, dy: i64) -> Transform {
        Transform { dx, dy, mirror_y: false, mirror_x: false }
    }

    pub fn mirrored(dx: i64, dy: i64) -> Transform {
        Transform { dx, dy, mirror_y: true, mirror_x: false }
    }

    /// Reflects x, so that the left edge of the instance becomes its right edge.
    pub fn flipped(dx: i64, dy: i64) -> Transform {
        Transform { dx, dy, mirror_y: false, mirror_x: true }
    }

    pub fn apply(&self, r: &Rect) -> Rect {
        let (x0, x1) = if self.mirror_x { (-r.x1, -r.x0) } else { (r.x0, r.x1) };
        let (y0, y1) = if self.mirror_y { (-r.y1, -r.y0) } else { (r.y0, r.y1) };
        Rect::new(x0 + self.dx, y0 + self.dy, x1 + self.dx, y1 + self.dy)
    }

    pub fn then(&self, outer: &Transform) -> Transform {
        let dx = if outer.mirror_x { -self.dx } else { self.dx };
        let dy = if outer.mirror_y { -self.dy } else { self.dy };
        Transform {
            dx: dx + outer.dx,
            dy: dy + outer.dy,
            mirror_y: self.mirror_y != outer.mirror_y,
            mirror_x: self.mirror_x != outer.mirror_x,
        }
    }
}

/// A placed cell, single or as a regular array.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Instance {
    pub cell: String,
    pub at: Transform,
    pub cols: i64,
    pub rows: i64,
    pub pitch_x: i64,
    pub pitch_y: i64,
}

impl Instance {
    pub fn single(cell: &str, at: Transform) -> Instance {
        Instance { cell: cell.to_string(), at, cols: 1, rows: 1, pitch_x: 0, pitch_y: 0 }
    }

    pub fn array(cell: &str, at: Transform, cols: i64, rows: i64, pitch_x: i64, pitch_y: i64) -> Instance {
        Instance { cell: cell.to_string(), at, cols, rows, pitch_x, pitch_y }
    }

    pub fn is_array(&self) -> bool {
        self.cols > 1 || self.rows > 1
    }

    /// Every element's placement, arrays expanded; the lattice itself is never reflected.
    pub fn placements(&self) -> Vec<Transform> {
        let mut out = Vec::new();
        for row in 0..self.rows {
            for col in 0..self.cols {
                out.push(Transform {
                    dx: self.at.dx + col * self.pitch_x,
                    dy: self.at.dy + row * self.pitch_y,
                    ..self.at
                });
            }
        }
        out
    }
}

/// A labelled port shape on a routing layer.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pin {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// A text label on a routing layer without a pin shape, naming an inner net for probing.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Probe {
    pub net: String,
    pub layer: Layer,
    pub x: i64,
    pub y: i64,
}

#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<(Layer, Rect)>,
    /// Straight wires, written to GDS as paths along the long side of each rectangle
    pub wires: Vec<(Layer, Rect)>,
    pub instances: Vec<Instance>,
    pub pins: Vec<Pin>,
    pub probes: Vec<Probe>,
}

impl Cell {
    pub fn new(name: &str) -> Cell {
        Cell { name: name.to_string(), ..Cell::default() }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        assert!(rect.on_grid(), "{}: {layer:?} {rect:?} is off the grid", self.name);
        assert!(rect.width() > 0 && rect.height() > 0, "{}: empty {layer:?} {rect:?}", self.name);
        self.shapes.push((layer, rect));
    }

    /// Adds a straight wire; its narrow side must be an even number of grid steps.
    pub fn wire(&mut self, layer: Layer, rect: Rect) {
        assert!(rect.on_grid(), "{}: {layer:?} wire {rect:?} is off the grid", self.name);
        assert!(rect.width() > 0 && rect.height() > 0, "{}: empty {layer:?} wire {rect:?}", self.name);
        assert!(rect.width().min(rect.height()) % (2 * GRID) == 0, "{}: {layer:?} wire {rect:?} has an odd width", self.name);
        self.wires.push((layer, rect));
    }

    pub fn place(&mut self, instance: Instance) {
        assert!(instance.at.dx % GRID == 0 && instance.at.dy % GRID == 0);
        self.instances.push(instance);
    }

    /// Adds a pin; the metal beneath it must be drawn as a shape as well.
    pub fn pin(&mut self, net: &str, layer: Layer, rect: Rect) {
        assert!(layer.gds_pin().is_some(), "a pin must lie on a routing layer");
        assert!(rect.on_grid());
        self.pins.push(Pin { net: net.to_string(), layer, rect });
    }

    /// Adds a text label with no pin shape; the metal under it must be drawn as well.
    pub fn probe(&mut self, net: &str, layer: Layer, x: i64, y: i64) {
        assert!(layer.gds_label().is_some(), "a probe label must lie on a routing layer");
        self.probes.push(Probe { net: net.to_string(), layer, x, y });
    }

    /// Every shape and wire of this cell alone.
    pub fn drawn(&self) -> impl Iterator<Item = &(Layer, Rect)> {
        self.shapes.iter().chain(self.wires.iter())
    }
}

/// Cells of one hierarchy, kept in the order they were added (children first).
#[derive(Clone, Debug, Default)]
pub struct Library {
    pub cells: BTreeMap<String, Cell>,
    pub order: Vec<String>,
}

impl Library {
    pub fn new() -> Library {
        Library::default()
    }

    /// Adds a cell, or checks that a cell of that name is the same one.
    pub fn add(&mut self, cell: Cell) -> String {
        let name = cell.name.clone();
        if let Some(existing) = self.cells.get(&name) {
            assert!(existing == &cell, "two different cells named {name}");
            return name;
        }
        for instance in &cell.instances {
            assert!(self.cells.contains_key(&instance.cell), "{name} places {} before it exists", instance.cell);
        }
        self.order.push(name.clone());
        self.cells.insert(name.clone(), cell);
        name
    }

    pub fn merge(&mut self, other: Library) {
        let mut other = other;
        for name in other.order.clone() {
            let cell = other.cells.remove(&name).expect("ordered cell");
            self.add(cell);
        }
    }

    pub fn cell(&self, name: &str) -> &Cell {
        &self.cells[name]
    }

    /// The cells that a top cell uses, children first, the top last.
    pub fn hierarchy(&self, top: &str) -> Vec<&Cell> {
        let mut wanted = std::collections::BTreeSet::new();
        let mut stack = vec![top.to_string()];
        while let Some(name) = stack.pop() {
            if wanted.insert(name.clone()) {
                for instance in &self.cells[&name].instances {
                    stack.push(instance.cell.clone());
                }
            }
        }
        self.order.iter().filter(|name| wanted.contains(*name)).map(|name| &self.cells[name]).collect()
    }

    /// Every shape of a cell, flattened into its own coordinates.
    pub fn flatten(&self, top: &str) -> Vec<(Layer, Rect)> {
        let mut out = Vec::new();
        self.flatten_into(top, &Transform::default(), &mut out);
        out
    }

    fn flatten_into(&self, name: &str, at: &Transform, out: &mut Vec<(Layer, Rect)>) {
        let cell = &self.cells[name];
        for (layer, rect) in cell.drawn() {
            out.push((*layer, at.apply(rect)));
        }
        for instance in &cell.instances {
            for placement in instance.placements() {
                self.flatten_into(&instance.cell, &placement.then(at), out);
            }
        }
    }

    pub fn bbox(&self, top: &str) -> Rect {
        let shapes = self.flatten(top);
        let mut iter = shapes.iter().map(|(_, r)| *r);
        let first = iter.next().expect("an empty cell has no bounding box");
        iter.fold(first, |acc, r| acc.union(&r))
    }
}
