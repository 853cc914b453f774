//! The LVS gate (netgen, Lucil's set-up: the kit's, each finger compared as a device): inv_x1
//! matches its hand-written schematic; the only contact of a node removed fails while DRC stays
//! clean; W just past the set-up's 1 % fails while DRC stays clean, and W just inside passes; one
//! finger of inv_x4, buf_x2 and the header just past the 1 % on each side fails while the other
//! fingers are exact, and one just inside passes; two ports swapped on the schematic's .subckt
//! line fail through the positional wrapper while the by-name comparison alone would pass, for
//! inv_x1 and for each latch; a latch's D and GATE texts swapped in its layout fail LVS with both
//! DRC decks clean; missing or garbled inputs fail.

mod common;
use common::*;
use lucil_signoff::{between_taps, drc, lvs};
use std::path::{Path, PathBuf};

fn drc_clean(gds: &Path, dir: &Path) {
    drc_clean_cell(gds, "inv_x1", dir)
}

fn drc_clean_cell(gds: &Path, cell: &str, dir: &Path) {
    let bt = between_taps(gds, cell, &dir.join("bt")).unwrap();
    let top = format!("{cell}_between_taps");
    let m = drc::magic(&bt, &top, &dir.join("drc")).unwrap();
    let k = drc::klayout(&bt, &top, &dir.join("drc"), None).unwrap();
    assert!(m.pass(), "{}", m.text());
    assert!(k.pass(), "{}", k.text());
}

#[test]
fn inv_x1_matches_its_schematic() {
    let _g = lock();
    let d = run_dir("lvs-clean");
    let cells = cells(&d);
    let r = lvs::lvs(&cells.join("inv_x1.gds"), &schematic(), "inv_x1", &inv_ports(), &d.join("lvs")).unwrap();
    assert!(r.pass(), "{}", r.text());
    // From the .mag too (the grader takes both).
    let r = lvs::lvs(&cells.join("inv_x1.mag"), &schematic(), "inv_x1", &inv_ports(), &d.join("lvs_mag")).unwrap();
    assert!(r.pass(), "{}", r.text());
}

// Proves (spec/inventory-status.toml): fault.contact_removed.
#[test]
fn only_contact_of_a_node_removed_fails_lvs() {
    let _g = lock();
    let d = run_dir("lvs-contact");
    let cells = cells(&d);
    let gds = patched_gds(&cells, "inv_x1", "signoff-contact-removed.patch", &d.join("case"));
    let r = lvs::lvs(&gds, &schematic(), "inv_x1", &inv_ports(), &d.join("lvs")).unwrap();
    assert!(!r.pass(), "{}", r.text());
    assert!(r.problem.is_none(), "{}", r.text());
    // The patch's claim: DRC stays clean (both decks, between taps), so LVS alone catches it.
    drc_clean(&gds, &d.join("case"));
}

/// fault.inner_node_cut: the buffer's inner node (first stage's drain to the second stage's
/// gates) cut in a copy of buf_x2's layout fails LVS; DRC stays clean, so LVS alone catches it.
/// The uncut buffer matches.
#[test]
fn inner_node_cut_of_the_buffer_fails_lvs() {
    let _g = lock();
    let d = run_dir("lvs-inner-cut");
    let cells = cells(&d);
    let def = lucil_geom::spec::Registry::builtin().cell("buf_x2").unwrap();
    let sch = repo().join("labs/buf_x2/buf_x2.spice");
    let ok = lvs::lvs(&cells.join("buf_x2.gds"), &sch, "buf_x2", &def.ports, &d.join("ok")).unwrap();
    assert!(ok.pass(), "{}", ok.text());
    let gds = patched_gds(&cells, "buf_x2", "signoff-inner-node-cut.patch", &d.join("case"));
    let r = lvs::lvs(&gds, &sch, "buf_x2", &def.ports, &d.join("lvs")).unwrap();
    assert!(!r.pass(), "{}", r.text());
    assert!(r.problem.is_none(), "{}", r.text());
    drc_clean_cell(&gds, "buf_x2", &d.join("case"));
}

