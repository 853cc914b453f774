//! `lucil char rc-effect`: what the resistance of the RC extraction adds to delay and transition.
//!
//! Each cell of the Liberty views is measured by the characteriser's bench ([`crate::bench`]), in
//! one deck a corner, three times: on its capacitance-only extraction (`lucil extract`), on its
//! RC extraction (`lucil extract --rc`, the netlist every characterisation gate reads), and on
//! that RC netlist with its resistors shorted (each net's nodes joined into one, its capacitors
//! kept; written by this command into the run folder). RC against C only is what the RC
//! extraction adds; RC against RC shorted what the resistance alone adds; RC shorted against C
//! only what the RC extraction's capacitance adds. Points: the block SDC's point (its input
//! transition and output load) and the four corners of the Liberty grid.
//!
//! Nothing here is judged against a limit: the command writes a report, and fails when a
//! netlist is not what it should be (a C-only netlist with resistors, an RC netlist that is not
//! an RC extraction, two extractions of different devices) or a run or measurement fails.

use crate::bench::{Bench, Dut, Figures, Point};
use crate::characterise::{logic_cells, netlist_in, pins_of};
use crate::liberty::{greatest, least};
use crate::spec::Spec;
use crate::{shown, today, Args};
use anyhow::{anyhow, bail, Context, Result};
use lucil_geom::spice::{Passive, Subckt};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

/// The three netlists of a cell, in the bench's order.
pub const VARIANTS: [&str; 3] = ["C only", "RC, R shorted", "RC"];

/// The comparisons of the report: (label, netlist, against netlist), indices into [`VARIANTS`].
pub const COMPARISONS: [(&str, usize, usize); 3] = [("RC / C only", 2, 0), ("R shorted / C only", 1, 0), ("RC / R shorted", 2, 1)];

/// The four timing figures compared: (label, value of a point's figures).
pub fn timing_figures(output: &str) -> Vec<(String, fn(&Figures) -> f64)> {
    vec![
        (format!("delay, {output} rising"), |f: &Figures| f.cell_rise),
        (format!("delay, {output} falling"), |f: &Figures| f.cell_fall),
        (format!("transition, {output} rising"), |f: &Figures| f.rise_transition),
        (format!("transition, {output} falling"), |f: &Figures| f.fall_transition),
    ]
}

/// Union-find over node names.
struct Nets {
    parent: BTreeMap<String, String>,
}

impl Nets {
    fn find(&self, n: &str) -> String {
        let mut x = n.to_string();
        while let Some(p) = self.parent.get(&x) {
            if *p == x {
                break;
            }
            x = p.clone();
        }
        x
    }
}

/// The nets of a subcircuit: each node mapped to its net's name, nodes joined by resistors being
/// one net. A net that holds a port takes the port's name; one that holds none takes its least
/// node name. Two ports joined by resistors are an error (one net with two port names).
pub fn nets(sub: &Subckt) -> Result<BTreeMap<String, String>> {
    let mut u = Nets { parent: BTreeMap::new() };
    for n in sub.nodes() {
        u.parent.insert(n.clone(), n);
    }
    let is_port = |n: &str| sub.ports.iter().any(|p| p == n);
    for r in &sub.res {
        let (a, b) = (u.find(&r.a), u.find(&r.b));
        if a == b {
            continue;
        }
        let (keep, join) = match (is_port(&a), is_port(&b)) {
            (true, true) => bail!("subcircuit {}: ports {a} and {b} are joined by resistors (resistor {})", sub.name, r.name),
            (true, false) => (a, b),
            (false, true) => (b, a),
            (false, false) => {
                if a < b {
                    (a, b)
                } else {
                    (b, a)
                }
            }
        };
        u.parent.insert(join, keep);
    }
    Ok(sub.nodes().into_iter().map(|n| {
        let r = u.find(&n);
        (n, r)
    }).collect())
}

