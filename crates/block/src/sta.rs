//! The timing gate: reads the report that flow/block/sta.tcl writes with OpenSTA and judges it.
//!
//! The report holds, for each corner, a header line `corner NAME rc RC checks CHECKS liberty
//! FILE spef FILE`, then the sections `setup` (report_checks -path_delay max, the worst path to
//! every endpoint) where CHECKS names setup, `hold` (-path_delay min, likewise) where it names
//! hold, `limits` (report_check_types -verbose for max slew, capacitance and fanout) and
//! `violators` (the same with -violators). The corners, their RC corners and their checks are
//! the specification's (section 5, through `crate::corners::of_spec`): setup and hold at the lab
//! corners, hold alone at ff_n40C_1v95. Timing is met at a corner when every path's slack is
//! >= 0 (and no latch borrows more than its max time borrow), every limit check's slack is >= 0,
//! no pin is listed as a violator, the limits in force are the specification's (block_limits),
//! and each check required of the block's latches (`crate::latches`, from its Verilog) stands in
//! the report by pin and endpoint. A corner missing or added, a RC corner, Liberty or SPEF other
//! than the corner's, a check missing or added, a section that is missing or holds no path, or a
//! latch check missing, fails the gate.
//!
//! Every line of the report is read: each is blank, a corner's header or end, a section's
//! name, or a line of the kinds its section holds (a path's heading lines, its table's header,
//! dashes and rows with finite numbers and a known description, and below a latch's setup path
//! OpenSTA's time borrowing block; a limit check's name, pin,
//! limit, value, dashes and slack, in that order; a violators table's header and rows). Any
//! other line fails the gate, named by its number. A line that begins with `Error` or
//! `Warning` (OpenSTA's messages) fails it wherever it stands, quoted; so does `No paths found`.

use crate::corners::{BlockChecks, BlockCorner};
use crate::latches::Required;
use anyhow::{anyhow, bail, Context, Result};

#[derive(Debug, Clone, PartialEq)]
pub struct LimitCheck {
    pub kind: String,
    pub limit: f64,
    pub slack: f64,
}

/// One path check (setup or hold) of a corner.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PathCheck {
    pub slack: f64,
    /// The mark OpenSTA printed beside the slack: true for (MET), false for (VIOLATED).
    pub met: bool,
    /// The path's data arrival time, ns.
    pub arrival: f64,
}

/// One path of a setup or hold section: the worst path to one endpoint.
#[derive(Debug, Clone, PartialEq)]
pub struct Path {
    /// `setup` or `hold`: the section it stands in.
    pub kind: String,
    /// What follows `Startpoint:`, `Endpoint:` and `Path Group:`.
    pub start: String,
    pub end: String,
    pub group: String,
    /// The checked pin: the pin of the last table row before the data arrival time (`INST/PIN`,
    /// or a port's name).
    pub pin: String,
    pub check: PathCheck,
    /// A latch's time borrowing as OpenSTA printed it below the path: (max, actual), ns.
    pub borrow: Option<(f64, f64)>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    pub name: String,
    pub rc: String,
    /// The Liberty and SPEF files the report says were read at this corner.
    pub liberty: String,
    pub spef: String,
    /// The checks the corner's header names (each with its section).
    pub checks: BlockChecks,
    /// Every path of its setup and hold sections, in the report's order.
    pub paths: Vec<Path>,
    pub limits: Vec<LimitCheck>,
    pub violators: usize,
}

/// The path of least slack among `paths` (a slack that is not a finite number counts as the
/// least; the first on ties).
pub fn worst_path<'a>(paths: impl IntoIterator<Item = &'a Path>) -> Option<&'a Path> {
    paths.into_iter().fold(None, |b: Option<&Path>, x| match b {
        Some(b) if !worse(x.check.slack, b.check.slack) => Some(b),
        _ => Some(x),
    })
}

impl Corner {
    /// The checks the report holds at this corner.
    pub fn checks(&self) -> BlockChecks {
        self.checks
    }
    /// The paths of one section (`setup` or `hold`).
    pub fn section<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Path> + 'a {
        self.paths.iter().filter(move |p| p.kind == kind)
    }
    /// The worst setup path's check; None where the corner has no setup check.
    pub fn setup(&self) -> Option<PathCheck> {
        if !self.checks.setup {
            return None;
        }
        worst_path(self.section("setup")).map(|p| p.check)
    }
    /// The worst hold path's check; None where the corner has no hold check.
    pub fn hold(&self) -> Option<PathCheck> {
        if !self.checks.hold {
            return None;
        }
        worst_path(self.section("hold")).map(|p| p.check)
    }
}