/// fault.lvs_w_or_l, a one-finger device: inv_x1's nfet W one 5 nm step narrower (0.48 ->
/// 0.475 um, 1.05 %) in a copy of the layout fails LVS with both DRC decks clean.
// proves: fault.lvs_w_or_l
#[test]
fn nfet_w_just_past_tolerance_fails_lvs_alone() {
    let _g = lock();
    let d = run_dir("lvs-nfet-w");
    let cells = cells(&d);
    let gds = patched_gds(&cells, "inv_x1", "signoff-nfet-w-past-tolerance.patch", &d.join("case"));
    drc_clean(&gds, &d.join("case"));
    let r = lvs::lvs(&gds, &schematic(), "inv_x1", &inv_ports(), &d.join("lvs")).unwrap();
    assert!(!r.pass(), "{}", r.text());
    let cl = r.cell_level.as_ref().unwrap();
    assert!(cl.faults.iter().any(|f| f.contains("property errors")), "{}", r.text());
    // The extracted W is the patched one.
    let x = lucil_signoff::extract::extract(&gds, "inv_x1", &d.join("x"), Some(&inv_ports()), lucil_signoff::extract::Mode::Lvs).unwrap();
    let n = x.subckt().devices.iter().find(|d| d.model == "sky130_fd_pr__nfet_01v8").unwrap();
    assert!((n.param("w").unwrap() - 0.475).abs() < 1e-9);
}

/// fault.lvs_w_or_l, a one-finger device: inv_x1's pfet W one 5 nm step wider (0.72 -> 0.725 um,
/// 0.69 %) matches, two steps (0.73 um, 1.38 %) fail; both DRC decks clean on both copies.
// proves: fault.lvs_w_or_l
#[test]
fn pfet_w_inside_tolerance_passes_and_just_past_fails() {
    let _g = lock();
    let d = run_dir("lvs-pfet-w");
    let cells = cells(&d);
    let inside = patched_gds(&cells, "inv_x1", "signoff-pfet-w-inside-tolerance.patch", &d.join("in"));
    drc_clean(&inside, &d.join("in"));
    let r = lvs::lvs(&inside, &schematic(), "inv_x1", &inv_ports(), &d.join("in/lvs")).unwrap();
    assert!(r.pass(), "W 0.725 (0.69 %) must match: {}", r.text());
    let past = patched_gds(&cells, "inv_x1", "signoff-pfet-w-past-tolerance.patch", &d.join("past"));
    drc_clean(&past, &d.join("past"));
    let r = lvs::lvs(&past, &schematic(), "inv_x1", &inv_ports(), &d.join("past/lvs")).unwrap();
    assert!(!r.pass(), "W 0.73 (1.38 %) must fail: {}", r.text());
}

/// A lab cell's hand-written schematic and its ports in the interface's order (the registry's).
fn lab(cell: &str) -> (PathBuf, Vec<String>) {
    let def = lucil_geom::spec::Registry::builtin().cell(cell).unwrap();
    (repo().join(format!("labs/{cell}/{cell}.spice")), def.ports.clone())
}

/// One case of one finger: a patch to a copy of the cell's lab schematic, and the finding it must
/// give (None: LVS must match).
struct Finger {
    patch: &'static str,
    finding: Option<&'static str>,
}

/// Run LVS on the generated `cell` (unchanged, both DRC decks clean between taps) against a
/// copy of its schematic with each patch of `cases` applied: the unpatched schematic matches; a
/// case just inside matches; a case just past fails on one property error of the one finger it
/// changes and on nothing else (no unmatched device, net or pin: LVS alone, by W or L).
fn one_finger_cases(cell: &str, tag: &str, cases: &[Finger]) {
    let _g = lock();
    let d = run_dir(tag);
    let cells = cells(&d);
    let gds = cells.join(format!("{cell}.gds"));
    let (sch, ports) = lab(cell);
    drc_clean_cell(&gds, cell, &d.join("drc"));
    let ok = lvs::lvs(&gds, &sch, cell, &ports, &d.join("ok")).unwrap();
    assert!(ok.pass(), "{}", ok.text());
    for (i, c) in cases.iter().enumerate() {
        let case = d.join(format!("case{i}"));
        let copy = patched(&sch, c.patch, &case);
        let r = lvs::lvs(&gds, &copy, cell, &ports, &case.join("lvs")).unwrap();
        assert!(r.problem.is_none(), "{}: {}", c.patch, r.text());
        match c.finding {
            None => assert!(r.pass(), "{} must match: {}", c.patch, r.text()),
            Some(f) => {
                assert!(!r.pass(), "{} must fail: {}", c.patch, r.text());
                let cl = r.cell_level.as_ref().unwrap();
                assert!(cl.faults.iter().any(|x| x.contains("property errors")), "{}: {}", c.patch, r.text());
                assert_eq!(r.findings().len(), 1, "{}: one finger, one finding: {}", c.patch, r.text());
                assert!(r.findings()[0].contains(f), "{}: {:?} does not name {f}", c.patch, r.findings());
            }
        }
    }
}

