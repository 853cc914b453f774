//! `lucil vs-kit-latch`: Lucil's latches beside the kit's (issue 8, item 6; the Lucil
//! specification, section 10): every registry cell of kind `latch` with a kit counterpart
//! (dlat_p with sky130_fd_sc_hd__dlxtp_1, dlat_n with dlxtn_1, dlat_r with dlrtp_1), each pair
//! measured by one bench in one run, at the lab corners (tt_027C_1v80, ss_125C_1v60), on
//! Magic-extracted netlists with parasitics (Lucil's from `--netlists`, the kit's extracted from
//! the kit's GDS into `--kit-netlists` by the same `lucil extract --rc`; only measured, never
//! placed or copied). The bench is the characteriser's latch bench (crates/char/src/seq.rs):
//! - delays and transitions of D -> Q (latch transparent), of the gate's opening edge -> Q and,
//!   for a latch with a reset, of the reset -> Q, at the block SDC's input transition and output
//!   load, and the input capacitance of D, the gate and the reset over those runs (`arc_point`);
//! - setup and hold of D (each D edge) and recovery and removal of the reset, against the gate's
//!   closing edge, both ramps at the block SDC's input transition, by the search and criterion of
//!   `[latch_search]` (`search_point`);
//! - the switching energy drawn from the supply over a D rise and a D fall with the latch
//!   transparent (this module's one run of its own, in the same ngspice process), and the
//!   internal energy (less half C V^2 of the load);
//! - leakage in every state of the latch's leakage states (`leak_deck`).
//! Beside each figure of the kit cell stands the kit's own Liberty figure at the same point
//! (bilinear between the kit table's grid points; the kit's Liberty has no 27 C or 125 C corner,
//! so tt_025C_1v80 stands beside tt_027C_1v80 and ss_100C_1v60 beside ss_125C_1v60), and where
//! this bench and the kit's Liberty differ by more than 25 % the report says what is known to
//! differ between the two (`why_apart`).
//!
//! Area: Lucil's layout box against the kit's LEF, judged against `[targets]
//! area_ratio_max_sequential` (vskit::area_within).

use crate::liberty::{self, Group};
use crate::seq::{self, ArcFigures, ArcKind, CheckKind, CheckPoint, LatchDut, Session, Stim};
use crate::spec::{Corner, Spec};
use crate::vskit::{self, Size};
use crate::{shown, today, Args};
use anyhow::{anyhow, bail, Context, Result};
use lucil_geom::spec::{CellDef, CellKind, Registry};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

/// Where this bench and the kit's Liberty are said to disagree: more than this fraction apart.
pub const APART: f64 = 0.25;

/// The kit's Liberty file that stands beside a lab corner, and why that one.
pub fn kit_liberty_corner(corner: &str) -> Result<(&'static str, &'static str)> {
    match corner {
        "tt_027C_1v80" => Ok(("tt_025C_1v80", "the kit's typical corner at 1.80 V (25 C; the kit has no 27 C file)")),
        "ss_125C_1v60" => Ok(("ss_100C_1v60", "the kit's slow corner at 1.60 V and its hottest (100 C; the kit has no 125 C file)")),
        c => bail!("no kit Liberty corner stands beside {c}"),
    }
}

pub fn kit_liberty_path(corner: &str) -> Result<PathBuf> {
    let (k, _) = kit_liberty_corner(corner)?;
    let p = crate::models::pdk_root()?.join(format!("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{k}.lib"));
    if !p.is_file() {
        bail!("the kit's Liberty {} is missing", p.display());
    }
    Ok(p)
}

/// A Lucil latch and its kit counterpart.
#[derive(Clone, Debug)]
pub struct Pair {
    pub def: CellDef,
    pub kit: String,
}

/// The registry's latches with a kit counterpart and the `vs_kit` gate, in its order; none is an
/// error. (The combinational comparison, `lucil vs-kit`, leaves every latch to this one.)
pub fn pairs_of(reg: &Registry) -> Result<Vec<Pair>> {
    let v: Vec<Pair> = reg.cells.iter().filter(|c| c.kind == CellKind::Latch && !c.kit.trim().is_empty() && c.has(lucil_geom::spec::Gate::VsKit)).map(|c| Pair { def: c.clone(), kit: c.kit.trim().to_string() }).collect();
    if v.is_empty() {
        bail!("no cell of the registry is a latch with a kit counterpart");
    }
    Ok(v)
}

/// The kit cell as the latch bench sees it: the Lucil latch's pins (the kit's dlxtp_1, dlxtn_1
/// and dlrtp_1 carry the same names) under the kit cell's name.
pub fn kit_def(p: &Pair) -> CellDef {
    let mut d = p.def.clone();
    d.name = p.kit.clone();
    d
}

// ---------------------------------------------------------------------------------------------
// The kit's Liberty at a point

/// A table's value at (a, b), where `a` is the value of the variable named `var_a` and `b` of
/// `var_b` (the template's variable_1 and variable_2 say which index is which): bilinear between
/// the grid points around, as a timing tool reads a table inside its grid. A point outside the
/// grid is an error.
pub fn table_value(lib: &Group, t: &Group, var_a: &str, a: f64, var_b: &str, b: f64) -> Result<f64> {
    let tmpl = t.args.first().ok_or_else(|| anyhow!("{} names no template", t.name))?;
    let tg = lib.group("lu_table_template", tmpl).or_else(|| lib.group("power_lut_template", tmpl)).ok_or_else(|| anyhow!("no template {tmpl}"))?;
    let (v1, v2) = (tg.attr("variable_1").unwrap_or(""), tg.attr("variable_2").unwrap_or(""));
    let tab = t.table()?;
    if v1 == var_a && v2 == var_b {
        tab.lookup(a, b)
    } else if v1 == var_b && v2 == var_a {
        tab.lookup(b, a)
    } else {
        bail!("template {tmpl} has variables {v1:?}, {v2:?}, not {var_a} and {var_b}")
    }
}

