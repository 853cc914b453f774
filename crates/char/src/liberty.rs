//! Liberty: a writer in the kit's style (units, thresholds, tables and pg_pins as the kit's
//! sky130_fd_sc_hd Liberty writes them), a strict reader, table look-up, and the comparison of
//! a committed file with a regenerated one (`lucil libcheck`).

use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::fmt::Write as _;

// ---------------------------------------------------------------------------------------------
// Reader

/// A Liberty group: `name (args) { ... }`.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Group {
    pub name: String,
    pub args: Vec<String>,
    /// Simple attributes `name : value ;`, in order.
    pub attrs: Vec<(String, String)>,
    /// Complex attributes `name (args) ;`, in order.
    pub complex: Vec<(String, Vec<String>)>,
    pub groups: Vec<Group>,
    pub line: usize,
}

#[derive(Clone, Debug, PartialEq)]
enum Tok {
    Word(String),
    Str(String),
    P(char),
}

fn tokenize(text: &str) -> Result<Vec<(Tok, usize)>> {
    let mut out = Vec::new();
    let b: Vec<char> = text.chars().collect();
    let mut i = 0;
    let mut line = 1;
    while i < b.len() {
        let c = b[i];
        if c == '\n' {
            line += 1;
            i += 1;
        } else if c.is_whitespace() {
            i += 1;
        } else if c == '\\' {
            // a line continuation: a backslash and then only blanks up to the end of the line
            let mut j = i + 1;
            while j < b.len() && b[j] != '\n' && b[j].is_whitespace() {
                j += 1;
            }
            if j < b.len() && b[j] != '\n' {
                bail!("line {line}: a backslash not at the end of the line");
            }
            i = j;
        } else if c == '/' && i + 1 < b.len() && b[i + 1] == '*' {
            let start = line;
            i += 2;
            loop {
                if i + 1 >= b.len() {
                    bail!("line {start}: a comment that never ends");
                }
                if b[i] == '\n' {
                    line += 1;
                }
                if b[i] == '*' && b[i + 1] == '/' {
                    i += 2;
                    break;
                }
                i += 1;
            }
        } else if c == '"' {
            let start = line;
            let mut s = String::new();
            i += 1;
            loop {
                if i >= b.len() {
                    bail!("line {start}: a string that never ends");
                }
                match b[i] {
                    '"' => break,
                    '\\' if i + 1 < b.len() && b[i + 1] == '\n' => {
                        line += 1;
                        i += 2;
                        continue;
                    }
                    '\n' => {
                        bail!("line {start}: a string runs past the end of its line");
                    }
                    ch => s.push(ch),
                }
                i += 1;
            }
            i += 1;
            out.push((Tok::Str(s), start));
        } else if "(){}:;,".contains(c) {
            out.push((Tok::P(c), line));
            i += 1;
        } else {
            let mut s = String::new();
            while i < b.len() && !b[i].is_whitespace() && !"(){}:;,\"\\".contains(b[i]) {
                s.push(b[i]);
                i += 1;
            }
            out.push((Tok::Word(s), line));
        }
    }
    Ok(out)
}

struct Parser {
    toks: Vec<(Tok, usize)>,
    pos: usize,
}

impl Parser {
    fn peek(&self) -> Option<&Tok> {
        self.toks.get(self.pos).map(|t| &t.0)
    }
    fn line(&self) -> usize {
        self.toks.get(self.pos).or(self.toks.last()).map(|t| t.1).unwrap_or(0)
    }
    fn next(&mut self) -> Result<Tok> {
        let t = self.toks.get(self.pos).map(|t| t.0.clone()).ok_or_else(|| anyhow!("unexpected end of file"))?;
        self.pos += 1;
        Ok(t)
    }
    fn expect(&mut self, c: char) -> Result<()> {
        let l = self.line();
        match self.next()? {
            Tok::P(x) if x == c => Ok(()),
            t => bail!("line {l}: expected '{c}', found {t:?}"),
        }
    }
    fn word(&mut self) -> Result<String> {
        let l = self.line();
        match self.next()? {
            Tok::Word(w) => Ok(w),
            t => bail!("line {l}: expected a name, found {t:?}"),
        }
    }
    fn args(&mut self) -> Result<Vec<String>> {
        self.expect('(')?;
        let mut a = Vec::new();
        loop {
            let l = self.line();
            match self.next()? {
                Tok::P(')') => break,
                Tok::P(',') => {}
                Tok::Word(w) | Tok::Str(w) => a.push(w),
                t => bail!("line {l}: unexpected {t:?} in an argument list"),
            }
        }
        Ok(a)
    }
    fn body(&mut self, g: &mut Group) -> Result<()> {
        loop {
            match self.peek() {
                Some(Tok::P('}')) => {
                    self.pos += 1;
                    return Ok(());
                }
                None => bail!("group {} from line {} never closes", g.name, g.line),
                _ => {}
            }
            let l = self.line();
            let name = self.word()?;
            match self.peek() {
                Some(Tok::P(':')) => {
                    self.pos += 1;
                    let mut parts = Vec::new();
                    loop {
                        let l2 = self.line();
                        match self.next()? {
                            Tok::P(';') => break,
                            Tok::Word(w) | Tok::Str(w) => parts.push(w),
                            t => bail!("line {l2}: unexpected {t:?} in attribute {name}"),
                        }
                    }
                    if parts.len() != 1 {
                        bail!("line {l}: attribute {name} has {} values, expected one", parts.len());
                    }
                    g.attrs.push((name, parts.remove(0)));
                }
                Some(Tok::P('(')) => {
                    let args = self.args()?;
                    match self.peek() {
                        Some(Tok::P('{')) => {
                            self.pos += 1;
                            let mut sub = Group { name, args, line: l, ..Default::default() };
                            self.body(&mut sub)?;
                            g.groups.push(sub);
                        }
                        Some(Tok::P(';')) => {
                            self.pos += 1;
                            g.complex.push((name, args));
                        }
                        t => bail!("line {l}: after {name}(...) expected '{{' or ';', found {t:?}"),
                    }
                }
                t => bail!("line {l}: after {name} expected ':' or '(', found {t:?}"),
            }
        }
    }
}

/// Parse a Liberty file's text into its one top group (the library).
pub fn parse(text: &str) -> Result<Group> {
    let toks = tokenize(text)?;
    let mut p = Parser { toks, pos: 0 };
    let l = p.line();
    let name = p.word()?;
    let args = p.args()?;
    p.expect('{')?;
    let mut g = Group { name, args, line: l, ..Default::default() };
    p.body(&mut g)?;
    if p.pos != p.toks.len() {
        bail!("line {}: text after the library group", p.line());
    }
    if g.name != "library" {
        bail!("the top group is '{}', not 'library'", g.name);
    }
    Ok(g)
}

pub fn read(path: &std::path::Path) -> Result<Group> {
    let t = std::fs::read_to_string(path).with_context(|| format!("reading Liberty {}", path.display()))?;
    parse(&t).with_context(|| format!("in {}", path.display()))
}

impl Group {
    pub fn attr(&self, n: &str) -> Option<&str> {
        self.attrs.iter().find(|(k, _)| k == n).map(|(_, v)| v.as_str())
    }
    pub fn num(&self, n: &str) -> Result<f64> {
        let v = self.attr(n).ok_or_else(|| anyhow!("{}({}) has no attribute {n}", self.name, self.args.join(",")))?;
        v.parse().map_err(|_| anyhow!("{}({}): {n} = '{v}' is not a number", self.name, self.args.join(",")))
    }
    pub fn group(&self, name: &str, arg: &str) -> Option<&Group> {
        self.groups.iter().find(|g| g.name == name && g.args.first().map(String::as_str) == Some(arg))
    }
    pub fn groups_named<'a>(&'a self, name: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |g| g.name == name)
    }
    pub fn cell(&self, name: &str) -> Result<&Group> {
        self.group("cell", name).ok_or_else(|| anyhow!("the Liberty holds no cell {name}"))
    }
    /// A table (index_1, index_2, values) of a group such as `cell_rise`.
    pub fn table(&self) -> Result<Table> {
        let nums = |n: &str| -> Result<Vec<Vec<f64>>> {
            let (_, a) = self.complex.iter().find(|(k, _)| k == n).ok_or_else(|| anyhow!("{} has no {n}", self.name))?;
            a.iter().map(|s| parse_list(s).with_context(|| format!("{} {n}", self.name))).collect()
        };
        let i1 = nums("index_1")?;
        let i2 = nums("index_2")?;
        if i1.len() != 1 || i2.len() != 1 {
            bail!("{}: index_1 and index_2 must each be one list", self.name);
        }
        let values = nums("values")?;
        let t = Table { index_1: i1[0].clone(), index_2: i2[0].clone(), values };
        t.check().with_context(|| format!("table {}", self.name))?;
        Ok(t)
    }
}

