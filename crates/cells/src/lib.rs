//! lucil-cells: the row template of the Lucil specification (section 3) and one generator per
//! cell family. Every dimension comes from the rule table (`rules/sky130_rules.txt`), the
//! template's values (`spec/lucil-spec.toml`) or a cell's device sizes (`spec/lucil-project.toml`);
//! a generator asserts each rule it leans on.

pub mod arrays;
pub mod lefcheck;
pub mod template;
mod inv;
mod latch;
pub mod parts;
mod starved;
mod tap;

use anyhow::{bail, Context, Result};
use lucil_geom::spec::{CellClass, CellDef, Registry};
use lucil_geom::{gds, lef, mag, Cell, LefClass, RuleTable};
use std::path::{Path, PathBuf};
pub use template::Template;

/// Every cell of the registry (`spec/lucil-cells.toml`), in its order.
pub fn names() -> Vec<&'static str> {
    Registry::builtin().names()
}

/// Build one cell of the registry by name with the given rule table and template: its row
/// names the generator; the drawn cell must have the row's width in sites, class and ports.
pub fn build_with(name: &str, rules: &RuleTable, t: &Template) -> Result<Cell> {
    let def = Registry::builtin().cell(name)?;
    let c = match def.generator.as_str() {
        "tap" => tap::tap(rules, t, name),
        "fill" => tap::fill(rules, t, def.sites as i64, name),
        "inv" => inv::inv(rules, t, def)?,
        "buf" => inv::buf(rules, t, def)?,
        "tie" => inv::tie(rules, t, def)?,
        "csinv" => starved::csinv(rules, t, def)?,
        "header" => starved::header(rules, t, def)?,
        "latch" => latch::latch(rules, t, def)?,
        other => bail!("{name}: spec/lucil-cells.toml names generator '{other}', which crates/cells does not have"),
    };
    c.validate()?;
    check_against_registry(&c, def, t)?;
    Ok(c)
}

/// A drawn cell against its registry row: width in sites, LEF class, port order and pins.
pub fn check_against_registry(c: &Cell, def: &CellDef, t: &Template) -> Result<()> {
    if c.width != def.sites as i64 * t.site_w || c.height != t.row_h {
        bail!("{}: drawn {} x {} nm, the registry says {} sites of {} x {} nm", c.name, c.width, c.height, def.sites, t.site_w, t.row_h);
    }
    let class = match def.class {
        CellClass::Core => LefClass::Core,
        CellClass::Welltap => LefClass::CoreWelltap,
        CellClass::Spacer => LefClass::CoreSpacer,
    };
    if c.lef_class != class {
        bail!("{}: drawn with class {:?}, the registry says {:?}", c.name, c.lef_class, def.class);
    }
    if c.port_order != def.ports {
        bail!("{}: drawn with ports {:?}, the registry says {:?}", c.name, c.port_order, def.ports);
    }
    for p in &def.ports {
        if c.pin(p).is_none() {
            bail!("{}: the registry's port {p} has no pin in the layout", c.name);
        }
    }
    Ok(())
}

/// Build one cell with the built-in rule table and template.
pub fn build(name: &str) -> Result<Cell> {
    build_with(name, &RuleTable::builtin(), &Template::builtin()?)
}

/// Write CELL.gds, CELL.mag and CELL.lef (the site included) into `out`.
pub fn write_views(c: &Cell, t: &Template, out: &Path) -> Result<()> {
    std::fs::create_dir_all(out).with_context(|| format!("creating {}", out.display()))?;
    gds::write_cell(c, &out.join(format!("{}.gds", c.name)))?;
    mag::write_mag(c, &out.join(format!("{}.mag", c.name)))?;
    std::fs::write(out.join(format!("{}.lef", c.name)), lef_text(&[c], t, false)?)?;
    Ok(())
}

/// LEF text for cells, optionally with the site definition.
pub fn lef_text(cells: &[&Cell], t: &Template, with_site: bool) -> Result<String> {
    lef::to_lef(cells, &t.site_name, t.site_w, t.row_h, with_site)
}

