//! The latches beside the kit's (`lucil vs-kit-latch`, crates/char/src/vskit_latch.rs): the
//! parts that run no ngspice. The kit's Liberty read at the bench's point against a bilinear
//! reading worked here by hand from the kit file's own numbers; a table whose template names its
//! variables the other way round; the 25 % mark just past it on each side, both signs; the kit
//! corner that stands beside each lab corner; the pairs from rows of kind latch; a report's rows
//! of a synthetic comparison, and a figure missing from either side left out of the mark.

use lucil_char::liberty;
use lucil_char::seq::{ArcFigures, CheckKind, LatchPins};
use lucil_char::vskit_latch::{self as vk, Class, KitLiberty, Side};
use lucil_testsupport::repo_root as root;

fn rows_registry() -> lucil_geom::spec::Registry {
    lucil_geom::spec::Registry::parse(&std::fs::read_to_string(root().join("tests/cases/char/latch_rows.toml")).unwrap()).unwrap()
}

#[test]
fn the_kits_liberty_is_read_at_the_point_as_worked_by_hand() {
    let path = vk::kit_liberty_path("tt_027C_1v80").unwrap();
    assert!(path.ends_with("sky130_fd_sc_hd__tt_025C_1v80.lib"));
    let lib = liberty::read(&path).unwrap();
    let reg = rows_registry();
    let pairs = vk::pairs_of(&reg).unwrap();
    let p = pairs.iter().find(|p| p.def.name == "dlat_p").unwrap();
    let pins = LatchPins::of(&vk::kit_def(p)).unwrap();
    let k = vk::kit_liberty(&lib, "kit", &p.kit, &pins, 0.1, 0.005).unwrap();
    // dlxtp_1's setup_falling rise_constraint (tt_025C_1v80): rows related_pin_transition 0.01,
    // 0.5, 1.5; columns constrained_pin_transition the same. At (0.1, 0.1): fx = fy = 0.09 / 0.49.
    let v = [[0.1948711, 0.2797018], [0.1063783, 0.1899883]];
    let f = 0.09 / 0.49;
    let want = v[0][0] * (1.0 - f) * (1.0 - f) + v[1][0] * f * (1.0 - f) + v[0][1] * (1.0 - f) * f + v[1][1] * f * f;
    let got = k.checks.iter().find(|c| c.0 == CheckKind::Setup && c.1).unwrap().2;
    assert!((got - want).abs() < 1e-9, "setup D rising: {got} against {want}");
    // hold D rising (hold_falling rise_constraint): -0.1835469 at (0.01, 0.01)
    let h = k.checks.iter().find(|c| c.0 == CheckKind::Hold && c.1).unwrap().2;
    assert!(h < 0.0, "dlxtp_1's hold of D rising is negative (issue 8: -183 ps at 0.01 ns): {h}");
    assert_eq!(k.checks.len(), 4, "setup and hold, each D edge");
    // the delays lie between the kit table's neighbours
    let dq = k.dq.cell_rise.unwrap();
    assert!(dq > 0.2 && dq < 0.5, "D -> Q rising {dq} ns");
    assert!(k.dq.cap_rise > 0.001 && k.dq.cap_rise < 0.003, "D's capacitance {} pF", k.dq.cap_rise);
    assert!(k.internal_dq.0.is_some() && k.internal_dq.1.is_some());
    // D's own input power at 0.1 ns: the 1-index table read between 0.0531329 and 0.122474
    let fall = 0.0077045 + (0.0077816 - 0.0077045) * (0.1 - 0.0531329) / (0.122474 - 0.0531329);
    assert!((k.internal_d.1.unwrap() - fall).abs() < 1e-9, "{:?} against {fall}", k.internal_d);
    // the checks at the kit table's first grid point: its own numbers, no interpolation
    assert_eq!(k.grid_point, 0.01);
    assert_eq!(k.checks_grid.iter().find(|c| c.0 == CheckKind::Setup && c.1).unwrap().2, 0.1948711);
    assert_eq!(k.checks_grid.iter().find(|c| c.0 == CheckKind::Setup && !c.1).unwrap().2, 0.0374004);
    assert!(k.leak_states.len() >= 4 && k.leak_mean > 0.0);
    // dlrtp_1: recovery and removal of RESET_B, and its clear arc (Q falling only)
    let r = pairs.iter().find(|p| p.def.name == "dlat_r").unwrap();
    let kr = vk::kit_liberty(&lib, "kit", &r.kit, &LatchPins::of(&vk::kit_def(r)).unwrap(), 0.1, 0.005).unwrap();
    assert!(kr.checks.iter().any(|c| c.0 == CheckKind::Recovery) && kr.checks.iter().any(|c| c.0 == CheckKind::Removal));
    // (the kit's clear arc also carries cell_rise, Q's release; the bench's reset arc has Q
    // falling only, and the report's rows follow the bench's)
    let rq = kr.rq.unwrap();
    assert!(rq.cell_fall.is_some());
}

