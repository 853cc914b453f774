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
    /// Bounding box of the paint layers, nm, over the whole hierarchy (None only where no
    /// painted shape exists, which every reader here refuses).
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

/// A GDS that Lucil's own reader does not take (layers beyond Lucil's, as in the kit's
/// libraries; paths; arrays): it must parse with gds21 in nm database units, hold `top`, and
/// `top`'s painted shapes are bounded through its whole hierarchy (boundaries, Manhattan
/// paths, instances and arrays at right angles and unit magnification). An element that
/// cannot be bounded that way refuses the file with the reason, so that the whole-cell check
/// always runs.
fn check_gds_any_layers(gds: &Path, top: &str) -> Result<GdsInfo> {
    let g = gds21::GdsLibrary::open(gds).map_err(|e| anyhow!("the GDS file {} does not parse: {e:?}", gds.display()))?;
    if (g.units.db_unit() - 1e-9).abs() > 1e-15 {
        bail!("{}: database unit {} m, not 1 nm", gds.display(), g.units.db_unit());
    }
    let s = g.structs.iter().find(|s| s.name == top).ok_or_else(|| anyhow!("{} has no cell named {top}", gds.display()))?;
    if s.elems.is_empty() {
        bail!("cell {top} of {} has no shapes", gds.display());
    }
    let paint: Vec<(i16, i16)> = PAINT_LAYERS.iter().map(|l| l.gds()).collect();
    let mut bb = None;
    any_layers_bbox(&g, top, &Xf::IDENTITY, &paint, &mut bb, 0).with_context(|| format!("{}: cell {top} cannot be bounded", gds.display()))?;
    if bb.is_none() {
        bail!("cell {top} of {} has no shape on a conducting or well layer", gds.display());
    }
    Ok(GdsInfo { lib: None, top: top.to_string(), shapes: s.elems.len(), paint_bbox: bb })
}

/// A placement at a right angle: reflect about x (first), rotate by `quarter` x 90 degrees, move.
#[derive(Clone, Copy, Debug)]
struct Xf {
    reflect: bool,
    quarter: u8,
    dx: i64,
    dy: i64,
}

impl Xf {
    const IDENTITY: Xf = Xf { reflect: false, quarter: 0, dx: 0, dy: 0 };
    fn point(&self, x: i64, y: i64) -> (i64, i64) {
        let y = if self.reflect { -y } else { y };
        let (x, y) = match self.quarter {
            0 => (x, y),
            1 => (-y, x),
            2 => (-x, -y),
            _ => (y, -x),
        };
        (x + self.dx, y + self.dy)
    }
    /// `self` applied after `inner`.
    fn then(&self, inner: &Xf) -> Xf {
        let (dx, dy) = self.point(inner.dx, inner.dy);
        // reflect-then-rotate composed: reflections flip the sense of the inner rotation
        let q = if self.reflect { (4 - inner.quarter) % 4 } else { inner.quarter };
        Xf { reflect: self.reflect != inner.reflect, quarter: (self.quarter + q) % 4, dx, dy }
    }
    fn of(strans: &Option<gds21::GdsStrans>, x: i64, y: i64) -> Result<Xf> {
        let (reflect, angle, mag) = match strans {
            None => (false, 0.0, 1.0),
            Some(s) => {
                if s.abs_mag || s.abs_angle {
                    bail!("an instance with absolute magnification or angle");
                }
                (s.reflected, s.angle.unwrap_or(0.0), s.mag.unwrap_or(1.0))
            }
        };
        if (mag - 1.0).abs() > 1e-12 {
            bail!("an instance magnified by {mag}");
        }
        let q = angle / 90.0;
        if (q - q.round()).abs() > 1e-9 {
            bail!("an instance at {angle} degrees, not a right angle");
        }
        Ok(Xf { reflect, quarter: (q.round() as i64).rem_euclid(4) as u8, dx: x, dy: y })
    }
    fn rect(&self, r: Rect) -> Rect {
        let (ax, ay) = self.point(r.x0, r.y0);
        let (bx, by) = self.point(r.x1, r.y1);
        Rect::new(ax, ay, bx, by)
    }
}

