//! The list of unmet figures: every inventory id of the specification not yet built and met,
//! and every failing case kept in `tests/known-misses.toml`.
//!
//! An id is met only by named checks that CI runs, each of one of three kinds, and resolved
//! against what runs, not against a word in a file:
//! - `test:CRATE/tests/FILE.rs::FN` or `test:CRATE/src/FILE.rs::FN`: a `#[test]` function that
//!   `cargo test --release --workspace --locked` runs (listed by the test binaries themselves,
//!   ignored tests left out);
//! - `make:TARGET`: a target that `make test` runs (`make -s print-test-targets`);
//! - `ci:STAGE`: a stage of `.ci/run` (`bash .ci/run --list-stages`).
//! Anything else, a name of a kind that does not resolve, or an entry that is not a string, is
//! an error.

use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeSet;
use std::path::Path;
use std::process::Command;

#[derive(Debug, Clone, PartialEq)]
pub struct Entry {
    pub id: String,
    pub met: bool,
    pub why: String,
    pub proved_by: Vec<String>,
}

/// Inventory ids of the specification, in its order (read by `lucil_geom::spec`).
pub fn inventory_ids(spec_toml: &str) -> Result<Vec<String>> {
    Ok(lucil_geom::spec::Spec::parse(spec_toml)?.inventory.iter().map(|i| i.id.clone()).collect())
}

/// The status of every id, checked against the inventory: each id exactly once, no others; a
/// met id names at least one check, each a string; an unmet id gives its reason; no other key.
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
        let e = t.get(id).and_then(|e| e.as_table()).ok_or_else(|| anyhow!("inventory id '{id}' has no status table"))?;
        for k in e.keys() {
            if !["status", "proved_by", "why"].contains(&k.as_str()) {
                bail!("'{id}': unknown key '{k}'");
            }
        }
        let st = e.get("status").and_then(|s| s.as_str()).ok_or_else(|| anyhow!("'{id}': no status"))?;
        let proved_by: Vec<String> = match e.get("proved_by") {
            None => vec![],
            Some(p) => p
                .as_array()
                .ok_or_else(|| anyhow!("'{id}': proved_by is not a list"))?
                .iter()
                .map(|x| x.as_str().map(String::from).ok_or_else(|| anyhow!("'{id}': proved_by holds {x}, which is not a check's name")))
                .collect::<Result<_>>()?,
        };
        let why = match e.get("why") {
            None => String::new(),
            Some(w) => w.as_str().ok_or_else(|| anyhow!("'{id}': why is not text"))?.to_string(),
        };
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

/// What CI runs, against which a proving name resolves.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Runs {
    /// `#[test]` functions that `cargo test --workspace` runs, as `CRATE/tests/FILE.rs::FN`
    /// for an integration test and `CRATE/src/MODULE/PATH.rs::FN` for a unit test.
    pub tests: BTreeSet<String>,
    /// Targets that `make test` runs.
    pub make_targets: BTreeSet<String>,
    /// Stages of `.ci/run`.
    pub ci_stages: BTreeSet<String>,
}

impl Runs {
    /// Ask cargo, make and `.ci/run` (from `root`) what they run.
    pub fn discover(root: &Path) -> Result<Runs> {
        Ok(Runs { tests: cargo_tests(root)?, make_targets: words_of(root, "make", &["-s", "--no-print-directory", "print-test-targets"])?, ci_stages: words_of(root, "bash", &[".ci/run", "--list-stages"])? })
    }

    /// Whether `name` is a check that CI runs; an error for a name of no known kind.
    pub fn resolves(&self, name: &str) -> Result<bool> {
        if let Some(t) = name.strip_prefix("test:") {
            if !t.contains("::") || !t.contains(".rs") {
                bail!("'{name}': a test is named test:CRATE/tests/FILE.rs::FN or test:CRATE/src/FILE.rs::FN");
            }
            return Ok(self.tests.contains(t));
        }
        if let Some(t) = name.strip_prefix("make:") {
            return Ok(self.make_targets.contains(t));
        }
        if let Some(s) = name.strip_prefix("ci:") {
            return Ok(self.ci_stages.contains(s));
        }
        bail!("'{name}' is of no known kind (test:, make: or ci:)")
    }
}

/// The whitespace-separated words that a command prints (it must exit 0 and print some).
fn words_of(root: &Path, prog: &str, args: &[&str]) -> Result<BTreeSet<String>> {
    let o = Command::new(prog).args(args).current_dir(root).output().with_context(|| format!("running {prog} {}", args.join(" ")))?;
    if !o.status.success() {
        bail!("{prog} {} exited with {}: {}", args.join(" "), o.status, String::from_utf8_lossy(&o.stderr));
    }
    let w: BTreeSet<String> = String::from_utf8_lossy(&o.stdout).split_whitespace().map(String::from).collect();
    if w.is_empty() {
        bail!("{prog} {} printed nothing", args.join(" "));
    }
    Ok(w)
}