fn parse_list(s: &str) -> Result<Vec<f64>> {
    s.split(',').map(|x| x.trim().parse::<f64>().map_err(|_| anyhow!("'{}' is not a number", x.trim()))).collect()
}

// ---------------------------------------------------------------------------------------------
// Tables

#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    /// Input transition, ns (rows).
    pub index_1: Vec<f64>,
    /// Output load, pF (columns).
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

impl Table {
    pub fn check(&self) -> Result<()> {
        if self.values.len() != self.index_1.len() || self.values.iter().any(|r| r.len() != self.index_2.len()) {
            bail!("{} x {} values for a {} x {} index", self.values.len(), self.values.first().map_or(0, |r| r.len()), self.index_1.len(), self.index_2.len());
        }
        Ok(())
    }

    /// Bilinear interpolation between the four grid points around (x, y), as OpenSTA looks up
    /// a table inside its grid. A point outside the grid is an error (no extrapolation).
    pub fn lookup(&self, x: f64, y: f64) -> Result<f64> {
        let seg = |idx: &[f64], v: f64, what: &str| -> Result<(usize, f64)> {
            let n = idx.len();
            if n < 2 || v < idx[0] - 1e-12 || v > idx[n - 1] + 1e-12 {
                bail!("{what} {v} lies outside the table's grid {:?}", idx);
            }
            let mut k = 0;
            while k + 2 < n && v > idx[k + 1] {
                k += 1;
            }
            Ok((k, (v - idx[k]) / (idx[k + 1] - idx[k])))
        };
        let (i, fx) = seg(&self.index_1, x, "input transition")?;
        let (j, fy) = seg(&self.index_2, y, "output load")?;
        let v = &self.values;
        Ok(v[i][j] * (1.0 - fx) * (1.0 - fy) + v[i + 1][j] * fx * (1.0 - fy) + v[i][j + 1] * (1.0 - fx) * fy + v[i + 1][j + 1] * fx * fy)
    }
}

// ---------------------------------------------------------------------------------------------
// Writer

/// A cell with one input-to-output arc.
#[derive(Clone, Debug, PartialEq)]
pub struct LogicCell {
    pub name: String,
    pub footprint: String,
    pub area: f64,
    pub input: String,
    pub output: String,
    /// Liberty function of the output, e.g. `(!A)`.
    pub function: String,
    pub negative_unate: bool,
    pub cap_rise: f64,
    pub cap_fall: f64,
    pub max_transition: f64,
    pub max_capacitance: f64,
    /// Leakage with the input low and high, nW.
    pub leak_low: f64,
    pub leak_high: f64,
    pub cell_rise: Table,
    pub cell_fall: Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
    pub rise_power: Table,
    pub fall_power: Table,
    /// A current-starved stage's starved-supply pin (VSTARVE), written as an input pin with its
    /// measured capacitance and no timing; None for any other cell.
    pub starved: Option<PinCap>,
}

/// An input pin with no timing: its name and capacitance over the rising and falling edge, pF.
#[derive(Clone, Debug, PartialEq)]
pub struct PinCap {
    pub name: String,
    pub cap_rise: f64,
    pub cap_fall: f64,
}

/// The header (no logic): area, its code pins (inputs, capacitance measured), its output (the
/// starved supply: no function, no arc), its power pins, and `dont_use : true` so that synthesis
/// never picks it (the block's Verilog instantiates it, tied at its code, beside the stages it feeds).
#[derive(Clone, Debug, PartialEq)]
pub struct HeaderCell {
    pub name: String,
    pub footprint: String,
    pub area: f64,
    pub inputs: Vec<PinCap>,
    pub output: String,
}

/// A tie cell: no inputs, one output whose function is a constant ("1" or "0"), no timing arc;
/// its leakage measured with the output open, nW. OpenROAD's `insert_tiecells` takes such a cell
/// (an output pin with a constant function and no input pin).
#[derive(Clone, Debug, PartialEq)]
pub struct TieCell {
    pub name: String,
    pub footprint: String,
    pub area: f64,
    pub output: String,
    pub function: String,
    pub leakage: f64,
}

/// A cell with no logic: area and power pins only, as the kit's Liberty writes its decap cells
/// (the kit's Liberty holds no entry for tapvpwrvgnd_1 or fill_1 at all).
#[derive(Clone, Debug, PartialEq)]
pub struct PhysicalCell {
    pub name: String,
    pub footprint: String,
    pub area: f64,
}

/// A timing arc of a latch's output: its related pin, `timing_type` and `timing_sense`, and its
/// tables (name, table) in the order written (the kit's: cell_fall, cell_rise, fall_transition,
/// rise_transition; a clear arc has the falling ones only).
#[derive(Clone, Debug, PartialEq)]
pub struct LatchArc {
    pub related: String,
    pub timing_type: String,
    pub timing_sense: String,
    pub tables: Vec<(String, Table)>,
}

/// A timing check of a latch's input against its gate: `timing_type` (setup_falling, ...), and
/// the constrained pin's rising and falling edge's tables (rows: the related pin's transition,
/// columns: the constrained pin's, as the kit's `vio_3_3_1` template orders them).
#[derive(Clone, Debug, PartialEq)]
pub struct LatchCheck {
    pub related: String,
    pub timing_type: String,
    pub rise: Option<Table>,
    pub fall: Option<Table>,
}

/// An input pin of a latch: its capacitance, whether it is the gate (`clock : "true"`), its
/// `max_transition` and its timing checks.
#[derive(Clone, Debug, PartialEq)]
pub struct LatchInput {
    pub cap: PinCap,
    pub clock: bool,
    pub max_transition: f64,
    pub checks: Vec<LatchCheck>,
}

/// A level-sensitive latch: the `latch ("IQ","IQ_N")` group (enable, data_in, clear), its input
/// pins with their checks, its output (function `IQ`) with its arcs, and its leakage states
/// (`when`, nW).
#[derive(Clone, Debug, PartialEq)]
pub struct LatchCell {
    pub name: String,
    pub footprint: String,
    pub area: f64,
    pub enable: String,
    pub data_in: String,
    pub clear: Option<String>,
    pub inputs: Vec<LatchInput>,
    pub output: String,
    pub function: String,
    pub max_capacitance: f64,
    pub arcs: Vec<LatchArc>,
    pub leakage: Vec<(String, f64)>,
}

/// The constraint tables' template: both indexes the specification's input transitions.
pub fn constraint_template(n: usize) -> String {
    format!("vio_{n}_{n}")
}

#[derive(Clone, Debug, PartialEq)]
pub struct Library {
    pub name: String,
    pub corner: crate::spec::Corner,
    pub spec: crate::spec::LibertySpec,
    pub default_max_transition: f64,
    pub logic: Vec<LogicCell>,
    pub ties: Vec<TieCell>,
    pub headers: Vec<HeaderCell>,
    /// The latches (registry kind `latch`), after the logic cells.
    pub latches: Vec<LatchCell>,
    pub physical: Vec<PhysicalCell>,
}

/// The kit's number style: ten decimals.
pub fn n(x: f64) -> String {
    let s = format!("{x:.10}");
    if s == "-0.0000000000" {
        "0.0000000000".to_string()
    } else {
        s
    }
}

fn list(v: &[f64]) -> String {
    v.iter().map(|x| n(*x)).collect::<Vec<_>>().join(", ")
}

fn write_table(o: &mut String, name: &str, template: &str, t: &Table, ind: &str) -> Result<()> {
    writeln!(o, "{ind}{name} (\"{template}\") {{")?;
    writeln!(o, "{ind}    index_1(\"{}\");", list(&t.index_1))?;
    writeln!(o, "{ind}    index_2(\"{}\");", list(&t.index_2))?;
    let rows: Vec<String> = t.values.iter().map(|r| format!("\"{}\"", list(r))).collect();
    writeln!(o, "{ind}    values({});", rows.join(&format!(", \\\n{ind}        ")))?;
    writeln!(o, "{ind}}}")?;
    Ok(())
}

