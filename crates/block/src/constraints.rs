//! What the block's timing flow uses, read from the flow's own files, compared with the Lucil
//! specification (lucil-spec.toml: block_sdc, block_derates, block_limits, [[corner]]).
//!
//! The flow's STA script (flow/block/sta.tcl) names its SDC (`read_sdc $here/FILE`) and its
//! corner file (`source $here/FILE`, which holds the RC rule files and reads the corner listing
//! that `lucil block corners` writes); those files and the listing the flow reads are parsed,
//! not a copy of them. Every value must equal the specification's (exactly, to 1e-9): a moved
//! value, a missing command, a command this reader does not know, a corner missing or added, or
//! a corner whose RC corner or checks differ, fails.
//!
//! The clock is real: `create_clock -name NAME -period P [get_ports PORT]` with the
//! specification's name and period on the block's clock port, the input port of the block's
//! Verilog that drives its latches' gates (`crate::latches`), and propagated
//! (`set_propagated_clock [all_clocks]`) through the routed clock net. A virtual clock, a clock
//! on another port or on more than one, or one that is not propagated, fails. The input delay
//! is on `[all_inputs -no_clocks]` (every input but the clock port).

use crate::corners::BlockCorner;
use anyhow::{anyhow, bail, Context, Result};
use std::path::{Path, PathBuf};

#[derive(Debug, Clone, PartialEq, Default)]
pub struct Flow {
    pub clock_name: Option<String>,
    pub clock_period: Option<f64>,
    pub clock_is_virtual: bool,
    /// The clock's source objects as written (`[get_ports clk]` is one), empty for a virtual one.
    pub clock_sources: Vec<String>,
    /// `set_propagated_clock [all_clocks]` was given.
    pub clock_propagated: bool,
    pub input_delay: Option<(f64, String)>,
    pub output_delay: Option<(f64, String)>,
    pub input_transition: Option<f64>,
    pub output_load: Option<f64>,
    pub derate_early: Option<f64>,
    pub derate_late: Option<f64>,
    pub max_transition: Option<f64>,
    pub max_fanout: Option<f64>,
    /// The corners of the listing the flow reads, in its order.
    pub corners: Vec<BlockCorner>,
    /// The RC rule file pattern of block_rc_rules (with `$rc` in it).
    pub rc_rules: Option<String>,
}

/// Split Tcl/SDC text into commands: `\` newline joins lines, `#` starts a comment at the start
/// of a command, `;` and newline end one. Braces spanning lines are kept together.
pub fn commands(text: &str) -> Vec<String> {
    let joined = text.replace("\\\r\n", " ").replace("\\\n", " ");
    let mut out = Vec::new();
    let mut cur = String::new();
    let mut depth = 0i32;
    for line in joined.lines() {
        let t = line.trim();
        if depth == 0 && (t.starts_with('#') || t.is_empty()) {
            continue;
        }
        for ch in t.chars() {
            match ch {
                '{' => depth += 1,
                '}' => depth -= 1,
                _ => {}
            }
            if ch == ';' && depth == 0 {
                if !cur.trim().is_empty() {
                    out.push(cur.trim().to_string());
                }
                cur.clear();
            } else {
                cur.push(ch);
            }
        }
        if depth == 0 {
            if !cur.trim().is_empty() {
                out.push(cur.trim().to_string());
            }
            cur.clear();
        } else {
            cur.push('\n');
        }
    }
    if !cur.trim().is_empty() {
        out.push(cur.trim().to_string());
    }
    out
}

fn num(s: &str, what: &str) -> Result<f64> {
    s.parse::<f64>()
        .with_context(|| format!("{what}: '{s}' is not a number"))
}

fn set_once<T: Clone>(slot: &mut Option<T>, v: T, what: &str) -> Result<()> {
    if slot.is_some() {
        bail!("SDC sets {what} twice");
    }
    *slot = Some(v);
    Ok(())
}

