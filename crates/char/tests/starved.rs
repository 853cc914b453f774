//! The current-starved stages (csinv_p1, csinv_p7) and the header through the char gates:
//! `lucil char swing` (the stated swing of `[stage]` at ss_125C_1v60, each limit just past on each
//! side in a copy of the project text, the header at code 0, a garbled or missing netlist, a
//! missing --header, a cell that is no stage), `lucil char sim --header` (required for a stage,
//! refused for another cell, a header netlist without the registry's ports refused, the header
//! lab's hand-written schematic as the feed), the committed Liberty's stage and header entries,
//! and OpenSTA reading the Liberty and linking a netlist that holds the header and both stages.
//! The netlists are RC-extracted here by lucil-signoff (`lucil extract --rc`), as the char gates'.

use lucil_geom::spec::Registry;
use lucil_testsupport::{lucil_exe, repo_root as root, run_dir};
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

const SS: &str = "ss_125C_1v60";
const TT: &str = "tt_027C_1v80";

/// The RC extractions of the two stages and the header, made once for the tests of this file.
fn netlists() -> &'static PathBuf {
    static D: OnceLock<PathBuf> = OnceLock::new();
    D.get_or_init(|| {
        let dir = run_dir("char-starved");
        let t = lucil_cells::Template::builtin().unwrap();
        for n in ["csinv_p1", "csinv_p7", "header"] {
            let c = lucil_cells::build(n).unwrap();
            lucil_cells::write_views(&c, &t, &dir.join("cells")).unwrap();
            let ports = Registry::builtin().cell(n).unwrap().ports.clone();
            let x = lucil_signoff::extract::extract(&dir.join(format!("cells/{n}.gds")), n, &dir.join(format!("ext-{n}")), Some(&ports), lucil_signoff::extract::Mode::Rc)
                .unwrap_or_else(|e| panic!("extracting {n}: {e:#}"));
            std::fs::copy(&x.netlist_path, dir.join(format!("{n}.spice"))).unwrap();
        }
        dir
    })
}

fn net(n: &str) -> PathBuf {
    netlists().join(format!("{n}.spice"))
}

fn lucil(args: &[&str]) -> (i32, String) {
    let o = Command::new(lucil_exe()).args(args).output().expect("lucil runs");
    (o.status.code().unwrap_or(-1), format!("{}{}", String::from_utf8_lossy(&o.stdout), String::from_utf8_lossy(&o.stderr)))
}

fn s(p: &Path) -> &str {
    p.to_str().unwrap()
}

/// `lucil char swing` on csinv_p1 at a corner, with extra arguments; (exit code, output).
fn swing(cell: &str, corner: &str, extra: &[&str]) -> (i32, String) {
    let d = run_dir("char-swing");
    let mut a = vec!["char", "swing", cell];
    let n = net(cell);
    let h = net("header");
    a.extend([s(&n), "--corner", corner, "--header", s(&h), "--run-dir", s(&d)]);
    a.extend(extra);
    let r = lucil(&a);
    let _ = std::fs::remove_dir_all(&d);
    r
}

/// The fraction of the supply that a swing line prints for `A=0` (the high level) or `A=1`.
fn fraction(out: &str, a: &str) -> f64 {
    let l = out.lines().find(|l| l.contains(&format!(": {a}: Y = "))).unwrap_or_else(|| panic!("no {a} line in:\n{out}"));
    l.split(" V (").nth(1).and_then(|x| x.split_whitespace().next()).and_then(|x| x.parse().ok()).unwrap_or_else(|| panic!("{l}"))
}

/// A copy of the project text with `[stage]`'s two fractions replaced.
fn project_with(high: f64, low: f64) -> PathBuf {
    let t = std::fs::read_to_string(root().join("spec/lucil-project.toml")).unwrap();
    let p = lucil_geom::spec::Project::parse(&t).unwrap().stage;
    let a = format!("swing_high_min_fraction = {}", p.swing_high_min_fraction);
    let b = format!("swing_low_max_fraction = {}", p.swing_low_max_fraction);
    assert!(t.contains(&a) && t.contains(&b), "the project text states [stage] as `{a}` and `{b}`");
    let t = t.replacen(&a, &format!("swing_high_min_fraction = {high:.15}"), 1).replacen(&b, &format!("swing_low_max_fraction = {low:.15}"), 1);
    let d = run_dir("char-swing-project");
    let f = d.join("lucil-project.toml");
    std::fs::write(&f, t).unwrap();
    f
}

