//! The latches' timing checks in the committed Liberty (views/lib/lucil_<corner>.lib), proved by a
//! bench of their own: issue 8, item 4. Nothing here calls the characteriser's search, its decks
//! or its Liberty writer: the stimulus, the windows, the `.meas` lines and the verdicts are this
//! file's own; it shares with the product only the Liberty file reader (`lucil_char::liberty`'s
//! parser into groups, no table code), the repository's SPICE reader (the netlist's ports and its
//! resistors) and the runner that starts ngspice with the tools' stop.
//!
//! For each latch (dlat_p, dlat_n, dlat_r) at tt_027C_1v80 and at ff_n40C_1v95 (where hold is
//! judged), and for each check the Liberty writes (D's setup and hold, each for D rising and for D
//! falling, and dlat_r's RESET_B recovery and removal), the bench reads the check's value at one
//! point of its table (`POINT_GATE_NS`, `POINT_PIN_NS`) and runs two instances of the cell: one with the constrained
//! edge `MARGIN_NS` on the safe side of the value, one `MARGIN_NS` on the other side. The check
//! passes only when the safe one is right and the other one is wrong or late, by the criterion
//! of `[latch_search]` in spec/lucil-project.toml (read here from the file, not from the
//! characteriser's types):
//! - setup and recovery: right when Q ends at the new value (the `[levels]` limit of its level)
//!   and the delay from the constrained edge's 50 % to Q's last 50 % crossing is at most
//!   (1 + delay_pushout_pct / 100) times the same delay in a reference instance whose gate stays
//!   transparent (the edge long before any closing edge);
//! - hold and removal: right when Q never moves from the value it held by more than
//!   glitch_fraction of the supply, from time 0 to the run's end.
//! The gate edge a check is simulated against is the one its `timing_type` names
//! (`setup_falling`: GATE falling, and so on); which level of the gate is transparent is this
//! file's own statement of each cell (`LATCHES`, from the issue: dlat_p and dlat_r transparent
//! while GATE is high, dlat_n while GATE_N is low). So a check written on the wrong gate edge is
//! simulated on that edge and fails; the rise and fall tables of a check (D rising, D falling)
//! are simulated with D rising and falling as the tables say, so swapped tables fail where the
//! two differ by more than the margin; setup and hold swapped put each value far from its own
//! boundary; a value half or twice its true one lies half or all of its size away.
//!
//! The same runs re-simulate one delay arc of each latch in both output edges, D -> Q (the
//! reference instances: gate held transparent) and GATE -> Q (GATE_N -> Q) at the opening edge
//! the Liberty's `timing_type` names, and dlat_r's RESET_B -> Q `clear` arc, against the
//! Liberty within the specification's resim tolerance (`[liberty]` resim_tolerance_rel, or
//! resim_tolerance_abs_ns, whichever is larger).
//!
//! Two tests run the bench. The first, on the committed views and the RC extractions that `make
//! char-netlists` writes (`$LUCIL_CHAR_NETLISTS`, else build/char/extract under the repository:
//! a missing netlist, or one without resistors, fails it). The second proves the bench's power:
//! on a case Liberty that the characteriser wrote from the labs' schematics, run on those
//! schematics (the pair kept in tests/cases/char/latch_independent), the Liberty passes, and each
//! slip the bench must catch is planted by a patch (patches/latch-*.patch, `PLANTED`) on a copy
//! of it, the bench required to fail the check it damages: half and twice a setup, hold,
//! recovery and removal, setup and hold swapped, D's rise and fall tables swapped, a setup and a
//! hold written on the opening gate edge, and a setup and a hold twice the margin off on each
//! side. The copies' runs share the deck of their corner. Each test: one ngspice process a
//! corner (two, run at once), every instance in it; the wall time of each is printed.

use lucil_char::liberty::{self, Group};
use lucil_testsupport::{repo_root as root, run_dir};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::time::Instant;

/// The one point of each constraint table the bench reads: the transition (20-80 %, ns) of the
/// gate (related pin) and of the constrained pin (D or RESET_B), both grid values of the
/// specification's `[liberty] input_transition`, so that no interpolation stands between the
/// Liberty's value and the bench. 0.05 ns is the point of the kit's dlxtp_1 figures quoted in
/// issue 8 and the block SDC's transition rounded to the grid.
const POINT_GATE_NS: f64 = 0.05;
const POINT_PIN_NS: f64 = 0.05;

/// The margin on each side of a constraint, ns. It must be larger than the distance between the
/// characteriser's value and this bench's own boundary, and smaller than each slip the bench
/// must catch at its point.
/// - The distance: the characteriser's search stops within its resolution (0.5 ps, on the safe
///   side) and runs at a step bound of 10 ps ([latch_search]: within 1.5 ps of a 1 ps bound on
///   dlat_p's schematic); this bench runs at 1 ps, every instance of a corner in one deck. On the
///   labs' schematics (2026-12-18, ngspice-45) the 28 checks of the characteriser's case Liberty at
///   this point (tests/cases/char/latch_independent) lay between 1.3 ps on the unsafe side (holds
///   and removals: a coarser step bound samples the glitch's peak less often) and 1.2 ps on the
///   safe side (setups) of a scratch bisection's boundaries with this bench's criterion and runs
///   (at ngspice's default gmin).
///   On the RC extractions (make char-netlists) against views/lib, run here on 2026-12-18: with a
///   2 ps margin three checks missed, each by a delay or a glitch within 0.3 ps or 3 mV of its
///   limit (dlat_n's setup of D rising and dlat_r's recovery at 2 ps on the unsafe side still met
///   the 10 % push-out by 0.3 ps; dlat_r's removal 2 ps on the safe side glitched 3 mV past 0.1 of
///   the supply): a push-out boundary moves by picoseconds for a tenth of a picosecond of delay.
///   With 3 ps and with 4 ps every check and arc passed; 4 ps keeps a picosecond over what was
///   seen. Those three runs had ngspice's default gmin (1e-12 S; see the deck's gmin): with
///   gmin at 1e-15 S, as the characteriser runs, every check and arc passed at a 2 ps margin too:
///   the views and RC extractions of the latch branch at c04daa6 (a scratch clone, 124 s), and
///   the views regenerated at 4e96680 on `make char-netlists` of the merge 575bfb5 (here, 135 s;
///   4 ps: 150 s), run on 2026-12-18. With the characteriser's step bound at 15 ps (views
///   regenerated at 8b5f620, run here on the merge cb5e1f4) 2 ps missed one check (dlat_n's setup
///   of D rising lay more than 2 ps on the safe side: 2 ps under it Q still met the push-out, 218.3
///   against 219.1 ps) and 4 ps passed every check and arc (114 s): the margin is 4 ps.
/// - The slips: half or twice a value moves it by half or all of its size (the least setup or
///   hold there was 39.6 ps), setup and hold swapped by the width between them (over 100 ps),
///   D's rise and fall tables swapped by their difference (the planted swap, dlat_n's setup at
///   tt_027C_1v80, by 89 ps at this point).
/// A value off by more than the margin plus that distance is caught on either side: the test
/// plants one twice the margin (8 ps) off on each side of a setup and of a hold, and prints each
/// slip of the values it reads that this margin cannot see (where D's rise and fall checks lie
/// closer than the margin, a swap of the two is such a slip).
const MARGIN_NS: f64 = 0.004;

/// The start of every run's gate: this long in its transparent level (the operating point
/// stores the constrained pin's first value), then, where a check's edge needs it, the gate
/// moves to the level before that edge.
const GATE_PRE_EDGE_NS: f64 = 0.6;
/// The earliest start of a checked pin's edge: after the gate's move to its level before the
/// edge (where it moves) has ended.
const FIRST_EDGE_NS: f64 = 1.0;
/// Where a re-simulated arc's input moves while the gate is held.
const ARC_INPUT_NS: f64 = 1.5;
/// The checked gate edge's 50 % time in every constraint run and every GATE -> Q run.
const TC_NS: f64 = 3.0;
/// The run's end: every edge of a run must end by TC_NS + 1 ns; Q then has 2 ns to settle (the
/// characteriser's `settle_ns`, and more than ten times any D -> Q delay of the tables here).
const TSTOP_NS: f64 = 6.0;
/// ngspice's time step bound, ps: fixed for every run.
const TMAX_PS: f64 = 1.0;

