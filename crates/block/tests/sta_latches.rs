//! The timing gate (`lucil block sta`) on the block with its latches: the report that
//! flow/block/sta.tcl writes holds the worst path to every endpoint, and the gate requires, at
//! each corner, a setup check (tt, ss) and a hold check (tt, ss, ff) of every latch's data pin
//! and the recovery and removal checks of dlat_r's reset, by pin and by OpenSTA's endpoint words
//! (the latch's sense and the specification's clock). The case report is
//! tests/cases/block/sta_report_latches.rpt (its README says which run wrote it); each failing
//! case changes one path of a copy of it.

use lucil_block::sta::{judge, parse, worst_path, Path, PathCheck, SpecTiming};
use lucil_testsupport::repo_root as root;

const TT: &str = "tt_027C_1v80";
const SS: &str = "ss_125C_1v60";
const FF: &str = "ff_n40C_1v95";

fn report() -> String {
    std::fs::read_to_string(root().join("tests/cases/block/sta_report_latches.rpt")).unwrap()
}

fn verilog() -> String {
    std::fs::read_to_string(root().join("flow/block/lucil_block.v")).unwrap()
}

/// The specification's limits and corners with the checks of the block's latches.
fn spec() -> SpecTiming {
    SpecTiming::from_spec_toml(&std::fs::read_to_string(root().join("spec/lucil-spec.toml")).unwrap())
        .unwrap()
        .with_block(&verilog())
        .unwrap()
}

/// The endpoint words of each latch check, as OpenSTA writes them for the block's latches.
fn ep(inst: &str) -> String {
    match inst {
        "l1" => "l1 (negative level-sensitive latch clocked by vclk)".into(),
        "l2" | "l3" => format!("{inst} (positive level-sensitive latch clocked by vclk)"),
        "recovery" => "l3 (recovery check against falling-edge clock vclk)".into(),
        "removal" => "l3 (removal check against falling-edge clock vclk)".into(),
        _ => panic!("{inst}"),
    }
}

/// The byte range of one path of the report: the path of `kind`'s section at `corner` whose
/// endpoint is `end`, from its `Startpoint:` line to the next path, section or corner end.
fn path_range(r: &str, corner: &str, kind: &str, end: &str) -> (usize, usize) {
    let c = r.find(&format!("corner {corner} rc ")).unwrap_or_else(|| panic!("no corner {corner}"));
    let c_end = c + r[c..].find(&format!("end corner {corner}")).unwrap();
    let s = c + r[c..c_end].find(&format!("section {kind}\n")).unwrap_or_else(|| panic!("{corner}: no section {kind}"));
    let s_end = s + 1 + r[s + 1..c_end].find("section ").unwrap();
    let e = s + r[s..s_end].find(&format!("Endpoint: {end}\n")).unwrap_or_else(|| panic!("{corner} {kind}: no path to {end}"));
    let start = r[..e].rfind("Startpoint:").unwrap();
    let stop = r[e..s_end].find("Startpoint:").map_or(s_end, |k| e + k);
    (start, stop)
}

/// The report with the slack line of one path replaced by `to` (the number and its mark).
fn with_slack(r: &str, corner: &str, kind: &str, end: &str, to: &str) -> String {
    let (a, b) = path_range(r, corner, kind, end);
    let p = &r[a..b];
    let k = p.find("slack (").unwrap();
    let line_start = p[..k].rfind('\n').unwrap() + 1;
    let line = &p[line_start..k + p[k..].find('\n').unwrap()];
    let new = format!("{}{to}", &line[..line.len() - line.trim_start().len()]);
    format!("{}{}{}", &r[..a], p.replacen(line, &new, 1), &r[b..])
}

/// The report with one path cut out.
fn without(r: &str, corner: &str, kind: &str, end: &str) -> String {
    let (a, b) = path_range(r, corner, kind, end);
    format!("{}{}", &r[..a], &r[b..])
}

fn faults(r: &str) -> Vec<String> {
    judge(&parse(r).unwrap(), &spec())
}

#[test]
fn the_case_report_passes_with_every_latch_checked_at_every_corner() {
    let r = report();
    let c = parse(&r).unwrap();
    assert_eq!(c.len(), 3);
    let s = spec();
    assert_eq!(s.required.len(), 8, "{:?}", s.required);
    assert!(judge(&c, &s).is_empty(), "{:?}", judge(&c, &s));
    // Each latch check stands in the report at each corner with its check, judged by pin.
    for (corner, kinds) in [(TT, vec!["setup", "hold"]), (SS, vec!["setup", "hold"]), (FF, vec!["hold"])] {
        let k = c.iter().find(|x| x.name == corner).unwrap();
        for kind in kinds {
            for r in s.required.iter().filter(|r| r.kind == kind) {
                assert!(k.section(kind).any(|p| p.pin == r.pin && p.end == r.endpoint), "{corner} {kind} {r:?}");
            }
        }
        assert_eq!(k.section("setup").count() > 0, corner != FF);
    }
    // Without the latches' checks required (a block without latches) the report passes too: the
    // requirement adds faults, never removes one.
    let bare = SpecTiming { required: vec![], ..spec() };
    assert!(judge(&c, &bare).is_empty());
}

