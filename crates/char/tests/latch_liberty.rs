//! The latches' Liberty entries, their check (`liberty::check_latches`, `lucil libcheck`), the
//! Verilog models written from them and OpenSTA reading them, on the Liberty files of
//! tests/cases/char/latch_schematics/ (written by `cargo run --release -p lucil-char --example
//! latch_schematics` from the labs' hand-written schematics of dlat_p, dlat_n and dlat_r, with
//! the rows of tests/cases/char/latch_rows.toml, while no latch is in the registry and no
//! extraction exists: their figures are the schematics', not the cells'). Planted faults are
//! edits of a copy of the text; each must be caught against the unedited file as the
//! regenerated one.

use lucil_char::liberty::{self, Group};
use lucil_char::spec::Spec;
use lucil_char::verilog;
use lucil_geom::spec::{CellDef, Registry};
use lucil_testsupport::{repo_root as root, run_dir};
use std::path::PathBuf;
use std::process::Command;

const TT: &str = "tt_027C_1v80";
const CELLS: [&str; 3] = ["dlat_p", "dlat_n", "dlat_r"];

fn rows() -> Registry {
    Registry::parse(&std::fs::read_to_string(root().join("tests/cases/char/latch_rows.toml")).unwrap()).unwrap()
}

fn defs(r: &Registry) -> Vec<&CellDef> {
    r.cells.iter().collect()
}

fn case_path(corner: &str) -> PathBuf {
    root().join(format!("tests/cases/char/latch_schematics/lucil_{corner}.lib"))
}

fn case_text(corner: &str) -> String {
    std::fs::read_to_string(case_path(corner)).unwrap()
}

fn corners() -> Vec<String> {
    Spec::builtin().unwrap().liberty_corners
}

fn verdict(committed: &str, regenerated: &str) -> liberty::Verdict {
    let spec = Spec::builtin().unwrap();
    liberty::compare(&liberty::parse(committed).unwrap(), &liberty::parse(regenerated).unwrap(), &spec.liberty).unwrap()
}

/// The text of one cell's group in a library's text (from its `cell (` line to the next one).
fn cell_span(text: &str, cell: &str) -> (usize, usize) {
    let a = text.find(&format!("    cell (\"{cell}\") {{")).unwrap();
    let b = text[a + 10..].find("    cell (\"").map(|x| a + 10 + x).unwrap_or(text.len());
    (a, b)
}

/// Edit the text of one cell only.
fn edit_cell(text: &str, cell: &str, edit: &dyn Fn(&str) -> String) -> String {
    let (a, b) = cell_span(text, cell);
    let out = format!("{}{}{}", &text[..a], edit(&text[a..b]), &text[b..]);
    assert_ne!(out, text, "the edit of {cell} changed nothing");
    out
}

/// The first timing group of `timing_type` in a cell's text: its span.
fn timing_span(cell_text: &str, ty: &str) -> (usize, usize) {
    let t = cell_text.find(&format!("timing_type : \"{ty}\";")).unwrap();
    let a = cell_text[..t].rfind("timing () {").unwrap();
    let b = t + cell_text[t..].find('}').unwrap() + 1;
    (a, b)
}

