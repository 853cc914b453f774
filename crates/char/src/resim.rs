//! `lucil resim`: one arc of a cell re-simulated by fixed decks (kept as text, not generated) (tests/cases/char/), each
//! with its own `.meas` lines and not written by the characteriser, against the Liberty tables
//! at the same point, within the specification's 5 % or 2 ps, whichever is larger.
//!
//! A deck names its point in a comment line
//! `* lucil-resim: cell=CELL corner=CORNER input_transition_ns=X output_load_pf=Y`, includes the
//! RC-extracted netlist (`lucil extract --rc`; a capacitance-only one is refused) as `CELL.spice`
//! (instantiated by position in the interface's port order of the cell registry, which is
//! checked) and the kit's models as `models/sky130.lib.spice` (the run folder links `models` to
//! the kit's `libs.tech/combined`), and measures `slew_in` (the input's 20-80 % time), `tplh` and
//! `tphl`. Where the output has more than one delay arc (a latch: D->Q and GATE->Q) the line
//! names the arc's input with `related_pin=PIN`. The Liberty value at the point is the table's bilinear interpolation between the four
//! grid points around it (linear in one index where the other lies on the grid).
//!
//! A current-starved stage's deck also includes the header's RC-extracted netlist as
//! `header.spice` (the registry's header; instantiated by position in its interface order,
//! which is checked) and ties its code pins at `[header] stage_code` itself.

use crate::liberty::{self, within};
use crate::spec::Spec;
use crate::Args;
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

#[derive(Clone, Debug, PartialEq)]
pub struct DeckPoint {
    pub cell: String,
    pub corner: String,
    pub slew_ns: f64,
    pub load_pf: f64,
    /// The arc's input (`related_pin=`), required where the output has more than one delay arc
    /// (a latch: D->Q and GATE->Q); None takes the output's one arc.
    pub related_pin: Option<String>,
}

pub fn read_point(deck: &str) -> Result<DeckPoint> {
    let line = deck
        .lines()
        .find_map(|l| l.trim().strip_prefix("* lucil-resim:"))
        .ok_or_else(|| anyhow!("the deck has no '* lucil-resim:' line naming its point"))?;
    let kv: BTreeMap<&str, &str> = line.split_whitespace().filter_map(|t| t.split_once('=')).collect();
    let g = |k: &str| kv.get(k).copied().ok_or_else(|| anyhow!("the lucil-resim line has no {k}="));
    let num = |k: &str| -> Result<f64> { g(k)?.parse().map_err(|_| anyhow!("{k} is not a number")) };
    Ok(DeckPoint {
        cell: g("cell")?.into(),
        corner: g("corner")?.into(),
        slew_ns: num("input_transition_ns")?,
        load_pf: num("output_load_pf")?,
        related_pin: kv.get("related_pin").map(|s| s.to_string()),
    })
}

/// `.meas` results of a batch run: `name = value` lines.
pub fn parse_meas(text: &str) -> BTreeMap<String, f64> {
    let mut m = BTreeMap::new();
    for l in text.lines() {
        let t = l.trim();
        if let Some((k, rest)) = t.split_once('=') {
            let k = k.trim();
            if k.is_empty() || k.contains(' ') || !k.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
                continue;
            }
            if let Some(v) = rest.split_whitespace().next().and_then(|v| v.parse::<f64>().ok()) {
                m.insert(k.to_ascii_lowercase(), v);
            }
        }
    }
    m
}

/// One compared figure.
#[derive(Clone, Debug, PartialEq)]
pub struct Compared {
    pub corner: String,
    pub what: String,
    pub sim_ns: f64,
    pub table_ns: f64,
    pub pass: bool,
}

/// The resim verdict on one figure: |sim - table| at most the larger of rel x table and abs.
pub fn judge(sim_ns: f64, table_ns: f64, rel: f64, abs_ns: f64) -> bool {
    sim_ns.is_finite() && table_ns.is_finite() && within(sim_ns, table_ns, rel, abs_ns)
}