/// For each corner and each latch check of `kind` (`insts`, see [`ep`]): the check's slack at
/// -0.0001 ns is the report's one fault, naming the corner and the endpoint; at 0.0000 it passes.
fn each_alone_just_past_zero(kind: &str, corners: &[&str], insts: &[&str]) {
    let r = report();
    for corner in corners {
        for inst in insts {
            let end = ep(inst);
            let f = faults(&with_slack(&r, corner, kind, &end, "-0.0001   slack (VIOLATED)"));
            assert_eq!(f, vec![format!("corner {corner}: {kind} slack -0.0001 < 0 at {end}")], "{corner} {inst}");
            assert!(faults(&with_slack(&r, corner, kind, &end, "0.0000   slack (MET)")).is_empty(), "{corner} {inst}");
        }
    }
}

/// One latch's setup just past its limit, at tt and at ss, for each latch data pin and for the
/// reset's recovery: that one check fails, naming its corner and endpoint, while every other
/// check passes; exactly zero is met.
#[test]
fn one_latch_setup_just_past_the_limit_fails_while_the_rest_pass() {
    each_alone_just_past_zero("setup", &[TT, SS], &["l1", "l2", "l3", "recovery"]);
}

/// One latch's hold just past its limit at ff_n40C_1v95 (and at tt and ss), for each latch data
/// pin and for the reset's removal: that one check fails while the rest pass; zero is met.
// Proves (spec/inventory-status.toml): block.hold_ff.
#[test]
fn one_latch_hold_just_past_the_limit_fails_while_the_rest_pass() {
    each_alone_just_past_zero("hold", &[FF, TT, SS], &["l1", "l2", "l3", "removal"]);
}

/// A latch check missing from one section at one corner fails alone, naming the pin; so does a
/// latch reported with the other sense (a Liberty whose enable is inverted) or on another clock.
#[test]
fn a_latch_check_missing_or_of_another_sense_or_clock_fails() {
    let r = report();
    for (corner, kind, inst, pin) in [(TT, "setup", "l2", "l2/D"), (SS, "setup", "recovery", "l3/RESET_B"), (FF, "hold", "l1", "l1/D"), (FF, "hold", "removal", "l3/RESET_B"), (SS, "hold", "l3", "l3/D")] {
        let f = faults(&without(&r, corner, kind, &ep(inst)));
        assert_eq!(f.len(), 1, "{corner} {kind} {inst}: {f:?}");
        assert!(f[0].contains(corner) && f[0].contains(&format!("no {kind} check of {pin} ")), "{f:?}");
    }
    // l1 reported as a positive latch at ff: its required (negative) check is missing there.
    let (a, b) = path_range(&r, FF, "hold", &ep("l1"));
    let pos = format!("{}{}{}", &r[..a], r[a..b].replacen("Endpoint: l1 (negative", "Endpoint: l1 (positive", 1), &r[b..]);
    let f = faults(&pos);
    assert!(f.len() == 1 && f[0].contains(FF) && f[0].contains("no hold check of l1/D"), "{f:?}");
    // l2 clocked by another clock at tt
    let (a, b) = path_range(&r, TT, "setup", &ep("l2"));
    let other = format!("{}{}{}", &r[..a], r[a..b].replacen(&format!("Endpoint: {}", ep("l2")), &format!("Endpoint: {}", ep("l2").replace("vclk)", "vclk2)")), 1), &r[b..]);
    let f = faults(&other);
    assert!(f.len() == 1 && f[0].contains(TT) && f[0].contains("no setup check of l2/D"), "{f:?}");
    // A section with no path at all fails to parse.
    let (a, _) = path_range(&r, FF, "hold", &ep("l3"));
    let s = r[..a].rfind("section hold\n").unwrap() + "section hold\n".len();
    let e = a + r[a..].find("section limits").unwrap();
    assert!(parse(&format!("{}{}", &r[..s], &r[e..])).is_err());
}

