//! The few facts that characterisation reads from a Magic-extracted SPICE netlist: the subcircuit,
//! its ports in order, and its devices with their model, W and L (um).

use anyhow::{anyhow, bail, Context, Result};
use std::path::Path;

#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub model: String,
    pub w: f64,
    pub l: f64,
    pub nf: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    /// Number of capacitors (parasitics) in the subcircuit.
    pub caps: usize,
}

/// Join continuation lines (`+`, trimmed, after one blank) and drop comment and blank lines. A
/// `+` line with no line before it is kept as it stands. Used for the extracted netlists here and
/// for the kit's model files (`models`).
pub(crate) fn logical_lines(text: &str) -> Vec<String> {
    let mut out: Vec<String> = Vec::new();
    for raw in text.lines() {
        let t = raw.trim();
        if t.is_empty() || t.starts_with('*') {
            continue;
        }
        if let Some(rest) = t.strip_prefix('+') {
            if let Some(last) = out.last_mut() {
                last.push(' ');
                last.push_str(rest.trim());
                continue;
            }
        }
        out.push(t.to_string());
    }
    out
}

fn param(tok: &str, key: &str) -> Option<f64> {
    let (k, v) = tok.split_once('=')?;
    if !k.eq_ignore_ascii_case(key) {
        return None;
    }
    parse_spice_number(v)
}

/// A SPICE number with an optional scale suffix (f p n u m k meg g).
pub fn parse_spice_number(s: &str) -> Option<f64> {
    let s = s.trim().to_ascii_lowercase();
    let end = s
        .char_indices()
        .find(|(_, c)| !(c.is_ascii_digit() || *c == '.' || *c == '-' || *c == '+' || *c == 'e'))
        .map(|(i, _)| i)
        .unwrap_or(s.len());
    // 'e' may begin a suffix-free exponent only; a trailing bare 'e' is not a number.
    let (num, suf) = s.split_at(end);
    let v: f64 = num.parse().ok()?;
    let m = match suf {
        "" => 1.0,
        x if x.starts_with("meg") => 1e6,
        x if x.starts_with('f') => 1e-15,
        x if x.starts_with('p') => 1e-12,
        x if x.starts_with('n') => 1e-9,
        x if x.starts_with('u') => 1e-6,
        x if x.starts_with('m') => 1e-3,
        x if x.starts_with('k') => 1e3,
        x if x.starts_with('g') => 1e9,
        _ => return None,
    };
    Some(v * m)
}

/// Parse the subcircuit named `name` (or the only one when `name` is None).
pub fn parse_subckt(text: &str, name: Option<&str>) -> Result<Subckt> {
    let lines = logical_lines(text);
    let mut found: Vec<Subckt> = Vec::new();
    let mut cur: Option<Subckt> = None;
    for l in &lines {
        let toks: Vec<&str> = l.split_whitespace().collect();
        let head = toks[0].to_ascii_lowercase();
        if head == ".subckt" {
            if cur.is_some() {
                bail!("nested .subckt at '{l}'");
            }
            if toks.len() < 2 {
                bail!("a .subckt line without a name");
            }
            let ports = toks[2..].iter().filter(|t| !t.contains('=')).map(|t| t.to_string()).collect();
            cur = Some(Subckt { name: toks[1].to_string(), ports, devices: Vec::new(), caps: 0 });
        } else if head == ".ends" {
            found.push(cur.take().ok_or_else(|| anyhow!(".ends without .subckt"))?);
        } else if let Some(c) = cur.as_mut() {
            let first = head.chars().next().unwrap_or(' ');
            match first {
                'x' | 'm' => {
                    let pos: Vec<&str> = toks[1..].iter().copied().filter(|t| !t.contains('=')).collect();
                    let model = pos.last().ok_or_else(|| anyhow!("device line without a model: '{l}'"))?.to_string();
                    if pos.len() != 5 {
                        bail!("device {} has {} terminals, a MOS device has 4: '{l}'", toks[0], pos.len() - 1);
                    }
                    let w = toks.iter().find_map(|t| param(t, "w")).ok_or_else(|| anyhow!("device {} has no w=", toks[0]))?;
                    let len = toks.iter().find_map(|t| param(t, "l")).ok_or_else(|| anyhow!("device {} has no l=", toks[0]))?;
                    let nf = toks.iter().find_map(|t| param(t, "nf")).unwrap_or(1.0);
                    c.devices.push(Device { name: toks[0].to_string(), model, w, l: len, nf });
                }
                'c' => c.caps += 1,
                'r' => {}
                _ => bail!("unexpected line in subcircuit {}: '{l}'", c.name),
            }
        }
    }
    if cur.is_some() {
        bail!("a .subckt without .ends");
    }
    match name {
        Some(n) => found.into_iter().find(|s| s.name == n).ok_or_else(|| anyhow!("no subcircuit '{n}' in the netlist")),
        None => {
            if found.len() != 1 {
                bail!("the netlist holds {} subcircuits, expected one", found.len());
            }
            Ok(found.remove(0))
        }
    }
}

