//! The cells of the current-starved ring (the first document, Section III-A): the stage, whose
//! pfet sources are a port of its own (the starved supply), and the header, whose binary-weighted
//! pfet branches feed that port from VPWR, each switched by one code bit (Figs. 9 and 10).
//!
//! Stage of f pfet fingers: one device row S g Y g S ... over the p diffusion, as the inverters
//! draw it, but the nfet is one finger (under the first gate only: the n diffusion ends at the
//! first drain column, and the other gates cross the p diffusion alone). The sources' p contacts
//! are the starved supply; with more than one source column a bar under the VPWR rail's li1 joins
//! them, over the drain columns whose p contacts keep to the lower row. The pfet gate may be
//! longer than the nfet's (`lp`): the gate line is `l` wide over the n diffusion and `lp` wide
//! from the poly-contact band up.
//!
//! Header: one row of pfet fingers S g D g S ... over one p diffusion, sources to VPWR, drains
//! the output. Branch k takes 2^k neighbouring gates, joined by a poly bar in the poly-contact
//! band with one contact over a source column; the code pin's li1 runs from there down. The
//! drain columns run down past the band to a bar along the cell's bottom, over the unused n half.
//! The columns between gates are wider than the contacted pitch needs (poly.7 + poly.4), so
//! that each finger's diffusion edge can move alone.

use crate::parts::{contact_rows, contacts, li_apart, npc, poly_apart, poly_contact, track, Bands, DeviceRow, Side, Span};
use crate::inv::{bulk_pins, start};
use crate::Template;
use anyhow::{ensure, Result};
use lucil_geom::spec::{CellDef, CellKind};
use lucil_geom::{Cell, Layer, PinDir, PinUse, Rect, RuleTable};