/// The subcircuit with its resistors shorted: every node renamed to its net ([`nets`]), the
/// resistors left out, and a capacitor whose two ends fall on one net left out too (it holds no
/// charge). Returns the subcircuit and the number of capacitors left out.
pub fn short_resistors(sub: &Subckt, name: &str) -> Result<(Subckt, usize)> {
    let map = nets(sub)?;
    let net = |n: &str| map.get(n).cloned().ok_or_else(|| anyhow!("node {n} has no net"));
    let mut out = Subckt { name: name.to_string(), ports: sub.ports.clone(), params: sub.params.clone(), ..Default::default() };
    for d in &sub.devices {
        let mut d = d.clone();
        d.nodes = d.nodes.iter().map(|n| net(n)).collect::<Result<_>>()?;
        out.devices.push(d);
    }
    let mut dropped = 0;
    for c in &sub.caps {
        let (a, b) = (net(&c.a)?, net(&c.b)?);
        if a == b {
            dropped += 1;
            continue;
        }
        out.caps.push(Passive { name: c.name.clone(), a, b, value: c.value.clone() });
    }
    Ok((out, dropped))
}

/// A subcircuit as SPICE text (its devices as X lines, its capacitors and resistors as C and R
/// lines, values and parameters as read), with a comment line first.
pub fn subckt_text(sub: &Subckt, comment: &str) -> Result<String> {
    let mut o = String::new();
    writeln!(o, "* {comment}")?;
    let params: Vec<String> = sub.params.iter().map(|(k, v)| format!("{k}={v}")).collect();
    writeln!(o, ".subckt {} {}{}", sub.name, sub.ports.join(" "), if params.is_empty() { String::new() } else { format!(" {}", params.join(" ")) })?;
    for d in &sub.devices {
        if d.kind != lucil_geom::spice::DeviceKind::X {
            bail!("device {} is no X line", d.name);
        }
        let p: Vec<String> = d.params.iter().map(|(k, v)| format!("{k}={v}")).collect();
        writeln!(o, "{} {} {} {}", d.name, d.nodes.join(" "), d.model, p.join(" "))?;
    }
    for c in sub.caps.iter().chain(&sub.res) {
        writeln!(o, "{} {} {} {}", c.name, c.a, c.b, c.value)?;
    }
    writeln!(o, ".ends")?;
    Ok(o)
}

/// `text` with its `.subckt old` (and `.ends old`, if named) renamed to `new`, every other line
/// as it was. Exactly one `.subckt old` must be found.
pub fn renamed(text: &str, old: &str, new: &str) -> Result<String> {
    let mut n = 0;
    let mut o = String::new();
    for l in text.lines() {
        let t: Vec<&str> = l.split_whitespace().collect();
        let head = t.first().map(|h| h.to_ascii_lowercase());
        match (head.as_deref(), t.get(1)) {
            (Some(".subckt"), Some(name)) if name.eq_ignore_ascii_case(old) => {
                n += 1;
                writeln!(o, ".subckt {new} {}", t[2..].join(" "))?;
            }
            (Some(".ends"), Some(name)) if name.eq_ignore_ascii_case(old) => writeln!(o, ".ends {new}")?,
            _ => writeln!(o, "{l}")?,
        }
    }
    if n != 1 {
        bail!("{n} .subckt {old} lines where one is expected");
    }
    Ok(o)
}

/// Total capacitance on each net (fF): every capacitor counted on the nets of both its ends.
pub fn net_capacitance(sub: &Subckt) -> Result<BTreeMap<String, f64>> {
    let map = nets(sub)?;
    let mut c: BTreeMap<String, f64> = BTreeMap::new();
    for p in &sub.caps {
        let v = lucil_geom::spice::parse_number(&p.value).ok_or_else(|| anyhow!("capacitor {} = {} is no number", p.name, p.value))? * 1e15;
        let (a, b) = (&map[&p.a], &map[&p.b]);
        if a == b {
            continue;
        }
        *c.entry(a.clone()).or_default() += v;
        *c.entry(b.clone()).or_default() += v;
    }
    Ok(c)
}

/// A capacitance-only extraction: MOS devices, capacitors, no resistor.
pub fn check_c_only(sub: &Subckt) -> Result<()> {
    sub.check_mos()?;
    if !sub.res.is_empty() {
        bail!("subcircuit {} holds {} resistors: not a capacitance-only extraction (`lucil extract` without --rc)", sub.name, sub.res.len());
    }
    if sub.caps.is_empty() {
        bail!("subcircuit {} holds no capacitor: not a capacitance extraction", sub.name);
    }
    Ok(())
}

/// The devices of a subcircuit as (model, W, L, nf), sorted: two extractions of one layout hold
/// the same list.
pub fn device_list(sub: &Subckt) -> Result<Vec<(String, String)>> {
    let mut v = sub
        .devices
        .iter()
        .map(|d| d.mos().map(|m| (d.model.clone(), format!("W={} L={} nf={}", m.w, m.l, m.nf))))
        .collect::<Result<Vec<_>>>()?;
    v.sort();
    Ok(v)
}