/// Compare a run's measurements with the Liberty at the deck's point.
pub fn compare(spec: &Spec, p: &DeckPoint, meas: &BTreeMap<String, f64>, lib: &liberty::Group) -> Result<Vec<Compared>> {
    let slew = meas.get("slew_in").ok_or_else(|| anyhow!("{}: the deck's slew_in measurement failed or is missing", p.corner))? * 1e9;
    if ((slew - p.slew_ns) / p.slew_ns).abs() > 0.01 {
        bail!("{}: the deck's input has a 20-80 % time of {slew} ns, its point says {} ns", p.corner, p.slew_ns);
    }
    let cell = lib.cell(&p.cell)?;
    let out_pin = cell.groups_named("pin").find(|g| g.attr("direction") == Some("output")).ok_or_else(|| anyhow!("{}: no output pin in the Liberty", p.cell))?;
    // The delay arcs of the output: timing groups with a cell_rise table.
    let arcs: Vec<&liberty::Group> = out_pin.groups_named("timing").filter(|t| t.groups_named("cell_rise").next().is_some()).collect();
    let timing = match &p.related_pin {
        Some(rp) => arcs.iter().copied().find(|t| t.attr("related_pin") == Some(rp.as_str())).ok_or_else(|| anyhow!("{}: no delay arc from {rp} in the Liberty", p.cell))?,
        None => match arcs.as_slice() {
            [one] => *one,
            [] => bail!("{}: no timing group in the Liberty", p.cell),
            _ => bail!("{}: the output has {} delay arcs; the deck's lucil-resim line names its arc with related_pin=", p.cell, arcs.len()),
        },
    };
    let mut out = Vec::new();
    for (m, table) in [("tplh", "cell_rise"), ("tphl", "cell_fall")] {
        let sim = meas.get(m).ok_or_else(|| anyhow!("{}: the deck's {m} measurement failed or is missing", p.corner))? * 1e9;
        let t = timing.groups_named(table).next().ok_or_else(|| anyhow!("no {table} table"))?.table()?;
        let tv = t.lookup(p.slew_ns, p.load_pf)?;
        let pass = judge(sim, tv, spec.liberty.resim_tolerance_rel, spec.liberty.resim_tolerance_abs_ns);
        out.push(Compared { corner: p.corner.clone(), what: format!("{table} ({m})"), sim_ns: sim, table_ns: tv, pass });
    }
    Ok(out)
}

/// The verdict over corners: every corner given has its comparisons, and each passes.
pub fn verdict(per_corner: &[(String, Result<Vec<Compared>>)], corners: &[String]) -> bool {
    !corners.is_empty()
        && corners.iter().all(|c| {
            per_corner.iter().any(|(k, r)| k == c && r.as_ref().map_or(false, |v| !v.is_empty() && v.iter().all(|x| x.pass)))
        })
        && per_corner.iter().all(|(_, r)| r.as_ref().map_or(false, |v| v.iter().all(|x| x.pass)))
}

/// The cell a deck file names: `CELL_resim_CORNER.sp`.
pub fn deck_cell(deck: &Path) -> String {
    let n = deck.file_name().map(|f| f.to_string_lossy().to_string()).unwrap_or_default();
    n.split("_resim_").next().unwrap_or("").to_string()
}

/// Run one fixed deck in a fresh folder; returns the deck's point and measurements.
pub fn run_deck(deck_path: &Path, netlist: &Path, run_base: &Path) -> Result<(DeckPoint, BTreeMap<String, f64>)> {
    run_deck_fed(deck_path, netlist, None, run_base)
}

/// `run_deck`, with the header netlist that a starved stage's deck includes (required for a
/// starved stage, refused for another cell).
pub fn run_deck_fed(deck_path: &Path, netlist: &Path, header: Option<&Path>, run_base: &Path) -> Result<(DeckPoint, BTreeMap<String, f64>)> {
    let text = std::fs::read_to_string(deck_path).with_context(|| format!("reading deck {}", deck_path.display()))?;
    let p = read_point(&text).with_context(|| format!("in {}", deck_path.display()))?;
    let sub = lucil_geom::spice::read_rc_subckt(netlist, Some(&p.cell))?;
    let def = lucil_geom::spec::Registry::builtin().cell(&p.cell)?;
    let ports: Vec<&str> = def.ports.iter().map(String::as_str).collect();
    sub.check_port_order(&ports).with_context(|| format!("the deck instantiates {} by position", p.cell))?;
    let hsub = match (def.starved_pin(), header) {
        (Some(_), Some(h)) => {
            let hd = crate::bench::header_def()?;
            let hs = lucil_geom::spice::read_rc_subckt(h, Some(&hd.name))?;
            let hp: Vec<&str> = hd.ports.iter().map(String::as_str).collect();
            hs.check_port_order(&hp).with_context(|| format!("the deck instantiates {} by position", hd.name))?;
            if !text.lines().any(|l| l.trim() == format!(".include {}.spice", hd.name)) {
                bail!("{}: a starved stage's deck includes {}.spice", deck_path.display(), hd.name);
            }
            Some((h.to_path_buf(), hd.name.clone()))
        }
        (Some(s), None) => bail!("{} is a starved stage: its deck needs the header's netlist for its {s}", p.cell),
        (None, Some(_)) => bail!("{} is no starved stage: its deck takes no header", p.cell),
        (None, None) => None,
    };
    let dir = crate::ngspice::fresh_dir(run_base, &format!("resim-{}-{}", p.cell, p.corner))?;
    if let Some((h, name)) = &hsub {
        std::fs::copy(h, dir.join(format!("{name}.spice")))?;
    }
    let combined = crate::models::combined_lib()?;
    std::os::unix::fs::symlink(combined.parent().unwrap(), dir.join("models"))?;
    std::fs::copy(netlist, dir.join(format!("{}.spice", p.cell)))?;
    let name = deck_path.file_name().unwrap().to_string_lossy().to_string();
    std::fs::write(dir.join(&name), &text)?;
    let log = dir.join("ngspice.out");
    let code = lucil_signoff::tools::run_logged(
        &mut lucil_signoff::tools::ngspice_batch(&dir, &name)?,
        &log,
    )
    .context("running ngspice")?;
    let out = lucil_signoff::tools::read_log(&log)?;
    if code != 0 {
        bail!("ngspice exited with {code} on {}", deck_path.display());
    }
    if out.contains("could not find a valid modelname") {
        bail!("ngspice on {}: could not find a valid modelname", deck_path.display());
    }
    Ok((p, parse_meas(&out)))
}

