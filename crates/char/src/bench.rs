//! The characteriser's ngspice bench: single-input cells (one arc, input to output) and cells
//! with no inputs (tie cells) on their extracted netlists (resistance and capacitance, `lucil
//! extract --rc`), one deck a corner holding one instance a grid point and four instances a tie
//! cell.
//!
//! Each instance has its own supply source (VPWR and VPB on it, VGND and VNB on ground), its own
//! input source and its own load capacitor. The input is a linear ramp whose full-swing time is
//! the grid's transition divided by 0.6 (a 20 %-80 % transition is 60 % of a linear ramp); the
//! deck measures the input's own 20 %-80 % time back, and a ramp more than 0.1 % off is an error.
//! The input rises at `T1`, falls at `t2`, and the run ends at `tend`; each edge has the same
//! settling window, at whose end the output must have settled to within 1 % of a rail.
//!
//! Figures of an instance (seconds, joules, farads in the deck; ns, pJ, pF in Liberty):
//! - delay: input 50 % to output 50 %; transition: output 20 % to 80 % (or 80 % to 20 %);
//! - energy of an output edge: the charge drawn from the supply over the edge's window times the
//!   supply, less the leakage of the state after the edge over that window, less
//!   C_load x supply^2 / 2 (the kit's split of switching power: the same convention gives its
//!   inv_1 a negative `fall_power` of about C_load x supply^2 / 2);
//! - input capacitance: the charge through the input source over an input edge's window,
//!   divided by the supply;
//! - leakage: `op` on two further instances with the input held at 0 and at the supply.
//!
//! A point may take its load from the deck itself (`Point::fo4_of`): FO4, a load of four times
//! the cell's own input capacitance, the mean of the rising and falling input capacitance that
//! the same deck measured at another point of the same cell. The deck runs its transient twice:
//! the first run measures the points of fixed load; the FO4 capacitors are then set (`alter`)
//! from those measurements, and the second run measures the FO4 points.
//!
//! A current-starved stage (registry kind `starved`) takes its pull-up's supply on a pin of its own
//! (VSTARVE): each of its instances gets an instance of the header of its own (`HeaderFeed`: the
//! header's netlist, its code pins held at `[header] stage_code` of spec/lucil-project.toml, VPWR
//! and VPB on the instance's supply, VGND and VNB on ground, its output on the stage's VSTARVE).
//! A bench that holds a starved stage has the longer settling window `SETTLE_STARVED`.
//! With `pin_caps` set (the Liberty bench), a bench also measures the capacitance of each starved
//! stage's VSTARVE pin and of each header's code pins, as an input's: the charge through the pin's
//! own ramp source over each edge's window, divided by the supply (see `Bench::deck`).
//!
//! A tie cell (no inputs, one output held at a constant level) gets four instances at the
//! operating point (`op`), each with its own supply: output open (leakage), output sourcing the
//! stated DC current, output sinking it, and output held by a voltage source at the `[levels]`
//! limit of its level (high_min_fraction of the supply for a 1, low_max_fraction for a 0),
//! whose current is the current at which the output reaches that limit.

use lucil_geom::spice::Subckt;
use crate::ngspice::{self, Job, RunOut};
use crate::spec::{Corner, Spec};
use anyhow::{bail, Context, Result};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

/// Start of the input's first (rising) ramp, s.
pub const T1: f64 = 1e-9;
/// Settling window after each ramp, s. The slowest output edge of the Liberty grid (ss_125C_1v60,
/// 1.5 ns input into 40 fF on inv_x1: 1.0 ns delay, 0.84 ns from 20 % to 80 %, as `make liberty`
/// measured on 2026-12-17) reaches 1 % of its rail about 2.5 ns after the ramp ends; each window's
/// end is checked (`figures`: the output within 1 % of a rail), so a window too short is an
/// error, never a figure. Every window is simulated at the 1 ps step, so the window's length
/// sets the run time.
pub const SETTLE: f64 = 5e-9;
/// Settling window of a bench that holds a current-starved stage, s. A starved stage's rising
/// output is fed through the header at `[header] stage_code` (one unit branch: W 0.42 um, L 0.50
/// um), a current source far weaker than inv_x1's pfet. On the RC-extracted netlists with the
/// RC-extracted header at code 1, 1.5 ns input into 40 fF, csinv_p1's output reached 1 % of its
/// rail 10.1 ns (tt_027C_1v80), 13.6 ns (ss_125C_1v60) and 7.7 ns (ff_n40C_1v95) after the ramp
/// ended, csinv_p7's 6.3, 8.9 and 4.6 ns (ngspice-45 at the 1 ps step, 2026-12-17), so `SETTLE`
/// (5 ns) is too short there and the window's end check fails. 17 ns holds the slowest with
/// 3.4 ns (a quarter) to spare. Only decks that hold a starved stage take it (the Liberty bench
/// puts the stages in decks of their own).
pub const SETTLE_STARVED: f64 = 17e-9;
/// Upper bound of ngspice's step in a deck that holds a starved stage, s: its windows are more
/// than three times as long as the others', and ngspice's own step control (its local truncation
/// error, the ramps' corners as breakpoints) keeps the edges fine. The fixed deck
/// tests/cases/char/csinv_independent_ss_125C_1v60.sp run with the bound at 1 ps and at 5 ps
/// (ngspice-45, 2026-12-17): every delay, transition and charge within 0.22 % of the 1 ps run's
/// (the fall transitions, the largest gap), a quarter of the run time; at 10 ps the gap grew to
/// 0.75 %, too near the 1 % of `lucil libcheck`.
pub const TSTEP_STARVED: f64 = 5e-12;
/// Transient step and upper bound of ngspice's step, s (`TSTEP_STARVED` bounds the step of a deck
/// that holds a starved stage).
pub const TSTEP: f64 = 1e-12;

