//! The one reader of `spec/`: the Lucil specification's values (`lucil-spec.toml`, copied
//! unchanged), the project's own choices (`lucil-project.toml`) and the cell registry
//! (`lucil-cells.toml`). Each file is read into typed tables; a key that is missing, unknown
//! or of the wrong type is an error, so that no value is silently defaulted or dropped.
//! Every crate reads `spec/` through this module and nowhere else.

use anyhow::{anyhow, bail, Context, Result};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::sync::OnceLock;

/// The files of `spec/`, compiled in.
pub const SPEC_TOML: &str = include_str!("../../../spec/lucil-spec.toml");
pub const PROJECT_TOML: &str = include_str!("../../../spec/lucil-project.toml");
pub const CELLS_TOML: &str = include_str!("../../../spec/lucil-cells.toml");

// ---- the specification (lucil-spec.toml) ----------------------------------------------------

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Spec {
    pub template: TemplateSpec,
    pub devices: Devices,
    #[serde(rename = "corner")]
    pub corners: Vec<Corner>,
    pub lab_corners: LabCorners,
    pub liberty: LibertySpec,
    pub block_sdc: BlockSdc,
    pub block_derates: BlockDerates,
    pub block_limits: BlockLimits,
    pub ci: Ci,
    pub targets: Targets,
    pub inventory: Vec<InventoryItem>,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct TemplateSpec {
    pub site_name: String,
    pub row_height: f64,
    pub track_pitch: f64,
    pub tracks_per_row: u32,
    pub site_width: f64,
    pub rail_layer: String,
    pub rail_width: f64,
    pub pin_layer: String,
    pub well_edge_y: f64,
    pub vertical_track_pitch: f64,
    pub grid: f64,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Devices {
    pub nfet: String,
    pub pfet: String,
    pub pfet_hvt: String,
    pub nfet_min_w_standard_cell: f64,
    pub min_w_outside_standard_cell: f64,
    pub min_l: f64,
}

/// One corner of section 5.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Corner {
    pub name: String,
    /// Section of the kit's combined `sky130.lib.spice` (tt, ss, ff).
    pub process: String,
    pub temperature: f64,
    pub supply: f64,
    pub rc_corner: String,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct LabCorners {
    pub grade: Vec<String>,
    pub glitch_temperatures: Vec<f64>,
    pub duty_cycle_temperatures: Vec<f64>,
}

/// `[liberty]`: thresholds, table grid and tolerances (section 6 and 9).
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct LibertySpec {
    pub delay_threshold_pct: f64,
    pub slew_lower_pct: f64,
    pub slew_upper_pct: f64,
    /// Input transition grid, ns (measured between the slew thresholds).
    pub input_transition: Vec<f64>,
    /// Output load grid, pF.
    pub output_load: Vec<f64>,
    pub figure_tolerance_rel: f64,
    pub figure_tolerance_abs_ns: f64,
    pub resim_tolerance_rel: f64,
    pub resim_tolerance_abs_ns: f64,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct BlockSdc {
    pub clock_name: String,
    pub clock_period: f64,
    pub input_delay: f64,
    pub output_delay: f64,
    pub input_transition: f64,
    pub output_load: f64,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct BlockDerates {
    pub early: f64,
    pub late: f64,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct BlockLimits {
    pub max_transition: f64,
    pub max_fanout: f64,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Ci {
    pub time_limit_minutes: u32,
}

/// `[targets]`: each Lucil cell against its kit counterpart (section 10).
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Targets {
    pub area_ratio_max: f64,
    pub area_ratio_max_sequential: f64,
    pub fo4_delay_ratio_max: f64,
    pub energy_ratio_max: f64,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct InventoryItem {
    pub id: String,
    pub kind: String,
    pub what: String,
}

impl Spec {
    /// Parse the text of `lucil-spec.toml` and check what the rest of Lucil leans on: unique
    /// corner and inventory names, lab corners that exist, a rising positive table grid,
    /// slew thresholds in order.
    pub fn parse(text: &str) -> Result<Spec> {
        let s: Spec = toml::from_str(text).context("parsing lucil-spec.toml")?;
        let mut names = std::collections::BTreeSet::new();
        for c in &s.corners {
            if !names.insert(c.name.as_str()) {
                bail!("lucil-spec.toml: corner {} given twice", c.name);
            }
        }
        for g in &s.lab_corners.grade {
            s.corner(g)?;
        }
        let mut ids = std::collections::BTreeSet::new();
        for i in &s.inventory {
            if !ids.insert(i.id.as_str()) {
                bail!("lucil-spec.toml: inventory id {} given twice", i.id);
            }
        }
        if s.inventory.is_empty() {
            bail!("lucil-spec.toml lists no inventory");
        }
        let l = &s.liberty;
        for (n, v) in [("input_transition", &l.input_transition), ("output_load", &l.output_load)] {
            if v.len() < 2 || v.windows(2).any(|w| w[1] <= w[0]) || v[0] <= 0.0 {
                bail!("liberty.{n} must be at least two positive values in rising order");
            }
        }
        if l.slew_lower_pct >= l.slew_upper_pct {
            bail!("liberty: slew_lower_pct must be below slew_upper_pct");
        }
        Ok(s)
    }

    /// The compiled-in specification.
    pub fn builtin() -> &'static Spec {
        static S: OnceLock<Spec> = OnceLock::new();
        S.get_or_init(|| Spec::parse(SPEC_TOML).expect("spec/lucil-spec.toml parses (a test checks it)"))
    }

    pub fn corner(&self, name: &str) -> Result<&Corner> {
        self.corners
            .iter()
            .find(|c| c.name == name)
            .ok_or_else(|| anyhow!("corner '{name}' is not in the Lucil specification, section 5"))
    }

    /// The corners every lab uses (`[lab_corners] grade`), in order.
    pub fn grade_corners(&self) -> Vec<&Corner> {
        self.lab_corners.grade.iter().filter_map(|n| self.corner(n).ok()).collect()
    }

    /// The corners of the Liberty views: every corner of section 5, in the specification's
    /// order (the lab corners for Liberty and block timing, and the others for hold arcs and
    /// block hold, which read the Liberty of their corner).
    pub fn liberty_corners(&self) -> Vec<&Corner> {
        self.corners.iter().collect()
    }

    /// The corners of the block's timing, each with the checks judged there, in the
    /// specification's order. Section 5: the lab corners are used for block timing (setup and
    /// hold); every other corner for block hold only.
    pub fn block_corners(&self) -> Vec<(&Corner, BlockChecks)> {
        self.corners
            .iter()
            .map(|c| (c, BlockChecks { setup: self.lab_corners.grade.contains(&c.name), hold: true }))
            .collect()
    }
}

/// The timing checks judged on the block at one corner (`Spec::block_corners`).
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct BlockChecks {
    pub setup: bool,
    pub hold: bool,
}

impl BlockChecks {
    /// The names of the checks, in the order the flow reports them (`setup`, `hold`).
    pub fn names(self) -> Vec<&'static str> {
        [("setup", self.setup), ("hold", self.hold)].into_iter().filter(|x| x.1).map(|x| x.0).collect()
    }
    /// The checks of a comma-separated list of names (`setup,hold`, `hold`); an empty list, an
    /// unknown or repeated name, or names out of order is an error.
    pub fn parse(list: &str) -> Result<BlockChecks> {
        let w: Vec<&str> = list.split(',').collect();
        let c = BlockChecks { setup: w.contains(&"setup"), hold: w.contains(&"hold") };
        if c.names().is_empty() || c.names() != w {
            bail!("'{list}' is not a list of block checks (setup,hold | setup | hold)");
        }
        Ok(c)
    }
}

// ---- the project's choices (lucil-project.toml) -------------------------------------------

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Project {
    pub tap: TapLimits,
    pub leakage: Leakage,
    pub levels: Levels,
    pub tie: Tie,
    pub header: HeaderChoice,
    pub stage: StageSwing,
    pub rubric: BTreeMap<String, u32>,
    /// Device sizes of each cell: cell -> key (wn, wp, l, ...) -> um.
    pub cells: BTreeMap<String, BTreeMap<String, f64>>,
    pub header_dc: HeaderDcChoice,
    pub latch_search: LatchSearch,
}

/// `[latch_search]`: the criterion that defines a latch's setup, hold, recovery and removal, and
/// the search that finds them (`lucil_char::seq`; spec/lucil-project.toml states why each number).
#[derive(Clone, Copy, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct LatchSearch {
    /// Setup and recovery: the new value's delay to Q (its 50 % to Q's 50 %) may grow by at most
    /// this many per cent over its value with the edge at the far early end of the bracket.
    pub delay_pushout_pct: f64,
    /// Hold and removal: Q may move from the value it holds by at most this fraction of the
    /// supply at any time of the run.
    pub glitch_fraction: f64,
    /// The search's bracket reaches this far past the two ramps (ns) on each side.
    pub bracket_margin_ns: f64,
    /// The bisection halves the bracket until it is at most this wide (ps): a fixed count of
    /// steps for each bracket, never a time limit.
    pub resolution_ps: f64,
    /// Each run ends this long after its last ramp ends (ns).
    pub settle_ns: f64,
    /// ngspice's print step and the upper bound of its time step (ps), and its reltol: the same
    /// in every run.
    pub tstep_ps: f64,
    pub tmax_ps: f64,
    pub reltol: f64,
}

impl LatchSearch {
    /// The bisection steps that bring a bracket `width_ns` wide to the resolution: the least n
    /// with width / 2^n <= resolution.
    pub fn steps(&self, width_ns: f64) -> u32 {
        let r = self.resolution_ps * 1e-3;
        let mut n = 0;
        let mut w = width_ns;
        while w > r * (1.0 + 1e-9) {
            w /= 2.0;
            n += 1;
        }
        n
    }
}

/// `[tap]`: tap spacing in a row (spec/lucil-project.toml states where the numbers come from).
#[derive(Clone, Copy, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct TapLimits {
    pub max_spacing_um: f64,
    pub max_end_distance_um: f64,
}

#[derive(Clone, Copy, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Leakage {
    pub budget_125c_nw_x1: f64,
    /// The least leakage current the benches resolve, A: a state's measured supply current
    /// below it (zero and negative among them) is written to Liberty as this current times the
    /// supply, a bound and not a figure (spec/lucil-project.toml states the basis).
    pub current_resolution_a: f64,
}

impl Leakage {
    /// The leakage power written for a state whose supply current was measured as
    /// `measured_nw` / `supply`: the measured power, or the resolution's power
    /// (`current_resolution_a` x `supply`) where the measured current lies below the resolution.
    /// Returns (nW, true when the resolution was written). A non-finite figure is an error.
    pub fn resolved_nw(&self, measured_nw: f64, supply: f64) -> Result<(f64, bool)> {
        if !measured_nw.is_finite() || !(supply.is_finite() && supply > 0.0) {
            bail!("leakage {measured_nw} nW at supply {supply} V is not a figure");
        }
        let floor = self.current_resolution_a * supply * 1e9;
        Ok(if measured_nw < floor { (floor, true) } else { (measured_nw, false) })
    }
}

/// `[tie]`: the DC current a tie cell's output sources and sinks in its functional check.
#[derive(Clone, Copy, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Tie {
    pub output_current_ua: f64,
}

/// `[header]`: the header's code word (its bit count and sense) and the code at which the
/// starved stages are simulated, characterised and placed.
#[derive(Clone, Copy, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct HeaderChoice {
    /// Code bits, branch k (from 0) has 2^k unit fingers.
    pub bits: u32,
    /// true: a bit at 0 V turns its branch on (the bit drives its branch's pfet gate).
    pub active_low: bool,
    /// The stated code (0 < code < 2^bits) of the stages' simulation, Liberty and block.
    pub stage_code: u32,
}

