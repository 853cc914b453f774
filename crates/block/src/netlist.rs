//! The block's reference netlist for LVS: its hand-written structural Verilog turned into SPICE,
//! with the cells' hand-written schematics copied in ahead of it.
//!
//! The schematics are read by Lucil's SPICE reader (`lucil_geom::spice::parse`): one that does not
//! parse is an error, and so is a cell that two schematics define. Each instance's ports follow
//! the order of its cell's `.subckt` line. Signal pins take the
//! nets named in the Verilog; the power pins take the block's power nets as pnr.tcl connects
//! them (add_global_connection): VPWR and VPB to VPWR, VGND and VNB to VGND. A subckt port that
//! is neither connected in the Verilog nor a power pin, or a Verilog pin the subckt lacks, is an
//! error.
//!
//! A constant input (`1'b1`, `1'b0`) is driven by the tie cell whose function is that constant
//! (`Ties`, from the registry's block cells): one tie instance for each constant that the
//! Verilog uses, driving every pin tied to it, as OpenROAD's `insert_tiecells` places them in
//! pnr.tcl (one a constant net). A constant with no tie cell is an error.
//!
//! The starved supply (the header's output and the starved cells' starved-supply pins, USE
//! SIGNAL in the LEF) is a net of the Verilog like any signal, never one of the power nets above;
//! `starved_supply_faults` judges it, and the header's code inputs, before the netlist is written.

use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;

pub const POWER: [(&str, &str); 4] = [
    ("VPWR", "VPWR"),
    ("VPB", "VPWR"),
    ("VGND", "VGND"),
    ("VNB", "VGND"),
];

#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub cell: String,
    pub name: String,
    pub pins: Vec<(String, String)>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Module {
    pub name: String,
    pub ports: Vec<String>,
    /// The ports declared `input`, in the header's order.
    pub inputs: Vec<String>,
    pub instances: Vec<Instance>,
}

fn strip_comments(v: &str) -> String {
    let mut out = String::new();
    let mut rest = v;
    while !rest.is_empty() {
        if let Some(r) = rest.strip_prefix("//") {
            rest = r.find('\n').map(|i| &r[i..]).unwrap_or("");
        } else if let Some(r) = rest.strip_prefix("/*") {
            rest = r.find("*/").map(|i| &r[i + 2..]).unwrap_or("");
        } else {
            let c = rest.chars().next().unwrap();
            out.push(c);
            rest = &rest[c.len_utf8()..];
        }
    }
    out
}

/// The value of a constant connection (`1'b1` -> "1", `1'b0` -> "0"), None for a net name.
pub fn constant(net: &str) -> Option<&'static str> {
    match net {
        "1'b1" => Some("1"),
        "1'b0" => Some("0"),
        _ => None,
    }
}

/// The tie cells: constant ("1" or "0") -> (cell, its output port).
pub type Ties = BTreeMap<String, (String, String)>;

/// The tie cells of the registry that the block may use: every cell with the block gate, no
/// input and a constant function ("1" or "0"). Two cells for one constant, or one with other
/// than one output, is an error.
pub fn registry_ties(reg: &lucil_geom::spec::Registry) -> Result<Ties> {
    let mut t = Ties::new();
    for c in reg.with(lucil_geom::spec::Gate::Block) {
        let f = c.function.trim();
        if !c.inputs.is_empty() || (f != "1" && f != "0") {
            continue;
        }
        let [out] = c.outputs.as_slice() else {
            bail!("tie cell {} has {} outputs, not one", c.name, c.outputs.len());
        };
        if let Some((other, _)) = t.insert(f.to_string(), (c.name.clone(), out.clone())) {
            bail!("two block cells tie to {f}: {other} and {}", c.name);
        }
    }
    Ok(t)
}