/// `a / b - 1`, per cent.
pub fn pct(a: f64, b: f64) -> f64 {
    (a / b - 1.0) * 100.0
}

/// One cell's three netlists, as the bench loads them.
pub struct CellRun {
    pub cell: String,
    pub output: String,
    pub c_only: PathBuf,
    pub rc: PathBuf,
    /// The netlists as simulated (renamed, and the shorted one written), in [`VARIANTS`] order.
    pub duts: Vec<Dut>,
    pub caps: Vec<BTreeMap<String, f64>>,
    pub dropped_caps: usize,
}

/// Read and check a cell's two extractions and write the three netlists of the bench into
/// `dir`.
pub fn prepare(cell: &str, c_dir: &Path, rc_dir: &Path, dir: &Path) -> Result<CellRun> {
    let def = lucil_geom::spec::Registry::builtin().cell(cell)?;
    let pins = pins_of(def)?;
    std::fs::create_dir_all(dir)?;
    let c_path = netlist_in(c_dir, cell);
    let rc_path = netlist_in(rc_dir, cell);
    let c_text = std::fs::read_to_string(&c_path).with_context(|| format!("reading {}", c_path.display()))?;
    let rc_text = std::fs::read_to_string(&rc_path).with_context(|| format!("reading {}", rc_path.display()))?;
    let c = lucil_geom::spice::parse(&c_text).with_context(|| format!("in {}", c_path.display()))?.pick(Some(cell))?.clone();
    check_c_only(&c).with_context(|| format!("in {}", c_path.display()))?;
    let rc = lucil_geom::spice::read_rc_subckt(&rc_path, Some(cell))?;
    if device_list(&c)? != device_list(&rc)? {
        bail!("{cell}: {} and {} hold different devices: not two extractions of one layout", c_path.display(), rc_path.display());
    }
    let (short, dropped) = short_resistors(&rc, &format!("{cell}__rc_shorted"))?;
    let texts = [
        renamed(&c_text, cell, &format!("{cell}__c_only"))?,
        subckt_text(&short, &format!("{cell}: {} with its resistors shorted (each net's nodes joined), written by lucil char rc-effect", shown(&rc_path)))?,
        renamed(&rc_text, cell, &format!("{cell}__rc"))?,
    ];
    let mut duts = Vec::new();
    let mut caps = Vec::new();
    for t in texts {
        let sub = lucil_geom::spice::parse(&t)?.pick(None)?.clone();
        let p = dir.join(format!("{}.spice", sub.name));
        std::fs::write(&p, &t)?;
        caps.push(net_capacitance(&sub)?);
        duts.push(Dut::from_subckt(sub, &p, pins.clone())?);
    }
    Ok(CellRun { cell: cell.into(), output: pins.output, c_only: c_path, rc: rc_path, duts, caps, dropped_caps: dropped })
}

/// The points measured, (input transition ns, load pF): the block SDC's point (that of
/// `lucil char sim` and `lucil vs-kit`), then the four corners of the Liberty grid (its least and
/// greatest input transition, each with its least and greatest load). An empty grid is an error.
pub fn report_points(spec: &Spec) -> Result<Vec<(f64, f64)>> {
    let (s, l) = (&spec.liberty.input_transition, &spec.liberty.output_load);
    let (s0, s1, l0, l1) = (least(s)?, greatest(s)?, least(l)?, greatest(l)?);
    Ok(vec![(spec.sdc_input_transition, spec.sdc_output_load), (s0, l0), (s0, l1), (s1, l0), (s1, l1)])
}

/// The bench's points of one cell: each point of [`report_points`] for each netlist, netlist by
/// netlist; `first_dut` is the index of the cell's first netlist among the bench's.
pub fn points(at: &[(f64, f64)], first_dut: usize) -> Vec<Point> {
    (0..VARIANTS.len()).flat_map(|k| at.iter().map(move |(s, l)| Point { dut: first_dut + k, slew_ns: *s, load_pf: *l, fo4_of: None })).collect()
}

/// A cell's figures at one corner: `fig[netlist][point]`, netlists in [`VARIANTS`] order,
/// points in [`report_points`] order.
pub struct CornerFigures {
    pub corner: String,
    pub fig: Vec<Vec<Figures>>,
}

