//! The functional check (`lucil char sim CELL NETLIST`): ngspice on the Magic-extracted netlist
//! (with resistance and capacitance, `lucil extract --rc`; a capacitance-only netlist is refused)
//! at each lab corner; the output must follow the cell's Verilog
//! model for every input vector and for both transitions of the output.
//!
//! The inputs walk a Gray-code cycle through every vector and back to the first, one input
//! changing at a time, each held `HOLD` ns; the input ramps are the block SDC's input transition
//! (20 %-80 %, full swing that time / 0.6) and the output drives the block SDC's output load.
//! A level is read 0.1 ns before the next edge: logic 1 at or above 90 % of the supply, logic 0
//! at or below 10 %, anything between is undecided and a failure. Each edge of an input that must
//! change the output has its delay measured (input 50 % to output 50 %, in the expected
//! direction); a measurement that fails is a failure.
//!
//! A current-starved stage (registry kind `starved`) is checked with the header that feeds its
//! VSTARVE (`--header HNET`, required for such a cell and refused for any other): one instance of
//! HNET's header subcircuit (the registry's header ports), its code pins held at `[header]
//! stage_code` of spec/lucil-project.toml, VPWR and VPB at the supply, VGND and VNB at 0, its
//! output on the stage's VSTARVE. HNET may be the RC-extracted header (the char gates) or the
//! header lab's hand-written schematic (grading a stage lab); the report says which, and gives
//! VSTARVE's level where each output level is read.
//!
//! A cell with no inputs (a tie cell, its model's output a constant) has no vector to walk: its
//! output's level is read at the operating point while the output sources the DC current of
//! `spec/lucil-project.toml` (`[tie] output_current_ua`) and, in a second instance, while it
//! sinks it (the tie bench of `crate::bench`), each judged with the same `[levels]` fractions.
//! The report also gives the current at which the output reaches its level's limit.

use crate::logic::Expr;
use lucil_geom::spice::Subckt;
use crate::ngspice::{self, Job, RunOut};
use crate::spec::{Corner, Spec};
use crate::{shown, today, Args};
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

/// Hold time of each vector, s.
pub const HOLD: f64 = 5e-9;

/// The cell under check, read from its Verilog model and netlist.
#[derive(Clone, Debug)]
pub struct Cell {
    pub name: String,
    pub inputs: Vec<String>,
    pub output: String,
    pub function: Expr,
    pub sub: Subckt,
    pub netlist: PathBuf,
    /// A starved stage's starved-supply port and the header that feeds it.
    pub starved: Option<(String, crate::bench::HeaderFeed)>,
}

/// One step of the walk: after edge `k` the inputs hold `vector`.
#[derive(Clone, Debug, PartialEq)]
pub struct Step {
    pub vector: Vec<bool>,
    pub expect: bool,
    /// The input that changed to reach this vector, and whether it rose.
    pub edge: Option<(usize, bool)>,
}

/// The Gray-code walk through every vector of `n` inputs and back to the first.
pub fn walk(n: usize, f: &dyn Fn(&[bool]) -> Result<bool>) -> Result<Vec<Step>> {
    let count = 1usize << n;
    let mut steps = Vec::new();
    let vec_of = |g: usize| (0..n).map(|b| (g >> b) & 1 == 1).collect::<Vec<bool>>();
    let mut prev: Option<Vec<bool>> = None;
    for k in 0..=count {
        let g = (k % count) ^ ((k % count) >> 1);
        let v = vec_of(g);
        let edge = prev.as_ref().map(|p| {
            let i = (0..n).find(|&i| p[i] != v[i]).unwrap();
            (i, v[i])
        });
        steps.push(Step { expect: f(&v)?, vector: v.clone(), edge });
        prev = Some(v);
    }
    Ok(steps)
}


/// Result of one corner.
#[derive(Clone, Debug, Default)]
pub struct CornerResult {
    pub corner: String,
    /// (vector text, expected, measured V, verdict)
    pub levels: Vec<(String, bool, f64, bool)>,
    /// (input edge text, output edge text, delay ps or None, verdict)
    pub delays: Vec<(String, String, Option<f64>, bool)>,
    pub errors: Vec<String>,
    /// Lines the report adds under the corner's tables (a tie cell's limit current).
    pub notes: Vec<String>,
    /// A tie cell's current at its level's limit, uA.
    pub limit_current_ua: Option<f64>,
}