/// A one-index table's value at `a` (linear between grid points).
fn table_value_1d(t: &Group, a: f64) -> Result<f64> {
    let idx = t.complex.iter().find(|(k, _)| k == "index_1").ok_or_else(|| anyhow!("{} has no index_1", t.name))?;
    let vals = t.complex.iter().find(|(k, _)| k == "values").ok_or_else(|| anyhow!("{} has no values", t.name))?;
    let parse = |s: &str| -> Result<Vec<f64>> { s.split(',').map(|x| x.trim().parse::<f64>().map_err(|_| anyhow!("'{x}' is not a number"))).collect() };
    let (i, v) = (parse(&idx.1.join(","))?, parse(&vals.1.join(","))?);
    if i.len() != v.len() || i.len() < 2 || a < i[0] || a > i[i.len() - 1] {
        bail!("{}: {a} outside its index or a ragged table", t.name);
    }
    let k = (0..i.len() - 1).find(|k| a <= i[k + 1]).unwrap();
    Ok(v[k] + (v[k + 1] - v[k]) * (a - i[k]) / (i[k + 1] - i[k]))
}

/// What the kit's Liberty gives for one cell at the bench's point (ns, pF, pJ, nW); a figure it
/// does not hold is None.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct KitLiberty {
    pub file: String,
    pub dq: ArcFigures,
    pub gq: ArcFigures,
    pub rq: Option<ArcFigures>,
    /// (kind, constrained edge rising, value ns)
    pub checks: Vec<(CheckKind, bool, f64)>,
    /// Q's internal energy related to D, rising and falling, pJ.
    pub internal_dq: (Option<f64>, Option<f64>),
    /// D's own internal power (the kit's input pin power), D rising and falling, pJ.
    pub internal_d: (Option<f64>, Option<f64>),
    /// The checks at the kit table's first grid point (both transitions at its least index).
    pub checks_grid: Vec<(CheckKind, bool, f64)>,
    /// That grid point, ns.
    pub grid_point: f64,
    pub leak_mean: f64,
    pub leak_states: Vec<(String, f64)>,
}

fn arc_of(lib: &Group, q: &Group, related: &str, slew: f64, load: f64, ins: &Group) -> Result<ArcFigures> {
    let t = q.groups_named("timing").find(|t| t.attr("related_pin") == Some(related)).ok_or_else(|| anyhow!("Q has no timing group related to {related}"))?;
    let get = |n: &str| -> Result<Option<f64>> {
        match t.groups_named(n).next() {
            Some(g) => Ok(Some(table_value(lib, g, "input_net_transition", slew, "total_output_net_capacitance", load).with_context(|| format!("{n} from {related}"))?)),
            None => Ok(None),
        }
    };
    Ok(ArcFigures {
        cell_rise: get("cell_rise")?,
        cell_fall: get("cell_fall")?,
        rise_transition: get("rise_transition")?,
        fall_transition: get("fall_transition")?,
        cap_rise: ins.num("rise_capacitance")?,
        cap_fall: ins.num("fall_capacitance")?,
    })
}

/// The kit's Liberty figures of `kit` (its cell in `lib`) at the bench's point: the block SDC's
/// transition on every input and its load on Q.
pub fn kit_liberty(lib: &Group, file: &str, kit: &str, pins: &seq::LatchPins, slew: f64, load: f64) -> Result<KitLiberty> {
    let c = lib.cell(kit)?;
    let q = c.group("pin", &pins.output).ok_or_else(|| anyhow!("{kit} has no pin {}", pins.output))?;
    let pin = |n: &str| c.group("pin", n).ok_or_else(|| anyhow!("{kit} has no pin {n}"));
    let dq = arc_of(lib, q, &pins.data, slew, load, pin(&pins.data)?)?;
    let gq = arc_of(lib, q, &pins.gate, slew, load, pin(&pins.gate)?)?;
    let rq = match &pins.reset {
        Some((r, _)) => Some(arc_of(lib, q, r, slew, load, pin(r)?)?),
        None => None,
    };
    // each check at the bench's point (bilinear), and again at the tables' first grid point,
    // where no interpolation stands (every table of the cell must start at the same point)
    let mut checks = Vec::new();
    let mut grid_point = f64::NAN;
    let mut checks_grid = Vec::new();
    let mut constrained = vec![pins.data.clone()];
    constrained.extend(pins.reset.as_ref().map(|r| r.0.clone()));
    for p in &constrained {
        for t in pin(p)?.groups_named("timing") {
            let tt = t.attr("timing_type").unwrap_or("");
            let kind = match tt.split('_').next().unwrap_or("") {
                "setup" => CheckKind::Setup,
                "hold" => CheckKind::Hold,
                "recovery" => CheckKind::Recovery,
                "removal" => CheckKind::Removal,
                _ => continue,
            };
            for (tn, rising) in [("rise_constraint", true), ("fall_constraint", false)] {
                if let Some(g) = t.groups_named(tn).next() {
                    let v = table_value(lib, g, "related_pin_transition", slew, "constrained_pin_transition", slew).with_context(|| format!("{kit} {p} {tt} {tn}"))?;
                    checks.push((kind, rising, v));
                    let tab = g.table()?;
                    let (i, j) = (tab.index_1[0], tab.index_2[0]);
                    if (i - j).abs() > 1e-12 || (grid_point.is_finite() && (grid_point - i).abs() > 1e-12) {
                        bail!("{kit} {p} {tt} {tn}: its first grid point ({i}, {j}) is not that of the other checks");
                    }
                    grid_point = i;
                    checks_grid.push((kind, rising, tab.values[0][0]));
                }
            }
        }
    }
    let mut internal_dq = (None, None);
    for ip in q.groups_named("internal_power").filter(|g| g.attr("related_pin") == Some(pins.data.as_str())) {
        for (n, slot) in [("rise_power", &mut internal_dq.0), ("fall_power", &mut internal_dq.1)] {
            if let Some(g) = ip.groups_named(n).next() {
                *slot = Some(table_value(lib, g, "input_transition_time", slew, "total_output_net_capacitance", load).with_context(|| format!("{kit} Q internal_power {n}"))?);
            }
        }
    }
    let mut internal_d = (None, None);
    for ip in pin(&pins.data)?.groups_named("internal_power") {
        for (n, slot) in [("rise_power", &mut internal_d.0), ("fall_power", &mut internal_d.1)] {
            if let Some(g) = ip.groups_named(n).next() {
                *slot = Some(table_value_1d(g, slew).with_context(|| format!("{kit} {} internal_power {n}", pins.data))?);
            }
        }
    }
    let leak_states = c.groups_named("leakage_power").map(|g| Ok((g.attr("when").unwrap_or("").to_string(), g.num("value")?))).collect::<Result<Vec<_>>>()?;
    Ok(KitLiberty { file: file.into(), dq, gq, rq, checks, internal_dq, internal_d, checks_grid, grid_point, leak_mean: c.num("cell_leakage_power")?, leak_states })
}