pub fn run(spec: &Spec, c_dir: &Path, rc_dir: &Path, base: &Path) -> Result<(Vec<CellRun>, Vec<String>, Vec<Vec<CornerFigures>>)> {
    let mut cells = Vec::new();
    let mut no_arc = Vec::new();
    for d in logic_cells() {
        if d.inputs.is_empty() {
            no_arc.push(format!("{}: no input, so no delay or transition: not measured.", d.name));
            continue;
        }
        if d.kind == lucil_geom::spec::CellKind::Latch {
            no_arc.push(format!(
                "{}: a latch, whose arcs need its gate held open and its timing checks a search; this bench drives one input of a combinational cell, so {} is not measured here (its timing on the RC extraction is in the Liberty views and reports/vs_kit_latch.md).",
                d.name, d.name
            ));
            continue;
        }
        if d.kind == lucil_geom::spec::CellKind::Starved {
            no_arc.push(format!(
                "{}: a current-starved stage, whose pull-up draws through the header on its VSTARVE; this bench holds no header, so {} is not measured here (its timing on the RC extraction, fed by the RC-extracted header, is in the Liberty views).",
                d.name, d.name
            ));
            continue;
        }
        cells.push(prepare(&d.name, c_dir, rc_dir, &base.join("netlists"))?);
    }
    if cells.is_empty() {
        bail!("no cell of the Liberty views has an input: nothing to measure");
    }
    let at = report_points(spec)?;
    let duts: Vec<Dut> = cells.iter().flat_map(|c| c.duts.iter().cloned()).collect();
    let pts: Vec<Point> = (0..cells.len()).flat_map(|i| points(&at, i * VARIANTS.len())).collect();
    let per_cell = VARIANTS.len() * at.len();
    let corners = spec.grade();
    let names: Vec<&str> = cells.iter().map(|c| c.cell.as_str()).collect();
    let runs = Bench::run_corners(&corners, &duts, &pts, &[], spec, base, "rc-effect", &format!("lucil char rc-effect bench, {}", names.join(" ")))?;
    let mut figs: Vec<Vec<CornerFigures>> = cells.iter().map(|_| Vec::new()).collect();
    for (b, _, o) in runs {
        let o = o.with_context(|| format!("corner {}", b.corner.name))?;
        let f = b.figures(&o).with_context(|| format!("corner {}", b.corner.name))?;
        if f.len() != per_cell * cells.len() {
            bail!("corner {}: {} figures for {} points", b.corner.name, f.len(), per_cell * cells.len());
        }
        for (i, cf) in figs.iter_mut().enumerate() {
            let mine = &f[i * per_cell..(i + 1) * per_cell];
            let fig = mine.chunks(at.len()).map(|c| c.to_vec()).collect();
            cf.push(CornerFigures { corner: b.corner.name.clone(), fig });
        }
    }
    Ok((cells, no_arc, figs))
}

/// A net's name as the report shows it, the same in both extractions: a node's name before its
/// first `.` (extresist's NET.tN, NET.nN), without the `#` that Magic ends an unlabelled net's
/// name with in the capacitance extraction and leaves out in the RC one (a_107_47# and
/// a_107_47.n0 are one net).
pub fn net_label(node: &str) -> String {
    node.split('.').next().unwrap_or(node).trim_end_matches('#').to_string()
}

/// Per-net values keyed by [`net_label`] (values of nets with one label summed).
pub fn by_label(m: &BTreeMap<String, f64>) -> BTreeMap<String, f64> {
    let mut o: BTreeMap<String, f64> = BTreeMap::new();
    for (k, v) in m {
        *o.entry(net_label(k)).or_default() += v;
    }
    o
}

fn signed(x: f64) -> String {
    format!("{x:+.1} %")
}

/// The report's table heading, shared with its readers (crates/char/tests/independent.rs).
pub fn table_heading() -> String {
    let cmp: Vec<&str> = COMPARISONS.iter().map(|c| c.0).collect();
    format!("| corner | input transition (ns), load (pF) | figure | {} (ps) | {} (ps) | {} (ps) | {} |", VARIANTS[0], VARIANTS[1], VARIANTS[2], cmp.join(" | "))
}