#[test]
fn a_template_with_its_variables_the_other_way_round_reads_the_same_point() {
    let text = |v1: &str, v2: &str, values: &str| {
        format!(
            "library (x) {{\n lu_table_template (\"t\") {{\n variable_1 : \"{v1}\";\n variable_2 : \"{v2}\";\n index_1(\"1, 2\");\n index_2(\"1, 2\");\n }}\n cell (\"c\") {{\n pin (\"D\") {{\n timing () {{\n rise_constraint (\"t\") {{\n index_1(\"0.0, 1.0\");\n index_2(\"0.0, 1.0\");\n values({values});\n }}\n }}\n }}\n }}\n}}\n"
        )
    };
    let a = liberty::parse(&text("related_pin_transition", "constrained_pin_transition", "\"0, 10\", \"100, 110\"")).unwrap();
    let b = liberty::parse(&text("constrained_pin_transition", "related_pin_transition", "\"0, 100\", \"10, 110\"")).unwrap();
    for lib in [&a, &b] {
        let t = lib.cell("c").unwrap().group("pin", "D").unwrap().groups_named("timing").next().unwrap().groups_named("rise_constraint").next().unwrap();
        // related 0.25, constrained 0.5: 100 x 0.25 + 10 x 0.5
        let v = vk::table_value(lib, t, "related_pin_transition", 0.25, "constrained_pin_transition", 0.5).unwrap();
        assert!((v - 30.0).abs() < 1e-9, "{v}");
        assert!(vk::table_value(lib, t, "input_net_transition", 0.25, "total_output_net_capacitance", 0.5).is_err(), "other variables are refused");
        assert!(vk::table_value(lib, t, "related_pin_transition", 1.5, "constrained_pin_transition", 0.5).is_err(), "a point outside the grid");
    }
}

