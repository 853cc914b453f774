//! The characteriser: Liberty views of Lucil's cells from ngspice runs on their RC-extracted
//! netlists (`lucil extract --rc`; a capacitance-only netlist is refused), one run a corner
//! (all grid points of a cell in one deck), corners in parallel.

use crate::bench::{Bench, CellPins, Dut, Figures, HeaderFeed, Point, TieDut};
use lucil_geom::spec::{CellDef, CellKind, Gate, Registry};
use crate::liberty::{greatest, least, HeaderCell, Library, LogicCell, PhysicalCell, PinCap, Table, TieCell};
use crate::spec::{Corner, Spec};
use anyhow::{bail, Context, Result};
use std::path::{Path, PathBuf};

/// The cells of the Liberty views, from the registry (spec/lucil-cells.toml): the logic cells
/// with the `liberty` gate, characterised from their netlists (those with an arc, and the tie
/// cells: no inputs, a constant output), and the cells with no logic, written as physical-only
/// cells (area and power pins).
pub fn logic_cells() -> Vec<&'static CellDef> {
    Registry::builtin().with(Gate::Liberty).into_iter().filter(|c| !c.function.is_empty() && !is_tie(c) && c.kind != CellKind::Latch).collect()
}

/// The latches of the Liberty views (kind `latch`, the `liberty` gate), characterised by
/// `crate::seq` from their RC-extracted netlists.
pub fn latch_cells() -> Vec<&'static CellDef> {
    Registry::builtin().with(Gate::Liberty).into_iter().filter(|c| c.kind == CellKind::Latch).collect()
}

/// The header cells of the Liberty views (kind `header`, the `liberty` gate): pins only (its code
/// inputs with their capacitance, its output with no function and no arc), `dont_use`.
pub fn header_cells() -> Vec<&'static CellDef> {
    Registry::builtin().with(Gate::Liberty).into_iter().filter(|c| c.kind == CellKind::Header).collect()
}

/// The tie cells of the Liberty views: cells with the `liberty` gate and no inputs.
pub fn tie_cells() -> Vec<&'static CellDef> {
    Registry::builtin().with(Gate::Liberty).into_iter().filter(|c| is_tie(c)).collect()
}

/// A tie cell: a logic cell with no inputs (its function a constant).
pub fn is_tie(def: &CellDef) -> bool {
    !def.function.is_empty() && def.inputs.is_empty()
}

/// The output and level of a tie cell of the registry: its one output, and the constant its
/// function gives ("1" or "0"). A function that is not a constant is an error.
pub fn tie_of(def: &CellDef) -> Result<(String, bool)> {
    if !def.inputs.is_empty() || def.outputs.len() != 1 {
        bail!("{}: a tie cell has no inputs and one output", def.name);
    }
    match crate::logic::parse(&def.function)? {
        crate::logic::Expr::Const(level) => Ok((def.outputs[0].clone(), level)),
        _ => bail!("{}: function {} of a cell with no inputs is not a constant", def.name, def.function),
    }
}

/// The bench's view of a Lucil tie cell: its netlist `netlist`, its output and level.
pub fn tie_dut(def: &CellDef, netlist: &Path) -> Result<TieDut> {
    let (out, level) = tie_of(def)?;
    TieDut::load(netlist, &def.name, &out, level, false)
}

/// The cells with no logic and no pins but the supplies (tap, fillers): the header, which has
/// pins, is none of them.
pub fn physical_cells() -> Vec<&'static CellDef> {
    Registry::builtin().cells.iter().filter(|c| c.function.is_empty() && c.kind != CellKind::Header).collect()
}