impl CornerResult {
    pub fn pass(&self) -> bool {
        self.errors.is_empty() && !self.levels.is_empty() && self.levels.iter().all(|l| l.3) && self.delays.iter().all(|d| d.3)
    }
}

pub fn load_cell(cell: &str, netlist: &Path, model: &Path) -> Result<Cell> {
    let text = std::fs::read_to_string(model).with_context(|| format!("reading the Verilog model {}", model.display()))?;
    let m = crate::verilog::parse_model(&text).with_context(|| format!("in {}", model.display()))?;
    if m.module != cell {
        bail!("{} models {}, not {cell}", model.display(), m.module);
    }
    if m.outputs.len() != 1 || m.assigns.len() != 1 {
        bail!("{}: one output and one assign are supported", model.display());
    }
    let (out, f) = m.assigns[0].clone();
    if out != m.outputs[0] {
        bail!("{}: assign drives {out}, the output is {}", model.display(), m.outputs[0]);
    }
    let mut vars = Vec::new();
    f.vars(&mut vars);
    for v in &vars {
        if !m.inputs.contains(v) {
            bail!("{}: the function reads {v}, which is not an input", model.display());
        }
    }
    // the ports before the RC check: a port missing from the .subckt line leaves its net with
    // no port, which the RC check would name as a floating net
    let sub = lucil_geom::spice::read_mos_subckt(netlist, Some(cell))?;
    let ports: Vec<&str> = m.ports.iter().map(String::as_str).collect();
    sub.check_port_set(&ports).with_context(|| format!("netlist {} against model {}", netlist.display(), model.display()))?;
    sub.check_rc().with_context(|| format!("in {}", netlist.display()))?;
    if sub.devices.is_empty() {
        bail!("{}: subcircuit {cell} holds no device", netlist.display());
    }
    Ok(Cell { name: cell.into(), inputs: m.inputs, output: out, function: f, sub, netlist: netlist.into(), starved: None })
}

/// Feed a starved stage (a cell of kind `starved` in the registry) from the header netlist
/// `header` at `[header] stage_code`; a cell of any other kind (or not in the registry) refuses a
/// header, and a starved one refuses to go without.
pub fn feed(mut cell: Cell, header: Option<&Path>) -> Result<Cell> {
    let pin = lucil_geom::spec::Registry::builtin().cells.iter().find(|c| c.name == cell.name).and_then(|c| c.starved_pin()).map(str::to_string);
    match (pin, header) {
        (Some(p), Some(h)) => {
            if !cell.sub.ports.iter().any(|x| *x == p) {
                bail!("{}: subcircuit {} has no port {p}", cell.netlist.display(), cell.name);
            }
            cell.starved = Some((p, crate::bench::HeaderFeed::at_stage_code(h)?));
            Ok(cell)
        }
        (Some(p), None) => bail!("{} is a current-starved stage: --header HNET (the netlist of the header that feeds its {p}) is required", cell.name),
        (None, Some(_)) => bail!("{} is no current-starved stage: --header is for a starved stage only", cell.name),
        (None, None) => Ok(cell),
    }
}

fn eval(cell: &Cell, v: &[bool]) -> Result<bool> {
    let m: BTreeMap<String, bool> = cell.inputs.iter().cloned().zip(v.iter().copied()).collect();
    cell.function.eval(&m)
}

fn vec_text(cell: &Cell, v: &[bool]) -> String {
    cell.inputs.iter().zip(v).map(|(n, b)| format!("{n}={}", *b as u8)).collect::<Vec<_>>().join(" ")
}