/// Parse the SDC that the flow reads.
pub fn parse_sdc(text: &str, f: &mut Flow) -> Result<()> {
    for c in commands(text) {
        let w: Vec<&str> = c.split_whitespace().collect();
        let rest = &w[1..];
        let opt = |name: &str| -> Option<&str> {
            rest.iter()
                .position(|x| *x == name)
                .and_then(|i| rest.get(i + 1).copied())
        };
        match w[0] {
            "create_clock" => {
                let n = opt("-name").ok_or_else(|| anyhow!("create_clock without -name"))?;
                let p = num(
                    opt("-period").ok_or_else(|| anyhow!("create_clock without -period"))?,
                    "create_clock -period",
                )?;
                // The source objects: what is not an option or its value. A virtual clock has
                // none; `[get_ports clk]` is one (a bracketed command is one object list).
                let mut k = 0;
                let mut sources: Vec<String> = Vec::new();
                while k < rest.len() {
                    if rest[k] == "-name" || rest[k] == "-period" || rest[k] == "-waveform" {
                        k += 2;
                    } else if rest[k].starts_with('[') {
                        let mut s = rest[k].to_string();
                        while !s.ends_with(']') {
                            k += 1;
                            let w = rest.get(k).ok_or_else(|| anyhow!("create_clock: unclosed '['"))?;
                            s.push(' ');
                            s.push_str(w);
                        }
                        sources.push(s);
                        k += 1;
                    } else {
                        sources.push(rest[k].to_string());
                        k += 1;
                    }
                }
                set_once(&mut f.clock_name, n.to_string(), "the clock")?;
                f.clock_period = Some(p);
                f.clock_is_virtual = sources.is_empty();
                f.clock_sources = sources;
            }
            "set_propagated_clock" => {
                if rest != ["[all_clocks]"] {
                    bail!("set_propagated_clock '{c}': expected [all_clocks]");
                }
                if f.clock_propagated {
                    bail!("SDC sets set_propagated_clock twice");
                }
                f.clock_propagated = true;
            }
            "set_input_delay" | "set_output_delay" => {
                let clk = opt("-clock").ok_or_else(|| anyhow!("{} without -clock", w[0]))?;
                let v = num(
                    rest.first()
                        .ok_or_else(|| anyhow!("{} without a value", w[0]))?,
                    w[0],
                )?;
                let want = if w[0] == "set_input_delay" {
                    "[all_inputs -no_clocks]"
                } else {
                    "[all_outputs]"
                };
                if !c.ends_with(want) {
                    bail!("{} is not applied to {want}", w[0]);
                }
                let slot = if w[0] == "set_input_delay" {
                    &mut f.input_delay
                } else {
                    &mut f.output_delay
                };
                set_once(slot, (v, clk.to_string()), w[0])?;
            }
            "set_input_transition" => {
                if !c.ends_with("[all_inputs]") {
                    bail!("set_input_transition is not applied to [all_inputs]");
                }
                set_once(
                    &mut f.input_transition,
                    num(rest.first().unwrap_or(&""), w[0])?,
                    w[0],
                )?;
            }
            "set_load" => {
                if !c.ends_with("[all_outputs]") {
                    bail!("set_load is not applied to [all_outputs]");
                }
                set_once(
                    &mut f.output_load,
                    num(rest.first().unwrap_or(&""), w[0])?,
                    w[0],
                )?;
            }
            "set_timing_derate" => {
                if rest.len() != 2 {
                    bail!("set_timing_derate '{c}': expected -early|-late VALUE only");
                }
                let v = num(rest[1], "set_timing_derate")?;
                match rest[0] {
                    "-early" => set_once(&mut f.derate_early, v, "the early derate")?,
                    "-late" => set_once(&mut f.derate_late, v, "the late derate")?,
                    o => bail!("set_timing_derate {o}: expected -early or -late"),
                }
            }
            "set_max_transition" | "set_max_fanout" => {
                if !c.ends_with("[current_design]") {
                    bail!("{} is not applied to [current_design]", w[0]);
                }
                let v = num(rest.first().unwrap_or(&""), w[0])?;
                let slot = if w[0] == "set_max_transition" {
                    &mut f.max_transition
                } else {
                    &mut f.max_fanout
                };
                set_once(slot, v, w[0])?;
            }
            other => bail!("SDC: command '{other}' is not understood by this check"),
        }
    }
    Ok(())
}

