//! The comparison with the kit (`lucil vs-kit --all`): the targets of the Lucil specification,
//! section 10, judged at their limits (area exactly on the grid, FO4 delay and energy just past
//! each side), the worst ratio on unequal inputs in both orders, one target missed while the
//! others are met, and the committed report against the list of unmet figures
//! (spec/inventory-status.toml): they agree, and every way of disagreeing is caught, as are a
//! garbled or missing verdict table and a regenerated report whose verdicts changed. These tests
//! run no ngspice (tests/independent.rs checks the report's figures against one).

use lucil_char::bench::{Figures, Leakage};
use lucil_char::spec::Spec;
use lucil_char::vskit::{self, ArcSide, Comparison, CornerFigures, Kind, Miss, Pair, Size, Verdict};
use lucil_geom::spec::{CellDef, CellKind, Registry};
use lucil_testsupport::{repo_root as root, run_dir};

const TT: &str = "tt_027C_1v80";
const SS: &str = "ss_125C_1v60";

fn read(p: &str) -> String {
    std::fs::read_to_string(root().join(p)).unwrap_or_else(|e| panic!("{p}: {e}"))
}

/// A cell with an arc for the synthetic comparisons: the registry's first, renamed.
fn arc_cell(name: &str) -> &'static CellDef {
    let base = Registry::builtin().cells.iter().find(|c| vskit::kind_of(c) == Kind::Arc).expect("a cell with an arc in the registry");
    let mut d = base.clone();
    d.name = name.into();
    Box::leak(Box::new(d))
}

fn side(fo4_ps: f64, energy_fj: f64) -> ArcSide {
    let f = |delay_ns: f64, e_pj: f64| Figures { cell_rise: delay_ns, cell_fall: delay_ns, rise_transition: 0.05, fall_transition: 0.04, supply_energy_rise: e_pj, supply_energy_fall: 0.0, cap_rise: 0.002, cap_fall: 0.002, load_pf: 0.005, ..Default::default() };
    ArcSide { sdc: f(0.08, energy_fj * 1e-3), fo4: f(fo4_ps * 1e-3, 0.02), leak: Leakage { input_low: 0.01, input_high: 0.3 } }
}

/// One cell of a synthetic comparison: name, Lucil's and the kit's size, FO4 delay (ps) and
/// energy per cycle (fJ) of each at tt.
struct Case {
    name: &'static str,
    lucil: Size,
    kit: Size,
    fo4: (f64, f64),
    energy: (f64, f64),
}

const AT_LIMIT: Size = Size { w: 1380, h: 2380 };
const KIT: Size = Size { w: 1380, h: 2720 };

fn case(name: &'static str) -> Case {
    Case { name, lucil: AT_LIMIT, kit: KIT, fo4: (100.0, 105.0), energy: (20.0, 21.0) }
}

fn comparison(cases: &[Case]) -> Comparison {
    let pairs: Vec<Pair> = cases.iter().map(|c| Pair { def: arc_cell(c.name), kit: format!("sky130_fd_sc_hd__{}_1", c.name), kind: Kind::Arc }).collect();
    let corner = |name: &str| CornerFigures {
        corner: name.into(),
        deck: format!("{name}.sp").into(),
        arcs: cases.iter().map(|c| (side(c.fo4.0, c.energy.0), side(c.fo4.1, c.energy.1))).collect(),
        ties: vec![],
        beside: vec![],
    };
    Comparison {
        pairs,
        not_compared: vec![],
        lucil_netlists: "netlists".into(),
        kit_netlists: "kit".into(),
        corners: vec![corner(TT), corner(SS)],
        counts: vec![],
        sizes: cases.iter().map(|c| (c.lucil, c.kit)).collect(),
        kit_other_ports: vec![],
        beside: vec![],
        beside_sizes: vec![],
        header: None,
    }
}

fn verdicts(cases: &[Case]) -> Vec<Verdict> {
    vskit::verdicts(&Spec::builtin().unwrap(), &comparison(cases)).unwrap()
}

fn met(v: &[Verdict]) -> Vec<bool> {
    v.iter().map(Verdict::met).collect()
}