// ---------------------------------------------------------------------------------------------
// The bench

/// What the bench measured of one cell at one corner.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Side {
    pub dq: ArcFigures,
    pub gq: ArcFigures,
    pub rq: Option<ArcFigures>,
    pub checks: Vec<(CheckKind, bool, f64)>,
    /// Supply energy over a D rise and a D fall (the latch transparent), fJ.
    pub energy: (f64, f64),
    /// D -> Q (the latch transparent) at the block SDC's input transition into four times D's own
    /// capacitance (the mean of its rising and falling capacitance in `dq`'s run): the FO4 load of
    /// the Lucil specification, section 10, pF, and the arc there.
    pub fo4_load_pf: f64,
    pub fo4: ArcFigures,
    /// Leakage by state (`when`), nW.
    pub leak: Vec<(String, f64)>,
    /// The checks at the kit tables' first grid point (both transitions there).
    pub checks_grid: Vec<(CheckKind, bool, f64)>,
    /// The netlist's MOS devices, and how many of them are high-Vt (`_hvt`) devices.
    pub devices: (usize, usize),
}

impl Side {
    pub fn leak_worst(&self) -> Result<f64> {
        liberty::greatest(&self.leak.iter().map(|x| x.1).collect::<Vec<_>>())
    }
    pub fn leak_mean(&self) -> f64 {
        self.leak.iter().map(|x| x.1).sum::<f64>() / self.leak.len().max(1) as f64
    }
}

/// The energy run: D rises, then falls, the latch transparent; the supply's charge over each
/// window (its ramp and `seq::SETTLE`) times the supply, fJ.
fn energy(s: &mut Session, spec: &Spec) -> Result<(f64, f64)> {
    let v = s.supply();
    let r = spec.full_ramp(spec.sdc_input_transition) * 1e-9;
    let t1 = seq::T1;
    let (a50, a0, a1) = (t1 + r / 2.0, t1, t1 + r + seq::SETTLE);
    let (b50, b0, b1) = (a1 + r / 2.0, a1, a1 + r + seq::SETTLE);
    let pins = s.dut.pins.clone();
    let d = seq::pwl(v, false, &[(a50, r, true), (b50, r, false)])?;
    let g = seq::pwl(v, pins.gate_level(true), &[])?;
    let rr = pins.reset_level(false).map(|x| seq::pwl(v, x, &[])).transpose()?;
    let stim = Stim { d, g, r: rr, load_pf: spec.sdc_output_load, tstop: b1 };
    let meas = vec![
        ("ea", format!("integ i(vdd) from={a0:.9e} to={a1:.9e}")),
        ("eb", format!("integ i(vdd) from={b0:.9e} to={b1:.9e}")),
        ("ya", format!("find v(nq) at={:.9e}", a1 - 1e-12)),
    ];
    let a = s.run(&stim, &meas)?;
    if (a.get("ya")? - v).abs() > 0.01 * v || a.get("qend")?.abs() > 0.01 * v {
        bail!("{} at {}: Q did not follow D in the energy run", s.dut.name, s.corner.name);
    }
    Ok((-a.get("ea")? * v * 1e15, -a.get("eb")? * v * 1e15))
}

