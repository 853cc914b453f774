//! The D latches: `dlat_p` (transparent while GATE is high) and `dlat_n` (transparent while
//! GATE_N is low), drawn from the rule table on the row template (schematics:
//! labs/dlat_p/dlat_p.spice, labs/dlat_n/dlat_n.spice).
//!
//! Two diffusion groups, each one n and one p diffusion of the row's bands:
//!
//! ```text
//!   group A:  [K] g0 [R] c1 . c2 [X] c3 . c4 [R]        group B:  [Y] g5 [R] g6 [Q]
//! ```
//! - `[..]` a contacted column, `.` a series node (no contact), `g`/`c` a gate column.
//! - I0, the clock's inverter: g0 (the clock pin) with its output K at the left end.
//! - C1, the input stage: c1 (D) and c2 (its clocked pair), sharing X with C2.
//! - C2, the keeper: c3 (its clocked pair) and c4 (Y).
//! - I1 and I2 (group B): g5 and g6 both take X; Y = !X feeds the keeper, Q = !X is the output.
//!
//! c2 and c3 are split gates: each carries one clock phase on its nfet and the other on its pfet.
//! A split gate's nfet half takes its contact in the poly-contact band straight above its
//! diffusion; its pfet half stops poly.2 above that contact's pad and runs sideways (a poly jog
//! between the band and the pfet diffusion, poly.4 clear of it) to a contact of its own. c2's pfet
//! half jogs right over X and joins c3's nfet half on one pad (both are the same clock phase); c3's
//! pfet half jogs right to its own contact before c4. Seven poly contacts in the band: g0, D,
//! c2's nfet half, the shared pad, c3's pfet half, c4 and X (on a poly bar that joins g5 and g6,
//! in the diffusion break between the groups).
//!
//! Routing, li1 and met1 (met1 only on nets that have no pin, so that every pin's li1 keeps a
//! place for the router's mcon):
//! - the clock pin: li1 from g0's contact along a track above the band (U) to c2's nfet half;
//!   met1 track B above the band from there to c3's pfet half (dlat_p). In dlat_n the clock pin
//!   feeds the shared pad instead: U to a riser before X, then B to the shared pad.
//! - the inverted clock K: met1 track A below the band from K's column to its two contacts.
//! - X: its column's li1 from n to p diffusion; met1 track L over the n diffusion to a li1 stub in
//!   the break that holds the contact of the g5/g6 bar.
//! - Y: met1 track A from c4's contact to group B's Y column (right of K's segment).
//! - D: li1 from its contact down over c1's series node to the n diffusion's height, where met1
//!   is free above it for the router.
//! Every spacing between two nets on poly, li1, licon, mcon and met1 is checked after drawing.

use crate::inv::{bulk_pins, start};
use crate::parts::{Bands, Span};
use crate::Template;
use anyhow::{bail, ensure, Result};
use lucil_geom::spec::{CellDef, CellKind};
use lucil_geom::{Cell, Layer, PinDir, PinUse, Rect, RuleTable};

/// A shape with the net it belongs to (None for shapes of no net: diffusion, implants).
struct Drawn {
    layer: Layer,
    net: String,
    r: Rect,
}

struct Plan {
    shapes: Vec<Drawn>,
    /// The poly contacts' licons, for the one npc over them.
    pcs: Vec<Rect>,
}

impl Plan {
    fn add(&mut self, layer: Layer, net: &str, r: Rect) {
        self.shapes.push(Drawn { layer, net: net.to_string(), r });
    }

    /// A poly contact in the band at `x0` with its pad (licon.8 to the sides, licon.8a above and
    /// below); returns the licon.
    fn pc(&mut self, k: &Ctx, net: &str, x0: i64) -> Rect {
        let lic = Rect::new(x0, k.b.pc.0, x0 + k.lc, k.b.pc.1);
        self.add(Layer::Licon1, net, lic);
        self.add(Layer::Poly, net, Rect::new(x0 - k.l8, k.b.pad.0, x0 + k.lc + k.l8, k.b.pad.1));
        self.pcs.push(lic);
        lic
    }

    /// The licons of a column in the n (or p) diffusion; returns the li1 over them (li.5 above
    /// and below), not drawn.
    fn dcon(&mut self, k: &Ctx, net: &str, s: Span, side_n: bool) -> Rect {
        let rs = if side_n { &k.b.n_rows } else { &k.b.p_rows };
        for &y in rs {
            self.add(Layer::Licon1, net, Rect::new(s.x0, y, s.x1, y + k.lc));
        }
        Rect::new(s.x0, rs.iter().min().unwrap() - k.li5, s.x1, rs.iter().max().unwrap() + k.lc + k.li5)
    }

    /// A drain column: contacts in both diffusions and a li1 strip between them.
    fn strip(&mut self, k: &Ctx, net: &str, s: Span) -> Rect {
        let n = self.dcon(k, net, s, true);
        let q = self.dcon(k, net, s, false);
        let r = Rect::new(s.x0, n.y0, s.x1, q.y1);
        self.add(Layer::Li1, net, r);
        r
    }

