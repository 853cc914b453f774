//! Latches (registry kind `latch`): their delay arcs, input capacitances, leakage states, and
//! the timing checks found by search: setup and hold of D, recovery and removal of a reset,
//! each against the gate's closing edge.
//!
//! The criterion and the search's numbers are `[latch_search]` of spec/lucil-project.toml (the
//! one statement of them; the independent bench reads them there). In short, with delta the
//! constrained edge's 50 % time less the closing edge's 50 % time:
//! - setup (recovery) passes when Q ends at the new value and the delay from the constrained
//!   edge's 50 % to Q's 50 % is at most (1 + delay_pushout_pct / 100) times that delay with the
//!   edge at the bracket's early end; the setup is minus the latest passing delta found;
//! - hold (removal) passes when Q never moves from the value it held by more than
//!   glitch_fraction of the supply and ends at it; the hold is the earliest passing delta found
//!   (negative values are normal).
//!
//! The search bisects delta's bracket a fixed count of steps ([`LatchSearch::steps`]); both ends
//! are run and must pass and fail as their sides should, else the search fails (an undecided
//! search is never a figure). Every run is a transient of one instance of the cell on its
//! netlist, in one ngspice process in pipe mode a worker ([`crate::pipe`]), the kit's models
//! loaded once a process, one thread a process, one run folder a process; the workers are as
//! many as the machine's cores ([`crate::ngspice::max_parallel`]).
//!
//! The product reads RC extractions only ([`LatchDut::load`] refuses a capacitance-only
//! netlist); [`LatchDut::from_subckt`] takes a subcircuit its caller has read (the tests run the
//! labs' hand-written schematics through it).

use crate::liberty::{greatest, LatchArc, LatchCell, LatchCheck, LatchInput, PinCap, Table};
use crate::pipe::{Answer, Pipe};
use crate::spec::{Corner, Spec};
use anyhow::{anyhow, bail, Context, Result};
use lucil_geom::spec::{CellDef, CellKind, LatchSearch};
use lucil_geom::spice::Subckt;
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::sync::Mutex;

/// Start of the first ramp of every run, s (the run starts from the operating point of its
/// first input levels).
pub const T1: f64 = 0.05e-9;

/// The pins of a latch, from its registry row.
#[derive(Clone, Debug, PartialEq)]
pub struct LatchPins {
    pub data: String,
    pub gate: String,
    /// True when the latch is transparent while its gate is high (enable `GATE`); false for
    /// enable `!GATE_N`.
    pub open_high: bool,
    /// The reset pin (from `clear`), and true when it acts while low (`!RESET_B`).
    pub reset: Option<(String, bool)>,
    pub output: String,
    pub enable: String,
    pub clear: String,
}

impl LatchPins {
    pub fn of(def: &CellDef) -> Result<LatchPins> {
        if def.kind != CellKind::Latch {
            bail!("{} is no latch (kind {:?})", def.name, def.kind);
        }
        let pin = |e: &str| -> (String, bool) {
            let t = e.trim();
            match t.strip_prefix('!') {
                Some(p) => (p.trim().to_string(), true),
                None => (t.to_string(), false),
            }
        };
        let (gate, inv) = pin(&def.enable);
        let reset = if def.clear.trim().is_empty() { None } else { Some(pin(&def.clear)) };
        let data: Vec<&String> = def.inputs.iter().filter(|i| **i != gate && Some(i.as_str()) != reset.as_ref().map(|r| r.0.as_str())).collect();
        if data.len() != 1 || def.outputs.len() != 1 || !def.inputs.contains(&gate) {
            bail!("{}: a latch has one data input besides its enable ({}) and clear ({}) pins, and one output", def.name, def.enable, def.clear);
        }
        Ok(LatchPins {
            data: data[0].clone(),
            gate,
            open_high: !inv,
            reset,
            output: def.outputs[0].clone(),
            enable: def.enable.clone(),
            clear: def.clear.clone(),
        })
    }

    /// The gate's level (true = high) while the latch is open (`open`) or closed.
    pub fn gate_level(&self, open: bool) -> bool {
        open == self.open_high
    }

    /// True when the closing edge of the gate rises (dlat_n's GATE_N).
    pub fn closing_rises(&self) -> bool {
        !self.open_high
    }

    /// The reset pin's level while the reset acts (`active`) or not.
    pub fn reset_level(&self, active: bool) -> Option<bool> {
        self.reset.as_ref().map(|(_, low)| active != *low)
    }

    /// The Liberty `timing_type` of a check of kind `k` against the closing edge.
    pub fn check_type(&self, k: CheckKind) -> String {
        let edge = if self.closing_rises() { "rising" } else { "falling" };
        format!("{}_{edge}", k.name())
    }

    /// The Liberty `timing_type` of the gate-to-output arc: the opening edge.
    pub fn gate_arc_type(&self) -> &'static str {
        if self.open_high {
            "rising_edge"
        } else {
            "falling_edge"
        }
    }
}

/// A latch under test: its subcircuit, netlist and pins.
#[derive(Clone, Debug)]
pub struct LatchDut {
    pub name: String,
    pub sub: Subckt,
    pub netlist: PathBuf,
    pub pins: LatchPins,
    pub def: CellDef,
}

impl LatchDut {
    /// A latch's RC extraction (`lucil extract --rc`): the netlist must pass
    /// [`lucil_geom::spice::Subckt::check_rc`].
    pub fn load(netlist: &Path, def: &CellDef) -> Result<LatchDut> {
        let sub = lucil_geom::spice::read_rc_subckt(netlist, Some(&def.name))?;
        LatchDut::from_subckt(sub, netlist, def)
    }

    /// A latch from a subcircuit its caller read (and judged), with the registry's ports.
    pub fn from_subckt(sub: Subckt, netlist: &Path, def: &CellDef) -> Result<LatchDut> {
        let ports: Vec<&str> = def.ports.iter().map(String::as_str).collect();
        sub.check_port_set(&ports).with_context(|| format!("{} against the registry's ports of {}", netlist.display(), def.name))?;
        if sub.devices.is_empty() {
            bail!("{}: subcircuit {} holds no device", netlist.display(), sub.name);
        }
        Ok(LatchDut { name: def.name.clone(), pins: LatchPins::of(def)?, sub, netlist: netlist.to_path_buf(), def: def.clone() })
    }

    /// The instance line: data on `nd`, gate on `ng`, reset on `nr`, output on `nq`, VPWR and
    /// VPB on `vdd`, VGND and VNB on ground.
    fn instance(&self, inst: &str, suffix: &str) -> String {
        let p = &self.pins;
        let nodes: Vec<String> = self
            .sub
            .ports
            .iter()
            .map(|port| {
                if *port == p.data {
                    format!("nd{suffix}")
                } else if *port == p.gate {
                    format!("ng{suffix}")
                } else if Some(port) == p.reset.as_ref().map(|r| &r.0) {
                    format!("nr{suffix}")
                } else if *port == p.output {
                    format!("nq{suffix}")
                } else if port == "VPWR" || port == "VPB" {
                    format!("vdd{suffix}")
                } else {
                    "0".to_string()
                }
            })
            .collect();
        format!("x{inst} {} {}", nodes.join(" "), self.sub.name)
    }

    /// The file name under which a run folder holds the netlist.
    pub(crate) fn netlist_file(&self) -> String {
        format!("dut_{}.spice", self.name)
    }
}

fn f(x: f64) -> String {
    format!("{x:.9e}")
}

/// A piecewise-linear wave from level `start` (true = the supply) through linear edges, each
/// (50 % time, full-swing ramp, new level), s; the points of a PWL source. Edges that overlap or
/// do not change the level are an error.
pub fn pwl(v: f64, start: bool, edges: &[(f64, f64, bool)]) -> Result<Vec<(f64, f64)>> {
    let lv = |b: bool| if b { v } else { 0.0 };
    let mut pts = vec![(0.0, lv(start))];
    let mut cur = start;
    for &(t50, r, to) in edges {
        if to == cur {
            bail!("an edge at {t50} s does not change the level");
        }
        let (a, b) = (t50 - r / 2.0, t50 + r / 2.0);
        if !(a > pts.last().unwrap().0 && r > 0.0) {
            bail!("an edge at {t50} s ({r} s ramp) starts before the wave's previous point");
        }
        pts.push((a, lv(cur)));
        pts.push((b, lv(to)));
        cur = to;
    }
    Ok(pts)
}

/// One run's stimulus: each input's wave, the load on Q (pF) and the run's end (s).
#[derive(Clone, Debug)]
pub struct Stim {
    pub d: Vec<(f64, f64)>,
    pub g: Vec<(f64, f64)>,
    pub r: Option<Vec<(f64, f64)>>,
    pub load_pf: f64,
    pub tstop: f64,
}

