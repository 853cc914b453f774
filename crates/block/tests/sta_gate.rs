//! The timing gate (`lucil block sta`) on a report written by flow/block/sta.tcl
//! (tests/cases/block/sta_report.rpt) and on copies of it with one thing changed.

use lucil_block::corners::BlockChecks;
use lucil_block::sta::{judge, parse, worst_hold, worst_setup, Corner, Path, PathCheck, SpecTiming};
use lucil_testsupport::{repo_root as root};


fn report() -> String {
    std::fs::read_to_string(root().join("tests/cases/block/sta_report.rpt")).unwrap()
}

fn limits() -> SpecTiming {
    SpecTiming::from_spec_toml(
        &std::fs::read_to_string(root().join("spec/lucil-spec.toml")).unwrap(),
    )
    .unwrap()
}

/// Faults of the report after replacing `from` (which must occur once) by `to`.
fn faults_after(from: &str, to: &str) -> Vec<String> {
    let r = report();
    assert_eq!(
        r.matches(from).count(),
        1,
        "'{from}' must occur once in the case report"
    );
    judge(&parse(&r.replace(from, to)).unwrap(), &limits())
}

// The case report's slack lines (tt, ss, then ff, which has hold alone).
const TT_SETUP: &str = "5.4778   slack (MET)";
const SS_SETUP: &str = "5.2512   slack (MET)";
const TT_HOLD: &str = "4.4643   slack (MET)";
const SS_HOLD: &str = "4.6679   slack (MET)";
const FF_HOLD: &str = "4.3390   slack (MET)";
const FF: &str = "ff_n40C_1v95";
const FF_HEADER: &str = "corner ff_n40C_1v95 rc min checks hold liberty lucil_ff_n40C_1v95.lib spef lucil_block_min.spef";

#[test]
fn the_case_report_passes_at_every_corner() {
    let c = parse(&report()).unwrap();
    assert_eq!(c.len(), 3);
    assert!(judge(&c, &limits()).is_empty());
    let pairs: Vec<(&str, &str, &str, &str)> =
        c.iter().map(|x| (x.name.as_str(), x.rc.as_str(), x.liberty.as_str(), x.spef.as_str())).collect();
    assert_eq!(
        pairs,
        [
            ("tt_027C_1v80", "nom", "lucil_tt_027C_1v80.lib", "lucil_block_nom.spef"),
            ("ss_125C_1v60", "max", "lucil_ss_125C_1v60.lib", "lucil_block_max.spef"),
            (FF, "min", "lucil_ff_n40C_1v95.lib", "lucil_block_min.spef"),
        ]
    );
    assert!((c[1].setup().unwrap().slack - 5.2512).abs() < 1e-9);
    // ff: hold alone
    assert!(c[2].setup().is_none());
    assert!((c[2].hold().unwrap().slack - 4.3390).abs() < 1e-9);
}

#[test]
fn setup_slack_just_below_zero_fails_at_a_single_corner() {
    for line in [TT_SETUP, SS_SETUP] {
        let f = faults_after(line, "-0.0001   slack (VIOLATED)");
        assert_eq!(f.len(), 1, "{f:?}");
        assert!(f[0].contains("setup slack"), "{f:?}");
        // exactly zero is met
        assert!(faults_after(line, "0.0000   slack (MET)").is_empty());
    }
    assert!(faults_after(TT_SETUP, "-0.0001   slack (VIOLATED)")[0].contains("tt_027C_1v80"));
    assert!(faults_after(SS_SETUP, "-0.0001   slack (VIOLATED)")[0].contains("ss_125C_1v60"));
}

/// Hold just past its limit at one corner while the others pass, at each corner; ff (the
/// corner of block hold, min RC) among them. Exactly zero is met.
#[test]
fn hold_slack_just_below_zero_fails_at_a_single_corner() {
    for (line, corner) in [(TT_HOLD, "tt_027C_1v80"), (SS_HOLD, "ss_125C_1v60"), (FF_HOLD, FF)] {
        let f = faults_after(line, "-0.0001   slack (VIOLATED)");
        assert_eq!(f.len(), 1, "{f:?}");
        assert!(
            f[0].contains("hold slack") && f[0].contains(corner),
            "{f:?}"
        );
        assert!(faults_after(line, "0.0000   slack (MET)").is_empty(), "{corner}: zero hold slack is met");
    }
}