/// A latch as issue 8 states it: its ports in the interface's order, its gate pin and the gate
/// level at which it is transparent, its reset pin (active low) if any.
struct Latch {
    name: &'static str,
    ports: &'static [&'static str],
    gate: &'static str,
    transparent_high: bool,
    reset: Option<&'static str>,
}

const LATCHES: [Latch; 3] = [
    Latch { name: "dlat_p", ports: &["D", "GATE", "Q", "VPWR", "VGND", "VPB", "VNB"], gate: "GATE", transparent_high: true, reset: None },
    Latch { name: "dlat_n", ports: &["D", "GATE_N", "Q", "VPWR", "VGND", "VPB", "VNB"], gate: "GATE_N", transparent_high: false, reset: None },
    Latch { name: "dlat_r", ports: &["D", "GATE", "RESET_B", "Q", "VPWR", "VGND", "VPB", "VNB"], gate: "GATE", transparent_high: true, reset: Some("RESET_B") },
];

const CORNERS: [&str; 2] = ["tt_027C_1v80", "ff_n40C_1v95"];

fn latch(name: &str) -> &'static Latch {
    LATCHES.iter().find(|l| l.name == name).unwrap_or_else(|| panic!("{name} is no latch of this bench"))
}

// ---------------------------------------------------------------------------------------------
// The specification's numbers, read from its files with the toml crate (not the product's types)

struct Numbers {
    process: String,
    temperature: f64,
    vdd: f64,
    load_pf: f64,
    resim_rel: f64,
    resim_abs_ns: f64,
    high_min: f64,
    low_max: f64,
    pushout_pct: f64,
    glitch_fraction: f64,
}

fn toml_file(rel: &str) -> toml::Value {
    let p = root().join(rel);
    let t = std::fs::read_to_string(&p).unwrap_or_else(|e| panic!("{}: {e}", p.display()));
    t.parse::<toml::Value>().unwrap_or_else(|e| panic!("{}: {e}", p.display()))
}

fn number(v: &toml::Value, path: &str) -> f64 {
    let mut x = v;
    for k in path.split('.') {
        x = x.get(k).unwrap_or_else(|| panic!("the specification has no {path}"));
    }
    x.as_float().or_else(|| x.as_integer().map(|i| i as f64)).unwrap_or_else(|| panic!("{path} is not a number"))
}

fn numbers(corner: &str) -> Numbers {
    let spec = toml_file("spec/lucil-spec.toml");
    let proj = toml_file("spec/lucil-project.toml");
    let c = spec["corner"].as_array().expect("[[corner]]").iter().find(|c| c["name"].as_str() == Some(corner)).unwrap_or_else(|| panic!("no corner {corner}"));
    assert_eq!(number(&spec, "liberty.delay_threshold_pct"), 50.0, "the bench measures delays at 50 %");
    assert_eq!((number(&spec, "liberty.slew_lower_pct"), number(&spec, "liberty.slew_upper_pct")), (20.0, 80.0), "the bench's ramps are 20-80 % times");
    let grid: Vec<f64> = spec["liberty"]["input_transition"].as_array().expect("input_transition").iter().map(|x| x.as_float().unwrap()).collect();
    assert!(grid.contains(&POINT_GATE_NS) && grid.contains(&POINT_PIN_NS), "the bench's point lies on the grid {grid:?}");
    Numbers {
        process: c["process"].as_str().expect("process").to_string(),
        temperature: number(c, "temperature"),
        vdd: number(c, "supply"),
        load_pf: number(&spec, "block_sdc.output_load"),
        resim_rel: number(&spec, "liberty.resim_tolerance_rel"),
        resim_abs_ns: number(&spec, "liberty.resim_tolerance_abs_ns"),
        high_min: number(&proj, "levels.high_min_fraction"),
        low_max: number(&proj, "levels.low_max_fraction"),
        pushout_pct: number(&proj, "latch_search.delay_pushout_pct"),
        glitch_fraction: number(&proj, "latch_search.glitch_fraction"),
    }
}

// ---------------------------------------------------------------------------------------------
// The Liberty: the checks and arcs of a latch, each at the bench's point

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
enum Kind {
    /// setup or recovery: the constrained edge must come this long before the gate edge.
    Setup,
    /// hold or removal: the constrained edge may come this long after the gate edge.
    Hold,
}

/// One check of the Liberty at the bench's point.
#[derive(Clone, Debug, PartialEq)]
struct Check {
    cell: String,
    pin: String,
    timing_type: String,
    kind: Kind,
    /// The gate edge the timing_type names: true for `_rising`.
    gate_rising: bool,
    /// The constrained pin's edge: true for the `rise_constraint` table.
    pin_rising: bool,
    value_ns: f64,
}

impl Check {
    fn name(&self) -> String {
        format!("{} {} {} ({} {})", self.cell, self.pin, self.timing_type, if self.pin_rising { "rise_constraint" } else { "fall_constraint" }, self.value_ns)
    }
}

/// A table's value at the grid point where its variable named `var_a` is `a` and `var_b` is `b`
/// (the template's `variable_1` and `variable_2` say which index is which); a point off the
/// table's grid is an error.
fn table_at(lib: &Group, t: &Group, var_a: &str, a: f64, var_b: &str, b: f64) -> Result<f64, String> {
    let template = t.args.first().ok_or_else(|| format!("{} names no template", t.name))?;
    let tg = lib.group("lu_table_template", template).ok_or_else(|| format!("no lu_table_template {template}"))?;
    let (v1, v2) = (tg.attr("variable_1").unwrap_or(""), tg.attr("variable_2").unwrap_or(""));
    let (x1, x2) = match (v1, v2) {
        (p, q) if p == var_a && q == var_b => (a, b),
        (p, q) if p == var_b && q == var_a => (b, a),
        _ => return Err(format!("template {template} has variables {v1}, {v2}; the bench wants {var_a} and {var_b}")),
    };
    let list = |n: &str| -> Result<Vec<Vec<f64>>, String> {
        let (_, args) = t.complex.iter().find(|(k, _)| k == n).ok_or_else(|| format!("{} has no {n}", t.name))?;
        args.iter().map(|s| s.split(',').map(|x| x.trim().parse::<f64>().map_err(|_| format!("{} {n}: '{x}' is not a number", t.name))).collect()).collect()
    };
    let (i1, i2, vals) = (list("index_1")?, list("index_2")?, list("values")?);
    if i1.len() != 1 || i2.len() != 1 {
        return Err(format!("{}: index_1 and index_2 must be one list each", t.name));
    }
    let at = |idx: &[f64], x: f64, n: &str| idx.iter().position(|v| (v - x).abs() < 1e-9).ok_or_else(|| format!("{}: {x} is not on its {n} {idx:?}", t.name));
    let (r, c) = (at(&i1[0], x1, "index_1")?, at(&i2[0], x2, "index_2")?);
    if vals.len() != i1[0].len() || vals.iter().any(|row| row.len() != i2[0].len()) {
        return Err(format!("{}: {} rows of values for a {} x {} index", t.name, vals.len(), i1[0].len(), i2[0].len()));
    }
    Ok(vals[r][c])
}

