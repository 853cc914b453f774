//! lucil-testsupport: the helpers that the tests of every Lucil crate share, kept out of the
//! product (each crate takes it as a dev-dependency only): the repository root, a fresh run
//! folder for each call, the `lucil` executable, the kit's root, and a planted patch applied to
//! a copy.

use anyhow::{bail, Context, Result};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

/// The repository root (the folder above `crates/` that holds `spec/lucil-spec.toml`).
pub fn repo_root() -> PathBuf {
    let here = Path::new(env!("CARGO_MANIFEST_DIR"));
    here.ancestors()
        .find(|p| p.join("spec/lucil-spec.toml").is_file() && p.join("crates").is_dir())
        .expect("the repository root lies above crates/testsupport")
        .to_path_buf()
}

/// A new, empty run folder under the system's temporary folder, unique for each call (the
/// process id and a counter), so that no two tests or workers share one.
pub fn run_dir(tag: &str) -> PathBuf {
    use std::sync::atomic::{AtomicUsize, Ordering};
    static N: AtomicUsize = AtomicUsize::new(0);
    let d = std::env::temp_dir().join(format!("lucil-{tag}-{}-{}", std::process::id(), N.fetch_add(1, Ordering::SeqCst)));
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).expect("creating a run folder");
    d
}

/// The `lucil` executable: `$LUCIL_EXE` (as `make test` sets it), else the one that cargo built
/// beside the running test binary (target/<profile>/lucil). A missing one fails the test.
pub fn lucil_exe() -> PathBuf {
    if let Some(p) = std::env::var_os("LUCIL_EXE").filter(|v| !v.is_empty()) {
        return PathBuf::from(p);
    }
    let me = std::env::current_exe().expect("the test binary's path");
    let p = me.parent().and_then(|d| d.parent()).map(|d| d.join("lucil")).expect("target/<profile>/");
    assert!(p.is_file(), "{} is missing: build it (cargo build --release) or set LUCIL_EXE", p.display());
    p
}

/// `$PDK_ROOT`, which must be set and hold sky130A.
pub fn pdk_root() -> PathBuf {
    let p = PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT must name the folder of the sky130A kit"));
    assert!(p.join("sky130A").is_dir(), "PDK_ROOT ({}) holds no sky130A", p.display());
    p
}

/// Apply `patch` (a unified diff after its lines of prose) to `target`, a copy, with patch(1).
/// A patch that does not apply cleanly is an error.
pub fn apply_patch(patch: &Path, target: &Path) -> Result<()> {
    let pf = std::fs::File::open(patch).with_context(|| format!("opening {}", patch.display()))?;
    let out = Command::new("patch")
        .args(["--no-backup-if-mismatch", "--forward", "--batch", "-s"])
        .arg(target)
        .stdin(pf)
        .stderr(Stdio::piped())
        .output()
        .context("running patch(1)")?;
    if !out.status.success() {
        bail!(
            "patch {} did not apply to {}: {}{}",
            patch.display(),
            target.display(),
            String::from_utf8_lossy(&out.stdout),
            String::from_utf8_lossy(&out.stderr)
        );
    }
    Ok(())
}

/// Copy `file` into `dir` and apply `patches/NAME` to the copy; returns the copy.
pub fn patched_copy(file: &Path, patch_name: &str, dir: &Path) -> PathBuf {
    std::fs::create_dir_all(dir).unwrap();
    let copy = dir.join(file.file_name().expect("a file name"));
    std::fs::copy(file, &copy).unwrap_or_else(|e| panic!("copying {}: {e}", file.display()));
    apply_patch(&repo_root().join("patches").join(patch_name), &copy).unwrap_or_else(|e| panic!("{e:#}"));
    copy
}

/// The text of `rules/sky130_rules.txt` with the value of rule `name` replaced by `value_um`
/// (for tests that move a rule past the kit's); the rule must be in the table once.
pub fn rules_text_with(name: &str, value_um: f64) -> String {
    let text = std::fs::read_to_string(repo_root().join("rules/sky130_rules.txt")).expect("reading the rule table");
    let mut hits = 0;
    let out: Vec<String> = text
        .lines()
        .map(|l| {
            let body = l.split('#').next().unwrap_or("");
            let f: Vec<&str> = body.split_whitespace().collect();
            if f.first() == Some(&name) {
                hits += 1;
                let mut g: Vec<String> = f.iter().map(|s| s.to_string()).collect();
                *g.last_mut().unwrap() = format!("{value_um}");
                g.join(" ")
            } else {
                l.to_string()
            }
        })
        .collect();
    assert_eq!(hits, 1, "rule {name} appears {hits} times in the rule table");
    out.join("\n") + "\n"
}

/// The marks a grader patch states that it costs: its `costs: check=marks ...` line, as a map.
pub fn patch_costs(patch: &Path) -> std::collections::BTreeMap<String, u32> {
    let text = std::fs::read_to_string(patch).unwrap_or_else(|e| panic!("reading {}: {e}", patch.display()));
    let line = text.lines().find(|l| l.starts_with("costs:")).expect("the patch states what it costs");
    line["costs:".len()..]
        .split_whitespace()
        .map(|kv| {
            let (k, v) = kv.split_once('=').expect("costs are check=marks");
            (k.to_string(), v.parse().expect("marks are a whole number"))
        })
        .collect()
}