impl HeaderChoice {
    /// The level (true = high) of each code bit, least significant first, that sets `code`.
    pub fn bit_levels(&self, code: u32) -> Vec<bool> {
        (0..self.bits).map(|k| ((code >> k) & 1 == 1) != self.active_low).collect()
    }
}

/// `[header_dc]`: the conditions and limit of the header's DC test (`lucil char header-dc`).
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct HeaderDcChoice {
    /// The header's output (VSTARVE) is held at this fraction of the corner's supply.
    pub output_fraction: f64,
    /// Each single-bit code 2^k passes when its current lies within this fraction of 2^k times
    /// the unit branch's (code 1) current.
    pub branch_tolerance: f64,
    /// The committed report's currents against a regenerated one: the Liberty's relative figure
    /// tolerance, or this many pA, whichever is larger.
    pub regenerated_floor_pa: f64,
    /// Code 0 (every branch off) passes when its current lies at or below this many pA, one
    /// limit a corner (by the specification's corner name).
    pub code0_limit_pa: BTreeMap<String, f64>,
}

impl HeaderDcChoice {
    /// The held output voltage at supply `vdd`, V.
    pub fn output_voltage(&self, vdd: f64) -> f64 {
        self.output_fraction * vdd
    }

    /// The stated code-0 limit of `corner`, A; a corner without one is an error (the test
    /// cannot judge code 0 there).
    pub fn code0_limit_a(&self, corner: &str) -> Result<f64> {
        self.code0_limit_pa
            .get(corner)
            .map(|pa| pa * 1e-12)
            .ok_or_else(|| anyhow!("[header_dc] code0_limit_pa states no limit for corner {corner}: code 0 cannot be judged there"))
    }
}