/// The constraint checks that the Liberty writes for `cell`, each at the bench's point. A latch
/// without its setup and hold (and dlat_r without its recovery and removal), or a check without
/// both tables (one for RESET_B: its release, `rise_constraint`), is an error.
fn checks(lib: &Group, cell: &str) -> Result<Vec<Check>, String> {
    let l = latch(cell);
    let c = lib.cell(cell).map_err(|e| format!("{e}"))?;
    let mut out = Vec::new();
    let mut pins = vec!["D"];
    pins.extend(l.reset);
    for pin in pins {
        let p = c.group("pin", pin).ok_or_else(|| format!("{cell} has no pin {pin}"))?;
        let mut kinds_seen = Vec::new();
        for t in p.groups_named("timing") {
            let tt = t.attr("timing_type").unwrap_or("").to_string();
            let (kind, rising) = match tt.as_str() {
                "setup_rising" | "recovery_rising" => (Kind::Setup, true),
                "setup_falling" | "recovery_falling" => (Kind::Setup, false),
                "hold_rising" | "removal_rising" => (Kind::Hold, true),
                "hold_falling" | "removal_falling" => (Kind::Hold, false),
                _ => continue,
            };
            let want_reset = Some(pin) == l.reset;
            if tt.starts_with("recovery") || tt.starts_with("removal") {
                if !want_reset {
                    return Err(format!("{cell} {pin}: {tt} on a pin that is no reset"));
                }
            } else if want_reset {
                return Err(format!("{cell} {pin}: {tt} on the reset pin (recovery and removal expected)"));
            }
            if t.attr("related_pin") != Some(l.gate) {
                return Err(format!("{cell} {pin} {tt}: related_pin {:?}, not {}", t.attr("related_pin"), l.gate));
            }
            let tables: Vec<(&str, bool)> = if want_reset { vec![("rise_constraint", true)] } else { vec![("rise_constraint", true), ("fall_constraint", false)] };
            for (tn, pin_rising) in tables {
                let g = t.groups_named(tn).next().ok_or_else(|| format!("{cell} {pin} {tt} has no {tn}"))?;
                let v = table_at(lib, g, "related_pin_transition", POINT_GATE_NS, "constrained_pin_transition", POINT_PIN_NS).map_err(|e| format!("{cell} {pin} {tt} {tn}: {e}"))?;
                out.push(Check { cell: cell.into(), pin: pin.into(), timing_type: tt.clone(), kind, gate_rising: rising, pin_rising, value_ns: v });
            }
            if want_reset && t.groups_named("fall_constraint").next().is_some() {
                return Err(format!("{cell} {pin} {tt}: a fall_constraint on an active-low reset (its assertion is no release)"));
            }
            kinds_seen.push(kind);
        }
        for k in [Kind::Setup, Kind::Hold] {
            match kinds_seen.iter().filter(|x| **x == k).count() {
                1 => {}
                n => return Err(format!("{cell} {pin}: {n} {k:?} checks against {} (one expected)", l.gate)),
            }
        }
    }
    Ok(out)
}

/// A delay arc of the Liberty at the bench's point: input transition POINT_PIN_NS (the arc's
/// input: D, the gate or the reset) and the block SDC's load.
#[derive(Clone, Debug, PartialEq)]
struct Arc {
    cell: String,
    related: String,
    timing_type: String,
    /// Q's edge: true for cell_rise.
    q_rising: bool,
    value_ns: f64,
}

fn arcs(lib: &Group, cell: &str, load_pf: f64) -> Result<Vec<Arc>, String> {
    let l = latch(cell);
    let c = lib.cell(cell).map_err(|e| format!("{e}"))?;
    let q = c.group("pin", "Q").ok_or_else(|| format!("{cell} has no pin Q"))?;
    let mut out = Vec::new();
    let mut wanted = vec![("D", vec![true, false]), (l.gate, vec![true, false])];
    if let Some(r) = l.reset {
        wanted.push((r, vec![false]));
    }
    for (rel, edges) in wanted {
        let ts: Vec<&Group> = q.groups_named("timing").filter(|t| t.attr("related_pin") == Some(rel)).collect();
        if ts.len() != 1 {
            return Err(format!("{cell} Q: {} timing groups related to {rel} (one expected)", ts.len()));
        }
        let t = ts[0];
        for qr in edges {
            let tn = if qr { "cell_rise" } else { "cell_fall" };
            let g = t.groups_named(tn).next().ok_or_else(|| format!("{cell} Q from {rel} has no {tn}"))?;
            let v = table_at(lib, g, "input_net_transition", POINT_PIN_NS, "total_output_net_capacitance", load_pf).map_err(|e| format!("{cell} Q from {rel} {tn}: {e}"))?;
            out.push(Arc { cell: cell.into(), related: rel.into(), timing_type: t.attr("timing_type").unwrap_or("").into(), q_rising: qr, value_ns: v });
        }
    }
    Ok(out)
}

// ---------------------------------------------------------------------------------------------
// Stimulus

/// A piecewise-linear source: its first level and its ramps (50 % time, level after, 20-80 %
/// time), each a linear full swing of 20-80 time / 0.6.
#[derive(Clone, Debug, PartialEq)]
struct Wave {
    v0: bool,
    ramps: Vec<(f64, bool, f64)>,
}

impl Wave {
    fn flat(v: bool) -> Wave {
        Wave { v0: v, ramps: vec![] }
    }
    fn to(mut self, t50: f64, v: bool, t2080: f64) -> Wave {
        self.ramps.push((t50, v, t2080));
        self
    }
    fn pwl(&self, vdd: f64) -> Result<String, String> {
        let lv = |b: bool| if b { vdd } else { 0.0 };
        let mut s = format!("pwl(0 {}", lv(self.v0));
        let (mut last_t, mut last_v) = (0.0, self.v0);
        for &(t50, v, tr) in &self.ramps {
            let full = tr / 0.6;
            let (a, b) = (t50 - full / 2.0, t50 + full / 2.0);
            if a <= last_t + 1e-6 || v == last_v {
                return Err(format!("a ramp at {t50} ns overlaps the one before or does not move ({self:?})"));
            }
            if b > TC_NS + 1.0 + 1e-9 {
                return Err(format!("a ramp at {t50} ns ends after {} ns, the last edge the run's window allows", TC_NS + 1.0));
            }
            write!(s, " {a:.6}n {} {b:.6}n {}", lv(last_v), lv(v)).unwrap();
            last_t = b;
            last_v = v;
        }
        s.push(')');
        Ok(s)
    }
}

/// What a run measures and how it is judged.
#[derive(Clone, Debug, PartialEq)]
enum Judge {
    /// Q must end at `new` by the time (1 + pushout) x the reference delay after the edge at
    /// `t_edge`; the reference run is `reference`.
    Captures { new: bool, t_edge: f64, reference: String },
    /// Q must never move from `held` by more than the glitch fraction.
    Holds { held: bool },
    /// A delay from an input's 50 % at `t_edge` to Q's first 50 % crossing after it, Q moving to
    /// `q_to`.
    Delay { t_edge: f64, q_to: bool },
}

#[derive(Clone, Debug, PartialEq)]
struct Run {
    cell: String,
    /// Waves of the cell's inputs by pin name.
    inputs: BTreeMap<String, Wave>,
    judge: Judge,
}

/// The gate's wave for an edge at TC_NS to `after` (its level after the edge) with the given
/// 20-80 % time: transparent from time 0, at the level before the edge from GATE_PRE_EDGE_NS
/// where that level differs.
fn gate_wave(l: &Latch, after: bool, tr: f64) -> Wave {
    let before = !after;
    let w = Wave::flat(l.transparent_high);
    let w = if before != l.transparent_high { w.to(GATE_PRE_EDGE_NS, before, tr) } else { w };
    w.to(TC_NS, after, tr)
}

/// The reference run of a capture: the gate held transparent, the constrained pin moved at
/// ARC_INPUT_NS (D to `new`; or RESET_B released with D high).
fn reference_run(l: &Latch, pin: &str, new: bool) -> Run {
    let mut inputs = BTreeMap::new();
    inputs.insert(l.gate.to_string(), Wave::flat(l.transparent_high));
    if pin == "D" {
        inputs.insert("D".into(), Wave::flat(!new).to(ARC_INPUT_NS, new, POINT_PIN_NS));
        if let Some(r) = l.reset {
            inputs.insert(r.into(), Wave::flat(true));
        }
    } else {
        inputs.insert("D".into(), Wave::flat(true));
        inputs.insert(pin.into(), Wave::flat(false).to(ARC_INPUT_NS, true, POINT_PIN_NS));
    }
    Run { cell: l.name.into(), inputs, judge: Judge::Delay { t_edge: ARC_INPUT_NS, q_to: new } }
}