#[test]
fn the_25_percent_mark_holds_just_inside_and_is_passed_just_past_on_each_side() {
    assert_eq!(vk::APART, 0.25);
    for (kit, lib, past) in [(1.2501, 1.0, true), (1.2499, 1.0, false), (0.7499, 1.0, true), (0.7501, 1.0, false), (-1.2501, -1.0, true), (-1.2499, -1.0, false), (-0.7499, -1.0, true), (-0.7501, -1.0, false)] {
        assert_eq!(vk::is_apart(vk::apart(Some(kit), Some(lib))), past, "{kit} against {lib}");
    }
    assert_eq!(vk::apart(None, Some(1.0)), None);
    assert_eq!(vk::apart(Some(1.0), None), None);
    assert_eq!(vk::apart(Some(1.0), Some(0.0)), None);
    assert!(!vk::is_apart(None));
    // the words name the corner's temperature where it differs, and the check grid for a check
    assert!(vk::why_apart(Class::Constraint, "ss_125C_1v60", 30.0, 20.0, None).contains("100 C"));
    // the grid point within 25 %: the reading of the grid is named; past it: the difference stands
    assert!(vk::why_apart(Class::Constraint, "tt_027C_1v80", 30.0, 20.0, Some((24.99, 20.0))).contains("3 x 3 grid"));
    let past = vk::why_apart(Class::Constraint, "tt_027C_1v80", 30.0, 20.0, Some((25.01, 20.0)));
    assert!(past.contains("stands at the kit table's grid point") && !past.contains("3 x 3 grid"), "{past}");
    assert!(!vk::why_apart(Class::Delay, "tt_027C_1v80", 300.0, 200.0, None).contains("100 C"));
    // leakage at ss: the hundredfold gap is named as such only where the bench lies below a tenth
    assert!(vk::why_apart(Class::Leakage, "ss_125C_1v60", 0.099, 1.0, None).contains("hundredfold"));
    assert!(!vk::why_apart(Class::Leakage, "ss_125C_1v60", 0.101, 1.0, None).contains("hundredfold"));
}

#[test]
fn each_lab_corner_has_its_kit_corner_and_another_is_refused() {
    assert_eq!(vk::kit_liberty_corner("tt_027C_1v80").unwrap().0, "tt_025C_1v80");
    assert_eq!(vk::kit_liberty_corner("ss_125C_1v60").unwrap().0, "ss_100C_1v60");
    assert!(vk::kit_liberty_corner("ff_n40C_1v95").is_err());
    assert!(vk::kit_liberty_corner("nokit").is_err());
}

#[test]
fn the_pairs_are_the_latches_with_a_kit_counterpart() {
    let reg = rows_registry();
    let p = vk::pairs_of(&reg).unwrap();
    let names: Vec<(&str, &str)> = p.iter().map(|x| (x.def.name.as_str(), x.kit.as_str())).collect();
    assert_eq!(names, [("dlat_p", "sky130_fd_sc_hd__dlxtp_1"), ("dlat_n", "sky130_fd_sc_hd__dlxtn_1"), ("dlat_r", "sky130_fd_sc_hd__dlrtp_1")]);
    assert_eq!(vk::kit_def(&p[1]).name, "sky130_fd_sc_hd__dlxtn_1");
    assert_eq!(vk::kit_def(&p[1]).enable, "!GATE_N");
    // a registry without a latch with a counterpart
    let mut none = reg.clone();
    for c in &mut none.cells {
        c.kit.clear();
    }
    assert!(vk::pairs_of(&none).is_err());
}

fn arc(d: f64, cap: f64) -> ArcFigures {
    ArcFigures { cell_rise: Some(d), cell_fall: Some(d * 1.5), rise_transition: Some(0.05), fall_transition: Some(0.04), cap_rise: cap, cap_fall: cap }
}

