//! lucil-block: the checks of the OpenROAD block (issue 2, item 7). The flow itself is in
//! flow/block/ (OpenROAD, OpenSTA, Magic) and flow/block.mk; this crate reads what those tools
//! write and judges it. The merged GDS's DRC and LVS are the cells' sign-off gates
//! (`lucil drc both`, `lucil lvs`, crates/signoff), run on the block by flow/block.mk.
//!
//! `lucil block taps DEF --cells DIR [--project FILE]`   tap spacing and row closure
//! `lucil block sta REPORT --verilog FILE [--spec FILE]` timing at the specification's corners,
//!                                                       every latch of the Verilog checked
//! `lucil block netlist VERILOG --cell-spice FILE... --out FILE`   reference SPICE for LVS, after
//!                                                       the starved supply and the header's code
//!                                                       of the Verilog are judged (exit 1 on a fault)
//! `lucil block corners [--spec FILE]`                   the corner listing the flow's Tcl reads
//! `lucil block constraints --corners LISTING --verilog FILE [--sta-tcl FILE] [--spec FILE]`
//!                                                       flow SDC (its real clock on the Verilog's
//!                                                       clock port), derates, limits, corners
//!                                                       against the spec
//! `lucil block merged GDS --top NAME --cells DIR`       the merged GDS holds every cell as drawn
//!                                                       and nothing generated in its top cell
//! Each prints its findings and ends with `<check>: PASS` (exit 0) or `<check>: FAIL` (exit 1).

pub mod constraints;
pub mod corners;
pub mod def;
pub mod latches;
pub mod merged;
pub mod netlist;
pub mod sta;
pub mod taps;

use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

const USAGE: &str = "usage: lucil block taps DEF --cells DIR [--project FILE]
       lucil block sta REPORT --verilog FILE [--spec FILE]
       lucil block netlist VERILOG --cell-spice FILE [--cell-spice FILE...] --out FILE
       lucil block corners [--spec FILE]
       lucil block constraints --corners LISTING --verilog FILE [--sta-tcl FILE] [--spec FILE]
       lucil block merged GDS --top NAME --cells DIR";

struct Args {
    pos: Vec<String>,
    opts: BTreeMap<String, Vec<String>>,
}

fn args(a: &[String]) -> Result<Args> {
    let mut pos = Vec::new();
    let mut opts: BTreeMap<String, Vec<String>> = BTreeMap::new();
    let mut i = 0;
    while i < a.len() {
        if let Some(k) = a[i].strip_prefix("--") {
            let v = a.get(i + 1).ok_or_else(|| anyhow!("--{k} needs a value"))?;
            opts.entry(k.to_string()).or_default().push(v.clone());
            i += 2;
        } else {
            pos.push(a[i].clone());
            i += 1;
        }
    }
    Ok(Args { pos, opts })
}

impl Args {
    fn one(&self, k: &str) -> Result<&str> {
        match self.opts.get(k).map(|v| v.as_slice()) {
            Some([v]) => Ok(v),
            Some(_) => bail!("--{k} given more than once"),
            None => bail!("--{k} is required\n{USAGE}"),
        }
    }
    fn or(&self, k: &str, d: &str) -> Result<String> {
        if self.opts.contains_key(k) {
            Ok(self.one(k)?.to_string())
        } else {
            Ok(d.to_string())
        }
    }
    fn check(&self, allowed: &[&str], npos: usize) -> Result<()> {
        for k in self.opts.keys() {
            if !allowed.contains(&k.as_str()) {
                bail!("unknown option --{k}\n{USAGE}");
            }
        }
        if self.pos.len() != npos {
            bail!(
                "expected {npos} file argument(s), got {}\n{USAGE}",
                self.pos.len()
            );
        }
        Ok(())
    }
}

fn read(p: &str) -> Result<String> {
    std::fs::read_to_string(p).with_context(|| format!("reading {p}"))
}

fn verdict(text: String, pass: bool) -> Result<i32> {
    print!("{text}");
    Ok(if pass { 0 } else { 1 })
}