/// The pipe-mode circuit of one latch at one corner: the kit's models, the netlist, one
/// instance with a PWL source on each input (set by `alter` before each run) and a load on Q.
pub fn circuit_deck(dut: &LatchDut, corner: &Corner, crit: &LatchSearch) -> Result<String> {
    let lib = crate::models::combined_lib()?;
    let v = corner.supply;
    let mut d = String::new();
    writeln!(d, "* lucil latch bench: {} at {} (process {}, {} C, {} V)", dut.name, corner.name, corner.process, corner.temperature, v)?;
    writeln!(d, ".lib \"{}\" {}", lib.display(), corner.process)?;
    writeln!(d, ".include \"{}\"", dut.netlist_file())?;
    writeln!(d, ".temp {}", corner.temperature)?;
    // noinit: no initial transient solution printed a run
    // KLU: the sparse solver that takes an RC extraction's hundred-odd nodes fastest (a run of
    // dlat_p's extraction at tt: 21 ms with KLU, 24 ms with ngspice's default, the same Q)
    writeln!(d, ".option gmin=1e-15 reltol={} noinit klu", crit.reltol)?;
    writeln!(d, "vdd vdd 0 {v}")?;
    writeln!(d, "vd nd 0 pwl(0 0 1e-9 0)")?;
    writeln!(d, "vg ng 0 pwl(0 0 1e-9 0)")?;
    if dut.pins.reset.is_some() {
        writeln!(d, "vr nr 0 pwl(0 0 1e-9 0)")?;
    }
    writeln!(d, "{}", dut.instance("dut", ""))?;
    writeln!(d, "cl nq 0 1e-15")?;
    writeln!(d, ".end")?;
    Ok(d)
}

/// One ngspice process holding one latch at one corner.
pub struct Session<'a> {
    pub pipe: Pipe,
    pub dut: &'a LatchDut,
    pub corner: &'a Corner,
    pub crit: LatchSearch,
    pub levels: crate::spec::Levels,
    k: u64,
    /// What each check run showed, by its stimulus (the pin checked, its edge, the two
    /// transitions and delta, as bits): a setup search's bracket ends are the same two runs as
    /// the hold search's of the same edge and transitions (the edge long before the closing
    /// edge, and long after it), and recovery's as removal's; each is run once a process.
    seen: std::collections::HashMap<(bool, bool, u64, u64, u64), Observed>,
    /// How many check runs the cache answered.
    pub reused: u64,
}

impl<'a> Session<'a> {
    /// Start ngspice in `dir` (made empty) with `dut` at `corner`.
    pub fn start(dir: &Path, dut: &'a LatchDut, corner: &'a Corner, spec: &Spec, crit: LatchSearch) -> Result<Session<'a>> {
        if dir.exists() {
            std::fs::remove_dir_all(dir)?;
        }
        std::fs::create_dir_all(dir)?;
        std::fs::copy(&dut.netlist, dir.join(dut.netlist_file())).with_context(|| format!("copying {}", dut.netlist.display()))?;
        std::fs::write(dir.join("circuit.sp"), circuit_deck(dut, corner, &crit)?)?;
        let pipe = Pipe::start(dir, "circuit.sp")?;
        Ok(Session { pipe, dut, corner, crit, levels: spec.levels, k: 0, seen: Default::default(), reused: 0 })
    }

    pub fn supply(&self) -> f64 {
        self.corner.supply
    }

    /// One transient with `stim`, then each measurement (`name`, `meas tran` body after the
    /// name); the answer holds each by name, and `qend`, Q at the run's end (required).
    pub fn run(&mut self, stim: &Stim, meas: &[(&str, String)]) -> Result<Answer> {
        self.k += 1;
        let k = self.k;
        let vec = |p: &[(f64, f64)]| p.iter().map(|(t, v)| format!("{} {}", f(*t), f(*v))).collect::<Vec<_>>().join(" ");
        let mut c = String::new();
        writeln!(c, "alter @vd[pwl] = [ {} ]", vec(&stim.d))?;
        writeln!(c, "alter @vg[pwl] = [ {} ]", vec(&stim.g))?;
        match (&stim.r, self.dut.pins.reset.is_some()) {
            (Some(r), true) => writeln!(c, "alter @vr[pwl] = [ {} ]", vec(r))?,
            (None, false) => {}
            _ => bail!("a stimulus's reset wave does not match the cell ({})", self.dut.name),
        }
        writeln!(c, "alter cl = {}", f(stim.load_pf * 1e-12))?;
        writeln!(c, "tran {} {} 0 {}", f(self.crit.tstep_ps * 1e-12), f(stim.tstop), f(self.crit.tmax_ps * 1e-12))?;
        let mut all: Vec<(&str, String)> = meas.to_vec();
        // Q at the end: one print step before it (the last point may fall a rounding short)
        all.push(("qend", format!("find v(nq) at={}", f(stim.tstop - self.crit.tstep_ps * 1e-12))));
        for (name, body) in &all {
            writeln!(c, "meas tran m{k}_{name} {body}")?;
            writeln!(c, "echo \"LUCIL {name} $&m{k}_{name}\"")?;
        }
        writeln!(c, "destroy all")?;
        let a = self.pipe.ask(&c)?;
        if let Some(e) = a.errors.iter().find(|e| e.contains("Timestep too small") || e.contains("aborted") || e.contains("doAnalyses") || e.contains("alter")) {
            bail!("ngspice run {k} of {} at {}: {e} (see {}/ngspice.log)", self.dut.name, self.corner.name, self.pipe.dir.display());
        }
        a.get("qend").with_context(|| format!("run {k} of {} at {} (see {}/ngspice.log)", self.dut.name, self.corner.name, self.pipe.dir.display()))?;
        Ok(a)
    }

    /// The level of a logic value as the [levels] fractions read it: Some(true) at or above
    /// high_min_fraction of the supply, Some(false) at or below low_max_fraction, None between.
    pub fn read_level(&self, v: f64) -> Option<bool> {
        read_level(&self.levels, self.supply(), v)
    }
}

/// A voltage read as a logic level ([levels] of spec/lucil-project.toml); None between.
pub fn read_level(levels: &crate::spec::Levels, vdd: f64, v: f64) -> Option<bool> {
    if v >= levels.high_min_fraction * vdd {
        Some(true)
    } else if v <= levels.low_max_fraction * vdd {
        Some(false)
    } else {
        None
    }
}

// ---------------------------------------------------------------------------------------------
// The timing checks

/// The kinds of timing check.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum CheckKind {
    Setup,
    Hold,
    Recovery,
    Removal,
}

impl CheckKind {
    pub fn name(self) -> &'static str {
        match self {
            CheckKind::Setup => "setup",
            CheckKind::Hold => "hold",
            CheckKind::Recovery => "recovery",
            CheckKind::Removal => "removal",
        }
    }
    /// Setup and recovery: the early side passes (the new value gets in in time).
    pub fn early_passes(self) -> bool {
        matches!(self, CheckKind::Setup | CheckKind::Recovery)
    }
    /// Recovery and removal check the reset's release; setup and hold check D.
    pub fn on_reset(self) -> bool {
        matches!(self, CheckKind::Recovery | CheckKind::Removal)
    }
}

/// One point of a check's table: the constrained edge's direction (true: it rises) and the
/// two transitions (ns, 20-80 %).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct CheckPoint {
    pub kind: CheckKind,
    pub rising: bool,
    pub slew_c: f64,
    pub slew_g: f64,
}

/// What one run of a check showed.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Observed {
    /// Q at the run's end, V.
    pub q_end: f64,
    /// Constrained edge 50 % to Q's 50 % in the new value's direction, s (None: no crossing).
    pub delay: Option<f64>,
    /// The greatest and least Q over the run, V.
    pub q_max: f64,
    pub q_min: f64,
}

/// The criterion of `[latch_search]` on one run: the values Q holds before the edge (`old`) and
/// would take from it (`new`), the supply, and for setup and recovery the reference delay (the
/// bracket's early end), s. Returns pass or fail, with the reason of a fail.
pub fn judge(kind: CheckKind, o: &Observed, old: bool, new: bool, vdd: f64, reference: Option<f64>, crit: &LatchSearch, levels: &crate::spec::Levels) -> Result<(bool, String)> {
    if old == new {
        bail!("a check needs the edge to change the value Q would take");
    }
    let end = read_level(levels, vdd, o.q_end);
    if kind.early_passes() {
        let r = reference.ok_or_else(|| anyhow!("a {} run needs its reference delay", kind.name()))?;
        if !(r.is_finite() && r > 0.0) {
            bail!("the reference delay {r} s is not a positive figure");
        }
        let limit = r * (1.0 + crit.delay_pushout_pct / 100.0);
        if end != Some(new) {
            return Ok((false, format!("Q ends at {:.4} V, not the new value {}", o.q_end, new as u8)));
        }
        match o.delay {
            None => Ok((false, "Q never crosses 50 % toward the new value".into())),
            Some(d) if d <= limit => Ok((true, format!("delay {:.2} ps <= {:.2} ps", d * 1e12, limit * 1e12))),
            Some(d) => Ok((false, format!("delay {:.2} ps > {:.2} ps", d * 1e12, limit * 1e12))),
        }
    } else {
        let excursion = if old { vdd - o.q_min } else { o.q_max };
        let lim = crit.glitch_fraction * vdd;
        if end != Some(old) {
            return Ok((false, format!("Q ends at {:.4} V, not the held value {}", o.q_end, old as u8)));
        }
        if excursion > lim {
            return Ok((false, format!("Q moved {:.4} V from its held value (limit {:.4} V)", excursion, lim)));
        }
        Ok((true, format!("Q moved {:.4} V at most", excursion)))
    }
}

/// What a bisection found: the passing and failing ends of its last bracket, and its runs.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Found {
    pub pass: f64,
    pub fail: f64,
    pub runs: u32,
}