fn reference_key(l: &Latch, pin: &str, new: bool) -> String {
    run_key(&reference_run(l, pin, new))
}

/// The constrained edge's 50 % time of a check run: `side` +1 is the safe side, -1 the other.
fn edge_time(c: &Check, side: f64) -> f64 {
    match c.kind {
        Kind::Setup => TC_NS - (c.value_ns + side * MARGIN_NS),
        Kind::Hold => TC_NS + (c.value_ns + side * MARGIN_NS),
    }
}

/// The run of a check at one side. D checks: D moves to `new` (rise_constraint: 1); setup: the
/// latch held the old value and must take the new one; hold: it must keep the old one. Reset
/// checks: D stays high, RESET_B is released (rises); recovery: the latch must leave reset and
/// take D; removal: it must stay in reset (Q low).
fn check_run(c: &Check, side: f64) -> Result<Run, String> {
    let l = latch(&c.cell);
    let t = edge_time(c, side);
    if t - POINT_PIN_NS / 0.6 / 2.0 < FIRST_EDGE_NS {
        return Err(format!("{}: its edge at {t:.4} ns starts before {FIRST_EDGE_NS} ns, the first the bench's window allows", c.name()));
    }
    let mut inputs = BTreeMap::new();
    inputs.insert(l.gate.to_string(), gate_wave(l, c.gate_rising, POINT_GATE_NS));
    let (new, pin) = if c.pin == "D" {
        inputs.insert("D".into(), Wave::flat(!c.pin_rising).to(t, c.pin_rising, POINT_PIN_NS));
        if let Some(r) = l.reset {
            inputs.insert(r.into(), Wave::flat(true));
        }
        (c.pin_rising, "D")
    } else {
        inputs.insert("D".into(), Wave::flat(true));
        inputs.insert(c.pin.clone(), Wave::flat(false).to(t, true, POINT_PIN_NS));
        (true, c.pin.as_str())
    };
    let judge = match c.kind {
        Kind::Setup => Judge::Captures { new, t_edge: t, reference: reference_key(l, pin, new) },
        Kind::Hold => Judge::Holds { held: !new },
    };
    let r = Run { cell: c.cell.clone(), inputs, judge };
    for w in r.inputs.values() {
        w.pwl(1.0)?;
    }
    Ok(r)
}

/// The run of a delay arc: D -> Q is the reference run; the gate's arc opens the gate at TC_NS
/// by the edge its timing_type names (`rising_edge`: rising), D having moved to Q's new level
/// at ARC_INPUT_NS while the gate was held at the level before that edge; the reset's `clear`
/// arc asserts RESET_B at ARC_INPUT_NS with D high and the gate transparent.
fn arc_run(a: &Arc) -> Result<Run, String> {
    let l = latch(&a.cell);
    if a.related == "D" {
        return Ok(reference_run(l, "D", a.q_rising));
    }
    let mut inputs = BTreeMap::new();
    let judge;
    if Some(a.related.as_str()) == l.reset {
        if a.timing_type != "clear" || a.q_rising {
            return Err(format!("{} Q from {}: timing_type {} {} (the reset clears Q)", a.cell, a.related, a.timing_type, if a.q_rising { "rising" } else { "falling" }));
        }
        inputs.insert(l.gate.to_string(), Wave::flat(l.transparent_high));
        inputs.insert("D".into(), Wave::flat(true));
        inputs.insert(a.related.clone(), Wave::flat(true).to(ARC_INPUT_NS, false, POINT_PIN_NS));
        judge = Judge::Delay { t_edge: ARC_INPUT_NS, q_to: false };
    } else {
        let after = match a.timing_type.as_str() {
            "rising_edge" => true,
            "falling_edge" => false,
            t => return Err(format!("{} Q from {}: timing_type {t} is no gate edge", a.cell, a.related)),
        };
        // Transparent from 0 with D at Q's old level; the gate at the level before the edge from
        // GATE_PRE_EDGE_NS; D to Q's new level at ARC_INPUT_NS; the edge at TC_NS.
        inputs.insert(l.gate.to_string(), gate_wave(l, after, POINT_PIN_NS));
        inputs.insert("D".into(), Wave::flat(!a.q_rising).to(ARC_INPUT_NS, a.q_rising, POINT_PIN_NS));
        if let Some(r) = l.reset {
            inputs.insert(r.into(), Wave::flat(true));
        }
        judge = Judge::Delay { t_edge: TC_NS, q_to: a.q_rising };
    }
    Ok(Run { cell: a.cell.clone(), inputs, judge })
}

// ---------------------------------------------------------------------------------------------
// The deck: every run of a corner as an instance of its own in one transient

struct Measured {
    qend: f64,
    qmax: f64,
    qmin: f64,
    /// Q's 50 % crossing (the last one in the judged direction for a capture, the first after
    /// the edge for a delay); None where Q never crossed.
    tq: Option<f64>,
}

fn deck(runs: &[(String, Run)], n: &Numbers, nets: &BTreeMap<String, PathBuf>) -> Result<String, String> {
    let mut d = String::new();
    writeln!(d, "* lucil: the latches' independent bench (crates/char/tests/latch_independent.rs), {} runs", runs.len()).unwrap();
    writeln!(d, ".lib models/sky130.lib.spice {}", n.process).unwrap();
    for cell in nets.keys() {
        writeln!(d, ".include {cell}.spice").unwrap();
    }
    writeln!(d, ".temp {}", n.temperature).unwrap();
    // gmin 1e-15 S, not ngspice's default 1e-12 S: dlat_r's shared tail node floats while
    // RESET_B is low, and its level at the release is set by the devices' leakage, which a
    // 1e-12 S gmin to ground on every junction rivals. Run here on 2026-12-18 (ngspice-45,
    // dlat_r's RC extraction of the latch generator's layout at tt_027C_1v80, RESET_B released
    // 169.8 ps before GATE's fall): Q's glitch 0.184 V at the default, 0.157 V at 1e-15 S (0.156 V with a
    // 10 ps step bound) - a removal about 2 ps later at the default.
    writeln!(d, ".option reltol=1e-3 gmin=1e-15").unwrap();
    writeln!(d, "vpwr vpwr 0 {}", n.vdd).unwrap();
    let half = n.vdd / 2.0;
    let mut meas = String::new();
    for (i, (_, r)) in runs.iter().enumerate() {
        let l = latch(&r.cell);
        let mut conns = Vec::new();
        for p in l.ports {
            conns.push(match *p {
                "VPWR" | "VPB" => "vpwr".to_string(),
                "VGND" | "VNB" => "0".to_string(),
                "Q" => format!("q{i}"),
                pin => {
                    let w = r.inputs.get(pin).ok_or_else(|| format!("run {i}: no wave for {pin}"))?;
                    writeln!(d, "v{}{i} {}{i} 0 {}", pin.to_lowercase(), pin.to_lowercase(), w.pwl(n.vdd)?).unwrap();
                    format!("{}{i}", pin.to_lowercase())
                }
            });
        }
        writeln!(d, "x{i} {} {}", conns.join(" "), r.cell).unwrap();
        writeln!(d, "cq{i} q{i} 0 {}p", n.load_pf).unwrap();
        writeln!(meas, ".meas tran qend{i} find v(q{i}) at={TSTOP_NS}n").unwrap();
        writeln!(meas, ".meas tran qmax{i} max v(q{i}) from=0 to={TSTOP_NS}n").unwrap();
        writeln!(meas, ".meas tran qmin{i} min v(q{i}) from=0 to={TSTOP_NS}n").unwrap();
        match &r.judge {
            Judge::Captures { new, .. } => {
                writeln!(meas, ".meas tran tq{i} when v(q{i})={half} {}=last", if *new { "rise" } else { "fall" }).unwrap();
            }
            Judge::Delay { t_edge, q_to } => {
                writeln!(meas, ".meas tran tq{i} when v(q{i})={half} td={t_edge}n {}=1", if *q_to { "rise" } else { "fall" }).unwrap();
            }
            Judge::Holds { .. } => {}
        }
    }
    d.push_str(&meas);
    writeln!(d, ".tran {TMAX_PS}p {TSTOP_NS}n 0 {TMAX_PS}p").unwrap();
    writeln!(d, ".end").unwrap();
    Ok(d)
}