pub fn report(spec: &Spec, cells: &[CellRun], no_arc: &[String], figs: &[Vec<CornerFigures>], command: &str, ngspice: &str, run_dir: &Path) -> Result<String> {
    let date = today();
    let at = report_points(spec)?;
    let mut o = String::new();
    writeln!(o, "# What the resistance of the RC extraction adds to delay and transition\n")?;
    writeln!(o, "Made by `{command}` on {date} with {ngspice},")?;
    writeln!(o, "at the lab corners ({}). Models: the kit's combined `sky130.lib.spice`, the corner's section.\n", spec.grade_corners.join(", "))?;
    writeln!(o, "Each cell of the Liberty views is measured by the characteriser's bench (that of `lucil liberty`)")?;
    writeln!(o, "in one run, one deck a corner holding three netlists of the cell:\n")?;
    writeln!(o, "- **{}**: Magic's extraction with parasitic capacitance, every net one node (`lucil extract`);", VARIANTS[0])?;
    writeln!(o, "- **{}**: the RC netlist with its resistors shorted: each net's nodes joined into one, its", VARIANTS[1])?;
    writeln!(o, "  capacitors kept (written by this command into its run folder `{}`);", shown(&run_dir.join("netlists")))?;
    writeln!(o, "- **{}**: Magic's extresist on the same capacitance extraction (`lucil extract --rc`, settings in", VARIANTS[2])?;
    writeln!(o, "  `flow/magic/extract.tcl`), the netlist that `lucil char sim`, `lucil liberty`, `lucil resim` and")?;
    writeln!(o, "  `lucil vs-kit` read.\n")?;
    writeln!(o, "RC against C only is what the RC extraction adds. It splits into what the resistance adds (RC")?;
    writeln!(o, "against RC with R shorted) and what the RC extraction's capacitance changes (RC with R shorted")?;
    writeln!(o, "against C only). Magic's extresist copies each coupling capacitor of a net it splits to ground, at")?;
    writeln!(o, "both ends. Where the net keeps its name (a port's net, named by its label) the coupling capacitor")?;
    writeln!(o, "stays in the netlist as well, so it counts twice; where extresist renames the whole net (an")?;
    writeln!(o, "unlabelled inner net) the coupling capacitor is dropped and only its grounded copies stay, and the")?;
    writeln!(o, "net's own capacitance to the substrate is lost. The table of each net's capacitance shows how much")?;
    writeln!(o, "each net gains or loses (an inner net's name is shown without the `#` of the capacitance extraction).\n")?;
    writeln!(
        o,
        "Points: the block SDC's input transition and output load ({} ns, {} pF: the point of `lucil char sim`",
        spec.sdc_input_transition, spec.sdc_output_load
    )?;
    writeln!(o, "and `lucil vs-kit`), and the four corners of the Liberty grid. Delay: input {} % to output {} %;", spec.liberty.delay_threshold_pct, spec.liberty.delay_threshold_pct)?;
    writeln!(o, "transition: output {}-{} %.\n", spec.liberty.slew_lower_pct, spec.liberty.slew_upper_pct)?;
    for n in no_arc {
        writeln!(o, "{n}\n")?;
    }
    for (c, cf) in cells.iter().zip(figs) {
        writeln!(o, "## {}\n", c.cell)?;
        writeln!(
            o,
            "Netlists: `{}` ({} capacitors) and `{}` ({} capacitors, {} resistors){}.\n",
            shown(&c.c_only),
            c.duts[0].sub.caps.len(),
            shown(&c.rc),
            c.duts[2].sub.caps.len(),
            c.duts[2].sub.res.len(),
            if c.dropped_caps > 0 { format!("; shorting the resistors left out {} capacitors with both ends on one net", c.dropped_caps) } else { String::new() }
        )?;
        writeln!(o, "### Capacitance on each net (fF, every capacitor counted on the nets of both its ends)\n")?;
        writeln!(o, "| net | {} | {} | RC - C only |", VARIANTS[0], VARIANTS[2])?;
        writeln!(o, "|---|---|---|---|")?;
        let (ca, cb) = (by_label(&c.caps[0]), by_label(&c.caps[2]));
        let mut nets: Vec<&String> = ca.keys().chain(cb.keys()).collect();
        nets.sort();
        nets.dedup();
        for n in nets {
            let a = ca.get(n).copied().unwrap_or(0.0);
            let b = cb.get(n).copied().unwrap_or(0.0);
            writeln!(o, "| {n} | {a:.4} | {b:.4} | {:+.4} |", b - a)?;
        }
        writeln!(o)?;
        writeln!(o, "### Delay and transition\n")?;
        writeln!(o, "{}", table_heading())?;
        writeln!(o, "|{}", "---|".repeat(6 + COMPARISONS.len()))?;
        for f in cf {
            if f.fig.len() != VARIANTS.len() || f.fig.iter().any(|v| v.len() != at.len()) {
                bail!("{} {}: the figures are incomplete", c.cell, f.corner);
            }
            for (k, (sl, ld)) in at.iter().enumerate() {
                for (label, get) in timing_figures(&c.output) {
                    let v: Vec<f64> = (0..VARIANTS.len()).map(|n| get(&f.fig[n][k])).collect();
                    let cmp: Vec<String> = COMPARISONS.iter().map(|(_, a, b)| signed(pct(v[*a], v[*b]))).collect();
                    writeln!(o, "| {} | {sl}, {ld} | {label} | {:.2} | {:.2} | {:.2} | {} |", f.corner, v[0] * 1e3, v[1] * 1e3, v[2] * 1e3, cmp.join(" | "))?;
                }
            }
        }
        writeln!(o)?;
    }
    Ok(o)
}