    /// A rail column: contacts in both diffusions and straps to both rails.
    fn rails(&mut self, k: &Ctx, s: Span) {
        let n = self.dcon(k, "VGND", s, true);
        let q = self.dcon(k, "VPWR", s, false);
        self.add(Layer::Li1, "VGND", Rect::new(s.x0, 0, s.x1, n.y1));
        self.add(Layer::Li1, "VPWR", Rect::new(s.x0, q.y0, s.x1, k.h));
    }

    fn mcon(&mut self, k: &Ctx, net: &str, x0: i64, y: (i64, i64)) {
        self.add(Layer::Mcon, net, Rect::new(x0, y.0, x0 + k.ct, y.1));
    }

    /// A met1 track from the mcon at `xa` to the one at `xb` (m1.5 past each end, m1.4 above
    /// and below).
    fn m1(&mut self, k: &Ctx, net: &str, xa: i64, xb: i64, y: (i64, i64)) {
        self.add(Layer::Met1, net, Rect::new(xa - k.m15, y.0 - k.m14, xb + k.ct + k.m15, y.1 + k.m14));
    }

    /// Every pair of shapes of different nets on a layer keeps the layer's spacing rule
    /// (Euclidean, as the decks measure) and no two overlap.
    fn check(&self, r: &RuleTable, name: &str) -> Result<()> {
        for (layer, rule) in [(Layer::Poly, "poly.2"), (Layer::Li1, "li.3"), (Layer::Met1, "m1.2"), (Layer::Licon1, "licon.2"), (Layer::Mcon, "ct.2")] {
            let s = r.nm(rule);
            let v: Vec<&Drawn> = self.shapes.iter().filter(|d| d.layer == layer).collect();
            for (i, a) in v.iter().enumerate() {
                for b in &v[i + 1..] {
                    if a.net == b.net {
                        continue;
                    }
                    let dx = (b.r.x0 - a.r.x1).max(a.r.x0 - b.r.x1).max(0);
                    let dy = (b.r.y0 - a.r.y1).max(a.r.y0 - b.r.y1).max(0);
                    if dx * dx + dy * dy < s * s {
                        bail!("{name}: {} of {} {:?} and of {} {:?} closer than {rule}", layer.name(), a.net, a.r, b.net, b.r);
                    }
                }
            }
        }
        Ok(())
    }
}

/// The nets of a latch's clock: the pin (GATE or GATE_N) and I0's output.
struct Clocks<'a> {
    pin: &'a str,
    inv: &'a str,
    /// dlat_p: the pin drives c2's nfet half and c3's pfet half (the input stage's nfet clock and
    /// the keeper's pfet clock), the inverted clock the shared pad. dlat_n: the other way round.
    pin_on_split_ends: bool,
}

/// The rule values and the vertical plan both latch drawings share.
struct Ctx {
    b: Bands,
    l: i64,
    lc: i64,
    gs: i64,
    p2: i64,
    l8: i64,
    l8a: i64,
    li3: i64,
    li5: i64,
    d5a: i64,
    dt3: i64,
    ct: i64,
    m14: i64,
    m15: i64,
    h: i64,
    /// The poly jog that carries a clocked pfet half sideways: poly.2 above the band's pads,
    /// poly.4 below the pfet diffusion.
    jog: (i64, i64),
    /// A contact's li1 in the band: the licon with li.5 above and below.
    band_li: (i64, i64),
    /// U: li1 li.3 above the band's li1.
    u: (i64, i64),
    /// The mcons of the met1 tracks: A and B at the bottom and top of the channel between the
    /// diffusion contacts' li1 (gap_li); L and H over the n and p contacts, m1.2 from the rails.
    a_mc: (i64, i64),
    b_mc: (i64, i64),
    l_mc: (i64, i64),
    h_mc: (i64, i64),
}