/// Pins of a single-input cell, by name, and the sense of its one arc.
#[derive(Clone, Debug)]
pub struct CellPins {
    pub input: String,
    pub output: String,
    pub power: String,
    pub ground: String,
    pub nwell: String,
    pub pwell: String,
    /// True when a rising input makes a falling output.
    pub negative_unate: bool,
    /// A current-starved stage's starved-supply pin (VSTARVE), fed by a header; None otherwise.
    pub starved: Option<String>,
}

impl CellPins {
    pub fn inverter() -> CellPins {
        CellPins {
            input: "A".into(),
            output: "Y".into(),
            power: "VPWR".into(),
            ground: "VGND".into(),
            nwell: "VPB".into(),
            pwell: "VNB".into(),
            negative_unate: true,
            starved: None,
        }
    }
}

/// The header that feeds a starved stage's VSTARVE in a bench: its netlist (an RC extraction, or
/// the lab's hand-written schematic when a stage lab is graded), with its code pins held at one
/// code.
#[derive(Clone, Debug)]
pub struct HeaderFeed {
    pub sub: Subckt,
    pub netlist: PathBuf,
    /// The code (`[header] stage_code` unless a caller asks for another).
    pub code: u32,
    /// Each code pin, least significant first, and its level (true = high) at `code`.
    pub bits: Vec<(String, bool)>,
    /// The header's output (the starved supply).
    pub output: String,
    /// True when the netlist passes `Subckt::check_rc` (an RC extraction).
    pub rc: bool,
}

/// The header cell of the registry (the one cell of kind `header`).
pub fn header_def() -> Result<&'static lucil_geom::spec::CellDef> {
    lucil_geom::spec::Registry::builtin().header()
}

impl HeaderFeed {
    /// The header's subcircuit from `netlist` (the registry's header name), with the registry's
    /// ports, MOS devices only and at least one device, its code pins at `code`.
    pub fn load(netlist: &Path, code: u32) -> Result<HeaderFeed> {
        let def = header_def()?;
        let choice = lucil_geom::spec::Project::builtin().header;
        if def.inputs.len() != choice.bits as usize {
            bail!("the header {} has {} code pins, [header] bits is {}", def.name, def.inputs.len(), choice.bits);
        }
        if code >= 1 << choice.bits {
            bail!("code {code} is not a code of {} bits", choice.bits);
        }
        let sub = lucil_geom::spice::read_mos_subckt(netlist, Some(&def.name))?;
        let ports: Vec<&str> = def.ports.iter().map(String::as_str).collect();
        sub.check_port_set(&ports).with_context(|| format!("the header feed {} against the registry's header ports", netlist.display()))?;
        if sub.devices.is_empty() {
            bail!("{}: subcircuit {} holds no device", netlist.display(), sub.name);
        }
        let rc = sub.check_rc().is_ok();
        let bits = def.inputs.iter().cloned().zip(choice.bit_levels(code)).collect();
        Ok(HeaderFeed { sub, netlist: netlist.to_path_buf(), code, bits, output: def.outputs[0].clone(), rc })
    }

    /// The header at `[header] stage_code`.
    pub fn at_stage_code(netlist: &Path) -> Result<HeaderFeed> {
        HeaderFeed::load(netlist, lucil_geom::spec::Project::builtin().header.stage_code)
    }

    /// An instance line: each code pin on `supply` (high) or ground (low), the output on
    /// `vstarve`, VPWR and VPB on `supply`, VGND and VNB on ground. `bit_override` drives one
    /// code pin from another node instead (the pin-capacitance instances).
    pub fn instance(&self, inst: &str, vstarve: &str, supply: &str, bit_override: Option<(usize, &str)>) -> String {
        let nodes: Vec<String> = self
            .sub
            .ports
            .iter()
            .map(|p| {
                if let Some(k) = self.bits.iter().position(|(b, _)| b == p) {
                    match bit_override {
                        Some((j, n)) if j == k => n.to_string(),
                        _ if self.bits[k].1 => supply.to_string(),
                        _ => "0".to_string(),
                    }
                } else if *p == self.output {
                    vstarve.to_string()
                } else if p == "VPWR" || p == "VPB" {
                    supply.to_string()
                } else {
                    "0".to_string()
                }
            })
            .collect();
        format!("x{inst} {} {}", nodes.join(" "), self.sub.name)
    }

    /// The code pins' levels as text, e.g. `C0_B=0 C1_B=1 C2_B=1`.
    pub fn bits_text(&self) -> String {
        self.bits.iter().map(|(b, l)| format!("{b}={}", *l as u8)).collect::<Vec<_>>().join(" ")
    }

    /// What the netlist is, for reports.
    pub fn kind_text(&self) -> &'static str {
        if self.rc {
            "an RC extraction (it passes the check of `lucil extract --rc` netlists)"
        } else {
            "not an RC extraction (a schematic or a capacitance-only netlist: no resistance on its nets)"
        }
    }
}

/// One cell under test: its extracted subcircuit and netlist file, and for a starved stage the
/// header that feeds it.
#[derive(Clone, Debug)]
pub struct Dut {
    pub sub: Subckt,
    pub netlist: PathBuf,
    pub pins: CellPins,
    pub header: Option<HeaderFeed>,
}