/// `lucil build [CELL...] --out DIR [--rules FILE]`
pub fn cli(args: &[String]) -> Result<i32> {
    let mut names = Vec::new();
    let mut out: Option<PathBuf> = None;
    let mut rules_path: Option<PathBuf> = None;
    let mut site_lef: Option<PathBuf> = None;
    let mut it = args.iter().skip(1);
    while let Some(a) = it.next() {
        match a.as_str() {
            "--out" => out = Some(PathBuf::from(it.next().context("--out needs a folder")?)),
            "--rules" => rules_path = Some(PathBuf::from(it.next().context("--rules needs a file")?)),
            "--site-lef" => site_lef = Some(PathBuf::from(it.next().context("--site-lef needs a file")?)),
            s if s.starts_with('-') => bail!("unknown option {s}"),
            s => names.push(s.to_string()),
        }
    }
    let out = out.context("usage: lucil build [CELL...] --out DIR")?;
    if names.is_empty() {
        names = self::names().iter().map(|s| s.to_string()).collect();
    }
    let rules = match rules_path {
        Some(p) => RuleTable::load(&p)?,
        None => RuleTable::builtin(),
    };
    let t = Template::builtin()?;
    for n in &names {
        let c = build_with(n, &rules, &t)?;
        write_views(&c, &t, &out)?;
        println!("built {n}: {} x {} um -> {}", lucil_geom::um(c.width), lucil_geom::um(c.height), out.display());
    }
    if let Some(p) = site_lef {
        std::fs::write(&p, lef_text(&[], &t, true)?)?;
    }
    // The listing of the registry beside the cells, which the block's Tcl reads.
    std::fs::write(out.join("cells.txt"), listing(&Registry::builtin().cells)?)?;
    Ok(0)
}

/// `lucil array between_taps CELL --out DIR` or `lucil array abut --out DIR`: write the test
/// array's GDS (top cell named in the output line) with its cells.
pub fn cli_array(args: &[String]) -> Result<i32> {
    let mut out: Option<PathBuf> = None;
    let mut pos = Vec::new();
    let mut it = args.iter().skip(1);
    while let Some(a) = it.next() {
        match a.as_str() {
            "--out" => out = Some(PathBuf::from(it.next().context("--out needs a folder")?)),
            s => pos.push(s.to_string()),
        }
    }
    let out = out.context("usage: lucil array (between_taps CELL | abut) --out DIR")?;
    std::fs::create_dir_all(&out)?;
    let rules = RuleTable::builtin();
    let t = Template::builtin()?;
    let lib = match pos.first().map(String::as_str) {
        Some("between_taps") => {
            let n = pos.get(1).context("between_taps needs a cell")?;
            arrays::between_taps(&build_with(n, &rules, &t)?, &rules, &t)?
        }
        Some("abut") => arrays::abutment(&rules, &t)?,
        _ => bail!("usage: lucil array (between_taps CELL | abut) --out DIR"),
    };
    let top = lib.cells.last().unwrap().name.clone();
    let p = out.join(format!("{top}.gds"));
    gds::write_library(&lib, &p)?;
    println!("{top} {}", p.display());
    Ok(0)
}

/// The listing of registry rows that `lucil cells` prints and `lucil build` writes as
/// `cells.txt`: one line a cell, `NAME SITES CLASS KIT GATES INPUTS OUTPUTS {FUNCTION}`: GATES,
/// INPUTS and OUTPUTS comma-separated (`-` for none, and for a cell without a kit counterpart KIT), the Liberty function in braces (`{}` for a
/// cell with no logic), so that each line is one Tcl list of eight words. A function that holds
/// a brace, a backslash, a quote or a line break cannot be written so and is refused.
pub fn listing(cells: &[CellDef]) -> Result<String> {
    let mut s = String::new();
    let list = |v: &[String]| if v.is_empty() { "-".to_string() } else { v.join(",") };
    for c in cells {
        if c.function.contains(|ch: char| matches!(ch, '{' | '}' | '\\' | '"' | '\n' | '\r')) {
            bail!("{}: function '{}' cannot be written in the listing", c.name, c.function);
        }
        let gates: Vec<&str> = c.gates.iter().map(|g| g.name()).collect();
        s.push_str(&format!(
            "{} {} {} {} {} {} {} {{{}}}\n",
            c.name,
            c.sites,
            c.class.name(),
            if c.kit.trim().is_empty() { "-" } else { c.kit.as_str() },
            gates.join(","),
            list(&c.inputs),
            list(&c.outputs),
            c.function
        ));
    }
    Ok(s)
}

