//! The LVS gate on netgen's real output: netgen (with the kit's set-up) compares the two-inverter
//! chain of tests/cases/block/ with its reference, then with copies of the reference carrying
//! one fault each. netgen is required: a netgen that cannot be started fails the test.

use lucil_block::lvs::judge;
use std::path::PathBuf;
use std::process::Command;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
}

/// Run netgen on the case layout against the reference after `from` -> `to` (once).
fn lvs(tag: &str, from: &str, to: &str) -> anyhow::Result<usize> {
    let cases = root().join("tests/cases/block");
    let d = std::env::temp_dir().join(format!("lucil-block-lvs-{}-{tag}", std::process::id()));
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    let r = std::fs::read_to_string(cases.join("lvs_chain_ref.spice")).unwrap();
    if !from.is_empty() {
        assert_eq!(r.matches(from).count(), 1, "{tag}: '{from}'");
    }
    let ref_path = d.join("ref.spice");
    if to != "<missing>" {
        std::fs::write(
            &ref_path,
            if from.is_empty() {
                r
            } else {
                r.replace(from, to)
            },
        )
        .unwrap();
    }
    let setup = format!(
        "{}/sky130A/libs.tech/netgen/sky130A_setup.tcl",
        std::env::var("PDK_ROOT").expect("PDK_ROOT")
    );
    let out = d.join("lvs.out");
    Command::new("netgen")
        .arg("-batch")
        .arg("lvs")
        .arg(format!(
            "{} lucil_block",
            cases.join("lvs_chain_layout.spice").display()
        ))
        .arg(format!("{} lucil_block", ref_path.display()))
        .arg(setup)
        .arg(&out)
        .current_dir(&d)
        .stdin(std::process::Stdio::null())
        .output()
        .expect("cannot start netgen");
    let text = std::fs::read_to_string(&out).unwrap_or_default();
    let _ = std::fs::remove_dir_all(&d);
    judge(&text, "lucil_block")
}

#[test]
fn the_chain_matches() {
    assert_eq!(lvs("ok", "", "").unwrap(), 2);
}

#[test]
fn a_width_just_past_the_tolerance_fails_and_inside_it_passes() {
    // kit set-up: 1 % of the mean. 0.48 -> 0.49 is 2.06 % off; 0.72 -> 0.725 is 0.69 %.
    assert!(lvs("w-past", "w=0.48", "w=0.49").is_err());
    assert!(lvs("w-inside", "w=0.72", "w=0.725").is_ok());
}

#[test]
fn a_swapped_connection_or_a_missing_netlist_fails() {
    assert!(lvs("swap", "Xu1 n1 y", "Xu1 y n1").is_err());
    assert!(lvs("short", "Xu0 a n1", "Xu0 a a").is_err());
    assert!(lvs("missing", "", "<missing>").is_err());
    assert!(lvs(
        "top-ports",
        ".subckt lucil_block a y VPWR VGND",
        ".subckt lucil_block a b VPWR VGND"
    )
    .is_err());
}