/// What the gate takes from the specification: `[block_limits]` and the block's corners.
#[derive(Debug, Clone, PartialEq)]
pub struct SpecTiming {
    pub max_transition: f64,
    pub max_fanout: f64,
    pub corners: Vec<BlockCorner>,
    /// `[block_sdc] clock_name`.
    pub clock: String,
    /// The checks the report must hold for the block's latches (`crate::latches::required`);
    /// empty until [`SpecTiming::with_block`] reads the block's Verilog.
    pub required: Vec<Required>,
}

impl SpecTiming {
    /// From the text of lucil-spec.toml, read by `lucil_geom::spec`.
    pub fn from_spec_toml(text: &str) -> Result<SpecTiming> {
        let s = lucil_geom::spec::Spec::parse(text)?;
        Ok(SpecTiming {
            max_transition: s.block_limits.max_transition,
            max_fanout: s.block_limits.max_fanout,
            corners: crate::corners::of_spec(&s),
            clock: s.block_sdc.clock_name.clone(),
            required: Vec::new(),
        })
    }
    /// The checks required for the latches of the block whose Verilog is `verilog` (registry rows
    /// of kind latch), under the specification's clock. A Verilog that does not parse, or a latch
    /// whose pins or clock port cannot be told, is an error.
    pub fn with_block(mut self, verilog: &str) -> Result<SpecTiming> {
        let m = crate::netlist::parse_verilog(verilog)?;
        let l = crate::latches::of_module(&m, lucil_geom::spec::Registry::builtin())?;
        self.required = crate::latches::required(&l, &self.clock);
        Ok(self)
    }
}

fn slack_line(l: &str) -> Option<Result<(f64, bool)>> {
    let t = l.trim();
    let (num, met) = if let Some(n) = t.strip_suffix("slack (MET)") {
        (n, true)
    } else if let Some(n) = t.strip_suffix("slack (VIOLATED)") {
        (n, false)
    } else {
        return None;
    };
    Some(finite(num.trim()).map(|v| (v, met)).with_context(|| format!("slack line '{t}'")))
}

/// A number that OpenSTA printed: it must parse and be finite (a `nan` or `inf` is refused).
fn finite(s: &str) -> Result<f64> {
    let v: f64 = s.parse().with_context(|| format!("'{s}' is not a number"))?;
    if !v.is_finite() {
        bail!("'{s}' is not a finite number");
    }
    Ok(v)
}

/// A line of dashes (OpenSTA's rules under a table header and above a total).
fn dashes(t: &str) -> bool {
    !t.is_empty() && t.chars().all(|c| c == '-')
}

/// A name as OpenSTA prints a port or an instance pin: no blank, no bracket of its own.
fn pin_name(w: &str) -> bool {
    !w.is_empty() && !w.contains(['(', ')']) && !w.starts_with('-')
}

/// What OpenSTA writes after the numbers of a path table row (`report_checks`): the clock's
/// edge, the clock network, the external delays, a check's library time (setup, hold, recovery,
/// removal), a latch's borrowed or given time, the arrival, required and slack totals, a port
/// (`NAME (in)`, `NAME (out)`) or an instance pin (`INST/PIN (CELL)`). Anything else is not a
/// line of the path report.
fn path_description(d: &str) -> bool {
    const FIXED: [&str; 15] = [
        "library setup time",
        "library hold time",
        "library recovery time",
        "library removal time",
        "time borrowed from endpoint",
        "time given to startpoint",
        "clock network delay (ideal)",
        "clock network delay (propagated)",
        "clock reconvergence pessimism",
        "input external delay",
        "output external delay",
        "data arrival time",
        "data required time",
        "slack (MET)",
        "slack (VIOLATED)",
    ];
    if FIXED.contains(&d) {
        return true;
    }
    let w: Vec<&str> = d.split_whitespace().collect();
    // clock NAME (rise edge) / (fall edge)
    if w.len() == 4 && w[0] == "clock" && pin_name(w[1]) && (w[2] == "(rise" || w[2] == "(fall") && w[3] == "edge)" {
        return true;
    }
    // a port or an instance pin with its cell
    if w.len() == 2 && pin_name(w[0]) {
        if let Some(c) = w[1].strip_prefix('(').and_then(|x| x.strip_suffix(')')) {
            let plain = !c.is_empty() && c.chars().all(|ch| ch.is_ascii_alphanumeric() || ch == '_');
            return plain && (c == "in" || c == "out" || w[0].contains('/'));
        }
    }
    false
}