/// `name = value` lines of ngspice's output; a failed measurement reads as None.
fn read_meas(text: &str) -> BTreeMap<String, Option<f64>> {
    let mut m = BTreeMap::new();
    for line in text.lines() {
        if let Some((k, v)) = line.split_once('=') {
            let k = k.trim();
            if k.is_empty() || !k.chars().all(|c| c.is_ascii_alphanumeric()) {
                continue;
            }
            let first = v.split_whitespace().next().unwrap_or("");
            if let Ok(x) = first.parse::<f64>() {
                m.insert(k.to_ascii_lowercase(), Some(x));
            } else if first.eq_ignore_ascii_case("failed") {
                m.insert(k.to_ascii_lowercase(), None);
            }
        }
    }
    m
}

/// The netlists: the RC extractions of `make char-netlists` in `dir`, each with resistors and
/// its ports in the interface's order; a missing or unreadable one is an error.
fn netlists_in(dir: &Path) -> Result<BTreeMap<String, PathBuf>, String> {
    let mut m = BTreeMap::new();
    for l in &LATCHES {
        let p = dir.join(format!("{}.spice", l.name));
        if !p.is_file() {
            return Err(format!("{} is missing: the bench reads the RC-extracted netlists that `make char-netlists` writes", p.display()));
        }
        let s = lucil_geom::spice::read_rc_subckt(&p, Some(l.name)).map_err(|e| format!("{}: {e:#}", p.display()))?;
        s.check_port_order(l.ports).map_err(|e| format!("{}: {e:#}", p.display()))?;
        m.insert(l.name.to_string(), p);
    }
    Ok(m)
}

/// The netlists of the committed Liberty's test: `$LUCIL_CHAR_NETLISTS` (as `make test` sets
/// it), else build/char/extract under the repository (where `make char-netlists` writes them).
fn extracted_netlists() -> BTreeMap<String, PathBuf> {
    let dir = std::env::var_os("LUCIL_CHAR_NETLISTS").map(PathBuf::from).unwrap_or_else(|| root().join("build/char/extract"));
    netlists_in(&dir).unwrap_or_else(|e| panic!("{e}"))
}

/// The labs' hand-written schematics as the case Liberty was written from them (no resistance or
/// capacitance; tests/cases/char/latch_independent, README there), each with its ports in the
/// interface's order.
fn schematic_netlists() -> BTreeMap<String, PathBuf> {
    let mut m = BTreeMap::new();
    for l in &LATCHES {
        let p = root().join(format!("tests/cases/char/latch_independent/{}.spice", l.name));
        let s = lucil_geom::spice::read_mos_subckt(&p, Some(l.name)).unwrap_or_else(|e| panic!("{}: {e:#}", p.display()));
        s.check_port_order(l.ports).unwrap_or_else(|e| panic!("{}: {e:#}", p.display()));
        m.insert(l.name.to_string(), p);
    }
    m
}

/// Run every run of one corner in one ngspice process; the measurements by run key.
fn simulate(dir: &Path, corner: &str, runs: &[(String, Run)], nets: &BTreeMap<String, PathBuf>) -> BTreeMap<String, Measured> {
    let n = numbers(corner);
    let d = dir.join(format!("run-{corner}"));
    std::fs::create_dir_all(&d).unwrap();
    std::os::unix::fs::symlink(lucil_char::models::combined_lib().unwrap().parent().unwrap(), d.join("models")).unwrap();
    for (cell, p) in nets {
        std::fs::copy(p, d.join(format!("{cell}.spice"))).unwrap();
    }
    let text = deck(runs, &n, nets).unwrap_or_else(|e| panic!("{corner}: {e}"));
    std::fs::write(d.join("latches.sp"), &text).unwrap();
    let t0 = Instant::now();
    let mut cmd = lucil_signoff::tools::ngspice_batch(&d, "latches.sp").unwrap();
    let (code, out) = lucil_signoff::tools::run_captured(&mut cmd, &d, "ngspice").expect("ngspice runs and ends within the tools' stop");
    println!("latch bench {corner}: one ngspice process, {} instances, {:.1} s", runs.len(), t0.elapsed().as_secs_f64());
    assert!(code == 0 && !out.contains("could not find a valid modelname"), "{corner}: ngspice exited {code}:\n{out}");
    let m = read_meas(&out);
    let mut res = BTreeMap::new();
    for (i, (key, _)) in runs.iter().enumerate() {
        let g = |k: &str| -> f64 { m.get(&format!("{k}{i}")).copied().flatten().unwrap_or_else(|| panic!("{corner} {key}: the deck's {k}{i} is missing")) };
        res.insert(key.clone(), Measured { qend: g("qend"), qmax: g("qmax"), qmin: g("qmin"), tq: m.get(&format!("tq{i}")).copied().flatten().map(|s| s * 1e9) });
    }
    res
}

// ---------------------------------------------------------------------------------------------
// Verdicts

#[derive(Clone, Debug)]
struct Outcome {
    /// Whether the run is right by the criterion.
    right: bool,
    /// What was seen, in words.
    seen: String,
}

fn outcome(run: &Run, m: &Measured, all: &BTreeMap<String, Measured>, n: &Numbers) -> Outcome {
    let level = |v: f64| if v >= n.high_min * n.vdd { Some(true) } else if v <= n.low_max * n.vdd { Some(false) } else { None };
    match &run.judge {
        Judge::Captures { new, t_edge, reference } => {
            let r = all.get(reference).unwrap_or_else(|| panic!("no reference run {reference}"));
            let d_ref = r.tq.map(|t| t - ARC_INPUT_NS).unwrap_or_else(|| panic!("the reference run {reference}: Q never crossed 50 %"));
            let limit = d_ref * (1.0 + n.pushout_pct / 100.0);
            let ends = level(m.qend) == Some(*new);
            let delay = m.tq.map(|t| t - t_edge);
            let in_time = delay.map_or(false, |d| d <= limit);
            let seen = format!(
                "Q ends at {:.3} V, delay {} ps (limit {:.1} ps)",
                m.qend,
                delay.map_or("none (no crossing)".to_string(), |d| format!("{:.1}", d * 1e3)),
                limit * 1e3
            );
            Outcome { right: ends && in_time, seen }
        }
        Judge::Holds { held } => {
            let g = n.glitch_fraction * n.vdd;
            let moved = if *held { n.vdd - m.qmin } else { m.qmax };
            Outcome { right: moved <= g, seen: format!("Q moved {:.3} V from its held level (limit {:.3} V), ends at {:.3} V", moved, g, m.qend) }
        }
        Judge::Delay { t_edge, .. } => Outcome { right: m.tq.is_some(), seen: m.tq.map_or("no crossing".into(), |t| format!("{:.2} ps", (t - t_edge) * 1e3)) },
    }
}

fn run_key(r: &Run) -> String {
    format!("{r:?}")
}