/// `[stage]`: the stated swing of a current-starved stage (the Lucil specification, section 9,
/// item 4: reduced-swing cells reach a stated swing), as fractions of the corner's supply: with
/// the header at `[header] stage_code`, the settled output reaches at least `swing_high_min_fraction`
/// (input low) and at most `swing_low_max_fraction` (input high).
#[derive(Clone, Copy, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct StageSwing {
    pub swing_high_min_fraction: f64,
    pub swing_low_max_fraction: f64,
}

/// `[levels]`: what reads as a logic level, as fractions of the corner's supply.
#[derive(Clone, Copy, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Levels {
    pub high_min_fraction: f64,
    pub low_max_fraction: f64,
}

impl Levels {
    /// A voltage read as logic at supply `vdd`: Some(true) at or above the high fraction,
    /// Some(false) at or below the low fraction, None (undecided) between or not a number.
    pub fn decide(&self, v: f64, vdd: f64) -> Option<bool> {
        if !v.is_finite() {
            None
        } else if v >= self.high_min_fraction * vdd {
            Some(true)
        } else if v <= self.low_max_fraction * vdd {
            Some(false)
        } else {
            None
        }
    }
}

impl Project {
    pub fn parse(text: &str) -> Result<Project> {
        let p: Project = toml::from_str(text).context("parsing lucil-project.toml")?;
        let l = &p.levels;
        if !(0.0 < l.low_max_fraction && l.low_max_fraction < l.high_min_fraction && l.high_min_fraction < 1.0) {
            bail!("lucil-project.toml: [levels] needs 0 < low_max_fraction < high_min_fraction < 1");
        }
        if !(p.tie.output_current_ua.is_finite() && p.tie.output_current_ua > 0.0) {
            bail!("lucil-project.toml: [tie] output_current_ua must be a positive number");
        }
        let s = &p.stage;
        if !(0.0 < s.swing_low_max_fraction && s.swing_low_max_fraction < s.swing_high_min_fraction && s.swing_high_min_fraction < 1.0) {
            bail!("lucil-project.toml: [stage] needs 0 < swing_low_max_fraction < swing_high_min_fraction < 1");
        }
        let h = &p.header;
        if !(1..=8).contains(&h.bits) || h.stage_code == 0 || h.stage_code >= 1 << h.bits {
            bail!("lucil-project.toml: [header] needs 1 to 8 bits and 0 < stage_code < 2^bits");
        }
        let d = &p.header_dc;
        if !(d.output_fraction > 0.0 && d.output_fraction < 1.0) {
            bail!("lucil-project.toml: [header_dc] output_fraction must lie between 0 and 1 (the output between the rails)");
        }
        // A branch of twice its weight is 100 % over, one of half its weight 50 % under: a
        // tolerance of 0.5 or more could pass the second.
        if !(d.branch_tolerance > 0.0 && d.branch_tolerance < 0.5) {
            bail!("lucil-project.toml: [header_dc] branch_tolerance must lie between 0 and 0.5 (at 0.5 a branch of half its weight passes)");
        }
        if !(d.regenerated_floor_pa.is_finite() && d.regenerated_floor_pa > 0.0) {
            bail!("lucil-project.toml: [header_dc] regenerated_floor_pa must be a positive number");
        }
        if d.code0_limit_pa.is_empty() {
            bail!("lucil-project.toml: [header_dc] code0_limit_pa states no corner");
        }
        for (c, v) in &d.code0_limit_pa {
            if !(v.is_finite() && *v > 0.0) {
                bail!("lucil-project.toml: [header_dc] code0_limit_pa of {c} must be a positive number of pA");
            }
        }
        let r = p.leakage.current_resolution_a;
        if !(r.is_finite() && r > 0.0) {
            bail!("lucil-project.toml: [leakage] current_resolution_a must be a positive number of amperes");
        }
        let q = &p.latch_search;
        let pos = |x: f64| x.is_finite() && x > 0.0;
        if !(pos(q.delay_pushout_pct) && q.delay_pushout_pct < 100.0) {
            bail!("lucil-project.toml: [latch_search] delay_pushout_pct must lie between 0 and 100");
        }
        if !(pos(q.glitch_fraction) && q.glitch_fraction < 0.5) {
            bail!("lucil-project.toml: [latch_search] glitch_fraction must lie between 0 and 0.5 (at 0.5 Q may cross the delay threshold)");
        }
        if !(pos(q.bracket_margin_ns) && pos(q.resolution_ps) && pos(q.settle_ns) && pos(q.tstep_ps) && pos(q.tmax_ps) && pos(q.reltol)) {
            bail!("lucil-project.toml: [latch_search] bracket_margin_ns, resolution_ps, settle_ns, tstep_ps, tmax_ps and reltol must be positive numbers");
        }
        if q.tmax_ps < q.tstep_ps || q.resolution_ps * 1e-3 >= q.bracket_margin_ns {
            bail!("lucil-project.toml: [latch_search] needs tmax_ps >= tstep_ps and a resolution finer than the bracket's margin");
        }
        Ok(p)
    }