/// The time borrowing block below a latch's setup path: read line by line; an actual borrow past
/// the max fails at that corner alone; a block without its actual line, with an unknown line, or
/// a number garbled, fails to parse.
#[test]
fn a_latch_borrowing_past_its_max_or_a_garbled_borrowing_block_fails() {
    let r = report();
    let c = parse(&r).unwrap();
    let p = c[0].section("setup").find(|p| p.end == ep("l2")).unwrap();
    let (max, actual) = p.borrow.unwrap();
    assert!(max > 1.0 && actual >= 0.0 && actual <= max, "{max} {actual}");
    let (a, b) = path_range(&r, SS, "setup", &ep("l1"));
    let block = &r[a..b];
    let line = block.lines().find(|l| l.starts_with("actual time borrow")).unwrap();
    let maxl = block.lines().find(|l| l.starts_with("max time borrow")).unwrap();
    let m: f64 = maxl.split_whitespace().last().unwrap().parse().unwrap();
    let past = format!("actual time borrow                      {:.4}", m + 0.0001);
    let edit = |to: &str| format!("{}{}{}", &r[..a], block.replacen(line, to, 1), &r[b..]);
    let f = faults(&edit(&past));
    assert!(f.len() == 1 && f[0].contains(SS) && f[0].contains("more than its max time borrow"), "{f:?}");
    assert!(faults(&edit(&format!("actual time borrow                      {m:.4}"))).is_empty());
    assert!(parse(&format!("{}{}{}", &r[..a], block.replacen(&format!("{line}\n"), "", 1), &r[b..])).is_err(), "no actual line");
    assert!(parse(&edit("borrowed from a friend                  0.0000")).is_err(), "unknown line");
    assert!(parse(&edit("actual time borrow                      0.0x00")).is_err(), "garbled number");
    assert!(parse(&edit(&format!("{line}\n{line}"))).is_err(), "twice");
}

/// The worst path of a section is the least slack, in both orders of unequal paths; a slack that
/// is not a number counts as the least wherever it stands.
#[test]
fn the_worst_path_is_the_least_slack_in_both_orders() {
    let p = |end: &str, slack: f64| Path {
        kind: "hold".into(),
        start: "d (input port clocked by vclk)".into(),
        end: end.into(),
        group: "vclk".into(),
        pin: end.into(),
        check: PathCheck { slack, met: true, arrival: 0.0 },
        borrow: None,
    };
    let (a, b, n) = (p("a", 0.30), p("b", 0.10), p("n", f64::NAN));
    assert_eq!(worst_path([&a, &b]).unwrap().end, "b");
    assert_eq!(worst_path([&b, &a]).unwrap().end, "b");
    assert_eq!(worst_path([&a, &n, &b]).unwrap().end, "n");
    assert_eq!(worst_path([&n, &b, &a]).unwrap().end, "n");
    assert!(worst_path(std::iter::empty::<&Path>()).is_none());
    // On the case report, each corner's worst hold is its least hold slack over all endpoints.
    for c in parse(&report()).unwrap() {
        let least = c.section("hold").map(|p| p.check.slack).fold(f64::INFINITY, f64::min);
        assert_eq!(c.hold().unwrap().slack, least, "{}", c.name);
    }
}

/// Through the command: the block's Verilog is required (the latches' checks come from it); the
/// case report passes with it and a copy with one latch hold past the limit at ff fails.
#[test]
fn the_command_requires_the_verilog_and_judges_the_latches() {
    let d = lucil_testsupport::run_dir("sta-latches-cli");
    let spec = root().join("spec/lucil-spec.toml").display().to_string();
    let v = root().join("flow/block/lucil_block.v").display().to_string();
    let good = d.join("good.rpt");
    std::fs::write(&good, report()).unwrap();
    let bad = d.join("bad.rpt");
    std::fs::write(&bad, with_slack(&report(), FF, "hold", &ep("l2"), "-0.0001   slack (VIOLATED)")).unwrap();
    let run = |rpt: &std::path::Path, with_v: bool| {
        let mut a: Vec<String> = vec!["block".into(), "sta".into(), rpt.display().to_string(), "--spec".into(), spec.clone()];
        if with_v {
            a.extend(["--verilog".to_string(), v.clone()]);
        }
        lucil_block::cli(&a)
    };
    assert_eq!(run(&good, true).unwrap(), 0);
    assert_eq!(run(&bad, true).unwrap(), 1);
    assert!(run(&good, false).is_err(), "no --verilog");
    // A Verilog whose latches' gates are on no port cannot be judged.
    let vbad = d.join("bad.v");
    std::fs::write(&vbad, verilog().replace(".GATE(clk)", ".GATE(l1q)")).unwrap();
    let a: Vec<String> = ["block", "sta", &good.display().to_string(), "--spec", &spec, "--verilog", &vbad.display().to_string()].iter().map(|x| x.to_string()).collect();
    assert!(lucil_block::cli(&a).is_err());
}