/// The checks of a latch at the bench's point: setup and hold of each D edge, recovery and
/// removal of the reset's release.
pub fn check_points(pins: &seq::LatchPins, slew: f64) -> Vec<CheckPoint> {
    let mut v = Vec::new();
    for kind in [CheckKind::Setup, CheckKind::Hold] {
        for rising in [true, false] {
            v.push(CheckPoint { kind, rising, slew_c: slew, slew_g: slew });
        }
    }
    if let Some(r) = pins.reset_level(false) {
        v.push(CheckPoint { kind: CheckKind::Recovery, rising: r, slew_c: slew, slew_g: slew });
        v.push(CheckPoint { kind: CheckKind::Removal, rising: r, slew_c: slew, slew_g: slew });
    }
    v
}

/// One cell at one corner in one ngspice process (pipe mode): arcs, checks, energy.
fn measure(dut: &LatchDut, corner: &Corner, spec: &Spec, dir: &Path, grid_point: f64) -> Result<Side> {
    let crit = lucil_geom::spec::Project::builtin().latch_search;
    let (slew, load) = (spec.sdc_input_transition, spec.sdc_output_load);
    let mut s = Session::start(dir, dut, corner, spec, crit)?;
    let mut side = Side { dq: seq::arc_point(&mut s, ArcKind::Data, slew, load, spec)?, gq: seq::arc_point(&mut s, ArcKind::Gate, slew, load, spec)?, ..Default::default() };
    side.fo4_load_pf = 4.0 * (side.dq.cap_rise + side.dq.cap_fall) / 2.0;
    side.fo4 = seq::arc_point(&mut s, ArcKind::Data, slew, side.fo4_load_pf, spec)?;
    if dut.pins.reset.is_some() {
        side.rq = Some(seq::arc_point(&mut s, ArcKind::Reset, slew, load, spec)?);
    }
    for p in check_points(&dut.pins, slew) {
        let r = seq::search_point(&mut s, &p, spec, load)?;
        side.checks.push((p.kind, p.rising, r.value_ns));
    }
    for p in check_points(&dut.pins, grid_point) {
        let r = seq::search_point(&mut s, &p, spec, load)?;
        side.checks_grid.push((p.kind, p.rising, r.value_ns));
    }
    side.energy = energy(&mut s, spec)?;
    side.devices = (dut.sub.devices.len(), dut.sub.devices.iter().filter(|d| d.model.contains("_hvt")).count());
    let _ = s.pipe.quit();
    Ok(side)
}

/// The comparison of every pair at every lab corner.
#[derive(Clone, Debug)]
pub struct Comparison {
    pub pairs: Vec<Pair>,
    pub sizes: Vec<(Size, Size)>,
    /// Per corner: (corner, per pair: (Lucil's side, the kit's side, the kit's Liberty)).
    pub corners: Vec<(String, Vec<(Side, Side, KitLiberty)>)>,
    pub lucil_netlists: PathBuf,
    pub kit_netlists: PathBuf,
}

pub fn run(spec: &Spec, pairs: Vec<Pair>, lucil: &Path, kit: &Path, base: &Path) -> Result<Comparison> {
    let lef = vskit::kit_lef()?;
    let mut sizes = Vec::new();
    let mut duts: Vec<(LatchDut, LatchDut)> = Vec::new();
    for p in &pairs {
        sizes.push((vskit::lucil_size(&p.def.name)?, vskit::kit_size(&lef, &p.kit, spec.grid_um)?));
        let ours = LatchDut::load(&lucil.join(format!("{}.spice", p.def.name)), &p.def)?;
        let theirs = LatchDut::load(&vskit::kit_netlist(kit, &p.kit), &kit_def(p))?;
        duts.push((ours, theirs));
    }
    let corners: Vec<&Corner> = spec.grade();
    // the kit's constraint tables' first grid point (every corner's file and cell shares it;
    // kit_liberty checks that for each)
    let grid_point = {
        let c0 = corners.first().ok_or_else(|| anyhow!("no lab corner"))?;
        let lib = liberty::read(&kit_liberty_path(&c0.name)?)?;
        let p = pairs.first().ok_or_else(|| anyhow!("no pair"))?;
        kit_liberty(&lib, "kit", &p.kit, &seq::LatchPins::of(&kit_def(p))?, spec.sdc_input_transition, spec.sdc_output_load)?.grid_point
    };
    // every cell at every corner, each in a process of its own, as many at once as cores
    let mut jobs: Vec<(usize, usize, bool)> = Vec::new();
    for c in 0..corners.len() {
        for i in 0..duts.len() {
            jobs.push((c, i, false));
            jobs.push((c, i, true));
        }
    }
    let next = std::sync::Mutex::new(0usize);
    let results = std::sync::Mutex::new(std::collections::BTreeMap::new());
    std::thread::scope(|sc| {
        for _ in 0..crate::ngspice::max_parallel().min(jobs.len()) {
            sc.spawn(|| loop {
                let j = {
                    let mut n = next.lock().unwrap();
                    *n += 1;
                    *n - 1
                };
                let Some(&(c, i, is_kit)) = jobs.get(j) else { break };
                let dut = if is_kit { &duts[i].1 } else { &duts[i].0 };
                let dir = base.join(format!("{}-{}", dut.name, corners[c].name));
                let r = measure(dut, corners[c], spec, &dir, grid_point).with_context(|| format!("{} at {}", dut.name, corners[c].name));
                results.lock().unwrap().insert((c, i, is_kit), r);
            });
        }
    });
    let mut results = results.into_inner().unwrap();
    let mut out = Vec::new();
    for (c, corner) in corners.iter().enumerate() {
        // leakage: every cell of the corner in one deck
        let refs: Vec<&LatchDut> = duts.iter().flat_map(|(a, b)| [a, b]).collect();
        let dir = crate::ngspice::fresh_dir(base, &format!("leak-{}", corner.name))?;
        for d in &refs {
            std::fs::copy(&d.netlist, dir.join(d.netlist_file()))?;
        }
        let job = crate::ngspice::Job { dir, file: format!("leak_{}.sp", corner.name), deck: seq::leak_deck(&refs, corner)? };
        let o = crate::ngspice::run_all(std::slice::from_ref(&job)).pop().unwrap().with_context(|| format!("leakage at {}", corner.name))?;
        let leaks = seq::leak_figures(&refs, corner, &spec.levels, &o)?;
        let kit_file = kit_liberty_path(&corner.name)?;
        let kit_lib = liberty::read(&kit_file)?;
        let mut per = Vec::new();
        for (i, p) in pairs.iter().enumerate() {
            let mut a = results.remove(&(c, i, false)).ok_or_else(|| anyhow!("not run"))??;
            let mut b = results.remove(&(c, i, true)).ok_or_else(|| anyhow!("not run"))??;
            let named = |v: &Vec<(seq::LeakState, f64)>, out: &str| v.iter().map(|(s, nw)| (s.when(out), *nw)).collect::<Vec<_>>();
            a.leak = named(&leaks[2 * i], &duts[i].0.pins.output);
            b.leak = named(&leaks[2 * i + 1], &duts[i].1.pins.output);
            let k = kit_liberty(&kit_lib, &shown(&kit_file), &p.kit, &duts[i].1.pins, spec.sdc_input_transition, spec.sdc_output_load)?;
            if (k.grid_point - grid_point).abs() > 1e-12 {
                bail!("{} at {}: the kit's check tables start at {} ns, not {grid_point} ns", p.kit, corner.name, k.grid_point);
            }
            per.push((a, b, k));
        }
        out.push((corner.name.clone(), per));
    }
    Ok(Comparison { pairs, sizes, corners: out, lucil_netlists: lucil.to_path_buf(), kit_netlists: kit.to_path_buf() })
}