impl Ctx {
    fn new(r: &RuleTable, t: &Template, def: &CellDef) -> Result<Ctx> {
        let name = def.name.as_str();
        let (wn, wp, l) = (t.size(name, "wn")?, t.size(name, "wp")?, t.size(name, "l")?);
        ensure!(l >= r.nm("poly.1a"), "{name}: L below poly.1a");
        let b = Bands::new(r, t, wn, wp, name)?;
        let (lc, li3, li5, ct) = (r.nm("licon.1"), r.nm("li.3"), r.nm("li.5"), r.nm("ct.1"));
        let (m12, m14, m15) = (r.nm("m1.2"), r.nm("m1.4"), r.nm("m1.5"));
        let (p2, h) = (r.nm("poly.2"), t.row_h);
        let jog = (b.pad.1 + p2, b.pad.1 + p2 + l);
        ensure!(b.pd.0 - jog.1 >= r.nm("poly.4"), "{name}: pfet W {wp} nm leaves no room for the clock's poly jog (poly.4)");
        let band_li = (b.pc.0 - li5, b.pc.1 + li5);
        let (gap_lo, gap_hi) = b.gap_li(r);
        let u = (band_li.1 + li3, band_li.1 + li3 + r.nm("li.1"));
        ensure!(u.1 + li3 <= b.p_bot(r), "{name}: no room for the li1 track above the band");
        let a_mc = (gap_lo, gap_lo + ct);
        let b_mc = (gap_hi - ct, gap_hi);
        ensure!(a_mc.1 <= band_li.1 && b_mc.0 >= band_li.0, "{name}: met1 tracks out of the band's reach");
        let l_mc = (t.rail_w / 2 + m12 + m14, t.rail_w / 2 + m12 + m14 + ct);
        let h_mc = (h - t.rail_w / 2 - m12 - m14 - ct, h - t.rail_w / 2 - m12 - m14);
        ensure!(l_mc.0 >= b.n_rows[0] - li5 && l_mc.1 <= b.n_top(r), "{name}: met1 track L's mcon off the n contacts' li1");
        ensure!(h_mc.0 >= b.p_bot(r) && h_mc.1 <= b.p_rows[0] + lc + li5, "{name}: met1 track H's mcon off the p contacts' li1");
        let m1_of = |mc: (i64, i64)| (mc.0 - m14, mc.1 + m14);
        for (x, y) in [(l_mc, a_mc), (a_mc, b_mc), (b_mc, h_mc)] {
            ensure!(m1_of(y).0 - m1_of(x).1 >= m12, "{name}: met1 tracks closer than m1.2");
        }
        ensure!(m1_of(l_mc).0 - t.rail_w / 2 >= m12 && h - t.rail_w / 2 - m1_of(h_mc).1 >= m12, "{name}: met1 track L or H to a rail below m1.2");
        Ok(Ctx { b, l, lc, gs: r.nm("licon.11"), p2, l8: r.nm("licon.8"), l8a: r.nm("licon.8a"), li3, li5, d5a: r.nm("licon.5a"), dt3: r.nm("difftap.3"), ct, m14, m15, h, jog, band_li, u, a_mc, b_mc, l_mc, h_mc })
    }
    fn up(&self, lic: Rect, y1: i64) -> Rect {
        Rect::new(lic.x0, self.band_li.0, lic.x1, y1)
    }
    fn down(&self, lic: Rect, y0: i64) -> Rect {
        Rect::new(lic.x0, y0, lic.x1, self.band_li.1)
    }
}

/// The clocked pairs' columns, from c2 (placed by the caller) to c4: c2, X's column, the shared
/// pad's riser, contact and pad, c3, c3's pfet half's contact, c4 and its contact (lower-left x
/// of each licon).
struct Core {
    c2: Span,
    c2_pc: i64,
    x_col: Span,
    riser: Span,
    sh_pc: i64,
    c3: Span,
    sh_pad: Rect,
    c3p_pc: i64,
    c4: Span,
    c4_pc: i64,
}

impl Core {
    /// The plan from c2 (its gate at `c2_x0`): c2's contact centred on it; X's column li.3 right
    /// of that contact's li1; the shared pad poly.2 right of c2's nfet pad, c2's pfet half coming
    /// down onto it through a riser at its left end (over X's column), its contact li.3 right of
    /// X's li1, c3 poly.2 right of the riser under the pad's right end; c3's pfet half's contact
    /// poly.2 right of the shared pad; c4's contact's pad poly.2 right of that one's.
    fn plan(k: &Ctx, c2_x0: i64, name: &str) -> Result<Core> {
        let (lc, l, l8, p2, li3, gs) = (k.lc, k.l, k.l8, k.p2, k.li3, k.gs);
        let gate = |x: i64| Span { x0: x, x1: x + l };
        let centred = |g: Span| g.mid() - lc / 2;
        let c2 = gate(c2_x0);
        let c2_pc = centred(c2);
        let x_col = Span { x0: c2_pc + lc + li3, x1: c2_pc + lc + li3 + lc };
        ensure!(x_col.x0 >= c2.x1 + gs, "{name}: X's contacts closer to c2 than licon.11");
        let riser = Span { x0: c2_pc + lc + l8 + p2, x1: c2_pc + lc + l8 + p2 + l };
        let sh_pc = (x_col.x1 + li3).max(riser.x0 + l8);
        let c3 = gate(round5((riser.x1 + p2).max(x_col.x1 + gs)));
        let sh_pad = Rect::new(riser.x0, k.b.pad.0, (sh_pc + lc + l8).max(c3.x1), k.b.pad.1);
        ensure!(sh_pad.x0 - (c2_pc + lc + l8) >= p2, "{name}: the shared pad closer than poly.2 to c2's nfet pad");
        let c3p_pc = sh_pad.x1 + p2 + l8;
        let c4 = gate(round5(c3p_pc + lc + l8 + p2 + l8 + lc / 2 - l / 2).max(c3p_pc + lc + l8 + p2));
        let c4_pc = centred(c4);
        Ok(Core { c2, c2_pc, x_col, riser, sh_pc, c3, sh_pad, c3p_pc, c4, c4_pc })
    }

