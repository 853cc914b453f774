//! lucil-geom: rectangles and polygons on SKY130 layers, the text rule table, and the GDS
//! (through gds21), Magic `.mag` (written here) and LEF (through lef21) writers; the LEF reader
//! (through lef21) and the SPICE reader (`spice`) that every crate uses.
//! Coordinates are integers in nm; every coordinate written lies on the 5 nm grid.

pub mod gds;
pub mod layers;
pub mod lef;
pub mod mag;
pub mod region;
pub mod rules;
pub mod spec;
pub mod spice;

pub use layers::Layer;
pub use rules::RuleTable;

use anyhow::{bail, Result};

/// An axis-aligned rectangle in nm, x0 < x1, y0 < y1.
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
    pub fn w(&self) -> i64 {
        self.x1 - self.x0
    }
    pub fn h(&self) -> i64 {
        self.y1 - self.y0
    }
    pub fn area(&self) -> i64 {
        self.w() * self.h()
    }
    /// Grown by d on every side (shrunk for d < 0).
    pub fn grow(&self, d: i64) -> Rect {
        Rect::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)
    }
    pub fn grow_xy(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }
    pub fn translate(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }
    pub fn contains(&self, o: &Rect) -> bool {
        self.x0 <= o.x0 && self.y0 <= o.y0 && self.x1 >= o.x1 && self.y1 >= o.y1
    }
    pub fn overlaps(&self, o: &Rect) -> bool {
        self.x0 < o.x1 && o.x0 < self.x1 && self.y0 < o.y1 && o.y0 < self.y1
    }
    pub fn on_grid(&self) -> bool {
        [self.x0, self.y0, self.x1, self.y1].iter().all(|v| v % rules::GRID_NM == 0)
    }
    pub fn transform(&self, t: &Transform) -> Rect {
        let (ax, ay) = t.apply(self.x0, self.y0);
        let (bx, by) = t.apply(self.x1, self.y1);
        Rect::new(ax, ay, bx, by)
    }
}

/// A simple polygon (no holes) in nm, points in order, not closed.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Polygon {
    pub pts: Vec<(i64, i64)>,
}

impl Polygon {
    /// Whether the point lies inside (even-odd rule; points on edges are not asked for here).
    fn contains2(&self, x2: i64, y2: i64) -> bool {
        // Coordinates doubled so that tile centres are integers.
        let n = self.pts.len();
        let mut inside = false;
        for i in 0..n {
            let (ax, ay) = (self.pts[i].0 * 2, self.pts[i].1 * 2);
            let (bx, by) = (self.pts[(i + 1) % n].0 * 2, self.pts[(i + 1) % n].1 * 2);
            if (ay > y2) != (by > y2) {
                let xi = ax as f64 + (y2 - ay) as f64 * (bx - ax) as f64 / (by - ay) as f64;
                if (x2 as f64) < xi {
                    inside = !inside;
                }
            }
        }
        inside
    }

    /// The polygon cut into rectangles on the grid of its own vertex coordinates (exact for
    /// Manhattan polygons; a slanted edge is approximated by its tiles' centres).
    pub fn to_rects(&self) -> Vec<Rect> {
        let mut xs: Vec<i64> = self.pts.iter().map(|p| p.0).collect();
        let mut ys: Vec<i64> = self.pts.iter().map(|p| p.1).collect();
        xs.sort_unstable();
        xs.dedup();
        ys.sort_unstable();
        ys.dedup();
        let mut items = Vec::new();
        for j in 0..ys.len().saturating_sub(1) {
            for i in 0..xs.len().saturating_sub(1) {
                if self.contains2(xs[i] + xs[i + 1], ys[j] + ys[j + 1]) {
                    items.push((0usize, Rect::new(xs[i], ys[j], xs[i + 1], ys[j + 1])));
                }
            }
        }
        if items.is_empty() {
            return vec![];
        }
        region::Grid::new(&items).rects_where(|m| m != 0)
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Geom {
    Rect(Rect),
    Polygon(Polygon),
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub geom: Geom,
}

/// A text label on a label or pin purpose.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub x: i64,
    pub y: i64,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PinDir {
    Input,
    Output,
    Inout,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PinUse {
    Signal,
    Power,
    Ground,
}

/// A pin: its shapes on one drawing layer (li1 for signals, met1 for rails, nwell/pwell for bulks).
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pin {
    pub name: String,
    pub dir: PinDir,
    pub use_: PinUse,
    pub layer: Layer,
    pub rects: Vec<Rect>,
}

/// Orientations as DEF names them: N, FS (mirrored about the x axis), FN (about the y axis), S.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub enum Orient {
    #[default]
    N,
    FS,
    FN,
    S,
}

/// Placement of a cell's box [0,w]x[0,h] with its lower-left corner at (x, y) after orientation.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Transform {
    pub orient: Orient,
    pub x: i64,
    pub y: i64,
    pub w: i64,
    pub h: i64,
}

impl Transform {
    pub fn apply(&self, px: i64, py: i64) -> (i64, i64) {
        match self.orient {
            Orient::N => (self.x + px, self.y + py),
            Orient::FS => (self.x + px, self.y + self.h - py),
            Orient::FN => (self.x + self.w - px, self.y + py),
            Orient::S => (self.x + self.w - px, self.y + self.h - py),
        }
    }
}

/// An instance of another cell of the same library.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Instance {
    pub cell: String,
    pub name: String,
    pub orient: Orient,
    /// Lower-left corner of the placed box, nm.
    pub x: i64,
    pub y: i64,
}

