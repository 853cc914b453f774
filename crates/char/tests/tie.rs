//! Cells with no inputs (tie cells) through the characterisation gates: the functional check of
//! `lucil char sim` (the output's level while it sources and sinks the stated DC current), the
//! tie bench beside the kit's conb_1, the Liberty entry and the Verilog model.
//!
//! The ngspice cases run on the tie cells written here (tests/cases/char/tie_case_hi.spice and
//! tie_case_lo.spice, not Lucil cells): the check passes at both corners; a current just past
//! the one at which the output reaches its `[levels]` limit fails at that corner, and one just
//! short of it passes; a copy with the driving device cut (patches/char-tie-device-cut.patch)
//! fails at every corner. The tie cells of the registry go through the same code in `make sim`,
//! `make liberty` and `make vs-kit`.

use lucil_char::bench::{Bench, TieDut};
use lucil_char::liberty::{self, Library, PhysicalCell, TieCell};
use lucil_char::ngspice::RunOut;
use lucil_char::sim;
use lucil_char::spec::Spec;
use lucil_char::{characterise, verilog};
use lucil_testsupport::{repo_root as root, run_dir};
use std::path::PathBuf;

const TT: &str = "tt_027C_1v80";
const SS: &str = "ss_125C_1v60";

fn case(level: &str) -> (String, PathBuf, PathBuf) {
    let name = format!("tie_case_{level}");
    let d = root().join("tests/cases/char");
    (name.clone(), d.join(format!("{name}.spice")), d.join(format!("{name}.v")))
}

fn load(level: &str) -> sim::Cell {
    let (name, netlist, model) = case(level);
    sim::load_cell(&name, &netlist, &model).unwrap()
}

#[test]
fn tie_cases_pass_and_a_current_just_past_the_limit_fails_at_its_corner() {
    let spec = Spec::builtin().unwrap();
    for level in ["hi", "lo"] {
        let cell = load(level);
        let base = run_dir(&format!("tie-{level}"));
        let r = sim::check(&spec, &spec.grade(), &cell, &base).unwrap();
        assert_eq!(r.len(), 2);
        for x in &r {
            assert!(x.pass(), "{level} {}: {:?} {:?}", x.corner, x.levels, x.errors);
            assert_eq!(x.levels.len(), 2, "sourcing and sinking");
            assert!(x.delays.is_empty());
        }
        for x in &r {
            let lim = x.limit_current_ua.expect("the limit current");
            assert!(lim > 1.0, "{level} {}: the output reaches its limit at {lim} uA, below the stated current", x.corner);
            let c = spec.corner(&x.corner).unwrap();
            let past = sim::check_tie(&spec, &[c], &cell, lim * 1.01, &base.join("past")).unwrap();
            assert!(!past[0].pass(), "{level} {}: 1 % past the limit current must fail: {:?}", x.corner, past[0].levels);
            // the case that fails is the one that carries the current towards the other rail
            let failing: Vec<&str> = past[0].levels.iter().filter(|l| !l.3).map(|l| l.0.as_str()).collect();
            let want = if level == "hi" { "sourcing" } else { "sinking" };
            assert!(failing.len() == 1 && failing[0].contains(want), "{level} {}: {failing:?}", x.corner);
            let short = sim::check_tie(&spec, &[c], &cell, lim * 0.99, &base.join("short")).unwrap();
            assert!(short[0].pass(), "{level} {}: 1 % short of the limit current must pass: {:?}", x.corner, short[0].levels);
        }
        let _ = std::fs::remove_dir_all(&base);
    }
}

#[test]
fn a_tie_with_its_driving_device_cut_fails_at_every_corner() {
    let spec = Spec::builtin().unwrap();
    let (name, netlist, model) = case("hi");
    let d = run_dir("tie-cut");
    let copy = lucil_testsupport::patched_copy(&netlist, "char-tie-device-cut.patch", &d.join("cut"));
    let cell = sim::load_cell(&name, &copy, &model).unwrap();
    let r = sim::check(&spec, &spec.grade(), &cell, &d.join("runs")).unwrap();
    assert_eq!(r.len(), 2);
    for x in &r {
        assert!(!x.pass(), "{}: the cut tie passed: {:?}", x.corner, x.levels);
    }
    let _ = std::fs::remove_dir_all(&d);
}

