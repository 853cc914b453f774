//! The template check of a lab: the submitted cell's box, rails, markers and pin names.

use lucil_cells::Template;
use lucil_geom::region::Grid;
use lucil_geom::{Cell, Layer, Rect};

fn covered(r: &Rect, shapes: &[Rect]) -> bool {
    let mut items = vec![(0usize, *r)];
    items.extend(shapes.iter().map(|s| (1usize, *s)));
    Grid::new(&items).area_where(|m| m & 1 != 0 && m & 2 == 0) == 0
}

/// Misses of a submitted cell against the row template and the lab's pins.
/// `sites` is the lab cell's width in sites; `pins` lists (name, pin layer).
pub fn check(c: &Cell, t: &Template, sites: i64, pins: &[(&str, Layer)]) -> Vec<String> {
    let mut m = Vec::new();
    let (w, h) = (sites * t.site_w, t.row_h);
    let bx = Rect::new(0, 0, w, h);
    match c.rects(Layer::PrBoundary).as_slice() {
        [b] if *b == bx => {}
        [] => m.push("no prBoundary (235/4)".into()),
        other => m.push(format!("prBoundary {:?} is not the cell box {:?} nm", other, bx)),
    }
    match c.rects(Layer::AreaidSc).as_slice() {
        [b] if *b == bx => {}
        [] => m.push("no areaid.sc (81/4)".into()),
        other => m.push(format!("areaid.sc {:?} is not exactly the cell box {:?} nm", other, bx)),
    }
    let half = t.rail_w / 2;
    let met1 = c.rects(Layer::Met1);
    for (name, y) in [("VGND", 0), ("VPWR", h)] {
        let rail = Rect::new(0, y - half, w, y + half);
        if !covered(&rail, &met1) {
            m.push(format!("{name} rail: met1 does not cover {:?} nm (0.40 um centred on the edge, full width)", rail));
        }
    }
    for (name, layer) in pins {
        let texts: Vec<_> = c.labels.iter().filter(|l| l.text == *name).collect();
        if texts.is_empty() {
            m.push(format!("pin {name}: no text"));
        } else {
            // The text may sit on the pin purpose or the label purpose of the pin's layer:
            // Lucil writes it on the pin purpose, Magic's GDS output on the label purpose.
            let ok: Vec<Layer> = [layer.drawing().pin(), layer.drawing().label()].into_iter().flatten().collect();
            if !texts.iter().any(|l| ok.contains(&l.layer)) {
                let names: Vec<&str> = ok.iter().map(|l| l.name()).collect();
                m.push(format!("pin {name}: text not on {}", names.join(" or ")));
            }
        }
    }
    m
}
