//! The inverters (one generator, a finger count), the two-stage buffer and the tie cells, drawn
//! from the parts of `parts.rs`.
//!
//! Inverter of f fingers: one device row S g Y g S ... over shared n and p diffusions, sources to
//! both rails, the drains' li1 joined by a bar between the diffusions, all gates joined by a poly
//! bar there, the poly contact over the first source column with the input A's li1 around it.
//!
//! Buffer: one device row D1 gA S g X g S: the first stage's drain D1, its gate gA, a shared
//! source, then the second stage (two fingers) whose gates take D1 through a poly contact placed
//! beside its first gate; A's poly contact stands left of D1, reached by a poly arm under D1's
//! li1. X's li1 steps right between the diffusions to keep li.3 from that contact's li1.
//!
//! Tie cells: a pfet (left, in the nwell) and an nfet (right) whose gates are each other's
//! drains: the pfet's gate is the nfet's drain, the nfet's gate the pfet's drain. The output is
//! a drain (never a rail): tiehi's HI is the pfet's drain, tielo's LO the nfet's drain.

use crate::parts::{self, contact_rows, contacts, li_apart, npc, poly_apart, poly_contact, rail_column, Bands, DeviceRow, Side, Span};
use crate::tap::{frame, Implants};
use crate::Template;
use anyhow::{ensure, Result};
use lucil_geom::spec::CellDef;
use lucil_geom::{Cell, LefClass, Layer, PinDir, PinUse, Rect, RuleTable};

fn sizes(t: &Template, name: &str) -> Result<(i64, i64, i64)> {
    Ok((t.size(name, "wn")?, t.size(name, "wp")?, t.size(name, "l")?))
}

/// A logic cell of the registry's row `def`, `sites` wide (the registry must agree), in the frame.
pub(crate) fn start(def: &CellDef, r: &RuleTable, t: &Template, sites: i64) -> Result<Cell> {
    ensure!(sites == def.sites as i64, "{}: the drawing needs {sites} sites, the registry says {}", def.name, def.sites);
    let mut c = Cell::new(&def.name, sites * t.site_w, t.row_h);
    c.lef_class = LefClass::Core;
    c.port_order = def.ports.clone();
    frame(&mut c, r, t, Implants::Logic, true);
    Ok(c)
}

/// The signal pins on li1 (an input, when the cell has one, and the output) and the bulk pins.
fn pins(c: &mut Cell, t: &Template, input: Option<(&str, Vec<Rect>)>, output: (&str, Vec<Rect>)) {
    if let Some((n, rects)) = input {
        c.add_pin(n, PinDir::Input, PinUse::Signal, Layer::Li1, rects);
    }
    c.add_pin(output.0, PinDir::Output, PinUse::Signal, Layer::Li1, output.1);
    bulk_pins(c, t);
}

/// The bulk pins: VPB on the nwell (upper half), VNB on the p-well (lower half).
pub(crate) fn bulk_pins(c: &mut Cell, t: &Template) {
    let (w, h) = (c.width, c.height);
    c.add_pin("VPB", PinDir::Inout, PinUse::Power, Layer::Nwell, vec![Rect::new(0, t.well_y, w, h)]);
    c.add_pin("VNB", PinDir::Inout, PinUse::Ground, Layer::Pwell, vec![Rect::new(0, 0, w, t.well_y)]);
}

/// The li1 of a drain column: its contacts in both diffusions and a strip joining them.
fn drain_column(c: &mut Cell, r: &RuleTable, b: &Bands, col: Span) -> Rect {
    let n = contacts(c, r, b, col, Side::N);
    let p = contacts(c, r, b, col, Side::P);
    Rect::new(col.x0, n.y0, col.x1, p.y1)
}