/// The pins of a single-input logic cell of the registry, and the sense of its arc (from its
/// function: negative when the output falls as the input rises).
pub fn pins_of(def: &CellDef) -> Result<CellPins> {
    if is_tie(def) {
        bail!("{}: a cell with no inputs has no arc (its bench is the tie bench, `tie_of`)", def.name);
    }
    if def.inputs.len() != 1 || def.outputs.len() != 1 {
        bail!("{}: the bench characterises cells of one input and one output", def.name);
    }
    let f = crate::logic::parse(&def.function)?;
    let at = |v: bool| f.eval(&[(def.inputs[0].clone(), v)].into_iter().collect());
    let (lo, hi) = (at(false)?, at(true)?);
    if lo == hi {
        bail!("{}: function {} does not depend on {}", def.name, def.function, def.inputs[0]);
    }
    Ok(CellPins {
        input: def.inputs[0].clone(),
        output: def.outputs[0].clone(),
        power: "VPWR".into(),
        ground: "VGND".into(),
        nwell: "VPB".into(),
        pwell: "VNB".into(),
        negative_unate: lo,
        starved: def.starved_pin().map(str::to_string),
    })
}

/// A cell's area from its layout (the generator's cell box), um^2.
pub fn area_um2(cell: &str) -> Result<f64> {
    let c = lucil_cells::build(cell)?;
    let a = lucil_geom::um(c.width) * lucil_geom::um(c.height);
    // the box is on the 5 nm grid: round away float noise
    Ok((a * 1e6).round() / 1e6)
}

/// The Liberty library name of a corner.
pub fn library_name(corner: &str) -> String {
    format!("lucil_{corner}")
}

/// The file name of a corner's Liberty view.
pub fn library_file(corner: &str) -> String {
    format!("{}.lib", library_name(corner))
}

/// Grid points in Liberty order: row = input transition, column = load.
pub fn grid_points(spec: &Spec) -> Vec<Point> {
    let mut v = Vec::new();
    for s in &spec.liberty.input_transition {
        for l in &spec.liberty.output_load {
            v.push(Point { dut: 0, slew_ns: *s, load_pf: *l, fo4_of: None });
        }
    }
    v
}

fn table(spec: &Spec, figs: &[Figures], pick: impl Fn(&Figures) -> f64) -> Table {
    let nl = spec.liberty.output_load.len();
    Table {
        index_1: spec.liberty.input_transition.clone(),
        index_2: spec.liberty.output_load.clone(),
        values: figs.chunks(nl).map(|row| row.iter().map(&pick).collect()).collect(),
    }
}

/// A pin's `max_transition`: the smaller of the specification's limit (`[block_limits]
/// max_transition`) and the table's last input transition, so that no tool is let past the
/// limit nor past the table (where it would extrapolate).
pub fn max_transition(limit: f64, input_transition: &[f64]) -> Result<f64> {
    let last = *input_transition.last().ok_or_else(|| anyhow::anyhow!("an empty input transition grid"))?;
    least(&[limit, last])
}

/// Build the logic cell's Liberty entry from a corner's figures and leakage (a starved stage's
/// VSTARVE pin is added by the caller).
pub fn logic_cell(spec: &Spec, def: &CellDef, pins: &CellPins, figs: &[Figures], leak: &crate::bench::Leakage) -> Result<LogicCell> {
    let n = spec.liberty.input_transition.len() * spec.liberty.output_load.len();
    if figs.len() != n {
        bail!("{} figures for a grid of {n} points", figs.len());
    }
    let cap_rise = greatest(&figs.iter().map(|f| f.cap_rise).collect::<Vec<_>>())?;
    let cap_fall = greatest(&figs.iter().map(|f| f.cap_fall).collect::<Vec<_>>())?;
    Ok(LogicCell {
        name: def.name.to_string(),
        footprint: def.footprint.clone(),
        area: area_um2(&def.name)?,
        input: pins.input.clone(),
        output: pins.output.clone(),
        function: def.function.clone(),
        negative_unate: pins.negative_unate,
        cap_rise,
        cap_fall,
        max_transition: max_transition(spec.max_transition, &spec.liberty.input_transition)?,
        max_capacitance: greatest(&spec.liberty.output_load)?,
        leak_low: leak.input_low,
        leak_high: leak.input_high,
        cell_rise: table(spec, figs, |f| f.cell_rise),
        cell_fall: table(spec, figs, |f| f.cell_fall),
        rise_transition: table(spec, figs, |f| f.rise_transition),
        fall_transition: table(spec, figs, |f| f.fall_transition),
        rise_power: table(spec, figs, |f| f.internal_rise),
        fall_power: table(spec, figs, |f| f.internal_fall),
        starved: None,
    })
}