/// Bisect between a passing end and a failing end: `steps` halvings, each keeping the half
/// whose ends still pass and fail. With `check_pass_end`, the passing end is run first and must
/// pass; the failing end is always run and must fail. A run that errs ends the search with its
/// error; ends that do not pass and fail as they should are an error (an undecided search).
pub fn bisect(pass_end: f64, fail_end: f64, steps: u32, check_pass_end: bool, mut eval: impl FnMut(f64) -> Result<bool>) -> Result<Found> {
    let mut runs = 0;
    if check_pass_end {
        runs += 1;
        if !eval(pass_end)? {
            bail!("the bracket's end {pass_end:e} s that must pass fails: the bracket holds no limit");
        }
    }
    runs += 1;
    if eval(fail_end)? {
        bail!("the bracket's end {fail_end:e} s that must fail passes: the bracket holds no limit");
    }
    let (mut p, mut fl) = (pass_end, fail_end);
    for _ in 0..steps {
        let m = (p + fl) / 2.0;
        runs += 1;
        if eval(m)? {
            p = m;
        } else {
            fl = m;
        }
    }
    Ok(Found { pass: p, fail: fl, runs })
}

/// The geometry of a check point's runs, s: the bracket of delta, the ramps and the count of
/// bisection steps. Each run's own times come from [`Frame::times`].
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Frame {
    pub lo: f64,
    pub hi: f64,
    pub rc: f64,
    pub rg: f64,
    pub settle: f64,
    pub steps: u32,
}

impl Frame {
    /// The run at `delta`: the closing edge's and the constrained edge's 50 % times and the
    /// run's end, s. The earlier of the two edges starts at [`T1`]; the run ends `settle` after
    /// the later one ends (so that a run is as long as its edges need, the same rule for every
    /// run of every search).
    pub fn times(&self, delta: f64) -> (f64, f64, f64) {
        let tg50 = T1 + f64::max(self.rg / 2.0, self.rc / 2.0 - delta);
        let tc50 = tg50 + delta;
        let tstop = f64::max(tg50 + self.rg / 2.0, tc50 + self.rc / 2.0) + self.settle;
        (tg50, tc50, tstop)
    }
}

/// The frame of `p` under `crit` (`spec` for the ramp conversion).
pub fn frame(p: &CheckPoint, spec: &Spec, crit: &LatchSearch) -> Frame {
    let rc = spec.full_ramp(p.slew_c) * 1e-9;
    let rg = spec.full_ramp(p.slew_g) * 1e-9;
    let half = rc / 2.0 + rg / 2.0 + crit.bracket_margin_ns * 1e-9;
    let (lo, hi) = (-half, half);
    Frame { lo, hi, rc, rg, settle: crit.settle_ns * 1e-9, steps: crit.steps((hi - lo) * 1e9) }
}

/// The result of one check point: the figure (ns: setup and recovery are minus the latest
/// passing delta, hold and removal the earliest passing delta), the last bracket (s) and the
/// runs it took.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct CheckResult {
    pub point: CheckPoint,
    pub value_ns: f64,
    pub found: Found,
    pub reference_delay: Option<f64>,
}

/// The stimulus and the values of Q (old, new) of one run of `p` at `delta`.
pub fn check_stim(pins: &LatchPins, p: &CheckPoint, fr: &Frame, delta: f64, vdd: f64, load_pf: f64) -> Result<(Stim, bool, bool)> {
    let (tg50, tc, tstop) = fr.times(delta);
    let g = pwl(vdd, pins.gate_level(true), &[(tg50, fr.rg, pins.gate_level(false))])?;
    if p.kind.on_reset() {
        let rpin_low = pins.reset.as_ref().ok_or_else(|| anyhow!("a {} check needs a reset pin", p.kind.name()))?.1;
        // release: the reset's level goes from acting to not acting
        let (from, to) = (!rpin_low, rpin_low);
        if p.rising != to {
            bail!("the reset's release {} is a {} edge, not the point's", if rpin_low { "(active low)" } else { "(active high)" }, if to { "rising" } else { "falling" });
        }
        let r = pwl(vdd, from, &[(tc, fr.rc, to)])?;
        let d = pwl(vdd, true, &[])?;
        Ok((Stim { d, g, r: Some(r), load_pf, tstop }, false, true))
    } else {
        let d = pwl(vdd, !p.rising, &[(tc, fr.rc, p.rising)])?;
        let r = pins.reset_level(false).map(|l| pwl(vdd, l, &[])).transpose()?;
        Ok((Stim { d, g, r, load_pf, tstop }, !p.rising, p.rising))
    }
}

/// Run one check point's search in `s` (its load: the block SDC's output load, `load_pf`).
pub fn search_point(s: &mut Session, p: &CheckPoint, spec: &Spec, load_pf: f64) -> Result<CheckResult> {
    let crit = s.crit;
    let fr = frame(p, spec, &crit);
    let vdd = s.supply();
    let mid = vdd / 2.0;
    let pins = s.dut.pins.clone();
    let levels = s.levels;
    let observe = |s: &mut Session, delta: f64| -> Result<(Observed, bool, bool)> {
        let (stim, old, new) = check_stim(&pins, p, &fr, delta, vdd, load_pf)?;
        let key = (p.kind.on_reset(), p.rising, p.slew_c.to_bits(), p.slew_g.to_bits(), delta.to_bits());
        if let Some(o) = s.seen.get(&key) {
            s.reused += 1;
            return Ok((*o, old, new));
        }
        let (_, tc50, tstop) = fr.times(delta);
        let dir = if new { "rise" } else { "fall" };
        let meas: Vec<(&str, String)> = vec![
            ("dq", format!("trig at={} targ v(nq) val={mid} {dir}=1", f(tc50))),
            ("qmax", format!("max v(nq) from=0 to={}", f(tstop - crit.tstep_ps * 1e-12))),
            ("qmin", format!("min v(nq) from=0 to={}", f(tstop - crit.tstep_ps * 1e-12))),
        ];
        let a = s.run(&stim, &meas)?;
        let o = Observed { q_end: a.get("qend")?, delay: a.opt("dq"), q_max: a.get("qmax")?, q_min: a.get("qmin")? };
        s.seen.insert(key, o);
        Ok((o, old, new))
    };
    let what = |delta: f64| format!("{} {} {} edge, transitions {} ns (constrained) and {} ns (gate), delta {:.4} ps", s_name(&pins, p), p.kind.name(), if p.rising { "rising" } else { "falling" }, p.slew_c, p.slew_g, delta * 1e12);
    let (found, reference) = if p.kind.early_passes() {
        // the reference: the bracket's early end
        let (o, old, new) = observe(s, fr.lo)?;
        let r = o.delay.ok_or_else(|| anyhow!("{}: Q never crosses 50 % toward the new value at the bracket's early end", what(fr.lo)))?;
        let (ok, why) = judge(p.kind, &o, old, new, vdd, Some(r), &crit, &levels).with_context(|| what(fr.lo))?;
        if !ok {
            bail!("{}: the bracket's early end fails: {why}", what(fr.lo));
        }
        let found = bisect(fr.lo, fr.hi, fr.steps, false, |d| {
            let (o, old, new) = observe(s, d)?;
            Ok(judge(p.kind, &o, old, new, vdd, Some(r), &crit, &levels).with_context(|| what(d))?.0)
        })
        .with_context(|| what(fr.hi))?;
        (Found { runs: found.runs + 1, ..found }, Some(r))
    } else {
        let found = bisect(fr.hi, fr.lo, fr.steps, true, |d| {
            let (o, old, new) = observe(s, d)?;
            Ok(judge(p.kind, &o, old, new, vdd, None, &crit, &levels).with_context(|| what(d))?.0)
        })
        .with_context(|| format!("{} (bracket {:.1} ps to {:.1} ps)", what(fr.lo), fr.lo * 1e12, fr.hi * 1e12))?;
        (found, None)
    };
    let value = if p.kind.early_passes() { -found.pass } else { found.pass };
    Ok(CheckResult { point: *p, value_ns: value * 1e9, found, reference_delay: reference })
}

fn s_name(pins: &LatchPins, p: &CheckPoint) -> String {
    if p.kind.on_reset() {
        pins.reset.as_ref().map(|r| r.0.clone()).unwrap_or_default()
    } else {
        pins.data.clone()
    }
}

/// Every check point of a latch: setup and hold of each D edge, and for a latch with a reset,
/// recovery and removal of its release; each over the grid (constrained transition x gate
/// transition, both the specification's input transitions).
pub fn check_points(pins: &LatchPins, spec: &Spec) -> Vec<CheckPoint> {
    let mut v = Vec::new();
    let grid = &spec.liberty.input_transition;
    // each setup beside the hold of the same edge and transitions (and recovery beside
    // removal), so that one process runs both and their shared bracket ends once
    let mut pairs: Vec<(CheckKind, CheckKind, bool)> = vec![(CheckKind::Setup, CheckKind::Hold, true), (CheckKind::Setup, CheckKind::Hold, false)];
    if let Some(r) = pins.reset_level(false) {
        pairs.push((CheckKind::Recovery, CheckKind::Removal, r));
    }
    for (a, b, rising) in pairs {
        for g in grid {
            for c in grid {
                for kind in [a, b] {
                    v.push(CheckPoint { kind, rising, slew_c: *c, slew_g: *g });
                }
            }
        }
    }
    v
}

