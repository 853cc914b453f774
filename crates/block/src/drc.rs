//! The DRC gate of the merged block GDS: Magic's full-style report (flow/block/drc_magic.tcl)
//! and the kit's KLayout deck (sky130A_mr.drc: its report database and its log).
//!
//! Magic passes when the report names the top cell with a non-empty box and its instances and
//! ends with `magic_drc_errors 0` (equal to the sum of its rule counts). KLayout passes when
//! the log shows that the FEOL, BEOL and OFFGRID sections ran, the report database is complete
//! (closing tag) for top cell lucil_block, and it holds no item.

use anyhow::{anyhow, bail, Context, Result};

pub const TOP: &str = "lucil_block";

/// Magic: the error count, after checking that the report is whole.
pub fn magic_errors(text: &str) -> Result<usize> {
    let mut top_ok = false;
    let mut sum = 0usize;
    let mut total = None;
    for l in text.lines() {
        let w: Vec<&str> = l.split_whitespace().collect();
        match w.first().copied() {
            Some("top") => {
                // top NAME bbox_lambda x0 y0 x1 y1 instances N
                if w.len() != 9 || w[1] != TOP || w[2] != "bbox_lambda" || w[7] != "instances" {
                    bail!("magic report: bad top line '{l}'");
                }
                let n: Vec<i64> = w[3..7]
                    .iter()
                    .map(|x| x.parse::<i64>())
                    .collect::<Result<_, _>>()
                    .context("magic report: bbox")?;
                let inst: i64 = w[8].parse().context("magic report: instances")?;
                if n[2] <= n[0] || n[3] <= n[1] || inst <= 0 {
                    bail!("magic report: top cell {TOP} is empty ({l})");
                }
                top_ok = true;
            }
            Some("rule") => {
                let c = w
                    .iter()
                    .position(|x| *x == "count")
                    .ok_or_else(|| anyhow!("magic report: rule line without count"))?;
                sum += w
                    .get(c + 1)
                    .ok_or_else(|| anyhow!("magic report: count cut"))?
                    .parse::<usize>()
                    .context("magic report: rule count")?;
            }
            Some("magic_drc_errors") => {
                if w.len() != 2 {
                    bail!("magic report: bad total line '{l}'");
                }
                total = Some(w[1].parse::<usize>().context("magic report: total")?);
            }
            _ => {}
        }
    }
    if !top_ok {
        bail!("magic report: no top line (the GDS was not read?)");
    }
    let t = total.ok_or_else(|| anyhow!("magic report: no magic_drc_errors line (cut short?)"))?;
    if t != sum {
        bail!("magic report: total {t} differs from the sum of its rules {sum}");
    }
    Ok(t)
}

/// KLayout: the item count of the report database, after checking the log and the database.
pub fn klayout_errors(lyrdb: &str, log: &str) -> Result<usize> {
    for s in ["FEOL section", "BEOL section", "OFFGRID-ANGLES section"] {
        if !log.lines().any(|l| l.trim() == s) {
            bail!("klayout log: '{s}' did not run (feol/beol/offgrid not set?)");
        }
    }
    if !lyrdb.contains("<report-database>") || !lyrdb.trim_end().ends_with("</report-database>") {
        bail!("klayout report: not a whole report database");
    }
    if !lyrdb.contains(&format!("<top-cell>{TOP}</top-cell>")) {
        bail!("klayout report: top cell is not {TOP}");
    }
    if !lyrdb.contains("<items") {
        bail!("klayout report: no items section");
    }
    Ok(lyrdb.matches("<item>").count())
}

#[cfg(test)]
mod tests {
    use super::*;

    const MAGIC_OK: &str = "# Magic 8.3 drc style drc(full)\ntop lucil_block bbox_lambda 0 0 100 200 instances 5\nmagic_drc_errors 0\n";
    const LOG_OK: &str =
        "DRC section\nFEOL section\nBEOL section\nFEOL section\nOFFGRID-ANGLES section\n";
    const DB_OK: &str = "<?xml?>\n<report-database>\n <top-cell>lucil_block</top-cell>\n <items>\n </items>\n</report-database>\n";

    #[test]
    fn clean_reports_pass() {
        assert_eq!(magic_errors(MAGIC_OK).unwrap(), 0);
        assert_eq!(klayout_errors(DB_OK, LOG_OK).unwrap(), 0);
    }

    #[test]
    fn one_error_is_counted() {
        let m = MAGIC_OK.replace(
            "magic_drc_errors 0",
            "rule \"li.3\" count 1\n  box 0 0 1 1\nmagic_drc_errors 1",
        );
        assert_eq!(magic_errors(&m).unwrap(), 1);
        let k = DB_OK.replace(" <items>\n", " <items>\n  <item>\n  </item>\n");
        assert_eq!(klayout_errors(&k, LOG_OK).unwrap(), 1);
    }

    #[test]
    fn missing_or_garbled_inputs_fail() {
        assert!(magic_errors("").is_err());
        assert!(magic_errors(&MAGIC_OK.replace("magic_drc_errors 0\n", "")).is_err());
        assert!(magic_errors(&MAGIC_OK.replace("0 0 100 200", "0 0 0 0")).is_err());
        assert!(magic_errors(&MAGIC_OK.replace(
            "magic_drc_errors 0",
            "magic_drc_errors 0\nrule \"x\" count 2"
        ))
        .is_err());
        assert!(klayout_errors("", LOG_OK).is_err());
        assert!(klayout_errors(DB_OK, "DRC section\n").is_err());
        assert!(klayout_errors(&DB_OK.replace("</report-database>\n", ""), LOG_OK).is_err());
        assert!(klayout_errors(&DB_OK.replace("lucil_block", "other"), LOG_OK).is_err());
    }
}