/// The header's Liberty entry: its code pins with the capacitance measured (rise, fall, pF, in
/// the order of the registry's inputs), its output with no function and no arc.
pub fn header_cell(def: &CellDef, caps: &[(f64, f64)]) -> Result<HeaderCell> {
    if def.kind != CellKind::Header || caps.len() != def.inputs.len() || def.outputs.len() != 1 {
        bail!("{}: a header cell with {} code pins, {} capacitances measured", def.name, def.inputs.len(), caps.len());
    }
    Ok(HeaderCell {
        name: def.name.clone(),
        footprint: def.footprint.clone(),
        area: area_um2(&def.name)?,
        inputs: def.inputs.iter().zip(caps).map(|(n, (r, f))| PinCap { name: n.clone(), cap_rise: *r, cap_fall: *f }).collect(),
        output: def.outputs[0].clone(),
    })
}

/// A tie cell's Liberty entry: its output pin with the constant function, no input pin, no
/// timing arc, and the leakage measured with the output open.
pub fn tie_cell(def: &CellDef, t: &crate::bench::TieFigures) -> Result<TieCell> {
    let (output, _) = tie_of(def)?;
    if !t.leakage_nw.is_finite() {
        bail!("{}: leakage {} nW is not a number", def.name, t.leakage_nw);
    }
    Ok(TieCell { name: def.name.clone(), footprint: def.footprint.clone(), area: area_um2(&def.name)?, output, function: def.function.clone(), leakage: t.leakage_nw })
}

/// The netlist of a cell in a folder of extracted netlists: `DIR/CELL.spice`.
pub fn netlist_in(dir: &Path, cell: &str) -> PathBuf {
    dir.join(format!("{cell}.spice"))
}