/// Inverter of `fingers` fingers (project key `fingers`), input and output named by the registry.
pub fn inv(r: &RuleTable, t: &Template, def: &CellDef) -> Result<Cell> {
    let name = def.name.as_str();
    let (wn, wp, l) = sizes(t, name)?;
    ensure!(l >= r.nm("poly.1a"), "{name}: L below poly.1a");
    let f = t.count(name, "fingers")?;
    ensure!(f >= 1, "{name}: no finger");
    let b = Bands::new(r, t, wn, wp, name)?;
    let row = DeviceRow::new(r, l, r.nm("difftap.3") / 2, f, &[]);
    let mut c = start(def, r, t, row.sites(r, t))?;
    row.draw(&mut c, r, &b)?;
    let (a_name, y_name) = (def.inputs[0].as_str(), def.outputs[0].as_str());

    let mut y_rects = Vec::new();
    for (k, col) in row.cols.iter().enumerate() {
        if k % 2 == 0 {
            rail_column(&mut c, r, &b, *col);
        } else {
            y_rects.push(drain_column(&mut c, r, &b, *col));
        }
    }
    // Y's first drain column widened, where it is off the vertical track through its site, to
    // hold an mcon on that track.
    let tr = parts::track(r, t, row.cols[1].mid() / t.site_w);
    let y0 = y_rects[0];
    y_rects[0] = Rect::new(y0.x0.min(tr.x0), y0.y0, y0.x1.max(tr.x1), y0.y1);
    // More than one drain column: a bar between the diffusions joins them over the sources.
    let gap = b.gap_li(r);
    if y_rects.len() > 1 {
        let last = y_rects.last().unwrap();
        let bar = Rect::new(y_rects[0].x0, b.pc.0, last.x1, b.pc.1);
        ensure!(bar.y0 >= gap.0 && bar.y1 <= gap.1, "{name}: the output bar crosses a source strap (li.3)");
        y_rects.push(bar);
    }
    // Poly: every gate joined between the diffusions; the contact over the first source column,
    // moved right as far as npc needs (half npc.2 from the edge), still on the first gate's pad.
    let g0 = row.gates[0];
    let gl = row.gates.last().unwrap();
    c.rect(Layer::Poly, Rect::new(g0.x0, b.pad.0, gl.x1, b.pad.1));
    let x0 = row.cols[0].x0.max(r.nm("npc.2") / 2 + r.nm("licon.15"));
    let pc = poly_contact(&mut c, r, &b, x0)?;
    ensure!(pc.x1 + r.nm("licon.8") >= g0.x0, "{name}: the poly contact's pad does not reach the gate");
    npc(&mut c, r, &[pc])?;
    // A: li1 around the poly contact, between the first source column's straps.
    let a = Rect::new(r.nm("li.3") / 2, gap.0, y_rects[0].x0 - r.nm("li.3"), gap.1);
    ensure!(a.contains(&pc.grow_xy(0, r.nm("li.5"))), "{name}: A's li1 does not enclose its poly contact (li.5)");
    ensure!(a.area() >= r.area_nm2("li.6"), "{name}: A's li1 below li.6");
    for y in &y_rects {
        li_apart(r, &a, y, name)?;
    }
    if y_rects.len() > 1 {
        li_apart(r, &y_rects[0], &Rect::new(row.cols[2].x0, 0, row.cols[2].x1, b.n_top(r)), name)?;
    }
    pins(&mut c, t, Some((a_name, vec![a])), (y_name, y_rects));
    Ok(c)
}

