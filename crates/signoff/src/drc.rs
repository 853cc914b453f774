//! DRC with the kit's two decks: Magic's `drc(full)` style (sky130A.magicrc) and KLayout's
//! `sky130A_mr.drc`. Each run writes a short text report into the output folder and gives
//! per-rule counts and a verdict. The verdict passes only on zero errors from a run that is
//! shown to have checked the whole cell; any doubt is a failure with its reason.

use crate::layout::{check_gds, check_magic_bbox};
use crate::tools::{self, absolute, out_dir, run_logged, MagicResult};
use anyhow::{bail, Context, Result};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::Command;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Deck {
    Magic,
    Klayout,
}

impl Deck {
    pub fn name(self) -> &'static str {
        match self {
            Deck::Magic => "magic",
            Deck::Klayout => "klayout",
        }
    }
}

/// One rule's count of error markers.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct RuleCount {
    /// The kit's rule name (`li.3`), or the whole message where Magic gives none.
    pub rule: String,
    pub message: String,
    pub count: usize,
}

#[derive(Debug, Clone)]
pub struct DrcResult {
    pub deck: Deck,
    pub top: String,
    pub rules: Vec<RuleCount>,
    pub total: usize,
    /// Why the run cannot be judged (tool failed, section missing, report absent...). A result
    /// with a problem fails whatever its count.
    pub problem: Option<String>,
    pub report: PathBuf,
    /// The rule file that ran (Magic's magicrc, KLayout's deck), as given or found in the kit;
    /// None when the run stopped before one was found.
    pub ran: Option<PathBuf>,
}

impl DrcResult {
    pub fn pass(&self) -> bool {
        self.problem.is_none() && self.total == 0
    }
    pub fn count(&self, rule: &str) -> usize {
        self.rules.iter().filter(|r| r.rule == rule).map(|r| r.count).sum()
    }
    pub fn verdict_line(&self) -> String {
        match (&self.problem, self.total) {
            (Some(p), _) => format!("drc {} {}: FAIL (not judged: {p})", self.deck.name(), self.top),
            (None, 0) => format!("drc {} {}: PASS (0 errors)", self.deck.name(), self.top),
            (None, n) => format!("drc {} {}: FAIL ({n} errors in {} rules)", self.deck.name(), self.top, self.rules.len()),
        }
    }
    pub fn text(&self) -> String {
        let mut s = String::new();
        let _ = writeln!(s, "# Lucil DRC report: deck {}, top cell {}", self.deck.name(), self.top);
        let ran = match &self.ran {
            Some(p) => crate::tools::shown(p),
            None => "none (the run stopped before a deck was found)".to_string(),
        };
        match self.deck {
            Deck::Magic => {
                let _ = writeln!(s, "# Magic with {ran}, drc style drc(full), drc euclidean on; count = error boxes");
            }
            Deck::Klayout => {
                let _ = writeln!(s, "# KLayout with the deck {ran}, feol, beol, offgrid on; count = report items");
            }
        }
        for r in &self.rules {
            let _ = writeln!(s, "rule {} {} {}", r.rule, r.count, r.message);
        }
        let _ = writeln!(s, "total {}", self.total);
        if let Some(p) = &self.problem {
            let _ = writeln!(s, "problem {p}");
        }
        let _ = writeln!(s, "{}", self.verdict_line());
        s
    }
}

/// The rule name in Magic's message: the last "(...)" group, e.g. "... < 0.17um (li.3)".
pub fn magic_rule_name(msg: &str) -> String {
    let m = msg.trim();
    if m.ends_with(')') {
        if let Some(i) = m.rfind('(') {
            let inner = &m[i + 1..m.len() - 1];
            if !inner.is_empty() && !inner.contains(' ') {
                return inner.to_string();
            }
        }
    }
    m.to_string()
}

fn finish(mut r: DrcResult, out: &Path) -> Result<DrcResult> {
    let p = out.join(format!("{}.{}_drc.txt", r.top, r.deck.name()));
    std::fs::write(&p, r.text()).with_context(|| format!("writing {}", p.display()))?;
    r.report = p;
    Ok(r)
}

fn failed(deck: Deck, top: &str, why: String, ran: Option<PathBuf>, out: &Path) -> Result<DrcResult> {
    finish(DrcResult { deck, top: top.to_string(), rules: vec![], total: 0, problem: Some(why), report: PathBuf::new(), ran }, out)
}

