//! The grader's template check and rubric, on the reference cell and on copies one step off.

use lucil_cells::{build, Template};
use lucil_geom::{Geom, Layer, Rect};
use lucil_grade::lab::Rubric;
use lucil_grade::template::check;

fn pins() -> Vec<(&'static str, Layer)> {
    vec![("A", Layer::Li1Pin), ("Y", Layer::Li1Pin), ("VPWR", Layer::Met1Pin), ("VGND", Layer::Met1Pin), ("VPB", Layer::NwellPin), ("VNB", Layer::PwellPin)]
}

fn replace_rect(c: &mut lucil_geom::Cell, layer: Layer, from: Rect, to: Rect) {
    let mut n = 0;
    for s in c.shapes.iter_mut().filter(|s| s.layer == layer) {
        if s.geom == Geom::Rect(from) {
            s.geom = Geom::Rect(to);
            n += 1;
        }
    }
    assert!(n > 0, "no {} rect {:?}", layer.name(), from);
}

#[test]
fn reference_cell_meets_the_template() {
    let t = Template::builtin().unwrap();
    let c = build("inv_x1").unwrap();
    assert!(check(&c, &t, 3, &pins()).is_empty(), "{:?}", check(&c, &t, 3, &pins()));
}

// Proves (spec/inventory-status.toml): template.site_tracks.
#[test]
fn one_step_off_on_each_item_is_a_miss() {
    let t = Template::builtin().unwrap();
    let good = build("inv_x1").unwrap();
    let bx = Rect::new(0, 0, 1380, 2380);
    // prBoundary 5 nm wider, areaid.sc 5 nm shorter.
    let mut c = good.clone();
    replace_rect(&mut c, Layer::PrBoundary, bx, Rect::new(0, 0, 1385, 2380));
    let m = check(&c, &t, 3, &pins());
    assert_eq!(m.len(), 1, "{m:?}");
    assert!(m[0].contains("prBoundary"));
    let mut c = good.clone();
    replace_rect(&mut c, Layer::AreaidSc, bx, Rect::new(0, 0, 1380, 2375));
    let m = check(&c, &t, 3, &pins());
    assert!(m.len() == 1 && m[0].contains("areaid.sc"), "{m:?}");
    // Each rail 5 nm short at one end: only that rail misses.
    for (from, to, name) in [
        (Rect::new(0, -200, 1380, 200), Rect::new(5, -200, 1380, 200), "VGND"),
        (Rect::new(0, 2180, 1380, 2580), Rect::new(0, 2185, 1380, 2580), "VPWR"),
    ] {
        let mut c = good.clone();
        replace_rect(&mut c, Layer::Met1, from, to);
        let m = check(&c, &t, 3, &pins());
        assert!(m.len() == 1 && m[0].starts_with(name), "{name}: {m:?}");
    }
    // A pin's text missing, or on another layer's purpose; the label purpose of its own
    // layer (where Magic writes it) is accepted.
    let mut c = good.clone();
    c.labels.retain(|l| l.text != "Y");
    let m = check(&c, &t, 3, &pins());
    assert!(m.len() == 1 && m[0].contains("pin Y: no text"), "{m:?}");
    let mut c = good.clone();
    for l in c.labels.iter_mut().filter(|l| l.text == "A") {
        l.layer = Layer::Met1Label;
    }
    let m = check(&c, &t, 3, &pins());
    assert!(m.len() == 1 && m[0].contains("pin A: text not on li1.pin or li1.label"), "{m:?}");
    let mut c = good.clone();
    for l in c.labels.iter_mut().filter(|l| l.text == "A") {
        l.layer = Layer::Li1Label;
    }
    assert!(check(&c, &t, 3, &pins()).is_empty());
}