/// The buffer: a one-finger first stage and a second stage of `fingers` = 2 (project key), in one
/// device row D1 gA S g X g S.
pub fn buf(r: &RuleTable, t: &Template, def: &CellDef) -> Result<Cell> {
    let name = def.name.as_str();
    let (wn, wp, l) = sizes(t, name)?;
    ensure!(t.count(name, "fingers")? == 2, "{name}: the buffer generator draws a second stage of two fingers");
    let b = Bands::new(r, t, wn, wp, name)?;
    let lc = r.nm("licon.1");
    let (li3, li5) = (r.nm("li.3"), r.nm("li.5"));
    // A's poly contact as far left as npc allows; A's li1 from half li.3 off the edge to the
    // contact's right side; D1's column li.3 to the right of it.
    let a_pc_x0 = r.nm("npc.2") / 2 + r.nm("licon.15");
    let a_li = Rect::new(li3 / 2, b.gap_li(r).0, a_pc_x0 + lc, b.gap_li(r).1);
    let x0 = a_li.x1 + li3 - r.nm("licon.5a");
    // The second stage's contact: its pad poly.2 right of gA; X's li1 between the diffusions
    // li.3 right of that contact's li1, at most (gap between columns - li.3) right of X's column
    // (so that it keeps li.3 from the last source column): the space before g1 makes up the rest.
    let plain = DeviceRow::new(r, l, x0, 3, &[]);
    let ga = plain.gates[0];
    let in_x0 = ga.x1 + r.nm("poly.2") + r.nm("licon.8");
    let x_gap_x0 = in_x0 + lc + li3;
    let step_max = (plain.cols[3].x0 - plain.cols[2].x1) - li3;
    let extra = (x_gap_x0 - step_max - plain.cols[2].x0).max(0);
    let row = DeviceRow::new(r, l, x0, 3, &[0, extra, 0]);
    let mut c = start(def, r, t, row.sites(r, t))?;
    row.draw(&mut c, r, &b)?;
    let (a_name, x_name) = (def.inputs[0].as_str(), def.outputs[0].as_str());
    let (c0, c1, c2, c3) = (row.cols[0], row.cols[1], row.cols[2], row.cols[3]);
    let (g0, g1, g2) = (row.gates[0], row.gates[1], row.gates[2]);

    rail_column(&mut c, r, &b, c1);
    rail_column(&mut c, r, &b, c3);
    // D1 and its arm to the second stage's contact.
    let d1 = drain_column(&mut c, r, &b, c0);
    let in_pc = poly_contact(&mut c, r, &b, in_x0)?;
    let arm = Rect::new(c0.x0, in_pc.y0 - li5, in_pc.x1, in_pc.y1 + li5);
    let gap = b.gap_li(r);
    ensure!(arm.y0 >= gap.0 && arm.y1 <= gap.1, "{name}: D1's arm crosses a source strap (li.3)");
    c.rect(Layer::Li1, d1);
    c.rect(Layer::Li1, arm);
    // Poly: g1 and g2 joined between the diffusions, with the second stage's contact pad.
    c.rect(Layer::Poly, Rect::new(in_pc.x0 - r.nm("licon.8"), b.pad.0, g2.x1, b.pad.1));
    ensure!(in_pc.x1 + r.nm("licon.8") >= g1.x0, "{name}: the second stage's contact pad does not reach g1");
    let in_pad = Rect::new(in_pc.x0 - r.nm("licon.8"), b.pad.0, in_pc.x1 + r.nm("licon.8"), b.pad.1);
    poly_apart(r, &Rect::new(g0.x0, b.poly_y0, g0.x1, c.height - b.poly_y0), &in_pad, name)?;
    // A: its contact left of D1, an arm under D1's li1 to gA.
    let a_pc = poly_contact(&mut c, r, &b, a_pc_x0)?;
    c.rect(Layer::Poly, Rect::new(a_pc.x0 - r.nm("licon.8"), b.pad.0, g0.x1, b.pad.1));
    poly_apart(r, &Rect::new(a_pc.x0 - r.nm("licon.8"), b.pad.0, g0.x1, b.pad.1), &in_pad, name)?;
    npc(&mut c, r, &[a_pc, in_pc])?;
    ensure!(a_li.contains(&a_pc.grow_xy(0, li5)), "{name}: A's li1 does not enclose its poly contact (li.5)");
    li_apart(r, &a_li, &d1, name)?;
    // X: its drain column, with the part between the diffusions stepped right.
    let n = contacts(&mut c, r, &b, c2, Side::N);
    let p = contacts(&mut c, r, &b, c2, Side::P);
    let step = x_gap_x0 - c2.x0;
    ensure!(step <= step_max, "{name}: X's step past li.3 of the last source column");
    let x_mid = Rect::new(c2.x0 + step.max(0), n.y0, c2.x1 + step.max(0), p.y1);
    let x_rects = vec![n, x_mid, p];
    for x in &x_rects {
        li_apart(r, &arm, x, name)?;
    }
    pins(&mut c, t, Some((a_name, vec![a_li])), (x_name, x_rects));
    Ok(c)
}

