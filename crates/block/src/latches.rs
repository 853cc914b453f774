//! The block's latches, read from its Verilog and the registry, and the timing checks that the
//! block's STA report must hold for each of them.
//!
//! A latch is an instance of a registry row of kind `latch`. Its gate pin and sense come from the
//! row's `enable` expression (`GATE`: transparent while the gate is high, a positive latch;
//! `!GATE_N`: transparent while it is low, a negative one), its reset pin from `clear` (when the
//! row has one), and its data pin is its one other input. Every latch's gate must be on one and
//! the same input port of the block, the block's clock port, so that the latch closes on the
//! clock's falling edge (positive) or rising edge (negative).
//!
//! The checks required of the report at each corner, by OpenSTA's words for them:
//! - in each setup and each hold section, a path to the latch's data pin whose endpoint is
//!   `INST (positive|negative level-sensitive latch clocked by CLOCK)`;
//! - for a latch with a reset, in each setup section a path to the reset pin with the endpoint
//!   `INST (recovery check against falling-edge|rising-edge clock CLOCK)` and in each hold
//!   section one with `INST (removal check against ...)`, the edge the latch's closing edge.

use crate::netlist::Module;
use anyhow::{anyhow, bail, Result};
use lucil_geom::spec::{CellKind, Registry};

/// One latch of the block.
#[derive(Debug, Clone, PartialEq)]
pub struct Latch {
    pub inst: String,
    pub cell: String,
    pub data: String,
    pub gate: String,
    pub reset: Option<String>,
    /// Transparent while the gate is high.
    pub positive: bool,
    /// The block's port on the gate.
    pub clock_port: String,
}

/// One check the report must hold at every corner with that check (`setup` or `hold`).
#[derive(Debug, Clone, PartialEq)]
pub struct Required {
    pub kind: &'static str,
    /// The checked pin as OpenSTA names it in the path's table: `INST/PIN`.
    pub pin: String,
    /// The path's `Endpoint:` line after the colon.
    pub endpoint: String,
}

/// The pin a Liberty expression of one pin names, and whether it is inverted (`!PIN`).
fn expr_pin(e: &str) -> Result<(String, bool)> {
    let t = e.trim();
    let (pin, inv) = match t.strip_prefix('!') {
        Some(p) => (p.trim(), true),
        None => (t, false),
    };
    if pin.is_empty() || !pin.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        bail!("'{e}' is not one pin or its inverse");
    }
    Ok((pin.to_string(), inv))
}

/// The latches of `m`, in its order. An instance of a latch row whose enable or clear expression
/// is not one input pin, whose data pin is not one, whose gate is not an input port of `m`, or
/// latches on different ports, are errors.
pub fn of_module(m: &Module, reg: &Registry) -> Result<Vec<Latch>> {
    let mut out: Vec<Latch> = Vec::new();
    for i in &m.instances {
        let Ok(def) = reg.cell(&i.cell) else { continue };
        if def.kind != CellKind::Latch {
            continue;
        }
        let at = |what: &str| anyhow!("latch {} ({}): {what}", i.name, i.cell);
        let (gate, inv) = expr_pin(&def.enable).map_err(|e| at(&format!("enable: {e}")))?;
        let reset = if def.clear.is_empty() {
            None
        } else {
            Some(expr_pin(&def.clear).map_err(|e| at(&format!("clear: {e}")))?.0)
        };
        for p in std::iter::once(&gate).chain(reset.iter()) {
            if !def.inputs.contains(p) {
                return Err(at(&format!("{p} is not an input of the row")));
            }
        }
        let data: Vec<&String> = def.inputs.iter().filter(|p| **p != gate && Some(*p) != reset.as_ref()).collect();
        if data.len() != 1 {
            return Err(at(&format!("{} data inputs, not one", data.len())));
        }
        let net = i
            .pins
            .iter()
            .find(|(p, _)| *p == gate)
            .map(|(_, n)| n.clone())
            .ok_or_else(|| at(&format!("its gate {gate} is not connected")))?;
        if !m.inputs.contains(&net) {
            return Err(at(&format!("its gate {gate} is on {net}, not on an input port of {}", m.name)));
        }
        if let Some(first) = out.first() {
            if first.clock_port != net {
                return Err(at(&format!(
                    "its gate is on port {net}, latch {}'s on port {}: the block has one clock port",
                    first.inst, first.clock_port
                )));
            }
        }
        out.push(Latch {
            inst: i.name.clone(),
            cell: i.cell.clone(),
            data: data[0].clone(),
            gate,
            reset,
            positive: !inv,
            clock_port: net,
        });
    }
    Ok(out)
}