    pub fn builtin() -> &'static Project {
        static P: OnceLock<Project> = OnceLock::new();
        P.get_or_init(|| Project::parse(PROJECT_TOML).expect("spec/lucil-project.toml parses (a test checks it)"))
    }

    /// A device size of a cell, um.
    pub fn size(&self, cell: &str, key: &str) -> Result<f64> {
        self.cells
            .get(cell)
            .and_then(|c| c.get(key))
            .copied()
            .ok_or_else(|| anyhow!("spec/lucil-project.toml has no cells.{cell}.{key}"))
    }
}

// ---- the cell registry (lucil-cells.toml) -------------------------------------------------

/// The LEF class of a cell.
#[derive(Clone, Copy, Debug, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "lowercase")]
pub enum CellClass {
    Core,
    Welltap,
    Spacer,
}

impl CellClass {
    /// The name the registry writes (and the listing `cells.txt` prints).
    pub fn name(self) -> &'static str {
        match self {
            CellClass::Core => "core",
            CellClass::Welltap => "welltap",
            CellClass::Spacer => "spacer",
        }
    }
}

/// The gates a cell goes through; each names the make targets and checks that run it.
#[derive(Clone, Copy, Debug, Deserialize, PartialEq, Eq, PartialOrd, Ord)]
#[serde(rename_all = "snake_case")]
pub enum Gate {
    /// Magic and KLayout DRC between taps and in the abutment array.
    Drc,
    /// netgen LVS against the lab's hand-written schematic, by name and by port position.
    Lvs,
    /// The stated DC test of a cell with no logic (tap, fillers).
    Dc,
    /// ngspice on the extracted netlist against the Verilog model at the lab corners.
    Sim,
    /// Liberty tables from ngspice, and the Verilog model's delays from them.
    Liberty,
    /// One arc re-simulated by a fixed deck.
    Resim,
    /// Beside the kit counterpart, one bench, one run.
    VsKit,
    /// KLayout XOR against every kit cell.
    KitXor,
    /// Placed in the OpenROAD block.
    Block,
    /// A lab: lab text, schematic, Verilog model, rubric; the reference scores full marks.
    Lab,
    /// The header's DC test: the output current at every code (Lucil specification, section 7).
    HeaderDc,
}

impl Gate {
    /// Every gate, in the order the registry's comment lists them.
    pub const ALL: [Gate; 11] = [
        Gate::Drc,
        Gate::Lvs,
        Gate::Dc,
        Gate::Sim,
        Gate::Liberty,
        Gate::Resim,
        Gate::VsKit,
        Gate::KitXor,
        Gate::Block,
        Gate::Lab,
        Gate::HeaderDc,
    ];

    /// The name the registry writes.
    pub fn name(self) -> &'static str {
        match self {
            Gate::Drc => "drc",
            Gate::Lvs => "lvs",
            Gate::Dc => "dc",
            Gate::Sim => "sim",
            Gate::Liberty => "liberty",
            Gate::Resim => "resim",
            Gate::VsKit => "vs_kit",
            Gate::KitXor => "kit_xor",
            Gate::Block => "block",
            Gate::Lab => "lab",
            Gate::HeaderDc => "header_dc",
        }
    }

    /// The gate of a name the registry writes.
    pub fn from_name(s: &str) -> Option<Gate> {
        Gate::ALL.into_iter().find(|g| g.name() == s)
    }
}

/// What a cell is, beyond its logic: most cells are plain; the current-starved inverter stage
/// takes its pull-up's supply on a port of its own (the starved supply), which the header's one
/// output feeds (the first document, Section III-A, Figs. 9 and 10).
#[derive(Clone, Copy, Debug, Default, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "snake_case")]
pub enum CellKind {
    /// A logic cell whose pull-ups draw from VPWR, or a cell with no logic.
    #[default]
    Plain,
    /// A logic cell whose pfet sources are the starved-supply port: its ports are the inputs,
    /// the output, the starved supply (the header's output, by name), then the four supplies.
    Starved,
    /// The header: pfet branches from VPWR to its one output (the starved supply), each switched
    /// by one code bit (its inputs, the least significant first). No Liberty function.
    Header,
    /// A level-sensitive D latch: its output's function is the latch's state `IQ`; `enable`
    /// names the Liberty enable expression (the gate pin, inverted for a latch transparent while
    /// its gate is low) and `clear`, when given, the Liberty clear expression (an active-low
    /// reset pin, inverted).
    Latch,
}

/// One row of the registry.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct CellDef {
    pub name: String,
    /// The generator of crates/cells that draws it.
    pub generator: String,
    /// Width in sites of the row template.
    pub sites: u32,
    pub class: CellClass,
    /// The interface's port order (Verilog model, schematic, extracted .subckt).
    pub ports: Vec<String>,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    /// The Liberty function of the (single) output; empty for a cell with no logic.
    pub function: String,
    /// Liberty cell footprint.
    pub footprint: String,
    /// The kit counterpart of the Lucil specification, section 10.
    pub kit: String,
    pub gates: Vec<Gate>,
    /// Plain (the default), starved or header.
    #[serde(default)]
    pub kind: CellKind,
    /// For a cell without a kit counterpart (kit = ""): the Lucil cell it is reported beside in
    /// the kit comparison, at the same bench and load (empty otherwise).
    #[serde(default)]
    pub beside: String,
    /// A latch's Liberty enable expression (`GATE`, or `!GATE_N` for a latch transparent while
    /// its gate is low); empty for every other kind.
    #[serde(default)]
    pub enable: String,
    /// A latch's Liberty clear expression (`!RESET_B`), when it has a reset; empty otherwise.
    #[serde(default)]
    pub clear: String,
}