/// The name of a listed test under its source file: `path::to::fn` of the binary built from
/// `src_path` (relative to crates/). An integration test's name is the file's plus `::FN`; a
/// unit test `a::b::tests::f` of `CRATE/src/lib.rs` is `CRATE/src/a/b.rs::f` (or
/// `CRATE/src/a/b/mod.rs::f`, both given), with the `tests` module left out.
pub fn test_names(src_rel: &str, listed: &str) -> Vec<String> {
    let segs: Vec<&str> = listed.split("::").collect();
    let (func, mods) = segs.split_last().map(|(f, m)| (*f, m.to_vec())).unwrap_or((listed, vec![]));
    let is_root = src_rel.ends_with("/src/lib.rs") || src_rel.ends_with("/src/main.rs");
    if !is_root {
        return vec![format!("{src_rel}::{func}")];
    }
    let krate = &src_rel[..src_rel.rfind('/').map(|i| i + 1).unwrap_or(0)];
    let mods: Vec<&str> = mods.into_iter().filter(|m| *m != "tests").collect();
    if mods.is_empty() {
        return vec![format!("{src_rel}::{func}")];
    }
    let p = mods.join("/");
    vec![format!("{krate}{p}.rs::{func}"), format!("{krate}{p}/mod.rs::{func}")]
}

