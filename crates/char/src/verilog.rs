//! The Verilog model of a cell, written from the Liberty files (`lucil verilog`), and the check
//! that a model's delays equal the Liberty files' (`lucil libcheck --verilog`).
//!
//! The model's path delays are the Liberty's `cell_rise` and `cell_fall` at one grid point,
//! input transition `POINT_SLEW` ns and output load `POINT_LOAD` pF (both on the specification's
//! grid, so no interpolation), written with six decimals of a ns (1 fs, the model's time
//! precision). The first corner is the default; each further corner is chosen by a define
//! `LUCIL_<CORNER>` (upper case).

use crate::liberty::Group;
use crate::logic;
use anyhow::{anyhow, bail, Context, Result};
use std::fmt::Write as _;

pub const POINT_SLEW: f64 = 0.05;
pub const POINT_LOAD: f64 = 0.005;

/// The interface port order of Lucil's single-output cells: inputs, output, then power pins.
pub const POWER_PINS: [&str; 4] = ["VPWR", "VGND", "VPB", "VNB"];

pub fn define_of(corner: &str) -> String {
    format!("LUCIL_{}", corner.to_ascii_uppercase())
}

/// Delays of a cell's arc at the model's point: (rise, fall), ns.
pub fn liberty_delays(lib: &Group, cell: &str) -> Result<(String, String, f64, f64)> {
    let c = lib.cell(cell)?;
    let out = c
        .groups_named("pin")
        .find(|p| p.attr("direction") == Some("output"))
        .ok_or_else(|| anyhow!("cell {cell} has no output pin"))?;
    let timing = out.groups_named("timing").next().ok_or_else(|| anyhow!("cell {cell} has no timing group"))?;
    let rel = timing.attr("related_pin").ok_or_else(|| anyhow!("cell {cell}: timing without related_pin"))?;
    let rise = timing.groups_named("cell_rise").next().ok_or_else(|| anyhow!("cell {cell}: no cell_rise"))?.table()?;
    let fall = timing.groups_named("cell_fall").next().ok_or_else(|| anyhow!("cell {cell}: no cell_fall"))?.table()?;
    Ok((rel.to_string(), out.args[0].clone(), rise.lookup(POINT_SLEW, POINT_LOAD)?, fall.lookup(POINT_SLEW, POINT_LOAD)?))
}

fn d6(x: f64) -> String {
    format!("{x:.6}")
}

/// A current-starved stage's starved-supply pin (VSTARVE) from the registry; None for any other
/// cell, or one the registry does not hold.
pub fn starved_pin_of(cell: &str) -> Option<String> {
    lucil_geom::spec::Registry::builtin().cells.iter().find(|c| c.name == cell).and_then(|c| c.starved_pin()).map(str::to_string)
}

/// True when the Liberty cell's output has no function (the header): `lucil verilog` writes no
/// model of it.
pub fn has_no_function(lib: &Group, cell: &str) -> Result<bool> {
    let c = lib.cell(cell)?;
    let out = c.groups_named("pin").find(|p| p.attr("direction") == Some("output")).ok_or_else(|| anyhow!("cell {cell} has no output pin"))?;
    Ok(out.attr("function").is_none())
}