impl CellDef {
    pub fn has(&self, g: Gate) -> bool {
        self.gates.contains(&g)
    }
    /// The power and bulk ports: the ports that are neither inputs nor outputs (a starved
    /// cell's starved-supply port among them).
    pub fn supplies(&self) -> Vec<&str> {
        self.ports.iter().filter(|p| !self.inputs.contains(p) && !self.outputs.contains(p)).map(String::as_str).collect()
    }
    /// A starved cell's starved-supply port (the port after its output); None for other kinds.
    pub fn starved_pin(&self) -> Option<&str> {
        match self.kind {
            CellKind::Starved => self.ports.get(self.inputs.len() + self.outputs.len()).map(String::as_str),
            _ => None,
        }
    }
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Registry {
    #[serde(rename = "cell")]
    pub cells: Vec<CellDef>,
}

/// The supply and bulk pins every Lucil cell has, in the kit's names and order.
pub const SUPPLIES: [&str; 4] = ["VPWR", "VGND", "VPB", "VNB"];

impl Registry {
    /// Parse `lucil-cells.toml`: unique names; every port list is the inputs, then the outputs,
    /// then VPWR VGND VPB VNB (VPWR VGND alone for a cell with no logic); a logic cell has a function and one output, a cell with no logic
    /// neither; gates that need logic only on logic cells.
    pub fn parse(text: &str) -> Result<Registry> {
        let r: Registry = toml::from_str(text).context("parsing lucil-cells.toml")?;
        if r.cells.is_empty() {
            bail!("lucil-cells.toml lists no cell");
        }
        let mut names = std::collections::BTreeSet::new();
        for c in &r.cells {
            if !names.insert(c.name.as_str()) {
                bail!("lucil-cells.toml: cell {} given twice", c.name);
            }
            // The supplies: all four for a cell with devices on signals; a cell with no logic
            // (tap, fillers) may have its rails only, as the kit's tap does. A starved cell has
            // the header's output between its own output and the four.
            let logic = !c.function.is_empty();
            let ok = |sup: &[&str]| {
                let want: Vec<&str> = c.inputs.iter().chain(c.outputs.iter()).map(String::as_str).chain(sup.iter().copied()).collect();
                c.ports.iter().map(String::as_str).collect::<Vec<_>>() == want
            };
            match c.kind {
                CellKind::Plain => {
                    if !(ok(&SUPPLIES) || (!logic && ok(&SUPPLIES[..2]))) {
                        bail!("lucil-cells.toml: {}: ports {:?} are not its inputs, outputs and {:?} in that order", c.name, c.ports, SUPPLIES);
                    }
                }
                CellKind::Starved => {
                    let h = r.header().with_context(|| format!("lucil-cells.toml: {}: a starved cell is fed by the header", c.name))?;
                    let s = h.outputs.first().map(String::as_str).unwrap_or("");
                    let mut sup = vec![s];
                    sup.extend(SUPPLIES);
                    if !ok(&sup) {
                        bail!("lucil-cells.toml: {}: ports {:?} are not its inputs, outputs, the header's output {s} and {:?} in that order", c.name, c.ports, SUPPLIES);
                    }
                    if !logic {
                        bail!("lucil-cells.toml: {}: a starved cell is a logic cell", c.name);
                    }
                }
                CellKind::Latch => {}
                CellKind::Header => {
                    if !ok(&SUPPLIES) || logic || c.outputs.len() != 1 || c.inputs.is_empty() {
                        bail!("lucil-cells.toml: {}: a header has code inputs, one output, no function, then {:?}", c.name, SUPPLIES);
                    }
                    for g in [Gate::Sim, Gate::Resim, Gate::VsKit, Gate::Dc] {
                        if c.has(g) {
                            bail!("lucil-cells.toml: {}: gate {g:?} is not for a header (its DC test is header_dc)", c.name);
                        }
                    }
                }
            }
            if c.kind == CellKind::Latch {
                if !ok(&SUPPLIES) || c.function != "IQ" || c.outputs.len() != 1 || c.enable.is_empty() {
                    bail!("lucil-cells.toml: {}: a latch has its inputs, one output of function \"IQ\", an enable expression, then {:?}", c.name, SUPPLIES);
                }
                let pin = |e: &str| e.trim_start_matches('!').to_string();
                if !c.inputs.contains(&pin(&c.enable)) || (!c.clear.is_empty() && !c.inputs.contains(&pin(&c.clear))) {
                    bail!("lucil-cells.toml: {}: enable {:?} and clear {:?} name an input pin each (an optional leading !)", c.name, c.enable, c.clear);
                }
            } else if !c.enable.is_empty() || !c.clear.is_empty() {
                bail!("lucil-cells.toml: {}: enable and clear are for a latch", c.name);
            }
            if c.has(Gate::HeaderDc) && c.kind != CellKind::Header {
                bail!("lucil-cells.toml: {}: gate header_dc is for the header", c.name);
            }
            if c.sites == 0 {
                bail!("lucil-cells.toml: {}: zero sites", c.name);
            }
            if logic && c.outputs.len() != 1 {
                bail!("lucil-cells.toml: {}: a logic cell has one output", c.name);
            }
            let header = c.kind == CellKind::Header;
            if !logic && !header && (!c.outputs.is_empty() || !c.inputs.is_empty()) {
                bail!("lucil-cells.toml: {}: a cell with signal pins needs a function", c.name);
            }
            // vs_kit is for every cell with a counterpart: a cell with no logic is compared by
            // area (it has no devices to measure). The header has devices and pins but no logic:
            // LVS, its Liberty (pins only) and its lab.
            for g in [Gate::Sim, Gate::Liberty, Gate::Resim, Gate::Lab, Gate::Lvs] {
                if c.has(g) && !logic && !(header && matches!(g, Gate::Liberty | Gate::Lab | Gate::Lvs)) {
                    bail!("lucil-cells.toml: {}: gate {g:?} needs a logic cell", c.name);
                }
            }
            if c.has(Gate::VsKit) && c.kit.trim().is_empty() && c.beside.is_empty() {
                bail!("lucil-cells.toml: {}: gate vs_kit needs a kit counterpart, or a Lucil cell to stand beside", c.name);
            }
            if !c.beside.is_empty() {
                if !c.kit.trim().is_empty() {
                    bail!("lucil-cells.toml: {}: beside is for a cell without a kit counterpart", c.name);
                }
                match r.cells.iter().find(|b| b.name == c.beside) {
                    Some(b) if !b.kit.trim().is_empty() && b.has(Gate::VsKit) => {}
                    _ => bail!("lucil-cells.toml: {}: beside names {}, which is no cell of the kit comparison", c.name, c.beside),
                }
            }
            if c.has(Gate::Resim) && c.inputs.is_empty() {
                bail!("lucil-cells.toml: {}: gate resim needs an arc (a cell with inputs)", c.name);
            }
            if c.has(Gate::Dc) && logic {
                bail!("lucil-cells.toml: {}: the DC test is for cells with no logic", c.name);
            }
        }
        Ok(r)
    }