/// The current-starved stage: `fingers` pfet fingers (project key), one nfet finger.
pub fn csinv(r: &RuleTable, t: &Template, def: &CellDef) -> Result<Cell> {
    let name = def.name.as_str();
    ensure!(def.kind == CellKind::Starved, "{name}: the csinv generator draws a starved cell");
    let (wn, wp, l, lp) = (t.size(name, "wn")?, t.size(name, "wp")?, t.size(name, "l")?, t.size(name, "lp")?);
    ensure!(l >= r.nm("poly.1a") && lp >= l, "{name}: L below poly.1a, or the pfet's L below the nfet's");
    let f = t.count(name, "fingers")?;
    ensure!(f >= 1, "{name}: no finger");
    let b = Bands::new(r, t, wn, wp, name)?;
    let (li3, li5) = (r.nm("li.3"), r.nm("li.5"));
    // The row at the pfet's L: the contact columns keep licon.11 from the wider gate.
    let row = DeviceRow::new(r, lp, r.nm("difftap.3") / 2, f, &[]);
    let mut c = start(def, r, t, row.sites(r, t))?;
    let h = c.height;
    ensure!(row.diff.x0 >= r.nm("difftap.3") / 2 && c.width - row.diff.x1 >= r.nm("difftap.3") / 2, "{name}: diffusion nearer a side edge than half difftap.3");
    let (c0, c1) = (row.cols[0], row.cols[1]);
    // Diffusions: the p diffusion under every gate; the n diffusion from the first source column
    // to the first drain column (one nfet).
    let ndiff = Rect::new(row.diff.x0, b.nd.0, c1.x1 + r.nm("licon.5a"), b.nd.1);
    c.rect(Layer::Diff, ndiff);
    c.rect(Layer::Diff, Rect::new(row.diff.x0, b.pd.0, row.diff.x1, b.pd.1));
    // Gates: the first is the nfet's (L `l`, centred on the row's gate) below the band and the
    // pfet's (L `lp`) from the band up; the others the pfet's from the band up.
    for (k, g) in row.gates.iter().enumerate() {
        ensure!(g.x0 - row.diff.x0 >= r.nm("poly.7") && row.diff.x1 - g.x1 >= r.nm("poly.7"), "{name}: diffusion past a gate below poly.7");
        c.rect(Layer::Poly, Rect::new(g.x0, b.pad.0, g.x1, h - b.poly_y0));
        if k == 0 {
            let x0 = g.mid() - l / 2;
            ensure!(x0 - row.diff.x0 >= r.nm("poly.7") && ndiff.x1 - (x0 + l) >= r.nm("poly.7"), "{name}: n diffusion past the nfet gate below poly.7");
            c.rect(Layer::Poly, Rect::new(x0, b.poly_y0, x0 + l, b.pad.1));
        } else {
            ensure!(b.pad.0 - b.nd.1 >= r.nm("poly.4"), "{name}: a pfet-only gate nearer the n diffusion than poly.4");
        }
    }
    // Every gate joined in the band; the contact over the first source column, as the
    // inverters place it.
    let (g0, gl) = (row.gates[0], *row.gates.last().unwrap());
    c.rect(Layer::Poly, Rect::new(g0.x0, b.pad.0, gl.x1, b.pad.1));
    let pc = poly_contact(&mut c, r, &b, c0.x0.max(r.nm("npc.2") / 2 + r.nm("licon.15")))?;
    ensure!(pc.x1 + r.nm("licon.8") >= g0.x0, "{name}: the poly contact's pad does not reach the gate");
    npc(&mut c, r, &[pc])?;

    // Columns: sources (even) to VGND below (the first only: the nfet's) and to the starved
    // supply above; drains (odd) the output.
    let gap = b.gap_li(r);
    let p_low = *b.p_rows.iter().min().unwrap();
    let bar = Rect::new(c0.x0, b.li_hi - r.nm("li.1"), row.cols[row.cols.len() - 1 - (row.cols.len() % 2 == 0) as usize].x1, b.li_hi);
    let mut vs = Vec::new();
    let mut y_rects = Vec::new();
    for (k, col) in row.cols.iter().enumerate() {
        if k % 2 == 0 {
            let p = contacts(&mut c, r, &b, *col, Side::P);
            vs.push(Rect::new(col.x0, p.y0, col.x1, b.li_hi));
            if k == 0 {
                let n = contacts(&mut c, r, &b, *col, Side::N);
                c.rect(Layer::Li1, Rect::new(col.x0, 0, col.x1, n.y1));
            }
        } else {
            // A drain column under the bar keeps its p contacts to the lower row.
            let p = if f > 1 { contact_rows(&mut c, r, &[p_low], *col) } else { contacts(&mut c, r, &b, *col, Side::P) };
            if f > 1 {
                ensure!(bar.y0 - p.y1 >= li3, "{name}: a drain column's li1 nearer the starved-supply bar than li.3");
            }
            let y0 = if k == 1 { contacts(&mut c, r, &b, *col, Side::N).y0 } else { gap.0 };
            y_rects.push(Rect::new(col.x0, y0, col.x1, p.y1));
        }
    }
    if f > 1 {
        vs.push(bar);
    }
    // Y's first column widened, where it is off the vertical track through its site, to hold an
    // mcon on that track; more than one drain column: a bar between the diffusions joins them.
    let tr = track(r, t, c1.mid() / t.site_w);
    let y0 = y_rects[0];
    y_rects[0] = Rect::new(y0.x0.min(tr.x0), y0.y0, y0.x1.max(tr.x1), y0.y1);
    if y_rects.len() > 1 {
        let last = *y_rects.last().unwrap();
        let ybar = Rect::new(y_rects[0].x0, b.pc.0, last.x1, b.pc.1);
        ensure!(ybar.y0 >= gap.0 && ybar.y1 <= gap.1, "{name}: the output bar crosses a source column's li1 (li.3)");
        y_rects.push(ybar);
    }
    // A: li1 around the poly contact, in the band left of Y's first column.
    let a = Rect::new(li3 / 2, gap.0, y_rects[0].x0 - li3, gap.1);
    ensure!(a.contains(&pc.grow_xy(0, li5)), "{name}: A's li1 does not enclose its poly contact (li.5)");
    ensure!(a.area() >= r.area_nm2("li.6"), "{name}: A's li1 below li.6");
    for o in y_rects.iter().chain(vs.iter()) {
        li_apart(r, &a, o, name)?;
    }
    for y in &y_rects {
        for v in &vs {
            li_apart(r, y, v, name)?;
        }
    }
    ensure!(c.width - bar.x1 >= li3 / 2 && c.width - y_rects.iter().map(|y| y.x1).max().unwrap() >= li3 / 2, "{name}: li1 nearer the side edge than half li.3");
    let (a_name, y_name) = (def.inputs[0].as_str(), def.outputs[0].as_str());
    let s_name = def.starved_pin().unwrap();
    c.add_pin(a_name, PinDir::Input, PinUse::Signal, Layer::Li1, vec![a]);
    c.add_pin(y_name, PinDir::Output, PinUse::Signal, Layer::Li1, y_rects);
    c.add_pin(s_name, PinDir::Input, PinUse::Signal, Layer::Li1, vs);
    bulk_pins(&mut c, t);
    Ok(c)
}