/// `lucil resim --netlists DIR --lib-dir DIR --decks DIR [--run-dir DIR]`: every deck
/// `CELL_resim_CORNER.sp` of the decks folder on `DIR/CELL.spice`; every cell of the registry
/// with the `resim` gate must have a passing deck at every corner of the Liberty views.
pub fn cli(args: &[String]) -> Result<i32> {
    let a = Args::parse(args, &["netlists", "lib-dir", "decks", "run-dir"])?;
    let spec = Spec::builtin()?;
    let netlists = a.path("netlists")?;
    let lib_dir = a.path("lib-dir")?;
    let decks_dir = a.path("decks")?;
    let base = crate::bench::run_base(a.opt("run-dir").map(PathBuf::from).as_ref(), "resim")?;
    let mut decks: Vec<PathBuf> = std::fs::read_dir(&decks_dir)
        .with_context(|| format!("reading {}", decks_dir.display()))?
        .filter_map(|e| e.ok().map(|e| e.path()))
        .filter(|p| p.file_name().map_or(false, |f| f.to_string_lossy().contains("_resim_")) && p.extension().map_or(false, |e| e == "sp"))
        .collect();
    decks.sort();
    // At most as many ngspice runs at once as the machine has cores (`ngspice::max_parallel`).
    let mut runs: Vec<Result<(DeckPoint, BTreeMap<String, f64>)>> = Vec::new();
    for chunk in decks.chunks(crate::ngspice::max_parallel()) {
        let outs: Vec<Result<(DeckPoint, BTreeMap<String, f64>)>> = std::thread::scope(|s| {
            let hs: Vec<_> = chunk
                .iter()
                .map(|d| {
                    let cell = deck_cell(d);
                    let n = crate::characterise::netlist_in(&netlists, &cell);
                    let starved = lucil_geom::spec::Registry::builtin().cells.iter().any(|c| c.name == cell && c.starved_pin().is_some());
                    let h = crate::bench::header_def().ok().filter(|_| starved).map(|hd| crate::characterise::netlist_in(&netlists, &hd.name));
                    let b = &base;
                    s.spawn(move || run_deck_fed(d, &n, h.as_deref(), b))
                })
                .collect();
            hs.into_iter().map(|h| h.join().unwrap_or_else(|_| Err(anyhow!("resim runner panicked")))).collect()
        });
        runs.extend(outs);
    }
    // (cell, corner or deck name, comparisons)
    let mut per: Vec<(String, String, Result<Vec<Compared>>)> = Vec::new();
    for (d, r) in decks.iter().zip(runs) {
        let name = d.file_name().unwrap().to_string_lossy().to_string();
        match r {
            Ok((p, m)) => {
                let c = liberty::read(&lib_dir.join(crate::characterise::library_file(&p.corner))).and_then(|lib| compare(&spec, &p, &m, &lib));
                if let Ok(v) = &c {
                    for x in v {
                        println!(
                            "resim {} {}: input transition {} ns, load {} pF: deck {:.5} ns, Liberty {:.5} ns (interpolated): {}",
                            p.corner,
                            x.what,
                            p.slew_ns,
                            p.load_pf,
                            x.sim_ns,
                            x.table_ns,
                            if x.pass { "pass" } else { "FAIL" }
                        );
                    }
                }
                per.push((p.cell.clone(), p.corner.clone(), c.with_context(|| name.clone())));
            }
            Err(e) => per.push((deck_cell(d), name, Err(e))),
        }
    }
    for (cell, c, r) in &per {
        if let Err(e) = r {
            println!("resim {cell} {c}: error: {e:#}");
        }
    }
    let cells: Vec<&str> = lucil_geom::spec::Registry::builtin()
        .with(lucil_geom::spec::Gate::Resim)
        .into_iter()
        .map(|c| c.name.as_str())
        .collect();
    let mut pass = !cells.is_empty();
    for cell in &cells {
        let mine: Vec<(String, Result<Vec<Compared>>)> = per
            .iter()
            .filter(|(k, _, _)| k == cell)
            .map(|(_, c, r)| (c.clone(), r.as_ref().map(|v| v.clone()).map_err(|e| anyhow!("{e:#}"))))
            .collect();
        for c in &spec.liberty_corners {
            if !mine.iter().any(|(k, _)| k == c) {
                println!("resim {cell}: error: no resim deck ran for corner {c}");
            }
        }
        pass &= verdict(&mine, &spec.liberty_corners);
    }
    let all: Vec<&Compared> = per.iter().filter_map(|(_, _, r)| r.as_ref().ok()).flatten().collect();
    println!(
        "resim: {} cell(s), {} figures, {} outside {} % or {} ns: {}",
        cells.len(),
        all.len(),
        all.iter().filter(|c| !c.pass).count(),
        spec.liberty.resim_tolerance_rel * 100.0,
        spec.liberty.resim_tolerance_abs_ns,
        if pass { "pass" } else { "FAIL" }
    );
    Ok(if pass { 0 } else { 1 })
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A Liberty cell whose output has two delay arcs (a latch's D->Q and GATE->Q), D's twice
    /// GATE's, on a 2 x 2 grid.
    fn two_arc_lib() -> liberty::Group {
        let arc = |pin: &str, v: f64| {
            format!(
                "timing () {{ related_pin : \"{pin}\"; cell_rise (t) {{ index_1 (\"0.01, 0.1\"); index_2 (\"0.001, 0.01\"); values (\"{v}, {v}\", \"{v}, {v}\"); }} cell_fall (t) {{ index_1 (\"0.01, 0.1\"); index_2 (\"0.001, 0.01\"); values (\"{v}, {v}\", \"{v}, {v}\"); }} }}"
            )
        };
        let text = format!(
            "library (l) {{ cell (\"lat\") {{ pin (\"D\") {{ direction : \"input\"; }} pin (\"Q\") {{ direction : \"output\"; {} {} timing () {{ related_pin : \"GATE\"; timing_type : \"setup_falling\"; }} }} }} }}",
            arc("D", 0.2),
            arc("GATE", 0.1)
        );
        liberty::parse(&text).unwrap()
    }

    fn meas(ns: f64) -> BTreeMap<String, f64> {
        BTreeMap::from([("slew_in".to_string(), 0.05e-9), ("tplh".to_string(), ns * 1e-9), ("tphl".to_string(), ns * 1e-9)])
    }

    /// A deck names the arc it re-simulates where the output has more than one: related_pin=D
    /// compares with D's tables, related_pin=GATE with GATE's, so that a deck of one arc judged
    /// against the other's tables fails; a deck that names none, or an input with no arc, is
    /// refused.
    #[test]
    fn a_latch_deck_is_judged_against_the_arc_it_names() {
        let spec = Spec::builtin().unwrap();
        let lib = two_arc_lib();
        let pt = |rp: Option<&str>| DeckPoint { cell: "lat".into(), corner: "tt_027C_1v80".into(), slew_ns: 0.05, load_pf: 0.005, related_pin: rp.map(String::from) };
        let ok = |r: Vec<Compared>| r.iter().all(|c| c.pass);
        assert!(ok(compare(&spec, &pt(Some("D")), &meas(0.2), &lib).unwrap()));
        assert!(!ok(compare(&spec, &pt(Some("GATE")), &meas(0.2), &lib).unwrap()));
        assert!(ok(compare(&spec, &pt(Some("GATE")), &meas(0.1), &lib).unwrap()));
        assert!(!ok(compare(&spec, &pt(Some("D")), &meas(0.1), &lib).unwrap()));
        let e = compare(&spec, &pt(None), &meas(0.2), &lib).unwrap_err().to_string();
        assert!(e.contains("related_pin="), "{e}");
        assert!(compare(&spec, &pt(Some("RESET_B")), &meas(0.2), &lib).unwrap_err().to_string().contains("no delay arc from RESET_B"));
        let d = read_point("* lucil-resim: cell=lat corner=tt_027C_1v80 input_transition_ns=0.2 output_load_pf=0.01 related_pin=D\n").unwrap();
        assert_eq!(d.related_pin.as_deref(), Some("D"));
    }
}