#[test]
fn the_latch_liberty_holds_each_group_and_compares_equal_to_itself() {
    let spec = Spec::builtin().unwrap();
    let r = rows();
    for c in corners() {
        let t = case_text(&c);
        let g = liberty::parse(&t).unwrap();
        liberty::check_grid(&g, &spec.liberty).unwrap();
        assert!(liberty::check_leakage(&g).unwrap() >= 6 + 6 + 10 + 3);
        assert_eq!(liberty::check_latches(&g, &defs(&r)).unwrap(), 3, "{c}");
        let v = verdict(&t, &t);
        assert!(v.pass() && v.compared > 3 * 400, "{c}: {} compared, {:?}", v.compared, v.misses);
        // the kit's terms: dlat_p's checks on the falling edge, dlat_n's on the rising edge
        let p = g.cell("dlat_p").unwrap().group("pin", "D").unwrap();
        let types: Vec<&str> = p.groups_named("timing").filter_map(|t| t.attr("timing_type")).collect();
        assert_eq!(types, ["setup_falling", "hold_falling"]);
        let n = g.cell("dlat_n").unwrap().group("pin", "D").unwrap();
        let types: Vec<&str> = n.groups_named("timing").filter_map(|t| t.attr("timing_type")).collect();
        assert_eq!(types, ["setup_rising", "hold_rising"]);
        let q = g.cell("dlat_n").unwrap().group("pin", "Q").unwrap();
        assert!(q.groups_named("timing").any(|t| t.attr("related_pin") == Some("GATE_N") && t.attr("timing_type") == Some("falling_edge")));
        let rb = g.cell("dlat_r").unwrap().group("pin", "RESET_B").unwrap();
        let types: Vec<&str> = rb.groups_named("timing").filter_map(|t| t.attr("timing_type")).collect();
        assert_eq!(types, ["recovery_falling", "removal_falling"]);
        // each setup lies above its hold at every point of the grid (a window of positive width)
        for cell in CELLS {
            let d = g.cell(cell).unwrap().group("pin", "D").unwrap();
            let tab = |ty: &str, n: &str| d.groups_named("timing").find(|t| t.attr("timing_type").map_or(false, |x| x.starts_with(ty))).unwrap().groups_named(n).next().unwrap().table().unwrap();
            for n in ["rise_constraint", "fall_constraint"] {
                let (s, h) = (tab("setup", n), tab("hold", n));
                for i in 0..5 {
                    for j in 0..5 {
                        assert!(s.values[i][j] + h.values[i][j] > 0.0, "{c} {cell} {n} [{i}][{j}]: setup {} hold {}", s.values[i][j], h.values[i][j]);
                    }
                }
            }
        }
    }
}

/// The planted faults of a latch's checks in a Liberty text: setup and hold swapped, the rising
/// and falling tables of its setup swapped, every check moved to the other gate edge, and the
/// first figure of its setup's rise table halved (and of its recovery's, for a latch with a
/// reset). Each: (name, edited text, a word the misses must hold).
fn planted(t: &str, cell: &str) -> Vec<(String, String, String)> {
    let (a, b) = cell_span(t, cell);
    let c = &t[a..b];
    let edge = if c.contains("\"setup_rising\"") { "rising" } else { "falling" };
    let other = if edge == "rising" { "falling" } else { "rising" };
    let (setup, hold) = (format!("setup_{edge}"), format!("hold_{edge}"));
    let halve = |ty: &str, table: &str| {
        let ty = ty.to_string();
        let table = table.to_string();
        edit_cell(t, cell, &move |c| {
            let (a, b) = timing_span(c, &ty);
            let g = &c[a..b];
            let v0 = g.find(&format!("{table} (")).unwrap();
            let v0 = v0 + g[v0..].find("values(\"").unwrap() + 8;
            let end = v0 + g[v0..].find(',').unwrap();
            let x: f64 = g[v0..end].parse().unwrap();
            format!("{}{}{}{}", &c[..a + v0], liberty::n(x / 2.0), &c[a + end..b], &c[b..])
        })
    };
    let mut v = vec![
        (
            format!("{cell}: setup and hold swapped"),
            edit_cell(t, cell, &|c| c.replacen(&format!("\"{setup}\""), "\"@@\"", 1).replacen(&format!("\"{hold}\""), &format!("\"{setup}\""), 1).replacen("\"@@\"", &format!("\"{hold}\""), 1)),
            setup.clone(),
        ),
        (
            format!("{cell}: the setup's rising and falling tables swapped"),
            edit_cell(t, cell, &|c| {
                let (a, b) = timing_span(c, &setup);
                let g = c[a..b].replace("fall_constraint", "@@").replace("rise_constraint", "fall_constraint").replace("@@", "rise_constraint");
                format!("{}{}{}", &c[..a], g, &c[b..])
            }),
            "_constraint".to_string(),
        ),
        (format!("{cell}: every check on the other gate edge"), edit_cell(t, cell, &|c| c.replace(&format!("_{edge}\""), &format!("_{other}\""))), other.to_string()),
        (format!("{cell}: the setup's first rise figure halved"), halve(&setup, "rise_constraint"), setup.clone()),
    ];
    if c.contains("\"recovery_") {
        v.push((format!("{cell}: the recovery's first figure halved"), halve(&format!("recovery_{edge}"), "rise_constraint"), format!("recovery_{edge}")));
    }
    v
}