// ---------------------------------------------------------------------------------------------
// The delay arcs and input capacitances

/// The figures of one grid point of an arc (ns, pF); a figure the arc does not have is None.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct ArcFigures {
    pub cell_rise: Option<f64>,
    pub cell_fall: Option<f64>,
    pub rise_transition: Option<f64>,
    pub fall_transition: Option<f64>,
    /// The related pin's capacitance over its rising and falling edges in the run, pF.
    pub cap_rise: f64,
    pub cap_fall: f64,
}

/// The arcs of a latch.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum ArcKind {
    /// D to Q with the latch transparent (both edges).
    Data,
    /// The gate's opening edge to Q (Q rises with D high, falls with D low).
    Gate,
    /// The reset acting to Q falling (the latch closed, holding 1).
    Reset,
}

/// The settling window after each ramp of a delay run, s. The slowest edge of the latches' grid
/// (ss_125C_1v60, 1.5 ns input into 40 fF on the labs' schematics, the Liberty of
/// tests/cases/char/latch_schematics): D to Q 0.94 ns after the input's 50 %, 0.66 ns from 20 %
/// to 80 %, so Q is within 1 % of its rail about 1.6 ns after the ramp ends. Each window's end
/// is checked (Q within 1 % of its rail), so a window too short for an extracted cell is an
/// error, never a figure.
pub const SETTLE: f64 = 3e-9;
/// The window after an edge of a delay run that does not move Q (the gate closing, D moving
/// while the latch is closed, the reset's release while closed), s: what that window measures
/// is the input's charge (its capacitance) and Q's level at its end (checked as every window's
/// end is); the input's own ramp is over, and the nodes it drives settle within it.
pub const QUIET: f64 = 1e-9;