/// Every lab's rubric parses and holds exactly the project's default checks with their marks
/// (spec/lucil-project.toml [rubric]), nothing more or less, with two stated exceptions:
///
/// - the header's lab (kind header: no logic function to simulate) has, in place of each
///   `sim_CORNER` check, `header_dc_CORNER`, which runs `char header-dc` at that corner, with
///   the marks of the sim check it replaces;
/// - a starved stage's lab adds `swing_CORNER` at each corner of its sim checks, which runs
///   `char swing` at that corner with the sim check's marks; its sim and swing checks take the
///   header lab's hand-written schematic (`--header labs/header/header.spice`).
///
/// Each simulating check runs at the corner of its id; no other lab passes `--header`.
#[test]
fn lab_rubrics_keep_the_project_defaults_with_the_stated_exceptions() {
    use lucil_geom::spec::{CellKind, Gate, Registry};
    use std::collections::BTreeMap;
    let root = lucil_testsupport::repo_root();
    let defaults = &lucil_geom::spec::Project::builtin().rubric;
    let corners: Vec<String> = lucil_geom::spec::Spec::builtin().grade_corners().iter().map(|c| c.name.clone()).collect();
    for k in &corners {
        assert!(defaults.contains_key(&format!("sim_{k}")), "[rubric] has no sim check at lab corner {k}");
    }
    let header_sch = "labs/header/header.spice";
    let mut kinds = BTreeMap::new();
    for def in Registry::builtin().with(Gate::Lab) {
        *kinds.entry(format!("{:?}", def.kind)).or_insert(0) += 1;
        let r = Rubric::load(&root.join("labs").join(&def.name).join("rubric.toml")).unwrap();
        assert_eq!(r.cell, def.name);
        assert_eq!(r.ports, def.ports);
        // id -> (marks, the `lucil` command, its corner)
        let mut want: BTreeMap<String, (u32, Option<&str>, Option<String>)> = BTreeMap::new();
        for (id, marks) in defaults {
            match id.strip_prefix("sim_") {
                Some(k) if def.kind == CellKind::Header => {
                    want.insert(format!("header_dc_{k}"), (*marks, Some("header-dc"), Some(k.to_string())));
                }
                Some(k) => {
                    want.insert(id.clone(), (*marks, Some("sim"), Some(k.to_string())));
                    if def.kind == CellKind::Starved {
                        want.insert(format!("swing_{k}"), (*marks, Some("swing"), Some(k.to_string())));
                    }
                }
                None => {
                    want.insert(id.clone(), (*marks, None, None));
                }
            }
        }
        let have: BTreeMap<String, u32> = r.checks.iter().map(|c| (c.id.clone(), c.marks)).collect();
        let want_marks: BTreeMap<String, u32> = want.iter().map(|(id, (m, _, _))| (id.clone(), *m)).collect();
        assert_eq!(have, want_marks, "{}: the rubric's checks and marks", def.name);
        assert_eq!(r.max(), want_marks.values().sum::<u32>(), "{}", def.name);
        for c in &r.checks {
            let (_, cmd, corner) = &want[&c.id];
            let header = c.run.windows(2).any(|w| w[0] == "--header");
            if let (Some(cmd), Some(k)) = (cmd, corner) {
                assert_eq!(&c.run[..2], ["char", cmd], "{} {}: {:?}", def.name, c.id, c.run);
                assert!(c.run.windows(2).any(|w| w[0] == "--corner" && w[1] == *k), "{} {}: not at {k}: {:?}", def.name, c.id, c.run);
                assert!(c.run.iter().any(|a| a == "{netlist}"), "{} {}: not on the extracted netlist", def.name, c.id);
                if def.kind == CellKind::Starved {
                    assert!(c.run.windows(2).any(|w| w[0] == "--header" && w[1] == header_sch), "{} {}: {:?}", def.name, c.id, c.run);
                } else {
                    assert!(!header, "{} {}: --header is for a starved stage", def.name, c.id);
                }
            } else {
                assert!(!header, "{} {}: --header is for a starved stage's simulations", def.name, c.id);
            }
        }
    }
    // The exceptions are in use: one header lab, and at least one starved stage's lab.
    assert_eq!(kinds.get("Header"), Some(&1), "{kinds:?}");
    assert!(kinds.get("Starved").copied().unwrap_or(0) >= 1, "{kinds:?}");
}

/// The header's and the stages' pins: the code bits, VSTARVE (the header's output and the
/// stage's starved supply) and the stage's A and Y on li1; the references meet the template;
/// VSTARVE's text moved to met1, or removed, is a miss.
// Proves (spec/inventory-status.toml): cell.csinv.
#[test]
fn header_and_stage_pins_are_on_li1_and_checked() {
    use lucil_geom::spec::{CellKind, Gate, Registry};
    let t = Template::builtin().unwrap();
    let root = lucil_testsupport::repo_root();
    for def in Registry::builtin().with(Gate::Lab).into_iter().filter(|d| matches!(d.kind, CellKind::Starved | CellKind::Header)) {
        let r = Rubric::load(&root.join("labs").join(&def.name).join("rubric.toml")).unwrap();
        for (p, l) in &r.pins {
            let want = match p.as_str() {
                "VPWR" | "VGND" => Layer::Met1Pin,
                "VPB" => Layer::NwellPin,
                "VNB" => Layer::PwellPin,
                _ => Layer::Li1Pin,
            };
            assert_eq!(*l, want, "{} {p}", def.name);
        }
        assert!(r.pins.iter().any(|(p, l)| p == "VSTARVE" && *l == Layer::Li1Pin), "{}", def.name);
        let pins: Vec<(&str, Layer)> = r.pins.iter().map(|(n, l)| (n.as_str(), *l)).collect();
        let good = build(&def.name).unwrap();
        assert!(check(&good, &t, r.sites, &pins).is_empty(), "{}: {:?}", def.name, check(&good, &t, r.sites, &pins));
        let mut c = good.clone();
        for l in c.labels.iter_mut().filter(|l| l.text == "VSTARVE") {
            l.layer = Layer::Met1Label;
        }
        let m = check(&c, &t, r.sites, &pins);
        assert!(m.len() == 1 && m[0].contains("pin VSTARVE: text not on li1.pin or li1.label"), "{}: {m:?}", def.name);
        let mut c = good.clone();
        c.labels.retain(|l| l.text != "VSTARVE");
        let m = check(&c, &t, r.sites, &pins);
        assert!(m.len() == 1 && m[0].contains("pin VSTARVE: no text"), "{}: {m:?}", def.name);
    }
}

#[test]
fn garbled_rubrics_fail() {
    let ok = "cell = \"inv_x1\"\n[[check]]\nid = \"t\"\nmarks = 1\nrun = [\"@template\"]\n";
    let r = Rubric::parse(ok).unwrap();
    assert_eq!((r.sites, r.ports.len()), (3, 6), "from the registry");
    assert!(Rubric::parse(&ok.replace("marks = 1", "marks = 0")).is_err());
    assert!(Rubric::parse(&ok.replace("run = [\"@template\"]", "")).is_err());
    assert!(Rubric::parse(&format!("sites = 3\n{ok}")).is_err(), "the sites are the registry's");
    assert!(Rubric::parse(&ok.replace("inv_x1", "nokit_inv")).is_err(), "not a cell of the registry");
    assert!(Rubric::parse(&ok.replace("inv_x1", "tap")).is_err(), "a cell with no lab");
    assert!(Rubric::parse(&format!("{ok}[[check]]\nid = \"t\"\nmarks = 1\nrun = [\"@template\"]\n")).is_err(), "duplicate id");
    assert!(Rubric::parse("cell = ").is_err());
}