impl Dut {
    /// A cell's RC extraction (`lucil extract --rc`): the netlist must pass
    /// [`lucil_geom::spice::Subckt::check_rc`], so that no characterisation runs on a
    /// capacitance-only netlist.
    pub fn load(netlist: &Path, cell: &str, pins: CellPins) -> Result<Dut> {
        let sub = lucil_geom::spice::read_rc_subckt(netlist, Some(cell))?;
        Dut::from_subckt(sub, netlist, pins)
    }

    /// A cell's RC extraction, fed by `header` when it is a starved stage (and only then).
    pub fn load_fed(netlist: &Path, cell: &str, pins: CellPins, header: Option<HeaderFeed>) -> Result<Dut> {
        let sub = lucil_geom::spice::read_rc_subckt(netlist, Some(cell))?;
        Dut::from_subckt_fed(sub, netlist, pins, header)
    }

    /// A cell from a subcircuit already read and checked by the caller (the comparison of
    /// extractions, `lucil char rc-effect`, reads a capacitance-only netlist on purpose), with
    /// the interface's ports and at least one device.
    pub fn from_subckt(sub: Subckt, netlist: &Path, pins: CellPins) -> Result<Dut> {
        Dut::from_subckt_fed(sub, netlist, pins, None)
    }

    /// As `from_subckt`, with the header that feeds a starved stage: a starved stage needs one,
    /// any other cell takes none.
    pub fn from_subckt_fed(sub: Subckt, netlist: &Path, pins: CellPins, header: Option<HeaderFeed>) -> Result<Dut> {
        let mut want = vec![pins.input.as_str(), &pins.output, &pins.power, &pins.ground, &pins.nwell, &pins.pwell];
        if let Some(s) = &pins.starved {
            want.push(s);
        }
        sub.check_port_set(&want)?;
        if sub.devices.is_empty() {
            bail!("{}: subcircuit {} holds no device", netlist.display(), sub.name);
        }
        match (&pins.starved, &header) {
            (Some(s), None) => bail!("{}: {} is a starved stage: its {s} needs the header that feeds it", netlist.display(), sub.name),
            (None, Some(_)) => bail!("{}: {} is no starved stage: it takes no header", netlist.display(), sub.name),
            _ => {}
        }
        Ok(Dut { sub, netlist: netlist.to_path_buf(), pins, header })
    }

    /// An instance line, connecting the subcircuit's ports by name; for a starved stage, its
    /// header's instance (`xh<inst>`) on the node `vs_<inst>` first, then the stage's.
    pub fn instance(&self, inst: &str, input: &str, output: &str, supply: &str) -> String {
        self.instance_vs(inst, input, output, supply, &format!("vs_{inst}"), true)
    }

    /// As `instance`, the starved pin on node `vstarve`, with the header's instance when `fed`.
    pub fn instance_vs(&self, inst: &str, input: &str, output: &str, supply: &str, vstarve: &str, fed: bool) -> String {
        let p = &self.pins;
        let head = match (&self.header, fed) {
            (Some(h), true) => format!("{}\n", h.instance(&format!("h{inst}"), vstarve, supply, None)),
            _ => String::new(),
        };
        let nodes: Vec<&str> = self
            .sub
            .ports
            .iter()
            .map(|port| {
                let n = port.as_str();
                if n == p.input {
                    input
                } else if n == p.output {
                    output
                } else if n == p.power || n == p.nwell {
                    supply
                } else if Some(n) == p.starved.as_deref() {
                    vstarve
                } else {
                    "0"
                }
            })
            .collect();
        format!("{head}x{inst} {} {}", nodes.join(" "), self.sub.name)
    }
}

/// One point to characterise: a cell, an input transition (ns, 20-80) and a load (pF).
#[derive(Clone, Debug)]
pub struct Point {
    pub dut: usize,
    pub slew_ns: f64,
    pub load_pf: f64,
    /// FO4: the load is `FO4_FANOUT` times the mean input capacitance measured at the point of
    /// this index (a fixed-load point of the same cell); `load_pf` is then only the first
    /// run's placeholder.
    pub fo4_of: Option<usize>,
}

/// The fanout of the FO4 load: four times the cell's own input capacitance.
pub const FO4_FANOUT: f64 = 4.0;

/// A cell with no inputs (a tie cell): its extracted subcircuit, the output judged and the
/// level it holds. Any other output of the subcircuit (the kit's conb_1 has two) is left open.
#[derive(Clone, Debug)]
pub struct TieDut {
    pub sub: Subckt,
    pub netlist: PathBuf,
    pub output: String,
    /// True for a cell that holds its output at 1.
    pub level: bool,
}

/// What the bench measures of a tie cell at one corner.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct TieFigures {
    /// Supply power with the output open, nW.
    pub leakage_nw: f64,
    /// The output's level while it sources the stated current, and while it sinks it, V.
    pub level_sourcing: f64,
    pub level_sinking: f64,
    /// The current the output carries (sources for a 1, sinks for a 0) with its level held at
    /// the `[levels]` limit, uA.
    pub limit_current_ua: f64,
}

