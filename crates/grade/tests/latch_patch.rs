//! The latch lab's planted patch (the Lucil specification, section 8: "a latch's D and GATE
//! swapped"): patches/dlat_p-d-gate-swapped.patch swaps the texts of dlat_p's D and GATE in a copy
//! of the reference .mag and costs exactly the marks it states, each lost mark saying what was
//! found (LVS: both pins; each simulation: the sequence and the level measured). The reference
//! itself scores full marks as GDS. These run Magic, KLayout, netgen and ngspice.

use lucil_grade::lab::{grade, Rubric, Scorecard};
use lucil_testsupport::{apply_patch, lucil_exe, patch_costs, repo_root, run_dir};
use std::path::Path;

const CELL: &str = "dlat_p";
const PATCH: &str = "dlat_p-d-gate-swapped.patch";

fn rubric() -> Rubric {
    std::env::set_var("LUCIL_EXE", lucil_exe());
    Rubric::load(&repo_root().join("labs").join(CELL).join("rubric.toml")).unwrap()
}

fn reference(dir: &Path, ext: &str) -> std::path::PathBuf {
    let c = lucil_cells::build(CELL).unwrap();
    let d = dir.join(ext);
    std::fs::create_dir_all(&d).unwrap();
    let p = d.join(format!("{CELL}.{ext}"));
    match ext {
        "gds" => lucil_geom::gds::write_cell(&c, &p).unwrap(),
        _ => lucil_geom::mag::write_mag(&c, &p).unwrap(),
    }
    p
}

fn note<'a>(card: &'a Scorecard, id: &str) -> &'a str {
    &card.outcomes.iter().find(|o| o.id == id).unwrap_or_else(|| panic!("no check {id}")).note
}

// Proves (spec/inventory-status.toml): patch.latch_d_gate.
#[test]
fn latch_d_and_gate_swapped_cost_exactly_the_marks_the_patch_claims() {
    let d = run_dir("grade-latch-d-gate");
    let r = rubric();
    let g = reference(&d, "gds");
    let card = grade(&r, &g, &d.join("run-ref")).unwrap();
    assert_eq!(card.got(), card.max(), "the reference: {}", card.render());
    let m = reference(&d, "mag");
    let p = repo_root().join("patches").join(PATCH);
    apply_patch(&p, &m).unwrap();
    let card = grade(&r, &m, &d.join("run")).unwrap();
    let claim = patch_costs(&p);
    assert!(!claim.is_empty(), "the patch states its cost");
    assert_eq!(card.lost(), claim, "{}", card.render());
    let lvs = note(&card, "lvs");
    assert!(lvs.contains("D") && lvs.contains("GATE"), "LVS names both pins: {lvs}");
    for id in ["sim_tt_027C_1v80", "sim_ss_125C_1v60"] {
        let n = note(&card, id);
        assert!(!n.is_empty() && !n.contains("not run"), "{id}: {n}");
    }
}