/// The model's text from the Liberty files of the corners, first one the default. A starved
/// stage's VSTARVE (an input pin of its Liberty, with no timing) is written as an `inout` after
/// the output, as the supplies are: the model's logic does not read it.
pub fn model_text(cell: &str, libs: &[(String, String, Group)]) -> Result<String> {
    let (first_corner, first_file, first) = libs.first().ok_or_else(|| anyhow!("no Liberty file given"))?;
    let c = first.cell(cell)?;
    let starved = starved_pin_of(cell);
    let inputs: Vec<String> = c
        .groups_named("pin")
        .filter(|p| p.attr("direction") == Some("input") && Some(&p.args[0]) != starved.as_ref())
        .map(|p| p.args[0].clone())
        .collect();
    let out = c.groups_named("pin").find(|p| p.attr("direction") == Some("output")).ok_or_else(|| anyhow!("cell {cell} has no output pin"))?;
    let func = out.attr("function").ok_or_else(|| {
        anyhow!("cell {cell}: its output {} has no function, so `lucil verilog` writes no model of it (a header's model is hand-written in its lab)", out.args[0])
    })?;
    if let Some(s) = &starved {
        if c.group("pin", s).map(|p| p.attr("direction")) != Some(Some("input")) {
            bail!("{first_corner}: the starved stage {cell} has no input pin {s} in {first_file}");
        }
    }
    let expr = logic::parse(func)?;
    let tie = inputs.is_empty();
    if tie {
        tie_in_every_library(cell, &out.args[0], func, libs.iter().map(|(c, _, g)| (c.as_str(), g)))?;
    }
    let mut o = String::new();
    writeln!(o, "// {cell}: Verilog model of Lucil's cell, written by `lucil verilog` from the Liberty files.")?;
    if tie {
        writeln!(o, "// The output is the constant of the Liberty function \"{func}\": no inputs, no timing arc and so no")?;
        writeln!(o, "// specify block; the same at every corner of {first_file} ({first_corner}){}.", libs[1..].iter().map(|(c, f, _)| format!(", {f} ({c})")).collect::<String>())?;
    } else {
        writeln!(o, "// Path delays (ns) are the Liberty tables' cell_rise and cell_fall at input transition")?;
        writeln!(o, "// {POINT_SLEW} ns and output load {POINT_LOAD} pF: {first_file} ({first_corner}) by default,")?;
        for (k, (corner, file, _)) in libs.iter().enumerate().skip(1) {
            writeln!(o, "// {file} ({corner}) with `define {}{}", define_of(corner), if k + 1 == libs.len() { "." } else { "," })?;
        }
    }
    match &starved {
        Some(s) => writeln!(o, "// Port order is the cell's interface order: inputs, output, {s} (the starved supply), VPWR, VGND, VPB, VNB.")?,
        None => writeln!(o, "// Port order is the cell's interface order: inputs, output, VPWR, VGND, VPB, VNB.")?,
    }
    writeln!(o, "`timescale 1ns / 1fs")?;
    writeln!(o, "`celldefine")?;
    let mut ports: Vec<String> = inputs.clone();
    ports.push(out.args[0].clone());
    ports.extend(starved.iter().cloned());
    ports.extend(POWER_PINS.iter().map(|s| s.to_string()));
    writeln!(o, "module {cell} ({});", ports.join(", "))?;
    for i in &inputs {
        writeln!(o, "    input {i};")?;
    }
    writeln!(o, "    output {};", out.args[0])?;
    if let Some(s) = &starved {
        writeln!(o, "    inout {s};")?;
    }
    for p in POWER_PINS {
        writeln!(o, "    inout {p};")?;
    }
    writeln!(o)?;
    writeln!(o, "    assign {} = {};", out.args[0], expr.verilog())?;
    if tie {
        writeln!(o, "endmodule")?;
        writeln!(o, "`endcelldefine")?;
        return Ok(o);
    }
    writeln!(o)?;
    writeln!(o, "    specify")?;
    let mut first_block = true;
    for (k, (corner, _, lib)) in libs.iter().enumerate().rev() {
        let (rel, y, r, f) = liberty_delays(lib, cell)?;
        if k == 0 {
            if libs.len() > 1 {
                writeln!(o, "`else")?;
            }
        } else if first_block {
            writeln!(o, "`ifdef {}", define_of(corner))?;
            first_block = false;
        } else {
            writeln!(o, "`elsif {}", define_of(corner))?;
        }
        writeln!(o, "        ({rel} => {y}) = ({}, {});", d6(r), d6(f))?;
    }
    if libs.len() > 1 {
        writeln!(o, "`endif")?;
    }
    writeln!(o, "    endspecify")?;
    writeln!(o, "endmodule")?;
    writeln!(o, "`endcelldefine")?;
    Ok(o)
}

