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
                    let net = ident(
                        c[o + 1..]
                            .trim()
                            .strip_suffix(')')
                            .ok_or_else(|| anyhow!("verilog: {iname}: bad connection '{c}'"))?,
                    )?;
                    if !decl.contains_key(&net) {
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
    Ok(Module {
        name,
        ports,
        instances,
    })
}

/// The reference SPICE: each cell schematic's text, then the block's subckt.
pub fn to_spice(m: &Module, cells: &[(String, String)]) -> Result<String> {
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
    for i in &m.instances {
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
        let s = to_spice(&m, &[("x".into(), S.into())]).unwrap();
        assert!(s.contains(".subckt t a y VPWR VGND\n"));
        assert!(s.contains("Xu0 a n1 VPWR VGND VPWR VGND inv_x1\n"));
        assert!(s.contains("Xu1 n1 y VPWR VGND VPWR VGND inv_x1\n"));
        // another port order in the schematic moves the nets with it
        let s2 = to_spice(
            &m,
            &[(
                "x".into(),
                S.replace("A Y VPWR VGND VPB VNB", "VGND VPWR Y A VNB VPB"),
            )],
        )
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
        assert!(to_spice(&m, &[]).is_err());
        assert!(to_spice(&m, &[("x".into(), S.replace("VPB VNB", "VPB VNB B"))]).is_err());
        assert!(to_spice(&m, &[("x".into(), S.replace(" Y VPWR", " Z VPWR"))]).is_err());
        assert!(to_spice(&m, &[("x".into(), "* nothing\n".into())]).is_err());
        // a schematic the SPICE reader refuses, and a cell that two schematics define
        assert!(to_spice(
            &m,
            &[(
                "x".into(),
                S.replace("w=0.48 l=0.15", "w=0.48 l=0.15 stray")
            )]
        )
        .is_err());
        assert!(to_spice(&m, &[("x".into(), S.replace(".ends\n", ""))]).is_err());
        assert!(to_spice(&m, &[("x".into(), format!("+ orphan\n{S}"))]).is_err());
        assert!(to_spice(&m, &[("x".into(), S.into()), ("y".into(), S.into())]).is_err());
    }
}