/// The deck of one corner.
pub fn deck(spec: &Spec, corner: &Corner, cell: &Cell, steps: &[Step]) -> Result<String> {
    let v = corner.supply;
    let r = spec.full_ramp(spec.sdc_input_transition) * 1e-9;
    let load = spec.sdc_output_load * 1e-12;
    let lib = crate::models::combined_lib()?;
    let mut d = String::new();
    writeln!(d, "* lucil char sim: {} at {}", cell.name, corner.name)?;
    writeln!(d, ".lib \"{}\" {}", lib.display(), corner.process)?;
    writeln!(d, ".include \"dut_{}.spice\"", cell.name)?;
    if let Some((_, h)) = &cell.starved {
        writeln!(d, ".include \"hdr_{}.spice\"", h.sub.name)?;
    }
    writeln!(d, ".temp {}", corner.temperature)?;
    writeln!(d, "vdd vdd 0 {v}")?;
    for (i, inp) in cell.inputs.iter().enumerate() {
        let mut pts = vec![(0.0, if steps[0].vector[i] { v } else { 0.0 })];
        for (k, s) in steps.iter().enumerate().skip(1) {
            if let Some((j, rise)) = s.edge {
                if j == i {
                    let t = k as f64 * HOLD;
                    let (a, b) = if rise { (0.0, v) } else { (v, 0.0) };
                    pts.push((t, a));
                    pts.push((t + r, b));
                }
            }
        }
        let pwl: Vec<String> = pts.iter().map(|(t, x)| format!("{t:.6e} {x}")).collect();
        writeln!(d, "vin_{inp} in_{inp} 0 pwl({})", pwl.join(" "))?;
    }
    let nodes: Vec<String> = cell
        .sub
        .ports
        .iter()
        .map(|p| {
            if cell.inputs.contains(p) {
                format!("in_{p}")
            } else if *p == cell.output {
                "out".to_string()
            } else if p == "VPWR" || p == "VPB" {
                "vdd".to_string()
            } else if p == "VGND" || p == "VNB" {
                "0".to_string()
            } else if cell.starved.as_ref().map_or(false, |(s, _)| s == p) {
                "vs".to_string()
            } else {
                format!("unknown_{p}")
            }
        })
        .collect();
    if let Some(u) = nodes.iter().find(|n| n.starts_with("unknown_")) {
        bail!("port {} of {} is neither an input, the output nor a power pin", &u[8..], cell.name);
    }
    if let Some((_, h)) = &cell.starved {
        writeln!(d, "* the header at code {} ({}) feeds VSTARVE", h.code, h.bits_text())?;
        writeln!(d, "{}", h.instance("hdr", "vs", "vdd", None))?;
    }
    writeln!(d, "xdut {} {}", nodes.join(" "), cell.sub.name)?;
    writeln!(d, "cload out 0 {load:.6e}")?;
    let tend = steps.len() as f64 * HOLD;
    writeln!(d, ".control")?;
    d.push_str(ngspice::control_head());
    writeln!(d, "tran 1e-12 {tend:.6e} 0 2e-12")?;
    let mid = v / 2.0;
    for (k, s) in steps.iter().enumerate() {
        // level at the end of the hold of vector k
        let t = (k + 1) as f64 * HOLD - 0.1e-9;
        writeln!(d, "meas tran lvl{k} find v(out) at={t:.6e}")?;
        writeln!(d, "echo \"LUCIL lvl{k} $&lvl{k}\"")?;
        if cell.starved.is_some() {
            writeln!(d, "meas tran vs{k} find v(vs) at={t:.6e}")?;
            writeln!(d, "echo \"LUCIL vs{k} $&vs{k}\"")?;
        }
        if let Some((i, rise)) = s.edge {
            let prev = steps[k - 1].expect;
            if prev != s.expect {
                let td = k as f64 * HOLD - 1e-12;
                let ie = if rise { "rise" } else { "fall" };
                let oe = if s.expect { "rise" } else { "fall" };
                writeln!(d, "meas tran dly{k} trig v(in_{}) val={mid} td={td:.6e} {ie}=1 targ v(out) val={mid} td={td:.6e} {oe}=1", cell.inputs[i])?;
                writeln!(d, "echo \"LUCIL dly{k} $&dly{k}\"")?;
            }
        }
    }
    d.push_str(ngspice::deck_end());
    Ok(d)
}