fn input_pin(o: &mut String, p: &PinCap) -> Result<()> {
    writeln!(o, "        pin (\"{}\") {{", p.name)?;
    writeln!(o, "            capacitance : {};", n((p.cap_rise + p.cap_fall) / 2.0))?;
    writeln!(o, "            direction : \"input\";")?;
    writeln!(o, "            fall_capacitance : {};", n(p.cap_fall))?;
    writeln!(o, "            related_ground_pin : \"VGND\";")?;
    writeln!(o, "            related_power_pin : \"VPWR\";")?;
    writeln!(o, "            rise_capacitance : {};", n(p.cap_rise))?;
    writeln!(o, "        }}")?;
    Ok(())
}

fn pg_pins(o: &mut String) -> Result<()> {
    for (p, ty, extra) in [
        ("VGND", "primary_ground", "related_bias_pin : \"VNB\";"),
        ("VNB", "pwell", "physical_connection : \"device_layer\";"),
        ("VPB", "nwell", "physical_connection : \"device_layer\";"),
        ("VPWR", "primary_power", "related_bias_pin : \"VPB\";"),
    ] {
        writeln!(o, "        pg_pin (\"{p}\") {{")?;
        writeln!(o, "            pg_type : \"{ty}\";")?;
        writeln!(o, "            {extra}")?;
        writeln!(o, "            voltage_name : \"{p}\";")?;
        writeln!(o, "        }}")?;
    }
    Ok(())
}

/// The greatest of several values (an error for none or a non-number).
pub fn greatest(v: &[f64]) -> Result<f64> {
    if v.is_empty() || v.iter().any(|x| !x.is_finite()) {
        bail!("no greatest value of {:?}", v);
    }
    Ok(v.iter().copied().fold(f64::NEG_INFINITY, f64::max))
}

/// The least of finite values; an empty list or a non-finite value is an error.
pub fn least(v: &[f64]) -> Result<f64> {
    if v.is_empty() || v.iter().any(|x| !x.is_finite()) {
        bail!("no least value of {:?}", v);
    }
    Ok(v.iter().copied().fold(f64::INFINITY, f64::min))
}

/// A leakage figure (nW) as the Liberty writes it: a finite number that is positive as printed
/// (ten decimals); zero, a negative number or one that prints as zero is an error naming it.
pub fn positive_leakage(what: &str, nw: f64) -> Result<()> {
    if !(nw.is_finite() && n(nw).parse::<f64>().map_or(false, |x| x > 0.0)) {
        bail!("{what}: leakage {nw} nW is not a positive figure (a leakage below the benches' resolution is written as [leakage] current_resolution_a times the supply)");
    }
    Ok(())
}

/// Check every leakage of a Liberty library: each `cell_leakage_power` and each
/// `leakage_power` group's `value` must be a positive number, and a cell with `leakage_power`
/// groups must state its `cell_leakage_power`. Returns how many figures were checked.
pub fn check_leakage(lib: &Group) -> Result<usize> {
    let mut k = 0;
    for cell in lib.groups_named("cell") {
        let name = cell.args.first().map(String::as_str).unwrap_or("?");
        let states: Vec<&Group> = cell.groups_named("leakage_power").collect();
        match cell.attr("cell_leakage_power") {
            Some(_) => {
                let v = cell.num("cell_leakage_power").with_context(|| format!("cell {name}: cell_leakage_power"))?;
                positive_leakage(&format!("cell {name}: cell_leakage_power"), v)?;
                k += 1;
            }
            None if !states.is_empty() => bail!("cell {name} has leakage_power groups but no cell_leakage_power"),
            None => {}
        }
        for g in states {
            let when = g.attr("when").unwrap_or("(no when)");
            let v = g.num("value").with_context(|| format!("cell {name}: leakage_power when {when}"))?;
            positive_leakage(&format!("cell {name}: leakage_power when {when}"), v)?;
            k += 1;
        }
    }
    Ok(k)
}

/// A latch's cell group, in the kit's order of its latches' entries (sky130_fd_sc_hd, cells
/// dlxtp_1 and dlrtp_1): leakage states, area, footprint, mean leakage, the `latch` group, power
/// pins, input pins (each with its checks against the gate), the output (function, arcs).
fn write_latch(o: &mut String, cell: &LatchCell, tmpl: &str, vio: &str) -> Result<()> {
    writeln!(o)?;
    writeln!(o, "    cell (\"{}\") {{", cell.name)?;
    for (when, v) in &cell.leakage {
        writeln!(o, "        leakage_power () {{")?;
        writeln!(o, "            value : {};", n(*v))?;
        writeln!(o, "            when : \"{when}\";")?;
        writeln!(o, "        }}")?;
    }
    writeln!(o, "        area : {};", n(cell.area))?;
    writeln!(o, "        cell_footprint : \"{}\";", cell.footprint)?;
    let mean = cell.leakage.iter().map(|x| x.1).sum::<f64>() / cell.leakage.len().max(1) as f64;
    writeln!(o, "        cell_leakage_power : {};", n(mean))?;
    writeln!(o, "        latch (\"IQ\",\"IQ_N\") {{")?;
    if let Some(c) = &cell.clear {
        writeln!(o, "            clear : \"{c}\";")?;
    }
    writeln!(o, "            data_in : \"{}\";", cell.data_in)?;
    writeln!(o, "            enable : \"{}\";", cell.enable)?;
    writeln!(o, "        }}")?;
    pg_pins(o)?;
    for p in &cell.inputs {
        writeln!(o, "        pin (\"{}\") {{", p.cap.name)?;
        writeln!(o, "            capacitance : {};", n((p.cap.cap_rise + p.cap.cap_fall) / 2.0))?;
        writeln!(o, "            clock : \"{}\";", p.clock)?;
        writeln!(o, "            direction : \"input\";")?;
        writeln!(o, "            fall_capacitance : {};", n(p.cap.cap_fall))?;
        writeln!(o, "            max_transition : {};", n(p.max_transition))?;
        writeln!(o, "            related_ground_pin : \"VGND\";")?;
        writeln!(o, "            related_power_pin : \"VPWR\";")?;
        writeln!(o, "            rise_capacitance : {};", n(p.cap.cap_rise))?;
        for c in &p.checks {
            writeln!(o, "            timing () {{")?;
            if let Some(t) = &c.fall {
                write_table(o, "fall_constraint", vio, t, "                ")?;
            }
            writeln!(o, "                related_pin : \"{}\";", c.related)?;
            if let Some(t) = &c.rise {
                write_table(o, "rise_constraint", vio, t, "                ")?;
            }
            writeln!(o, "                timing_type : \"{}\";", c.timing_type)?;
            writeln!(o, "            }}")?;
        }
        writeln!(o, "        }}")?;
    }
    writeln!(o, "        pin (\"{}\") {{", cell.output)?;
    writeln!(o, "            direction : \"output\";")?;
    writeln!(o, "            function : \"{}\";", cell.function)?;
    writeln!(o, "            max_capacitance : {};", n(cell.max_capacitance))?;
    writeln!(o, "            power_down_function : \"(!VPWR + VGND)\";")?;
    writeln!(o, "            related_ground_pin : \"VGND\";")?;
    writeln!(o, "            related_power_pin : \"VPWR\";")?;
    for a in &cell.arcs {
        writeln!(o, "            timing () {{")?;
        let mut related_written = false;
        for (name, t) in &a.tables {
            if name.starts_with("rise_transition") && !related_written {
                writeln!(o, "                related_pin : \"{}\";", a.related)?;
                related_written = true;
            }
            write_table(o, name, tmpl, t, "                ")?;
        }
        if !related_written {
            writeln!(o, "                related_pin : \"{}\";", a.related)?;
        }
        writeln!(o, "                timing_sense : \"{}\";", a.timing_sense)?;
        writeln!(o, "                timing_type : \"{}\";", a.timing_type)?;
        writeln!(o, "            }}")?;
    }
    writeln!(o, "        }}")?;
    writeln!(o, "    }}")?;
    Ok(())
}