/// The column header of a path table: its columns, the last `Description`. Returns the number
/// of numeric columns, or None for a line that is not such a header.
fn path_header(t: &str) -> Option<usize> {
    let w: Vec<&str> = t.split_whitespace().collect();
    let cols = ["Fanout", "Cap", "Slew", "Delay", "Time"];
    if w.len() >= 2 && w.last() == Some(&"Description") && w[..w.len() - 1].iter().all(|x| cols.contains(x)) {
        Some(w.len() - 1)
    } else {
        None
    }
}

/// A row of a path table: its numbers (each finite), an optional edge mark, and a known
/// description. Returns the numbers, or an error naming what is wrong; None when the line does
/// not begin with a number.
fn path_row(t: &str, ncols: usize) -> Option<Result<(Vec<f64>, String)>> {
    let w: Vec<&str> = t.split_whitespace().collect();
    let mut nums = Vec::new();
    let mut k = 0;
    // A word that reads as a float (nan and inf among them) is a number here and must be finite.
    while k < w.len() && w[k].parse::<f64>().is_ok() {
        match finite(w[k]) {
            Ok(v) => nums.push(v),
            Err(e) => return Some(Err(e)),
        }
        k += 1;
    }
    if nums.is_empty() {
        return None;
    }
    if nums.len() > ncols {
        return Some(Err(anyhow!("{} numbers in a table of {ncols} numeric columns", nums.len())));
    }
    if k < w.len() && (w[k] == "^" || w[k] == "v") {
        k += 1;
    }
    let d = w[k..].join(" ");
    if !path_description(&d) {
        return Some(Err(anyhow!("'{d}' is not a description that a path report holds")));
    }
    Some(Ok((nums, d)))
}

/// Lines of any section that fail the gate whatever else they say: OpenSTA's errors and
/// warnings, and the note that no path was found (an SDC that was not read).
fn refused_line(t: &str) -> Option<&'static str> {
    if t.starts_with("Error") {
        Some("an error of OpenSTA")
    } else if t.starts_with("Warning") {
        Some("a warning of OpenSTA")
    } else if t.starts_with("No paths found") {
        Some("no constrained path")
    } else {
        None
    }
}

/// The lines of OpenSTA's time borrowing block below a latch's setup path (its
/// `reportBorrowing`), after `Time Borrowing Information`: a label and one finite number each.
/// `CLOCK pulse width` and `CLOCK nominal pulse width` name the path's clock.
fn borrow_label(label: &str) -> bool {
    const FIXED: [&str; 9] = [
        "clock latency difference",
        "library setup time",
        "CRPR difference",
        "max time borrow",
        "user max time borrow",
        "actual time borrow",
        "open edge uncertainty",
        "open edge CRPR",
        "time given to startpoint",
    ];
    if FIXED.contains(&label) {
        return true;
    }
    for suffix in [" nominal pulse width", " pulse width"] {
        if let Some(clk) = label.strip_suffix(suffix) {
            return pin_name(clk) && !clk.contains(' ');
        }
    }
    false
}

/// A setup or hold section: one path or more, each beginning with its `Startpoint:` line (the
/// worst path to each endpoint, as sta.tcl asks). Lines before the first path must be blank; a
/// section without a path fails.
fn path_section(lines: &[&str], first: usize, corner: &str, kind: &str) -> Result<Vec<Path>> {
    let starts: Vec<usize> = lines.iter().enumerate().filter(|(_, l)| l.trim().starts_with("Startpoint:")).map(|(j, _)| j).collect();
    let Some(&s0) = starts.first() else {
        bail!("corner {corner} {kind}: no path in the section");
    };
    for (j, l) in lines[..s0].iter().enumerate() {
        let t = l.trim();
        if let Some(why) = refused_line(t) {
            bail!("corner {corner} {kind}: line {} '{t}': {why}", first + j);
        }
        if !t.is_empty() {
            bail!("corner {corner} {kind}: line {} '{t}': unparsed line (before the first path)", first + j);
        }
    }
    let mut out = Vec::new();
    for (k, &s) in starts.iter().enumerate() {
        let e = starts.get(k + 1).copied().unwrap_or(lines.len());
        out.push(one_path(&lines[s..e], first + s, corner, kind)?);
    }
    Ok(out)
}

