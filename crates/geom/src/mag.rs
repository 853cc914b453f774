//! Magic `.mag` text, written here (not by Magic). Magic keeps one tile type per point of each
//! plane, so the drawn SKY130 layers are combined into Magic's types: transistors where poly
//! crosses diffusion, contacts where licon1 lands on diffusion, tap or poly, and so on.
//! Coordinates are written with `magscale 1 2`, one unit per 5 nm.

use crate::region::Grid;
use crate::{Cell, LefClass, Layer, PinDir, PinUse};
use anyhow::{bail, Result};
use std::collections::BTreeMap;
use std::fmt::Write as _;

const NWELL: u64 = 1 << 0;
const DIFF: u64 = 1 << 1;
const TAP: u64 = 1 << 2;
const POLY: u64 = 1 << 3;
const LICON: u64 = 1 << 4;
const LI1: u64 = 1 << 5;
const MCON: u64 = 1 << 6;
const MET1: u64 = 1 << 7;
const VIA: u64 = 1 << 8;
const MET2: u64 = 1 << 9;
const NSDM: u64 = 1 << 10;
const PSDM: u64 = 1 << 11;
const HVTP: u64 = 1 << 12;
const SC: u64 = 1 << 13;

fn bit(l: Layer) -> Option<usize> {
    use Layer::*;
    Some(match l {
        Nwell => 0,
        Diff => 1,
        Tap => 2,
        Poly => 3,
        Licon1 => 4,
        Li1 | Li1Pin => 5,
        Mcon => 6,
        Met1 | Met1Pin => 7,
        Via => 8,
        Met2 | Met2Pin => 9,
        Nsdm => 10,
        Psdm => 11,
        Hvtp => 12,
        AreaidSc => 13,
        _ => return None,
    })
}

/// The Magic type of one tile of the active (diffusion and poly) plane, or an error where the
/// drawn layers make no device Magic knows (diffusion without implant, licon on nothing).
fn active_type(m: u64) -> Result<Option<&'static str>> {
    let sc = m & SC != 0;
    let n = m & NSDM != 0;
    let p = m & PSDM != 0;
    if m & (DIFF | TAP | POLY | LICON) == 0 {
        return Ok(None);
    }
    if n && p && m & (DIFF | TAP) != 0 {
        bail!("nsdm and psdm overlap on diffusion");
    }
    let t = if m & LICON != 0 {
        if m & DIFF != 0 && m & POLY != 0 {
            bail!("licon1 on both poly and diffusion");
        } else if m & DIFF != 0 {
            if n { "ndiffc" } else if p { "pdiffc" } else { bail!("diffusion contact without implant") }
        } else if m & TAP != 0 {
            if p { "psubdiffcont" } else if n { "nsubdiffcont" } else { bail!("tap contact without implant") }
        } else if m & POLY != 0 {
            "polycont"
        } else {
            bail!("licon1 on neither poly nor diffusion")
        }
    } else if m & DIFF != 0 && m & POLY != 0 {
        match (n, p, m & HVTP != 0, sc) {
            (true, _, _, true) => "scnmos",
            (true, _, _, false) => "nmos",
            (_, true, true, true) => "scpmoshvt",
            (_, true, true, false) => "pmoshvt",
            (_, true, false, true) => "scpmos",
            (_, true, false, false) => "pmos",
            _ => bail!("gate without implant"),
        }
    } else if m & DIFF != 0 {
        if n { "ndiff" } else if p { "pdiff" } else { bail!("diffusion without implant") }
    } else if m & TAP != 0 {
        if p { "psubdiff" } else if n { "nsubdiff" } else { bail!("tap without implant") }
    } else {
        "poly"
    };
    Ok(Some(t))
}

fn magic_label_type(l: Layer) -> &'static str {
    match l.drawing() {
        Layer::Li1 => "locali",
        Layer::Met1 => "metal1",
        Layer::Met2 => "metal2",
        Layer::Nwell => "nwell",
        Layer::Pwell => "pwell",
        _ => "comment",
    }
}

