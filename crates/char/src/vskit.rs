//! `lucil vs-kit --all`: every Lucil cell of the registry with the `vs_kit` gate beside its kit
//! counterpart (spec/lucil-cells.toml, `kit`; the Lucil specification, section 10), all measured
//! by one ngspice bench in one run: one deck a corner at the lab corners, holding every cell and
//! every counterpart on its Magic-extracted netlist. The report (reports/vs_kit.md) gives, cell
//! by cell:
//! - cells with an arc: delay, transition, switching and internal energy, input capacitance and
//!   leakage at the block SDC's input transition and output load, and the FO4 delay (the mean of
//!   the rising and falling delay with a load of four times the cell's own mean input
//!   capacitance, measured in the same deck: `bench::Point::fo4_of`);
//! - tie cells (no inputs): the output's level while it sources and sinks the project's stated
//!   current, the current at which it reaches its `[levels]` limit, and leakage; the kit's
//!   counterpart with two outputs (conb_1) is judged on the output of the same name;
//! - cells without devices (tap, fillers): the device count of both extracted netlists; area is
//!   the figure that applies;
//! - every cell: area, from Lucil's layout (the generator's box) and from the kit's LEF.
//!
//! A cell with the `vs_kit` gate and no kit counterpart (the current-starved stages: the kit holds
//! none) names the Lucil cell it stands beside (`beside`, inv_x1 for the stages): its figures are
//! measured in the same deck, at the same input ramp and loads, and reported beside that cell's,
//! the stage fed by its own instance of the RC-extracted header (`DIR/<header>.spice` of the
//! `--netlists` folder) at `[header] stage_code`. Its rows take no part in the verdicts of
//! section 10 (they judge a cell against its kit counterpart); its leakage is judged against the
//! budget as every cell's is. A deck that holds a starved stage has the longer settling window
//! (`bench::SETTLE_STARVED`) for every cell in it.
//!
//! The targets of section 10 (`[targets]`) are judged here and written as a verdict table that
//! the list of unmet figures must agree with (`check_status`): area (every cell with a
//! counterpart, on the manufacturing grid, exactly), FO4 delay at tt_027C_1v80 and switching
//! energy per cycle at the block SDC's output load at tt_027C_1v80 (every cell with an arc). A
//! cell with a kit counterpart but no `vs_kit` gate is a miss of each target that applies to it.
//! The worst-state leakage of every cell with devices at ss_125C_1v60 is judged against the
//! project's budget (`[leakage] budget_125c_nw_x1`); a cell over it fails the command.

use crate::bench::{Bench, Dut, Figures, Leakage, Point, TieDut, TieFigures};
use crate::characterise::{is_tie, pins_of, tie_of};
use crate::liberty::greatest;
use crate::spec::{Corner, Spec};
use crate::{shown, today, Args};
use anyhow::{anyhow, bail, Context, Result};
use lucil_geom::spec::{CellDef, Gate, Registry};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

/// The corner at which the FO4 and energy targets are judged (section 10).
pub const TARGET_CORNER: &str = "tt_027C_1v80";
/// The corner of the leakage budget (`[leakage] budget_125c_nw_x1`).
pub const LEAKAGE_CORNER: &str = "ss_125C_1v60";
/// The inventory ids of the three targets, in the report's order.
pub const AREA_ID: &str = "figure.area_target";
pub const FO4_ID: &str = "figure.fo4_target";
pub const ENERGY_ID: &str = "figure.energy_target";
pub const TARGET_IDS: [&str; 3] = [AREA_ID, FO4_ID, ENERGY_ID];

/// What a comparison measures of a pair.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    /// A cell with an input-to-output arc.
    Arc,
    /// A cell with no inputs and a constant output.
    Tie,
    /// A cell with no logic (tap, fillers): no devices.
    NoDevices,
}

/// A Lucil cell of the comparison and its kit counterpart.
#[derive(Clone, Debug)]
pub struct Pair {
    pub def: &'static CellDef,
    pub kit: String,
    pub kind: Kind,
}

impl Pair {
    pub fn name(&self) -> &str {
        &self.def.name
    }
    /// The kit cell's short name (inv_1 of sky130_fd_sc_hd__inv_1).
    pub fn short(&self) -> &str {
        kit_short(&self.kit)
    }
}

pub fn kit_short(kit: &str) -> &str {
    kit.rsplit("__").next().unwrap_or(kit)
}

pub fn kind_of(def: &CellDef) -> Kind {
    if def.function.is_empty() {
        Kind::NoDevices
    } else if is_tie(def) {
        Kind::Tie
    } else {
        Kind::Arc
    }
}

/// The cells of the comparison: every registry cell with the `vs_kit` gate, in its order.
pub fn pairs_of(reg: &'static Registry) -> Result<Vec<Pair>> {
    // A latch goes through its own bench (`lucil vs-kit-latch`).
    let v: Vec<Pair> = reg.with(Gate::VsKit).into_iter().filter(|d| !d.kit.trim().is_empty() && d.kind != lucil_geom::spec::CellKind::Latch).map(|d| Pair { def: d, kit: d.kit.clone(), kind: kind_of(d) }).collect();
    if v.is_empty() {
        bail!("no cell of spec/lucil-cells.toml has the vs_kit gate");
    }
    Ok(v)
}

pub fn pairs() -> Result<Vec<Pair>> {
    pairs_of(Registry::builtin())
}

