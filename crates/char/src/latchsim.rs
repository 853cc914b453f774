//! The functional check of a latch (`lucil char sim CELL NETLIST --verilog MODEL` with a latch
//! model, as `lucil verilog` writes it from a Liberty `latch` group): ngspice on the
//! RC-extracted netlist at each lab corner against the model, over a fixed sequence of input
//! edges that walks every case that matters to a latch:
//! - transparent: Q follows D both ways (twice);
//! - closing with D at 1 and at 0, then D toggling both ways while closed: Q holds each value;
//! - reopening with D at the other value: Q follows;
//! - for a latch with a reset: the reset while transparent (D toggling under it: Q stays 0), its
//!   release while transparent (Q follows D), the reset while holding 1 (Q falls), its release
//!   while closed (Q holds 0), and the gate reopening after it.
//!
//! Each step holds [`HOLD`] s; the input ramps are the block SDC's input transition (20-80 %)
//! and Q drives the block SDC's output load. Q's level is read 0.1 ns before the next edge and
//! judged with the `[levels]` fractions of spec/lucil-project.toml (between them: undecided, a
//! failure); every edge after which the model's Q changes has its delay measured (the edge's
//! 50 % to Q's 50 % in the model's direction), and a delay that cannot be measured fails. The
//! model's expected Q comes from its always block (clear, enable, data), evaluated step by step.

use crate::logic::Expr;
use crate::ngspice::{self, Job, RunOut};
use crate::sim::CornerResult;
use crate::spec::{Corner, Spec};
use crate::verilog::LatchModel;
use crate::{shown, today};
use anyhow::{anyhow, bail, Context, Result};
use lucil_geom::spice::Subckt;
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

/// Hold time of each step, s.
pub const HOLD: f64 = 5e-9;

/// A latch under check: its model and netlist.
#[derive(Clone, Debug)]
pub struct LatchSimCell {
    pub name: String,
    pub model: LatchModel,
    pub sub: Subckt,
    pub netlist: PathBuf,
    pub data: String,
    pub gate: String,
    pub reset: Option<String>,
    pub output: String,
}

/// True when a model's text is a latch model (`reg IQ;`, as `lucil verilog` writes it).
pub fn is_latch_model(text: &str) -> bool {
    text.lines().any(|l| l.trim() == "reg IQ;")
}

fn one_var(e: &Expr, what: &str) -> Result<String> {
    let mut v = Vec::new();
    e.vars(&mut v);
    if v.len() != 1 {
        bail!("the model's {what} reads {v:?}, not one pin");
    }
    Ok(v.remove(0))
}

/// A latch from its model (`model`) and the RC-extracted netlist (refused if capacitance-only).
pub fn load(cell: &str, netlist: &Path, model: &Path) -> Result<LatchSimCell> {
    let sub = lucil_geom::spice::read_mos_subckt(netlist, Some(cell))?;
    let c = from_subckt(cell, sub, netlist, model)?;
    c.sub.check_rc().with_context(|| format!("in {}", netlist.display()))?;
    Ok(c)
}

/// A latch from a subcircuit its caller read (the tests run the labs' schematics through it).
pub fn from_subckt(cell: &str, sub: Subckt, netlist: &Path, model: &Path) -> Result<LatchSimCell> {
    let text = std::fs::read_to_string(model).with_context(|| format!("reading the Verilog model {}", model.display()))?;
    let m = crate::verilog::parse_latch_model(&text).with_context(|| format!("in {}", model.display()))?;
    if m.model.module != cell {
        bail!("{} models {}, not {cell}", model.display(), m.model.module);
    }
    if m.model.outputs.len() != 1 {
        bail!("{}: a latch model has one output", model.display());
    }
    let gate = one_var(&m.enable, "enable")?;
    let reset = m.clear.as_ref().map(|c| one_var(c, "clear")).transpose()?;
    for p in [Some(&m.data), Some(&gate), reset.as_ref()].into_iter().flatten() {
        if !m.model.inputs.contains(p) {
            bail!("{}: {p} is not an input of the model", model.display());
        }
    }
    if m.model.inputs.len() != 2 + reset.is_some() as usize {
        bail!("{}: inputs {:?}: a latch has its data, gate and (optional) reset", model.display(), m.model.inputs);
    }
    let ports: Vec<&str> = m.model.ports.iter().map(String::as_str).collect();
    sub.check_port_set(&ports).with_context(|| format!("netlist {} against model {}", netlist.display(), model.display()))?;
    if sub.devices.is_empty() {
        bail!("{}: subcircuit {cell} holds no device", netlist.display());
    }
    Ok(LatchSimCell { name: cell.into(), data: m.data.clone(), gate, reset, output: m.model.outputs[0].clone(), model: m, sub, netlist: netlist.into() })
}