/// Judge one corner's run.
pub fn judge(spec: &Spec, corner: &Corner, cell: &Cell, steps: &[Step], out: &Result<RunOut>) -> CornerResult {
    let mut r = CornerResult { corner: corner.name.clone(), ..Default::default() };
    let out = match out {
        Ok(o) => o,
        Err(e) => {
            r.errors.push(format!("{e:#}"));
            return r;
        }
    };
    for (k, s) in steps.iter().enumerate() {
        let vt = vec_text(cell, &s.vector);
        match out.get(&format!("lvl{k}")) {
            Ok(x) => {
                let ok = spec.levels.decide(x, corner.supply) == Some(s.expect);
                r.levels.push((vt.clone(), s.expect, x, ok));
            }
            Err(e) => r.errors.push(format!("level of {vt}: {e:#}")),
        }
        if let Some((p, _)) = &cell.starved {
            match out.get(&format!("vs{k}")) {
                Ok(x) => r.notes.push(format!("{p} at the read of {vt}: {x:.4} V ({:.2} % of the supply)", 100.0 * x / corner.supply)),
                Err(e) => r.errors.push(format!("{p} at the read of {vt}: {e:#}")),
            }
        }
        if let Some((i, rise)) = s.edge {
            if steps[k - 1].expect != s.expect {
                let ie = format!("{} {}", cell.inputs[i], if rise { "rise" } else { "fall" });
                let oe = format!("{} {}", cell.output, if s.expect { "rise" } else { "fall" });
                match out.get(&format!("dly{k}")) {
                    Ok(x) if x > 0.0 && x < HOLD => r.delays.push((ie, oe, Some(x * 1e12), true)),
                    Ok(x) => r.delays.push((ie, oe, Some(x * 1e12), false)),
                    Err(_) => r.delays.push((ie, oe, None, false)),
                }
            }
        }
    }
    r
}

/// The level a tie cell's model holds: its output's function is a constant.
pub fn tie_level(cell: &Cell) -> Result<bool> {
    match (&cell.function, cell.inputs.is_empty()) {
        (Expr::Const(level), true) => Ok(*level),
        _ => bail!("{}: a cell with no inputs needs a constant output in its model", cell.name),
    }
}

/// The tie bench's view of a cell whose model has no inputs.
pub fn tie_dut(cell: &Cell) -> Result<crate::bench::TieDut> {
    crate::bench::TieDut::load(&cell.netlist, &cell.name, &cell.output, tie_level(cell)?, false)
}

/// The case names of a tie cell's two levels.
pub fn tie_cases(cell: &Cell, current_ua: f64) -> [String; 2] {
    [format!("{} sourcing {current_ua} uA", cell.output), format!("{} sinking {current_ua} uA", cell.output)]
}

/// Judge one corner's run of a tie cell: the output's level while sourcing and while sinking
/// the current must read as the model's constant.
pub fn judge_tie(spec: &Spec, corner: &Corner, cell: &Cell, current_ua: f64, bench: &crate::bench::Bench, out: &Result<RunOut>) -> CornerResult {
    let mut r = CornerResult { corner: corner.name.clone(), ..Default::default() };
    let level = match tie_level(cell) {
        Ok(l) => l,
        Err(e) => {
            r.errors.push(format!("{e:#}"));
            return r;
        }
    };
    let figs = match out.as_ref().map_err(|e| anyhow::anyhow!("{e:#}")).and_then(|o| bench.tie_figures(o)) {
        Ok(f) if f.len() == 1 => f[0].clone(),
        Ok(f) => {
            r.errors.push(format!("the tie bench measured {} cells, not one", f.len()));
            return r;
        }
        Err(e) => {
            r.errors.push(format!("{e:#}"));
            return r;
        }
    };
    let [src, snk] = tie_cases(cell, current_ua);
    for (case, x) in [(src, figs.level_sourcing), (snk, figs.level_sinking)] {
        let ok = spec.levels.decide(x, corner.supply) == Some(level);
        r.levels.push((case, level, x, ok));
    }
    r.limit_current_ua = Some(figs.limit_current_ua);
    let (what, frac) = if level { ("sources", spec.levels.high_min_fraction) } else { ("sinks", spec.levels.low_max_fraction) };
    r.notes.push(format!(
        "With its level held at {} % of the supply ({:.4} V, the `[levels]` limit), {} {what} {:.3} uA ({:.1} times the stated {current_ua} uA).",
        frac * 100.0,
        frac * corner.supply,
        cell.output,
        figs.limit_current_ua,
        figs.limit_current_ua / current_ua
    ));
    r
}

