//! The latch functional check (`lucil char sim` with a latch model, crates/char/src/latchsim.rs)
//! on the labs' hand-written schematics (no parasitics: loaded through
//! `latchsim::from_subckt`; the product's `latchsim::load` refuses them), against the models
//! `lucil verilog` writes from the Liberty files of tests/cases/char/latch_schematics/.

use lucil_char::latchsim::{self, LatchSimCell};
use lucil_char::liberty;
use lucil_char::ngspice::RunOut;
use lucil_char::spec::Spec;
use lucil_char::verilog;
use lucil_testsupport::{repo_root as root, run_dir};
use std::path::{Path, PathBuf};

fn model(cell: &str, dir: &Path) -> PathBuf {
    let named: Vec<(String, String, liberty::Group)> = Spec::builtin()
        .unwrap()
        .liberty_corners
        .iter()
        .map(|c| (c.clone(), format!("lucil_{c}.lib"), liberty::read(&root().join(format!("tests/cases/char/latch_schematics/lucil_{c}.lib"))).unwrap()))
        .collect();
    std::fs::create_dir_all(dir).unwrap();
    let p = dir.join(format!("{cell}.v"));
    std::fs::write(&p, verilog::model_text(cell, &named).unwrap()).unwrap();
    p
}

fn schematic_cell(cell: &str, netlist: &Path, dir: &Path) -> LatchSimCell {
    let sub = lucil_geom::spice::read_mos_subckt(netlist, Some(cell)).unwrap();
    latchsim::from_subckt(cell, sub, netlist, &model(cell, dir)).unwrap()
}

fn lab(cell: &str) -> PathBuf {
    root().join(format!("labs/{cell}/{cell}.spice"))
}

/// Each latch passes at tt_027C_1v80 and ss_125C_1v60: every step's level (transparent both ways,
/// closing with each value, holding each value while D toggles both ways, and dlat_r's reset
/// while transparent and while holding, and its releases) and every delay of an edge that moves
/// Q.
#[test]
fn each_latch_passes_the_functional_check_on_its_schematic() {
    let spec = Spec::builtin().unwrap();
    for cell in ["dlat_p", "dlat_n", "dlat_r"] {
        let d = run_dir(&format!("latch-sim-{cell}"));
        let c = schematic_cell(cell, &lab(cell), &d);
        let steps = c.sequence().unwrap();
        assert_eq!(steps.len(), if cell == "dlat_r" { 24 } else { 14 });
        // every case of a latch is in the sequence, with the model's Q
        let has = |w: &str, q: bool| steps.iter().any(|s| s.what == w && s.q == q);
        assert!(has("transparent: D rises", true) && has("transparent: D falls", false));
        assert!(has("holding 1: D falls", true) && has("holding 0: D rises", false));
        assert!(has("closing with D at 1", true) && has("closing with D at 0", false));
        if cell == "dlat_r" {
            assert!(has("reset while transparent (D at 1)", false) && has("reset, transparent: D rises", false));
            assert!(has("release while transparent (D at 1)", true) && has("reset while holding 1", false) && has("release while holding", false));
        }
        let r = latchsim::check(&spec, &spec.grade(), &c, &d).unwrap();
        assert_eq!(r.len(), 2);
        for x in &r {
            assert!(x.pass(), "{cell} {}: {:?} {:?} {:?}", x.corner, x.levels.iter().filter(|l| !l.3).collect::<Vec<_>>(), x.delays, x.errors);
            assert_eq!(x.levels.len(), steps.len());
            let moves = steps.windows(2).filter(|w| w[0].q != w[1].q).count();
            assert_eq!(x.delays.len(), moves, "{cell}");
        }
        let rep = latchsim::report(&spec, &c, &d.join(format!("{cell}.v")), &r, "test", "ngspice");
        assert!(rep.contains("holding 1: D falls") && rep.contains("Verdict: pass at every corner"), "{rep}");
        let _ = std::fs::remove_dir_all(&d);
    }
}