// ---------------------------------------------------------------------------------------------
// The report

/// One row of a pair's table: the figure, Lucil's, the kit's by this bench, the kit's Liberty.
#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub what: String,
    pub lucil: Option<f64>,
    pub kit: Option<f64>,
    pub kit_lib: Option<f64>,
    /// Which kind of figure (for the words of `why_apart`).
    pub class: Class,
    /// For a check at the SDC's point: the same check at the kit table's grid point, this
    /// bench's kit figure and the kit's Liberty there (ps), for `why_apart`.
    pub grid: Option<(f64, f64)>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Class {
    Delay,
    Transition,
    Energy,
    Capacitance,
    Leakage,
    Constraint,
}

/// (this bench's kit figure - the kit's Liberty) / |the kit's Liberty|; None where either is
/// missing or the Liberty's figure is zero.
pub fn apart(kit: Option<f64>, kit_lib: Option<f64>) -> Option<f64> {
    match (kit, kit_lib) {
        (Some(a), Some(b)) if b != 0.0 && a.is_finite() && b.is_finite() => Some((a - b) / b.abs()),
        _ => None,
    }
}

/// Whether a difference is past the 25 % the report explains (strictly more than it).
pub fn is_apart(d: Option<f64>) -> bool {
    d.map_or(false, |x| x.abs() > APART)
}

/// What is known to differ between this bench's run of the kit cell and the kit's Liberty, for a
/// figure of `class` at `corner` (`bench` and `kit_lib` the two figures, in the row's unit;
/// `grid`, for a check, the same check at the kit table's grid point: this bench's figure and the
/// Liberty's there, ps): said where the two are more than 25 % apart. Facts only; a cause that
/// was not measured apart is said to be so.
pub fn why_apart(class: Class, corner: &str, bench: f64, kit_lib: f64, grid: Option<(f64, f64)>) -> String {
    let mut w = Vec::new();
    let hot = corner.starts_with("ss");
    match class {
        Class::Constraint => {
            match grid {
                Some((b, l)) if !is_apart(apart(Some(b), Some(l))) => w.push(format!(
                    "at the kit table's grid point (0.01 ns on both pins) the two lie {:+.1} % apart ({b:.1} and {l:.1} ps): the rest comes with reading the kit's 3 x 3 grid (0.01, 0.5, 1.5 ns) linearly at 0.1 ns",
                    apart(Some(b), Some(l)).unwrap_or(0.0) * 100.0
                )),
                Some((b, l)) => w.push(format!("the difference stands at the kit table's grid point too (0.01 ns on both pins: {b:.1} and {l:.1} ps, {:.1} ps apart), so it is not the table's reading; its cause was not found here", (b - l).abs())),
                None => {}
            }
            w.push(format!("{:.1} ps apart on a figure of {kit_lib:.1} ps", (bench - kit_lib).abs()));
            if matches!(grid, None) {
                w.push("the kit's Liberty states a 10 % delay push-out for its checks, as Lucil's setup criterion; its hold criterion is not stated".into());
            }
        }
        Class::Leakage if hot && bench < 0.1 * kit_lib => w.push(
            "the kit's ss_100C_1v60 Liberty gives leakage a hundredfold and more above what the kit's ss models give the kit's extracted cell here at 125 C (the same gap stands for inv_1: reports/vs_kit.md's bench figure against that Liberty file); its cause was not found here"
                .into(),
        ),
        Class::Leakage => w.push(format!("both figures are below {:.3} nW; the kit's Liberty is at {}, this bench at {}; the cause was not measured apart here", kit_lib.max(bench) * 1.01, if hot { "100 C" } else { "25 C" }, if hot { "125 C" } else { "27 C" })),
        Class::Energy | Class::Capacitance | Class::Delay | Class::Transition => {
            w.push("this bench runs the kit cell's own Magic RC extraction (extresist); the kit's Liberty is its own characterisation, whose netlist and windows are not in the kit; the cause was not measured apart here".into())
        }
    }
    if hot && !matches!(class, Class::Leakage) {
        w.push("the kit's Liberty is at 100 C, this bench at 125 C".into());
    }
    w.join("; ")
}