#[test]
fn a_pairs_rows_carry_each_figure_and_mark_only_what_is_past_25_percent() {
    let reg = rows_registry();
    let p = &vk::pairs_of(&reg).unwrap()[0];
    let pins = LatchPins::of(&p.def).unwrap();
    let checks = vec![(CheckKind::Setup, true, 0.10), (CheckKind::Setup, false, 0.12), (CheckKind::Hold, true, -0.08), (CheckKind::Hold, false, -0.09)];
    let side = |d: f64| Side { dq: arc(d, 0.002), gq: arc(d, 0.003), rq: None, checks: checks.clone(), energy: (20.0, 5.0), leak: vec![("a".into(), 1.0), ("b".into(), 3.0)], checks_grid: checks.clone(), devices: (14, 0), fo4_load_pf: 0.008, fo4: arc(d * 1.2, 0.002) };
    let (ours, kit) = (side(0.2), side(0.3));
    // the kit's Liberty: D -> Q 0.3 ns rising as the bench (0 %), 0.2 ns rising for GATE (+50 %)
    let lib = KitLiberty {
        file: "kit".into(),
        dq: arc(0.3, 0.002),
        gq: arc(0.2, 0.003),
        rq: None,
        checks: vec![(CheckKind::Setup, true, 0.10), (CheckKind::Setup, false, 0.2), (CheckKind::Hold, true, -0.08), (CheckKind::Hold, false, -0.09)],
        internal_dq: (Some(0.010), None),
        internal_d: (Some(0.002), Some(0.003)),
        checks_grid: vec![(CheckKind::Setup, true, 0.10), (CheckKind::Setup, false, 0.13), (CheckKind::Hold, true, -0.08), (CheckKind::Hold, false, -0.09)],
        grid_point: 0.01,
        leak_mean: 2.0,
        leak_states: vec![("x".into(), 3.0)],
    };
    let rows = vk::rows(&ours, &kit, &lib, &pins, 0.005, 1.8);
    let get = |w: &str| rows.iter().find(|r| r.what == w).unwrap_or_else(|| panic!("no row {w}"));
    let dq = get("delay, D -> Q, Q rising (ps)");
    assert_eq!((dq.lucil, dq.kit, dq.kit_lib), (Some(200.0), Some(300.0), Some(300.0)));
    assert!(!vk::is_apart(vk::apart(dq.kit, dq.kit_lib)));
    let gq = get("delay, GATE -> Q, Q rising (ps)");
    assert!(vk::is_apart(vk::apart(gq.kit, gq.kit_lib)), "{gq:?}");
    let su = get("setup, D falling (ps)");
    assert!((su.kit.unwrap() - 120.0).abs() < 1e-9 && (su.kit_lib.unwrap() - 200.0).abs() < 1e-9);
    assert!(vk::is_apart(vk::apart(su.kit, su.kit_lib)));
    // half C V^2 of 5 fF at 1.8 V is 8.1 fJ: internal energy = switching - 8.1; the kit's
    // Liberty's: Q's internal and D's input power added, 10 + 2 fJ
    let ie = get("internal energy, D rising, Q rising (fJ; kit's Liberty: Q's internal and D's input power)");
    assert!((ie.lucil.unwrap() - (20.0 - 8.1)).abs() < 1e-9);
    assert!((ie.kit_lib.unwrap() - 12.0).abs() < 1e-9);
    // a figure the kit's Liberty does not give (Q's falling internal power here) takes no mark
    let fall = get("internal energy, D falling, Q falling (fJ; kit's Liberty: Q's internal and D's input power)");
    assert_eq!(fall.kit_lib, None);
    assert!(!vk::is_apart(vk::apart(fall.kit, fall.kit_lib)));
    // a check past 25 % carries the grid point's figures of the same check
    assert_eq!(su.grid, Some((120.0, 130.0)));
    // leakage: worst of the states, and the mean
    assert_eq!(get("leakage, worst state (nW)").lucil, Some(3.0));
    assert_eq!(get("leakage, mean of the states (nW)").lucil, Some(2.0));
    assert_eq!(rows.iter().filter(|r| r.class == Class::Constraint).count(), 8, "four checks at the SDC's point and four at the grid point");
}

