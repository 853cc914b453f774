//! The stated tests of the cells without logic (Lucil specification, section 9, item 4):
//!
//! - tap: extracted alone with parasitic capacitance and ports VPWR VGND, the netlist holds no
//!   device and no node other than VPWR and VGND, so its nwell is tied to VPWR (through the n+
//!   tap) and the substrate to VGND (through the p+ tap); an untied well or substrate would show
//!   as a node of its own, as fill1's do.
//! - fill1: extracted with ports VPWR VGND, the netlist holds no device and VPWR and VGND are two
//!   distinct ports; and in the GDS each met1 rail covers its whole rail box (0.40 um centred on
//!   the cell's bottom and top edges, across the cell's full width).

use crate::extract::{extract, Mode};
use crate::layout::check_gds;
use crate::tools::out_dir;
use anyhow::{anyhow, bail, Result};
use lucil_geom::region::Grid;
use lucil_geom::{Layer, Rect};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

pub const TAP_TEST: &str = "tap: extracted alone (ports VPWR VGND, capacitance to every node), no device and no node but VPWR and VGND: nwell tied to VPWR, substrate to VGND";
pub const FILL_TEST: &str = "fill1: extracted (ports VPWR VGND), no device, VPWR and VGND distinct; each met1 rail covers its 0.40 um rail box across the full cell width";

#[derive(Debug, Clone)]
pub struct DcResult {
    pub cell: String,
    pub test: &'static str,
    pub faults: Vec<String>,
    pub report: PathBuf,
}

impl DcResult {
    pub fn pass(&self) -> bool {
        self.faults.is_empty()
    }
    pub fn verdict_line(&self) -> String {
        if self.pass() {
            format!("signoff {}: PASS ({})", self.cell, self.test)
        } else {
            format!("signoff {}: FAIL ({})", self.cell, self.faults.join("; "))
        }
    }
}

fn finish(cell: &str, test: &'static str, faults: Vec<String>, out: &Path) -> Result<DcResult> {
    let r = DcResult { cell: cell.to_string(), test, faults, report: out.join(format!("{cell}.dc_test.txt")) };
    let mut s = String::new();
    let _ = writeln!(s, "# Lucil stated test of a cell without logic\ntest {test}");
    for f in &r.faults {
        let _ = writeln!(s, "fault {f}");
    }
    let _ = writeln!(s, "{}", r.verdict_line());
    std::fs::write(&r.report, s)?;
    Ok(r)
}

const RAILS: [&str; 2] = ["VPWR", "VGND"];

/// The tap's stated test on `top` of `gds` (the tap cell, alone).
pub fn tap(gds: &Path, top: &str, out: &Path) -> Result<DcResult> {
    let out = out_dir(out)?;
    let ports: Vec<String> = RAILS.iter().map(|s| s.to_string()).collect();
    let faults = match extract(gds, top, &out.join("extract"), Some(&ports), Mode::Sim) {
        Err(e) => vec![format!("extraction: {e:#}")],
        Ok(x) => {
            let s = x.subckt();
            let mut f = Vec::new();
            if !s.devices.is_empty() {
                f.push(format!("{} devices in a tap", s.devices.len()));
            }
            for n in s.nodes() {
                if !RAILS.contains(&n.as_str()) {
                    f.push(format!("node {n} is tied to neither VPWR nor VGND"));
                }
            }
            if s.caps.is_empty() {
                f.push("no capacitance extracted: the parasitic extraction did not run".into());
            }
            f
        }
    };
    finish(top, TAP_TEST, faults, &out)
}

/// The filler's stated test on `top` of `gds`.
pub fn fill(gds: &Path, top: &str, out: &Path) -> Result<DcResult> {
    let out = out_dir(out)?;
    let mut faults = Vec::new();
    match rails_intact(gds, top) {
        Ok(f) => faults.extend(f),
        Err(e) => faults.push(format!("{e:#}")),
    }
    let ports: Vec<String> = RAILS.iter().map(|s| s.to_string()).collect();
    match extract(gds, top, &out.join("extract"), Some(&ports), Mode::Sim) {
        Err(e) => faults.push(format!("extraction: {e:#}")),
        Ok(x) => {
            let s = x.subckt();
            if !s.devices.is_empty() {
                faults.push(format!("{} devices in a filler", s.devices.len()));
            }
        }
    }
    finish(top, FILL_TEST, faults, &out)
}

/// Each met1 rail must cover its rail box: width from the template, across the cell's width
/// (from its prBoundary).
pub fn rails_intact(gds: &Path, top: &str) -> Result<Vec<String>> {
    let info = check_gds(gds, top)?;
    let lib = info.lucil_lib()?;
    let bnd = lib.flat_rects(top, Layer::PrBoundary)?;
    let b = *bnd.first().ok_or_else(|| anyhow!("{top} has no prBoundary"))?;
    if bnd.len() != 1 {
        bail!("{top} has {} prBoundary shapes", bnd.len());
    }
    let t = lucil_cells::Template::builtin()?;
    let half = t.rail_w / 2;
    let met1: Vec<Rect> = lib.flat_rects(top, Layer::Met1)?;
    let mut faults = Vec::new();
    for (name, y) in [("VGND", b.y0), ("VPWR", b.y1)] {
        let rail = Rect::new(b.x0, y - half, b.x1, y + half);
        let mut items = vec![(0usize, rail)];
        items.extend(met1.iter().map(|r| (1usize, *r)));
        let g = Grid::new(&items);
        let uncovered = g.area_where(|m| m & 1 != 0 && m & 2 == 0);
        if uncovered > 0 {
            faults.push(format!("{name} rail of {top}: {uncovered} nm2 of its rail box has no met1"));
        }
    }
    Ok(faults)
}
