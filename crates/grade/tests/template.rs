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

#[test]
fn lab_rubric_parses_and_keeps_the_project_defaults() {
    let root = lucil_testsupport::repo_root();
    let r = Rubric::load(&root.join("labs/inv_x1/rubric.toml")).unwrap();
    assert_eq!(r.cell, "inv_x1");
    assert_eq!(r.ports, vec!["A", "Y", "VPWR", "VGND", "VPB", "VNB"]);
    let defaults = &lucil_geom::spec::Project::builtin().rubric;
    for (id, marks) in defaults {
        let c = r.checks.iter().find(|c| &c.id == id).unwrap_or_else(|| panic!("rubric lacks {id}"));
        assert_eq!(c.marks, *marks, "{id}");
    }
    assert_eq!(r.max(), defaults.values().sum::<u32>());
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