/// The ff corner alone, hold just past zero: tt and ss stay clean, and the worst hold is ff's.
// Proves (spec/inventory-status.toml): block.hold_ff.
#[test]
fn ff_hold_just_past_the_limit_fails_while_tt_and_ss_pass() {
    let r = report().replace(FF_HOLD, "-0.0001   slack (VIOLATED)");
    let c = parse(&r).unwrap();
    let f = judge(&c, &limits());
    assert_eq!(f, vec![format!("corner {FF}: hold slack -0.0001 < 0 at y (output port clocked by vclk)")]);
    assert!(judge(&c[..2], &limits()).iter().all(|x| x.contains(FF) && x.contains("not in the report")));
    assert_eq!(worst_hold(&c).unwrap().name, FF);
}

/// Each corner's pair is the specification's: the ff Liberty with the min RC corner's SPEF.
/// A report whose ff corner read another SPEF, another Liberty, or named another RC corner, fails
/// at ff alone; so do a setup check added at ff and one dropped at tt.
// Proves (spec/inventory-status.toml): block.hold_ff.
#[test]
fn a_corner_read_with_another_pair_or_other_checks_fails() {
    for (to, needle) in [
        (FF_HEADER.replace("spef lucil_block_min.spef", "spef lucil_block_nom.spef"), "lucil_block_nom.spef"),
        (FF_HEADER.replace("liberty lucil_ff_n40C_1v95.lib", "liberty lucil_tt_027C_1v80.lib"), "lucil_tt_027C_1v80.lib"),
        (FF_HEADER.replace("rc min", "rc max"), "RC corner max"),
    ] {
        let f = faults_after(FF_HEADER, &to);
        assert!(f.len() == 1 && f[0].contains(FF) && f[0].contains(needle) && f[0].contains("lucil_block_min.spef"), "{f:?}");
    }
    // a setup section at ff: the header and the section both, so that it parses
    let r = report();
    let tt_setup = {
        let s = r.find("section setup").unwrap();
        let e = r.find("section hold").unwrap();
        r[s..e].replace("Corner: tt_027C_1v80", &format!("Corner: {FF}"))
    };
    let ff_at = r.find(FF_HEADER).unwrap() + FF_HEADER.len() + 1;
    let with_setup = format!("{}{}{}", &r[..ff_at], tt_setup, &r[ff_at..]).replace(FF_HEADER, &FF_HEADER.replace("checks hold", "checks setup,hold"));
    let f = judge(&parse(&with_setup).unwrap(), &limits());
    assert!(f.len() == 1 && f[0].contains(FF) && f[0].contains("checks setup,hold reported"), "{f:?}");
    // the tt corner without its setup check
    let s = r.find("section setup").unwrap();
    let e = r.find("section hold").unwrap();
    let no_setup = format!("{}{}", &r[..s], &r[e..]).replacen("checks setup,hold", "checks hold", 1);
    let f = judge(&parse(&no_setup).unwrap(), &limits());
    assert!(f.len() == 1 && f[0].contains("tt_027C_1v80") && f[0].contains("checks hold reported"), "{f:?}");
    // a section the header does not name, or a header naming a section that is not there
    assert!(parse(&r.replace(FF_HEADER, &FF_HEADER.replace("checks hold", "checks setup,hold"))).is_err());
    assert!(parse(&r.replacen("checks setup,hold", "checks hold", 1)).is_err());
    assert!(parse(&r.replace(FF_HEADER, &FF_HEADER.replace("checks hold", "checks nokit"))).is_err());
    assert!(parse(&r.replace(FF_HEADER, &FF_HEADER.replace(" spef lucil_block_min.spef", ""))).is_err());
}

#[test]
fn a_limit_slack_just_below_zero_or_a_violator_fails_at_a_single_corner() {
    let f = faults_after("Slack       1.3858 (MET)", "Slack       -0.0001 (VIOLATED)");
    assert_eq!(f.len(), 1, "{f:?}");
    assert!(
        f[0].contains("tt_027C_1v80") && f[0].contains("max slew"),
        "{f:?}"
    );
    let f = faults_after("Slack       1.3489 (MET)", "Slack       -0.0001 (VIOLATED)");
    assert!(f.len() == 1 && f[0].contains("ss_125C_1v60"), "{f:?}");
    let f = faults_after("Slack       1.3999 (MET)", "Slack       -0.0001 (VIOLATED)");
    assert!(f.len() == 1 && f[0].contains(FF) && f[0].contains("max slew"), "{f:?}");
    let f = faults_after(
        "section violators\nend corner ss_125C_1v60",
        "section violators\nmax slew\n\nPin   Limit   Slew   Slack\n-----\ny   1.5000   1.5001   -0.0001 (VIOLATED)\n\nend corner ss_125C_1v60",
    );
    assert!(
        f.len() == 1 && f[0].contains("ss_125C_1v60") && f[0].contains("violate"),
        "{f:?}"
    );
}

