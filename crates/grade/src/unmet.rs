//! The list of unmet figures: every inventory id of the specification not yet built and met,
//! and every failing case kept in `tests/known-misses.toml`.

use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeSet;
use std::path::Path;

#[derive(Debug, Clone, PartialEq)]
pub struct Entry {
    pub id: String,
    pub met: bool,
    pub why: String,
    pub proved_by: Vec<String>,
}

/// Inventory ids of the specification, in its order.
pub fn inventory_ids(spec_toml: &str) -> Result<Vec<String>> {
    let v: toml::Value = toml::from_str(spec_toml).context("parsing lucil-spec.toml")?;
    let inv = v.get("inventory").and_then(|i| i.as_array()).ok_or_else(|| anyhow!("lucil-spec.toml has no [[inventory]]"))?;
    let mut ids = Vec::new();
    for i in inv {
        let id = i.get("id").and_then(|x| x.as_str()).ok_or_else(|| anyhow!("an [[inventory]] entry has no id"))?;
        ids.push(id.to_string());
    }
    if ids.is_empty() {
        bail!("lucil-spec.toml lists no inventory");
    }
    Ok(ids)
}

/// The status of every id, checked against the inventory: each id exactly once, no others.
pub fn status(spec_toml: &str, status_toml: &str) -> Result<Vec<Entry>> {
    let ids = inventory_ids(spec_toml)?;
    let v: toml::Value = toml::from_str(status_toml).context("parsing spec/inventory-status.toml")?;
    let t = v.as_table().ok_or_else(|| anyhow!("inventory-status is not a table"))?;
    let known: BTreeSet<&str> = ids.iter().map(String::as_str).collect();
    for k in t.keys() {
        if !known.contains(k.as_str()) {
            bail!("inventory-status names '{k}', which the specification's inventory does not hold");
        }
    }
    let mut out = Vec::new();
    for id in &ids {
        let e = t.get(id).ok_or_else(|| anyhow!("inventory id '{id}' has no status"))?;
        let st = e.get("status").and_then(|s| s.as_str()).ok_or_else(|| anyhow!("'{id}': no status"))?;
        let proved_by: Vec<String> = e
            .get("proved_by")
            .and_then(|p| p.as_array())
            .map(|a| a.iter().filter_map(|x| x.as_str().map(String::from)).collect())
            .unwrap_or_default();
        let why = e.get("why").and_then(|s| s.as_str()).unwrap_or("").to_string();
        let met = match st {
            "met" => {
                if proved_by.is_empty() {
                    bail!("'{id}' is met but names no check that proves it");
                }
                true
            }
            "unmet" => {
                if why.trim().is_empty() {
                    bail!("'{id}' is unmet with no reason");
                }
                false
            }
            other => bail!("'{id}': status '{other}' is neither met nor unmet"),
        };
        out.push(Entry { id: id.clone(), met, why, proved_by });
    }
    Ok(out)
}

/// Failing cases kept in tests/known-misses.toml: (id, check, what fails).
pub fn known_misses(text: &str) -> Result<Vec<(String, String, String)>> {
    let v: toml::Value = toml::from_str(text).context("parsing tests/known-misses.toml")?;
    let arr = v.get("misses").and_then(|m| m.as_array()).ok_or_else(|| anyhow!("known-misses has no `misses` array"))?;
    let mut out = Vec::new();
    for m in arr {
        let g = |k: &str| m.get(k).and_then(|x| x.as_str()).map(String::from).ok_or_else(|| anyhow!("a known miss has no {k}"));
        out.push((g("id")?, g("check")?, g("what")?));
    }
    Ok(out)
}

/// Whether a named check exists: "crate/tests/file.rs::fn" or "crate/src/file.rs::fn" under
/// crates/, "make:target" among the Makefile and flow/*.mk, or "script:PATH", a script that
/// CI runs (such as .ci/run, whose last step fails past the specification's time limit).
pub fn check_exists(root: &Path, name: &str) -> Result<bool> {
    if let Some(file) = name.strip_prefix("script:") {
        return Ok(root.join(file).is_file());
    }
    if let Some(target) = name.strip_prefix("make:") {
        let mut files = vec![root.join("Makefile")];
        if let Ok(rd) = std::fs::read_dir(root.join("flow")) {
            for e in rd.flatten() {
                if e.path().extension().map(|x| x == "mk").unwrap_or(false) {
                    files.push(e.path());
                }
            }
        }
        for f in files {
            let text = std::fs::read_to_string(&f).unwrap_or_default();
            if text.lines().any(|l| l.split(':').next().map(|h| h.split_whitespace().any(|t| t == target)).unwrap_or(false) && !l.starts_with('\t') && l.contains(':')) {
                return Ok(true);
            }
        }
        return Ok(false);
    }
    let (file, func) = name.split_once("::").ok_or_else(|| anyhow!("check name '{name}' is neither FILE::FN nor make:TARGET"))?;
    let p = root.join("crates").join(file);
    let text = match std::fs::read_to_string(&p) {
        Ok(t) => t,
        Err(_) => return Ok(false),
    };
    Ok(text.lines().any(|l| l.trim_start().starts_with(&format!("fn {func}(")) || l.contains(&format!(" fn {func}("))))
}

/// The printed list: one line per unmet id and per known miss, then `unmet: N`.
pub fn render(entries: &[Entry], misses: &[(String, String, String)]) -> String {
    let mut s = String::new();
    let mut n = 0;
    for e in entries.iter().filter(|e| !e.met) {
        s.push_str(&format!("{}  # {}\n", e.id, e.why));
        n += 1;
    }
    for (id, check, what) in misses {
        s.push_str(&format!("case {id}  # fails: {what} ({check})\n"));
        n += 1;
    }
    s.push_str(&format!("unmet: {n}\n"));
    s
}

pub fn cli(root: &Path) -> Result<i32> {
    let spec = std::fs::read_to_string(root.join("spec/lucil-spec.toml")).context("reading spec/lucil-spec.toml")?;
    let st = std::fs::read_to_string(root.join("spec/inventory-status.toml")).context("reading spec/inventory-status.toml")?;
    let km = std::fs::read_to_string(root.join("tests/known-misses.toml")).context("reading tests/known-misses.toml")?;
    let entries = status(&spec, &st)?;
    for e in entries.iter().filter(|e| e.met) {
        for c in &e.proved_by {
            if !check_exists(root, c)? {
                bail!("'{}' is met by '{c}', which does not exist", e.id);
            }
        }
    }
    print!("{}", render(&entries, &known_misses(&km)?));
    Ok(0)
}