impl Library {
    pub fn to_text(&self) -> Result<String> {
        for cell in &self.logic {
            positive_leakage(&format!("{} with {} high", cell.name, cell.input), cell.leak_high)?;
            positive_leakage(&format!("{} with {} low", cell.name, cell.input), cell.leak_low)?;
            positive_leakage(&format!("{} cell_leakage_power", cell.name), (cell.leak_low + cell.leak_high) / 2.0)?;
        }
        for cell in &self.ties {
            positive_leakage(&format!("{} cell_leakage_power", cell.name), cell.leakage)?;
        }
        for cell in &self.latches {
            if cell.leakage.is_empty() {
                bail!("{}: no leakage state", cell.name);
            }
            for (when, v) in &cell.leakage {
                positive_leakage(&format!("{} when {when}", cell.name), *v)?;
            }
        }
        let c = &self.corner;
        let s = &self.spec;
        let mut o = String::new();
        let v = c.supply;
        writeln!(o, "/* Lucil Liberty view of corner {}: written by `lucil liberty` from Lucil's own ngspice runs", c.name)?;
        writeln!(o, "   on the Magic-extracted netlists (resistance and capacitance: extresist on the capacitance")?;
        writeln!(o, "   extraction, `lucil extract --rc`) and the kit's models, section")?;
        writeln!(o, "   {} of the combined sky130.lib.spice, at {} C and {} V. Input ramps are linear; a table's", c.process, c.temperature, v)?;
        writeln!(o, "   input transition is the ramp's {}-{} % time, its full swing taking that time / {}. */", s.slew_lower_pct, s.slew_upper_pct, (s.slew_upper_pct - s.slew_lower_pct) / 100.0)?;
        writeln!(o, "library (\"{}\") {{", self.name)?;
        writeln!(o, "    technology(\"cmos\");")?;
        writeln!(o, "    delay_model : \"table_lookup\";")?;
        writeln!(o, "    bus_naming_style : \"%s[%d]\";")?;
        writeln!(o, "    time_unit : \"1ns\";")?;
        writeln!(o, "    voltage_unit : \"1V\";")?;
        writeln!(o, "    leakage_power_unit : \"1nW\";")?;
        writeln!(o, "    current_unit : \"1mA\";")?;
        writeln!(o, "    pulling_resistance_unit : \"1kohm\";")?;
        writeln!(o, "    capacitive_load_unit(1.0000000000, \"pf\");")?;
        writeln!(o, "    revision : 1.0000000000;")?;
        writeln!(o, "    default_cell_leakage_power : 0.0000000000;")?;
        writeln!(o, "    default_fanout_load : 1.0000000000;")?;
        writeln!(o, "    default_inout_pin_cap : 0.0000000000;")?;
        writeln!(o, "    default_input_pin_cap : 0.0000000000;")?;
        writeln!(o, "    default_max_transition : {};", n(self.default_max_transition))?;
        writeln!(o, "    default_output_pin_cap : 0.0000000000;")?;
        writeln!(o, "    default_operating_conditions : \"{}\";", c.name)?;
        writeln!(o, "    operating_conditions (\"{}\") {{", c.name)?;
        writeln!(o, "        voltage : {};", n(v))?;
        writeln!(o, "        process : 1.0000000000;")?;
        writeln!(o, "        temperature : {};", n(c.temperature))?;
        writeln!(o, "        tree_type : \"balanced_tree\";")?;
        writeln!(o, "    }}")?;
        let ni = s.input_transition.len();
        let nl = s.output_load.len();
        writeln!(o, "    power_lut_template (\"power_outputs_1\") {{")?;
        writeln!(o, "        variable_1 : \"input_transition_time\";")?;
        writeln!(o, "        variable_2 : \"total_output_net_capacitance\";")?;
        writeln!(o, "        index_1(\"{}\");", list(&s.input_transition))?;
        writeln!(o, "        index_2(\"{}\");", list(&s.output_load))?;
        writeln!(o, "    }}")?;
        writeln!(o, "    lu_table_template (\"del_1_{ni}_{nl}\") {{")?;
        writeln!(o, "        variable_1 : \"input_net_transition\";")?;
        writeln!(o, "        variable_2 : \"total_output_net_capacitance\";")?;
        writeln!(o, "        index_1(\"{}\");", list(&s.input_transition))?;
        writeln!(o, "        index_2(\"{}\");", list(&s.output_load))?;
        writeln!(o, "    }}")?;
        if !self.latches.is_empty() {
            writeln!(o, "    lu_table_template (\"{}\") {{", constraint_template(ni))?;
            writeln!(o, "        variable_1 : \"related_pin_transition\";")?;
            writeln!(o, "        variable_2 : \"constrained_pin_transition\";")?;
            writeln!(o, "        index_1(\"{}\");", list(&s.input_transition))?;
            writeln!(o, "        index_2(\"{}\");", list(&s.input_transition))?;
            writeln!(o, "    }}")?;
        }
        for (p, x) in [("VGND", 0.0), ("VNB", 0.0), ("VPB", v), ("VPWR", v)] {
            writeln!(o, "    voltage_map(\"{p}\", {});", n(x))?;
        }
        writeln!(o, "    input_threshold_pct_fall : {};", n(s.delay_threshold_pct))?;
        writeln!(o, "    input_threshold_pct_rise : {};", n(s.delay_threshold_pct))?;
        writeln!(o, "    nom_process : 1.0000000000;")?;
        writeln!(o, "    nom_temperature : {};", n(c.temperature))?;
        writeln!(o, "    nom_voltage : {};", n(v))?;
        writeln!(o, "    output_threshold_pct_fall : {};", n(s.delay_threshold_pct))?;
        writeln!(o, "    output_threshold_pct_rise : {};", n(s.delay_threshold_pct))?;
        writeln!(o, "    slew_derate_from_library : 1.0000000000;")?;
        writeln!(o, "    slew_lower_threshold_pct_fall : {};", n(s.slew_lower_pct))?;
        writeln!(o, "    slew_lower_threshold_pct_rise : {};", n(s.slew_lower_pct))?;
        writeln!(o, "    slew_upper_threshold_pct_fall : {};", n(s.slew_upper_pct))?;
        writeln!(o, "    slew_upper_threshold_pct_rise : {};", n(s.slew_upper_pct))?;
        let tmpl = format!("del_1_{ni}_{nl}");
        for cell in &self.logic {
            writeln!(o)?;
            writeln!(o, "    cell (\"{}\") {{", cell.name)?;
            for (val, when) in [(cell.leak_high, cell.input.clone()), (cell.leak_low, format!("!{}", cell.input))] {
                writeln!(o, "        leakage_power () {{")?;
                writeln!(o, "            value : {};", n(val))?;
                writeln!(o, "            when : \"{when}\";")?;
                writeln!(o, "        }}")?;
            }
            writeln!(o, "        area : {};", n(cell.area))?;
            writeln!(o, "        cell_footprint : \"{}\";", cell.footprint)?;
            writeln!(o, "        cell_leakage_power : {};", n((cell.leak_low + cell.leak_high) / 2.0))?;
            pg_pins(&mut o)?;
            writeln!(o, "        pin (\"{}\") {{", cell.input)?;
            writeln!(o, "            capacitance : {};", n((cell.cap_rise + cell.cap_fall) / 2.0))?;
            writeln!(o, "            direction : \"input\";")?;
            writeln!(o, "            fall_capacitance : {};", n(cell.cap_fall))?;
            writeln!(o, "            max_transition : {};", n(cell.max_transition))?;
            writeln!(o, "            related_ground_pin : \"VGND\";")?;
            writeln!(o, "            related_power_pin : \"VPWR\";")?;
            writeln!(o, "            rise_capacitance : {};", n(cell.cap_rise))?;
            writeln!(o, "        }}")?;
            if let Some(s) = &cell.starved {
                input_pin(&mut o, s)?;
            }
            writeln!(o, "        pin (\"{}\") {{", cell.output)?;
            writeln!(o, "            direction : \"output\";")?;
            writeln!(o, "            function : \"{}\";", cell.function)?;
            writeln!(o, "            internal_power () {{")?;
            write_table(&mut o, "fall_power", "power_outputs_1", &cell.fall_power, "                ")?;
            writeln!(o, "                related_pin : \"{}\";", cell.input)?;
            write_table(&mut o, "rise_power", "power_outputs_1", &cell.rise_power, "                ")?;
            writeln!(o, "            }}")?;
            writeln!(o, "            max_capacitance : {};", n(cell.max_capacitance))?;
            writeln!(o, "            power_down_function : \"(!VPWR + VGND)\";")?;
            writeln!(o, "            related_ground_pin : \"VGND\";")?;
            writeln!(o, "            related_power_pin : \"VPWR\";")?;
            writeln!(o, "            timing () {{")?;
            write_table(&mut o, "cell_fall", &tmpl, &cell.cell_fall, "                ")?;
            write_table(&mut o, "cell_rise", &tmpl, &cell.cell_rise, "                ")?;
            write_table(&mut o, "fall_transition", &tmpl, &cell.fall_transition, "                ")?;
            writeln!(o, "                related_pin : \"{}\";", cell.input)?;
            write_table(&mut o, "rise_transition", &tmpl, &cell.rise_transition, "                ")?;
            writeln!(o, "                timing_sense : \"{}\";", if cell.negative_unate { "negative_unate" } else { "positive_unate" })?;
            writeln!(o, "                timing_type : \"combinational\";")?;
            writeln!(o, "            }}")?;
            writeln!(o, "        }}")?;
            writeln!(o, "    }}")?;
        }
        for cell in &self.latches {
            write_latch(&mut o, cell, &tmpl, &constraint_template(ni))?;
        }
        for cell in &self.ties {
            writeln!(o)?;
            writeln!(o, "    cell (\"{}\") {{", cell.name)?;
            writeln!(o, "        area : {};", n(cell.area))?;
            writeln!(o, "        cell_footprint : \"{}\";", cell.footprint)?;
            writeln!(o, "        cell_leakage_power : {};", n(cell.leakage))?;
            pg_pins(&mut o)?;
            writeln!(o, "        pin (\"{}\") {{", cell.output)?;
            writeln!(o, "            direction : \"output\";")?;
            writeln!(o, "            function : \"{}\";", cell.function)?;
            writeln!(o, "            power_down_function : \"(!VPWR + VGND)\";")?;
            writeln!(o, "            related_ground_pin : \"VGND\";")?;
            writeln!(o, "            related_power_pin : \"VPWR\";")?;
            writeln!(o, "        }}")?;
            writeln!(o, "    }}")?;
        }
        for cell in &self.headers {
            writeln!(o)?;
            writeln!(o, "    cell (\"{}\") {{", cell.name)?;
            writeln!(o, "        area : {};", n(cell.area))?;
            writeln!(o, "        cell_footprint : \"{}\";", cell.footprint)?;
            writeln!(o, "        dont_use : true;")?;
            pg_pins(&mut o)?;
            for p in &cell.inputs {
                input_pin(&mut o, p)?;
            }
            writeln!(o, "        pin (\"{}\") {{", cell.output)?;
            writeln!(o, "            direction : \"output\";")?;
            writeln!(o, "            related_ground_pin : \"VGND\";")?;
            writeln!(o, "            related_power_pin : \"VPWR\";")?;
            writeln!(o, "        }}")?;
            writeln!(o, "    }}")?;
        }
        for cell in &self.physical {
            writeln!(o)?;
            writeln!(o, "    cell (\"{}\") {{", cell.name)?;
            writeln!(o, "        area : {};", n(cell.area))?;
            writeln!(o, "        cell_footprint : \"{}\";", cell.footprint)?;
            pg_pins(&mut o)?;
            writeln!(o, "    }}")?;
        }
        writeln!(o, "}}")?;
        Ok(o)
    }
}