/// Every line of one path is one of: blank, the path's heading lines (`Startpoint:`,
/// `Endpoint:`, `Path Group:`, `Path Type:`, `Corner:`, each once), the table's column header,
/// a line of dashes, a table row (see [`path_row`]), and after the slack line a latch's time
/// borrowing block (`Time Borrowing Information`, then lines of [`borrow_label`]). Any other
/// line fails, named with its number in the report (`first` is the number of the path's first
/// line).
fn one_path(lines: &[&str], first: usize, corner: &str, kind: &str) -> Result<Path> {
    let want_type = if kind == "setup" { "max" } else { "min" };
    let mut heads: Vec<(&str, String)> = Vec::new();
    let mut ncols: Option<usize> = None;
    let mut slacks: Vec<(f64, bool)> = Vec::new();
    let mut arrivals: Vec<f64> = Vec::new();
    let mut last_pin: Option<String> = None;
    let mut pin: Option<String> = None;
    let mut borrow_block = false;
    let mut borrow_lines: Vec<(String, f64)> = Vec::new();
    for (j, l) in lines.iter().enumerate() {
        let n = first + j;
        let t = l.trim();
        let at = || format!("corner {corner} {kind}: line {n} '{t}'");
        if let Some(why) = refused_line(t) {
            bail!("{}: {why}", at());
        }
        if t.is_empty() || dashes(t) {
            continue;
        }
        if borrow_block {
            let (label, value) = t.rsplit_once(char::is_whitespace).unwrap_or(("", t));
            let label = label.trim();
            if !borrow_label(label) {
                bail!("{}: unparsed line (not a line of the time borrowing block)", at());
            }
            if borrow_lines.iter().any(|(l, _)| l == label) {
                bail!("{}: '{label}' twice", at());
            }
            borrow_lines.push((label.to_string(), finite(value).with_context(at)?));
            continue;
        }
        if t == "Time Borrowing Information" {
            if slacks.is_empty() {
                bail!("{}: a time borrowing block before the path's slack", at());
            }
            borrow_block = true;
            continue;
        }
        if !slacks.is_empty() {
            bail!("{}: unparsed line (after the path's slack)", at());
        }
        if let Some((key, val)) = t.split_once(':') {
            let key = key.trim();
            let val = val.trim();
            if ["Startpoint", "Endpoint", "Path Group", "Path Type", "Corner"].contains(&key) {
                if heads.iter().any(|(k, _)| *k == key) {
                    bail!("{}: '{key}' twice", at());
                }
                if val.is_empty() {
                    bail!("{}: '{key}' names nothing", at());
                }
                if key == "Path Type" && val != want_type {
                    bail!("{}: a {kind} path is of type {want_type}", at());
                }
                if key == "Corner" && val != corner {
                    bail!("corner {corner} {kind}: the path is not reported at corner {corner} (line {n} '{t}')");
                }
                heads.push((key, val.to_string()));
                continue;
            }
        }
        if let Some(c) = path_header(t) {
            if ncols.is_some() {
                bail!("{}: a second table header", at());
            }
            ncols = Some(c);
            continue;
        }
        let Some(c) = ncols else {
            bail!("{}: unparsed line (no table header before it)", at());
        };
        match path_row(t, c) {
            None => bail!("{}: unparsed line", at()),
            Some(Err(e)) => return Err(e).with_context(at),
            Some(Ok((nums, desc))) => {
                if let Some(s) = slack_line(t) {
                    slacks.push(s.with_context(at)?);
                } else if t.ends_with("data arrival time") {
                    if arrivals.is_empty() {
                        pin = last_pin.clone();
                    }
                    arrivals.push(*nums.last().unwrap());
                } else if desc.split_whitespace().count() == 2 && !desc.starts_with("clock ") {
                    last_pin = desc.split_whitespace().next().map(String::from);
                }
            }
        }
    }
    let head = |key: &str| heads.iter().find(|(k, _)| *k == key).map(|(_, v)| v.clone());
    for key in ["Startpoint", "Endpoint", "Path Group", "Path Type", "Corner"] {
        if head(key).is_none() {
            if key == "Path Type" {
                bail!("corner {corner} {kind}: no 'Path Type: {want_type}' line (path at line {first})");
            }
            if key == "Corner" {
                bail!("corner {corner} {kind}: the path is not reported at corner {corner} (no 'Corner:' line; path at line {first})");
            }
            bail!("corner {corner} {kind}: no '{key}:' line (path at line {first})");
        }
    }
    let end = head("Endpoint").unwrap();
    if slacks.len() != 1 {
        bail!("corner {corner} {kind}: {} slack lines, expected 1 (path to {end} at line {first})", slacks.len());
    }
    let (s, met) = slacks[0];
    if met != (s >= 0.0) {
        bail!("corner {corner} {kind}: slack {s} marked {} (path to {end})", if met { "MET" } else { "VIOLATED" });
    }
    // The first arrival line is the path's arrival (the second repeats it, negated, above the slack).
    let arrival = *arrivals.first().ok_or_else(|| anyhow!("corner {corner} {kind}: no data arrival time (path to {end})"))?;
    let pin = pin.ok_or_else(|| anyhow!("corner {corner} {kind}: no pin before the data arrival time (path to {end})"))?;
    let borrow = if borrow_block {
        let get = |l: &str| borrow_lines.iter().find(|(x, _)| x == l).map(|(_, v)| *v);
        let max = get("max time borrow").or_else(|| get("user max time borrow"));
        match (max, get("actual time borrow")) {
            (Some(m), Some(a)) => Some((m, a)),
            _ => bail!("corner {corner} {kind}: the time borrowing block of the path to {end} lacks its max or actual time borrow"),
        }
    } else {
        None
    };
    Ok(Path {
        kind: kind.to_string(),
        start: head("Startpoint").unwrap(),
        end,
        group: head("Path Group").unwrap(),
        pin,
        check: PathCheck { slack: s, met, arrival: arrival.abs() },
        borrow,
    })
}