/// A tie cell: the registry's function "1" makes a tie-high (output the pfet's drain), "0" a
/// tie-low (output the nfet's drain). Both draw the same devices.
pub fn tie(r: &RuleTable, t: &Template, def: &CellDef) -> Result<Cell> {
    let name = def.name.as_str();
    let (wn, wp, l) = sizes(t, name)?;
    let high = match def.function.as_str() {
        "1" => true,
        "0" => false,
        f => anyhow::bail!("{name}: the tie generator draws function \"1\" or \"0\", not {f:?}"),
    };
    let b = Bands::new(r, t, wn, wp, name)?;
    let (lc, li3, li5) = (r.nm("licon.1"), r.nm("li.3"), r.nm("li.5"));
    let half = r.nm("difftap.3") / 2;
    // The pfet row at the left edge, the nfet row at the right edge.
    let prow = DeviceRow::new(r, l, half, 1, &[]);
    let probe = DeviceRow::new(r, l, 0, 1, &[]);
    let sites = prow.sites(r, t).max(probe.sites(r, t));
    let mut c = start(def, r, t, sites)?;
    let nrow = DeviceRow::new(r, l, c.width - half - probe.diff.x1, 1, &[]);
    let h = c.height;
    c.rect(Layer::Diff, Rect::new(prow.diff.x0, b.pd.0, prow.diff.x1, b.pd.1));
    c.rect(Layer::Diff, Rect::new(nrow.diff.x0, b.nd.0, nrow.diff.x1, b.nd.1));
    let (gp, gn) = (prow.gates[0], nrow.gates[0]);
    // Gates: the pfet's from its diffusion down to its contact, the nfet's up to its contact.
    let gp_line = Rect::new(gp.x0, b.pad.0, gp.x1, h - b.poly_y0);
    let gn_line = Rect::new(gn.x0, b.poly_y0, gn.x1, b.pad.1);
    c.rect(Layer::Poly, gp_line);
    c.rect(Layer::Poly, gn_line);
    // The pfet gate's contact centred on its gate; the nfet gate's as far right as npc allows.
    let gp_pc = poly_contact(&mut c, r, &b, gp.mid() - lc / 2)?;
    let gn_x0 = (c.width - r.nm("npc.2") / 2 - r.nm("licon.15") - lc).min(nrow.cols[1].x0);
    let gn_pc = poly_contact(&mut c, r, &b, gn_x0)?;
    let gn_pad = Rect::new(gn.x0, b.pad.0, gn_pc.x1 + r.nm("licon.8"), b.pad.1);
    c.rect(Layer::Poly, gn_pad);
    let gp_pad = gp_pc.grow_xy(r.nm("licon.8"), r.nm("licon.8a"));
    poly_apart(r, &gp_pad, &gn_line, name)?;
    poly_apart(r, &gp_pad, &gn_pad, name)?;
    npc(&mut c, r, &[gp_pc, gn_pc])?;

    // Rails: the nfet's source column (right) and the pfet's (right), the latter with its top
    // contact only, leaving room under it for the pfet drain's li1 to pass.
    let ns = contacts(&mut c, r, &b, nrow.cols[1], Side::N);
    c.rect(Layer::Li1, Rect::new(nrow.cols[1].x0, 0, nrow.cols[1].x1, ns.y1));
    let top = *b.p_rows.iter().max().unwrap();
    let ps = contact_rows(&mut c, r, &[top], prow.cols[1]);
    c.rect(Layer::Li1, Rect::new(prow.cols[1].x0, ps.y0, prow.cols[1].x1, h));
    // The nfet's drain (net N): its column up to the pfet gate's contact.
    let nd = contacts(&mut c, r, &b, nrow.cols[0], Side::N);
    let n_strip = Rect::new(nrow.cols[0].x0, nd.y0, nrow.cols[0].x1, gp_pc.y1 + li5);
    let n_arm = Rect::new(gp_pc.x0, gp_pc.y0 - li5, nrow.cols[0].x1, gp_pc.y1 + li5);
    // The pfet's drain (net P): its column, a bar over the pfet's source column (under that
    // column's one contact), down to the nfet gate's contact. The strip there holds an mcon on the
    // last site's vertical track.
    let pd = contacts(&mut c, r, &b, prow.cols[0], Side::P);
    let (bar_y0, bar_y1) = (n_arm.y1 + li3, n_arm.y1 + li3 + r.nm("li.1"));
    let tr = parts::track(r, t, c.width / t.site_w - 1);
    let p_strip = Rect::new(gn_pc.x0.min(tr.x0), gn_pc.y0 - li5, gn_pc.x1.max(tr.x1), bar_y1);
    let bar = Rect::new(prow.cols[0].x0, bar_y0, p_strip.x1, bar_y1);
    let p_col = Rect::new(prow.cols[0].x0, bar.y0, prow.cols[0].x1, pd.y1);
    ensure!(ps.y0 - bar.y1 >= li3, "{name}: the pfet drain's bar under the source contact below li.3");
    ensure!(c.width - p_strip.x1 >= li3 / 2, "{name}: li1 nearer the side edge than half li.3");
    let n_net = vec![n_strip, n_arm];
    let p_net = vec![p_col, bar, p_strip];
    for a in &n_net {
        for q in &p_net {
            li_apart(r, a, q, name)?;
        }
        li_apart(r, a, &Rect::new(nrow.cols[1].x0, 0, nrow.cols[1].x1, ns.y1), name)?;
    }
    for q in &p_net {
        li_apart(r, q, &Rect::new(nrow.cols[1].x0, 0, nrow.cols[1].x1, ns.y1), name)?;
    }
    let out = def.outputs[0].as_str();
    let (pin, other) = if high { (p_net, n_net) } else { (n_net, p_net) };
    for o in other {
        c.rect(Layer::Li1, o);
    }
    pins(&mut c, t, None, (out, pin));
    Ok(c)
}