/// The bench over one corner's Liberty files (several: the committed one and damaged copies),
/// all runs in one ngspice process: for each file, the verdict of every check and arc (name,
/// pass, words).
fn bench(dir: &Path, corner: &str, libs: &[(String, PathBuf)], nets: &BTreeMap<String, PathBuf>) -> BTreeMap<String, Vec<(String, bool, String)>> {
    let n = numbers(corner);
    let mut runs: Vec<(String, Run)> = Vec::new();
    let add = |r: Run, runs: &mut Vec<(String, Run)>| -> String {
        let k = run_key(&r);
        if !runs.iter().any(|(x, _)| *x == k) {
            runs.push((k.clone(), r));
        }
        k
    };
    // per library: (what, plan) where plan is either a check's two runs or an arc's run
    enum Plan {
        Check(Check, String, String),
        Arc(Arc, String),
        Broken(String),
    }
    let mut plans: Vec<(String, Vec<Plan>)> = Vec::new();
    for (tag, path) in libs {
        let mut v = Vec::new();
        let lib = match liberty::read(path) {
            Ok(l) => l,
            Err(e) => {
                plans.push((tag.clone(), vec![Plan::Broken(format!("{e:#}"))]));
                continue;
            }
        };
        for l in &LATCHES {
            for p in ["D"].iter().copied().chain(l.reset) {
                for new in [true, false] {
                    if p != "D" && !new {
                        continue;
                    }
                    // a capture's reference run: the gate held transparent
                    add(reference_run(l, p, new), &mut runs);
                }
            }
            match checks(&lib, l.name) {
                Ok(cs) => {
                    for c in cs {
                        match (check_run(&c, 1.0), check_run(&c, -1.0)) {
                            (Ok(a), Ok(b)) => {
                                let (ka, kb) = (add(a, &mut runs), add(b, &mut runs));
                                v.push(Plan::Check(c, ka, kb));
                            }
                            (Err(e), _) | (_, Err(e)) => v.push(Plan::Broken(format!("{}: {e}", c.name()))),
                        }
                    }
                }
                Err(e) => v.push(Plan::Broken(e)),
            }
            match arcs(&lib, l.name, n.load_pf) {
                Ok(arcs) => {
                    for a in arcs {
                        match arc_run(&a) {
                            Ok(r) => {
                                let k = add(r, &mut runs);
                                v.push(Plan::Arc(a, k));
                            }
                            Err(e) => v.push(Plan::Broken(e)),
                        }
                    }
                }
                Err(e) => v.push(Plan::Broken(e)),
            }
        }
        plans.push((tag.clone(), v));
    }
    let m = simulate(dir, corner, &runs, nets);
    let run_of = |k: &str| &runs.iter().find(|(x, _)| x == k).unwrap().1;
    let mut out = BTreeMap::new();
    for (tag, v) in plans {
        let mut verdicts = Vec::new();
        for p in v {
            match p {
                Plan::Broken(e) => verdicts.push((format!("{corner} {tag}"), false, format!("cannot be judged: {e}"))),
                Plan::Check(c, ka, kb) => {
                    let safe = outcome(run_of(&ka), &m[&ka], &m, &n);
                    let other = outcome(run_of(&kb), &m[&kb], &m, &n);
                    let pass = safe.right && !other.right;
                    let words = format!(
                        "value {:.1} ps; {:.1} ps on the safe side: {} ({}); {:.1} ps on the other: {} ({})",
                        c.value_ns * 1e3,
                        (c.value_ns + MARGIN_NS) * 1e3,
                        if safe.right { "right" } else { "WRONG" },
                        safe.seen,
                        (c.value_ns - MARGIN_NS) * 1e3,
                        if other.right { "RIGHT" } else { "wrong" },
                        other.seen
                    );
                    verdicts.push((format!("{corner} {}", c.name()), pass, words));
                }
                Plan::Arc(a, k) => {
                    let r = run_of(&k);
                    let t_edge = match r.judge {
                        Judge::Delay { t_edge, .. } => t_edge,
                        _ => unreachable!(),
                    };
                    let sim = m[&k].tq.map(|t| t - t_edge);
                    let tol = |x: f64| f64::max(n.resim_rel * x.abs(), n.resim_abs_ns);
                    let pass = sim.map_or(false, |s| (s - a.value_ns).abs() <= tol(a.value_ns));
                    let name = format!("{corner} {} {} -> Q {} ({})", a.cell, a.related, if a.q_rising { "cell_rise" } else { "cell_fall" }, a.timing_type);
                    let words = format!("Liberty {:.2} ps, bench {}", a.value_ns * 1e3, sim.map_or("none (Q never crossed)".into(), |s| format!("{:.2} ps", s * 1e3)));
                    verdicts.push((name, pass, words));
                }
            }
        }
        out.insert(tag, verdicts);
    }
    out
}

fn print_verdicts(tag: &str, v: &[(String, bool, String)]) {
    for (name, pass, words) in v {
        println!("{tag}: {name}: {} — {words}", if *pass { "pass" } else { "FAIL" });
    }
}

/// The slips that no bench can see at this point with this margin, in words: a value within
/// twice the margin of zero (its half or double lies within the margin of it), D's rise and fall
/// tables of a check within the margin of each other, a setup within the margin of the hold of
/// the same edge. Printed by the test; the planted slips lie where each is visible.
fn not_visible(cs: &[Check]) -> Vec<String> {
    let mut out = Vec::new();
    for c in cs {
        if c.value_ns.abs() <= 2.0 * MARGIN_NS {
            out.push(format!("{}: half or twice it lies within {} ps of it", c.name(), MARGIN_NS * 1e3));
        }
        if c.pin_rising {
            if let Some(f) = cs.iter().find(|x| x.cell == c.cell && x.pin == c.pin && x.timing_type == c.timing_type && !x.pin_rising) {
                if (c.value_ns - f.value_ns).abs() <= MARGIN_NS {
                    out.push(format!("{} and its fall_constraint ({} ns): rise and fall swapped would not be seen", c.name(), f.value_ns));
                }
            }
        }
        if c.kind == Kind::Setup {
            if let Some(h) = cs.iter().find(|x| x.cell == c.cell && x.pin == c.pin && x.kind == Kind::Hold && x.pin_rising == c.pin_rising) {
                if (c.value_ns - h.value_ns).abs() <= MARGIN_NS {
                    out.push(format!("{} and {}: setup and hold swapped would not be seen", c.name(), h.name()));
                }
            }
        }
    }
    out
}

// ---------------------------------------------------------------------------------------------
// The tests

/// The planted patches (patches/, each a deliberate test bug applied to a copy of the case
/// Liberty of tests/cases/char/latch_independent), the corner of the file each damages, and the
/// checks the bench must fail on that copy (by the start of their names as `Check::name` writes
/// them).
const PLANTED: [(&str, &str, &[&str]); 14] = [
    // half and twice, on each kind of check
    ("latch-dlat_p-setup-halved.patch", "tt_027C_1v80", &["dlat_p D setup_falling (rise_constraint"]),
    ("latch-dlat_n-hold-doubled.patch", "tt_027C_1v80", &["dlat_n D hold_rising (fall_constraint"]),
    ("latch-dlat_r-recovery-halved.patch", "tt_027C_1v80", &["dlat_r RESET_B recovery_falling (rise_constraint"]),
    ("latch-dlat_p-hold-halved-ff.patch", "ff_n40C_1v95", &["dlat_p D hold_falling (rise_constraint"]),
    ("latch-dlat_n-setup-doubled-ff.patch", "ff_n40C_1v95", &["dlat_n D setup_rising (rise_constraint"]),
    ("latch-dlat_r-removal-doubled-ff.patch", "ff_n40C_1v95", &["dlat_r RESET_B removal_falling (rise_constraint"]),
    // setup and hold swapped: each of the four tables now judged as the other check
    (
        "latch-dlat_p-setup-hold-swapped.patch",
        "tt_027C_1v80",
        &["dlat_p D hold_falling (rise_constraint", "dlat_p D hold_falling (fall_constraint", "dlat_p D setup_falling (rise_constraint", "dlat_p D setup_falling (fall_constraint"],
    ),
    // D's rise and fall tables swapped
    ("latch-dlat_n-rise-fall-swapped.patch", "tt_027C_1v80", &["dlat_n D setup_rising (rise_constraint", "dlat_n D setup_rising (fall_constraint"]),
    // a check written on the wrong gate edge (the opening one)
    ("latch-dlat_r-setup-wrong-gate-edge.patch", "tt_027C_1v80", &["dlat_r D setup_rising (rise_constraint", "dlat_r D setup_rising (fall_constraint"]),
    ("latch-dlat_n-hold-wrong-gate-edge.patch", "tt_027C_1v80", &["dlat_n D hold_falling (rise_constraint", "dlat_n D hold_falling (fall_constraint"]),
    // the margin: a value twice the margin off, on each side, for a setup and a hold
    ("latch-dlat_p-setup-8ps-early.patch", "tt_027C_1v80", &["dlat_p D setup_falling (fall_constraint"]),
    ("latch-dlat_p-setup-8ps-late.patch", "tt_027C_1v80", &["dlat_p D setup_falling (fall_constraint"]),
    ("latch-dlat_p-hold-8ps-early.patch", "ff_n40C_1v95", &["dlat_p D hold_falling (fall_constraint"]),
    ("latch-dlat_p-hold-8ps-late.patch", "ff_n40C_1v95", &["dlat_p D hold_falling (fall_constraint"]),
];