/// Run one grid point of an arc: related-pin transition `slew` (ns), load `load_pf` (pF). Each
/// window's end is checked: Q within 1 % of the rail it must hold there.
pub fn arc_point(s: &mut Session, kind: ArcKind, slew: f64, load_pf: f64, spec: &Spec) -> Result<ArcFigures> {
    let pins = s.dut.pins.clone();
    let v = s.supply();
    let l = &spec.liberty;
    let (mid, lo, hi) = (v * l.delay_threshold_pct / 100.0, v * l.slew_lower_pct / 100.0, v * l.slew_upper_pct / 100.0);
    let r = spec.full_ramp(slew) * 1e-9;
    let rq = spec.full_ramp(spec.sdc_input_transition) * 1e-9;
    let open = pins.gate_level(true);
    let closed = pins.gate_level(false);
    let reset_off = pins.reset_level(false);
    // windows: each event starts a window of its ramp and SETTLE
    let mut t = T1;
    // a window after an edge that moves Q is SETTLE long; after one that does not, QUIET
    let mut next_w = |ramp: f64, moves_q: bool| {
        let t50 = t + ramp / 2.0;
        let start = t;
        t += ramp + if moves_q { SETTLE } else { QUIET };
        (t50, start, t)
    };
    let mut meas: Vec<(&str, String)> = Vec::new();
    // (name of the settled check, time, level)
    let mut settled: Vec<(&'static str, f64, bool)> = Vec::new();
    let mut caps: Vec<(&'static str, &'static str, f64, f64, bool)> = Vec::new();
    let stim = match kind {
        ArcKind::Data => {
            let (a50, a0, a1) = next_w(r, true);
            let (b50, b0, b1) = next_w(r, true);
            let d = pwl(v, false, &[(a50, r, true), (b50, r, false)])?;
            let g = pwl(v, open, &[])?;
            settled.push(("y1", a1 - 1e-12, true));
            settled.push(("y2", b1 - 1e-12, false));
            caps.push(("qa", "vd", a0, a1, true));
            caps.push(("qb", "vd", b0, b1, false));
            meas.push(("cr", format!("trig v(nd) val={mid} rise=1 targ v(nq) val={mid} rise=1")));
            meas.push(("cf", format!("trig v(nd) val={mid} fall=1 targ v(nq) val={mid} fall=1")));
            meas.push(("sir", format!("trig v(nd) val={lo} rise=1 targ v(nd) val={hi} rise=1")));
            meas.push(("sif", format!("trig v(nd) val={hi} fall=1 targ v(nd) val={lo} fall=1")));
            let rr = reset_off.map(|x| pwl(v, x, &[])).transpose()?;
            Stim { d, g, r: rr, load_pf, tstop: b1 }
        }
        ArcKind::Gate => {
            let (c1, c1s, c1e) = next_w(r, false); // close
            let (d1, _, d1e) = next_w(rq, false); // D rises
            let (o1, o1s, o1e) = next_w(r, true); // open: Q rises
            let (c2, c2s, c2e) = next_w(r, false); // close
            let (d2, _, d2e) = next_w(rq, false); // D falls
            let (o2, o2s, o2e) = next_w(r, true); // open: Q falls
            let g = pwl(v, open, &[(c1, r, closed), (o1, r, open), (c2, r, closed), (o2, r, open)])?;
            let d = pwl(v, false, &[(d1, rq, true), (d2, rq, false)])?;
            settled.push(("y1", c1e - 1e-12, false));
            settled.push(("y2", d1e - 1e-12, false));
            settled.push(("y3", o1e - 1e-12, true));
            settled.push(("y4", c2e - 1e-12, true));
            settled.push(("y5", d2e - 1e-12, true));
            settled.push(("y6", o2e - 1e-12, false));
            // the gate's edges: opening edges rise for a latch open while high
            caps.push(("qc1", "vg", c1s, c1e, closed));
            caps.push(("qo1", "vg", o1s, o1e, open));
            caps.push(("qc2", "vg", c2s, c2e, closed));
            caps.push(("qo2", "vg", o2s, o2e, open));
            let od = if open { "rise" } else { "fall" };
            meas.push(("cr", format!("trig v(ng) val={mid} {od}=1 targ v(nq) val={mid} rise=1")));
            meas.push(("cf", format!("trig v(ng) val={mid} {od}=2 targ v(nq) val={mid} fall=1")));
            meas.push(("sir", format!("trig v(ng) val={lo} rise=1 targ v(ng) val={hi} rise=1")));
            meas.push(("sif", format!("trig v(ng) val={hi} fall=1 targ v(ng) val={lo} fall=1")));
            let rr = reset_off.map(|x| pwl(v, x, &[])).transpose()?;
            Stim { d, g, r: rr, load_pf, tstop: o2e }
        }
        ArcKind::Reset => {
            let on = pins.reset_level(true).ok_or_else(|| anyhow!("{} has no reset", s.dut.name))?;
            let off = !on;
            let (c1, _, c1e) = next_w(rq, false); // close, holding 1
            let (a50, a0, a1) = next_w(r, true); // reset acts: Q falls
            let (b50, b0, b1) = next_w(r, false); // reset released: Q stays 0
            let g = pwl(v, open, &[(c1, rq, closed)])?;
            let d = pwl(v, true, &[])?;
            let rr = pwl(v, off, &[(a50, r, on), (b50, r, off)])?;
            settled.push(("y1", c1e - 1e-12, true));
            settled.push(("y2", a1 - 1e-12, false));
            settled.push(("y3", b1 - 1e-12, false));
            caps.push(("qa", "vr", a0, a1, on));
            caps.push(("qb", "vr", b0, b1, off));
            let ad = if on { "rise" } else { "fall" };
            meas.push(("cf", format!("trig v(nr) val={mid} {ad}=1 targ v(nq) val={mid} fall=1")));
            meas.push(("sir", format!("trig v(nr) val={lo} rise=1 targ v(nr) val={hi} rise=1")));
            meas.push(("sif", format!("trig v(nr) val={hi} fall=1 targ v(nr) val={lo} fall=1")));
            Stim { d, g, r: Some(rr), load_pf, tstop: b1 }
        }
    };
    if kind != ArcKind::Reset {
        meas.push(("tr", format!("trig v(nq) val={lo} rise=1 targ v(nq) val={hi} rise=1")));
    }
    meas.push(("tf", format!("trig v(nq) val={hi} fall=1 targ v(nq) val={lo} fall=1")));
    for (n, at, _) in &settled {
        meas.push((n, format!("find v(nq) at={}", f(*at))));
    }
    for (n, src, a, b, _) in &caps {
        meas.push((n, format!("integ i({src}) from={} to={}", f(*a), f(*b))));
    }
    let what = format!("{} {:?} arc, transition {slew} ns, load {load_pf} pF, {}", s.dut.name, kind, s.corner.name);
    let a = s.run(&stim, &meas).with_context(|| what.clone())?;
    for n in ["sir", "sif"] {
        let x = a.get(n).with_context(|| what.clone())? * 1e9;
        if ((x - slew) / slew).abs() > 1e-3 {
            bail!("{what}: the input's measured 20-80 transition {x} ns is not the asked {slew} ns");
        }
    }
    for (n, _, level) in &settled {
        let y = a.get(n).with_context(|| what.clone())?;
        let want = if *level { v } else { 0.0 };
        if (y - want).abs() > 0.01 * v {
            bail!("{what}: Q did not settle within 1 % of its rail ({n}: {y} V, want {want} V)");
        }
    }
    let ns = |n: &str| -> Result<f64> { Ok(a.get(n).with_context(|| what.clone())? * 1e9) };
    let mut fig = ArcFigures::default();
    if kind != ArcKind::Reset {
        fig.cell_rise = Some(ns("cr")?);
        fig.rise_transition = Some(ns("tr")?);
    }
    fig.cell_fall = Some(ns("cf")?);
    fig.fall_transition = Some(ns("tf")?);
    let lead = r * l.delay_threshold_pct / 100.0 * 1e9;
    for (n, x) in [("cell_rise", fig.cell_rise), ("cell_fall", fig.cell_fall)] {
        if let Some(x) = x {
            if !(x > -lead) {
                bail!("{what}: {n} = {x} ns is not greater than -{lead} ns (the input's ramp from its start to the delay threshold)");
            }
        }
    }
    for (n, x) in [("rise_transition", fig.rise_transition), ("fall_transition", fig.fall_transition)] {
        if let Some(x) = x {
            if !(x > 0.0) {
                bail!("{what}: {n} = {x} ns is not positive");
            }
        }
    }
    // the related pin's capacitance: the charge through its source over each edge's window
    let mut rise = Vec::new();
    let mut fall = Vec::new();
    for (n, _, _, _, up) in &caps {
        let q = a.get(n).with_context(|| what.clone())?;
        let c = if *up { -q / v } else { q / v } * 1e12;
        if !(c > 0.0) {
            bail!("{what}: the input's charge over {n} has the wrong sign ({c} pF)");
        }
        if *up {
            rise.push(c)
        } else {
            fall.push(c)
        }
    }
    fig.cap_rise = greatest(&rise)?;
    fig.cap_fall = greatest(&fall)?;
    Ok(fig)
}

/// The arcs a latch has: D and the gate, and the reset when it has one.
pub fn arcs_of(pins: &LatchPins) -> Vec<ArcKind> {
    let mut v = vec![ArcKind::Data, ArcKind::Gate];
    if pins.reset.is_some() {
        v.push(ArcKind::Reset);
    }
    v
}

// ---------------------------------------------------------------------------------------------
// Leakage states

/// A leakage state: each input's level (registry input order) and Q's.
#[derive(Clone, Debug, PartialEq)]
pub struct LeakState {
    pub inputs: Vec<(String, bool)>,
    pub q: bool,
}

impl LeakState {
    /// The Liberty `when` of the state, as the kit writes its latches' states: each input and Q,
    /// `!` for a low one, joined by `&`.
    pub fn when(&self, output: &str) -> String {
        let mut v: Vec<String> = self.inputs.iter().map(|(n, l)| if *l { n.clone() } else { format!("!{n}") }).collect();
        v.push(if self.q { output.to_string() } else { format!("!{output}") });
        v.join("&")
    }
}

/// Every state of a latch: each input vector; where the latch holds (closed, reset not acting),
/// each of Q's two values; elsewhere Q's one value.
pub fn leak_states(def: &CellDef, pins: &LatchPins) -> Vec<LeakState> {
    let n = def.inputs.len();
    let mut v = Vec::new();
    for code in 0..(1u32 << n) {
        let ins: Vec<(String, bool)> = def.inputs.iter().enumerate().map(|(i, p)| (p.clone(), code >> (n - 1 - i) & 1 == 1)).collect();
        let lvl = |p: &str| ins.iter().find(|(n, _)| n == p).map(|x| x.1).unwrap_or(false);
        let reset_acts = pins.reset.as_ref().map(|(r, low)| lvl(r) != *low).unwrap_or(false);
        let open = lvl(&pins.gate) == pins.open_high;
        if reset_acts {
            v.push(LeakState { inputs: ins, q: false });
        } else if open {
            let q = lvl(&pins.data);
            v.push(LeakState { inputs: ins, q });
        } else {
            for q in [true, false] {
                v.push(LeakState { inputs: ins.clone(), q });
            }
        }
    }
    v
}

/// The leakage deck of one corner: one instance a state of each latch, each on its own supply,
/// its inputs driven by B sources that follow one swept source `vsw` from 0 to 3 V: from 0 to 1
/// the latch is open with D at the state's Q (reset not acting), from 1 to 2 the gate closes,
/// from 2 to 3 the inputs move to the state's own levels; a `dc` sweep follows the latch's
/// stored value through the steps (each point starts from the last), and the state's supply
/// power is read at the last point (the operating point of the state, as `op` would give it
/// were the latch not bistable there). The states where Q follows the inputs take their levels
/// from the start.
pub fn leak_deck(duts: &[&LatchDut], corner: &Corner) -> Result<String> {
    let lib = crate::models::combined_lib()?;
    let v = corner.supply;
    let mut d = String::new();
    writeln!(d, "* lucil latch leakage states: {} at {}", duts.iter().map(|x| x.name.as_str()).collect::<Vec<_>>().join(" "), corner.name)?;
    writeln!(d, ".lib \"{}\" {}", lib.display(), corner.process)?;
    for dut in duts {
        writeln!(d, ".include \"{}\"", dut.netlist_file())?;
    }
    writeln!(d, ".temp {}", corner.temperature)?;
    writeln!(d, ".option gmin=1e-15")?;
    writeln!(d, "vsw sw 0 0")?;
    let lv = |b: bool| if b { v } else { 0.0 };
    for (k, dut) in duts.iter().enumerate() {
        let p = &dut.pins;
        for (j, st) in leak_states(&dut.def, p).iter().enumerate() {
            let sfx = format!("_{k}_{j}");
            let lvl = |n: &str| st.inputs.iter().find(|(x, _)| x == n).map(|x| x.1).unwrap_or(false);
            let holds = p.reset.as_ref().map(|(r, low)| lvl(r) == *low).unwrap_or(true) && lvl(&p.gate) != p.open_high;
            // (level at 0..1, level at 2..3) of each input, the gate closing from 1 to 2
            let wave = |from: f64, to: f64, step: usize| -> String {
                // step 1: changes between 1 and 2; step 2: between 2 and 3
                if step == 1 {
                    format!("pwl(v(sw), 0, {from}, 1, {from}, 2, {to}, 3, {to})")
                } else {
                    format!("pwl(v(sw), 0, {from}, 2, {from}, 3, {to})")
                }
            };
            writeln!(d, "* {} state {j}: {}", dut.name, st.when(&p.output))?;
            writeln!(d, "vdd{sfx} vdd{sfx} 0 {v}")?;
            if holds {
                writeln!(d, "bd{sfx} nd{sfx} 0 v = {}", wave(lv(st.q), lv(lvl(&p.data)), 2))?;
                writeln!(d, "bg{sfx} ng{sfx} 0 v = {}", wave(lv(p.open_high), lv(lvl(&p.gate)), 1))?;
                if let Some((r, _)) = &p.reset {
                    writeln!(d, "br{sfx} nr{sfx} 0 v = {}", wave(lv(lvl(r)), lv(lvl(r)), 1))?;
                }
            } else {
                writeln!(d, "bd{sfx} nd{sfx} 0 v = {}", wave(lv(lvl(&p.data)), lv(lvl(&p.data)), 1))?;
                writeln!(d, "bg{sfx} ng{sfx} 0 v = {}", wave(lv(lvl(&p.gate)), lv(lvl(&p.gate)), 1))?;
                if let Some((r, _)) = &p.reset {
                    writeln!(d, "br{sfx} nr{sfx} 0 v = {}", wave(lv(lvl(r)), lv(lvl(r)), 1))?;
                }
            }
            writeln!(d, "{}", dut.instance(&format!("l{sfx}"), &sfx))?;
        }
    }
    writeln!(d, ".control")?;
    d.push_str(crate::ngspice::control_head());
    writeln!(d, "dc vsw 0 3 0.05")?;
    writeln!(d, "let nlast = length(v(sw)) - 1")?;
    for (k, dut) in duts.iter().enumerate() {
        for (j, _) in leak_states(&dut.def, &dut.pins).iter().enumerate() {
            let sfx = format!("_{k}_{j}");
            writeln!(d, "let lk{sfx} = -i(vdd{sfx})[nlast]*{v}")?;
            writeln!(d, "echo \"LUCIL lk{sfx} $&lk{sfx}\"")?;
            writeln!(d, "let lq{sfx} = v(nq{sfx})[nlast]")?;
            writeln!(d, "echo \"LUCIL lq{sfx} $&lq{sfx}\"")?;
            writeln!(d, "let ls{sfx} = v(sw)[nlast]")?;
            writeln!(d, "echo \"LUCIL ls{sfx} $&ls{sfx}\"")?;
        }
    }
    d.push_str(crate::ngspice::deck_end());
    Ok(d)
}

/// Each state's supply power (nW, as measured) and Q's level, for each latch of a leakage run.
pub fn leak_figures(duts: &[&LatchDut], corner: &Corner, levels: &crate::spec::Levels, out: &crate::ngspice::RunOut) -> Result<Vec<Vec<(LeakState, f64)>>> {
    let mut res = Vec::new();
    for (k, dut) in duts.iter().enumerate() {
        let mut v = Vec::new();
        for (j, st) in leak_states(&dut.def, &dut.pins).into_iter().enumerate() {
            let sfx = format!("_{k}_{j}");
            let sw = out.get(&format!("ls{sfx}"))?;
            if (sw - 3.0).abs() > 1e-6 {
                bail!("{} state {}: the sweep ended at {sw} V, not 3 V", dut.name, st.when(&dut.pins.output));
            }
            let q = out.get(&format!("lq{sfx}"))?;
            if read_level(levels, corner.supply, q) != Some(st.q) {
                bail!("{} at {}: state {} ends with Q at {q} V, not at its level", dut.name, corner.name, st.when(&dut.pins.output));
            }
            v.push((st, out.get(&format!("lk{sfx}"))? * 1e9));
        }
        res.push(v);
    }
    Ok(res)
}

// ---------------------------------------------------------------------------------------------
// The work: every latch at every corner

/// A unit of work: one latch at one corner, one part of its points (arcs first, then checks).
#[derive(Clone, Debug)]
pub enum Task {
    Arc { kind: ArcKind, slew: f64, load: f64 },
    Check(CheckPoint),
}

/// The outcome of a task.
#[derive(Clone, Debug)]
pub enum Outcome {
    Arc(ArcFigures),
    Check(CheckResult),
}

/// Every task of one latch: each arc over the grid (transition x load), each check point.
pub fn tasks_of(pins: &LatchPins, spec: &Spec) -> Vec<Task> {
    let mut v = Vec::new();
    for kind in arcs_of(pins) {
        for s in &spec.liberty.input_transition {
            for l in &spec.liberty.output_load {
                v.push(Task::Arc { kind, slew: *s, load: *l });
            }
        }
    }
    v.extend(check_points(pins, spec).into_iter().map(Task::Check));
    v
}

/// What the runs of the latches took: runs, ngspice processes, workers, seconds.
#[derive(Clone, Debug, Default)]
pub struct Cost {
    pub runs: u64,
    pub processes: usize,
    pub workers: usize,
    pub seconds: f64,
}

/// Run `tasks` of each (latch, corner) in pipe-mode ngspice processes: each (latch, corner) split
/// into `parts` jobs of consecutive tasks, each job one process in its own folder under `base`,
/// `workers` jobs at once. Returns each (latch, corner)'s outcomes in task order.
pub fn run_jobs(duts: &[LatchDut], corners: &[&Corner], spec: &Spec, crit: LatchSearch, base: &Path, workers: usize) -> Result<(Vec<Vec<Vec<Outcome>>>, Cost)> {
    let t0 = std::time::Instant::now();
    let load_pf = spec.sdc_output_load;
    let tasks: Vec<Vec<Task>> = duts.iter().map(|d| tasks_of(&d.pins, spec)).collect();
    let pairs = duts.len() * corners.len();
    let workers = workers.max(1);
    // enough jobs that every worker has two, so that no worker idles long at the end; a job is
    // a run of consecutive tasks of about equal weight (a search weighs its runs, 15, an arc
    // point one run)
    let parts = if pairs == 0 { 1 } else { (2 * workers).div_ceil(pairs).max(1) };
    let weight = |t: &Task| match t {
        Task::Arc { .. } => 1usize,
        Task::Check(_) => 15,
    };
    struct Job {
        dut: usize,
        corner: usize,
        from: usize,
        to: usize,
        weight: usize,
    }
    let mut jobs = Vec::new();
    for c in 0..corners.len() {
        for (d, t) in tasks.iter().enumerate() {
            let total: usize = t.iter().map(weight).sum();
            let per = total.div_ceil(parts);
            let (mut from, mut w) = (0, 0);
            for (i, x) in t.iter().enumerate() {
                w += weight(x);
                if w >= per || i + 1 == t.len() {
                    jobs.push(Job { dut: d, corner: c, from, to: i + 1, weight: w });
                    from = i + 1;
                    w = 0;
                }
            }
        }
    }
    // the largest jobs first
    jobs.sort_by_key(|j| std::cmp::Reverse(j.weight));
    let next = Mutex::new(0usize);
    let results: Mutex<BTreeMap<(usize, usize, usize), Result<(Outcome, u64)>>> = Mutex::new(BTreeMap::new());
    let runs = Mutex::new(0u64);
    std::thread::scope(|sc| {
        for w in 0..workers.min(jobs.len()) {
            let (jobs, next, results, tasks, runs) = (&jobs, &next, &results, &tasks, &runs);
            sc.spawn(move || loop {
                let ji = {
                    let mut n = next.lock().unwrap();
                    let i = *n;
                    *n += 1;
                    i
                };
                let Some(j) = jobs.get(ji) else { break };
                let dut = &duts[j.dut];
                let corner = corners[j.corner];
                let dir = base.join(format!("{}-{}-{}", dut.name, corner.name, j.from));
                let _ = w;
                let mut session = match Session::start(&dir, dut, corner, spec, crit) {
                    Ok(s) => s,
                    Err(e) => {
                        let msg = format!("{e:#}");
                        let mut r = results.lock().unwrap();
                        for t in j.from..j.to {
                            r.insert((j.dut, j.corner, t), Err(anyhow!("{msg}")));
                        }
                        continue;
                    }
                };
                let mut failed: Option<String> = None;
                for t in j.from..j.to {
                    let out = match &failed {
                        Some(m) => Err(anyhow!("not run: an earlier task of the same process failed ({m})")),
                        None => {
                            let before = session.pipe.runs;
                            let o = match &tasks[j.dut][t] {
                                Task::Arc { kind, slew, load } => arc_point(&mut session, *kind, *slew, *load, spec).map(Outcome::Arc),
                                Task::Check(p) => search_point(&mut session, p, spec, load_pf).map(Outcome::Check),
                            };
                            let n = session.pipe.runs - before;
                            if let Err(e) = &o {
                                if format!("{e:#}").contains("ngspice in") {
                                    failed = Some(format!("{e:#}"));
                                }
                            }
                            o.map(|x| (x, n))
                        }
                    };
                    results.lock().unwrap().insert((j.dut, j.corner, t), out);
                }
                *runs.lock().unwrap() += session.pipe.runs;
                let _ = session.pipe.quit();
            });
        }
    });
    let mut results = results.into_inner().unwrap();
    let mut all = Vec::new();
    for d in 0..duts.len() {
        let mut per_corner = Vec::new();
        for c in 0..corners.len() {
            let mut v = Vec::new();
            for t in 0..tasks[d].len() {
                let r = results.remove(&(d, c, t)).ok_or_else(|| anyhow!("{} at {}: task {t} was not run", duts[d].name, corners[c].name))?;
                v.push(r.map(|x| x.0).with_context(|| format!("{} at {}", duts[d].name, corners[c].name))?);
            }
            per_corner.push(v);
        }
        all.push(per_corner);
    }
    let cost = Cost { runs: runs.into_inner().unwrap(), processes: jobs.len(), workers: workers.min(jobs.len()), seconds: t0.elapsed().as_secs_f64() };
    Ok((all, cost))
}

/// A table over the grid from a function of (row index value, column index value).
fn grid_table(rows: &[f64], cols: &[f64], mut at: impl FnMut(usize, usize) -> Result<f64>) -> Result<Table> {
    let mut values = Vec::new();
    for i in 0..rows.len() {
        let mut r = Vec::new();
        for j in 0..cols.len() {
            r.push(at(i, j)?);
        }
        values.push(r);
    }
    Ok(Table { index_1: rows.to_vec(), index_2: cols.to_vec(), values })
}

/// Build one latch's Liberty entry at one corner from its task outcomes (in `tasks_of` order)
/// and its leakage states (nW, already resolved).
pub fn latch_cell(spec: &Spec, dut: &LatchDut, area: f64, outcomes: &[Outcome], leakage: &[(LeakState, f64)]) -> Result<LatchCell> {
    let pins = &dut.pins;
    let tasks = tasks_of(pins, spec);
    if tasks.len() != outcomes.len() {
        bail!("{}: {} outcomes for {} tasks", dut.name, outcomes.len(), tasks.len());
    }
    let trans = &spec.liberty.input_transition;
    let loads = &spec.liberty.output_load;
    let arc = |kind: ArcKind| -> Vec<(f64, f64, ArcFigures)> {
        tasks
            .iter()
            .zip(outcomes)
            .filter_map(|(t, o)| match (t, o) {
                (Task::Arc { kind: k, slew, load }, Outcome::Arc(f)) if *k == kind => Some((*slew, *load, *f)),
                _ => None,
            })
            .collect()
    };
    let arc_table = |kind: ArcKind, pick: &dyn Fn(&ArcFigures) -> Option<f64>| -> Result<Table> {
        let figs = arc(kind);
        grid_table(trans, loads, |i, j| {
            let x = figs.iter().find(|(s, l, _)| *s == trans[i] && *l == loads[j]).ok_or_else(|| anyhow!("{}: no {:?} point at {} ns, {} pF", dut.name, kind, trans[i], loads[j]))?;
            pick(&x.2).ok_or_else(|| anyhow!("{}: the {:?} arc has no such figure", dut.name, kind))
        })
    };
    let cap_of = |kind: ArcKind| -> Result<(f64, f64)> {
        let figs = arc(kind);
        Ok((greatest(&figs.iter().map(|x| x.2.cap_rise).collect::<Vec<_>>())?, greatest(&figs.iter().map(|x| x.2.cap_fall).collect::<Vec<_>>())?))
    };
    let check = |kind: CheckKind, rising: bool| -> Result<Option<Table>> {
        let pts: Vec<&CheckResult> = outcomes
            .iter()
            .filter_map(|o| match o {
                Outcome::Check(c) if c.point.kind == kind && c.point.rising == rising => Some(c),
                _ => None,
            })
            .collect();
        if pts.is_empty() {
            return Ok(None);
        }
        // rows: the related pin's (gate's) transition; columns: the constrained pin's
        grid_table(trans, trans, |i, j| {
            pts.iter()
                .find(|c| c.point.slew_g == trans[i] && c.point.slew_c == trans[j])
                .map(|c| c.value_ns)
                .ok_or_else(|| anyhow!("{}: no {} point at gate {} ns, constrained {} ns", dut.name, kind.name(), trans[i], trans[j]))
        })
        .map(Some)
    };
    let mut arcs = Vec::new();
    for kind in arcs_of(pins) {
        let (related, ty, sense) = match kind {
            ArcKind::Data => (pins.data.clone(), "combinational".to_string(), "positive_unate"),
            ArcKind::Gate => (pins.gate.clone(), pins.gate_arc_type().to_string(), "non_unate"),
            ArcKind::Reset => (pins.reset.as_ref().unwrap().0.clone(), "clear".to_string(), "positive_unate"),
        };
        let mut tables = vec![("cell_fall".to_string(), arc_table(kind, &|x| x.cell_fall)?)];
        if kind != ArcKind::Reset {
            tables.push(("cell_rise".to_string(), arc_table(kind, &|x| x.cell_rise)?));
        }
        tables.push(("fall_transition".to_string(), arc_table(kind, &|x| x.fall_transition)?));
        if kind != ArcKind::Reset {
            tables.push(("rise_transition".to_string(), arc_table(kind, &|x| x.rise_transition)?));
        }
        arcs.push(LatchArc { related, timing_type: ty, timing_sense: sense.to_string(), tables });
    }
    let max_transition = crate::characterise::max_transition(spec.max_transition, trans)?;
    let mut inputs = Vec::new();
    for name in &dut.def.inputs {
        let (kind, checks) = if *name == pins.data {
            let setup = LatchCheck { related: pins.gate.clone(), timing_type: pins.check_type(CheckKind::Setup), rise: check(CheckKind::Setup, true)?, fall: check(CheckKind::Setup, false)? };
            let hold = LatchCheck { related: pins.gate.clone(), timing_type: pins.check_type(CheckKind::Hold), rise: check(CheckKind::Hold, true)?, fall: check(CheckKind::Hold, false)? };
            (ArcKind::Data, vec![setup, hold])
        } else if *name == pins.gate {
            (ArcKind::Gate, vec![])
        } else {
            let rec = LatchCheck { related: pins.gate.clone(), timing_type: pins.check_type(CheckKind::Recovery), rise: check(CheckKind::Recovery, true)?, fall: check(CheckKind::Recovery, false)? };
            let rem = LatchCheck { related: pins.gate.clone(), timing_type: pins.check_type(CheckKind::Removal), rise: check(CheckKind::Removal, true)?, fall: check(CheckKind::Removal, false)? };
            (ArcKind::Reset, vec![rec, rem])
        };
        for c in &checks {
            if c.rise.is_none() && c.fall.is_none() {
                bail!("{}: the {} check of {name} has no table", dut.name, c.timing_type);
            }
        }
        let (r, f) = cap_of(kind)?;
        inputs.push(LatchInput { cap: PinCap { name: name.clone(), cap_rise: r, cap_fall: f }, clock: *name == pins.gate, max_transition, checks });
    }
    let data_in = pins.data.clone();
    Ok(LatchCell {
        name: dut.name.clone(),
        footprint: dut.def.footprint.clone(),
        area,
        enable: pins.enable.clone(),
        data_in,
        clear: if pins.clear.is_empty() { None } else { Some(pins.clear.clone()) },
        inputs,
        output: pins.output.clone(),
        function: dut.def.function.clone(),
        max_capacitance: greatest(loads)?,
        arcs,
        leakage: leakage.iter().map(|(s, v)| (s.when(&pins.output), *v)).collect(),
    })
}

/// Characterise latches at the corners: leakage decks (one a corner, run by
/// [`crate::ngspice::run_all`]) and the pipe-mode jobs; returns each corner's cells, in the order
/// of `duts`, and what the runs took. `area` gives a cell's area (um^2).
pub fn characterise(spec: &Spec, corners: &[&Corner], duts: &[LatchDut], base: &Path, area: &dyn Fn(&str) -> Result<f64>) -> Result<(Vec<Vec<LatchCell>>, Cost)> {
    let crit = lucil_geom::spec::Project::builtin().latch_search;
    if duts.is_empty() {
        return Ok((corners.iter().map(|_| Vec::new()).collect(), Cost::default()));
    }
    let t0 = std::time::Instant::now();
    let refs: Vec<&LatchDut> = duts.iter().collect();
    let mut jobs = Vec::new();
    for c in corners {
        let dir = crate::ngspice::fresh_dir(base, &format!("leak-{}", c.name))?;
        for d in duts {
            std::fs::copy(&d.netlist, dir.join(d.netlist_file()))?;
        }
        jobs.push(crate::ngspice::Job { dir, file: format!("leak_{}.sp", c.name), deck: leak_deck(&refs, c)? });
    }
    let outs = crate::ngspice::run_all(&jobs);
    let mut leaks = Vec::new();
    for (c, o) in corners.iter().zip(outs) {
        let o = o.with_context(|| format!("the latches' leakage states at {}", c.name))?;
        let figs = leak_figures(&refs, c, &spec.levels, &o)?;
        let resolved = figs
            .into_iter()
            .map(|v| v.into_iter().map(|(s, nw)| Ok((s, spec.leakage.resolved_nw(nw, c.supply).with_context(|| format!("at {}", c.name))?.0))).collect::<Result<Vec<_>>>())
            .collect::<Result<Vec<_>>>()?;
        leaks.push(resolved);
    }
    let (outcomes, mut cost) = run_jobs(duts, corners, spec, crit, base, crate::ngspice::max_parallel())?;
    let mut libs = Vec::new();
    for (ci, _) in corners.iter().enumerate() {
        let mut cells = Vec::new();
        for (di, d) in duts.iter().enumerate() {
            cells.push(latch_cell(spec, d, area(&d.name)?, &outcomes[di][ci], &leaks[ci][di]).with_context(|| format!("{} at {}", d.name, corners[ci].name))?);
        }
        libs.push(cells);
    }
    cost.seconds = t0.elapsed().as_secs_f64();
    cost.processes += corners.len();
    Ok((libs, cost))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn crit() -> LatchSearch {
        lucil_geom::spec::Project::builtin().latch_search
    }

    #[test]
    fn bisection_finds_a_step_to_the_resolution_in_a_fixed_count() {
        // setup-like: passes at or before -37.3 ps
        let edge = -37.3e-12;
        let mut n = 0;
        let r = bisect(-1e-9, 1e-9, crit().steps(2.0), false, |d| {
            n += 1;
            Ok(d <= edge)
        })
        .unwrap();
        assert_eq!(crit().steps(2.0), 12);
        assert_eq!(r.runs, 13);
        assert_eq!(n, 13);
        assert!(r.pass <= edge && edge < r.fail && r.fail - r.pass <= 0.5e-12 * (1.0 + 1e-9), "{r:?}");
        // hold-like: passes at or after 12.1 ps, bracket given pass end first
        let edge = 12.1e-12;
        let r = bisect(1e-9, -1e-9, crit().steps(2.0), true, |d| Ok(d >= edge)).unwrap();
        assert_eq!(r.runs, 14);
        assert!(r.pass >= edge && edge > r.fail && r.pass - r.fail <= 0.5e-12 * (1.0 + 1e-9), "{r:?}");
    }

    #[test]
    fn a_bracket_that_holds_no_limit_or_a_run_that_errs_fails_the_search() {
        assert!(bisect(-1e-9, 1e-9, 4, false, |_| Ok(true)).is_err(), "the failing end passes");
        assert!(bisect(1e-9, -1e-9, 4, true, |_| Ok(false)).is_err(), "the passing end fails");
        let mut k = 0;
        assert!(bisect(-1e-9, 1e-9, 4, false, |d| {
            k += 1;
            if k == 3 {
                bail!("ngspice failed")
            }
            Ok(d < 0.0)
        })
        .is_err());
    }

    #[test]
    fn steps_reach_the_resolution_and_no_further() {
        let c = crit();
        // 0.5 ps: a 1 ps bracket needs 1 halving, just over 1 ps needs 2
        assert_eq!(c.steps(0.001), 1);
        assert_eq!(c.steps(0.001001), 2);
        assert_eq!(c.steps(0.0005), 0);
    }

    fn levels() -> crate::spec::Levels {
        lucil_geom::spec::Project::builtin().levels
    }

    #[test]
    fn setup_judge_just_past_the_pushout_and_the_level() {
        let c = crit();
        let r = 100e-12;
        let o = |d: Option<f64>, q: f64| Observed { q_end: q, delay: d, q_max: 1.8, q_min: 0.0 };
        let j = |o: Observed| judge(CheckKind::Setup, &o, false, true, 1.8, Some(r), &c, &levels()).unwrap().0;
        assert!(j(o(Some(109.99e-12), 1.8)));
        assert!(!j(o(Some(110.01e-12), 1.8)));
        assert!(!j(o(None, 1.8)));
        assert!(j(o(Some(100e-12), 1.62)));
        assert!(!j(o(Some(100e-12), 1.619)));
        // falling new value: Q must end low
        let jf = |q: f64| judge(CheckKind::Setup, &o(Some(100e-12), q), true, false, 1.8, Some(r), &c, &levels()).unwrap().0;
        assert!(jf(0.18));
        assert!(!jf(0.181));
        // a reference that is no positive figure is an error
        assert!(judge(CheckKind::Setup, &o(Some(1e-12), 1.8), false, true, 1.8, Some(-1e-12), &c, &levels()).is_err());
        assert!(judge(CheckKind::Setup, &o(Some(1e-12), 1.8), false, true, 1.8, None, &c, &levels()).is_err());
    }

    #[test]
    fn hold_judge_just_past_the_glitch_limit_on_each_side() {
        let c = crit();
        let j = |old: bool, qmax: f64, qmin: f64, qend: f64| {
            judge(CheckKind::Hold, &Observed { q_end: qend, delay: None, q_max: qmax, q_min: qmin }, old, !old, 1.8, None, &c, &levels()).unwrap().0
        };
        // holding 0: Q may rise to 0.18 V
        assert!(j(false, 0.1799, 0.0, 0.0));
        assert!(!j(false, 0.1801, 0.0, 0.0));
        // holding 1: Q may fall to 1.62 V
        assert!(j(true, 1.8, 1.6201, 1.8));
        assert!(!j(true, 1.8, 1.6199, 1.8));
        // the excursion is taken on the held value's side only: a low dip while holding 0 is none
        assert!(j(false, 0.0, -0.5, 0.0));
        // ending at the other value fails
        assert!(!j(false, 0.1, 0.0, 1.8));
    }

    #[test]
    fn pwl_waves_are_checked() {
        let w = pwl(1.8, false, &[(2e-9, 1e-10, true)]).unwrap();
        assert_eq!(w, vec![(0.0, 0.0), (1.95e-9, 0.0), (2.05e-9, 1.8)]);
        assert!(pwl(1.8, false, &[(2e-9, 1e-10, false)]).is_err());
        assert!(pwl(1.8, false, &[(2e-9, 1e-10, true), (2.01e-9, 1e-10, false)]).is_err());
        assert!(pwl(1.8, false, &[(0.01e-9, 1e-10, true)]).is_err());
    }

    fn def(name: &str, inputs: &[&str], enable: &str, clear: &str) -> CellDef {
        let mut d = lucil_geom::spec::Registry::builtin().cells.iter().find(|c| c.name == "inv_x1").unwrap().clone();
        d.name = name.into();
        d.kind = CellKind::Latch;
        d.inputs = inputs.iter().map(|s| s.to_string()).collect();
        d.outputs = vec!["Q".into()];
        d.ports = d.inputs.iter().cloned().chain(["Q", "VPWR", "VGND", "VPB", "VNB"].iter().map(|s| s.to_string())).collect();
        d.function = "IQ".into();
        d.enable = enable.into();
        d.clear = clear.into();
        d
    }

    #[test]
    fn pins_and_liberty_types_of_each_latch() {
        let p = LatchPins::of(&def("dlat_p", &["D", "GATE"], "GATE", "")).unwrap();
        assert_eq!((p.data.as_str(), p.gate.as_str(), p.open_high), ("D", "GATE", true));
        assert_eq!(p.check_type(CheckKind::Setup), "setup_falling");
        assert_eq!(p.check_type(CheckKind::Hold), "hold_falling");
        assert_eq!(p.gate_arc_type(), "rising_edge");
        let n = LatchPins::of(&def("dlat_n", &["D", "GATE_N"], "!GATE_N", "")).unwrap();
        assert_eq!((n.gate.as_str(), n.open_high), ("GATE_N", false));
        assert_eq!(n.check_type(CheckKind::Setup), "setup_rising");
        assert_eq!(n.check_type(CheckKind::Hold), "hold_rising");
        assert_eq!(n.gate_arc_type(), "falling_edge");
        let r = LatchPins::of(&def("dlat_r", &["D", "GATE", "RESET_B"], "GATE", "!RESET_B")).unwrap();
        assert_eq!(r.reset, Some(("RESET_B".into(), true)));
        assert_eq!(r.reset_level(true), Some(false));
        assert_eq!(r.check_type(CheckKind::Recovery), "recovery_falling");
        assert_eq!(r.check_type(CheckKind::Removal), "removal_falling");
        assert_eq!(check_points(&r, &Spec::builtin().unwrap()).len(), 6 * 25);
        assert_eq!(check_points(&p, &Spec::builtin().unwrap()).len(), 4 * 25);
        // the states: 6 for a latch, 10 with a reset (as the kit's dlxtp_1 and dlrtp_1 list)
        assert_eq!(leak_states(&def("dlat_p", &["D", "GATE"], "GATE", ""), &p).len(), 6);
        let st = leak_states(&def("dlat_r", &["D", "GATE", "RESET_B"], "GATE", "!RESET_B"), &r);
        assert_eq!(st.len(), 10);
        assert!(st.iter().any(|s| s.when("Q") == "D&!GATE&RESET_B&!Q"));
        assert!(st.iter().all(|s| s.when("Q") != "D&GATE&RESET_B&!Q"));
        assert!(LatchPins::of(&def("bad", &["D", "GATE"], "CLK", "")).is_err());
    }

    #[test]
    fn the_frame_places_every_edge_after_the_start() {
        let spec = Spec::builtin().unwrap();
        for (c, g) in [(0.01, 1.5), (1.5, 0.01), (1.5, 1.5)] {
            let p = CheckPoint { kind: CheckKind::Setup, rising: true, slew_c: c, slew_g: g };
            let fr = frame(&p, &spec, &crit());
            for delta in [fr.lo, fr.hi, 0.0, fr.lo / 3.0] {
                let (tg50, tc50, tstop) = fr.times(delta);
                assert!((tc50 - tg50 - delta).abs() < 1e-18);
                let first = f64::min(tg50 - fr.rg / 2.0, tc50 - fr.rc / 2.0);
                assert!((first - T1).abs() < 1e-18, "{first}");
                assert!(tstop >= tg50 + fr.rg / 2.0 + fr.settle - 1e-18 && tstop >= tc50 + fr.rc / 2.0 + fr.settle - 1e-18);
            }
            assert!(fr.steps >= 12 && fr.steps <= 14, "{fr:?}");
        }
    }

    /// The Liberty entry takes each input's greatest capacitance over the grid (unequal figures
    /// at two points, in both orders) and each check point's own figure at its place in the
    /// table (rows the gate's transition, columns the constrained pin's).
    #[test]
    fn the_entry_takes_the_greatest_capacitance_in_both_orders_and_places_each_check() {
        let spec = Spec::builtin().unwrap();
        let d = def("dlat_p", &["D", "GATE"], "GATE", "");
        let p = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("../../labs/dlat_p/dlat_p.spice");
        let sub = lucil_geom::spice::read_mos_subckt(&p, Some("dlat_p")).unwrap();
        let dut = LatchDut::from_subckt(sub, &p, &d).unwrap();
        let tasks = tasks_of(&dut.pins, &spec);
        let leak = vec![(leak_states(&d, &dut.pins)[0].clone(), 0.5)];
        for (a, b) in [(0.0011, 0.0013), (0.0013, 0.0011)] {
            let mut n_data = 0;
            let outcomes: Vec<Outcome> = tasks
                .iter()
                .map(|t| match t {
                    Task::Arc { kind, .. } => {
                        // the first two points of D's arc hold a and b, every other point less
                        let c: f64 = if *kind == ArcKind::Data {
                            n_data += 1;
                            match n_data {
                                1 => a,
                                2 => b,
                                _ => 0.001,
                            }
                        } else {
                            0.002
                        };
                        Outcome::Arc(ArcFigures { cell_rise: Some(0.1), cell_fall: Some(0.1), rise_transition: Some(0.05), fall_transition: Some(0.05), cap_rise: c, cap_fall: c })
                    }
                    Task::Check(p) => Outcome::Check(CheckResult {
                        point: *p,
                        value_ns: p.slew_g * 10.0 + p.slew_c + if p.kind == CheckKind::Hold { -5.0 } else { 0.0 },
                        found: Found { pass: 0.0, fail: 0.0, runs: 1 },
                        reference_delay: None,
                    }),
                })
                .collect();
            let cell = latch_cell(&spec, &dut, 1.0, &outcomes, &leak).unwrap();
            let dpin = &cell.inputs[0];
            assert_eq!(dpin.cap.name, "D");
            assert_eq!(dpin.cap.cap_rise, 0.0013, "{a} {b}");
            let setup = dpin.checks.iter().find(|c| c.timing_type == "setup_falling").unwrap();
            let t = setup.rise.as_ref().unwrap();
            // row 3 (gate 0.6 ns), column 1 (D 0.05 ns)
            assert_eq!(t.values[3][1], 0.6 * 10.0 + 0.05);
            let hold = dpin.checks.iter().find(|c| c.timing_type == "hold_falling").unwrap();
            assert_eq!(hold.fall.as_ref().unwrap().values[4][0], 1.5 * 10.0 + 0.01 - 5.0);
            assert!(cell.inputs[1].clock && !dpin.clock);
        }
        // outcomes that do not match the tasks are refused
        assert!(latch_cell(&spec, &dut, 1.0, &[], &leak).is_err());
    }

}