#[test]
fn an_area_ratio_at_the_limit_passes_and_one_grid_step_past_fails() {
    let max = Spec::builtin().unwrap().targets.area_ratio_max;
    assert_eq!(max, 0.875, "this case is the row heights' ratio, 2.38 / 2.72");
    // in floating point 1.38 * 2.38 / (1.38 * 2.72) is not 0.875 exactly; on the grid it is
    assert!(vskit::area_within(AT_LIMIT, KIT, max).unwrap());
    assert!(!vskit::area_within(Size { w: 1385, h: 2380 }, KIT, max).unwrap(), "one grid step wider");
    assert!(!vskit::area_within(Size { w: 1380, h: 2385 }, KIT, max).unwrap(), "one grid step taller");
    assert!(vskit::area_within(Size { w: 1375, h: 2380 }, KIT, max).unwrap(), "one grid step narrower");
    assert!(!vskit::area_within(AT_LIMIT, Size { w: 1375, h: 2720 }, max).unwrap(), "the kit cell one step narrower");
    // the one-site cells: 0.46 x 2.38 against 0.46 x 2.72
    assert!(vskit::area_within(Size { w: 460, h: 2380 }, Size { w: 460, h: 2720 }, max).unwrap());
    assert!(!vskit::area_within(Size { w: 465, h: 2380 }, Size { w: 460, h: 2720 }, max).unwrap());
    // a limit that cannot be judged exactly, and areas that are not positive, are errors
    assert!(vskit::area_within(AT_LIMIT, KIT, 0.8750001).is_err());
    assert!(vskit::area_within(AT_LIMIT, Size { w: 0, h: 2720 }, max).is_err());
    // through the verdicts: at the limit met, one step past unmet with the ratio printed
    assert!(verdicts(&[case("a")])[0].met());
    let v = verdicts(&[Case { lucil: Size { w: 1385, h: 2380 }, ..case("a") }]);
    assert!(!v[0].met());
    assert_eq!(v[0].misses, [Miss { cell: "a".into(), ratio: Some(vskit::ratio_text(1385.0 * 2380.0 / (1380.0 * 2720.0))) }]);
    assert_eq!(met(&v), [false, true, true], "only the area target is missed");
}

/// A latch of the registry's kind `latch` for the synthetic comparisons.
fn latch_cell(name: &str) -> &'static CellDef {
    let mut d = arc_cell(name).clone();
    d.kind = CellKind::Latch;
    Box::leak(Box::new(d))
}

/// A comparison of the cases, the named ones latches.
fn verdicts_with_latches(cases: &[Case], latches: &[&str]) -> Vec<Verdict> {
    let mut c = comparison(cases);
    for p in &mut c.pairs {
        if latches.contains(&p.name()) {
            p.def = latch_cell(p.name());
        }
    }
    vskit::verdicts(&Spec::builtin().unwrap(), &c).unwrap()
}

#[test]
fn a_latch_is_judged_against_the_sequential_area_target_and_one_grid_step_past_fails() {
    let t = Spec::builtin().unwrap().targets;
    assert_eq!(t.area_ratio_max_sequential, 0.8, "the case below is 32/35 of the width at 2.38 / 2.72 of the height");
    assert_eq!(vskit::area_limit(&t, latch_cell("l")), 0.8);
    assert_eq!(vskit::area_limit(&t, arc_cell("a")), 0.875);
    // 3.20 x 2.38 against 3.50 x 2.72 is 0.80 exactly on the grid
    let (at, kit) = (Size { w: 3200, h: 2380 }, Size { w: 3500, h: 2720 });
    let l = |w: i64| Case { lucil: Size { w, h: 2380 }, kit, ..case("l") };
    let v = verdicts_with_latches(&[l(at.w)], &["l"]);
    assert!(v[0].met(), "a latch at 0.80: {:?}", v[0]);
    assert_eq!(v[0].limit, "0.875, 0.8 sequential");
    let v = verdicts_with_latches(&[l(3205)], &["l"]);
    assert_eq!(v[0].misses, [Miss { cell: "l".into(), ratio: Some(vskit::ratio_text(Size { w: 3205, h: 2380 }.area_um2() / kit.area_um2())) }], "one grid step wider");
    assert_eq!(met(&v), [false, true, true], "only the area target is missed");
    assert!(verdicts_with_latches(&[l(3195)], &["l"])[0].met(), "one grid step narrower");
    // the same sizes as a cell of another kind: within its 0.875
    let v = verdicts_with_latches(&[l(3205)], &[]);
    assert!(v[0].met());
    assert_eq!(v[0].limit, "0.875", "no latch judged: the limit as the committed report writes it");
    // a latch at the combinational limit fails while a logic cell at the same sizes passes,
    // in both orders
    for names in [["a", "l"], ["l", "a"]] {
        let v = verdicts_with_latches(&[case(names[0]), case(names[1])], &["l"]);
        assert_eq!(v[0].misses, [Miss { cell: "l".into(), ratio: Some(vskit::ratio_text(0.875)) }], "{names:?}");
        assert_eq!(v[0].judged, 2);
    }
}

