//! A small reader of the SPICE netlists that Magic's ext2spice writes and that the labs' schematics
//! hold: `.subckt` blocks with X (subcircuit devices), C and R lines. Anything else inside a
//! block is an error, so that a netlist is never judged on a part that was not read.

use anyhow::{anyhow, bail, Result};
use std::collections::BTreeSet;

#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub name: String,
    pub nodes: Vec<String>,
    pub model: String,
    pub params: Vec<(String, String)>,
}

impl Device {
    pub fn param(&self, k: &str) -> Option<f64> {
        self.params.iter().find(|(n, _)| n.eq_ignore_ascii_case(k)).and_then(|(_, v)| parse_value(v))
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Passive {
    pub name: String,
    pub a: String,
    pub b: String,
    pub value: String,
}

#[derive(Debug, Clone, Default, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    pub caps: Vec<Passive>,
    pub res: Vec<Passive>,
}

impl Subckt {
    /// Every node named inside the block, ports included.
    pub fn nodes(&self) -> BTreeSet<String> {
        let mut s: BTreeSet<String> = self.ports.iter().cloned().collect();
        for d in &self.devices {
            s.extend(d.nodes.iter().cloned());
        }
        for p in self.caps.iter().chain(self.res.iter()) {
            s.insert(p.a.clone());
            s.insert(p.b.clone());
        }
        s
    }
}

#[derive(Debug, Clone, Default, PartialEq)]
pub struct Netlist {
    pub subckts: Vec<Subckt>,
}

impl Netlist {
    pub fn subckt(&self, name: &str) -> Option<&Subckt> {
        self.subckts.iter().find(|s| s.name.eq_ignore_ascii_case(name))
    }
}

/// A SPICE number with an optional scale suffix (f p n u m k meg g).
pub fn parse_value(v: &str) -> Option<f64> {
    let s = v.trim().to_ascii_lowercase();
    let idx = s.find(|c: char| !(c.is_ascii_digit() || c == '.' || c == '-' || c == '+' || c == 'e')).unwrap_or(s.len());
    // The number ("1e-3" keeps its exponent), then an optional scale suffix.
    let (num, suf) = s.split_at(idx);
    let x: f64 = num.parse().ok()?;
    let m = match suf {
        "" => 1.0,
        "f" => 1e-15,
        "p" => 1e-12,
        "n" => 1e-9,
        "u" => 1e-6,
        "m" => 1e-3,
        "k" => 1e3,
        "meg" => 1e6,
        "g" => 1e9,
        _ => return None,
    };
    Some(x * m)
}

/// Join continuation lines ("+ ...") and drop comments and blank lines.
fn logical_lines(text: &str) -> Vec<(usize, String)> {
    let mut out: Vec<(usize, String)> = Vec::new();
    for (i, raw) in text.lines().enumerate() {
        let l = raw.trim_end();
        let t = l.trim_start();
        if t.is_empty() || t.starts_with('*') {
            continue;
        }
        if let Some(rest) = t.strip_prefix('+') {
            match out.last_mut() {
                Some(last) => {
                    last.1.push(' ');
                    last.1.push_str(rest.trim());
                }
                None => return vec![(i + 1, "+ without a line to continue".into())],
            }
            continue;
        }
        // An inline comment after " $ " or " ; ".
        let t = t.split(" $ ").next().unwrap_or(t);
        out.push((i + 1, t.to_string()));
    }
    out
}

/// Parse the `.subckt` blocks of a netlist. Top-level lines outside a block may only be
/// `.include`, `.lib`, `.option(s)`, `.param`, `.global` or `.end`.
pub fn parse(text: &str) -> Result<Netlist> {
    let mut nl = Netlist::default();
    let mut cur: Option<Subckt> = None;
    for (ln, l) in logical_lines(text) {
        let toks: Vec<&str> = l.split_whitespace().collect();
        let head = toks[0].to_ascii_lowercase();
        match head.as_str() {
            ".subckt" => {
                if cur.is_some() {
                    bail!("line {ln}: .subckt inside .subckt");
                }
                let name = toks.get(1).ok_or_else(|| anyhow!("line {ln}: .subckt without a name"))?;
                let ports: Vec<String> = toks[2..].iter().take_while(|t| !t.contains('=')).map(|s| s.to_string()).collect();
                cur = Some(Subckt { name: name.to_string(), ports, ..Default::default() });
            }
            ".ends" => {
                let s = cur.take().ok_or_else(|| anyhow!("line {ln}: .ends without .subckt"))?;
                nl.subckts.push(s);
            }
            ".end" => {
                if cur.is_some() {
                    bail!("line {ln}: .end inside a .subckt");
                }
            }
            ".include" | ".lib" | ".option" | ".options" | ".param" | ".global" if cur.is_none() => {}
            _ => {
                let Some(s) = cur.as_mut() else { bail!("line {ln}: unparsed line outside a .subckt: {l}") };
                let c = head.chars().next().unwrap();
                match c {
                    'x' => {
                        let first_param = toks.iter().position(|t| t.contains('=')).unwrap_or(toks.len());
                        if first_param < 3 {
                            bail!("line {ln}: device without nodes and model: {l}");
                        }
                        let model = toks[first_param - 1].to_string();
                        let nodes = toks[1..first_param - 1].iter().map(|s| s.to_string()).collect();
                        let mut params = Vec::new();
                        for p in &toks[first_param..] {
                            let (k, v) = p.split_once('=').ok_or_else(|| anyhow!("line {ln}: unparsed parameter {p}"))?;
                            params.push((k.to_string(), v.to_string()));
                        }
                        s.devices.push(Device { name: toks[0].to_string(), nodes, model, params });
                    }
                    'c' | 'r' => {
                        if toks.len() != 4 || parse_value(toks[3]).is_none() {
                            bail!("line {ln}: unparsed {} line: {l}", if c == 'c' { "capacitor" } else { "resistor" });
                        }
                        let p = Passive { name: toks[0].into(), a: toks[1].into(), b: toks[2].into(), value: toks[3].into() };
                        if c == 'c' {
                            s.caps.push(p)
                        } else {
                            s.res.push(p)
                        }
                    }
                    _ => bail!("line {ln}: unparsed line: {l}"),
                }
            }
        }
    }
    if let Some(s) = cur {
        bail!(".subckt {} is not closed by .ends", s.name);
    }
    if nl.subckts.is_empty() {
        bail!("no .subckt in the netlist");
    }
    Ok(nl)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_an_extracted_netlist() {
        let t = "* NGSPICE file created from inv_x1.ext - technology: sky130A\n\n.subckt inv_x1 A Y VPWR VGND VPB VNB\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1272 pd=1.49 as=0.1272 ps=1.49 w=0.48 l=0.15\nX1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.72\n+ l=0.15\nC0 Y VPB 0.012f\n.ends\n";
        let n = parse(t).unwrap();
        let s = n.subckt("inv_x1").unwrap();
        assert_eq!(s.ports, ["A", "Y", "VPWR", "VGND", "VPB", "VNB"]);
        assert_eq!(s.devices.len(), 2);
        assert_eq!(s.devices[0].model, "sky130_fd_pr__nfet_01v8");
        assert_eq!(s.devices[0].nodes, ["Y", "A", "VGND", "VNB"]);
        assert_eq!(s.devices[1].param("l"), Some(0.15));
        assert!((parse_value(&s.caps[0].value).unwrap() - 0.012e-15).abs() < 1e-21);
    }

    #[test]
    fn garbled_netlists_are_errors() {
        assert!(parse("").is_err());
        assert!(parse("this is not a netlist (\n").is_err());
        assert!(parse(".subckt a x y\nX0 x\n.ends\n").is_err());
        assert!(parse(".subckt a x y\nC0 x y\n.ends\n").is_err());
        assert!(parse(".subckt a x y\nM0 x y x x nfet\n.ends\n").is_err());
        assert!(parse(".subckt a x y\nC0 x y 1f\n").is_err());
    }
}