impl TieDut {
    /// Load a tie cell's subcircuit: ports the output and the supplies (`VPWR VGND VPB VNB`),
    /// plus, for a kit cell (`others_open`), other outputs left open. Every device must be a MOS
    /// device for a Lucil cell, and one of the kit's (sky130_fd_pr__) for a kit cell.
    pub fn load(netlist: &Path, cell: &str, output: &str, level: bool, others_open: bool) -> Result<TieDut> {
        let nl = lucil_geom::spice::read(netlist)?;
        let sub = nl.pick(Some(cell)).with_context(|| format!("in {}", netlist.display()))?.clone();
        let want = [output, "VPWR", "VGND", "VPB", "VNB"];
        if others_open {
            for w in want {
                if !sub.ports.iter().any(|p| p == w) {
                    bail!("{}: subcircuit {cell} has no port {w} (ports {:?})", netlist.display(), sub.ports);
                }
            }
            for d in &sub.devices {
                if !d.model.starts_with("sky130_fd_pr__") {
                    bail!("{}: device {} of {cell} is {}, not one of the kit's", netlist.display(), d.name, d.model);
                }
            }
        } else {
            sub.check_port_set(&want)?;
            sub.check_mos().with_context(|| format!("in {}", netlist.display()))?;
        }
        if sub.devices.is_empty() {
            bail!("{}: subcircuit {cell} holds no device", netlist.display());
        }
        // An RC extraction (`lucil extract --rc`), the kit's counterpart too.
        sub.check_rc().with_context(|| format!("in {}", netlist.display()))?;
        Ok(TieDut { sub, netlist: netlist.to_path_buf(), output: output.to_string(), level })
    }

    /// An instance line: the output on `out`, VPWR and VPB on `supply`, VGND and VNB on ground,
    /// any other port on a node of its own (left open).
    pub fn instance(&self, inst: &str, out: &str, supply: &str) -> String {
        let nodes: Vec<String> = self
            .sub
            .ports
            .iter()
            .map(|p| match p.as_str() {
                n if n == self.output => out.to_string(),
                "VPWR" | "VPB" => supply.to_string(),
                "VGND" | "VNB" => "0".to_string(),
                other => format!("open_{inst}_{other}"),
            })
            .collect();
        format!("x{inst} {} {}", nodes.join(" "), self.sub.name)
    }

    /// The voltage at the `[levels]` limit of this cell's level, V.
    pub fn limit_level(&self, levels: &crate::spec::Levels, vdd: f64) -> f64 {
        if self.level {
            levels.high_min_fraction * vdd
        } else {
            levels.low_max_fraction * vdd
        }
    }
}

/// Measured figures of one point (Liberty units: ns, pF, pJ).
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Figures {
    pub cell_rise: f64,
    pub cell_fall: f64,
    pub rise_transition: f64,
    pub fall_transition: f64,
    /// Energy drawn from the supply over the output's rising and falling edge, leakage removed, pJ.
    pub supply_energy_rise: f64,
    pub supply_energy_fall: f64,
    /// Liberty internal energy: supply energy less C_load x supply^2 / 2, pJ.
    pub internal_rise: f64,
    pub internal_fall: f64,
    /// Input capacitance over the input's rising and falling edge, pF.
    pub cap_rise: f64,
    pub cap_fall: f64,
    /// The point's load, pF (for an FO4 point, the load the deck set).
    pub load_pf: f64,
}

impl Figures {
    /// The mean of the rising and falling delay, ns (the FO4 delay at an FO4 point).
    pub fn mean_delay(&self) -> f64 {
        (self.cell_rise + self.cell_fall) / 2.0
    }
    /// Energy drawn from the supply over one cycle (both output edges), pJ.
    pub fn cycle_energy(&self) -> f64 {
        self.supply_energy_rise + self.supply_energy_fall
    }
    /// The mean of the rising and falling input capacitance, pF.
    pub fn mean_cap(&self) -> f64 {
        (self.cap_rise + self.cap_fall) / 2.0
    }
}

/// Leakage of a cell, nW, with the input low and high.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Leakage {
    pub input_low: f64,
    pub input_high: f64,
}

/// A bench over several cells and points at one corner.
pub struct Bench<'a> {
    pub corner: &'a Corner,
    pub duts: &'a [Dut],
    pub points: &'a [Point],
    /// Tie cells, and the DC current (A) their outputs source and sink.
    pub ties: &'a [TieDut],
    pub tie_current: f64,
    pub levels: crate::spec::Levels,
    /// Scale of slew_lower..slew_upper (0.6 for 20-80).
    pub slew_span: f64,
    pub slew_lo: f64,
    pub slew_hi: f64,
    pub delay_th: f64,
    /// The settling window after each ramp, s: `SETTLE`, or `SETTLE_STARVED` for a bench that
    /// holds a starved stage.
    pub settle: f64,
    /// The upper bound of ngspice's step, s: `TSTEP`, or `TSTEP_STARVED` with a starved stage.
    pub tmax: f64,
    /// Measure the starved stages' VSTARVE capacitance and the headers' code-pin capacitance
    /// (the Liberty bench), with ramps of `pin_slew_ns` (20-80).
    pub pin_caps: bool,
    pub pin_slew_ns: f64,
    /// The load on a VSTARVE-capacitance instance's output, pF (the block SDC's).
    pub pin_load_pf: f64,
}

fn f(x: f64) -> String {
    format!("{x:.6e}")
}

/// One corner's bench, its job and its run (`Bench::run_corners`).
pub type CornerRun<'a> = (Bench<'a>, Job, Result<RunOut>);

