//! Every file under `patches/` is a planted fault or a just-inside test edit, applied by the
//! tests to copies: its first line says so, it holds a diff, and a test or a make fragment of
//! the tree names it (so that it is applied, not just kept).

use lucil_testsupport::repo_root;
use std::path::{Path, PathBuf};

/// Every file under `dir`, recursively.
fn files(dir: &Path) -> Vec<PathBuf> {
    let mut out = Vec::new();
    for e in std::fs::read_dir(dir).unwrap_or_else(|e| panic!("reading {}: {e}", dir.display())) {
        let p = e.unwrap().path();
        if p.is_dir() {
            out.extend(files(&p));
        } else {
            out.push(p);
        }
    }
    out.sort();
    out
}

/// What a patch's first line must say: a deliberate test bug, or a deliberate test edit that is
/// not a bug (a just-inside case).
fn header_fault(text: &str) -> Option<String> {
    let first = text.lines().next().unwrap_or("").to_ascii_lowercase();
    if first.contains("deliberate test bug") {
        return None;
    }
    if first.contains("deliberate test edit") {
        // the just-inside case says in its opening prose that it is not a bug
        let prose: String = text.lines().take_while(|l| !l.starts_with("--- ")).collect::<Vec<_>>().join(" ").to_ascii_lowercase();
        return if prose.contains("not a bug") { None } else { Some("a deliberate test edit that does not say it is not a bug".into()) };
    }
    Some(format!("first line does not say it is a deliberate test bug or edit: '{}'", text.lines().next().unwrap_or("")))
}

/// The text of every test and make fragment that may apply a patch.
fn appliers() -> String {
    let root = repo_root();
    let mut s = String::new();
    for p in files(&root.join("crates")).into_iter().chain(files(&root.join("flow"))) {
        if matches!(p.extension().and_then(|e| e.to_str()), Some("rs") | Some("mk") | Some("toml")) {
            s.push_str(&std::fs::read_to_string(&p).unwrap());
        }
    }
    s
}

#[test]
fn every_patch_says_first_that_it_is_a_deliberate_test_bug_and_is_applied() {
    let dir = repo_root().join("patches");
    let all = files(&dir);
    assert!(all.len() >= 14, "found {} patches", all.len());
    let users = appliers();
    let mut faults = Vec::new();
    for p in &all {
        let name = p.file_name().unwrap().to_string_lossy().to_string();
        let text = std::fs::read_to_string(p).unwrap_or_else(|e| panic!("{name}: {e}"));
        if !name.ends_with(".patch") {
            faults.push(format!("{name}: not a .patch file"));
        }
        if let Some(f) = header_fault(&text) {
            faults.push(format!("{name}: {f}"));
        }
        if !text.lines().any(|l| l.starts_with("--- ")) || !text.lines().any(|l| l.starts_with("@@ ")) {
            faults.push(format!("{name}: holds no unified diff"));
        }
        if !users.contains(&name) {
            faults.push(format!("{name}: no test or make fragment names it"));
        }
    }
    assert!(faults.is_empty(), "{faults:#?}");
}

#[test]
fn a_header_that_does_not_declare_the_bug_fails() {
    assert!(header_fault("Deliberate test bug: x\n--- a\n").is_none());
    assert!(header_fault("DELIBERATE TEST BUG: x\n").is_none());
    assert!(header_fault("Deliberate test edit, just inside: not a bug.\n--- a\n").is_none());
    assert!(header_fault("Deliberate test edit, just inside.\n--- a\n").is_some(), "an edit must say it is not a bug");
    assert!(header_fault("A test bug: x\nDeliberate test bug\n").is_some(), "the first line must say it");
    assert!(header_fault("").is_some());
}