/// Magic DRC of `top` in `gds`, results in `out`.
pub fn magic(gds: &Path, top: &str, out: &Path) -> Result<DrcResult> {
    let out = out_dir(out)?;
    match magic_inner(gds, top, &out) {
        Ok(r) => finish(r, &out),
        Err(e) => failed(Deck::Magic, top, format!("{e:#}"), tools::magicrc().ok(), &out),
    }
}

fn magic_inner(gds: &Path, top: &str, out: &Path) -> Result<DrcResult> {
    let info = check_gds(gds, top)?;
    let gds = absolute(gds)?;
    let r = tools::run_magic(
        out,
        "drc.tcl",
        &[("LUCIL_GDS", gds.to_string_lossy().to_string()), ("LUCIL_TOP", top.to_string())],
        &format!("{top}.drc"),
    )?;
    r.check_no_kit_cells()?;
    check_magic_bbox(&info, &r.bbox_nm()?)?;
    let (rules, total) = magic_counts(&r)?;
    Ok(DrcResult { deck: Deck::Magic, top: top.to_string(), rules, total, problem: None, report: PathBuf::new(), ran: Some(tools::magicrc()?) })
}

/// The rule counts and total of a drc.tcl result: the log confirms the drc(full) style, every
/// RULE line's count parses, and the TOTAL is there and equals the sum of the rules' counts.
pub fn magic_counts(r: &MagicResult) -> Result<(Vec<RuleCount>, usize)> {
    if !r.log.contains("DRC style is now \"drc(full)\"") {
        bail!("Magic did not confirm the drc(full) style");
    }
    let mut rules = Vec::new();
    for v in r.all("RULE") {
        let (n, msg) = v.split_once(' ').unwrap_or((v, ""));
        let count: usize = n.parse().with_context(|| format!("unparsed Magic rule line: {v}"))?;
        rules.push(RuleCount { rule: magic_rule_name(msg), message: msg.to_string(), count });
    }
    let total: usize = r.get("TOTAL").context("Magic reported no total")?.trim().parse().context("Magic's total does not parse")?;
    let sum: usize = rules.iter().map(|r| r.count).sum();
    if sum != total {
        bail!("Magic's rule counts ({sum}) and total ({total}) differ");
    }
    Ok((rules, total))
}

/// The sections of the kit's KLayout deck that must have run (it logs each).
pub const KLAYOUT_SECTIONS: [&str; 3] = ["FEOL section", "BEOL section", "OFFGRID-ANGLES section"];

/// KLayout DRC of `top` in `gds` with the kit's deck (or `deck`, a copy of it), results in `out`.
pub fn klayout(gds: &Path, top: &str, out: &Path, deck: Option<&Path>) -> Result<DrcResult> {
    let out = out_dir(out)?;
    match klayout_inner(gds, top, &out, deck) {
        Ok(r) => finish(r, &out),
        Err(e) => {
            let ran = match deck {
                Some(d) => absolute(d).ok(),
                None => tools::klayout_deck().ok(),
            };
            failed(Deck::Klayout, top, format!("{e:#}"), ran, &out)
        }
    }
}

fn klayout_inner(gds: &Path, top: &str, out: &Path, deck: Option<&Path>) -> Result<DrcResult> {
    check_gds(gds, top)?;
    let gds = absolute(gds)?;
    let deck = match deck {
        Some(d) => {
            if !d.is_file() {
                bail!("the deck {} does not exist", d.display());
            }
            absolute(d)?
        }
        None => tools::klayout_deck()?,
    };
    // An absolute report path: a relative one is taken from the GDS's folder by the deck.
    let report = out.join(format!("{top}.klayout.lyrdb"));
    let log = out.join(format!("{top}.klayout.log"));
    let _ = std::fs::remove_file(&report);
    let mut cmd = Command::new("klayout");
    cmd.current_dir(out).arg("-b").arg("-r").arg(&deck);
    for (k, v) in [
        ("input", gds.to_string_lossy().to_string()),
        ("top_cell", top.to_string()),
        ("report", report.to_string_lossy().to_string()),
        ("feol", "true".into()),
        ("beol", "true".into()),
        ("offgrid", "true".into()),
        ("thr", "2".into()),
    ] {
        cmd.arg("-rd").arg(format!("{k}={v}"));
    }
    let code = run_logged(&mut cmd, &log)?;
    let log_text = tools::read_log(&log)?;
    if code != 0 {
        bail!("KLayout exited with {code} (log {})", log.display());
    }
    check_klayout_log(&log_text).with_context(|| format!("log {}", log.display()))?;
    let text = std::fs::read_to_string(&report).with_context(|| format!("KLayout wrote no report {}", report.display()))?;
    let rules = klayout_counts(&text, top).with_context(|| format!("report {}", report.display()))?;
    let total = rules.iter().map(|r| r.count).sum();
    Ok(DrcResult { deck: Deck::Klayout, top: top.to_string(), rules, total, problem: None, report: PathBuf::new(), ran: Some(deck) })
}