#[test]
fn lengths_off_the_grid_are_refused() {
    assert_eq!(vskit::on_grid_nm(2.72, 0.005).unwrap(), 2720);
    assert_eq!(vskit::on_grid_nm(0.46, 0.005).unwrap(), 460);
    assert!(vskit::on_grid_nm(2.7225, 0.005).is_err());
    assert!(vskit::on_grid_nm(2.722, 0.005).is_err());
    assert!(vskit::on_grid_nm(-1.0, 0.005).is_err());
    assert!(vskit::on_grid_nm(f64::NAN, 0.005).is_err());
}

// Proves (spec/inventory-status.toml): figure.fo4_target, figure.energy_target.
#[test]
fn fo4_and_energy_just_past_their_limits_on_each_side() {
    let t = Spec::builtin().unwrap().targets;
    assert_eq!((t.fo4_delay_ratio_max, t.energy_ratio_max), (1.05, 1.0));
    assert!(vskit::ratio_within(105.0, 100.0, 1.05).unwrap());
    assert!(vskit::ratio_within(104.999, 100.0, 1.05).unwrap());
    assert!(!vskit::ratio_within(105.001, 100.0, 1.05).unwrap());
    assert!(vskit::ratio_within(20.0, 20.0, 1.0).unwrap());
    assert!(!vskit::ratio_within(20.001, 20.0, 1.0).unwrap());
    for (a, b) in [(1.0, 0.0), (1.0, -2.0), (f64::NAN, 1.0), (1.0, f64::INFINITY), (-1.0, 1.0)] {
        assert!(vskit::ratio_within(a, b, 1.05).is_err(), "{a} / {b}");
    }
    // one target missed while the others are met, each just past, one cell of two
    let fo4 = verdicts(&[case("a"), Case { fo4: (105.001, 100.0), ..case("b") }]);
    assert_eq!(met(&fo4), [true, false, true]);
    assert_eq!(fo4[1].misses.iter().map(|m| m.cell.as_str()).collect::<Vec<_>>(), ["b"]);
    assert_eq!(met(&verdicts(&[case("a"), Case { fo4: (104.999, 100.0), ..case("b") }])), [true, true, true]);
    let e = verdicts(&[Case { energy: (20.001, 20.0), ..case("a") }, case("b")]);
    assert_eq!(met(&e), [true, true, false]);
    assert_eq!(e[2].misses.iter().map(|m| m.cell.as_str()).collect::<Vec<_>>(), ["a"]);
    assert_eq!(met(&verdicts(&[Case { energy: (19.999, 20.0), ..case("a") }, case("b")])), [true, true, true]);
    // the FO4 target is judged at tt only: an ss figure past the limit changes nothing
    let mut c = comparison(&[case("a")]);
    c.corners[1].arcs[0].0 = side(200.0, 40.0);
    assert_eq!(met(&vskit::verdicts(&Spec::builtin().unwrap(), &c).unwrap()), [true, true, true]);
    c.corners[0].arcs[0].0 = side(200.0, 40.0);
    assert_eq!(met(&vskit::verdicts(&Spec::builtin().unwrap(), &c).unwrap()), [true, false, false]);
    // no tt run: an error, never a pass
    c.corners.remove(0);
    assert!(vskit::verdicts(&Spec::builtin().unwrap(), &c).is_err());
}

