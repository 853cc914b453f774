//! The input layout as Lucil reads it before any tool sees it: the GDS must parse
//! (`lucil_geom::gds::read_library`), hold the named top cell, and give that cell shapes.

use anyhow::{anyhow, bail, Context, Result};
use lucil_geom::{Layer, Library, Rect};
use std::path::Path;

/// Layers that Magic turns into paint when it reads a GDS file: the bounding box of these in the
/// GDS must lie inside the box Magic reports for the loaded cell.
pub const PAINT_LAYERS: [Layer; 10] =
    [Layer::Nwell, Layer::Diff, Layer::Tap, Layer::Poly, Layer::Licon1, Layer::Li1, Layer::Mcon, Layer::Met1, Layer::Via, Layer::Met2];

#[derive(Debug, Clone)]
pub struct GdsInfo {
    /// The library as Lucil's reader reads it; None for a GDS with layers Lucil does not draw
    /// (the kit's own libraries), which is then checked through gds21 alone.
    pub lib: Option<Library>,
    pub top: String,
    /// Shape count of the top cell (flattened where `lib` is read; its own elements otherwise).
    pub shapes: usize,
    /// Bounding box of the paint layers, nm (flattened where `lib` is read; else the top cell's
    /// own boundaries, and None where it has none).
    pub paint_bbox: Option<Rect>,
}

impl GdsInfo {
    /// The Lucil library; an error for a GDS that only gds21 read.
    pub fn lucil_lib(&self) -> Result<&Library> {
        self.lib.as_ref().ok_or_else(|| anyhow!("the GDS holds layers that Lucil's reader does not know"))
    }
}

fn grow(bb: Option<Rect>, r: Rect) -> Option<Rect> {
    Some(match bb {
        None => r,
        Some(b) => Rect::new(b.x0.min(r.x0), b.y0.min(r.y0), b.x1.max(r.x1), b.y1.max(r.y1)),
    })
}

/// Read `gds`, check that it holds `top` and that `top` has shapes.
pub fn check_gds(gds: &Path, top: &str) -> Result<GdsInfo> {
    if !gds.is_file() {
        bail!("the GDS file {} does not exist", gds.display());
    }
    let lib = match lucil_geom::gds::read_library(gds) {
        Ok(lib) => lib,
        Err(e) => return check_gds_any_layers(gds, top).with_context(|| format!("Lucil's reader: {e:#}")),
    };
    if lib.cell(top).is_none() {
        let names: Vec<&str> = lib.cells.iter().map(|c| c.name.as_str()).collect();
        bail!("{} has no cell named {top} (cells: {})", gds.display(), names.join(", "));
    }
    let mut shapes = 0;
    let mut bb: Option<Rect> = None;
    for l in lucil_geom::layers::ALL {
        let rs = lib.flat_rects(top, l)?;
        shapes += rs.len();
        if PAINT_LAYERS.contains(&l) {
            for r in rs {
                bb = grow(bb, r);
            }
        }
    }
    if shapes == 0 {
        bail!("cell {top} of {} has no shapes", gds.display());
    }
    if bb.is_none() {
        bail!("cell {top} of {} has no shape on a conducting or well layer", gds.display());
    }
    Ok(GdsInfo { lib: Some(lib), top: top.to_string(), shapes, paint_bbox: bb })
}

/// A GDS with layers beyond Lucil's (the kit's libraries): it must parse with gds21, hold
/// `top`, and `top` must hold elements.
fn check_gds_any_layers(gds: &Path, top: &str) -> Result<GdsInfo> {
    let g = gds21::GdsLibrary::open(gds).map_err(|e| anyhow!("the GDS file {} does not parse: {e:?}", gds.display()))?;
    let s = g.structs.iter().find(|s| s.name == top).ok_or_else(|| anyhow!("{} has no cell named {top}", gds.display()))?;
    if s.elems.is_empty() {
        bail!("cell {top} of {} has no shapes", gds.display());
    }
    let paint: Vec<(i16, i16)> = PAINT_LAYERS.iter().map(|l| l.gds()).collect();
    let mut bb = None;
    for e in &s.elems {
        if let gds21::GdsElement::GdsBoundary(b) = e {
            if paint.contains(&(b.layer, b.datatype)) {
                for p in &b.xy {
                    bb = grow(bb, Rect { x0: p.x as i64, y0: p.y as i64, x1: p.x as i64, y1: p.y as i64 });
                }
            }
        }
    }
    Ok(GdsInfo { lib: None, top: top.to_string(), shapes: s.elems.len(), paint_bbox: bb })
}

/// Magic must have loaded the whole cell: its box holds every painted shape of the GDS.
pub fn check_magic_bbox(info: &GdsInfo, magic_bbox: &Rect) -> Result<()> {
    if magic_bbox.w() <= 0 || magic_bbox.h() <= 0 {
        bail!("Magic loaded {} as an empty cell", info.top);
    }
    let Some(pb) = info.paint_bbox else { return Ok(()) };
    if !magic_bbox.contains(&pb) {
        bail!(
            "Magic's box of {} ({:?} nm) does not hold the GDS's shapes ({:?} nm): the cell was not read whole",
            info.top,
            magic_bbox,
            pb
        );
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn magic_box_must_be_whole_and_hold_the_paint() {
        let info = GdsInfo { lib: None, top: "t".into(), shapes: 1, paint_bbox: Some(Rect::new(0, 0, 100, 200)) };
        assert!(check_magic_bbox(&info, &Rect::new(0, 0, 100, 200)).is_ok());
        // Magic's empty cell (a GDS not read), and a box that misses part of the shapes.
        assert!(check_magic_bbox(&info, &Rect::new(0, 0, 0, 0)).is_err());
        assert!(check_magic_bbox(&info, &Rect::new(0, 0, 100, 100)).is_err());
    }
}