/// The deck's log must show each section and the deck's last line, and no error.
pub fn check_klayout_log(log: &str) -> Result<()> {
    for s in KLAYOUT_SECTIONS {
        if !log.lines().any(|l| l.trim() == s) {
            bail!("the KLayout deck's \"{s}\" did not run");
        }
    }
    if !log.lines().any(|l| l.starts_with("release ")) {
        bail!("the KLayout deck did not reach its end (no \"release\" line)");
    }
    if let Some(l) = log.lines().find(|l| l.contains("ERROR") || l.starts_with("Error") || l.contains("error:")) {
        bail!("KLayout reported an error: {l}");
    }
    Ok(())
}

fn tag_text<'a>(block: &'a str, tag: &str) -> Option<&'a str> {
    let open = format!("<{tag}>");
    let close = format!("</{tag}>");
    let i = block.find(&open)? + open.len();
    let j = block[i..].find(&close)? + i;
    Some(&block[i..j])
}

/// Parse a KLayout report database: its top cell and the count of items per category.
/// A document that is not a whole report database is an error.
pub fn parse_lyrdb(text: &str) -> Result<(String, Vec<RuleCount>)> {
    let t = text.trim();
    if !t.starts_with("<?xml") || !t.contains("<report-database>") || !t.ends_with("</report-database>") {
        bail!("not a whole KLayout report database");
    }
    let top = tag_text(t, "top-cell").map(str::trim).filter(|s| !s.is_empty()).ok_or_else(|| anyhow::anyhow!("the report names no top cell"))?;
    // Category descriptions, by name.
    let mut descr: Vec<(String, String)> = Vec::new();
    let head = &t[..t.find("<items").unwrap_or(t.len())];
    {
        for c in head.split("<category>").skip(1) {
            if let (Some(n), d) = (tag_text(c, "name"), tag_text(c, "description")) {
                descr.push((n.trim().to_string(), d.unwrap_or("").trim().to_string()));
            }
        }
    }
    let items_start = t.rfind("<items>").ok_or_else(|| anyhow::anyhow!("the report has no item list"))?;
    let items_end = t.rfind("</items>").ok_or_else(|| anyhow::anyhow!("the report's item list is not closed"))?;
    if items_end < items_start {
        bail!("the report's item list is malformed");
    }
    let items = &t[items_start + "<items>".len()..items_end];
    let opens = items.matches("<item>").count();
    let closes = items.matches("</item>").count();
    if opens != closes {
        bail!("the report's items are malformed ({opens} opened, {closes} closed)");
    }
    let mut rules: Vec<RuleCount> = Vec::new();
    for it in items.split("<item>").skip(1) {
        let cat = tag_text(it, "category").ok_or_else(|| anyhow::anyhow!("a report item has no category"))?;
        let name = cat.trim().trim_matches('\'').to_string();
        if name.is_empty() {
            bail!("a report item has an empty category");
        }
        match rules.iter_mut().find(|r| r.rule == name) {
            Some(r) => r.count += 1,
            None => {
                let message = descr.iter().find(|(n, _)| *n == name).map(|(_, d)| d.clone()).unwrap_or_default();
                rules.push(RuleCount { rule: name, message, count: 1 });
            }
        }
    }
    Ok((top.to_string(), rules))
}

/// The rule counts of a KLayout report database, which must be whole and name `top`.
pub fn klayout_counts(lyrdb: &str, top: &str) -> Result<Vec<RuleCount>> {
    let (rep_top, rules) = parse_lyrdb(lyrdb)?;
    if rep_top != top {
        bail!("the report's top cell is {rep_top}, not {top}");
    }
    Ok(rules)
}

