//! The timing gate (`lucil block sta`) on a report written by flow/block/sta.tcl
//! (tests/cases/block/sta_report.rpt) and on copies of it with one thing changed.

use lucil_block::sta::{judge, parse, worst_hold, worst_setup, Corner, SpecLimits};
use lucil_testsupport::{repo_root as root};


fn report() -> String {
    std::fs::read_to_string(root().join("tests/cases/block/sta_report.rpt")).unwrap()
}

fn limits() -> SpecLimits {
    SpecLimits::from_spec_toml(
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

// The case report's slack lines (tt then ss).
const TT_SETUP: &str = "5.4778   slack (MET)";
const SS_SETUP: &str = "5.2512   slack (MET)";
const TT_HOLD: &str = "4.4643   slack (MET)";
const SS_HOLD: &str = "4.6679   slack (MET)";

#[test]
fn the_case_report_passes_at_both_corners() {
    let c = parse(&report()).unwrap();
    assert_eq!(c.len(), 2);
    assert!(judge(&c, &limits()).is_empty());
    assert_eq!(c[0].name, "tt_027C_1v80");
    assert_eq!(c[0].rc, "nom");
    assert_eq!(c[1].rc, "max");
    assert!((c[1].setup_slack - 5.2512).abs() < 1e-9);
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

#[test]
fn hold_slack_just_below_zero_fails_at_a_single_corner() {
    for (line, corner) in [(TT_HOLD, "tt_027C_1v80"), (SS_HOLD, "ss_125C_1v60")] {
        let f = faults_after(line, "-0.0001   slack (VIOLATED)");
        assert_eq!(f.len(), 1, "{f:?}");
        assert!(
            f[0].contains("hold slack") && f[0].contains(corner),
            "{f:?}"
        );
    }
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
fn a_missing_corner_fails() {
    let r = report();
    let cut = &r[..r.find("corner ss_125C_1v60 rc").unwrap()];
    let f = judge(&parse(cut).unwrap(), &limits());
    assert!(
        f.iter()
            .any(|x| x.contains("ss_125C_1v60 is not in the report")),
        "{f:?}"
    );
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

fn corner(name: &str, setup: f64, hold: f64) -> Corner {
    Corner {
        name: name.into(),
        rc: "nom".into(),
        setup_slack: setup,
        hold_slack: hold,
        setup_met: true,
        hold_met: true,
        arrival_max: 0.0,
        limits: vec![],
        violators: 0,
    }
}

#[test]
fn worst_slack_over_corners_in_both_orders() {
    let a = corner("a", 1.0, 3.0);
    let b = corner("b", 2.0, 0.5);
    assert_eq!(worst_setup(&[a.clone(), b.clone()]).unwrap().name, "a");
    assert_eq!(worst_setup(&[b.clone(), a.clone()]).unwrap().name, "a");
    assert_eq!(worst_hold(&[a.clone(), b.clone()]).unwrap().name, "b");
    assert_eq!(worst_hold(&[b, a]).unwrap().name, "b");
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
    for line in [TT_SETUP, SS_SETUP, TT_HOLD, SS_HOLD] {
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
        c[k].setup_slack = f64::NAN;
        c[k].setup_met = false;
        let f = judge(&c, &limits());
        assert_eq!(f.len(), 1, "{f:?}");
        assert!(f[0].contains(&good[k].name) && f[0].contains("not a finite number"), "{f:?}");
        let mut c = good.clone();
        c[k].hold_met = false;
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