/// dlat_p with its input stage clocked on the wrong phase (patches/char-latch-wrong-phase.patch
/// on a copy of the schematic) fails at both corners, naming a step and its level.
#[test]
fn an_input_stage_on_the_wrong_phase_fails() {
    let spec = Spec::builtin().unwrap();
    let d = run_dir("latch-sim-wrong-phase");
    let copy = lucil_testsupport::patched_copy(&lab("dlat_p"), "char-latch-wrong-phase.patch", &d);
    let c = schematic_cell("dlat_p", &copy, &d);
    let r = latchsim::check(&spec, &spec.grade(), &c, &d).unwrap();
    for x in &r {
        assert!(!x.pass(), "{}: the wrong phase passed", x.corner);
        let bad: Vec<_> = x.levels.iter().filter(|l| !l.3).collect();
        assert!(!bad.is_empty(), "{}: {:?}", x.corner, x.errors);
        let rep = latchsim::report(&spec, &c, &d.join("dlat_p.v"), &r, "test", "ngspice");
        assert!(rep.contains("FAIL") && rep.contains(&bad[0].0), "{rep}");
    }
    let _ = std::fs::remove_dir_all(&d);
}

fn run_out(values: &[(String, f64)]) -> anyhow::Result<RunOut> {
    let mut o = RunOut { finished: true, ..Default::default() };
    for (k, v) in values {
        o.values.insert(k.clone(), *v);
    }
    Ok(o)
}

/// A level just past the [levels] limit on either side fails at its step; a level or a delay
/// that was not measured fails.
#[test]
fn a_level_just_past_its_limit_or_a_missing_figure_fails() {
    let spec = Spec::builtin().unwrap();
    let corner = spec.corner("tt_027C_1v80").unwrap();
    let v = corner.supply;
    let d = run_dir("latch-sim-judge");
    let c = schematic_cell("dlat_p", &lab("dlat_p"), &d);
    let steps = c.sequence().unwrap();
    let good: Vec<(String, f64)> = steps
        .iter()
        .enumerate()
        .flat_map(|(k, s)| {
            let mut x = vec![(format!("lv{k}"), if s.q { v * spec.levels.high_min_fraction } else { v * spec.levels.low_max_fraction })];
            if k > 0 && s.q != steps[k - 1].q {
                x.push((format!("dl{k}"), 50e-12));
            }
            x
        })
        .collect();
    assert!(latchsim::judge(&spec, corner, &c, &steps, &run_out(&good)).pass(), "every level at its limit passes");
    // one step just past, high side and low side
    let hi = steps.iter().position(|s| s.q).unwrap();
    let lo = steps.iter().position(|s| !s.q).unwrap();
    for (k, x) in [(hi, v * spec.levels.high_min_fraction - 1e-6), (lo, v * spec.levels.low_max_fraction + 1e-6)] {
        let mut bad = good.clone();
        bad.iter_mut().find(|(n, _)| *n == format!("lv{k}")).unwrap().1 = x;
        let r = latchsim::judge(&spec, corner, &c, &steps, &run_out(&bad));
        assert!(!r.pass());
        let failing: Vec<_> = r.levels.iter().filter(|l| !l.3).collect();
        assert_eq!(failing.len(), 1);
        assert!(failing[0].0.starts_with(&format!("{k}: ")), "{:?}", failing[0]);
    }
    // a level not measured, a delay not measured
    let no_level: Vec<(String, f64)> = good.iter().filter(|(n, _)| n != "lv3").cloned().collect();
    assert!(!latchsim::judge(&spec, corner, &c, &steps, &run_out(&no_level)).pass());
    let dk = steps.windows(2).position(|w| w[0].q != w[1].q).unwrap() + 1;
    let no_delay: Vec<(String, f64)> = good.iter().filter(|(n, _)| *n != format!("dl{dk}")).cloned().collect();
    assert!(!latchsim::judge(&spec, corner, &c, &steps, &run_out(&no_delay)).pass());
    // a run that failed
    assert!(!latchsim::judge(&spec, corner, &c, &steps, &Err(anyhow::anyhow!("ngspice failed"))).pass());
    let _ = std::fs::remove_dir_all(&d);
}