fn opt_ps(x: Option<f64>) -> Option<f64> {
    x.map(|v| v * 1e3)
}

/// The targets' verdicts over the latches (the Lucil specification, section 10): area against
/// `area_ratio_max_sequential`; FO4 delay (`Side::fo4`, the mean of its two edges) and energy per
/// cycle (`Side::energy`, both edges) at `vskit::TARGET_CORNER`, each Lucil / kit.
pub fn verdicts(spec: &Spec, c: &Comparison) -> Result<Vec<vskit::Verdict>> {
    let t = &spec.targets;
    let area: Vec<(String, f64, bool)> = c
        .pairs
        .iter()
        .zip(&c.sizes)
        .map(|(p, (l, k))| Ok((p.def.name.clone(), l.area_um2() / k.area_um2(), vskit::area_within(*l, *k, vskit::area_limit(t, &p.def))?)))
        .collect::<Result<_>>()?;
    let (_, per) = c.corners.iter().find(|(n, _)| n == vskit::TARGET_CORNER).ok_or_else(|| anyhow!("no run at {}", vskit::TARGET_CORNER))?;
    let mean = |f: &ArcFigures, who: &str| -> Result<f64> {
        match (f.cell_rise, f.cell_fall) {
            (Some(r), Some(fl)) => Ok((r + fl) / 2.0),
            _ => bail!("{who}: the FO4 run has no delay of each edge"),
        }
    };
    let mut fo4 = Vec::new();
    let mut energy = Vec::new();
    for (p, (a, b, _)) in c.pairs.iter().zip(per) {
        let n = p.def.name.clone();
        let (x, y) = (mean(&a.fo4, &n)?, mean(&b.fo4, &p.kit)?);
        fo4.push((n.clone(), x / y, vskit::ratio_within(x, y, t.fo4_delay_ratio_max).with_context(|| format!("{n} FO4 delay"))?));
        let (x, y) = (a.energy.0 + a.energy.1, b.energy.0 + b.energy.1);
        energy.push((n.clone(), x / y, vskit::ratio_within(x, y, t.energy_ratio_max).with_context(|| format!("{n} energy per cycle"))?));
    }
    let defs: Vec<&CellDef> = c.pairs.iter().map(|p| &p.def).collect();
    Ok(vec![
        vskit::Verdict { limit: vskit::area_limit_text(t, &defs), ..vskit::verdict_of(vskit::AREA_ID, t.area_ratio_max_sequential, &area, &[])? },
        vskit::verdict_of(vskit::FO4_ID, t.fo4_delay_ratio_max, &fo4, &[])?,
        vskit::verdict_of(vskit::ENERGY_ID, t.energy_ratio_max, &energy, &[])?,
    ])
}