/// A run's output with the tie figures of one tie cell (`t0...`).
fn tie_run(lk: f64, src: f64, snk: f64, lim: f64, failed: &[&str]) -> anyhow::Result<RunOut> {
    let mut values: std::collections::BTreeMap<String, f64> = [("t0lk", lk), ("t0src", src), ("t0snk", snk), ("t0lim", lim)].iter().map(|(k, v)| (k.to_string(), *v)).collect();
    for f in failed {
        values.remove(*f);
    }
    Ok(RunOut { values, failed: failed.iter().map(|s| s.to_string()).collect(), finished: true, ..Default::default() })
}

#[test]
fn tie_judgement_just_past_each_level_limit_at_one_corner_while_the_other_passes() {
    let spec = Spec::builtin().unwrap();
    let (tt, ss) = (spec.corner(TT).unwrap(), spec.corner(SS).unwrap());
    let l = spec.levels;
    for level in ["hi", "lo"] {
        let cell = load(level);
        let ties = vec![sim::tie_dut(&cell).unwrap()];
        let hi = level == "hi";
        for (c, other) in [(tt, ss), (ss, tt)] {
            let v = c.supply;
            let bench = Bench::new(c, &[], &[], &ties, &spec);
            let obench = Bench::new(other, &[], &[], &ties, &spec);
            let good_level = |vdd: f64| if hi { vdd } else { 0.0 };
            let good_o = tie_run(0.1e-9, good_level(other.supply), good_level(other.supply), 10e-6, &[]);
            assert!(sim::judge_tie(&spec, other, &cell, 1.0, &obench, &good_o).pass());
            // the limit of this level, just inside and just past, in each of the two cases
            let limit = if hi { l.high_min_fraction * v } else { l.low_max_fraction * v };
            let (inside, past) = if hi { (limit + 1e-4, limit - 1e-4) } else { (limit - 1e-4, limit + 1e-4) };
            for case in 0..2 {
                let run = |x: f64| if case == 0 { tie_run(0.1e-9, x, good_level(v), 10e-6, &[]) } else { tie_run(0.1e-9, good_level(v), x, 10e-6, &[]) };
                assert!(sim::judge_tie(&spec, c, &cell, 1.0, &bench, &run(limit)).pass(), "{level} {}: at the limit", c.name);
                assert!(sim::judge_tie(&spec, c, &cell, 1.0, &bench, &run(inside)).pass(), "{level} {}: just inside", c.name);
                let r = sim::judge_tie(&spec, c, &cell, 1.0, &bench, &run(past));
                assert!(!r.pass(), "{level} {} case {case}: just past the limit", c.name);
                assert_eq!(r.levels.iter().filter(|x| !x.3).count(), 1);
                // the other corner is untouched
                assert!(sim::judge_tie(&spec, other, &cell, 1.0, &obench, &good_o).pass());
            }
            // the wrong rail, a failed measurement, a crashed run
            let wrong = if hi { 0.0 } else { v };
            assert!(!sim::judge_tie(&spec, c, &cell, 1.0, &bench, &tie_run(0.1e-9, wrong, wrong, 10e-6, &[])).pass());
            assert!(!sim::judge_tie(&spec, c, &cell, 1.0, &bench, &tie_run(0.1e-9, good_level(v), good_level(v), 10e-6, &["t0snk"])).pass());
            assert!(!sim::judge_tie(&spec, c, &cell, 1.0, &bench, &Err(anyhow::anyhow!("ngspice crashed"))).pass());
            // the limit current: sourced by a 1 (positive into the source), sunk by a 0
            let r = sim::judge_tie(&spec, c, &cell, 1.0, &bench, &tie_run(0.1e-9, good_level(v), good_level(v), 10e-6, &[]));
            assert_eq!(r.limit_current_ua.unwrap(), if hi { 10.0 } else { -10.0 });
        }
    }
}