/// Print a result's rule counts and verdict line; exit code 0 only on a pass.
pub fn print(r: &DrcResult) -> i32 {
    for rc in &r.rules {
        println!("  {:<12} {:>5}  {}", rc.rule, rc.count, rc.message);
    }
    println!("  report: {}", r.report.display());
    println!("{}", r.verdict_line());
    if r.pass() {
        0
    } else {
        1
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const REPORT: &str = r#"<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>SKY130 DRC runset</description>
 <top-cell>t</top-cell>
 <categories>
  <category>
   <name>li.3</name>
   <description>li.3 : min. li spacing : 0.17um</description>
   <categories>
   </categories>
  </category>
 </categories>
 <cells>
 </cells>
 <items>
  <item>
   <tags/>
   <category>'li.3'</category>
   <cell>t</cell>
   <visited>false</visited>
   <multiplicity>1</multiplicity>
  </item>
 </items>
</report-database>
"#;

    #[test]
    fn lyrdb_counts_items_by_category() {
        let (top, rules) = parse_lyrdb(REPORT).unwrap();
        assert_eq!(top, "t");
        assert_eq!(rules.len(), 1);
        assert_eq!(rules[0].rule, "li.3");
        assert_eq!(rules[0].count, 1);
        assert!(rules[0].message.contains("0.17"));
    }

    #[test]
    fn garbled_or_cut_lyrdb_is_an_error() {
        assert!(parse_lyrdb("").is_err());
        assert!(parse_lyrdb("not xml at all").is_err());
        // Cut short: the document's end is missing.
        assert!(parse_lyrdb(&REPORT[..REPORT.len() / 2]).is_err());
        // An item without its close tag.
        let bad = REPORT.replacen("</item>", "", 1);
        assert!(parse_lyrdb(&bad).is_err());
    }

    #[test]
    fn klayout_log_needs_every_section_and_the_end() {
        let full = "DRC section\nFEOL section\nBEOL section\nFEOL section\nOFFGRID-ANGLES section\nrelease 2024\n";
        assert!(check_klayout_log(full).is_ok());
        for s in KLAYOUT_SECTIONS {
            let cut: String = full.lines().filter(|l| *l != s).map(|l| format!("{l}\n")).collect();
            assert!(check_klayout_log(&cut).is_err(), "{s}");
        }
        assert!(check_klayout_log(&full.replace("release 2024\n", "")).is_err());
        assert!(check_klayout_log(&format!("{full}ERROR: something\n")).is_err());
    }

    #[test]
    fn klayout_counts_need_the_top_cell() {
        assert_eq!(klayout_counts(REPORT, "t").unwrap()[0].count, 1);
        assert!(klayout_counts(REPORT, "lucil_block").is_err());
        let clean = REPORT.replace(&REPORT[REPORT.find("  <item>").unwrap()..REPORT.find(" </items>").unwrap()], "");
        assert!(klayout_counts(&clean, "t").unwrap().is_empty());
    }

    const STYLE: &str = "DRC style is now \"drc(full)\"\n";

    #[test]
    fn magic_counts_need_a_total_equal_to_the_rules() {
        let r = |text: &str, log: &str| magic_counts(&MagicResult::parse(text, log.to_string()));
        assert_eq!(r("BBOX 0 0 10 10\nTOTAL 0\nDONE\n", STYLE).unwrap().1, 0);
        let (rules, total) = r("RULE 1 Local interconnect spacing < 0.17um (li.3)\nTOTAL 1\nDONE\n", STYLE).unwrap();
        assert_eq!((rules[0].rule.as_str(), rules[0].count, total), ("li.3", 1, 1));
        // No total (cut short), a total other than the sum, a count that does not parse, and a
        // run whose log does not confirm drc(full).
        assert!(r("RULE 1 x (li.3)\nDONE\n", STYLE).is_err());
        assert!(r("TOTAL 0\nRULE 2 x (li.3)\nDONE\n", STYLE).is_err());
        assert!(r("RULE two x (li.3)\nTOTAL 2\nDONE\n", STYLE).is_err());
        assert!(r("TOTAL zero\nDONE\n", STYLE).is_err());
        assert!(r("TOTAL 0\nDONE\n", "").is_err());
    }

    #[test]
    fn magic_rule_names() {
        assert_eq!(magic_rule_name("Local interconnect spacing < 0.17um (li.3)"), "li.3");
        assert_eq!(magic_rule_name("All nwells must contain metal-connected N+ taps (nwell.4)"), "nwell.4");
        assert_eq!(magic_rule_name("no rule name here"), "no rule name here");
    }
}