/// The case Liberty that lucil's characteriser wrote from the labs' schematics (its
/// `latch_schematics` example), kept with those schematics in tests/cases/char/latch_independent.
fn case_lib(corner: &str) -> PathBuf {
    root().join(format!("tests/cases/char/latch_independent/lucil_{corner}.lib"))
}

fn committed_lib(corner: &str) -> PathBuf {
    root().join(format!("views/lib/lucil_{corner}.lib"))
}

/// The bench at both corners (two ngspice processes at once) on `nets`: the Liberty of
/// `lib(corner)` and, at each corner, copies of it with the planted patches of that corner; the
/// verdicts printed; the misses (a check or arc of the unpatched file that fails, a planted slip
/// that passes) returned.
fn prove(tag: &str, lib: fn(&str) -> PathBuf, nets: &BTreeMap<String, PathBuf>, planted: &[(&str, &str, &[&str])]) -> Vec<String> {
    let t0 = Instant::now();
    let dir = run_dir(tag);
    let results: Vec<(String, BTreeMap<String, Vec<(String, bool, String)>>)> = std::thread::scope(|s| {
        let hs: Vec<_> = CORNERS
            .iter()
            .map(|corner| {
                let dir = &dir;
                s.spawn(move || {
                    let mut libs = vec![("unpatched".to_string(), lib(corner))];
                    for (patch, c, _) in planted.iter().filter(|(_, c, _)| c == corner) {
                        let copy = lucil_testsupport::patched_copy(&lib(c), patch, &dir.join(format!("damaged-{patch}")));
                        libs.push((patch.to_string(), copy));
                    }
                    (corner.to_string(), bench(dir, corner, &libs, nets))
                })
            })
            .collect();
        hs.into_iter().map(|h| h.join().unwrap()).collect()
    });
    let mut misses = Vec::new();
    for (corner, per_lib) in &results {
        let base = &per_lib["unpatched"];
        print_verdicts(&format!("{corner} {}", lib(corner).display()), base);
        misses.extend(base.iter().filter(|(_, p, _)| !p).map(|(n, _, w)| format!("{n}: {w}")));
        if base.len() < 3 * 8 {
            misses.push(format!("{corner}: only {} verdicts", base.len()));
        }
        let l = liberty::read(&lib(corner)).unwrap();
        for x in &LATCHES {
            for w in not_visible(&checks(&l, x.name).unwrap_or_default()) {
                println!("{corner}: not visible at the bench's point with a margin of {} ps: {w}", MARGIN_NS * 1e3);
            }
        }
        for (patch, c, names) in planted.iter().filter(|(_, c, _)| c == corner) {
            let v = &per_lib[*patch];
            // the planted checks' verdicts, and any other that failed on the copy
            let shown: Vec<(String, bool, String)> = v.iter().filter(|(n, p, _)| !p || names.iter().any(|w| n.starts_with(&format!("{c} {w}")))).cloned().collect();
            print_verdicts(&format!("{c} {patch}"), &shown);
            for want in *names {
                match v.iter().find(|(n, _, _)| n.starts_with(&format!("{c} {want}"))) {
                    None => misses.push(format!("{patch}: the bench judged no check {want}")),
                    Some(hit) if hit.1 => misses.push(format!("{patch}: the planted slip in {want} was not caught ({})", hit.2)),
                    Some(_) => {}
                }
            }
        }
    }
    println!("latch bench ({tag}): {:.1} s in all", t0.elapsed().as_secs_f64());
    let _ = std::fs::remove_dir_all(&dir);
    misses
}

/// The committed Liberty's latches on the RC-extracted netlists of `make char-netlists`: every
/// check at both sides of its margin, every arc within the resim tolerance.
// Proves (spec/inventory-status.toml): view.setup_hold_arcs.
#[test]
fn the_committed_latch_checks_and_arcs_agree_with_an_independent_bench() {
    let misses = prove("latch-indep", committed_lib, &extracted_netlists(), &[]);
    assert!(misses.is_empty(), "{} miss(es):\n{}", misses.len(), misses.join("\n"));
}

/// The bench's power, on the netlists the characteriser's case Liberty was written from (the
/// labs' schematics): that Liberty passes, and each planted slip on a copy of it is caught.
// Proves (spec/inventory-status.toml): view.setup_hold_arcs.
#[test]
fn the_bench_passes_the_characterisers_case_liberty_and_catches_each_planted_slip() {
    let misses = prove("latch-indep-case", case_lib, &schematic_netlists(), &PLANTED);
    assert!(misses.is_empty(), "{} miss(es):\n{}", misses.len(), misses.join("\n"));
}

/// A small Liberty of dlat_r alone, written here (its values are no figure of any run): the
/// reader's cases below damage it one way each.
const SMALL_LIB: &str = r#"library (small) {
    lu_table_template ("vio") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("del") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("dlat_r") {
        pin ("D") {
            timing () {
                fall_constraint ("vio") {
                    index_1("0.05, 0.2");
                    index_2("0.05, 0.2");
                    values("0.11, 0.12", "0.13, 0.14");
                }
                related_pin : "GATE";
                rise_constraint ("vio") {
                    index_1("0.05, 0.2");
                    index_2("0.05, 0.2");
                    values("0.21, 0.22", "0.23, 0.24");
                }
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio") {
                    index_1("0.05, 0.2");
                    index_2("0.05, 0.2");
                    values("-0.11, -0.12", "-0.13, -0.14");
                }
                related_pin : "GATE";
                rise_constraint ("vio") {
                    index_1("0.05, 0.2");
                    index_2("0.05, 0.2");
                    values("-0.21, -0.22", "-0.23, -0.24");
                }
                timing_type : "hold_falling";
            }
        }
        pin ("RESET_B") {
            timing () {
                related_pin : "GATE";
                rise_constraint ("vio") {
                    index_1("0.05, 0.2");
                    index_2("0.05, 0.2");
                    values("0.31, 0.32", "0.33, 0.34");
                }
                timing_type : "recovery_falling";
            }
            timing () {
                related_pin : "GATE";
                rise_constraint ("vio") {
                    index_1("0.05, 0.2");
                    index_2("0.05, 0.2");
                    values("-0.31, -0.32", "-0.33, -0.34");
                }
                timing_type : "removal_falling";
            }
        }
    }
}
"#;

fn small(text: &str) -> Result<Vec<Check>, String> {
    let lib = liberty::parse(text).map_err(|e| format!("{e:#}"))?;
    checks(&lib, "dlat_r")
}