#[test]
fn the_tie_bench_holds_the_kits_conb_1_on_each_output() {
    let spec = Spec::builtin().unwrap();
    let d = run_dir("tie-conb");
    let kit = "sky130_fd_sc_hd__conb_1";
    let gds = lucil_char::models::pdk_root().unwrap().join("sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds");
    let x = lucil_signoff::extract::extract(&gds, kit, &d.join("kit"), None, lucil_signoff::extract::Mode::Rc).unwrap();
    // a kit cell with two outputs: the one judged, the other left open; as a Lucil cell it is refused
    let hi = TieDut::load(&x.netlist_path, kit, "HI", true, true).unwrap();
    let lo = TieDut::load(&x.netlist_path, kit, "LO", false, true).unwrap();
    assert!(TieDut::load(&x.netlist_path, kit, "HI", true, false).is_err(), "two outputs and resistors: not a Lucil tie");
    assert!(TieDut::load(&x.netlist_path, kit, "Z", true, true).is_err());
    let (_, hn, _) = case("hi");
    let (_, ln, _) = case("lo");
    let ties = vec![
        TieDut::load(&hn, "tie_case_hi", "HI", true, false).unwrap(),
        hi,
        TieDut::load(&ln, "tie_case_lo", "LO", false, false).unwrap(),
        lo,
    ];
    let runs = Bench::run_corners(&spec.grade(), &[], &[], &ties, &spec, &d, "conb", "tie bench test").unwrap();
    for (b, _, o) in runs {
        let v = b.corner.supply;
        let f = b.tie_figures(o.as_ref().unwrap()).unwrap();
        for (k, t) in f.iter().enumerate() {
            let level = ties[k].level;
            for x in [t.level_sourcing, t.level_sinking] {
                assert_eq!(spec.levels.decide(x, v), Some(level), "{} tie {k}: {x} V", b.corner.name);
            }
            assert!(t.limit_current_ua > 1.0, "{} tie {k}: {} uA", b.corner.name, t.limit_current_ua);
            assert!(t.leakage_nw.is_finite() && t.leakage_nw >= -1e-6, "{} tie {k}: leakage {}", b.corner.name, t.leakage_nw);
        }
        // conb_1's outputs are poly resistors to the rails: hundreds of microamps at the limit on
        // its RC extraction (532 uA on HI at tt, 2026-12-17), levels within 1 mV of the rail at
        // 1 uA; the transistor ties written here hold tens of microamps
        for k in [1, 3] {
            assert!(f[k].limit_current_ua > 300.0, "{}: conb_1 {}", b.corner.name, f[k].limit_current_ua);
            assert!((f[k].level_sourcing - if ties[k].level { v } else { 0.0 }).abs() < 1e-3);
        }
        for k in [0, 2] {
            assert!(f[k].limit_current_ua < 300.0, "{}: tie case {}", b.corner.name, f[k].limit_current_ua);
        }
        // sourcing pulls a 1 down and sinking pushes it up: the two cases are not swapped
        assert!(f[0].level_sourcing < v && f[0].level_sinking > v, "{}: {:?}", b.corner.name, f[0]);
        assert!(f[2].level_sourcing < 0.0 && f[2].level_sinking > 0.0, "{}: {:?}", b.corner.name, f[2]);
    }
    let _ = std::fs::remove_dir_all(&d);
}

fn tie_library(corner: &str, function: &str) -> String {
    let spec = Spec::builtin().unwrap();
    Library {
        name: characterise::library_name(corner),
        corner: spec.corner(corner).unwrap().clone(),
        spec: spec.liberty.clone(),
        default_max_transition: 1.5,
        logic: vec![],
        headers: vec![],
        ties: vec![TieCell { name: "tie_case_hi".into(), footprint: "lucil_tie".into(), area: 2.1896, output: "HI".into(), function: function.into(), leakage: 0.0123 }],
        latches: vec![],
        physical: vec![PhysicalCell { name: "fillcase".into(), footprint: "lucil_fill".into(), area: 0.5 }],
    }
    .to_text()
    .unwrap()
}