/// Widths (um) of the masters, from the SIZE of every MACRO of every `*.lef` in `dir`, read by
/// Lucil's LEF reader (`lucil_geom::lef::read`, through lef21). A LEF that does not parse, or a
/// macro without SIZE, is an error.
pub fn lef_widths(dir: &Path) -> Result<BTreeMap<String, f64>> {
    let mut w = BTreeMap::new();
    for e in std::fs::read_dir(dir).with_context(|| format!("reading {}", dir.display()))? {
        let p: PathBuf = e?.path();
        if p.extension().and_then(|x| x.to_str()) == Some("lef") {
            let lib = lucil_geom::lef::read(&p)?;
            for (n, x, _) in lucil_geom::lef::macro_sizes(&lib)
                .with_context(|| format!("reading {}", p.display()))?
            {
                w.insert(n, x);
            }
        }
    }
    Ok(w)
}

/// Entry point for the `lucil` subcommands that this crate serves; `args[0]` is the subcommand.
pub fn cli(a: &[String]) -> Result<i32> {
    let sub = a.get(1).map(String::as_str).unwrap_or("");
    let rest = if a.len() > 2 { &a[2..] } else { &[] };
    let x = args(rest)?;
    match sub {
        "taps" => {
            x.check(&["cells", "project"], 1)?;
            let d =
                def::parse(&read(&x.pos[0])?).with_context(|| format!("parsing {}", x.pos[0]))?;
            let lim = taps::Limits::from_project_toml(&read(
                &x.or("project", "spec/lucil-project.toml")?,
            )?)?;
            let w = lef_widths(Path::new(x.one("cells")?))?;
            let r = taps::check(&d, &w, &lim, &taps::block_cells())?;
            verdict(r.text(&lim), r.faults.is_empty())
        }
        "sta" => {
            x.check(&["spec", "verilog"], 1)?;
            // The block's Verilog names its latches, whose checks the report must hold.
            let v = x.one("verilog")?;
            let lim = sta::SpecTiming::from_spec_toml(&read(&x.or("spec", "spec/lucil-spec.toml")?)?)?
                .with_block(&read(v)?)
                .with_context(|| format!("reading the latches of {v}"))?;
            // A report that cannot be read whole is a failure, with the line that stopped it.
            let c = match sta::parse(&read(&x.pos[0])?) {
                Ok(c) => c,
                Err(e) => return verdict(format!("sta: FAIL (not judged: {}: {e:#})\n", x.pos[0]), false),
            };
            let f = sta::judge(&c, &lim);
            verdict(sta::summary(&c, &f), f.is_empty())
        }
        "merged" => {
            x.check(&["top", "cells"], 1)?;
            let r = merged::check(Path::new(&x.pos[0]), x.one("top")?, Path::new(x.one("cells")?), &taps::block_cells())?;
            verdict(r.text(), r.faults.is_empty())
        }
        "netlist" => {
            x.check(&["cell-spice", "out"], 1)?;
            let m = netlist::parse_verilog(&read(&x.pos[0])?)
                .with_context(|| format!("parsing {}", x.pos[0]))?;
            let cells: Vec<(String, String)> = x
                .opts
                .get("cell-spice")
                .ok_or_else(|| anyhow!("--cell-spice is required"))?
                .iter()
                .map(|p| Ok((p.clone(), read(p)?)))
                .collect::<Result<_>>()?;
            let reg = lucil_geom::spec::Registry::builtin();
            let f = netlist::starved_supply_faults(&m, reg, &lucil_geom::spec::Project::builtin().header);
            if !f.is_empty() {
                let mut t: String = f.iter().map(|e| format!("FAULT {e}\n")).collect();
                t.push_str("netlist: FAIL (the starved supply or the header's code)\n");
                return verdict(t, false);
            }
            let ties = netlist::registry_ties(reg)?;
            let s = netlist::to_spice(&m, &cells, &ties)?;
            std::fs::write(x.one("out")?, s)?;
            println!(
                "netlist: wrote {} ({} instances)",
                x.one("out")?,
                m.instances.len()
            );
            Ok(0)
        }
        "corners" => {
            x.check(&["spec"], 0)?;
            let s = lucil_geom::spec::Spec::parse(&read(&x.or("spec", "spec/lucil-spec.toml")?)?)?;
            print!("{}", corners::listing(&corners::of_spec(&s)));
            Ok(0)
        }
        "constraints" => {
            x.check(&["sta-tcl", "spec", "corners", "verilog"], 0)?;
            let v = x.one("verilog")?;
            let port = constraints::block_clock_port(&read(v)?).with_context(|| format!("the clock port of {v}"))?;
            let f = constraints::read_flow(
                Path::new(&x.or("sta-tcl", "flow/block/sta.tcl")?),
                Path::new(x.one("corners")?),
            )?;
            let d = constraints::compare(&f, &read(&x.or("spec", "spec/lucil-spec.toml")?)?, &port)?;
            let mut s = String::new();
            s.push_str(&format!(
                "clock {} period {} sources {} propagated {} (the block's clock port: {port})\n",
                f.clock_name.as_deref().unwrap_or("-"),
                f.clock_period.map_or("-".to_string(), |p| p.to_string()),
                if f.clock_sources.is_empty() { "-".to_string() } else { f.clock_sources.join(" ") },
                if f.clock_propagated { "yes" } else { "no" }
            ));
            for c in &f.corners {
                s.push_str(&format!("corner {} rc {} checks {}\n", c.name, c.rc, c.checks.names().join(",")));
            }
            for e in &d {
                s.push_str(&format!("DIFF {e}\n"));
            }
            s.push_str(if d.is_empty() {
                "constraints: PASS\n"
            } else {
                "constraints: FAIL\n"
            });
            verdict(s, d.is_empty())
        }
        _ => {
            eprintln!("{USAGE}");
            Ok(2)
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const SITE: &str = "VERSION 5.8 ;\nSITE lucil7t\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.46 BY 2.72 ;\nEND lucil7t\nEND LIBRARY\n";
    const CELLS: &str = "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\
        MACRO tap\n  CLASS CORE WELLTAP ;\n  ORIGIN 0 0 ;\n  SIZE 0.46 BY 2.72 ;\n  SITE lucil7t ;\nEND tap\n\
        MACRO inv_x1\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n  SIZE 1.38 BY 2.72 ;\n  SITE lucil7t ;\nEND inv_x1\n\
        END LIBRARY\n";

    /// A fresh folder of this test process holding the given files.
    fn folder(name: &str, files: &[(&str, &str)]) -> PathBuf {
        let d = std::env::temp_dir().join(format!("lucil-block-lef-{}-{name}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        std::fs::create_dir_all(&d).unwrap();
        for (f, t) in files {
            std::fs::write(d.join(f), t).unwrap();
        }
        d
    }

    #[test]
    fn lef_widths_reads_every_lef_of_the_folder() {
        let d = folder(
            "good",
            &[
                ("lucil7t_site.lef", SITE),
                ("cells.lef", CELLS),
                ("notes.txt", "not a LEF"),
            ],
        );
        let w = lef_widths(&d).unwrap();
        assert_eq!(w.len(), 2);
        assert_eq!((w["tap"], w["inv_x1"]), (0.46, 1.38));
        std::fs::remove_dir_all(&d).unwrap();
    }

    /// One garbled LEF beside a good one fails the whole read; so do a macro without SIZE and a
    /// missing folder (the old hand tokenizer skipped a macro without SIZE).
    #[test]
    fn a_garbled_lef_or_a_macro_without_size_fails() {
        for (name, bad) in [
            ("noby", CELLS.replace("SIZE 1.38 BY 2.72", "SIZE 1.38 2.72")),
            ("noword", CELLS.replace("SIZE 1.38 BY", "SIZE x BY")),
            ("cut", CELLS.replace("END inv_x1\n", "")),
            ("nosize", CELLS.replace("  SIZE 1.38 BY 2.72 ;\n", "")),
            ("text", "this is not a LEF (\n".to_string()),
        ] {
            let d = folder(name, &[("lucil7t_site.lef", SITE), ("cells.lef", &bad)]);
            assert!(lef_widths(&d).is_err(), "{name}");
            std::fs::remove_dir_all(&d).unwrap();
        }
        assert!(lef_widths(
            &std::env::temp_dir().join(format!("lucil-block-lef-{}-absent", std::process::id()))
        )
        .is_err());
    }
}
