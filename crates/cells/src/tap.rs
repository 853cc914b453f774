//! The frame every Lucil cell shares (rails, wells, implants, markers), the well tap and the
//! fillers.

use crate::Template;
use lucil_geom::{Cell, LefClass, Layer, PinDir, PinUse, Rect, RuleTable};

/// Which implant the lower (n-channel) half of a cell takes.
#[derive(Clone, Copy, PartialEq, Eq)]
pub enum Implants {
    /// nsdm below the well edge, psdm above (logic cells).
    Logic,
    /// None drawn by the frame: the tap cell draws its own, around its taps only.
    None,
}

/// Rails, li1 rail strips with one mcon per site, nwell, implants, areaid.sc and prBoundary.
pub fn frame(c: &mut Cell, r: &RuleTable, t: &Template, implants: Implants, li_rail: bool) {
    let (w, h) = (c.width, c.height);
    assert!(w % t.site_w == 0, "cell width is a whole number of sites");
    // met1 rails centred on the bottom (VGND) and top (VPWR) edges.
    let half = t.rail_w / 2;
    c.add_pin("VGND", PinDir::Inout, PinUse::Ground, Layer::Met1, vec![Rect::new(0, -half, w, half)]);
    c.add_pin("VPWR", PinDir::Inout, PinUse::Power, Layer::Met1, vec![Rect::new(0, h - half, w, h + half)]);
    if li_rail {
        let lw = r.nm("li.1");
        let ct = r.nm("ct.1");
        assert!(t.site_w - ct >= r.nm("ct.2"), "one mcon per site keeps ct.2");
        assert!(half - ct / 2 >= r.nm("m1.4"), "rail encloses mcon by m1.4");
        for y in [0, h] {
            c.rect(Layer::Li1, Rect::new(0, y - lw / 2, w, y + lw / 2));
            for k in 0..w / t.site_w {
                let x0 = k * t.site_w + (t.site_w - ct) / 2;
                assert!(x0 % 5 == 0);
                c.rect(Layer::Mcon, Rect::new(x0, y - ct / 2, x0 + ct, y + ct / 2));
            }
        }
    }
    // nwell over the upper half, reaching difftap.10 past both side edges so that a tap at a
    // row's end keeps its enclosure; neighbours' wells overlap and merge.
    let ext = r.nm("difftap.10");
    c.rect(Layer::Nwell, Rect::new(-ext, t.well_y, w + ext, h));
    let (lo, hi) = match implants {
        Implants::Logic => (Some(Layer::Nsdm), Some(Layer::Psdm)),
        Implants::None => (None, None),
    };
    if let Some(l) = lo {
        c.rect(l, Rect::new(0, 0, w, t.well_y));
    }
    if let Some(l) = hi {
        c.rect(l, Rect::new(0, t.well_y, w, h));
    }
    c.rect(Layer::AreaidSc, Rect::new(0, 0, w, h));
    c.rect(Layer::PrBoundary, Rect::new(0, 0, w, h));
}

/// The well tap: a p+ tap tied to VGND in the lower half, an n+ tap tied to VPWR in the nwell.
pub fn tap(r: &RuleTable, t: &Template, name: &str) -> Cell {
    let mut c = Cell::new(name, t.site_w, t.row_h);
    c.lef_class = LefClass::CoreWelltap;
    c.port_order = vec!["VPWR".into(), "VGND".into()];
    frame(&mut c, r, t, Implants::None, true);
    let (w, h) = (c.width, c.height);
    let lc = r.nm("licon.1");
    let enc = r.nm("licon.7");
    let tap_h = lc + 2 * enc;
    // Width: the least multiple of 10 nm (so that it centres on the 5 nm grid) giving the area
    // of psd.10b / nsd.10b.
    let area = r.area_nm2("psd.10b").max(r.area_nm2("nsd.10b"));
    let mut tap_w = lc.max(r.nm("difftap.1"));
    while tap_w * tap_h < area || tap_w % 10 != 0 {
        tap_w += 5;
    }
    let x0 = (w - tap_w) / 2;
    assert!(2 * x0 >= r.nm("difftap.3"), "tap keeps difftap.3 to a neighbour's diffusion");
    assert!(x0 >= r.nm("psd.5a"), "implant encloses the tap");
    let lx0 = (w - lc) / 2;
    let li_w = r.nm("li.1").max(lc);
    let lix0 = (w - li_w) / 2;
    // p+ tap: its bottom half the diffusion spacing off the row edge (rows mirror about it).
    let py0 = r.nm("difftap.3") / 2;
    let ptap = Rect::new(x0, py0, x0 + tap_w, py0 + tap_h);
    assert!(t.well_y - ptap.y1 >= r.nm("difftap.11"), "p+ tap to nwell");
    c.rect(Layer::Tap, ptap);
    let pl = Rect::new(lx0, py0 + enc, lx0 + lc, py0 + enc + lc);
    c.rect(Layer::Licon1, pl);
    c.rect(Layer::Li1, Rect::new(lix0, 0, lix0 + li_w, pl.y1 + r.nm("li.5")));
    // n+ tap: its top difftap.10 below the cell's top, where the nwell ends in a lone row.
    let ny1 = h - r.nm("difftap.10");
    let ntap = Rect::new(x0, ny1 - tap_h, x0 + tap_w, ny1);
    assert!(ntap.y0 - t.well_y >= r.nm("difftap.10"), "nwell encloses the n+ tap");
    c.rect(Layer::Tap, ntap);
    let nl = Rect::new(lx0, ny1 - enc - lc, lx0 + lc, ny1 - enc);
    c.rect(Layer::Licon1, nl);
    c.rect(Layer::Li1, Rect::new(lix0, nl.y0 - r.nm("li.5"), lix0 + li_w, h));
    // Implants around the taps only, psd.5a / nsd.5a past them and out to the side edges. They
    // stop short of the well edge so that a neighbour's nsdm (below the edge) and this cell's
    // nsdm (above it) never meet at a corner: they keep nsdm.1 / psdm.1 apart instead.
    let psdm = Rect::new(0, 0, w, ptap.y1 + r.nm("psd.5a"));
    let nsdm = Rect::new(0, ntap.y0 - r.nm("nsd.5a"), w, h);
    assert!(t.well_y - psdm.y1 >= r.nm("psdm.1") && nsdm.y0 - t.well_y >= r.nm("nsdm.1"), "tap implants clear of neighbours' implants");
    assert!(psdm.h() >= r.nm("psdm.2") && nsdm.h() >= r.nm("nsdm.2"));
    c.rect(Layer::Psdm, psdm);
    c.rect(Layer::Nsdm, nsdm);
    c
}

/// A filler of `sites` sites: rails, nwell and the logic cells' implants, so that wells, rails
/// and implants run on unbroken past it.
pub fn fill(r: &RuleTable, t: &Template, sites: i64, name: &str) -> Cell {
    let mut c = Cell::new(name, sites * t.site_w, t.row_h);
    c.lef_class = LefClass::CoreSpacer;
    c.port_order = vec!["VPWR".into(), "VGND".into()];
    frame(&mut c, r, t, Implants::Logic, false);
    c
}