/// The limit checks that sta.tcl asks for, each with the word OpenSTA prints for its value and
/// for the column of its violators' table.
const LIMIT_KINDS: [(&str, &str, &str); 3] =
    [("max slew", "slew", "Slew"), ("max capacitance", "capacitance", "Cap"), ("max fanout", "fanout", "Fanout")];

/// `Pin NAME [^|v] [(corner C)]`: the pin of a limit check; the corner, where printed, must be
/// the section's.
fn limit_pin(t: &str, corner: &str) -> Result<bool> {
    let Some(rest) = t.strip_prefix("Pin ") else { return Ok(false) };
    let w: Vec<&str> = rest.split_whitespace().collect();
    let mut k = 0;
    if w.first().is_none_or(|x| !pin_name(x)) {
        bail!("no pin named");
    }
    k += 1;
    if k < w.len() && (w[k] == "^" || w[k] == "v") {
        k += 1;
    }
    if k < w.len() {
        if w.len() != k + 2 || w[k] != "(corner" || w[k + 1] != format!("{corner})") {
            bail!("not a pin line of corner {corner}");
        }
    }
    Ok(true)
}

/// Every line of the limits section is one of: blank, a check's name (each of LIMIT_KINDS
/// once), then in this order its `Pin` line, its limit line (`max slew 1.5000`), its value line
/// (`slew 0.4971`), a line of dashes and its `Slack V (MET|VIOLATED)` line, each number finite.
/// Any other line, or one out of that order, fails.
fn limits_section(lines: &[&str], first: usize, corner: &str) -> Result<Vec<LimitCheck>> {
    // The step a check has reached: 0 its name read, 1 its pin, 2 its limit, 3 its value, 4 the dashes.
    let mut out = Vec::new();
    let mut cur: Option<(usize, usize, Option<f64>)> = None; // (kind index, step, limit)
    let mut seen: Vec<usize> = Vec::new();
    for (j, l) in lines.iter().enumerate() {
        let n = first + j;
        let t = l.trim();
        let at = || format!("corner {corner} limits: line {n} '{t}'");
        if let Some(why) = refused_line(t) {
            bail!("{}: {why}", at());
        }
        if t.is_empty() {
            continue;
        }
        if let Some(i) = LIMIT_KINDS.iter().position(|k| k.0 == t) {
            if let Some((k, _, _)) = cur {
                bail!("corner {corner} limits: '{}' has no Slack line (line {n})", LIMIT_KINDS[k].0);
            }
            if seen.contains(&i) {
                bail!("{}: '{t}' reported twice", at());
            }
            seen.push(i);
            cur = Some((i, 0, None));
            continue;
        }
        let Some((k, step, lim)) = cur.as_mut() else {
            bail!("{}: unparsed line (outside a limit check)", at());
        };
        let (kind, value_word, _) = LIMIT_KINDS[*k];
        match *step {
            0 => {
                if !limit_pin(t, corner).with_context(at)? {
                    bail!("{}: unparsed line (expected the check's 'Pin' line)", at());
                }
                *step = 1;
            }
            1 => {
                let Some(rest) = t.strip_prefix(kind) else {
                    bail!("{}: unparsed line (expected the '{kind}' limit line)", at());
                };
                *lim = Some(finite(rest.trim()).with_context(|| format!("{}: the limit", at()))?);
                *step = 2;
            }
            2 => {
                let Some(rest) = t.strip_prefix(value_word).filter(|r| r.starts_with(' ')) else {
                    bail!("{}: unparsed line (expected the '{value_word}' value line)", at());
                };
                finite(rest.trim()).with_context(|| format!("{}: the {value_word}", at()))?;
                *step = 3;
            }
            3 => {
                if !dashes(t) {
                    bail!("{}: unparsed line (expected a line of dashes)", at());
                }
                *step = 4;
            }
            _ => {
                let Some(rest) = t.strip_prefix("Slack") else {
                    bail!("{}: unparsed line (expected the Slack line)", at());
                };
                let w: Vec<&str> = rest.split_whitespace().collect();
                if w.len() != 2 {
                    bail!("{}: a Slack line is 'Slack VALUE (MET|VIOLATED)'", at());
                }
                let v = finite(w[0]).with_context(|| format!("{}: the slack", at()))?;
                let mark = w[1];
                if !(mark == "(MET)" || mark == "(VIOLATED)") || (mark == "(MET)") != (v >= 0.0) {
                    bail!("{}: the Slack line is inconsistent", at());
                }
                out.push(LimitCheck { kind: kind.to_string(), limit: lim.expect("read at step 1"), slack: v });
                cur = None;
            }
        }
    }
    if let Some((k, _, _)) = cur {
        bail!("corner {corner} limits: '{}' has no Slack line", LIMIT_KINDS[k].0);
    }
    for (kind, _, _) in LIMIT_KINDS {
        if !out.iter().any(|c| c.kind == kind) {
            bail!("corner {corner} limits: no '{kind}' check reported");
        }
    }
    Ok(out)
}