// Proves (spec/inventory-status.toml): cell.csinv.
#[test]
fn the_stated_swing_holds_at_ss_and_each_limit_just_past_fails() {
    let project = lucil_geom::spec::Project::builtin();
    for cell in ["csinv_p1", "csinv_p7"] {
        let (code, out) = swing(cell, SS, &[]);
        assert_eq!(code, 0, "{cell} at {SS}: the stated swing must hold:\n{out}");
        assert!(out.contains(&format!("code {}", project.header.stage_code)), "{out}");
        let (hi, lo) = (fraction(&out, "A=0"), fraction(&out, "A=1"));
        assert!(hi > lo, "{out}");
        let (h0, l0) = (project.stage.swing_high_min_fraction, project.stage.swing_low_max_fraction);
        let eps = 1e-10;
        // each limit just past the measured level on each side, one limit at a time
        for (high, low, want, what) in [
            (hi - eps, l0, 0, "high limit just below the measured high level"),
            (hi + eps, l0, 1, "high limit just above the measured high level"),
            (h0, lo + eps, 0, "low limit just above the measured low level"),
            (h0, lo - eps, 1, "low limit just below the measured low level"),
        ] {
            let p = project_with(high, low);
            let (c, o) = swing(cell, SS, &["--project", s(&p)]);
            assert_eq!(c, want, "{cell} {what}:\n{o}");
            let fails: Vec<&str> = o.lines().filter(|l| l.contains("A=") && l.ends_with("FAIL")).collect();
            assert_eq!(fails.len(), want as usize, "{cell} {what}: one level fails, the other passes:\n{o}");
            let _ = std::fs::remove_dir_all(p.parent().unwrap());
        }
    }
}

/// Code 0 (every branch off): VSTARVE is held up by leakage alone. At tt_027C_1v80 csinv_p1's high
/// level falls far below the stated swing (the run here: about 0.37 of the supply) and the
/// command fails; at ss_125C_1v60 the hotter header leaks more and the level stays above it.
/// The verdicts are pinned as measured; the report gives the code and the levels.
// Proves (spec/inventory-status.toml): cell.csinv.
#[test]
fn the_header_at_code_0_is_judged_and_reported() {
    let d = run_dir("char-swing-code0");
    let rep = d.join("swing.md");
    let (c, out) = swing("csinv_p1", TT, &["--code", "0", "--report", s(&rep)]);
    assert_eq!(c, 1, "{out}");
    let hi = fraction(&out, "A=0");
    assert!(hi < 0.5, "code 0 at {TT}: high level {hi} of the supply:\n{out}");
    assert!(out.contains("code 0 (C0_B=1 C1_B=1 C2_B=1)"), "{out}");
    let text = std::fs::read_to_string(&rep).unwrap();
    assert!(text.contains("code 0") && text.contains("Verdict: FAIL") && text.contains("| 0 |"), "{text}");
    let (c, out) = swing("csinv_p1", SS, &["--code", "0"]);
    assert_eq!(c, 0, "{out}");
    assert!(fraction(&out, "A=0") < 0.999, "code 0 at {SS} is below the stated code's level:\n{out}");
    let _ = std::fs::remove_dir_all(&d);
}

#[test]
fn swing_fails_a_garbled_or_missing_netlist_a_missing_header_and_a_cell_that_is_no_stage() {
    let d = run_dir("char-swing-bad");
    let h = net("header");
    let good = std::fs::read_to_string(net("csinv_p1")).unwrap();
    let garbled = d.join("csinv_p1.spice");
    std::fs::write(&garbled, good.replacen(".ends", "", 1)).unwrap();
    let cut = d.join("cut.spice");
    std::fs::write(&cut, &good[..good.len() / 2]).unwrap();
    let missing = d.join("missing.spice");
    for n in [&garbled, &cut, &missing] {
        let (c, o) = lucil(&["char", "swing", "csinv_p1", s(n), "--corner", SS, "--header", s(&h), "--run-dir", s(&d)]);
        assert_ne!(c, 0, "{}:\n{o}", n.display());
    }
    // a garbled header netlist, and none
    let hg = d.join("header.spice");
    std::fs::write(&hg, std::fs::read_to_string(&h).unwrap().replace("VSTARVE", "VSTARVX")).unwrap();
    let n = net("csinv_p1");
    let (c, o) = lucil(&["char", "swing", "csinv_p1", s(&n), "--corner", SS, "--header", s(&hg), "--run-dir", s(&d)]);
    assert_ne!(c, 0, "{o}");
    let (c, o) = lucil(&["char", "swing", "csinv_p1", s(&n), "--corner", SS, "--run-dir", s(&d)]);
    assert_ne!(c, 0, "{o}");
    assert!(o.contains("--header"), "{o}");
    // a cell that is no starved stage, and a corner not in the specification
    let (c, o) = lucil(&["char", "swing", "inv_x1", s(&n), "--corner", SS, "--header", s(&h), "--run-dir", s(&d)]);
    assert_ne!(c, 0, "{o}");
    let (c, o) = lucil(&["char", "swing", "csinv_p1", s(&n), "--corner", "nokit_027C_1v80", "--header", s(&h), "--run-dir", s(&d)]);
    assert_ne!(c, 0, "{o}");
    let _ = std::fs::remove_dir_all(&d);
}