impl<'a> Bench<'a> {
    /// A bench of `duts` at `points` of one corner, with the specification's slew and delay
    /// thresholds (per cent in the specification, fractions here).
    pub fn new(corner: &'a Corner, duts: &'a [Dut], points: &'a [Point], ties: &'a [TieDut], spec: &Spec) -> Bench<'a> {
        let l = &spec.liberty;
        Bench {
            corner,
            duts,
            points,
            ties,
            tie_current: spec.tie_current_ua * 1e-6,
            levels: spec.levels,
            slew_span: (l.slew_upper_pct - l.slew_lower_pct) / 100.0,
            slew_lo: l.slew_lower_pct / 100.0,
            slew_hi: l.slew_upper_pct / 100.0,
            delay_th: l.delay_threshold_pct / 100.0,
            settle: if duts.iter().any(|d| d.header.is_some()) { SETTLE_STARVED } else { SETTLE },
            tmax: if duts.iter().any(|d| d.header.is_some()) { TSTEP_STARVED } else { TSTEP },
            pin_caps: false,
            pin_slew_ns: spec.sdc_input_transition,
            pin_load_pf: spec.sdc_output_load,
        }
    }

    /// One bench a corner of `duts` at `points`, each deck written into its own fresh folder
    /// `base/PREFIX-CORNER` and run by ngspice (corners in parallel, one thread a run). Returns
    /// each corner's bench, job and run, in the order of `corners`.
    #[allow(clippy::too_many_arguments)]
    pub fn run_corners(
        corners: &[&'a Corner],
        duts: &'a [Dut],
        points: &'a [Point],
        ties: &'a [TieDut],
        spec: &Spec,
        base: &Path,
        prefix: &str,
        title: &str,
    ) -> Result<Vec<CornerRun<'a>>> {
        let benches: Vec<Bench> = corners.iter().map(|c| Bench::new(c, duts, points, ties, spec)).collect();
        let jobs = benches
            .iter()
            .map(|b| b.job(&ngspice::fresh_dir(base, &format!("{prefix}-{}", b.corner.name))?, title))
            .collect::<Result<Vec<_>>>()?;
        let outs = ngspice::run_all(&jobs);
        Ok(benches.into_iter().zip(jobs).zip(outs).map(|((b, j), o)| (b, j, o)).collect())
    }

    fn ramp(&self, slew_ns: f64) -> f64 {
        slew_ns * 1e-9 / self.slew_span
    }

    fn max_ramp(&self) -> f64 {
        let pins = if self.pin_caps { self.ramp(self.pin_slew_ns) } else { 0.0 };
        self.points.iter().map(|p| self.ramp(p.slew_ns)).fold(pins, f64::max)
    }

    /// Times of the input's falling edge and of the end of the run, s.
    pub fn times(&self) -> (f64, f64) {
        let r = self.max_ramp();
        let t2 = T1 + r + self.settle;
        (t2, t2 + r + self.settle)
    }

    /// The distinct header netlists of the starved stages, in the order of first use (two
    /// stages fed from one file share it).
    pub fn headers(&self) -> Vec<&HeaderFeed> {
        let mut v: Vec<&HeaderFeed> = Vec::new();
        for h in self.duts.iter().filter_map(|d| d.header.as_ref()) {
            if !v.iter().any(|x| x.netlist == h.netlist) {
                v.push(h);
            }
        }
        v
    }

    /// The deck's text. Netlists are included by file name: `job` copies them into the folder.
    pub fn deck(&self, title: &str) -> Result<String> {
        let c = self.corner;
        let v = c.supply;
        let lib = crate::models::combined_lib()?;
        let (t2, tend) = self.times();
        let mut d = String::new();
        writeln!(d, "* {title}: corner {} (process {}, {} C, {} V)", c.name, c.process, c.temperature, v)?;
        writeln!(d, ".lib \"{}\" {}", lib.display(), c.process)?;
        for f in self.netlist_files() {
            writeln!(d, ".include \"{f}\"")?;
        }
        writeln!(d, ".temp {}", c.temperature)?;
        writeln!(d, ".option gmin=1e-15")?;
        for (k, dut) in self.duts.iter().enumerate() {
            for (s, lvl) in [("lo", 0.0), ("hi", v)] {
                let id = format!("lk{k}{s}");
                writeln!(d, "vdd_{id} p_{id} 0 {v}")?;
                writeln!(d, "vin_{id} a_{id} 0 {lvl}")?;
                writeln!(d, "{}", dut.instance(&id, &format!("a_{id}"), &format!("y_{id}"), &format!("p_{id}")))?;
            }
        }
        for (k, t) in self.ties.iter().enumerate() {
            writeln!(d, "* tie {k}: {} output {} held at {}", t.sub.name, t.output, t.level as u8)?;
            for s in ["lk", "src", "snk", "lim"] {
                let id = format!("t{k}{s}");
                writeln!(d, "vdd_{id} p_{id} 0 {v}")?;
                writeln!(d, "{}", t.instance(&id, &format!("y_{id}"), &format!("p_{id}")))?;
            }
            writeln!(d, "i_t{k}src y_t{k}src 0 {}", f(self.tie_current))?;
            writeln!(d, "i_t{k}snk 0 y_t{k}snk {}", f(self.tie_current))?;
            writeln!(d, "vlim_t{k} y_t{k}lim 0 {}", f(t.limit_level(&self.levels, v)))?;
        }
        for (i, p) in self.points.iter().enumerate() {
            let r = self.ramp(p.slew_ns);
            let dut = &self.duts[p.dut];
            writeln!(d, "vdd_{i} p_{i} 0 {v}")?;
            writeln!(d, "vin_{i} a_{i} 0 pwl(0 0 {} 0 {} {v} {} {v} {} 0)", f(T1), f(T1 + r), f(t2), f(t2 + r))?;
            writeln!(d, "{}", dut.instance(&i.to_string(), &format!("a_{i}"), &format!("y_{i}"), &format!("p_{i}")))?;
            if let Some(j) = p.fo4_of {
                writeln!(d, "* point {i}: FO4 of point {j}, set after the first transient run")?;
            }
            writeln!(d, "c_{i} y_{i} 0 {}", f(p.load_pf * 1e-12))?;
        }
        if self.pin_caps {
            let r = self.ramp(self.pin_slew_ns);
            let pwl = format!("pwl(0 0 {} 0 {} {v} {} {v} {} 0)", f(T1), f(T1 + r), f(t2), f(t2 + r));
            for (k, dut) in self.duts.iter().enumerate() {
                if let Some(s) = &dut.pins.starved {
                    // the stage's starved pin driven by a ramp, its input held at the supply (the
                    // pfet off), its output on a load of its own
                    writeln!(d, "* VSTARVE capacitance of dut {k}: {s} ramped, {} held at the supply", dut.pins.input)?;
                    let id = format!("vsc{k}");
                    writeln!(d, "vdd_{id} p_{id} 0 {v}")?;
                    writeln!(d, "vvs_{id} vs_{id} 0 {pwl}")?;
                    writeln!(d, "{}", dut.instance_vs(&id, &format!("p_{id}"), &format!("y_{id}"), &format!("p_{id}"), &format!("vs_{id}"), false))?;
                    writeln!(d, "c_{id} y_{id} 0 {}", f(self.pin_load_pf * 1e-12))?;
                }
            }
            for (h, hf) in self.headers().iter().enumerate() {
                for (b, (name, _)) in hf.bits.iter().enumerate() {
                    // one code pin ramped, the others at the code's levels, the output held at the supply
                    writeln!(d, "* header {h} ({}): {name} ramped, the other code pins at code {}, {} held at the supply", hf.sub.name, hf.code, hf.output)?;
                    let id = format!("hc{h}b{b}");
                    writeln!(d, "vdd_{id} p_{id} 0 {v}")?;
                    writeln!(d, "vin_{id} a_{id} 0 {pwl}")?;
                    writeln!(d, "vout_{id} o_{id} 0 {v}")?;
                    writeln!(d, "{}", hf.instance(&id, &format!("o_{id}"), &format!("p_{id}"), Some((b, &format!("a_{id}")))))?;
                }
            }
        }
        writeln!(d, ".control")?;
        d.push_str(ngspice::control_head());
        writeln!(d, "op")?;
        for k in 0..self.duts.len() {
            for s in ["lo", "hi"] {
                let id = format!("lk{k}{s}");
                writeln!(d, "let {id} = -i(vdd_{id})*{v}")?;
                writeln!(d, "echo \"LUCIL {id} $&{id}\"")?;
            }
        }
        for k in 0..self.ties.len() {
            for (name, expr) in [
                (format!("t{k}lk"), format!("-i(vdd_t{k}lk)*{v}")),
                (format!("t{k}src"), format!("v(y_t{k}src)")),
                (format!("t{k}snk"), format!("v(y_t{k}snk)")),
                (format!("t{k}lim"), format!("i(vlim_t{k})")),
            ] {
                writeln!(d, "let {name} = {expr}")?;
                writeln!(d, "echo \"LUCIL {name} $&{name}\"")?;
            }
        }
        if !self.points.is_empty() {
            writeln!(d, "tran {} {} 0 {}", f(TSTEP), f(tend), f(self.tmax))?;
            for (i, p) in self.points.iter().enumerate() {
                if p.fo4_of.is_none() {
                    self.measures(&mut d, i, t2, tend)?;
                }
            }
            if self.pin_caps {
                let mut ids: Vec<(String, String)> = Vec::new();
                for (k, dut) in self.duts.iter().enumerate() {
                    if dut.pins.starved.is_some() {
                        ids.push((format!("vsc{k}"), format!("vvs_vsc{k}")));
                    }
                }
                for (h, hf) in self.headers().iter().enumerate() {
                    for b in 0..hf.bits.len() {
                        ids.push((format!("hc{h}b{b}"), format!("vin_hc{h}b{b}")));
                    }
                }
                for (id, src) in ids {
                    for (n, from, to) in [("qr", T1, t2), ("qf", t2, tend)] {
                        writeln!(d, "meas tran {n}_{id} integ i({src}) from={} to={}", f(from), f(to))?;
                        writeln!(d, "echo \"LUCIL {n}_{id} $&{n}_{id}\"")?;
                    }
                }
            }
            let fo4: Vec<(usize, usize)> = self.points.iter().enumerate().filter_map(|(i, p)| p.fo4_of.map(|j| (i, j))).collect();
            for (i, j) in &fo4 {
                let ok = *j < *i && self.points[*j].fo4_of.is_none() && self.points[*j].dut == self.points[*i].dut;
                if !ok {
                    bail!("point {i}: FO4 of point {j}, which is no earlier fixed-load point of the same cell");
                }
            }
            if !fo4.is_empty() {
                for (i, j) in &fo4 {
                    // the mean of the rising (-qi1 / V) and falling (qi2 / V) input capacitance
                    writeln!(d, "let cfo4_{i} = {FO4_FANOUT}*(qi2_{j} - qi1_{j})/(2*{v})")?;
                    writeln!(d, "echo \"LUCIL cfo4_{i} $&cfo4_{i}\"")?;
                    writeln!(d, "alter c_{i} = cfo4_{i}")?;
                }
                writeln!(d, "tran {} {} 0 {}", f(TSTEP), f(tend), f(self.tmax))?;
                for (i, _) in &fo4 {
                    self.measures(&mut d, *i, t2, tend)?;
                }
            }
        }
        d.push_str(crate::ngspice::deck_end());
        Ok(d)
    }

    /// The `.meas` lines of point `i` after a transient run.
    fn measures(&self, d: &mut String, i: usize, t2: f64, tend: f64) -> Result<()> {
        let v = self.corner.supply;
        let p = &self.points[i];
        let mid = v * self.delay_th;
        let lo = v * self.slew_lo;
        let hi = v * self.slew_hi;
        let neg = self.duts[p.dut].pins.negative_unate;
        let a = format!("v(a_{i})");
        let y = format!("v(y_{i})");
        let mut m = |name: &str, body: String| -> Result<()> {
            writeln!(d, "meas tran {name}_{i} {body}")?;
            writeln!(d, "echo \"LUCIL {name}_{i} $&{name}_{i}\"")?;
            Ok(())
        };
        // delays: output rise and fall, whichever input edge makes them
        let (rise_trig, fall_trig) = if neg { ("fall", "rise") } else { ("rise", "fall") };
        m("cr", format!("trig {a} val={mid} {rise_trig}=1 targ {y} val={mid} rise=1"))?;
        m("cf", format!("trig {a} val={mid} {fall_trig}=1 targ {y} val={mid} fall=1"))?;
        m("tr", format!("trig {y} val={lo} rise=1 targ {y} val={hi} rise=1"))?;
        m("tf", format!("trig {y} val={hi} fall=1 targ {y} val={lo} fall=1"))?;
        m("sir", format!("trig {a} val={lo} rise=1 targ {a} val={hi} rise=1"))?;
        m("sif", format!("trig {a} val={hi} fall=1 targ {a} val={lo} fall=1"))?;
        // supply and input charge over each input edge's window
        m("q1", format!("integ i(vdd_{i}) from={} to={}", f(T1), f(t2)))?;
        m("q2", format!("integ i(vdd_{i}) from={} to={}", f(t2), f(tend)))?;
        m("qi1", format!("integ i(vin_{i}) from={} to={}", f(T1), f(t2)))?;
        m("qi2", format!("integ i(vin_{i}) from={} to={}", f(t2), f(tend)))?;
        // settled output at the end of each window
        m("y1", format!("find {y} at={}", f(t2 - 1e-12)))?;
        m("y2", format!("find {y} at={}", f(tend - 1e-12)))?;
        Ok(())
    }

    /// The file names under which `job` copies the netlists: one a cell under test, then one a
    /// tie cell.
    fn netlist_files(&self) -> Vec<String> {
        let a = self.duts.iter().enumerate().map(|(k, d)| format!("dut{k}_{}.spice", d.sub.name));
        let b = self.ties.iter().enumerate().map(|(k, t)| format!("tie{k}_{}.spice", t.sub.name));
        let c = self.headers().into_iter().enumerate().map(|(k, h)| format!("hdr{k}_{}.spice", h.sub.name));
        a.chain(b).chain(c).collect()
    }

    /// A job in `dir`, with the netlists copied beside the deck.
    pub fn job(&self, dir: &Path, title: &str) -> Result<Job> {
        std::fs::create_dir_all(dir)?;
        let hs = self.headers();
        for (i, a) in hs.iter().enumerate() {
            if hs[..i].iter().any(|b| b.sub.name.eq_ignore_ascii_case(&a.sub.name)) {
                bail!("two header netlists in one bench define {} ({} and another): one deck holds one", a.sub.name, a.netlist.display());
            }
        }
        let from = self.duts.iter().map(|d| &d.netlist).chain(self.ties.iter().map(|t| &t.netlist)).chain(hs.iter().map(|h| &h.netlist));
        for (src, name) in from.zip(self.netlist_files()) {
            let to = dir.join(name);
            std::fs::copy(src, &to).with_context(|| format!("copying {} to {}", src.display(), to.display()))?;
        }
        Ok(Job { dir: dir.to_path_buf(), file: format!("{}.sp", self.corner.name), deck: self.deck(title)? })
    }

    /// The capacitance (rise, fall), pF, of each starved stage's VSTARVE (None for another cell)
    /// and of each header's code pins (in the order of `headers`), from a `pin_caps` bench.
    #[allow(clippy::type_complexity)]
    pub fn pin_capacitances(&self, out: &RunOut) -> Result<(Vec<Option<(f64, f64)>>, Vec<Vec<(f64, f64)>>)> {
        if !self.pin_caps {
            bail!("the bench measured no pin capacitance");
        }
        let v = self.corner.supply;
        let cap = |id: &str| -> Result<(f64, f64)> {
            let r = -out.get(&format!("qr_{id}"))? / v * 1e12;
            let f = out.get(&format!("qf_{id}"))? / v * 1e12;
            if !(r > 0.0 && f > 0.0) {
                bail!("{id}: pin charge has the wrong sign (rise {r} pF, fall {f} pF)");
            }
            Ok((r, f))
        };
        let stages = self.duts.iter().enumerate().map(|(k, d)| d.pins.starved.as_ref().map(|_| cap(&format!("vsc{k}"))).transpose()).collect::<Result<Vec<_>>>()?;
        let heads = self.headers().iter().enumerate().map(|(h, hf)| (0..hf.bits.len()).map(|b| cap(&format!("hc{h}b{b}"))).collect::<Result<Vec<_>>>()).collect::<Result<Vec<_>>>()?;
        Ok((stages, heads))
    }

    /// Leakage of each cell, nW.
    pub fn leakage(&self, out: &RunOut) -> Result<Vec<Leakage>> {
        (0..self.duts.len())
            .map(|k| {
                Ok(Leakage { input_low: out.get(&format!("lk{k}lo"))? * 1e9, input_high: out.get(&format!("lk{k}hi"))? * 1e9 })
            })
            .collect()
    }

    /// What was measured of each tie cell.
    pub fn tie_figures(&self, out: &RunOut) -> Result<Vec<TieFigures>> {
        self.ties
            .iter()
            .enumerate()
            .map(|(k, t)| {
                let i = out.get(&format!("t{k}lim"))?;
                Ok(TieFigures {
                    leakage_nw: out.get(&format!("t{k}lk"))? * 1e9,
                    level_sourcing: out.get(&format!("t{k}src"))?,
                    level_sinking: out.get(&format!("t{k}snk"))?,
                    // the source's current flows into its + node: out of a 1 output, into a 0
                    limit_current_ua: if t.level { i } else { -i } * 1e6,
                })
            })
            .collect()
    }

    /// Figures of each point, checked: input ramps as asked, outputs settled, caps positive,
    /// each FO4 load four times its cell's measured mean input capacitance (to 0.01 %: the deck prints six digits).
    pub fn figures(&self, out: &RunOut) -> Result<Vec<Figures>> {
        let v = self.corner.supply;
        let leak = self.leakage(out)?;
        let (t2, tend) = self.times();
        let mut res: Vec<Figures> = Vec::new();
        for (i, p) in self.points.iter().enumerate() {
            let g = |n: &str| out.get(&format!("{n}_{i}"));
            let neg = self.duts[p.dut].pins.negative_unate;
            for n in ["sir", "sif"] {
                let s = g(n)? * 1e9;
                if ((s - p.slew_ns) / p.slew_ns).abs() > 1e-3 {
                    bail!("point {i}: the input's measured 20-80 transition {s} ns is not the asked {} ns", p.slew_ns);
                }
            }
            // window 1 follows the input's rise, window 2 its fall
            let (y1, y2) = (g("y1")?, g("y2")?);
            let (want1, want2) = if neg { (0.0, v) } else { (v, 0.0) };
            if (y1 - want1).abs() > 0.01 * v || (y2 - want2).abs() > 0.01 * v {
                bail!("point {i}: the output did not settle within 1 % of a rail (at the ends of the windows {y1} V and {y2} V)");
            }
            let l = &leak[p.dut];
            // the state after the input's rise is input high
            let e1 = -g("q1")? * v - l.input_high * 1e-9 * (t2 - T1);
            let e2 = -g("q2")? * v - l.input_low * 1e-9 * (tend - t2);
            let (e_rise, e_fall) = if neg { (e2, e1) } else { (e1, e2) };
            let load_pf = match p.fo4_of {
                None => p.load_pf,
                Some(j) => {
                    let of = res.get(j).filter(|_| j < i && self.points[j].fo4_of.is_none() && self.points[j].dut == p.dut).ok_or_else(|| {
                        anyhow::anyhow!("point {i}: FO4 of point {j}, which is no earlier fixed-load point of the same cell")
                    })?;
                    let c = out.get(&format!("cfo4_{i}"))? * 1e12;
                    let want = FO4_FANOUT * of.mean_cap();
                    if !(c > 0.0) || (c - want).abs() > 1e-4 * want {
                        bail!("point {i}: the deck's FO4 load {c} pF is not {FO4_FANOUT} x point {j}'s mean input capacitance ({want} pF)");
                    }
                    c
                }
            };
            let half_cv2 = 0.5 * load_pf * 1e-12 * v * v;
            let cap_rise = -g("qi1")? / v * 1e12;
            let cap_fall = g("qi2")? / v * 1e12;
            if !(cap_rise > 0.0 && cap_fall > 0.0) {
                bail!("point {i}: input charge has the wrong sign (rise {cap_rise} pF, fall {cap_fall} pF)");
            }
            let fig = Figures {
                cell_rise: g("cr")? * 1e9,
                cell_fall: g("cf")? * 1e9,
                rise_transition: g("tr")? * 1e9,
                fall_transition: g("tf")? * 1e9,
                supply_energy_rise: e_rise * 1e12,
                supply_energy_fall: e_fall * 1e12,
                internal_rise: (e_rise - half_cv2) * 1e12,
                internal_fall: (e_fall - half_cv2) * 1e12,
                cap_rise,
                cap_fall,
                load_pf,
            };
            let lead = self.ramp(p.slew_ns) * self.delay_th * 1e9;
            check_timing(&fig, lead).with_context(|| format!("point {i}"))?;
            res.push(fig);
        }
        Ok(res)
    }
}