// ---------------------------------------------------------------------------------------------
// Comparison

/// True when `committed` lies within the tolerance of `regenerated`: at most `rel` of the
/// regenerated value or `abs`, whichever is larger.
pub fn within(committed: f64, regenerated: f64, rel: f64, abs: f64) -> bool {
    (committed - regenerated).abs() <= f64::max(rel * regenerated.abs(), abs)
}

/// The groups whose `values` are times (ns).
pub const TIME_TABLES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

/// The groups whose `values` are timing checks (ns), over related-pin transition x
/// constrained-pin transition.
pub const CONSTRAINT_TABLES: [&str; 2] = ["rise_constraint", "fall_constraint"];

/// One entry of a flattened Liberty: its path and value.
#[derive(Clone, Debug, PartialEq)]
pub enum Entry {
    Num(f64),
    Text(String),
}

/// Flatten a Liberty into path -> entry. Groups that repeat under one parent are told apart by
/// their `when` or `related_pin`, else by their order.
pub fn flatten(g: &Group) -> Result<BTreeMap<String, Entry>> {
    let mut out = BTreeMap::new();
    flatten_into(g, "", &mut out)?;
    Ok(out)
}

fn flatten_into(g: &Group, prefix: &str, out: &mut BTreeMap<String, Entry>) -> Result<()> {
    let here = format!("{prefix}/{}({})", g.name, g.args.join(","));
    let mut put = |k: String, e: Entry| -> Result<()> {
        if out.insert(k.clone(), e).is_some() {
            bail!("the Liberty holds {k} twice");
        }
        Ok(())
    };
    for (k, v) in &g.attrs {
        let e = match v.parse::<f64>() {
            Ok(x) => Entry::Num(x),
            Err(_) => Entry::Text(v.clone()),
        };
        put(format!("{here}/{k}"), e)?;
    }
    for (k, args) in &g.complex {
        if k.starts_with("index_") || k == "values" {
            for (r, a) in args.iter().enumerate() {
                for (c, x) in parse_list(a).with_context(|| format!("{here}/{k}"))?.into_iter().enumerate() {
                    put(format!("{here}/{k}[{r}][{c}]"), Entry::Num(x))?;
                }
            }
        } else {
            // complex attributes such as voltage_map repeat: told apart by their first argument
            put(format!("{here}/{k}({})", args.first().map(String::as_str).unwrap_or("")), Entry::Text(args.join(",")))?;
        }
    }
    let mut seen: BTreeMap<String, usize> = BTreeMap::new();
    for sub in &g.groups {
        // a timing group is told apart by its related pin and its timing type (a latch's D has
        // a setup and a hold group against the same gate)
        let tag = sub.attr("when").map(|s| s.to_string()).or_else(|| {
            sub.attr("related_pin").map(|r| match sub.attr("timing_type") {
                Some(t) => format!("{r},{t}"),
                None => r.to_string(),
            })
        });
        let key = format!("{}({})", sub.name, sub.args.join(","));
        let nth = seen.entry(key.clone()).or_insert(0);
        *nth += 1;
        let p = match tag {
            Some(t) => format!("{here}[{t}]"),
            None if *nth > 1 => format!("{here}[#{nth}]"),
            None => here.clone(),
        };
        flatten_into(sub, &p, out)?;
    }
    Ok(())
}

/// The outcome of a comparison: lines of findings, and how many figures were compared.
#[derive(Clone, Debug, Default)]
pub struct Verdict {
    pub compared: usize,
    pub misses: Vec<String>,
}

impl Verdict {
    pub fn pass(&self) -> bool {
        self.misses.is_empty() && self.compared > 0
    }
}

/// Compare a committed Liberty with a regenerated one, figure by figure.
pub fn compare(committed: &Group, regenerated: &Group, spec: &crate::spec::LibertySpec) -> Result<Verdict> {
    let a = flatten(committed)?;
    let b = flatten(regenerated)?;
    let mut v = Verdict::default();
    for (k, eb) in &b {
        let Some(ea) = a.get(k) else {
            v.misses.push(format!("{k}: in the regenerated Liberty, missing from the committed one"));
            continue;
        };
        v.compared += 1;
        match (ea, eb) {
            (Entry::Num(x), Entry::Num(y)) => {
                let is_index = k.contains("/index_");
                let is_time = TIME_TABLES.iter().chain(CONSTRAINT_TABLES.iter()).any(|t| k.contains(&format!("/{t}("))) && k.contains("/values[");
                let ok = if is_index {
                    (x - y).abs() <= 1e-9
                } else if is_time {
                    within(*x, *y, spec.figure_tolerance_rel, spec.figure_tolerance_abs_ns)
                } else {
                    within(*x, *y, spec.figure_tolerance_rel, 0.0)
                };
                if !ok {
                    v.misses.push(format!("{k}: committed {x} regenerated {y}"));
                }
            }
            (Entry::Text(x), Entry::Text(y)) if x == y => {}
            (x, y) => v.misses.push(format!("{k}: committed {x:?} regenerated {y:?}")),
        }
    }
    for k in a.keys() {
        if !b.contains_key(k) {
            v.misses.push(format!("{k}: in the committed Liberty, not in the regenerated one"));
        }
    }
    Ok(v)
}