// Proves (spec/inventory-status.toml): figure.fo4_target, figure.energy_target.
#[test]
fn the_worst_ratio_is_the_greatest_in_both_orders() {
    let a = ("a".to_string(), 1.02);
    let b = ("b".to_string(), 1.07);
    assert_eq!(vskit::worst(&[a.clone(), b.clone()]).unwrap(), b);
    assert_eq!(vskit::worst(&[b.clone(), a.clone()]).unwrap(), b);
    assert_eq!(vskit::worst(&[("x".into(), 0.8), ("y".into(), 0.7)]).unwrap().0, "x");
    assert_eq!(vskit::worst(&[("y".into(), 0.7), ("x".into(), 0.8)]).unwrap().0, "x");
    assert!(vskit::worst(&[]).is_err());
    assert!(vskit::worst(&[a, ("n".into(), f64::NAN)]).is_err());
    // through the verdicts, for each target, the worse cell first and last
    let slow = |n: &'static str| Case { fo4: (110.0, 100.0), energy: (22.0, 20.0), lucil: Size { w: 1385, h: 2380 }, ..case(n) };
    for order in [["p", "q"], ["q", "p"]] {
        let cs: Vec<Case> = order.iter().map(|n| if *n == "q" { slow("q") } else { case("p") }).collect();
        let v = verdicts(&cs);
        for x in &v {
            assert!(x.worst.starts_with("q "), "{}: worst {} (order {order:?})", x.id, x.worst);
            assert_eq!(x.misses.iter().map(|m| m.cell.as_str()).collect::<Vec<_>>(), ["q"], "{}", x.id);
        }
    }
}

#[test]
fn a_cell_with_a_counterpart_but_no_vs_kit_gate_misses_every_target_that_applies() {
    let mut c = comparison(&[case("a")]);
    c.not_compared = vec![arc_cell("b")];
    let v = vskit::verdicts(&Spec::builtin().unwrap(), &c).unwrap();
    assert_eq!(met(&v), [false, false, false]);
    for x in &v {
        assert_eq!(x.misses, [Miss { cell: "b".into(), ratio: None }]);
    }
    // a cell with no logic not compared misses the area target only
    let mut nd = arc_cell("f").clone();
    nd.function = String::new();
    nd.inputs.clear();
    nd.outputs.clear();
    c.not_compared = vec![Box::leak(Box::new(nd))];
    assert_eq!(met(&vskit::verdicts(&Spec::builtin().unwrap(), &c).unwrap()), [false, true, true]);
}

#[test]
fn a_report_reads_back_to_its_own_verdicts() {
    let spec = Spec::builtin().unwrap();
    let c = comparison(&[case("a"), Case { fo4: (110.0, 100.0), ..case("b") }]);
    let (text, ok) = vskit::report(&spec, &c, "lucil vs-kit --all (test)", "ngspice-test").unwrap();
    assert!(ok);
    assert_eq!(vskit::parse_verdicts(&text).unwrap(), vskit::verdicts(&spec, &c).unwrap());
    // a cell over the leakage budget at ss fails the report's verdict, and only at ss
    let mut hot = c.clone();
    hot.corners[1].arcs[1].0.leak.input_high = spec.leakage_budget_nw * 1.0001;
    assert!(!vskit::report(&spec, &hot, "t", "n").unwrap().1);
    let mut warm = c.clone();
    warm.corners[0].arcs[1].0.leak.input_high = spec.leakage_budget_nw * 2.0;
    assert!(vskit::report(&spec, &warm, "t", "n").unwrap().1);
    let mut at = c.clone();
    at.corners[1].arcs[1].0.leak.input_high = spec.leakage_budget_nw;
    assert!(vskit::report(&spec, &at, "t", "n").unwrap().1);
    // no ss run: the budget cannot be judged
    let mut no_ss = c;
    no_ss.corners.remove(1);
    assert!(vskit::report(&spec, &no_ss, "t", "n").is_err());
}

// --- the committed report and the list of unmet figures -----------------------------------------

// Proves (spec/inventory-status.toml): figure.fo4_target, figure.energy_target.
#[test]
fn the_committed_report_agrees_with_the_list_of_unmet_figures() {
    let v = vskit::parse_verdicts(&read("reports/vs_kit.md")).unwrap();
    assert_eq!(v.iter().map(|x| x.id.as_str()).collect::<Vec<_>>(), vskit::TARGET_IDS);
    let s = vskit::standings(&read("spec/inventory-status.toml")).unwrap();
    assert_eq!(vskit::disagreements(&v, &s), Vec::<String>::new());
    assert!(vskit::check_status(&root().join("reports/vs_kit.md"), &root().join("spec/inventory-status.toml"), Some(&root().join("reports/vs_kit.md"))).unwrap());
}

/// The Area table's cells of a report, in order.
fn area_cells(report: &str) -> Vec<String> {
    let mut inside = false;
    let mut out = Vec::new();
    for l in report.lines() {
        if l.starts_with("## ") {
            inside = l.trim() == "## Area";
            continue;
        }
        if inside && l.starts_with("| ") && !l.starts_with("| cell ") {
            out.push(l.trim_matches('|').split('|').next().unwrap().trim().to_string());
        }
    }
    out
}

