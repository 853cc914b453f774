//! The inverter: one nfet below the well edge, one pfet above, a shared gate, the input A on a
//! li1 strip at the left and the output Y on a li1 strip at the right.

use crate::tap::{frame, Implants};
use crate::Template;
use anyhow::{ensure, Result};
use lucil_geom::{Cell, LefClass, Layer, PinDir, PinUse, Rect, RuleTable};

pub fn inv(r: &RuleTable, t: &Template, name: &str) -> Result<Cell> {
    let wn = t.size(name, "wn")?;
    let wp = t.size(name, "wp")?;
    let l = t.size(name, "l")?;
    ensure!(l >= r.nm("poly.1a"), "{name}: L below poly.1a");
    ensure!(wn >= r.nm("difftap.2.sc"), "{name}: nfet W below difftap.2 under areaid.sc");
    ensure!(wp >= r.nm("difftap.2.sc"), "{name}: pfet W below difftap.2 under areaid.sc");
    let sites = 3;
    let (w, h) = (sites * t.site_w, t.row_h);
    let mut c = Cell::new(name, w, h);
    c.lef_class = LefClass::Core;
    c.port_order = ["A", "Y", "VPWR", "VGND", "VPB", "VNB"].iter().map(|s| s.to_string()).collect();
    frame(&mut c, r, t, Implants::Logic, true);

    let lc = r.nm("licon.1");
    let li_w = r.nm("li.1");
    let li_sp = r.nm("li.3");
    let li_enc = r.nm("li.5");
    let dsp_half = r.nm("difftap.3") / 2;
    // Lowest y a signal li1 shape may take: clear of the li1 rail strip by li.3.
    let li_lo = li_w / 2 + li_sp;
    let li_hi = h - li_lo;

    // Columns from the right edge leftward: drain contact, gate, source contact.
    let diff_x1 = w - dsp_half;
    let drain_x1 = diff_x1 - r.nm("licon.5a");
    let drain_x0 = drain_x1 - lc;
    let gate_x1 = drain_x0 - r.nm("licon.11");
    let gate_x0 = gate_x1 - l;
    let src_x1 = gate_x0 - r.nm("licon.11");
    let src_x0 = src_x1 - lc;
    let diff_x0 = src_x0 - r.nm("licon.5a");
    ensure!(gate_x0 - diff_x0 >= r.nm("poly.7"), "{name}: diffusion past the gate below poly.7");

    // Rows: poly ends half poly.2 off the row edge (rows mirror), gate end cap poly.8.
    let poly_y0 = r.nm("poly.2") / 2;
    let nd_y0 = poly_y0 + r.nm("poly.8");
    let nd_y1 = nd_y0 + wn;
    let pd_y1 = h - nd_y0;
    let pd_y0 = pd_y1 - wp;
    ensure!(t.well_y - nd_y1 >= r.nm("difftap.9"), "{name}: nfet W {wn} nm too wide for the row (difftap.9)");
    ensure!(pd_y0 - t.well_y >= r.nm("difftap.8"), "{name}: pfet W {wp} nm too wide for the row (difftap.8)");

    // Poly contact: as high as licon.9 to the psdm edge allows, in the source column.
    let pc_y1 = t.well_y - r.nm("licon.9");
    let pc_y0 = pc_y1 - lc;
    ensure!(pc_y0 - nd_y1 >= r.nm("licon.14"), "{name}: poly contact to n diffusion below licon.14");
    ensure!(pd_y0 - pc_y1 >= r.nm("licon.14") + r.nm("psd.5a"), "{name}: poly contact to p diffusion");
    let pc = Rect::new(src_x0, pc_y0, src_x1, pc_y1);
    let pad = pc.grow_xy(r.nm("licon.8a"), r.nm("licon.8"));
    ensure!(pad.x1 >= gate_x0, "{name}: poly pad does not reach the gate");
    ensure!(pad.y0 - nd_y1 >= r.nm("poly.4") && pd_y0 - pad.y1 >= r.nm("poly.4"), "{name}: poly pad to diffusion below poly.4");

    // Diffusions and gate.
    c.rect(Layer::Diff, Rect::new(diff_x0, nd_y0, diff_x1, nd_y1));
    c.rect(Layer::Diff, Rect::new(diff_x0, pd_y0, diff_x1, pd_y1));
    c.rect(Layer::Poly, Rect::new(gate_x0, poly_y0, gate_x1, h - poly_y0));
    c.rect(Layer::Poly, pad);
    c.rect(Layer::Licon1, pc);
    c.rect(Layer::Npc, pc.grow(r.nm("licon.15")));

    // Diffusion contacts: a column of licons, pitch licon.1 + licon.2, each kept li.5 clear of
    // the li1 limits and licon.5a inside its diffusion.
    let pitch = lc + r.nm("licon.2");
    let mut n_contacts = Vec::new();
    let mut y = (nd_y0 + r.nm("licon.5c")).max(li_lo + li_enc);
    while y + lc <= nd_y1 - r.nm("licon.5a") {
        n_contacts.push(y);
        y += pitch;
    }
    let mut p_contacts = Vec::new();
    let mut y1 = (pd_y1 - r.nm("licon.5c")).min(li_hi - li_enc);
    while y1 - lc >= pd_y0 + r.nm("licon.5a") {
        p_contacts.push(y1 - lc);
        y1 -= pitch;
    }
    ensure!(!n_contacts.is_empty() && !p_contacts.is_empty(), "{name}: no room for a diffusion contact");
    for &x0 in &[src_x0, drain_x0] {
        for &y0 in n_contacts.iter().chain(p_contacts.iter()) {
            c.rect(Layer::Licon1, Rect::new(x0, y0, x0 + lc, y0 + lc));
        }
    }
    let n_top = n_contacts.iter().max().unwrap() + lc + li_enc;
    let p_bot = p_contacts.iter().min().unwrap() - li_enc;
    // Sources to the rails on li1.
    c.rect(Layer::Li1, Rect::new(src_x0, 0, src_x1, n_top));
    c.rect(Layer::Li1, Rect::new(src_x0, p_bot, src_x1, h));

    // Output Y: one strip over both drain columns, widened right to hold an mcon on the
    // vertical track through the last site's centre where the rules allow.
    let track_x = w - t.site_w / 2;
    let y_x1 = (track_x + r.nm("ct.1") / 2).min(w - li_sp / 2);
    let y_strip = Rect::new(drain_x0, li_lo, y_x1.max(drain_x1), li_hi);
    // Input A: a strip on the first site's track, and an arm to the poly contact.
    let a_x0 = t.site_w / 2 - li_w / 2;
    let a_strip = Rect::new(a_x0, li_lo, a_x0 + li_w, li_hi);
    let a_arm = Rect::new(a_x0, pc_y0, src_x1 + li_enc, pc_y1);
    ensure!(y_strip.x0 - a_arm.x1 >= li_sp, "{name}: A arm to Y below li.3");
    ensure!(a_arm.y0 - n_top >= li_sp && p_bot - a_arm.y1 >= li_sp, "{name}: A arm to the source straps below li.3");
    ensure!(src_x0 - a_strip.x1 >= li_sp, "{name}: A strip to the source straps below li.3");
    ensure!(a_x0 >= li_sp / 2 && w - y_strip.x1 >= li_sp / 2, "{name}: li1 too near a side edge for abutment");
    c.add_pin("A", PinDir::Input, PinUse::Signal, Layer::Li1, vec![a_strip, a_arm]);
    c.add_pin("Y", PinDir::Output, PinUse::Signal, Layer::Li1, vec![y_strip]);
    // Bulk pins: nwell (VPB) and the substrate under the n half (VNB).
    c.add_pin("VPB", PinDir::Inout, PinUse::Power, Layer::Nwell, vec![Rect::new(0, t.well_y, w, h)]);
    c.add_pin("VNB", PinDir::Inout, PinUse::Ground, Layer::Pwell, vec![Rect::new(0, 0, w, t.well_y)]);
    Ok(c)
}