/// fault.lvs_w_or_l, inv_x4 (four fingers of each device): one finger of the schematic just past
/// the set-up's 1 % on each side fails while the other seven devices are exact, W of an nfet
/// finger (W 0.48 um: one 5 nm step is 1.04 % wider, 1.05 % narrower), W of a pfet finger (W
/// 0.72 um: two steps, 1.38 % wider, 1.40 % narrower), L of an nfet finger (L 0.15 um: one step,
/// 3.28 % longer, 3.39 % shorter); a pfet finger one step wider (0.69 %) or narrower (0.70 %),
/// just inside, matches. Each finger is compared as a device: the kit's set-up, which merged the
/// four fingers and compared their summed W, matched every W case here (netgen run with the kit's
/// sky130A_setup.tcl on these copies, 2026-12-18). The cases are drawn in the schematic: the
/// cell's 0.28 um columns cannot take a step of one finger's diffusion and keep poly.7 and poly.4.
// proves: fault.lvs_w_or_l
#[test]
fn inv_x4_one_finger_just_past_the_tolerance_fails_lvs_alone_and_just_inside_passes() {
    one_finger_cases(
        "inv_x4",
        "lvs-finger-inv_x4",
        &[
            Finger { patch: "signoff-inv_x4-nfet-finger-w-wider-past-tolerance.patch", finding: Some("schematic sky130_fd_pr__nfet_01v8:MN3: w layout 0.48, schematic 0.485 (delta=1.04%, cutoff=1%)") },
            Finger { patch: "signoff-inv_x4-nfet-finger-w-narrower-past-tolerance.patch", finding: Some("schematic sky130_fd_pr__nfet_01v8:MN3: w layout 0.48, schematic 0.475 (delta=1.05%, cutoff=1%)") },
            Finger { patch: "signoff-inv_x4-pfet-finger-w-wider-past-tolerance.patch", finding: Some("schematic sky130_fd_pr__pfet_01v8:MP2: w layout 0.72, schematic 0.73 (delta=1.38%, cutoff=1%)") },
            Finger { patch: "signoff-inv_x4-pfet-finger-w-narrower-past-tolerance.patch", finding: Some("schematic sky130_fd_pr__pfet_01v8:MP2: w layout 0.72, schematic 0.71 (delta=1.4%, cutoff=1%)") },
            Finger { patch: "signoff-inv_x4-pfet-finger-w-wider-inside-tolerance.patch", finding: None },
            Finger { patch: "signoff-inv_x4-pfet-finger-w-narrower-inside-tolerance.patch", finding: None },
            Finger { patch: "signoff-inv_x4-nfet-finger-l-longer-past-tolerance.patch", finding: Some("schematic sky130_fd_pr__nfet_01v8:MN2: l layout 0.15, schematic 0.155 (delta=3.28%, cutoff=1%)") },
            Finger { patch: "signoff-inv_x4-nfet-finger-l-shorter-past-tolerance.patch", finding: Some("schematic sky130_fd_pr__nfet_01v8:MN2: l layout 0.15, schematic 0.145 (delta=3.39%, cutoff=1%)") },
        ],
    );
}