/// The bounds of a point's measured timing. A transition must be positive. A delay (input at
/// the delay threshold to output at it) may be negative: with a slow input, a light load and a
/// fast corner the output crosses its threshold before the input reaches its own (the kit's
/// ff_n40C_1v95 Liberty holds such values, sky130_fd_sc_hd__inv_1's cell_fall among them). But
/// the output cannot cross before the input starts to move, so a delay must be greater than
/// minus `lead_ns`, the time the input's linear ramp takes from its start to the delay
/// threshold. A value that is not a finite number fails.
pub fn check_timing(fig: &Figures, lead_ns: f64) -> Result<()> {
    for (n, x) in [("cell_rise", fig.cell_rise), ("cell_fall", fig.cell_fall)] {
        if !(x > -lead_ns) || !x.is_finite() {
            bail!("{n} = {x} ns is not greater than -{lead_ns} ns (the input's ramp from its start to the delay threshold)");
        }
    }
    for (n, x) in [("rise_transition", fig.rise_transition), ("fall_transition", fig.fall_transition)] {
        if !(x > 0.0) || !x.is_finite() {
            bail!("{n} = {x} ns is not positive");
        }
    }
    Ok(())
}

/// The run folder for a command: `--run-dir DIR` or a fresh `char-<what>-<pid>` in the system temporary folder.
pub fn run_base(given: Option<&PathBuf>, what: &str) -> Result<PathBuf> {
    let d = match given {
        Some(p) => p.clone(),
        None => std::env::temp_dir().join(format!("char-{what}-{}", std::process::id())),
    };
    std::fs::create_dir_all(&d)?;
    Ok(d)
}
