//! Shared helpers of the sign-off integration tests: one run folder per test, the spine's cells
//! generated into it, planted patches applied to copies, and one tool run at a time.
#![allow(dead_code)]

use std::path::{Path, PathBuf};
use std::sync::{Mutex, MutexGuard};

static TOOLS: Mutex<()> = Mutex::new(());

/// Hold while running tools, so that a test binary runs one tool at a time (KLayout takes 2
/// threads).
pub fn lock() -> MutexGuard<'static, ()> {
    TOOLS.lock().unwrap_or_else(|e| e.into_inner())
}

#[allow(unused_imports)]
pub use lucil_testsupport::{repo_root as repo, run_dir};

/// Write tap, inv_x1 and fill1 (GDS, .mag, LEF) into `dir/cells`.
pub fn cells(dir: &Path) -> PathBuf {
    let out = dir.join("cells");
    let t = lucil_cells::Template::builtin().unwrap();
    for n in lucil_cells::names() {
        let c = lucil_cells::build(n).unwrap();
        lucil_cells::write_views(&c, &t, &out).unwrap();
    }
    out
}

/// The generated arrays: (inv_x1_between_taps.gds, abut_array.gds) in `dir/arrays`.
pub fn arrays(dir: &Path) -> (PathBuf, PathBuf) {
    let out = dir.join("arrays");
    std::fs::create_dir_all(&out).unwrap();
    let rules = lucil_geom::RuleTable::builtin();
    let t = lucil_cells::Template::builtin().unwrap();
    let inv = lucil_cells::build("inv_x1").unwrap();
    let bt = lucil_cells::arrays::between_taps(&inv, &rules, &t).unwrap();
    let ab = lucil_cells::arrays::abutment(&rules, &t).unwrap();
    let a = out.join("inv_x1_between_taps.gds");
    let b = out.join("abut_array.gds");
    lucil_geom::gds::write_library(&bt, &a).unwrap();
    lucil_geom::gds::write_library(&ab, &b).unwrap();
    (a, b)
}

/// Copy `file` into `case` and apply `patches/NAME` to the copy with patch(1).
pub fn patched(file: &Path, patch_name: &str, case: &Path) -> PathBuf {
    lucil_testsupport::patched_copy(file, patch_name, case)
}

/// A patched copy of a generated .mag, turned into GDS by Magic: returns the GDS.
pub fn patched_gds(cells: &Path, cell: &str, patch_name: &str, case: &Path) -> PathBuf {
    let mag = patched(&cells.join(format!("{cell}.mag")), patch_name, case);
    lucil_signoff::extract::mag_to_gds(&mag, cell, &case.join("gds")).unwrap()
}

pub const INV_PORTS: [&str; 6] = ["A", "Y", "VPWR", "VGND", "VPB", "VNB"];

pub fn inv_ports() -> Vec<String> {
    INV_PORTS.iter().map(|s| s.to_string()).collect()
}

pub fn schematic() -> PathBuf {
    repo().join("labs/inv_x1/inv_x1.spice")
}

/// A committed test input of tests/cases/signoff.
pub fn case(name: &str) -> PathBuf {
    let p = repo().join("tests/cases/signoff").join(name);
    assert!(p.is_file(), "{} is missing", p.display());
    p
}