/// Run a tie cell's check at the given corners with the output current `current_ua` (uA):
/// one deck a corner, in parallel.
pub fn check_tie(spec: &Spec, corners: &[&Corner], cell: &Cell, current_ua: f64, run_base: &Path) -> Result<Vec<CornerResult>> {
    let ties = vec![tie_dut(cell)?];
    let mut s = spec.clone();
    s.tie_current_ua = current_ua;
    let runs = crate::bench::Bench::run_corners(corners, &[], &[], &ties, &s, run_base, &format!("sim-{}", cell.name), &format!("lucil char sim: {}", cell.name))?;
    Ok(runs.iter().map(|(b, _, o)| judge_tie(&s, b.corner, cell, current_ua, b, o)).collect())
}

/// Run the check at the given corners (in parallel); one result a corner.
pub fn check(spec: &Spec, corners: &[&Corner], cell: &Cell, run_base: &Path) -> Result<Vec<CornerResult>> {
    if cell.inputs.is_empty() {
        return check_tie(spec, corners, cell, spec.tie_current_ua, run_base);
    }
    let steps = walk(cell.inputs.len(), &|v| eval(cell, v))?;
    if !steps.windows(2).any(|w| w[0].expect != w[1].expect) {
        bail!("the model of {} never changes its output", cell.name);
    }
    let mut jobs = Vec::new();
    for c in corners {
        let dir = ngspice::fresh_dir(run_base, &format!("sim-{}-{}", cell.name, c.name))?;
        std::fs::copy(&cell.netlist, dir.join(format!("dut_{}.spice", cell.name)))
            .with_context(|| format!("copying {}", cell.netlist.display()))?;
        if let Some((_, h)) = &cell.starved {
            std::fs::copy(&h.netlist, dir.join(format!("hdr_{}.spice", h.sub.name))).with_context(|| format!("copying {}", h.netlist.display()))?;
        }
        jobs.push(Job { dir, file: format!("{}.sp", c.name), deck: deck(spec, c, cell, &steps)? });
    }
    let outs = ngspice::run_all(&jobs);
    Ok(corners.iter().zip(outs.iter()).map(|(c, o)| judge(spec, c, cell, &steps, o)).collect())
}

/// The report in Markdown.
pub fn report(spec: &Spec, cell: &Cell, model: &Path, results: &[CornerResult], command: &str, ngspice: &str) -> String {
    let mut o = String::new();
    let date = today();
    let _ = writeln!(o, "# {}: functional check on the extracted netlist\n", cell.name);
    let _ = writeln!(o, "Made by `{command}` on {date} with {ngspice}, on `{}` (Magic-extracted with resistance", shown(&cell.netlist));
    let _ = writeln!(
        o,
        "and capacitance, `lucil extract --rc`: {} devices, {} capacitors, {} resistors), against the Verilog model `{}`.",
        cell.sub.devices.len(),
        cell.sub.caps.len(),
        cell.sub.res.len(),
        shown(model)
    );
    let _ = writeln!(o, "Models: the kit's combined `sky130.lib.spice`, the corner's section. Every figure below comes");
    let _ = writeln!(o, "from that run, at the corner named in its row.\n");
    if let Some((p, h)) = &cell.starved {
        let _ = writeln!(
            o,
            "{} is a current-starved stage: its {p} is fed by the header of `{}` ({} devices in subcircuit {}; {}), one instance,\nits code pins held at code {} ({}; `spec/lucil-project.toml`, `[header] stage_code`), VPWR and VPB at the supply,\nVGND and VNB at 0. {p}'s level where each output level is read is given under each corner's tables.\n",
            cell.name,
            shown(&h.netlist),
            h.sub.devices.len(),
            h.sub.name,
            h.kind_text(),
            h.code,
            h.bits_text()
        );
    }
    let tie = cell.inputs.is_empty();
    if tie {
        let _ = writeln!(
            o,
            "Bench: {} has no inputs; its model holds {} at {}. At the operating point (`op`), one instance's\n{} sources {} uA and another's sinks it (`spec/lucil-project.toml`, `[tie] output_current_ua`, where\nthe choice is explained); a third holds {} at its level's limit with a voltage source, whose current is\nthe current at that limit. A level reads 1 at or above {} % of the supply, 0 at or below {} %, else\nundecided (a failure).\n",
            cell.name,
            cell.output,
            cell.function.eval(&BTreeMap::new()).map(|b| b as u8).unwrap_or(9),
            cell.output,
            spec.tie_current_ua,
            cell.output,
            spec.levels.high_min_fraction * 100.0,
            spec.levels.low_max_fraction * 100.0
        );
    } else {
        let _ = writeln!(
            o,
            "Bench: the inputs walk every vector and back, each held {} ns; input ramps {} ns (20-80 %, the block\nSDC's input transition; full swing {:.4} ns); output load {} pF (the block SDC's). A level is read 0.1 ns\nbefore the next edge: 1 at or above {} % of the supply, 0 at or below {} %, else undecided (a failure).\nDelays: input 50 % to output 50 %.\n",
            HOLD * 1e9,
            spec.sdc_input_transition,
            spec.full_ramp(spec.sdc_input_transition),
            spec.sdc_output_load,
            spec.levels.high_min_fraction * 100.0,
            spec.levels.low_max_fraction * 100.0
        );
    }
    for r in results {
        corner_section(&mut o, spec, r, if tie { "case" } else { "inputs" }, &cell.output, !tie);
    }
    let all = results.iter().all(|r| r.pass());
    let _ = writeln!(o, "Verdict: {}", if all { "pass at every corner" } else { "FAIL" });
    o
}