/// Every test that `cargo test --release --workspace --locked` runs: the test binaries come from
/// cargo's own build plan (`--no-run --message-format=json`), and each lists its tests
/// (`--list`, less those `--list --ignored` names).
fn cargo_tests(root: &Path) -> Result<BTreeSet<String>> {
    let o = Command::new("cargo")
        .args(["test", "--release", "--workspace", "--locked", "--no-run", "--message-format=json"])
        .current_dir(root)
        .output()
        .context("running cargo test --no-run")?;
    if !o.status.success() {
        bail!("cargo test --no-run failed: {}", String::from_utf8_lossy(&o.stderr));
    }
    let crates = root.join("crates").canonicalize()?;
    let mut out = BTreeSet::new();
    let mut binaries = 0;
    for line in String::from_utf8_lossy(&o.stdout).lines() {
        let v: serde_json::Value = match serde_json::from_str(line) {
            Ok(v) => v,
            Err(_) => continue, // cargo prints a few lines that are not JSON messages
        };
        if v["reason"] != "compiler-artifact" || v["profile"]["test"] != true {
            continue;
        }
        let exe = v["executable"].as_str().ok_or_else(|| anyhow!("a test artifact without an executable: {line}"))?;
        let src = v["target"]["src_path"].as_str().ok_or_else(|| anyhow!("a test artifact without src_path"))?;
        let src_rel = Path::new(src)
            .strip_prefix(&crates)
            .with_context(|| format!("{src} is not under crates/"))?
            .to_string_lossy()
            .to_string();
        let list = |ignored: bool| -> Result<Vec<String>> {
            let mut c = Command::new(exe);
            c.arg("--list").current_dir(root);
            if ignored {
                c.arg("--ignored");
            }
            let o = c.output().with_context(|| format!("running {exe} --list"))?;
            if !o.status.success() {
                bail!("{exe} --list exited with {}", o.status);
            }
            Ok(String::from_utf8_lossy(&o.stdout).lines().filter_map(|l| l.strip_suffix(": test")).map(String::from).collect())
        };
        let ignored: BTreeSet<String> = list(true)?.into_iter().collect();
        for t in list(false)? {
            if !ignored.contains(&t) {
                out.extend(test_names(&src_rel, &t));
            }
        }
        binaries += 1;
    }
    if binaries == 0 || out.is_empty() {
        bail!("cargo named no test binary, or they list no test");
    }
    Ok(out)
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

/// Every proving name of every met id that does not resolve (empty when all do).
pub fn unresolved(entries: &[Entry], runs: &Runs) -> Result<Vec<String>> {
    let mut bad = Vec::new();
    for e in entries.iter().filter(|e| e.met) {
        for c in &e.proved_by {
            if !runs.resolves(c).with_context(|| format!("'{}'", e.id))? {
                bad.push(format!("'{}' is met by '{c}', which CI does not run", e.id));
            }
        }
    }
    Ok(bad)
}

/// `lucil unmet [--status FILE]`: the list, after every proving name resolved against what CI
/// runs; one that does not resolve is an error (exit 1).
pub fn cli(root: &Path, args: &[String]) -> Result<i32> {
    let status_path = match (args.get(1).map(String::as_str), args.get(2)) {
        (None, _) => root.join("spec/inventory-status.toml"),
        (Some("--status"), Some(p)) => std::path::PathBuf::from(p),
        _ => bail!("usage: lucil unmet [--status FILE]"),
    };
    let spec = std::fs::read_to_string(root.join("spec/lucil-spec.toml")).context("reading spec/lucil-spec.toml")?;
    let st = std::fs::read_to_string(&status_path).with_context(|| format!("reading {}", status_path.display()))?;
    let km = std::fs::read_to_string(root.join("tests/known-misses.toml")).context("reading tests/known-misses.toml")?;
    let entries = status(&spec, &st)?;
    let bad = unresolved(&entries, &Runs::discover(root)?)?;
    if !bad.is_empty() {
        bail!("{}", bad.join("; "));
    }
    print!("{}", render(&entries, &known_misses(&km)?));
    Ok(0)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn runs() -> Runs {
        Runs {
            tests: ["grade/tests/kitxor_unmet.rs::no_lucil_cell_equals_a_kit_cell", "geom/src/rules.rs::builtin_table_parses_and_holds_kit_names"]
                .iter()
                .map(|s| s.to_string())
                .collect(),
            make_targets: ["drc", "lvs"].iter().map(|s| s.to_string()).collect(),
            ci_stages: ["test", "time-limit"].iter().map(|s| s.to_string()).collect(),
        }
    }

    #[test]
    fn names_resolve_only_against_what_runs() {
        let r = runs();
        assert!(r.resolves("test:grade/tests/kitxor_unmet.rs::no_lucil_cell_equals_a_kit_cell").unwrap());
        assert!(r.resolves("make:drc").unwrap());
        assert!(r.resolves("ci:time-limit").unwrap());
        // A word of the Makefile that `make test` does not run, a function that is no test, a
        // stage that is not CI's: each does not resolve.
        assert!(!r.resolves("make:Lucil").unwrap());
        assert!(!r.resolves("test:grade/src/unmet.rs::render").unwrap());
        assert!(!r.resolves("ci:install-everything").unwrap());
        // Names of no known kind are errors.
        assert!(r.resolves("script:.ci/run").is_err());
        assert!(r.resolves("grade/tests/kitxor_unmet.rs::no_lucil_cell_equals_a_kit_cell").is_err());
        assert!(r.resolves("test:no_file_named").is_err());
    }

    #[test]
    fn unit_test_names_map_to_their_module_files() {
        assert_eq!(test_names("geom/src/lib.rs", "rules::tests::builtin"), ["geom/src/rules.rs::builtin", "geom/src/rules/mod.rs::builtin"]);
        assert_eq!(test_names("geom/src/lib.rs", "tests::x"), ["geom/src/lib.rs::x"]);
        assert_eq!(test_names("block/tests/sta_gate.rs", "a_case"), ["block/tests/sta_gate.rs::a_case"]);
        assert_eq!(test_names("lucil/src/main.rs", "spec::tests::y"), ["lucil/src/spec.rs::y", "lucil/src/spec/mod.rs::y"]);
    }

    #[test]
    fn a_non_string_entry_or_an_unknown_key_fails() {
        let spec = lucil_geom::spec::SPEC_TOML;
        let ids = inventory_ids(spec).unwrap();
        let mut st = String::new();
        for id in &ids {
            st.push_str(&format!("[\"{id}\"]\nstatus = \"unmet\"\nwhy = \"x\"\n"));
        }
        assert!(status(spec, &st).is_ok());
        let first = &ids[0];
        let met = |proof: &str| st.replacen(&format!("[\"{first}\"]\nstatus = \"unmet\"\nwhy = \"x\"\n"), &format!("[\"{first}\"]\nstatus = \"met\"\nproved_by = {proof}\n"), 1);
        assert!(status(spec, &met("[\"make:drc\"]")).is_ok());
        assert!(status(spec, &met("[\"make:Lucil\", 42]")).is_err(), "42 is no check's name");
        assert!(status(spec, &met("\"make:drc\"")).is_err(), "not a list");
        assert!(status(spec, &met("[]")).is_err(), "met by nothing");
        let extra = st.replacen("why = \"x\"\n", "why = \"x\"\nproved_bye = [\"make:drc\"]\n", 1);
        assert!(status(spec, &extra).is_err(), "an unknown key");
        // Each fake of the old reader: resolved against what runs, none is met.
        let e = status(spec, &met("[\"make:Lucil\"]")).unwrap();
        assert_eq!(unresolved(&e, &runs()).unwrap().len(), 1);
        let e = status(spec, &met("[\"test:grade/src/unmet.rs::render\"]")).unwrap();
        assert_eq!(unresolved(&e, &runs()).unwrap().len(), 1);
        let e = status(spec, &met("[\"script:README.md\"]")).unwrap();
        assert!(unresolved(&e, &runs()).is_err());
    }
}