/// The cells of the comparison without a kit counterpart (kit = "", `beside` set), in the
/// registry's order: each is reported beside the Lucil cell it names.
pub fn beside_cells(reg: &'static Registry) -> Vec<&'static CellDef> {
    reg.with(Gate::VsKit).into_iter().filter(|d| d.kit.trim().is_empty() && !d.beside.is_empty()).collect()
}

/// Cells with a kit counterpart that are not in the comparison (no `vs_kit` gate). A latch is
/// compared by its own bench in its own report (`lucil vs-kit-latch`, reports/vs_kit_latch.md,
/// with its own verdicts on the same targets), so it is never one of these.
pub fn not_compared(reg: &'static Registry) -> Vec<&'static CellDef> {
    reg.cells.iter().filter(|c| !c.kit.trim().is_empty() && !c.has(Gate::VsKit) && c.kind != lucil_geom::spec::CellKind::Latch).collect()
}

/// The kit's LEF of sky130_fd_sc_hd.
pub fn kit_lef() -> Result<PathBuf> {
    Ok(crate::models::pdk_root()?.join("sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"))
}

/// A macro's SIZE (um) from a LEF file, read by Lucil's LEF reader (`lucil_geom::lef::read`,
/// through lef21). A LEF that does not parse, a missing macro or one without SIZE is an error.
pub fn lef_size(lef: &Path, mac: &str) -> Result<(f64, f64)> {
    let lib = lucil_geom::lef::read(lef)?;
    lucil_geom::lef::macro_size_of(&lib, mac).with_context(|| format!("in {}", lef.display()))
}

// ---------------------------------------------------------------------------------------------
// Area, on the manufacturing grid

/// Width and height of a cell, nm (whole grid steps).
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Size {
    pub w: i64,
    pub h: i64,
}

impl Size {
    pub fn area_um2(&self) -> f64 {
        (self.w as f64 / 1000.0) * (self.h as f64 / 1000.0)
    }
    fn area_nm2(&self) -> i128 {
        self.w as i128 * self.h as i128
    }
}

/// A length in um as whole nm on the grid (`grid_um`); a length off the grid is an error.
pub fn on_grid_nm(um: f64, grid_um: f64) -> Result<i64> {
    let nm = (um * 1000.0).round();
    let step = (grid_um * 1000.0).round();
    if !(um.is_finite() && um > 0.0) || (um * 1000.0 - nm).abs() > 1e-6 || step < 1.0 || nm % step != 0.0 {
        bail!("{um} um is not a positive length on the {grid_um} um grid");
    }
    Ok(nm as i64)
}

/// Lucil's cell box (the generator's), nm.
pub fn lucil_size(cell: &str) -> Result<Size> {
    let c = lucil_cells::build(cell)?;
    Ok(Size { w: c.width, h: c.height })
}

/// The kit cell's LEF SIZE, nm on the grid.
pub fn kit_size(lef: &Path, kit: &str, grid_um: f64) -> Result<Size> {
    let (w, h) = lef_size(lef, kit)?;
    Ok(Size { w: on_grid_nm(w, grid_um).with_context(|| format!("{kit} width"))?, h: on_grid_nm(h, grid_um).with_context(|| format!("{kit} height"))? })
}

/// A decimal limit (such as 0.875) as a fraction over 10^6; a limit with more than six decimals
/// is an error (it could not be judged exactly).
fn limit_fraction(max: f64) -> Result<i128> {
    let n = (max * 1e6).round();
    if !(max.is_finite() && max > 0.0) || (max * 1e6 - n).abs() > 1e-6 {
        bail!("the limit {max} is not a positive number of at most six decimals");
    }
    Ok(n as i128)
}

/// Lucil's area at most `max` times the kit's, judged exactly on whole nm^2 (an area ratio equal
/// to the limit passes; one grid step more fails).
pub fn area_within(lucil: Size, kit: Size, max: f64) -> Result<bool> {
    let n = limit_fraction(max)?;
    if kit.area_nm2() <= 0 || lucil.area_nm2() <= 0 {
        bail!("an area that is not positive: {lucil:?} against {kit:?}");
    }
    Ok(lucil.area_nm2() * 1_000_000 <= n * kit.area_nm2())
}

/// A cell's area target (section 10): `area_ratio_max_sequential` for a latch (the registry's
/// kind `latch`), `area_ratio_max` for every other cell.
pub fn area_limit(t: &lucil_geom::spec::Targets, def: &CellDef) -> f64 {
    if def.kind == lucil_geom::spec::CellKind::Latch {
        t.area_ratio_max_sequential
    } else {
        t.area_ratio_max
    }
}

/// The area verdict's limit as the report writes it: area_ratio_max, and the sequential limit
/// after it where a latch is judged.
pub fn area_limit_text(t: &lucil_geom::spec::Targets, defs: &[&CellDef]) -> String {
    if defs.iter().any(|d| area_limit(t, d) != t.area_ratio_max) {
        format!("{}, {} sequential", t.area_ratio_max, t.area_ratio_max_sequential)
    } else {
        format!("{}", t.area_ratio_max)
    }
}

/// `a` at most `max` times `b` (b positive, both finite): the FO4 and energy targets.
pub fn ratio_within(a: f64, b: f64, max: f64) -> Result<bool> {
    if !(a.is_finite() && b.is_finite() && b > 0.0 && a > 0.0) {
        bail!("no ratio of {a} to {b}: both must be positive numbers");
    }
    Ok(a <= max * b)
}

/// The greatest ratio of several cells and its cell (the first of equal ones); none, or a ratio
/// that is not a number, is an error.
pub fn worst(ratios: &[(String, f64)]) -> Result<(String, f64)> {
    let g = greatest(&ratios.iter().map(|r| r.1).collect::<Vec<_>>())?;
    let (c, r) = ratios.iter().find(|r| r.1 == g).expect("the greatest is one of them");
    Ok((c.clone(), *r))
}

// ---------------------------------------------------------------------------------------------
// The run

/// What the bench measured of a cell with an arc at one corner.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct ArcSide {
    /// At the block SDC's input transition and output load.
    pub sdc: Figures,
    /// At the block SDC's input transition and the FO4 load.
    pub fo4: Figures,
    pub leak: Leakage,
}

impl ArcSide {
    /// The greater of the two states' leakage, nW.
    pub fn worst_leakage(&self) -> Result<f64> {
        greatest(&[self.leak.input_low, self.leak.input_high])
    }
}

/// One corner's figures, pair by pair in the order of the pairs of each kind.
#[derive(Clone, Debug, Default)]
pub struct CornerFigures {
    pub corner: String,
    pub deck: PathBuf,
    /// (Lucil, kit) of each pair with an arc.
    pub arcs: Vec<(ArcSide, ArcSide)>,
    /// (Lucil, kit) of each tie pair.
    pub ties: Vec<(TieFigures, TieFigures)>,
    /// Each cell without a kit counterpart (`Comparison::beside`), in that order.
    pub beside: Vec<ArcSide>,
}

/// Device counts of the cells without devices: (Lucil's netlist, the kit's netlist).
pub type DeviceCounts = Vec<(usize, usize)>;

/// Everything a report is made from.
#[derive(Clone, Debug)]
pub struct Comparison {
    pub pairs: Vec<Pair>,
    pub not_compared: Vec<&'static CellDef>,
    pub lucil_netlists: PathBuf,
    pub kit_netlists: PathBuf,
    pub corners: Vec<CornerFigures>,
    pub counts: DeviceCounts,
    /// (Lucil's size, the kit's size) of each pair.
    pub sizes: Vec<(Size, Size)>,
    /// Each tie pair's kit cell's ports other than the judged output and the supplies (left
    /// open in the bench).
    pub kit_other_ports: Vec<Vec<String>>,
    /// The cells without a kit counterpart, each reported beside its `beside` cell (which is a
    /// pair of the comparison with an arc).
    pub beside: Vec<&'static CellDef>,
    /// (the cell's size, its `beside` cell's size) of each.
    pub beside_sizes: Vec<(Size, Size)>,
    /// The header netlist that fed the starved stages, when any.
    pub header: Option<PathBuf>,
}

impl Comparison {
    pub fn of_kind(&self, k: Kind) -> Vec<&Pair> {
        self.pairs.iter().filter(|p| p.kind == k).collect()
    }
    pub fn corner(&self, name: &str) -> Result<&CornerFigures> {
        self.corners.iter().find(|c| c.corner == name).ok_or_else(|| anyhow!("the comparison has no run at {name}"))
    }
}

/// The netlist of a kit cell in a folder of extracted netlists: `DIR/KIT.spice`.
pub fn kit_netlist(dir: &Path, kit: &str) -> PathBuf {
    dir.join(format!("{kit}.spice"))
}

fn devices_in(netlist: &Path, cell: &str) -> Result<usize> {
    let nl = lucil_geom::spice::read(netlist)?;
    Ok(nl.pick(Some(cell)).with_context(|| format!("in {}", netlist.display()))?.devices.len())
}

/// Run the comparison: one deck a corner holding every cell with an arc or a tie output and
/// its counterpart, corners in parallel.
pub fn run(spec: &Spec, corners: &[&Corner], pairs: Vec<Pair>, lucil: &Path, kit: &Path, base: &Path) -> Result<Comparison> {
    run_with(spec, corners, pairs, beside_cells(Registry::builtin()), lucil, kit, base)
}

/// `run`, with the cells without a kit counterpart given.
pub fn run_with(spec: &Spec, corners: &[&Corner], pairs: Vec<Pair>, beside: Vec<&'static CellDef>, lucil: &Path, kit: &Path, base: &Path) -> Result<Comparison> {
    let lef = kit_lef()?;
    let sizes = pairs.iter().map(|p| Ok((lucil_size(p.name())?, kit_size(&lef, &p.kit, spec.grid_um)?))).collect::<Result<Vec<_>>>()?;
    let arcs: Vec<&Pair> = pairs.iter().filter(|p| p.kind == Kind::Arc).collect();
    let ties: Vec<&Pair> = pairs.iter().filter(|p| p.kind == Kind::Tie).collect();
    let mut duts = Vec::new();
    for p in &arcs {
        let pins = pins_of(p.def)?;
        duts.push(Dut::load(&crate::characterise::netlist_in(lucil, p.name()), p.name(), pins.clone())?);
        duts.push(Dut::load(&kit_netlist(kit, &p.kit), &p.kit, pins)?);
    }
    // the cells without a counterpart after the pairs, each beside a pair's Lucil cell; a
    // starved one fed by the header of the netlists folder at [header] stage_code
    let mut header = None;
    for d in &beside {
        if !arcs.iter().any(|p| p.name() == d.beside) {
            bail!("{} stands beside {}, which is no cell with an arc of this comparison", d.name, d.beside);
        }
        let pins = pins_of(d)?;
        let feed = match &pins.starved {
            Some(_) => {
                let h = crate::bench::header_def()?;
                let f = crate::bench::HeaderFeed::at_stage_code(&crate::characterise::netlist_in(lucil, &h.name))?;
                if !f.rc {
                    bail!("{}: the header that feeds the starved stages must be an RC extraction (`lucil extract --rc`)", f.netlist.display());
                }
                header = Some(f.netlist.clone());
                Some(f)
            }
            None => None,
        };
        duts.push(Dut::load_fed(&crate::characterise::netlist_in(lucil, &d.name), &d.name, pins, feed)?);
    }
    let beside_sizes = beside
        .iter()
        .map(|d| Ok((lucil_size(&d.name)?, lucil_size(&d.beside)?)))
        .collect::<Result<Vec<_>>>()?;
    // the fixed-load points first (point k of dut k), then each dut's FO4 point
    let n = duts.len();
    let mut points: Vec<Point> =
        (0..n).map(|k| Point { dut: k, slew_ns: spec.sdc_input_transition, load_pf: spec.sdc_output_load, fo4_of: None }).collect();
    points.extend((0..n).map(|k| Point { dut: k, slew_ns: spec.sdc_input_transition, load_pf: spec.sdc_output_load, fo4_of: Some(k) }));
    let mut tdut = Vec::new();
    for p in &ties {
        let (out, level) = tie_of(p.def)?;
        tdut.push(crate::characterise::tie_dut(p.def, &crate::characterise::netlist_in(lucil, p.name()))?);
        tdut.push(TieDut::load(&kit_netlist(kit, &p.kit), &p.kit, &out, level, true)?);
    }
    let kit_other_ports: Vec<Vec<String>> = tdut
        .iter()
        .skip(1)
        .step_by(2)
        .map(|t| t.sub.ports.iter().filter(|x| **x != t.output && !lucil_geom::spec::SUPPLIES.contains(&x.as_str())).cloned().collect())
        .collect();
    let counts = pairs
        .iter()
        .filter(|p| p.kind == Kind::NoDevices)
        .map(|p| Ok((devices_in(&crate::characterise::netlist_in(lucil, p.name()), p.name())?, devices_in(&kit_netlist(kit, &p.kit), &p.kit)?)))
        .collect::<Result<Vec<_>>>()?;
    let mut out = Vec::new();
    if !duts.is_empty() || !tdut.is_empty() {
        let mut names: Vec<String> = arcs.iter().chain(ties.iter()).map(|p| format!("{} {}", p.name(), p.kit)).collect();
        names.extend(beside.iter().map(|d| d.name.clone()));
        let runs = Bench::run_corners(corners, &duts, &points, &tdut, spec, base, "vs-kit", &format!("lucil vs-kit bench, {}", names.join(", ")))?;
        for (b, j, o) in runs {
            let o = o.with_context(|| format!("corner {}", b.corner.name))?;
            let figs = b.figures(&o).with_context(|| format!("corner {}", b.corner.name))?;
            let leak = b.leakage(&o)?;
            let tf = b.tie_figures(&o).with_context(|| format!("corner {}", b.corner.name))?;
            let side = |k: usize| ArcSide { sdc: figs[k].clone(), fo4: figs[n + k].clone(), leak: leak[k].clone() };
            out.push(CornerFigures {
                corner: b.corner.name.clone(),
                deck: j.dir.join(&j.file),
                arcs: (0..arcs.len()).map(|i| (side(2 * i), side(2 * i + 1))).collect(),
                ties: (0..ties.len()).map(|i| (tf[2 * i].clone(), tf[2 * i + 1].clone())).collect(),
                beside: (0..beside.len()).map(|j| side(2 * arcs.len() + j)).collect(),
            });
        }
    } else {
        out = corners.iter().map(|c| CornerFigures { corner: c.name.clone(), ..Default::default() }).collect();
    }
    Ok(Comparison {
        pairs,
        not_compared: not_compared(Registry::builtin()),
        lucil_netlists: lucil.to_path_buf(),
        kit_netlists: kit.to_path_buf(),
        corners: out,
        counts,
        sizes,
        kit_other_ports,
        beside,
        beside_sizes,
        header,
    })
}

// ---------------------------------------------------------------------------------------------
// Verdicts

/// A cell that misses a target: its ratio, or that it was not compared.
#[derive(Clone, Debug, PartialEq)]
pub struct Miss {
    pub cell: String,
    /// The ratio as the report prints it, or None for a cell not compared.
    pub ratio: Option<String>,
}

impl Miss {
    pub fn text(&self) -> String {
        match &self.ratio {
            Some(r) => format!("{} {r}", self.cell),
            None => format!("{} not compared", self.cell),
        }
    }
    pub fn parse(s: &str) -> Result<Miss> {
        let s = s.trim();
        if let Some(c) = s.strip_suffix(" not compared") {
            if c.is_empty() || c.contains(' ') {
                bail!("'{s}' names no cell");
            }
            return Ok(Miss { cell: c.to_string(), ratio: None });
        }
        match s.split_whitespace().collect::<Vec<_>>().as_slice() {
            [c, r] if r.parse::<f64>().is_ok() => Ok(Miss { cell: c.to_string(), ratio: Some(r.to_string()) }),
            _ => bail!("'{s}' is neither 'CELL RATIO' nor 'CELL not compared'"),
        }
    }
}

/// One target's verdict.
#[derive(Clone, Debug, PartialEq)]
pub struct Verdict {
    pub id: String,
    pub limit: String,
    /// How many cells were judged.
    pub judged: usize,
    /// The worst cell and its ratio, as printed.
    pub worst: String,
    pub misses: Vec<Miss>,
}

impl Verdict {
    pub fn met(&self) -> bool {
        self.misses.is_empty() && self.judged > 0
    }
}

/// The ratio as the report prints it: four decimals.
pub fn ratio_text(r: f64) -> String {
    format!("{r:.4}")
}

pub fn verdict_of(id: &str, limit: f64, judged: &[(String, f64, bool)], uncompared: &[&CellDef]) -> Result<Verdict> {
    let ratios: Vec<(String, f64)> = judged.iter().map(|(c, r, _)| (c.clone(), *r)).collect();
    let worst = if ratios.is_empty() { "none".to_string() } else { worst(&ratios).map(|(c, r)| format!("{c} {}", ratio_text(r)))? };
    let mut misses: Vec<Miss> = judged.iter().filter(|(_, _, ok)| !ok).map(|(c, r, _)| Miss { cell: c.clone(), ratio: Some(ratio_text(*r)) }).collect();
    misses.extend(uncompared.iter().map(|d| Miss { cell: d.name.clone(), ratio: None }));
    Ok(Verdict { id: id.to_string(), limit: format!("{limit}"), judged: judged.len(), worst, misses })
}

/// The three targets' verdicts of a comparison.
pub fn verdicts(spec: &Spec, c: &Comparison) -> Result<Vec<Verdict>> {
    let t = &spec.targets;
    let area: Vec<(String, f64, bool)> = c
        .pairs
        .iter()
        .zip(&c.sizes)
        .map(|(p, (l, k))| Ok((p.name().to_string(), l.area_um2() / k.area_um2(), area_within(*l, *k, area_limit(t, p.def))?)))
        .collect::<Result<_>>()?;
    let judged_defs: Vec<&CellDef> = c.pairs.iter().map(|p| p.def).chain(c.not_compared.iter().copied()).collect();
    let tt = c.corner(TARGET_CORNER)?;
    let arcs = c.of_kind(Kind::Arc);
    if tt.arcs.len() != arcs.len() {
        bail!("{TARGET_CORNER}: {} cells with an arc measured, {} compared", tt.arcs.len(), arcs.len());
    }
    let mut fo4 = Vec::new();
    let mut energy = Vec::new();
    for (p, (l, k)) in arcs.iter().zip(&tt.arcs) {
        let (a, b) = (l.fo4.mean_delay(), k.fo4.mean_delay());
        fo4.push((p.name().to_string(), a / b, ratio_within(a, b, t.fo4_delay_ratio_max).with_context(|| format!("{} FO4 delay", p.name()))?));
        let (a, b) = (l.sdc.cycle_energy(), k.sdc.cycle_energy());
        energy.push((p.name().to_string(), a / b, ratio_within(a, b, t.energy_ratio_max).with_context(|| format!("{} energy per cycle", p.name()))?));
    }
    let uncompared_arcs: Vec<&CellDef> = c.not_compared.iter().copied().filter(|d| kind_of(d) == Kind::Arc).collect();
    Ok(vec![
        Verdict { limit: area_limit_text(t, &judged_defs), ..verdict_of(AREA_ID, t.area_ratio_max, &area, &c.not_compared)? },
        verdict_of(FO4_ID, t.fo4_delay_ratio_max, &fo4, &uncompared_arcs)?,
        verdict_of(ENERGY_ID, t.energy_ratio_max, &energy, &uncompared_arcs)?,
    ])
}

/// The verdict table of a report: the rows of its `## Verdicts` section, one a target, each
/// `| id | limit | cells judged | worst | verdict | misses |`. A missing section, a row that
/// does not parse, a verdict that disagrees with its misses, or a target without a row is an
/// error.
pub fn parse_verdicts(report: &str) -> Result<Vec<Verdict>> {
    let mut inside = false;
    let mut seen = false;
    let mut out: Vec<Verdict> = Vec::new();
    for (n, l) in report.lines().enumerate() {
        if l.starts_with("## ") {
            inside = l.trim() == "## Verdicts";
            seen |= inside;
            continue;
        }
        if !inside || !l.starts_with("| figure.") {
            continue;
        }
        let cells: Vec<&str> = l.trim().trim_matches('|').split('|').map(str::trim).collect();
        let [id, limit, judged, worst, verdict, misses] = cells.as_slice() else {
            bail!("line {}: a verdict row has {} columns, not 6: {l}", n + 1, cells.len());
        };
        let judged: usize = judged.parse().map_err(|_| anyhow!("line {}: '{judged}' is no count of cells", n + 1))?;
        let misses: Vec<Miss> = if misses.is_empty() { vec![] } else { misses.split(';').map(Miss::parse).collect::<Result<_>>().with_context(|| format!("line {}", n + 1))? };
        let v = Verdict { id: id.to_string(), limit: limit.to_string(), judged, worst: worst.to_string(), misses };
        let want = if v.met() { "met" } else { "unmet" };
        if *verdict != want {
            bail!("line {}: {id} says '{verdict}' beside {} cells judged and {} misses", n + 1, v.judged, v.misses.len());
        }
        if out.iter().any(|o| o.id == v.id) {
            bail!("line {}: {id} given twice", n + 1);
        }
        out.push(v);
    }
    if !seen {
        bail!("the report has no '## Verdicts' section");
    }
    for id in TARGET_IDS {
        if !out.iter().any(|v| v.id == id) {
            bail!("the report's verdicts have no row for {id}");
        }
    }
    if out.len() != TARGET_IDS.len() {
        bail!("the report's verdicts hold {} rows, not {}", out.len(), TARGET_IDS.len());
    }
    Ok(out)
}

/// One id's standing in the list of unmet figures (spec/inventory-status.toml).
#[derive(Clone, Debug, PartialEq)]
pub struct Standing {
    pub id: String,
    pub met: bool,
    pub why: String,
    pub proved_by: Vec<String>,
}

/// The standings of the target ids in an inventory-status text (status "met" or "unmet", its
/// `why` and `proved_by`); a target id that is missing or malformed is an error.
pub fn standings(status_toml: &str) -> Result<Vec<Standing>> {
    let v: toml::Value = toml::from_str(status_toml).context("parsing the inventory status")?;
    TARGET_IDS
        .iter()
        .map(|id| {
            let e = v.get(*id).and_then(|e| e.as_table()).ok_or_else(|| anyhow!("the inventory status has no entry {id}"))?;
            let met = match e.get("status").and_then(|s| s.as_str()) {
                Some("met") => true,
                Some("unmet") => false,
                other => bail!("{id}: status {other:?} is neither met nor unmet"),
            };
            let why = e.get("why").and_then(|w| w.as_str()).unwrap_or("").to_string();
            let proved_by = match e.get("proved_by") {
                None => vec![],
                Some(p) => p.as_array().ok_or_else(|| anyhow!("{id}: proved_by is not a list"))?.iter().map(|x| x.as_str().map(String::from).ok_or_else(|| anyhow!("{id}: proved_by holds {x}"))).collect::<Result<_>>()?,
            };
            Ok(Standing { id: id.to_string(), met, why, proved_by })
        })
        .collect()
}

/// The make target that regenerates the report and judges it (a met target must name it).
pub const MAKE_PROOF: &str = "make:vs-kit";

/// The list of unmet figures against the report's verdicts: a met target is met in the status,
/// proved by `make:vs-kit`; an unmet one is unmet there, and its `why` names each cell that
/// misses it, with the ratio the report prints (or `not compared`). Returns every disagreement.
pub fn disagreements(verdicts: &[Verdict], standings: &[Standing]) -> Vec<String> {
    let mut bad = Vec::new();
    for v in verdicts {
        let Some(s) = standings.iter().find(|s| s.id == v.id) else {
            bad.push(format!("{}: no entry in the inventory status", v.id));
            continue;
        };
        match (v.met(), s.met) {
            (true, false) => bad.push(format!("{}: the report says met, the inventory status unmet", v.id)),
            (false, true) => bad.push(format!("{}: the report says unmet ({}), the inventory status met", v.id, v.misses.iter().map(Miss::text).collect::<Vec<_>>().join("; "))),
            (true, true) => {
                if !s.proved_by.iter().any(|p| p == MAKE_PROOF) {
                    bad.push(format!("{}: met, but not proved by {MAKE_PROOF}", v.id));
                }
            }
            (false, false) => {
                for m in &v.misses {
                    let named = s.why.split(|c: char| !(c.is_ascii_alphanumeric() || c == '_')).any(|w| w == m.cell);
                    if !named {
                        bad.push(format!("{}: the inventory status does not name {}, which misses it", v.id, m.cell));
                    }
                    let how = m.ratio.clone().unwrap_or_else(|| "not compared".into());
                    if !s.why.contains(&how) {
                        bad.push(format!("{}: the inventory status does not say '{how}' for {}", v.id, m.cell));
                    }
                }
                if v.judged == 0 && !s.why.contains("no cell") {
                    bad.push(format!("{}: no cell was judged, and the inventory status does not say 'no cell'", v.id));
                }
            }
        }
    }
    bad
}

/// Two reports' verdicts differ (each target's verdict and misses): the committed report is not
/// what the run makes.
pub fn verdict_changes(committed: &[Verdict], regenerated: &[Verdict]) -> Vec<String> {
    let mut d = Vec::new();
    for r in regenerated {
        match committed.iter().find(|c| c.id == r.id) {
            None => d.push(format!("{}: not in the committed report", r.id)),
            Some(c) if c.met() != r.met() || c.misses != r.misses || c.judged != r.judged || c.limit != r.limit => d.push(format!(
                "{}: committed {} ({}), regenerated {} ({})",
                r.id,
                if c.met() { "met" } else { "unmet" },
                c.misses.iter().map(Miss::text).collect::<Vec<_>>().join("; "),
                if r.met() { "met" } else { "unmet" },
                r.misses.iter().map(Miss::text).collect::<Vec<_>>().join("; ")
            )),
            Some(_) => {}
        }
    }
    d
}

// ---------------------------------------------------------------------------------------------
// The report

/// A leakage figure (nW at `supply`) against the benches' resolution (`[leakage]
/// current_resolution_a`): a mark for the report, and whether it lies below (where the Liberty
/// writes the resolution's power in its place).
fn below_resolution(spec: &Spec, nw: f64, supply: f64) -> Result<(&'static str, bool)> {
    let below = spec.leakage.resolved_nw(nw, supply)?.1;
    Ok(if below { (" (below the resolution)", true) } else { ("", false) })
}

fn ratio(a: f64, b: f64) -> String {
    if b != 0.0 && a.is_finite() && b.is_finite() {
        format!("{:.2}", a / b)
    } else {
        "-".into()
    }
}

/// The leakage verdict: worst-state leakage at most the budget.
pub fn leakage_within_budget(worst_nw: f64, budget_nw: f64) -> bool {
    worst_nw.is_finite() && worst_nw <= budget_nw
}

fn fmt_um(nm: i64) -> String {
    lucil_geom::um(nm).to_string()
}

/// The report in Markdown, and whether every cell's leakage is within the budget.
/// What the report says of the sequential area target: which cells it judges, or that none is
/// a latch.
fn sequential_words(t: &lucil_geom::spec::Targets, c: &Comparison) -> String {
    let seq: Vec<&str> = c.pairs.iter().map(|p| p.def).chain(c.not_compared.iter().copied()).filter(|d| area_limit(t, d) != t.area_ratio_max).map(|d| d.name.as_str()).collect();
    if seq.is_empty() {
        format!("No cell of the\nregistry is a latch or clock gate, so area_ratio_max_sequential ({}) judges none.", t.area_ratio_max_sequential)
    } else {
        format!("The latches\n({}) are judged against area_ratio_max_sequential ({}), every other cell against area_ratio_max.", seq.join(", "), t.area_ratio_max_sequential)
    }
}

pub fn report(spec: &Spec, c: &Comparison, command: &str, ngspice: &str) -> Result<(String, bool)> {
    let date = today();
    let t = &spec.targets;
    let v = verdicts(spec, c)?;
    let mut o = String::new();
    writeln!(o, "# Lucil's cells beside the kit's\n")?;
    writeln!(o, "Made by `{command}` on {date} with {ngspice}.")?;
    writeln!(
        o,
        "Every Lucil cell of the registry with the `vs_kit` gate (spec/lucil-cells.toml) beside its kit counterpart (the\nregistry's `kit`; the Lucil specification, section 10). Every simulated figure below comes from one run: one\nngspice deck a corner ({}) holding every cell and every counterpart, each on its Magic-extracted netlist with\nparasitics: Lucil's from `{}`, the kit's from `{}` (extracted from the kit's GDS into the build\nfolder by the same `lucil extract`; they are only measured, never placed or copied). Models: the kit's combined\n`sky130.lib.spice`, the corner's section. Areas: Lucil's layout (the generator's box, as `lucil build` draws it)\nand the kit's LEF SIZE.\n",
        c.corners.iter().map(|k| k.corner.as_str()).collect::<Vec<_>>().join(" and "),
        shown(&c.lucil_netlists),
        shown(&c.kit_netlists)
    )?;

    writeln!(o, "## Verdicts\n")?;
    writeln!(
        o,
        "The targets of the Lucil specification, section 10 (`lucil-spec.toml`, `[targets]`): area at most {} x the\ncounterpart's (every cell; judged exactly on whole nm^2, so a ratio equal to the limit passes), FO4 delay at\nmost {} x at {TARGET_CORNER}, switching energy per cycle at the block SDC's output load ({} pF) at most {} x at\n{TARGET_CORNER} (every cell with an arc). A cell with a kit counterpart but no `vs_kit` gate misses every target that\napplies to it (`not compared`). Ratios are Lucil / kit, four decimals; a miss gives its ratio. {} `spec/inventory-status.toml`\nmust agree with this table (`lucil vs-kit --check-status`, run by `make vs-kit` and by a test).\n",
        t.area_ratio_max, t.fo4_delay_ratio_max, spec.sdc_output_load, t.energy_ratio_max, sequential_words(t, c)
    )?;
    writeln!(o, "| target | limit | cells judged | worst | verdict | misses |")?;
    writeln!(o, "|---|---|---|---|---|---|")?;
    for x in &v {
        writeln!(o, "| {} | {} | {} | {} | {} | {} |", x.id, x.limit, x.judged, x.worst, if x.met() { "met" } else { "unmet" }, x.misses.iter().map(Miss::text).collect::<Vec<_>>().join("; "))?;
    }
    writeln!(o)?;
    if !c.not_compared.is_empty() {
        writeln!(o, "Not compared (a kit counterpart in the registry but no `vs_kit` gate): {}.\n", c.not_compared.iter().map(|d| format!("{} ({})", d.name, d.kit)).collect::<Vec<_>>().join(", "))?;
    }

    if !c.beside.is_empty() {
        writeln!(o, "## Cells without a kit counterpart\n")?;
        let hdr = match &c.header {
            Some(h) => format!(
                " A current-starved stage's VSTARVE is fed by its own instance of the RC-extracted header `{}`, its code pins at\ncode {} (`spec/lucil-project.toml`, `[header] stage_code`); the header is part of the stage's bench, so the\nstage's energy and leakage are those drawn from the supply through the header.",
                shown(h),
                lucil_geom::spec::Project::builtin().header.stage_code
            ),
            None => String::new(),
        };
        writeln!(
            o,
            "{} have no kit counterpart: the kit holds no current-starved inverter stage. Each is measured in the same\ndeck as the cell it stands beside (the registry's `beside`), at the same input ramp and loads, and reported beside\nthat cell's figures below (the ratios are the cell / the cell beside, not targets).{hdr} These rows take no\npart in the verdicts above. A deck that holds a starved stage has the bench's longer settling window (17 ns after\neach ramp, where the other cells' decks have 5 ns) and a 5 ps bound on ngspice's step (1 ps elsewhere): every\ncell of this run has them.\n",
            c.beside.iter().map(|d| d.name.as_str()).collect::<Vec<_>>().join(", ")
        )?;
        writeln!(o, "| cell | beside | cell w x h (um) | beside w x h (um) | cell area (um^2) | beside area (um^2) | ratio |")?;
        writeln!(o, "|---|---|---|---|---|---|---|")?;
        for (d, (l, b)) in c.beside.iter().zip(&c.beside_sizes) {
            writeln!(o, "| {} | {} | {} x {} | {} x {} | {:.4} | {:.4} | {} |", d.name, d.beside, fmt_um(l.w), fmt_um(l.h), fmt_um(b.w), fmt_um(b.h), l.area_um2(), b.area_um2(), ratio_text(l.area_um2() / b.area_um2()))?;
        }
        writeln!(o)?;
    }
    writeln!(o, "## Area\n")?;
    let defs: Vec<&CellDef> = c.pairs.iter().map(|p| p.def).collect();
    writeln!(o, "| cell | kit cell | cell w x h (um) | kit w x h (um) | cell area (um^2) | kit area (um^2) | ratio | within {} |", area_limit_text(t, &defs))?;
    writeln!(o, "|---|---|---|---|---|---|---|---|")?;
    for (p, (l, k)) in c.pairs.iter().zip(&c.sizes) {
        writeln!(
            o,
            "| {} | {} | {} x {} | {} x {} | {:.4} | {:.4} | {} | {} |",
            p.name(),
            p.kit,
            fmt_um(l.w),
            fmt_um(l.h),
            fmt_um(k.w),
            fmt_um(k.h),
            l.area_um2(),
            k.area_um2(),
            ratio_text(l.area_um2() / k.area_um2()),
            if area_within(*l, *k, area_limit(t, p.def))? { "yes" } else { "NO" }
        )?;
    }
    writeln!(o)?;
    let ties = c.of_kind(Kind::Tie);
    for (p, others) in ties.iter().zip(&c.kit_other_ports) {
        if !others.is_empty() {
            let (out, _) = tie_of(p.def)?;
            writeln!(
                o,
                "{} has more outputs than {} ({out} and {}, one cell): its area above is the whole cell's; below, {}\nis judged on {}'s {out}, its {} left open.\n",
                p.kit,
                p.name(),
                others.join(", "),
                p.name(),
                p.short(),
                others.join(", ")
            )?;
        }
    }
    let nodev = c.of_kind(Kind::NoDevices);
    if !nodev.is_empty() {
        writeln!(o, "## Cells without devices\n")?;
        writeln!(o, "Cells with no logic: area is the figure that applies (above); with no device in either netlist, there is no\ndelay, transition, energy, input capacitance or leakage to measure. The device counts are those of the two\nextracted netlists.\n")?;
        writeln!(o, "| cell | kit cell | devices in the cell's netlist | devices in the kit cell's netlist |")?;
        writeln!(o, "|---|---|---|---|")?;
        for (p, (a, b)) in nodev.iter().zip(&c.counts) {
            writeln!(o, "| {} | {} | {a} | {b} |", p.name(), p.kit)?;
        }
        writeln!(o)?;
    }

    writeln!(o, "## Bench\n")?;
    writeln!(
        o,
        "Cells with an arc: input ramp of {} ns (20-80 %, the block SDC's input transition; full swing {:.4} ns), load {}\npF (the block SDC's output load). Delay: input 50 % to output 50 %; transition: output 20-80 %. Switching\nenergy: the energy drawn from VPWR over an output edge's window, the state's leakage taken off (slightly\nnegative for a falling output: charge coupled back into VPWR), and their sum over one cycle; internal energy:\nthat less C_load x VDD^2 / 2 (the split the kit's Liberty uses). Input capacitance: the charge through the input\nsource over an input edge, divided by VDD. Leakage: `op` with the input held low and high. FO4: the same cell\nagain, same input ramp, its load a capacitor of four times its own mean input capacitance (the mean of the\nrising and falling figure measured at the first point, in the same deck: the deck's first transient run\nmeasures it, `alter` sets each FO4 capacitor, a second transient run measures the FO4 delays); the FO4 delay\nis the mean of the rising and falling delay.\n",
        spec.sdc_input_transition,
        spec.full_ramp(spec.sdc_input_transition),
        spec.sdc_output_load
    )?;
    if !ties.is_empty() {
        writeln!(
            o,
            "Tie cells (no inputs): at the operating point, the output's level while it sources {} uA and while it sinks\nit (`spec/lucil-project.toml`, `[tie] output_current_ua`), the current it carries with its level held at the\n`[levels]` limit ({} % of the supply for a 1, {} % for a 0), and the supply power with the output open\n(leakage; for the kit's conb_1 that is the whole cell, its other output open too). A leakage whose supply current\nlies below the benches' resolution of {:e} A (`spec/lucil-project.toml`, `[leakage] current_resolution_a`,\nwhere the basis is stated) is the solution's rounding, either sign: it is printed as measured, marked \"below the\nresolution\", and no ratio is taken of it (the Liberty writes the resolution's power in its place).\n",
            spec.tie_current_ua,
            spec.levels.high_min_fraction * 100.0,
            spec.levels.low_max_fraction * 100.0,
            spec.leakage.current_resolution_a
        )?;
    }

    let mut ok = true;
    let arcs = c.of_kind(Kind::Arc);
    for k in &c.corners {
        let deck = k.deck.file_name().map(|f| f.to_string_lossy().to_string()).unwrap_or_default();
        writeln!(o, "## {} (run: `{command}`, deck `{deck}`, {date})\n", k.corner)?;
        for (p, (a, b)) in arcs.iter().zip(&k.arcs) {
            let pin_a = p.def.inputs[0].as_str();
            let pin_y = p.def.outputs[0].as_str();
            let short = p.short();
            writeln!(o, "### {} beside {} at {}\n", p.name(), p.kit, k.corner)?;
            writeln!(o, "| figure | {} | {} | {} / {short} |", p.name(), p.kit, p.name())?;
            writeln!(o, "|---|---|---|---|")?;
            let rows = arc_rows(pin_a, pin_y, a, b)?;
            for (n, x, y, s) in rows {
                let fmt = |v: f64| if s == 1.0 { format!("{:.6}", v * s) } else { format!("{:.3}", v * s) };
                writeln!(o, "| {n} | {} | {} | {} |", fmt(x), fmt(y), ratio(x, y))?;
            }
            writeln!(o)?;
            if k.corner == LEAKAGE_CORNER {
                ok &= budget_line(&mut o, spec, p.name(), a.worst_leakage()?)?;
            }
        }
        for (p, (a, b)) in ties.iter().zip(&k.ties) {
            let (out, level) = tie_of(p.def)?;
            let short = p.short();
            writeln!(o, "### {} beside {} (its {out}) at {}\n", p.name(), p.kit, k.corner)?;
            writeln!(o, "| figure | {} | {} {out} | {} / {short} |", p.name(), p.kit, p.name())?;
            writeln!(o, "|---|---|---|---|")?;
            let cur = spec.tie_current_ua;
            let rows: Vec<(String, f64, f64, usize)> = vec![
                (format!("{out} level, sourcing {cur} uA (V)"), a.level_sourcing, b.level_sourcing, 4),
                (format!("{out} level, sinking {cur} uA (V)"), a.level_sinking, b.level_sinking, 4),
                (format!("{out} current at the {} limit (uA)", if level { "high" } else { "low" }), a.limit_current_ua, b.limit_current_ua, 3),
                // printed in full, its sign as measured; below the benches' resolution it is the
                // solution's rounding, marked so, and no ratio is taken of it
                ("leakage, output open (nW)".into(), a.leakage_nw, b.leakage_nw, 0),
            ];
            let supply = spec.corner(&k.corner)?.supply;
            for (n, x, y, d) in rows {
                if d == 0 {
                    let (mx, below_x) = below_resolution(spec, x, supply)?;
                    let (my, below_y) = below_resolution(spec, y, supply)?;
                    let r = if below_x || below_y { "- (below the resolution)".to_string() } else { ratio(x, y) };
                    writeln!(o, "| {n} | {x:.3e}{mx} | {y:.3e}{my} | {r} |")?;
                } else {
                    writeln!(o, "| {n} | {x:.d$} | {y:.d$} | {} |", ratio(x, y))?;
                }
            }
            writeln!(o)?;
            if k.corner == LEAKAGE_CORNER {
                ok &= budget_line(&mut o, spec, p.name(), a.leakage_nw)?;
            }
        }
        if k.beside.len() != c.beside.len() {
            bail!("{}: {} cells without a counterpart measured, {} in the comparison", k.corner, k.beside.len(), c.beside.len());
        }
        for (d, a) in c.beside.iter().zip(&k.beside) {
            let j = arcs.iter().position(|p| p.name() == d.beside).ok_or_else(|| anyhow!("{} stands beside {}, which has no arc in this comparison", d.name, d.beside))?;
            let b = &k.arcs[j].0;
            let (pin_a, pin_y) = (d.inputs[0].as_str(), d.outputs[0].as_str());
            writeln!(o, "### {} beside {} (no kit counterpart) at {}\n", d.name, d.beside, k.corner)?;
            writeln!(o, "| figure | {} | {} | {} / {} |", d.name, d.beside, d.name, d.beside)?;
            writeln!(o, "|---|---|---|---|")?;
            for (n, x, y, s) in arc_rows(pin_a, pin_y, a, b)? {
                let fmt = |v: f64| if s == 1.0 { format!("{:.6}", v * s) } else { format!("{:.3}", v * s) };
                writeln!(o, "| {n} | {} | {} | {} |", fmt(x), fmt(y), ratio(x, y))?;
            }
            writeln!(o)?;
            if k.corner == LEAKAGE_CORNER {
                ok &= budget_line(&mut o, spec, &d.name, a.worst_leakage()?)?;
            }
        }
    }
    if (!arcs.is_empty() || !ties.is_empty()) && !c.corners.iter().any(|k| k.corner == LEAKAGE_CORNER) {
        bail!("no {LEAKAGE_CORNER} run: the leakage budget could not be judged");
    }
    Ok((o, ok))
}

/// The rows of an arc table: (label, this cell's figure, the other's, scale to the printed unit).
fn arc_rows(pin_a: &str, pin_y: &str, a: &ArcSide, b: &ArcSide) -> Result<Vec<(String, f64, f64, f64)>> {
    Ok(vec![
        (format!("delay, {pin_y} rising (ps)"), a.sdc.cell_rise, b.sdc.cell_rise, 1e3),
        (format!("delay, {pin_y} falling (ps)"), a.sdc.cell_fall, b.sdc.cell_fall, 1e3),
        (format!("transition, {pin_y} rising (ps)"), a.sdc.rise_transition, b.sdc.rise_transition, 1e3),
        (format!("transition, {pin_y} falling (ps)"), a.sdc.fall_transition, b.sdc.fall_transition, 1e3),
        (format!("switching energy, {pin_y} rising (fJ)"), a.sdc.supply_energy_rise, b.sdc.supply_energy_rise, 1e3),
        (format!("switching energy, {pin_y} falling (fJ)"), a.sdc.supply_energy_fall, b.sdc.supply_energy_fall, 1e3),
        ("switching energy, one cycle (fJ)".into(), a.sdc.cycle_energy(), b.sdc.cycle_energy(), 1e3),
        (format!("internal energy, {pin_y} rising (fJ)"), a.sdc.internal_rise, b.sdc.internal_rise, 1e3),
        (format!("internal energy, {pin_y} falling (fJ)"), a.sdc.internal_fall, b.sdc.internal_fall, 1e3),
        (format!("input capacitance, {pin_a} rising (fF)"), a.sdc.cap_rise, b.sdc.cap_rise, 1e3),
        (format!("input capacitance, {pin_a} falling (fF)"), a.sdc.cap_fall, b.sdc.cap_fall, 1e3),
        ("FO4 load (fF)".into(), a.fo4.load_pf, b.fo4.load_pf, 1e3),
        (format!("FO4 delay, {pin_y} rising (ps)"), a.fo4.cell_rise, b.fo4.cell_rise, 1e3),
        (format!("FO4 delay, {pin_y} falling (ps)"), a.fo4.cell_fall, b.fo4.cell_fall, 1e3),
        ("FO4 delay, mean (ps)".into(), a.fo4.mean_delay(), b.fo4.mean_delay(), 1e3),
        (format!("leakage, {pin_a} = 0 (nW)"), a.leak.input_low, b.leak.input_low, 1.0),
        (format!("leakage, {pin_a} = 1 (nW)"), a.leak.input_high, b.leak.input_high, 1.0),
        ("leakage, worst state (nW)".into(), a.worst_leakage()?, b.worst_leakage()?, 1.0),
    ])
}

fn budget_line(o: &mut String, spec: &Spec, cell: &str, w: f64) -> Result<bool> {
    let pass = leakage_within_budget(w, spec.leakage_budget_nw);
    writeln!(
        o,
        "Leakage budget: {cell}'s worst-state leakage at {LEAKAGE_CORNER} is {w:.4} nW beside the project's budget of {} nW\n(`spec/lucil-project.toml`, `[leakage] budget_125c_nw_x1`, written for an x1 cell and applied to every cell): {}.\n",
        spec.leakage_budget_nw,
        if pass { "within the budget, so the standard-Vt pfet stays (no sky130_fd_pr__pfet_01v8_hvt)" } else { "OVER the budget" }
    )?;
    Ok(pass)
}

// ---------------------------------------------------------------------------------------------
// The command

/// Check a committed report against the inventory status, and (given) a regenerated report
/// against the committed one. Prints each finding; true when all agree.
pub fn check_status(committed: &Path, status: &Path, regenerated: Option<&Path>) -> Result<bool> {
    let text = std::fs::read_to_string(committed).with_context(|| format!("reading {}", committed.display()))?;
    let cv = parse_verdicts(&text).with_context(|| format!("in {}", committed.display()))?;
    let st = std::fs::read_to_string(status).with_context(|| format!("reading {}", status.display()))?;
    let mut bad = disagreements(&cv, &standings(&st).with_context(|| format!("in {}", status.display()))?);
    if let Some(r) = regenerated {
        let rt = std::fs::read_to_string(r).with_context(|| format!("reading {}", r.display()))?;
        let rv = parse_verdicts(&rt).with_context(|| format!("in {}", r.display()))?;
        bad.extend(verdict_changes(&cv, &rv).into_iter().map(|d| format!("{d} (regenerate the report with `make char-update`)")));
    }
    for b in &bad {
        println!("vs-kit status: MISS {b}");
    }
    for x in &cv {
        println!("vs-kit status: {} {} in {} and in {}", x.id, if x.met() { "met" } else { "unmet" }, shown(committed), shown(status));
    }
    Ok(bad.is_empty())
}

/// `lucil vs-kit --all --netlists DIR --kit-netlists DIR --report FILE [--run-dir DIR]`, or
/// `lucil vs-kit --check-status REPORT --status FILE [--regenerated FILE]`.
pub fn cli(args: &[String]) -> Result<i32> {
    let all = args.iter().any(|x| x == "--all");
    let rest: Vec<String> = args.iter().filter(|x| *x != "--all").cloned().collect();
    let a = Args::parse(&rest, &["netlists", "kit-netlists", "report", "run-dir", "check-status", "status", "regenerated"])?;
    if let Some(rep) = a.opt("check-status") {
        let status = a.path("status")?;
        let ok = check_status(Path::new(rep), &status, a.opt("regenerated").map(Path::new))?;
        println!("vs-kit status: {}", if ok { "the report and the list of unmet figures agree" } else { "FAIL" });
        return Ok(if ok { 0 } else { 1 });
    }
    if !all || !a.pos.is_empty() {
        bail!("usage: lucil vs-kit --all --netlists DIR --kit-netlists DIR --report FILE [--run-dir DIR] | lucil vs-kit --check-status REPORT --status FILE [--regenerated FILE]");
    }
    let spec = Spec::builtin()?;
    let lucil = a.path("netlists")?;
    let kit = a.path("kit-netlists")?;
    let base = crate::bench::run_base(a.opt("run-dir").map(PathBuf::from).as_ref(), "vs-kit")?;
    let corners = spec.grade();
    let c = run(&spec, &corners, pairs()?, &lucil, &kit, &base)?;
    let command = format!("lucil vs-kit --all --netlists {} --kit-netlists {}", shown(&lucil), shown(&kit));
    let (text, ok) = report(&spec, &c, &command, &crate::ngspice_version(&base))?;
    let out = a.path("report")?;
    std::fs::write(&out, &text).with_context(|| format!("writing {}", out.display()))?;
    println!("vs-kit: wrote {}", out.display());
    for v in verdicts(&spec, &c)? {
        println!("vs-kit: {} {}{}", v.id, if v.met() { "met" } else { "unmet" }, if v.misses.is_empty() { String::new() } else { format!(" ({})", v.misses.iter().map(Miss::text).collect::<Vec<_>>().join("; ")) });
    }
    println!("vs-kit: {}", if ok { "pass (every cell's leakage within the budget)" } else { "FAIL (leakage over budget)" });
    Ok(if ok { 0 } else { 1 })
}
