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

/// The specify block: one branch a corner, the first corner the default (`else), each further
/// corner under its define (`ifdef, `elsif), `body` writing a corner's entries.
fn specify_block(o: &mut String, libs: &[(String, String, Group)], mut body: impl FnMut(&mut String, &str, &Group) -> Result<()>) -> Result<()> {
    writeln!(o, "    specify")?;
    let mut first_block = true;
    for (k, (corner, _, lib)) in libs.iter().enumerate().rev() {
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
        body(o, corner, lib)?;
    }
    if libs.len() > 1 {
        writeln!(o, "`endif")?;
    }
    writeln!(o, "    endspecify")?;
    Ok(())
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
    if c.groups_named("latch").next().is_some() {
        return latch_model_text(cell, libs);
    }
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
    specify_block(&mut o, libs, |o, _, lib| {
        let (rel, y, r, f) = liberty_delays(lib, cell)?;
        writeln!(o, "        ({rel} => {y}) = ({}, {});", d6(r), d6(f))?;
        Ok(())
    })?;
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

// ---------------------------------------------------------------------------------------------
// Latches

/// A latch's function as its Liberty `latch` group gives it: enable, data_in, clear (None when
/// it has none).
#[derive(Clone, Debug, PartialEq)]
pub struct LatchFn {
    pub enable: String,
    pub data_in: String,
    pub clear: Option<String>,
}

/// The `latch` group of a Liberty cell, with its output of function `IQ`.
pub fn latch_fn(lib: &Group, cell: &str) -> Result<(LatchFn, String)> {
    let c = lib.cell(cell)?;
    let l = c.groups_named("latch").next().ok_or_else(|| anyhow!("cell {cell} has no latch group"))?;
    let get = |a: &str| l.attr(a).map(str::to_string).ok_or_else(|| anyhow!("cell {cell}: the latch group has no {a}"));
    let out = c.groups_named("pin").find(|p| p.attr("direction") == Some("output")).ok_or_else(|| anyhow!("cell {cell} has no output pin"))?;
    if out.attr("function") != Some("IQ") {
        bail!("cell {cell}: the output {} has function {:?}, not IQ", out.args[0], out.attr("function"));
    }
    Ok((LatchFn { enable: get("enable")?, data_in: get("data_in")?, clear: l.attr("clear").map(str::to_string) }, out.args[0].clone()))
}

/// A pin name and whether its Liberty expression inverts it (`!GATE_N`).
fn pin_sense(e: &str) -> (String, bool) {
    match e.trim().strip_prefix('!') {
        Some(p) => (p.trim().to_string(), true),
        None => (e.trim().to_string(), false),
    }
}

/// The specify entries of a latch at one corner, from its Liberty: (the entry as written up to
/// its `=` or its limits, the figures, ns). Paths at input transition `POINT_SLEW` and load
/// `POINT_LOAD`; the timing checks at `POINT_SLEW` on both pins (related and constrained).
pub fn latch_specify(lib: &Group, cell: &str) -> Result<Vec<(String, Vec<f64>)>> {
    let (lf, q) = latch_fn(lib, cell)?;
    let c = lib.cell(cell)?;
    let out = c.group("pin", &q).ok_or_else(|| anyhow!("cell {cell}: no pin {q}"))?;
    let (gate, gate_inv) = pin_sense(&lf.enable);
    let arc = |rel: &str| -> Result<&Group> {
        out.groups_named("timing").find(|t| t.attr("related_pin") == Some(rel)).ok_or_else(|| anyhow!("cell {cell}: no arc {rel} -> {q}"))
    };
    let at = |g: &Group, t: &str| -> Result<f64> {
        g.groups_named(t).next().ok_or_else(|| anyhow!("cell {cell}: no {t} table"))?.table()?.lookup(POINT_SLEW, POINT_LOAD)
    };
    let mut v = Vec::new();
    let d = arc(&lf.data_in)?;
    v.push((format!("({} => {q})", lf.data_in), vec![at(d, "cell_rise")?, at(d, "cell_fall")?]));
    let g = arc(&gate)?;
    let open = if gate_inv { "negedge" } else { "posedge" };
    let close = if gate_inv { "posedge" } else { "negedge" };
    v.push((format!("({open} {gate} => ({q} +: {}))", lf.data_in), vec![at(g, "cell_rise")?, at(g, "cell_fall")?]));
    let reset = lf.clear.as_ref().map(|c| pin_sense(c));
    if let Some((r, inv)) = &reset {
        let t = arc(r)?;
        let f = at(t, "cell_fall")?;
        let act = if *inv { "negedge" } else { "posedge" };
        v.push((format!("({act} {r} => ({q} +: 1'b0))"), vec![f, f]));
    }
    let check = |pin: &str, kind: &str, table: &str| -> Result<f64> {
        let p = c.group("pin", pin).ok_or_else(|| anyhow!("cell {cell}: no pin {pin}"))?;
        let ty = format!("{kind}_{}", if gate_inv { "rising" } else { "falling" });
        let t = p.groups_named("timing").find(|t| t.attr("timing_type") == Some(ty.as_str()) && t.attr("related_pin") == Some(gate.as_str())).ok_or_else(|| anyhow!("cell {cell}: pin {pin} has no {ty} check against {gate}"))?;
        t.groups_named(table).next().ok_or_else(|| anyhow!("cell {cell}: {pin} {ty} has no {table}"))?.table()?.lookup(POINT_SLEW, POINT_SLEW)
    };
    for (edge, table) in [("posedge", "rise_constraint"), ("negedge", "fall_constraint")] {
        v.push((
            format!("$setuphold({close} {gate}, {edge} {}", lf.data_in),
            vec![check(&lf.data_in, "setup", table)?, check(&lf.data_in, "hold", table)?],
        ));
    }
    if let Some((r, inv)) = &reset {
        let (edge, table) = if *inv { ("posedge", "rise_constraint") } else { ("negedge", "fall_constraint") };
        v.push((format!("$recrem({edge} {r}, {close} {gate}"), vec![check(r, "recovery", table)?, check(r, "removal", table)?]));
    }
    Ok(v)
}

fn specify_line(key: &str, x: &[f64]) -> String {
    let nums = x.iter().map(|v| d6(*v)).collect::<Vec<_>>().join(", ");
    if key.starts_with('$') {
        format!("        {key}, {nums});")
    } else {
        format!("        {key} = ({nums});")
    }
}

/// A latch's model: `IQ` follows the data pin while the enable expression holds and keeps its
/// value otherwise, the clear expression (when there is one) forcing it to 0 first; the path
/// delays and the timing checks of `latch_specify`, a branch a corner as the other models'.
/// The checks are `$setuphold` and `$recrem` (setup and hold, recovery and removal, in one
/// check each): the standard's separate `$hold` and `$removal` take no negative limit, and a
/// latch's hold is often negative.
pub fn latch_model_text(cell: &str, libs: &[(String, String, Group)]) -> Result<String> {
    let (first_corner, first_file, first) = libs.first().ok_or_else(|| anyhow!("no Liberty file given"))?;
    let (lf, q) = latch_fn(first, cell)?;
    for (corner, _, g) in &libs[1..] {
        if latch_fn(g, cell).with_context(|| format!("corner {corner}"))? != (lf.clone(), q.clone()) {
            bail!("{corner}: cell {cell}'s latch group differs from {first_corner}'s");
        }
    }
    let c = first.cell(cell)?;
    let inputs: Vec<String> = c.groups_named("pin").filter(|p| p.attr("direction") == Some("input")).map(|p| p.args[0].clone()).collect();
    let en = logic::parse(&lf.enable)?;
    let clear = lf.clear.as_ref().map(|x| logic::parse(x)).transpose()?;
    let mut o = String::new();
    writeln!(o, "// {cell}: Verilog model of Lucil's cell, written by `lucil verilog` from the Liberty files.")?;
    match &lf.clear {
        Some(x) => {
            writeln!(o, "// A latch (Liberty latch group: enable \"{}\", data_in \"{}\", clear \"{x}\"):", lf.enable, lf.data_in)?;
            writeln!(o, "// {q} follows {} while the enable holds and keeps its value otherwise; while the clear holds, {q} is 0.", lf.data_in)?;
        }
        None => {
            writeln!(o, "// A latch (Liberty latch group: enable \"{}\", data_in \"{}\"):", lf.enable, lf.data_in)?;
            writeln!(o, "// {q} follows {} while the enable holds and keeps its value otherwise.", lf.data_in)?;
        }
    }
    writeln!(o, "// Path delays (ns) are the Liberty tables' cell_rise and cell_fall at input transition {POINT_SLEW} ns")?;
    writeln!(o, "// and output load {POINT_LOAD} pF; the timing checks (ns) are the constraint tables at {POINT_SLEW} ns on both")?;
    writeln!(o, "// pins, setup and hold of each edge of {} in one $setuphold, recovery and removal in one $recrem", lf.data_in)?;
    writeln!(o, "// (the standard's $hold and $removal take no negative limit).")?;
    writeln!(o, "// {first_file} ({first_corner}) by default,")?;
    for (k, (corner, file, _)) in libs.iter().enumerate().skip(1) {
        writeln!(o, "// {file} ({corner}) with `define {}{}", define_of(corner), if k + 1 == libs.len() { "." } else { "," })?;
    }
    writeln!(o, "// Port order is the cell's interface order: inputs, output, VPWR, VGND, VPB, VNB.")?;
    writeln!(o, "`timescale 1ns / 1fs")?;
    writeln!(o, "`celldefine")?;
    let mut ports = inputs.clone();
    ports.push(q.clone());
    ports.extend(POWER_PINS.iter().map(|s| s.to_string()));
    writeln!(o, "module {cell} ({});", ports.join(", "))?;
    for i in &inputs {
        writeln!(o, "    input {i};")?;
    }
    writeln!(o, "    output {q};")?;
    for p in POWER_PINS {
        writeln!(o, "    inout {p};")?;
    }
    writeln!(o)?;
    writeln!(o, "    reg IQ;")?;
    writeln!(o, "    always @(*) begin")?;
    match &clear {
        Some(cl) => {
            writeln!(o, "        if ({}) IQ = 1'b0;", cl.verilog())?;
            writeln!(o, "        else if ({}) IQ = {};", en.verilog(), lf.data_in)?;
        }
        None => writeln!(o, "        if ({}) IQ = {};", en.verilog(), lf.data_in)?,
    }
    writeln!(o, "    end")?;
    writeln!(o, "    assign {q} = IQ;")?;
    writeln!(o)?;
    specify_block(&mut o, libs, |o, corner, lib| {
        for (key, x) in latch_specify(lib, cell).with_context(|| format!("corner {corner}"))? {
            writeln!(o, "{}", specify_line(&key, &x))?;
        }
        Ok(())
    })?;
    writeln!(o, "endmodule")?;
    writeln!(o, "`endcelldefine")?;
    Ok(o)
}

/// What a latch model holds: its branches' specify entries (branch: "" or the define; the entry
/// up to its `=` or its limits; the figures), and its always block's clear and enable
/// expressions and data pin.
#[derive(Clone, Debug, PartialEq)]
pub struct LatchModel {
    pub model: Model,
    pub clear: Option<logic::Expr>,
    pub enable: logic::Expr,
    pub data: String,
    pub entries: Vec<(String, String, Vec<f64>)>,
}

/// Read a latch model as `latch_model_text` writes it.
pub fn parse_latch_model(text: &str) -> Result<LatchModel> {
    let model = parse_module(text, false)?;
    let t = strip_comments(text);
    let mut clear = None;
    let mut enable = None;
    let mut data = None;
    let mut entries = Vec::new();
    let mut branch = String::new();
    let mut in_specify = false;
    let mut reg = false;
    for raw in t.lines() {
        let l = raw.trim();
        let word = l.split_whitespace().next().unwrap_or("");
        let assign_of = |s: &str| -> Result<(logic::Expr, String)> {
            // "(EXPR) IQ = VALUE;"
            let close = s.rfind(')').ok_or_else(|| anyhow!("no condition in '{l}'"))?;
            let cond = s[..close].trim().trim_start_matches('(');
            let rhs = s[close + 1..].trim().strip_prefix("IQ").ok_or_else(|| anyhow!("'{l}' does not set IQ"))?.trim().strip_prefix('=').ok_or_else(|| anyhow!("'{l}' without '='"))?;
            Ok((logic::parse(cond).with_context(|| format!("in '{l}'"))?, rhs.trim().trim_end_matches(';').trim().to_string()))
        };
        match word {
            "reg" => reg = l == "reg IQ;",
            "if" => {
                let (e, v) = assign_of(l["if".len()..].trim())?;
                if v == "1'b0" && clear.is_none() && enable.is_none() && t.contains("else if") {
                    clear = Some(e);
                } else {
                    enable = Some(e);
                    data = Some(v);
                }
            }
            "else" => {
                let rest = l["else".len()..].trim().strip_prefix("if").ok_or_else(|| anyhow!("'{l}' is not an else if"))?;
                let (e, v) = assign_of(rest.trim())?;
                enable = Some(e);
                data = Some(v);
            }
            "specify" => in_specify = true,
            "endspecify" => in_specify = false,
            "`ifdef" | "`elsif" => branch = l.split_whitespace().nth(1).unwrap_or("").to_string(),
            "`else" | "`endif" => branch = String::new(),
            _ if in_specify && (l.starts_with('(') || l.starts_with('$')) => {
                let (key, nums) = if l.starts_with('$') {
                    // $setuphold(ref, data, a, b);
                    let body = l.trim_end_matches(';').trim_end_matches(')');
                    let parts: Vec<&str> = body.splitn(2, '(').nth(1).ok_or_else(|| anyhow!("bad check {l}"))?.split(',').collect();
                    if parts.len() != 4 {
                        bail!("a timing check needs two events and two limits: {l}");
                    }
                    let head = &body[..body.find('(').unwrap()];
                    (format!("{head}({}, {}", parts[0].trim(), parts[1].trim()), vec![parts[2], parts[3]])
                } else {
                    let eq = l.rfind('=').ok_or_else(|| anyhow!("a path without delays: {l}"))?;
                    let key = l[..eq].trim().to_string();
                    let ds: Vec<&str> = l[eq + 1..].trim().trim_end_matches(';').trim().trim_start_matches('(').trim_end_matches(')').split(',').collect();
                    if ds.len() != 2 {
                        bail!("a path needs a rise and a fall delay: {l}");
                    }
                    (key, ds)
                };
                let nums = nums.iter().map(|s| s.trim().parse::<f64>().map_err(|_| anyhow!("'{}' is not a figure in '{l}'", s.trim()))).collect::<Result<Vec<_>>>()?;
                entries.push((branch.clone(), key, nums));
            }
            _ => {}
        }
    }
    if !reg {
        bail!("module {}: no `reg IQ;`", model.module);
    }
    let enable = enable.ok_or_else(|| anyhow!("module {}: no enable condition", model.module))?;
    let data = data.ok_or_else(|| anyhow!("module {}: IQ never takes a data pin", model.module))?;
    Ok(LatchModel { model, clear, enable, data, entries })
}

/// Check a latch model against the Liberty files: its function (enable, data, clear) equals
/// each file's latch group, and each specify entry of each corner's branch equals the Liberty's
/// figure to the model's six decimals. Returns one line a corner and entry.
pub fn check_latch_model(text: &str, cell: &str, libs: &[(String, Group)]) -> Result<Vec<String>> {
    let m = parse_latch_model(text)?;
    if m.model.module != cell {
        bail!("the model's module is {}, not {cell}", m.model.module);
    }
    let mut lines = Vec::new();
    let mut misses = Vec::new();
    for (k, (corner, lib)) in libs.iter().enumerate() {
        let (lf, _) = latch_fn(lib, cell).with_context(|| format!("corner {corner}"))?;
        let want_clear = lf.clear.as_ref().map(|x| logic::parse(x)).transpose()?;
        if logic::parse(&lf.enable)? != m.enable || lf.data_in != m.data || want_clear != m.clear {
            bail!("{corner}: the model's latch (enable {:?}, data {}, clear {:?}) is not the Liberty's (enable {}, data_in {}, clear {:?})", m.enable, m.data, m.clear, lf.enable, lf.data_in, lf.clear);
        }
        let want_branch = if k == 0 { String::new() } else { define_of(corner) };
        let want = latch_specify(lib, cell).with_context(|| format!("corner {corner}"))?;
        let got: Vec<&(String, String, Vec<f64>)> = m.entries.iter().filter(|e| e.0 == want_branch).collect();
        if got.len() != want.len() {
            misses.push(format!("{corner}: {} entries, the Liberty gives {}", got.len(), want.len()));
        }
        for (key, x) in &want {
            match got.iter().find(|e| &e.1 == key) {
                None => misses.push(format!("{corner}: no entry {key}")),
                Some(e) => {
                    let ok = e.2.len() == x.len() && e.2.iter().zip(x).all(|(a, b)| d6(*a) == d6(*b));
                    lines.push(format!("{corner} {key}: model {:?}, Liberty {:?}{}", e.2.iter().map(|v| d6(*v)).collect::<Vec<_>>(), x.iter().map(|v| d6(*v)).collect::<Vec<_>>(), if ok { "" } else { "  MISS" }));
                    if !ok {
                        misses.push(format!("{corner} {key}"));
                    }
                }
            }
        }
    }
    if !misses.is_empty() {
        bail!("the latch model differs from the Liberty files: {}\n{}", misses.join(", "), lines.join("\n"));
    }
    Ok(lines)
}

/// True when the Liberty cell is a latch (it has a `latch` group).
pub fn is_latch(lib: &Group, cell: &str) -> Result<bool> {
    Ok(lib.cell(cell)?.groups_named("latch").next().is_some())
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