/// fault.lvs_w_or_l, buf_x2 (a second stage of two fingers): one finger of the second stage just
/// past the 1 % on each side fails while the other five devices are exact (nfet W 0.485 and
/// 0.475 um, 1.04 % and 1.05 %; pfet W 0.73 and 0.71 um, 1.38 % and 1.40 %); a pfet finger one
/// step wider (0.69 %) or narrower (0.70 %) matches. The kit's set-up, merging the two fingers,
/// matched every W case here (netgen with the kit's sky130A_setup.tcl, 2026-12-18).
// proves: fault.lvs_w_or_l
#[test]
fn buf_x2_one_finger_just_past_the_tolerance_fails_lvs_alone_and_just_inside_passes() {
    one_finger_cases(
        "buf_x2",
        "lvs-finger-buf_x2",
        &[
            Finger { patch: "signoff-buf_x2-nfet-finger-w-wider-past-tolerance.patch", finding: Some("schematic sky130_fd_pr__nfet_01v8:MN2: w layout 0.48, schematic 0.485 (delta=1.04%, cutoff=1%)") },
            Finger { patch: "signoff-buf_x2-nfet-finger-w-narrower-past-tolerance.patch", finding: Some("schematic sky130_fd_pr__nfet_01v8:MN2: w layout 0.48, schematic 0.475 (delta=1.05%, cutoff=1%)") },
            Finger { patch: "signoff-buf_x2-pfet-finger-w-wider-past-tolerance.patch", finding: Some("schematic sky130_fd_pr__pfet_01v8:MP2: w layout 0.72, schematic 0.73 (delta=1.38%, cutoff=1%)") },
            Finger { patch: "signoff-buf_x2-pfet-finger-w-narrower-past-tolerance.patch", finding: Some("schematic sky130_fd_pr__pfet_01v8:MP2: w layout 0.72, schematic 0.71 (delta=1.4%, cutoff=1%)") },
            Finger { patch: "signoff-buf_x2-pfet-finger-w-wider-inside-tolerance.patch", finding: None },
            Finger { patch: "signoff-buf_x2-pfet-finger-w-narrower-inside-tolerance.patch", finding: None },
        ],
    );
}

/// fault.lvs_w_or_l, the header (branches of 1, 2 and 4 fingers, W 0.42 um): one finger of
/// branch 2 in the schematic either side of the 1 % at its edge, the other six exact. The limit
/// lies at W 0.424221 um wider and 0.415821 um narrower: W 0.4242 (0.995 %) and 0.4159 (0.981 %)
/// match, W 0.4243 (1.019 %) and 0.4158 (1.005 %) fail. These W are off the 5 nm grid, where one
/// step of a 0.42 um finger is already 1.18 % wider and 1.20 % narrower; the layout's one-finger
/// cases on the grid are crates/grade/tests/header_w.rs's. The kit's set-up, merging the branch,
/// matched both failing cases here (netgen with the kit's sky130A_setup.tcl, 2026-12-18).
// proves: fault.lvs_w_or_l
#[test]
fn header_one_finger_at_the_edge_of_the_tolerance_on_each_side() {
    one_finger_cases(
        "header",
        "lvs-finger-header",
        &[
            Finger { patch: "signoff-header-finger-w-wider-inside-tolerance.patch", finding: None },
            Finger { patch: "signoff-header-finger-w-narrower-inside-tolerance.patch", finding: None },
            Finger { patch: "signoff-header-finger-w-wider-past-tolerance.patch", finding: Some("schematic sky130_fd_pr__pfet_01v8:MP2C: w layout 0.42, schematic 0.4243 (delta=1.02%, cutoff=1%)") },
            Finger { patch: "signoff-header-finger-w-narrower-past-tolerance.patch", finding: Some("schematic sky130_fd_pr__pfet_01v8:MP2C: w layout 0.42, schematic 0.4158 (delta=1.01%, cutoff=1%)") },
        ],
    );
}

/// `lucil lvs` run with `PDK_ROOT` set to `kit`, a folder that holds only
/// sky130A/libs.tech/netgen/sky130A_setup.tcl (the layout given as an extracted netlist, so
/// that no other kit file is read): its exit code and standard output.
fn lvs_with_kit_set_up(setup_text: &str, layout: &Path, cell: &str, ports: &[String], dir: &Path) -> (bool, String) {
    let kit = dir.join("kit");
    let nd = kit.join("sky130A/libs.tech/netgen");
    std::fs::create_dir_all(&nd).unwrap();
    std::fs::write(nd.join("sky130A_setup.tcl"), setup_text).unwrap();
    let (sch, _) = lab(cell);
    let o = std::process::Command::new(lucil_testsupport::lucil_exe())
        .arg("lvs")
        .arg(layout)
        .arg(&sch)
        .arg(cell)
        .arg("--ports")
        .arg(ports.join(","))
        .arg("--out")
        .arg(dir.join("lvs"))
        .env("PDK_ROOT", &kit)
        .output()
        .unwrap();
    (o.status.success(), String::from_utf8_lossy(&o.stdout).into_owned())
}