#[test]
fn the_bench_reads_each_check_at_its_point_and_refuses_a_liberty_it_cannot_judge() {
    let cs = small(SMALL_LIB).unwrap();
    let got: Vec<(String, bool, f64)> = cs.iter().map(|c| (c.timing_type.clone(), c.pin_rising, c.value_ns)).collect();
    // row: the gate's transition (related_pin_transition, variable_1), column: the pin's
    let want = [("setup_falling", true, 0.21), ("setup_falling", false, 0.11), ("hold_falling", true, -0.21), ("hold_falling", false, -0.11), ("recovery_falling", true, 0.31), ("removal_falling", true, -0.31)];
    assert_eq!(got.len(), want.len(), "{got:?}");
    for (g, w) in got.iter().zip(want) {
        assert_eq!((g.0.as_str(), g.1, g.2), w, "{got:?}");
    }
    assert!(cs.iter().all(|c| !c.gate_rising));
    // the template's variables in the other order: the same table read the other way round
    let swapped = SMALL_LIB.replacen("variable_1 : \"related_pin_transition\";\n        variable_2 : \"constrained_pin_transition\";", "variable_1 : \"constrained_pin_transition\";\n        variable_2 : \"related_pin_transition\";", 1);
    assert_ne!(swapped, SMALL_LIB);
    let t: Vec<f64> = small(&swapped.replace("\"0.21, 0.22\", \"0.23, 0.24\"", "\"0.21, 0.23\", \"0.22, 0.24\"")).unwrap().iter().map(|c| c.value_ns).collect();
    assert_eq!(t[0], 0.21);
    // each damage is refused, with words that name it
    let cases: [(&str, String, &str); 8] = [
        ("hold removed", SMALL_LIB.replacen("timing_type : \"hold_falling\";", "timing_type : \"min_pulse_width\";", 1), "0 Hold checks"),
        ("setup twice", SMALL_LIB.replacen("hold_falling", "setup_falling", 1), "2 Setup checks"),
        ("a table removed", SMALL_LIB.replacen("fall_constraint (\"vio\")", "fall_power (\"vio\")", 1), "has no fall_constraint"),
        ("a value garbled", SMALL_LIB.replacen("0.21, 0.22", "0.21, x.22", 1), "is not a number"),
        ("the point off the grid", SMALL_LIB.replace("index_1(\"0.05, 0.2\")", "index_1(\"0.06, 0.2\")"), "is not on its index_1"),
        ("the wrong related pin", SMALL_LIB.replacen("related_pin : \"GATE\";", "related_pin : \"D\";", 1), "related_pin"),
        ("a fall_constraint on the reset", SMALL_LIB.replacen("                rise_constraint (\"vio\") {\n                    index_1(\"0.05, 0.2\");\n                    index_2(\"0.05, 0.2\");\n                    values(\"0.31", "                fall_constraint (\"vio\") {\n                    index_1(\"0.05, 0.2\");\n                    index_2(\"0.05, 0.2\");\n                    values(\"0.9, 0.9\", \"0.9, 0.9\");\n                }\n                rise_constraint (\"vio\") {\n                    index_1(\"0.05, 0.2\");\n                    index_2(\"0.05, 0.2\");\n                    values(\"0.31", 1), "a fall_constraint on an active-low reset"),
        ("the cell missing", SMALL_LIB.replace("cell (\"dlat_r\")", "cell (\"dlat_x\")"), "no cell dlat_r"),
    ];
    for (what, text, words) in cases {
        assert_ne!(text, SMALL_LIB, "{what}: the damage did not apply");
        let e = small(&text).expect_err(what);
        assert!(e.contains(words), "{what}: {e}");
    }
    // a check whose value puts its edge outside the bench's window cannot be run
    let mut far = cs[0].clone();
    far.value_ns = 2.5;
    assert!(check_run(&far, 1.0).unwrap_err().contains("starts before"), "a setup of 2.5 ns");
    far.kind = Kind::Hold;
    far.value_ns = 1.0;
    assert!(check_run(&far, 1.0).unwrap_err().contains("ends after"), "a hold of 1 ns");
    // the netlists: a folder without them is refused, naming the file and the make target
    let d = run_dir("latch-indep-nets");
    let e = netlists_in(&d).unwrap_err();
    assert!(e.contains("dlat_p.spice is missing") && e.contains("make char-netlists"), "{e}");
    // one without resistors (the lab's schematic) is refused
    for l in &LATCHES {
        std::fs::copy(root().join(format!("labs/{0}/{0}.spice", l.name)), d.join(format!("{}.spice", l.name))).unwrap();
    }
    assert!(netlists_in(&d).is_err());
    let _ = std::fs::remove_dir_all(&d);
}

fn numbers_for_judging() -> Numbers {
    Numbers { process: "tt".into(), temperature: 27.0, vdd: 1.8, load_pf: 0.005, resim_rel: 0.05, resim_abs_ns: 0.002, high_min: 0.9, low_max: 0.1, pushout_pct: 10.0, glitch_fraction: 0.1 }
}

/// The judge's limits, each at the limit and just past it on each side: the level Q ends at, the
/// delay against the reference's pushed-out delay, the move from the held level (both held
/// levels), and no crossing at all.
#[test]
fn each_judged_limit_holds_at_its_value_and_fails_just_past_it() {
    let n = numbers_for_judging();
    let l = latch("dlat_p");
    let reference = reference_run(l, "D", true);
    let rk = run_key(&reference);
    let mut all = BTreeMap::new();
    // reference delay 0.100 ns: the limit is 0.110 ns
    all.insert(rk.clone(), Measured { qend: 1.8, qmax: 1.8, qmin: 0.0, tq: Some(ARC_INPUT_NS + 0.100) });
    let cap = Run { cell: "dlat_p".into(), inputs: BTreeMap::new(), judge: Judge::Captures { new: true, t_edge: 2.9, reference: rk.clone() } };
    let m = |qend: f64, tq: Option<f64>| Measured { qend, qmax: qend, qmin: 0.0, tq };
    let right = |x: &Measured| outcome(&cap, x, &all, &n).right;
    assert!(right(&m(1.8, Some(2.9 + 0.1099))));
    assert!(!right(&m(1.8, Some(2.9 + 0.1101))), "a delay just past the pushout");
    assert!(right(&m(0.9 * 1.8 + 1e-6, Some(2.95))));
    assert!(!right(&m(0.9 * 1.8 - 1e-3, Some(2.95))), "Q ending just below the high level");
    assert!(!right(&m(1.8, None)), "no crossing");
    let cap0 = Run { judge: Judge::Captures { new: false, t_edge: 2.9, reference: rk.clone() }, ..cap.clone() };
    assert!(outcome(&cap0, &m(0.1 * 1.8 - 1e-6, Some(2.95)), &all, &n).right);
    assert!(!outcome(&cap0, &m(0.1 * 1.8 + 1e-3, Some(2.95)), &all, &n).right, "Q ending just above the low level");
    for held in [false, true] {
        let h = Run { cell: "dlat_p".into(), inputs: BTreeMap::new(), judge: Judge::Holds { held } };
        let moved = |d: f64| if held { Measured { qend: 1.8, qmax: 1.8, qmin: 1.8 - d, tq: None } } else { Measured { qend: 0.0, qmax: d, qmin: 0.0, tq: None } };
        assert!(outcome(&h, &moved(0.18 - 1e-4), &all, &n).right, "held {held}: a move just inside the glitch fraction");
        assert!(!outcome(&h, &moved(0.18 + 1e-4), &all, &n).right, "held {held}: a move just past the glitch fraction");
    }
    // a check's two sides: the safe one earlier for a setup, later for a hold
    let c = Check { cell: "dlat_p".into(), pin: "D".into(), timing_type: "setup_falling".into(), kind: Kind::Setup, gate_rising: false, pin_rising: true, value_ns: 0.1 };
    assert!(edge_time(&c, 1.0) < edge_time(&c, -1.0));
    assert!((edge_time(&c, -1.0) - edge_time(&c, 1.0) - 2.0 * MARGIN_NS).abs() < 1e-12);
    let h = Check { kind: Kind::Hold, timing_type: "hold_falling".into(), ..c.clone() };
    assert!(edge_time(&h, 1.0) > edge_time(&h, -1.0));
}