/// Parse the flow's corner file: its `proc block_rc_rules` (the RC rule file of a RC corner),
/// and that it reads its corners from the listing (`BLOCK_CORNERS`), typing none itself.
pub fn parse_corners(text: &str, f: &mut Flow) -> Result<()> {
    let mut reads_listing = false;
    let mut listing_proc = false;
    for c in commands(text) {
        if c.starts_with("set block_corners") {
            if c.split_whitespace().collect::<Vec<_>>() != ["set", "block_corners", "[block_corner_listing]"] {
                bail!("corner file: '{c}': block_corners is not read from the corner listing");
            }
            reads_listing = true;
        } else if c.starts_with("proc block_rc_rules") {
            let p = c
                .find("rules.openrcx")
                .ok_or_else(|| anyhow!("block_rc_rules names no OpenRCX rules file"))?;
            let end = c[p..]
                .find('"')
                .map(|e| p + e)
                .ok_or_else(|| anyhow!("block_rc_rules: unterminated path"))?;
            f.rc_rules = Some(c[p..end].to_string());
        } else if c.starts_with("proc block_corner_listing") {
            if !c.contains("$::env(BLOCK_CORNERS)") {
                bail!("corner file: block_corner_listing does not read $::env(BLOCK_CORNERS)");
            }
            listing_proc = true;
        }
    }
    if !listing_proc {
        bail!("corner file: no 'proc block_corner_listing' reading $::env(BLOCK_CORNERS)");
    }
    if !reads_listing {
        bail!("corner file: no 'set block_corners [block_corner_listing]'");
    }
    if f.rc_rules.is_none() {
        bail!("corner file: no block_rc_rules proc");
    }
    Ok(())
}

/// The SDC and corner files that flow/block/sta.tcl reads, resolved beside it.
pub fn flow_files(sta_tcl: &Path) -> Result<(PathBuf, PathBuf)> {
    let text = std::fs::read_to_string(sta_tcl)
        .with_context(|| format!("reading {}", sta_tcl.display()))?;
    let dir = sta_tcl.parent().unwrap_or(Path::new("."));
    let mut sdc = None;
    let mut corners = None;
    for c in commands(&text) {
        let w: Vec<&str> = c.split_whitespace().collect();
        let file = |k: usize| -> Option<PathBuf> {
            w.get(k)
                .and_then(|a| a.strip_prefix("$here/"))
                .map(|n| dir.join(n))
        };
        match w.first().copied() {
            Some("read_sdc") => sdc = file(1),
            Some("source") => corners = file(1),
            _ => {}
        }
    }
    Ok((
        sdc.ok_or_else(|| anyhow!("{}: no 'read_sdc $here/FILE'", sta_tcl.display()))?,
        corners.ok_or_else(|| anyhow!("{}: no 'source $here/FILE'", sta_tcl.display()))?,
    ))
}