#[test]
fn the_committed_report_covers_the_registrys_cells_as_they_stand() {
    let text = read("reports/vs_kit.md");
    let want: Vec<String> = vskit::pairs().unwrap().iter().map(|p| p.name().to_string()).collect();
    assert_eq!(area_cells(&text), want, "reports/vs_kit.md is not the registry's comparison: run `make char-update`");
    for d in vskit::not_compared(Registry::builtin()) {
        assert!(text.contains(&format!("{} not compared", d.name)), "{} is not listed as not compared", d.name);
    }
    for p in vskit::pairs().unwrap() {
        let heading = match p.kind {
            Kind::Arc => format!("### {} beside {} at {TT}", p.name(), p.kit),
            Kind::Tie => format!("### {} beside {} (its ", p.name(), p.kit),
            Kind::NoDevices => format!("| {} | {} | ", p.name(), p.kit),
        };
        assert!(text.contains(&heading), "reports/vs_kit.md lacks '{heading}'");
    }
    // the cells without a kit counterpart: said so, and each beside its registry's `beside` cell
    // at both lab corners, outside the verdicts
    let beside = vskit::beside_cells(Registry::builtin());
    assert!(!beside.is_empty(), "the starved stages have the vs_kit gate and no kit counterpart");
    assert!(text.contains("have no kit counterpart"), "reports/vs_kit.md does not say the stages have no kit counterpart");
    for d in &beside {
        for c in [TT, SS] {
            let heading = format!("### {} beside {} (no kit counterpart) at {c}", d.name, d.beside);
            assert!(text.contains(&heading), "reports/vs_kit.md lacks '{heading}'");
        }
        let verdicts = text.split("## Verdicts").nth(1).and_then(|s| s.split("\n## ").next()).unwrap_or("");
        assert!(!verdicts.contains(&d.name), "{} appears in the verdicts", d.name);
    }
}

/// The status file with `id`'s entry replaced by `entry` (TOML body lines).
fn status_with(id: &str, entry: &str) -> String {
    let st = read("spec/inventory-status.toml");
    let head = format!("[\"{id}\"]\n");
    let i = st.find(&head).unwrap_or_else(|| panic!("{id} not in the status file"));
    let rest = &st[i + head.len()..];
    let j = rest.find("\n[\"").map(|j| i + head.len() + j + 1).unwrap_or(st.len());
    format!("{}{head}{entry}\n\n{}", &st[..i], &st[j..])
}

#[test]
fn every_way_the_list_can_disagree_with_the_report_is_caught() {
    let v = vskit::parse_verdicts(&read("reports/vs_kit.md")).unwrap();
    let bad = |st: &str| vskit::disagreements(&v, &vskit::standings(st).unwrap());
    for x in &v {
        if x.met() {
            // met in the report: listed as unmet, or met without the make gate that judges it
            assert_eq!(bad(&status_with(&x.id, "status = \"unmet\"\nwhy = \"not measured\"")).len(), 1, "{}", x.id);
            assert_eq!(bad(&status_with(&x.id, "status = \"met\"\nproved_by = [\"test:char/tests/vs_kit.rs::the_committed_report_agrees_with_the_list_of_unmet_figures\"]")).len(), 1, "{}", x.id);
        } else {
            assert_eq!(bad(&status_with(&x.id, "status = \"met\"\nproved_by = [\"make:vs-kit\"]")).len(), 1, "{}", x.id);
            // unmet, but the reason leaves out a cell that misses it, or says another ratio
            assert!(!bad(&status_with(&x.id, "status = \"unmet\"\nwhy = \"some cells miss it\"")).is_empty(), "{}", x.id);
            for m in &x.misses {
                let others: Vec<String> = x.misses.iter().filter(|o| *o != m).map(Miss::text).collect();
                let why = format!("status = \"unmet\"\nwhy = \"{}\"", others.join("; "));
                assert!(!bad(&status_with(&x.id, &why)).is_empty(), "{}: {} left out", x.id, m.cell);
                if let Some(r) = &m.ratio {
                    let other = vskit::ratio_text(r.parse::<f64>().unwrap() + 0.1);
                    let changed: Vec<String> = x.misses.iter().map(|o| if o == m { format!("{} {other}", o.cell) } else { o.text() }).collect();
                    let why = format!("status = \"unmet\"\nwhy = \"{}\"", changed.join("; "));
                    assert!(!bad(&status_with(&x.id, &why)).is_empty(), "{}: {}'s ratio changed", x.id, m.cell);
                }
            }
        }
    }
    // a status without a target's entry, or with a status that is neither, is an error
    let st = read("spec/inventory-status.toml");
    assert!(vskit::standings(&st.replace("[\"figure.fo4_target\"]", "[\"figure.fo4_targets\"]")).is_err());
    assert!(vskit::standings(&status_with(vskit::AREA_ID, "status = \"half\"\nwhy = \"x\"")).is_err());
    assert!(vskit::standings("").is_err());
}