/// The starved supply of the block's Verilog, judged against the registry's kinds and the
/// stated code (`[header]` of spec/lucil-project.toml). Returns what is wrong, empty when:
/// - each header instance (kind header) ties its code inputs, least significant first, to the
///   constants of `HeaderChoice::bit_levels(stage_code)` (1'b1 for a high bit, 1'b0 for a low
///   one), and drives a net of its own from its one output: a wire of the Verilog, no port;
/// - each starved instance (kind starved) has its starved-supply pin on a header's output net;
/// - a header's output net reaches only that output and starved-supply pins, at least one.
///
/// A cell the registry does not hold is not judged here (`to_spice` refuses it).
pub fn starved_supply_faults(m: &Module, reg: &lucil_geom::spec::Registry, code: &lucil_geom::spec::HeaderChoice) -> Vec<String> {
    use lucil_geom::spec::CellKind;
    let mut faults = Vec::new();
    let kind = |c: &str| reg.cells.iter().find(|d| d.name == c);
    let want: Vec<&str> = code.bit_levels(code.stage_code).iter().map(|&h| if h { "1'b1" } else { "1'b0" }).collect();
    // header output nets: net -> header instance
    let mut supplies: BTreeMap<&str, &str> = BTreeMap::new();
    for i in &m.instances {
        let Some(d) = kind(&i.cell) else { continue };
        if d.kind != CellKind::Header {
            continue;
        }
        if d.inputs.len() != want.len() {
            faults.push(format!("{}: header {} has {} code inputs, [header] bits = {}", i.name, d.name, d.inputs.len(), want.len()));
        }
        for (pin, w) in d.inputs.iter().zip(&want) {
            match i.pins.iter().find(|(p, _)| p == pin) {
                Some((_, n)) if n == w => {}
                Some((_, n)) => faults.push(format!("{}.{pin} is on {n}, the stated code {} wants {w}", i.name, code.stage_code)),
                None => faults.push(format!("{}.{pin} is not connected, the stated code {} wants {w}", i.name, code.stage_code)),
            }
        }
        let [out] = d.outputs.as_slice() else {
            faults.push(format!("{}: header {} has {} outputs, not one", i.name, d.name, d.outputs.len()));
            continue;
        };
        match i.pins.iter().find(|(p, _)| p == out) {
            None => faults.push(format!("{}.{out} (the starved supply) is not connected", i.name)),
            Some((_, n)) if constant(n).is_some() || m.ports.contains(n) => {
                faults.push(format!("{}.{out} (the starved supply) is on {n}, not a net of its own", i.name))
            }
            Some((_, n)) => {
                if let Some(other) = supplies.insert(n, &i.name) {
                    faults.push(format!("{n} is driven by two headers, {other} and {}", i.name));
                }
            }
        }
    }
    let mut fed: BTreeMap<&str, usize> = BTreeMap::new();
    for i in &m.instances {
        let d = kind(&i.cell);
        let starved = d.and_then(|d| d.starved_pin());
        if let Some(sp) = starved {
            match i.pins.iter().find(|(p, _)| p == sp) {
                Some((_, n)) if supplies.contains_key(n.as_str()) => *fed.entry(n).or_default() += 1,
                Some((_, n)) => faults.push(format!("{}.{sp} (starved supply of {}) is on {n}, no header's output", i.name, i.cell)),
                None => faults.push(format!("{}.{sp} (starved supply of {}) is not connected", i.name, i.cell)),
            }
        }
        for (p, n) in &i.pins {
            let Some(h) = supplies.get(n.as_str()) else { continue };
            let own_output = d.is_some_and(|d| d.kind == CellKind::Header && d.outputs.contains(p)) && *h == i.name;
            if !own_output && starved != Some(p.as_str()) {
                faults.push(format!("{}.{p} is on the starved supply {n} of {h}: only the header's output and starved-supply pins may be", i.name));
            }
        }
    }
    for (n, h) in &supplies {
        if !fed.contains_key(n) {
            faults.push(format!("the starved supply {n} of {h} feeds no starved cell"));
        }
    }
    faults
}

fn ident(s: &str) -> Result<String> {
    let s = s.trim();
    if s.is_empty()
        || !s.chars().all(|c| c.is_ascii_alphanumeric() || c == '_')
        || s.chars().next().unwrap().is_ascii_digit()
    {
        bail!("verilog: '{s}' is not a plain identifier");
    }
    Ok(s.to_string())
}