/// Every line of the violators section (`report_check_types -violators`) is one of: blank, a
/// check's name, its table header (`Pin Limit Slew Slack`, the third column the check's), a
/// line of dashes, or a row `PIN LIMIT VALUE SLACK (VIOLATED)` with finite numbers and a
/// negative slack. Any other line fails. Returns the number of rows.
fn violators_section(lines: &[&str], first: usize, corner: &str) -> Result<usize> {
    let mut n_rows = 0;
    // (kind index, header read)
    let mut cur: Option<(usize, bool)> = None;
    for (j, l) in lines.iter().enumerate() {
        let n = first + j;
        let t = l.trim();
        let at = || format!("corner {corner} violators: line {n} '{t}'");
        if let Some(why) = refused_line(t) {
            bail!("{}: {why}", at());
        }
        if t.is_empty() {
            continue;
        }
        if let Some(i) = LIMIT_KINDS.iter().position(|k| k.0 == t) {
            cur = Some((i, false));
            continue;
        }
        let Some((k, header)) = cur.as_mut() else {
            bail!("{}: unparsed line (outside a limit check)", at());
        };
        let w: Vec<&str> = t.split_whitespace().collect();
        if !*header {
            if w != ["Pin", "Limit", LIMIT_KINDS[*k].2, "Slack"] {
                bail!("{}: unparsed line (expected the table header 'Pin Limit {} Slack')", at(), LIMIT_KINDS[*k].2);
            }
            *header = true;
            continue;
        }
        if dashes(t) {
            continue;
        }
        if w.len() != 5 || !pin_name(w[0]) || w[4] != "(VIOLATED)" {
            bail!("{}: unparsed line (expected 'PIN LIMIT VALUE SLACK (VIOLATED)')", at());
        }
        for x in &w[1..4] {
            finite(x).with_context(at)?;
        }
        if finite(w[3]).unwrap() >= 0.0 {
            bail!("{}: a slack that is not negative marked VIOLATED", at());
        }
        n_rows += 1;
    }
    Ok(n_rows)
}