#[test]
fn a_tie_cells_liberty_and_verilog_model_agree_and_a_changed_one_fails() {
    let named = |f_tt: &str, f_ss: &str| {
        vec![
            (TT.to_string(), characterise::library_file(TT), liberty::parse(&tie_library(TT, f_tt)).unwrap()),
            (SS.to_string(), characterise::library_file(SS), liberty::parse(&tie_library(SS, f_ss)).unwrap()),
        ]
    };
    let libs = named("1", "1");
    let model = verilog::model_text("tie_case_hi", &libs).unwrap();
    assert!(model.contains("assign HI = 1'b1;"), "{model}");
    assert!(!model.lines().any(|l| l.trim() == "specify"), "{model}");
    let m = verilog::parse_model(&model).unwrap();
    assert_eq!(m.ports, ["HI", "VPWR", "VGND", "VPB", "VNB"]);
    assert!(m.inputs.is_empty() && m.paths.is_empty());
    let plain: Vec<(String, liberty::Group)> = libs.iter().map(|(c, _, g)| (c.clone(), g.clone())).collect();
    assert_eq!(verilog::check_model(&model, "tie_case_hi", &plain).unwrap().len(), 2);
    // the test model written here holds the same assign as the one written from the Liberty
    assert_eq!(std::fs::read_to_string(case("hi").2).unwrap().lines().filter(|l| l.contains("assign")).collect::<Vec<_>>(), ["    assign HI = 1'b1;"]);
    // the model's constant flipped, a path added, or the Liberty's function changed at one corner
    assert!(verilog::check_model(&model.replace("1'b1", "1'b0"), "tie_case_hi", &plain).is_err());
    let with_path = model.replace("endmodule", "    specify\n        (HI => HI) = (0.1, 0.1);\n    endspecify\nendmodule");
    assert!(verilog::check_model(&with_path, "tie_case_hi", &plain).is_err());
    let mixed = named("1", "0");
    let mixed_plain: Vec<(String, liberty::Group)> = mixed.iter().map(|(c, _, g)| (c.clone(), g.clone())).collect();
    assert!(verilog::check_model(&model, "tie_case_hi", &mixed_plain).is_err());
    assert!(verilog::model_text("tie_case_hi", &mixed).is_err());
    // a Liberty whose tie holds a timing arc is no tie cell
    let arc = tie_library(TT, "1").replace(
        "            related_power_pin : \"VPWR\";\n        }\n    }",
        "            related_power_pin : \"VPWR\";\n            timing () {\n                related_pin : \"HI\";\n            }\n        }\n    }",
    );
    let g = liberty::parse(&arc).unwrap();
    assert!(verilog::tie_in_every_library("tie_case_hi", "HI", "1", [(TT, &g)].into_iter()).is_err());
    assert!(verilog::tie_in_every_library("tie_case_hi", "LO", "1", [(TT, &liberty::parse(&tie_library(TT, "1")).unwrap())].into_iter()).is_err());
}

#[test]
fn a_tie_of_the_registry_is_a_constant_with_no_inputs() {
    let mut d = lucil_geom::spec::Registry::builtin().cell("inv_x1").unwrap().clone();
    assert!(characterise::tie_of(&d).is_err(), "an inverter is no tie");
    assert!(characterise::pins_of(&d).is_ok());
    d.name = "tie_case_hi".into();
    d.inputs.clear();
    d.ports = ["HI", "VPWR", "VGND", "VPB", "VNB"].map(String::from).to_vec();
    d.outputs = vec!["HI".into()];
    d.function = "1".into();
    assert!(characterise::is_tie(&d));
    assert_eq!(characterise::tie_of(&d).unwrap(), ("HI".to_string(), true));
    assert!(characterise::pins_of(&d).is_err(), "a tie has no arc");
    d.function = "0".into();
    assert_eq!(characterise::tie_of(&d).unwrap(), ("HI".to_string(), false));
    d.function = "(!HI)".into();
    assert!(characterise::tie_of(&d).is_err(), "not a constant");
    let t = lucil_char::bench::TieFigures { leakage_nw: f64::NAN, ..Default::default() };
    d.function = "1".into();
    assert!(characterise::tie_cell(&d, &t).is_err());
}