#[test]
fn a_limit_in_force_other_than_the_specification_fails() {
    let r = report();
    // the tt corner's max slew limit moved just past the specification's 1.5
    let moved = r.replacen("max slew    1.5000", "max slew    1.5001", 1);
    let f = judge(&parse(&moved).unwrap(), &limits());
    assert!(
        f.len() == 1 && f[0].contains("tt_027C_1v80") && f[0].contains("limit in force"),
        "{f:?}"
    );
    let moved = r.replacen("max fanout     10", "max fanout     11", 1);
    let f = judge(&parse(&moved).unwrap(), &limits());
    assert!(f.len() == 1 && f[0].contains("max fanout"), "{f:?}");
}

#[test]
fn a_missing_or_unknown_corner_fails() {
    let r = report();
    // ss cut out: ss alone is missing
    let s = r.find("corner ss_125C_1v60 rc").unwrap();
    let e = r.find(FF_HEADER).unwrap();
    let f = judge(&parse(&format!("{}{}", &r[..s], &r[e..])).unwrap(), &limits());
    assert_eq!(f, vec!["corner ss_125C_1v60 is not in the report".to_string()]);
    // ff cut off: ff alone is missing
    let f = judge(&parse(&r[..e]).unwrap(), &limits());
    assert_eq!(f, vec![format!("corner {FF} is not in the report")]);
    // a corner the specification does not have
    let f = judge(&parse(&r.replace(FF, "nokit_n40C_1v95")).unwrap(), &limits());
    assert!(f.len() == 2 && f.iter().any(|x| x.contains("nokit_n40C_1v95 is not a corner")), "{f:?}");
}

#[test]
fn garbled_or_cut_reports_fail_to_parse() {
    let r = report();
    assert!(parse("").is_err());
    assert!(parse(&r[..r.len() / 2]).is_err(), "cut in half");
    assert!(
        parse(&r.replacen("section hold\n", "", 1)).is_err(),
        "no hold section"
    );
    assert!(
        parse(&r.replacen("section limits\n", "", 1)).is_err(),
        "no limits section"
    );
    assert!(parse(&r.replace("# lucil-block sta report", "# something else")).is_err());
    assert!(
        parse(&r.replace(TT_SETUP, "5.47x8   slack (MET)")).is_err(),
        "unreadable slack"
    );
    assert!(
        parse(&r.replace(TT_SETUP, "-0.0001   slack (MET)")).is_err(),
        "negative slack marked MET"
    );
    assert!(
        parse(&r.replacen("Corner: tt_027C_1v80", "Corner: ss_125C_1v60", 1)).is_err(),
        "path of another corner"
    );
    assert!(parse(&r.replace("Slack       1.3858 (MET)", "Slack  oops")).is_err());
    assert!(parse(&r.replacen(
        "section violators\n",
        "section violators\nwhat is this\n",
        1
    ))
    .is_err());
    // no constrained path (an SDC that was not read)
    let s = r.find("section setup").unwrap() + "section setup\n".len();
    let e = r.find("section hold").unwrap();
    let nopath = format!("{}No paths found.\n{}", &r[..s], &r[e..]);
    assert!(parse(&nopath).is_err());
}

fn path(kind: &str, end: &str, slack: f64) -> Path {
    Path {
        kind: kind.into(),
        start: "a (input port clocked by vclk)".into(),
        end: end.into(),
        group: "vclk".into(),
        pin: end.into(),
        check: PathCheck { slack, met: slack >= 0.0 || !slack.is_finite(), arrival: 0.0 },
        borrow: None,
    }
}

fn corner(name: &str, setup: f64, hold: f64) -> Corner {
    Corner {
        name: name.into(),
        rc: "nom".into(),
        liberty: format!("lucil_{name}.lib"),
        spef: "lucil_block_nom.spef".into(),
        checks: BlockChecks { setup: true, hold: true },
        paths: vec![path("setup", "y", setup), path("hold", "y", hold)],
        limits: vec![],
        violators: 0,
    }
}