/// Parse the whole report.
pub fn parse(text: &str) -> Result<Vec<Corner>> {
    let lines: Vec<&str> = text.lines().collect();
    if lines.first().map(|l| l.trim()) != Some("# lucil-block sta report") {
        bail!("not a lucil-block sta report (first line)");
    }
    // An error or a warning anywhere fails the gate, quoted, before anything else is read.
    for (k, l) in lines.iter().enumerate() {
        if let Some(why) = refused_line(l.trim()) {
            bail!("line {}: '{}': {why}", k + 1, l.trim());
        }
    }
    let mut corners = Vec::new();
    let mut i = 1;
    while i < lines.len() {
        let t = lines[i].trim();
        if t.is_empty() {
            i += 1;
            continue;
        }
        let w: Vec<&str> = t.split_whitespace().collect();
        if w.len() != 10 || w[0] != "corner" || w[2] != "rc" || w[4] != "checks" || w[6] != "liberty" || w[8] != "spef" {
            bail!(
                "line {}: expected 'corner NAME rc RC checks CHECKS liberty FILE spef FILE', found '{t}'",
                i + 1
            );
        }
        let name = w[1].to_string();
        let checks = BlockChecks::parse(w[5]).with_context(|| format!("line {}: corner {name}", i + 1))?;
        let end = lines[i..]
            .iter()
            .position(|l| l.trim() == format!("end corner {name}"))
            .map(|p| p + i)
            .ok_or_else(|| {
                anyhow!("corner {name}: no 'end corner {name}' line (report cut short?)")
            })?;
        let body = &lines[i + 1..end];
        let mut order: Vec<&str> = checks.names();
        order.extend(["limits", "violators"]);
        for s in ["setup", "hold"] {
            if !order.contains(&s) && body.iter().any(|l| l.trim() == format!("section {s}")) {
                bail!("corner {name}: a {s} section, but the header's checks are {}", w[5]);
            }
        }
        let mut idx = Vec::new();
        for s in &order {
            let p = body
                .iter()
                .position(|l| l.trim() == format!("section {s}"))
                .ok_or_else(|| anyhow!("corner {name}: no section {s}"))?;
            idx.push(p);
        }
        if idx.windows(2).any(|w| w[0] >= w[1]) || idx[0] != 0 {
            bail!("corner {name}: sections out of order");
        }
        // A section's lines, with the report's line number (from 1) of the first of them.
        let sec = |s: &str| -> (&[&str], usize) {
            let k = order.iter().position(|x| *x == s).unwrap();
            (&body[idx[k] + 1..if k + 1 < idx.len() { idx[k + 1] } else { body.len() }], i + idx[k] + 3)
        };
        let mut paths = Vec::new();
        for s in checks.names() {
            let (ls, first) = sec(s);
            paths.extend(path_section(ls, first, &name, s)?);
        }
        let (ls, first) = sec("limits");
        let limits = limits_section(ls, first, &name)?;
        let (ls, first) = sec("violators");
        let violators = violators_section(ls, first, &name)?;
        if corners.iter().any(|c: &Corner| c.name == name) {
            bail!("corner {name} reported twice");
        }
        corners.push(Corner {
            name,
            rc: w[3].to_string(),
            liberty: w[7].to_string(),
            spef: w[9].to_string(),
            checks,
            paths,
            limits,
            violators,
        });
        i = end + 1;
    }
    Ok(corners)
}

/// Whether slack `a` is worse than `b`: a slack that is not a finite number is worse than any
/// number, so that the worst corner does not depend on the order of the corners.
fn worse(a: f64, b: f64) -> bool {
    match (a.is_finite(), b.is_finite()) {
        (false, true) => true,
        (true, false) | (false, false) => false,
        (true, true) => a < b,
    }
}

fn worst_by(c: &[Corner], slack: impl Fn(&Corner) -> Option<f64>) -> Option<&Corner> {
    c.iter().filter(|x| slack(x).is_some()).fold(None, |b: Option<&Corner>, x| match b {
        Some(b) if !worse(slack(x).unwrap(), slack(b).unwrap()) => Some(b),
        _ => Some(x),
    })
}

/// The corner with the least setup slack among those with a setup check (a non-finite slack
/// counts as the least; first on ties).
pub fn worst_setup(c: &[Corner]) -> Option<&Corner> {
    worst_by(c, |x| x.setup().map(|p| p.slack))
}

/// The corner with the least hold slack among those with a hold check (a non-finite slack
/// counts as the least; first on ties).
pub fn worst_hold(c: &[Corner]) -> Option<&Corner> {
    worst_by(c, |x| x.hold().map(|p| p.slack))
}