/// Check each latch of `defs` (registry rows of kind `latch`) in a Liberty library: its
/// `latch ("IQ","IQ_N")` group with the row's enable, data_in (its data pin) and clear (when the
/// row has one); its output of function `IQ` with an arc from each input (the data pin
/// `combinational` positive_unate, the gate `rising_edge` or `falling_edge` on its opening edge,
/// the reset `clear` with cell_fall and fall_transition); its data pin's setup and hold against
/// the gate's closing edge, each with a rise_constraint and a fall_constraint table; its reset's
/// recovery and removal with the release edge's table; each input's capacitance. A missing or
/// garbled entry is an error naming the cell. Returns how many latches were checked.
pub fn check_latches(lib: &Group, defs: &[&lucil_geom::spec::CellDef]) -> Result<usize> {
    for def in defs {
        let name = &def.name;
        let pins = crate::seq::LatchPins::of(def)?;
        let c = lib.cell(name)?;
        let l: Vec<&Group> = c.groups_named("latch").collect();
        if l.len() != 1 || l[0].args != ["IQ", "IQ_N"] {
            bail!("cell {name}: no latch (\"IQ\",\"IQ_N\") group (found {})", l.len());
        }
        let l = l[0];
        let want_clear = if def.clear.is_empty() { None } else { Some(def.clear.as_str()) };
        if l.attr("enable") != Some(def.enable.as_str()) || l.attr("data_in") != Some(pins.data.as_str()) || l.attr("clear") != want_clear {
            bail!("cell {name}: latch group enable {:?} data_in {:?} clear {:?}, the registry's are {:?} {:?} {:?}", l.attr("enable"), l.attr("data_in"), l.attr("clear"), def.enable, pins.data, want_clear);
        }
        let q = c.group("pin", &pins.output).ok_or_else(|| anyhow!("cell {name}: no pin {}", pins.output))?;
        if q.attr("direction") != Some("output") || q.attr("function") != Some(def.function.as_str()) {
            bail!("cell {name}: pin {} is not an output of function {}", pins.output, def.function);
        }
        let arc = |rel: &str, ty: &str, sense: &str, tables: &[&str]| -> Result<()> {
            let t: Vec<&Group> = q.groups_named("timing").filter(|t| t.attr("related_pin") == Some(rel)).collect();
            if t.len() != 1 || t[0].attr("timing_type") != Some(ty) || t[0].attr("timing_sense") != Some(sense) {
                bail!("cell {name}: the arc {rel} -> {} is not one {ty} {sense} timing group", pins.output);
            }
            for n in tables {
                let g: Vec<&Group> = t[0].groups_named(n).collect();
                if g.len() != 1 {
                    bail!("cell {name}: the arc {rel} -> {} has {} {n} tables", pins.output, g.len());
                }
                g[0].table().with_context(|| format!("cell {name}: {rel} -> {} {n}", pins.output))?;
            }
            Ok(())
        };
        let all = ["cell_fall", "cell_rise", "fall_transition", "rise_transition"];
        arc(&pins.data, "combinational", "positive_unate", &all)?;
        arc(&pins.gate, pins.gate_arc_type(), "non_unate", &all)?;
        let n_arcs = q.groups_named("timing").count();
        if let Some((r, _)) = &pins.reset {
            arc(r, "clear", "positive_unate", &["cell_fall", "fall_transition"])?;
        }
        if n_arcs != 2 + pins.reset.is_some() as usize {
            bail!("cell {name}: pin {} has {n_arcs} timing groups", pins.output);
        }
        let check = |pin: &str, kind: crate::seq::CheckKind, tables: &[&str]| -> Result<()> {
            let p = c.group("pin", pin).ok_or_else(|| anyhow!("cell {name}: no pin {pin}"))?;
            let ty = pins.check_type(kind);
            let t: Vec<&Group> = p.groups_named("timing").filter(|t| t.attr("timing_type") == Some(ty.as_str())).collect();
            if t.len() != 1 || t[0].attr("related_pin") != Some(pins.gate.as_str()) {
                bail!("cell {name}: pin {pin} has no one {ty} check against {}", pins.gate);
            }
            for n in tables {
                let g: Vec<&Group> = t[0].groups_named(n).collect();
                if g.len() != 1 {
                    bail!("cell {name}: pin {pin}'s {ty} check has {} {n} tables", g.len());
                }
                g[0].table().with_context(|| format!("cell {name}: {pin} {ty} {n}"))?;
            }
            Ok(())
        };
        check(&pins.data, crate::seq::CheckKind::Setup, &["rise_constraint", "fall_constraint"])?;
        check(&pins.data, crate::seq::CheckKind::Hold, &["rise_constraint", "fall_constraint"])?;
        let want_checks = |pin: &str| c.group("pin", pin).map(|p| p.groups_named("timing").count()).unwrap_or(0);
        if want_checks(&pins.data) != 2 || want_checks(&pins.gate) != 0 {
            bail!("cell {name}: pin {} has {} timing groups and pin {} {} (2 and 0 expected)", pins.data, want_checks(&pins.data), pins.gate, want_checks(&pins.gate));
        }
        if let Some((r, _)) = &pins.reset {
            let release = if pins.reset_level(false) == Some(true) { "rise_constraint" } else { "fall_constraint" };
            check(r, crate::seq::CheckKind::Recovery, &[release])?;
            check(r, crate::seq::CheckKind::Removal, &[release])?;
            if want_checks(r) != 2 {
                bail!("cell {name}: pin {r} has {} timing groups (2 expected)", want_checks(r));
            }
        }
        for i in &def.inputs {
            let p = c.group("pin", i).ok_or_else(|| anyhow!("cell {name}: no pin {i}"))?;
            for a in ["capacitance", "rise_capacitance", "fall_capacitance"] {
                let v = p.num(a).with_context(|| format!("cell {name}"))?;
                if !(v > 0.0) {
                    bail!("cell {name}: pin {i} {a} {v} is not positive");
                }
            }
            if p.attr("clock") != Some(if *i == pins.gate { "true" } else { "false" }) {
                bail!("cell {name}: pin {i}'s clock attribute is {:?}", p.attr("clock"));
            }
        }
    }
    Ok(defs.len())
}

