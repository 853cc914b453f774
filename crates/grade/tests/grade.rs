//! The grader end to end: the reference scores full marks as GDS and as .mag, the planted li1
//! gap costs exactly the marks its patch claims, a folder of submissions lists the failing ones,
//! and a garbled submission scores nothing. These run Magic, KLayout, netgen and ngspice.

use lucil_testsupport::{apply_patch, lucil_exe, repo_root, run_dir};
use lucil_grade::lab::{grade, Rubric};
use std::collections::BTreeMap;
use std::path::PathBuf;

fn rubric() -> Rubric {
    // The grader runs each check through the lucil executable.
    std::env::set_var("LUCIL_EXE", lucil_exe());
    Rubric::load(&repo_root().join("labs/inv_x1/rubric.toml")).unwrap()
}

fn reference(dir: &std::path::Path) -> (PathBuf, PathBuf) {
    let c = lucil_cells::build("inv_x1").unwrap();
    let g = dir.join("inv_x1.gds");
    let m = dir.join("inv_x1.mag");
    lucil_geom::gds::write_cell(&c, &g).unwrap();
    lucil_geom::mag::write_mag(&c, &m).unwrap();
    (g, m)
}

fn claimed(patch: &std::path::Path) -> BTreeMap<String, u32> {
    let text = std::fs::read_to_string(patch).unwrap();
    let line = text.lines().find(|l| l.starts_with("costs:")).expect("the patch states what it costs");
    line["costs:".len()..]
        .split_whitespace()
        .map(|kv| {
            let (k, v) = kv.split_once('=').unwrap();
            (k.to_string(), v.parse().unwrap())
        })
        .collect()
}

#[test]
fn reference_gds_scores_full_marks() {
    let d = run_dir("grade-ref-gds");
    let (g, _) = reference(&d);
    let card = grade(&rubric(), &g, &d.join("run")).unwrap();
    assert_eq!(card.got(), card.max(), "{}", card.render());
    assert!(card.render().lines().last().unwrap().starts_with("score: 100/100"));
}

#[test]
fn reference_mag_scores_full_marks() {
    let d = run_dir("grade-ref-mag");
    let (_, m) = reference(&d);
    let card = grade(&rubric(), &m, &d.join("run")).unwrap();
    assert_eq!(card.got(), card.max(), "{}", card.render());
}

#[test]
fn li1_gap_patch_costs_exactly_its_claimed_marks() {
    let patch = repo_root().join("patches/inv_x1-li1-gap.patch");
    let d = run_dir("grade-li1-gap");
    let (_, m) = reference(&d);
    apply_patch(&patch, &m).unwrap();
    let card = grade(&rubric(), &m, &d.join("run")).unwrap();
    assert_eq!(card.lost(), claimed(&patch), "{}", card.render());
}

#[test]
fn folder_grading_lists_the_failing_submissions() {
    let d = run_dir("grade-folder");
    let subs = d.join("subs");
    std::fs::create_dir_all(&subs).unwrap();
    let (g, m) = reference(&d);
    std::fs::copy(&g, subs.join("alice.gds")).unwrap();
    let bob = subs.join("bob.mag");
    std::fs::copy(&m, &bob).unwrap();
    apply_patch(&repo_root().join("patches/inv_x1-li1-gap.patch"), &bob).unwrap();
    std::fs::write(subs.join("carol.gds"), b"garbled").unwrap();
    let exe = lucil_exe();
    let out = std::process::Command::new(exe).args(["grade", "inv_x1"]).arg(&subs).current_dir(repo_root()).output().unwrap();
    let text = String::from_utf8_lossy(&out.stdout).to_string();
    assert_eq!(out.status.code(), Some(1), "{text}");
    let list: Vec<&str> = text.lines().skip_while(|l| !l.starts_with("failing submissions:")).skip(1).filter(|l| l.starts_with("  ")).collect();
    assert_eq!(list.len(), 2, "{text}");
    assert!(list.iter().any(|l| l.contains("bob.mag") && l.contains("drc_magic -20") && l.contains("drc_klayout -20")), "{text}");
    assert!(list.iter().any(|l| l.contains("carol.gds")), "{text}");
    assert!(!list.iter().any(|l| l.contains("alice.gds")), "{text}");
}

#[test]
fn garbled_or_missing_submissions_score_nothing() {
    let d = run_dir("grade-garbled");
    let bad = d.join("inv_x1.gds");
    std::fs::write(&bad, b"not a gds").unwrap();
    let card = grade(&rubric(), &bad, &d.join("run")).unwrap();
    assert_eq!(card.got(), 0, "{}", card.render());
    let card = grade(&rubric(), &d.join("nothing.gds"), &d.join("run2")).unwrap();
    assert_eq!(card.got(), 0, "{}", card.render());
    let txt = d.join("inv_x1.txt");
    std::fs::write(&txt, b"x").unwrap();
    assert_eq!(grade(&rubric(), &txt, &d.join("run3")).unwrap().got(), 0);
    // A GDS whose top cell is not named inv_x1.
    let mut c = lucil_cells::build("inv_x1").unwrap();
    c.name = "my_inverter".into();
    let other = d.join("other.gds");
    lucil_geom::gds::write_cell(&c, &other).unwrap();
    assert_eq!(grade(&rubric(), &other, &d.join("run4")).unwrap().got(), 0);
}
