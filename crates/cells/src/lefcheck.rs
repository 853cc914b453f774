//! LEF against layout: every pin rectangle of a LEF macro must lie on the layout's drawn shape
//! of the same layer and on its pin purpose, and the LEF's size must be the cell's box.

use anyhow::{anyhow, bail, Context, Result};
use lucil_geom::{gds, lef, region::Grid, Layer, Rect};
use std::path::Path;

fn dec_nm(d: &rust_decimal::Decimal) -> Result<i64> {
    use rust_decimal::prelude::ToPrimitive;
    let v = (*d * rust_decimal::Decimal::from(1000)).round();
    v.to_i64().ok_or_else(|| anyhow!("LEF value {d} out of range"))
}

/// A miss found by [`check`]: macro, pin, what is wrong.
pub type Miss = String;

/// Compare every macro of the LEF with the same-named top cell of `gds_dir/NAME.gds`.
pub fn check(lef_path: &Path, gds_dir: &Path) -> Result<Vec<Miss>> {
    let lib = lef::read(lef_path)?;
    if lib.macros.is_empty() {
        bail!("{} holds no MACRO", lef_path.display());
    }
    let mut misses = Vec::new();
    for m in &lib.macros {
        let gp = gds_dir.join(format!("{}.gds", m.name));
        let (_, cell) = gds::read_cell(&gp, &m.name).with_context(|| format!("layout of macro {}", m.name))?;
        let bnd = cell.rects(Layer::PrBoundary);
        let b = bnd.first().ok_or_else(|| anyhow!("{}: no prBoundary", m.name))?;
        let (sw, sh) = m.size.as_ref().ok_or_else(|| anyhow!("macro {} has no SIZE", m.name))?;
        if (dec_nm(sw)?, dec_nm(sh)?) != (b.w(), b.h()) {
            misses.push(format!("{}: SIZE {} x {} nm is not the cell box {} x {} nm", m.name, dec_nm(sw)?, dec_nm(sh)?, b.w(), b.h()));
        }
        for p in &m.pins {
            for port in &p.ports {
                for lg in &port.layers {
                    let (draw, pin) = match lg.layer_name.as_str() {
                        "li1" => (Layer::Li1, Layer::Li1Pin),
                        "met1" => (Layer::Met1, Layer::Met1Pin),
                        "met2" => (Layer::Met2, Layer::Met2Pin),
                        "nwell" => (Layer::Nwell, Layer::NwellPin),
                        "pwell" => (Layer::PwellPin, Layer::PwellPin),
                        other => {
                            misses.push(format!("{}/{}: pin on layer {other} that Lucil does not draw pins on", m.name, p.name));
                            continue;
                        }
                    };
                    for g in &lg.geometries {
                        let r = match g {
                            lef21::LefGeometry::Shape(lef21::LefShape::Rect(a, b)) => {
                                Rect::new(dec_nm(&a.x)?, dec_nm(&a.y)?, dec_nm(&b.x)?, dec_nm(&b.y)?)
                            }
                            _ => {
                                misses.push(format!("{}/{}: pin geometry other than RECT", m.name, p.name));
                                continue;
                            }
                        };
                        for l in [draw, pin] {
                            if !covered(&r, &cell.rects(l)) {
                                misses.push(format!("{}/{}: LEF rect {:?} nm is not on the layout's {}", m.name, p.name, r, l.name()));
                            }
                        }
                    }
                }
            }
        }
        // Every pin text of the layout names a LEF pin.
        for lb in &cell.labels {
            if matches!(lb.layer, Layer::Li1Pin | Layer::Met1Pin | Layer::NwellPin | Layer::PwellPin) && !m.pins.iter().any(|p| p.name == lb.text) {
                misses.push(format!("{}: layout pin {} has no LEF pin", m.name, lb.text));
            }
        }
    }
    Ok(misses)
}

/// Whether `r` is wholly covered by the union of `shapes`.
fn covered(r: &Rect, shapes: &[Rect]) -> bool {
    let mut items = vec![(0usize, *r)];
    items.extend(shapes.iter().map(|s| (1usize, *s)));
    let g = Grid::new(&items);
    g.area_where(|m| m & 1 != 0 && m & 2 == 0) == 0
}

/// `lucil lefcheck LEF GDS_DIR`
pub fn cli(args: &[String]) -> Result<i32> {
    let (Some(l), Some(d)) = (args.get(1), args.get(2)) else { bail!("usage: lucil lefcheck LEF GDS_DIR") };
    let misses = check(Path::new(l), Path::new(d))?;
    for m in &misses {
        println!("miss: {m}");
    }
    println!("lefcheck: {} miss(es) in {l}", misses.len());
    Ok(if misses.is_empty() { 0 } else { 1 })
}