/// The set-up's own input: Lucil's set-up sources the kit's sky130A_setup.tcl and keeps its 1 %;
/// with a copy of the kit's set-up, LVS of inv_x4 matches; with the MOS W tolerance changed to
/// 2 %, with the file garbled (a Tcl error at its end) or empty, it fails, though the netlists
/// are the same (the judge reads the tolerances in force from netgen's log).
#[test]
fn a_kit_set_up_garbled_emptied_or_off_the_kits_tolerance_fails() {
    let _g = lock();
    let d = run_dir("lvs-kit-setup");
    let cells = cells(&d);
    let (_, ports) = lab("inv_x4");
    let x = lucil_signoff::extract::extract(&cells.join("inv_x4.gds"), "inv_x4", &d.join("x"), Some(&ports), lucil_signoff::extract::Mode::Lvs).unwrap();
    let kit = std::fs::read_to_string(lucil_testsupport::pdk_root().join("sky130A/libs.tech/netgen/sky130A_setup.tcl")).unwrap();
    let (ok, out) = lvs_with_kit_set_up(&kit, &x.netlist_path, "inv_x4", &ports, &d.join("copy"));
    assert!(ok, "{out}");
    let mos = "property \"-circuit1 $dev\" tolerance {w 0.01} {l 0.01}";
    assert!(kit.contains(mos), "the kit's MOS tolerance line");
    let two = kit.replace(mos, "property \"-circuit1 $dev\" tolerance {w 0.02} {l 0.01}");
    for (text, tag, why) in [(two, "two", "tolerances are 0.02 and 0.01"), (format!("{kit}\nthis is {{ not tcl\n"), "garbled", "missing close-brace"), (String::new(), "empty", "tolerances are 0 and 0")] {
        let (ok, out) = lvs_with_kit_set_up(&text, &x.netlist_path, "inv_x4", &ports, &d.join(tag));
        assert!(!ok, "{tag}: {out}");
        assert!(out.contains("lvs inv_x4: FAIL") && out.contains(why), "{tag}: {out}");
    }
}

// Proves (spec/inventory-status.toml): fault.lvs_ports_swapped.
#[test]
fn ports_swapped_in_the_subckt_line_fail_lvs_alone() {
    let _g = lock();
    let d = run_dir("lvs-swap");
    let cells = cells(&d);
    let sch = patched(&schematic(), "signoff-ports-swapped.patch", &d.join("case"));
    let r = lvs::lvs(&cells.join("inv_x1.gds"), &sch, "inv_x1", &inv_ports(), &d.join("lvs")).unwrap();
    assert!(!r.pass(), "{}", r.text());
    // The by-name comparison does not see it; the positional wrapper does.
    assert!(r.cell_level.as_ref().unwrap().pass(), "{}", r.text());
    assert!(!r.wrapper.as_ref().unwrap().pass(), "{}", r.text());
}

#[test]
fn missing_or_garbled_inputs_fail() {
    let _g = lock();
    let d = run_dir("lvs-inputs");
    let cells = cells(&d);
    let gds = cells.join("inv_x1.gds");
    let garbled = case("garbled.spice");
    let empty = case("no_devices.spice");
    let bad_gds = d.join("bad.gds");
    std::fs::copy(case("garbled.gds.txt"), &bad_gds).unwrap();
    let cases: Vec<(std::path::PathBuf, std::path::PathBuf, &str, Vec<String>, &str)> = vec![
        (gds.clone(), d.join("missing.spice"), "inv_x1", inv_ports(), "noschematic"),
        (gds.clone(), garbled.clone(), "inv_x1", inv_ports(), "garbled"),
        (gds.clone(), empty.clone(), "inv_x1", inv_ports(), "nodevices"),
        (d.join("missing.gds"), schematic(), "inv_x1", inv_ports(), "nolayout"),
        (bad_gds.clone(), schematic(), "inv_x1", inv_ports(), "badgds"),
        (garbled.clone(), schematic(), "inv_x1", inv_ports(), "garbledlayout"),
        (gds.clone(), schematic(), "inv_x2", inv_ports(), "nocell"),
        (gds.clone(), schematic(), "inv_x1", vec![], "noports"),
    ];
    for (lay, sch, cell, ports, tag) in cases {
        let r = lvs::lvs(&lay, &sch, cell, &ports, &d.join(tag)).unwrap();
        assert!(!r.pass(), "{tag}: {}", r.text());
        assert!(r.verdict_line().contains("FAIL"), "{tag}");
    }
}