/// The rows of one pair at one corner.
pub fn rows(ours: &Side, kit: &Side, lib: &KitLiberty, pins: &seq::LatchPins, load_pf: f64, vdd: f64) -> Vec<Row> {
    let mut rows_out: Vec<Row> = Vec::new();
    let push = |v: &mut Vec<Row>, what: String, class: Class, a: Option<f64>, b: Option<f64>, c: Option<f64>| v.push(Row { what, lucil: a, kit: b, kit_lib: c, class, grid: None });
    let arcs: Vec<(&str, &ArcFigures, &ArcFigures, &ArcFigures)> = {
        let mut x = vec![("D", &ours.dq, &kit.dq, &lib.dq), (pins.gate.as_str(), &ours.gq, &kit.gq, &lib.gq)];
        if let (Some(a), Some(b), Some(c), Some((r, _))) = (&ours.rq, &kit.rq, &lib.rq, &pins.reset) {
            x.push((r.as_str(), a, b, c));
        }
        x
    };
    for (pin, a, b, c) in &arcs {
        let delays: [(&str, fn(&ArcFigures) -> Option<f64>); 2] = [("rising", |x| x.cell_rise), ("falling", |x| x.cell_fall)];
        for (edge, f) in delays {
            if f(a).is_some() {
                push(&mut rows_out, format!("delay, {pin} -> Q, Q {edge} (ps)"), Class::Delay, opt_ps(f(a)), opt_ps(f(b)), opt_ps(f(c)));
            }
        }
        let trans: [(&str, fn(&ArcFigures) -> Option<f64>); 2] = [("rising", |x| x.rise_transition), ("falling", |x| x.fall_transition)];
        for (edge, f) in trans {
            if f(a).is_some() {
                push(&mut rows_out, format!("transition, {pin} -> Q, Q {edge} (ps)"), Class::Transition, opt_ps(f(a)), opt_ps(f(b)), opt_ps(f(c)));
            }
        }
    }
    let mean = |f: &ArcFigures| f.cell_rise.zip(f.cell_fall).map(|(r, f)| (r + f) / 2.0);
    push(&mut rows_out, "FO4 load, four times D's capacitance (fF)".into(), Class::Capacitance, Some(ours.fo4_load_pf * 1e3), Some(kit.fo4_load_pf * 1e3), None);
    push(&mut rows_out, "FO4 delay, D -> Q, mean of both edges (ps)".into(), Class::Delay, opt_ps(mean(&ours.fo4)), opt_ps(mean(&kit.fo4)), None);
    let half_cv2 = 0.5 * load_pf * 1e-12 * vdd * vdd * 1e15;
    push(&mut rows_out, "switching energy, D rising, Q rising (fJ)".into(), Class::Energy, Some(ours.energy.0), Some(kit.energy.0), None);
    push(&mut rows_out, "switching energy, D falling, Q falling (fJ)".into(), Class::Energy, Some(ours.energy.1), Some(kit.energy.1), None);
    let add = |a: Option<f64>, b: Option<f64>| match (a, b) {
        (Some(x), Some(y)) => Some((x + y) * 1e3),
        _ => None,
    };
    push(&mut rows_out, "internal energy, D rising, Q rising (fJ; kit's Liberty: Q's internal and D's input power)".into(), Class::Energy, Some(ours.energy.0 - half_cv2), Some(kit.energy.0 - half_cv2), add(lib.internal_dq.0, lib.internal_d.0));
    push(&mut rows_out, "internal energy, D falling, Q falling (fJ; kit's Liberty: Q's internal and D's input power)".into(), Class::Energy, Some(ours.energy.1 - half_cv2), Some(kit.energy.1 - half_cv2), add(lib.internal_dq.1, lib.internal_d.1));
    for (pin, a, b, c) in &arcs {
        push(&mut rows_out, format!("input capacitance, {pin} rising (fF)"), Class::Capacitance, Some(a.cap_rise * 1e3), Some(b.cap_rise * 1e3), Some(c.cap_rise * 1e3));
        push(&mut rows_out, format!("input capacitance, {pin} falling (fF)"), Class::Capacitance, Some(a.cap_fall * 1e3), Some(b.cap_fall * 1e3), Some(c.cap_fall * 1e3));
    }
    let worst = |s: &Side| s.leak_worst().ok();
    let lib_worst = liberty::greatest(&lib.leak_states.iter().map(|x| x.1).collect::<Vec<_>>()).ok();
    push(&mut rows_out, "leakage, worst state (nW)".into(), Class::Leakage, worst(ours), worst(kit), lib_worst);
    push(&mut rows_out, "leakage, mean of the states (nW)".into(), Class::Leakage, Some(ours.leak_mean()), Some(kit.leak_mean()), Some(lib.leak_mean));
    for grid in [false, true] {
        let (mine, theirs, libs) = if grid { (&ours.checks_grid, &kit.checks_grid, &lib.checks_grid) } else { (&ours.checks, &kit.checks, &lib.checks) };
        for (kind, rising, a) in mine {
            let find = |s: &[(CheckKind, bool, f64)]| s.iter().find(|x| x.0 == *kind && x.1 == *rising).map(|x| x.2 * 1e3);
            let pin = if kind.on_reset() { pins.reset.as_ref().map(|r| r.0.as_str()).unwrap_or("") } else { pins.data.as_str() };
            let at = if grid { format!(", both transitions {} ns, the kit table's grid point", lib.grid_point) } else { String::new() };
            push(&mut rows_out, format!("{}, {pin} {}{at} (ps)", kind.name(), if *rising { "rising" } else { "falling" }), Class::Constraint, Some(a * 1e3), find(theirs), find(libs));
            if !grid {
                // the same check at the grid point, where no interpolation stands
                let (b, c) = (find(&kit.checks_grid), find(&lib.checks_grid));
                if let (Some(b), Some(c)) = (b, c) {
                    rows_out.last_mut().unwrap().grid = Some((b, c));
                }
            }
        }
    }
    rows_out
}

fn cell(x: Option<f64>) -> String {
    x.map_or("-".into(), |v| format!("{v:.4}"))
}