/// The tie cells of the committed views as OpenROAD's `insert_tiecells` takes them: at each
/// corner's Liberty, with the committed LEF, a netlist whose two inputs are the constants 1 and 0
/// gets one instance of a tie-high and one of a tie-low of the registry. A copy of the Liberty
/// with the tie-high's `function` taken out is refused (OpenROAD stops, or inserts none).
#[test]
fn openroad_inserts_the_tie_cells_of_the_committed_views() {
    let ties = characterise::tie_cells();
    let of = |level: bool| ties.iter().find(|d| characterise::tie_of(d).unwrap().1 == level).copied().expect("a tie cell of each level with the liberty gate in the registry");
    let (hi, lo) = (of(true), of(false));
    let arc = characterise::logic_cells().into_iter().next().expect("a cell with an arc");
    let (a, y) = (&arc.inputs[0], &arc.outputs[0]);
    let d = run_dir("tie-openroad");
    std::fs::write(
        d.join("top.v"),
        format!("module top (o1, o0);\n  output o1;\n  output o0;\n  {0} u1 (.{a}(1'b1), .{y}(o1));\n  {0} u0 (.{a}(1'b0), .{y}(o0));\nendmodule\n", arc.name),
    )
    .unwrap();
    let tlef = lucil_char::models::pdk_root().unwrap().join("sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef");
    let run = |lib: &std::path::Path, tag: &str| -> (bool, String) {
        let tcl = d.join(format!("{tag}.tcl"));
        std::fs::write(
            &tcl,
            format!(
                "read_lef {}\nread_lef {}\nread_liberty {}\nread_verilog {}\nlink_design top\ninsert_tiecells {}/{} -prefix TIEHI_\ninsert_tiecells {}/{} -prefix TIELO_\n\
                 foreach i [[ord::get_db_block] getInsts] {{ puts \"INST [$i getName] [[$i getMaster] getName]\" }}\nexit\n",
                tlef.display(),
                root().join("views/lef/lucil.lef").display(),
                lib.display(),
                d.join("top.v").display(),
                hi.name,
                hi.outputs[0],
                lo.name,
                lo.outputs[0]
            ),
        )
        .unwrap();
        // OpenROAD ended by a signal (it crashes on the damaged copy below) is a run that did
        // not succeed, its reason kept as the text; a missing program or the safety stop too.
        match lucil_signoff::tools::run_captured(std::process::Command::new("openroad").args(["-no_init", "-no_splash", "-exit"]).arg(&tcl).current_dir(&d), &d, &format!("openroad-{tag}")) {
            Ok((code, text)) => (code == 0, text),
            Err(e) => (false, format!("{e:#}")),
        }
    };
    let inserted = |text: &str, prefix: &str, cell: &str| text.lines().filter(|l| l.starts_with(&format!("INST {prefix}")) && l.ends_with(&format!(" {cell}"))).count();
    let spec = Spec::builtin().unwrap();
    for c in spec.grade() {
        let lib = root().join("views/lib").join(characterise::library_file(&c.name));
        let (ok, text) = run(&lib, &c.name);
        assert!(ok && !text.contains("[ERROR"), "{}: {text}", c.name);
        assert_eq!(inserted(&text, "TIEHI_", &hi.name), 1, "{}: {text}", c.name);
        assert_eq!(inserted(&text, "TIELO_", &lo.name), 1, "{}: {text}", c.name);
    }
    // the damaged copy: the tie-high's output without its function
    let tt = root().join("views/lib").join(characterise::library_file(TT));
    let text = std::fs::read_to_string(&tt).unwrap();
    let at = text.find(&format!("cell (\"{}\")", hi.name)).unwrap();
    let f = text[at..].find("function : \"1\";").unwrap() + at;
    let bad = d.join("no_function.lib");
    std::fs::write(&bad, format!("{}{}", &text[..f], &text[f + "function : \"1\";".len()..])).unwrap();
    let (ok, text) = run(&bad, "damaged");
    assert!(!ok || inserted(&text, "TIEHI_", &hi.name) == 0, "a tie-high without its function was taken: {text}");
    let _ = std::fs::remove_dir_all(&d);
}