/// The registry's latches (kind latch): each matches its hand-written schematic, by name and
/// through the positional wrapper; with two of its ports swapped on the schematic's .subckt line
/// (patches/signoff-CELL-ports-swapped.patch: dlat_p D and GATE, dlat_n D and GATE_N, dlat_r
/// GATE and RESET_B) the comparison by name still matches and the positional wrapper fails, so
/// LVS by port position alone catches the swap for each latch.
// Proves (spec/inventory-status.toml): fault.lvs_ports_swapped.
#[test]
fn each_latch_matches_and_two_ports_swapped_on_its_subckt_line_fail_by_position_alone() {
    let _g = lock();
    let d = run_dir("lvs-latch-swap");
    let cells = cells(&d);
    let reg = lucil_geom::spec::Registry::builtin();
    let latches: Vec<_> = reg.cells.iter().filter(|c| c.kind == lucil_geom::spec::CellKind::Latch).collect();
    assert_eq!(latches.len(), 3, "dlat_p, dlat_n and dlat_r");
    // Each latch's patch, by name.
    let patches = [("dlat_p", "signoff-dlat_p-ports-swapped.patch"), ("dlat_n", "signoff-dlat_n-ports-swapped.patch"), ("dlat_r", "signoff-dlat_r-ports-swapped.patch")];
    for def in latches {
        let n = def.name.as_str();
        let patch = patches.iter().find(|p| p.0 == n).unwrap_or_else(|| panic!("no ports-swapped patch for {n}")).1;
        let sch = repo().join(format!("labs/{n}/{n}.spice"));
        let r = lvs::lvs(&cells.join(format!("{n}.gds")), &sch, n, &def.ports, &d.join(n).join("clean")).unwrap();
        assert!(r.pass(), "{n}: {}", r.text());
        let swapped = patched(&sch, patch, &d.join(n).join("case"));
        let r = lvs::lvs(&cells.join(format!("{n}.gds")), &swapped, n, &def.ports, &d.join(n).join("lvs")).unwrap();
        assert!(!r.pass(), "{n}: {}", r.text());
        assert!(r.cell_level.as_ref().unwrap().pass(), "{n}: by name it still matches: {}", r.text());
        assert!(!r.wrapper.as_ref().unwrap().pass(), "{n}: {}", r.text());
    }
}

/// fault.inputs_swapped: dlat_p, an asymmetric cell, with the texts of its inputs D and GATE
/// swapped in a copy of its layout (patches/dlat_p-d-gate-swapped.patch): LVS fails and names
/// both pins, while both DRC decks stay clean between taps, so the LVS gate catches it.
// Proves (spec/inventory-status.toml): fault.inputs_swapped.
#[test]
fn latch_inputs_swapped_in_the_layout_fail_lvs_with_drc_clean() {
    let _g = lock();
    let d = run_dir("lvs-latch-inputs-swapped");
    let cells = cells(&d);
    let ports: Vec<String> = ["D", "GATE", "Q", "VPWR", "VGND", "VPB", "VNB"].iter().map(|s| s.to_string()).collect();
    let sch = repo().join("labs/dlat_p/dlat_p.spice");
    let gds = patched_gds(&cells, "dlat_p", "dlat_p-d-gate-swapped.patch", &d.join("case"));
    let r = lvs::lvs(&gds, &sch, "dlat_p", &ports, &d.join("lvs")).unwrap();
    assert!(!r.pass(), "{}", r.text());
    assert!(r.problem.is_none(), "a judged mismatch, not a run that could not judge: {}", r.text());
    let text = r.text();
    assert!(text.contains("layout pin D stands where the schematic has GATE") && text.contains("layout pin GATE stands where the schematic has D"), "{text}");
    drc_clean_cell(&gds, "dlat_p", &d.join("case"));
    // The unswapped copy matches (the patch is the only difference).
    let r = lvs::lvs(&cells.join("dlat_p.mag"), &sch, "dlat_p", &ports, &d.join("lvs_clean")).unwrap();
    assert!(r.pass(), "{}", r.text());
}