/// The checks the report must hold for `latches` under the clock named `clock`.
pub fn required(latches: &[Latch], clock: &str) -> Vec<Required> {
    let mut out = Vec::new();
    for l in latches {
        let sense = if l.positive { "positive" } else { "negative" };
        // The latch closes on its gate's falling edge (positive) or rising edge (negative); the
        // gate is the clock port itself.
        let closing = if l.positive { "falling-edge" } else { "rising-edge" };
        for kind in ["setup", "hold"] {
            out.push(Required {
                kind,
                pin: format!("{}/{}", l.inst, l.data),
                endpoint: format!("{} ({sense} level-sensitive latch clocked by {clock})", l.inst),
            });
        }
        if let Some(r) = &l.reset {
            for (kind, check) in [("setup", "recovery"), ("hold", "removal")] {
                out.push(Required {
                    kind,
                    pin: format!("{}/{r}", l.inst),
                    endpoint: format!("{} ({check} check against {closing} clock {clock})", l.inst),
                });
            }
        }
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::parse_verilog;

    const V: &str = "module t (clk, d, rn, q, qr);\n  input clk, d, rn;\n  output q, qr;\n  wire x;\n\
        dlat_n l1 (.D(d), .GATE_N(clk), .Q(x));\n  dlat_p l2 (.D(x), .GATE(clk), .Q(q));\n\
        dlat_r l3 (.D(x), .GATE(clk), .RESET_B(rn), .Q(qr));\nendmodule\n";

    fn reg() -> &'static Registry {
        Registry::builtin()
    }

    #[test]
    fn latches_with_their_pins_sense_and_clock_port() {
        let v = V.to_string();
        let l = of_module(&parse_verilog(&v).unwrap(), reg()).unwrap();
        let got: Vec<(&str, &str, &str, Option<&str>, bool, &str)> =
            l.iter().map(|x| (x.inst.as_str(), x.data.as_str(), x.gate.as_str(), x.reset.as_deref(), x.positive, x.clock_port.as_str())).collect();
        assert_eq!(
            got,
            [
                ("l1", "D", "GATE_N", None, false, "clk"),
                ("l2", "D", "GATE", None, true, "clk"),
                ("l3", "D", "GATE", Some("RESET_B"), true, "clk")
            ]
        );
        let r = required(&l, "vclk");
        let lines: Vec<String> = r.iter().map(|x| format!("{} {} {}", x.kind, x.pin, x.endpoint)).collect();
        assert_eq!(
            lines,
            [
                "setup l1/D l1 (negative level-sensitive latch clocked by vclk)",
                "hold l1/D l1 (negative level-sensitive latch clocked by vclk)",
                "setup l2/D l2 (positive level-sensitive latch clocked by vclk)",
                "hold l2/D l2 (positive level-sensitive latch clocked by vclk)",
                "setup l3/D l3 (positive level-sensitive latch clocked by vclk)",
                "hold l3/D l3 (positive level-sensitive latch clocked by vclk)",
                "setup l3/RESET_B l3 (recovery check against falling-edge clock vclk)",
                "hold l3/RESET_B l3 (removal check against falling-edge clock vclk)",
            ]
        );
    }

    /// A gate on a wire, on another port than the other latches', or not connected: each an error.
    #[test]
    fn a_gate_off_the_one_clock_port_is_an_error() {
        let v = V.to_string();
        for (from, to, needle) in [
            (".GATE(clk), .Q(q)", ".GATE(x), .Q(q)", "not on an input port"),
            (".GATE(clk), .Q(q)", ".GATE(d), .Q(q)", "one clock port"),
            (".GATE(clk), .Q(q)", ".Q(q)", "not connected"),
        ] {
            assert_eq!(v.matches(from).count(), 1);
            let e = of_module(&parse_verilog(&v.replace(from, to)).unwrap(), reg()).unwrap_err();
            assert!(format!("{e}").contains(needle), "{from} -> {to}: {e}");
        }
        // a block without latches has none, and requires nothing
        let none = "module t (a, y);\n  input a;\n  output y;\n  inv_x1 u0 (.A(a), .Y(y));\nendmodule\n";
        assert!(of_module(&parse_verilog(none).unwrap(), reg()).unwrap().is_empty());
    }

    #[test]
    fn expressions_of_one_pin_only() {
        assert_eq!(expr_pin("GATE").unwrap(), ("GATE".to_string(), false));
        assert_eq!(expr_pin("!GATE_N").unwrap(), ("GATE_N".to_string(), true));
        for bad in ["", "!", "GATE & D", "(GATE)"] {
            assert!(expr_pin(bad).is_err(), "{bad}");
        }
    }
}