/// What the flow uses: the SDC and corner file that `sta_tcl` reads, and the corner listing
/// `listing` that the flow is given (`BLOCK_CORNERS`).
pub fn read_flow(sta_tcl: &Path, listing: &Path) -> Result<Flow> {
    let (sdc, corners) = flow_files(sta_tcl)?;
    let mut f = Flow::default();
    parse_sdc(
        &std::fs::read_to_string(&sdc).with_context(|| format!("reading {}", sdc.display()))?,
        &mut f,
    )
    .with_context(|| format!("parsing {}", sdc.display()))?;
    parse_corners(
        &std::fs::read_to_string(&corners)
            .with_context(|| format!("reading {}", corners.display()))?,
        &mut f,
    )
    .with_context(|| format!("parsing {}", corners.display()))?;
    f.corners = crate::corners::parse_listing(
        &std::fs::read_to_string(listing).with_context(|| format!("reading {}", listing.display()))?,
    )
    .with_context(|| format!("parsing {}", listing.display()))?;
    Ok(f)
}

/// The block's clock port: the input port of the Verilog `verilog` that drives its latches'
/// gates. A block without a latch, or latches on different ports, is an error.
pub fn block_clock_port(verilog: &str) -> Result<String> {
    let m = crate::netlist::parse_verilog(verilog)?;
    let l = crate::latches::of_module(&m, lucil_geom::spec::Registry::builtin())?;
    l.first().map(|x| x.clock_port.clone()).ok_or_else(|| anyhow!("the block {} has no latch, so no clock port", m.name))
}

/// Compare the flow with the specification and with the block's clock port `clock_port`; the
/// list of differences (empty when they agree).
pub fn compare(f: &Flow, spec_toml: &str, clock_port: &str) -> Result<Vec<String>> {
    let s = lucil_geom::spec::Spec::parse(spec_toml)?;
    let mut d = Vec::new();
    let mut eq = |what: &str, got: Option<f64>, want: f64| match got {
        None => d.push(format!("{what}: not set by the flow (spec {want})")),
        Some(v) if (v - want).abs() > 1e-9 => d.push(format!("{what}: flow {v}, spec {want}")),
        _ => {}
    };
    eq(
        "clock period",
        f.clock_period,
        s.block_sdc.clock_period,
    );
    eq(
        "input delay",
        f.input_delay.as_ref().map(|x| x.0),
        s.block_sdc.input_delay,
    );
    eq(
        "output delay",
        f.output_delay.as_ref().map(|x| x.0),
        s.block_sdc.output_delay,
    );
    eq(
        "input transition",
        f.input_transition,
        s.block_sdc.input_transition,
    );
    eq("output load", f.output_load, s.block_sdc.output_load);
    eq("early derate", f.derate_early, s.block_derates.early);
    eq("late derate", f.derate_late, s.block_derates.late);
    eq(
        "max transition",
        f.max_transition,
        s.block_limits.max_transition,
    );
    eq("max fanout", f.max_fanout, s.block_limits.max_fanout);
    let clk = s.block_sdc.clock_name.as_str();
    if f.clock_name.as_deref() != Some(clk) {
        d.push(format!("clock name: flow {:?}, spec {clk}", f.clock_name));
    }
    let want_src = format!("[get_ports {clock_port}]");
    if f.clock_is_virtual {
        d.push(format!("the clock is virtual (no source object), the block's clock is on its port {clock_port}"));
    } else if f.clock_sources != [want_src.clone()] {
        d.push(format!("the clock's sources are {:?}, the block's clock port is {want_src}", f.clock_sources));
    }
    if !f.clock_propagated {
        d.push("the clock is not propagated (no set_propagated_clock [all_clocks])".into());
    }
    for (what, x) in [
        ("input delay", &f.input_delay),
        ("output delay", &f.output_delay),
    ] {
        if let Some((_, c)) = x {
            if c != clk {
                d.push(format!("{what} is relative to clock {c}, spec {clk}"));
            }
        }
    }
    d.extend(crate::corners::compare(&f.corners, &crate::corners::of_spec(&s)));
    match &f.rc_rules {
        Some(p) if p == "rules.openrcx.sky130A.$rc.calibre" => {}
        other => d.push(format!("RC rules: flow {other:?}, expected rules.openrcx.sky130A.$rc.calibre (one file per RC corner)")),
    }
    Ok(d)
}