/// A tie cell in each Liberty file: no input pin, one output pin of function `func` with no
/// timing arc. Anything else (an input, an arc, another function at some corner) is an error.
pub fn tie_in_every_library<'a>(cell: &str, output: &str, func: &str, libs: impl Iterator<Item = (&'a str, &'a Group)>) -> Result<Vec<String>> {
    let want = logic::parse(func)?;
    let mut lines = Vec::new();
    for (corner, lib) in libs {
        let c = lib.cell(cell).with_context(|| format!("corner {corner}"))?;
        let pins: Vec<&Group> = c.groups_named("pin").collect();
        if pins.len() != 1 || pins[0].attr("direction") != Some("output") {
            bail!("{corner}: cell {cell} is no tie cell: its pins are not one output");
        }
        if pins[0].args.first().map(String::as_str) != Some(output) {
            bail!("{corner}: tie cell {cell}'s output is {:?}, not {output}", pins[0].args);
        }
        if pins[0].groups_named("timing").next().is_some() {
            bail!("{corner}: tie cell {cell} has a timing arc");
        }
        let f = pins[0].attr("function").ok_or_else(|| anyhow!("{corner}: cell {cell}: output without function"))?;
        if logic::parse(f)? != want {
            bail!("{corner}: cell {cell}'s function is {f}, not {func}");
        }
        lines.push(format!("{corner}: output {} = {f}, no timing arc", pins[0].args[0]));
    }
    Ok(lines)
}

/// What Lucil reads back from a model.
#[derive(Clone, Debug, PartialEq)]
pub struct Model {
    pub module: String,
    pub ports: Vec<String>,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub inouts: Vec<String>,
    /// output -> expression
    pub assigns: Vec<(String, logic::Expr)>,
    /// (define or "" for the default branch, from, to, rise, fall)
    pub paths: Vec<(String, String, String, f64, f64)>,
}

fn strip_comments(t: &str) -> String {
    t.lines().map(|l| l.split("//").next().unwrap_or("")).collect::<Vec<_>>().join("\n")
}

/// Read a model: module header, directions, one `assign` per output, specify paths.
pub fn parse_model(text: &str) -> Result<Model> {
    let m = parse_module(text, true)?;
    if m.outputs.is_empty() || m.assigns.is_empty() {
        bail!("module {} has no output or no assign", m.module);
    }
    Ok(m)
}

/// A cell with no function (the header): its hand-written model's module line and directions
/// against the registry's ports, inputs and outputs (in order), every other port an `inout`;
/// nothing else of the model is checked. Returns one line per finding; an error on a miss.
pub fn check_ports_only(model_text_: &str, cell: &str) -> Result<Vec<String>> {
    let def = lucil_geom::spec::Registry::builtin().cell(cell)?;
    // The body (wires, assigns) is the model's own: a hand-written model may use what the
    // logic reader of the written models does not (the header's `? :`); it is not read.
    let m = parse_module(model_text_, false)?;
    let mut miss = Vec::new();
    if m.module != cell {
        miss.push(format!("the module is {}, not {cell}", m.module));
    }
    if m.ports != def.ports {
        miss.push(format!("ports {:?}, the registry's interface order is {:?}", m.ports, def.ports));
    }
    if m.inputs != def.inputs {
        miss.push(format!("inputs {:?}, the registry's are {:?}", m.inputs, def.inputs));
    }
    if m.outputs != def.outputs {
        miss.push(format!("outputs {:?}, the registry's are {:?}", m.outputs, def.outputs));
    }
    let others: Vec<&String> = def.ports.iter().filter(|p| !def.inputs.contains(p) && !def.outputs.contains(p)).collect();
    for p in others {
        if !m.inouts.contains(p) {
            miss.push(format!("{p} is not declared inout"));
        }
    }
    if !miss.is_empty() {
        bail!("the model of {cell}: {}", miss.join("; "));
    }
    Ok(vec![format!("{cell}: module ports {} in the registry's order; inputs {}; output {}; the rest inout (ports only: the cell has no function, no delay to check)", m.ports.join(" "), m.inputs.join(" "), m.outputs.join(" "))])
}