/// `lucil char rc-effect --rc DIR --c DIR --report FILE [--run-dir DIR]`
pub fn cli(args: &[String]) -> Result<i32> {
    let a = Args::parse(args, &["rc", "c", "report", "run-dir"])?;
    if !a.pos.is_empty() {
        bail!("usage: lucil char rc-effect --rc DIR --c DIR --report FILE [--run-dir DIR]");
    }
    let spec = Spec::builtin()?;
    let rc = a.path("rc")?;
    let c = a.path("c")?;
    let report_path = a.path("report")?;
    let base = crate::bench::run_base(a.opt("run-dir").map(PathBuf::from).as_ref(), "rc-effect")?;
    let (cells, no_arc, figs) = run(&spec, &c, &rc, &base)?;
    let command = format!("lucil char rc-effect --rc {} --c {}", shown(&rc), shown(&c));
    let text = report(&spec, &cells, &no_arc, &figs, &command, &crate::ngspice_version(&base), &base)?;
    std::fs::write(&report_path, &text).with_context(|| format!("writing {}", report_path.display()))?;
    print!("{text}");
    println!("rc-effect: wrote {}", report_path.display());
    Ok(0)
}

#[cfg(test)]
mod tests {
    use super::*;

    const RC: &str = ".subckt inv A Y VPWR VGND VPB VNB\nX0 Y.t0 A.t0 VGND.t0 VNB.t0 sky130_fd_pr__nfet_01v8 w=0.48 l=0.15\nX1 Y.t1 A.t1 VPWR.t0 VPB.t0 sky130_fd_pr__pfet_01v8 w=0.72 l=0.15\nC0 Y A 0.05f\nC1 Y.n0 VNB 0.1f\nC2 A.t0 A.t1 0.01f\nR0 Y.n0 Y.t0 220\nR1 Y.n0 Y.t1 430\nR2 Y Y.n0 10\nR3 A A.n0 150\nR4 A.n0 A.t0 138\nR5 A.n0 A.t1 224\nR6 VGND VGND.t0 250\nR7 VPWR VPWR.t0 390\nR8 VPB VPB.t0 720\nR9 VNB VNB.t0 2800\n.ends\n";

    fn sub(t: &str) -> Subckt {
        lucil_geom::spice::parse(t).unwrap().pick(None).unwrap().clone()
    }

