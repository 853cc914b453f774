//! LEF through the lef21 crate: the site `lucil7t` and one MACRO per cell.
//! Signal pins are the li1 pin shapes; VPWR/VGND the met1 rails; VPB/VNB the well pins.
//! li1 shapes that belong to no pin are written as obstructions.

use crate::{Cell, LefClass, Layer, PinDir, PinUse, Rect};
use anyhow::{anyhow, Result};
use lef21::*;
use rust_decimal::Decimal;

fn d(nm: i64) -> Decimal {
    Decimal::new(nm, 3).normalize()
}

fn rect_geom(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(d(r.x0), d(r.y0)), LefPoint::new(d(r.x1), d(r.y1))))
}

/// The site of the Lucil row template.
pub fn site(name: &str, width_nm: i64, height_nm: i64) -> LefSite {
    LefSite { name: name.to_string(), class: LefSiteClass::Core, size: (d(width_nm), d(height_nm)), symmetry: Some(vec![LefSymmetry::Y]), row_pattern: None }
}

pub fn macro_of(c: &Cell, site_name: &str) -> Result<LefMacro> {
    c.validate()?;
    let mut m = LefMacro::new(&c.name);
    m.class = Some(LefMacroClass::Core {
        tp: match c.lef_class {
            LefClass::Core => None,
            LefClass::CoreWelltap => Some(LefCoreClassType::WellTap),
            LefClass::CoreSpacer => Some(LefCoreClassType::Spacer),
        },
    });
    m.foreign = Some(LefForeign { cell_name: c.name.clone(), pt: Some(LefPoint::new(d(0), d(0))), orient: None });
    m.origin = Some(LefPoint::new(d(0), d(0)));
    m.size = Some((d(c.width), d(c.height)));
    m.symmetry = Some(vec![LefSymmetry::X, LefSymmetry::Y]);
    m.site = Some(site_name.to_string());
    // Pins in the cell's port order, then any others.
    let mut pins: Vec<&crate::Pin> = c.port_order.iter().filter_map(|n| c.pin(n)).collect();
    for p in &c.pins {
        if !pins.iter().any(|q| q.name == p.name) {
            pins.push(p);
        }
    }
    for p in pins {
        let layer = p.layer.lef_name().ok_or_else(|| anyhow!("pin {} on {} has no LEF layer", p.name, p.layer.name()))?;
        m.pins.push(LefPin {
            name: p.name.clone(),
            ports: vec![LefPort {
                class: None,
                layers: vec![LefLayerGeometries { layer_name: layer.to_string(), geometries: p.rects.iter().map(rect_geom).collect(), ..Default::default() }],
            }],
            direction: Some(match p.dir {
                PinDir::Input => LefPinDirection::Input,
                PinDir::Output => LefPinDirection::Output { tristate: false },
                PinDir::Inout => LefPinDirection::Inout,
            }),
            use_: Some(match p.use_ {
                PinUse::Signal => LefPinUse::Signal,
                PinUse::Power => LefPinUse::Power,
                PinUse::Ground => LefPinUse::Ground,
            }),
            shape: match p.use_ {
                PinUse::Signal => None,
                _ if p.layer == Layer::Met1 => Some(LefPinShape::Abutment),
                _ => None,
            },
            ..Default::default()
        });
    }
    // Obstructions: li1 shapes not covered by a li1 pin shape.
    let pin_li: Vec<Rect> = c.pins.iter().filter(|p| p.layer == Layer::Li1).flat_map(|p| p.rects.clone()).collect();
    let obs: Vec<LefGeometry> = c
        .rects(Layer::Li1)
        .iter()
        .filter(|r| !pin_li.iter().any(|p| p == *r))
        .map(rect_geom)
        .collect();
    if !obs.is_empty() {
        m.obs.push(LefLayerGeometries { layer_name: "li1".into(), geometries: obs, ..Default::default() });
    }
    Ok(m)
}

/// A LEF library text holding the site and the given cells.
pub fn to_lef(cells: &[&Cell], site_name: &str, site_w: i64, site_h: i64, with_site: bool) -> Result<String> {
    let mut lib = LefLibrary::new();
    lib.version = Some(Decimal::new(58, 1));
    lib.bus_bit_chars = Some(('[', ']'));
    lib.divider_char = Some('/');
    if with_site {
        lib.sites.push(site(site_name, site_w, site_h));
    }
    for c in cells {
        lib.macros.push(macro_of(c, site_name)?);
    }
    let text = lib.to_string().map_err(|e| anyhow!("writing LEF: {e:?}"))?;
    Ok(fix_lef21_text(&text))
}

/// lef21 3.0.0-pre.2 writes `MACRO name ;`, `SITE name ;` and `END name ;` for a site, which
/// the LEF grammar does not allow and OpenROAD's LEF reader rejects (LEFPARS-1). Remove those
/// `;` and the trailing blanks lef21 leaves, and put the blank that lef21 leaves out between
/// `CLASS CORE` and its `;` (LEFPARS-1 "space is missing before ;"); nothing else is changed.
pub fn fix_lef21_text(text: &str) -> String {
    let mut out = String::with_capacity(text.len());
    let mut in_site: Option<String> = None;
    for line in text.lines() {
        let t = line.trim_end();
        let f: Vec<&str> = t.split_whitespace().collect();
        let top_level = !t.starts_with(' ') && !t.starts_with('\t');
        let fixed = if top_level && f.len() == 3 && (f[0] == "MACRO" || f[0] == "SITE") && f[2] == ";" {
            if f[0] == "SITE" {
                in_site = Some(f[1].to_string());
            }
            format!("{}{} {}", &t[..t.len() - t.trim_start().len()], f[0], f[1])
        } else if top_level && f.len() == 3 && f[0] == "END" && f[2] == ";" && in_site.as_deref() == Some(f[1]) {
            in_site = None;
            format!("{}END {}", &t[..t.len() - t.trim_start().len()], f[1])
        } else if t.ends_with(';') && !t.ends_with(" ;") {
            format!("{} ;", &t[..t.len() - 1])
        } else {
            t.to_string()
        };
        out.push_str(&fixed);
        out.push('\n');
    }
    out
}

/// Read a LEF file back through lef21.
pub fn read(path: &std::path::Path) -> Result<LefLibrary> {
    LefLibrary::open(path).map_err(|e| anyhow!("parsing LEF {}: {e:?}", path.display()))
}