/// The module line, directions, assigns and specify paths of a model, as written; with
/// `assigns` false, the assigns are left unread (none is returned).
fn parse_module(text: &str, assigns: bool) -> Result<Model> {
    let t = strip_comments(text);
    let start = t.find("module ").ok_or_else(|| anyhow!("no module"))?;
    let rest = &t[start + 7..];
    let open = rest.find('(').ok_or_else(|| anyhow!("module without a port list"))?;
    let close = rest.find(')').ok_or_else(|| anyhow!("module port list never closes"))?;
    let module = rest[..open].trim().to_string();
    let ports: Vec<String> = rest[open + 1..close].split(',').map(|s| s.trim().to_string()).filter(|s| !s.is_empty()).collect();
    let mut m = Model { module, ports, inputs: vec![], outputs: vec![], inouts: vec![], assigns: vec![], paths: vec![] };
    let mut branch = String::new();
    let mut in_specify = false;
    for raw in rest[close + 1..].lines() {
        let l = raw.trim();
        if l.is_empty() {
            continue;
        }
        let word = l.split_whitespace().next().unwrap_or("");
        match word {
            "input" | "output" | "inout" => {
                for n in l[word.len()..].trim_end_matches(';').split(',') {
                    let n = n.trim().to_string();
                    match word {
                        "input" => m.inputs.push(n),
                        "output" => m.outputs.push(n),
                        _ => m.inouts.push(n),
                    }
                }
            }
            "assign" if !assigns => {}
            "assign" => {
                let body = l["assign".len()..].trim().trim_end_matches(';');
                let (lhs, rhs) = body.split_once('=').ok_or_else(|| anyhow!("assign without '=': {l}"))?;
                m.assigns.push((lhs.trim().to_string(), logic::parse(rhs.trim()).with_context(|| format!("in '{l}'"))?));
            }
            "specify" => in_specify = true,
            "endspecify" => in_specify = false,
            "`ifdef" | "`elsif" => branch = l.split_whitespace().nth(1).unwrap_or("").to_string(),
            "`else" => branch = String::new(),
            "`endif" => branch = String::new(),
            _ if in_specify && l.starts_with('(') => {
                // (A => Y) = (r, f);
                let close = l.find(')').ok_or_else(|| anyhow!("bad path {l}"))?;
                let lhs = &l[..=close];
                let after = &l[close + 1..];
                let eq = after.find('=').ok_or_else(|| anyhow!("specify path without delays: {l}"))?;
                let rhs = &after[eq + 1..];
                let inner = lhs.trim().trim_start_matches('(').trim_end_matches(')');
                let (from, to) = inner.split_once("=>").ok_or_else(|| anyhow!("path without '=>': {l}"))?;
                let ds: Vec<&str> = rhs.trim().trim_end_matches(';').trim().trim_start_matches('(').trim_end_matches(')').split(',').collect();
                if ds.len() != 2 {
                    bail!("a path needs a rise and a fall delay: {l}");
                }
                let num = |s: &str| s.trim().parse::<f64>().map_err(|_| anyhow!("'{}' is not a delay in '{l}'", s.trim()));
                m.paths.push((branch.clone(), from.trim().to_string(), to.trim().to_string(), num(ds[0])?, num(ds[1])?));
            }
            _ => {}
        }
    }
    Ok(m)
}