    /// Shorting joins each net's nodes under the port's name, keeps the capacitors (less one
    /// with both ends on one net) and leaves no resistor; the text written reads back the same.
    #[test]
    fn shorting_joins_each_net_under_its_port() {
        let s = sub(RC);
        let (x, dropped) = short_resistors(&s, "inv_s").unwrap();
        assert_eq!(dropped, 1, "C2 lies on net A");
        assert!(x.res.is_empty());
        assert_eq!(x.devices[0].nodes, ["Y", "A", "VGND", "VNB"]);
        assert_eq!(x.devices[1].nodes, ["Y", "A", "VPWR", "VPB"]);
        assert_eq!((x.caps[1].a.as_str(), x.caps[1].b.as_str()), ("Y", "VNB"));
        let back = sub(&subckt_text(&x, "test").unwrap());
        assert_eq!(back, x);
        let caps = net_capacitance(&s).unwrap();
        assert!((caps["Y"] - 0.15).abs() < 1e-9 && (caps["A"] - 0.05).abs() < 1e-9 && (caps["VNB"] - 0.1).abs() < 1e-9, "{caps:?}");
        // Two ports joined by resistors are refused.
        assert!(short_resistors(&sub(&RC.replace("R9 VNB VNB.t0", "R9 VNB VGND.t0")), "x").is_err());
        // An internal net (no port) takes its least node name.
        let m = nets(&sub(".subckt a x y\nX0 n.t0 x y y sky130_fd_pr__nfet_01v8 w=1 l=0.15\nR0 n.t1 n.t0 5\nR1 x x.t0 1\n.ends\n")).unwrap();
        assert_eq!((m["n.t0"].as_str(), m["n.t1"].as_str(), m["x.t0"].as_str()), ("n.t0", "n.t0", "x"));
    }

    #[test]
    fn an_unlabelled_net_has_one_label_in_both_extractions() {
        assert_eq!(net_label("a_107_47#"), "a_107_47");
        assert_eq!(net_label("a_107_47.n0"), "a_107_47");
        assert_eq!(net_label("Y.t1"), "Y");
        assert_eq!(net_label("VPWR"), "VPWR");
        let m: BTreeMap<String, f64> = [("a#".to_string(), 1.0), ("a.n0".to_string(), 2.0), ("Y".to_string(), 4.0)].into_iter().collect();
        let l = by_label(&m);
        assert_eq!((l["a"], l["Y"], l.len()), (3.0, 4.0, 2));
    }

    #[test]
    fn renaming_changes_the_subckt_line_only_and_needs_one() {
        let t = renamed(RC, "inv", "inv__rc").unwrap();
        assert!(t.starts_with(".subckt inv__rc A Y VPWR"));
        assert_eq!(t.lines().count(), RC.lines().count());
        assert_eq!(sub(&t).devices, sub(RC).devices);
        assert!(renamed(RC, "nokit_inv", "x").is_err());
        assert!(renamed(&format!("{RC}{RC}"), "inv", "x").is_err());
        assert_eq!(renamed(".subckt a x\nR0 x y 1\n.ends a\n", "a", "b").unwrap(), ".subckt b x\nR0 x y 1\n.ends b\n");
    }

    #[test]
    fn the_c_only_side_holds_no_resistor_and_both_hold_the_same_devices() {
        let (c, _) = short_resistors(&sub(RC), "inv").unwrap();
        check_c_only(&c).unwrap();
        assert!(check_c_only(&sub(RC)).is_err());
        let mut none = c.clone();
        none.caps.clear();
        assert!(check_c_only(&none).is_err());
        assert_eq!(device_list(&c).unwrap(), device_list(&sub(RC)).unwrap());
        assert_ne!(device_list(&sub(&RC.replace("w=0.72", "w=0.73"))).unwrap(), device_list(&sub(RC)).unwrap());
    }

    /// The grid's corners are its least and greatest values, whatever the order of the grid
    /// (unequal inputs in both orders), after the SDC point.
    #[test]
    fn the_points_are_the_sdc_point_and_the_grids_corners_in_both_orders() {
        let mut spec = Spec::builtin().unwrap();
        let want = vec![(spec.sdc_input_transition, spec.sdc_output_load), (0.01, 0.0005), (0.01, 0.04), (1.5, 0.0005), (1.5, 0.04)];
        spec.liberty.input_transition = vec![0.01, 1.5];
        spec.liberty.output_load = vec![0.0005, 0.04];
        assert_eq!(report_points(&spec).unwrap(), want);
        spec.liberty.input_transition = vec![1.5, 0.01];
        spec.liberty.output_load = vec![0.04, 0.0005];
        assert_eq!(report_points(&spec).unwrap(), want);
        spec.liberty.output_load.clear();
        assert!(report_points(&spec).is_err());
        let p = points(&want, 3);
        assert_eq!(p.len(), 15);
        assert_eq!((p[0].dut, p[5].dut, p[14].dut), (3, 4, 5));
        assert_eq!((p[6].slew_ns, p[6].load_pf), (0.01, 0.0005));
        assert!((pct(1.1, 1.0) - 10.0).abs() < 1e-9 && (pct(0.9, 1.0) + 10.0).abs() < 1e-9);
    }
}
