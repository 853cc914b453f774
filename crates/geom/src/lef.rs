//! LEF through the lef21 crate: the site `lucil7t` and one MACRO per cell.
//! Signal pins are the li1 pin shapes; VPWR/VGND the met1 rails; VPB/VNB the well pins.
//! li1 shapes that belong to no pin are written as obstructions.

use crate::{Cell, LefClass, Layer, PinDir, PinUse, Rect};
use anyhow::{anyhow, bail, Result};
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
    // Obstructions on met1: a cell's own met1 wiring (the rails are pins).
    let pin_m1: Vec<Rect> = c.pins.iter().filter(|p| p.layer == Layer::Met1).flat_map(|p| p.rects.clone()).collect();
    let obs1: Vec<LefGeometry> = c.rects(Layer::Met1).iter().filter(|r| !pin_m1.iter().any(|p| p == *r)).map(rect_geom).collect();
    if !obs1.is_empty() {
        m.obs.push(LefLayerGeometries { layer_name: "met1".into(), geometries: obs1, ..Default::default() });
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

/// Read a LEF file through lef21: Lucil's LEF reader. A file lef21 does not parse is an error.
pub fn read(path: &std::path::Path) -> Result<LefLibrary> {
    LefLibrary::open(path).map_err(|e| anyhow!("parsing LEF {}: {e:?}", path.display()))
}

/// A LEF decimal as the f64 nearest to it (its decimal text read as an f64, so that "0.46"
/// gives the same f64 as the literal 0.46).
pub fn dec_f64(v: &Decimal) -> Result<f64> {
    let x: f64 = v.to_string().parse().map_err(|_| anyhow!("LEF value {v} is no number"))?;
    if !x.is_finite() {
        bail!("LEF value {v} is out of range");
    }
    Ok(x)
}

/// The SIZE (um, width and height) of a macro; a macro without SIZE is an error.
pub fn macro_size(m: &LefMacro) -> Result<(f64, f64)> {
    let (w, h) = m.size.as_ref().ok_or_else(|| anyhow!("LEF macro {} has no SIZE", m.name))?;
    Ok((dec_f64(w)?, dec_f64(h)?))
}

/// The SIZE (um) of every macro of a library, in the file's order; a macro without SIZE is an
/// error.
pub fn macro_sizes(lib: &LefLibrary) -> Result<Vec<(String, f64, f64)>> {
    lib.macros.iter().map(|m| macro_size(m).map(|(w, h)| (m.name.clone(), w, h))).collect()
}

/// The SIZE (um) of the macro named `name`; a library without it, or the macro without SIZE,
/// is an error.
pub fn macro_size_of(lib: &LefLibrary, name: &str) -> Result<(f64, f64)> {
    let m = lib.macros.iter().find(|m| m.name == name).ok_or_else(|| anyhow!("no MACRO {name} in the LEF"))?;
    macro_size(m)
}

#[cfg(test)]
mod tests {
    use super::*;

    /// `text` written to a file of a folder of this test process, and read through [`read`].
    fn read_str(name: &str, text: &str) -> Result<LefLibrary> {
        let d = std::env::temp_dir().join(format!("lucil-geom-lef-{}", std::process::id()));
        std::fs::create_dir_all(&d)?;
        let p = d.join(format!("{name}.lef"));
        std::fs::write(&p, text)?;
        let r = read(&p);
        std::fs::remove_file(&p)?;
        r
    }

    const TWO: &str = "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\
        MACRO tap\n  CLASS CORE WELLTAP ;\n  ORIGIN 0 0 ;\n  SIZE 0.46 BY 2.72 ;\n  SITE lucil7t ;\nEND tap\n\
        MACRO inv_x1\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n  SIZE 1.38 BY 2.72 ;\n  SITE lucil7t ;\nEND inv_x1\n\
        END LIBRARY\n";

    #[test]
    fn macro_sizes_in_file_order() {
        let lib = read_str("t1", TWO).unwrap();
        let v = macro_sizes(&lib).unwrap();
        assert_eq!(v, [("tap".to_string(), 0.46, 2.72), ("inv_x1".to_string(), 1.38, 2.72)]);
        assert_eq!(macro_size_of(&lib, "inv_x1").unwrap(), (1.38, 2.72));
        assert!(macro_size_of(&lib, "nokit_inv").is_err());
    }

    #[test]
    fn garbled_lef_or_a_macro_without_size_fails() {
        let lib = read_str("t2", &TWO.replace("  SIZE 1.38 BY 2.72 ;\n", "")).unwrap();
        assert!(macro_sizes(&lib).is_err());
        assert!(macro_size_of(&lib, "inv_x1").is_err());
        assert_eq!(macro_size_of(&lib, "tap").unwrap(), (0.46, 2.72));
        assert!(read_str("t3", &TWO.replace("SIZE 1.38 BY 2.72", "SIZE 1.38 2.72")).is_err());
        assert!(read_str("t4", &TWO.replace("SIZE 1.38 BY", "SIZE x BY")).is_err());
        assert!(read_str("t5", &TWO.replace("END inv_x1\n", "")).is_err());
        assert!(read_str("t6", "this is not a LEF (\n").is_err());
    }

    /// Lucil's own LEF text, as `to_lef` writes it, reads back with its sizes.
    #[test]
    fn written_lef_reads_back() {
        let mut c = Cell::new("nokit_cell", 920, 2720);
        c.add_pin("A", PinDir::Input, PinUse::Signal, Layer::Li1, vec![Rect::new(100, 100, 270, 600)]);
        let with_site = to_lef(&[&c], "lucil7t", 460, 2720, true).unwrap();
        let lib = read_str("t7", &with_site).unwrap();
        assert_eq!(macro_sizes(&lib).unwrap(), [("nokit_cell".to_string(), 0.92, 2.72)]);
        let site_only = to_lef(&[], "lucil7t", 460, 2720, true).unwrap();
        assert!(macro_sizes(&read_str("t8", &site_only).unwrap()).unwrap().is_empty());
    }
}