/// Check that a model's delays equal the Liberty files' at the model's point, corner by corner,
/// to the model's six decimals. Returns one line per corner and edge.
pub fn check_model(model_text_: &str, cell: &str, libs: &[(String, Group)]) -> Result<Vec<String>> {
    let m = parse_model(model_text_)?;
    if m.module != cell {
        bail!("the model's module is {}, not {cell}", m.module);
    }
    if m.inputs.is_empty() {
        // a tie cell: a constant output, no path
        if !m.paths.is_empty() {
            bail!("the model of {cell} has no inputs but {} specify paths", m.paths.len());
        }
        let (out, f) = m.assigns.first().ok_or_else(|| anyhow!("the model of {cell} has no assign"))?;
        let func = match f {
            logic::Expr::Const(true) => "1",
            logic::Expr::Const(false) => "0",
            _ => bail!("the model of {cell} has no inputs but its output {out} is no constant"),
        };
        if libs.is_empty() {
            bail!("no Liberty file given");
        }
        let lines = tie_in_every_library(cell, out, func, libs.iter().map(|(c, g)| (c.as_str(), g)))?;
        return Ok(lines);
    }
    let mut lines = Vec::new();
    let mut misses = Vec::new();
    for (k, (corner, lib)) in libs.iter().enumerate() {
        let (rel, y, r, f) = liberty_delays(lib, cell)?;
        let want_branch = if k == 0 { String::new() } else { define_of(corner) };
        let p = m
            .paths
            .iter()
            .find(|p| p.0 == want_branch && p.1 == rel && p.2 == y)
            .ok_or_else(|| anyhow!("the model has no path ({rel} => {y}) for {corner} (branch '{want_branch}')"))?;
        for (edge, lv, mv) in [("rise", r, p.3), ("fall", f, p.4)] {
            let ok = d6(lv) == d6(mv);
            lines.push(format!("{corner} {edge}: model {} ns, Liberty {} ns{}", d6(mv), d6(lv), if ok { "" } else { "  MISS" }));
            if !ok {
                misses.push(format!("{corner} {edge}"));
            }
        }
    }
    if !misses.is_empty() {
        bail!("model delays differ from the Liberty files: {}\n{}", misses.join(", "), lines.join("\n"));
    }
    Ok(lines)
}

#[cfg(test)]
mod tests {
    use super::*;

    const HEADER_V: &str = "module header (C0_B, C1_B, C2_B, VSTARVE, VPWR, VGND, VPB, VNB);\n    input C0_B, C1_B, C2_B;\n    output VSTARVE;\n    inout VPWR;\n    inout VGND;\n    inout VPB;\n    inout VNB;\nendmodule\n";

    #[test]
    fn the_labs_header_model_is_read_by_its_ports() {
        let text = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/../../labs/header/header.v")).unwrap();
        assert!(check_ports_only(&text, "header").is_ok());
        assert!(check_ports_only(&text.replace("input C2_B;", "inout C2_B;"), "header").is_err());
    }

    #[test]
    fn the_headers_model_is_checked_by_its_ports_only() {
        let l = check_ports_only(HEADER_V, "header").unwrap();
        assert!(l[0].contains("ports only"), "{l:?}");
        for (from, to) in [
            ("(C0_B, C1_B, C2_B,", "(C1_B, C0_B, C2_B,"),
            ("input C0_B, C1_B, C2_B;", "input C0_B, C1_B;"),
            ("output VSTARVE;", "inout VSTARVE;"),
            ("    inout VNB;\n", ""),
            ("module header", "module headerx"),
        ] {
            let bad = HEADER_V.replacen(from, to, 1);
            assert_ne!(bad, HEADER_V, "{from}");
            assert!(check_ports_only(&bad, "header").is_err(), "{to}");
        }
        assert!(parse_model(HEADER_V).is_err(), "a model with no assign is no model of a logic cell");
    }

    #[test]
    fn a_starved_stages_model_has_its_vstarve_as_an_inout_after_the_output() {
        assert_eq!(starved_pin_of("csinv_p1").as_deref(), Some("VSTARVE"));
        assert_eq!(starved_pin_of("inv_x1"), None);
        assert_eq!(starved_pin_of("nokit_cell"), None);
    }
}