/// libcheck against the unedited file (as the regenerated one, and the other way round)
/// catches each planted fault of `planted`, naming the check; the latch check refuses a check on
/// the wrong gate edge.
fn planted_faults_are_caught(t: &str, cells: &[&CellDef]) {
    for def in cells {
        for (name, bad, want) in planted(t, &def.name) {
            let v = verdict(&bad, t);
            assert!(!v.pass(), "{name}: not caught");
            assert!(v.misses.iter().any(|m| m.contains(&want)), "{name}: {:?}", v.misses);
            assert!(!verdict(t, &bad).pass(), "{name}: not caught as the regenerated file");
            if name.contains("other gate edge") {
                assert!(liberty::check_latches(&liberty::parse(&bad).unwrap(), &[def]).is_err(), "{name}");
            }
        }
    }
}

// Proves (spec/inventory-status.toml): view.setup_hold_arcs.
#[test]
fn libcheck_catches_swapped_checks_a_wrong_edge_and_a_halved_constraint() {
    let r = rows();
    for c in corners() {
        planted_faults_are_caught(&case_text(&c), &defs(&r));
    }
}

/// The committed views (views/lib) of every corner hold each latch of the registry with its
/// groups, and the planted faults of each are caught there as in the case files. (While the
/// registry holds no latch, this checks that the views hold none it would miss: the latch
/// check passes on zero cells.)
// Proves (spec/inventory-status.toml): view.setup_hold_arcs.
#[test]
fn the_committed_views_hold_each_registry_latch_and_its_planted_faults_are_caught() {
    let latches = lucil_char::characterise::latch_cells();
    for c in corners() {
        let p = root().join(format!("views/lib/lucil_{c}.lib"));
        let t = std::fs::read_to_string(&p).unwrap();
        let g = liberty::parse(&t).unwrap();
        assert_eq!(liberty::check_latches(&g, &latches).unwrap(), latches.len());
        // a latch group in the views is a registry latch's
        for cell in g.groups_named("cell").filter(|x| x.groups_named("latch").next().is_some()) {
            assert!(latches.iter().any(|d| cell.args.first() == Some(&d.name)), "{c}: {:?} is no registry latch", cell.args);
        }
        planted_faults_are_caught(&t, &latches);
    }
}

/// One constraint figure: 1 % or 0.5 ps, whichever is larger, just past on each side fails and
/// just inside passes; a large figure (1 % over 0.5 ps) and a small one (0.5 ps over 1 %).
#[test]
fn a_constraint_just_past_the_tolerance_on_each_side_fails() {
    let t = case_text(TT);
    let g = liberty::parse(&t).unwrap();
    let tab = |cell: &str, ty: &str| {
        let d = g.cell(cell).unwrap().group("pin", "D").unwrap();
        d.groups_named("timing").find(|x| x.attr("timing_type") == Some(ty)).unwrap().groups_named("rise_constraint").next().unwrap().table().unwrap()
    };
    // the largest magnitude of dlat_p's setup rise table (1 % rules) and the smallest (the floor rules)
    let s = tab("dlat_p", "setup_falling");
    let all: Vec<f64> = s.values.iter().flatten().copied().collect();
    let big = all.iter().copied().fold(0.0f64, |a, b| if b.abs() > a.abs() { b } else { a });
    assert!(big.abs() > 0.1, "{big}");
    let set = |x: f64, to: f64| edit_cell(&t, "dlat_p", &|c| {
        let (a, b) = timing_span(c, "setup_falling");
        let from = liberty::n(x);
        assert!(c[a..b].contains(&from), "{from}");
        format!("{}{}{}", &c[..a], c[a..b].replacen(&from, &liberty::n(to), 1), &c[b..])
    });
    for (k, pass) in [(1.0099, true), (1.0101, false), (0.9901, true), (0.9899, false)] {
        assert_eq!(verdict(&set(big, big * k), &t).pass(), pass, "{big} x {k}");
    }
    // a figure below 50 ps: 0.5 ps rules
    let small = all.iter().copied().fold(f64::INFINITY, |a, b| if b.abs() < a.abs() { b } else { a });
    if small.abs() < 0.05 {
        for (dx, pass) in [(0.00049, true), (0.00051, false), (-0.00049, true), (-0.00051, false)] {
            assert_eq!(verdict(&set(small, small + dx), &t).pass(), pass, "{small} + {dx}");
        }
    }
}

