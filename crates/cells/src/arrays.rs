//! Test arrays of placed cells: a cell between two taps, and the abutment array (rows mirrored
//! about their shared rails, every ordered pair of neighbours, both orientations in a row).

use crate::{build_with, Template};
use anyhow::{bail, Result};
use lucil_geom::{Cell, Instance, Layer, Library, Orient, Rect, RuleTable};

/// Place `names` left to right in rows; row k is flipped (FS) when k is odd, so that rows share
/// VPWR (between rows 0 and 1) and VGND (between rows 1 and 2). `flip_x` rows use FN/S.
pub fn rows(top: &str, rows: &[Vec<&str>], flip_x: &[bool], rules: &RuleTable, t: &Template, extra: &[Cell]) -> Result<Library> {
    let mut lib = Library { name: top.to_string(), cells: Vec::new() };
    let mut need: Vec<&str> = rows.iter().flatten().copied().collect();
    need.sort();
    need.dedup();
    for n in need {
        if let Some(c) = extra.iter().find(|c| c.name == n) {
            lib.cells.push(c.clone());
        } else {
            lib.cells.push(build_with(n, rules, t)?);
        }
    }
    // Subcells of the extra cells come along.
    for c in extra {
        if lib.cell(&c.name).is_none() {
            lib.cells.push(c.clone());
        }
    }
    let mut topc = Cell::new(top, 0, t.row_h * rows.len() as i64);
    let mut width = 0;
    for (k, row) in rows.iter().enumerate() {
        let mut x = 0;
        let fx = flip_x.get(k).copied().unwrap_or(false);
        for (j, n) in row.iter().enumerate() {
            let c = lib.cell(n).unwrap();
            let orient = match (k % 2 == 1, fx) {
                (false, false) => Orient::N,
                (true, false) => Orient::FS,
                (false, true) => Orient::FN,
                (true, true) => Orient::S,
            };
            topc.instances.push(Instance { cell: n.to_string(), name: format!("r{k}_{j}_{n}"), orient, x, y: t.row_h * k as i64 });
            x += c.width;
        }
        width = width.max(x);
    }
    if width == 0 {
        bail!("empty array");
    }
    topc.width = width;
    topc.rect(Layer::PrBoundary, Rect::new(0, 0, width, topc.height));
    lib.cells.push(topc);
    Ok(lib)
}

/// `cell` placed between two taps, one row.
pub fn between_taps(cell: &Cell, rules: &RuleTable, t: &Template) -> Result<Library> {
    let top = format!("{}_between_taps", cell.name);
    rows(&top, &[vec!["tap", &cell.name, "tap"]], &[false], rules, t, std::slice::from_ref(cell))
}

/// Every ordered pair of the spine's cells as neighbours: tap tap inv inv fill fill tap fill inv tap
/// holds each of the nine pairs once. Three rows (N, FS, N) share a VPWR and a VGND rail; a
/// second set of three rows repeats them mirrored left to right (FN, S, FN).
pub const ABUT_ORDER: [&str; 10] = ["tap", "tap", "inv_x1", "inv_x1", "fill1", "fill1", "tap", "fill1", "inv_x1", "tap"];

pub fn abutment(rules: &RuleTable, t: &Template) -> Result<Library> {
    let row: Vec<&str> = ABUT_ORDER.to_vec();
    let rows_v = vec![row.clone(), row.clone(), row.clone(), row.clone(), row.clone(), row];
    self::rows("abut_array", &rows_v, &[false, false, false, true, true, true], rules, t, &[])
}