/// One step: the input that changes (None for the start) and the inputs' levels after it, with
/// the model's Q and what the step is (for the report).
#[derive(Clone, Debug, PartialEq)]
pub struct Step {
    pub edge: Option<(String, bool)>,
    pub levels: BTreeMap<String, bool>,
    pub q: bool,
    pub what: String,
}

impl LatchSimCell {
    /// The gate level that opens the latch, and the reset level that acts (from the model).
    fn levels_of(&self) -> Result<(bool, Option<bool>)> {
        let at = |e: &Expr, p: &str, v: bool| e.eval(&[(p.to_string(), v)].into_iter().collect());
        let open = at(&self.model.enable, &self.gate, true)?;
        if open == at(&self.model.enable, &self.gate, false)? {
            bail!("the model's enable does not depend on {}", self.gate);
        }
        let act = match (&self.model.clear, &self.reset) {
            (Some(c), Some(r)) => Some(at(c, r, true)?),
            _ => None,
        };
        Ok((open, act))
    }

    /// The model's Q after an input change, from Q before it.
    pub fn model_q(&self, levels: &BTreeMap<String, bool>, q: bool) -> Result<bool> {
        if let Some(c) = &self.model.clear {
            if c.eval(levels)? {
                return Ok(false);
            }
        }
        if self.model.enable.eval(levels)? {
            return Ok(*levels.get(&self.data).ok_or_else(|| anyhow!("no level of {}", self.data))?);
        }
        Ok(q)
    }

    /// The fixed sequence (see the module's text), each step's Q from the model.
    pub fn sequence(&self) -> Result<Vec<Step>> {
        let (open, act) = self.levels_of()?;
        let (d, g) = (self.data.clone(), self.gate.clone());
        let mut moves: Vec<(String, bool, &str)> = vec![
            (d.clone(), true, "transparent: D rises"),
            (d.clone(), false, "transparent: D falls"),
            (d.clone(), true, "transparent: D rises"),
            (g.clone(), !open, "closing with D at 1"),
            (d.clone(), false, "holding 1: D falls"),
            (d.clone(), true, "holding 1: D rises"),
            (d.clone(), false, "holding 1: D falls"),
            (g.clone(), open, "opening with D at 0"),
            (g.clone(), !open, "closing with D at 0"),
            (d.clone(), true, "holding 0: D rises"),
            (d.clone(), false, "holding 0: D falls"),
            (d.clone(), true, "holding 0: D rises"),
            (g.clone(), open, "opening with D at 1"),
        ];
        if let (Some(r), Some(a)) = (&self.reset, act) {
            moves.extend([
                (r.clone(), a, "reset while transparent (D at 1)"),
                (d.clone(), false, "reset, transparent: D falls"),
                (d.clone(), true, "reset, transparent: D rises"),
                (r.clone(), !a, "release while transparent (D at 1)"),
                (g.clone(), !open, "closing with D at 1"),
                (r.clone(), a, "reset while holding 1"),
                (r.clone(), !a, "release while holding"),
                (d.clone(), false, "holding after the reset: D falls"),
                (d.clone(), true, "holding after the reset: D rises"),
                (g.clone(), open, "opening with D at 1"),
            ]);
        }
        let mut levels: BTreeMap<String, bool> = BTreeMap::new();
        levels.insert(d.clone(), false);
        levels.insert(g.clone(), open);
        if let (Some(r), Some(a)) = (&self.reset, act) {
            levels.insert(r.clone(), !a);
        }
        let mut q = self.model_q(&levels, false)?;
        let mut steps = vec![Step { edge: None, levels: levels.clone(), q, what: "start: transparent, D at 0".into() }];
        for (pin, to, what) in moves {
            if levels.get(&pin) == Some(&to) {
                bail!("the sequence's step '{what}' changes no level");
            }
            levels.insert(pin.clone(), to);
            q = self.model_q(&levels, q)?;
            steps.push(Step { edge: Some((pin, to)), levels: levels.clone(), q, what: what.to_string() });
        }
        Ok(steps)
    }
}

