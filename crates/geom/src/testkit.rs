//! Helpers for tests and checks: the repository root, a fresh run folder, and applying a
//! planted patch from `patches/` to a copy of a file.

use anyhow::{bail, Context, Result};
use std::path::{Path, PathBuf};
use std::process::Command;

/// The repository root (the folder holding `spec/` and `rules/`).
pub fn repo_root() -> PathBuf {
    let here = Path::new(env!("CARGO_MANIFEST_DIR"));
    here.ancestors().find(|p| p.join("spec/lucil-spec.toml").is_file()).expect("repository root above crates/geom").to_path_buf()
}

/// A new, empty run folder under the system's temporary folder, unique per call.
pub fn run_dir(tag: &str) -> PathBuf {
    use std::sync::atomic::{AtomicUsize, Ordering};
    static N: AtomicUsize = AtomicUsize::new(0);
    let d = std::env::temp_dir().join(format!("lucil-{tag}-{}-{}", std::process::id(), N.fetch_add(1, Ordering::SeqCst)));
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).expect("creating a run folder");
    d
}

/// Apply `patch` (a unified diff, after its leading lines of prose) to `target`, a copy.
/// A patch that does not apply cleanly is an error.
pub fn apply_patch(patch: &Path, target: &Path) -> Result<()> {
    let pf = std::fs::File::open(patch).with_context(|| format!("opening {}", patch.display()))?;
    let out = Command::new("patch")
        .args(["--no-backup-if-mismatch", "--forward", "--batch", "-s"])
        .arg(target)
        .stdin(pf)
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

/// The first lines of a planted patch must say it is a deliberate test bug.
pub fn patch_is_declared(patch: &Path) -> Result<bool> {
    let text = std::fs::read_to_string(patch)?;
    Ok(text.lines().next().map(|l| l.to_ascii_lowercase().contains("deliberate test bug")).unwrap_or(false))
}