/// The product refuses the schematic (no resistance), a model of another cell, a garbled model,
/// and a netlist whose ports do not match the model's.
#[test]
fn refusals() {
    let d = run_dir("latch-sim-refusals");
    let m = model("dlat_p", &d);
    assert!(latchsim::load("dlat_p", &lab("dlat_p"), &m).is_err(), "a schematic is no RC extraction");
    let sub = || lucil_geom::spice::read_mos_subckt(&lab("dlat_p"), Some("dlat_p")).unwrap();
    assert!(latchsim::from_subckt("dlat_p", sub(), &lab("dlat_p"), &m).is_ok());
    assert!(latchsim::from_subckt("dlat_n", sub(), &lab("dlat_p"), &m).is_err(), "the model is dlat_p's");
    let text = std::fs::read_to_string(&m).unwrap();
    for (from, to) in [("        if (GATE) IQ = D;\n", ""), ("reg IQ;", "reg IQX;"), ("if (GATE) IQ = D;", "if (GATE & D) IQ = D;")] {
        let g = d.join("garbled.v");
        assert!(text.contains(from), "{from}");
        std::fs::write(&g, text.replacen(from, to, 1)).unwrap();
        assert!(latchsim::from_subckt("dlat_p", sub(), &lab("dlat_p"), &g).is_err(), "{to}");
    }
    let n = lab("dlat_n");
    let subn = lucil_geom::spice::read_mos_subckt(&n, Some("dlat_n")).unwrap();
    let mut renamed = subn.clone();
    renamed.name = "dlat_p".into();
    assert!(latchsim::from_subckt("dlat_p", renamed, &n, &m).is_err(), "GATE_N is no port of the model");
    let _ = std::fs::remove_dir_all(&d);
}

/// `lucil char sim` on a latch's RC case (tests/cases/char/latch_rc/dlat_r.spice: the schematic
/// with every terminal split off by a resistor, written by a script) and its model: the product
/// path passes at both lab corners and writes the report; the same command on the schematic
/// (no resistance) is refused.
#[test]
fn lucil_char_sim_runs_a_latch_through_the_product_path() {
    let d = run_dir("latch-sim-cli");
    let m = model("dlat_r", &d);
    let rc = root().join("tests/cases/char/latch_rc/dlat_r.spice");
    let rep = d.join("dlat_r_sim.md");
    let out = std::process::Command::new(lucil_testsupport::lucil_exe())
        .current_dir(root())
        .args(["char", "sim", "dlat_r"])
        .arg(&rc)
        .arg("--verilog")
        .arg(&m)
        .arg("--report")
        .arg(&rep)
        .arg("--run-dir")
        .arg(d.join("runs"))
        .output()
        .unwrap();
    let text = String::from_utf8_lossy(&out.stdout).to_string() + &String::from_utf8_lossy(&out.stderr);
    assert!(out.status.success(), "{text}");
    let r = std::fs::read_to_string(&rep).unwrap();
    assert!(r.contains("reset while holding 1") && r.contains("Verdict: pass at every corner"), "{r}");
    let out = std::process::Command::new(lucil_testsupport::lucil_exe())
        .current_dir(root())
        .args(["char", "sim", "dlat_r"])
        .arg(lab("dlat_r"))
        .arg("--verilog")
        .arg(&m)
        .arg("--run-dir")
        .arg(d.join("runs2"))
        .output()
        .unwrap();
    assert!(!out.status.success(), "a schematic passed the product's check");
    let _ = std::fs::remove_dir_all(&d);
}