/// A cell: shapes, labels, pins, instances, and its abutment box [0,width]x[0,height].
#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Cell {
    pub name: String,
    pub width: i64,
    pub height: i64,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub pins: Vec<Pin>,
    pub instances: Vec<Instance>,
    /// Port order of the cell's interface (Verilog model and schematic).
    pub port_order: Vec<String>,
    /// LEF class (CORE, CORE WELLTAP, CORE SPACER).
    pub lef_class: LefClass,
}

#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub enum LefClass {
    #[default]
    Core,
    CoreWelltap,
    CoreSpacer,
}

impl Cell {
    pub fn new(name: &str, width: i64, height: i64) -> Cell {
        Cell { name: name.to_string(), width, height, ..Default::default() }
    }
    pub fn rect(&mut self, layer: Layer, r: Rect) {
        self.shapes.push(Shape { layer, geom: Geom::Rect(r) });
    }
    pub fn polygon(&mut self, layer: Layer, pts: Vec<(i64, i64)>) {
        self.shapes.push(Shape { layer, geom: Geom::Polygon(Polygon { pts }) });
    }
    pub fn label(&mut self, layer: Layer, text: &str, x: i64, y: i64) {
        self.labels.push(Label { layer, text: text.to_string(), x, y });
    }
    /// Rectangles of one layer; Manhattan polygons are cut into rectangles.
    pub fn rects(&self, layer: Layer) -> Vec<Rect> {
        let mut out = Vec::new();
        for s in self.shapes.iter().filter(|s| s.layer == layer) {
            match &s.geom {
                Geom::Rect(r) => out.push(*r),
                Geom::Polygon(p) => out.extend(p.to_rects()),
            }
        }
        out
    }
    pub fn pin(&self, name: &str) -> Option<&Pin> {
        self.pins.iter().find(|p| p.name == name)
    }
    /// Add a pin: its drawing shapes, its pin-purpose shapes, and its text at the first rect's centre.
    pub fn add_pin(&mut self, name: &str, dir: PinDir, use_: PinUse, layer: Layer, rects: Vec<Rect>) {
        for r in &rects {
            // pwell is no mask layer: a VNB pin is its pin purpose and text only.
            if layer != Layer::Pwell {
                self.rect(layer, *r);
            }
            if let Some(p) = layer.pin() {
                self.rect(p, *r);
            }
        }
        // The pin's text goes on the pin purpose, where Magic reads it as a port.
        if let (Some(l), Some(r)) = (layer.pin(), rects.first()) {
            self.label(l, name, (r.x0 + r.x1) / 2 / 5 * 5, (r.y0 + r.y1) / 2 / 5 * 5);
        }
        self.pins.push(Pin { name: name.to_string(), dir, use_, layer, rects });
    }
    /// Checks that hold for every written cell: all on the 5 nm grid, positive sizes.
    pub fn validate(&self) -> Result<()> {
        if self.width <= 0 || self.height <= 0 {
            bail!("cell {}: size {}x{} nm", self.name, self.width, self.height);
        }
        for s in &self.shapes {
            match &s.geom {
                Geom::Rect(r) => {
                    if !r.on_grid() || r.w() <= 0 || r.h() <= 0 {
                        bail!("cell {}: {} rect {:?} is empty or off the 5 nm grid", self.name, s.layer.name(), r);
                    }
                }
                Geom::Polygon(p) => {
                    if p.pts.len() < 3 || p.pts.iter().any(|(x, y)| x % 5 != 0 || y % 5 != 0) {
                        bail!("cell {}: {} polygon is degenerate or off the 5 nm grid", self.name, s.layer.name());
                    }
                }
            }
        }
        for l in &self.labels {
            if l.x % 5 != 0 || l.y % 5 != 0 {
                bail!("cell {}: label {} off the 5 nm grid", self.name, l.text);
            }
        }
        Ok(())
    }
}

/// A set of cells written together (a cell's instances must name cells of the same library).
#[derive(Clone, Debug, Default)]
pub struct Library {
    pub name: String,
    pub cells: Vec<Cell>,
}

impl Library {
    pub fn cell(&self, name: &str) -> Option<&Cell> {
        self.cells.iter().find(|c| c.name == name)
    }

    /// All shapes of `top` flattened through its instances, on one layer.
    pub fn flat_rects(&self, top: &str, layer: Layer) -> Result<Vec<Rect>> {
        let mut out = Vec::new();
        self.flatten_into(top, None, layer, &mut out, 0)?;
        Ok(out)
    }

    fn flatten_into(&self, name: &str, t: Option<Vec<Transform>>, layer: Layer, out: &mut Vec<Rect>, depth: usize) -> Result<()> {
        if depth > 16 {
            bail!("instance nesting too deep at {name}");
        }
        let Some(c) = self.cell(name) else { bail!("cell {name} is not in library {}", self.name) };
        let chain = t.unwrap_or_default();
        for r in c.rects(layer) {
            let mut rr = r;
            for tr in chain.iter().rev() {
                rr = rr.transform(tr);
            }
            out.push(rr);
        }
        for i in &c.instances {
            let Some(sub) = self.cell(&i.cell) else { bail!("instance {} names missing cell {}", i.name, i.cell) };
            let mut ch = chain.clone();
            ch.push(Transform { orient: i.orient, x: i.x, y: i.y, w: sub.width, h: sub.height });
            self.flatten_into(&i.cell, Some(ch), layer, out, depth + 1)?;
        }
        Ok(())
    }
}

/// nm from um, rounded to the nearest nm.
pub fn nm(um: f64) -> i64 {
    (um * 1000.0).round() as i64
}

/// um from nm.
pub fn um(nm: i64) -> f64 {
    nm as f64 / 1000.0
}