/// A corner with hold alone (as ff_n40C_1v95).
fn hold_only(name: &str, hold: f64) -> Corner {
    Corner { checks: BlockChecks { setup: false, hold: true }, paths: vec![path("hold", "y", hold)], ..corner(name, 0.0, hold) }
}

#[test]
fn worst_slack_over_corners_in_both_orders() {
    let a = corner("a", 1.0, 3.0);
    let b = corner("b", 2.0, 0.5);
    assert_eq!(worst_setup(&[a.clone(), b.clone()]).unwrap().name, "a");
    assert_eq!(worst_setup(&[b.clone(), a.clone()]).unwrap().name, "a");
    assert_eq!(worst_hold(&[a.clone(), b.clone()]).unwrap().name, "b");
    assert_eq!(worst_hold(&[b.clone(), a.clone()]).unwrap().name, "b");
    // A hold-only corner: the least hold in both orders, and never the worst setup (its absent
    // setup is no slack of 0, nor the least).
    let f = hold_only("f", 0.2);
    let g = hold_only("g", 0.9);
    for order in [vec![a.clone(), b.clone(), f.clone()], vec![f.clone(), b.clone(), a.clone()]] {
        assert_eq!(worst_hold(&order).unwrap().name, "f", "{order:?}");
        assert_eq!(worst_setup(&order).unwrap().name, "a", "{order:?}");
    }
    for order in [vec![a.clone(), b.clone(), g.clone()], vec![g.clone(), b.clone(), a.clone()]] {
        assert_eq!(worst_hold(&order).unwrap().name, "b", "{order:?}");
    }
    assert!(worst_setup(&[f.clone(), g.clone()]).is_none());
    assert_eq!(worst_hold(&[f.clone(), g.clone()]).unwrap().name, "f");
    assert_eq!(worst_hold(&[g, f]).unwrap().name, "f");
}

/// A slack that is not a finite number counts as the worst, whichever place it has.
#[test]
fn worst_slack_with_a_nan_in_either_place() {
    let a = corner("a", f64::NAN, 3.0);
    let b = corner("b", -2.0, f64::NAN);
    let c = corner("c", 1.0, -5.0);
    for order in [vec![a.clone(), b.clone(), c.clone()], vec![c.clone(), b.clone(), a.clone()], vec![b.clone(), a.clone(), c.clone()]] {
        assert_eq!(worst_setup(&order).unwrap().name, "a", "{order:?}");
        assert_eq!(worst_hold(&order).unwrap().name, "b", "{order:?}");
    }
    // Two finite slacks in both orders: min, never max.
    assert_eq!(worst_setup(&[b.clone(), c.clone()]).unwrap().name, "b");
    assert_eq!(worst_setup(&[c.clone(), b.clone()]).unwrap().name, "b");
}

/// The old gate read a VIOLATED mark but judged only `slack < 0`: a `nan` slack marked
/// VIOLATED passed. Now a slack, arrival or limit that is not a finite number, and a VIOLATED
/// mark, each fail, at either corner alone.
#[test]
fn nan_slacks_violated_marks_and_unreadable_arrivals_fail_at_a_single_corner() {
    let r = report();
    for line in [TT_SETUP, SS_SETUP, TT_HOLD, SS_HOLD, FF_HOLD] {
        for bad in ["nan   slack (VIOLATED)", "NaN   slack (MET)", "inf   slack (MET)", "-inf   slack (VIOLATED)"] {
            assert_eq!(r.matches(line).count(), 1);
            assert!(parse(&r.replace(line, bad)).is_err(), "{line} -> {bad}");
        }
        // A VIOLATED mark on a slack that is not negative is refused as well.
        assert!(parse(&r.replace(line, &line.replace("(MET)", "(VIOLATED)"))).is_err(), "{line}");
    }
    // Judged on parsed corners: a non-finite slack, or a VIOLATED mark, is a fault at that corner only.
    let good = parse(&r).unwrap();
    for k in 0..good.len() {
        let mut c = good.clone();
        let p = &mut c[k].paths[0].check;
        p.slack = f64::NAN;
        p.met = false;
        let f = judge(&c, &limits());
        assert_eq!(f.len(), 1, "{f:?}");
        assert!(f[0].contains(&good[k].name) && f[0].contains("not a finite number"), "{f:?}");
        let mut c = good.clone();
        let last = c[k].paths.len() - 1;
        c[k].paths[last].check.met = false;
        let f = judge(&c, &limits());
        assert_eq!(f.len(), 1, "{f:?}");
        assert!(f[0].contains(&good[k].name) && f[0].contains("VIOLATED"), "{f:?}");
        let mut c = good.clone();
        c[k].limits[0].slack = f64::NAN;
        let f = judge(&c, &limits());
        assert_eq!(f.len(), 1, "{f:?}");
    }
    // Arrival lines: each must read as a finite number.
    let arr = " 2.5222   data arrival time";
    assert_eq!(r.matches(arr).count(), 1);
    assert!(parse(&r.replace(arr, " 2.5x22   data arrival time")).is_err(), "unreadable arrival");
    assert!(parse(&r.replace(arr, " nan   data arrival time")).is_err(), "nan arrival");
    let arr2 = "-2.5222   data arrival time";
    assert_eq!(r.matches(arr2).count(), 1);
    assert!(parse(&r.replace(arr2, "-2.5222x   data arrival time")).is_err(), "unreadable second arrival line");
    // A limit check's Slack line of nan.
    assert!(parse(&r.replacen("Slack       1.3858 (MET)", "Slack       nan (VIOLATED)", 1)).is_err());
}