/// Parse one flat structural module (no buses, no assigns).
pub fn parse_verilog(text: &str) -> Result<Module> {
    let t = strip_comments(text);
    let mut stmts: Vec<&str> = t
        .split(';')
        .map(|s| s.trim())
        .filter(|s| !s.is_empty())
        .collect();
    if stmts.last() != Some(&"endmodule") {
        bail!("verilog: no endmodule at the end");
    }
    stmts.pop();
    let head = stmts.first().ok_or_else(|| anyhow!("verilog: empty"))?;
    let h = head
        .strip_prefix("module")
        .ok_or_else(|| anyhow!("verilog: does not start with module"))?;
    let open = h
        .find('(')
        .ok_or_else(|| anyhow!("verilog: module header without ports"))?;
    let name = ident(&h[..open])?;
    let close = h
        .rfind(')')
        .ok_or_else(|| anyhow!("verilog: module header not closed"))?;
    let ports: Vec<String> = h[open + 1..close]
        .split(',')
        .map(ident)
        .collect::<Result<_>>()?;
    let mut decl: BTreeMap<String, &str> = BTreeMap::new();
    let mut instances = Vec::new();
    for s in &stmts[1..] {
        let mut w = s.splitn(2, char::is_whitespace);
        let kw = w.next().unwrap();
        let rest = w.next().unwrap_or("").trim();
        match kw {
            "input" | "output" | "wire" => {
                for n in rest.split(',') {
                    let n = ident(n)?;
                    if decl.insert(n.clone(), kw).is_some() {
                        bail!("verilog: {n} declared twice");
                    }
                }
            }
            cell => {
                let cell = ident(cell)?;
                let open = rest
                    .find('(')
                    .ok_or_else(|| anyhow!("verilog: instance of {cell} without connections"))?;
                let iname = ident(&rest[..open])?;
                let body = rest[open + 1..]
                    .trim()
                    .strip_suffix(')')
                    .ok_or_else(|| anyhow!("verilog: instance {iname} not closed"))?;
                let mut pins = Vec::new();
                for c in body.split(',') {
                    let c = c.trim();
                    let c = c.strip_prefix('.').ok_or_else(|| {
                        anyhow!("verilog: {iname}: connection '{c}' is not by name")
                    })?;
                    let o = c
                        .find('(')
                        .ok_or_else(|| anyhow!("verilog: {iname}: bad connection '{c}'"))?;
                    let pin = ident(&c[..o])?;
                    let raw = c[o + 1..]
                        .trim()
                        .strip_suffix(')')
                        .ok_or_else(|| anyhow!("verilog: {iname}: bad connection '{c}'"))?
                        .trim();
                    let net = if constant(raw).is_some() { raw.to_string() } else { ident(raw)? };
                    if constant(&net).is_none() && !decl.contains_key(&net) {
                        bail!("verilog: {iname}.{pin}: net {net} not declared");
                    }
                    pins.push((pin, net));
                }
                instances.push(Instance {
                    cell,
                    name: iname,
                    pins,
                });
            }
        }
    }
    for p in &ports {
        match decl.get(p) {
            Some(&"input") | Some(&"output") => {}
            _ => bail!("verilog: port {p} has no input/output declaration"),
        }
    }
    if instances.is_empty() {
        bail!("verilog: module {name} has no instances");
    }
    let inputs = ports.iter().filter(|p| decl.get(*p) == Some(&"input")).cloned().collect();
    Ok(Module {
        name,
        ports,
        inputs,
        instances,
    })
}