/// `lucil char sim CELL NETLIST [--verilog FILE] [--report FILE] [--run-dir DIR] [--corner C] [--header HNET]`
/// A corner's section of a report: its heading and verdict, its conditions, the table of levels
/// (first column `what`), the table of delays (with `delays`), its notes and errors.
pub fn corner_section(o: &mut String, spec: &Spec, r: &CornerResult, what: &str, output: &str, delays: bool) {
    let _ = writeln!(o, "## {} ({})\n", r.corner, if r.pass() { "pass" } else { "FAIL" });
    if let Ok(c) = spec.corner(&r.corner) {
        let _ = writeln!(o, "Process {}, {} C, supply {} V.\n", c.process, c.temperature, c.supply);
    }
    let _ = writeln!(o, "| {what} | model {output} | measured {output} (V) | verdict |");
    let _ = writeln!(o, "|---|---|---|---|");
    for (v, e, x, ok) in &r.levels {
        let _ = writeln!(o, "| {v} | {} | {x:.4} | {} |", *e as u8, if *ok { "pass" } else { "FAIL" });
    }
    if delays {
        let _ = writeln!(o, "\n| input edge | output edge | delay (ps) | verdict |");
        let _ = writeln!(o, "|---|---|---|---|");
        for (ie, oe, d, ok) in &r.delays {
            let ds = d.map(|x| format!("{x:.2}")).unwrap_or_else(|| "not measured".into());
            let _ = writeln!(o, "| {ie} | {oe} | {ds} | {} |", if *ok { "pass" } else { "FAIL" });
        }
    }
    for n in &r.notes {
        let _ = writeln!(o, "\n{n}");
    }
    for e in &r.errors {
        let _ = writeln!(o, "\nerror: {e}");
    }
    let _ = writeln!(o);
}

/// Print each corner's levels, delays, notes and errors, and its verdict.
pub fn print_results(results: &[CornerResult], output: &str) {
    for r in results {
        for (v, e, x, ok) in &r.levels {
            println!("sim {}: {v}: {output} = {x:.4} V (model {}) {}", r.corner, *e as u8, if *ok { "pass" } else { "FAIL" });
        }
        for (ie, oe, d, ok) in &r.delays {
            println!("sim {}: {ie} -> {oe}: {} {}", r.corner, d.map(|x| format!("{x:.2} ps")).unwrap_or("not measured".into()), if *ok { "pass" } else { "FAIL" });
        }
        for n in &r.notes {
            println!("sim {}: {n}", r.corner);
        }
        for e in &r.errors {
            println!("sim {}: error: {e}", r.corner);
        }
        println!("sim {}: {}", r.corner, if r.pass() { "pass" } else { "FAIL" });
    }
}