/// A latch entry garbled or removed fails the check of its cell, naming it.
#[test]
fn a_garbled_or_missing_latch_group_fails() {
    let t = case_text(TT);
    let r = rows();
    let check = |text: &str| liberty::parse(text).and_then(|g| liberty::check_latches(&g, &defs(&r)));
    assert!(check(&t).is_ok());
    let cases: Vec<(&str, String)> = vec![
        ("latch group removed", edit_cell(&t, "dlat_p", &|c| {
            let a = c.find("        latch (").unwrap();
            let b = a + c[a..].find("        }\n").unwrap() + 10;
            format!("{}{}", &c[..a], &c[b..])
        })),
        ("enable changed", edit_cell(&t, "dlat_n", &|c| c.replacen("enable : \"!GATE_N\";", "enable : \"GATE_N\";", 1))),
        ("clear removed", edit_cell(&t, "dlat_r", &|c| c.replacen("            clear : \"!RESET_B\";\n", "", 1))),
        ("hold removed", edit_cell(&t, "dlat_p", &|c| {
            let (a, b) = timing_span(c, "hold_falling");
            format!("{}{}", &c[..a], &c[b + 1..])
        })),
        ("removal's table removed", edit_cell(&t, "dlat_r", &|c| {
            let (a, b) = timing_span(c, "removal_falling");
            let g = &c[a..b];
            let x = g.find("rise_constraint").unwrap();
            let y = x + g[x..].find("}\n").unwrap() + 2;
            format!("{}{}{}{}", &c[..a], &g[..x], &g[y..], &c[b..])
        })),
        ("function changed", edit_cell(&t, "dlat_p", &|c| c.replacen("function : \"IQ\";", "function : \"D\";", 1))),
        ("clear arc removed", edit_cell(&t, "dlat_r", &|c| c.replacen("timing_type : \"clear\";", "timing_type : \"combinational\";", 1))),
        ("gate's clock attribute removed", edit_cell(&t, "dlat_p", &|c| c.replacen("            clock : \"true\";\n", "", 1))),
        ("a constraint value garbled", edit_cell(&t, "dlat_n", &|c| {
            let (a, b) = timing_span(c, "setup_rising");
            let g = c[a..b].replacen("values(\"", "values(\"x", 1);
            format!("{}{}{}", &c[..a], g, &c[b..])
        })),
        ("dlat_r removed", {
            let (a, b) = cell_span(&t, "dlat_r");
            format!("{}{}", &t[..a], &t[b..])
        }),
    ];
    for (name, bad) in cases {
        assert!(check(&bad).is_err(), "{name}: passed the latch check");
    }
    // a constraint table off the grid
    let spec = Spec::builtin().unwrap();
    let off = edit_cell(&t, "dlat_p", &|c| c.replacen("index_2(\"0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000\");\n                    values(\"", "index_2(\"0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.4000000000\");\n                    values(\"", 1));
    assert!(liberty::check_grid(&liberty::parse(&off).unwrap(), &spec.liberty).is_err());
}

fn named_libs() -> Vec<(String, String, Group)> {
    corners().into_iter().map(|c| (c.clone(), format!("lucil_{c}.lib"), liberty::parse(&case_text(&c)).unwrap())).collect()
}