/// The functional check of a stage takes `--header`, requires it, and refuses it for another
/// cell; a header netlist without the registry's header ports is refused; the header lab's
/// hand-written schematic feeds the stage as well as the extraction does, and the report says
/// which it was.
// Proves (spec/inventory-status.toml): cell.csinv.
#[test]
fn sim_takes_the_header_for_a_stage_only() {
    let d = run_dir("char-sim-header");
    let model = root().join("labs/csinv_p1/csinv_p1.v");
    let n = net("csinv_p1");
    let h = net("header");
    let (c, o) = lucil(&["char", "sim", "csinv_p1", s(&n), "--verilog", s(&model), "--run-dir", s(&d), "--corner", SS]);
    assert_ne!(c, 0, "{o}");
    assert!(o.contains("--header"), "{o}");
    let inv = root().join("labs/inv_x1/inv_x1.v");
    let (c, o) = lucil(&["char", "sim", "inv_x1", s(&n), "--verilog", s(&inv), "--header", s(&h), "--run-dir", s(&d)]);
    assert_ne!(c, 0, "{o}");
    let wrong = d.join("wrong_header.spice");
    std::fs::write(&wrong, std::fs::read_to_string(&h).unwrap().replacen("C2_B", "C3_B", 1)).unwrap();
    let (c, o) = lucil(&["char", "sim", "csinv_p1", s(&n), "--verilog", s(&model), "--header", s(&wrong), "--run-dir", s(&d), "--corner", SS]);
    assert_ne!(c, 0, "{o}");
    for (feed, what) in [(h.clone(), "an RC extraction"), (root().join("labs/header/header.spice"), "not an RC extraction")] {
        let rep = d.join("sim.md");
        let (c, o) = lucil(&["char", "sim", "csinv_p1", s(&n), "--verilog", s(&model), "--header", s(&feed), "--run-dir", s(&d), "--report", s(&rep)]);
        assert_eq!(c, 0, "{}:\n{o}", feed.display());
        let text = std::fs::read_to_string(&rep).unwrap();
        assert!(text.contains(what) && text.contains("code 1") && text.contains("VSTARVE at the read of A=0"), "{text}");
    }
    let _ = std::fs::remove_dir_all(&d);
}