    /// The split gates' poly: c2's nfet half up to its pad (net `split_end`), its pfet half down
    /// to the jog, right over X, down the riser onto the shared pad (net `shared`), which c3's
    /// nfet half joins; c3's pfet half down to the jog, right, down onto its own pad
    /// (`split_end`). Returns the licons of c2's nfet half, the shared pad and c3's pfet half.
    fn draw(&self, p: &mut Plan, k: &Ctx, split_end: &str, shared: &str) -> (Rect, Rect, Rect) {
        let (b, l, lc, jog) = (&k.b, k.l, k.lc, k.jog);
        let (top, bot) = (k.h - b.poly_y0, b.poly_y0);
        p.add(Layer::Poly, split_end, Rect::new(self.c2.x0, bot, self.c2.x1, b.pad.1));
        let c2_lic = p.pc(k, split_end, self.c2_pc);
        p.add(Layer::Poly, shared, Rect::new(self.c2.x0, jog.0, self.c2.x1, top));
        p.add(Layer::Poly, shared, Rect::new(self.c2.x0, jog.0, self.riser.x1, jog.1));
        p.add(Layer::Poly, shared, Rect::new(self.riser.x0, b.pad.1 - k.l8a, self.riser.x1, jog.1));
        let sh_lic = p.pc(k, shared, self.sh_pc);
        p.add(Layer::Poly, shared, self.sh_pad);
        p.add(Layer::Poly, shared, Rect::new(self.c3.x0, bot, self.c3.x1, b.pad.1));
        p.add(Layer::Poly, split_end, Rect::new(self.c3.x0, jog.0, self.c3.x1, top));
        let c3_riser = Span { x0: self.c3p_pc + lc / 2 - l / 2, x1: self.c3p_pc + lc / 2 - l / 2 + l };
        p.add(Layer::Poly, split_end, Rect::new(self.c3.x0, jog.0, c3_riser.x1, jog.1));
        p.add(Layer::Poly, split_end, Rect::new(c3_riser.x0, b.pad.1 - k.l8a, c3_riser.x1, jog.1));
        let c3p_lic = p.pc(k, split_end, self.c3p_pc);
        (c2_lic, sh_lic, c3p_lic)
    }
}

/// The end of a latch's drawing: every spacing between nets checked (the rails' li1 strips and
/// met1 that the frame draws among them), every shape half its spacing rule from the side edges,
/// then drawn: the pins' li1 (the registry's inputs and output) through their pins, the rest as
/// shapes; the npc over the poly contacts; the bulk pins.
fn finish(mut c: Cell, r: &RuleTable, t: &Template, k: &Ctx, mut p: Plan, def: &CellDef) -> Result<Cell> {
    let (name, w, h) = (def.name.as_str(), c.width, k.h);
    crate::parts::npc(&mut c, r, &p.pcs)?;
    let lw = r.nm("li.1");
    p.add(Layer::Li1, "VGND", Rect::new(0, -lw / 2, w, lw / 2));
    p.add(Layer::Li1, "VPWR", Rect::new(0, h - lw / 2, w, h + lw / 2));
    p.add(Layer::Met1, "VGND", Rect::new(0, -t.rail_w / 2, w, t.rail_w / 2));
    p.add(Layer::Met1, "VPWR", Rect::new(0, h - t.rail_w / 2, w, h + t.rail_w / 2));
    p.check(r, name)?;
    for d in &p.shapes {
        let rule = match d.layer {
            Layer::Poly => "poly.2",
            Layer::Li1 => "li.3",
            Layer::Met1 => "m1.2",
            _ => continue,
        };
        if d.net == "VGND" || d.net == "VPWR" {
            continue;
        }
        ensure!(d.r.x0 >= r.nm(rule) / 2 && w - d.r.x1 >= r.nm(rule) / 2, "{name}: {} of {} nearer a side edge than half {rule}", d.layer.name(), d.net);
    }
    let pins: Vec<&str> = def.inputs.iter().chain(&def.outputs).map(String::as_str).collect();
    for d in &p.shapes {
        let frame_drawn = (d.layer == Layer::Li1 || d.layer == Layer::Met1) && (d.net == "VGND" || d.net == "VPWR") && (d.r.y0 < 0 || d.r.y1 > h);
        if frame_drawn || (d.layer == Layer::Li1 && pins.contains(&d.net.as_str())) {
            continue;
        }
        c.rect(d.layer, d.r);
    }
    let li_of = |net: &str| -> Vec<Rect> { p.shapes.iter().filter(|d| d.layer == Layer::Li1 && d.net == net).map(|d| d.r).collect() };
    for i in &def.inputs {
        c.add_pin(i, PinDir::Input, PinUse::Signal, Layer::Li1, li_of(i));
    }
    // The output's text at the middle of its tallest li1 (its drain strip).
    let mut q = li_of(&def.outputs[0]);
    q.sort_by_key(|r| std::cmp::Reverse(r.h()));
    c.add_pin(&def.outputs[0], PinDir::Output, PinUse::Signal, Layer::Li1, q);
    bulk_pins(&mut c, t);
    Ok(c)
}