/// The reference SPICE: each cell schematic's text, then the block's subckt; the constants of
/// the Verilog driven by the tie cells `ties` (one instance a constant used).
pub fn to_spice(m: &Module, cells: &[(String, String)], ties: &Ties) -> Result<String> {
    let mut ports: BTreeMap<String, Vec<String>> = BTreeMap::new();
    let mut out = String::from(
        "* Reference netlist of the block for LVS, written by `lucil block netlist`\n",
    );
    for (path, text) in cells {
        let nl = lucil_geom::spice::parse(text).with_context(|| format!("reading {path}"))?;
        out.push_str(&format!("* from {path}\n{text}\n"));
        for s in nl.subckts {
            if ports.keys().any(|k| k.eq_ignore_ascii_case(&s.name)) {
                bail!(
                    "{path}: cell {} is defined by another schematic too",
                    s.name
                );
            }
            ports.insert(s.name, s.ports);
        }
    }
    let mut top_ports = m.ports.clone();
    top_ports.extend(["VPWR".to_string(), "VGND".to_string()]);
    out.push_str(&format!(".subckt {} {}\n", m.name, top_ports.join(" ")));
    // The constants used, each driven by its tie cell on a net of its own (named so that no
    // Verilog net or instance has its name).
    let mut instances = m.instances.clone();
    let mut used: Vec<&str> = m.instances.iter().flat_map(|i| i.pins.iter().filter_map(|(_, n)| constant(n))).collect();
    used.sort_unstable();
    used.dedup();
    let mut net_of: BTreeMap<&str, String> = BTreeMap::new();
    for v in used {
        let (cell, port) = ties.get(v).ok_or_else(|| anyhow!("the Verilog ties an input to {v} and no block cell of the registry has the function \"{v}\""))?;
        let net = format!("tie{v}_net");
        let name = format!("tie{v}_ref");
        let taken = m.ports.contains(&net) || m.instances.iter().any(|i| i.name == name || i.pins.iter().any(|(_, n)| *n == net));
        if taken {
            bail!("the Verilog already uses the name {net} or {name}, which the tie cell for {v} takes");
        }
        instances.push(Instance { cell: cell.clone(), name, pins: vec![(port.clone(), net.clone())] });
        net_of.insert(v, net);
    }
    for i in &mut instances {
        for (_, n) in &mut i.pins {
            if let Some(v) = constant(n) {
                *n = net_of[v].clone();
            }
        }
    }
    for i in &instances {
        let order = ports
            .get(&i.cell)
            .ok_or_else(|| anyhow!("no schematic for cell {} (instance {})", i.cell, i.name))?;
        let mut nets = Vec::new();
        for p in order {
            let n = if let Some((_, n)) = i.pins.iter().find(|(q, _)| q == p) {
                n.clone()
            } else if let Some((_, n)) = POWER.iter().find(|(q, _)| *q == p.as_str()) {
                n.to_string()
            } else {
                bail!(
                    "instance {}: port {p} of {} is not connected",
                    i.name,
                    i.cell
                );
            };
            nets.push(n);
        }
        for (p, _) in &i.pins {
            if !order.contains(p) {
                bail!("instance {}: {} has no port {p}", i.name, i.cell);
            }
        }
        out.push_str(&format!("X{} {} {}\n", i.name, nets.join(" "), i.cell));
    }
    out.push_str(".ends\n");
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    const V: &str = "// c\nmodule t (a, y);\n input a;\n output y;\n wire n1;\n inv_x1 u0 (.A(a), .Y(n1));\n inv_x1 u1 (.Y(y), .A(n1));\nendmodule\n";
    const S: &str = ".subckt inv_x1 A Y VPWR VGND VPB VNB\nXM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.48 l=0.15\n.ends\n";

    #[test]
    fn ports_follow_the_subckt_order() {
        let m = parse_verilog(V).unwrap();
        let s = to_spice(&m, &[("x".into(), S.into())], &Ties::new()).unwrap();
        assert!(s.contains(".subckt t a y VPWR VGND\n"));
        assert!(s.contains("Xu0 a n1 VPWR VGND VPWR VGND inv_x1\n"));
        assert!(s.contains("Xu1 n1 y VPWR VGND VPWR VGND inv_x1\n"));
        // another port order in the schematic moves the nets with it
        let s2 = to_spice(&m,
            &[(
                "x".into(),
                S.replace("A Y VPWR VGND VPB VNB", "VGND VPWR Y A VNB VPB"),
            )], &Ties::new())
        .unwrap();
        assert!(s2.contains("Xu0 VGND VPWR n1 a VGND VPWR inv_x1\n"));
    }

    #[test]
    fn garbled_or_missing_inputs_fail() {
        assert!(parse_verilog("").is_err());
        assert!(parse_verilog(&V.replace("endmodule", "")).is_err());
        assert!(parse_verilog(&V.replace(" wire n1;\n", "")).is_err());
        assert!(parse_verilog(&V.replace(".A(a)", "a")).is_err());
        let m = parse_verilog(V).unwrap();
        assert!(to_spice(&m, &[], &Ties::new()).is_err());
        assert!(to_spice(&m, &[("x".into(), S.replace("VPB VNB", "VPB VNB B"))], &Ties::new()).is_err());
        assert!(to_spice(&m, &[("x".into(), S.replace(" Y VPWR", " Z VPWR"))], &Ties::new()).is_err());
        assert!(to_spice(&m, &[("x".into(), "* nothing\n".into())], &Ties::new()).is_err());
        // a schematic the SPICE reader refuses, and a cell that two schematics define
        assert!(to_spice(&m,
            &[(
                "x".into(),
                S.replace("w=0.48 l=0.15", "w=0.48 l=0.15 stray")
            )], &Ties::new())
        .is_err());
        assert!(to_spice(&m, &[("x".into(), S.replace(".ends\n", ""))], &Ties::new()).is_err());
        assert!(to_spice(&m, &[("x".into(), format!("+ orphan\n{S}"))], &Ties::new()).is_err());
        assert!(to_spice(&m, &[("x".into(), S.into()), ("y".into(), S.into())], &Ties::new()).is_err());
    }

    const TIEHI: &str = ".subckt th HI VPWR VGND VPB VNB\nXMN HN HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.48 l=0.15\nXMP HI HN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.72 l=0.15\n.ends\n";
    const TIELO: &str = ".subckt tl LO VPWR VGND VPB VNB\nXMN LO LN VGND VNB sky130_fd_pr__nfet_01v8 w=0.48 l=0.15\nXMP LN LO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.72 l=0.15\n.ends\n";
    /// Two inputs tied to 1 and one to 0.
    const VC: &str = "module t (a, y, p, q, r);\n input a;\n output y, p, q, r;\n inv_x1 u0 (.A(a), .Y(y));\n inv_x1 c0 (.A(1'b1), .Y(p));\n inv_x1 c1 (.A(1'b0), .Y(q));\n inv_x1 c2 (.A( 1'b1 ), .Y(r));\nendmodule\n";

    fn ties() -> Ties {
        [("1", "th", "HI"), ("0", "tl", "LO")].iter().map(|(v, c, p)| (v.to_string(), (c.to_string(), p.to_string()))).collect()
    }

    fn cells() -> Vec<(String, String)> {
        vec![("x".into(), S.into()), ("h".into(), TIEHI.into()), ("l".into(), TIELO.into())]
    }

    /// Each constant used gets one tie instance of its cell, its output on a net of its own that
    /// every pin tied to that constant takes.
    #[test]
    fn a_constant_is_driven_by_one_tie_cell() {
        let m = parse_verilog(VC).unwrap();
        assert_eq!(m.instances[1].pins[0], ("A".to_string(), "1'b1".to_string()));
        let s = to_spice(&m, &cells(), &ties()).unwrap();
        assert!(s.contains("Xc0 tie1_net p VPWR VGND VPWR VGND inv_x1\n"), "{s}");
        assert!(s.contains("Xc2 tie1_net r VPWR VGND VPWR VGND inv_x1\n"), "{s}");
        assert!(s.contains("Xc1 tie0_net q VPWR VGND VPWR VGND inv_x1\n"), "{s}");
        assert_eq!(s.matches(" th\n").count(), 1, "{s}");
        assert!(s.contains("Xtie1_ref tie1_net VPWR VGND VPWR VGND th\n"), "{s}");
        assert!(s.contains("Xtie0_ref tie0_net VPWR VGND VPWR VGND tl\n"), "{s}");
        // No constant: no tie instance, whatever the ties.
        let plain = to_spice(&parse_verilog(V).unwrap(), &cells(), &ties()).unwrap();
        assert!(!plain.contains("tie"), "{plain}");
        // The netlist parses back through the one SPICE reader.
        let n = lucil_geom::spice::parse(&s).unwrap();
        assert_eq!(n.subckt("t").unwrap().devices.len(), 6);
    }

    /// A constant with no tie cell, a tie cell without its schematic, a tie schematic without
    /// the output port, a name the tie net would take, and a constant that is not 1'b0 or 1'b1
    /// all fail.
    #[test]
    fn a_constant_without_its_tie_cell_fails() {
        let m = parse_verilog(VC).unwrap();
        let mut only_hi = ties();
        only_hi.remove("0");
        let e = to_spice(&m, &cells(), &only_hi).unwrap_err().to_string();
        assert!(e.contains("to 0"), "{e}");
        assert!(to_spice(&m, &cells(), &Ties::new()).is_err());
        assert!(to_spice(&m, &cells()[..2], &ties()).is_err(), "no schematic of the tie-low cell");
        assert!(to_spice(&m, &[cells()[0].clone(), ("h".into(), TIEHI.replace("HI VPWR VGND VPB", "H VPWR VGND VPB").replace("HN HI", "HN H").replace("XMP HI", "XMP H")), cells()[2].clone()], &ties()).is_err());
        let clash = VC.replace("output y, p, q, r;", "output y, p, q, r;\n wire tie1_net;").replace(".Y(p)", ".Y(tie1_net)");
        assert!(to_spice(&parse_verilog(&clash).unwrap(), &cells(), &ties()).is_err());
        assert!(parse_verilog(&VC.replace("1'b0", "1'bx")).is_err());
        assert!(parse_verilog(&VC.replace("1'b0", "2'b00")).is_err());
    }

    /// The registry's tie cells: the block cells with no input and a constant function.
    #[test]
    fn registry_ties_take_cells_with_no_input_and_a_constant_function() {
        let row = |name: &str, ports: &str, inputs: &str, outputs: &str, function: &str, gates: &str| {
            format!("[[cell]]\nname = \"{name}\"\ngenerator = \"g\"\nsites = 3\nclass = \"core\"\nports = [{ports}]\ninputs = [{inputs}]\noutputs = [{outputs}]\nfunction = \"{function}\"\nfootprint = \"f\"\nkit = \"k\"\ngates = [{gates}]\n")
        };
        let inv = row("i", "\"A\", \"Y\", \"VPWR\", \"VGND\", \"VPB\", \"VNB\"", "\"A\"", "\"Y\"", "(!A)", "\"block\"");
        let hi = row("h", "\"HI\", \"VPWR\", \"VGND\", \"VPB\", \"VNB\"", "", "\"HI\"", "1", "\"block\"");
        let lo = row("l", "\"LO\", \"VPWR\", \"VGND\", \"VPB\", \"VNB\"", "", "\"LO\"", "0", "\"block\"");
        let reg = |t: &str| lucil_geom::spec::Registry::parse(t).unwrap();
        let t = registry_ties(&reg(&[inv.clone(), hi.clone(), lo.clone()].concat())).unwrap();
        assert_eq!(t, ties().into_iter().map(|(v, _)| (v.clone(), if v == "1" { ("h".to_string(), "HI".to_string()) } else { ("l".to_string(), "LO".to_string()) })).collect());
        // without the block gate a tie cell is not the block's
        let t = registry_ties(&reg(&[inv.clone(), hi.clone(), lo.replace("[\"block\"]", "[\"drc\"]")].concat())).unwrap();
        assert_eq!(t.keys().collect::<Vec<_>>(), ["1"]);
        // two cells for one constant
        assert!(registry_ties(&reg(&[hi.clone(), hi.replace("\"h\"", "\"h2\"")].concat())).is_err());
    }
}
