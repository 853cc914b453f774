//! A development run, not a gate: the latches' Liberty tables from the labs' hand-written
//! schematics (labs/CELL/CELL.spice, no parasitics), at every Liberty corner, with the rows of
//! tests/cases/char/latch_rows.toml, while the registry holds no latch row and no extraction
//! exists. It measures what the latch tables cost (runs, processes, seconds) and writes a
//! Liberty of the latches alone a corner into OUT_DIR, areas from the rows' sites (no layout).
//! The product (`lucil liberty`) reads RC extractions only and refuses these netlists.
//!
//! With `--rc`, it reads the RC cases of tests/cases/char/latch_rc/ instead (the schematics with
//! every device terminal split off by a resistor, written by a script: not extractions) through
//! the product's loader (`LatchDut::load`, which refuses a netlist without resistance), to
//! measure what resistors on every terminal add to the cost.
//!
//! With `--netlists DIR`, it reads DIR/CELL.spice (RC extractions, `lucil extract --rc`) through
//! the product's loader.
//!
//! cargo run --release --locked -p lucil-char --example latch_schematics -- OUT_DIR [--rc | --netlists DIR] [CELL...]

use anyhow::{Context, Result};
use lucil_char::liberty::Library;
use lucil_char::seq::{self, LatchDut};
use lucil_char::spec::Spec;
use std::path::{Path, PathBuf};

fn main() -> Result<()> {
    let mut args: Vec<String> = std::env::args().skip(1).collect();
    let rc = args.iter().any(|a| a == "--rc");
    args.retain(|a| a != "--rc");
    let netlists = args.iter().position(|a| a == "--netlists").map(|i| {
        let d = PathBuf::from(&args[i + 1]);
        args.drain(i..i + 2);
        d
    });
    let out = PathBuf::from(args.first().context("usage: latch_schematics OUT_DIR [--rc] [CELL...]")?);
    let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
    let rows = lucil_geom::spec::Registry::parse(&std::fs::read_to_string(root.join("tests/cases/char/latch_rows.toml"))?)?;
    let want: Vec<String> = if args.len() > 1 { args[1..].to_vec() } else { rows.cells.iter().map(|c| c.name.clone()).collect() };
    let spec = Spec::builtin()?;
    let t = &lucil_geom::spec::Spec::builtin().template;
    let mut duts = Vec::new();
    for name in &want {
        let def = rows.cells.iter().find(|c| &c.name == name).with_context(|| format!("no row {name}"))?;
        if let Some(dir) = &netlists {
            duts.push(LatchDut::load(&dir.join(format!("{name}.spice")), def)?);
        } else if rc {
            duts.push(LatchDut::load(&root.join(format!("tests/cases/char/latch_rc/{name}.spice")), def)?);
        } else {
            let p = root.join(format!("labs/{name}/{name}.spice"));
            let sub = lucil_geom::spice::read_mos_subckt(&p, Some(name))?;
            duts.push(LatchDut::from_subckt(sub, &p, def)?);
        }
    }
    let corners = spec.liberty();
    let base = out.join("runs");
    std::fs::create_dir_all(&base)?;
    let area = |n: &str| -> Result<f64> {
        let d = rows.cells.iter().find(|c| c.name == n).context("row")?;
        Ok(((d.sites as f64 * t.site_width * t.row_height) * 1e6).round() / 1e6)
    };
    let (cells, cost) = seq::characterise(&spec, &corners, &duts, &base, &area)?;
    println!(
        "latch tables: {} latches x {} corners, {} ngspice runs in {} processes, {} workers, {:.1} s",
        duts.len(),
        corners.len(),
        cost.runs,
        cost.processes,
        cost.workers,
        cost.seconds
    );
    for (c, cells) in corners.iter().zip(cells) {
        let lib = Library {
            name: lucil_char::characterise::library_name(&c.name),
            corner: (*c).clone(),
            spec: spec.liberty.clone(),
            default_max_transition: spec.max_transition,
            logic: vec![],
            ties: vec![],
            headers: vec![],
            latches: cells,
            physical: vec![],
        };
        let f = out.join(lucil_char::characterise::library_file(&c.name));
        std::fs::write(&f, lib.to_text()?)?;
        println!("wrote {}", f.display());
    }
    Ok(())
}