/// Characterise every logic cell of the Liberty views from its netlist in `netlists`
/// (`CELL.spice`), corners in parallel; return each corner's library. The cells that draw from
/// VPWR (and the tie cells) share one deck a corner; the starved stages, each fed by its own
/// instance of the header's netlist `DIR/<header>.spice` (an RC extraction) at `[header]
/// stage_code`, share another with the longer settling window (`bench::SETTLE_STARVED`), which
/// also measures their VSTARVE pins' and the header's code pins' capacitance.
pub fn characterise(spec: &Spec, corners: &[&Corner], netlists: &Path, run_base: &Path) -> Result<Vec<Library>> {
    let defs = logic_cells();
    let hdefs = header_cells();
    let (sdefs, pdefs): (Vec<&CellDef>, Vec<&CellDef>) = defs.iter().partition(|d| d.kind == CellKind::Starved);
    let mut duts = Vec::new();
    for d in &pdefs {
        duts.push(Dut::load(&netlist_in(netlists, &d.name), &d.name, pins_of(d)?)?);
    }
    let feed = if sdefs.is_empty() && hdefs.is_empty() {
        None
    } else {
        let h = crate::bench::header_def()?;
        let f = HeaderFeed::at_stage_code(&netlist_in(netlists, &h.name))?;
        if !f.rc {
            bail!("{}: the header that feeds the starved stages in the Liberty bench must be an RC extraction (`lucil extract --rc`)", f.netlist.display());
        }
        if sdefs.is_empty() {
            bail!("the header's code pins are measured in the starved stages' bench, and no starved stage has the liberty gate");
        }
        Some(f)
    };
    let mut sduts = Vec::new();
    for d in &sdefs {
        sduts.push(Dut::load_fed(&netlist_in(netlists, &d.name), &d.name, pins_of(d)?, feed.clone())?);
    }
    // the latches: RC extractions, each refused if capacitance-only (`LatchDut::load`)
    let ldefs = latch_cells();
    let lduts = ldefs.iter().map(|d| crate::seq::LatchDut::load(&netlist_in(netlists, &d.name), d)).collect::<Result<Vec<_>>>()?;
    let tdefs = tie_cells();
    let ties = tdefs.iter().map(|d| tie_dut(d, &netlist_in(netlists, &d.name))).collect::<Result<Vec<_>>>()?;
    let grid = grid_points(spec);
    let points_of = |n: usize| -> Vec<Point> { (0..n).flat_map(|k| grid.iter().map(move |p| Point { dut: k, ..p.clone() })).collect() };
    let (points, spoints) = (points_of(duts.len()), points_of(sduts.len()));
    let names = |v: &[&CellDef]| v.iter().map(|d| d.name.as_str()).collect::<Vec<_>>().join(" ");
    let mut benches: Vec<(Bench, String, String)> = Vec::new();
    for c in corners {
        let all: Vec<&CellDef> = pdefs.iter().copied().chain(tdefs.iter().copied()).collect();
        benches.push((Bench::new(c, &duts, &points, &ties, spec), format!("liberty-{}", c.name), format!("lucil liberty bench, {}", names(&all))));
    }
    if !sduts.is_empty() {
        for c in corners {
            let mut b = Bench::new(c, &sduts, &spoints, &[], spec);
            b.pin_caps = true;
            let h = feed.as_ref().map(|f| format!(" fed by {} at code {}", f.sub.name, f.code)).unwrap_or_default();
            benches.push((b, format!("liberty-starved-{}", c.name), format!("lucil liberty bench, {}{h}", names(&sdefs))));
        }
    }
    let jobs = benches.iter().map(|(b, dir, title)| b.job(&crate::ngspice::fresh_dir(run_base, dir)?, title)).collect::<Result<Vec<_>>>()?;
    let outs = crate::ngspice::run_all(&jobs);
    let physical = physical_cells()
        .iter()
        .map(|d| Ok(PhysicalCell { name: d.name.clone(), footprint: d.footprint.clone(), area: area_um2(&d.name)? }))
        .collect::<Result<Vec<_>>>()?;
    let mut libs = Vec::new();
    for (ci, c) in corners.iter().enumerate() {
        let (b, _, _) = &benches[ci];
        let o = outs[ci].as_ref().map_err(|e| anyhow::anyhow!("{e:#}")).with_context(|| format!("corner {}", c.name))?;
        let figs = b.figures(o).with_context(|| format!("corner {}", c.name))?;
        let leak = resolved_leakage(spec, c, &b.leakage(o)?)?;
        let mut by_name: Vec<(String, LogicCell)> = Vec::new();
        for (k, d) in pdefs.iter().enumerate() {
            by_name.push((d.name.clone(), logic_cell(spec, d, &duts[k].pins, &figs[k * grid.len()..(k + 1) * grid.len()], &leak[k])?));
        }
        let mut hcells = Vec::new();
        if !sduts.is_empty() {
            let (sb, _, _) = &benches[corners.len() + ci];
            let so = outs[corners.len() + ci].as_ref().map_err(|e| anyhow::anyhow!("{e:#}")).with_context(|| format!("corner {} (starved stages)", c.name))?;
            let sfigs = sb.figures(so).with_context(|| format!("corner {} (starved stages)", c.name))?;
            let sleak = resolved_leakage(spec, c, &sb.leakage(so)?)?;
            let (vs_caps, h_caps) = sb.pin_capacitances(so).with_context(|| format!("corner {} (starved stages)", c.name))?;
            for (k, d) in sdefs.iter().enumerate() {
                let mut cell = logic_cell(spec, d, &sduts[k].pins, &sfigs[k * grid.len()..(k + 1) * grid.len()], &sleak[k])?;
                let (r, f) = vs_caps[k].ok_or_else(|| anyhow::anyhow!("{}: no VSTARVE capacitance measured", d.name))?;
                let pin = d.starved_pin().ok_or_else(|| anyhow::anyhow!("{}: no starved pin", d.name))?;
                cell.starved = Some(PinCap { name: pin.to_string(), cap_rise: r, cap_fall: f });
                by_name.push((d.name.clone(), cell));
            }
            let caps = h_caps.first().ok_or_else(|| anyhow::anyhow!("corner {}: no header code-pin capacitance measured", c.name))?;
            for h in &hdefs {
                hcells.push(header_cell(h, caps)?);
            }
        }
        // the registry's order
        let cells = defs
            .iter()
            .map(|d| by_name.iter().position(|(n, _)| *n == d.name).map(|i| by_name[i].1.clone()).ok_or_else(|| anyhow::anyhow!("{}: not characterised", d.name)))
            .collect::<Result<Vec<_>>>()?;
        let tfigs = b.tie_figures(o).with_context(|| format!("corner {}", c.name))?;
        let tcells = tdefs
            .iter()
            .zip(&tfigs)
            .map(|(d, t)| {
                let mut t = t.clone();
                t.leakage_nw = spec.leakage.resolved_nw(t.leakage_nw, c.supply).with_context(|| format!("{} at {}", d.name, c.name))?.0;
                tie_cell(d, &t)
            })
            .collect::<Result<Vec<_>>>()?;
        libs.push(Library {
            name: library_name(&c.name),
            corner: (*c).clone(),
            spec: spec.liberty.clone(),
            default_max_transition: spec.max_transition,
            logic: cells,
            ties: tcells,
            headers: hcells,
            latches: vec![],
            physical: physical.clone(),
        });
    }
    if !lduts.is_empty() {
        let (cells, cost) = crate::seq::characterise(spec, corners, &lduts, &run_base.join("latches"), &area_um2)?;
        println!(
            "liberty: latch tables of {} at {} corners: {} ngspice runs in {} processes, {} workers at once, {:.1} s",
            ldefs.iter().map(|d| d.name.as_str()).collect::<Vec<_>>().join(" "),
            corners.len(),
            cost.runs,
            cost.processes,
            cost.workers,
            cost.seconds
        );
        for (lib, c) in libs.iter_mut().zip(cells) {
            lib.latches = c;
        }
    }
    Ok(libs)
}

/// Each state's leakage as the Liberty takes it ([`lucil_geom::spec::Leakage::resolved_nw`]):
/// the measured power, or `[leakage] current_resolution_a` times the corner's supply where the
/// measured supply current lies below that resolution (zero and negative among them).
pub fn resolved_leakage(spec: &Spec, corner: &Corner, measured: &[crate::bench::Leakage]) -> Result<Vec<crate::bench::Leakage>> {
    measured
        .iter()
        .map(|l| {
            let r = |x: f64| spec.leakage.resolved_nw(x, corner.supply).map(|v| v.0).with_context(|| format!("at {}", corner.name));
            Ok(crate::bench::Leakage { input_low: r(l.input_low)?, input_high: r(l.input_high)? })
        })
        .collect()
}

/// Write each library into `out` as `lucil_<corner>.lib`; returns the files.
pub fn write_libraries(libs: &[Library], out: &Path) -> Result<Vec<PathBuf>> {
    std::fs::create_dir_all(out)?;
    let mut files = Vec::new();
    for l in libs {
        let p = out.join(library_file(&l.corner.name));
        std::fs::write(&p, l.to_text()?)?;
        files.push(p);
    }
    Ok(files)
}