/// The report of the current block (`make block-sta` on this tree; tests/cases/block/README.md).
fn block_report() -> String {
    std::fs::read_to_string(root().join("tests/cases/block/sta_report_block.rpt")).unwrap()
}

/// `text` with the first `line` followed by `planted`, which must land in tt's corner (the first).
fn plant_after(text: &str, line: &str, planted: &str) -> String {
    let at = text.find(line).unwrap_or_else(|| panic!("'{line}' is not in the report")) + line.len();
    assert!(at < text.find("end corner tt_027C_1v80").unwrap(), "'{line}' first stands outside tt's corner");
    format!("{}\n{planted}{}", &text[..at], &text[at..])
}

/// The two planted lines, each alone in a copy of each case report: an `Error` line in
/// tt's setup section, and `slew garbage` in a limit line. Each fails, naming or quoting the
/// line, while the copy without it passes; through `lucil block sta` each gives exit 1.
#[test]
fn a_planted_error_line_or_a_garbled_limit_line_fails_alone() {
    let spec = root().join("spec/lucil-spec.toml").display().to_string();
    let d = lucil_testsupport::run_dir("sta-planted");
    // These reports come from blocks without latches: the Verilog given names none.
    let bare_verilog = d.join("bare.v").display().to_string();
    std::fs::write(&bare_verilog, "module lucil_block (a, y);\n  input a;\n  output y;\n  inv_x1 u0 (.A(a), .Y(y));\nendmodule\n").unwrap();
    for (tag, r, slew) in [
        ("case", report(), "slew        0.1142"),
        ("block", block_report(), "slew        0.4971\n------------------\nSlack       1.0029"),
    ] {
        let c = parse(&r).unwrap();
        assert!(judge(&c, &limits()).is_empty(), "{tag}: the report as written passes");
        // At the head of tt's setup section.
        let error = plant_after(&r, "section setup", "Error: something failed here");
        let e = format!("{:#}", parse(&error).unwrap_err());
        assert!(e.contains("'Error: something failed here'"), "{tag}: {e}");
        // The same line in the middle of tt's setup table.
        let mid = plant_after(&r, "clock network delay (ideal)", "Error: something failed here");
        let e = format!("{:#}", parse(&mid).unwrap_err());
        assert!(e.contains("'Error: something failed here'"), "{tag}: {e}");
        // `slew garbage` in tt's max slew check (the first slew value line of the report).
        let first = slew.lines().next().unwrap();
        let garbage = r.replacen(first, "slew        garbage", 1);
        assert_ne!(garbage, r);
        let e = format!("{:#}", parse(&garbage).unwrap_err());
        assert!(e.contains("tt_027C_1v80 limits") && e.contains("'slew        garbage'") && e.contains("'garbage' is not a number"), "{tag}: {e}");
        // A warning, in each section of the last corner.
        for sec in ["section hold", "section limits", "section violators"] {
            let at = r.rfind(sec).unwrap() + sec.len();
            let w = format!("{}\nWarning: a planted warning{}", &r[..at], &r[at..]);
            let e = format!("{:#}", parse(&w).unwrap_err());
            assert!(e.contains("'Warning: a planted warning'"), "{tag} {sec}: {e}");
        }
        // Through the command: exit 0 on the report, 1 on each planted copy.
        for (name, text, code) in [("good", &r, 0), ("error", &error, 1), ("mid", &mid, 1), ("garbage", &garbage, 1)] {
            let p = d.join(format!("{tag}-{name}.rpt"));
            std::fs::write(&p, text).unwrap();
            let args: Vec<String> = ["block", "sta", &p.display().to_string(), "--spec", &spec, "--verilog", &bare_verilog].iter().map(|x| x.to_string()).collect();
            assert_eq!(lucil_block::cli(&args).unwrap(), code, "{tag} {name}");
        }
    }
}