/// The committed Liberty at every corner: each stage with its arc, VSTARVE as an input pin with
/// no timing and a capacitance, the header with its code pins, its output without function or
/// arc, `dont_use`, its power pins and area.
// Proves (spec/inventory-status.toml): cell.header.
#[test]
fn the_committed_liberty_holds_the_stages_and_the_header() {
    let reg = Registry::builtin();
    for c in lucil_geom::spec::Spec::builtin().liberty_corners() {
        let lib = lucil_char::liberty::read(&root().join(format!("views/lib/lucil_{}.lib", c.name))).unwrap();
        for st in ["csinv_p1", "csinv_p7"] {
            let cell = lib.cell(st).unwrap();
            let vs = cell.group("pin", "VSTARVE").unwrap_or_else(|| panic!("{}: {st} has no VSTARVE pin", c.name));
            assert_eq!(vs.attr("direction"), Some("input"));
            assert!(vs.groups_named("timing").next().is_none());
            assert!(vs.num("capacitance").unwrap() > 0.0 && vs.num("rise_capacitance").unwrap() > 0.0 && vs.num("fall_capacitance").unwrap() > 0.0);
            let y = cell.group("pin", "Y").unwrap();
            assert_eq!(y.attr("function"), Some("(!A)"));
            let tm: Vec<_> = y.groups_named("timing").collect();
            assert_eq!(tm.len(), 1);
            assert_eq!(tm[0].attr("related_pin"), Some("A"));
        }
        let h = reg.cell("header").unwrap();
        let cell = lib.cell("header").unwrap();
        assert_eq!(cell.attr("dont_use"), Some("true"));
        assert!((cell.num("area").unwrap() - lucil_char::characterise::area_um2("header").unwrap()).abs() < 1e-9);
        let pg: Vec<&str> = cell.groups_named("pg_pin").map(|x| x.args[0].as_str()).collect();
        assert_eq!(pg, ["VGND", "VNB", "VPB", "VPWR"]);
        let caps: Vec<f64> = h.inputs.iter().map(|i| {
            let p = cell.group("pin", i).unwrap_or_else(|| panic!("no pin {i}"));
            assert_eq!(p.attr("direction"), Some("input"));
            p.num("capacitance").unwrap()
        }).collect();
        // branch k holds 2^k fingers: each code pin's capacitance about twice the one before
        for k in 1..caps.len() {
            let r = caps[k] / caps[k - 1];
            assert!(r > 1.6 && r < 2.4, "{}: {} / {} = {r}", c.name, h.inputs[k], h.inputs[k - 1]);
        }
        let out = cell.group("pin", "VSTARVE").unwrap();
        assert_eq!(out.attr("direction"), Some("output"));
        assert!(out.attr("function").is_none() && out.groups_named("timing").next().is_none() && out.groups_named("internal_power").next().is_none());
    }
}

/// OpenSTA reads the Liberty of every corner and links a netlist that holds the header (its code
/// tied at stage_code) feeding both stages, and one instance of each latch of the registry's
/// Liberty cells (none while the registry gives no latch the liberty gate; the latch groups
/// themselves are read by OpenSTA in tests/latch_liberty.rs).
// Proves (spec/inventory-status.toml): cell.csinv, cell.header.
#[test]
fn opensta_reads_the_liberty_and_links_the_header_and_both_stages() {
    let d = run_dir("char-sta-stages");
    // every latch of the registry's Liberty cells too (its data and gate on a, its reset high),
    // so that the views' latch groups and checks are read with the rest
    let latches = lucil_char::characterise::latch_cells();
    let mut lv = String::new();
    for (k, l) in latches.iter().enumerate() {
        let p = lucil_char::seq::LatchPins::of(l).unwrap();
        let reset = p.reset.as_ref().map(|(r, low)| format!(", .{r}({})", if *low { "one" } else { "zero" })).unwrap_or_default();
        lv.push_str(&format!("  {} l{k} (.{}(a), .{}(a){reset}, .{}());\n", l.name, p.data, p.gate, p.output));
    }
    let v = format!("module stages (a, y);\n  input a;\n  output y;\n  wire vs, n1;\n  wire one = 1'b1;\n  wire zero = 1'b0;\n  header h0 (.C0_B(zero), .C1_B(one), .C2_B(one), .VSTARVE(vs));\n  csinv_p1 s1 (.A(a), .Y(n1), .VSTARVE(vs));\n  csinv_p7 s2 (.A(n1), .Y(y), .VSTARVE(vs));\n{lv}endmodule\n");
    std::fs::write(d.join("stages.v"), v).unwrap();
    for c in lucil_geom::spec::Spec::builtin().liberty_corners() {
        let lib = root().join(format!("views/lib/lucil_{}.lib", c.name));
        let tcl = format!(
            "read_liberty {}\nread_verilog {}\nlink_design stages\ncreate_clock -name vclk -period 10\nset_input_delay 2 -clock vclk [get_ports a]\nset_output_delay 2 -clock vclk [get_ports y]\nreport_checks -from [get_ports a] -to [get_ports y] -format full\nputs \"cells: [llength [get_cells *]]\"\nputs \"dont_use: [get_property [get_lib_cells */header] dont_use]\"\n",
            lib.display(),
            d.join("stages.v").display()
        );
        std::fs::write(d.join("run.tcl"), tcl).unwrap();
        let (code, out) = lucil_signoff::tools::run_captured(Command::new("sta").args(["-no_init", "-exit"]).arg(d.join("run.tcl")), &d, &format!("sta-{}", c.name)).expect("sta runs and stops within the safety limit");
        assert_eq!(code, 0, "{}: {out}", c.name);
        assert!(!out.contains("Error") && !out.contains("Warning"), "{}: {out}", c.name);
        assert!(out.contains(&format!("cells: {}", 3 + latches.len())), "{}: {out}", c.name);
        assert!(out.contains("dont_use: 1"), "{}: {out}", c.name);
        assert!(out.contains("s1/Y") || out.contains("s1/A"), "{}: the path runs through the stages: {out}", c.name);
    }
    let _ = std::fs::remove_dir_all(&d);
}