/// The rectangles that a Manhattan path covers, one a segment, with its ends as its path type
/// draws them (0 flush, 1 round and 2 half a width past the end point, 4 the given extensions).
fn path_rects(p: &gds21::GdsPath) -> Result<Vec<Rect>> {
    let w = p.width.unwrap_or(0).abs() as i64;
    let half = w / 2;
    let (ext0, ext1) = match p.path_type.unwrap_or(0) {
        0 => (0, 0),
        1 | 2 => (half, half),
        4 => (p.begin_extn.unwrap_or(0) as i64, p.end_extn.unwrap_or(0) as i64),
        t => bail!("a path of type {t}"),
    };
    let pts: Vec<(i64, i64)> = p.xy.iter().map(|q| (q.x as i64, q.y as i64)).collect();
    if pts.len() < 2 {
        bail!("a path of {} point(s)", pts.len());
    }
    let mut out = Vec::new();
    let n = pts.len() - 1;
    for k in 0..n {
        let (a, b) = (pts[k], pts[k + 1]);
        let e0 = if k == 0 { ext0 } else { half };
        let e1 = if k + 1 == n { ext1 } else { half };
        let r = if a.1 == b.1 {
            let (x0, x1) = if a.0 <= b.0 { (a.0 - e0, b.0 + e1) } else { (b.0 - e1, a.0 + e0) };
            Rect::new(x0, a.1 - half, x1, a.1 + half)
        } else if a.0 == b.0 {
            let (y0, y1) = if a.1 <= b.1 { (a.1 - e0, b.1 + e1) } else { (b.1 - e1, a.1 + e0) };
            Rect::new(a.0 - half, y0, a.0 + half, y1)
        } else {
            bail!("a path with a segment at an angle ({:?} to {:?})", a, b);
        };
        out.push(r);
    }
    Ok(out)
}

fn any_layers_bbox(g: &gds21::GdsLibrary, name: &str, xf: &Xf, paint: &[(i16, i16)], bb: &mut Option<Rect>, depth: usize) -> Result<()> {
    if depth > 16 {
        bail!("instances nest deeper than 16 at {name}");
    }
    let s = g.structs.iter().find(|s| s.name == name).ok_or_else(|| anyhow!("an instance of missing structure {name}"))?;
    for e in &s.elems {
        match e {
            gds21::GdsElement::GdsBoundary(b) if paint.contains(&(b.layer, b.datatype)) => {
                for p in &b.xy {
                    let (x, y) = xf.point(p.x as i64, p.y as i64);
                    *bb = grow(*bb, Rect { x0: x, y0: y, x1: x, y1: y });
                }
            }
            gds21::GdsElement::GdsPath(p) if paint.contains(&(p.layer, p.datatype)) => {
                for r in path_rects(p).with_context(|| format!("in {name}"))? {
                    *bb = grow(*bb, xf.rect(r));
                }
            }
            gds21::GdsElement::GdsBox(b) if paint.contains(&(b.layer, b.boxtype)) => bail!("{name}: a BOX element on a painted layer"),
            gds21::GdsElement::GdsNode(n) if paint.contains(&(n.layer, n.nodetype)) => bail!("{name}: a NODE element on a painted layer"),
            gds21::GdsElement::GdsStructRef(r) => {
                let inner = Xf::of(&r.strans, r.xy.x as i64, r.xy.y as i64).with_context(|| format!("{name}: instance of {}", r.name))?;
                any_layers_bbox(g, &r.name, &xf.then(&inner), paint, bb, depth + 1)?;
            }
            gds21::GdsElement::GdsArrayRef(a) => {
                let (cols, rows) = (a.cols as i64, a.rows as i64);
                if cols < 1 || rows < 1 {
                    bail!("{name}: an array of {cols} x {rows}");
                }
                let o = (a.xy[0].x as i64, a.xy[0].y as i64);
                let col = ((a.xy[1].x as i64 - o.0) / cols, (a.xy[1].y as i64 - o.1) / cols);
                let row = ((a.xy[2].x as i64 - o.0) / rows, (a.xy[2].y as i64 - o.1) / rows);
                // The bounding box of an array is that of its four corner instances.
                for (i, j) in [(0, 0), (cols - 1, 0), (0, rows - 1), (cols - 1, rows - 1)] {
                    let (x, y) = (o.0 + i * col.0 + j * row.0, o.1 + i * col.1 + j * row.1);
                    let inner = Xf::of(&a.strans, x, y).with_context(|| format!("{name}: array of {}", a.name))?;
                    any_layers_bbox(g, &a.name, &xf.then(&inner), paint, bb, depth + 1)?;
                }
            }
            _ => {}
        }
    }
    Ok(())
}