fn f(x: f64) -> String {
    format!("{x:.6e}")
}

/// The step's inputs as text, e.g. `D=1 GATE=0`.
fn vector_text(cell: &LatchSimCell, s: &Step) -> String {
    cell.model.model.inputs.iter().map(|i| format!("{i}={}", *s.levels.get(i).unwrap_or(&false) as u8)).collect::<Vec<_>>().join(" ")
}

/// The deck of one corner.
pub fn deck(spec: &Spec, corner: &Corner, cell: &LatchSimCell, steps: &[Step]) -> Result<String> {
    let v = corner.supply;
    let lib = crate::models::combined_lib()?;
    let r = spec.full_ramp(spec.sdc_input_transition) * 1e-9;
    let mut d = String::new();
    writeln!(d, "* lucil char sim (latch) {}: corner {}", cell.name, corner.name)?;
    writeln!(d, ".lib \"{}\" {}", lib.display(), corner.process)?;
    writeln!(d, ".include \"dut.spice\"")?;
    writeln!(d, ".temp {}", corner.temperature)?;
    writeln!(d, ".option gmin=1e-15")?;
    writeln!(d, "vdd vdd 0 {v}")?;
    let tend = HOLD * steps.len() as f64;
    for i in &cell.model.model.inputs {
        let lv = |b: bool| if b { v } else { 0.0 };
        let mut pts = vec![format!("0 {}", lv(steps[0].levels[i]))];
        for (k, s) in steps.iter().enumerate().skip(1) {
            if let Some((p, to)) = &s.edge {
                if p == i {
                    let t0 = HOLD * k as f64;
                    pts.push(format!("{} {}", f(t0), lv(!*to)));
                    pts.push(format!("{} {}", f(t0 + r), lv(*to)));
                }
            }
        }
        writeln!(d, "v_{i} n_{i} 0 pwl({})", pts.join(" "))?;
    }
    let nodes: Vec<String> = cell
        .sub
        .ports
        .iter()
        .map(|p| {
            if cell.model.model.inputs.contains(p) {
                format!("n_{p}")
            } else if *p == cell.output {
                "nq".to_string()
            } else if p == "VPWR" || p == "VPB" {
                "vdd".to_string()
            } else {
                "0".to_string()
            }
        })
        .collect();
    writeln!(d, "xdut {} {}", nodes.join(" "), cell.sub.name)?;
    writeln!(d, "cl nq 0 {}", f(spec.sdc_output_load * 1e-12))?;
    writeln!(d, ".control")?;
    d.push_str(ngspice::control_head());
    writeln!(d, "tran 1p {} 0 10p", f(tend))?;
    let mid = v * spec.liberty.delay_threshold_pct / 100.0;
    let (mut rises, mut falls) = (0, 0);
    for (k, s) in steps.iter().enumerate() {
        let at = HOLD * (k + 1) as f64 - 0.1e-9;
        writeln!(d, "meas tran lv{k} find v(nq) at={}", f(at))?;
        writeln!(d, "echo \"LUCIL lv{k} $&lv{k}\"")?;
        if k > 0 && s.q != steps[k - 1].q {
            let t50 = HOLD * k as f64 + r / 2.0;
            let (dir, n) = if s.q {
                rises += 1;
                ("rise", rises)
            } else {
                falls += 1;
                ("fall", falls)
            };
            writeln!(d, "meas tran dl{k} trig at={} targ v(nq) val={mid} {dir}={n}", f(t50))?;
            writeln!(d, "echo \"LUCIL dl{k} $&dl{k}\"")?;
        }
    }
    d.push_str(ngspice::deck_end());
    Ok(d)
}