/// The library LEF that Lucil commits: the site and every cell of the registry.
pub fn library_lef() -> Result<String> {
    let t = Template::builtin()?;
    let cells: Vec<Cell> = names().iter().map(|n| build(n)).collect::<Result<_>>()?;
    let refs: Vec<&Cell> = cells.iter().collect();
    lef_text(&refs, &t, true)
}

/// Where the committed library LEF lives, from the repository root.
pub const COMMITTED_LEF: &str = "views/lef/lucil.lef";

/// `lucil lef --out FILE` writes the library LEF; `lucil lef --check FILE` compares FILE with
/// a fresh one and fails on any difference.
pub fn cli_lef(args: &[String]) -> Result<i32> {
    let text = library_lef()?;
    match (args.get(1).map(String::as_str), args.get(2)) {
        (Some("--out"), Some(p)) => {
            std::fs::write(p, &text)?;
            println!("wrote {p}");
            Ok(0)
        }
        (Some("--check"), Some(p)) => {
            let old = std::fs::read_to_string(p).with_context(|| format!("reading {p}"))?;
            if old == text {
                println!("lef: {p} equals the regenerated LEF");
                Ok(0)
            } else {
                for (i, (a, b)) in old.lines().zip(text.lines()).enumerate() {
                    if a != b {
                        println!("lef: {p} line {}: committed '{a}' regenerated '{b}'", i + 1);
                        break;
                    }
                }
                if old.lines().count() != text.lines().count() {
                    println!("lef: {p} has {} lines, regenerated {}", old.lines().count(), text.lines().count());
                }
                println!("lef: {p} differs from the regenerated LEF");
                Ok(1)
            }
        }
        _ => bail!("usage: lucil lef (--out FILE | --check FILE)"),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(name: &str, class: &str, inputs: &str, outputs: &str, function: &str) -> String {
        let ports = if function.is_empty() {
            "\"VPWR\", \"VGND\"".to_string()
        } else {
            let sig: Vec<String> = inputs.split(',').chain(outputs.split(',')).filter(|p| !p.is_empty()).map(|p| format!("\"{p}\"")).collect();
            format!("{}, \"VPWR\", \"VGND\", \"VPB\", \"VNB\"", sig.join(", "))
        };
        let q = |l: &str| l.split(',').filter(|p| !p.is_empty()).map(|p| format!("\"{p}\"")).collect::<Vec<_>>().join(", ");
        format!(
            "[[cell]]\nname = \"{name}\"\ngenerator = \"g\"\nsites = 3\nclass = \"{class}\"\nports = [{ports}]\ninputs = [{}]\noutputs = [{}]\nfunction = \"{function}\"\nfootprint = \"f\"\nkit = \"k_{name}\"\ngates = [\"drc\", \"block\"]\n",
            q(inputs),
            q(outputs)
        )
    }

    /// One line a cell, eight words: the signal lists with `-` for none, the function in braces.
    #[test]
    fn the_listing_has_eight_words_a_line() {
        let text = [row("t", "welltap", "", "", ""), row("i", "core", "A", "Y", "(!A)"), row("h", "core", "", "HI", "1"), row("n", "core", "A,B", "Y", "(A B)")].concat();
        let r = Registry::parse(&text).unwrap();
        assert_eq!(
            listing(&r.cells).unwrap(),
            "t 3 welltap k_t drc,block - - {}\n\
             i 3 core k_i drc,block A Y {(!A)}\n\
             h 3 core k_h drc,block - HI {1}\n\
             n 3 core k_n drc,block A,B Y {(A B)}\n"
        );
        for bad in ["(!A}", "{A}", "\\\\A", "A\\\"", "A\\nB"] {
            let r = Registry::parse(&row("i", "core", "A", "Y", bad)).unwrap();
            assert!(listing(&r.cells).is_err(), "{bad}");
        }
    }
}