/// Judge the parsed report against the specification: the list of faults (empty when timing
/// is met at every corner with the specification's corners, pairs and checks).
pub fn judge(corners: &[Corner], spec: &SpecTiming) -> Vec<String> {
    let mut f = Vec::new();
    for want in &spec.corners {
        if !corners.iter().any(|c| c.name == want.name) {
            f.push(format!("corner {} is not in the report", want.name));
        }
    }
    for c in corners {
        let Some(want) = spec.corners.iter().find(|w| w.name == c.name) else {
            f.push(format!("corner {} is not a corner of the specification", c.name));
            continue;
        };
        if c.rc != want.rc || c.liberty != want.liberty() || c.spef != want.spef() {
            f.push(format!(
                "corner {}: read {} with {} (RC corner {}), the specification pairs {} with {} (RC corner {})",
                c.name,
                c.liberty,
                c.spef,
                c.rc,
                want.liberty(),
                want.spef(),
                want.rc
            ));
        }
        if c.checks() != want.checks {
            f.push(format!(
                "corner {}: checks {} reported, the specification's are {}",
                c.name,
                c.checks().names().join(","),
                want.checks.names().join(",")
            ));
        }
        // Every path of every section is judged, each named by its endpoint.
        for p in &c.paths {
            let (kind, s) = (&p.kind, p.check.slack);
            if !s.is_finite() {
                f.push(format!("corner {}: {kind} slack {s} is not a finite number at {}", c.name, p.end));
            } else if s < 0.0 {
                f.push(format!("corner {}: {kind} slack {s:.4} < 0 at {}", c.name, p.end));
            } else if !p.check.met {
                f.push(format!("corner {}: {kind} slack {s:.4} marked VIOLATED at {}", c.name, p.end));
            }
            if let Some((max, actual)) = p.borrow {
                if !(actual <= max) {
                    f.push(format!("corner {}: {kind} at {} borrows {actual:.4} ns, more than its max time borrow {max:.4} ns", c.name, p.end));
                }
            }
        }
        // The latches' checks: each at every corner with its kind of check, by pin and endpoint.
        for r in &spec.required {
            let judged = match r.kind {
                "setup" => c.checks.setup,
                _ => c.checks.hold,
            };
            if judged && !c.section(r.kind).any(|p| p.pin == r.pin && p.end == r.endpoint) {
                f.push(format!("corner {}: no {} check of {} as '{}' in the report", c.name, r.kind, r.pin, r.endpoint));
            }
        }
        for l in &c.limits {
            if !l.slack.is_finite() || !l.limit.is_finite() {
                f.push(format!(
                    "corner {}: {} slack {} or limit {} is not a finite number",
                    c.name, l.kind, l.slack, l.limit
                ));
            } else if l.slack < 0.0 {
                f.push(format!(
                    "corner {}: {} slack {:.4} < 0",
                    c.name, l.kind, l.slack
                ));
            }
            let want = match l.kind.as_str() {
                "max slew" => Some(spec.max_transition),
                "max fanout" => Some(spec.max_fanout),
                _ => None,
            };
            if let Some(w) = want {
                if (l.limit - w).abs() > 1e-9 {
                    f.push(format!(
                        "corner {}: {} limit in force is {} but the specification says {}",
                        c.name, l.kind, l.limit, w
                    ));
                }
            }
        }
        if c.violators > 0 {
            f.push(format!(
                "corner {}: {} pins violate a limit",
                c.name, c.violators
            ));
        }
    }
    f
}

pub fn summary(corners: &[Corner], faults: &[String]) -> String {
    let mut s = String::new();
    let ns = |p: Option<PathCheck>, f: fn(&PathCheck) -> f64| p.map_or("-".to_string(), |p| format!("{:.4}", f(&p)));
    for c in corners {
        s.push_str(&format!(
            "corner {} rc {} liberty {} spef {} setup_slack_ns {} hold_slack_ns {} arrival_ns {} limit_violators {}\n",
            c.name,
            c.rc,
            c.liberty,
            c.spef,
            ns(c.setup(), |p| p.slack),
            ns(c.hold(), |p| p.slack),
            ns(c.setup(), |p| p.arrival),
            c.violators
        ));
        for p in &c.paths {
            s.push_str(&format!(
                "  {} {} slack_ns {:.4} endpoint {}{}\n",
                p.kind,
                p.pin,
                p.check.slack,
                p.end,
                p.borrow.map_or(String::new(), |(m, a)| format!(" borrow_ns {a:.4} of {m:.4}"))
            ));
        }
        for l in &c.limits {
            s.push_str(&format!(
                "  {} limit {} slack {:.4}\n",
                l.kind, l.limit, l.slack
            ));
        }
    }
    if let Some(w) = worst_setup(corners) {
        s.push_str(&format!("worst_setup_slack_ns {} corner {}\n", ns(w.setup(), |p| p.slack), w.name));
    }
    if let Some(w) = worst_hold(corners) {
        s.push_str(&format!("worst_hold_slack_ns {} corner {}\n", ns(w.hold(), |p| p.slack), w.name));
    }
    for f in faults {
        s.push_str(&format!("FAULT {f}\n"));
    }
    s.push_str(if faults.is_empty() {
        "sta: PASS\n"
    } else {
        "sta: FAIL\n"
    });
    s
}