pub fn read_subckt(path: &Path, name: Option<&str>) -> Result<Subckt> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading netlist {}", path.display()))?;
    parse_subckt(&text, name).with_context(|| format!("in {}", path.display()))
}

impl Subckt {
    /// Check that the ports are exactly `want` (as a set), naming what is missing or extra.
    pub fn check_port_set(&self, want: &[&str]) -> Result<()> {
        let missing: Vec<&&str> = want.iter().filter(|w| !self.ports.iter().any(|p| p == **w)).collect();
        let extra: Vec<&String> = self.ports.iter().filter(|p| !want.contains(&p.as_str())).collect();
        if !missing.is_empty() || !extra.is_empty() {
            bail!("subcircuit {} ports {:?}: missing {:?}, extra {:?}", self.name, self.ports, missing, extra);
        }
        Ok(())
    }

    /// Check that the ports are exactly `want`, in order.
    pub fn check_port_order(&self, want: &[&str]) -> Result<()> {
        if self.ports.iter().map(String::as_str).collect::<Vec<_>>() != want {
            bail!("subcircuit {} ports are {:?}, the interface order is {:?}", self.name, self.ports, want);
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn logical_lines_join_continuations_and_drop_comments() {
        let t = "+ orphan\n* comment\n\n.model n.1 nmos lmin = 1.5e-07\n+   lmax = 1e-06\n  + wmin=4.2e-07 \nX0 a b\n";
        assert_eq!(logical_lines(t), ["+ orphan", ".model n.1 nmos lmin = 1.5e-07 lmax = 1e-06 wmin=4.2e-07", "X0 a b"]);
    }

    const EXT: &str = "* NGSPICE file created from inv_x1.ext - technology: sky130A\n\n.subckt inv_x1 A Y VPWR VGND VPB VNB\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1272 pd=1.49 as=0.1272 ps=1.49 w=0.48 l=0.15\nX1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1908 pd=1.97\n+ as=0.1908 ps=1.97 w=0.72 l=0.15\nC0 Y VPB 0.012f\nC1 VPWR VPB 0.03916f\n.ends\n";

    #[test]
    fn parses_ports_and_devices() {
        let s = parse_subckt(EXT, None).unwrap();
        assert_eq!(s.name, "inv_x1");
        assert_eq!(s.ports, ["A", "Y", "VPWR", "VGND", "VPB", "VNB"]);
        assert_eq!(s.devices.len(), 2);
        assert_eq!((s.devices[0].model.as_str(), s.devices[0].w, s.devices[0].l), ("sky130_fd_pr__nfet_01v8", 0.48, 0.15));
        assert_eq!((s.devices[1].model.as_str(), s.devices[1].w), ("sky130_fd_pr__pfet_01v8", 0.72));
        assert_eq!(s.caps, 2);
        s.check_port_order(&["A", "Y", "VPWR", "VGND", "VPB", "VNB"]).unwrap();
        assert!(s.check_port_order(&["Y", "A", "VPWR", "VGND", "VPB", "VNB"]).is_err());
        s.check_port_set(&["Y", "A", "VPWR", "VGND", "VPB", "VNB"]).unwrap();
        assert!(s.check_port_set(&["A", "Y", "VPWR", "VGND"]).is_err());
    }

    #[test]
    fn garbled_netlists_fail() {
        assert!(parse_subckt("", None).is_err());
        assert!(parse_subckt(&EXT.replace(".ends", ""), None).is_err());
        assert!(parse_subckt(&EXT.replace(" w=0.48", ""), None).is_err());
        assert!(parse_subckt(&EXT.replace("X0 Y A VGND VNB", "X0 Y A VGND"), None).is_err());
        assert!(parse_subckt(EXT, Some("nokit_inv")).is_err());
    }

    #[test]
    fn numbers() {
        let close = |a: Option<f64>, b: f64| (a.unwrap() - b).abs() <= 1e-12 * b.abs();
        assert!(close(parse_spice_number("0.012f"), 0.012e-15));
        assert!(close(parse_spice_number("5p"), 5e-12));
        assert_eq!(parse_spice_number("1e-9"), Some(1e-9));
        assert_eq!(parse_spice_number("2meg"), Some(2e6));
        assert_eq!(parse_spice_number("x"), None);
    }
}