/// Every line is read: each line of both case reports replaced by a line the report never holds
/// fails, and so does each number of each line replaced by a word.
#[test]
fn every_line_and_every_number_of_the_report_is_read() {
    let latches = std::fs::read_to_string(root().join("tests/cases/block/sta_report_latches.rpt")).unwrap();
    for (tag, r) in [("case", report()), ("block", block_report()), ("latches", latches)] {
        let lines: Vec<&str> = r.lines().collect();
        for k in 1..lines.len() {
            let mut l = lines.clone();
            l[k] = "what is this";
            assert!(parse(&(l.join("\n") + "\n")).is_err(), "{tag}: line {} '{}' replaced passed", k + 1, lines[k]);
            let words: Vec<&str> = lines[k].split_whitespace().collect();
            for (j, w) in words.iter().enumerate() {
                if w.parse::<f64>().is_err() {
                    continue;
                }
                let mut ws = words.clone();
                ws[j] = "garbage";
                let mut l = lines.clone();
                let g = ws.join("   ");
                l[k] = &g;
                assert!(parse(&(l.join("\n") + "\n")).is_err(), "{tag}: line {} '{}' with word {} garbled passed", k + 1, lines[k], j + 1);
            }
        }
    }
}

/// A path row whose description is not one a path report holds fails, and so does a row with
/// more numbers than the table has numeric columns; a duplicated heading line fails.
#[test]
fn a_path_row_or_heading_of_an_unknown_kind_fails() {
    let r = block_report();
    let row = "     1    0.0035    0.4870    0.3975    2.3975 ^ s1/Y (csinv_p1)";
    assert_eq!(r.matches(row).count(), 1);
    assert!(parse(&r).is_ok());
    for bad in [
        "     1    0.0035    0.4870    0.3975    2.3975 ^ s1/Y (csinv_p1) extra",
        "     1    0.0035    0.4870    0.3975    2.3975 ^ s1/Y",
        "     1    0.0035    0.4870    0.3975    2.3975 ^ something else happened",
        "     1    0.0035    0.4870    0.3975    2.3975    1.0 ^ s1/Y (csinv_p1)",
    ] {
        assert!(parse(&r.replacen(row, bad, 1)).is_err(), "{bad}");
    }
    assert!(parse(&plant_after(&r, "Path Group: vclk\nPath Type: max\nCorner: tt_027C_1v80", "Corner: tt_027C_1v80")).is_err());
}

/// The violators table as OpenSTA writes it (tests/cases/block/sta_report_violators.rpt: the
/// block's routed netlist under an SDC with its limits tightened): every row counted at its
/// corner, the gate failing at each; a row whose slack is not negative, or garbled, fails.
#[test]
fn the_violators_table_is_counted_row_by_row() {
    let r = std::fs::read_to_string(root().join("tests/cases/block/sta_report_violators.rpt")).unwrap();
    let c = parse(&r).unwrap();
    let n: Vec<(&str, usize)> = c.iter().map(|x| (x.name.as_str(), x.violators)).collect();
    assert_eq!(n, [("tt_027C_1v80", 14), ("ss_125C_1v60", 16), (FF, 11)]);
    let f = judge(&c, &limits());
    for corner in ["tt_027C_1v80", "ss_125C_1v60", FF] {
        assert!(f.iter().any(|x| x.contains(corner) && x.contains("pins violate a limit")), "{f:?}");
    }
    let row = "h0/VSTARVE                                2      4     -2 (VIOLATED)";
    assert_eq!(r.matches(row).count(), 3);
    assert!(parse(&r.replacen(row, "h0/VSTARVE                                2      4      2 (VIOLATED)", 1)).is_err());
    assert!(parse(&r.replacen(row, "h0/VSTARVE                                2      x     -2 (VIOLATED)", 1)).is_err());
    assert!(parse(&r.replacen("Pin                                   Limit Fanout  Slack", "Pin                                   Limit Slew  Slack", 1)).is_err());
}