pub fn cli(args: &[String]) -> Result<i32> {
    let a = Args::parse(args, &["verilog", "report", "run-dir", "corner", "header"])?;
    let (cell, netlist) = match a.pos.as_slice() {
        [c, n] => (c.clone(), PathBuf::from(n)),
        _ => bail!("usage: lucil char sim CELL NETLIST [--verilog FILE] [--report FILE] [--run-dir DIR] [--corner NAME] [--header HNET]"),
    };
    let spec = Spec::builtin()?;
    let model = a.opt("verilog").map(PathBuf::from).unwrap_or_else(|| PathBuf::from(format!("labs/{cell}/{cell}.v")));
    let corners: Vec<&Corner> = match a.opt("corner") {
        Some(c) => vec![spec.corner(c)?],
        None => spec.grade(),
    };
    let base = crate::bench::run_base(a.opt("run-dir").map(PathBuf::from).as_ref(), "sim")?;
    // a latch model (as `lucil verilog` writes it from a Liberty latch group): the latch check
    if std::fs::read_to_string(&model).map(|t| crate::latchsim::is_latch_model(&t)).unwrap_or(false) {
        if a.opt("header").is_some() {
            bail!("{cell}: a latch takes no header");
        }
        let c = crate::latchsim::load(&cell, &netlist, &model)?;
        let results = crate::latchsim::check(&spec, &corners, &c, &base)?;
        let command = format!("lucil char sim {cell} {}", shown(&netlist));
        let rep = crate::latchsim::report(&spec, &c, &model, &results, &command, &crate::ngspice_version(&base));
        if let Some(p) = a.opt("report") {
            std::fs::write(p, &rep).with_context(|| format!("writing {p}"))?;
            println!("sim: wrote {p}");
        }
        print_results(&results, &c.output);
        return Ok(if !results.is_empty() && results.iter().all(|r| r.pass()) { 0 } else { 1 });
    }
    let c = feed(load_cell(&cell, &netlist, &model)?, a.opt("header").map(Path::new))?;
    let results = check(&spec, &corners, &c, &base)?;
    let command = format!("lucil char sim {cell} {}{}", shown(&netlist), a.opt("header").map(|h| format!(" --header {}", shown(Path::new(h)))).unwrap_or_default());
    let rep = report(&spec, &c, &model, &results, &command, &crate::ngspice_version(&base));
    if let Some(p) = a.opt("report") {
        std::fs::write(p, &rep).with_context(|| format!("writing {p}"))?;
        println!("sim: wrote {p}");
    }
    print_results(&results, &c.output);
    Ok(if results.iter().all(|r| r.pass()) && !results.is_empty() { 0 } else { 1 })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn walk_covers_both_transitions_of_an_inverter() {
        let s = walk(1, &|v| Ok(!v[0])).unwrap();
        assert_eq!(s.len(), 3);
        assert_eq!(s.iter().map(|x| x.expect).collect::<Vec<_>>(), [true, false, true]);
        assert_eq!(s[1].edge, Some((0, true)));
        assert_eq!(s[2].edge, Some((0, false)));
    }

    #[test]
    fn walk_visits_every_vector() {
        let s = walk(2, &|v| Ok(!(v[0] & v[1]))).unwrap();
        let mut seen: Vec<Vec<bool>> = s.iter().map(|x| x.vector.clone()).collect();
        seen.sort();
        seen.dedup();
        assert_eq!(seen.len(), 4);
    }

    #[test]
    fn levels_just_past_the_limits() {
        let l = Spec::builtin().unwrap().levels;
        let v = 1.8;
        assert_eq!(l.decide(l.high_min_fraction * v + 1e-6, v), Some(true));
        assert_eq!(l.decide(l.high_min_fraction * v - 1e-6, v), None);
        assert_eq!(l.decide(l.low_max_fraction * v - 1e-6, v), Some(false));
        assert_eq!(l.decide(l.low_max_fraction * v + 1e-6, v), None);
    }
}
