//! The characteriser: Liberty views of Lucil's cells from ngspice runs on their extracted
//! netlists, one run a corner (all grid points of a cell in one deck), corners in parallel.

use crate::bench::{Bench, CellPins, Dut, Figures, Point};
use crate::liberty::{greatest, least, Library, LogicCell, PhysicalCell, Table};
use crate::spec::{Corner, Spec};
use anyhow::{bail, Context, Result};
use std::path::{Path, PathBuf};

/// A logic cell Lucil characterises: name, Liberty function, footprint, pins.
#[derive(Clone, Debug)]
pub struct LogicDef {
    pub name: &'static str,
    pub function: &'static str,
    pub footprint: &'static str,
}

pub const LOGIC: [LogicDef; 1] = [LogicDef { name: "inv_x1", function: "(!A)", footprint: "lucil_inv" }];
/// Cells with no logic, written as physical-only cells (area and power pins).
pub const PHYSICAL: [(&str, &str); 2] = [("tap", "lucil_tap"), ("fill1", "lucil_fill")];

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
            v.push(Point { dut: 0, slew_ns: *s, load_pf: *l });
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

/// Build the logic cell's Liberty entry from a corner's figures and leakage.
pub fn logic_cell(spec: &Spec, def: &LogicDef, pins: &CellPins, figs: &[Figures], leak: &crate::bench::Leakage) -> Result<LogicCell> {
    let n = spec.liberty.input_transition.len() * spec.liberty.output_load.len();
    if figs.len() != n {
        bail!("{} figures for a grid of {n} points", figs.len());
    }
    let cap_rise = greatest(&figs.iter().map(|f| f.cap_rise).collect::<Vec<_>>())?;
    let cap_fall = greatest(&figs.iter().map(|f| f.cap_fall).collect::<Vec<_>>())?;
    Ok(LogicCell {
        name: def.name.to_string(),
        footprint: def.footprint.to_string(),
        area: area_um2(def.name)?,
        input: pins.input.clone(),
        output: pins.output.clone(),
        function: def.function.to_string(),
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
    })
}

/// Characterise inv_x1 from its netlist at the given corners (in parallel) and return each
/// corner's library.
pub fn characterise(spec: &Spec, corners: &[&Corner], netlist: &Path, run_base: &Path) -> Result<Vec<Library>> {
    let def = &LOGIC[0];
    let pins = CellPins::inverter();
    let dut = Dut::load(netlist, def.name, pins.clone())?;
    let duts = vec![dut];
    let points = grid_points(spec);
    let runs = Bench::run_corners(corners, &duts, &points, spec, run_base, "liberty", &format!("lucil liberty bench, {}", def.name))?;
    let mut libs = Vec::new();
    for (b, _, o) in runs {
        let o = o.with_context(|| format!("corner {}", b.corner.name))?;
        let figs = b.figures(&o).with_context(|| format!("corner {}", b.corner.name))?;
        let leak = &b.leakage(&o)?[0];
        let cell = logic_cell(spec, def, &pins, &figs, leak)?;
        let physical = PHYSICAL
            .iter()
            .map(|(n, fp)| Ok(PhysicalCell { name: n.to_string(), footprint: fp.to_string(), area: area_um2(n)? }))
            .collect::<Result<Vec<_>>>()?;
        libs.push(Library {
            name: library_name(&b.corner.name),
            corner: b.corner.clone(),
            spec: spec.liberty.clone(),
            default_max_transition: spec.max_transition,
            logic: vec![cell],
            physical,
        });
    }
    Ok(libs)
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