/// The header: [header] bits branches of 1, 2, 4, ... unit fingers (W `wp`, L `l`).
pub fn header(r: &RuleTable, t: &Template, def: &CellDef) -> Result<Cell> {
    let name = def.name.as_str();
    ensure!(def.kind == CellKind::Header, "{name}: the header generator draws the header cell");
    let bits = t.project().header.bits as usize;
    ensure!(def.inputs.len() == bits, "{name}: {} code pins in the registry, {bits} bits in [header]", def.inputs.len());
    let (wp, l) = (t.size(name, "wp")?, t.size(name, "l")?);
    ensure!(l >= r.nm("poly.1a"), "{name}: L below poly.1a");
    // The bands of a row with this pfet; the n diffusion is not drawn (the header has no nfet).
    let b = Bands::new(r, t, r.nm("difftap.2.sc"), wp, name)?;
    let (li3, li5) = (r.nm("li.3"), r.nm("li.5"));
    let gates = (1usize << bits) - 1;
    // Every column between two gates is poly.7 + poly.4 wide (and on the grid): a finger's
    // diffusion edge may then move on its own, its step poly.7 past its own gate and poly.4
    // clear of the next, so that each finger's W can be changed alone and keep DRC (the lab's
    // W patches do so). The contacted pitch alone would leave licon.1 + 2 licon.11.
    let between = r.nm("licon.1") + 2 * r.nm("licon.11");
    let want = r.nm("poly.7") + r.nm("poly.4");
    let want = (want + 9) / 10 * 10;
    let extra: Vec<i64> = (0..gates).map(|k| if k == 0 { 0 } else { (want - between).max(0) }).collect();
    let row = DeviceRow::new(r, l, r.nm("difftap.3") / 2, gates, &extra);
    for w in row.gates.windows(2) {
        ensure!(w[1].x0 - w[0].x1 >= r.nm("poly.7") + r.nm("poly.4"), "{name}: a column between gates narrower than poly.7 + poly.4");
    }
    let mut c = start(def, r, t, row.sites(r, t))?;
    let h = c.height;
    ensure!(c.width - row.diff.x1 >= r.nm("difftap.3") / 2, "{name}: diffusion nearer a side edge than half difftap.3");
    c.rect(Layer::Diff, Rect::new(row.diff.x0, b.pd.0, row.diff.x1, b.pd.1));
    for g in &row.gates {
        ensure!(g.x0 - row.diff.x0 >= r.nm("poly.7") && row.diff.x1 - g.x1 >= r.nm("poly.7"), "{name}: diffusion past a gate below poly.7");
        c.rect(Layer::Poly, Rect::new(g.x0, b.pad.0, g.x1, h - b.poly_y0));
    }
    // The output bar along the bottom, li.3 above the VGND rail's li1.
    let bar = Rect::new(row.cols[1].x0, b.li_lo, row.cols[gates].x1, b.li_lo + r.nm("li.1"));
    let mut out = vec![bar];
    for (k, col) in row.cols.iter().enumerate() {
        let p = contacts(&mut c, r, &b, *col, Side::P);
        if k % 2 == 0 {
            c.rect(Layer::Li1, Rect::new(col.x0, p.y0, col.x1, h));
        } else {
            out.push(Rect::new(col.x0, bar.y0, col.x1, p.y1));
        }
    }
    // Branch k: gates 2^k - 1 .. 2^(k+1) - 2, joined in the band; its contact over the source
    // column just right of its first gate (column 2^k, a source: even for k >= 1; for k = 0,
    // column 0, moved right as far as npc needs), its pin's li1 from the band down to li.3 above
    // the output bar.
    let mut pcs = Vec::new();
    let mut bars: Vec<Rect> = Vec::new();
    let mut code = Vec::new();
    for k in 0..bits {
        let (first, last) = ((1usize << k) - 1, (1usize << (k + 1)) - 2);
        let col: Span = if k == 0 { row.cols[0] } else { row.cols[1 << k] };
        let x0 = if k == 0 { col.x0.max(r.nm("npc.2") / 2 + r.nm("licon.15")) } else { col.x0 };
        let pc = poly_contact(&mut c, r, &b, x0)?;
        let (g0, g1) = (row.gates[first], row.gates[last]);
        let pbar = Rect::new(g0.x0.min(pc.x0 - r.nm("licon.8")), b.pad.0, g1.x1.max(pc.x1 + r.nm("licon.8")), b.pad.1);
        ensure!(pc.x1 + r.nm("licon.8") >= g0.x0, "{name}: branch {k}'s contact pad does not reach its gate");
        for o in &bars {
            poly_apart(r, o, &pbar, name)?;
        }
        c.rect(Layer::Poly, pbar);
        bars.push(pbar);
        pcs.push(pc);
        let pin = Rect::new(pc.x0, bar.y1 + li3, pc.x1, pc.y1 + li5);
        ensure!(pin.y1 <= b.gap_li(r).1, "{name}: branch {k}'s pin li1 nearer the source contacts than li.3");
        for o in &out {
            li_apart(r, &pin, o, name)?;
        }
        for q in &code {
            li_apart(r, &pin, q, name)?;
        }
        ensure!(pin.area() >= r.area_nm2("li.6"), "{name}: branch {k}'s pin li1 below li.6");
        code.push(pin);
    }
    // Every poly bar keeps poly.2 from the gates it does not join.
    for (k, pbar) in bars.iter().enumerate() {
        let (first, last) = ((1usize << k) - 1, (1usize << (k + 1)) - 2);
        for (i, g) in row.gates.iter().enumerate() {
            if i < first || i > last {
                poly_apart(r, pbar, &Rect::new(g.x0, b.pad.0, g.x1, h - b.poly_y0), name)?;
            }
        }
    }
    npc(&mut c, r, &pcs)?;
    ensure!(c.width - bar.x1 >= li3 / 2, "{name}: li1 nearer the side edge than half li.3");
    for (k, pin) in code.into_iter().enumerate() {
        c.add_pin(&def.inputs[k], PinDir::Input, PinUse::Signal, Layer::Li1, vec![pin]);
    }
    c.add_pin(&def.outputs[0], PinDir::Output, PinUse::Signal, Layer::Li1, out);
    bulk_pins(&mut c, t);
    Ok(c)
}