#[test]
fn a_garbled_or_missing_verdict_table_is_an_error() {
    let text = read("reports/vs_kit.md");
    assert!(vskit::parse_verdicts(&text).is_ok());
    let row = text.lines().find(|l| l.starts_with(&format!("| {} |", vskit::FO4_ID))).unwrap().to_string();
    let cases = [
        text.replace("## Verdicts", "## Verdict"),
        text.replace(&format!("{row}\n"), ""),
        text.replace(&row, &row.replacen(" | 1.05 | ", " | ", 1)),
        text.replace(&row, &if row.contains(" | unmet | ") { row.replace(" | unmet | ", " | met | ") } else { row.replace(" | met | ", " | unmet | ") }),
        text.replace(&row, &row.replacen(" | 1.05 | ", " | 1.05 | x | ", 1)),
        text.replace(&row, &format!("{row}\n{row}")),
        text.replace(&row, &(row.trim_end().trim_end_matches('|').trim_end().to_string() + " garbled miss |")),
        String::new(),
    ];
    for (k, t) in cases.iter().enumerate() {
        assert_ne!(t, &text, "case {k} changed nothing");
        assert!(vskit::parse_verdicts(t).is_err(), "case {k} was read");
    }
    // a missing report or status file fails the command's check
    let d = run_dir("vskit-missing");
    assert!(vskit::check_status(&d.join("absent.md"), &root().join("spec/inventory-status.toml"), None).is_err());
    assert!(vskit::check_status(&root().join("reports/vs_kit.md"), &d.join("absent.toml"), None).is_err());
    assert!(Miss::parse("inv 0.9").is_ok() && Miss::parse("inv not compared").is_ok());
    assert!(Miss::parse("inv").is_err() && Miss::parse("inv x").is_err() && Miss::parse(" not compared").is_err());
}

#[test]
fn a_regenerated_report_whose_verdicts_changed_is_caught() {
    let v = vskit::parse_verdicts(&read("reports/vs_kit.md")).unwrap();
    assert!(vskit::verdict_changes(&v, &v).is_empty());
    let mut flipped = v.clone();
    if flipped[1].misses.is_empty() {
        flipped[1].misses.push(Miss { cell: "a".into(), ratio: Some("1.0600".into()) });
    } else {
        flipped[1].misses.clear();
    }
    assert_eq!(vskit::verdict_changes(&v, &flipped).len(), 1);
    let mut more = v.clone();
    more[0].judged += 1;
    assert_eq!(vskit::verdict_changes(&v, &more).len(), 1);
    let mut ratio = v.clone();
    ratio[2].misses = vec![Miss { cell: "a".into(), ratio: Some("1.0100".into()) }];
    let mut ratio2 = ratio.clone();
    ratio2[2].misses[0].ratio = Some("1.0200".into());
    assert_eq!(vskit::verdict_changes(&ratio, &ratio2).len(), 1);
    // through the command's check with files
    let d = run_dir("vskit-regen");
    let text = read("reports/vs_kit.md");
    let row = text.lines().find(|l| l.starts_with(&format!("| {} |", vskit::AREA_ID))).unwrap().to_string();
    let cols: Vec<&str> = row.trim_matches('|').split('|').map(str::trim).collect();
    let changed = format!("| {} | {} | {} | {} | unmet | {}zz 0.9000 |", cols[0], cols[1], cols[2], cols[3], if cols[5].is_empty() { String::new() } else { format!("{}; ", cols[5]) });
    std::fs::write(d.join("regen.md"), text.replace(&row, &changed)).unwrap();
    assert!(!vskit::check_status(&root().join("reports/vs_kit.md"), &root().join("spec/inventory-status.toml"), Some(&d.join("regen.md"))).unwrap());
}