/// A latch of the registry's row `def` (kind latch, function IQ): dlat_p or dlat_n.
pub fn latch(r: &RuleTable, t: &Template, def: &CellDef) -> Result<Cell> {
    let name = def.name.as_str();
    ensure!(def.kind == CellKind::Latch, "{name}: the latch generator draws a latch");
    if !def.clear.is_empty() {
        return latch_r(r, t, def);
    }
    let (d_pin, q_pin) = (def.inputs[0].as_str(), def.outputs[0].as_str());
    let clocks = match def.enable.as_str() {
        e if !e.starts_with('!') && def.inputs.get(1).map(String::as_str) == Some(e) => Clocks { pin: &def.inputs[1], inv: "K", pin_on_split_ends: true },
        e if e.starts_with('!') && def.inputs.get(1).map(String::as_str) == Some(&e[1..]) => Clocks { pin: &def.inputs[1], inv: "K", pin_on_split_ends: false },
        e => bail!("{name}: enable {e:?} is not the second input, plain or inverted"),
    };
    let k = Ctx::new(r, t, def)?;
    let Ctx { ref b, l, lc, gs, p2, l8, li3, d5a, dt3, h, band_li, u, a_mc, b_mc, l_mc, .. } = k;

    // Horizontal plan, group A, from its diffusion's left end.
    let x0 = dt3 / 2;
    let col = |x: i64| Span { x0: x, x1: x + lc };
    let gate = |x: i64| Span { x0: x, x1: x + l };
    let k_col = col(x0 + d5a);
    let g0 = gate(k_col.x1 + gs);
    let r_l = col(g0.x1 + gs);
    // g0's contact li.3 right of K's column li1; its pad reaches back over g0.
    let g0_pc = k_col.x1 + li3;
    ensure!(g0_pc - l8 <= g0.x1, "{name}: g0's pad does not reach g0");
    // c1 poly.2 right of g0's pad; D's pad poly.2 right of g0's pad, over c1.
    let c1 = gate((g0_pc + lc + l8 + p2).max(r_l.x1 + gs));
    let d_pc = c1.x0 + l8;
    ensure!(d_pc - l8 <= c1.x0 && d_pc + lc + l8 >= c1.x1, "{name}: D's pad does not cover c1");
    // D's li1 runs down over c1's series node: li.3 right of R's column li1.
    let d_li_x0 = d_pc.max(r_l.x1 + li3);
    // c2: its contact (centred) li.3 right of D's li1 and its pad poly.2 right of D's pad.
    let c2x = (d_li_x0 + lc + li3 + lc / 2 - l / 2).max(d_pc + lc + l8 + p2 + l8 + lc / 2 - l / 2);
    let core = Core::plan(&k, round5(c2x), name)?;
    let Core { x_col, c4, c4_pc, .. } = core;
    let r_r = col(c4.x1 + gs);
    let a_end = r_r.x1 + d5a;
    // The break: X's stub li.3 right of R's li1, holding the contact of the g5/g6 bar.
    let stub = col(r_r.x1 + li3);
    ensure!(stub.x0 - l8 - c4.x1 >= p2, "{name}: the X bar's pad closer than poly.2 to c4");
    // Group B: Y's column li.3 right of the stub; diffusion difftap.3 from group A's.
    let y_col = col((stub.x1 + li3).max(a_end + dt3 + d5a));
    let g5 = gate(y_col.x1 + gs);
    let r3 = col(g5.x1 + gs);
    let g6 = gate(r3.x1 + gs);
    let q_col = col(g6.x1 + gs);
    let b_end = q_col.x1 + d5a;
    let sites = (b_end + dt3 / 2 + t.site_w - 1) / t.site_w;
    let mut c = start(def, r, t, sites)?;

    let mut p = Plan { shapes: Vec::new(), pcs: Vec::new() };
    // Diffusions.
    for (xa, xb) in [(x0, a_end), (y_col.x0 - d5a, b_end)] {
        c.rect(Layer::Diff, Rect::new(xa, b.nd.0, xb, b.nd.1));
        c.rect(Layer::Diff, Rect::new(xa, b.pd.0, xb, b.pd.1));
    }
    let (top, bot) = (h - b.poly_y0, b.poly_y0);
    let (ck, ckn) = (clocks.pin, clocks.inv);
    // The nets of the split halves and the shared pad.
    let (split_end, shared) = if clocks.pin_on_split_ends { (ck, ckn) } else { (ckn, ck) };
    // Poly: full gates.
    for (g, net) in [(g0, ck), (c1, d_pin), (c4, "Y"), (g5, "X"), (g6, "X")] {
        p.add(Layer::Poly, net, Rect::new(g.x0, bot, g.x1, top));
    }
    let g0_lic = p.pc(&k, ck, g0_pc);
    p.add(Layer::Poly, ck, Rect::new(g0.x0, b.pad.0, g0_pc, b.pad.1));
    let d_lic = p.pc(&k, d_pin, d_pc);
    // c2 and c3, the split gates.
    let (c2_lic, sh_lic, c3p_lic) = core.draw(&mut p, &k, split_end, shared);
    let c4_lic = p.pc(&k, "Y", c4_pc);
    // The g5/g6 bar from the stub's contact to g6.
    let x_lic = p.pc(&k, "X", stub.x0);
    p.add(Layer::Poly, "X", Rect::new(stub.x0, b.pad.0, g6.x1, b.pad.1));

    // Diffusion contacts.
    for s in [r_l, r_r, r3] {
        p.rails(&k, s);
    }
    for (net, s) in [(ckn, k_col), ("X", x_col), ("Y", y_col), (q_pin, q_col)] {
        p.strip(&k, net, s);
    }

    // li1 over the poly contacts and the routes.
    // D: its contact's li1, down over c1's series node to the n diffusion's height.
    let d_li = Rect::new(d_li_x0.min(d_lic.x0), l_mc.0, d_lic.x1.max(d_li_x0 + lc), band_li.1);
    p.add(Layer::Li1, d_pin, d_li);
    // The clock pin: g0's contact up to U, along U.
    p.add(Layer::Li1, ck, k.up(g0_lic, u.1));
    // K: met1 A from K's strip to its contacts (stubs down to A).
    p.mcon(&k, ckn, k_col.x0, a_mc);
    let (pin_end, inv_end) = if clocks.pin_on_split_ends { (c3p_lic, sh_lic) } else { (sh_lic, c3p_lic) };
    if clocks.pin_on_split_ends {
        // dlat_p: U from g0 to c2's nfet half; B from c2's nfet half to c3's pfet half.
        p.add(Layer::Li1, ck, Rect::new(g0_lic.x0, u.0, c2_lic.x1, u.1));
        p.add(Layer::Li1, ck, k.up(c2_lic, b_mc.1));
        p.mcon(&k, ck, c2_lic.x0, b_mc);
        // K: down from the shared pad to A.
        p.add(Layer::Li1, ckn, k.down(sh_lic, a_mc.0));
        p.mcon(&k, ckn, sh_lic.x0, a_mc);
        p.m1(&k, ckn, k_col.x0, sh_lic.x0, a_mc);
        p.m1(&k, ck, c2_lic.x0, pin_end.x0, b_mc);
    } else {
        // dlat_n: U from g0 to a riser above c2's nfet half (which is K's), B from there to the
        // shared pad; K down from c2's nfet half and c3's pfet half to A.
        p.add(Layer::Li1, ck, Rect::new(g0_lic.x0, u.0, c2_lic.x1, u.1));
        p.add(Layer::Li1, ck, Rect::new(c2_lic.x0, u.0, c2_lic.x1, b_mc.1));
        p.mcon(&k, ck, c2_lic.x0, b_mc);
        p.add(Layer::Li1, ckn, k.down(c2_lic, a_mc.0));
        p.mcon(&k, ckn, c2_lic.x0, a_mc);
        p.add(Layer::Li1, ckn, k.down(c3p_lic, a_mc.0));
        p.mcon(&k, ckn, c3p_lic.x0, a_mc);
        p.m1(&k, ckn, k_col.x0, c3p_lic.x0, a_mc);
        p.m1(&k, ck, c2_lic.x0, pin_end.x0, b_mc);
    }
    p.add(Layer::Li1, ck, k.up(pin_end, b_mc.1));
    p.mcon(&k, ck, pin_end.x0, b_mc);
    let _ = inv_end;
    // Y: c4's contact down to A, met1 A to Y's column.
    p.add(Layer::Li1, "Y", k.down(c4_lic, a_mc.0));
    p.mcon(&k, "Y", c4_lic.x0, a_mc);
    p.mcon(&k, "Y", y_col.x0, a_mc);
    p.m1(&k, "Y", c4_lic.x0, y_col.x0, a_mc);
    // X: its strip to the break's stub on met1 L; the stub holds the bar's contact.
    p.add(Layer::Li1, "X", Rect::new(stub.x0, l_mc.0, stub.x1, band_li.1));
    ensure!(x_lic.x0 == stub.x0, "{name}: the bar's contact off the stub");
    p.mcon(&k, "X", x_col.x0, l_mc);
    p.mcon(&k, "X", stub.x0, l_mc);
    p.m1(&k, "X", x_col.x0, stub.x0, l_mc);

    finish(c, r, t, &k, p, def)
}