    pub fn builtin() -> &'static Registry {
        static R: OnceLock<Registry> = OnceLock::new();
        R.get_or_init(|| Registry::parse(CELLS_TOML).expect("spec/lucil-cells.toml parses (a test checks it)"))
    }

    pub fn cell(&self, name: &str) -> Result<&CellDef> {
        self.cells.iter().find(|c| c.name == name).ok_or_else(|| {
            anyhow!("no cell '{name}' in spec/lucil-cells.toml (cells: {})", self.names().join(", "))
        })
    }

    pub fn names(&self) -> Vec<&str> {
        self.cells.iter().map(|c| c.name.as_str()).collect()
    }

    /// The cells that go through gate `g`, in the registry's order.
    pub fn with(&self, g: Gate) -> Vec<&CellDef> {
        self.cells.iter().filter(|c| c.has(g)).collect()
    }

    /// The registry's lists of cells as the make fragment names them (`lucil cells --make`):
    /// CELLS_ALL, CELLS_<GATE> for each gate, CELLS_STARVED (the current-starved stages) and
    /// CELL_HEADER (the header that feeds them), each in the registry's order.
    pub fn make_lists(&self) -> Vec<(String, Vec<&str>)> {
        let mut out = vec![("CELLS_ALL".to_string(), self.names())];
        for g in Gate::ALL {
            out.push((format!("CELLS_{}", g.name().to_ascii_uppercase()), self.with(g).iter().map(|c| c.name.as_str()).collect()));
        }
        let kind = |k: CellKind| self.cells.iter().filter(|c| c.kind == k).map(|c| c.name.as_str()).collect();
        out.push(("CELLS_STARVED".to_string(), kind(CellKind::Starved)));
        out.push(("CELL_HEADER".to_string(), kind(CellKind::Header)));
        out.push(("CELLS_LATCH".to_string(), kind(CellKind::Latch)));
        out
    }

    /// The cell of kind header (exactly one).
    pub fn header(&self) -> Result<&CellDef> {
        let h: Vec<&CellDef> = self.cells.iter().filter(|c| c.kind == CellKind::Header).collect();
        match h.as_slice() {
            [one] => Ok(one),
            _ => bail!("spec/lucil-cells.toml holds {} cells of kind header, not one", h.len()),
        }
    }