/// The models written from the Liberty files pass their check; a figure 1 fs off at one corner,
/// setup and hold swapped, an entry removed, or the enable inverted fails.
// Proves (spec/inventory-status.toml): view.setup_hold_arcs.
#[test]
fn latch_models_carry_the_liberty_checks_and_a_changed_one_fails() {
    let named = named_libs();
    let libs: Vec<(String, Group)> = named.iter().map(|(c, _, g)| (c.clone(), g.clone())).collect();
    for cell in CELLS {
        let m = verilog::model_text(cell, &named).unwrap();
        let lines = verilog::check_latch_model(&m, cell, &libs).unwrap();
        assert_eq!(lines.len(), 3 * if cell == "dlat_r" { 6 } else { 4 }, "{cell}: {lines:?}");
        assert!(m.contains("$setuphold("), "{m}");
        let parsed = verilog::parse_latch_model(&m).unwrap();
        assert_eq!(parsed.data, "D");
        if cell == "dlat_r" {
            assert!(m.contains("$recrem(posedge RESET_B, negedge GATE,"), "{m}");
            assert!(m.contains("if (~RESET_B) IQ = 1'b0;"), "{m}");
        }
        if cell == "dlat_n" {
            assert!(m.contains("$setuphold(posedge GATE_N, posedge D,"), "{m}");
            assert!(m.contains("(negedge GATE_N => (Q +: D))"), "{m}");
        }
        // the default branch (tt): the setuphold of D rising holds the Liberty's two figures
        let sh = verilog::latch_specify(&libs[0].1, cell).unwrap();
        let (key, x) = sh.iter().find(|(k, _)| k.starts_with("$setuphold") && k.ends_with("posedge D")).unwrap();
        let line = format!("        {key}, {:.6}, {:.6});", x[0], x[1]);
        assert!(m.contains(&line), "{cell}: {line}");
        // 1 fs off at the default corner only
        let off = m.replacen(&line, &format!("        {key}, {:.6}, {:.6});", x[0] + 1e-6, x[1]), 1);
        let e = format!("{:#}", verilog::check_latch_model(&off, cell, &libs).unwrap_err());
        let first = e.lines().next().unwrap();
        assert!(first.contains(&format!("{TT} {key}")) && !first.contains("ss_125C_1v60") && !first.contains("ff_n40C_1v95"), "{e}");
        assert_eq!(e.matches("MISS").count(), 1, "{e}");
        // setup and hold swapped
        let sw = m.replacen(&line, &format!("        {key}, {:.6}, {:.6});", x[1], x[0]), 1);
        assert!(verilog::check_latch_model(&sw, cell, &libs).is_err());
        // an entry removed
        let rm = m.replacen(&format!("{line}\n"), "", 1);
        assert!(verilog::check_latch_model(&rm, cell, &libs).is_err());
        // the enable inverted
        let en = if cell == "dlat_n" { m.replacen("if (~GATE_N)", "if (GATE_N)", 1) } else { m.replacen("if (GATE) IQ", "if (~GATE) IQ", 1) };
        assert_ne!(en, m);
        assert!(verilog::check_latch_model(&en, cell, &libs).is_err());
    }
}

/// OpenSTA reads the latch Liberty of every corner with no error or warning, links a netlist of
/// the three latches on a clock, and reports a setup check at a latch's D.
// Proves (spec/inventory-status.toml): view.setup_hold_arcs.
#[test]
fn opensta_reads_the_latch_liberty_and_checks_setup_at_d() {
    let d = run_dir("char-sta-latches");
    let v = "module latches (clk, d, r, q1, q2, q3);\n  input clk, d, r;\n  output q1, q2, q3;\n  dlat_p l1 (.D(d), .GATE(clk), .Q(q1));\n  dlat_n l2 (.D(d), .GATE_N(clk), .Q(q2));\n  dlat_r l3 (.D(d), .GATE(clk), .RESET_B(r), .Q(q3));\nendmodule\n";
    std::fs::write(d.join("latches.v"), v).unwrap();
    for c in corners() {
        let tcl = format!(
            "read_liberty {}\nread_verilog {}\nlink_design latches\ncreate_clock -name clk -period 10 [get_ports clk]\nset_input_delay 2 -clock clk [get_ports {{d r}}]\nset_output_delay 2 -clock clk [get_ports {{q1 q2 q3}}]\nset_input_transition 0.05 [all_inputs]\nreport_checks -to [get_pins l1/D] -path_delay max -format full\nreport_checks -to [get_pins l2/D] -path_delay min -format full\nreport_checks -to [get_pins l3/RESET_B] -path_delay max -format full\nputs \"cells: [llength [get_cells *]]\"\n",
            case_path(&c).display(),
            d.join("latches.v").display()
        );
        std::fs::write(d.join("run.tcl"), tcl).unwrap();
        let (code, out) = lucil_signoff::tools::run_captured(Command::new("sta").args(["-no_init", "-exit"]).arg(d.join("run.tcl")), &d, &format!("sta-{c}")).expect("sta runs and stops within the safety limit");
        assert_eq!(code, 0, "{c}: {out}");
        assert!(!out.contains("Error") && !out.contains("Warning"), "{c}: {out}");
        assert!(out.contains("cells: 3"), "{c}: {out}");
        assert!(out.contains("library setup time") && out.contains("library hold time"), "{c}: the latches' checks are read: {out}");
        assert!(out.contains("l3/RESET_B"), "{c}: {out}");
    }
    let _ = std::fs::remove_dir_all(&d);
}
