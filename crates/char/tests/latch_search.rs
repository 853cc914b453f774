//! The latch search (crates/char/src/seq.rs) on the labs' hand-written schematics
//! (labs/CELL/CELL.spice: no parasitics; the product reads RC extractions and refuses these, so
//! the tests load them through `LatchDut::from_subckt`), with the registry rows of
//! tests/cases/char/latch_rows.toml.

use lucil_char::seq::{self, CheckKind, CheckPoint, LatchDut, Session};
use lucil_char::spec::Spec;
use lucil_geom::spec::{CellDef, Registry};
use lucil_testsupport::{repo_root as root, run_dir};

const TT: &str = "tt_027C_1v80";

fn rows() -> Registry {
    Registry::parse(&std::fs::read_to_string(root().join("tests/cases/char/latch_rows.toml")).unwrap()).unwrap()
}

fn def(name: &str) -> CellDef {
    rows().cells.into_iter().find(|c| c.name == name).unwrap()
}

fn schematic(name: &str) -> LatchDut {
    let p = root().join(format!("labs/{name}/{name}.spice"));
    let sub = lucil_geom::spice::read_mos_subckt(&p, Some(name)).unwrap();
    LatchDut::from_subckt(sub, &p, &def(name)).unwrap()
}

#[test]
fn the_product_refuses_a_schematic() {
    let p = root().join("labs/dlat_p/dlat_p.spice");
    let e = LatchDut::load(&p, &def("dlat_p")).unwrap_err();
    assert!(format!("{e:#}").to_lowercase().contains("resist") || format!("{e:#}").contains("RC"), "{e:#}");
}

/// Each latch's checks at one grid point (0.05 ns on both pins) at tt on its schematic: each
/// search ends on a bracket no wider than the resolution, with the count of runs its bracket
/// fixes; for each edge of the constrained pin the setup (recovery) and the hold (removal)
/// leave a window of positive width (setup + hold > 0: the latest passing edge before the
/// closing edge comes before the earliest passing one after it), which a swap of setup and
/// hold, or a sign flipped in either, breaks.
#[test]
fn setup_hold_recovery_and_removal_on_the_schematics_at_tt() {
    let spec = Spec::builtin().unwrap();
    let crit = lucil_geom::spec::Project::builtin().latch_search;
    let c = spec.corner(TT).unwrap();
    let load = spec.sdc_output_load;
    for name in ["dlat_p", "dlat_n", "dlat_r"] {
        let dut = schematic(name);
        let t0 = std::time::Instant::now();
        let mut s = Session::start(&run_dir(&format!("latch-search-{name}")), &dut, c, &spec, crit).unwrap();
        let mut pairs = vec![(CheckKind::Setup, CheckKind::Hold, true), (CheckKind::Setup, CheckKind::Hold, false)];
        if name == "dlat_r" {
            pairs.push((CheckKind::Recovery, CheckKind::Removal, true));
        }
        for (a, b, rising) in pairs {
            let reused = s.reused;
            let mut v = Vec::new();
            for kind in [a, b] {
                let p = CheckPoint { kind, rising, slew_c: 0.05, slew_g: 0.05 };
                let fr = seq::frame(&p, &spec, &crit);
                let r = seq::search_point(&mut s, &p, &spec, load).unwrap();
                assert!((r.found.pass - r.found.fail).abs() <= crit.resolution_ps * 1e-12 * (1.0 + 1e-9), "{name} {p:?}: {r:?}");
                // setup-like: the reference run, the late end and the steps; hold-like: both ends and the steps
                assert_eq!(r.found.runs, fr.steps + 2, "{name} {p:?}");
                assert!(r.value_ns.abs() < (fr.hi - fr.lo) * 1e9, "{name} {p:?}: {r:?}");
                v.push(r.value_ns);
            }
            eprintln!("{name} {} {}: {:?} = {:.2} ps, {:?} = {:.2} ps", if rising { "rising" } else { "falling" }, "edge", a, v[0] * 1e3, b, v[1] * 1e3);
            assert!(v[0] + v[1] > 0.0, "{name}: {a:?} {:.2} ps and {b:?} {:.2} ps leave no window", v[0] * 1e3, v[1] * 1e3);
            // the hold's (removal's) two bracket ends are the setup's (recovery's) runs, and so
            // are the midpoints the two searches share before they part
            assert!(s.reused - reused >= 2, "{name}: {} runs reused", s.reused - reused);
        }
        eprintln!("{name}: {} runs in {:.1} s", s.pipe.runs, t0.elapsed().as_secs_f64());
    }
}


/// The leakage deck at tt on the three schematics: every state (6 a latch, 10 with the reset)
/// ends its sweep with Q at the state's level and draws a positive power; a run whose Q ends at
/// the other level, or whose sweep stopped short, is refused.
#[test]
fn each_leakage_state_is_reached_and_a_wrong_one_is_refused() {
    let spec = Spec::builtin().unwrap();
    let c = spec.corner(TT).unwrap();
    let duts: Vec<LatchDut> = ["dlat_p", "dlat_n", "dlat_r"].iter().map(|n| schematic(n)).collect();
    let refs: Vec<&LatchDut> = duts.iter().collect();
    let dir = run_dir("latch-leak");
    for d in &duts {
        std::fs::copy(&d.netlist, dir.join(format!("dut_{}.spice", d.name))).unwrap();
    }
    let job = lucil_char::ngspice::Job { dir: dir.clone(), file: "leak.sp".into(), deck: seq::leak_deck(&refs, c).unwrap() };
    let out = lucil_char::ngspice::run_one(&job).unwrap();
    let figs = seq::leak_figures(&refs, c, &spec.levels, &out).unwrap();
    assert_eq!(figs.iter().map(|v| v.len()).collect::<Vec<_>>(), [6, 6, 10]);
    for v in &figs {
        for (st, nw) in v {
            assert!(*nw > 0.0 && nw.is_finite(), "{}: {nw}", st.when("Q"));
        }
    }
    // Q at the other level in one state, a sweep that stopped short
    let mut bad = out.clone();
    let q = bad.values.get_mut("lq_2_9").unwrap();
    *q = c.supply - *q;
    assert!(seq::leak_figures(&refs, c, &spec.levels, &bad).is_err());
    let mut short = out.clone();
    short.values.insert("ls_0_0".into(), 2.95);
    assert!(seq::leak_figures(&refs, c, &spec.levels, &short).is_err());
    let mut missing = out.clone();
    missing.values.remove("lk_1_3");
    assert!(seq::leak_figures(&refs, c, &spec.levels, &missing).is_err());
    let _ = std::fs::remove_dir_all(&dir);
}
