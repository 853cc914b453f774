//! The KLayout XOR of diffusion, poly and met1 against every sky130_fd_sc_hd cell
//! (`flow/klayout/kit_xor.py`): no Lucil cell may equal a kit cell.

use anyhow::{anyhow, bail, Context, Result};
use std::path::{Path, PathBuf};
use std::process::Command;

#[derive(Debug, Clone, PartialEq)]
pub struct XorResult {
    /// (Lucil cell, kit cells it equals)
    pub per_cell: Vec<(String, Vec<String>)>,
    pub comparisons: usize,
}

impl XorResult {
    pub fn equal_pairs(&self) -> usize {
        self.per_cell.iter().map(|(_, k)| k.len()).sum()
    }
}

pub fn kit_gds() -> Result<PathBuf> {
    let pdk = std::env::var("PDK_ROOT").map_err(|_| anyhow!("PDK_ROOT is not set"))?;
    Ok(PathBuf::from(pdk).join("sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"))
}

/// Parse the script's report. Every Lucil cell must have its line and the totals line must
/// agree with them; anything else is an error, never a pass.
pub fn parse_report(text: &str, cells: &[String]) -> Result<XorResult> {
    let mut per_cell = Vec::new();
    let mut total: Option<(usize, usize)> = None;
    for line in text.lines() {
        if let Some(rest) = line.strip_prefix("kit_xor: ") {
            let f: Vec<&str> = rest.split_whitespace().collect();
            if f.len() < 5 || f[1] != "equal" || f[3] != "in" {
                bail!("unparsed kit_xor line: '{line}'");
            }
            total = Some((f[0].parse()?, f[4].parse()?));
        } else if let Some((cell, rest)) = line.split_once(": compared with ") {
            let (n, eq) = rest.split_once(" kit cells; equal to: ").ok_or_else(|| anyhow!("unparsed line: '{line}'"))?;
            let n: usize = n.parse().with_context(|| format!("unparsed count in '{line}'"))?;
            if n < 100 {
                bail!("{cell} was compared with only {n} kit cells");
            }
            let eqs = if eq == "none" { vec![] } else { eq.split(", ").map(String::from).collect() };
            per_cell.push((cell.to_string(), eqs));
        } else if !line.trim().is_empty() {
            bail!("unparsed kit_xor line: '{line}'");
        }
    }
    let (eq_total, comparisons) = total.ok_or_else(|| anyhow!("kit_xor report has no totals line"))?;
    for c in cells {
        if !per_cell.iter().any(|(n, _)| n == c) {
            bail!("kit_xor report has no line for {c}");
        }
    }
    let r = XorResult { per_cell, comparisons };
    if r.equal_pairs() != eq_total {
        bail!("kit_xor totals ({eq_total}) disagree with its lines ({})", r.equal_pairs());
    }
    Ok(r)
}

/// Run the XOR for `gds_files` (each holding a top cell named as the file).
pub fn run(root: &Path, gds_files: &[PathBuf], kit: &Path, report: &Path) -> Result<XorResult> {
    if gds_files.is_empty() {
        bail!("kit_xor: no Lucil cells given");
    }
    let py = std::env::var("PYTHON_EXE").map_err(|_| anyhow!("PYTHON_EXE is not set (the Python that has the klayout module)"))?;
    let _ = std::fs::remove_file(report);
    let log = report.with_extension("log");
    let code = lucil_signoff::tools::run_logged(
        Command::new(&py).arg(root.join("flow/klayout/kit_xor.py")).arg(kit).arg(report).args(gds_files),
        &log,
    )
    .with_context(|| format!("running {py}"))?;
    let code = Some(code);
    let text = std::fs::read_to_string(report).map_err(|_| {
        anyhow!("kit_xor wrote no report (exit {code:?}): see {}", log.display())
    })?;
    let cells: Vec<String> = gds_files.iter().map(|p| p.file_stem().unwrap().to_string_lossy().to_string()).collect();
    let r = parse_report(&text, &cells)?;
    match (code, r.equal_pairs()) {
        (Some(0), 0) | (Some(1), 1..) => Ok(r),
        _ => bail!("kit_xor exit {code:?} disagrees with its report ({} equal)", r.equal_pairs()),
    }
}

/// `lucil kitxor GDS...`: exit 0 only when no cell equals a kit cell.
pub fn cli(root: &Path, args: &[String]) -> Result<i32> {
    let mut files = Vec::new();
    let mut report = None;
    let mut it = args.iter().skip(1);
    while let Some(a) = it.next() {
        if a == "--report" {
            report = Some(PathBuf::from(it.next().context("--report needs a file")?));
        } else {
            files.push(PathBuf::from(a));
        }
    }
    let report = report.context("usage: lucil kitxor --report FILE GDS...")?;
    let r = run(root, &files, &kit_gds()?, &report)?;
    for (c, eq) in &r.per_cell {
        println!("{c}: {}", if eq.is_empty() { "equal to no kit cell".to_string() } else { format!("EQUAL to {}", eq.join(", ")) });
    }
    println!("kitxor: {} equal pair(s) in {} comparisons", r.equal_pairs(), r.comparisons);
    Ok(if r.equal_pairs() == 0 { 0 } else { 1 })
}