pub fn report(spec: &Spec, c: &Comparison, command: &str, ngspice: &str) -> Result<String> {
    let t = &spec.targets;
    let mut o = String::new();
    writeln!(o, "# Lucil's latches beside the kit's\n")?;
    writeln!(o, "Made by `{command}` on {} with {ngspice}.", today())?;
    writeln!(
        o,
        "Every latch of the registry with a kit counterpart beside it (the Lucil specification, section 10), all measured by\none bench (the characteriser's latch bench, crates/char/src/seq.rs: its arcs, its setup, hold, recovery and removal\nsearch with the criterion of `[latch_search]`, its leakage states) in one run, each cell at each corner in an\nngspice process of its own, on its Magic-extracted netlist with parasitics: Lucil's from `{}`, the kit's from `{}`\n(extracted from the kit's GDS by the same `lucil extract --rc`; only measured, never placed or copied). Every input\nramp is the block SDC's transition ({} ns, 20-80 %) and Q's load the block SDC's ({} pF); a check's two ramps both\nare. Beside the kit cell's figures stand the kit's own Liberty's at the same point (bilinear between its grid\npoints); where this bench and the kit's Liberty differ by more than {} %, the last column says what is known to\ndiffer between the two (not a measurement of how much each cause gives).\n",
        shown(&c.lucil_netlists),
        shown(&c.kit_netlists),
        spec.sdc_input_transition,
        spec.sdc_output_load,
        APART * 100.0
    )?;
    writeln!(o, "## Area\n")?;
    writeln!(o, "| cell | kit cell | cell w x h (um) | kit w x h (um) | cell area (um^2) | kit area (um^2) | ratio | within {} |", t.area_ratio_max_sequential)?;
    writeln!(o, "|---|---|---|---|---|---|---|---|")?;
    for (p, (l, k)) in c.pairs.iter().zip(&c.sizes) {
        writeln!(
            o,
            "| {} | {} | {:.2} x {:.2} | {:.2} x {:.2} | {:.4} | {:.4} | {} | {} |",
            p.def.name,
            p.kit,
            l.w as f64 / 1e3,
            l.h as f64 / 1e3,
            k.w as f64 / 1e3,
            k.h as f64 / 1e3,
            l.area_um2(),
            k.area_um2(),
            vskit::ratio_text(l.area_um2() / k.area_um2()),
            if vskit::area_within(*l, *k, vskit::area_limit(t, &p.def))? { "yes" } else { "NO" }
        )?;
    }
    writeln!(o)?;
    let v = verdicts(spec, c)?;
    writeln!(o, "## Verdicts\n")?;
    writeln!(
        o,
        "The targets of the Lucil specification, section 10 (`lucil-spec.toml`, `[targets]`), over the latches: area at\nmost {} x the counterpart's (`area_ratio_max_sequential`; judged exactly on whole nm^2), FO4 delay (D -> Q with the\nlatch transparent, the mean of both edges, at the block SDC's input transition into four times D's own\ncapacitance, each cell's own) at most {} x at {}, switching energy per cycle (the supply's over a D rise and a D\nfall with the latch transparent, at the block SDC's output load, {} pF) at most {} x at {}. Ratios are Lucil /\nkit, four decimals; a miss gives its ratio. `spec/inventory-status.toml` must agree with this table as with\nreports/vs_kit.md (`lucil vs-kit --check-status`, run by `make vs-kit` and by a test).\n",
        t.area_ratio_max_sequential,
        t.fo4_delay_ratio_max,
        vskit::TARGET_CORNER,
        spec.sdc_output_load,
        t.energy_ratio_max,
        vskit::TARGET_CORNER
    )?;
    writeln!(o, "| target | limit | cells judged | worst | verdict | misses |")?;
    writeln!(o, "|---|---|---|---|---|---|")?;
    for x in &v {
        writeln!(o, "| {} | {} | {} | {} | {} | {} |", x.id, x.limit, x.judged, x.worst, if x.met() { "met" } else { "unmet" }, x.misses.iter().map(vskit::Miss::text).collect::<Vec<_>>().join("; "))?;
    }
    writeln!(o)?;
    for (corner, per) in &c.corners {
        let (kc, why) = kit_liberty_corner(corner)?;
        let vdd = spec.corner(corner)?.supply;
        for (p, (a, b, k)) in c.pairs.iter().zip(per) {
            let pins = seq::LatchPins::of(&p.def)?;
            writeln!(o, "## {} beside {} at {corner}\n", p.def.name, p.kit)?;
            writeln!(o, "The kit's Liberty: `{}` ({why}). MOS devices of the extractions: {} {} ({} high-Vt), {} {} ({} high-Vt).\n", k.file, p.def.name, a.devices.0, a.devices.1, vskit::kit_short(&p.kit), b.devices.0, b.devices.1)?;
            let _ = kc;
            writeln!(o, "| figure | {} | {} | {} (kit's Liberty) | kit: bench / Liberty - 1 | what differs, where more than {} % apart |", p.def.name, vskit::kit_short(&p.kit), vskit::kit_short(&p.kit), APART * 100.0)?;
            writeln!(o, "|---|---|---|---|---|---|")?;
            for r in rows(a, b, k, &pins, spec.sdc_output_load, vdd) {
                let d = apart(r.kit, r.kit_lib);
                let words = if is_apart(d) { why_apart(r.class, corner, r.kit.unwrap_or(0.0), r.kit_lib.unwrap_or(0.0), r.grid) } else { String::new() };
                writeln!(o, "| {} | {} | {} | {} | {} | {words} |", r.what, cell(r.lucil), cell(r.kit), cell(r.kit_lib), d.map_or("-".into(), |x| format!("{:+.1} %", x * 100.0)))?;
            }
            writeln!(o)?;
        }
    }
    Ok(o)
}

/// `lucil vs-kit-latch --netlists DIR --kit-netlists DIR --report FILE [--run-dir DIR]`.
pub fn cli(args: &[String]) -> Result<i32> {
    let a = Args::parse(args, &["netlists", "kit-netlists", "report", "run-dir"])?;
    if !a.pos.is_empty() {
        bail!("usage: lucil vs-kit-latch --netlists DIR --kit-netlists DIR --report FILE [--run-dir DIR]");
    }
    let spec = Spec::builtin()?;
    let pairs = pairs_of(Registry::builtin())?;
    let base = crate::bench::run_base(a.opt("run-dir").map(PathBuf::from).as_ref(), "vs-kit-latch")?;
    let t0 = std::time::Instant::now();
    let c = run(&spec, pairs, &a.path("netlists")?, &a.path("kit-netlists")?, &base)?;
    let cmd = format!("lucil vs-kit-latch {}", args.join(" "));
    let text = report(&spec, &c, &cmd, &crate::ngspice_version(&base))?;
    let out = a.path("report")?;
    std::fs::write(&out, text).with_context(|| format!("writing {}", out.display()))?;
    println!("vs-kit-latch: {} pairs at {} corners in {:.1} s; report {}", c.pairs.len(), c.corners.len(), t0.elapsed().as_secs_f64(), out.display());
    Ok(0)
}