/// reports/vs_kit_latch.md (made by `make vs-kit`, which regenerates it and compares the
/// regenerated verdicts with these): its verdicts on the targets of section 10 over the latches
/// agree with spec/inventory-status.toml (each latch that misses a target named there with its
/// ratio; a target met there is met here), its pairs are the registry's latches with the `vs_kit`
/// gate, and the combinational report leaves every latch to it (no latch among its pairs or its
/// cells not compared).
// Proves (spec/inventory-status.toml): figure.vs_kit_latch.
#[test]
fn the_committed_latch_report_agrees_with_the_list_of_unmet_figures() {
    let rep = root().join("reports/vs_kit_latch.md");
    let status = root().join("spec/inventory-status.toml");
    assert!(lucil_char::vskit::check_status(&rep, &status, None).unwrap());
    let text = std::fs::read_to_string(&rep).unwrap();
    let reg = lucil_geom::spec::Registry::builtin();
    for p in vk::pairs_of(reg).unwrap() {
        assert!(text.contains(&format!("## {} beside {} at tt_027C_1v80", p.def.name, p.kit)), "{}", p.def.name);
        assert!(text.contains(&format!("## {} beside {} at ss_125C_1v60", p.def.name, p.kit)), "{}", p.def.name);
    }
    let comb = std::fs::read_to_string(root().join("reports/vs_kit.md")).unwrap();
    for c in reg.cells.iter().filter(|c| c.kind == lucil_geom::spec::CellKind::Latch) {
        assert!(!comb.contains(&c.name), "{} in reports/vs_kit.md", c.name);
    }
    // A miss the status does not name is caught: the report's area misses without the latches'.
    let st = std::fs::read_to_string(&status).unwrap().replace("dlat_r 0.9423", "dlat_r 0.9");
    let d = lucil_testsupport::run_dir("vs-kit-latch-status");
    std::fs::write(d.join("status.toml"), st).unwrap();
    assert!(!lucil_char::vskit::check_status(&rep, &d.join("status.toml"), None).unwrap());
}

/// The FO4 and energy verdicts over the latches: a ratio just inside its limit passes and one just past
/// fails, each alone among latches that pass, and the worst is the greatest in both orders.
#[test]
fn fo4_and_energy_verdicts_of_the_latches_just_past_their_limits() {
    let spec = lucil_char::spec::Spec::builtin().unwrap();
    let reg = rows_registry();
    let pairs = vk::pairs_of(&reg).unwrap();
    let size = |w: i64| lucil_char::vskit::Size { w, h: 2380 };
    let kit = |w: i64| lucil_char::vskit::Size { w, h: 2720 };
    let side = |fo4: f64, e: f64| Side { fo4: arc(fo4, 0.002), energy: (e / 2.0, e / 2.0), ..Default::default() };
    let (f, e) = (spec.targets.fo4_delay_ratio_max, spec.targets.energy_ratio_max);
    for (i_bad, which) in [(0usize, "fo4"), (2, "fo4"), (1, "energy")] {
        for past in [false, true] {
            let mut per = Vec::new();
            for i in 0..pairs.len() {
                let k = 1.0 + 0.01 * i as f64;
                let (mut a, mut b) = (0.5 * k, 0.5 * k);
                if i == i_bad && which == "energy" {
                    b = e * k * if past { 1.0001 } else { 0.9999 };
                }
                if i == i_bad && which == "fo4" {
                    a = f * k * if past { 1.0001 } else { 0.9999 };
                }
                per.push((side(a, b), side(k, k), KitLiberty::default()));
            }
            let c = vk::Comparison {
                pairs: pairs.clone(),
                sizes: pairs.iter().map(|_| (size(4600), kit(5520))).collect(),
                corners: vec![("tt_027C_1v80".to_string(), per)],
                lucil_netlists: root(),
                kit_netlists: root(),
            };
            let v = vk::verdicts(&spec, &c).unwrap();
            let id = if which == "fo4" { "figure.fo4_target" } else { "figure.energy_target" };
            let x = v.iter().find(|x| x.id == id).unwrap();
            assert_eq!(x.met(), !past, "{which} of {} past={past}: {x:?}", pairs[i_bad].def.name);
            assert!(x.worst.starts_with(&pairs[i_bad].def.name), "the worst is the greatest: {x:?}");
            if past {
                assert_eq!(x.misses.len(), 1, "{x:?}");
                assert_eq!(x.misses[0].cell, pairs[i_bad].def.name);
            }
            // area: 10 sites beside 12 of the kit's row is within 0.80 for every latch here
            assert!(v.iter().find(|x| x.id == "figure.area_target").unwrap().met());
        }
    }
}