    /// The cell of class welltap (exactly one).
    pub fn tap(&self) -> Result<&CellDef> {
        let t: Vec<&CellDef> = self.cells.iter().filter(|c| c.class == CellClass::Welltap).collect();
        match t.as_slice() {
            [one] => Ok(one),
            _ => bail!("spec/lucil-cells.toml holds {} well-tap cells, not one", t.len()),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_latch_search_section_is_read_and_each_limit_just_past_fails() {
        let q = Project::parse(PROJECT_TOML).unwrap().latch_search;
        assert_eq!((q.delay_pushout_pct, q.glitch_fraction, q.resolution_ps), (10.0, 0.1, 0.5));
        // 0.5 ps: a 2 ns bracket needs 12 halvings (2000 / 2^12 = 0.488 ps), 2.0481 ns 13
        assert_eq!(q.steps(2.0), 12);
        assert_eq!(q.steps(2.0481), 13);
        let sec = |t: &str| {
            let a = PROJECT_TOML.find("[latch_search]").unwrap();
            format!("{}{}", &PROJECT_TOML[..a], t)
        };
        let body = &PROJECT_TOML[PROJECT_TOML.find("[latch_search]").unwrap()..];
        assert!(Project::parse(&sec("")).is_err(), "a missing section fails");
        for (from, to, ok) in [
            ("glitch_fraction = 0.1", "glitch_fraction = 0.4999", true),
            ("glitch_fraction = 0.1", "glitch_fraction = 0.5", false),
            ("glitch_fraction = 0.1", "glitch_fraction = 0.0", false),
            ("delay_pushout_pct = 10.0", "delay_pushout_pct = 99.9", true),
            ("delay_pushout_pct = 10.0", "delay_pushout_pct = 100.0", false),
            ("delay_pushout_pct = 10.0", "delay_pushout_pct = -1.0", false),
            ("tmax_ps = 15.0", "tmax_ps = 1.0", true),
            ("tmax_ps = 15.0", "tmax_ps = 0.999", false),
            ("resolution_ps = 0.5", "resolution_ps = 0.0", false),
            ("reltol = 0.001", "reltol = x", false),
            ("settle_ns = 0.5\n", "", false),
        ] {
            assert!(body.contains(from), "{from}");
            let t = sec(&body.replacen(from, to, 1));
            assert_eq!(Project::parse(&t).is_ok(), ok, "{to}");
        }
    }

    #[test]
    fn the_three_files_parse() {
        let s = Spec::parse(SPEC_TOML).unwrap();
        assert_eq!(s.template.site_name, "lucil7t");
        assert_eq!(s.grade_corners().iter().map(|c| c.name.as_str()).collect::<Vec<_>>(), ["tt_027C_1v80", "ss_125C_1v60"]);
        assert_eq!(s.corner("ff_n40C_1v95").unwrap().rc_corner, "min");
        let names = |v: Vec<&Corner>| v.iter().map(|c| c.name.clone()).collect::<Vec<_>>();
        assert_eq!(names(s.liberty_corners()), ["tt_027C_1v80", "ss_125C_1v60", "ff_n40C_1v95"]);
        let b: Vec<(&str, &str, Vec<&str>)> =
            s.block_corners().iter().map(|(c, k)| (c.name.as_str(), c.rc_corner.as_str(), k.names())).collect();
        assert_eq!(
            b,
            [
                ("tt_027C_1v80", "nom", vec!["setup", "hold"]),
                ("ss_125C_1v60", "max", vec!["setup", "hold"]),
                ("ff_n40C_1v95", "min", vec!["hold"])
            ]
        );
        assert!(s.corner("nokit_027C_1v80").is_err());
        let p = Project::parse(PROJECT_TOML).unwrap();
        assert_eq!(p.tap.max_spacing_um, 27.60);
        assert_eq!(p.size("inv_x1", "wn").unwrap(), 0.48);
        let r = Registry::parse(CELLS_TOML).unwrap();
        assert!(r.cell("inv_x1").is_ok() && r.cell("nokit_inv").is_err());
        assert_eq!(r.tap().unwrap().name, "tap");
    }

    #[test]
    fn a_missing_unknown_or_mistyped_key_fails() {
        assert!(Spec::parse(&SPEC_TOML.replace("[liberty]", "[libertyx]")).is_err());
        assert!(Spec::parse(&SPEC_TOML.replace("late = 1.05", "late = 1.05\nlater = 1.1")).is_err());
        assert!(Spec::parse(&SPEC_TOML.replace("max_fanout = 10", "max_fanout = \"10\"")).is_err());
        assert!(Spec::parse(&SPEC_TOML.replace("input_transition = [0.01, 0.05,", "input_transition = [0.05, 0.01,")).is_err());
        assert!(Spec::parse(&SPEC_TOML.replace("grade = [\"tt_027C_1v80\"", "grade = [\"nokit_027C_1v80\"")).is_err());
        assert!(Spec::parse("").is_err());
        assert!(Project::parse(&PROJECT_TOML.replace("max_spacing_um", "max_spacing")).is_err());
        assert!(Project::parse(&PROJECT_TOML.replace("high_min_fraction = 0.9", "high_min_fraction = 0.05")).is_err());
        assert!(Registry::parse(&CELLS_TOML.replacen("sites = ", "width = ", 1)).is_err());
        assert!(Registry::parse("").is_err());
    }

    /// The gates a row may hold: vs_kit on a cell with no logic (compared by area) but never
    /// without a counterpart; resim never on a cell with no inputs; the tie current positive.
    #[test]
    fn gate_rules_of_the_registry_and_the_tie_current() {
        let row = |name: &str, ports: &str, inputs: &str, outputs: &str, function: &str, kit: &str, gates: &str| {
            format!("[[cell]]\nname = \"{name}\"\ngenerator = \"fill\"\nsites = 1\nclass = \"core\"\nports = [{ports}]\ninputs = [{inputs}]\noutputs = [{outputs}]\nfunction = \"{function}\"\nfootprint = \"f\"\nkit = \"{kit}\"\ngates = [{gates}]\n")
        };
        let rails = "\"VPWR\", \"VGND\"";
        let tie = "\"HI\", \"VPWR\", \"VGND\", \"VPB\", \"VNB\"";
        assert!(Registry::parse(&row("f", rails, "", "", "", "sky130_fd_sc_hd__fill_1", "\"vs_kit\"")).is_ok());
        assert!(Registry::parse(&row("f", rails, "", "", "", "", "\"vs_kit\"")).is_err(), "vs_kit without a counterpart");
        assert!(Registry::parse(&row("f", rails, "", "", "", "k", "\"sim\"")).is_err(), "sim needs logic");
        assert!(Registry::parse(&row("t", tie, "", "\"HI\"", "1", "k", "\"sim\", \"liberty\", \"vs_kit\"")).is_ok());
        assert!(Registry::parse(&row("t", tie, "", "\"HI\"", "1", "k", "\"resim\"")).is_err(), "resim needs an arc");
        assert!(Project::parse(&PROJECT_TOML.replace("output_current_ua = 1.0", "output_current_ua = 0.0")).is_err());
        assert!(Project::parse(&PROJECT_TOML.replace("output_current_ua = 1.0", "output_current_ua = -1.0")).is_err());
        assert!(Project::parse(&PROJECT_TOML.replace("output_current_ua = 1.0", "")).is_err());
        assert_eq!(Project::parse(PROJECT_TOML).unwrap().tie.output_current_ua, 1.0);
    }

    /// The names this module prints are the ones serde reads, for every gate and class.
    #[test]
    fn gate_and_class_names_read_back() {
        for g in Gate::ALL {
            let v: Gate = toml::from_str::<BTreeMap<String, Gate>>(&format!("g = \"{}\"", g.name())).unwrap()["g"];
            assert_eq!(v, g);
            assert_eq!(Gate::from_name(g.name()), Some(g));
        }
        for c in [CellClass::Core, CellClass::Welltap, CellClass::Spacer] {
            let v: CellClass = toml::from_str::<BTreeMap<String, CellClass>>(&format!("c = \"{}\"", c.name())).unwrap()["c"];
            assert_eq!(v, c);
        }
        assert_eq!(Gate::from_name("nokit"), None);
    }

    #[test]
    fn block_check_lists_read_back_or_are_refused() {
        for (t, setup, hold) in [("setup,hold", true, true), ("setup", true, false), ("hold", false, true)] {
            let c = BlockChecks::parse(t).unwrap();
            assert_eq!((c.setup, c.hold), (setup, hold));
            assert_eq!(c.names().join(","), t);
        }
        for bad in ["", "hold,setup", "setup,setup", "setup,hold,", "hold,nokit", "Setup"] {
            assert!(BlockChecks::parse(bad).is_err(), "{bad}");
        }
    }

    #[test]
    fn levels_decide_at_their_limits() {
        let l = Levels { high_min_fraction: 0.9, low_max_fraction: 0.1 };
        let (hi, lo) = (0.9 * 1.8, 0.1 * 1.8);
        assert_eq!(l.decide(hi, 1.8), Some(true), "at the high limit");
        assert_eq!(l.decide(hi - 1e-6, 1.8), None, "just under it");
        assert_eq!(l.decide(lo, 1.8), Some(false), "at the low limit");
        assert_eq!(l.decide(lo + 1e-6, 1.8), None, "just over it");
        assert_eq!(l.decide(f64::NAN, 1.8), None);
    }

    /// `[header_dc]`: each value just inside and just past its bounds, a missing and an unknown key.
    /// The registry's kinds and `beside`: the committed file parses; each rule broken once, in a
    /// copy, is refused.
    #[test]
    fn starved_and_header_rows_are_checked() {
        let r = Registry::parse(CELLS_TOML).unwrap();
        assert_eq!(r.header().unwrap().name, "header");
        assert_eq!(r.cell("csinv_p1").unwrap().starved_pin(), Some("VSTARVE"));
        assert_eq!(r.cell("inv_x1").unwrap().starved_pin(), None);
        let p1_ports = "ports = [\"A\", \"Y\", \"VSTARVE\", \"VPWR\", \"VGND\", \"VPB\", \"VNB\"]";
        let hdr_gates = "gates = [\"drc\", \"lvs\", \"liberty\", \"kit_xor\", \"block\", \"lab\", \"header_dc\"]";
        assert!(CELLS_TOML.contains(p1_ports) && CELLS_TOML.contains(hdr_gates) && CELLS_TOML.contains("kind = \"header\""));
        for (what, bad) in [
            ("a stage without its starved pin", CELLS_TOML.replacen(p1_ports, "ports = [\"A\", \"Y\", \"VPWR\", \"VGND\", \"VPB\", \"VNB\"]", 1)),
            ("a stage with its starved pin out of place", CELLS_TOML.replacen(p1_ports, "ports = [\"A\", \"Y\", \"VPWR\", \"VGND\", \"VPB\", \"VNB\", \"VSTARVE\"]", 1)),
            ("no header for the stages", CELLS_TOML.replacen("kind = \"header\"", "kind = \"plain\"", 1)),
            ("a header with a simulation gate", CELLS_TOML.replacen(hdr_gates, "gates = [\"drc\", \"lvs\", \"sim\", \"header_dc\"]", 1)),
            ("the DC test on a stage", CELLS_TOML.replacen("gates = [\"drc\", \"lvs\", \"sim\", \"liberty\", \"resim\", \"vs_kit\", \"kit_xor\", \"block\", \"lab\"]\nbeside", "gates = [\"drc\", \"lvs\", \"sim\", \"header_dc\", \"vs_kit\"]\nbeside", 1)),
            ("vs_kit with neither kit nor beside", CELLS_TOML.replacen("beside = \"inv_x1\"\n", "", 1)),
            ("beside a cell outside the kit comparison", CELLS_TOML.replacen("beside = \"inv_x1\"", "beside = \"fill9\"", 1)),
            ("beside on a cell with a kit counterpart", CELLS_TOML.replacen("kit = \"\"\ngates = [\"drc\", \"lvs\", \"sim\"", "kit = \"sky130_fd_sc_hd__inv_1\"\ngates = [\"drc\", \"lvs\", \"sim\"", 1)),
        ] {
            assert_ne!(bad, CELLS_TOML, "{what}: the copy is unchanged");
            assert!(Registry::parse(&bad).is_err(), "{what}");
        }
    }

    /// `[header]`: the stated code lies in 1 ..= 2^bits - 1 (just inside passes, just past on
    /// each side fails), and the code's levels follow the bits' sense.
    #[test]
    fn header_code_is_bounded_and_its_levels_follow_the_sense() {
        let with = |code: &str, bits: &str| PROJECT_TOML.replacen("stage_code = 1", code, 1).replacen("bits = 3", bits, 1);
        assert!(Project::parse(&with("stage_code = 7", "bits = 3")).is_ok());
        for (code, bits) in [("stage_code = 0", "bits = 3"), ("stage_code = 8", "bits = 3"), ("stage_code = 1", "bits = 0"), ("stage_code = 1", "bits = 9")] {
            assert!(Project::parse(&with(code, bits)).is_err(), "{code} {bits}");
        }
        let h = Project::parse(PROJECT_TOML).unwrap().header;
        assert_eq!(h.bit_levels(1), [false, true, true]);
        assert_eq!(h.bit_levels(6), [true, false, false]);
        let high = HeaderChoice { active_low: false, ..h };
        assert_eq!(high.bit_levels(1), [true, false, false]);
    }

    #[test]
    fn header_dc_conditions_are_read_and_bounded() {
        let p = Project::parse(PROJECT_TOML).unwrap();
        let d = p.header_dc.clone();
        assert!((d.output_voltage(1.8) - d.output_fraction * 1.8).abs() < 1e-15);
        let with = |key: &str, v: &str| {
            let mut hits = 0;
            let t: Vec<String> = PROJECT_TOML
                .lines()
                .map(|l| if l.starts_with(&format!("{key} = ")) { hits += 1; format!("{key} = {v}") } else { l.to_string() })
                .collect();
            assert_eq!(hits, 1, "{key} appears once");
            Project::parse(&(t.join("\n") + "\n"))
        };
        for (key, ok, bad) in [
            ("output_fraction", ["0.001", "0.999"], ["0.0", "1.0"]),
            ("branch_tolerance", ["0.001", "0.499"], ["0.0", "0.5"]),
            ("regenerated_floor_pa", ["0.001", "1e6"], ["0.0", "-1.0"]),
        ] {
            for v in ok {
                assert!(with(key, v).is_ok(), "{key} = {v} must be accepted");
            }
            for v in bad {
                assert!(with(key, v).is_err(), "{key} = {v} must be refused");
            }
            assert!(with(key, "\"0.1\"").is_err(), "{key} as text");
        }
        assert!(Project::parse(&PROJECT_TOML.replace("branch_tolerance", "branch_tol")).is_err());
        assert!(Project::parse(&PROJECT_TOML.replace("[header_dc]", "[header_dcx]")).is_err());
    }
}