/// The settling window: csinv_p1 fed at code 1, 1.5 ns into 40 fF at ss_125C_1v60 (the slowest
/// point of its Liberty grid) does not settle within the 5 ns window of the other cells' decks,
/// and the bench says so (an error, never a figure); with the starved decks' window it settles.
#[test]
fn a_settling_window_too_short_for_a_starved_stage_fails_loudly() {
    use lucil_char::bench::{Bench, Dut, HeaderFeed, Point, SETTLE, SETTLE_STARVED};
    let spec = lucil_char::spec::Spec::builtin().unwrap();
    let corner = spec.corner(SS).unwrap();
    let def = Registry::builtin().cell("csinv_p1").unwrap();
    let pins = lucil_char::characterise::pins_of(def).unwrap();
    let feed = HeaderFeed::at_stage_code(&net("header")).unwrap();
    let duts = vec![Dut::load_fed(&net("csinv_p1"), "csinv_p1", pins.clone(), Some(feed)).unwrap()];
    // no header, or a header for a cell that is no stage: refused
    assert!(Dut::load_fed(&net("csinv_p1"), "csinv_p1", pins, None).is_err());
    let points = vec![Point { dut: 0, slew_ns: 1.5, load_pf: 0.04, fo4_of: None }];
    let d = run_dir("char-settle");
    for (settle, ok) in [(SETTLE, false), (SETTLE_STARVED, true)] {
        let mut b = Bench::new(corner, &duts, &points, &[], &spec);
        assert_eq!(b.settle, SETTLE_STARVED, "a bench with a starved stage takes the starved window");
        b.settle = settle;
        let job = b.job(&d.join(format!("w{}", (settle * 1e9) as u32)), "settle case").unwrap();
        let out = lucil_char::ngspice::run_one(&job).unwrap();
        let r = b.figures(&out);
        match (ok, r) {
            (true, Ok(f)) => assert!(f[0].cell_rise > 1.0, "{:?}", f[0]),
            (false, Err(e)) => assert!(format!("{e:#}").contains("did not settle"), "{e:#}"),
            (ok, r) => panic!("window {settle}: expected {}, got {r:?}", if ok { "figures" } else { "an error" }),
        }
    }
    let _ = std::fs::remove_dir_all(&d);
}

/// The header's hand-written model against the committed Liberty: its ports pass; a missing
/// model fails (never a skip), and so does one with a code pin's direction changed.
// Proves (spec/inventory-status.toml): cell.header.
#[test]
fn the_headers_model_is_checked_by_its_ports_and_a_missing_one_fails() {
    let d = run_dir("char-libcheck-header");
    let libs: Vec<PathBuf> = lucil_geom::spec::Spec::builtin().liberty_corners().iter().map(|c| root().join(format!("views/lib/lucil_{}.lib", c.name))).collect();
    let check = |model: &Path| {
        let mut a = vec!["libcheck", "--verilog", s(model), "--cell", "header"];
        a.extend(libs.iter().map(|p| s(p)));
        lucil(&a)
    };
    let model = root().join("labs/header/header.v");
    let (c, o) = check(&model);
    assert_eq!(c, 0, "{o}");
    assert!(o.contains("ports only"), "{o}");
    let (c, o) = check(&d.join("missing.v"));
    assert_eq!(c, 1, "{o}");
    assert!(o.contains("FAIL") && o.contains("missing"), "{o}");
    let bad = d.join("header.v");
    std::fs::write(&bad, std::fs::read_to_string(&model).unwrap().replace("input C2_B;", "inout C2_B;")).unwrap();
    let (c, o) = check(&bad);
    assert_ne!(c, 0, "{o}");
    let _ = std::fs::remove_dir_all(&d);
}
