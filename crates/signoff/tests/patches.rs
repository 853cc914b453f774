//! The planted faults of the sign-off gates: each patches/signoff-*.patch says first that it is
//! a deliberate test bug (or a just-inside test edit), names the gate that judges it, and is
//! applied by one of these tests.

mod common;
use common::repo;

const TESTS: [&str; 5] = [
    include_str!("drc.rs"),
    include_str!("lvs.rs"),
    include_str!("extract.rs"),
    include_str!("dc.rs"),
    include_str!("mag_vs_gds.rs"),
];

#[test]
fn every_signoff_patch_is_stated_and_used() {
    let dir = repo().join("patches");
    let mut n = 0;
    for e in std::fs::read_dir(&dir).unwrap() {
        let p = e.unwrap().path();
        let name = p.file_name().unwrap().to_string_lossy().to_string();
        if !(name.starts_with("signoff-") && name.ends_with(".patch")) {
            continue;
        }
        n += 1;
        let text = std::fs::read_to_string(&p).unwrap();
        let head: String = text.lines().take_while(|l| !l.starts_with("--- ")).collect::<Vec<_>>().join(" ");
        assert!(text.starts_with("Deliberate test bug") || text.starts_with("Deliberate test edit"), "{name}");
        assert!(
            ["DRC", "LVS", "extraction", "stated", "lucil drc"].iter().any(|g| head.contains(g)),
            "{name} must name the gate that judges it: {head}"
        );
        assert!(TESTS.iter().any(|t| t.contains(&format!("\"{name}\""))), "{name} is applied by no test");
    }
    assert!(n >= 10, "found {n} sign-off patches");
}