fn round5(x: i64) -> i64 {
    (x + 4) / 5 * 5
}

/// The latch with reset, `dlat_r` (labs/dlat_r/dlat_r.spice): dlat_p's stages with the tail T
/// shared by both clocked inverters' nfet stacks, MNR (T to VGND) and MPR (VPWR to X), both
/// gated by RESET_B.
///
/// ```text
///   [V] g0 [K]   [T|V] c1 . c2 [X] c3 . c4 [T|V] gR [G|X]   [Y] g5 [V] g6 [Q]
/// ```
/// - I0 on its own diffusion: its rail column left, K right (K's mcon on an li1 branch into the
///   break, so that met1 A stays clear of the clock pin's li1).
/// - group A's end columns hold T in the nfet diffusion (li1 and met1 L over the n diffusion
///   join them) and VPWR in the pfet diffusion; gR is MNR (T to VGND) over MPR (VPWR to X).
///   Its last column holds VGND (n) and X (p); X's li1 runs down from there into the band to the
///   contact of the g5/g6 bar, and met1 H over the p diffusion joins it to X's column.
/// - the clock pin: g0's contact up to met1 B, B to c2's nfet half and c3's pfet half.
/// - D: li1 from its contact up over c1's series node to the p diffusion's height (met1 H is
///   right of it, L and B pass over it at other heights).
/// - RESET_B: its contact's li1 up to U's height, where met1 is free above it.
fn latch_r(r: &RuleTable, t: &Template, def: &CellDef) -> Result<Cell> {
    let name = def.name.as_str();
    ensure!(def.enable == def.inputs[1] && def.clear == format!("!{}", def.inputs[2]), "{name}: the reset latch is transparent while its second input is high and cleared while its third is low");
    let (d_pin, ck, rb, q_pin) = (def.inputs[0].as_str(), def.inputs[1].as_str(), def.inputs[2].as_str(), def.outputs[0].as_str());
    let ckn = "K";
    let k = Ctx::new(r, t, def)?;
    let Ctx { ref b, l, lc, gs, p2, l8, li3, d5a, dt3, ct, h, band_li, u, a_mc, b_mc, l_mc, h_mc, .. } = k;

    let col = |x: i64| Span { x0: x, x1: x + lc };
    let gate = |x: i64| Span { x0: x, x1: x + l };
    let centred = |g: Span| g.mid() - lc / 2;
    // I0: rail column, g0, K.
    let i0_x0 = dt3 / 2;
    let r0 = col(i0_x0 + d5a);
    let g0 = gate(r0.x1 + gs);
    let k_col = col(g0.x1 + gs);
    let i0_end = k_col.x1 + d5a;
    // g0's contact li.3 left of K's strip, its pad over g0.
    let g0_pc = k_col.x0 - li3 - lc;
    ensure!(g0_pc + lc + l8 >= g0.x0 && g0_pc - l8 >= r.nm("poly.2") / 2, "{name}: g0's pad");
    // Group A.
    let a_x0 = i0_end + dt3;
    let t1 = col(a_x0 + d5a);
    let c1 = gate(t1.x1 + gs);
    let d_pc = centred(c1);
    ensure!(d_pc - l8 - (g0_pc + lc + l8) >= p2, "{name}: D's pad closer than poly.2 to g0's");
    // D's li1 goes up over c1's series node, li.3 right of T1's p contact li1.
    let d_up_x0 = (t1.x1 + li3).max(d_pc);
    let d_up = Span { x0: d_up_x0, x1: d_up_x0 + lc };
    let core = Core::plan(&k, round5((d_up.x1 + li3 + lc / 2 - l / 2).max(d_pc + lc + l8 + p2 + l8 + lc / 2 - l / 2)), name)?;
    let Core { x_col, c4, c4_pc, .. } = core;
    let t2 = col(c4.x1 + gs);
    // gR: its contact over T2's column (no li1 there in the band), pad poly.2 right of c4's pad
    // and of c4; the last column (VGND below, X above) licon.11 right of gR.
    let rb_pc = (c4_pc + lc + l8 + p2 + l8).max(c4.x1 + p2 + l8);
    let g_r = gate((t2.x1 + gs).max(rb_pc + lc + li3 - l));
    let last = col(g_r.x1 + gs);
    ensure!(last.x0 - (rb_pc + lc) >= li3, "{name}: RESET_B's li1 closer than li.3 to X's");
    ensure!(rb_pc + lc + l8 >= g_r.x0, "{name}: RESET_B's pad does not reach gR");
    let a_end = last.x1 + d5a;
    // The g5/g6 bar's contact: poly.2 right of gR, under X's li1 that comes down from the last
    // column's p contact.
    let x1_pc = g_r.x1 + p2 + l8;
    // Group B.
    let y_col = col((x1_pc + lc + li3).max(a_end + dt3 + d5a));
    let g5 = gate(y_col.x1 + gs);
    let r3 = col(g5.x1 + gs);
    let g6 = gate(r3.x1 + gs);
    let q_col = col(g6.x1 + gs);
    let b_end = q_col.x1 + d5a;
    let sites = (b_end + dt3 / 2 + t.site_w - 1) / t.site_w;
    let mut c = start(def, r, t, sites)?;

    let mut p = Plan { shapes: Vec::new(), pcs: Vec::new() };
    for (xa, xb) in [(i0_x0, i0_end), (a_x0, a_end), (y_col.x0 - d5a, b_end)] {
        c.rect(Layer::Diff, Rect::new(xa, b.nd.0, xb, b.nd.1));
        c.rect(Layer::Diff, Rect::new(xa, b.pd.0, xb, b.pd.1));
    }
    let (top, bot) = (h - b.poly_y0, b.poly_y0);
    for (g, net) in [(g0, ck), (c1, d_pin), (c4, "Y"), (g_r, rb), (g5, "X"), (g6, "X")] {
        p.add(Layer::Poly, net, Rect::new(g.x0, bot, g.x1, top));
    }
    let g0_lic = p.pc(&k, ck, g0_pc);
    let d_lic = p.pc(&k, d_pin, d_pc);
    // c2 and c3 as in dlat_p: the clock pin on c2's nfet half and c3's pfet half, K on the
    // shared pad.
    let (c2_lic, sh_lic, c3p_lic) = core.draw(&mut p, &k, ck, ckn);
    let c4_lic = p.pc(&k, "Y", c4_pc);
    let rb_lic = p.pc(&k, rb, rb_pc);
    p.add(Layer::Poly, rb, Rect::new(rb_pc + lc, b.pad.0, g_r.x1, b.pad.1));
    let x_lic = p.pc(&k, "X", x1_pc);
    p.add(Layer::Poly, "X", Rect::new(x1_pc, b.pad.0, g6.x1, b.pad.1));

    // Diffusion contacts.
    // Rail columns.
    for s in [r0, r3] {
        p.rails(&k, s);
    }
    // T over VPWR at both ends of C1 and C2; VGND under X at the last column.
    for s in [t1, t2] {
        let n = p.dcon(&k, "T", s, true);
        let q = p.dcon(&k, "VPWR", s, false);
        p.add(Layer::Li1, "T", n);
        p.add(Layer::Li1, "VPWR", Rect::new(s.x0, q.y0, s.x1, h));
    }
    let n_last = p.dcon(&k, "VGND", last, true);
    p.add(Layer::Li1, "VGND", Rect::new(last.x0, 0, last.x1, n_last.y1));
    let p_last = p.dcon(&k, "X", last, false);
    // X from the last column's p contact down into the band, over to the bar's contact.
    p.add(Layer::Li1, "X", Rect::new(last.x0, band_li.0, last.x1, p_last.y1));
    p.add(Layer::Li1, "X", Rect::new(last.x0, band_li.0, x_lic.x1, band_li.1));
    // Drain strips.
    for (net, s) in [(ckn, k_col), ("X", x_col), ("Y", y_col), (q_pin, q_col)] {
        let n = p.dcon(&k, net, s, true);
        let q = p.dcon(&k, net, s, false);
        p.add(Layer::Li1, net, Rect::new(s.x0, n.y0, s.x1, q.y1));
    }

    // D: its contact's li1 and the riser over c1's series node up to H's height.
    p.add(Layer::Li1, d_pin, Rect::new(d_lic.x0.min(d_up.x0), band_li.0, d_lic.x1.max(d_up.x1), band_li.1));
    p.add(Layer::Li1, d_pin, Rect::new(d_up.x0, band_li.0, d_up.x1, h_mc.1));
    // The clock pin: g0 up to B; B to c2's nfet half and c3's pfet half.
    for lic in [g0_lic, c2_lic, c3p_lic] {
        p.add(Layer::Li1, ck, k.up(lic, b_mc.1));
        p.mcon(&k, ck, lic.x0, b_mc);
    }
    p.m1(&k, ck, g0_lic.x0, c3p_lic.x0, b_mc);
    // K: a branch from K's strip into the break at A's height, met1 A to the shared pad.
    let k_mc_x0 = k_col.x1.max(a_x0 - ct);
    p.add(Layer::Li1, ckn, Rect::new(k_col.x0, a_mc.0, k_mc_x0 + ct, a_mc.1));
    p.mcon(&k, ckn, k_mc_x0, a_mc);
    p.add(Layer::Li1, ckn, k.down(sh_lic, a_mc.0));
    p.mcon(&k, ckn, sh_lic.x0, a_mc);
    p.m1(&k, ckn, k_mc_x0, sh_lic.x0, a_mc);
    // Y: c4 down to A, A to Y's strip.
    p.add(Layer::Li1, "Y", k.down(c4_lic, a_mc.0));
    p.mcon(&k, "Y", c4_lic.x0, a_mc);
    p.mcon(&k, "Y", y_col.x0, a_mc);
    p.m1(&k, "Y", c4_lic.x0, y_col.x0, a_mc);
    // T: met1 L between the two T columns.
    p.mcon(&k, "T", t1.x0, l_mc);
    p.mcon(&k, "T", t2.x0, l_mc);
    p.m1(&k, "T", t1.x0, t2.x0, l_mc);
    // X: met1 H from X's strip to the last column.
    p.mcon(&k, "X", x_col.x0, h_mc);
    p.mcon(&k, "X", last.x0, h_mc);
    p.m1(&k, "X", x_col.x0, last.x0, h_mc);
    // RESET_B: its contact's li1 up to U's height.
    p.add(Layer::Li1, rb, k.up(rb_lic, u.1));

    finish(c, r, t, &k, p, def)
}