/// Check that a Liberty's timing and power tables use the specification's grid.
pub fn check_grid(lib: &Group, spec: &crate::spec::LibertySpec) -> Result<()> {
    fn walk(g: &Group, spec: &crate::spec::LibertySpec) -> Result<()> {
        if TIME_TABLES.contains(&g.name.as_str()) || g.name == "rise_power" || g.name == "fall_power" {
            let t = g.table()?;
            if t.index_1 != spec.input_transition || t.index_2 != spec.output_load {
                bail!("table {} (line {}) is not on the specification's grid", g.name, g.line);
            }
        }
        if CONSTRAINT_TABLES.contains(&g.name.as_str()) {
            let t = g.table()?;
            if t.index_1 != spec.input_transition || t.index_2 != spec.input_transition {
                bail!("table {} (line {}) is not on the specification's transition grid (both indexes)", g.name, g.line);
            }
        }
        for s in &g.groups {
            walk(s, spec)?;
        }
        Ok(())
    }
    walk(lib, spec)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spec::Spec;

    fn t(v: f64) -> Table {
        Table { index_1: vec![0.01, 0.05], index_2: vec![0.001, 0.003], values: vec![vec![v, v + 0.01], vec![v + 0.02, v + 0.04]] }
    }

    /// inv_x1 as a test library holds it, with a rising delay and a rising energy of its own.
    fn inv_cell(delay: f64, energy: f64) -> LogicCell {
        LogicCell {
            name: "inv_x1".into(),
            footprint: "lucil_inv".into(),
            area: 3.2844,
            input: "A".into(),
            output: "Y".into(),
            function: "(!A)".into(),
            negative_unate: true,
            cap_rise: 0.00216,
            cap_fall: 0.00215,
            max_transition: 1.5,
            max_capacitance: 0.04,
            leak_low: 0.0001,
            leak_high: 0.31,
            cell_rise: t(delay),
            cell_fall: t(0.03),
            rise_transition: t(0.04),
            fall_transition: t(0.05),
            rise_power: t(energy),
            fall_power: t(-0.009),
            starved: None,
        }
    }

    /// A tt library of these cells on the tests' 2 x 2 grid.
    fn library_of(logic: Vec<LogicCell>, ties: Vec<TieCell>, headers: Vec<HeaderCell>, physical: Vec<PhysicalCell>) -> Library {
        let spec = Spec::builtin().unwrap();
        let mut ls = spec.liberty.clone();
        ls.input_transition = vec![0.01, 0.05];
        ls.output_load = vec![0.001, 0.003];
        Library {
            name: "lucil_tt_027C_1v80".into(),
            corner: spec.corner("tt_027C_1v80").unwrap().clone(),
            spec: ls,
            default_max_transition: 1.5,
            logic,
            ties,
            headers,
            latches: vec![],
            physical,
        }
    }

    /// The text of [`library_of`].
    fn library(logic: Vec<LogicCell>, ties: Vec<TieCell>, headers: Vec<HeaderCell>, physical: Vec<PhysicalCell>) -> String {
        library_of(logic, ties, headers, physical).to_text().unwrap()
    }

    fn lib(delay: f64, energy: f64) -> String {
        library(
            vec![inv_cell(delay, energy)],
            vec![TieCell { name: "tiecase".into(), footprint: "lucil_tiecase".into(), area: 2.1896, output: "HI".into(), function: "1".into(), leakage: 0.0123 }],
            vec![],
            vec![PhysicalCell { name: "tap".into(), footprint: "lucil_tap".into(), area: 1.0948 }],
        )
    }

    fn cmp(committed: &str, regen: &str) -> Verdict {
        let mut s = Spec::builtin().unwrap().liberty;
        s.input_transition = vec![0.01, 0.05];
        s.output_load = vec![0.001, 0.003];
        compare(&parse(committed).unwrap(), &parse(regen).unwrap(), &s).unwrap()
    }

    #[test]
    fn written_liberty_reads_back() {
        let g = parse(&lib(0.02, 0.0137)).unwrap();
        let c = g.cell("inv_x1").unwrap();
        assert_eq!(c.num("area").unwrap(), 3.2844);
        let y = c.group("pin", "Y").unwrap();
        let tm = y.groups_named("timing").next().unwrap();
        assert_eq!(tm.attr("related_pin"), Some("A"));
        assert_eq!(tm.attr("timing_sense"), Some("negative_unate"));
        let cr = tm.groups_named("cell_rise").next().unwrap().table().unwrap();
        assert_eq!(cr.values[1][1], 0.06);
        assert!(g.cell("tap").unwrap().group("pin", "A").is_none());
        assert_eq!(g.attr("time_unit"), Some("1ns"));
        assert_eq!(g.num("slew_lower_threshold_pct_rise").unwrap(), 20.0);
        assert_eq!(g.num("slew_upper_threshold_pct_fall").unwrap(), 80.0);
        assert_eq!(g.num("input_threshold_pct_rise").unwrap(), 50.0);
        let v = cmp(&lib(0.02, 0.0137), &lib(0.02, 0.0137));
        assert!(v.pass(), "{:?}", v.misses);
        assert!(v.compared > 50);
    }

    #[test]
    fn a_tie_cell_reads_back_with_a_constant_output_and_no_arc() {
        let g = parse(&lib(0.02, 0.0137)).unwrap();
        let c = g.cell("tiecase").unwrap();
        assert_eq!(c.num("cell_leakage_power").unwrap(), 0.0123);
        assert_eq!(c.num("area").unwrap(), 2.1896);
        let pins: Vec<&Group> = c.groups_named("pin").collect();
        assert_eq!(pins.len(), 1, "one pin, no input");
        assert_eq!(pins[0].args[0], "HI");
        assert_eq!(pins[0].attr("direction"), Some("output"));
        assert_eq!(pins[0].attr("function"), Some("1"));
        assert!(pins[0].groups_named("timing").next().is_none());
        assert!(pins[0].groups_named("internal_power").next().is_none());
        let pg: Vec<&str> = c.groups_named("pg_pin").map(|x| x.args[0].as_str()).collect();
        assert_eq!(pg, ["VGND", "VNB", "VPB", "VPWR"]);
        // a changed leakage is a miss of the comparison
        let a = lib(0.02, 0.0137);
        let b = a.replacen("cell_leakage_power : 0.0123000000;", "cell_leakage_power : 0.0125000000;", 1);
        assert_ne!(a, b);
        assert!(!cmp(&b, &a).pass());
    }

    /// The writer and `check_leakage` (issue 13, item 8): a leakage that is zero, negative, not a
    /// number, or so small that it prints as zero fails, naming the cell and state; the least
    /// printed positive figure (1e-10 nW) passes. Each for a logic cell's two states and a tie
    /// cell's one.
    #[test]
    fn a_leakage_that_is_not_positive_fails_the_writer_and_the_check() {
        let build = |lo: f64, hi: f64, tie: f64| {
            let mut c = inv_cell(0.02, 0.0137);
            c.leak_low = lo;
            c.leak_high = hi;
            library_of(
                vec![c],
                vec![TieCell { name: "tiecase".into(), footprint: "lucil_tiecase".into(), area: 2.1896, output: "HI".into(), function: "1".into(), leakage: tie }],
                vec![],
                vec![],
            )
            .to_text()
        };
        let least = 1e-10;
        let ok = build(least, 0.31, least).unwrap();
        assert_eq!(check_leakage(&parse(&ok).unwrap()).unwrap(), 4);
        for bad in [0.0, -least, 4e-11, f64::NAN] {
            let e = format!("{:#}", build(bad, 0.31, 0.0123).unwrap_err());
            assert!(e.contains("inv_x1 with A low"), "{bad}: {e}");
            let e = format!("{:#}", build(0.0001, bad, 0.0123).unwrap_err());
            assert!(e.contains("inv_x1 with A high"), "{bad}: {e}");
            let e = format!("{:#}", build(0.0001, 0.31, bad).unwrap_err());
            assert!(e.contains("tiecase cell_leakage_power"), "{bad}: {e}");
        }
        // the check on a file: each entry edited in the text just past zero on each side
        let good = build(0.0001, 0.31, 0.0123).unwrap();
        for (from, what) in [
            ("cell_leakage_power : 0.0123000000;", "cell tiecase: cell_leakage_power"),
            ("cell_leakage_power : 0.1550500000;", "cell inv_x1: cell_leakage_power"),
            ("value : 0.0001000000;", "cell inv_x1: leakage_power when !A"),
            ("value : 0.3100000000;", "cell inv_x1: leakage_power when A"),
        ] {
            assert!(good.contains(from), "{from}");
            let name = from.split(" : ").next().unwrap();
            for (v, pass) in [("0.0000000001", true), ("0.0000000000", false), ("-0.0000000001", false)] {
                let t = good.replacen(from, &format!("{name} : {v};"), 1);
                let r = check_leakage(&parse(&t).unwrap());
                assert_eq!(r.is_ok(), pass, "{from} -> {v}: {r:?}");
                if let Err(e) = r {
                    assert!(format!("{e:#}").contains(what), "{e:#}");
                }
            }
        }
        // a cell with its states but no cell_leakage_power, or a value that is no number
        let t = good.replacen("        cell_leakage_power : 0.1550500000;\n", "", 1);
        assert_ne!(t, good);
        assert!(check_leakage(&parse(&t).unwrap()).is_err());
        assert!(check_leakage(&parse(&good.replacen("value : 0.0001000000;", "value : x;", 1)).unwrap()).is_err());
    }

    #[test]
    fn garbled_liberty_lines_fail() {
        let good = lib(0.02, 0.0137);
        for (from, to) in [
            ("time_unit : \"1ns\";", "time_unit : \"1ns\""),
            ("values(\"0.0200000000", "values(\"0.02x00000000"),
            ("cell (\"inv_x1\") {", "cell (\"inv_x1\") "),
            ("index_1(\"0.0100000000, 0.0500000000\");", "index_1(\"0.0100000000, 0.0500000000\""),
        ] {
            assert!(good.contains(from), "{from}");
            let bad = good.replacen(from, to, 1);
            let r = parse(&bad).and_then(|g| {
                let c = g.cell("inv_x1")?;
                let y = c.group("pin", "Y").ok_or_else(|| anyhow!("no Y"))?;
                y.groups_named("timing").next().ok_or_else(|| anyhow!("no timing"))?.groups_named("cell_rise").next().ok_or_else(|| anyhow!("x"))?.table()
            });
            assert!(r.is_err(), "garbled '{to}' was read");
        }
        assert!(parse("").is_err());
        assert!(parse(&good[..good.len() / 2]).is_err());
    }

    #[test]
    fn missing_or_extra_entries_fail() {
        let good = lib(0.02, 0.0137);
        let bad = good.replacen("            rise_capacitance : 0.0021600000;\n", "", 1);
        assert_ne!(good, bad);
        assert!(!cmp(&bad, &good).pass());
        assert!(!cmp(&good, &bad).pass());
    }

    #[test]
    fn time_figures_just_past_half_a_picosecond() {
        // 0.02 ns: 1 % is 0.2 ps, so 0.5 ps is the limit
        let r = lib(0.02, 0.0137);
        assert!(cmp(&lib(0.02049, 0.0137), &r).pass());
        assert!(!cmp(&lib(0.02051, 0.0137), &r).pass());
        assert!(cmp(&lib(0.01951, 0.0137), &r).pass());
        assert!(!cmp(&lib(0.01949, 0.0137), &r).pass());
    }

    #[test]
    fn time_figures_just_past_one_percent() {
        // 0.2 ns: 1 % is 2 ps, above 0.5 ps
        let r = lib(0.2, 0.0137);
        assert!(cmp(&lib(0.20199, 0.0137), &r).pass());
        assert!(!cmp(&lib(0.20201, 0.0137), &r).pass());
        assert!(cmp(&lib(0.19801, 0.0137), &r).pass());
        assert!(!cmp(&lib(0.19799, 0.0137), &r).pass());
    }

    #[test]
    fn energy_figures_just_past_one_percent_with_no_time_floor() {
        let r = lib(0.02, 0.0137);
        assert!(cmp(&lib(0.02, 0.0137 * 1.0099), &r).pass());
        assert!(!cmp(&lib(0.02, 0.0137 * 1.0101), &r).pass());
        assert!(cmp(&lib(0.02, 0.0137 * 0.9901), &r).pass());
        assert!(!cmp(&lib(0.02, 0.0137 * 0.9899), &r).pass());
    }

    #[test]
    fn within_both_terms() {
        assert!(within(1.0099, 1.0, 0.01, 0.0));
        assert!(!within(1.0101, 1.0, 0.01, 0.0));
        assert!(within(0.0104, 0.01, 0.01, 0.0005));
        assert!(!within(0.0106, 0.01, 0.01, 0.0005));
    }

    #[test]
    fn lookup_interpolates_inside_and_refuses_outside() {
        let tb = Table { index_1: vec![0.0, 1.0], index_2: vec![0.0, 2.0], values: vec![vec![1.0, 3.0], vec![2.0, 6.0]] };
        assert_eq!(tb.lookup(0.0, 0.0).unwrap(), 1.0);
        assert_eq!(tb.lookup(1.0, 2.0).unwrap(), 6.0);
        assert!((tb.lookup(0.5, 1.0).unwrap() - 3.0).abs() < 1e-12);
        assert!((tb.lookup(0.0, 1.0).unwrap() - 2.0).abs() < 1e-12);
        assert!(tb.lookup(1.1, 1.0).is_err());
        assert!(tb.lookup(0.5, -0.1).is_err());
        // rows are input transition, columns load: swapping them changes the answer
        assert!((tb.lookup(1.0, 0.0).unwrap() - 2.0).abs() < 1e-12);
        assert!((tb.lookup(0.0, 2.0).unwrap() - 3.0).abs() < 1e-12);
    }

    #[test]
    fn greatest_in_both_orders() {
        assert_eq!(greatest(&[0.0021, 0.0023]).unwrap(), 0.0023);
        assert_eq!(greatest(&[0.0023, 0.0021]).unwrap(), 0.0023);
        assert_eq!(greatest(&[-2.0, -1.0]).unwrap(), -1.0);
        assert_eq!(greatest(&[-1.0, -2.0]).unwrap(), -1.0);
        assert!(greatest(&[]).is_err());
        assert!(greatest(&[1.0, f64::NAN]).is_err());
    }

    /// A library with a starved stage (its VSTARVE pin) and the header, as `lucil liberty`
    /// writes them.
    fn starved_lib(vs_cap: f64, c2_cap: f64) -> String {
        let stage = LogicCell {
            name: "csinv_p1".into(),
            footprint: "lucil_csinv".into(),
            cap_rise: 0.0019,
            cap_fall: 0.0019,
            leak_low: 0.01,
            leak_high: 0.02,
            rise_transition: t(0.5),
            fall_power: t(-0.001),
            starved: Some(PinCap { name: "VSTARVE".into(), cap_rise: vs_cap, cap_fall: vs_cap * 1.01 }),
            ..inv_cell(0.3, 0.001)
        };
        let header = HeaderCell {
            name: "header".into(),
            footprint: "lucil_header".into(),
            area: 14.2324,
            inputs: vec![
                PinCap { name: "C0_B".into(), cap_rise: 0.0018, cap_fall: 0.0018 },
                PinCap { name: "C1_B".into(), cap_rise: 0.0035, cap_fall: 0.0035 },
                PinCap { name: "C2_B".into(), cap_rise: c2_cap, cap_fall: c2_cap },
            ],
            output: "VSTARVE".into(),
        };
        library(vec![stage], vec![], vec![header], vec![])
    }

    #[test]
    fn a_starved_stage_and_the_header_read_back_and_a_changed_pin_capacitance_is_a_miss() {
        let text = starved_lib(0.0007, 0.0068);
        let g = parse(&text).unwrap();
        let c = g.cell("csinv_p1").unwrap();
        let vs = c.group("pin", "VSTARVE").unwrap();
        assert_eq!(vs.attr("direction"), Some("input"));
        assert!(vs.groups_named("timing").next().is_none());
        assert_eq!(vs.num("rise_capacitance").unwrap(), 0.0007);
        assert_eq!(vs.num("fall_capacitance").unwrap(), 0.000707);
        assert_eq!(vs.num("capacitance").unwrap(), 0.0007035);
        let y = c.group("pin", "Y").unwrap();
        assert_eq!(y.groups_named("timing").next().unwrap().attr("related_pin"), Some("A"));
        let h = g.cell("header").unwrap();
        assert_eq!(h.attr("dont_use"), Some("true"));
        assert_eq!(h.num("area").unwrap(), 14.2324);
        let ins: Vec<&str> = h.groups_named("pin").filter(|p| p.attr("direction") == Some("input")).map(|p| p.args[0].as_str()).collect();
        assert_eq!(ins, ["C0_B", "C1_B", "C2_B"]);
        let out = h.group("pin", "VSTARVE").unwrap();
        assert_eq!(out.attr("direction"), Some("output"));
        assert!(out.attr("function").is_none() && out.groups.is_empty());
        let pg: Vec<&str> = h.groups_named("pg_pin").map(|x| x.args[0].as_str()).collect();
        assert_eq!(pg, ["VGND", "VNB", "VPB", "VPWR"]);
        let cmp = |a: &str, b: &str| {
            let mut s = Spec::builtin().unwrap().liberty;
            s.input_transition = vec![0.01, 0.05];
            s.output_load = vec![0.001, 0.003];
            compare(&parse(a).unwrap(), &parse(b).unwrap(), &s).unwrap()
        };
        assert!(cmp(&text, &text).pass());
        // each new entry type: 1 % is the limit
        assert!(cmp(&starved_lib(0.0007 * 1.0099, 0.0068), &text).pass());
        assert!(!cmp(&starved_lib(0.0007 * 1.0101, 0.0068), &text).pass());
        assert!(!cmp(&starved_lib(0.0007 * 0.9899, 0.0068), &text).pass());
        assert!(!cmp(&starved_lib(0.0007, 0.0068 * 1.0101), &text).pass());
        assert!(!cmp(&starved_lib(0.0007, 0.0068 * 0.9899), &text).pass());
        // dont_use removed, or the header's output given a function: misses
        assert!(!cmp(&text.replacen("        dont_use : true;\n", "", 1), &text).pass());
        assert!(!cmp(&text, &text.replacen("        dont_use : true;\n", "", 1)).pass());
    }

    #[test]
    fn off_grid_tables_fail_the_grid_check() {
        let spec = Spec::builtin().unwrap();
        let g = parse(&lib(0.02, 0.0137)).unwrap();
        assert!(check_grid(&g, &spec.liberty).is_err());
    }
}