/// Judge one corner's run.
pub fn judge(spec: &Spec, corner: &Corner, cell: &LatchSimCell, steps: &[Step], out: &Result<RunOut>) -> CornerResult {
    let mut r = CornerResult { corner: corner.name.clone(), ..Default::default() };
    let out = match out {
        Ok(o) => o,
        Err(e) => {
            r.errors.push(format!("{e:#}"));
            return r;
        }
    };
    for (k, s) in steps.iter().enumerate() {
        let edge = s.edge.as_ref().map(|(p, to)| format!("{p} {}", if *to { "rises" } else { "falls" })).unwrap_or_else(|| "start".into());
        let text = format!("{k}: {} ({edge}; {})", s.what, vector_text(cell, s));
        match out.get(&format!("lv{k}")) {
            Ok(x) => {
                let ok = crate::seq::read_level(&spec.levels, corner.supply, x) == Some(s.q);
                r.levels.push((text.clone(), s.q, x, ok));
            }
            Err(e) => r.errors.push(format!("{text}: {e:#}")),
        }
        if k > 0 && s.q != steps[k - 1].q {
            let d = out.get(&format!("dl{k}")).ok().map(|x| x * 1e12);
            let ok = d.map_or(false, |x| x.is_finite() && x > 0.0);
            r.delays.push((format!("{k}: {edge}"), format!("{} {}", cell.output, if s.q { "rises" } else { "falls" }), d, ok));
        }
    }
    r
}

/// Run the check at `corners`, one deck a corner in its own folder under `base`.
pub fn check(spec: &Spec, corners: &[&Corner], cell: &LatchSimCell, base: &Path) -> Result<Vec<CornerResult>> {
    let steps = cell.sequence()?;
    let mut jobs = Vec::new();
    for c in corners {
        let dir = ngspice::fresh_dir(base, &format!("sim-{}", c.name))?;
        std::fs::copy(&cell.netlist, dir.join("dut.spice")).with_context(|| format!("copying {}", cell.netlist.display()))?;
        jobs.push(Job { dir, file: format!("{}.sp", c.name), deck: deck(spec, c, cell, &steps)? });
    }
    let outs = ngspice::run_all(&jobs);
    Ok(corners.iter().zip(outs.iter()).map(|(c, o)| judge(spec, c, cell, &steps, o)).collect())
}

/// The report (markdown), in the words of `crate::sim::report`.
pub fn report(spec: &Spec, cell: &LatchSimCell, model: &Path, results: &[CornerResult], command: &str, ngspice: &str) -> String {
    let mut o = String::new();
    let _ = writeln!(o, "# {}: functional check on the extracted netlist\n", cell.name);
    let _ = writeln!(o, "Made by `{command}` on {} with {ngspice}, on `{}` ({} devices, {} capacitors, {} resistors),", today(), shown(&cell.netlist), cell.sub.devices.len(), cell.sub.caps.len(), cell.sub.res.len());
    let _ = writeln!(o, "against the latch model `{}` (its always block: Q follows {} while the enable holds{}).", shown(model), cell.data, if cell.reset.is_some() { ", 0 while the clear holds" } else { "" });
    let _ = writeln!(o, "Models: the kit's combined `sky130.lib.spice`, the corner's section. Every figure below comes");
    let _ = writeln!(o, "from that run, at the corner named in its row.\n");
    let _ = writeln!(
        o,
        "Bench: a fixed sequence of single-input edges, each step held {} ns: transparent (Q follows D both\nways), closing with D at 1 and at 0, D toggling both ways while closed (Q holds each value), reopening{}.\nInput ramps {} ns (20-80 %, the block SDC's input transition); output load {} pF (the block SDC's). A\nlevel is read 0.1 ns before the next edge: 1 at or above {} % of the supply, 0 at or below {} %, else\nundecided (a failure). Delays: the edge's 50 % to Q's 50 %, for each edge after which the model's Q changes.\n",
        HOLD * 1e9,
        if cell.reset.is_some() { "; the reset while transparent and while holding, and its release in each" } else { "" },
        spec.sdc_input_transition,
        spec.sdc_output_load,
        spec.levels.high_min_fraction * 100.0,
        spec.levels.low_max_fraction * 100.0
    );
    for r in results {
        crate::sim::corner_section(&mut o, spec, r, "step (edge; inputs after it)", &cell.output, true);
    }
    let all = !results.is_empty() && results.iter().all(|r| r.pass());
    let _ = writeln!(o, "Verdict: {}", if all { "pass at every corner" } else { "FAIL" });
    o
}