/// The `.mag` text of a cell without instances.
pub fn to_mag(c: &Cell) -> Result<String> {
    c.validate()?;
    if !c.instances.is_empty() {
        bail!("to_mag: {} has instances; only leaf cells are written as .mag", c.name);
    }
    let mut items = Vec::new();
    for s in &c.shapes {
        let Some(b) = bit(s.layer) else { continue };
        match &s.geom {
            crate::Geom::Rect(r) => items.push((b, *r)),
            crate::Geom::Polygon(_) => bail!("to_mag: {} has a polygon on {}; cells are drawn in rectangles", c.name, s.layer.name()),
        }
    }
    let g = Grid::new(&items);
    let mut planes: BTreeMap<&'static str, Vec<crate::Rect>> = BTreeMap::new();
    // Active plane: classify every tile; collect by type.
    let mut types: Vec<&'static str> = Vec::new();
    for t in [
        "ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont", "polycont", "scnmos", "nmos", "scpmoshvt", "pmoshvt", "scpmos", "pmos", "ndiff",
        "pdiff", "psubdiff", "nsubdiff", "poly",
    ] {
        let rs = g.rects_where(|m| matches!(active_type(m), Ok(Some(x)) if x == t));
        if !rs.is_empty() {
            planes.insert(t, rs);
            types.push(t);
        }
    }
    if let Some(r) = g.rects_where(|m| active_type(m).is_err()).first() {
        let why = active_type(g.mask_at(r.x0, r.y0)).err().map(|e| e.to_string()).unwrap_or_default();
        bail!("to_mag: {} at ({}, {}) nm: {why}", c.name, r.x0, r.y0);
    }
    let nwell = g.rects_where(|m| m & NWELL != 0);
    let locali = g.rects_where(|m| m & LI1 != 0 && m & (LICON | MCON) == 0);
    let viali = g.rects_where(|m| m & MCON != 0);
    let metal1 = g.rects_where(|m| m & MET1 != 0 && m & (MCON | VIA) == 0);
    let via1 = g.rects_where(|m| m & VIA != 0);
    let metal2 = g.rects_where(|m| m & MET2 != 0 && m & VIA == 0);

    let mut s = String::new();
    writeln!(s, "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0")?;
    let section = |s: &mut String, name: &str, rs: &[crate::Rect]| -> Result<()> {
        if rs.is_empty() {
            return Ok(());
        }
        writeln!(s, "<< {name} >>")?;
        for r in rs {
            writeln!(s, "rect {} {} {} {}", r.x0 / 5, r.y0 / 5, r.x1 / 5, r.y1 / 5)?;
        }
        Ok(())
    };
    section(&mut s, "nwell", &nwell)?;
    for t in &types {
        section(&mut s, t, &planes[t])?;
    }
    section(&mut s, "locali", &locali)?;
    section(&mut s, "viali", &viali)?;
    section(&mut s, "metal1", &metal1)?;
    section(&mut s, "via1", &via1)?;
    section(&mut s, "metal2", &metal2)?;
    // Labels: one port label per pin (its first rect), numbered in the cell's port order.
    if !c.pins.is_empty() {
        writeln!(s, "<< labels >>")?;
        for p in &c.pins {
            let idx = c.port_order.iter().position(|n| n == &p.name).map(|i| i + 1).unwrap_or(c.port_order.len() + 1);
            let r = p.rects[0];
            let (class, dir) = match (p.use_, p.dir) {
                (PinUse::Power, _) => ("power", "bidirectional"),
                (PinUse::Ground, _) => ("ground", "bidirectional"),
                (PinUse::Signal, PinDir::Input) => ("signal", "input"),
                (PinUse::Signal, PinDir::Output) => ("signal", "output"),
                (PinUse::Signal, PinDir::Inout) => ("signal", "bidirectional"),
            };
            writeln!(
                s,
                "flabel {} s {} {} {} {} 0 FreeSans 200 0 0 0 {}\nport {} nsew {} {}",
                magic_label_type(p.layer),
                r.x0 / 5,
                r.y0 / 5,
                r.x1 / 5,
                r.y1 / 5,
                p.name,
                idx,
                class,
                dir
            )?;
        }
    }
    writeln!(s, "<< properties >>")?;
    writeln!(s, "string FIXED_BBOX 0 0 {} {}", c.width / 5, c.height / 5)?;
    let class = match c.lef_class {
        LefClass::Core => "CORE",
        LefClass::CoreWelltap => "CORE WELLTAP",
        LefClass::CoreSpacer => "CORE SPACER",
    };
    writeln!(s, "string LEFclass {class}")?;
    writeln!(s, "string LEFsite lucil7t")?;
    writeln!(s, "string LEFsymmetry X Y")?;
    writeln!(s, "<< end >>")?;
    Ok(s)
}

pub fn write_mag(c: &Cell, path: &std::path::Path) -> Result<()> {
    std::fs::write(path, to_mag(c)?)?;
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::Rect;
    #[test]
    fn transistor_and_contacts_become_magic_types() {
        let mut c = Cell::new("m", 1000, 1000);
        c.rect(Layer::Diff, Rect::new(100, 100, 800, 500));
        c.rect(Layer::Nsdm, Rect::new(0, 0, 1000, 600));
        c.rect(Layer::Poly, Rect::new(400, 0, 550, 600));
        c.rect(Layer::Licon1, Rect::new(150, 200, 320, 370));
        c.rect(Layer::Li1, Rect::new(150, 120, 320, 450));
        c.rect(Layer::AreaidSc, Rect::new(0, 0, 1000, 1000));
        let t = to_mag(&c).unwrap();
        assert!(t.contains("<< scnmos >>\nrect 80 20 110 100"), "{t}");
        assert!(t.contains("<< ndiffc >>\nrect 30 40 64 74"), "{t}");
        assert!(t.contains("<< locali >>"));
    }
    #[test]
    fn diffusion_without_implant_is_an_error() {
        let mut c = Cell::new("m", 1000, 1000);
        c.rect(Layer::Diff, Rect::new(100, 100, 800, 500));
        assert!(to_mag(&c).is_err());
    }
}