/// Magic must have loaded the whole cell: its box holds every painted shape of the GDS.
pub fn check_magic_bbox(info: &GdsInfo, magic_bbox: &Rect) -> Result<()> {
    if magic_bbox.w() <= 0 || magic_bbox.h() <= 0 {
        bail!("Magic loaded {} as an empty cell", info.top);
    }
    let Some(pb) = info.paint_bbox else { bail!("{}: no painted shape to check Magic's box against", info.top) };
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
    use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPath, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsUnits};

    fn pts(v: &[(i32, i32)]) -> Vec<GdsPoint> {
        v.iter().map(|(x, y)| GdsPoint::new(*x, *y)).collect()
    }

    /// A library that Lucil's reader refuses (it holds a PATH): cell `sub` with a li1 boundary
    /// and a li1 path, and `top` placing `sub` turned by 90 degrees and mirrored.
    fn with_path(path_type: i16, seg_end: (i32, i32), strans: Option<GdsStrans>) -> std::path::PathBuf {
        let li1 = Layer::Li1.gds();
        let mut g = GdsLibrary::new("t");
        g.units = GdsUnits::new(1e-3, 1e-9);
        let mut sub = GdsStruct::new("sub");
        sub.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: li1.0,
            datatype: li1.1,
            xy: pts(&[(0, 0), (100, 0), (100, 50), (0, 50), (0, 0)]),
            ..Default::default()
        }));
        sub.elems.push(GdsElement::GdsPath(GdsPath {
            layer: li1.0,
            datatype: li1.1,
            xy: pts(&[(0, 200), seg_end]),
            width: Some(20),
            path_type: Some(path_type),
            ..Default::default()
        }));
        let mut top = GdsStruct::new("top");
        top.elems.push(GdsElement::GdsStructRef(GdsStructRef { name: "sub".into(), xy: GdsPoint::new(1000, 0), strans, ..Default::default() }));
        g.structs.push(sub);
        g.structs.push(top);
        let d = lucil_testsupport::run_dir("layout-path");
        let p = d.join("t.gds");
        g.save(&p).unwrap();
        p
    }

    #[test]
    fn a_gds_with_a_path_is_bounded_whole_through_its_instances() {
        // Flush path from (0,200) to (300,200), 20 wide: y 190..210, x 0..300; with the boundary,
        // sub spans x 0..300, y 0..210. Placed at (1000, 0) as it is.
        let p = with_path(0, (300, 200), None);
        assert!(lucil_geom::gds::read_library(&p).is_err(), "Lucil's reader takes no path");
        let info = check_gds(&p, "top").unwrap();
        assert!(info.lib.is_none());
        assert_eq!(info.paint_bbox, Some(Rect::new(1000, 0, 1300, 210)));
        // Type 2 ends: half a width past each end.
        let info = check_gds(&with_path(2, (300, 200), None), "top").unwrap();
        assert_eq!(info.paint_bbox, Some(Rect::new(990, 0, 1310, 210)));
        // Turned by 90 degrees: (x, y) -> (-y, x), then moved by (1000, 0).
        let rot = GdsStrans { angle: Some(90.0), ..Default::default() };
        let info = check_gds(&with_path(0, (300, 200), Some(rot)), "top").unwrap();
        assert_eq!(info.paint_bbox, Some(Rect::new(790, 0, 1000, 300)));
        // Mirrored about x, then turned by 90: (x, y) -> (x, -y) -> (y, x).
        let mr = GdsStrans { reflected: true, angle: Some(90.0), ..Default::default() };
        let info = check_gds(&with_path(0, (300, 200), Some(mr)), "top").unwrap();
        assert_eq!(info.paint_bbox, Some(Rect::new(1000, 0, 1210, 300)));
        // The box is what Magic must hold: a box one step short fails.
        assert!(check_magic_bbox(&info, &Rect::new(1000, 0, 1210, 300)).is_ok());
        assert!(check_magic_bbox(&info, &Rect::new(1000, 0, 1205, 300)).is_err());
    }

    #[test]
    fn what_cannot_be_bounded_is_refused_with_its_reason() {
        let e = check_gds(&with_path(0, (300, 500), None), "top").unwrap_err();
        assert!(format!("{e:#}").contains("at an angle"), "{e:#}");
        let e = check_gds(&with_path(0, (300, 200), Some(GdsStrans { angle: Some(45.0), ..Default::default() })), "top").unwrap_err();
        assert!(format!("{e:#}").contains("not a right angle"), "{e:#}");
        let e = check_gds(&with_path(0, (300, 200), Some(GdsStrans { mag: Some(2.0), ..Default::default() })), "top").unwrap_err();
        assert!(format!("{e:#}").contains("magnified"), "{e:#}");
        let e = check_gds(&with_path(3, (300, 200), None), "top").unwrap_err();
        assert!(format!("{e:#}").contains("type 3"), "{e:#}");
    }

    #[test]
    fn no_painted_shape_is_no_pass() {
        let info = GdsInfo { lib: None, top: "t".into(), shapes: 1, paint_bbox: None };
        assert!(check_magic_bbox(&info, &Rect::new(0, 0, 100, 200)).is_err());
    }

    #[test]
    fn magic_box_must_be_whole_and_hold_the_paint() {
        let info = GdsInfo { lib: None, top: "t".into(), shapes: 1, paint_bbox: Some(Rect::new(0, 0, 100, 200)) };
        assert!(check_magic_bbox(&info, &Rect::new(0, 0, 100, 200)).is_ok());
        // Magic's empty cell (a GDS not read), and a box that misses part of the shapes.
        assert!(check_magic_bbox(&info, &Rect::new(0, 0, 0, 0)).is_err());
        assert!(check_magic_bbox(&info, &Rect::new(0, 0, 100, 100)).is_err());
    }
}
